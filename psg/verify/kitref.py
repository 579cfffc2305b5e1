"""The kit's own standard cells as a divide-by-8/9, counted on our bench (issue 18, item 3).

    python -m psg.verify.kitref [--params params/kitref.yaml] [--corners tt,ss,ff] [--jobs N]

The reference a user would build instead of our CML cells: a synchronous ÷4/5 of three flip-flops with at
most one gate between flip-flops, then a toggle ÷2 clocked by the ÷4/5, MC = MODE AND the ÷2 output. Cells
from params/kitref.yaml (roles below); RESET_B tied high; inside the loop only the flip-flops' inverted
outputs (Q_N), so each Q is free of the loop's load (Q1 clocks the ÷2, Q4 is FOUT).

    D1 = Q_N3                     (ff1)
    D2 = NOR(Q_N1, MCB) = Q1·MC   (gate2 -> ff2: the swallow stage)
    D3 = NAND(Q_N1, Q_N2) = Q1+Q2 (gate3 -> ff3)
    MCB = NAND(MODE, FOUT)        (mc: MC = MODE AND the ÷2 output)
    ÷2: CLK4 = Q1, D4 = Q_N4, FOUT = Q4

State table (Q1 Q2 Q3) at each CLK rise:
    MC = 0: 000 -> 100 -> 101 -> 001 -> 000                 ÷4 (Q2 stays 0)
    MC = 1: 000 -> 100 -> 111 -> 011 -> 001 -> 000          ÷5 (Q2 holds Q3 high one more cycle)
MC counts only where it is sampled leaving the state with Q1 = Q3 = 1 (Q2 <- MC there: MC = 1 at the
edge before, then 0, still gives ÷4). Q1 rises entering 100, two CLK edges before that sampling edge:
the ÷2 toggles once per ÷4/5 cycle, and MC (set by the ÷2 through two clock-to-Q delays, the NAND and the
NOR) has 2 CLK periods to settle, against 1 for the loop's own paths (clock-to-Q, one gate, setup).
With MODE high MC alternates with FOUT, so one of the two ÷4/5 cycles per FOUT period divides by 5:
8 (mode low) or 9 (mode high) CLK cycles per FOUT period. Every one of the 16 power-up states of
(Q1, Q2, Q3, Q4) is on that 8- or 9-state cycle within 2 CLK edges (stepped through the table in both
modes), so RESET_B is not needed.
Each gate's input with the least time to settle is on its transistor next to the output (the kit's
netlist: NAND2 A, NOR2 B): Q_N1 on the NOR's B and on the NAND's A (Q_N2 is constant in mode low), FOUT on
the MC NAND's A.

Bench (bench/kitref_count.sp.j2): each cell Magic-extracted with C only from the kit's GDS into
build/kitref/extract/<cell>/ (psg.verify.pex, mode "c"; nothing of the kit enters the repository),
+wiring_ff to ground on every net that joins two or more cell pins (CLK and MODE are ideal sources: a
capacitor there changes nothing), FOUT into our load, an ideal rail-to-rail sine clock 0..VDD (a VCO's
small sine would need an input converter first, which this figure does not include; neither does it
include the clock source's own current, as in ours), corners of params/corners.yaml. The count
criterion is ours (psg.circuits.sim: count_times, rising_edges, and count_waves' Clk-per-Fout counts;
settle/count periods, steps per clock and modulus from params/dmp8_9.yaml circuit): MODE low for
settle + count periods, then high; pass = exactly 8 then exactly 9 over >= count_fout_periods each.

fmax per corner: the highest grid point with every lower point passing, then bisection between the
last pass and the first fail until (fail - pass) / pass <= tolerance. Power at fmax: the average VDD
current in mode high × VDD. Area: the sum of the cells' SIZE in the kit's LEF.

Writes build/kitref/report.json and build/kitref/report.md; one run folder per simulation under
build/kitref/runs/<corner>/<f>g/.
"""
from __future__ import annotations

import argparse
import fcntl
import json
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import cpus, paths
from ..params import ParamError, get, load_yaml
from .. import spice
from . import pex
from ..benches import render_bench
from .speed import grid_then_bisect

KIT_GDS = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
OUT = paths.BUILD / "kitref"
EXTRACT = OUT / "extract"

