"""LEF macros read from the built GDS (never from the generator's intentions).

    python -m psg.views.lef [--cells a,b]   # build/cells/<cell>/<cell>.lef, refreshed into lib/lef/

Per slice: CLASS CORE, SITE (template site), SIZE from the prBoundary, ORIGIN 0 0, SYMMETRY X Y.
A pin is a label on <Metal>.text whose point lies in a shape on <Metal>.pin; its PORT holds the
pin shapes that carry that label. VDD / VSS are USE POWER / GROUND with SHAPE ABUTMENT, the
template's bias nets (VBN) USE ANALOG, all others USE SIGNAL with DIRECTION from the schematic
ports (psg/views/verilog.py directions(); INOUT where unknown). OBS: all other drawn metal of the
kit's routing layers, merged, minus the pin shapes.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from functools import lru_cache
from pathlib import Path

import jinja2
import klayout.db as db

from .. import paths, tech
from ..netlist import fmt
from ..template import load as load_template

TEMPLATES = Path(__file__).resolve().parent / "templates"
LIB = paths.ROOT / "lib" / "lef"
TECH_LEF = paths.STDCELL_LEF.parent / "sg13g2_tech.lef"
POWER = {"VDD": "POWER", "VSS": "GROUND"}


@lru_cache(maxsize=None)
def tech_layers() -> tuple[tuple[str, str], ...]:
    """(name, ROUTING|CUT) bottom-up, from the kit's tech LEF, restricted to layers the kit's
    layer table knows (so GDS numbers come from sg13g2.lyp)."""
    paths.require_file(TECH_LEF, "kit tech LEF sg13g2_tech.lef")
    out = []
    for name, typ in re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+(\w+)", TECH_LEF.read_text(), re.M):
        if typ in ("ROUTING", "CUT") and f"{name}.drawing" in tech.layers():
            out.append((name, typ))
    return tuple(out)


def site() -> str:
    """The template's site name (params/template.yaml 'site', the kit's CoreSite)."""
    from ..params import get, load_yaml
    src = paths.PARAMS / "template.yaml"
    return get(load_yaml(src), "site", str, src=src)


def routing_layers() -> list[str]:
    return [n for n, t in tech_layers() if t == "ROUTING"]


def _known(layer: str) -> bool:
    return (layer if "." in layer else f"{layer}.drawing") in tech.layers()


def _region(ly: db.Layout, top: db.Cell, layer: str) -> db.Region:
    if not _known(layer):
        return db.Region()
    li = ly.find_layer(*tech.layer(layer))
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _texts(ly: db.Layout, top: db.Cell, layer: str) -> list[tuple[str, db.Point]]:
    if not _known(layer):
        return []
    li = ly.find_layer(*tech.layer(layer))
    if li is None:
        return []
    out = []
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def load_gds(gds: Path, cell: str | None = None) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    return ly, top


def boundary(ly: db.Layout, top: db.Cell) -> db.Box:
    r = _region(ly, top, "prBoundary.boundary")
    if r.is_empty():
        raise ValueError(f"{top.name}: no prBoundary.boundary shape")
    return r.bbox()


def gds_pins(ly: db.Layout, top: db.Cell) -> dict[str, dict[str, db.Region]]:
    """net -> {routing layer: pin shapes carrying that net's label}."""
    out: dict[str, dict[str, db.Region]] = {}
    for m in routing_layers():
        pins = _region(ly, top, f"{m}.pin")
        if pins.is_empty():
            continue
        for net, pt in _texts(ly, top, f"{m}.text"):
            hit = db.Region([p for p in pins.each() if p.inside(pt) or _on_edge(p, pt)])
            if hit.is_empty():
                continue   # an internal-net label (LVS cross-reference), not a pin
            layers = out.setdefault(net, {})
            layers[m] = (layers.get(m, db.Region()) + hit).merged()
    return out


def _on_edge(p: db.Polygon, pt: db.Point) -> bool:
    return any(e.contains(pt) for e in p.each_edge())


def rects(r: db.Region, dbu: float) -> list[tuple[str, str, str, str]]:
    """Merged region as sorted rectangles (Manhattan shapes decomposed), in µm text."""
    boxes = []
    for poly in r.merged().each():
        parts = [poly] if poly.is_box() else poly.decompose_trapezoids()
        for q in parts:
            if not q.is_box():
                raise ValueError(f"non-Manhattan shape {q} cannot be written as a LEF RECT")
            b = q.bbox()
            boxes.append((b.left, b.bottom, b.right, b.top))
    return [tuple(fmt(v * dbu) for v in b) for b in sorted(boxes)]


def macro(gds: Path, cell: str | None = None, directions: dict[str, str] | None = None) -> dict:
    """Everything the LEF template needs, read from the GDS."""
    t = load_template()
    ly, top = load_gds(gds, cell)
    dbu = ly.dbu
    bb = boundary(ly, top)
    if bb.left != 0 or bb.bottom != 0:
        raise ValueError(f"{top.name}: prBoundary does not start at the origin ({bb})")
    directions = directions or {}
    pins = []
    gp = gds_pins(ly, top)
    order = sorted(gp, key=lambda n: (n in POWER or n in t.bias_nets, n))
    for net in order:
        if net in POWER:
            d, use, shape = "INOUT", POWER[net], "ABUTMENT"
        elif net in t.bias_nets:
            d, use, shape = "INOUT", "ANALOG", None
        else:
            d, use, shape = directions.get(net, "inout").upper(), "SIGNAL", None
        layers = [(m, rects(r, dbu)) for m, r in gp[net].items()]
        pins.append({"name": net, "direction": d, "use": use, "shape": shape, "layers": layers})
    obs = []
    for m in routing_layers():
        draw = _region(ly, top, m)
        pin = _region(ly, top, f"{m}.pin")
        rest = draw - pin
        if not rest.is_empty():
            obs.append((m, rects(rest, dbu)))
    return {"name": top.name, "source": Path(gds).name, "site": site(),
            "width": fmt(bb.width() * dbu), "height": fmt(bb.height() * dbu),
            "mid": fmt(bb.height() * dbu / 2), "pins": pins, "obs": obs}


def render(m: dict) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return env.get_template("lef.j2").render(m=m)


def write(gds: Path, out: Path, cell: str | None = None, directions: dict[str, str] | None = None) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(macro(gds, cell, directions)))
    return out


