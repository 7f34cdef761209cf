# ----------------------------------------------------------------------------
# flowimage.py  Small picture of a routed die from its GDS
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.lay as lay

# ---- routing layers of the asap7 GDS, lowest first
METALS = [
    ("M2", 20, "#1f77b4"),
    ("M3", 30, "#2ca02c"),
    ("M4", 40, "#ff7f0e"),
    ("M5", 50, "#d62728"),
    ("M6", 60, "#9467bd"),
    ("M7", 70, "#8c564b"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=500)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"flowimage: no file {args.gds}")

    # ---- view of the whole top cell, metal only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), False)
    view.clear_layers()
    for name, number, colour in METALS:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/0@1"
        layer.name = name
        layer.fill_color = int(colour[1:], 16)
        layer.frame_color = int(colour[1:], 16)
        layer.dither_pattern = 0
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()

    # ---- picture, square dies drawn square
    box = view.box()
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        sys.exit(f"flowimage: no picture written to {args.png}")


if __name__ == "__main__":
    main()
