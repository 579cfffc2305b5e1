"""The prescaler benchmark on the extracted block (issue 11): the figures a prescaler user reads.

- Maximum input frequency per corner: a geometric grid from `from_ghz` up (every grid point below
  the maximum must count right), then bisection between the last passing and the first failing
  point until they are within `tolerance` of each other. Each point is a full 8/9 count run
  (prescaler.count_run: exactly 8 then 9, d in [T, 1.5T), L held).
- Supply current and power at that maximum, and GHz per mW.
- Input sensitivity at one corner: for each frequency, the smallest differential clock amplitude
  (per side) at which 8 and 9 still count, by bisection to `amplitude_tolerance_v`.
- The count at `reduced_amplitude` × the stated amplitude at each corner's must-pass frequency.
Points of one search run `batch` at a time (k-ary bisection), searches in parallel.
"""
from __future__ import annotations

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Callable

from ..params import ParamError, get

Point = Callable[[str, float, float | None], dict]     # (corner, f_ghz, vamp or None) -> count run


@dataclass(frozen=True)
class SpeedSpec:
    from_ghz: float
    grid_ratio: float
    max_ghz: float
    tolerance: float
    corners: tuple[str, ...]
    sens_corner: str
    sens_freqs_ghz: tuple[float, ...]
    amp_min_v: float
    amp_tolerance_v: float
    reduced_amplitude: float


def load_spec(bench: dict, src: str) -> SpeedSpec:
    s = get(bench, "speed", dict, src=src)
    sens = get(s, "sensitivity", dict, src=f"{src}: circuit.bench.speed")
    spec = SpeedSpec(
        from_ghz=get(s, "from_ghz", src=src, positive=True),
        grid_ratio=get(s, "grid_ratio", src=src, positive=True),
        max_ghz=get(s, "max_ghz", src=src, positive=True),
        tolerance=get(s, "tolerance", src=src, positive=True),
        corners=tuple(get(s, "corners", list, src=src)),
        sens_corner=get(sens, "corner", str, src=src),
        sens_freqs_ghz=tuple(get(sens, "freqs_ghz", list, src=src)),
        amp_min_v=get(sens, "amplitude_min_v", src=src, positive=True),
        amp_tolerance_v=get(sens, "amplitude_tolerance_v", src=src, positive=True),
        reduced_amplitude=get(s, "reduced_amplitude", src=src, positive=True))
    if spec.grid_ratio <= 1 or spec.tolerance >= spec.grid_ratio - 1:
        raise ParamError(f"{src}: 'circuit.bench.speed': grid_ratio must be > 1 and tolerance below grid_ratio - 1")
    if not spec.corners or not spec.sens_freqs_ghz or spec.reduced_amplitude > 1:
        raise ParamError(f"{src}: 'circuit.bench.speed': corners and sensitivity.freqs_ghz must not be empty, "
                         f"reduced_amplitude must be ≤ 1")
    return spec


def _grid(spec: SpeedSpec) -> list[float]:
    out, f = [], spec.from_ghz
    while f <= spec.max_ghz * (1 + 1e-9):
        out.append(round(f, 4))
        f *= spec.grid_ratio
    return out


def _inside(lo: float, hi: float, k: int) -> list[float]:
    return [round(lo + (hi - lo) * (i + 1) / (k + 1), 4) for i in range(k)]


def grid_then_bisect(evaluate: Callable[[list[float]], list[dict]], grid: list[float], tolerance: float,
                     batch: int) -> tuple[float | None, float | None, dict[float, dict]]:
    """The highest point of GRID with every lower point passing (EVALUATE runs BATCH points at a time and
    returns their runs, each with 'pass', in order; the climb stops at the first failing point), then
    k-ary bisection between that point and the first failing one until (fail - pass) / pass <= TOLERANCE.
    Returns (last pass, first fail, {f: run}); None where there is none."""
    runs: dict[float, dict] = {}

    def take(fs: list[float]) -> tuple[float | None, float | None]:
        """(last pass before the first fail, first fail) among FS, each None if absent."""
        runs.update(zip(fs, evaluate(fs)))
        last = None
        for f in fs:
            if not runs[f]["pass"]:
                return last, f
            last = f
        return last, None

    lo = hi = None
    for i in range(0, len(grid), batch):
        passed, hi = take(grid[i:i + batch])
        lo = passed if passed is not None else lo
        if hi is not None:
            break
    while lo is not None and hi is not None and (hi - lo) / lo > tolerance:
        passed, fail = take(_inside(lo, hi, batch))
        lo = passed if passed is not None else lo
        hi = fail if fail is not None else hi
    return lo, hi, runs


