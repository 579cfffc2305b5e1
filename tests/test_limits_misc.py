"""Budgets and verdicts at their limits, fed with numbers (no tool runs): the input-rate capacitance budget
(psg/verify/parasitics.py), the operators of params/targets.yaml (psg/targets.py), the block's slack
(psg/block.py judge_slack, params/block.yaml slack_min_ns), the CI time budget's sum of test times
(psg/citime.py); and every worst value these modules judge, report or write, on unequal inputs in both orders.

A case exactly at its limit must pass and one least step past it must fail (the least step: the one the figure
is written with). A case the product judges wrong is not dropped: its test records the verdict with
psg.targets.record("limits_<name>", {"caught": ...}) and still asserts that the check gave one."""
import dataclasses
import functools
import json
from types import SimpleNamespace

import pytest

from psg import block, citime, paths, prescaler, spice, swallow_report, targets
from psg.circuits import fs_div2, headroom, load_leaves
from psg.circuits.sim import corners as load_corners
from psg.verify import parasitics
from psg.views import datasheet

from conftest import CASES


@pytest.fixture
def measured(tmp_path, monkeypatch):
    """A private build/measured/ for the measurements a row reads in these cases (not the run's records)."""
    m = tmp_path / "build" / "measured"
    m.mkdir(parents=True)
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    monkeypatch.setattr(targets, "MEASURED", m)
    return m


# ---- the input-rate capacitance budget (psg/verify/parasitics.py judge) ------------------------------------
@functools.cache
def _input_rate() -> tuple[float, dict[str, float]]:
    """The general budget (params/dmp8_9.yaml layout.input_rate.budget_ff) and the swallow nets' own
    budgets (params/dmp8_9_cml.yaml swallow_nets, swallow_budget_ff)."""
    general = prescaler.load()[2]["input_rate"]["budget_ff"]
    own = prescaler.load(paths.PARAMS / "dmp8_9_cml.yaml")[2]["input_rate"]["net_budgets"]
    assert own and len(set(own.values())) == 1 and min(own.values()) < general, own
    return general, own


GENERAL_NETS = ["CLK", "CLKB"]          # input-rate nets judged against the general budget


def _ff(x: float) -> str:
    return f"{x:.2f}"                   # the report's figures: fF with two decimals


def _judge(parts: dict[str, tuple[str, ...]]) -> dict:
    """The verdict on nets whose capacitance is PARTS {net: (wire, coupling, junction)} in fF as written
    (None: no such part): wire and coupling as Magic's C cards through parasitics.wire_caps (coupling to a
    neighbour net that is not judged), the junction as ngspice prints it. Every budgeted swallow net is among
    the judged nets."""
    general, own = _input_rate()
    lines = [".subckt blk " + " ".join(parts)]
    dc = {}
    for k, (net, (w, c, j)) in enumerate(parts.items()):
        if w is not None:
            lines.append(f"Cw{k} {net} VSS {w}f")
        if c is not None:
            lines.append(f"Cc{k} {net} {net}_nb {c}f")
        if j is not None:
            dc[net] = {"junction": float(f"{j}e-15"), "gate": 0.0}
    lines.append(".ends blk")
    wc = parasitics.wire_caps("\n".join(lines) + "\n", "blk")
    return parasitics.judge(wc, dc, sorted(parts), general, own)


def _within() -> dict[str, tuple]:
    """Every judged net one least step inside its budget (a single C card)."""
    g, own = _input_rate()
    return {**{n: (_ff(g - 0.01), None, None) for n in GENERAL_NETS},
            **{n: (_ff(b - 0.01), None, None) for n, b in own.items()}}


# (case id, kind, parts as written in fF): each sums to the budget of its kind, two decimals
def _at_budget_cases():
    g, own = _input_rate()
    s = min(own.values())
    return [("general_one_card", "general", (_ff(g), None, None)),
            ("general_three_parts", "general", (_ff(g - 7.7), "4.50", "3.20")),
            ("swallow_one_card", "swallow", (_ff(s), None, None)),
            ("swallow_three_parts", "swallow", (_ff(s - 5.9), "3.40", "2.50"))]


def _net_of(kind: str) -> str:
    return GENERAL_NETS[0] if kind == "general" else sorted(_input_rate()[1])[0]


