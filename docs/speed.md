# Speed of the extracted 8/9 (issue 11): where it stands and what was tried

## Benchmark (make prescaler, reports/benchmark.md)

`make prescaler` now ends with the figures a prescaler user reads (psg/verify/speed.py, parameters
`circuit.bench.speed` in params/dmp8_9.yaml): the maximum input frequency of the Magic-RC-extracted
block per corner (grid from 0.5 GHz in steps of ×1.25, every grid point below the maximum counting
right, then bisection to 2 %), the supply current and power there, GHz per mW, the input sensitivity
curve at tt (minimum clock amplitude per side by bisection to 10 mV) with a PNG, and the count at
75 % of the stated amplitude at each corner's must-pass frequency. Every point is the full count
(exactly 8 then 9 over 10 Fout periods each, d in [T, 1.5T), L held).

Measured on the current cells (`make prescaler` on a clean clone of 1604059, 6 cores, 20 min;
reports/benchmark.md), and every figure of the table the same in the committed run of 8692e6b
(`make prescaler JOBS=3`, 2137 s, reports/benchmark.json; tests/test_quoted_figures.py compares the two). The block is the package branch's re-route (port clearance); the count reads
Clk edges per Fout period in windows midway between Clk edges (psg.circuits.sim.clk_per_fout):

| corner | max input | supply there | power | GHz/mW | issue-11 must-pass |
|---|---|---|---|---|---|
| tt | 1.335 GHz (1.354 fails) | 1.297 mA | 1.56 mW | 0.86 | ≥ 6 GHz |
| ss | 0.555 GHz (0.563 fails) | 0.718 mA | 0.78 mW | 0.72 | ≥ 4 GHz |
| ff | 1.788 GHz (1.812 fails) | 2.051 mA | 2.71 mW | 0.66 | ≥ 6 GHz |

On the layout of commit 2c1769c, before the package's re-route (`make prescaler` in a worktree, 8 shared cores, 105 min;
committed at cd0a644):
tt 1.373 GHz, ss 0.762 GHz (0.771 fails), ff 1.717 GHz. At 75 % amplitude ff 0.5 GHz now fails
(tt 0.75 and ss 0.5 GHz pass).

Before (clean clone of de9433f, 2 cores): tt 1.392 GHz, ss 0.762 GHz, ff none (0.5 GHz counted 6 in mode
low and 5 in mode high), tt 0.25 GHz counted 6–7. At tt the edge is a band, not a point: runs of the
same search on the same layout stopped at 1.259, 1.373 and 1.392 GHz.

**Low-frequency limit removed: the full-speed ÷2's hold pair.** At tt 0.25 GHz and ff 0.5 GHz the
full-speed ÷2 toggled by itself while L crossed slowly (both latches half transparent; X2 glitched at
L's edges, one glitch in two became a toggle). Its two latches are now `psg_fs_div2_latch`:
`fs_latch`'s devices with a hold pair as wide as the track pair (params/leaves.yaml `fs_div2.hold`,
2 µm instead of 1 µm), so a half-open latch keeps its state. Measured on the extracted block: tt 0.25
GHz counts 8/9, ff 0.5 GHz counts 8/9 and ff now runs to 1.717 GHz; tt and ss maxima unchanged within
the band. The cost: the ÷2 alone toggles to 6 GHz tt / 4 GHz ss at schematic level (was 8 / 6) and,
extracted, to 2 GHz tt / 1 GHz ss (was 2 / 2) on the datasheet's sine bench, and the slice is 21.60 µm
wide (19.68). The window keeps `fs_latch` (hold 1 µm): with the stronger hold in the window too, d at
ss 0.75 GHz grew from 1.47 T to 1.58 T (outside [T, 1.5T)), measured.

Input sensitivity at tt: 281 / 299 / 323 / 358 mV per side at 0.5 / 0.75 / 1 / 1.25 GHz against the
stated 400 mV (the run on 2c1769c's layout, cd0a644; the committed reports/benchmark.md of 8692e6b gives
the curve on today's layout, and README.md quotes its ends). At 75 % amplitude (300 mV) tt 0.75 GHz and ss 0.5 GHz count right (tt 0.75 GHz failed
before).

## The extraction over-counted capacitance

