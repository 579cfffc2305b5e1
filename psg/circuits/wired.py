"""Count bench of the schematic 8/9 with wiring on every net (issue 18): both designs, any corner,
frequency and clock amplitude; the hold start measured against L's crossing.

Designs:
  sq      the tracking swallow path (params/swallow.yaml, psg/circuits/swallow.py)
  dmp8_9  today's laid-out 8/9 (params/leaves.yaml, params/dmp8_9.yaml, psg/circuits/dmp.py)

The verdict is the project's (sim.dmp_checks): exactly 8 then 9 Clk periods per Fout period over
count_fout_periods each after settle_fout_periods, d (the time the selective latch's hold path is
enabled) in [T, 1.5T) for every counted select, and |L - LB| >= diff_threshold through every hold.

Hold start: the time from L's last crossing to the start of each counted hold (the select edge that
enables the hold path). The hold must start after L has settled and end (hold start + d - T after
L's crossing, one period later) before L's next crossing: both margins to T/2 are reported.
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..params import ParamError, load_yaml
from .. import spice
from ..benches import render_bench
from . import dmp as dmp_mod
from . import load_leaves, swallow
from .sim import clk_per_fout, corners, dmp_checks, hold_levels, rising_edges
from .sizes import _int, _map, _num
from .wiring import Wiring, caps, flatten, render_wired

DESIGNS = ("sq", "dmp8_9")


@dataclass(frozen=True)
class WiredBench:
    standard: Wiring
    legacy: Wiring
    amplitudes_v: tuple[float, ...]
    grid_ghz: tuple[float, ...]
    must_pass_ghz: dict
    quick_ghz: dict
    spare_fout_periods: int
    select_delay: dict         # corner, f_ghz, fail_ps (the delayed window clock of tests/test_swallow.py)


def _wiring(raw, key, src) -> Wiring:
    m = _map(raw, key, src, ("net_ff", "clock_ff"))
    return Wiring(_num(m["net_ff"], f"{key}.net_ff", src, positive=False),
                  _num(m["clock_ff"], f"{key}.clock_ff", src, positive=False))


def _freqs(raw, key, src) -> tuple[float, ...]:
    if not isinstance(raw, list) or not raw:
        raise ParamError(f"{src}: '{key}' must list frequencies > 0 (GHz), got {raw!r}")
    return tuple(_num(f, key, src) for f in raw)


def load_bench(path: Path | str = swallow.SWALLOW_YAML) -> WiredBench:
    src = str(path)
    raw = load_yaml(Path(path))
    b = _map(raw.get("bench"), "bench", src, ("wiring", "amplitudes_v", "grid_ghz", "must_pass_ghz", "quick_ghz",
                                             "spare_fout_periods", "select_delay_case"))
    w = _map(b["wiring"], "bench.wiring", src, ("standard", "legacy"))
    cs = set(corners())
    for k in ("must_pass_ghz", "quick_ghz"):
        if not isinstance(b[k], dict) or not set(b[k]) <= cs:
            raise ParamError(f"{src}: 'bench.{k}' must map corners ({', '.join(sorted(cs))}) to GHz, got {b[k]!r}")
    sd = _map(b["select_delay_case"], "bench.select_delay_case", src, ("corner", "f_ghz", "fail_ps"))
    if sd["corner"] not in cs:
        raise ParamError(f"{src}: 'bench.select_delay_case.corner' must be one of {sorted(cs)}, got {sd['corner']!r}")
    return WiredBench(
        _wiring(w["standard"], "bench.wiring.standard", src), _wiring(w["legacy"], "bench.wiring.legacy", src),
        _freqs(b["amplitudes_v"], "bench.amplitudes_v", src), _freqs(b["grid_ghz"], "bench.grid_ghz", src),
        {c: _num(f, f"bench.must_pass_ghz.{c}", src) for c, f in b["must_pass_ghz"].items()},
        {c: _freqs(f, f"bench.quick_ghz.{c}", src) for c, f in b["quick_ghz"].items()},
        _int(b["spare_fout_periods"], "bench.spare_fout_periods", src),
        {"corner": sd["corner"], **{k: _num(sd[k], f"bench.select_delay_case.{k}", src)
                                    for k in ("f_ghz", "fail_ps")}})


@dataclass(frozen=True)
class Design:
    key: str
    top: str
    circuits: list
    probes: tuple[str, ...]          # DUT nets written to the wave file
    select: tuple[str, ...]          # nets whose levels enable the hold path

    def hold_enabled(self, w: dict) -> np.ndarray:
        """Signed margin (> 0 while the hold path is enabled) at each sample."""
        v = {n: w[f"v(xdut.{n.lower()})"] for n in self.select}
        if self.select == ("SEL", "SELB"):
            return v["SEL"] - v["SELB"]
        # today's window: hold path = series switches on ON and OFFB, each past its own mid level
        mid = {n: x - (x.max() + x.min()) / 2 for n, x in v.items()}
        return np.minimum(mid["ON"], mid["OFFB"])


def design(key: str, leaves: dict | None = None) -> Design:
    leaves = leaves or load_leaves()
    if key == "sq":
        s = swallow.load()
        return Design(key, s.name, swallow.circuits(s, leaves),
                      ("L", "LB", "SEL", "SELB", "CTL", "X2", "X2B", "K", "KB", "KW", "X3", "F", "CW_S1", "CW_FSEL_Q"),
                      ("SEL", "SELB"))
    if key == "dmp8_9":
        d = dmp_mod.load_dmp()
        return Design(key, d["name"], dmp_mod.circuits(leaves, d),
                      ("L", "LB", "ON", "ONB", "OFF", "OFFB", "CTL", "X2", "X2B"), ("ON", "OFFB"))
    raise ParamError(f"unknown 8/9 design '{key}' (one of {', '.join(DESIGNS)})")


def _crossings(t, v) -> np.ndarray:
    return np.sort(np.concatenate([rising_edges(t, v, 0.0), rising_edges(t, -v, 0.0)]))


def analyse(w: dict, dz: Design, T: float, vdd: float, t_mode: float, settle: int) -> dict:
    t = w["time"]
    clk = rising_edges(t, w["v(clk)"] - w["v(clkb)"], 0.0)
    fout = rising_edges(t, w["v(fout)"], vdd / 2)
    periods = list(zip(fout[:-1], fout[1:]))
    counts = clk_per_fout(clk, fout, T)
    low = [n for n, (a, e) in zip(counts, periods) if e < t_mode][settle:]
    high = [n for n, (a, e) in zip(counts, periods) if a > t_mode][settle:]
    counted = [a for a, e in periods if a > t_mode][settle:]
    t0 = counted[0] if counted else t[-1]
    en = dz.hold_enabled(w)
    ups, downs = rising_edges(t, en, 0.0), rising_edges(t, -en, 0.0)
    spans = []
    for a in ups[ups > t0]:
        e = downs[downs > a]
        if len(e):
            spans.append((float(a), float(e[0])))
    lx = _crossings(t, w["v(xdut.l)"] - w["v(xdut.lb)"])
    starts = []
    for a, _ in spans:
        prev = lx[lx < a]
        starts.append(float(a - prev[-1]) if len(prev) else float("nan"))
    return {"low": low, "high": high, "spans": spans, "hold_start_s": starts,
            "hold_min": hold_levels(t, w, spans, T)}


def _times(b: dict, bench: WiredBench, T: float) -> tuple[float, float]:
    """(MODE rise, end) of a wired count: settle + count + spare Fout periods per mode."""
    per_mode = b["settle_fout_periods"] + b["count_fout_periods"] + bench.spare_fout_periods
    t_mode = per_mode * 8 * T
    return t_mode, t_mode + per_mode * 9 * T


def stem_of(dz: Design, corner: str, f_ghz: float, amp: float) -> str:
    return f"{dz.key}_{corner}_{f_ghz:g}g_{amp:g}v"


def write_deck(dz: Design, corner: str, f_ghz: float, amp: float, wiring: Wiring, workdir: Path, *,
               bench: WiredBench | None = None, leaves: dict | None = None) -> Path:
    """Write one count of DESIGN at CORNER, F_GHZ and AMP volts per side with WIRING into WORKDIR: the
    flat netlist STEM_net.spice and the deck STEM.sp, which includes it by file name (a copy of both in
    another folder runs alone). Returns the deck."""
    bench = bench or load_bench()
    leaves = leaves or load_leaves()
    b = dmp_mod.load_dmp()["bench"]
    c = corners()[corner]
    T = 1e-9 / f_ghz
    t_mode, tstop = _times(b, bench, T)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    stem = stem_of(dz, corner, f_ghz, amp)
    text, _ = render_wired(dz.circuits, dz.top, wiring, f"{dz.top}_wired")
    (workdir / f"{stem}_net.spice").write_text(text)
    deck = render_bench("dmp_wired.sp.j2", title=stem, corner=c, netlist=f"{stem}_net.spice",
                        vcm=leaves["clock_in"]["vcm"], vamp=amp, f_ghz=f_ghz, t_mode=t_mode,
                        mode_high=c["vdd"], iref_ua=leaves["biased"]["iref_ua"],
                        ref=leaves["biased"]["ref"], dut=f"{dz.top}_wired", load_ff=b["load_ff"],
                        tstep=T / b["steps_per_clk"], tstop=tstop, wave=f"{stem}.txt", options="",
                        probes=[p.lower() for p in dz.probes], wiring=wiring.label())
    sp = workdir / f"{stem}.sp"
    sp.write_text(deck)
    return sp


def count(deck: Path, dz: Design, corner: str, f_ghz: float, amp: float, wiring: Wiring, *,
          bench: WiredBench | None = None) -> dict:
    """Run ngspice on a wired count DECK (write_deck, with the same DESIGN, CORNER, F_GHZ, AMP and WIRING)
    in its folder and judge it: the counts, d, the L level held, the hold start against L's crossing."""
    bench = bench or load_bench()
    b = dmp_mod.load_dmp()["bench"]
    c = corners()[corner]
    T = 1e-9 / f_ghz
    t_mode, tstop = _times(b, bench, T)
    deck = Path(deck)
    n_caps = len(caps(flatten(dz.circuits, dz.top), wiring))
    t0 = time.time()
    base = {"design": dz.key, "corner": corner, "f_ghz": f_ghz, "amp_v": amp,
            "wiring": wiring.label(), "wire_ff": wiring.net_ff, "wiring_caps": n_caps, "period_ps": T * 1e12,
            "vdd": c["vdd"]}
    try:
        meas = spice.run_deck(deck, timeout=3600)
    except spice.SimulationError as exc:
        # a deck ngspice gives up on (e.g. "timestep too small") is a point that does not count right
        last = [ln for ln in str(exc).splitlines() if "timestep" in ln.lower() or "error" in ln.lower()]
        return {**base, "counts_mode_low": [], "counts_mode_high": [], "select_widths_ps": [], "hold_min_diff_v": [],
                "hold_start_ps": [], "hold_start_margin_ps": None, "release_margin_ps": None,
                "ivdd_ma_mode_low": None, "ivdd_ma_mode_high": None, "power_mw": None,
                "levels_v": {}, "sim_s": round(time.time() - t0, 1), "d_ok": False, "holds": False, "pass": False,
                "error": (last[0] if last else str(exc).splitlines()[0]).strip()}
    wave = deck.parent / f"{deck.stem}.txt"
    w = spice.read_wrdata(wave)
    a = analyse(w, dz, T, c["vdd"], t_mode, b["settle_fout_periods"])
    # swings: 1st and 99th percentile of each probe after the first half of mode low
    keep = w["time"] > t_mode / 2
    levels = {n: [round(float(np.percentile(w[f"v(xdut.{n.lower()})"][keep], q)), 3) for q in (1, 99)] for n in dz.probes}
    wave.unlink()                   # waves are large; the json keeps what is judged
    widths = [e - x for x, e in a["spans"]]
    hs = [x * 1e12 for x in a["hold_start_s"]]
    rel = [h + (wd - T) * 1e12 for h, wd in zip(hs, widths)]
    r = {**base,
         "counts_mode_low": a["low"], "counts_mode_high": a["high"],
         "select_widths_ps": [x * 1e12 for x in widths],
         "hold_min_diff_v": [round(x, 3) for x in a["hold_min"]],
         "hold_start_ps": [round(x, 1) for x in hs],
         "hold_start_margin_ps": round(T / 2 * 1e12 - max(hs), 1) if hs else None,
         "release_margin_ps": round(T / 2 * 1e12 - max(rel), 1) if rel else None,
         # a supply measure ngspice did not give is an error naming it, never a NaN in a report
         "ivdd_ma_mode_low": -spice.measured(meas, "ivdd_avg", deck) * 1e3,
         "ivdd_ma_mode_high": -spice.measured(meas, "ivdd_avg9", deck) * 1e3,
         "levels_v": levels, "sim_s": round(time.time() - t0, 1)}
    r.update(dmp_checks(r, b["count_fout_periods"]))
    r["power_mw"] = round(max(r["ivdd_ma_mode_low"], r["ivdd_ma_mode_high"]) * c["vdd"], 3)
    return r


