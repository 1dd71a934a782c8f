#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

MIM = (36, 0)  # MIM, the cap_cmim's dielectric layer of SG13G2


class AreaError(Exception):
    pass


def mim_area_um2(gds, cell=None):
    path = Path(gds)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path} cannot be read: {error}") from error
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise AreaError(f"{path} holds no cell {cell}")
    layer = layout.find_layer(*MIM)
    if layer is None:
        return 0.0
    region = db.Region(top.begin_shapes_rec(layer))
    region.merge()
    return region.area() * layout.dbu ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM area of a drawn cell, from its GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        area = mim_area_um2(args.gds, args.cell)
    except AreaError as error:
        print(f"mim_area.py: {error}", file=sys.stderr)
        return 1
    print(f"mim_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
