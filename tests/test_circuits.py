"""Schematic-level CML leaves and the divide-by-8/9 (issue 3).

The DMP counting checks run ngspice for ~1–2 min each; the full frequency sweep is
`python -m psg.characterize` (make characterize), not part of this suite.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import faults
from benchcopy import copy_with_fault
from conftest import require_tools

from psg import paths
from psg.circuits import dmp as dmp_mod
from psg.circuits import load_leaves
from psg.circuits.dmp import load_dmp
from psg.circuits.sim import dmp_ok
from psg.netlist import render
from psg.params import ParamError

os.environ.setdefault("PDK", "ihp-sg13g2")


@pytest.fixture
def _ngspice():
    require_tools("ngspice", spiceinit=True)


needs_ngspice = pytest.mark.usefixtures("_ngspice")


@pytest.fixture(scope="module")
def p():
    return load_leaves()


@pytest.fixture(scope="module")
def d():
    return load_dmp()


# ---------------------------------------------------------------- parameters and netlists

def _broken(tmp_path: Path, edit) -> Path:
    data = yaml.safe_load((paths.PARAMS / "leaves.yaml").read_text())
    edit(data)
    path = tmp_path / "leaves.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_missing_key_is_named(tmp_path):
    path = _broken(tmp_path, lambda x: x["fs_latch"]["pair"].pop("w"))
    with pytest.raises(ParamError, match=r"fs_latch\.pair\.w"):
        load_leaves(path)


def test_negative_width_is_named(tmp_path):
    path = _broken(tmp_path, lambda x: x["biased"]["drives"]["d2"]["tail"].update(w=-1.0))
    with pytest.raises(ParamError, match=r"biased\.drives\.d2\.tail\.w.*> 0"):
        load_leaves(path)


def test_broken_params_write_nothing(tmp_path):
    path = _broken(tmp_path, lambda x: x["sel_latch"]["load"].update(w=-0.5))
    build = tmp_path / "build"
    env = dict(os.environ, PSG_BUILD=str(build), PYTHONPATH=str(paths.ROOT))
    proc = subprocess.run([sys.executable, "-m", "psg.characterize", "--leaves", str(path), "--quick"],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2
    assert "sel_latch.load.w" in proc.stderr
    assert not build.exists()


def test_good_params_load(p, d):
    assert p["fs_latch"]["pair"]["w"] > 0 and d["name"].startswith("psg_")


def test_netlists_render_with_psg_names(p, d):
    cs = dmp_mod.circuits(p, d)
    cdl, sp = render(cs, "cdl"), render(cs, "spice")
    names = [c.name for c in cs]
    assert all(n.startswith("psg_") for n in names), names
    assert ".SUBCKT psg_sel_latch" in cdl and "\nMSTA " in cdl
    assert ".subckt psg_dmp8_9" in sp and "\nXMSTA " in sp


# ---------------------------------------------------------------- leaf toggle benches

@needs_ngspice
@pytest.mark.parametrize("kind", ["fs_div2", "bdiv2_d2", "bdiv2_d4", "dfrbp_1"])
def test_leaf_divides_at_2ghz_tt(p, tmp_path, kind):
    from psg.circuits.sim import leaf_run
    r = leaf_run(p, kind, "tt", 2.0, tmp_path)
    assert r["divides"], r
    assert r["i_supply_ua"] > 0


@needs_ngspice
def test_leaf_check_fails_beyond_max_toggle(p, tmp_path):
    """Negative case: far above its max toggle rate the divide check must fail."""
    from psg.circuits.sim import leaf_run
    r = leaf_run(p, "bdiv2_d4", "ss", 20.0, tmp_path)
    assert not r["divides"], r


# ---------------------------------------------------------------- divide-by-8/9 counting

COUNT_CASES = [("tt", f) for f in load_dmp()["bench"]["freqs_ghz_quick"]["tt"]] + \
              [("ss", f) for f in load_dmp()["bench"]["freqs_ghz_quick"]["ss"]]


# Planted faults of tests/cases/faults/sch89/, each run on a copy of one count point's bench: (corner, f) ->
# [(fault, the bench file it patches: 'net' the netlist, 'deck' the deck)]. The original is the same
# point's count below, so a fault costs one more simulation.
DMP_FAULTS = {("tt", 4): [("sch89_on_onb_swapped", "net"), ("sch89_mode_never_high", "deck")],
              ("tt", 2): [("sch89_hold_cut", "net")]}


def test_every_dmp_fault_has_its_count_point():
    assert set(DMP_FAULTS) <= set(COUNT_CASES), (DMP_FAULTS, COUNT_CASES)
    named = {f.id: f.test for f in faults.all_faults() if f.path.parent.name == "sch89"}
    assert named == {x: f"tests/test_circuits.py::test_dmp_counts_8_then_9[{c}-{g}]"
                     for (c, g), fs in DMP_FAULTS.items() for x, _ in fs}


def _dmp_fault_fails(fault: str, target: str, deck: Path, d: dict, corner: str, f: float, ok: bool,
                     folder: Path) -> dict:
    """The count on a copy of DECK's bench with FAULT applied to its netlist or its deck: fails the
    same check the original (verdict OK) passed; recorded for the damage table."""
    from psg.circuits.sim import dmp_count
    net = f"{deck.stem}_net.spice"
    copy = copy_with_fault(fault, deck.parent, [deck.name, net], net if target == "net" else deck.name, folder)
    r = dmp_count(copy / deck.name, d, corner, f)
    bad = not dmp_ok(r, d["bench"]["count_fout_periods"])
    faults.record(fault, ok, bad, f"mode low {sorted(set(r['counts_mode_low']))}, mode high "
                  f"{sorted(set(r['counts_mode_high']))}, min |L-LB| in hold {min(r['hold_min_diff_v'], default='-')} V")
    assert bad, (fault, r)
    return r


@needs_ngspice
@pytest.mark.parametrize("corner,f", COUNT_CASES)
def test_dmp_counts_8_then_9(p, d, tmp_path, corner, f):
    """Exactly 8 then 9, d in [T, 1.5T); then the planted faults of this point (DMP_FAULTS) on copies of
    the same bench must fail the same check: ON/ONB crossed at the selective latch breaks the count; its
    hold pair cut leaves L floating through each hold (the count alone can still come out 9); MODE never
    raised gives no period of 9."""
    from psg.circuits.sim import dmp_count, dmp_deck
    deck = dmp_deck(p, d, corner, f, tmp_path / "original")
    r = dmp_count(deck, d, corner, f)
    print(r)
    ok = dmp_ok(r, d["bench"]["count_fout_periods"])
    for fault, target in DMP_FAULTS.get((corner, f), []):
        x = _dmp_fault_fails(fault, target, deck, d, corner, f, ok, tmp_path / fault)
        if fault == "sch89_hold_cut":
            from psg.benches import diff_threshold
            assert x["hold_min_diff_v"] and min(x["hold_min_diff_v"]) < diff_threshold(), x["hold_min_diff_v"]
        if fault == "sch89_mode_never_high":
            assert set(x["counts_mode_low"]) == {8}, x
    assert set(r["counts_mode_low"]) == {8} and len(r["counts_mode_low"]) >= d["bench"]["count_fout_periods"]
    assert set(r["counts_mode_high"]) == {9} and len(r["counts_mode_high"]) >= d["bench"]["count_fout_periods"]
    T = r["period_ps"]
    assert r["select_widths_ps"] and all(T <= w < 1.5 * T for w in r["select_widths_ps"]), r["select_widths_ps"]
    assert ok


@needs_ngspice
def test_decks_run_on_one_thread(tmp_path):
    """ngspice defaults to 2 OpenMP threads whatever OMP_NUM_THREADS says; several decks on 2 cores
    then spin-wait for minutes. spice.run's .spiceinit sets one; without that line ngspice says 2."""
    from psg import spice
    deck = "* threads\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho threads=$num_threads\n.endc\n.end\n"
    spice.run(deck, tmp_path / "ours", "nt")
    assert "threads=1" in (tmp_path / "ours" / "nt.log").read_text()
    kit_only = tmp_path / "kit"
    kit_only.mkdir()
    (kit_only / ".spiceinit").write_text(paths.SPICEINIT.read_text())
    (kit_only / "nt.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "nt.sp", "-o", "nt.log"], cwd=kit_only, check=True, capture_output=True,
                   env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert "threads=1" not in (kit_only / "nt.log").read_text()


# ---------------------------------------------------------------- the count itself (no ngspice)

def test_count_ignores_fout_edges_that_coincide_with_clk_edges():
    """Fout edges a whole number of periods after a Clk edge, landing ±3 ps either side of it (as the
    tracking 8/9 without wiring did at tt 0.5 GHz): raw windows read 8/10, the Fout period is 9 T."""
    import numpy as np
    from psg.circuits.sim import clk_per_fout
    T = 2000.0
    clk = np.arange(400) * T
    fout = np.array([9 * T * k + (3.0 if k % 2 else -3.0) for k in range(1, 30)])
    raw = [int(np.sum((clk >= a) & (clk < e))) for a, e in zip(fout[:-1], fout[1:])]
    assert set(raw) == {8, 10}
    assert set(clk_per_fout(clk, fout, T)) == {9}


def test_count_still_sees_a_wrong_period():
    """A Fout whose periods really alternate 8 T and 10 T, or drift by half a period, still reads wrong."""
    import numpy as np
    from psg.circuits.sim import clk_per_fout
    T = 1.0
    clk = np.arange(300) * T
    alternating = np.cumsum([0.3] + [8, 10] * 10) * T
    assert clk_per_fout(clk, alternating, T)[:4] == [8, 10, 8, 10]
    drifting = np.array([0.3 + 9 * k + 0.6 * (k % 2) for k in range(20)]) * T
    assert set(clk_per_fout(clk, drifting, T)) != {9}
