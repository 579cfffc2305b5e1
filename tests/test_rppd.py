"""Poly resistors (the kit's rppd) end to end: schematic cards, flattening, the generator's drawing
and its refusals, kit DRC (and a damaged enclosure it must catch), kit LVS comparing w and l (a
different l or w must fail), the pair-symmetry deck on a resistor pair (a longer half must be
flagged), Magic's extraction of rppd with its w and l, and the extracted card simulated with the
kit's models. The demonstration leaf psg_fs_latch_r itself goes through tests/test_cells.py,
tests/test_qa.py and tests/test_function.py like every slice."""
import copy
import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

import faults
import lvs_case
from psg import build, context, netlist, slicegen, spice, tech
from psg.cells import registry
from psg.cells.base import Slice
from psg.cells.leaf import leaf_slice
from psg.circuits import fs_div2, load_leaves, validate_leaves
from psg.draw import new_layout, res_head, res_implant, res_length
from psg.netlist import Circuit, Instance, Mos, Res
from psg.params import ParamError
from psg.template import load as load_template
from psg.verify import drc, lvs, pex, qa

REG = registry(demo=True)
T = load_template()
CELL = fs_div2.LATCH_R


def _li(ly, name):
    return ly.layer(*tech.layer(name))


def _boxes(cell, name):
    return [p.bbox().to_dtype(cell.layout().dbu) for p in db.Region(cell.begin_shapes_rec(_li(cell.layout(), name))).merged().each()]


# ---- schematic -----------------------------------------------------------------------------------

def test_cards_in_the_forms_the_kit_reads():
    c = Circuit("t", ["A", "B", "VDD"], resistors=[Res("R1", "rppd", "A", "B", "VDD", 0.5, 2.0)])
    cdl, sp = netlist.render([c], "cdl"), netlist.render([c], "spice")
    # CDL: the 3-terminal poly form of the kit LVS reader (R n1 n2 sub model params)
    assert "RR1 A B VDD rppd w=0.5u l=2u m=1" in cdl.splitlines()
    # SPICE: the kit's subcircuit rppd (ports 1 2 bn)
    assert "XRR1 A B VDD rppd w=0.5u l=2u m=1" in sp.splitlines()
    assert c.nets() == {"A", "B", "VDD"}


def test_latch_r_schematic_from_parameters():
    p = load_leaves()
    c = fs_div2.latch_r(p)
    load = p["fs_latch_r"]["load"]
    assert [(r.name, r.a, r.b, r.bulk, r.model, r.w, r.l) for r in c.resistors] == \
        [("LP", "Q", "VDD", "VDD", load["model"], load["w"], load["l"]),
         ("LN", "QB", "VDD", "VDD", load["model"], load["w"], load["l"])]
    # pair, hold and clock switches are fs_latch's, no PMOS left
    ref = {d.name: d for d in fs_div2.latch(p).devices}
    assert {d.name for d in c.devices} == set(ref) - {"LP", "LN"}
    assert all(d == ref[d.name] for d in c.devices)
    # the existing leaf is unchanged: PMOS loads
    assert [d.kind for d in fs_div2.latch(p).devices if d.name in ("LP", "LN")] == ["pmos", "pmos"]


def test_flatten_carries_resistors_through_instances():
    p = load_leaves()
    sub = fs_div2.latch_r(p)
    top = Circuit("two", ["CK", "CKB", "Q", "QB", "M", "MB", "VDD", "VSS"], instances=[
        Instance("MASTER", sub.name, ("QB", "Q", "CK", "CKB", "M", "MB", "VDD", "VSS")),
        Instance("SLAVE", sub.name, ("M", "MB", "CKB", "CK", "Q", "QB", "VDD", "VSS"))])
    flat = slicegen.flatten(top, {sub.name: sub, "two": top})
    res = [d for d in flat if isinstance(d, Res)]
    assert [(r.name, r.a, r.b, r.bulk) for r in res] == [
        ("MASTER.LP", "M", "VDD", "VDD"), ("MASTER.LN", "MB", "VDD", "VDD"),
        ("SLAVE.LP", "Q", "VDD", "VDD"), ("SLAVE.LN", "QB", "VDD", "VDD")]
    assert len([d for d in flat if isinstance(d, Mos)]) == 12
    # slicegen.flat_circuit keeps them apart as the QA decks read them
    fc = slicegen.flat_circuit(REG[CELL])
    assert [r.name for r in fc.resistors] == ["LP", "LN"] and all(isinstance(d, Mos) for d in fc.devices)