def test_net_exactly_at_its_budget_passes():
    """A net whose total is its budget to the report's last digit (20.00 fF against 20; a swallow net 15.00
    against 15), as one C card or as wire + coupling + junction, passes: the budget judges the figure as the
    report writes it (the float sum of a 20f card is 20.000000000000004 fF). Recorded: limits_parasitics_at_budget."""
    general, own = _input_rate()
    cases = {}
    for cid, kind, parts in _at_budget_cases():
        net = _net_of(kind)
        res = _judge({**_within(), net: parts})
        row = next(r for r in res["nets"] if r["net"] == net)
        budget = general if kind == "general" else own[net]
        # the case is at the limit as the report writes it, and the check gave a verdict on it
        assert row["total_ff"] == budget and row["budget_ff"] == budget, row
        assert isinstance(row["within_budget"], bool) and isinstance(res["pass"], bool) and res["problems"] == []
        others = [r["net"] for r in res["nets"] if not r["within_budget"] and r["net"] != net]
        assert others == [], others
        cases[cid] = {"net": net, "parts_ff": parts, "total_ff": row["total_ff"], "budget_ff": budget,
                      "within_budget": row["within_budget"], "pass": res["pass"]}
    caught = all(c["within_budget"] and c["pass"] for c in cases.values())
    missed = targets.record("limits_parasitics_at_budget", {
        "caught": caught, "what": "every net exactly at its budget (two decimals, as the report writes it) passes",
        "cases": cases})
    assert missed == []
    assert caught, cases


OVER = {"general_one_card": ("general", lambda g: (_ff(g + 0.01), None, None)),
        "general_three_parts": ("general", lambda g: (_ff(g - 7.7), "4.50", "3.21")),
        "swallow_one_card": ("swallow", lambda s: (_ff(s + 0.01), None, None)),
        "swallow_three_parts": ("swallow", lambda s: (_ff(s - 5.9), "3.40", "2.51"))}


@pytest.mark.parametrize("cid", list(OVER))
def test_net_one_step_over_its_budget_fails(cid):
    """20.01 fF against the general 20 fF, 15.01 fF on a swallow net against its 15 fF: over, the block fails."""
    kind, parts = OVER[cid]
    general, own = _input_rate()
    net = _net_of(kind)
    budget = general if kind == "general" else own[net]
    res = _judge({**_within(), net: parts(budget)})
    row = next(r for r in res["nets"] if r["net"] == net)
    assert row["total_ff"] == round(budget + 0.01, 2) and row["budget_ff"] == budget, row
    assert not row["within_budget"] and not res["pass"], res
    assert [r["net"] for r in res["nets"] if not r["within_budget"]] == [net]


def _one_over_cases():
    g, own = _input_rate()
    return [(n, "general") for n in GENERAL_NETS] + [(n, "swallow") for n in sorted(own)]


@pytest.mark.parametrize("net,kind", _one_over_cases(), ids=[f"{k}-{n}" for n, k in _one_over_cases()])
def test_single_net_over_among_nets_within_budget_fails_alone(net, kind):
    """One net one least step over its own budget, every other net one step inside its own (the general nets
    at 19.99 fF are over the swallow budget: judged against their own, they pass): the block fails and the
    table names that net alone."""
    general, own = _input_rate()
    budget = general if kind == "general" else own[net]
    base = _within()
    assert _judge(base)["pass"]                                         # every net inside: passes
    res = _judge({**base, net: (_ff(budget + 0.01), None, None)})
    assert not res["pass"] and res["problems"] == [], res
    assert [r["net"] for r in res["nets"] if not r["within_budget"]] == [net]
    assert parasitics.report_md(dict(res, input_slices=["SL"]), "blk", "tt").count(" OVER |") == 1


# ---- the targets' operators (psg/targets.py OPS) ---------------------------------------------------------
# a project row per operator, and the least step its figure is written with
OP_ROWS = {
    "headroom_saturated": 0.001,        # >= 0.05 V: margins written with three decimals (reports/headroom.md)
    "input_rate_net_cap": 0.01,         # <= 20 fF: totals written with two decimals (reports/parasitics.md)
    "ci_test_time_sum_2core": 0.1,      # <= 6600 s: test_seconds written with one decimal (ci_time.json)
    "block_drc": 1,                     # == 0 errors: a count
    "ext_count_tt": None,               # == true
}


