# deliberate test bug: ON and ONB crossed in the selective latch bench of psg_sel_latch (each select source drives the other pin)
# design: bench of leaf psg_sel_latch (its extracted bench with control pulses, psg.verify.function.sel_bench)
# caught by: the selective latch check on the extracted netlist (psg.verify.function.sel_result: exactly one Q pulse swallowed per control pulse, state held), at tt and ss
# test: tests/test_function.py::test_sel_latch_fails_with_on_swapped
# Applied to both decks of the bench (operating point and transient).
s/^VON on 0 /VON onb 0 /
s/^VONB onb 0 /VONB on 0 /
