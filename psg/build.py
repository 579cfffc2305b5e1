"""Build slices into build/cells/<cell>/ and run the verification loop on each.

parameters -> schematic (CDL, SPICE) and layout (GDS) -> kit DRC, kit LVS, Magic RC extraction,
ngspice on the extracted netlist -> report.json per cell and a summary table.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import cpus, layout, paths
from .cells import registry
from .cells.base import Slice
from .context import TAP, extract, prepare
from .params import ParamError, load_yaml
from .slicegen import flat_circuit
from .template import Template, load as load_template


def corners() -> dict:
    return load_yaml(paths.PARAMS / "corners.yaml")


def _function_cells() -> set[str]:
    """Slices with a functional bench on their extracted netlist (psg/verify/function.py)."""
    from .verify import function
    return set(function.DIV2) | set(function.DEMO_DIV2) | set(function.LATCHES) | set(function.C2C) | set(function.FFS) | \
        {"psg_sel_latch", "psg_ctrl_gate"}


def qa_spec(s: Slice, t: Template) -> tuple[dict, list[dict]]:
    """The QA decks' description of slice S (from its parameters) and the pairs it names."""
    from .verify import qa
    pairs = []
    seen = set()
    for p in (s.pairs() if s.pairs else []):
        key = (tuple(p["nets"]), p["by"])
        if key not in seen:
            seen.add(key)
            pairs.append({k: v for k, v in p.items() if k in ("name", "nets", "by", "route", "why")})
    # a slice of a template without a bias track (the CML template) whose schematic has the bias net VBN
    # (tails): the net is a routed pin, checked by its label (qa.spec_for routed_bias)
    routed = ("VBN",) if s.template is not None and not s.template.bias_nets and "VBN" in s.circuit().ports else ()
    return qa.spec_for(s, t, pairs=pairs, circuit=flat_circuit(s), routed_bias=routed), pairs


def run_qa(s: Slice, t: Template, out: Path) -> dict:
    """Both project QA decks on the slice's own GDS: bias track always, pair symmetry where the
    slice names pairs."""
    from .verify import qa
    spec, pairs = qa_spec(s, t)
    gds = out / f"{s.name}.gds"
    res = {"qa_bias_track": qa.run("bias_track", gds, s.name, spec, out / "qa_bias_track")}
    if pairs:
        res["qa_pair_symmetry"] = qa.run("pair_symmetry", gds, s.name, spec, out / "qa_pair_symmetry")
        res["qa_pair_symmetry"]["pairs"] = [p["name"] for p in pairs]
    return res


def check_cell(name: str, checks: tuple[str, ...], root: Path) -> dict:
    from .verify import drc, lvs
    t0 = time.time()
    row = prepare(name, root)
    s, t, out, top, gds, cdl = row.slice, row.template, row.out, row.top, row.gds, row.cdl
    rep: dict = {"cell": name, "width_um": s.width, "height_um": t.height,
                 "area_um2": round(s.width * t.height, 3), "tapless": s.tapless, "checked_as": row.checked_as}
    if "drc" in checks:
        rep["drc"] = drc.run(gds, top, out / "drc")
        rep["drc"]["pass"] = rep["drc"]["errors"] == 0
    if "lvs" in checks:
        # through a positional instance with the declared port order (psg/verify/lvs.py: signoff)
        rep["lvs"] = lvs.signoff(gds, cdl, top, row.ref.circuit().ports, out / "lvs")
        rep["lvs"]["pass"] = bool(rep["lvs"]["match"])
    if "qa" in checks:
        rep.update(run_qa(s, t, out))
    if "pex" in checks:
        rep["pex"] = extract(row)
        ref = row.ref
        if ref.dc_test is not None and "sim" in checks:
            cs = corners()
            rep["dc_test"] = {}
            if ref is not s:
                rep["dc_test_on"] = f"{ref.name} extracted in the context row above"
            for c in ref.test_corners:
                if c not in cs:
                    raise ParamError(f"{paths.PARAMS / 'corners.yaml'}: no corner '{c}' (asked by {ref.name})")
                rep["dc_test"][c] = ref.dc_test(rep["pex"]["netlist"], rep["pex"]["subckt"], cs[c], c,
                                                out / "sim")
    if "sim" in checks and "pex" in checks and name in _function_cells():
        from .verify import function
        cs = corners()
        rep["function"] = {}
        for c in ("tt", "ss"):
            if c not in cs:
                raise ParamError(f"{paths.PARAMS / 'corners.yaml'}: no corner '{c}'")
            rep["function"][c] = function.check(name, c, out / "function" / c, Path(rep["pex"]["netlist"]),
                                                rep["pex"]["subckt"])
        rep["function"]["pass"] = all(rep["function"][c]["pass"] for c in ("tt", "ss"))
    if "png" in checks:
        from .views.png import render
        rep["png"] = str(render(out / f"{name}.gds", out / f"{name}.png", topcell=name))
    rep["pass"], rep["problems"] = cell_verdict(rep, checks)
    rep["seconds"] = round(time.time() - t0, 1)
    (out / "report.json").write_text(json.dumps(rep, indent=2) + "\n")
    return rep


