"""The row a slice is checked in, written from its parameters, and its extraction.

A tapless slice sits between two tap slices; a slice without devices beside a probe slice that has
devices (context_row). psg.build.check_cell signs a slice off in that row; psg.verify.function and
psg.verify.drc_batch use the same row. Below psg/build.py and psg/verify/function.py: imports neither.
"""
from __future__ import annotations

import json
import shutil
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import layout, netlist
from .cells import registry
from .cells.base import Slice
from .slicegen import flat_circuit
from .template import Template, load as load_template
from .verify import pex

TAP = "psg_tap"
PROBE = "psg_bias_mirror"   # device-carrying slice that device-less slices are LVS-checked beside
CML_PROBE = "psg_sel_latch_cml"   # the same for the CML template's fill slices


@contextmanager
def staged(out: Path):
    """Write into a staging folder that replaces OUT only when the block succeeds, so a failure
    leaves no half-written output behind."""
    stage = out.parent / f".{out.name}.staging"
    if stage.exists():
        shutil.rmtree(stage)
    stage.mkdir(parents=True)
    try:
        yield stage
    except BaseException:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    if out.exists():
        shutil.rmtree(out)
    stage.rename(out)


def write_views(s: Slice, t: Template, out: Path) -> None:
    """GDS, CDL and SPICE of one slice, written through a staging folder."""
    with staged(out) as stage:
        layout.write_slice(s, t, stage / f"{s.name}.gds")
        circs = s.schematic()
        (stage / f"{s.name}.cdl").write_text(netlist.render(circs, "cdl"))
        (stage / f"{s.name}.spice").write_text(netlist.render(circs, "spice"))


def context_row(s: Slice, reg: dict) -> tuple[list, Slice]:
    """The row a slice is verified in, and the slice whose schematic that row must match.

    A tapless slice sits between two tap slices (LU.b needs ties; LVS needs the bulk tied).
    A slice without devices has nothing to compare on its own, so it is checked beside a probe
    slice that has devices: the tap as the probe's only ties (tap | probe | tap mirrored), fill
    between the probe and the ties (tap | fill | probe | fill | tap). A fill that broke a rail, or
    a tap that tied nothing, leaves the probe's bulk apart from its sources and LVS fails."""
    tap, probe = reg[TAP], reg[PROBE]
    if s.has_devices():
        return ([tap, s, tap] if s.tapless else [s]), s
    if s.template is not None:     # a fill of the CML template: beside a CML slice, whose ties are its own,
        probe = reg[CML_PROBE]     # so LVS sees a short the fill makes, not a rail it cuts
        return [s, probe, (s, True)], probe
    if s.name == TAP:
        return [s, probe, (s, True)], probe
    return [tap, s, probe, (s, True), tap], probe


def write_context(s: Slice, reg: dict, t: Template, out: Path) -> tuple[str, Path, Path]:
    """The flattened context row and its flat schematic (written from parameters)."""
    name = f"{s.name}_ctx"
    row, ref = context_row(s, reg)
    ly = db.Layout()
    ly.dbu = 0.001
    top = layout.array(ly, name, [row], t)
    top.flatten(-1, True)
    gds = out / f"{name}.gds"
    ly.write(str(gds))
    cdl = out / f"{name}.cdl"
    cdl.write_text(netlist.render(ref.schematic(name), "cdl"))
    return name, gds, cdl



@dataclass(frozen=True)
class Row:
    """A slice ready to check: its views written in OUT, and the cell the checks run on (TOP in GDS
    with schematic CDL: the slice itself, or its flattened context row)."""
    slice: Slice
    ref: Slice                 # the slice whose schematic the row must match
    template: Template
    out: Path
    top: str
    gds: Path
    cdl: Path
    checked_as: str


def prepare(name: str, root: Path, reg: dict | None = None) -> Row:
    """Write slice NAME's views into ROOT/NAME, and its context row when it is checked in one."""
    reg = reg or registry(demo=True, tracking=True, cml=True)
    s = reg[name]
    t = s.template or load_template()
    out = Path(root) / name
    write_views(s, t, out)
    row, ref = context_row(s, reg)
    if row != [s]:
        top, gds, cdl = write_context(s, reg, t, out)
        checked_as = f"{top}: " + " | ".join(e[0].name + " (mirrored)" if isinstance(e, tuple)
                                             else e.name for e in row) + " (flattened)"
    else:
        top, gds, cdl = name, out / f"{name}.gds", out / f"{name}.cdl"
        checked_as = name
    return Row(s, ref, t, out, top, gds, cdl, checked_as)


def extract(r: Row) -> dict:
    """Magic RC extraction of the row, with every poly resistor and MIM capacitor of the schematic
    compared (model, w, l) against the extracted ones: 'pass' when none differs."""
    rep = pex.run(r.gds, r.top, r.out / "pex", mode="rc")
    ref_flat = flat_circuit(r.ref)
    rep["resistor_problems"] = pex.compare_resistors(rep["poly_resistors"], ref_flat.resistors)
    rep["capacitor_problems"] = pex.compare_capacitors(rep["mim_caps"], ref_flat.capacitors)
    rep["pass"] = not rep["resistor_problems"] and not rep["capacitor_problems"]
    return rep


def extract_cell(name: str, root: Path) -> dict:
    """Slice NAME in its row under ROOT/NAME, extracted (extract): writes ROOT/NAME/report.json with
    the 'pex' entry, as psg.build.check_cell(NAME, ('pex',), ROOT) does, and returns it."""
    row = prepare(name, root)
    rep = {"cell": name, "checked_as": row.checked_as, "pex": extract(row)}
    rep["pass"] = rep["pex"]["pass"]
    (row.out / "report.json").write_text(json.dumps(rep, indent=2) + "\n")
    return rep
