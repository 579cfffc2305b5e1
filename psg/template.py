"""The slice template: params/template.yaml checked against the kit's site and rules."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import paths, tech
from .params import ParamError, get, load_yaml, on_grid

SITE_LEF = paths.STDCELL_LEF  # the kit defines CoreSite in its stdcell LEF


@lru_cache(maxsize=None)
def kit_site(name: str) -> tuple[float, float]:
    """(width, height) of a SITE in the kit's stdcell LEF."""
    text = paths.require_file(SITE_LEF, "kit stdcell LEF").read_text()
    m = re.search(rf"^SITE\s+{re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S | re.M)
    if not m:
        raise ParamError(f"site '{name}' not found in {SITE_LEF}")
    return float(m.group(1)), float(m.group(2))


@dataclass(frozen=True)
class Template:
    site_w: float
    row_h: float
    rows: int
    pitch: float
    rail_layer: str
    rail_w: float
    rail_nets: tuple[str, ...]
    nw_y0: float
    nw_y1: float
    nw_overhang: float
    nmos_y0: float
    nmos_y1: float
    pmos_y0: float
    pmos_y1: float
    edge_keepout: float
    bias_layer: str
    bias_w: float
    bias_y: float
    bias_pitch: float
    bias_nets: tuple[str, ...]
    tap_activ_h: float
    lu_margin: float
    source: str

    @property
    def height(self) -> float:
        return round(self.rows * self.row_h, 4)

    def rail_y(self, i: int) -> float:
        return round(i * self.row_h, 4)

    def bias_track_y(self, net: str) -> float:
        return round(self.bias_y + self.bias_nets.index(net) * self.bias_pitch, 4)

    @property
    def max_tapless_run(self) -> float:
        """Longest run of tapless slices between two tap slices that keeps LU.b clean.

        Every N+ Activ must lie within LU_b of a p-tie; with ties on both sides the middle of
        the run is the worst point, so the run is 2*(LU_b - margin), rounded down to sites."""
        run = 2 * (tech.rule("LU_b") - self.lu_margin)
        return round(math.floor(run / self.pitch + 1e-9) * self.pitch, 4)


def load(path: Path | None = None) -> Template:
    path = Path(path or paths.params_dir() / "template.yaml")
    d = load_yaml(path)
    src = str(path)
    site = get(d, "site", str, src=src)
    site_w, row_h = kit_site(site)
    height = get(d, "height", src=src, positive=True)
    if not on_grid(height, row_h):
        raise ParamError(f"{src}: 'height' {height} is not a multiple of the kit's {site} row height {row_h}")
    rows = round(height / row_h)
    pitch = get(d, "width_pitch", src=src, positive=True)
    if not on_grid(pitch, site_w):
        raise ParamError(f"{src}: 'width_pitch' {pitch} is not a multiple of the kit's {site} width {site_w}")
    rail_nets = get(d, "rails.nets", list, src=src)
    if len(rail_nets) != rows + 1 or any(n not in ("VDD", "VSS") for n in rail_nets):
        raise ParamError(f"{src}: 'rails.nets' needs {rows + 1} entries of VDD/VSS, got {rail_nets}")
    t = Template(
        site_w=site_w, row_h=row_h, rows=rows, pitch=round(pitch, 4),
        rail_layer=get(d, "rails.layer", str, src=src), rail_w=get(d, "rails.width", src=src, positive=True),
        rail_nets=tuple(rail_nets),
        nw_y0=get(d, "nwell.y_bottom", src=src, nonneg=True), nw_y1=get(d, "nwell.y_top", src=src, positive=True),
        nw_overhang=get(d, "nwell.overhang_x", src=src, nonneg=True),
        nmos_y0=get(d, "device_zones.nmos.y_bottom", src=src, positive=True),
        nmos_y1=get(d, "device_zones.nmos.y_top", src=src, positive=True),
        pmos_y0=get(d, "device_zones.pmos.y_bottom", src=src, positive=True),
        pmos_y1=get(d, "device_zones.pmos.y_top", src=src, positive=True),
        edge_keepout=get(d, "device_zones.edge_keepout", src=src, nonneg=True),
        bias_layer=get(d, "bias.layer", str, src=src), bias_w=get(d, "bias.width", src=src, positive=True),
        bias_y=get(d, "bias.y", src=src, positive=True), bias_pitch=get(d, "bias.pitch", src=src, positive=True),
        bias_nets=tuple(get(d, "bias.nets", list, src=src)),
        tap_activ_h=get(d, "taps.activ_height", src=src, positive=True),
        lu_margin=get(d, "taps.lu_margin", src=src, nonneg=True), source=src)
    get(d, "taps.policy", str, src=src, choices=("tap_slices",))
    _check(t, src)
    return t


def _check(t: Template, src: str) -> None:
    """Consistency with the kit's rules; each failure names the key."""
    for layer_key, name in ((t.rail_layer, "rails.layer"), (t.bias_layer, "bias.layer")):
        try:
            tech.layer(layer_key)
        except KeyError:
            raise ParamError(f"{src}: '{name}' = {layer_key!r} is not a kit layer") from None
    if t.bias_layer in ("Metal1", "Activ", "GatPoly"):
        raise ParamError(f"{src}: 'bias.layer' must be Metal2 or higher, got {t.bias_layer}")
    if not t.rail_w >= tech.rule("M1_a"):
        raise ParamError(f"{src}: 'rails.width' {t.rail_w} below M1.a")
    if not 0 < t.nw_y0 < t.row_h < t.nw_y1 < t.height:
        raise ParamError(f"{src}: 'nwell' band {t.nw_y0}..{t.nw_y1} must straddle the VDD rail at {t.row_h}")
    if t.nw_y1 - t.nw_y0 < tech.rule("NW_a"):
        raise ParamError(f"{src}: 'nwell' band narrower than NW.a")
    if t.nmos_y1 > t.nw_y0 - tech.rule("NW_d") + 1e-9:
        raise ParamError(f"{src}: 'device_zones.nmos.y_top' {t.nmos_y1} closer than NW.d to the NWell at {t.nw_y0}")
    tie_reach = t.tap_activ_h / 2 + tech.rule("pSD_c1")    # p-tie pSD around a VSS rail (ours or a kit cell's)
    if t.nmos_y0 < tie_reach + tech.rule("pSD_j") - 1e-9:
        raise ParamError(f"{src}: 'device_zones.nmos.y_bottom' {t.nmos_y0} closer than pSD.j to the p-tie pSD "
                         f"that reaches {tie_reach} from a VSS rail (a row flipped against this one has one)")
    if t.pmos_y0 < t.nw_y0 + tech.rule("NW_c") - 1e-9:
        raise ParamError(f"{src}: 'device_zones.pmos.y_bottom' closer than NW.c to the NWell edge")
    if not t.bias_y + t.bias_w / 2 < t.row_h - t.rail_w / 2:
        raise ParamError(f"{src}: 'bias.y' puts the track outside the lower row")
    if t.bias_pitch < t.bias_w + tech.rule("Mn_b"):
        raise ParamError(f"{src}: 'bias.pitch' {t.bias_pitch} below width + Mn.b")
    if t.max_tapless_run <= 0:
        raise ParamError(f"{src}: 'taps.lu_margin' leaves no tapless run under LU.b")


def check_width(t: Template, width: float, what: str) -> float:
    """A slice width must be a positive multiple of the template pitch."""
    if not isinstance(width, (int, float)) or isinstance(width, bool) or width <= 0:
        raise ParamError(f"{what}: width must be a positive number, got {width!r}")
    if not on_grid(width, t.pitch):
        raise ParamError(f"{what}: width {width} is not a multiple of the {t.pitch} µm site pitch")
    return round(width, 4)
