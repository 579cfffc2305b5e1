# The slice template

Every slice is drawn on one template, fixed in numbers in `params/template.yaml` and checked
against the kit's own files when loaded (`psg/template.py`). Units are µm.

```
 y
7.56 ─┬══════════════════════ VSS rail, Metal1, 0.44 wide (shared with the row above) ═══════┬─
      │  NMOS zone (upper row, mirror image of the lower)           6.12 .. 7.08          │
5.81 ─┼ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ NWell top (MX row edge) ┼─
      │  PMOS zone (upper row): PMOS, or rppd over the row's NMOS   4.26 .. 5.50          │
3.78 ─┼══════════════════════ VDD rail, Metal1, 0.44 wide ═════════════════════════════════┼─
      │  PMOS zone (lower row): PMOS, or rppd over the row's NMOS   2.06 .. 3.30          │
1.75 ─┼ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ NWell bottom (R0 edge) ┼─
      │  NMOS zone (lower row)                                      0.48 .. 1.44          │
0.96  │≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡≡ bias track VBN, Metal3, 0.26 wide, edge to edge ≡≡≡≡≡≡≡≡≡≡≡≡≡│
0.00 ─┴══════════════════════ VSS rail, Metal1, 0.44 wide ═════════════════════════════════┴─
      x = 0                                                       x = n × 0.48
```

