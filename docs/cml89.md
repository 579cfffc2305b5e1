# The all-CML 8/9 (work in progress: `params/dmp8_9_cml.yaml`)

The divide-by-8/9 rebuilt around the CML pair (the selective latch `psg_sel_latch_cml` of `params/cml_pair.yaml`),
every input-rate stage a slice of the CML template (`params/template_cml.yaml`): schematic
`psg/circuits/dmp_cml.py`, sizes `params/cml89.yaml` (typed, read once by `psg/circuits/cml89.py`), slices
`psg/cells/cml_*.py`, placements in `params/layout.yaml`. It is **not yet the default 8/9**:
`params/dmp8_9.yaml` is still the earlier NAND-window design, which the ORFS block and the shuttle package are
built on. What it misses is below, in "Not met".

    CLK/CLKB (sine) -> RX psg_cml_rx -> K/KB -> SL psg_sel_latch_cml -> L -> FS psg_cml_fs_div2 -> X2
      -> B2 psg_cml_bdiv2_b2 -> X4 -> B4 psg_cml_bdiv2_b4 -> F -> CF psg_c2c_diff -> FOUT
    CG psg_ctrl_gate: CTL = FOUT AND MODE          EG psg_cml_and2_en: EN = X4 AND CTL
    W1 psg_cml_dff: S1 = EN sampled on the fall of K
    W2 psg_cml_dff_skew: S2 = S1 one K period later (a slower flip-flop on purpose)
    SG psg_cml_and2 (the control gate): SEL = S1 AND NOT S2 -> the selective latch holds L for one K period

## Why this structure
The figures of this section are scratch schematic runs of the change committed at bf1c18e (2026-12-18), not
re-measured since.
- **Receiver with snap action.** The selective latch and the window latches race on K's edges: with the
  plain CML buffer a 0.5 GHz sine gave K edges of 250–440 ps (±0.2 V of K − KB), and the window's latches passed
  one input through two stages on one edge (the select lasted 0.1–0.5 T, no swallow, at tt/ss 0.5 GHz). A
  cross-coupled pair over a VBN-biased switch in the receiver brings that crossing to 60–115 ps (same bench).
- **The window samples a signal that is synchronous to K.** Sampling CTL (= FOUT AND MODE) directly, as the
  earlier design does, put CTL's edge on the sampling edge at some input frequencies (schematic, ss 1.8 GHz at
  0.3 V per side: counts 4, 7, 7, 8, 7 with MODE high). EN = X4 AND CTL changes a fixed delay (L, FS, B2, EG)
  after a K fall and is sampled on a later K fall, so it is sampled clear of its edge while that delay is
  under one input period; CTL itself changes more than a period before X4 rises while F is high.
- **One select pulse per Fout period, one period wide.** EN is high for two X2 periods, so S1 is too; SEL =
  S1 AND NOT S2 ends when the second stage takes S1 one period later. The second stage is slower (less tail
  current, longer load), so SEL lasts a little more than one period: d ≥ T at the latch select.
- **Current set by tails.** Every stage after the full-speed ÷2, the window and both gates are tailed on VBN
  (20 µA into the bias mirror); rhigh loads (2–3.6 kΩ) keep their swing with 0.2–0.5 mA.

## Measured (working tree of this change, parent a0b7399; committed at bf1c18e and 7cb0dc7)
Schematic study (scratch decks, not committed; kit models, 10 fF on every net and 20 fF on K/KB, sine at
0.55 V ± 0.4 V and ± 0.3 V, 10 Fout periods per mode, 20 µA into a diode for VBN). Grid 0.5–5 GHz (tt),
0.5–3 (ss), 0.5–6 (ff) with the sizes of `params/cml89.yaml` before the last `win_skew` change and the control
gate's BB switch 2 µm instead of 6:

| corner | 0.4 V per side | 0.3 V per side |
|---|---|---|
| tt | passes 0.75–3 GHz, fails 3.5 (d 0.95 T); 0.5 GHz aborted (ngspice: time step too small on VBN) | passes 0.5–3, fails 3.5 (d 0.82 T) |
| ss | passes 0.5–2.2, fails 2.5 (count 10) | passes 0.75–2.2, fails 2.5; 0.5 aborted |
| ff | passes 0.5–3.5, fails 4 (d 0.83 T), passes 4.5 | fails 0.5 (d 0.48 T), passes 1–3.5, fails 4 |

5.6 mA at tt 3 GHz. The failures at tt 3.5 and ff 4 are the band where EN's delay after the K fall comes
near one period (its sampling edge); ff 0.5 GHz at 0.3 V is the window race on slow K edges. The committed
control gate (BB 6 µm, a symmetric pair) was simulated at tt 3, tt 4, ss 1.8 (0.3 V), ss 2.2 and ff 4.5 (0.4
and 0.3 V): all passed, d 1.02–1.16 T.

