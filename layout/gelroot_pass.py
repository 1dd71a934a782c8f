import draw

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
        draw.via_row(top, via, source.left, source.right, sum(STRAP_SOURCE) / 2)
    for via in drain_vias:
        draw.via_row(top, via, drain.left, drain.right, sum(STRAP_DRAIN) / 2)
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
    gate_y = draw.centre(units[0]["gate"])[1]
    for unit in units:
        strap_pass_unit(top, unit, ("Via1", "Via2"))
        draw.via_stack(top, "Metal1", "Metal2", draw.centre(unit["gate"])[0], gate_y)
    slot_tap = draw.tap(top, "ntap", slot + 6.28, -3.2, "1u", "1u")
    draw.via_stack(top, "Metal1", "Metal3", slot_tap.center().x, slot_tap.center().y)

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
    draw.via_field(top, "Via3", vin, 0.6)
    draw.via_field(top, "Via3", vout, 0.6)
    draw.port(top, "VIN", "Metal4", vin)
    draw.port(top, "VOUT", "Metal4", vout)
    return top