def cell_dir(name: str, root: Path | None = None) -> Path:
    return (root or paths.BUILD / "cells") / name


def build_cell(name: str, root: Path | None = None, fresh: bool = True,
               dirs: dict[str, dict[str, str]] | None = None) -> Path:
    """LEF of one registered slice into <root>/<cell>/<cell>.lef from <cell>.gds there; with FRESH
    (or when it is missing) the GDS is first redrawn from the generator."""
    from .. import layout
    from ..cells import registry
    d = cell_dir(name, root)
    gds = d / f"{name}.gds"
    if fresh or not gds.exists():
        layout.write_slice(registry()[name], load_template(), gds)
    if dirs is None:
        from .verilog import directions
        dirs = directions()
    return write(gds, d / f"{name}.lef", name, dirs.get(name, {}))


def build_all(names: list[str] | None = None, root: Path | None = None, fresh: bool = True) -> list[Path]:
    from ..cells import registry
    from .verilog import directions
    dirs = directions()
    return [build_cell(n, root, fresh, dirs) for n in (names or list(registry()))]


def refresh_lib(names: list[str] | None = None, root: Path | None = None, fresh: bool = True,
                dst: Path = LIB) -> list[Path]:
    """Rebuild the LEFs in build/ and copy them to lib/lef/ (LEFs of unregistered cells removed
    when refreshing everything)."""
    files = build_all(names, root, fresh)
    dst.mkdir(parents=True, exist_ok=True)
    if names is None:
        keep = {f.name for f in files}
        for old in dst.glob("*.lef"):
            if old.name not in keep:
                old.unlink()
    out = []
    for f in files:
        shutil.copyfile(f, dst / f.name)
        out.append(dst / f.name)
    return out


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.views.lef", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default="", help="comma-separated slices (default: all registered)")
    ap.add_argument("--no-fresh", action="store_true", help="use build/cells/<cell>/<cell>.gds as it is")
    args = ap.parse_args(argv)
    from .lefcheck import check
    names = [n for n in args.cells.split(",") if n] or None
    ok = True
    for f in refresh_lib(names, fresh=not args.no_fresh):
        name = f.stem
        problems = check(f, cell_dir(name) / f"{name}.gds", name)
        print(f"{f}: {'LEF-vs-GDS pass' if not problems else 'LEF-vs-GDS FAIL'}")
        for p in problems:
            print(f"  {p}")
        ok = ok and not problems
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
