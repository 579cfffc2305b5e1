"""Independent checks of the Liberty views (lib/liberty/psg_<corner>.lib) at tt, ss and ff.

The characterizer (psg/views/liberty.py) drives each cell with linear ramps and reads the arcs' edges and senses
from params/liberty.yaml; its re-simulation check (psg/views/libcheck.py) re-runs that same bench. This module
measures every cell again with a bench of its own (tests/cases/liberty_indep/bench.sp.j2) and its own measuring
code, and compares every entry type the library writes (the document "Independent checks of the Liberty views",
section "Independent checks"):

* stimulus: tanh-shaped edges (a behavioural source), at input slews and loads BETWEEN the table's index points;
  the tables are interpolated bilinearly at the measured 20-80 % input slew and the load;
* edges and senses are measured: each output edge is attributed to the input edge that caused it (the latest
  input step before the output's mid-swing crossing; for clocked cells with data, a second copy with the data
  moved confirms the output edge follows the clock, not the data), and its direction gives the sense / edge;
* cell_rise, cell_fall, rise_transition, fall_transition, timing_type / timing_sense / related_pin, the
  capacitance of every toggled input (charge from the driver per edge over the swing), the output levels
  (output_voltage vol/voh), the library's corner (name, voltage, temperature) and, where the library has them,
  the static (leakage) power and the supply energy per cycle above static against the internal_power tables.

What the bench takes from the parameters is only the stimulus: which pins form a clock / data / input pair, the
drive levels (params/liberty.yaml `levels`: leaves.yaml clock_in or 0..VDD), the static levels of the pins
that do not toggle, the period, params/corners.yaml (models, VDD, temperature) and the bias (leaves.yaml).
The extracted netlists come from psg.views.liberty.extracted (Magic RC, the cell between tap slices).
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

import jinja2
import numpy as np
import pytest

import faults
from conftest import require_tools
from psg import paths, spice, targets
from psg.params import load_yaml
from psg.views import libcheck as C
from psg.views import liberty as L

pytestmark = pytest.mark.xdist_group("liberty_indep")   # one worker simulates once for the whole module

HERE = Path(__file__).resolve().parent / "cases" / "liberty_indep"
CORNERS = ("tt", "ss", "ff")

# ---------------------------------------------------------------- the stimulus (between the index points)
# (20-80 % input slew in ps, load per output in fF) of the copies A and B: each between two index points of
# params/liberty.yaml (slews 20/80/250 ps, loads 2/5/15 fF), A near the slow-input row, B near the heavy load.
POINTS = {"A": (200.0, 3.0), "B": (40.0, 11.0)}
# data of a clocked cell changes at these fractions of the period after the clock's rising step: copy A/B at
# D_PHASE, copy C (A's slew and load) at D_PHASE_MOVED. An output edge that stays put when the data moves
# follows the clock.
D_PHASE, D_PHASE_MOVED = 0.75, 0.60
PERIODS, SETTLE = 4, 2          # simulated periods; the first SETTLE are not measured
STEPS_PER_PERIOD = 1000         # maximum time step = period / this
# an output switches in a copy when its settled levels (just before the input steps) span at least this share of
# the input swing (at ff the selective latch's Q moves 0.13 V when OFF/OFFB toggle with the clock held: not an
# edge); below it the output's crossings are not timed
SWITCH_MIN = 0.25
EDGE_LEAD = 3.0                 # a tanh edge is centred 3 tau after its step: it has moved 0.25 % at the step
# the clock period of a cell's bench: the cell's own (params/liberty.yaml period_ps, default 2 ns), but at least
# 4 ns where an output edge lands more than half a 2 ns period after its clock edge (psg_win_ff's select
# outputs: up to 1.3 ns at ss; psg_c2c_diff: 0.9 ns at ss, plus the 0.1-0.2 ns from a slow edge's start to
# its middle): each output edge must land before the next input step to be attributed to its own.
PERIOD_MIN_PS = {"psg_win_ff": 4000, "psg_c2c_diff": 4000}

# ---------------------------------------------------------------- tolerances (each with its reason)
# Delays and transitions: |measured - table| <= max(REL x |table|, ABS_NS). Two benches that differ in edge
# shape (tanh vs linear) and in interpolation (bilinear between index points vs at the points) agree within
# 21 % on these cells at tt and ss (measured / table 0.80-1.21; "Independent checks of the Liberty views",
# "Tolerances, and why"); a halved or doubled entry then reads 1.6 or 0.6 at worst, beyond 30 %; the planted
# rise/fall swap is chosen where the two differ by 3x. ABS_NS: the 0.1 ps written precision and the time step
# (period / 1000 = 2 ps at 2 ns) are far below it; 15 ps covers entries near zero (negative delays of a slow
# input edge), where a relative limit is meaningless.
REL_TIME, ABS_NS = 0.30, 0.015
# Input capacitance: the charge the driver delivers while the pin moves 10-90 % of its swing / 80 % of the swing,
# against the library's (charge during its ramp / the swing). 35 %: the windows differ (measured / table 0.88-1.26
# over the corners), while a doubled capacitance reads 0.63 at most.
REL_CAP, ABS_PF = 0.35, 0.0005
# Output levels: the library writes the extremes of its run (edge-coupling spikes included); the bench's own
# extremes come from other edge shapes. 80 mV: twice the largest difference seen (-32..+40 mV); vol/voh swapped
# moves both by the swing (> 0.8 V), the ss levels for the ff ones move voh by VDD's 0.24 V.
ABS_V = 0.080
# The static power is checked against the range of the static states the bench passes through (a CML cell's
# current differs between its states), widened by 15 % or ABS_PW: the quiet windows of a CMOS cell still carry
# ~0.1 uA of an edge's tail, so a CMOS cell's static power (nW) is only bounded, not resolved, by this bench.
# The energy above static of a CML cell is the difference of two large numbers: the limit also allows
# STATIC_SHARE of the library's static energy over the span (its static run and the bench's states differ by a
# few %).
REL_LEAK, ABS_PW = 0.15, 2.0e5
REL_PJ, ABS_PJ, STATIC_SHARE = 0.30, 0.002, 0.02


# ---------------------------------------------------------------- deck

def _cfg() -> dict:
    return load_yaml(paths.PARAMS / "liberty.yaml")


def _levels(kind: str, corner_d: dict) -> tuple[float, float]:
    if kind == "cml":
        ci = load_yaml(paths.PARAMS / "leaves.yaml")["clock_in"]
        return ci["vcm"] - ci["vamp"], ci["vcm"] + ci["vamp"]
    return 0.0, float(corner_d["vdd"])


def _tanh(steps: list[tuple[float, bool]], lo: float, hi: float, start_high: bool, tau: float) -> str:
    """Behavioural-source expression: from LO (HI when START_HIGH) a tanh edge of time constant TAU per step
    (time s, to_high); each edge is centred EDGE_LEAD x TAU after its step time, so it starts at the step."""
    terms = [f"{'+' if up else '-'}0.5*(1+tanh((time-{(ts + EDGE_LEAD * tau) * 1e12:.3f}p)/{tau * 1e12:.4f}p))"
             for ts, up in steps]
    return f"{lo:.5g}+{hi - lo:.5g}*({1 if start_high else 0}{''.join(terms)})"


def plan(cell: str, c: dict, corner_d: dict) -> dict:
    """The copies of CELL in its deck: drivers (pins, steps), statics, load, and the input events."""
    lo, hi = _levels(c["levels"], corner_d)
    T = max(c.get("period_ps", 2000), PERIOD_MIN_PS.get(cell, 0)) * 1e-12
    t0 = 0.1 * T
    clk_steps = sorted([(t0 + k * T, True) for k in range(PERIODS)]
                       + [(t0 + k * T + T / 2, False) for k in range(PERIODS)])
    copies = []

    def pair_drivers(pins, steps, tau):
        out = [{"pin": pins[0], "steps": steps, "start_high": False}]
        if len(pins) == 2:
            out.append({"pin": pins[1], "steps": [(t, not u) for t, u in steps], "start_high": True})
        for d in out:
            d["expr"] = _tanh(d["steps"], lo, hi, d["start_high"], tau)
        return out

    if "clock" in c:
        variants = [("A", *POINTS["A"], D_PHASE), ("B", *POINTS["B"], D_PHASE)]
        if "data" in c:
            variants.append(("C", *POINTS["A"], D_PHASE_MOVED))
        for name, slew, load, phase in variants:
            tau = slew * 1e-12 / math.log(4.0)          # tanh edge: 20-80 % in tau ln 4
            groups = [{"pins": list(c["clock"]), "steps": clk_steps}]
            if "data" in c:
                dsteps = [(t0 + k * T + phase * T, k % 2 == 0) for k in range(PERIODS)]
                groups.append({"pins": list(c["data"]), "steps": dsteps})
            drivers = [d for g in groups for d in pair_drivers(g["pins"], g["steps"], tau)]
            copies.append({"name": name, "what": f"clock{' and data at %.2f T' % phase if 'data' in c else ''}, "
                           f"{slew:g} ps, {load:g} fF", "slew_ps": slew, "load_ff": load, "groups": groups,
                           "drivers": drivers, "statics": [], "phase": phase})
    else:
        # each input (pair) toggles in copies of its own, the others at their static levels (a pair that does not
        # toggle: P low, N high); an input that only ever sits static (the selective latch's ON/OFF) toggles
        # alone in one more copy (S...), for its capacitance and to show that no output follows it
        static = dict(c.get("static", {}))
        toggled = [list(g) for g in c["inputs"]]
        lone = [p for p in static if all(p not in g for g in toggled)]
        only_static = [[p, p + "B"] if p + "B" in lone else [p] for p in lone
                       if not (p.endswith("B") and p[:-1] in lone)]     # ON with ONB, OFF with OFFB: pairs
        for g in toggled + only_static:
            for pname in (("A", "B") if g in toggled else ("S",)):
                slew, load = POINTS["A" if pname == "S" else pname]
                tau = slew * 1e-12 / math.log(4.0)
                groups = [{"pins": list(g), "steps": clk_steps}]
                statics = []
                for h in toggled + only_static:
                    if h == g:
                        continue
                    for n, p in enumerate(h):
                        lvl = static.get(p, "high" if n == 1 else "low")
                        statics.append({"pin": p, "v": hi if lvl == "high" else lo})
                copies.append({"name": f"{pname}{g[0].lower()}", "what": f"{'/'.join(g)} toggling, {slew:g} ps, "
                               f"{load:g} fF", "slew_ps": slew, "load_ff": load, "groups": groups,
                               "drivers": pair_drivers(g, clk_steps, tau), "statics": statics, "phase": None})
    return {"lo": lo, "hi": hi, "T": T, "t0": t0, "copies": copies, "outputs": list(c["outputs"]),
            "vdd": float(corner_d["vdd"])}


def render(cell: str, corner: str, netlist: Path, sub: list[str], pl: dict, wave: str) -> tuple[str, list[str]]:
    cd = L.corners()[corner]
    lv = load_yaml(paths.PARAMS / "leaves.yaml")
    name, ports = sub[0], sub[1:]
    probes = []
    for cp in pl["copies"]:
        k = cp["name"]
        driven = {d["pin"] for d in cp["drivers"]} | {s["pin"] for s in cp["statics"]}
        missing = [p for p in list(driven) + pl["outputs"] if p not in ports]
        if missing:
            raise RuntimeError(f"{cell}: pins {missing} not in the extracted subckt {sub}")
        net = {"VDD": f"vdd_{k}", "VSS": "0", "VBN": "vbn"}
        cp["ports"] = " ".join(net.get(p, f"{k}_{p}") for p in ports)
        cp["outputs"] = pl["outputs"]
        probes += [f"v({k}_{d['pin']})" for d in cp["drivers"]] + [f"i(vm{k}{d['pin']})" for d in cp["drivers"]]
        probes += [f"v({k}_{o})" for o in pl["outputs"]] + [f"i(vdd{k})"]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    T = pl["T"]
    deck = env.get_template("bench.sp.j2").render(
        title=f"{cell} {corner}", cell=cell, copies=pl["copies"], corner=cd, netlist=str(Path(netlist).resolve()),
        subckt=name, iref_ua=lv["biased"]["iref_ua"], ref=lv["biased"]["ref"],
        tstep=f"{T / STEPS_PER_PERIOD * 1e12:.3f}p", tstop=f"{(pl['t0'] + (PERIODS + 0.25) * T) * 1e12:.1f}p",
        wave=wave, probes=probes)
    return deck, probes


# ---------------------------------------------------------------- measuring

def _cross(t, v, level, up):
    s = v - level if up else level - v
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[k] + (0 - s[k]) * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


def _edges(t, v, lo, hi, t_from):
    """Mid-swing crossings of V after T_FROM: [(time, up, 20-80 % time)] with LO..HI the settled levels."""
    out = []
    for up in (True, False):
        mid, a, b = (lo + hi) / 2, lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
        c_lo, c_hi = _cross(t, v, a if up else b, up), _cross(t, v, b if up else a, up)
        for x in _cross(t, v, mid, up):
            if x < t_from:
                continue
            before, after = c_lo[c_lo <= x], c_hi[c_hi >= x]
            tr = float(after.min() - before.max()) if len(before) and len(after) else float("nan")
            out.append((float(x), up, tr))
    return sorted(out)


def _partner(o: str, outs: list[str]) -> str | None:
    """The complementary output of O by name (Q/QB, OUT/OUTB, S/SB, M/MB, CTL/CTLB), if the cell has it."""
    if o + "B" in outs:
        return o + "B"
    if o.endswith("B") and o[:-1] in outs:
        return o[:-1]
    return None


def measure(cell: str, pl: dict, w: dict) -> dict:
    """Per copy: input events (reference crossings, slews, charge), output levels and edges attributed to the
    input event that caused them; then the arcs with their measured type/sense and values."""
    t = w["time"]
    T, t0 = pl["T"], pl["t0"]
    t_meas = t0 + SETTLE * T - 0.02 * T
    lo_in, hi_in = pl["lo"], pl["hi"]
    per_copy = {}
    for cp in pl["copies"]:
        k = cp["name"]
        kk = k.lower()          # ngspice writes node names in lower case
        events = []          # (start, ref, pin, up, slew)
        caps = {}
        for g in cp["groups"]:
            p = g["pins"][0]
            vp = w[f"v({kk}_{p.lower()})"]
            vref = vp - w[f"v({kk}_{g['pins'][1].lower()})"] if len(g["pins"]) == 2 else vp - (lo_in + hi_in) / 2
            for ts, up in g["steps"]:
                nxt = [s for s, _ in g["steps"] if s > ts]
                t_end = min(nxt) if nxt else t[-1]
                m = (t >= ts) & (t <= t_end)
                rc = _cross(t[m], vref[m], 0.0, up)
                a = _cross(t[m], vp[m], lo_in + (0.2 if up else 0.8) * (hi_in - lo_in), up)
                b = _cross(t[m], vp[m], lo_in + (0.8 if up else 0.2) * (hi_in - lo_in), up)
                if not len(rc) or not len(a) or not len(b):
                    raise RuntimeError(f"{cell} copy {k}: input {p} does not complete its edge at {ts * 1e9:.3f} ns")
                events.append({"start": ts, "ref": float(rc[0]), "pin": p, "up": up, "slew": float(b[0] - a[0]),
                               "end": t_end})
            # capacitance: the charge each pin's driver delivers while the pin itself moves from 10 % to 90 % of
            # its swing, over that 80 % of the swing (the load its driver sees during the edge)
            for n, pin in enumerate(g["pins"]):
                i = w[f"i(vm{kk}{pin.lower()})"]
                v = w[f"v({kk}_{pin.lower()})"]
                qs = []
                for ts, up in g["steps"]:
                    if ts < t_meas:
                        continue
                    up_pin = up if n == 0 else not up
                    nxt = [s for s, _ in g["steps"] if s > ts]
                    m = (t >= ts) & (t <= (min(nxt) if nxt else t[-1]))
                    a = _cross(t[m], v[m], lo_in + (0.1 if up_pin else 0.9) * (hi_in - lo_in), up_pin)
                    b = _cross(t[m], v[m], lo_in + (0.9 if up_pin else 0.1) * (hi_in - lo_in), up_pin)
                    if not len(a) or not len(b):
                        raise RuntimeError(f"{cell} copy {k}: input {pin} does not complete its edge at "
                                           f"{ts * 1e9:.3f} ns")
                    tt_ = np.concatenate(([a[0]], t[(t > a[0]) & (t < b[0])], [b[0]]))
                    qs.append(abs(float(np.trapezoid(np.interp(tt_, t, i), tt_))))
                caps[pin] = float(np.median(qs)) / (0.8 * (hi_in - lo_in))
        events.sort(key=lambda e: e["start"])
        # levels: the extremes of each output over the measured periods (the library's convention: the middle of
        # the pin's own measured swing, 20-80 % of it); settled levels (just before each input step) for the record
        quiet = [e["start"] - 0.002 * T for e in events if e["start"] >= t_meas]
        keep = t >= t_meas
        outs = {}
        for o in pl["outputs"]:
            v = w[f"v({kk}_{o.lower()})"]
            samples = np.interp(quiet, t, v)
            lo, hi = float(v[keep].min()), float(v[keep].max())
            rec = {"lo": lo, "hi": hi, "settled": (float(samples.min()), float(samples.max())), "edges": [],
                   "glitches": []}
            outs[o] = rec
            if float(samples.max() - samples.min()) < SWITCH_MIN * (hi_in - lo_in):
                continue                    # does not switch in this copy
            cr = _edges(t, v, lo, hi, t_meas)
            partner = _partner(o, pl["outputs"])
            if partner:
                # a crossing and its return within a quarter period, with no crossing of O - PARTNER from 5 % of a
                # period before to 5 % after, is a common-mode excursion (a glitch the differential receiver does
                # not see), not an edge; a real edge of O comes with a crossing of O - PARTNER next to it
                d = v - w[f"v({kk}_{partner.lower()})"]
                dz = np.concatenate((_cross(t, d, 0.0, True), _cross(t, d, 0.0, False)))
                kept, j = [], 0
                while j < len(cr):
                    if j + 1 < len(cr) and cr[j][1] != cr[j + 1][1] and cr[j + 1][0] - cr[j][0] < 0.25 * T and \
                            not np.any((dz > cr[j][0] - 0.05 * T) & (dz < cr[j + 1][0] + 0.05 * T)):
                        rec["glitches"].append({"t": cr[j][0], "up": cr[j][1], "width": cr[j + 1][0] - cr[j][0]})
                        j += 2
                        continue
                    kept.append(cr[j])
                    j += 1
                cr = kept
            for x, up, tr in cr:
                prior = [e for e in events if e["start"] <= x]
                if not prior:
                    continue
                e = prior[-1]
                rec["edges"].append({"t": x, "up": up, "tr": tr, "pin": e["pin"], "in_up": e["up"],
                                     "delay": x - e["ref"], "slew": e["slew"], "ev_start": e["start"]})
        # static supply current of each state the copy passes through: the mean over the last 2 % of a period
        # before each step (every input and output settled); the supply energy over the measured periods
        iv = -w[f"i(vdd{kk})"]          # into the cell's VDD pin (ngspice: a source's current into its + node)
        qwin = [(e["start"] - 0.02 * T, e["start"]) for e in events if e["start"] >= t_meas]
        i_quiet = [float(np.mean(iv[(t >= a) & (t <= b)])) for a, b in qwin]
        span = (t0 + SETTLE * T, t0 + PERIODS * T)
        m = (t >= span[0]) & (t <= span[1])
        e_span = pl["vdd"] * float(np.trapezoid(iv[m], t[m]))
        per_copy[k] = {"events": events, "outs": outs, "caps": caps, "i_quiet": i_quiet, "e_span": e_span,
                       "span": span, "load_ff": cp["load_ff"], "phase": cp["phase"],
                       "groups": [g["pins"] for g in cp["groups"]]}
    return per_copy


def arcs_of(cell: str, pl: dict, per_copy: dict) -> dict:
    """{(related, out): {'type', 'sense', 'points': [{slew_ns, load_pf, cell_rise, ...}], 'notes'}} measured."""
    T = pl["T"]
    clocked = any(len(cp["groups"]) and cp["phase"] is not None for cp in pl["copies"])
    arcs: dict = {}
    for k, pc in per_copy.items():
        for o, rec in pc["outs"].items():
            by_pin: dict = {}
            for e in rec["edges"]:
                by_pin.setdefault(e["pin"], []).append(e)
            for pin, edges in by_pin.items():
                if clocked and pc["phase"] is not None and len(pc["groups"]) == 2:
                    # the data moved (copy C): an edge that follows the clock keeps its time
                    if k in ("A", "B") and "C" in per_copy and pin == pc["groups"][0][0]:
                        moved = [x["t"] for x in per_copy["C"]["outs"][o]["edges"]]
                        for e in edges:
                            e["confirmed"] = k != "A" or any(abs(x - e["t"]) < 0.02 * T for x in moved)
                    else:
                        for e in edges:
                            e["confirmed"] = False
                if pin not in [g[0] for g in pc["groups"]]:
                    continue
                if k == "C":
                    continue
                a = arcs.setdefault((pin, o), {"points": [], "kinds": set(), "unconfirmed": 0})
                pt = {"copy": k, "load_pf": pc["load_ff"] * 1e-3}
                for up, dk, tk in ((True, "cell_rise", "rise_transition"), (False, "cell_fall", "fall_transition")):
                    sel = [e for e in edges if e["up"] == up]
                    if sel:
                        pt[dk] = float(np.median([e["delay"] for e in sel])) * 1e9
                        pt[tk] = float(np.median([e["tr"] for e in sel])) * 1e9
                        pt[dk + "_slew"] = float(np.median([e["slew"] for e in sel])) * 1e9
                for e in edges:
                    a["kinds"].add((e["in_up"], e["up"]))
                    if e.get("confirmed") is False:
                        a["unconfirmed"] += 1
                a["points"].append(pt)
    for (pin, o), a in arcs.items():
        ins = {i for i, _ in a["kinds"]}
        if not clocked:
            a["type"] = "combinational"
            same = {i == u for i, u in a["kinds"]}
            a["sense"] = "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"
        else:
            a["type"] = ("rising_edge" if ins == {True} else "falling_edge" if ins == {False} else "both edges")
            a["sense"] = None
        a["kinds"] = sorted(a["kinds"])
    return arcs


def simulate(cell: str, corner: str, netlist: Path, sub: list[str], wd: Path) -> dict:
    cfg = _cfg()
    c = cfg["cells"][cell]
    pl = plan(cell, c, L.corners()[corner])
    stem = f"{cell}_{corner}"
    deck, _ = render(cell, corner, netlist, sub, pl, f"{stem}.txt")
    spice.run(deck, wd, stem)
    w = spice.read_wrdata(wd / f"{stem}.txt")
    per_copy = measure(cell, pl, w)
    return {"plan": pl, "copies": per_copy, "arcs": arcs_of(cell, pl, per_copy),
            "vdd": float(L.corners()[corner]["vdd"])}


# ---------------------------------------------------------------- the comparison

def _index(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]


def interp(tab: list[list[float]], i1: list[float], i2: list[float], x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside) of TAB[i][j] at index_1 = X, index_2 = Y."""
    def seg(ix, v):
        j = int(np.clip(np.searchsorted(ix, v) - 1, 0, len(ix) - 2))
        return j, (v - ix[j]) / (ix[j + 1] - ix[j])
    a, u = seg(i1, x)
    b, s = seg(i2, y)
    return ((1 - u) * (1 - s) * tab[a][b] + u * (1 - s) * tab[a + 1][b] + (1 - u) * s * tab[a][b + 1]
            + u * s * tab[a + 1][b + 1])


