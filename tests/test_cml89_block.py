"""The all-CML 8/9 (params/dmp8_9_cml.yaml, psg/circuits/dmp_cml.py), not yet the default block: the assembled
row signed off (kit DRC, kit LVS, both QA decks with VBN routed like a signal), Magic RC-extracted, its
input-rate nets against their budgets and its count at the low corner points and the Accept points, each
measured figure recorded for params/targets.yaml (rows cml89_*, open while missed). The routed-bias QA check
is planted with a fault (VBN joined to VSS) on one of the 8/9's slices."""
from pathlib import Path

import pytest

import faults
from conftest import ROOT
from copies import block_signoff_record
from psg import prescaler, targets
from psg.cells import registry
from psg.verify import qa
from psg.build import qa_spec
from psg.layout import slice_cell
from psg.draw import new_layout
from psg.template import load as load_template

PARAMS = ROOT / "params" / "dmp8_9_cml.yaml"
T = load_template()
GROUP = pytest.mark.xdist_group("cml89_block")


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The block built once per module (the group keeps its tests on one worker): DRC, LVS, QA, Magic RC
    extraction, capacitance per input-rate net."""
    return prescaler.build(PARAMS, checks=("drc", "lvs", "qa", "pex", "caps"),
                           out_root=tmp_path_factory.mktemp("cml89"), jobs=1)


@GROUP
def test_cml89_block_signs_off(block):
    rep = block
    targets.record("cml89_signoff", block_signoff_record(rep))
    assert rep["drc"]["errors"] == 0, rep["drc"]["by_rule"]
    assert rep["lvs"]["match"] and rep["lvs"]["log_says_pass"], rep["lvs"]["problems"]
    assert rep["qa_bias_track"]["pass"], rep["qa_bias_track"]["violations"]
    assert rep["qa_pair_symmetry"]["pass"] and len(rep["qa_pair_symmetry"]["slices"]) >= 8
    assert rep["signoff_pass"] is True


@GROUP
def test_cml89_parasitics_measured(block):
    """Every input-rate net judged against its budget (the swallow nets 15 fF, the others 20 fF): the figures are
    recorded (rows cml89_swallow_nets, cml89_input_rate_nets); the layout does not meet them yet."""
    par = block["parasitics"]
    rows = par["nets"]
    assert rows and all(r["total_ff"] is not None for r in rows)
    sw = set(par["net_budgets"])
    assert {"SEL", "SELB", "L", "LB", "S1", "S1B", "S2", "S2B"} <= sw
    worst = lambda rs: max(r["wire_ff"] + r["coupling_ff"] for r in rs)   # noqa: E731  wire + coupling
    targets.record("cml89_parasitics", {
        "swallow_worst_ff": round(worst([r for r in rows if r["net"] in sw]), 2),
        "other_worst_ff": round(worst([r for r in rows if r["net"] not in sw]), 2),
        "over_budget": sum(not r["within_budget"] for r in rows), "nets": len(rows)})


# the extracted count: a low point that counts right, and the Accept points (recorded; they miss today)
COUNT_POINTS = [("tt", 0.5), ("tt", 3.0), ("ss", 1.8), ("ff", 4.5)]


@GROUP
def test_cml89_extracted_count(block):
    p, d, _ = prescaler.load(PARAMS)
    netl, sub = Path(block["pex"]["netlist"]), block["pex"]["subckt"]
    runs = [prescaler.count_run(p, d, netl, sub, c, f, netl.parent.parent / "sim" / f"{c}_{f:g}g")
            for c, f in COUNT_POINTS]
    targets.record("cml89_count", {"count": [{k: r[k] for k in (
        "corner", "f_ghz", "pass", "counts_mode_low", "counts_mode_high", "select_widths_ps", "period_ps",
        "ivdd_ma_mode_low", "ivdd_ma_mode_high")} for r in runs]})
    for r in runs:      # every run ran to a verdict (no FOUT edge at all is a count that failed) with a supply figure
        assert isinstance(r["pass"], bool) and r["ivdd_ma_mode_high"] > 0, r
    low = runs[0]
    assert low["counts_mode_low"] and set(low["counts_mode_low"]) == {8}, low
    assert set(low["counts_mode_high"]) == {9}, low


def test_routed_bias_on_vss_fails(tmp_path):
    """A slice of the CML template has no bias track: the bias deck follows VBN from its label. Joined to the VSS
    rail (tests/cases/faults/psg_cml_dlatch/), it must fail on 'rails'; the slice as drawn passes."""
    s = registry(cml=True)["psg_cml_dlatch"]
    spec, _ = qa_spec(s, T)
    assert spec["bias"]["tracks"] == [{"net": "VBN", "y": None, "routed": True}]
    ly = new_layout()
    cell = slice_cell(ly, s, T)
    gds = tmp_path / "original" / f"{s.name}.gds"
    gds.parent.mkdir(parents=True)
    ly.write(str(gds))
    orig = qa.run("bias_track", gds, cell.name, spec, tmp_path / "original" / "qa")
    bad_gds = faults.apply("vbn_pin_riser_to_vss", gds, tmp_path / "damaged" / gds.name, s.name)
    bad = qa.run("bias_track", bad_gds, s.name, spec, tmp_path / "damaged" / "qa")
    hit = [v["message"] for v in bad["violations"] if v["check"] == "rails"]
    faults.record("vbn_pin_riser_to_vss", orig["pass"], not bad["pass"] and bool(hit),
                  (hit or [v["message"] for v in bad["violations"]] or ["clean"])[0])
    assert orig["pass"] and orig["exit"] == 0, orig["violations"]
    assert not bad["pass"] and hit and "VSS" in hit[0], bad["violations"]
    gates = [n for n in orig.get("notes", []) if "gate finger" in n]
    assert not gates or "schematic says" in gates[0]


def test_routed_bias_without_label_is_no_pass(tmp_path):
    """The routed net's label removed: the deck cannot find the net, which is a violation, never a pass."""
    import klayout.db as db
    from psg import tech
    s = registry(cml=True)["psg_cml_dlatch"]
    spec, _ = qa_spec(s, T)
    ly = new_layout()
    cell = slice_cell(ly, s, T)
    n = 0
    for name in ("Metal3.text", "Metal3.pin"):
        li = ly.layer(*tech.layer(name))
        for sh in list(cell.shapes(li).each()):
            if sh.is_text() and sh.text_string == "VBN":
                sh.delete()
                n += 1
    assert n > 0
    gds = tmp_path / f"{s.name}.gds"
    ly.write(str(gds))
    r = qa.run("bias_track", gds, cell.name, spec, tmp_path / "qa")
    assert not r["pass"] and any("no label VBN" in v["message"] for v in r["violations"]), r["violations"]
