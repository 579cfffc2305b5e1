"""The 8/9 count's verdict at its limits, one item at a time and in both orders, on planted numbers and on
synthetic waveforms (no simulator run).

The verdict (psg/circuits/sim.py dmp_checks, as psg/prescaler.py count_run applies it to the waves that
count_waves reads): exactly 8 Clk cycles per Fout period with MODE low and 9 with MODE high over
bench.count_fout_periods periods each (params/dmp8_9.yaml), every counted select pulse d in [T, 1.5T), and the
L level held through every hold at least diff_threshold (params/function.yaml). count_run writes the select
widths and the period in ps with one decimal and the held level in V with three: the least step the
verdict resolves is 0.1 ps for d and 1 mV for the held level.

Synthetic waves: count_run's ngspice call (psg.spice.run) is replaced by one that writes a wave file of
piecewise-linear signals sampled at every breakpoint (so the crossings count_waves interpolates are exact): a
triangle clock with rising crossings at k T, a Fout whose rising edges fall 0.3 T after a Clk edge, one
ON/OFFB hold select per mode-high Fout period (ON rises at the hold's start, OFFB falls at its end) and L - LB
at a planted level through each hold. The rest of count_run (its deck, count_waves, the rounding, dmp_checks)
runs as in make prescaler.

Each planted case is recorded for params/targets.yaml as build/measured/limits_count_<case>.json ({"caught":
the verdict is the one the specification asks for}); a case the product misjudges (MISSES) is recorded as not
caught and its test asserts only that the check ran to a verdict."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from psg import prescaler, spice, targets
from psg.benches import diff_threshold
from psg.circuits import sim
from psg.verify import speed

P, D, _ = prescaler.load()
B = D["bench"]
NEED = B["count_fout_periods"]
SETTLE = B["settle_fout_periods"]
THR = diff_threshold()
WIDTH_STEP_PS = 0.1          # count_run: select_widths_ps rounded to 1 decimal
HOLD_STEP_V = 0.001          # count_run: hold_min_diff_v rounded to 3 decimals
SUBCKT = [D["name"], "CLK", "CLKB", "MODE", "FOUT", "FOUTB", "VBN", "VDD", "VSS"]
# the extracted block's count points (bench.freqs_ghz_extracted, every corner)
FREQS = sorted({f for fs in B["freqs_ghz_extracted"].values() for f in fs})
FLOOR = B["extracted_from_ghz"]
UPTO = B["extracted_must_pass_ghz"]

# Planted cases the product misjudges today (measured; see the module docstring): recorded as not caught, their
# tests assert that the check ran to a verdict. Each has a row in params/targets.yaml (status open).
MISSES: set[str] = set()     # every planted case here is caught (a case the product misjudged goes in here,
                               # recorded as not caught, its row open in params/targets.yaml)


def _judged(expected: bool, got) -> bool:
    assert isinstance(got, bool), f"no verdict: {got!r}"
    return got == expected


def _check(case: str, caught: bool, detail) -> None:
    if case not in MISSES:
        assert caught, detail


def _tag(f: float) -> str:
    return f"{f:g}".replace(".", "p") + "GHz"


# ---- synthetic count waves ---------------------------------------------------------------------------------
def _pwl(t: np.ndarray, pts: list[tuple[float, float]]) -> np.ndarray:
    x, y = zip(*pts)
    assert all(b > a for a, b in zip(x, x[1:])), "breakpoints out of order"
    return np.interp(t, x, y)


def waves(f_ghz: float, vdd: float, *, low: dict | None = None, high: dict | None = None, start_late: int = 0,
          high_periods: int | None = None, width: float = 1.2, widths: dict | None = None, hold: float = 0.4,
          holds: dict | None = None, sign: float = 1.0) -> dict[str, np.ndarray]:
    """The columns count_run's bench writes, for a Fout that divides by 8 then 9 except where planted.
    LOW / HIGH: {counted period index: Clk periods}; START_LATE: Fout starts that many 8 T periods late;
    HIGH_PERIODS: Fout stops after that many mode-high periods; WIDTH (in T) / WIDTHS ({counted select index:
    seconds}): the select pulses; HOLD / HOLDS ({counted hold index: V}): |L - LB| reached inside each hold,
    L above LB when SIGN is +1."""
    low, high, widths, holds = low or {}, high or {}, widths or {}, holds or {}
    T = 1e-9 / f_ghz
    t_mode, tstop = sim.count_times(B, T)
    edges = [(0.3 + 8 * start_late) * T]
    i = 0
    while edges[-1] < t_mode:                              # mode low; the last period straddles the MODE rise
        edges.append(edges[-1] + low.get(i - SETTLE, 8) * T)
        i += 1
    first_high, j = len(edges) - 1, 0
    while high_periods is None or j < high_periods:
        n = high.get(j - SETTLE, 9)
        if edges[-1] + n * T > tstop - 0.5 * T:
            break
        edges.append(edges[-1] + n * T)
        j += 1
    h = 0.025 * T
    fout = [(0.0, 0.0)]
    for k, r in enumerate(edges):
        fout += [(r - h, 0.0), (r + h, vdd)]
        fall = (r + edges[k + 1]) / 2 if k + 1 < len(edges) else r + 4 * T
        if fall + h < tstop:
            fout += [(fall - h, vdd), (fall + h, 0.0)]
    fout.append((tstop, fout[-1][1]))
    clk = [(0.0, 0.0)] + [(x * T, v) for k in range(int(tstop / T) + 2)
                          for x, v in (((k + 0.25), 0.4), ((k + 0.75), -0.4))]
    hs = 0.02 * T
    on, offb, vl = [(0.0, 0.2)], [(0.0, 1.0)], [(0.0, sign * hold)]
    for j in range(len(edges) - 1 - first_high):           # one hold select per mode-high Fout period
        s = edges[first_high + j] + 2.1 * T
        d = widths.get(j - SETTLE, width * T)
        on += [(s - hs, 0.2), (s + hs, 1.0), (s + d + 0.5 * T - hs, 1.0), (s + d + 0.5 * T + hs, 0.2)]
        offb += [(s + d - hs, 1.0), (s + d + hs, 0.2), (s + d + T - hs, 0.2), (s + d + T + hs, 1.0)]
        if j - SETTLE in holds:
            tp = s + 0.75 * d                               # inside the judged part of the hold [T/2, end]
            vl += [(tp - 0.05 * T, sign * hold), (tp, sign * holds[j - SETTLE]), (tp + 0.05 * T, sign * hold)]
    on.append((tstop, on[-1][1]))
    offb.append((tstop, offb[-1][1]))
    vl.append((tstop, sign * hold))
    bps = [x for pts in (fout, clk, on, offb, vl) for x, _ in pts if 0 <= x <= tstop]
    t = np.union1d(np.linspace(0, tstop, int(round(tstop / T)) * 40 + 1), bps)
    x, vo, vf, v = _pwl(t, clk), _pwl(t, on), _pwl(t, offb), _pwl(t, vl)
    return {"time": t, "v(clk)": 0.6 + x / 2, "v(clkb)": 0.6 - x / 2, "v(fout)": _pwl(t, fout),
            "v(xdut.on)": vo, "v(xdut.onb)": 1.2 - vo, "v(xdut.off)": 1.2 - vf, "v(xdut.offb)": vf,
            "v(xdut.l)": 0.6 + v / 2, "v(xdut.lb)": 0.6 - v / 2, "i(vdd)": np.full(t.shape, -1e-3)}


def count_on_waves(monkeypatch, tmp_path: Path, f_ghz: float, corner: str = "tt", **plan) -> dict:
    """prescaler.count_run at CORNER, F_GHZ on the synthetic waves of PLAN (waves())."""
    cols = waves(f_ghz, sim.corners()[corner]["vdd"], **plan)

    def fake_run(deck, workdir, name, timeout=600):
        wr = next(line for line in deck.splitlines() if line.startswith("wrdata"))
        assert all(n in wr.split() for n in cols if n != "time"), (wr, list(cols))    # the bench's own columns
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        np.savetxt(workdir / f"{name}.txt", np.column_stack(list(cols.values())), fmt="%.17e",
                   header=" ".join(cols), comments="")
        return {"ivdd_avg": -1.0e-3, "ivdd_avg9": -1.1e-3}
    monkeypatch.setattr(spice, "run", fake_run)
    return prescaler.count_run(P, D, tmp_path / "net.spice", SUBCKT, corner, f_ghz, tmp_path / "sim")


def test_synthetic_waves_count_right(monkeypatch, tmp_path):
    """The unplanted synthetic waves read as the bench would read a right divider: 8s then 9s, more than NEED
    of each, every d 1.2 T, every hold at its planted level: pass."""
    r = count_on_waves(monkeypatch, tmp_path, 0.5)
    assert set(r["counts_mode_low"]) == {8} and set(r["counts_mode_high"]) == {9}, r
    assert len(r["counts_mode_low"]) > NEED and len(r["counts_mode_high"]) > NEED, r
    assert len(r["select_widths_ps"]) == len(r["counts_mode_high"]), r
    assert set(r["select_widths_ps"]) == {round(1.2 * r["period_ps"], 1)} and set(r["hold_min_diff_v"]) == {0.4}, r
    assert r["pass"] and r["d_ok"] and r["holds"], r


# ---- d at T and 1.5T, one least step either side -------------------------------------------------------------
D_CASES = {"at_T": (0.0, True), "under_T": (-WIDTH_STEP_PS, False),
           "under_1p5T": (-WIDTH_STEP_PS, True), "at_1p5T": (0.0, False)}


@pytest.mark.parametrize("f_ghz", FREQS, ids=_tag)
@pytest.mark.parametrize("case", list(D_CASES))
def test_d_window_at_its_limits(monkeypatch, tmp_path, case, f_ghz):
    """Every select pulse exactly T or 1.5T wide, or 0.1 ps (the least width count_run writes) under it, at each
    frequency of the extracted count: at T passes, under T fails, under 1.5T passes, at 1.5T fails."""
    T_ps = 1e3 / f_ghz
    step, expected = D_CASES[case]
    width_ps = (1.5 if "1p5T" in case else 1.0) * T_ps + step
    r = count_on_waves(monkeypatch, tmp_path, f_ghz, width=width_ps / T_ps)
    assert set(r["counts_mode_low"]) == {8} and set(r["counts_mode_high"]) == {9} and r["holds"], r
    caught = _judged(expected, r["d_ok"]) and r["pass"] == r["d_ok"]
    name = f"d_{case}_{_tag(f_ghz)}"
    detail = {"planted_width_ps": width_ps, "period_ps": r["period_ps"], "read_widths_ps": sorted(set(
        r["select_widths_ps"])), "expected": "pass" if expected else "fail", "d_ok": r["d_ok"], "pass": r["pass"]}
    targets.record(f"limits_count_{name}", {"caught": caught, **detail})
    _check(name, caught, detail)


@pytest.mark.parametrize("case", ["under_T", "at_1p5T"])
def test_one_select_pulse_alone_fails_the_d_window(monkeypatch, tmp_path, case):
    """One counted select pulse (the fifth) 0.1 ps under T or exactly 1.5T among pulses of 1.2 T: d fails."""
    f = B["extracted_test_ghz"]["tt"]
    T_ps = 1e3 / f
    width_ps = T_ps - WIDTH_STEP_PS if case == "under_T" else 1.5 * T_ps
    r = count_on_waves(monkeypatch, tmp_path, f, widths={4: width_ps * 1e-12})
    read = r["select_widths_ps"]
    assert [round(x, 1) for x in read].count(round(width_ps, 1)) == 1 and read[4] == round(width_ps, 1), read
    caught = _judged(False, r["d_ok"]) and not r["pass"]
    targets.record(f"limits_count_d_one_{case}", {"caught": caught, "read_widths_ps": read, "d_ok": r["d_ok"]})
    _check(f"d_one_{case}", caught, r)


@pytest.mark.parametrize("widths,expected", [
    ((1000.0,) * 10, True), ((999.9,) * 10, False), ((1499.9,) * 10, True), ((1500.0,) * 10, False),
    ((1200.0,) * 4 + (999.9,) + (1200.0,) * 5, False), ((1200.0,) * 4 + (1500.0,) + (1200.0,) * 5, False),
    ((1000.0,) + (1200.0,) * 8 + (1499.9,), True),
], ids=["at_T", "under_T", "under_1p5T", "at_1p5T", "one_under_T", "one_at_1p5T", "both_ends_inside"])
def test_d_window_on_the_written_widths(request, widths, expected):
    """dmp_checks on widths as count_run writes them (1 GHz: period 1000.00 ps)."""
    r = _row(period_ps=1000.0, widths=list(widths))
    caught = _judged(expected, r["d_ok"]) and r["pass"] == expected
    case = request.node.callspec.id
    targets.record(f"limits_count_dlist_{case}", {"caught": caught, "widths_ps": list(widths), "d_ok": r["d_ok"]})
    _check(f"dlist_{case}", caught, r)


# ---- the L-held level at diff_threshold and 1 mV under it ---------------------------------------------------------
HOLD_CASES = {"at_limit": (THR, None, True), "under": (round(THR - HOLD_STEP_V, 3), None, False),
              "one_under_first": (round(THR - HOLD_STEP_V, 3), 0, False),
              "one_under_last": (round(THR - HOLD_STEP_V, 3), -1, False), "one_at_limit": (THR, 4, True)}


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["L_high", "L_low"])
@pytest.mark.parametrize("case", list(HOLD_CASES))
def test_held_level_at_its_limit(monkeypatch, tmp_path, case, sign):
    """|L - LB| reaching exactly diff_threshold inside the judged part of every hold (or of one among holds at
    0.4 V: the first, the fifth, the last) passes; 1 mV under it fails; with L above LB and with L below."""
    level, where, expected = HOLD_CASES[case]
    f = B["extracted_test_ghz"]["tt"]
    n = NEED + 1                                            # counted holds of the unplanted waves
    idx = range(n) if where is None else [where % n]
    r = count_on_waves(monkeypatch, tmp_path, f, holds={i: level for i in idx}, sign=sign)
    h = r["hold_min_diff_v"]
    assert len(h) == n and sorted(h)[0] == level and h.count(level) == len(idx), h
    caught = _judged(expected, r["holds"]) and r["pass"] == expected
    name = f"hold_{case}_{'high' if sign > 0 else 'low'}"
    targets.record(f"limits_count_{name}", {"caught": caught, "hold_min_diff_v": h, "holds": r["holds"]})
    _check(name, caught, r)


@pytest.mark.parametrize("order", ["least_first", "least_last"])
@pytest.mark.parametrize("least,expected", [(THR, True), (round(THR - HOLD_STEP_V, 3), False)],
                         ids=["at_limit", "under"])
def test_least_held_level_in_either_order(request, order, least, expected):
    """min(h) in dmp_checks: the least held level decides, whether it comes first or last among larger ones."""
    h = [least, 0.25, 0.3] if order == "least_first" else [0.3, 0.25, least]
    r = _row(holds=h)
    caught = _judged(expected, r["holds"]) and r["pass"] == expected
    case = request.node.callspec.id
    targets.record(f"limits_count_hold_order_{case}", {"caught": caught, "holds_v": h, "holds": r["holds"]})
    _check(f"hold_order_{case}", caught, r)


# ---- one Clk period more or fewer in one Fout period; a run one period short ----------------------------------
PERIOD_CASES = {"low_9": ({"low": {5: 9}}, "counts_mode_low", 9), "low_7": ({"low": {5: 7}}, "counts_mode_low", 7),
                "high_10": ({"high": {5: 10}}, "counts_mode_high", 10),
                "high_8": ({"high": {5: 8}}, "counts_mode_high", 8)}


@pytest.mark.parametrize("case", list(PERIOD_CASES))
def test_one_fout_period_off_by_one_clk_fails(monkeypatch, tmp_path, case):
    """A 9 or 7 among 8s (MODE low), a 10 or 8 among 9s (MODE high), in the sixth counted Fout period alone."""
    plan, key, n = PERIOD_CASES[case]
    r = count_on_waves(monkeypatch, tmp_path, B["extracted_test_ghz"]["tt"], **plan)
    right = 8 if key == "counts_mode_low" else 9
    assert r[key][5] == n and r[key].count(right) == len(r[key]) - 1, r[key]      # read as planted
    caught = _judged(False, r["pass"])
    targets.record(f"limits_count_period_{case}", {"caught": caught, key: r[key], "pass": r["pass"]})
    _check(f"period_{case}", caught, r)


SHORT_CASES = {"low_exact": ({"start_late": 1}, "counts_mode_low", NEED, True),
               "low_short": ({"start_late": 2}, "counts_mode_low", NEED - 1, False),
               "high_exact": ({"high_periods": SETTLE + NEED}, "counts_mode_high", NEED, True),
               "high_short": ({"high_periods": SETTLE + NEED - 1}, "counts_mode_high", NEED - 1, False)}


@pytest.mark.parametrize("case", list(SHORT_CASES))
def test_a_run_one_fout_period_short_fails(monkeypatch, tmp_path, case):
    """Fout starting late (MODE low) or stopping early (MODE high) so that exactly count_fout_periods right
    periods are counted (passes) or one fewer (fails)."""
    plan, key, n, expected = SHORT_CASES[case]
    r = count_on_waves(monkeypatch, tmp_path, B["extracted_test_ghz"]["tt"], **plan)
    assert len(r[key]) == n and set(r["counts_mode_low"]) == {8} and set(r["counts_mode_high"]) == {9}, r
    caught = _judged(expected, r["pass"])
    targets.record(f"limits_count_short_{case}", {"caught": caught, key: r[key], "pass": r["pass"]})
    _check(f"short_{case}", caught, r)


def _row(period_ps: float = 1000.0, low=None, high=None, widths=None, holds=None, corner: str = "tt",
         f_ghz: float | None = None) -> dict:
    """A count run's record as count_run writes it (planted lists), judged by dmp_checks."""
    r = {"corner": corner, "f_ghz": f_ghz or round(1e3 / period_ps, 4), "period_ps": period_ps,
         "counts_mode_low": [8] * NEED if low is None else low, "counts_mode_high": [9] * NEED if high is None else high,
         "select_widths_ps": [round(1.2 * period_ps, 1)] * NEED if widths is None else widths,
         "hold_min_diff_v": [0.3] * NEED if holds is None else holds,
         "ivdd_ma_mode_low": 1.0, "ivdd_ma_mode_high": 1.1}
    r.update(sim.dmp_checks(r, NEED))
    return r


