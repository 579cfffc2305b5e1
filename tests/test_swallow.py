"""The tracking swallow path (issue 18): params/swallow.yaml, psg/circuits/swallow.py, the wired
schematic bench (psg/circuits/wiring.py, wired.py) and its committed snapshot reports/swallow.json.

make test runs the coarse subset (bench.quick_ghz: each corner's must-pass point, +20 fF on every net)
and the select-delay case; the full sweep over both amplitudes, every grid point from 0.5 GHz up, is make
characterize (python -m psg.swallow_report) into reports/swallow.json, which make test requires current."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys

import pytest
import yaml

import faults
from benchcopy import copy_with_fault
from conftest import CASES, ROOT
from psg import provenance, swallow_report, targets
from psg.circuits import load_leaves, swallow, wired
from psg.circuits.wiring import NO_WIRE, Wiring, caps, flatten, render_wired
from psg.params import ParamError

os.environ.setdefault("PDK", "ihp-sg13g2")
BENCH = wired.load_bench()
QUICK = [(c, f) for c, fs in BENCH.quick_ghz.items() for f in fs]


@pytest.fixture(scope="module")
def sq():
    return wired.design("sq")


# ---- parameters -----------------------------------------------------------------------------------
def _broken(tmp_path, edit):
    data = yaml.safe_load(swallow.SWALLOW_YAML.read_text())
    edit(data)
    path = tmp_path / "swallow.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("edit,key", [
    (lambda d: d["circuit"]["sel_latch"]["pass"].pop("ng"), r"circuit\.sel_latch\.pass\.ng"),
    (lambda d: d["circuit"]["select_ff"]["drive_sel"].update(wp=-1), r"circuit\.select_ff\.drive_sel\.wp.*> 0"),
    (lambda d: d["circuit"]["clock_rx"]["stages"].pop(), r"circuit\.clock_rx\.stages.*4 inverters"),
    (lambda d: d["circuit"]["clock_rx"]["coupling"].update(model="nokit_cap"), r"circuit\.clock_rx\.coupling\.model"),
    (lambda d: d["circuit"]["chain"].update(d2=0.5), r"circuit\.chain\.d2.*integer"),
])
def test_broken_sizes_are_named(tmp_path, edit, key):
    with pytest.raises(ParamError, match=key):
        swallow.load(_broken(tmp_path, edit))


def test_sizes_are_typed():
    s = swallow.load()
    raw = yaml.safe_load(swallow.SWALLOW_YAML.read_text())["circuit"]
    assert s.sel_latch.pass_pair.w == float(raw["sel_latch"]["pass"]["w"]) and isinstance(s.sel_latch.pass_pair.ng, int)
    assert s.fs_div2.hold.w < s.fs_div2.track.w       # why: params/swallow.yaml fs_div2
    assert len(s.clock_rx.stages) == 4 and s.clock_rx.coupling.model == "cap_cmim"


def test_broken_file_stops_the_report_before_writing(tmp_path):
    """make characterize's 8/9 part with a broken swallow.yaml: one line naming the key, exit 2, nothing written."""
    p = tmp_path / "params"
    shutil.copytree(ROOT / "params", p)
    data = yaml.safe_load((p / "swallow.yaml").read_text())
    data["bench"]["quick_ghz"]["nokit"] = [1]
    (p / "swallow.yaml").write_text(yaml.safe_dump(data))
    build = tmp_path / "build"
    env = dict(os.environ, PSG_PARAMS=str(p), PSG_BUILD=str(build), PYTHONPATH=str(ROOT))
    before = {f: f.stat().st_mtime for f in (swallow_report.REPORT, swallow_report.SNAPSHOT) if f.exists()}
    proc = subprocess.run([sys.executable, "-m", "psg.swallow_report", "--no-kitref"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 2, proc.stderr
    assert proc.stderr.strip().count("\n") == 0 and "bench.quick_ghz" in proc.stderr
    assert not build.exists()
    assert before == {f: f.stat().st_mtime for f in before}


# ---- netlist and wiring ---------------------------------------------------------------------------
def test_netlist_has_the_swallow_path(sq):
    flat = flatten(sq.circuits, sq.top)
    gates = {m.g for m in flat.devices}
    # the selective latch's pass pair on the squared clock, its two select switches on SEL/SELB
    assert {"K", "KB", "SEL", "SELB", "L", "LB", "KW", "KWB"} <= gates
    sl = {m.name: m for m in flat.devices if m.name.startswith("SL_")}
    assert sl["SL_ST"].g == "SELB" and sl["SL_SH"].g == "SEL" and sl["SL_TP"].g == "K"
    # SEL comes straight out of one flip-flop clocked by the window clock (one receiver stage ahead of K)
    assert {m.d for m in flat.devices if m.name.startswith("CW_FSEL_OUT_D")} == {"SEL", "SELB"}
    assert {m.g for m in flat.devices if m.name.startswith("CW_FSEL_SLAVE_CK")} == {"KW", "KWB"}
    assert {c.model for c in flat.capacitors} == {"cap_cmim"} and {r.model for r in flat.resistors} == {"rhigh"}


def test_wiring_on_every_gate_net_and_none_on_sources(sq):
    flat = flatten(sq.circuits, sq.top)
    cs = dict(caps(flat, BENCH.standard))
    gate_nets = {m.g for m in flat.devices} - set(NO_WIRE)
    assert set(cs) == gate_nets | {"CLK", "CLKB"}
    assert cs["CLK"] == BENCH.standard.clock_ff == 40 and cs["L"] == BENCH.standard.net_ff == 20
    sources = {m.s for m in flat.devices} - {m.g for m in flat.devices}
    assert "SL_nt" in sources and not sources & set(cs)
    assert caps(flat, BENCH.legacy) == []
    text, _ = render_wired(sq.circuits, sq.top, BENCH.standard, "dut")
    assert text.count("\nCW_") == len(cs) and ".ends dut" in text


def test_wiring_applies_to_todays_design_too():
    d = wired.design("dmp8_9")
    flat = flatten(d.circuits, d.top)
    cs = dict(caps(flat, Wiring(20, 40)))
    assert {"L", "ON", "OFFB", "X2", "CTL"} <= set(cs) and "VBN" not in cs


# ---- counts (ngspice) -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner,f", QUICK)
def test_counts_8_then_9_with_wiring(sq, tmp_path, corner, f):
    """Coarse subset of the issue-18 sweep: exactly 8 then 9, d in [T, 1.5T), L held, at +20 fF per net
    (40 fF on CLK/CLKB) and the first clock amplitude; the hold starts after L's crossing and ends
    before L's next one (both margins to T/2 positive)."""
    amp = BENCH.amplitudes_v[0]
    r = wired.run(sq, corner, f, amp, BENCH.standard, tmp_path, bench=BENCH)
    print(wired.line(r))
    missed = targets.record(f"swallow_quick_{corner}_{f:g}", {"count": [r]})
    assert not missed, [m.id for m in missed]
    assert r["pass"], wired.line(r)
    assert r["hold_start_margin_ps"] > 0 and r["release_margin_ps"] > 0
    assert r["wiring_caps"] > 50


def _wired_fault(fault: str, deck, folder):
    """A copy of the wired count DECK's bench in FOLDER with FAULT applied to its netlist; the copied deck."""
    net = f"{deck.stem}_net.spice"
    return copy_with_fault(fault, deck.parent, [deck.name, net], net, folder) / deck.name


def test_select_delayed_into_ls_next_crossing_fails(sq, tmp_path):
    """The check fails once the hold walks into L's next crossing: on a copy of the bench the window's clock
    is delayed through an ideal line (tests/cases/faults/swallow_wired/sq_window_clock_delayed.sed, the delay
    of bench.select_delay_case); the undelayed original passes with both margins positive."""
    case = BENCH.select_delay
    fault = "sq_window_clock_delayed"
    patch = faults.get(fault).path.read_text()
    assert {float(x) for x in re.findall(r"TD=([0-9.]+)p", patch)} == {case["fail_ps"]}, \
        f"{fault}: the delay in the patch is not bench.select_delay_case.fail_ps {case['fail_ps']}"
    amp = BENCH.amplitudes_v[0]
    point = (sq, case["corner"], case["f_ghz"], amp, BENCH.standard)
    deck = wired.write_deck(*point, tmp_path / "original", bench=BENCH)
    bad_deck = _wired_fault(fault, deck, tmp_path / "delayed")
    bad_net = bad_deck.with_name(f"{deck.stem}_net.spice").read_text()
    assert re.search(r"^XMCW_\S* \S+ KW_DLY ", bad_net, re.M) and re.search(r"^XMCW_\S* \S+ KWB_DLY ", bad_net, re.M)
    ok = wired.count(deck, *point, bench=BENCH)
    bad = wired.count(bad_deck, *point, bench=BENCH)
    print(wired.line(ok), ok["release_margin_ps"])
    print(wired.line(bad), bad["release_margin_ps"])
    margins = [m for m in (bad["hold_start_margin_ps"], bad["release_margin_ps"]) if m is not None]
    faults.record(fault, ok["pass"], not bad["pass"], f"{wired.line(bad)}; release margin {bad['release_margin_ps']} ps")
    assert ok["pass"] and ok["release_margin_ps"] > 0 and ok["hold_start_margin_ps"] > 0
    assert not bad["pass"]
    assert margins and min(margins) < 0 < min(ok["hold_start_margin_ps"], ok["release_margin_ps"])


def test_damaged_swallow_path_fails(sq, tmp_path):
    """The 8/9 check on copies of one bench with a broken selective latch (tests/cases/faults/swallow_wired/):
    with its hold pair cut L is not held (the count alone may still come out right); with SEL/SELB crossed
    the count breaks. The original passes."""
    from psg.benches import diff_threshold
    point = (sq, "tt", 2.0, BENCH.amplitudes_v[0], BENCH.standard)
    deck = wired.write_deck(*point, tmp_path / "original", bench=BENCH)
    ok = wired.count(deck, *point, bench=BENCH)
    print(wired.line(ok))
    caught = {}
    for fault in ("sq_hold_cut", "sq_select_swapped"):
        r = wired.count(_wired_fault(fault, deck, tmp_path / fault), *point, bench=BENCH)
        print(wired.line(r), r["hold_min_diff_v"][:3])
        caught[fault] = not r["pass"]
        if fault == "sq_hold_cut":
            caught[fault] &= bool(r["hold_min_diff_v"]) and min(r["hold_min_diff_v"]) < diff_threshold()
        faults.record(fault, ok["pass"], caught[fault], f"{wired.line(r)}; min |L-LB| in hold "
                      f"{min(r['hold_min_diff_v'], default='-')} V")
    assert ok["pass"], wired.line(ok)
    assert all(caught.values()), caught


# ---- the committed snapshot -----------------------------------------------------------------------
def test_snapshot_check_fails_when_a_parameter_changes(tmp_path):
    """reports/swallow.json's made_by stamp (psg/provenance.py): current against the sources as they are,
    stale in a copy where one width of params/swallow.yaml changed."""
    copy = tmp_path / "repo"
    for d in ("psg", *provenance.NAMED_DIRS):
        shutil.copytree(ROOT / d, copy / d, ignore=shutil.ignore_patterns("__pycache__"))
    assert provenance.stale(swallow_report.SNAPSHOT, copy) == []
    text = (copy / "params" / "swallow.yaml").read_text()
    (copy / "params" / "swallow.yaml").write_text(text.replace("pass:     {w: 24.0", "pass:     {w: 24.5", 1))
    assert [p for p in provenance.stale(swallow_report.SNAPSHOT, copy) if p.startswith("params/swallow.yaml changed")]


def test_snapshot_is_of_these_parameters():
    """reports/swallow.json (make characterize) was made from today's sources: the targets that read it
    (sch_wired_fmax_*) are then this design's."""
    snap = json.loads(swallow_report.SNAPSHOT.read_text())
    assert provenance.stale(swallow_report.SNAPSHOT) == [], \
        "reports/swallow.json is stale: run `make characterize` (python -m psg.swallow_report) and commit it"
    assert snap["must_pass_ghz"] == BENCH.must_pass_ghz
    amps = {r["amp_v"] for r in snap["series"] if r["design"] == "sq" and r["condition"] == "standard"}
    assert amps == set(BENCH.amplitudes_v)
    # every grid point from the lowest up to each corner's must-pass point counted right (make test counts
    # only the must-pass point itself)
    for r in snap["series"]:
        if r["design"] == "sq" and r["condition"] == "standard":
            assert r["fmax_ghz"] is not None and r["fmax_ghz"] >= BENCH.must_pass_ghz[r["corner"]], r


def test_a_deck_ngspice_stops_on_is_a_failing_point(sq, tmp_path, monkeypatch):
    """ngspice giving up ("timestep too small", seen on today's 8/9 at ff 0.5 GHz, 0.3 V, no wiring) is a
    point that does not count right, named in the result, not a crash of the sweep."""
    from psg import spice

    def stop(*a, **k):
        raise spice.SimulationError("ngspice failed on x.sp (exit 1):\ndoAnalyses: TRAN:  Timestep too small; time = 4.6e-07")
    monkeypatch.setattr(spice, "run_deck", stop)
    r = wired.run(sq, "ff", 0.5, 0.3, BENCH.legacy, tmp_path, bench=BENCH)
    assert not r["pass"] and "Timestep too small" in r["error"] and "ngspice stopped" in wired.line(r)
    assert swallow_report.fmax([r]) is None
