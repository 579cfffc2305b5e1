"""Figures that the README and docs/ quote from a committed report equal that report, at the precision they are
written with (no simulation, no build: the reports are the committed files).

The table is tests/cases/quoted_figures.yaml, one row per quoted figure:

    doc:     the page that quotes it (README.md or docs/*.md)
    pattern: a regular expression with one group, the figure as written; it must match exactly once in the page
    report:  the committed report it is quoted from (reports/*.json, reports/*.md, lib/datasheet/inputs.json)
    key:     where the figure is in the report: for a json, a dotted path whose list steps select the one item
             with the given fields (`series[design=sq,corner=tt,amp_v=0.4].supply_ma`); for a Markdown report,
             a regular expression with one group that must match exactly once
    scale:   (optional) the page's unit over the report's (1000 for mV quoted from V, 0.001 for mA from µA)

A figure holds when the report's value, scaled, lies within half a unit of the figure's last written digit
(1.335 holds for 1.3345 to 1.3355). A page, a report or a key that is missing, a pattern that matches nothing or
more than once, a value that is no number: each is an error, never a pass. The planted case is a copy of the
README with one quoted figure changed (tests/cases/faults/quoted_figures/, the protocol of tests/faults.py).
"""
from __future__ import annotations

import json
import re
import shutil
from decimal import Decimal, InvalidOperation
from pathlib import Path

import pytest
import yaml

import faults
from conftest import CASES, ROOT
from psg import targets

TABLE = CASES / "quoted_figures.yaml"
FIELDS = ("doc", "pattern", "report", "key")
OPTIONAL = ("scale", "note")
STEP = re.compile(r"^([^\[\]]+)(?:\[([^\]]+)\])?$")


class QuoteError(ValueError):
    """A row, a page or a report that cannot give a verdict (the message names the row and what is wrong)."""


# ---- the check ------------------------------------------------------------------------------------------
def load_table(path: Path = TABLE) -> list[dict]:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise QuoteError(f"{path}: cannot be read ({exc})") from None
    rows = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(rows, list) or not rows:
        raise QuoteError(f"{path}: no 'figures' list")
    for i, row in enumerate(rows):
        if not isinstance(row, dict):
            raise QuoteError(f"{path}: row {i + 1} is not a mapping")
        missing = [f for f in FIELDS if not isinstance(row.get(f), str) or not row[f]]
        if missing:
            raise QuoteError(f"{path}: row {i + 1} has no {', '.join(missing)}")
        extra = sorted(set(row) - set(FIELDS) - set(OPTIONAL))
        if extra:
            raise QuoteError(f"{path}: row {i + 1} has unknown field(s) {', '.join(extra)}")
        try:
            if re.compile(row["pattern"]).groups != 1:
                raise QuoteError(f"{path}: row {i + 1}: the pattern needs exactly one group")
        except re.error as exc:
            raise QuoteError(f"{path}: row {i + 1}: bad pattern ({exc})") from None
        scale = row.get("scale", 1)
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or scale <= 0:
            raise QuoteError(f"{path}: row {i + 1}: scale must be a positive number")
    return rows


def _one(pattern: str, text: str, where: str) -> str:
    hits = [m.group(1) for m in re.finditer(pattern, text)]
    if len(hits) != 1:
        raise QuoteError(f"{where}: /{pattern}/ matches {len(hits)} times (must be exactly once)")
    return hits[0]


def _number(text, where: str) -> Decimal:
    if isinstance(text, bool) or not isinstance(text, (int, float, str)):
        raise QuoteError(f"{where}: {text!r} is no number")
    try:
        d = Decimal(repr(text) if isinstance(text, float) else str(text).strip())
    except InvalidOperation:
        raise QuoteError(f"{where}: {text!r} is no number") from None
    if not d.is_finite():
        raise QuoteError(f"{where}: {text!r} is no finite number")
    return d


def _select(items, cond: str, where: str):
    want = {}
    for part in cond.split(","):
        k, sep, v = part.partition("=")
        if not sep:
            raise QuoteError(f"{where}: selector '{part}' is not field=value")
        want[k.strip()] = v.strip()
    if not isinstance(items, list):
        raise QuoteError(f"{where}: [{cond}] selects from a list, found {type(items).__name__}")

    def same(got, v):
        if isinstance(got, bool) or got is None:
            return str(got).lower() == v.lower()
        if isinstance(got, (int, float)):
            try:
                return Decimal(repr(got)) == Decimal(v)
            except InvalidOperation:
                return False
        return str(got) == v
    hits = [x for x in items if isinstance(x, dict) and all(k in x and same(x[k], v) for k, v in want.items())]
    if len(hits) != 1:
        raise QuoteError(f"{where}: [{cond}] selects {len(hits)} items (must be exactly one)")
    return hits[0]


def json_value(data, key: str, where: str):
    x = data
    for step in re.split(r"\.(?![^\[]*\])", key):      # a dot inside [..] is a value's
        m = STEP.match(step)
        if not m:
            raise QuoteError(f"{where}: bad key step '{step}'")
        name, cond = m.groups()
        if not isinstance(x, dict) or name not in x:
            raise QuoteError(f"{where}: key '{key}': no '{name}'")
        x = x[name]
        if cond is not None:
            x = _select(x, cond, where)
    return x


