#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gelroot_model as model  # noqa: E402
import simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VREP_STEP = 10e-3     # V, as in decks/amplifier.sp
# V. The blocks run with VOUT at 1.00 V, so the DC model drifts from loop 1 as
# VOUT leaves it: 0.2 mV at ss_hot, 1.5 mV with VOUT 45 mV low. The small-signal
# figures barely move over a few mV of VOUT.
HOLD_LIMIT = 5e-3
X_TOPS = (0.98, 0.95, 0.92, 0.89, 0.86, 0.83, 0.80)
PRINTED_LOADS = (0.0, 50e-6, 500e-6, 1e-3, 2e-3, 5e-3)  # the datasheet's grid


# BLOCK RESULTS

def reached(table, what):
    """Rows where the servo brought VSET to its target."""
    keep = np.abs(table["reached"] - table["v-sweep"]) < model.SERVO_TOLERANCE
    if keep.sum() < 3:
        raise model.ModelError(f"{what}: the servo reached its VSET target at {keep.sum()} points")
    return keep


def read_amplifier(folder):
    level = simulate.read_table(folder / "amplifier_level.dat", ("v-sweep", "reached", "level", "pin"))
    step = simulate.read_table(folder / "amplifier_step.dat", ("v-sweep", "reached", "level"))
    keep, keep_step = reached(level, "amplifier level"), reached(step, "amplifier step")
    return model.Amplifier(vset=level["reached"][keep], level=level["level"][keep],
                           vset_raised=step["reached"][keep_step], level_raised=step["level"][keep_step],
                           vrep_step=VREP_STEP, vref_pin=float(np.mean(level["pin"])))


def read_core(folder):
    table = simulate.read_table(folder / "core.dat", ("vx", "vset", "vrep", "im8", "residual"))
    worst = np.max(np.abs(table["residual"]))
    if worst > model.RESIDUAL_LIMIT:
        raise model.ModelError(f"core: the VSET servo left {worst:.3g} A on X")
    return model.Core(vx=table["vx"], vset=table["vset"], vrep=table["vrep"], current=table["im8"])


def read_drive(folder, capacitor):
    table = simulate.read_table(folder / "drive.dat", ("control", "vx", "inet", "vg"))
    down = table["control"] > 2 - 1e-9   # the last part of the sweep, X up to its top
    if down.sum() < 100:
        raise model.ModelError("drive: the sweep of X holds fewer than 100 points")
    return model.Drive(vx=table["vx"][down], current=table["inet"][down], vg=table["vg"][down],
                       leakage=capacitor.leakage())


def read_capacitor(folder):
    current = simulate.read_table(folder / "capacitor_dc.dat", ("vout", "current"))
    admittance = simulate.read_table(folder / "capacitor_ac.dat", ("frequency", "admittance"))
    capacitor = model.Capacitor(vout=current["vout"], current=current["current"],
                                frequency=admittance["frequency"], admittance=admittance["admittance"])
    # The fast loop sees the capacitor as G, C and R alone, which holds while its
    # channel shows no delay below 10 GHz, as with the kit's quasi-static MOS.
    error = capacitor.lumped_error()
    if error > model.LUMPED_LIMIT:
        raise model.ModelError(f"capacitor: G, C and R miss its admittance by {error * 100:.2f} %, more than "
                               f"{model.LUMPED_LIMIT * 100:g} %")
    return capacitor


def run_drive(corner):
    """The drive block, its sweep of X lowered from 0.98 V in 30 mV steps until it runs clean."""
    for top in X_TOPS:
        try:
            return simulate.run(corner, "drive", {"x_top": f"{top:.2f}"}), top
        except simulate.FallbackError:
            pass
    raise model.ModelError(f"drive: every sweep of X, up to {X_TOPS[-1]:.2f} V, fell back to a transient")


def read_amplifier_ac(folder):
    table = simulate.read_table(folder / "amplifier_ac.dat", ("frequency", "afb", "arep", "ain"))
    noise = simulate.read_table(folder / "amplifier_noise.dat", ("frequency", "density"))
    model.same_grid(table["frequency"], noise["frequency"], "amplifier")
    return model.AmplifierAC(frequency=table["frequency"], from_vfb=table["afb"], from_vrep=table["arep"],
                             from_vin=table["ain"], noise=noise["density"])


