# deliberate test bug: the bias track (drawing and pin) stops 0.3 µm short of the cell's left edge
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (edges: the track does not reach x=0, so it does not connect by abutment)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_track_short_of_left_edge]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

X0 = 0.3    # µm

faults.edit_gds(lambda cell: gds_edits.start_bias_track_at(cell, X0))