def report_value(root: Path, report: str, key: str) -> Decimal:
    where = f"{report} [{key}]"
    path = Path(root) / report
    try:
        text = path.read_text()
    except OSError:
        raise QuoteError(f"{report}: not found") from None
    if path.suffix == ".json":
        try:
            data = json.loads(text)
        except json.JSONDecodeError as exc:
            raise QuoteError(f"{report}: not valid json ({exc})") from None
        return _number(json_value(data, key, where), where)
    if path.suffix == ".md":
        return _number(_one(key, text, where), where)
    raise QuoteError(f"{report}: a report is .json or .md")


def agrees(written: str, value: Decimal, scale=1) -> bool:
    """VALUE (scaled) rounds to the figure as WRITTEN: within half a unit of its last digit, ends included."""
    d = Decimal(written)
    half = Decimal(5).scaleb(d.as_tuple().exponent - 1)
    return abs(Decimal(value) * Decimal(repr(scale)) - d) <= half


def verdict(row: dict, root: Path = ROOT) -> tuple[bool, str]:
    """(holds, detail) for one row; QuoteError when it cannot be judged."""
    doc = Path(root) / row["doc"]
    try:
        text = doc.read_text()
    except OSError:
        raise QuoteError(f"{row['doc']}: not found") from None
    written = _one(row["pattern"], text, row["doc"])
    wnum = _number(written.replace("−", "-"), f"{row['doc']} /{row['pattern']}/")
    value = report_value(root, row["report"], row["key"])
    ok = agrees(str(wnum), value, row.get("scale", 1))
    return ok, f"{row['doc']}: {written} against {row['report']} {row['key']} = {value}" + (
        f" × {row['scale']}" if row.get("scale", 1) != 1 else "")


def check(rows: list[dict], root: Path = ROOT) -> list[tuple[dict, str, str]]:
    """Every row's verdict: 'holds', 'differs' or 'error' (with its detail)."""
    out = []
    for row in rows:
        try:
            ok, detail = verdict(row, root)
            out.append((row, "holds" if ok else "differs", detail))
        except QuoteError as exc:
            out.append((row, "error", str(exc)))
    return out


def _copy(rows: list[dict], root: Path) -> Path:
    """The pages and reports the rows read, copied under ROOT (the original tree is never written)."""
    for rel in sorted({r["doc"] for r in rows} | {r["report"] for r in rows}):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, root / rel)
    return root


# ---- the committed pages against the committed reports --------------------------------------------------
ROWS = load_table()


def test_the_table_names_pages_and_committed_reports():
    docs = {"README.md"} | {f"docs/{p.name}" for p in (ROOT / "docs").glob("*.md")}
    for r in ROWS:
        assert r["doc"] in docs, r
        assert not r["report"].startswith("build/") and (ROOT / r["report"]).is_file(), r
    assert {r["doc"] for r in ROWS} >= {"README.md", "docs/speed.md", "docs/cml_pair.md", "docs/circuits.md"}
    assert {r["report"] for r in ROWS} >= {"reports/benchmark.json", "reports/swallow.json", "reports/package.json",
                                           "reports/cml_pair.md"}


def test_every_quoted_figure_holds():
    res = check(ROWS)
    bad = [f"{v}: {d}" for _, v, d in res if v != "holds"]
    targets.record("quoted_figures", {"rows": len(res), "holding": len(res) - len(bad), "not_holding": bad,
                                      "all_hold": not bad})
    assert len(res) == len(ROWS) and all(v in ("holds", "differs", "error") for _, v, _ in res)
    assert not bad, "quoted figures that do not hold (update the page from the report, or name the run the " \
                    "figure came from and take its row out):\n" + "\n".join(bad)


# ---- the gate at its limit: the written precision, both sides -------------------------------------------
@pytest.mark.parametrize("written,value,scale,ok", [
    ("0.78", "0.775", 1, True), ("0.78", "0.7749", 1, False),          # lower end of 0.78, and one step past
    ("0.78", "0.785", 1, True), ("0.78", "0.7851", 1, False),          # upper end
    ("1.335", "1.3345", 1, True), ("1.335", "1.33449", 1, False),
    ("1.335", "1.3355", 1, True), ("1.335", "1.33551", 1, False),
    ("4", "4.5", 1, True), ("4", "4.51", 1, False), ("4", "3.5", 1, True), ("4", "3.49", 1, False),
    ("275", "0.2745", 1000, True), ("275", "0.27449", 1000, False),    # mV quoted from V
    ("1.97", "1974.9", 0.001, True), ("1.97", "1975.1", 0.001, False),  # mA quoted from µA
    ("-0.417", "-0.4175", 1, True), ("-0.417", "-0.41751", 1, False),
])
def test_a_figure_holds_within_half_its_last_digit(written, value, scale, ok):
    assert agrees(written, Decimal(value), scale) is ok


# ---- one figure changed in a copy of the README: that row alone fails -----------------------------------
FAULT = "readme_tt_fmax_changed"


