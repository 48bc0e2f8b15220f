"""Writes the layouts that tests/latchup.test measures with scripts/latchup.py, into the folder given.

    python3 tests/cases/latchup_cases.py DIR

with a Python that has the klayout module.
Each case is a few boxes on the kit's layer numbers: Activ 1/0, pSD 14/0 (with Activ, a tie) and NWell
31/0. Distances are from the tie's edge to the farthest edge of the N+ box, in um.
"""
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def case(name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for spec, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(out, f"{name}.gds"))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


out = sys.argv[1]
RAIL = tie(0, 0, 40, 0.78)
os.makedirs(out, exist_ok=True)
# N+ reaching 19 and 21 um above the rail
case("near", RAIL + n_active(5, 10.78, 9, 19.78))
case("far", RAIL + n_active(5, 10.78, 9, 21.78))
# two N+ boxes, 12 and 17 um from the rail, drawn in both orders and on both sides
case("two_a", RAIL + n_active(5, 5.78, 9, 12.78) + n_active(25, 5.78, 29, 17.78))
case("two_b", RAIL + n_active(25, 5.78, 29, 17.78) + n_active(5, 5.78, 9, 12.78))
case("two_c", RAIL + n_active(25, 5.78, 29, 12.78) + n_active(5, 5.78, 9, 17.78))
# N+ 25 um above the rail, with p+ active inside an NWell beside it, which is no substrate tie, and an
# N+ active inside that NWell 40 um up, which is no N+ outside NWell
case("well_tap", RAIL + n_active(5, 15.78, 9, 25.78) + [(NWELL, (11, 20, 20, 45))] + tie(12, 24, 13, 25)
     + n_active(15, 39.78, 16, 40.78))
# a small tie and a small N+ square whose far corner lies 19.5 and 21 um away on the diagonal
offset_near, offset_far = 19.5 / 2 ** 0.5, 21 / 2 ** 0.5
case("diagonal_near", tie(0, 0, 1, 1) + n_active(1 + offset_near - 1, 1 + offset_near - 1, 1 + offset_near, 1 + offset_near))
case("diagonal_far", tie(0, 0, 1, 1) + n_active(1 + offset_far - 1, 1 + offset_far - 1, 1 + offset_far, 1 + offset_far))
# N+ and no tie; a tie and no N+
case("no_tie", n_active(5, 5, 9, 9))
case("no_n_active", RAIL)
# two top cells
layout = db.Layout()
for name in ("a", "b"):
    layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
layout.write(os.path.join(out, "two_tops.gds"))
