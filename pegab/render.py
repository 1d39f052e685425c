"""Render a layout to PNG."""

# Runs inside 'klayout -zz -r' with -rd gds=FILE -rd png=FILE.
import os
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"


def render(gds, png, width=1200, height=500):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


render(gds, png)  # noqa: F821
print(f"picture {png}")  # noqa: F821
