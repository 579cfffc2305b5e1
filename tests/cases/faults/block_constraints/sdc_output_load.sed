# deliberate test bug: the block SDC's output load 0.006 pF written as 0.06 pF
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_output_load]
s/^(set_load )0\.006 /\10.06 /
