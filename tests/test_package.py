"""`make package` (issue 14): the 8/9 prescaler in a ring of the kit's sg13g2_io cells.

The full build (the merged GDS through the kit's DRC, the kit's LVS with the kit IO cells reduced to their
connectivity, the ring check, the kit IO cells' own LVS, and the
extracted core path counting 8 then 9 at tt and ss with the kit's pad netlists) is `make package`: it
writes the committed reports/package.json, which make test requires as new as its sources and passing
(tests/test_reports.py). Here: the ring check and the package LVS with their planted faults (a pad moved, the CLK
stub cut, the clock pins swapped: tests/cases/faults/package/), the bondpad's exit against the kit's
pad rules with an abutting bondpad as the negative case, and broken parameter files (one clear line naming
file and key, nothing written)."""
import os
import subprocess
import sys

import pytest
import yaml

import faults
from conftest import CASES, ROOT, load_case, mutate, require_tools
from psg import package
from psg.params import ParamError

BROKEN = sorted((CASES / "package_broken").glob("*.yaml"))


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


def _package_layout(tmp_path):
    """The default package as make package assembles it (its block's layout by psg.prescaler), written to
    TMP_PATH: the merged GDS, and the LVS layout and reference (kit IO cells reduced to their connectivity)."""
    from psg import prescaler
    spec = package.load()
    bname = package.block_circuits(spec)[-1].name
    prescaler.build(spec.prescaler, checks=(), out_root=tmp_path / "block")
    ly, _, rcs, _, _ = package.assemble(spec, tmp_path / "block" / bname / f"{bname}_flat.gds", bname)
    gds = tmp_path / f"{spec.name}.gds"
    ly.write(str(gds))
    lvs_gds, lvs_cdl = tmp_path / f"{spec.name}_lvs.gds", tmp_path / f"{spec.name}_lvs.cdl"
    package.lvs_layout(ly, spec, rcs).write(str(lvs_gds))
    lvs_cdl.write_text(package.lvs_cdl(spec))
    return spec, gds, lvs_gds, lvs_cdl


def test_ring_check_catches_a_moved_pad(tmp_path):
    """The ring as generated passes; a pad moved along its side by 1 µm (on the grid, overlapping its
    neighbour) and by 0.5 µm (off the grid) each fail the ring check (planted faults,
    tests/cases/faults/package/)."""
    from psg.draw import new_layout  # noqa: F401  (klayout loaded)
    spec, gds, _, _ = _package_layout(tmp_path)
    ok = package.ring_check(gds, spec)
    assert ok == [], ok
    one = package.ring_check(faults.apply("pad_moved_onto_neighbour", gds, tmp_path / "m1.gds", spec.name), spec)
    faults.record("pad_moved_onto_neighbour", not ok, bool(one), "; ".join(one[:2]) or "clean")
    assert any("overlaps" in p for p in one) and not any("grid" in p for p in one), one
    half = package.ring_check(faults.apply("pad_moved_off_grid", gds, tmp_path / "m05.gds", spec.name), spec)
    faults.record("pad_moved_off_grid", not ok, bool(half), "; ".join(half[:2]) or "clean")
    assert any("off the 1 µm pad grid" in p for p in half), half


def test_package_lvs_faults(tmp_path):
    """The package's kit LVS (kit IO cells reduced to their connectivity) matches the package as generated, and
    fails with the CLK stub cut between its pad and its route, and with the clock pins swapped in the
    reference (planted faults, tests/cases/faults/package/)."""
    from psg.block import judge
    from psg.verify import lvs
    spec, _, lvs_gds, lvs_cdl = _package_layout(tmp_path)
    ok = judge(lvs.run(lvs_gds, lvs_cdl, spec.name, tmp_path / "lvs"))
    cut = judge(lvs.run(faults.apply("package_stub_cut", lvs_gds, tmp_path / "cut.gds", spec.name), lvs_cdl,
                        spec.name, tmp_path / "lvs_cut"))
    swap = judge(lvs.run(lvs_gds, faults.apply("package_pins_swapped", lvs_cdl, tmp_path / "swap.cdl"), spec.name,
                         tmp_path / "lvs_swap"))
    for fault_id, r in (("package_stub_cut", cut), ("package_pins_swapped", swap)):
        faults.record(fault_id, ok["pass"], not r["pass"], "match" if r["pass"] else "no match")
    assert ok["pass"], ok["problems"]
    assert not cut["pass"], "LVS passed with the CLK stub cut"
    assert not swap["pass"], "LVS passed with PCLK and PCLKB swapped"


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
