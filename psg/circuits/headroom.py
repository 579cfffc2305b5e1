"""Headroom of every stacked device of the CML leaves: DC operating points in each static state.

python -m psg.circuits.headroom [--corners tt,ss] [--jobs N]

For every leaf with stacked devices (full-speed ÷2 = two psg_fs_latch, psg_sel_latch, the biased
÷2s = two psg_b_latch_d2/d4, psg_c2c_diff, and the bias reference diode) the inputs are held at
each static state (clock high / low, select states, data high / low), `.op` is run at each corner
and every conducting device (|Id| > params/headroom.yaml min_id_ua) reports Id, Vds, Vdsat
(PSP `vdss`) and margin = Vds - Vdsat. Devices whose role is intended-saturated must have
margin >= min_margin_v; intended-triode roles are reported only.

Input levels: tail-less clocks at clock_in.vcm ± clock_in.vamp, biased-latch clocks at VDD / 0,
ON/OFF of the selective latch and the c2c_diff inputs at the output levels measured on the
driving stage at the same corner (fs_div2 for ON/OFF and X2, bdiv2_d2 for X3, bdiv2_d4 for F).
Writes build/circuits/headroom.json and reports/headroom.md.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cpus, paths
from ..netlist import Circuit
from ..params import ParamError, get, load_yaml
from .. import spice
from ..benches import render_bench
from . import biased_div2, c2c, fs_div2, load_leaves, sel_latch
from .sim import corners as load_corners
from .sim import write_netlist

HEADROOM_YAML = paths.PARAMS / "headroom.yaml"
OUT = paths.BUILD / "circuits" / "headroom"
JSON_OUT = paths.BUILD / "circuits" / "headroom.json"
REPORT = paths.ROOT / "reports" / "headroom.md"

# Design intent per device (docs/circuits.md). None: not part of a stack (CMOS inverters), skipped.
_CORE = {"LP": "load", "LN": "load", "TP": "pair", "TN": "pair", "HP": "hold", "HN": "hold"}
ROLES: dict[str, dict[str, str | None]] = {
    fs_div2.LATCH: {**_CORE, "CK": "clk_tail", "CKB": "clk_tail"},
    fs_div2.DIV2_LATCH: {**_CORE, "CK": "clk_tail", "CKB": "clk_tail"},
    sel_latch.NAME: {**_CORE, "STA": "clk_tail", "STB": "clk_tail", "SHB": "clk_tail", "SHA": "sel_switch"},
    c2c.DIFF: {"PA": "pair", "PB": "pair_out", "LD": "diode", "LM": "mirror_out", "TAIL": "tail",
               "I1N": None, "I1P": None, "I2N": None, "I2P": None},
}
for _d in ("d2", "d4"):
    ROLES[biased_div2.latch_name(_d)] = {**_CORE, "CK": "clk_switch", "CKB": "clk_switch", "TAIL": "tail"}

TAIL_ROLES = ("tail", "clk_tail")


def load_headroom(path: Path | str = HEADROOM_YAML) -> dict:
    h = load_yaml(Path(path))
    for k in ("min_id_ua", "min_state_swing_v", "max_drift_mv", "tran.tstop_ns", "tran.tstep_ps", "tran.check_frac"):
        get(h, k, src=path, positive=True)
    if not h["tran"]["check_frac"] < 1:
        raise ParamError(f"{path}: 'tran.check_frac' must be < 1")
    get(h, "min_margin_v", src=path)
    for k in ("corners", "saturated_roles", "triode_roles"):
        if not get(h, k, list, src=path):
            raise ParamError(f"{path}: '{k}' must be a non-empty list")
    known = {r for m in ROLES.values() for r in m.values() if r} | {"ref"}
    for r in h["saturated_roles"] + h["triode_roles"]:
        if r not in known:
            raise ParamError(f"{path}: unknown role '{r}' (known: {sorted(known)})")
    missing = known - set(h["saturated_roles"]) - set(h["triode_roles"])
    if missing:
        raise ParamError(f"{path}: roles {sorted(missing)} are neither saturated nor triode")
    return h


def stack_devices(circuits: list[Circuit], top: str) -> list[dict]:
    """Every device under subckt TOP (instantiated as XDUT) with its ngspice path and role."""
    by_name = {c.name: c for c in circuits}
    out = []

    def walk(c: Circuit, hier: list[str], inst: list[str]):
        for m in c.devices:
            role = ROLES.get(c.name, {}).get(m.name)
            if role is None:
                continue
            path = "n." + ".".join(hier + [f"xm{m.name.lower()}"]) + f".n{m.model}"
            name = ".".join(inst + [m.name])
            out.append({"path": path, "device": name, "latch": ".".join(inst) or "-", "subckt": c.name,
                        "kind": m.kind, "role": role, "w": m.w, "l": m.l, "ng": m.ng,
                        "key": f"{len(out)}"})
        for i in c.instances:
            walk(by_name[i.subckt], hier + [f"x{i.name.lower()}"], inst + [i.name])

    walk(by_name[top], ["xdut"], [])
    return out


REF_DEVICE = {"path": "n.xref.nsg13_lv_nmos", "device": "REF", "latch": "-", "subckt": "bias ref",
              "kind": "nmos", "role": "ref", "key": "ref"}


def run_state(p: dict, h: dict, corner: str, leaf: str, state: dict, workdir: Path,
              vdd: float | None = None) -> dict:
    """One .op: state = {name, sources {node: V}, nodesets {node: V}, expect [(hi, lo)]}."""
    c = load_corners()[corner]
    vdd = c["vdd"] if vdd is None else vdd
    if leaf == "fs_div2":
        circs, top = fs_div2.circuits(p), fs_div2.DIV2
        dut, nodes = f"XDUT ck ckb q qb m mb vdd 0 {top}", ["q", "qb", "m", "mb"]
    elif leaf.startswith("bdiv2_"):
        drive = leaf.split("_")[1]
        circs, top = biased_div2.circuits(p), biased_div2.name(drive)
        dut, nodes = f"XDUT ck ckb q qb vbn vdd 0 {top}", ["q", "qb", "xdut.m", "xdut.mb", "vbn"]
    elif leaf == "sel_latch":
        circs, top = sel_latch.circuits(p), sel_latch.NAME
        dut, nodes = f"XDUT clk clkb on onb off offb q qb vdd 0 {top}", ["q", "qb", "xdut.nhx"]
    elif leaf == "c2c_diff":
        circs, top = c2c.circuits(p), c2c.DIFF
        dut, nodes = f"XDUT in inb out outb vbn vdd 0 {top}", ["xdut.n2", "xdut.n1", "out", "outb", "xdut.nt", "vbn"]
    elif leaf == "bias_ref":
        circs, top, dut, nodes = [], None, "", ["vbn"]
    else:
        raise ValueError(f"unknown headroom leaf '{leaf}'")
    devs = (stack_devices(circs, top) if top else []) + ([REF_DEVICE] if leaf == "bias_ref" else [])
    stem = f"{leaf}_{corner}_{state['name']}" + ("" if vdd == c["vdd"] else f"_vdd{vdd:g}")
    tstop = h["tran"]["tstop_ns"] * 1e-9
    workdir.mkdir(parents=True, exist_ok=True)
    # one netlist per state: states of one leaf run in parallel threads in the same folder
    net = write_netlist(circs or fs_div2.circuits(p), workdir, f"{stem}_net")
    deck = render_bench("op_headroom.sp.j2", title=stem, corner=c, vdd=vdd, netlist=str(net.resolve()),
                        sources=[{"name": n.upper(), "node": n, "value": v} for n, v in state["sources"].items()],
                        iref_ua=p["biased"]["iref_ua"], ref=p["biased"]["ref"], dut=dut,
                        nodesets=state.get("nodesets", {}), nodes=nodes, devices=devs,
                        tstop=f"{tstop:.4g}", tcheck=f"{tstop * h['tran']['check_frac']:.4g}",
                        tstep=f"{h['tran']['tstep_ps'] * 1e-12:.4g}")
    t0 = time.time()
    meas = spice.run(deck, workdir, stem, timeout=300)
    levels = {n: meas[f"n_{n.replace('.', '_')}"] for n in nodes}
    drift_mv = max((abs(levels[n] - meas[f"c_{n.replace('.', '_')}"]) * 1e3 for n in nodes), default=0.0)
    rows = []
    for d in devs:
        k = f"d{d['key']}"
        try:
            ids, vds, vdss = meas[f"{k}_ids"], meas[f"{k}_vds"], meas[f"{k}_vdss"]
        except KeyError:
            raise spice.SimulationError(f"{stem}: no operating point for {d['path']}") from None
        r = {x: d[x] for x in ("device", "latch", "subckt", "kind", "role")}
        r.update(id_ua=ids * 1e6, vds=vds, vdsat=vdss, vgs=meas[f"{k}_vgs"], vth=meas[f"{k}_vth"],
                 margin=vds - vdss)
        r["conducts"] = abs(r["id_ua"]) > h["min_id_ua"]
        if not r["conducts"]:
            r["verdict"] = "off"
        elif r["role"] in h["saturated_roles"]:
            # judged as written (mV): vds 0.35 V over vdsat 0.30 V is a margin of 0.050 V, not 0.04999...
            r["verdict"] = "ok" if round(r["margin"], 3) >= h["min_margin_v"] else "FAIL"
        else:
            r["verdict"] = "triode (intended)" if r["margin"] < 0 else "sat"
        rows.append(r)
    reached = all(levels[a] - levels[b] > h["min_state_swing_v"] for a, b in state.get("expect", [])) \
        and drift_mv <= h["max_drift_mv"]
    tails: dict[str, float] = {}
    for r in rows:
        if r["role"] in TAIL_ROLES:
            tails[r["latch"]] = tails.get(r["latch"], 0.0) + abs(r["id_ua"])
    pairs = [(a, b) for a, b in (("q", "qb"), ("xdut.m", "xdut.mb"), ("m", "mb"), ("out", "outb"),
                                 ("xdut.n2", "xdut.n1")) if a in levels]
    swing = {f"{a}/{b}": {"a": levels[a], "b": levels[b], "diff": levels[a] - levels[b]} for a, b in pairs}
    judged = [r for r in rows if r["verdict"] in ("ok", "FAIL")]
    worst = min(judged, key=lambda r: r["margin"]) if judged else None
    return {"leaf": leaf, "corner": corner, "vdd": vdd, "temp": c["temp"], "state": state["name"],
            "inputs": state["sources"], "state_reached": reached, "drift_mv": drift_mv, "ivdd_ua": -meas["ivdd"] * 1e6,
            "tail_ua": tails, "levels": levels, "swing": swing, "devices": rows,
            "n_fail": sum(r["verdict"] == "FAIL" for r in rows),
            "worst": None if worst is None else {"device": worst["device"], "role": worst["role"],
                                                  "margin": worst["margin"]},
            "sim_s": round(time.time() - t0, 2)}


def states(p: dict, leaf: str, vdd: float, drv: dict | None = None) -> list[dict]:
    """Static states of LEAF. drv: measured output levels of the driving stages {stage: (hi, lo)}."""
    ck = p["clock_in"]
    chi, clo = ck["vcm"] + ck["vamp"], ck["vcm"] - ck["vamp"]
    if leaf == "fs_div2":   # CK high: master tracks QB, slave holds Q. CK low: slave tracks M.
        return [{"name": "ck_high", "sources": {"ck": chi, "ckb": clo},
                 "nodesets": {"q": vdd, "qb": 0.2, "m": 0.2, "mb": vdd}, "expect": [("q", "qb"), ("mb", "m")]},
                {"name": "ck_low", "sources": {"ck": clo, "ckb": chi},
                 "nodesets": {"q": vdd, "qb": 0.2, "m": vdd, "mb": 0.2}, "expect": [("q", "qb"), ("m", "mb")]}]
    if leaf.startswith("bdiv2_"):
        return [{"name": "ck_high", "sources": {"ck": vdd, "ckb": 0.0},
                 "nodesets": {"q": vdd, "qb": 0.5, "xdut.m": 0.5, "xdut.mb": vdd},
                 "expect": [("q", "qb"), ("xdut.mb", "xdut.m")]},
                {"name": "ck_low", "sources": {"ck": 0.0, "ckb": vdd},
                 "nodesets": {"q": vdd, "qb": 0.5, "xdut.m": vdd, "xdut.mb": 0.5},
                 "expect": [("q", "qb"), ("xdut.m", "xdut.mb")]}]
    if leaf == "sel_latch":  # ON/OFF are tail-less CML latch outputs: fs_div2 levels
        hi, lo = drv["fs_div2"]
        sel = lambda on, off: {"on": hi if on else lo, "onb": lo if on else hi,
                               "off": hi if off else lo, "offb": lo if off else hi}
        return [{"name": "track_clk_high", "sources": {"clk": chi, "clkb": clo, **sel(0, 0)}, "expect": [("q", "qb")]},
                {"name": "track_clk_low", "sources": {"clk": clo, "clkb": chi, **sel(0, 0)}, "expect": [("qb", "q")]},
                {"name": "hold_q_high", "sources": {"clk": chi, "clkb": clo, **sel(1, 0)},
                 "nodesets": {"q": vdd, "qb": 0.2}, "expect": [("q", "qb")]},
                {"name": "hold_q_low", "sources": {"clk": chi, "clkb": clo, **sel(1, 0)},
                 "nodesets": {"q": 0.2, "qb": vdd}, "expect": [("qb", "q")]},
                {"name": "after_off_clk_high", "sources": {"clk": chi, "clkb": clo, **sel(1, 1)},
                 "expect": [("q", "qb")]}]
    if leaf == "c2c_diff":   # fed by X2 (fs_div2), X3 (bdiv2_d2), F (bdiv2_d4)
        out = []
        for src in ("fs_div2", "bdiv2_d2", "bdiv2_d4"):
            hi, lo = drv[src]
            out += [{"name": f"{src}_in_high", "sources": {"in": hi, "inb": lo}, "expect": [("out", "outb")]},
                    {"name": f"{src}_in_low", "sources": {"in": lo, "inb": hi}, "expect": [("outb", "out")]}]
        return out
    if leaf == "bias_ref":
        return [{"name": "iref", "sources": {}}]
    raise ValueError(leaf)


def output_levels(results: list[dict]) -> tuple[float, float]:
    """Worst-case (lowest high, highest low) Q/QB levels over a leaf's reached states."""
    hi, lo = [], []
    for r in results:
        if r["state_reached"]:
            for s in r["swing"].values():
                hi.append(max(s["a"], s["b"]))
                lo.append(min(s["a"], s["b"]))
    if not hi:
        names = sorted({r["leaf"] for r in results})
        raise spice.SimulationError(f"{names}: no static state reached, so no output levels to drive the next stage")
    return min(hi), max(lo)


