"""reports/ci-time.md from a run's clock and junit file (psg/citime.py)."""
import json
import shutil
from pathlib import Path

from psg import citime

CASES = Path(__file__).parent / "cases" / "citime"


def _run(tmp_path, seconds, cores, report):
    m = tmp_path / f"m{cores}_{seconds}"
    m.mkdir()
    shutil.copy(CASES / "junit.xml", m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": seconds, "cores": cores, "make_test_status": 2}))
    return citime.write(m, report)


def test_rows_per_core_count_slowest_first_and_budget(tmp_path):
    rep = tmp_path / "ci-time.md"
    _run(tmp_path, 1500, 2, rep)
    text = _run(tmp_path, 480, 8, rep)
    assert "| 2 | 25 min 0 s | 3 passed, 1 failed, 0 skipped | exit 2 |" in text
    assert "| 8 | 8 min 0 s |" in text                      # both runs kept, one row each
    lines = [ln for ln in text.splitlines() if ln.startswith("| `")]
    assert "test_extracted_block_counts_8_then_9" in lines[0] and "310" in lines[0]


def test_over_budget_on_two_cores_is_flagged(tmp_path):
    text = _run(tmp_path, 61 * 60, 2, tmp_path / "r.md")
    assert text.splitlines()[[i for i, ln in enumerate(text.splitlines()) if ln.startswith("| 2 |")][0]].endswith("| NO |")
    ok = _run(tmp_path, 59 * 60, 2, tmp_path / "r.md")
    assert [ln for ln in ok.splitlines() if ln.startswith("| 2 |")][0].endswith("| yes |")


def test_run_table_goes_to_build_and_keeps_the_committed_rows(tmp_path, monkeypatch):
    """.ci/run's call writes <measured>/ci-time.md and leaves the committed table alone (issue 19)."""
    committed = tmp_path / "committed.md"
    _run(tmp_path, 1500, 2, committed)
    before = committed.read_text()
    m = tmp_path / "measured"
    m.mkdir()
    shutil.copy(CASES / "junit.xml", m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": 300, "cores": 8, "make_test_status": 0}))
    monkeypatch.setattr(citime, "COMMITTED", committed)
    assert citime.main(["--measured", str(m)]) == 0
    text = (m / "ci-time.md").read_text()
    assert "| 2 | 25 min 0 s |" in text and "| 8 | 5 min 0 s |" in text
    assert committed.read_text() == before


def test_row_names_the_commit_the_run_measured(tmp_path):
    """.ci/run records its commit in ci_time.json; the row names it, not whatever HEAD is when the table is written."""
    m = tmp_path / "m"
    m.mkdir()
    shutil.copy(CASES / "junit.xml", m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": 60, "cores": 2, "make_test_status": 0, "commit": "abc1234"}))
    text = citime.write(m, tmp_path / "r.md")
    assert "| exit 0 | abc1234 | yes |" in text
