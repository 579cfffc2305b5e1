# deliberate test bug: every tap slice instance deleted from the routed block's GDS: the slices' bodies (VNB/VPB) are then tied to nothing
# design: ORFS block psg_blk
# caught by: kit LVS (deep, hierarchical) of the copy against the block's CDL, judged by psg.block.judge
# test: tests/test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match
# Run as: python orfs_taps_deleted.py 6_final.gds OUT.gds
import sys

import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(src)
tap = ly.cell("psg_tap")
if tap is None:
    sys.exit("no cell psg_tap in the routed GDS")
n = 0
for ci in list(tap.each_parent_cell()):
    parent = ly.cell(ci)
    for inst in [i for i in parent.each_inst() if i.cell_index == tap.cell_index()]:
        inst.delete()
        n += 1
if n == 0:
    sys.exit("no instance of psg_tap in the routed GDS")
ly.write(dst)
print(f"{n} tap instances deleted")
