targets:
  - id: ok_row
    figure: a figure
    target: {op: "<=", value: 3, unit: mW}
    how: test case
    origin: tests/cases/targets/broken_value.yaml
    status: open
    measure: []
  - id: bad_value
    figure: a figure
    target: {op: ">=", value: six, unit: GHz}
    how: test case
    origin: tests/cases/targets/broken_value.yaml
    status: open
    measure: []
