import math

import draw
from gelroot_pass import PASS_PITCH, STRAP_DRAIN, STRAP_SOURCE, strap_pass_unit
from tracks import Row, riser, row_origin


def via_grid(top, via, area, pitch, x0, y0):
    """Vias at x0 + i * pitch, y0 + j * pitch wherever they fit in the area with 0.1 um to spare."""
    size = draw.VIA_SIZE[via]
    margin = 0.1 + size / 2
    columns = range(math.ceil((area.left + margin - x0) / pitch - 1e-6),
                    math.floor((area.right - margin - x0) / pitch + 1e-6) + 1)
    rows = range(math.ceil((area.bottom + margin - y0) / pitch - 1e-6),
                 math.floor((area.top - margin - y0) / pitch + 1e-6) + 1)
    for column in columns:
        for row in rows:
            cx = x0 + column * pitch
            cy = y0 + row * pitch
            draw.rect(top, via, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def draw_gelroot_buffer(layout):
    """d1 sits at the left edge, drawn and strapped as a unit of gelroot_pass. With the buffer's
    origin at (62.4, 0) in gelroot_pass, d1 fills the free slot at the end of that array.

    The NMOS mirrors are two rows of single fingers over the PMOS row, joined by Metal3 risers,
    and the floor resistor is five straight rhigh segments in series at the right edge.
    """
    top = layout.create_cell("gelroot_buffer")

    # PMOS ROW
    d1 = draw.mos(top, "pmos", 0.0, 0.0, "208u", "0.13u", 26)
    b1s = draw.mos(top, "pmos", PASS_PITCH, 0.0, "1.8u", "0.13u", 1)
    b1 = draw.mos(top, "pmos", 20.2, 0.0, "32u", "0.13u", 4)

    # d1 straps as in the pass array
    gate_y = draw.centre(d1["gate"])[1]
    source_y2 = STRAP_SOURCE[1]
    drain_y1, drain_y2 = STRAP_DRAIN
    source, drain = d1["source"], d1["drain"]
    tap_d1 = strap_pass_unit(top, d1, ("Via1",))

    # VIN well, shared by d1 and b1s
    vin_well = (d1["outline"] + b1s["outline"] + tap_d1).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", vin_well)

    # VG line and diode
    gx, gy = draw.centre(d1["gate"])
    draw.via_stack(top, "Metal1", "Metal2", gx, gy)
    vg = draw.rect(top, "Metal2", vin_well.left, gate_y - 0.15, d1["active"].right, gate_y + 0.15)
    draw.rect(top, "Metal2", gx - 0.2, gate_y - 0.15, gx + 0.2, drain_y2)
    draw.rect(top, "Metal2", gx - 0.2, drain_y1, drain.left, drain_y2)
    draw.edge_port(top, "VG", "Metal2", vg, "left")

    # VIN rail
    vin = draw.box(source.left, source_y2, b1s["outline"].right + 0.2, source_y2 - 4.0)
    for metal in ("Metal3", "Metal4"):
        draw.rect_box(top, metal, vin)
    # Via3 sits on the grid of the pass array's VIN rail, so that both fields coincide
    # where d1 fills the slot at the end of that array.
    via_grid(top, "Via3", vin, 0.6, 0.515, -4.65)
    draw.edge_port(top, "VIN", "Metal4", vin, "bottom")
    bottom = vin.bottom

    # START SWITCH
    # XMSW lies on its side under d1's source strap, its drain bus right under b1s's source,
    # which keeps SW to one short Metal1 link. Its gate pad faces the bottom edge.
    sx, sy = draw.centre(b1s["source"])
    switch = draw.mos(top, "pmos", sx - 3.45, STRAP_SOURCE[0] - 2.5, "12u", "0.13u", 4, rotation=90, mirror=True)
    draw.rect(top, "Metal1", sx - 0.08, switch["drain"].center().y, sx + 0.08, sy)
    feed = switch["source"]
    draw.rect(top, "Metal1", feed.left, feed.top - 0.05, feed.right, STRAP_SOURCE[0] + 0.05)
    enb_x, enb_y = draw.centre(switch["gate"])
    draw.via_stack(top, "Metal1", "Metal2", enb_x, enb_y)
    enb = draw.rect(top, "Metal2", enb_x - 0.15, bottom, enb_x + 0.15, enb_y)
    draw.edge_port(top, "ENB", "Metal2", enb, "bottom")

    # VG pull-up, under the left end of d1 and on its gate pad
    pull_up = draw.mos(top, "pmos", 2.8, STRAP_SOURCE[0] - 1.0, "2u", "0.13u", 1, rotation=90)
    pad, drain_end, feed = d1["gate"], pull_up["drain"], pull_up["source"]
    draw.rect(top, "Metal1", pad.left, drain_end.bottom, drain_end.right, drain_end.top)
    draw.rect(top, "Metal1", pad.left, drain_end.bottom, pad.right, pad.bottom)
    draw.rect(top, "Metal1", feed.left, feed.bottom, feed.right, STRAP_SOURCE[0] + 0.05)
    en_x, en_y = draw.centre(pull_up["gate"])
    draw.via_stack(top, "Metal1", "Metal2", en_x, en_y)
    en = draw.rect(top, "Metal2", en_x - 0.15, bottom, en_x + 0.15, en_y)
    draw.edge_port(top, "EN", "Metal2", en, "bottom")

    # X to both gates
    xs, ys = draw.centre(b1s["gate"])
    xb, yb = draw.centre(b1["gate"])
    draw.via_stack(top, "Metal1", "Metal2", xs, ys)
    draw.via_stack(top, "Metal1", "Metal2", xb, yb)
    draw.rect(top, "Metal2", xs - 0.2, ys - 0.2, xb + 0.2, ys + 0.2)
    x_port = (vin_well.right + b1["outline"].left - 0.6) / 2
    x_wire = draw.rect(top, "Metal2", x_port - 0.2, bottom, x_port + 0.2, ys)
    draw.edge_port(top, "X", "Metal2", x_wire, "bottom")

    # VOUT well under b1
    tap_b1 = draw.well_tap(top, b1, b1["source"].center().x - 0.5, -3.0)
    vout_well = (b1["outline"] + tap_b1).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", vout_well)

    # NMOS ROWS
    left, right = -1.0, 31.6
    mirror_y = 13.0
    # Nine output fingers cannot straddle the one diode finger evenly, so it sits half a
    # pitch off the centre of the row.
    mirror = Row(top, mirror_y, ["N1", "VSS"], ["VG"], left, right)
    for index, name in enumerate("BBBBABBBBB"):
        mirror.place(1.0 + 1.9 * index, "6u", "0.2u", "N1", "VSS", "VG", diode=(name == "A"))
    mirror.finish()
    start_y = row_origin(mirror, 3)
    start = Row(top, start_y, ["S", "VOUT", "VSS"], ["VG", "S"], left, right)
    for index, name in enumerate("BBBBBBBABBBBBBB"):
        start.place(1.0 + 1.9 * index, "4u", "0.13u", "S", "VSS", "VG", diode=(name == "A"))
    start.place(1.0 + 1.9 * 15, "0.65u", "0.13u", "VOUT", "VSS", "S")
    start.finish()
    draw.ptap_on(top, left + 0.7, mirror.track("VSS"))
    draw.ptap_on(top, mirror.devices[-1]["active"].right + 1.0, mirror.track("VSS"))
    draw.ptap_on(top, left + 0.7, start.track("VSS"))
    draw.ptap_on(top, right - 0.7, start.track("VSS"))

    # RISERS
    vg_x = draw.centre(drain)[0]
    riser(top, vg_x, [drain_y1 + 0.25, mirror.track("VG"), start.track("VG")])

    s_x = draw.centre(b1s["drain"])[0]
    draw.rect(top, "Metal1", b1s["drain"].left, b1s["drain"].bottom, b1s["drain"].right, 2.6)
    draw.via_stack(top, "Metal1", "Metal3", s_x, 2.4)
    riser(top, s_x, start.tracks["S"], 2.4)

    n1_x, n1_y = draw.centre(b1["drain"])
    draw.via_stack(top, "Metal1", "Metal3", n1_x, n1_y)
    riser(top, n1_x, [mirror.track("N1")], n1_y)

    vout_x = vout_well.right + 0.5
    tx, ty = draw.centre(tap_b1)
    draw.via_stack(top, "Metal1", "Metal3", tx, ty)
    draw.wire(top, "Metal3", [(tx, ty), (vout_x, ty)], 0.4)
    vout = riser(top, vout_x, [start.track("VOUT")], bottom + 0.2)
    draw.edge_port(top, "VOUT", "Metal3", vout, "bottom")

    vss_x = vout_x + 1.4
    vss = riser(top, vss_x, [mirror.track("VSS"), start.track("VSS")], bottom + 0.2)
    draw.edge_port(top, "VSS", "Metal3", vss, "bottom")

    # OFF-STATE PULL-DOWNS
    # In the free end of the mirror row, each drain on the riser or track of its own node.
    # XMOD's drain lands on the VOUT riser.
    mnd = draw.mos(top, "nmos", n1_x - 0.66, mirror_y, "0.3u", "0.13u", 1)
    mod = draw.mos(top, "nmos", vout_x - 1.03, mirror_y, "8u", "0.5u", 2)
    msd = draw.mos(top, "nmos", 25.64, mirror_y, "0.3u", "0.13u", 1)
    for device in (mnd, mod, msd):
        mirror.stub(device["source"], "VSS", False)
        draw.via_stack(top, "Metal1", "Metal2", *draw.centre(device["gate"]))
    dx, dy = draw.centre(mnd["drain"])
    draw.via_stack(top, "Metal1", "Metal3", dx, dy)
    draw.rect(top, "Metal3", dx - 0.2, mirror.track("N1"), dx + 0.2, dy)
    draw.via_stack(top, "Metal1", "Metal3", *draw.centre(mod["drain"]))
    dx, dy = draw.centre(msd["drain"])
    draw.via_stack(top, "Metal1", "Metal3", dx, dy)
    riser(top, dx, [start.track("S")], dy)

    # ENB from the switch to the pull-downs
    # The Metal3 jog over the X pin stays well above the bottom edge, clear of the Metal3 riser
    # that the level above lands on that pin.
    pull_down_y = draw.centre(mnd["gate"])[1]
    jog_x, climb_x = 17.2, 19.0
    draw.wire(top, "Metal2", [(enb_x, enb_y), (jog_x, enb_y), (jog_x, -3.0)])
    draw.via_stack(top, "Metal2", "Metal3", jog_x, -3.0)
    draw.wire(top, "Metal3", [(jog_x, -3.0), (climb_x, -3.0), (climb_x, pull_down_y)], 0.4)
    draw.via_stack(top, "Metal2", "Metal3", climb_x, pull_down_y)
    draw.wire(top, "Metal2", [(climb_x, pull_down_y), (draw.centre(msd["gate"])[0], pull_down_y)])

    # FLOOR RESISTOR
    # Five segments of 11 um in series, which LVS merges into the one 55 um device. They run
    # under the mirror row, to the right of the PMOS row.
    segments = [draw.poly_resistor(top, "rhigh", vss_x + 1.0 + 1.5 * index, -3.4, "0.5u", "11u") for index in range(5)]
    for index in range(4):
        end = "minus" if index % 2 == 0 else "plus"
        a, b = segments[index][end], segments[index + 1][end]
        draw.rect(top, "Metal1", a.left, a.bottom, b.right, a.top)
    # The N1 track lies over the VSS track, so the head climbs to it on Metal3.
    hx, hy = draw.centre(segments[0]["plus"])
    draw.via_stack(top, "Metal1", "Metal3", hx, hy)
    draw.rect(top, "Metal3", hx - 0.2, hy - 0.2, hx + 0.2, mirror.track("N1") + 0.2)
    draw.via_stack(top, "Metal2", "Metal3", hx, mirror.track("N1"))
    ex, ey = draw.centre(segments[-1]["minus"])
    draw.via_stack(top, "Metal1", "Metal2", ex, ey)
    draw.rect(top, "Metal2", vss_x, ey - 0.2, ex + 0.2, ey + 0.2)
    draw.via_stack(top, "Metal2", "Metal3", vss_x, ey)
    draw.ptap_on(top, vss_x, ey)
    return top
