import math

import klayout.db as db

import draw

MIM_SPACE = 0.6    # MIM.b
SENSE_GAP = 4.92   # MIM to MIM beside the sense wire
SENSE_WIDTH = 1.64
TM1_SPACE = 1.64

# MOS capacitor rows
SOURCE_STEP = 3.48     # Activ to Activ across a strap-side ptap
DRAIN_STEP = 2.38      # Activ to Activ across a ptap at the fingers' free ends
STRAP_BLOCK = 1.78     # Metal1 VSS block around every ptap
GATE_BAND = 8.0        # VOUT band from the poly straps over Activ
M1_WIDE_SPACE = 0.22   # M1.e: Metal1 beside a line wider than 0.3 um over a run of more than 1 um
# Metal1 under the fingers, from the Activ edge to M1.e short of the VSS block on the strap side
FINGER_PAD = (0.19, round((SOURCE_STEP - STRAP_BLOCK) / 2 - M1_WIDE_SPACE, 3))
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

# gelroot_cout_la: two by two cmim over six rows of 93 fingers of 36 um by 2 um, each gated
# at both ends, in the footprint width of gelroot_cout. A finger of 36 um keeps its middle
# 19.35 um from the ptaps at its ends (LU.b, 20 um from every part of N+ Activ).
COUT_LA = {
    "mim": (2, 2, 32.4),
    "w": "3348u", "l": "2u", "ng": 93,
    "rows": (1, 1, 1, 1, 1, 1),  # 558 fingers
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

    The pad passes 0.19 um from the end of the drain strip and 0.22 um (M1.e, both wider than
    0.3 um over a run of more than 1 um) from the VSS block, and keeps 0.18 um (M1.b) from the
    two source strips at the Activ sides.
    """
    active = device["active"]
    sign = -1 if mirror else 1
    edge = active.top if mirror else active.bottom
    near, far = (edge - sign * offset for offset in FINGER_PAD)
    pad = draw.rect(top, "Metal1", active.left + 0.41, near, active.right - 0.41, far)
    contact_row(top, pad, device["gate"].center().y)
    draw.via_row(top, "Via1", pad.left, pad.right, pad.center().y)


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
            draw.via_row(top, "Via1", pad.left, pad.right, pad.center().y)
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
        draw.via_field(top, via, block, 0.6)
    draw.via_field(top, "Via4", block, 1.0)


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
        draw.via_field(top, "Via2", band, 1.0)
        draw.via_field(top, "Via3", band, 1.0)
        draw.rect(top, "Metal4", -TIE_X - 0.6, band.bottom, width + TIE_X + 0.6, band.top)
        y = band.center().y
        for x, edge in ((-TIE_X, 1.3), (width + TIE_X, width - 1.3)):
            draw.via_stack(top, "Metal4", "TopMetal1", x, y)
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
    # Where the cmim grid leaves the sheets bare, rows of slits half a finger apart sit over
    # every MOS row, so that rows meet across a VSS block 21.5 um apart, and one row runs along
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
