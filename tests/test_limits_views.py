"""The LEF-vs-GDS check and the XOR against the kit at their limit and one grid step past.

LEF check (psg.views.lefcheck) on psg_sel_latch, a slice of eleven pins, drawn afresh with its LEF written from that
GDS into a temporary folder. The check has no tolerance on the kit's 0.005 µm grid (it reads rects on the database
unit, 0.001 µm, and SIZE to 0.0001 µm): SIZE must equal the prBoundary, and every pin rect must lie on its own pin
shapes and on drawn metal of its net. So the unmodified LEF is the case at the limit (it passes), and one grid step
past it is each planted case of tests/cases/faults/limits_views/ (each must fail): pin Q's rect moved up, down, left
and right, each of its edges moved out (grown) and in (shrunk), SIZE wider, narrower, taller and shorter. A moved or
grown rect of Q is also the single-item case (the other ten pins are exact: the check must name Q alone); each term
of the pin verdict fails alone once: CLK's rect moved along its own drawn metal past its pin shape (pin-shape term),
drawn Metal3 cut back one step under Q's pin shape, which stays (drawn-metal term).

XOR against the kit (psg.verify.kitxor): kit cells are copied at run time into a layout of the test's own (none is
stored in the repository, as in tests/test_kitxor.py). A kit cell shifted by one grid step is still caught, scores
either side of SUSPICIOUS give the verdict on their side, and the nearest kit cell is the least score over kit cells
and orientations whatever order they come in.
"""
from __future__ import annotations

import klayout.db as db
import pytest

import faults
from psg import targets, tech
from psg.verify import kitxor
from psg.views import lef, lefcheck, verilog

CELL = "psg_sel_latch"
STEP = 0.005                                   # µm: the kit's grid (MANUFACTURINGGRID of sg13g2_tech.lef)
SIDES = ("up", "down", "left", "right")
EDGES = ("left", "right", "bottom", "top")
# what each planted LEF case adds to RECT x1 y1 x2 y2 of pin Q (in steps), as the fault files say
MOVE = {"up": (0, 1, 0, 1), "down": (0, -1, 0, -1), "left": (-1, 0, -1, 0), "right": (1, 0, 1, 0)}
GROW = {"left": (-1, 0, 0, 0), "right": (0, 0, 1, 0), "bottom": (0, -1, 0, 0), "top": (0, 0, 0, 1)}
SHRINK = {"left": (1, 0, 0, 0), "right": (0, 0, -1, 0), "bottom": (0, 1, 0, 0), "top": (0, 0, 0, -1)}
SIZE = {"wider": (1, 0), "narrower": (-1, 0), "taller": (0, 1), "shorter": (0, -1)}


# ---- LEF-vs-GDS check -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """psg_sel_latch drawn afresh and its LEF written from that GDS, in a private folder: (LEF, GDS)."""
    f = lef.build_cell(CELL, tmp_path_factory.mktemp("limits_views"), dirs=verilog.directions())
    m = lefcheck.parse(f.read_text())
    assert len(m["pins"]) > 2 and len(m["pins"]["Q"]) == 1 and len(m["pins"]["CLK"]) == 1, m["pins"]
    return f, f.with_suffix(".gds")


def _lef_case(built, tmp_path, fault: str) -> tuple[list[str], list[str], dict, dict]:
    """lefcheck on the fresh LEF and on a copy with FAULT applied: (problems of the original, of the copy,
    the original's parsed macro, the copy's)."""
    f, gds = built
    orig = lefcheck.check(f, gds, CELL)
    bad = faults.apply(fault, f, tmp_path / f"{fault}.lef")
    return orig, lefcheck.check(bad, gds, CELL), lefcheck.parse(f.read_text()), lefcheck.parse(bad.read_text())


def _record(fault: str, orig: list[str], problems: list[str], hit: list[str]) -> None:
    faults.record(fault, orig == [], bool(hit), "; ".join(hit[:1] or problems[:1]) or "no problem found")