def _row_on(row: targets.Row, value, m) -> targets.Result:
    """ROW's verdict on VALUE, read as its measurement from build/measured/limits_op_case.json."""
    (m / "limits_op_case.json").write_text(json.dumps({"v": value}))
    case = dataclasses.replace(row, measure=(targets.Source("build/measured/limits_op_case.json", ("v",)),))
    return targets.evaluate(case)


def test_every_operator_a_row_may_use_has_its_cases():
    """The operators the loader accepts are the three below; each has a project row in OP_ROWS; < and >
    are refused (a row with them would be judged by no case here)."""
    rows = {r.id: r for r in targets.load()}
    assert set(targets.OPS) == {">=", "<=", "=="}
    assert {rows[i].target.op for i in OP_ROWS} == set(targets.OPS)
    assert {type(rows[i].target.value) is bool for i in OP_ROWS if rows[i].target.op == "=="} == {True, False}


@pytest.mark.parametrize("op", ["<", ">", "=<", "!="])
def test_operator_not_stated_is_refused(tmp_path, op):
    f = tmp_path / "t.yaml"
    f.write_text(f'targets:\n  - {{id: x, figure: f, target: {{op: "{op}", value: 1, unit: s}}, how: h, origin: o, '
                 f'status: open, measure: []}}\n')
    with pytest.raises(targets.TargetsError) as exc:
        targets.load(f)
    assert "target.op' must be one of" in str(exc.value)


@pytest.mark.parametrize("rid", list(OP_ROWS))
def test_operator_at_the_target_and_one_step_past_each_side(rid, measured):
    """At the target: met. One least step past on each side the operator judges: not met; one step on the
    side it does not judge: met."""
    row = next(r for r in targets.load() if r.id == rid)
    op, v, step = row.target.op, row.target.value, OP_ROWS[rid]
    if isinstance(v, bool):
        cases = {True: True, False: False}
    else:
        below, above = round(v - step, 6), round(v + step, 6)
        cases = {v: True, below: op in ("<=",), above: op in (">=",)}
    for value, met in cases.items():
        res = _row_on(row, value, measured)
        assert res.measured == value and res.met is met, (rid, op, v, value, res)


# ---- the block's slack (psg/block.py judge_slack, params/block.yaml slack_min_ns) ----------------------------
STEP_NS = 0.001                         # parse_sta writes slack in ns with three decimals
# the limits of params/block.yaml (0 ns both), and a nonzero pair fed to the same function so that "at the
# limit" is not only a slack of 0
LIMITS = {"params": None, "nonzero": {"setup": 0.25, "hold": 0.02}}


def _limits(which: str) -> dict:
    return block.load()["slack_min_ns"] if LIMITS[which] is None else dict(LIMITS[which])


def _at(lim: dict) -> dict:
    return {c: {"setup_ns": lim["setup"], "hold_ns": lim["hold"]} for c in block.CORNERS}


@pytest.mark.parametrize("which", list(LIMITS))
def test_slack_exactly_at_the_limit_passes(which):
    lim = _limits(which)
    res = block.judge_slack(_at(lim), lim)
    assert res["pass"] and res["problems"] == [], res


def test_slack_zero_against_a_limit_of_zero():
    """params/block.yaml states 0 ns for both: a slack of exactly 0 (as STA prints it, and as -0 after
    rounding) passes, 0.001 ns under fails."""
    lim = block.load()["slack_min_ns"]
    assert lim == {"setup": 0.0, "hold": 0.0}
    for text, ok in (("0", True), ("0.0", True), ("-0", True), ("-1e-12", False), ("1e-12", True)):
        got = block.parse_sta(f"PSG setup {text}\nPSG hold {text}\n", "sta.log")
        res = block.judge_slack({c: got for c in block.CORNERS}, lim)
        assert res["pass"] is ok, (text, got, res)
        if not ok:
            assert len(res["problems"]) == 6 and all("-0.001 ns < 0 ns" in p for p in res["problems"]), res


