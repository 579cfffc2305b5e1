# deliberate test bug: every tap slice instance deleted from the routed block's GDS: the slices' bodies (VNB/VPB) are then tied to nothing
# design: ORFS block psg_blk
# caught by: kit LVS (deep, hierarchical) of the copy against the block's CDL, judged by psg.block.judge
# test: tests/test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match
# Run as: python orfs_taps_deleted.py 6_final.gds OUT.gds
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import faults  # noqa: E402


def edit(top):
    ly = top.layout()
    tap = ly.cell("psg_tap")
    if tap is None:
        sys.exit("error: no cell psg_tap in the routed GDS")
    n = 0
    for ci in list(tap.each_parent_cell()):
        parent = ly.cell(ci)
        for inst in [i for i in parent.each_inst() if i.cell_index == tap.cell_index()]:
            inst.delete()
            n += 1
    if n == 0:
        sys.exit("error: no instance of psg_tap in the routed GDS")


faults.edit_gds(edit)