def compare(lib_file: Path, corner: str, meas: dict, cells: list[str] | None = None, power: bool = True) -> dict:
    """Every entry of LIB_FILE against MEAS ({cell: simulate()}), for CELLS (default: every measured cell), the
    power entries too when POWER: {'ok', 'problems', 'rows'}. Each cell must be in the library."""
    probs, rows = [], []
    lib_file = Path(lib_file)
    if not lib_file.is_file():
        return {"ok": False, "problems": [f"no Liberty file {lib_file}"], "rows": []}
    try:
        lib = C.library(lib_file)
    except (ValueError, KeyError) as e:
        return {"ok": False, "problems": [f"{lib_file.name}: unreadable ({e})"], "rows": []}
    cd = L.corners()[corner]
    # the corner the library declares
    want = f"psg_{_cfg()['corners'][corner]}"
    if lib.args != want:
        probs.append(f"library name {lib.args}, the {corner} library is {want}")
    for key, val in (("nom_voltage", cd["vdd"]), ("nom_temperature", cd["temp"])):
        got = lib.attrs.get(key)
        if got is None or abs(float(got) - float(val)) > 1e-6:
            probs.append(f"{key} {got}, corner {corner} is {val}")
    tmpl = {g.args: g for g in lib.find("lu_table_template")}
    ptmpl = {g.args: g for g in lib.find("power_lut_template")}
    ogroups = {g.args: g for g in lib.find("output_voltage")}
    igroups = {g.args: g for g in lib.find("input_voltage")}

    for cell, m in sorted(meas.items()):
        if cells is not None and cell not in cells:
            continue
        groups = lib.find("cell", cell)
        if len(groups) != 1:
            probs.append(f"{cell}: {'missing from' if not groups else 'twice in'} {lib_file.name}")
            continue
        cg = groups[0]
        pins = {p.args: p for p in cg.find("pin")}
        pl = m["plan"]
        # input pins: capacitance and levels
        cap_meas: dict = {}
        for cp in m["copies"].values():
            for p, v in cp["caps"].items():
                cap_meas.setdefault(p, []).append(v)
        for p, vals in sorted(cap_meas.items()):
            if p not in pins:
                probs.append(f"{cell}: input pin {p} missing")
                continue
            cm = float(np.median(vals)) * 1e12
            got = pins[p].attrs.get("capacitance")
            if got is None:
                probs.append(f"{cell}/{p}: no capacitance written, measured {cm * 1e3:.2f} fF")
                continue
            try:
                cl = float(got)
            except ValueError:
                probs.append(f"{cell}/{p}: capacitance not a number ({got!r})")
                continue
            ok = cap_ok(cm, cl)
            rows.append({"cell": cell, "pin": p, "entry": "capacitance", "lib": cl, "meas": cm, "ok": ok})
            if not ok:
                probs.append(f"{cell}/{p} capacitance {cl * 1e3:.2f} fF, measured {cm * 1e3:.2f} fF")
            ig = igroups.get(pins[p].attrs.get("input_voltage", ""))
            if ig is None or abs(float(ig.attrs.get("vil", "nan")) - pl["lo"]) > 1e-3 or \
                    abs(float(ig.attrs.get("vih", "nan")) - pl["hi"]) > 1e-3:
                probs.append(f"{cell}/{p}: input_voltage group does not state the drive levels "
                             f"{pl['lo']:.3f}..{pl['hi']:.3f} V")
        # outputs: levels, arcs
        for o in pl["outputs"]:
            if o not in pins:
                probs.append(f"{cell}: output pin {o} missing")
                continue
            og = ogroups.get(pins[o].attrs.get("output_voltage", ""))
            # levels of the copies that toggle an arc's input (not the S copies of a static-only input pair)
            recs = [cp["outs"][o] for k, cp in m["copies"].items() if cp["outs"][o]["edges"] and not k.startswith("S")]
            if og is None:
                probs.append(f"{cell}/{o}: no output_voltage group")
            elif recs:
                lo_m = min(r["lo"] for r in recs)
                hi_m = max(r["hi"] for r in recs)
                for key, mv in (("vol", lo_m), ("voh", hi_m)):
                    try:
                        lv = float(og.attrs[key])
                    except (KeyError, ValueError):
                        probs.append(f"{cell}/{o}: {key} missing or not a number")
                        continue
                    ok = level_ok(mv, lv)
                    rows.append({"cell": cell, "pin": o, "entry": key, "lib": lv, "meas": mv, "ok": ok})
                    if not ok:
                        probs.append(f"{cell}/{o} {key} {lv:.4f} V, measured {mv:.4f} V")
        lib_arcs = {}
        for o, p in pins.items():
            for tg in p.find("timing"):
                lib_arcs[(tg.attrs.get("related_pin", "?"), o)] = tg
        for key in sorted(set(lib_arcs) - set(m["arcs"])):
            probs.append(f"{cell}: arc {key[0]}->{key[1]} in the library, but {key[1]} does not follow {key[0]} here")
        for key, a in sorted(m["arcs"].items()):
            rel, o = key
            tg = lib_arcs.get(key)
            if tg is None:
                probs.append(f"{cell}: {o} follows {rel} ({a['type']}), no such arc in the library")
                continue
            if a["unconfirmed"]:
                probs.append(f"{cell} {rel}->{o}: {a['unconfirmed']} output edges moved with the data: "
                             "not a clock arc at these data phases")
            tt = tg.attrs.get("timing_type", "combinational")
            if tt != a["type"]:
                probs.append(f"{cell} {rel}->{o}: timing_type {tt}, measured {a['type']}")
            if a["sense"] is not None and tg.attrs.get("timing_sense") != a["sense"]:
                probs.append(f"{cell} {rel}->{o}: timing_sense {tg.attrs.get('timing_sense')}, measured {a['sense']}")
            for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g = tg.find(q)
                if len(g) != 1:
                    probs.append(f"{cell} {rel}->{o}: no {q} table")
                    continue
                try:
                    tab = C.table(g[0])
                    tp = tmpl[g[0].args]
                    i1 = _index(g[0].attrs.get("index_1", tp.attrs["index_1"]))
                    i2 = _index(g[0].attrs.get("index_2", tp.attrs["index_2"]))
                    if len(tab) != len(i1) or any(len(r) != len(i2) for r in tab):
                        raise ValueError(f"{len(tab)} rows for {len(i1)} x {len(i2)} indices")
                except (KeyError, ValueError) as e:
                    probs.append(f"{cell} {rel}->{o}: {q} table unreadable ({e})")
                    continue
                for pt in a["points"]:
                    if q not in pt:
                        probs.append(f"{cell} {rel}->{o}: no {'rising' if 'rise' in q else 'falling'} {o} edge "
                                     f"measured (copy {pt['copy']})")
                        continue
                    slew = pt[("cell_rise" if "rise" in q else "cell_fall") + "_slew"]
                    ref = interp(tab, i1, i2, slew, pt["load_pf"])
                    ok = time_ok(pt[q], ref)
                    rows.append({"cell": cell, "pin": o, "related": rel, "entry": q, "copy": pt["copy"],
                                 "slew_ns": slew, "load_pf": pt["load_pf"], "lib": ref, "meas": pt[q], "ok": ok})
                    if not ok:
                        probs.append(f"{cell} {rel}->{o} {q} at {slew * 1e3:.0f} ps, {pt['load_pf'] * 1e3:.0f} fF: "
                                     f"table {ref:.4f} ns, measured {pt[q]:.4f} ns")
        if power:
            power_check(cell, cg, m, ptmpl, probs, rows)
    return {"ok": not probs, "problems": probs, "rows": rows}


