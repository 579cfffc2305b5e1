"""Functional benches on the Magic RC-extracted leaf slices (the cell does what its Verilog model says).

python -m psg.verify.function [--cells a,b] [--corners tt,ss] [--sweep] [--jobs N]

Per cell: build/cells/<cell>/function.json, a layout PNG build/cells/<cell>/<cell>.png, and the
generated table reports/leaves.md (area next to sg13g2_dfrbp_1, schematic vs extracted numbers).
--sweep adds the extracted max toggle rate of the ÷2 leaves (slow: a sweep per corner).

Extracted netlists: build/cells/<cell>/pex/ when `make cells` left one there, otherwise extracted
into build/function/pex/<cell>/ by psg.context.extract_cell(cell, ...) (a separate root,
so the DRC/LVS report.json in build/cells/ is not replaced by a pex-only one).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import cpus, paths, spice
from ..circuits.sim import max_passing_ghz
from ..params import ParamError, get, load_yaml
from ..benches import DEV, FUNCTION_YAML, base, op_devices, op_result, render_bench, tail_devices

LEAVES_YAML = paths.PARAMS / "leaves.yaml"
REPORT = paths.ROOT / "reports" / "leaves.md"
DFRBP_W, DFRBP_H = 13.92, 3.78          # sg13g2_dfrbp_1 footprint (kit LEF), µm

DIV2 = ("psg_fs_div2", "psg_bdiv2_d2", "psg_bdiv2_d4")
# Demonstration ÷2s (registry(demo=True)): the same toggle bench in psg.build's checks and
# tests/test_rppd.py, not in the library's report, datasheets or tests/test_function.py.
DEMO_DIV2 = ("psg_bdiv2_r",)
SINE_CLOCKED = ("psg_fs_div2", "psg_bdiv2_r")    # ÷2s clocked at CML levels (clock_in sine), the others CMOS
LATCHES = ("psg_fs_latch", "psg_b_latch_d2", "psg_b_latch_d4", "psg_fs_latch_r")
FS_CLOCKED = ("psg_fs_latch", "psg_fs_latch_r")     # clocked at the input rate: clock_in levels
FFS = ("psg_win_ff",)
C2C = ("psg_c2c", "psg_c2c_diff")
CELLS = DIV2 + LATCHES + ("psg_sel_latch", "psg_ctrl_gate") + FFS + C2C
SCHEMATIC_KIND = {"psg_fs_div2": "fs_div2", "psg_bdiv2_d2": "bdiv2_d2", "psg_bdiv2_d4": "bdiv2_d4"}


# ---------------------------------------------------------------- parameters and netlists
def settings() -> dict:
    f = load_yaml(FUNCTION_YAML)
    src = FUNCTION_YAML
    for k in ("cml_high_below_vdd", "cml_low", "edge_ps", "logic_margin", "diff_threshold"):
        get(f, k, src=src, nonneg=True)
    for k in ("cycles", "settle_cycles", "steps_per_period", "delay_freq_ghz", "sweep_cycles",
              "sweep_settle_cycles"):
        get(f, f"div2.{k}", src=src, positive=True)
    get(f, "div2.sweep_freqs_ghz", list, src=src)
    for c in DIV2 + DEMO_DIV2:
        get(f, f"div2.check_freqs_ghz.{c}", list, src=src)
    get(f, "latch.pattern", list, src=src)
    for k in ("f_ghz", "cycles", "on_delay_periods", "window_periods", "on_width_periods",
              "pulse_every_periods", "first_pulse_period"):
        get(f, f"sel_latch.{k}", src=src, positive=True)
    get(f, "corners", list, src=src)
    return f


def leaves() -> dict:
    return load_yaml(LEAVES_YAML)


def corners() -> dict:
    return load_yaml(paths.PARAMS / "corners.yaml")


def extracted(cell: str, root: Path | None = None) -> tuple[Path, list[str]]:
    """(extracted netlist, [subckt, ports...]) of CELL placed between taps; extracts when absent."""
    from ..context import extract_cell
    roots = [root] if root is not None else [paths.BUILD / "cells", paths.BUILD / "function" / "pex"]
    for r in roots:
        rep = Path(r) / cell / "report.json"
        if rep.exists():
            d = json.loads(rep.read_text()).get("pex")
            if d and Path(d["netlist"]).exists():
                return Path(d["netlist"]), d["subckt"]
    r = extract_cell(cell, Path(roots[-1]))
    return Path(r["pex"]["netlist"]), r["pex"]["subckt"]


def dut_line(subckt: list[str], nodes: dict[str, str]) -> str:
    """X card of the extracted subcircuit with ports connected BY NAME (Magic's order varies)."""
    name, ports = subckt[0], subckt[1:]
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise ValueError(f"{name}: bench does not connect port(s) {missing}")
    return "XDUT " + " ".join(nodes[p] for p in ports) + f" {name}"


# ---------------------------------------------------------------- waveform helpers
def crossings(t: np.ndarray, v: np.ndarray, level: float = 0.0) -> np.ndarray:
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def hyst_rising(t: np.ndarray, v: np.ndarray, h: float) -> list[float]:
    """Times v rises through +h after having been below -h (glitches smaller than h ignored)."""
    out, low = [], v[0] < -h
    for k in range(1, len(v)):
        if v[k] < -h:
            low = True
        elif low and v[k] > h:
            out.append(float(t[k - 1] + (h - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])))
            low = False
    return out


def at(t: np.ndarray, v: np.ndarray, x: float) -> float:
    return float(np.interp(x, t, v))


def pwl(values: list[float], seg: float, edge: float, delay: float = 0.0) -> str:
    """Piecewise-linear source text: value[i] from delay + i*seg (edge-long ramps)."""
    pts = [(0.0, values[0])]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            t = delay + i * seg
            pts += [(t, values[i - 1]), (t + edge, values[i])]
    return "pwl(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


def pwl_times(events: list[tuple[float, float]], v0: float, edge: float) -> str:
    """PWL from (time, new value) events."""
    pts, cur = [(0.0, v0)], v0
    for tt, v in sorted(events):
        pts += [(tt, cur), (tt + edge, v)]
        cur = v
    return "pwl(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


def _bench_common(corner: str) -> dict:
    p = leaves()
    return {"corner": corners()[corner], "iref_ua": p["biased"]["iref_ua"], "ref": p["biased"]["ref"],
            "load_ff": p["bench"]["load_ff"]}


