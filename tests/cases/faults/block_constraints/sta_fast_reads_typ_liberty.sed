# deliberate test bug: the fast corner's STA script reads our typ Liberty instead of the fast one
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sta_fast_reads_typ_liberty]
s/^(read_liberty .*psg_)fast_1p32V_m40C\.lib$/\1typ_1p20V_25C.lib/
