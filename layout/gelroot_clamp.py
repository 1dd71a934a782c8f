import klayout.db as db

import draw

PMOS_ROW = 3.7    # origin of the PMOS row, mirrored so that its sources face the VIN rail
VSS_RAIL = (-2.2, -1.6)
VIN_RAIL = (5.2, 5.8)
BOTTOM = -2.8


def tab(top, terminal, x):
    """Metal1 from a drain bus or gate pad across to a column at x."""
    draw.rect(top, "Metal1", min(terminal.left, x), terminal.bottom, max(terminal.right, x), terminal.top)


def drop_port(top, name, x, y):
    """Via1 at (x, y) and a Metal2 drop to the bottom edge, with the pin at its end."""
    draw.via_stack(top, "Metal1", "Metal2", x, y)
    wire = draw.wire(top, "Metal2", [(x, y), (x, BOTTOM + 0.2)], 0.4)[0]
    draw.edge_port(top, name, "Metal2", draw.box(wire.left, BOTTOM, wire.right, wire.top), "bottom")


def draw_gelroot_clamp(layout):
    """An NMOS row over the VSS rail and a mirrored PMOS row under the VIN rail. Each stage drives
    the gates of the stage on its right, so D, H and R are each one Metal1 column in the gap between
    two device columns, and the ports leave on Metal2 at the bottom edge, VIN at the top and VCB at
    the right.
    """
    top = layout.create_cell("gelroot_clamp")

    # DEVICES
    # MVD's ThickGateOx ends 2 um short of MD and 1 um above the ptaps, clear of the 0.27 um
    # that TGO.b asks of every thin-oxide Activ.
    mvd = draw.mos(top, "nmosHV", -6.2, 0.0, "1.2u", "1u")
    md = draw.mos(top, "nmos", -2.2, 0.0, "1u", "1u")
    ih1 = draw.mos(top, "nmos", 0.5, 0.0, "0.3u", "0.13u")
    ch = draw.mos(top, "nmos", 2.4, 0.0, "1u", "1u")
    ir1 = draw.mos(top, "nmos", 8.1, 0.0, "0.3u", "0.13u")
    mg = draw.mos(top, "nmos", 9.8, 0.0, "0.6u", "0.13u")
    mu = draw.mos(top, "pmos", -9.17, PMOS_ROW, "0.15u", "8u", mirror=True)
    ih2 = draw.mos(top, "pmos", 0.5, PMOS_ROW, "0.15u", "6u", mirror=True)
    ir2 = draw.mos(top, "pmos", 8.1, PMOS_ROW, "0.6u", "0.13u", mirror=True)
    mh = draw.mos(top, "pmos", 9.8, PMOS_ROW, "0.6u", "0.13u", mirror=True)
    pmos = (mu, ih2, ir2, mh)

    # D
    draw.wire(top, "Metal1", [(0.0, draw.centre(ih1["gate"])[1]), (0.0, draw.centre(ih2["gate"])[1])], 0.4)
    tab(top, md["drain"], 0.0)
    tab(top, mu["drain"], 0.0)

    # H
    # along the gap between the rows, where the delay device's drain rises to meet it
    h_level = 2.95
    draw.wire(top, "Metal1", [(1.6, draw.centre(ih1["drain"])[1]), (1.6, h_level), (7.6, h_level)], 0.3)
    tab(top, ih1["drain"], 1.6)
    gx, gy = draw.centre(ch["gate"])
    draw.via_stack(top, "Metal1", "Metal2", gx, gy)
    draw.wire(top, "Metal2", [(gx, gy), (gx, h_level)], 0.4)
    draw.via_stack(top, "Metal1", "Metal2", gx, h_level)
    draw.wire(top, "Metal1", [(7.6, draw.centre(ir1["gate"])[1]), (7.6, draw.centre(ir2["gate"])[1])], 0.4)
    tab(top, ih2["drain"], 7.6)

    # R
    draw.wire(top, "Metal1", [(9.3, draw.centre(mg["gate"])[1]), (9.3, draw.centre(mh["gate"])[1])], 0.4)
    tab(top, ir1["drain"], 9.3)
    tab(top, ir2["drain"], 9.3)

    # VSS RAIL
    rail = draw.rect(top, "Metal1", mu["gate"].left, VSS_RAIL[0], mg["outline"].right + 0.6, VSS_RAIL[1])
    for x in (-8.5, -3.8, 1.6, 6.5, 10.3):
        draw.tap(top, "ptap", x - 0.39, rail.center().y - 0.39, "0.78u", "0.78u")
    for device in (mvd, ih1, ch, ir1):
        source = device["source"]
        draw.rect(top, "Metal1", source.left, rail.top - 0.01, source.right, source.bottom)
    # the delay capacitor's drain joins its source at the rail, round its right side
    drain = ch["drain"]
    side = ch["outline"].right + 0.4
    draw.wire(top, "Metal1", [(drain.right - 0.2, drain.center().y), (side, drain.center().y), (side, rail.center().y)],
              0.3)
    gx, gy = draw.centre(mu["gate"])
    draw.wire(top, "Metal1", [(gx, rail.center().y), (gx, gy)], 0.4)
    vss = draw.rect(top, "Metal2", 3.0, BOTTOM, 5.0, rail.top)
    draw.via_row(top, "Via1", vss.left, vss.right, rail.center().y)
    draw.edge_port(top, "VSS", "Metal2", vss, "bottom")

    # VIN RAIL AND WELL
    vin = draw.rect(top, "Metal1", mu["active"].left, VIN_RAIL[0], mh["outline"].right, VIN_RAIL[1])
    taps = [draw.tap(top, "ntap", x - 0.5, vin.center().y - 0.5, "1u", "1u") for x in (-5.0, 4.0)]
    for device in pmos:
        source = device["source"]
        draw.rect(top, "Metal1", source.left, source.top, source.right, vin.bottom + 0.01)
    well = draw.rect(top, "NWell", mu["active"].left - 0.6, 2.6, mh["active"].right + 0.6, vin.top + 0.6)
    draw.via_stack(top, "Metal1", "Metal2", 0.0, vin.center().y)
    draw.edge_port(top, "VIN", "Metal2", draw.rect(top, "Metal2", -0.2, vin.center().y, 0.2, well.top), "top")

    # PORTS
    drop_port(top, "ENB", *draw.centre(mvd["gate"]))
    drop_port(top, "VSET", mvd["drain"].center().x, mvd["drain"].center().y)
    drop_port(top, "VBN", *draw.centre(md["gate"]))
    source = md["source"]
    draw.rect(top, "Metal1", source.left, source.bottom, source.left + 1.0, source.top)
    drop_port(top, "X", source.left + 0.8, source.center().y)
    source = mg["source"]
    draw.rect(top, "Metal1", source.left, source.bottom, source.left + 1.0, source.top)
    drop_port(top, "VCP", source.left + 0.8, source.center().y)

    # VCB to the right edge
    drain = mg["drain"]
    draw.rect(top, "Metal1", drain.left, drain.bottom, drain.right, mh["drain"].top)
    draw.rect(top, "Metal1", drain.center().x - 0.2, 1.7, drain.center().x + 0.2, 2.1)
    draw.via_stack(top, "Metal1", "Metal2", drain.center().x, 1.9)
    vcb = draw.rect(top, "Metal2", drain.center().x - 0.2, 1.7, well.right, 2.1)
    draw.edge_port(top, "VCB", "Metal2", vcb, "right")

    # ORIGIN AT THE LOWER LEFT CORNER
    outline = top.dbbox()
    top.transform(db.DTrans(-outline.left, -outline.bottom))
    return top
