#!/usr/bin/env python3
"""Generates the PNGs under doc/curves/ from the run folders of one signoff run of signoff/gelroot.toml."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

import run_folders

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gelroot.limits.toml"
DEFAULT_RUNS = ROOT / "build" / "signoff" / "gelroot" / "spec"
DEFAULT_OUT = ROOT / "doc" / "curves"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TYPICAL = "tt"
LOADS = (("iload_0", "0 mA"), ("iload_0.005", "5 mA"))
LOOPS = (("loop_x", "X"), ("loop_rep", "VREP"), ("loop_fb", "the VOUT sense input"))
PSR_BAND_HZ = 2e9
MIN_ROWS = 2

SIZE_IN = (6.4, 4.2)       # 640 x 420 px at the default 100 dpi
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


class CurveError(Exception):
    pass


# INPUT FILES

def read_limits(path):
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"{path} cannot be read ({error})") from None
    supply = {corner["name"]: corner["vdd"] for corner in limits.get("corner", [])}
    rows = {row["name"]: row for row in limits.get("spec", [])}
    missing = [corner for corner in CORNERS if corner not in supply]
    if missing:
        raise CurveError(f"{path} has no corner {', '.join(missing)}")
    try:
        vout = (rows["vout_accuracy"]["min"], rows["vout_accuracy"]["max"])
        psr = rows["psr"]["min"]
    except KeyError as error:
        raise CurveError(f"{path} has no limit {error} on vout_accuracy or psr") from None
    return supply, vout, psr


def check_finite(path, data):
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path} holds a value that is not finite")


def check_rising(path, scale, quantity):
    if np.any(np.diff(scale) <= 0):
        raise CurveError(f"{path} does not run over a rising {quantity}")


def numeric_rows(path, lines, width):
    """The data lines of a file, each split into fields, as an array of width numbers a row."""
    rows = []
    for number, fields in enumerate(lines, 2):
        if not "".join(fields).strip():
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != width:
            raise CurveError(f"{path} line {number} does not hold {width} numbers: {' '.join(fields)[:60]}")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise CurveError(f"{path} holds {len(rows)} data rows")
    data = np.array(rows)
    check_finite(path, data)
    return data


def read_wrdata(path, names, is_complex=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under the same name, real then imaginary.
    """
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise CurveError(f"{path} is missing") from None
    except OSError as error:
        raise CurveError(f"{path} cannot be read ({error})") from None
    if not lines:
        raise CurveError(f"{path} is empty")

    header = lines[0].split()
    expected = [names[0]] + [name for name in names[1:] for _ in range(2 if is_complex else 1)]
    if header != expected:
        raise CurveError(f"{path} has the header '{' '.join(header)}', not '{' '.join(expected)}'")

    data = numeric_rows(path, [line.split() for line in lines[1:]], len(expected))
    columns = {names[0]: data[:, 0]}
    for index, name in enumerate(names[1:]):
        if is_complex:
            columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            columns[name] = data[:, 1 + index]
    return columns


def read_csv(path, names):
    try:
        with path.open(newline="") as handle:
            table = list(csv.reader(handle))
    except FileNotFoundError:
        raise CurveError(f"{path} is missing, so the model bench has not written it "
                         "(--no-model leaves the model curves out)") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CurveError(f"{path} cannot be read ({error})") from None
    if not table or [field.strip() for field in table[0]] != list(names):
        found = ",".join(table[0]) if table else "nothing"
        raise CurveError(f"{path} has the header '{found}', not '{','.join(names)}'")

    data = numeric_rows(path, table[1:], len(names))
    return {name: data[:, index] for index, name in enumerate(names)}


