# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (1, 0): ("#2a9d2a", "Activ"),
    (5, 0): ("#d03030", "GatPoly"),
    (8, 0): ("#3050d0", "Metal1"),
    (10, 0): ("#b0a030", "Metal2"),
    (30, 0): ("#30a0a0", "Metal3"),
    (50, 0): ("#a030a0", "Metal4"),
    (67, 0): ("#806040", "Metal5"),
    (126, 0): ("#e08020", "TopMetal1"),
    (36, 0): ("#f0c0c0", "MIM"),
}


def main(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    for (layer, datatype), (colour, name) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    top = layout.top_cell().bbox()
    height = round(width * top.height() / top.width())
    view.save_image(png, width, height)
    print(f"png: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: png.py FILE.gds FILE.png WIDTH")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