@dataclass(frozen=True)
class Bench:
    """An x_* bench written to disk (the *_bench functions below): its operating-point deck and its
    transient deck in one folder, the netlist included by absolute path and the waves written beside the
    transient deck, so a copy of both decks in another folder runs alone; INFO: what its judge needs."""
    op_deck: Path
    deck: Path
    devs: tuple
    info: dict

    def read_from(self, folder: Path) -> "Bench":
        """The same bench with its decks read from FOLDER (a copy made there)."""
        return replace(self, op_deck=Path(folder) / self.op_deck.name, deck=Path(folder) / self.deck.name)


def _write(template: str, workdir: Path, stem: str, info: dict, nodesets: dict | None = None, **kw) -> Bench:
    """Render an x_* bench into WORKDIR: STEM.sp (transient) and STEM_op.sp, its operating-point variant
    (op_only, bench/x_op.sp.j2: the DC point of its t=0 inputs, NODESETS on the outputs so a latch takes
    a state). The transient deck is unchanged by the second."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sub = kw["dut"].split()[-1]
    devs = op_devices(tail_devices(Path(kw["netlist"]).read_text(), sub))
    op_deck = workdir / f"{stem}_op.sp"
    op_deck.write_text(render_bench(template, title=f"{stem} (operating point)", wave="", op_only=True,
                                    op_devices=devs, nodesets=nodesets or {}, **kw))
    deck = workdir / f"{stem}.sp"
    deck.write_text(render_bench(template, title=stem, wave=f"{stem}.txt", op_only=False, **kw))
    return Bench(op_deck, deck, tuple(devs), info)


def _simulate(b: Bench) -> tuple[dict, dict]:
    """Run both decks of B; (measurements, waveforms). Measurements 'op' = op_result() (static supply,
    tail devices)."""
    op = op_result(spice.run_deck(b.op_deck, timeout=600), list(b.devs), b.op_deck.stem)
    meas = spice.run_deck(b.deck, timeout=1800)
    meas["op"] = op
    return meas, spice.read_wrdata(b.deck.parent / f"{b.deck.stem}.txt")


def _run(template: str, workdir: Path, stem: str, nodesets: dict | None = None, **kw) -> tuple[dict, dict]:
    """Render and run an x_* bench (_write, _simulate); (measurements, waveforms)."""
    return _simulate(_write(template, workdir, stem, {}, nodesets, **kw))


def state_nodesets(subckt: list[str], nodes: dict[str, str], netlist: Path, high: float, low: float) -> dict:
    """.nodeset for the operating point of a CML bench: Q (and the master output M, when the cell
    has one) high, QB / MB low; a port by its bench node, an internal net as xdut.<net>."""
    internal = {base(x) for ln in Path(netlist).read_text().splitlines() if (m := DEV.match(ln))
                for x in (m.group(2), m.group(3), m.group(4))}
    out = {}
    for net, v in (("Q", high), ("QB", low), ("M", high), ("MB", low)):
        if net in subckt[1:]:
            out[nodes[net]] = v
        elif net in internal:
            out[f"xdut.{net}"] = v
    return out


def edges(t: np.ndarray, v: np.ndarray, level: float = 0.0) -> np.ndarray:
    """Times V crosses LEVEL in either direction."""
    return np.sort(np.concatenate([crossings(t, v, level), crossings(t, -v, -level)]))


def delays_after(out_times, events) -> list[float]:
    """For each output crossing, the time since the latest input event before it."""
    ev = np.sort(np.asarray(list(events), dtype=float))
    return [float(x - ev[ev < x].max()) for x in out_times if np.any(ev < x)]


def median_ps(ds: list[float]) -> float | None:
    return round(float(np.median(ds)) * 1e12, 1) if ds else None


def avg_ua(t: np.ndarray, i: np.ndarray, t0: float = 0.0) -> float:
    """Average DUT supply current (µA) from the bench's i(vdd) column, from T0 to the end."""
    k = t >= t0
    return round(float(-np.trapezoid(i[k], t[k]) / (t[k][-1] - t[k][0])) * 1e6, 2)


def pwl_events(values: list[float], seg: float, edge: float, delay: float = 0.0) -> list[float]:
    """Mid-ramp times of the changes of a pwl() source."""
    return [delay + i * seg + edge / 2 for i in range(1, len(values)) if values[i] != values[i - 1]]


def bench_figures(meas: dict, t: np.ndarray, ivdd: np.ndarray, delays: list[float], t0: float = 0.0,
                  point: str = "") -> dict:
    """The keys every x_tran bench adds to its result: delay_ps (median input->output, None when
    no output crossed), delays_n, i_cell_ua (average DUT supply over the bench from T0),
    i_static_ua and tail (operating point), bench_point (words: where it was measured)."""
    return {"delay_ps": median_ps(delays), "delays_n": len(delays), "i_cell_ua": avg_ua(t, ivdd, t0),
            "i_static_ua": meas["op"]["i_static_ua"], "tail": meas["op"]["tail"], "bench_point": point}


def _cml(c: dict, f: dict, bit: int) -> float:
    return c["vdd"] - f["cml_high_below_vdd"] if bit else f["cml_low"]