def worst_loop_x(path):
    """Where pm_loop_x is lowest in values.csv, as (where, margin)."""
    try:
        with path.open(newline="") as handle:
            table = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise CurveError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CurveError(f"{path} cannot be read ({error})") from None
    found = []
    for number, row in enumerate(table, 2):
        if row.get("row") != "pm_loop_x":
            continue
        try:
            margin = float(row["value"])
        except (TypeError, ValueError):
            raise CurveError(f"{path} line {number} holds no number for pm_loop_x") from None
        if not math.isfinite(margin):
            raise CurveError(f"{path} line {number} holds {margin} for pm_loop_x")
        found.append((margin, row["where"]))
    if not found:
        raise CurveError(f"{path} holds no pm_loop_x row")
    margin, where = min(found)
    return where, margin


# CURVES FROM THE RUN FOLDERS

def run_folder(runs, bench, name):
    folder = runs / bench / name
    if not folder.is_dir():
        raise CurveError(f"{folder} is missing")
    return folder


def dc_folder(runs, corner, vdd):
    # A corner at its own supply has a plain folder only where a row runs the
    # bench there without a supply sweep, and a vdd folder otherwise.
    for name in (corner, f"{corner}_vdd_{vdd:g}"):
        folder = runs / "dc" / name
        if folder.is_dir():
            return folder
    raise CurveError(f"{runs / 'dc'} holds neither {corner} nor {corner}_vdd_{vdd:g}")


def load_bench_curves(runs, supply):
    if not runs.is_dir():
        raise CurveError(f"{runs} is missing, so there is no run to draw from")
    curves = {"dc": {}, "psr": {}, "loops": {}, "zout": {}, "startup": {}}

    for corner in CORNERS:
        folder = dc_folder(runs, corner, supply[corner])
        curves["dc"][corner] = read_wrdata(folder / "dc_vout.dat", ("i-sweep", "v(vout)", "v(xdut.x)"))
        check_rising(folder / "dc_vout.dat", curves["dc"][corner]["i-sweep"], "load")
        path = run_folder(runs, "psr", corner) / "psr.dat"
        table = read_wrdata(path, ("frequency", "psr_db"))
        check_rising(path, table["frequency"], "frequency")
        curves["psr"][corner] = table

    for bench, _ in LOOPS:
        curves["loops"][bench] = {}
        for load, label in LOADS:
            path = run_folder(runs, bench, f"{TYPICAL}_{load}") / f"{bench}.dat"
            table = read_wrdata(path, ("frequency", "t"), is_complex=True)
            check_rising(path, table["frequency"], "frequency")
            curves["loops"][bench][f"{TYPICAL}, {label}"] = table

    where, margin = worst_loop_x(runs / "values.csv")
    corner, _, load = where.partition(" ")
    label = f"{corner}, {float(load.partition('=')[2]) * 1e3:g} mA" if load else corner
    if corner != TYPICAL:
        path = run_folder(runs, "loop_x", where.replace(" ", "_").replace("=", "_")) / "loop_x.dat"
        table = read_wrdata(path, ("frequency", "t"), is_complex=True)
        check_rising(path, table["frequency"], "frequency")
        curves["loops"]["loop_x"][f"{label} (lowest pm_loop_x, {margin:.1f} deg)"] = table

    for load, label in LOADS:
        path = run_folder(runs, "loop_x", f"{TYPICAL}_{load}") / "loop_x_zout.dat"
        table = read_wrdata(path, ("frequency", "zout"), is_complex=True)
        check_rising(path, table["frequency"], "frequency")
        curves["zout"][label] = table

    path = run_folder(runs, "load_step", TYPICAL) / "load_step.dat"
    curves["load_step"] = read_wrdata(path, ("time", "vout", "iload"))
    check_rising(path, curves["load_step"]["time"], "time")

    for load, label in LOADS:
        path = run_folder(runs, "startup", f"{TYPICAL}_{load}") / "startup.dat"
        table = read_wrdata(path, ("time", "v(vin)", "v(vout)"))
        check_rising(path, table["time"], "time")
        curves["startup"][label] = table
    return curves


def folder_parameters(name):
    try:
        return run_folders.folder_parameters(name)
    except ValueError as error:
        raise CurveError(str(error)) from None


