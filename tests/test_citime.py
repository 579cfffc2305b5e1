"""reports/ci-time.md from a run's clock, load samples and junit file (psg/citime.py), and the test times
that order the next run (tests/cases/durations.json, tests/conftest.py)."""
import json
import shutil
from pathlib import Path

import pytest

from conftest import longest_first
from psg import citime

CASES = Path(__file__).parent / "cases" / "citime"
JUNIT_SUM = 95.2 + 310.0 + 0.01 + 40.0       # the four test times of the junit case


def _run(tmp_path, seconds, cores, report, samples=None, machine=8, junit="junit.xml"):
    m = tmp_path / f"m{cores}_{seconds}_{len(samples or [])}"
    m.mkdir()
    shutil.copy(CASES / junit, m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": seconds, "cores": cores, "make_test_status": 2,
                                                "machine_cores": machine, "load_samples": samples or []}))
    return citime.write(m, report)


def _row(text, start):
    return [ln for ln in text.splitlines() if ln.startswith(start)]


def test_rows_per_core_count_and_load_slowest_first(tmp_path):
    rep = tmp_path / "ci-time.md"
    _run(tmp_path, 1500, 2, rep, samples=[8.0, 8.2])                  # 6 of the 6 other cores busy: loaded
    _run(tmp_path, 1400, 2, rep, samples=[2.1, 2.3])                  # quiet
    text = _run(tmp_path, 480, 8, rep, samples=[8.0])
    assert _row(text, "| 2 | loaded: 8 cores, mean load 8.1 (8.0–8.2, 2 samples) | 25 min 0 s | 7 min 25 s | "
                      "3 passed, 1 failed, 0 skipped | exit 2 |")
    assert _row(text, "| 2 | quiet: 8 cores, mean load 2.2") and _row(text, "| 8 | quiet")
    assert len(_row(text, "| 2 |")) == 2                              # both 2-core runs kept, one row each
    lines = [ln for ln in text.splitlines() if ln.startswith("| `")]
    assert "test_extracted_block_counts_8_then_9" in lines[0] and "310" in lines[0]


@pytest.mark.parametrize("samples,says", [
    ([5.0], "loaded"),              # others 3.0 = half of the 6 other cores: loaded
    ([4.9], "partly loaded"),       # others 2.9
    ([2.99], "quiet"),              # others 0.99, under one core
    ([3.0], "partly loaded"),       # others 1.0
    ([], "load not sampled"),
])
def test_load_condition_at_its_limits(samples, says):
    assert citime.condition({"cores": 2, "machine_cores": 8, "load_samples": samples}) == says


def test_over_budget_on_two_cores_is_flagged(tmp_path):
    """Over 60 min of wall time, or over 110 min of summed test time, is NO; at each limit it is yes."""
    at = _run(tmp_path, 60 * 60, 2, tmp_path / "a.md", samples=[2.0])
    assert _row(at, "| 2 | quiet")[0].endswith("| yes |")
    over = _run(tmp_path, 60 * 60 + 1, 2, tmp_path / "b.md", samples=[2.0])
    assert _row(over, "| 2 | quiet")[0].endswith("| NO |")
    (tmp_path / "j").mkdir()
    base = (CASES / "junit.xml").read_text()
    for name, t in (("at", 110 * 60 - (JUNIT_SUM - 310.0)), ("past", 110 * 60 - (JUNIT_SUM - 310.0) + 0.1)):
        CASES_J = tmp_path / "j" / f"{name}.xml"
        CASES_J.write_text(base.replace('time="310.0"', f'time="{t:.2f}"'))
        m = tmp_path / f"m_{name}"
        m.mkdir()
        shutil.copy(CASES_J, m / "junit.xml")
        (m / "ci_time.json").write_text(json.dumps({"seconds": 600, "cores": 2, "make_test_status": 0,
                                                    "machine_cores": 8, "load_samples": [2.0]}))
        row = _row(citime.write(m, tmp_path / f"{name}.md"), "| 2 | quiet")[0]
        assert row.endswith("| yes |" if name == "at" else "| NO |"), row


def test_run_table_goes_to_build_and_keeps_the_committed_rows(tmp_path, monkeypatch):
    """.ci/run's call writes <measured>/ci-time.md, adds the test time sum to ci_time.json, and leaves the
    committed table alone."""
    committed = tmp_path / "committed.md"
    _run(tmp_path, 1500, 2, committed, samples=[8.0])
    before = committed.read_text()
    m = tmp_path / "measured"
    m.mkdir()
    shutil.copy(CASES / "junit.xml", m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": 300, "cores": 8, "make_test_status": 0}))
    monkeypatch.setattr(citime, "COMMITTED", committed)
    assert citime.main(["--measured", str(m)]) == 0
    text = (m / "ci-time.md").read_text()
    assert "| 2 | loaded" in text and "| 8 | load not sampled | 5 min 0 s |" in text
    assert committed.read_text() == before
    run = json.loads((m / "ci_time.json").read_text())
    assert run["test_seconds"] == round(JUNIT_SUM, 1) and run["load"] == "load not sampled"


def test_a_missing_input_is_refused(tmp_path):
    m = tmp_path / "m"
    m.mkdir()
    (m / "ci_time.json").write_text("{}")
    assert citime.main(["--measured", str(m)]) == 2


def test_row_names_the_commit_the_run_measured(tmp_path):
    """.ci/run records its commit in ci_time.json; the row names it, not whatever HEAD is when the table is written."""
    m = tmp_path / "m"
    m.mkdir()
    shutil.copy(CASES / "junit.xml", m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": 60, "cores": 2, "make_test_status": 0, "commit": "abc1234"}))
    text = citime.write(m, tmp_path / "r.md")
    assert "| exit 0 | abc1234 | yes |" in text


def test_durations_file_holds_every_test_by_its_id(tmp_path):
    m = tmp_path / "m"
    m.mkdir()
    shutil.copy(CASES / "junit.xml", m / "junit.xml")
    (m / "ci_time.json").write_text("{}")
    out = tmp_path / "durations.json"
    assert citime.main(["--measured", str(m), "--durations", str(out)]) == 0
    d = json.loads(out.read_text())
    assert d["tests/test_prescaler.py::test_extracted_block_counts_8_then_9"] == 310.0
    assert d["tests/test_cells.py::test_slice_verifies[psg_fs_div2]"] == 95.2 and len(d) == 4


class _Item:
    def __init__(self, nodeid, group=None):
        self.nodeid, self.group = nodeid, group

    def get_closest_marker(self, name):
        return type("M", (), {"args": (self.group,)}) if self.group and name == "xdist_group" else None


def test_longest_first_in_both_orders_and_groups_together():
    seconds = {"a": 10.0, "b": 300.0, "g1": 100.0, "g2": 150.0, "c": 240.0}
    for order in (["a", "b", "c", "g1", "g2", "new"], ["new", "g2", "g1", "c", "b", "a"]):
        items = [_Item(n, "grp" if n.startswith("g") else None) for n in order]
        got = [i.nodeid for i in longest_first(items, seconds)]
        # the group (250 s in all) between b (300) and c (240), its tests together; an unknown test last
        assert got[0] == "b" and set(got[1:3]) == {"g1", "g2"} and got[3:] == ["c", "a", "new"], got
