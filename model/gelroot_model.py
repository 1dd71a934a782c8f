from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

VREF_SOURCE = 1.00         # V, the bench's reference source behind 10 kohm
VOUT_HELD = 1.00           # V, VOUT of the core and drive block simulations
SERVO_TOLERANCE = 1e-3     # V, VSET within this of its target counts as reached
RESIDUAL_LIMIT = 1e-7      # A, left on the held X of the core block
LOADS = np.round(np.arange(0, 5.0001e-3, 50e-6), 9)


class ModelError(Exception):
    pass


def _rising(x, *columns, what):
    """x and its columns, checked to run strictly upwards in x, with at least three points."""
    x = np.asarray(x, float)
    columns = [np.asarray(column, float) for column in columns]
    if x.size < 3 or any(column.shape != x.shape for column in columns):
        raise ModelError(f"{what}: fewer than three points, or columns of unequal length")
    if not all(np.all(np.isfinite(column)) for column in (x, *columns)):
        raise ModelError(f"{what}: a value is not finite")
    order = np.argsort(x)
    x = x[order]
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{what}: two points share one abscissa")
    return (x, *(column[order] for column in columns))


def _lookup(x, table_x, table_y, what):
    if not table_x[0] <= x <= table_x[-1]:
        raise ModelError(f"{what} is needed at {x:.4f} V, outside the block's {table_x[0]:.4f} to {table_x[-1]:.4f} V")
    return float(np.interp(x, table_x, table_y))


# BLOCKS

@dataclass
class Amplifier:
    """Error amplifier: the common level of VREP and VFB that holds VSET, and the same with VREP raised."""
    vset: np.ndarray
    level: np.ndarray
    vset_raised: np.ndarray
    level_raised: np.ndarray
    vrep_step: float
    vref_pin: float

    def __post_init__(self):
        self.vset, self.level = _rising(self.vset, self.level, what="amplifier level")
        self.vset_raised, self.level_raised = _rising(self.vset_raised, self.level_raised, what="amplifier step")
        if not self.vrep_step > 0:
            raise ModelError("amplifier step: the VREP step must be positive")

    def offset(self, vset):
        """Systematic offset and finite gain: the level above VREF that the inputs need to hold VSET."""
        return _lookup(vset, self.vset, self.level, "the amplifier level") - self.vref_pin

    def replica_weight(self, vset):
        """Share of VREP in the weighted input, 1/4 by the unit count."""
        raised = _lookup(vset, self.vset_raised, self.level_raised, "the raised amplifier level")
        return (_lookup(vset, self.vset, self.level, "the amplifier level") - raised) / self.vrep_step


@dataclass
class Core:
    """FVF core and replica with VOUT held at VOUT_HELD, over the X that the buffer sets."""
    vx: np.ndarray
    vset: np.ndarray
    vrep: np.ndarray
    current: np.ndarray   # A, from VOUT into M8

    def __post_init__(self):
        self.vx, self.vset, self.vrep, self.current = _rising(self.vx, self.vset, self.vrep, self.current,
                                                              what="core")

    def source_gate(self, vx):
        """Vsg of M8."""
        return VOUT_HELD - _lookup(vx, self.vx, self.vset, "the core's VSET")

    def delta(self, vx):
        """Replica error VREP - VOUT."""
        return _lookup(vx, self.vx, self.vrep, "the core's VREP") - VOUT_HELD

    def m8_current(self, vx):
        return _lookup(vx, self.vx, self.current, "the core's M8 current")

    def gain_x(self, vx):
        """A_x, from the slope of M8's Vsg against X at the sink's current."""
        slope = np.gradient(VOUT_HELD - self.vset, self.vx)
        return 1.0 / _lookup(vx, self.vx, slope, "the core's Vsg slope")


