"""The kit-cell divide-by-8/9 on our bench (issue 18, item 3; psg/verify/kitref.py).

Two counts at tt (each an extracted 4-flip-flop transient, ~25 s): 1 GHz counts exactly 8 then 9, and
4 GHz, far above its limit (1.94 GHz measured by `make kitref`), fails the same check, so the check can
fail. A wrong cell name in a copy of params/kitref.yaml: one line naming the file and the key, nothing
written. The deck
takes the kit's cells from build/ (extracted at run time from the kit's GDS) and its models from the kit;
no tracked file of the repository holds a kit cell."""
import os
import subprocess
import sys
from pathlib import Path

import yaml

from conftest import CASES, ROOT, load_case, mutate, require_tools
from psg import paths
from psg.verify import kitref


def test_counts_8_then_9_at_tt_1ghz(tmp_path):
    require_tools("magic", "ngspice", spiceinit=True)
    spec = kitref.load()
    r = kitref.count_run("tt", 1.0, tmp_path, spec)
    assert r["pass"], r
    assert set(r["counts_mode_low"]) == {8} and set(r["counts_mode_high"]) == {9}, r
    assert min(len(r["counts_mode_low"]), len(r["counts_mode_high"])) >= spec.count_fout_periods, r
    assert r["ivdd_ma_mode_high"] > 0, r


def test_far_above_its_limit_fails(tmp_path):
    require_tools("magic", "ngspice", spiceinit=True)
    r = kitref.count_run("tt", 4.0, tmp_path)
    assert not r["pass"], r


def test_wrong_cell_one_line_nothing_written(tmp_path):
    case = load_case(CASES / "kitref_wrong_cell.yaml")
    d = mutate(yaml.safe_load((ROOT / "params" / "kitref.yaml").read_text()),
               {k: v for k, v in case.items() if k != "expect"})
    f = tmp_path / "kitref.yaml"
    f.write_text(yaml.safe_dump(d, sort_keys=False))
    build = tmp_path / "build"
    env = dict(os.environ, PSG_BUILD=str(build), PDK="ihp-sg13g2")
    r = subprocess.run([sys.executable, "-m", "psg.verify.kitref", "--params", str(f), "--corners", "tt"],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode == 2, r.stdout + r.stderr
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith(f"error: {f}:") and case["expect"] in err[0], err
    assert not build.exists() or not any(build.iterdir()), sorted(build.rglob("*"))


def test_deck_reads_the_kit_at_run_time():
    require_tools("magic")
    spec = kitref.load()
    deck = kitref.deck(spec, "tt", 1.0, "probe")
    includes = [Path(ln.split(None, 1)[1]) for ln in deck.splitlines() if ln.lower().startswith(".include")]
    extract = (paths.BUILD / "kitref" / "extract").resolve()
    assert includes and all(p.is_relative_to(extract) for p in includes), includes
    for cell in set(spec.cells.values()):          # each kit cell from its own extraction under build/
        assert any(p.parent.name == cell and f".subckt {cell} " in p.read_text() for p in includes), cell
    assert f".lib cornerMOSlv.lib {spec.corner_values['tt']['mos']}" in deck   # the kit's models, by its .spiceinit
    # nothing of the kit in the repository: no tracked file defines a kit cell
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    files = [ROOT / n for n in tracked.stdout.split("\0") if n]
    assert files and not any(f.is_relative_to(paths.BUILD.resolve()) for f in files)
    kit = {c.lower() for c in kitref.kit_lef()}
    for f in files:
        if f.is_file():
            for ln in f.read_text(errors="replace").lower().splitlines():
                w = ln.split()
                assert not (len(w) >= 2 and w[0] in (".subckt", "macro") and w[1] in kit), (f, ln)
