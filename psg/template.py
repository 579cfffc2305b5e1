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
    nw_y0: float | None          # None: no NWell (the CML template: no PMOS)
    nw_y1: float | None
    nw_overhang: float
    nmos_y0: float
    nmos_y1: float
    pmos_y0: float | None        # None: no PMOS zone
    pmos_y1: float | None
    edge_keepout: float
    bias_layer: str
    bias_w: float
    bias_y: float
    bias_pitch: float
    bias_nets: tuple[str, ...]   # empty: no bias track
    tap_activ_h: float
    lu_margin: float
    source: str
    res_y0: float | None = None  # resistor zone (None: resistors sit in the PMOS zone, horizontal)
    res_y1: float | None = None
    res_vertical: bool = False   # resistor body along y in its own x slot
    res_bulk: str = "VDD"        # the net under a resistor body: the NWell band (VDD) or the substrate (VSS)
    track_choice: str = "lowest"  # a net's Metal3 track in its row: the lowest free one, or the 'nearest'
                                  # (least riser, bridge and side-by-side length, psg/slicegen.py)

    @property
    def has_nwell(self) -> bool:
        return self.nw_y0 is not None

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
    return _load(path)


def load_cml(path: Path | None = None) -> Template:
    """The CML template (params/template_cml.yaml, docs/template.md "The CML template")."""
    return _load(Path(path or paths.params_dir() / "template_cml.yaml"))


def _load(path: Path) -> Template:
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
    if d.get("nwell", {}) is None:     # the CML template: no NWell, no PMOS, no bias track, resistors
        return _load_cml(d, src, site_w, row_h, rows, pitch, rail_nets)     # over the substrate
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


def _load_cml(d: dict, src: str, site_w: float, row_h: float, rows: int, pitch: float,
              rail_nets: list) -> Template:
    """A template without NWell (params/template_cml.yaml): NMOS and poly resistors only."""
    zones = get(d, "device_zones", dict, src=src)
    for key, value in (("device_zones.pmos", zones.get("pmos", "missing")), ("bias", d.get("bias", "missing"))):
        if value is not None:
            raise ParamError(f"{src}: a template without NWell has no '{key}': set it to null")
    get(d, "taps.policy", str, src=src, choices=("tied_slices",))
    orient = get(d, "resistors.orientation", str, src=src, choices=("vertical",))
    bulk = get(d, "resistors.bulk", str, src=src, choices=("VSS",))
    t = Template(
        site_w=site_w, row_h=row_h, rows=rows, pitch=round(pitch, 4),
        rail_layer=get(d, "rails.layer", str, src=src), rail_w=get(d, "rails.width", src=src, positive=True),
        rail_nets=tuple(rail_nets), nw_y0=None, nw_y1=None,
        nw_overhang=get(d, "neighbours.nwell_overhang_x", src=src, nonneg=True),
        nmos_y0=get(d, "device_zones.nmos.y_bottom", src=src, positive=True),
        nmos_y1=get(d, "device_zones.nmos.y_top", src=src, positive=True),
        pmos_y0=None, pmos_y1=None,
        edge_keepout=get(d, "device_zones.edge_keepout", src=src, nonneg=True),
        bias_layer=get(d, "rails.layer", str, src=src), bias_w=0.0, bias_y=0.0, bias_pitch=0.0, bias_nets=(),
        tap_activ_h=get(d, "taps.activ_height", src=src, positive=True),
        lu_margin=get(d, "taps.lu_margin", src=src, nonneg=True), source=src,
        res_y0=get(d, "resistors.zone.y_bottom", src=src, positive=True),
        res_y1=get(d, "resistors.zone.y_top", src=src, positive=True),
        res_vertical=orient == "vertical", res_bulk=bulk,
        track_choice=get(d, "routing.track_choice", str, src=src, choices=("lowest", "nearest")))
    _check_cml(t, src)
    return t


def gate_bar_top(nmos_y1: float) -> float:
    """Top of an NMOS device's Metal1 gate bar (psg.draw.mos: a contact row Cnt.e above the Activ)."""
    return nmos_y1 + tech.rule("Cnt_e") + tech.rule("Cnt_a")


def _check_cml(t: Template, src: str) -> None:
    """The CML template against the kit's rules; each failure names the key."""
    try:
        tech.layer(t.rail_layer)
    except KeyError:
        raise ParamError(f"{src}: 'rails.layer' = {t.rail_layer!r} is not a kit layer") from None
    if not t.rail_w >= tech.rule("M1_a"):
        raise ParamError(f"{src}: 'rails.width' {t.rail_w} below M1.a")
    tie_reach = t.tap_activ_h / 2 + tech.rule("pSD_c1")
    if t.nmos_y0 < tie_reach + tech.rule("pSD_j") - 1e-9:
        raise ParamError(f"{src}: 'device_zones.nmos.y_bottom' {t.nmos_y0} closer than pSD.j to the p-tie pSD "
                         f"that reaches {tie_reach} from a VSS rail")
    rail_bottom = t.row_h - t.rail_w / 2
    if gate_bar_top(t.nmos_y1) > rail_bottom - tech.rule("M1_b") + 1e-9:
        raise ParamError(f"{src}: 'device_zones.nmos.y_top' {t.nmos_y1}: the gate bar's Metal1 (to "
                         f"{gate_bar_top(t.nmos_y1):g}) comes closer than M1.b to the VDD rail at {rail_bottom:g}")
    if t.edge_keepout < t.nw_overhang + tech.rule("NW_d") - 1e-9:
        raise ParamError(f"{src}: 'device_zones.edge_keepout' {t.edge_keepout} below NW.d from a neighbour's "
                         f"NWell, which reaches {t.nw_overhang} µm past the shared edge")
    implant_gap = max(tech.rule("pSD_b"), tech.rule("EXTB_c"))
    if t.res_y0 < tie_reach + implant_gap - 1e-9:
        raise ParamError(f"{src}: 'resistors.zone.y_bottom' {t.res_y0} closer than pSD.b/EXTB.c to the p-tie pSD "
                         f"that reaches {tie_reach} from a VSS rail")
    if not t.res_y0 < t.res_y1 < t.row_h:
        raise ParamError(f"{src}: 'resistors.zone' {t.res_y0}..{t.res_y1} must lie inside the lower row")
    if t.row_h - t.res_y1 < implant_gap / 2 - 1e-9:
        raise ParamError(f"{src}: 'resistors.zone.y_top' {t.res_y1}: the upper row's mirrored resistors come "
                         f"closer than pSD.b/EXTB.b")
    if t.max_tapless_run <= 0:
        raise ParamError(f"{src}: 'taps.lu_margin' leaves no tapless run under LU.b")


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
