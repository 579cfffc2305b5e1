"""The template in numbers: read against the kit, and broken files refused with a clear error."""
import json
from pathlib import Path

import pytest
import yaml

from conftest import CASES, load_case, mutate, run_cli
from psg import paths, tech, template
from psg.params import ParamError


def test_template_numbers_follow_the_kit():
    t = template.load()
    site_w, row_h = template.kit_site("CoreSite")
    assert (site_w, row_h) == (0.48, 3.78)               # kit's stdcell LEF
    assert abs(t.height / row_h - round(t.height / row_h)) < 1e-9
    assert abs(t.pitch / site_w - round(t.pitch / site_w)) < 1e-9
    assert [t.rail_y(i) for i in range(t.rows + 1)] == [0.0, 3.78, 7.56]
    assert t.nmos_y1 <= t.nw_y0 - tech.rule("NW_d") + 1e-9
    assert t.bias_layer not in ("Metal1",)
    # LU.b from the kit file, not retyped: the run follows the rule value
    assert t.max_tapless_run == pytest.approx(2 * (tech.rule("LU_b") - t.lu_margin) // t.pitch * t.pitch)


def test_layers_and_rules_come_from_kit_files():
    raw = json.loads(paths.RULES_JSON.read_text())["drc_rules"]
    for key in ("M1_b", "Cnt_a", "Gat_c", "LU_b", "Mn_b"):
        assert tech.rule(key) == raw[key]
    assert tech.layer("Metal1") == (8, 0) and tech.layer("Metal1.text") == (8, 25)
    with pytest.raises(KeyError):
        tech.layer("NoSuchLayer")


BROKEN = sorted((CASES / "template_broken").glob("*.yaml"))


@pytest.mark.parametrize("case", BROKEN, ids=[p.stem for p in BROKEN])
def test_broken_template_is_refused(case, tmp_path):
    c = load_case(case)
    data = mutate(yaml.safe_load((paths.ROOT / "params" / "template.yaml").read_text()), c)
    bad = tmp_path / "template.yaml"
    bad.write_text(yaml.safe_dump(data))
    with pytest.raises(ParamError) as exc:
        template.load(bad)
    assert c["expect"] in str(exc.value)
    assert str(bad) in str(exc.value)


@pytest.mark.parametrize("case", [BROKEN[0], CASES / "template_broken" / "pitch_off_grid.yaml"],
                         ids=["missing_key", "pitch_off_grid"])
def test_cli_refuses_broken_template_and_writes_nothing(case, params_copy):
    params, build = params_copy
    c = load_case(case)
    data = mutate(yaml.safe_load((params / "template.yaml").read_text()), c)
    (params / "template.yaml").write_text(yaml.safe_dump(data))
    r = run_cli(["cells"], params, build)
    assert r.returncode == 2
    assert c["expect"] in r.stderr and "template.yaml" in r.stderr
    assert list(build.rglob("*")) == [] or all(p.is_dir() for p in build.rglob("*"))


def test_cli_refuses_slice_width_off_grid(params_copy):
    params, build = params_copy
    cells = yaml.safe_load((params / "cells.yaml").read_text())
    cells["tap"]["width"] = 1.0
    (params / "cells.yaml").write_text(yaml.safe_dump(cells))
    r = run_cli(["cells"], params, build)
    assert r.returncode == 2
    assert "width 1.0 is not a multiple of the 0.48" in r.stderr and "tap" in r.stderr
    assert [p for p in build.rglob("*") if p.is_file()] == []


def test_missing_tool_named_in_one_line(tmp_path, params_copy):
    params, build = params_copy
    import shutil
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("ngspice", "klayout"):                 # everything but magic
        (bindir / tool).symlink_to(shutil.which(tool))
    r = run_cli(["cells"], params, build, path=str(bindir))
    assert r.returncode == 2
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert lines == ["error: required tool 'magic' not found on PATH"]
    assert [p for p in build.rglob("*") if p.is_file()] == []
