# deliberate test bug: every VSS rail over each psg_fill_2 cut (Metal1, Activ and the Metal1 pin, 0.1 µm in from its edges)
# design: leaf psg_fill_2 (its context row beside the probe slice)
# caught by: kit LVS of the context row (the probe's sources apart from VSS)
# test: tests/test_cells.py::test_lvs_catches_broken_device_less_slice[fill_with_cut_rail]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import build, tech  # noqa: E402
from psg.cells import registry  # noqa: E402
from psg.template import load as load_template  # noqa: E402

CELL = "psg_fill_2"


def spans() -> list[tuple[float, float]]:
    """x extents of CELL in its context row (build.context_row), µm."""
    reg = registry(demo=True)
    x, out = 0.0, []
    for e in build.context_row(reg[CELL], reg)[0]:
        s = e[0] if isinstance(e, tuple) else e
        if s.name == CELL:
            out.append((x, x + s.width))
        x += s.width
    if not out:
        sys.exit(f"error: {CELL} is not in its own context row")
    return out


def cut(cell, layers: list[str], region: db.Region) -> None:
    ly = cell.layout()
    for name in layers:
        li = ly.layer(*tech.layer(name))
        kept = db.Region(cell.shapes(li)) - region
        cell.shapes(li).clear()
        cell.shapes(li).insert(kept)


def edit(cell):
    t = load_template()
    dbu = cell.layout().dbu
    region = db.Region()
    for x0, x1 in spans():     # every VSS rail over the fill, 0.1 µm in from its edges
        for y in (0.0, t.height):
            region.insert(db.DBox(x0 + 0.1, y - 0.5, x1 - 0.1, y + 0.5).to_itype(dbu))
    cut(cell, ["Metal1", "Activ", "Metal1.pin"], region)


faults.edit_gds(edit)
