# deliberate test bug: a GatPoly box one grid step closer than Gat.b to the bias mirror's gate
# design: leaf psg_bias_mirror (its sign-off row tap | mirror | tap, one copy in one batched kit DRC)
# caught by: kit DRC, batched (Gat.b on this copy and nothing else new; the same box exactly Gat.b away is clean)
# test: tests/test_limits_drc.py::test_rule_at_limit_and_one_step_under[Gat.b]
# Run as: python limits_mirror_gat_b_box.py IN.gds OUT.gds psg_bias_mirror_ctx STEPS
# Planted beside the slice's own shapes: a GatPoly box (0.5 x 0.5 µm, over no Activ) to the right of the lower
# device's last finger, centred on the bar's top edge, facing the finger's right edge (the bar's end) across Gat.b
# (the kit's value) less STEPS grid steps: STEPS 1 is this bug, STEPS 0 the case exactly at Gat.b, which must pass.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

SIDE = 0.5    # µm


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
    x0 = x + um(tech.rule("Gat_b")) - int(steps) * um(tech.grid())
    new = db.Box(x0, top - um(SIDE) // 2, x0 + um(SIDE), top + um(SIDE) // 2)
    others = poly.not_interacting(db.Region(gate))
    if not (db.Region(new).sized(2 * um(tech.rule("Gat_b"))) & others).is_empty() \
            or not (db.Region(new).sized(um(tech.rule("Gat_d"))) & activ).is_empty():
        sys.exit("error: no free room beside the gate for the box")
    cell.shapes(li).insert(new)


faults.edit_gds(edit)
