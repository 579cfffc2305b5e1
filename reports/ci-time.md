# Time of the full check (`.ci/run`)

Written by `python -m psg.citime` at the end of `.ci/run`, from that run's own clock and pytest's junit file. Budget: 60 min on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone); CI's hard limit is 120 min.

| cores | wall time | tests | make test | commit | within budget (2 cores) |
|---|---|---|---|---|---|
| 2 | 19 min 23 s | 287 passed, 0 failed, 0 skipped | exit 0 | de9433f | yes |
| 8 | 10 min 16 s | 287 passed, 0 failed, 0 skipped | exit 0 | de9433f | - |

Slowest tests of the latest run (8 cores; with -n 8 they overlap):

| test | seconds |
|---|---|
| `tests.test_block::test_block_routes_every_row_cell_drc_clean_lvs_match` | 457 |
| `tests.test_prescaler::test_extracted_block_counts_8_then_9` | 305 |
| `tests.test_damage::test_damage_is_caught[2_hold_feedback_cut]` | 237 |
| `tests.test_damage::test_damage_is_caught[1_c_cb_swapped]` | 236 |
| `tests.test_views_regen::test_committed_liberty_equals_regenerated` | 225 |
| `tests.test_cells::test_abutment_arrays_drc_clean` | 154 |
| `tests.test_prescaler::test_block_signoff` | 96 |
| `tests.test_damage::test_damage_is_caught[5_metal1_spacing]` | 54 |
| `tests.test_circuits::test_dmp_hold_cut_fails` | 51 |
| `tests.test_circuits::test_dmp_counts_8_then_9[ss-2]` | 50 |
| `tests.test_cells::test_slice_verifies[psg_sel_latch]` | 50 |
| `tests.test_cells::test_slice_verifies[psg_c2c_diff]` | 50 |
| `tests.test_cells::test_slice_verifies[psg_fs_div2]` | 49 |
| `tests.test_cells::test_slice_verifies[psg_bdiv2_d2]` | 48 |
| `tests.test_cells::test_slice_verifies[psg_bdiv2_d4]` | 47 |
