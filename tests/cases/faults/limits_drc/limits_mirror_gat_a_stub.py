# deliberate test bug: a GatPoly stub on the bias mirror's gate bar, one grid step narrower than Gat.a
# design: leaf psg_bias_mirror (its sign-off row tap | mirror | tap, one copy in one batched kit DRC)
# caught by: kit DRC, batched (Gat.a on this copy and nothing else new; the same stub exactly Gat.a wide is clean)
# test: tests/test_limits_drc.py::test_rule_at_limit_and_one_step_under[Gat.a]
# Run as: python limits_mirror_gat_a_stub.py IN.gds OUT.gds psg_bias_mirror_ctx STEPS
# Planted on the slice's own shapes: the lower device's GatPoly (fingers joined by the bar above the Activ) gets a
# stub 0.5 µm long to the right of its last finger, flush with the bar's top edge, over no Activ; its width is Gat.a
# (the kit's value) less STEPS grid steps: STEPS 1 is this bug, STEPS 0 the case exactly at Gat.a, which must pass.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

LENGTH = 0.5    # µm, along x


def edit(cell, steps):
    ly = cell.layout()
    um = lambda v: int(round(v / ly.dbu))                           # noqa: E731
    li = ly.layer(*tech.layer("GatPoly"))
    poly = db.Region(cell.begin_shapes_rec(li)).merged()
    activ = db.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("Activ")))).merged()
    gate = min(poly.each(), key=lambda p: p.bbox().bottom)          # the lower row's device
    x, top = gate.bbox().right, gate.bbox().top
    if db.Point(x, top) not in list(gate.each_point_hull()):
        sys.exit("error: the gate's right edge does not reach the bar's top")
    w = um(tech.rule("Gat_a")) - int(steps) * um(tech.grid())
    stub = db.Box(x, top - w, x + um(LENGTH), top)
    others = poly.not_interacting(db.Region(gate))
    if not (db.Region(stub).sized(2 * um(tech.rule("Gat_b"))) & others).is_empty() \
            or not (db.Region(stub).sized(um(tech.rule("Gat_d"))) & activ).is_empty():
        sys.exit("error: no free room beside the gate bar for the stub")
    cell.shapes(li).insert(stub)


faults.edit_gds(edit)