def _rect_moved(m0: dict, m1: dict, pin: str, steps: tuple[int, ...]) -> None:
    """The copy's only change to the pins is PIN's rect moved by STEPS grid steps (the patch did what it says)."""
    (l0, r0), = m0["pins"][pin]
    (l1, r1), = m1["pins"][pin]
    assert l0 == l1 and [round((b - a) / STEP, 6) for a, b in zip(r0, r1)] == list(steps), (r0, r1)
    assert {n: s for n, s in m0["pins"].items() if n != pin} == {n: s for n, s in m1["pins"].items() if n != pin}
    assert m0["size"] == m1["size"] and m0["obs"] == m1["obs"]


@pytest.mark.parametrize("side", SIDES)
def test_lefcheck_pin_moved_one_step(built, tmp_path, side):
    """Pin Q's rect moved one grid step up / down / left / right, off its pin shape and its drawn Metal3, the ten
    other pins exact: the check fails and names Q alone."""
    fault = f"lim_lef_q_{side}"
    orig, problems, m0, m1 = _lef_case(built, tmp_path, fault)
    hit = [p for p in problems if p.startswith("pin Q: ")]
    _record(fault, orig, problems, hit)
    assert orig == [], orig
    _rect_moved(m0, m1, "Q", MOVE[side])
    assert hit and hit == problems, problems


@pytest.mark.parametrize("edge", EDGES)
def test_lefcheck_pin_grown_one_step(built, tmp_path, edge):
    """One edge of Q's rect moved one grid step outwards, past its pin shape: the check fails, naming Q alone."""
    fault = f"lim_lef_q_grow_{edge}"
    orig, problems, m0, m1 = _lef_case(built, tmp_path, fault)
    hit = [p for p in problems if p.startswith("pin Q: ")]
    _record(fault, orig, problems, hit)
    assert orig == [], orig
    _rect_moved(m0, m1, "Q", GROW[edge])
    assert hit and hit == problems, problems


def test_lefcheck_pin_shrunk_one_step(built, tmp_path):
    """Each edge of Q's rect moved one grid step inwards: the LEF pin is then no longer the GDS pin (psg/views/lef.py
    writes a pin's PORT as its pin shapes), so the check fails it, naming Q alone (its pin shapes not all covered
    by its RECTs). Recorded for the row limits_lef_pin_shrunk."""
    edges = {}
    for edge in EDGES:
        fault = f"lim_lef_q_shrink_{edge}"
        orig, problems, m0, m1 = _lef_case(built, tmp_path, fault)
        hit = [p for p in problems if p.startswith("pin Q: ")]
        _record(fault, orig, problems, hit)
        assert orig == [], orig
        _rect_moved(m0, m1, "Q", SHRINK[edge])
        edges[edge] = {"caught": bool(hit) and hit == problems, "problems": problems}
    missed = targets.record("limits_lef_pin_shrunk", {
        "caught": all(e["caught"] for e in edges.values()), "cell": CELL, "pin": "Q", "step_um": STEP,
        "edges": edges})
    assert missed == [], [f"{r.id}: {r.measured_text()} vs {r.target}" for r in missed]
    assert all(e["caught"] for e in edges.values()), edges


@pytest.mark.parametrize("kind", list(SIZE))
def test_lefcheck_size_one_step(built, tmp_path, kind):
    """SIZE one grid step wider / narrower / taller / shorter than the prBoundary: the check fails on SIZE alone."""
    fault = f"lim_lef_size_{kind}"
    orig, problems, m0, m1 = _lef_case(built, tmp_path, fault)
    hit = [p for p in problems if p.startswith("SIZE ")]
    _record(fault, orig, problems, hit)
    assert orig == [], orig
    assert [round((b - a) / STEP, 6) for a, b in zip(m0["size"], m1["size"])] == list(SIZE[kind])
    assert m0["pins"] == m1["pins"] and m0["obs"] == m1["obs"]
    assert len(hit) == 1 and hit == problems, problems