def test_resistor_model_and_parameters_checked():
    with pytest.raises(ValueError, match="not one of"):
        Res("R1", "rpoly", "A", "B", "VDD", 0.5, 2.0)
    for key, value, says in (("model", "rpoly", "fs_latch_r.load.model"), ("l", -1.0, "fs_latch_r.load.l"),
                             ("w", 0, "fs_latch_r.load.w")):
        p = copy.deepcopy(load_leaves())
        p["fs_latch_r"]["load"][key] = value
        with pytest.raises(ParamError, match=re.escape(says)):
            validate_leaves(p)


# ---- drawing ---------------------------------------------------------------------------------

def _pair_circuit(r: dict, name="rpair") -> Circuit:
    """A resistor-loaded NMOS pair on a VSS source (test-only): loads R (w, l, and any Res field)."""
    ra = dict(name="LP", model="rppd", a="Q", b="VDD", bulk="VDD", w=0.5, l=1.0)
    ra.update(r)
    rb = dict(ra, name="LN", a="QB")
    return Circuit(name, ["D", "DB", "Q", "QB", "VDD", "VSS"], [
        Mos("TP", "nmos", "QB", "D", "VSS", "VSS", 1.0, 0.13, 2), Mos("TN", "nmos", "Q", "DB", "VSS", "VSS", 1.0, 0.13, 2)],
        resistors=[Res(**ra), Res(**rb)])


PAIR_ROWS = [{"left": ["TP"]}, {"left": ["LP"]}]
PAIR_PARTNERS = {"TP": "TN", "LP": "LN"}


def _pair_slice(r: dict, name="rpair") -> Slice:
    c = _pair_circuit(r, name)
    devs = slicegen.flatten(c, {c.name: c})

    def draw(cell, t):
        return slicegen.generate(cell, t, devs, PAIR_ROWS, list(c.ports), PAIR_PARTNERS)
    scratch = new_layout()
    width = draw(scratch.create_cell(name), T)
    return Slice(name, width, True, draw, lambda: c)


@pytest.mark.parametrize("change,says", [
    ({"b": "VSS"}, "on VSS is not supported"),
    ({"bulk": "VSS"}, "bulk VSS"),
    ({"w": 0.9}, "exceed the PMOS zone height"),
    ({"l": 1.003}, "off the"),
    ({"w": 0.45}, "below Rppd.a"),
    ({"m": 2}, "one resistor per slot"),
], ids=["terminal_on_vss", "bulk_not_the_well", "too_wide_for_the_zone", "off_grid", "below_rppd_a", "m2"])
def test_generator_refuses_what_it_cannot_draw(change, says):
    with pytest.raises(ParamError, match=says):
        _pair_slice(change)


def test_drawn_w_and_l_are_the_schematic_ones():
    """The layout draws exactly the schematic's w and l (LVS compares them): PolyRes body w x l,
    SalBlock over the body only, both halves mirror images about the slice centre."""
    s = REG[CELL]
    ly = new_layout()
    cell = ly.create_cell(s.name)
    s.draw(cell, T)
    load = load_leaves()["fs_latch_r"]["load"]
    bodies = sorted(_boxes(cell, "PolyRes"), key=lambda b: b.left)
    assert len(bodies) == 2
    for b in bodies:
        assert (round(b.width(), 4), round(b.height(), 4)) == (load["l"], load["w"])
        assert T.pmos_y0 <= b.bottom and b.top <= T.pmos_y1 or \
            T.height - T.pmos_y1 <= b.bottom and b.top <= T.height - T.pmos_y0     # a PMOS zone
    sal = sorted(_boxes(cell, "SalBlock"), key=lambda b: b.left)
    assert [round(b.width(), 4) for b in sal] == [load["l"]] * 2
    assert abs((bodies[0].left + bodies[1].right) / 2 - s.width / 2) < 1e-6
    # one slot per resistor: its implants and the margins kept from the neighbours' pSD
    assert slicegen.slot_width(Res("x", "rppd", "Q", "VDD", "VDD", load["w"], load["l"])) == \
        pytest.approx(load["l"] + 2 * (res_head() + res_implant() + slicegen.res_margin()))
    assert res_length(load["l"]) == pytest.approx(load["l"] + 2 * (res_head() + res_implant()))


