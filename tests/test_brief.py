"""The whole brief in the one list (issue 19): every item of params/brief.yaml is built and tested (its tests
exist) or an open row of params/targets.yaml; the items the mission names are all there. Negative cases:
tests/cases/brief/."""
import ast
import os
import subprocess
from pathlib import Path

import pytest
import yaml

import faults
from conftest import CASES, ROOT
from psg import targets

BRIEF = ROOT / "params" / "brief.yaml"
FAULT_IDS = {f.id for f in faults.all_faults()}   # the planted faults (tests/cases/faults/)
# what the mission enumerates: use cases 1-4, the four damages the users named, the five CI must catch,
# and the three later releases
REQUIRED = ["use_case_1", "use_case_2", "use_case_3", "use_case_4",
            "damage_1_c_cb_swapped", "damage_2_hold_feedback_cut", "damage_3_bias_on_vss", "damage_4_tail_half",
            "ci_damage_5_spacing", "ci_damage_6_contact", "ci_damage_7_inputs_swapped", "ci_damage_8_lef_pin",
            "ci_damage_9_liberty_delay", "release_ecl", "release_monte_carlo", "release_swallow_counters"]


def functions_in(tests_dir: Path) -> dict[str, set[str]]:
    out = {}
    for f in tests_dir.glob("test_*.py"):
        tree = ast.parse(f.read_text())
        out[f.name] = {n.name for n in tree.body if isinstance(n, ast.FunctionDef) and n.name.startswith("test_")}
    return out


def brief_problems(brief: dict, rows: dict[str, targets.Row], tests: dict[str, set[str]]) -> list[str]:
    problems = []
    items = {i["id"]: i for i in brief["items"]}
    problems += [f"{r}: not in params/brief.yaml's list" for r in REQUIRED if r not in items]
    for iid, item in items.items():
        named_tests, named_rows = item.get("tests", []), item.get("rows", [])
        for t in named_tests:
            file, _, rest = t.partition("::")
            func, _, param = rest.partition("[")
            if func not in tests.get(file, set()):
                problems.append(f"{iid}: test {t} does not exist")
            elif param and file == "test_damage.py" and param.rstrip("]") not in FAULT_IDS:
                problems.append(f"{iid}: {t} names no damage of the suite")
        for r in named_rows:
            if r not in rows:
                problems.append(f"{iid}: row {r} is not in params/targets.yaml")
        if not named_tests and not any(rows[r].status == "open" for r in named_rows if r in rows):
            problems.append(f"{iid}: neither built and tested nor an open row")
    return problems


def test_every_item_of_the_brief_is_built_or_an_open_row():
    rows = {r.id: r for r in targets.load()}
    assert brief_problems(yaml.safe_load(BRIEF.read_text()), rows, functions_in(ROOT / "tests")) == []


@pytest.mark.parametrize("case,says", [
    ("item_neither.yaml", "release_ecl: neither built and tested nor an open row"),
    ("test_missing.yaml", "use_case_1: test test_prescaler.py::test_block_is_perfect does not exist"),
    ("row_missing.yaml", "release_monte_carlo: row mc_no_such_row is not in params/targets.yaml"),
    ("met_row_only.yaml", "release_swallow_counters: neither built and tested nor an open row"),
    ("damage_unknown.yaml", "damage_1_c_cb_swapped: test_damage.py::test_damage_is_caught[1_c_swapped] names no damage"),
    ("item_dropped.yaml", "damage_3_bias_on_vss: not in params/brief.yaml's list"),
])
def test_brief_check_fails_on_a_broken_list(case, says):
    """Each case is the project's list with one change (tests/cases/brief/<case>: drop/set an item)."""
    brief = yaml.safe_load(BRIEF.read_text())
    change = yaml.safe_load((CASES / "brief" / case).read_text())
    items = {i["id"]: i for i in brief["items"]}
    if "drop" in change:
        brief["items"] = [i for i in brief["items"] if i["id"] != change["drop"]]
    for iid, fields in (change.get("set") or {}).items():
        items[iid].clear()
        items[iid].update({"id": iid, **fields})
    rows = {r.id: r for r in targets.load()}
    problems = brief_problems(brief, rows, functions_in(ROOT / "tests"))
    assert any(says in p for p in problems), problems


