"""Benches of the input-rate pair on the CML template (the issue "The input-rate pair fast after extraction"), on Magic-extracted netlists.

- Levels: the extracted selective latch's L/LB at DC (K high, SEL low) per corner: the clock levels the
  ÷2 gets from it.
- Toggle: the extracted ÷2 clocked by an ideal differential trapezoid at those levels, and the kit's
  extracted `sg13g2_dfrbp_1` as a toggle (Q_N to D) clocked by the same trapezoid at its own levels
  (rail to rail): the same edge time, load and criteria. Pass: every output period after the settling
  ones is exactly 2 clock periods, and the output's differential swing reaches `min_swing_v` every cycle.
- Pair: a rail-to-rail K/KB (the receiver's levels, ideal trapezoid with the receiver's edge time)
  into the extracted selective latch, its L/LB clocking the extracted ÷2. SEL is high for exactly one K
  period every `swallow_every` periods, rising `sel_phase` of a period after a K rise. Pass: every
  output period is 2 K periods except exactly one of 3 per SEL pulse, and L - LB keeps its sign while
  SEL is high and stays at or above `hold_min_v` over the hold's second half (the first half may
  regenerate a capture made while L still moved); with SEL low throughout, every period is 2.
fmax of a sweep: the highest grid point with every lower grid point passing (0.5 GHz up).
"""
from __future__ import annotations

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import klayout.db as db
import numpy as np

from .. import paths
from ..circuits import cml_pair
from ..params import ParamError, load_yaml
from .. import spice
from . import pex
from ..benches import render_bench

DFF = "sg13g2_dfrbp_1"
CML_BENCH_YAML = paths.PARAMS / "cml_bench.yaml"
CORNERS_YAML = paths.PARAMS / "corners.yaml"


# ---- parameters ------------------------------------------------------------------------------------
def _num(raw: Any, key: str, src, positive: bool = True) -> float:
    if isinstance(raw, bool) or not isinstance(raw, (int, float)) or (positive and raw <= 0):
        raise ParamError(f"{src}: '{key}' must be a number{' > 0' if positive else ''}, got {raw!r}")
    return float(raw)


def _corner_map(raw: Any, key: str, src) -> dict[str, float]:
    if not isinstance(raw, dict) or not raw:
        raise ParamError(f"{src}: '{key}' must map corners to numbers, got {raw!r}")
    return {str(c): _num(v, f"{key}.{c}", src) for c, v in raw.items()}


def _grid(raw: Any, key: str, src) -> tuple[float, ...]:
    if not isinstance(raw, list) or not raw:
        raise ParamError(f"{src}: '{key}' must be a non-empty list of frequencies (GHz), got {raw!r}")
    g = tuple(_num(v, f"{key}[{i}]", src) for i, v in enumerate(raw))
    if list(g) != sorted(set(g)):
        raise ParamError(f"{src}: '{key}' must rise strictly, got {list(g)}")
    return g


@dataclass(frozen=True)
class Bench:
    edge_ps: float               # 10-90 % edge of the ideal clock sources (K from the receiver, toggle clock)
    load_ff: float               # on each ÷2 / flip-flop output (the next stage's input)
    wire_ff: float               # on L and LB between the two cells (the block's wire; the cells' own is extracted)
    settle_periods: int          # output periods left out before counting
    count_periods: int           # output periods counted
    steps_per_period: int        # clock periods are resolved in this many time steps
    min_swing_v: float           # differential output swing every counted cycle must reach
    hold_min_v: float            # |L - LB| while SEL is high
    sel_phase: float             # SEL rises this fraction of a K period after a K rise
    swallow_every: int           # K periods from one SEL pulse to the next
    toggle_grid: tuple[float, ...]
    pair_grid: tuple[float, ...]
    toggle_accept: dict[str, float]
    pair_accept: dict[str, float]
    dff_ratio: float             # the ÷2's toggle fmax against the extracted dfrbp_1's, tt
    net_budget_ff: float         # wire + coupling on every net of both cells (junctions stated beside)
    bisect_ghz: float            # a series' fmax is bisected to this step above its last passing grid point
    window_phases: tuple[float, ...]   # SEL phases tried at each corner's pair Accept frequency
    source: str

    @classmethod
    def load(cls, path: Path | str | None = None) -> "Bench":
        path = Path(path or CML_BENCH_YAML)
        src = str(path)
        b = load_yaml(path).get("bench")
        if not isinstance(b, dict):
            raise ParamError(f"{src}: missing mapping 'bench'")
        want = {"edge_ps", "load_ff", "wire_ff", "settle_periods", "count_periods", "steps_per_period",
                "min_swing_v", "hold_min_v", "sel_phase", "swallow_every", "toggle_grid_ghz", "pair_grid_ghz",
                "toggle_accept_ghz", "pair_accept_ghz", "dff_ratio", "net_budget_ff", "bisect_ghz", "window_phases"}
        missing, extra = want - set(b), set(b) - want
        if missing or extra:
            raise ParamError(f"{src}: 'bench' " + (f"misses {sorted(missing)}" if missing else f"has unknown {sorted(extra)}"))
        ints = {}
        for k in ("settle_periods", "count_periods", "steps_per_period", "swallow_every"):
            v = b[k]
            if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                raise ParamError(f"{src}: 'bench.{k}' must be an integer >= 1, got {v!r}")
            ints[k] = v
        if ints["swallow_every"] < 4:
            raise ParamError(f"{src}: 'bench.swallow_every' must be >= 4 (two ÷2 periods between swallows)")
        phase = _num(b["sel_phase"], "bench.sel_phase", src)
        if not 0 < phase < 1:
            raise ParamError(f"{src}: 'bench.sel_phase' must lie in (0, 1), got {phase}")
        return cls(edge_ps=_num(b["edge_ps"], "bench.edge_ps", src), load_ff=_num(b["load_ff"], "bench.load_ff", src),
                   wire_ff=_num(b["wire_ff"], "bench.wire_ff", src, positive=False),
                   min_swing_v=_num(b["min_swing_v"], "bench.min_swing_v", src),
                   hold_min_v=_num(b["hold_min_v"], "bench.hold_min_v", src), sel_phase=phase,
                   toggle_grid=_grid(b["toggle_grid_ghz"], "bench.toggle_grid_ghz", src),
                   pair_grid=_grid(b["pair_grid_ghz"], "bench.pair_grid_ghz", src),
                   toggle_accept=_corner_map(b["toggle_accept_ghz"], "bench.toggle_accept_ghz", src),
                   pair_accept=_corner_map(b["pair_accept_ghz"], "bench.pair_accept_ghz", src),
                   dff_ratio=_num(b["dff_ratio"], "bench.dff_ratio", src),
                   net_budget_ff=_num(b["net_budget_ff"], "bench.net_budget_ff", src),
                   bisect_ghz=_num(b["bisect_ghz"], "bench.bisect_ghz", src),
                   window_phases=_grid(b["window_phases"], "bench.window_phases", src),
                   source=src, **ints)


