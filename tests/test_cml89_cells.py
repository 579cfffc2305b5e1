"""The new CML slices of the all-CML divide-by-8/9 on the CML template (params/cml89.yaml, psg/circuits/cml89.py,
psg/cells/cml_*.py, psg.cells.CML89_MODULES): each slice signed off as `python -m psg.build cells` checks it (kit DRC,
kit LVS against its parameter-written schematic, both QA decks); the kit DRC on their abutment arrays (as
tests/test_cml_pair.py's pair: with each other and the CML pair, each beside its mirror image, with the CML fills, two
rows flipped; between today's slices; beside a kit cell); the kit LVS failing on the control gate's schematic with one
device one grid step wider and with two ports swapped (tests/cases/faults/psg_cml_and2/); and broken parameters
refused with one line naming the key."""
from __future__ import annotations

import re

import klayout.db as db
import pytest
import yaml

import faults
import lvs_case
from psg import build, tech
from psg.cells import CML89_MODULES, registry
from psg.circuits import cml89 as circ
from psg.params import ParamError
from psg.template import load as load_template
from psg.verify import cml_pair as C
from psg.verify import drc_batch

REG = registry(cml=True)
NEW = [n for mod in CML89_MODULES for n in mod.slices()]
PAIR = ["psg_sel_latch_cml", "psg_fs_div2_cml"]        # the CML template's input-rate pair (the issue "The input-rate pair fast after extraction")


def test_the_registry_holds_every_new_slice():
    assert NEW == [circ.RX, circ.DFF, circ.DFF_SKEW, circ.DLATCH, circ.BDIV2["b2"], circ.BDIV2["b4"], circ.FS_DIV2,
                   circ.AND2, circ.AND2_EN]
    assert all(n in REG for n in NEW)


@pytest.mark.parametrize("name", NEW)
def test_slice_signs_off(name, tmp_path):
    """Kit DRC 0, kit LVS match (lvsdb and log), bias-track and pair-symmetry decks clean, every port a pin."""
    rep = build.check_cell(name, ("drc", "lvs", "qa"), tmp_path / "cells")
    assert rep["drc"]["errors"] == 0, rep["drc"]["by_rule"]
    assert rep["lvs"]["match"] and rep["lvs"]["log_says_pass"] and rep["lvs"]["lvsdb_match"], rep["lvs"]["problems"]
    assert rep["qa_bias_track"]["pass"], rep["qa_bias_track"]["violations"]
    assert rep["qa_pair_symmetry"]["pass"], rep["qa_pair_symmetry"]["violations"]
    assert rep["pass"], rep["problems"]
    # every port of the schematic is a Metal3 pin of the slice (VBN included: the CML template has no bias track)
    ly = db.Layout()
    ly.read(str(tmp_path / "cells" / name / f"{name}.gds"))
    texts = {s.text.string for li in ly.layer_indexes() for s in ly.cell(name).shapes(li).each() if s.is_text()}
    ports = [p for p in REG[name].circuit().ports if p not in ("VDD", "VSS")]
    assert set(ports) <= texts, sorted(set(ports) - texts)
    if "VBN" in REG[name].circuit().ports:
        li = ly.find_layer(*tech.layer("Metal3.pin"))
        assert li is not None and not ly.cell(name).bbox_per_layer(li).empty()


# ---- abutment arrays -----------------------------------------------------------------------------------------
def arrays(out) -> list[tuple[str, object, str]]:
    """(name, gds, top) of the arrays the kit DRC checks the new slices in (psg/verify/cml_pair.py arrays() for
    the pair):
    - psg_cml89_abut: every ordered pair of the new slices and the CML pair, each beside its mirror image, each
      CML fill slice between two of them both ways, in two rows flipped against each other (sharing a VSS rail);
    - psg_cml89_today: each new slice between today's slices (params/template.yaml: selective latch, full-speed
      latch, each with a tap on its other side), both orientations, two flipped rows;
    - psg_cml89_kit: each new slice beside the kit's sg13g2_dfrbp_1 (R0 below, MX above), both orientations."""
    t = load_template()
    out.mkdir(parents=True, exist_ok=True)
    made = []
    cml = [REG[n] for n in NEW + PAIR]
    row = [(cml[i], False) for i in build.every_ordered_pair(len(cml))]
    for s in cml:
        row += [(s, False), (s, True), (s, False)]
    fills = [REG[n] for n in REG if n.startswith("psg_cml_fill_")]
    for k, f in enumerate(fills):
        a, b = REG[NEW[k % len(NEW)]], REG[NEW[(k + 1) % len(NEW)]]
        row += [(f, False), (a, False), (f, True), (b, True)]
    made.append(C.write_array(out, "psg_cml89_abut", [row, row[::-1]], t))
    tap, fl, old_sl = REG["psg_tap"], REG["psg_fs_latch"], REG["psg_sel_latch"]
    today = [(tap, False)]
    for n in NEW:
        s = REG[n]
        today += [(old_sl, False), (s, False), (old_sl, True), (tap, False), (fl, False), (s, True), (fl, True),
                  (tap, False)]
    made.append(C.write_array(out, "psg_cml89_today", [today, today[::-1]], t))
    seq = [None]
    for n in NEW:
        seq += [(REG[n], False), None, (REG[n], True), None]
    made.append(C.write_kit_array(out, "psg_cml89_kit", seq, t))
    return made