Layout and extraction (`python -m psg.prescaler --params params/dmp8_9_cml.yaml --checks drc,lvs,qa,pex,caps`,
then `--checks pex,sim --freqs ...`, on the working tree):

| | result |
|---|---|
| block | 198.24 × 7.56 µm (1499 µm²), row CG EG W1 W2 SG SL RX FS B2 B4 CF BM |
| kit DRC / kit LVS / QA bias (VBN routed) / QA pair symmetry (10 slices) | 0 / match / clean / clean |
| extracted count, MODE low then high, 0.4 V per side (committed sizes) | 8 then 9 at tt 0.5, 1, 2; ss 1; ff 1, 2 GHz |
| d at the latch select (extracted) | 0.97–0.99 T at those points, 1.01 T at tt 2 GHz: the d criterion passes only there |
| extracted, fails | tt 3 GHz (counts 4–29; K swings ±0.29 V, X4 ±0.3–0.37 V), ss 1.8 GHz (no FOUT edge), ff 4.5 GHz (MODE low 8, MODE high 11–23) |
| supply, extracted | tt 2 GHz 4.97 mA; ss 1 GHz 3.92 mA; ff 2 GHz 6.04 mA |
| input-rate nets (wire + coupling) | K 54–56, KB 49, S1/S1B 38/40, L/LB 22–26/27–32, X2/X2B 23/25, S2/S2B 21–23 fF; 11 of 43 nets over budget; worst swallow net 38.06 fF, worst other 54.2 fF |

With the second window stage of the earlier sizes (tail 14 µm, rhigh l 0.8) the extracted block also counted
8 then 9 at tt 1.5 and ss 0.5 GHz, with d 0.95–0.98 T.

**How much wiring the design stands** (the extracted netlist of the committed sizes with every extracted
capacitor scaled, resistors and devices as extracted; scratch script, `prescaler.count_run`, 0.4 V per side):

| wire + coupling scaled by | tt 3 GHz | ss 1.8 GHz | ff 4.5 GHz | ss 1.5 GHz |
|---|---|---|---|---|
| 1 (as drawn) | fails | fails | fails | – |
| 0.5 | **8 then 9**, d 1.07 T, 4.93 mA | fails (MODE low miscounts) | **8 then 9**, d 1.41 T, 5.94 mA | fails |
| 0.25 | **8 then 9**, d 1.01 T, 4.97 mA | **8 then 9**, d 1.02 T, 3.90 mA | – | – |

So the circuit meets tt and ff with half of today's wiring and ss with a quarter of it: the layout, not the
schematic, is what is missing. Half the wiring means nets of about 10–28 fF instead of 21–56 fF.

**Two rows, a first try** (scratch script, not committed: each row assembled by `psg.assemble`, the rows
stacked on their shared VSS rail, each net between them joined by a Metal4 column; rows EG B4 W1 W2 CG CF BM
and B2 FS SL SG RX): 110.88 × 15.12 µm, and the wiring only about 25 % lower (K 42, KB 44, S1B 33, X2 28,
S1 26 fF; 11 of 43 nets still over budget). It was not signed off (kit DRC 9 errors at the new columns and
LU.a, kit LVS not matched: the two rows' VDD rails are not joined), so its counts (tt 0.5 GHz 8 then 9 with
d 1.02 T; tt 3 GHz no swallow; ff 4.5 GHz 8 then 12; ss 1.8 GHz no FOUT edge) only say that stacking the
same one-row routing is not enough: the nets need routing of their own between neighbouring slices, not
full-length tracks over the row.

## What no floorplan of these slices can give
Two measurements that take the block's wiring out altogether (`make test`, tests/test_cml89_block.py, on the
working tree of the commit that added them, c11a419; parent ebf12e4; `make test` re-measures them into rows
`cml89_slice_caps` and `cml89_nowire`):

- **The slices' own capacitance per block net** (`test_cml89_slice_caps_below_block`, row `cml89_slice_caps`):
  every input-rate slice Magic-extracted alone (C only), its ports' wire + coupling summed per block net. This
  is a part of each net's figure in the block, whatever the floorplan:

  | net | slices' own wire + coupling (fF) | of which | in the one-row block (fF) | budget (fF) |
  |---|---|---|---|---|
  | K | 24.59 | W1 9.41, W2 9.12, RX 4.36, SL 1.70 | 54.2 | 20 |
  | KB | 23.01 | W1 8.92, W2 8.13, RX 4.26, SL 1.70 | 48.19 | 20 |
  | LB | 14.68 | SL 7.26, FS 7.42 | 32.25 | 15 |
  | L | 14.64 | SL 7.34, FS 7.30 | 25.66 | 15 |
  | S1 | 13.60 | W1 10.44, W2 1.33, SG 1.83 | 35.86 | 15 |
  | S1B | 13.10 | W1 9.94, W2 1.33, SG 1.83 | 38.06 | 15 |
  | S2 | 11.51 | W2 9.82, SG 1.69 | 19.81 | 15 |
  | SEL | 6.76 | SG 4.72, SL 2.04 | 12.12 | 15 |

  K and KB are over their 20 fF inside the slices: each window flip-flop's clock inputs carry about 9 fF of
  its own wiring (the clock reaches the switches of both of its latches). L and LB leave 0.3 fF for the join
  of the selective latch and the full-speed ÷2 under the 15 fF swallow budget.
