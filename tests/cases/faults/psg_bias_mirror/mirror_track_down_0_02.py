# deliberate test bug: the bias track (drawing, pin and label) moved 0.02 µm down, off its template y
# design: leaf psg_bias_mirror
# caught by: QA bias track deck (placement, edges)
# test: tests/test_qa.py::test_bias_track_damaged_mirror_fails[mirror_track_down_0_02]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3, 2)]   # the checkout, tests/, tests/cases/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

DY = -0.02    # µm


def edit(cell):
    ly = cell.layout()
    full = [sh for sh in cell.shapes(ly.layer(*tech.layer("Metal3"))).each() if sh.is_box() and sh.box.left == 0]
    if len(full) != 1:
        sys.exit(f"error: {len(full)} full-width Metal3 tracks in {cell.name}, expected 1")
    for name in ("Metal3", "Metal3.pin", "Metal3.text"):
        for sh in list(cell.shapes(ly.layer(*tech.layer(name))).each()):
            if sh.is_text() or (sh.is_box() and sh.box.left == 0):
                sh.transform(db.Trans(0, round(DY / ly.dbu)))


faults.edit_gds(edit)