LIST_CASES = {
    "right": ({}, True),
    "low_9": ({"low": [8] * 5 + [9] + [8] * (NEED - 6)}, False), "low_7": ({"low": [8] * 5 + [7] + [8] * (NEED - 6)}, False),
    "high_10": ({"high": [9] * 5 + [10] + [9] * (NEED - 6)}, False),
    "high_8": ({"high": [9] * 5 + [8] + [9] * (NEED - 6)}, False),
    "low_short": ({"low": [8] * (NEED - 1)}, False), "high_short": ({"high": [9] * (NEED - 1)}, False),
    "low_empty": ({"low": []}, False), "high_empty": ({"high": []}, False),
}


@pytest.mark.parametrize("case", list(LIST_CASES))
def test_counts_on_the_judged_lists(case):
    """dmp_checks on count lists as count_run writes them: one 9 or 7 among 8s, one 10 or 8 among 9s, a run
    one period short (or with none) in either mode fails; count_fout_periods right periods pass."""
    plan, expected = LIST_CASES[case]
    r = _row(**plan)
    caught = _judged(expected, r["pass"])
    targets.record(f"limits_count_list_{case}", {"caught": caught, **{k: r[k] for k in
                                                                      ("counts_mode_low", "counts_mode_high", "pass")}})
    _check(f"list_{case}", caught, r)


