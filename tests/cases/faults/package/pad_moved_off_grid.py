# deliberate test bug: the package's first signal pad moved 0.5 µm along its side (off the 1 µm pad grid)
# design: package psg_pkg8_9
# caught by: ring check (psg.package.ring_check: tiling, pad grid, pad order)
# test: tests/test_package.py::test_ring_check_catches_a_moved_pad
# Run as: python pad_moved_off_grid.py PACKAGE.gds OUT.gds TOPCELL; the signal pads are those of params/package.yaml
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
from psg import package  # noqa: E402

SHIFT = 0.5
src, dst, top = sys.argv[1], sys.argv[2], sys.argv[3]
signal = {p.cell for p in package.load().pads if p.core_pin}
ly = db.Layout()
ly.read(src)
for inst in ly.cell(top).each_inst():
    if inst.cell.name in signal:
        t = inst.dcplx_trans
        inst.dcplx_trans = db.DCplxTrans((t * db.DVector(1, 0)) * SHIFT) * t
        print(f"{inst.cell.name} at {t.disp} moved {SHIFT:g} µm along its side")
        break
else:
    sys.exit(f"no signal pad instance in {top}")
ly.write(dst)
