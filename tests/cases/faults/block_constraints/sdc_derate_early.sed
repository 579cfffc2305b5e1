# deliberate test bug: the block SDC's strictest early derate 0.95 (for the flow's repairs) written as 0.98
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_derate_early]
s/^(set_timing_derate -early )0\.95$/\10.98/
