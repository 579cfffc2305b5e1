"""The clock receiver as two identical halves (issue 20): the hierarchical psg_clk_rx flattens to the
flat receiver of issue 18 (same devices, nets and sizes); the half's slice psg_clk_rx_half (rhigh
feedback, cap_cmim coupling over the devices) is kit-DRC clean and kit-LVS matches its schematic, a
schematic with the MIM's w or l one grid step off, the rhigh 0.5 µm longer or the MIM 0.5 µm wider fails LVS
(tests/cases/faults/psg_clk_rx_half/); Magic carries both
devices into the extracted netlist; the drawing keeps the block router's lowest Metal5 tracks free
and a Metal4 stub column at every signal pin."""
import re

import klayout.db as db
import pytest

import lvs_case
from psg import build, netlist, slicegen, tech
from psg.cells import clock_rx as rx_cell
from psg.cells import registry
from psg.circuits import clock_rx, swallow
from psg.circuits.wiring import flatten
from psg.draw import new_layout, poly_res, res_rules
from psg.netlist import Cap, Circuit, Mos, Res
from psg.params import ParamError
from psg.template import load as load_template
from psg.verify import pex

T = load_template()
CELL = clock_rx.HALF


@pytest.fixture(scope="module")
def rx():
    return swallow.load().clock_rx


def _flat_receiver_of_issue_18(rx) -> Circuit:
    """The receiver as issue 18 wrote it, one flat circuit (the reference the halves must rebuild)."""
    devs, res, caps = [], [], []
    for side, src, out in (("A", "CLK", "K"), ("B", "CLKB", "KB")):
        nodes = [f"g{side.lower()}"] + [f"o{k}{side.lower()}" for k in range(1, clock_rx.STAGES)] + [out]
        caps.append(Cap(f"C{side}", rx.coupling.model, src, nodes[0], rx.coupling.w, rx.coupling.l))
        res.append(Res(f"F{side}", rx.feedback.model, nodes[1], nodes[0], "VDD", rx.feedback.w, rx.feedback.l))
        for k, g in enumerate(rx.stages):
            devs += g.devices(f"{side}{k + 1}", nodes[k], nodes[k + 1])
    devs += rx.window_tap.devices("WA", "o2b", "KW") + rx.window_tap.devices("WB", "o2a", "KWB")
    return Circuit(clock_rx.NAME, list(clock_rx.PORTS), devs, resistors=res, capacitors=caps)


def _canon(c: Circuit, rename) -> list:
    """Every device as (kind, its nets through RENAME, sizes), sorted: names do not count."""
    n = rename
    return sorted([("mos", d.model, n(d.d), n(d.g), n(d.s), n(d.b), d.w, d.l, d.ng, d.m) for d in c.devices] +
                  [("res", r.model, n(r.a), n(r.b), n(r.bulk), r.w, r.l, r.m) for r in c.resistors] +
                  [("cap", k.model, n(k.a), n(k.b), k.w, k.l, k.m) for k in c.capacitors], key=str)


def test_flattened_receiver_is_the_flat_one(rx):
    """psg_clk_rx = half A (CLK, K, KWB) + half B (CLKB, KB, KW), flattened: the issue-18 receiver's
    devices, nets per device and sizes, with its internal nets renamed half by half (ga -> A_g, o2b ->
    B_o2, ...). Each window tap sits on its own half's o2 and drives the other phase's KW."""
    old = _flat_receiver_of_issue_18(rx)
    new = flatten(clock_rx.circuits(rx), clock_rx.NAME)
    assert new.ports == old.ports == clock_rx.PORTS

    def old_name(net):
        m = re.fullmatch(r"(g|o\d)([ab])", net)
        return f"{m.group(2).upper()}_{m.group(1)}" if m else net
    assert _canon(new, lambda x: x) == _canon(old, old_name)
    assert len(new.devices) == 20 and len(new.resistors) == 2 and len(new.capacitors) == 2
    # the halves share nothing but the rails
    halves = clock_rx.circuits(rx)
    top = halves[-1]
    assert [i.subckt for i in top.instances] == [CELL, CELL]
    assert set(top.instances[0].nets) & set(top.instances[1].nets) == {"VDD", "VSS"}
    # the 8/9 still instances psg_clk_rx with the same ports
    sq = swallow.load()
    inst = [i for i in swallow.top(sq).instances if i.subckt == clock_rx.NAME]
    assert [i.nets for i in inst] == [("CLK", "CLKB", "K", "KB", "KW", "KWB", "VDD", "VSS")]
    assert [c.name for c in swallow.circuits(sq)][:2] == [CELL, clock_rx.NAME]


