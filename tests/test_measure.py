import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "loops_standin.spice"

GOOD_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvout_op = 1.000000e+00\n"
COUT = 100e-12
SETTLED = "ring_early          =  2.000000e-03 from=  1.000000e-07 to=  6.000000e-07\n" \
          "ring_late           =  1.000000e-06 from=  2.500000e-06 to=  3.000000e-06\n"


# HELPERS
# Loop files are written here as ngspice's wrdata writes one complex vector
# (with wr_vecnames and wr_singlescale): a header line, then frequency, real
# and imaginary part, 20 points a decade from 1 Hz to 10 GHz.

def sweep():
    return 10 ** (np.arange(0, 201) / 20)


def write_wrdata(path, frequency, value, name="t"):
    lines = [f" frequency       {name}               {name}"]
    lines += [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, value)]
    Path(path).write_text("\n".join(lines) + "\n")


def make_run(folder, value, log=GOOD_LOG, name="loop_fb.dat", frequency=None):
    frequency = sweep() if frequency is None else frequency
    (folder / "run.log").write_text(log)
    write_wrdata(folder / name, frequency, value)
    return folder


def write_output_impedance(folder, frequency, gain, capacitance=COUT):
    """Zout = 1/(sC(1+T)) and the admittance sC of the copy of Cout."""
    s = 2j * np.pi * frequency
    write_wrdata(folder / "loop_x_zout.dat", frequency, 1 / (s * capacitance * (1 + gain)), name="zout")
    write_wrdata(folder / "loop_x_cout.dat", frequency, s * capacitance, name="ycout")


def write_shelf(folder, frequency, resistor=5.8e3, capacitor=19.2e-12):
    """v(xrc)/v(x) of the shelf's R-C divider with its far end held."""
    write_wrdata(folder / "loop_x_shelf.dat", frequency, 1 / (1 + 2j * np.pi * frequency * resistor * capacitor),
                 name="shelf")


def measure(command, folder):
    done = subprocess.run([sys.executable, str(MEASURE), command, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert found, f"unexpected output line: {line}"
        figures[found[1]] = float(found[2])
    return done.returncode, figures, done.stderr


def poles(frequency, gain, *pole_hz):
    s = 1j * frequency
    value = gain * np.ones_like(s)
    for pole in pole_hz:
        value = value / (1 + s / pole)
    return value


def from_knots(frequency, knots):
    """Piecewise linear in log frequency through (decade, value) knots."""
    decades, values = zip(*knots)
    return np.interp(np.log10(frequency), decades, values)


# LOOP GAIN FROM SYNTHETIC DATA

def test_two_pole_margin(tmp_path):
    gain, p1, p2 = 1000.0, 1e3, 10e6
    f = sweep()
    make_run(tmp_path, poles(f, gain, p1, p2))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0

    # |T| = 1 solved as a quadratic in f^2
    b = p1 ** 2 + p2 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b + 4 * (gain ** 2 - 1) * p1 ** 2 * p2 ** 2)) / 2)
    margin = 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert "gm_db" not in figures


def test_three_pole_margin_and_gain_margin(tmp_path):
    # Three equal poles: |T| = 1 at p*sqrt(A^(2/3) - 1), and the phase reaches
    # -180 at p*sqrt(3), where |T| = A/8.
    gain, pole = 4.0, 1e6
    make_run(tmp_path, poles(sweep(), gain, pole, pole, pole))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0
    ratio = math.sqrt(gain ** (2 / 3) - 1)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(ratio * pole / 1e6, rel=0.01)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(8 / gain), abs=0.1)