def test_a_changed_readme_figure_is_caught(tmp_path):
    rows = [r for r in ROWS if r["doc"] == "README.md"]
    assert len(rows) >= 10
    orig = check(rows, _copy(rows, tmp_path / "orig"))
    damaged_root = _copy(rows, tmp_path / "damaged")
    faults.apply(FAULT, ROOT / "README.md", damaged_root / "README.md")
    dam = check(rows, damaged_root)
    original_passes = all(v == "holds" for _, v, _ in orig)
    failing = [(r, v, d) for r, v, d in dam if v != "holds"]
    ran = all(v in ("holds", "differs") for _, v, _ in dam)       # a crash or an unreadable input is no catch
    damaged_fails = ran and len(failing) == 1 and failing[0][1] == "differs"
    faults.record(FAULT, original_passes, damaged_fails,
                  "; ".join(f"{v}: {d}" for _, v, d in failing) or "every figure holds")
    assert original_passes, [d for _, v, d in orig if v != "holds"]
    assert damaged_fails, failing
    assert failing[0][0]["key"] == "speed.fmax.tt.fmax_ghz", failing


# ---- missing or garbled inputs: an error, never a pass --------------------------------------------------
BASE = {"doc": "README.md", "pattern": r"maximum input \*\*(\d+\.\d+) GHz tt\*\*",
        "report": "reports/benchmark.json", "key": "speed.fmax.tt.fmax_ghz"}


def _garble(root: Path, what: str) -> dict:
    row = dict(BASE)
    rep = root / "reports" / "benchmark.json"
    data = json.loads(rep.read_text())
    if what == "key missing":
        del data["speed"]["fmax"]["tt"]["fmax_ghz"]
    elif what == "value null":
        data["speed"]["fmax"]["tt"]["fmax_ghz"] = None
    elif what == "value a yes/no":
        data["speed"]["fmax"]["tt"]["fmax_ghz"] = True
    elif what == "value a word":
        data["speed"]["fmax"]["tt"]["fmax_ghz"] = "fast"
    elif what == "report missing":
        rep.unlink()
        return row
    elif what == "report not json":
        rep.write_text("{not json")
        return row
    elif what == "page missing":
        (root / "README.md").unlink()
        return row
    elif what == "pattern matches nothing":
        row["pattern"] = r"maximum input \*\*(\d+\.\d+) GHz nokit\*\*"
    elif what == "pattern matches twice":
        row["pattern"] = r"(\d+\.\d+) GHz"
    elif what == "selector matches nothing":
        row.update(report="reports/swallow.json", key="series[design=sq,condition=standard,corner=nokit].fmax_ghz",
                   pattern=r"up to \*\*(\d+) GHz tt")
    elif what == "selector matches several":
        row.update(report="reports/swallow.json", key="series[design=sq,corner=tt].fmax_ghz",
                   pattern=r"up to \*\*(\d+) GHz tt")
    elif what == "md key matches nothing":
        row.update(report="reports/parasitics.md", key=r"\*\*(\d+) of 99 nets over budget")
    else:
        raise AssertionError(what)
    rep.write_text(json.dumps(data))
    return row


@pytest.mark.parametrize("what,says", [
    ("key missing", "no 'fmax_ghz'"), ("value null", "no number"), ("value a yes/no", "no number"),
    ("value a word", "no number"), ("report missing", "not found"), ("report not json", "not valid json"),
    ("page missing", "not found"), ("pattern matches nothing", "matches 0 times"),
    ("pattern matches twice", "must be exactly once"), ("selector matches nothing", "selects 0 items"),
    ("selector matches several", "selects 4 items"), ("md key matches nothing", "matches 0 times"),
])
def test_a_missing_or_garbled_input_is_an_error(tmp_path, what, says):
    root = _copy([BASE, dict(BASE, report="reports/swallow.json"), dict(BASE, report="reports/parasitics.md")],
                 tmp_path)
    assert check([BASE], root)[0][1] == "holds"                    # the same row on the untouched copy
    row = _garble(root, what)
    (got,) = check([row], root)
    assert got[1] == "error" and says in got[2], got


@pytest.mark.parametrize("text,says", [
    ("figures: []\n", "no 'figures' list"),
    ("nokit: 1\n", "no 'figures' list"),
    ("figures: [{doc: README.md, pattern: '(x)', report: reports/benchmark.json}]\n", "has no key"),
    ("figures: [{doc: README.md, pattern: 'x', report: r.json, key: k}]\n", "exactly one group"),
    ("figures: [{doc: README.md, pattern: '(x', report: r.json, key: k}]\n", "bad pattern"),
    ("figures: [{doc: README.md, pattern: '(x)', report: r.json, key: k, scale: 0}]\n", "positive number"),
    ("figures: [{doc: README.md, pattern: '(x)', report: r.json, key: k, unit: mV}]\n", "unknown field"),
    ("figures: [{doc: README.md\n", "cannot be read"),
])
def test_a_broken_table_is_refused(tmp_path, text, says):
    p = tmp_path / "quoted_figures.yaml"
    p.write_text(text)
    with pytest.raises(QuoteError, match=re.escape(says)):
        load_table(p)
