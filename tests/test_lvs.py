"""The kit LVS as the sign-off runs it (psg/verify/lvs.py: signoff): a leaf's planted faults one grid step off and
with two top ports swapped (tests/cases/faults/psg_fs_div2/), the positional wrapper it compares through, and an
LVS input that is missing, empty, garbled or unparsable, which is an error or no match, never a match.

The 8/9 block's faults: tests/test_prescaler.py; the rppd's and the CML latch's: tests/test_cml_pair.py; the MIM's
and the rhigh's: tests/test_clock_rx.py."""
from pathlib import Path

import pytest

import faults
import lvs_case
from psg import build
from psg.cells import registry
from psg.verify import lvs

LEAF = "psg_fs_div2"
TOP = f"{LEAF}_ctx"                # tapless: signed off as tap | ÷2 | tap
pytestmark = pytest.mark.xdist_group("lvs_leaf")      # one worker signs the leaf off once for the module


@pytest.fixture(scope="module")
def leaf(tmp_path_factory):
    """The ÷2 written and through its sign-off's kit LVS alone (psg.build.check_cell): the undamaged original."""
    root = tmp_path_factory.mktemp("lvs_leaf")
    rep = build.check_cell(LEAF, ("lvs",), root)
    assert rep["checked_as"].startswith(TOP + ":"), rep["checked_as"]
    return rep, root / LEAF


def test_leaf_signoff_compares_by_position(leaf):
    """The sign-off matched, through a wrapper whose ports are the slice's declared order."""
    rep, out = leaf
    assert lvs_case.original_matches(rep["lvs"]), rep["lvs"]["problems"]
    assert rep["lvs"]["ports"] == registry(demo=True)[LEAF].circuit().ports
    checked = Path(rep["lvs"]["netlist"]).read_text()
    assert f".SUBCKT {TOP} {' '.join(rep['lvs']['ports'])}\nXPORTS {' '.join(rep['lvs']['ports'])} {TOP}_as_written\n" \
        in checked
    assert f".SUBCKT {TOP}_as_written " in checked and (out / f"{TOP}.cdl").read_text() != checked


@pytest.mark.parametrize("fault_id", lvs_case.ids("tests/test_lvs.py::test_leaf_lvs_fails"))
def test_leaf_lvs_fails(leaf, tmp_path, fault_id):
    """One device of the ÷2's latch W or L one grid step (5 nm) off, or CK and CKB swapped in the top's .SUBCKT
    line: the kit LVS of the unmodified layout against the patched copy does not match (the .lvsdb and the log)."""
    rep, out = leaf
    r = lvs_case.run(fault_id, rep["lvs"], out / f"{TOP}.gds", out / f"{TOP}.cdl", TOP, rep["lvs"]["ports"], tmp_path)
    assert lvs_case.original_matches(rep["lvs"]), rep["lvs"]["problems"]
    assert not r["lvsdb_match"] and not r["log_says_pass"], r


def test_a_cdl_that_does_not_parse_is_an_error(leaf, tmp_path):
    """A device card with a stray token: the kit cannot read the schematic, writes no .lvsdb, and the run is an
    error (LvsError), never a match."""
    rep, out = leaf
    bad = faults.apply("lvs_fs_div2_cdl_unparsable", out / f"{TOP}.cdl", tmp_path / f"{TOP}.cdl")
    with pytest.raises(lvs.LvsError, match="wrote no .lvsdb"):
        lvs.signoff(out / f"{TOP}.gds", bad, TOP, rep["lvs"]["ports"], tmp_path / "lvs")
    faults.record("lvs_fs_div2_cdl_unparsable", lvs_case.original_matches(rep["lvs"]), True,
                  "kit LVS: no .lvsdb written (LvsError)")


