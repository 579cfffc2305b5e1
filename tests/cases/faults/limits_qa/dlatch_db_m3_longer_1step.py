# deliberate test bug: the DB input wire's Metal3 track (the DB half of the input pair TP/TN) one grid step longer at its right end, toward the cell edge (0.005 µm)
# design: leaf psg_cml_dlatch
# caught by: QA pair symmetry deck (routing: Metal3 of pair TP/TN's halves differs; DB is no other pair's net)
# test: tests/test_limits_qa.py::test_pair_one_step_fails[dlatch_db_m3_longer_1step]
import sys
from pathlib import Path

HERE = Path(__file__).resolve()
sys.path[:0] = [str(HERE.parents[4]), str(HERE.parents[3]), str(HERE.parents[2] / "limits_qa")]   # checkout, tests/, fixtures

import faults  # noqa: E402
import qa_edits  # noqa: E402

DX = 0.005    # µm, one grid step

faults.edit_gds(lambda cell: qa_edits.wire_end(cell, "DB", "Metal3", "right", DX))
