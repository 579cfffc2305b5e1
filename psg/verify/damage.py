"""Damage suite (issue 7): damaged copies of freshly generated cells, each run through the project's
real checks beside its undamaged original.

python -m psg.verify.damage [--only id,id] [--jobs N]     # all damages -> reports/damage.md

A damage edits a copy drawn into build/ (layout, LEF or Liberty; never a committed file) and names
the checks that must report it. A row counts as caught only when the original passes that check
and the damaged copy fails it; checks listed under `also` are run and reported but not required
(e.g. the kit LVS on a pair whose halves differ by a finger at equal total W).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from .. import layout, netlist, paths, tech
from ..cells import registry
from ..cells.base import Slice
from ..draw import new_layout
from ..template import load as load_template

WORK = paths.BUILD / "damage"
REPORT = paths.ROOT / "reports" / "damage.md"
CORNER = "tt"            # extracted simulations of the damage suite run at the typical corner


# ---------------------------------------------------------------- drawing damaged copies

def _li(ly: db.Layout, name: str) -> int:
    return ly.layer(*tech.layer(name))


@dataclass
class Copy:
    """A slice drawn into WORK: its own GDS (QA decks read it) and the flat tap | slice | tap
    row (kit DRC, LVS, extraction), with the schematic of the ORIGINAL slice as the LVS reference."""
    name: str
    slice_gds: Path
    top: str
    gds: Path
    cdl: Path


def draw_copy(ref: Slice, out: Path, drawn: Slice | None = None,
              edit: Callable[[db.Cell], object] | None = None) -> Copy:
    """Draw DRAWN (default REF) with EDIT applied to the slice cell; compare against REF's schematic."""
    t, reg = load_template(), registry()
    drawn = drawn or ref
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    cell = layout.slice_cell(ly, drawn, t)
    if edit:
        edit(cell)
    slice_gds = out / f"{ref.name}.gds"
    ly.write(str(slice_gds))
    top = f"{ref.name}_ctx"
    row = [reg["psg_tap"], drawn, reg["psg_tap"]] if ref.tapless else [drawn]
    ctx = layout.array(ly, top, [row], t)
    ctx.flatten(-1, True)
    gds = out / f"{top}.gds"
    opt = db.SaveLayoutOptions()
    opt.add_cell(ctx.cell_index())
    ly.write(str(gds), opt)
    cdl = out / f"{top}.cdl"
    cdl.write_text(netlist.render(ref.schematic(top), "cdl"))
    return Copy(ref.name, slice_gds, top, gds, cdl)


def swap_labels(a: str, b: str) -> Callable[[db.Cell], str]:
    """Swap the net names A and B on every text layer (pins and labels): the wires stay, the
    names move, as when two pins are connected the wrong way round."""
    def edit(cell: db.Cell) -> str:
        n = 0
        for li in cell.layout().layer_indexes():
            for sh in cell.shapes(li).each():
                if sh.is_text() and sh.text_string in (a, b):
                    sh.text_string = b if sh.text_string == a else a
                    n += 1
        if n == 0:
            raise ValueError(f"no label {a} or {b} in {cell.name}")
        return f"{n} labels renamed"
    return edit


def lone_poly_contacts(cell: db.Cell) -> list[db.Box]:
    """Contacts that are the only contact on their poly island (a gate node's only contact)."""
    ly = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(_li(ly, "GatPoly"))).merged()
    cont = db.Region(cell.begin_shapes_rec(_li(ly, "Cont")))
    act = db.Region(cell.begin_shapes_rec(_li(ly, "Activ")))
    on_poly = cont.interacting(poly) - cont.interacting(act)
    out = []
    for p in poly.each():
        mine = on_poly.interacting(db.Region(p))
        if mine.count() == 1:
            out.append(next(iter(mine.each())).bbox())
    return sorted(out, key=lambda b: (b.left, b.bottom))


