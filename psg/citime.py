"""The time table of a `.ci/run`: its wall time, cores and the machine's load (build/measured/ci_time.json),
the sum of the tests' own times and the slowest tests (pytest's junit xml). One row per core count and
load: a 2-core run with the machine's other cores loaded, a quiet 2-core run and an all-cores run each
keep their latest figures (the other rows are carried over from the committed table); the
slowest-test table is the latest run's.

    python -m psg.citime                              # .ci/run: build/measured/ci-time.md
    python -m psg.citime --report reports/ci-time.md  # the committed table
    python -m psg.citime --durations tests/cases/durations.json   # make ci-time-report: the run's test
                                                      # times, which make test reads to start the longest first

The load: .ci/run reads every core's time counters (/proc/stat) once a minute while make test runs, and
its own affinity (taskset). The busy share of the cores outside that affinity, from the first sample to
the last, says what the machine's other programs used: OTHERS_LOADED of it or more is a 'loaded' run,
under OTHERS_QUIET a 'quiet' one, between the two 'partly loaded'.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from . import paths

COMMITTED = paths.ROOT / "reports" / "ci-time.md"
BUDGET_MIN = 60          # the project's budget for the full check on 2 cores (README)
TEST_SUM_BUDGET_MIN = 110   # and for the sum of its tests' own times on 2 cores (README)
SLOWEST = 15
CONDITIONS = ("loaded", "partly loaded", "quiet", "load not sampled")
OTHERS_LOADED = 0.5      # busy share of the cores outside the run: at or above, the run was 'loaded'
OTHERS_QUIET = 0.1       # below, 'quiet'


def cases(junit: Path) -> list[tuple[str, float]]:
    """(test id as pytest writes it, seconds) of every test case of a junit file."""
    root = ET.parse(junit).getroot()
    out = []
    for c in root.iter("testcase"):
        cls, name = c.get("classname", ""), c.get("name", "")
        out.append((cls.replace(".", "/") + ".py::" + name if cls else name, float(c.get("time", 0))))
    return out


def slowest(junit: Path, n: int = SLOWEST) -> list[tuple[str, float]]:
    return sorted(cases(junit), key=lambda kv: -kv[1])[:n]


def test_seconds(junit: Path) -> float:
    return sum(t for _, t in cases(junit))


def counts(junit: Path) -> dict[str, int]:
    root = ET.parse(junit).getroot()
    suites = [root] if root.tag == "testsuite" else list(root.iter("testsuite"))
    out = {k: 0 for k in ("tests", "failures", "errors", "skipped")}
    for s in suites:
        for k in out:
            out[k] += int(s.get(k, 0))
    return out


def cpu_list(text: str) -> set[int]:
    """'0,1' or '0-3,6' (taskset's list) as a set of core numbers."""
    out: set[int] = set()
    for part in filter(None, (text or "").replace(" ", "").split(",")):
        lo, _, hi = part.partition("-")
        out |= set(range(int(lo), int(hi or lo) + 1))
    return out


def busy_shares(samples: str) -> dict[int, float]:
    """{core: busy share} between the first and the last sample of /proc/stat's cpuN lines (busy: every
    counter but idle and iowait)."""
    blocks, cur = [], None
    for line in samples.splitlines():
        if line.startswith("sample "):
            cur = {}
            blocks.append(cur)
        elif line.startswith("cpu") and cur is not None:
            name, *vals = line.split()
            cur[int(name[3:])] = [int(v) for v in vals]
    blocks = [b for b in blocks if b]
    if len(blocks) < 2:
        return {}
    first, last = blocks[0], blocks[-1]
    out = {}
    for cpu in sorted(set(first) & set(last)):
        d = [b - a for a, b in zip(first[cpu], last[cpu])]
        total, idle = sum(d), d[3] + (d[4] if len(d) > 4 else 0)
        out[cpu] = (total - idle) / total if total > 0 else 0.0
    return out


def others_busy(run: dict) -> float | None:
    """Mean busy share of the machine's cores outside the run's affinity; None when not measured or none."""
    shares, mine = run.get("core_busy") or {}, cpu_list(run.get("run_cpus", ""))
    others = [v for k, v in shares.items() if int(k) not in mine]
    return round(sum(others) / len(others), 6) if others and mine else None


def condition(run: dict) -> str:
    """'loaded', 'partly loaded' or 'quiet' from the busy share of the cores outside the run."""
    b = others_busy(run)
    if b is None:
        return "load not sampled"
    return "loaded" if b >= OTHERS_LOADED else ("quiet" if b < OTHERS_QUIET else "partly loaded")


def load_text(run: dict) -> str:
    b = others_busy(run)
    how = f" ({run['load_note']})" if run.get("load_note") else ""
    if b is None:
        return "load not sampled" + how
    n = len(run["core_busy"]) - len(cpu_list(run["run_cpus"]))
    return f"{condition(run)}: the other {n} of {len(run['core_busy'])} cores {100 * b:.0f} % busy{how}"


def _commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def _rows(text: str) -> dict[tuple[int, str], str]:
    """Existing rows of the times table, by core count and load condition."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\| (\d+) \| ([a-z ]+?)(?: ?[:(][^|]*)? \|", line)
        if m and m.group(2) in CONDITIONS:
            out[(int(m.group(1)), m.group(2))] = line
    return out


def _mins(seconds: float) -> str:
    s = int(round(seconds))
    return f"{s // 60} min {s % 60} s"


def write(measured: Path, report: Path, rows_from: Path | None = None, load_note: str | None = None) -> str:
    """Write REPORT from the run in MEASURED; rows of other core counts and loads come from ROWS_FROM
    (default: REPORT itself). LOAD_NOTE: what made the load, as whoever ran it states it."""
    run = record(measured, load_note)
    junit = measured / "junit.xml"
    c = counts(junit)
    passed = c["tests"] - c["failures"] - c["errors"] - c["skipped"]
    tsum = round(test_seconds(junit), 3)      # at junit's step (1 ms): the figure the budget judges, as written
    base = rows_from or report
    rows = _rows(base.read_text()) if base.exists() else {}
    two = run["cores"] <= 2
    within = ("yes" if run["seconds"] <= BUDGET_MIN * 60 and tsum <= TEST_SUM_BUDGET_MIN * 60 else "NO") if two else "-"
    rows[(run["cores"], condition(run))] = (
        f"| {run['cores']} | {load_text(run)} | {_mins(run['seconds'])} | {_mins(tsum)} | "
        f"{passed} passed, {c['failures'] + c['errors']} failed, {c['skipped']} skipped | "
        f"exit {run['make_test_status']} | {run.get('commit') or _commit()} | {within} |")
    L = ["# Time of the full check (`.ci/run`)", "",
         "Written by `python -m psg.citime` from a `.ci/run`'s own clock, its load samples and pytest's junit file "
         "(`.ci/run` writes build/measured/ci-time.md; `make ci-time-report` refreshes this committed copy and "
         "tests/cases/durations.json, the test times make test reads to start the longest tests first). "
         f"Budget on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone): {BUDGET_MIN} min of wall time and "
         f"{TEST_SUM_BUDGET_MIN} min for the sum of the tests' own times; CI's hard limit is 120 min. Load: how "
         f"busy the cores outside the run's affinity were during make test (/proc/stat sampled every minute): "
         f"'loaded' at {100 * OTHERS_LOADED:.0f} % or more, 'quiet' under {100 * OTHERS_QUIET:.0f} %.", "",
         "| cores | machine load | wall time | sum of test times | tests | make test | commit | within budget (2 cores) |",
         "|---|---|---|---|---|---|---|---|"]
    L += [rows[k] for k in sorted(rows, key=lambda k: (k[0], CONDITIONS.index(k[1])))]
    L += ["", f"Slowest tests of the latest run ({run['cores']} cores, {condition(run)}; with -n {run['cores']} "
              f"they overlap):", "", "| test | seconds |", "|---|---|"]
    L += [f"| `{name}` | {t:.0f} |" for name, t in slowest(junit)]
    text = "\n".join(L) + "\n"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    return text


def record(measured: Path, load_note: str | None = None) -> dict:
    """ci_time.json with the sum of the tests' own times (the targets read it: ci_test_time_sum_2core) and
    each core's busy share from cpu_samples.txt added."""
    f = measured / "ci_time.json"
    run = json.loads(f.read_text())
    run["test_seconds"] = round(test_seconds(measured / "junit.xml"), 3)     # junit's step: as the table judges it
    samples = measured / "cpu_samples.txt"
    run["core_busy"] = {str(k): round(v, 3) for k, v in busy_shares(samples.read_text()).items()} \
        if samples.exists() else {}
    run["load"] = condition(run)
    if load_note:
        run["load_note"] = load_note
    f.write_text(json.dumps(run) + "\n")
    return run


def write_durations(measured: Path, out: Path) -> int:
    """The run's seconds per test id, sorted by id (tests/conftest.py orders the next runs by them)."""
    times = {name: round(t, 1) for name, t in sorted(cases(measured / "junit.xml"))}
    out.write_text(json.dumps(times, indent=0) + "\n")
    return len(times)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.citime", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--measured", default=str(paths.BUILD / "measured"))
    ap.add_argument("--report", default=None,
                    help="the table to write (default: <measured>/ci-time.md; the committed one: reports/ci-time.md)")
    ap.add_argument("--durations", default=None, help="write the run's test times to this json file instead")
    ap.add_argument("--load-note", default=None, help="what loaded the machine's other cores (shown in the row)")
    a = ap.parse_args(argv)
    measured = Path(a.measured)
    for f in ("ci_time.json", "junit.xml"):
        if not (measured / f).exists():
            print(f"error: {measured / f} missing: run .ci/run first", file=sys.stderr)
            return 2
    if a.durations:
        print(f"wrote {write_durations(measured, Path(a.durations))} test times to {a.durations}")
        return 0
    print(write(measured, Path(a.report) if a.report else measured / "ci-time.md", COMMITTED, a.load_note))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
