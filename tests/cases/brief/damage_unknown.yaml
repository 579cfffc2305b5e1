set:
  damage_1_c_cb_swapped: {what: swap, tests: ["test_damage.py::test_damage_is_caught[1_c_swapped]"]}