# the report sections each asked check must write (a check asked for and not reported is no verdict)
CHECK_SECTIONS = {"drc": ("drc",), "lvs": ("lvs",), "qa": ("qa_bias_track",), "pex": ("pex",)}
VERDICT_SECTIONS = ("drc", "lvs", "pex", "qa_bias_track", "qa_pair_symmetry", "function")


def cell_verdict(rep: dict, checks: tuple[str, ...]) -> tuple[bool, list[str]]:
    """A cell's verdict: every section its checks must write and every judged section present passes, by
    its own `pass` (psg.verdicts: a section without one fails), and every DC test corner passes."""
    from . import verdicts
    keys = [k for c in checks for k in CHECK_SECTIONS.get(c, ())]
    keys += [k for k in VERDICT_SECTIONS if k in rep and k not in keys]
    ok, problems = verdicts.judge(rep, keys)
    if "dc_test" in rep:
        dc_ok, dc_problems = verdicts.judge(rep["dc_test"], list(rep["dc_test"]))
        ok = ok and dc_ok
        problems += [f"dc_test {p}" for p in dc_problems]
    return ok, problems


def with_taps(seq: list[tuple[Slice, bool]], t: Template, tap: Slice) -> list[tuple[Slice, bool]]:
    """The tap policy as code: a tap slice at both ends and wherever the tapless run would
    grow past the template's max_tapless_run."""
    out, run = [(tap, False)], 0.0
    for s, flip in seq:
        if s.tapless and run + s.width > t.max_tapless_run + 1e-9:
            out.append((tap, False))
            run = 0.0
        out.append((s, flip))
        run = run + s.width if s.tapless else 0.0
    out.append((tap, True))
    return out


def every_ordered_pair(n: int) -> list[int]:
    """A walk 0..n-1 in which every ordered pair (i, j), i == j included, is adjacent once: an
    Eulerian circuit of the complete digraph with loops (Hierholzer), n*n + 1 visits."""
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def arrays(t: Template, reg: dict) -> dict[str, list[list[tuple[Slice, bool]]]]:
    """Abutment arrays, taps placed by the tap policy: every slice beside every slice (each ordered
    pair once), every slice beside its own mirror image on both sides, and two rows flipped
    against each other."""
    tap = reg[TAP]
    names = list(reg)
    walk = every_ordered_pair(len(names))
    pairs = [(reg[names[i]], False) for i in walk]
    mirrored = []
    for s in reg.values():
        mirrored += [(s, False), (s, True), (s, False)]
    row = [(s, False) for s in reg.values()]
    return {"psg_abut_pairs": [with_taps(pairs, t, tap)],
            "psg_abut_mirrored": [with_taps(mirrored, t, tap)],
            "psg_abut_rows_flipped": [with_taps(row, t, tap), with_taps(row[::-1], t, tap)]}


