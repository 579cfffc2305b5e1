set:
  release_monte_carlo: {what: MC, rows: [mc_no_such_row]}
