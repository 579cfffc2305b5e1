"""Every gate fails when its input is missing, empty, garbled or unparsed (issue 29 point 3): the kit DRC
report, the LVS database, the QA text report, Magic's netlist, ngspice's output, the STA output, the targets'
records, a report section without its own verdict, the claimed count and the capacitance budget of make
prescaler, and the targets table of .ci/run. Cheap: fixtures in tests/cases/gates/ (cut from real runs,
renamed so .gitignore keeps them), copies garbled in tmp folders, and stand-in tools on PATH that write a
given output; no kit run. A missing tool is one error line naming it."""
from __future__ import annotations

import json
import math
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import CASES, ROOT
from psg import block, build, paths, prescaler, spice, targets, verdicts
from psg.verify import drc, lvs, parasitics, pex, qa

GATES = CASES / "gates"


def _stub(folder: Path, name: str, body: str) -> Path:
    """An executable NAME in FOLDER: a Python script (this interpreter) standing in for a tool."""
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / name
    f.write_text(f"#!{sys.executable}\nimport os, sys\n{body}\n")
    f.chmod(f.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return f


def _one_line(exc) -> str:
    msg = str(exc.value)
    assert msg and "\n" not in msg, msg
    return msg


# ---- a report section without its own verdict ------------------------------------------------------------
def test_a_section_without_pass_is_no_verdict():
    assert verdicts.judge({"drc": {"pass": True}, "lvs": {"pass": True}}, ("drc", "lvs")) == (True, [])
    for rep, says in (({"drc": {"errors": 0}}, "no 'pass' verdict"), ({}, "no report"),
                      ({"drc": {"pass": None}}, "not true/false"), ({"drc": {"pass": 1}}, "not true/false"),
                      ({"drc": {"pass": False}}, "FAIL")):
        ok, problems = verdicts.judge(rep, ("drc",))
        assert not ok and says in problems[0], (rep, problems)
    assert verdicts.judge({}, ()) == (False, ["no check was judged"])


def test_cell_verdict_needs_every_asked_section():
    good = {"drc": {"pass": True}, "lvs": {"pass": True}, "qa_bias_track": {"pass": True}, "pex": {"pass": True}}
    checks = ("drc", "lvs", "qa", "pex")
    assert build.cell_verdict(good, checks) == (True, [])
    for drop in good:                                   # a check asked for and not reported
        rep = {k: v for k, v in good.items() if k != drop}
        ok, problems = build.cell_verdict(rep, checks)
        assert not ok and problems == [f"{drop}: no report"], problems
    ok, problems = build.cell_verdict(dict(good, lvs={"match": True}), checks)     # no 'pass' of its own
    assert not ok and "lvs: the report has no 'pass' verdict" in problems
    ok, problems = build.cell_verdict(dict(good, function={"tt": {"pass": True}}), checks)
    assert not ok and "function" in problems[0]
    ok, problems = build.cell_verdict(dict(good, dc_test={"tt": {"pass": True}, "ss": {"iout_min_uA": 1}}), checks)
    assert not ok and problems == ["dc_test ss: the report has no 'pass' verdict"]
    ok, problems = build.cell_verdict({"png": "x.png"}, ("png",))
    assert not ok and problems == ["no check was judged"]


# ---- make prescaler: the claimed count and the budget ---------------------------------------------------
def _block_rep(**extra) -> dict:
    rep = {"block": "psg_dmp8_9", "params": "", "width_um": 1.0, "height_um": 7.56, "area_um2": 7.56, "row": [],
           "seconds": 0.0, "function_upto_ghz": {"tt": 0.75, "ss": 0.5}, "function_from_ghz": 0.5,
           "drc": {"errors": 0, "by_rule": {}, "pass": True}, "lvs": {"match": True, "pass": True},
           "qa_bias_track": {"pass": True}, "qa_pair_symmetry": {"pass": True, "slices": {}},
           "pex": {"devices": 10, "resistors": 1, "capacitors": 1, "pass": True}}
    rep.update(extra)
    return rep


def _point(corner, f, ok=True):
    return {"corner": corner, "f_ghz": f, "pass": ok}


def test_prescaler_verdict_judges_count_and_budget():
    signoff = ("drc", "lvs", "qa", "pex")
    v = prescaler.verdict(_block_rep(), signoff)
    assert v["pass"] and v["signoff_pass"] and v["function_pass"] is None and v["parasitics_pass"] is None
    # the count asked for: no claimed point counted is a failure, not "not run"
    v = prescaler.verdict(_block_rep(count=[_point("tt", 2.0)]), signoff + ("sim",))
    assert v["function_pass"] is False and not v["pass"] and "no point" in v["problems"][0], v
    v = prescaler.verdict(_block_rep(count=[_point("tt", 0.5), _point("tt", 0.75, False)]), signoff + ("sim",))
    assert not v["pass"] and v["problems"] == ["count: tt 0.75 GHz does not count right"], v
    v = prescaler.verdict(_block_rep(count=[_point("tt", 0.5), _point("ss", 0.5), _point("tt", 5, False)]),
                          signoff + ("sim",))
    assert v["pass"] and v["function_pass"], v          # above the claim: the sweep for the maximum
    # the budget asked for: a net over it, a budget net not extracted, no table at all
    over = {"nets": [{"net": "L", "within_budget": False}], "pass": False, "problems": []}
    v = prescaler.verdict(_block_rep(parasitics=over), signoff + ("caps",))
    assert not v["pass"] and v["parasitics_pass"] is False, v
    v = prescaler.verdict(_block_rep(), signoff + ("caps",))
    assert not v["pass"] and "parasitics: no report" in v["problems"], v
    # a sign-off section asked for and missing (no QA pair report), or with no slice checked
    v = prescaler.verdict({k: x for k, x in _block_rep().items() if k != "qa_pair_symmetry"}, signoff)
    assert not v["pass"] and "qa_pair_symmetry: no report" in v["problems"]
    v = prescaler.verdict(_block_rep(), ())
    assert not v["pass"] and v["problems"] == ["no check was judged"]


@pytest.mark.parametrize("checks,extra,says", [
    ("drc,lvs,qa,pex,sim", {"count": []}, "no point"),
    ("drc,lvs,qa,pex,caps", {"parasitics": {"budget_ff": 20, "nets": [
        {"net": "L", "total_ff": 30.0, "within_budget": False}], "pass": False, "problems": []}}, "parasitics: FAIL"),
], ids=["count_not_run", "budget_over"])
def test_make_prescaler_exits_nonzero_when_count_or_budget_fails(tmp_path, monkeypatch, capsys, checks, extra, says):
    params = tmp_path / "dmp8_9.yaml"              # not the default file: no report of reports/ is written
    shutil.copy(paths.PARAMS / "dmp8_9.yaml", params)

    def fake_build(path, freqs, jobs, chk):
        rep = _block_rep(params=str(path), **extra)
        rep.update(prescaler.verdict(rep, chk))
        return rep
    monkeypatch.setattr(prescaler, "build", fake_build)
    assert prescaler.main(["--params", str(params), "--checks", checks]) == 1
    err = capsys.readouterr().err
    assert any(line.startswith("error: ") and says in line for line in err.splitlines()), err
    monkeypatch.setattr(prescaler, "build", lambda path, freqs, jobs, chk: dict(
        _block_rep(params=str(path)), **prescaler.verdict(_block_rep(), chk)))
    assert prescaler.main(["--params", str(params), "--checks", "drc,lvs,qa,pex"]) == 0


# ---- the capacitance budget -----------------------------------------------------------------------------
def test_budget_net_absent_from_the_extraction_fails():
    wc = {"L": {"wire": 5e-15, "coupling": 1e-15, "to": {"LB": 1e-15}}}
    dc = {"L": {"junction": 2e-15, "gate": 1e-15}}
    ok = parasitics.judge(wc, dc, ["L"], 20, {"L": 15})
    assert ok["pass"] and ok["problems"] == [] and ok["nets"][0]["total_ff"] == 8.0
    res = parasitics.judge(wc, dc, ["L"], 20, {"L": 15, "SEL": 15})
    assert not res["pass"], res
    assert res["problems"] == ["net SEL has a budget of 15 fF but is not among the extracted input-rate nets"]
    assert [r["net"] for r in res["nets"] if not r["within_budget"]] == ["SEL"]
    res["input_slices"] = ["SL"]
    md = parasitics.report_md(res, "psg_gate", "tt")
    assert "| SEL | not extracted |" in md and "1 of 2 nets over budget" in md
    none = parasitics.judge({}, {}, [], 20, {})
    assert not none["pass"] and none["problems"] == ["no input-rate net was judged"]


# ---- kit DRC report -------------------------------------------------------------------------------------
def test_drc_report_read(tmp_path):
    assert drc.read_lyrdb(GATES / "drc_one_item.xml") == {"M1.b": 1}
    assert drc.read_lyrdb(GATES / "drc_clean.xml") == {}


def _garbled_lyrdb(tmp_path) -> dict[str, Path]:
    text = (GATES / "drc_one_item.xml").read_text()
    cases = {"missing": None, "empty": "", "truncated": text[: len(text) // 2], "not_xml": "errors: 0\n",
             "other_root": "<?xml version='1.0'?><report><items/></report>",
             "no_items": text[: text.index(" <items>")] + "</report-database>\n",
             "item_without_rule": text.replace("<category>'M1.b'</category>", "")}
    out = {}
    tmp_path.mkdir(parents=True, exist_ok=True)
    for name, body in cases.items():
        f = tmp_path / f"{name}_full.lyrdb"
        if body is not None:
            f.write_text(body)
        out[name] = f
    return out


def test_drc_report_missing_or_garbled_fails(tmp_path):
    for name, f in _garbled_lyrdb(tmp_path).items():
        with pytest.raises(drc.DrcError) as exc:
            drc.read_lyrdb(f)
        assert str(f) in _one_line(exc), name


def _fake_kit_drc(tmp_path, monkeypatch, lyrdb: str | None, exit_status: int):
    """paths.RUN_DRC a script that writes LYRDB (a file to copy, or none) into --run_dir and exits EXIT_STATUS."""
    script = tmp_path / "run_drc.py"
    script.write_text("import shutil, sys\n"
                      "d = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
                      + (f"shutil.copy({lyrdb!r}, d + '/cell_full.lyrdb')\n" if lyrdb else "")
                      + f"sys.exit({exit_status})\n")
    monkeypatch.setattr(paths, "RUN_DRC", script)
    monkeypatch.setattr(paths, "KIT_PYTHON", Path(sys.executable))


def test_kit_drc_run_fails_on_a_garbled_missing_or_contradicting_report(tmp_path, monkeypatch):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    _fake_kit_drc(tmp_path, monkeypatch, str(GATES / "drc_one_item.xml"), 1)
    assert drc.run(gds, "cell", tmp_path / "ok")["by_rule"] == {"M1.b": 1}          # the stand-in works
    for name, f in _garbled_lyrdb(tmp_path / "bad").items():
        _fake_kit_drc(tmp_path, monkeypatch, str(f) if f.exists() else None, 0)
        with pytest.raises(drc.DrcError):
            drc.run(gds, "cell", tmp_path / f"run_{name}")
    _fake_kit_drc(tmp_path, monkeypatch, str(GATES / "drc_clean.xml"), 1)        # exit 1, no item: no verdict
    with pytest.raises(drc.DrcError, match="disagrees"):
        drc.run(gds, "cell", tmp_path / "disagree")
    monkeypatch.setattr(paths, "KIT_PYTHON", tmp_path / "no_python")
    with pytest.raises(paths.MissingTool) as exc:
        drc.run(gds, "cell", tmp_path / "no_tool")
    assert "kit python not found" in _one_line(exc)


# ---- LVS database ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("body", [None, "", "garbage, no lvsdb\n", "#%lvsdb-klayout\nJ(\n"],
                         ids=["missing", "empty", "garbled", "truncated"])
def test_lvsdb_missing_or_garbled_fails(tmp_path, body):
    f = tmp_path / "cell.lvsdb"
    if body is not None:
        f.write_text(body)
    with pytest.raises(lvs.LvsError) as exc:
        lvs.read_lvsdb(f, "cell")
    assert str(f) in _one_line(exc)


# ---- QA text report -------------------------------------------------------------------------------------
def test_qa_report_read(tmp_path):
    rdb = tmp_path / "bias_track.lyrdb"
    rdb.write_text("")
    assert qa.verdict("bias_track", GATES / "qa_pass.txt", rdb, 0) is True
    assert qa.verdict("bias_track", GATES / "qa_fail.txt", rdb, 1) is False
    assert qa.parse_text(GATES / "qa_fail.txt")["violations"][0]["check"] == "gate_fingers"


QA_GARBLED = {
    "empty": lambda t: "",
    "cut_off": lambda t: "\n".join(t.splitlines()[:-1]) + "\n",                  # no RESULT line
    "unknown_line": lambda t: t.replace("RESULT", "WARNING\tsomething\nRESULT"),
    "short_violation": lambda t: t.replace("RESULT", "VIOLATION\tgate_fingers\nRESULT"),
    "after_result": lambda t: t + "NOTE\tlate\n",
    "result_twice": lambda t: t + "RESULT\tPASS\n",
    "result_unknown": lambda t: t.replace("RESULT\tPASS", "RESULT\tMAYBE"),
    "fail_count_wrong": lambda t: t.replace("RESULT\tPASS", "RESULT\tFAIL\t2"),
}


@pytest.mark.parametrize("garble", list(QA_GARBLED.values()), ids=list(QA_GARBLED))
def test_qa_report_garbled_fails(tmp_path, garble):
    rdb = tmp_path / "bias_track.lyrdb"
    rdb.write_text("")
    txt = tmp_path / "bias_track.txt"
    txt.write_text(garble((GATES / "qa_pass.txt").read_text()))
    for status in (0, 1):
        with pytest.raises(qa.QaError) as exc:
            qa.verdict("bias_track", txt, rdb, status)
        assert _one_line(exc)


def test_qa_report_missing_or_contradicting_fails(tmp_path):
    rdb = tmp_path / "bias_track.lyrdb"
    with pytest.raises(qa.QaError, match="no report written"):          # the database missing
        qa.verdict("bias_track", GATES / "qa_pass.txt", rdb, 0)
    rdb.write_text("")
    with pytest.raises(qa.QaError, match="no report written"):          # the text report missing
        qa.verdict("bias_track", tmp_path / "none.txt", rdb, 0)
    with pytest.raises(qa.QaError, match="disagrees"):
        qa.verdict("bias_track", GATES / "qa_pass.txt", rdb, 1)
    with pytest.raises(qa.QaError, match="disagrees"):
        qa.verdict("bias_track", GATES / "qa_fail.txt", rdb, 0)
    with pytest.raises(qa.QaError, match="disagrees"):
        qa.verdict("bias_track", GATES / "qa_fail.txt", rdb, 2)


# ---- Magic netlist --------------------------------------------------------------------------------------
NETLIST_GARBLED = {
    "empty": lambda t: "",
    "comments_only": lambda t: "* NGSPICE file created from psg_gate.ext\n",
    "cut_off": lambda t: t[: t.index(".ends")],
    "no_top": lambda t: t.replace("psg_gate", "other_cell"),
    "card_outside": lambda t: t + "R9 A B 1.0\n",
    "garbled_line": lambda t: t.replace("R1 CLKB CLKB.t0 23.13", "R1 CLKB CLKB.t0 twenty"),
    "unknown_card": lambda t: t.replace("C0 CLK", "Q0 CLK"),
    "short_device": lambda t: t.replace(t[t.index("X1 "):t.index("\n", t.index("X1 "))], "X1 Q"),
    "nested": lambda t: t.replace("X0 ", ".subckt inner A\nX0 ", 1),
}


def test_magic_netlist_read():
    pex.check_netlist((GATES / "magic_rc.spice").read_text(), "psg_gate", "magic_rc.spice")


@pytest.mark.parametrize("garble", list(NETLIST_GARBLED.values()), ids=list(NETLIST_GARBLED))
def test_magic_netlist_empty_or_garbled_fails(garble):
    with pytest.raises(pex.PexError) as exc:
        pex.check_netlist(garble((GATES / "magic_rc.spice").read_text()), "psg_gate", "magic_rc.spice")
    assert "magic_rc.spice" in _one_line(exc)


def _fake_magic(folder: Path, netlist: str | None) -> Path:
    """A stand-in `magic` that writes NETLIST (or nothing) where the project's extract script would."""
    return _stub(folder, "magic", f"text = {netlist!r}\n"
                                  "if text is not None:\n"
                                  "    open(os.environ['PSG_OUT'], 'w').write(text.replace('psg_gate', os.environ['PSG_TOP']))\n")


def test_pex_run_fails_on_a_missing_empty_or_garbled_netlist(tmp_path, monkeypatch):
    good = (GATES / "magic_rc.spice").read_text()
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    _fake_magic(tmp_path / "ok", good)
    monkeypatch.setenv("PATH", f"{tmp_path / 'ok'}{os.pathsep}{os.environ['PATH']}")
    assert pex.run(gds, "cell", tmp_path / "run_ok", mode="c")["devices"] == 2       # the stand-in works
    for name, body in {"missing": None, "empty": "", "cut_off": NETLIST_GARBLED["cut_off"](good),
                       "garbled": NETLIST_GARBLED["garbled_line"](good)}.items():
        _fake_magic(tmp_path / name, body)
        monkeypatch.setenv("PATH", f"{tmp_path / name}{os.pathsep}{os.environ['PATH']}")
        with pytest.raises(pex.PexError):
            pex.run(gds, "cell", tmp_path / f"run_{name}", mode="c")
    monkeypatch.setenv("PATH", str(tmp_path / "empty_bin"))
    with pytest.raises(paths.MissingTool) as exc:
        pex.run(gds, "cell", tmp_path / "run_no_tool", mode="c")
    assert _one_line(exc) == "required tool 'magic' not found on PATH"


# ---- ngspice output -------------------------------------------------------------------------------------
def test_missing_or_nan_measure_fails():
    log = (GATES / "ngspice_count.txt").read_text()
    meas = {k.lower(): float(v) for k, v in spice._MEAS.findall(log)}
    assert spice.measured(meas, "ivdd_avg9", "count.log") == pytest.approx(-1.113334e-03)
    for bad in ({}, {"ivdd_avg9": math.nan}, {"ivdd_avg9": math.inf}, {"ivdd_avg9": None}):
        with pytest.raises(spice.SimulationError) as exc:
            spice.measured(bad, "ivdd_avg9", "count.log")
        assert "ivdd_avg9" in _one_line(exc) and "count.log" in str(exc.value)


def test_wave_file_missing_empty_garbled_or_nan_fails(tmp_path):
    good = "time v(fout) v(foutb)\n0 0.1 1.1\n1e-12 0.2 1.0\n"
    (tmp_path / "good.txt").write_text(good)
    assert list(spice.read_wrdata(tmp_path / "good.txt")) == ["time", "v(fout)", "v(foutb)"]
    for name, body in {"missing": None, "empty": "", "names_only": good.splitlines()[0] + "\n",
                       "not_numbers": good + "2e-12 x 1.0\n", "short_row": good + "2e-12 0.3\n",
                       "nan": good + "2e-12 nan 1.0\n"}.items():
        f = tmp_path / f"{name}.txt"
        if body is not None:
            f.write_text(body)
        with pytest.raises(spice.SimulationError) as exc:
            spice.read_wrdata(f)
        assert str(f) in _one_line(exc), name


def _fake_ngspice(folder: Path, log: str, exit_status: int = 0) -> None:
    _stub(folder, "ngspice", f"a = sys.argv[1:]\nopen(a[a.index('-o') + 1], 'w').write({log!r})\n"
                             f"sys.exit({exit_status})\n")


def test_count_run_fails_when_ngspice_gives_no_supply_measure(tmp_path, monkeypatch):
    """make prescaler's count on a netlist: a supply measure ngspice did not give (failed, or NaN in the
    log) stops the run with the measure's name, where it wrote NaN into the report before."""
    p, d, _ = prescaler.load()
    sub = ["psg_dmp8_9", "VSS", "VDD", "VBN", "MODE", "FOUTB", "CLKB", "CLK", "FOUT"]
    log = (GATES / "ngspice_count.txt").read_text()
    for name, text in {"failed": log.replace("ivdd_avg9           =  -1.113334e-03", "ivdd_avg9 = failed"),
                       "nan": log.replace("-1.113334e-03", "nan"),
                       "absent": "\n".join(x for x in log.splitlines() if not x.startswith("ivdd_avg9"))}.items():
        _fake_ngspice(tmp_path / name, text)
        monkeypatch.setenv("PATH", f"{tmp_path / name}{os.pathsep}{os.environ['PATH']}")
        with pytest.raises(spice.SimulationError) as exc:
            prescaler.count_run(p, d, tmp_path / "net.spice", sub, "tt", 0.5, tmp_path / f"run_{name}")
        assert "'ivdd_avg9'" in _one_line(exc), name
    _fake_ngspice(tmp_path / "exit", log, 1)
    monkeypatch.setenv("PATH", f"{tmp_path / 'exit'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        prescaler.count_run(p, d, tmp_path / "net.spice", sub, "tt", 0.5, tmp_path / "run_exit")
    monkeypatch.setenv("PATH", str(tmp_path / "empty_bin"))
    with pytest.raises(paths.MissingTool) as exc:
        spice.run("* deck\n.end\n", tmp_path / "run_no_tool")
    assert _one_line(exc) == "required tool 'ngspice' not found on PATH"


# ---- STA output and the block's timing verdict ----------------------------------------------------------
def test_sta_output_read_and_judged():
    got = block.parse_sta((GATES / "sta_typ.txt").read_text(), "sta_typ.log")
    assert got == {"setup_ns": 2.153, "hold_ns": 0.042}
    lim = block.load()["slack_min_ns"]
    assert lim == {"setup": 0.0, "hold": 0.0}                  # stated in params/block.yaml
    ok = block.judge_slack({c: got for c in block.CORNERS}, lim)
    assert ok["pass"] and ok["problems"] == []
    neg = block.judge_slack({c: dict(got, hold_ns=-0.01 if c == "fast" else 0.04) for c in block.CORNERS}, lim)
    assert not neg["pass"] and neg["problems"] == ["fast: hold slack -0.01 ns < 0 ns"]


STA_GARBLED = {
    "empty": lambda t: "",
    "no_hold": lambda t: t.replace("PSG hold", "PSG"),
    "setup_twice": lambda t: t + "PSG setup 1e-9\n",
    "not_a_number": lambda t: t.replace("2.1534e-09", "{}"),
    "nan": lambda t: t.replace("2.1534e-09", "nan"),
    "no_path": lambda t: t.replace("4.21e-11", "1e+30"),
    "inf": lambda t: t.replace("4.21e-11", "INF"),
}


@pytest.mark.parametrize("garble", list(STA_GARBLED.values()), ids=list(STA_GARBLED))
def test_sta_output_garbled_fails(garble):
    with pytest.raises(block.StaError) as exc:
        block.parse_sta(garble((GATES / "sta_typ.txt").read_text()), "sta_typ.log")
    assert "sta_typ.log" in _one_line(exc)


def test_block_timing_fails_without_liberty_spef_or_parsed_sta(tmp_path, monkeypatch):
    lim = block.load()["slack_min_ns"]
    res = tmp_path / "res"
    res.mkdir()
    (res / "6_final.odb").write_text("")                          # the routed database the extraction reads
    monkeypatch.setattr(block, "LIB", tmp_path / "lib")           # no Liberty at all
    sl = block.sta_corners(res, "psg_blk", tmp_path)
    t = block.judge_slack(sl, lim)
    assert not t["pass"] and all("no Liberty" in p for p in t["problems"]) and len(t["problems"]) == 3, t
    (tmp_path / "lib" / "liberty").mkdir(parents=True)
    for suffix in block.CORNERS.values():
        (tmp_path / "lib" / "liberty" / f"psg_{suffix}.lib").write_text("")
    sta = (GATES / "sta_typ.txt").read_text()
    # the stand-in: given an extraction script (rcx_<corner>.tcl) it writes the SPEF named on its write_spef
    # line; given an STA script it prints the recorded STA output
    rcx = ("import re\nscript = open(sys.argv[-1]).read()\n"
           "if os.path.basename(sys.argv[-1]).startswith('rcx_'):\n"
           "    spef = re.search(r'^write_spef\\s+(\\S+)', script, re.M).group(1)\n"
           "    open(spef, 'w').write('*SPEF\\n*D_NET n1 0.001\\n')\n    sys.exit(0)\n")
    _stub(tmp_path / "good", "openroad", rcx + f"print({sta!r})")
    monkeypatch.setenv("PATH", f"{tmp_path / 'good'}{os.pathsep}{os.environ['PATH']}")
    assert block.judge_slack(block.sta_corners(res, "psg_blk", tmp_path), lim)["pass"]      # the stand-in works
    _stub(tmp_path / "bad", "openroad", rcx + "print('[ERROR STA-0001] cannot read 6_final.odb')\nsys.exit(1)")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bad'}{os.pathsep}{os.environ['PATH']}")
    t = block.judge_slack(block.sta_corners(res, "psg_blk", tmp_path), lim)
    assert not t["pass"] and all("0 'PSG setup' lines" in p for p in t["problems"]), t
    _stub(tmp_path / "nospef", "openroad", "sys.exit(0)")          # the extraction writes no SPEF
    monkeypatch.setenv("PATH", f"{tmp_path / 'nospef'}{os.pathsep}{os.environ['PATH']}")
    t = block.judge_slack(block.sta_corners(res, "psg_blk", tmp_path), lim)
    assert not t["pass"] and len(t["problems"]) == 3 and all("no SPEF" in p for p in t["problems"]), t
    monkeypatch.setenv("PATH", f"{tmp_path / 'good'}{os.pathsep}{os.environ['PATH']}")
    (res / "6_final.odb").unlink()
    t = block.judge_slack(block.sta_corners(res, "psg_blk", tmp_path), lim)
    assert not t["pass"] and len(t["problems"]) == 3 and all("6_final.odb" in p for p in t["problems"]), t
    t = block.judge_slack({"typ": {"setup_ns": 1.0, "hold_ns": 0.1}}, lim)                # corners missing
    assert t["problems"] == ["slow: no STA result", "fast: no STA result"]


def test_block_slack_limit_must_be_stated(tmp_path):
    from psg.params import ParamError
    raw = yaml.safe_load((paths.PARAMS / "block.yaml").read_text())
    for bad in ({}, {"setup": 0.0}, {"setup": "0", "hold": 0.0}, {"setup": 0.0, "hold": float("nan")}):
        raw["block"]["slack_min_ns"] = bad
        f = tmp_path / "block.yaml"
        f.write_text(yaml.safe_dump(raw))
        with pytest.raises(ParamError, match="slack_min_ns"):
            block.load(f)
    del raw["block"]["slack_min_ns"]
    f.write_text(yaml.safe_dump(raw))
    with pytest.raises(ParamError, match="slack_min_ns"):
        block.load(f)


# ---- targets records ------------------------------------------------------------------------------------
def _row_file(tmp_path) -> Path:
    f = tmp_path / "targets.yaml"
    f.write_text(yaml.safe_dump({"targets": [{
        "id": "gate_over_budget", "figure": "nets over budget", "target": {"op": "==", "value": 0, "unit": "nets"},
        "how": "tests/test_gates.py", "origin": "issue 29", "status": "met",
        "measure": [{"file": "build/measured/gate_nets.json", "key": "nets", "extract": "count_where",
                     "args": {"field": "within_budget", "equals": False}}]}]}))
    return f


@pytest.mark.parametrize("records,measured", [
    ({"nets": [{"net": "L", "within_budget": True}, {"net": "LB", "within_budget": True}]}, 0),
    ({"nets": [{"net": "L", "within_budget": True}, {"net": "LB", "within_budget": False}]}, 1),
    (None, None),                                                 # the file missing
    ("{ not json", None),                                         # garbled
    ({"nets": []}, None),                                         # an empty list counts nothing, not 0
    ({}, None),                                                   # no list
    ({"nets": {"L": True}}, None),                                # not a list
    ({"nets": [{"net": "L"}]}, None),                             # a record without the field
    ({"nets": [{"net": "L", "within_budget": True}, "LB"]}, None),    # an entry that is no record
], ids=["all_within", "one_over", "missing", "garbled", "empty", "no_key", "not_list", "no_field", "not_record"])
def test_targets_records_missing_empty_or_garbled_are_not_met(tmp_path, monkeypatch, records, measured):
    monkeypatch.setattr(targets, "MEASURED", tmp_path / "measured")
    (tmp_path / "measured").mkdir()
    if records is not None:
        (tmp_path / "measured" / "gate_nets.json").write_text(records if isinstance(records, str) else json.dumps(records))
    [r] = targets.evaluate_all(targets.load(_row_file(tmp_path)))
    assert r.measured == measured and r.met is (measured == 0), r


def test_max_of_a_record_without_its_figure_is_no_measurement():
    s = targets.Source("x.json", ("nets",), "max_of", {"field": "total_ff", "name": "net"})
    assert targets.ex_max_of([{"net": "L", "total_ff": 3.0}, {"net": "LB", "total_ff": 4.0}], s)[0] == 4.0
    with pytest.raises(targets.NoValue, match="SEL"):
        targets.ex_max_of([{"net": "L", "total_ff": 3.0}, {"net": "SEL", "total_ff": None}], s)


# ---- .ci/run: the targets table ------------------------------------------------------------------------
def _ci_clone(tmp_path: Path, targets_exit: int) -> tuple[Path, dict]:
    """.ci/run in a throw-away repository whose make, Debian installer and .venv python are stand-ins:
    make test passes, and python -m psg.targets exits TARGETS_EXIT."""
    repo = tmp_path / "repo"
    (repo / ".ci").mkdir(parents=True)
    shutil.copy(ROOT / ".ci" / "run", repo / ".ci" / "run")
    _stub(repo / "scripts", "install_debian_packages.sh", "sys.exit(0)")
    _stub(repo / ".venv" / "bin", "python",
          "if 'psg.targets' in sys.argv:\n"
          f"    print('Targets not met: 3 of 90 rows')\n"
          f"    sys.exit({targets_exit})\n")
    bin_ = tmp_path / "bin"
    _stub(bin_, "make", "sys.exit(0)")
    (repo / ".gitignore").write_text("build/\n.venv/\n")
    env = dict(os.environ, PATH=f"{bin_}{os.pathsep}{os.environ['PATH']}", PSG_BUILD=str(repo / "build"),
               GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@t")
    for cmd in (["git", "init", "-q"], ["git", "add", "-A"], ["git", "commit", "-qm", "x"]):
        subprocess.run(cmd, cwd=repo, env=env, check=True, capture_output=True)
    return repo, env


@pytest.mark.parametrize("targets_exit,ci_exit", [(0, 0), (2, 1), (1, 1)], ids=["printed", "unreadable", "crash"])
def test_ci_run_fails_when_the_targets_table_cannot_be_read(tmp_path, targets_exit, ci_exit):
    repo, env = _ci_clone(tmp_path, targets_exit)
    # output into a file, not a pipe: the script's load sampler leaves a `sleep` holding its stderr
    with open(tmp_path / "ci.out", "w") as out:
        rc = subprocess.run(["bash", ".ci/run"], cwd=repo, env=env, stdout=out, stderr=subprocess.STDOUT,
                            timeout=120).returncode
    text = (tmp_path / "ci.out").read_text()
    assert rc == ci_exit, text
    assert "Targets not met: 3 of 90 rows" in text                     # open rows alone print and pass
    assert ("error: the targets table could not be printed" in text) == (ci_exit != 0), text


# ---- the package's verdict (psg/package.py): every check asked for judged, a count that counted nothing fails

def _pkg(**sections) -> dict:
    rep = {"ring": {"pass": True}, "drc": {"pass": True}, "lvs": {"pass": True}, "pex": {"pass": True},
           "count": [{"pass": True}, {"pass": True}]}
    rep.update(sections)
    return {k: v for k, v in rep.items() if v is not None}


ALL_CHECKS = ("drc", "lvs", "kitio", "pex", "sim", "png")


def test_package_verdict_passes_when_every_asked_check_passes():
    from psg import package
    r = package.verdict(_pkg(), ALL_CHECKS)
    assert r["pass"] and r["signoff_pass"] and r["function_pass"] is True and r["signoff_problems"] == []


@pytest.mark.parametrize("sections,says", [
    ({"lvs": None}, "lvs: no report"),
    ({"drc": {"errors": 0}}, "drc: the report has no 'pass' verdict"),
    ({"pex": {"pass": "yes"}}, "pex: 'pass' is 'yes', not true/false"),
    ({"ring": {"pass": False}}, "ring: FAIL"),
], ids=["lvs_missing", "drc_without_pass", "pex_pass_not_bool", "ring_fails_alone"])
def test_package_verdict_fails_on_one_missing_or_failing_section(sections, says):
    from psg import package
    r = package.verdict(_pkg(**sections), ALL_CHECKS)
    assert not r["signoff_pass"] and not r["pass"] and r["signoff_problems"] == [says]


@pytest.mark.parametrize("count", [None, [], [{"pass": True}, {"pass": False}], [{"pass": True}, {"corner": "ss"}]],
                         ids=["no_count", "nothing_counted", "one_point_fails", "one_point_without_verdict"])
def test_package_count_asked_and_not_all_counted_fails(count):
    from psg import package
    r = package.verdict(_pkg(count=count), ALL_CHECKS)
    assert r["function_pass"] is False and not r["pass"] and r["signoff_pass"]


def test_package_count_not_asked_is_not_run_and_not_a_failure():
    from psg import package
    r = package.verdict(_pkg(count=None), ("drc", "lvs", "pex"))
    assert r["function_pass"] is None and r["pass"]