def test_half_cards(rx):
    h = clock_rx.half(rx)
    cdl = netlist.render([h], "cdl").splitlines()
    assert f"CC CIN g cap_cmim w={netlist.fmt(rx.coupling.w)}u l={netlist.fmt(rx.coupling.l)}u m=1" in cdl
    assert f"RF o1 g VDD rhigh w={netlist.fmt(rx.feedback.w)}u l={netlist.fmt(rx.feedback.l)}u m=1" in cdl
    # same area as the 11.5 x 11.5 µm plate of issue 18, within the slice's height
    assert rx.coupling.w * rx.coupling.l == pytest.approx(11.5 * 11.5, rel=1e-4)
    assert rx.coupling.l <= rx_cell.max_cap_l(T) + 1e-9


# ---- drawing --------------------------------------------------------------------------------------

def _reg(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(layer)))).merged()


def test_rhigh_is_the_rppd_drawing_plus_nsd():
    """One primitive for both models: rhigh adds nSD identical to the pSD (the kit's Rhi.b) and reads
    the Rhi.* rules; the refusals name them."""
    ly = new_layout()
    a, b = ly.create_cell("a"), ly.create_cell("b")
    ga, gb = poly_res(a, 0, 0, 0.5, 7.5, "rppd"), poly_res(b, 0, 0, 0.5, 7.5, "rhigh")
    assert (ga.body, ga.ends) == (gb.body, gb.ends)
    assert _reg(a, "nSD").is_empty()
    assert (_reg(b, "nSD") ^ _reg(b, "pSD")).is_empty() and not _reg(b, "nSD").is_empty()
    for layer in ("PolyRes", "GatPoly", "SalBlock", "EXTBlock", "pSD", "Cont", "Metal1"):
        assert (_reg(a, layer) ^ _reg(b, layer)).is_empty(), layer
    assert res_rules("rhigh").width == "Rhi_a"
    with pytest.raises(ValueError, match=r"below Rhi\.a"):
        poly_res(b, 0, 0, 0.45, 7.5, "rhigh")
    with pytest.raises(ValueError, match="not drawn"):
        poly_res(b, 0, 0, 0.5, 7.5, "rsil")
    c = Circuit("r", ["A", "B", "VDD", "VSS"], [Mos("N", "nmos", "A", "B", "VSS", "VSS", 1.0, 0.13, 2)],
                resistors=[Res("R", "rhigh", "A", "B", "VDD", 0.5, 0.45)])
    ly2 = new_layout()
    with pytest.raises(ParamError, match=r"below Rhi\.a/Rhi\.f"):
        slicegen.generate(ly2.create_cell("r"), T, slicegen.flatten(c, {"r": c}),
                          [{"middle": ["N"]}, {"middle": ["R"]}], list(c.ports), {})


@pytest.fixture(scope="module")
def drawn():
    s = registry(tracking=True)[CELL]
    ly = new_layout()
    cell = ly.create_cell(CELL)
    s.draw(cell, T)
    return s, ly, cell


