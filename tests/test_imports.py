"""Static import structure of psg/ (parsed with ast, imports inside functions included): cells and
circuits import no verification code, and the modules that build, verify and simulate a slice import
each other in one direction only (issue 29: the shared helpers sit below them, in psg/spice.py,
psg/benches.py, psg/context.py and psg/slicegen.py)."""
from __future__ import annotations

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PSG = ROOT / "psg"
# the modules that imported each other before issue 29
CIRCLE = ("psg.build", "psg.cells.bias_mirror", "psg.circuits.sim", "psg.verify.function", "psg.verify.qa")
FORBIDDEN_BELOW = ("psg.verify", "psg.build")          # never imported by psg.cells.* or psg.circuits.*


def module_name(path: Path) -> str:
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules() -> dict[str, Path]:
    return {module_name(p): p for p in sorted(PSG.rglob("*.py"))}


def imports_in(src: str, name: str, is_pkg: bool, known) -> set[str]:
    """Every psg module that module NAME (source SRC) imports anywhere (top level and inside
    functions). 'from X import Y' counts as X.Y when X.Y is a module, else as X."""
    pkg = name if is_pkg else name.rpartition(".")[0]
    out = set()
    for node in ast.walk(ast.parse(src, name)):
        if isinstance(node, ast.Import):
            out.update(a.name for a in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = pkg.split(".")
                base = base[:len(base) - (node.level - 1)]
                src = ".".join(base + ([node.module] if node.module else []))
            else:
                src = node.module or ""
            for a in node.names:
                out.add(f"{src}.{a.name}" if f"{src}.{a.name}" in known else src)
    return {m for m in out if m == "psg" or m.startswith("psg.")}


def graph() -> dict[str, set[str]]:
    known = modules()
    g = {}
    for name, path in known.items():
        deps = set()
        for m in imports_in(path.read_text(), name, path.name == "__init__.py", known):
            while m not in known and "." in m:       # psg.x.attr -> psg.x
                m = m.rpartition(".")[0]
            while m in known and m != "psg":          # importing psg.x.y runs psg/x/__init__.py too
                if m != name and not name.startswith(m + "."):     # (a module's own package is under way)
                    deps.add(m)
                m = m.rpartition(".")[0]
        g[name] = deps
    return g


def reachable(g: dict[str, set[str]], start: str) -> set[str]:
    seen, todo = set(), [start]
    while todo:
        for m in g.get(todo.pop(), ()):
            if m not in seen:
                seen.add(m)
                todo.append(m)
    return seen


def cycle_members(g: dict[str, set[str]], among: tuple[str, ...]) -> list[tuple[str, str]]:
    """Pairs (a, b) of AMONG that reach each other through any psg modules."""
    reach = {a: reachable(g, a) for a in among}
    return [(a, b) for i, a in enumerate(among) for b in among[i + 1:] if b in reach[a] and a in reach[b]] + \
        [(a, a) for a in among if a in reach[a]]


def below_violations(g: dict[str, set[str]]) -> list[str]:
    """Modules of psg/cells and psg/circuits that import verification code, directly or through
    other psg modules."""
    out = []
    for m in sorted(g):
        if m.startswith(("psg.cells.", "psg.circuits.")) or m in ("psg.cells", "psg.circuits"):
            out += [f"{m} imports {d}" + ("" if d in g[m] else " (through other modules)")
                    for d in sorted(reachable(g, m)) if d.startswith(FORBIDDEN_BELOW)]
    return out


def test_the_five_modules_exist():
    known = modules()
    assert [m for m in CIRCLE if m not in known] == []


def test_cells_and_circuits_import_no_verification_code():
    assert below_violations(graph()) == []


def test_no_import_cycle_among_build_cells_circuits_and_verify():
    assert cycle_members(graph(), CIRCLE) == []


def test_the_checks_see_an_import_inside_a_function_and_a_cycle():
    """The checks on made-up modules: a cell importing verification code inside a function, and a
    cycle of two of the five closed through a sixth module."""
    src = "import os\n\ndef f():\n    from ..verify import spice\n    from ..build import check_cell\n"
    known = {"psg.cells.x", "psg.verify", "psg.verify.spice", "psg.build"}
    assert imports_in(src, "psg.cells.x", False, known) == {"psg.verify.spice", "psg.build"}
    g = {"psg.cells.x": {"psg.verify.spice"}, "psg.cells.y": {"psg.cells.x"}, "psg.build": {"psg.verify.function"},
         "psg.verify.function": {"psg.other"}, "psg.other": {"psg.build"}, "psg.verify.spice": set()}
    assert below_violations(g) == ["psg.cells.x imports psg.verify.spice",
                                   "psg.cells.y imports psg.verify.spice (through other modules)"]
    assert cycle_members(g, CIRCLE) == [("psg.build", "psg.verify.function"), ("psg.build", "psg.build"),
                                        ("psg.verify.function", "psg.verify.function")]


# no product module defines a fault switch: tests/test_faults.py
