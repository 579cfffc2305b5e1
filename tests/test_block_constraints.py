"""The block's timing constraints (params/block.yaml `constraints`, psg/block.py) without a flow run: every value
in the generated SDC and in each corner's OpenRCX and STA scripts is read back from the Tcl and compared with the
parameter file as written (its YAML, not psg.block.load()); one value changed in a copy of each generated file
(tests/cases/faults/block_constraints/) fails that comparison; bad parameters give one ParamError line naming
what is wrong; and a corner whose OpenRCX or STA gives no SPEF or no figure is an error of that corner alone."""
import os
import re
import stat
import sys
from pathlib import Path

import pytest
import yaml

import faults
from psg import block, paths
from psg.params import ParamError

PARAMS = paths.PARAMS / "block.yaml"
# the kit's Liberty corner names, as the kit's files are named (not read from psg.block)
LIBERTY = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
RCX_DIR = paths.KIT / "libs.tech" / "librelane" / "openrcx"
NAME = "psg_blk"


# ---- the comparison: generated Tcl read back against the parameter file -----------------------------------------
def _raw() -> dict:
    return yaml.safe_load(PARAMS.read_text())["block"]["constraints"]


def _value(text: str, where: str, what: str, pattern: str, problems: list) -> str | None:
    """The one capture of PATTERN (a whole line) in TEXT; a problem when it is there zero or several times."""
    hits = re.findall(pattern, text, re.M)
    if len(hits) != 1:
        problems.append(f"{where}: {len(hits)} lines for {what} (one expected)")
        return None
    return hits[0]


def _same_number(got: str | None, want, where: str, what: str, problems: list) -> None:
    if got is None:
        return
    try:
        ok = float(got) == float(want)
    except ValueError:
        problems.append(f"{where}: {what} {got!r} is not a number")
        return
    if not ok:
        problems.append(f"{where}: {what} {got} != {want} (params/block.yaml)")


# every line a generated file may hold: (pattern, what, the parameter it must equal or None for a fixed line);
# a line matching none of them is a problem (an unchecked value)
def _sdc_lines(raw: dict) -> list:
    u = raw["clock_uncertainty_ns"]
    return [(r"^set_units -time ns -capacitance pF$", "units", None),
            (r"^create_clock -name cclk -period (\S+) \[get_pins XC2C/OUT\]$", "clock period", raw["clock_period_ns"]),
            (r"^set_clock_uncertainty -setup (\S+) \[get_clocks cclk\]$", "setup uncertainty", u["setup"]),
            (r"^set_clock_uncertainty -hold (\S+) \[get_clocks cclk\]$", "hold uncertainty", u["hold"]),
            (r"^set_input_delay (\S+) -clock cclk \[get_ports RSTN\]$", "input delay", raw["input_delay_ns"]),
            (r"^set_output_delay (\S+) -clock cclk \[get_ports CNT\*\]$", "output delay", raw["output_delay_ns"]),
            (r"^set_input_transition (\S+) \[all_inputs\]$", "input transition", raw["input_transition_ns"]),
            (r"^set_load (\S+) \[all_outputs\]$", "output load", raw["output_load_pf"]),
            (r"^set_max_transition (\S+) \[current_design\]$", "max transition", raw["max_transition_ns"]),
            (r"^set_max_capacitance (\S+) \[current_design\]$", "max capacitance", raw["max_capacitance_pf"]),
            (r"^set_max_fanout (\S+) \[current_design\]$", "max fanout", raw["max_fanout"]),
            # for the flow's repairs: the strictest corner's derates (each corner's STA sets its own after)
            (r"^set_timing_derate -early (\S+)$", "strictest early derate", min(d["early"] for d in raw["derate"].values())),
            (r"^set_timing_derate -late (\S+)$", "strictest late derate", max(d["late"] for d in raw["derate"].values()))]


