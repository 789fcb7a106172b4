"""Draws a core cell's layout from build/layout/CELL.gds into doc/figures/CELL_layout.png with KLayout.

Run from the project root after 'make layout', as '$PYTHON_EXE doc/figures/plot_layout.py CELL'.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {  # layer/datatype: colour, kept to the layers that show the structure
    (1, 0): 0x40c040,    # Activ
    (5, 0): 0xd04040,    # GatPoly
    (8, 0): 0x4060ff,    # Metal1
    (10, 0): 0xc0a000,   # Metal2
    (30, 0): 0x30c0c0,   # Metal3
    (36, 0): 0xff60ff,   # MIM
    (67, 0): 0x8080ff,   # Metal5
    (126, 0): 0xa0a0a0,  # TopMetal1
}


def main(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(os.path.join("build", "layout", f"{cell}.gds"))
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join("doc", "figures", f"{cell}_layout.png"), 640, 520)


if __name__ == "__main__":
    main(sys.argv[1])
