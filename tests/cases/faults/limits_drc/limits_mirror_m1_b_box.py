# deliberate test bug: a Metal1 box one grid step closer than M1.b to the bias mirror's Metal1 gate bar
# design: leaf psg_bias_mirror (its sign-off row tap | mirror | tap, one copy in one batched kit DRC)
# caught by: kit DRC, batched (M1.b on this copy and nothing else new; the same box exactly M1.b away is clean)
# test: tests/test_limits_drc.py::test_rule_at_limit_and_one_step_under[M1.b]
# Run as: python limits_mirror_m1_b_box.py IN.gds OUT.gds psg_bias_mirror_ctx STEPS
# Planted beside the slice's own shapes: a Metal1 box (0.26 x 1.0 µm: below the M1.e width, above the M1.d area) to
# the right of the Via1 landing at the end of the lower device's Metal1 gate bar (the lowest Via1's Metal1), facing
# the landing's right edge across M1.b (the kit's value) less STEPS grid steps: STEPS 1 is this bug, STEPS 0 the case
# exactly at M1.b, which must pass.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

WIDTH, HEIGHT = 0.26, 1.0    # µm


def edit(cell, steps):
    ly = cell.layout()
    um = lambda v: int(round(v / ly.dbu))                           # noqa: E731
    li = ly.layer(*tech.layer("Metal1"))
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    via = min(db.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("Via1")))).each(), key=lambda p: p.bbox().bottom)
    land = [p for p in m1.each() if p.bbox().overlaps(via.bbox())]
    if len(land) != 1:
        sys.exit(f"error: {len(land)} Metal1 shapes under the lowest Via1")
    land = land[0]
    x = land.bbox().right
    ys = [pt.y for pt in land.each_point_hull() if pt.x == x]
    yc = (min(ys) + max(ys)) // 2
    x0 = x + um(tech.rule("M1_b")) - int(steps) * um(tech.grid())
    new = db.Box(x0, yc - um(HEIGHT) // 2, x0 + um(WIDTH), yc + um(HEIGHT) // 2)
    others = m1.not_interacting(db.Region(land))
    if not (db.Region(new).sized(2 * um(tech.rule("M1_b"))) & others).is_empty():
        sys.exit("error: no free room beside the gate bar's Via1 landing for the box")
    cell.shapes(li).insert(new)


faults.edit_gds(edit)
