# Liberty views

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
* **Pairing of edges** (`liberty.pair_edges`): every level change of a driven input is an *event*,
  starting where its ramp starts; its *window* runs to the next event's start. Each crossing of an
  output's middle level belongs to the window it lies in, so each output edge is timed from the input
  event that caused it:
  - one crossing in a window is an edge; it must lie in the window of the arc's own event (the clock
    edge of a sequential arc; for a combinational arc the input edge of the direction its unateness
    gives), else the run stops with one line naming the cell, corner, run and arc (`... Q falls at
    5.389 ns in the window of CK falling at 5.200 ns, not after CK rising: arc CK->Q cannot be
    measured at this point`). An edge is never timed from another event, nor with a period added.
  - **negative delays** are written as such: an output that crosses its middle after the causing
    ramp starts but before the ramp's middle has a negative delay (ff `psg_sel_latch` CLK→Q
    cell_rise at 0.25 ns input transition: −0.0365 / −0.0243 ns at 2 / 5 fF; the previous pairing,
    with the latest reference before the crossing, wrote 1.9635 / 1.9757 ns, a period added).
  - two crossings that leave the output where it was (a glitch through the middle) are not an edge:
    kept out of the tables and written as a comment in the cell group when the output and its
    complement keep their order throughout the window (Q − QB keeps its sign: a common-mode
    excursion that a differential input does not see); otherwise the run stops naming the arc. More
    than one crossing with a net change in one window also stops it (which one is the edge cannot be
    told).
  - the benches are laid out so that every edge falls in its own event's window: `psg_win_ff`
    (select outputs up to ~1.4 ns after CK rises at ss) runs at a 4 ns period with D toggling at
    0.75 T, while CK is low (before: 2 ns, D at 0.25 T, where Q's edges fell after the D event or
    after CK fell).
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
  charge, not a small-signal gate capacitance. **Every input pin is measured**: pins that no arc run
  toggles (the selective latch's ON, ONB, OFF, OFFB) get a run of their own per pin at the check
  point: that pin toggled between the cell's levels (rise and fall once a period, as a clock), every
  other input static at its `static` level (CLK low, CLKB high), the same charge / swing. The writer
  stops with one line (`<cell> <corner>: input pin <pin> has no measured capacitance`) when an input
  pin has none. tt: ON 8.20, ONB 6.82, OFF 5.59, OFFB 6.07 fF (ss 8.00 / 6.46 / 5.41 / 5.93, ff 8.44
  / 7.18 / 5.82 / 6.28); they were 0 (undeclared) before. They are driven at the cell's CML levels
  (0.15 … 0.95 V), like its `input_voltage`; in the chain the window flip-flop drives them rail to
  rail, so the charge there is larger than this figure by up to the swing ratio.
* **Leakage power** (`cell_leakage_power` and `leakage_power () { related_pg_pin : VDD; value }`,
  the same value, pW): VDD × the mean VDD current of a static run per cell and corner (run
  `(static)`): the inputs first toggle as in the arc run for 3 periods (ending at their initial
  levels) and are then held at their initial levels for 2 periods; the mean over the last one.
  Held from t = 0 instead, ngspice's operating point leaves every sequential cell in its balanced
  (metastable) state at ss (Q = QB, e.g. `psg_win_ff` drawing 145 µA through its NAND pair instead of
  117 µA), so the run checks that each output pair ends apart. For a CML cell this "leakage" is its
  bias current, the static power that STA tools add per instance.
* **Internal power** (`internal_power () { related_pin; rise_power (psg_energy); fall_power
  (psg_energy) }` per output pin and related pin of its timing arcs; `power_lut_template
  (psg_energy)` indexed like the delays): energy per output transition in pJ (voltage_unit ×
  capacitive_load_unit) = VDD × ∫ (I_VDD − I_static) dt over the window of the causing event (from
  that event to the next input event), shared equally among the cell's outputs that switch in that
  window (Q and QB each get half), the median over the measured windows. The bias reference draws
  its 20 µA from ground in the bench (`IREF 0 vbn`), so I_VDD is the cell's own. **The load's own
  charge is not subtracted**: in a CML stage the supply current is the tail (or clock-device)
  current whichever side the load charges from — charging one output's load capacitance steers part
  of that current, it does not draw extra from VDD — so VDD × ∫ I_VDD is the energy the cell's supply
  delivers, load included, and there is no separate C·V² term to take out. (For the CMOS outputs of
  `psg_c2c*`, `psg_ctrl_gate` and `psg_win_ff`'s select pair the figure likewise includes the load's
  C·VDD² share.) An entry is negative where a cell draws less over that window than in its static state
  (tail-less latches, whose current follows the clock devices' gate voltages): tt `psg_fs_latch`,
  `psg_sel_latch` (down to −0.00189 pJ); ff also `psg_fs_div2` (`psg_sel_latch` down to −0.01475 pJ);
  none at ss. Mostly at the slowest input transition (0.25 ns).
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
re-characterized from freshly drawn and extracted slices (every cell, the 3×3 grid, 132 ngspice
runs with the capacitance and static runs, in a private folder) and compared with `lib/liberty/psg_typ_1p20V_25C.lib`: all text outside
numbers (groups, pins, arcs, table shapes) must be identical, every number within
`regen_tolerance` = max(0.5 % relative, absolute 0.2 ps for times / 1 mV for levels / 0.01 fF for
capacitances / 0.01 fJ for internal energies / 1 pW for leakage). The ss and ff files are rendered from the same runs and must have the same structure
(comments left out: the glitch notes come from each corner's own runs; numbers not compared: that would take two more characterizations). Why this tolerance: with canonical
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

(d) **Capacitances and power** (`libcheck.power_check`, run by `python -m psg.views.libcheck` and
`tests/test_liberty.py`): every input pin of a characterized cell has a capacitance above 0; each such
cell has `cell_leakage_power` and one `leakage_power` group (related_pg_pin VDD) of the same value;
each output pin one `internal_power` group per related pin of its timing arcs, with `rise_power` and
`fall_power` on `psg_energy` (indices equal to `psg_slew_load`'s) of the grid's shape. Negative
tests (planted faults in `tests/cases/faults/views/`): a copy without ON's capacitance, with
psg_fs_div2's leakage_power value changed, and without psg_c2c_diff OUTB's internal_power group each
fail with that one problem.

## Regeneration: written precision

A regeneration on a clean clone (`make cells`) must reproduce the committed files byte for byte:

* Extracted netlists are written in one canonical order (`psg.verify.pex.canonical`): Magic
  writes the coupling capacitors in a different order from run to run (and their sums move in the
  6th digit), so ngspice summed the same matrix in another order and a regenerated Liberty
  differed in its last digit (found in the landing check of the issue "The users' landing check, whole"). Every parasitic R/C card now has its nodes sorted, the
  cards are sorted and renumbered, and each value is rounded to 4 significant digits.
* Liberty numbers are written with: times 4 decimals of ns (0.1 ps), capacitances 5 decimals of
  pF (0.01 fF), voltages and areas 4 decimals (0.1 mV, 0.0001 µm²), internal energies 5 decimals of
  pJ (0.01 fJ), leakage 1 decimal of pW.
* When `lib/liberty/` is rewritten, a number that differs from the committed one by at most one
  unit of its last written digit keeps the committed text (`liberty.keep_committed`, only for
  numbers with 4 or more decimals, only when the text outside numbers is unchanged). A change of
  two units or more is written. This holds a last-digit flip at a rounding boundary; it is not
  used by the checks, which compare with the tolerance above.

## Measured tables (check point: 80 ps input transition, 5 fF; first arc per cell; read from lib/liberty/)

Made by `taskset -c 6,7 .venv/bin/python -m psg.views.liberty --corners tt,ss,ff --jobs 2` on main 3d9bff7
with this change in the working tree (7 min 31 s on 2 cores, 132 runs per corner). Delays in ns
(rise/fall of the output); output levels = min..max of the pin in that run (including the coupling
spikes of the input edges, hence slightly outside 0..VDD for CMOS outputs); leakage = the cell's
static power; energy = the internal energy per output transition of that arc.

| cell | arc | tt rise/fall | ss rise/fall | ff rise/fall | tt vol..voh (V) | ss vol..voh (V) | ff vol..voh (V) | leakage tt / ss / ff (µW) | energy tt rise/fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| psg_fs_div2 | CK↓→Q | 0.300/0.165 | 0.463/0.205 | 0.173/0.141 | 0.111..1.274 | 0.084..1.105 | 0.179..1.437 | 247.454 / 127.571 / 469.877 | 23.05/23.23 |
| psg_bdiv2_d2 | CK↓→Q | 0.618/0.220 | 0.915/0.273 | 0.380/0.243 | 0.081..1.216 | 0.046..1.073 | 0.138..1.344 | 132.824 / 69.738 / 240.448 | 32.00/32.31 |
| psg_bdiv2_d4 | CK↓→Q | 1.123/0.611 | 1.895/0.626 | 0.634/0.813 | 0.108..1.204 | 0.079..1.069 | 0.179..1.330 | 39.522 / 19.667 / 72.919 | 17.44/18.40 |
| psg_fs_latch | CK↑→Q | 0.146/0.162 | 0.268/0.166 | 0.072/0.156 | 0.148..1.258 | 0.107..1.103 | 0.230..1.407 | 122.356 / 63.165 / 231.182 | 7.40/7.44 |
| psg_b_latch_d2 | CK↑→Q | 0.337/0.147 | 0.524/0.184 | 0.207/0.148 | 0.074..1.220 | 0.048..1.100 | 0.129..1.343 | 66.387 / 34.891 / 120.050 | 14.58/14.44 |
| psg_b_latch_d4 | CK↑→Q | 0.869/0.397 | 1.489/0.405 | 0.468/0.604 | 0.083..1.210 | 0.055..1.087 | 0.149..1.330 | 19.758 / 9.836 / 36.430 | 12.10/12.09 |
| psg_win_ff | CK↑→Q | 0.314/0.609 | 0.419/0.922 | 0.253/0.446 | -0.054..1.294 | -0.058..1.181 | -0.047..1.382 | 244.661 / 126.500 / 458.573 | 20.53/20.45 |
| psg_sel_latch (track) | CLK→Q | 0.107/0.121 | 0.195/0.122 | 0.043/0.108 | 0.172..1.232 | 0.111..1.102 | 0.338..1.362 | 122.311 / 63.416 / 226.641 | 6.10/6.15 |
| psg_c2c_diff | IN→OUT | 0.452/0.450 | 0.606/0.560 | 0.357/0.385 | -0.024..1.222 | -0.027..1.105 | -0.018..1.337 | 0.009 / 0.025 / 0.007 | 56.66/24.81 |
| psg_c2c | IN→OUT | 0.151/0.133 | 0.189/0.212 | 0.125/0.084 | -0.046..1.260 | -0.057..1.141 | -0.035..1.362 | 0.033 / 0.008 / 1.338 | 14.01/13.71 |
| psg_ctrl_gate | A→CTL | 0.149/0.435 | 0.225/0.707 | 0.108/0.276 | -0.071..1.217 | -0.072..1.097 | -0.064..1.337 | 0.000 / 0.000 / 0.000 | 7.66/14.35 |

VBN (voltage_map): 0.5432 V tt, 0.5983 V ss, 0.4911 V ff. The biased ÷2/latch levels are at 4–8 ns periods
(they settle); at their operating rates the swing is smaller (docs/circuits.md).

## What changed with the pairing, pin capacitances and power (same run as above)

| what | committed at 3d9bff7 | now |
|---|---|---|
| ff `psg_sel_latch` CLK→Q cell_rise [0.25 ns][2 fF], [0.25 ns][5 fF] | 1.9635, 1.9757 ns (a period added) | −0.0365, −0.0243 ns |
| ff `psg_fs_latch` CK→QB cell_rise [0.25 ns][2 fF] | 1.9961 ns | −0.0039 ns |
| ff `psg_fs_latch` CK→Q at [0.25 ns][5 fF]: cell_rise / cell_fall / rise_transition / fall_transition | 1.0092 / 0.6869 / 0.6781 / 0.6814 ns | 0.0088 / 0.2124 / 0.1688 / 0.2528 ns |
| `psg_sel_latch` ON / ONB / OFF / OFFB capacitance, tt | not declared (read as 0) | 8.20 / 6.82 / 5.59 / 6.07 fF |
| power | none | `cell_leakage_power` + `leakage_power` per cell, `internal_power` per output and related pin |
| `psg_win_ff` bench | 2 ns period, D at 0.25 T | 4 ns, D at 0.75 T (its edges fell after the D event or after CK fell) |
| every other number | — | re-characterized: the committed files predate the current extraction (tt `psg_c2c_diff` IN→OUT cell_rise [80 ps][5 fF]: committed 0.6470 ns; main's own `liberty.simulate` on today's extraction gives 0.4520 ns, this run 0.4520 ns) |

**The ff `psg_fs_latch` row at 0.25 ns, measured.** The ramps do not overlap (D's ramp ends 83 ps before
CK's starts) and Q follows the CK rise, not the data edge. What the old numbers held is a glitch at
the CK **fall**: while CK ≈ CKB during the 417 ps ramp, the held low output Q rises from 0.32 V to
0.99 V (above its own middle, 0.82 V) and returns within ~150 ps; QB stays at 1.23 V or above, so
Q − QB keeps its sign (0.34 V apart at the glitch's peak). The old pairing took those two crossings as edges
timed from the CK rise 1 ns earlier: cell_rise = median{1.010, 0.009, 1.010} = 1.009 ns, cell_fall =
median{0.213, 1.162, 0.213, 1.162} = 0.687 ns, and their transitions from the glitch's slopes. The
event pairing puts the glitch in the CK-fall window, records it (comment in the ff cell group) and
times only the edges after CK rises.

## Not done / limits

* No setup/hold (or latch D→Q) constraints. Internal power is per output transition only (no
  input-pin internal power for the clock's own toggling, no power for windows in which no output
  switches, e.g. a latch's D toggling while it holds); leakage is one value per cell (no `when`
  states).
* The re-simulation check (c) compares delays and transitions, not the energies or the leakage;
  those are compared in (b) (tt, `regen_tolerance` abs_fj 0.01 fJ, abs_pw 1 pW, or 0.5 %).
* Only the tt file's numbers are compared with a regeneration in `make test`; ss and ff are checked
  by structure, OpenSTA and `make liberty`'s re-simulation (c).
* The re-simulation check (c) uses the same bench and measurement code as the characterization,
  so it guards the committed numbers (stale or edited files), not the method itself.
* vol/voh are extremes of the run (spikes included), not settled levels.
* The selective latch's hold mode (ON & !OFF) is not modelled; ON/OFF have no arcs (their
  capacitance is measured at the cell's CML levels).
