"""No kit cell copied: XOR every cell of ours against every cell of the kit's sg13g2_stdcell GDS.

For each pair (our cell, kit cell) and each orientation of the kit cell (R0, MX, MY, R180), both
cells are flattened and aligned so that the lower-left corner of their prBoundary sits at (0, 0)
(prBoundary.boundary, else prBoundary.drawing, else the cell origin when a cell has neither).
A mirrored or rotated kit cell is re-aligned on its transformed prBoundary.

On Activ, GatPoly and Metal1 (drawing layers, numbers read from the kit's sg13g2.lyp through
psg.tech) the score is  sum(XOR area) / sum(union area)  over the three layers: 0 means the
geometry is identical, 1 means nothing overlaps. A cell is EQUAL to a kit cell when the XOR is
empty on all three layers (and at least one of them has shapes), SUSPICIOUS when the score is
below SUSPICIOUS (a near copy: a few shapes moved or added).

    python -m psg.verify.kitxor            # our slices -> build/kitxor/kitxor.json, reports/kitxor.md
    python -m psg.verify.kitxor --gds X.gds [--gds Y.gds]   # also every cell of these files

Exit status 1 when any cell is equal to or suspiciously close to a kit cell.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .. import paths, tech

KIT_GDS = paths.KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
LAYERS = ("Activ", "GatPoly", "Metal1")
BOUNDARY = ("prBoundary.boundary", "prBoundary.drawing")
SUSPICIOUS = 0.05   # combined score under this is flagged as a near copy
# orientation of the kit cell: name -> transformation about the origin (before re-alignment)
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
OUT = paths.BUILD / "kitxor"
REPORT = paths.ROOT / "reports" / "kitxor.md"


def cell_regions(ly: db.Layout, cell: db.Cell, trans: db.Trans = db.Trans.R0) -> tuple[dict, str]:
    """{layer: merged Region} of the flattened CELL, transformed by TRANS and then shifted so the
    (transformed) prBoundary lower-left is at (0, 0); the anchor used is returned too."""
    if ly.dbu != 0.001:
        raise ValueError(f"database unit {ly.dbu} (expected 0.001 µm)")
    # anchor after transformation: transform the boundary box, take its lower-left
    anchor_name = "origin"
    box = db.Box()
    for name in BOUNDARY:
        l, d = tech.layer(name)
        li = ly.find_layer(l, d)
        if li is not None and not cell.bbox_per_layer(li).empty():
            box, anchor_name = cell.bbox_per_layer(li), name
            break
    t = db.Trans(trans)
    shift = db.Trans(-(t * box).p1) if not box.empty() else db.Trans()
    full = shift * t
    out = {}
    for name in LAYERS:
        l, d = tech.layer(name)
        li = ly.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        out[name] = r.transformed(full)
    return out, anchor_name


@lru_cache(maxsize=1)
def kit_cells() -> dict:
    """{kit cell: {orientation: ({layer: Region}, {layer: area})}}, read once per process."""
    paths.require_file(KIT_GDS, "kit standard-cell GDS sg13g2_stdcell.gds")
    ly = db.Layout()
    ly.read(str(KIT_GDS))
    out = {}
    for cell in ly.each_cell():
        if cell.is_empty():
            continue
        out[cell.name] = {}
        for o, t in ORIENTATIONS.items():
            regs, _ = cell_regions(ly, cell, t)
            out[cell.name][o] = (regs, {k: r.area() for k, r in regs.items()})
    return out


def score(ours: tuple[dict, dict], kit: tuple[dict, dict]) -> tuple[float, dict]:
    """Combined XOR/union score and per-layer XOR areas (dbu²)."""
    (ra, aa), (rb, ab) = ours, kit
    xor_sum = union_sum = 0
    per = {}
    for name in LAYERS:
        if aa[name] == 0 and ab[name] == 0:
            per[name] = 0
            continue
        inter = (ra[name] & rb[name]).area() if aa[name] and ab[name] else 0
        union = aa[name] + ab[name] - inter
        xor = union - inter
        per[name] = xor
        xor_sum += xor
        union_sum += union
    return (xor_sum / union_sum if union_sum else 0.0), per


def check_cell(ly: db.Layout, cell: db.Cell) -> dict:
    """Nearest kit cell and orientation for one of our cells."""
    regs, anchor = cell_regions(ly, cell)
    ours = (regs, {k: r.area() for k, r in regs.items()})
    empty = all(a == 0 for a in ours[1].values())
    best = None
    # a cell with nothing on the three layers is compared with nothing (it copies no device)
    for kname, orients in ({} if empty else kit_cells()).items():
        for o, kit in orients.items():
            s, per = score(ours, kit)
            if best is None or s < best[0]:
                best = (s, kname, o, per)
    s, kname, o, per = best if best else (1.0, None, None, {})
    equal = best is not None and not empty and all(v == 0 for v in per.values())
    return {"cell": cell.name, "anchor": anchor, "nearest": kname, "orientation": o,
            "score": round(s, 6), "xor_um2": {k: round(v * ly.dbu ** 2, 6) for k, v in per.items()},
            "equal": equal, "suspicious": (not empty) and s < SUSPICIOUS,
            "empty_on_layers": empty}


def check_layout(ly: db.Layout, names: list[str] | None = None) -> list[dict]:
    cells = [ly.cell(n) for n in names] if names else [c for c in ly.each_cell() if not c.is_empty()]
    return [check_cell(ly, c) for c in cells]


def our_layout() -> db.Layout:
    """Every slice that psg.build generates, drawn from parameters into one layout."""
    from .. import layout
    from ..cells import registry
    from ..draw import new_layout
    from ..template import load as load_template
    t = load_template()
    ly = new_layout()
    for s in registry().values():
        layout.slice_cell(ly, s, t)
    return ly


def write_report(results: list[dict], seconds: float, out_dir: Path = OUT, md: Path = REPORT) -> None:
    out_dir.mkdir(parents=True, exist_ok=True)
    data = {"kit_gds": str(KIT_GDS), "kit_cells": len(kit_cells()), "layers": list(LAYERS),
            "orientations": list(ORIENTATIONS), "suspicious_below": SUSPICIOUS,
            "alignment": "prBoundary lower-left (boundary, else drawing, else origin)",
            "seconds": round(seconds, 1), "cells": results}
    (out_dir / "kitxor.json").write_text(json.dumps(data, indent=1))
    lines = [
        "# No kit cell copied: XOR against sg13g2_stdcell (generated by `make kitxor`)",
        "",
        f"Every slice of ours against each of the {len(kit_cells())} cells of the kit's sg13g2_stdcell GDS, "
        "kit cell in R0, MX, MY and R180, both aligned on their prBoundary lower-left corner. "
        f"Score = XOR area / union area summed over {', '.join(LAYERS)} (0 = identical). "
        f"Equal: empty XOR on all three layers; suspicious: score < {SUSPICIOUS}. "
        "Whole cells are compared: a kit cell placed inside a larger cell of ours is not looked for here.",
        "",
        "| our cell | nearest kit cell | orientation | score | XOR Activ / GatPoly / Metal1 (µm²) | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for r in results:
        x = r["xor_um2"]
        verdict = "EQUAL" if r["equal"] else "suspicious" if r["suspicious"] else "different"
        lines.append(f"| {r['cell']} | {r['nearest']} | {r['orientation']} | {r['score']:.4f} | "
                     f"{x.get('Activ', 0):.2f} / {x.get('GatPoly', 0):.2f} / {x.get('Metal1', 0):.2f} | {verdict} |")
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text("\n".join(lines) + "\n")


@paths.runs_on_kit
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", action="append", default=[], help="also check every cell of this GDS")
    ap.add_argument("--no-report", action="store_true", help="do not rewrite reports/kitxor.md")
    a = ap.parse_args(argv)
    t0 = time.time()
    results = check_layout(our_layout())
    for g in a.gds:
        ly = db.Layout()
        ly.read(g)
        results += check_layout(ly)
    dt = time.time() - t0
    if a.no_report:
        write_report(results, dt, md=OUT / "kitxor.md")
    else:
        write_report(results, dt)
    for r in results:
        flag = "EQUAL" if r["equal"] else "suspicious" if r["suspicious"] else "ok"
        print(f"{r['cell']:20s} {str(r['nearest']):22s} {str(r['orientation']):5s} {r['score']:.4f} {flag}")
    print(f"{len(results)} cells against {len(kit_cells())} kit cells in {dt:.1f} s")
    return 1 if any(r["equal"] or r["suspicious"] for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
