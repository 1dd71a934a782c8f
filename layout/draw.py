import klayout.db as db

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

PIN_PURPOSE = 2
SLIT_PURPOSE = 24
LABEL_PURPOSE = 25

# VIA SIZES
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_PITCH = {"Via1": 0.41, "Via2": 0.41, "Via3": 0.41, "Via4": 0.41, "TopVia1": 0.84}
VIA_ENCLOSURE = {"Via1": 0.06, "Via2": 0.06, "Via3": 0.06, "Via4": 0.06, "TopVia1": 0.1}
TOP_ENCLOSURE = 0.42  # TopMetal1 over TopVia1
TOP_MIN_WIDTH = 1.64
PAD_MIN_SIDE = 0.40  # Metal2..Metal4 pads of one via miss the 0.144 um2 minimum area otherwise

# MOS STRAPS
STRAP_HEIGHT = 0.3
STRAP_GAP = 0.3
POLY_STRAP = 0.34
POLY_PAD = 0.44
GATE_PAD = 0.40


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    if purpose is not None:
        datatype = purpose
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rect(cell, name, x1, y1, x2, y2):
    shape = box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def rect_box(cell, name, shape):
    return rect(cell, name, shape.left, shape.bottom, shape.right, shape.top)


def wire(cell, name, points, width=0.3):
    """Manhattan path of rectangles through the points, each leg width wide."""
    half = width / 2
    legs = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        legs.append(rect(cell, name, min(x1, x2) - half, min(y1, y2) - half,
                         max(x1, x2) + half, max(y1, y2) + half))
    return legs


def centre(shape):
    point = shape.center()
    return point.x, point.y