def test_margin_below_minus_180_is_unwrapped(tmp_path):
    # Four equal poles with A = 16 cross at p*sqrt(3) with a phase of -240 deg
    gain, pole = 16.0, 1e5
    make_run(tmp_path, poles(sweep(), gain, pole, pole, pole, pole))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0
    assert figures["pm_deg"] == pytest.approx(-60, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(math.sqrt(3) * pole / 1e6, rel=0.01)
    assert "gm_db" not in figures


def test_positive_feedback_fails(tmp_path):
    make_run(tmp_path, -poles(sweep(), 1000.0, 1e3, 10e6))
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "wired backwards" in error


def test_positive_feedback_that_rings_fails_at_x(tmp_path):
    # The same T at X, where the closed loop grows after the kick
    growing = "ring_early = 1.0e-03 from=1e-07 to=6e-07\nring_late = 5.0e-02 from=2.5e-06 to=3e-06\n"
    make_run(tmp_path, -poles(sweep(), 1000.0, 1e3, 10e6), log=GOOD_LOG + growing, name="loop_x.dat")
    write_wrdata(tmp_path / "loop_x_zx.dat", sweep(), poles(sweep(), 20e3, 150e6), name="zx")
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "does not settle" in error


def test_right_half_plane_pole_at_x_settled(tmp_path):
    # T = A / ((s/a - 1)(1 + s/p)): one real right-half-plane pole, as the X
    # break leaves the local loop through b1's source closed. The closed loop
    # settles, and the margin is the angle between T and -1 at the crossing,
    # atan(fc/a) - atan(fc/p).
    gain, a, p = 100.0, 1e3, 10e6
    f = sweep()
    s = 1j * f
    make_run(tmp_path, gain / ((s / a - 1) * (1 + s / p)), log=GOOD_LOG + SETTLED, name="loop_x.dat")
    write_wrdata(tmp_path / "loop_x_zx.dat", f, poles(f, 20e3, 150e6), name="zx")
    write_shelf(tmp_path, f)
    write_output_impedance(tmp_path, f, gain / ((s / a - 1) * (1 + s / p)))
    rc, figures, error = measure("loop", tmp_path)
    assert rc == 0, error
    b = a ** 2 + p ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b + 4 * (gain ** 2 - 1) * a ** 2 * p ** 2)) / 2)
    margin = math.degrees(math.atan(crossing / a) - math.atan(crossing / p))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["open_rhp"] == 1


def test_ring_lines_required_at_x(tmp_path):
    make_run(tmp_path, poles(sweep(), 1000.0, 1e3, 20e6), name="loop_x.dat")
    write_wrdata(tmp_path / "loop_x_zx.dat", sweep(), poles(sweep(), 20e3, 150e6), name="zx")
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "ring_early" in error


def test_right_half_plane_poles_fail(tmp_path):
    # A right-half-plane pole pair at 1 MHz adds phase, so a naive margin at
    # the crossing just above it would read about 205 deg.
    f = sweep()
    s, w0 = 1j * f, 1e6
    make_run(tmp_path, 1000.0 / ((1 + s / 1e3) * (1 - s / (2 * w0) + (s / w0) ** 2)))
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "right-half-plane" in error


def test_peak_of_one_third_never_crosses(tmp_path):
    make_run(tmp_path, poles(sweep(), 1 / 3, 1e5, 1e7))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0
    assert figures == {"pm_deg": 180, "peak_db": pytest.approx(-9.542, abs=0.01)}


def test_peak_of_minus_3_db_breaks_the_peak_row(tmp_path):
    # A loop 2 that comes within 3 dB of unity still reads 180 deg, so only
    # the loop_rep_peak row can catch it.
    make_run(tmp_path, poles(sweep(), 10 ** (-3 / 20), 1e5, 1e7))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0
    assert figures == {"pm_deg": 180, "peak_db": pytest.approx(-3.0, abs=0.01)}
    rows = tomllib.loads((ROOT / "signoff" / "gelroot.toml").read_text())["spec"]
    limit = next(row["max"] for row in rows if row["figure"] == "loop_rep.peak_db")
    assert figures["peak_db"] > limit


