"""The one list of targets the project states (params/targets.yaml): load, measure, decide, print.

    python -m psg.targets                 # table of the rows not met; build/targets.json
    python -m psg.targets --check         # also exit 1 when a row marked `met` is not met
    python -m psg.targets --file F.yaml   # another targets file (tests/cases/)

Each row names a figure, a target (op, value, unit), how it is measured, and where the run writes
the measurement (`measure`: a list of places, the first one found is used; an empty list means no
measurement exists yet, so the row is not met). A row's `status` is what the file claims: `met`
rows must be met by their measurement (tests/test_targets.py, and the tests that write the
measurement through `record`), `open` rows are the figures not yet met.

Measurements written by the test run itself go to build/measured/<name>.json via `record()`;
.ci/run empties that folder before `make test`. The other rows read the committed reports of the make
targets that run outside make test (reports/benchmark.json, reports/package.json, reports/swallow.json,
lib/datasheet/inputs.json): a figure is read from one only while its made_by stamp matches its sources
as they are now (psg/provenance.py); a stale report gives no figure, so its rows are not met.
"""
from __future__ import annotations

import argparse
import glob
import json
import math
import os
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any, Callable

import yaml

from . import paths, provenance

FILE = paths.ROOT / "params" / "targets.yaml"
# PSG_MEASURED: the test session points every worker's records at the one build/measured/ while
# each worker builds into its own folder (tests/conftest.py)
MEASURED = Path(os.environ.get("PSG_MEASURED", paths.BUILD / "measured"))
JSON_OUT = paths.BUILD / "targets.json"
def _same_kind(m: Any, t: Any) -> bool:
    """A yes/no figure compares only with a yes/no target (False is not 0, True is not 1)."""
    return isinstance(m, bool) == isinstance(t, bool)


OPS: dict[str, Callable[[Any, Any], bool]] = {
    ">=": lambda m, t: _same_kind(m, t) and m >= t, "<=": lambda m, t: _same_kind(m, t) and m <= t,
    "==": lambda m, t: _same_kind(m, t) and m == t,
}
STATUSES = ("met", "open")
ROW_KEYS = {"id", "figure", "target", "how", "origin", "status", "measure"}
SOURCE_KEYS = {"file", "key", "extract", "args", "where"}


class TargetsError(ValueError):
    """The targets file is broken: the message names the file and the key."""


@dataclass(frozen=True)
class Target:
    op: str
    value: float | bool
    unit: str

    def text(self) -> str:
        v = self.value if isinstance(self.value, bool) else f"{self.value:g}"
        return f"{self.op} {v} {self.unit}".strip()


@dataclass(frozen=True)
class Source:
    file: str                    # relative to the repository (build/... is paths.BUILD)
    key: tuple[str, ...] = ()    # path into the json (dotted string or list in the file)
    extract: str = "key"         # one of EXTRACTORS
    args: dict = field(default_factory=dict)
    where: dict = field(default_factory=dict)   # key path -> value that the file must hold

    def path(self) -> Path:
        parts = Path(self.file).parts
        if parts[:2] == ("build", "measured"):
            return MEASURED.joinpath(*parts[2:])
        if parts and parts[0] == "build":
            return paths.BUILD.joinpath(*parts[1:])
        return paths.ROOT / self.file


@dataclass(frozen=True)
class Row:
    id: str
    figure: str
    target: Target
    how: str
    origin: str
    status: str
    measure: tuple[Source, ...]


@dataclass
class Result:
    id: str
    figure: str
    target: str
    how: str
    status: str          # what the file claims
    measured: Any        # None: no measurement
    met: bool
    source: str          # file (and key) read, or why nothing was read
    note: str = ""

    def measured_text(self) -> str:
        if self.measured is None:
            return "no measurement yet" + (f" ({self.note})" if self.note else "")
        v = self.measured
        v = f"{v:.4g}" if isinstance(v, float) and not isinstance(v, bool) else str(v)
        unit = self.target.split(" ", 2)[2] if self.target.count(" ") >= 2 else ""
        return (f"{v} {unit}".strip() if not isinstance(self.measured, bool) else v) + \
            (f" ({self.note})" if self.note else "")


