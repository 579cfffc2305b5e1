"""Checks of the Liberty views (lib/liberty/psg_<corner>.lib).

    python -m psg.views.libcheck [--corners tt,ss] [--lib FILE --corner tt] [--skip-regen]

(a) sta:    OpenSTA reads the kit's stdcell Liberty of the same corner and ours with no Error or
            Warning line, links tests/cases/liberty_top.v and reports a path through our cells.
(b) regen:  one cell re-characterized (fresh ngspice runs) equals the committed cell group: the
            text outside numbers is identical and every number agrees within params/liberty.yaml
            regen_tolerance (relative, or absolute per kind: time, voltage, capacitance).
(c) resim:  per characterized cell, its first timing arc re-simulated on the extracted netlist at
            the check_point (slew, load) lands within check_tolerance of the table entries
            (cell_rise, cell_fall, rise_transition, fall_transition).
(d) power:  every input pin of a characterized cell has a capacitance; every such cell has its leakage
            (cell_leakage_power and leakage_power, equal) and per output pin one internal_power group per
            related pin of its timing arcs, tables on psg_energy of the grid's shape.
A copy with one delay halved fails (c): tests/test_liberty.py.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import paths
from . import liberty as L

STA_TOP = paths.ROOT / "tests" / "cases" / "liberty_top.v"
KIT_LIB = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"


# ---------------------------------------------------------------- a tiny Liberty reader

class Group:
    def __init__(self, kind: str, args: str):
        self.kind, self.args = kind, args.strip().strip('"')
        self.attrs: dict[str, str] = {}
        self.groups: list[Group] = []
        self.text = ""

    def find(self, kind: str, args: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|([A-Za-z_][\w]*)\s*\(([^()]*)\)\s*(\{|;)|([A-Za-z_][\w]*)\s*:\s*([^;]*);|(\}))', re.S)


def parse(text: str) -> Group:
    """Liberty text -> tree of groups (attributes as raw strings); complex attributes like
    values (...) and voltage_map (...) land in attrs with their parenthesised argument."""
    text = text.replace("\\\n", " ")
    root = Group("root", "")
    stack = [root]
    starts = [0]
    pos = 0
    while True:
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip():
                raise ValueError(f"Liberty parse error near: {text[pos:pos + 80]!r}")
            break
        pos = m.end()
        if m.group(1) or m.group(2):
            continue
        if m.group(3):
            if m.group(5) == "{":
                g = Group(m.group(3), m.group(4))
                stack[-1].groups.append(g)
                stack.append(g)
                starts.append(m.start())
            else:
                stack[-1].attrs.setdefault(m.group(3), m.group(4))
                stack[-1].attrs.setdefault(m.group(3) + "#all", "")
                stack[-1].attrs[m.group(3) + "#all"] += m.group(4) + "|"
        elif m.group(6):
            stack[-1].attrs[m.group(6)] = m.group(7).strip().strip('"')
        elif m.group(8):
            g = stack.pop()
            g.text = text[starts.pop():m.end()]
    if len(stack) != 1:
        raise ValueError("Liberty parse error: unbalanced braces")
    return root


def library(path: Path) -> Group:
    root = parse(Path(path).read_text())
    libs = root.find("library")
    if len(libs) != 1:
        raise ValueError(f"{path}: expected one library group")
    return libs[0]


def table(g: Group) -> list[list[float]]:
    vals = g.attrs["values"]
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', vals)]


def arcs(lib: Group, cell: str) -> list[dict]:
    """[{pin, related, type, tables: {cell_rise: [[...]], ...}}] of CELL."""
    out = []
    for c in lib.find("cell", cell):
        for p in c.find("pin"):
            for t in p.find("timing"):
                out.append({"pin": p.args, "related": t.attrs["related_pin"], "type": t.attrs.get("timing_type"),
                            "tables": {tg.kind: table(tg) for tg in t.groups}})
    return out


def internal_power(lib: Group, cell: str) -> list[dict]:
    """[{pin, related, tables: {rise_power: [[...]], fall_power: [[...]]}}] of CELL (energies in pJ)."""
    out = []
    for c in lib.find("cell", cell):
        for p in c.find("pin"):
            for g in p.find("internal_power"):
                out.append({"pin": p.args, "related": g.attrs["related_pin"],
                            "tables": {tg.kind: table(tg) for tg in g.groups}})
    return out


def leakage(lib: Group, cell: str) -> dict:
    """{'cell_leakage_power': pW or None, 'leakage_power': [(related_pg_pin, pW)]} of CELL."""
    c = lib.find("cell", cell)
    if not c:
        raise ValueError(f"no cell {cell}")
    c = c[0]
    v = c.attrs.get("cell_leakage_power")
    return {"cell_leakage_power": float(v) if v is not None else None,
            "leakage_power": [(g.attrs.get("related_pg_pin"), float(g.attrs["value"])) for g in c.find("leakage_power")]}


# ---------------------------------------------------------------- (d) pin capacitances and power present

def power_check(lib: Group, cells: list[str] | None = None) -> dict:
    """Every characterized cell (params/liberty.yaml cells found in LIB) declares: a capacitance on every
    input pin; cell_leakage_power and one leakage_power group (related_pg_pin VDD) of the same value; per
    output pin and per related pin of its timing arcs one internal_power group with rise_power and
    fall_power tables of the grid's shape on the template psg_energy, whose indices equal psg_slew_load's.
    {ok, problems}."""
    cfg = L.config()
    ns, nl = len(cfg["slews_ps"]), len(cfg["loads_ff"])
    problems = []
    tmpl = {g.args: g.attrs for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}
    if "psg_energy" not in tmpl:
        problems.append("no power_lut_template (psg_energy)")
    elif any(tmpl["psg_energy"].get(k) != tmpl.get("psg_slew_load", {}).get(k) for k in ("index_1", "index_2")):
        problems.append("psg_energy's indices differ from psg_slew_load's")
    cells = cells or [c for c in cfg["cells"] if lib.find("cell", c)]
    for cell in cells:
        found = lib.find("cell", cell)
        if not found:
            problems.append(f"{cell}: not in the library")
            continue
        c = found[0]
        for p in c.find("pin"):
            if p.attrs.get("direction") == "input":
                v = p.attrs.get("capacitance")
                try:
                    ok = v is not None and float(v) > 0
                except ValueError:
                    ok = False
                if not ok:
                    problems.append(f"{cell} {p.args}: no input capacitance ({v})")
        lk = c.attrs.get("cell_leakage_power")
        groups = c.find("leakage_power")
        if lk is None or len(groups) != 1:
            problems.append(f"{cell}: cell_leakage_power {lk}, {len(groups)} leakage_power groups (want one of each)")
        else:
            g = groups[0]
            if g.attrs.get("related_pg_pin") != "VDD" or g.attrs.get("value") != lk:
                problems.append(f"{cell}: leakage_power (related_pg_pin {g.attrs.get('related_pg_pin')}, value "
                                f"{g.attrs.get('value')}) differs from cell_leakage_power {lk} / VDD")
        for p in c.find("pin"):
            rel = [t.attrs.get("related_pin") for t in p.find("timing")]
            pw = p.find("internal_power")
            if sorted(rel) != sorted(g.attrs.get("related_pin") for g in pw):
                problems.append(f"{cell} {p.args}: internal_power related pins "
                                f"{[g.attrs.get('related_pin') for g in pw]} differ from the timing arcs' {rel}")
            for g in pw:
                kinds = sorted(t.kind for t in g.groups)
                if kinds != ["fall_power", "rise_power"] or any(t.args != "psg_energy" for t in g.groups):
                    problems.append(f"{cell} {p.args} <- {g.attrs.get('related_pin')}: tables {kinds} "
                                    f"(want rise_power and fall_power on psg_energy)")
                    continue
                for t in g.groups:
                    try:
                        tab = table(t)
                    except (KeyError, ValueError) as exc:
                        problems.append(f"{cell} {p.args} {t.kind}: unreadable values ({exc})")
                        continue
                    if len(tab) != ns or any(len(r) != nl for r in tab):
                        problems.append(f"{cell} {p.args} {t.kind}: table shape {[len(r) for r in tab]}, want {ns}x{nl}")
    return {"ok": not problems, "problems": problems}


# ---------------------------------------------------------------- (a) OpenSTA

def kit_lib(corner: str) -> Path:
    return KIT_LIB / f"sg13g2_stdcell_{L.config()['corners'][corner]}.lib"


def sta_check(lib_file: Path, corner: str, workdir: Path | None = None) -> dict:
    """Run OpenSTA on the kit lib + LIB_FILE and the small top; return {ok, problems, report}."""
    paths.require_tool("sta")
    wd = Path(workdir or L.WORK / "sta" / corner)
    wd.mkdir(parents=True, exist_ok=True)
    tcl = wd / "check.tcl"
    tcl.write_text(f"""read_liberty {kit_lib(corner)}