# ---- several corners: the count failing at ss alone ----------------------------------------------------------------
T_SS = round(1e3 / UPTO["ss"], 2)
SS_TERMS = {
    "low_9": {"low": [8] * 5 + [9] + [8] * (NEED - 6)}, "low_7": {"low": [8] * 5 + [7] + [8] * (NEED - 6)},
    "high_10": {"high": [9] * 5 + [10] + [9] * (NEED - 6)}, "high_8": {"high": [9] * 5 + [8] + [9] * (NEED - 6)},
    "short": {"high": [9] * (NEED - 1)},
    # select widths as count_run writes them at ss's must-pass frequency: 1.2 T around one just past its limit
    "d_under_T": {"widths": [round(1.2 * T_SS, 1)] * 4 + [round(T_SS - WIDTH_STEP_PS, 1)] + [round(1.2 * T_SS, 1)] * (NEED - 5)},
    "d_at_1p5T": {"widths": [round(1.2 * T_SS, 1)] * 4 + [round(1.5 * T_SS, 1)] + [round(1.2 * T_SS, 1)] * (NEED - 5)},
    "hold_under": {"holds": [0.3] * 4 + [round(THR - HOLD_STEP_V, 3)] + [0.3] * (NEED - 5)},
}


def _claimed_points(bad_ss: dict | None) -> list[dict]:
    """Every claimed point of the extracted count (bench.freqs_ghz_extracted from extracted_from_ghz up to
    extracted_must_pass_ghz) counting right, except ss at its must-pass frequency with BAD_SS planted."""
    rows = []
    for c, fs in B["freqs_ghz_extracted"].items():
        for f in fs:
            if FLOOR <= f <= UPTO[c]:
                plan = bad_ss if (c == "ss" and f == UPTO["ss"] and bad_ss) else {}
                rows.append(_row(period_ps=round(1e3 / f, 2), corner=c, f_ghz=f, **plan))
    return rows