@pytest.mark.parametrize("first_phase, last_phase, gain_margin", [(-150, -110, 42.5), (-110, -150, 31.5)])
def test_last_of_two_crossings(tmp_path, first_phase, last_phase, gain_margin):
    # |T| falls through unity at 100 kHz, rises above it again and falls
    # through it for the last time at 10^7.25 Hz. Both curves are linear in
    # log frequency between knots, so interpolation gives exact figures.
    f = sweep()
    magnitude_db = from_knots(f, [(0, 40), (3, 40), (5.5, -10), (6, -10), (6.5, 10), (7, 10), (8, -30), (10, -70)])
    phase = from_knots(f, [(0, 0), (5, first_phase), (6.25, -100), (7.25, last_phase), (10, -250)])
    make_run(tmp_path, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase)))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0
    assert figures["pm_deg"] == pytest.approx(180 + last_phase, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(10 ** 7.25 / 1e6, rel=0.01)
    assert figures["gm_db"] == pytest.approx(gain_margin, abs=0.1)


def test_gain_above_unity_at_top_fails(tmp_path):
    make_run(tmp_path, poles(sweep(), 1e9, 1e3))
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "top of the sweep" in error


# X POLE

def test_x_pole_single(tmp_path):
    f = sweep()
    fx = 150e6
    make_run(tmp_path, poles(f, 1000.0, 1e3, 20e6), log=GOOD_LOG + SETTLED, name="loop_x.dat")
    write_wrdata(tmp_path / "loop_x_zx.dat", f, poles(f, 20e3, fx), name="zx")
    write_shelf(tmp_path, f)
    write_output_impedance(tmp_path, f, poles(f, 1000.0, 1e3, 20e6))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0
    assert figures["fx_mhz"] == pytest.approx(fx / 1e6, rel=0.01)


def test_x_pole_behind_rc_shelf(tmp_path):
    # 20 kohm at X with 2 kohm + 2 pF in series to ground and 50 fF of node
    # capacitance. The R-C shelves |Z| by 20 dB near 4 MHz, and the pole that
    # counts sits where 50 fF meets 20 kohm || 2 kohm.
    f = sweep()
    s = 2j * np.pi * f
    admittance = 1 / 20e3 + s * 50e-15 + 1 / (2e3 + 1 / (s * 2e-12))
    make_run(tmp_path, poles(f, 1000.0, 1e3, 20e6), log=GOOD_LOG + SETTLED, name="loop_x.dat")
    write_wrdata(tmp_path / "loop_x_zx.dat", f, 1 / admittance, name="zx")
    write_shelf(tmp_path, f)
    write_output_impedance(tmp_path, f, poles(f, 1000.0, 1e3, 20e6))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc == 0
    parallel = 1 / (1 / 20e3 + 1 / 2e3)
    assert figures["fx_mhz"] == pytest.approx(1 / (2 * math.pi * parallel * 50e-15) / 1e6, rel=0.05)


def test_x_impedance_is_required(tmp_path):
    make_run(tmp_path, poles(sweep(), 1000.0, 1e3, 20e6), log=GOOD_LOG + SETTLED, name="loop_x.dat")
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "loop_x_zx.dat" in error


def test_margin_without_x_pole(tmp_path):
    # Z_X stays resistive over the whole sweep, so there is no pole figure,
    # while the margin and the output-impedance margin still print.
    make_x_run(tmp_path)
    write_wrdata(tmp_path / "loop_x_zx.dat", sweep(), 20e3 * np.ones(sweep().size, complex), name="zx")
    rc, figures, error = measure("loop", tmp_path)
    assert rc == 0, error
    assert "fx_mhz" not in figures and "no fx_mhz figure" in error
    dense = np.logspace(5, 8, 30001)
    gain = poles(dense, 1000.0, 1e3, 20e6)
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(gain[crossing])), abs=0.1)
    assert {"zout_peak", "zout_pm_deg", "shelf_mhz"} <= set(figures)


def test_garbled_x_impedance_fails(tmp_path):
    make_x_run(tmp_path)
    garble_line(tmp_path, "loop_x_zx.dat")
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "loop_x_zx.dat" in error


# SHELF CORNER

@pytest.mark.parametrize("resistor, capacitor", [(5.8e3, 19.2e-12), (11.6e3, 19.2e-12)])
def test_shelf_corner(tmp_path, resistor, capacitor):
    make_x_run(tmp_path)
    write_shelf(tmp_path, sweep(), resistor, capacitor)
    rc, figures, error = measure("loop", tmp_path)
    assert rc == 0, error
    corner = 1 / (2 * math.pi * resistor * capacitor)
    assert figures["shelf_mhz"] == pytest.approx(corner / 1e6, rel=0.01)
    assert figures["ugf_shelf_ratio"] == pytest.approx(figures["ugf_mhz"] * 1e6 / corner, rel=0.01)


