"""Planted faults live in tests/ only (tests/faults.py, tests/cases/faults/): no module of psg/ can emit a damaged
design, and every fault file says what it is, which check must catch it and which test applies it."""
import ast
import re
from pathlib import Path

import pytest

import faults

ROOT = Path(__file__).resolve().parent.parent
PSG = ROOT / "psg"

# the names of the fault switches that psg/ once had; none may come back
OLD_SWITCHES = ("swap_select", "hold_cut", "HOLD_CUT", "edit_row", "NEGATIVE", "damage_cut_hold_gate",
                "damage_tie_gate", "swap_clock", "swap_on", "swap_in", "window_delay_ps", "break_net",
                "without_taps", "moved_pad")
# a name part that says a function, argument, class or module-level name makes a damaged design
FAULT_WORDS = re.compile(r"^(damage[ds]?|negative|planted|break|broken|swap|swapped|moved|without|fault|bug|cut)$",
                         re.I)
# names with such a part that are the field's terms for something else (a via's cuts)
NOT_FAULTS = {"cut_array"}


def product_names(tree: ast.AST) -> list[tuple[int, str, str]]:
    """(line, kind, name) of every function, argument, class and module-level assignment of TREE."""
    out = []
    for n in ast.walk(tree):
        if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
            out.append((n.lineno, "function", n.name))
            a = n.args
            out += [(n.lineno, "argument", x.arg) for x in a.posonlyargs + a.args + a.kwonlyargs]
        elif isinstance(n, ast.ClassDef):
            out.append((n.lineno, "class", n.name))
    for n in getattr(tree, "body", []):
        if isinstance(n, ast.Assign):
            out += [(n.lineno, "name", t.id) for t in n.targets if isinstance(t, ast.Name)]
    return out


def fault_names(tree: ast.AST) -> list[str]:
    return [f"{kind} {name} (line {line})" for line, kind, name in product_names(tree)
            if name not in NOT_FAULTS and (name in OLD_SWITCHES or any(FAULT_WORDS.match(p) for p in name.split("_")))]


def test_no_product_module_can_make_a_damaged_design():
    found = {}
    for p in sorted(PSG.rglob("*.py")):
        text = p.read_text()
        hits = fault_names(ast.parse(text))
        hits += [f"text {w}" for w in OLD_SWITCHES if re.search(rf"\b{w}\b", text)]
        if re.search(r"^\s*(from|import)\s+(tests|faults|copies)\b", text, re.M):
            hits.append("imports the test faults")
        if hits:
            found[str(p.relative_to(ROOT))] = hits
    assert not (PSG / "verify" / "damage.py").exists()
    assert found == {}, found


@pytest.mark.parametrize("src,hit", [
    ("def build(gds, break_net=None): pass", "argument break_net"),
    ("def swapped_pins(spec): pass", "function swapped_pins"),
    ("NEGATIVE = {}", "name NEGATIVE"),
    ("class Damage: pass", "class Damage"),
    ("def f(x, *, hold_cut=False): pass", "argument hold_cut"),
], ids=["argument", "function", "module_name", "class", "keyword_only"])
def test_the_scan_sees_a_fault_switch(src, hit):
    """The scan above must fail a module that gains such a name: each kind of name once."""
    assert any(h.startswith(hit) for h in fault_names(ast.parse(src))), fault_names(ast.parse(src))


def test_the_scan_leaves_the_fields_terms_alone():
    assert fault_names(ast.parse("def cut_array(cell, box): pass\ndef route(cuts=2): pass")) == []


def fault_file_problems(f) -> list[str]:
    """What is wrong with fault file F: its first line, the test it names, and (a KLayout script) whether it goes
    through faults.edit_gds, which refuses a no-op edit."""
    out = []
    text = f.path.read_text()
    if not text.splitlines()[0].startswith("# deliberate test bug: "):
        out.append(f"{f.id}: the first line does not say it is a deliberate test bug")
    test_file, _, test_name = f.test.partition("::")
    src = ROOT / test_file
    if not src.exists():
        out.append(f"{f.id}: {test_file} does not exist")
    elif not re.search(rf"^def {re.escape(test_name.split('[')[0])}\(", src.read_text(), re.M):
        out.append(f"{f.id}: no test {test_name} in {test_file}")
    if f.kind not in faults.TEXT_KINDS and not re.search(r"^faults\.edit_gds\(", text, re.M):
        out.append(f"{f.id}: does not call faults.edit_gds")
    return out


