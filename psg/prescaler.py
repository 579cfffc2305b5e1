"""The divide-by-P/P+1 prescaler as one row of abutted slices, from one parameter file.

params/dmp8_9.yaml: `circuit:` (schematic, psg/circuits/dmp.py) and `layout:` (slice order).
The block schematic is the parameter-derived DMP plus the bias mirror slice that makes VBN; the
layout places the slices of its instances in the given order and routes the block nets over them.
"""
from __future__ import annotations

import copy
from pathlib import Path

from . import assemble, paths
from .assemble import Placement
from .cells import registry
from .circuits import ctrl_window, dmp, load_leaves
from .netlist import Circuit, Instance
from .params import ParamError, get, load_yaml
from .template import Template

MIRROR = "psg_bias_mirror"
# a schematic instance drawn as several slices: (suffix, slice, slice port -> instance port)
SPLIT = {
    ctrl_window.NAME: [
        ("_ON", "psg_win_ff", {"D": "CTL", "DB": "CTLB", "CK": "CLK", "CKB": "CLKB", "Q": "ON", "QB": "ONB"}),
        ("_OFF", "psg_win_ff_off", {"D": "ON", "DB": "ONB", "CK": "CLK", "CKB": "CLKB", "Q": "OFF", "QB": "OFFB"}),
    ],
}
LAYOUT_KEYS = {"row"}


def load(path: Path | None = None) -> tuple[dict, dict, dict]:
    """(leaf params, circuit section, layout section); every key checked, unknown keys refused."""
    path = Path(path or paths.PARAMS / "dmp8_9.yaml")
    raw = load_yaml(path)
    for k in raw:
        if k not in ("circuit", "layout"):
            raise ParamError(f"{path}: unknown key '{k}'")
    d = dmp.load_dmp(path)
    lay = get(raw, "layout", dict, src=path)
    for k in lay:
        if k not in LAYOUT_KEYS:
            raise ParamError(f"{path}: unknown key 'layout.{k}'")
    row = get(lay, "row", list, src=path)
    return load_leaves(), d, {"row": row, "src": str(path)}


def block_schematic(p: dict, d: dict, swap_select: bool = False) -> list[Circuit]:
    """DMP subcircuits + the block: the DMP instances and the bias mirror on VBN."""
    circs = dmp.circuits(p, d, swap_select)
    top = copy.deepcopy(circs[-1])
    top.instances.append(Instance("BM", MIRROR, ("VBN", "BM_IOUT", "VDD", "VSS")))
    top.comment += "; bias mirror slice makes VBN from the reference current into VBN"
    reg = registry()
    return circs[:-1] + [reg[MIRROR].circuit(), top]


def placements(top: Circuit, lib: dict, row: list[str], src: str) -> list[Placement]:
    reg = registry()
    inst = {i.name: i for i in top.instances}
    names = set()
    out = []
    for entry in row:
        base = entry
        for name, parts in ((i.name, SPLIT.get(i.subckt)) for i in top.instances):
            for suffix, _, _ in parts or []:
                if entry == name + suffix:
                    base = name
        if base not in inst:
            raise ParamError(f"{src}: 'layout.row' names '{entry}', not an instance of {top.name} "
                             f"({sorted(inst)})")
        names.add(entry)
        i = inst[base]
        ports = dict(zip(lib[i.subckt].ports, i.nets))
        if i.subckt in SPLIT:
            part = [pt for pt in SPLIT[i.subckt] if base + pt[0] == entry]
            if not part:
                raise ParamError(f"{src}: '{entry}': {i.subckt} is placed as "
                                 f"{[base + s for s, _, _ in SPLIT[i.subckt]]}")
            _, slice_name, pmap = part[0]
            nets = {sp: ports[ip] for sp, ip in pmap.items()}
        else:
            slice_name = i.subckt
            nets = dict(ports)
        if slice_name not in reg:
            raise ParamError(f"no slice for {slice_name} (instance {entry})")
        out.append(Placement(entry, reg[slice_name], nets))
    expected = set()
    for i in top.instances:
        expected |= {i.name + s for s, _, _ in SPLIT[i.subckt]} if i.subckt in SPLIT else {i.name}
    missing = expected - names
    if missing:
        raise ParamError(f"{src}: 'layout.row' leaves out {sorted(missing)}")
    return out


def build_layout(t: Template, p: dict, d: dict, lay: dict):
    circs = block_schematic(p, d)
    lib = {c.name: c for c in circs}
    top = circs[-1]
    row = placements(top, lib, lay["row"], lay["src"])
    reg = registry()
    ly, cell, width = assemble.assemble(top.name, t, row, top.ports, reg["psg_tap"])
    return ly, cell, width, circs, row
