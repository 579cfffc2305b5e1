# deliberate test bug: the block SDC's setup uncertainty 0.25 ns written as 0.2 ns
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_uncertainty_setup]
s/^(set_clock_uncertainty -setup )0\.25 /\10.2 /
