"""Bench runners for the CML leaves and the 8/9 prescaler (ngspice via psg.spice)."""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from .. import paths
from ..netlist import Circuit, render
from ..params import get, load_yaml
from .. import spice
from ..benches import diff_threshold, render_bench
from . import dmp as dmp_mod

CORNERS_YAML = paths.PARAMS / "corners.yaml"


def corners() -> dict:
    c = load_yaml(CORNERS_YAML)
    for k in c:
        for f in ("vdd", "temp"):
            get(c, f"{k}.{f}", src=CORNERS_YAML)
        get(c, f"{k}.mos", str, src=CORNERS_YAML)
    return c


def write_netlist(circuits: list[Circuit], folder: Path, stem: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.cdl").write_text(render(circuits, "cdl"))
    path = folder / f"{stem}.spice"
    path.write_text(render(circuits, "spice"))
    return path


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where v crosses level upwards (linear interpolation)."""
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def clk_per_fout(clk_edges: np.ndarray, fout_edges: np.ndarray, T: float) -> list[int]:
    """Clk rising edges in each Fout period [a, e), with every period's window shifted by one common
    amount so that its ends fall midway between Clk edges.

    Why: a Fout edge comes a fixed chain delay after a Clk edge. When that delay happens to be a whole
    number of periods (within picoseconds: measured on the tracking 8/9 without wiring at tt 0.5 GHz,
    0.3 V), raw windows [a, e) include or exclude the coincident Clk edge by solver noise, and a
    divider whose Fout periods were all exactly 9 T read 8, 9, 10. The shift is T/2 minus the Fout
    edges' circular mean phase after the Clk edge before them; it changes no count whose Fout edges
    keep their phase, and a Fout whose phase wanders by T/2 or more still reads as wrong counts."""
    if len(fout_edges) < 2:
        return []
    before = np.searchsorted(clk_edges, fout_edges, side="right") - 1
    ok = before >= 0
    shift = 0.0
    if ok.any():
        ph = 2 * np.pi * (fout_edges[ok] - clk_edges[before[ok]]) / T
        mean = np.arctan2(np.sin(ph).mean(), np.cos(ph).mean()) % (2 * np.pi)
        shift = T / 2 - mean * T / (2 * np.pi)
    return [int(np.sum((clk_edges >= a + shift) & (clk_edges < e + shift)))
            for a, e in zip(fout_edges[:-1], fout_edges[1:])]


def select_spans(t: np.ndarray, w: dict, t_from: float, select: tuple[str, str] = ("ON", "OFFB")
                 ) -> list[tuple[float, float]]:
    """(start, end) of each hold select starting after t_from. SELECT ('ON', 'OFFB'): the NAND-pair
    window, the hold path (series switches on ON and OFFB) is enabled while both are above their mid
    levels; its NAND outputs make before they break, so the track path (OFF) is back on a little
    before the hold path is cut (OFFB falls). ('SEL', 'SELB'): the tracking path's CMOS-driven
    selects, enabled while SEL is above SELB. Each edge is interpolated between samples on the
    signal that made it."""
    if select == ("SEL", "SELB"):
        xs = (w["v(xdut.sel)"] - w["v(xdut.selb)"],)
        hold = xs[0] > 0
    else:
        a, b = (w[f"v(xdut.{n.lower()})"] for n in select)
        xs = (a - (a.max() + a.min()) / 2, b - (b.max() + b.min()) / 2)
        hold = (xs[0] > 0) & (xs[1] > 0)

    def cross(k: int) -> float:       # boundary between samples k-1 and k
        for x in xs:
            if (x[k - 1] > 0) != (x[k] > 0):
                return float(t[k - 1] + x[k - 1] * (t[k] - t[k - 1]) / (x[k - 1] - x[k]))
        return float(t[k])
    out, start = [], None
    for k in range(1, len(t)):
        if hold[k] and not hold[k - 1]:
            start = cross(k)
        elif not hold[k] and hold[k - 1] and start is not None:
            if start > t_from:
                out.append((start, cross(k)))
            start = None
    return out


def hold_levels(t: np.ndarray, w: dict, spans: list[tuple[float, float]], T: float) -> list[float]:
    """min |L - LB| through each hold, from T/2 after it starts: the selective latch must keep a
    logic level, not let L and LB float together (the ÷2 after it would toggle or not by chance)."""
    vl = w["v(xdut.l)"] - w["v(xdut.lb)"]
    inside = [(t >= a + T / 2) & (t <= e) for a, e in spans]
    return [float(np.abs(vl[k]).min()) for k in inside if k.any()]


def count_times(b: dict, T: float) -> tuple[float, float]:
    """(MODE rise, end) of an 8/9 count run: settle + count Fout periods per mode, plus 2 spare
    periods each (start-up, and the mode-change period)."""
    per_mode = b["settle_fout_periods"] + b["count_fout_periods"]
    t_mode = (per_mode + 2) * 8 * T
    return t_mode, t_mode + (per_mode + 2) * 9 * T


def count_waves(w: dict, T: float, vdd: float, t_mode: float, tstop: float, b: dict,
                select: tuple[str, str] = ("ON", "OFFB")) -> dict:
    """From an 8/9 run's waves: Clk cycles per Fout period in each mode after the settling periods,
    the hold selects of the counted mode-high periods and the L level held through each."""
    t = w["time"]
    clk_edges = rising_edges(t, w["v(clk)"] - w["v(clkb)"], 0.0)
    fout_edges = rising_edges(t, w["v(fout)"], vdd / 2)
    periods = list(zip(fout_edges[:-1], fout_edges[1:]))
    counts = clk_per_fout(clk_edges, fout_edges, T)
    settle = b["settle_fout_periods"]
    low = [n for n, (a, e) in zip(counts, periods) if e < t_mode][settle:]
    high = [n for n, (a, e) in zip(counts, periods) if a > t_mode][settle:]
    # d and the hold are judged in the counted mode-high periods: like the count, they skip the
    # settling periods after the asynchronous MODE rise (the first pulse can start at any phase)
    counted = [a for a, e in periods if a > t_mode][settle:]
    spans = select_spans(t, w, counted[0] if counted else tstop, select)
    return {"low": low, "high": high, "spans": spans, "hold_min": hold_levels(t, w, spans, T)}


def dmp_deck(p: dict, d: dict, corner: str, f_ghz: float, workdir: Path) -> Path:
    """Write the 8/9 count bench of the schematic DMP into WORKDIR and return the deck: MODE low for
    settle+count Fout periods of 8, then high. The deck includes its netlist (STEM_net.spice, beside
    it) by file name, so a copy of both in another folder runs alone."""
    c = corners()[corner]
    b = d["bench"]
    T = 1e-9 / f_ghz
    t_mode, tstop = count_times(b, T)
    stem = f"dmp_{corner}_{f_ghz:g}g"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    net = write_netlist(dmp_mod.circuits(p, d), workdir, f"{stem}_net")
    deck = render_bench("dmp_count.sp.j2", title=stem, corner=c, netlist=net.name,
                        vcm=p["clock_in"]["vcm"], vamp=p["clock_in"]["vamp"], f_ghz=f_ghz,
                        t_mode=t_mode, mode_high=c["vdd"],
                        iref_ua=p["biased"]["iref_ua"], ref=p["biased"]["ref"], dut=d["name"],
                        load_ff=b["load_ff"], tstep=T / b["steps_per_clk"], tstop=tstop,
                        wave=f"{stem}.txt", options="")
    sp = workdir / f"{stem}.sp"
    sp.write_text(deck)
    return sp


def dmp_count(deck: Path, d: dict, corner: str, f_ghz: float) -> dict:
    """Run ngspice on an 8/9 count DECK (dmp_deck, at CORNER and F_GHZ) in its folder and read the
    waves: counts of Clk cycles per Fout period in each mode, select-pulse widths, the L level held
    through each hold, supply current."""
    c = corners()[corner]
    b = d["bench"]
    T = 1e-9 / f_ghz
    t_mode, tstop = count_times(b, T)
    deck = Path(deck)
    t0 = time.time()
    meas = spice.run_deck(deck, timeout=3600)
    w = spice.read_wrdata(deck.parent / f"{deck.stem}.txt")
    a = count_waves(w, T, c["vdd"], t_mode, tstop, b)
    widths = [e - x for x, e in a["spans"]]
    return {
        "corner": corner, "f_ghz": f_ghz, "period_ps": T * 1e12,
        "counts_mode_low": a["low"], "counts_mode_high": a["high"],
        "select_widths_ps": [x * 1e12 for x in widths],
        "hold_min_diff_v": [round(x, 3) for x in a["hold_min"]],
        # a supply measure ngspice did not give is an error naming it, never a NaN in a report
        "ivdd_ma_mode_low": -spice.measured(meas, "ivdd_avg", deck) * 1e3,
        "ivdd_ma_mode_high": -spice.measured(meas, "ivdd_avg9", deck) * 1e3,
        "sim_s": round(time.time() - t0, 1),
    }


def dmp_run(p: dict, d: dict, corner: str, f_ghz: float, workdir: Path) -> dict:
    """Simulate the DMP (dmp_deck, then dmp_count): MODE low for settle+count Fout periods of 8, then high."""
    return dmp_count(dmp_deck(p, d, corner, f_ghz, workdir), d, corner, f_ghz)


def max_passing_ghz(rows: list[dict], key: str = "pass") -> float | None:
    """Highest swept frequency whose row[KEY] holds with every lower swept frequency holding too. Several rows at
    one frequency (clock amplitudes): a failing one comes first, so the least over them counts."""
    best = None
    for r in sorted(rows, key=lambda r: (r["f_ghz"], bool(r[key]))):
        if not r[key]:
            break
        best = r["f_ghz"]
    return best


def dmp_checks(r: dict, need: int) -> dict:
    """The 8/9 verdict of a count run: d in [T, 1.5T) for every counted select, L held through
    every hold, and pass = exactly 8 then 9 over NEED periods each, with both of those."""
    lo, hi, w, h = r["counts_mode_low"], r["counts_mode_high"], r["select_widths_ps"], r["hold_min_diff_v"]
    d_ok = bool(w) and all(r["period_ps"] <= x < 1.5 * r["period_ps"] for x in w)
    holds = bool(h) and min(h) >= diff_threshold()
    ok = len(lo) >= need and len(hi) >= need and set(lo) == {8} and set(hi) == {9} and d_ok and holds
    return {"d_ok": d_ok, "holds": holds, "pass": ok}


def dmp_ok(r: dict, need: int) -> bool:
    """Exactly 8 then 9 over NEED periods each, d in [T, 1.5T), and L held through every hold."""
    return dmp_checks(r, need)["pass"]


LEAF_KINDS = ("fs_div2", "bdiv2_d2", "bdiv2_d4", "dfrbp_1")


def leaf_run(p: dict, kind: str, corner: str, f_ghz: float, workdir: Path) -> dict:
    """Toggle bench of one divide-by-2 into load_ff per output; returns swing, supply current,
    clock-to-output delay and whether every output period spans exactly 2 clock periods."""
    from . import biased_div2, fs_div2

    c = corners()[corner]
    b = p["bench"]
    T = 1e-9 / f_ghz
    stem = f"{kind}_{corner}_{f_ghz:g}g"
    workdir.mkdir(parents=True, exist_ok=True)
    if kind == "fs_div2":
        net = write_netlist(fs_div2.circuits(p), workdir, f"{stem}_net")
        clock, dut = "sine", "XDUT clk clkb q qb m mb vdd 0 psg_fs_div2"
    elif kind.startswith("bdiv2_"):
        drive = kind.split("_")[1]
        net = write_netlist(biased_div2.circuits(p), workdir, f"{stem}_net")
        clock, dut = "cmos", f"XDUT clk clkb q qb vbn vdd 0 {biased_div2.name(drive)}"
    elif kind == "dfrbp_1":
        net = paths.STDCELL_SPICE
        clock, dut = "cmos", "XDUT q qb clk qb vdd vdd 0 sg13g2_dfrbp_1"
    else:
        raise ValueError(f"unknown leaf bench '{kind}'")
    deck = render_bench("div2_toggle.sp.j2", title=stem, corner=c, netlist=str(Path(net).resolve()), clock=clock,
                        vcm=p["clock_in"]["vcm"], vamp=p["clock_in"]["vamp"], f_ghz=f_ghz, period=T,
                        iref_ua=p["biased"]["iref_ua"], ref=p["biased"]["ref"], dut=dut,
                        load_ff=b["load_ff"], tstep=T / b["steps_per_period"], tstop=b["cycles"] * T,
                        wave=f"{stem}.txt", t_meas=b["settle_cycles"] * T)
    t0 = time.time()
    meas = spice.run(deck, workdir, stem, timeout=3600)
    w = spice.read_wrdata(workdir / f"{stem}.txt")
    t = w["time"]
    keep = t >= b["settle_cycles"] * T
    ck = w["v(clk)"] - w["v(clkb)"] if clock == "sine" else w["v(clk)"] - c["vdd"] / 2
    q, qb = w["v(q)"][keep], w["v(qb)"][keep]
    vd = q - qb
    ck_edges = rising_edges(t[keep], ck[keep], 0.0)
    q_edges = rising_edges(t[keep], vd, 0.0)
    per_q = [int(np.sum((ck_edges >= a) & (ck_edges < e))) for a, e in zip(q_edges[:-1], q_edges[1:])]
    ok = len(per_q) >= (b["cycles"] - b["settle_cycles"]) // 2 - 2 and all(n == 2 for n in per_q)
    # delay: each Q crossing (either direction) to the latest preceding clock crossing
    ck_all = np.sort(np.concatenate([rising_edges(t[keep], ck[keep], 0.0), rising_edges(t[keep], -ck[keep], 0.0)]))
    q_all = np.sort(np.concatenate([q_edges, rising_edges(t[keep], -vd, 0.0)]))
    delays = [x - ck_all[ck_all < x].max() for x in q_all if np.any(ck_all < x)]
    return {
        "kind": kind, "corner": corner, "f_ghz": f_ghz, "divides": bool(ok), "out_periods": len(per_q),
        "swing_diff_pp": float(vd.max() - vd.min()), "v_high": float(q.max()), "v_low": float(q.min()),
        "i_supply_ua": -spice.measured(meas, "ivdd_avg", Path(workdir) / f"{stem}.log") * 1e6,
        "delay_ps": float(np.median(delays) * 1e12) if delays else float("nan"),
        "sim_s": round(time.time() - t0, 1),
    }
