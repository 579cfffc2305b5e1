"""The tracking swallow path laid out (issue 20): the 8/9 of params/dmp8_9_sq.yaml built from its slices
in one row is clean under the kit's DRC, matches under the kit's LVS and passes both QA decks, with every
slice of the tracking path placed in it (so each is checked as it sits in its block); its parameter file
is checked like the 8/9's; a slice longer than the longest tapless run must carry its own ties. Two planted
faults (tests/cases/faults/tracking/: a net broken, the bias track on VSS) fail the signed-off block's checks.

The extracted count of this block is measured by `make prescaler PARAMS=params/dmp8_9_sq.yaml`
(docs/swallow.md, "Layout"); it is not part of make test: one extracted run takes 10-30 min."""
import shutil
from pathlib import Path

import pytest
import yaml

import faults
from psg import cpus, paths, prescaler, targets
from psg.cells import leaf, registry
from psg.params import ParamError
from psg.template import load as load_template

SQ = paths.PARAMS / "dmp8_9_sq.yaml"


# the sign-off and the planted faults read one signed-off block per worker; the group keeps them on one worker
TRACKING = pytest.mark.xdist_group("tracking_block")


@pytest.fixture(scope="module")
def signed_off(tmp_path_factory):
    out = tmp_path_factory.mktemp("tracking")
    return prescaler.build(SQ, checks=("drc", "lvs", "qa"), out_root=out, jobs=cpus.share()), out


@TRACKING
def test_tracking_block_signoff(signed_off):
    rep, _ = signed_off
    # this run's figures for params/targets.yaml (rows tracking_block_drc, _lvs, _qa)
    missed = targets.record("dmp8_9_sq_signoff", {
        "drc_errors": rep["drc"]["errors"], "lvs_match": bool(rep["lvs"]["match"] and rep["lvs"]["log_says_pass"]),
        "qa_pass": bool(rep["qa_bias_track"]["pass"] and rep["qa_pair_symmetry"]["pass"]),
        "width_um": rep["width_um"], "area_um2": rep["area_um2"]})
    assert rep["drc"]["errors"] == 0, rep["drc"]["by_rule"]
    assert rep["lvs"]["match"] and rep["lvs"]["log_says_pass"], rep["lvs"]
    assert rep["qa_bias_track"]["pass"], rep["qa_bias_track"]
    assert rep["qa_pair_symmetry"]["pass"], {k: v for k, v in rep["qa_pair_symmetry"]["slices"].items()
                                             if not v["pass"]}
    assert rep["signoff_pass"]
    assert missed == [], [f"{r.id}: {r.measured_text()} vs {r.target}" for r in missed]


def _bias_track_qa(rep: dict, gds: Path, out: Path) -> dict:
    """The block's bias-track deck as prescaler.build runs it, on GDS."""
    from psg.build import flat_circuit
    from psg.cells.base import Slice
    from psg.verify import qa
    p, d, _ = prescaler.load(SQ)
    circs = prescaler.block_schematic(p, d)
    name = circs[-1].name
    block = Slice(name, rep["width_um"], False, lambda c, t: None, lambda: circs[-1], subcircuits=lambda: circs[:-1])
    spec = qa.spec_for(block, load_template(), circuit=flat_circuit(block))
    return qa.run("bias_track", gds, name, spec, out)


@TRACKING
@pytest.mark.parametrize("fault_id", ["tracking_net_broken", "tracking_bias_on_vss"])
def test_tracking_block_faults(signed_off, fault_id, tmp_path):
    """Planted faults (tests/cases/faults/tracking/) on the signed-off block: one net broken in its schematic
    (kit LVS), its bias track merged onto VSS (the bias-track deck)."""
    from psg.verify import lvs
    rep, root = signed_off
    name = rep["block"]
    gds, cdl = root / name / f"{name}_flat.gds", root / name / f"{name}.cdl"
    if fault_id == "tracking_net_broken":
        r = lvs.run(gds, faults.apply(fault_id, cdl, tmp_path / cdl.name), name, tmp_path / "lvs")
        ok, bad_ok = bool(rep["lvs"]["match"] and rep["lvs"]["log_says_pass"]), bool(r["match"] and r["log_says_pass"])
        detail = "kit LVS: " + ("match" if bad_ok else "mismatch")
    else:
        r = _bias_track_qa(rep, faults.apply(fault_id, gds, tmp_path / gds.name, name), tmp_path / "qa")
        ok, bad_ok = bool(rep["qa_bias_track"]["pass"]), bool(r["pass"])
        detail = "QA bias track: " + ("clean" if bad_ok else "; ".join(sorted({v["message"] for v in r["violations"]})[:2]))
    faults.record(fault_id, ok, not bad_ok, detail)
    assert ok, f"{fault_id}: the signed-off block fails the check"
    assert not bad_ok, f"{fault_id}: the check does not see it: {detail}"


