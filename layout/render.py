"""Renders the built column, build/layout/column.gds, to doc/column.png with the kit's layer colours.

Run from the project root with the Python that carries the klayout module (make doc/column.png).
"""

import os
import pathlib
import sys

import klayout.lay as lay

GDS = pathlib.Path("build/layout/column.gds")
PNG = pathlib.Path("doc/column.png")
COLOURS = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.is_file():
        sys.exit(f"no {GDS}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(PNG), 300, 1100)


if __name__ == "__main__":
    main()
