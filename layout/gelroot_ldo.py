import klayout.db as db

import draw
from gelroot_bias import draw_gelroot_bias
from gelroot_buffer import draw_gelroot_buffer
from gelroot_clamp import draw_gelroot_clamp
from gelroot_cout import draw_gelroot_cout, draw_gelroot_cout_la
from gelroot_ea import draw_gelroot_ea
from gelroot_fvf import draw_gelroot_fvf
from gelroot_pass import draw_gelroot_pass
from gelroot_replica import draw_gelroot_replica

BLOCKS = {
    "gelroot_bias": draw_gelroot_bias,
    "gelroot_ea": draw_gelroot_ea,
    "gelroot_fvf": draw_gelroot_fvf,
    "gelroot_replica": draw_gelroot_replica,
    "gelroot_buffer": draw_gelroot_buffer,
    "gelroot_clamp": draw_gelroot_clamp,
    "gelroot_pass": draw_gelroot_pass,
    "gelroot_cout": draw_gelroot_cout,
    "gelroot_cout_la": draw_gelroot_cout_la,
}

# Block origins in the top cell. The pass device is mirrored so that its VOUT rail faces the
# capacitor and the buffer's X pin lands under the X riser between M8 and M7.
COUT_PLACE = db.DTrans(2, False, 271.24, 264.0)     # R180, sense wire leaves at the top
PASS_PLACE = db.DTrans(0, True, 41.995, 296.85)     # mirrored about x
BUFFER_PLACE = PASS_PLACE * db.DTrans(62.4, 0.0)    # d1 in the fifth slot of the pass array
FVF_PLACE = db.DTrans(0, False, 4.6, 311.0)
REPLICA_PLACE = db.DTrans(0, False, 124.6, 311.0)   # M7 at the fvf's M8, wells 1.88 um apart
EA_PLACE = db.DTrans(1, True, 156.0, 266.0)         # M45, ports on the left edge
BIAS_PLACE = db.DTrans(3, False, 129.7, 460.0)      # R270, ports on the left edge
CLAMP_PLACE = db.DTrans(3, False, 146.0, 322.81)    # R270, ports facing the column, X level with the fvf's X

X_RISER = 122.34
CHANNEL = {"VIN": 302.6, "VSS": 303.4, "VBN": 304.2, "VSET": 305.8}
COLUMN = {"VIN": 138.0, "VREF": 138.8, "VREP": 139.6, "VSS": 140.4, "VCP": 141.2,
          "VBP": 142.0, "VBN": 142.8, "VSET": 143.6}