# ---- kit DRC and LVS -------------------------------------------------------------------------

def _context(s: Slice, tmp_path: Path):
    out = tmp_path / s.name
    out.mkdir(parents=True, exist_ok=True)
    return context.write_context(s, REG, T, out)


def test_wider_resistor_pair_drc_clean_lvs_match(tmp_path):
    """w 0.8 µm (two contacts per head, implants filling the zone but for 0.04 µm), l 1 µm."""
    s = _pair_slice({"w": 0.8, "l": 1.0}, "rpair_w08")
    top, gds, cdl = _context(s, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    heads = [b for b in _boxes(ly.cell(top), "GatPoly") if round(b.height(), 4) == 0.8]
    cont = db.Region(ly.cell(top).begin_shapes_rec(_li(ly, "Cont")))
    assert len(heads) == 4 and all(cont.interacting(db.Region(h.to_itype(ly.dbu))).count() == 2 for h in heads)
    r = drc.run(gds, top, tmp_path / "drc")
    assert r["errors"] == 0, r["by_rule"]
    v = lvs.run(gds, cdl, top, tmp_path / "lvs")
    assert v["match"] and v["log_says_pass"], v["problems"]


def test_drc_checks_the_resistor_rules(tmp_path):
    """The clean slice against a copy whose resistor pSD encloses the poly by 0.05 µm less than Rppd.b
    (tests/cases/faults/psg_fs_latch_r/rppd_psd_enclosure_short.py): the kit deck names Rppd.b on the copy only."""
    top, gds, _ = _context(REG[CELL], tmp_path)
    ok = drc.run(gds, top, tmp_path / "drc_ok")
    bad = faults.apply("rppd_psd_enclosure_short", gds, tmp_path / "damaged" / gds.name, top)
    r = drc.run(bad, top, tmp_path / "drc")
    faults.record("rppd_psd_enclosure_short", ok["errors"] == 0, "Rppd.b" in r["by_rule"],
                  ", ".join(f"{k} ×{v}" for k, v in r["by_rule"].items()) or "clean")
    assert ok["errors"] == 0, ok["by_rule"]
    assert "Rppd.b" in r["by_rule"], r["by_rule"]


@pytest.mark.parametrize("fault_id", lvs_case.ids("tests/test_rppd.py::test_lvs_compares_resistor_w_and_l"))
def test_lvs_compares_resistor_w_and_l(tmp_path, fault_id):
    """Kit LVS as the sign-off runs it: the slice matches its schematic; the same layout against a copy of the
    schematic with one load's l (or w) changed (tests/cases/faults/psg_fs_latch_r/) fails, by the .lvsdb and by
    the log. One grid step on an rppd: tests/test_cml_pair.py."""
    top, gds, cdl = _context(REG[CELL], tmp_path)
    ports = REG[CELL].circuit().ports
    ok = lvs.signoff(gds, cdl, top, ports, tmp_path / "lvs_ok")
    r = lvs_case.run(fault_id, ok, gds, cdl, top, ports, tmp_path)
    assert lvs_case.original_matches(ok), ok["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r


# ---- pair symmetry -------------------------------------------------------------------------------

def _latch_r_with(ln_longer: float = 0.0) -> Slice:
    p = load_leaves()
    c = fs_div2.latch_r(p)
    c.resistors = [dataclasses.replace(r, l=round(r.l + ln_longer, 4)) if r.name == "LN" else r for r in c.resistors]
    return leaf_slice(T, lambda: [c], c.name)


def _sym(s: Slice, tmp_path: Path) -> dict:
    from psg import layout
    gds = layout.write_slice(s, T, tmp_path / f"{s.name}.gds")
    spec, pairs = build.qa_spec(s, T)
    assert {"name": "LP/LN", "nets": ["Q", "QB"], "by": "res"} in pairs
    return qa.run("pair_symmetry", gds, s.name, spec, tmp_path / "qa")


def test_symmetry_deck_flags_a_longer_resistor_half(tmp_path):
    """LN drawn 0.2 µm longer than LP (its own schematic says so, so kit LVS would match it): the
    deck finds the resistor halves by their Q/QB heads and flags the difference."""
    clean = _sym(_latch_r_with(0.0), tmp_path / "clean")
    assert clean["pass"], clean["violations"]
    assert any("pair LP/LN: Q has 1 device island(s), 1 res region(s)" in n for n in clean["notes"]), clean["notes"]
    r = _sym(_latch_r_with(0.2), tmp_path / "bad")
    assert not r["pass"] and r["exit"] == 1
    msgs = [v["message"] for v in r["violations"] if v["check"] == "symmetry" and "pair LP/LN:" in v["message"]]
    assert any("PolyRes" in m for m in msgs) and any("SalBlock" in m for m in msgs), r["violations"]


def test_res_pairs_checked_against_schematic():
    s = REG[CELL]
    spec = qa.spec_for(s, T, [{"name": "r", "nets": ["Q", "QB"], "by": "res"}])
    assert spec["pairs"][0]["by"] == "res" and "PolyRes" in spec["sym_layers"]
    with pytest.raises(ValueError, match="has its res"):
        qa.spec_for(s, T, [{"name": "r", "nets": ["D", "DB"], "by": "res"}])


# ---- Magic extraction and simulation ---------------------------------------------------------

def test_extracted_rppd_has_the_schematic_w_l_and_resistance(tmp_path):
    """Magic extracts each load as `X.. n1 n2 bulk rppd w= l=`, with the schematic's w and l; its
    card simulates with the kit's models to the same resistance as the schematic's card."""
    top, gds, _ = _context(REG[CELL], tmp_path)
    r = pex.run(gds, top, tmp_path / "pex")
    sch = slicegen.flat_circuit(REG[CELL]).resistors
    assert pex.compare_resistors(r["poly_resistors"], sch) == []
    assert len(r["poly_resistors"]) == 2 and all(x["nodes"][2].split(".")[0] == "VDD" for x in r["poly_resistors"])
    assert set(r["dropped_body_caps_fF"]) and all(0 < v < 5 for v in r["dropped_body_caps_fF"].values())
    # a schematic with another l is reported
    other = [dataclasses.replace(x, l=x.l + 0.2) for x in sch]
    assert len(pex.compare_resistors(r["poly_resistors"], other)) == 2
    # resistance at tt, 25 °C: extracted card (its w, l as Magic wrote them) and schematic card
    card = re.search(r"^X\S+\s+\S+\s+\S+\s+\S+\s+(rppd\s.*)$", Path(r["netlist"]).read_text(), re.M).group(1)
    load = load_leaves()["fs_latch_r"]["load"]
    deck = "\n".join(["* rppd resistance", ".lib cornerRES.lib res_typ", "VA a 0 0.1", "VC c 0 0.1",
                      f"XEXT a 0 0 {card}", f"XSCH c 0 0 rppd w={load['w']}u l={load['l']}u",
                      ".dc VA 0 0.2 0.1", ".meas dc ia find i(va) at=0.1", ".meas dc ic find i(vc) at=0.1",
                      ".end", ""])
    m = spice.run(deck, tmp_path / "sim", "r")
    r_ext, r_sch = -0.1 / m["ia"], -0.1 / m["ic"]
    assert r_ext == pytest.approx(r_sch, rel=1e-6)
    rsq = load["l"] / load["w"]
    assert 200 * rsq < r_ext < 320 * rsq, r_ext        # kit: 260 ohm/sq typ, plus the heads


def test_floating_node_other_than_a_resistor_body_is_an_error():
    text = "\n".join([".subckt c A B", "X1 A B B rppd l=2u w=0.5u", "C1 A a_1_2# 0.1f",
                      "C2 a_1_2# VSS 0.05f $ **FLOATING", "C3 a_9_9# VSS 0.02f $ **FLOATING", ".ends", ""])
    with pytest.raises(pex.PexError, match="a_9_9#"):
        pex.strip_res_bodies(text, {"a_1_2#"})
    out, dropped = pex.strip_res_bodies(text.replace("C3 a_9_9# VSS 0.02f $ **FLOATING\n", ""), {"a_1_2#"})
    assert "a_1_2#" not in out and dropped == {"a_1_2#": pytest.approx(0.15e-15)}
    assert pex.poly_resistors(out) == [{"card": "X1", "model": "rppd", "nodes": ["A", "B", "B"], "w_um": 0.5,
                                        "l_um": 2.0}]


# ---- overlay: resistors share x with the NMOS devices of their row ------------------------------

OVERLAID = (fs_div2.LATCH_R, "psg_bdiv2_r")


def _width(circuits: list[Circuit], top: str, rows: list[dict], partners: dict) -> float:
    lib = {c.name: c for c in circuits}
    ly = new_layout()
    return slicegen.generate(ly.create_cell(top), T, slicegen.flatten(lib[top], lib), rows, list(lib[top].ports),
                             partners, ("VBN",))


def _sequential(rows: list[dict]) -> list[dict]:
    """The same placement with each row's overlay resistors given slots of their own (outermost)."""
    return [{"left": r.get("resistors", {}).get("left", []) + r.get("left", []),
             "middle": r.get("middle", []) + r.get("resistors", {}).get("middle", [])} for r in rows]


def _circuits(name):
    from psg.circuits import biased_div2
    p = load_leaves()
    return [fs_div2.latch_r(p)] if name == fs_div2.LATCH_R else biased_div2.circuits_r(p)


@pytest.mark.parametrize("name", OVERLAID)
def test_overlay_narrower_than_sequential(name):
    """Overlay width = max(NMOS devices, resistors) per row, below the sequential sum; the ÷2's
    sequential placement would not even fit the longest tapless run (LU.b)."""
    from psg.cells.leaf import placement
    pl = placement(name)
    assert any(r.get("resistors") for r in pl["rows"])
    over = _width(_circuits(name), name, pl["rows"], pl["partners"])
    seq = _width(_circuits(name), name, _sequential(pl["rows"]), pl["partners"])
    assert over == REG[name].width
    assert over < seq, (over, seq)
    if name == "psg_bdiv2_r":
        assert over <= T.max_tapless_run < seq
    else:       # the placement before overlay: loads in the upper row's PMOS zone beside the hold pair
        before = _width(_circuits(name), name, [{"left": ["TP", "CK"]}, {"left": ["LP", "HP"]}], pl["partners"])
        assert over <= before - 4.8          # at least ten sites saved (21.60 -> 16.32 µm with fs_latch's first hold pair)


def _geom(cell):
    ly = cell.layout()
    return {n: [p.bbox().to_dtype(ly.dbu) for p in db.Region(cell.begin_shapes_rec(_li(ly, n))).each()]
            for n in ("PolyRes", "Activ", "Via1")}


def _row_of(y):
    return 0 if y < T.row_h else 1


@pytest.mark.parametrize("name", OVERLAID)
def test_overlay_resistors_over_nmos_with_clear_risers(name):
    """Every resistor body lies in its row's PMOS zone over NMOS Activ of the same row, the halves are
    exact x-mirrors; each resistor head's Via1 (its Metal2 riser) keeps Mn.a + Mn.b from every NMOS
    Via1 column of the row (their Metal2 risers climb past the resistor)."""
    s = REG[name]
    ly = new_layout()
    cell = ly.create_cell(name)
    s.draw(cell, T)
    g = _geom(cell)
    bodies = g["PolyRes"]
    assert len(bodies) == len(slicegen.flat_circuit(s).resistors)
    zones = [(T.pmos_y0, T.pmos_y1), (T.height - T.pmos_y1, T.height - T.pmos_y0)]
    nzones = [(T.nmos_y0, T.nmos_y1), (T.height - T.nmos_y1, T.height - T.nmos_y0)]
    for b in bodies:
        row = _row_of(b.center().y)
        assert zones[row][0] <= b.bottom and b.top <= zones[row][1]
        under = [a for a in g["Activ"] if nzones[row][0] - 1e-6 <= a.bottom and a.top <= nzones[row][1] + 1e-6
                 and a.left < b.right and b.left < a.right]
        assert under, f"resistor body {b} has no NMOS below it"
        mirror = db.DBox(s.width - b.right, b.bottom, s.width - b.left, b.top)
        assert any(abs(o.left - mirror.left) < 1e-6 and abs(o.right - mirror.right) < 1e-6 and
                   abs(o.bottom - b.bottom) < 1e-6 for o in bodies)
    clear = tech.rule("Mn_a") + tech.rule("Mn_b")
    for row in {_row_of(b.center().y) for b in bodies}:
        res_v = [v.center().x for v in g["Via1"] if zones[row][0] <= v.center().y <= zones[row][1]]
        nmos_v = [v.center().x for v in g["Via1"] if nzones[row][0] - 0.5 <= v.center().y <= nzones[row][1] + 0.5]
        assert res_v and nmos_v
        assert min(abs(a - b) for a in res_v for b in nmos_v) >= clear - 1e-6


def test_overlay_riser_collision_is_fitted_not_drawn(tmp_path, monkeypatch):
    """In psg_fs_latch_r the loads' natural place puts each Q/QB head riser 0.2 µm (centre to centre)
    from a clock gate's riser. The generator moves them (kit DRC/LVS clean: tests/test_cells.py); the
    same slice drawn with the fit switched off has the two Metal2 risers closer than M2.b (the
    resistor's runs down to its track, ending 0.13 µm above the clock gate's) and the kit DRC says so."""
    monkeypatch.setattr(slicegen, "_clash", lambda *a, **k: None)
    p = load_leaves()
    s = leaf_slice(T, lambda: [fs_div2.latch_r(p)], fs_div2.LATCH_R)
    assert s.width < REG[fs_div2.LATCH_R].width or s.width == REG[fs_div2.LATCH_R].width
    top, gds, _ = _context(s, tmp_path)
    r = drc.run(gds, top, tmp_path / "drc")
    assert "M2.b" in r["by_rule"], r["by_rule"]


def _centre_circuit(l: float) -> Circuit:
    """A centre NMOS (10 fingers, l 0.5: drain columns every 1.76 µm from the axis) under a centre
    resistor from X to VDD (test-only)."""
    return Circuit("rcentre", ["IN", "OUT", "X", "VDD", "VSS"], [
        Mos("M1", "nmos", "OUT", "IN", "VSS", "VSS", 5.0, 0.5, 10)],
        resistors=[Res("R1", "rppd", "X", "VDD", "VDD", 0.5, l)])


def _draw_centre(l: float) -> float:
    c = _centre_circuit(l)
    ly = new_layout()
    return slicegen.generate(ly.create_cell(c.name), T, slicegen.flatten(c, {c.name: c}),
                             [{"middle": ["M1"], "resistors": {"middle": ["R1"]}}, {}], list(c.ports), {})


def test_overlay_centre_resistor_on_a_riser_refused():
    """A centre resistor cannot move: with its X head on the centre device's OUT column (l 2.96) or
    0.25 µm beside it (l 3.46) it is refused; at l 4.4 its heads sit between the OUT columns, clear,
    and it is drawn."""
    for l in (2.96, 3.46):
        with pytest.raises(ParamError, match="centre resistor R1: the riser of resistor terminal X"):
            _draw_centre(l)
    assert _draw_centre(4.4) > 0


@pytest.mark.parametrize("rows,says", [
    ([{"left": ["TP"], "resistors": {"left": ["LP"]}}, {"left": ["RP", "PP"]}], None),
    ([{"left": ["TP", "PP"], "resistors": {"left": ["LP"]}}, {"left": ["RP"]}], "holds no PMOS"),
    ([{"left": ["TP"], "resistors": {"left": ["LP"]}}, {"left": ["PP"], "resistors": {"left": ["RP"]}}],
     "holds no PMOS"),
    ([{"resistors": {"left": ["TP", "LP"]}}, {"left": ["RP", "PP"]}], "is not a resistor"),
    ([{"left": ["TP", "LP"], "resistors": {"left": []}}, {"left": ["RP", "PP"], "resistors": {"left": []}}], None),
], ids=["nmos_row_ok", "pmos_in_overlay_row", "pmos_row_with_overlay", "transistor_listed_as_resistor",
        "empty_overlay_is_sequential"])
def test_overlay_row_contents_checked(rows, says):
    """Overlay rows hold NMOS devices only; PMOS rows keep resistors in sequential slots."""
    c = _mixed_circuit()
    ly = new_layout()

    def go():
        return slicegen.generate(ly.create_cell("m"), T, slicegen.flatten(c, {c.name: c}), rows, list(c.ports),
                                 MIXED_PARTNERS)
    if says is None:
        assert go() > 0
    else:
        with pytest.raises(ParamError, match=says):
            go()


def _mixed_circuit(name="rmixed") -> Circuit:
    """Row 0: an NMOS pair with 0.96 µm fingers (the zone height) under w 0.8 loads (the tallest that
    fit): the closest the overlay stacks resistor and NMOS layers in y. Row 1: a PMOS pair and
    resistors in sequential slots of the same PMOS zone, the resistors between two signal nets
    (test-only)."""
    return Circuit(name, ["D", "DB", "Q", "QB", "Y", "YB", "VDD", "VSS"], [
        Mos("TP", "nmos", "QB", "D", "VSS", "VSS", 1.92, 0.13, 2), Mos("TN", "nmos", "Q", "DB", "VSS", "VSS", 1.92, 0.13, 2),
        Mos("PP", "pmos", "Y", "VSS", "VDD", "VDD", 1.0, 0.13, 2), Mos("PN", "pmos", "YB", "VSS", "VDD", "VDD", 1.0, 0.13, 2)],
        resistors=[Res("LP", "rppd", "QB", "VDD", "VDD", 0.8, 1.0), Res("LN", "rppd", "Q", "VDD", "VDD", 0.8, 1.0),
                   Res("RP", "rppd", "Y", "QB", "VDD", 0.5, 1.0), Res("RN", "rppd", "YB", "Q", "VDD", 0.5, 1.0)])


MIXED_PARTNERS = {"TP": "TN", "PP": "PN", "LP": "LN", "RP": "RN"}
MIXED_ROWS = [{"left": ["TP"], "resistors": {"left": ["LP"]}}, {"left": ["RP", "PP"]}]


def test_overlay_tight_stack_and_pmos_row_with_resistors_drc_lvs(tmp_path):
    """The overlay's tightest y stack (w 0.8 resistors over 0.96 µm NMOS fingers) and, in the other
    row, resistors in sequential slots beside PMOS devices: kit DRC 0 (its maximal deck has the
    Rppd/Sal/EXTB rules), kit LVS match."""
    c = _mixed_circuit()
    devs = slicegen.flatten(c, {c.name: c})

    def draw(cell, t):
        return slicegen.generate(cell, t, devs, MIXED_ROWS, list(c.ports), MIXED_PARTNERS)
    scratch = new_layout()
    s = Slice(c.name, draw(scratch.create_cell(c.name), T), True, draw, lambda: c)
    top, gds, cdl = _context(s, tmp_path)
    r = drc.run(gds, top, tmp_path / "drc")
    assert r["errors"] == 0, r["by_rule"]
    v = lvs.run(gds, cdl, top, tmp_path / "lvs")
    assert v["match"] and v["log_says_pass"], v["problems"]


# ---- the tail-biased rppd ÷2 on its extracted netlist ----------------------------------------------

@pytest.fixture(scope="module")
def bdiv2_r_pex(tmp_path_factory):
    from psg.verify import function as F
    return F.extracted("psg_bdiv2_r", tmp_path_factory.mktemp("pex"))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bdiv2_r_divides_extracted(corner, bdiv2_r_pex, tmp_path):
    """The extracted ÷2 (4 rppd loads w 0.5 l 4 as Magic extracts them) toggles at the check
    frequency with CML-level (clock_in) clocks, both tails conducting."""
    from psg.verify import function as F
    net, sub = bdiv2_r_pex
    found = pex.poly_resistors(net.read_text())
    load = load_leaves()["biased_r"]["load"]
    assert sorted((x["w_um"], x["l_um"]) for x in found) == [(load["w"], load["l"])] * 4
    r = F.check("psg_bdiv2_r", corner, tmp_path / "ok", net, sub)
    assert r["pass"], r["runs"]
    for x in r["runs"]:
        assert x["clock_periods_per_out_period"] == [2]
        assert set(x["tail"]["by_group"]) == {"MASTER", "SLAVE"} and min(x["tail"]["by_group"].values()) > 1.0


def test_bdiv2_r_fails_with_hold_gates_cut(bdiv2_r_pex, tmp_path):
    """Both latches' hold gates cut on a copy of the extracted netlist
    (tests/cases/faults/leaves_extracted/xt_psg_bdiv2_r_hold_gates_cut.sed): it divides on the original
    and does not on the copy, at tt and ss."""
    import faults
    from psg.verify import function as F
    net, sub = bdiv2_r_pex
    fault = "xt_psg_bdiv2_r_hold_gates_cut"
    bad = faults.apply(fault, net, tmp_path / "damaged" / net.name)
    ok = {c: F.check("psg_bdiv2_r", c, tmp_path / "ok" / c, net, sub)["pass"] for c in ("tt", "ss")}
    caught = {c: not F.check("psg_bdiv2_r", c, tmp_path / "bad" / c, bad, sub)["pass"] for c in ("tt", "ss")}
    faults.record(fault, all(ok.values()), all(caught.values()),
                  ", ".join(f"{c}: {'does not divide' if caught[c] else 'STILL DIVIDES'}" for c in caught))
    assert all(ok.values()) and all(caught.values()), (ok, caught)
