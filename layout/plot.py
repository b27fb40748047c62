import os
import sys

import klayout.lay as lay

GDS = "build/layout/int1.gds"
PNG = "doc/int1_layout.png"

# LAYERS SHOWN
# Only the layers that carry the floorplan are drawn, so the picture stays small.
SHOWN = {"64/20", "65/20", "66/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"}
SOLID = {"64/20", "71/20", "72/20", "89/44"}  # wells, upper metals and MIM plates


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, True)
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(kit)
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
        if source in SOLID:
            layer.dither_pattern = 0
    view.zoom_fit()
    view.save_image(sys.argv[2] if len(sys.argv) > 2 else PNG, 900, 1000)


if __name__ == "__main__":
    main()