def test_every_tracking_slice_is_in_the_block():
    """The block is where the tracking slices are checked: none may be registered and left out."""
    p, d, lay = prescaler.load(SQ)
    circs = prescaler.block_schematic(p, d)
    row = prescaler.placements(circs[-1], {c.name: c for c in circs}, lay["row"], lay["src"], tracking=True)
    tracking = set(registry(tracking=True)) - set(registry())
    assert tracking == {pl.slice.name for pl in row} - set(registry())
    # the input-rate slices and the swallow nets the parasitics report judges at 15 fF
    assert set(lay["input_rate"]["slices"]) <= {pl.inst for pl in row}
    assert {"SEL", "SELB", "L", "LB"} <= set(lay["input_rate"]["net_budgets"])
    assert set(lay["input_rate"]["net_budgets"].values()) == {15}


def _write(tmp: Path, mutate) -> Path:
    d = yaml.safe_load(SQ.read_text())
    mutate(d)
    shutil.copy(paths.PARAMS / "swallow.yaml", tmp / "swallow.yaml")
    f = tmp / "dmp8_9_sq.yaml"
    f.write_text(yaml.safe_dump(d))
    return f


BROKEN = [
    ("design_unknown", lambda d: d["circuit"].update(design="ecl"), "'circuit.design' must be one of"),
    ("swallow_missing", lambda d: d["circuit"].update(swallow="nofile.yaml"), "'circuit.swallow' names nofile.yaml"),
    ("input_rate_unknown_key", lambda d: d["layout"]["input_rate"].update(budget=3), "unknown key(s) ['budget']"),
    ("swallow_budget_missing", lambda d: d["layout"]["input_rate"].pop("swallow_budget_ff"), "swallow_budget_ff"),
    ("swallow_budget_zero", lambda d: d["layout"]["input_rate"].update(swallow_budget_ff=0), "swallow_budget_ff"),
    ("row_missing_receiver_half", lambda d: d["layout"]["row"].remove("RX_A"), "leaves out ['RX_A']"),
    ("modulus_16_17", lambda d: d["circuit"].update(modulus=[16, 17]), "'circuit.modulus' 16/17 cannot be made"),
]


@pytest.mark.parametrize("mutate,says", [(m, s) for _, m, s in BROKEN], ids=[n for n, _, _ in BROKEN])
def test_broken_tracking_params_refused_and_nothing_written(tmp_path, mutate, says):
    f = _write(tmp_path, mutate)
    with pytest.raises(ParamError) as exc:
        prescaler.build(f, checks=(), out_root=tmp_path / "build")
    assert says in str(exc.value)
    assert not (tmp_path / "build").exists()


def test_the_copied_params_build(tmp_path):
    """The positive case of the copies above: unchanged, the copied file assembles (no checks run)."""
    f = _write(tmp_path, lambda d: None)
    rep = prescaler.build(f, checks=(), out_root=tmp_path / "build")
    assert rep["width_um"] > 0 and (tmp_path / "build" / rep["block"] / f"{rep['block']}.gds").exists()


@pytest.mark.parametrize("ties,fails", [(False, True), (True, False)])
def test_a_slice_longer_than_the_tapless_run_needs_ties(tmp_path, monkeypatch, ties, fails):
    """psg_sel_latch_k (48 µm) without 'ties: true' could sit between no two tap slices: refused."""
    t = load_template()
    d = yaml.safe_load(leaf.LAYOUT_YAML.read_text())
    d["psg_sel_latch_k"]["ties"] = ties
    f = tmp_path / "layout.yaml"
    f.write_text(yaml.safe_dump(d))
    monkeypatch.setattr(leaf, "LAYOUT_YAML", f)
    from psg.cells import sel_latch_k
    if fails:
        with pytest.raises(ParamError, match="longer than the longest tapless run"):
            sel_latch_k.slices(t)
    else:
        s = sel_latch_k.slices(t)["psg_sel_latch_k"]
        assert s.width > t.max_tapless_run and not s.tapless
