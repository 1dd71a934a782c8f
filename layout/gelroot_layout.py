import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# HELPERS
def stack(top, low, high, x, y):
    return draw.via_stack(top, low, high, x, y)


def path(top, metal, points, width=0.3):
    return draw.wire(top, metal, points, width)


def centre(shape):
    point = shape.center()
    return point.x, point.y


def via_row(top, via, x1, x2, y, pitch=0.5):
    """Single cuts at a fixed pitch along y, centred between x1 and x2."""
    size = draw.VIA_SIZE[via]
    count = int((x2 - x1 - size) / pitch) + 1
    if count < 1:
        return
    x0 = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        cx = x0 + index * pitch
        draw.rect(top, via, cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)


def via_field(top, via, area, pitch):
    size = draw.VIA_SIZE[via]
    margin = 0.1
    columns = int((area.width() - 2 * margin - size) / pitch) + 1
    rows = int((area.height() - 2 * margin - size) / pitch) + 1
    cx0 = area.center().x - (columns - 1) * pitch / 2
    cy0 = area.center().y - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cx = cx0 + column * pitch
            cy = cy0 + row * pitch
            draw.rect(top, via, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def stub_port(top, name, metal, x, y1, y2, width=0.3):
    """Vertical stub from y1 to a cell edge at y2, with the pin on its last 0.6 um."""
    path(top, metal, [(x, y1), (x, y2)], width)
    end = y2 - 0.6 if y2 > y1 else y2 + 0.6
    draw.port(top, name, metal, draw.box(x - width / 2, end, x + width / 2, y2))


def diode_leg(top, leg, device, level):
    """Diode-connected PMOS on a leg's drain: leg, gate and drain joined on Metal2 at level."""
    (lx, ly), gate, drain = leg, centre(device["gate"]), centre(device["drain"])
    for x, y in (leg, gate, drain):
        stack(top, "Metal1", "Metal2", x, y)
    path(top, "Metal2", [(lx, ly), (lx, level), (drain[0], level), drain])
    path(top, "Metal2", [gate, (gate[0], level)])
    return gate, drain


# BIAS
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
        stack(top, "Metal1", "Metal2", centre(nmos[name]["gate"])[0], gate_y)
    x_rin = -4.0
    rin = draw.rppd(top, x_rin, 0.0, "1u", "2u")
    rx = rin["minus"].center().x
    stack(top, "Metal1", "Metal2", rx, gate_y)
    draw.rect(top, "Metal1", rin["minus"].left, gate_y - 0.2, rin["minus"].right, rin["minus"].top)
    path(top, "Metal2", [(rx, gate_y), (centre(nmos["MN1A"]["gate"])[0], gate_y)])

    # VBN diode, carried on to the bottom edge
    dx, dy = centre(nmos["MN0"]["drain"])
    stack(top, "Metal1", "Metal2", dx, dy)
    path(top, "Metal2", [(dx, dy), (dx, gate_y)])
    stub_port(top, "VBN", "Metal2", dx, gate_y, bottom)

    # VSS rail on ptaps
    for name in ("MN1B", "MN0", "MN2B"):
        source = nmos[name]["source"]
        metal = draw.tap(top, "ptap", source.center().x - 0.39, -2.9, "0.78u", "0.78u")
        draw.rect(top, "Metal1", source.left, metal.top - 0.05, source.right, source.bottom + 0.01)
    draw.tap(top, "ptap", rx - 0.39, -2.9, "0.78u", "0.78u")
    rail = draw.rect(top, "Metal1", rx - 0.3, -2.81, centre(nmos["MN2B"]["source"])[0] + 0.3, -2.21)
    vss = draw.rect(top, "Metal2", rail.left, bottom, rx + 2.0, rail.top)
    via_row(top, "Via1", vss.left, vss.right, rail.center().y)
    draw.port(top, "VSS", "Metal2", draw.box(vss.left, bottom, vss.right, bottom + 0.6))

    # STACKED LEGS
    y_nc, y_np = 3.4, 4.2
    ax, ay = centre(nmos["MN1B"]["drain"])
    bx, by = nmos["MN1A"]["source"].center().x, -1.0
    stack(top, "Metal1", "Metal3", ax, ay)
    stack(top, "Metal1", "Metal3", bx, by)
    path(top, "Metal3", [(ax, ay), (ax, y_np), (bx, y_np), (bx, by)])
    ax, ay = centre(nmos["MN2B"]["drain"])
    bx, by = nmos["MN2A"]["source"].center().x, -1.0
    stack(top, "Metal1", "Metal3", ax, ay)
    stack(top, "Metal1", "Metal3", bx, by)
    path(top, "Metal3", [(bx, by), (bx, y_nc), (ax, y_nc), (ax, ay)])

    # PMOS DIODES
    # MP2 is turned on its side to keep the row as low as the NMOS group.
    vcp_x, vcp_y = centre(nmos["MN2A"]["drain"])
    vbp_x, vbp_y = centre(nmos["MN1A"]["drain"])
    x1 = vbp_x + 3.37
    mp1 = draw.mos(top, "pmos", x1, 0.0, "2u", "1u", 1)
    mp2 = draw.mos(top, "pmos", x1 + 4.0, 1.8, "10u", "0.5u", 1, rotation=270)

    # VBP
    (g1x, g1y), _ = diode_leg(top, (vbp_x, vbp_y), mp1, 3.3)
    stub_port(top, "VBP", "Metal2", g1x, g1y, bottom)

    # VCP
    _, (d2x, d2y) = diode_leg(top, (vcp_x, vcp_y), mp2, 5.0)
    stub_port(top, "VCP", "Metal2", d2x, d2y, bottom)

    # well on VIN
    s1 = mp1["source"]
    ntap = draw.tap(top, "ntap", s1.center().x - 0.5, -3.0, "1u", "1u")
    draw.rect(top, "Metal1", s1.center().x - 0.2, ntap.top - 0.05, s1.center().x + 0.2, s1.bottom + 0.01)
    well = mp2["outline"] + mp1["outline"] + ntap
    draw.rect_box(top, "NWell", well.enlarged(0.6, 0.6))

    # RCP RESISTOR
    # Drawn straight over the whole cell, because a bent rppd extracts longer than its PCell's l.
    ry = 6.2
    rcp = draw.rppd(top, x_rin + 0.5, ry, "0.5u", "100u", rotation=270)
    sx, sy = centre(mp2["source"])
    ex, ey = centre(rcp["minus"])
    stack(top, "Metal1", "Metal4", sx, sy)
    stack(top, "Metal1", "Metal4", ex, ey)
    path(top, "Metal4", [(sx, sy), (sx, ey), (ex, ey)])

    # VIN along the top edge
    tx, ty = centre(ntap)
    fx, fy = centre(rcp["plus"])
    stack(top, "Metal1", "Metal3", tx, ty)
    stack(top, "Metal1", "Metal3", fx, fy)
    y_vin = ry + 1.0
    vin = path(top, "Metal3", [(tx, ty), (tx, y_vin), (fx, y_vin), (fx, fy)], 0.5)[1]
    draw.port(top, "VIN", "Metal3", vin)

    # IBIAS at the left edge
    ix, iy = centre(rin["plus"])
    stack(top, "Metal1", "Metal2", ix, iy)
    left = ix - 0.7
    draw.rect(top, "Metal2", left, iy - 0.2, ix, iy + 0.2)
    draw.port(top, "IBIAS", "Metal2", draw.box(left, iy - 0.2, ix, iy + 0.2))
    return top


# REPLICA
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
    path(top, "Metal1", [(source.center().x, source.center().y), (x, source.center().y),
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
    xx, xy = centre(m7["drain"])
    stack(top, "Metal1", "Metal2", xx, xy)
    stub_port(top, "X", "Metal2", xx, xy, top_edge)

    # VREP
    # up the left of the source rows, and out at the right edge on Metal3
    vrep_x, vrep_pin_y = 3.4, 5.0
    vx, vy = centre(s7)
    stack(top, "Metal1", "Metal2", vx, vy)
    path(top, "Metal2", [(vx, vy), (vrep_x, vy), (vrep_x, centre(sources[-1]["drain"])[1])])
    for device in sources:
        stack(top, "Metal1", "Metal2", vrep_x, centre(device["drain"])[1])
    stack(top, "Metal2", "Metal3", vrep_x, vrep_pin_y)
    vrep = path(top, "Metal3", [(vrep_x, vrep_pin_y), (13.0, vrep_pin_y)], 0.4)[0]
    edge_port(top, "VREP", "Metal3", vrep, "right")

    # VIN
    vin_x = 12.0
    tx, ty = centre(tap_vin)
    stack(top, "Metal1", "Metal2", vin_x, ty)
    draw.rect(top, "Metal1", tap_vin.left, tap_vin.bottom, vin_x + 0.2, tap_vin.top)
    path(top, "Metal2", [(vin_x, ty), (vin_x, centre(sources[-1]["source"])[1])], 0.4)
    for device in sources:
        stack(top, "Metal1", "Metal2", vin_x, centre(device["source"])[1])
    stub_port(top, "VIN", "Metal2", vin_x, ty, bottom, 0.4)

    # a second well tap by the diode row keeps every source finger within 20 um of one (LU.a)
    tap_high = draw.tap(top, "ntap", 9.0, DIODE_ROW + 0.3, "1u", "1u")
    hx, hy = centre(tap_high)
    draw.rect(top, "Metal1", tap_high.left, tap_high.bottom, vin_x + 0.2, tap_high.top)
    stack(top, "Metal1", "Metal2", vin_x, hy)
    path(top, "Metal2", [(vin_x, centre(sources[-1]["source"])[1]), (vin_x, hy)], 0.4)
    link_x = 2.5
    path(top, "Metal2", [(link_x, centre(sources[-1]["source"])[1]), (link_x, centre(m11["source"])[1])])
    stack(top, "Metal1", "Metal2", link_x, centre(m11["source"])[1])
    stack(top, "Metal1", "Metal2", link_x, centre(sources[-1]["source"])[1])

    # GATE
    # the gates of M10 and M11 on one Metal2 line, closed by M12 and M13
    gate_x = 0.5
    for device in sources + [m11]:
        stack(top, "Metal1", "Metal2", gate_x, centre(device["gate"])[1])
    d13x, d13y = centre(m13["drain"])
    stack(top, "Metal1", "Metal2", d13x, d13y)
    path(top, "Metal2", [(gate_x, centre(sources[0]["gate"])[1]), (gate_x, d13y), (d13x, d13y)], 0.4)
    d12x, d12y = centre(m12["drain"])
    stack(top, "Metal1", "Metal2", d12x, d12y)
    level = DIODE_ROW + 5.8
    path(top, "Metal2", [(d12x, d12y), (d12x, level), (gate_x, level)])

    # CASCODE
    d11x, d11y = centre(m11["drain"])
    s12x, s12y = centre(m12["source"])
    stack(top, "Metal1", "Metal2", d11x, d11y)
    stack(top, "Metal1", "Metal2", s12x, s12y)
    path(top, "Metal2", [(d11x, d11y), (4.6, d11y), (4.6, s12y), (s12x, s12y)])
    g13x, g13y = centre(m13["gate"])
    stack(top, "Metal1", "Metal3", d11x, d11y)
    stack(top, "Metal1", "Metal3", g13x, g13y)
    path(top, "Metal3", [(d11x, d11y), (g13x, d11y), (g13x, g13y)])

    # VSET
    # to M7 at the bottom edge and up the left side on Metal3 to M12
    g7x, g7y = centre(m7["gate"])
    stack(top, "Metal1", "Metal3", g7x, g7y)
    stub_port(top, "VSET", "Metal2", g7x, g7y, bottom)
    g12x, g12y = centre(m12["gate"])
    stack(top, "Metal1", "Metal3", g12x, g12y)
    path(top, "Metal3", [(g7x, g7y), (g7x, g12y), (g12x, g12y)])

    # STACK
    series_link(top, m13, stack_devices[0])
    for upper_device, lower_device in zip(stack_devices, stack_devices[1:]):
        if upper_device["active"].bottom == lower_device["active"].bottom:
            series_link(top, upper_device, lower_device)
    turn = stack_devices[3]["source"].right + 2.3
    last, first = stack_devices[3]["source"], stack_devices[4]["drain"]
    path(top, "Metal1", [(last.center().x, last.center().y), (turn, last.center().y),
                         (turn, first.center().y), (first.center().x, first.center().y)], 0.16)

    # VBN gate lines of both rows, out at the top edge
    vbn_x = centre(stack_devices[3]["gate"])[0]
    for row in (stack_devices[:4], stack_devices[4:]):
        gates = [centre(device["gate"]) for device in row]
        for x, y in gates:
            stack(top, "Metal1", "Metal2", x, y)
        path(top, "Metal2", [min(gates), max(gates)], 0.4)
    ceiling = stack_devices[4]["drain"].top + 0.8
    vbn_y = centre(stack_devices[3]["gate"])[1]
    stub_port(top, "VBN", "Metal2", vbn_x, vbn_y, ceiling, 0.4)

    # VSS on a ptap beside the last device
    end = stack_devices[-1]["source"]
    ptap = draw.tap(top, "ptap", -1.9, end.bottom - 0.2, "0.78u", "0.78u")
    draw.rect(top, "Metal1", ptap.left, end.bottom, end.right, end.top)
    px, py = centre(ptap)
    stack(top, "Metal1", "Metal3", px, py)
    stub_port(top, "VSS", "Metal3", px, py, ceiling, 0.4)
    return top


# PASS
PASS_UNITS = 4
PASS_PITCH = 15.6


STRAP_SOURCE = (-1.35, -0.85)  # um, y of the source strap of a pass-array unit
STRAP_DRAIN = (8.3, 8.8)       # um, and of its drain strap


def strap_pass_unit(top, unit, drain_vias):
    """Source and drain straps of a unit of the pass array, and the n-tap below it, which is returned.

    The 0.3 um buses of draw.mos are widened to 0.5 um so that Via1 and Via2 rows fit on them.
    """
    source, drain = unit["source"], unit["drain"]
    for metal in ("Metal1", "Metal2"):
        draw.rect(top, metal, source.left, STRAP_SOURCE[0], source.right, STRAP_SOURCE[1])
        draw.rect(top, metal, drain.left, STRAP_DRAIN[0], drain.right, STRAP_DRAIN[1])
    for via in ("Via1", "Via2"):
        via_row(top, via, source.left, source.right, sum(STRAP_SOURCE) / 2)
    for via in drain_vias:
        via_row(top, via, drain.left, drain.right, sum(STRAP_DRAIN) / 2)
    tap = draw.tap(top, "ntap", source.center().x - 0.5, -3.2, "1u", "1u")
    draw.rect(top, "Metal1", tap.left, tap.top - 0.05, tap.right, STRAP_SOURCE[0] + 0.01)
    return tap


def draw_gelroot_pass(layout):
    """Four PCells of 26 fingers, each the size of d1, with a fifth slot left free on the right.

    d1 goes into the slot at (PASS_UNITS * PASS_PITCH, 0), drawn and strapped as the units are,
    its drain taken down to the VG line on Metal2. The NWell, the VIN rail and the VG line run
    through the slot and the VOUT rail stops short of it.
    """
    top = layout.create_cell("gelroot_pass")
    units = [draw.mos(top, "pmos", index * PASS_PITCH, 0.0, "208u", "0.13u", 26) for index in range(PASS_UNITS)]
    slot = PASS_UNITS * PASS_PITCH
    slot_end = slot + units[0]["active"].width()

    # straps
    gate_y = centre(units[0]["gate"])[1]
    for unit in units:
        strap_pass_unit(top, unit, ("Via1", "Via2"))
        stack(top, "Metal1", "Metal2", centre(unit["gate"])[0], gate_y)
    slot_tap = draw.tap(top, "ntap", slot + 6.28, -3.2, "1u", "1u")
    stack(top, "Metal1", "Metal3", slot_tap.center().x, slot_tap.center().y)

    # well
    well = draw.box(slot_end - 0.1, -3.2, slot_end, 8.6) + slot_tap
    for unit in units:
        well = well + unit["outline"]
    well = well.enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", well)

    # VG line from edge to edge
    vg = draw.rect(top, "Metal2", well.left, gate_y - 0.15, well.right, gate_y + 0.15)
    draw.port(top, "VG", "Metal2", draw.box(vg.left, vg.bottom, vg.left + 0.6, vg.top))
    draw.port(top, "VG", "Metal2", draw.box(vg.right - 0.6, vg.bottom, vg.right, vg.top))

    # RAILS
    vin = draw.box(units[0]["source"].left, STRAP_SOURCE[1], slot_end, STRAP_SOURCE[1] - 4.0)
    vout = draw.box(units[0]["drain"].left, STRAP_DRAIN[0], units[-1]["drain"].right, STRAP_DRAIN[0] + 4.0)
    for metal in ("Metal3", "Metal4"):
        draw.rect_box(top, metal, vin)
        draw.rect_box(top, metal, vout)
    via_field(top, "Via3", vin, 0.6)
    via_field(top, "Via3", vout, 0.6)
    draw.port(top, "VIN", "Metal4", vin)
    draw.port(top, "VOUT", "Metal4", vout)
    return top


# OUTPUT CAPACITORS
MIM_SPACE = 0.6    # MIM.b
SENSE_GAP = 4.92   # MIM to MIM beside the sense wire
SENSE_WIDTH = 1.64
TM1_SPACE = 1.64

# MOS capacitor rows
SOURCE_STEP = 3.48     # Activ to Activ across a strap-side ptap
DRAIN_STEP = 2.38      # Activ to Activ across a ptap at the fingers' free ends
STRAP_BLOCK = 1.78     # Metal1 VSS block around every ptap
GATE_BAND = 8.0        # VOUT band from the poly straps over Activ
FINGER_PAD = (0.19, 0.65)  # Metal1 under the fingers, from the Activ edge
STRAP_GAP = 0.18       # poly strap to Activ, the fingers' end cap
STRIP_REACH = 1.0      # diffusion strips carried past the Activ edge into the VSS block
TIE_X = 2.7            # VOUT tie stacks outside the Metal5 sheet
MOS_MARGIN = 3.0       # Activ to the sheet edge where the MOS rows set the height
SLIT = (20.0, 3.0)     # um, within Slt.a and Slt.b
SLIT_PITCH = 24.0

# gelroot_cout: ten by ten cmim over six rows of PCells with 36 um fingers, each gated at
# the strap that the PCell's fingers share
COUT = {
    "mim": (10, 10, 25.8),
    "w": "72u", "l": "4u", "ng": 2,
    "rows": (18, 19, 19, 19, 19, 18),  # 112 PCells, 224 fingers
    "pitch": 10.2,
    "body": 9.06,      # Activ width of one PCell
    "overhang": 0.72,  # poly pad left of Activ
    "ends": 1,
}

# gelroot_cout_la: two by two cmim over three rows of 93 fingers of 72 um by 2 um, each gated
# at both ends, in the footprint width of gelroot_cout
COUT_LA = {
    "mim": (2, 2, 32.4),
    "w": "6696u", "l": "2u", "ng": 93,
    "rows": (1, 1, 1),  # 279 fingers
    "pitch": 0.0,
    "body": 221.64,
    "overhang": 0.0,
    "ends": 2,
    "width": "gelroot_cout",
    "slits": True,
}


def mim_grid(columns, rows, side):
    """Corners of a cmim grid with the sense gap between its middle columns, and its size."""
    pitch = side + MIM_SPACE
    half = columns // 2
    xs = [index * pitch + (SENSE_GAP - MIM_SPACE if index >= half else 0.0) for index in range(columns)]
    ys = [index * pitch for index in range(rows)]
    return xs, ys, xs[-1] + side, ys[-1] + side


def contact_row(top, pad, y):
    """Contacts at a 0.36 um pitch along a Metal1 pad, on the poly strap at y."""
    count = int((pad.width() - 0.2) / 0.36) + 1
    x0 = pad.center().x - (count - 1) * 0.36 / 2
    for index in range(count):
        cx = x0 + index * 0.36
        draw.rect(top, "Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)


def finger_gates(top, device, mirror):
    """Contacts along the poly strap under both fingers, lifted to Metal2 by one Via1 row.

    The pad passes 0.19 um from the end of the drain strip and 0.2 um from the source bus, and
    keeps 0.18 um (M1.b) from the two source strips at the Activ sides.
    """
    active = device["active"]
    sign = -1 if mirror else 1
    edge = active.top if mirror else active.bottom
    near, far = (edge - sign * offset for offset in FINGER_PAD)
    pad = draw.rect(top, "Metal1", active.left + 0.41, near, active.right - 0.41, far)
    contact_row(top, pad, device["gate"].center().y)
    via_row(top, "Via1", pad.left, pad.right, pad.center().y)


def moscap_row(top, x0, y, count, mirror, spec):
    """One row of PCells with their Activ edge on the strap side at y; returns the row's boxes."""
    devices = []
    for index in range(count):
        x = x0 + index * spec["pitch"]
        device = draw.mos(top, "nmos", x, y, spec["w"], spec["l"], spec["ng"], mirror=mirror)
        finger_gates(top, device, mirror)
        devices.append(device)
    left = devices[0]["outline"].left
    right = devices[-1]["outline"].right
    sign = -1 if mirror else 1
    band = draw.box(left, y - sign * 0.6, right, y - sign * 0.6 + sign * GATE_BAND)
    return {"gates": [band], "active": devices[0]["active"], "left": left, "right": right}


def gated_twice_row(top, x0, y, spec):
    """One PCell with a poly strap at each end of its fingers, contacted under every finger.

    Each finger has its own Metal1 pad at each strap, so every diffusion strip runs between the
    pads, 0.18 um (M1.b) from them, into the VSS blocks at both ends.
    """
    cell, trans = draw.pcell(top, "nmos", {"w": spec["w"], "l": spec["l"], "ng": str(spec["ng"])}, x0, y)
    active = max(draw._local_boxes(cell, "Activ"), key=lambda item: item.area()).transformed(trans)
    fingers = sorted((item.transformed(trans) for item in draw._local_boxes(cell, "GatPoly")
                      if item.height() > active.height()), key=lambda item: item.left)
    strips = sorted((item.transformed(trans) for item in draw._local_boxes(cell, "Metal1")
                     if item.height() >= active.height() - 1e-6), key=lambda item: item.left)
    if len(fingers) != spec["ng"] or len(strips) != spec["ng"] + 1:
        raise RuntimeError("unexpected nmos PCell: %d strips, %d fingers" % (len(strips), len(fingers)))

    bands = []
    for edge, sign in ((active.bottom, -1), (active.top, 1)):
        inner = edge + sign * STRAP_GAP
        outer = inner + sign * draw.POLY_STRAP
        draw.rect(top, "GatPoly", fingers[0].left, inner, fingers[-1].right, outer)
        near, far = (edge + sign * offset for offset in FINGER_PAD)
        for left, right in zip(strips, strips[1:]):
            pad = draw.rect(top, "Metal1", left.right + 0.18, near, right.left - 0.18, far)
            contact_row(top, pad, (inner + outer) / 2)
            via_row(top, "Via1", pad.left, pad.right, pad.center().y)
        for strip in strips:
            draw.rect(top, "Metal1", strip.left, edge, strip.right, edge + sign * STRIP_REACH)
        bands.append(draw.box(active.left, edge + sign * 0.6, active.right, edge + sign * (0.6 - GATE_BAND)))
    return {"gates": bands, "active": active, "left": active.left, "right": active.right}


def cut_slits(top, levels):
    """Rows of 20 by 3 um slits at the given heights in the Metal5 and TopMetal1 sheets, so that no
    bare sheet is 30 um wide (Slt.c). Each slit is clipped 1 um inside its metal (Slt.f), 0.6 um
    from MIM (Slt.g) and 0.3 um from the vias under and over it (Slt.h2), and dropped where less
    than 2.8 um is left (Slt.a)."""
    layout = top.layout()
    dbu = layout.dbu
    mim = db.Region(top.begin_shapes_rec(draw.layer(layout, "MIM")))
    for metal, vias in (("Metal5", ("Via4", "TopVia1")), ("TopMetal1", ("TopVia1",))):
        sheet = db.Region(top.begin_shapes_rec(draw.layer(layout, metal)))
        sheet.merge()
        allowed = sheet.sized(int(round(-1.0 / dbu))) - mim.sized(int(round(0.6 / dbu)))
        for via in vias:
            allowed -= db.Region(top.begin_shapes_rec(draw.layer(layout, via))).sized(int(round(0.3 / dbu)))
        right = sheet.bbox().to_dtype(dbu).right
        grid = db.Region()
        for y in levels:
            x = 1.3
            while x < right:
                grid.insert(draw.box(x, y - SLIT[1] / 2, x + SLIT[0], y + SLIT[1] / 2).to_itype(dbu))
                x += SLIT_PITCH
        # an opening by half the minimum width drops the teeth left between vias
        half = int(round(1.4 / dbu))
        slits = (grid & allowed).sized(-half).sized(half) & allowed
        top.shapes(draw.layer(layout, metal, draw.SLIT_PURPOSE)).insert(slits)


def vss_block(top, left, right, bottom):
    """Ptap in a Metal1 block, stacked on Metal2 to Metal4 and joined to the Metal5 sheet."""
    block = draw.box(left, bottom, right, bottom + STRAP_BLOCK)
    draw.tap(top, "ptap", left, block.center().y - 0.39, "%.2fu" % (right - left), "0.78u")
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        draw.rect_box(top, metal, block)
    for via in ("Via1", "Via2", "Via3"):
        via_field(top, via, block, 0.6)
    via_field(top, "Via4", block, 1.0)


def draw_output_capacitor(layout, name, spec):
    """A cmim grid with the top plates in one TopMetal1 sheet and the bottom plates in one Metal5
    sheet, over rows of NMOS that make the thin-oxide capacitor XMC. A sense wire leaves the
    centre of the array through a notch in the sheet and reaches the bottom edge, touching the
    sheet only at the centre. The larger of the grid and the MOS rows sets the cell's size, and
    the other is centred in it."""
    top = layout.create_cell(name)
    xs, ys, grid_width, grid_height = mim_grid(*spec["mim"])
    finger = float(spec["w"][:-1]) / spec["ng"]
    rows = spec["rows"]
    if spec["ends"] == 1:
        steps = [DRAIN_STEP if index % 2 == 0 else SOURCE_STEP for index in range(len(rows) + 1)]
    else:
        steps = [SOURCE_STEP] * (len(rows) + 1)
    span = len(rows) * finger + sum(steps[1:-1])
    width = mim_grid(*CAPACITORS[spec["width"]]["mim"])[2] if "width" in spec else grid_width
    height = max(grid_height, round(span + 2 * MOS_MARGIN, 2))

    # CMIM GRID
    side = spec["mim"][2]
    dx, dy = (width - grid_width) / 2, (height - grid_height) / 2
    xs = [dx + x for x in xs]
    ys = [dy + y for y in ys]
    for x in xs:
        for y in ys:
            draw.cmim(top, x, y, "%gu" % side, "%gu" % side)

    # BOTTOM PLATES
    plate = draw.rect(top, "Metal5", -0.6, -0.6, width + 0.6, height + 0.6)
    draw.port(top, "VSS", "Metal5", draw.box(plate.left, plate.bottom, plate.right, plate.bottom + 0.6))

    # MOS CAPACITOR
    # With one strap a row, rows come in mirrored pairs that share the strap-side ptap, and the
    # pairs meet across a ptap at the free ends, so every finger has a tap at both ends. With a
    # strap at each end every gap is a strap-side one.
    bottom = round((height - span) / 2, 2)
    moscap = []
    for index, count in enumerate(rows):
        row_width = (count - 1) * spec["pitch"] + spec["body"] + spec["overhang"]
        x0 = round((width - row_width) / 2 + spec["overhang"], 2)
        if spec["ends"] == 1:
            mirror = index % 2 == 0
            y = bottom + finger if mirror else bottom
            moscap.append(moscap_row(top, x0, y, count, mirror, spec))
        else:
            moscap.append(gated_twice_row(top, x0, bottom, spec))
        bottom += finger + steps[index + 1]

    # VSS mesh
    left = min(row["left"] for row in moscap) - 1.0
    right = max(row["right"] for row in moscap) + 1.0
    vss_block(top, left, right, moscap[0]["active"].bottom - (steps[0] - STRAP_BLOCK) / 2 - STRAP_BLOCK)
    for index, row in enumerate(moscap):
        vss_block(top, left, right, row["active"].top + (steps[index + 1] - STRAP_BLOCK) / 2)

    # VOUT mesh
    # Each band leaves the Metal5 sheet at both sides, where a stack and a TopMetal1 strap take
    # it to the top-plate sheet. Each strap stays 2.6 um or more from the gaps between MIM
    # plates, because a TopMetal1 edge facing a MIM edge from outside must keep 0.6 um (MIM.e).
    for band in (band for row in moscap for band in row["gates"]):
        draw.rect_box(top, "Metal2", band)
        draw.rect_box(top, "Metal3", band)
        via_field(top, "Via2", band, 1.0)
        via_field(top, "Via3", band, 1.0)
        draw.rect(top, "Metal4", -TIE_X - 0.6, band.bottom, width + TIE_X + 0.6, band.top)
        y = band.center().y
        for x, edge in ((-TIE_X, 1.3), (width + TIE_X, width - 1.3)):
            stack(top, "Metal4", "TopMetal1", x, y)
            draw.rect(top, "TopMetal1", x, y - SENSE_WIDTH / 2, edge, y + SENSE_WIDTH / 2)

    # TOP PLATES AND SENSE WIRE
    # The notch is exactly the column gap, 1.64 um (TM1.b) either side of the wire. Its sides lie
    # on the MIM edges and its end on the lower edge of the upper middle row, because a
    # TopMetal1 edge facing a MIM edge from outside must keep 0.6 um (MIM.e).
    half = spec["mim"][0] // 2
    xc = xs[half] - SENSE_GAP / 2
    yc = ys[spec["mim"][1] // 2]
    notch = SENSE_WIDTH / 2 + TM1_SPACE
    sheet_bottom, sheet_top = 0.3, height - 0.3
    draw.rect(top, "TopMetal1", 0.3, yc, width - 0.3, sheet_top)
    draw.rect(top, "TopMetal1", 0.3, sheet_bottom, xc - notch, yc)
    draw.rect(top, "TopMetal1", xc + notch, sheet_bottom, width - 0.3, yc)
    draw.rect(top, "TopMetal1", xc - SENSE_WIDTH / 2, plate.bottom, xc + SENSE_WIDTH / 2, yc)

    # SLITS
    # Where the cmim grid leaves the sheets bare, rows of slits a third of a finger apart sit over
    # every MOS row, so that rows meet across a VSS block 27.5 um apart, and one row runs along
    # each sheet edge, where the regulator's VOUT strap joins the sheet.
    if spec.get("slits"):
        count = math.ceil(finger / SLIT_PITCH)
        levels = [row["active"].bottom + finger * (index + 0.5) / count for row in moscap for index in range(count)]
        edge = 1.0 + SLIT[1] / 2
        cut_slits(top, [sheet_bottom + edge] + levels + [sheet_top - edge])

    draw.port(top, "VOUT", "TopMetal1", draw.box(0.3, sheet_top - 2.0, width - 0.3, sheet_top))
    draw.port(top, "VOUT", "TopMetal1", draw.box(xc - SENSE_WIDTH / 2, yc - SENSE_WIDTH,
                                                 xc + SENSE_WIDTH / 2, yc))
    draw.port(top, "VOUT", "TopMetal1", draw.box(xc - SENSE_WIDTH / 2, plate.bottom,
                                                 xc + SENSE_WIDTH / 2, plate.bottom + 1.0))
    return top


CAPACITORS = {"gelroot_cout": COUT, "gelroot_cout_la": COUT_LA}


def draw_gelroot_cout(layout):
    return draw_output_capacitor(layout, "gelroot_cout", COUT)


def draw_gelroot_cout_la(layout):
    return draw_output_capacitor(layout, "gelroot_cout_la", COUT_LA)


TRACK_WIDTH = 0.4  # Metal2 tracks and Metal3 risers, as wide as a via pad
TRACK_PITCH = 0.8
TRACK_CLEAR = 0.55  # device bus edge to the centre of the first track


# TRACK BANDS
class Band:
    """A row of strapped devices with Metal2 tracks under and over it.

    Gates and sources reach the tracks under the row, drains the tracks over it,
    each by a Metal1 stub and one Via1. Tracks run across the whole column.
    """

    def __init__(self, top, kind, y, below, above, left, right):
        self.top = top
        self.kind = kind
        self.y = y
        self.left = left
        self.right = right
        self.devices = []
        self.below = list(below)
        self.above = list(above)
        self.tracks = {}

    def place(self, x, w, l, gate=None, source=None, drain=None, diode=False):
        device = draw.mos(self.top, self.kind, x, self.y, w, l, 1)
        device["nets"] = {"gate": gate, "source": source, "drain": None if diode else drain}
        device["diode"] = diode
        self.devices.append(device)
        return device

    def finish(self):
        bus_bottom = min(device["source"].bottom for device in self.devices)
        bus_top = max(device["drain"].top for device in self.devices)
        for index, net in enumerate(self.below):
            self.tracks.setdefault(net, []).append(bus_bottom - TRACK_CLEAR - index * TRACK_PITCH)
        for index, net in enumerate(self.above):
            self.tracks.setdefault(net, []).append(bus_top + TRACK_CLEAR + index * TRACK_PITCH)
        for net, levels in self.tracks.items():
            for level in levels:
                draw.rect(self.top, "Metal2", self.left, level - TRACK_WIDTH / 2,
                          self.right, level + TRACK_WIDTH / 2)
        for device in self.devices:
            for terminal, net in device["nets"].items():
                if net is not None:
                    self.stub(device[terminal], net, terminal == "drain")
            if device["diode"]:
                gate, drain = device["gate"], device["drain"]
                draw.rect(self.top, "Metal1", gate.left, drain.bottom, drain.right, drain.top)
                draw.rect(self.top, "Metal1", gate.left, gate.bottom, gate.right, drain.top)

    def track(self, net, index=0):
        return self.tracks[net][index]

    def stub(self, terminal, net, upward):
        levels = [level for level in self.tracks[net]
                  if (level > terminal.top) == upward]
        level = min(levels, key=lambda value: abs(value - terminal.center().y))
        x = terminal.center().x
        if upward:
            draw.rect(self.top, "Metal1", terminal.left, terminal.bottom, terminal.right, level)
        else:
            draw.rect(self.top, "Metal1", terminal.left, level, terminal.right, terminal.top)
        draw.via_stack(self.top, "Metal1", "Metal2", x, level)

    def bottom(self):
        return min(min(levels) for levels in self.tracks.values()) - TRACK_WIDTH / 2

    def ceiling(self):
        return max(max(levels) for levels in self.tracks.values()) + TRACK_WIDTH / 2


def riser(top, x, levels, bottom=None, ceiling=None):
    """Metal3 riser at x through the given Metal2 track levels, with a Via2 at each."""
    low = min(levels) if bottom is None else min(bottom, min(levels))
    high = max(levels) if ceiling is None else max(ceiling, max(levels))
    shape = draw.rect(top, "Metal3", x - TRACK_WIDTH / 2, low - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, high + TRACK_WIDTH / 2)
    for level in levels:
        draw.via_stack(top, "Metal2", "Metal3", x, level)
    return shape


def dummy_tie(top, device, ptap_side):
    """Gate, source and drain of a dummy tied on Metal1 to a ptap at its outer side."""
    gate, source, drain = device["gate"], device["source"], device["drain"]
    active = device["active"]
    if ptap_side < 0:
        tap_x = active.left - 1.98
    else:
        tap_x = drain.right + 0.5
    tap_y = source.bottom - 0.05
    metal = draw.tap(top, "ptap", tap_x, tap_y, "0.78u", "0.78u")
    left = min(metal.left, gate.left)
    right = max(metal.right, drain.right)
    draw.rect(top, "Metal1", left, source.bottom, right, source.top)
    draw.rect(top, "Metal1", gate.left, source.top, gate.right, gate.bottom + 0.01)
    draw.rect(top, "Metal1", drain.left, source.bottom, drain.right, drain.top)
    return metal


def ptap_on(top, x, level):
    """ptap centred on a Metal2 track, joined to it by one Via1."""
    metal = draw.tap(top, "ptap", x - 0.39, level - 0.39, "0.78u", "0.78u")
    draw.via_stack(top, "Metal1", "Metal2", x, level)
    return metal


# ERROR AMPLIFIER
INPUT_PITCH = 3.6
INPUT_ROWS = ("RFRPFRFR", "RFRFPRFR")  # the second row is the first turned through 180 degrees
INPUT_NETS = {"R": ("VREF", "FA"), "P": ("VREP", "FB"), "F": ("VFB", "FB")}

MIRROR_ORDER = "ABBA"
CC_ROWS = 2
CC_COLUMNS = 3  # six 4 pF units of Cc

RISERS = {  # Metal3 riser of every net, x in um
    "VIN": 2.0, "VREF": 3.6, "VREP": 5.2, "VFB": 6.8, "VSET": 8.4,
    "VBN": 10.0, "VBP": 11.6, "VCP": 13.2, "VSS": 14.8,
    "TAIL": 18.4, "FA": 20.0, "FB": 21.6, "MA": 23.2, "MB": 24.8,
    "SA": 26.4, "SB": 28.0,
}
PORTS = ["VIN", "VREF", "VREP", "VFB", "VSET", "VBN", "VBP", "VCP", "VSS"]


def pair_band(top, kind, y, w, l, pitch, nets_a, nets_b, below, above, left, right):
    """Interdigitated pair as four half-width devices in the order ABBA, centred in the column."""
    band = Band(top, kind, y, below, above, left, right)
    span = pitch * (len(MIRROR_ORDER) - 1)
    start = (left + right) / 2 - span / 2 - 1.0
    for index, name in enumerate(MIRROR_ORDER):
        gate, source, drain = nets_a if name == "A" else nets_b
        band.place(start + index * pitch, w, l, gate, source, drain)
    return band


def stacked(band, below, margin=0.0):
    """Device origin of the next band up, whose lowest of `below` tracks clears this band's highest."""
    return band.ceiling() + 0.3 + TRACK_WIDTH / 2 + (below - 1) * TRACK_PITCH + TRACK_CLEAR + 1.15 + margin


def draw_gelroot_ea(layout):
    top = layout.create_cell("gelroot_ea")
    left, right = 0.0, 39.5
    array_x = 2.6

    # TAIL BAND
    tail_y = 5.0
    tail = Band(top, "nmos", tail_y, ["VBN", "VSS"], [], left, right)
    tail_device = tail.place(array_x + 4 * INPUT_PITCH + 0.2, "2.1u", "1u", "VBN", "VSS", None)
    tail.finish()
    for x in (1.0, 8.0, 24.0, 31.0, 38.4):
        ptap_on(top, x, tail.track("VSS"))

    # INPUT ARRAY
    rows = []
    row_y = tail_device["drain"].top + 0.2 + TRACK_CLEAR + 3 * TRACK_PITCH + 1.15 + 0.3
    for pattern in INPUT_ROWS:
        row = Band(top, "nmos", row_y, ["TAIL", "VREF", "VREP", "VFB"], ["FA", "FB"], left, right)
        ends = [row.place(array_x, "1u", "2u")]
        for index, name in enumerate(pattern):
            gate, drain = INPUT_NETS[name]
            row.place(array_x + (index + 1) * INPUT_PITCH, "1u", "2u", gate, "TAIL", drain)
        ends.append(row.place(array_x + (len(pattern) + 1) * INPUT_PITCH, "1u", "2u"))
        row.finish()
        dummy_tie(top, ends[0], -1)
        dummy_tie(top, ends[1], 1)
        rows.append(row)
        row_y = stacked(row, 4)

    # The tail drain rises to the TAIL track of the first row.
    drain = tail_device["drain"]
    level = rows[0].track("TAIL")
    draw.rect(top, "Metal1", drain.left, drain.bottom, drain.right, level)
    draw.via_stack(top, "Metal1", "Metal2", drain.center().x, level)

    # MIRROR LOAD
    y = stacked(rows[1], 2)
    lower = pair_band(top, "nmos", y, "1.5u", "3.4u", 5.4, ("MB", "VSS", "SA"), ("MB", "VSS", "SB"),
                      ["MB", "VSS"], ["SA", "SB"], left, right)
    lower.finish()
    for x in (1.0, 6.0, 33.5, 38.4):
        ptap_on(top, x, lower.track("VSS"))

    y = stacked(lower, 3)
    upper = pair_band(top, "nmos", y, "2u", "0.5u", 2.6, ("MA", "SA", "MB"), ("MA", "SB", "VSET"),
                      ["MA", "SA", "SB"], ["MB", "VSET"], left, right)
    upper.finish()

    # CASCODES
    y = stacked(upper, 3, 1.2)
    cascode = pair_band(top, "pmos", y, "4u", "0.5u", 2.6, ("VCP", "FA", "MA"), ("VCP", "FB", "VSET"),
                        ["VCP", "FA", "FB"], ["MA", "VSET"], left, right)
    cascode.finish()

    # FOLDING SOURCES
    y = stacked(cascode, 2)
    folding = pair_band(top, "pmos", y, "4.4u", "2u", 4.0, ("VBP", "VIN", "FA"), ("VBP", "VIN", "FB"),
                        ["VBP", "VIN"], ["FA", "FB"], left, right)
    folding.finish()

    # WELL ON VIN
    taps = []
    for x in (4.0, 35.5):
        level = folding.track("VIN")
        metal = draw.tap(top, "ntap", x - 0.5, level - 0.5, "1u", "1u")
        draw.via_stack(top, "Metal1", "Metal2", x, level)
        taps.append(metal)
    well_bottom = min(device["outline"].bottom for device in cascode.devices) - 0.4
    well_top = folding.ceiling() + 0.3
    draw.rect(top, "NWell", left + 0.5, well_bottom, right - 0.5, well_top)

    # RESISTOR
    resistor_x = left - 2.6
    resistor_y = tail.bottom() - 0.8
    resistor = draw.rppd(top, resistor_x, resistor_y, "0.5u", "60u")
    heads = {"MB": resistor["minus"], "MA": resistor["plus"]}
    for net, head in heads.items():
        x = head.center().x
        level = head.center().y
        draw.via_stack(top, "Metal1", "Metal2", x, level)
        draw.rect(top, "Metal2", x, level - TRACK_WIDTH / 2, RISERS[net], level + TRACK_WIDTH / 2)
    extra = {"MA": [heads["MA"].center().y], "MB": [heads["MB"].center().y]}

    # RISERS
    bands = [tail, rows[0], rows[1], lower, upper, cascode, folding]
    levels = {}
    for band in bands:
        for net, values in band.tracks.items():
            levels.setdefault(net, []).extend(values)
    for net, values in extra.items():
        levels[net].extend(values)
    bottom = resistor["minus"].bottom - 2.4
    cap_level = max(folding.ceiling(), resistor["plus"].top) + 4.0  # XCR lower edge
    for net, x in RISERS.items():
        low = bottom if net in PORTS else None
        high = cap_level - 2.5 if net in ("VREF", "VSS") else None
        riser(top, x, levels[net], low, high)

    # REFERENCE CAPACITOR
    reference = draw.cmim(top, 1.0, cap_level, "36.5u", "36.5u")
    pads = draw.via_stack(top, "Metal3", "TopMetal1", RISERS["VREF"], cap_level - 2.5)
    strap = pads["TopMetal1"]
    draw.rect(top, "TopMetal1", strap.left, strap.bottom, strap.right, reference["plus"].bottom + 1.0)
    draw.via_stack(top, "Metal3", "Metal5", RISERS["VSS"], cap_level - 2.5)
    draw.rect(top, "Metal5", RISERS["VSS"] - 0.31, cap_level - 2.5, RISERS["VSS"] + 0.31,
              reference["minus"].bottom + 0.5)

    # COMPENSATION CAPACITOR
    cap_x = right + 4.0
    cap_y = bottom + 0.6
    side = 51.6
    gap = 3.0
    plates = []
    for row in range(CC_ROWS):
        for column in range(CC_COLUMNS):
            plates.append(draw.cmim(top, cap_x + column * (side + gap), cap_y + row * (side + gap),
                                    "51.6u", "51.6u"))
    middle = side / 2
    for row in range(CC_ROWS):
        y = cap_y + row * (side + gap) + middle
        for column in range(CC_COLUMNS - 1):
            x = cap_x + column * (side + gap) + side
            draw.rect(top, "TopMetal1", x - 1.0, y - 2.0, x + gap + 1.0, y + 2.0)
            draw.rect(top, "Metal5", x - 1.0, y + 8.0, x + gap + 1.0, y + 11.0)
    for column in range(CC_COLUMNS):
        x = cap_x + column * (side + gap) + middle
        for row in range(CC_ROWS - 1):
            y = cap_y + row * (side + gap) + side
            draw.rect(top, "TopMetal1", x - 2.0, y - 1.0, x + 2.0, y + gap + 1.0)
            draw.rect(top, "Metal5", x + 8.0, y - 1.0, x + 11.0, y + gap + 1.0)

    # VSET and VSS over to the capacitor on Metal4
    feed_x = cap_x - 2.5
    vset_level = upper.track("VSET")
    vss_level = lower.track("VSS")
    for net, level, metal in (("VSET", vset_level, "TopMetal1"), ("VSS", vss_level, "Metal5")):
        draw.via_stack(top, "Metal3", "Metal4", RISERS[net], level)
        draw.rect(top, "Metal4", RISERS[net], level - TRACK_WIDTH / 2, feed_x, level + TRACK_WIDTH / 2)
        pads = draw.via_stack(top, "Metal4", metal, feed_x, level)
        landing = pads[metal]
        draw.rect(top, metal, landing.left, landing.bottom, cap_x + 1.0, landing.top)

    # PORTS
    for net in PORTS:
        x = RISERS[net]
        draw.port(top, net, "Metal3", draw.box(x - TRACK_WIDTH / 2, bottom - TRACK_WIDTH / 2,
                                               x + TRACK_WIDTH / 2, bottom + 0.6))

    # ORIGIN AT THE LOWER LEFT CORNER
    outline = top.dbbox()
    top.transform(db.DTrans(-outline.left, -outline.bottom))
    return top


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


def edge_port(top, name, metal, shape, side, depth=0.6):
    """Pin on the last `depth` um of a wire that ends on a cell edge."""
    if side == "left":
        pin = draw.box(shape.left, shape.bottom, shape.left + depth, shape.top)
    elif side == "right":
        pin = draw.box(shape.right - depth, shape.bottom, shape.right, shape.top)
    elif side == "bottom":
        pin = draw.box(shape.left, shape.bottom, shape.right, shape.bottom + depth)
    else:
        pin = draw.box(shape.left, shape.top - depth, shape.right, shape.top)
    draw.port(top, name, metal, pin)


def poly_resistor(top, kind, x, y, w, l, rotation=0):
    """rppd or rhigh PCell, straight; returns its two Metal1 heads in top coordinates."""
    params = {"w": w, "l": l, "b": "0"}
    if kind == "rhigh":
        params["ps"] = "0.18u"
    cell, trans = draw.pcell(top, kind, params, x, y, rotation)
    heads = sorted(draw._local_boxes(cell, "Metal1"), key=lambda item: item.bottom)
    return {"minus": heads[0].transformed(trans), "plus": heads[-1].transformed(trans)}


def well_tap(top, device, x, y):
    """ntap under a PMOS, joined to its source bus on Metal1."""
    metal = draw.tap(top, "ntap", x, y, "1u", "1u")
    source = device["source"]
    draw.rect(top, "Metal1", metal.left, metal.top - 0.05, metal.right, source.bottom + 0.01)
    return metal


# DEVICE ROWS
class Row(Band):
    """Single-finger NMOS at a fixed pitch with Metal2 tracks under and over them.

    Gates and sources drop to the tracks under the row and drains rise to the
    tracks over it, each by a Metal1 stub and one Via1. A diode is closed on
    Metal1 round the left side of its own finger instead.
    """

    def __init__(self, top, y, below, above, left, right):
        super().__init__(top, "nmos", y, below, above, left, right)


def row_origin(below_row, below_count, device_bottom=1.15):
    """Device origin of the next row up, whose lowest track clears the row under it."""
    return (below_row.ceiling() + 0.25 + TRACK_WIDTH / 2 + (below_count - 1) * TRACK_PITCH
            + TRACK_CLEAR + device_bottom)


# FVF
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
    tap8 = well_tap(top, m8, s8.center().x - 0.5, -3.0)
    well = (m8["outline"] + tap8).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", well)

    # NODE X
    # M9, M8 and the resistor head meet on Metal1 over the gap between the two devices.
    d8, d9 = m8["drain"], m9["drain"]
    draw.rect(top, "Metal1", d9.right - 0.2, d9.bottom, d9.right, d8.top)
    draw.rect(top, "Metal1", d9.right - 0.2, d8.bottom, d8.left, d8.top)
    head_x = (m9["active"].right + m8["outline"].left) / 2
    shelf = poly_resistor(top, "rppd", head_x - 0.25, 4.2, "0.5u", "16.5u", rotation=90)
    near = shelf["minus"]
    draw.rect(top, "Metal1", near.left, d8.bottom, near.right, near.top)
    stack(top, "Metal1", "Metal2", d8.right - 0.2, d8.center().y)
    x_wire = draw.rect(top, "Metal2", d8.right - 0.4, d8.center().y - 0.2, edge, d8.center().y + 0.2)
    edge_port(top, "X", "Metal2", x_wire, "right")

    # XRC up to the top plates
    far = shelf["plus"]
    fx, fy = centre(far)
    pads = stack(top, "Metal1", "TopMetal1", fx, fy)
    landing = pads["TopMetal1"]
    draw.rect(top, "TopMetal1", landing.left, landing.bottom, landing.right, cap_y + 2.0)

    # VSET along the bottom to the right edge
    gx, gy = centre(m8["gate"])
    stack(top, "Metal1", "Metal2", gx, gy)
    vset_y = -1.8
    vset = path(top, "Metal2", [(gx, gy), (gx, vset_y), (edge - 0.2, vset_y)], 0.4)[1]
    edge_port(top, "VSET", "Metal2", vset, "right")

    # VOUT from the well tap up to the bottom plates
    tx, ty = centre(tap8)
    stack(top, "Metal1", "Metal3", tx, ty)
    rise_x = s8.right - 0.2
    path(top, "Metal3", [(tx, ty), (rise_x, ty), (rise_x, cap_y - 0.3)], 0.4)
    stack(top, "Metal3", "Metal5", rise_x, cap_y - 0.3)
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
    via_row(top, "Via1", vss.left, vss.right, rail.center().y)
    edge_port(top, "VSS", "Metal2", vss, "bottom")

    g9x, g9y = centre(m9["gate"])
    stack(top, "Metal1", "Metal2", g9x, g9y)
    vbn = path(top, "Metal2", [(g9x, g9y), (g9x, -1.8), (g9x - 2.0, -1.8), (g9x - 2.0, bottom + 0.2)], 0.4)[-1]
    edge_port(top, "VBN", "Metal2", vbn, "bottom")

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
    ptap_on(top, right - 1.0, clamp.track("VSS"))
    ptap_on(top, right - 15.0, clamp.track("VSS"))
    vss_y = clamp.track("VSS")
    stack(top, "Metal2", "Metal3", right - 0.4, vss_y)
    path(top, "Metal3", [(right - 0.4, vss_y), (vss.left + 1.5, vss_y)], 0.4)
    stack(top, "Metal2", "Metal3", vss.left + 1.5, vss_y)

    vset_x = right - 0.6
    riser(top, vset_x, [clamp.track("VSET")], -1.0)
    path(top, "Metal3", [(vset_x, -1.0), (gx, -1.0)], 0.4)
    stack(top, "Metal2", "Metal3", gx, -1.0)

    mi = draw.mos(top, "pmos", right - 22.0, 0.0, "1u", "0.13u", 1)
    tap_mi = well_tap(top, mi, mi["source"].center().x - 0.5, -3.0)
    draw.rect_box(top, "NWell", (mi["outline"] + tap_mi).enlarged(0.6, 0.6))
    l_x = clamp.left + 0.3
    riser(top, l_x, clamp.tracks["L"])
    mdx, mdy = centre(mi["drain"])
    stack(top, "Metal1", "Metal3", mdx, mdy)
    path(top, "Metal3", [(mdx, mdy), (l_x, mdy)], 0.4)

    # X along the middle of the row to MI's gate
    mgx, mgy = centre(mi["gate"])
    x_level = d9.center().y
    stack(top, "Metal1", "Metal2", d9.left + 0.2, x_level)
    stack(top, "Metal1", "Metal2", mgx, mgy)
    path(top, "Metal2", [(d9.left + 0.2, x_level), (mgx, x_level), (mgx, mgy)], 0.4)

    # VOUT from MI's source up to the bottom plates
    source = mi["source"]
    vout_x = mi["outline"].left - 1.2
    draw.rect(top, "Metal1", vout_x - 0.2, source.bottom, source.left + 0.1, source.top)
    draw.rect(top, "Metal1", vout_x - 0.2, source.bottom, vout_x + 0.2, cap_y - 0.1)
    stack(top, "Metal1", "Metal5", vout_x, cap_y - 0.3)
    return top


# BUFFER
PASS_PITCH = 15.6


def draw_gelroot_buffer(layout):
    """d1 sits at the left edge, drawn and strapped as a unit of gelroot_pass. With the buffer's
    origin at (62.4, 0) in gelroot_pass, d1 fills the free slot at the end of that array.

    The NMOS mirrors are two rows of single fingers over the PMOS row, joined by Metal3 risers,
    and the floor resistor is five straight rhigh segments in series at the right edge.
    """
    top = layout.create_cell("gelroot_buffer")

    # PMOS ROW
    d1 = draw.mos(top, "pmos", 0.0, 0.0, "208u", "0.13u", 26)
    b1s = draw.mos(top, "pmos", PASS_PITCH, 0.0, "1.2u", "0.13u", 1)
    b1 = draw.mos(top, "pmos", 20.2, 0.0, "32u", "0.13u", 4)

    # d1 straps as in the pass array
    gate_y = centre(d1["gate"])[1]
    source_y2 = STRAP_SOURCE[1]
    drain_y1, drain_y2 = STRAP_DRAIN
    source, drain = d1["source"], d1["drain"]
    tap_d1 = strap_pass_unit(top, d1, ("Via1",))

    # VIN well, shared by d1 and b1s
    vin_well = (d1["outline"] + b1s["outline"] + tap_d1).enlarged(0.6, 0.6)
    draw.rect_box(top, "NWell", vin_well)

    # VG line and diode
    gx, gy = centre(d1["gate"])
    stack(top, "Metal1", "Metal2", gx, gy)
    vg = draw.rect(top, "Metal2", vin_well.left, gate_y - 0.15, d1["active"].right, gate_y + 0.15)
    draw.rect(top, "Metal2", gx - 0.2, gate_y - 0.15, gx + 0.2, drain_y2)
    draw.rect(top, "Metal2", gx - 0.2, drain_y1, drain.left, drain_y2)
    edge_port(top, "VG", "Metal2", vg, "left")

    # VIN rail
    vin = draw.box(source.left, source_y2, b1s["outline"].right + 0.2, source_y2 - 4.0)
    for metal in ("Metal3", "Metal4"):
        draw.rect_box(top, metal, vin)
    # Via3 sits on the grid of the pass array's VIN rail, so that both fields coincide
    # where d1 fills the slot at the end of that array.
    via_grid(top, "Via3", vin, 0.6, 0.515, -4.65)
    edge_port(top, "VIN", "Metal4", vin, "bottom")
    bottom = vin.bottom
    sx, sy = centre(b1s["source"])
    draw.rect(top, "Metal1", sx - 0.08, -1.8, sx + 0.08, sy)
    stack(top, "Metal1", "Metal3", sx, -1.6)

    # X to both gates
    xs, ys = centre(b1s["gate"])
    xb, yb = centre(b1["gate"])
    stack(top, "Metal1", "Metal2", xs, ys)
    stack(top, "Metal1", "Metal2", xb, yb)
    draw.rect(top, "Metal2", xs - 0.2, ys - 0.2, xb + 0.2, ys + 0.2)
    x_port = (vin_well.right + b1["outline"].left - 0.6) / 2
    x_wire = draw.rect(top, "Metal2", x_port - 0.2, bottom, x_port + 0.2, ys)
    edge_port(top, "X", "Metal2", x_wire, "bottom")

    # VOUT well under b1
    tap_b1 = well_tap(top, b1, b1["source"].center().x - 0.5, -3.0)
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
    ptap_on(top, left + 0.7, mirror.track("VSS"))
    ptap_on(top, mirror.devices[-1]["active"].right + 1.0, mirror.track("VSS"))
    ptap_on(top, left + 0.7, start.track("VSS"))
    ptap_on(top, right - 0.7, start.track("VSS"))

    # RISERS
    vg_x = centre(drain)[0]
    riser(top, vg_x, [drain_y1 + 0.25, mirror.track("VG"), start.track("VG")])

    s_x = centre(b1s["drain"])[0]
    draw.rect(top, "Metal1", b1s["drain"].left, b1s["drain"].bottom, b1s["drain"].right, 2.6)
    stack(top, "Metal1", "Metal3", s_x, 2.4)
    riser(top, s_x, start.tracks["S"], 2.4)

    n1_x, n1_y = centre(b1["drain"])
    stack(top, "Metal1", "Metal3", n1_x, n1_y)
    riser(top, n1_x, [mirror.track("N1")], n1_y)

    vout_x = vout_well.right + 0.5
    tx, ty = centre(tap_b1)
    stack(top, "Metal1", "Metal3", tx, ty)
    path(top, "Metal3", [(tx, ty), (vout_x, ty)], 0.4)
    vout = riser(top, vout_x, [start.track("VOUT")], bottom + 0.2)
    edge_port(top, "VOUT", "Metal3", vout, "bottom")

    vss_x = vout_x + 1.4
    vss = riser(top, vss_x, [mirror.track("VSS"), start.track("VSS")], bottom + 0.2)
    edge_port(top, "VSS", "Metal3", vss, "bottom")

    # FLOOR RESISTOR
    # Five segments of 11 um in series, which LVS merges into the one 55 um device. They run
    # under the mirror row, to the right of the PMOS row.
    segments = [poly_resistor(top, "rhigh", vss_x + 1.0 + 1.5 * index, -3.4, "0.5u", "11u") for index in range(5)]
    for index in range(4):
        end = "minus" if index % 2 == 0 else "plus"
        a, b = segments[index][end], segments[index + 1][end]
        draw.rect(top, "Metal1", a.left, a.bottom, b.right, a.top)
    # The N1 track lies over the VSS track, so the head climbs to it on Metal3.
    hx, hy = centre(segments[0]["plus"])
    stack(top, "Metal1", "Metal3", hx, hy)
    draw.rect(top, "Metal3", hx - 0.2, hy - 0.2, hx + 0.2, mirror.track("N1") + 0.2)
    stack(top, "Metal2", "Metal3", hx, mirror.track("N1"))
    ex, ey = centre(segments[-1]["minus"])
    stack(top, "Metal1", "Metal2", ex, ey)
    draw.rect(top, "Metal2", vss_x, ey - 0.2, ex + 0.2, ey + 0.2)
    stack(top, "Metal2", "Metal3", vss_x, ey)
    ptap_on(top, vss_x, ey)
    return top


# REGULATOR
# Block origins in the top cell. The pass device is mirrored so that its VOUT rail faces the
# capacitor and the buffer's X pin lands under the X riser between M8 and M7.
COUT_PLACE = db.DTrans(2, False, 271.24, 264.0)     # R180, sense wire leaves at the top
PASS_PLACE = db.DTrans(0, True, 41.995, 296.85)     # mirrored about x
BUFFER_PLACE = PASS_PLACE * db.DTrans(62.4, 0.0)    # d1 in the fifth slot of the pass array
FVF_PLACE = db.DTrans(0, False, 4.6, 311.0)
REPLICA_PLACE = db.DTrans(0, False, 124.6, 311.0)   # M7 at the fvf's M8, wells 1.88 um apart
EA_PLACE = db.DTrans(1, True, 145.0, 266.0)         # M45, ports on the left edge
BIAS_PLACE = db.DTrans(3, False, 129.7, 460.0)      # R270, ports on the left edge

X_RISER = 122.34
CHANNEL = {"VIN": 302.6, "VSS": 303.4, "VBN": 304.2, "VSET": 305.8}
COLUMN = {"VIN": 138.0, "VREF": 138.8, "VREP": 139.6, "VSS": 140.4, "VCP": 141.2,
          "VBP": 142.0, "VBN": 142.8, "VSET": 143.6}
GAP = {"VSS": 122.4, "VBN": 123.2, "VBP": 124.0, "VCP": 124.8}
JOG = {"VSS": 359.8, "VBN": 360.6, "VBP": 361.4, "VCP": 362.2}  # over the replica, under the bias block
VREP_LEVEL = 316.0  # the replica's VREP pin
WIDE = 0.4


def leaf_pins(cell):
    """Pin boxes of a drawn block by port name, in the block's own coordinates."""
    layout = cell.layout()
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != draw.LABEL_PURPOSE:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(info.layer, draw.PIN_PURPOSE)).each()]
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                pins.setdefault(shape.dtext.string, []).extend(item for item in boxes if item.contains(point))
    return pins


def shape_at(cell, metal, point):
    """Bounding box of the merged metal of a block that covers a point, in block coordinates."""
    region = db.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), metal)))
    region.merge()
    probe = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(0.001))
    return region.interacting(probe).bbox().to_dtype(0.001)