def test_every_fault_file_says_what_it_is_and_names_its_test():
    assert [p for f in faults.all_faults() for p in fault_file_problems(f)] == []


@pytest.mark.parametrize("name,test,body,says", [
    ("own_io.py", "tests/test_faults.py::test_a_fault_file_problem_is_named",
     "import sys\nopen(sys.argv[2], 'wb').write(open(sys.argv[1], 'rb').read())\n", "does not call faults.edit_gds"),
    ("no_test.sed", "tests/test_faults.py::test_nokit_does_not_exist", "s/a/b/\n", "no test test_nokit_does_not_exist"),
])
def test_a_fault_file_problem_is_named(tmp_path, monkeypatch, name, test, body, says):
    _fault_dir(tmp_path, monkeypatch, name, HEAD.replace("tests/test_x.py::test_y", test) + body)
    assert any(says in p for p in fault_file_problems(faults.get(Path(name).stem))), says


def uncollected(ids: list[str], tmp_path: Path) -> list[str]:
    """The test ids of IDS that pytest does not collect as exactly those tests (either way round)."""
    import os
    import subprocess
    import sys
    # a build and records folder of its own: the inner session clears its fault records when it starts, and
    # must not clear this session's
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "PSG_BUILD", "PSG_MEASURED"))}
    env.update(PSG_BUILD=str(tmp_path / "build"))
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        "-p", "no:xdist", *ids], cwd=ROOT, env=env, capture_output=True, text=True)
    collected = {ln for ln in r.stdout.splitlines() if "::" in ln}
    missing = sorted(set(ids) ^ collected)
    if r.returncode != 0 and not missing:
        missing = [f"pytest --collect-only exit {r.returncode}: {(r.stderr or r.stdout)[-300:]}"]
    return missing


def test_every_named_test_id_is_collected(tmp_path):
    """`make damage` runs the ids the headers name: each must be one test pytest collects (with its
    parameter), or that fault would never run there."""
    assert uncollected(sorted({f.test for f in faults.all_faults()}), tmp_path) == []


def test_an_id_that_names_no_test_is_uncollected(tmp_path):
    """The mirror faults once named test_bias_track_damaged_mirror_fails[<fault id>], an id pytest did not have."""
    good = "tests/test_faults.py::test_an_id_that_names_no_test_is_uncollected"
    bad = "tests/test_qa.py::test_bias_track_damaged_mirror_fails[nokit]"
    assert uncollected([good], tmp_path / "good") == []
    assert bad in uncollected([good, bad], tmp_path / "bad")


def _fault_dir(tmp_path, monkeypatch, name: str, text: str) -> Path:
    monkeypatch.setattr(faults, "FAULTS", tmp_path / "faults")
    p = tmp_path / "faults" / name
    p.parent.mkdir(parents=True)
    p.write_text(text)
    return p


HEAD = ("# deliberate test bug: W of MA one step wider\n# design: leaf psg_x\n# caught by: kit LVS\n"
        "# test: tests/test_x.py::test_y\n")


def test_a_patch_that_changes_nothing_is_an_error(tmp_path, monkeypatch):
    _fault_dir(tmp_path, monkeypatch, "w_up.sed", HEAD + "s/^(MA .*W=)2u/\\12.005u/\n")
    assert faults.apply_text("w_up", "MA d g s b nmos W=2u L=0.13u\n") == "MA d g s b nmos W=2.005u L=0.13u\n"
    with pytest.raises(faults.FaultError, match="changed nothing"):
        faults.apply_text("w_up", "MB d g s b nmos W=2u L=0.13u\n")


def test_a_copy_never_overwrites_its_original(tmp_path, monkeypatch):
    _fault_dir(tmp_path, monkeypatch, "w_up.sed", HEAD + "s/W=2u/W=2.005u/\n")
    src = tmp_path / "a.cdl"
    src.write_text("MA d g s b nmos W=2u L=0.13u\n")
    with pytest.raises(faults.FaultError, match="must not overwrite"):
        faults.apply("w_up", src, src)
    assert faults.apply("w_up", src, tmp_path / "b.cdl").read_text().count("2.005u") == 1
    assert src.read_text() == "MA d g s b nmos W=2u L=0.13u\n"


