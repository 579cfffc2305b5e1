"""The kit's DRC on several layouts in one run: one start of the kit's deck (about 16 s on a lone tap
slice) instead of one per layout.

Each layout's top cell is copied into one new top cell, one above the other, with a gap of twice the
kit's longest latch-up distance (LU.a, LU.b: a tap of one layout never ties another's devices) between
neighbours; after the run every marker is given back to the layout whose cells it is reported in (the kit's deck
runs deep, so a marker names its cell), or, in the top cell, whose placed box holds it. A marker that
belongs to no layout, or to two, is an error: nothing is dropped or counted twice.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import klayout.db as db

from .. import tech
from . import drc

TOP = "psg_drc_batch"


class BatchError(RuntimeError):
    pass


def gap_um() -> float:
    return 2 * max(tech.rule("LU_a"), tech.rule("LU_b"))


def merge(layouts: list[tuple[str, Path, str]], out: Path) -> tuple[dict[str, db.DBox], dict[str, str]]:
    """Write OUT with every (name, gds, top cell) placed. Returns each name's placed box (µm) and, for
    every cell of the merged layout under a placed copy, the name it belongs to."""
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell(TOP)
    boxes, owner, y = {}, {}, 0.0
    for name, gds, cell in layouts:
        src = db.Layout()
        src.read(str(gds))
        c = src.cell(cell)
        if c is None:
            raise BatchError(f"{gds}: no cell {cell}")
        copy = merged.create_cell(f"{name}__batch")
        copy.copy_tree(c)
        for ci in [copy.cell_index(), *copy.called_cells()]:
            owner[merged.cell(ci).name] = name
        bb = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(db.DVector(-bb.left, y - bb.bottom))))
        boxes[name] = db.DBox(0, y, bb.width(), y + bb.height())
        y += bb.height() + gap_um()
    merged.write(str(out))
    return boxes, owner


def _points(values_text: str) -> list[tuple[float, float]]:
    """The coordinates of a marker's value (polygon, box, edge, edge pair) as the lyrdb writes them."""
    nums = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", values_text.split(":", 1)[-1])]
    return list(zip(nums[0::2], nums[1::2]))


def variant_of(cell: str, owner: dict[str, str]) -> str:
    """The cell a marker's cell name stands for: the kit's deck reports a context variant of a cell
    (its deep mode splits a cell placed in different surroundings) as 'NAME:r0'."""
    if cell not in owner and ":" in cell and cell.rsplit(":", 1)[0] in owner:
        return cell.rsplit(":", 1)[0]
    return cell


def attribute(markers: list[tuple[str, str, list[tuple[float, float]]]], boxes: dict[str, db.DBox],
              owner: dict[str, str]) -> dict[str, Counter]:
    """{name: Counter(rule)} of markers (rule, cell, points): a marker in a placed copy's cells belongs to
    that copy; one in the top cell to the box that holds all of its points."""
    out = {n: Counter() for n in boxes}
    for rule, cell, pts in markers:
        cell = variant_of(cell, owner)
        if cell in owner:
            out[owner[cell]][rule] += 1
            continue
        if cell != TOP or not pts:
            raise BatchError(f"a {rule} marker in cell {cell!r} at {pts[:1]} belongs to no placed layout")
        held = [n for n, b in boxes.items() if all(b.enlarged(1e-3, 1e-3).contains(db.DPoint(x, y)) for x, y in pts)]
        if len(held) != 1:
            raise BatchError(f"a {rule} marker at {pts[0]} lies in {len(held)} layouts' boxes")
        out[held[0]][rule] += 1
    return out


def markers(lyrdb: Path) -> list[tuple[str, str, list[tuple[float, float]]]]:
    root = ET.parse(lyrdb).getroot()
    out = []
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        vals = [v.text or "" for v in item.iter("value")]
        out.append((rule, item.findtext("cell", ""), [p for v in vals for p in _points(v)]))
    return out


def run(layouts: list[tuple[str, Path, str]], run_dir: Path, threads: int = 1) -> dict[str, dict]:
    """{name: {'errors', 'by_rule'}} of each (name, gds, top cell) after one kit DRC run on all of them."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{TOP}.gds"
    boxes, owner = merge(layouts, gds)
    r = drc.run(gds, TOP, run_dir / "drc", threads=threads)
    found = attribute(markers(Path(r["report"])), boxes, owner)
    given = sum(sum(c.values()) for c in found.values())
    if given != r["errors"]:
        raise BatchError(f"{r['errors']} markers in {r['report']}, {given} given back")
    return {n: {"errors": sum(c.values()), "by_rule": dict(c), "batch_seconds": r["seconds"]} for n, c in found.items()}


def signoff_layouts(names: list[str], reg: dict, t, root: Path) -> list[tuple[str, Path, str]]:
    """(name, gds, top cell) of each slice as its sign-off checks it (psg.build.check_cell): a tapless
    slice between taps, a slice without devices beside a probe (psg.context.context_row), else the slice alone."""
    from .. import context
    out = []
    for name in names:
        s, folder = reg[name], Path(root) / name
        row, _ = context.context_row(s, reg)
        if row != [s]:
            folder.mkdir(parents=True, exist_ok=True)
            top, gds, _ = context.write_context(s, reg, t, folder)
            out.append((name, gds, top))
        else:
            context.write_views(s, t, folder)
            out.append((name, folder / f"{name}.gds", name))
    return out