def remove_contact(net: str) -> Callable[[db.Cell], str]:
    """Remove the leftmost lone poly contact whose Metal1 is on NET (flattens the slice)."""
    def edit(cell: db.Cell) -> str:
        from ..views.lefcheck import net_shapes
        ly = cell.layout()
        cell.flatten(-1, True)
        m1 = net_shapes(ly, cell)[0].get(net, {}).get("Metal1", db.Region())
        boxes = [b for b in lone_poly_contacts(cell) if not m1.interacting(db.Region(b)).is_empty()]
        if not boxes:
            raise RuntimeError(f"{cell.name}: no lone poly contact on net {net}")
        box = boxes[0]
        shapes = cell.shapes(_li(ly, "Cont"))
        hit = [s for s in shapes.each() if s.bbox() == box]
        assert len(hit) == 1
        shapes.erase(hit[0])
        return f"the Cont at ({box.left * ly.dbu:.3f}, {box.bottom * ly.dbu:.3f}) µm, 1 of {len(boxes)} lone ones on {net}"
    return edit


def short_track_to_vss(cell: db.Cell) -> str:
    """A Metal2 riser from the VSS rail (Via1) up to the bias track (Via2), in the first column at
    the left edge where it touches no other Metal2 and no other Metal1 besides the rail."""
    from ..draw import box, via1, via2
    t = load_template()
    ly = cell.layout()
    dbu = ly.dbu
    y_track = t.bias_track_y("VBN")
    m2 = db.Region(cell.begin_shapes_rec(_li(ly, "Metal2")))
    w = 0.2
    for i in range(200):
        x = 0.3 + 0.05 * i
        riser = db.Region(db.DBox(x - w / 2 - 0.3, 0, x + w / 2 + 0.3, y_track + 0.5).to_itype(dbu))
        if m2.interacting(riser).is_empty():
            box(cell, "Metal2", x - w / 2, 0, x + w / 2, y_track)
            via1(cell, x, 0)
            via2(cell, x, y_track)
            return f"Metal2 riser at x={x:.2f} µm from the VSS rail to the VBN track"
    raise RuntimeError(f"no free Metal2 column in {cell.name}")


def resized(ref: Slice, device: str, **change) -> Slice:
    """REF drawn from a schematic where DEVICE has CHANGE (w, ng): the layout the generator makes
    for such a schematic, compared against REF's own schematic."""
    from ..cells.leaf import leaf_slice

    def circuits():
        out = []
        for c in ref.schematic():
            devs = [dataclasses.replace(m, **change) if m.name == device else m for m in c.devices]
            out.append(dataclasses.replace(c, devices=devs))
        return out
    hit = [m for c in ref.schematic() for m in c.devices if m.name == device]
    if len(hit) != 1:
        raise ValueError(f"{ref.name}: no single device {device}")
    return leaf_slice(load_template(), circuits, ref.name)


def hold_cut_sel_latch() -> Slice:
    """The selective latch drawn with its hold pair's gates off Q/QB (feedback to a/ab cut)."""
    from ..cells.leaf import leaf_slice
    from ..circuits import load_leaves, sel_latch
    p = load_leaves()

    def circuits():
        c = sel_latch.circuit(p)
        devs = [dataclasses.replace(m, g=f"CUT_{m.name}") if m.name in ("HP", "HN") else m for m in c.devices]
        return [dataclasses.replace(c, devices=devs)]
    return leaf_slice(load_template(), circuits, sel_latch.NAME)


# ---------------------------------------------------------------- the checks (verdict: passes?)

def check_lvs(c: Copy, out: Path) -> tuple[bool, str]:
    from . import lvs
    r = lvs.run(c.gds, c.cdl, c.top, out)
    ok = bool(r["match"]) and r["log_says_pass"]
    return ok, "match" if ok else "; ".join(["mismatch", *map(str, r.get("problems", [])[:2])])


def check_drc(c: Copy, out: Path) -> tuple[bool, str]:
    from . import drc
    r = drc.run(c.gds, c.top, out)
    return r["errors"] == 0, "clean" if r["errors"] == 0 else ", ".join(f"{k} ×{v}" for k, v in r["by_rule"].items())


