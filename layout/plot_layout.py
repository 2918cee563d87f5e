"""doc/layout.png: a picture of the drawn oscillator core, rendered by KLayout's own layout view.

    $PYTHON_EXE layout/plot_layout.py build/gds/hc_osc_core.gds doc/layout.png

Metals from the tank's met5 down to met1, MIM top plates, poly, diffusion and wells, each in a colour of its own;
the picture is about 1100 pixels high, so it stays a few hundred kB.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype): (name, colour, dither pattern); drawn bottom first
STYLE = [((64, 20), "nwell", 0x9aa0a6, 5), ((65, 20), "diff", 0x2e7d32, 0), ((65, 44), "tap", 0x66bb6a, 0),
         ((66, 20), "poly", 0xc62828, 0), ((79, 20), "urpm", 0xf48fb1, 5), ((67, 20), "li", 0x8e24aa, 9),
         ((68, 20), "met1", 0x1e88e5, 9), ((69, 20), "met2", 0xfb8c00, 9), ((70, 20), "met3", 0x00897b, 9),
         ((89, 44), "capm", 0x6d4c41, 0), ((71, 20), "met4", 0xfdd835, 9), ((72, 20), "met5", 0x5e35b1, 5)]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(gds, True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():  # hide what the style does not name (implants, markers, cuts)
        props = it.current()
        props.visible = False
        view.set_layer_properties(it, props)
        it.next()
    index = view.active_cellview().layout()
    for (layer, datatype), name, colour, dither in STYLE:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for text in ((68, 5), (69, 5), (71, 5), (72, 5)):  # the port labels
        props = lay.LayerProperties()
        props.source = f"{text[0]}/{text[1]}@1"
        props.frame_color = props.text_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = index.top_cell().dbbox()
    height = 1100
    view.save_image(png, int(height * box.width() / box.height()), height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: $PYTHON_EXE layout/plot_layout.py GDS PNG")
    main(*sys.argv[1:])
