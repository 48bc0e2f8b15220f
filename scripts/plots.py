"""Plots for the datasheet, from the run folders of the loop and select benches.

Writes doc/lock_transient.png and doc/step_response.png (make lock at tt, ss and ff)
and doc/delay_curve.png (make select at tt, ss and ff). A sign-off run's folders serve as well:
python3 scripts/plots.py --runs build/signoff/dll/spec
"""
import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = (("ss", "tab:blue"), ("tt", "tab:green"), ("ff", "tab:red"))


def read_csv(path):
    if not path.exists():
        raise SystemExit(f"missing {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def bench_file(runs, bench, corner, name):
    # hand runs keep run/BENCH/CORNER, sign-off runs spec/BENCH/CORNER/BENCH
    for path in (runs / bench / corner / name, runs / bench / corner / bench / name):
        if path.exists():
            return path
    raise SystemExit(f"no {name} of the {bench} bench at {corner} under {runs}")


def lock_transient(runs):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, colour in CORNERS:
        rows = read_csv(bench_file(runs, "loop", corner, "errors.csv"))
        time = [float(row["time_ns"]) for row in rows]
        top.plot(time, [float(row["vbp_v"]) for row in rows], color=colour, label=corner)
        bottom.plot(time, [float(row["error_ps"]) for row in rows], ".", markersize=2, color=colour)
    top.set_ylabel("VBP (V)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.axhline(30, color="gray", linewidth=0.8, linestyle="--")
    bottom.axhline(-30, color="gray", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(-1200, 300)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Lock from preset and a 100 ps reference step at 533 MHz, transistor schematic (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "lock_transient.png", dpi=90)


def step_response(runs):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, colour in CORNERS:
        rows = read_csv(bench_file(runs, "loop", corner, "step.csv"))
        comparison = [int(row["comparison"]) for row in rows]
        axis.plot(comparison, [float(row["transistor_mv"]) for row in rows], "o", markersize=3,
                  color=colour, label=f"{corner}, transistors")
        axis.plot(comparison, [float(row["model_mv"]) for row in rows], "-", color=colour,
                  label=f"{corner}, model")
    axis.set_xlabel("comparisons after the stepped one")
    axis.set_ylabel("VBP less its trend before the step (mV)")
    axis.set_title("VBP after a 100 ps reference step at 533 MHz (loop bench)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "step_response.png", dpi=90)


def delay_curve(runs):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, colour in CORNERS:
        rows = read_csv(bench_file(runs, "select", corner, "curve.csv"))
        vbp = [float(r["vbp_v"]) for r in rows]
        delay = [float(r["delay_ns"]) for r in rows]
        axis.plot(vbp, delay, "o-", markersize=3, color=colour, label=f"{corner}, VBP0 {vbp[0]:.2f} V to ceiling {vbp[-1]:.2f} V")
        # the curve runs from VBP0 to the detector's ceiling, so its ends mark the window
        for level in (vbp[0], vbp[-1]):
            axis.axvline(level, color=colour, linewidth=0.7, linestyle=":")
    axis.axhline(1.667, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("VBP (V)")
    axis.set_ylabel("total delay, line plus replica (ns)")
    axis.set_title("Open-loop delay at code 32, 300 MHz, transistor schematic (select bench)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "delay_curve.png", dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("targets", nargs="*", default=["lock", "curve"])
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "run")
    arguments = parser.parse_args()
    if "lock" in arguments.targets:
        lock_transient(arguments.runs)
        step_response(arguments.runs)
    if "curve" in arguments.targets:
        delay_curve(arguments.runs)