def check_sim(c: Copy, out: Path) -> tuple[bool, str]:
    from . import function, pex
    x = pex.run(c.gds, c.top, out / "pex", mode="rc")
    r = function.check(c.name, CORNER, out / "sim", Path(x["netlist"]), x["subckt"])
    return r["pass"], f"{CORNER}: " + function.verdict(c.name, r)


def _qa(deck: str):
    def check(c: Copy, out: Path) -> tuple[bool, str]:
        from ..build import qa_spec
        from . import qa
        spec, _ = qa_spec(registry()[c.name], load_template())
        r = qa.run(deck, c.slice_gds, c.name, spec, out)
        if r["pass"]:
            return True, "clean"
        return False, "; ".join(sorted({v["message"] for v in r["violations"]})[:2])
    return check


CHECKS: dict[str, Callable[[Copy, Path], tuple[bool, str]]] = {
    "kit LVS": check_lvs,
    "kit DRC": check_drc,
    "extracted simulation": check_sim,
    "QA bias track": _qa("bias_track"),
    "QA pair symmetry": _qa("pair_symmetry"),
}


# ---------------------------------------------------------------- the damages

@dataclass
class Damage:
    id: str
    what: str
    cell: str
    checks: tuple[str, ...]                   # each must catch it
    make: Callable[[Path], tuple]             # out -> (original Copy, damaged Copy, detail)
    also: tuple[str, ...] = ()                # run and reported, not required
    note: str = ""
    custom: Callable[[Path], list[dict]] | None = field(default=None)


def _pair(cell: str, drawn=None, edit=None):
    def make(out: Path):
        ref = registry()[cell]
        orig = draw_copy(ref, out / "original")
        d = drawn() if drawn else None
        holder = {}

        def e(c):
            holder["detail"] = edit(c)
        bad = draw_copy(ref, out / "damaged", d, e if edit else None)
        return orig, bad, holder.get("detail", "")
    return make


BLOCK_COUNT = ("tt", 0.5)   # extracted 8/9 count of the damage suite's blocks (corner, GHz)


def shared_dir() -> Path:
    """Where prescaler.shared_build puts the undamaged block of this process: one folder per process, as
    `make damage` runs the damages in a pool of processes that share build/."""
    return paths.BUILD / "shared" / f"pid{os.getpid()}"


def _block_rows(kind: str) -> Callable[[Path], list[dict]]:
    """The same damage inside the assembled 8/9 block: the block's kit LVS, and the 8/9 count on
    its Magic RC-extracted netlist at BLOCK_COUNT."""
    def run(out: Path) -> list[dict]:
        from concurrent.futures import ThreadPoolExecutor

        from .. import prescaler
        from . import lvs, pex
        t = load_template()
        p, d, lay = prescaler.load()
        out.mkdir(parents=True, exist_ok=True)

        def damage(row):
            for pl in row:
                if pl.inst == "SL":
                    if kind == "swap":
                        pl.nets = dict(pl.nets, ON=pl.nets["ONB"], ONB=pl.nets["ON"])
                    else:
                        pl.slice = hold_cut_sel_latch()

        cdl = out / "block.cdl"
        ly, cell, _, circs, row = prescaler.build_layout(t, p, d, lay, damage)
        prescaler.flatten_block(ly, cell, row)
        ly.write(str(out / "block_damaged.gds"))
        name = circs[-1].name
        cdl.write_text(netlist.render(circs, "cdl"))

        def said(c: dict) -> str:
            return f"mode low {sorted(set(c['counts_mode_low']))}, mode high {sorted(set(c['counts_mode_high']))}" + \
                (f", L held (min |L-LB| {min(c['hold_min_diff_v']):.2f} V)" if c["holds"] else
                 f", L NOT held (min |L-LB| {min(c['hold_min_diff_v'], default=0):.2f} V)")

        # the undamaged block as make prescaler builds it, signed off and extracted once per process
        # (prescaler.shared_build: both block damages and make test's block tests read the same run); built
        # before the two threads start, so one thread at a time draws with KLayout
        rep = prescaler.shared_build(shared_dir())

        def original() -> tuple[bool, bool, str]:
            c = prescaler.shared_count(rep, *BLOCK_COUNT)
            return bool(rep["lvs"]["match"]) and rep["lvs"]["log_says_pass"], c["pass"], said(c)

        def damaged() -> tuple[bool, bool, str]:
            gds = out / "block_damaged.gds"
            r = lvs.run(gds, cdl, name, out / "lvs_damaged")
            x = pex.run(gds, name, out / "pex_damaged", mode="rc")
            c = prescaler.count_run(p, d, Path(x["netlist"]), x["subckt"], *BLOCK_COUNT, out / "count_damaged")
            return bool(r["match"]) and r["log_says_pass"], c["pass"], said(c)
        with ThreadPoolExecutor(2) as ex:
            o, b = ex.submit(original), ex.submit(damaged)
            (lo, co, _), (ld, cd, counts) = o.result(), b.result()
        corner, f = BLOCK_COUNT
        return [_row("kit LVS (8/9 block)", lo, ld, "match" if ld else "mismatch", True),
                _row(f"extracted 8/9 count (block, {corner} {f:g} GHz)", co, cd, counts, True)]
    return run