read_liberty {Path(lib_file).resolve()}
read_verilog {STA_TOP}
link_design liberty_top
create_clock -name clk -period 4 [get_ports clk]
set_input_transition 0.08 [get_ports {{clk clkb}}]
set_input_delay 0 -clock clk [get_ports {{mode}}]
set_output_delay 0 -clock clk [get_ports {{ctl ctlb}}]
set_load 0.005 [get_ports {{ctl ctlb}}]
report_checks -path_delay max -through [get_pins u_c2c/OUT] -fields {{slew cap input_pins}} -digits 4
report_checks -path_delay min -through [get_pins u_div/Q] -fields {{slew cap input_pins}} -digits 4
""")
    proc = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], cwd=wd, capture_output=True, text=True,
                          timeout=300)
    text = proc.stdout + proc.stderr
    (wd / "sta.log").write_text(text)
    problems = [ln for ln in text.splitlines() if re.match(r"\s*(Warning|Error)\b", ln)]
    if proc.returncode != 0:
        problems.append(f"sta exit {proc.returncode}")
    if "No paths found" in text or "Startpoint:" not in text:
        problems.append("no path reported")
    for inst in ("u_div/Q", "u_c2c/OUT", "u_gate/CTL"):
        if inst not in text:
            problems.append(f"reported path does not pass {inst}")
    return {"ok": not problems, "problems": problems, "report": text}


# ---------------------------------------------------------------- (b) regenerated == committed

_NUM = re.compile(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?|[-+]?\d+(?:[eE][-+]?\d+)?")


def _kind_of(ctx: str, table_kind: str = "time") -> str:
    """The kind of the number written after CTX; TABLE_KIND: that of the table being read (time for
    psg_slew_load tables, energy for psg_energy ones)."""
    if re.search(r"\b(capacitance)\s*:\s*$", ctx):
        return "cap"
    if re.search(r"\b(vol|voh|vomin|vomax|vil|vih|vimin|vimax)\s*:\s*$", ctx):
        return "volt"
    if re.search(r"\b(cell_leakage_power|value)\s*:\s*$", ctx):
        return "leak"
    return table_kind


_TABLE = re.compile(r"\((psg_slew_load|psg_energy)\)")


def compare_text(new: str, old: str, tol: dict) -> list[str]:
    """Differences between two Liberty fragments: text outside numbers must match exactly,
    numbers within tol (rel, or abs per kind: abs_ps time in ns, abs_mv, abs_ff)."""
    na, oa = _NUM.split(new), _NUM.split(old)
    nn, on = _NUM.findall(new), _NUM.findall(old)
    if na != oa or len(nn) != len(on):
        import difflib
        diff = [d for d in difflib.unified_diff(old.splitlines(), new.splitlines(), lineterm="", n=0)][:20]
        return ["text differs:", *diff]
    absol = {"time": tol["abs_ps"] * 1e-3, "volt": tol["abs_mv"] * 1e-3, "cap": tol["abs_ff"] * 1e-3,
             "energy": tol["abs_fj"] * 1e-3, "leak": tol["abs_pw"]}
    out = []
    table_kind = "time"
    for k, (x, y) in enumerate(zip(nn, on)):
        a, b = float(x), float(y)
        m = _TABLE.findall(na[k])       # the last table template named before the number: its table's kind
        if m:
            table_kind = "energy" if m[-1] == "psg_energy" else "time"
        kind = _kind_of(na[k], table_kind)          # the text just before the number names its attribute
        lim = max(tol["rel"] * abs(b), absol[kind])
        ctx = na[k].strip()[-30:]
        if abs(a - b) > lim + 1e-12 * (1 + abs(b)):     # floating-point slack: a number at the limit passes
            out.append(f"number #{k} ({kind}, after ...{ctx!r}): regenerated {x} vs committed {y} (limit {lim:.3g})")
    return out


def cell_fragments(lib: Group, cell: str) -> str:
    parts = [g.text for g in lib.find("cell", cell)]
    parts += [g.text for g in lib.groups if g.kind == "output_voltage" and g.args.startswith(cell + "_")]
    return "\n".join(parts)


def regen_check(corner: str, cell: str, lib_file: Path | None = None, jobs: int = 2) -> dict:
    cfg = L.config()
    lib_file = Path(lib_file or L.lib_path(corner, cfg))
    data = L.characterize(corner, [cell], jobs)
    new = parse(L.render_lib(corner, data, cfg)).find("library")[0]
    old = library(lib_file)
    if not old.find("cell", cell):
        return {"ok": False, "problems": [f"{cell} not in {lib_file}"]}
    probs = compare_text(cell_fragments(new, cell), cell_fragments(old, cell), cfg["regen_tolerance"])
    return {"ok": not probs, "problems": probs, "cell": cell}


_COMMENT = re.compile(r"[ \t]*/\*.*?\*/[ \t]*\n?", re.S)


def same_structure(new: str, old: str) -> list[str]:
    """Text outside numbers (groups, pins, arcs, table shapes) identical: [] or the first differences.
    Comments are left out: a cell's glitch notes come from its own corner's runs (NEW may be rendered
    from another corner's numbers)."""
    new, old = _COMMENT.sub("", new), _COMMENT.sub("", old)
    if _NUM.split(new) == _NUM.split(old) and len(_NUM.findall(new)) == len(_NUM.findall(old)):
        return []
    import difflib
    a, b = _NUM.sub("#", old).splitlines(), _NUM.sub("#", new).splitlines()
    return ["structure differs:", *list(difflib.unified_diff(a, b, "committed", "regenerated", lineterm="", n=0))[:20]]


# ---------------------------------------------------------------- (c) re-simulation of one arc per cell

def arc_rows(cell: str, arc: dict, sim_ns: dict, si: int, li: int, tol: float) -> tuple[list[dict], list[str]]:
    """Rows and problems of one arc's tables at [si][li] against SIM_NS {quantity: ns}."""
    rows, problems = [], []
    for q, tab in arc["tables"].items():
        libv = tab[si][li]
        simv = sim_ns[q]
        err = abs(simv - libv) / abs(libv) if libv else float("inf")
        rows.append({"cell": cell, "arc": f"{arc['related']}->{arc['pin']}", "quantity": q,
                     "lib_ns": libv, "sim_ns": round(simv, 5), "err": round(err, 4)})
        if err > tol + 1e-12:      # an entry exactly at the tolerance passes (floating-point ties included)
            problems.append(f"{cell} {arc['related']}->{arc['pin']} {q}: Liberty {libv} ns, "
                            f"re-simulated {simv:.5f} ns ({100 * err:.3f} % > {100 * tol:g} %)")
    return rows, problems


def resim_compare(fresh: Group, lib: Group, cells: list[str] | None = None) -> dict:
    """(c) from a fresh characterization: per cell, LIB's first arc at the check_point against the
    same arc of FRESH (re-simulated on freshly extracted netlists), within check_tolerance."""
    cfg = L.config()
    si, li = cfg["check_point"]
    cells = cells or [c for c in cfg["cells"] if lib.find("cell", c)]
    rows, problems = [], []
    for cell in cells:
        a = arcs(lib, cell)
        if not a:
            problems.append(f"{cell}: no timing arc")
            continue
        arc = a[0]
        f = [x for x in arcs(fresh, cell) if (x["related"], x["pin"]) == (arc["related"], arc["pin"])]
        if not f:
            problems.append(f"{cell}: arc {arc['related']}->{arc['pin']} not in the fresh characterization")
            continue
        r, p = arc_rows(cell, arc, {q: t[si][li] for q, t in f[0]["tables"].items()}, si, li, cfg["check_tolerance"])
        rows += r
        problems += p
    return {"ok": not problems, "problems": problems, "rows": rows}


def resim_check(corner: str, lib_file: Path | None = None, cells: list[str] | None = None,
                jobs: int = 8, work: Path | None = None) -> dict:
    """Re-simulate each cell's first arc at the check point and compare with LIB_FILE's entries.
    WORK: a private folder for the extractions and runs (default build/liberty/resim/<corner>)."""
    from concurrent.futures import ProcessPoolExecutor
    cfg = L.config()
    lib_file = Path(lib_file or L.lib_path(corner, cfg))
    lib = library(lib_file)
    si, li = cfg["check_point"]
    tol = cfg["check_tolerance"]
    cells = cells or [c for c in cfg["cells"] if lib.find("cell", c)]
    picks, problems = {}, []
    for cell in cells:
        a = arcs(lib, cell)
        if not a:
            problems.append(f"{cell}: no timing arc in {lib_file.name}")
            continue
        picks[cell] = a[0]
    rows = []
    base = Path(work) if work else L.WORK / "resim" / corner
    base.mkdir(parents=True, exist_ok=True)
    cells_root = base / "cells" if work else None     # a private run extracts its own cells too
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {cell: ex.submit(L.simulate, cell, corner, arc["related"], si, li, None,
                                tempfile.mkdtemp(prefix=f"{cell}_", dir=base), cells_root=cells_root)
                for cell, arc in picks.items()}
        for cell, f in futs.items():
            arc = picks[cell]
            sim = f.result()["arcs"][f"{arc['related']}->{arc['pin']}"]
            r, p = arc_rows(cell, arc, {q: v * 1e9 for q, v in sim.items()}, si, li, tol)
            rows += r
            problems += p
    return {"ok": not problems, "problems": problems, "rows": rows}


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default=None)
    ap.add_argument("--lib", default=None, help="check this file instead (needs one corner)")
    ap.add_argument("--regen-cell", default="psg_c2c_diff")
    ap.add_argument("--skip-regen", action="store_true")
    ap.add_argument("--jobs", type=int, default=8)
    a = ap.parse_args(argv)
    cfg = L.config()
    cs = a.corners.split(",") if a.corners else list(cfg["default_corners"])
    bad = 0
    for corner in cs:
        f = Path(a.lib) if a.lib else L.lib_path(corner, cfg)
        r = sta_check(f, corner)
        print(f"[{corner}] sta: {'ok' if r['ok'] else 'FAIL'} {r['problems']}")
        bad += not r["ok"]
        r = power_check(library(f))
        print(f"[{corner}] capacitance and power: {'ok' if r['ok'] else 'FAIL'} {r['problems'][:10]}")
        bad += not r["ok"]
        r = resim_check(corner, f, jobs=a.jobs)
        for row in r["rows"]:
            print(f"[{corner}] resim {row['cell']:16s} {row['arc']:10s} {row['quantity']:16s} lib {row['lib_ns']:.4f} "
                  f"sim {row['sim_ns']:.4f} err {100 * row['err']:.2f} %")
        print(f"[{corner}] resim: {'ok' if r['ok'] else 'FAIL'} {r['problems']}")
        bad += not r["ok"]
        if not a.skip_regen:
            r = regen_check(corner, a.regen_cell, f, a.jobs)
            print(f"[{corner}] regen {a.regen_cell}: {'ok' if r['ok'] else 'FAIL'} {r['problems'][:10]}")
            bad += not r["ok"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