def find_run(runs, bench, corner, **parameters):
    """The one run folder of a bench at a corner whose parameters are those given, and no others."""
    folder = runs / bench
    if not folder.is_dir():
        raise CurveError(f"{folder} is missing")
    found = [entry for entry in folder.iterdir()
             if folder_parameters(entry.name) == (corner, {key: float(value) for key, value in parameters.items()})]
    if len(found) != 1:
        raise CurveError(f"{folder} holds {len(found)} runs at {corner} with {parameters}")
    return found[0]


def load_dual_curves(runs):
    curves = {"cross": {}, "enable": {}, "toggles": {}}
    for stepped in (1, 2):
        for other, label in ((0, "no load"), (0.005, "5 mA")):
            path = find_run(runs, "cross", TYPICAL, iother=other, stepped=stepped) / "cross.dat"
            table = read_wrdata(path, ("time", "v(vout1)", "v(vout2)"))
            check_rising(path, table["time"], "time")
            curves["cross"][(stepped, label)] = table
    for load, label in ((0, "0 mA"), (0.005, "5 mA")):
        for toggles, key in ((0, "enable"), (10, "toggles")):
            path = find_run(runs, "enable", TYPICAL, iload=load, toggles=toggles) / "enable.dat"
            table = read_wrdata(path, ("time", "v(en)", "v(vout)"))
            check_rising(path, table["time"], "time")
            curves[key][label] = table
    return curves


def load_model_curves(runs):
    curves = {"noise": {}, "dc": {}}
    for corner in CORNERS:
        folder = runs / "model" / corner
        path = folder / "model_noise.csv"
        table = read_csv(path, ("frequency_hz", "density_v_per_rthz", "density_regulator_v_per_rthz"))
        check_rising(path, table["frequency_hz"], "frequency")
        if (np.any(table["frequency_hz"] <= 0) or np.any(table["density_v_per_rthz"] <= 0)
                or np.any(table["density_regulator_v_per_rthz"] <= 0)):
            raise CurveError(f"{path} holds a frequency or a density that is not positive")
        curves["noise"][corner] = table
        path = folder / "model_dc.csv"
        table = read_csv(path, ("load_a", "vout_model_v", "vout_regulator_v"))
        check_rising(path, table["load_a"], "load")
        curves["dc"][corner] = table
    return curves


# PLOTS

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, layout="constrained")
    return figure, np.atleast_1d(axes)


def finish(figure, axes, title, note, path, legend_columns=1):
    figure.suptitle(f"{title}\n({note})", fontsize=9)
    for ax in axes:
        ax.grid(True, which="both", alpha=0.3)
        ax.tick_params(labelsize=7)
        ax.xaxis.label.set_size(8)
        ax.yaxis.label.set_size(8)
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=6, ncols=legend_columns)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def draw_vout_limits(ax, limits):
    low, high = limits
    ax.axhline(low, color="grey", linestyle=":", linewidth=1, label=f"{low:g} and {high:g} V")
    ax.axhline(high, color="grey", linestyle=":", linewidth=1)


def plot_dc(curves, vout_limits, note, path):
    figure, (ax,) = new_figure()
    for corner, table in curves.items():
        ax.plot(table["i-sweep"] * 1e3, table["v(vout)"], color=COLOURS[corner], label=corner)
    draw_vout_limits(ax, vout_limits)
    ax.set_xlabel("load (mA)")
    ax.set_ylabel("VOUT (V)")
    finish(figure, [ax], "VOUT against load, each corner at its own supply", note, path)


def plot_psr(curves, psr_limit, note, path):
    figure, (ax,) = new_figure()
    for corner, table in curves.items():
        ax.semilogx(table["frequency"], table["psr_db"], color=COLOURS[corner], label=corner)
    ax.axhline(psr_limit, color="grey", linestyle="--", linewidth=1, label=f"{psr_limit:g} dB")
    ax.axvline(PSR_BAND_HZ, color="grey", linestyle=":", linewidth=1, label=f"{PSR_BAND_HZ / 1e9:g} GHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSR (dB)")
    finish(figure, [ax], "Supply rejection at 5 mA", note, path)