def corners() -> dict:
    return load_yaml(CORNERS_YAML)


# ---- extraction ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Extracted:
    cell: str
    netlist: Path
    ports: tuple[str, ...]

    def instance(self, name: str, nets: dict[str, str]) -> str:
        """An X card by port name (Magic's port order); every port must be wired."""
        missing = [p for p in self.ports if p not in nets]
        if missing:
            raise pex.PexError(f"{self.cell}: port(s) {missing} of the extracted cell are not wired")
        return f"X{name} " + " ".join(nets[p] for p in self.ports) + f" {self.cell}"


def extract(cell: str, out: Path, mode: str = "rc") -> Extracted:
    """Draw the slice CELL (psg.cells.registry(cml=True)) into OUT/CELL.gds and extract it with Magic."""
    from ..cells import registry
    from ..layout import write_slice
    s = registry(cml=True)[cell]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = write_slice(s, s.template, out / f"{cell}.gds")
    r = pex.run(gds, cell, out / f"pex_{mode}", mode=mode)
    return Extracted(cell, Path(r["netlist"]), tuple(r["subckt"][1:]))


def kit_dff(out: Path) -> Extracted:
    from . import kitref
    net, ports = kitref.extracted([DFF], Path(out) / "kit")[DFF]
    return Extracted(DFF, net, tuple(ports))


# ---- sources and measurement ---------------------------------------------------------------------
def trapezoid(name: str, node: str, lo: float, hi: float, period: float, edge: float, delay: float = 0.0) -> str:
    """A square wave LO..HI of PERIOD with 10-90 % edges EDGE (the 0-100 % ramp is EDGE / 0.8),
    starting at LO, rising at DELAY."""
    ramp = edge / 0.8
    return f"V{name} {node} 0 pulse({lo:.4g} {hi:.4g} {delay:.6g} {ramp:.6g} {ramp:.6g} {period / 2 - ramp:.6g} {period:.6g})"


def pwl_source(name: str, node: str, events: list[tuple[float, float]], v0: float, ramp: float) -> str:
    pts = [(0.0, v0)]
    v = v0
    for t, target in events:
        pts += [(t, v), (t + ramp, target)]
        v = target
    return f"V{name} {node} 0 pwl(" + " ".join(f"{t:.6g} {x:.4g}" for t, x in pts) + ")"


def rising(t: np.ndarray, v: np.ndarray, level: float = 0.0) -> np.ndarray:
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def periods_in_clocks(clk_rise: np.ndarray, out_rise: np.ndarray, T: float) -> list[int]:
    """Clock periods per output period: the output periods' lengths in units of T, rounded; a length
    more than 0.25 T off a whole number counts as 0 (an output that is not locked to the clock)."""
    out = []
    for a, b in zip(out_rise[:-1], out_rise[1:]):
        n = (b - a) / T
        out.append(int(round(n)) if abs(n - round(n)) <= 0.25 else 0)
    return out


def leaf_net(node: str) -> str:
    """The net of a Magic RC node: 'MASTER.nh.t3' is a piece of MASTER.nh, 'SEL.t0' of SEL."""
    return re.sub(r"\.[tn]\d+$", "", node)


def _run(deck: str, workdir: Path, stem: str) -> tuple[dict, dict]:
    meas = spice.run(deck, workdir, stem, timeout=3600)
    w = spice.read_wrdata(workdir / f"{stem}.txt")
    return meas, {k: np.asarray(v) for k, v in w.items()}


def l_levels(latch: Extracted, corner: str, workdir: Path) -> dict:
    """L's low and high levels at DC with K high (L = LB's complement: the track pair fully switched), SEL
    low: what the ÷2's clock devices see."""
    c = corners()[corner]
    vdd = c["vdd"]
    nets = {"K": "k", "KB": "kb", "SEL": "sel", "SELB": "selb", "L": "l", "LB": "lb", "VDD": "vdd", "VSS": "0"}
    deck = render_bench("cml_op.sp.j2", title=f"{latch.cell} levels {corner}", corner=c,
                        includes=[str(latch.netlist.resolve())],
                        sources=[f"VK k 0 {vdd}", "VKB kb 0 0", "VSEL sel 0 0", f"VSELB selb 0 {vdd}"],
                        instances=[latch.instance("DUT", nets)], nodes=["l", "lb"])
    m = spice.run(deck, Path(workdir), f"levels_{corner}", timeout=600)
    if "v_l" not in m or "v_lb" not in m or "i_vdd" not in m:
        raise spice.SimulationError(f"no L/LB level or supply current from the levels deck in {workdir}")
    return {"lo": min(m["v_l"], m["v_lb"]), "hi": max(m["v_l"], m["v_lb"]), "supply_ua": -m["i_vdd"] * 1e6}


def start_state(vdd: float) -> list[tuple[str, float]]:
    """A start state of the ÷2 (Q high, M low), so that the bench does not begin on the symmetric
    operating point, which a simulator can hold indefinitely (a circuit with no noise and exactly mirrored
    halves); the state is released when the transient starts."""
    return [("q", vdd), ("qb", vdd - 0.5), ("m", vdd - 0.5), ("mb", vdd)]


