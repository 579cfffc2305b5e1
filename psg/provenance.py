"""Where a committed report comes from, and whether it is older than what made it.

A make target that runs outside `make test` (the package with its extracted count, the swallow sweep,
the datasheets' measurements, the extracted block's benchmark) writes a committed json with a
`made_by` stamp: the run's commit and command, and the SHA-256 of every source that made it:

- the entry modules and every module of psg/ that they import (their import closure, read from the
  source text, imports inside functions included);
- every file of params/, bench/, magic/ and qa/ that those modules name in a string: its file name
  ("package.yaml", "dmp_block_count.sp.j2", "extract.tcl") or its stem ("bias_track" for
  qa/bias_track.lydrc).

`stale(report)` recomputes that set from the files as they are now and lists every difference: a
source changed, added or gone, a missing or garbled stamp, a missing report. make test fails on a
stale report that params/targets.yaml reads (tests/test_reports.py), and psg.targets does not read
figures from one.
"""
from __future__ import annotations

import ast
import hashlib
import json
import subprocess
from functools import lru_cache
from pathlib import Path

from . import paths

PACKAGE = "psg"
# folders whose files a module names by a string: parameters, benches, Magic scripts, QA decks
NAMED_DIRS = ("params", "bench", "magic", "qa")
# a file whose names no measurement reads: the list of targets itself (it reads the reports)
NOT_SOURCES = frozenset({"params/targets.yaml"})


class StampError(ValueError):
    """A stamp cannot be made or read (the message names the file)."""


def _module_file(name: str, root: Path) -> Path | None:
    rel = Path(*name.split("."))
    for p in (root / rel.with_suffix(".py"), root / rel / "__init__.py"):
        if p.exists():
            return p
    return None


def _package_of(name: str, file: Path) -> str:
    return name if file.name == "__init__.py" else name.rpartition(".")[0]


def _imports(name: str, file: Path, root: Path) -> set[str]:
    """Modules of PACKAGE that FILE imports (absolute, relative, `from x import module`)."""
    tree = ast.parse(file.read_text(), str(file))
    here = _package_of(name, file)
    out: set[str] = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names if a.name.split(".")[0] == PACKAGE}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = here.split(".")[: len(here.split(".")) - node.level + 1]
                mod = ".".join(base + ([node.module] if node.module else []))
            else:
                mod = node.module or ""
            if mod.split(".")[0] != PACKAGE:
                continue
            out.add(mod)
            out |= {f"{mod}.{a.name}" for a in node.names if _module_file(f"{mod}.{a.name}", root)}
    # every package on the way is imported too (its __init__ runs)
    for m in list(out):
        parts = m.split(".")
        out |= {".".join(parts[:i]) for i in range(1, len(parts))}
    return {m for m in out if _module_file(m, root)}


def closure(entries: tuple[str, ...], root: Path = paths.ROOT) -> list[Path]:
    """The files of the entry modules and of every module of PACKAGE they import, transitively."""
    todo, seen = list(entries), set()
    for e in entries:
        if _module_file(e, root) is None:
            raise StampError(f"entry module '{e}' not found under {root}")
    while todo:
        m = todo.pop()
        if m in seen:
            continue
        seen.add(m)
        todo += sorted(_imports(m, _module_file(m, root), root) - seen)
    return sorted({_module_file(m, root) for m in seen})


def _strings(files: list[Path]) -> set[str]:
    out: set[str] = set()
    for f in files:
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.Constant) and isinstance(node.value, str):
                out.add(node.value)
    return out


def named_files(modules: list[Path], root: Path = paths.ROOT) -> list[Path]:
    """Files of NAMED_DIRS whose name or stem the modules write as a string constant."""
    names = _strings(modules)
    out = []
    for d in NAMED_DIRS:
        for f in sorted((root / d).glob("*")) if (root / d).is_dir() else []:
            rel = f.relative_to(root).as_posix()
            if f.is_file() and rel not in NOT_SOURCES and (f.name in names or f.name.split(".")[0] in names):
                out.append(f)
    return out


def sources(entries: tuple[str, ...], root: Path = paths.ROOT) -> list[Path]:
    mods = closure(tuple(entries), root)
    return sorted(set(mods) | set(named_files(mods, root)))


def _sha(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def digests(entries: tuple[str, ...], root: Path = paths.ROOT) -> dict[str, str]:
    return {f.relative_to(root).as_posix(): _sha(f) for f in sources(entries, root)}


def _git(*args: str, root: Path) -> str | None:
    try:
        r = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return r.stdout.rstrip() if r.returncode == 0 else None   # not strip(): porcelain lines start with a space


def stamp(entries: tuple[str, ...], command: str, root: Path = paths.ROOT) -> dict:
    """The `made_by` stamp of a report written now: commit, command, source digests, and the sources
    that differed from that commit when the report was made (empty when made from the commit alone)."""
    d = digests(entries, root)
    changed = _git("status", "--porcelain", "--", *d, root=root)
    return {"commit": _git("rev-parse", "--short", "HEAD", root=root) or "unknown", "command": command,
            "entries": list(entries),
            "uncommitted": sorted(line[3:] for line in changed.splitlines()) if changed else [],
            "sources": d}


def command(module: str, argv: list[str] | None) -> str:
    """The command line of an entry point's run, for its stamp: `python -m MODULE ARGS` (ARGS: ARGV, or the
    process's own arguments when ARGV is None)."""
    import sys
    return " ".join(["python -m", module, *(argv if argv is not None else sys.argv[1:])])


def stale(report: Path, root: Path = paths.ROOT) -> list[str]:
    """Why REPORT is older than its sources (an empty list: made from the sources as they are now)."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        return [f"{report.name}: not found"]
    except json.JSONDecodeError as exc:
        return [f"{report.name}: not valid json ({exc})"]
    st = data.get("made_by") if isinstance(data, dict) else None
    if not isinstance(st, dict):
        return [f"{report.name}: no 'made_by' stamp"]
    entries, made = st.get("entries"), st.get("sources")
    if not (isinstance(entries, list) and entries and all(isinstance(e, str) for e in entries)
            and isinstance(made, dict) and made):
        return [f"{report.name}: 'made_by' names no entries or sources"]
    try:
        now = digests(tuple(entries), root)
    except (StampError, SyntaxError, OSError) as exc:
        return [f"{report.name}: its sources cannot be read ({exc})"]
    out = [f"{f} changed since {st.get('commit', '?')}" for f in sorted(now) if f in made and made[f] != now[f]]
    out += [f"{f} is a source now and was not when it was made" for f in sorted(set(now) - set(made))]
    out += [f"{f} was a source and is gone" for f in sorted(set(made) - set(now))]
    return out


@lru_cache(maxsize=None)
def _stale_cached(report: str, mtime: float) -> tuple[str, ...]:
    return tuple(stale(Path(report)))


def problems(report: Path) -> list[str]:
    """stale(), cached while the report file is unchanged (psg.targets asks once per row)."""
    p = Path(report)
    return list(_stale_cached(str(p), p.stat().st_mtime if p.exists() else -1.0))
