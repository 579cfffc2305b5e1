"""Setting up on a fresh machine (issue 19): .ci/run's Debian install step (scripts/install_debian_packages.sh)
with a stand-in package manager, the machine's preconditions (scripts/check_tools.sh, `make tools`), the
kit's DRC/LVS scripts on the project's own venv, and one flow step with an empty HOME."""
import ast
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from psg import paths

INSTALL = ROOT / "scripts" / "install_debian_packages.sh"
CHECK = ROOT / "scripts" / "check_tools.sh"
BASICS = ("bash", "env", "sort", "tr", "id", "sed", "head", "cat", "chmod", "dirname")


def bin_with(tmp_path: Path, names, stand_ins: dict[str, str] | None = None) -> Path:
    """A folder to use as the whole PATH: links to NAMES (and the shell basics), plus stand-in scripts."""
    b = tmp_path / "bin"
    b.mkdir()
    for n in (*BASICS, *names):
        (b / n).symlink_to(shutil.which(n))
    for n, body in (stand_ins or {}).items():
        (b / n).write_text("#!/usr/bin/env bash\n" + body)
        (b / n).chmod(0o755)
    return b


# ---- the Debian install step ------------------------------------------------------------------
PRESENT = ("make", "git", "md5sum", "nproc", "taskset")          # everything but iverilog/vvp
APT_STAND_IN = '''echo "$*" >> "$(dirname "$0")/apt.log"
if [ "$1" = install ]; then
  for p in "$@"; do [ "$p" = iverilog ] && for c in iverilog vvp; do
    printf '#!/usr/bin/env bash\\n' > "$(dirname "$0")/$c"; chmod +x "$(dirname "$0")/$c"; done; done
fi
exit 0
'''


def install(b: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", str(INSTALL)], env={"PATH": str(b), "APT_GET": "apt-get", "SUDO": ""},
                          capture_output=True, text=True, timeout=120)


def test_missing_debian_command_is_installed_with_the_package_manager(tmp_path):
    b = bin_with(tmp_path, PRESENT, {"apt-get": APT_STAND_IN})
    r = install(b)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "installing Debian packages: iverilog" in r.stdout and "installed: iverilog" in r.stdout
    calls = (b / "apt.log").read_text().splitlines()
    assert calls[0] == "update -qq"
    assert calls[1].startswith("install ") and calls[1].split()[-1] == "iverilog"
    assert (b / "vvp").exists()
    again = install(b)                                   # idempotent: nothing missing, nothing called
    assert again.returncode == 0 and "every command present" in again.stdout
    assert len((b / "apt.log").read_text().splitlines()) == 2


def test_failing_install_stops_naming_the_packages(tmp_path):
    b = bin_with(tmp_path, PRESENT, {"apt-get": 'echo "$*" >> "$(dirname "$0")/apt.log"; exit 100\n'})
    r = install(b)
    assert r.returncode == 2
    assert r.stdout.splitlines()[-1] == "error: apt-get could not install: iverilog "


def test_install_that_leaves_the_command_missing_is_refused(tmp_path):
    b = bin_with(tmp_path, PRESENT, {"apt-get": "exit 0\n"})        # says yes, installs nothing
    r = install(b)
    assert r.returncode == 2 and "still missing: iverilog" in r.stdout


