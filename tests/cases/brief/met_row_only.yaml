set:
  release_swallow_counters: {what: counters, rows: [block_drc]}