@pytest.mark.parametrize("term", list(SS_TERMS))
def test_count_failing_at_ss_alone_fails_the_claim(term):
    """prescaler.verdict over tt, ss and ff: one term of ss's count (its planted list, just past its limit) fails
    at ss's must-pass frequency while tt and ff count right: the claim fails, naming ss alone."""
    rows = _claimed_points(SS_TERMS[term])
    assert {r["corner"] for r in rows} == {"tt", "ss", "ff"}
    assert [(r["corner"], r["f_ghz"]) for r in rows if not r["pass"]] == [("ss", UPTO["ss"])], rows
    rep = {"count": rows, "function_upto_ghz": UPTO, "function_from_ghz": FLOOR, "pex": {"pass": True}}
    v = prescaler.verdict(rep, ("sim", "pex"))
    good = prescaler.verdict(dict(rep, count=_claimed_points(None)), ("sim", "pex"))
    assert good["function_pass"] is True, good
    caught = _judged(False, v["function_pass"]) and [p for p in v["problems"] if p.startswith("count:")] == [
        f"count: ss {UPTO['ss']:g} GHz does not count right"]
    targets.record(f"limits_count_corner_ss_{term}", {"caught": caught, "problems": v["problems"]})
    _check(f"corner_ss_{term}", caught, v)


