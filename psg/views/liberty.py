"""Liberty views characterized by ngspice on the Magic-extracted netlists (issue 6).

    python -m psg.views.liberty [--corners tt,ss] [--jobs 8] [--check]

One library per corner, lib/liberty/psg_<corner name>.lib (names from params/liberty.yaml
`corners`, like the kit's: typ_1p20V_25C, slow_1p08V_125C), every registered slice in it.
Conventions (docs/liberty.md):

* delay: from the input's reference crossing to the output pin crossing the middle of its OWN
  measured swing (vol..voh); for a differential input pair the reference is the crossing of P and
  N, for a single-ended input the middle of its swing (both = the middle of the input ramp).
* transition: 20-80 % of the pin's own swing (input: of the drive levels; output: measured).
* input drive: linear ramps between the levels of params/liberty.yaml `levels` (cml: the VCO
  buffer's clock_in levels, cmos: 0..VDD); the ramp lasts slew/0.6 (0-100 %).
* CML levels are stated with input_voltage / output_voltage groups, the measured output swing per
  pin; VDD, VSS and VBN are pg_pins with voltage_map entries (VBN: the measured bias voltage).
* pairing: each output edge is timed from the input event (ramp start) whose window holds it, a
  negative delay written as such; an edge in another event's window stops the run (pair_edges).
* capacitance: every input pin, static ones from a run of their own (the pin toggled, the rest
  static); the writer stops on an input pin without one.
* power: leakage = VDD x the VDD current of a static run; internal energy per output transition =
  VDD x the integral of (I_VDD - I_static) over the causing event's window, shared among the
  outputs that switch in it (median over the windows), in pJ.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from .. import paths
from ..params import ParamError, get, load_yaml
from .. import spice
from ..benches import render_bench

LIB = paths.ROOT / "lib" / "liberty"
WORK = paths.BUILD / "liberty"
TEMPLATES = Path(__file__).resolve().parent / "templates"
YAML = paths.PARAMS / "liberty.yaml"


# ---------------------------------------------------------------- parameters

def config() -> dict:
    d = load_yaml(YAML)
    for k in ("slews_ps", "loads_ff", "check_point", "corners", "cells", "bench", "regen_tolerance"):
        get(d, k, (list, dict), src=YAML)
    for k in ("period_ps", "periods", "settle", "steps_per_period"):
        get(d, f"bench.{k}", src=YAML, positive=True)
    get(d, "check_tolerance", src=YAML, positive=True)
    for k in ("rel", "abs_ps", "abs_mv", "abs_ff", "abs_fj", "abs_pw"):
        get(d, f"regen_tolerance.{k}", src=YAML, positive=True)
    if d["bench"]["settle"] >= d["bench"]["periods"] - 1:
        raise ParamError(f"{YAML}: bench.settle must leave at least two periods")
    for name, c in d["cells"].items():
        get(c, "kind", str, src=f"{YAML} cells.{name}", choices=("div2", "latch", "flop", "comb"))
        get(c, "levels", str, src=f"{YAML} cells.{name}", choices=("cml", "cmos"))
        get(c, "outputs", dict, src=f"{YAML} cells.{name}")
    return d


def corners() -> dict:
    return load_yaml(paths.PARAMS / "corners.yaml")


def leaves() -> dict:
    return load_yaml(paths.PARAMS / "leaves.yaml")


def lib_name(corner: str, cfg: dict | None = None) -> str:
    cfg = cfg or config()
    if corner not in cfg["corners"]:
        raise ParamError(f"{YAML}: no Liberty name for corner '{corner}'")
    return f"psg_{cfg['corners'][corner]}"


def lib_path(corner: str, cfg: dict | None = None) -> Path:
    return LIB / f"{lib_name(corner, cfg)}.lib"


def drive_levels(kind: str, corner: dict) -> tuple[float, float]:
    if kind == "cml":
        ci = leaves()["clock_in"]
        return round(ci["vcm"] - ci["vamp"], 4), round(ci["vcm"] + ci["vamp"], 4)
    return 0.0, float(corner["vdd"])


# ---------------------------------------------------------------- extracted netlists

def extracted(cell: str, root: Path | None = None) -> tuple[Path, list[str]]:
    """(netlist, [subckt, ports...]) of CELL's RC extraction (cell between tap slices).

    Extracted into build/liberty/cells/<cell>/ with psg.build.check_cell(..., ('pex',)): that
    call rewrites the whole cell folder, so it is not pointed at build/cells/, where other runs
    keep DRC/LVS results. Magic extraction takes < 1 s per cell."""
    from ..build import check_cell
    from ..verify.pex import subckt_line
    root = Path(root or WORK / "cells")
    pex_dir = root / cell / "pex"
    nets = sorted(pex_dir.glob("*_rc.spice")) if pex_dir.exists() else []
    if not nets:
        rep = check_cell(cell, ("pex",), root)
        return Path(rep["pex"]["netlist"]), rep["pex"]["subckt"]
    text = nets[0].read_text()
    top = nets[0].name[: -len("_rc.spice")]
    return nets[0], subckt_line(text, top)


# ---------------------------------------------------------------- one transient run

def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t * 1e12:.3f}p {v:.5g}" for t, v in points)


def _wave(lo: float, hi: float, edges: list[tuple[float, bool]], ramp: float, start_high: bool) -> str:
    """PWL starting at lo/hi, a linear ramp of `ramp` s starting at each (time, to_high)."""
    v = hi if start_high else lo
    pts = [(0.0, v)]
    for t, up in edges:
        pts.append((t, v))
        v = hi if up else lo
        pts.append((t + ramp, v))
    return _pwl(pts)


def _cross(t: np.ndarray, v: np.ndarray, level: float, up: bool) -> np.ndarray:
    s = v - level if up else level - v
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[k] + (0 - s[k]) * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


STATIC_RUN = "(static)"     # plan_runs' input name of a cell's static run (leakage power)
STATIC_TOGGLE, STATIC_HOLD = 3, 2   # static run: periods toggling as an arc run, then held at the initial levels


def _static_only(c: dict) -> list[str]:
    """Input pins of cell config C that no arc run toggles (the selective latch's ON/ONB/OFF/OFFB):
    each gets a capacitance run of its own."""
    toggled = set()
    if c["kind"] == "comb":
        toggled = {p for g in c["inputs"] for p in g}
    else:
        toggled = set(c["clock"]) | set(c.get("data", []))
    return [p for p in c.get("static", {}) if p not in toggled]


def plan_runs(cell: str, cfg: dict) -> list[dict]:
    """The transient runs of one cell at one corner: (input, slew index, load index).

    Arc runs: each arc input over the whole grid. At the check point only: a capacitance run per input
    pin that no arc run toggles (the pin toggled between its levels, every other input static), and the
    static run (input STATIC_RUN: every input held at its initial level) that gives the leakage power."""
    c = cfg["cells"][cell]
    ins = [g[0] for g in c["inputs"]] if c["kind"] == "comb" else [c["clock"][0]]
    ci, cj = cfg["check_point"]
    runs = [{"cell": cell, "input": i, "si": si, "li": li}
            for i in ins for si in range(len(cfg["slews_ps"])) for li in range(len(cfg["loads_ff"]))]
    runs += [{"cell": cell, "input": p, "si": ci, "li": cj} for p in _static_only(c)]
    runs.append({"cell": cell, "input": STATIC_RUN, "si": ci, "li": cj})
    return runs


def _integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Integral of the piecewise-linear Y(T) from A to B (ends interpolated)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt))


def _partner(o: str, outs: list[str]) -> str | None:
    """The complementary output of O (Q <-> QB, OUT <-> OUTB), if the cell has it."""
    if o + "B" in outs:
        return o + "B"
    if o.endswith("B") and o[:-1] in outs:
        return o[:-1]
    return None


def window_index(starts: np.ndarray, x: float) -> int:
    """Index of the event window holding time X: the latest event whose ramp starts at or before X (-1: none)."""
    return int(np.searchsorted(starts, x, side="right")) - 1


def _event_name(ev: tuple[float, str, bool]) -> str:
    return f"{ev[1]} {'rising' if ev[2] else 'falling'} at {ev[0] * 1e9:.3f} ns"


def pair_edges(by_win: dict[int, list[tuple[float, bool]]], events: list[tuple[float, str, bool]],
               cause: dict[bool, tuple[str, bool]], held, label: str, arc: str) -> tuple[dict, list]:
    """Each output edge paired with the input event that caused it.

    BY_WIN: {event index: [(time, rising), ...]}: the output's crossings of its middle level, each in the
    window of the latest event that started (ramp start) before it; EVENTS: [(start, pin, rising)];
    CAUSE: {rising output: (pin, rising input)} the event the arc times each output edge from; HELD(k):
    whether the output and its complement keep their order over window k (None: no complement).
    Returns ({True: [(time, k)], False: [...]} the edges, [(k, time, first crossing rising)] the glitches).

    A window whose crossings leave the output where it was is a glitch: kept (not an edge) only when
    HELD says the complement kept its order, else RuntimeError. One crossing that changes the output is an
    edge, and must lie in the window of its CAUSE event, else RuntimeError naming ARC (an edge is never
    timed from another event). More than one crossing with a net change is RuntimeError (which one is the
    edge cannot be told)."""
    edges: dict[bool, list[tuple[float, int]]] = {True: [], False: []}
    glitches = []
    for k, cr in sorted(by_win.items()):
        if not cr:
            continue
        ev = events[k]
        net = sum(1 if up else -1 for _, up in cr)
        what = _event_name(ev)
        if net == 0:
            h = held(k)
            if not h:
                raise RuntimeError(f"{label} crosses the middle of its swing and back in the window of {what}"
                                   + (" while its complement does not keep its order" if h is False else "")
                                   + f": arc {arc} cannot be measured at this point")
            glitches.append((k, cr[0][0], cr[0][1]))
            continue
        if len(cr) > 1:
            raise RuntimeError(f"{label} crosses the middle of its swing {len(cr)} times in the window of {what}: "
                               f"which crossing is the edge cannot be told; arc {arc} cannot be measured at this point")
        x, up = cr[0]
        if (ev[1], ev[2]) != cause[up]:
            p_, u_ = cause[up]
            raise RuntimeError(f"{label} {'rises' if up else 'falls'} at {x * 1e9:.3f} ns in the window of {what}, "
                               f"not after {p_} {'rising' if u_ else 'falling'}: arc {arc} cannot be measured at "
                               f"this point")
        edges[up].append((x, k))
    return edges, glitches


def simulate(cell: str, corner: str, input_pin: str, si: int, li: int, cfg: dict | None = None,
             workdir: Path | None = None, reuse: bool = False, cells_root: Path | None = None) -> dict:
    """One transient on the extracted CELL: INPUT_PIN toggling at slew index SI, load index LI.

    INPUT_PIN is an arc input (the clock of a sequential cell), a static-only input (a capacitance
    run: that pin toggles, every other input static) or STATIC_RUN (every input held: the static run).

    Every input edge is an event (start of its ramp); each output crossing of its middle level belongs
    to the latest event that started before it (the event window runs to the next event's start). A
    crossing pair that leaves the output where it was in one window is a glitch, not an edge: recorded
    when the output and its complement keep their order (Q - QB keeps its sign), else an error. An edge
    in the window of an event that is not the arc's (e.g. the data edge, or the other clock edge) is an
    error naming the arc: it is never timed from another event. Delays are from the middle of the
    causing event's ramp, negative when the output crosses before it.

    Returns {'arcs': {'REL->OUT': {cell_rise, cell_fall, rise_transition, fall_transition}} (s),
    'levels': {out: (vol, voh)}, 'cap': {in: F}, 'vbn': V, 'power': {'REL->OUT': {'rise': [(E, dt, n)],
    'fall': [...]}} (E = VDD x the integral of the VDD current over the window (J), dt its length (s), n the
    outputs switching in it), 'glitches': [...], 'idd': mean VDD current (A, the static run)}."""
    cfg = cfg or config()
    c = cfg["cells"][cell]
    corner_d = corners()[corner]
    lv = leaves()
    b = cfg["bench"]
    slew = cfg["slews_ps"][si] * 1e-12
    load = cfg["loads_ff"][li]
    lo_f, hi_f = b.get("slew_thresholds", [0.2, 0.8])
    ramp = slew / (hi_f - lo_f)
    T = c.get("period_ps", b["period_ps"]) * 1e-12
    t0 = 0.1 * T
    n = b["periods"]
    lo, hi = drive_levels(c["levels"], corner_d)
    netlist, sub = extracted(cell, cells_root)
    name, ports = sub[0], sub[1:]
    static_run = input_pin == STATIC_RUN
    cap_run = input_pin in _static_only(c)
    if static_run:
        # the operating point of a latch with its clock held is its balanced (metastable) state (measured:
        # Q = QB in every sequential cell at ss), so the inputs first toggle as in an arc run for
        # STATIC_TOGGLE periods (ending at their initial levels), then hold for STATIC_HOLD periods: the
        # mean current over the last one
        n = STATIC_TOGGLE + STATIC_HOLD

    # sources; events: (ramp start, pin, to_high) of every level change of a non-inverting input
    sources: dict[str, str] = {}
    events: list[tuple[float, str, bool]] = []
    clk_rise = [t0 + k * T for k in range(n)]
    clk_fall = [t0 + k * T + T / 2 for k in range(n)]
    clock_edges = sorted([(t, True) for t in clk_rise] + [(t, False) for t in clk_fall])
    toggling: list[str] = []

    def drive(p: str, q: str | None, edges: list[tuple[float, bool]], start_high: bool):
        if static_run:
            edges = [e for e in edges if e[0] < t0 + STATIC_TOGGLE * T]
            level = start_high
            for _, u in edges:
                level = u
            if level != start_high:
                raise RuntimeError(f"{cell}: the static run's {p} does not end at its initial level")
        sources[p] = _wave(lo, hi, edges, ramp, start_high)
        if q:
            sources[q] = _wave(lo, hi, [(t, not u) for t, u in edges], ramp, not start_high)
        level = start_high
        for t, u in edges:
            if u != level:
                events.append((t, p, u))
                level = u
        if edges and not static_run:
            toggling.extend([p] + ([q] if q else []))

    if c["kind"] in ("div2", "latch", "flop"):
        p, q = c["clock"]
        drive(p, q, clock_edges, False)
        if c["kind"] != "div2":
            dp, dn = c["data"]
            drive(dp, dn, [(t0 + k * T + c["d_phase"] * T, k % 2 == 0) for k in range(n)], True)
        related = p
        cause = {o: {True: (p, spec.get("edge") == "rise"), False: (p, spec.get("edge") == "rise")}
                 for o, spec in c["outputs"].items()}
    else:
        for group in c["inputs"]:
            mine = group[0] == input_pin
            drive(group[0], group[1] if len(group) == 2 else None, clock_edges if mine else [],
                  False if mine else c["static"].get(group[0]) == "high")
        for pin, lvl in c["static"].items():
            if pin not in sources:
                drive(pin, None, clock_edges if pin == input_pin else [], lvl == "high")
        related = input_pin
        cause = {}
        if not (static_run or cap_run):
            for o, sense in c["arcs"][input_pin].items():
                pos = sense == "positive_unate"
                cause[o] = {True: (input_pin, pos), False: (input_pin, not pos)}
    events.sort()
    starts = np.array([e[0] for e in events])

    outs = list(c["outputs"])
    missing = [p for p in list(sources) + outs if p not in ports]
    if missing:
        raise RuntimeError(f"{cell}: pins {missing} not in the extracted subckt {sub}")
    net_of = {"VDD": "vdd", "VSS": "0", "VBN": "vbn"}
    dut = f"XDUT {' '.join(net_of.get(p, p.lower()) for p in ports)} {name}"
    tag = "static" if static_run else input_pin
    stem = f"{cell}_{corner}_{tag}_s{si}_l{li}"
    # a folder per run: spice.run rewrites .spiceinit in its folder, so parallel runs must not share one
    wd = Path(workdir or WORK / "sim" / corner / cell) / stem
    wave = f"{stem}.txt"
    deck = render_bench("lib_arc.sp.j2", title=stem, cell=cell, slew_ps=cfg["slews_ps"][si], load_ff=load,
                        iref_ua=lv["biased"]["iref_ua"], ref=lv["biased"]["ref"], corner=corner_d,
                        netlist=str(Path(netlist).resolve()),
                        sources=[{"net": p.lower(), "pwl": w} for p, w in sources.items()],
                        dut=dut, outputs=[o.lower() for o in outs],
                        probes=[o.lower() for o in outs] + ["vbn"],
                        tstep=f"{T / b['steps_per_period'] * 1e12:.3f}p", tstop=f"{(n * T) * 1e12:.1f}p", wave=wave)
    if not (reuse and (wd / f"{stem}.sp").exists() and (wd / f"{stem}.sp").read_text() == deck
            and (wd / wave).exists()):     # reuse: the same deck already simulated (--reuse)
        spice.run(deck, wd, stem)
    w = spice.read_wrdata(wd / wave)
    t = w["time"]
    if "i(vdd)" not in w:
        raise RuntimeError(f"{cell} {corner} {stem}: the wave file holds no VDD current i(vdd)")
    idd = -np.asarray(w["i(vdd)"])          # supply current into the cell (ngspice: into the + node)
    vdd = float(corner_d["vdd"])
    res = {"arcs": {}, "levels": {}, "cap": {}, "power": {}, "glitches": [], "idd": None}
    if static_run:
        a = (n - 1) * T
        keep = t >= a
        res["idd"] = _integral(t, idd, a, n * T) / T
        res["vbn"] = float(np.mean(w["v(vbn)"][keep]))
        res["levels"] = {o: (float(w[f"v({o.lower()})"][keep].min()), float(w[f"v({o.lower()})"][keep].max()))
                         for o in outs}
        for o in outs:
            other = _partner(o, outs)
            if other and abs(np.mean(w[f"v({o.lower()})"][keep]) - np.mean(w[f"v({other.lower()})"][keep])) \
                    < 0.1 * (hi - lo):
                raise RuntimeError(f"{cell} {corner} {stem}: static run ends with {o} = {other} (no logic state)")
        return res
    t_settle = t0 + b["settle"] * T
    keep = t >= t_settle
    res["vbn"] = float(np.mean(w["v(vbn)"][keep]))
    windows = [k for k, e in enumerate(events) if e[0] >= t_settle - 1e-15]

    def where(x: float) -> int:
        return window_index(starts, x)

    # per output: its crossings per window, and which outputs switch in each window
    switch: dict[int, dict[str, bool]] = {k: {} for k in windows}
    per_out = {}
    for o in outs:
        v = np.asarray(w[f"v({o.lower()})"])
        vl, vh = float(v[keep].min()), float(v[keep].max())
        moving = vh - vl >= 0.1 * (hi - lo)
        mid = (vl + vh) / 2
        xs = sorted([(x, True) for x in _cross(t, v, mid, True)] + [(x, False) for x in _cross(t, v, mid, False)])
        by_win: dict[int, list] = {k: [] for k in windows}
        for x, up in xs:
            k = where(x)
            if k in by_win:
                by_win[k].append((x, up))
        per_out[o] = (v, vl, vh, by_win)
        if moving:
            for k, cr in by_win.items():
                net = sum(1 if up else -1 for _, up in cr)
                if net:
                    switch[k][o] = net > 0
    for o in outs:
        if o not in cause:
            continue
        v, vl, vh, by_win = per_out[o]
        res["levels"][o] = (vl, vh)
        if vh - vl < 0.1 * (hi - lo):
            raise RuntimeError(f"{cell} {corner} {stem}: output {o} does not switch ({vl:.3f}..{vh:.3f} V)")
        a_lo, a_hi = vl + lo_f * (vh - vl), vl + hi_f * (vh - vl)
        other = _partner(o, outs)

        def held(k: int, o=o, v=v, other=other) -> bool | None:
            """O and its complement keep their order over window K (None: no complement)."""
            if not other:
                return None
            end = events[k + 1][0] if k + 1 < len(events) else float(t[-1])
            m = (t >= events[k][0]) & (t <= end)
            d = v[m] - np.asarray(w[f"v({other.lower()})"])[m]
            return bool(len(d) and d[0] != 0 and np.all(np.sign(d) == np.sign(d[0])))

        edges, glitches = pair_edges(by_win, events, cause[o], held, f"{cell} {corner} {stem}: {o}",
                                     f"{related}->{o}")
        for k, x, first_up in glitches:
            end = events[k + 1][0] if k + 1 < len(events) else float(t[-1])
            seg = v[(t >= events[k][0]) & (t <= end)]
            res["glitches"].append({"pin": o, "partner": other, "event": _event_name(events[k]), "t": x,
                                    "peak": float(seg.max() if first_up else seg.min())})
        arc = {}
        pw = {}
        for up, key_d, key_t in ((True, "cell_rise", "rise_transition"), (False, "cell_fall", "fall_transition")):
            d, tr, en = [], [], []
            c1 = _cross(t, v, a_lo if up else a_hi, up)
            c2 = _cross(t, v, a_hi if up else a_lo, up)
            for x, k in edges[up]:
                d.append(x - (events[k][0] + ramp / 2))
                b1, a2 = c1[c1 <= x], c2[c2 >= x]
                if len(b1) and len(a2):
                    tr.append(a2.min() - b1.max())
                if k + 1 < len(events):         # a whole window: from this event to the next
                    en.append((vdd * _integral(t, idd, events[k][0], events[k + 1][0]),
                               events[k + 1][0] - events[k][0], len(switch[k])))
            if not d or not tr:
                raise RuntimeError(f"{cell} {corner} {stem}: no {'rising' if up else 'falling'} {o} edge measured")
            if not en:
                raise RuntimeError(f"{cell} {corner} {stem}: no whole event window with a "
                                   f"{'rising' if up else 'falling'} {o} edge (internal power)")
            arc[key_d] = float(np.median(d))
            arc[key_t] = float(np.median(tr))
            pw["rise" if up else "fall"] = en
        res["arcs"][f"{related}->{o}"] = arc
        res["power"][f"{related}->{o}"] = pw
    # input capacitance: charge into each toggling input during its ramps / its swing
    for p in toggling:
        i = -w[f"i(v{p.lower()})"]
        qs = []
        for k in range(b["settle"], n):
            for ts in (t0 + k * T, t0 + k * T + T / 2) if p in (c.get("clock") or []) or c["kind"] == "comb" else \
                    (t0 + k * T + c["d_phase"] * T,):
                m = (t >= ts) & (t <= ts + ramp)
                if m.sum() > 2:
                    qs.append(abs(np.trapezoid(i[m], t[m])))
        if qs:
            res["cap"][p] = float(np.median(qs) / (hi - lo))
    return res


def _job(args: tuple) -> tuple:
    cell, corner, inp, si, li, reuse, work = args
    wd = Path(work) / "sim" / corner / cell if work else None
    return args[:5], simulate(cell, corner, inp, si, li, None, wd, reuse, Path(work) / "cells" if work else None)


# ---------------------------------------------------------------- characterize and write

def characterize(corner: str, cells: list[str] | None = None, jobs: int = 8, reuse: bool = False,
                 work: Path | None = None) -> dict:
    """{cell: data} of CELLS at CORNER. WORK: a private folder for the extractions (WORK/cells) and
    the runs (WORK/sim), instead of build/liberty/ (tests run beside other users of that folder)."""
    cfg = config()
    cells = cells or list(cfg["cells"])
    for cell in cells:          # extraction first, serially (shared build folder)
        extracted(cell, Path(work) / "cells" if work else None)
    todo = [(r["cell"], corner, r["input"], r["si"], r["li"], reuse, str(work) if work else None)
            for cell in cells for r in plan_runs(cell, cfg)]
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        for args, res in ex.map(_job, todo):
            results[args] = res
    return assemble(corner, cells, results, cfg)


def assemble(corner: str, cells: list[str], results: dict, cfg: dict) -> dict:
    """{cell: {arcs, power, levels, cap, vbn, leakage, glitches}} from the runs of RESULTS
    ({(cell, corner, input, si, li): simulate(...)}). Times in s, energies in J, leakage in W.

    Internal energy per output transition: VDD x the integral of (I_VDD - I_static) over the window of the
    causing event, shared equally among the outputs that switch in that window; the median over the
    measured windows. I_static: the cell's static run (every input at its initial level)."""
    ns, nl = len(cfg["slews_ps"]), len(cfg["loads_ff"])
    ci, cj = cfg["check_point"]
    vdd = float(corners()[corner]["vdd"])
    data = {}
    for cell in cells:
        c = cfg["cells"][cell]
        mine = {a[2:]: r for a, r in results.items() if a[0] == cell}
        if (STATIC_RUN, ci, cj) not in mine:
            raise RuntimeError(f"{cell} {corner}: no static run (leakage power)")
        idd = mine[(STATIC_RUN, ci, cj)]["idd"]
        cap_only = _static_only(c)
        inputs = sorted({k[0] for k in mine if k[0] != STATIC_RUN and k[0] not in cap_only})
        arcs: dict = {}
        power: dict = {}
        glitches = []
        for inp in inputs:
            for si in range(ns):
                for li in range(nl):
                    for g in mine[(inp, si, li)]["glitches"]:
                        glitches.append({**g, "slew_ps": cfg["slews_ps"][si], "load_ff": cfg["loads_ff"][li]})
            for key in mine[(inp, 0, 0)]["arcs"]:
                tab = {}
                for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab[q] = [[mine[(inp, si, li)]["arcs"][key][q] for li in range(nl)] for si in range(ns)]
                arcs[key] = tab
                pw = {}
                for q in ("rise", "fall"):
                    pw[f"{q}_power"] = [[float(np.median([(e - vdd * idd * dt) / k for e, dt, k in
                                                          mine[(inp, si, li)]["power"][key][q]]))
                                         for li in range(nl)] for si in range(ns)]
                power[key] = pw
        nominal = [mine[(inp, ci, cj)] for inp in inputs]
        levels = {}
        for r in nominal:
            levels.update(r["levels"])
        caps = {}
        for r in nominal + [mine[(p, ci, cj)] for p in cap_only if (p, ci, cj) in mine]:
            for p, v in r["cap"].items():
                caps.setdefault(p, v)
        data[cell] = {"arcs": arcs, "power": power, "levels": levels, "cap": caps, "vbn": nominal[0]["vbn"],
                      "leakage": vdd * idd, "glitches": glitches}
    return data


# Written precision of measured numbers (docs/liberty.md, "Regeneration"): times in ns to 4
# decimals (0.1 ps), capacitances in pF to 5 decimals (0.01 fF), voltages and areas to 4 decimals
# (0.1 mV, 0.0001 µm²).
TIME_DEC, CAP_DEC, VOLT_DEC, AREA_DEC = 4, 5, 4, 4
# internal energies in pJ to 5 decimals (0.01 fJ), leakage power in pW to 1 decimal
ENERGY_DEC, LEAK_DEC = 5, 1


def _f(x: float, nd: int = TIME_DEC) -> str:
    s = f"{x:.{nd}f}"
    return "0" if float(s) == 0 else s


STICKY_MIN_DEC = 4      # only measured numbers (4 or 5 decimals) may keep their committed text
_NUMBER = re.compile(r"[-+]?\d+\.\d+|[-+]?\d+")


def keep_committed(new: str, old: str) -> str:
    """NEW, except that every number within one unit of its last written digit of the number at the
    same place in OLD keeps OLD's text. Only when the text outside numbers is identical (else NEW).

    A re-characterization on the same netlists gives the same numbers on this machine; on another
    machine (libm, CPU) a value can move by a few 1e-6 relative and, near a rounding boundary, flip
    its last digit. With this rule such a flip does not change the committed file, while any change
    of two units or more of the last digit (0.2 ps, 0.02 fF, 0.2 mV) is written."""
    ns, os_ = _NUMBER.split(new), _NUMBER.split(old)      # numbers with fewer decimals (parameters,
    # names like 1p20V_25C, thresholds) are always written as computed
    nn, on = _NUMBER.findall(new), _NUMBER.findall(old)
    if ns != os_ or len(nn) != len(on):
        return new
    out = [ns[0]]
    for k, (a, b) in enumerate(zip(nn, on)):
        dec = len(a.split(".")[1]) if "." in a else 0
        same_dec = dec == (len(b.split(".")[1]) if "." in b else 0)
        keep = dec >= STICKY_MIN_DEC and same_dec and abs(float(a) - float(b)) <= 10 ** -dec + 1e-12
        out.append(b if keep else a)
        out.append(ns[k + 1])
    return "".join(out)


def _glitch_note(glitches: list[dict], o_names: list[str]) -> list[str]:
    """Comment lines on the glitches a cell's runs recorded: per (output, event kind), the grid points
    (input transition ns, load pF) where it crossed the middle of its swing and back while its complement
    kept their order. [] when none."""
    by: dict = {}
    for g in glitches:
        ev = g["event"].split(" at ")[0]
        pts = by.setdefault((g["pin"], g["partner"], ev), set())
        pts.add((g["slew_ps"], g["load_ff"]))
    lines = []
    for (pin, partner, ev), pts in sorted(by.items(), key=lambda x: (o_names.index(x[0][0]), x[0][2])):
        where = ", ".join(f"({_f(s * 1e-3)}, {_f(l * 1e-3, 6)})" for s, l in sorted(pts))
        lines.append(f"{pin} crosses the middle of its swing and back in the window of {ev}, while {pin} - "
                     f"{partner} keeps its sign, at (input transition ns, load pF) {where}: a common-mode "
                     f"excursion, not an edge; not in the tables.")
    return lines


def render_lib(corner: str, data: dict, cfg: dict | None = None) -> str:
    """Liberty text of one corner from characterization DATA ({cell: ...}); cells absent from
    DATA but registered are written without arcs (pg pins; physical-only or no-arc cells)."""
    from ..cells import registry
    from ..template import load as load_template
    cfg = cfg or config()
    cd = corners()[corner]
    reg = registry()
    height = load_template().height
    vbns = [d["vbn"] for d in data.values()]
    vbn = float(np.median(vbns)) if vbns else float("nan")
    cells = []
    out_groups = {}
    in_groups = {}
    for name, s in reg.items():
        e = {"name": name, "area": _f(s.width * height, AREA_DEC), "pins": [], "state": None, "attrs": [],
             "leakage": None, "glitches": []}
        if name in cfg.get("physical_only", []):
            e["attrs"] = ["dont_touch : true;", "dont_use : true;"] + \
                (["is_filler_cell : true;"] if "fill" in name else [])
            e["physical"] = True
            cells.append(e)
            continue
        e["physical"] = False
        if name in cfg["cells"]:
            if name not in data:
                continue            # not characterized in this run (partial library: --cells)
            c = cfg["cells"][name]
            d = data[name]
            lo, hi = drive_levels(c["levels"], cd)
            ig = f"{c['levels']}_in"
            in_groups[ig] = (lo, hi)
            diff = {}
            pairs = [c["clock"]] if "clock" in c else []
            pairs += [c["data"]] if "data" in c else []
            pairs += [g for g in c.get("inputs", []) if len(g) == 2]
            for p, n in pairs:
                diff[p] = n
            ins = [p for g in pairs for p in g] + [g[0] for g in c.get("inputs", []) if len(g) == 1] + \
                [p for p in c.get("static", {}) if all(p not in g for g in pairs)]
            seen = []
            for p in ins:
                if p in seen:
                    continue
                seen.append(p)
                if p not in d["cap"]:
                    raise RuntimeError(f"{name} {corner}: input pin {p} has no measured capacitance")
                e["pins"].append({"name": p, "direction": "input", "cap": _f(d["cap"][p] * 1e12, CAP_DEC),
                                  "clock": c["kind"] != "comb" and p == c["clock"][0],
                                  "complementary": diff.get(p), "input_voltage": ig, "timing": []})
            for o, spec in c["outputs"].items():
                vl, vh = d["levels"][o]
                og = f"{name}_{o}"
                out_groups[og] = (vl, vh)
                timing = []
                for key, tab in d["arcs"].items():
                    rel, out = key.split("->")
                    if out != o:
                        continue
                    if c["kind"] == "comb":
                        tt, sense = "combinational", c["arcs"][rel][o]
                    else:
                        tt, sense = ("rising_edge" if spec["edge"] == "rise" else "falling_edge"), None
                    timing.append({"related": rel, "type": tt, "sense": sense,
                                   "tables": {q: [", ".join(_f(x * 1e9) for x in row) for row in v]
                                              for q, v in tab.items()}})
                power = []
                for key, tab in d["power"].items():
                    rel, out = key.split("->")
                    if out == o:
                        power.append({"related": rel,
                                      "tables": {q: [", ".join(_f(x * 1e12, ENERGY_DEC) for x in row) for row in v]
                                                 for q, v in tab.items()}})
                if not timing or len(power) != len(timing):
                    raise RuntimeError(f"{name} {corner}: output {o} has {len(timing)} timing arcs and "
                                       f"{len(power)} internal power tables")
                e["pins"].append({"name": o, "direction": "output", "function": spec.get("function"),
                                  "output_voltage": og, "timing": timing, "power": power})
            if d.get("leakage") is None or not np.isfinite(d["leakage"]):
                raise RuntimeError(f"{name} {corner}: no measured leakage power")
            e["leakage"] = _f(d["leakage"] * 1e12, LEAK_DEC)
            e["glitches"] = _glitch_note(d.get("glitches", []), o_names=list(c["outputs"]))
            st = c.get("state")
            if st:
                e["state"] = dict(st)
        elif name in cfg.get("no_arcs", {}):
            for o in cfg["no_arcs"][name].get("outputs", []):
                e["pins"].append({"name": o, "direction": "output", "timing": [], "power": [], "function": None,
                                  "output_voltage": None})
        else:
            raise ParamError(f"{YAML}: registered slice {name} is in neither cells, no_arcs nor physical_only")
        cells.append(e)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("liberty.j2").render(
        lib=lib_name(corner, cfg), corner=corner, cd=cd, vbn=_f(vbn, VOLT_DEC),
        slews=", ".join(_f(x * 1e-3) for x in cfg["slews_ps"]),
        loads=", ".join(_f(x * 1e-3, 6) for x in cfg["loads_ff"]),
        in_groups={k: (_f(a, VOLT_DEC), _f(b, VOLT_DEC)) for k, (a, b) in sorted(in_groups.items())},
        out_groups={k: (_f(a, VOLT_DEC), _f(b, VOLT_DEC)) for k, (a, b) in sorted(out_groups.items())},
        cells=cells, iref=leaves()["biased"]["iref_ua"],
        thr=[round(100 * x) for x in cfg["bench"].get("slew_thresholds", [0.2, 0.8])])


def generate(corners_: list[str], jobs: int = 8, cells: list[str] | None = None, reuse: bool = False,
             out_dir: Path | None = None) -> dict:
    """Characterize CORNERS_ and write one library per corner into OUT_DIR (default lib/liberty/;
    with CELLS, a partial library into build/liberty/)."""
    cfg = config()
    out = {}
    lib_dir = Path(out_dir) if out_dir else LIB
    lib_dir.mkdir(parents=True, exist_ok=True)
    if not reuse:                       # extract afresh: a cached netlist may predate a layout edit
        import shutil
        shutil.rmtree(WORK / "cells", ignore_errors=True)
    for corner in corners_:
        t0 = time.time()
        data = characterize(corner, cells, jobs, reuse)
        text = render_lib(corner, data, cfg)
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / f"{lib_name(corner, cfg)}.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        dst = lib_dir / f"{lib_name(corner, cfg)}.lib" if cells is None else WORK / f"{lib_name(corner, cfg)}_partial.lib"
        committed = lib_path(corner, cfg)
        if cells is None and committed.exists():    # a last-digit flip keeps the committed text
            text = keep_committed(text, committed.read_text())
        dst.write_text(text)
        out[corner] = {"file": str(dst), "seconds": round(time.time() - t0, 1)}
        print(f"{corner}: {dst} ({out[corner]['seconds']} s)", flush=True)
    return out


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default=None, help="comma list of corner keys (default: params default_corners)")
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--cells", default=None, help="comma list: characterize only these (written to build/liberty/)")
    ap.add_argument("--reuse", action="store_true", help="reuse runs whose deck is unchanged in build/liberty/sim")
    ap.add_argument("--out", default=None, help="write the libraries into this folder (default lib/liberty/)")
    ap.add_argument("--check", action="store_true", help="then run psg.views.libcheck on the written files")
    a = ap.parse_args(argv)
    cfg = config()
    cs = a.corners.split(",") if a.corners else list(cfg["default_corners"])
    generate(cs, a.jobs, a.cells.split(",") if a.cells else None, a.reuse, a.out)
    if a.check:
        from . import libcheck
        return libcheck.main(["--corners", ",".join(cs)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
