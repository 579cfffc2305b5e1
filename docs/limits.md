# Every gate at its limit and one step past

Each check that gates a cell, a block or a report has, in `make test`, a case exactly at its limit that passes
and a case one least step past it that fails, on each side it judges; a check over several items (cells, pairs,
corners, pins, nets, select pulses) has a case where one item alone fails; every worst, least or greatest value
that is judged, reported or written is tested on unequal inputs in both orders. The least step is the kit's grid
(0.005 µm) for geometry, one site (0.48 µm) for a tapless run, and for a figure the last digit it is written with.
Planted geometry and file changes are patches under `tests/cases/faults/limits_*/` (the protocol of
`tests/faults.py`); numbers are fed straight to the judging functions.

| gate | at its limit and one step past | single item | file |
|---|---|---|---|
| kit DRC | M1.a, M1.b, Gat.a, Gat.b, Act.a, Act.b drawn at the rule beside the bias mirror's own shapes (clean) and 0.005 µm under it (that rule alone); the kit's LU.b: the longest tapless run within 20 µm of a tap passes, one site longer is marked | one row of a batched DRC one step under M1.a (M1.b), two rows at the rule | `tests/test_limits_drc.py` |
| tap policy | a run of `max_tapless_run` gets no tap, one site longer one more tap (the template keeps `lu_margin` inside LU.b, so the kit DRC passes both) | – | `tests/test_limits_drc.py` |
| QA pair symmetry | exact mirror passes; one half 0.005 µm wider / narrower, a contact moved 0.005 µm each way, a load resistor 0.005 µm longer / shorter, a Metal3 wire 0.005 µm longer / shorter fail; a stray shape exactly at the 0.5 µm window passes, 0.005 µm inside fails | one pair of `psg_cml_dlatch`'s four damaged at a time | `tests/test_limits_qa.py` |
| QA bias track | the template's box passes; moved up / down, wider / narrower at either edge by 0.005 µm fail, each message naming the track's net | – | `tests/test_limits_qa.py` |
| LEF check | a pin rect moved 0.005 µm each way, grown and shrunk at each edge, SIZE one step wider / narrower / taller / shorter: each fails, naming that pin or SIZE alone | one pin of eleven; each term (drawn metal, pin shape, pin covered) alone | `tests/test_limits_views.py` |
| XOR against the kit | a kit cell shifted by one grid step is still caught; a score just under `SUSPICIOUS` is flagged, exactly at it not | the nearest kit cell is the least score over cells and orientations, in either order | `tests/test_limits_views.py` |
| Liberty re-simulation (10 %) | an entry exactly at the tolerance passes (each entry type, above and below, tt/ss/ff), 0.1 ps past fails | one entry of one arc past, in an ss and an ff library | `tests/test_limits_liberty.py` |
| Liberty regeneration | each kind (time, voltage, capacitance; relative and absolute) exactly at its tolerance passes, one written step past fails, up and down | one number of an ss and an ff library | `tests/test_limits_liberty.py` |
| the 8/9 count | d exactly T passes, 0.1 ps under fails; 0.1 ps under 1.5T passes, 1.5T fails; the held L level at 0.1 V passes, 1 mV under fails; one Clk period more or fewer in one Fout period fails; a run one Fout period short fails | one select pulse; ss failing alone (claim and benchmark) | `tests/test_limits_count.py` |
| input-rate budgets | a net at exactly 20.00 fF (a swallow net 15.00 fF) passes, 0.01 fF over fails | one net over among nets 0.01 fF inside | `tests/test_limits_misc.py` |
| targets operators | each operator at its target and one written step past, each side; a yes/no figure never meets a number | – | `tests/test_limits_misc.py` |
| block slack | setup and hold exactly at `slack_min_ns` pass, 1 ps under fails; 0 against 0 passes | one corner (typ, slow, fast) alone, setup and hold | `tests/test_limits_misc.py` |
| CI time | the sum of test times exactly 110 min passes (2000 tests of 3.300 s), 1 ms over fails, in the table and in the targets row | – | `tests/test_limits_misc.py`, `tests/test_citime.py` |
| headroom margin | Vds − Vdsat exactly 0.050 V passes, 1 mV under fails | – | `tests/test_limits_misc.py` |

Both orders: the least held level and the fmax table (least over clock amplitudes) in `tests/test_limits_count.py`;
the larger supply, the swallow sweep's least maximum over amplitudes, the headroom worst values and the
datasheet's `high_min` / `low_max` in `tests/test_limits_misc.py`; the levels written to Liberty in
`tests/test_limits_liberty.py`; the nearest kit cell in `tests/test_limits_views.py`.

## What the cases found, and what was changed
Found by running each file (`pytest tests/test_limits_<name>.py`) on main at c11a419, before the changes below,
which came with the tests in 62d89a9 and 218c0fd:

- A case at its limit failed on floating-point sums or on two roundings, and now passes: a net exactly at its
  budget (a `20f` card sums to 20.000000000000004 fF; the budget now judges the figure as written,
  `psg/verify/parasitics.py`); a select pulse exactly T wide at 0.75 GHz (the widths were written at 0.1 ps, the
  period at 0.01 ps; both are now written at 0.1 ps, `psg/prescaler.py`, `psg/package.py`); a Liberty entry
  exactly 10 % from its re-simulation (13 of 24 such ties were reported; `psg/views/libcheck.py`); a sum of test
  times of exactly 110 min (`psg/citime.py`, which now writes and judges the sum at junit's 1 ms step); a headroom
  margin of exactly 0.050 V (`psg/circuits/headroom.py`).
- A case one step past passed, and now fails: a LEF pin rect shrunk by one grid step (the check only asked that a
  rect lie inside its pin shape; it now also asks that the rects cover the pin shapes, `psg/views/lefcheck.py`);
  rows at two clock amplitudes at one frequency read as passing when the passing one came first (`fmax_table` and
  the targets' `max_pass_ghz` now take the least over the amplitudes); a figure `false` met a row `== 0`
  (`psg/targets.py`).
- The bias-track deck's messages for a template track began with ': ' (no net name): they now name the net.
- Open (rows `limits_qa_*` in params/targets.yaml): the pair-symmetry deck fails a copy with one pair's half one
  step wider or narrower, or a load resistor one step longer or shorter, but names a second pair too: its
  comparison window (0.5 µm around a pair) takes in a neighbour's implants.

Not tested here, left as they are: the pair-symmetry deck compares routing up to Metal3 only (`psg/verify/qa.py`
`ROUTE_LAYERS`); the Liberty re-simulation reads the first arc of each cell at one grid point.
