# Liberty views (issue 6)

    .venv/bin/python -m psg.views.liberty [--corners tt,ss,ff] [--jobs 8] [--out DIR] [--check]   # characterize -> lib/liberty/
    .venv/bin/python -m psg.views.libcheck [--corners tt,ss,ff] [--skip-regen]        # the three checks below
    .venv/bin/python -m pytest tests/test_liberty.py tests/test_views_regen.py        # the same, as tests

One library per corner, named like the kit's stdcell corners (`params/liberty.yaml` `corners`):

| corner key (`params/corners.yaml`) | file | models, supply, temperature |
|---|---|---|
| tt | `lib/liberty/psg_typ_1p20V_25C.lib` | mos_tt, 1.20 V, 25 °C |
| ss | `lib/liberty/psg_slow_1p08V_125C.lib` | mos_ss, 1.08 V, 125 °C |
| ff | `lib/liberty/psg_fast_1p32V_m40C.lib` | mos_ff (res_bcs), 1.32 V, −40 °C |

`make liberty` (and `make cells`) characterizes all three and runs (a) and (c) on each.

Every registered slice is in every file. Units as the kit's (ns, pF, V, µA); `area` = slice width ×
template height.

## How the numbers are made

`psg/views/liberty.py` extracts each cell with Magic (RC, the cell between two tap slices, the
same call as `psg.build.check_cell(cell, ('pex',), ...)`, into `build/liberty/cells/<cell>/pex/` —
not into `build/cells/`, because `check_cell` rewrites the whole cell folder and would delete the
DRC/LVS results other runs keep there) and runs one ngspice transient per (arc input, input slew,
output load) with `bench/lib_arc.sp.j2`. The DUT is instantiated **by port name** from the
extracted `.subckt` line. VBN comes from an ideal `biased.iref_ua` (20 µA) into the diode
`biased.ref` (`params/leaves.yaml`), as in the circuit benches. Grid, bench and arcs per cell:
`params/liberty.yaml`.

* Input drive: linear ramps (0–100 % in slew/0.6) between the levels of the input's kind —
  `cml`: `leaves.yaml clock_in` (vcm ± vamp = 0.15 … 0.95 V, the VCO buffer's levels);
  `cmos`: 0 … VDD. A differential pair (CK/CKB, D/DB, IN/INB, CLK/CLKB) is driven by complementary
  ramps. Static inputs sit at their `static` level (e.g. the selective latch is characterized in
  track mode, ON = OFF = low).
* Delay: from the input reference (the P = N crossing of a differential pair, the middle of a
  single-ended swing — both the middle of the ramp) to the output crossing the **middle of its own
  measured swing** (not VDD/2). Transition: 20–80 % of the pin's own swing. The median over the
  measured periods (after `bench.settle` periods) is written.
* Sequential cells: ÷2 cells toggle on the clock (Q/QB on the CK fall — master transparent on CK
  high — the master outputs M/MB of `psg_fs_div2` on the CK rise); latches and `psg_win_ff*` get a
  data input that toggles once per period at `d_phase`, so every clock edge moves the output. The
  arcs are `falling_edge` / `rising_edge` from CK; the state is an `ff` (÷2: `next_state: IQN`,
  `clocked_on: "!CK"`; win_ff: `clocked_on: CK`, `next_state: D`) or a `latch` (`enable: CK`).
  No setup/hold/recovery constraints are characterized (missing, see below).
* Combinational arcs (`psg_ctrl_gate` A/B/C/MODE → CTL/CTLB, `psg_c2c*` IN → OUT, `psg_sel_latch`
  CLK → Q/QB in track mode): `timing_type: combinational` with the unateness from the yaml.
* Input `capacitance`: the charge the source delivers during its ramps divided by the swing, at
  the check point (middle slew and load): an effective switching capacitance including Miller
  charge, not a small-signal gate capacitance. Static inputs (ON/OFF of the selective latch) are
  not measured and carry no capacitance (library default 0).
* Output levels: min/max of each output pin in the check-point run: the `output_voltage` group
  `<cell>_<pin>`.
* Clock period per run: `bench.period_ps` (2 ns) or the cell's own `period_ps` (biased ÷2 d2: 4 ns,
  d4: 8 ns; ctrl_gate 8 ns): the biased d4 stage at ss needs ~1–3 ns per edge.

