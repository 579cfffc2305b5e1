"""The divide-by-8/9 block from params/dmp8_9.yaml: sign-off on the assembled row, refused
parameter files (faults planted in the block: tests/test_damage.py)."""
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

import lvs_case
from conftest import ROOT
from copies import block_signoff_record, shared_dir
from psg import prescaler, targets
from psg.params import ParamError
from psg.template import load as load_template

T = load_template()


# The block tests and the faults planted in the block (tests/test_damage.py) read one signed-off, extracted
# block per test worker (prescaler.shared_build, into the worker's build folder); the xdist group keeps them on
# one worker.
SHARED_BLOCK = pytest.mark.xdist_group("block_8_9")


@SHARED_BLOCK
def test_block_signoff():
    rep = prescaler.shared_build(shared_dir())
    # this run's figures for params/targets.yaml (rows block_drc, block_lvs, block_qa)
    missed = targets.record("dmp8_9_signoff", block_signoff_record(rep))
    assert rep["drc"]["errors"] == 0, rep["drc"]["by_rule"]
    assert rep["lvs"]["match"] and rep["lvs"]["log_says_pass"], rep["lvs"]["problems"]
    assert rep["qa_bias_track"]["pass"], rep["qa_bias_track"]["violations"]
    assert rep["qa_pair_symmetry"]["pass"] and len(rep["qa_pair_symmetry"]["slices"]) >= 5
    assert rep["signoff_pass"]
    out = shared_dir() / "psg_dmp8_9"
    for f in ("psg_dmp8_9.gds", "psg_dmp8_9.cdl", "report.json", "report.md"):
        assert (out / f).exists()
    # the bias track runs unbroken along the whole row
    assert rep["width_um"] > 100
    assert missed == [], [f"{r.id}: {r.measured_text()} vs {r.target}" for r in missed]


_BENCH = prescaler.load()[1]["bench"]
# one point per corner (params/dmp8_9.yaml bench.extracted_test_ghz); every point from 0.5 GHz up to
# extracted_must_pass_ghz is make prescaler's benchmark (reports/benchmark.json, tests/test_reports.py)
EXTRACTED = _BENCH["extracted_test_ghz"]


@SHARED_BLOCK
def test_extracted_block_counts_8_then_9():
    """Magic RC-extracted block at tt and ss: exactly 8, then 9 after MODE rises, d in [T, 1.5T),
    L held through each hold (negative cases: tests/test_damage.py, c/cb swapped and hold cut in the block)."""
    assert set(EXTRACTED) >= {"tt", "ss"}
    rep = prescaler.shared_build(shared_dir())
    counts = [prescaler.shared_count(rep, c, f) for c, f in EXTRACTED.items()]
    # this run's figures for params/targets.yaml (ext_count_tt, ext_count_ss)
    missed = targets.record("dmp8_9_extracted", {"count": counts, "by_corner": {r["corner"]: r for r in counts}})
    for r in counts:
        assert r["pass"], r
        assert set(r["counts_mode_low"]) == {8} and set(r["counts_mode_high"]) == {9}
        assert len(r["counts_mode_high"]) >= 10 and r["holds"] and r["d_ok"]
    assert missed == [], [f"{r.id}: {r.measured_text()} vs {r.target}" for r in missed]


@SHARED_BLOCK
@pytest.mark.parametrize("fault_id", lvs_case.ids("tests/test_prescaler.py::test_block_lvs_fails"))
def test_block_lvs_fails(tmp_path, fault_id):
    """The signed-off block's flat layout against a copy of its CDL with one device of the selective latch W or L
    one grid step (5 nm) off, or CLK and CLKB swapped in the block's .SUBCKT line (tests/cases/faults/psg_dmp8_9/):
    the kit LVS as the sign-off runs it (through the block's declared port order) does not match, by the .lvsdb and
    by the log. The original's verdict is the sign-off's own run."""
    rep = prescaler.shared_build(shared_dir())
    out = shared_dir() / rep["block"]
    r = lvs_case.run(fault_id, rep["lvs"], out / f"{rep['block']}_flat.gds", out / f"{rep['block']}.cdl",
                     rep["block"], rep["lvs"]["ports"], tmp_path)
    assert lvs_case.original_matches(rep["lvs"]), rep["lvs"]["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r


def _write(params_dir: Path, mutate) -> Path:
    d = yaml.safe_load((ROOT / "params" / "dmp8_9.yaml").read_text())
    mutate(d)
    f = params_dir / "dmp8_9.yaml"
    f.write_text(yaml.safe_dump(d))
    return f


BROKEN = [
    ("unknown_key", lambda d: d["layout"].update(rowz=[]), "unknown key 'layout.rowz'"),
    ("unknown_circuit_key", lambda d: d["circuit"].update(stages=3), "unknown key 'circuit.stages'"),
    ("modulus_16_17", lambda d: d["circuit"].update(modulus=[16, 17]), "'circuit.modulus' 16/17 cannot be made"),
    ("modulus_not_p_p1", lambda d: d["circuit"].update(modulus=[8, 10]), "'circuit.modulus' must be two integers"),
    ("load_negative", lambda d: d["circuit"]["bench"].update(load_ff=-5), "'bench.load_ff' must be > 0"),
    ("row_unknown_instance", lambda d: d["layout"].update(row=d["layout"]["row"] + ["ZZ"]), "names 'ZZ'"),
    ("row_missing_instance", lambda d: d["layout"].update(row=d["layout"]["row"][1:]), "leaves out"),
    ("input_rate_not_in_row", lambda d: d["layout"]["input_rate"].update(slices=["SL", "ZZ"]),
     "'layout.input_rate.slices' names ['ZZ']"),
]


@pytest.mark.parametrize("mutate,says", [(m, s) for _, m, s in BROKEN], ids=[n for n, _, _ in BROKEN])
def test_broken_block_params_refused_and_nothing_written(tmp_path, mutate, says):
    f = _write(tmp_path, mutate)
    with pytest.raises(ParamError) as exc:
        prescaler.build(f, checks=(), out_root=tmp_path / "build")
    assert says in str(exc.value)
    assert not (tmp_path / "build").exists() or not any((tmp_path / "build").iterdir())


def test_cli_broken_params_exit_2(tmp_path):
    f = _write(tmp_path, lambda d: d["circuit"].update(modulus=[16, 17]))
    env = dict(__import__("os").environ, PSG_BUILD=str(tmp_path / "build"))
    r = subprocess.run([sys.executable, "-m", "psg.prescaler", "--params", str(f)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 2 and "'circuit.modulus' 16/17" in r.stderr
    assert not (tmp_path / "build" / "psg_dmp8_9").exists()


# The block's damaged copies (c/cb swapped, hold feedback cut) are planted faults: tests/cases/faults/psg_dmp8_9/,
# applied by tests/test_damage.py.