def toggle_verdict(periods: list[int], swings: list[float], b: Bench) -> bool:
    """A toggle point passes: at least count_periods output periods counted, each exactly 2 clock
    periods, and the output's differential swing at least min_swing_v in every one of them."""
    return len(periods) >= b.count_periods and all(p == 2 for p in periods) and \
        bool(swings) and min(swings) >= b.min_swing_v


def pair_verdict(periods: list[int], swallows: int, holds: list[float], b: Bench) -> bool:
    """A pair point passes: at least count_periods output periods counted, each 2 or 3 K periods, exactly
    SWALLOWS of them 3 (0 with SEL low); with swallows, each hold's least |L - LB| at least hold_min_v."""
    counts = len(periods) >= b.count_periods and set(periods) <= {2, 3} and periods.count(3) == swallows
    if swallows == 0:
        return counts
    return counts and len(holds) == swallows and min(holds) >= b.hold_min_v


def toggle_run(dut: Extracted, corner: str, f_ghz: float, levels: tuple[float, float], b: Bench,
               workdir: Path) -> dict:
    """The ÷2 (or the kit flip-flop as a toggle) clocked at F_GHZ between LEVELS."""
    c = corners()[corner]
    T = 1e-9 / f_ghz
    n_out = b.settle_periods + b.count_periods + 1
    tstop = 2 * T * n_out + 2 * T
    lo, hi = levels
    ck = [trapezoid("CK", "ck", lo, hi, T, b.edge_ps * 1e-12, T / 2),
          trapezoid("CKB", "ckb", hi, lo, T, b.edge_ps * 1e-12, T / 2)]
    if dut.cell == DFF:
        nets = {"CLK": "ck", "D": "qb", "RESET_B": "vdd", "Q": "q", "Q_N": "qb", "VDD": "vdd", "VSS": "0"}
        ck = ck[:1]
        ics: list = []
    else:
        nets = {"CK": "ck", "CKB": "ckb", "Q": "q", "QB": "qb", "M": "m", "MB": "mb", "VDD": "vdd", "VSS": "0"}
        ics = start_state(c["vdd"])
    stem = f"toggle_{dut.cell}_{corner}_{f_ghz:g}"
    deck = render_bench("cml_tran.sp.j2", title=stem, corner=c, includes=[str(dut.netlist.resolve())],
                        sources=ck, instances=[dut.instance("DUT", nets)],
                        loads=[f"CLQ q 0 {b.load_ff}f", f"CLQB qb 0 {b.load_ff}f"], ics=ics,
                        tstep=T / b.steps_per_period, tstop=tstop, t_meas=tstop - 2 * T * b.count_periods,
                        wave=f"{stem}.txt", vectors="v(ck) v(q) v(qb)")
    meas, w = _run(deck, Path(workdir), stem)
    t, ckv = w["time"], w["v(ck)"]
    diff = w["v(q)"] - w["v(qb)"] if dut.cell != DFF else w["v(q)"] - c["vdd"] / 2
    clk_rise = rising(t, ckv, (lo + hi) / 2)
    out_rise = rising(t, diff, 0.0)
    per = periods_in_clocks(clk_rise, out_rise, T)
    counted = per[b.settle_periods:]
    swing = _cycle_swings(t, diff, out_rise[b.settle_periods:]) if len(out_rise) > b.settle_periods + 1 else []
    ok = toggle_verdict(counted, swing, b)
    return {"cell": dut.cell, "corner": corner, "f_ghz": f_ghz, "periods": counted,
            "min_swing_v": round(min(swing), 3) if swing else None, "supply_ua": round(-spice.measured(meas, "ivdd_avg", Path(workdir) / f"{stem}.log") * 1e6, 1),
            "pass": bool(ok)}


def _cycle_swings(t: np.ndarray, diff: np.ndarray, rises: np.ndarray) -> list[float]:
    """Peak-to-peak of DIFF within each output period (between consecutive rises)."""
    out = []
    for a, e in zip(rises[:-1], rises[1:]):
        k = (t >= a) & (t < e)
        if k.any():
            out.append(float(diff[k].max() - diff[k].min()))
    return out