def test_lefcheck_pin_shape_term_alone(built, tmp_path):
    """The pin-shape term alone: CLK's rect grown one grid step right stays on CLK's drawn Metal3 (which runs on to
    the right) and still covers its pin shape, but ends past it; the check fails on that term, for CLK alone."""
    fault = "lim_lef_clk_grow_right"
    orig, problems, m0, m1 = _lef_case(built, tmp_path, fault)
    hit = [p for p in problems if p.startswith("pin CLK: ") and "not covered by its Metal3.pin shapes" in p]
    _record(fault, orig, problems, hit)
    assert orig == [], orig
    _rect_moved(m0, m1, "CLK", GROW["right"])
    assert len(hit) == 1 and hit == problems, problems


@pytest.mark.parametrize("edge", EDGES)
def test_lefcheck_drawn_metal_term_alone(built, tmp_path, edge):
    """The drawn-metal term alone: in a copy of the GDS, drawn Metal3 of Q cut back one grid step along one edge of
    Q's pin shape (the pin shape and the LEF stay): the check fails on that term, for Q alone."""
    f, gds = built
    fault = f"lim_gds_q_metal3_short_{edge}"
    orig = lefcheck.check(f, gds, CELL)
    bad = faults.apply(fault, gds, tmp_path / fault / gds.name, CELL)
    problems = lefcheck.check(f, bad, CELL)
    hit = [p for p in problems if p.startswith("pin Q: ") and "not covered by drawn Metal3 of net Q" in p]
    _record(fault, orig, problems, hit)
    assert orig == [], orig
    assert len(hit) == 1 and hit == problems, problems


# ---- XOR against the kit ------------------------------------------------------------------------------

GRID = round(STEP / 0.001)                     # one grid step in database units (kitxor requires dbu 0.001 µm)
SHIFT = {"up": (0, GRID), "down": (0, -GRID), "left": (-GRID, 0), "right": (GRID, 0)}


def _kit_layout() -> db.Layout:
    ly = db.Layout()
    ly.read(str(kitxor.KIT_GDS))
    assert ly.dbu == 0.001
    return ly


def _copy(kit: db.Layout, src: str, name: str, shift=(0, 0), boundary_too: bool = False,
          extra: db.Box | None = None) -> tuple[db.Layout, db.Cell]:
    """Kit cell SRC copied, flattened, as NAME into a layout of its own: its Activ, GatPoly and Metal1 moved by
    SHIFT (dbu), with BOUNDARY_TOO its prBoundary as well; EXTRA: one Metal1 box added."""
    ly = db.Layout()
    ly.dbu = kit.dbu
    cell = ly.create_cell(name)
    cell.copy_tree(kit.cell(src))
    cell.flatten(-1, True)
    for layer in kitxor.LAYERS + (kitxor.BOUNDARY if boundary_too else ()):
        li = ly.find_layer(*tech.layer(layer))
        if li is not None:
            cell.shapes(li).transform(db.Trans(*shift))
    if extra is not None:
        cell.shapes(ly.layer(*tech.layer("Metal1"))).insert(extra)
    return ly, cell


def _moved(regs: dict, shift) -> tuple[dict, dict]:
    out = {k: r.moved(*shift) for k, r in regs.items()}
    return out, {k: r.area() for k, r in out.items()}