def orientation(x, y, rotation=0, mirror=False):
    return db.DTrans(rotation // 90, mirror, x, y)


def _local_boxes(cell, name, purpose=None):
    index = layer(cell.layout(), name, purpose)
    boxes = set()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            polygon = shape.dpolygon.transformed(shapes.dtrans())
            bbox = polygon.bbox()
            boxes.add((round(bbox.left, 3), round(bbox.bottom, 3), round(bbox.right, 3), round(bbox.top, 3)))
        shapes.next()
    return [db.DBox(*item) for item in sorted(boxes)]


# PCELLS
def pcell(top, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
    layout = top.layout()
    cell = layout.create_cell(name, LIBRARY, dict(params))
    if cell is None:
        raise RuntimeError("no PCell %s in %s (is KLAYOUT_PATH set?)" % (name, LIBRARY))
    trans = orientation(x, y, rotation, mirror)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def _draw_local(top, name, shape, trans):
    return rect_box(top, name, shape.transformed(trans))


def mos(top, kind, x, y, w, l, ng=1, rotation=0, mirror=False):
    """nmos or pmos PCell with its fingers strapped; returns terminal boxes in top coordinates.

    The PCell leaves every finger and strip apart, and the pmos has no pin shapes, so the
    strips are found by geometry. Even strips from the left are sources and go down to a
    Metal1 bus under the poly strap, odd strips are drains and go up to a bus above.
    """
    cell, trans = pcell(top, kind, {"w": w, "l": l, "ng": str(ng)}, x, y, rotation, mirror)

    active = _local_boxes(cell, "Activ")
    body = max(active, key=lambda item: item.width() * item.height())
    strips = [item for item in _local_boxes(cell, "Metal1") if item.top >= body.top - 1e-6]
    strips.sort(key=lambda item: item.left)
    fingers = [item for item in _local_boxes(cell, "GatPoly") if item.height() > body.height()]
    fingers.sort(key=lambda item: item.left)
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise RuntimeError("unexpected %s PCell: %d strips, %d fingers" % (kind, len(strips), len(fingers)))

    sources = strips[0::2]
    drains = strips[1::2]
    poly_bottom = min(item.bottom for item in fingers)

    # gate strap and contact
    strap_top = poly_bottom
    strap_bottom = strap_top - POLY_STRAP
    pad_right = body.left - 0.28
    pad_left = pad_right - POLY_PAD
    pad_y = (strap_top + strap_bottom) / 2
    _draw_local(top, "GatPoly", box(pad_left, strap_bottom, fingers[-1].right, strap_top), trans)
    _draw_local(top, "GatPoly", box(pad_left, pad_y - POLY_PAD / 2, pad_right, pad_y + POLY_PAD / 2), trans)
    for finger in fingers:
        _draw_local(top, "GatPoly", box(finger.left, strap_bottom, finger.right, finger.bottom), trans)
    pad_x = (pad_left + pad_right) / 2
    _draw_local(top, "Cont", box(pad_x - 0.08, pad_y - 0.08, pad_x + 0.08, pad_y + 0.08), trans)
    gate = _draw_local(top, "Metal1", box(pad_x - GATE_PAD / 2, pad_y - GATE_PAD / 2,
                                          pad_x + GATE_PAD / 2, pad_y + GATE_PAD / 2), trans)

    # source bus
    source_top = min(strap_bottom, pad_y - GATE_PAD / 2) - STRAP_GAP
    source_bottom = source_top - STRAP_HEIGHT
    for strip in sources:
        _draw_local(top, "Metal1", box(strip.left, source_bottom, strip.right, strip.top), trans)
    source = _draw_local(top, "Metal1", box(sources[0].left, source_bottom, sources[-1].right, source_top), trans)

    # drain bus
    drain_bottom = body.top + STRAP_GAP
    drain_top = drain_bottom + STRAP_HEIGHT
    for strip in drains:
        _draw_local(top, "Metal1", box(strip.left, strip.bottom, strip.right, drain_top), trans)
    drain = _draw_local(top, "Metal1", box(drains[0].left, drain_bottom, drains[-1].right, drain_top), trans)

    # The nmos body is the substrate, reached only through a ptap.
    bulk = None
    if kind == "pmos":
        bulk = _local_boxes(cell, "NWell")[0].transformed(trans)
    outline = box(pad_left, source_bottom, body.right, drain_top).transformed(trans)
    return {"gate": gate, "source": source, "drain": drain, "bulk": bulk,
            "active": body.transformed(trans), "outline": outline, "cell": cell}


def cmim(top, x, y, w, l, rotation=0, mirror=False):
    cell, trans = pcell(top, "cmim", {"w": w, "l": l}, x, y, rotation, mirror)
    plus = _local_boxes(cell, "TopMetal1")[0].transformed(trans)
    minus = _local_boxes(cell, "Metal5")[0].transformed(trans)
    return {"plus": plus, "minus": minus, "cell": cell}


def rppd(top, x, y, w, l, rotation=0, mirror=False):
    cell, trans = pcell(top, "rppd", {"w": w, "l": l, "b": "0"}, x, y, rotation, mirror)
    ends = sorted(_local_boxes(cell, "Metal1"), key=lambda item: item.bottom)
    return {"minus": ends[0].transformed(trans), "plus": ends[-1].transformed(trans), "cell": cell}


def tap(top, kind, x, y, w="1u", l="1u"):
    """ntap or ptap PCell with its lower left corner of Activ at (x, y); returns its Metal1."""
    cell, trans = pcell(top, kind + "1", {"w": w, "l": l}, x, y)
    metal = _local_boxes(cell, "Metal1")
    return max(metal, key=lambda item: item.width() * item.height()).transformed(trans)


def poly_resistor(top, kind, x, y, w, l, rotation=0):
    """rppd or rhigh PCell, straight; returns its two Metal1 heads in top coordinates."""
    params = {"w": w, "l": l, "b": "0"}
    if kind == "rhigh":
        params["ps"] = "0.18u"
    cell, trans = pcell(top, kind, params, x, y, rotation)
    heads = sorted(_local_boxes(cell, "Metal1"), key=lambda item: item.bottom)
    return {"minus": heads[0].transformed(trans), "plus": heads[-1].transformed(trans)}


def well_tap(top, device, x, y):
    """ntap under a PMOS, joined to its source bus on Metal1."""
    metal = tap(top, "ntap", x, y, "1u", "1u")
    source = device["source"]
    rect(top, "Metal1", metal.left, metal.top - 0.05, metal.right, source.bottom + 0.01)
    return metal


def ptap_on(top, x, level):
    """ptap centred on a Metal2 track, joined to it by one Via1."""
    metal = tap(top, "ptap", x - 0.39, level - 0.39, "0.78u", "0.78u")
    via_stack(top, "Metal1", "Metal2", x, level)
    return metal


# VIAS
def via_array(cell, via, x, y, columns=1, rows=1):
    size = VIA_SIZE[via]
    pitch = VIA_PITCH[via]
    x0 = x - (columns - 1) * pitch / 2
    y0 = y - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cx = x0 + column * pitch
            cy = y0 + row * pitch
            rect(cell, via, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    width = (columns - 1) * pitch + size
    height = (rows - 1) * pitch + size
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_row(top, via, x1, x2, y, pitch=0.5):
    """Single cuts at a fixed pitch along y, centred between x1 and x2."""
    size = VIA_SIZE[via]
    count = int((x2 - x1 - size) / pitch) + 1
    if count < 1:
        return
    x0 = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        cx = x0 + index * pitch
        rect(top, via, cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)


def via_field(top, via, area, pitch):
    size = VIA_SIZE[via]
    margin = 0.1
    columns = int((area.width() - 2 * margin - size) / pitch) + 1
    rows = int((area.height() - 2 * margin - size) / pitch) + 1
    cx0 = area.center().x - (columns - 1) * pitch / 2
    cy0 = area.center().y - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cx = cx0 + column * pitch
            cy = cy0 + row * pitch
            rect(top, via, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via_stack(cell, bottom, top_metal, x, y, columns=1, rows=1):
    """Vias and landing pads from one metal to another at (x, y); returns the pad of each metal."""
    low = METALS.index(bottom)
    high = METALS.index(top_metal)
    if low > high:
        low, high = high, low
    pads = {}
    for level in range(low, high):
        via = VIAS[level]
        cut = via_array(cell, via, x, y, columns, rows)
        enclosure = VIA_ENCLOSURE[via]
        below = cut.enlarged(enclosure, enclosure)
        grow_x = max(0.0, (PAD_MIN_SIDE - below.width()) / 2)
        grow_y = max(0.0, (PAD_MIN_SIDE - below.height()) / 2)
        below = below.enlarged(grow_x, grow_y)
        if METALS[level + 1] == "TopMetal1":
            side = max(TOP_MIN_WIDTH / 2, cut.width() / 2 + TOP_ENCLOSURE, cut.height() / 2 + TOP_ENCLOSURE)
            above = box(x - side, y - side, x + side, y + side)
        else:
            above = below
        for name, pad in ((METALS[level], below), (METALS[level + 1], above)):
            if name in pads:
                pad = pads[name] + pad
            pads[name] = pad
    for name, pad in pads.items():
        rect_box(cell, name, pad)
    return pads


# PORTS
def port(cell, name, metal, shape, text_at=None):
    """Pin box and label of a port on a metal, drawn over the wire that carries it."""
    layout = cell.layout()
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(shape)
    point = text_at if text_at is not None else shape.center()
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.DText(name, db.DTrans(point.x, point.y)))


def stub_port(top, name, metal, x, y1, y2, width=0.3):
    """Vertical stub from y1 to a cell edge at y2, with the pin on its last 0.6 um."""
    wire(top, metal, [(x, y1), (x, y2)], width)
    end = y2 - 0.6 if y2 > y1 else y2 + 0.6
    port(top, name, metal, box(x - width / 2, end, x + width / 2, y2))


def edge_port(top, name, metal, shape, side, depth=0.6):
    """Pin on the last `depth` um of a wire that ends on a cell edge."""
    if side == "left":
        pin = box(shape.left, shape.bottom, shape.left + depth, shape.top)
    elif side == "right":
        pin = box(shape.right - depth, shape.bottom, shape.right, shape.top)
    elif side == "bottom":
        pin = box(shape.left, shape.bottom, shape.right, shape.bottom + depth)
    else:
        pin = box(shape.left, shape.top - depth, shape.right, shape.top)
    port(top, name, metal, pin)

def ports(cell):
    """Pin boxes of a drawn cell by port name, each with the name of its metal, in the cell's own
    coordinates."""
    layout = cell.layout()
    metals = {LAYERS[name][0]: name for name in METALS}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_PURPOSE:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(info.layer, PIN_PURPOSE)).each()]
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                found.setdefault(shape.dtext.string, []).extend(
                    (metals.get(info.layer), item) for item in boxes if item.contains(point))
    return found


def leaf_pins(cell):
    """Pin boxes of a drawn block by port name, in the block's own coordinates."""
    return {name: [shape for _, shape in items] for name, items in ports(cell).items()}


def clear_ports(layout):
    """Empties every pin and label layer of every cell in the layout."""
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (PIN_PURPOSE, LABEL_PURPOSE):
            layout.clear_layer(index)


def write(layout, top, path, flatten=False):
    if flatten:
        top.flatten(True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
