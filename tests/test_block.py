"""`make block` (issue 12 item 1): a block with every row cell through OpenROAD-flow-scripts, its
merged GDS clean under the kit's DRC and matching under the kit's LVS (deep, hierarchical: every
slice compared as its own subcircuit), with two negative cases on the same routed block: one net
broken in the netlist, and the tap slices deleted from the layout."""
import json
import shutil

import pytest

from conftest import require_tools
from psg import block, targets
from psg.cells import registry


def test_block_routes_every_row_cell_drc_clean_lvs_match(tmp_path):
    """One test (one ORFS run): xdist would run a shared fixture once per worker."""
    require_tools("openroad", "yosys", "klayout")
    r = block.build(out=tmp_path, jobs=2)
    missed = targets.record("orfs_block", {
        "pass": r["pass"], "drc_errors": r["drc"]["errors"], "lvs_match": r["lvs"]["pass"],
        "cells": r["cells_used"], "slack_ns": r["slack"], "seconds": r["seconds"]})
    shutil.rmtree(tmp_path / "orfs", ignore_errors=True)   # routed results are large; the report stays
    assert set(r["cells_used"]) == set(registry()), r["cells_used"]
    assert r["kit_instances"] > 0
    assert r["drc"]["errors"] == 0, r["drc"]["by_rule"]
    assert r["lvs"]["match"] and r["lvs"]["log_says_pass"], r["lvs"]["problems"]
    # hierarchical: every slice with devices was compared as a subcircuit of its own
    reg = registry()
    for c in r["cells_used"]:
        if reg[c].has_devices():
            assert r["lvs"]["circuit_status"].get(c) == "Match", (c, r["lvs"]["circuit_status"])
    for c in ("typ", "slow"):
        assert "setup_ns" in r["slack"][c], r["slack"][c]
    assert json.loads((tmp_path / "report.json").read_text())["pass"]
    # negative cases on the same routed block
    assert r["lvs_broken"]["broken_pin"] and not r["lvs_broken"]["pass"], "LVS passed with a net broken"
    assert not r["lvs_no_taps"]["pass"], "LVS passed with the tap slices deleted"
    assert r["pass"]
    assert missed == [], [f"{m.id}: {m.measured_text()} vs {m.target}" for m in missed]


def test_body_pins_refuse_a_foreign_bulk():
    from psg.netlist import Circuit, Mos
    from psg.params import ParamError
    c = Circuit("x", ["A", "VDD", "VSS"], [Mos("N1", "nmos", "A", "A", "VSS", "A", 1.0, 0.13)])
    with pytest.raises(ParamError):
        block.with_body_pins([c])
    ok = block.with_body_pins([Circuit("y", ["A", "VDD", "VSS"],
                                       [Mos("N1", "nmos", "A", "A", "VSS", "VSS", 1.0, 0.13),
                                        Mos("P1", "pmos", "A", "A", "VDD", "VDD", 1.0, 0.13)])])[0]
    assert ok.ports[-2:] == ["VNB", "VPB"] and [d.b for d in ok.devices] == ["VNB", "VPB"]