def fmax(point: Point, corner: str, spec: SpeedSpec, batch: int, log=print) -> dict:
    """Maximum passing input frequency of CORNER: grid, then k-ary bisection to spec.tolerance."""
    pool = ThreadPoolExecutor(max_workers=batch)

    def evaluate(fs: list[float]) -> list[dict]:
        rs = list(pool.map(lambda f: point(corner, f, None), fs))
        for f, r in zip(fs, rs):
            log(f"  {corner} {f:g} GHz: {'pass' if r['pass'] else 'FAIL'}")
        return rs
    lo, hi, runs = grid_then_bisect(evaluate, _grid(spec), spec.tolerance, batch)
    pool.shutdown()
    best = runs.get(lo) if lo is not None else None
    return {"corner": corner, "fmax_ghz": lo, "first_fail_ghz": hi, "resolution": None if lo is None or hi is None
            else round((hi - lo) / lo, 4), "at_fmax": best,
            "swept": [{"f_ghz": f, "pass": r["pass"], "counts_mode_low": r["counts_mode_low"],
                       "counts_mode_high": r["counts_mode_high"], "ivdd_ma_mode_high": r["ivdd_ma_mode_high"]}
                      for f, r in sorted(runs.items())]}


def min_amplitude(point: Point, corner: str, f_ghz: float, vamp: float, spec: SpeedSpec, batch: int,
                  log=print) -> dict:
    """Smallest clock amplitude per side (V) in [amp_min_v, vamp] at which 8/9 count at F_GHZ."""
    pool = ThreadPoolExecutor(max_workers=batch)

    def ok(amps: list[float]) -> list[bool]:
        res = list(pool.map(lambda a: point(corner, f_ghz, a)["pass"], amps))
        for a, r in zip(amps, res):
            log(f"  sensitivity {corner} {f_ghz:g} GHz, {a * 1e3:.0f} mV: {'pass' if r else 'FAIL'}")
        return res
    top, bottom = ok([vamp, spec.amp_min_v])
    out = {"f_ghz": f_ghz, "stated_v": vamp}
    if not top:
        out.update(min_v=None, note="fails at the stated amplitude")
    elif bottom:
        out.update(min_v=spec.amp_min_v, note=f"counts at the search floor {spec.amp_min_v:g} V")
    else:
        lo, hi = spec.amp_min_v, vamp          # lo fails, hi passes
        while hi - lo > spec.amp_tolerance_v:
            pts = _inside(lo, hi, batch)
            for a, r in zip(pts, ok(pts)):
                if r:
                    hi = a
                    break
                lo = a
        out.update(min_v=round(hi, 4), note="")
    pool.shutdown()
    return out


