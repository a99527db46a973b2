"""Picture of the drawn unit array, rendered by KLayout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_array.py IN.gds OUT.png")
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds)
    properties = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()

    # devices and routing only, so that the picture stays legible and small
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source in SHOWN
        layer.dither_pattern = 5 if source in {(1, 0), (5, 0)} else 1
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 740)


if __name__ == "__main__":
    main()
