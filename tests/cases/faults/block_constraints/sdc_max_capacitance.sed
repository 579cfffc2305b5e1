# deliberate test bug: the block SDC's max capacitance 0.3 pF written as 0.35 pF
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[sdc_max_capacitance]
s/^(set_max_capacitance )0\.3 /\10.35 /
