# deliberate test bug: every tap of the sign-off row loses its p-ties (Activ and pSD in the bands of both VSS rails), so the probe's bulk is tied to nothing
# design: leaf psg_tap
# caught by: kit LVS
# test: tests/test_cells.py::test_lvs_catches_broken_device_less_slice[tap_without_substrate_ties]
# Run as: python FILE IN.gds OUT.gds TOPCELL HEIGHT X0:X1 [X0:X1 ...]: the flat row TOPCELL, its rail pitch HEIGHT
# and the spans (µm) of the tap slices in it; the layers are the kit's (psg.tech, from sg13g2.lyp).
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402


def edit(cell, height, *spans):
    gds_edits.cut_rail_bands(cell, float(height), list(spans), ("Activ", "pSD"))   # the p-ties


faults.edit_gds(edit)
