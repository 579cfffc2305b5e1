# Independent checks of the Liberty views

    taskset -c 4 .venv/bin/python -m pytest -q -p no:cacheprovider tests/test_liberty_indep.py   # in make test

The Liberty files (`lib/liberty/psg_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`, corners tt, ss,
ff) are written by the characterizer (`psg/views/liberty.py`); its own checks ("Liberty views", section "Checks")
re-run the same bench and the same measuring code. `tests/test_liberty_indep.py` measures every cell again
with a bench and measuring code of its own and compares every entry type the library writes.

## Independent checks

### The bench (`tests/cases/liberty_indep/bench.sp.j2`, `tests/test_liberty_indep.py`)

* One ngspice deck per cell and corner (33 decks), holding several copies of the extracted cell
  (`psg.views.liberty.extracted`: Magic RC, the cell between tap slices; extracted once for the three
  corners). Each copy has its own VDD source (its supply current alone), its own drivers and its own
  output loads; VBN comes from one ideal 20 µA into the bias diode (params/leaves.yaml `biased`), fed from
  a supply of its own. Models, VDD and temperature from params/corners.yaml.
* Drive: **tanh-shaped edges** from a behavioural source (not linear ramps), through a 0 V source that
  measures each pin's current. Levels as the library states for the pin kind (params/liberty.yaml `levels`:
  leaves.yaml `clock_in`, 0.15–0.95 V, or 0..VDD); a differential pair gets complementary edges.
* Points **between** the table's index points (slews 20/80/250 ps, loads 2/5/15 fF): copy A 200 ps / 3 fF,
  copy B 40 ps / 11 fF. The tables are interpolated bilinearly at the **measured** 20–80 % input slew of
  the causing edge and the load.
* Clocked cells: the clock toggles every period; data (latches, `psg_win_ff`) changes at 0.75 of the
  period after the clock's rising step (A, B) and, in a third copy C (A's slew and load), at 0.60.
  Combinational cells: each input (pair) toggles in copies of its own, the others at their static levels;
  an input pair that only ever sits static (the selective latch's ON/ONB, OFF/OFFB) toggles in one more copy
  (S), for its capacitance and to see whether an output follows it.
* Periods: the cell's own (params/liberty.yaml `period_ps`, 2 ns by default), at least 4 ns for
  `psg_win_ff` and `psg_c2c_diff`, whose outputs land 0.9–1.3 ns after a slow edge's start at ss: every
  output edge must land before the next input step. 4 periods, the last 2 measured; maximum step period/1000.

### What is measured, and how

* **Edges and senses are measured, not read from the parameters.** Each output crossing of the middle of
  its own swing is attributed to the latest input step before it (the step is where the tanh edge starts,
  0.25 % of its swing). Its direction against the input's gives the sense (`positive_unate` when rise
  follows rise and fall follows fall, `negative_unate` when opposite, `non_unate` when mixed) or the clock
  edge (`rising_edge` / `falling_edge`: the direction of the clock's non-inverting pin). For clocked cells
  with data, an edge of copy A counts as a clock arc only when copy C (data moved by 0.15 of a period) has
  the same edge within 2 % of a period: an output that moves with the data is not a clock arc.
* Delay: from the causing input's reference (P = N of a pair, the middle of a single-ended swing; measured
  on the waves) to the output's mid-swing crossing, **signed**: an output that crosses before the input's
  middle gives a negative delay. Transition: 20–80 % of the output's own swing. Swing: the extremes of the
  output over the measured periods (the library's convention: "Liberty views", "How the numbers are made").
* Glitches: a crossing and its return within a quarter period, with no crossing of the output minus its
  complement (Q/QB, OUT/OUTB, M/MB, S/SB, CTL/CTLB) from 5 % of a period before to 5 % after, is a common-mode
  excursion and not timed (recorded per copy). An output "switches" in a copy only when its settled levels
  (just before each input step) span at least 25 % of the input swing.
* Input capacitance: the charge the pin's driver delivers while the pin itself moves from 10 % to 90 % of
  its swing, over 80 % of the swing (median over the measured edges, both copies).
* Output levels: the extremes of each output in the copies that toggle an arc's input, against `vol`/`voh`.
* Static power: the cell's supply current in each static state it passes through (the mean over the last
  2 % of a period before each input step) × VDD; `cell_leakage_power` (and `leakage_power () { value }`,
  which must equal it) must lie in that range, widened (tolerances below).
