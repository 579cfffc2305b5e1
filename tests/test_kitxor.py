"""No kit cell copied (issue 12): none of our slices equals a kit standard cell on Activ, GatPoly
and Metal1; a kit cell renamed as ours, in any orientation, is caught. The kit cells are taken
from the kit's GDS at run time into a temporary layout: none is stored in the repository."""
import os
import subprocess
import sys

import klayout.db as db

from psg import targets, tech
from psg.verify import kitxor

ROOT = kitxor.paths.ROOT


def _kit_layout() -> db.Layout:
    ly = db.Layout()
    ly.read(str(kitxor.KIT_GDS))
    return ly


def _fake(kit: db.Layout, src: str, name: str, trans: db.Trans = db.Trans.R0,
          offset: db.Vector = db.Vector(0, 0)) -> tuple[db.Layout, db.Cell]:
    """A layout holding kit cell SRC renamed NAME, flattened, transformed by TRANS and moved."""
    ly = db.Layout()
    ly.dbu = kit.dbu
    cell = ly.create_cell(name)
    cell.copy_tree(kit.cell(src))
    cell.flatten(-1, True)
    cell.transform(db.Trans(offset) * db.Trans(trans))
    return ly, cell


def test_our_cells_equal_no_kit_cell():
    results = kitxor.check_layout(kitxor.our_layout())
    # this run's figure for params/targets.yaml (row kit_xor_equal_cells)
    missed = targets.record("kitxor", {"cells": results})
    from psg.cells import registry
    assert {r["cell"] for r in results} == set(registry())
    for r in results:
        assert r["nearest"] is not None, r
        assert not r["equal"] and not r["suspicious"], r
        assert r["anchor"] == "prBoundary.boundary", r
    assert missed == [], [f"{r.id}: {r.measured_text()} vs {r.target}" for r in missed]


def test_renamed_kit_cell_is_caught_in_every_orientation():
    kit = _kit_layout()
    for o, t in kitxor.ORIENTATIONS.items():
        # moved as well: the check aligns on the prBoundary, not on where the copy was put
        ly, cell = _fake(kit, "sg13g2_inv_1", f"psg_fake_inv_{o}", t, db.Vector(5000, -3000))
        r = kitxor.check_cell(ly, cell)
        assert r["equal"] and r["nearest"] == "sg13g2_inv_1", (o, r)
        assert r["score"] == 0.0


def test_kit_cell_under_an_instance_is_caught():
    """Hierarchy is flattened: a renamed top that only instantiates the kit cell (mirrored) is equal."""
    kit = _kit_layout()
    ly = db.Layout()
    ly.dbu = kit.dbu
    inner = ly.create_cell("psg_inner")
    inner.copy_tree(kit.cell("sg13g2_nand2_1"))
    top = ly.create_cell("psg_fake_nand")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.M90, 12000, 0)))
    r = kitxor.check_cell(ly, top)
    assert r["equal"] and r["nearest"] == "sg13g2_nand2_1", r


def test_near_copy_is_suspicious_not_equal():
    kit = _kit_layout()
    ly, cell = _fake(kit, "sg13g2_inv_1", "psg_fake_inv_edit")
    l, d = tech.layer("Metal1")
    cell.shapes(ly.layer(l, d)).insert(db.Box(0, 1500, 200, 1700))   # one small added M1 piece
    r = kitxor.check_cell(ly, cell)
    assert r["nearest"] == "sg13g2_inv_1" and not r["equal"] and r["suspicious"], r
    assert 0 < r["score"] < kitxor.SUSPICIOUS


def test_cli_flags_a_renamed_kit_cell_in_a_gds(tmp_path):
    kit = _kit_layout()
    ly, _ = _fake(kit, "sg13g2_inv_1", "psg_fake_inv", db.Trans.M0)
    gds = tmp_path / "fake.gds"
    ly.write(str(gds))
    env = dict(os.environ, PSG_BUILD=str(tmp_path / "build"))
    p = subprocess.run([sys.executable, "-m", "psg.verify.kitxor", "--no-report", "--gds", str(gds)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert p.returncode == 1, p.stdout + p.stderr
    line = [x for x in p.stdout.splitlines() if x.startswith("psg_fake_inv")]
    assert line and "sg13g2_inv_1" in line[0] and "EQUAL" in line[0], p.stdout
    assert (tmp_path / "build" / "kitxor" / "kitxor.json").exists()
