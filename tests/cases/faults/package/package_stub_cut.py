# deliberate test bug: the CLK stub cut between its pad and its route: the core's Metal3 pieces that touch the CLK pad's core-side pin, its via stack excepted, removed from the package's LVS layout
# design: package psg_pkg8_9
# caught by: kit LVS (deep) of the package, kit IO cells reduced to their connectivity, judged by psg.block.judge
# test: tests/test_package.py::test_package_lvs_faults
# Run as: python package_stub_cut.py PKG_lvs.gds OUT.gds TOPCELL; the pad and its pin are where psg.package
# places them for params/package.yaml
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402

from psg import package, tech  # noqa: E402

NET = "CLK"


def edit(top):
    spec = package.load()
    rc = next((r for r in package.ring(spec) if r.pad and r.pad.net == NET and r.pad.core_pin), None)
    if rc is None:
        sys.exit(f"error: net {NET} has no pad")
    pin, P = package.pad_point(rc, spec)
    ly = top.layout()
    core = ly.cell(f"{top.name}_core")
    shapes = core.shapes(ly.layer(*tech.layer("Metal3")))
    gone = [sh for sh in shapes.each() if sh.is_box() and sh.dbox.touches(pin)
            and abs(sh.dbox.center().x - P[0]) + abs(sh.dbox.center().y - P[1]) > 0.01]
    if not gone:
        sys.exit(f"error: no stub found to cut for {NET}")
    for sh in gone:
        shapes.erase(sh)


faults.edit_gds(edit)
