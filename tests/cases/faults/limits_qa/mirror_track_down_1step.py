# deliberate test bug: the bias track (drawing, pin and label) moved one grid step down (0.005 µm), off its template y
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (placement: template box not covered and the full-width band off; edges)
# test: tests/test_limits_qa.py::test_bias_track_one_step_fails[mirror_track_down_1step]
import sys
from pathlib import Path

HERE = Path(__file__).resolve()
sys.path[:0] = [str(HERE.parents[4]), str(HERE.parents[3]), str(HERE.parents[2] / "limits_qa")]   # checkout, tests/, fixtures

import faults  # noqa: E402
import gds_edits  # noqa: E402

DY = -0.005    # µm, one grid step

faults.edit_gds(lambda cell: gds_edits.move_bias_track(cell, DY))
