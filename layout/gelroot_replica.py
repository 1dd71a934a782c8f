import draw

SOURCE_ROWS = (7.6, 14.0, 20.4, 26.8)  # y of the four quarters of M10
DIODE_ROW = 33.2                       # M11 and its cascode M12
STACK_ROWS = (40.9, 44.9)              # M13 and the stack on VBN, the second row run right to left
STACK_X = (1.8, 4.7, 7.6, 10.5)


def series_link(top, upper, lower):
    """Metal1 from the source of one stack device to the drain of the next, through the gap beside them."""
    if lower["active"].left > upper["active"].left:
        x = (upper["drain"].right + lower["gate"].left) / 2
    else:
        x = (lower["drain"].right + upper["gate"].left) / 2
    source, drain = upper["source"], lower["drain"]
    draw.wire(top, "Metal1", [(source.center().x, source.center().y), (x, source.center().y),
                              (x, drain.center().y), (drain.center().x, drain.center().y)], 0.16)


def draw_gelroot_replica(layout):
    """M7 sits at the left edge of the bottom row at rotation 0, as draw.mos gives it, so that M8 can
    sit on its left. The source, its diode and the stack on VBN rise above it in the strip between the
    fvf capacitors and the amplifier's port column, under the bias block.
    """
    top = layout.create_cell("gelroot_replica")
    m7 = draw.mos(top, "pmos", 0.0, 0.0, "8.4u", "0.13u", 3)
    sources = [draw.mos(top, "pmos", 1.0, y, "32u", "1u", 8) for y in SOURCE_ROWS]
    m11 = draw.mos(top, "pmos", 1.0, DIODE_ROW, "8u", "1u", 2)
    m12 = draw.mos(top, "pmos", 6.0, DIODE_ROW, "2.8u", "0.13u", 1)
    m13 = draw.mos(top, "nmos", -1.5, STACK_ROWS[0], "1u", "1u", 1)
    stack_devices = [draw.mos(top, "nmos", x, STACK_ROWS[0], "2u", "1u", 1) for x in STACK_X]
    stack_devices += [draw.mos(top, "nmos", x, STACK_ROWS[1], "2u", "1u", 1) for x in reversed(STACK_X)]

    # wells
    # The VREP well of M7 and the VIN well are 1.8 um apart or more (NW.b1).
    s7 = m7["source"]
    tap7 = draw.tap(top, "ntap", s7.center().x - 0.5, -3.0, "1u", "1u")
    draw.rect(top, "Metal1", s7.center().x - 0.2, tap7.top - 0.05, s7.center().x + 0.2, s7.bottom + 0.01)
    well7 = (m7["outline"] + tap7).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", well7)
    tap_vin = draw.tap(top, "ntap", 11.5, -3.0, "1u", "1u")
    upper = (sources[0]["outline"] + m11["outline"] + m12["outline"]).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", upper)
    draw.rect_box(top, "NWell", draw.box(well7.right + 1.9, tap_vin.bottom - 0.6, upper.right, upper.bottom))
    bottom, top_edge = tap7.bottom - 0.95, well7.top

    # X
    xx, xy = draw.centre(m7["drain"])
    draw.via_stack(top, "Metal1", "Metal2", xx, xy)
    draw.stub_port(top, "X", "Metal2", xx, xy, top_edge)

    # VREP
    # up the left of the source rows, and out at the right edge on Metal3
    vrep_x, vrep_pin_y = 3.4, 5.0
    vx, vy = draw.centre(s7)
    draw.via_stack(top, "Metal1", "Metal2", vx, vy)
    draw.wire(top, "Metal2", [(vx, vy), (vrep_x, vy), (vrep_x, draw.centre(sources[-1]["drain"])[1])])
    for device in sources:
        draw.via_stack(top, "Metal1", "Metal2", vrep_x, draw.centre(device["drain"])[1])
    draw.via_stack(top, "Metal2", "Metal3", vrep_x, vrep_pin_y)
    vrep = draw.wire(top, "Metal3", [(vrep_x, vrep_pin_y), (13.0, vrep_pin_y)], 0.4)[0]
    draw.edge_port(top, "VREP", "Metal3", vrep, "right")

    # VIN
    vin_x = 12.0
    tx, ty = draw.centre(tap_vin)
    draw.via_stack(top, "Metal1", "Metal2", vin_x, ty)
    draw.rect(top, "Metal1", tap_vin.left, tap_vin.bottom, vin_x + 0.2, tap_vin.top)
    draw.wire(top, "Metal2", [(vin_x, ty), (vin_x, draw.centre(sources[-1]["source"])[1])], 0.4)
    for device in sources:
        draw.via_stack(top, "Metal1", "Metal2", vin_x, draw.centre(device["source"])[1])
    draw.stub_port(top, "VIN", "Metal2", vin_x, ty, bottom, 0.4)

    # a second well tap by the diode row keeps every source finger within 20 um of one (LU.a)
    tap_high = draw.tap(top, "ntap", 9.0, DIODE_ROW + 0.3, "1u", "1u")
    hx, hy = draw.centre(tap_high)
    draw.rect(top, "Metal1", tap_high.left, tap_high.bottom, vin_x + 0.2, tap_high.top)
    draw.via_stack(top, "Metal1", "Metal2", vin_x, hy)
    draw.wire(top, "Metal2", [(vin_x, draw.centre(sources[-1]["source"])[1]), (vin_x, hy)], 0.4)
    link_x = 2.5
    draw.wire(top, "Metal2", [(link_x, draw.centre(sources[-1]["source"])[1]), (link_x, draw.centre(m11["source"])[1])])
    draw.via_stack(top, "Metal1", "Metal2", link_x, draw.centre(m11["source"])[1])
    draw.via_stack(top, "Metal1", "Metal2", link_x, draw.centre(sources[-1]["source"])[1])

    # GATE
    # the gates of M10 and M11 on one Metal2 line, closed by M12 and M13
    gate_x = 0.5
    for device in sources + [m11]:
        draw.via_stack(top, "Metal1", "Metal2", gate_x, draw.centre(device["gate"])[1])
    d13x, d13y = draw.centre(m13["drain"])
    draw.via_stack(top, "Metal1", "Metal2", d13x, d13y)
    draw.wire(top, "Metal2", [(gate_x, draw.centre(sources[0]["gate"])[1]), (gate_x, d13y), (d13x, d13y)], 0.4)
    d12x, d12y = draw.centre(m12["drain"])
    draw.via_stack(top, "Metal1", "Metal2", d12x, d12y)
    level = DIODE_ROW + 5.8
    draw.wire(top, "Metal2", [(d12x, d12y), (d12x, level), (gate_x, level)])

    # ENABLE
    # the pull-up sits over the second well tap, its source on the tap's strap
    pull_up = draw.mos(top, "pmos", 9.2, DIODE_ROW + 2.4, "0.5u", "0.13u", 1)
    source = pull_up["source"]
    draw.rect(top, "Metal1", source.left, tap_high.top - 0.05, source.right, source.bottom + 0.01)
    ux, uy = draw.centre(pull_up["drain"])
    draw.via_stack(top, "Metal1", "Metal2", ux, uy)
    draw.wire(top, "Metal2", [(ux, uy), (ux, level), (d12x, level)])
    ex, ey = draw.centre(pull_up["gate"])
    draw.via_stack(top, "Metal1", "Metal3", ex, ey)
    enable = draw.wire(top, "Metal3", [(ex, ey), (13.0, ey)], 0.4)[0]
    draw.edge_port(top, "EN", "Metal3", enable, "right")

    # CASCODE
    d11x, d11y = draw.centre(m11["drain"])
    s12x, s12y = draw.centre(m12["source"])
    draw.via_stack(top, "Metal1", "Metal2", d11x, d11y)
    draw.via_stack(top, "Metal1", "Metal2", s12x, s12y)
    draw.wire(top, "Metal2", [(d11x, d11y), (4.6, d11y), (4.6, s12y), (s12x, s12y)])
    g13x, g13y = draw.centre(m13["gate"])
    draw.via_stack(top, "Metal1", "Metal3", d11x, d11y)
    draw.via_stack(top, "Metal1", "Metal3", g13x, g13y)
    draw.wire(top, "Metal3", [(d11x, d11y), (g13x, d11y), (g13x, g13y)])

    # VSET
    # to M7 at the bottom edge and up the left side on Metal3 to M12
    g7x, g7y = draw.centre(m7["gate"])
    draw.via_stack(top, "Metal1", "Metal3", g7x, g7y)
    draw.stub_port(top, "VSET", "Metal2", g7x, g7y, bottom)
    g12x, g12y = draw.centre(m12["gate"])
    draw.via_stack(top, "Metal1", "Metal3", g12x, g12y)
    draw.wire(top, "Metal3", [(g7x, g7y), (g7x, g12y), (g12x, g12y)])

    # STACK
    series_link(top, m13, stack_devices[0])
    for upper_device, lower_device in zip(stack_devices, stack_devices[1:]):
        if upper_device["active"].bottom == lower_device["active"].bottom:
            series_link(top, upper_device, lower_device)
    turn = stack_devices[3]["source"].right + 2.3
    last, first = stack_devices[3]["source"], stack_devices[4]["drain"]
    draw.wire(top, "Metal1", [(last.center().x, last.center().y), (turn, last.center().y),
                              (turn, first.center().y), (first.center().x, first.center().y)], 0.16)

    # VBN gate lines of both rows, out at the top edge
    vbn_x = draw.centre(stack_devices[3]["gate"])[0]
    for row in (stack_devices[:4], stack_devices[4:]):
        gates = [draw.centre(device["gate"]) for device in row]
        for x, y in gates:
            draw.via_stack(top, "Metal1", "Metal2", x, y)
        draw.wire(top, "Metal2", [min(gates), max(gates)], 0.4)
    ceiling = stack_devices[4]["drain"].top + 0.8
    vbn_y = draw.centre(stack_devices[3]["gate"])[1]
    draw.stub_port(top, "VBN", "Metal2", vbn_x, vbn_y, ceiling, 0.4)

    # VSS on a ptap beside the last device
    end = stack_devices[-1]["source"]
    ptap = draw.tap(top, "ptap", -1.9, end.bottom - 0.2, "0.78u", "0.78u")
    draw.rect(top, "Metal1", ptap.left, end.bottom, end.right, end.top)
    px, py = draw.centre(ptap)
    draw.via_stack(top, "Metal1", "Metal3", px, py)
    draw.stub_port(top, "VSS", "Metal3", px, py, ceiling, 0.4)
    return top
