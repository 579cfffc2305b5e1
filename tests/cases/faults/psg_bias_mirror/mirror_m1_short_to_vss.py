# deliberate test bug: Metal1 from the lower gate bar down to the VSS rail, away from the track itself
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (rails: no track shape touches the rail, only connectivity sees it)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_m1_short_to_vss]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import faults  # noqa: E402
from mirror_geom import mirror_geom  # noqa: E402

from psg.draw import box  # noqa: E402


def edit(cell):
    g = mirror_geom()
    box(cell, "Metal1", g["vx"] - 0.1, 0, g["vx"] + 0.1, g["gy"])


faults.edit_gds(edit)
