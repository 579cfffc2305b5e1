"""Where things are: the repository, build/, the kit, and the external tools."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = Path(os.environ.get("PSG_PARAMS", ROOT / "params"))  # PSG_PARAMS: another parameter set
BUILD = Path(os.environ.get("PSG_BUILD", ROOT / "build"))
QA = ROOT / "qa"
MAGIC_DIR = ROOT / "magic"
BENCH = ROOT / "bench"

KIT_NAME = "ihp-sg13g2"                 # the one process kit this generator runs on
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / KIT_NAME
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
LYP = KLAYOUT_TECH / "sg13g2.lyp"
RULES_JSON = KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
STDCELL_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# The kit's run_drc.py / run_lvs.py import klayout.db and the standard library only: the project's venv
# (klayout pinned to the binary's version in requirements.txt) runs them (tests/test_setup.py checks it).
KIT_PYTHON = Path(os.environ.get("PSG_KIT_PYTHON", sys.executable))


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


class WrongKit(RuntimeError):
    """PDK names a kit this machine does not have, or the kit is not under PDK_ROOT."""


def select_kit() -> str:
    """Point PDK at ihp-sg13g2 before anything is read or written; return a one-line note when it was changed.

    PDK unset, or naming another kit installed under PDK_ROOT (a machine-wide default for other projects):
    PDK is set to ihp-sg13g2 for this process and its tools, and the note says so. PDK naming no kit under
    PDK_ROOT (a typo, or a kit not on this machine), or ihp-sg13g2 missing under PDK_ROOT: WrongKit."""
    asked = os.environ.get("PDK")
    if asked not in (None, "", KIT_NAME) and not (PDK_ROOT / asked).is_dir():
        raise WrongKit(f"PDK is '{asked}', which is not a kit under PDK_ROOT={PDK_ROOT}; this generator runs on "
                       f"{KIT_NAME} (unset PDK or set PDK={KIT_NAME})")
    if not (KIT / "libs.tech").is_dir():
        raise WrongKit(f"the {KIT_NAME} kit is not under PDK_ROOT={PDK_ROOT} (no {KIT}/libs.tech): "
                       f"set PDK_ROOT to the folder that holds {KIT_NAME}")
    os.environ["PDK"] = KIT_NAME
    if asked == KIT_NAME:
        return ""
    return f"note: PDK was {'unset' if not asked else repr(asked)}; using {KIT_NAME} (the kit this generator runs on)"


def runs_on_kit(main):
    """Decorator for an entry point's main(): the kit is chosen (select_kit) before the entry point reads or
    writes anything; a wrong kit is one line on stderr and exit status 2."""
    import functools

    @functools.wraps(main)
    def wrapped(*args, **kwargs):
        try:
            note = select_kit()
        except WrongKit as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 2
        if note:
            print(note, file=sys.stderr)
        return main(*args, **kwargs)
    return wrapped


def check_environment() -> list[str]:
    """Return a list of problems (empty when every tool and kit file is there)."""
    problems = []
    for tool in ("magic", "ngspice", "klayout"):
        if shutil.which(tool) is None:
            problems.append(f"required tool '{tool}' not found on PATH")
    for path, what in ((KIT, "IHP SG13G2 kit ($PDK_ROOT/ihp-sg13g2)"), (LYP, "kit layer file"),
                       (RULES_JSON, "kit DRC rule values"), (RUN_DRC, "kit run_drc.py"),
                       (RUN_LVS, "kit run_lvs.py"), (MAGICRC, "kit magicrc"),
                       (SPICEINIT, "kit .spiceinit"), (KIT_PYTHON, "the interpreter for the kit's scripts")):
        if not Path(path).exists():
            problems.append(f"{what} not found: {path}")
    return problems