def _check_lines(text: str, where: str, lines: list, problems: list) -> None:
    for pattern, what, want in lines:
        got = _value(text, where, what, pattern, problems)
        if want is not None:
            _same_number(got, want, where, what, problems)
    for ln in text.splitlines():
        if ln.strip() and not ln.startswith("#") and not any(re.fullmatch(p[1:-1], ln) for p, _, _ in lines):
            problems.append(f"{where}: unchecked line {ln!r}")


def _path_is(got: str | None, want: Path, where: str, what: str, problems: list) -> None:
    if got is not None and Path(got) != want:
        problems.append(f"{where}: {what} {got} is not {want}")


def compare(folder: Path, res: Path, run_dir: Path | None = None) -> list[str]:
    """Every value of FOLDER's psg_blk.sdc, rcx_<corner>.tcl and sta_<corner>.tcl against params/block.yaml
    (RES: the routed results folder the scripts read; RUN_DIR: the folder they were written for, FOLDER unless
    they are copies); [] when all agree."""
    raw, problems = _raw(), []
    run_dir = run_dir or folder
    sdc = folder / f"{NAME}.sdc"
    if not sdc.is_file():
        return [f"no {sdc}"]
    _check_lines(sdc.read_text(), sdc.name, _sdc_lines(raw), problems)
    spef = {c: run_dir / f"{NAME}_{c}.spef" for c in LIBERTY}
    for corner, suffix in LIBERTY.items():
        rcx, sta = folder / f"rcx_{corner}.tcl", folder / f"sta_{corner}.tcl"
        if not rcx.is_file() or not sta.is_file():
            problems.append(f"{corner}: no {rcx.name} or {sta.name}")
            continue
        t = rcx.read_text()
        _check_lines(t, rcx.name, [(r"^read_db (\S+)$", "routed database", None),
                                   (r"^define_process_corner -ext_model_index 0 X$", "process corner", None),
                                   (r"^extract_parasitics -ext_model_file (\S+)$", "rules file", None),
                                   (r"^write_spef (\S+)$", "SPEF written", None), (r"^exit$", "exit", None)], problems)
        _path_is(_value(t, rcx.name, "rules file", r"^extract_parasitics -ext_model_file (\S+)$", []),
                 RCX_DIR / raw["rc_rules"][corner], rcx.name, "rules file", problems)
        _path_is(_value(t, rcx.name, "SPEF", r"^write_spef (\S+)$", []), spef[corner], rcx.name, "SPEF", problems)
        _path_is(_value(t, rcx.name, "db", r"^read_db (\S+)$", []), res / "6_final.odb", rcx.name, "routed database",
                 problems)
        t = sta.read_text()
        d = raw["derate"][corner]
        _check_lines(t, sta.name, [
            (r"^read_liberty (\S+/sg13g2_stdcell_\S+\.lib)$", "kit Liberty", None),
            (r"^read_liberty (\S+/psg_\S+\.lib)$", "our Liberty", None),
            (r"^read_db (\S+)$", "routed database", None), (r"^read_sdc (\S+)$", "SDC", None),
            (r"^set_propagated_clock \[all_clocks\]$", "propagated clock", None),
            (r"^set_timing_derate -early (\S+)$", "early derate", d["early"]),
            (r"^set_timing_derate -late (\S+)$", "late derate", d["late"]),
            (r"^read_spef (\S+)$", "SPEF read", None),
            (r'^puts "PSG setup \[sta::worst_slack_cmd max\]"$', "setup slack", None),
            (r'^puts "PSG hold \[sta::worst_slack_cmd min\]"$', "hold slack", None),
            (r"^report_check_types -max_slew -max_capacitance -max_fanout -violators$", "violators", None),
            *((rf'^puts "PSG {k} \[sta::{k}_violation_count\]"$', k, None) for k in block.LIMIT_KINDS),
            (r"^exit$", "exit", None)], problems)
        _path_is(_value(t, sta.name, "kit Liberty", r"^read_liberty (\S+/sg13g2_stdcell_\S+\.lib)$", []),
                 paths.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{suffix}.lib", sta.name,
                 "kit Liberty", problems)
        _path_is(_value(t, sta.name, "our Liberty", r"^read_liberty (\S+/psg_\S+\.lib)$", []),
                 block.LIB / "liberty" / f"psg_{suffix}.lib", sta.name, "our Liberty", problems)
        _path_is(_value(t, sta.name, "SPEF", r"^read_spef (\S+)$", []), spef[corner], sta.name, "SPEF", problems)
        _path_is(_value(t, sta.name, "SDC", r"^read_sdc (\S+)$", []), run_dir / sdc.name, sta.name, "SDC", problems)
        _path_is(_value(t, sta.name, "db", r"^read_db (\S+)$", []), res / "6_final.odb", sta.name, "routed database",
                 problems)
    return problems


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """The block's SDC and per-corner scripts as psg.block writes them for a run in OUT (no flow run)."""
    out = tmp_path_factory.mktemp("block_constraints")
    res = out / "orfs" / "results"
    cfg = block.load()
    row, _, _ = block.row_placements(cfg)
    (out / f"{NAME}.sdc").write_text(block.sdc(cfg, row))
    for corner in block.CORNERS:
        (out / f"rcx_{corner}.tcl").write_text(block.rcx_script(res, out, NAME, corner, cfg["constraints"]))
        (out / f"sta_{corner}.tcl").write_text(block.sta_script(res, out, NAME, corner, cfg["constraints"]))
    return out, res