def test_open_rows_of_the_later_releases_are_printed():
    rows = {r.id: r for r in targets.load()}
    for rid in ("ecl_variant_fmax_tt", "mc_window_margin_sigma", "swallow_counters_ratios", "demo_leaf_views",
                "leaf_two_drives", "dmp_datasheet_self_oscillation", "dmp_datasheet_input_impedance"):
        assert rows[rid].status == "open"
    text = targets.table(targets.evaluate_all(list(rows.values())))
    assert "ecl_variant_fmax_tt" in text and "swallow_counters_ratios" in text


# ---- the users' CI list: every item run by make test on every landing ----------------------------
def make_test_ids(tmp: Path, addopts: str = "") -> tuple[list[str], list[str]]:
    """(test ids, problems) of what the Makefile's own `make test` runs: its command with --collect-only
    added through PYTEST_ADDOPTS (JOBS=0: collected in one process), in a build folder of its own."""
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "PSG_BUILD", "PSG_MEASURED"))}
    env.update(PYTEST_ADDOPTS=f"--collect-only -qq {addopts}".strip(), PSG_BUILD=str(tmp / "build"))
    r = subprocess.run(["make", "-s", "test", "JOBS=0"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=600)
    ids = [ln.strip() for ln in r.stdout.splitlines() if ln.startswith("tests/") and "::" in ln]
    if r.returncode != 0:
        return ids, [f"make test's collection failed (exit {r.returncode}): {(r.stderr or r.stdout)[-300:]}"]
    if not ids:
        return ids, ["make test's collection listed no test"]
    return ids, []


def ci_list_problems(brief: dict, collected: list[str]) -> list[str]:
    """Items of the users' CI list (brief.yaml ci_list) with a test that the collection does not hold: a
    test named without [case] must be there itself or with every case; name[case] exactly."""
    items = brief.get("ci_list")
    if not items:
        return ["brief.yaml has no ci_list"]
    ids, out = set(collected), []
    for item in items:
        if not item.get("tests"):
            out.append(f"{item.get('id')}: names no test")
        for t in item.get("tests") or []:
            node = f"tests/{t}"
            if not (node in ids or ("[" not in t and any(i.startswith(node + "[") for i in ids))):
                out.append(f"{item['id']}: {t} is not run by make test")
    return out


def test_every_ci_list_item_is_run_by_make_test(tmp_path):
    ids, problems = make_test_ids(tmp_path)
    assert problems == [] and len(ids) > 100, problems
    assert ci_list_problems(yaml.safe_load(BRIEF.read_text()), ids) == []


@pytest.mark.parametrize("addopts,says", [
    # the Makefile's command with one test left out: the list's item that names it is reported
    ("--deselect tests/test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match",
     "openroad_block: test_block.py::test_block_routes_every_row_cell_drc_clean_lvs_match is not run by make test"),
    ("-k 'not test_damage_is_caught'", "damages: test_damage.py::test_damage_is_caught is not run by make test"),
    # a collection that breaks is a failure, not an empty pass
    ("--no-such-option", "make test's collection failed"),
])
def test_ci_list_check_sees_what_make_test_leaves_out(tmp_path, addopts, says):
    ids, problems = make_test_ids(tmp_path, addopts)
    problems = problems or ci_list_problems(yaml.safe_load(BRIEF.read_text()), ids)
    assert any(says in p for p in problems), problems


def test_ci_list_check_on_broken_lists():
    """One damaged copy of the list per kind: a test that does not exist, a damage case that does not
    exist, an item naming nothing, no list at all."""
    brief = yaml.safe_load(BRIEF.read_text())
    ids = ["tests/test_cells.py::test_slice_verifies[psg_tap]", "tests/test_damage.py::test_damage_is_caught[3_x]"]
    base = {"ci_list": [{"id": "a", "tests": ["test_cells.py::test_slice_verifies"]},
                        {"id": "b", "tests": ["test_damage.py::test_damage_is_caught[3_x]"]}]}
    assert ci_list_problems(base, ids) == []
    gone = {"ci_list": [{"id": "a", "tests": ["test_cells.py::test_slice_verified"]}]}
    assert ci_list_problems(gone, ids) == ["a: test_cells.py::test_slice_verified is not run by make test"]
    case = {"ci_list": [{"id": "b", "tests": ["test_damage.py::test_damage_is_caught[4_x]"]}]}
    assert ci_list_problems(case, ids) == ["b: test_damage.py::test_damage_is_caught[4_x] is not run by make test"]
    assert ci_list_problems({"ci_list": [{"id": "c", "tests": []}]}, ids) == ["c: names no test"]
    assert ci_list_problems({k: v for k, v in brief.items() if k != "ci_list"}, ids) == ["brief.yaml has no ci_list"]
