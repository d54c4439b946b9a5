# ============================================================================
# layout_png.py  --  renders a GDS top cell to a PNG
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# sky130 GDS layer, fill colour, frame colour
LAYERS = [
    ((64, 20), 0xd0e8d0, 0x80a080),   # nwell
    ((64, 18), 0xe8e0f0, 0xa090c0),   # deep N-well
    ((65, 20), 0x40a040, 0x208020),   # diffusion and taps
    ((66, 20), 0xd04040, 0xa02020),   # poly
    ((67, 20), 0x9070c0, 0x604090),   # local interconnect
    ((68, 20), 0x4080e0, 0x2060b0),   # metal1
    ((69, 20), 0xe0a030, 0xb07010),   # metal2
    ((70, 20), 0x30c0c0, 0x109090),   # metal3
    ((71, 20), 0xc060c0, 0x903090),   # metal4
    ((89, 44), 0x606060, 0x303030),   # MIM top plate
]


def render(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds_path, True)
    layout = view.cellview(index).layout()
    view.clear_layers()

    for (layer, datatype), fill, frame in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = "%d/%d@%d" % (layer, datatype, index + 1)
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = 0 if layer in (64,) else 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(1, int(round(WIDTH * box.height() / box.width())))
    view.save_image(png_path, WIDTH, height)
    print("%s: %.1f x %.1f um" % (png_path, box.width(), box.height()))
    del layout


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
