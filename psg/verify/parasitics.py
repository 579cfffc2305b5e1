"""Capacitance per net of an extracted block, against the input-rate budget (the issue "Speed: real CML at input rate").

Three parts per net, all from the extraction:
- wire: Magic's capacitors from the net to VDD/VSS (substrate),
- coupling: Magic's capacitors from the net to every other signal net (counted whole, as seen by a
  net whose neighbour switches the other way it is more, quiet less),
- junction: the drain/source junctions of the extracted devices on the net, as the kit's PSP model
  computes them (`cjd`, `cjs`) at the block's operating point, read from ngspice.
Gate capacitance (`cgg`, at the same operating point) is listed beside them, not in the total: it is
the load of the next stage, which the speed tables of the shared toolchain notes ("SG13G2 toolchain on these
machines", section "What a CML ÷2 can reach here") count in the device,
not in the "+C per node" column the budget is taken from.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import spice
from . import pex
from ..benches import render_bench

SUPPLIES = {"VDD", "VSS", "0"}
_DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.I)
base = pex.net_of


def wire_caps(text: str, subckt: str, net=None) -> dict[str, dict]:
    """{net: {'wire': F, 'coupling': F, 'to': {other net: F}}} from the C cards of SUBCKT. NET maps a
    node to its net (default pex.net_of: RC pieces 'L.n3' of L); a C-only netlist of a leaf, whose
    internal nets are named 'MASTER.nt', takes the node itself."""
    base = net or pex.net_of
    out: dict[str, dict] = {}
    inside = False
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            inside = line.split()[1] == subckt
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        card = pex.cap_card(line) if inside else None
        if not card:
            continue
        a, b, c = base(card[1]), base(card[2]), card[3]
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            if x in SUPPLIES:
                continue
            e = out.setdefault(x, {"wire": 0.0, "coupling": 0.0, "to": {}})
            if y in SUPPLIES:
                e["wire"] += c
            else:
                e["coupling"] += c
                e["to"][y] = e["to"].get(y, 0.0) + c
    return out


def devices(text: str, subckt: str, net=None) -> list[tuple[str, str, str, str, str]]:
    """(name, drain net, gate net, source net, model) of every device in SUBCKT (NET: as wire_caps)."""
    base = net or pex.net_of
    out = []
    inside = False
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            inside = line.split()[1] == subckt
        elif low.startswith(".ends"):
            inside = False
        elif inside and (m := _DEV.match(line)):
            out.append((m.group(1), base(m.group(2)), base(m.group(3)), base(m.group(4)), m.group(6).lower()))
    return out


def device_caps(netlist: Path, subckt: list[str], corner: dict, clock: dict, iref_ua: float,
                workdir: Path) -> dict[str, dict]:
    """{net: {'junction': F, 'gate': F}} at the operating point of the block with a static clock
    (CLK high, CLKB low) and MODE low."""
    text = Path(netlist).read_text()
    devs = devices(text, subckt[0])
    node = {"CLK": "clk", "CLKB": "clkb", "MODE": "0", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
    ports = [node.get(pn, f"nc_{pn.lower()}") for pn in subckt[1:]]
    probes = []
    for k, (name, *_, model) in enumerate(devs):
        dev = f"@n.xdut.{name.lower()}.n{model}"
        probes += [(f"cjd_{k}", f"{dev}[cjd]"), (f"cjs_{k}", f"{dev}[cjs]"), (f"cgg_{k}", f"{dev}[cgg]")]
    deck = render_bench("op_caps.sp.j2", netlist=str(Path(netlist).resolve()), corner=corner,
                        clk=clock["vcm"] + clock["vamp"], clkb=clock["vcm"] - clock["vamp"], iref_ua=iref_ua,
                        ports=ports, subckt=subckt[0], probes=probes)
    meas = spice.run(deck, workdir, "op_caps", timeout=600)
    out: dict[str, dict] = {}
    for k, (_, d, g, s, _) in enumerate(devs):
        for net, key, part in ((d, f"cjd_{k}", "junction"), (s, f"cjs_{k}", "junction"), (g, f"cgg_{k}", "gate")):
            if key not in meas:
                raise spice.SimulationError(f"ngspice gave no {key} for device {devs[k][0]} in {netlist}")
            if net not in SUPPLIES:
                e = out.setdefault(net, {"junction": 0.0, "gate": 0.0})
                e[part] += meas[key]
    return out


def input_rate_nets(row, input_slices: list[str], nets: set[str]) -> list[str]:
    """Block nets that touch an input-rate slice (its ports, and its internal nets INST_*)."""
    want = set()
    for pl in row:
        if pl.inst in input_slices:
            want |= {n for n in pl.nets.values() if n not in SUPPLIES and n != "VBN"}
            want |= {n for n in nets if n.startswith(pl.inst + "_")}
    return sorted(n for n in want if n in nets)


def table(netlist: Path, subckt: list[str], corner: dict, clock: dict, iref_ua: float, workdir: Path,
          row, input_slices: list[str], budget_ff: float, net_budgets: dict[str, float] | None = None) -> dict:
    """Every input-rate net's capacitance against BUDGET_FF, or its own budget in NET_BUDGETS (the
    tracking path's swallow nets: tighter)."""
    net_budgets = net_budgets or {}
    text = Path(netlist).read_text()
    wc = wire_caps(text, subckt[0])
    dc = device_caps(netlist, subckt, corner, clock, iref_ua, workdir)
    nets = set(wc) | set(dc)
    res = judge(wc, dc, input_rate_nets(row, input_slices, nets), budget_ff, net_budgets)
    res["input_slices"] = input_slices
    return res