def pair_run(latch: Extracted, div2: Extracted, corner: str, f_ghz: float, b: Bench, workdir: Path,
             swallow: bool = True) -> dict:
    """K -> selective latch -> L -> ÷2; with SWALLOW, SEL high for one K period every swallow_every.

    The counting window runs from half a swallow spacing before the first SEL pulse to half a spacing
    after the last (2 settle_periods K periods before it), so each pulse lies well inside it: exactly
    one output period of 3 K periods per pulse, every other one 2."""
    c = corners()[corner]
    vdd = c["vdd"]
    T = 1e-9 / f_ghz
    edge = b.edge_ps * 1e-12
    ramp = edge / 0.8
    S = b.swallow_every
    n_p = math.ceil(2 * b.count_periods / S) + 1         # the window loses up to one spacing at its ends
    k0 = 2 * b.settle_periods + S // 2
    pulses = [k0 + i * S for i in range(n_p)]
    t0 = T / 2                                          # first K rise
    w0, w1 = t0 + (k0 - S / 2) * T, t0 + (pulses[-1] + S / 2) * T
    tstop = w1 + 4 * T
    sel_events = []
    if swallow:
        for k in pulses:
            ts = t0 + k * T + b.sel_phase * T
            sel_events += [(ts, vdd), (ts + T, 0.0)]
    sources = [trapezoid("K", "k", 0.0, vdd, T, edge, t0), trapezoid("KB", "kb", vdd, 0.0, T, edge, t0),
               pwl_source("SEL", "sel", sel_events, 0.0, ramp),
               pwl_source("SELB", "selb", [(t, vdd - v) for t, v in sel_events], vdd, ramp)]
    lnets = {"K": "k", "KB": "kb", "SEL": "sel", "SELB": "selb", "L": "l", "LB": "lb", "VDD": "vdd", "VSS": "0"}
    dnets = {"CK": "l", "CKB": "lb", "Q": "q", "QB": "qb", "M": "m", "MB": "mb", "VDD": "vdd", "VSS": "0"}
    stem = f"pair_{corner}_{f_ghz:g}_{'swallow' if swallow else 'track'}"
    deck = render_bench("cml_tran.sp.j2", title=stem, corner=c,
                        includes=[str(latch.netlist.resolve()), str(div2.netlist.resolve())], sources=sources,
                        instances=[latch.instance("SL", lnets), div2.instance("DIV", dnets)],
                        loads=[f"CWL l 0 {b.wire_ff}f", f"CWLB lb 0 {b.wire_ff}f",
                               f"CLQ q 0 {b.load_ff}f", f"CLQB qb 0 {b.load_ff}f"], ics=start_state(vdd),
                        tstep=T / b.steps_per_period, tstop=tstop, t_meas=w0,
                        wave=f"{stem}.txt", vectors="v(k) v(sel) v(l) v(lb) v(q) v(qb)")
    meas, w = _run(deck, Path(workdir), stem)
    t = w["time"]
    k_rise = rising(t, w["v(k)"], vdd / 2)
    out_rise = rising(t, w["v(q)"] - w["v(qb)"], 0.0)
    inside = out_rise[(out_rise >= w0) & (out_rise <= w1)]
    counted = periods_in_clocks(k_rise, inside, T)
    holds = hold_levels(t, w["v(l)"] - w["v(lb)"], [ts for ts, _ in sel_events[::2]], T, ramp)
    want = len(pulses) if swallow else 0
    ok = pair_verdict(counted, want, holds, b)
    return {"corner": corner, "f_ghz": f_ghz, "swallow": swallow, "periods": counted, "pulses": want,
            "hold_min_v": min(holds) if holds else None,
            "supply_ua": round(-spice.measured(meas, "ivdd_avg", Path(workdir) / f"{stem}.log") * 1e6, 1), "pass": ok}


def hold_levels(t: np.ndarray, lv: np.ndarray, starts: list[float], T: float, ramp: float) -> list[float]:
    """Per hold (SEL rising at each of STARTS, high for one period T): the least |L - LB| (LV) over the
    hold's second half, or 0 when L - LB changes sign anywhere while the hold switch is fully on."""
    out = []
    for ts in starts:
        whole = (t >= ts + ramp) & (t <= ts + T)          # the hold switch fully on
        late = (t >= ts + T / 2) & (t <= ts + T)          # after half a period to regenerate a late capture
        seg = lv[whole]
        same_sign = bool(whole.any() and ((seg > 0).all() or (seg < 0).all()))
        out.append(round(float(np.abs(lv[late]).min()), 3) if same_sign and late.any() else 0.0)
    return out


def fmax(points: list[dict]) -> float | None:
    """The highest frequency with every lower point passing (points of one sweep, any order)."""
    best = None
    for p in sorted(points, key=lambda p: p["f_ghz"]):
        if not p["pass"]:
            break
        best = p["f_ghz"]
    return best


def clean(folder: Path) -> None:
    if Path(folder).exists():
        shutil.rmtree(folder)


# ---- capacitance per net ---------------------------------------------------------------------------
STATIC = {   # a static state per cell for the junctions' operating point
    cml_pair.SEL_LATCH: {"K": "vdd", "KB": "0", "SEL": "0", "SELB": "vdd"},
    cml_pair.DIV2: {"CK": "vdd", "CKB": "0"},
}


def _same(node: str) -> str:
    return node


def device_op(ex: Extracted, corner: str, fields: tuple[str, ...], workdir: Path, stem: str
              ) -> tuple[str, list[tuple], dict]:
    """The PSP FIELDS of every device of EX's C-only netlist (node names there are whole net names) at the
    cell's static state (STATIC): (the netlist's text, its devices (name, d, g, s, model), ngspice's
    values as '<field>_<k>' for device k)."""
    from . import parasitics
    c_net = ex.netlist.parent / "c_only" / f"{ex.cell}_c.spice"
    if not c_net.exists():
        raise pex.PexError(f"no C-only netlist {c_net} beside {ex.netlist} (extract in 'rc' mode)")
    text = c_net.read_text()
    ports = pex.subckt_line(text, ex.cell)[1:]
    devs = parasitics.devices(text, ex.cell, net=_same)
    c = corners()[corner]
    fixed = {"VDD": "vdd", "VSS": "0", **STATIC[ex.cell]}
    probes = [(f"{f}_{k}", f"@n.xdut.{name.lower()}.n{model}[{f}]") for k, (name, *_, model) in enumerate(devs)
              for f in fields]
    deck = render_bench("op_caps.sp.j2", netlist=str(c_net.resolve()), corner=c, clk=c["vdd"], clkb=0.0,
                        iref_ua=0.0, ports=[fixed.get(p, f"n_{p.lower()}") for p in ports], subckt=ex.cell,
                        probes=probes)
    meas = spice.run(deck, Path(workdir), stem, timeout=600)
    missing = [k for k, _ in probes if k not in meas]
    if missing:
        raise spice.SimulationError(f"ngspice gave no {missing[0]} ({len(missing)} values missing) for {ex.cell}")
    return text, devs, meas


