# Layout plot
# Generates doc/int1_layout.png from build/layout/int1.gds (make layout-plot).

import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def render(gds, out, width):
    """Draw a GDS file's top cell into a PNG image and return its size in pixels."""

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Keep the image's aspect that of the drawing
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(out, width, height)
    return width, height


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS file to a PNG image")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    print(f"plot_layout: reading {args.gds}")
    width, height = render(args.gds, args.out, args.width)
    print(f"plot_layout: wrote {args.out}, {width} x {height} pixels, {os.path.getsize(args.out) // 1024} kB")


if __name__ == "__main__":
    main()