# role -> (the function its kit cell must have: the kit names a cell sg13g2_<function>_<drive>,
#          {cell pin: net}). The logic of the module docstring; supplies are added to every cell.
ROLES = {
    "ff1": ("dfrbp", {"D": "qn3", "CLK": "clk", "Q": "q1", "Q_N": "qn1", "RESET_B": "vdd"}),
    "ff2": ("dfrbp", {"D": "d2", "CLK": "clk", "Q": "q2", "Q_N": "qn2", "RESET_B": "vdd"}),
    "ff3": ("dfrbp", {"D": "d3", "CLK": "clk", "Q": "q3", "Q_N": "qn3", "RESET_B": "vdd"}),
    "div2": ("dfrbp", {"D": "qn4", "CLK": "q1", "Q": "fout", "Q_N": "qn4", "RESET_B": "vdd"}),
    # the late input on the transistor next to the output: Q_N1 (1 period) on the NOR's B, MCB (2) on A
    "gate2": ("nor2", {"A": "mcb", "B": "qn1", "Y": "d2"}),
    "gate3": ("nand2", {"A": "qn1", "B": "qn2", "Y": "d3"}),
    "mc": ("nand2", {"A": "fout", "B": "mode", "Y": "mcb"}),
}
SUPPLY = {"VDD": "vdd", "VSS": "0"}
SOURCES = ("clk", "mode", "vdd", "0")      # nets driven by ideal sources: no wiring capacitance
MODULUS = [8, 9]                           # what the logic above divides by
KEYS = {"cells", "wiring_ff", "load_ff", "ours", "grid_ghz", "tolerance", "corners"}


# ---- parameters --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    src: str
    cells: dict               # role -> kit cell
    wiring_ff: float
    load_ff: float
    ours: str                 # the parameter file of our 8/9, whose count bench is used
    settle_fout_periods: int
    count_fout_periods: int
    steps_per_clk: int
    grid_ghz: tuple[float, ...]
    tolerance: float
    corners: tuple[str, ...]
    corner_values: dict       # corner -> {mos, res, vdd, temp} (params/corners.yaml)


def _known(d: dict, keys: set, src: str) -> None:
    for k in d:
        if k not in keys:
            raise ParamError(f"{src}: unknown key '{k}'")


@lru_cache(maxsize=None)
def kit_lef(lef: Path = paths.STDCELL_LEF) -> dict[str, frozenset]:
    """{cell: its pin names} of every MACRO in the kit's stdcell LEF (read at run time)."""
    paths.require_file(lef, "kit stdcell LEF")
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", Path(lef).read_text(), re.M | re.S):
        out[m.group(1)] = frozenset(re.findall(r"^\s*PIN\s+(\S+)", m.group(2), re.M))
    return out