def test_generated_sdc_and_scripts_carry_the_parameters(generated):
    out, res = generated
    assert block.load()["name"] == NAME
    assert compare(out, res) == []


FAULT_IDS = sorted(f.id for f in faults.all_faults() if f.path.parent.name == "block_constraints")


def _target(fault_id: str) -> str:
    """The generated file a fault damages, by its id: sdc_* the SDC, sta_<corner>_* / rcx_<corner>_* that
    corner's STA / OpenRCX script."""
    kind, rest = fault_id.split("_", 1)
    if kind == "sdc":
        return f"{NAME}.sdc"
    return f"{kind}_{rest.split('_', 1)[0]}.tcl"


def test_every_generated_value_has_a_fault():
    """Each SDC command with a value, and each corner script's derates, SPEF, Liberty and rules file, has a fault."""
    assert len([f for f in FAULT_IDS if f.startswith("sdc_")]) == len([ln for ln in _sdc_lines(_raw()) if ln[2] is not None])
    assert {_target(f) for f in FAULT_IDS} >= {f"{NAME}.sdc", "sta_slow.tcl", "sta_fast.tcl", "rcx_slow.tcl",
                                               "rcx_fast.tcl"}


@pytest.mark.parametrize("fault_id", FAULT_IDS)
def test_one_value_changed_fails_the_comparison(generated, tmp_path, fault_id):
    out, res = generated
    ok = compare(out, res) == []
    copy = tmp_path / "copy"
    copy.mkdir()
    for f in out.iterdir():
        (copy / f.name).write_text(f.read_text())
    target = _target(fault_id)
    faults.apply(fault_id, out / target, copy / target)
    bad = compare(copy, res, run_dir=out)
    faults.record(fault_id, ok, bool(bad), "; ".join(bad)[:200] or "the copy agrees with params/block.yaml")
    assert ok
    assert bad and all(p.startswith(target) for p in bad), bad


# ---- parameters: one ParamError line naming what is wrong --------------------------------------------------------
def _load_with(tmp_path, edit) -> str:
    raw = yaml.safe_load(PARAMS.read_text())
    edit(raw["block"])
    f = tmp_path / "block.yaml"
    f.write_text(yaml.safe_dump(raw))
    with pytest.raises(ParamError) as exc:
        block.load(f)
    msg = str(exc.value)
    assert msg and "\n" not in msg, msg
    return msg


def test_missing_constraints_is_named(tmp_path):
    assert "missing key 'constraints'" in _load_with(tmp_path, lambda b: b.pop("constraints"))


