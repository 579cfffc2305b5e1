# The tracking swallow path (issue 18): schematic 8/9 with wiring on every net

Parameters: `params/swallow.yaml` (read once into typed sizes, `psg/circuits/sizes.py`); schematics:
`psg/circuits/clock_rx.py`, `psg/circuits/swallow.py`; wired bench: `psg/circuits/wiring.py`,
`psg/circuits/wired.py`, `bench/dmp_wired.sp.j2`; sweep and report: `python -m psg.swallow_report`
(run by `make characterize`) → `reports/swallow.md` and the snapshot `reports/swallow.json` that the
targets read. Layout, extraction and views of these cells are issue 20; today's laid-out 8/9
(`params/dmp8_9.yaml`, `params/leaves.yaml`) is unchanged and is counted on the same bench beside it.

## Wiring on every net

`make characterize` flattens the 8/9 and puts a capacitor to VSS on every net that drives a gate
(the supplies, VBN and the static MODE input excepted): **+20 fF** on each, **+40 fF** on CLK and
CLKB (`bench.wiring.standard`). Source and tail nodes inside a cell drive no gate and get none, as in
the studies (`../shared/studies/`). The earlier condition (no wiring, only the 5 fF load on FOUT,
`bench.wiring.legacy`) is run beside it for both designs. Schematic targets are judged at +20 fF
(`params/targets.yaml` `sch_fmax_*`, `sch_wired_*`). The tracking design has 56 such nets.

## What limited the swallow, and the principle used here

The selective latch passes Clk to L, or holds L while its hold path is selected. The hold must start
where L is settled, not on a crossing, and must end one period later at the same phase. The studies
(`../shared/TOOLCHAIN.md`, "What limits the 8/9's swallow here") measured that every earlier design
failed in mode high first: the select came a fixed 130–260 ps after a Clk edge through a path that did
not track the selective latch over corners, and as the frequency rose that start walked into one of
L's crossings.

Measured against L's crossing, the hold start must lie in (settle, T/2 − margin) and the release,
hold start + (d − T), before T/2 as well. Here:

