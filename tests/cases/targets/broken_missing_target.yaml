targets:
  - id: no_target
    figure: a figure
    how: test case
    origin: tests/cases/targets/broken_missing_target.yaml
    status: open
    measure: []