def _power_table(g, tmpl: dict) -> tuple[list[list[float]], list[float], list[float]]:
    tab = C.table(g)
    tp = tmpl[g.args]
    i1 = _index(g.attrs.get("index_1", tp.attrs["index_1"]))
    i2 = _index(g.attrs.get("index_2", tp.attrs["index_2"]))
    if len(tab) != len(i1) or any(len(r) != len(i2) for r in tab):
        raise ValueError(f"{len(tab)} rows for {len(i1)} x {len(i2)} indices")
    return tab, i1, i2


def power_check(cell: str, cg, m: dict, tmpl: dict, probs: list, rows: list) -> None:
    """Static power and the supply energy per measured span above static against the library's
    cell_leakage_power / leakage_power and internal_power tables (pJ per output transition)."""
    vdd = m["vdd"]
    leak = cg.attrs.get("cell_leakage_power")
    lp = cg.find("leakage_power")
    if leak is None or len(lp) != 1 or "value" not in lp[0].attrs:
        probs.append(f"{cell}: no cell_leakage_power / leakage_power () {{ value }}")
        return
    try:
        leak_pw, val_pw = float(leak), float(lp[0].attrs["value"])
    except ValueError:
        probs.append(f"{cell}: leakage power not a number ({leak!r})")
        return
    if abs(leak_pw - val_pw) > 1e-6 * max(abs(leak_pw), 1.0):
        probs.append(f"{cell}: cell_leakage_power {leak_pw} pW and leakage_power value {val_pw} pW differ")
    states = [vdd * i * 1e12 for cp in m["copies"].values() for i in cp["i_quiet"]]
    lo_s, hi_s = min(states), max(states)
    ok = leak_ok(leak_pw, lo_s, hi_s)
    rows.append({"cell": cell, "entry": "cell_leakage_power", "lib": leak_pw, "meas": (lo_s + hi_s) / 2,
                 "meas_range": [lo_s, hi_s], "ok": ok})
    if not ok:
        probs.append(f"{cell}: cell_leakage_power {leak_pw:.1f} pW, the static states measured "
                     f"{lo_s:.1f}..{hi_s:.1f} pW")
    # internal power: per output pin, per related pin
    ipw = {}
    for p in cg.find("pin"):
        for g in p.find("internal_power"):
            ipw[(g.attrs.get("related_pin", "?"), p.args)] = g
    for key in sorted(m["arcs"]):
        if key not in ipw:
            probs.append(f"{cell} {key[0]}->{key[1]}: no internal_power group")
    for k, cp in m["copies"].items():
        a, b = cp["span"]
        e_lib, n_edges, bad = 0.0, 0, False
        for o, rec in cp["outs"].items():
            for e in rec["edges"]:
                if not (a <= e["ev_start"] < b):
                    continue
                g = ipw.get((e["pin"], o))
                q = "rise_power" if e["up"] else "fall_power"
                tg = g.find(q) if g is not None else []
                if len(tg) != 1:
                    bad = True
                    continue
                try:
                    tab, i1, i2 = _power_table(tg[0], tmpl)
                except (KeyError, ValueError) as ex:
                    probs.append(f"{cell} {e['pin']}->{o}: {q} table unreadable ({ex})")
                    bad = True
                    continue
                e_lib += interp(tab, i1, i2, e["slew"] * 1e9, cp["load_ff"] * 1e-3)
                n_edges += 1
        if bad or not n_edges:
            if not bad:
                continue            # no output switches in this copy (an input that only sits static)
            probs.append(f"{cell} copy {k}: an output edge without its internal_power table")
            continue
        e_meas = (cp["e_span"] - leak_pw * 1e-12 * (b - a)) * 1e12      # pJ above the library's static power
        ok = energy_ok(e_meas, e_lib, leak_pw * 1e-12 * (b - a) * 1e12)
        rows.append({"cell": cell, "entry": "internal_power", "copy": k, "lib": e_lib, "meas": e_meas,
                     "edges": n_edges, "ok": ok})
        if not ok:
            probs.append(f"{cell} copy {k}: supply energy over {(b - a) * 1e9:.1f} ns above the library's static "
                         f"power {e_meas:.4f} pJ, the internal_power entries of its {n_edges} output edges sum to "
                         f"{e_lib:.4f} pJ")


