# deliberate test bug: a Metal1 box one grid step closer than M1.b to a slice's bottom rail
# design: leaf psg_fill_2 (its sign-off row, one of four rows in one batched kit DRC; psg_fill_4's and psg_tap's rows carry the box exactly M1.b away)
# caught by: kit DRC, batched (M1.b marked on this slice alone; the rows with the box exactly M1.b away and the clean row unmarked)
# test: tests/test_limits_drc.py::test_batched_drc_marks_only_the_slice_one_step_under[space]
# Run as: python limits_rail_m1_b_box.py IN.gds OUT.gds TOPCELL STEPS X
# Planted beside the slice's own shapes: a Metal1 box (0.26 x 1.0 µm: below the M1.e width, above the M1.d area; its
# left edge at X µm, inside the slice the test names, in free room) above the bottom Metal1 rail, facing the rail's
# top edge across M1.b (the kit's value) less STEPS grid steps: STEPS 1 is this bug, STEPS 0 the case exactly at M1.b,
# which must pass.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

WIDTH, HEIGHT = 0.26, 1.0    # µm


def edit(cell, steps, x):
    ly = cell.layout()
    um = lambda v: int(round(v / ly.dbu))                           # noqa: E731
    li = ly.layer(*tech.layer("Metal1"))
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    rail = min(m1.each(), key=lambda p: p.bbox().bottom)
    x0 = um(float(x))
    room = 2 * um(tech.rule("M1_b"))
    piece = db.Region(rail) & db.Region(db.Box(x0 - room, rail.bbox().bottom, x0 + um(WIDTH) + room, rail.bbox().top))
    if piece.count() != 1 or not next(piece.each()).is_box():
        sys.exit(f"error: the bottom rail is not a plain bar around x = {x} µm")
    y0 = piece.bbox().top + um(tech.rule("M1_b")) - int(steps) * um(tech.grid())
    new = db.Box(x0, y0, x0 + um(WIDTH), y0 + um(HEIGHT))
    bar = db.Box(rail.bbox().left, piece.bbox().bottom, rail.bbox().right, piece.bbox().top)
    straps = db.Region(rail) - db.Region(bar)                       # what the rail carries off its bar
    if not (db.Region(new).sized(room) & (m1.not_interacting(db.Region(rail)) + straps)).is_empty():
        sys.exit(f"error: no free room above the bottom rail at x = {x} µm")
    cell.shapes(li).insert(new)


faults.edit_gds(edit)
