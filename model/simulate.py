import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
TIMEOUT_S = 900

# The benches' wording of a failed or fallen-back operating point, and what a
# DC sweep prints when a point fails
OP_FAILED = re.compile(measure.OP_FAILED.pattern + r"|dc sweep failed|Timestep too small|iteration limit reached",
                       re.I)
OP_FALLBACK = measure.OP_FALLBACK
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|no such command|is not a valid .* line|"
                   r"^Undefined parameter|Unable to open input file|could not find a valid modelname|"
                   r"^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*failed\s*$|meas\w*\s+\w+\s+(\w+).*failed", re.M | re.I)


class SimulationError(Exception):
    pass


class FallbackError(SimulationError):
    """An operating point reached only by ngspice's transient fallback."""


# CHANNELS
# VOUT2's channel differs from VOUT1's in its output capacitor alone.

@dataclass(frozen=True)
class Channel:
    number: int
    regulator: str
    capacitor: str

    def cell(self, name):
        """VOUT1's cell as this channel has it."""
        return {"gelroot_ldo": self.regulator, "gelroot_cout": self.capacitor}.get(name, name)


CHANNELS = {1: Channel(1, "gelroot_ldo", "gelroot_cout"), 2: Channel(2, "gelroot_ldo_la", "gelroot_cout_la")}


def channel(text):
    """The channel that a parameter names; signoff writes 2 as 2.0 when it comes from --at."""
    try:
        number = float(text)
    except ValueError:
        number = None
    if number not in CHANNELS:
        raise SimulationError(f"channel '{text}' is neither 1 nor 2")
    return CHANNELS[int(number)]


