"""The committed reports of the make targets that run outside make test (psg/provenance.py).

make package (the package with its kit DRC and LVS and the extracted count with the kit's pad netlists),
make characterize (the swallow sweep), make cells (the datasheets' measurements) and make prescaler (the
extracted block's benchmark) each write a committed json with a made_by stamp. Every such report that
params/targets.yaml reads must be as new as its sources (the code, parameters and benches that made it),
and the package's must pass every check its build runs. Planted cases: one source changed, a source
added, a stamp missing, garbled or naming nothing, a report missing or not json; and this file run by
pytest in a copy of the repository with one source changed."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from psg import paths, provenance, targets

# every committed json the targets read (reports/benchmark.json, reports/package.json, reports/swallow.json,
# lib/datasheet/inputs.json); lib/liberty/*.lib is a view, compared with its regeneration in make test
REPORTS = sorted({s.file for r in targets.load() for s in r.measure if targets.committed(s)})
PACKAGE = "reports/package.json"


def _made_by(report: Path) -> str:
    try:
        return json.loads(report.read_text())["made_by"]["command"]
    except (OSError, ValueError, KeyError, TypeError):
        return "its make target"


def test_the_targets_read_these_reports():
    assert {"reports/benchmark.json", PACKAGE, "reports/swallow.json", "lib/datasheet/inputs.json"} <= set(REPORTS)


@pytest.mark.parametrize("report", REPORTS)
def test_report_is_current(report):
    problems = provenance.stale(ROOT / report)
    assert problems == [], (f"{report} is older than its sources ({len(problems)}: {'; '.join(problems[:5])}): "
                            f"run `{_made_by(ROOT / report)}` and commit it")


def test_package_report_is_current_and_passes():
    """make package's verdicts (psg.package.summary), as the package build's own test asserted them:
    ring, kit DRC 0, kit LVS match (their planted faults: tests/test_package.py), the kit IO cells' own LVS
    recorded, and the extracted core path with the kit's pad netlists counting exactly 8 then 9 at tt and ss."""
    assert provenance.stale(ROOT / PACKAGE) == [], f"run `{_made_by(ROOT / PACKAGE)}` and commit {PACKAGE}"
    rep = json.loads((ROOT / PACKAGE).read_text())
    assert rep["ring_pass"], rep["ring_problems"]
    assert rep["drc_errors"] == 0, rep["drc_by_rule"]
    assert rep["lvs_match"] and set(rep["lvs_circuit_status"].values()) == {"Match"}, rep["lvs_circuit_status"]
    # the reason the LVS reduces the kit's cells, measured on them: none matches its own CDL
    assert rep["kit_io_cells_lvs"] and not any(rep["kit_io_cells_lvs"].values())
    assert {r["corner"] for r in rep["count"]} >= {"tt", "ss"}
    for r in rep["count"]:
        assert r["pass"], r
        assert set(r["counts_mode_low"]) == {8} and set(r["counts_mode_high"]) == {9}, r
    assert rep["signoff_pass"] and rep["pass"] and rep["function_pass"]