@pytest.mark.parametrize("key", block.CONSTRAINT_KEYS)
def test_missing_constraint_is_named(tmp_path, key):
    assert f"missing key '{key}'" in _load_with(tmp_path, lambda b: b["constraints"].pop(key))


NUMBERS = ["clock_period_ns", "input_delay_ns", "output_delay_ns", "input_transition_ns", "output_load_pf",
           "max_transition_ns", "max_capacitance_pf"]


@pytest.mark.parametrize("bad", [-0.1, "0.8", None, True, float("nan")], ids=["negative", "string", "null", "bool", "nan"])
@pytest.mark.parametrize("key", NUMBERS)
def test_bad_number_is_named(tmp_path, key, bad):
    assert f"'{key}'" in _load_with(tmp_path, lambda b: b["constraints"].__setitem__(key, bad))


@pytest.mark.parametrize("path,bad,says", [
    (("clock_uncertainty_ns", "hold"), -0.01, "'hold' must be >= 0"),
    (("clock_uncertainty_ns", "setup"), "0.25", "'setup' must be a finite number"),
    (("derate", "slow", "late"), -1.05, "'late' must be > 0"),
    (("derate", "fast", "early"), "x", "'early' must be a finite number"),
    (("derate", "typ", "early"), 1.01, "derate.typ: early must be <= 1"),
    (("derate", "typ", "late"), 0.99, "derate.typ: early must be <= 1 and late >= 1"),
    (("max_fanout",), 0, "'max_fanout' must be a whole number >= 1"),
    (("max_fanout",), 8.5, "'max_fanout' must be a whole number >= 1"),
    (("max_transition_ns",), 0, "'max_transition_ns' must be > 0"),
    (("rc_rules", "slow"), "../ihp-sg13g2.max.magic.rules", "rc_rules.slow: must be a rules file name"),
    (("rc_rules", "fast"), 3, "rc_rules.fast: must be a rules file name"),
], ids=["hold_negative", "setup_string", "late_negative", "early_string", "early_over_1", "late_under_1",
        "fanout_zero", "fanout_fraction", "transition_zero", "rules_path", "rules_number"])
def test_bad_nested_value_is_named(tmp_path, path, bad, says):
    def edit(b):
        d = b["constraints"]
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = bad
    assert says in _load_with(tmp_path, edit)


@pytest.mark.parametrize("section", ["rc_rules", "derate"])
def test_unknown_or_missing_corner_is_named(tmp_path, section):
    def unknown(b):
        b["constraints"][section]["nominal"] = b["constraints"][section]["typ"]
    assert f"{section}: unknown corner 'nominal'" in _load_with(tmp_path, unknown)
    assert f"{section}: corner 'fast' missing" in _load_with(tmp_path, lambda b: b["constraints"][section].pop("fast"))


def test_unknown_constraint_key_is_named(tmp_path):
    assert "unknown key 'clock_ns'" in _load_with(tmp_path, lambda b: b["constraints"].__setitem__("clock_ns", 4.0))


# ---- the STA's violation lines -----------------------------------------------------------------------------------
GOOD = "PSG setup 2.4e-09\nPSG hold 1.2e-10\nPSG max_slew 0\nPSG max_capacitance 0\nPSG max_fanout 0\n"


def test_violation_counts_read():
    assert block.parse_checks(GOOD.replace("max_fanout 0", "max_fanout 3"), "sta_typ.log") == \
        {"max_slew": 0, "max_capacitance": 0, "max_fanout": 3}


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("PSG max_slew 0\n", ""), lambda t: t + "PSG max_capacitance 0\n",
    lambda t: t.replace("max_fanout 0", "max_fanout -1"), lambda t: t.replace("max_slew 0", "max_slew 1.5"),
    lambda t: t.replace("max_capacitance 0", "max_capacitance nan"), lambda t: t.replace("max_fanout 0", "max_fanout"),
], ids=["missing", "twice", "negative", "fraction", "nan", "empty"])
def test_violation_line_garbled_is_an_error(garble):
    with pytest.raises(block.StaError) as exc:
        block.parse_checks(garble(GOOD), "sta_typ.log")
    assert "sta_typ.log" in str(exc.value) and "\n" not in str(exc.value)


