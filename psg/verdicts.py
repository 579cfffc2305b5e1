"""Reading the verdicts of a report: a section that is missing, or that has no `pass` of its own, is no
verdict, and no verdict is a failure (never a pass by default).

    ok, problems = verdicts.judge(rep, ("drc", "lvs", "pex"))

Imports nothing of the project, so any module (the cell build, the block, the prescaler) can use it.
"""
from __future__ import annotations

from typing import Iterable


def problem(rep: dict, key: str) -> str | None:
    """None when REP[KEY] is a section whose `pass` is True; else one line saying why it does not pass."""
    sec = rep.get(key) if isinstance(rep, dict) else None
    if not isinstance(sec, dict):
        return f"{key}: no report"
    if "pass" not in sec:
        return f"{key}: the report has no 'pass' verdict"
    if not isinstance(sec["pass"], bool):
        return f"{key}: 'pass' is {sec['pass']!r}, not true/false"
    return None if sec["pass"] else f"{key}: FAIL"


def judge(rep: dict, keys: Iterable[str]) -> tuple[bool, list[str]]:
    """(every section of KEYS passes, one line per section that does not); no KEYS at all is no verdict."""
    keys = list(keys)
    problems = [p for p in (problem(rep, k) for k in keys) if p]
    if not keys:
        problems.append("no check was judged")
    return not problems, problems