# ---------------------------------------------------------------- judging functions (the tolerances above)

EPS = 1e-9     # a limit holds to the last bit of a float: a value exactly at it is in


def time_ok(meas: float, lib: float) -> bool:
    return abs(meas - lib) <= max(REL_TIME * abs(lib), ABS_NS) * (1 + EPS)


def cap_ok(meas: float, lib: float) -> bool:
    return abs(meas - lib) <= max(REL_CAP * abs(lib), ABS_PF) * (1 + EPS)


def level_ok(meas: float, lib: float) -> bool:
    return abs(meas - lib) <= ABS_V * (1 + EPS)


def leak_ok(lib: float, lo: float, hi: float) -> bool:
    """LIB (pW) within the measured static states LO..HI (pW), each end widened by REL_LEAK of it or ABS_PW."""
    return lo - max(REL_LEAK * abs(lo), ABS_PW) * (1 + EPS) <= lib <= hi + max(REL_LEAK * abs(hi), ABS_PW) * (1 + EPS)


def energy_ok(meas: float, lib: float, static: float = 0.0) -> bool:
    """MEAS and LIB (pJ above static over a span) within REL_PJ, ABS_PJ or STATIC_SHARE of STATIC (pJ)."""
    return abs(meas - lib) <= max(REL_PJ * abs(lib), ABS_PJ, STATIC_SHARE * abs(static)) * (1 + EPS)


