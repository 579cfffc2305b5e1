"""Planted faults: every deliberate test bug of the project is one file in tests/cases/faults/, applied by a
test to a copy of a generated file (never to a committed file, never by a switch in psg/).

    python tests/faults.py list        # every fault: id, design, check, test
    python tests/faults.py tests       # the test ids that apply them (make damage runs these)
    python tests/faults.py report      # reports/damage.md from the records of the last run

A fault file starts with these comment lines (its first line says what it is):

    # deliberate test bug: <what it damages>
    # design: <leaf psg_x | 8/9 block | tracking block | ORFS block | package | bench of ...>
    # caught by: <the check that must fail on the damaged copy and pass on the original>
    # test: tests/test_x.py::test_y[param]

Kinds, by suffix:
    .sed   a sed -E script, applied to a text file (CDL, SPICE deck, LEF, Liberty, Verilog)
    .awk   an awk script, applied to a text file, where the patch needs arithmetic (a LEF rect moved 1 µm,
           a Liberty entry halved)
    .py    a short KLayout Python script, run as `python FILE IN.gds OUT.gds [TOPCELL]`

A test applies a fault with apply(), runs the check on the original and on the damaged copy, and records both
verdicts with record(); the session (tests/conftest.py) and `make damage` write the table from the records.
A patch that changes nothing is an error, never a pass.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "cases" / "faults"
REPORT = ROOT / "reports" / "damage.md"
HEADER = ("deliberate test bug", "design", "caught by", "test")
KINDS = (".sed", ".awk", ".py")
TEXT_KINDS = {".sed": ["sed", "-E", "-f"], ".awk": ["awk", "-f"]}


class FaultError(RuntimeError):
    """A fault file is broken, or its patch did not change the copy."""


@dataclass(frozen=True)
class Fault:
    id: str            # the file's name without suffix; unique over tests/cases/faults/
    path: Path
    what: str
    design: str
    caught_by: str
    test: str

    @property
    def kind(self) -> str:
        return self.path.suffix


def _parse(path: Path) -> Fault:
    lines = path.read_text().splitlines()
    if path.suffix == ".py" and lines and lines[0].startswith('"""'):
        raise FaultError(f"{path}: the header is comment lines ('# deliberate test bug: ...'), not a docstring")
    head = lines[:len(HEADER)]
    got = {}
    for key, line in zip(HEADER, head):
        m = re.match(rf"#\s*{key}:\s*(\S.*)$", line)
        if not m:
            raise FaultError(f"{path}: line {HEADER.index(key) + 1} must be '# {key}: ...', found {line!r}")
        got[key] = m.group(1).strip()
    if len(head) < len(HEADER):
        raise FaultError(f"{path}: the header needs {len(HEADER)} lines ({', '.join(HEADER)})")
    if not got["test"].startswith("tests/test_") or "::" not in got["test"]:
        raise FaultError(f"{path}: '# test:' must name a test id (tests/test_x.py::test_y), found {got['test']!r}")
    return Fault(path.stem, path, got["deliberate test bug"], got["design"], got["caught by"], got["test"])


def all_faults() -> list[Fault]:
    """Every fault file under tests/cases/faults/ (sub-folders by design), sorted by id; ids are unique."""
    out: dict[str, Fault] = {}
    for p in sorted(FAULTS.rglob("*")):
        if p.is_dir() or "__pycache__" in p.parts:      # a byte-compiled copy of a script is no fault file
            continue
        if p.suffix not in KINDS:
            raise FaultError(f"{p}: a fault file is .sed, .awk or .py")
        f = _parse(p)
        if f.id in out:
            raise FaultError(f"{p}: fault id {f.id} also in {out[f.id].path}")
        out[f.id] = f
    return [out[k] for k in sorted(out)]


def get(fault_id: str) -> Fault:
    for f in all_faults():
        if f.id == fault_id:
            return f
    raise FaultError(f"no fault file {fault_id}.sed, .awk or .py under {FAULTS}")


def apply_text(fault_id: str, text: str) -> str:
    """TEXT with the .sed or .awk fault applied; FaultError when the script changes nothing or fails."""
    f = get(fault_id)
    if f.kind not in TEXT_KINDS:
        raise FaultError(f"{f.path}: not a text patch")
    cmd = TEXT_KINDS[f.kind]
    r = subprocess.run([*cmd, str(f.path)], input=text, capture_output=True, text=True)
    if r.returncode != 0:
        raise FaultError(f"{f.path}: {cmd[0]} exit {r.returncode}: {r.stderr.strip()}")
    if r.stdout == text:
        raise FaultError(f"{f.path}: the patch changed nothing (its pattern is not in the generated file)")
    return r.stdout


