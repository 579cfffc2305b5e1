"""`make block` (issue 12 item 1): a block with every row cell through OpenROAD-flow-scripts, its
merged GDS clean under the kit's DRC and matching under the kit's LVS (deep, hierarchical: every
slice compared as its own subcircuit), timed at typ, slow and fast on a SPEF of each corner's own (OpenRCX with
the corner's rules file, params/block.yaml constraints), with two planted faults on the same routed block (tests/cases/faults/
orfs_block/): one net broken in the netlist, and the tap slices deleted from the layout."""
import json
import re
import shutil
from pathlib import Path

import pytest

import faults
from conftest import require_tools
from psg import block, cpus, targets
from psg.cells import registry


def test_block_routes_every_row_cell_drc_clean_lvs_match(tmp_path):
    """One test (one ORFS run): xdist would run a shared fixture once per worker."""
    require_tools("openroad", "yosys", "klayout")
    r = block.build(out=tmp_path, jobs=cpus.share())
    planted = _planted_faults(r, tmp_path)
    spef_pf = {c: _spef_total_pf(tmp_path / f"{r['block']}_{c}.spef") for c in block.CORNERS}
    # the block's sign-off as before (DRC, LVS, every row cell, setup/hold slack per corner) ...
    signoff = r["drc"]["pass"] and r["lvs"]["pass"] and r["all_row_cells"] and r["timing"]["pass"]
    missed = targets.record("orfs_block", {
        "pass": signoff, "drc_errors": r["drc"]["errors"], "lvs_match": r["lvs"]["pass"],
        "cells": r["cells_used"], "slack_ns": r["slack"], "seconds": r["seconds"]})
    # ... and its design rules per corner (max slew / capacitance / fanout, params/block.yaml constraints): a
    # violation is the product's, recorded for its own row, not dropped
    missed += targets.record("orfs_block_limits", {
        "pass": r["limits"]["pass"], "problems": r["limits"]["problems"], "spef_total_pf": spef_pf,
        "violations": {c: {k: r["slack"][c].get(k) for k in block.LIMIT_KINDS} for c in block.CORNERS}})
    shutil.rmtree(tmp_path / "orfs", ignore_errors=True)   # routed results are large; the report stays
    assert set(r["cells_used"]) == set(registry()), r["cells_used"]
    assert r["kit_instances"] > 0
    assert r["drc"]["errors"] == 0, r["drc"]["by_rule"]
    assert r["lvs"]["match"] and r["lvs"]["log_says_pass"], r["lvs"]["problems"]
    # hierarchical: every slice with devices was compared as a subcircuit of its own
    reg = registry()
    for c in r["cells_used"]:
        if reg[c].has_devices():
            assert r["lvs"]["circuit_status"].get(c) == "Match", (c, r["lvs"]["circuit_status"])
    # every corner ran to a verdict on its own SPEF, extracted with its own rules file (params rc_rules)
    cons = block.load()["constraints"]
    for c in block.CORNERS:
        v = r["slack"][c]
        assert "error" not in v and all(k in v for k in ("setup_ns", "hold_ns", *block.LIMIT_KINDS)), v
        assert Path(v["spef"]).name == f"{r['block']}_{c}.spef" and v["rc_rules"] == cons.rc_rules[c], v
    assert spef_pf["slow"] > spef_pf["typ"] > 0, spef_pf          # the max-RC rules give the slow corner more C
    assert r["timing"]["pass"], r["timing"]["problems"]
    assert json.loads((tmp_path / "report.json").read_text())["pass"] == r["pass"]
    # the planted faults on the same routed block
    for fault_id, (damaged_fails, detail) in planted.items():
        assert damaged_fails, f"{fault_id}: the block's LVS does not see it: {detail}"
    assert signoff and r["pass"] == (signoff and r["limits"]["pass"])
    assert missed == [], [f"{m.id}: {m.measured_text()} vs {m.target}" for m in missed]


def _spef_total_pf(spef: Path) -> float:
    """The sum of a SPEF's *D_NET total capacitances (this flow writes them in pF: *C_UNIT 1 PF)."""
    text = spef.read_text()
    assert "*C_UNIT 1 PF" in text, spef
    return round(sum(float(x) for x in re.findall(r"^\*D_NET \S+ (\S+)", text, re.M)), 4)


