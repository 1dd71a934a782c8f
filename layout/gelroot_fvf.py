import draw

SHELF_SIDE = 56.6
SHELF_GAP = 3.0  # wide enough for a TopMetal1 strap between plates to keep MIM.e and TM1.b


def draw_gelroot_fvf(layout):
    """M8 sits at the right edge at rotation 0, so that the replica's M7 can sit on its right.

    X and VSET leave on Metal2 at that edge. The shelf capacitors lie above the device strip,
    and the shelf resistor runs along the strip with its X head over the gap between M9C and M8.
    """
    top = layout.create_cell("gelroot_fvf")
    cap_y = 6.0
    pitch = SHELF_SIDE + SHELF_GAP
    for row in range(2):
        for column in range(2):
            draw.cmim(top, column * pitch, cap_y + row * pitch, "56.6u", "56.6u")
    width = 2 * SHELF_SIDE + SHELF_GAP
    plate = draw.rect(top, "Metal5", -0.6, cap_y - 0.6, width + 0.6, cap_y + width + 0.6)
    for row in range(2):
        middle = cap_y + row * pitch + SHELF_SIDE / 2
        draw.rect(top, "TopMetal1", SHELF_SIDE - 1.0, middle - 2.0, pitch + 1.0, middle + 2.0)
    for column in range(2):
        middle = column * pitch + SHELF_SIDE / 2
        draw.rect(top, "TopMetal1", middle - 2.0, cap_y + SHELF_SIDE - 1.0, middle + 2.0, cap_y + pitch + 1.0)
    edge = plate.right

    # DEVICES
    # The cascode sits 0.6 um under M8 so that its drain bus clears the shelf resistor's far head.
    # M9 is turned through 180 degrees, which puts its drain bus level with the cascode's source
    # bus and its gate beside the cascode's.
    x8 = edge - 0.6 - 6.42
    x9c = x8 - 34.42
    x9 = x9c - 2.4
    m8 = draw.mos(top, "pmos", x8, 0.0, "33.6u", "0.13u", 12)
    m9c = draw.mos(top, "nmos", x9c, -0.6, "92u", "1u", 23)
    m9 = draw.mos(top, "nmos", x9, 0.85, "24u", "1u", 12, rotation=180)

    # well on VOUT
    s8 = m8["source"]
    tap8 = draw.well_tap(top, m8, s8.center().x - 0.5, -3.0)
    well = (m8["outline"] + tap8).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", well)

    # NODE X
    # The cascode, M8 and the resistor head meet on Metal1 over the gap between the two devices.
    d8, d9 = m8["drain"], m9c["drain"]
    draw.rect(top, "Metal1", d9.right - 0.2, d8.bottom, d9.right, d9.top)
    draw.rect(top, "Metal1", d9.right - 0.2, d8.bottom, d8.left, d8.top)
    head_x = (m9c["active"].right + m8["outline"].left) / 2
    shelf = draw.poly_resistor(top, "rppd", head_x - 0.25, 4.2, "0.5u", "16.5u", rotation=90)
    near = shelf["minus"]
    draw.rect(top, "Metal1", near.left, d8.bottom, near.right, near.top)
    draw.via_stack(top, "Metal1", "Metal2", d8.right - 0.2, d8.center().y)
    x_wire = draw.rect(top, "Metal2", d8.right - 0.4, d8.center().y - 0.2, edge, d8.center().y + 0.2)
    draw.edge_port(top, "X", "Metal2", x_wire, "right")

    # XRC up to the top plates
    far = shelf["plus"]
    fx, fy = draw.centre(far)
    pads = draw.via_stack(top, "Metal1", "TopMetal1", fx, fy)
    landing = pads["TopMetal1"]
    draw.rect(top, "TopMetal1", landing.left, landing.bottom, landing.right, cap_y + 2.0)

    # VSET along the bottom to the right edge
    gx, gy = draw.centre(m8["gate"])
    draw.via_stack(top, "Metal1", "Metal2", gx, gy)
    vset_y = -1.8
    vset = draw.wire(top, "Metal2", [(gx, gy), (gx, vset_y), (edge - 0.2, vset_y)], 0.4)[1]
    draw.edge_port(top, "VSET", "Metal2", vset, "right")

    # VOUT from the well tap up to the bottom plates
    tx, ty = draw.centre(tap8)
    draw.via_stack(top, "Metal1", "Metal3", tx, ty)
    rise_x = s8.right - 0.2
    draw.wire(top, "Metal3", [(tx, ty), (rise_x, ty), (rise_x, cap_y - 0.3)], 0.4)
    draw.via_stack(top, "Metal3", "Metal5", rise_x, cap_y - 0.3)
    draw.port(top, "VOUT", "Metal5", draw.box(edge - 2.0, cap_y, edge, cap_y + width))

    # SINK
    # N9 runs along the bottom of both devices, and VBN joins the two gates in the gap above it
    # before it drops to the bottom edge on Metal2.
    bottom = -3.8
    n9, s9c = m9["drain"], m9c["source"]
    draw.rect(top, "Metal1", n9.left, n9.bottom, s9c.left + 0.3, n9.top)
    g9x, g9y = draw.centre(m9["gate"])
    gcx, gcy = draw.centre(m9c["gate"])
    draw.wire(top, "Metal1", [(g9x, g9y), (g9x, gcy), (gcx, gcy)], 0.4)
    drop_x = (g9x + gcx) / 2
    draw.via_stack(top, "Metal1", "Metal2", drop_x, gcy)
    vbn = draw.wire(top, "Metal2", [(drop_x, gcy), (drop_x, bottom + 0.2)], 0.4)[0]
    draw.edge_port(top, "VBN", "Metal2", vbn, "bottom")

    # VSS rail on ptaps under both devices, reached from M9's source bus round its left end
    s9 = m9["source"]
    taps = [draw.tap(top, "ptap", x - 0.39, -3.0, "0.78u", "0.78u")
            for x in (s9.left + 0.2, s9.left + 8.4, s9.right - 0.4, x9c + 10.0, x9c + 20.0, x9c + 30.0)]
    rail = draw.rect(top, "Metal1", taps[0].left, -2.91, taps[-1].right, -2.31)
    draw.rect(top, "Metal1", rail.left, rail.bottom, s9.left + 0.23, s9.top)
    vss = draw.rect(top, "Metal2", x9c + 20.5, bottom, x9c + 23.5, rail.top)
    draw.via_row(top, "Via1", vss.left, vss.right, rail.center().y)
    draw.edge_port(top, "VSS", "Metal2", vss, "bottom")
    return top
