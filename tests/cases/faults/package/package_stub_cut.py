# deliberate test bug: the CLK stub cut between its pad and its route: the core's Metal3 pieces that touch the CLK pad's core-side pin, its via stack excepted, removed from the package's LVS layout
# design: package psg_pkg8_9
# caught by: kit LVS (deep) of the package, kit IO cells reduced to their connectivity, judged by psg.block.judge
# test: tests/test_package.py::test_package_lvs_faults
# Run as: python package_stub_cut.py PKG_lvs.gds OUT.gds TOPCELL; the pad and its pin are where psg.package
# places them for params/package.yaml
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
from psg import package, tech  # noqa: E402

NET = "CLK"
src, dst, top = sys.argv[1], sys.argv[2], sys.argv[3]
spec = package.load()
rc = next((r for r in package.ring(spec) if r.pad and r.pad.net == NET and r.pad.core_pin), None)
if rc is None:
    sys.exit(f"net {NET} has no pad")
pin, P = package.pad_point(rc, spec)
ly = db.Layout()
ly.read(src)
core = ly.cell(f"{top}_core")
shapes = core.shapes(ly.layer(*tech.layer("Metal3")))
gone = [sh for sh in shapes.each() if sh.is_box() and sh.dbox.touches(pin)
        and abs(sh.dbox.center().x - P[0]) + abs(sh.dbox.center().y - P[1]) > 0.01]
if not gone:
    sys.exit(f"no stub found to cut for {NET}")
for sh in gone:
    shapes.erase(sh)
ly.write(dst)
print(f"{len(gone)} Metal3 piece(s) of the {NET} stub removed")