@pytest.mark.parametrize("which", list(LIMITS))
@pytest.mark.parametrize("what", ["setup", "hold"])
@pytest.mark.parametrize("corner", list(block.CORNERS))
def test_one_corner_one_step_under_fails_alone(which, what, corner):
    """One corner's setup (or hold) slack one least step under its limit, every other figure exactly at its
    limit: fails, with one problem naming that corner and that slack."""
    lim = _limits(which)
    sl = _at(lim)
    sl[corner][f"{what}_ns"] = round(lim[what] - STEP_NS, 3)
    res = block.judge_slack(sl, lim)
    assert not res["pass"], res
    assert res["problems"] == [f"{corner}: {what} slack {lim[what] - STEP_NS:g} ns < {lim[what]:g} ns"], res


# the block's design rules per corner (psg/block.py judge_limits, params/block.yaml constraints max_*): the limit is
# no violating pin, so 0 violations is at it and 1 (the least step of a count) is past it
def _no_violations() -> dict:
    return {c: {k: 0 for k in block.LIMIT_KINDS} for c in block.CORNERS}


def test_no_limit_violation_at_any_corner_passes():
    res = block.judge_limits(_no_violations())
    assert res["pass"] and res["problems"] == [], res


@pytest.mark.parametrize("kind", block.LIMIT_KINDS)
@pytest.mark.parametrize("corner", list(block.CORNERS))
def test_one_violation_at_one_corner_fails_alone(kind, corner):
    """One pin over one limit at one corner, every other count 0: fails, with one problem naming that corner and
    that limit."""
    v = _no_violations()
    v[corner][kind] = 1
    res = block.judge_limits(v)
    assert not res["pass"] and res["problems"] == [f"{corner}: 1 {kind} violation"], res


@pytest.mark.parametrize("kind", block.LIMIT_KINDS)
def test_a_missing_violation_count_fails(kind):
    for bad in (None, "0", -1, True, 0.0):
        v = _no_violations()
        v["slow"][kind] = bad
        if bad is None:
            del v["slow"][kind]
        res = block.judge_limits(v)
        assert res["problems"] == [f"slow: no {kind} violation count"], (bad, res)
    v = _no_violations()
    del v["fast"]
    assert block.judge_limits(v)["problems"] == ["fast: no STA result"]


# ---- the CI time budget: the sum of the tests' own times (psg/citime.py) --------------------------------------
JUNIT = CASES / "citime" / "junit.xml"
SUM_BUDGET_S = citime.TEST_SUM_BUDGET_MIN * 60
JUNIT_STEP_S = 0.001                    # pytest writes each test's time with three decimals


def _ci_run(tmp_path, name: str, times: list[float]) -> tuple[str, dict]:
    """The 2-core table row and ci_time.json of a quiet 600 s run whose junit file holds TIMES (s)."""
    m = tmp_path / name
    m.mkdir()
    cases = "".join(f'<testcase classname="tests.test_x" name="test_{k}" time="{t:.3f}" />\n'
                    for k, t in enumerate(times))
    (m / "junit.xml").write_text('<?xml version="1.0" encoding="utf-8"?>\n<testsuites name="pytest tests">'
                                 f'<testsuite name="pytest" errors="0" failures="0" skipped="0" tests="{len(times)}">\n'
                                 f"{cases}</testsuite></testsuites>\n")
    (m / "ci_time.json").write_text(json.dumps({"seconds": 600, "cores": 2, "make_test_status": 0,
                                                "run_cpus": "0,1"}))
    row = next(ln for ln in citime.write(m, tmp_path / f"{name}.md").splitlines() if ln.startswith("| 2 |"))
    return row, json.loads((m / "ci_time.json").read_text())


def _junit_times() -> list[float]:
    return [t for _, t in citime.cases(JUNIT)]


