# Time of the full check (`.ci/run`)

Written by `python -m psg.citime` from a `.ci/run`'s own clock and pytest's junit file (`.ci/run` writes build/measured/ci-time.md; `make ci-time-report` refreshes this committed copy). Budget: 60 min on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone); CI's hard limit is 120 min.

| cores | wall time | tests | make test | commit | within budget (2 cores) |
|---|---|---|---|---|---|
| 2 | 44 min 1 s | 463 passed, 0 failed, 0 skipped | exit 0 | 5d93dd9 | yes |
| 8 | 26 min 56 s | 340 passed, 0 failed, 0 skipped | exit 0 | 35f3772 | - |

Slowest tests of the latest run (2 cores; with -n 2 they overlap):

| test | seconds |
|---|---|
| `tests.test_package::test_package_drc_lvs_and_extracted_count` | 1025 |
| `tests.test_block::test_block_routes_every_row_cell_drc_clean_lvs_match` | 387 |
| `tests.test_prescaler::test_extracted_block_counts_8_then_9` | 350 |
| `tests.test_damage::test_damage_is_caught[1_c_cb_swapped]` | 264 |
| `tests.test_damage::test_damage_is_caught[2_hold_feedback_cut]` | 252 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[tt-0.5]` | 230 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[ss-0.5]` | 199 |
| `tests.test_swallow::test_select_delayed_into_ls_next_crossing_fails` | 170 |
| `tests.test_views_regen::test_committed_liberty_equals_regenerated` | 151 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[ff-0.5]` | 122 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[ff-4.0]` | 89 |
| `tests.test_cells::test_abutment_arrays_drc_clean` | 88 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[tt-4.0]` | 79 |
| `tests.test_package::test_bondpad_exit_keeps_the_pad_rules` | 63 |
| `tests.test_swallow::test_damaged_swallow_path_fails[hold_cut]` | 62 |
