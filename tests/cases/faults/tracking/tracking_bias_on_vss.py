# deliberate test bug: the bias track of the tracking block merged onto VSS: a Metal2 riser from the VSS rail (Via1) up to the VBN track (Via2), in the first free column at the block's left edge
# design: tracking block psg_dmp8_9_sq
# caught by: QA bias-track deck on the signed-off flat block
# test: tests/test_tracking.py::test_tracking_block_faults[tracking_bias_on_vss]
# Run as: python tracking_bias_on_vss.py IN.gds OUT.gds TOPCELL (a slice, or a flat block: the riser goes in at its
# left edge). The track's height is the template's; the vias are drawn by the project's own via helpers.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

faults.edit_gds(gds_edits.bias_riser_to_vss)
