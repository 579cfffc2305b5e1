"""Where things are: the repository, build/, the kit, and the external tools."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = Path(os.environ.get("PSG_PARAMS", ROOT / "params"))  # PSG_PARAMS: another parameter set
BUILD = Path(os.environ.get("PSG_BUILD", ROOT / "build"))
QA = ROOT / "qa"
MAGIC_DIR = ROOT / "magic"
BENCH = ROOT / "bench"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
LYP = KLAYOUT_TECH / "sg13g2.lyp"
RULES_JSON = KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
STDCELL_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# The kit's run_drc.py / run_lvs.py need klayout+pandas+docopt; this interpreter has them.
KIT_PYTHON = Path(os.environ.get("PSG_KIT_PYTHON", "/opt/eda/bin/python"))


def params_dir() -> Path:
    return PARAMS


class MissingTool(RuntimeError):
    """A tool or kit file the flow needs is absent."""


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise MissingTool(f"required tool '{name}' not found on PATH")
    return path


def require_file(path: Path, what: str) -> Path:
    if not Path(path).exists():
        raise MissingTool(f"{what} not found: {path}")
    return Path(path)


def check_environment() -> list[str]:
    """Return a list of problems (empty when every tool and kit file is there)."""
    problems = []
    if os.environ.get("PDK", "ihp-sg13g2") != "ihp-sg13g2":
        problems.append(f"PDK is '{os.environ.get('PDK')}', must be ihp-sg13g2")
    for tool in ("magic", "ngspice", "klayout"):
        if shutil.which(tool) is None:
            problems.append(f"required tool '{tool}' not found on PATH")
    for path, what in ((KIT, "IHP SG13G2 kit ($PDK_ROOT/ihp-sg13g2)"), (LYP, "kit layer file"),
                       (RULES_JSON, "kit DRC rule values"), (RUN_DRC, "kit run_drc.py"),
                       (RUN_LVS, "kit run_lvs.py"), (MAGICRC, "kit magicrc"),
                       (SPICEINIT, "kit .spiceinit"), (KIT_PYTHON, "kit python (/opt/eda/bin/python)")):
        if not Path(path).exists():
            problems.append(f"{what} not found: {path}")
    return problems
