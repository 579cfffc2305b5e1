"""Write slices and slice arrays to GDS."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .cells.base import Slice
from .draw import new_layout
from .template import Template


def slice_cell(ly: db.Layout, s: Slice, t: Template) -> db.Cell:
    existing = ly.cell(s.name)
    if existing is not None:
        return existing
    cell = ly.create_cell(s.name)
    s.draw(cell, t)
    return cell


def write_slice(s: Slice, t: Template, path: Path) -> Path:
    ly = new_layout()
    slice_cell(ly, s, t)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def array(ly: db.Layout, name: str, rows: list[list], t: Template) -> db.Cell:
    """Rows of abutted slices; odd rows are mirrored about x (MX) and share the VSS rail.
    A row entry is a Slice or (Slice, mirrored): mirrored = flipped about its vertical axis."""
    top = ly.create_cell(name)
    for r, row in enumerate(rows):
        x = 0.0
        for entry in row:
            s, flip = entry if isinstance(entry, tuple) else (entry, False)
            c = slice_cell(ly, s, t)
            local = db.DCplxTrans(1, 180, True, s.width, 0) if flip else db.DCplxTrans()
            if r % 2 == 0:
                place = db.DCplxTrans(1, 0, False, x, r * t.height)
            else:  # mirrored row: flip about x, bottom edge at r*height
                place = db.DCplxTrans(1, 0, True, x, (r + 1) * t.height)
            top.insert(db.DCellInstArray(c.cell_index(), place * local))
            x += s.width
    return top


def write_array(name: str, rows: list[list[Slice]], t: Template, path: Path) -> Path:
    ly = new_layout()
    array(ly, name, rows, t)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