def test_shelf_that_never_turns_fails(tmp_path):
    make_x_run(tmp_path)
    write_wrdata(tmp_path / "loop_x_shelf.dat", sweep(), np.ones(sweep().size, complex), name="shelf")
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "shelf divider" in error


def test_shelf_file_is_required(tmp_path):
    make_x_run(tmp_path)
    (tmp_path / "loop_x_shelf.dat").unlink()
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "loop_x_shelf.dat" in error


# CLOSED-LOOP OUTPUT IMPEDANCE

def make_x_run(folder):
    f = sweep()
    make_run(folder, poles(f, 1000.0, 1e3, 20e6), log=GOOD_LOG + SETTLED, name="loop_x.dat")
    write_wrdata(folder / "loop_x_zx.dat", f, poles(f, 20e3, 150e6), name="zx")
    write_shelf(folder, f)
    write_output_impedance(folder, f, poles(f, 1000.0, 1e3, 20e6))
    return folder


def test_zout_second_order(tmp_path):
    # T = w0^2/(s(s+p)) with w0^2 = sqrt(2) p^2 crosses unity at w = p with a
    # margin of 45 deg. |1/(1+T)|^2 = x(x+p^2)/((w0^2-x)^2+p^2 x) in x = w^2
    # peaks at x = (w0^2 + sqrt(w0^4 + 2 p^2 w0^2))/2 at 1.61, above 1/(2 sin(PM/2)) = 1.31.
    f = sweep()
    p = 2 * np.pi * 30e6
    w0_squared = math.sqrt(2) * p ** 2
    s = 2j * np.pi * f
    gain = w0_squared / (s * (s + p))
    make_x_run(tmp_path)
    write_output_impedance(tmp_path, f, gain)
    rc, figures, error = measure("loop", tmp_path)
    assert rc == 0, error

    x = (w0_squared + math.sqrt(w0_squared ** 2 + 2 * p ** 2 * w0_squared)) / 2
    peak = math.sqrt(x * (x + p ** 2) / ((w0_squared - x) ** 2 + p ** 2 * x))
    assert figures["zout_peak"] == pytest.approx(peak, rel=0.005)
    assert figures["zout_pm_deg"] == pytest.approx(math.degrees(2 * math.asin(1 / (2 * peak))), abs=0.3)
    assert 30 < figures["zout_pm_deg"] < 45


@pytest.mark.parametrize("first, second", [(1.8, 1.3), (1.3, 1.8)])
def test_zout_peak_above_1mhz(tmp_path, first, second):
    # |Zout| 2 pi f Cout rises to 3 just below 1 MHz, which must not count, and
    # has two peaks above it. Knots sit on sweep points, so the peak is exact.
    f = sweep()
    knots = [(0, 0.01), (5, 0.01), (5.9, 3.0), (6, 0.2), (6.5, first), (7, 0.6), (8, second), (9, 1.0), (10, 1.0)]
    s = 2j * np.pi * f
    make_x_run(tmp_path)
    write_wrdata(tmp_path / "loop_x_zout.dat", f, from_knots(f, knots) / (s * COUT), name="zout")
    rc, figures, error = measure("loop", tmp_path)
    assert rc == 0, error
    assert figures["zout_peak"] == pytest.approx(1.8, rel=1e-4)
    assert figures["zout_pm_deg"] == pytest.approx(math.degrees(2 * math.asin(1 / 3.6)), abs=0.01)


def drop_file(folder, name):
    (folder / name).unlink()


def garble_line(folder, name):
    path = folder / name
    lines = path.read_text().splitlines()
    lines[130] = lines[130][:20]
    path.write_text("\n".join(lines) + "\n")


def stop_at_1mhz(folder, name):
    path = folder / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:122]) + "\n")


def stop_below_1mhz(folder, name):
    path = folder / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:101]) + "\n")


