import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import gelroot_model as model  # noqa: E402
import model_bench  # noqa: E402
import simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"


# SYNTHETIC BLOCKS
# Linear blocks with a closed-form operating point:
#   level(vset) = VREF_PIN + OFFSET + SLOPE (vset - 0.5), and WEIGHT lower with VREP raised
#   core: VSET = 0.5 - (vx - X0) / AX, VREP - VOUT = DELTA0 + K (vx - X0), M8 carries I8
#   drive: net current I8 + G (X0 - vx)

VREF_PIN = 0.9999
OFFSET = 1.5e-3
WEIGHT = 0.25
DELTA0 = 8e-3
K = 0.02
X0 = 0.6
AX = 10.0
I8 = 80e-6
G = 0.05
LEAK = 5e-6


def blocks(offset=OFFSET, slope=0.0, weight=WEIGHT, delta0=DELTA0, leak=LEAK):
    vset = np.linspace(0.2, 0.9, 71)
    level = VREF_PIN + offset + slope * (vset - 0.5)
    step = 10e-3
    amplifier = model.Amplifier(vset=vset, level=level, vset_raised=vset, level_raised=level - weight * step,
                                vrep_step=step, vref_pin=VREF_PIN)
    vx = np.linspace(0.1, 0.98, 89)
    core = model.Core(vx=vx, vset=0.5 - (vx - X0) / AX, vrep=model.VOUT_HELD + delta0 + K * (vx - X0),
                      current=np.full(vx.size, I8))
    drive = model.Drive(vx=vx, current=I8 + G * (X0 - vx), vg=np.full(vx.size, 0.8), leakage=leak)
    return model.Blocks(amplifier, core, drive)


def test_terms_known_answer():
    load = 4e-3
    point = model.operating_point(blocks(), load)
    assert point.terms["ea_offset"] == pytest.approx(OFFSET, abs=1e-7)
    assert point.terms["replica_systematic"] == pytest.approx(-WEIGHT * DELTA0, abs=1e-7)
    # X falls by load / G, and delta with it by K load / G
    assert point.terms["fvf_load"] == pytest.approx(WEIGHT * K * load / G, abs=1e-8)
    assert point.terms["leakage"] == pytest.approx(VREF_PIN - 1.0 + WEIGHT * K * LEAK / G, abs=1e-8)
    assert point.vout - 1.0 == pytest.approx(sum(point.terms.values()), abs=1e-8)
    assert point.vx - point.vout + model.VOUT_HELD == pytest.approx(X0 - (load + LEAK) / G, abs=1e-6)


def test_replica_weight_is_read_from_the_amplifier():
    point = model.operating_point(blocks(weight=0.75), 0.0)
    assert point.terms["replica_systematic"] == pytest.approx(-0.75 * DELTA0, abs=1e-7)


def test_replica_error_sign():
    high = model.operating_point(blocks(delta0=+8e-3), 0.0).vout
    low = model.operating_point(blocks(delta0=-8e-3), 0.0).vout
    # VREP above VOUT pulls VOUT down by a quarter of it
    assert low - high == pytest.approx(2 * WEIGHT * 8e-3, abs=1e-7)


def test_finite_gain_over_the_vset_range():
    # With the level rising by SLOPE per volt of VSET, VOUT = C + SLOPE (VOUT - Vsg - 0.5) in closed form
    slope = 4e-3
    load = 2e-3
    point = model.operating_point(blocks(slope=slope, leak=0.0), load)
    vx = X0 - load / G
    source_gate = model.VOUT_HELD - (0.5 - (vx - X0) / AX)
    delta = DELTA0 + K * (vx - X0)
    vout = (VREF_PIN + OFFSET - slope * (source_gate + 0.5) - WEIGHT * delta) / (1 - slope)
    assert point.vout == pytest.approx(vout, abs=1e-8)
    assert point.terms["ea_offset"] == pytest.approx(OFFSET + slope * (point.vset - 0.5), abs=1e-8)