def test_test_time_sum_one_junit_step_past_the_budget(tmp_path, measured, monkeypatch):
    """tests/test_citime.py steps the sum 0.1 s past 110 min; pytest writes times to 1 ms. The table: the
    sum at 6600.000 s is within, 6600.001 s is NO; the targets row ci_test_time_sum_2core reads the sum from
    ci_time.json, written at the same 1 ms step, and agrees (recorded: limits_ci_test_sum_row)."""
    rest = _junit_times()[:1] + _junit_times()[2:]                 # the case file's other three tests
    row = next(r for r in targets.load() if r.id == "ci_test_time_sum_2core")
    assert row.target.value == SUM_BUDGET_S
    seen = {}
    for name, over in (("at", 0.0), ("one_junit_step", JUNIT_STEP_S), ("one_row_step", 0.1)):
        t = round(SUM_BUDGET_S + over - sum(rest), 3)
        line, run = _ci_run(tmp_path, name, rest + [t])
        assert run["test_seconds"] == round(SUM_BUDGET_S + over, 3)
        assert line.endswith("| yes |" if over == 0 else "| NO |"), (name, line)
        (measured / "ci_time.json").write_text(json.dumps(run))
        res = targets.evaluate(row)
        seen[name] = {"sum_s": round(citime.test_seconds(tmp_path / name / "junit.xml"), 3),
                      "written_s": run["test_seconds"], "table_within": line.endswith("| yes |"), "row_met": res.met}
    assert seen["at"]["row_met"] and not seen["one_row_step"]["row_met"], seen
    assert not seen["one_junit_step"]["row_met"], seen
    monkeypatch.undo()                  # the record goes to the run's build/measured/, not the cases' folder
    missed = targets.record("limits_ci_test_sum_row", {
        "caught": not seen["one_junit_step"]["row_met"],
        "what": "row ci_test_time_sum_2core not met by a test-time sum one junit step (1 ms) over 110 min",
        "cases": seen})
    assert missed == []


def test_test_time_sum_exactly_at_the_budget_over_many_tests(tmp_path):
    """2000 tests of 3.300 s each are 6600.000 s, exactly 110 min: within (summed as floats they come to
    6600.000000000231 s; the table judges the sum at junit's 1 ms step). 600 tests of 11.000 s (an exact float
    sum) are within, and 2000 of 3.300 s with one test 1 ms longer are NO. Recorded: limits_ci_test_sum_at_budget."""
    seen = {}
    for name, times in (("exact_floats", [11.0] * 600), ("many_tests", [3.3] * 2000),
                        ("many_tests_one_step_past", [3.3] * 1999 + [3.3 + JUNIT_STEP_S])):
        line, run = _ci_run(tmp_path, name, times)
        assert round(sum(times), 3) == round(SUM_BUDGET_S + (JUNIT_STEP_S if "past" in name else 0), 3)
        assert line.endswith("| yes |") or line.endswith("| NO |"), line
        seen[name] = {"tests": len(times), "sum_s": citime.test_seconds(tmp_path / name / "junit.xml"),
                      "within": line.endswith("| yes |")}
    assert seen["exact_floats"]["within"] and not seen["many_tests_one_step_past"]["within"], seen
    missed = targets.record("limits_ci_test_sum_at_budget", {
        "caught": seen["many_tests"]["within"],
        "what": "a test-time sum of exactly 110 min over 2000 tests is within the budget", "cases": seen})
    assert missed == []
    assert seen["many_tests"]["within"], seen


# ---- worst values in both orders -------------------------------------------------------------------------------
def _both(xs: list) -> list[list]:
    return [list(xs), list(reversed(xs))]


def _count(f, low, high, ok=True):
    return {"corner": "tt", "f_ghz": f, "pass": ok, "ivdd_ma_mode_low": low, "ivdd_ma_mode_high": high}


@pytest.mark.parametrize("low,high", [(2.5, 3.1), (3.1, 2.5)], ids=["high_mode_larger", "low_mode_larger"])
def test_supply_at_a_frequency_is_the_larger_mode(low, high, measured):
    """ex_at_freq (rows goal_supply_tt_10ghz, goal_power_tt_10ghz): the larger of the two modes' currents, whichever it is."""
    src = targets.Source("build/measured/limits_at_freq.json", ("count",), "at_freq",
                         {"f_ghz": 10, "filter": {"corner": "tt"}, "vdd": 1.2})
    for recs in _both([_count(5, 1.0, 1.0), _count(10, low, high)]):
        (measured / "limits_at_freq.json").write_text(json.dumps({"count": recs}))
        assert targets.read(src)[0] == 3.1
        p = dataclasses.replace(src, args=dict(src.args, figure="power_mw"))
        assert targets.read(p)[0] == pytest.approx(3.1 * 1.2)


