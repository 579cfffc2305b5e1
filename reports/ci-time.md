# Time of the full check (`.ci/run`)

Written by `python -m psg.citime` from a `.ci/run`'s own clock, its load samples and pytest's junit file (`.ci/run` writes build/measured/ci-time.md; `make ci-time-report` refreshes this committed copy and tests/cases/durations.json, the test times make test reads to start the longest tests first). Budget on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone): 60 min of wall time and 110 min for the sum of the tests' own times; CI's hard limit is 120 min. Load: how busy the cores outside the run's affinity were during make test (/proc/stat sampled every minute): 'loaded' at 50 % or more, 'quiet' under 10 %.

| cores | machine load | wall time | sum of test times | tests | make test | commit | within budget (2 cores) |
|---|---|---|---|---|---|---|---|
| 2 | loaded: the other 6 of 8 cores 94 % busy (the project's own swallow sweep, python -m psg.swallow_report --no-kitref --jobs 6, over and over on cores 2-7: six one-thread ngspice runs) | 33 min 50 s | 66 min 35 s | 497 passed, 0 failed, 0 skipped | exit 0 | 3fc2a70 | yes |
| 2 | partly loaded: the other 6 of 8 cores 32 % busy (the project's own runs of this session on cores 2-7: a block build with Magic extraction, ngspice counts of the all-CML 8/9 and pytest runs of new tests) | 41 min 42 s | 75 min 31 s | 721 passed, 0 failed, 0 skipped | exit 0 | ebf12e4 | yes |
| 2 | quiet: the other 6 of 8 cores 0 % busy | 37 min 9 s | 72 min 45 s | 972 passed, 0 failed, 0 skipped | exit 0 | cd344a5 | yes |
| 8 | load not sampled (all 8 cores, CI=true) | 11 min 44 s | 72 min 35 s | 498 passed, 0 failed, 0 skipped | exit 0 | 997dc5d | - |

Slowest tests of the latest run (2 cores, quiet; with -n 2 they overlap):

| test | seconds |
|---|---|
| `tests/test_cml89_block.py::test_cml89_extracted_count` | 451 |
| `tests/test_cml_pair.py::test_accept_figures` | 430 |
| `tests/test_cml89_block.py::test_cml89_count_slices_joined_without_wiring` | 291 |
| `tests/test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match` | 231 |
| `tests/test_views_regen.py::test_committed_liberty_equals_regenerated` | 203 |
| `tests/test_damage.py::test_damage_is_caught[1_c_cb_swapped_block]` | 165 |
| `tests/test_swallow.py::test_damaged_swallow_path_fails` | 136 |
| `tests/test_damage.py::test_damage_is_caught[2_hold_feedback_cut_block]` | 100 |
| `tests/test_prescaler.py::test_extracted_block_counts_8_then_9` | 95 |
| `tests/test_cml89_cells.py::test_abutment_arrays_drc_clean` | 68 |
| `tests/test_swallow.py::test_select_delayed_into_ls_next_crossing_fails` | 63 |
| `tests/test_circuits.py::test_dmp_counts_8_then_9[tt-4]` | 50 |
| `tests/test_tracking.py::test_tracking_block_signoff` | 50 |
| `tests/test_cml89_block.py::test_cml89_block_signs_off` | 49 |
| `tests/test_package.py::test_bondpad_exit_keeps_the_pad_rules` | 48 |
