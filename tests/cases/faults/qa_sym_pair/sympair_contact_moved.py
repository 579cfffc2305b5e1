# deliberate test bug: the right-most contact of the lower row (the DB half's outer source) 0.02 µm up
# design: leaf qa_sym_pair (the test pair of tests/cases/sym_pair_cell.py)
# caught by: QA pair symmetry deck (symmetry: Cont differs between the halves)
# test: tests/test_qa.py::test_pair_moved_contact_fails
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402
from mirror_geom import T  # noqa: E402

from psg import tech  # noqa: E402


def edit(cell):
    li = cell.layout().layer(*tech.layer("Cont"))
    low = [sh for sh in cell.shapes(li).each() if sh.box.top < T.row_h / cell.layout().dbu]
    sh = max(low, key=lambda s: (s.box.right, s.box.bottom))
    sh.transform(db.Trans(0, round(0.02 / cell.layout().dbu)))


faults.edit_gds(edit)
