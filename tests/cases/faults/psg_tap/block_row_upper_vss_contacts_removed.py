# deliberate test bug: the taps of a hierarchical row lose their contacts under the upper VSS rail (nothing joins that rail to VSS)
# design: leaf psg_tap, placed as tap | psg_fs_latch | tap in a hierarchical row
# caught by: the block LVS verdict (block.judge: the kit log's Must-connect warning), not the kit script's match
# test: tests/test_block.py::test_implicit_vss_join_still_sees_an_unjoined_rail
# The slice joins its two VSS rails only through --implicit_nets=VSS, so the kit script alone reports a match.
# Run as: python FILE IN.gds OUT.gds; the rail pitch is the template's (psg.template), the layer the kit's Cont.
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402

from psg import tech  # noqa: E402
from psg.template import load as load_template  # noqa: E402


def edit(top):
    ly = top.layout()
    tap = ly.cell("psg_tap")
    if tap is None:
        sys.exit("error: no cell psg_tap in the row")
    upper = load_template().height - 0.5          # µm: the band of the upper VSS rail
    cont = ly.layer(*tech.layer("Cont"))
    for sh in list(tap.shapes(cont).each()):
        if sh.dbox.center().y > upper:
            sh.delete()


faults.edit_gds(edit)