# ---------------------------------------------------------------- the bench, once per corner

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """{corner: {cell: simulate()}}, simulated on first use of each corner; the extractions are shared."""
    require_tools("magic", "ngspice", spiceinit=True)
    root = tmp_path_factory.mktemp("liberty_indep")
    cells = list(_cfg()["cells"])
    cache: dict = {"seconds": {}}

    def get(corner: str) -> dict:
        if corner not in cache:
            t0 = time.time()
            if "ext" not in cache:
                cache["ext"] = {c: L.extracted(c, root / "cells") for c in cells}
                cache["seconds"]["extraction"] = round(time.time() - t0, 1)
                t0 = time.time()
            cache[corner] = {c: simulate(c, corner, *cache["ext"][c], root / "sim" / corner) for c in cells}
            cache["seconds"][corner] = round(time.time() - t0, 1)
        return cache[corner]
    get.root = root
    get.cache = cache
    return get


def _summary(r: dict, corner: str) -> dict:
    """The record of one corner: counts, the findings, and measured / table of every entry found off."""
    off = {}
    for x in r["rows"]:
        if not x["ok"]:
            key = " ".join(str(v) for v in (x["cell"], f"{x.get('related', '')}->{x.get('pin', '')}", x["entry"],
                                            x.get("copy", "")) if v)
            off[key] = round(x["meas"] / x["lib"], 3) if x["lib"] else None
    return {"corner": corner, "ok": r["ok"], "entries_compared": len(r["rows"]),
            "entries_off": sum(1 for x in r["rows"] if not x["ok"]), "problems": len(r["problems"]),
            "findings": r["problems"], "ratio_measured_over_table_off": off}


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_against_independent_bench(bench, corner):
    """Every entry type of the corner's library against the bench. An entry found off is a finding: recorded
    (build/measured/liberty_indep_<corner>.json, params/targets.yaml), not a failure; the test asserts that the
    check ran to a verdict on every characterized cell, arc and entry type."""
    meas = bench(corner)
    lib_file = L.lib_path(corner)
    r = compare(lib_file, corner, meas)
    cfg = _cfg()
    compared = {(x["cell"], x["entry"]) for x in r["rows"]}
    for cell, m in meas.items():
        assert m["arcs"], f"{cell} {corner}: no arc measured"
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance", "vol", "voh"):
            assert (cell, q) in compared or any(cell in p for p in r["problems"]), (cell, q, r["problems"][:5])
    assert set(meas) == set(cfg["cells"])
    s = _summary(r, corner)
    s["seconds"] = bench.cache["seconds"]
    targets.record(f"liberty_indep_{corner}", s)
    print(f"{corner}: {s['entries_compared']} entries compared, {s['entries_off']} off; {len(r['problems'])} "
          f"findings:\n  " + "\n  ".join(r["problems"]))