def fill(top, via, area, pitch, margin=0.1):
    """Via field over an area with `margin` um of metal around it, centred on the 10 nm grid.

    via_field centres its array on the area, which leaves large fields off the 5 nm grid.
    """
    size = draw.VIA_SIZE[via]
    inner = area.enlarged(-(margin + size / 2 + 0.005), -(margin + size / 2 + 0.005))
    columns = int(inner.width() / pitch) + 1
    rows = int(inner.height() / pitch) + 1
    x0 = round((inner.center().x - (columns - 1) * pitch / 2) / 0.01) * 0.01
    y0 = round((inner.center().y - (rows - 1) * pitch / 2) / 0.01) * 0.01
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * pitch, y0 + row * pitch
            draw.rect(top, via, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def draw_regulator(layout, name, capacitor):
    """The regulator with one of the output capacitors, whose top edge sits where gelroot_cout's
    does, so that every block and wire above it is the same for both."""
    blocks, pins = {}, {}
    for block in ("gelroot_bias", "gelroot_ea", "gelroot_fvf", "gelroot_replica", "gelroot_buffer",
                  "gelroot_pass", capacitor):
        cell = CELLS[block](layout)
        pins[block] = leaf_pins(cell)
        cell.name = block + "_core"
        blocks[block] = cell

    # The blocks' own ports would rename nets once signoff flattens the top (VFB on VOUT, X on
    # the buffer's gate line), so every pin and label layer is emptied before the top's ports.
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (draw.PIN_PURPOSE, draw.LABEL_PURPOSE):
            layout.clear_layer(index)

    top = layout.create_cell(name)
    places = {capacitor: COUT_PLACE, "gelroot_pass": PASS_PLACE, "gelroot_buffer": BUFFER_PLACE,
              "gelroot_fvf": FVF_PLACE, "gelroot_replica": REPLICA_PLACE, "gelroot_ea": EA_PLACE,
              "gelroot_bias": BIAS_PLACE}
    for block, place in places.items():
        top.insert(db.DCellInstArray(blocks[block].cell_index(), place))

    def pin(block, net):
        return places[block] * pins[block][net][0]

    cout_box = COUT_PLACE * blocks[capacitor].dbbox()
    cout_top = cout_box.top
    cell_top = (EA_PLACE * blocks["gelroot_ea"].dbbox()).top

    # VOUT RAIL
    # Metal5 and TopMetal1 over the pass device's drain rail, and a strap as wide as the rail
    # down onto the capacitor's top-plate sheet, 0.9 um inside the capacitor's edge.
    rail = pin("gelroot_pass", "VOUT")
    vout5 = draw.rect(top, "Metal5", rail.left, rail.bottom, 128.6, rail.top)
    fill(top, "Via4", rail, 0.6)
    strap = draw.rect(top, "TopMetal1", rail.left, cout_top - 1.6, rail.right, rail.top)
    fill(top, "TopVia1", rail, 1.0, 0.42)

    # b1 source and M8 join the rail on Metal5
    b1 = pin("gelroot_buffer", "VOUT")
    stack(top, "Metal3", "Metal5", b1.center().x, vout5.center().y)
    m8 = pin("gelroot_fvf", "VOUT")
    draw.rect(top, "Metal5", m8.left, vout5.bottom, m8.right, m8.bottom + 1.0)

    # VIN RAIL
    vin_rail = pin("gelroot_pass", "VIN")
    vin5 = draw.rect(top, "Metal5", vin_rail.left, vin_rail.bottom, 113.0, vin_rail.top)
    fill(top, "Via4", vin5, 0.6)
    fill(top, "TopVia1", draw.box(vin5.left + 0.32, vin5.bottom + 0.32, vin5.right - 0.32, vin5.top), 1.0)
    draw.rect(top, "TopMetal1", 0.0, vin5.bottom, vin5.right, vin5.top + 2.0)
    entry = draw.rect(top, "TopMetal1", 0.0, strap.top + 2.45, 40.0, vin5.top + 2.3)
    draw.port(top, "VIN", "TopMetal1", draw.box(0.0, entry.bottom, 1.0, entry.top))

    # NODE X
    fvf_x = pin("gelroot_fvf", "X").center()
    replica_x = pin("gelroot_replica", "X").center()
    buffer_x = pin("gelroot_buffer", "X")
    path(top, "Metal2", [(fvf_x.x, fvf_x.y), (replica_x.x, fvf_x.y)], WIDE)
    stack(top, "Metal2", "Metal3", X_RISER, fvf_x.y)
    stack(top, "Metal2", "Metal3", X_RISER, buffer_x.top - 0.3)
    path(top, "Metal3", [(X_RISER, buffer_x.top - 0.3), (X_RISER, fvf_x.y)], WIDE)

    # VSET from M8 to M7
    fvf_vset = pin("gelroot_fvf", "VSET").center()
    replica_vset = pin("gelroot_replica", "VSET")
    path(top, "Metal2", [(fvf_vset.x, fvf_vset.y), (replica_vset.center().x, fvf_vset.y)], WIDE)

    # CHANNEL
    # Metal4 tracks between the pass device and the fvf row, reached by Metal2 drops. VIN takes
    # the lowest track and VSET the highest, with the bias lines between them.
    starts = {"VIN": 112.0}
    drops = {"VSET": replica_vset, "VBN": pin("gelroot_fvf", "VBN"), "VSS": pin("gelroot_fvf", "VSS")}
    for net, end in drops.items():
        x = end.center().x
        path(top, "Metal2", [(x, end.bottom), (x, CHANNEL[net])], WIDE)
        stack(top, "Metal2", "Metal4", x, CHANNEL[net])
        starts[net] = x
    replica_vin = pin("gelroot_replica", "VIN").center()
    path(top, "Metal2", [(replica_vin.x, replica_vin.y), (replica_vin.x, CHANNEL["VIN"])], WIDE)
    stack(top, "Metal2", "Metal4", replica_vin.x, CHANNEL["VIN"])
    draw.rect(top, "Metal4", 112.0, vin_rail.top - 0.5, 120.8, CHANNEL["VIN"] + 0.2)
    buffer_vss = pin("gelroot_buffer", "VSS").center()
    path(top, "Metal3", [(buffer_vss.x, buffer_vss.y), (buffer_vss.x, CHANNEL["VSS"])], WIDE)
    stack(top, "Metal3", "Metal4", buffer_vss.x, CHANNEL["VSS"])
    for net, level in CHANNEL.items():
        path(top, "Metal4", [(starts[net], level), (COLUMN[net], level)], WIDE)
        stack(top, "Metal2", "Metal4", COLUMN[net], level)

    # VREP from the replica's right edge
    vrep = pin("gelroot_replica", "VREP")
    path(top, "Metal3", [(vrep.left, VREP_LEVEL), (COLUMN["VREP"], VREP_LEVEL)], WIDE)
    stack(top, "Metal2", "Metal3", COLUMN["VREP"], VREP_LEVEL)

    # the replica's stack takes VBN and VSS from the bias lines over it
    vbn = pin("gelroot_replica", "VBN").center()
    path(top, "Metal2", [(vbn.x, vbn.y), (vbn.x, JOG["VBN"])], WIDE)
    stack(top, "Metal2", "Metal3", vbn.x, JOG["VBN"])
    vss = pin("gelroot_replica", "VSS").center()
    path(top, "Metal3", [(vss.x, vss.y), (vss.x, JOG["VSS"])], WIDE)

    # BIAS LINES
    # down the gap between the fvf capacitors and the bias block, then over the replica to the column
    for net, x in GAP.items():
        end = pin("gelroot_bias", net)
        ex, ey = end.left + 0.3, end.center().y
        stack(top, "Metal2", "Metal3", ex, ey)
        path(top, "Metal3", [(ex, ey), (x, ey)], WIDE)
        stack(top, "Metal2", "Metal3", x, ey)
        path(top, "Metal2", [(x, ey), (x, JOG[net])], WIDE)
        stack(top, "Metal2", "Metal3", x, JOG[net])
        path(top, "Metal3", [(x, JOG[net]), (COLUMN[net], JOG[net])], WIDE)
        stack(top, "Metal2", "Metal3", COLUMN[net], JOG[net])

    # COLUMN
    # Metal2 lines down the left edge of the amplifier, each turned into its port on Metal3
    ea_left = EA_PLACE.disp.x
    vin_tap = 380.0
    ground = cout_top + 3.9
    highs = {"VIN": vin_tap, "VREF": cell_top - 1.1, "VREP": VREP_LEVEL, "VSET": CHANNEL["VSET"]}
    for net, x in COLUMN.items():
        level = pin("gelroot_ea", net).center().y
        low = ground if net == "VSS" else level
        path(top, "Metal2", [(x, low), (x, highs.get(net, JOG.get(net)))], WIDE)
        stack(top, "Metal2", "Metal3", x, level)
        path(top, "Metal3", [(x, level), (ea_left + 0.4, level)], WIDE)

    # bias supply, and the two DC inputs at the top edge
    path(top, "Metal3", [(pin("gelroot_bias", "VIN").left, vin_tap), (COLUMN["VIN"], vin_tap)], WIDE)
    stack(top, "Metal2", "Metal3", COLUMN["VIN"], vin_tap)
    ibias = pin("gelroot_bias", "IBIAS").center()
    path(top, "Metal2", [(ibias.x, ibias.y), (ibias.x, cell_top - 1.1)], WIDE)
    for net, x in (("IBIAS", ibias.x), ("VREF", COLUMN["VREF"])):
        pad = stack(top, "Metal2", "Metal5", x, cell_top - 1.1)["Metal5"]
        draw.rect(top, "Metal5", pad.left, pad.bottom, pad.right, cell_top)
        draw.port(top, net, "Metal5", draw.box(pad.left, cell_top - 0.6, pad.right, cell_top))

    # VSS
    # The capacitor's bottom-plate sheet is the ground of the regulator. The column line and
    # the buffer's ground riser, which carries the d1 current of up to 1.3 mA, drop onto its edge.
    pad = stack(top, "Metal2", "Metal5", COLUMN["VSS"], ground)["Metal5"]
    draw.rect(top, "Metal5", pad.left, cout_top - 0.6, pad.right, pad.top)
    riser = BUFFER_PLACE * shape_at(blocks["gelroot_buffer"], "Metal3", pins["gelroot_buffer"]["VSS"][0].center())
    foot = riser.bottom + 0.8
    draw.via_stack(top, "Metal3", "Metal5", riser.center().x, foot, 1, 2)
    draw.rect(top, "Metal5", riser.center().x - 0.5, cout_top - 0.6, riser.center().x + 0.5, foot + 0.5)

    # SENSE LINE
    # Its own TopMetal1 wire from the centre of the capacitor array to VFB. It drops onto the
    # port's Metal3 inside the amplifier's corner, where that block has no Metal4 or above.
    sense = COUT_PLACE * min(pins[capacitor]["VOUT"], key=lambda item: item.bottom)
    vfb = pin("gelroot_ea", "VFB").center()
    sx = ea_left + 2.0
    half = draw.TOP_MIN_WIDTH / 2
    turn = cout_top + 1.9
    draw.rect(top, "TopMetal1", sense.left, cout_top - 0.6, sense.right, turn + half)
    draw.rect(top, "TopMetal1", sense.left, turn - half, sx + half, turn + half)
    draw.rect(top, "TopMetal1", sx - half, turn - half, sx + half, vfb.y)
    stack(top, "Metal3", "TopMetal1", sx, vfb.y)

    # OUTPUT AND GROUND PORTS
    base = cout_box.bottom
    vout = draw.rect(top, "TopMetal1", 60.0, base, 110.0, base + 3.0)
    draw.port(top, "VOUT", "TopMetal1", draw.box(vout.left, base, vout.right, base + 0.6))
    draw.port(top, "VSS", "Metal5", draw.box(170.0, base, 220.0, base + 0.6))
    return top


def draw_gelroot_ldo(layout):
    return draw_regulator(layout, "gelroot_ldo", "gelroot_cout")


def draw_gelroot_ldo_la(layout):
    return draw_regulator(layout, "gelroot_ldo_la", "gelroot_cout_la")


CELLS = {
    "gelroot_bias": draw_gelroot_bias,
    "gelroot_ea": draw_gelroot_ea,
    "gelroot_fvf": draw_gelroot_fvf,
    "gelroot_replica": draw_gelroot_replica,
    "gelroot_buffer": draw_gelroot_buffer,
    "gelroot_pass": draw_gelroot_pass,
    "gelroot_cout": draw_gelroot_cout,
    "gelroot_cout_la": draw_gelroot_cout_la,
    "gelroot_ldo": draw_gelroot_ldo,
    "gelroot_ldo_la": draw_gelroot_ldo_la,
}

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
