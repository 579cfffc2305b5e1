"""Per-leaf datasheets (Markdown) from what the build measured.

    python -m psg.views.datasheet [--cells a,b] [--check] [--from-inputs FILE]

Writes lib/datasheet/<cell>.md for every registered slice (psg.cells.registry()), the index
lib/datasheet/README.md and lib/datasheet/inputs.json: the excerpt of every build file the sheets
were made from (so the committed sheets can be re-rendered and checked without a build).

Every number comes from a json file the build wrote; none is typed here or in the template:

| input | made by |
|---|---|
| build/cells/<cell>/report.json (area, sign-off, DC test, PNG) | `make cells` |
| build/cells/<cell>/function.json (extracted benches, ÷2 sweep, operating point: tail and static current) | `python -m psg.verify.function --sweep --no-report` |
| build/circuits/results.json (schematic ÷2 toggle incl. kit dfrbp_1 netlist) | `python -m psg.characterize --leaves-only --corners tt,ss` |
| build/circuits/headroom.json (tail current, margins) | `python -m psg.circuits.headroom --no-report` |
| build/reference/sg13g2_dfrbp_1/function.json (extracted kit flip-flop as ÷2) | `python -m psg.verify.reference` |
| lib/lef/<cell>.lef (pins) | `make views` |

Words (one paragraph of function per cell, its kind) are in params/datasheet.yaml. A missing input
stops the run with exit 2 and the command that makes it, before anything is written; the files are
written to temporary names and renamed.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import tempfile
from pathlib import Path

import jinja2

from .. import paths, provenance
from ..params import ParamError, load_yaml

TEMPLATES = Path(__file__).resolve().parent / "templates"
LIB = paths.ROOT / "lib" / "datasheet"
YAML = paths.PARAMS / "datasheet.yaml"
INPUTS = "inputs.json"
KINDS = ("div2", "latch", "logic", "infra")
REF = "sg13g2_dfrbp_1"

CMD_CELLS = "make cells"
CMD_FUNCTION = ".venv/bin/python -m psg.verify.function --sweep --no-report"
CMD_CHAR = ".venv/bin/python -m psg.characterize --leaves-only --corners tt,ss"
CMD_HEADROOM = ".venv/bin/python -m psg.circuits.headroom --no-report"
CMD_REF = ".venv/bin/python -m psg.verify.reference"
CMD_VIEWS = "make views"
# the modules whose import closure, parameters and benches make the measurements inputs.json holds
# (the made_by stamp of a whole regeneration: make slices, then make datasheets)
ENTRIES = ("psg.build", "psg.verify.function", "psg.characterize", "psg.circuits.headroom", "psg.verify.reference",
           "psg.views.datasheet")


class MissingInput(Exception):
    """Inputs the build has not written: [(path, command that writes it, what is wrong)]."""

    def __init__(self, missing: list[tuple[str, str, str]]):
        self.missing = missing
        super().__init__("; ".join(f"{p}: {why} (made by `{c}`)" for p, c, why in missing))


# ------------------------------------------------------------------ configuration
def config(path: Path = YAML) -> dict:
    d = load_yaml(path)
    cells = d.get("cells")
    if not isinstance(cells, dict):
        raise ParamError(f"{path}: missing section 'cells'")
    for name, c in cells.items():
        if not isinstance(c, dict) or not str(c.get("function", "")).strip():
            raise ParamError(f"{path}: cells.{name}: no 'function' paragraph")
        if c.get("kind") not in KINDS:
            raise ParamError(f"{path}: cells.{name}.kind must be one of {KINDS}")
    return d


def cell_names() -> list[str]:
    from ..cells import registry
    return list(registry())


# ------------------------------------------------------------------ inputs: the build or a snapshot
def _rel(p: Path) -> str:
    p = Path(p)
    try:
        return str(p.resolve().relative_to(paths.ROOT.resolve()))
    except ValueError:
        return str(p)


VOLATILE = {"sim_s", "runtime_s", "seconds"}   # wall-clock times: differ on every run, never on a sheet
DIGITS = 6      # significant digits kept of every measured number (docs/views.md, "Regeneration")


def _round(x: float) -> float:
    if x != x or x in (float("inf"), float("-inf")) or x == 0:
        return x
    return float(f"{x:.{DIGITS}g}")


def _steady(x):
    """The json without its wall-clock fields and with every float rounded to DIGITS significant
    digits, so a rebuild gives the same snapshot (the sheets print at most 4 digits)."""
    if isinstance(x, dict):
        return {k: _steady(v) for k, v in x.items() if k not in VOLATILE}
    if isinstance(x, list):
        return [_steady(v) for v in x]
    if isinstance(x, float):
        return _round(x)
    return x


class Inputs:
    """Reads the build's json files (and committed LEFs) by repository-relative name, keeps the
    excerpt it used, and records what is missing instead of failing on the first gap."""

    def __init__(self, build: Path | None = None, snapshot: dict | None = None):
        self.build = Path(build) if build is not None else paths.BUILD
        self.snapshot = snapshot
        self.used: dict[str, object] = {}
        self.missing: list[tuple[str, str, str]] = []

    def _path(self, key: str) -> Path:
        kind, rest = key.split("/", 1)
        return (self.build / rest) if kind == "build" else (paths.ROOT / rest)

    def shown(self, key: str) -> str:
        kind, rest = key.split("/", 1)
        return f"build/{rest}" if kind == "build" else rest

    def get(self, key: str, command: str, trim=None):
        if key in self.used:
            return self.used[key]
        if self.snapshot is not None and key.startswith("build/"):   # repository files: always the committed ones
            if key not in self.snapshot:
                self.missing.append((self.shown(key), command, "not in the inputs snapshot"))
                return None
            val = self.snapshot[key]
        else:
            p = self._path(key)
            if not p.exists():
                self.missing.append((_rel(p), command, "missing"))
                return None
            text = p.read_text()
            val = text if p.suffix == ".lef" else (trim or (lambda x: x))(_steady(json.loads(text)))
        self.used[key] = val
        return val

    def need(self, ok: bool, name: str, command: str, why: str) -> bool:
        """NAME: 'build/...' (a build output, shown where this run reads it) or a repository path."""
        if not ok:
            shown = _rel(self.build / name.split("/", 1)[1]) if name.startswith("build/") and self.snapshot is None \
                else name
            self.missing.append((shown, command, why))
        return ok


# trims: keep what the sheets read (the snapshot stays small), nothing else
def _trim_report(r: dict) -> dict:
    keep = {k: r[k] for k in ("cell", "width_um", "height_um", "area_um2", "tapless", "checked_as", "pass",
                              "dc_test", "dc_test_on") if k in r}
    for k in ("drc", "lvs", "qa_bias_track", "qa_pair_symmetry"):
        if k in r:
            keep[k] = {x: r[k][x] for x in ("errors", "match", "pass", "pairs") if x in r[k]}
    if "function" in r:
        keep["function"] = {c: {"pass": v["pass"]} if isinstance(v, dict) else v for c, v in r["function"].items()}
    keep["png"] = _rel(Path(r["png"])) if r.get("png") else None
    return keep


def _trim_function(r: dict) -> dict:
    out = {"cell": r["cell"], "pass": r["pass"], "corners": {}}
    for c, e in r["corners"].items():
        f = e["function"]
        ff = {k: v for k, v in f.items() if k not in ("runs", "segments", "rows", "with_pulses", "without_pulses", "sim_s")}
        if "runs" in f:
            ff["runs"] = [{k: x[k] for k in ("f_ghz", "divides")} for x in f["runs"]]
        for k in ("rows", "segments"):
            if k in f:
                ff[k] = [{"ok": x["ok"]} for x in f[k]]
        for k in ("with_pulses", "without_pulses"):
            if k in f:
                ff[k] = {x: v for x, v in f[k].items() if x != "sim_s"}
        if "rows" in f and f["rows"] and "ctl" in f["rows"][0]:
            ff["levels"] = {"high_min": min(x["ctl"] for x in f["rows"] if x["ctl"] > x["ctlb"]),
                            "low_max": max(x["ctl"] for x in f["rows"] if x["ctl"] < x["ctlb"])}
        if "rows" in f and f["rows"] and "out" in f["rows"][0]:
            hi = [max(x["out"], x["outb"]) for x in f["rows"]]
            lo = [min(x["out"], x["outb"]) for x in f["rows"]]
            ff["levels"] = {"high_min": min(hi), "low_max": max(lo)}
        ee = {"function": ff}
        for k in ("extracted", "schematic", "sweep"):
            if k in e:
                ee[k] = e[k]
        out["corners"][c] = ee
    return out


def _trim_results(rs: list) -> list:
    """The leaf runs at the sheets' corners, in a fixed order: build/circuits/results.json also holds
    whatever corners `make characterize` ran (ff), in the order its runs finished."""
    from ..verify import function as fn
    corners = fn.settings()["corners"]
    keep = [r for r in rs if r.get("what") == "leaf" and r["corner"] in corners]
    return sorted(keep, key=lambda r: (r["kind"], corners.index(r["corner"]), r["f_ghz"]))


def _trim_headroom(h: dict) -> dict:
    res = []
    for r in h["results"]:
        res.append({"leaf": r["leaf"], "corner": r["corner"], "state": r["state"], "state_reached": r["state_reached"],
                    "tail_ua": r["tail_ua"], "n_fail": r["n_fail"],
                    "swing": {k: {"a": v["a"], "b": v["b"]} for k, v in r["swing"].items()},
                    "devices": [{k: d[k] for k in ("device", "role", "margin", "verdict", "conducts")}
                                for d in r["devices"] if d["conducts"]]})
    return {"meta": h["meta"], "results": res}


def _trim_ref(r: dict) -> dict:
    return {k: r[k] for k in ("cell", "wiring", "width_um", "height_um", "area_um2", "delay_freq_ghz", "corners",
                              "extraction")}


# ------------------------------------------------------------------ collection
def _dash(why: str) -> dict:
    return {"none": why}


def _tail(b: dict, c: dict):
    """Extracted tail current of a bench result: {"ua", "by_group"} from its operating point, or a
    reason: "none" (no NMOS with gate VBN and source VSS in the netlist), "unmeasured" (no op)."""
    if "tail" not in b:
        return _dash("unmeasured")
    t = b["tail"]
    if not t:
        return _dash("none")
    return {"ua": t["ua"], "by_group": t["by_group"]}


def _num(x):
    return _dash("unmeasured") if x is None or (isinstance(x, float) and x != x) else x


def pins(lef_text: str, cell: str, dirs: dict[str, str] | None) -> list[dict]:
    out = []
    for m in re.finditer(r"^  PIN (\S+)\s*$(.*?)^  END \1\s*$", lef_text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        d = re.search(r"DIRECTION (\w+)", body)
        u = re.search(r"USE (\w+)", body)
        layers = sorted(set(re.findall(r"LAYER (\w+)", body)))
        direction = d.group(1) if d else "INOUT"
        vdir = (dirs or {}).get(name)
        if vdir is not None and vdir.upper() != direction:
            raise ValueError(f"{cell}: pin {name} is {direction} in the LEF but {vdir} in the Verilog")
        out.append({"name": name, "direction": direction, "use": u.group(1) if u else "SIGNAL",
                    "layers": layers, "verilog": vdir})
    return out


def headroom_summary(h: dict, leaf: str, corner: str) -> dict | None:
    from ..circuits.headroom import headline, load_headroom
    rs = [r for r in h["results"] if r["leaf"] == leaf and r["corner"] == corner]
    if not rs:
        return None
    hl = headline(rs, {**load_headroom(), "min_id_ua": h["meta"]["min_id_ua"]})[0]
    return {"states": hl["states"], "reached": hl["reached"], "tail_ua": hl["tail_ua"],
            "q_high": hl["q_high"], "q_low": hl["q_low"],
            "roles": hl["roles"], "n_fail": hl["n_fail"], "n_judged": hl["n_judged"]}


def _sch_point(results: list, kind: str, corner: str, f_ghz: float) -> dict | None:
    for r in results:
        if r.get("what") == "leaf" and r["kind"] == kind and r["corner"] == corner and r["f_ghz"] == f_ghz:
            return r
    return None


def _sch_max(results: list, kind: str, corner: str):
    from ..verify.function import max_toggle
    pts = [r for r in results if r.get("what") == "leaf" and r["kind"] == kind and r["corner"] == corner]
    return (max_toggle(pts) if pts else None), bool(pts)


def collect(names: list[str] | None = None, src: Inputs | None = None) -> dict:
    """{cells: {name: data}, reference: data, corners, delay_freq_ghz}; raises MissingInput."""
    from ..verify import function as fn
    from .verilog import directions
    src = src or Inputs()
    cfg = config()
    reg = cell_names()
    names = names or reg
    bad = [n for n in names if n not in reg]
    if bad:
        raise ParamError(f"unknown cell(s) {bad}; known: {reg}")
    nodesc = [n for n in reg if n not in cfg["cells"]]
    if nodesc:
        raise ParamError(f"{YAML}: no description for registered cell(s) {nodesc}")
    settings = fn.settings()
    corners = settings["corners"]
    fd = settings["div2"]["delay_freq_ghz"]
    vdd = {c: fn.corners()[c]["vdd"] for c in corners}
    dirs = directions()
    kinds = {n: cfg["cells"][n]["kind"] for n in names}
    headroom = None
    # the reference (area ratio of every sheet, the ÷2 comparison) and the schematic ÷2 results
    results = src.get("build/circuits/results.json", CMD_CHAR, _trim_results)
    ref = src.get(f"build/reference/{REF}/function.json", CMD_REF, _trim_ref)
    if results is not None:
        for c in corners:
            src.need(_sch_point(results, "dfrbp_1", c, fd) is not None, "build/circuits/results.json", CMD_CHAR,
                     f"no dfrbp_1 point at {c} {fd:g} GHz")
    if any("headroom" in cfg["cells"][n] for n in names):
        headroom = src.get("build/circuits/headroom.json", CMD_HEADROOM, _trim_headroom)
    cells = {}
    for n in names:
        c = cfg["cells"][n]
        kind = kinds[n]
        rep = src.get(f"build/cells/{n}/report.json", CMD_CELLS, _trim_report)
        lef = src.get(f"repo/lib/lef/{n}.lef", CMD_VIEWS)
        fjs = src.get(f"build/cells/{n}/function.json", CMD_FUNCTION, _trim_function) if n in fn.CELLS else None
        png = f"build/cells/{n}/{n}.png"
        if src.snapshot is None:
            src.need((src.build / "cells" / n / f"{n}.png").exists(), png, CMD_CELLS, "missing")
        if rep is None or lef is None or (n in fn.CELLS and fjs is None):
            continue
        d = {"cell": n, "kind": kind, "function": " ".join(c["function"].split()),
             "width_um": rep["width_um"], "height_um": rep["height_um"], "area_um2": rep["area_um2"],
             "tapless": rep["tapless"], "checked_as": rep["checked_as"], "png": png,
             "pins": pins(lef, n, dirs.get(n)),
             "signoff": {"drc_errors": rep.get("drc", {}).get("errors"), "lvs_match": rep.get("lvs", {}).get("match"),
                         "qa_bias_track": rep.get("qa_bias_track", {}).get("pass"),
                         "qa_pair_symmetry": rep.get("qa_pair_symmetry", {}).get("pass"),
                         "pairs": rep.get("qa_pair_symmetry", {}).get("pairs"), "pass": rep["pass"]},
             "sources": [f"build/cells/{n}/report.json", f"lib/lef/{n}.lef"]}
        if rep.get("dc_test"):
            d["dc_test"] = {cc: rep["dc_test"][cc] for cc in corners if cc in rep["dc_test"]}
            d["dc_test_on"] = rep.get("dc_test_on")
        if fjs is not None:
            d["sources"].append(f"build/cells/{n}/function.json")
            d["function_check"] = {cc: {"pass": fjs["corners"][cc]["function"]["pass"],
                                        "verdict": fn.verdict(n, fjs["corners"][cc]["function"])}
                                   for cc in corners if cc in fjs["corners"]}
            for cc in corners:
                src.need(cc in fjs["corners"], f"build/cells/{n}/function.json", CMD_FUNCTION, f"no corner {cc}")
        hr = None
        if "headroom" in c and headroom is not None:
            hr = {cc: headroom_summary(headroom, c["headroom"], cc) for cc in corners}
            for cc, v in hr.items():
                src.need(v is not None, "build/circuits/headroom.json", CMD_HEADROOM, f"no {c['headroom']} at {cc}")
            d["headroom"] = {"leaf": c["headroom"], "corners": hr}
            d["sources"].append("build/circuits/headroom.json")
        d["measured"] = measured(n, kind, c, fjs, hr, results, corners, fd, src)
        if kind == "div2" and ref is not None:
            d["sources"] += ["build/circuits/results.json", f"build/reference/{REF}/function.json"]
        cells[n] = d
    reference = None
    if ref is not None and results is not None:
        reference = {"cell": REF, "wiring": ref["wiring"], "width_um": ref["width_um"], "height_um": ref["height_um"],
                     "area_um2": ref["area_um2"], "extraction": ref["extraction"], "corners": {}}
        for cc in corners:
            if not src.need(cc in ref["corners"], f"build/reference/{REF}/function.json", CMD_REF, f"no corner {cc}"):
                continue
            x = ref["corners"][cc]["extracted"]
            x_at = next((p for p in ref["corners"][cc].get("sweep", []) if p["f_ghz"] == x.get("max_toggle_ghz")), None)
            sp = _sch_point(results, "dfrbp_1", cc, fd) or {}
            smax, _ = _sch_max(results, "dfrbp_1", cc)
            reference["corners"][cc] = {
                "extracted": {"divides": x["divides"], "swing_diff_pp": x["swing_diff_pp"],
                              "delay_ps": x["delay_ps"] if x["divides"] else _dash("fails"),
                              "delay_at_max_ps": x_at["delay_ps"] if x_at else _dash("fails"),
                              "i_cell_ua": x["i_cell_ua"], "power_uw": x["i_cell_ua"] * vdd[cc],
                              "max_toggle_ghz": _num(x.get("max_toggle_ghz")) if "max_toggle_ghz" in x else _dash("unswept")},
                "schematic": {"divides": sp.get("divides"),
                              "delay_ps": _num(sp.get("delay_ps")) if sp.get("divides") else _dash("fails"),
                              "i_supply_ua": _num(sp.get("i_supply_ua")),
                              "max_toggle_ghz": smax if smax is not None else _dash("fails")}}
    if src.missing:
        seen, uniq = set(), []
        for m in src.missing:
            if m not in seen:
                seen.add(m)
                uniq.append(m)
        raise MissingInput(uniq)
    return {"corners": corners, "delay_freq_ghz": fd, "vdd": vdd, "load_ff": fn.leaves()["bench"]["load_ff"],
            "cells": cells, "reference": reference}


def measured(n: str, kind: str, c: dict, fjs: dict | None, hr: dict | None, results: list | None,
             corners: list[str], fd: float, src: Inputs) -> dict:
    """{corner: {schematic: {...}, extracted: {...}}}; a value or {"none": one-word reason}."""
    out = {}
    for cc in corners:
        e = (fjs or {}).get("corners", {}).get(cc, {})
        h = (hr or {}).get(cc)
        tail_sch = (list(h["tail_ua"]) if h and h["tail_ua"] else _dash("off" if h else ("none" if c.get("no_tail")
                                                                                         else "unbenched")))
        if kind == "div2":
            x = e.get("extracted", {})
            if not src.need("max_toggle_ghz" in x, f"build/cells/{n}/function.json", CMD_FUNCTION,
                            f"{cc}: no extracted max toggle (run with --sweep)"):
                continue
            sp = _sch_point(results or [], c["schematic"], cc, fd)
            if not src.need(sp is not None, "build/circuits/results.json", CMD_CHAR,
                            f"no {c['schematic']} point at {cc} {fd:g} GHz"):
                continue
            smax, _ = _sch_max(results, c["schematic"], cc)
            s_at = _sch_point(results, c["schematic"], cc, smax) if smax is not None else None
            x_at = next((p for p in e.get("sweep", []) if p["f_ghz"] == x["max_toggle_ghz"]), None)
            tail_ext = _tail(x, c)
            out[cc] = {
                "schematic": {"divides": sp["divides"], "swing_diff_pp": sp["swing_diff_pp"],
                              "levels": [sp["v_high"], sp["v_low"]], "tail_ua": tail_sch,
                              "i_static_ua": _dash("unbenched"),
                              "delay_ps": sp["delay_ps"] if sp["divides"] else _dash("fails"),
                              "max_toggle_ghz": smax if smax is not None else _dash("fails"),
                              "delay_at_max_ps": s_at["delay_ps"] if s_at else _dash("fails"),
                              "i_supply_ua": sp["i_supply_ua"], "i_cell_ua": _dash("shared")},
                "extracted": {"divides": x["divides"], "swing_diff_pp": x["swing_diff_pp"],
                              "levels": [x["v_high"], x["v_low"]], "tail_ua": tail_ext,
                              "i_static_ua": _num(x.get("i_static_ua")),
                              "delay_ps": x["delay_ps"] if x["divides"] else _dash("fails"),
                              "max_toggle_ghz": x["max_toggle_ghz"] if x["max_toggle_ghz"] is not None else _dash("fails"),
                              "delay_at_max_ps": x_at["delay_ps"] if x_at else _dash("fails"),
                              "i_supply_ua": x["i_supply_ua"], "i_cell_ua": x["i_cell_ua"]}}
        elif kind in ("latch", "logic"):
            f = e.get("function", {})
            b = f.get("with_pulses", f)          # the bench whose figures are shown (sel latch: with pulses)
            sw = b.get("swing_diff_pp")
            lv = f.get("levels")
            out[cc] = {
                "schematic": {"swing_diff_pp": _dash("unbenched"),
                              "levels": [h["q_high"], h["q_low"]] if h and h["q_high"] is not None else _dash("unbenched"),
                              "tail_ua": tail_sch, "i_static_ua": _dash("unbenched"), "bench_point": _dash("unbenched"),
                              "delay_bench_ps": _dash("unbenched"), "i_bench_ua": _dash("unbenched"),
                              "max_toggle_ghz": _dash("nondivider")},
                "extracted": {"swing_diff_pp": sw if sw is not None else _dash("CMOS" if lv else "unmeasured"),
                              "levels": [lv["high_min"], lv["low_max"]] if lv else _dash("unmeasured"),
                              "tail_ua": _tail(b, c), "i_static_ua": _num(b.get("i_static_ua")),
                              "bench_point": b.get("bench_point") or _dash("unmeasured"),
                              "delay_bench_ps": _num(b.get("delay_ps")) if b.get("delays_n", 1)
                              else _dash("nocrossing"),
                              "i_bench_ua": _num(b.get("i_cell_ua")), "max_toggle_ghz": _dash("nondivider")}}
            if "d_to_q_ps" in b:
                out[cc]["extracted"]["d_to_q_ps"] = _num(b["d_to_q_ps"])
                out[cc]["schematic"]["d_to_q_ps"] = _dash("unbenched")
    return out


# ------------------------------------------------------------------ rendering
def _fmt(v, f: str = "{:.2f}") -> str:
    if isinstance(v, dict) and "none" in v:
        return f"— ({v['none']})"
    if isinstance(v, dict) and "ua" in v:       # extracted tail current: sum, per latch when there are several
        g = {k: x for k, x in v["by_group"].items() if k}
        return f"{v['ua']:.1f}" + (" (" + ", ".join(f"{k} {x:.1f}" for k, x in g.items()) + ")" if len(g) > 1 else "")
    if v is None:
        return "— (unmeasured)"
    if isinstance(v, bool):
        return "yes" if v else "NO"
    if isinstance(v, (list, tuple)):
        return " / ".join(f.format(x) for x in v)
    return f.format(v)


def _range(v, f: str = "{:.1f}") -> str:
    if isinstance(v, (list, tuple)):
        return f.format(v[0]) if f.format(v[0]) == f.format(v[1]) else f"{f.format(v[0])}–{f.format(v[1])}"
    return _fmt(v, f)


ROWS = [  # key, label, format
    ("divides", "divides at {fd:g} GHz", None),
    ("swing_diff_pp", "output swing, differential p-p (V)", "{:.2f}"),
    ("levels", "output high / low (V)", "{:.2f}"),
    ("tail_ua", "tail current (µA)", "range"),
    ("i_static_ua", "static supply current, DC point (µA)", "{:.1f}"),
    ("delay_ps", "clock→output delay at {fd:g} GHz (ps)", "{:.0f}"),
    ("bench_point", "bench point", "{}"),
    ("delay_bench_ps", "clock (input)→output delay at the bench point (ps)", "{:.0f}"),
    ("d_to_q_ps", "D→output delay while transparent (ps)", "{:.0f}"),
    ("i_bench_ua", "cell supply current at the bench point, average (µA)", "{:.1f}"),
    ("max_toggle_ghz", "max toggle rate (GHz)", "{:g}"),
    ("delay_at_max_ps", "clock→output delay at the max toggle rate (ps)", "{:.0f}"),
    ("i_supply_ua", "supply current at {fd:g} GHz incl. bench reference (µA)", "{:.0f}"),
    ("i_cell_ua", "cell current at {fd:g} GHz (µA)", "{:.0f}"),
]


def table_rows(d: dict, corners: list[str], fd: float) -> list[list[str]]:
    m = d["measured"]
    out = []
    for key, label, f in ROWS:
        cols = []
        present = False
        for cc in corners:
            for side in ("schematic", "extracted"):
                v = m.get(cc, {}).get(side, {}).get(key, "__absent__")
                if isinstance(v, str) and v == "__absent__":
                    cols.append(None)
                    continue
                present = True
                cols.append(_range(v) if f == "range" else _fmt(v, f or "{}"))
        if present:
            out.append([label.format(fd=fd)] + [x if x is not None else "—" for x in cols])
    return out


def _env() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["f"] = _fmt
    env.filters["r"] = _range
    return env


def run_line(made_by: dict | None) -> str:
    """The sentence naming the run that measured a sheet's figures: the commit and command of the stamp
    inputs.json carries, or, for a partial regeneration (no stamp: runs mixed), that no single run made them."""
    if not made_by:
        return ("Measured by a partial regeneration (cells from more than one run, no stamp in inputs.json): "
                "no single run made these figures; `make slices datasheets` measures them in one run.")
    dirty = made_by.get("uncommitted") or []
    return (f"Measured by `{made_by['command']}` at commit {made_by['commit']}"
            + (f" with uncommitted changes to {', '.join(dirty)}" if dirty else "")
            + " (the stamp `made_by` in inputs.json).")


def render(data: dict, made_by: dict | None = None) -> dict[str, str]:
    """{file name: text} for every collected cell and the index. MADE_BY: the stamp of the run that measured
    DATA (inputs.json's made_by), named in every sheet."""
    env = _env()
    out = {}
    corners, fd = data["corners"], data["delay_freq_ghz"]
    ref = data["reference"]
    for n, d in data["cells"].items():
        out[f"{n}.md"] = env.get_template("datasheet.md.j2").render(
            d=d, corners=corners, fd=fd, rows=table_rows(d, corners, fd), ref=ref, vdd=data["vdd"],
            load_ff=data["load_ff"], ratio=(d["area_um2"] / ref["area_um2"]) if ref else None,
            run=run_line(made_by))
    return out


def render_index(data: dict, made_by: dict | None = None) -> str:
    return _env().get_template("datasheet_index.md.j2").render(
        cells=data["cells"], corners=data["corners"], ref=data["reference"], fd=data["delay_freq_ghz"],
        run=run_line(made_by))


# ------------------------------------------------------------------ files
def generate(names: list[str] | None = None, src: Inputs | None = None, lib: Path = LIB) -> dict[str, str]:
    """{file name: text} of the sheets of NAMES, the index over every cell and inputs.json.
    Cells not asked for keep their committed inputs (lib/datasheet/inputs.json)."""
    src = src or Inputs()
    data = collect(names, src)
    snap_path = Path(lib) / INPUTS
    snap = json.loads(snap_path.read_text()) if snap_path.exists() else {}
    all_names = cell_names()
    if names and set(names) != set(all_names):
        # the index needs every cell: the others from the committed snapshot
        others = [n for n in all_names if n not in names]
        rest = collect(others, Inputs(snapshot=snap))
        merged = dict(snap)
        merged.update({k: v for k, v in src.used.items() if k.startswith("build/")})
        full = dict(data)
        full["cells"] = {n: (data["cells"].get(n) or rest["cells"][n]) for n in all_names}
        snapshot = merged
        # a partial regeneration mixes runs: no stamp, so make test calls it stale until a whole one
        snapshot.pop("made_by", None)
    else:
        full = data
        snapshot = {k: v for k, v in src.used.items() if k.startswith("build/")}
        if src.snapshot is not None:          # re-rendered from the committed inputs: their stamp stands
            if "made_by" in src.snapshot:
                snapshot["made_by"] = src.snapshot["made_by"]
        else:                                 # measured by this build: the sources as they are now
            snapshot["made_by"] = provenance.stamp(ENTRIES, "make slices datasheets")
    files = render(data, snapshot.get("made_by"))
    files["README.md"] = render_index(full, snapshot.get("made_by"))
    files[INPUTS] = json.dumps(dict(sorted(snapshot.items())), indent=1) + "\n"
    return files


def write(files: dict[str, str], lib: Path = LIB) -> list[Path]:
    """Every file to a temporary name first, then renamed: all or nothing."""
    lib = Path(lib)
    lib.mkdir(parents=True, exist_ok=True)
    tmp = []
    try:
        for name, text in files.items():
            fd, t = tempfile.mkstemp(prefix=f".{name}.", dir=lib)
            with os.fdopen(fd, "w") as fh:
                fh.write(text)
            os.chmod(t, 0o644)
            tmp.append((Path(t), lib / name))
    except BaseException:
        for t, _ in tmp:
            t.unlink(missing_ok=True)
        raise
    for t, dst in tmp:
        os.replace(t, dst)
    return [dst for _, dst in tmp]


def differences(files: dict[str, str], lib: Path = LIB) -> list[str]:
    """Files whose committed copy differs from FILES (or is absent), each with its first differing line."""
    out = []
    for name, text in files.items():
        p = Path(lib) / name
        if not p.exists():
            out.append(f"{name}: not committed")
            continue
        old = p.read_text()
        if old != text:
            a, b = old.splitlines(), text.splitlines()
            k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
            out.append(f"{name}:{k + 1}: committed {a[k] if k < len(a) else '<end>'!r} != "
                       f"regenerated {b[k] if k < len(b) else '<end>'!r}")
    return out


def from_snapshot(lib: Path = LIB) -> dict[str, str]:
    """Re-render every sheet from the committed inputs.json alone (no build needed)."""
    snap = json.loads((Path(lib) / INPUTS).read_text())
    return generate(None, Inputs(snapshot=snap), lib)


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.views.datasheet", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default="", help="comma-separated cell names (default: every registered slice)")
    ap.add_argument("--check", action="store_true", help="compare with lib/datasheet/, write nothing (exit 1 if stale)")
    ap.add_argument("--out", default=str(LIB), help="output folder (default: lib/datasheet)")
    ap.add_argument("--from-inputs", action="store_true",
                    help="render from the committed lib/datasheet/inputs.json instead of build/")
    a = ap.parse_args(argv)
    names = [n for n in a.cells.split(",") if n] or None
    out = Path(a.out)
    try:
        if a.from_inputs:
            files = generate(names, Inputs(snapshot=json.loads((LIB / INPUTS).read_text())), LIB)
        else:
            files = generate(names, lib=LIB)
    except MissingInput as exc:
        print("error: the datasheets need build outputs that are missing; nothing written:", file=sys.stderr)
        for p, cmd, why in exc.missing:
            print(f"  {p}: {why} -> run `{cmd}`", file=sys.stderr)
        return 2
    except (ParamError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    if a.check:
        diff = differences(files, out)
        for x in diff:
            print(f"stale: {x}")
        print(f"{len(files) - len(diff)} of {len(files)} datasheet files up to date")
        return 1 if diff else 0
    for p in write(files, out):
        print(f"wrote {_rel(p)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