class Corner:
    """The corner and channel that signoff set for this run, and the files that it wrote.

    A row with no channel parameter leaves SIGNOFF_CHANNEL unset, which means VOUT1's.
    """

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.channel = channel(environ.get("SIGNOFF_CHANNEL", "1"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


PROBE_LINE = "* DEVICE PROBES"
BLOCK_LINE = "* BLOCKS "


def block_lines(text, channel):
    """The instance lines of blocks.spice by instance name, with the channel's own cells."""
    lines = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].lower().startswith("x") or len(fields) < 3:
            raise SimulationError(f"blocks.spice: not an instance line: {line.strip()[:60]}")
        lines[fields[0].lower()] = " ".join(fields[:-1] + [channel.cell(fields[-1])])
    return lines


def assemble(deck, text, header, netlist, params=None, probes=None, blocks=None):
    """A deck of model/decks made ready to run with the corner's header and cells.

    The title line stays first. The header and the cells come next, and the
    deck's own .param lines after them without vdd, so vdd is the corner's.
    params replace the deck's values, probes, a list of device quantities,
    go to DECK_devices.dat at the deck's PROBE_LINE, and each BLOCK_LINE
    becomes the instance lines that it names, taken from blocks.
    """
    lines = text.splitlines()
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    params = dict(params or {})
    known = set()
    for line in lines[1:]:
        if line.startswith(BLOCK_LINE):
            names = line[len(BLOCK_LINE):].lower().split()
            unknown = [name for name in names if name not in (blocks or {})]
            if unknown or not names:
                raise SimulationError(f"{deck}.sp: '{line.strip()}' names {', '.join(unknown) or 'no block'}, "
                                      "which blocks.spice lacks")
            body.extend(blocks[name] for name in names)
            continue
        if line.startswith(".param "):
            pairs = PARAM.findall(line)
            known.update(name for name, _ in pairs)
            pairs = [(name, params.get(name, value)) for name, value in pairs if name != "vdd"]
            if not pairs:
                continue
            line = ".param " + " ".join(f"{name}={value}" for name, value in pairs)
        if line.strip() == PROBE_LINE and probes:
            line = f"wrdata {deck}_devices.dat " + " ".join(probes)
        body.append(line)
    if probes and PROBE_LINE not in (line.strip() for line in lines):
        raise SimulationError(f"{deck}.sp has no line '{PROBE_LINE}'")
    unknown = set(params) - known
    if unknown:
        raise SimulationError(f"{deck}.sp has no parameter {', '.join(sorted(unknown))}")
    return "\n".join(body) + "\n"


def run(corner, deck, params=None, files=None, probes=None):
    """Run one deck of model/decks at the corner, in a folder of its own, with files written beside it.

    Returns the folder.
    """
    blocks = block_lines((DECKS / "blocks.spice").read_text(), corner.channel)
    text = assemble(deck, (DECKS / f"{deck}.sp").read_text(), corner.header, corner.netlist, params, probes, blocks)
    text = inner_nets(text, corner.netlist.read_text(), corner.channel.regulator)
    folder = corner.folder / deck
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    path = folder / "run.sp"
    path.write_text(text)

    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(deck, log, done.returncode)
    return folder


INNER_NET = re.compile(r"\bxdut\.(x\w+)\.(\w+)")
BLOCK_INSTANCE = re.compile(r"(?im)^x\S*\s.*\sgelroot_\w+\s*$")


def inner_nets(text, netlist, regulator="gelroot_ldo"):
    """A deck's nets inside the regulator's blocks (xdut.xblock.net) named as the netlist has them.

    Where the regulator was extracted flat, the net is xdut.xblock_net.
    """
    cells = {name: body for name, _, body in SUBCKT.findall(netlist)}
    if regulator not in cells:
        raise SimulationError(f"the netlist lacks {regulator}")
    if BLOCK_INSTANCE.search(cells[regulator]):
        return text
    return INNER_NET.sub(r"xdut.\1_\2", text)


def check_log(deck, log, returncode=0):
    if returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {returncode}")
    try:
        measured = measure.measured_part(log)
    except measure.MeasureError as error:
        raise SimulationError(f"{deck}: {error}") from None
    for pattern, text, what, error in ((ERROR, log, "an error", SimulationError),
                                       (OP_FAILED, measured, "a failed operating point", SimulationError),
                                       (OP_FALLBACK, measured, "the transient fallback of an operating point",
                                        FallbackError)):
        found = pattern.search(text)
        if found:
            raise error(f"{deck}: run.log shows {what}: '{found[0].strip()}'")
    failed = FAILED_MEASURE.search(log)
    if failed:
        raise SimulationError(f"{deck}: a measure failed: '{failed[0].strip()}'")


PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
PLOT_PREFIX = re.compile(r"^(ac|dc|op|noise|tran)\d+\.")


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of arrays.

    A complex vector fills two columns and is named twice in the header; it
    comes back as one complex array. Names lose their plot prefix (ac1.).
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    text = path.read_text(errors="replace").splitlines()
    if not text:
        raise SimulationError(f"{path} is empty")
    names = [PLOT_PREFIX.sub("", name) for name in text[0].split()]
    rows = []
    for number, line in enumerate(text[1:], 2):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from None
    if not rows:
        raise SimulationError(f"{path.name} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise SimulationError(f"{path.name} has rows of unequal length")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    if len(names) != data.shape[1]:
        raise SimulationError(f"{path.name}: header '{text[0].strip()}' does not fit {data.shape[1]} columns")

    table, column = {}, 0
    while column < len(names):
        name = names[column]
        if name in table:
            raise SimulationError(f"{path.name} names {name} twice apart")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    missing = [name for name in columns if name not in table]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    return table


# WIRING OF THE DRAWN REGULATOR

SUBCKT = re.compile(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends")
GROUND_NETS = {"0", "vss", "untied_substrate"}


def _capacitors(body, rename):
    """Capacitance between each pair of nets, named through rename; nets it leaves out are dropped."""
    pairs = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise SimulationError(f"capacitor line not understood: {line.strip()[:60]}")
        a, b = rename(fields[1]), rename(fields[2])
        if a is None or b is None or a == b:
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise SimulationError(f"capacitor value not understood: {line.strip()[:60]}") from None
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def top_wiring(netlist, top_schematic, top="gelroot_ldo"):
    """Capacitance of the top level's own wiring: the flat extraction of `top` less its blocks' own.

    Nets are named as in the top-level schematic, in lower case, with VSS as 0.
    """
    cells = {name: (ports.split(), body) for name, ports, body in SUBCKT.findall(Path(netlist).read_text())}
    instances = [line.split() for line in Path(top_schematic).read_text().splitlines()
                 if line[:1] in "xX" and len(line.split()) > 2]
    missing = {top} | {fields[-1] for fields in instances}
    missing -= set(cells)
    if missing or not instances:
        raise SimulationError(f"the netlist lacks {', '.join(sorted(missing)) or 'instances of ' + top}")

    def net(name):
        name = name.lower()
        return "0" if name in GROUND_NETS else name

    nets = {net(name) for fields in instances for name in fields[1:-1]}
    flat = _capacitors(cells[top][1], lambda name: net(name) if net(name) in nets else None)
    blocks = {}
    for fields in instances:
        ports, body = cells[fields[-1]]
        if len(ports) != len(fields) - 2:
            raise SimulationError(f"{fields[0]} has {len(fields) - 2} nets for the {len(ports)} ports of {fields[-1]}")
        mapping = {port.lower(): net(name) for port, name in zip(ports, fields[1:-1])}
        mapping.update({name: "0" for name in GROUND_NETS})
        for key, value in _capacitors(body, lambda name: mapping.get(name.lower())).items():
            blocks[key] = blocks.get(key, 0.0) + value
    return {key: flat.get(key, 0.0) - blocks.get(key, 0.0) for key in set(flat) | set(blocks)}


def wiring_deck(wiring, nets, floor=1e-17):
    """Capacitor lines for the pairs of wiring whose nets a fixture holds."""
    lines = []
    for (a, b), value in sorted(wiring.items()):
        if a in nets and b in nets and value > floor:
            lines.append(f"Cwire{len(lines)} {a} {b} {value:.4g}")
    return "\n".join(lines) + "\n"


# DEVICES OF A DRAWN BLOCK

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I | re.M)
SIZE = re.compile(r"\b([wl])\s*=\s*([\d.eE+-]+)(u?)", re.I)


def block_devices(netlist, cell):
    """The MOS devices of one cell: name, kind (n or p), drain, gate, source, w and l in m."""
    cells = {name: body for name, _, body in SUBCKT.findall(Path(netlist).read_text())}
    if cell not in cells:
        raise SimulationError(f"the netlist lacks {cell}")
    devices = []
    for name, drain, gate, source, _, model, rest in MOS.findall(cells[cell]):
        size = {key.lower(): float(value) * (1e-6 if unit else 1.0) for key, value, unit in SIZE.findall(rest)}
        if set(size) != {"w", "l"}:
            raise SimulationError(f"{cell}: {name} has no w and l")
        devices.append({"name": name.lower(), "kind": model[8], "drain": drain.lower(), "gate": gate.lower(),
                        "source": source.lower(), "w": size["w"], "l": size["l"]})
    if not devices:
        raise SimulationError(f"{cell} holds no MOS device")
    return devices


def probe(instance, device, quantity="gm"):
    return f"@n.{instance}.{device['name']}.nsg13_lv_{device['kind']}mos[{quantity}]"