def load(path: Path | None = None) -> Spec:
    """params/kitref.yaml read and checked once; every error is one line naming the file and the key."""
    from ..circuits.sim import corners as corner_table
    path = Path(path or paths.PARAMS / "kitref.yaml")
    raw = load_yaml(path)
    _known(raw, {"kitref"}, str(path))
    src = f"{path}: kitref"
    k = get(raw, "kitref", dict, src=path)
    _known(k, KEYS, src)
    cells = get(k, "cells", dict, src=src)
    for role in ROLES:
        if role not in cells:
            raise ParamError(f"{src}.cells: missing key '{role}' (the roles are {', '.join(ROLES)})")
    _known(cells, set(ROLES), f"{src}.cells")
    lef = kit_lef()
    for role, (function, pins) in ROLES.items():
        cell = get(cells, role, str, src=f"{src}.cells")
        if cell not in lef:
            raise ParamError(f"{src}.cells: '{role}' {cell} is not a cell of the kit's sg13g2_stdcell LEF")
        if not cell.startswith(f"sg13g2_{function}_"):
            raise ParamError(f"{src}.cells: '{role}' must be a sg13g2_{function}_* cell (the logic needs a "
                             f"{function} there), got {cell}")
        missing = sorted((set(pins) | set(SUPPLY)) - lef[cell])
        if missing:
            raise ParamError(f"{src}.cells: '{role}' {cell} has no pin(s) {missing} in the kit's LEF")
    ours_name = get(k, "ours", str, src=src)
    ours_path = paths.PARAMS / ours_name
    ours = load_yaml(ours_path)
    osrc = f"{ours_path}: circuit.bench"
    bench = get(ours, "circuit.bench", dict, src=ours_path)
    modulus = get(ours, "circuit.modulus", list, src=ours_path)
    if modulus != MODULUS:
        raise ParamError(f"{src}: 'ours' {ours_name} divides by {modulus}; the kit-cell reference divides by {MODULUS}")
    load_ff = get(k, "load_ff", src=src, nonneg=True)
    if load_ff != get(bench, "load_ff", src=osrc, nonneg=True):
        raise ParamError(f"{src}: 'load_ff' {load_ff} is not our load ({osrc}.load_ff = {bench['load_ff']}): "
                         f"the comparison is only fair at one load")
    grid = get(k, "grid_ghz", list, src=src)
    if not grid or any(isinstance(f, bool) or not isinstance(f, (int, float)) or f <= 0 for f in grid) \
            or any(b <= a for a, b in zip(grid, grid[1:])):
        raise ParamError(f"{src}: 'grid_ghz' must be a rising list of frequencies > 0, got {grid!r}")
    table = corner_table()
    corners = get(k, "corners", list, src=src)
    bad = [c for c in corners if c not in table]
    if not corners or bad:
        raise ParamError(f"{src}: 'corners' must name corners of {paths.PARAMS / 'corners.yaml'} "
                         f"({', '.join(table)}), got {corners!r}")
    tol = get(k, "tolerance", src=src, positive=True)
    if tol >= 1:
        raise ParamError(f"{src}: 'tolerance' is a fraction of the frequency, must be < 1, got {tol}")
    return Spec(src=str(path), cells={r: cells[r] for r in ROLES},
                wiring_ff=get(k, "wiring_ff", src=src, nonneg=True), load_ff=load_ff, ours=str(ours_path),
                settle_fout_periods=get(bench, "settle_fout_periods", int, src=osrc, nonneg=True),
                count_fout_periods=get(bench, "count_fout_periods", int, src=osrc, positive=True),
                steps_per_clk=get(bench, "steps_per_clk", int, src=osrc, positive=True),
                grid_ghz=tuple(float(f) for f in grid), tolerance=tol, corners=tuple(corners),
                corner_values={c: dict(table[c]) for c in table})


def area_um2(spec: Spec) -> float:
    """Sum of the cells' SIZE in the kit's LEF (one instance per role)."""
    from .reference import lef_size
    return round(sum(w * h for w, h in (lef_size(c) for c in spec.cells.values())), 3)


def wired_nets() -> list[str]:
    """Nets that join two or more cell pins, not driven by an ideal source: they get wiring_ff."""
    count: dict[str, int] = {}
    for _, pins in ROLES.values():
        for net in pins.values():
            count[net] = count.get(net, 0) + 1
    return sorted(n for n, k in count.items() if k >= 2 and n not in SOURCES)


# ---- the kit's cells, extracted at run time ----------------------------------------------------

_extracted: dict[tuple[Path, str], tuple[Path, list[str]]] = {}     # (folder, cell) -> this process's look
_extract_lock = threading.Lock()


