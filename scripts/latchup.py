"""Substrate ties of a drawn layout against the kit's latch-up rule LU.b.

Measures the largest distance from any part of the N+ active outside NWell to a substrate tie (p+ active
outside NWell), as the rule states it. The kit's KLayout deck flags a transistor only when no part of it
comes within reach of a tie, so a long device with one end near a tie passes there; this measures every part.

    python3 scripts/latchup.py LAYOUT [LIMIT_UM]

with a Python that has the klayout module. Without a limit, the rule's value is read from the kit's DRC rule
table under PDK_ROOT. Prints the N+ area, the number of ties, worst_um (rounded up to 0.01 um), each part
beyond the limit and a verdict. The reach is a polygon inside the true circle, so a distance reads up to
0.12 % long (a part up to 24 nm inside a 20 um limit on a diagonal can be flagged) and short by no more than
the 1 nm of its vertices' rounding to the layout's grid. Exit 0: every part within the limit; 1: a part
beyond it, or N+ active and no tie; 2: no verdict (a missing or unreadable file, no N+ active, no limit).
"""
import json
import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
SIDES = 64  # the reach is an inscribed 64-gon: a distance reads at most 0.12 % long
STEP_UM = 0.01


def stop(message):
    print(f"latchup: {message}")
    print("NO VERDICT")
    sys.exit(2)


def rule_limit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        stop("PDK_ROOT is not set and no limit was given")
    path = os.path.join(root, RULE_TABLE)
    try:
        with open(path) as handle:
            return float(json.load(handle)["drc_rules"]["LU_b"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        stop(f"cannot read LU_b from {path}: {error}")


def reach(ties, distance, dbu):
    """The ties grown by distance (um) in every direction."""
    radius = distance / dbu
    # vertices on the circle: the polygon lies inside the true disc
    points = [db.Point(round(radius * math.cos(2 * math.pi * i / SIDES)),
                       round(radius * math.sin(2 * math.pi * i / SIDES))) for i in range(SIDES)]
    return ties.minkowski_sum(db.Polygon(points)).merged() + ties


def main(arguments):
    if len(arguments) not in (1, 2):
        stop("usage: latchup.py LAYOUT [LIMIT_UM]")
    path = arguments[0]
    if not os.path.isfile(path):
        stop(f"no such layout: {path}")
    try:
        limit = float(arguments[1]) if len(arguments) == 2 else rule_limit()
    except ValueError:
        stop(f"the limit {arguments[1]} is not a number")
    if not limit > 0:
        stop(f"the limit {limit:g} is not a distance")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        stop(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        stop(f"{path} has {len(tops)} top cells, not one")
    top, dbu = tops[0], layout.dbu

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

    activ, pwell_outside = region(ACTIV), region(NWELL) + region(PWELL_BLOCK)
    n_active = (activ - region(PSD) - region(NSD_BLOCK)) - pwell_outside
    ties = (activ & region(PSD)) - pwell_outside
    print(f"latchup: {path}, cell {top.name}")
    print(f"n_active_um2 = {n_active.area() * dbu * dbu:.2f}")
    print(f"ties = {ties.count()}")
    print(f"limit_um = {limit:g}")
    if n_active.is_empty():
        stop("no N+ active outside NWell to judge")
    if ties.is_empty():
        print("worst_um = none: no substrate tie")
        print("FAIL")
        sys.exit(1)

    # the smallest reach, in steps of STEP_UM, that covers all the N+ active
    low, high = 0, 1
    while not (n_active - reach(ties, high * STEP_UM, dbu)).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if (n_active - reach(ties, middle * STEP_UM, dbu)).is_empty():
            high = middle
        else:
            low = middle
    worst = high * STEP_UM
    print(f"worst_um = {worst:.2f}")

    beyond = sorted((n_active - reach(ties, limit, dbu)).each(), key=lambda part: (part.bbox().center().x, part.bbox().center().y))
    for part in beyond:
        box = part.bbox()
        print(f"beyond: at ({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f}), "
              f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um")
    print("FAIL" if beyond else "PASS")
    sys.exit(1 if beyond else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