def net_caps(ex: Extracted, corner: str, workdir: Path) -> list[dict]:
    """Every signal net of the extracted cell: wire (to VDD/VSS) and coupling (to other signal nets)
    from Magic's C-only netlist of the same layout (node names are whole net names there), and the
    device junctions on the net (PSP cjd/cjs at a static operating point, STATIC), in fF."""
    from . import parasitics
    text, devs, meas = device_op(ex, corner, ("cjd", "cjs"), Path(workdir), f"caps_{ex.cell}_{corner}")
    wc = parasitics.wire_caps(text, ex.cell, net=_same)
    junction: dict[str, float] = {}
    for k, (_, d, g, s_, _) in enumerate(devs):
        for n, key in ((d, f"cjd_{k}"), (s_, f"cjs_{k}")):
            if n not in parasitics.SUPPLIES:
                junction[n] = junction.get(n, 0.0) + meas[key]
    out = []
    for n in sorted(set(wc) | set(junction)):
        if n in parasitics.SUPPLIES or n.startswith("a_"):      # Magic's unlabelled tie islands
            continue
        w = wc.get(n, {"wire": 0.0, "coupling": 0.0, "to": {}})
        top = sorted(w["to"].items(), key=lambda kv: -kv[1])[:2]
        out.append({"net": n, "wire_ff": round(w["wire"] * 1e15, 2), "coupling_ff": round(w["coupling"] * 1e15, 2),
                    "wire_coupling_ff": round((w["wire"] + w["coupling"]) * 1e15, 2),
                    "junction_ff": round(junction.get(n, 0.0) * 1e15, 2),
                    "largest_coupling": [[m, round(v * 1e15, 2)] for m, v in top]})
    return out


# ---- abutment arrays -------------------------------------------------------------------------------
KIT_NEIGHBOUR = "sg13g2_dfrbp_1"      # a kit cell with NWell, n-ties and Metal1 near its edges


def write_array(out: Path, name: str, rows: list, t) -> tuple[str, Path, str]:
    """Rows of (slice, flipped) abutted by layout.array on template T, written to OUT/NAME.gds: (name, gds, top)."""
    from ..draw import new_layout
    from ..layout import array
    ly = new_layout()
    array(ly, name, rows, t)
    gds = Path(out) / f"{name}.gds"
    ly.write(str(gds))
    return name, gds, name


def write_kit_array(out: Path, name: str, seq: list, t) -> tuple[str, Path, str]:
    """SEQ left to right: None is a column of the kit's KIT_NEIGHBOUR (R0 in the lower kit row, MX in the upper),
    (slice, flipped) a slice on its own template; written to OUT/NAME.gds: (name, gds, top)."""
    from ..draw import new_layout
    from ..layout import slice_cell
    from . import reference
    ly = new_layout()
    top = ly.create_cell(name)
    kit = ly.cell(_read_kit_cell(ly, reference.KIT_GDS, KIT_NEIGHBOUR))
    kw = _kit_width(kit)
    x = 0.0
    for entry in seq:
        if entry is None:
            top.insert(db.DCellInstArray(kit.cell_index(), db.DCplxTrans(1, 0, False, x, 0)))
            top.insert(db.DCellInstArray(kit.cell_index(), db.DCplxTrans(1, 0, True, x, 2 * t.row_h)))
            x += kw
            continue
        s, flip = entry
        c = slice_cell(ly, s, s.template)
        local = db.DCplxTrans(1, 180, True, s.width, 0) if flip else db.DCplxTrans()
        top.insert(db.DCellInstArray(c.cell_index(), db.DCplxTrans(1, 0, False, x, 0) * local))
        x += s.width
    gds = Path(out) / f"{name}.gds"
    ly.write(str(gds))
    return name, gds, name


def arrays(out: Path) -> list[tuple[str, Path, str]]:
    """(name, gds, top) of the abutment arrays the kit's DRC checks the CML slices in:
    - psg_cml_abut: every ordered pair of the CML slices, each beside its mirror image, each CML fill
      slice between them, in two rows flipped against each other (sharing a VSS rail);
    - psg_cml_today: the CML slices between today's slices (params/template.yaml: the library's
      selective latch and full-speed latch, taps), on both sides and mirrored, in two flipped rows;
    - psg_cml_kit: the CML slices beside the kit's KIT_NEIGHBOUR, placed in both kit rows of the slice
      height (R0 below, MX above) on either side."""
    from ..cells import registry
    from ..template import load as load_template
    reg = registry(cml=True)
    t = load_template()
    sl, dv = reg[cml_pair.SEL_LATCH], reg[cml_pair.DIV2]
    tap, fl, old_sl = reg["psg_tap"], reg["psg_fs_latch"], reg["psg_sel_latch"]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    made = []
    fills = [reg[n] for n in reg if n.startswith("psg_cml_fill_")]
    walk = [sl, sl, dv, dv, sl]                              # every ordered pair of the two
    row = [(s, False) for s in walk] + [(sl, True), (dv, False), (dv, True), (sl, False)]
    for f in fills:                                          # each fill between the slices, both ways
        row += [(f, False), (dv, False), (f, True), (sl, False)]
    made.append(write_array(out, "psg_cml_abut", [row, row[::-1]], t))
    # today's slices carry PMOS and need a tap slice's n-tie within LU.a (20 µm) while a CML slice ties
    # VSS only: each of today's slices here has a tap on its other side
    today = [(tap, False), (old_sl, False), (dv, False), (old_sl, True), (tap, False), (fl, False), (sl, False),
             (fl, True), (tap, False), (old_sl, False), (sl, True), (dv, True), (old_sl, True), (tap, True)]
    made.append(write_array(out, "psg_cml_today", [today, today[::-1]], t))
    # beside a kit cell: the kit cell in the lower row (R0) and its mirror in the upper (MX), both sides
    seq = [None, (sl, False), None, (dv, False), None, (dv, True), None]
    made.append(write_kit_array(out, "psg_cml_kit", seq, t))
    return made


def _read_kit_cell(ly, gds: Path, cell: str) -> int:
    """Copy CELL (with its hierarchy) from the kit's GDS into LY; returns its index."""
    paths.require_file(gds, "kit stdcell GDS")
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(cell)
    if c is None:
        raise ParamError(f"kit cell {cell} not in {gds}")
    new = ly.create_cell(cell)
    new.copy_tree(c)
    return new.cell_index()


def _kit_width(cell) -> float:
    """The kit cell's placement width: its prBoundary (189/0), else its bounding box."""
    ly = cell.layout()
    li = ly.find_layer(189, 0)
    if li is not None:
        b = cell.dbbox_per_layer(li)
        if not b.empty():
            return round(b.width(), 4)
    return round(cell.dbbox().width(), 4)