def run(dz: Design, corner: str, f_ghz: float, amp: float, wiring: Wiring, workdir: Path, *,
        bench: WiredBench | None = None, leaves: dict | None = None) -> dict:
    """One count of DESIGN at CORNER, F_GHZ and AMP volts per side with WIRING; run folder WORKDIR
    (write_deck, then count)."""
    bench = bench or load_bench()
    deck = write_deck(dz, corner, f_ghz, amp, wiring, workdir, bench=bench, leaves=leaves)
    return count(deck, dz, corner, f_ghz, amp, wiring, bench=bench)


def line(r: dict) -> str:
    """One printable line of a count."""
    if r.get("error"):
        return (f"{r['design']} {r['corner']} {r['f_ghz']:g} GHz {r['amp_v']:g} V +{r['wire_ff']:g} fF: FAIL "
                f"(ngspice stopped: {r['error']})")
    w = r["select_widths_ps"]
    dT = f"{min(w) / r['period_ps']:.3f}-{max(w) / r['period_ps']:.3f}" if w else "no hold"
    hs = r["hold_start_ps"]
    return (f"{r['design']} {r['corner']} {r['f_ghz']:g} GHz {r['amp_v']:g} V +{r['wire_ff']:g} fF: "
            f"{'PASS' if r['pass'] else 'FAIL'} low {sorted(set(r['counts_mode_low']))}x{len(r['counts_mode_low'])} "
            f"high {sorted(set(r['counts_mode_high']))}x{len(r['counts_mode_high'])} d/T {dT} "
            f"hold start {min(hs) if hs else '-'}-{max(hs) if hs else '-'} ps (T/2 {r['period_ps'] / 2:.0f}) "
            + (f"{r['ivdd_ma_mode_high']:.2f} mA" if r["ivdd_ma_mode_high"] is not None else "no supply current"))
