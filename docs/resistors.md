# Poly resistors (rppd) in the slice generator

A leaf schematic may hold the kit's `rppd` poly resistors beside its transistors; the slice generator
draws them, and every check a slice goes through sees them. The demonstration leaf is
`psg_fs_latch_r`: the tail-less full-speed latch (`psg_fs_latch`) with rppd loads in place of its
PMOS triode loads.

## Schematic (`psg/netlist.py`)
- `Res(name, model, a, b, bulk, w, l, m=1)`, model one of `rppd`, `rsil`, `rhigh` (only `rppd` is drawn).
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

## Drawing (`psg/draw.py: rppd`, `psg/slicegen.py`)
Drawn from the kit's rules (no kit cell, no PCell), body along x:

| layer | extent | rule |
|---|---|---|
| PolyRes (128/0) | the body, w × l | the LVS/Magic measurement marker |
| GatPoly | two heads, 0.43 each beyond the body | Rppd.c (contact exactly 0.20 from SalBlock, min and max) + Cnt.a + Cnt.d |
| SalBlock | over the body only, 0.20 beyond it in y | Sal.c; its x edges set l |
| pSD | heads + 0.18 all round | Rppd.b |
| EXTBlock | heads + 0.18 in x, body + 0.20 in y | Rppd.d, covers the SalBlock |
| Cont / Metal1 | one column of square contacts per head (1 at w 0.5, 2 at w 0.8), a Metal1 pad ≥ M1.d | Cnt.*, M1.c1, M1.d |

- Placement: `params/layout.yaml` like devices (a resistor in a row's `left` list with a `partners`
  mate is drawn as its mirror image; `middle` works too). A resistor sits in its row's PMOS zone,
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
- **Magic**: `X… QB VDD VDD rppd l=6u w=0.5u` (Magic's `rsubcircuit`, port order 1 2 bulk as the
  ngspice subcircuit). Magic keeps the resistor body as a node of its own that no terminal
  touches, with the body's capacitance to the well and to the wires over it, and writes those
  cards `$ **FLOATING` (they also broke the canonical renumbering: duplicate card names). The
  kit's model carries the body's capacitance to its bulk itself, and a node held only by capacitors
  is singular for ngspice, so `pex` drops the body nodes' capacitors (0.96 fF per 6 µm body, listed in
  `dropped_body_caps_fF`); any other floating node is an error. `pex.run` lists the poly resistors
  with w/l, and `build.check_cell` fails when they differ from the schematic's.

## psg_fs_latch_r (measured)
- Loads: rppd w 0.5, l 6.0 µm: 3.19 kΩ at tt/25 °C (ss/125 °C 3.55 kΩ, ff/−40 °C 2.86 kΩ), the same for
  the extracted card as for the schematic's. l 2 µm (1.16 kΩ) does **not** hold: with fs_latch's
  hold pair (half the track pair) the hold loop needs gm·R > 1. Schematic sweep of l at tt/ss:
  l ≤ 4 fails to hold at both, l 5 holds at tt only, l 6 holds at both (min |Q−QB| while holding
  0.60 / 0.20 V), l 8 0.75 / 0.51 V.
- Slice 21.60 × 7.56 µm (psg_fs_latch: 12.96 × 7.56): each load's slot is 8.20 µm (implants 7.22 ×
  0.90 µm); the loads sit in the upper row beside the hold pair, the lower row's PMOS zone is empty.
- Kit DRC 0 (tap | latch | tap), kit LVS match, bias-track and pair-symmetry decks clean, abutment
  arrays clean.
- Extracted (Magic RC), transparent/hold bench (psg/verify/function.py, clock_in levels, 400 ps
  segments): tt pass, 1.54 V differential swing pp, 207 µA, CK→Q 68 ps; ss pass, 1.18 V, 135 µA,
  min |Q−QB| while holding 0.235 V.
- Not in the library yet: `registry()` (views, Liberty, datasheets, block) does not list it;
  `registry(demo=True)` (psg.build, test_cells, test_qa, function) does.

## Open
- A resistor owns its x slot in its row, like a device: the loads cannot sit above the NMOS devices
  of the same row, so the slice is 8.6 µm wider than the PMOS-loaded one. Sharing x between a row's
  PMOS-zone resistors and its NMOS-zone devices (their Metal2 risers cross the resistor freely, only
  the risers must stay apart) would save most of it.
- The zone's 1.24 µm allows one straight strip: no bends, w ≤ 0.84 µm.
