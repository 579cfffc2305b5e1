# deliberate test bug: both VSS rails cut over each fill of the sign-off row (Metal1, its pin shape and the Activ under it, 0.1 µm in from the fill's edges), so the probe's sources are cut off from the taps' ties
# design: leaf psg_fill_2
# caught by: kit LVS
# test: tests/test_cells.py::test_lvs_catches_broken_device_less_slice[fill_with_cut_rail]
# Run as: python FILE IN.gds OUT.gds TOPCELL HEIGHT X0:X1 [X0:X1 ...]: the flat row TOPCELL, its rail pitch HEIGHT
# and the spans (µm) of the fill slices in it; the layers are the kit's (psg.tech, from sg13g2.lyp).
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402
import gds_edits  # noqa: E402


def edit(cell, height, *spans):
    gds_edits.cut_rail_bands(cell, float(height), list(spans), ("Metal1", "Metal1.pin", "Activ"), inset=0.1)


faults.edit_gds(edit)