# ---- the .lvsdb the verdict is read from: missing, empty, garbled -------------------------------------------
def _cut_xref(t):
    return t[:t.index("\nZ(")] + "\n"


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t[:len(t) // 2],
    lambda t: t[:-200],
    lambda t: t[:1000] + "\x00\x01(((" + t[1000:],
    lambda t: "not an lvsdb\n" + t,
    _cut_xref,
], ids=["empty", "half", "tail_cut", "bytes_inserted", "no_header", "no_cross_reference"])
def test_a_garbled_lvsdb_is_never_a_match(leaf, tmp_path, garble):
    rep, _ = leaf
    src = Path(rep["lvs"]["report"])
    assert lvs.read_lvsdb(src, TOP)["match"]
    bad = tmp_path / src.name
    bad.write_text(garble(src.read_text()))
    try:
        v = lvs.read_lvsdb(bad, TOP)
    except lvs.LvsError as e:
        assert str(bad) in str(e) and "\n" not in str(e)
        return
    assert not v["match"] and v["problems"], v


def test_a_missing_lvsdb_is_an_error(tmp_path):
    with pytest.raises(lvs.LvsError, match="no LVS database"):
        lvs.read_lvsdb(tmp_path / "none.lvsdb", TOP)


def test_an_error_entry_of_the_cross_reference_is_no_match(leaf, tmp_path):
    """The kit's strict port check writes a top port matched to another name as an error entry of the
    cross-reference's log while every pair reads Match (measured on the 8/9 block with CLK and CLKB swapped)."""
    rep, _ = leaf
    src = Path(rep["lvs"]["report"])
    text = src.read_text()
    i = text.index("\nZ(\n X(")
    j = text.index("\n", i + 4)
    bad = tmp_path / src.name
    bad.write_text(text[:j] + "\n  L(\n   M(E B('Port mismatch \\'CK\\' vs. \\'CKB\\''))\n  )" + text[j:])
    v = lvs.read_lvsdb(bad, TOP)
    assert not v["match"] and v["problems"] == ["cross-reference log error: Port mismatch 'CK' vs. 'CKB'"], v


# ---- the positional wrapper ---------------------------------------------------------------------------------
CDL = """* two cells
.SUBCKT inner A B
M1 A B VSS VSS sg13_lv_nmos W=1u L=0.13u ng=1 m=1
.ENDS inner
.SUBCKT top A B
+ C
XI A B inner
.ends top
"""


def test_by_position_renames_the_top_and_wraps_it():
    out = lvs.by_position(CDL, "top", ["A", "B", "C"])
    assert ".SUBCKT top_as_written A B\n+ C\n" in out and ".ends top_as_written\n" in out
    assert out.endswith(".SUBCKT top A B C\nXPORTS A B C top_as_written\n.ENDS top\n")
    assert ".SUBCKT inner A B\n" in out and ".ENDS inner\n" in out
    assert lvs.top_ports(CDL, "top") == ["A", "B", "C"]


@pytest.mark.parametrize("ports,says", [
    (["A", "B"], r"'.SUBCKT top' has 3 ports \(A B C\), top declares 2 \(A B\)"),
    (["A", "B", "B"], "must be distinct"),
    ([], "must be distinct and not empty"),
])
def test_by_position_refuses_a_port_list_it_cannot_wrap(ports, says):
    with pytest.raises(lvs.LvsError, match=says):
        lvs.by_position(CDL, "top", ports)


@pytest.mark.parametrize("text,says", [
    (CDL.replace(".SUBCKT top", ".SUBCKT other"), "0 '.SUBCKT top' lines"),
    (CDL + CDL[CDL.index(".SUBCKT top"):], "2 '.SUBCKT top' lines"),
    (CDL + ".SUBCKT top_as_written A\n.ENDS\n", "already defines a subcircuit top_as_written"),
])
def test_by_position_refuses_a_cdl_it_cannot_wrap(text, says):
    with pytest.raises(lvs.LvsError, match=says):
        lvs.by_position(text, "top", ["A", "B", "C"])
