# deliberate test bug: an Activ stub on the bias mirror's device, one grid step narrower than Act.a
# design: leaf psg_bias_mirror (its sign-off row tap | mirror | tap, one copy in one batched kit DRC)
# caught by: kit DRC, batched (Act.a on this copy and nothing else new; the same stub exactly Act.a wide is clean)
# test: tests/test_limits_drc.py::test_rule_at_limit_and_one_step_under[Act.a]
# Run as: python limits_mirror_act_a_stub.py IN.gds OUT.gds psg_bias_mirror_ctx STEPS
# Planted on the slice's own shapes: the lower device's Activ (outside pSD) gets a stub 0.5 µm long from its right
# edge (its last source/drain column), flush with its bottom edge; its width is Act.a (the kit's value) less STEPS grid
# steps: STEPS 1 is this bug, STEPS 0 the case exactly at Act.a, which must pass.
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
    li = ly.layer(*tech.layer("Activ"))
    activ = db.Region(cell.begin_shapes_rec(li)).merged()
    psd = db.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("pSD"))))
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*tech.layer("GatPoly")))).merged()
    dev = min(activ.not_interacting(psd).each(), key=lambda p: p.bbox().bottom)     # the lower row's N+ device
    if not dev.is_box():
        sys.exit("error: the device's Activ is not a box")
    b = dev.bbox()
    w = um(tech.rule("Act_a")) - int(steps) * um(tech.grid())
    stub = db.Box(b.right, b.bottom, b.right + um(LENGTH), b.bottom + w)
    others = activ.not_interacting(db.Region(dev))
    if not (db.Region(stub).sized(2 * um(tech.rule("Act_b"))) & others).is_empty() \
            or not (db.Region(stub).sized(um(tech.rule("Gat_d"))) & poly).is_empty():
        sys.exit("error: no free room beside the device's Activ for the stub")
    cell.shapes(li).insert(stub)


faults.edit_gds(edit)
