# deliberate test bug: both latches' hold pairs with their gates on VSS in the extracted ÷2 (the clock switches stay)
# design: leaf psg_fs_div2_cml (Magic's RC-extracted netlist)
# caught by: the ÷2 toggle bench at tt 0.5 GHz (the ÷2 loses its state while it holds)
# test: tests/test_cml_pair.py::test_div2_without_hold_pairs_fails_the_toggle
# a device whose gate is CK or CKB is a clock switch: left as it is
/^X[^ ]+ [^ ]+ CKB?(\.[tn][0-9]+)? /b
# drain, then source, on a latch's hold node (MASTER.nh, SLAVE.nh): the gate goes to VSS
s/^(X[^ ]+ [^ ]*\.nh(\.[tn][0-9]+)? )[^ ]+( [^ ]+ [^ ]+ sg13_lv_nmos )/\1VSS\3/
s/^(X[^ ]+ [^ ]+ )[^ ]+( [^ ]*\.nh(\.[tn][0-9]+)? [^ ]+ sg13_lv_nmos )/\1VSS\2/
