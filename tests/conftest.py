import json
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
# a session fails when it modified a tracked file or left a new unignored one (tests/tracked_guard.py)
pytest_plugins = ["tracked_guard"]
# the build folder of whoever called the tests; its measured/ collects every worker's records
CALLER_BUILD = Path(os.environ.get("PSG_BUILD", ROOT / "build")).resolve()


@pytest.hookimpl(trylast=True)
def pytest_configure(config):
    """Every worker builds into its own folder under pytest's basetemp, so no two workers share a run
    folder and no test reads what an earlier run left in build/; the records the targets table reads
    (psg.targets.record) still go to the caller's build/measured/. Runs before the test modules import
    psg (psg.paths reads PSG_BUILD once)."""
    os.environ.setdefault("PSG_MEASURED", str(CALLER_BUILD / "measured"))
    os.environ["PSG_BUILD"] = str(config._tmp_path_factory.getbasetemp() / "build")


# ---- longest first: xdist hands the tests out in collection order ----------------------------------------
DURATIONS = CASES / "durations.json"     # seconds per test id of the last committed 2-core run (make ci-time-report)


def _group(item) -> str | None:
    mark = item.get_closest_marker("xdist_group")
    return str(mark.args[0]) if mark and mark.args else None


def longest_first(items: list, seconds: dict[str, float]) -> list:
    """ITEMS ordered by their expected time, longest first; the tests of one xdist group go together, as
    long as their sum; a test the table does not hold counts 0 s; ties keep the collection order."""
    group_total: dict[str, float] = {}
    for it in items:
        g = _group(it)
        if g:
            group_total[g] = group_total.get(g, 0.0) + seconds.get(it.nodeid, 0.0)

    def expected(it) -> tuple[float, str]:
        g = _group(it)
        return (-(group_total[g] if g else seconds.get(it.nodeid, 0.0)), g or "")
    return sorted(items, key=expected)


def pytest_collection_modifyitems(config, items):
    seconds = json.loads(DURATIONS.read_text()) if DURATIONS.exists() else {}
    items[:] = longest_first(items, seconds)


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


# ---- the damage suite's table of this session: build/measured/damage.md (reports/damage.md: make damage) ----
def _controller(config) -> bool:
    return not hasattr(config, "workerinput")


def pytest_sessionstart(session):
    """The fault records (tests/faults.py) of this session only: the table never shows an earlier run's."""
    if _controller(session.config):
        import faults
        shutil.rmtree(faults.records_dir(), ignore_errors=True)


def require_tools(*names: str, spiceinit: bool = False) -> None:
    """Fail (not skip) when a tool the test needs is absent: `make tools` names every missing one."""
    from psg import paths
    missing = [n for n in names if shutil.which(n) is None]
    if spiceinit and not paths.SPICEINIT.exists():
        missing.append(f"the kit's ngspice .spiceinit ({paths.SPICEINIT})")
    if missing:
        pytest.fail("required tool(s) missing: " + ", ".join(missing) + " (run `make tools` for the full list)",
                    pytrace=False)


PASSED: set[str] = set()      # node ids whose call passed, on the controller (xdist sends every report there)


def pytest_runtest_logreport(report):
    if report.when == "call" and report.passed:
        PASSED.add(report.nodeid)


def unrecorded_faults(faults_list, passed: set[str], recorded: set[str]) -> list[str]:
    """Faults whose test passed in this session without recording them: their check never ran on the copy."""
    return [f"{f.id}: {f.test} passed without recording it" for f in faults_list if f.id not in recorded
            and any(n == f.test or n.startswith(f.test + "[") for n in passed)]


def pytest_sessionfinish(session, exitstatus):
    """The table of every planted fault, with this session's verdicts (a fault whose test did not run is a
    NOT RUN row), when the session ran any of them; a fault whose test passed without a record fails the run."""
    if not _controller(session.config):
        return
    import faults
    recs = faults.read_records()
    if recs:
        faults.write_table(faults.records_dir().parent / "damage.md")
    missing = unrecorded_faults(faults.all_faults(), PASSED, set(recs))
    for m in missing:
        print(f"\nerror: planted fault {m}", file=sys.stderr)
    if missing and session.exitstatus == 0:
        session.exitstatus = 1
