# deliberate test bug: a slit through the upper (OUT) gate bar between its last gate and the riser
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (gates: OUT's fingers no longer reach the track; the count is the schematic's)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_out_gate_bar_cut]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402
from mirror_geom import T, mirror_geom  # noqa: E402

from psg import tech  # noqa: E402
from psg.draw import upper_y  # noqa: E402


def edit(cell):
    g = mirror_geom()
    x = g["x0"] + g["w_out"] + 0.05
    y = upper_y(T, g["gy"])
    li = cell.layout().layer(*tech.layer("Metal1"))
    slit = db.Region(db.DBox(x, y - 0.3, x + 0.03, y + 0.3).to_itype(cell.layout().dbu))
    cut = db.Region(cell.begin_shapes_rec(li)) - slit     # evaluated before the shapes it reads are cleared
    cut.flatten()
    polys = list(cut.each())
    cell.shapes(li).clear()
    for poly in polys:
        cell.shapes(li).insert(poly)


faults.edit_gds(edit)
