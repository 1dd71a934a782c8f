#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

MIM = (36, 0)  # MIM, the cap_cmim's dielectric layer of SG13G2
AGREEMENT = 0.01  # the GDS against the netlist's cap_cmim devices, relative
SUBCKT = re.compile(r"(?ims)^\s*\.subckt\s+(\S+).*?^\s*\.ends\b")
CMIM = re.compile(r"(?im)^\s*x\S*\s+(?:\S+\s+){2}cap_cmim\b(.*)$")
SIZE = re.compile(r"(?i)\b([wl])\s*=\s*([\d.]+(?:e[-+]?\d+)?)(u?)")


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


def netlist_mim_um2(netlist, cell):
    """Sum of w * l of the cap_cmim devices in one subcircuit of a netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    bodies = {match[1].lower(): match[0] for match in SUBCKT.finditer(path.read_text(errors="replace"))}
    if cell.lower() not in bodies:
        raise AreaError(f"{path} holds no subcircuit {cell}")
    area = 0.0
    for parameters in CMIM.findall(bodies[cell.lower()]):
        sizes = {}
        for name, value, micro in SIZE.findall(parameters):
            sizes[name.lower()] = float(value) * (1.0 if micro else 1e6)
        if set(sizes) != {"w", "l"}:
            raise AreaError(f"a cap_cmim of {cell} has no w and l: {parameters.strip()[:60]}")
        area += sizes["w"] * sizes["l"]
    return area


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM area of a drawn cell, from its GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose cap_cmim devices the GDS must agree with (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        area = mim_area_um2(args.gds, args.cell)
        if args.netlist:
            devices = netlist_mim_um2(args.netlist, args.cell or Path(args.gds).stem)
            if abs(area - devices) > AGREEMENT * max(area, devices):
                raise AreaError(f"the GDS holds {area:.1f} um^2 of MIM and the netlist's cap_cmim devices "
                                f"{devices:.1f} um^2")
    except AreaError as error:
        print(f"mim_area.py: {error}", file=sys.stderr)
        return 1
    print(f"mim_area_um2 = {area:.1f}")
    if args.netlist:
        print(f"netlist_mim_um2 = {devices:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
