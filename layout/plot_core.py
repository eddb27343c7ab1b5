# ------------------------------------------------------------------------------
# layout/plot_core.py
# Layout plots of the drawn core for the datasheet
# ------------------------------------------------------------------------------

import sys

import klayout.lay as lay

# Layer colours
COLOURS = {
    (1, 0):  "#2e8b57",   # Activ
    (5, 0):  "#d62728",   # GatPoly
    (31, 0): "#bbbbff",   # NWell
    (8, 0):  "#1f77b4",   # Metal1
    (10, 0): "#ff7f0e",   # Metal2
    (30, 0): "#9467bd",   # Metal3
    (19, 0): "#000000",   # Via1
    (29, 0): "#000000",   # Via2
    (6, 0):  "#000000",   # Cont
    (36, 0): "#8c564b",   # MIM
    (7, 0):  "#e0c000",   # pSD
}
OPEN = {(31, 0), (36, 0), (7, 0)}


def plot(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            colour = int(COLOURS[key][1:], 16)
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 5 if key in OPEN else 2
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(png, width, height)


# Arguments: GDS, PNG, width and height in pixels
if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
