import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
os.environ["PDK"] = "ihp-sg13g2"
sys.path.insert(0, str(ROOT))


def mutate(data: dict, case: dict) -> dict:
    """Apply a case file's 'drop: a.b' / 'set: {a.b: v}' to a parameter mapping."""
    def walk(d, dotted):
        parts = dotted.split(".")
        for p in parts[:-1]:
            d = d[p]
        return d, parts[-1]
    if "drop" in case:
        d, k = walk(data, case["drop"])
        del d[k]
    for dotted, value in (case.get("set") or {}).items():
        d, k = walk(data, dotted)
        d[k] = value
    return data


@pytest.fixture
def params_copy(tmp_path):
    """A private copy of params/ to break, and a private build folder."""
    p = tmp_path / "params"
    shutil.copytree(ROOT / "params", p)
    b = tmp_path / "build"
    b.mkdir()
    return p, b


def run_cli(args, params_dir=None, build_dir=None, path=None):
    env = dict(os.environ)
    if params_dir:
        env["PSG_PARAMS"] = str(params_dir)
    if build_dir:
        env["PSG_BUILD"] = str(build_dir)
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "psg.build", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=900)


def load_case(path: Path) -> dict:
    return yaml.safe_load(path.read_text())


# ---- the damage suite's report (reports/damage.md) is written from this session's runs ----------
def _controller(config) -> bool:
    return not hasattr(config, "workerinput")


def pytest_sessionstart(session):
    if _controller(session.config):
        from psg.verify import damage
        shutil.rmtree(damage.WORK, ignore_errors=True)


def require_tools(*names: str, spiceinit: bool = False) -> None:
    """Fail (not skip) when a tool the test needs is absent: `make tools` names every missing one."""
    from psg import paths
    missing = [n for n in names if shutil.which(n) is None]
    if spiceinit and not paths.SPICEINIT.exists():
        missing.append(f"the kit's ngspice .spiceinit ({paths.SPICEINIT})")
    if missing:
        pytest.fail("required tool(s) missing: " + ", ".join(missing) + " (run `make tools` for the full list)",
                    pytrace=False)


def pytest_sessionfinish(session, exitstatus):
    if not _controller(session.config):
        return
    import json
    from psg.verify import damage
    found = {p.parent.name: json.loads(p.read_text()) for p in damage.WORK.glob("*/result.json")}
    if set(found) == set(damage.BY_ID):
        damage.write_report(list(found.values()))
