import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from gelroot_dual import draw_gelroot_dual
from gelroot_ldo import BLOCKS, draw_gelroot_ldo, draw_gelroot_ldo_la

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

CELLS = dict(BLOCKS, gelroot_ldo=draw_gelroot_ldo, gelroot_ldo_la=draw_gelroot_ldo_la,
             gelroot_dual=draw_gelroot_dual)

if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    chosen = globals().get("cells")
    names = chosen.split(",") if chosen else list(CELLS)
    for name in names:
        layout = draw.new_layout()
        cell = CELLS[name](layout)
        draw.write(layout, cell, os.path.join(OUT, name + ".gds"))
        box = cell.dbbox()
        print("%s %.2f x %.2f um" % (name, box.width(), box.height()))
