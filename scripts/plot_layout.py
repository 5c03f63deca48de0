"""Plot of a drawn or routed block from its GDS."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Draw these GDS layers, bottom to top
LAYERS = [
    ((64, 20), 0x9ec5e8, "nwell"),
    ((65, 20), 0x3cb043, "diff"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0x8a6fd1, "li1"),
    ((68, 20), 0x2060d0, "met1"),
    ((69, 20), 0xd040c0, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
    ((71, 20), 0xe0a020, "met4"),
    ((72, 20), 0x909090, "met5"),
    ((89, 44), 0x606060, "capm"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/pfd_cp.gds")
    parser.add_argument("--top", default="pfd_cp", help="top cell that the GDS must hold")
    parser.add_argument("--out", default="doc/plots/pfd_cp_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--metals", action="store_true", help="draw met1 to met5 alone")
    args = parser.parse_args()

    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None or top.name != args.top:
        sys.exit(f"plot_layout: top cell is not {args.top} in {args.gds}")
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        if args.metals and not name.startswith("met"):
            continue
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um, wrote {args.out}")


if __name__ == "__main__":
    main()