LEAVES = ("fs_div2", "bdiv2_d2", "bdiv2_d4", "bias_ref", "sel_latch", "c2c_diff")


def run_corner(p: dict, h: dict, corner: str, jobs: int, vdd: float | None = None,
               leaves: tuple[str, ...] = LEAVES, out: Path = OUT) -> list[dict]:
    c = load_corners()[corner]
    v = c["vdd"] if vdd is None else vdd
    first = [l for l in leaves if l in ("fs_div2", "bdiv2_d2", "bdiv2_d4", "bias_ref")]
    second = [l for l in leaves if l in ("sel_latch", "c2c_diff")]
    if second:
        need = {"sel_latch": {"fs_div2"}, "c2c_diff": {"fs_div2", "bdiv2_d2", "bdiv2_d4"}}
        first += sorted(set().union(*(need[l] for l in second)) - set(first))
    res: list[dict] = []
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for group in (first, second):
            drv = {l: output_levels([r for r in res if r["leaf"] == l]) for l in {r["leaf"] for r in res}
                   if l != "bias_ref"}
            work = [(l, s) for l in group for s in states(p, l, v, drv)]
            res += list(ex.map(lambda ls: run_state(p, h, corner, ls[0], ls[1], out / corner, vdd), work))
    for r in res:
        r["in_scope"] = r["leaf"] in leaves
    return [r for r in res if r["in_scope"]]


