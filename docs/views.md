# Views: LEF and Verilog

    .venv/bin/python -m psg.views.lef               # build/cells/<cell>/<cell>.lef -> lib/lef/, then LEF-vs-GDS check
    .venv/bin/python -m psg.views.verilog --check   # build/verilog/*.v -> lib/verilog/, iverilog -Wall, 8/9 bench
    .venv/bin/python -m psg.views.lefcheck <cell.lef> <cell.gds> [cell]

Everything is generated over `psg.cells.registry()` (LEF) and the schematic library
(registered slices + `psg/circuits/dmp.py`, Verilog); `lib/` holds committed copies, and
`tests/test_views.py` fails when they are stale.

## LEF (`psg/views/lef.py`, `templates/lef.j2`)

Read from the **built GDS** with `klayout.db`, never from the generator:

- `CLASS CORE`, `SITE` = `params/template.yaml` `site` (the kit's CoreSite; a slice is two sites
  high), `ORIGIN 0 0`, `SIZE` = the `prBoundary.boundary` box (must start at the origin).
- `SYMMETRY X Y`: slices are VSS | VDD | VSS with edge-to-edge bias tracks, so flipping about x
  keeps every rail on its net and flipping about y keeps tracks aligned (the abutment DRC arrays
  place mirrored copies).
- Pins: a label on `<Metal>.text` whose point lies in a `<Metal>.pin` shape; the PORT holds the
  pin shapes carrying that label (merged, written as RECTs). Labels that sit on drawn metal only
  (internal nets kept for LVS) are not pins.
  - VDD / VSS: `USE POWER` / `USE GROUND`, `SHAPE ABUTMENT`, `DIRECTION INOUT`.
  - Template bias nets (VBN): `USE ANALOG`, `DIRECTION INOUT`.
  - Others: `USE SIGNAL`, `DIRECTION` from the Verilog port directions (below), INOUT if unknown.
- `OBS`: all drawn metal of the kit's routing layers (tech LEF order), merged, minus the pin
  shapes, as RECTs (Manhattan decomposition; slivers of a few nm can appear).

The LEF-vs-GDS check (`psg/views/lefcheck.py`) fails when: SIZE differs from the prBoundary; a
GDS pin is missing from the LEF or a LEF pin has no labelled pin shape; a PIN RECT is not covered
by the drawn metal that GDS connectivity (metals through the kit's cut layers, nets named by the
labels) puts on that pin's net, or not covered by that layer's pin shapes; a pin's shapes on a layer
are not all covered by its RECTs there (a pin shrunk or a piece of it left out); an OBS RECT is not on
drawn metal. Tests move a pin rect off its shape, put a pin on another net's metal, change the
SIZE and drop a pin: each must fail; `tests/test_limits_views.py` moves, grows and shrinks a pin rect and
changes SIZE by one grid step (0.005 µm) each way.

## Verilog (`psg/views/verilog.py`, `templates/verilog/`)

One module per schematic, ports in schematic order; VDD, VSS and the bias net VBN are `inout`.
A slice whose schematic has no VBN still gets a VBN port (the bias track is a feed-through; the
LEF has the pin), so LEF pins and Verilog ports agree (tested). Differential signals stay two
ports (CK/CKB, Q/QB, ...).

- Device-level leaves get a behavioural model picked by cell name in `behaviours()`; a
  device-level cell without one is refused. Hierarchical schematics (÷2 stages, control window,
  the 8/9 prescaler) become **structural** netlists generated from the same `Circuit` objects as
  the CDL/SPICE, so the Verilog wiring is never hand-written. Port directions: from the model's
  inputs/outputs for leaves; for hierarchical cells a port is an output when an instance output
  drives it.
- What they model (logic only, unit delay `TD` = 1 time unit per stage, not timing):
  - latch (`psg_fs_latch`, `psg_b_latch_*`): transparent while CK=1/CKB=0,
    holds while CKB high; x on an invalid clock pair when D differs from the state.
  - ÷2 (`psg_fs_div2`, `psg_bdiv2_*`): master + slave latches as in the schematic, Q toggles on
    each CK fall.
  - selective latch: Q follows CLK unless ON & !OFF, then holds; with the control window (ON, and
    OFF one Clk period later) it swallows one input pulse per control pulse.
  - control gate: CTLB = NAND4(A, B, C, MODE), CTL its inverse.
  - c2c: OUT = IN, OUTB = INB; c2c_diff: OUT = (IN, INB) decoded, OUTB = !OUT.
  - bias mirror: IOUT = 1 while supplies and VBN are valid (it passes the bias), x otherwise.
  - tap / fill: ports only.
- Outputs are x unless VDD = 1 and VSS = 0, and for cells whose schematic uses VBN also VBN = 1.
  Latches start in state 0 and move only after the supplies have been valid for one delay (the
  power-up x must not be latched forever; a real latch settles to either state).

