targets:
  - id: twice
    figure: a figure
    target: {op: ">=", value: 1, unit: GHz}
    how: test case
    origin: tests/cases/targets/broken_duplicate_id.yaml
    status: open
    measure: []
  - id: twice
    figure: another figure
    target: {op: ">=", value: 2, unit: GHz}
    how: test case
    origin: tests/cases/targets/broken_duplicate_id.yaml
    status: open
    measure: []
