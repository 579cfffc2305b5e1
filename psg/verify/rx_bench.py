"""Bench of one clock receiver half (psg_clk_rx_half): its schematic against its extracted netlist.

python -m psg.verify.rx_bench [--netlist EXTRACTED.spice] [--corners tt,ss] [--amps 0.3,0.4] [--out DIR]

CIN is driven by an ideal sine around clock_in.vcm (params/leaves.yaml, the 8/9 benches' common mode)
at the corner's frequency (tt 4 GHz, ss 2 GHz: issue 18's must-pass points), LOAD_FF on K and KWX. Per
run: swing (1st..99th percentile), duty cycle (time above VDD/2 over whole periods) and delays
(K follows CIN through four inversions, KWX is inverted through three: each edge from the CIN crossing
of vcm before it) over the last MEASURE_PERIODS periods, and the supply current.
The extracted netlist is psg.build's (build/cells/psg_clk_rx_half/pex/) unless one is named.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from .. import paths
from ..circuits import clock_rx, load_leaves, swallow
from ..circuits.sim import corners, rising_edges
from ..netlist import render
from .. import spice
from ..benches import render_bench

FREQ_GHZ = {"tt": 4.0, "ss": 2.0, "ff": 4.0}
LOAD_FF = 20.0
PERIODS = 40                 # simulated
MEASURE_PERIODS = 20         # the last ones are measured
STEPS = 100                  # per period
INTERNAL = ("g", "o1", "o2", "o3")   # the half's internal nets, probed for their swing


def _edges(t, v, level):
    return rising_edges(t, v, level), rising_edges(t, -v, -level)


def _delays(src: np.ndarray, out: np.ndarray, T: float) -> float:
    """Median delay from each OUT edge back to the latest SRC edge before it."""
    d = [x - src[src < x].max() for x in out if np.any(src < x)]
    return float(np.median(d)) if d else float("nan")


def measure(w: dict, vdd: float, vcm: float, T: float, t0: float) -> dict:
    t = w["time"]
    keep = t >= t0
    tk = t[keep]
    cin_r, cin_f = _edges(tk, w["v(cin)"][keep], vcm)
    out = {}
    for n in ("k", "kwx"):
        v = w[f"v({n})"][keep]
        r, f = _edges(tk, v, vdd / 2)
        # duty: per period between rising edges, the time to the falling edge inside it (VDD/2 crossings)
        duty = [(f[(f > a) & (f < e)][0] - a) / (e - a) for a, e in zip(r[:-1], r[1:]) if np.any((f > a) & (f < e))]
        hi = float(np.mean(duty)) if duty else float("nan")
        inverted = n == "kwx"        # three inversions from CIN
        out[n] = {"low_v": round(float(np.percentile(v, 1)), 3), "high_v": round(float(np.percentile(v, 99)), 3),
                  "swing_v": round(float(np.percentile(v, 99) - np.percentile(v, 1)), 3),
                  "duty": round(float(hi), 3),
                  "rise_delay_ps": round(_delays(cin_f if inverted else cin_r, r, T) * 1e12, 1),
                  "fall_delay_ps": round(_delays(cin_r if inverted else cin_f, f, T) * 1e12, 1),
                  "periods": int(len(r))}
    for n in INTERNAL:
        v = w[f"v(xdut.{n})"][keep]
        out[n] = {"mean_v": round(float(v.mean()), 3), "low_v": round(float(np.percentile(v, 1)), 3),
                  "high_v": round(float(np.percentile(v, 99)), 3)}
    return out


def run(netlist: Path, ports: list[str], corner: str, f_ghz: float, amp: float, workdir: Path, tag: str) -> dict:
    """One run of the half in NETLIST (subcircuit ports PORTS, by name) at CORNER."""
    c = corners()[corner]
    vcm = load_leaves()["clock_in"]["vcm"]
    T = 1e-9 / f_ghz
    name = {"CIN": "cin", "K": "k", "KWX": "kwx", "VDD": "vdd", "VSS": "0", "VBN": "0"}
    dut = f"XDUT {' '.join(name[p] for p in ports[1:])} {ports[0]}"
    probes = [f"v(xdut.{n})" for n in INTERNAL]
    stem = f"{tag}_{corner}_{f_ghz:g}g_{amp:g}v"
    t_meas = (PERIODS - MEASURE_PERIODS) * T
    deck = render_bench("rx_half.sp.j2", title=stem, corner=c, netlist=str(Path(netlist).resolve()), vcm=vcm,
                        vamp=amp, f_ghz=f_ghz, dut=dut, load_ff=LOAD_FF, tstep=T / STEPS, tstop=PERIODS * T,
                        wave=f"{stem}.txt", t_meas=t_meas, probes=probes)
    meas = spice.run(deck, workdir, stem, timeout=1200)
    w = spice.read_wrdata(Path(workdir) / f"{stem}.txt")
    r = {"netlist": tag, "corner": corner, "f_ghz": f_ghz, "amp_v": amp, "vdd": c["vdd"], "load_ff": LOAD_FF,
         **measure(w, c["vdd"], vcm, T, t_meas), "i_supply_ma": round(-spice.measured(meas, "ivdd_avg", Path(workdir) / f"{stem}.log") * 1e3, 3)}
    (Path(workdir) / f"{stem}.txt").unlink()
    return r


def schematic_netlist(workdir: Path, wired: bool = False) -> tuple[Path, list[str]]:
    """The half's schematic; WIRED: with the 8/9 bench's standard wiring (params/swallow.yaml
    bench.wiring.standard net_ff) on every net that drives a gate (g, o1, o2, o3)."""
    h = clock_rx.half(swallow.load().clock_rx)
    workdir.mkdir(parents=True, exist_ok=True)
    if not wired:
        p = workdir / f"{h.name}_sch.spice"
        p.write_text(render([h], "spice"))
        return p, [h.name, *h.ports]
    from ..circuits.wired import load_bench
    from ..circuits.wiring import Wiring, render_wired
    w = load_bench().standard
    name = f"{h.name}_wired"
    text, _ = render_wired([h], h.name, Wiring(w.net_ff, 0.0), name)
    p = workdir / f"{name}.spice"
    p.write_text(text)
    return p, [name, *h.ports]


def extracted_netlist(path: Path | None) -> tuple[Path, list[str]]:
    from .pex import subckt_line
    p = Path(path) if path else paths.BUILD / "cells" / clock_rx.HALF / "pex" / f"{clock_rx.HALF}_rc.spice"
    if not p.exists():
        raise FileNotFoundError(f"no extracted netlist {p}: run python -m psg.build cells --cells {clock_rx.HALF}")
    return p, subckt_line(p.read_text(), clock_rx.HALF)


def table(rows: list[dict]) -> str:
    out = ["| netlist | corner | f (GHz) | CIN amp (V) | K swing (V) | K duty | K rise/fall delay (ps) | "
           "KWX swing (V) | KWX duty | KWX rise/fall delay (ps) | o1 / o2 (V) | g mean (V) | I (mA) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        k, x = r["k"], r["kwx"]

        def lv(d):
            return f"{d['low_v']:.2f}..{d['high_v']:.2f}"
        out.append(f"| {r['netlist']} | {r['corner']} | {r['f_ghz']:g} | {r['amp_v']:g} | {lv(k)} | {k['duty']:.3f} | "
                   f"{k['rise_delay_ps']:.1f} / {k['fall_delay_ps']:.1f} | {lv(x)} | {x['duty']:.3f} | "
                   f"{x['rise_delay_ps']:.1f} / {x['fall_delay_ps']:.1f} | {lv(r['o1'])} / {lv(r['o2'])} | "
                   f"{r['g']['mean_v']:.3f} | {r['i_supply_ma']:.2f} |")
    return "\n".join(out)


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.verify.rx_bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default="", help="extracted netlist (default: psg.build's)")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--amps", default="0.3,0.4")
    ap.add_argument("--out", default=str(paths.BUILD / "rx_bench"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    nets = [("schematic", *schematic_netlist(out)), ("schematic+wiring", *schematic_netlist(out, wired=True)),
            ("extracted", *extracted_netlist(a.netlist or None))]
    rows = []
    for corner in a.corners.split(","):
        for amp in (float(x) for x in a.amps.split(",")):
            for tag, net, line in nets:
                rows.append(run(net, line, corner, FREQ_GHZ[corner], amp, out, tag))
                print(json.dumps(rows[-1]), flush=True)
    (out / "rx_bench.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
