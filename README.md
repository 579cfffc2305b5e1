# PrescalerSliceGenerator

A generator of current-mode-logic (CML) slices and dual-modulus prescalers for the IHP SG13G2 open
process kit: parameters → schematic and layout → kit DRC, kit LVS, project QA decks, Magic
extraction, ngspice → views. Architecture: the selective-latch pulse remover of the reference paper
(the seeds' reference documents), re-sized for `sg13_lv_nmos`/`sg13_lv_pmos` at 1.2 V.

## Quick start (fresh machine)

    make prescaler     # main job: generate and verify the divide-by-8/9 prescaler (params/dmp8_9.yaml)
    make package       # the 8/9 in the kit's sg13g2_io pad ring for the shuttle (params/package.yaml, docs/package.md)
    make test          # the test suite (CI runs exactly this via .ci/run)

`make test` runs the users' CI list (`params/brief.yaml`, `ci_list`): every cell rebuilt, kit DRC on each
cell between taps and on abutment arrays, kit LVS against the independent schematics, the extracted 8/9 and
leaves against the Verilog model at tt and ss, OpenSTA reading the Liberty, the OpenROAD block with every
row cell through kit DRC and LVS, committed LEF and Liberty equal to the regenerated ones with one arc per
cell re-simulated within 10 %, the XOR against the kit's cells and the damage suite, plus the project's
own gates at the point that decides each at least cost. tests/test_brief.py collects the Makefile's own
`make test` command and fails when an item of the list is not in it. What is not on the list runs in a
make target that writes a committed report stamped with the commit, the command and a digest of every
source it was made from (its code's import closure, the parameter files and benches that code names;
`psg/provenance.py`):

| make target | committed report | what leaves make test for it |
|---|---|---|
| `make package` | `reports/package.json` | the package's kit DRC and LVS and its extracted count with the kit's pad netlists |
| `make characterize` | `reports/swallow.json` | the swallow sweep, every grid point from 0.5 GHz up |
| `make prescaler` | `reports/benchmark.json` | the extracted block's benchmark, every point from 0.5 GHz up to its maximum |
| `make slices datasheets` | `lib/datasheet/inputs.json` | the datasheets' measurements |

`make test` fails when one of these is older than its sources (tests/test_reports.py), and
`python -m psg.targets` reads no figure from a stale one. Tests that read one signed-off, extracted 8/9
block share it per test worker (`prescaler.shared_build`), and the tests start longest first
(`tests/cases/durations.json`, from the last committed 2-core run). Run times (`reports/ci-time.md`, `.ci/run`
on clean clones, `taskset -c 0,1`, empty `HOME`, `git status` clean afterwards): 3fc2a70, 497 passed,
**33 min 50 s** with the machine's other six cores 94 % busy (the project's own swallow sweep, six one-thread
ngspice runs, on cores 2-7), 66 min 35 s of summed test time, and 36 min 26 s quiet (71 min 49 s summed);
4bf5313 (with the CML pair's tests, from the issue "The input-rate pair fast after extraction"), 554 passed, 27 min 45 s quiet (48 min 12 s summed); e78b07b, 564 passed,
24 min 36 s quiet (48 min 25 s summed); e5f27a8 (every planted fault a test patch, the LVS one-step and port
cases, the gate garbles), 686 passed, **26 min 24 s** quiet (50 min 27 s summed); cd344a5, 972 passed, 37 min 9 s quiet; the latest committed run of `.ci/run`: 95c5f53, 1209 passed, 38 min 54 s nearly quiet
(73 min 30 s summed, 6 % load on the other cores in its first 9 minutes; reports/ci-time.md).
Runs of the same suite vary on this machine by several minutes. The budget is 60 min of wall time
and 110 min of summed test time on 2 cores. Before this change, `.ci/run` on a clean clone of 0d734e1 took
55 min 12 s (104 min summed; the package build alone 1384 s) on cores 0,1 while other jobs ran on cores 2-7.
`make prescaler` (with its benchmark, ~100 count runs) 61 min 40 s on 2 cores (`taskset -c 4,5`, clean clone of de9433f), 33 min on 8 shared cores (a run before b877021, its commit not recorded; not re-measured since), 20 min on 6 cores (`taskset -c 2-7`, clean clone of 1604059). Both first check the machine (`make tools`, scripts/check_tools.sh) and
stop with one line per missing tool, then create `.venv` from PyPI (`requirements.txt`) on first use. Every entry
point (`python -m psg....`) sets `PDK=ihp-sg13g2` itself when `PDK` is unset or names another kit installed under
`$PDK_ROOT` (one note line), and refuses a kit this machine does not have (`PDK=nokit`, or `$PDK_ROOT` without
`ihp-sg13g2`) with one line, exit 2, nothing written (tests/test_kit.py).

### Before you start: what the machine must provide
No package registry serves these; `make tools` checks each (one line per missing one):
Magic, KLayout, ngspice 45 or newer, OpenROAD (`openroad`, `sta`), Yosys, Icarus Verilog (`iverilog`, `vvp`),
OpenROAD-flow-scripts at `$FLOW_HOME` with the `ihp-sg13g2` platform, the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2`, and Python 3.11 or newer with its venv module (the machine's `python3` when it is 3.11 or
newer, else `python3.11`; `PYTHON=...` chooses). The tests ran on Python 3.11.7 (this machine's `python3`);
`requirements.txt` also installs on Debian's Python 3.13 (/usr/bin/python3), where 196 tests of seven files passed at 662f593 (not re-measured since) (cells with kit DRC/LVS and extraction, QA decks, views, template, kit refusal, targets, brief; not the whole suite). `.ci/run` installs the Debian packages it calls when
their command is missing (`make`, `git`, `iverilog`, coreutils, util-linux: scripts/install_debian_packages.sh,
apt-get) and the venv; the kit's `run_drc.py`/`run_lvs.py` run on that venv (they import `klayout.db` and the
standard library only; tests/test_setup.py checks it). `.ci/run` passes with an empty `HOME`.

`make prescaler PARAMS=other.yaml` builds another parameter file; a broken file stops with one line
naming the key and writes nothing.

`make prescaler` writes `build/psg_dmp8_9/`: the block GDS (hierarchical and flat), the schematic
(CDL/SPICE, written from parameters), kit DRC and LVS runs, both QA decks, the Magic RC-extracted
netlist, the ngspice 8/9 count on that netlist, and `report.md` / `report.json`, and prints the
table. It ends with the benchmark (psg/verify/speed.py): the maximum input frequency per corner by
bisection, the supply and power there, the input sensitivity curve (table and PNG) and the count at
75 % clock amplitude; for the default parameter file it also writes `reports/benchmark.md`,
`reports/sensitivity_tt.png` and `reports/parasitics.md`. Its exit status judges every check it was
asked for: sign-off (DRC, LVS, QA, extraction), the claimed count (every point from
`bench.extracted_from_ghz` up to `bench.extracted_must_pass_ghz` counts 8 then 9; none counted is a
failure) and the input-rate capacitance budget (a budgeted net missing from the extraction fails it); it
exits 1 when one fails and prints one `error:` line per failure. The benchmark's maxima are reported, not
judged by the exit status. At 903c69b (`make prescaler JOBS=3`, as at 8692e6b, 218c0fd and bf1c18e) it exits 1 with `error: parasitics: FAIL`:
13 of the 41 input-rate nets are over the 20 fF budget (reports/parasitics.md; 14 at e254c20, ONB moving
across the budget with its DC operating point); sign-off and the claimed
count pass, and the reports are written.

Other targets: `make cml-pair` (the input-rate pair on the CML template, from the issue "The input-rate pair fast after extraction": both slices signed off, their abutment arrays, Magic RC extraction, the ÷2's and the kit flip-flop's toggle and the pair's count per corner, capacitance per net, into `reports/cml_pair.md`; docs/cml_pair.md), `make liberty` (re-characterize `lib/liberty/` at tt, ss and ff on the extracted netlists), `make cells` (every slice built and signed off into `build/cells/<cell>/`, then all its views: LEF, Verilog, Liberty, datasheet; `make slices` builds only), `make arrays` (abutment DRC),
`make views` (regenerate `lib/lef`, `lib/verilog`), `make datasheets` (after `make slices`: measure and write `lib/datasheet/`), `make characterize` (schematic-level sweep of
the leaves and the 8/9 into `reports/circuits.md`, then the 8/9 with +20 fF on every net, both designs, every corner and clock amplitude, beside the kit-cell 8/9, into `reports/swallow.md` and the snapshot `reports/swallow.json`; docs/swallow.md), `make kitref` (the kit's own standard cells as an 8/9 on our count criteria: fmax, power, area per corner into `build/kitref/`), `make damage` (every planted fault of `tests/cases/faults/` through the test that applies it, into `reports/damage.md`), `make kitxor` (no kit cell copied: every slice XORed against every kit stdcell into `reports/kitxor.md`), `make block` (every row cell in a block placed and routed by OpenROAD-flow-scripts, its GDS through the kit DRC and LVS into `build/block/`; docs/block.md), `make package` (the 8/9 with its bias mirror and CML→CMOS output in a ring of the kit's `sg13g2_io` pads, instanced from the kit GDS at run time: merged GDS, package netlist, kit DRC and LVS, the extracted core path counted at tt and ss with the kit's pad netlists, into `build/package/`; `reports/package.md`, `reports/package.png`; docs/package.md).

## Status (measured; details in docs/ and reports/)

| what | state |
|---|---|
| Slice template (`params/template.yaml`, `docs/template.md`) | fixed in numbers, checked against the kit's LEF and rule file |
| 17 slices: tap, fill ×3, bias mirror, full-speed latch and ÷2, selective latch, biased latch and ÷2 in drives d2/d4, control gate, control-window flip-flops ×2, CML→CMOS ×2 | every one kit-DRC clean (tapless ones between taps), kit-LVS match against its parameter-written schematic, bias-track and pair-symmetry decks clean; abutment arrays (every ordered pair, each beside its mirror image, two rows flipped) DRC clean |
| Poly resistors (rppd, `docs/resistors.md`) | `netlist.Res` in schematics (CDL/SPICE), drawn by the slice generator in a row's PMOS zone (NWell band, bulk VDD) from the kit's Rppd/Sal/EXTB rules, in slots of their own or (row key `resistors`, rows without PMOS) overlaid on the row's NMOS devices, risers kept Mn.a + Mn.b apart; demonstration leaves (not yet in the library's views): `psg_fs_latch_r` (fs_latch with rppd loads w 0.5 l 6 µm over its track/clock pairs, 16.32 × 7.56 µm, was 21.60 with slots of their own; measured at d9fa309, docs/resistors.md) and `psg_bdiv2_r` (tail-biased CML ÷2, loads w 0.5 l 4 over each latch's NMOS, 35.04 × 7.56 µm, 47.52 sequential): kit DRC 0, kit LVS match (a load's l or w changed fails), both QA decks clean (a load 0.2 µm longer than its mate flagged), Magic extracts the loads' w/l; on the extracted netlists latch_r transparent/hold at tt and ss, bdiv2_r divides at 1 GHz tt/ss with CML-level clocks (0.5–2 GHz, not 4); l 2 µm does not hold |
| Bias mirror | extracted, tt/ss: output copy within 14.7 % / 10.7 % of the reference over 0.3 V..VDD (limit 15 %; lib/datasheet/psg_bias_mirror.md, `make slices datasheets` at f775ea8, lib/datasheet/inputs.json) |
| Schematic-level 8/9 (`docs/circuits.md`) | today's laid-out design: at 5 fF (the earlier condition) counts from 1 GHz up to 5 GHz at tt, 3 GHz at ss and ff (`make characterize` at f049a19; the committed reports/circuits.md, regenerated since with the full-speed ÷2's stronger hold pair, no longer gives these: docs/circuits.md); with +20 fF on every net (the condition schematic figures are judged at since the issue "The swallow path: a hold that starts at a fixed distance after L's crossing") 1.5 / 1 / 1.5 GHz tt/ss/ff at 0.4 V per side (reports/swallow.json, `make characterize` at c38fa48), and without wiring it fails at 0.5 GHz at tt and ff (reports/swallow.md) |
| Tracking swallow path, schematic (the issue "The swallow path: a hold that starts at a fixed distance after L's crossing"; `params/swallow.yaml`, `docs/swallow.md`, `reports/swallow.md`) | the clock squared by an AC-coupled receiver, the selective latch and one select flip-flop racing from the same clock, SEL through skewed CMOS drivers, the window one receiver stage ahead: with +20 fF on every net and +40 fF on CLK/CLKB every grid point from 0.5 GHz counts exactly 8 then 9 (d in [T, 1.5T), L held) up to **4 GHz tt, 2 GHz ss, 5 GHz ff at both 0.4 and 0.3 V per side** (that issue's 4 / 2 / 4 met); 12.7 mA / 15.3 mW at tt 4 GHz, 6.8 mA at ss 2 GHz, 20.6 mA at ff 5 GHz; hold start 45 / 54 / 24 ps after L's crossing at each corner's maximum, release 55 / 166 / 61 ps before the next (supply, hold and release figures from `make characterize` at 1604059; the committed snapshot of c38fa48, reports/swallow.md, differs from them in the last digit); 15 fF more on any of L, X2, SEL, K, KW or the window nets still passed at tt 4 GHz (scratch runs of 1604059's session, not re-measured since); its layout: next row |
| Tracking swallow path laid out (the issue "The new swallow path laid out compact", **blocked**; `params/dmp8_9_sq.yaml`, `docs/swallow.md` "Layout") | 13 slices (receiver halves with a cap_cmim and an rhigh drawn from the kit's rules, selective latch, ÷2, window and select flip-flops, the chain's x2/x4/x8 drives) in one row, 730.56 × 7.56 µm: kit DRC 0, kit LVS match, both QA decks clean (tests/test_tracking.py). Magic RC extracted (d26cbe4's layout, `python -m psg.prescaler --params params/dmp8_9_sq.yaml`, one count run per point; not re-measured since), 0.4 V per side, highest passing point **tt 1.75, ss 1.2, ff 2.5 GHz** (the same three also at 0.3 V) (tt 2 / ss 1.4 / ff 3.1 GHz fail; 11.4 mA at tt 1.75 GHz): not faster than the kit-cell 8/9 (1.92 / 1.19 / 3.00 GHz, the run of 1604059). 50 of 55 input-rate nets over budget (reports/parasitics_sq.md, the snapshot of d26cbe4; KW/KWB 122/153 fF wire + coupling, L 68, SEL 66, X2 46; nets inside one slice 20–48 fF); the schematic with that wiring (lumped, to ground) fails tt 3 / ss 1.8 GHz and passes them with 0.7 of it. That issue's 3 / 1.8 / 3.1 GHz **not met**: the template's 0.96 µm NMOS fingers make the loop's devices 13 µm long (docs/swallow.md) |
| Input-rate pair on the CML template (the issue "The input-rate pair fast after extraction"; `params/template_cml.yaml`, `params/cml_pair.yaml`, docs/cml_pair.md) | `psg_sel_latch_cml` 18.24 µm and `psg_fs_div2_cml` 15.36 µm wide (7.56 µm high, NMOS fingers up to 2.52 µm, standing rppd loads, no NWell): kit DRC 0, kit LVS match, both QA decks clean, kit DRC 0 beside each other, today's slices and the kit's `sg13g2_dfrbp_1`. Magic RC extracted: the ÷2 toggles at every point from 0.5 GHz up to **11.25 / 8.0 / 13.375 GHz** tt/ss/ff (4.74 × the extracted `sg13g2_dfrbp_1` on the same bench, 2.375 GHz), the selective latch → ÷2 pair divides and swallows one K cycle per SEL pulse up to **8.25 / 5.5 / 10 GHz** (1.97 / 1.40 / 2.64 mA); every net ≤ 10.61 fF wire + coupling (budget 12). `make cml-pair` at a575f42, 532 s (reports/cml_pair.md); `make test` measures the same (tests/test_cml_pair.py). No views yet, not yet in an 8/9 (the issue "The 8/9 on the CML template") |
| All-CML 8/9, work in progress (`params/dmp8_9_cml.yaml`, `params/cml89.yaml`, docs/cml89.md) | receiver with snap action, the CML pair, tailed ÷2 stages, a window of two CML flip-flops sampling EN = X4 AND CTL on the fall of K, control gate SEL = S1 AND NOT S2; 13 slices (9 new on the CML template), 198.24 × 7.56 µm: kit DRC 0, kit LVS match, both QA decks clean (VBN checked as a routed bias net). Magic RC extracted it counts 8 then 9 at tt 0.5–2, ss 0.5–1, ff 1–2 GHz (d 0.97–1.01 T), 4.97 mA at tt 2 GHz (docs/cml89.md: `python -m psg.prescaler --params params/dmp8_9_cml.yaml` on the working tree of its change, parent a0b7399); it fails tt 3, ss 1.8, ff 4.5 GHz (K 56 fF, 11 of 43 input-rate nets over budget). With no block wiring at all (every slice extracted alone, joined by ideal nets) it still fails tt 3 GHz (d 0.98 T), ss 1.8 and ff 4.5 GHz (d 1.51 T), and the slices' own wiring puts K at 24.6 fF (budget 20): the slices, not only the floorplan, must change (docs/cml89.md). Not yet the default 8/9 (rows `cml89_*` open); `make test` builds and counts it (tests/test_cml89_block.py) |
| Kit-cell 8/9 on our criteria (`make kitref`, `params/kitref.yaml`) | the kit's dfrbp/NAND/NOR cells as a ÷4/5 and ÷2, each Magic-extracted, +10 fF per net, rail-to-rail sine clock (no input converter): **1.94 / 1.19 / 3.00 GHz** tt/ss/ff at 0.35 / 0.17 / 0.67 mW, 241 µm²; the tracking schematic is 2.07 / 1.68 / 1.67 × as fast at 44 × the power at tt (reports/swallow.md: `python -m psg.swallow_report --corners tt,ss,ff --jobs 4` at 69ee57d; the kit-cell figures and the ratios are also those of the committed snapshot of c38fa48, reports/swallow.json, the 44 × is 1604059's 15.3 mW over 0.35 mW; its bisection to 2 % found 1.92 / 1.19 at tt / ss in an earlier run with other job counts) |
| 8/9 block layout (217.92 × 7.56 µm, as `make prescaler` prints it) | kit DRC 0, kit LVS match, both QA decks clean |
| 8/9 block after Magic RC extraction | `make prescaler`'s benchmark (reports/benchmark.md, docs/speed.md; grid from 0.5 GHz and bisection to 2 %, every count exactly 8 then 9 over 10 periods, d in [T, 1.5T), L held): maximum input **1.335 GHz tt** (1.297 mA, 1.56 mW, 0.86 GHz/mW; the tt edge is a band: earlier runs of this layout found 1.259–1.392 GHz), **0.555 GHz ss** (0.78 mW; it was 0.762 GHz before the package's re-route of the block), **1.788 GHz ff** (2.7 mW); tt 0.25 GHz counts right; input sensitivity at tt 275–352 mV per side (0.5–1.25 GHz) against the stated 400 mV; at 75 % amplitude tt 0.75 and ss 0.5 GHz count right, ff 0.5 GHz does not; `make test` counts the extracted block at tt 0.5 and ss 0.5 GHz (`bench.extracted_test_ghz`), and requires the committed `reports/benchmark.json` current, whose benchmark holds every point from 0.5 GHz up to tt 0.75 / ss 0.5 / ff 0.5 GHz; the figures of the issue "Speed: real CML at input rate, laid out for low parasitics" (6 / 4 / 6 GHz) and the goal (10 / 7 GHz) **not met**. Measured by `make prescaler` on a clean clone of 1604059 (6 cores, taskset, 20 min) and again, the same maxima, at 69ee57d (`make prescaler JOBS=3`, 4266 s on a shared machine) and at a575f42 (`make prescaler JOBS=3`, 2042 s on a shared machine) and bf1c18e (`make prescaler JOBS=2`, about 3500 s with three other regenerations on the machine) and 218c0fd (`make prescaler JOBS=2`, 3397 s beside other runs) and 903c69b (`make prescaler JOBS=3`, 2176 s beside other runs; reports/benchmark.json) |
| Parasitics (reports/parasitics.md) | Magic's RC netlists counted every coupling capacitor twice; `psg/verify/pex.py` now scales each net's capacitance to VDD/VSS to the C-only extraction (docs/circuits.md). Input-rate nets of the block (`make prescaler` at e254c20): 27 of 41 within the 20 fF budget, worst CLKB 43.0 fF, select nets ON/OFF/OFFB 29–31 fF (ONB 20.15 fF), L/LB 22.9 fF, mostly coupling; the junction share comes from a DC operating point and moved ON/ONB by up to 0.3 fF against the run before (a575f42) |
| OpenROAD block (`make block`, `params/block.yaml`, docs/block.md) | the 8/9 row plus every other row cell (16 slice types, 28 instances with 10 taps) placed FIRM on one R0 row pair of an ORFS ihp-sg13g2 block, a CML→CMOS output clocking a 3-bit counter of kit cells (synthesis, CTS and hold repair at typ, slow and fast); constraints from `params/block.yaml` (4 ns clock, 0.25 ns uncertainty, 0.8 ns I/O delays, 0.15 ns input transition, 6 fF loads, 5 % derates, the kit Liberty's max transition / capacitance / fanout), the SDC and each corner's extraction and STA scripts generated from them and compared value by value with the file (tests/test_block_constraints.py, 18 planted changes caught); each corner on its own OpenRCX SPEF (typ and fast: the kit's reference-extractor rules, slow: its max.magic rules; docs/block.md says why); kit DRC `--no_density` **0** errors; kit LVS deep, hierarchical: **match**, every slice a matched subcircuit of its own (schematics with body pins VNB/VPB, `--implicit_nets=VSS`); a net broken in the netlist and the taps deleted from the GDS (planted faults) each fail LVS; worst slack setup/hold: typ 2.476/0.368, slow 1.738/0.700, fast 2.632/0.165 ns (judged at every corner, one corner failing alone fails it); design rules: **2 max-transition violations at slow** (net FB, XB4/QB → XCF/INB: 4.23 ns against 2.5074 ns on 34.7 fF, beyond our Liberty's 15 fF load index; row `openroad_block_design_rules` open); 229 s on 2 cores (ORFS 125 s, DRC 87 s, LVS 12 s); figures from `make test` (tests/test_block.py) on the tree committed as 903c69b, re-measured by every `make test` |
| Shuttle package (`make package`, `params/package.yaml`, docs/package.md) | the 8/9 block (with its bias mirror and CML→CMOS output) in a ring of the kit's `sg13g2_io` cells (instanced from the kit GDS, not copied): clock and bias on `IOPadAnalog` (`padres`; `IOPadIn` squares its input to CMOS and is rated for 100 MHz), Fout on `IOPadOut16mA`, MODE on `IOPadIn`, core 1.2 V and IO 3.3 V supply pads, the kit's bondpad PCell on each; 800 × 800 µm; clock DC-coupled at an external 0.55 V common mode. Kit DRC `--no_density` **0** errors; kit LVS deep **match** with the kit IO cells reduced to their connectivity (the kit's own IO cells do not pass the kit's LVS against the kit's CDL: measured per cell, row `package_lvs_kit_io_cells` open), a cut stub and two swapped pins (planted faults, `make test`) each fail it; extracted core path with the kit's clock-pad and output-pad netlists: **8 then 9 at tt 0.75 GHz and ss 0.5 GHz**; `make package` 16.5–23 min on 2 jobs on a shared machine (DRC 420–560 s, ngspice 400–675 s: the runs of 1a2dcd2 (e440db5) and before, docs/package.md "Time"); the verdicts are committed in `reports/package.json` (the run of d402531, `make package JOBS=1`, 663 s, with the same verdicts as the runs of 8692e6b, 218c0fd, bf1c18e, a575f42 and 69ee57d), which `make test` requires current |
| Headroom (`reports/headroom.md`) | measured at tt/ss (`python -m psg.circuits.headroom --corners tt,ss` at f049a19; the datasheets' headroom tables are of f775ea8's `make slices datasheets`): the CML pairs, hold pairs and tails are **not** saturated (they switch in triode) |
| Leaves after extraction (`reports/leaves.md`, `lib/datasheet/`) | every leaf does its function at tt and ss on its RC netlist, at reduced speed: datasheet toggle sweep (2, 4, … GHz for the full-speed ÷2) full-speed ÷2 2 GHz tt / 1 GHz ss (2 GHz before its hold pair was doubled), biased ÷2 d2 1 GHz, d4 0.5 GHz; the kit's `sg13g2_dfrbp_1` on the same bench 2 GHz tt (lib/datasheet/, `make slices datasheets` at f775ea8; reports/leaves.md is older, of f049a19, before the ÷2's hold pair was doubled): ratio 1×, the 3× of the issue "Speed: real CML at input rate" **not met** |
| Planted faults (`reports/damage.md`, `make damage`; tests/faults.py) | every planted fault is one file in `tests/cases/faults/<design>/` (a sed or awk patch of a copy of a generated CDL, SPICE deck, extracted netlist, Verilog bench, LEF or Liberty, or a short KLayout script on a copy of a generated GDS; its first line says it is a deliberate test bug, the next ones the design, the check that must catch it and the test that applies it); that test runs the real check on the original and on the copy and records both verdicts. They cover the leaves (kit LVS with one device's W or L one grid step above and below, an rppd's and the MIM's w and l likewise, two ports swapped in the `.SUBCKT` line; QA bias-track and pair-symmetry damages; c/cb swap, hold cut, bias on VSS, M1.b cut, lone contact removed; the extracted benches with clocks or inputs swapped, hold gates cut), the 8/9 block (W/L one grid step, CLK/CLKB swapped, c/cb swap and hold cut: kit LVS and the extracted 8/9 count), its schematic and Verilog benches, the tracking block, the ORFS block (a net broken, taps deleted), the package (pads moved, a stub cut, pins swapped), the views (LEF pin moved, Liberty delay halved, an arc on a missing pin, a pin capacitance or power group missing), the block's generated SDC, extraction and STA scripts (each constraint changed, a corner reading another corner's SPEF, rules or Liberty: tests/cases/faults/block_constraints/), the Liberty against the independent bench (tests/cases/faults/liberty_indep/) and a README figure changed (tests/cases/faults/quoted_figures/). All run in `make test`; the kit LVS does **not** see a pair half with one finger more at equal total W (the symmetry deck does, and is the one required). No product module can draw a damaged design (tests/test_faults.py scans psg/) |
| Gates at their limit (docs/limits.md) | every gate has a case exactly at its limit that passes and one least step past it that fails, on each side: kit DRC (M1.a/b, Gat.a/b, Act.a/b at the rule and 0.005 µm under; LU.b at the kit's limit), the tap policy (one site past `max_tapless_run`), both QA decks, the LEF check, the XOR against the kit, the Liberty re-simulation and regeneration, the 8/9 count (d at T and 1.5T, the held level, one period more or fewer), the net budgets, the targets operators, block slack, the CI time and the headroom margin; one item failing alone where a check covers several; every worst value in both orders (`tests/test_limits_*.py`, in `make test`). They found eight gates that failed at their limit or passed one step past, now fixed (docs/limits.md); four pair-symmetry cases fail but also name a second pair (rows `limits_qa_*` open) |
| Views (`lib/`) | LEF per slice (checked against GDS); behavioural Verilog + gate-level 8/9 bench (counts 8 and 9); Liberty `typ_1p20V_25C`, `slow_1p08V_125C` and `fast_1p32V_m40C` characterized on the extracted netlists (NLDM 3×3; each output edge timed from the input event whose window it falls in, so a negative delay is written negative; every input pin's capacitance, the select pins from runs of their own; `cell_leakage_power` and `internal_power` from the measured VDD current; docs/liberty.md); an independent bench (tests/test_liberty_indep.py: its own deck, tanh edges between the index points, edges and senses measured) compares every entry type at tt, ss and ff and catches eight planted faults (halved delay, rise/fall swapped, flipped sense and edge, doubled capacitance, levels swapped, power ×2, the ff file given as ss); on the committed files it finds 9 / 9 / 17 entries off (tt/ss/ff: `psg_c2c_diff`'s state-dependent leakage, internal energy of windows with no output edge left out, two ff fall transitions; docs/liberty_indep.md; rows `liberty_indep_*` open); `make test` re-characterizes tt in full and compares it with the committed file (docs/liberty.md); `make cells` on a clean clone reproduces the committed views (docs/views.md, "Regeneration"); one datasheet per slice in `lib/datasheet/` (`make datasheets`), every figure read from the build's json, ÷2 leaves beside the extracted kit `sg13g2_dfrbp_1` |

![the packaged 8/9](reports/package.png)

## Targets not met, and releases
Every target the project states (speed and power goals, the extracted and schematic 8/9 figures,
headroom, the items of the issue "The users' landing check, whole", the 16/17, 32/33 and shuttle blocks, the CI time) is one
row of `params/targets.yaml`: the figure, the target value and unit, how it is measured and where the
measurement is read from. `python -m psg.targets` (or `make targets`) reads each row's measurement from
what the runs wrote (`build/measured/` from `make test`, other `build/` folders of the make targets) and
from the committed reports of the long make targets (`reports/benchmark.json`, `reports/package.json`,
`reports/swallow.json`, `lib/datasheet/inputs.json`), each read only while its stamp matches its sources;
it prints the rows not met (a row with no measurement, or with a stale report, is not met) and writes
`build/targets.json`. `.ci/run` prints that table at its end, from the run's own measurements and the
committed reports, and exits with `make test`'s status, or 1 when that table cannot be read (rows not met alone do not fail it). A row marked `met` that its
measurement misses fails the tests (`tests/test_targets.py` and the test that writes it).
**No release is tagged while this list has a row not met.**

## What OpenSTA and OpenROAD do with our Liberty (measured, docs/liberty.md)
Each pin states its levels with Liberty's own constructs: `output_voltage` groups with the measured
CML swing, `input_voltage` groups for CML (0.15–0.95 V) and CMOS inputs, `complementary_pin` on
differential inputs, and `pg_pin` VDD/VSS plus VBN (the bias, `pg_type internal_power`, with its
measured voltage in `voltage_map`). OpenSTA and OpenROAD read both files with no warning and report
paths through the cells, but they only list VDD/VSS/VBN as power/ground: `input_voltage`,
`output_voltage` and `complementary_pin` are read and then ignored, so nothing in the flow checks
that a CML output never drives a CMOS input directly. That is why the converters are explicit slices.

## Where things are (the data flow)

| folder | what |
|---|---|
| `params/` | the numbers: `template.yaml`, `cells.yaml` (tap, fill, bias mirror), `leaves.yaml` (CML circuit sizes), `layout.yaml` (placement of each leaf), `dmp8_9.yaml` (block: circuit and slice order), `swallow.yaml` (the tracking swallow path: sizes, and its wired bench), `dmp8_9_sq.yaml` (the tracking 8/9 as a block: slice order, input-rate budgets), `kitref.yaml` (the kit-cell 8/9 reference), `corners.yaml` |
| `psg/tech.py`, `psg/template.py` | kit layers (from `sg13g2.lyp`) and rule values (from `sg13g2_tech_default.json`); template loading and checks |
| `psg/circuits/` | schematics of the CML leaves and the 8/9 from parameters (the LVS reference) and their benches; `sizes.py` typed size entries, `clock_rx.py` and `swallow.py` the tracking swallow path, `wiring.py`/`wired.py` the bench with wiring on every net |
| `psg/draw.py`, `psg/slicegen.py` | shared drawing primitives; placement and mirror-symmetric routing of a leaf on the template |
| `psg/cells/` | one module per slice |
| `psg/assemble.py`, `psg/prescaler.py` | a row of abutted slices with block routing over them; the prescaler build |
| `psg/package.py` | the shuttle package: kit pad ring, routes, netlists, sign-off, extracted count (docs/package.md) |
| `psg/verify/`, `qa/`, `magic/`, `bench/` | kit DRC, kit LVS (verdict from the lvsdb), QA decks (KLayout Ruby), Magic extraction, ngspice benches |
| `psg/views/`, `lib/` | LEF, Verilog (committed under `lib/`), layout pictures |
| `tests/` | pytest; `tests/cases/` inputs written by the project |
| `build/` | every output (git-ignored) |

## Environment knobs
`PSG_PARAMS` (another parameter folder), `PSG_BUILD` (another build folder), `PSG_KIT_PYTHON`
(another interpreter for the kit's DRC/LVS scripts; default: the venv's), `PYTHON` (make: the interpreter the venv
is built from), `JOBS` (make: parallel jobs; default: the cores this process may use).
