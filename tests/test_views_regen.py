"""Committed views equal regenerated ones (issue 12 item 3; tolerances in docs/views.md, "Regeneration").

Liberty: the typical corner is re-characterized here from freshly extracted slices (all cells, the
whole 3x3 grid, ngspice) and compared with lib/liberty/: the text outside numbers (groups, pins, arcs,
table shapes) must be identical, every number within params/liberty.yaml regen_tolerance; the other
corners' structure is compared from the same run. One arc per cell (its first, at check_point) must
land within check_tolerance (10 %) of its table. LEF: regenerated equals committed exactly
(tests/test_views.py, test_committed_lef_is_current). Each check is shown failing on a damaged copy."""
from __future__ import annotations

import os
import re
import time

import pytest

import faults
from conftest import require_tools
from psg import layout
from psg.cells import registry
from psg.template import load as load_template
from psg.views import lef, lefcheck, verilog
from psg.views import libcheck as C
from psg.views import liberty as L

JOBS = int(os.environ.get("PSG_TEST_JOBS", "2"))


def remove_first_arc(text: str, cell: str) -> str:
    """Library TEXT without the first timing group of CELL."""
    start = text.index(f"cell ({cell}) {{")
    k = text.index("timing () {", start)
    depth, j = 0, text.index("{", k)
    while True:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
        j += 1
    line_start = text.rindex("\n", 0, k) + 1
    return text[:line_start] + text[j + 2:]


def test_committed_liberty_equals_regenerated(tmp_path):
    require_tools("magic", "ngspice")
    cfg = L.config()
    t0 = time.time()
    data = L.characterize("tt", None, JOBS, work=tmp_path / "liberty")
    seconds = time.time() - t0
    fresh = L.render_lib("tt", data, cfg)
    (tmp_path / "fresh_tt.lib").write_text(fresh)
    committed = L.lib_path("tt").read_text()
    tol = cfg["regen_tolerance"]
    # structure and every number (tt)
    assert C.compare_text(fresh, committed, tol) == [], f"{L.lib_path('tt')} differs from {tmp_path / 'fresh_tt.lib'}"
    # structure of the other corners: rendered with these numbers, the text outside numbers must equal
    for corner in cfg["default_corners"]:
        assert C.same_structure(L.render_lib(corner, data, cfg), L.lib_path(corner).read_text()) == [], corner
    # one arc per cell within 10 % of its table
    fresh_lib, lib = C.parse(fresh).find("library")[0], C.parse(committed).find("library")[0]
    r = C.resim_compare(fresh_lib, lib)
    assert {x["cell"] for x in r["rows"]} == set(cfg["cells"]), r["rows"]
    assert r["ok"], r["problems"]
    print(f"Liberty tt regenerated ({sum(len(L.plan_runs(c, cfg)) for c in cfg['cells'])} runs, {JOBS} jobs) "
          f"in {seconds:.0f} s; worst arc error {100 * max(x['err'] for x in r['rows']):.2f} %")

    # negative cases, on the same fresh characterization
    si, li = cfg["check_point"]
    cell = "psg_c2c_diff"
    assert (si, li) == (1, 1), "9_liberty_delay_halved.awk halves the entry at check_point [1, 1]"
    halved = faults.apply_text("9_liberty_delay_halved", committed)     # the planted fault 'delay halved'
    assert any("regenerated" in p for p in C.compare_text(fresh, halved, tol))
    bad = C.resim_compare(fresh_lib, C.parse(halved).find("library")[0], [cell])
    assert not bad["ok"] and "cell_rise" in bad["problems"][0], bad
    removed = remove_first_arc(committed, cell)
    assert len(C.arcs(C.parse(removed).find("library")[0], cell)) == len(C.arcs(lib, cell)) - 1
    assert C.compare_text(fresh, removed, tol)[:1] == ["text differs:"]
    assert C.same_structure(fresh, removed)


def test_regen_tolerance_is_not_exceeded_by_a_last_digit():
    """The stated tolerance passes a flip of the last written digit and fails 1 % on a delay."""
    cfg = L.config()
    text = L.lib_path("tt").read_text()
    m = re.search(r'"(\d+\.\d{4}), ', text)
    x = float(m.group(1))
    flip = text.replace(m.group(0), f'"{x + 1e-4:.4f}, ', 1)
    assert C.compare_text(flip, text, cfg["regen_tolerance"]) == []
    moved = text.replace(m.group(0), f'"{x * 1.01 + 3e-4:.4f}, ', 1)
    assert C.compare_text(moved, text, cfg["regen_tolerance"])


def test_keep_committed_holds_a_last_digit_flip_only():
    text = L.lib_path("tt").read_text()
    m = re.search(r'"(\d+\.\d{4}), ', text)
    x = float(m.group(1))
    flip = text.replace(m.group(0), f'"{x + 1e-4:.4f}, ', 1)
    assert L.keep_committed(flip, text) == text
    two = text.replace(m.group(0), f'"{x + 2e-4:.4f}, ', 1)
    assert L.keep_committed(two, text) == two


def test_regenerated_lef_equals_committed_and_moved_pin_differs(tmp_path):
    cell = "psg_sel_latch"
    gds = layout.write_slice(registry()[cell], load_template(), tmp_path / f"{cell}.gds")
    fresh = lef.write(gds, tmp_path / f"{cell}.lef", cell, verilog.directions().get(cell, {})).read_text()
    committed = (lef.paths.ROOT / "lib" / "lef" / f"{cell}.lef").read_text()
    assert lefcheck.differences(fresh, committed) == []
    moved = faults.apply_text("8_lef_pin_moved", committed)             # the planted fault 'LEF pin moved'
    assert lefcheck.differences(fresh, moved)