# fault id -> (corner of the library it damages, the corner's bench it is given as, the cells judged, power)
FAULTS = {
    "liberty_indep_delay_halved": ("tt", "tt", ["psg_fs_div2"], False),
    "liberty_indep_rise_fall_swapped": ("tt", "tt", ["psg_ctrl_gate"], False),
    "liberty_indep_sense_flipped": ("tt", "tt", ["psg_c2c_diff"], False),
    "liberty_indep_edge_flipped": ("tt", "tt", ["psg_fs_div2"], False),
    "liberty_indep_cap_doubled": ("tt", "tt", ["psg_win_ff"], False),
    "liberty_indep_levels_swapped": ("tt", "tt", ["psg_c2c"], False),
    "liberty_indep_power_doubled": ("tt", "tt", ["psg_c2c"], True),
    # the ff library declaring itself the ss one, given as the ss library: judged on every cell whose ss entries
    # pass on the committed ss library (a finding there is recorded by the test above, not mistaken for a catch)
    "liberty_indep_fast_as_slow": ("ff", "ss", None, False),
}


@pytest.mark.parametrize("fault_id", sorted(FAULTS))
def test_fault_is_caught(bench, tmp_path, fault_id):
    src_corner, corner, cells, power = FAULTS[fault_id]
    meas = bench(corner)
    original = L.lib_path(corner)
    if cells is None:
        cells = [c for c in meas if compare(original, corner, meas, [c], power)["ok"]]
        assert len(cells) >= len(meas) // 2, f"too few cells pass on the committed {corner} library: {cells}"
    damaged = faults.apply(fault_id, L.lib_path(src_corner), tmp_path / f"{fault_id}.lib")
    ro = compare(original, corner, meas, cells, power)
    rd = compare(damaged, corner, meas, cells, power)
    assert ro["rows"] and rd["rows"] or rd["problems"], "the check did not run to a verdict"
    timed = [p for p in rd["problems"] if re.search(r"(cell_rise|cell_fall|transition) at", p)]
    first = (timed or rd["problems"])[:1]
    faults.record(fault_id, ro["ok"], not rd["ok"],
                  f"{len(rd['problems'])} problems ({len(timed)} delay/transition entries off), e.g. {first[0]}"
                  if first else "no problem found on the damaged copy")
    assert ro["ok"], f"{original.name} fails on {cells}: {ro['problems'][:5]}"
    assert not rd["ok"], f"{fault_id} not caught"