@pytest.mark.parametrize("side", SIDES)
def test_kit_copy_shifted_one_step_is_caught(side):
    """A kit cell copied under our name and shifted one grid step. With its prBoundary: EQUAL (the check aligns both
    cells on their prBoundary). Its drawing alone, inside its boundary: a near copy (kitxor: "SUSPICIOUS when the
    score is below SUSPICIOUS (a near copy: a few shapes moved ...)"), flagged, its nearest kit cell the one copied.
    For sg13g2_inv_1 and for sg13g2_fill_1 (the kit cell whose shift by one step scores highest, 0.035 measured);
    and every kit cell so shifted scores under SUSPICIOUS against itself, so the least score is under it too."""
    kit = _kit_layout()
    for src in ("sg13g2_inv_1", "sg13g2_fill_1"):
        ly, cell = _copy(kit, src, f"psg_fake_{side}", SHIFT[side], boundary_too=True)
        r = kitxor.check_cell(ly, cell)
        assert r["equal"] and r["score"] == 0.0 and r["nearest"] == src, r
        ly, cell = _copy(kit, src, f"psg_fake_{side}", SHIFT[side])
        r = kitxor.check_cell(ly, cell)
        assert r["nearest"] == src and r["orientation"] == "R0", r
        assert not r["equal"] and r["suspicious"] and 0 < r["score"] < kitxor.SUSPICIOUS, r
    over = {}
    for name, orients in kitxor.kit_cells().items():
        regs, areas = orients["R0"]
        if any(areas.values()):
            s, _ = kitxor.score(_moved(regs, SHIFT[side]), (regs, areas))
            if not s < kitxor.SUSPICIOUS:
                over[name] = s
    assert over == {}, over


def _copy_area(name: str) -> int:
    """Area of kit cell NAME on the check's three layers (dbu²), as the check counts it."""
    return sum(kitxor.kit_cells()[name]["R0"][1].values())


@pytest.mark.parametrize("side", ["just_under", "one_step_past"])
def test_added_area_either_side_of_suspicious(side):
    """sg13g2_inv_1 copied with one Metal1 box 1 µm wide added above its boundary (where the kit cell has no Metal1):
    XOR = the box's area A, union = the copy's area U on Activ, GatPoly and Metal1 plus A, score = A / (U + A). The
    tallest box on the grid that scores under SUSPICIOUS is flagged; one grid step taller scores at or past it and
    is not (a different cell)."""
    u, w = _copy_area("sg13g2_inv_1"), 1000
    h = GRID
    while (w * (h + GRID)) / (u + w * (h + GRID)) < kitxor.SUSPICIOUS:
        h += GRID                                      # h: the tallest height (grid) under SUSPICIOUS
    if side == "one_step_past":
        h += GRID
    a = w * h
    want = a / (u + a)
    assert (want < kitxor.SUSPICIOUS) == (side == "just_under")
    ly, cell = _copy(_kit_layout(), "sg13g2_inv_1", "psg_fake_inv_plus", extra=db.Box(0, 5000, w, 5000 + h))
    r = kitxor.check_cell(ly, cell)
    assert r["nearest"] == "sg13g2_inv_1" and r["orientation"] == "R0" and not r["equal"], r
    assert r["score"] == round(want, 6) and r["xor_um2"]["Metal1"] == round(a * 1e-6, 6), (r, want)
    assert r["suspicious"] is (side == "just_under"), (r, want)


# a kit of made-up cells for the verdict and the least score: each a Metal1 square (or a lower strip of it) of
# 1 µm × 1 µm, already aligned as kit_cells() gives them
def _regions(height: int) -> tuple[dict, dict]:
    regs = {k: db.Region() for k in kitxor.LAYERS}
    regs["Metal1"] = db.Region(db.Box(0, 0, 1000, height))
    return regs, {k: r.area() for k, r in regs.items()}