def test_count_failing_at_ss_alone_fails_the_benchmark():
    """speed.run (make prescaler's benchmark) on stand-in count runs judged by dmp_checks: at the reduced
    amplitude ss alone counts a 10 among 9s (reduced_amplitude_pass fails, tt and ff pass), and ss alone
    counts a 7 among 8s at one grid point (ss's maximum stops below it, tt's and ff's do not)."""
    spec = speed.load_spec(B, "params/dmp8_9.yaml")
    grid = speed._grid(spec)
    bad_f = grid[3]
    limit = {"tt": grid[8], "ss": grid[8], "ff": grid[8]}

    def point(corner, f, amp):
        plan = {}
        if corner == "ss" and amp is not None:
            plan = {"high": [9] * 5 + [10] + [9] * (NEED - 6)}
        elif corner == "ss" and f == bad_f:
            plan = {"low": [8] * 5 + [7] + [8] * (NEED - 6)}
        elif f > limit[corner]:
            plan = {"high": [9] * (NEED - 1)}
        return _row(period_ps=round(1e3 / f, 2), corner=corner, f_ghz=f, **plan)
    res = speed.run(point, spec, P["clock_in"]["vamp"], UPTO, jobs=4, vdd={c: sim.corners()[c]["vdd"] for c in UPTO},
                    log=lambda m: None)
    red = {c: r["pass"] for c, r in res["reduced_amplitude"].items()}
    fm = {c: (r["fmax_ghz"], r["first_fail_ghz"]) for c, r in res["fmax"].items()}
    caught = (_judged(False, res["reduced_amplitude_pass"]) and red == {"tt": True, "ss": False, "ff": True}
              and fm["ss"][0] < bad_f == fm["ss"][1] and all(fm[c][0] >= limit[c] for c in ("tt", "ff")))
    targets.record("limits_count_speed_ss", {"caught": caught, "reduced_amplitude": red, "fmax": fm})
    _check("speed_ss", caught, (red, fm))


