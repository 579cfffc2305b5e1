# Time of the full check (`.ci/run`)

Written by `python -m psg.citime` from a `.ci/run`'s own clock, its load samples and pytest's junit file (`.ci/run` writes build/measured/ci-time.md; `make ci-time-report` refreshes this committed copy and tests/cases/durations.json, the test times make test reads to start the longest tests first). Budget on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone): 60 min of wall time and 110 min for the sum of the tests' own times; CI's hard limit is 120 min. Load: how busy the cores outside the run's affinity were during make test (/proc/stat sampled every minute): 'loaded' at 50 % or more, 'quiet' under 10 %.

| cores | machine load | wall time | sum of test times | tests | make test | commit | within budget (2 cores) |
|---|---|---|---|---|---|---|---|
| 2 | loaded: the other 6 of 8 cores 94 % busy (the project's own swallow sweep, python -m psg.swallow_report --no-kitref --jobs 6, over and over on cores 2-7: six one-thread ngspice runs) | 33 min 50 s | 66 min 35 s | 497 passed, 0 failed, 0 skipped | exit 0 | 3fc2a70 | yes |
| 2 | quiet: the other 6 of 8 cores 0 % busy | 26 min 24 s | 50 min 27 s | 686 passed, 0 failed, 0 skipped | exit 0 | e5f27a8 | yes |
| 8 | load not sampled (all 8 cores, CI=true) | 11 min 44 s | 72 min 35 s | 498 passed, 0 failed, 0 skipped | exit 0 | 997dc5d | - |

Slowest tests of the latest run (2 cores, quiet; with -n 2 they overlap):

| test | seconds |
|---|---|
| `tests/test_cml_pair.py::test_accept_figures` | 425 |
| `tests/test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match` | 220 |
| `tests/test_views_regen.py::test_committed_liberty_equals_regenerated` | 180 |
| `tests/test_damage.py::test_damage_is_caught[1_c_cb_swapped_block]` | 172 |
| `tests/test_swallow.py::test_damaged_swallow_path_fails` | 130 |
| `tests/test_swallow.py::test_select_delayed_into_ls_next_crossing_fails` | 109 |
| `tests/test_damage.py::test_damage_is_caught[2_hold_feedback_cut_block]` | 99 |
| `tests/test_prescaler.py::test_extracted_block_counts_8_then_9` | 82 |
| `tests/test_package.py::test_bondpad_exit_keeps_the_pad_rules` | 52 |
| `tests/test_tracking.py::test_tracking_block_signoff` | 48 |
| `tests/test_circuits.py::test_dmp_counts_8_then_9[tt-4]` | 47 |
| `tests/test_cells.py::test_abutment_arrays_drc_clean` | 45 |
| `tests/test_swallow.py::test_counts_8_then_9_with_wiring[ff-4.0]` | 43 |
| `tests/test_circuits.py::test_dmp_counts_8_then_9[tt-2]` | 37 |
| `tests/test_cells.py::test_slice_verifies[psg_b_latch_d4]` | 28 |