# ----------------------------------------------------------------------------- report

def _f(x: float, nd: int = 3) -> str:
    return f"{x:.{nd}f}"


def headline(results: list[dict], h: dict) -> list[dict]:
    """Per leaf and corner: tail current range, worst output levels, and the worst margin per role."""
    out = []
    keys = list(dict.fromkeys((r["leaf"], r["corner"]) for r in results))
    for leaf, corner in keys:
        rs = [r for r in results if r["leaf"] == leaf and r["corner"] == corner]
        tails = [v for r in rs for v in r["tail_ua"].values() if v > h["min_id_ua"]]
        sw = [s for r in rs for k, s in r["swing"].items() if not k.startswith("xdut.n")]  # outputs, not c2c internals
        roles: dict[str, dict] = {}
        for r in rs:
            for d in r["devices"]:
                if d["conducts"] and (d["role"] not in roles or d["margin"] < roles[d["role"]]["margin"]):
                    roles[d["role"]] = {"margin": d["margin"], "device": d["device"], "state": r["state"],
                                        "verdict": d["verdict"]}
        out.append({"leaf": leaf, "corner": corner, "states": len(rs),
                    "reached": all(r["state_reached"] for r in rs),
                    "tail_ua": (min(tails), max(tails)) if tails else None,
                    "q_high": min(max(s["a"], s["b"]) for s in sw) if sw else None,
                    "q_low": max(min(s["a"], s["b"]) for s in sw) if sw else None,
                    "roles": roles, "n_fail": sum(r["n_fail"] for r in rs),
                    "n_judged": sum(d["verdict"] in ("ok", "FAIL") for r in rs for d in r["devices"])})
    return out


