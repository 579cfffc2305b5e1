# deliberate test bug: the fast corner's STA script sets the late derate 1.05 as 1.0
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sta_fast_derate_late]
s/^(set_timing_derate -late )1\.05$/\11.0/