@dataclass
class Drive:
    """Buffer and pass device with VOUT held at VOUT_HELD: the net current into VOUT against X."""
    vx: np.ndarray
    current: np.ndarray   # A, pass device less b1's source current
    vg: np.ndarray        # V, the pass device's gate
    leakage: float        # A, drawn by the output capacitor at VOUT_HELD

    def __post_init__(self):
        self.vx, self.current, self.vg = _rising(self.vx, self.current, self.vg, what="drive")
        if not np.isfinite(self.leakage) or self.leakage < 0:
            raise ModelError(f"drive: the output capacitor's leakage is {self.leakage} A")

    def gate(self, vx):
        return _lookup(vx, self.vx, self.vg, "the drive's VG")

    def x_for(self, load, core):
        """X at which the pass device feeds the load, M8 and b1 (KCL at VOUT)."""
        low = max(self.vx[0], core.vx[0])
        high = min(self.vx[-1], core.vx[-1])

        def surplus(vx):
            return np.interp(vx, self.vx, self.current) - core.m8_current(vx) - load

        if not surplus(low) > 0 > surplus(high):
            raise ModelError(f"no X between {low:.3f} and {high:.3f} V carries a load of {load * 1e3:.3f} mA")
        return brentq(surplus, low, high, xtol=1e-7)


CAPACITANCE_AT = 1e6      # Hz, where the capacitor's C is read
LUMPED_LIMIT = 0.01       # largest error of the lumped capacitor against the admittance, relative to |Y|


@dataclass
class Capacitor:
    """Output capacitor: current drawn from VOUT over VOUT, and admittance at VOUT_HELD."""
    vout: np.ndarray
    current: np.ndarray     # A, the gate current
    frequency: np.ndarray
    admittance: np.ndarray  # S

    def __post_init__(self):
        self.vout, self.current = _rising(self.vout, self.current, what="capacitor current")
        self.frequency, self.admittance = _spectrum(self.frequency, self.admittance, what="capacitor admittance")
        if not self.frequency[0] <= CAPACITANCE_AT <= self.frequency[-1]:
            raise ModelError(f"capacitor admittance: no value at {CAPACITANCE_AT:g} Hz")
        if self.leakage() < 0 or self.conductance() < 0:
            raise ModelError(f"capacitor: it feeds {-self.leakage():.3g} A into VOUT or has negative conductance")
        if not self.capacitance() > 0:
            raise ModelError("capacitor: the admittance at VOUT is not capacitive")
        if self.resistance() < 0:
            raise ModelError(f"capacitor: its series resistance reads {self.resistance():.3g} ohm")

    def leakage(self):
        return _lookup(VOUT_HELD, self.vout, self.current, "the capacitor's gate current")

    def conductance(self):
        slope = np.gradient(self.current, self.vout)
        return _lookup(VOUT_HELD, self.vout, slope, "the capacitor's conductance")

    def capacitance(self):
        susceptance = np.interp(np.log(CAPACITANCE_AT), np.log(self.frequency), self.admittance.imag)
        return float(susceptance / (2 * np.pi * CAPACITANCE_AT))

    def resistance(self):
        """Series R, read at the top frequency, where it shows most."""
        return float((1 / (self.admittance[-1] - self.conductance())).real)

    def lumped(self):
        """G beside C in series with R."""
        return self.conductance() + 1 / (self.resistance() + 1 / (2j * np.pi * self.frequency * self.capacitance()))

    def lumped_error(self):
        """Largest |lumped - Y| / |Y| over the admittance's frequencies."""
        return float(np.max(np.abs(self.lumped() - self.admittance) / np.abs(self.admittance)))


@dataclass
class Blocks:
    amplifier: Amplifier
    core: Core
    drive: Drive


# DC ERROR

@dataclass
class Point:
    load: float
    vout: float
    vset: float
    vx: float
    terms: dict


def operating_point(blocks, load):
    """VOUT at one load, and the terms of its error.

    The core and drive blocks hold VOUT at VOUT_HELD. Within the few mV that VOUT
    strays from it, X follows VOUT and M8's Vsg and the replica error stay those of
    the same b1 drive VOUT - X, so both blocks are read at X less that stray.
    """
    amplifier, core, drive = blocks.amplifier, blocks.core, blocks.drive
    vx = drive.x_for(load + drive.leakage, core)
    vx_free = drive.x_for(load, core)
    vx_idle = drive.x_for(0.0, core)
    delta = core.delta(vx)
    source_gate = core.source_gate(vx)

    # VOUT = VREF + Vos - delta/4, with VSET = VOUT - Vsg8
    def balance(vout):
        vset = vout - source_gate
        return vout - (amplifier.vref_pin + amplifier.offset(vset) - amplifier.replica_weight(vset) * delta)

    # VOUT is sought where VSET stays inside the amplifier's table.
    edge = 1e-6   # keeps VSET off the tables' end points, which rounding could step over
    low = max(VOUT_HELD - 0.2, amplifier.vset[0] + source_gate, amplifier.vset_raised[0] + source_gate) + edge
    high = min(VOUT_HELD + 0.2, amplifier.vset[-1] + source_gate, amplifier.vset_raised[-1] + source_gate) - edge
    if not (low < high and balance(low) < 0 < balance(high)):
        raise ModelError(f"no VOUT between {low:.4f} and {high:.4f} V balances the amplifier at {load * 1e3:.3f} mA")
    vout = brentq(balance, low, high, xtol=1e-9)
    vset = vout - source_gate
    weight = amplifier.replica_weight(vset)

    terms = {
        "ea_offset": amplifier.offset(vset),                              # systematic offset and finite gain
        "replica_systematic": -weight * core.delta(vx_idle),              # delta/4 at no load
        "fvf_load": -weight * (core.delta(vx_free) - core.delta(vx_idle)),  # about dVX/(4 A_x)
        "leakage": (amplifier.vref_pin - VREF_SOURCE)                     # VREF pin, and Cout's leakage as load
                   - weight * (delta - core.delta(vx_free)),
    }
    return Point(load, vout, vset, vx + vout - VOUT_HELD, terms)