* Energy: the supply energy of the measured periods above the **library's** static power
  (VDD·∫I dt − leakage·span) against the sum of the `internal_power` entries (rise_power/fall_power of the
  output pin for the related pin of each timed output edge in the span, interpolated like the delays): what
  a power tool computes from the library for that waveform.
* The library's corner: its name, `nom_voltage`, `nom_temperature` and every pin's `input_voltage` group
  (vil/vih = the drive levels of that corner).
* A missing library, a missing cell, pin or arc, an arc in the library that the bench does not see, a
  table that does not parse or has the wrong shape, an output that does not switch, and an ngspice error
  each fail the check (tests `test_garbled_library_fails`, `test_simulation_that_does_not_switch_or_crashes_fails`).

### Tolerances, and why

| entry | limit | why |
|---|---|---|
| cell_rise/fall, rise/fall_transition | 30 % or 15 ps | edge shape (tanh vs linear) and interpolation: measured/table 0.80–1.21 at tt, 0.88–1.18 at ss over the entries within tolerance (ff 0.83–1.21; the widest: the selective latch's fall_transition at 200 ps); a halved or doubled entry then reads 1.6 or 0.6 at worst. 15 ps: entries near zero (negative delays), far above the 0.1 ps written precision and the time step |
| capacitance | 35 % or 0.5 fF | a different window (10–90 % of the pin's own edge vs the characterizer's ramp): measured/table 0.88–1.26 over the corners; doubled reads 0.63 at most |
| vol, voh | 80 mV | extremes include edge-coupling spikes that depend on the edge shape: −32..+40 mV seen; min for max moves both by the swing (> 0.8 V); the ss levels for the ff ones move voh by 0.24 V |
| leakage | the measured states' range, each end widened by 15 % of it or 0.2 µW | a CML cell's current differs between its states (e.g. psg_fs_latch 94–129 µW at tt); a CMOS cell's quiet windows still carry ~0.1 µA of an edge's tail, so its nW static power is bounded, not resolved |
| energy above static | 30 %, 2 fJ, or 2 % of the library's static energy over the span | a CML cell's energy above static is a small difference of two large numbers |

Where a swap of rise and fall is not detectable: entries whose rise and fall differ by less than the
tolerance (the selective latch's and the ÷2's CML outputs at the fast-input point, e.g. sel_latch tt
cell_rise/cell_fall 0.150/0.149 ns at 80 ps). There the swap is harmless: either value is within 30 % of
what the cell does. The planted swap (`psg_ctrl_gate` A→CTL, rise ≈ 0.19 ns, fall ≈ 0.58 ns at tt) is caught.

### Planted faults (`tests/cases/faults/liberty_indep/`, `test_fault_is_caught[...]`)

Each applied to a copy of a committed library; the check judges the damaged cell on the original (must
pass) and on the copy (must fail): delay halved (psg_fs_div2 CK→Q cell_rise), rise/fall swapped
(psg_ctrl_gate A→CTL, delays and transitions), sense flipped (psg_c2c_diff IN→OUT), edge flipped
(psg_fs_div2 CK→Q falling → rising), capacitance doubled (psg_win_ff CK), levels min for max (psg_c2c OUT),
internal power doubled (psg_c2c IN→OUT; needs a library with power groups), and the ff library declaring
itself the ss one (name, voltages including the CMOS input levels, temperature), given as the ss library and
judged on every cell whose entries pass on the committed ss library.

### What is found on the committed Liberty (with power, regenerated at 903c69b)

Run: `taskset -c 4,5,6,7 .venv/bin/python -m pytest -q -p no:cacheprovider -n 4 tests/test_liberty_indep.py ...`
on the tree committed next after 1f69051 (the commit that adds this section); records
`build/measured/liberty_indep_<corner>.json`; rows `liberty_indep_tt`, `_ss`, `_ff` of params/targets.yaml stay
open while they hold findings. 351 entries compared per corner; findings tt 9, ss 9, ff 17.

* Fixed by the regenerated library (each was a finding on 3d9bff7's files, below): the period-added negative
  delays of `psg_sel_latch` and the glitch-timed `psg_fs_latch` row at ff, the selective latch's select-pin
  capacitances, the missing power groups.
* Leakage, every corner: `psg_c2c_diff` writes one static state (IN low: 8.9 nW at tt); its other state (IN
  high) draws about 81 µW (pair on a VBN tail with a mirror load: the tail current flows only when the diode
  side conducts). The library states one value for a state-dependent static power (ratio bench/table 4628 at tt,
  1282 at ss, 7281 at ff).
* Internal power, every corner: the supply energy above static of `psg_bdiv2_d2`/`_d4` (1.57–1.82),
  `psg_b_latch_d2` (1.33–1.54) and `psg_c2c_diff` (1.45–1.52) exceeds the sum of the output-pin entries: the
  characterizer drops the energy of windows in which no output switches (a ÷2's clock-rise window, a latch's
  data edges while it holds), and `psg_c2c_diff`'s state-dependent static current lands in its windows. At ff
  also `psg_fs_latch` (1.71–1.73, both sides negative) and `psg_win_ff` (0.22–0.32).
* Timing at ff: `psg_b_latch_d2` CK→Q/QB fall_transition at 40 ps, 11 fF (0.65/0.66): the characterizer takes
  the output levels as the run's extremes, and a 20 ps data edge kicks the held low output from about 0.15 V to
  0.062 V, widening the swing so that its 20–80 % band reaches into the slow tail of the fall (from the
  characterizer's own waves: 0.393 ns with the extremes, 0.289 ns with the settled levels at 20 ps, 2 fF).
  `psg_sel_latch` CLK→Q fall_transition at 200 ps, 3 fF (1.31): the characterizer's own runs agree with its table
  with either level choice; the difference is most likely the input edge shape (tanh against linear ramps), not
  confirmed.
* A second power form (two static states with `when`, each window's energy above the static current of the
  state it ends in, input-pin internal power for windows with no output switching) and settled output levels
  were drafted but not finished: the settled levels make `psg_c2c_diff`'s ss run at 250 ps / 15 fF cross its
  middle twice in one window, which the characterizer refuses. Not in the product; the findings above stand.

### What was found on 3d9bff7's lib/liberty/ (before the regeneration)

Run: main 3d9bff7 with this check added (uncommitted working tree), `taskset -c 4 .venv/bin/python -m pytest -q
-p no:cacheprovider tests/test_liberty_indep.py` (one core: extraction 26 s, tt 61 s, ss 61 s, ff 63 s, the
whole file 3 min 34 s; 55 passed, 1 failed: the power fault, below).
Records: `build/measured/liberty_indep_<corner>.json` (`ratio_measured_over_table_off`).

* tt and ss: all 306 compared timing, capacitance and level entries within tolerance (15 findings each: the
  4 capacitances and the 11 cells without power, below).
* ff, 12 entries off (27 findings with the 4 capacitances and the 11 cells without power):
  * `psg_fs_latch` CK→Q/QB at 200 ps, 3 fF (the 250 ps row): cell_rise table 0.72/0.96 ns, measured
    0.018/0.017 ns (ratio 0.02–0.03); cell_fall 0.52 vs 0.19 ns (0.37); transitions 0.32–0.48. At the 40 ps
    point the same arcs agree within 4 %. With a slow clock edge the latch output makes a common-mode
    excursion on the clock's falling edge (Q crosses its middle and returns while Q − QB keeps its sign).
  * `psg_sel_latch` CLK→Q/QB cell_rise at 200 ps, 3 fF: table 1.40 ns (its 250 ps row holds 1.96 ns at
    2 and 5 fF), measured −0.020/−0.018 ns: the output crosses before the clock's middle, and the table
    holds the delay with the 2 ns period added. fall_transition 0.19 vs 0.25 ns (1.31).
  * `psg_b_latch_d2` CK→Q/QB fall_transition at 40 ps, 11 fF: table 0.41/0.40 ns, measured 0.27 ns
    (0.65/0.66); the table's 20 ps row (0.39–0.46 ns) is above its 80 ps row (0.29–0.40 ns).
* Every corner: the selective latch's ON, ONB, OFF, OFFB carry no capacitance (library default 0); measured
  5.8–9.2 fF.
* Power: main's files have no `cell_leakage_power`, `leakage_power` or `internal_power` groups; the check
  reports each characterized cell (11 per corner), and the planted fault `liberty_indep_power_doubled` cannot
  be applied to them (its patch finds no internal_power rows: the test fails until a library with power
  groups is committed).
* Not library entries, seen by the bench: at ff the selective latch's Q moves 0.13 V when OFF/OFFB toggle
  with the clock held low (below the 25 % switching share: not timed), and Q makes common-mode
  excursions when ON/ONB toggle with the clock held.
