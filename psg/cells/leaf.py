"""A CML leaf slice: the schematic from psg/circuits, the layout from slicegen, the placement from
params/layout.yaml. Each leaf module only names its circuit and its placement entry."""
from __future__ import annotations

from typing import Callable

from .. import paths, slicegen
from ..draw import new_layout, tie_strip
from ..netlist import Circuit
from ..params import ParamError, get, load_yaml
from ..template import Template, check_width
from .base import Slice

LAYOUT_YAML = paths.PARAMS / "layout.yaml"


def placement(name: str) -> dict:
    d = load_yaml(LAYOUT_YAML)
    src = f"{LAYOUT_YAML}: {name}"
    if name not in d or not isinstance(d[name], dict):
        raise ParamError(f"{LAYOUT_YAML}: missing placement for '{name}'")
    rows = get(d[name], "rows", list, src=src)
    for i, r in enumerate(rows):
        if not isinstance(r, dict) or not isinstance(r.get("left", []), list) or \
                not isinstance(r.get("middle", []), list):
            raise ParamError(f"{src}: 'rows[{i}]' needs lists 'left' and/or 'middle'")
        ov = r.get("resistors", {})
        if not isinstance(ov, dict) or set(ov) - {"left", "middle"} or \
                not all(isinstance(v, list) for v in ov.values()):
            raise ParamError(f"{src}: 'rows[{i}].resistors' needs lists 'left' and/or 'middle' (the row's "
                             f"resistors overlaid on its NMOS devices)")
    partners = get(d[name], "partners", dict, src=src)
    ties = d[name].get("ties", False)
    if not isinstance(ties, bool):
        raise ParamError(f"{src}: 'ties' must be true or false, got {ties!r}")
    unknown = set(d[name]) - {"rows", "partners", "ties"}
    if unknown:
        raise ParamError(f"{src}: unknown key(s) {sorted(unknown)} (expected rows, partners, ties)")
    return {"rows": rows, "partners": partners, "ties": ties, "src": src}


def leaf_slice(t: Template, circuits: Callable[[], list[Circuit]], top: str,
               bias_nets: tuple[str, ...] = ("VBN",), dc_test=None) -> Slice:
    """Slice for the hierarchical schematic whose top circuit is TOP (last of CIRCUITS())."""
    lib = {c.name: c for c in circuits()}
    if top not in lib:
        raise ParamError(f"no schematic named {top}")
    pl = placement(top)
    devices = slicegen.flatten(lib[top], lib)
    pins = list(lib[top].ports)

    def draw_into(cell) -> float:
        width = slicegen.generate(cell, t, devices, pl["rows"], pins, pl["partners"], bias_nets)
        if pl["ties"]:
            # ties along every rail, edge to edge, as the tap slice draws them: a slice wider than the
            # longest tapless run (docs/template.md) then carries its own; the zones keep their distance
            # to the ties (the template's NMOS/PMOS zones were fixed against the tap's strips)
            for i, net in enumerate(t.rail_nets):
                if net == "VDD" and not t.has_nwell:      # no well to tie (the CML template)
                    continue
                tie_strip(cell, t, 0.0, width, t.rail_y(i), "p" if net == "VSS" else "n",
                          psd_x=(0.0, width), site_cuts=True)
        return width

    scratch = new_layout()
    width = check_width(t, draw_into(scratch.create_cell(top)), pl["src"])
    if not pl["ties"] and width > t.max_tapless_run + 1e-9:
        raise ParamError(f"{pl['src']}: {top} is {width:g} µm wide, longer than the longest tapless run "
                         f"({t.max_tapless_run:g} µm) that two tap slices can tie: set 'ties: true'")

    def pairs() -> list[dict]:
        """Each pair: its two devices and the nets that tell the halves apart. Routing is compared
        only where the halves' own nets are mirror partners in the schematic."""
        from ..netlist import Res
        from ..slicegen import RAILS, net_mirror_map
        by = {d.name: d for d in devices}
        mate = net_mirror_map(devices, pl["partners"])
        out = []
        for a, b in pl["partners"].items():
            da, db_ = by[a], by[b]
            if isinstance(da, Res):      # a resistor pair: told apart by its terminal off the rails
                ta, tb = (da.a, db_.a) if da.a not in RAILS else (da.b, db_.b)
                entry = {"name": f"{a}/{b}", "devices": [a, b], "by": "res", "nets": [ta, tb]}
                if mate.get(ta) != tb:
                    entry.update(route=False, why=f"{ta} and {tb} are not mirror partners in the schematic")
                out.append(entry)
                continue
            kind = "gate" if da.g != db_.g and da.g not in ("VSS", "VDD") else "drain"
            nets = [da.g, db_.g] if kind == "gate" else [da.d, db_.d]
            entry = {"name": f"{a}/{b}", "devices": [a, b], "by": kind, "nets": nets}
            own = [(da.d, db_.d)] + ([(da.g, db_.g)] if kind == "gate" else [])
            if not all(mate.get(x) == y for x, y in own):
                entry.update(route=False, why=f"{da.d} and {db_.d} are not mirror partners in the schematic")
            out.append(entry)
        return out

    subs = [c for c in circuits() if c.name != top]
    return Slice(top, width, tapless=not pl["ties"], draw=lambda cell, t: draw_into(cell),
                 circuit=lambda: lib[top], subcircuits=lambda: subs, pairs=pairs, dc_test=dc_test,
                 template=None if t.has_nwell else t)
