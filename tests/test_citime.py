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


def samples(busy: dict[int, float]) -> str:
    """/proc/stat's cpuN lines at two samples, core k busy for busy[k] of 1000 ticks in between."""
    first = "".join(f"cpu{k} 100 0 0 100 0 0 0 0 0 0\n" for k in busy)
    last = "".join(f"cpu{k} {100 + round(600 * b)} 0 {round(400 * b)} {100 + round(900 * (1 - b))} "
                   f"{round(100 * (1 - b))} 0 0 0 0 0\n" for k, b in busy.items())
    return f"sample 1\n{first}sample 61\n{last}"


def _run(tmp_path, seconds, cores, report, busy=None, junit="junit.xml"):
    m = tmp_path / f"m{cores}_{seconds}_{sorted((busy or {}).items())}"
    m.mkdir()
    shutil.copy(CASES / junit, m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": seconds, "cores": cores, "make_test_status": 2,
                                                "run_cpus": ",".join(map(str, range(cores)))}))
    if busy is not None:
        (m / "cpu_samples.txt").write_text(samples(busy))
    return citime.write(m, report)


def _row(text, start):
    return [ln for ln in text.splitlines() if ln.startswith(start)]


def _machine(others: float, cores: int = 2, n: int = 8) -> dict[int, float]:
    return {k: (1.0 if k < cores else others) for k in range(n)}


def test_rows_per_core_count_and_load_slowest_first(tmp_path):
    rep = tmp_path / "ci-time.md"
    _run(tmp_path, 1500, 2, rep, busy=_machine(0.9))
    _run(tmp_path, 1400, 2, rep, busy=_machine(0.02))
    text = _run(tmp_path, 480, 8, rep, busy=_machine(0.0, 8))
    assert _row(text, "| 2 | loaded: the other 6 of 8 cores 90 % busy | 25 min 0 s | 7 min 25 s | "
                      "3 passed, 1 failed, 0 skipped | exit 2 |"), text
    assert _row(text, "| 2 | quiet: the other 6 of 8 cores 2 % busy | 23 min 20 s")
    assert len(_row(text, "| 2 |")) == 2                              # both 2-core runs kept, one row each
    assert _row(text, "| 8 | load not sampled")                       # no core outside the run
    lines = [ln for ln in text.splitlines() if ln.startswith("| `")]
    assert "test_extracted_block_counts_8_then_9" in lines[0] and "310" in lines[0]


@pytest.mark.parametrize("others,says", [
    (0.5, "loaded"), (0.499, "partly loaded"), (0.1, "partly loaded"), (0.099, "quiet"),
])
def test_load_condition_at_its_limits(others, says):
    busy = citime.busy_shares(samples(_machine(others)))
    assert citime.condition({"run_cpus": "0,1", "core_busy": busy}) == says


def test_load_is_the_cores_outside_the_affinity():
    """The run's own cores do not count, whichever they are; one busy core among idle ones is its share."""
    busy = citime.busy_shares(samples({0: 0.0, 1: 0.0, 2: 1.0, 3: 1.0, 4: 0.6, 5: 0.0}))
    assert citime.others_busy({"run_cpus": "2-3", "core_busy": busy}) == pytest.approx(0.15)
    assert citime.others_busy({"run_cpus": "0,1", "core_busy": busy}) == pytest.approx(0.65)
    assert citime.condition({"run_cpus": "2,3", "core_busy": busy}) == "partly loaded"
    assert citime.condition({"run_cpus": "0-5", "core_busy": busy}) == "load not sampled"
    assert citime.busy_shares("sample 1\ncpu0 1 0 0 1 0 0 0 0 0 0\n") == {}          # one sample: no share
    assert citime.condition({"run_cpus": "", "core_busy": busy}) == "load not sampled"


def test_over_budget_on_two_cores_is_flagged(tmp_path):
    """Over 60 min of wall time, or over 110 min of summed test time, is NO; at each limit it is yes."""
    at = _run(tmp_path, 60 * 60, 2, tmp_path / "a.md", busy=_machine(0.0))
    assert _row(at, "| 2 | quiet")[0].endswith("| yes |")
    over = _run(tmp_path, 60 * 60 + 1, 2, tmp_path / "b.md", busy=_machine(0.0))
    assert _row(over, "| 2 | quiet")[0].endswith("| NO |")
    base = (CASES / "junit.xml").read_text()
    for name, t in (("at", 110 * 60 - (JUNIT_SUM - 310.0)), ("past", 110 * 60 - (JUNIT_SUM - 310.0) + 0.1)):
        m = tmp_path / f"m_{name}"
        m.mkdir()
        (m / "junit.xml").write_text(base.replace('time="310.0"', f'time="{t:.2f}"'))
        (m / "ci_time.json").write_text(json.dumps({"seconds": 600, "cores": 2, "make_test_status": 0,
                                                    "run_cpus": "0,1"}))
        (m / "cpu_samples.txt").write_text(samples(_machine(0.0)))
        row = _row(citime.write(m, tmp_path / f"{name}.md"), "| 2 | quiet")[0]
        assert row.endswith("| yes |" if name == "at" else "| NO |"), row


def test_run_table_goes_to_build_and_keeps_the_committed_rows(tmp_path, monkeypatch):
    """.ci/run's call writes <measured>/ci-time.md, adds the test time sum and the cores' busy shares to
    ci_time.json, and leaves the committed table alone."""
    committed = tmp_path / "committed.md"
    _run(tmp_path, 1500, 2, committed, busy=_machine(0.9))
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
    assert run["test_seconds"] == round(JUNIT_SUM, 3) and run["load"] == "load not sampled"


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


def test_the_row_says_what_made_the_load(tmp_path):
    m = tmp_path / "m"
    m.mkdir()
    shutil.copy(CASES / "junit.xml", m / "junit.xml")
    (m / "ci_time.json").write_text(json.dumps({"seconds": 60, "cores": 2, "make_test_status": 0, "run_cpus": "0,1"}))
    (m / "cpu_samples.txt").write_text(samples(_machine(0.9)))
    text = citime.write(m, tmp_path / "r.md", load_note="six ngspice runs on cores 2-7")
    assert _row(text, "| 2 | loaded: the other 6 of 8 cores 90 % busy (six ngspice runs on cores 2-7) |")


def test_rows_with_notes_are_carried_over(tmp_path):
    """A row whose load was not sampled but has a note, and a loaded one with a note, both survive the
    next run's table."""
    rep = tmp_path / "t.md"
    for cores, busy, note in ((8, None, "all 8 cores, CI=true"), (2, _machine(0.9), "ngspice on cores 2-7")):
        m = tmp_path / f"m{cores}"
        m.mkdir()
        shutil.copy(CASES / "junit.xml", m / "junit.xml")
        (m / "ci_time.json").write_text(json.dumps({"seconds": 60, "cores": cores, "make_test_status": 0,
                                                    "run_cpus": ",".join(map(str, range(cores)))}))
        if busy:
            (m / "cpu_samples.txt").write_text(samples(busy))
        citime.write(m, rep, load_note=note)
    text = _run(tmp_path, 100, 2, rep, busy=_machine(0.0))
    assert _row(text, "| 8 | load not sampled (all 8 cores, CI=true) |")
    assert _row(text, "| 2 | loaded: the other 6 of 8 cores 90 % busy (ngspice on cores 2-7) |")
    assert _row(text, "| 2 | quiet")
