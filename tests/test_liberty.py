"""Liberty views (lib/liberty/): OpenSTA reads them cleanly and reports a path through our cells;
every corner file holds every slice. One arc per cell re-simulated and the whole tt library regenerated
against the committed one: tests/test_views_regen.py; a copy with a delay halved: tests/test_damage.py."""
from __future__ import annotations

import os
import re

import pytest

import faults
from conftest import require_tools
from psg.views import libcheck as C
from psg.views import liberty as L

CORNER = "tt"
JOBS = int(os.environ.get("PSG_TEST_JOBS", "2"))


@pytest.fixture
def _sta_ngspice_magic():
    require_tools("sta", "ngspice", "magic")


needs_tools = pytest.mark.usefixtures("_sta_ngspice_magic")


def committed(corner: str = CORNER):
    f = L.lib_path(corner)
    assert f.exists(), f"{f} missing: run python -m psg.views.liberty"
    return f


def test_every_slice_in_every_corner_file():
    from psg.cells import registry
    cfg = L.config()
    for corner in cfg["default_corners"]:
        lib = C.library(committed(corner))
        names = {g.args for g in lib.find("cell")}
        assert set(registry()) <= names, f"{corner}: missing {set(registry()) - names}"
        for cell in cfg["cells"]:
            assert C.arcs(lib, cell), f"{corner}: {cell} has no timing arc"
            c = lib.find("cell", cell)[0]
            assert {g.args for g in c.find("pg_pin")} == {"VDD", "VSS", "VBN"}


def test_levels_are_measured_not_rail_to_rail():
    lib = C.library(committed())
    og = {g.args: g.attrs for g in lib.groups if g.kind == "output_voltage"}
    # the full-speed divider is CML: its low level sits well above VSS
    assert float(og["psg_fs_div2_Q"]["vol"]) > 0.05
    # each output pin names its group, each differential input its complementary pin
    c = lib.find("cell", "psg_fs_div2")[0]
    assert c.find("pin", "Q")[0].attrs["output_voltage"] == "psg_fs_div2_Q"
    assert c.find("pin", "CK")[0].attrs["complementary_pin"] == "CKB"


@needs_tools
def test_sta_reads_without_warnings_and_reports_path(tmp_path):
    cfg = L.config()
    for corner in cfg["default_corners"]:
        r = C.sta_check(committed(corner), corner, tmp_path / corner)
        assert r["ok"], r["problems"]


@needs_tools
def test_sta_check_catches_a_broken_library(tmp_path):
    """A timing arc related to a pin that does not exist: OpenSTA warns, the check fails; the committed
    library passes the same check."""
    ok = C.sta_check(committed(), CORNER, tmp_path / "sta_ok")
    bad = faults.apply("liberty_arc_on_missing_pin", committed(), tmp_path / "bad.lib")
    r = C.sta_check(bad, CORNER, tmp_path / "sta")
    said = [p for p in r["problems"] if "Warning" in p or "Error" in p]
    faults.record("liberty_arc_on_missing_pin", ok["ok"], not r["ok"] and bool(said), "; ".join(said[:1]).replace(str(bad), bad.name) or "no warning")
    assert ok["ok"], ok["problems"]
    assert not r["ok"] and said


# One arc per cell re-simulated within 10 %, and the whole tt library regenerated: tests/test_views_regen.py.


# A copy with a delay halved: the damage suite (tests/test_damage.py, 9_liberty_delay_halved).


def test_regen_comparison_catches_a_changed_number():
    lib = C.library(committed())
    frag = C.cell_fragments(lib, "psg_c2c_diff")
    tol = L.config()["regen_tolerance"]
    assert C.compare_text(frag, frag, tol) == []
    m = re.search(r"capacitance : ([0-9.]+);", frag)
    changed = frag.replace(m.group(0), f"capacitance : {float(m.group(1)) * 1.2:.6f};", 1)
    assert C.compare_text(changed, frag, tol)
    assert C.compare_text(frag.replace("positive_unate", "negative_unate", 1), frag, tol)

