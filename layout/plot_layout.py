# Layout plot of a drawn block
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 layer, datatype: colour, stipple (0 solid, 1 hollow, 5 hatched)
LAYERS = {
    (65, 20): (0x3cb371, 0),   # diffusion
    (65, 44): (0x9acd32, 0),   # tap
    (66, 20): (0xd23c3c, 0),   # poly
    (67, 20): (0x9370db, 1),   # local interconnect
    (68, 20): (0x1e50dc, 0),   # metal 1
    (69, 20): (0xc040c0, 1),   # metal 2
    (70, 20): (0x008b8b, 5),   # metal 3
    (71, 20): (0xb8860b, 5),   # metal 4
    (89, 44): (0x505050, 1),   # MIM top plate
}


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png [width_px]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    if box.empty():
        sys.exit(f"plot_layout.py: {gds} holds no shapes")
    height = int(width * box.height() / box.width())
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in LAYERS
        if props.visible:
            colour, stipple = LAYERS[key]
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = stipple
            shown += 1
        view.set_layer_properties(layer, props)
        layer.next()
    if shown == 0:
        sys.exit(f"plot_layout.py: {gds} has none of the plotted layers")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
