"""Verilog views: behavioural models of the device-level leaves, structural netlists of every
hierarchical schematic (the ÷2 stages, the control window, the 8/9 prescaler), written from the same
circuit descriptions the CDL/SPICE come from (psg/circuits, psg/cells) — never hand-wired.

    python -m psg.views.verilog            # build/verilog/*.v and lib/verilog/*.v
    python -m psg.views.verilog --check    # compile with iverilog -Wall, run the 8/9 counting bench

Conventions (docs/views.md): every schematic port is a module port in schematic order; VDD, VSS
and the bias nets (template bias.nets, VBN) are inout; differential pairs stay two ports (CK/CKB,
Q/QB). Models are unit-delay (parameter TD, one time unit per stage) and output x unless the
supplies (and, for biased cells, the bias net) are valid.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

from .. import guards, paths
from ..netlist import Circuit
from ..template import load as load_template

TEMPLATES = Path(__file__).resolve().parent / "templates" / "verilog"
OUT = paths.BUILD / "verilog"
LIB = paths.ROOT / "lib" / "verilog"

# Device-level schematic -> behavioural template and its (inputs, outputs) other than supplies/bias.
KIND_PORTS = {
    "latch": (("D", "DB", "CK", "CKB"), ("Q", "QB")),
    "sel_latch": (("CLK", "CLKB", "ON", "ONB", "OFF", "OFFB"), ("Q", "QB")),
    "c2c": (("IN", "INB"), ("OUT", "OUTB")),
    "c2c_diff": (("IN", "INB"), ("OUT", "OUTB")),
    "ctrl_gate": (("A", "MODE"), ("CTL", "CTLB")),
    "win_ff": (("D", "DB", "CK", "CKB"), ("Q", "QB", "S", "SB")),
    "bias_mirror": ((), ("IOUT",)),
}
IDENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


def behaviours() -> dict[str, str]:
    """Device-level schematic name -> behavioural kind, from the circuit modules' own names."""
    from ..cells import bias_mirror
    from ..circuits import biased_div2, c2c, ctrl_gate, ctrl_window, fs_div2, load_leaves, sel_latch
    p = load_leaves()
    out = {fs_div2.LATCH: "latch", fs_div2.DIV2_LATCH: "latch", sel_latch.NAME: "sel_latch",
           c2c.NAME: "c2c", c2c.DIFF: "c2c_diff", ctrl_gate.NAME: "ctrl_gate",
           ctrl_window.FF: "win_ff",
           bias_mirror.NAME: "bias_mirror"}
    for d in p["biased"]["drives"]:
        out[biased_div2.latch_name(d)] = "latch"
    return out


def library() -> dict[str, Circuit]:
    """Every schematic: the registered slices with their subcircuits, and the 8/9 prescaler's."""
    from ..cells import registry
    from ..circuits import load_leaves
    from ..circuits import dmp
    lib: dict[str, Circuit] = {}

    def add(c: Circuit) -> None:
        if c.name in lib and list(lib[c.name].ports) != list(c.ports):
            raise ValueError(f"two schematics named {c.name} with different ports")
        lib.setdefault(c.name, c)
    for s in registry().values():
        for c in s.schematic():
            add(c)
    for c in dmp.circuits(load_leaves(), dmp.load_dmp()):
        add(c)
    return lib


def special_nets() -> tuple[set[str], set[str]]:
    t = load_template()
    return set(t.rail_nets), set(t.bias_nets)


def module_ports(c: Circuit) -> list[str]:
    """The schematic ports plus every template bias net the schematic lacks (inserted before the
    first supply): each slice carries the bias track edge to edge, so its LEF has the pin and the
    Verilog module has the port too (a feed-through there)."""
    rails, bias = special_nets()
    t = load_template()
    missing = [b for b in t.bias_nets if b not in c.ports]
    ports = list(c.ports)
    at = next((k for k, p in enumerate(ports) if p in rails), len(ports))
    return ports[:at] + missing + ports[at:]


def kind_of(c: Circuit, kinds: dict[str, str]) -> str:
    if c.devices:
        if c.name not in kinds:
            raise KeyError(f"no behavioural model for device-level cell {c.name}: add it to "
                           f"psg/views/verilog.py behaviours()")
        return kinds[c.name]
    return "structural" if c.instances else "empty"


