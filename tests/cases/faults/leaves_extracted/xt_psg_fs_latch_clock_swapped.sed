# deliberate test bug: CK and CKB crossed in the latch bench of psg_fs_latch (each clock source drives the other pin)
# design: bench of leaf psg_fs_latch (its extracted latch bench, psg.verify.function.latch_bench)
# caught by: the latch check on the extracted netlist (psg.verify.function.latch_result: transparent on CK, holds on CKB), at tt
# test: tests/test_function.py::test_latch_and_ff_fail_with_clock_swapped[psg_fs_latch]
# Applied to both decks of the bench (operating point and transient).
s/^VCK ck 0 /VCK ckb 0 /
s/^VCKB ckb 0 /VCKB ck 0 /