# ---- both orders: the fmax table, the benchmark summary ------------------------------------------------------------
def _sweep() -> list[dict]:
    """tt passes 0.5 and 0.75 GHz and fails 1 GHz (passing again at 1.25), ss passes 0.5 and fails 0.75, ff passes
    0.5 and fails 0.75; 0.25 GHz (below extracted_from_ghz) fails at every corner. Supplies differ per point."""
    plan = {("tt", 0.25): False, ("tt", 0.5): True, ("tt", 0.75): True, ("tt", 1.0): False, ("tt", 1.25): True,
            ("ss", 0.25): False, ("ss", 0.5): True, ("ss", 0.75): False, ("ff", 0.25): False, ("ff", 0.5): True,
            ("ff", 0.75): False}
    rows = []
    for (c, f), ok in plan.items():
        r = _row(period_ps=round(1e3 / f, 2), corner=c, f_ghz=f, **({} if ok else {"low": [8] * (NEED - 1) + [9]}))
        r.update(vamp_v=P["clock_in"]["vamp"], ivdd_ma_mode_high=round(1 + f + {"tt": 0, "ss": 0.01, "ff": 0.02}[c], 3))
        assert r["pass"] is ok
        rows.append(r)
    return rows


EXPECTED_MAX = {"tt": 0.75, "ss": 0.5, "ff": 0.5}
ORDERS = {"ascending": lambda rows: sorted(rows, key=lambda r: r["f_ghz"]),
          "descending": lambda rows: sorted(rows, key=lambda r: -r["f_ghz"])}