@pytest.mark.parametrize("text,says", [
    ("# design: leaf\n# caught by: LVS\n# test: tests/test_x.py::test_y\n", "deliberate test bug"),
    ("# deliberate test bug: x\n# design: leaf\n# caught by: LVS\n# test: somewhere\n", "test id"),
    ("# deliberate test bug: x\n# design: leaf\n", "needs 4 lines"),
], ids=["first_line_missing", "test_not_an_id", "header_short"])
def test_a_broken_header_is_refused(tmp_path, monkeypatch, text, says):
    _fault_dir(tmp_path, monkeypatch, "bad.sed", text)
    with pytest.raises(faults.FaultError, match=says):
        faults.all_faults()


def test_unknown_fault_and_unknown_kind_are_refused(tmp_path, monkeypatch):
    _fault_dir(tmp_path, monkeypatch, "x.txt", HEAD)
    with pytest.raises(faults.FaultError, match=r"\.sed, \.awk or \.py"):
        faults.all_faults()
    (tmp_path / "faults" / "x.txt").unlink()
    with pytest.raises(faults.FaultError, match="no fault file nope.sed"):
        faults.get("nope")


def test_the_table_marks_a_fault_not_run_or_not_caught(tmp_path, monkeypatch):
    _fault_dir(tmp_path, monkeypatch, "a.sed", HEAD + "s/a/b/\n")
    (tmp_path / "faults" / "b.sed").write_text(HEAD + "s/a/b/\n")
    (tmp_path / "faults" / "c.sed").write_text(HEAD + "s/a/b/\n")
    monkeypatch.setattr(faults, "ROOT", tmp_path)
    recs = {"a": {"id": "a", "original_passes": True, "damaged_fails": True, "caught": True, "detail": "mismatch"},
            "b": {"id": "b", "original_passes": True, "damaged_fails": False, "caught": False, "detail": "match"}}
    text, ok = faults.table(faults.all_faults(), recs)
    assert not ok
    rows = {ln.split(":")[0].strip("| "): ln for ln in text.splitlines() if ln.startswith("| ") and ":" in ln}
    assert rows["a"].endswith("**caught** |") and "NOT caught" in rows["b"] and "NOT RUN" in rows["c"]
    assert faults.table(faults.all_faults()[:1], {"a": recs["a"]})[1]


def test_a_fault_whose_test_passed_without_recording_it_is_named():
    """The session fails when a fault's test passed but recorded no verdict for it (tests/conftest.py)."""
    from conftest import unrecorded_faults
    fs = [faults.Fault("a", Path("a.sed"), "w", "leaf", "kit LVS", "tests/test_x.py::test_y"),
          faults.Fault("b", Path("b.sed"), "w", "leaf", "kit LVS", "tests/test_x.py::test_z[b]"),
          faults.Fault("c", Path("c.sed"), "w", "leaf", "kit LVS", "tests/test_x.py::test_w")]
    passed = {"tests/test_x.py::test_y[one]", "tests/test_x.py::test_z[b]"}
    assert unrecorded_faults(fs, passed, {"b"}) == ["a: tests/test_x.py::test_y passed without recording it"]
    assert unrecorded_faults(fs, passed, {"a", "b"}) == []


@pytest.mark.parametrize("edit,ok", [("pass", False), ("cell.shapes(cell.layout().layer(8, 0)).insert(db.Box(0, 0, int(w), 100))", True)])
def test_a_gds_edit_that_changes_nothing_is_an_error(tmp_path, monkeypatch, edit, ok):
    """faults.edit_gds: an edit that leaves the layout as it was writes nothing and fails; one that changes it
    writes the copy; the arguments after TOPCELL reach the edit."""
    import klayout.db as db
    body = (f"import sys\nsys.path.insert(0, {str(ROOT / 'tests')!r})\nimport klayout.db as db\nimport faults\n\n\n"
            f"def edit(cell, w):\n    {edit}\n\n\nfaults.edit_gds(edit)\n")
    _fault_dir(tmp_path, monkeypatch, "gds_edit.py", HEAD + body)
    ly = db.Layout()
    ly.create_cell("top").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 50, 50))
    src = tmp_path / "in.gds"
    ly.write(str(src))
    if ok:
        out = faults.apply("gds_edit", src, tmp_path / "out.gds", "top", "200")
        got = db.Layout()
        got.read(str(out))
        assert got.cell("top").bbox() == db.Box(0, 0, 200, 100)
    else:
        with pytest.raises(faults.FaultError, match="changed nothing"):
            faults.apply("gds_edit", src, tmp_path / "out.gds", "top", "200")
        assert not (tmp_path / "out.gds").exists()