# ---------------------------------------------------------------- each gate at its limit and one step past it

@pytest.mark.parametrize("meas, lib, ok", [
    (1.30, 1.0, True), (1.3001, 1.0, False), (0.70, 1.0, True), (0.6999, 1.0, False),      # 30 % each side
    (0.015, 0.0, True), (0.0151, 0.0, False), (-0.015, 0.0, True), (-0.0151, 0.0, False),  # 15 ps floor
    (0.5, 1.0, False), (2.0, 1.0, False), (-0.02, 1.96, False),    # halved, doubled, a period added
])
def test_time_gate(meas, lib, ok):
    assert time_ok(meas, lib) is ok


@pytest.mark.parametrize("meas, lib, ok", [
    (0.0135, 0.01, True), (0.01351, 0.01, False), (0.0065, 0.01, True), (0.00649, 0.01, False),
    (0.0005, 0.0, True), (0.00051, 0.0, False), (0.01, 0.02, False),
])
def test_capacitance_gate(meas, lib, ok):
    assert cap_ok(meas, lib) is ok


@pytest.mark.parametrize("meas, lib, ok", [
    (1.28, 1.2, True), (1.2801, 1.2, False), (1.12, 1.2, True), (1.1199, 1.2, False), (0.1, 1.2, False),
])
def test_level_gate(meas, lib, ok):
    assert level_ok(meas, lib) is ok