def _table_max(lines: list[str]) -> dict[str, tuple[str, str]]:
    start = next(i for i, x in enumerate(lines) if x.startswith("| corner | extracted max"))
    out = {}
    for x in lines[start + 2:]:
        if not x.startswith("|"):
            break
        cells = [c.strip() for c in x.strip("|").split("|")]
        out[cells[0]] = (cells[1], cells[2])
    return out


@pytest.mark.parametrize("order", list(ORDERS))
def test_fmax_table_in_either_order(order):
    """fmax_table: each corner's highest frequency with every lower swept point from extracted_from_ghz passing,
    and the supply of that point, whether the count rows come lowest or highest frequency first."""
    rows = ORDERS[order](_sweep())
    got = _table_max(prescaler.fmax_table({"params": str(prescaler.paths.PARAMS / "dmp8_9.yaml"), "count": rows}))
    want = {c: (f"{f:g}", f"{next(r['ivdd_ma_mode_high'] for r in rows if r['corner'] == c and r['f_ghz'] == f)}")
            for c, f in EXPECTED_MAX.items()}
    caught = got == want
    targets.record(f"limits_count_fmax_table_{order}", {"caught": caught, "table": got, "expected": want})
    _check(f"fmax_table_{order}", caught, (got, want))


def _amplitude_rows(order: str) -> list[dict]:
    """tt at the stated clock amplitude passes 0.5 and 0.75 GHz; at the reduced amplitude it passes 0.5 and fails
    0.75 GHz: the least maximum over amplitudes is 0.5 GHz. ORDER: which amplitude's row is listed first."""
    stated, reduced = P["clock_in"]["vamp"], round(B["speed"]["reduced_amplitude"] * P["clock_in"]["vamp"], 4)
    rows = []
    for f in (0.5, 0.75):
        pair = []
        for amp in (stated, reduced):
            ok = not (amp == reduced and f == 0.75)
            r = _row(period_ps=round(1e3 / f, 2), corner="tt", f_ghz=f, **({} if ok else {"high": [9] * (NEED - 1)}))
            r.update(vamp_v=amp, ivdd_ma_mode_high=1.0 + f)
            pair.append(r)
        rows += pair if order == "stated_first" else pair[::-1]
    return rows


@pytest.mark.parametrize("order", ["stated_first", "reduced_first"])
def test_fmax_table_least_over_amplitudes(order):
    """Count rows of one corner at two clock amplitudes (count_run writes each row's vamp_v; build() itself
    lists only the stated amplitude's runs in rep["count"]): the table's maximum is the least over the
    amplitudes, in either order of the rows."""
    rows = _amplitude_rows(order)
    got = _table_max(prescaler.fmax_table({"params": str(prescaler.paths.PARAMS / "dmp8_9.yaml"), "count": rows}))
    caught = got["tt"][0] == "0.5"
    targets.record(f"limits_count_fmax_table_amplitudes_{order}", {"caught": caught, "table": got, "expected": "0.5"})
    _check(f"fmax_table_amplitudes_{order}", caught, got)


