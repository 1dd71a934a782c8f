import klayout.db as db

import draw
from gelroot_ldo import draw_gelroot_ldo, draw_gelroot_ldo_la

# VOUT1's channel is mirrored so that both VIN entries face the gap between the channels.
CHANNELS = (("1", draw_gelroot_ldo, True), ("2", draw_gelroot_ldo_la, False))
OWN_WIRING = ("VIN", "VOUT", "VSS", "VREF")  # every other channel pin rises to the top edge

CLEAR = 2.0         # TopMetal1 strap to a channel's outline
STRAP = 20.0        # VIN strap, under the 30 um that needs slits (Slt.c)
STRAP_SPACE = 2.0
JOIN = 10.0         # where the two VIN straps meet at the top edge
FILTER = ("0.5u", "92.5u")  # 300 kohm, laid along the top edge
FILTER_LIFT = 2.0   # channel's top edge to the filter resistor
BUS_RISE = 3.0      # filter heads to the VREF bus
VSS_BUS = (3.0, 5.0)  # gap under the lower channel, and width
VSS_DROP = 20.0
VOUT_STRAP = 25.0
EDGE = 3.0
WIRE = 0.4


def copy_channel(layout, drawing):
    """Draws a channel in a layout of its own and copies it in, because the regulator empties
    every pin layer of its layout and names its blocks' cells for itself."""
    source = draw.new_layout()
    drawn = drawing(source)
    cell = layout.create_cell(drawn.name + "_core")
    cell.copy_tree(drawn)
    return cell, draw.ports(drawn)


def only(channel, name):
    found = channel["pins"].get(name, [])
    if len(found) != 1:
        raise RuntimeError("%s has %d pins %s" % (channel["cell"].name, len(found), name))
    metal, shape = found[0]
    return metal, channel["place"] * shape


def draw_gelroot_dual(layout):
    top = layout.create_cell("gelroot_dual")

    # CHANNELS
    # Tops aligned, side by side with the VIN straps between them
    channels = []
    left = 0.0
    for suffix, drawing, mirrored in CHANNELS:
        cell, pins = copy_channel(layout, drawing)
        base = db.DTrans(db.DTrans.M90) if mirrored else db.DTrans()
        outline = base * cell.dbbox()
        place = db.DTrans(db.DVector(left - outline.left, -outline.top)) * base
        top.insert(db.DCellInstArray(cell.cell_index(), place))
        channels.append({"suffix": suffix, "cell": cell, "pins": pins, "place": place,
                         "outline": place * cell.dbbox()})
        left += outline.width() + 2 * (CLEAR + STRAP) + STRAP_SPACE
    first, second = channels
    gap_left, gap_right = first["outline"].right, second["outline"].left

    # VREF FILTERS
    # Each resistor lies along the top edge from its channel's VREF pin to the right. The
    # shared VREF runs on Metal3 over the far heads, the filtered side drops to the channel
    # on Metal5.
    heads = []
    for channel in channels:
        _, pin = only(channel, "VREF")
        x = pin.center().x
        resistor = draw.poly_resistor(top, "rhigh", x, FILTER_LIFT + 0.5, *FILTER, rotation=270)
        lower = resistor["minus"].center()
        upper = resistor["plus"].center()
        draw.via_stack(top, "Metal1", "Metal5", lower.x, lower.y)
        draw.wire(top, "Metal5", [(x, pin.bottom), (x, lower.y), (lower.x, lower.y)], pin.width())
        draw.via_stack(top, "Metal1", "Metal3", upper.x, upper.y)
        heads.append(upper)
    # The bus runs above the resistors, clear of the near heads' via stacks.
    bus_y = max(head.y for head in heads) + BUS_RISE
    for head in heads:
        draw.wire(top, "Metal3", [(head.x, head.y), (head.x, bus_y)], WIRE)
    vref_x = (heads[0].x + gap_left) / 2
    bus = draw.wire(top, "Metal3", [(heads[0].x, bus_y), (heads[-1].x, bus_y)], WIRE)[0]
    top_edge = bus.top + EDGE
    vref = draw.rect(top, "Metal3", vref_x - WIRE / 2, bus_y, vref_x + WIRE / 2, top_edge)
    ports = [("VREF", "Metal3", vref, "top")]

    # BIAS AND CONTROL PINS
    # carried straight up on Metal5 from the channel's top edge
    for channel in channels:
        for name in sorted(channel["pins"]):
            if name in OWN_WIRING:
                continue
            metal, pin = only(channel, name)
            if abs(pin.top - channel["outline"].top) > 0.001:
                raise RuntimeError("%s of %s is not on its top edge" % (name, channel["cell"].name))
            x = pin.center().x
            draw.rect(top, metal, pin.left, pin.bottom, pin.right, FILTER_LIFT / 2)
            draw.via_stack(top, metal, "Metal5", x, FILTER_LIFT / 2)
            line = draw.rect(top, "Metal5", x - WIRE / 2, FILTER_LIFT / 2, x + WIRE / 2, top_edge)
            ports.append((name + channel["suffix"], "Metal5", line, "top"))

    # VIN
    # Each pass device has its own strap, and the two meet only at the pin.
    straps = []
    for channel, x in ((first, gap_left + CLEAR), (second, gap_right - CLEAR - STRAP)):
        metal, pin = only(channel, "VIN")
        if pin.left > gap_right or pin.right < gap_left:
            raise RuntimeError("VIN of %s does not face the gap" % channel["cell"].name)
        straps.append(draw.rect(top, metal, x, pin.bottom, x + STRAP, top_edge))
        draw.rect(top, metal, min(x, pin.left), pin.bottom, max(x + STRAP, pin.right), pin.top)
    vin = draw.rect(top, "TopMetal1", straps[0].left, top_edge - JOIN, straps[1].right, top_edge)
    ports.append(("VIN", "TopMetal1", vin, "top"))

    # VSS
    # one Metal5 bus under both channels, joined to each capacitor's bottom-plate sheet
    floor = min(channel["outline"].bottom for channel in channels)
    bus_top = floor - VSS_BUS[0]
    bus_bottom = bus_top - VSS_BUS[1]
    bottom_edge = bus_bottom - EDGE
    drops = []
    for channel in channels:
        metal, pin = only(channel, "VSS")
        x = pin.center().x
        drops.append(draw.rect(top, metal, x - VSS_DROP / 2, bus_bottom, x + VSS_DROP / 2, pin.top))
    draw.rect(top, "Metal5", min(drop.left for drop in drops), bus_bottom,
              max(drop.right for drop in drops), bus_top)
    middle = (gap_left + gap_right) / 2
    vss = draw.rect(top, "Metal5", middle - VSS_DROP / 2, bottom_edge, middle + VSS_DROP / 2, bus_top)
    ports.append(("VSS", "Metal5", vss, "bottom"))

    # VOUT
    for channel in channels:
        metal, pin = only(channel, "VOUT")
        x = pin.center().x
        strap = draw.rect(top, metal, x - VOUT_STRAP / 2, bottom_edge, x + VOUT_STRAP / 2, pin.top)
        ports.append(("VOUT" + channel["suffix"], metal, strap, "bottom"))

    # PORTS
    # The channels' own labels and the resistors' pin shapes would name nets inside the
    # flattened dual, so they are emptied before its ports are drawn.
    draw.clear_ports(layout)
    for name, metal, shape, side in ports:
        draw.edge_port(top, name, metal, shape, side)

    # ORIGIN AT THE LOWER LEFT CORNER
    outline = top.dbbox()
    top.transform(db.DTrans(-outline.left, -outline.bottom))
    return top