def zero_cout(folder, name):
    write_wrdata(folder / name, sweep(), np.zeros(sweep().size, complex), name="ycout")


def nan_cout(folder, name):
    value = 2j * np.pi * sweep() * COUT
    value[120] = complex("nan")
    write_wrdata(folder / name, sweep(), value, name="ycout")


def low_peak(folder, name):
    s = 2j * np.pi * sweep()
    write_wrdata(folder / name, sweep(), 0.4 / (s * COUT), name="zout")


@pytest.mark.parametrize("spoil, name, fragment", [
    (drop_file, "loop_x_zout.dat", "loop_x_zout.dat is missing"),
    (drop_file, "loop_x_cout.dat", "loop_x_cout.dat is missing"),
    (garble_line, "loop_x_zout.dat", "loop_x_zout.dat line 131"),
    (garble_line, "loop_x_cout.dat", "loop_x_cout.dat line 131"),
    (stop_at_1mhz, "loop_x_zout.dat", "no point above"),
    (stop_below_1mhz, "loop_x_cout.dat", "cannot be read"),
    (zero_cout, "loop_x_cout.dat", "zero value"),
    (nan_cout, "loop_x_cout.dat", "not finite"),
    (low_peak, "loop_x_zout.dat", "below 0.5"),
], ids=["no zout", "no cout", "garbled zout", "garbled cout", "zout to 1 MHz", "cout below 1 MHz",
        "zero cout", "nan cout", "low peak"])
def test_zout_bad_input_fails(tmp_path, spoil, name, fragment):
    make_x_run(tmp_path)
    assert measure("loop", tmp_path)[0] == 0
    spoil(tmp_path, name)
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert fragment in error


# BAD INPUT

