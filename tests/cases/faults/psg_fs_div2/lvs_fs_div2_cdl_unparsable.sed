# deliberate test bug: a stray token in one device card of the ÷2's latch (MCKB of psg_fs_div2_latch): a CDL the kit's reader cannot parse
# design: leaf psg_fs_div2
# caught by: kit LVS (no .lvsdb written: psg.verify.lvs raises LvsError)
# test: tests/test_lvs.py::test_a_cdl_that_does_not_parse_is_an_error
# The CDL of the ÷2's sign-off row (psg_fs_div2_ctx: tap | ÷2 | tap) is patched; its layout is not.
/^\.SUBCKT psg_fs_div2_latch /,/^\.ENDS/ s/^(MCKB .* sg13_lv_nmos) /\1 ((( /
