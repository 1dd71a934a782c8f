import klayout.db as db

import draw
from tracks import TRACK_CLEAR, TRACK_PITCH, TRACK_WIDTH, Band, riser

INPUT_PITCH = 3.6
INPUT_ROWS = ("RFRPFRFR", "RFRFPRFR")  # the second row is the first turned through 180 degrees
INPUT_NETS = {"R": ("VREF", "FA"), "P": ("VREP", "FB"), "F": ("VFB", "FB")}

MIRROR_ORDER = "ABBA"
CC_ROWS = 2
CC_COLUMNS = 3  # six 4 pF units of Cc

RISERS = {  # Metal3 riser of every net, x in um
    "VIN": 2.0, "VREF": 3.6, "VREP": 5.2, "VFB": 6.8, "VSET": 8.4,
    "VBN": 10.0, "VBP": 11.6, "VCP": 13.2, "VSS": 14.8, "VCB": 16.4,
    "TAIL": 18.4, "FA": 20.0, "FB": 21.6, "MA": 23.2, "MB": 24.8,
    "SA": 26.4, "SB": 28.0,
}
PORTS = ["VIN", "VREF", "VREP", "VFB", "VSET", "VBN", "VBP", "VCP", "VCB", "VSS"]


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
        draw.ptap_on(top, x, tail.track("VSS"))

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
        draw.ptap_on(top, x, lower.track("VSS"))

    y = stacked(lower, 3)
    upper = pair_band(top, "nmos", y, "2u", "0.5u", 2.6, ("MA", "SA", "MB"), ("MA", "SB", "VSET"),
                      ["MA", "SA", "SB"], ["MB", "VSET"], left, right)
    upper.finish()

    # CASCODES
    y = stacked(upper, 3, 1.2)
    cascode = pair_band(top, "pmos", y, "4u", "0.5u", 2.6, ("VCP", "FA", "MA"), ("VCB", "FB", "VSET"),
                        ["VCP", "FA", "FB", "VCB"], ["MA", "VSET"], left, right)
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
