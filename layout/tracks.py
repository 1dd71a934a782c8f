import draw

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
