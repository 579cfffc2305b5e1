# Poly resistors (rppd) in the slice generator

A leaf schematic may hold the kit's `rppd` poly resistors beside its transistors; the slice generator
draws them, and every check a slice goes through sees them. Two demonstration leaves:
`psg_fs_latch_r`, the tail-less full-speed latch (`psg_fs_latch`) with rppd loads in place of its
PMOS triode loads, and `psg_bdiv2_r`, a tail-biased CML ÷2 with rppd loads; in both the loads sit
over the NMOS devices of their row (overlay, below).

## Schematic (`psg/netlist.py`)
- `Res(name, model, a, b, bulk, w, l, m=1)`, model one of `rppd`, `rsil`, `rhigh` (`rppd` and `rhigh` are drawn).
  The kit's poly resistors are three-terminal: `bulk` is the well or substrate under the body.
  `Circuit.resistors` holds them beside `Circuit.devices` (transistors); `netlist.split()` sorts a mixed
  list, `slicegen.flatten()` carries both through subcircuit instances.
- CDL (kit KLayout LVS): `RLP Q VDD VDD rppd w=0.5u l=6u m=1`, the three-terminal poly form the kit's
  reader accepts (`R n1 n2 sub model params`; it ignores a value, compares `w`, `l`, `ps`, `b`, `m`).
- SPICE (ngspice): `XRLP Q VDD VDD rppd w=0.5u l=6u m=1`, the kit's subcircuit `rppd 1 2 bn`
  (`cornerRES.lib`, `res_typ`/`res_wcs`/`res_bcs`; the extracted benches `bench/x_head.sp.j2` load it).
- `devices.cml_core(..., load="pmos" | "rppd")`; `fs_div2.latch_r(p)` takes pair, hold and clock
  switches from `fs_latch` and only its load from `params/leaves.yaml: fs_latch_r.load`
  (`model`, `w`, `l`, checked by `validate_leaves`).

## Drawing (`psg/draw.py: poly_res`, `psg/slicegen.py`)
Drawn from the kit's rules (no kit cell, no PCell), body along x:

| layer | extent | rule |
|---|---|---|
| PolyRes (128/0) | the body, w × l | the LVS/Magic measurement marker |
| GatPoly | two heads, 0.43 each beyond the body | Rppd.c (contact exactly 0.20 from SalBlock, min and max) + Cnt.a + Cnt.d |
| SalBlock | over the body only, 0.20 beyond it in y | Sal.c; its x edges set l |
| pSD | heads + 0.18 all round | Rppd.b |
| nSD (rhigh only) | identical to the pSD | Rhi.b (an rhigh reads Rhi.a–f where an rppd reads Rppd.a–e: below) |
| EXTBlock | heads + 0.18 in x, body + 0.20 in y | Rppd.d, covers the SalBlock |
| Cont / Metal1 | one column of square contacts per head (1 at w 0.5, 2 at w 0.8), a Metal1 pad ≥ M1.d | Cnt.*, M1.c1, M1.d |

- Placement: `params/layout.yaml` like devices (a resistor in a row's `left` list with a `partners`
  mate is drawn as its mirror image; `middle` works too), in a slot of its own; or, in a row without
  PMOS, in the row's `resistors` list, overlaid on the NMOS devices (next section). A resistor sits in its row's PMOS zone,
  centred (y 2.68 in the lower row), inside the NWell band: its bulk is the well, so the schematic's
  bulk must be VDD (checked). Implant height w + 0.40 must fit the zone's 1.24 µm: w ≤ 0.84 µm.
- Slot: implants (l + 1.22) plus `res_margin()` = EXTB.c + pSD.c = 0.49 on each side, since a PMOS
  in the neighbouring slot has its pSD 0.18 past its slot edge (EXTB.c: EXTBlock to pSD ≥ 0.31).
  `_close_implant_gaps` leaves a resistor's pSD (inside its EXTBlock) alone.
- Terminals: B at the slot's outer end, A at the inner one. A terminal on VDD goes straight up to
  the VDD rail in Metal1; any other gets the device terminals' Via1/Metal2 riser to a Metal3 track.
  A terminal on VSS, a bulk other than VDD, m ≠ 1, off-grid or sub-Rppd.a/e sizes are refused
  (`ParamError`).
