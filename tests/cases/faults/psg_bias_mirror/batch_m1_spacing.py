# deliberate test bug: two Metal1 boxes 0.1 µm apart (M1.b is 0.18 µm) above the bias mirror's context row
# design: leaf psg_bias_mirror (its sign-off layout, the middle one of three in one batched kit DRC)
# caught by: kit DRC, batched (M1.b marked on psg_bias_mirror alone, the other two slices clean)
# test: tests/test_cells.py::test_batched_drc_names_the_one_damaged_slice
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402


def edit(cell):
    m1 = cell.layout().layer(*tech.layer("Metal1"))
    bb = cell.dbbox()
    cell.shapes(m1).insert(db.DBox(bb.left + 1, bb.top + 2, bb.left + 1.5, bb.top + 2.5))
    cell.shapes(m1).insert(db.DBox(bb.left + 1.6, bb.top + 2, bb.left + 2.1, bb.top + 2.5))


faults.edit_gds(edit)