def largest_difference(model_vout, regulator_vout):
    """Largest |model - transistors| over load."""
    model_vout, regulator_vout = np.asarray(model_vout, float), np.asarray(regulator_vout, float)
    if model_vout.shape != regulator_vout.shape or model_vout.size == 0:
        raise ModelError("the model and the transistors are not compared over the same loads")
    if not (np.all(np.isfinite(model_vout)) and np.all(np.isfinite(regulator_vout))):
        raise ModelError("a VOUT to compare is not finite")
    return float(np.max(np.abs(model_vout - regulator_vout)))


# SMALL SIGNAL

PSR_TOP = 2e9              # Hz, top of the band of the PSR row
NOISE_BAND = (10.0, 100e6)  # Hz, band of the integrated output noise


def _spectrum(frequency, *columns, what):
    frequency = np.asarray(frequency, float)
    columns = [np.asarray(column) for column in columns]
    if frequency.size < 21 or any(column.shape != frequency.shape for column in columns):
        raise ModelError(f"{what}: fewer than 21 frequencies, or columns of unequal length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{what}: frequencies do not rise from above zero")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelError(f"{what}: a value is not finite")
    return (frequency, *columns)


@dataclass
class AmplifierAC:
    """VSET's response to VFB, VREP and VIN, and its noise, with the inputs otherwise quiet."""
    frequency: np.ndarray
    from_vfb: np.ndarray
    from_vrep: np.ndarray
    from_vin: np.ndarray
    noise: np.ndarray      # V/sqrt(Hz) at VSET

    def __post_init__(self):
        (self.frequency, self.from_vfb, self.from_vrep, self.from_vin,
         self.noise) = _spectrum(self.frequency, self.from_vfb, self.from_vrep, self.from_vin, self.noise,
                                 what="amplifier AC")


@dataclass
class LoopAC:
    """Loop 1 closed with VSET held: VOUT's and VREP's response to VIN and VSET, and their noise."""
    frequency: np.ndarray
    out_from_vin: np.ndarray
    rep_from_vin: np.ndarray
    out_from_vset: np.ndarray
    rep_from_vset: np.ndarray
    impedance: np.ndarray  # ohm, closed loop 1 at VOUT
    noise_out: np.ndarray  # V/sqrt(Hz)
    noise_rep: np.ndarray

    def __post_init__(self):
        (self.frequency, self.out_from_vin, self.rep_from_vin, self.out_from_vset, self.rep_from_vset,
         self.impedance, self.noise_out, self.noise_rep) = _spectrum(
            self.frequency, self.out_from_vin, self.rep_from_vin, self.out_from_vset, self.rep_from_vset,
            self.impedance, self.noise_out, self.noise_rep, what="loop AC")


def same_grid(frequency, other, what):
    if frequency.shape != other.shape or not np.allclose(frequency, other):
        raise ModelError(f"{what}: the runs do not share one frequency grid")


def outer_loop_gain(amplifier, loop):
    """Gain around loops 2 and 3 together, loop 1 closed, sign as for negative feedback."""
    same_grid(amplifier.frequency, loop.frequency, "amplifier and loop AC")
    return -(amplifier.from_vfb * loop.out_from_vset + amplifier.from_vrep * loop.rep_from_vset)


