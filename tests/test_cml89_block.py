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


def slice_caps(row, input_slices: list[str], out: Path) -> dict[str, dict]:
    """The least wire + coupling any floorplan of these slices can give each block net: every input-rate slice
    extracted alone (Magic, C only), its ports' wire + coupling summed per block net over the slices it
    touches. The block's wiring between slices (its Metal4 stubs and Metal5 tracks) comes on top."""
    from psg.verify import cml_pair, parasitics
    per: dict[str, list] = {}
    for pl in row:
        if pl.inst not in input_slices:
            continue
        ex = cml_pair.extract(pl.slice.name, out / pl.inst, mode="c")
        caps = parasitics.wire_caps(Path(ex.netlist).read_text(), pl.slice.name, net=lambda n: n)
        for port, w in caps.items():
            if port in pl.nets:
                per.setdefault(pl.nets[port], []).append([pl.inst, round((w["wire"] + w["coupling"]) * 1e15, 2)])
    return {n: {"ff": round(sum(v for _, v in parts), 2), "slices": parts} for n, parts in per.items()}


def worst_of(caps: dict[str, dict], names: list[str]) -> str:
    """The net of NAMES with the most capacitance (the row's figure)."""
    return max(names, key=lambda n: caps[n]["ff"])


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_of_is_the_greatest_in_either_order(order):
    caps = {"A": {"ff": 3.0}, "B": {"ff": 7.5}}
    assert worst_of(caps, list(order)) == "B"


@GROUP
def test_cml89_slice_caps_below_block(block, tmp_path):
    """The slices' own share of each budgeted net (row cml89_slice_caps): what no floorplan removes. It is a part of
    the block's figure, so it must not exceed it (a mapping of ports to nets gone wrong would)."""
    p, d, lay = prescaler.load(PARAMS)
    circs = prescaler.block_schematic(p, d)
    row = prescaler.placements(circs[-1], {c.name: c for c in circs}, lay["row"], lay["src"], cml=True)
    own = slice_caps(row, lay["input_rate"]["slices"], tmp_path)
    par = block["parasitics"]
    sw = set(par["net_budgets"])
    in_block = {r["net"]: r["wire_ff"] + r["coupling_ff"] for r in par["nets"]}
    budgeted = {n: v for n, v in own.items() if n in in_block}
    assert {"K", "KB", "L", "LB", "S1", "S1B", "SEL", "SELB"} <= set(budgeted), sorted(own)
    over = {n: (v["ff"], in_block[n]) for n, v in budgeted.items() if v["ff"] > in_block[n] + 1e-9}
    assert not over, over
    ws, wo = worst_of(budgeted, [n for n in budgeted if n in sw]), worst_of(budgeted, [n for n in budgeted if n not in sw])
    targets.record("cml89_slice_caps", {
        "swallow_worst_ff": budgeted[ws]["ff"], "swallow_worst_net": ws,
        "other_worst_ff": budgeted[wo]["ff"], "other_worst_net": wo,
        "nets": {n: {**v, "block_ff": round(in_block[n], 2)} for n, v in sorted(budgeted.items())}})


def joined_slices_netlist(row, out: Path, name: str, ports: list[str]) -> Path:
    """The block with no wiring of its own: every slice of ROW Magic RC-extracted alone, the slices joined by
    ideal nets under the subckt NAME(PORTS). A tapless slice's bulk nodes (unnamed by Magic, tied by the
    block's taps) are tied to VSS (NMOS) or VDD (PMOS) here."""
    import re
    from psg.layout import write_slice
    from psg.verify import pex
    texts, cards, seen = [], [], set()
    for pl in row:
        s = pl.slice
        gds = write_slice(s, s.template or T, out / pl.inst / f"{s.name}.gds")
        r = pex.run(gds, s.name, out / pl.inst / "pex_rc", mode="rc")
        sub = r["subckt"]
        if sub[0] not in seen:
            seen.add(sub[0])
            raw = Path(r["netlist"]).read_text()
            tie = {}
            for ln in raw.splitlines():
                f = ln.split()
                if len(f) > 5 and f[0][:1] in "Xx" and re.fullmatch(r"w_\S*#", f[4]) and f[5].startswith("sg13_lv_"):
                    tie[f[4]] = "VSS" if f[5] == "sg13_lv_nmos" else "VDD"
            texts.append("\n".join(" ".join(tie.get(w, w) for w in ln.split()) for ln in raw.splitlines()) if tie
                         else raw)
        cards.append(f"X{pl.inst} " + " ".join(pl.nets.get(q, q) for q in sub[1:]) + f" {sub[0]}")
    netl = out / f"{name}.spice"
    netl.write_text("\n".join(texts) + f"\n.subckt {name} " + " ".join(ports) + "\n" + "\n".join(cards) + "\n.ends\n")
    return netl


NOWIRE_POINTS = [("tt", 3.0), ("ss", 1.8), ("ff", 4.5)]


@GROUP
def test_cml89_count_slices_joined_without_wiring(tmp_path):
    """The ceiling of any floorplan of these slices (row cml89_nowire): every slice extracted alone and joined with
    no block wiring, counted at the Accept points. Recorded; every run must reach a verdict."""
    p, d, lay = prescaler.load(PARAMS)
    circs = prescaler.block_schematic(p, d)
    top = circs[-1]
    row = prescaler.placements(top, {c.name: c for c in circs}, lay["row"], lay["src"], cml=True)
    assert sorted(pl.inst for pl in row) == sorted(i.name for i in top.instances)    # each instance once
    name = top.name + "_nowire"
    netl = joined_slices_netlist(row, tmp_path, name, list(top.ports))
    runs = [prescaler.count_run(p, d, netl, [name] + list(top.ports), c, f, tmp_path / "sim" / f"{c}_{f:g}g")
            for c, f in NOWIRE_POINTS]
    targets.record("cml89_nowire", {"all_pass": all(r["pass"] for r in runs), "count": [{k: r[k] for k in (
        "corner", "f_ghz", "pass", "counts_mode_low", "counts_mode_high", "select_widths_ps", "period_ps",
        "ivdd_ma_mode_high")} for r in runs]})
    for r in runs:
        assert isinstance(r["pass"], bool) and r["ivdd_ma_mode_high"] > 0, r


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
