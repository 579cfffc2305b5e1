# Time of the full check (`.ci/run`)

Written by `python -m psg.citime` at the end of `.ci/run`, from that run's own clock and pytest's junit file. Budget: 60 min on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone); CI's hard limit is 120 min.

| cores | wall time | tests | make test | commit | within budget (2 cores) |
|---|---|---|---|---|---|
| 2 | 29 min 54 s | 368 passed, 0 failed, 0 skipped | exit 0 | aef4edf | yes |
| 8 | 26 min 56 s | 340 passed, 0 failed, 0 skipped | exit 0 | 35f3772 | - |

Slowest tests of the latest run (2 cores; with -n 2 they overlap):

| test | seconds |
|---|---|
| `tests.test_package::test_package_drc_lvs_and_extracted_count` | 655 |
| `tests.test_block::test_block_routes_every_row_cell_drc_clean_lvs_match` | 332 |
| `tests.test_prescaler::test_extracted_block_counts_8_then_9` | 307 |
| `tests.test_damage::test_damage_is_caught[1_c_cb_swapped]` | 169 |
| `tests.test_views_regen::test_committed_liberty_equals_regenerated` | 150 |
| `tests.test_damage::test_damage_is_caught[2_hold_feedback_cut]` | 148 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[ff-0.5]` | 103 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[tt-0.5]` | 88 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[ss-0.5]` | 70 |
| `tests.test_swallow::test_select_delayed_into_ls_next_crossing_fails` | 66 |
| `tests.test_swallow::test_damaged_swallow_path_fails[select_swapped]` | 60 |
| `tests.test_cells::test_abutment_arrays_drc_clean` | 59 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[ss-2.0]` | 57 |
| `tests.test_swallow::test_counts_8_then_9_with_wiring[ff-4.0]` | 55 |
| `tests.test_swallow::test_damaged_swallow_path_fails[hold_cut]` | 54 |