def run(point: Point, spec: SpeedSpec, vamp: float, must_pass: dict, jobs: int, vdd: dict, log=print) -> dict:
    """Every search of the benchmark, in parallel: fmax per corner, sensitivity, reduced amplitude."""
    lock = threading.Lock()
    slots = threading.BoundedSemaphore(max(1, jobs))      # at most JOBS simulations at a time

    def say(msg):
        with lock:
            log(msg)

    def limited(corner, f, amp):
        with slots:
            return point(corner, f, amp)
    n = len(spec.corners) + len(spec.sens_freqs_ghz) + len(must_pass)
    batch = max(1, jobs // max(1, len(spec.corners) + len(spec.sens_freqs_ghz)))
    with ThreadPoolExecutor(max_workers=n) as ex:
        fm = {c: ex.submit(fmax, limited, c, spec, batch, say) for c in spec.corners}
        sens = [ex.submit(min_amplitude, limited, spec.sens_corner, f, vamp, spec, batch, say)
                for f in spec.sens_freqs_ghz]
        red = {c: ex.submit(limited, c, f, spec.reduced_amplitude * vamp) for c, f in must_pass.items()}
        out = {"fmax": {c: f.result() for c, f in fm.items()}, "sensitivity": [s.result() for s in sens],
               "reduced_amplitude": {c: {"f_ghz": must_pass[c], "vamp_v": spec.reduced_amplitude * vamp,
                                         "pass": r.result()["pass"],
                                         "counts_mode_high": r.result()["counts_mode_high"]} for c, r in red.items()}}
    for c, r in out["fmax"].items():
        best = r["at_fmax"]
        if best:
            mw = best["ivdd_ma_mode_high"] * vdd[c]
            r.update(ivdd_ma=best["ivdd_ma_mode_high"], power_mw=round(mw, 3),
                     ghz_per_mw=round(r["fmax_ghz"] / mw, 3) if mw > 0 else None)
    out["reduced_amplitude_pass"] = all(r["pass"] for r in out["reduced_amplitude"].values())
    out["sensitivity_corner"] = spec.sens_corner
    out["stated_vamp_v"] = vamp
    return out


def report_md(res: dict, targets: dict) -> list[str]:
    L = ["", "Benchmark (extracted block; maximum input frequency by grid and bisection, every grid point below "
             "it counting right):", "",
         "| corner | max input (GHz) | first fail (GHz) | resolution | I(VDD) mA | power mW | GHz/mW | target (GHz) |",
         "|---|---|---|---|---|---|---|---|"]
    for c, r in res["fmax"].items():
        resol = "-" if r["resolution"] is None else f"{100 * r['resolution']:.1f} %"
        L.append(f"| {c} | {r['fmax_ghz'] if r['fmax_ghz'] is not None else 'none'} | {r['first_fail_ghz'] or '-'} | "
                 f"{resol} | {r.get('ivdd_ma', '-')} | {r.get('power_mw', '-')} | {r.get('ghz_per_mw', '-')} | "
                 f"{targets.get(c, '-')} |")
    L += ["", f"Input sensitivity at {res['sensitivity_corner']} (minimum clock amplitude per side at which 8 and 9 "
              f"count; stated amplitude {res['stated_vamp_v'] * 1e3:.0f} mV):", "",
          "| f (GHz) | minimum amplitude (mV per side) | note |", "|---|---|---|"]
    for s in res["sensitivity"]:
        L.append(f"| {s['f_ghz']:g} | {'-' if s['min_v'] is None else round(s['min_v'] * 1e3)} | {s['note']} |")
    L += ["", "At reduced clock amplitude:", "", "| corner | f (GHz) | amplitude (mV per side) | verdict |",
          "|---|---|---|---|"]
    for c, r in res["reduced_amplitude"].items():
        L.append(f"| {c} | {r['f_ghz']:g} | {r['vamp_v'] * 1e3:.0f} | {'pass' if r['pass'] else 'FAIL'} |")
    return L


def plot_sensitivity(res: dict, png) -> None:
    """The datasheet plot: minimum amplitude against frequency."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pts = [(s["f_ghz"], s["min_v"] * 1e3) for s in res["sensitivity"] if s["min_v"] is not None]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    if pts:
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", label="8/9 counts above")
    ax.axhline(res["stated_vamp_v"] * 1e3, ls="--", color="grey", label="stated amplitude")
    fails = [s["f_ghz"] for s in res["sensitivity"] if s["min_v"] is None]
    if fails:
        ax.plot(fails, [res["stated_vamp_v"] * 1e3] * len(fails), "rx", label="fails at stated")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("min. amplitude (mV per side)")
    ax.set_title(f"Input sensitivity, extracted, {res['sensitivity_corner']}")
    ax.set_ylim(bottom=0)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(str(png))
    plt.close(fig)