- A poly resistor in the NWell band is kit-DRC clean (no template change needed).

## Overlay: resistors share x with the NMOS devices of their row
A CML slice has NMOS devices below and resistor loads above, no PMOS. A row key
`resistors: {left: [...], middle: [...]}` in `params/layout.yaml` gives the row's resistors their own x
sequence in its PMOS zone, independent of the NMOS slots in its NMOS zone (same rules: `left` from the
outer edge toward the centre, partners drawn as exact x-mirrors about the slice centre, `middle`
centred in order). The row's half width is max(NMOS slots, resistor slots) instead of their sum.

    psg_fs_latch_r:
      partners: {LP: LN, TP: TN, HP: HN, CK: CKB}
      rows:
        - {left: [TP, CK], resistors: {left: [LP]}}
        - left: [HP]

- Only rows without PMOS: a row with `resistors` whose `left`/`middle` hold a PMOS or a resistor is
  refused (`ParamError`); a row mixing PMOS devices and resistors keeps sequential slots (resistors in
  `left`/`middle`), as before. An empty `resistors` key changes nothing.
- Slot: implants (l + 1.22) plus `res_margin_overlay()` = max(EXTB.b, EXTB.c, pSD.b)/2 = 0.155 on each
  side: the neighbour in the zone is another resistor (EXTBlock/pSD spacing 0.31 between the two),
  or the end channel (≥ 0.6 to the cell edge, so a PMOS pSD of an abutted slice stays ≥ 0.72 away).
- Risers: every NMOS terminal off the rails has a Via1 + Metal2 riser to its Metal3 track, and those
  climb past the resistor (Metal2 over the body is fine). The generator draws the row's devices in
  a dry run, then places each resistor (from the centre outward) at the first position, moving it
  outward in grid steps (at most `MAX_RES_SHIFT`, 4 µm), where each head column with a riser (a
  terminal off the rails) keeps Mn.a + Mn.b = 0.41 µm (centre to centre, from `psg.tech`) from every
  NMOS riser column of the row, and each head's Metal1 pad keeps M1.b from any NMOS gate strap to
  VDD. At each position it tries B outer / A inner first, then the terminals swapped (`flip`); the
  mate is the mirror image. A `middle` resistor cannot move: a clash is refused with the columns
  named. The drawn columns are checked again after drawing.
- Vertical stack: the VDD terminal's Metal1 goes up to the VDD rail, away from the NMOS; the
  generator refuses a pad closer than M1.b to the NMOS Metal1 below (gate bars and their Via1
  landings) or a SalBlock closer than Sal.d to the NMOS GatPoly. The tightest case (w 0.8 loads over
  0.96 µm NMOS fingers) is kit-DRC clean (tests/test_rppd.py, with the maximal deck's Rppd/Sal/EXTB
  rules).
- Routing: a net crossing the axis in two rows gets crossover columns 0.96 µm further out per
  crossover; a crossover track piece now reaches a terminal that sits nearer the axis than its
  column (before, its Via2 landing was cut off: kit DRC M3.d and an open on LVS), and a terminal
  off its Metal3 piece is refused. Every library slice's GDS is unchanged (XOR, 0 differences).
- Measured on `psg_fs_latch_r` drawn without the fit: a Q head riser 0.2 µm from a clock gate's riser,
  its Metal2 run down to its track ending 0.13 µm above the gate's: kit DRC M2.b (a test keeps it).