@pytest.mark.parametrize("lib, ok", [(85e6, True), (84.99e6, False), (230e6, True), (230.01e6, False),
                                     (-2e5, True), (-2.0001e5, False), (3e5, True), (3.0001e5, False)])
def test_leakage_gate(lib, ok):
    if abs(lib) > 1e6:
        assert leak_ok(lib, 100e6, 200e6) is ok        # static states measured 100..200 uW: 15 % of each end
    else:
        assert leak_ok(lib, 0.0, 1e5) is ok            # a CMOS cell, 0..0.1 uW measured: the 0.2 uW floor


@pytest.mark.parametrize("meas, lib, ok", [
    (0.013, 0.01, True), (0.01301, 0.01, False), (0.007, 0.01, True), (0.00699, 0.01, False),
    (0.002, 0.0, True), (0.00201, 0.0, False), (0.02, 0.01, False),
])
def test_energy_gate(meas, lib, ok):
    assert energy_ok(meas, lib) is ok


@pytest.mark.parametrize("meas, ok", [(0.02, True), (0.0201, False), (-0.02, True), (-0.0201, False)])
def test_energy_gate_static_share(meas, ok):
    assert energy_ok(meas, 0.0, 1.0) is ok             # 1 pJ of static energy over the span: 2 % of it


# ---------------------------------------------------------------- a missing or garbled input is never a pass

def _cut_group(text: str, head: str, after: str = "") -> str:
    """TEXT without the group that starts with the first line containing HEAD after AFTER."""
    k = text.index(head, text.index(after) if after else 0)
    j, depth = text.index("{", k), 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
        j += 1
    return text[:text.rindex("\n", 0, k) + 1] + text[j + 2:]


def test_garbled_library_fails(bench, tmp_path):
    meas = bench("tt")
    lib = L.lib_path("tt")
    text = lib.read_text()
    cases = {
        "missing file": tmp_path / "nokit.lib",
        "cell missing": _cut_group(text, "cell (psg_c2c_diff) {"),
        "output pin missing": _cut_group(text, "pin (QB) {", "cell (psg_fs_div2)"),
        "input pin missing": _cut_group(text, "pin (CKB) {", "cell (psg_fs_div2)"),
        # a value the compare reads, garbled: psg_fs_div2's first cell_rise row, its CK capacitance
        "table unparsed": re.sub(r'(cell \(psg_fs_div2\) \{.*?cell_rise \(psg_slew_load\) \{\n\s*values \( \\\n\s*")',
                                 r"\1x", text, count=1, flags=re.S),
        "capacitance unparsed": re.sub(r'(cell \(psg_fs_div2\) \{.*?pin \(CK\) \{.*?capacitance : )', r"\1x", text,
                                       count=1, flags=re.S),
        "table short a row": re.sub(r'(cell_rise \(psg_slew_load\) \{\n\s*values \( \\\n)\s*"[^"]*", \\\n', r"\1",
                                    text, count=1),
        "arc removed": _cut_group(text, "timing () {", "cell (psg_c2c_diff)"),
    }
    for what, t in cases.items():
        f = t if isinstance(t, Path) else tmp_path / f"{what.replace(' ', '_')}.lib"
        if not isinstance(t, Path):
            assert t != text, what
            f.write_text(t)
        cells = ["psg_c2c_diff"] if what in ("cell missing", "arc removed") else \
            ["psg_fs_div2"] if "pin" in what or "unparsed" in what else None
        r = compare(f, "tt", meas, cells, power=False)
        assert not r["ok"] and r["problems"], what
        print(f"{what}: {r['problems'][0]}")


def test_simulation_that_does_not_switch_or_crashes_fails(bench, tmp_path):
    meas = bench("tt")
    ports = ["psg_c2c_ctx", "VSS", "VDD", "VBN", "IN", "OUT", "INB", "OUTB"]
    # a stand-in whose outputs are tied to the rails: ngspice runs, nothing switches
    dead = tmp_path / "dead.spice"
    dead.write_text(".subckt psg_c2c_ctx VSS VDD VBN IN OUT INB OUTB\nR1 OUT VDD 10k\nR2 OUTB VSS 10k\n"
                    "C1 IN VSS 2f\nC2 INB VSS 2f\n.ends\n")
    m = simulate("psg_c2c", "tt", dead, ports, tmp_path / "dead")
    assert not m["arcs"]
    r = compare(L.lib_path("tt"), "tt", {**meas, "psg_c2c": m}, ["psg_c2c"], power=False)
    assert not r["ok"] and any("does not follow" in p for p in r["problems"]), r["problems"]
    # a netlist ngspice cannot read: the run is an error, never a verdict
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt psg_c2c_ctx VSS VDD VBN IN OUT INB OUTB\nX0 OUT IN VSS VSS no_such_device w=1u\n.ends\n")
    with pytest.raises(spice.SimulationError):
        simulate("psg_c2c", "tt", bad, ports, tmp_path / "bad")


def test_negative_delays_are_measured_signed(bench):
    """A slow clock edge into the selective latch: the output crosses before the clock's middle at ff, and the
    bench keeps the sign (the comparison then needs a signed table entry, never one with a period added)."""
    m = bench("ff")["psg_sel_latch"]
    pts = [p for (rel, o), a in m["arcs"].items() for p in a["points"] if p["copy"].startswith("A")]
    neg = [p["cell_rise"] for p in pts if p.get("cell_rise", 1) < 0]
    assert neg, pts
    assert all(-0.2 < x < 0 for x in neg), neg
