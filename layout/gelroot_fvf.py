import draw
from tracks import Row, riser

SHELF_SIDE = 56.6
SHELF_GAP = 3.0  # wide enough for a TopMetal1 strap between plates to keep MIM.e and TM1.b


def draw_gelroot_fvf(layout):
    """M8 sits at the right edge at rotation 0, so that the replica's M7 can sit on its right.

    X and VSET leave on Metal2 at that edge. The shelf capacitors lie above the device strip,
    and the shelf resistor runs along the strip with its X head over the gap between M9 and M8.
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
    x8 = edge - 0.6 - 6.42
    x9 = x8 - 15.1
    m8 = draw.mos(top, "pmos", x8, 0.0, "33.6u", "0.13u", 12)
    m9 = draw.mos(top, "nmos", x9, 0.0, "18u", "1u", 9)

    # well on VOUT
    s8 = m8["source"]
    tap8 = draw.well_tap(top, m8, s8.center().x - 0.5, -3.0)
    well = (m8["outline"] + tap8).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", well)

    # NODE X
    # M9, M8 and the resistor head meet on Metal1 over the gap between the two devices.
    d8, d9 = m8["drain"], m9["drain"]
    draw.rect(top, "Metal1", d9.right - 0.2, d9.bottom, d9.right, d8.top)
    draw.rect(top, "Metal1", d9.right - 0.2, d8.bottom, d8.left, d8.top)
    head_x = (m9["active"].right + m8["outline"].left) / 2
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
    bottom = -3.8
    s9 = m9["source"]
    taps = []
    for x in (s9.left + 1.5, s9.right - 2.0):
        metal = draw.tap(top, "ptap", x - 0.39, -3.0, "0.78u", "0.78u")
        draw.rect(top, "Metal1", x - 0.25, metal.top - 0.05, x + 0.25, s9.bottom + 0.01)
        taps.append(metal)
    rail = draw.rect(top, "Metal1", taps[0].left, -2.91, taps[1].right, -2.31)
    vss = draw.rect(top, "Metal2", rail.left, bottom, rail.left + 3.0, rail.top)
    draw.via_row(top, "Via1", vss.left, vss.right, rail.center().y)
    draw.edge_port(top, "VSS", "Metal2", vss, "bottom")

    g9x, g9y = draw.centre(m9["gate"])
    draw.via_stack(top, "Metal1", "Metal2", g9x, g9y)
    vbn = draw.wire(top, "Metal2", [(g9x, g9y), (g9x, -1.8), (g9x - 2.0, -1.8), (g9x - 2.0, bottom + 0.2)], 0.4)[-1]
    draw.edge_port(top, "VBN", "Metal2", vbn, "bottom")

    # WIND-UP CLAMP
    # MP, NL and MS in one row left of the sink, MI in a well of its own on VOUT
    # further left. VSET and VSS cross the VBN riser on Metal3.
    right = head_x - 16.5 - 4.0
    clamp = Row(top, 0.0, ["VBN", "L", "VSS"], ["VSET", "L"], right - 17.0, right)
    clamp.place(right - 16.0, "4u", "2u", "L", "VSS", "VSET")
    clamp.place(right - 10.5, "2u", "2u", "L", "VSS", None, diode=True)
    clamp.place(right - 5.0, "4u", "1u", "VBN", "VSS", "L")
    clamp.finish()
    level = clamp.track("VBN")
    draw.rect(top, "Metal2", right - 0.2, level - 0.2, g9x - 1.8, level + 0.2)
    draw.ptap_on(top, right - 1.0, clamp.track("VSS"))
    draw.ptap_on(top, right - 15.0, clamp.track("VSS"))
    vss_y = clamp.track("VSS")
    draw.via_stack(top, "Metal2", "Metal3", right - 0.4, vss_y)
    draw.wire(top, "Metal3", [(right - 0.4, vss_y), (vss.left + 1.5, vss_y)], 0.4)
    draw.via_stack(top, "Metal2", "Metal3", vss.left + 1.5, vss_y)

    vset_x = right - 0.6
    riser(top, vset_x, [clamp.track("VSET")], -1.0)
    draw.wire(top, "Metal3", [(vset_x, -1.0), (gx, -1.0)], 0.4)
    draw.via_stack(top, "Metal2", "Metal3", gx, -1.0)

    mi = draw.mos(top, "pmos", right - 22.0, 0.0, "1u", "0.13u", 1)
    tap_mi = draw.well_tap(top, mi, mi["source"].center().x - 0.5, -3.0)
    draw.rect_box(top, "NWell", (mi["outline"] + tap_mi).enlarged(0.6, 0.6))
    l_x = clamp.left + 0.3
    riser(top, l_x, clamp.tracks["L"])
    mdx, mdy = draw.centre(mi["drain"])
    draw.via_stack(top, "Metal1", "Metal3", mdx, mdy)
    draw.wire(top, "Metal3", [(mdx, mdy), (l_x, mdy)], 0.4)

    # X along the middle of the row to MI's gate
    mgx, mgy = draw.centre(mi["gate"])
    x_level = d9.center().y
    draw.via_stack(top, "Metal1", "Metal2", d9.left + 0.2, x_level)
    draw.via_stack(top, "Metal1", "Metal2", mgx, mgy)
    draw.wire(top, "Metal2", [(d9.left + 0.2, x_level), (mgx, x_level), (mgx, mgy)], 0.4)

    # VOUT from MI's source up to the bottom plates
    source = mi["source"]
    vout_x = mi["outline"].left - 1.2
    draw.rect(top, "Metal1", vout_x - 0.2, source.bottom, source.left + 0.1, source.top)
    draw.rect(top, "Metal1", vout_x - 0.2, source.bottom, vout_x + 0.2, cap_y - 0.1)
    draw.via_stack(top, "Metal1", "Metal5", vout_x, cap_y - 0.3)
    return top
