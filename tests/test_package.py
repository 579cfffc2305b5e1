"""`make package` (issue 14): the 8/9 prescaler in a ring of the kit's sg13g2_io cells.

One build per test run (xdist would run a shared fixture once per worker): the merged GDS clean
under the kit's DRC (--no_density), the kit's LVS matching with the kit IO cells reduced to their
connectivity, with its negative cases (a pad's stub cut, two pad pins swapped in the netlist), the
ring check with its negative case (a pad moved 0.5 µm), the kit IO cells' own LVS recorded, and the
extracted core path with the kit's pad netlists counting 8 then 9 at tt and ss at the block's
must-pass frequencies. The bondpad's exit against the kit's pad rules, with an abutting bondpad as
the negative case. Broken parameter files: one clear line naming file and key, nothing written."""
import os
import subprocess
import sys

import pytest
import yaml

from conftest import CASES, ROOT, load_case, mutate, require_tools
from psg import package, targets
from psg.params import ParamError

BROKEN = sorted((CASES / "package_broken").glob("*.yaml"))


def test_package_drc_lvs_and_extracted_count(tmp_path):
    require_tools("magic", "ngspice", "klayout", spiceinit=True)
    # jobs=2 (its value before issue 19), not the worker share: this build is the suite's longest test and runs
    # last, alone, so one thread for its DRC and one deck at a time leave a core idle (2-core .ci/run: 655 s with
    # 2 at aef4edf, 743-1610 s with the share of 1 in this session's runs)
    rep = package.build(out_root=tmp_path, jobs=2, checks=("drc", "lvs", "kitio", "pex", "sim"))
    counts = {f"{r['corner']}_{r['f_ghz']:g}": {"pass": r["pass"], "low": sorted(set(r["counts_mode_low"])),
                                                "high": sorted(set(r["counts_mode_high"]))} for r in rep["count"]}
    missed = targets.record("package", {
        "pass": rep["pass"], "drc_errors": rep["drc"]["errors"], "lvs_match": rep["lvs"]["pass"],
        "kit_io_cells_lvs_match": all(v["rppd_renamed"]["match"] for v in rep["kit_io_lvs"].values()),
        "count": counts, "seconds": rep["seconds"]})
    out = tmp_path / "package" / rep["package"]
    for f in (f"{rep['package']}.gds", f"{rep['package']}.cdl", "report.json", "report.md"):
        assert (out / f).exists(), f
    # the kit's pads are instanced under their own names, read from the kit's GDS
    cdl = (out / f"{rep['package']}.cdl").read_text()
    for p in rep["pads"]:
        assert f" {p['cell']}\n" in cdl and f".SUBCKT {p['cell']} " in cdl
    assert rep["ring"]["pass"], rep["ring"]["problems"]
    assert not rep["ring_moved"]["pass"], "a pad moved 0.5 µm passed the ring check"
    assert rep["drc"]["errors"] == 0, rep["drc"]["by_rule"]
    assert rep["lvs"]["pass"], (rep["lvs"]["problems"], rep["lvs"]["extraction_log"])
    assert set(rep["lvs"]["circuit_status"].values()) == {"Match"}, rep["lvs"]["circuit_status"]
    assert not rep["lvs_cut"]["pass"], f"LVS passed with the {rep['lvs_cut']['cut']} stub cut"
    assert not rep["lvs_swap"]["pass"], f"LVS passed with {rep['lvs_swap']['swapped']} swapped"
    # the reason the LVS reduces the kit's cells, measured on them: none matches its own CDL
    assert rep["kit_io_lvs"] and not any(v["rppd_renamed"]["match"] for v in rep["kit_io_lvs"].values())
    assert {r["corner"] for r in rep["count"]} >= {"tt", "ss"}
    for r in rep["count"]:
        assert r["pass"], r
        assert set(r["counts_mode_low"]) == {8} and set(r["counts_mode_high"]) == {9}, r
    assert rep["signoff_pass"] and rep["pass"]
    assert missed == [], [f"{m.id}: {m.measured_text()} vs {m.target}" for m in missed]


