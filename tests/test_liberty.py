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



# ---- input capacitances, leakage and internal power (libcheck.power_check) ------------------------------------

POWER_FAULTS = {   # fault id: (cell, the text of the one problem it must cause)
    "liberty_pin_cap_missing": ("psg_sel_latch", "psg_sel_latch ON: no input capacitance"),
    "liberty_leakage_value_differs": ("psg_fs_div2", "psg_fs_div2: leakage_power (related_pg_pin VDD, value 1"),
    "liberty_internal_power_missing": ("psg_c2c_diff", "psg_c2c_diff OUTB: internal_power related pins []"),
}


def test_every_corner_file_has_capacitances_and_power():
    """Every input pin of every characterized cell has a capacitance (the selective latch's static ON/ONB/OFF/OFFB
    too, from runs of their own), every such cell its leakage (both forms, equal) and per output pin an
    internal_power group per related pin of its timing arcs, tables of the grid's shape: in all three corners."""
    cfg = L.config()
    for corner in cfg["default_corners"]:
        lib = C.library(committed(corner))
        r = C.power_check(lib)
        assert r["ok"], (corner, r["problems"])
        c = lib.find("cell", "psg_sel_latch")[0]
        assert all(float(c.find("pin", p)[0].attrs["capacitance"]) > 0.001 for p in ("ON", "ONB", "OFF", "OFFB"))


def test_plan_runs_measure_every_static_input_and_the_static_current():
    cfg = L.config()
    ci, cj = cfg["check_point"]
    runs = {(r["input"], r["si"], r["li"]) for r in L.plan_runs("psg_sel_latch", cfg)}
    assert {(p, ci, cj) for p in ("ON", "ONB", "OFF", "OFFB", L.STATIC_RUN)} <= runs
    for cell in cfg["cells"]:
        assert (L.STATIC_RUN, ci, cj) in {(r["input"], r["si"], r["li"]) for r in L.plan_runs(cell, cfg)}


@pytest.mark.parametrize("fault_id", sorted(POWER_FAULTS))
def test_power_check_catches_each_fault(fault_id, tmp_path):
    """A copy of the committed tt library with one input capacitance deleted, one leakage_power value changed, or
    one internal_power group deleted: power_check passes the original and reports exactly that one problem."""
    cell, text = POWER_FAULTS[fault_id]
    src = committed()
    bad = faults.apply(fault_id, src, tmp_path / src.name)
    orig = C.power_check(C.library(src))
    dmg = C.power_check(C.library(bad))
    only = len(dmg["problems"]) == 1 and dmg["problems"][0].startswith(text)
    faults.record(fault_id, orig["ok"], not dmg["ok"] and only, "; ".join(dmg["problems"]) or "passes")
    assert orig["ok"], orig["problems"]
    assert not dmg["ok"] and only, dmg["problems"]