def test_headroom_worst_margin_of_the_targets_in_both_orders(measured):
    """ex_headroom_worst (row headroom_saturated): the least margin over conducting devices of the roles."""
    devs = [{"device": "A", "role": "pair", "conducts": True, "margin": 0.12},
            {"device": "B", "role": "tail", "conducts": True, "margin": 0.07},
            {"device": "C", "role": "pair", "conducts": False, "margin": -0.3},    # off: not judged
            {"device": "D", "role": "load", "conducts": True, "margin": -0.2}]     # a role not asked for
    src = targets.Source("build/measured/limits_headroom.json", (), "headroom_worst_margin",
                         {"roles": ["pair", "tail"]})
    for ds in _both(devs):
        for rs in _both([{"leaf": "x", "corner": "tt", "devices": ds},
                         {"leaf": "y", "corner": "ss", "devices": [dict(ds[0], margin=0.09)]}]):
            (measured / "limits_headroom.json").write_text(json.dumps({"results": rs}))
            assert targets.read(src) == (0.07, "x tt B")


def _series(design, cond, corner, amp, points, low=1.0, high=1.2, holds=(30.0, 40.0)):
    return [{"design": design, "condition": cond, "corner": corner, "amp_v": amp, "f_ghz": f, "pass": ok,
             "ivdd_ma_mode_low": low, "ivdd_ma_mode_high": high, "power_mw": 1.0, "hold_start_ps": list(holds),
             "hold_start_margin_ps": 5.0, "release_margin_ps": 6.0} for f, ok in points]


@pytest.mark.parametrize("weak", [0.3, 0.4], ids=["weaker_at_0.3V", "weaker_at_0.4V"])
def test_swallow_fmax_is_the_lowest_over_the_amplitudes_in_both_orders(weak):
    """summarise: sq_standard_fmax_ghz (rows sch_wired_fmax_*, marked met) is the lower fmax of the two
    amplitudes, whichever amplitude it is (the table is sorted by amplitude, so each order is one case) and in
    either order of the series and their points; a series with no passing point counts 0. The supply at fmax
    is the larger mode's, the hold start the latest."""
    bench = SimpleNamespace(grid_ghz=[3, 4, 5, 6], must_pass_ghz={"tt": 4})
    made = {"commit": "x", "command": "c", "sources": {}}
    strong = 0.4 if weak == 0.3 else 0.3
    a = _series("sq", "standard", "tt", weak, [(3, True), (4, True), (5, False)], low=1.4, high=1.1)
    b = _series("sq", "standard", "tt", strong, [(3, True), (4, True), (5, True), (6, False)], low=1.0, high=1.3,
                holds=(45.0, 20.0))
    other = _series("sq", "legacy", "tt", 0.3, [(3, False)]) + _series("dmp8_9", "standard", "tt", 0.3, [(3, True)])
    c = _series("sq", "standard", "ss", weak, [(3, False)]) + _series("sq", "standard", "ss", strong, [(3, True)])
    for first, second in ((a, b), (b, a)):
        for pts in (lambda s: s, lambda s: list(reversed(s))):
            snap = swallow_report.summarise(pts(first) + other + pts(second) + c, None, bench, made)
            assert snap["sq_standard_fmax_ghz"] == {"tt": 4, "ss": 0.0}, snap["sq_standard_fmax_ghz"]
            by_amp = {r["amp_v"]: r for r in snap["series"] if (r["design"], r["condition"], r["corner"])
                      == ("sq", "standard", "tt")}
            assert [by_amp[weak]["fmax_ghz"], by_amp[strong]["fmax_ghz"]] == [4, 5]
            assert by_amp[weak]["supply_ma"] == 1.4 and by_amp[strong]["supply_ma"] == 1.3
            assert by_amp[strong]["hold_start_ps"] == 45.0 and by_amp[weak]["hold_start_ps"] == 40.0


def _state(leaf, corner, name, swing, tails, devices, reached=True):
    return {"leaf": leaf, "corner": corner, "state": name, "state_reached": reached, "n_fail": 0,
            "tail_ua": tails, "devices": devices,
            "swing": {k: {"a": a, "b": b, "diff": a - b} for k, (a, b) in swing.items()}}