def plot_loop(curves, node, note, path):
    figure, (magnitude, phase) = new_figure(2)
    for (label, table), colour in zip(curves.items(), ("black", "tab:blue", "tab:red")):
        gain = table["t"]
        magnitude.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), color=colour, label=label)
        phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))), color=colour)
    magnitude.axhline(0, color="grey", linewidth=1)

    # Where the opened circuit has right-half-plane poles, T can start near
    # 180 deg or climb past it, so every odd multiple of 180 deg in view is drawn.
    low, high = phase.get_ylim()
    for turn in range(math.floor((low - 180) / 360), math.ceil((high - 180) / 360) + 1):
        if low <= 180 + 360 * turn <= high:
            phase.axhline(180 + 360 * turn, color="grey", linewidth=1)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(figure, [magnitude, phase], f"Loop gain T, broken at {node}", note, path)


def plot_zout(curves, note, path):
    figure, (ax,) = new_figure()
    for (label, table), colour in zip(curves.items(), ("black", "tab:blue")):
        ax.loglog(table["frequency"], np.abs(table["zout"]), color=colour, label=f"{TYPICAL}, {label}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zout| (ohm)")
    finish(figure, [ax], "Closed-loop output impedance", note, path)


def plot_load_step(table, note, path):
    figure, (vout, load) = new_figure(2)
    time_us = table["time"] * 1e6
    vout.plot(time_us, table["vout"], color="black")
    load.plot(time_us, table["iload"] * 1e3, color="tab:blue")
    vout.set_ylabel("VOUT (V)")
    load.set_ylabel("load (mA)")
    load.set_xlabel("time (us)")
    finish(figure, [vout, load], f"Load step, 50 uA to 5 mA and back, {TYPICAL}", note, path)


def plot_startup(curves, note, path):
    figure, (ax,) = new_figure()
    for (label, table), colour in zip(curves.items(), ("black", "tab:blue")):
        time_us = table["time"] * 1e6
        ax.plot(time_us, table["v(vin)"], color=colour, linestyle="--", linewidth=1, label=f"VIN, {label}")
        ax.plot(time_us, table["v(vout)"], color=colour, label=f"VOUT, {label}")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("voltage (V)")
    finish(figure, [ax], f"Start-up on a 10 us supply ramp, {TYPICAL}", note, path)


def plot_cross(curves, note, path):
    figure, (loud, quiet) = new_figure(2)
    for ((stepped, label), table), colour in zip(curves.items(), ("black", "tab:blue", "tab:red", "tab:orange")):
        other = 2 if stepped == 1 else 1
        time_us = table["time"] * 1e6
        settled = table[f"v(vout{other})"][np.searchsorted(table["time"], 0.9e-6)]
        loud.plot(time_us, table[f"v(vout{stepped})"], color=colour, label=f"VOUT{stepped} stepped, VOUT{other} at {label}")
        quiet.plot(time_us, (table[f"v(vout{other})"] - settled) * 1e3, color=colour,
                   label=f"VOUT{other} at {label}, VOUT{stepped} stepped")
    loud.set_ylabel("stepped output (V)")
    quiet.set_ylabel("other output (mV from settled)")
    quiet.set_xlabel("time (us)")
    finish(figure, [loud, quiet], f"Cross-regulation: 50 uA to 5 mA in 1 ns at 1 us and back at 2 us, {TYPICAL}",
           note, path)


def plot_enable(curves, title, note, path):
    figure, (ax,) = new_figure()
    for (label, table), colour in zip(curves.items(), ("black", "tab:blue")):
        time_us = table["time"] * 1e6
        ax.plot(time_us, table["v(vout)"], color=colour, label=f"VOUT, {label}")
    first = next(iter(curves.values()))
    ax.plot(first["time"] * 1e6, first["v(en)"], color="tab:gray", linestyle="--", linewidth=1, label="EN")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("voltage (V)")
    finish(figure, [ax], title, note, path)


