# ----------------------------------------------------------------------------
# flowimage.py  Small picture of a routed die from its GDS
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

LAYERS = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    for path in (args.gds, LAYERS):
        if not path.is_file():
            sys.exit(f"flowimage: no file {path}")

    # ---- view of the whole top cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYERS))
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