| number | value | why |
|---|---|---|
| site | CoreSite, 0.48 × 3.78 | read from the kit's `sg13g2_stdcell.lef`, not retyped; slices land on the same placement grid as kit cells, so OpenROAD places them in kit rows |
| `height` | 7.56 = 2 × 3.78 | two kit rows, lower R0 and upper MX: VSS–VDD–VSS rails where kit rows have them. A CML stage needs NMOS pairs for both halves; two rows give two NMOS zones (left/right halves stay mirror images) and one shared PMOS/NWell band. Loading checks it is a whole number of rows |
| `width_pitch` | 0.48 | one site; loading checks it is a multiple of the kit site width, and every slice width is checked against it |
| rails | Metal1, 0.44 wide, centred on y = 0, 3.78, 7.56 | the kit's own rail width and position (kit cells: VSS −0.22..0.22, VDD 3.56..4.00), so rails join kit cells and our slices by abutment and OpenROAD's power straps line up |
| `nwell` | y 1.75 .. 5.81, 0.24 beyond both edges | the union of a kit R0 cell's NWell (1.75..4.17) and its MX mirror (3.39..5.81); same edges and overhang as kit cells so wells merge with either neighbour |
| NMOS zone | y 0.48 .. 1.44 | top: NW.d (0.31, N+ Activ to NWell) below the NWell at 1.75; bottom: pSD.j (0.30) from the p-tie pSD that reaches 0.18 across any VSS rail (`params/template.yaml`). Holds fingers up to 0.96 µm (the generator refuses wider ones: raise ng) |
| PMOS zone | y 2.06 .. 3.30 | bottom: NW.c (0.31, NWell enclosure of P+ Activ) above 1.75; top: clear of the n-tie under the VDD rail. Also where rppd poly resistors sit (`docs/resistors.md`): in slots of their own beside PMOS devices, or, in a row without PMOS, overlaid on the row's NMOS devices (`params/layout.yaml` row key `resistors`); such a row is as wide as the longer of its two sequences, not their sum |
| `edge_keepout` | 0.12 | Activ/GatPoly/pSD inside this from the left/right boundary: two abutted slices then keep Act.b (0.21) |
| bias track | Metal3, 0.26 wide, y = 0.96, pitch 0.48, net VBN | horizontal like the platform's Metal3 routing direction and on its 0.48 track grid (ORFS `make_tracks Metal3 -y_pitch 0.48`); Metal3 is above the cells' own Metal1/Metal2 wiring so it crosses every slice edge to edge and connects by abutment; 0.26 + Mn.b (0.21) ≤ pitch 0.48, so further tracks (reserved) fit at y + k·0.48; over the lower NMOS zone, next to the tails it feeds |
| tap policy | tap slices, and tied slices | `psg_tap` carries ties (p-ties under both VSS rails, n-tie under VDD); the library's slices are tapless, so CML slices stay dense and ties go where the policy says. A slice whose placement says `ties: true` (issue 20) draws the same strips along its own rails, edge to edge, and is not tapless: the tracking swallow path's slices (24 µm pass pair and select switches, 12 µm ÷2 pairs) are 35–112 µm wide, longer than the longest tapless run, so they could not sit between two tap slices at all. The strips lie under the rails, where the zones were already kept clear of the tap's strips (NMOS zone from 0.48, PMOS zone to 3.30), so the template's other numbers are unchanged; they cost no width. |
| longest tapless run | 2 × (LU.b − 1.0) = 37.92 (79 sites) | LU.b (20 µm, read from the kit's rule file) bounds the distance from any N+ Activ to a p-tie; with ties on both sides the middle is the worst point; 1.0 µm margin per side covers the tie Activ's inset and the octagonal sizing in the kit deck. `psg.build.with_taps` inserts taps by this rule; `tests/test_cells.py::test_tapless_run_limit` shows a minimum NMOS island centred in a 37.92 µm run is LU.b clean and in a 42.72 µm run is not |
| tie strips | Activ 0.30 tall under the rail and pSD, both edge to edge; one contact centred in each site | 0.30 = Cnt.a + 2·Cnt.c; edge to edge so abutted taps merge rather than violate pSD.b (0.31). The kit's cells tie every rail the same way (Activ edge to edge, a contact at 0.16 + k·0.48): a kit cell beside a tap or in the row above/below then puts its rail contacts on exactly ours. Drawn 0.12 in from the edges and with centred contacts (before), the routed block had Act.b next to a kit cell and CntB.a1/CntB.b where kit contacts half-overlapped ours (measured in the ORFS block, `make block`) |

## Placement in a row (`params/layout.yaml`, drawn by `psg/slicegen.py`)
Per leaf: `partners` (left device → its mirror image) and `rows` (0 lower, 1 upper), each row a map:
- `left`: devices of the left half from the outer edge toward the centre; each partner is drawn as
  its exact x-mirror about the slice centre. `middle`: self-symmetric devices centred, in order.
  Every entry owns its own x slot in the row (an NMOS in its NMOS zone, a PMOS or a resistor in its
  PMOS zone), so the row's half width is the sum of its slots.
- `resistors: {left: [...], middle: [...]}` (optional, rows without PMOS): the row's rppd resistors in
  their own x sequence in its PMOS zone, with the same left/middle rules, independent of the NMOS
  slots below. The half width is then the larger of the two sums. Details, spacing and riser rules in
  `docs/resistors.md` ("Overlay").

The slice width is twice the widest row's half width plus the end channels (`EDGE_M3`), rounded up
to the 0.48 pitch.

## How slices are checked
- **DRC**: the kit's `run_drc.py --no_density`. A tapless slice is checked between two tap slices
  (tap | slice | tap); every slice is also checked abutted to every other, to its own mirror image,
  and in two rows flipped against each other (`python -m psg.build arrays`).
- **LVS**: the kit's `run_lvs.py --run_mode=deep` against a schematic written from the parameters
  (`psg/cells/*.py` → `psg/views/templates/cdl.j2`). The verdict is read from the `.lvsdb` cross
  reference and the log, never from the exit code. A slice without devices (tap, fill) has nothing to
  compare by itself; it is checked beside the bias mirror as a probe (tap | mirror | tap, or
  tap | fill | mirror | fill | tap): a tap that ties nothing or a fill that cuts a rail leaves the probe's
  bulk apart from its sources and LVS fails (tests show both).
- **Port order** (`psg/verify/lvs.py: signoff`, used by every slice's sign-off, `psg/build.py`, and by the
  8/9 and tracking blocks', `psg/prescaler.py`): the kit compares a top cell's pins by name, so two ports
  swapped in the top's own `.SUBCKT` line (CK ↔ CKB of `psg_fs_div2_ctx`) still matched, while every netlist
  that instantiates the cell by position breaks. The sign-off therefore hands the kit a copy of the CDL whose top
  is renamed `<top>_as_written` under a new top of the original name, whose ports are the order the product
  declares (the Circuit the CDL, Verilog and LEF are written from), instantiating it by position. The
  deck's `align` flattens the renamed cell into the new top (it has no layout cell), so a flat layout is
  compared as before; the unmodified copy matches (`circuits: 1` in the `.lvsdb`), the swapped one does not.
  A match needs both of the kit's outputs: the `.lvsdb` cross-reference without an error entry in its logs
  (with CLK ↔ CLKB swapped in the 8/9 block's top line every pair read *Match* and only the log held
  `Port mismatch 'CLK' vs. 'CLKB'`) and `PASS` in the script's log. A missing, empty or unreadable `.lvsdb`
  or a CDL the kit cannot read (no `.lvsdb` written) is an error (`LvsError`), never a match.
- **Tolerance**: the kit deck (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/custom_devices.lvs`)
  sets 5 % for the inductor's w, s, d and 1 % for the diode's A, P; it sets none for the MOS
  (`sg13_lv_nmos`/`pmos`: W, L), rppd/rhigh (w, l, ps, b) and `cap_cmim` (A, P from w × l) classes, so
  KLayout's default compare of their primary parameters applies. Measured one grid step (5 nm) off, the
  schematic copy against the unmodified layout, every case **fails** (`.lvsdb` no match and log FAIL), the
  original matches:

  | design | device | W/w +5 nm | W/w −5 nm | L/l +5 nm | L/l −5 nm |
  |---|---|---|---|---|---|
  | leaf `psg_fs_div2` (row tap \| ÷2 \| tap) | MTP of `psg_fs_div2_latch` (×2), W 2, L 0.13 | fails | fails | fails | fails |
  | 8/9 block `psg_dmp8_9` | MSTA of `psg_sel_latch`, W 2, L 0.13 | fails | fails | fails | fails |
  | leaf `psg_fs_div2_cml` | rppd RLP of `psg_fs_latch_cml` (×2), w 0.5, l 1.68 | fails | fails | fails | fails |
  | leaf `psg_clk_rx_half` | `cap_cmim` CC, w 40.32, l 3.28 | fails | fails | fails | fails |

  Two ports swapped in the top `.SUBCKT` line fail on the leaf and on the block, and D ↔ DB in the CML
  latch's line fails. Run: `taskset -c 4,5 .venv/bin/python -m pytest -n 2 --dist loadgroup tests/test_lvs.py
  tests/test_clock_rx.py tests/test_prescaler.py tests/test_cml_pair.py tests/test_cells.py tests/test_rppd.py
  tests/test_tracking.py` (193 passed, 13 min)
  at commit 97b844f (branch f29-h3); each case is a file of `tests/cases/faults/` (`python tests/faults.py
  list`), its verdicts recorded in `build/measured/faults/`. A one-off run on the same branch (a script, not
  part of make test) put the bound far below the grid: W 2 → 2.00001 µm on the same latch device still failed,
  2.000001 µm matched.
- **Extraction and DC test**: Magic RC extraction of the same context row, then ngspice at tt and ss
  on the extracted netlist: the mirror's output current against its reference across 0.3 V..VDD.

## A MIM capacitor over a slice (`psg_clk_rx_half`, issue 20)
The clock receiver half (`psg/cells/clock_rx.py`, schematic `psg/circuits/clock_rx.py: half`) is a
leaf whose transistors and rhigh feedback resistor the slice generator places and routes
(`params/layout.yaml`), with its coupling capacitor (`cap_cmim`, CIN → g) drawn by the cell module
over them: the MIM sits on the top two metals, so it costs no width. `draw.mim_cap` draws it from the
kit's rules (no kit cell, no PCell): the MIM w (along x) × l (along y), a Metal5 bottom plate
MIM.c (0.6) beyond it, Vmim cuts of TopVia1's size and space (TV1.a 0.42, TV1.b 0.42; the kit's deck has
no Vmim rules of its own) MIM.d (0.36) inside the MIM and TV1.d (0.42) inside a TopMetal1 top plate
(TM1.a 1.64 wide). Why these layers: the kit LVS takes the device from the MIM shape
(`cap_derivations.lvs`: top = MIM overlapping TopMetal1, joined through (Vmim or TopVia1) and MIM;
bottom = MIM and Metal5; w from its horizontal edges, l from its vertical ones; A and P compared) and
Magic's `mimcap` is MIM over Metal5 with `mimcc` (Vmim or TopVia1 over MIM) to TopMetal1, extracted
as `X.. top bottom cap_cmim w= l=` for the kit's ngspice model (`cornerCAP.lib`).
- Plates: bottom plate = g (the first inverter's gate, joined by a Via3/Metal4/Via4 column from g's
  Metal3 track), top plate = CIN: a TopMetal1 strap to a TopVia1 on a Metal5 landing beside the bottom
  plate (a TopVia1 off the MIM joins Metal5 to TopMetal1), Via4/Metal4/Via3 down to CIN's Metal3 pin,
  drawn in a free stretch of the lowest free lower-row track (y 1.40) at the slice's end, its riser at
  the outer end and the pin run inward up to 2.4 µm for the block's stub.
- Heights: the block router (`psg/assemble.py`) runs Metal5 tracks at y = 0.52 + k·0.42 over slices;
  the bottom plate keeps the lowest six (0.52 .. 2.62) free over the whole width (`FREE_TRACKS` in
  psg/cells/clock_rx.py): in the tracking 8/9 the select nets and one clock of each pair cross the two
  receiver halves there (with three free tracks the block ran out of tracks). Its lower edge is then at
  2.62 + 0.1 + Mn.e (0.24: the plate is wider than Mn.e_w, so Mn.e, not Mn.b), its upper edge Mn.e/2
  below the cell's top edge (7.44), so l ≤ 3.28 µm. The 11.5 × 11.5 µm plate of issue 18 is refused;
  w 40.32 × l 3.28 keeps its area (params/swallow.yaml).
  TopMetal1 keeps TM1.b/2 (0.82) from every cell edge (TM1.b 1.64 to an abutted or flipped copy), so
  the top plate stops 0.1 below the MIM's top edge; Metal5 keeps Mn.e/2 from every edge.
- The router counts a slice's Metal5 box as taking only the tracks within Mn.a + Mn.b of its
  centre (right for the generator's 0.2 µm crossovers); the plate and the landing are therefore also
  drawn as pieces centred near each track they cover or come within spacing of (`track_marks`), so
  the router sees every such track taken (without them, seven block routes of the tracking 8/9 ran
  through the plates). Every signal pin keeps a Metal4 column to the lowest track (`stub_columns`,
  checked when the slice is drawn); two halves assembled as psg_clk_rx route on the free tracks.
- Checked by `python -m psg.build cells --cells psg_clk_rx_half` (kit DRC: every MIM.*, TV1.*, TM1.*
  and Rhi.* rule 0; kit LVS match with `cap_cmim` w 40.32 l 3.28 and `rhigh`; a schematic with the
  MIM 0.5 µm wider fails) and `tests/test_clock_rx.py`; as placed in its block by `tests/test_tracking.py`.

## The CML template (`params/template_cml.yaml`, issue 28)

A second template for slices of NMOS devices and poly resistors only: the input-rate pair
(`psg_sel_latch_cml`, `psg_fs_div2_cml`, docs/cml_pair.md) and its fill slices (`psg_cml_fill_1/2/4`).
It keeps what a block sees of a kit row pair (height, rails, site grid) and gives the devices the rest.
Loaded and checked by `psg/template.py: load_cml` against the kit's rule file; each failure names its key.

```
 y
7.56 ─┬══════════════════ VSS rail, Metal1, 0.44 wide, p-ties under it ══════════════════┬─
      │  NMOS zone (upper row, mirror image)  4.56 .. 7.08    │ rppd standing 4.16 .. 7.06 │
3.78 ─┼══════════════════ VDD rail, Metal1, 0.44 wide (no NWell, no n-tie) ═══════════════┼─
      │  NMOS zone (lower row)                0.48 .. 3.00    │ rppd standing 0.50 .. 3.40 │
0.00 ─┴══════════════════ VSS rail, Metal1, 0.44 wide, p-ties under it ══════════════════┴─
```

| number | value | why |
|---|---|---|
| `height`, `width_pitch`, rails | 7.56 (2 × 3.78), 0.48, Metal1 0.44 wide at 0 / 3.78 / 7.56 (VSS / VDD / VSS) | as `params/template.yaml`: the block's follow-pins land on these rails and the slices sit on the kit's placement grid |
| `nwell` | none | no PMOS: the loads are rppd resistors. The VDD rail is metal only |
| NMOS zone | y 0.48 .. 3.00: fingers up to 2.52 µm | bottom: pSD.j (0.30) from the p-tie pSD that reaches 0.18 across a VSS rail (ours, or a flipped neighbour row's); top: the gate bar's Metal1 (Activ top + Cnt.e + Cnt.a = 3.30) keeps M1.b (0.18) from the VDD rail at 3.56. `load_cml` checks both |
| `edge_keepout` | 0.55 | a kit cell or a `params/template.yaml` slice beside this one reaches 0.24 µm into it with its NWell (y 1.75 .. 5.81, `neighbours.nwell_overhang_x`); NW.d (0.31) keeps N+ Activ out of it. The slices' end channels (0.6 µm) already keep it |
| resistor zone | y 0.50 .. 3.40, body along y in a slot of its own, VDD head at the top | a ~1 kΩ rppd (w 0.5, l up to 1.68) stands beside the devices instead of taking a band of the row, so the NMOS zone keeps its height. Bottom: pSD.b / EXTB.c (0.31) from the p-tie pSD at 0.18; top: under the VDD rail, 0.76 from the mirrored row's implants. Its slot keeps max(pSD.d, Sal.d) = 0.20 from a neighbour's Activ on both sides (`slicegen.res_margin_vertical`); its VDD head joins the rail in Metal1, its other head gets a riser like a device terminal |
| resistor bulk | VSS | the body lies over the p-substrate (the kit LVS joins `rppd_sub` to the pwell); 0 V and 1.2 V bulk gave the same figures in the schematic study |
| `bias` | none | the pair is tail-less: no VBN track through slices that do not use one (it was 9–11 fF on the ÷2's and the latch's internal nets in today's template, docs/swallow.md) |
| `routing.track_choice` | nearest | each net's Metal3 track in its row is the one where its Metal2 risers, its Metal4 bridge to the other row and its run beside neighbouring tracks are shortest (`slicegen._track_cost`), not the lowest free one: the ÷2's worst net went from 12.2 to 10.6 fF wire + coupling (measured, Magic C; 10.61 fF in `make cml-pair` at a575f42, reports/cml_pair.md) |
| tap policy | `tied_slices`: p-ties under both VSS rails, edge to edge, in every slice | as the tap slice draws them; no n-ties (no well). A CML slice therefore ties VSS only: a slice of `params/template.yaml` beside it still needs a tap slice within LU.a (20 µm) on its other side (`psg_cml_today` array) |

How it meets its neighbours (kit DRC 0 on each, `psg.verify.cml_pair.arrays`, tests/test_cml_pair.py):
`psg_cml_abut` (every ordered pair of the two CML slices, each beside its mirror image, each fill
between them, two rows flipped against each other), `psg_cml_today` (the library's selective latch and
full-speed latch on both sides of each, with taps), `psg_cml_kit` (the kit's `sg13g2_dfrbp_1` in both kit
rows, R0 below and MX above, on both sides of each). No end slice is needed: the keepout and the end
channels keep the neighbours' NWell and n-ties at their rule distances.

Fill slices `psg_cml_fill_1/2/4` (`psg/cells/cml_fill.py`, widths in `params/cells.yaml: cml_fill`): rails
and p-ties. Each is checked beside the CML selective latch (fill | latch | fill mirrored: kit DRC, and kit
LVS against the latch's schematic, which a short in the fill breaks). A fill that cut a rail would not
fail that LVS (the latch ties its own rails); the abutment arrays see the fill's geometry only by DRC.
