"""Undamaged originals and their damaged copies for the planted faults (tests/cases/faults/, tests/faults.py).

The product draws only what its parameters say. A test that plants a fault takes a file the product generated
(a slice's GDS, a schematic's CDL, a block's GDS or CDL, a LEF, a Liberty), applies the fault's patch to a copy
(faults.apply) and runs the project's real check on the original and on the copy. A fault that is a changed
schematic (a device resized, a gate moved onto a net of its own, two nets crossed at an instance) is drawn by the
generator from the patched CDL (drawn_from_cdl, block_from_cdl): the layout the generator makes for that
schematic, compared against the original schematic.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from psg import layout, netlist, paths
from psg.cells import registry
from psg.cells.base import Slice
from psg.draw import new_layout
from psg.netlist import Circuit, Instance, Mos
from psg.template import load as load_template

CORNER = "tt"               # the extracted simulations of the leaf faults run at the typical corner
BLOCK_COUNT = ("tt", 0.5)   # the extracted 8/9 count of the faults in the 8/9 block (corner, GHz)


def shared_dir() -> Path:
    """Where prescaler.shared_build puts the undamaged 8/9 block of this test worker (one folder per process:
    the block tests and the faults in the block read that one signed-off, extracted run)."""
    return paths.BUILD / "shared" / f"pid{os.getpid()}"


# ---------------------------------------------------------------- the CDL the product writes, read back

MODELS = {m: k for k, m in netlist.MODELS.items()}


def block_signoff_record(rep: dict) -> dict:
    """A block build's sign-off figures as the targets rows read them (DRC errors, LVS and QA verdicts, size)."""
    return {"drc_errors": rep["drc"]["errors"],
            "lvs_match": bool(rep["lvs"]["match"] and rep["lvs"]["log_says_pass"]),
            "qa_pass": bool(rep["qa_bias_track"]["pass"] and rep["qa_pair_symmetry"]["pass"]),
            "width_um": rep["width_um"], "area_um2": rep["area_um2"]}


def _um(v: str) -> float:
    return float(v.rstrip("u"))


def parse_cdl(text: str) -> list[Circuit]:
    """The circuits of a CDL written by psg.netlist.render ('cdl': M cards, X instances), in file order.
    A card this reader does not know is an error, never skipped."""
    out: list[Circuit] = []
    cur: Circuit | None = None
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        w = s.split()
        key = w[0].upper()
        if key == ".SUBCKT":
            cur = Circuit(w[1], w[2:])
        elif key == ".ENDS":
            out.append(cur)
            cur = None
        elif cur is None:
            raise ValueError(f"CDL line {n} outside a .SUBCKT: {s!r}")
        elif key.startswith("M"):
            kv = dict(x.split("=", 1) for x in w[6:])
            if w[5] not in MODELS:
                raise ValueError(f"CDL line {n}: unknown MOS model {w[5]!r}")
            cur.devices.append(Mos(w[0][1:], MODELS[w[5]], w[1], w[2], w[3], w[4], _um(kv["W"]), _um(kv["L"]),
                                   int(kv.get("ng", 1)), int(kv.get("m", 1))))
        elif key.startswith("X"):
            cur.instances.append(Instance(w[0][1:], w[-1], tuple(w[1:-1])))
        else:
            raise ValueError(f"CDL line {n}: a card this reader does not know: {s!r}")
    if cur is not None:
        raise ValueError(f"CDL: .SUBCKT {cur.name} has no .ENDS")
    return out


def drawn_from_cdl(cdl_text: str, name: str) -> Slice:
    """The slice NAME as the generator draws it from the (patched) schematic CDL_TEXT."""
    from psg.cells.leaf import leaf_slice
    circs = parse_cdl(cdl_text)
    return leaf_slice(load_template(), lambda: circs, name)


# ---------------------------------------------------------------- a leaf: its own GDS and its context row

@dataclass
class Copy:
    """A slice drawn into a folder: its own GDS (the QA decks read it) and the flat tap | slice | tap row
    (kit DRC, LVS, extraction), with the ORIGINAL slice's schematic as the LVS reference."""
    name: str
    slice_gds: Path
    top: str
    gds: Path
    cdl: Path