def judge(wc: dict, dc: dict, names: list[str], budget_ff: float, net_budgets: dict[str, float]) -> dict:
    """Rows of the nets NAMES (wire_caps WC, device_caps DC) against BUDGET_FF or their own NET_BUDGETS.
    A net named in NET_BUDGETS that the extraction does not have is not judged as zero: it is a row over
    budget with a problem line naming it (a renamed or merged net must not pass its budget unseen). No net
    at all is no verdict."""
    rows, problems = [], []
    for n in names:
        w, j = wc.get(n, {"wire": 0.0, "coupling": 0.0, "to": {}}), dc.get(n, {"junction": 0.0, "gate": 0.0})
        total = w["wire"] + w["coupling"] + j["junction"]
        top = sorted(w["to"].items(), key=lambda kv: -kv[1])[:2]
        limit = net_budgets.get(n, budget_ff)
        rows.append({"net": n, "wire_ff": round(w["wire"] * 1e15, 2), "coupling_ff": round(w["coupling"] * 1e15, 2),
                     "junction_ff": round(j["junction"] * 1e15, 2), "total_ff": round(total * 1e15, 2),
                     "gate_ff": round(j["gate"] * 1e15, 2),
                     "largest_coupling": [[m, round(c * 1e15, 2)] for m, c in top],
                     "budget_ff": limit, "within_budget": round(total * 1e15, 2) <= limit})   # as written
    for n in sorted(set(net_budgets) - set(names)):
        problems.append(f"net {n} has a budget of {net_budgets[n]:g} fF but is not among the extracted "
                        f"input-rate nets")
        rows.append({"net": n, "wire_ff": None, "coupling_ff": None, "junction_ff": None, "total_ff": None,
                     "gate_ff": None, "largest_coupling": [], "budget_ff": net_budgets[n], "within_budget": False,
                     "absent": True})
    if not rows:
        problems.append("no input-rate net was judged")
    return {"budget_ff": budget_ff, "net_budgets": net_budgets, "nets": rows, "problems": problems,
            "pass": all(r["within_budget"] for r in rows) and bool(rows) and not problems}


def report_md(res: dict, block: str, corner_name: str) -> str:
    n_over = sum(not r["within_budget"] for r in res["nets"])
    L = [f"# Parasitics of the input-rate nets of {block} (Magic RC extraction)", "",
         "Generated by `make prescaler` (psg/verify/parasitics.py). Per net: wire = extracted C to VDD/VSS; "
         "coupling = extracted C to other signal nets; junction = drain/source junctions of the devices on "
         f"the net (PSP `cjd`/`cjs` at the {corner_name} operating point, CLK high, MODE low); total = the three; "
         "gate = gate capacitance on the net (PSP `cgg`), listed, not in the total.", "",
         f"Budget per input-rate net: ≤ {res['budget_ff']:g} fF total"
         + (f", ≤ {min(res['net_budgets'].values()):g} fF on the swallow nets {', '.join(sorted(res['net_budgets']))}"
            if res.get("net_budgets") else "")
         + f" (the block's parameter file, `layout.input_rate`); "
         f"input-rate slices: {', '.join(res['input_slices'])}. **{n_over} of {len(res['nets'])} nets over budget.** "
         "Wire + coupling is what the layout adds to the devices' own capacitance (the schematic benches' "
         "'+C per net').", "",
         "| net | wire fF | coupling fF | wire + coupling fF | junction fF | total fF | gate fF | largest coupling (fF) | "
         "budget (fF) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in res["nets"]:
        if r.get("absent"):
            L.append(f"| {r['net']} | not extracted | | | | | | | {r['budget_ff']:g} OVER (no such net) |")
    for r in sorted((r for r in res["nets"] if not r.get("absent")), key=lambda r: -r["total_ff"]):
        L.append(f"| {r['net']} | {r['wire_ff']} | {r['coupling_ff']} | {round(r['wire_ff'] + r['coupling_ff'], 2)} | "
                 f"{r['junction_ff']} | **{r['total_ff']}** | "
                 f"{r['gate_ff']} | {', '.join(f'{m} {c}' for m, c in r['largest_coupling'])} | "
                 f"{r.get('budget_ff', res['budget_ff']):g} {'ok' if r['within_budget'] else 'OVER'} |")
    return "\n".join(L) + "\n"