# ---------------------------------------------------------------- ÷2 leaves
def div2_run(cell: str, netlist: Path, subckt: list[str], corner: str, f_ghz: float, workdir: Path,
             cycles: int | None = None, settle: int | None = None, stem: str | None = None,
             nodes: dict[str, str] | None = None) -> dict:
    """Toggle bench on the extracted ÷2: divides (every output period spans exactly 2 clock
    periods), swing, currents, clock-to-output delay. NODES: port -> bench node for a DUT whose
    ports are not the leaves' (the kit's sg13g2_dfrbp_1 wired as a toggle: D on QB, psg/verify/reference.py)."""
    f, p = settings(), leaves()
    b = f["div2"]
    cycles, settle = cycles or b["cycles"], settle or b["settle_cycles"]
    c = corners()[corner]
    T = 1e-9 / f_ghz
    clock = "sine" if cell in SINE_CLOCKED else "cmos"
    nodes = nodes or {"CK": "clk", "CKB": "clkb", "Q": "q", "QB": "qb", "M": "m", "MB": "mb", "VBN": "vbn",
                      "VDD": "vdd", "VSS": "0"}
    stem = stem or f"div2_{corner}_{f_ghz:g}g"
    t0 = time.time()
    meas, w = _run("x_div2.sp.j2", workdir, stem,
                   nodesets=state_nodesets(subckt, nodes, netlist, c["vdd"], f["cml_low"]),
                   netlist=str(Path(netlist).resolve()), clock=clock,
                   vcm=p["clock_in"]["vcm"], vamp=p["clock_in"]["vamp"], f_ghz=f_ghz, period=T,
                   dut=dut_line(subckt, nodes), tstep=T / b["steps_per_period"], tstop=cycles * T,
                   t_meas=settle * T, **_bench_common(corner))
    t = w["time"]
    keep = t >= settle * T
    ck = w["v(clk)"] - w["v(clkb)"] if clock == "sine" else w["v(clk)"] - c["vdd"] / 2
    q, qb = w["v(q)"][keep], w["v(qb)"][keep]
    vd = q - qb
    tk = t[keep]
    ck_edges = crossings(tk, ck[keep])
    q_edges = np.array(hyst_rising(tk, vd, f["diff_threshold"]))
    per_q = [int(np.sum((ck_edges >= a) & (ck_edges < e))) for a, e in zip(q_edges[:-1], q_edges[1:])]
    need = (cycles - settle) // 2 - 1       # every full output period after settling
    ok = len(per_q) >= need and all(n == 2 for n in per_q)
    ck_all = np.sort(np.concatenate([crossings(tk, ck[keep]), crossings(tk, -ck[keep])]))
    q_all = np.sort(np.concatenate([crossings(tk, vd), crossings(tk, -vd)]))
    delays = [x - ck_all[ck_all < x].max() for x in q_all if np.any(ck_all < x)]
    # a supply measure ngspice did not give is an error naming it, never a NaN in a report
    i_dut = -spice.measured(meas, "ivdd_avg") * 1e6
    i_ref = -spice.measured(meas, "iref_avg") * 1e6
    return {"cell": cell, "corner": corner, "f_ghz": f_ghz, "divides": bool(ok), "out_periods": len(per_q),
            "clock_periods_per_out_period": sorted(set(per_q)), "need_out_periods": need,
            "swing_diff_pp": float(vd.max() - vd.min()), "v_high": float(q.max()), "v_low": float(q.min()),
            "i_cell_ua": i_dut, "i_supply_ua": i_dut + i_ref,
            "delay_ps": float(np.median(delays) * 1e12) if delays else float("nan"),
            "i_static_ua": meas["op"]["i_static_ua"], "tail": meas["op"]["tail"],
            "sim_s": round(time.time() - t0, 1)}


def max_toggle(points: list[dict], key: str = "divides") -> float | None:
    """Highest frequency that divides with every lower swept point dividing too (None if the
    lowest fails): the sweep rule of psg.circuits.sim.max_passing_ghz on the 'divides' verdict."""
    return max_passing_ghz(points, key)


# ---------------------------------------------------------------- latches
def latch_bench(cell: str, netlist: Path, subckt: list[str], corner: str, workdir: Path,
                stem: str | None = None) -> Bench:
    """The latch bench written to disk (latch_result judges it)."""
    f, p = settings(), leaves()
    c = corners()[corner]
    seg, edge = f["latch"]["seg_ps"][cell] * 1e-12, f["edge_ps"] * 1e-12
    pat = [tuple(x) for x in f["latch"]["pattern"]]
    if cell in FS_CLOCKED:         # clocked like the input-rate stage: clock_in levels
        hi, lo = p["clock_in"]["vcm"] + p["clock_in"]["vamp"], p["clock_in"]["vcm"] - p["clock_in"]["vamp"]
    else:                          # biased latches: CMOS clocks from the converter
        hi, lo = c["vdd"], 0.0
    ck = [hi if s[0] else lo for s in pat]
    ckb = [lo if s[0] else hi for s in pat]
    d = [_cml(c, f, s[1]) for s in pat]
    db = [_cml(c, f, 1 - s[1]) for s in pat]
    srcs = [f"VCK ck 0 {pwl(ck, seg, edge)}", f"VCKB ckb 0 {pwl(ckb, seg, edge)}",
            f"VD d 0 {pwl(d, seg, edge)}", f"VDB db 0 {pwl(db, seg, edge)}"]
    nodes = {"CK": "ck", "CKB": "ckb", "D": "d", "DB": "db", "Q": "q", "QB": "qb", "VBN": "vbn",
             "VDD": "vdd", "VSS": "0"}
    return _write("x_tran.sp.j2", workdir, stem or f"latch_{corner}",
                  {"cell": cell, "corner": corner, "seg": seg, "edge": edge, "pat": pat},
                  nodesets=state_nodesets(subckt, nodes, netlist, c["vdd"], f["cml_low"]),
                  what="latch: transparent on CK, holds on CKB",
                  netlist=str(Path(netlist).resolve()), dut=dut_line(subckt, nodes), sources=srcs,
                  loads=["q", "qb"], probes=["ck", "ckb", "d", "q", "qb"], tstep=seg / 100,
                  tstop=len(pat) * seg, **_bench_common(corner))


def latch_run(cell: str, netlist: Path, subckt: list[str], corner: str, workdir: Path,
              stem: str | None = None) -> dict:
    """Transparent while CK is high (Q follows every D change), holds while CKB is high (Q keeps
    the last value D had while transparent, whatever D does)."""
    return latch_result(latch_bench(cell, netlist, subckt, corner, workdir, stem))


