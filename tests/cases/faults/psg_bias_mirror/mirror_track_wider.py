# deliberate test bug: the bias track 0.05 µm wider on top (it still covers the template's box)
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (placement: the full-width band's exact y extent)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_track_wider]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402


def edit(cell):
    ly = cell.layout()
    for sh in list(cell.shapes(ly.layer(*tech.layer("Metal3"))).each()):
        if sh.is_box() and sh.box.left == 0:
            b = sh.box
            sh.box = db.Box(b.left, b.bottom, b.right, b.top + round(0.05 / ly.dbu))


faults.edit_gds(edit)
