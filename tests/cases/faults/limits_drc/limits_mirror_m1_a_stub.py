# deliberate test bug: a Metal1 stub on the bias mirror's Metal1 gate bar, one grid step narrower than M1.a
# design: leaf psg_bias_mirror (its sign-off row tap | mirror | tap, one copy in one batched kit DRC)
# caught by: kit DRC, batched (M1.a on this copy and nothing else new; the same stub exactly M1.a wide is clean)
# test: tests/test_limits_drc.py::test_rule_at_limit_and_one_step_under[M1.a]
# Run as: python limits_mirror_m1_a_stub.py IN.gds OUT.gds psg_bias_mirror_ctx STEPS
# Planted on the slice's own shapes: the Via1 landing at the end of the lower device's Metal1 gate bar (the lowest
# Via1's Metal1) gets a stub 0.6 µm long to the right, into the slice's free room, flush with the landing's top edge;
# its width is M1.a (the kit's value) less STEPS grid steps: STEPS 1 is this bug, STEPS 0 the case exactly at M1.a,
# which must pass.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

LENGTH = 0.6    # µm, along x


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
    top = max(pt.y for pt in land.each_point_hull() if pt.x == x)
    w = um(tech.rule("M1_a")) - int(steps) * um(tech.grid())
    stub = db.Box(x, top - w, x + um(LENGTH), top)
    others = m1.not_interacting(db.Region(land))
    if not (db.Region(stub).sized(2 * um(tech.rule("M1_b"))) & others).is_empty():
        sys.exit("error: no free room beside the gate bar's Via1 landing for the stub")
    cell.shapes(li).insert(stub)


faults.edit_gds(edit)
