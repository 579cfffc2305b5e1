# deliberate test bug: a Metal2 stub with a Via1 from the bias track's riser down onto the VSS rail
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (rails: the track connected to the VSS rail)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_m2_via_stub_to_vss]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import faults  # noqa: E402
from mirror_geom import mirror_geom  # noqa: E402

from psg.draw import box, via1  # noqa: E402


def edit(cell):
    g = mirror_geom()
    box(cell, "Metal2", g["vx"] - 0.1, 0, g["vx"] + 0.1, g["by"])
    via1(cell, g["vx"], 0)


faults.edit_gds(edit)