def _ours(height: int) -> tuple[db.Layout, db.Cell]:
    """Our cell: prBoundary 1 µm × 1 µm at the origin, Metal1 across it HEIGHT (dbu) tall."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("psg_square")
    cell.shapes(ly.layer(*tech.layer("prBoundary.boundary"))).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(ly.layer(*tech.layer("Metal1"))).insert(db.Box(0, 0, 1000, height))
    return ly, cell


@pytest.mark.parametrize("steps,flagged", [(-1, True), (0, False), (1, False)],
                         ids=["under_by_0_01", "at_suspicious", "past_by_0_01"])
def test_verdict_either_side_of_suspicious(monkeypatch, steps, flagged):
    """Scores on SUSPICIOUS's own step (0.05, written to 0.01): one step under is flagged, exactly at it and one step
    past are not. The kit is one made-up cell, a Metal1 square; ours is the square with a strip of (score × 1 µm)
    removed, so XOR / union is the score exactly."""
    score = round(kitxor.SUSPICIOUS + steps * 0.01, 2)
    h = round(1000 * (1 - score))
    monkeypatch.setattr(kitxor, "kit_cells", lambda: {"kit_square": {"R0": _regions(1000)}})
    ly, cell = _ours(h)
    r = kitxor.check_cell(ly, cell)
    assert r["nearest"] == "kit_square" and r["score"] == score and not r["equal"], r
    assert r["suspicious"] is flagged, r


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_nearest_is_the_least_score_over_kit_cells(monkeypatch, order):
    """Two kit cells, ours 0.02 from one and 0.49 from the other, in both orders: the nearest is the 0.02 one, its
    score and XOR areas are reported and the cell is flagged (with the greatest score it would be a different cell)."""
    near, far = ("kit_near", {"R0": _regions(1000)}), ("kit_far", {"R0": _regions(500)})
    kit = dict([near, far] if order == "near_first" else [far, near])
    monkeypatch.setattr(kitxor, "kit_cells", lambda: kit)
    r = kitxor.check_cell(*_ours(980))
    assert (r["nearest"], r["orientation"], r["score"]) == ("kit_near", "R0", 0.02), r
    assert r["xor_um2"]["Metal1"] == 0.02 and r["suspicious"] and not r["equal"], r


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_nearest_is_the_least_score_over_orientations(monkeypatch, order):
    """One kit cell whose MX view is 0.02 from ours and whose R0 view is 0.49, in both orders: MX is reported."""
    near, far = ("MX", _regions(1000)), ("R0", _regions(500))
    kit = {"kit_one": dict([near, far] if order == "near_first" else [far, near])}
    monkeypatch.setattr(kitxor, "kit_cells", lambda: kit)
    r = kitxor.check_cell(*_ours(980))
    assert (r["nearest"], r["orientation"], r["score"]) == ("kit_one", "MX", 0.02), r
    assert r["xor_um2"]["Metal1"] == 0.02 and r["suspicious"], r


@pytest.mark.parametrize("order", ["kit_order", "reversed"])
def test_nearest_over_the_whole_kit_in_either_order(monkeypatch, order):
    """sg13g2_inv_1 with its drawing shifted one grid step right, against the whole kit (cells and orientations in
    the kit's order, then both reversed): the reported nearest and score are the least of all pairs, scored here
    pair by pair with kitxor.score."""
    kit = kitxor.kit_cells()
    if order == "reversed":
        rev = {n: dict(reversed(list(o.items()))) for n, o in reversed(list(kit.items()))}
        monkeypatch.setattr(kitxor, "kit_cells", lambda: rev)
    ly, cell = _copy(_kit_layout(), "sg13g2_inv_1", "psg_fake_inv_right", SHIFT["right"])
    regs, _ = kitxor.cell_regions(ly, cell)
    ours = (regs, {k: r.area() for k, r in regs.items()})
    pairs = {(n, o): kitxor.score(ours, v)[0] for n, orients in kit.items() for o, v in orients.items()}
    least = min(pairs, key=pairs.get)
    assert least == ("sg13g2_inv_1", "R0") and sorted(pairs.values())[1] > pairs[least], least
    r = kitxor.check_cell(ly, cell)
    assert (r["nearest"], r["orientation"], r["score"]) == (*least, round(pairs[least], 6)), r
    assert r["suspicious"] and not r["equal"], r