def markdown(results: list[dict], h: dict, meta: dict) -> str:
    L = ["# Headroom of the stacked CML devices (measured)", "",
         f"Generated by `python -m psg.circuits.headroom --corners {','.join(meta['corners'])}` "
         f"({meta['runtime_s']:.0f} s, {meta['n_decks']} `.op` decks); data in build/circuits/headroom.json.",
         "", f"Margin = Vds − Vdsat (PSP `vdss`). A device conducts when |Id| > {h['min_id_ua']} µA; "
         f"intended-saturated roles ({', '.join(h['saturated_roles'])}) must have margin ≥ {h['min_margin_v']} V "
         f"(verdict ok / FAIL); intended-triode roles ({', '.join(h['triode_roles'])}) are reported only. "
         "Non-conducting devices are left out of the device tables.", "",
         "## Headline per leaf", "",
         "Tail current: conducting tail / clock-tail devices, per latch, over the leaf's states (µA; "
         "c2c_diff conducts only with IN high: with IN low its output node sits at VSS and the mirror is off). "
         "Output levels: lowest high and highest low of the leaf's output pairs over its states. "
         "Per role: the smallest margin over all states (V), with its verdict.", "",
         "| corner | leaf | states | tail current µA | out high / low V | worst margin per role | FAIL / judged |",
         "|---|---|---|---|---|---|---|"]
    for x in headline(results, h):
        t = f"{x['tail_ua'][0]:.1f}–{x['tail_ua'][1]:.1f}" if x["tail_ua"] else "—"
        lv = f"{x['q_high']:.3f} / {x['q_low']:.3f}" if x["q_high"] is not None else "—"
        ro = "; ".join(f"{k} {v['margin']:+.3f} ({v['device']}, {v['state']}, {v['verdict']})"
                       for k, v in x["roles"].items())
        L.append(f"| {x['corner']} | {x['leaf']} | {x['states']}{'' if x['reached'] else ' (NOT all reached)'} | "
                 f"{t} | {lv} | {ro} | {x['n_fail']} / {x['n_judged']} |")
    L += ["", "## Summary per leaf and state", "",
         "| corner | leaf | state | state reached | I(VDD) µA | tail current µA (per latch) | "
         "output levels high / low (V), diff | worst judged device (margin V) | FAILs |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        tails = ", ".join(f"{k}: {v:.1f}" for k, v in r["tail_ua"].items()) or "—"
        sw = "; ".join(f"{k}: {max(s['a'], s['b']):.3f} / {min(s['a'], s['b']):.3f}, {abs(s['diff']):.3f}"
                       for k, s in r["swing"].items()) or "—"
        w = f"{r['worst']['device']} ({r['worst']['role']}) {r['worst']['margin']:+.3f}" if r["worst"] else "—"
        L.append(f"| {r['corner']} | {r['leaf']} | {r['state']} | {'yes' if r['state_reached'] else 'NO'} | "
                 f"{r['ivdd_ua']:.1f} | {tails} | {sw} | {w} | {r['n_fail']} |")
    L += ["", "## Conducting devices", ""]
    for r in results:
        L += [f"### {r['corner']} · {r['leaf']} · {r['state']}", "",
              "inputs: " + (", ".join(f"{k}={v:.3f} V" for k, v in r["inputs"].items()) or "Iref only")
              + f"; VDD {r['vdd']:g} V, {r['temp']} °C", "",
              "| device | role | Id µA | Vgs V | Vth V | Vds V | Vdsat V | margin V | verdict |",
              "|---|---|---|---|---|---|---|---|---|"]
        for d in r["devices"]:
            if d["conducts"]:
                L.append(f"| {d['device']} | {d['role']} | {abs(d['id_ua']):.1f} | {_f(d['vgs'])} | {_f(d['vth'])} | "
                         f"{_f(d['vds'])} | {_f(d['vdsat'])} | {d['margin']:+.3f} | {d['verdict']} |")
        L.append("")
    return "\n".join(L)


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default=None, help="comma list (default: params/headroom.yaml corners)")
    ap.add_argument("--jobs", type=int, default=cpus.available())
    ap.add_argument("--leaves", default=str(paths.PARAMS / "leaves.yaml"), help="leaf parameter file")
    ap.add_argument("--headroom", default=str(HEADROOM_YAML), help="headroom parameter file")
    ap.add_argument("--no-report", action="store_true", help="write build/circuits/headroom.json only")
    a = ap.parse_args(argv)
    try:
        p, h = load_leaves(a.leaves), load_headroom(a.headroom)
        corners = a.corners.split(",") if a.corners else h["corners"]
        known = load_corners()
        for c in corners:
            if c not in known:
                raise ParamError(f"unknown corner '{c}' (corners.yaml has {sorted(known)})")
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    t0 = time.time()
    results = []
    for c in corners:
        results += run_corner(p, h, c, a.jobs)
    meta = {"corners": corners, "runtime_s": time.time() - t0, "n_decks": len(results),
            "min_margin_v": h["min_margin_v"], "min_id_ua": h["min_id_ua"]}
    JSON_OUT.parent.mkdir(parents=True, exist_ok=True)
    JSON_OUT.write_text(json.dumps({"meta": meta, "results": results}, indent=1))
    if not a.no_report:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(markdown(results, h, meta))
    n_fail = sum(r["n_fail"] for r in results)
    n_unreached = sum(not r["state_reached"] for r in results)
    print(f"{len(results)} states, {n_fail} saturation FAILs, {n_unreached} states not reached, "
          f"{meta['runtime_s']:.1f} s -> {JSON_OUT if a.no_report else REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