### 8/9 logic bench
`write_dmp_bench()` renders every module under `psg_dmp8_9` plus `templates/verilog/dmp_count_tb.v.j2`
into a folder; `count_dmp_bench()` compiles that folder with `iverilog -Wall` (any message fails) and runs
`vvp` per mode (`run_dmp_bench()` does both): a differential Clk of
`bench.steps_per_clk` time units (`params/dmp8_9.yaml`), `settle_fout_periods` ignored, then
`count_fout_periods` Fout periods must each hold 8 (MODE 0) / 9 (MODE 1) Clk rising edges, with no
x on Fout. Copies of the generated bench with a planted fault (tests/cases/faults/verilog89/, applied
by tests/test_views.py) must fail: ON/ONB crossed, MODE tied to VDD at the control gate, VBN left undriven.
Not a negative case: crossing CLK/CLKB at the control window alone still counts 8/9 in this
unit-delay model (the swallow window moves by half a period but still covers one pulse); only the
transistor-level bench can judge that path's timing.

## Datasheets (`psg/views/datasheet.py`, `templates/datasheet.md.j2`)

    make cells && make datasheets                      # measure, then write lib/datasheet/
    .venv/bin/python -m psg.views.datasheet [--cells a,b] [--check] [--from-inputs] [--out DIR]

One Markdown sheet per registered slice, `lib/datasheet/<cell>.md`, and the index
`lib/datasheet/README.md`. The words (one paragraph of function, the cell's kind, "no tail" for the
CMOS cells) are in `params/datasheet.yaml`; every number is read from a json the build wrote:

| what | from | made by |
|---|---|---|
| area, sign-off (DRC/LVS/QA), DC test (tap, fill, bias mirror) | `build/cells/<cell>/report.json` | `make cells` |
| pins (name, direction, use, layer) | `lib/lef/<cell>.lef`, directions checked against the Verilog | `make views` |
| layout picture (linked, not committed) | `build/cells/<cell>/<cell>.png` | `make cells` |
| extracted function, swing, delay, current, max toggle (÷2 sweep), tail and static supply current (operating point) | `build/cells/<cell>/function.json` | `python -m psg.verify.function --sweep --no-report` |
| bias mirror output copy: DC test and its tail (output device) current | `build/cells/<cell>/report.json` `dc_test` | `make cells` |
| schematic swing, delay, supply, max toggle of the ÷2 leaves and of the kit's dfrbp_1 | `build/circuits/results.json` | `python -m psg.characterize --leaves-only --corners tt,ss` |
| tail current, static output levels, margins per role | `build/circuits/headroom.json` | `python -m psg.circuits.headroom --no-report` |
| `sg13g2_dfrbp_1` as a toggle ÷2 (D on Q_N), extracted from the kit GDS | `build/reference/sg13g2_dfrbp_1/function.json` | `python -m psg.verify.reference` |

`make datasheet-data` runs the four measuring commands (tt and ss); `make datasheets` runs them and
the generator. `make cells` does not: the extracted ÷2 sweeps and the reference take minutes.
The reference is extracted with the project's Magic run (`psg.verify.pex`, RC) into `build/reference/`
and simulated with the same extracted ÷2 bench as the leaves (`function.div2_run`, ports by name,
CMOS clock, same load, cycles, delay frequency and sweep); its area is the kit LEF's SIZE.

### Extracted figures of the non-÷2 leaves, tail current

Every extracted figure comes from the functional bench that judges the cell (`psg.verify.function`:
`latch_run`, `sel_run`, `ff_run`, `gate_run`, `c2c_run`, `div2_run`), recorded as extra keys of its
result in `function.json` (existing keys unchanged):

- `delay_ps`: median time from the latest input event before an output crossing (mid-ramp of a PWL
  edge, or the clock's zero crossing for sine clocks) to that crossing (differential zero for CML
  outputs, VDD/2 for CMOS outputs). Latches: only crossings whose latest event is the CK rise that opens
  the latch onto a different D (clock→Q); `d_to_q_ps` for D changes while transparent. Flip-flops and
  the selective latch: from the latest CK rise / CLK crossing, after the settling periods. Control gate
  and converters: input→output. `delays_n` counts the crossings used; `bench_point` names the bench
  (pattern, segment length or clock frequency).
- `i_cell_ua`: average of the DUT's own VDD current over the bench (the bias reference has its own
  source), after the settling periods where the bench has them.
- `swing_diff_pp`: the latches and (new) the window flip-flops; CMOS outputs (gate, converters) show
  their levels instead.