def _broken(tmp_path, case):
    c = load_case(case)
    d = mutate(yaml.safe_load((ROOT / "params" / "package.yaml").read_text()),
               {k: v for k, v in c.items() if k != "expect"})
    f = tmp_path / f"{case.stem}.yaml"
    f.write_text(yaml.safe_dump(d, sort_keys=False))
    return f, c["expect"]


@pytest.mark.parametrize("case", BROKEN, ids=[c.stem for c in BROKEN])
def test_broken_parameter_file_is_refused(tmp_path, case):
    f, expect = _broken(tmp_path, case)
    with pytest.raises(ParamError) as e:
        package.load(f)
    assert str(e.value).startswith(str(f)) and expect in str(e.value), str(e.value)


def test_broken_file_one_line_nothing_written(tmp_path):
    """Through the command line: exit 2, one line naming the file and the key, no output folder."""
    for f, expect in (_broken(tmp_path, CASES / "package_broken" / "unpadded_port.yaml"),
                      (CASES / "package_broken" / "not_yaml.txt", "not valid YAML")):
        env = dict(os.environ, PSG_BUILD=str(tmp_path / "build"), PDK="ihp-sg13g2")
        r = subprocess.run([sys.executable, "-m", "psg.package", "--params", str(f)], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=300)
        assert r.returncode == 2, r.stdout + r.stderr
        err = r.stderr.strip().splitlines()
        assert len(err) == 1 and err[0].startswith(f"error: {f}:") and expect in err[0], err
        assert not (tmp_path / "build" / "package").exists()


def test_ring_check_catches_a_moved_pad(tmp_path):
    """The ring as generated passes; a pad moved along its side by 1 µm (on the grid, overlapping its
    neighbour) and by 0.5 µm (off the grid) each fail the ring check."""
    from psg.draw import new_layout  # noqa: F401  (klayout loaded)
    spec = package.load()
    from psg import prescaler
    bname = package.block_circuits(spec)[-1].name
    prescaler.build(spec.prescaler, checks=(), out_root=tmp_path / "block")
    ly, *_ = package.assemble(spec, tmp_path / "block" / bname / f"{bname}_flat.gds", bname)
    gds = tmp_path / "pkg.gds"
    ly.write(str(gds))
    assert package.ring_check(gds, spec) == []
    one = package.ring_check(package.moved_pad(gds, spec, tmp_path / "m1.gds", 1.0), spec)
    assert any("overlaps" in p for p in one) and not any("grid" in p for p in one), one
    half = package.ring_check(package.moved_pad(gds, spec, tmp_path / "m05.gds", 0.5), spec)
    assert any("off the 1 µm pad grid" in p for p in half), half


def test_bondpad_exit_keeps_the_pad_rules(tmp_path):
    """The kit DRC on one kit pad with its bondpad: at the parameter file's exit (a bridge from the
    bondpad to the pad's strip) clean; abutting the 3 µm strip (exit 0, the first layout) it breaks
    Pad.fR (metal leaving the opening shorter than 7 µm) and Pad.d1R (opening near the pad's Activ)."""
    require_tools("klayout")
    from psg.verify import drc
    spec = package.load()
    ok = drc.run(package.bond_probe(spec, "sg13g2_IOPadAnalog", spec.bondpad_exit, tmp_path / "ok.gds"),
                 "bond_probe", tmp_path / "drc_ok")
    assert ok["errors"] == 0, ok["by_rule"]
    bad = drc.run(package.bond_probe(spec, "sg13g2_IOPadAnalog", 0.0, tmp_path / "bad.gds"),
                  "bond_probe", tmp_path / "drc_bad")
    assert any(r.startswith("Pad.fR") for r in bad["by_rule"]) and "Pad.d1R" in bad["by_rule"], bad["by_rule"]
