"""Bias mirror slice: a diode-connected NMOS takes the reference current into VBN and drives the
bias track; an output copy (IOUT) serves current-referenced loads and is the DC test handle."""
from __future__ import annotations

from pathlib import Path

from .. import paths
from ..draw import box, frame, mos, mos_width, pin, snap, upper_row, upper_y, via1, via2
from ..netlist import Circuit, Mos
from ..params import get
from ..template import Template, check_width, load as load_template
from .base import Slice, load_cell_params

NAME = "psg_bias_mirror"
SRC = f"{paths.PARAMS / 'cells.yaml'}: bias_mirror"


def params() -> dict:
    p = load_cell_params("bias_mirror")
    return {
        "iref": get(p, "iref", src=SRC, positive=True),
        "l": get(p, "l", src=SRC, positive=True),
        "wf": get(p, "finger_w", src=SRC, positive=True),
        "nf_ref": get(p, "nf_ref", int, src=SRC, positive=True),
        "nf_out": get(p, "nf_out", int, src=SRC, positive=True),
        "gap": get(p, "gap", src=SRC, positive=True),
        "margin": get(p, "margin", src=SRC, positive=True),
        "dc": {
            "corners": get(p, "dc_test.corners", list, src=SRC),
            "compliance": get(p, "dc_test.compliance", list, src=SRC),
            "steps": get(p, "dc_test.steps", int, src=SRC, positive=True),
            "tolerance": get(p, "dc_test.tolerance", src=SRC, positive=True),
        },
    }


def circuit_of(p: dict, name: str = NAME, bias_net: str = "VBN") -> Circuit:
    return Circuit(name, [bias_net, "IOUT", "VDD", "VSS"], devices=[
        Mos("REF", "nmos", bias_net, bias_net, "VSS", "VSS", p["nf_ref"] * p["wf"], p["l"], p["nf_ref"]),
        Mos("OUT", "nmos", "IOUT", bias_net, "VSS", "VSS", p["nf_out"] * p["wf"], p["l"], p["nf_out"]),
    ], comment=f"diode REF takes {p['iref']} uA; OUT copies it x{p['nf_out']}/{p['nf_ref']}")


def slices(t: Template | None = None) -> dict[str, Slice]:
    t = t or load_template()
    p = params()
    w_ref, w_out = mos_width(p["nf_ref"], p["l"]), mos_width(p["nf_out"], p["l"])
    # REF in the lower row, OUT in the upper row (mirror image about the VDD rail): half the width
    raw = p["margin"] * 2 + max(w_ref, w_out) + p["gap"]
    width = check_width(t, round(-(-raw // t.pitch)) * t.pitch, SRC)
    if p["wf"] > t.nmos_y1 - t.nmos_y0 + 1e-9:
        from ..params import ParamError
        raise ParamError(f"{SRC}: 'finger_w' {p['wf']} exceeds the template NMOS zone")
    bias = t.bias_nets[0]

    def draw(cell, t: Template) -> None:
        frame(cell, t, width)
        x0 = snap(p["margin"])
        ref = mos(cell, "nmos", x0, t.nmos_y0, p["wf"], p["l"], p["nf_ref"])
        with upper_row(cell, t) as up:
            out = mos(up, "nmos", x0, t.nmos_y0, p["wf"], p["l"], p["nf_out"])
            for c in out.sources():                   # sources to the (upper) VSS rail
                box(up, "Metal1", c - 0.11, 0, c + 0.11, out.strap_y[1])
        for c in ref.sources():
            box(cell, "Metal1", c - 0.11, 0, c + 0.11, ref.strap_y[1])
        for c in ref.drains():                        # diode: drains up into the gate bar
            box(cell, "Metal1", c - 0.11, ref.strap_y[0], c + 0.11, ref.gate_bar_y[1])
        # both gate bars run right into the gap; a Metal2 riser joins them and drops to the track
        vx = snap(x0 + max(w_ref, w_out) + p["gap"] / 2)
        gy0, gy1 = ref.gate_bar_y
        gy = snap((gy0 + gy1) / 2)
        box(cell, "Metal1", (ref.gates[-1][0] + ref.gates[-1][1]) / 2, gy0, vx, gy1)
        box(cell, "Metal1", (out.gates[-1][0] + out.gates[-1][1]) / 2, upper_y(t, gy1), vx, upper_y(t, gy0))
        via1(cell, vx, gy)
        via1(cell, vx, upper_y(t, gy))
        by = t.bias_track_y(bias)
        box(cell, "Metal2", vx - 0.1, by, vx + 0.1, upper_y(t, gy))
        via2(cell, vx, by)
        # output drains joined on Metal2 in the upper row: the IOUT pin
        ym = upper_y(t, snap((out.strap_y[0] + out.strap_y[1]) / 2 - 0.1))
        d = out.drains()
        for c in d:
            via1(cell, c, ym)
        pin(cell, "Metal2", "IOUT", d[0] - 0.1, ym - 0.1, d[-1] + 0.1, ym + 0.1)

    return {NAME: Slice(NAME, width, tapless=True, draw=draw, circuit=lambda: circuit_of(p, NAME, bias),
                        dc_test=lambda *a, **k: dc_test(p, *a, **k),
                        test_corners=tuple(p["dc"]["corners"]))}


def dc_test(p: dict, netlist, subckt_line: list[str], corner: dict, corner_name: str, workdir) -> dict:
    """Output current against reference across the compliance range, on a given netlist."""
    from .. import spice
    from ..benches import op_devices, op_result, render_bench, tail_devices
    lo, hi = p["dc"]["compliance"]
    vdd = corner["vdd"]
    hi = vdd if hi == "vdd" else float(hi)
    lo = vdd if lo == "vdd" else float(lo)
    devs = op_devices(tail_devices(Path(netlist).read_text(), subckt_line[0]))
    vop = (lo + hi) / 2
    deck = render_bench("bias_mirror_dc.sp.j2", netlist=str(Path(netlist).resolve()), subckt=subckt_line[0],
                        ports=subckt_line[1:], corner=corner, iref=p["iref"], vlo=lo, vhi=hi,
                        vstep=(hi - lo) / p["dc"]["steps"], vop=vop, op_devices=devs)
    meas = spice.run(deck, workdir, f"dc_{corner_name}")
    op = op_result(meas, devs, f"dc_{corner_name}")["tail"] or {"by_drain": {}}
    # devices with gate VBN and source VSS: the reference diode (drain VBN) and the output copy
    # (drain IOUT); the copy is the mirror's "tail" current, read at mid-compliance
    op_fields = {"op_vout_V": round(vop, 3), "tail_iout_uA": round(op["by_drain"].get("IOUT", 0.0), 2),
                 "tail_diode_uA": round(op["by_drain"].get("VBN", 0.0), 2),
                 "tail_devices": len(op.get("devices", []))}
    expect = p["iref"] * p["nf_out"] / p["nf_ref"]
    if "iout_min" not in meas or "iout_max" not in meas:
        return {"pass": False, "error": "measurement missing", "corner": corner_name}
    imin, imax = meas["iout_min"] * 1e6, meas["iout_max"] * 1e6
    err = max(abs(imin / expect - 1), abs(imax / expect - 1))
    return {"corner": corner_name, "vout_range": [round(lo, 3), round(hi, 3)], "iout_expected_uA": expect,
            "iout_min_uA": round(imin, 2), "iout_max_uA": round(imax, 2), "vbn_V": round(spice.measured(meas, "vbn"), 4),
            "max_error": round(err, 4), "tolerance": p["dc"]["tolerance"], **op_fields,
            "pass": err <= p["dc"]["tolerance"]}
