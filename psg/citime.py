"""The time table of a `.ci/run`: its wall time and cores (build/measured/ci_time.json) and the
slowest tests (pytest's junit xml). One row per core count: a 2-core run and an all-cores run each
keep their latest figures (rows of other core counts are carried over from the committed table); the
slowest-step table is the latest run's.

    python -m psg.citime                              # .ci/run: build/measured/ci-time.md
    python -m psg.citime --report reports/ci-time.md  # make ci-time-report: the committed table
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
BUDGET_MIN = 60          # the project's budget for the full check on 2 cores (README, issue 12)
SLOWEST = 15


def slowest(junit: Path, n: int = SLOWEST) -> list[tuple[str, float]]:
    root = ET.parse(junit).getroot()
    cases = [(f"{c.get('classname', '')}::{c.get('name', '')}", float(c.get("time", 0))) for c in root.iter("testcase")]
    return sorted(cases, key=lambda kv: -kv[1])[:n]


def counts(junit: Path) -> dict[str, int]:
    root = ET.parse(junit).getroot()
    suites = [root] if root.tag == "testsuite" else list(root.iter("testsuite"))
    out = {k: 0 for k in ("tests", "failures", "errors", "skipped")}
    for s in suites:
        for k in out:
            out[k] += int(s.get(k, 0))
    return out


def _commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def _rows(text: str) -> dict[int, str]:
    """Existing rows of the times table, by core count."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\| (\d+) \|", line)
        if m:
            out[int(m.group(1))] = line
    return out


def write(measured: Path, report: Path, rows_from: Path | None = None) -> str:
    """Write REPORT from the run in MEASURED; rows of other core counts come from ROWS_FROM (default:
    REPORT itself)."""
    run = json.loads((measured / "ci_time.json").read_text())
    junit = measured / "junit.xml"
    c = counts(junit)
    passed = c["tests"] - c["failures"] - c["errors"] - c["skipped"]
    base = rows_from or report
    rows = _rows(base.read_text()) if base.exists() else {}
    minutes = run["seconds"] / 60
    within = "yes" if minutes <= BUDGET_MIN else "NO"
    rows[run["cores"]] = (f"| {run['cores']} | {run['seconds'] // 60} min {run['seconds'] % 60} s | "
                          f"{passed} passed, {c['failures'] + c['errors']} failed, {c['skipped']} skipped | "
                          f"exit {run['make_test_status']} | {run.get('commit') or _commit()} | "
                          f"{within if run['cores'] <= 2 else '-'} |")
    L = ["# Time of the full check (`.ci/run`)", "",
         f"Written by `python -m psg.citime` from a `.ci/run`'s own clock and pytest's junit file (`.ci/run` "
         f"writes build/measured/ci-time.md; `make ci-time-report` refreshes this committed copy). Budget: {BUDGET_MIN} min on 2 cores (run as `taskset -c 0,1 .ci/run` on a clean clone); "
         f"CI's hard limit is 120 min.", "",
         "| cores | wall time | tests | make test | commit | within budget (2 cores) |", "|---|---|---|---|---|---|"]
    L += [rows[k] for k in sorted(rows)]
    L += ["", f"Slowest tests of the latest run ({run['cores']} cores; with -n {run['cores']} they overlap):", "",
          "| test | seconds |", "|---|---|"]
    L += [f"| `{name}` | {t:.0f} |" for name, t in slowest(junit)]
    text = "\n".join(L) + "\n"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    return text


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.citime", description=__doc__)
    ap.add_argument("--measured", default=str(paths.BUILD / "measured"))
    ap.add_argument("--report", default=None,
                    help="the table to write (default: <measured>/ci-time.md; the committed one: reports/ci-time.md)")
    a = ap.parse_args(argv)
    measured = Path(a.measured)
    for f in ("ci_time.json", "junit.xml"):
        if not (measured / f).exists():
            print(f"error: {measured / f} missing: run .ci/run first", file=sys.stderr)
            return 2
    print(write(measured, Path(a.report) if a.report else measured / "ci-time.md", COMMITTED))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