def test_abutment_arrays_drc_clean(tmp_path):
    """Every array through the kit's DRC in one run of the deck (psg/verify/drc_batch.py): no marker."""
    lays = arrays(tmp_path / "arrays")
    r = drc_batch.run(lays, tmp_path / "run")
    assert set(r) == {"psg_cml89_abut", "psg_cml89_today", "psg_cml89_kit"}
    assert {n: v["by_rule"] for n, v in r.items() if v["errors"]} == {}


# ---- LVS catches the control gate's schematic one grid step off and two swapped ports ----------------------------
@pytest.fixture(scope="module")
def and2_signed(tmp_path_factory):
    """The control gate built and through the kit LVS as its sign-off runs it (psg.build.check_cell)."""
    root = tmp_path_factory.mktemp("cml89_and2")
    rep = build.check_cell(circ.AND2, ("lvs",), root)
    return root / circ.AND2, rep["lvs"]


@pytest.mark.parametrize("fault_id", lvs_case.ids("tests/test_cml89_cells.py::test_lvs_fails_on_a_changed_schematic"))
def test_lvs_fails_on_a_changed_schematic(and2_signed, tmp_path, fault_id):
    """The signed-off control gate's layout against a copy of its schematic (tests/cases/faults/psg_cml_and2/): the
    B switch 5 nm (one grid step) wider, or A and AB swapped in the .SUBCKT line: the kit LVS as the sign-off runs it
    does not match, by the .lvsdb and by the log, while the original matches."""
    folder, signed = and2_signed
    r = lvs_case.run(fault_id, signed, folder / f"{circ.AND2}.gds", folder / f"{circ.AND2}.cdl", circ.AND2,
                     signed["ports"], tmp_path)
    assert lvs_case.original_matches(signed), signed["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r


def test_both_and2_faults_are_planted():
    assert sorted(lvs_case.ids("tests/test_cml89_cells.py::test_lvs_fails_on_a_changed_schematic")) == \
        ["lvs_cml_and2_ports_swapped", "lvs_cml_and2_w_up"]


# ---- parameters ------------------------------------------------------------------------------------------------
def test_schematic_follows_the_parameter_file(tmp_path):
    """The CDL is written from params/cml89.yaml: one more finger on the gate's tail moves only its card."""
    from psg import netlist
    d = yaml.safe_load(circ.CML89_YAML.read_text())
    d["gate"]["tail"] = {"w": 24.0, "l": 0.5, "ng": 12}
    p = tmp_path / "cml89.yaml"
    p.write_text(yaml.safe_dump(d))
    a = netlist.render([circ.and2(circ.load().gate)], "cdl")
    b = netlist.render([circ.and2(circ.load(p).gate)], "cdl")
    diff = [(x, y) for x, y in zip(a.splitlines(), b.splitlines()) if x != y]
    assert len(diff) == 1 and diff[0][0].startswith("MTAIL ") and "ng=12" in diff[0][1], diff


@pytest.mark.parametrize("edit,message", [
    (lambda d: d["rx"].pop("xc_tail"), "rx.xc_tail"),
    (lambda d: d["div"].pop("b4"), "div.b4"),
    (lambda d: d["fs"]["sw_hold"].update(ng=2), "fs.sw_hold"),             # 3.0 µm fingers: over the NMOS zone
    (lambda d: d["win"]["tail"].update(ng=7), "win.tail"),                 # 16/7 off the 5 nm grid
    (lambda d: d["gate"]["tail"].update(w=24.0, ng=15), "gate.tail.ng"),   # a centred device with odd ng
    (lambda d: d["gate"]["load"].update(model="rsil"), "gate.load.model"),
    (lambda d: d["div"]["b2"]["load"].update(l=2.0), "div.b2.load.l"),      # too long to stand in the zone
    (lambda d: d["rx"]["load"].update(w=0.4), "rx.load.w"),                 # below Rppd.a
    (lambda d: d["win"]["hold"].update(w="4"), "win.hold.w"),
])
def test_bad_parameters_give_one_line(tmp_path, edit, message):
    d = yaml.safe_load(circ.CML89_YAML.read_text())
    edit(d)
    p = tmp_path / "cml89.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(ParamError, match=re.escape(message)) as info:
        circ.load(p)
    assert "\n" not in str(info.value)


def test_the_fault_files_follow_the_protocol():
    for f in faults.all_faults():
        if f.path.parent.name == circ.AND2:
            assert f.design == f"leaf {circ.AND2}" and f.caught_by == "kit LVS", f
