import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(
        description="Render a GDS cell to PNG with the kit's KLayout layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None, help="top cell (default: the file's top)")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(index).layout()
    if args.cell is not None:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"no cell {args.cell} in {args.gds}")
        view.cellview(index).cell = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.png, args.width, args.height, 1, 1, 0,
                                 db.DBox(), False)


if __name__ == "__main__":
    main()
