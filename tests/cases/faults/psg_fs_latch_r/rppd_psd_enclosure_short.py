# deliberate test bug: one rppd load's pSD pulled in 0.05 µm on top and bottom (it encloses the poly by Rppd.b - 0.05)
# design: leaf psg_fs_latch_r (its context row, flat)
# caught by: kit DRC (rule Rppd.b)
# test: tests/test_rppd.py::test_drc_checks_the_resistor_rules
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import tech  # noqa: E402

DY = 0.05    # µm


def edit(cell):
    ly = cell.layout()
    psd = ly.layer(*tech.layer("pSD"))
    ext = db.Region(cell.shapes(ly.layer(*tech.layer("EXTBlock"))))
    res = [sh for sh in cell.shapes(psd).each() if db.Region(sh.polygon).inside(ext).count()]
    if len(res) != 2:
        sys.exit(f"error: {len(res)} pSD shapes inside an EXTBlock, expected one per resistor (2)")
    b = res[0].bbox()
    d = round(DY / ly.dbu)
    res[0].box = db.Box(b.left, b.bottom + d, b.right, b.top - d)


faults.edit_gds(edit)
