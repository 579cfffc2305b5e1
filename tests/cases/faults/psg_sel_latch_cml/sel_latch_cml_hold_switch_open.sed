# deliberate test bug: the hold switch's gates on VSS instead of SEL in the extracted selective latch (it never closes)
# design: leaf psg_sel_latch_cml (Magic's RC-extracted netlist)
# caught by: the pair's swallow bench at tt (L not held while SEL is high: not one 3-period per SEL pulse)
# test: tests/test_cml_pair.py::test_latch_whose_hold_switch_never_closes_fails_the_swallow
s/^(X[^ ]+ [^ ]+ )SEL(\.[tn][0-9]+)?( [^ ]+ [^ ]+ sg13_lv_nmos )/\1VSS\3/
