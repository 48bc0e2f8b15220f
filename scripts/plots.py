"""Plots for the datasheet, from the run folders of the loop and select benches.

Writes doc/lock_transient.png (make lock) and doc/delay_curve.png (make select at tt, ss and ff).
"""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "run"
DOC = ROOT / "doc"


def read_csv(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def lock_transient():
    rows = read_csv(RUN / "loop" / "tt" / "errors.csv")
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["error_ps"]) for row in rows]
    vbp = [float(row["vbp_v"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(time, vbp, color="tab:blue")
    top.set_ylabel("VBP (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(time, error, ".", markersize=3, color="tab:red")
    bottom.axhline(30, color="gray", linewidth=0.8, linestyle="--")
    bottom.axhline(-30, color="gray", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(-320, 120)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Lock from preset at 533 MHz, tt, transistor schematic (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "lock_transient.png", dpi=90)


def delay_curve():
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, colour in (("ss", "tab:blue"), ("tt", "tab:green"), ("ff", "tab:red")):
        path = RUN / "select" / corner / "curve.csv"
        if not path.exists():
            raise SystemExit(f"missing {path}: run make select CORNER={corner}")
        rows = read_csv(path)
        axis.plot([float(r["vbp_v"]) for r in rows], [float(r["delay_ns"]) for r in rows],
                  "o-", markersize=3, color=colour, label=corner)
    axis.axhline(1.667, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("VBP (V)")
    axis.set_ylabel("total delay, line plus replica (ns)")
    axis.set_title("Open-loop delay at code 32, 300 MHz, transistor schematic (select bench)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "delay_curve.png", dpi=90)


if __name__ == "__main__":
    targets = sys.argv[1:] or ["lock", "curve"]
    if "lock" in targets:
        lock_transient()
    if "curve" in targets:
        delay_curve()
