"""The benchmark's searches (psg/verify/speed.py) on stand-in count runs with known limits: the
maximum input frequency within the stated tolerance, every grid point below it passing, the
minimum clock amplitude within its tolerance, and the cases where there is nothing to find."""
import pytest

from psg import prescaler
from psg.params import ParamError
from psg.verify import speed

SPEC = speed.load_spec(prescaler.load()[1]["bench"], "params/dmp8_9.yaml")


def fake(f_limit: float, a_limit: float = 0.0, holes=()):
    calls = []

    def point(corner, f, amp):
        calls.append((corner, f, amp))
        ok = f <= f_limit and (amp is None or amp >= a_limit) and not any(lo <= f <= hi for lo, hi in holes)
        return {"pass": ok, "counts_mode_low": [8] if ok else [7], "counts_mode_high": [9] if ok else [10],
                "ivdd_ma_mode_high": 1.0 + f / 10}
    return point, calls


@pytest.mark.parametrize("limit", [0.55, 1.37, 6.2, 11.9])
def test_fmax_within_tolerance(limit):
    point, calls = fake(limit)
    r = speed.fmax(point, "tt", SPEC, batch=3, log=lambda m: None)
    assert r["fmax_ghz"] <= limit < r["first_fail_ghz"]
    assert (r["first_fail_ghz"] - r["fmax_ghz"]) / r["fmax_ghz"] <= SPEC.tolerance
    grid_below = [s for s in r["swept"] if s["f_ghz"] <= r["fmax_ghz"]]
    assert grid_below and all(s["pass"] for s in grid_below)
    assert min(f for _, f, _ in calls) == SPEC.from_ghz


def test_fmax_stops_at_a_failing_grid_point_below_a_passing_band():
    """A hole at 0.9-1.0 GHz: the maximum is below the hole, not the band above it."""
    point, _ = fake(5.0, holes=[(0.9, 1.0)])
    r = speed.fmax(point, "ss", SPEC, batch=2, log=lambda m: None)
    assert r["fmax_ghz"] < 0.9


def test_fmax_none_when_the_lowest_point_fails():
    point, _ = fake(0.3)
    r = speed.fmax(point, "ff", SPEC, batch=2, log=lambda m: None)
    assert r["fmax_ghz"] is None and r["first_fail_ghz"] == SPEC.from_ghz


def test_min_amplitude_within_tolerance_and_edges():
    point, _ = fake(2.0, a_limit=0.123)
    r = speed.min_amplitude(point, "tt", 1.0, 0.4, SPEC, batch=2, log=lambda m: None)
    assert 0.123 <= r["min_v"] <= 0.123 + SPEC.amp_tolerance_v
    assert speed.min_amplitude(point, "tt", 3.0, 0.4, SPEC, 2, log=lambda m: None)["min_v"] is None
    low, _ = fake(2.0, a_limit=0.0)
    assert speed.min_amplitude(low, "tt", 1.0, 0.4, SPEC, 2, log=lambda m: None)["min_v"] == SPEC.amp_min_v


def test_run_reports_power_and_png(tmp_path):
    point, _ = fake(1.37, a_limit=0.2)
    res = speed.run(point, SPEC, 0.4, {"tt": 0.75, "ss": 0.5}, jobs=4, vdd={"tt": 1.2, "ss": 1.08, "ff": 1.32},
                    log=lambda m: None)
    tt = res["fmax"]["tt"]
    assert tt["power_mw"] == pytest.approx(tt["ivdd_ma"] * 1.2, abs=1e-3) and tt["ghz_per_mw"] > 0
    assert res["reduced_amplitude"]["tt"]["pass"] and res["reduced_amplitude"]["tt"]["vamp_v"] == pytest.approx(0.3)
    md = "\n".join(speed.report_md(res, {}))
    assert "Input sensitivity" in md and "| tt |" in md
    speed.plot_sensitivity(res, tmp_path / "s.png")
    assert (tmp_path / "s.png").stat().st_size > 5000


@pytest.mark.parametrize("bad,says", [
    ({"grid_ratio": 1.0}, "grid_ratio must be > 1"),
    ({"corners": []}, "must not be empty"),
    ({"tolerance": "x"}, "'tolerance' must be"),
])
def test_broken_speed_section_refused(bad, says):
    bench = prescaler.load()[1]["bench"]
    s = dict(bench["speed"], **bad)
    with pytest.raises(ParamError) as exc:
        speed.load_spec(dict(bench, speed=s), "x.yaml")
    assert says in str(exc.value)


def test_run_keeps_at_most_jobs_simulations_at_once():
    """Counted, not timed: the first simulation waits until a second one has started (so two overlap for
    sure); the peak count of simulations inside at once must then be exactly JOBS = 2."""
    import threading
    point, _ = fake(1.37, a_limit=0.2)
    lock, now, peak, calls = threading.Lock(), [0], [0], [0]
    second_started = threading.Event()

    def slow(corner, f, amp):
        with lock:
            now[0] += 1
            peak[0] = max(peak[0], now[0])
            calls[0] += 1
            first = calls[0] == 1
        if first:
            assert second_started.wait(timeout=120), "no second simulation started beside the first"   # hang guard
        else:
            second_started.set()
        with lock:
            now[0] -= 1
        return point(corner, f, amp)
    speed.run(slow, SPEC, 0.4, {"tt": 0.75, "ss": 0.5}, jobs=2, vdd={"tt": 1.2, "ss": 1.08, "ff": 1.32},
              log=lambda m: None)
    assert peak[0] == 2