def latch_result(b: Bench) -> dict:
    """Run the latch bench B (latch_bench) and judge it (latch_run)."""
    f = settings()
    cell, corner, seg, edge, pat = (b.info[k] for k in ("cell", "corner", "seg", "edge", "pat"))
    t0 = time.time()
    meas, w = _simulate(b)
    t, vd = w["time"], w["v(q)"] - w["v(qb)"]
    rows, state = [], None
    for i, (ckv, dv) in enumerate(pat):
        if ckv:
            state = dv
        if state is None:
            continue
        v = at(t, vd, (i + 0.95) * seg)
        good = v > f["diff_threshold"] if state else v < -f["diff_threshold"]
        rows.append({"segment": i, "ck": ckv, "d": dv, "expect_q": state, "q_diff_v": round(v, 4), "ok": bool(good)})
    tr = [r for r in rows if r["ck"]]
    hd = [r for r in rows if not r["ck"]]
    # clock->Q: output crossings whose latest input event is the CK rise (D differs from the held
    # state); D->Q: those whose latest event is a D change while transparent
    ck_up = [(i * seg + edge / 2) for i in range(1, len(pat)) if pat[i][0] and not pat[i - 1][0]]
    d_ev = [(i * seg + edge / 2) for i in range(1, len(pat)) if pat[i][1] != pat[i - 1][1]]
    ev = sorted([(x, "ck") for x in ck_up] + [(x, "d") for x in d_ev] +
                [(i * seg + edge / 2, "ckdown") for i in range(1, len(pat)) if pat[i - 1][0] and not pat[i][0]])
    ck_q, d_q = [], []
    for x in edges(t, vd):
        before = [e for e in ev if e[0] < x]
        if before:
            (ck_q if before[-1][1] == "ck" else d_q if before[-1][1] == "d" else []).append(x - before[-1][0])
    fig = bench_figures(meas, t, w["i(vdd)"], ck_q, point=f"latch pattern, {seg * 1e12:g} ps segments")
    fig["d_to_q_ps"] = median_ps(d_q)
    return {"cell": cell, "corner": corner,
            "transparent": all(r["ok"] for r in tr), "holds": all(r["ok"] for r in hd),
            "pass": all(r["ok"] for r in rows) and bool(tr) and bool(hd), "segments": rows,
            "swing_diff_pp": float(vd.max() - vd.min()), **fig, "sim_s": round(time.time() - t0, 1)}


