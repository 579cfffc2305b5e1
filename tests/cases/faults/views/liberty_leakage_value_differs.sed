# deliberate test bug: the leakage_power value of psg_fs_div2 changed by a 1 put before its first digit, its cell_leakage_power left as committed
# design: view lib/liberty/psg_typ_1p20V_25C.lib (a copy of the committed tt library)
# caught by: the Liberty capacitance and power check (psg.views.libcheck.power_check, leakage_power value equals cell_leakage_power)
# test: tests/test_liberty.py::test_power_check_catches_each_fault[liberty_leakage_value_differs]
/^  cell \(psg_fs_div2\) \{/,/^  \}/{
  s/^(      value : )([0-9])/\11\2/
}