def supply_transfer(amplifier, loop):
    """VOUT per volt of VIN with all three loops closed."""
    outer = outer_loop_gain(amplifier, loop)
    vset = (amplifier.from_vfb * loop.out_from_vin + amplifier.from_vrep * loop.rep_from_vin
            + amplifier.from_vin) / (1 + outer)
    return loop.out_from_vin + loop.out_from_vset * vset


def loop1_rejection(loop):
    """|G1 H + gds_p + G_L + jw Cout| over the current VIN injects into VOUT, in dB."""
    admittance = 1 / loop.impedance
    injection = loop.out_from_vin * admittance
    return 20 * np.log10(np.abs(admittance / injection))


def supply_rejection(amplifier, loop):
    return -20 * np.log10(np.abs(supply_transfer(amplifier, loop)))


def output_noise(amplifier, loop):
    """Noise density at VOUT, the blocks' sources taken as uncorrelated.

    The bias block sits in both the amplifier and the loop simulations, so its
    noise is counted twice.
    """
    through_vset = loop.out_from_vset / (1 + outer_loop_gain(amplifier, loop))
    return np.sqrt(np.abs(1 + through_vset * amplifier.from_vfb) ** 2 * loop.noise_out ** 2
                   + np.abs(through_vset * amplifier.from_vrep) ** 2 * loop.noise_rep ** 2
                   + np.abs(through_vset) ** 2 * amplifier.noise ** 2)


def integrated_noise(frequency, density, band=NOISE_BAND):
    """RMS over the band, trapezoidal in log frequency."""
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"the noise runs from {frequency[0]:g} to {frequency[-1]:g} Hz, short of {low:g} to {high:g}")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def worst_in_band(frequency, rejection, top=PSR_TOP):
    inside = frequency <= top
    if not inside.any():
        raise ModelError("no frequency lies inside the PSR band")
    return float(rejection[inside].min())


# RANDOM OFFSET

# Pelgrom coefficients of the kit's low-voltage MOS mismatch library, V m
THRESHOLD_MATCHING = {"n": 3.9e-3 * 1e-6, "p": 2.2e-3 * 1e-6}


@dataclass
class Device:
    kind: str     # n or p
    w: float      # m
    l: float      # m
    gm: float     # S


def threshold_sigma(devices):
    """sigma of the threshold of devices that act as one, from their summed area."""
    kinds = {device.kind for device in devices}
    if len(kinds) != 1 or not devices:
        raise ModelError("a matched group must hold devices of one kind")
    area = sum(device.w * device.l for device in devices)
    if not area > 0:
        raise ModelError("a matched group has no area")
    return THRESHOLD_MATCHING[kinds.pop()] / np.sqrt(area)


def transconductance(devices):
    gm = sum(device.gm for device in devices)
    if not gm > 0:
        raise ModelError("a matched group has no transconductance")
    return gm


def amplifier_sigma(inputs, folding, mirror):
    """sigma of the amplifier's offset at its inputs. Each argument holds the two sides (A on VREF, B).

    Threshold errors of the folding sources and the lower mirror pair add their
    current to a side, which the inputs cancel. Cascodes are left out, since
    their errors are divided by their own gain.
    """
    reference = transconductance(inputs[0])
    terms = [transconductance(side) / reference * threshold_sigma(side)
             for group in (inputs, folding, mirror) for side in group]
    return float(np.sqrt(np.sum(np.square(terms))))


def replica_sigma(m7, m8, m9, source, diode, stack):
    """sigma of the replica error: M7 against M8, and the currents of the source and the sink that set them.

    A threshold error of the diode moves the source's gate, and one of the stack moves the
    diode's current. The stack is counted as if it were in weak inversion, where its current
    error per volt is that of the diode, which bounds its share.
    """
    source_gain = transconductance(source) / transconductance(m7)
    terms = [threshold_sigma(m7), threshold_sigma(m8),
             source_gain * threshold_sigma(source), source_gain * threshold_sigma(diode),
             source_gain * threshold_sigma(stack),
             transconductance(m9) / transconductance(m8) * threshold_sigma(m9)]
    return float(np.sqrt(np.sum(np.square(terms))))


def random_terms(amplifier_offset_sigma, replica_error_sigma, weight):
    return {"ea_random": 3 * amplifier_offset_sigma,                # 3 sigma, weight 1
            "replica_random": 3 * weight * replica_error_sigma}     # 3 sigma, weight 1/4
