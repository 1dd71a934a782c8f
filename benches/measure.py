#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

VOUT_NOMINAL = 1.0
VOUT_WINDOW = 0.1          # beyond this the regulator is in a wrong state
MIN_POINTS = 21            # one decade at 20 points a decade
LOOP_FILES = ("loop_x.dat", "loop_rep.dat", "loop_fb.dat")
IMPEDANCE_FILE = "loop_x_zx.dat"
SHELF_FILE = "loop_x_shelf.dat"  # v(xrc)/v(x) of the shelf's R-C divider, VOUT held
ZOUT_FILE = "loop_x_zout.dat"
COUT_FILE = "loop_x_cout.dat"  # admittance of the copy of the output capacitor
ZOUT_FROM = 1e6            # Hz, Cout is read here and the Zout peak is sought above it

# Wording of ngspice 45. A fallback that succeeds prints only the two notes.
OP_FAILED = re.compile(r"DC solution failed|operating point failed|operating point could not be simulated|"
                       r"Transient op failed|Transient solution failed|simulation\(s\) aborted")
OP_FALLBACK = re.compile(r"Transient op (started|finished)|Transient operation point")
ANALYSIS = re.compile(r"Doing analysis at TEMP")
VOUT_LINE = re.compile(r"(?m)^\s*vout_op\s*=\s*(\S+)")
RING_LINE = re.compile(r"(?m)^\s*ring_(early|late)\s*=\s*(\S+)")
RING_DECAY = 0.1           # late over early swing of a settling closed loop
HEADER = re.compile(r"[A-Za-z_][\w()#.,]*")
SEED_MARK = re.compile(r"(?m)^seed_(start|end)\s*$")  # echoed by a bench around analyses that only seed its nodesets


class MeasureError(Exception):
    pass


# OPERATING POINT

def read_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def measured_part(text):
    """The log less every span from a seed_start line to the next seed_end line.

    A bench echoes these around analyses whose solution only seeds the nodesets of the
    analyses that give its figures, which Newton iteration must then confirm.
    """
    kept, start, opened = [], 0, False
    for mark in SEED_MARK.finditer(text):
        if (mark[1] == "start") == opened:
            raise MeasureError(f"run.log has a seed_{mark[1]} line out of order")
        if mark[1] == "start":
            kept.append(text[start:mark.start()])
        else:
            start = mark.end()
        opened = mark[1] == "start"
    if opened:
        raise MeasureError("run.log has a seed_start line with no seed_end after it")
    kept.append(text[start:])
    return "".join(kept)


def check_operating_point(text):
    text = measured_part(text)
    failed = OP_FAILED.search(text)
    if failed:
        raise MeasureError(f"an operating point failed (run.log: '{failed[0]}')")
    if OP_FALLBACK.search(text):
        raise MeasureError("an operating point was reached only by the transient fallback, so nodes may be unsettled")
    if not ANALYSIS.search(text):
        raise MeasureError("run.log shows no analysis")


def operating_vout(text):
    found = VOUT_LINE.findall(text)
    if not found:
        raise MeasureError("run.log holds no vout_op line")
    try:
        vout = float(found[-1])
    except ValueError:
        raise MeasureError(f"vout_op is not a number: {found[-1]}") from None
    if not math.isfinite(vout):
        raise MeasureError(f"vout_op is {vout}")
    return vout


# DATA FILES