Magic's RC netlists carried every coupling capacitor twice (docs/circuits.md, "After layout and
extraction"; `psg/verify/pex.py: substrate_from`). With the correction the extracted block counted to
1.26 GHz at tt instead of 0.75–1 GHz (the layout of 7dd7542, when the correction came; not re-measured since:
today's figures are the table above). reports/parasitics.md gives the per-net figures (at 7dd7542: CLK 41 fF,
the select nets 29–34 fF, L/LB 22–23 fF; the committed report is of a later run, bf1c18e's `make prescaler`), mostly coupling to neighbouring Metal3 tracks inside the
slices and the block's Metal5 tracks.

## What was tried at schematic level (scratch decks, not in the repository)

The figures of this section and the next two were measured once with scratch decks in the sessions committed
at 7dd7542, fb01330 and 2c1769c (2026-12-16); they are not re-measured since and no test re-measures them.

A quick exploration of the issue's architecture, all devices `sg13_lv_*`, rppd loads, 20 fF added on
every latch output, ideal sine clock 0.6 ± 0.25 V, to find what limits it before any layout:

* Full-speed ÷2 clocked by a selective latch in track mode (rppd w 0.5 l 2, CK 12 µm):
  tailed (400 µA tail, pairs 8 µm, load l 2.6 µm): 6 GHz tt / 4 GHz ss; tail-less, its clock
  switches (4 µm) driven straight by L: 8 GHz tt / 6 GHz ss, 2.3 mA with the selective latch. The
  tail-less ÷2 needs L near full swing: the selective latch's bandwidth sets it.
* The chain after it coupled CML to CML (no converters; tailed biased ÷2 at 400 and 200 µA, loads for
  0.45 V swing) counted 8 up to 6 GHz tt and 5 GHz ss in mode low.
* The swallow was the limit. A selective latch whose select compares the window outputs single-ended
  against a reference (hold while ONB and OFF are both below VREF) swallowed at tt 3–4 GHz, not at
  ss: the tail-less window latches' outputs carry 0.07–0.17 V of common-mode ripple at the clock rate,
  so the hold width d moved from 0.3 T to 1.9 T with the reference. A differential select made by a
  reference-compare AND gate (and retimed by one latch) did not switch with 0.4 V window swing. The
  next design step is a differential select from full-swing window latches (or a CML AND with
  level-shifted inputs) and a hold pair strong enough to regenerate a mid-level capture within one
  period.
* PMOS-loaded tail-less ÷2 (today's cells) with 25 fF per node, sine clock 0.55 ± 0.4 V: 3 GHz tt at
  today's sizes (0.25 mA), 5 GHz at 2× (0.5 mA), 8 GHz at 4× (1 mA).

Power at these currents (3–5 mA) is above the 3 mW goal; the targets stay in params/targets.yaml.

## Level plan for real CML at 1.2 V (schematic exploration, session of 2026-12-16, fifth stop)

Scratch ngspice decks (kit models, rppd loads, +20 fF on every latch node, 5 fF on FOUT; not in the
repository; sizes below so they can be rebuilt with `psg/circuits`). What was measured:

* **Tail-less ÷2, rppd loads to VDD** (pairs 8 µm, hold 6 µm, clock switches 12 µm, all L 0.13; loads
  1 kΩ), ideal sine clock ± 0.25 V: tt (CM 0.60 V) 8 GHz, 10 fails, 1.3 mA for both latches; ss at CM
  0.60 V 4 GHz, at CM 0.68 V 6 GHz; ff (CM 0.60 V) 12 GHz. The clock common mode must rise at ss to keep
  the current: that is the replica bias's job. Loads of 600 Ω do not regenerate (gm·R < 1; fails at
  2 GHz tt and ss).
* **Loads hung from a common-mode resistor** (VT = VDD − Rc·I, to lower every CML high level to
  0.85–1.0 V): the tail-less ÷2 fell to 4 GHz tt (its total current, and so VT, moves with the clock),
  and a tail-biased latch clocked at those levels puts its tail in triode (tail drain 0.13–0.20 V at
  tt). Conclusion: every CML high level stays at VDD.
* **Tail-biased ÷2 at 1.2 V (tail NMOS L 0.5 on VBN, clock pair over it, track and hold pairs on top,
  rppd loads to VDD)**: with the clock at the previous stage's levels (high VDD, low VDD − 0.37 V) the
  operating point has the tail drain at 0.38 V at tt and 0.25 V at ss (saturated), the clock pair in
  triode (a switch) and the pairs saturated; the swing is set by tail current × load (≈ 0.35–0.4 V).
  Sizes that worked with 20 fF per node:
  * 80 µA per latch (4× a 20 µA reference into 1 µm/0.5 µm), pairs 3 µm, hold 3 µm, clock 3 µm, loads
    5 kΩ: toggles 0.25–2 GHz at tt and ss (square clock 1.2/0.83 V, ss 1.08/0.70 V). With the hold
    pair at 1.5 µm it loses its state at 0.5 GHz (hold gain < 1 with its source near 0.66 V).
  * 160 µA per latch (8×), pairs, hold and clock 6 µm, loads 2.5 kΩ, clocked by a tail-less ÷2's
    full-swing outputs (1.2/0.3 V): toggles 0.25–4 GHz at tt, ss and ff (5 GHz fails).
* **Chain coupled CML to CML** (selective latch → tail-less ÷2 with rppd loads → the two tail-biased
  ÷2 above → one CML-to-CMOS converter at F): mode low counts 8 up to 6 GHz at tt and at ss. This is
  the level plan: tail-less stages swing VDD → ~0.3 V (their switches sit on VSS), tail-biased stages
  swing ~0.37 V below VDD and take the previous stage's outputs straight on their clock pair; no
  converter inside the chain.
* **Still unsolved: the swallow and the low-frequency end.** With rppd-loaded window latches and the
  NAND-pair select the count in mode high stayed 8 from 4 GHz at tt and 2 GHz at ss (the CMOS NAND
  pair's select edges took 150–200 ps with the 8–16 µm select switches as load); driving the selective
  latch's switches straight from full-swing window slaves (no NAND pair) did not swallow either. At
  0.5–2 GHz (tt 0.5 GHz, ff up to 2 GHz) the chain counts 2–4 in mode low: the tail-less ÷2 toggles by
  itself while a slow L edge crosses (the same minimum-slew limit as the extracted block at 0.25 GHz
  tt and ff 0.5 GHz), so the input-rate loop needs sharper L edges (a limiting input stage or more
  selective-latch gain) before the chain can be judged down to 0.5 GHz.
* Power of these trials: 4.2–5 mA at tt, above the 3 mW goal.

* **The real-CML biased chain behind today's input loop (schematic, project netlists, 5 fF loads,
  this session):** the 8/9 with `C2`/`C3` removed and `psg_bdiv2_d2`/`d4` made of rppd-loaded
  tail-biased latches clocked straight by X2/X3 (`psg/circuits/dmp.py` chain, not committed):
  * with d2 at 160 µA per latch (pairs, hold, clock 6 µm, 2.5 kΩ) behind today's PMOS-loaded
    full-speed ÷2 (~100 µA per latch): fails at 1 GHz ss and ff (mode low counts 2–5): a biased stage
    stronger and faster than the stage clocking it toggles by itself on its slower clock edges;
  * with d2 and d4 both at 84 µA (3 µm devices, 5 kΩ): 8 and 9 at tt 1–3 GHz, ss 0.5–2 GHz, ff 2–3
    GHz; tt 0.5 GHz failed on the full-speed ÷2's own glitches (below), which the old converter C2 did
    not pass on;
  * with d4 lowered to 48 µA (2 µm devices, 7.4 kΩ) it failed again (tt 4, ss 2–3, ff 1 GHz).
  * with d2 = d4 = 84 µA and the full-speed ÷2's stronger hold pair (below): tt 1–2 and ss 1 GHz pass,
    ss 0.5, ff 1 and tt 3 GHz fail.
  So each stage of the chain must be weaker (slower self-oscillation) than the one that clocks it, and
  the chain can only be re-sized together with the input-rate stages. The separate demonstration
  leaf `psg_bdiv2_r` (docs/resistors.md) is the layout of such a stage.

The resistor loads themselves are now in the generator (`docs/resistors.md`): kit DRC, kit LVS (w and
l compared), the pair-symmetry deck and Magic extraction all handle rppd.