DAMAGES: list[Damage] = [
    Damage("1_c_cb_swapped", "c and cb (ON/ONB) swapped on the selective latch", "psg_sel_latch",
           ("kit LVS", "extracted simulation"), _pair("psg_sel_latch", edit=swap_labels("ON", "ONB")),
           custom=_block_rows("swap")),
    Damage("2_hold_feedback_cut", "the selective latch's hold feedback to a/ab cut (hold pair gates off Q/QB)",
           "psg_sel_latch", ("kit LVS", "extracted simulation"), _pair("psg_sel_latch", drawn=hold_cut_sel_latch),
           custom=_block_rows("hold")),
    Damage("3_bias_on_vss", "the bias track merged onto VSS (Metal2 riser from the rail to the track)",
           "psg_bdiv2_d2", ("QA bias track", "kit LVS"), _pair("psg_bdiv2_d2", edit=short_track_to_vss)),
    Damage("4a_tail_half_width", "one tail-switch half (STB) of the selective latch 20 % wider",
           "psg_sel_latch", ("QA pair symmetry", "kit LVS"),
           _pair("psg_sel_latch", drawn=lambda: _resize("STB", 1.2, 0))),
    Damage("4b_tail_half_finger", "one tail-switch half (STB) with one finger more at the same total W",
           "psg_sel_latch", ("QA pair symmetry",),
           _pair("psg_sel_latch", drawn=lambda: _resize("STB", 1.0, 1)), also=("kit LVS",),
           note="total W is equal, so the kit LVS is not required to see it: this is the symmetry deck's case"),
    Damage("5_metal1_spacing", "a Metal1 shape moved closer than M1.b to its neighbour", "psg_bias_mirror",
           ("kit DRC",), None),
    Damage("6_contact_removed", "the only poly contact of a gate on CTLB removed (the output inverter's)",
           "psg_ctrl_gate", ("kit LVS", "extracted simulation"),
           _pair("psg_ctrl_gate", edit=remove_contact("CTLB"))),
    Damage("7_ctrl_inputs_swapped", "inputs A and MODE of the control gate swapped", "psg_ctrl_gate",
           ("kit LVS",), _pair("psg_ctrl_gate", edit=swap_labels("A", "MODE"))),
    Damage("8_lef_pin_moved", "a LEF pin rect moved 1 µm up, off its shape", "psg_sel_latch",
           ("LEF-vs-GDS check",), None),
    Damage("9_liberty_delay_halved", "one cell_rise entry of a Liberty arc halved", "psg_c2c_diff",
           ("Liberty arc re-simulation (10 %)",), None),
]
BY_ID = {d.id: d for d in DAMAGES}


def _resize(device: str, w_factor: float, extra_fingers: int) -> Slice:
    ref = registry()["psg_sel_latch"]
    m = next(m for c in ref.schematic() for m in c.devices if m.name == device)
    return resized(ref, device, w=round(m.w * w_factor, 3), ng=m.ng + extra_fingers)