def plot_model_noise(curves, note, path):
    figure, (ax,) = new_figure()
    for corner, table in curves.items():
        ax.loglog(table["frequency_hz"], table["density_v_per_rthz"], color=COLOURS[corner], label=f"{corner}, model")
        ax.loglog(table["frequency_hz"], table["density_regulator_v_per_rthz"], color=COLOURS[corner],
                  linestyle="--", label=f"{corner}, transistors")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (V/rtHz)")
    finish(figure, [ax], "Output noise density at 5 mA, model beside the transistors", note, path, legend_columns=2)


def plot_model_dc(curves, vout_limits, note, path):
    figure, (ax,) = new_figure()
    for corner, table in curves.items():
        load_ma = table["load_a"] * 1e3
        ax.plot(load_ma, table["vout_model_v"], color=COLOURS[corner], label=f"{corner}, model")
        ax.plot(load_ma, table["vout_regulator_v"], color=COLOURS[corner], linestyle="--", label=f"{corner}, transistors")
    draw_vout_limits(ax, vout_limits)
    ax.set_xlabel("load (mA)")
    ax.set_ylabel("VOUT (V)")
    finish(figure, [ax], "VOUT against load, model beside the transistors", note, path, legend_columns=3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Curves of the regulator from one run of signoff/gelroot.toml.")
    parser.add_argument("--runs", type=Path, default=DEFAULT_RUNS,
                        help="the run's spec folder (default build/signoff/gelroot/spec)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder for the PNGs (default doc/curves)")
    parser.add_argument("--run-name", default="signoff run",
                        help="the run as named on every plot (default 'signoff run')")
    parser.add_argument("--no-model", action="store_true", help="leave out the curves of the model bench")
    options = parser.parse_args(argv)

    # Every input is read before the first PNG is written, so a missing file
    # leaves the folder as it was.
    try:
        supply, vout_limits, psr_limit = read_limits(LIMITS)
        bench = load_bench_curves(options.runs, supply)
        dual = load_dual_curves(options.runs)
        model = None if options.no_model else load_model_curves(options.runs)
    except CurveError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1

    plt.switch_backend("Agg")
    run = options.run_name
    regulator = f"{run}, extracted layout"
    blocks = f"{run}, extracted layout of the blocks"
    plots = [
        ("dc_vout.png", plot_dc, (bench["dc"], vout_limits, regulator)),
        ("psr.png", plot_psr, (bench["psr"], psr_limit, regulator)),
    ]
    plots += [(f"{name}.png", plot_loop, (bench["loops"][name], node, blocks)) for name, node in LOOPS]
    plots += [
        ("zout.png", plot_zout, (bench["zout"], blocks)),
        ("load_step.png", plot_load_step, (bench["load_step"], regulator)),
        ("startup.png", plot_startup, (bench["startup"], regulator)),
        ("cross.png", plot_cross, (dual["cross"], f"{run}, dual IP extracted")),
        ("enable.png", plot_enable, (dual["enable"], f"VOUT1 switched on by EN1, {TYPICAL}", regulator)),
        ("enable_toggles.png", plot_enable,
         (dual["toggles"], f"VOUT1 after ten EN1 toggles of 1 us high and 1 us low, {TYPICAL}", regulator)),
    ]
    if model is not None:
        plots += [
            ("model_noise.png", plot_model_noise, (model["noise"], f"{run}, model and extracted layout")),
            ("model_dc.png", plot_model_dc, (model["dc"], vout_limits, f"{run}, model and extracted layout")),
        ]

    options.out.mkdir(parents=True, exist_ok=True)
    for name, plot, arguments in plots:
        plot(*arguments, options.out / name)
    if model is None:
        print("curves.py: the model curves are left out (--no-model)")
    print(f"curves.py: {len(plots)} PNGs in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
