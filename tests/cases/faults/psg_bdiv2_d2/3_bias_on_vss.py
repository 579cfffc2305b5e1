# deliberate test bug: the bias track merged onto VSS: a Metal2 riser from the VSS rail (Via1) up to the VBN track (Via2), in the first free column at the slice's left edge
# design: leaf psg_bdiv2_d2
# caught by: QA bias-track deck on the slice; kit LVS of the slice's context row (between taps when it has none of its own) against the original schematic
# test: tests/test_damage.py::test_damage_is_caught[3_bias_on_vss]
# Run as: python 3_bias_on_vss.py IN.gds OUT.gds TOPCELL (a slice, or a flat block: the riser goes in at its
# left edge). The track's height is the template's; the vias are drawn by the project's own via helpers.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402

faults.edit_gds(gds_edits.bias_riser_to_vss)