def _row(check: str, original_ok: bool, damaged_ok: bool, detail: str, required: bool) -> dict:
    return {"check": check, "original_passes": original_ok, "damaged_fails": not damaged_ok,
            "caught": original_ok and not damaged_ok, "required": required, "detail": detail}


# ---------------------------------------------------------------- damages 5, 8, 9 (own inputs)

def _run_m1_spacing(out: Path) -> list[dict]:
    from ..cells import bias_mirror
    from ..draw import mos
    from . import drc
    t = load_template()
    ref = registry()["psg_bias_mirror"]
    orig = draw_copy(ref, out / "original")
    ok, det = check_drc(orig, out / "drc_original")
    p = bias_mirror.params()
    scratch = new_layout()
    probe = mos(scratch.create_cell("probe"), "nmos", 0, t.nmos_y0, p["wf"], p["l"], p["nf_ref"])
    gate_y0 = probe.gate_bar_y[0]
    ly = db.Layout()
    ly.read(str(orig.gds))
    m1 = ly.cell(orig.top).shapes(_li(ly, "Metal1"))
    bars = [s for s in m1.each() if s.is_box() and abs(s.dbox.bottom - gate_y0) < 1e-6]
    if not bars:
        raise RuntimeError("no gate bar found to move")
    for s in bars:                   # the lower gate bar 0.08 µm down, toward the source straps
        m1.replace(s, s.dbox.moved(0, -0.08))
    bad_gds = out / "damaged" / orig.gds.name
    bad_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(bad_gds))
    r = drc.run(bad_gds, orig.top, out / "drc_damaged")
    caught_m1b = r["by_rule"].get("M1.b", 0) > 0
    detail = ", ".join(f"{k} ×{v}" for k, v in r["by_rule"].items()) or "clean"
    return [_row("kit DRC (M1.b)", ok, not caught_m1b, detail, True)]


def move_pin(text: str, pin: str = "Q", dy: float = 1.0) -> str:
    """LEF TEXT with the first RECT of PIN moved DY µm up."""
    m = re.search(rf"(PIN {pin}\b.*?RECT\s+)([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", text, re.S)
    if not m:
        raise RuntimeError(f"no RECT for pin {pin}")
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    return text[:m.start(2)] + f"{x0:.3f} {y0 + dy:.3f} {x1:.3f} {y1 + dy:.3f}" + text[m.end(5):]


def _run_lef_pin(out: Path) -> list[dict]:
    from ..views import lefcheck
    cell = "psg_sel_latch"
    lef = paths.ROOT / "lib" / "lef" / f"{cell}.lef"
    c = draw_copy(registry()[cell], out / "original")
    orig = lefcheck.check(lef, c.slice_gds, cell)
    moved = move_pin(lef.read_text(), "Q")
    bad = out / f"{cell}_moved.lef"
    bad.write_text(moved)
    probs = lefcheck.check(bad, c.slice_gds, cell)
    return [_row("LEF-vs-GDS check", not orig, not probs, "; ".join(probs[:2]) or "no problem found", True)]


def halve_first_arc(text: str, cell: str, si: int, li: int) -> tuple[str, float]:
    """Halve cell_rise[si][li] of CELL's first timing arc; return (text, old value)."""
    start = text.index(f"cell ({cell}) {{")
    k = text.index("cell_rise (", start)
    vals_start = text.index("values (", k)
    vals_end = text.index(");", vals_start)
    block = text[vals_start:vals_end]
    rows = re.findall(r'"([^"]*)"', block)
    nums = [r.split(", ") for r in rows]
    old = float(nums[si][li])
    nums[si][li] = f"{old / 2:.5f}"
    new_block = block
    for r, n in zip(rows, nums):
        new_block = new_block.replace(f'"{r}"', f'"{", ".join(n)}"', 1)
    return text[:vals_start] + new_block + text[vals_end:], old