def test_block_tracks_and_stubs_stay_free(drawn):
    """Metal5 (bottom plate, its Mn.e spacing) keeps off the block's lowest six Metal5 tracks over the
    whole width; every signal pin has a Metal4 column down to the lowest track; the MIM is the
    schematic's w (along x) by l (along y); TopMetal1 keeps TM1.b/2 and Metal5 Mn.e/2 from the edges."""
    s, ly, cell = drawn
    tracks = rx_cell.block_tracks(T)[:rx_cell.FREE_TRACKS]
    assert tracks == [0.52, 0.94, 1.36, 1.78, 2.2, 2.62]
    m5 = _reg(cell, "Metal5")
    band = db.DBox(0, 0, s.width, tracks[-1] + 0.1 + tech.rule("Mn_e")).to_itype(ly.dbu)
    assert (m5 & db.Region(band)).is_empty()
    assert all(x is not None for x in rx_cell.stub_columns(cell, T, ("CIN", "K", "KWX")).values())
    assert set(rx_cell.stub_columns(cell, T, ("CIN", "K", "KWX"))) == {"CIN", "K", "KWX"}
    cap = clock_rx.half(swallow.load().clock_rx).capacitors[0]
    mim = [p.bbox().to_dtype(ly.dbu) for p in _reg(cell, "MIM").each()]
    assert [(round(b.width(), 4), round(b.height(), 4)) for b in mim] == [(cap.w, cap.l)]
    inner = db.DBox(tech.rule("TM1_b") / 2, tech.rule("TM1_b") / 2, s.width - tech.rule("TM1_b") / 2,
                    T.height - tech.rule("TM1_b") / 2).to_itype(ly.dbu)
    assert (_reg(cell, "TopMetal1") - db.Region(inner)).is_empty()
    inner5 = db.DBox(tech.rule("Mn_e") / 2, tech.rule("Mn_e") / 2, s.width - tech.rule("Mn_e") / 2,
                     T.height - tech.rule("Mn_e") / 2).to_itype(ly.dbu)
    assert (m5 - db.Region(inner5)).is_empty()


def test_block_router_sees_the_plate(drawn):
    """psg/assemble.py takes a slice's Metal5 box as blocking the block tracks within Mn.a + Mn.b of its
    centre: the plate and the top net's landing are drawn with a piece centred near every track they
    cover or come within spacing of, so each such track reads as taken over their whole x range
    (without the pieces seven block routes of the tracking 8/9 ran through the plates)."""
    s, ly, cell = drawn
    boxes = [sh.dbox for sh in cell.shapes(ly.layer(*tech.layer("Metal5"))).each() if sh.is_box()]
    m5 = _reg(cell, "Metal5")
    for y in rx_cell.block_tracks(T):
        band = db.Region(db.DBox(0, y - 0.1 - tech.rule("Mn_e"), s.width, y + 0.1 + tech.rule("Mn_e")).to_itype(ly.dbu))
        near = [p.bbox().to_dtype(ly.dbu) for p in (m5 & band).each()]
        taken = [b for b in boxes if abs(b.center().y - y) < 0.2 + tech.rule("Mn_b")]
        for b in near:
            assert any(o.left <= b.left + 1e-6 and b.right <= o.right + 1e-6 for o in taken), (y, b)
    # the lowest FREE_TRACKS stay free over the whole width
    assert not any(abs(b.center().y - y) < 0.2 + tech.rule("Mn_b") and b.width() > 1.0
                   for b in boxes for y in rx_cell.block_tracks(T)[:rx_cell.FREE_TRACKS])


def test_block_router_routes_a_pair_over_the_free_tracks():
    """Two halves as psg_clk_rx (B | A) assembled by psg/assemble.py: every pin gets its Metal4 stub
    and Metal5 track, and no block Metal5 touches or comes within Mn.e of the slices' Metal5."""
    from psg import assemble
    from psg.assemble import Placement
    reg = registry(tracking=True)
    half = reg[CELL]
    row = [Placement("RX_B", half, {"CIN": "CLKB", "K": "KB", "KWX": "KW"}),
           Placement("RX_A", half, {"CIN": "CLK", "K": "K", "KWX": "KWB"})]
    ly, top, _ = assemble.assemble("rx_pair", T, row, list(clock_rx.PORTS), reg["psg_tap"])
    blk = db.Region(top.shapes(ly.layer(*tech.layer("Metal5"))))
    slices = db.Region(top.begin_shapes_rec(ly.layer(*tech.layer("Metal5")))) - blk
    assert blk.interacting(slices).is_empty()
    assert blk.separation_check(slices, round(tech.rule("Mn_e") / ly.dbu)).is_empty()
    texts = top.shapes(ly.layer(*tech.layer("Metal5.text"))).each()
    tracks = {s.text.string: round(s.text.y * ly.dbu, 2) for s in texts}
    assert set(tracks) == {"CLK", "CLKB", "K", "KB", "KW", "KWB"}
    assert set(tracks.values()) <= set(rx_cell.block_tracks(T)[:rx_cell.FREE_TRACKS])