# ---- the whole measurement -------------------------------------------------------------------------
def series(run_one, grid: tuple[float, ...], step_ghz: float) -> list[dict]:
    """RUN_ONE(f) from the lowest grid point up, stopping after the first failing point (every later
    point is above the series' fmax); then bisection between the last passing and the first failing
    grid point until they are STEP_GHZ apart or closer (points on a STEP_GHZ grid)."""
    out = []
    for f in grid:
        r = run_one(f)
        out.append(r)
        if not r["pass"]:
            break
    if len(out) < 2 or out[-1]["pass"]:
        return out
    lo, hi = out[-2]["f_ghz"], out[-1]["f_ghz"]
    while hi - lo > step_ghz + 1e-9:
        mid = round(round((lo + hi) / 2 / step_ghz) * step_ghz, 4)
        if mid <= lo or mid >= hi:
            break
        r = run_one(mid)
        out.append(r)
        lo, hi = (mid, hi) if r["pass"] else (lo, mid)
    return out


def run(out: Path, corners_: tuple[str, ...] = ("tt", "ss", "ff"), jobs: int = 2, log=print) -> dict:
    """Extract both cells, then per corner: L's levels, the ÷2's and the kit flip-flop's toggle series,
    the pair's series tracking and swallowing; the capacitance per net at tt. Returns the report dict."""
    import time
    b = Bench.load()
    cs = corners()
    bad = [c for c in corners_ if c not in cs]
    if bad:
        raise ParamError(f"{CORNERS_YAML}: no corner(s) {bad}")
    out = Path(out)
    t0 = time.time()
    sl = extract(cml_pair.SEL_LATCH, out / "sel_latch")
    dv = extract(cml_pair.DIV2, out / "div2")
    dff = kit_dff(out)
    log(f"[{time.time() - t0:5.0f}s] extracted {sl.cell}, {dv.cell}, {dff.cell}")
    levels = {c: l_levels(sl, c, out / "levels") for c in corners_}
    jobs_ = []
    for c in corners_:
        lv = (levels[c]["lo"], levels[c]["hi"])
        vdd = cs[c]["vdd"]
        jobs_ += [("toggle", c, lambda f, c=c, lv=lv: toggle_run(dv, c, f, lv, b, out / "toggle" / c)),
                  ("dff", c, lambda f, c=c, vdd=vdd: toggle_run(dff, c, f, (0.0, vdd), b, out / "dff" / c)),
                  ("track", c, lambda f, c=c: pair_run(sl, dv, c, f, b, out / "pair" / c, swallow=False)),
                  ("swallow", c, lambda f, c=c: pair_run(sl, dv, c, f, b, out / "pair" / c, swallow=True))]

    def one(j):
        kind, c, fn = j
        pts = series(fn, b.toggle_grid if kind in ("toggle", "dff") else b.pair_grid, b.bisect_ghz)
        log(f"[{time.time() - t0:5.0f}s] {kind} {c}: fmax {fmax(pts)} GHz ({len(pts)} points)")
        return kind, c, pts
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        done = list(ex.map(one, jobs_))
    res: dict = {"corners": list(corners_), "levels": levels, "series": {}, "fmax_ghz": {}}
    for kind, c, pts in done:
        res["series"].setdefault(kind, {})[c] = pts
        res["fmax_ghz"].setdefault(kind, {})[c] = fmax(pts)
    res["pair_fmax_ghz"] = {c: _min_or_none(res["fmax_ghz"]["track"][c], res["fmax_ghz"]["swallow"][c])
                            for c in corners_}
    res["sel_window"] = sel_window(sl, dv, corners_, b, out / "window", jobs)
    log(f"[{time.time() - t0:5.0f}s] SEL phases that swallow right: "
        + ", ".join(f"{c} {w['window']}" for c, w in res["sel_window"].items()))
    res["caps"] = {cell: net_caps(ex_, "tt", out / "caps") for cell, ex_ in
                   ((sl.cell, sl), (dv.cell, dv))}
    res["caps_worst"] = worst_net(res["caps"])
    res["accept"] = verdicts(res, b)
    res["seconds"] = round(time.time() - t0, 1)
    return res


def sel_window(sl: Extracted, dv: Extracted, corners_: tuple[str, ...], b: Bench, out: Path, jobs: int) -> dict:
    """At each corner's Accept frequency of the pair: the SEL phases (fraction of a K period after a K
    rise, b.window_phases) at which the pair swallows right; the window the 8/9's select path must hit."""
    import dataclasses
    todo = [(c, ph) for c in corners_ if c in b.pair_accept for ph in b.window_phases]

    def one(j):
        c, ph = j
        bb = dataclasses.replace(b, sel_phase=ph)
        return c, ph, pair_run(sl, dv, c, b.pair_accept[c], bb, Path(out) / f"{c}_{ph:g}")["pass"]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        got = list(ex.map(one, todo))
    res = {}
    for c in dict.fromkeys(c for c, _ in todo):
        rows = [(ph, ok) for cc, ph, ok in got if cc == c]
        res[c] = {"f_ghz": b.pair_accept[c], "phases": rows, "window": window(rows), "bench_phase": b.sel_phase}
    return res


def window(rows: list[tuple[float, bool]]) -> list[float] | None:
    """[first, last] of the run of passing phases around the most passing ones (the longest run)."""
    best, cur = [], []
    for ph, ok in sorted(rows):
        cur = cur + [ph] if ok else []
        if len(cur) > len(best):
            best = cur
    return [best[0], best[-1]] if best else None


def _min_or_none(a, b):
    return None if a is None or b is None else min(a, b)


def worst_net(caps: dict[str, list[dict]]) -> dict:
    """The net with the most wire + coupling capacitance over every cell."""
    rows = [dict(r, cell=cell) for cell, rs in caps.items() for r in rs]
    if not rows:
        raise ValueError("no nets in the capacitance table")
    return max(rows, key=lambda r: r["wire_coupling_ff"])