def _run_liberty(out: Path) -> list[dict]:
    from ..views import liberty as L
    from ..views import libcheck as C
    corner, cell = "tt", "psg_c2c_diff"
    lib = L.lib_path(corner)
    si, li = L.config()["check_point"]
    orig = C.resim_check(corner, lib, cells=[cell], jobs=1, work=out / "resim_original")
    text, old = halve_first_arc(lib.read_text(), cell, si, li)
    out.mkdir(parents=True, exist_ok=True)
    bad = out / "halved.lib"
    bad.write_text(text)
    r = C.resim_check(corner, bad, cells=[cell], jobs=1, work=out / "resim_damaged")
    return [_row("Liberty arc re-simulation (10 %)", orig["ok"], r["ok"],
                 "; ".join(r["problems"][:1]) or "within tolerance", True)]


OWN = {"5_metal1_spacing": _run_m1_spacing, "8_lef_pin_moved": _run_lef_pin,
       "9_liberty_delay_halved": _run_liberty}


# ---------------------------------------------------------------- running and reporting

def run(damage_id: str, out: Path | None = None) -> dict:
    d = BY_ID[damage_id]
    out = Path(out or WORK / damage_id)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    t0 = time.time()
    if damage_id in OWN:
        rows, detail = OWN[damage_id](out), ""
    else:
        orig, bad, detail = d.make(out)
        rows = []
        for name in d.checks + d.also:
            ok, _ = CHECKS[name](orig, out / f"{_slug(name)}_original")
            bad_ok, det = CHECKS[name](bad, out / f"{_slug(name)}_damaged")
            rows.append(_row(name, ok, bad_ok, det, name in d.checks))
        if d.custom:
            rows += d.custom(out / "block")
    res = {"id": d.id, "what": d.what + (f" ({detail})" if detail else ""), "cell": d.cell, "rows": rows,
           "note": d.note, "caught": all(r["caught"] for r in rows if r["required"]),
           "seconds": round(time.time() - t0, 1)}
    (out / "result.json").write_text(json.dumps(res, indent=2) + "\n")
    return res


def _slug(s: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", s.lower()).strip("_")


def report(results: list[dict]) -> str:
    lines = ["# Damage suite", "",
             "Generated by `python -m psg.verify.damage` (`make damage`; `make test` writes the same table of its own "
             "run to build/measured/damage.md); do not edit.",
             "Each damage is made on a fresh copy in its own folder (`build/damage/<id>/`, a test's own tmp folder); a check **catches** it when the "
             "undamaged original passes that check and the damaged copy fails it. Extracted simulations: "
             f"Magic RC extraction, ngspice at {CORNER}.", "",
             "| damage | cell | check | original | damaged | verdict |", "|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: r["id"]):
        for x in r["rows"]:
            verdict = ("**caught**" if x["caught"] else "NOT caught") + ("" if x["required"] else " (not required)")
            lines.append(f"| {r['id']}: {r['what']} | {r['cell']} | {x['check']} | "
                         f"{'passes' if x['original_passes'] else 'FAILS'} | {x['detail'].replace('|', '/')} | {verdict} |")
    notes = [f"- {r['id']}: {r['note']}" for r in sorted(results, key=lambda r: r["id"]) if r["note"]]
    if notes:
        lines += ["", "Notes:", *notes]
    return "\n".join(lines) + "\n"


def write_report(results: list[dict], path: Path = REPORT) -> Path:
    """The table of RESULTS into PATH (the committed reports/damage.md only from `make damage`)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text(report(results))
    tmp.rename(path)
    return path


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--only", default="", help="comma-separated damage ids (default: all)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    ids = [i for i in a.only.split(",") if i] or list(BY_ID)
    for i in ids:
        if i not in BY_ID:
            print(f"error: unknown damage '{i}' (known: {', '.join(BY_ID)})", file=sys.stderr)
            return 2
    results = []
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(run, i): i for i in ids}
        for fut in as_completed(futs):
            r = fut.result()
            print(f"[{len(results) + 1}/{len(ids)}] {r['id']}: {'caught' if r['caught'] else 'NOT CAUGHT'} "
                  f"({r['seconds']} s)", flush=True)
            results.append(r)
    if len(ids) == len(BY_ID):
        print(f"wrote {write_report(results)}")
    print(report(results))
    return 0 if all(r["caught"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
