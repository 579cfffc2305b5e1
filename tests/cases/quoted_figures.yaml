# Figures that README.md and docs/*.md quote from a committed report, and where each is in that report
# (tests/test_quoted_figures.py: the figure as written must round from the report's value).
# doc, pattern (one group, matching exactly once in the page), report, key (json: dotted path, list steps
# select one item by fields; Markdown: a pattern with one group), scale (page unit over report unit).
figures:
  # ---- README, status table: make prescaler's benchmark (reports/benchmark.json, run of 8692e6b) ----
  - {doc: README.md, pattern: 'maximum input \*\*(\d+\.\d+) GHz tt\*\*', report: reports/benchmark.json, key: speed.fmax.tt.fmax_ghz}
  - {doc: README.md, pattern: 'GHz tt\*\* \((\d+\.\d+) mA, ', report: reports/benchmark.json, key: speed.fmax.tt.ivdd_ma}
  - {doc: README.md, pattern: 'GHz tt\*\* \([\d.]+ mA, (\d+\.\d+) mW, ', report: reports/benchmark.json, key: speed.fmax.tt.power_mw}
  - {doc: README.md, pattern: 'mW, (\d+\.\d+) GHz/mW; the tt edge', report: reports/benchmark.json, key: speed.fmax.tt.ghz_per_mw}
  - {doc: README.md, pattern: '\*\*(\d+\.\d+) GHz ss\*\* \(', report: reports/benchmark.json, key: speed.fmax.ss.fmax_ghz}
  - {doc: README.md, pattern: 'GHz ss\*\* \((\d+\.\d+) mW;', report: reports/benchmark.json, key: speed.fmax.ss.power_mw}
  - {doc: README.md, pattern: '\*\*(\d+\.\d+) GHz ff\*\* \(', report: reports/benchmark.json, key: speed.fmax.ff.fmax_ghz}
  - {doc: README.md, pattern: 'GHz ff\*\* \((\d+\.\d+) mW\)', report: reports/benchmark.json, key: speed.fmax.ff.power_mw}
  - {doc: README.md, pattern: 'input sensitivity at tt (\d+)–\d+ mV', report: reports/benchmark.json, key: 'speed.sensitivity[f_ghz=0.5].min_v', scale: 1000}
  - {doc: README.md, pattern: 'input sensitivity at tt \d+–(\d+) mV', report: reports/benchmark.json, key: 'speed.sensitivity[f_ghz=1.25].min_v', scale: 1000}
  - {doc: README.md, pattern: '8/9 block layout \((\d+\.\d+) × 7\.56 µm', report: reports/benchmark.json, key: width_um}
  - {doc: README.md, pattern: '(\d+) of the 41 input-rate nets are over', report: reports/parasitics.md, key: '\*\*(\d+) of 41 nets over budget\.\*\*'}
  # ---- README: the kit-cell 8/9 and the tracking schematic (reports/swallow.json, run of c38fa48) ----
  - {doc: README.md, pattern: '\*\*(\d+\.\d+) / [\d.]+ / [\d.]+ GHz\*\* tt/ss/ff at', report: reports/swallow.json, key: kitref.tt.fmax_ghz}
  - {doc: README.md, pattern: '\*\*[\d.]+ / (\d+\.\d+) / [\d.]+ GHz\*\* tt/ss/ff at', report: reports/swallow.json, key: kitref.ss.fmax_ghz}
  - {doc: README.md, pattern: '\*\*[\d.]+ / [\d.]+ / (\d+\.\d+) GHz\*\* tt/ss/ff at', report: reports/swallow.json, key: kitref.ff.fmax_ghz}
  - {doc: README.md, pattern: 'tt/ss/ff at (\d+\.\d+) / [\d.]+ / [\d.]+ mW, ', report: reports/swallow.json, key: kitref.tt.power_mw}
  - {doc: README.md, pattern: 'tt/ss/ff at [\d.]+ / (\d+\.\d+) / [\d.]+ mW, ', report: reports/swallow.json, key: kitref.ss.power_mw}
  - {doc: README.md, pattern: 'tt/ss/ff at [\d.]+ / [\d.]+ / (\d+\.\d+) mW, ', report: reports/swallow.json, key: kitref.ff.power_mw}
  - {doc: README.md, pattern: 'mW, (\d+) µm²; the tracking schematic', report: reports/swallow.json, key: kitref_area_um2}
  - {doc: README.md, pattern: 'the tracking schematic is (\d+\.\d+) / ', report: reports/swallow.json, key: ratio_sq_to_kit.tt}
  - {doc: README.md, pattern: 'the tracking schematic is [\d.]+ / (\d+\.\d+) / ', report: reports/swallow.json, key: ratio_sq_to_kit.ss}
  - {doc: README.md, pattern: 'the tracking schematic is [\d.]+ / [\d.]+ / (\d+\.\d+) × as fast', report: reports/swallow.json, key: ratio_sq_to_kit.ff}
  - {doc: README.md, pattern: 'up to \*\*(\d+) GHz tt, \d+ GHz ss, \d+ GHz ff at both', report: reports/swallow.json, key: sq_standard_fmax_ghz.tt}
  - {doc: README.md, pattern: 'up to \*\*\d+ GHz tt, (\d+) GHz ss, \d+ GHz ff at both', report: reports/swallow.json, key: sq_standard_fmax_ghz.ss}
  - {doc: README.md, pattern: 'up to \*\*\d+ GHz tt, \d+ GHz ss, (\d+) GHz ff at both', report: reports/swallow.json, key: sq_standard_fmax_ghz.ff}
  # ---- README: the input-rate pair (reports/cml_pair.md, run of a575f42) ----
  - {doc: README.md, pattern: 'every point from 0\.5 GHz up to \*\*(\d+\.\d+) / [\d.]+ / [\d.]+ GHz\*\*', report: reports/cml_pair.md, key: '\| tt \| [^|]+\| \d+ \| \*\*([\d.]+)\*\* \|'}
  - {doc: README.md, pattern: 'every point from 0\.5 GHz up to \*\*[\d.]+ / (\d+\.\d+) / [\d.]+ GHz\*\*', report: reports/cml_pair.md, key: '\| ss \| [^|]+\| \d+ \| \*\*([\d.]+)\*\* \|'}
  - {doc: README.md, pattern: 'every point from 0\.5 GHz up to \*\*[\d.]+ / [\d.]+ / (\d+\.\d+) GHz\*\*', report: reports/cml_pair.md, key: '\| ff \| [^|]+\| \d+ \| \*\*([\d.]+)\*\* \|'}
  - {doc: README.md, pattern: '\((\d+\.\d+) × the extracted `sg13g2_dfrbp_1`', report: reports/cml_pair.md, key: 'vs_dff_tt: ([\d.]+) against'}
  - {doc: README.md, pattern: 'on the same bench, (\d+\.\d+) GHz\)', report: reports/cml_pair.md, key: '\| tt \| [^|]+\| \d+ \| \*\*[\d.]+\*\* \| [\d.]+ \| ([\d.]+) \|'}
  - {doc: README.md, pattern: 'swallows one K cycle per SEL pulse up to \*\*(\d+\.\d+) / ', report: reports/cml_pair.md, key: 'pair_tt: ([\d.]+) against'}
  - {doc: README.md, pattern: 'SEL pulse up to \*\*[\d.]+ / (\d+\.\d+) / ', report: reports/cml_pair.md, key: 'pair_ss: ([\d.]+) against'}
  - {doc: README.md, pattern: 'SEL pulse up to \*\*[\d.]+ / [\d.]+ / (\d+) GHz\*\*', report: reports/cml_pair.md, key: 'pair_ff: ([\d.]+) against'}
  - {doc: README.md, pattern: 'GHz\*\* \((\d+\.\d+) / [\d.]+ / [\d.]+ mA\); every net', report: reports/cml_pair.md, key: '\| tt \|(?: [^|]+ \|){7} ([\d.]+) \|', scale: 0.001}
  - {doc: README.md, pattern: 'GHz\*\* \([\d.]+ / (\d+\.\d+) / [\d.]+ mA\); every net', report: reports/cml_pair.md, key: '\| ss \|(?: [^|]+ \|){7} ([\d.]+) \|', scale: 0.001}
  - {doc: README.md, pattern: 'GHz\*\* \([\d.]+ / [\d.]+ / (\d+\.\d+) mA\); every net', report: reports/cml_pair.md, key: '\| ff \|(?: [^|]+ \|){7} ([\d.]+) \|', scale: 0.001}
  - {doc: README.md, pattern: 'every net ≤ (\d+\.\d+) fF wire \+ coupling \(budget 12\)', report: reports/cml_pair.md, key: 'net_caps: ([\d.]+) against'}
  - {doc: README.md, pattern: '`make cml-pair` at a575f42, (\d+) s', report: reports/cml_pair.md, key: 'Made at commit a575f42 by `[^`]+` in (\d+) s'}
  # ---- README: the package (reports/package.json, run of 8692e6b) ----
  - {doc: README.md, pattern: '\*\*8 then 9 at tt (\d+\.\d+) GHz and ss', report: reports/package.json, key: 'count[corner=tt].f_ghz'}
  - {doc: README.md, pattern: '\*\*8 then 9 at tt [\d.]+ GHz and ss (\d+\.\d+) GHz\*\*', report: reports/package.json, key: 'count[corner=ss].f_ghz'}
  - {doc: README.md, pattern: '`make package JOBS=1`, (\d+) s, with the same verdicts', report: reports/package.json, key: seconds.total}
  - {doc: README.md, pattern: 'Kit DRC `--no_density` \*\*(\d+)\*\* errors; kit LVS deep \*\*match\*\* with the kit IO', report: reports/package.json, key: drc_errors}
  # ---- README: CI time (reports/ci-time.md) ----
  - {doc: README.md, pattern: '3fc2a70, (\d+) passed', report: reports/ci-time.md, key: '(\d+) passed, 0 failed, 0 skipped \| exit 0 \| 3fc2a70'}
  - {doc: README.md, pattern: '3fc2a70, \d+ passed,\s+\*\*(\d+) min \d+ s\*\*', report: reports/ci-time.md, key: '\| (\d+) min \d+ s \| \d+ min \d+ s \| 497 passed'}
  - {doc: README.md, pattern: '(\d+) min 35 s of summed test time', report: reports/ci-time.md, key: '\| \d+ min \d+ s \| (\d+) min \d+ s \| 497 passed'}
  - {doc: README.md, pattern: 'latest committed run of `.ci/run`: 95c5f53, (\d+) passed', report: reports/ci-time.md, key: '(\d+) passed, 0 failed, 0 skipped \| exit 0 \| 95c5f53'}
  - {doc: README.md, pattern: '95c5f53, \d+ passed, (\d+) min \d+ s nearly quiet', report: reports/ci-time.md, key: '\| (\d+) min \d+ s \| \d+ min \d+ s \| 1209 passed'}
  # ---- docs/speed.md: the benchmark table (reports/benchmark.json, run of 8692e6b) ----
  - {doc: docs/speed.md, pattern: '\| tt \| (\d+\.\d+) GHz \(', report: reports/benchmark.json, key: speed.fmax.tt.fmax_ghz}
  - {doc: docs/speed.md, pattern: '\| tt \| [\d.]+ GHz \((\d+\.\d+) fails\)', report: reports/benchmark.json, key: speed.fmax.tt.first_fail_ghz}
  - {doc: docs/speed.md, pattern: '\| tt \| [\d.]+ GHz \([\d.]+ fails\) \| (\d+\.\d+) mA', report: reports/benchmark.json, key: speed.fmax.tt.ivdd_ma}
  - {doc: docs/speed.md, pattern: '\| tt \| [^|]+\| [^|]+\| (\d+\.\d+) mW', report: reports/benchmark.json, key: speed.fmax.tt.power_mw}
  - {doc: docs/speed.md, pattern: '\| tt \| [^|]+\| [^|]+\| [^|]+\| (\d+\.\d+) \|', report: reports/benchmark.json, key: speed.fmax.tt.ghz_per_mw}
  - {doc: docs/speed.md, pattern: '\| ss \| (\d+\.\d+) GHz \(', report: reports/benchmark.json, key: speed.fmax.ss.fmax_ghz}
  - {doc: docs/speed.md, pattern: '\| ss \| [\d.]+ GHz \((\d+\.\d+) fails\)', report: reports/benchmark.json, key: speed.fmax.ss.first_fail_ghz}
  - {doc: docs/speed.md, pattern: '\| ss \| [\d.]+ GHz \([\d.]+ fails\) \| (\d+\.\d+) mA', report: reports/benchmark.json, key: speed.fmax.ss.ivdd_ma}
  - {doc: docs/speed.md, pattern: '\| ss \| [^|]+\| [^|]+\| (\d+\.\d+) mW', report: reports/benchmark.json, key: speed.fmax.ss.power_mw}
  - {doc: docs/speed.md, pattern: '\| ss \| [^|]+\| [^|]+\| [^|]+\| (\d+\.\d+) \|', report: reports/benchmark.json, key: speed.fmax.ss.ghz_per_mw}
  - {doc: docs/speed.md, pattern: '\| ff \| (\d+\.\d+) GHz \(', report: reports/benchmark.json, key: speed.fmax.ff.fmax_ghz}
  - {doc: docs/speed.md, pattern: '\| ff \| [\d.]+ GHz \((\d+\.\d+) fails\)', report: reports/benchmark.json, key: speed.fmax.ff.first_fail_ghz}
  - {doc: docs/speed.md, pattern: '\| ff \| [\d.]+ GHz \([\d.]+ fails\) \| (\d+\.\d+) mA', report: reports/benchmark.json, key: speed.fmax.ff.ivdd_ma}
  - {doc: docs/speed.md, pattern: '\| ff \| [^|]+\| [^|]+\| (\d+\.\d+) mW', report: reports/benchmark.json, key: speed.fmax.ff.power_mw}
  - {doc: docs/speed.md, pattern: '\| ff \| [^|]+\| [^|]+\| [^|]+\| (\d+\.\d+) \|', report: reports/benchmark.json, key: speed.fmax.ff.ghz_per_mw}
  # ---- docs/cml_pair.md: the measured table (reports/cml_pair.md, run of a575f42) ----
  - {doc: docs/cml_pair.md, pattern: '\| \*\*(\d+\.\d+) GHz\*\* \(1\.17 mA\)', report: reports/cml_pair.md, key: 'toggle_tt: ([\d.]+) against'}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*11\.25 GHz\*\* \((\d+\.\d+) mA\)', report: reports/cml_pair.md, key: '\| tt \|(?: [^|]+ \|){3} ([\d.]+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*(\d+\.\d+) GHz\*\* \(0\.82 mA\)', report: reports/cml_pair.md, key: 'toggle_ss: ([\d.]+) against'}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*8\.0 GHz\*\* \((\d+\.\d+) mA\)', report: reports/cml_pair.md, key: '\| ss \|(?: [^|]+ \|){3} ([\d.]+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*(\d+\.\d+) GHz\*\* \(1\.66 mA\)', report: reports/cml_pair.md, key: 'toggle_ff: ([\d.]+) against'}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*13\.375 GHz\*\* \((\d+\.\d+) mA\)', report: reports/cml_pair.md, key: '\| ff \|(?: [^|]+ \|){3} ([\d.]+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: 'same bench \(rail to rail\) \| (\d+\.\d+) GHz \|', report: reports/cml_pair.md, key: '\| tt \|(?: [^|]+ \|){4} ([\d.]+) \|'}
  - {doc: docs/cml_pair.md, pattern: 'same bench \(rail to rail\) \| [\d.]+ GHz \| (\d+\.\d+) GHz \|', report: reports/cml_pair.md, key: '\| ss \|(?: [^|]+ \|){4} ([\d.]+) \|'}
  - {doc: docs/cml_pair.md, pattern: 'same bench \(rail to rail\) \| [\d.]+ GHz \| [\d.]+ GHz \| (\d+\.\d+) GHz \|', report: reports/cml_pair.md, key: '\| ff \|(?: [^|]+ \|){4} ([\d.]+) \|'}
  - {doc: docs/cml_pair.md, pattern: '\| ÷2 / dfrbp_1 at tt \| \*\*(\d+\.\d+)×\*\*', report: reports/cml_pair.md, key: 'vs_dff_tt: ([\d.]+) against'}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*(\d+\.\d+) / [\d.]+ GHz\*\* \(1\.97 mA', report: reports/cml_pair.md, key: '\| tt \|(?: [^|]+ \|){5} \*\*([\d.]+) / '}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*[\d.]+ / (\d+\.\d+) GHz\*\* \(1\.97 mA', report: reports/cml_pair.md, key: 'pair_tt: ([\d.]+) against'}
  - {doc: docs/cml_pair.md, pattern: 'GHz\*\* \((\d+\.\d+) mA at 8\.25\)', report: reports/cml_pair.md, key: '\| tt \|(?: [^|]+ \|){7} ([\d.]+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*(\d+\.\d+) / [\d.]+ GHz\*\* \(1\.40 mA\)', report: reports/cml_pair.md, key: '\| ss \|(?: [^|]+ \|){5} \*\*([\d.]+) / '}
  - {doc: docs/cml_pair.md, pattern: '\| \*\*[\d.]+ / (\d+\.\d+) GHz\*\* \(1\.40 mA\)', report: reports/cml_pair.md, key: 'pair_ss: ([\d.]+) against'}
  - {doc: docs/cml_pair.md, pattern: 'GHz\*\* \((\d+\.\d+) mA\) \| \*\*10', report: reports/cml_pair.md, key: '\| ss \|(?: [^|]+ \|){7} ([\d.]+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: 'top of the grid; (\d+\.\d+) mA\)', report: reports/cml_pair.md, key: '\| ff \|(?: [^|]+ \|){7} ([\d.]+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: 'up to the pair''s fmax \| (\d+\.\d+) V \|', report: reports/cml_pair.md, key: '\| tt \|(?: [^|]+ \|){6} ([\d.]+) \|'}
  - {doc: docs/cml_pair.md, pattern: 'up to the pair''s fmax \| [\d.]+ V \| (\d+\.\d+) V \|', report: reports/cml_pair.md, key: '\| ss \|(?: [^|]+ \|){6} ([\d.]+) \|'}
  - {doc: docs/cml_pair.md, pattern: 'up to the pair''s fmax \| [\d.]+ V \| [\d.]+ V \| (\d+\.\d+) V \|', report: reports/cml_pair.md, key: '\| ff \|(?: [^|]+ \|){6} ([\d.]+) \|'}
  - {doc: docs/cml_pair.md, pattern: '\| L low / high \(K high, DC\) \| (\d+\.\d+) / ', report: reports/cml_pair.md, key: '\| tt \| ([\d.]+) / [\d.]+ \|'}
  - {doc: docs/cml_pair.md, pattern: '\| L low / high \(K high, DC\) \| [^|]+\| (\d+\.\d+) / ', report: reports/cml_pair.md, key: '\| ss \| ([\d.]+) / [\d.]+ \|'}
  - {doc: docs/cml_pair.md, pattern: '\| L low / high \(K high, DC\) \| [^|]+\| [^|]+\| (\d+\.\d+) / ', report: reports/cml_pair.md, key: '\| ff \| ([\d.]+) / [\d.]+ \|'}
  - {doc: docs/cml_pair.md, pattern: '\| selective latch supply \(K high, DC\) \| (\d+\.\d+) mA', report: reports/cml_pair.md, key: '\| tt \| [^|]+\| (\d+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: '\| selective latch supply \(K high, DC\) \| [^|]+\| (\d+\.\d+) mA', report: reports/cml_pair.md, key: '\| ss \| [^|]+\| (\d+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: '\| selective latch supply \(K high, DC\) \| [^|]+\| [^|]+\| (\d+\.\d+) mA', report: reports/cml_pair.md, key: '\| ff \| [^|]+\| (\d+) \|', scale: 0.001}
  - {doc: docs/cml_pair.md, pattern: 'worst first: ÷2 Q (\d+\.\d+), QB', report: reports/cml_pair.md, key: '\| psg_fs_div2_cml \| Q \|(?: [^|]+ \|){2} \*\*([\d.]+)\*\*'}
  - {doc: docs/cml_pair.md, pattern: 'selective latch L (\d+\.\d+), LB', report: reports/cml_pair.md, key: '\| psg_sel_latch_cml \| L \|(?: [^|]+ \|){2} \*\*([\d.]+)\*\*'}
  # ---- docs/circuits.md: the 5 fF table (reports/circuits.md) ----
  - {doc: docs/circuits.md, pattern: '\| fs_div2 max toggle \(sine clock\) / supply @2 GHz \| (\d+) GHz', report: reports/circuits.md, key: '\| fs_div2 \| tt \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| fs_div2 max toggle \(sine clock\) / supply @2 GHz \| \d+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| fs_div2 \| tt \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| fs_div2 max toggle \(sine clock\) / supply @2 GHz \| [^|]+\| (\d+) GHz', report: reports/circuits.md, key: '\| fs_div2 \| ss \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| fs_div2 max toggle \(sine clock\) / supply @2 GHz \| [^|]+\| \d+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| fs_div2 \| ss \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| fs_div2 max toggle \(sine clock\) / supply @2 GHz \| [^|]+\| [^|]+\| (\d+) GHz', report: reports/circuits.md, key: '\| fs_div2 \| ff \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| fs_div2 max toggle \(sine clock\) / supply @2 GHz \| [^|]+\| [^|]+\| \d+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| fs_div2 \| ff \|(?: [^|]+ \|){3} (\d+) \|'}
  # ---- README: schematic 8/9 with wiring, the tracking layout's nets ----
  - {doc: README.md, pattern: '(\d+\.\d+) / \d+ / [\d.]+ GHz tt/ss/ff at 0\.4 V per side \(reports/swallow\.json', report: reports/swallow.json, key: 'series[design=dmp8_9,condition=standard,corner=tt,amp_v=0.4].fmax_ghz'}
  - {doc: README.md, pattern: '[\d.]+ / (\d+) / [\d.]+ GHz tt/ss/ff at 0\.4 V per side \(reports/swallow\.json', report: reports/swallow.json, key: 'series[design=dmp8_9,condition=standard,corner=ss,amp_v=0.4].fmax_ghz'}
  - {doc: README.md, pattern: '[\d.]+ / \d+ / (\d+\.\d+) GHz tt/ss/ff at 0\.4 V per side \(reports/swallow\.json', report: reports/swallow.json, key: 'series[design=dmp8_9,condition=standard,corner=ff,amp_v=0.4].fmax_ghz'}
  - {doc: README.md, pattern: '(\d+) of 55 input-rate nets over budget', report: reports/parasitics_sq.md, key: '\*\*(\d+) of 55 nets over budget\.\*\*'}
  # ---- docs/circuits.md: the biased ÷2 and the kit flip-flop (reports/circuits.md, make characterize at e254c20) ----
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d2 max toggle \(CMOS clock\) / supply \| (\d+) GHz', report: reports/circuits.md, key: '\| bdiv2_d2 \| tt \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d2 max toggle \(CMOS clock\) / supply \| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| bdiv2_d2 \| tt \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d2 max toggle \(CMOS clock\) / supply \| [^|]+\| (\d+) GHz', report: reports/circuits.md, key: '\| bdiv2_d2 \| ss \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d2 max toggle \(CMOS clock\) / supply \| [^|]+\| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| bdiv2_d2 \| ss \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d2 max toggle \(CMOS clock\) / supply \| [^|]+\| [^|]+\| (\d+) GHz', report: reports/circuits.md, key: '\| bdiv2_d2 \| ff \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d2 max toggle \(CMOS clock\) / supply \| [^|]+\| [^|]+\| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| bdiv2_d2 \| ff \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d4 max toggle / supply \| (\d+) GHz', report: reports/circuits.md, key: '\| bdiv2_d4 \| tt \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d4 max toggle / supply \| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| bdiv2_d4 \| tt \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d4 max toggle / supply \| [^|]+\| (\d+) GHz', report: reports/circuits.md, key: '\| bdiv2_d4 \| ss \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d4 max toggle / supply \| [^|]+\| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| bdiv2_d4 \| ss \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d4 max toggle / supply \| [^|]+\| [^|]+\| (\d+) GHz', report: reports/circuits.md, key: '\| bdiv2_d4 \| ff \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| bdiv2_d4 max toggle / supply \| [^|]+\| [^|]+\| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| bdiv2_d4 \| ff \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| sg13g2_dfrbp_1 toggle, same bench / supply \| (\d+) GHz', report: reports/circuits.md, key: '\| dfrbp_1 \| tt \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| sg13g2_dfrbp_1 toggle, same bench / supply \| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| dfrbp_1 \| tt \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| sg13g2_dfrbp_1 toggle, same bench / supply \| [^|]+\| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| dfrbp_1 \| ss \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| sg13g2_dfrbp_1 toggle, same bench / supply \| [^|]+\| [^|]+\| (\d+) GHz', report: reports/circuits.md, key: '\| dfrbp_1 \| ff \| (\d+) \|'}
  - {doc: docs/circuits.md, pattern: '\| sg13g2_dfrbp_1 toggle, same bench / supply \| [^|]+\| [^|]+\| [<\d]+ GHz / (\d+) µA', report: reports/circuits.md, key: '\| dfrbp_1 \| ff \|(?: [^|]+ \|){3} (\d+) \|'}
  - {doc: docs/circuits.md, pattern: 'at that frequency \(incl\. 20 µA ref\) \| (\d+\.\d+) mA', report: reports/circuits.md, key: '\| tt \| 4 \|(?: [^|]+ \|){3} ([\d.]+) \| yes'}
  - {doc: docs/circuits.md, pattern: 'at that frequency \(incl\. 20 µA ref\) \| [^|]+\| (\d+\.\d+) mA', report: reports/circuits.md, key: '\| ss \| 3 \|(?: [^|]+ \|){3} ([\d.]+) \| yes'}
  # ---- docs/template.md ----
  - {doc: docs/template.md, pattern: 'went from 12\.2 to (\d+\.\d+) fF wire', report: reports/cml_pair.md, key: 'net_caps: ([\d.]+) against'}
