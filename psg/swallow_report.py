"""The schematic 8/9 with wiring on every net (the issue "The swallow path"): both designs, both wiring conditions, every
corner and clock amplitude, beside the kit-cell 8/9 on the same count criteria.

    python -m psg.swallow_report [--corners tt,ss,ff] [--designs sq,dmp8_9] [--no-kitref] [--jobs N]

Each series (design, wiring, corner, amplitude) climbs params/swallow.yaml bench.grid_ghz from its
lowest point and stops at its first failing point, so its fmax is the highest grid point with every
lower one passing. The kit's standard-cell 8/9 (psg.verify.kitref, params/kitref.yaml) is searched by
its own grid and bisection. Writes build/circuits/wired.json, and reports/swallow.md and
reports/swallow.json (the committed snapshot the targets read; its `made_by` stamp names the commit
and every source it was made from, so a stale snapshot fails make test: psg/provenance.py,
tests/test_reports.py). `make characterize` runs it.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import cpus, paths, provenance
from .circuits import load_leaves, wired
from .circuits.sim import corners as corner_table, max_passing_ghz
from .params import ParamError

OUT = paths.BUILD / "circuits"
REPORT = paths.ROOT / "reports" / "swallow.md"
SNAPSHOT = paths.ROOT / "reports" / "swallow.json"
# the module whose import closure, parameters and benches make the figures (its made_by stamp)
ENTRIES = ("psg.swallow_report",)


def series(dz, bench, leaves, condition: str, corner: str, amp: float, log) -> list[dict]:
    wiring = getattr(bench, condition)
    out = []
    for f in bench.grid_ghz:
        folder = OUT / "wired" / dz.key / condition / f"{corner}_{amp:g}v" / f"{f:g}g"
        r = wired.run(dz, corner, f, amp, wiring, folder, bench=bench, leaves=leaves)
        r["condition"] = condition
        (folder / "result.json").write_text(json.dumps(r, indent=1) + "\n")     # each point kept as it ends
        out.append(r)
        log(wired.line(r))
        if not r["pass"]:
            break
    return out


def fmax(rows: list[dict]) -> float | None:
    """Highest grid point of a series that counts right with every lower point counting right."""
    return max_passing_ghz(rows)


def summarise(results: list[dict], kit: dict | None, bench, made_by: dict) -> dict:
    keys = sorted({(r["design"], r["condition"], r["corner"], r["amp_v"]) for r in results})
    table = []
    for d, cond, c, a in keys:
        rows = [r for r in results if (r["design"], r["condition"], r["corner"], r["amp_v"]) == (d, cond, c, a)]
        fm = fmax(rows)
        top = next((r for r in rows if r["f_ghz"] == fm), None)
        first_fail = next((r for r in sorted(rows, key=lambda r: r["f_ghz"]) if not r["pass"]), None)
        table.append({"design": d, "condition": cond, "corner": c, "amp_v": a, "fmax_ghz": fm,
                      "first_fail_ghz": first_fail["f_ghz"] if first_fail else None,
                      "supply_ma": round(max(top["ivdd_ma_mode_low"], top["ivdd_ma_mode_high"]), 3) if top else None,
                      "power_mw": top["power_mw"] if top else None,
                      "hold_start_ps": max(top["hold_start_ps"]) if top and top["hold_start_ps"] else None,
                      "hold_start_margin_ps": top["hold_start_margin_ps"] if top else None,
                      "release_margin_ps": top["release_margin_ps"] if top else None,
                      "points": len(rows)})
    snap = {"made_by": made_by, "grid_ghz": list(bench.grid_ghz),
            "must_pass_ghz": bench.must_pass_ghz, "series": table}
    # the accept figure: the lowest fmax over the amplitudes, per corner, standard wiring, design sq
    worst = {}
    for row in table:
        if row["design"] == "sq" and row["condition"] == "standard":
            f = row["fmax_ghz"] or 0.0
            worst[row["corner"]] = min(worst.get(row["corner"], f), f)
    snap["sq_standard_fmax_ghz"] = worst
    if kit:
        snap["kitref"] = kit["corners"]
        snap["kitref_area_um2"] = kit.get("area_um2")
        snap["ratio_sq_to_kit"] = {c: round(worst[c] / kit["corners"][c]["fmax_ghz"], 3)
                                   for c in worst if c in kit["corners"] and kit["corners"][c].get("fmax_ghz")}
    return snap


def kit_summary(rep: dict) -> dict:
    """The kit-cell 8/9's figures the report keeps, from psg.verify.kitref.run()."""
    return {"corners": {c: {"fmax_ghz": e["fmax_ghz"], "first_fail_ghz": e.get("first_fail_ghz"),
                            "supply_ma": e.get("ivdd_ma"), "power_mw": e.get("power_mw"),
                            "ghz_per_mw": e.get("ghz_per_mw")} for c, e in rep["corners"].items()},
            "area_um2": rep.get("area_um2")}


