"""Fill slices of the CML template (params/template_cml.yaml): rails and the p-ties under both VSS rails
(the template's tap policy: every CML slice ties VSS itself), no NWell, to close gaps in a CML row."""
from __future__ import annotations

from .. import paths
from ..draw import frame, tie_strip
from ..netlist import Circuit
from ..params import ParamError, get
from ..template import Template, check_width, load_cml
from .base import Slice, load_cell_params


def slices(t: Template | None = None) -> dict[str, Slice]:
    """T is the library's template, passed by psg.cells.registry; these slices are drawn on the CML one."""
    tc = load_cml()
    p = load_cell_params("cml_fill")
    src = f"{paths.PARAMS / 'cells.yaml'}: cml_fill"
    out = {}
    for n in get(p, "widths_sites", list, src=src):
        if not isinstance(n, int) or isinstance(n, bool) or n <= 0:
            raise ParamError(f"{src}: 'widths_sites' entries must be positive integers, got {n!r}")
        name = f"psg_cml_fill_{n}"
        width = check_width(tc, n * tc.pitch, src)

        def draw(cell, _t: Template, width=width) -> None:
            frame(cell, tc, width)
            for i, net in enumerate(tc.rail_nets):
                if net == "VSS":
                    tie_strip(cell, tc, 0.0, width, tc.rail_y(i), "p", psd_x=(0.0, width), site_cuts=True)

        def circuit(name=name) -> Circuit:
            return Circuit(name, ["VDD", "VSS"], comment="CML fill: ties under the VSS rails, no devices")

        out[name] = Slice(name, width, tapless=False, draw=draw, circuit=circuit, template=tc)
    return out
