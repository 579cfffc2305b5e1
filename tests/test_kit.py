"""A wrong kit is refused (issue 19): every entry point (python -m psg....) with PDK naming a kit this
machine does not have (the made-up name `nokit`), or PDK_ROOT at a folder without ihp-sg13g2, prints one
line naming it, exits 2 and writes nothing; PDK unset or naming another kit installed under PDK_ROOT (a
machine-wide default) is replaced by ihp-sg13g2 with a one-line note (psg.paths.select_kit)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from psg import paths

ENTRY_POINTS = sorted(
    ".".join(p.relative_to(ROOT).with_suffix("").parts) for p in (ROOT / "psg").rglob("*.py")
    if 'if __name__ == "__main__"' in p.read_text() and p.stem not in ("targets", "citime"))
# psg.targets and psg.citime read only the repository's own files (no kit)


def run(args, tmp_path: Path, **env_change) -> tuple[subprocess.CompletedProcess, Path]:
    build = tmp_path / "build"
    env = dict(os.environ, PSG_BUILD=str(build))
    for k, v in env_change.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    r = subprocess.run([sys.executable, *args], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return r, build


def refusal_problems(r: subprocess.CompletedProcess, build: Path, names: str) -> list[str]:
    """What is wrong with a run that had to refuse a wrong kit: exit 2, exactly one line on stderr naming
    NAMES, nothing on stdout, nothing written."""
    problems = []
    if r.returncode != 2:
        problems.append(f"exit {r.returncode}, not 2")
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    if len(lines) != 1 or names not in lines[0] or not lines[0].startswith("error: "):
        problems.append(f"stderr is not one error line naming {names!r}: {lines[:3]}")
    if r.stdout.strip():
        problems.append(f"stdout not empty: {r.stdout[:200]!r}")
    if build.exists():
        problems.append(f"wrote {sorted(str(p.relative_to(build)) for p in build.rglob('*'))[:5]}")
    return problems


def test_every_entry_point_is_found():
    assert len(ENTRY_POINTS) >= 15 and "psg.prescaler" in ENTRY_POINTS and "psg.build" in ENTRY_POINTS


@pytest.mark.parametrize("module", ENTRY_POINTS)
def test_entry_point_refuses_nokit(module, tmp_path):
    args = ["-m", module] + (["cells"] if module == "psg.build" else [])
    r, build = run(args, tmp_path, PDK="nokit")
    assert refusal_problems(r, build, "'nokit'") == []


@pytest.mark.parametrize("module", ["psg.prescaler", "psg.build", "psg.package"])
def test_kit_missing_under_pdk_root_is_refused(module, tmp_path):
    empty = tmp_path / "pdk_root"
    empty.mkdir()
    args = ["-m", module] + (["cells"] if module == "psg.build" else [])
    r, build = run(args, tmp_path, PDK="ihp-sg13g2", PDK_ROOT=str(empty))
    assert refusal_problems(r, build, f"PDK_ROOT={empty}") == []
    r, build = run(args, tmp_path, PDK="nokit", PDK_ROOT=str(empty))        # both wrong: one line, names nokit
    assert refusal_problems(r, build, "'nokit'") == []


def test_refusal_check_sees_an_entry_point_that_writes_first(tmp_path):
    """Negative case: a stand-in entry point that writes its build folder and ignores the kit fails the check."""
    r, build = run([str(CASES / "entry_points" / "writes_before_kit_check.py")], tmp_path, PDK="nokit")
    problems = refusal_problems(r, build, "'nokit'")
    assert any("exit 0" in p for p in problems) and any("wrote" in p and "report.json" in p for p in problems)


def other_installed_kit() -> str:
    kits = sorted(p.name for p in paths.PDK_ROOT.iterdir() if p.is_dir() and p.name != paths.KIT_NAME)
    assert kits, f"no other kit under {paths.PDK_ROOT} to stand for a machine-wide default"
    return kits[0]


@pytest.mark.parametrize("pdk", [None, "other installed kit"], ids=["unset", "other_installed"])
def test_unset_or_machine_default_kit_is_replaced_with_a_note(pdk, tmp_path):
    name = other_installed_kit() if pdk else None
    r, build = run(["-m", "psg.build", "cells", "--cells", "psg_bias_mirror", "--checks", "lvs", "--jobs", "1"],
                   tmp_path, PDK=name)
    assert r.returncode == 0, r.stderr
    said = "unset" if name is None else repr(name)
    assert r.stderr.splitlines()[0] == f"note: PDK was {said}; using ihp-sg13g2 (the kit this generator runs on)"
    assert (build / "cells" / "psg_bias_mirror" / "psg_bias_mirror.gds").exists()


def test_select_kit_in_process(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    assert paths.select_kit() == ""
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(paths.WrongKit, match="'nokit'"):
        paths.select_kit()
    monkeypatch.setenv("PDK", "ihp-sg13g2")
