# deliberate test bug: the block SDC's clock period 4.0 ns written as 4.4 ns
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_clock_period]
s/^(create_clock .*-period )4\.0 /\14.4 /
