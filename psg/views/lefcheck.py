"""LEF-vs-GDS check: a LEF macro against the layout it claims to describe.

    python -m psg.views.lefcheck <cell.lef> <cell.gds> [cell]

Checks (each returns a problem line when violated):
  - SIZE equals the prBoundary (and the boundary sits at the origin);
  - the LEF pins are exactly the GDS pins (labels on <Metal>.text inside a <Metal>.pin shape):
    none missing, none extra;
  - every PIN RECT lies on its own net: covered by the drawn metal of that layer that the GDS
    connectivity (Metal1..TopMetal2 through the kit's cut layers, nets named by the labels) puts
    on the pin's net, and covered by that layer's pin shapes;
  - every OBS RECT lies on drawn metal of its layer.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as db

from .. import paths, tech
from .lef import boundary, gds_pins, load_gds, tech_layers

NUM = r"(-?\d+(?:\.\d+)?)"


def parse(text: str) -> dict:
    """The first MACRO of a LEF text: name, size, pins {name: [(layer, box µm)]}, obs."""
    m = re.search(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S)
    if not m:
        raise ValueError("no MACRO ... END block")
    name, body = m.group(1), m.group(2)
    size = re.search(rf"^\s*SIZE\s+{NUM}\s+BY\s+{NUM}\s*;", body, re.M)
    out = {"name": name, "size": (float(size.group(1)), float(size.group(2))) if size else None,
           "pins": {}, "obs": [], "polygons": bool(re.search(r"^\s*POLYGON\b", body, re.M))}

    def shapes(block: str) -> list[tuple[str, tuple[float, ...]]]:
        res, layer = [], None
        for line in block.splitlines():
            lm = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(rf"\s*RECT\s+{NUM}\s+{NUM}\s+{NUM}\s+{NUM}\s*;", line)
            if rm:
                res.append((layer, tuple(float(v) for v in rm.groups())))
        return res
    for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        out["pins"].setdefault(pm.group(1), []).extend(shapes(pm.group(2)))
    om = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S)
    if om:
        out["obs"] = shapes(om.group(1))
    return out


def net_shapes(ly: db.Layout, top: db.Cell) -> tuple[dict[str, dict[str, db.Region]], dict[str, db.Region]]:
    """(net name -> {routing layer: drawn shapes of every net carrying that name},
    routing layer -> all drawn shapes) from the kit layers' connectivity."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    layers = tech_layers()
    regs, alld = {}, {}
    for name, typ in layers:
        li = ly.find_layer(*tech.layer(name))
        if li is None:
            li = ly.layer(*tech.layer(name))   # empty layer keeps the stack connected
        regs[name] = l2n.make_polygon_layer(li, name)
        l2n.connect(regs[name])
        if typ == "ROUTING":
            alld[name] = db.Region(top.begin_shapes_rec(li)).merged()
            tl = ly.find_layer(*tech.layer(f"{name}.text")) if f"{name}.text" in tech.layers() else None
            if tl is not None:
                txt = l2n.make_text_layer(tl, f"{name}_text")
                l2n.connect(regs[name], txt)
    for (a, _), (b, _) in zip(layers, layers[1:]):
        l2n.connect(regs[a], regs[b])
    l2n.extract_netlist()
    out: dict[str, dict[str, db.Region]] = {}
    circ = l2n.netlist().circuit_by_name(top.name)
    for net in circ.each_net():
        if not net.name:
            continue
        for name, typ in layers:
            if typ != "ROUTING":
                continue
            r = l2n.shapes_of_net(net, regs[name], True)
            if not r.is_empty():
                d = out.setdefault(net.name, {})
                d[name] = (d.get(name, db.Region()) + r).merged()
    return out, alld


def _box(b: tuple[float, ...], dbu: float) -> db.Region:
    return db.Region(db.Box(*(round(v / dbu) for v in b)))


def check(lef: Path | str, gds: Path | str, cell: str | None = None) -> list[str]:
    """Problems found (empty list: the LEF describes the GDS)."""
    text = Path(lef).read_text()
    try:
        m = parse(text)
    except ValueError as exc:
        return [f"{lef}: {exc}"]
    ly, top = load_gds(Path(gds), cell or m["name"])
    dbu = ly.dbu
    problems = []
    if m["name"] != top.name:
        problems.append(f"MACRO {m['name']} describes GDS cell {top.name}")
    if m["polygons"]:
        problems.append("POLYGON shapes are not checked (this flow writes RECTs only)")
    bb = boundary(ly, top)
    want = (round(bb.width() * dbu, 4), round(bb.height() * dbu, 4))
    if bb.left != 0 or bb.bottom != 0:
        problems.append(f"prBoundary not at the origin: {bb}")
    if m["size"] is None or tuple(round(v, 4) for v in m["size"]) != want:
        problems.append(f"SIZE {m['size']} != prBoundary {want}")
    gp = gds_pins(ly, top)
    for n in sorted(set(gp) - set(m["pins"])):
        problems.append(f"pin {n} in the GDS (label on a pin shape) is missing from the LEF")
    for n in sorted(set(m["pins"]) - set(gp)):
        problems.append(f"LEF pin {n} has no labelled pin shape in the GDS")
    nets, alld = net_shapes(ly, top)
    for n, shapes in sorted(m["pins"].items()):
        if not shapes:
            problems.append(f"pin {n}: no RECT")
        for layer, b in shapes:
            r = _box(b, dbu)
            own = nets.get(n, {}).get(layer, db.Region())
            if not (r - own).is_empty():
                problems.append(f"pin {n}: RECT {b} on {layer} is not covered by drawn {layer} of net {n}")
            pin_layer = gp.get(n, {}).get(layer, db.Region())
            if not (r - pin_layer).is_empty():
                problems.append(f"pin {n}: RECT {b} on {layer} is not covered by its {layer}.pin shapes")
    # the other way round: the LEF's RECTs of a pin cover every pin shape of it (psg/views/lef.py writes the pin
    # shapes themselves), so a pin shrunk or a piece of it left out is a LEF that no longer describes the GDS
    for n in sorted(set(m["pins"]) & set(gp)):
        for layer, pin_region in sorted(gp[n].items()):
            cover = db.Region()
            for lay, b in m["pins"][n]:
                if lay == layer:
                    cover += _box(b, dbu)
            if not (pin_region - cover.merged()).is_empty():
                problems.append(f"pin {n}: its {layer}.pin shapes are not all covered by the LEF's RECTs on {layer}")
    for layer, b in m["obs"]:
        if not (_box(b, dbu) - alld.get(layer, db.Region())).is_empty():
            problems.append(f"OBS RECT {b} on {layer} is not on drawn {layer}")
    return problems


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    problems = check(*args)
    for p in problems:
        print(p)
    print("pass" if not problems else f"FAIL: {len(problems)} problem(s)")
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())


def differences(new: str, old: str) -> list[str]:
    """Regenerated LEF NEW against committed OLD: identical text required (tolerance 0). Every number
    in a LEF is a drawn coordinate on the 5 nm grid, written by psg.views.lef from the layout alone
    (no simulation), so a rebuild reproduces it exactly; any difference is a changed view."""
    if new == old:
        return []
    a, b = old.splitlines(), new.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return [f"line {k + 1}: committed {a[k] if k < len(a) else '<end>'!r}, regenerated {b[k] if k < len(b) else '<end>'!r}"]