* **One clock for both racers.** A clock receiver (`psg_clk_rx`) squares the VCO's sine to CMOS
  clocks K/KB. The selective latch's pass pair switches on K; the select flip-flop switches on the
  same edges. Both are ratioed tail-less latches (the library's latch type), so their delays track
  over corners: the hold starts 28–45 ps after L's crossing at tt, 45–54 ps at ss and 14–24 ps at ff
  over 0.5 GHz to fmax (the run of 1604059; the committed snapshot of c38fa48, reports/swallow.md, differs in the
  last digit), against T/2 = 125 ps at 4 GHz.
* **SEL straight out of one flip-flop.** S1 synchronises CTL, S2 is S1 one period later, and the select
  flip-flop's master computes S1 & !S2 (one whole period of slack for the decode); its slave drives SEL
  and SELB through one CMOS inverter each, so both select edges are driven, not pulled up by a PMOS
  load (the slow release of study D).
* **A head start for the slower racer.** The select path (slave plus inverter) is slower than the
  selective latch's response to K; the window is clocked by KW, one receiver inverter ahead of K (an
  inverter on the other side's second stage), which puts the hold start about a quarter to a third of
  a period after L's crossing at 4 GHz tt.
* **d a little over T.** SEL rises faster than it falls and SELB falls faster than it rises
  (`select_ff.drive_sel` / `drive_selb`), so the hold path stays enabled 1.003–1.009 T at 0.5 GHz and
  1.05–1.10 T at 4 GHz. A weaker SEL pull-down gave more margin there but left the hold switch half
  on when L fell after the release (below).
* **Fast L edges at every frequency.** With the squared clock L switches in tens of picoseconds at
  0.5 GHz too: the window no longer loses its state on a slow crossing at −40 °C (study D's ff 0.5 GHz
  failure at 0.3 V) and the ÷2 does not race on slow L edges, so its hold pair can be 0.75 of the
  track pair (a hold as strong as the track made a fully swung X2 too slow to flip after a swallow).

The receiver is AC-coupled (kit `cap_cmim`, 11.5 × 11.5 µm, ~200 fF per side) with a self-biased first
inverter (kit `rhigh` 0.5 × 7.5 µm from output to gate): it does not depend on the incoming common
mode and counts the same at 0.3 and 0.4 V per side.

## Cells (schematic level; sizes in params/swallow.yaml)

| cell | what | swing (1st–99th percentile, tt 4 GHz, 0.4 V, +20 fF) |
|---|---|---|
| `psg_clk_rx` | AC-coupled self-biased inverter chains CLK→K, CLKB→KB (4 stages), KW/KWB one stage earlier | K −0.02–1.22 V, KW −0.01–1.22 V (rail to rail) |
| `psg_sel_latch_k` | selective latch: PMOS triode loads, pass pair on K/KB over one switch on SELB, cross-coupled hold pair over one switch on SEL (2 levels) | L 0.10–1.19 V |
| `psg_fs_div2_k` | tail-less full-speed ÷2 on L, hold 0.75 of track | X2 0.13–1.27 V |
| `psg_win_sync_ff` | S1, S2: two ratioed latches on KW | S1 0.07–1.29 V |
| `psg_sel_ff` | master computing A & !B, ratioed slave, skewed CMOS drivers SEL/SELB | slave output 0.08–1.09 V; SEL −0.01–1.21 V (rail to rail) |
| chain | `psg_c2c_diff` ×4/×4/×2, `psg_bdiv2_d2x4`, `psg_bdiv2_d4x8`, `psg_ctrl_gate_x4`: the library's cells at integer multiples of params/leaves.yaml | |

Headroom: every latch here is tail-less with its clock or select switch to VSS (2 levels); like the
library's tail-less latches they switch in triode rather than saturate (`reports/headroom.md`); the
tail-biased chain stages are the library's and keep their stated headroom.

## Measured (make characterize, reports/swallow.md; +20 fF per net, +40 fF on CLK/CLKB)

The sweep was re-run at 69ee57d (`python -m psg.swallow_report --corners tt,ss,ff --jobs 4`, 3623 s on a shared
machine) and at a575f42 (`make characterize JOBS=3`, 2274 s, the committed snapshot: every figure the same) for the snapshot's `made_by` stamp: every series gave the same points as below; the kit-cell 8/9's
bisection (to 2 %) ended at 1.94 / 1.19 / 3.00 GHz (ratios 2.07 / 1.68 / 1.67), the table keeps the earlier run's.

Every grid point from 0.5 GHz counts exactly 8 then 9 (10 periods each, d in [T, 1.5T), L held). The table is
the run of 1604059 (`make characterize`, `psg.swallow_report` with 7 jobs, 1183 s): its maxima are those of the
committed snapshot (c38fa48, reports/swallow.json); its supply, power, hold-start and release figures differ from
that snapshot's in the last digit, and the snapshot is the one to read:

| corner | fmax at 0.4 V / 0.3 V per side | first fail | supply at fmax (0.4 V) | power | hold start after L's crossing | release before L's next crossing | kit-cell 8/9 (extracted, +10 fF, rail-to-rail clock) | ratio |
|---|---|---|---|---|---|---|---|---|
| tt | **4 / 4 GHz** | 5 GHz | 12.7 mA | 15.3 mW | 45 ps (T/2 125) | 55 ps | 1.92 GHz, 0.35 mW | 2.09 |
| ss | **2 / 2 GHz** | 3 GHz | 6.8 mA | 7.4 mW | 54 ps (T/2 250) | 166 ps | 1.19 GHz, 0.17 mW | 1.67 |
| ff | **5 / 5 GHz** | 6 GHz | 20.6 mA | 27.2 mW | 24 ps (T/2 100) | 61 ps | 3.00 GHz, 0.67 mW | 1.67 |

Issue 18's must-pass figures (4 / 2 / 4 GHz at both amplitudes) are met. Without wiring (legacy) the
same cells count to 5 / 3 / 6 GHz. Today's laid-out 8/9 on the same bench: 1.5 / 1 / 1.5 GHz at
0.4 V with +20 fF (1 / 0.75 / 0.5 GHz at 0.3 V), and without wiring it fails at 0.5 GHz at tt and ff
(2–3 Clk periods per Fout period: its ÷2 races on the slow sine edges), 3 GHz at ss.

What fails first: tt 5 GHz at 0.4 V counts 8 and 16 (d grows to 1.19–1.24 T and the release reaches L's
next crossing); ss 3 GHz counts 8 and 12 (d 1.12 T at 0.4 V, 2.2 T at 0.3 V: the window's S2 is late, so
S1 & !S2 stays high for two periods); ff 6 GHz counts 7, 8, 14 in mode high.

Supply at tt 4 GHz (12.7 mA, by block, one supply source per top-level instance, MODE high; a scratch run of
1604059's session, not re-measured since): receiver
3.97 mA, window 3.35 (select flip-flop 1.47, S1 0.95, S2 0.94), selective latch 1.92, full-speed ÷2 1.52,
chain 1.91 (d2 0.61, d4 0.34, converters 0.92, gate 0.05). At 0.5 GHz the total is 7.5 mA: the ratioed
latches' static current. The kit-cell 8/9 spends 0.35 mW at its 1.92 GHz; this design is 2.1× as fast at
tt and 44× the power, receiver included.

Margin against more wiring (tt 4 GHz, 0.4 V, 15 fF more on one net pair; scratch runs of the sessions committed
at 42fd416 and 1604059, not re-measured since): passes with L/LB, X2/X2B,
SEL/SELB, K/KB, KW/KWB, S1 or the select slave outputs loaded. Before the receiver's K stage and window
tap were re-sized, 15 fF more on L or X2 broke tt 4 GHz: after a swallow the first L-low came short
(the slowly falling SEL kept the hold switch half on when L fell) and the ÷2's slave, flipping a fully
settled X2, left a runt that the X2 converter did not pass (count 11). Layout (issue 20) must keep L, X2
and the select nets near 20 fF.

## The make-test subset and the select-delay case

`make test` counts the tracking design at `bench.quick_ghz`, each corner's must-pass point (tt 4, ss 2,
ff 4 GHz, 0.4 V per side, +20 fF per net), and asserts both hold margins positive (tests/test_swallow.py;
rows `sch_wired_quick_*`). The 0.5 GHz points it also counted until the CI-time change (230, 199 and 122 s
in one 2-core run against 79 s at tt 4 GHz) are in `make characterize`'s sweep, which counts every grid
point from 0.5 GHz up into the committed `reports/swallow.json`; `make test` requires that snapshot as new
as its sources (its `made_by` stamp, tests/test_reports.py) and every standard-wiring series in it at or
above its must-pass point (test_snapshot_is_of_these_parameters). The negative case (`bench.select_delay_case`,
a deliberate test bug: tests/cases/faults/swallow_wired/sq_window_clock_delayed.sed, which tests/test_swallow.py
applies to a copy of that point's wired netlist; psg/ has no switch for it) puts an ideal delay line (voltage
buffer, matched lossless line, voltage buffer) between KW/KWB and the window's gates, so the select and the
hold come later; the test compares the delayed copy against the undelayed original. Measured at tt 4 GHz: with 35 ps
the hold starts 55 ps after L's crossing (45 undelayed) and ends 45 ps before L's next crossing, and it
counts right; with 100 ps it starts 120–123 ps after the crossing, ends 22 ps after the next one, and
counts 8 and 10: the check fails. (80 ps already fails, with the release 1 ps before the next
crossing; 110 ps wraps past it.) The delayed gates leave KW's load, so the hold moves by less than the
delay.

Two damaged selective latches (tests/cases/faults/swallow_wired/, applied to copies of the wired netlist) fail
the same check at tt 2 GHz (tests/test_swallow.py): with its hold pair's
gates on VSS the count still reads 8 then 9 but L is not held (|L − LB| 0.0 V through the holds); with SEL
and SELB crossed at the latch no Fout period comes at all. A changed width in a copy of the parameter files
changes the digest that marks reports/swallow.json stale.

The count itself: Clk edges per Fout period are counted in windows shifted so their ends fall midway
between Clk edges (`psg.circuits.sim.clk_per_fout`, used by every bench). Without wiring at tt 0.5 GHz,
0.3 V the Fout edges landed within 3 ps of Clk edges, and raw windows made a divider whose every Fout
period was exactly 9 T read 8, 9, 10 (tests/test_circuits.py has both cases).

## Layout (issue 20): the tracking 8/9 as a row of slices — blocked on wiring capacitance

`params/dmp8_9_sq.yaml` (circuit `design: tracking`, sizes from params/swallow.yaml) builds the 8/9 from
these slices with `python -m psg.prescaler --params params/dmp8_9_sq.yaml` (`make prescaler
PARAMS=params/dmp8_9_sq.yaml`). Every size is the schematic's; the fingers were re-counted to fit the
template (NMOS ≤ 0.96 µm, PMOS ≤ 1.24 µm, W/ng on the 5 nm grid, even counts for devices centred in a
differential slice: the schematic sweeps still give 4 / 2 / 5 GHz, reports/swallow.md).

| slice | what | width (µm) |
|---|---|---|
| `psg_clk_rx_half` ×2 | one side of the receiver: cap_cmim 40.32 × 3.28 µm over the devices (six Metal5 tracks left free under its plate), rhigh 0.5 × 7.5 µm, four inverters and the window tap (each half's tap makes the other phase's window clock, so the halves share no wire; docs/template.md) | 48.96 |
| `psg_sel_latch_k` | selective latch | 48.00 |
| `psg_fs_div2_k` | full-speed ÷2 on L | 52.32 |
| `psg_win_sync_ff` ×2 | S1, S2 | 38.88 |
| `psg_sel_and_latch`, `psg_sel_slave_latch`, `psg_sel_out` | the select flip-flop as master (S1 & !S2), slave and skewed drivers: the drivers load Q and QB unequally, so they are a slice of their own (inside the slave's slice the pair-symmetry deck failed, rightly) | 48.48, 35.52, 17.76 |
| `psg_c2c_diff_x2`, `_x4` ×2, `psg_bdiv2_d2x4`, `psg_bdiv2_d4x8`, `psg_ctrl_gate_x4` | the chain at the schematic's multiples of the library's sizes | 30.72, 54.72, 112.32, 78.24, 15.84 |

Slices wider than the longest tapless run carry their own ties (`ties: true`, docs/template.md). The
block is one row, 730.56 × 7.56 µm = 5523 µm² (the kit-cell 8/9: 241 µm²; today's 8/9: 1647 µm²): kit
DRC 0, kit LVS match (cap_cmim and rhigh compared), both QA decks clean on every slice as placed
(tests/test_tracking.py). Routing it needed the assembler to jog a net between two Metal5 tracks
(the receiver plates take the upper tracks, the window slices' own crossovers the lower ones).

**Measured after Magic RC extraction** (commit d26cbe4's layout; ngspice, 0.4 V per side, 10 Fout periods
per mode after 3 settling, d in [T, 1.5T) and L held; one run took 15–48 min on one core, depending on the machine's load):

| corner | f (GHz) | mode low | mode high | d / T | min abs(L−LB) in hold (V) | I(VDD) mA | verdict |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | 8 ×12 | 9 ×11 | 1.02 | 0.91 | - | pass (rerun alone: 1903 s; under load the first run went past the bench's 3600 s guard) |
| tt | 1 | 8 ×12 | 9 ×11 | 1.04 | 0.91 | 9.4 | pass |
| tt | 1.5 | 8 ×11 | 9 ×11 | 1.07 | 0.91 | 10.8 | pass |
| tt | 1.75 | 8 ×11 | 9 ×11 | 1.08 | 0.90 | 11.4 | pass |
| tt | 2 | 8 ×11 | 9, 11 alternating | 1.10 | 0.89 | 11.8 | FAIL |
| tt | 2.5 | 8 ×9 | 7, 14, 12, 8, 20, 9 … | 0.75–1.15 | 0.17 | 12.4 | FAIL |
| tt | 3 | no FOUT edge | no FOUT edge | - | - | 11.5 | FAIL |
| ss | 0.5 | 8 ×11 | 9 ×11 | 1.03 | 0.84 | 5.2 | pass |
| ss | 1 | 8 ×10 | 9 ×11 | 1.07 | 0.83 | 6.3 | pass |
| ss | 1.2 | 8 ×10 | 9 ×11 | 1.09 | 0.82 | 6.7 | pass |
| ss | 1.4 | 8 ×10 | 10 ×10 | 1.11 | 0.81 | 7.0 | FAIL |
| ss | 1.8 | 8 ×8 | 18, 8, 18, 9 … | 1.06–1.09 | 0.53 | 7.1 | FAIL |
| ff | 0.5 | 8 ×11 | 9 ×11 | 1.01 | 0.97 | 12.5 | pass |
| ff | 2 | 8 ×10 | 9 ×11 | 1.06 | 0.95 | 17.4 | pass |
| ff | 2.5 | 8 ×10 | 9 ×11 | 1.08 | 0.95 | 18.7 | pass |
| ff | 3.1 | 8 ×6 (a 9 first) | 14, 7, 15, 7 … | 1.10 | 0.92 | 19.8 | FAIL |

Highest passing point: **tt 1.75, ss 1.2, ff 2.5 GHz** at 0.4 V per side, every lower point run counting
right. At 0.3 V per side the same three points count 8
then 9 as well (tt 1.75: 11.3 mA, ss 1.2, ff 2.5 GHz; d/T 1.08–1.09, L held at 0.82–0.95 V); lower points
at 0.3 V were not run. The kit-cell 8/9 on our criteria counts to 1.92 / 1.19 / 3.00 GHz
(reports/swallow.md): the extracted tracking block is not faster than the kit's cells at any corner,
at 11.4 mA (13.7 mW) at tt 1.75 GHz against their 0.35 mW.

**What limits it: the wiring capacitance of a template whose NMOS fingers are at most 0.96 µm tall.**
The schematic was sized with +20 fF on every net. Extracted, 50 of the 55 input-rate nets exceed their
budget (the block's `parasitics.md`, copied to reports/parasitics_sq.md): wire + coupling is 122 and
153 fF on KW/KWB (they reach five window slices across ~180 µm), 68–71 fF on L/LB, 60–66 fF on SEL/SELB,
46–54 fF on X2/X2B, and 20–48 fF on nets that never leave their slice (CW_FM_nt 47.5, SL_nh 39.8,
FS_SLAVE_nh 31.7). A 24 µm device in 0.96 µm fingers is 13 µm long; the loop's ~700 µm of transistor (960 µm with the receiver, summed from params/swallow.yaml)
width makes six 36–52 µm slices (280 µm), and every net of a slice runs a Metal3 track across it with a Metal2
riser from each source/drain column. At tt 3 GHz the receiver delivers full-swing K and KW (probed in
the extracted netlist: K −0.03..1.23 V, 24 edges in 8 ns), L toggles at 3 GHz with 0.14..0.94 V, but
the full-speed ÷2 no longer divides (X2 0.65..1.23 V, 28 crossings in 8 ns instead of 12) and no FOUT
edge comes.

How much less wiring would do (schematic 8/9 with every net's extracted wire + coupling capacitance
as a capacitor to ground, scaled; `build/i20`-style scratch, not a make target; committed at 5d93dd9, not
re-measured since):

| scale of the extracted wiring | tt 3 GHz | ss 1.8 GHz | ff 3.1 GHz |
|---|---|---|---|
| 1.0 (0.4 V) | 8, 12 alternating: FAIL | 10: FAIL | pass |
| 0.7 (0.4 V) | pass | pass | - |
| 0.5 (0.4 V / 0.3 V) | pass / pass | pass / pass | pass / pass |
| 0.3 (0.4 V) | pass | - | - |

The lumped model is kinder than the extracted netlist (tt 2 GHz passes in it at 1.0, fails
extracted; ff 3.1 likewise): coupling between complementary nets that switch the other way, and wire
resistance, are not in it.

So the layout must carry well under 0.7 of today's wiring capacitance, net by net (about half, given
the model's optimism), to meet 3 / 1.8 / 3.1 GHz; the issue's budgets (≤ 15 fF on the swallow nets, ≤ 20 fF elsewhere, junctions included)
ask for less still. Within the template (kit rows' rails and NWell: the NMOS zone between the p-tie
under the VSS rail and the NWell edge at 1.75 µm is 0.96 µm) the loop cannot be shortened by that much:
the fingers fix the device lengths, the devices fix the slice widths. What was tried: the row order
(receivers between the window and the selective latch: SEL and one clock of each pair cross them),
a taller cap plate (six free tracks instead of three), select drivers in their own slice, a
stand-in receiver without its capacitor (same loop: tt 2 GHz counted, 3 GHz not). Ways on, for a
decision: (a) a macro template for the input-rate loop with NMOS zones several µm tall (rails and
NWell inside the macro no longer those of kit rows; its edges still are), so a 24 µm device is a
2–3 µm block and nets close over micrometres; (b) local Metal1/Metal2 wiring and shared diffusion in
the slice generator (each terminal column to a Metal3 track today), worth perhaps 20–30 % (an estimate, not measured); (c) a
schematic re-sized for the wiring a layout really gives (e.g. +50 fF per net and the measured
150 fF on the window clock).

Issue 28 took ways (a) and (c) for the input-rate pair: a CML template with 2.52 µm NMOS fingers and
standing rppd loads, and a selective latch and ÷2 re-sized for it; extracted, the ÷2 toggles to 11.25 GHz and
the pair swallows right to 8.25 GHz at tt, every net ≤ 10.61 fF (docs/cml_pair.md, reports/cml_pair.md).

## What this does not do yet

* The tracking slices have no LEF, Liberty, Verilog or datasheets and are not in make block or make
  package (the package would also have to keep its TopMetal1 off the receiver plates).
* Power: 12.7 mA at tt 4 GHz (15 mW) in the schematic, 11.8 mA at tt 2 GHz extracted: the window's six
  ratioed latches, the selective latch and the ÷2 draw static current, the receiver drives about 100 fF
  of clock gates per side. Halving the window latches broke tt 4 GHz (the select pulse grew to 2 T),
  and a smaller receiver front stage made no K at 0.3 V; both measured.
* ss stops at 2 GHz in the schematic: at 3 GHz the window's S2 is late.
