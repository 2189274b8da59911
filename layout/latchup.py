"""Latch-up rule LU.b of the IHP SG13G2 layout rules on a drawn cell, for every part of its N+ active.

No part of N+ active outside the n-well may lie more than 20 um from a substrate tie.
The kit's KLayout deck judges each N+ active polygon as a whole and passes a polygon that
reaches a tie anywhere, so a long finger whose middle is far from every tie passes it. This
check measures every part.

    python layout/latchup.py CELL.gds

prints each part that is too far, by the centre of its bounding box in um, the count, and
how far the farthest part of the N+ active lies from a tie, to 0.05 um. Exit 0 when there is none, 1 when there are some, 2 when the layout can't be read.
"""
import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
# The 20 um reach is drawn as a 64-sided polygon inside the circle, so the check never
# accepts a part beyond 20 um; it may flag one that lies within 25 nm of the limit.
SIDES = 64

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0)}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def far_parts(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    activ, psd, nwell = (region(layout, cell, name) for name in ("activ", "psd", "nwell"))
    if activ.is_empty():
        raise ValueError(f"{path}: no Activ shapes in cell {cell.name}")
    n_active = (activ - psd) - nwell
    substrate_ties = (activ & psd) - nwell

    def beyond(limit_um):
        """The parts of the N+ active farther than limit_um from every substrate tie."""
        radius = limit_um / layout.dbu
        disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                    round(radius * math.sin(2 * math.pi * k / SIDES)))
                           for k in range(SIDES)])
        if substrate_ties.is_empty():
            return n_active.dup()
        return (n_active - substrate_ties.minkowski_sum(disk)).merged()

    far = beyond(LIMIT_UM)
    # the farthest part, by bisection between no distance and the cell's diagonal
    near, farthest = 0.0, math.hypot(cell.dbbox().width(), cell.dbbox().height())
    if not beyond(farthest).is_empty():
        farthest = math.inf
    else:
        while farthest - near > 0.05:
            middle = (near + farthest) / 2
            if beyond(middle).is_empty():
                farthest = middle
            else:
                near = middle
    return (cell.name, n_active.count(), farthest,
            [part.bbox().center().to_dtype(layout.dbu) for part in far.each()])


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        name, count, farthest, parts = far_parts(argv[1])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    for centre in parts:
        print(f"LU.b: N+ active at ({centre.x:.2f}, {centre.y:.2f}) um is more than {LIMIT_UM:g} um from a substrate tie")
    print(f"LU.b: {name}: {len(parts)} parts of N+ active outside the n-well more than "
          f"{LIMIT_UM:g} um from a substrate tie ({count} N+ active regions checked)")
    print(f"LU.b: {name}: the farthest part of the N+ active lies {farthest:.1f} um from a substrate tie")
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
