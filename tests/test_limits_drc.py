"""The kit's DRC deck at its rules' values and one grid step past them.

For M1.a, M1.b, Gat.a, Gat.b, Act.a and Act.b: a shape planted on a copy of the bias mirror's sign-off row, exactly
at the rule's value (the kit DRC must pass it) and one grid step (the kit's 0.005 µm) under it (the kit DRC must mark
that rule and nothing else). The tapless run: the template's max_tapless_run and one site (the template's pitch) longer
are judged by the tap policy (psg.build.with_taps), the template's gate; the kit DRC passes both (the template keeps
lu_margin inside LU.b) and is judged at its own limit: the longest run within LU.b passes, one site longer fails. Two single-item cases of the
batched check: in one batched kit DRC of four slices' rows, one row carries a width (or a spacing) one grid step under
its rule, two carry it exactly at the rule and one is clean: only that row may be marked.

Every rule value is read from the kit (psg.tech.rule), never retyped; the fault patches under
tests/cases/faults/limits_drc/ read them the same way. All the planted rows and both tapless rows go through one run
of the kit's deck (psg/verify/drc_batch.py), each single-item case through one more.
"""
import klayout.db as db
import pytest

import faults
from psg import build, context, layout, targets, tech
from psg.cells import registry
from psg.draw import new_layout
from psg.template import load as load_template
from psg.verify import drc_batch
from test_cells import _probe      # the tapless slice with one small NMOS island that test_tapless_run_limit uses

pytestmark = pytest.mark.xdist_group("limits_drc")     # one worker runs the shared batched kit DRC once

REG = registry()
T = load_template()
MIRROR = "psg_bias_mirror"
SLICES = [MIRROR, "psg_tap", "psg_fill_1", "psg_fill_2", "psg_fill_4"]     # each in its sign-off row
STEPS = {"at": 0, "under": 1}       # grid steps under the rule's value
# rule as the deck names it, its key in the kit's sg13g2_tech_default.json, the patch, the layer, width or space
RULES = [
    ("M1.a", "M1_a", "limits_mirror_m1_a_stub", "Metal1", "width"),
    ("M1.b", "M1_b", "limits_mirror_m1_b_box", "Metal1", "space"),
    ("Gat.a", "Gat_a", "limits_mirror_gat_a_stub", "GatPoly", "width"),
    ("Gat.b", "Gat_b", "limits_mirror_gat_b_box", "GatPoly", "space"),
    ("Act.a", "Act_a", "limits_mirror_act_a_stub", "Activ", "width"),
    ("Act.b", "Act_b", "limits_mirror_act_b_box", "Activ", "space"),
]
TAPLESS = {"max_run": 0, "max_run_plus_one_site": 1}    # sites past the template's max_tapless_run


# ---- the tapless row: tap | fill... | probe | fill... | tap --------------------------------------------------------

