# Project QA decks (issue 4)

Two KLayout decks in `qa/`. They check what the kit's DRC and LVS do not see. Both run in batch.
Each one writes a report database (`.lyrdb`, opens in KLayout's marker browser) and a text report.
It exits 0 when the cell is clean, 1 when there is a violation, and 2 when the input cannot be used:

    klayout -b -r qa/bias_track.lydrc    -rd gds=X.gds -rd top=CELL -rd spec=spec.json \
            -rd report=out.lyrdb -rd text=out.txt
    klayout -b -r qa/pair_symmetry.lydrc -rd gds=X.gds -rd top=CELL -rd spec=spec.json ...

From Python (`psg/verify/qa.py`):

    spec = qa.spec_for(slice, template, pairs=[...])       # dict, written to spec.json
    r = qa.run("bias_track", gds, top, spec, run_dir)      # {"pass", "violations", "notes", "seconds", ...}

`run` takes the verdict from the exit status and the text report together (`RESULT PASS|FAIL`,
one `VIOLATION<TAB>check<TAB>message` line per finding). If the two disagree, no report was
written, the text report has a line of another kind, no `RESULT` line (cut off) or a `FAIL` count other
than its violations, it raises `QaError` rather than return a verdict (tests/test_gates.py).

Both decks extract connectivity the same way: `RBA::LayoutToNetlist` on the flattened cell, with
SD = Activ − GatPoly (source/drain), and the stack
SD/GatPoly – Cont – Metal1 – Via1 – Metal2 – Via2 – Metal3 – … – Metal5. The stack and every layer
number come from the spec (`psg.tech`, the kit's `sg13g2.lyp`). None is typed into the Ruby.

## Spec (JSON)

| key | meaning | source |
|---|---|---|
| `width`, `height` | slice size, µm | `Slice.width`, template |
| `layers` | `{"Metal3": [30, 0], "Metal1.text": [8, 25], ...}` | `psg.tech.layer` |
| `connect` | layer pairs of the connect stack (`SD` is derived in the deck) | `qa._connect()` |
| `rails` | `[{"net", "layer", "y", "width"}]`: VSS/VDD/VSS | template |
| `bias.layer`, `bias.width`, `bias.tracks` | `[{"net": "VBN", "y": 0.96}]`, further nets at y + k·pitch | template |
| `bias.gate_fingers` | per bias net: Σ ng·m of the devices gated by it | the slice's schematic (`Circuit`) |
| `bias.sd_allowed` | per bias net: does any device have its drain/source on it (the mirror's diode) | schematic |
| `pairs` | `[{"name", "nets": [A, B], "by": "gate"\|"drain"\|"res"}]`, checked against the schematic | per-cell description |
| `axis_x` | the pairs' mirror line, µm (the slice's vertical centre line) | `width / 2` |
| `margin` | µm around the pair's Activ in which layers must mirror (default 0.5) | `spec_for(margin=)` |
| `sym_layers` | Activ, GatPoly, Cont, Metal1, and a poly resistor's PolyRes, SalBlock, EXTBlock, pSD: compared inside the device window | `qa.SYM_LAYERS` |
| `route_layers` | Metal1, Via1, Metal2, Via2, Metal3: compared over the whole net | `qa.ROUTE_LAYERS` |
| `label_layers` | metals whose `.text` labels name nets | Metal1..Metal5 |

## `qa/bias_track.lydrc`, "Bias track"

For each track in the spec, the deck finds the net by probing the bias layer at (width/2, y).
If nothing is there, it uses the net's label on `Metal3.text`. It then checks:

- **placement**: the net's bias-layer shapes cover the template box (0..width, y ± w/2). The part
  that spans the whole cell width (eroded along x by width/2) must have exactly that y extent. A
  track that is moved, wider or off-grid is reported, and so is a missing one. Via landings on the
  track do not count, because they do not span the full width.
- **edges**: the track reaches x = 0 and x = width, so abutment joins it.
- **rails**: the net is flooded through the whole stack and must be none of the rail nets (probed at
  each rail). This is a check on connectivity, not on overlap. A Metal1 short deep in the device
  area is caught even though no track shape touches a rail.
- **sd**: the net reaches no source/drain Activ unless `sd_allowed`.
- **gates**: the number of gate fingers (GatPoly ∩ Activ) on the flooded net must equal
  `gate_fingers`. A tail whose gate is cut off, or tied to a rail instead of the track, changes
  the count.

Notes in the text report give the measured counts, for example "16 gate finger(s) on the net,
schematic says 16".

## `qa/pair_symmetry.lydrc`, "Pair symmetry"

For each pair, the deck finds each half from its net label (`LAYER.text` whose string is the net name),
probes the drawn layer under the label and floods the net. The half's devices are the Activ islands
that carry a gate finger on the net (`by: gate`) or a source/drain region on it (`by: drain`), or the
poly resistors with a head on the net (`by: res`: the PolyRes bodies touching the net's GatPoly, with both
heads; docs/resistors.md). Then:

- **symmetry**: the window is the bounding box of half A's islands joined with half B's islands
  mirrored about x = `axis_x`, grown by `margin`. Each sym layer inside that window, mirrored, is
  XORed with the same layer inside the mirrored window. Any residue is reported, with the pair, the
  layer and the area, and its shapes go to the lyrdb. The window spans both rows when a half has
  devices in both rows, such as a drain net that joins a lower and an upper device. The mirror is
  only ever vertical (x → 2·axis_x − x). The upper row is the MX image of the lower row, so it is
  compared like the lower row.
- **routing**: each half's own nets are the pair net plus the source/drain nets of its devices that
  the other half does not share (for a gate pair, its drain). Each layer of half A's own nets,
  mirrored, is XORed with half B's over the whole net, with no window. A drain route that jogs
  differently in one half is caught even far from the devices.
- **labels / devices**: a pair net with no label, a label that lands on nothing, or a net that
  reaches no gate or drain is a violation. It never counts as a pass.

The pair description comes from the cell's parameters (`spec_for(..., pairs=[...])`). `spec_for`
rejects names that are not in the schematic, and pairs where no device has its gate or drain on the
net. No coordinates are passed in.

## Tests (`tests/test_qa.py`) and what each negative case proves

Test cell: `tests/cases/sym_pair_cell.py` (`qa_sym_pair`, 4.8 µm, for tests only). It has an input NMOS
pair (D/DB by gate) in the lower row, a load NMOS pair in the upper row (drains Q/QB, gates on VBN
through a centre riser) and Metal2 drain risers. The right half is the left half placed mirrored. Kit
DRC reports only LU.b, which is expected for a tapless slice checked on its own.

Each damage of a drawn slice is a fault script in `tests/cases/faults/<cell>/<fault>.py` (psg_bias_mirror/, psg_fill_4/, qa_sym_pair/) (a KLayout script
that the test runs on a copy of the freshly drawn GDS; its first line says it is a deliberate test bug); the
test runs the deck on the original and on the copy and records both verdicts for `reports/damage.md`.

| test | damage | must report | proves |
|---|---|---|---|
| `bias_track_clean_slices[*]` | none: tap, fills, mirror | pass, finger count = schematic | no false alarm; the count is measured (mirror 16) |
| `bias_track_sym_cell_clean` | none: 4 non-diode gates on VBN | pass | gates reached through a riser, no S/D |
| `damaged_mirror[mirror_m2_via_stub_to_vss]` | Metal2 + Via1 from the track's Via2 onto the VSS rail | rails | track merged onto VSS |
| `damaged_mirror[mirror_m1_short_to_vss]` | Metal1 from the REF gate bar to the VSS rail | rails | connectivity, not overlap: no track shape touches the rail |
| `damaged_mirror[mirror_track_up_0_48]` | track, pin and label one pitch up | placement, edges, gates | moved track (and it no longer feeds the gates) |
| `damaged_mirror[mirror_track_down_0_02]` | track 0.02 down | placement ("spans 0.81..1.07"), edges | exact y |
| `damaged_mirror[mirror_track_wider]` | track 0.05 wider, still covering the template box | placement only | the full-width band check alone (coverage passes) |
| `damaged_mirror[mirror_track_short_of_left_edge]` | track starts at x = 0.3 | edges (x=0), placement | abutment connection |
| `damaged_mirror[mirror_out_gate_bar_cut]` | slit through the OUT gate bar | gates ("8 … has 16") | gate count from the schematic |
| `bias_track_shortened_fill_fails` | fill's track short of x = 0 | edges | same on a device-less slice |
| `bias_track_sd_not_in_schematic_fails` | spec from a schematic where REF is not a diode | sd only | S/D touch only where the schematic puts it |
| `bias_track_exit_status_in_batch` | none / stub | exit 0 / exit 1 | raw `klayout -b` exit status, not only the report |
| `pair_symmetry_clean` | none | pass; D: 1 island, 2 gates; Q: 2 islands | halves found from labels |
| `pair_one_finger_fewer_same_w_fails` | DB: 1 × 1.0 µm finger instead of 2 × 0.5 (same W in the schematic) | symmetry GatPoly (pair in) | total-W-equal halves still caught |
| `pair_other_finger_width_fails` | DB fingers 0.6 µm | symmetry Activ (pair in) | width difference |
| `pair_other_load_width_fails` | QB load fingers 0.6 µm | symmetry (load), nothing for pair in | by-drain halves; the windows are per pair |
| `pair_moved_contact_fails` | one contact 0.02 µm up | symmetry Cont only | a single moved cut |
| `pair_drain_routing_changed_fails` | Metal2 stub on QB's riser (Metal2 is no sym layer) | routing Metal2 only (load and in) | whole-net routing compare |
| `pair_missing_label_fails` | spec net DX has no label | labels | no silent pass |
| `pair_wrong_axis_fails` | axis off by one site | symmetry | the axis is used, not assumed |
| `pairs_checked_against_schematic` | unknown net / wrong `by` | ValueError | spec validation |

Run: `PDK=ihp-sg13g2 .venv/bin/python -m pytest -n 2 tests/test_qa.py`. Each klayout run took about 2 s (measured at 9200419, not re-measured since).

Limits: `sd_allowed` is a yes/no per net. It does not count the diode's drain regions, so an extra
drain on an already-allowed net is not caught here; LVS sees that. The decks flatten the cell, so
they check slices and flattened rows alike.
