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

## Timing constraints and sign-off per corner
The block's constraints are parameters (`params/block.yaml` `constraints`, validated once by `psg.block.load`
into `psg.block.Constraints`); `psg/block.py` writes from them the SDC (`build/block/psg_blk.sdc`, read by the
flow and by every corner's STA) and, per corner, an OpenRCX script (`rcx_<corner>.tcl`) and an STA script
(`sta_<corner>.tcl`). Units are the Liberty files' (ns, pF); the SDC checks them with `set_units`.

| constraint | value | SDC / script | why |
|---|---|---|---|
| clock period | 4.0 ns | `create_clock -period` on XC2C/OUT | the counter clock (the CML→CMOS converter's output), 250 MHz as the block has been run |
| clock uncertainty | setup 0.25, hold 0.25 ns | `set_clock_uncertainty -setup/-hold` | the kit's flow configuration (`libs.tech/librelane/sg13g2_stdcell/config.tcl`, CLOCK_UNCERTAINTY_CONSTRAINT), one value that flow applies to both checks |
| input / output delay | 0.8 / 0.8 ns | `set_input_delay` (RSTN), `set_output_delay` (CNT*) | the kit flow's IO_DELAY_CONSTRAINT: 20 % of the period |
| input transition | 0.15 ns | `set_input_transition [all_inputs]` | the kit flow's CLOCK_TRANSITION_CONSTRAINT; its driving cell (sg13g2_buf_4) into its output load gives 0.02–0.04 ns in the kit Liberty, so this leaves room for wiring from outside |
| output load | 0.006 pF | `set_load [all_outputs]` | the kit flow's OUTPUT_CAP_LOAD (6.0 fF) |
| max transition | 2.5074 ns | `set_max_transition [current_design]` | the kit Liberty's `default_max_transition` (every corner): the top of its slew index |
| max capacitance | 0.3 pF | `set_max_capacitance [current_design]` | the kit Liberty's `default_max_capacitance`, the limit of its ×1 cells |
| max fanout | 8 | `set_max_fanout [current_design]` | the kit Liberty's `default_max_fanout` |
| derates (early / late) | 0.95 / 1.05 at typ, slow and fast | `set_timing_derate` in each `sta_<corner>.tcl`; the strictest of the corners in the SDC for the flow's repairs | the kit flow's TIME_DERATING_CONSTRAINT (5 %) |

The three limits apply to every pin, our slices' included: our Liberty states no limits of its own.

**RC corner per timing corner.** Each corner's STA reads a SPEF of its own, extracted from the routed
`6_final.odb` by OpenRCX (`define_process_corner`, `extract_parasitics -ext_model_file`, `write_spef`) with the
rules file `rc_rules` names, from the kit's `libs.tech/librelane/openrcx/`. The kit's flow configuration
(`libs.tech/librelane/config.tcl`) states the origin of each: `IHP_rcx_patterns.rules` was "generated using
proprietary reference extractor" and is that flow's only ruleset (nominal, used for all its corners); the
platform's `rcx_patterns.rules`, which ORFS uses for `6_final.spef`, is a link to the same file. The
`ihp-sg13g2.{min,nom,max}.magic.rules` "were generated using open source tools" and are offered as an
alternative set. Measured on the routed block (`make block JOBS=2` at 3d9bff7, OpenRCX on its `6_final.odb`
with each file, sums over the SPEF's 48 nets):

| rules file | total C | total R |
|---|---|---|
| IHP_rcx_patterns.rules | 0.321 pF | 4.74 kΩ |
| ihp-sg13g2.min.magic.rules | 0.662 pF | 4.55 kΩ |
| ihp-sg13g2.nom.magic.rules | 0.752 pF | 4.75 kΩ |
| ihp-sg13g2.max.magic.rules | 0.836 pF | 4.94 kΩ |

The open-source set is ordered within itself (min < nom < max, about ±11 % in C) but every one of its files
carries about twice the capacitance of the reference extractor's. So the pairs are:
- **typ ↔ IHP_rcx_patterns.rules**: the kit's nominal ruleset, the reference extractor's (what ORFS signs off with).
- **slow ↔ ihp-sg13g2.max.magic.rules**: the largest R and C of the four files: slow devices with the most
  wire load, the worst case for setup and for slew.
- **fast ↔ IHP_rcx_patterns.rules**: the least C of the four files (the file named min carries twice its C):
  fast devices with the least wire load, the worst case for hold. The kit has no minimum partner of the
  reference ruleset, so the fast corner's wire load is nominal.

**The flow's repairs at every corner.** The ORFS design config sets `CORNERS = typ slow fast` (each with its
Liberty files, the kit's and ours), so the flow's timing repairs see all three corners, and the SDC carries the
strictest derates (each corner's STA then sets its own). Measured: repaired at typ alone (the platform's
default), the counter's flip-flop → xnor2 → flip-flop paths met hold at typ (+0.005 ns) and missed it at fast
(−0.078 ns: with 0.25 ns of hold uncertainty a 0.15 ns path at fast is too short); repaired at every corner
the flow inserted 4 hold buffers and every corner meets it.

**The verdict.** Setup and hold: no slack limit is stated for the block, so its criterion is stated in
`params/block.yaml` as `slack_min_ns: {setup: 0.0, hold: 0.0}` (`psg.block.judge_slack`). Design rules: no pin
over a limit at any corner (`psg.block.judge_limits` on the counts of `sta::max_slew_violation_count`,
`max_capacitance_…`, `max_fanout_…`; the violators are in `sta_<corner>.log` from `report_check_types
-violators`, which must also run first: called alone, `sta::max_fanout_violation_count` crashes this OpenROAD).
A corner whose OpenRCX wrote no SPEF (or one without a net), whose Liberty, rules file or routed database is
missing, or whose STA output lacks or garbles a line (`psg.block.parse_sta`, `parse_checks`) has no figure and
fails the block; one corner failing alone fails it. Tests: `tests/test_block_constraints.py` (no flow run:
every value of the generated SDC and scripts read back and compared with the parameter file, one value changed
in a copy of each failing that comparison, bad parameters, a corner without SPEF or figure),
`tests/test_limits_misc.py` (each slack and each limit kind failing alone at each corner),
`tests/test_block.py` (the run).

**Figures** (`make block JOBS=2` on cores 2–3, `taskset -c 2,3`, in a worktree at 3d9bff7 with these
changes; 182 s wall: ORFS 82 s, DRC 83 s, LVS 11 s):

| corner (Liberty, RC rules) | setup slack | hold slack | max slew / cap / fanout violations |
|---|---|---|---|
| typ (typ_1p20V_25C, IHP_rcx_patterns) | 2.476 ns | 0.368 ns | 0 / 0 / 0 |
| slow (slow_1p08V_125C, max.magic) | 1.738 ns | 0.700 ns | **2** / 0 / 0 |
| fast (fast_1p32V_m40C, IHP_rcx_patterns) | 2.632 ns | 0.165 ns | 0 / 0 / 0 |

DRC 0 errors, LVS match (21 circuits). The block fails its design rules at slow: net FB (the 8/9's
`psg_bdiv2_d4` XB4 output QB into the CML→CMOS converter XCF, input INB) has a 4.23 ns transition at XB4/QB and
XCF/INB against 2.5074 ns. The net carries 34.7 fF with the max.magic rules (29.1 fF of wire) against 14.4 fF
with the reference rules at typ and 14.7 fF at fast, and our Liberty's load index ends at 0.015 pF: the 4.23 ns
is extrapolated from the ÷4's own rise transitions (1.06–1.79 ns at typ over its 2–15 fF index). `make block` exits 1;
`tests/test_block.py` records it (`build/measured/orfs_block_limits.json`) and still requires every corner to
reach a verdict.

Planted faults, on the same routed block in each `make test` (`tests/test_block.py`, files in
`tests/cases/faults/orfs_block/`; `make block` itself judges only the block as generated): a pin of net X2
moved onto a net of its own in a copy of the LVS reference → LVS fails; every tap slice deleted from a copy
of the routed GDS → LVS fails.

## Not done
- The LEF does not carry VNB/VPB pins (a tapless library's LEF usually does); the flow does not need
  them here because the placement is fixed and the ties are tap slices, but a placer that moved our
  cells would not know about LU.b.
- Our Liberty's outputs carry no `max_capacitance` and its tables end at 0.015 pF load and 0.25 ns input
  transition: STA extrapolates beyond them silently (net FB above); only the design-wide limits catch it.
- The counter clock is the only constrained clock: the CML paths (CLK → dividers) are not timed by
  OpenSTA here (docs/liberty.md: it ignores the CML levels anyway).