def read_hold(folder, loop_ac):
    """How far loop 1 alone would take VOUT from the DC model's point: the hold current times Z_loop at DC."""
    current = float(simulate.read_table(folder / "loop_op.dat", ("ihold",))["ihold"][0])
    offset = current * abs(loop_ac.impedance[0])
    if abs(offset) > HOLD_LIMIT:
        raise model.ModelError(f"loop_ac: loop 1 alone would hold VOUT {offset * 1e3:.2f} mV from the DC model's "
                               "point, so the two do not agree")
    return offset


def read_loop_ac(folder):
    names = ("frequency", "hin", "rin", "hset", "rset", "zloop")
    table = simulate.read_table(folder / "loop_ac.dat", names)
    out = simulate.read_table(folder / "loop_noise_vout.dat", ("frequency", "density"))
    rep = simulate.read_table(folder / "loop_noise_vrep.dat", ("frequency", "density"))
    model.same_grid(table["frequency"], out["frequency"], "loop")
    model.same_grid(table["frequency"], rep["frequency"], "loop")
    return model.LoopAC(frequency=table["frequency"], out_from_vin=table["hin"], rep_from_vin=table["rin"],
                        out_from_vset=table["hset"], rep_from_vset=table["rset"], impedance=table["zloop"],
                        noise_out=out["density"], noise_rep=rep["density"])


def read_regulator_ac(folder, frequency):
    psr = simulate.read_table(folder / "regulator_psr.dat", ("frequency", "transfer"))
    noise = simulate.read_table(folder / "regulator_noise.dat", ("frequency", "density"))
    model.same_grid(frequency, psr["frequency"], "regulator")
    model.same_grid(frequency, noise["frequency"], "regulator")
    return -20 * np.log10(np.abs(psr["transfer"])), noise["density"]


def read_regulator(folder):
    table = simulate.read_table(folder / "regulator.dat", ("i-sweep", "vout"))
    return table["i-sweep"], table["vout"]


# DEVICES

def groups(devices, rules):
    """Devices sorted into named groups by a rule on their nets; every group must be found."""
    found = {name: [device for device in devices if rule(device)] for name, rule in rules.items()}
    empty = [name for name, members in found.items() if not members]
    if empty:
        raise model.ModelError(f"no device found for {', '.join(empty)}")
    return found


def amplifier_groups(netlist):
    devices = simulate.block_devices(netlist, "gelroot_ea")

    def side(device, net):
        return device["drain"] == net or device["source"] == net

    return groups(devices, {
        "input_a": lambda d: d["kind"] == "n" and d["gate"] in ("vref", "vrep", "vfb") and side(d, "fa"),
        "input_b": lambda d: d["kind"] == "n" and d["gate"] in ("vref", "vrep", "vfb") and side(d, "fb"),
        "folding_a": lambda d: d["kind"] == "p" and d["gate"] == "vbp" and side(d, "fa"),
        "folding_b": lambda d: d["kind"] == "p" and d["gate"] == "vbp" and side(d, "fb"),
        "mirror_a": lambda d: d["kind"] == "n" and d["gate"] == "mb" and side(d, "sa"),
        "mirror_b": lambda d: d["kind"] == "n" and d["gate"] == "mb" and side(d, "sb")})


def core_groups(netlist):
    """M8 and the sink, and in the replica M7, the source on VREP, its diode and the stack on VBN.

    Inner nets are renamed by extraction, so the diode is found as the PMOS on the source's
    gate that does not reach VREP, and drain and source are taken in either order.
    """
    fvf = simulate.block_devices(netlist, "gelroot_fvf")
    replica = simulate.block_devices(netlist, "gelroot_replica")
    units = sink_units(fvf)
    found = groups(fvf, {"m8": lambda d: d["kind"] == "p" and d["gate"] == "vset",
                         "m9": lambda d: d in units})

    def on_vrep(device):
        return "vrep" in (device["drain"], device["source"])

    found.update(groups(replica, {"m7": lambda d: d["kind"] == "p" and d["gate"] == "vset" and on_vrep(d),
                                  "m10": lambda d: d["kind"] == "p" and d["gate"] != "vset" and on_vrep(d),
                                  "m14": lambda d: d["kind"] == "n" and d["gate"] == "vbn"}))
    gates = {device["gate"] for device in found["m10"]}
    found.update(groups(replica, {"m11": lambda d: d["kind"] == "p" and d["gate"] in gates and not on_vrep(d)}))
    return found