### rhigh (issue 20: the clock receiver's feedback resistor)
The same drawing, one function for both models (`draw.poly_res(cell, x0, yc, w, l, model)`, `rppd()` is
`poly_res(..., "rppd")`; `draw.POLY_RES_RULES` names each model's rules): an rhigh is the rppd stack
plus **nSD drawn identical to the pSD** over the whole resistor. Why: the kit LVS recognises rhigh as
PolyRes & EXTBlock & pSD & **nSD** & SalBlock and rppd as the same **without** nSD
(`rule_decks/res_derivations.lvs`); Magic's `xres` is POLYRES & EXTBLOCK & SBLK & PSD & NSD
(`ihp-sg13g2-cifin.tech`), `rsubcircuit rhigh`. The kit DRC checks it under its own rule names, read
through `tech.rule` (keys `Rhi_a` .. `Rhi_f`, reported `Rhi.a` ..): Rhi.a GatPoly width 0.5 (the body w),
Rhi.b pSD and nSD identical, Rhi.c pSD/nSD enclosure of the GatPoly 0.18, Rhi.d SalBlock to head
contact 0.20 min and max, Rhi.e EXTBlock enclosure 0.18, Rhi.f SalBlock length 0.5 (the body l). The
values equal Rppd.a–e today, so head, implant and slot sizes are the same; the refusals name the
model's rules (`below Rhi.a/Rhi.f`). nSD is drawn only there (the kit allows drawn nSD only inside an
rhigh). The generator places an rhigh like an rppd (its own slot, or overlaid), bulk VDD (the NWell).
`psg_clk_rx_half`'s F (w 0.5, l 7.5: 20.4 kΩ at 1360 Ω/sq) is kit-DRC clean (all Rhi.* 0), kit LVS
extracts it as `rhigh` w 0.5 l 7.5 between g and o1 with its sub on VDD, a schematic with l 8.0 fails
LVS, and Magic writes `X.. g o1 VDD rhigh l=7.5u w=0.5u` (its body node's capacitors dropped like an
rppd's, 1.23 fF). `tests/test_clock_rx.py`.

## Checks
- **Kit DRC**: the Rppd, Sal and EXTB rules live only in the kit's *maximal* deck
  (`sg13g2_maximal.drc`, run by `run_drc.py` unless `--disable_extra_rules`), not in the main FEOL
  tables. `tests/test_rppd.py` shrinks one resistor's pSD by 0.05 µm: the deck names Rppd.b.
- **Kit LVS**: the deck extracts `rppd` with terminals `rppd_1`, `rppd_2`, `rppd_sub` (sub = the
  NWell, VDD) and parameters w, l, ps, b, m; the slice matches its schematic, and the same layout
  against a schematic with one load's l + 0.2 µm or w + 0.1 µm fails.
- **Pair symmetry deck**: pairs `by: res` (leaf.py writes them for resistor partners): a half's
  resistors are the PolyRes bodies whose GatPoly heads are on its net, with both heads; the window
  compare now also covers PolyRes, SalBlock, EXTBlock and pSD (every existing slice still passes).
  A half drawn 0.2 µm longer than its mate is flagged (PolyRes, SalBlock, ...).
- **Magic**: `X… QB VDD VDD rppd l=6u w=0.5u` (`rhigh` alike; Magic's `rsubcircuit`, port order 1 2 bulk as the
  ngspice subcircuit). Magic keeps the resistor body as a node of its own that no terminal
  touches, with the body's capacitance to the well and to the wires over it, and writes those
  cards `$ **FLOATING` (they also broke the canonical renumbering: duplicate card names). The
  kit's model carries the body's capacitance to its bulk itself, and a node held only by capacitors
  is singular for ngspice, so `pex` drops the body nodes' capacitors (0.96 fF per 6 µm body, listed in
  `dropped_body_caps_fF`); any other floating node is an error. `pex.run` lists the poly resistors
  with w/l, and `build.check_cell` fails when they differ from the schematic's.

## psg_fs_latch_r (measured)
Measured at dcd0687 and, after the overlay, 803e1e2 (2026-12-16; `python -m psg.build cells --cells psg_fs_latch_r`,
`psg.verify.function` on its extracted netlist); not re-measured since except what tests/test_rppd.py asserts.
- Loads: rppd w 0.5, l 6.0 µm: 3.19 kΩ at tt/25 °C (ss/125 °C 3.55 kΩ, ff/−40 °C 2.86 kΩ), the same for
  the extracted card as for the schematic's. l 2 µm (1.16 kΩ) does **not** hold: with fs_latch's
  hold pair (half the track pair) the hold loop needs gm·R > 1. Schematic sweep of l at tt/ss:
  l ≤ 4 fails to hold at both, l 5 holds at tt only, l 6 holds at both (min |Q−QB| while holding
  0.60 / 0.20 V), l 8 0.75 / 0.51 V.
