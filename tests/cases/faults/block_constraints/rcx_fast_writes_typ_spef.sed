# deliberate test bug: the fast corner's OpenRCX script writes its SPEF over the typ corner's
# design: ORFS block psg_blk
# caught by: the comparison of the generated SDC and STA scripts with params/block.yaml constraints (tests/test_block_constraints.py)
# test: tests/test_block_constraints.py::test_one_value_changed_fails_the_comparison[rcx_fast_writes_typ_spef]
s/^(write_spef .*_)fast\.spef$/\1typ.spef/
