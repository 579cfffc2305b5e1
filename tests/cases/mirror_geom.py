"""Where the bias mirror's riser, gate bars and track are (from its parameters and the template), for the
fault scripts of tests/cases/faults/ that damage a drawn psg_bias_mirror."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from psg.cells import bias_mirror  # noqa: E402
from psg.draw import mos, mos_width, snap  # noqa: E402
from psg.template import load as load_template  # noqa: E402

T = load_template()


def mirror_geom() -> dict:
    p = bias_mirror.params()
    x0 = snap(p["margin"])
    w_out = mos_width(p["nf_out"], p["l"])
    vx = snap(x0 + max(mos_width(p["nf_ref"], p["l"]), w_out) + p["gap"] / 2)
    ly = db.Layout()
    g = mos(ly.create_cell("probe"), "nmos", x0, T.nmos_y0, p["wf"], p["l"], p["nf_out"]).gate_bar_y
    return {"x0": x0, "w_out": w_out, "vx": vx, "gy": snap(sum(g) / 2), "by": T.bias_track_y("VBN")}
