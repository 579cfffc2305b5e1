"""Layout pictures (PNG) with the kit's layer colours, for datasheets and reviews."""
from __future__ import annotations

from pathlib import Path

import klayout.lay as lay

from .. import paths


def render(gds: Path, png: Path, topcell: str | None = None, width: int = 900, height: int = 700,
           texts: bool = True) -> Path:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if not texts:
        view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(paths.LYP))
    if topcell:
        cv = view.active_cellview()
        cv.cell_name = topcell
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