def _summary(rows: list[dict], fmax_order: list[str]) -> dict:
    fmax = {c: {"corner": c, "fmax_ghz": EXPECTED_MAX[c], "first_fail_ghz": 0.75, "resolution": 0.5,
                "at_fmax": next(r for r in rows if r["corner"] == c and r["f_ghz"] == EXPECTED_MAX[c]), "swept": []}
            for c in fmax_order}
    rep = {"block": D["name"], "width_um": 1.0, "area_um2": 7.56, "signoff_pass": True, "function_pass": True,
           "count": rows, "speed": {"fmax": fmax, "sensitivity": [], "reduced_amplitude": {}},
           "parasitics": {"nets": []}}
    return prescaler.benchmark_summary(rep, {"sources": {}})


def _reader_max(summary: dict, corner: str):
    src = targets.Source("reports/benchmark.json", ("count",), "max_pass_ghz", {"from_ghz": FLOOR,
                                                                                "filter": {"corner": corner}})
    return targets.ex_max_pass_ghz(summary["count"], src)[0]


@pytest.mark.parametrize("order", list(ORDERS))
def test_benchmark_summary_in_either_order(order):
    """benchmark_summary keeps each corner's maximum and the run at it, and the count rows that params/targets.yaml
    reads (max_pass_ghz) give each corner's maximum, whatever the order of the rows and of the corners."""
    rows = ORDERS[order](_sweep())
    corners = ["tt", "ss", "ff"] if order == "ascending" else ["ff", "ss", "tt"]
    s = _summary(rows, corners)
    kept = {c: (s["speed"]["fmax"][c]["fmax_ghz"], s["speed"]["fmax"][c]["at_fmax"]["f_ghz"]) for c in corners}
    read = {c: _reader_max(s, c) for c in corners}
    caught = kept == {c: (f, f) for c, f in EXPECTED_MAX.items()} and read == EXPECTED_MAX
    targets.record(f"limits_count_summary_{order}", {"caught": caught, "kept": kept, "read": read})
    _check(f"summary_{order}", caught, (kept, read))


@pytest.mark.parametrize("order", ["stated_first", "reduced_first"])
def test_benchmark_summary_least_over_amplitudes(order):
    """The count rows of benchmark_summary at two clock amplitudes: the targets' reader gives the least maximum
    over the amplitudes (0.5 GHz), in either order of the rows."""
    rows = _amplitude_rows(order)
    s = _summary(rows + [r for r in _sweep() if r["corner"] != "tt"], ["tt", "ss", "ff"])
    got = _reader_max(s, "tt")
    caught = got == 0.5
    targets.record(f"limits_count_summary_amplitudes_{order}", {"caught": caught, "read_ghz": got, "expected": 0.5})
    _check(f"summary_amplitudes_{order}", caught, got)


@pytest.mark.parametrize("order", ["least_first", "least_last"])
def test_report_shows_the_least_held_level_and_the_d_range_in_either_order(order):
    """The report's count row: min |L - LB| in hold and the d/T range (least..greatest), in either order."""
    h, w = [0.3, 0.25, 0.12], [1100.0, 1300.0, 1050.0]
    if order == "least_first":
        h, w = h[::-1], w[::-1]
    r = _row(widths=w, holds=h)
    rep = {"block": D["name"], "params": str(prescaler.paths.PARAMS / "dmp8_9.yaml"), "width_um": 1.0,
           "height_um": 7.56, "area_um2": 7.56, "row": [], "seconds": 0.0, "count": [r]}
    line = next(x for x in prescaler.report_md(rep).splitlines() if x.startswith("| tt | 1 |"))
    cells = [c.strip() for c in line.strip("|").split("|")]
    caught = cells[4] == "1.05..1.3" and cells[5] == "0.12"
    targets.record(f"limits_count_report_{order}", {"caught": caught, "row": cells})
    _check(f"report_{order}", caught, cells)
