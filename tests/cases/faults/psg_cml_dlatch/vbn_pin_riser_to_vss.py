# deliberate test bug: a Metal2 riser joins the VBN pin (the tails' gates) to the VSS rail
# design: leaf psg_cml_dlatch
# caught by: QA bias track deck, routed bias net (rails: VBN connected to the VSS rail)
# test: tests/test_cml89_block.py::test_routed_bias_on_vss_fails
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import faults  # noqa: E402
from gds_edits import pin_riser_to_vss  # noqa: E402

faults.edit_gds(lambda cell: pin_riser_to_vss(cell, "VBN"))