- `i_static_ua`, `tail`: the **operating point** of the same bench (its `op_only` variant,
  `bench/x_op.sp.j2`: same circuit and sources, no transient, the DC point of the t=0 inputs, with
  `.nodeset` Q/M high and QB/MB low so a latch settles into a state rather than its metastable
  Q = QB point; measured at 6f6c96d, before `psg_bdiv2_d2` was doubled, not re-measured since: without it the extracted
  `psg_bdiv2_d2` read 42.7 / 52.0 µA per latch at tt instead of 29.4). Tail devices are selected by **connectivity** in the extracted netlist
  (`function.tail_devices`, Magic names devices X0..): `sg13_lv_nmos` instances of the DUT subcircuit
  with gate on VBN and VSS on one source/drain terminal (Magic's D/S order is arbitrary); their drain
  currents (`@n.xdut.<dev>.nsg13_lv_nmos[ids]`) are summed per cell and per drain prefix (`MASTER`,
  `SLAVE`: per latch in the ÷2s). A netlist with no such device gives `tail: null` ("— (none)"): the
  tail-less and CMOS cells, and a copy with the VBN gates tied to VSS (tested). The transient decks
  are not changed by this (the op runs as its own small deck).
- Bias mirror: its DC test (`bench/bias_mirror_dc.sp.j2`, `make cells`) solves the operating point at
  mid-compliance first and reports the drain current of the same device selection split by drain:
  `tail_iout_uA` (the output copy, drain IOUT) and `tail_diode_uA` (the reference diode, drain VBN,
  which must read the reference current).

Max toggle rate is only swept for the ÷2 leaves; other cells show "— (nondivider)". The schematic
columns of the latch and logic sheets stay "— (unbenched)" except the headroom figures.

A figure a cell does not have is written "— (reason)": `unbenched` (no bench measures it for this
cell), `unmeasured`, `none` (no tail device: CMOS or tail-less cells), `fails` (delay or max toggle
where the ÷2 does not divide), `shared` (the schematic bench's supply also feeds the bias reference),
`nondivider` (max toggle of a cell that does not divide), `nocrossing` (the bench saw no output
crossing to time).

When an input is missing the generator prints each missing file with the command that makes it and
exits 2, writing nothing (files go to temporary names and are renamed only when all are rendered).
`lib/datasheet/inputs.json` keeps the excerpt of every input it read, so `--from-inputs --check`
re-renders the committed sheets without a build. `tests/test_datasheet.py`: the committed sheets
equal the ones rendered from `inputs.json`; `psg_bias_mirror` is measured afresh into a private
build folder and must give its committed sheet; with a full build every sheet is regenerated from
`build/`; a `function.json` with a swing changed makes `psg_fs_div2.md` differ (reported with
the line); a missing `function.json` is refused (exit 2, file and command named, nothing written).

## Regeneration: committed views equal regenerated ones (the issue "The users' landing check, whole")

`make cells` on a clean clone rewrites `lib/` and must leave `git status` clean. What each writer
rounds to, and what `make test` compares:

| view | written precision | compared in `make test` | tolerance |
|---|---|---|---|
| LEF (`lib/lef/`) | coordinates as drawn (5 nm grid, `%g` µm) | every cell rebuilt from parameters and its LEF written (`tests/test_views.py::test_committed_lef_is_current`, `lefcheck.differences`) | none: identical text. The LEF is read from the drawn layout alone, no simulation, so a rebuild reproduces it exactly |
| Verilog (`lib/verilog/`) | no numbers | identical text (`tests/test_views.py`) | none |
| Liberty (`lib/liberty/`) | ns 4 decimals, pF 5, V and µm² 4 (docs/liberty.md, "Regeneration") | tt re-characterized in full from freshly extracted slices; ss/ff structure (`tests/test_views_regen.py`) | structure identical; numbers max(0.5 %, 0.2 ps / 1 mV / 0.01 fF) (docs/liberty.md) |
| datasheet inputs (`lib/datasheet/inputs.json`) | every measured float to 6 significant digits (`datasheet.DIGITS`); schematic sweep results only at the sheets' corners (tt, ss), in a fixed order | sheets re-rendered from the committed inputs (`tests/test_datasheet.py`) | identical text |

Before: `make cells` on a clean clone dropped the ff entries of `inputs.json` (they came from an
earlier `make characterize --corners tt,ss,ff`, merged into `build/circuits/results.json`, which a
clean clone does not have; the sheets never read them) and changed the typ Liberty in its last
digit (Magic wrote the same parasitics in another order: see `psg.verify.pex.canonical`).
Negative cases: a LEF with a pin moved (the planted fault `tests/cases/faults/views/8_lef_pin_moved.awk`),
a Liberty with one delay halved (`9_liberty_delay_halved.awk`) or one timing arc removed each fail their comparison
(`tests/test_views_regen.py`).