def read_complex(path):
    """Frequency and complex value from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and all(HEADER.fullmatch(field) for field in fields):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 3:
            raise MeasureError(f"{path.name} line {number} is not 'frequency real imaginary': {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path.name} holds {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    frequency, value = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path.name} does not run over rising positive frequencies")
    if np.any(value == 0):
        raise MeasureError(f"{path.name} holds a zero value")
    return frequency, value


def interpolate(y, start, fraction):
    return y[start] + fraction * (y[start + 1] - y[start])


# LOOP GAIN

def loop_figures(frequency, gain, ring=None):
    """Phase margin at the last unity crossing of |T|, or the peak where there is none.

    ring is (early, late), the swing of the closed loop after a kick, where the
    bench gives it. It lets a T whose opened circuit has right-half-plane poles
    be read at all.
    """
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude_db >= 0
    if above[-1]:
        raise MeasureError(f"|T| is still {magnitude_db[-1]:.1f} dB at the top of the sweep ({frequency[-1]:g} Hz)")
    changes = np.flatnonzero(above[:-1] != above[1:])
    # T is positive real at DC in a negative-feedback loop with a stable opened
    # circuit. Near negative real at DC, or a phase above that of DC at the last
    # crossing, means the break is wired backwards or the opened circuit has
    # right-half-plane poles.
    unusual = abs(phase[0]) > 135
    if changes.size == 0:
        if unusual:
            raise MeasureError(f"T has a phase of {phase[0]:.0f} deg at {frequency[0]:g} Hz and never crosses unity")
        return {"pm_deg": 180.0, "peak_db": float(magnitude_db.max())}

    log_frequency = np.log10(frequency)
    last = changes[-1]
    fraction = magnitude_db[last] / (magnitude_db[last] - magnitude_db[last + 1])
    crossing_phase = interpolate(phase, last, fraction)
    figures = {"ugf_mhz": 10 ** interpolate(log_frequency, last, fraction) / 1e6}
    if unusual or crossing_phase > 0:
        # Such a T needs the Nyquist count, which a Bode reading cannot give. Where
        # the closed loop is shown to settle, the count is right, and the margin is
        # the angle between T and -1 at the crossing.
        if ring is None:
            raise MeasureError(f"T has a phase of {phase[0]:.0f} deg at DC and {crossing_phase:.0f} deg at its last "
                               "unity crossing, so the opened circuit has right-half-plane poles (or the break is "
                               "wired backwards), and this bench gives no closed-loop check")
        early, late = ring
        if not early > 0 or not late < RING_DECAY * early:
            raise MeasureError(f"the opened circuit has right-half-plane poles and the closed loop does not settle "
                               f"(swing {early:.3g} V early, {late:.3g} V late)")
        wrapped = (crossing_phase + 180) % 360 - 180
        figures["pm_deg"] = 180.0 - abs(wrapped)
        figures["open_rhp"] = 1
        return dict(sorted(figures.items()))
    figures["pm_deg"] = 180.0 + crossing_phase
    figures["open_rhp"] = 0

    # Gain margin at the first fall of the phase through -180 deg above the crossing
    tail_phase = np.concatenate(([crossing_phase], phase[last + 1:]))
    tail_db = np.concatenate(([0.0], magnitude_db[last + 1:]))
    falls = np.flatnonzero((tail_phase[:-1] > -180) & (tail_phase[1:] <= -180))
    if falls.size:
        k = falls[0]
        fraction = (tail_phase[k] + 180) / (tail_phase[k] - tail_phase[k + 1])
        figures["gm_db"] = -interpolate(tail_db, k, fraction)
    return dict(sorted(figures.items()))


def ring_swing(text):
    """(early, late) swing of the closed loop after a kick, from run.log."""
    found = dict((name, value) for name, value in RING_LINE.findall(text))
    if set(found) != {"early", "late"}:
        raise MeasureError("run.log holds no ring_early and ring_late lines")
    try:
        early, late = float(found["early"]), float(found["late"])
    except ValueError:
        raise MeasureError(f"ring_early or ring_late is not a number: {found}") from None
    if not (math.isfinite(early) and math.isfinite(late)):
        raise MeasureError("ring_early or ring_late is not finite")
    return early, late


def pole_frequency(frequency, impedance):
    """Frequency where the capacitive admittance of a node equals its conductance.

    Taken as the last fall of the impedance phase through -45 deg, so a series R-C
    on the node, which shelves |Z| well below the pole, does not count as the pole.
    """
    phase = np.degrees(np.unwrap(np.angle(impedance)))
    falls = np.flatnonzero((phase[:-1] > -45) & (phase[1:] <= -45))
    if falls.size == 0:
        raise MeasureError(f"the phase of Z_X never falls through -45 deg between {frequency[0]:g} and {frequency[-1]:g} Hz")
    k = falls[-1]
    fraction = (phase[k] + 45) / (phase[k] - phase[k + 1])
    log_frequency = np.log10(frequency)
    return 10 ** interpolate(log_frequency, k, fraction)


def shelf_corner(frequency, divider):
    """Corner of the shelf at X, 1/(2 pi R C), where its divider falls through -45 deg.

    The divider is the voltage at the node between the shelf's resistor and
    capacitor over that at X, with the capacitor's far end held, so it is
    1/(1 + s R C) whatever else loads X.
    """
    phase = np.degrees(np.unwrap(np.angle(divider)))
    falls = np.flatnonzero((phase[:-1] > -45) & (phase[1:] <= -45))
    if falls.size == 0:
        raise MeasureError(f"the shelf divider never falls through -45 deg between {frequency[0]:g} and "
                           f"{frequency[-1]:g} Hz")
    k = falls[0]
    fraction = (phase[k] + 45) / (phase[k] - phase[k + 1])
    return 10 ** interpolate(np.log10(frequency), k, fraction)


# OUTPUT IMPEDANCE

def output_capacitance(frequency, admittance):
    """Cout as |Y|/(2 pi f) at ZOUT_FROM, interpolated in log frequency."""
    if not frequency[0] <= ZOUT_FROM <= frequency[-1]:
        raise MeasureError(f"{COUT_FILE} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"so Cout at {ZOUT_FROM:g} Hz cannot be read")
    capacitance = np.abs(admittance) / (2 * np.pi * frequency)
    return float(np.interp(np.log10(ZOUT_FROM), np.log10(frequency), capacitance))


def zout_figures(frequency, impedance, capacitance):
    """Peak of |Zout| 2 pi f Cout above ZOUT_FROM, and the margin it implies.

    Near the crossover Zout = Z_C/(1+T), and |1+T| at the crossover is
    2 sin(PM/2), so the peak gives a margin without breaking the loop. The peak
    of 1/|1+T| can lie off the crossover and above its value there, which makes
    this margin the lower of the two for a plain second-order loop.
    """
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise MeasureError(f"Cout is {capacitance:g} F")
    above = frequency > ZOUT_FROM
    if not above.any():
        raise MeasureError(f"{ZOUT_FILE} holds no point above {ZOUT_FROM:g} Hz")
    normalized = np.abs(impedance[above]) * 2 * np.pi * frequency[above] * capacitance
    peak = float(normalized.max())
    if peak < 0.5:
        raise MeasureError(f"the peak of |Zout| over the line of Cout is {peak:.3g}, below 0.5, "
                           "so it implies no margin")
    return {"zout_peak": peak, "zout_pm_deg": math.degrees(2 * math.asin(1 / (2 * peak)))}


# COMMANDS

def opcheck(folder):
    check_operating_point(read_log(folder))
    return {}


def loop(folder):
    folder = Path(folder)
    text = read_log(folder)
    check_operating_point(text)
    vout = operating_vout(text)
    if abs(vout - VOUT_NOMINAL) > VOUT_WINDOW:
        print(f"measure.py: VOUT is {vout:.4f} V, more than {VOUT_WINDOW * 1000:.0f} mV from "
              f"{VOUT_NOMINAL:.2f} V, so the regulator is in a wrong state and no loop figure is printed", file=sys.stderr)
        return {}

    present = [name for name in LOOP_FILES if (folder / name).is_file()]
    if len(present) != 1:
        raise MeasureError(f"expected exactly one of {', '.join(LOOP_FILES)} in {folder}, found {len(present)}")
    ring = ring_swing(text) if present[0] == "loop_x.dat" else None
    figures = loop_figures(*read_complex(folder / present[0]), ring=ring)
    if present[0] == "loop_x.dat":
        # The margin stands without the pole figure: at light load the
        # impedance at X can stay resistive over the whole sweep.
        impedance = read_complex(folder / IMPEDANCE_FILE)
        try:
            figures["fx_mhz"] = pole_frequency(*impedance) / 1e6
        except MeasureError as error:
            print(f"measure.py: no fx_mhz figure, because {error}", file=sys.stderr)
        shelf_mhz = shelf_corner(*read_complex(folder / SHELF_FILE)) / 1e6
        figures["shelf_mhz"] = shelf_mhz
        if "ugf_mhz" in figures:
            figures["ugf_shelf_ratio"] = figures["ugf_mhz"] / shelf_mhz
        capacitance = output_capacitance(*read_complex(folder / COUT_FILE))
        figures.update(zout_figures(*read_complex(folder / ZOUT_FILE), capacitance))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks and figures read from a bench's run folder.")
    parser.add_argument("command", choices=("opcheck", "loop"))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("measure.py: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = {"opcheck": opcheck, "loop": loop}[arguments.command](arguments.folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
