# Time of the full check (`.ci/run`)

Written by `python -m psg.citime` at the end of `.ci/run`, from that run's own clock and pytest's junit file. Budget: 60 min on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone); CI's hard limit is 120 min.

| cores | wall time | tests | make test | commit | within budget (2 cores) |
|---|---|---|---|---|---|
| 2 | 49 min 2 s | 300 passed, 0 failed, 0 skipped | exit 0 | fdc1159 | yes |
| 8 | 26 min 56 s | 340 passed, 0 failed, 0 skipped | exit 0 | 35f3772 | - |

Slowest tests of the latest run (2 cores; with -n 2 they overlap):

| test | seconds |
|---|---|
| `tests.test_package::test_package_drc_lvs_and_extracted_count` | 1421 |
| `tests.test_views_regen::test_committed_liberty_equals_regenerated` | 400 |
| `tests.test_block::test_block_routes_every_row_cell_drc_clean_lvs_match` | 377 |
| `tests.test_damage::test_damage_is_caught[2_hold_feedback_cut]` | 297 |
| `tests.test_damage::test_damage_is_caught[1_c_cb_swapped]` | 238 |
| `tests.test_prescaler::test_extracted_block_counts_8_then_9` | 214 |
| `tests.test_cells::test_abutment_arrays_drc_clean` | 193 |
| `tests.test_cells::test_slice_verifies[psg_sel_latch]` | 76 |
| `tests.test_damage::test_damage_is_caught[5_metal1_spacing]` | 69 |
| `tests.test_cells::test_slice_verifies[psg_b_latch_d2]` | 62 |
| `tests.test_cells::test_slice_verifies[psg_bdiv2_d4]` | 59 |
| `tests.test_cells::test_slice_verifies[psg_b_latch_d4]` | 54 |
| `tests.test_cells::test_slice_verifies[psg_bdiv2_d2]` | 53 |
| `tests.test_cells::test_slice_verifies[psg_ctrl_gate]` | 51 |
| `tests.test_cells::test_slice_verifies[psg_fs_div2]` | 50 |
