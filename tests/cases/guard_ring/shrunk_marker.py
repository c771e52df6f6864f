"""Writes the guard-ring case of a shrunk marker as a GDS file, from the reference pair_p_w16_l1_abba_baab.

The marker is cut down to the box of the finding (6.658, 2.744 to 13.389,
7.594 um), which touches the upper row only. By default the lower row moves
7 um down with every shape below the S track, and a new n-tap ring with its
n-well replaces the old one on a hole 10.5 um wider on each side and 20.67 um
deeper, so that the middle of the lower row lies about 17.1 um from every
licon. Shapes that cross the S track are stretched down with it. With
--row-in-place only the marker changes.

    python tests/cases/guard_ring/shrunk_marker.py OUT.gds [--row-in-place]
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

# the script runs from a checkout, where cayldo is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from cayldo import cells, tech  # noqa: E402
from cayldo.primitives import diff_pair, guard_ring  # noqa: E402

NAME = "pair_p_w16_l1_abba_baab"
MARKER = kdb.Box(6658, 2744, 13389, 7594)    # nm, as the finding gives it
DROP = 7000                                  # lower row, nm down
WIDER = 10500                                # new hole, each side
DEEPER = 20670                               # new hole bottom below the old one


def layout(moved=True):
    generator, params = cells.CELLS[NAME]
    drawn = generator.layout(params)
    cell, lay = drawn.cell, drawn.layout

    if moved:
        move_lower_row(drawn, params)
    marker = lay.layer(*tech.LAYERS["match_marker"])
    cell.shapes(marker).clear()
    cell.shapes(marker).insert(MARKER)
    return drawn


def move_lower_row(drawn, params):
    cell, lay = drawn.cell, drawn.layout

    # the old ring: every shape clear of its hole, and the n-well
    tap = kdb.Region(cell.shapes(lay.layer(*tech.LAYERS["tap"])))
    tap.merge()
    loops = [polygon for polygon in tap.each() if polygon.holes()]
    if len(loops) != 1:
        raise SystemExit(f"{NAME} holds {len(loops)} tap loops, not one")
    hole = kdb.Polygon(list(loops[0].each_point_hole(0))).bbox()
    inside = hole.enlarged(-200, -200)
    cell.shapes(lay.layer(*tech.LAYERS["nwell"])).clear()
    for index in lay.layer_indexes():
        shapes = cell.shapes(index)
        for shape in [shape for shape in shapes.each() if not shape.bbox().overlaps(inside)]:
            shapes.erase(shape)

    # the lower row and everything under the S track move down
    axis = params.w // params.fingers + diff_pair.S_TRACK + diff_pair.TRACK_M2 // 2
    down = kdb.Trans(0, -DROP)
    for index in lay.layer_indexes():
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            box = shape.bbox()
            if box.top <= axis:
                shapes.transform(shape, down)
            elif box.bottom < axis:
                if not shape.is_box():
                    raise SystemExit(f"{shape} crosses the S track and is not a box")
                shapes.replace(shape, kdb.Box(box.left, box.bottom - DROP, box.right, box.top))

    inner = kdb.Box(hole.left - WIDER, hole.bottom - DEEPER, hole.right + WIDER, hole.top)
    guard_ring.ring(cell, "n", inner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="GDS file to write")
    parser.add_argument("--row-in-place", action="store_true",
                        help="leave the lower row where the generator draws it")
    args = parser.parse_args(argv)
    drawn = layout(moved=not args.row_in_place)
    drawn.layout.write(args.out)
    print(args.out)


if __name__ == "__main__":
    main()