def verdicts(res: dict, b: Bench) -> dict:
    """Each figure of the Accept against params: toggle and pair fmax per corner, the ÷2 against the kit
    flip-flop at tt, the worst net's wire + coupling against the budget."""
    budget = b.net_budget_ff
    out = {}
    for c, want in b.toggle_accept.items():
        got = res["fmax_ghz"]["toggle"].get(c)
        out[f"toggle_{c}"] = {"got": got, "want": want, "pass": got is not None and got >= want}
    for c, want in b.pair_accept.items():
        got = res["pair_fmax_ghz"].get(c)
        out[f"pair_{c}"] = {"got": got, "want": want, "pass": got is not None and got >= want}
    dv, dff = res["fmax_ghz"]["toggle"].get("tt"), res["fmax_ghz"]["dff"].get("tt")
    ratio = round(dv / dff, 3) if dv and dff else None
    out["vs_dff_tt"] = {"got": ratio, "want": b.dff_ratio, "pass": ratio is not None and ratio >= b.dff_ratio}
    w = res["caps_worst"]
    out["net_caps"] = {"got": w["wire_coupling_ff"], "net": f"{w['cell']}:{w['net']}", "want": budget,
                       "pass": w["wire_coupling_ff"] <= budget}
    return out


def operating_point(ex: Extracted, corner: str, workdir: Path) -> list[dict]:
    """Each extracted device at the cell's static state (STATIC): its nets, drain current, vds and
    vds - vdss (PSP; negative: the device is in triode), the cell's headroom table."""
    _, devs, meas = device_op(ex, corner, ("ids", "vds", "vdss"), Path(workdir), f"op_{ex.cell}_{corner}")
    out = []
    for k, (name, d, g, s_, _) in enumerate(devs):
        keys = (f"ids_{k}", f"vds_{k}", f"vdss_{k}")
        out.append({"device": name, "d": d, "g": g, "s": s_, "ids_ua": round(meas[keys[0]] * 1e6, 1),
                    "vds_v": round(meas[keys[1]], 3), "margin_v": round(meas[keys[1]] - meas[keys[2]], 3)})
    return out


# ---- sign-off, report, command line ------------------------------------------------------------------
ENTRIES = ("psg.verify.cml_pair",)
REPORT_MD = paths.ROOT / "reports" / "cml_pair.md"


def signoff(out: Path) -> dict:
    """Kit DRC, kit LVS and both QA decks on each slice (psg.build.check_cell), and the kit's DRC on the
    abutment arrays (arrays())."""
    from .. import build
    from . import drc_batch
    res = {}
    for cell in (cml_pair.SEL_LATCH, cml_pair.DIV2):
        r = build.check_cell(cell, ("drc", "lvs", "qa"), Path(out) / "cells")
        res[cell] = {"drc_errors": r["drc"]["errors"], "lvs_match": bool(r["lvs"]["match"]),
                     "qa_bias_track": r["qa_bias_track"]["pass"],
                     "qa_pair_symmetry": r.get("qa_pair_symmetry", {}).get("pass"),
                     "width_um": r["width_um"], "height_um": r["height_um"], "area_um2": r["area_um2"],
                     "pass": r["pass"]}
    arr = drc_batch.run(arrays(Path(out) / "arrays"), Path(out) / "arrays_run")
    res["arrays"] = {n: {"errors": v["errors"], "by_rule": v["by_rule"]} for n, v in arr.items()}
    res["pass"] = all(res[c]["pass"] for c in (cml_pair.SEL_LATCH, cml_pair.DIV2)) and \
        all(v["errors"] == 0 for v in arr.values())
    return res