ENABLE = {"EN": 144.4, "ENB": 145.2}             # column lines right of VSET's
ENABLE_TRACK = {"EN": 305.0, "ENB": 306.6}       # Metal4 over the channel to the buffer
GAP = {"VSS": 122.4, "VBN": 123.2, "VBP": 124.0, "VCP": 124.8}
JOG = {"VSS": 359.8, "VBN": 360.6, "VBP": 361.4, "VCP": 362.2}  # over the replica, under the bias block
VREP_LEVEL = 316.0  # the replica's VREP pin
WIDE = 0.4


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
    for block in ("gelroot_bias", "gelroot_ea", "gelroot_clamp", "gelroot_fvf", "gelroot_replica",
                  "gelroot_buffer", "gelroot_pass", capacitor):
        cell = BLOCKS[block](layout)
        pins[block] = draw.leaf_pins(cell)
        cell.name = block + "_core"
        blocks[block] = cell

    # The blocks' own ports would rename nets once signoff flattens the top (VFB on VOUT, X on
    # the buffer's gate line), so every pin and label layer is emptied before the top's ports.
    draw.clear_ports(layout)

    top = layout.create_cell(name)
    places = {capacitor: COUT_PLACE, "gelroot_pass": PASS_PLACE, "gelroot_buffer": BUFFER_PLACE,
              "gelroot_fvf": FVF_PLACE, "gelroot_replica": REPLICA_PLACE, "gelroot_ea": EA_PLACE,
              "gelroot_bias": BIAS_PLACE, "gelroot_clamp": CLAMP_PLACE}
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
    draw.via_stack(top, "Metal3", "Metal5", b1.center().x, vout5.center().y)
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
    draw.wire(top, "Metal2", [(fvf_x.x, fvf_x.y), (replica_x.x, fvf_x.y)], WIDE)
    draw.via_stack(top, "Metal2", "Metal3", X_RISER, fvf_x.y)
    draw.via_stack(top, "Metal2", "Metal3", X_RISER, buffer_x.top - 0.3)
    draw.wire(top, "Metal3", [(X_RISER, buffer_x.top - 0.3), (X_RISER, fvf_x.y)], WIDE)

    # VSET from M8 to M7
    fvf_vset = pin("gelroot_fvf", "VSET").center()
    replica_vset = pin("gelroot_replica", "VSET")
    draw.wire(top, "Metal2", [(fvf_vset.x, fvf_vset.y), (replica_vset.center().x, fvf_vset.y)], WIDE)

    # CHANNEL
    # Metal4 tracks between the pass device and the fvf row, reached by Metal2 drops. VIN takes
    # the lowest track and VSET the highest, with the bias lines between them. EN and ENB take
    # the two tracks left above VBN and VSET.
    starts = {"VIN": 112.0}
    drops = {"VSET": replica_vset, "VBN": pin("gelroot_fvf", "VBN"), "VSS": pin("gelroot_fvf", "VSS")}
    for net, end in drops.items():
        x = end.center().x
        draw.wire(top, "Metal2", [(x, end.bottom), (x, CHANNEL[net])], WIDE)
        draw.via_stack(top, "Metal2", "Metal4", x, CHANNEL[net])
        starts[net] = x
    replica_vin = pin("gelroot_replica", "VIN").center()
    draw.wire(top, "Metal2", [(replica_vin.x, replica_vin.y), (replica_vin.x, CHANNEL["VIN"])], WIDE)
    draw.via_stack(top, "Metal2", "Metal4", replica_vin.x, CHANNEL["VIN"])
    draw.rect(top, "Metal4", 112.0, vin_rail.top - 0.5, 120.8, CHANNEL["VIN"] + 0.2)
    buffer_vss = pin("gelroot_buffer", "VSS").center()
    draw.wire(top, "Metal3", [(buffer_vss.x, buffer_vss.y), (buffer_vss.x, CHANNEL["VSS"])], WIDE)
    draw.via_stack(top, "Metal3", "Metal4", buffer_vss.x, CHANNEL["VSS"])
    for net, level in CHANNEL.items():
        draw.wire(top, "Metal4", [(starts[net], level), (COLUMN[net], level)], WIDE)
        draw.via_stack(top, "Metal2", "Metal4", COLUMN[net], level)

    # VREP from the replica's right edge
    vrep = pin("gelroot_replica", "VREP")
    draw.wire(top, "Metal3", [(vrep.left, VREP_LEVEL), (COLUMN["VREP"], VREP_LEVEL)], WIDE)
    draw.via_stack(top, "Metal2", "Metal3", COLUMN["VREP"], VREP_LEVEL)

    # the replica's stack takes VBN and VSS from the bias lines over it
    vbn = pin("gelroot_replica", "VBN").center()
    draw.wire(top, "Metal2", [(vbn.x, vbn.y), (vbn.x, JOG["VBN"])], WIDE)
    draw.via_stack(top, "Metal2", "Metal3", vbn.x, JOG["VBN"])
    vss = pin("gelroot_replica", "VSS").center()
    draw.wire(top, "Metal3", [(vss.x, vss.y), (vss.x, JOG["VSS"])], WIDE)

    # BIAS LINES
    # down the gap between the fvf capacitors and the bias block, then over the replica to the column
    for net, x in GAP.items():
        end = pin("gelroot_bias", net)
        ex, ey = end.left + 0.3, end.center().y
        draw.via_stack(top, "Metal2", "Metal3", ex, ey)
        draw.wire(top, "Metal3", [(ex, ey), (x, ey)], WIDE)
        draw.via_stack(top, "Metal2", "Metal3", x, ey)
        draw.wire(top, "Metal2", [(x, ey), (x, JOG[net])], WIDE)
        draw.via_stack(top, "Metal2", "Metal3", x, JOG[net])
        draw.wire(top, "Metal3", [(x, JOG[net]), (COLUMN[net], JOG[net])], WIDE)
        draw.via_stack(top, "Metal2", "Metal3", COLUMN[net], JOG[net])

    # COLUMN
    # Metal2 lines down the left edge of the amplifier, each turned into its port on Metal3
    ea_left = EA_PLACE.disp.x
    vin_tap = 380.0
    ground = cout_top + 3.9
    highs = {"VIN": vin_tap, "VREF": cell_top - 1.1, "VREP": VREP_LEVEL,
             "VSET": pin("gelroot_clamp", "VSET").center().y}
    for net, x in COLUMN.items():
        level = pin("gelroot_ea", net).center().y
        low = ground if net == "VSS" else level
        draw.wire(top, "Metal2", [(x, low), (x, highs.get(net, JOG.get(net)))], WIDE)
        draw.via_stack(top, "Metal2", "Metal3", x, level)
        draw.wire(top, "Metal3", [(x, level), (ea_left + 0.4, level)], WIDE)

    # ENABLE
    # EN and ENB cross the bias block on Metal5 to column lines of their own. Both reach the
    # buffer on the channel's Metal4, and EN also the replica and the top edge.
    for net, x in ENABLE.items():
        end = pin("gelroot_bias", net)
        ex, ey = end.left + 0.3, end.center().y
        draw.via_stack(top, "Metal2", "Metal5", ex, ey)
        draw.wire(top, "Metal5", [(ex, ey), (x, ey)], WIDE)
        draw.via_stack(top, "Metal2", "Metal5", x, ey)
        level = ENABLE_TRACK[net]
        high = cell_top - 1.1 if net == "EN" else ey
        draw.wire(top, "Metal2", [(x, level), (x, high)], WIDE)
        draw.via_stack(top, "Metal2", "Metal4", x, level)
        buffer_end = pin("gelroot_buffer", net)
        bx = buffer_end.center().x
        draw.wire(top, "Metal4", [(bx, level), (x, level)], WIDE)
        draw.via_stack(top, "Metal2", "Metal4", bx, level)
        draw.rect(top, "Metal2", buffer_end.left, buffer_end.bottom, buffer_end.right, level)
    replica_en = pin("gelroot_replica", "EN")
    draw.wire(top, "Metal3", [(replica_en.left, replica_en.center().y), (ENABLE["EN"], replica_en.center().y)], WIDE)
    draw.via_stack(top, "Metal2", "Metal3", ENABLE["EN"], replica_en.center().y)

    # WIND-UP CLAMP
    # Between the column and the amplifier, its ports facing the column. X crosses the replica
    # and the column on Metal4 straight from the top of the X riser, and VIN passes over the
    # clamp on Metal3 from its far edge.
    sources = dict(COLUMN, **ENABLE)
    for net in ("VCP", "VSS", "VBN", "VSET", "ENB", "VIN"):
        end = pin("gelroot_clamp", net).center()
        draw.via_stack(top, "Metal2", "Metal3", end.x, end.y)
        draw.wire(top, "Metal3", [(sources[net], end.y), (end.x, end.y)], WIDE)
        draw.via_stack(top, "Metal2", "Metal3", sources[net], end.y)
    clamp_x = pin("gelroot_clamp", "X").center()
    draw.via_stack(top, "Metal3", "Metal4", X_RISER, fvf_x.y)
    draw.wire(top, "Metal4", [(X_RISER, fvf_x.y), (clamp_x.x, clamp_x.y)], WIDE)
    draw.via_stack(top, "Metal2", "Metal4", clamp_x.x, clamp_x.y)
    vcb = pin("gelroot_clamp", "VCB")
    vcb_level = pin("gelroot_ea", "VCB").center().y
    draw.wire(top, "Metal2", [(vcb.center().x, vcb.center().y), (vcb.center().x, vcb_level)], WIDE)
    draw.via_stack(top, "Metal2", "Metal3", vcb.center().x, vcb_level)
    draw.wire(top, "Metal3", [(vcb.center().x, vcb_level), (ea_left + 0.4, vcb_level)], WIDE)

    # bias supply, and the three inputs at the top edge
    draw.wire(top, "Metal3", [(pin("gelroot_bias", "VIN").left, vin_tap), (COLUMN["VIN"], vin_tap)], WIDE)
    draw.via_stack(top, "Metal2", "Metal3", COLUMN["VIN"], vin_tap)
    ibias = pin("gelroot_bias", "IBIAS").center()
    draw.wire(top, "Metal2", [(ibias.x, ibias.y), (ibias.x, cell_top - 1.1)], WIDE)
    for net, x in (("IBIAS", ibias.x), ("VREF", COLUMN["VREF"]), ("EN", ENABLE["EN"])):
        pad = draw.via_stack(top, "Metal2", "Metal5", x, cell_top - 1.1)["Metal5"]
        draw.rect(top, "Metal5", pad.left, pad.bottom, pad.right, cell_top)
        draw.port(top, net, "Metal5", draw.box(pad.left, cell_top - 0.6, pad.right, cell_top))

    # VSS
    # The capacitor's bottom-plate sheet is the ground of the regulator. The column line and
    # the buffer's ground riser, which carries the d1 current of up to 1.3 mA, drop onto its edge.
    pad = draw.via_stack(top, "Metal2", "Metal5", COLUMN["VSS"], ground)["Metal5"]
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
    draw.via_stack(top, "Metal3", "TopMetal1", sx, vfb.y)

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