def test_too_tall_a_capacitor_is_refused(rx, monkeypatch):
    """The 11.5 x 11.5 µm plate of issue 18 does not fit above the free tracks: refused with the limit."""
    import dataclasses
    big = dataclasses.replace(swallow.load(), clock_rx=dataclasses.replace(
        rx, coupling=dataclasses.replace(rx.coupling, w=11.5, l=11.5)))
    monkeypatch.setattr(swallow, "load", lambda *a, **k: big)
    with pytest.raises(ParamError, match=r"l=11.5 µm \(along y\) exceeds the 3.28 µm the slice holds"):
        rx_cell.slices(T)


# ---- kit DRC, kit LVS, extraction ------------------------------------------------------------------

CHECKED = pytest.mark.xdist_group("clk_rx_checked")     # the tests of the signed-off half: one worker, one sign-off


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    root = tmp_path_factory.mktemp("clk_rx")
    rep = build.check_cell(CELL, ("drc", "lvs", "qa", "pex"), root)
    return rep, root / CELL


@CHECKED
def test_half_drc_lvs_qa_pex(checked):
    """Kit DRC 0 (the slice carries its own ties: it is longer than the tapless run), kit LVS match
    (the rhigh and the cap_cmim among the matched devices), the bias-track deck clean, and Magic's
    netlist with the rhigh and the cap_cmim at the schematic's w and l."""
    rep, out = checked
    assert not rep["tapless"] and rep["checked_as"] == CELL
    assert rep["drc"]["errors"] == 0, rep["drc"]["by_rule"]
    assert rep["lvs"]["match"] and rep["lvs"]["log_says_pass"], rep["lvs"]["problems"]
    assert rep["qa_bias_track"]["pass"], rep["qa_bias_track"]["violations"]
    p = rep["pex"]
    assert p["pass"] and p["resistor_problems"] == [] and p["capacitor_problems"] == []
    assert [(r["model"], r["nodes"][2].split(".")[0]) for r in p["poly_resistors"]] == [("rhigh", "VDD")]
    assert [(c["model"], [n.split(".")[0] for n in c["nodes"]]) for c in p["mim_caps"]] == [("cap_cmim", ["CIN", "g"])]
    # Magic writes one card per finger
    assert p["devices"] == sum(d.ng * d.m for d in clock_rx.half(swallow.load().clock_rx).devices)
    # the LVS database holds both devices with the layout's parameters
    l = db.LayoutVsSchematic()
    l.read(rep["lvs"]["report"])
    kinds = {d.device_class().name: d for c in l.netlist().each_circuit() for d in c.each_device()}
    assert {"rhigh", "cap_cmim"} <= set(kinds)
    # a schematic with another MIM w is reported by the extraction check too
    import dataclasses
    other = [dataclasses.replace(c, w=c.w + 0.5) for c in slicegen.flat_circuit(registry(tracking=True)[CELL]).capacitors]
    assert len(pex.compare_capacitors(p["mim_caps"], other)) == 2


@CHECKED
@pytest.mark.parametrize("fault_id", lvs_case.ids("tests/test_clock_rx.py::test_lvs_fails_on_a_changed_schematic"))
def test_lvs_fails_on_a_changed_schematic(checked, fault_id, tmp_path):
    """The same layout against a copy of the half's schematic (tests/cases/faults/psg_clk_rx_half/): the MIM's w
    or l one grid step (5 nm) larger or smaller, the MIM 0.5 µm wider, or the rhigh 0.5 µm longer: the kit LVS as
    the sign-off runs it does not match, by the .lvsdb and by the log. The original's verdict is the sign-off's."""
    rep, out = checked
    r = lvs_case.run(fault_id, rep["lvs"], out / f"{CELL}.gds", out / f"{CELL}.cdl", CELL, rep["lvs"]["ports"],
                     tmp_path)
    assert lvs_case.original_matches(rep["lvs"]), rep["lvs"]["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r
