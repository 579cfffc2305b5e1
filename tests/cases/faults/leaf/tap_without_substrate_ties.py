# deliberate test bug: the p-ties (Activ and pSD) under both VSS rails of every psg_tap removed
# design: leaf psg_tap (its context row beside the probe slice)
# caught by: kit LVS of the context row (the probe's bulk no longer tied: nets apart)
# test: tests/test_cells.py::test_lvs_catches_broken_device_less_slice[tap_without_substrate_ties]
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[n]) for n in (4, 3)]   # the checkout, tests/

import klayout.db as db  # noqa: E402

import faults  # noqa: E402

from psg import build, tech  # noqa: E402
from psg.cells import registry  # noqa: E402
from psg.template import load as load_template  # noqa: E402

CELL = "psg_tap"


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
    for x0, x1 in spans():     # the slice's own area, both VSS rail bands
        for y in (0.0, t.height):
            region.insert(db.DBox(x0, y - 0.5, x1, y + 0.5).to_itype(dbu))
    cut(cell, ["Activ", "pSD"], region)


faults.edit_gds(edit)
