# deliberate test bug: the lowest contact of TN's middle source/drain column (its drain, on Q; gate DB, the DB half of the input pair TP/TN) moved one grid step down (0.005 µm)
# design: leaf psg_cml_dlatch
# caught by: QA pair symmetry deck (symmetry: Cont of pair TP/TN differs between the halves)
# test: tests/test_limits_qa.py::test_pair_one_step_fails[dlatch_tn_cont_down_1step]
import sys
from pathlib import Path

HERE = Path(__file__).resolve()
sys.path[:0] = [str(HERE.parents[4]), str(HERE.parents[3]), str(HERE.parents[2] / "limits_qa")]   # checkout, tests/, fixtures

import faults  # noqa: E402
import qa_edits  # noqa: E402

DX, DY = 0, -0.005    # µm, one grid step

faults.edit_gds(lambda cell: qa_edits.move_contact(cell, "DB", DX, DY))
