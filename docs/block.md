# `make block`: our slices in an OpenROAD block

`python -m psg.block` (`make block`, run by `make test` in `tests/test_block.py`) writes an
OpenROAD-flow-scripts design from `params/block.yaml`, runs the flow (`$FLOW_HOME`, platform
`ihp-sg13g2`) in `build/block/orfs/`, and signs off the merged `6_final.gds` with the kit's
`run_drc.py --no_density` and `run_lvs.py --run_mode=deep`. Nothing generated or routed is committed.

## What the block is
- The 8/9 prescaler's instances in its own row order (`params/dmp8_9.yaml`), plus the row cells it does
  not use (full-speed latch, biased latches d2/d4, single-ended CML→CMOS, fill ×3), taps by the tap
  policy: every one of the 16 slice types at least once, checked when the block is generated.
- The CML→CMOS converter's output clocks a 3-bit counter written as RTL; synthesis maps it to kit cells.
- Verilog: our instances carry `(* keep *)` (synthesis drops cells whose outputs it does not see used;
  taps and fill have none). Their VDD/VSS/VBN are Liberty `pg_pin`s and stay out of the netlist.

## How the slices sit in the flow (measured choices)
| what | how | why |
|---|---|---|
| placement | POST_FLOORPLAN hook: the row placed FIRM, left to right, on an even (R0) row pair | a slice is VSS·VDD·VSS over two kit rows; an R0 row followed by its MX row has exactly those rails. The placers leave FIRM cells alone and fill around them |
| kept as drawn | PRE_FLOORPLAN hook: `dont_touch` on our instances and on every net whose pins are all on our slices | floorplan's `eliminate_dead_logic` removed the taps (measured); the resizer must not buffer a CML net. The converter output to the kit flip-flops stays free (CTS buffers it) |
| supplies | `add_global_connection` + `global_connect` in the same hook, before `dont_touch` | the platform's `global_connect` skips dont_touch instances |
| bias VBN | every slice's VBN pin on one net; the pins abut along the row (Metal3 track edge to edge); one Metal3 special wire continues the track from the first tap to the die edge, where the port VBN sits; VBN is a special net | as a routed signal net the router failed (`checkConnectivity`, 30 abutting pins); this way the track is joined by abutment and the only wire is on the bias track's own layer, never on a supply rail |
| power grid | POST_PDN hook: no via stack (and none of its Metal2..Metal5 patches) over the slice row | the platform grid drops Metal1→TopMetal1 stacks where a TopMetal1 strap crosses a rail: over a slice they landed on its own wiring (measured: 29 spacing errors, shorts). The slices' rails are the followpin rails themselves, joined to kit cells and the core ring |
| taps | `psg_tap` ties drawn like the kit's (Activ edge to edge, a contact per site) | kit cells in the rows above/below share the rails: with the old tap their contacts half-overlapped ours (CntB.a1, CntB.b) and a kit cell beside the row end gave Act.b (measured) |
| fill | `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2` | decap cells break M1.b (TOOLCHAIN.md) |

## LVS of a hierarchical block
The routed GDS is not flattened. The kit deck extracts each slice as a subcircuit; a tapless slice's
NMOS bulk is then the substrate (a net of the block, tied in the taps) and its PMOS bulk the shared
NWell: both become pins of the slice. So the LVS reference (`build/block/lvs.cdl`, written from
`6_final.v`) gives our slices library-cell schematics: each slice's parameter-written schematic,
flattened (the slice is drawn as one flat cell), with body pins **VNB** (every NMOS bulk) and **VPB**
(every PMOS bulk) that the block ties to VSS and VDD (`psg.block.with_body_pins`; a bulk on any
other net is refused). Kit cells take their schematics from the kit CDL. Measured: all 20 circuit
pairs Match (12 slices with devices, 7 kit cells, the top). Measured on a hierarchical tap | full-speed latch | tap
row: with the slice's own schematic (bulk on VSS/VDD) the latch is NoMatch; with body pins and the
implicit VSS join it matches.

A slice's two VSS rails (bottom and top edge) are one LEF pin with two shapes; inside the cell they
are not joined (the power grid's followpins and the taps' substrate ties join them in the block).
The LVS runs with the kit script's `--implicit_nets=VSS`, which joins same-named nets of a cell;
without it every slice has two VSS pins against one in the schematic. That join would hide a
rail the block leaves unjoined: KLayout then logs "Must-connect subnets of VSS ... must be connected
further up" as a warning in the .lvsdb, and the kit script still reports PASS (measured on a
tap | latch | tap row with the taps' upper-rail contacts removed). So the block verdict
(`psg.block.judge`) needs the cross-reference match, the script's own PASS (its strict top-port
check) **and** no warning or error in the extraction log; `tests/test_block.py` shows the cut row
failing it and the intact row passing.

Timing: OpenROAD's STA on the routed block with its SPEF (`6_final.spef`), at the three Liberty corners
(typ, slow, fast), gives the worst setup and hold slack of the counter clock. No slack limit is stated for
the block, so its criterion is stated in `params/block.yaml` as `slack_min_ns: {setup: 0.0, hold: 0.0}`:
the block passes only when every corner has both slacks and each is at least that. A corner whose STA
could not run (a Liberty or the SPEF missing) or whose output did not parse (`psg.block.parse_sta`: the
`PSG setup`/`PSG hold` lines missing, not a number, or OpenSTA's no-path infinity) has no slack and fails
the block (`tests/test_gates.py`).

Planted faults, on the same routed block in each `make test` (`tests/test_block.py`, files in
`tests/cases/faults/orfs_block/`; `make block` itself judges only the block as generated): a pin of net X2
moved onto a net of its own in a copy of the LVS reference → LVS fails; every tap slice deleted from a copy
of the routed GDS → LVS fails.

## Not done
- The LEF does not carry VNB/VPB pins (a tapless library's LEF usually does); the flow does not need
  them here because the placement is fixed and the ties are tap slices, but a placer that moved our
  cells would not know about LU.b.
- The counter clock is the only constrained clock: the CML paths (CLK → dividers) are not timed by
  OpenSTA here (docs/liberty.md: it ignores the CML levels anyway).