def test_missing_loop_file(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    rc, figures, _ = measure("loop", tmp_path)
    assert rc != 0 and not figures


def test_missing_run_log(tmp_path):
    write_wrdata(tmp_path / "loop_fb.dat", sweep(), poles(sweep(), 1000.0, 1e3, 10e6))
    for command in ("loop", "opcheck"):
        rc, figures, error = measure(command, tmp_path)
        assert rc != 0 and not figures
        assert "run.log" in error


def test_garbled_line(tmp_path):
    make_run(tmp_path, poles(sweep(), 1000.0, 1e3, 10e6))
    path = tmp_path / "loop_fb.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50][:20]
    path.write_text("\n".join(lines) + "\n")
    rc, figures, error = measure("loop", tmp_path)
    assert rc != 0 and not figures
    assert "line 51" in error


def test_short_file(tmp_path):
    f = sweep()[:10]
    make_run(tmp_path, poles(f, 0.3, 1e3), frequency=f)
    rc, figures, _ = measure("loop", tmp_path)
    assert rc != 0 and not figures


def test_not_finite(tmp_path):
    value = poles(sweep(), 1000.0, 1e3, 10e6)
    value[120] = complex("nan")
    make_run(tmp_path, value)
    rc, figures, _ = measure("loop", tmp_path)
    assert rc != 0 and not figures


def test_two_loop_files_fail(tmp_path):
    make_run(tmp_path, poles(sweep(), 1000.0, 1e3, 10e6))
    write_wrdata(tmp_path / "loop_rep.dat", sweep(), poles(sweep(), 1 / 3, 1e5))
    rc, figures, _ = measure("loop", tmp_path)
    assert rc != 0 and not figures


def test_vout_low_prints_nothing(tmp_path):
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvout_op = 8.500000e-01\n"
    make_run(tmp_path, poles(sweep(), 1000.0, 1e3, 10e6), log=log)
    rc, figures, error = measure("loop", tmp_path)
    assert rc == 0 and not figures
    assert len(error.strip().splitlines()) == 1 and "wrong state" in error


def test_vout_missing_fails(tmp_path):
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    make_run(tmp_path, poles(sweep(), 1000.0, 1e3, 10e6), log=log)
    rc, figures, _ = measure("loop", tmp_path)
    assert rc != 0 and not figures


# OPERATING POINT CHECK WITH NGSPICE

def ngspice(deck, folder):
    """Run a deck in folder with one thread, leaving its output in run.log."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not installed, so the check cannot run"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        subprocess.run([executable, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=120)
    return (folder / "run.log").read_text()


def test_opcheck_fails_on_transient_fallback(tmp_path):
    text = ngspice((CASES / "optran_fallback.sp").read_text(), tmp_path)
    assert "Transient op" in text
    rc, figures, error = measure("opcheck", tmp_path)
    assert rc != 0 and not figures
    assert "transient fallback" in error


def test_opcheck_fails_on_failed_operating_point(tmp_path):
    ngspice((CASES / "op_failure.sp").read_text(), tmp_path)
    rc, figures, error = measure("opcheck", tmp_path)
    assert rc != 0 and not figures
    assert "failed" in error


# LOOP BENCHES ON THE IDEAL STAND-IN

def standin_values():
    values = {}
    for line in STANDIN.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RCG":
            values[fields[0].lower()] = float(fields[-1])
    return values


def standin_cout():
    """An ideal gelroot_cout equal to Co of the stand-in, for the copy in loop_x."""
    return [".subckt gelroot_cout VOUT VSS", f"Ccopy VOUT VSS {standin_values()['co']}", ".ends gelroot_cout"]


def standin_responses(frequency):
    """Loop gains and X impedance of the stand-in in closed form, with Chold = 1 F for Z_X."""
    v = standin_values()
    s = 2j * np.pi * frequency

    def admittance(resistor, capacitor):
        return 1 / v[resistor] + s * v[capacitor]

    y_out, y_x = admittance("ro", "co"), admittance("rx", "cx") + admittance("rxb", "cxb")
    y_vg, y_fb, y_set = admittance("rg", "cg"), admittance("rf", "cf"), admittance("rs", "cs")
    buffer = v["gb"] * v["gp"] / y_vg

    def fast_loop(y_hold):
        return v["g8"] * (1 + v["ge"] / y_set) * buffer / (y_out + y_fb + y_hold) / y_x

    inner = v["g8"] * buffer / y_x
    accuracy = inner * v["ge"] / y_set / (y_out + inner + y_fb)
    replica = v["gw"] * v["gr"] / admittance("rw", "cw") / (admittance("rr", "cr") + admittance("rre", "cre"))
    impedance = 1 / (y_x * (1 + fast_loop(s * 1.0)))

    # VOUT shorted leaves no return through X, so Zout = Z_open/(1+T)
    output = 1 / ((y_out + y_fb) * (1 + fast_loop(0)))
    return {"loop_x": fast_loop(0), "loop_fb": accuracy, "loop_rep": replica, "zx": impedance, "zout": output}


def without_loops(lines):
    """The deck's lines less its includes of the real top levels of both channels, which the stand-in replaces."""
    includes = {".include $ROOT/ip/gelroot_loops.spice", ".include $ROOT/ip/gelroot_loops_la.spice"}
    kept = [line for line in lines if line.strip() not in includes]
    assert len(kept) == len(lines) - 2, "the loop deck no longer includes the top levels of both channels"
    return kept


def second_channel():
    """The stand-in again under the names of channel 2, which ngspice needs although .if leaves it out."""
    text = STANDIN.read_text().replace("gelroot_loops", "gelroot_loops_la").replace("standin_", "standin_la_")
    return [*text.splitlines(), *(line.replace("gelroot_cout", "gelroot_cout_la") for line in standin_cout())]


def expected_figures(value, frequency):
    magnitude = np.abs(value)
    phase = np.degrees(np.unwrap(np.angle(value)))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        return {"pm_deg": 180, "peak_db": 20 * np.log10(magnitude.max())}
    k = falls[-1]
    return {"pm_deg": 180 + phase[k], "ugf_mhz": frequency[k] / 1e6}


@pytest.mark.parametrize("bench", ["loop_x", "loop_rep", "loop_fb"])
def test_loop_bench_on_standin(tmp_path, bench):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = "\n".join([lines[0], f".include {STANDIN}", *standin_cout(), *second_channel(),
                      *without_loops(lines[1:])]) + "\n"
    text = ngspice(deck, tmp_path)
    assert "vout_op" in text
    rc, figures, error = measure("loop", tmp_path)
    assert rc == 0, error

    dense = np.logspace(0, 10, 20001)
    responses = standin_responses(dense)
    expected = expected_figures(responses[bench], dense)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=2)
    if "ugf_mhz" in expected:
        assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.03)
    else:
        assert figures["peak_db"] == pytest.approx(expected["peak_db"], abs=0.1)
    if bench == "loop_x":
        phase = np.degrees(np.unwrap(np.angle(responses["zx"])))
        fx = dense[np.flatnonzero((phase[:-1] > -45) & (phase[1:] <= -45))[-1]]
        assert figures["fx_mhz"] == pytest.approx(fx / 1e6, rel=0.03)
        shelf = 1 / (2 * math.pi * standin_values()["rshelf"] * standin_values()["cshelf"])
        assert figures["shelf_mhz"] == pytest.approx(shelf / 1e6, rel=0.01)
        assert figures["ugf_shelf_ratio"] == pytest.approx(figures["ugf_mhz"] / figures["shelf_mhz"], rel=1e-4)
        above = dense > 1e6
        normalized = np.abs(responses["zout"][above]) * 2 * np.pi * dense[above] * standin_values()["co"]
        assert figures["zout_peak"] == pytest.approx(normalized.max(), rel=0.02)