def check_arrays(root: Path) -> dict:
    from .verify import drc
    t = load_template()
    reg = registry(demo=True)
    out = {}
    for name, rows in arrays(t, reg).items():
        gds = root / "arrays" / f"{name}.gds"
        layout.write_array(name, rows, t, gds)
        r = drc.run(gds, name, root / "arrays" / f"drc_{name}")
        r["pass"] = r["errors"] == 0
        r["rows"] = len(rows)
        r["slices"] = sum(len(x) for x in rows)
        out[name] = r
    (root / "arrays" / "report.json").write_text(json.dumps(out, indent=2) + "\n")
    return out


def table(reports: list[dict]) -> str:
    lines = ["| cell | size (µm) | DRC errors | LVS | QA bias / pairs | extracted function tt+ss | extracted DC test (mirror) | pass |",
             "|---|---|---|---|---|---|---|---|"]
    for r in reports:
        dc = "; ".join(f"{c}: {v['iout_min_uA']}..{v['iout_max_uA']} µA (err {v['max_error']:.1%})"
                       for c, v in r.get("dc_test", {}).items()) or "-"
        lines.append(f"| {r['cell']} | {r['width_um']} × {r['height_um']} | {r.get('drc', {}).get('errors', '-')} | "
                     f"{'-' if 'lvs' not in r else 'match' if r['lvs'].get('match') else 'MISMATCH'} | "
                     f"{_ok(r, 'qa_bias_track')} / {_ok(r, 'qa_pair_symmetry')} | "
                     f"{'-' if 'function' not in r else ('pass' if r['function']['pass'] else 'FAIL')} | {dc} | "
                     f"{'yes' if r['pass'] else 'NO'} |")
    return "\n".join(lines)


def _ok(r: dict, key: str) -> str:
    return "-" if key not in r else ("clean" if r[key]["pass"] else "FAIL")


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.build", description=__doc__)
    ap.add_argument("what", choices=["cells", "arrays", "prescaler"], help="what to build")
    ap.add_argument("--cells", default="", help="comma-separated cell names (default: all)")
    ap.add_argument("--checks", default="drc,lvs,qa,pex,sim,png")
    ap.add_argument("--jobs", type=int, default=0, help="parallel cells (default: CPU count)")
    args = ap.parse_args(argv)
    problems = paths.check_environment()
    if problems:
        for p in problems:
            print(f"error: {p}", file=sys.stderr)
        return 2
    try:
        reg = registry(demo=True, tracking=True, cml=True)
        load_template()
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    root = paths.BUILD / "cells"
    root.mkdir(parents=True, exist_ok=True)
    if args.what == "prescaler":
        print("note: the divide-by-8/9 assembly (params/dmp8_9.yaml) is not generated yet (the issue \"Use case 1: generate a divide-by-8/9 prescaler from one parameter file\"); "
              "building and verifying the slices that exist so far.")
    if args.what == "arrays":
        res = check_arrays(root)
        for n, r in res.items():
            print(f"{n}: {r['slices']} slices in {r['rows']} row(s), DRC errors {r['errors']} {r['by_rule']}")
        return 0 if all(r["pass"] for r in res.values()) else 1
    names = [n for n in args.cells.split(",") if n] or list(reg)
    unknown = [n for n in names if n not in reg]
    if unknown:
        print(f"error: unknown cell(s) {unknown}; known: {list(reg)}", file=sys.stderr)
        return 2
    checks = tuple(c for c in args.checks.split(",") if c)
    jobs = args.jobs or cpus.available()
    reports = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(names))) as ex:
        futs = {ex.submit(check_cell, n, checks, root): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            r = f.result()
            reports.append(r)
            print(f"[{i}/{len(names)}] {r['cell']}: {'pass' if r['pass'] else 'FAIL'} ({r['seconds']} s)", flush=True)
    reports.sort(key=lambda r: names.index(r["cell"]))
    summary = table(reports)
    (root / "summary.md").write_text(summary + "\n")
    print(summary)
    ok = all(r["pass"] for r in reports)
    if args.what == "prescaler":
        res = check_arrays(root)
        for n, r in res.items():
            print(f"{n}: {r['slices']} slices, DRC errors {r['errors']}")
        ok = ok and all(r["pass"] for r in res.values())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