def directions(lib: dict[str, Circuit] | None = None) -> dict[str, dict[str, str]]:
    """cell -> {port: input|output|inout}. Leaves from KIND_PORTS; a hierarchical cell's port is an
    output when an instance output drives it, inout when it is a supply or bias net, else input."""
    lib = lib if lib is not None else library()
    kinds = behaviours()
    rails, bias = special_nets()
    memo: dict[str, dict[str, str]] = {}

    def of(name: str) -> dict[str, str]:
        if name in memo:
            return memo[name]
        c = lib[name]
        k = kind_of(c, kinds)
        out = {b: "inout" for b in bias}
        if k == "empty":
            out = {p: "inout" for p in c.ports}
        elif k == "structural":
            driven = set()
            for i in c.instances:
                sub = of(i.subckt)
                driven |= {n for p, n in zip(lib[i.subckt].ports, i.nets) if sub[p] == "output"}
            for p in c.ports:
                out[p] = "inout" if p in rails | bias else "output" if p in driven else "input"
        else:
            ins, outs = KIND_PORTS[k]
            extra = set(c.ports) - set(ins) - set(outs) - rails - bias
            missing = (set(ins) | set(outs)) - set(c.ports)
            if extra or missing:
                raise ValueError(f"{name}: ports {c.ports} do not fit the '{k}' model "
                                 f"(extra {sorted(extra)}, missing {sorted(missing)})")
            for p in c.ports:
                out[p] = "input" if p in ins else "output" if p in outs else "inout"
        memo[name] = out
        return out
    return {n: of(n) for n in lib}


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True)


def _ident(n: str) -> str:
    return n if IDENT.match(n) else f"\\{n} "


def render(c: Circuit, lib: dict[str, Circuit], dirs: dict[str, dict[str, str]],
           kinds: dict[str, str] | None = None) -> str:
    kinds = kinds if kinds is not None else behaviours()
    _, bias = special_nets()
    for p in c.ports:
        if not IDENT.match(p):
            raise ValueError(f"{c.name}: port '{p}' is not a plain Verilog identifier")
    k = kind_of(c, kinds)
    d = dirs[c.name]
    ports = module_ports(c)
    feed = [p for p in ports if p not in c.ports]
    dirs_of = {x: [p for p in ports if d[p] == x] for x in ("input", "output", "inout")}
    ctx = {"c": replace(c, ports=ports), "kind": k, "dirs_of": dirs_of, "feed": feed,
           "bias": [p for p in c.ports if p in bias]}
    if k == "structural":
        wires = sorted({n for i in c.instances for n in i.nets} - set(ports))
        insts = []
        for i in c.instances:
            sub = lib[i.subckt]
            if len(sub.ports) != len(i.nets):
                raise ValueError(f"{c.name}.{i.name}: {len(i.nets)} nets for {len(sub.ports)} ports of {i.subckt}")
            conn = dict(zip(sub.ports, i.nets))
            # a feed-through bias port of the sub-module joins the parent's net of that name
            insts.append({"name": _ident(i.name), "subckt": i.subckt,
                          "conn": [(p, _ident(conn.get(p, p))) for p in module_ports(sub)]})
        ctx |= {"wires": [_ident(w) for w in wires], "insts": insts}
    return _env().get_template(f"{k}.v.j2").render(**ctx)


def closure(names: list[str], lib: dict[str, Circuit]) -> list[str]:
    """NAMES and every cell below them, leaves first."""
    out: list[str] = []

    def visit(n: str) -> None:
        if n in out:
            return
        for i in lib[n].instances:
            visit(i.subckt)
        out.append(n)
    for n in names:
        visit(n)
    return out


def write_all(out: Path = OUT, lib: dict[str, Circuit] | None = None) -> list[Path]:
    """One file per module into OUT; returns the paths, leaves first."""
    lib = lib if lib is not None else library()
    dirs, kinds = directions(lib), behaviours()
    out.mkdir(parents=True, exist_ok=True)
    files = []
    for n in closure(list(lib), lib):
        f = out / f"{n}.v"
        f.write_text(render(lib[n], lib, dirs, kinds))
        files.append(f)
    return files


def refresh_lib(src: Path = OUT, dst: Path = LIB) -> list[Path]:
    """Regenerate build/verilog and copy it to lib/verilog (stale lib files removed)."""
    files = write_all(src)
    dst.mkdir(parents=True, exist_ok=True)
    keep = {f.name for f in files}
    for old in dst.glob("*.v"):
        if old.name not in keep:
            old.unlink()
    for f in files:
        shutil.copyfile(f, dst / f.name)
    return [dst / f.name for f in files]


# ---- the 8/9 counting bench -------------------------------------------------------------------

def dmp_library() -> tuple[dict[str, Circuit], str]:
    """The schematic library with the 8/9 top, and the top's name."""
    from ..circuits import dmp, load_leaves
    p, d = load_leaves(), dmp.load_dmp()
    lib = library()
    for c in dmp.circuits(p, d):
        lib[c.name] = c
    return lib, d["name"]


