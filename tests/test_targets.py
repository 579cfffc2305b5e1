"""The one list of targets (params/targets.yaml, psg/targets.py): rows marked met are met by their
measurement; a met row whose measurement misses is reported; a broken file is refused naming the key."""
import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import CASES, ROOT
from psg import paths, targets
from psg import prescaler

TCASES = CASES / "targets"


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A private build folder for build/... sources and record()."""
    b = tmp_path / "build"
    b.mkdir()
    monkeypatch.setattr(paths, "BUILD", b)
    monkeypatch.setattr(targets, "MEASURED", b / "measured")
    return b


def count(corner, points):
    """Count records as the prescaler bench writes them: (f_ghz, pass)."""
    return [{"corner": corner, "f_ghz": f, "pass": ok, "ivdd_ma_mode_low": 1.0, "ivdd_ma_mode_high": 1.1}
            for f, ok in points]


# ---- the project's file -----------------------------------------------------------------------
def test_project_file_loads_with_every_issue_figure():
    rows = targets.load()
    ids = {r.id for r in rows}
    for must in ("ext_fmax_tt", "ext_fmax_ss", "ext_fmax_ff", "ext_75pct_amplitude", "fs_div2_vs_dfrbp",
                 "input_rate_net_cap", "headroom_saturated", "goal_fmax_tt", "goal_fmax_ss",
                 "goal_power_tt_10ghz", "sch_fmax_tt", "sch_fmax_ss", "openroad_block", "kit_xor_equal_cells",
                 "liberty_fast_corner", "views_equal_regenerated", "ci_time_2core", "dmp16_17", "dmp32_33",
                 "shuttle_package"):
        assert must in ids, f"params/targets.yaml has no row {must}"
    assert any(r.status == "met" for r in rows) and any(r.status == "open" for r in rows)


def test_must_pass_rows_follow_the_parameter_file():
    """The make-test rows state the same frequencies as params/dmp8_9.yaml bench.extracted_must_pass_ghz."""
    must = prescaler.load()[1]["bench"]["extracted_must_pass_ghz"]
    rows = {r.id: r for r in targets.load()}
    for c, f in must.items():
        assert rows[f"ext_must_pass_{c}"].target.value == f
    floor = prescaler.load()[1]["bench"]["extracted_from_ghz"]
    sweeps = [src for r in rows.values() for src in r.measure
              if src.extract == "max_pass_ghz" and "dmp8_9" in src.file]         # the extracted block's sweeps
    assert sweeps and all(src.args.get("from_ghz") == floor for src in sweeps)   # same sweep floor


class _Producers(dict):
    """build/measured/<name>.json -> the test file that writes it with targets.record("<name>", ...); a
    name given as an f-string (a parametrized test, e.g. f"swallow_quick_{corner}_{f:g}") matches as a
    pattern, each {...} field standing for any text without a '/'."""

    def __init__(self):
        super().__init__()
        self.patterns: list[tuple[re.Pattern, str]] = []
        for t in (ROOT / "tests").glob("test_*.py"):
            for f, name in re.findall(r'targets\.record\(\s*(f?)"([^"]+)"', t.read_text()):
                if f:
                    parts = re.split(r"(\{[^}]*\})", name)
                    rx = "".join("[^/]+" if x.startswith("{") else re.escape(x) for x in parts)
                    self.patterns.append((re.compile(f"build/measured/{rx}\\.json$"), t.name))
                else:
                    self[f"build/measured/{name}.json"] = t.name

    def __contains__(self, file) -> bool:
        return dict.__contains__(self, file) or any(rx.match(file) for rx, _ in self.patterns)


def _producers() -> _Producers:
    return _Producers()


def committed_only(row: targets.Row) -> targets.Row:
    """ROW with only its committed sources: a test reads what is committed or what it wrote, never what an
    earlier run left in build/ (issue 19)."""
    return dataclasses.replace(row, measure=[s for s in row.measure if not s.file.startswith("build/")])


def test_rows_marked_met_are_met_by_their_measurement():
    """Every met row with a committed measurement (a snapshot) meets it. A met row read from build/measured/
    is checked where that file is written (targets.record returns the met rows it misses and the writing
    test asserts none); a met row read only from other build/ files is refused (no test here writes them)."""
    producers = _producers()
    rows = [r for r in targets.load() if r.status == "met"]
    assert rows
    for row in rows:
        committed = committed_only(row)
        if committed.measure:
            res = targets.evaluate(committed)
            assert res.met, f"{row.id} is marked met but measures {res.measured_text()} vs {res.target} ({res.source})"
        else:
            assert all(s.file in producers for s in row.measure), \
                f"{row.id}: marked met but no committed file or test writes any of {[s.file for s in row.measure]}"


def test_met_rows_check_reads_no_build_file(build, monkeypatch):
    """Negative case of the rule above: a stale build/cells report that misses the target is not read."""
    rep = build / "cells" / "psg_bias_mirror" / "report.json"
    rep.parent.mkdir(parents=True)
    rep.write_text(json.dumps({"dc_test": {"tt": {"max_error": 0.9}}}))
    row = {r.id: r for r in targets.load()}["bias_mirror_tt"]
    assert not targets.evaluate(row).met                      # the stale file would be read first
    assert targets.evaluate(committed_only(row)).met           # the committed snapshot is


# ---- negative cases: a met row that its measurement misses ------------------------------------
def test_met_row_whose_measurement_misses_is_reported(build):
    f = TCASES / "met_missed.yaml"
    missed = targets.record("case_fmax", {"count": count("tt", [(0.5, True), (1, True), (2, False)])
                                          + count("ss", [(0.5, True), (1, False)])}, file=f)
    assert [r.id for r in missed] == ["case_fmax_missed"]
    assert missed[0].measured == 1 and "2 GHz fails" in missed[0].note
    assert (build / "measured" / "case_fmax.json").exists()
    res = {r.id: r for r in targets.evaluate_all(targets.load(f))}
    assert res["case_fmax_kept"].met and res["case_fmax_kept"].measured == 0.5
    assert not res["case_not_measured"].met and res["case_not_measured"].measured is None
    text = targets.table(list(res.values()))
    assert "case_fmax_missed (MARKED MET)" in text and "case_not_measured" in text
    assert "case_fmax_kept" not in text and "no measurement yet" in text


def test_met_row_without_its_measurement_file_is_not_met(build):
    res = {r.id: r for r in targets.evaluate_all(targets.load(TCASES / "met_missed.yaml"))}
    assert not res["case_fmax_kept"].met and "not written" in res["case_fmax_kept"].source
    assert [r.id for r in targets.failing_met(list(res.values()))] == ["case_fmax_missed", "case_fmax_kept"]


def test_cli_check_fails_on_missed_met_row_and_writes_json(tmp_path):
    b = tmp_path / "build"
    (b / "measured").mkdir(parents=True)
    (b / "measured" / "case_fmax.json").write_text(json.dumps(
        {"count": count("tt", [(0.5, True), (1, False)]) + count("ss", [(0.5, True)])}))
    out = tmp_path / "t.json"
    env = dict(os.environ, PSG_BUILD=str(b), PSG_MEASURED=str(b / "measured"))
    args = [sys.executable, "-m", "psg.targets", "--file", str(TCASES / "met_missed.yaml"), "--json", str(out)]
    p = subprocess.run(args + ["--check"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "case_fmax_missed" in p.stdout and "0.5 GHz (1 GHz fails)" in p.stdout
    assert "row 'case_fmax_missed' is marked met" in p.stderr
    data = json.loads(out.read_text())
    assert [r["id"] for r in data["not_met"]] == ["case_fmax_missed", "case_not_measured"]
    assert data["met"] == ["case_fmax_kept"]
    # without --check the table is printed and the exit status is 0 (CI keeps make test's status)
    p = subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0 and "Targets not met: 2 of 3" in p.stdout


def test_where_condition_keeps_a_measurement_off_other_conditions(build):
    """The CI time row counts only a 2-core run."""
    row = next(r for r in targets.load() if r.id == "ci_time_2core")
    (build / "measured").mkdir()
    (build / "measured" / "ci_time.json").write_text(json.dumps({"seconds": 500, "cores": 8}))
    res = targets.evaluate(row)
    assert not res.met and "cores=8" in res.note
    (build / "measured" / "ci_time.json").write_text(json.dumps({"seconds": 500, "cores": 2}))
    assert targets.evaluate(row).met
    (build / "measured" / "ci_time.json").write_text(json.dumps({"seconds": 3700, "cores": 2}))
    assert not targets.evaluate(row).met


# ---- negative cases: broken files -------------------------------------------------------------
BROKEN = [
    ("broken_op.yaml", "'targets[0] (bad_op).target.op' must be one of"),
    ("broken_value.yaml", "'targets[1] (bad_value).target.value' must be a number"),
    ("broken_status.yaml", "'targets[0] (bad_status).status' must be one of"),
    ("broken_met_unmeasured.yaml", "'targets[0] (met_without_measure).status' is met but"),
    ("broken_source_key.yaml", "unknown key 'targets[0] (bad_source).measure[0].kee'"),
    ("broken_missing_target.yaml", "missing key 'targets[0] (no_target).target'"),
    ("broken_duplicate_id.yaml", "'targets[1].id' 'twice' is used twice"),
    ("broken_yaml.yaml", "not valid YAML"),
]


@pytest.mark.parametrize("name,says", BROKEN, ids=[b[0] for b in BROKEN])
def test_broken_file_names_file_and_key(name, says):
    with pytest.raises(targets.TargetsError) as exc:
        targets.load(TCASES / name)
    msg = str(exc.value)
    assert msg.startswith(f"tests/cases/targets/{name}: ") and says in msg, msg
    assert "\n" not in msg


def test_cli_broken_file_one_line_exit_2(tmp_path):
    p = subprocess.run([sys.executable, "-m", "psg.targets", "--file", str(TCASES / "broken_value.yaml"),
                        "--json", str(tmp_path / "t.json")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 2
    assert p.stderr.strip().count("\n") == 0 and "broken_value.yaml" in p.stderr and "target.value" in p.stderr
    assert p.stdout == "" and not (tmp_path / "t.json").exists()


# ---- nothing is skipped: a missing tool fails with its name ------------------------------------
def test_missing_tool_fails_with_its_name(monkeypatch):
    from conftest import require_tools
    with pytest.raises(pytest.fail.Exception) as exc:
        require_tools("ngspice", "psg-no-such-tool")
    assert "psg-no-such-tool" in str(exc.value) and "ngspice" not in str(exc.value)
    monkeypatch.setattr(paths, "SPICEINIT", Path("/nonexistent/.spiceinit"))
    with pytest.raises(pytest.fail.Exception) as exc:
        require_tools(spiceinit=True)
    assert "/nonexistent/.spiceinit" in str(exc.value)


def test_no_test_is_skipped_or_expected_to_fail():
    pattern = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")
    found = [f"{t.name}:{i}" for t in (ROOT / "tests").rglob("*.py")
             for i, line in enumerate(t.read_text().splitlines(), 1) if pattern.search(line)]
    assert found == [], found


def test_largest_net_capacitance_is_read_from_the_block_report(tmp_path, monkeypatch):
    """Row input_rate_net_cap reads the largest total of make prescaler's parasitics table, from the
    committed reports/benchmark.json (stamped fresh here; psg/provenance.py), in both orders; a net
    without a total (a budgeted net the extraction does not have) is no measurement, not skipped."""
    from psg import paths, provenance
    row = next(r for r in targets.load() if r.id == "input_rate_net_cap")
    made = provenance.stamp(("psg.prescaler",), "python -m psg.prescaler")
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    (tmp_path / "reports").mkdir()
    for nets, met, top, note in (
            ([{"net": "CLK", "total_ff": 12.5}, {"net": "SL_L", "total_ff": 19.0}, {"net": "X", "total_ff": None}],
             False, None, "record X has no number 'total_ff'"),
            ([{"net": "SL_L", "total_ff": 19.0}, {"net": "CLK", "total_ff": 12.5}], True, 19.0, "SL_L"),
            ([{"net": "CLK", "total_ff": 20.5}, {"net": "SL_L", "total_ff": 19.0}], False, 20.5, "CLK"),
            ([{"net": "SL_L", "total_ff": 19.0}, {"net": "CLK", "total_ff": 20.5}], False, 20.5, "CLK")):
        (tmp_path / "reports" / "benchmark.json").write_text(json.dumps({"made_by": made, "parasitics": {"nets": nets}}))
        res = targets.evaluate(row)
        assert res.met == met and res.measured == top and res.note.startswith(note), res