def extracted(cells, out: Path | None = None) -> dict[str, tuple[Path, list[str]]]:
    """{cell: (C-only netlist, its .subckt ports)} from the kit's GDS, extracted into OUT/<cell>/.

    An extraction is reused while it is newer than the kit's GDS and the project's Magic script. A file
    lock keeps parallel processes (pytest workers, a `make kitref` beside them) from extracting into a
    folder another one is reading: pex.run clears its folder first."""
    out = Path(out or EXTRACT).resolve()
    with _extract_lock:
        todo = sorted(c for c in set(cells) if (out, c) not in _extracted)
        if todo:
            paths.require_file(KIT_GDS, "kit stdcell GDS")
            out.mkdir(parents=True, exist_ok=True)
            newest = max(KIT_GDS.stat().st_mtime, (paths.MAGIC_DIR / "extract.tcl").stat().st_mtime)
            with open(out / ".lock", "w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                for cell in todo:
                    net = out / cell / f"{cell}_c.spice"
                    if not net.exists() or net.stat().st_mtime < newest:
                        net = Path(pex.run(KIT_GDS, cell, out / cell, mode="c")["netlist"])
                    _extracted[(out, cell)] = (net, pex.subckt_line(net.read_text(), cell)[1:])
        return {c: _extracted[(out, c)] for c in cells}


def instances(spec: Spec, ports: dict[str, list[str]]) -> list[str]:
    """One X card per role, its nets in the order of the extracted .subckt line (Magic's own order)."""
    lines = []
    for role, (_, pins) in ROLES.items():
        cell = spec.cells[role]
        nets = {**pins, **SUPPLY}
        extra = [p for p in ports[cell] if p not in nets]
        if extra:
            raise pex.PexError(f"extracted {cell} has port(s) {extra} the {role} wiring does not connect")
        lost = sorted(set(nets) - set(ports[cell]))
        if lost:
            raise pex.PexError(f"extracted {cell} has no port(s) {lost} (see {EXTRACT / cell}/magic.log)")
        lines.append(f"X{role} " + " ".join(nets[p] for p in ports[cell]) + f" {cell}")
    return lines


def deck(spec: Spec, corner: str, f_ghz: float, stem: str, cells: dict | None = None) -> str:
    """The count deck of one run: MODE low for settle + count Fout periods of 8 (+2 spare), then high.
    CELLS: {cell: (netlist, ports)}, by default the extracted ones (extracted())."""
    from ..circuits.sim import count_times
    cells = cells or extracted(sorted(set(spec.cells.values())))
    T = 1e-9 / f_ghz
    t_mode, tstop = count_times(_bench(spec), T)
    return render_bench("kitref_count.sp.j2", title=stem, corner=spec.corner_values[corner], f_ghz=f_ghz,
                        t_mode=t_mode, tstop=tstop, tstep=T / spec.steps_per_clk,
                        includes=[str(p.resolve()) for p, _ in cells.values()],
                        instances=instances(spec, {c: ports for c, (_, ports) in cells.items()}),
                        wired=wired_nets(), wiring_ff=spec.wiring_ff, load_ff=spec.load_ff, wave=f"{stem}.txt")


def _bench(spec: Spec) -> dict:
    return {"settle_fout_periods": spec.settle_fout_periods, "count_fout_periods": spec.count_fout_periods}


# ---- one count, and the search -----------------------------------------------------------------

def count_periods(w: dict, vdd: float, t_mode: float, settle: int) -> tuple[list[int], list[int]]:
    """Clk rising edges per Fout period, mode low and mode high, after SETTLE periods: the logic of
    psg.circuits.sim.count_waves with the clock a single rail-to-rail sine (crossing at VDD/2, where
    ours crosses its differential zero)."""
    import numpy as np
    from ..circuits.sim import clk_per_fout, rising_edges
    t = w["time"]
    clk_edges = rising_edges(t, w["v(clk)"], vdd / 2)
    fout_edges = rising_edges(t, w["v(fout)"], vdd / 2)
    periods = list(zip(fout_edges[:-1], fout_edges[1:]))
    T = float(np.median(np.diff(clk_edges))) if len(clk_edges) > 1 else 0.0
    counts = clk_per_fout(clk_edges, fout_edges, T) if T > 0 else []
    low = [n for n, (a, e) in zip(counts, periods) if e < t_mode][settle:]
    high = [n for n, (a, e) in zip(counts, periods) if a > t_mode][settle:]
    return low, high


def count_run(corner: str, f_ghz: float, workdir: Path, spec: Spec | None = None) -> dict:
    """One count at CORNER and F_GHZ in WORKDIR (a folder of its own): counts per mode, the verdict
    (exactly 8 then exactly 9 over >= count_fout_periods each), VDD current per mode, seconds."""
    from ..circuits.sim import count_times
    spec = spec or load()
    c = spec.corner_values[corner]
    T = 1e-9 / f_ghz
    t_mode, _ = count_times(_bench(spec), T)
    stem = f"kitref_{corner}_{f_ghz:g}g"
    workdir = Path(workdir)
    text = deck(spec, corner, f_ghz, stem)
    t0 = time.time()
    meas = spice.run(text, workdir, stem, timeout=3600)
    sim_s = round(time.time() - t0, 1)
    low, high = count_periods(spice.read_wrdata(workdir / f"{stem}.txt"), c["vdd"], t_mode,
                              spec.settle_fout_periods)
    need = spec.count_fout_periods
    ok = len(low) >= need and len(high) >= need and set(low) == {MODULUS[0]} and set(high) == {MODULUS[1]}
    return {"corner": corner, "f_ghz": f_ghz, "counts_mode_low": low, "counts_mode_high": high, "pass": ok,
            "ivdd_ma_mode_low": -spice.measured(meas, "ivdd_avg", workdir / f"{stem}.log") * 1e3,
            "ivdd_ma_mode_high": -spice.measured(meas, "ivdd_avg9", workdir / f"{stem}.log") * 1e3,
            "vdd": c["vdd"], "sim_s": sim_s, "folder": str(workdir)}


def fmax(corner: str, workdir: Path, jobs: int = 1, *, spec: Spec | None = None, log=print,
         slots: threading.Semaphore | None = None) -> dict:
    """Maximum passing frequency of CORNER: the grid from its lowest point (JOBS points at a time,
    stopping at the first fail), then JOBS-ary bisection between the last pass and the first fail to
    spec.tolerance. Each point runs in WORKDIR/<corner>/<f>g/; SLOTS (shared between corners) caps the
    ngspice runs of the whole process."""
    spec = spec or load()
    batch = max(1, jobs)

    def one(f: float) -> dict:
        if slots is None:
            return count_run(corner, f, Path(workdir) / corner / f"{f:g}g", spec)
        with slots:
            return count_run(corner, f, Path(workdir) / corner / f"{f:g}g", spec)

    def evaluate(fs: list[float]) -> list[dict]:
        with ThreadPoolExecutor(max_workers=batch) as ex:
            rs = list(ex.map(one, fs))
        for f, r in zip(fs, rs):
            log(f"  {corner} {f:g} GHz: {'pass' if r['pass'] else 'FAIL'}  low {_counts(r['counts_mode_low'])}, "
                f"high {_counts(r['counts_mode_high'])}, I(VDD) {r['ivdd_ma_mode_high']:.3f} mA, {r['sim_s']} s")
        return rs
    lo, hi, runs = grid_then_bisect(evaluate, list(spec.grid_ghz), spec.tolerance, batch)
    best = runs.get(lo) if lo is not None else None
    out = {"corner": corner, "fmax_ghz": lo, "first_fail_ghz": hi,
           "resolution": None if lo is None or hi is None else round((hi - lo) / lo, 4),
           "note": "" if lo is not None and hi is not None else
           ("fails at the lowest grid point" if lo is None else "passes the whole grid"),
           "runs": [{k: r[k] for k in ("f_ghz", "pass", "counts_mode_low", "counts_mode_high",
                                       "ivdd_ma_mode_low", "ivdd_ma_mode_high", "sim_s")}
                    for _, r in sorted(runs.items())],
           "sim_s_total": round(sum(r["sim_s"] for r in runs.values()), 1)}
    if best:
        vdd = spec.corner_values[corner]["vdd"]
        mw = best["ivdd_ma_mode_high"] * vdd
        out.update(ivdd_ma=round(best["ivdd_ma_mode_high"], 4), ivdd_ma_mode_low=round(best["ivdd_ma_mode_low"], 4),
                   vdd=vdd, power_mw=round(mw, 4), ghz_per_mw=round(lo / mw, 2) if mw > 0 else None)
    return out


def _counts(xs: list[int]) -> str:
    """'8 ×11' for a run of equal counts, else the distinct counts with their numbers."""
    if not xs:
        return "none"
    return ", ".join(f"{n} ×{xs.count(n)}" for n in sorted(set(xs)))


# ---- the report --------------------------------------------------------------------------------

def run(spec: Spec, corners: list[str], jobs: int, out: Path = OUT, log=print) -> dict:
    """fmax at every corner, in parallel, at most JOBS ngspice runs at a time."""
    t0 = time.time()
    cells = extracted(sorted(set(spec.cells.values())))
    runs = out / "runs"
    for c in corners:                      # this search's folders only: a stale point never reads as new
        shutil.rmtree(runs / c, ignore_errors=True)
    slots = threading.BoundedSemaphore(max(1, jobs))
    batch = max(1, jobs // len(corners))
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        fut = {c: ex.submit(fmax, c, runs, batch, spec=spec, log=log, slots=slots) for c in corners}
        res = {c: f.result() for c, f in fut.items()}
    return {"params": spec.src, "ours": spec.ours, "cells": spec.cells,
            "netlists": {c: str(p) for c, (p, _) in cells.items()}, "extraction": "Magic, C only",
            "wiring_ff": spec.wiring_ff, "wired_nets": wired_nets(), "load_ff": spec.load_ff,
            "clock": "ideal sine 0..VDD (rail-to-rail)", "grid_ghz": list(spec.grid_ghz), "tolerance": spec.tolerance,
            "settle_fout_periods": spec.settle_fout_periods, "count_fout_periods": spec.count_fout_periods,
            "steps_per_clk": spec.steps_per_clk, "area_um2": area_um2(spec), "jobs": jobs,
            "corners": res, "seconds": round(time.time() - t0, 1)}


def report_md(rep: dict) -> str:
    L = ["# The kit-cell divide-by-8/9 on our bench (generated by `make kitref`)", "",
         f"Cells: {', '.join(f'{r} {c}' for r, c in rep['cells'].items())} (RESET_B high), each Magic-extracted "
         f"(C only) from the kit's GDS; +{rep['wiring_ff']:g} fF to ground on every net between cells "
         f"({', '.join(rep['wired_nets'])}); FOUT into {rep['load_ff']:g} fF (ours). Clock: an ideal rail-to-rail "
         f"sine 0..VDD: this figure needs a rail-to-rail clock, i.e. an input converter from a VCO's small "
         f"sine, which it does not include (nor the clock source's current). Pass: exactly 8 then exactly 9 "
         f"Clk rising edges per Fout period over >= {rep['count_fout_periods']} periods each after "
         f"{rep['settle_fout_periods']} settling periods (our count bench). fmax: the highest grid point "
         f"({', '.join(f'{f:g}' for f in rep['grid_ghz'])} GHz) with every lower point passing, then bisection "
         f"between the last pass and the first fail to {100 * rep['tolerance']:g} %. Power: mean VDD current in "
         f"mode high at fmax × VDD.", "",
         "| corner | fmax (GHz) | first fail (GHz) | resolution | I(VDD) mA | power mW | GHz/mW | area µm² |",
         "|---|---|---|---|---|---|---|---|"]
    for c, r in rep["corners"].items():
        res = "-" if r["resolution"] is None else f"{100 * r['resolution']:.1f} %"
        L.append(f"| {c} | {r['fmax_ghz'] if r['fmax_ghz'] is not None else 'none'} | {r['first_fail_ghz'] or '-'} | "
                 f"{res} | {r.get('ivdd_ma', '-')} | {r.get('power_mw', '-')} | {r.get('ghz_per_mw', '-')} | "
                 f"{rep['area_um2']} |")
    L += ["", "Runs (one ngspice run each, at most " f"{rep['jobs']} at a time):", "",
          "| corner | f (GHz) | verdict | Clk per Fout, mode low | mode high | I(VDD) mA, mode high | seconds |",
          "|---|---|---|---|---|---|---|"]
    for c, r in rep["corners"].items():
        for x in r["runs"]:
            L.append(f"| {c} | {x['f_ghz']:g} | {'pass' if x['pass'] else 'FAIL'} | {_counts(x['counts_mode_low'])} | "
                     f"{_counts(x['counts_mode_high'])} | {x['ivdd_ma_mode_high']:.4f} | {x['sim_s']} |")
    L += ["", f"Total {rep['seconds']} s."]
    return "\n".join(L) + "\n"


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.verify.kitref", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--params", type=Path, default=None, help="parameter file (params/kitref.yaml)")
    ap.add_argument("--corners", default="", help="default: the file's corners")
    ap.add_argument("--jobs", type=int, default=cpus.available(), help="parallel ngspice runs at most")
    a = ap.parse_args(argv)
    try:
        spec = load(a.params)
        corners = [c for c in a.corners.split(",") if c] or list(spec.corners)
        bad = [c for c in corners if c not in spec.corner_values]
        if bad:
            raise ParamError(f"--corners: no corner(s) {bad} in {paths.PARAMS / 'corners.yaml'}")
        for t in ("magic", "ngspice"):
            paths.require_tool(t)
        paths.require_file(paths.SPICEINIT, "kit .spiceinit")
    except (ParamError, paths.MissingTool) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    rep = run(spec, corners, max(1, a.jobs), log=lambda m: print(m, flush=True))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "report.json").write_text(json.dumps(rep, indent=2) + "\n")
    md = report_md(rep)
    (OUT / "report.md").write_text(md)
    print(md)
    print(f"wrote {OUT / 'report.json'}, {OUT / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