def apply(fault_id: str, src: Path, dst: Path, *args: str) -> Path:
    """A copy of SRC at DST with the fault applied (text: sed or awk; GDS: the KLayout script, with ARGS after
    IN and OUT). SRC is never written."""
    f = get(fault_id)
    src, dst = Path(src), Path(dst)
    if src.resolve() == dst.resolve():
        raise FaultError(f"{fault_id}: the damaged copy must not overwrite its original {src}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    if f.kind in TEXT_KINDS:
        dst.write_text(apply_text(fault_id, src.read_text()))
        return dst
    if dst.exists():
        dst.unlink()
    r = subprocess.run([sys.executable, str(f.path), str(src), str(dst), *args], capture_output=True, text=True)
    if r.returncode != 0 or not dst.exists():
        raise FaultError(f"{f.path}: exit {r.returncode}: {(r.stderr or r.stdout).strip()[-400:]}")
    return dst      # the script refuses an edit that changes nothing (faults.edit_gds; tests/test_faults.py checks every .py fault uses it)


def edit_gds(edit) -> None:
    """The body of a .py fault: `python FAULT IN.gds OUT.gds [TOP [ARG ...]]` reads IN, calls EDIT(cell TOP (or
    the top cell), *ARGS), writes OUT; an edit that leaves the layout as it was (KLayout's LayoutDiff) exits with
    an error and writes nothing."""
    import klayout.db as db
    if len(sys.argv) < 3:
        sys.exit(f"usage: python {Path(sys.argv[0]).name} IN.gds OUT.gds [TOPCELL [ARG ...]]")
    src, dst, *rest = sys.argv[1:]
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(rest[0]) if rest else ly.top_cell()
    if cell is None:
        sys.exit(f"error: no cell {rest[0]} in {src}")
    edit(cell, *rest[1:])
    before = db.Layout()
    before.read(src)
    if db.LayoutDiff().compare(before, ly, db.LayoutDiff.Silent):
        sys.exit(f"error: {Path(sys.argv[0]).name} changed nothing in {Path(src).name}")
    ly.write(dst)


# ---------------------------------------------------------------- records and the table

def records_dir() -> Path:
    """build/measured/faults/ of the caller (PSG_MEASURED, set by tests/conftest.py for every worker)."""
    return Path(os.environ.get("PSG_MEASURED", ROOT / "build" / "measured")) / "faults"


def record(fault_id: str, original_passes: bool, damaged_fails: bool, detail: str) -> dict:
    """Record one fault's verdicts (the original passes the check, the damaged copy fails it)."""
    f = get(fault_id)
    rec = {"id": f.id, "original_passes": bool(original_passes), "damaged_fails": bool(damaged_fails),
           "caught": bool(original_passes and damaged_fails), "detail": str(detail)}
    d = records_dir()
    d.mkdir(parents=True, exist_ok=True)
    tmp = d / f".{f.id}.json.tmp"
    tmp.write_text(json.dumps(rec, indent=2) + "\n")
    tmp.rename(d / f"{f.id}.json")
    return rec


def read_records(folder: Path | None = None) -> dict[str, dict]:
    folder = folder or records_dir()
    return {p.stem: json.loads(p.read_text()) for p in sorted(Path(folder).glob("*.json"))}


def table(faults: list[Fault], recs: dict[str, dict]) -> tuple[str, bool]:
    """The damage table, and whether every fault was run and caught."""
    lines = ["# Damage suite", "",
             "Generated by `make damage` (`python tests/faults.py report` after the tests below); `make test` writes "
             "the same table of its own run to build/measured/damage.md. Do not edit.",
             "Each row is one file in tests/cases/faults/: a deliberate test bug that its test applies to a copy of a "
             "generated file. It counts as **caught** when the undamaged original passes the check and the damaged "
             "copy fails it.", "",
             "| fault | design | patch | check | original | damaged | verdict |", "|---|---|---|---|---|---|---|"]
    ok = True
    for f in faults:
        r = recs.get(f.id)
        rel = f.path.relative_to(ROOT)
        if r is None:
            ok = False
            lines.append(f"| {f.id}: {f.what} | {f.design} | `{rel}` | {f.caught_by} | - | - | NOT RUN |")
            continue
        ok &= r["caught"]
        lines.append(f"| {f.id}: {f.what} | {f.design} | `{rel}` | {f.caught_by} | "
                     f"{'passes' if r['original_passes'] else 'FAILS'} | {r['detail'].replace('|', '/')} | "
                     f"{'**caught**' if r['caught'] else 'NOT caught'} |")
    stray = sorted(set(recs) - {f.id for f in faults})
    if stray:
        ok = False
        lines += ["", "Records without a fault file: " + ", ".join(stray)]
    return "\n".join(lines) + "\n", ok


def write_table(path: Path, folder: Path | None = None) -> bool:
    text, ok = table(all_faults(), read_records(folder))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.rename(path)
    return ok


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in ("list", "tests", "report"):
        print("usage: python tests/faults.py list|tests|report", file=sys.stderr)
        return 2
    try:
        faults = all_faults()
    except FaultError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if argv[0] == "list":
        for f in faults:
            print(f"{f.id}\t{f.design}\t{f.caught_by}\t{f.test}")
    elif argv[0] == "tests":
        print("\n".join(sorted({f.test for f in faults})))
    else:
        ok = write_table(REPORT)
        print(f"wrote {REPORT.relative_to(ROOT)}" + ("" if ok else ": some fault NOT RUN or NOT caught"))
        return 0 if ok else 1
    return 0


if __name__ == "__main__":
    for tool in ("sed", "awk"):
        shutil.which(tool) or sys.exit(f"error: {tool} not found (the text patches of tests/cases/faults/ need it)")
    sys.exit(main(sys.argv[1:]))