def _dev(name, role, margin, conducts=True):
    return {"device": name, "role": role, "margin": margin, "conducts": conducts, "verdict": "ok"}


def test_headroom_output_levels_lowest_high_highest_low_in_both_orders():
    """output_levels (the levels that drive the next stage): the lowest high and the highest low over the
    reached states, whichever side of a pair is high and in either order; an unreached state is not counted."""
    s1 = _state("fs_div2", "tt", "ck_high", {"q/qb": (1.15, 0.42)}, {}, [])
    s2 = _state("fs_div2", "tt", "ck_low", {"q/qb": (0.47, 1.08)}, {}, [])
    s3 = _state("fs_div2", "tt", "odd", {"q/qb": (0.9, 0.6)}, {}, [], reached=False)
    for rs in _both([s1, s2, s3]) + _both([s3, s2, s1]):
        assert headroom.output_levels(rs) == (1.08, 0.47)


def test_headroom_headline_worst_values_in_both_orders():
    """headline (reports/headroom.md, the datasheets' schematic levels): tail range min-max, lowest high,
    highest low, and per role the least margin over conducting devices, in either order of states and devices."""
    h = headroom.load_headroom()
    d1 = [_dev("TP", "pair", 0.21), _dev("CK", "clk_tail", 0.15), _dev("TN", "pair", 0.18),
          _dev("LP", "load", -0.02), _dev("HP", "hold", -0.5, conducts=False)]
    d2 = [_dev("TP", "pair", 0.11), _dev("CK", "clk_tail", 0.25), _dev("HP", "hold", 0.3)]
    s1 = _state("fs_div2", "tt", "ck_high", {"q/qb": (1.15, 0.42), "xdut.n1/xdut.n2": (0.1, 1.2)},
                {"X1": 310.0, "X2": 0.5}, d1)
    s2 = _state("fs_div2", "tt", "ck_low", {"q/qb": (0.47, 1.08)}, {"X1": 290.0}, d2)
    for ds in (d1, list(reversed(d1))):
        for rs in _both([dict(s1, devices=ds), s2]):
            (x,) = headroom.headline([dict(r, devices=list(r["devices"])) for r in rs], h)
            assert x["tail_ua"] == (290.0, 310.0)                       # 0.5 µA is under min_id_ua: not a tail
            assert (x["q_high"], x["q_low"]) == (1.08, 0.47)            # c2c internals (xdut.n) are not outputs
            got = {k: (v["device"], v["margin"]) for k, v in x["roles"].items()}
            assert got == {"pair": ("TP", 0.11), "clk_tail": ("CK", 0.15), "load": ("LP", -0.02),
                           "hold": ("HP", 0.3)}, got


def test_headroom_state_worst_device_and_drift_in_both_orders(tmp_path, monkeypatch):
    """run_state on a stand-in operating point (spice.run replaced): the state's worst judged device is the
    least margin of the saturated roles, and its drift the largest over the nodes, whichever device and node."""
    p, h = load_leaves(), headroom.load_headroom()
    devs = headroom.stack_devices(fs_div2.circuits(p), fs_div2.DIV2)
    judged = [d for d in devs if d["role"] in h["saturated_roles"]]
    assert len(judged) >= 2
    state = headroom.states(p, "fs_div2", load_corners()["tt"]["vdd"])[0]
    levels = {"q": 1.15, "qb": 0.45, "m": 0.45, "mb": 1.15}
    for order in (0, 1):
        small, big = (judged[0], judged[1]) if order == 0 else (judged[1], judged[0])
        drift = {"q": 0.0002, "m": 0.0006} if order == 0 else {"q": 0.0006, "m": 0.0002}

        def fake(deck, workdir, name="deck", timeout=600):
            meas = {"ivdd": -1e-3}
            for n, v in levels.items():
                meas[f"n_{n}"], meas[f"c_{n}"] = v, v + drift.get(n, 0.0)
            for d in devs:
                k = f"d{d['key']}"
                vds = 0.30 if d is small else 0.40 if d is big else 0.60
                meas.update({f"{k}_ids": 1e-4, f"{k}_vds": vds, f"{k}_vdss": 0.10, f"{k}_vgs": 0.8,
                             f"{k}_vth": 0.4})
            return meas
        monkeypatch.setattr(spice, "run", fake)
        r = headroom.run_state(p, h, "tt", "fs_div2", state, tmp_path / f"o{order}")
        assert r["worst"]["device"] == small["device"] and r["worst"]["margin"] == pytest.approx(0.2), r["worst"]
        assert r["drift_mv"] == pytest.approx(0.6) and r["state_reached"] is True


