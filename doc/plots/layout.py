import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="draws a layout as a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        sys.exit(f"layout.py: no layout at {gds}")
    layers = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"layout.py: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