# ---- the check itself, on planted copies ----------------------------------------------------------
ENTRY = ("psg.package",)


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources (psg/, params/, bench/, magic/, qa/) with a fresh report stamped from it."""
    root = tmp_path / "repo"
    for d in ("psg", *provenance.NAMED_DIRS):
        shutil.copytree(ROOT / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    rep = root / "reports" / "r.json"
    rep.parent.mkdir()
    rep.write_text(json.dumps({"made_by": provenance.stamp(ENTRY, "python -m psg.package", root), "pass": True}))
    assert provenance.stale(rep, root) == []
    return root, rep


@pytest.mark.parametrize("source", ["psg/package.py", "psg/verify/pex.py", "params/package.yaml",
                                    "bench/package_count.sp.j2", "magic/extract.tcl", "qa/bias_track.lydrc"])
def test_a_changed_source_makes_the_report_stale(tree, source):
    root, rep = tree
    f = root / source
    f.write_text(f.read_text() + "\n")
    assert provenance.stale(rep, root) == [f"{source} changed since {json.loads(rep.read_text())['made_by']['commit']}"]


def test_a_file_no_module_names_is_no_source(tree):
    root, rep = tree
    (root / "params" / "targets.yaml").write_text("changed\n")       # read by nothing that made the report
    (root / "psg" / "citime.py").write_text("changed = 1\n")          # not imported by psg.package
    assert provenance.stale(rep, root) == []


def test_a_new_import_and_a_removed_source_are_named(tree):
    root, rep = tree
    (root / "psg" / "fresh.py").write_text("X = 1\n")
    f = root / "psg" / "package.py"
    f.write_text(f.read_text().replace("from . import cpus, paths, provenance, tech",
                                       "from . import cpus, fresh, paths, provenance, tech"))
    got = provenance.stale(rep, root)
    assert "psg/fresh.py is a source now and was not when it was made" in got and "psg/package.py changed" in got[0]
    (root / "magic" / "extract.tcl").unlink()
    assert "magic/extract.tcl was a source and is gone" in provenance.stale(rep, root)


@pytest.mark.parametrize("text,says", [
    (None, "not found"),
    ("{not json", "not valid json"),
    (json.dumps({"pass": True}), "no 'made_by' stamp"),
    (json.dumps({"made_by": "abc"}), "no 'made_by' stamp"),
    (json.dumps({"made_by": {"entries": ["psg.package"], "sources": {}}}), "names no entries or sources"),
    (json.dumps({"made_by": {"entries": [], "sources": {"psg/package.py": "0"}}}), "names no entries or sources"),
    (json.dumps({"made_by": {"entries": ["psg.nokit"], "sources": {"psg/package.py": "0"}}}), "cannot be read"),
])
def test_a_missing_or_garbled_stamp_is_stale(tree, text, says):
    root, rep = tree
    if text is None:
        rep.unlink()
    else:
        rep.write_text(text)
    got = provenance.stale(rep, root)
    assert len(got) == 1 and says in got[0], got


def test_the_targets_read_no_figure_from_a_stale_report(tmp_path, monkeypatch):
    """psg.targets on a committed report whose stamp is one digest off: no figure, the row is not met,
    and the note names the changed source and the command that refreshes the report."""
    made = provenance.stamp(ENTRY, "python -m psg.package")
    (tmp_path / "reports").mkdir()
    row = targets.Row("r", "f", targets.Target("==", True, ""), "h", "o", "met",
                      (targets.Source("reports/x.json", ("pass",)),))
    monkeypatch.setattr(paths, "ROOT", tmp_path)                 # Source.path reads the copy's reports/
    (tmp_path / "reports" / "x.json").write_text(json.dumps({"made_by": made, "pass": True}))
    assert targets.evaluate(row).met
    made["sources"]["psg/package.py"] = "0" * 16
    (tmp_path / "reports" / "x.json").write_text(json.dumps({"made_by": made, "pass": True}))
    res = targets.evaluate(row)
    assert not res.met and res.measured is None
    assert "psg/package.py changed" in res.note and "python -m psg.package" in res.note, res.note


def test_make_test_fails_on_a_stale_report(tmp_path):
    """This file's own check, run by pytest in a copy of the repository's tracked files with one source of
    every committed report changed (psg/verify/pex.py gains a comment): each report is named stale."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    copy = tmp_path / "repo"
    for rel in filter(None, files.split("\0")):
        if (ROOT / rel).is_file():
            (copy / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / rel, copy / rel)
    pex = copy / "psg" / "verify" / "pex.py"
    pex.write_text(pex.read_text() + "# a change after the reports were made\n")
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith(("PYTEST_", "PSG_"))}
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        "tests/test_reports.py", "-k", "test_report_is_current or test_package_report"],
                       cwd=copy, env=env, capture_output=True, text=True, timeout=600)
    assert r.returncode == 1, r.stdout[-2000:]
    for rep in REPORTS:
        assert f"test_report_is_current[{rep}] FAILED" in r.stdout or f"FAILED tests/test_reports.py::test_report_is_current[{rep}]" in r.stdout, r.stdout[-3000:]
    assert "psg/verify/pex.py changed since" in r.stdout
    assert "FAILED tests/test_reports.py::test_package_report_is_current_and_passes" in r.stdout
