# Time of the full check (`.ci/run`)

Written by `python -m psg.citime` from a `.ci/run`'s own clock, its load samples and pytest's junit file (`.ci/run` writes build/measured/ci-time.md; `make ci-time-report` refreshes this committed copy and tests/cases/durations.json, the test times make test reads to start the longest tests first). Budget on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone): 60 min of wall time and 110 min for the sum of the tests' own times; CI's hard limit is 120 min. Load: how busy the cores outside the run's affinity were during make test (/proc/stat sampled every minute): 'loaded' at 50 % or more, 'quiet' under 10 %.

| cores | machine load | wall time | sum of test times | tests | make test | commit | within budget (2 cores) |
|---|---|---|---|---|---|---|---|
| 2 | loaded: the other 6 of 8 cores 94 % busy (the project's own swallow sweep, python -m psg.swallow_report --no-kitref --jobs 6, over and over on cores 2-7: six one-thread ngspice runs) | 33 min 50 s | 66 min 35 s | 497 passed, 0 failed, 0 skipped | exit 0 | 3fc2a70 | yes |
| 2 | partly loaded: the other 6 of 8 cores 32 % busy (the project's own runs of this session on cores 2-7: a block build with Magic extraction, ngspice counts of the all-CML 8/9 and pytest runs of new tests) | 41 min 42 s | 75 min 31 s | 721 passed, 0 failed, 0 skipped | exit 0 | ebf12e4 | yes |
| 2 | quiet: the other 6 of 8 cores 6 % busy (make damage JOBS=2 on cores 4-7 during the first 9 minutes, then quiet) | 38 min 54 s | 73 min 30 s | 1209 passed, 0 failed, 0 skipped | exit 0 | 95c5f53 | yes |
| 8 | load not sampled (all 8 cores, CI=true) | 11 min 44 s | 72 min 35 s | 498 passed, 0 failed, 0 skipped | exit 0 | 997dc5d | - |

Slowest tests of the latest run (2 cores, quiet; with -n 2 they overlap):

| test | seconds |
|---|---|
| `tests/test_cml89_block.py::test_cml89_extracted_count` | 638 |
| `tests/test_cml_pair.py::test_accept_figures` | 354 |
| `tests/test_views_regen.py::test_committed_liberty_equals_regenerated` | 209 |
| `tests/test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match` | 207 |
| `tests/test_cml89_block.py::test_cml89_count_slices_joined_without_wiring` | 200 |
| `tests/test_damage.py::test_damage_is_caught[1_c_cb_swapped_block]` | 159 |
| `tests/test_swallow.py::test_damaged_swallow_path_fails` | 113 |
| `tests/test_cml89_cells.py::test_abutment_arrays_drc_clean` | 101 |
| `tests/test_damage.py::test_damage_is_caught[2_hold_feedback_cut_block]` | 87 |
| `tests/test_liberty_indep.py::test_liberty_against_independent_bench[tt]` | 86 |
| `tests/test_prescaler.py::test_extracted_block_counts_8_then_9` | 76 |
| `tests/test_liberty_indep.py::test_liberty_against_independent_bench[ff]` | 61 |
| `tests/test_liberty_indep.py::test_liberty_against_independent_bench[ss]` | 60 |
| `tests/test_swallow.py::test_select_delayed_into_ls_next_crossing_fails` | 57 |
| `tests/test_cells.py::test_abutment_arrays_drc_clean` | 46 |
