# deliberate test bug: IN and INB crossed in the CML-to-CMOS bench of psg_c2c (each input source drives the other pin)
# design: bench of leaf psg_c2c (its extracted bench, psg.verify.function.c2c_bench)
# caught by: the CML-to-CMOS check on the extracted netlist (psg.verify.function.c2c_result: OUT follows IN at CMOS levels), at tt
# test: tests/test_function.py::test_c2c_fails_with_inputs_swapped[psg_c2c]
# Applied to both decks of the bench (operating point and transient).
s/^VIN in 0 /VIN inb 0 /
s/^VINB inb 0 /VINB in 0 /