# ---------------------------------------------------------------- selective latch
def sel_bench(netlist: Path, subckt: list[str], corner: str, workdir: Path, pulses: bool = True,
              stem: str | None = None) -> Bench:
    """The selective latch bench written to disk (sel_result judges it)."""
    f, p = settings(), leaves()
    s = f["sel_latch"]
    c = corners()[corner]
    T = 1e-9 / s["f_ghz"]
    edge = f["edge_ps"] * 1e-12
    hi, lo = _cml(c, f, 1), _cml(c, f, 0)
    on_ev, off_ev, expect = [], [], []
    k = s["first_pulse_period"]
    while pulses and k + s["on_width_periods"] + s["window_periods"] + 2 < s["cycles"]:
        t_on = (k + s["on_delay_periods"]) * T
        t_off = t_on + s["window_periods"] * T
        on_ev += [(t_on, 1), (t_on + s["on_width_periods"] * T, 0)]
        off_ev += [(t_off, 1), (t_off + s["on_width_periods"] * T, 0)]
        expect.append(k + 1)
        k += s["pulse_every_periods"]

    def src(name, node, ev, inv):
        return f"{name} {node} 0 " + pwl_times([(a, lo if (v ^ inv) == 0 else hi) for a, v in ev],
                                               hi if inv else lo, edge)
    srcs = [f"VCK clk 0 sin({p['clock_in']['vcm']} {p['clock_in']['vamp']} {s['f_ghz']}g 0 0 0)",
            f"VCKB clkb 0 sin({p['clock_in']['vcm']} {p['clock_in']['vamp']} {s['f_ghz']}g 0 0 180)",
            src("VON", "on", on_ev, 0), src("VONB", "onb", on_ev, 1),
            src("VOFF", "off", off_ev, 0), src("VOFFB", "offb", off_ev, 1)]
    nodes = {"CLK": "clk", "CLKB": "clkb", "ON": "on", "ONB": "onb", "OFF": "off", "OFFB": "offb",
             "Q": "q", "QB": "qb", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    return _write("x_tran.sp.j2", workdir, stem or f"sel_{corner}" + ("" if pulses else "_nopulse"),
                  {"corner": corner, "pulses": pulses, "on_ev": on_ev, "off_ev": off_ev, "expect": expect},
                  nodesets=state_nodesets(subckt, nodes, netlist, c["vdd"], f["cml_low"]),
                  what="selective latch: one pulse swallowed per control pulse",
                  netlist=str(Path(netlist).resolve()), dut=dut_line(subckt, nodes), sources=srcs,
                  loads=["q", "qb"], probes=["clk", "clkb", "on", "off", "q", "qb"],
                  tstep=T / s["steps_per_period"], tstop=s["cycles"] * T, **_bench_common(corner))


def sel_run(netlist: Path, subckt: list[str], corner: str, workdir: Path, pulses: bool = True,
            stem: str | None = None) -> dict:
    """Sine clock; ON rises shortly after a CLK rise, OFF window_periods later, as the control
    window drives them. Exactly one Q pulse (the CLK rise after ON) is missing per control pulse,
    none without control pulses."""
    return sel_result(sel_bench(netlist, subckt, corner, workdir, pulses, stem))


def sel_result(b: Bench) -> dict:
    """Run the selective latch bench B (sel_bench) and judge it (sel_run)."""
    f = settings()
    s = f["sel_latch"]
    T = 1e-9 / s["f_ghz"]
    corner, pulses, on_ev, off_ev, expect = (b.info[k] for k in ("corner", "pulses", "on_ev", "off_ev", "expect"))
    t0 = time.time()
    meas, w = _simulate(b)
    t = w["time"]
    vd = w["v(q)"] - w["v(qb)"]
    q_up = np.array(hyst_rising(t, vd, f["diff_threshold"]))
    # CLK rises at k*T (sine, phase 0); a Q rise belongs to the CLK rise before it, within T/2
    lastk = s["cycles"] - 1
    seen = {int(np.floor(x / T)) for x in q_up if (x / T) % 1.0 < 0.5}
    extra = [float(x * 1e12) for x in q_up if (x / T) % 1.0 >= 0.5]
    missing = [kk for kk in range(s["settle_cycles"], lastk) if kk not in seen]
    keep = t >= s["settle_cycles"] * T
    # while ON & !OFF the hold pair must keep the state: |Q - QB| stays a logic level through the
    # held period (from half a period after ON rises to OFF), not just "no new Q rise"
    hold_min = []
    for a, b in zip(on_ev[0::2], off_ev[0::2]):
        w_ = (t >= a[0] + T / 2) & (t <= b[0])
        hold_min.append(float(np.abs(vd[w_]).min()))
    held = all(h >= f["diff_threshold"] for h in hold_min)
    return {"cell": "psg_sel_latch", "corner": corner, "f_ghz": s["f_ghz"], "control_pulses": len(expect),
            "swallowed_periods": missing, "expected_swallowed": expect,
            "stray_q_rises_ps": extra, "hold_min_diff_v": [round(h, 3) for h in hold_min], "holds": held,
            "pass": missing == expect and not extra and held,
            "swing_diff_pp": float(vd[keep].max() - vd[keep].min()),
            # clock->Q: each output crossing after settling, from the latest CLK/CLKB crossing (k T/2)
            **bench_figures(meas, t, w["i(vdd)"], delays_after(
                edges(t[keep], vd[keep]), np.arange(1, 2 * s["cycles"] + 1) * T / 2),
                t0=s["settle_cycles"] * T,
                point=f"{s['f_ghz']:g} GHz sine clock" + (", control pulses" if pulses else "")),
            "sim_s": round(time.time() - t0, 1)}


# ---------------------------------------------------------------- control gate
def gate_run(netlist: Path, subckt: list[str], corner: str, workdir: Path, stem: str | None = None) -> dict:
    """Slow transient through every input combination: CTL = AND of the inputs, CTLB = !CTL, CMOS levels."""
    from ..circuits.ctrl_gate import INPUTS
    f = settings()
    c = corners()[corner]
    seg, edge = f["ctrl_gate"]["seg_ps"] * 1e-12, f["edge_ps"] * 1e-12
    n_in = len(INPUTS)
    combos = [tuple((n >> b) & 1 for b in reversed(range(n_in))) for n in range(2 ** n_in)]
    srcs = [f"V{name} {name.lower()} 0 {pwl([c['vdd'] * x[i] for x in combos], seg, edge)}"
            for i, name in enumerate(INPUTS)]
    nodes = {**{x: x.lower() for x in INPUTS}, "CTL": "ctl", "CTLB": "ctlb", "VBN": "vbn",
             "VDD": "vdd", "VSS": "0"}
    stem = stem or f"gate_{corner}"
    t0 = time.time()
    meas, w = _run("x_tran.sp.j2", workdir, stem, what="control gate truth table",
                netlist=str(Path(netlist).resolve()), dut=dut_line(subckt, nodes), sources=srcs,
                loads=["ctl", "ctlb"], probes=[*(x.lower() for x in INPUTS), "ctl", "ctlb"], tstep=seg / 50,
                tstop=len(combos) * seg, **_bench_common(corner))
    t, m = w["time"], f["logic_margin"] * c["vdd"]
    rows = []
    for i, x in enumerate(combos):
        want = int(all(x))
        ctl, ctlb = at(t, w["v(ctl)"], (i + 0.95) * seg), at(t, w["v(ctlb)"], (i + 0.95) * seg)

        def lvl(v, bit):
            return v > c["vdd"] - m if bit else v < m
        rows.append({"inputs": "".join(map(str, x)), "ctl": round(ctl, 3), "ctlb": round(ctlb, 3),
                     "ok": bool(lvl(ctl, want) and lvl(ctlb, 1 - want))})
    # input->output: CTL/CTLB crossings of VDD/2 from the latest input change
    ev = sorted({x for i in range(n_in) for x in pwl_events([v[i] for v in combos], seg, edge)})
    out = np.concatenate([edges(t, w["v(ctl)"], c["vdd"] / 2), edges(t, w["v(ctlb)"], c["vdd"] / 2)])
    return {"cell": "psg_ctrl_gate", "corner": corner, "pass": all(r["ok"] for r in rows), "rows": rows,
            **bench_figures(meas, t, w["i(vdd)"], delays_after(out, ev),
                            point=f"truth table, {seg * 1e12:g} ps per input combination"),
            "sim_s": round(time.time() - t0, 1)}


# ---------------------------------------------------------------- CML to CMOS
def c2c_bench(cell: str, netlist: Path, subckt: list[str], corner: str, workdir: Path,
              stem: str | None = None) -> Bench:
    """The CML-to-CMOS bench written to disk (c2c_result judges it)."""
    f = settings()
    c = corners()[corner]
    cc = f["c2c"]
    lv = cc[cell]
    seg, edge = cc["seg_ps"] * 1e-12, f["edge_ps"] * 1e-12
    hi, lo = c["vdd"] - lv["in_high_below_vdd"], lv["in_low"]
    vin = [hi if b else lo for b in cc["pattern"]]
    vinb = [lo if b else hi for b in cc["pattern"]]
    srcs = [f"VIN in 0 {pwl(vin, seg, edge)}", f"VINB inb 0 {pwl(vinb, seg, edge)}"]
    nodes = {"IN": "in", "INB": "inb", "OUT": "out", "OUTB": "outb", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    return _write("x_tran.sp.j2", workdir, stem or f"c2c_{corner}",
                  {"cell": cell, "corner": corner, "seg": seg, "edge": edge, "vin": vin, "levels": [lo, hi]},
                  what="CML to CMOS: OUT follows IN",
                  netlist=str(Path(netlist).resolve()), dut=dut_line(subckt, nodes), sources=srcs,
                  loads=["out", "outb"], probes=["in", "inb", "out", "outb"], tstep=seg / 50,
                  tstop=len(vin) * seg, **_bench_common(corner))


def c2c_run(cell: str, netlist: Path, subckt: list[str], corner: str, workdir: Path,
            stem: str | None = None) -> dict:
    """OUT follows IN and OUTB follows INB at full CMOS levels."""
    return c2c_result(c2c_bench(cell, netlist, subckt, corner, workdir, stem))


def c2c_result(b: Bench) -> dict:
    """Run the CML-to-CMOS bench B (c2c_bench) and judge it (c2c_run)."""
    f = settings()
    cc = f["c2c"]
    cell, corner, seg, edge, vin, (lo, hi) = (b.info[k] for k in ("cell", "corner", "seg", "edge", "vin", "levels"))
    c = corners()[corner]
    t0 = time.time()
    meas, w = _simulate(b)
    t, m = w["time"], f["logic_margin"] * c["vdd"]
    rows = []
    for i, b in enumerate(cc["pattern"]):
        o, ob = at(t, w["v(out)"], (i + 0.95) * seg), at(t, w["v(outb)"], (i + 0.95) * seg)
        ok = (o > c["vdd"] - m and ob < m) if b else (o < m and ob > c["vdd"] - m)
        rows.append({"in": b, "out": round(o, 3), "outb": round(ob, 3), "ok": bool(ok)})
    out = np.concatenate([edges(t, w["v(out)"], c["vdd"] / 2), edges(t, w["v(outb)"], c["vdd"] / 2)])
    return {"cell": cell, "corner": corner, "in_levels_v": [lo, hi],
            "pass": all(r["ok"] for r in rows), "rows": rows,
            **bench_figures(meas, t, w["i(vdd)"], delays_after(out, pwl_events(vin, seg, edge)),
                            point=f"input pattern, {seg * 1e12:g} ps per bit"),
            "sim_s": round(time.time() - t0, 1)}


# ---------------------------------------------------------------- window flip-flops
def ff_bench(cell: str, netlist: Path, subckt: list[str], corner: str, workdir: Path,
             stem: str | None = None) -> Bench:
    """The flip-flop bench written to disk (ff_result judges it)."""
    f, p = settings(), leaves()
    s = f["win_ff"]
    c = corners()[corner]
    T = 1e-9 / s["f_ghz"]
    edge = f["edge_ps"] * 1e-12
    pat = s["pattern"][:s["cycles"]]
    d = [_cml(c, f, b) for b in pat]
    db = [_cml(c, f, 1 - b) for b in pat]
    srcs = [f"VCK ck 0 sin({p['clock_in']['vcm']} {p['clock_in']['vamp']} {s['f_ghz']}g 0 0 0)",
            f"VCKB ckb 0 sin({p['clock_in']['vcm']} {p['clock_in']['vamp']} {s['f_ghz']}g 0 0 180)",
            f"VD d 0 {pwl(d, T, edge, s['d_change_periods'] * T)}",
            f"VDB db 0 {pwl(db, T, edge, s['d_change_periods'] * T)}"]
    nodes = {"CK": "ck", "CKB": "ckb", "D": "d", "DB": "db", "Q": "q", "QB": "qb", "S": "s", "SB": "sb",
             "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    return _write("x_tran.sp.j2", workdir, stem or f"ff_{corner}", {"cell": cell, "corner": corner},
                  nodesets=state_nodesets(subckt, nodes, netlist, c["vdd"], f["cml_low"]),
                  what="flip-flop: Q takes D at CK rise",
                  netlist=str(Path(netlist).resolve()), dut=dut_line(subckt, nodes), sources=srcs,
                  loads=["q", "qb"], probes=["ck", "ckb", "d", "q", "qb"], tstep=T / s["steps_per_period"],
                  tstop=len(pat) * T, **_bench_common(corner))


def ff_run(cell: str, netlist: Path, subckt: list[str], corner: str, workdir: Path,
           stem: str | None = None) -> dict:
    """Sine clock; D changes d_change_periods after each CK rise. Q must equal D-at-the-last-CK-rise
    when read at sample_phase of the period, and not move between that read and the next rise."""
    return ff_result(ff_bench(cell, netlist, subckt, corner, workdir, stem))


def ff_result(b: Bench) -> dict:
    """Run the flip-flop bench B (ff_bench) and judge it (ff_run)."""
    f = settings()
    s = f["win_ff"]
    T = 1e-9 / s["f_ghz"]
    pat = s["pattern"][:s["cycles"]]
    cell, corner = b.info["cell"], b.info["corner"]
    t0 = time.time()
    meas, w = _simulate(b)
    t, vd = w["time"], w["v(q)"] - w["v(qb)"]
    h = f["diff_threshold"]
    rows = []
    for k in range(max(1, s["settle_cycles"]), len(pat)):
        want = pat[k - 1]            # D at the rise k*T was set at (k-1+d_change)*T
        v = at(t, vd, (k + s["sample_phase"]) * T)
        rows.append({"rise": k, "expect_q": want, "q_diff_v": round(v, 4),
                     "ok": bool(v > h if want else v < -h)})
    keep = t >= s["settle_cycles"] * T
    moves = np.concatenate([hyst_rising(t[keep], vd[keep], h), hyst_rising(t[keep], -vd[keep], h)])
    late = [float(x * 1e12) for x in moves if (x / T) % 1.0 >= s["sample_phase"]]
    # clock->Q: output crossings after settling, from the latest CK rise (k T)
    return {"cell": cell, "corner": corner, "captures": all(r["ok"] for r in rows),
            "q_moves_after_read_ps": late, "pass": all(r["ok"] for r in rows) and not late,
            "rows": rows, "swing_diff_pp": float(vd[keep].max() - vd[keep].min()),
            **bench_figures(meas, t, w["i(vdd)"], delays_after(edges(t[keep], vd[keep]),
                                                               np.arange(1, len(pat) + 1) * T),
                            t0=s["settle_cycles"] * T, point=f"{s['f_ghz']:g} GHz sine clock"),
            "sim_s": round(time.time() - t0, 1)}


# ---------------------------------------------------------------- per cell
def check(cell: str, corner: str, workdir: Path, netlist: Path | None = None,
          subckt: list[str] | None = None) -> dict:
    """The functional verdict of CELL at CORNER on its extracted netlist."""
    if netlist is None:
        netlist, subckt = extracted(cell)
    f = settings()
    if cell in DIV2 + DEMO_DIV2:
        runs = [div2_run(cell, netlist, subckt, corner, fg, workdir) for fg in f["div2"]["check_freqs_ghz"][cell]]
        return {"cell": cell, "corner": corner, "pass": all(r["divides"] for r in runs), "runs": runs}
    if cell in LATCHES:
        return latch_run(cell, netlist, subckt, corner, workdir)
    if cell == "psg_sel_latch":
        a = sel_run(netlist, subckt, corner, workdir, pulses=True)
        b = sel_run(netlist, subckt, corner, workdir, pulses=False)
        return {"cell": cell, "corner": corner, "pass": a["pass"] and b["pass"], "with_pulses": a,
                "without_pulses": b}
    if cell == "psg_ctrl_gate":
        return gate_run(netlist, subckt, corner, workdir)
    if cell in C2C:
        return c2c_run(cell, netlist, subckt, corner, workdir)
    if cell in FFS:
        return ff_run(cell, netlist, subckt, corner, workdir)
    raise ValueError(f"no functional bench for {cell}")


def schematic_leaf(kind: str, corner: str, f_ghz: float) -> dict | None:
    """Schematic toggle numbers of a ÷2 leaf: build/circuits/results.json, else leaf_run."""
    res = paths.BUILD / "circuits" / "results.json"
    if res.exists():
        for r in json.loads(res.read_text()):
            if r.get("what") == "leaf" and r["kind"] == kind and r["corner"] == corner and r["f_ghz"] == f_ghz:
                return dict(r, source="build/circuits/results.json")
    from ..circuits import load_leaves
    from ..circuits.sim import leaf_run
    r = leaf_run(load_leaves(), kind, corner, f_ghz, paths.BUILD / "function" / "schematic" / kind)
    return dict(r, source="psg.circuits.sim.leaf_run (this run)")


def schematic_max_toggle(kind: str, corner: str) -> float | None:
    res = paths.BUILD / "circuits" / "results.json"
    if not res.exists():
        return None
    pts = [r for r in json.loads(res.read_text()) if r.get("what") == "leaf" and r["kind"] == kind
           and r["corner"] == corner]
    return max_toggle(pts) if pts else None


def cell_area(cell: str) -> dict:
    from ..cells import registry
    from ..template import load as load_template
    w, h = registry(demo=True)[cell].width, load_template().height
    a = w * h
    return {"width_um": w, "height_um": h, "area_um2": round(a, 3),
            "ratio_to_dfrbp_1": round(a / (DFRBP_W * DFRBP_H), 3)}


def picture(cell: str, netlist: Path) -> dict:
    """Layout PNG of the cell (its own GDS, next to the extraction) in build/cells/<cell>/."""
    gds = Path(netlist).parent.parent / f"{cell}.gds"
    try:
        from ..views.png import render
        png = render(gds, paths.BUILD / "cells" / cell / f"{cell}.png", topcell=cell)
        return {"png": str(png.relative_to(paths.ROOT)) if png.is_relative_to(paths.ROOT) else str(png)}
    except Exception as exc:      # a missing picture is reported, not fatal
        return {"png_error": f"{type(exc).__name__}: {exc}"}


def run_cell(cell: str, cs: list[str], sweep: bool, pics: dict | None = None) -> dict:
    netlist, subckt = extracted(cell)
    cdir = paths.BUILD / "cells" / cell
    work = paths.BUILD / "function" / "sim" / cell
    t0 = time.time()
    out = {"cell": cell, "netlist": str(netlist), **cell_area(cell), "corners": {}}
    out.update(pics if pics is not None else picture(cell, netlist))
    f = settings()
    for c in cs:
        r = check(cell, c, work / c, netlist, subckt)
        entry = {"function": r}
        if cell in DIV2:
            fd = f["div2"]["delay_freq_ghz"]
            ext = next((x for x in r["runs"] if x["f_ghz"] == fd), None) or \
                div2_run(cell, netlist, subckt, c, fd, work / c)
            entry["extracted"] = {k: ext[k] for k in ("f_ghz", "divides", "swing_diff_pp", "v_high", "v_low",
                                                      "i_cell_ua", "i_supply_ua", "delay_ps", "i_static_ua", "tail")}
            sch = schematic_leaf(SCHEMATIC_KIND[cell], c, fd)
            entry["schematic"] = {k: sch.get(k) for k in ("f_ghz", "divides", "swing_diff_pp", "v_high", "v_low",
                                                          "i_supply_ua", "delay_ps", "source")}
            entry["schematic"]["max_toggle_ghz"] = schematic_max_toggle(SCHEMATIC_KIND[cell], c)
            if sweep:
                pts = [div2_run(cell, netlist, subckt, c, fg, work / c / "sweep", f["div2"]["sweep_cycles"],
                                f["div2"]["sweep_settle_cycles"], stem=f"sweep_{c}_{fg:g}g")
                       for fg in f["div2"]["sweep_freqs_ghz"]]
                entry["sweep"] = [{k: x[k] for k in ("f_ghz", "divides", "swing_diff_pp", "i_supply_ua", "delay_ps")}
                                  for x in pts]
                entry["extracted"]["max_toggle_ghz"] = max_toggle(pts)
        out["corners"][c] = entry
    out["pass"] = all(e["function"]["pass"] for e in out["corners"].values())
    out["seconds"] = round(time.time() - t0, 1)
    cdir.mkdir(parents=True, exist_ok=True)
    (cdir / "function.json").write_text(json.dumps(out, indent=2) + "\n")
    return out


# ---------------------------------------------------------------- report
def _n(x, fmt="{:.0f}"):
    return "—" if x is None or (isinstance(x, float) and np.isnan(x)) else fmt.format(x)


def verdict(cell: str, r: dict) -> str:
    if cell in DIV2:
        return "divides " + ", ".join(f"{x['f_ghz']:g} GHz {'yes' if x['divides'] else 'NO'}" for x in r["runs"])
    if cell in LATCHES:
        return f"transparent {'yes' if r['transparent'] else 'NO'}, holds {'yes' if r['holds'] else 'NO'}"
    if cell == "psg_sel_latch":
        a, b = r["with_pulses"], r["without_pulses"]
        held = "" if not a["hold_min_diff_v"] else \
            f", state held (min |Q-QB| {min(a['hold_min_diff_v']):.2f} V)" if a["holds"] else \
            f", state NOT held (min |Q-QB| {min(a['hold_min_diff_v']):.2f} V)"
        exact = "exact" if a["swallowed_periods"] == a["expected_swallowed"] and not a["stray_q_rises_ps"] else "WRONG"
        return (f"{len(a['swallowed_periods'])} swallowed for {a['control_pulses']} control pulses "
                f"({exact}){held}, {len(b['swallowed_periods'])} without")
    if cell == "psg_ctrl_gate":
        return f"truth table {sum(x['ok'] for x in r['rows'])}/{len(r['rows'])}"
    if cell in C2C:
        return f"follows at CMOS levels {sum(x['ok'] for x in r['rows'])}/{len(r['rows'])}"
    if cell in FFS:
        return f"captures at CK rise {sum(x['ok'] for x in r['rows'])}/{len(r['rows'])}" + \
            ("" if not r["q_moves_after_read_ps"] else ", Q moves late")
    return ""


def report(results: list[dict]) -> str:
    f = settings()
    L = ["# Leaf slices after extraction",
         "",
         "Generated by `python -m psg.verify.function` (do not edit). Each slice is extracted with Magic "
         "(RC) between two tap slices and simulated with ngspice on the extracted netlist; benches in "
         "`bench/x_*.sp.j2`, settings in `params/function.yaml`. Schematic numbers: "
         "`build/circuits/results.json` (`python -m psg.characterize`) or `psg.circuits.sim.leaf_run`.",
         "",
         f"Area reference: sg13g2_dfrbp_1 {DFRBP_W} × {DFRBP_H} µm = {DFRBP_W * DFRBP_H:.2f} µm².",
         "",
         "## Area and function",
         "",
         "| cell | size (µm) | area (µm²) | × dfrbp_1 | " + " | ".join(f"function {c}" for c in _corners(results)) + " | PNG |",
         "|---|---|---|---|" + "---|" * len(_corners(results)) + "---|"]
    for r in results:
        cols = [("pass: " if e["function"]["pass"] else "FAIL: ") + verdict(r["cell"], e["function"])
                for e in r["corners"].values()]
        png = f"`{r['png']}`" if "png" in r else "none"
        L.append(f"| {r['cell']} | {r['width_um']} × {r['height_um']} | {r['area_um2']:.2f} | "
                 f"{r['ratio_to_dfrbp_1']:.2f} | " + " | ".join(cols) + f" | {png} |")
    L += ["", f"## ÷2 leaves: schematic vs extracted ({f['div2']['delay_freq_ghz']} GHz, "
          f"{leaves()['bench']['load_ff']} fF per output)", "",
          "Supply = DUT + the 20 µA reference (as in the schematic bench); cell = DUT alone (extracted "
          "bench only). Max toggle: highest swept frequency with it and every lower point dividing "
          "(extracted: only with `--sweep`).", "",
          "Swing, delay and current at a point that does not divide describe a failing circuit, not a "
          "working one (column ÷2).", "",
          "| cell | corner | ÷2 sch / ext | swing diff pp (V) sch / ext | Q high/low (V) sch / ext | supply (µA) sch / ext | "
          "cell (µA) ext | delay (ps) sch / ext | max toggle (GHz) sch / ext |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        if r["cell"] not in DIV2:
            continue
        for c, e in r["corners"].items():
            s, x = e["schematic"], e["extracted"]
            yn = {True: "yes", False: "NO", None: "—"}
            L.append(f"| {r['cell']} | {c} | {yn[s.get('divides')]} / {yn[x.get('divides')]} | {_n(s['swing_diff_pp'], '{:.2f}')} / {_n(x['swing_diff_pp'], '{:.2f}')} | "
                     f"{_n(s['v_high'], '{:.2f}')}/{_n(s['v_low'], '{:.2f}')} / "
                     f"{_n(x['v_high'], '{:.2f}')}/{_n(x['v_low'], '{:.2f}')} | "
                     f"{_n(s['i_supply_ua'])} / {_n(x['i_supply_ua'])} | {_n(x['i_cell_ua'])} | "
                     f"{_n(s['delay_ps'])} / {_n(x['delay_ps'])} | "
                     f"{_n(s.get('max_toggle_ghz'), '{:g}')} / {_n(x.get('max_toggle_ghz'), '{:g}')} |")
    sw = [(r["cell"], c, e["sweep"]) for r in results for c, e in r["corners"].items() if "sweep" in e]
    if sw:
        L += ["", "## Extracted toggle sweep", "", "| cell | corner | " +
              " | ".join(f"{p['f_ghz']:g} GHz" for p in sw[0][2]) + " |", "|---|---|" + "---|" * len(sw[0][2])]
        for cell, c, pts in sw:
            L.append(f"| {cell} | {c} | " + " | ".join(
                f"{'÷2' if p['divides'] else 'no'} {p['swing_diff_pp']:.2f} V" for p in pts) + " |")
    other = [(r["cell"], c, e["function"]) for r in results for c, e in r["corners"].items()
             if r["cell"] in ("psg_sel_latch",) + LATCHES]
    if other:
        L += ["", "## Swing of the other CML leaves (extracted, functional bench)", "",
              "| cell | corner | swing diff pp (V) |", "|---|---|---|"]
        for cell, c, fn in other:
            v = fn["with_pulses"]["swing_diff_pp"] if cell == "psg_sel_latch" else fn["swing_diff_pp"]
            L.append(f"| {cell} | {c} | {v:.2f} |")
    return "\n".join(L) + "\n"


def _corners(results: list[dict]) -> list[str]:
    out = []
    for r in results:
        for c in r["corners"]:
            if c not in out:
                out.append(c)
    return out


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.verify.function", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default="", help="comma-separated (default: every leaf with a bench)")
    ap.add_argument("--corners", default="", help="default: params/function.yaml corners")
    ap.add_argument("--sweep", action="store_true", help="extracted max toggle rate of the ÷2 leaves")
    ap.add_argument("--jobs", type=int, default=cpus.available())
    ap.add_argument("--no-report", action="store_true", help="do not rewrite reports/leaves.md")
    a = ap.parse_args(argv)
    try:
        f = settings()
        cs = [c for c in a.corners.split(",") if c] or f["corners"]
        known = corners()
        bad = [c for c in cs if c not in known]
        if bad:
            raise ParamError(f"{paths.PARAMS / 'corners.yaml'}: no corner(s) {bad}")
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    names = [n for n in a.cells.split(",") if n] or list(CELLS)
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        print(f"error: no functional bench for {unknown}; known: {list(CELLS)}", file=sys.stderr)
        return 2
    # extraction first, one at a time (Magic runs are short; check_cell rewrites a folder)
    pics = {}
    for n in names:
        pics[n] = picture(n, extracted(n)[0])    # klayout views: in the main thread
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(lambda n: run_cell(n, cs, a.sweep, pics[n]), names))
    for r in results:
        print(f"{r['cell']}: {'pass' if r['pass'] else 'FAIL'} ({r['seconds']} s) " +
              "; ".join(f"{c}: {verdict(r['cell'], e['function'])}" for c, e in r["corners"].items()), flush=True)
    if not a.no_report:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(report(results))
        print(f"wrote {REPORT.relative_to(paths.ROOT)} ({round(time.time() - t0)} s of simulation)")
    return 0 if all(r["pass"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