- Slice **16.32 × 7.56 µm** (was 21.60 with the loads in slots of their own in the upper row beside the
  hold pair; psg_fs_latch: 12.96): the loads (implants 7.22 × 0.90, slot 7.53 with the overlay margin)
  sit in the lower row's PMOS zone over the track and clock pairs (TP, CK: 5.82 µm a half), the upper
  row holds the hold pair. Their natural place put each Q/QB head 0.2 µm from a clock gate's riser;
  the generator swapped their terminals (VDD head inner, Q/QB head outer) rather than move them 0.21
  µm outward, which would have cost a site (16.80).
- Kit DRC 0 (tap | latch | tap), kit LVS match (a load's l or w changed fails), bias-track and
  pair-symmetry decks clean (a half 0.2 µm longer flagged), abutment arrays clean.
- Magic extracts both loads as `rppd w=0.5u l=6u`. Transparent/hold bench on the RC-extracted
  netlist (psg/verify/function.py, clock_in levels, 400 ps segments): tt pass, 1.50 V differential
  swing pp, 207 µA, CK→Q 80 ps; ss pass, 1.14 V, 135 µA, min |Q−QB| while holding 0.26 V (before
  overlay: 1.54 V, 68 ps; 1.18 V, 0.235 V: the Q/QB tracks now run to the outer heads).
- Not in the library yet: `registry()` (views, Liberty, datasheets, block) does not list it;
  `registry(demo=True)` (psg.build, test_cells, test_qa, function) does.

## psg_bdiv2_r (measured)
Measured at 803e1e2 (2026-12-16), the same commands; not re-measured since except what tests/test_rppd.py asserts.
Tail-biased CML ÷2 with rppd loads, the overlay's stress case (`psg/circuits/biased_div2.py`
`latch_r`/`circuit_r`, wired like the biased ÷2: master D = slave QB, master transparent on CK,
slave on CKB; `params/leaves.yaml: biased_r`): per latch a track pair, a hold pair and a clock pair
(w 5.76, l 0.13, ng 6 each), a tail on VBN (w 9.6, l 0.5, ng 10) and two loads rppd w 0.5, l 4. Master
in the lower row, slave in the upper; each latch's loads overlaid on its own row
(`{left: [HP, TP, CK], middle: [TAIL], resistors: {left: [LP]}}`).
- Sizes: asked for w 6 (ng 6) and tail w 10 (ng 10), i.e. 1.0 µm fingers; the NMOS zone holds
  0.96 µm (`params/template.yaml`), so the generator refuses them. The next on-grid finger counts at
  the same W (8; 16 for the tail) make the slice 46.56 µm, past the 37.92 µm longest tapless run
  (LU.b). So the fingers are the zone height at the asked ng and l: W 5.76 and 9.6 (4 % less).
- Slice **35.04 × 7.56 µm**; with the loads in slots of their own (sequential) 47.52, past the
  longest tapless run. No load needed moving (their heads clear every NMOS riser in place).
- Kit DRC 0 (tap | ÷2 | tap), kit LVS match, bias-track (20 VBN gate fingers) and pair-symmetry decks
  clean, abutment arrays clean.
- Magic extracts the four loads as `rppd w=0.5u l=4u`. Toggle bench (psg/verify/function.py
  `div2_run`, the existing ÷2 bench) on the RC-extracted netlist, clock pins CK/CKB driven at CML
  levels (the `clock_in` sine, 0.55 ± 0.4 V, no converter), 20 µA into the bench's bias diode:
  divides at 0.5, 1 and 2 GHz at tt and ss, not at 4 GHz; at the 1 GHz check 0.69 V (tt) / 0.60 V (ss)
  differential swing pp, 279 / 240 µA. With the hold gates of both latches cut it does not divide.
  The swing is below the 1.0 V that tests/test_function.py asks of the library ÷2s (about 0.14 mA
  a latch into ≈ 2.2 kΩ loads), so the cell is checked in tests/test_rppd.py, not in that list.

## Open
- Overlay keeps a conservative riser rule: a head column keeps 0.41 µm from every NMOS riser column
  of its row whether or not their Metal2 runs overlap in y (the track assignment comes after
  placement).
- The swapped terminal order of psg_fs_latch_r's loads saves a site but lengthens the Q/QB tracks
  (CK→Q 68 → 80 ps extracted, tt); a placement rule that weighs track length is not there.
- The zone's 1.24 µm allows one straight strip: no bends, w ≤ 0.84 µm.
