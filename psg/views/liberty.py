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


def plan_runs(cell: str, cfg: dict) -> list[dict]:
    """The transient runs of one cell at one corner: (input, slew index, load index)."""
    c = cfg["cells"][cell]
    ins = [g[0] for g in c["inputs"]] if c["kind"] == "comb" else [c["clock"][0]]
    return [{"cell": cell, "input": i, "si": si, "li": li}
            for i in ins for si in range(len(cfg["slews_ps"])) for li in range(len(cfg["loads_ff"]))]


def simulate(cell: str, corner: str, input_pin: str, si: int, li: int, cfg: dict | None = None,
             workdir: Path | None = None, reuse: bool = False, cells_root: Path | None = None) -> dict:
    """One transient on the extracted CELL: INPUT_PIN toggling at slew index SI, load index LI.

    Returns {'arcs': {(related, out): {cell_rise, cell_fall, rise_transition, fall_transition}} (s),
    'levels': {out: (vol, voh)}, 'cap': {in: F}, 'vbn': V}."""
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

    # sources
    sources: dict[str, str] = {}
    clk_rise = [t0 + k * T for k in range(n)]
    clk_fall = [t0 + k * T + T / 2 for k in range(n)]
    toggling: list[str] = []
    if c["kind"] in ("div2", "latch", "flop"):
        p, q = c["clock"]
        edges = sorted([(t, True) for t in clk_rise] + [(t, False) for t in clk_fall])
        sources[p] = _wave(lo, hi, edges, ramp, False)
        sources[q] = _wave(lo, hi, [(t, not u) for t, u in edges], ramp, True)
        toggling += [p, q]
        if c["kind"] != "div2":
            dp, dn = c["data"]
            dedges = [(t0 + k * T + c["d_phase"] * T, k % 2 == 0) for k in range(n)]
            sources[dp] = _wave(lo, hi, dedges, ramp, True)
            sources[dn] = _wave(lo, hi, [(t, not u) for t, u in dedges], ramp, False)
            toggling += [dp, dn]
        related = p
        ref_up = {o: np.array([x + ramp / 2 for x in (clk_rise if spec.get("edge") == "rise" else clk_fall)])
                  for o, spec in c["outputs"].items()}
        ref_dn = ref_up
    else:
        group = next(g for g in c["inputs"] if g[0] == input_pin)
        edges = sorted([(t, True) for t in clk_rise] + [(t, False) for t in clk_fall])
        sources[group[0]] = _wave(lo, hi, edges, ramp, False)
        if len(group) == 2:
            sources[group[1]] = _wave(lo, hi, [(t, not u) for t, u in edges], ramp, True)
        toggling += list(group)
        for pin, lvl in c["static"].items():
            if pin not in sources:
                v = hi if lvl == "high" else lo
                sources[pin] = _pwl([(0.0, v)])
        related = input_pin
        ups = np.array([x + ramp / 2 for x in clk_rise])
        dns = np.array([x + ramp / 2 for x in clk_fall])
        ref_up, ref_dn = {}, {}
        for o, sense in c["arcs"][input_pin].items():
            pos = sense == "positive_unate"
            ref_up[o], ref_dn[o] = (ups, dns) if pos else (dns, ups)

    outs = list(c["outputs"])
    missing = [p for p in list(sources) + outs if p not in ports]
    if missing:
        raise RuntimeError(f"{cell}: pins {missing} not in the extracted subckt {sub}")
    net_of = {"VDD": "vdd", "VSS": "0", "VBN": "vbn"}
    dut = f"XDUT {' '.join(net_of.get(p, p.lower()) for p in ports)} {name}"
    stem = f"{cell}_{corner}_{input_pin}_s{si}_l{li}"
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
    t_settle = t0 + b["settle"] * T
    keep = t >= t_settle
    res = {"arcs": {}, "levels": {}, "cap": {}, "vbn": float(np.mean(w["v(vbn)"][keep]))}
    for o in outs:
        if o not in ref_up:
            continue
        v = w[f"v({o.lower()})"]
        vl, vh = float(v[keep].min()), float(v[keep].max())
        res["levels"][o] = (vl, vh)
        if vh - vl < 0.1 * (hi - lo):
            raise RuntimeError(f"{cell} {corner} {stem}: output {o} does not switch ({vl:.3f}..{vh:.3f} V)")
        mid = (vl + vh) / 2
        a_lo, a_hi = vl + lo_f * (vh - vl), vl + hi_f * (vh - vl)
        arc = {}
        for up, key_d, key_t, refs in ((True, "cell_rise", "rise_transition", ref_up[o]),
                                        (False, "cell_fall", "fall_transition", ref_dn[o])):
            xs = _cross(t, v, mid, up)
            xs = xs[xs >= t_settle]
            d, tr = [], []
            for x in xs:
                prior = refs[refs < x]
                if not len(prior):
                    continue
                d.append(x - prior.max())
                c1 = _cross(t, v, a_lo if up else a_hi, up)
                c2 = _cross(t, v, a_hi if up else a_lo, up)
                b1, a2 = c1[c1 <= x], c2[c2 >= x]
                if len(b1) and len(a2):
                    tr.append(a2.min() - b1.max())
            if not d or not tr:
                raise RuntimeError(f"{cell} {corner} {stem}: no {'rising' if up else 'falling'} {o} edge measured")
            arc[key_d] = float(np.median(d))
            arc[key_t] = float(np.median(tr))
        res["arcs"][f"{related}->{o}"] = arc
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
    ns, nl = len(cfg["slews_ps"]), len(cfg["loads_ff"])
    ci, cj = cfg["check_point"]
    data = {}
    for cell in cells:
        c = cfg["cells"][cell]
        mine = {a[2:]: r for a, r in results.items() if a[0] == cell}
        inputs = sorted({k[0] for k in mine})
        arcs: dict = {}
        for inp in inputs:
            for key in mine[(inp, 0, 0)]["arcs"]:
                tab = {}
                for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tab[q] = [[mine[(inp, si, li)]["arcs"][key][q] for li in range(nl)] for si in range(ns)]
                arcs[key] = tab
        nominal = [mine[(inp, ci, cj)] for inp in inputs]
        levels = {}
        for r in nominal:
            levels.update(r["levels"])
        caps = {}
        for r in nominal:
            for p, v in r["cap"].items():
                caps.setdefault(p, v)
        data[cell] = {"arcs": arcs, "levels": levels, "cap": caps, "vbn": nominal[0]["vbn"]}
    return data


# Written precision of measured numbers (docs/liberty.md, "Regeneration"): times in ns to 4
# decimals (0.1 ps), capacitances in pF to 5 decimals (0.01 fF), voltages and areas to 4 decimals
# (0.1 mV, 0.0001 µm²).
TIME_DEC, CAP_DEC, VOLT_DEC, AREA_DEC = 4, 5, 4, 4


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
        e = {"name": name, "area": _f(s.width * height, AREA_DEC), "pins": [], "state": None, "attrs": []}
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
                e["pins"].append({"name": p, "direction": "input", "cap": _f(d["cap"][p] * 1e12, CAP_DEC) if p in d["cap"] else None,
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
                e["pins"].append({"name": o, "direction": "output", "function": spec.get("function"),
                                  "output_voltage": og, "timing": timing})
            st = c.get("state")
            if st:
                e["state"] = dict(st)
        elif name in cfg.get("no_arcs", {}):
            for o in cfg["no_arcs"][name].get("outputs", []):
                e["pins"].append({"name": o, "direction": "output", "timing": [], "function": None,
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