def test_gain_at_x():
    assert blocks().core.gain_x(0.5) == pytest.approx(AX, rel=1e-6)


def test_load_out_of_reach_fails():
    with pytest.raises(model.ModelError):
        model.operating_point(blocks(), 1.0)


def test_lookup_outside_the_block_fails():
    with pytest.raises(model.ModelError):
        blocks().amplifier.offset(0.1)


def test_garbled_blocks_fail():
    vset = np.linspace(0.2, 0.9, 5)
    with pytest.raises(model.ModelError):
        model.Amplifier(vset=vset[:2], level=vset[:2], vset_raised=vset, level_raised=vset, vrep_step=0.01,
                        vref_pin=1.0)
    with pytest.raises(model.ModelError):
        model.Amplifier(vset=vset, level=vset * np.nan, vset_raised=vset, level_raised=vset, vrep_step=0.01,
                        vref_pin=1.0)
    with pytest.raises(model.ModelError):
        model.Core(vx=np.array([0.1, 0.1, 0.2]), vset=vset[:3], vrep=vset[:3], current=vset[:3])
    with pytest.raises(model.ModelError):
        model.Drive(vx=vset, current=vset, vg=vset, leakage=-1e-6)


def test_largest_difference_both_orders():
    assert model.largest_difference([1.0, 1.0, 1.0], [1.001, 1.0, 0.9995]) == pytest.approx(1e-3)
    assert model.largest_difference([1.0, 1.0, 1.0], [0.9995, 1.0, 1.002]) == pytest.approx(2e-3)
    assert model.largest_difference([1.003, 1.0], [1.0, 1.001]) == pytest.approx(3e-3)
    with pytest.raises(model.ModelError):
        model.largest_difference([1.0, 1.0], [1.0])
    with pytest.raises(model.ModelError):
        model.largest_difference([1.0, np.nan], [1.0, 1.0])


# SMALL SIGNAL

FREQUENCY = np.logspace(0, 10, 201)


def flat(value):
    return np.full(FREQUENCY.size, value, dtype=complex)


def small_signal(a=100.0, c=0.02, h=0.01, r=0.005, noise=(1e-8, 2e-8, 3e-8)):
    amplifier = model.AmplifierAC(FREQUENCY, from_vfb=flat(-a), from_vrep=flat(-a / 3), from_vin=flat(c),
                                  noise=np.full(FREQUENCY.size, noise[0]))
    loop = model.LoopAC(FREQUENCY, out_from_vin=flat(h), rep_from_vin=flat(r), out_from_vset=flat(1.0),
                        rep_from_vset=flat(1.0), impedance=flat(2.0), noise_out=np.full(FREQUENCY.size, noise[1]),
                        noise_rep=np.full(FREQUENCY.size, noise[2]))
    return amplifier, loop


def test_supply_transfer_known_answer():
    a, c, h, r = 100.0, 0.02, 0.01, 0.005
    amplifier, loop = small_signal(a, c, h, r)
    vset = (-a * h - a / 3 * r + c) / (1 + 4 * a / 3)
    assert model.supply_transfer(amplifier, loop)[0] == pytest.approx(h + vset, rel=1e-9)
    assert model.supply_rejection(amplifier, loop)[0] == pytest.approx(-20 * np.log10(abs(h + vset)), rel=1e-9)
    assert model.outer_loop_gain(amplifier, loop)[0] == pytest.approx(4 * a / 3)


def test_loop1_rejection_known_answer():
    _, loop = small_signal(h=0.01)
    assert model.loop1_rejection(loop)[0] == pytest.approx(40.0, abs=1e-9)


