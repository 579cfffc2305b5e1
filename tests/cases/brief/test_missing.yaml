set:
  use_case_1: {what: 8/9, tests: ["test_prescaler.py::test_block_is_perfect"]}
