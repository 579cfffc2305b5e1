# deliberate test bug: one net broken in the routed block's LVS reference: instance XC2's first pin (IN, net X2) moved onto a net of its own
# design: ORFS block psg_blk
# caught by: kit LVS (deep, hierarchical) of the routed GDS against the block's CDL, judged by psg.block.judge
# test: tests/test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match
# applied to the CDL psg.block writes from the routed netlist (lvs.cdl, from 6_final.v)
/^\.SUBCKT psg_blk /,/^\.ENDS/ s/^(XXC2) X2 /\1 X2_broken /
