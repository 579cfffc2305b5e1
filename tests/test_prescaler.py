"""The divide-by-8/9 block from params/dmp8_9.yaml: sign-off on the assembled row, refused
parameter files, and damaged copies that LVS must catch."""
import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import ROOT
from psg import assemble, netlist, paths, prescaler
from psg.cells import registry
from psg.cells.leaf import leaf_slice
from psg.circuits import load_leaves, sel_latch
from psg.netlist import Mos
from psg.params import ParamError
from psg.template import load as load_template
from psg.verify import lvs

T = load_template()


def test_block_signoff(tmp_path):
    rep = prescaler.build(checks=("drc", "lvs", "qa"), out_root=tmp_path)
    assert rep["drc"]["errors"] == 0, rep["drc"]["by_rule"]
    assert rep["lvs"]["match"] and rep["lvs"]["log_says_pass"], rep["lvs"]["problems"]
    assert rep["qa_bias_track"]["pass"], rep["qa_bias_track"]["violations"]
    assert rep["qa_pair_symmetry"]["pass"] and len(rep["qa_pair_symmetry"]["slices"]) >= 5
    assert rep["signoff_pass"]
    out = tmp_path / "psg_dmp8_9"
    for f in ("psg_dmp8_9.gds", "psg_dmp8_9.cdl", "report.json", "report.md"):
        assert (out / f).exists()
    # the bias track runs unbroken along the whole row
    assert rep["width_um"] > 100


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


# ---- damaged copies: the block's LVS must catch them -----------------------------------------

def _damaged_block_lvs(tmp_path, row_edit) -> dict:
    p, d, lay = prescaler.load()
    circs = prescaler.block_schematic(p, d)
    lib = {c.name: c for c in circs}
    top = circs[-1]
    row = prescaler.placements(top, lib, lay["row"], lay["src"])
    row = row_edit(row)
    ly, cell, _ = assemble.assemble(top.name, T, row, top.ports, registry()["psg_tap"])
    cell.flatten(-1, True)
    gds = tmp_path / "damaged.gds"
    ly.write(str(gds))
    cdl = tmp_path / "block.cdl"
    cdl.write_text(netlist.render(circs, "cdl"))
    return lvs.run(gds, cdl, top.name, tmp_path / "lvs")


def test_lvs_catches_c_cb_swapped_on_selective_latch(tmp_path):
    def swap(row):
        for pl in row:
            if pl.inst == "SL":
                pl.nets = dict(pl.nets, ON=pl.nets["ONB"], ONB=pl.nets["ON"])
        return row
    r = _damaged_block_lvs(tmp_path, swap)
    assert not r["match"] and not r["log_says_pass"]


def test_lvs_catches_hold_feedback_cut(tmp_path):
    """The selective latch drawn with its hold pair's gates off Q/QB (feedback to a/ab cut)."""
    p = load_leaves()

    def cut_circuits():
        c = sel_latch.circuit(p)
        devs = [dataclasses.replace(m, g=f"CUT_{m.name}") if m.name in ("HP", "HN") else m for m in c.devices]
        return [dataclasses.replace(c, devices=devs)]
    damaged = leaf_slice(T, cut_circuits, sel_latch.NAME)

    def use(row):
        for pl in row:
            if pl.inst == "SL":
                pl.slice = damaged
        return row
    r = _damaged_block_lvs(tmp_path, use)
    assert not r["match"] and not r["log_says_pass"]


def test_undamaged_block_passes_the_same_lvs(tmp_path):
    r = _damaged_block_lvs(tmp_path, lambda row: row)
    assert r["match"]