# ---- a corner with no SPEF or no figure fails alone (stand-in openroad, no flow run) -----------------------------
def _stub_openroad(folder: Path, spef: dict, sta: dict) -> None:
    """An `openroad` that, for rcx_<corner>.tcl, writes SPEF[corner] (None: writes nothing) where the script says,
    and for sta_<corner>.tcl prints STA[corner]."""
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / "openroad"
    f.write_text(f"#!{sys.executable}\nimport re, sys\nspef, sta = {spef!r}, {sta!r}\n"
                 "script = sys.argv[-1]; text = open(script).read()\n"
                 "corner = re.search(r'_(typ|slow|fast)\\.tcl$', script).group(1)\n"
                 "if '/rcx_' in script:\n"
                 "    if spef[corner] is not None:\n"
                 "        open(re.search(r'^write_spef (\\S+)$', text, re.M).group(1), 'w').write(spef[corner])\n"
                 "else:\n    print(sta[corner])\n")
    f.chmod(f.stat().st_mode | stat.S_IXUSR)


SPEF_OK = "*SPEF \"IEEE 1481-1998\"\n*D_NET net1 0.001\n*END\n"


@pytest.mark.parametrize("broken", ["rcx_writes_nothing", "rcx_writes_no_net", "sta_no_fanout_line", "rules_missing"])
@pytest.mark.parametrize("corner", list(block.CORNERS))
def test_one_corner_without_spef_or_figure_fails_alone(tmp_path, monkeypatch, corner, broken):
    cons = block.load()["constraints"]
    res = tmp_path / "res"
    res.mkdir()
    (res / "6_final.odb").write_text("")
    spef = {c: SPEF_OK for c in block.CORNERS}
    sta = {c: GOOD for c in block.CORNERS}
    if broken == "rcx_writes_nothing":
        spef[corner] = None
    elif broken == "rcx_writes_no_net":
        spef[corner] = "*SPEF \"IEEE 1481-1998\"\n"
    elif broken == "sta_no_fanout_line":
        sta[corner] = GOOD.replace("PSG max_fanout 0\n", "")
    else:
        monkeypatch.setattr(block, "RCX_DIR", tmp_path / "no_rules")
        for c in block.CORNERS:           # the others' rules files exist there
            if cons.rc_rules[c] != cons.rc_rules[corner]:
                (tmp_path / "no_rules").mkdir(exist_ok=True)
                (tmp_path / "no_rules" / cons.rc_rules[c]).write_text("")
    _stub_openroad(tmp_path / "bin", spef, sta)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    got = block.sta_corners(res, NAME, tmp_path, cons)
    lim = block.judge_limits(got)
    slack = block.judge_slack(got, {"setup": 0.0, "hold": 0.0})
    sharing = [c for c in block.CORNERS if cons.rc_rules[c] == cons.rc_rules[corner]] if broken == "rules_missing" \
        else [corner]
    assert not lim["pass"] and not slack["pass"]
    assert [p.split(":")[0] for p in lim["problems"]] == sharing, lim
    assert all(p.split(":")[0] in sharing for p in slack["problems"]), slack
    what = {"rcx_writes_nothing": "no SPEF", "rcx_writes_no_net": "no SPEF", "sta_no_fanout_line": "'PSG max_fanout'",
            "rules_missing": "no OpenRCX rules file"}[broken]
    assert all(what in p for p in lim["problems"]), lim
    for c in set(block.CORNERS) - set(sharing):
        assert "error" not in got[c] and got[c]["max_fanout"] == 0, got[c]


def test_no_routed_database_is_an_error_of_every_corner(tmp_path):
    got = block.sta_corners(tmp_path / "res", NAME, tmp_path, block.load()["constraints"])
    assert all("6_final.odb" in got[c]["error"] for c in block.CORNERS), got
    assert len(block.judge_limits(got)["problems"]) == 3
