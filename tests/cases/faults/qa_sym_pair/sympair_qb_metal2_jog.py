# deliberate test bug: a Metal2 stub on QB's drain riser, mid-height, outside every device window
# design: leaf qa_sym_pair (the test pair of tests/cases/sym_pair_cell.py)
# caught by: QA pair symmetry deck (routing: the halves' drain wiring differs)
# test: tests/test_qa.py::test_pair_drain_routing_changed_fails
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402
import sym_pair_cell  # noqa: E402
from mirror_geom import T  # noqa: E402

from psg.draw import box, mos  # noqa: E402


def edit(cell):
    s = sym_pair_cell.make()
    p = sym_pair_cell.HALF
    probe = db.Layout()     # kept alive while mos() draws into it
    xm = mos(probe.create_cell("p"), "nmos", sym_pair_cell.X0, T.nmos_y0, p["wf"], p["l"], p["nf"]).drains()[0]
    xb = s.width - xm
    box(cell, "Metal2", xb + 0.1, T.row_h + 0.3, xb + 0.5, T.row_h + 0.5)


faults.edit_gds(edit)