def _planted_faults(r: dict, tmp_path) -> dict:
    """The ORFS block's planted faults on this run's routed GDS and LVS reference: each a copy through the
    block's LVS verdict (psg.block.judge), recorded beside the original's (tests/faults.py)."""
    from psg.verify import lvs
    gds, name = Path(r["gds"]), r["block"]
    v_text = (gds.parent / "6_final.v").read_text()
    ok = bool(r["lvs"]["pass"])
    out = {}
    bad_cdl = faults.apply("orfs_net_broken", tmp_path / "lvs.cdl", tmp_path / "faults" / "lvs_net_broken.cdl")
    b = block.judge(lvs.run(gds, bad_cdl, name, tmp_path / "faults" / "lvs_net_broken", implicit_nets="VSS"))
    out["orfs_net_broken"] = (not b["pass"], "match" if b["pass"] else "no match")
    no_taps = faults.apply("orfs_taps_deleted", gds, tmp_path / "faults" / "no_taps.gds")
    b = block.lvs_block(no_taps, v_text, name, tmp_path / "faults" / "lvs_no_taps")
    out["orfs_taps_deleted"] = (not b["pass"], "match" if b["pass"] else
                                "no match" + (f"; {b['extraction_log'][0]}" if b["extraction_log"] else ""))
    for fault_id, (fails, detail) in out.items():
        faults.record(fault_id, ok, fails, f"kit LVS (block): {detail}")
    return out


def test_body_pins_refuse_a_foreign_bulk():
    from psg.netlist import Circuit, Mos
    from psg.params import ParamError
    c = Circuit("x", ["A", "VDD", "VSS"], [Mos("N1", "nmos", "A", "A", "VSS", "A", 1.0, 0.13)])
    with pytest.raises(ParamError):
        block.with_body_pins([c])
    ok = block.with_body_pins([Circuit("y", ["A", "VDD", "VSS"],
                                       [Mos("N1", "nmos", "A", "A", "VSS", "VSS", 1.0, 0.13),
                                        Mos("P1", "pmos", "A", "A", "VDD", "VDD", 1.0, 0.13)])])[0]
    assert ok.ports[-2:] == ["VNB", "VPB"] and [d.b for d in ok.devices] == ["VNB", "VPB"]


CUT_FAULT = "block_row_upper_vss_contacts_removed"


def _row_with_upper_ties(tmp_path, cut: bool):
    """tap | full-speed latch | tap, hierarchical, the latch's pins labelled at the top; CUT applies
    tests/cases/faults/psg_tap/block_row_upper_vss_contacts_removed.py to a copy of the row's GDS (the taps'
    contacts under the upper VSS rail removed, so nothing joins that rail to VSS)."""
    import klayout.db as db
    from psg import layout, netlist
    from psg.slicegen import flat_circuit
    from psg.netlist import Circuit, Instance
    from psg.template import load as load_template
    from psg.verify import lvs
    t, reg = load_template(), registry()
    s, tap = reg["psg_fs_latch"], reg["psg_tap"]
    ly = db.Layout()
    ly.dbu = 0.001
    top = layout.array(ly, "top", [[tap, s, (tap, True)]], t)
    sig = [p for p in s.circuit().ports if p not in ("VSS", "VDD", "VBN")]
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == 25:
            for sh in ly.cell(s.name).shapes(li).each():
                if sh.is_text() and sh.text_string in sig:
                    top.shapes(li).insert(sh.dtext.moved(tap.width, 0))
    top.shapes(ly.layer(8, 25)).insert(db.DText("VSS", db.DTrans(1.0, 0)))
    top.shapes(ly.layer(8, 25)).insert(db.DText("VDD", db.DTrans(1.0, 3.78)))
    tmp_path.mkdir(parents=True, exist_ok=True)
    gds, cdl = tmp_path / "top.gds", tmp_path / "top.cdl"
    ly.write(str(gds))
    if cut:
        gds = faults.apply(CUT_FAULT, gds, tmp_path / "top_cut.gds")
    inst = Instance("I0", s.name, (*s.circuit().ports, "VSS", "VDD"))
    ports = [p for p in s.circuit().ports if p != "VBN"]
    cdl.write_text(netlist.render([*block.with_body_pins([flat_circuit(s)]), Circuit("top", ports, instances=[inst])],
                                  "cdl"))
    return block.judge(lvs.run(gds, cdl, "top", tmp_path / "lvs", implicit_nets="VSS"))


def test_implicit_vss_join_still_sees_an_unjoined_rail(tmp_path):
    """--implicit_nets=VSS joins a slice's two VSS rails inside the cell; the block verdict must
    still fail when the block does not join them (the kit script alone reports a match)."""
    ok = _row_with_upper_ties(tmp_path / "ok", cut=False)
    assert ok["pass"], (ok["problems"], ok["extraction_log"])
    cut = _row_with_upper_ties(tmp_path / "cut", cut=True)
    assert cut["match"] and cut["log_says_pass"], "the kit script itself was expected to pass this"
    caught = not cut["pass"] and any("Must-connect" in m for m in cut["extraction_log"])
    faults.record(CUT_FAULT, ok["pass"], caught, "; ".join(m for m in cut["extraction_log"] if "Must-connect" in m)[:200]
                  or "no Must-connect warning")
    assert not cut["pass"] and any("Must-connect" in m for m in cut["extraction_log"]), cut["extraction_log"]