def test_opcheck_passes_on_standin(tmp_path):
    lines = (ROOT / "benches" / "loop_fb.sp").read_text().splitlines()
    ngspice("\n".join([lines[0], f".include {STANDIN}", *second_channel(), *without_loops(lines[1:])]) + "\n",
            tmp_path)
    rc, figures, error = measure("opcheck", tmp_path)
    assert rc == 0 and not figures and not error


# SEEDED OPERATING POINTS

SEED = """seed_start
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Transient op started
Note: Transient op finished successfully
seed_end
"""
MEASURED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout_op = 1.0
"""
FALLBACK = "Note: Transient op started\nNote: Transient op finished successfully\n"


def opcheck_log(folder, text):
    (folder / "run.log").write_text(text)
    return measure("opcheck", folder)


def test_fallback_inside_a_seed_is_allowed(tmp_path):
    rc, figures, error = opcheck_log(tmp_path, SEED + MEASURED + SEED + MEASURED)
    assert rc == 0, error


def test_fallback_outside_the_seeds_fails(tmp_path):
    for text in (SEED + MEASURED + FALLBACK, FALLBACK + SEED + MEASURED, SEED + FALLBACK + MEASURED + SEED):
        rc, figures, error = opcheck_log(tmp_path, text)
        assert rc != 0 and "transient fallback" in error


def test_measured_part_keeps_what_lies_between_seeds(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import measure as module
    assert module.measured_part("a\nseed_start\nb\nseed_end\nc\nseed_start\nd\nseed_end\ne") == "a\n\nc\n\ne"


def test_seed_with_no_later_analysis_fails(tmp_path):
    rc, figures, error = opcheck_log(tmp_path, SEED)
    assert rc != 0 and "no analysis" in error


def test_failure_after_a_seed_fails(tmp_path):
    text = SEED + MEASURED + "Error: The operating point could not be simulated successfully.\n"
    rc, figures, error = opcheck_log(tmp_path, text)
    assert rc != 0 and "failed" in error


def test_unpaired_seed_marks_fail(tmp_path):
    for text in (SEED + "seed_start\n" + MEASURED, "seed_end\n" + MEASURED, SEED.replace("seed_end\n", "") + MEASURED,
                 "seed_start\nseed_start\n" + MEASURED + "seed_end\n"):
        rc, figures, error = opcheck_log(tmp_path, text)
        assert rc != 0 and "seed_" in error


def test_seed_mark_inside_a_line_does_not_count(tmp_path):
    text = SEED.replace("seed_start\n", "print seed_start now\n").replace("seed_end\n", "print seed_end now\n")
    rc, figures, error = opcheck_log(tmp_path, text + MEASURED)
    assert rc != 0 and "transient fallback" in error