# ---- loading and validation -------------------------------------------------------------------
def _key(raw: Any, where: str) -> tuple[str, ...]:
    if raw is None:
        return ()
    if isinstance(raw, str):
        return tuple(raw.split(".")) if raw else ()
    if isinstance(raw, list) and all(isinstance(k, (str, int)) for k in raw):
        return tuple(str(k) for k in raw)
    raise TargetsError(f"{where} must be a dotted string or a list of keys, got {raw!r}")


def _source(raw: Any, src: str, where: str) -> Source:
    if not isinstance(raw, dict):
        raise TargetsError(f"{src}: '{where}' must be a mapping, got {raw!r}")
    extra = set(raw) - SOURCE_KEYS
    if extra:
        raise TargetsError(f"{src}: unknown key '{where}.{sorted(extra)[0]}'")
    if not isinstance(raw.get("file"), str) or not raw["file"]:
        raise TargetsError(f"{src}: '{where}.file' must be a path, got {raw.get('file')!r}")
    ex = raw.get("extract", "key")
    if ex not in EXTRACTORS:
        raise TargetsError(f"{src}: '{where}.extract' must be one of {sorted(EXTRACTORS)}, got {ex!r}")
    key = _key(raw.get("key"), f"{src}: '{where}.key'")
    if ex == "key" and not key:
        raise TargetsError(f"{src}: missing key '{where}.key' (extract: key reads one value)")
    for name in ("args", "where"):
        if not isinstance(raw.get(name, {}), dict):
            raise TargetsError(f"{src}: '{where}.{name}' must be a mapping")
    return Source(raw["file"], key, ex, dict(raw.get("args") or {}), dict(raw.get("where") or {}))


def _row(raw: Any, src: str, i: int) -> Row:
    if not isinstance(raw, dict):
        raise TargetsError(f"{src}: 'targets[{i}]' must be a mapping")
    rid = raw.get("id")
    if not isinstance(rid, str) or not rid:
        raise TargetsError(f"{src}: 'targets[{i}].id' must be a non-empty string, got {rid!r}")
    at = f"targets[{i}] ({rid})"
    extra = set(raw) - ROW_KEYS
    if extra:
        raise TargetsError(f"{src}: unknown key '{at}.{sorted(extra)[0]}'")
    for k in ("figure", "how", "origin"):
        if not isinstance(raw.get(k), str) or not raw[k].strip():
            raise TargetsError(f"{src}: '{at}.{k}' must be a non-empty string, got {raw.get(k)!r}")
    if raw.get("status") not in STATUSES:
        raise TargetsError(f"{src}: '{at}.status' must be one of {STATUSES}, got {raw.get('status')!r}")
    t = raw.get("target")
    if not isinstance(t, dict):
        raise TargetsError(f"{src}: missing key '{at}.target' (a mapping of op, value, unit)")
    extra = set(t) - {"op", "value", "unit"}
    if extra:
        raise TargetsError(f"{src}: unknown key '{at}.target.{sorted(extra)[0]}'")
    if t.get("op") not in OPS:
        raise TargetsError(f"{src}: '{at}.target.op' must be one of {sorted(OPS)}, got {t.get('op')!r}")
    v = t.get("value")
    if isinstance(v, bool):
        if t["op"] != "==":
            raise TargetsError(f"{src}: '{at}.target.value' is true/false, so '{at}.target.op' must be ==")
    elif not isinstance(v, (int, float)) or not math.isfinite(v):
        raise TargetsError(f"{src}: '{at}.target.value' must be a number or true/false, got {v!r}")
    if not isinstance(t.get("unit", ""), str):
        raise TargetsError(f"{src}: '{at}.target.unit' must be a string")
    m = raw.get("measure", [])
    if not isinstance(m, list):
        raise TargetsError(f"{src}: '{at}.measure' must be a list (empty: no measurement yet)")
    if raw["status"] == "met" and not m:
        raise TargetsError(f"{src}: '{at}.status' is met but '{at}.measure' names no measurement")
    return Row(rid, raw["figure"].strip(), Target(t["op"], v, t.get("unit", "")), raw["how"].strip(),
               raw["origin"].strip(), raw["status"],
               tuple(_source(s, src, f"{at}.measure[{j}]") for j, s in enumerate(m)))