# ---- the machine's preconditions ----------------------------------------------------------------
TOOLS = ("magic", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog", "vvp")


def check(b: Path, **env) -> subprocess.CompletedProcess:
    base = {"PATH": str(b), "FLOW_HOME": os.environ.get("FLOW_HOME", ""), "PDK_ROOT": str(paths.PDK_ROOT),
            "PYTHON": sys.executable}
    return subprocess.run(["bash", str(CHECK)], env={**base, **env}, capture_output=True, text=True, timeout=120)


def test_preconditions_pass_on_this_machine(tmp_path):
    r = check(bin_with(tmp_path, TOOLS))
    assert r.returncode == 0 and r.stdout == "", r.stdout + r.stderr


@pytest.mark.parametrize("drop", ["openroad", "yosys", "vvp", "magic"])
def test_each_missing_tool_is_one_line(tmp_path, drop):
    r = check(bin_with(tmp_path, [t for t in TOOLS if t != drop]))
    assert r.returncode == 2
    assert r.stdout.splitlines() == [f"error: required tool '{drop}' not found on PATH"]


def test_missing_flow_kit_and_python_each_named(tmp_path):
    b = bin_with(tmp_path, TOOLS)
    empty = tmp_path / "empty"
    empty.mkdir()
    r = check(b, FLOW_HOME=str(empty), PDK_ROOT=str(empty), PYTHON="")
    assert r.returncode == 2
    lines = r.stdout.splitlines()
    assert len(lines) == 3
    assert "$FLOW_HOME" in lines[0] and str(empty) in lines[0]
    assert f"IHP SG13G2 kit not found at {empty}/ihp-sg13g2" in lines[1]
    assert "no Python 3.11 or newer" in lines[2]


def test_old_ngspice_and_old_python_refused(tmp_path):
    stand_ins = {"ngspice": 'echo "** ngspice-44 : Circuit level simulation program"\n',
                 "python3.10": 'exit 1\n'}                # a Python older than 3.11 fails the version test
    b = bin_with(tmp_path, [t for t in TOOLS if t != "ngspice"], stand_ins)
    r = check(b, PYTHON=str(b / "python3.10"))
    assert r.returncode == 2
    assert r.stdout.splitlines() == ["error: ngspice 45 or newer needed (found: 44)",
                                     f"error: {b / 'python3.10'} is not Python 3.11 or newer with the venv module"]


# ---- the kit's DRC/LVS scripts run on the project's venv -----------------------------------------
def top_imports(script: Path) -> set[str]:
    mods = set()
    for node in ast.walk(ast.parse(script.read_text())):
        if isinstance(node, ast.Import):
            mods |= {a.name.split(".")[0] for a in node.names}
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            mods.add(node.module.split(".")[0])
    return mods


@pytest.mark.parametrize("script", [paths.RUN_DRC, paths.RUN_LVS], ids=["run_drc", "run_lvs"])
def test_kit_scripts_import_only_what_the_venv_has(script):
    """The kit's run_drc.py/run_lvs.py run on paths.KIT_PYTHON (this venv): every module they import is here
    (today klayout.db and the standard library; a kit that adds pandas would fail this test)."""
    import importlib.util
    assert Path(paths.KIT_PYTHON).resolve() == Path(sys.executable).resolve() or "PSG_KIT_PYTHON" in os.environ
    missing = sorted(m for m in top_imports(script) if importlib.util.find_spec(m) is None)
    assert not missing, f"{script.name} imports {missing}, not in the venv (requirements.txt)"


def test_import_reader_sees_a_missing_module(tmp_path):
    import importlib.util
    s = tmp_path / "kit_script.py"
    s.write_text("import os\nimport pandas_that_is_not_here as pd\nfrom klayout import db\n")
    assert top_imports(s) == {"os", "pandas_that_is_not_here", "klayout"}
    assert importlib.util.find_spec("pandas_that_is_not_here") is None


# ---- an empty HOME: the tool check and one small flow step ---------------------------------------
def test_tool_check_and_one_cell_signed_off_with_an_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home), PSG_BUILD=str(tmp_path / "build"))
    env.pop("XDG_CACHE_HOME", None)
    env.pop("XDG_CONFIG_HOME", None)
    r = subprocess.run(["make", "--no-print-directory", "tools"], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0 and r.stdout == "", r.stdout + r.stderr
    r = subprocess.run([sys.executable, "-m", "psg.build", "cells", "--cells", "psg_bias_mirror",
                        "--checks", "drc,lvs", "--jobs", "1"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=1800)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    rep = json.loads((tmp_path / "build" / "cells" / "psg_bias_mirror" / "report.json").read_text())
    assert rep["drc"]["errors"] == 0 and rep["lvs"]["match"]
