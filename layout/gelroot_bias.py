import draw


def diode_leg(top, leg, device, level):
    """Diode-connected PMOS on a leg's drain: leg, gate and drain joined on Metal2 at level."""
    (lx, ly), gate, drain = leg, draw.centre(device["gate"]), draw.centre(device["drain"])
    for x, y in (leg, gate, drain):
        draw.via_stack(top, "Metal1", "Metal2", x, y)
    draw.wire(top, "Metal2", [(lx, ly), (lx, level), (drain[0], level), drain])
    draw.wire(top, "Metal2", [gate, (gate[0], level)])
    return gate, drain


def draw_gelroot_bias(layout):
    top = layout.create_cell("gelroot_bias")
    pitch = 3.4
    bottom = -3.8

    # VBN GROUP
    # Leg 1 sits at both ends and leg 2 inside it, so both legs share the unit's centroid.
    order = ["MN1B", "MN2A", "MN0", "MN2B", "MN1A"]
    nmos = {}
    for index, name in enumerate(order):
        nmos[name] = draw.mos(top, "nmos", index * pitch, 0.0, "2u", "1u", 1)

    # VBN gate bus and input resistor
    gate_y = -0.35
    for name in order:
        draw.via_stack(top, "Metal1", "Metal2", draw.centre(nmos[name]["gate"])[0], gate_y)
    x_rin = -4.0
    rin = draw.rppd(top, x_rin, 0.0, "1u", "2u")
    rx = rin["minus"].center().x
    draw.via_stack(top, "Metal1", "Metal2", rx, gate_y)
    draw.rect(top, "Metal1", rin["minus"].left, gate_y - 0.2, rin["minus"].right, rin["minus"].top)
    draw.wire(top, "Metal2", [(rx, gate_y), (draw.centre(nmos["MN1A"]["gate"])[0], gate_y)])

    # VBN diode, carried on to the bottom edge
    dx, dy = draw.centre(nmos["MN0"]["drain"])
    draw.via_stack(top, "Metal1", "Metal2", dx, dy)
    draw.wire(top, "Metal2", [(dx, dy), (dx, gate_y)])
    draw.stub_port(top, "VBN", "Metal2", dx, gate_y, bottom)

    # VSS rail on ptaps
    for name in ("MN1B", "MN0", "MN2B"):
        source = nmos[name]["source"]
        metal = draw.tap(top, "ptap", source.center().x - 0.39, -2.9, "0.78u", "0.78u")
        draw.rect(top, "Metal1", source.left, metal.top - 0.05, source.right, source.bottom + 0.01)
    draw.tap(top, "ptap", rx - 0.39, -2.9, "0.78u", "0.78u")
    rail = draw.rect(top, "Metal1", rx - 0.3, -2.81, draw.centre(nmos["MN2B"]["source"])[0] + 0.3, -2.21)
    vss = draw.rect(top, "Metal2", rail.left, bottom, rx + 2.0, rail.top)
    draw.via_row(top, "Via1", vss.left, vss.right, rail.center().y)
    draw.port(top, "VSS", "Metal2", draw.box(vss.left, bottom, vss.right, bottom + 0.6))

    # STACKED LEGS
    y_nc, y_np = 3.4, 4.2
    ax, ay = draw.centre(nmos["MN1B"]["drain"])
    bx, by = nmos["MN1A"]["source"].center().x, -1.0
    draw.via_stack(top, "Metal1", "Metal3", ax, ay)
    draw.via_stack(top, "Metal1", "Metal3", bx, by)
    draw.wire(top, "Metal3", [(ax, ay), (ax, y_np), (bx, y_np), (bx, by)])
    ax, ay = draw.centre(nmos["MN2B"]["drain"])
    bx, by = nmos["MN2A"]["source"].center().x, -1.0
    draw.via_stack(top, "Metal1", "Metal3", ax, ay)
    draw.via_stack(top, "Metal1", "Metal3", bx, by)
    draw.wire(top, "Metal3", [(bx, by), (bx, y_nc), (ax, y_nc), (ax, ay)])

    # PMOS DIODES
    # MP2 is turned on its side to keep the row as low as the NMOS group.
    vcp_x, vcp_y = draw.centre(nmos["MN2A"]["drain"])
    vbp_x, vbp_y = draw.centre(nmos["MN1A"]["drain"])
    x1 = vbp_x + 3.37
    mp1 = draw.mos(top, "pmos", x1, 0.0, "2u", "1u", 1)
    mp2 = draw.mos(top, "pmos", x1 + 4.0, 1.8, "10u", "0.5u", 1, rotation=270)

    # VBP
    (g1x, g1y), _ = diode_leg(top, (vbp_x, vbp_y), mp1, 3.3)
    draw.stub_port(top, "VBP", "Metal2", g1x, g1y, bottom)

    # VCP
    _, (d2x, d2y) = diode_leg(top, (vcp_x, vcp_y), mp2, 5.0)
    draw.stub_port(top, "VCP", "Metal2", d2x, d2y, bottom)

    # well on VIN
    s1 = mp1["source"]
    ntap = draw.tap(top, "ntap", s1.center().x - 0.5, -3.0, "1u", "1u")
    draw.rect(top, "Metal1", s1.center().x - 0.2, ntap.top - 0.05, s1.center().x + 0.2, s1.bottom + 0.01)
    well = mp2["outline"] + mp1["outline"] + ntap
    draw.rect_box(top, "NWell", well.enlarged(0.6, 0.6))

    # ENABLE
    # The pull-ups and the inverter's PMOS fill the VIN well under MP2, the NMOS sit to its right.
    row_y = -1.3
    mbp = draw.mos(top, "pmos", 21.0, row_y, "0.5u", "0.13u", 1)
    ie2 = draw.mos(top, "pmos", 24.0, row_y, "0.6u", "0.13u", 1)
    mcp = draw.mos(top, "pmos", 30.5, row_y, "0.5u", "0.13u", 1)
    ie1 = draw.mos(top, "nmos", 35.5, row_y, "0.3u", "0.13u", 1)
    mbn = draw.mos(top, "nmos", 38.0, row_y, "1u", "0.13u", 1)

    # VIN and VSS straps along the sources
    strap_bottom, strap_top = mbp["source"].bottom, mbp["source"].top
    draw.rect(top, "Metal1", ntap.right - 0.2, strap_bottom, mcp["source"].right, strap_top)
    ptap = draw.tap(top, "ptap", 39.5, -2.99, "0.78u", "0.78u")
    draw.rect(top, "Metal1", ie1["source"].left, strap_bottom, ptap.right, strap_top)

    # pull-ups onto VBP and VCP
    for device, x in ((mbp, g1x), (mcp, d2x)):
        ux, uy = draw.centre(device["drain"])
        draw.via_stack(top, "Metal1", "Metal2", ux, uy)
        draw.wire(top, "Metal2", [(ux, uy), (x, uy)])

    # EN to every gate but XMBN's
    en_y = draw.centre(mbp["gate"])[1]
    for device in (mbp, ie2, mcp, ie1):
        draw.via_stack(top, "Metal1", "Metal3", draw.centre(device["gate"])[0], en_y)
    ex = draw.centre(ie1["gate"])[0]
    draw.wire(top, "Metal3", [(draw.centre(mbp["gate"])[0], en_y), (ex, en_y)], 0.4)
    draw.stub_port(top, "EN", "Metal2", ex, en_y, bottom)

    # ENB from both drains to XMBN's gate
    px, py = draw.centre(ie2["drain"])
    nx, ny = draw.centre(ie1["drain"])
    gx, gy = draw.centre(mbn["gate"])
    draw.via_stack(top, "Metal1", "Metal3", px, py)
    draw.via_stack(top, "Metal1", "Metal3", nx, ny)
    draw.wire(top, "Metal3", [(px, py), (nx, py), (nx, ny)], 0.4)
    draw.wire(top, "Metal1", [(nx, ny), (gx, ny), (gx, gy)], 0.2)
    draw.via_stack(top, "Metal1", "Metal2", gx, gy)
    draw.stub_port(top, "ENB", "Metal2", gx, gy, bottom)

    # VBN and VSS from the left group
    # They cross on Metal4, because the level above lands Metal3 vias on the pins along the bottom edge.
    vbn_y = -1.2
    bx, by = draw.centre(mbn["drain"])
    draw.via_stack(top, "Metal2", "Metal4", dx, vbn_y)
    draw.via_stack(top, "Metal1", "Metal4", bx, by)
    draw.wire(top, "Metal4", [(dx, vbn_y), (bx, vbn_y), (bx, by)], 0.4)
    tx, ty = draw.centre(ptap)
    vss_x = vss.left + 1.15
    draw.via_stack(top, "Metal2", "Metal4", vss_x, ty)
    draw.via_stack(top, "Metal1", "Metal4", tx, ty)
    draw.wire(top, "Metal4", [(vss_x, ty), (tx, ty)], 0.4)

    # RCP RESISTOR
    # Drawn straight over the whole cell, because a bent rppd extracts longer than its PCell's l.
    ry = 6.2
    rcp = draw.rppd(top, x_rin + 0.5, ry, "0.5u", "100u", rotation=270)
    sx, sy = draw.centre(mp2["source"])
    ex, ey = draw.centre(rcp["minus"])
    draw.via_stack(top, "Metal1", "Metal4", sx, sy)
    draw.via_stack(top, "Metal1", "Metal4", ex, ey)
    draw.wire(top, "Metal4", [(sx, sy), (sx, ey), (ex, ey)])

    # VIN along the top edge
    tx, ty = draw.centre(ntap)
    fx, fy = draw.centre(rcp["plus"])
    draw.via_stack(top, "Metal1", "Metal3", tx, ty)
    draw.via_stack(top, "Metal1", "Metal3", fx, fy)
    y_vin = ry + 1.0
    vin = draw.wire(top, "Metal3", [(tx, ty), (tx, y_vin), (fx, y_vin), (fx, fy)], 0.5)[1]
    draw.port(top, "VIN", "Metal3", vin)

    # IBIAS at the left edge
    ix, iy = draw.centre(rin["plus"])
    draw.via_stack(top, "Metal1", "Metal2", ix, iy)
    left = ix - 0.7
    draw.rect(top, "Metal2", left, iy - 0.2, ix, iy + 0.2)
    draw.port(top, "IBIAS", "Metal2", draw.box(left, iy - 0.2, ix, iy + 0.2))
    return top
