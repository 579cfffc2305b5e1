"""pytest plugin: a test session fails when it modified a tracked file of its git work tree, or left a
new file there that .gitignore does not hide (issue 19: a clean clone stays clean after `.ci/run`).

Runs writes go to build/ or a test's tmp folder; a committed report is refreshed only by its explicit
make target. The work tree's state is read when the session starts and again when it ends (in the
controller only); what a developer had changed before the run is left out, a change of its content
during the run is not."""
from __future__ import annotations

import hashlib
import subprocess
from pathlib import Path

import pytest

_KEY = pytest.StashKey[dict]()


def _git(top: Path, *args: str) -> str | None:
    try:
        r = subprocess.run(["git", "-C", str(top), *args], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return r.stdout if r.returncode == 0 else None


def work_tree(start: Path) -> Path | None:
    out = _git(start, "rev-parse", "--show-toplevel")
    return Path(out.strip()) if out else None


def dirty(top: Path) -> dict[str, str]:
    """{path: 'M <sha1 of its content>' | 'D' | '? <sha1>'} of every tracked file that differs from
    HEAD and every untracked file git does not ignore."""
    out = _git(top, "status", "--porcelain=v1", "-z", "--untracked-files=all")
    if out is None:
        raise RuntimeError(f"git status failed in {top}")
    state = {}
    entries = out.split("\0")
    i = 0
    while i < len(entries):
        e = entries[i]
        i += 1
        if not e:
            continue
        code, path = e[:2], e[3:]
        if code[0] in "RC":          # a rename names its source in the next entry
            i += 1
        f = top / path
        if not f.exists():
            state[path] = "D"
        elif f.is_file():
            state[path] = ("? " if code == "??" else "M ") + hashlib.sha1(f.read_bytes()).hexdigest()
        else:
            state[path] = "? dir"
    return state


def changes(before: dict[str, str], after: dict[str, str]) -> list[str]:
    """Lines naming what the run changed: tracked files modified or deleted, new unignored files."""
    lines = []
    for path in sorted(set(before) | set(after)):
        a, b = before.get(path), after.get(path)
        if a == b:
            continue
        if b is None:
            lines.append(f"{path}: restored to its committed content during the run")
        elif b == "D":
            lines.append(f"{path}: tracked file deleted")
        elif b.startswith("?"):
            lines.append(f"{path}: new file not hidden by .gitignore")
        else:
            lines.append(f"{path}: tracked file modified")
    return lines


def pytest_sessionstart(session):
    if hasattr(session.config, "workerinput"):
        return
    top = work_tree(Path(session.config.rootpath))
    if top is not None:
        session.config.stash[_KEY] = {"top": top, "before": dirty(top)}


@pytest.hookimpl(tryfirst=True)
def pytest_sessionfinish(session, exitstatus):
    if hasattr(session.config, "workerinput"):
        return
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    rec = session.config.stash.get(_KEY, None)
    if rec is None:
        if tr:
            tr.write_line("note: not a git work tree: the check that the run leaves tracked files alone did not run")
        return
    lines = changes(rec["before"], dirty(rec["top"]))
    if lines:
        if tr:
            tr.write_line(f"error: this test session changed the work tree {rec['top']} "
                          f"(runs write into build/ or a test's tmp folder):", red=True)
            for line in lines:
                tr.write_line(f"  {line}", red=True)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