def report_md(snap: dict, results: list[dict], bench) -> str:
    L = ["# Schematic 8/9 with wiring on every net, beside the kit-cell 8/9 (the issue \"The swallow path\")", "",
         "Written by `python -m psg.swallow_report` (`make characterize`); every figure is read from a simulation. "
         f"Made at commit {snap['made_by']['commit']} by `{snap['made_by']['command']}` from "
         f"{len(snap['made_by']['sources'])} source files (their digests: `made_by` in reports/swallow.json).", "",
         f"Wiring conditions: **standard** {bench.standard.label()} (every net that drives a gate; supplies, VBN and "
         f"MODE excepted), **legacy** {bench.legacy.label()} (the earlier schematic condition: only the 5 fF load on "
         "FOUT/FOUTB). Clock: differential sine around clock_in.vcm, the amplitude per side as listed. Pass = exactly 8 "
         "then 9 Clk periods per Fout period over 10 periods each after 3 settling periods, d (hold path enabled) in "
         "[T, 1.5T) and |L-LB| >= 0.1 V through every hold. fmax = highest point of the grid "
         f"{list(bench.grid_ghz)} GHz with every lower point passing.", "",
         "Designs: **sq** the tracking swallow path (params/swallow.yaml: squared clock, select straight out of one "
         "flip-flop on the same clock as the selective latch, CMOS select drivers); **dmp8_9** today's laid-out 8/9 "
         "(params/leaves.yaml, params/dmp8_9.yaml).", "",
         "## Maximum input frequency", "",
         "Hold start: from L's last crossing to the start of each counted hold; release margin: T/2 minus (hold start "
         "+ d - T), how far before L's next crossing the hold ends. Both are the tracking design's criteria; "
         "today's design (dmp8_9) holds through NAND-pair selects with d up to 1.5 T, and its margins are listed "
         "for comparison only. Supply: the larger of the two modes' mean VDD current at fmax; power = that × VDD.", "",
         "| design | wiring | corner | V/side | fmax (GHz) | first fail | supply at fmax (mA) | power (mW) | hold start after L's crossing (ps) | its margin to T/2 (ps) | release margin (ps) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in snap["series"]:
        f = "none" if r["fmax_ghz"] is None else f"{r['fmax_ghz']:g}"
        ff = "-" if r["first_fail_ghz"] is None else f"{r['first_fail_ghz']:g}"
        g = lambda k: "-" if r[k] is None else f"{r[k]:g}"
        L.append(f"| {r['design']} | {r['condition']} | {r['corner']} | {r['amp_v']:g} | **{f}** | {ff} | {g('supply_ma')} | "
                 f"{g('power_mw')} | {g('hold_start_ps')} | {g('hold_start_margin_ps')} | {g('release_margin_ps')} |")
    L += ["", f"Must pass (the issue \"The swallow path\", sq, standard wiring, both amplitudes): "
          + ", ".join(f"{c} {f:g} GHz" for c, f in bench.must_pass_ghz.items()) + "; measured (lowest over the "
          "amplitudes): " + ", ".join(f"{c} {f:g} GHz" for c, f in snap["sq_standard_fmax_ghz"].items()), ""]
    if "kitref" in snap:
        L += ["## Beside the kit-cell 8/9 (psg.verify.kitref, params/kitref.yaml)", "",
              "The kit's standard cells (sg13g2_dfrbp ×4, NAND2, NOR2) as a synchronous ÷4/5 and a ÷2, each cell "
              "Magic-extracted (C only), +10 fF per net between cells, clocked by an ideal rail-to-rail sine (it needs "
              "an input converter from a VCO's small sine, not included); its fmax is bisected to 2 %. Ours: schematic "
              "with +20 fF on every net, from a 0.3-0.4 V sine, receiver included, grid fmax.", "",
              "| corner | sq fmax (GHz) | kit-cell fmax (GHz) | ratio | sq power (mW) | kit-cell power (mW) |",
              "|---|---|---|---|---|---|"]
        for c, k in snap["kitref"].items():
            ours = snap["sq_standard_fmax_ghz"].get(c)
            pw = [r["power_mw"] for r in snap["series"] if r["design"] == "sq" and r["condition"] == "standard"
                  and r["corner"] == c and r["power_mw"] is not None]
            L.append(f"| {c} | {ours if ours is not None else '-'} | {k['fmax_ghz']:g} | {snap['ratio_sq_to_kit'].get(c, '-')} | "
                     f"{max(pw) if pw else '-'} | {k['power_mw']:.3g} |")
        L += ["", f"Kit-cell area {snap.get('kitref_area_um2')} µm² (sum of the cells' LEF SIZE)."]
    L += ["", "## Every point of the tracking swallow path (standard wiring)", "",
          "| corner | V/side | f (GHz) | mode low | mode high | d / T | hold start (ps) | T/2 (ps) | release margin (ps) | supply (mA) | pass |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted((r for r in results if r["design"] == "sq" and r["condition"] == "standard"),
                    key=lambda r: (r["corner"], -r["amp_v"], r["f_ghz"])):
        w = r["select_widths_ps"]
        dT = f"{min(w) / r['period_ps']:.3f}–{max(w) / r['period_ps']:.3f}" if w else "no hold"
        hs = r["hold_start_ps"]
        L.append(f"| {r['corner']} | {r['amp_v']:g} | {r['f_ghz']:g} | {sorted(set(r['counts_mode_low']))} ×{len(r['counts_mode_low'])} | "
                 f"{sorted(set(r['counts_mode_high']))} ×{len(r['counts_mode_high'])} | {dT} | "
                 f"{(f'{min(hs):.0f}–{max(hs):.0f}') if hs else '-'} | {r['period_ps'] / 2:.0f} | "
                 f"{r['release_margin_ps'] if r['release_margin_ps'] is not None else '-'} | "
                 f"{'-' if r['ivdd_ma_mode_high'] is None else format(r['ivdd_ma_mode_high'], '.2f')} | "
                 f"{'yes' if r['pass'] else 'NO'} |")
    return "\n".join(L) + "\n"


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.swallow_report", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--designs", default=",".join(wired.DESIGNS))
    ap.add_argument("--conditions", default="standard,legacy")
    ap.add_argument("--no-kitref", action="store_true", help="skip the kit-cell 8/9")
    ap.add_argument("--jobs", type=int, default=cpus.available())
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report and snapshot from build/circuits/wired.json and build/kitref/report.json "
                         "(with the made_by stamp recorded when they were simulated)")
    a = ap.parse_args(argv)
    if a.report_only:
        meta = json.loads((OUT / "wired_meta.json").read_text())
        results = json.loads((OUT / "wired.json").read_text())
        kit = json.loads((OUT / "kitref.json").read_text()) if (OUT / "kitref.json").exists() else None
        bench = wired.load_bench()
        snap = summarise(results, kit, bench, meta["made_by"])
        SNAPSHOT.write_text(json.dumps(snap, indent=1) + "\n")
        REPORT.write_text(report_md(snap, results, bench))
        print(f"wrote {REPORT} and {SNAPSHOT} from {OUT / 'wired.json'} (made at {meta['made_by']['commit']})")
        return 0
    try:                                   # everything is read and checked before anything is written
        leaves = load_leaves()
        bench = wired.load_bench()
        cs = a.corners.split(",")
        bad = [c for c in cs if c not in corner_table()]
        if bad:
            raise ParamError(f"{paths.PARAMS / 'corners.yaml'}: no corner(s) {bad}")
        designs = [wired.design(k, leaves) for k in a.designs.split(",")]
        conds = a.conditions.split(",")
        if any(c not in ("standard", "legacy") for c in conds):
            raise ParamError(f"--conditions: one of standard, legacy, got {a.conditions!r}")
        if not a.no_kitref:
            from .verify import kitref
            spec = kitref.load()
    except ParamError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    t0 = time.time()
    made_by = provenance.stamp(ENTRIES, provenance.command("psg.swallow_report", argv))   # the sources as these runs read
    jobs = [(dz, cond, c, amp) for dz in designs for cond in conds for c in cs for amp in bench.amplitudes_v]
    done = []

    def log(msg):
        print(f"[{time.time() - t0:6.0f}s] {msg}", flush=True)

    def one(j):
        rows = series(*j[:1], bench, leaves, *j[1:], log=log)
        done.append(j)
        log(f"series {len(done)}/{len(jobs)} done: {j[0].key} {j[1]} {j[2]} {j[3]:g} V -> fmax {fmax(rows)}")
        return rows

    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        results = [r for rows in ex.map(one, jobs) for r in rows]
    kit = None
    OUT.mkdir(parents=True, exist_ok=True)
    if not a.no_kitref:
        kit = kit_summary(kitref.run(spec, [c for c in cs if c in spec.corners], a.jobs, log=log))
        (OUT / "kitref.json").write_text(json.dumps(kit, indent=1) + "\n")
    (OUT / "wired.json").write_text(json.dumps(results, indent=1) + "\n")
    (OUT / "wired_meta.json").write_text(json.dumps({"made_by": made_by}) + "\n")
    snap = summarise(results, kit, bench, made_by)
    SNAPSHOT.write_text(json.dumps(snap, indent=1) + "\n")
    REPORT.write_text(report_md(snap, results, bench))
    print(f"wrote {OUT / 'wired.json'}, {REPORT} and {SNAPSHOT} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
