# deliberate test bug: the bias track (drawing and pin) stops 0.3 µm short of the cell's left edge
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (edges: the track does not reach x=0, so it does not connect by abutment)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_track_short_of_left_edge]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402


def edit(cell):
    ly = cell.layout()
    for name in ("Metal3", "Metal3.pin"):
        for sh in list(cell.shapes(ly.layer(*tech.layer(name))).each()):
            if sh.is_box() and sh.box.left == 0:
                b = sh.box
                sh.box = db.Box(round(0.3 / ly.dbu), b.bottom, b.right, b.top)


faults.edit_gds(edit)
