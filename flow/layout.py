import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = os.path.join("flow", "results", "asap7", "lq_ctrl", "base", "6_final.gds")
PIXELS = 560
OPAQUE = 0xff000000
HOLLOW = 1
HATCHED = 5

# LAYERS SHOWN
# The kit's layer table fills every layer in near-white, so the picture uses its own colours.
# M1 is left out: inside the cells it hides the routing above.
LAYERS = [
    ((235, 0), "die", 0x000000, HOLLOW),
    ((100, 0), "cell boundary", 0xd8d8d8, HOLLOW),
    ((20, 0), "M2", 0xd04040, HATCHED),
    ((30, 0), "M3", 0x30a050, HATCHED),
    ((40, 0), "M4", 0xe09020, HATCHED),
    ((50, 0), "M5", 0x8040c0, HATCHED),
    ((60, 0), "M6", 0x705030, HATCHED),
    ((70, 0), "M7", 0x20a0c0, HATCHED),
]


def newest_layout():
    """6_final.gds of the newest flow run, from signoff or from a run outside it."""
    candidates = glob.glob(os.path.join("build", "signoff", "*", "spec", "flow", "*", GDS))
    candidates += glob.glob(os.path.join("build", GDS))
    if not candidates:
        raise FileNotFoundError("no routed layout of the flow under build/")
    return max(candidates, key=os.path.getmtime)


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.frame_color = OPAQUE | colour
        node.fill_color = OPAQUE | colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)


def main():
    png = sys.argv[1] if len(sys.argv) > 1 else os.path.join("doc", "plots", "logic_layout.png")
    gds = newest_layout()
    render(gds, png)
    print(f"{png} from {gds}")


if __name__ == "__main__":
    main()
