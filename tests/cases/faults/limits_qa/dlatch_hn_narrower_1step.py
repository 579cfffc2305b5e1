# deliberate test bug: the QB half of the hold pair (HN, gate QB) one grid step narrower: its Activ top edge 0.005 µm down, so each finger is 0.005 µm narrower than HP's
# design: leaf psg_cml_dlatch
# caught by: QA pair symmetry deck (symmetry: Activ of pair HP/HN differs between the halves)
# test: tests/test_limits_qa.py::test_pair_one_step_fails[dlatch_hn_narrower_1step]
import sys
from pathlib import Path

HERE = Path(__file__).resolve()
sys.path[:0] = [str(HERE.parents[4]), str(HERE.parents[3]), str(HERE.parents[2] / "limits_qa")]   # checkout, tests/, fixtures

import faults  # noqa: E402
import qa_edits  # noqa: E402

DW = -0.005    # µm, one grid step

faults.edit_gds(lambda cell: qa_edits.activ_top(cell, "QB", DW))