@dataclass
class CountResult:
    mode: int
    counts: list[int]
    expected: int
    want_periods: int
    log: str

    @property
    def ok(self) -> bool:
        return len(self.counts) == self.want_periods and all(c == self.expected for c in self.counts) \
            and "XSTATE" not in self.log and "TIMEOUT" not in self.log and "DONE" in self.log


def _count_settings() -> tuple[int, int, int]:
    """(Clk period in time units, settling and counted Fout periods) from params/dmp8_9.yaml bench."""
    from ..circuits import dmp
    b = dmp.load_dmp()["bench"]
    period = int(b["steps_per_clk"])
    if period < 2 or period % 2:
        raise ValueError(f"params/dmp8_9.yaml: bench.steps_per_clk must be even for the logic bench, got {period}")
    return period, int(b["settle_fout_periods"]), int(b["count_fout_periods"])


def write_dmp_bench(workdir: Path) -> Path:
    """Write the 8/9 logic bench into WORKDIR: models/<module>.v for every module under the 8/9 top and
    tb_dmp_count.v. Returns WORKDIR; count_dmp_bench runs it (a copy of the folder runs alone)."""
    period, settle, count = _count_settings()
    lib, top = dmp_library()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    mods = workdir / "models"
    if mods.exists():
        shutil.rmtree(mods)
    dirs, kinds = directions(lib), behaviours()
    mods.mkdir()
    for n in closure([top], lib):
        (mods / f"{n}.v").write_text(render(lib[n], lib, dirs, kinds))
    (workdir / "tb_dmp_count.v").write_text(_env().get_template("dmp_count_tb.v.j2").render(
        top=top, period=period, settle=settle, count=count, max_cycles=(settle + count + 2) * 9 * 4))
    return workdir


def count_dmp_bench(workdir: Path, modes: tuple[int, ...] = (0, 1)) -> list[CountResult]:
    """Compile WORKDIR's bench (write_dmp_bench: tb_dmp_count.v + models/*.v) with iverilog -Wall and
    count Clk cycles per Fout period in each mode (expected 8 + mode)."""
    _, _, count = _count_settings()
    workdir = Path(workdir)
    tb = workdir / "tb_dmp_count.v"
    files = sorted((workdir / "models").glob("*.v"))
    if not tb.is_file() or not files:
        raise FileNotFoundError(f"{workdir}: no tb_dmp_count.v or no models/*.v (write_dmp_bench writes them)")
    vvp = workdir / "tb.vvp"
    comp = guards.run([paths.require_tool("iverilog"), "-Wall", "-o", str(vvp), str(tb), *map(str, files)],
                      "iverilog", guards.load().iverilog_s, capture_output=True, text=True)
    if comp.returncode != 0 or comp.stderr.strip():
        raise RuntimeError(f"iverilog failed or warned:\n{comp.stderr}")
    res = []
    for m in modes:
        r = subprocess.run([paths.require_tool("vvp"), "-n", str(vvp), f"+mode={m}"],
                           capture_output=True, text=True, timeout=120)
        log = r.stdout + r.stderr
        (workdir / f"mode{m}.log").write_text(log)
        counts = [int(x) for x in re.findall(r"^PERIOD \d+ (\d+)$", log, re.M)]
        res.append(CountResult(m, counts, 8 + m, count, log))
    return res


def run_dmp_bench(workdir: Path, modes: tuple[int, ...] = (0, 1)) -> list[CountResult]:
    """The 8/9 logic bench written into WORKDIR and counted (write_dmp_bench, count_dmp_bench)."""
    return count_dmp_bench(write_dmp_bench(workdir), modes)


def compile_models(files: list[Path]) -> subprocess.CompletedProcess:
    """iverilog -Wall on the model files alone (every module a root)."""
    return guards.run([paths.require_tool("iverilog"), "-Wall", "-o", "/dev/null", *map(str, files)],
                      "iverilog", guards.load().iverilog_s, capture_output=True, text=True)


@paths.runs_on_kit
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m psg.views.verilog", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true", help="compile with -Wall and run the 8/9 bench")
    args = ap.parse_args(argv)
    files = refresh_lib()
    print(f"{len(files)} Verilog modules -> {OUT} and {LIB}")
    if not args.check:
        return 0
    comp = compile_models(files)
    print(f"iverilog -Wall: rc {comp.returncode}, {len(comp.stderr.splitlines())} message line(s)")
    ok = comp.returncode == 0 and not comp.stderr.strip()
    for r in run_dmp_bench(paths.BUILD / "verilog_bench"):
        print(f"mode {r.mode}: counts {r.counts} (expected {r.expected} x {r.want_periods}) -> "
              f"{'pass' if r.ok else 'FAIL'}")
        ok = ok and r.ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
