# deliberate test bug: the bias track (drawing and pin) one grid step wider at its top edge: that edge 0.005 µm up
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (placement: the full-width band's y extent)
# test: tests/test_limits_qa.py::test_bias_track_one_step_fails[mirror_track_top_up_1step]
import sys
from pathlib import Path

HERE = Path(__file__).resolve()
sys.path[:0] = [str(HERE.parents[4]), str(HERE.parents[3]), str(HERE.parents[2] / "limits_qa")]   # checkout, tests/, fixtures

import faults  # noqa: E402
import qa_edits  # noqa: E402

DY = 0.005    # µm, one grid step

faults.edit_gds(lambda cell: qa_edits.track_edge(cell, "top", DY))
