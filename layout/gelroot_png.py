# Generates doc/CELL.png from build/gds/CELL.gds for each regulator and the dual IP.
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("gelroot_ldo", "gelroot_ldo_la", "gelroot_dual")
WIDTH = 800

LAYERS = [  # name, layer, datatype, colour, stipple
    ("NWell", 31, 0, 0x268c6c, 1),
    ("Activ", 1, 0, 0x00cc00, 0),
    ("GatPoly", 5, 0, 0xff0000, 0),
    ("Metal1", 8, 0, 0x39bfff, 2),
    ("Metal2", 10, 0, 0x8080a0, 2),
    ("Metal3", 30, 0, 0xd80000, 2),
    ("Metal4", 50, 0, 0x60b020, 2),
    ("Metal5", 67, 0, 0xc8b400, 3),
    ("MIM", 36, 0, 0x8000ff, 1),
    ("TopMetal1", 126, 0, 0xe08000, 3),
]


def picture(name):
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")
    png = os.path.join(ROOT, "doc", name + ".png")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, number, datatype, colour, stipple in LAYERS:
        props = pya.LayerPropertiesNode()
        props.name = layer
        props.source = "%d/%d@1" % (number, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print("%s %d x %d px" % (png, WIDTH, height))


for cell in CELLS:
    picture(cell)