## Pin levels: what is declared

* `voltage_map (VDD, <vdd>)`, `voltage_map (VSS, 0)`, `voltage_map (VBN, <measured VBN>)`; every cell
  has `pg_pin (VDD) {pg_type: primary_power}`, `pg_pin (VSS) {pg_type: primary_ground}` and
  `pg_pin (VBN) {pg_type: internal_power}`. VBN is a **bias reference** (gate voltage of the tail
  current sources, made by `psg_bias_mirror`'s diode), not a supply: Liberty has no pg_type for a
  bias; OpenSTA refuses unknown pg_types (`Error 1291 ... unknown pg_type`, tried), and accepts the
  standard ones silently; `internal_power` was chosen as the least wrong (`pwell`/`nwell` would
  claim a well). Its voltage_map value is the VBN measured in the runs (median over the cells).
  Cells whose schematic has no VBN (tail-less latches) still have the pg_pin: the bias track
  passes through every slice, and the LEF/Verilog views have the pin.
* `input_voltage (cml_in)` (vil/vih = clock_in levels) and `input_voltage (cmos_in)` (0/VDD): each
  input names the group of the levels it was characterized with.
* `output_voltage (<cell>_<pin>)`: vol/voh = the measured swing (vomin/vomax the same).
* `complementary_pin` on the non-inverting input of each differential pair names the inverting one
  (CK → CKB, D → DB, IN → INB, CLK → CLKB). Only the non-inverting pin has timing arcs.
* Thresholds (`slew_*_threshold_pct`, `input/output_threshold_pct`) are the usual 20/80 and 50 %,
  but (comment at the top of each file) they are percentages of the pin's own swing, not of VDD.

## What OpenSTA and OpenROAD do with them (measured with `sta` 3.1.0 on PATH)

Run with both libraries (`sta -no_splash`, `report_lib_cell`, `get_property`, `report_checks`):

* Both files read with **no** Error/Warning line (check (a)); OpenSTA validates `pg_type` values
  (an unknown one is `Error 1291`), and a `related_pin` naming a missing pin is `Warning 1294`.
* `pg_pin`: kept; `report_lib_cell psg_typ_1p20V_25C/psg_fs_div2` lists `VDD power`, `VSS ground`,
  `VBN power` and no timing for them. pg pins are not Verilog-connected in the test netlist and
  OpenSTA asks for no connection. `voltage_map` values are not used for delay (NLDM tables only).
* `input_voltage` / `output_voltage` groups and the pins' references to them: parsed without a
  message and **ignored** — they appear in no report and no property; OpenSTA does no level
  compatibility check. Driving a CMOS kit cell from a CML output is not flagged: the designer must
  keep a `psg_c2c*` converter in between (the views say so, the tool does not).
* `complementary_pin`: ignored likewise. CKB/INB/DB are plain inputs with a capacitance and no
  arcs, so a path can start only from the non-inverting pin; a clock must be defined on CK (or
  the net driving it).
* Thresholds: OpenSTA takes slews and delays straight from the tables. Slews on CML nets are in
  our own-swing 20–80 % convention, so a slew handed from our CML output to a kit cell would be in
  the wrong convention; in the chain only CMOS-level pins (`psg_c2c*` outputs, `psg_ctrl_gate`)
  drive kit cells, where the two conventions coincide (swing ≈ 0..VDD).
* `ff` / `latch` groups: `psg_fs_div2` is a "falling edge-triggered flip-flop" start point
  (`report_checks`), clock→Q arcs are `Reg Clk to Q`.
* OpenROAD (same OpenSTA inside, `openroad -exit`, kit tech+stdcell LEF and `lib/lef/*.lef`,
  both Liberty files): reads with no message beyond the LEF INFO lines, links `liberty_top`,
  and reports the same path (u_div/Q → u_c2c/OUT → u_buf → u_gate/CTL, 3.55 ns arrival with a 4 ns
  clock, no output load). LEF `USE ANALOG` VBN and Liberty pg_pin VBN coexist without a message.


## Checks (`psg/views/libcheck.py`, `tests/test_liberty.py`)

(a) **OpenSTA**: `sta -no_splash -exit` reads the kit's `sg13g2_stdcell_<corner>.lib` and ours,
links `tests/cases/liberty_top.v` (clk/clkb → `psg_fs_div2` → `psg_c2c_diff` → kit `sg13g2_buf_1`
→ `psg_ctrl_gate` → ctl) and reports max and min paths. Fails on any `Warning`/`Error` line, no
path, or a path that does not pass u_div/Q, u_c2c/OUT and u_gate/CTL. Negative test: a copy whose
timing arc names a pin that does not exist (`related_pin : "INX"`) fails.

(b) **Committed = regenerated** (`make test`: `tests/test_views_regen.py`): the whole tt library is
re-characterized from freshly drawn and extracted slices (every cell, the 3×3 grid, 117 ngspice
runs, in a private folder) and compared with `lib/liberty/psg_typ_1p20V_25C.lib`: all text outside
numbers (groups, pins, arcs, table shapes) must be identical, every number within
`regen_tolerance` = max(0.5 % relative, absolute 0.2 ps for times / 1 mV for levels / 0.01 fF for
capacitances). The ss and ff files are rendered from the same runs and must have the same structure
(numbers not compared: that would take two more characterizations). Why this tolerance: with canonical
netlists (below) the runs on one machine are deterministic, so the tolerance only has to absorb
what another machine's floating point may move; the changes seen before the netlists were made
canonical (commit c2be506: 0.30390 → 0.30389 ns) were 0.01 ps, and the rounding of the written
value adds 0.05 ps at most — 0.2 ps covers both. 0.5 % is 20× below the 10 % of (c), so a stale
table is still caught.
`python -m psg.views.libcheck` (without `--skip-regen`) does the same for one cell
(`--regen-cell`). Negative tests: a copy with one delay halved (the planted fault
`tests/cases/faults/views/9_liberty_delay_halved.awk`) and a copy with one timing arc removed fail; a capacitance changed by 20 % and a
unateness changed fail; a flip of the last digit passes.

(c) **Re-simulation**: each characterized cell's first timing arc at the check point
(`check_point`: middle slew, middle load), re-simulated on the freshly extracted netlist (in
`make test`: taken from the runs of (b)); cell_rise, cell_fall, rise_transition and fall_transition
must be within `check_tolerance` (10 %) of the table entry. `make liberty` runs it on all three
corners with runs of its own. Negative tests: a copy with that cell_rise halved (psg_c2c_diff)
fails, in `tests/test_views_regen.py` and in the damage suite (`make damage`, 9_liberty_delay_halved).

## Regeneration: written precision

A regeneration on a clean clone (`make cells`) must reproduce the committed files byte for byte:

* Extracted netlists are written in one canonical order (`psg.verify.pex.canonical`): Magic
  writes the coupling capacitors in a different order from run to run (and their sums move in the
  6th digit), so ngspice summed the same matrix in another order and a regenerated Liberty
  differed in its last digit (issue 12). Every parasitic R/C card now has its nodes sorted, the
  cards are sorted and renumbered, and each value is rounded to 4 significant digits.
* Liberty numbers are written with: times 4 decimals of ns (0.1 ps), capacitances 5 decimals of
  pF (0.01 fF), voltages and areas 4 decimals (0.1 mV, 0.0001 µm²).
* When `lib/liberty/` is rewritten, a number that differs from the committed one by at most one
  unit of its last written digit keeps the committed text (`liberty.keep_committed`, only for
  numbers with 4 or more decimals, only when the text outside numbers is unchanged). A change of
  two units or more is written. This holds a last-digit flip at a rounding boundary; it is not
  used by the checks, which compare with the tolerance above.

## Measured tables (check point: 80 ps input transition, 5 fF; first arc per cell; read from lib/liberty/)

Delays in ns (rise/fall of the output); output levels = min..max of the pin in that run
(including the coupling spikes of the input edges, hence slightly outside 0..VDD for CMOS outputs).

| cell | arc | tt rise/fall | ss rise/fall | ff rise/fall | tt vol..voh (V) | ss vol..voh (V) | ff vol..voh (V) |
|---|---|---|---|---|---|---|---|
| psg_fs_div2 | CK↓→Q | 0.301/0.203 | 0.469/0.252 | 0.174/0.176 | 0.130..1.214 | 0.119..1.053 | 0.181..1.366 |
| psg_bdiv2_d2 | CK↓→Q | 0.799/0.333 | 1.167/0.393 | 0.518/0.365 | 0.109..1.175 | 0.103..1.023 | 0.163..1.317 |
| psg_bdiv2_d4 | CK↓→Q | 1.550/0.897 | 2.502/0.911 | 0.963/1.129 | 0.120..1.182 | 0.100..1.024 | 0.205..1.314 |
| psg_fs_latch | CK↑→Q | 0.198/0.214 | 0.339/0.217 | 0.113/0.210 | 0.151..1.220 | 0.112..1.092 | 0.233..1.364 |
| psg_b_latch_d2 | CK↑→Q | 0.434/0.203 | 0.666/0.252 | 0.278/0.200 | 0.079..1.217 | 0.058..1.097 | 0.131..1.337 |
| psg_b_latch_d4 | CK↑→Q | 1.118/0.576 | 1.897/0.593 | 0.654/0.770 | 0.097..1.207 | 0.071..1.081 | 0.165..1.327 |
| psg_win_ff | CK↑→Q | 0.423/0.851 | 0.558/1.285 | 0.341/0.616 | -0.034..1.254 | -0.016..1.133 | -0.029..1.359 |
| psg_sel_latch (track) | CLK→Q | 0.150/0.149 | 0.258/0.152 | 0.073/0.134 | 0.173..1.219 | 0.114..1.090 | 0.350..1.344 |
| psg_c2c_diff | IN→OUT | 0.647/0.675 | 0.860/0.832 | 0.517/0.579 | -0.014..1.214 | -0.016..1.096 | -0.011..1.331 |
| psg_c2c | IN→OUT | 0.183/0.161 | 0.232/0.260 | 0.149/0.102 | -0.034..1.247 | -0.042..1.125 | -0.027..1.355 |
| psg_ctrl_gate | A→CTL | 0.189/0.581 | 0.292/0.950 | 0.134/0.365 | -0.050..1.211 | -0.049..1.090 | -0.047..1.331 |

VBN (voltage_map): 0.543 V tt, 0.599 V ss, 0.492 V ff. The biased ÷2/latch levels are at 4–8 ns periods
(they settle); at their operating rates the swing is smaller (docs/circuits.md).

## Not done / limits

* No setup/hold (or latch D→Q) constraints, no internal/leakage power.
* Only the tt file's numbers are compared with a regeneration in `make test`; ss and ff are checked
  by structure, OpenSTA and `make liberty`'s re-simulation (c).
* The re-simulation check (c) uses the same bench and measurement code as the characterization,
  so it guards the committed numbers (stale or edited files), not the method itself.
* vol/voh are extremes of the run (spikes included), not settled levels.
* The selective latch's hold mode (ON & !OFF) is not modelled; ON/OFF have no arcs or capacitance.
