"""Small layouts with a known latch-up tie distance, for the tests of mullion_bench/latchup.py.

draw(case, length) returns the layout, which the tests write as GDS. Every shape is a rectangle in
um; a tie is Activ under pSD, N+Activ is Activ alone. The farthest distance of each case:

    strip   tie at x 0..1, N+Activ from x 5 to 5 + length:           4 + length
    middle  ties at both ends of a 40 um N+Activ strip, 0.5 um away:  20.5 (each end is near a tie)
    corner  1 um tie at the origin, 1 um N+Activ at (12, 12):         sqrt(2) * 12 = 16.97
    nwell   the strip with its tie under NWell, so no substrate tie:  none (the check must fail)
    bare    Metal1 alone, with no Activ layer:                       none (the check must fail)
"""

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)


def draw(case, length=10.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("latchup_case")

    def rect(layer, x1, y1, x2, y2):
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    if case == "strip":
        rect(ACTIV, 0, 0, 1, 10)
        rect(PSD, -0.3, -0.3, 1.3, 10.3)
        rect(ACTIV, 5, 0, 5 + length, 10)
    elif case == "middle":
        rect(ACTIV, 0, 0, 1, 10)
        rect(PSD, -0.3, -0.3, 1.3, 10.3)
        rect(ACTIV, 1.5, 0, 41.5, 10)
        rect(ACTIV, 42, 0, 43, 10)
        rect(PSD, 41.7, -0.3, 43.3, 10.3)
    elif case == "corner":
        rect(ACTIV, 0, 0, 1, 1)
        rect(PSD, -0.3, -0.3, 1.3, 1.3)
        rect(ACTIV, 12, 12, 13, 13)
    elif case == "nwell":
        rect(ACTIV, 0, 0, 1, 10)
        rect(PSD, -0.3, -0.3, 1.3, 10.3)
        rect(NWELL, -1.5, -1.5, 2.5, 11.5)
        rect(ACTIV, 5, 0, 5 + length, 10)
    elif case == "bare":
        rect(METAL1, 0, 0, 10, 10)
    else:
        raise SystemExit(f"unknown case {case}")
    return layout

