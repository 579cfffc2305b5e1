"""A newcomer's first run (issue 12 item 6): errors name the parameter file actually given, and
`make tools` checks the tools before the venv is built."""
from __future__ import annotations

import os
import re
import subprocess
import sys

import yaml

from conftest import CASES, ROOT, load_case, mutate


def _other_file(tmp_path):
    d = mutate(yaml.safe_load((ROOT / "params" / "dmp8_9.yaml").read_text()), load_case(CASES / "dmp_bad_stage.yaml"))
    f = tmp_path / "other.yaml"
    f.write_text(yaml.safe_dump(d))
    return f


def test_bad_biased_stage_names_the_given_file(tmp_path):
    f = _other_file(tmp_path)
    env = dict(os.environ, PSG_BUILD=str(tmp_path / "build"))
    r = subprocess.run([sys.executable, "-m", "psg.prescaler", "--params", str(f)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 2, r.stdout + r.stderr
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith(f"error: {f}:"), err
    assert "'d8'" in err[0] and "dmp8_9.yaml" not in err[0], err
    assert not (tmp_path / "build" / "psg_dmp8_9").exists()


def test_tool_check_runs_before_the_venv():
    """make -n -B (every recipe, in order, nothing run): the tool check (scripts/check_tools.sh) comes before
    `python -m venv`, and the script names every tool the flow calls."""
    r = subprocess.run(["make", "-n", "-B", "slices"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    tools = next(k for k, ln in enumerate(lines) if "scripts/check_tools.sh" in ln)
    venv = next(k for k, ln in enumerate(lines) if re.search(r"-m venv\b", ln))
    assert tools < venv, lines
    script = (ROOT / "scripts" / "check_tools.sh").read_text()
    loop = re.search(r"for tool in ([^;]*);", script).group(1).split()
    assert {"magic", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog", "vvp"} <= set(loop), loop