def leaf_copy(name: str, out: Path, drawn: Slice | None = None, slice_gds: Path | None = None) -> Copy:
    """NAME drawn into OUT (or DRAWN, a slice drawn from another schematic; or the slice cell read from
    SLICE_GDS, a patched copy), in its context row; compared against the registered NAME's schematic."""
    t, reg = load_template(), registry()
    ref = reg[name]
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    cell = layout.slice_cell(ly, drawn or ref, t)
    if slice_gds is not None:
        src = db.Layout()
        src.read(str(slice_gds))
        cell.clear()
        cell.copy_tree(src.cell(name))
    own = out / f"{name}.gds"
    if slice_gds is None:
        ly.write(str(own))
    top = f"{name}_ctx"
    row = [reg["psg_tap"], drawn or ref, reg["psg_tap"]] if ref.tapless else [drawn or ref]
    ctx = layout.array(ly, top, [row], t)
    ctx.flatten(-1, True)
    gds = out / f"{top}.gds"
    opt = db.SaveLayoutOptions()
    opt.add_cell(ctx.cell_index())
    ly.write(str(gds), opt)
    cdl = out / f"{top}.cdl"
    cdl.write_text(netlist.render(ref.schematic(top), "cdl"))
    return Copy(name, Path(slice_gds) if slice_gds is not None else own, top, gds, cdl)


def leaf_cdl(name: str) -> str:
    """The registered slice's own schematic, as make cells writes it (<name>.cdl)."""
    return netlist.render(registry()[name].schematic(), "cdl")


# ---------------------------------------------------------------- the checks: (passes?, what it said)

def check_lvs(c: Copy, out: Path) -> tuple[bool, str]:
    from psg.verify import lvs
    r = lvs.run(c.gds, c.cdl, c.top, out)
    ok = bool(r["match"]) and r["log_says_pass"]
    return ok, "match" if ok else "; ".join(["mismatch", *map(str, r.get("problems", [])[:2])])


def check_drc(c: Copy, out: Path) -> tuple[bool, str]:
    from psg.verify import drc
    r = drc.run(c.gds, c.top, out)
    return r["errors"] == 0, "clean" if r["errors"] == 0 else ", ".join(f"{k} ×{v}" for k, v in r["by_rule"].items())


def check_sim(c: Copy, out: Path) -> tuple[bool, str]:
    from psg.verify import function, pex
    x = pex.run(c.gds, c.top, out / "pex", mode="rc")
    r = function.check(c.name, CORNER, out / "sim", Path(x["netlist"]), x["subckt"])
    return r["pass"], f"{CORNER}: " + function.verdict(c.name, r)


def check_qa(deck: str):
    def check(c: Copy, out: Path) -> tuple[bool, str]:
        from psg.build import qa_spec
        from psg.verify import qa
        spec, _ = qa_spec(registry()[c.name], load_template())
        r = qa.run(deck, c.slice_gds, c.name, spec, out)
        if r["pass"]:
            return True, "clean"
        return False, "; ".join(sorted({v["message"] for v in r["violations"]})[:2])
    return check


CHECKS = {"kit LVS": check_lvs, "kit DRC": check_drc, "extracted simulation": check_sim,
          "QA bias track": check_qa("bias_track"), "QA pair symmetry": check_qa("pair_symmetry")}


# ---------------------------------------------------------------- the 8/9 block from a (patched) schematic

def block_from_cdl(cdl_text: str, out: Path, params_path: Path | None = None) -> tuple[Path, str]:
    """The block of PARAMS_PATH (default params/dmp8_9.yaml) as the generator assembles it from the
    (patched) block schematic CDL_TEXT: its row placed from the schematic's top circuit, every slice whose
    schematic the patch changed drawn from the patched one, then flattened as make prescaler flattens it.
    The flat GDS and the top cell's name."""
    from psg import assemble, prescaler
    from psg.cells.leaf import leaf_slice
    t, reg = load_template(), registry()
    p, d, lay = prescaler.load(params_path)
    original = {c.name: c for c in prescaler.block_schematic(p, d)}
    circs = parse_cdl(cdl_text)
    lib = {c.name: c for c in circs}
    top = circs[-1]
    if top.name != list(original)[-1]:
        raise ValueError(f"the patched CDL's top is {top.name}, the block is {list(original)[-1]}")
    row = prescaler.placements(top, lib, lay["row"], lay["src"], tracking=d.get("design") == "tracking")
    changed = {n for n, c in lib.items() if n != top.name and n in reg and _render(c) != _render(original.get(n))}
    for pl in row:
        if pl.slice.name in changed:
            pl.slice = leaf_slice(t, (lambda n=pl.slice.name: [lib[n]]), pl.slice.name)
    ly, cell, _ = assemble.assemble(top.name, t, row, top.ports, reg["psg_tap"],
                                    port_clearance=lay.get("port_clearance", 0))
    prescaler.flatten_block(ly, cell, row)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{top.name}_flat.gds"
    opt = db.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())
    ly.write(str(gds), opt)
    return gds, top.name


def _render(c: Circuit | None) -> str:
    return "" if c is None else netlist.render([replace(c, comment="")], "cdl")

