"""Datasheets (psg/views/datasheet.py, lib/datasheet/): committed = regenerated, damage caught,
missing inputs refused.

Without a full build (CI) the committed sheets are re-rendered from lib/datasheet/inputs.json (the
excerpt of the build files they were made from), and one slice (psg_bias_mirror: sign-off, extraction,
DC test, headroom of its reference diode, ~30 s) is measured afresh and must give the committed sheet.
Every sheet regenerated from a full build and compared needs `make cells` first, which `make test`
does not run: it is the stated figure `views_equal_regenerated` in params/targets.yaml (not met until
measured), not a test here.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from psg.cells import registry
from psg.views import datasheet as ds

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "datasheet"


def snapshot() -> dict:
    return json.loads((LIB / ds.INPUTS).read_text())


def materialize(snap: dict, root: Path) -> Path:
    """The build files of the snapshot written as a build folder (PNG placeholders included)."""
    build = root / "build"
    for key, val in snap.items():
        kind, _, rest = key.partition("/")
        if kind != "build":             # the made_by stamp, and repository files
            continue
        p = build / rest
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(val))
    for cell in registry():
        png = build / "cells" / cell / f"{cell}.png"
        png.parent.mkdir(parents=True, exist_ok=True)
        png.write_bytes(b"")
    return build


def md(files: dict) -> dict:
    """The sheets and the index (inputs.json re-serialised from trimmed files may order keys differently).
    A build measured by a test names its own run (this commit, or no stamp): that line is set to the committed
    sheets' run line, so that only the figures are compared (test_every_sheet_names_the_run_that_measured_it
    checks the line itself)."""
    committed = ds.run_line(snapshot().get("made_by"))
    return {k: "\n".join(committed if ln.startswith("Measured by ") else ln for ln in v.split("\n"))
            for k, v in files.items() if k.endswith(".md")}


def test_every_registered_cell_has_a_committed_sheet():
    cfg = ds.config()
    snap = snapshot()
    for cell in registry():
        assert (LIB / f"{cell}.md").exists(), f"no lib/datasheet/{cell}.md"
        assert cell in cfg["cells"], f"params/datasheet.yaml has no description of {cell}"
        assert f"build/cells/{cell}/report.json" in snap, f"inputs.json has no report of {cell}"
        assert f"[{cell}]({cell}.md)" in (LIB / "README.md").read_text()


def test_committed_sheets_equal_the_ones_rendered_from_their_inputs():
    files = ds.from_snapshot()
    assert set(f"{c}.md" for c in registry()) <= set(files)
    assert ds.differences(files) == []


def test_every_sheet_names_the_run_that_measured_it():
    """Each sheet and the index carry the commit and command of inputs.json's stamp; a partial
    regeneration (no stamp: cells from more than one run) says that no single run made the figures."""
    made_by = snapshot()["made_by"]
    files = {k: v for k, v in ds.from_snapshot().items() if k.endswith(".md")}
    want = f"Measured by `{made_by['command']}` at commit {made_by['commit']}"
    assert all(want in text for text in files.values()), [k for k, v in files.items() if want not in v]
    assert "no single run made these figures" in ds.run_line(None)
    assert "no single run" in ds.run_line({})
    line = ds.run_line({"commit": "1234567", "command": "make x", "uncommitted": ["psg/a.py"]})
    assert line.startswith("Measured by `make x` at commit 1234567 with uncommitted changes to psg/a.py"), line


def test_sheet_numbers_come_from_the_inputs():
    """Spot check that the figures are read, not typed: the ÷2 sheet shows the extracted delay and
    max toggle of its function.json, the reference's area and the mirror's DC test."""
    snap = snapshot()
    text = (LIB / "psg_fs_div2.md").read_text()
    fj = snap["build/cells/psg_fs_div2/function.json"]["corners"]
    for c in ("tt", "ss"):
        x = fj[c]["extracted"]
        if x["divides"]:
            assert f"{x['delay_ps']:.0f}" in text
        if x["max_toggle_ghz"] is not None:
            assert f"{x['max_toggle_ghz']:g}" in text
    ref = snap[f"build/reference/{ds.REF}/function.json"]
    assert f"{ref['area_um2']:.2f}" in text
    mirror = (LIB / "psg_bias_mirror.md").read_text()
    t = snap["build/cells/psg_bias_mirror/report.json"]["dc_test"]["tt"]
    assert f"{t['iout_min_uA']} – {t['iout_max_uA']}" in mirror


def test_fresh_measurement_of_one_slice_gives_the_committed_sheet(tmp_path):
    """psg_bias_mirror measured now (make cells' checks and the headroom of the bias reference) into
    a private build folder, rendered, and compared with the committed sheet."""
    from psg.build import check_cell
    from psg.circuits import load_leaves
    from psg.circuits.headroom import load_headroom, run_corner
    build = tmp_path / "build"
    cell = "psg_bias_mirror"
    check_cell(cell, ("drc", "lvs", "qa", "pex", "sim", "png"), build / "cells")
    h = load_headroom()
    res = []
    from psg.verify.function import settings
    for c in settings()["corners"]:
        res += run_corner(load_leaves(), h, c, 1, leaves=("bias_ref",), out=tmp_path / "headroom")
    (build / "circuits").mkdir(parents=True)
    (build / "circuits" / "headroom.json").write_text(json.dumps(
        {"meta": {"min_id_ua": h["min_id_ua"]}, "results": res}))
    # the kit flip-flop reference (area ratio on every sheet): the numbers of the committed inputs
    snap = snapshot()
    for key in ("build/circuits/results.json", f"build/reference/{ds.REF}/function.json"):
        (build / key.split("/", 1)[1]).parent.mkdir(parents=True, exist_ok=True)
        (build / key.split("/", 1)[1]).write_text(json.dumps(snap[key]))
    files = md(ds.render(ds.collect([cell], ds.Inputs(build=build))))
    assert ds.differences({f"{cell}.md": files[f"{cell}.md"]}) == []


def test_damaged_function_json_is_reported(tmp_path):
    snap = snapshot()
    build = materialize(snap, tmp_path)
    files = md(ds.generate(None, ds.Inputs(build=build)))
    assert ds.differences(files) == [], "the materialized inputs must reproduce the committed sheets"
    fj = build / "cells" / "psg_fs_div2" / "function.json"
    d = json.loads(fj.read_text())
    d["corners"]["tt"]["extracted"]["swing_diff_pp"] += 0.1
    fj.write_text(json.dumps(d))
    diff = ds.differences(md(ds.generate(None, ds.Inputs(build=build))))
    assert any(x.startswith("psg_fs_div2.md:") and "output swing" in x for x in diff), diff
    assert not any(x.startswith("psg_bdiv2_d2.md") for x in diff)


def test_missing_input_is_refused_and_nothing_written(tmp_path):
    build = materialize(snapshot(), tmp_path)
    (build / "cells" / "psg_fs_div2" / "function.json").unlink()
    out = tmp_path / "out"
    out.mkdir()
    env = dict(os.environ, PSG_BUILD=str(build), PDK="ihp-sg13g2")
    p = subprocess.run([sys.executable, "-m", "psg.views.datasheet", "--out", str(out)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "cells/psg_fs_div2/function.json" in p.stderr
    assert "psg.verify.function --sweep" in p.stderr
    assert list(out.iterdir()) == []