def _fills(sites: int) -> list:
    return [REG["psg_fill_4"]] * (sites // round(REG["psg_fill_4"].width / T.pitch)) + \
        [REG["psg_fill_1"]] * (sites % round(REG["psg_fill_4"].width / T.pitch))


def _tapless_row(sites_past: int) -> tuple[list, float, float]:
    """The row of tests/test_cells.py::_run_row for a tapless run of max_tapless_run + SITES_PAST sites, and the
    x distances (µm) from the probe's island to the left and right tap slices. _run_row itself needs the same fill
    on both sides, which an odd count of sites does not allow: the odd site goes to the side that leaves the
    island farther from its nearer tap (the worse case for LU.b)."""
    probe = _probe()
    ly = new_layout()
    island = db.Region(layout.slice_cell(ly, probe, T).begin_shapes_rec(ly.layer(*tech.layer("Activ")))).bbox()
    left_gap, right_gap = island.left * ly.dbu, probe.width - island.right * ly.dbu
    sites = round((T.max_tapless_run + sites_past * T.pitch - probe.width) / T.pitch)
    best = None
    for nl in sorted({sites // 2, sites - sites // 2}):
        dl, dr = nl * T.pitch + left_gap, (sites - nl) * T.pitch + right_gap
        if best is None or min(dl, dr) > min(best[1], best[2]):
            best = (nl, dl, dr)
    nl, dl, dr = best
    row = [REG["psg_tap"], *_fills(nl), probe, *_fills(sites - nl), REG["psg_tap"]]
    run = sum(s.width for s in row[1:-1])
    assert abs(run - (T.max_tapless_run + sites_past * T.pitch)) < 1e-6, run
    return row, round(dl, 4), round(dr, 4)


def _island_to_tap_activ(sites_past: int) -> float:
    """The x distance (µm) from the probe's island to the nearer tap's p-tie Activ in _tapless_row(SITES_PAST): what
    the kit's LU.b judges (each tap slice's Activ sits inside its edges)."""
    _, dl, dr = _tapless_row(sites_past)
    ly = new_layout()
    act = db.Region(layout.slice_cell(ly, REG["psg_tap"], T).begin_shapes_rec(ly.layer(*tech.layer("Activ")))).bbox()
    tap_w = REG["psg_tap"].width
    return round(min(dl + tap_w - act.right * ly.dbu, dr + act.left * ly.dbu), 4)


def _kit_lu_sites() -> int:
    """Sites past max_tapless_run of the longest run whose island is still within the kit's LU.b of a tap: the
    template keeps lu_margin inside LU.b on each side, so the kit's own limit lies some sites farther."""
    n = 0
    while _island_to_tap_activ(n + 1) <= tech.rule("LU_b") + 1e-9:
        n += 1
    return n


KIT_LU = {"kit_lu_b_at_limit": 0, "kit_lu_b_one_site_past": 1}     # sites past _kit_lu_sites()


# ---- one batched kit DRC: the originals, every rule at and one step under its value, both tapless rows -------------

@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    root = tmp_path_factory.mktemp("limits_drc")
    lays = drc_batch.signoff_layouts(SLICES, REG, T, root / "rows")
    rows = {name: (gds, top) for name, gds, top in lays}
    cases = list(lays)                                  # the originals: each must be clean
    gds, top = rows[MIRROR]
    for _, key, fault, _, _ in RULES:
        for side, steps in STEPS.items():
            cases.append((f"{key}_{side}", faults.apply(fault, gds, root / f"{key}_{side}.gds", top, str(steps)), top))
    tapless = {}
    for name, sites_past in TAPLESS.items():
        row, dl, dr = _tapless_row(sites_past)
        tapless[name] = {"run_um": round(T.max_tapless_run + sites_past * T.pitch, 4), "island_to_taps_um": [dl, dr]}
        cases.append((name, layout.write_array("lu_row", [row], T, root / f"{name}.gds"), "lu_row"))
    k = _kit_lu_sites()
    for name, extra in KIT_LU.items():
        row, dl, dr = _tapless_row(k + extra)
        tapless[name] = {"sites_past_max_run": k + extra, "run_um": round(T.max_tapless_run + (k + extra) * T.pitch, 4),
                         "island_to_tap_activ_um": _island_to_tap_activ(k + extra)}
        cases.append((name, layout.write_array("lu_row", [row], T, root / f"{name}.gds"), "lu_row"))
    return {"root": root, "rows": rows, "verdicts": drc_batch.run(cases, root / "run"), "tapless": tapless}


def _planted(original, copy, top: str, layer: str) -> tuple[db.Region, db.Region, float]:
    """The shapes the patch added on LAYER, the layer as it was, and the copy's database unit (µm)."""
    ly_a, ly_b = db.Layout(), db.Layout()
    ly_a.read(str(original))
    ly_b.read(str(copy))
    assert ly_a.dbu == ly_b.dbu
    a = db.Region(ly_a.cell(top).begin_shapes_rec(ly_a.layer(*tech.layer(layer)))).merged()
    b = db.Region(ly_b.cell(top).begin_shapes_rec(ly_b.layer(*tech.layer(layer)))).merged()
    return b - a, a, ly_b.dbu


def _drawn(kind: str, new: db.Region, old: db.Region, dbu: float) -> float:
    """The planted width (its box's narrow side) or the planted gap to the old shapes, in µm."""
    assert new.count() == 1 and next(new.each()).is_box(), [str(p) for p in new.each()]
    box = new.bbox()
    if kind == "width":
        return round(min(box.width(), box.height()) * dbu, 4)
    gap = 1
    while (db.Region(box).sized(gap) & old).is_empty():
        gap += 1
    return round((gap - 1) * dbu, 4)    # grown by the gap it touches an old shape; one unit more overlaps it


@pytest.mark.parametrize("rule,key,fault,layer,kind", RULES, ids=[r[0] for r in RULES])
def test_rule_at_limit_and_one_step_under(batch, rule, key, fault, layer, kind):
    """The shape exactly at the rule's value is clean; one grid step under it, the kit DRC marks that rule and
    nothing else new (the original row is clean)."""
    v = batch["verdicts"]
    orig, at, under = v[MIRROR], v[f"{key}_at"], v[f"{key}_under"]
    gds, top = batch["rows"][MIRROR]
    drawn = {side: _drawn(kind, *_planted(gds, batch["root"] / f"{key}_{side}.gds", top, layer)) for side in STEPS}
    # the patch drew what it says: the kit's value, and one kit grid step less
    assert drawn == {side: round(tech.rule(key) - steps * tech.grid(), 4) for side, steps in STEPS.items()}, drawn
    new = {r: n - orig["by_rule"].get(r, 0) for r, n in under["by_rule"].items() if n > orig["by_rule"].get(r, 0)}
    caught = orig["errors"] == 0 and at["errors"] == 0 and set(new) == {rule}
    detail = (f"{rule} {tech.rule(key):g} µm: at {drawn['at']:g} µm {at['by_rule'] or 'clean'}, "
              f"at {drawn['under']:g} µm {under['by_rule'] or 'clean'}")
    faults.record(fault, orig["errors"] == 0, set(new) == {rule}, detail)
    missed = targets.record(f"limits_drc_{key}", {
        "caught": caught, "rule": rule, "value_um": tech.rule(key), "original": orig["by_rule"],
        "at_limit": at["by_rule"], "one_step_under": under["by_rule"]})
    assert missed == []
    assert orig["errors"] == 0, orig
    assert at["errors"] == 0, at
    assert set(new) == {rule} and set(under["by_rule"]) == {rule}, under


def test_tapless_run_at_limit_and_one_site_past(batch):
    """tap | fill | probe | fill | tap (tests/test_cells.py's row). The template's limit, max_tapless_run, keeps
    lu_margin inside the kit's LU.b on each side, so the kit DRC passes it and also a run one site longer (the gate
    on the template's limit is the tap policy: test_tap_policy_at_max_run_and_one_site_past). The kit's own limit:
    the longest run whose island is within LU.b of a tap's Activ passes, one site longer is marked LU.b alone."""
    v, geo = batch["verdicts"], batch["tapless"]
    assert geo["max_run_plus_one_site"]["run_um"] == pytest.approx(geo["max_run"]["run_um"] + T.pitch)
    assert v["max_run"]["errors"] == 0 and v["max_run_plus_one_site"]["errors"] == 0, v["max_run_plus_one_site"]
    at, past = v["kit_lu_b_at_limit"], v["kit_lu_b_one_site_past"]
    assert geo["kit_lu_b_at_limit"]["island_to_tap_activ_um"] <= tech.rule("LU_b") < \
        geo["kit_lu_b_one_site_past"]["island_to_tap_activ_um"], geo
    targets.record("limits_drc_tapless", {"caught": at["errors"] == 0 and past["by_rule"] == {"LU.b": 1},
                                          "lu_b_um": tech.rule("LU_b"), "lu_margin_um": T.lu_margin,
                                          "rows": {k: {**geo[k], "by_rule": v[k]["by_rule"]} for k in geo}})
    assert at["errors"] == 0, at
    assert set(past["by_rule"]) == {"LU.b"}, past


@pytest.mark.parametrize("name,sites_past", list(TAPLESS.items()), ids=list(TAPLESS))
def test_tap_policy_at_max_run_and_one_site_past(name, sites_past):
    """The template's own gate on the run (psg.build.with_taps, the tap policy the placers share): the tapless
    slices of the row above with no tap between them at max_tapless_run, and with one more tap at one site past."""
    row, _, _ = _tapless_row(sites_past)
    placed = build.with_taps([(s, False) for s in row[1:-1]], T, REG["psg_tap"])
    taps = [i for i, (s, _) in enumerate(placed) if s.name == "psg_tap"]
    runs = [round(sum(s.width for s, _ in placed[i + 1:j]), 4) for i, j in zip(taps, taps[1:])]
    assert len(taps) == 2 + sites_past, runs
    assert max(runs) <= T.max_tapless_run + 1e-9, runs


# ---- single item of a check over several cells: one batched kit DRC, one row one step under ------------------------

# term: (patch, rule, its kit key, [(slice, grid steps under the rule; None: the slice's row as generated)])
SINGLE = {
    "width": ("limits_rail_m1_a_stub", "M1.a", "M1_a",
              [("psg_tap", 0), ("psg_fill_1", None), ("psg_fill_4", 1), ("psg_fill_2", 0)]),
    "space": ("limits_rail_m1_b_box", "M1.b", "M1_b",
              [("psg_fill_4", 0), ("psg_fill_2", 1), ("psg_fill_1", None), ("psg_tap", 0)]),
}
INSET = 0.1     # µm from the slice's left edge in its row to the planted shape's left edge


def _left_in_row(name: str) -> float:
    """The x of slice NAME's left edge in its sign-off row (the first time the row holds it)."""
    x = 0.0
    for entry in context.context_row(REG[name], REG)[0]:
        s = entry[0] if isinstance(entry, tuple) else entry
        if s.name == name:
            return round(x, 4)
        x += s.width
    raise AssertionError(f"{name} is not in its own sign-off row")


@pytest.mark.parametrize("term", list(SINGLE))
def test_batched_drc_marks_only_the_slice_one_step_under(batch, tmp_path, term):
    """Four slices' rows in one batched kit DRC: one with a Metal1 width (or spacing) one grid step under its rule,
    two with it exactly at the rule, one as generated; only the first may be marked, and only with that rule."""
    fault, rule, key, plan = SINGLE[term]
    lays = []
    for name, steps in plan:
        gds, top = batch["rows"][name]
        if steps is not None:
            x = f"{_left_in_row(name) + INSET:g}"
            copy = faults.apply(fault, gds, tmp_path / f"{name}.gds", top, str(steps), x)
            drawn = _drawn(term, *_planted(gds, copy, top, "Metal1"))
            assert drawn == round(tech.rule(key) - steps * tech.grid(), 4), (name, drawn)
            gds = copy
        lays.append((name, gds, top))
    r = drc_batch.run(lays, tmp_path / "run")
    marked = [name for name, steps in plan if steps == 1][0]
    originals_clean = all(batch["verdicts"][name]["errors"] == 0 for name, _ in plan)
    only_that_one = set(r[marked]["by_rule"]) == {rule} and all(r[n]["errors"] == 0 for n, _ in plan if n != marked)
    said = {None: "as generated", 0: f"at {rule}", 1: f"one step under {rule}"}
    detail = ", ".join(f"{n} ({said[s]}): {r[n]['by_rule'] or 'clean'}" for n, s in plan)
    faults.record(fault, originals_clean, only_that_one, detail)
    missed = targets.record(f"limits_drc_batch_{term}", {
        "caught": originals_clean and only_that_one, "rule": rule, "marked": marked,
        "by_slice": {n: r[n]["by_rule"] for n, _ in plan}})
    assert missed == []
    assert originals_clean, {n: batch["verdicts"][n]["by_rule"] for n, _ in plan}
    assert set(r[marked]["by_rule"]) == {rule}, r
    assert {n: r[n]["by_rule"] for n, _ in plan if n != marked and r[n]["errors"]} == {}, r
