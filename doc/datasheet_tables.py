#!/usr/bin/env python3
"""Generates the tables of doc/datasheet.md between its BEGIN and END markers, from the runs it names."""
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

import run_folders

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
RUNS = ROOT / "build" / "signoff" / "gelroot" / "spec"
GRID = ROOT / "build" / "signoff" / "grid.sim.model" / "spec" / "model"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.15, 1.2, 1.26, 1.32)
TEMPERATURES = (-40, 27, 85, 125)
GRID_LOADS = (0.0, 50e-6, 0.5e-3, 1e-3, 2e-3, 5e-3)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.M)
MARKER = re.compile(r"(<!-- BEGIN (\w+) -->\n).*?(<!-- END \2 -->)", re.S)


class TableError(Exception):
    pass


# INPUTS

def row_values(runs):
    path = runs / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing; run signoff run signoff/gelroot.toml first")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise TableError(f"{path}: a row that is not understood: {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def figures(folder):
    """Every 'name = number' line of a run folder's logs."""
    found = {}
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise TableError(f"{folder} holds no log")
    for log in logs:
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            found.setdefault(name, []).append(float(value))
    return found


def corner_of(where):
    return where.split()[0]


# TABLES

def span(entries, unit_scale=1.0, digits=4):
    """min, typ (tt) and max of (where, value) entries, with the corner of each end."""
    if not entries:
        raise TableError("a row has no values")
    entries = [(where, value * unit_scale) for where, value in entries]
    low = min(entries, key=lambda entry: entry[1])
    high = max(entries, key=lambda entry: entry[1])
    typical = [value for where, value in entries if corner_of(where) == "tt"]
    typ = f"{min(typical):.{digits}g} to {max(typical):.{digits}g}" if len(set(typical)) > 1 else (
        f"{typical[0]:.{digits}g}" if typical else "not run at tt")
    return (f"{low[1]:.{digits}g} ({low[0]})", typ, f"{high[1]:.{digits}g} ({high[0]})")


# Row names of each output. VOUT2's rows run the same decks with channel = 2.
CHANNELS = {
    1: {"regulation_typical": "regulation_typical", "accuracy": "vout_accuracy", "mismatch": "vout_mismatch",
        "load_regulation": "load_regulation", "x_headroom": "x_headroom", "undershoot": "undershoot",
        "psr": "psr", "psr_10ghz": "psr_10ghz", "pm_loop_x": "pm_loop_x", "pm_loop_fb": "pm_loop_fb",
        "loop_rep_peak": "loop_rep_peak", "shelf_clearance": "shelf_clearance",
        "startup_settling": "startup_settling", "startup_vout": "startup_vout", "startup_peak": "startup_peak",
        "brownout_peak": "brownout_peak", "quiescent_current": "quiescent_current",
        "enable_settling": "enable_settling", "enable_vout": "enable_vout", "enable_peak": "enable_peak"},
}
CHANNELS[2] = {role: "vout2_" + name.replace("vout_", "") for role, name in CHANNELS[1].items()}


def run_folder(bench_folder, corner, channel):
    """The run folder of one corner and channel, as signoff names it."""
    tags = [""] if channel == 1 else [f"_channel_{channel}", f"_channel_{channel}.0"]
    for tag in tags:
        if (bench_folder / (corner + tag)).is_dir():
            return bench_folder / (corner + tag)
    raise TableError(f"{bench_folder} has no run at {corner}, channel {channel}")


def folder_parameters(name):
    try:
        return run_folders.folder_parameters(name)
    except ValueError as error:
        raise TableError(str(error)) from None


def characteristics(runs, channel=1):
    values = row_values(runs)
    names = CHANNELS[channel]
    lines = ["| parameter | conditions | min | typ | max | unit |", "|---|---|---|---|---|---|"]

    def rows(role):
        if names[role] not in values:
            raise TableError(f"the run has no values of row {names[role]}")
        return values[names[role]]

    def add(name, conditions, entries, unit, scale=1.0, digits=4):
        low, typ, high = span(entries, scale, digits)
        lines.append(f"| {name} | {conditions} | {low} | {typ} | {high} | {unit} |")

    def loads(role, load):
        return [(where, value) for where, value in rows(role) if f"iload={load}" in where.split()]

    add("VOUT", "0 to 5 mA, VIN 1.15 to 1.32 V", rows("accuracy") + rows("regulation_typical"), "V", digits=5)
    add("VOUT, 30 mismatch samples", "tt, 0 to 5 mA, VIN 1.15 and 1.32 V", rows("mismatch"), "V", digits=5)
    add("load regulation", "50 uA to 5 mA", rows("load_regulation"), "mV", digits=3)
    add("X at 5 mA", "ss_cold, 1.15 V", rows("x_headroom"), "V", digits=3)
    add("undershoot", "50 uA to 5 mA in 1 ns", rows("undershoot"), "mV", digits=3)
    overshoot = [(corner, figures(run_folder(runs / "load_step", corner, channel))["overshoot_mv"][-1])
                 for corner in CORNERS]
    add("overshoot", "5 mA to 50 uA in 1 ns", overshoot, "mV", digits=3)
    add("PSR, worst from DC to 2 GHz", "5 mA", rows("psr"), "dB", digits=3)
    add("PSR at 10 GHz (no wiring inductance)", "5 mA", rows("psr_10ghz"), "dB", digits=3)
    for load, label in (("0", "0 mA"), ("0.005", "5 mA")):
        add("phase margin, loop 1 (X)", label, loads("pm_loop_x", load), "deg", digits=3)
    add("loop 1 no-load crossover over the shelf's corner", "0 mA", rows("shelf_clearance"), "", digits=3)
    for load, label in (("0", "0 mA"), ("0.005", "5 mA")):
        add("phase margin, loop 3 (VOUT sense)", label, loads("pm_loop_fb", load), "deg", digits=3)
    add("loop 2 (VREP) peak gain, no unity crossing", "0 and 5 mA", rows("loop_rep_peak"), "dB", digits=3)
    add("start-up, error 20 us after the ramp", "0 and 5 mA", rows("startup_settling"), "%", digits=3)
    add("start-up, final VOUT", "0 and 5 mA", rows("startup_vout"), "V", digits=5)
    add("start-up, peak VOUT", "10 us ramp, 0 and 5 mA", rows("startup_peak"), "V", digits=4)
    add("brown-out, peak VOUT", "VIN to 0 to 0.9 V for 1 us, 0 and 5 mA", rows("brownout_peak"), "V", digits=4)
    add("enable, error 20 us after EN rises", "0 and 5 mA, once and after ten toggles", rows("enable_settling"), "%",
        digits=3)
    add("enable, VOUT 20 us after EN rises", "0 and 5 mA, once and after ten toggles", rows("enable_vout"), "V",
        digits=5)
    add("enable, peak VOUT", "0 and 5 mA, once and after ten toggles", rows("enable_peak"), "V", digits=4)
    reach = []
    for folder in sorted((runs / "enable").iterdir()):
        corner, parameters = folder_parameters(folder.name)
        if parameters.get("channel", 1.0) == channel and parameters.get("toggles") == 0.0:
            reach.append((corner, figures(folder)["reach_us"][-1]))
    if not reach:
        raise TableError(f"{runs / 'enable'} holds no single switch-on of channel {channel}")
    add("enable, time to within 2 % of the final VOUT", "0 and 5 mA", reach, "us", digits=3)
    add("quiescent current", "tt, 1.20 V, 27 C, no load", rows("quiescent_current"), "uA", digits=4)
    return "\n".join(lines)


def dual_table(runs):
    values = row_values(runs)
    lines = ["| parameter | conditions | min | typ | max | unit |", "|---|---|---|---|---|---|"]

    def add(name, conditions, row, unit, digits=4, keep=lambda where: True):
        if row not in values:
            raise TableError(f"the run has no values of row {row}")
        entries = [(where, value) for where, value in values[row] if keep(where)]
        low, typ, high = span(entries, 1.0, digits)
        lines.append(f"| {name} | {conditions} | {low} | {typ} | {high} | {unit} |")

    add("VOUT1 and VOUT2", "both loads 0 to 5 mA, VIN 1.15 to 1.32 V", "dual_vout", "V", digits=5)
    for other, label in (("0", "no load"), ("0.005", "5 mA")):
        add("cross-regulation", f"50 uA to 5 mA in 1 ns on one output, the other at {label}", "cross_regulation",
            "mV", digits=3, keep=lambda where, other=other: f"iother={other}" in where.split())
    add("move of one output at 5 mA", "the other channel switched on and off", "enable_cross", "mV", digits=3)
    add("idle current, both channels on", "tt, 1.20 V, 27 C, no load", "dual_idle_current", "uA", digits=4)
    add("current with both channels off", "VOUT from 0 V, bias currents routed to VSS", "off_current_corners", "uA",
        digits=3)
    add("MIM area of the drawn IP", "from the GDS", "dual_mim_area", "um^2", digits=6)
    return "\n".join(lines)


DEPTHS_MV = (900, 850, 800, 700, 500, 0)  # the brown-out bench's dips, in its order


def brownout_table(runs):
    """Worst VOUT peak over both loads and both channels, for each depth and corner."""
    peaks = {}
    folder = runs / "brownout"
    if not folder.is_dir():
        raise TableError(f"{folder} is missing")
    for run in sorted(folder.iterdir()):
        corner, _ = folder_parameters(run.name)
        found = figures(run)
        for depth in DEPTHS_MV:
            name = f"peak_{depth}"
            if name not in found:
                raise TableError(f"{run} printed no {name}")
            key = (depth, corner)
            peaks[key] = max(peaks.get(key, found[name][-1]), found[name][-1])
    lines = ["| VIN during the dip (V) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for depth in DEPTHS_MV:
        cells = []
        for corner in CORNERS:
            if (depth, corner) not in peaks:
                raise TableError(f"no brown-out peak at {depth} mV, {corner}")
            cells.append(f"{peaks[(depth, corner)]:.4f}")
        lines.append(f"| {depth / 1000:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


MODEL_FIGURES = (
    ("model against transistors, DC error over load", "dc_error_delta_mv", "mV", "{:.3f}"),
    ("ea systematic offset and finite gain, worst over load", "ea_offset_mv", "mV", "{:+.2f}"),
    ("replica systematic, delta/4 at no load", "replica_systematic_mv", "mV", "{:+.2f}"),
    ("FVF load term, worst over load", "fvf_load_mv", "mV", "{:+.2f}"),
    ("leakage term, worst over load", "leakage_mv", "mV", "{:+.3f}"),
    ("ea random offset, 3 sigma", "ea_random_mv", "mV", "{:.2f}"),
    ("replica random, 3 sigma on VOUT", "replica_random_mv", "mV", "{:.2f}"),
    ("weight of VREP in the amplifier", "replica_weight", "", "{:.4f}"),
    ("A_x at 50 uA", "ax_light", "", "{:.1f}"),
    ("A_x at 5 mA", "ax_5ma", "", "{:.1f}"),
    ("Cout leakage at 1.00 V", "leakage_ua", "uA", "{:.1f}"),
    ("PSR worst to 2 GHz at 5 mA, model", "psr_min_db", "dB", "{:.1f}"),
    ("PSR worst to 2 GHz at 5 mA, transistors", "regulator_psr_min_db", "dB", "{:.1f}"),
    ("PSR worst to 2 GHz at 5 mA, loop 1 alone", "psr_loop1_min_db", "dB", "{:.1f}"),
    ("output noise at 1 MHz, 5 mA, model", "noise_1mhz_nv", "nV/rtHz", "{:.1f}"),
    ("output noise at 1 MHz, 5 mA, transistors", "regulator_noise_1mhz_nv", "nV/rtHz", "{:.1f}"),
    ("output noise 10 Hz to 100 MHz, 5 mA, model", "noise_uv", "uV rms", "{:.0f}"),
    ("output noise 10 Hz to 100 MHz, 5 mA, transistors", "regulator_noise_uv", "uV rms", "{:.0f}"),
)


def model_table(runs):
    found = {corner: figures(runs / "model" / corner) for corner in CORNERS}
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, name, unit, style in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in found[corner]:
                raise TableError(f"the model run at {corner} printed no {name}")
            cells.append(style.format(found[corner][name][-1]))
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def grid_point(grid, process, supply, temperature):
    folder = grid / f"{process}_temp_{temperature}_vdd_{supply:g}"
    path = folder / "model_dc.csv"
    if not path.is_file():
        return None
    data = np.genfromtxt(path, delimiter=",", names=True)
    picks = [int(np.argmin(np.abs(data["load_a"] - load))) for load in GRID_LOADS]
    if any(abs(data["load_a"][pick] - load) > 1e-9 for pick, load in zip(picks, GRID_LOADS)):
        raise TableError(f"{path} lacks a load of the grid")
    return (data["vout_model_v"][picks] - 1.0) * 1e3, (data["vout_regulator_v"][picks] - 1.0) * 1e3


def grid_typical(grid):
    header = "| VIN (V) | T (C) | " + " | ".join(f"{load * 1e3:g} mA" for load in GRID_LOADS) + " |"
    lines = [header, "|---|---|" + "---|" * len(GRID_LOADS)]
    for supply in SUPPLIES:
        for temperature in TEMPERATURES:
            point = grid_point(grid, "tt", supply, temperature)
            if point is None:
                cells = ["no run"] * len(GRID_LOADS)
            else:
                cells = [f"{m:+.2f} ({t:+.2f})" for m, t in zip(*point)]
            lines.append(f"| {supply:.2f} | {temperature} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def grid_summary(grid):
    lines = ["| process | T (C) | " + " | ".join(f"{supply:.2f} V" for supply in SUPPLIES) + " |",
             "|---|---|" + "---|" * len(SUPPLIES)]
    missing = []
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            cells = []
            for supply in SUPPLIES:
                point = grid_point(grid, process, supply, temperature)
                if point is None:
                    cells.append("no run")
                    missing.append(f"{process} {supply:.2f} V {temperature} C")
                    continue
                model, transistors = point
                delta = np.max(np.abs(model - transistors))
                cells.append(f"{model.min():+.1f} to {model.max():+.1f} ({delta:.2f})")
            lines.append(f"| {process} | {temperature} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def fill(text, tables):
    def replace(match):
        name = match[2]
        if name not in tables:
            raise TableError(f"the datasheet has a marker {name} that no table fills")
        return f"{match[1]}{tables[name]}\n{match[3]}"
    filled, count = MARKER.subn(replace, text)
    if count != len(tables):
        raise TableError(f"the datasheet holds {count} markers for {len(tables)} tables")
    return filled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="spec folder of a signoff run of gelroot.toml")
    parser.add_argument("--grid", type=Path, default=GRID, help="model folder of a run of make grid")
    arguments = parser.parse_args(argv)
    try:
        tables = {"characteristics": characteristics(arguments.runs),
                  "characteristics_vout2": characteristics(arguments.runs, channel=2),
                  "model": model_table(arguments.runs),
                  "dual": dual_table(arguments.runs), "brownout": brownout_table(arguments.runs),
                  "grid_typical": grid_typical(arguments.grid), "grid_summary": grid_summary(arguments.grid)}
        DATASHEET.write_text(fill(DATASHEET.read_text(), tables))
    except (TableError, OSError, KeyError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
