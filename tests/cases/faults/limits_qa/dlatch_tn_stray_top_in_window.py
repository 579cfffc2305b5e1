# deliberate test bug: a stray SalBlock square on the DB half only, beside TN (gate DB) on its top, one grid step closer to TN's Activ than the pair deck's window margin (the test passes that gap: the spec's margin less 0.005 µm)
# design: leaf psg_cml_dlatch (checked against a spec naming the input pair TP/TN alone)
# caught by: QA pair symmetry deck (symmetry: SalBlock of pair TP/TN differs between the halves inside its window)
# test: tests/test_limits_qa.py::test_pair_window_margin_one_step_inside_fails[dlatch_tn_stray_top_in_window]
import sys
from pathlib import Path

HERE = Path(__file__).resolve()
sys.path[:0] = [str(HERE.parents[4]), str(HERE.parents[3]), str(HERE.parents[2] / "limits_qa")]   # checkout, tests/, fixtures

import faults  # noqa: E402
import qa_edits  # noqa: E402

SIDE = "top"

faults.edit_gds(lambda cell, gap: qa_edits.stray_box(cell, "DB", SIDE, float(gap)))
