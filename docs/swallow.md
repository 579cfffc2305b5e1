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
  over corners: hold start after L's crossing tt 33–49 ps, ss 56–64 ps, ff 17–24 ps over 0.5 GHz to
  fmax (table below), against T/2 = 125 ps at 4 GHz.
* **SEL straight out of one flip-flop.** S1 synchronises CTL, S2 is S1 one period later, and the select
  flip-flop's master computes S1 & !S2 (one whole period of slack for the decode); its slave drives SEL
  and SELB through one CMOS inverter each, so both select edges are driven, not pulled up by a PMOS
  load (the slow release of study D).
* **A head start for the slower racer.** The select path (slave plus inverter) is slower than the
  selective latch's response to K; the window is clocked by KW, one receiver inverter ahead of K (an
  inverter on the other side's second stage), which puts the hold start about a quarter to a third of
  a period after L's crossing at 4 GHz tt.
* **d a little over T.** SEL rises faster than it falls and SELB falls faster than it rises
  (`select_ff.drive_sel` / `drive_selb`), so the hold path stays enabled 12–18 ps longer than T at
  0.5 GHz and 0.07–0.14 T longer at 4 GHz.
* **Fast L edges at every frequency.** With the squared clock L switches in tens of picoseconds at
  0.5 GHz too: the window no longer loses its state on a slow crossing at −40 °C (study D's ff 0.5 GHz
  failure at 0.3 V) and the ÷2 does not race on slow L edges, so its hold pair can be 0.75 of the
  track pair (a hold as strong as the track made a fully swung X2 too slow to flip after a swallow).

The receiver is AC-coupled (kit `cap_cmim`, 11.5 × 11.5 µm, ~200 fF per side) with a self-biased first
inverter (kit `rhigh` 0.5 × 7.5 µm from output to gate): it does not depend on the incoming common
mode and counts the same at 0.3 and 0.4 V per side.

## Cells (schematic level; sizes in params/swallow.yaml)

| cell | what | levels (measured, tt 4 GHz) |
|---|---|---|
| `psg_clk_rx` | AC-coupled self-biased inverter chains CLK→K, CLKB→KB (4 stages), KW/KWB one stage earlier | K, KW rail to rail (CMOS) |
| `psg_sel_latch_k` | selective latch: PMOS triode loads, pass pair on K/KB over one switch on SELB, cross-coupled hold pair over one switch on SEL (2 levels) | L: see reports/swallow.md levels |
| `psg_fs_div2_k` | tail-less full-speed ÷2 on L, hold 0.75 of track | X2 |
| `psg_win_sync_ff` | S1, S2: two ratioed latches on KW | S1 |
| `psg_sel_ff` | master computing A & !B, ratioed slave, skewed CMOS drivers SEL/SELB | SEL, SELB rail to rail |
| chain | `psg_c2c_diff` ×4/×4/×2, `psg_bdiv2_d2x4`, `psg_bdiv2_d4x8`, `psg_ctrl_gate_x4`: the library's cells at integer multiples of params/leaves.yaml | |

Headroom: every latch here is tail-less with its clock or select switch to VSS (2 levels); like the
library's tail-less latches they switch in triode rather than saturate (`reports/headroom.md`); the
tail-biased chain stages are the library's and keep their stated headroom.

## Measured

See `reports/swallow.md` (every point, both designs, both wiring conditions, the kit-cell 8/9).

## The make-test subset and the select-delay case

`make test` counts the tracking design at `bench.quick_ghz` (tt 0.5 and 4 GHz, ss 0.5 and 2 GHz, ff
0.5 and 4 GHz, 0.4 V per side, +20 fF per net) and asserts both hold margins positive. The negative
case (`bench.select_delay_case`) puts an ideal delay line (a bench element: voltage buffer, matched
lossless line, voltage buffer) between KW/KWB and the window's gates, so the select and the hold come
later: with 35 ps the hold start moves from 52 to 62 ps after L's crossing and it still counts right;
with 80 ps it starts 108–111 ps after the crossing, the release comes after L's next crossing
(T/2 = 125 ps at tt 4 GHz) and the check fails. The delayed gates leave KW's load, so the hold start
moves by less than the delay.

## What this does not do yet

* No layout: these cells have no slices, LEF, Liberty or datasheets yet (issue 20).
* Power: the design is ratioed CML plus a CMOS receiver: about 12–13 mA at tt 4 GHz. The kit-cell 8/9
  (rail-to-rail clock, no receiver) is about 0.35 mW at its 1.94 GHz tt maximum.
