# deliberate test bug: a Metal1 stub on a slice's bottom rail, one grid step narrower than M1.a
# design: leaf psg_fill_4 (its sign-off row, one of four rows in one batched kit DRC; psg_tap's and psg_fill_2's rows carry the stub exactly M1.a wide)
# caught by: kit DRC, batched (M1.a marked on this slice alone; the rows with the stub exactly M1.a wide and the clean row unmarked)
# test: tests/test_limits_drc.py::test_batched_drc_marks_only_the_slice_one_step_under[width]
# Run as: python limits_rail_m1_a_stub.py IN.gds OUT.gds TOPCELL STEPS X
# Planted on the slice's own shapes: the bottom Metal1 rail gets a stub 0.6 µm tall up from its top edge, its left edge
# at X µm (inside the slice the test names, in free room); its width is M1.a (the kit's value) less STEPS grid steps:
# STEPS 1 is this bug, STEPS 0 the case exactly at M1.a, which must pass.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

LENGTH = 0.6    # µm, along y


def edit(cell, steps, x):
    ly = cell.layout()
    um = lambda v: int(round(v / ly.dbu))                           # noqa: E731
    li = ly.layer(*tech.layer("Metal1"))
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    rail = min(m1.each(), key=lambda p: p.bbox().bottom)
    x0, w = um(float(x)), um(tech.rule("M1_a")) - int(steps) * um(tech.grid())
    room = 2 * um(tech.rule("M1_b"))
    piece = db.Region(rail) & db.Region(db.Box(x0 - room, rail.bbox().bottom, x0 + w + room, rail.bbox().top))
    if piece.count() != 1 or not next(piece.each()).is_box():
        sys.exit(f"error: the bottom rail is not a plain bar around x = {x} µm")
    top = piece.bbox().top
    stub = db.Box(x0, top, x0 + w, top + um(LENGTH))
    bar = db.Box(rail.bbox().left, piece.bbox().bottom, rail.bbox().right, piece.bbox().top)
    straps = db.Region(rail) - db.Region(bar)                       # what the rail carries off its bar
    if not (db.Region(stub).sized(room) & (m1.not_interacting(db.Region(rail)) + straps)).is_empty():
        sys.exit(f"error: no free room above the bottom rail at x = {x} µm")
    cell.shapes(li).insert(stub)


faults.edit_gds(edit)