- **The 8/9 with no block wiring at all** (`test_cml89_count_slices_joined_without_wiring`, row `cml89_nowire`):
  every slice RC-extracted alone and the slices joined by ideal nets, counted on the block bench (sine 0.4 V
  per side):

  | point | MODE low | MODE high | d at the latch select | supply | verdict |
  |---|---|---|---|---|---|
  | tt 3 GHz | 8 | 9 | 0.98–0.99 T | 4.93 mA | fails (d < T) |
  | ss 1.8 GHz | no Fout edge from 6.7 to 35.6 ns, none counted | 10 | 0.92 / 1.05 T, alternating | 3.88 mA | fails |
  | ff 4.5 GHz | 8 | 9 | 1.51 T | 5.98 mA | fails (d ≥ 1.5 T) |

  (A scratch run of the same netlist at tt 0.5 GHz counted 8 then 9, d 1.03 T.) So with these slices and
  sizes the Accept points fail before any wire between the slices is drawn: tt and ff on the width of the
  select pulse, ss on the chain after the full-speed ÷2 and a double swallow. A compact floorplan alone does
  not reach the Accept; it needs the slices redrawn for less wiring of their own (or the window clocked from a
  net of its own, so that K loads only the receiver and the selective latch), the window's skew resized so
  that d stays in [T, 1.5T) from tt to ff, and more current at ss within the 6 mA at tt 3 GHz.

## Not met, and what limits it
- **K's capacitance.** K/KB run from the receiver to the selective latch and both window flip-flops, about
  90 µm of Metal5 track beside each other: 22 fF of the 56 fF is K–KB coupling. The receiver's 1 kΩ loads do
  not swing K at tt 3 GHz. The slices are one row long (the assembler places one row), so the loop
  SL → FS → B2 → EG → W1 → W2 → SG → SL always has one net across the group (X4 here, 120 µm).
- **The chain after the full-speed ÷2.** At tt 3 GHz MODE low already miscounts: X4 swings ±0.30–0.37 V (B2's
  2 kΩ rhigh loads drive X4's run across the row to the enable gate). A receiver with twice the current and
  half the load (rppd l 0.84, pairs 8 and 6 µm, tail 24 µm; scratch variant, not committed) brought K to
  ±0.47 V and still miscounted at tt 3 GHz (5.39 mA).
- **d slightly under T after extraction** (0.97–0.99 T): the window's first stage output S1 carries more wire
  than S2; the skew of the second stage covers it at tt 2 GHz only.
- **The ff corner and 0.3 V** in the schematic: EN's sampling margin closes at ff 4 GHz, and at ff 0.5 GHz with
  0.3 V the window still races.
- **Next step**: not a floorplan alone (see "What no floorplan of these slices can give"): slices with less
  wiring of their own on K, L and the window outputs, or the window on a clock net of its own; the window's
  skew resized for d at tt and ff; then a compact floorplan for the input-rate group (two or more rows of CML
  slices; the assembler places one row), the benchmark below, and `params/dmp8_9.yaml` switched.
- Not built yet: the benchmark (grid and bisection at 0.4 and 0.3 V, MODE at 16 phases, the kit-cell 8/9 beside
  it), views, and the switch of `params/dmp8_9.yaml`. Rows `cml89_*` in `params/targets.yaml` hold each figure.

## Checks added with it
- The bias-track deck (`qa/bias_track.lydrc`) takes a **routed** bias net: a slice of the CML template (no
  bias track, VBN a Metal3 pin) and the all-CML block (VBN routed like a signal) have VBN found by its label
  and checked for the rails, source/drain and gate-finger count (before, a CML slice's VBN was not checked
  at all). Planted: VBN joined to VSS by a riser (`tests/cases/faults/psg_cml_dlatch/`) fails on `rails`; a
  missing label is a violation, never a pass (`tests/test_cml89_block.py`).
- The assembler routes VBN like a signal in a row with CML slices, and tries every grid column along a pin for
  a stub where the 0.05 µm steps find none (two-row CML slices leave narrow gaps between their Metal4 bridges);
  a row without CML slices is assembled as before.
- `tests/test_cml89_block.py`: sign-off, parasitics and the extracted count at tt 0.5 / tt 3 / ss 1.8 / ff 4.5
  GHz, recorded for the `cml89_*` rows; `tests/test_cml89_cells.py`: every new slice signed off, abutment arrays,
  the control gate's LVS faults.
