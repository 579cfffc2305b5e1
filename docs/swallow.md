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
  over 0.5 GHz to fmax (reports/swallow.md), against T/2 = 125 ps at 4 GHz.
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

Every grid point from 0.5 GHz counts exactly 8 then 9 (10 periods each, d in [T, 1.5T), L held):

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

Supply at tt 4 GHz (12.7 mA, by block, one supply source per top-level instance, MODE high): receiver
3.97 mA, window 3.35 (select flip-flop 1.47, S1 0.95, S2 0.94), selective latch 1.92, full-speed ÷2 1.52,
chain 1.91 (d2 0.61, d4 0.34, converters 0.92, gate 0.05). At 0.5 GHz the total is 7.5 mA: the ratioed
latches' static current. The kit-cell 8/9 spends 0.35 mW at its 1.92 GHz; this design is 2.1× as fast at
tt and 44× the power, receiver included.

Margin against more wiring (tt 4 GHz, 0.4 V, 15 fF more on one net pair): passes with L/LB, X2/X2B,
SEL/SELB, K/KB, KW/KWB, S1 or the select slave outputs loaded. Before the receiver's K stage and window
tap were re-sized, 15 fF more on L or X2 broke tt 4 GHz: after a swallow the first L-low came short
(the slowly falling SEL kept the hold switch half on when L fell) and the ÷2's slave, flipping a fully
settled X2, left a runt that the X2 converter did not pass (count 11). Layout (issue 20) must keep L, X2
and the select nets near 20 fF.

## The make-test subset and the select-delay case

`make test` counts the tracking design at `bench.quick_ghz` (tt 0.5 and 4 GHz, ss 0.5 and 2 GHz, ff
0.5 and 4 GHz, 0.4 V per side, +20 fF per net) and asserts both hold margins positive
(tests/test_swallow.py; rows `sch_wired_quick_*`). The negative case (`bench.select_delay_case`) puts an
ideal delay line (a bench element: voltage buffer, matched lossless line, voltage buffer) between
KW/KWB and the window's gates, so the select and the hold come later. Measured at tt 4 GHz: with 35 ps
the hold starts 55 ps after L's crossing (45 undelayed) and ends 45 ps before L's next crossing, and it
counts right; with 100 ps it starts 120–123 ps after the crossing, ends 22 ps after the next one, and
counts 8 and 10: the check fails. (80 ps already fails, with the release 1 ps before the next
crossing; 110 ps wraps past it.) The delayed gates leave KW's load, so the hold moves by less than the
delay.

Two damaged selective latches fail the same check at tt 2 GHz (tests/test_swallow.py): with its hold pair's
gates on VSS the count still reads 8 then 9 but L is not held (|L − LB| 0.0 V through the holds); with SEL
and SELB crossed at the latch no Fout period comes at all. A changed width in a copy of the parameter files
changes the digest that marks reports/swallow.json stale.

The count itself: Clk edges per Fout period are counted in windows shifted so their ends fall midway
between Clk edges (`psg.circuits.sim.clk_per_fout`, used by every bench). Without wiring at tt 0.5 GHz,
0.3 V the Fout edges landed within 3 ps of Clk edges, and raw windows made a divider whose every Fout
period was exactly 9 T read 8, 9, 10 (tests/test_circuits.py has both cases).

## What this does not do yet

* No layout: these cells have no slices, LEF, Liberty or datasheets yet (issue 20); the AC coupling
  needs the kit's MIM capacitor and rhigh drawn by the generator.
* Power: 12.7 mA at tt 4 GHz (15 mW): the window's six ratioed latches, the selective latch and the ÷2
  draw static current, the receiver drives about 100 fF of clock gates per side. Halving the window
  latches broke tt 4 GHz (the select pulse grew to 2 T), and a smaller receiver front stage made no K
  at 0.3 V; both measured.
* ss stops at 2 GHz: at 3 GHz the window's S2 is late.