def report_md(res: dict, made_by: dict, b: Bench) -> str:
    fm = res["fmax_ghz"]
    cs = res["corners"]
    L = ["# The input-rate pair on the CML template (the issue \"The input-rate pair fast after extraction\"): extracted figures", "",
         f"Made at commit {made_by['commit']} by `{made_by['command']}`"
         + (f" with uncommitted changes in {', '.join(made_by['uncommitted'])}" if made_by["uncommitted"] else "")
         + f" in {res['seconds']:.0f} s. Cells drawn on params/template_cml.yaml from params/cml_pair.yaml; Magic RC "
         "extraction; ngspice, one thread per run (psg/verify/cml_pair.py). The rows of params/targets.yaml read the "
         "same measurement from `make test` (tests/test_cml_pair.py).", "",
         "## Sign-off", "", "| cell | size (µm) | kit DRC | kit LVS | QA bias / pairs |", "|---|---|---|---|---|"]
    so = res.get("signoff", {})
    for cell in (cml_pair.SEL_LATCH, cml_pair.DIV2):
        r = so.get(cell)
        if r:
            L.append(f"| {cell} | {r['width_um']} × {r['height_um']} ({r['area_um2']} µm²) | {r['drc_errors']} | "
                     f"{'match' if r['lvs_match'] else 'NO MATCH'} | {'clean' if r['qa_bias_track'] else 'FAIL'} / "
                     f"{'clean' if r['qa_pair_symmetry'] else 'FAIL'} |")
    for n, r in so.get("arrays", {}).items():
        L.append(f"| {n} (abutment array) | | {r['errors']} | | |")
    L += ["", "## Speed (every grid point from 0.5 GHz up passes; the last step bisected to "
          f"{b.bisect_ghz:g} GHz)", "",
          "| corner | L low / high (V) | selective latch supply (µA, K high) | ÷2 toggle fmax (GHz) | ÷2 supply at fmax (µA) | "
          "kit sg13g2_dfrbp_1 toggle fmax, same bench (GHz) | pair fmax, tracking / swallowing (GHz) | "
          "least |L − LB| in the holds (V) | pair supply at fmax (µA) | Accept: toggle / pair (GHz) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in cs:
        lv = res["levels"][c]
        tg = _at(res["series"]["toggle"][c], fm["toggle"][c])
        sw = res["series"]["swallow"][c]
        pr = _at(sw, res["pair_fmax_ghz"][c])
        holds = [p["hold_min_v"] for p in sw if p["pass"] and p.get("hold_min_v") is not None]
        L.append(f"| {c} | {lv['lo']:.3f} / {lv['hi']:.3f} | {lv['supply_ua']:.0f} | **{fm['toggle'][c]}** | "
                 f"{tg['supply_ua'] if tg else '-'} | {fm['dff'][c]} | **{fm['track'][c]} / {fm['swallow'][c]}** | "
                 f"{min(holds) if holds else '-'} | {pr['supply_ua'] if pr else '-'} | "
                 f"{b.toggle_accept.get(c, '-')} / {b.pair_accept.get(c, '-')} |")
    if res.get("sel_window"):
        L += ["", f"SEL's phase: the pair's series above put SEL's rise {b.sel_phase:g} of a K period after a K rise. "
              "At each corner's Accept frequency, the phases at which the pair swallows right (the window the 8/9's "
              "select path must hit):", "", "| corner | f (GHz) | passing phases | window |", "|---|---|---|---|"]
        for c, w in res["sel_window"].items():
            L.append(f"| {c} | {w['f_ghz']:g} | {', '.join(f'{ph:g}' for ph, ok in w['phases'] if ok) or 'none'} | "
                     f"{w['window'] if w['window'] else 'none'} |")
    L += ["", "Verdicts against params/cml_pair.yaml:", ""]
    for k, v in res["accept"].items():
        L.append(f"- {k}: {v['got']} against {v['want']}{' (' + v['net'] + ')' if 'net' in v else ''}: "
                 f"{'pass' if v['pass'] else 'FAIL'}")
    L += ["", f"## Capacitance per net (tt; budget {b.net_budget_ff:g} fF wire + coupling)", "",
          "Wire: Magic's C to VDD/VSS; coupling: to other signal nets; junction: the drain/source junctions on the net "
          "(PSP cjd/cjs at the cell's static state), stated beside, not in the budget.", "",
          "| cell | net | wire fF | coupling fF | wire + coupling fF | junction fF | largest coupling (fF) |",
          "|---|---|---|---|---|---|---|"]
    for cell, rows in res["caps"].items():
        for r in sorted(rows, key=lambda r: -r["wire_coupling_ff"]):
            L.append(f"| {cell} | {r['net']} | {r['wire_ff']} | {r['coupling_ff']} | **{r['wire_coupling_ff']}** | "
                     f"{r['junction_ff']} | {', '.join(f'{m} {v}' for m, v in r['largest_coupling'])} |")
    if res.get("headroom"):
        L += ["", "## Headroom (tt, static state; conducting devices; vds − vdss < 0: triode)", "",
              "| cell | device | d / g / s | ids (µA) | vds (V) | vds − vdss (V) |", "|---|---|---|---|---|---|"]
        for cell, rows in res["headroom"].items():
            for r in devices_by_nets(rows):
                if abs(r["ids_ua"]) >= 1.0:
                    L.append(f"| {cell} | {r['device']} | {r['d']} / {r['g']} / {r['s']} | {r['ids_ua']} | {r['vds_v']} | "
                             f"{r['margin_v']} |")
    return "\n".join(L) + "\n"


def devices_by_nets(rows: list[dict]) -> list[dict]:
    """Magic extracts each finger as a device: fingers on the same gate and the same two nets summed
    (current) with their least margin."""
    out: dict[tuple, dict] = {}
    for r in rows:
        key = (r["g"], tuple(sorted((r["d"], r["s"]))))
        e = out.get(key)
        if e is None:
            out[key] = dict(r, device=r["device"], fingers=1)
        else:
            e.update(ids_ua=round(e["ids_ua"] + r["ids_ua"], 1), margin_v=min(e["margin_v"], r["margin_v"]),
                     fingers=e["fingers"] + 1, device=f"{e['device'].split(' ')[0]} (+{e['fingers']})")
    return sorted(out.values(), key=lambda r: -abs(r["ids_ua"]))


def _at(points: list[dict], f) -> dict | None:
    return next((p for p in points if p["f_ghz"] == f), None)


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    import argparse
    import json
    import sys
    from .. import cpus, provenance
    ap = argparse.ArgumentParser(prog="python -m psg.verify.cml_pair", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--jobs", type=int, default=cpus.available())
    ap.add_argument("--out", default=str(paths.BUILD / "cml_pair"))
    ap.add_argument("--report", default=str(REPORT_MD), help="the markdown report ('' for none)")
    a = ap.parse_args(argv)
    try:                                   # everything is read and checked before anything is written
        b = Bench.load()
        cml_pair.load()
        cs = tuple(x for x in a.corners.split(",") if x)
        bad = [c for c in cs if c not in corners()]
        if bad or not cs:
            raise ParamError(f"{CORNERS_YAML}: no corner(s) {bad or a.corners!r}")
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    made_by = provenance.stamp(ENTRIES, provenance.command("psg.verify.cml_pair", argv))
    out = Path(a.out)
    clean(out)
    try:
        res = run(out, cs, jobs=a.jobs)
        res["signoff"] = signoff(out)
        sl = Extracted(cml_pair.SEL_LATCH, out / "sel_latch" / "pex_rc" / f"{cml_pair.SEL_LATCH}_rc.spice", ())
        dv = Extracted(cml_pair.DIV2, out / "div2" / "pex_rc" / f"{cml_pair.DIV2}_rc.spice", ())
        res["headroom"] = {x.cell: operating_point(x, "tt", out / "op") for x in (sl, dv)}
    except (pex.PexError, spice.SimulationError, ParamError) as exc:
        print(f"error: {str(exc).splitlines()[0]} (the run's files are in {out})", file=sys.stderr)
        return 1
    res["made_by"] = made_by
    (out / "report.json").write_text(json.dumps(res, indent=1) + "\n")
    if a.report:
        Path(a.report).write_text(report_md(res, made_by, b))
    ok = all(v["pass"] for v in res["accept"].values()) and res["signoff"]["pass"]
    print(f"wrote {out / 'report.json'}" + (f" and {a.report}" if a.report else "") + f": {'pass' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
