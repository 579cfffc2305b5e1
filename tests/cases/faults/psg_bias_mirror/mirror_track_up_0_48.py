# deliberate test bug: the bias track (drawing, pin and label) moved one track pitch up: its label moves with it, so the net found from the label no longer reaches the riser
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (placement, edges, gates)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_track_up_0_48]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

DY = 0.48    # µm, one track pitch

faults.edit_gds(lambda cell: gds_edits.move_bias_track(cell, DY))