def test_output_noise_known_answer():
    a = 100.0
    amplifier, loop = small_signal(a=a, noise=(1e-8, 2e-8, 3e-8))
    through = 1 / (1 + 4 * a / 3)
    expected = np.sqrt((1 - a * through) ** 2 * 4e-16 + (a / 3 * through) ** 2 * 9e-16 + through ** 2 * 1e-16)
    assert model.output_noise(amplifier, loop)[0] == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_flat_density():
    density = np.full(FREQUENCY.size, 10e-9)
    band = (10.0, 1e6)
    assert model.integrated_noise(FREQUENCY, density, band) == pytest.approx(10e-9 * np.sqrt(1e6 - 10), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.integrated_noise(FREQUENCY[:100], density[:100], (10.0, 1e8))


def test_worst_in_band_both_orders():
    rejection = np.linspace(30, 40, FREQUENCY.size)
    assert model.worst_in_band(FREQUENCY, rejection) == pytest.approx(30)
    falling = rejection[::-1].copy()
    expected = falling[FREQUENCY <= model.PSR_TOP][-1]
    assert model.worst_in_band(FREQUENCY, falling) == pytest.approx(expected)
    assert expected > 30  # the lower values above 2 GHz are left out


def test_unequal_grids_fail():
    amplifier, loop = small_signal()
    loop.frequency = loop.frequency * 1.01
    with pytest.raises(model.ModelError):
        model.supply_transfer(amplifier, loop)


# OUTPUT CAPACITOR
# G beside C in series with R, and a gate current I0 + G (V - 1) + B (V - 1)^2

CAP_C = 500e-12
CAP_R = 0.3e-3
CAP_G = 40e-6
CAP_I0 = 6e-6


def capacitor_data(c=CAP_C, r=CAP_R, g=CAP_G, i0=CAP_I0, bend=2e-4):
    vout = np.linspace(0.9, 1.1, 21)
    current = i0 + g * (vout - 1.0) + bend * (vout - 1.0) ** 2
    admittance = g + 1 / (r + 1 / (2j * np.pi * FREQUENCY * c))
    return vout, current, FREQUENCY, admittance


def test_capacitor_known_answer():
    capacitor = model.Capacitor(*capacitor_data())
    assert capacitor.leakage() == pytest.approx(CAP_I0, rel=1e-9)
    assert capacitor.conductance() == pytest.approx(CAP_G, rel=1e-6)
    assert capacitor.capacitance() == pytest.approx(CAP_C, rel=1e-6)
    assert capacitor.resistance() == pytest.approx(CAP_R, rel=1e-6)
    assert capacitor.lumped_error() < 1e-6


def test_capacitor_error_at_either_end_of_the_band():
    vout, current, frequency, admittance = capacitor_data()
    low, high = admittance.copy(), admittance.copy()
    low[:3] *= 1.05     # G 5 % off at the lowest frequencies, where it sets |Y|
    high[-30:-1] *= 0.97  # C 3 % short below the top, whose point sets R
    assert model.Capacitor(vout, current, frequency, low).lumped_error() == pytest.approx(0.05 / 1.05, rel=1e-3)
    assert model.Capacitor(vout, current, frequency, high).lumped_error() == pytest.approx(0.03 / 0.97, rel=1e-3)


def test_capacitor_leakage_feeds_the_drive(tmp_path):
    capacitor = model.Capacitor(*capacitor_data(i0=12e-6))
    control = np.linspace(2, 3, 101)
    rows = "\n".join(f" {c} {c} {x} {1e-3 * (1 - x)} 0.8" for c, x in zip(control, np.linspace(0.1, 0.9, 101)))
    (tmp_path / "drive.dat").write_text(" v-sweep control vx inet vg\n" + rows + "\n")
    assert model_bench.read_drive(tmp_path, capacitor).leakage == pytest.approx(12e-6, rel=1e-9)


def write_capacitor(folder, vout, current, frequency, admittance):
    (folder / "capacitor_dc.dat").write_text(
        " v-sweep vout current\n" + "\n".join(f" {v} {v} {i}" for v, i in zip(vout, current)) + "\n")
    (folder / "capacitor_ac.dat").write_text(
        " frequency admittance admittance\n"
        + "\n".join(f" {f} {y.real} {y.imag}" for f, y in zip(frequency, admittance)) + "\n")


def test_read_capacitor(tmp_path):
    write_capacitor(tmp_path, *capacitor_data())
    assert model_bench.read_capacitor(tmp_path).capacitance() == pytest.approx(CAP_C, rel=1e-6)


def test_capacitor_with_channel_delay_fails(tmp_path):
    vout, current, frequency, admittance = capacitor_data()
    # a channel corner at 2 GHz, which G, C and R cannot follow
    delayed = CAP_G + 1 / (CAP_R + 1 / (2j * np.pi * frequency * CAP_C) + 0.01 / (1 + 1j * frequency / 2e9))
    write_capacitor(tmp_path, vout, current, frequency, delayed)
    with pytest.raises(model.ModelError):
        model_bench.read_capacitor(tmp_path)


def test_garbled_capacitor_fails(tmp_path):
    vout, current, frequency, admittance = capacitor_data()
    with pytest.raises(model.ModelError):
        model.Capacitor(vout, -current, frequency, admittance)           # feeds VOUT
    with pytest.raises(model.ModelError):
        model.Capacitor(vout - 0.2, current, frequency, admittance)      # 1.00 V not swept
    with pytest.raises(model.ModelError):
        model.Capacitor(vout, current, frequency, admittance.real)       # no susceptance
    with pytest.raises(model.ModelError):
        model.Capacitor(vout, current, frequency[:100], admittance[:100])  # stops short of 1 MHz
    with pytest.raises(model.ModelError):
        model.Capacitor(vout, current, frequency, np.conj(admittance))   # inductive
    with pytest.raises(simulate.SimulationError):
        model_bench.read_capacitor(tmp_path)                             # no files


# RANDOM OFFSET

def test_threshold_sigma_known_answer():
    unit = model.Device("n", 2e-6, 2e-6, 1e-4)
    assert model.threshold_sigma([unit]) == pytest.approx(1.95e-3, rel=1e-9)
    assert model.threshold_sigma([unit] * 4) == pytest.approx(0.975e-3, rel=1e-9)
    assert model.threshold_sigma([model.Device("p", 2e-6, 2e-6, 1e-4)]) == pytest.approx(1.1e-3, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.threshold_sigma([unit, model.Device("p", 2e-6, 2e-6, 1e-4)])


def test_amplifier_sigma_weights_by_transconductance():
    unit = model.Device("n", 2e-6, 2e-6, 1e-4)
    source = model.Device("p", 4e-6, 1e-6, 2e-4)    # sigma 1.1 mV, at half the gm of four units
    mirror = model.Device("n", 1e-6, 4e-6, 8e-5)    # sigma 1.95 mV, at a fifth
    sigma = model.amplifier_sigma(([unit] * 4, [unit] * 4), ([source], [source]), ([mirror], [mirror]))
    expected = np.sqrt(2 * 0.975e-3 ** 2 + 2 * (0.5 * 1.1e-3) ** 2 + 2 * (0.2 * 1.95e-3) ** 2)
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_replica_sigma_and_terms():
    m7 = [model.Device("p", 8.4e-6, 0.13e-6, 4e-4)]
    m8 = [model.Device("p", 33.6e-6, 0.13e-6, 1.6e-3)]
    m9 = [model.Device("n", 18e-6, 1e-6, 8e-4)]
    source = [model.Device("p", 32e-6, 1e-6, 1.5e-4)] * 4
    diode = [model.Device("p", 8e-6, 1e-6, 3.75e-5)]
    stack = [model.Device("n", 2e-6, 1e-6, 1e-6)] * 8
    parts = [2.2e-9 / np.sqrt(8.4e-12 * 0.13), 2.2e-9 / np.sqrt(33.6e-12 * 0.13),
             1.5 * 2.2e-9 / np.sqrt(128e-12), 1.5 * 2.2e-9 / np.sqrt(8e-12),
             1.5 * 3.9e-9 / np.sqrt(16e-12), 0.5 * 3.9e-9 / np.sqrt(18e-12)]
    sigma = model.replica_sigma(m7, m8, m9, source, diode, stack)
    assert sigma == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-9)
    terms = model.random_terms(2e-3, sigma, 0.25)
    assert terms["ea_random"] == pytest.approx(6e-3)
    assert terms["replica_random"] == pytest.approx(0.75 * sigma)


# BLOCK RESULTS AND NETLISTS

def test_read_table_real_and_complex(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" frequency  ac1.z  ac1.z  gain\n 1.0  0.5  -0.25  3.0\n 2.0  0.4  -0.2  4.0\n")
    table = simulate.read_table(path, ("frequency", "z", "gain"))
    assert table["z"][1] == pytest.approx(0.4 - 0.2j)
    assert table["gain"][0] == 3.0


@pytest.mark.parametrize("text", ["", " a b\n 1.0 x\n", " a b\n 1.0 2.0\n 1.0\n", " a b\n 1.0 nan\n",
                                  " a b c\n 1.0 2.0\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(path, ("a", "b"))


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(tmp_path / "none.dat", ("a",))
    path = tmp_path / "t.dat"
    path.write_text(" a b\n 1.0 2.0\n")
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(path, ("a", "c"))


def test_servo_that_missed_its_target_fails(tmp_path):
    (tmp_path / "amplifier_level.dat").write_text(
        " v-sweep reached level pin\n 0.3 0.3 1.0 1.0\n 0.4 0.4 1.0 1.0\n 0.5 0.43 1.05 1.0\n 0.6 0.43 1.05 1.0\n")
    (tmp_path / "amplifier_step.dat").write_text(" v-sweep reached level\n 0.3 0.3 1.0\n")
    with pytest.raises(model.ModelError):
        model_bench.read_amplifier(tmp_path)


def test_core_residual_fails(tmp_path):
    rows = "\n".join(f" {x} {x} 0.5 1.0 8e-5 {2e-7 if x > 0.5 else 1e-9}" for x in (0.3, 0.4, 0.5, 0.6))
    (tmp_path / "core.dat").write_text(" v-sweep vx vset vrep im8 residual\n" + rows + "\n")
    with pytest.raises(model.ModelError):
        model_bench.read_core(tmp_path)


def test_top_wiring_known_answer():
    wiring = simulate.top_wiring(CASES / "model_wiring.spice", CASES / "model_top.spice", top="top")
    assert wiring[("a", "b")] == pytest.approx(3e-15)
    assert wiring[("0", "b")] == pytest.approx(9e-15)
    assert wiring[("0", "a")] == pytest.approx(0.0, abs=1e-21)
    assert not any("inner" in net for pair in wiring for net in pair)
    deck = simulate.wiring_deck(wiring, {"a", "b", "0"})
    assert deck.count("Cwire") == 2 and "a b 3e-15" in deck
    assert "Cwire" not in simulate.wiring_deck(wiring, {"a", "0"})


def test_top_wiring_missing_cell_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top A B VSS\nx1 A B VSS blk9\n.ends top\n")
    with pytest.raises(simulate.SimulationError):
        simulate.top_wiring(CASES / "model_wiring.spice", tmp_path / "top.spice", top="top")


def test_block_devices_known_answer():
    devices = simulate.block_devices(CASES / "model_wiring.spice", "blk1")
    assert [device["kind"] for device in devices] == ["n", "n", "p"]
    assert devices[1]["w"] == pytest.approx(3e-6) and devices[2]["l"] == pytest.approx(0.13e-6)
    assert devices[2]["gate"] == "p" and devices[2]["drain"] == "inner"
    assert simulate.probe("x1", devices[2]) == "@n.x1.x2.nsg13_lv_pmos[gm]"
    with pytest.raises(simulate.SimulationError):
        simulate.block_devices(CASES / "model_wiring.spice", "blk9")


def mos(name, kind, drain, gate, source):
    return {"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source, "w": 2e-6, "l": 1e-6}


def test_sink_units_plain_and_cascoded():
    clamp = mos("xms", "n", "l", "vbn", "vss")
    plain = [mos("xm8", "p", "x", "vset", "vout"), mos("xm9", "n", "x", "vbn", "vss"), clamp]
    assert [device["name"] for device in model_bench.sink_units(plain)] == ["xm9"]
    # drain and source of the cascode swapped, as an extraction may write them
    cascoded = [mos("xm9", "n", "a_1#", "vbn", "vss"), mos("xm9c", "n", "a_1#", "vbn", "x"), clamp]
    assert [device["name"] for device in model_bench.sink_units(cascoded)] == ["xm9"]


def test_missing_sink_fails():
    devices = [mos("xm8", "p", "x", "vset", "vout"), mos("xms", "n", "l", "vbn", "vss")]
    assert model_bench.sink_units(devices) == []
    with pytest.raises(model.ModelError):
        model_bench.groups(devices, {"m9": lambda d: d in model_bench.sink_units(devices)})


def test_inner_nets_follow_the_netlist():
    deck = ".nodeset v(xdut.xreplica.gate)=0.8 v(xdut.vset)=0.5\n"
    hierarchical = ".subckt gelroot_ldo VIN VOUT\nxreplica VIN VSET VREP X VBN VSS gelroot_replica\n.ends\n"
    flat = ".subckt gelroot_ldo VIN VOUT\nX0 vrep xreplica_gate VIN VIN sg13_lv_pmos w=4u l=1u\n.ends\n"
    assert simulate.inner_nets(deck, hierarchical) == deck
    assert simulate.inner_nets(deck, flat) == ".nodeset v(xdut.xreplica_gate)=0.8 v(xdut.vset)=0.5\n"
    with pytest.raises(simulate.SimulationError):
        simulate.inner_nets(deck, ".subckt gelroot_bias VIN\n.ends\n")


def test_assemble_deck():
    deck = "Title\n.param vdd=1.2\n.param a=1 b=2\nV1 a 0 {a}\n.control\n* DEVICE PROBES\n.endc\n.end\n"
    text = simulate.assemble("d", deck, "h.spice", "n.spice", {"b": "5"}, ["@n.x1[gm]"])
    lines = text.splitlines()
    assert lines[:3] == ["Title", '.include "h.spice"', '.include "n.spice"']
    assert ".param a=1 b=5" in lines and not any("vdd" in line for line in lines)
    assert "wrdata d_devices.dat @n.x1[gm]" in lines
    with pytest.raises(simulate.SimulationError):
        simulate.assemble("d", deck, "h", "n", {"c": "1"})
    with pytest.raises(simulate.SimulationError):
        simulate.assemble("d", deck.replace("* DEVICE PROBES\n", ""), "h", "n", None, ["@n.x1[gm]"])


@pytest.mark.parametrize("log", ["Note: Transient op started\n", "Error: no such vector x\n",
                                 "Warning: Dynamic gmin stepping failed\nDC solution failed\n",
                                 "vout_5m = failed\n"])
def test_bad_logs_fail(log):
    with pytest.raises(simulate.SimulationError):
        simulate.check_log("deck", log)


def test_clean_log_passes():
    simulate.check_log("deck", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(simulate.SimulationError):
        simulate.check_log("deck", "", returncode=1)


def test_corner_needs_signoff():
    with pytest.raises(simulate.SimulationError):
        simulate.Corner({"SIGNOFF_DIR": "/tmp"})


# CHANNELS

@pytest.mark.parametrize("text, cells", [("1", ("gelroot_ldo", "gelroot_cout")),
                                         ("2", ("gelroot_ldo_la", "gelroot_cout_la")),
                                         ("2.0", ("gelroot_ldo_la", "gelroot_cout_la"))])
def test_channel_names_its_cells(text, cells):
    channel = simulate.channel(text)
    assert (channel.regulator, channel.capacitor) == cells
    assert channel.cell("gelroot_ea") == "gelroot_ea"


@pytest.mark.parametrize("text", ["3", "0", "1.5", "two", "", "nan"])
def test_garbled_channel_fails(text):
    with pytest.raises(simulate.SimulationError):
        simulate.channel(text)


def test_corner_channel(tmp_path):
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "n.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
               "SIGNOFF_TEMP": "27"}
    assert simulate.Corner(environ).channel.number == 1
    assert simulate.Corner(environ | {"SIGNOFF_CHANNEL": "2"}).channel.number == 2
    with pytest.raises(simulate.SimulationError):
        simulate.Corner(environ | {"SIGNOFF_CHANNEL": "4"})


def test_blocks_follow_the_channel():
    text = (simulate.DECKS / "blocks.spice").read_text()
    first = simulate.block_lines(text, simulate.channel("1"))
    second = simulate.block_lines(text, simulate.channel("2"))
    assert first["xcout"].split()[-1] == "gelroot_cout" and second["xcout"].split()[-1] == "gelroot_cout_la"
    assert first["xdut"].split()[-1] == "gelroot_ldo" and second["xdut"].split()[-1] == "gelroot_ldo_la"
    assert {name: line for name, line in first.items() if name not in ("xcout", "xdut")} == \
        {name: line for name, line in second.items() if name not in ("xcout", "xdut")}
    with pytest.raises(simulate.SimulationError):
        simulate.block_lines("xa 1 gelroot_pass\nR1 a b 1k\n", simulate.channel("1"))


def test_every_deck_takes_its_blocks():
    blocks = simulate.block_lines((simulate.DECKS / "blocks.spice").read_text(), simulate.channel("2"))
    for path in sorted(simulate.DECKS.glob("*.sp")):
        text = simulate.assemble(path.stem, path.read_text(), "h", "n", blocks=blocks)
        assert simulate.BLOCK_LINE not in text
        assert not {"gelroot_cout", "gelroot_ldo"} & set(text.split())
    text = simulate.assemble("capacitor", (simulate.DECKS / "capacitor.sp").read_text(), "h", "n", blocks=blocks)
    assert "xcout vout 0 gelroot_cout_la" in text.splitlines()
    params = {"cout_c": "5e-10", "cout_r": "3e-4", "cout_i": "6e-6", "cout_g": "4e-5"}
    text = simulate.assemble("loop_ac", (simulate.DECKS / "loop_ac.sp").read_text(), "h", "n", params, blocks=blocks)
    assert "gelroot_cout" not in text and ".param cout_c=5e-10 cout_r=3e-4 cout_i=6e-6 cout_g=4e-5" in text


def test_unknown_block_fails():
    deck = "Title\n* BLOCKS xea xnone\n.end\n"
    with pytest.raises(simulate.SimulationError):
        simulate.assemble("d", deck, "h", "n", blocks={"xea": "xea a b gelroot_ea"})
    with pytest.raises(simulate.SimulationError):
        simulate.assemble("d", "Title\n* BLOCKS \n.end\n", "h", "n", blocks={"xea": "xea a b gelroot_ea"})


def test_inner_nets_of_the_second_channel():
    deck = ".nodeset v(xdut.xreplica.gate)=0.8\n"
    flat = ".subckt gelroot_ldo_la VIN VOUT\nX0 vrep xreplica_gate VIN VIN sg13_lv_pmos w=4u l=1u\n.ends\n"
    assert simulate.inner_nets(deck, flat, "gelroot_ldo_la") == ".nodeset v(xdut.xreplica_gate)=0.8\n"
    with pytest.raises(simulate.SimulationError):
        simulate.inner_nets(deck, flat)
