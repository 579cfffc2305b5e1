"""A clean clone stays clean (issue 19): a test session that modifies a tracked file, deletes one or
leaves a new unignored file fails naming it (tests/tracked_guard.py, loaded by tests/conftest.py for
every session), and one that writes only into ignored folders passes. Each case runs a small pytest
session in a throwaway git repository with the same plugin."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent

WRITERS = {
    "nothing": "pass",
    "ignored": "Path('build').mkdir(exist_ok=True); Path('build/run.json').write_text('{}')",
    "modified": "Path('reports/table.md').write_text('rewritten by a test\\n')",
    "deleted": "Path('reports/table.md').unlink()",
    "new_file": "Path('reports/extra.md').write_text('left behind\\n')",
}


def _git(repo: Path, *args: str) -> None:
    subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True,
                   env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
                            GIT_COMMITTER_EMAIL="t@t"))


def session_in_repo(tmp_path: Path, writer: str) -> subprocess.CompletedProcess:
    repo = tmp_path / "repo"
    (repo / "reports").mkdir(parents=True)
    (repo / "reports" / "table.md").write_text("committed\n")
    (repo / ".gitignore").write_text("build/\n__pycache__/\n")
    (repo / "conftest.py").write_text('pytest_plugins = ["tracked_guard"]\n')
    (repo / "test_writer.py").write_text(f"from pathlib import Path\n\n\ndef test_writes():\n    {WRITERS[writer]}\n")
    _git(repo, "init", "-q")
    _git(repo, "add", "-A")
    _git(repo, "commit", "-q", "-m", "fixture")
    env = dict(os.environ, PYTHONPATH=str(TESTS), PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                           "test_writer.py"], cwd=repo, env=env, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("writer", ["nothing", "ignored"])
def test_session_writing_only_ignored_files_passes(tmp_path, writer):
    r = session_in_repo(tmp_path, writer)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "changed the work tree" not in r.stdout


@pytest.mark.parametrize("writer,says", [("modified", "reports/table.md: tracked file modified"),
                                         ("deleted", "reports/table.md: tracked file deleted"),
                                         ("new_file", "reports/extra.md: new file not hidden by .gitignore")])
def test_session_changing_the_work_tree_fails_naming_the_file(tmp_path, writer, says):
    r = session_in_repo(tmp_path, writer)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "1 passed" in r.stdout            # the test itself passed: the session's check failed it
    assert says in r.stdout, r.stdout


def test_changes_made_before_the_session_are_left_out():
    from tracked_guard import changes
    before = {"README.md": "M aaa", "notes.txt": "? bbb"}
    assert changes(before, dict(before)) == []
    assert changes(before, {"README.md": "M ccc", "notes.txt": "? bbb"}) == ["README.md: tracked file modified"]
