# deliberate test bug: the bias track (drawing, pin and label) moved 0.02 µm down, off its template y
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (placement, edges)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_track_down_0_02]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

DY = -0.02    # µm

faults.edit_gds(lambda cell: gds_edits.move_bias_track(cell, DY))
