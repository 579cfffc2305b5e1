# deliberate test bug: the capacitance line of input pin ON of psg_sel_latch deleted (a static select input left without a capacitance)
# design: view lib/liberty/psg_typ_1p20V_25C.lib (a copy of the committed tt library)
# caught by: the Liberty capacitance and power check (psg.views.libcheck.power_check, every input pin has a capacitance)
# test: tests/test_liberty.py::test_power_check_catches_each_fault[liberty_pin_cap_missing]
/^  cell \(psg_sel_latch\) \{/,/^  \}/{
  /^    pin \(ON\) \{/,/^    \}/{
    /^      capacitance : /d
  }
}