def _function(rows):
    return {"cell": "c", "pass": True, "corners": {"tt": {"function": {"pass": True, "rows": rows}}}}


def test_datasheet_levels_lowest_high_highest_low_in_both_orders():
    """_trim_function (the datasheet's extracted levels): high_min is the lowest high, low_max the highest
    low, for the gates' CTL/CTLB rows and the converters' OUT/OUTB rows, in either order and either side high."""
    ctl = [{"ok": True, "ctl": 1.12, "ctlb": 0.31}, {"ok": True, "ctl": 0.28, "ctlb": 1.15},
           {"ok": True, "ctl": 1.19, "ctlb": 0.35}, {"ok": True, "ctl": 0.36, "ctlb": 1.1}]
    out = [{"ok": True, "out": 1.18, "outb": 0.02}, {"ok": True, "out": 0.05, "outb": 1.13},
           {"ok": True, "out": 1.2, "outb": 0.01}]
    for rows in _both(ctl):
        lv = datasheet._trim_function(_function(rows))["corners"]["tt"]["function"]["levels"]
        assert lv == {"high_min": 1.12, "low_max": 0.36}, lv
    for rows in _both(out):
        lv = datasheet._trim_function(_function(rows))["corners"]["tt"]["function"]["levels"]
        assert lv == {"high_min": 1.13, "low_max": 0.05}, lv


@pytest.mark.parametrize("vds,verdict", [(0.35, "ok"), (0.349, "FAIL")], ids=["at_min_margin", "one_mv_under"])
def test_headroom_margin_at_its_limit_and_one_mv_under(tmp_path, monkeypatch, vds, verdict):
    """A saturated-role device with Vds - Vdsat exactly min_margin_v as written (0.35 - 0.30 V: 0.050, a float
    0.04999...) is judged ok; one mV under is a FAIL. Every other device well clear."""
    p, h = load_leaves(), headroom.load_headroom()
    assert h["min_margin_v"] == pytest.approx(0.05)      # the case is built for params/headroom.yaml's limit
    devs = headroom.stack_devices(fs_div2.circuits(p), fs_div2.DIV2)
    probe = next(d for d in devs if d["role"] in h["saturated_roles"])
    state = headroom.states(p, "fs_div2", load_corners()["tt"]["vdd"])[0]

    def fake(deck, workdir, name="deck", timeout=600):
        meas = {"ivdd": -1e-3}
        for n, v in {"q": 1.15, "qb": 0.45, "m": 0.45, "mb": 1.15}.items():
            meas[f"n_{n}"], meas[f"c_{n}"] = v, v
        for d in devs:
            k = f"d{d['key']}"
            meas.update({f"{k}_ids": 1e-4, f"{k}_vds": vds if d is probe else 0.6, f"{k}_vdss": 0.30,
                         f"{k}_vgs": 0.8, f"{k}_vth": 0.4})
        return meas
    monkeypatch.setattr(spice, "run", fake)
    r = headroom.run_state(p, h, "tt", "fs_div2", state, tmp_path)
    got = {d["device"]: d["verdict"] for d in r["devices"] if d["role"] in h["saturated_roles"]}
    assert got[probe["device"]] == verdict and r["worst"]["device"] == probe["device"], got
    assert [v for k, v in got.items() if k != probe["device"]] == ["ok"] * (len(got) - 1), got


@pytest.mark.parametrize("op,target,measured,met", [
    ("==", 0, False, False), ("==", 1, True, False), ("==", True, 1, False), ("==", False, 0, False),
    (">=", 1, True, False), ("<=", 0, False, False), ("==", True, True, True), ("==", 0, 0, True)])
def test_a_yes_no_figure_never_meets_a_number(op, target, measured, met):
    """A row's operator compares a yes/no figure only with a yes/no target: False is not 0 errors, True is not 1."""
    assert targets.OPS[op](measured, target) is met