def load(path: Path | str = FILE) -> list[Row]:
    path = Path(path)
    src = str(path.relative_to(paths.ROOT)) if path.is_relative_to(paths.ROOT) else str(path)
    if not path.exists():
        raise TargetsError(f"{src}: targets file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise TargetsError(f"{src}: not valid YAML: {str(exc).splitlines()[0]}") from None
    if not isinstance(data, dict) or not isinstance(data.get("targets"), list):
        raise TargetsError(f"{src}: missing key 'targets' (a list of rows)")
    extra = set(data) - {"targets"}
    if extra:
        raise TargetsError(f"{src}: unknown key '{sorted(extra)[0]}'")
    rows = [_row(r, src, i) for i, r in enumerate(data["targets"])]
    seen = set()
    for i, r in enumerate(rows):
        if r.id in seen:
            raise TargetsError(f"{src}: 'targets[{i}].id' {r.id!r} is used twice")
        seen.add(r.id)
    return rows


# ---- reading measurements ---------------------------------------------------------------------
class NoValue(Exception):
    """The file is there but does not hold the figure (the message says why)."""


def dig(data: Any, key: tuple[str, ...]) -> Any:
    cur = data
    for k in key:
        if isinstance(cur, list) and k.lstrip("-").isdigit() and -len(cur) <= int(k) < len(cur):
            cur = cur[int(k)]
        elif isinstance(cur, dict) and k in cur:
            cur = cur[k]
        else:
            raise NoValue(f"no key '{'.'.join(key)}'")
    return cur


def _records(data: Any, s: Source) -> list[dict]:
    recs = data
    if not isinstance(recs, list):
        raise NoValue(f"'{'.'.join(s.key)}' is not a list of records")
    odd = [i for i, r in enumerate(recs) if not isinstance(r, dict)]
    if odd:                          # a garbled entry is not skipped: the list is not a measurement
        raise NoValue(f"'{'.'.join(s.key)}' entry {odd[0]} is not a record: {recs[odd[0]]!r:.60}")
    flt = s.args.get("filter", {})
    return [r for r in recs if all(r.get(k) == v for k, v in flt.items())]


def ex_key(data, s: Source):
    return dig(data, s.key), ""


def ex_max_pass_ghz(data, s: Source):
    """Highest swept frequency that counts right with every lower swept frequency right too, from
    args.from_ghz up (points below it are not judged)."""
    ok = s.args.get("ok", "pass")
    # at one frequency a failing run (of any clock amplitude) comes before a passing one: the least over them
    recs = sorted((r for r in _records(data, s) if r["f_ghz"] >= s.args.get("from_ghz", 0)),
                  key=lambda r: (r["f_ghz"], bool(r.get(ok))))
    if not recs:
        raise NoValue(f"no swept point with {s.args.get('filter', {})}")
    best = 0.0
    for r in recs:
        if not r.get(ok):
            return best, f"{r['f_ghz']:g} GHz fails"
        best = r["f_ghz"]
    return best, f"highest point swept, {len(recs)} points"


def ex_at_freq(data, s: Source):
    """A figure of the point at args.f_ghz, only if that point counts right: supply_ma (the larger
    mode's supply current) or power_mw (that current times args.vdd)."""
    f, ok, what = s.args["f_ghz"], s.args.get("ok", "pass"), s.args.get("figure", "supply_ma")
    recs = [r for r in _records(data, s) if abs(r["f_ghz"] - f) < 1e-9]
    if not recs:
        raise NoValue(f"{f:g} GHz not swept")
    r = recs[0]
    if not r.get(ok):
        raise NoValue(f"{f:g} GHz does not count right")
    ma = max(r[k] for k in ("ivdd_ma_mode_low", "ivdd_ma_mode_high"))
    return (ma * s.args["vdd"] if what == "power_mw" else ma), f"at {f:g} GHz"


def ex_ratio(data, s: Source):
    num, den = dig(data, _key(s.args["num"], "num")), dig(data, _key(s.args["den"], "den"))
    if not num or not den:
        raise NoValue(f"numerator {num} / denominator {den}")
    return num / den, f"{num:g} / {den:g}"


def ex_headroom_worst(data, s: Source):
    """Worst Vds - Vdsat over conducting devices of the intended-saturated roles."""
    roles = set(s.args["roles"])
    corners = set(s.args.get("corners", []))
    worst, at = None, ""
    for r in dig(data, ("results",)):
        if corners and r.get("corner") not in corners:
            continue
        for d in r.get("devices", []):
            if d.get("conducts") and d.get("role") in roles and (worst is None or d["margin"] < worst):
                worst, at = d["margin"], f"{r['leaf']} {r['corner']} {d['device']}"
    if worst is None:
        raise NoValue("no conducting device of the roles")
    return worst, at


def ex_count_where(data, s: Source):
    """How many records have args.field equal to args.equals. No record at all, or a record without the
    field, is no measurement (an empty list would count 0 and meet every "== 0" row unmeasured)."""
    recs = _records(data, s)
    if not recs:
        raise NoValue(f"no record in '{'.'.join(s.key)}'" + (f" with {s.args['filter']}" if s.args.get("filter") else ""))
    lacking = [i for i, r in enumerate(recs) if s.args["field"] not in r]
    if lacking:
        raise NoValue(f"{len(lacking)} of {len(recs)} records have no '{s.args['field']}' (first: record {lacking[0]})")
    n = sum(1 for r in recs if r[s.args["field"]] == s.args.get("equals", True))
    return n, f"of {len(recs)}"


def ex_max_of(data, s: Source):
    """The largest args.field over the records (args.name: the field naming the record). A record whose
    field is not a number (an absent net, a failed measurement) is no measurement of the whole row."""
    every = _records(data, s)
    recs = [r for r in every if isinstance(r.get(s.args["field"]), (int, float)) and not isinstance(r.get(s.args["field"]), bool)]
    if len(recs) != len(every):
        bad = next(r for r in every if r not in recs)
        raise NoValue(f"record {bad.get(s.args.get('name', 'name'), '?')} has no number '{s.args['field']}'")
    if not recs:
        raise NoValue(f"no record with '{s.args['field']}'")
    top = max(recs, key=lambda r: r[s.args["field"]])
    return top[s.args["field"]], f"{top.get(s.args.get('name', 'name'), '?')}, {len(recs)} records"


def ex_exists(data, s: Source):
    return True, ""


EXTRACTORS: dict[str, Callable] = {
    "key": ex_key, "max_pass_ghz": ex_max_pass_ghz, "at_freq": ex_at_freq, "ratio": ex_ratio,
    "headroom_worst_margin": ex_headroom_worst, "count_where": ex_count_where, "max_of": ex_max_of,
    "exists": ex_exists,
}


def committed(s: Source) -> bool:
    """A json file of the repository (not of build/): a make target's report, read only while it is as
    new as its sources (its made_by stamp, psg/provenance.py)."""
    return s.extract != "exists" and not Path(s.file).parts[:1] == ("build",)


def read(s: Source) -> tuple[Any, str]:
    """(value, note); raises FileNotFoundError when the file is not there, NoValue otherwise."""
    if s.extract == "exists":
        hits = sorted(glob.glob(str(s.path())))
        if not hits:
            raise FileNotFoundError(s.file)
        return True, Path(hits[0]).name
    p = s.path()
    if not p.exists():
        raise FileNotFoundError(s.file)
    try:
        data = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise NoValue(f"not valid json: {exc}") from None
    if committed(s):
        old = provenance.problems(p)
        if old:
            cmd = data.get("made_by", {}).get("command", "its make target") if isinstance(data, dict) else "?"
            more = f" and {len(old) - 1} more" if len(old) > 1 else ""
            raise NoValue(f"older than its sources ({old[0]}{more}): run `{cmd}` and commit it")
    for k, want in s.where.items():
        got = dig(data, _key(k, "where"))
        if got != want:
            raise NoValue(f"measured with {k}={got}, the target needs {k}={want}")
    if s.extract == "key":
        return ex_key(data, s)
    return EXTRACTORS[s.extract](dig(data, s.key) if s.key else data, s)   # key: where the data sits


def evaluate(row: Row) -> Result:
    res = Result(row.id, row.figure, row.target.text(), row.how, row.status, None, False, "")
    notes = []
    for s in row.measure:
        where = s.file + (f" [{'.'.join(s.key)}]" if s.key else "")
        try:
            value, note = read(s)
        except FileNotFoundError:
            notes.append(f"{s.file} not written")
            continue
        except (NoValue, KeyError, TypeError) as exc:
            res.source, res.note = where, f"{exc}"
            return res
        res.measured, res.source, res.note = value, where, note
        try:
            res.met = bool(OPS[row.target.op](value, row.target.value))
        except TypeError:
            res.met, res.note = False, f"{note}; {value!r} cannot be compared with {row.target.value!r}"
        return res
    res.source = "; ".join(notes) if notes else "nothing measures it yet"
    return res


def evaluate_all(rows: list[Row]) -> list[Result]:
    return [evaluate(r) for r in rows]


def failing_met(results: list[Result]) -> list[Result]:
    """Rows the file marks `met` that their measurement does not meet."""
    return [r for r in results if r.status == "met" and not r.met]


def record(name: str, data: Any, file: Path | str = FILE) -> list[Result]:
    """Write a measurement of this run to build/measured/<name>.json and return the rows marked
    `met` that read it and are not met by it (the caller asserts the list is empty)."""
    MEASURED.mkdir(parents=True, exist_ok=True)
    (MEASURED / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
    rel = f"build/measured/{name}.json"
    rows = [r for r in load(file) if r.status == "met" and any(s.file == rel for s in r.measure)]
    return failing_met(evaluate_all(rows))


# ---- output -----------------------------------------------------------------------------------
def table(results: list[Result], title: str = "Targets not met", file: str = "params/targets.yaml") -> str:
    miss = [r for r in results if not r.met]
    if not miss:
        return f"{title}: none ({len(results)} rows, all met)"
    cols = ["id", "figure", "target", "measured", "how measured"]
    lines = [[r.id + (" (MARKED MET)" if r.status == "met" else ""), r.figure, r.target,
              r.measured_text(), r.how] for r in miss]
    width = [min(max(len(c), *(len(l[i]) for l in lines)), (34, 44, 12, 40, 60)[i]) for i, c in enumerate(cols)]

    def fmt(cells):
        return " | ".join(
            (c if len(c) <= w else c[: w - 1] + "…").ljust(w) for c, w in zip(cells, width)).rstrip()
    out = [f"{title}: {len(miss)} of {len(results)} rows ({file}; python -m psg.targets)",
           fmt(cols), "-+-".join("-" * w for w in width)]
    out += [fmt(l) for l in lines]
    return "\n".join(out)


def write_json(results: list[Result], out: Path = JSON_OUT, file: Path | str = FILE) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"file": str(file), "rows": len(results),
                               "not_met": [asdict(r) for r in results if not r.met],
                               "met": [r.id for r in results if r.met]}, indent=1, default=str) + "\n")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--file", default=str(FILE))
    ap.add_argument("--json", default=str(JSON_OUT), help="where the json copy goes")
    ap.add_argument("--check", action="store_true", help="exit 1 if a row marked met is not met")
    a = ap.parse_args(argv)
    try:
        rows = load(a.file)
    except TargetsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    results = evaluate_all(rows)
    f = Path(a.file).resolve()
    print(table(results, file=str(f.relative_to(paths.ROOT)) if f.is_relative_to(paths.ROOT) else str(f)))
    out = write_json(results, Path(a.json), a.file)
    print(f"wrote {out}")
    bad = failing_met(results)
    for r in bad:
        print(f"error: row '{r.id}' is marked met but measures {r.measured_text()} against {r.target} "
              f"({r.source})", file=sys.stderr)
    for r in results:
        if r.met and r.status == "open":
            print(f"note: row '{r.id}' is marked open and its measurement meets it ({r.measured_text()}, "
                  f"{r.source}): mark it met once a test keeps it", file=sys.stderr)
    return 1 if (a.check and bad) else 0


if __name__ == "__main__":
    sys.exit(main())