def sink_units(devices):
    """The units that set the sink's current: the NMOS on VBN at X, or those under it when it is a cascode.

    A cascode's own threshold error is divided by its gain, so it is left out of the matched group.
    """
    on_vbn = [device for device in devices if device["kind"] == "n" and device["gate"] == "vbn"]
    top = [device for device in on_vbn if "x" in (device["drain"], device["source"])]
    below = {net for device in top for net in (device["drain"], device["source"])} - {"x", "vss", "0"}
    units = [device for device in on_vbn if device not in top and below & {device["drain"], device["source"]}]
    return units or top


def probes(found, instances):
    return [simulate.probe(instances[name], device) for name, members in found.items() for device in members]


def measured(found, instances, table):
    """The groups as model devices, with gm from the operating point."""
    result = {}
    for name, members in found.items():
        result[name] = []
        for device in members:
            key = simulate.probe(instances[name], device)
            if key not in table:
                raise model.ModelError(f"the operating point lacks {key}")
            result[name].append(model.Device(device["kind"], device["w"], device["l"], float(table[key][0])))
    return result


# REPORT

def write_csv(path, header, columns):
    rows = [",".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    path.write_text(",".join(header) + "\n" + "\n".join(rows) + "\n")


def main(argv):
    dc_only = argv == ["--dc-only"]
    if argv and not dc_only:
        raise model.ModelError(f"unknown arguments {' '.join(argv)}; the only option is --dc-only")
    corner = simulate.Corner()
    capacitor = read_capacitor(simulate.run(corner, "capacitor"))
    drive_folder, x_top = run_drive(corner)
    blocks = model.Blocks(amplifier=read_amplifier(simulate.run(corner, "amplifier")),
                          core=read_core(simulate.run(corner, "core")),
                          drive=read_drive(drive_folder, capacitor))
    loads, vout_regulator = read_regulator(simulate.run(corner, "regulator"))
    if loads.size != model.LOADS.size or np.max(np.abs(loads - model.LOADS)) > 1e-9:
        raise model.ModelError("the regulator's sweep does not run over the model's loads")

    points = [model.operating_point(blocks, load) for load in model.LOADS]
    vout_model = np.array([point.vout for point in points])

    # DC ERROR TERMS
    names = list(points[0].terms)
    write_csv(corner.folder / "model_dc.csv", ["load_a", "vout_model_v", "vout_regulator_v"],
              [model.LOADS, vout_model, vout_regulator])
    write_csv(corner.folder / "model_terms.csv", ["load_a", *(f"{name}_v" for name in names)],
              [model.LOADS, *([point.terms[name] for point in points] for name in names)])
    for point, regulator in zip(points, vout_regulator):
        if any(abs(point.load - load) < 1e-9 for load in PRINTED_LOADS):
            print(f"vout = {point.vout:.7f}")
            print(f"regulator_vout = {regulator:.7f}")
    for name in names:
        worst = max((point.terms[name] for point in points), key=abs)
        print(f"{name}_mv = {worst * 1e3:.4f}")
    light = points[1]
    print(f"replica_weight = {blocks.amplifier.replica_weight(light.vset):.4f}")
    print(f"ax_light = {blocks.core.gain_x(light.vx - light.vout + model.VOUT_HELD):.3f}")
    print(f"ax_5ma = {blocks.core.gain_x(points[-1].vx - points[-1].vout + model.VOUT_HELD):.3f}")
    print(f"drive_x_top = {x_top:.2f}")
    print(f"leakage_ua = {blocks.drive.leakage * 1e6:.4f}")
    print(f"cout_pf = {capacitor.capacitance() * 1e12:.2f}")
    print(f"cout_r_mohm = {capacitor.resistance() * 1e3:.4f}")
    print(f"cout_lumped_error_pct = {capacitor.lumped_error() * 100:.3f}")
    print(f"dc_error_delta_mv = {model.largest_difference(vout_model, vout_regulator) * 1e3:.4f}")
    if dc_only:
        return

    # SUPPLY REJECTION AND NOISE AT 5 MA
    heavy = points[-1]
    regulator = corner.channel.regulator
    wiring = simulate.top_wiring(corner.netlist, ROOT / "ip" / f"{regulator}.spice", top=regulator)
    amplifier_nets = {"vin", "ibias", "vbn", "vbp", "vcp", "0", "vref", "vrep", "vset", "x"}
    loop_nets = amplifier_nets | {"vout", "vg"}
    amplifier_devices = amplifier_groups(corner.netlist)
    amplifier_instances = dict.fromkeys(amplifier_devices, "xea")
    folder = simulate.run(corner, "amplifier_ac", {"vset_target": f"{heavy.vset:.6f}"},
                          {"wiring.spice": simulate.wiring_deck(wiring, amplifier_nets)},
                          probes(amplifier_devices, amplifier_instances))
    amplifier_ac = read_amplifier_ac(folder)
    amplifier_devices = measured(amplifier_devices, amplifier_instances,
                                 simulate.read_table(folder / "amplifier_ac_devices.dat", ()))
    vx_held = heavy.vx - heavy.vout + model.VOUT_HELD
    core_devices = core_groups(corner.netlist)
    core_instances = {"m8": "xfvf", "m9": "xfvf", "m7": "xreplica", "m10": "xreplica", "m11": "xreplica",
                      "m14": "xreplica"}
    folder = simulate.run(corner, "loop_ac", {
        "iload": f"{heavy.load:g}", "vset": f"{heavy.vset:.6f}", "vout_hold": f"{heavy.vout:.6f}",
        "vx_guess": f"{heavy.vx:.6f}", "vg_guess": f"{blocks.drive.gate(vx_held) + heavy.vout - model.VOUT_HELD:.6f}",
        "cout_c": f"{capacitor.capacitance():.6g}", "cout_i": f"{capacitor.leakage():.6g}",
        "cout_g": f"{capacitor.conductance():.6g}", "cout_r": f"{capacitor.resistance():.6g}"},
        {"wiring.spice": simulate.wiring_deck(wiring, loop_nets)}, probes(core_devices, core_instances))
    loop_ac = read_loop_ac(folder)
    print(f"loop_hold_mv = {read_hold(folder, loop_ac) * 1e3:.4f}")
    core_devices = measured(core_devices, core_instances, simulate.read_table(folder / "loop_ac_devices.dat", ()))

    # RANDOM OFFSET AT 5 MA
    ea_sigma = model.amplifier_sigma(
        (amplifier_devices["input_a"], amplifier_devices["input_b"]),
        (amplifier_devices["folding_a"], amplifier_devices["folding_b"]),
        (amplifier_devices["mirror_a"], amplifier_devices["mirror_b"]))
    replica_sigma = model.replica_sigma(*(core_devices[name] for name in ("m7", "m8", "m9", "m10", "m11", "m14")))
    for name, value in model.random_terms(ea_sigma, replica_sigma,
                                          blocks.amplifier.replica_weight(heavy.vset)).items():
        print(f"{name}_mv = {value * 1e3:.4f}")
    frequency = loop_ac.frequency
    rejection = model.supply_rejection(amplifier_ac, loop_ac)
    rejection_loop1 = model.loop1_rejection(loop_ac)
    density = model.output_noise(amplifier_ac, loop_ac)

    # the regulator itself, for the datasheet
    regulator_rejection, regulator_density = read_regulator_ac(
        simulate.run(corner, "regulator_ac", {"iload": f"{heavy.load:g}"}), frequency)
    write_csv(corner.folder / "model_psr.csv", ["frequency_hz", "psr_db", "psr_loop1_db", "psr_regulator_db"],
              [frequency, rejection, rejection_loop1, regulator_rejection])
    write_csv(corner.folder / "model_noise.csv", ["frequency_hz", "density_v_per_rthz", "density_regulator_v_per_rthz"],
              [frequency, density, regulator_density])
    print(f"psr_min_db = {model.worst_in_band(frequency, rejection):.3f}")
    print(f"psr_loop1_min_db = {model.worst_in_band(frequency, rejection_loop1):.3f}")
    print(f"regulator_psr_min_db = {model.worst_in_band(frequency, regulator_rejection):.3f}")
    print(f"noise_1mhz_nv = {np.interp(1e6, frequency, density) * 1e9:.3f}")
    print(f"regulator_noise_1mhz_nv = {np.interp(1e6, frequency, regulator_density) * 1e9:.3f}")
    print(f"noise_uv = {model.integrated_noise(frequency, density) * 1e6:.3f}")
    print(f"regulator_noise_uv = {model.integrated_noise(frequency, regulator_density) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, simulate.SimulationError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
