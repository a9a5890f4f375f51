# ==============================================================================
# layout_png.py   Pictures of the drawn blocks for the datasheet
# ==============================================================================
# Generates doc/plots/CELL_layout.png from build/gds/CELL.gds for each drawn
# block (make gds first) with the kit's layer colours.

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["core", "bias_tree", "mode_ctrl", "pad_network", "scopebuffer"]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")

# layers shown, so that the picture is not a solid block of met4 and capm
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def picture(cell):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    out = os.path.join(ROOT, "doc", "plots", f"{cell}_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"layout_png: {gds} is missing; run make gds")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, 900, 1100)
    print(f"wrote {out}")


def main():
    for cell in sys.argv[1:] or CELLS:
        picture(cell)


if __name__ == "__main__":
    main()
