# deliberate test bug: the only poly contact of a gate on CTLB removed (the leftmost such lone contact: the output inverter's)
# design: leaf psg_ctrl_gate
# caught by: kit LVS of the slice's context row (between taps when it has none of its own) against the original schematic; extracted simulation (control-gate bench, tt)
# test: tests/test_damage.py::test_damage_is_caught[6_contact_removed]
# Run as: python 6_contact_removed.py IN.gds OUT.gds psg_ctrl_gate (the slice; flattened). The net of each
# Metal1 shape is traced from the slice's labels by the project's LEF-vs-GDS tracer.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402
from psg.views.lefcheck import net_shapes  # noqa: E402

NET = "CTLB"


def edit(cell):
    ly = cell.layout()
    cell.flatten(-1, True)

    def li(name):
        return ly.layer(*tech.layer(name))

    poly = db.Region(cell.begin_shapes_rec(li("GatPoly"))).merged()
    cont = db.Region(cell.begin_shapes_rec(li("Cont")))
    on_poly = cont.interacting(poly) - cont.interacting(db.Region(cell.begin_shapes_rec(li("Activ"))))
    lone = []                                   # contacts that are the only one on their poly island
    for p in poly.each():
        mine = on_poly.interacting(db.Region(p))
        if mine.count() == 1:
            lone.append(next(iter(mine.each())).bbox())
    m1 = net_shapes(ly, cell)[0].get(NET, {}).get("Metal1", db.Region())
    boxes = sorted((b for b in lone if not m1.interacting(db.Region(b)).is_empty()), key=lambda b: (b.left, b.bottom))
    if not boxes:
        sys.exit(f"error: {cell.name}: no lone poly contact on net {NET}")
    shapes = cell.shapes(li("Cont"))
    hit = [s for s in shapes.each() if s.bbox() == boxes[0]]
    if len(hit) != 1:
        sys.exit(f"error: {cell.name}: {len(hit)} contacts at {boxes[0]}")
    shapes.erase(hit[0])


faults.edit_gds(edit)
