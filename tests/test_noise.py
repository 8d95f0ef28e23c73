import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import noise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"

# the cases' ideal ramp, 2.4 V/us from the middle of START's rising edge, and its 3.5 uA
START = 500.05e-9
SLOPE = 2.4e6
T_B = 289.0625e-9
C = 3.5e-6 / SLOPE
GRID = np.logspace(0, 10, 201)


def white(density, frequency=GRID):
    return frequency, np.full(len(frequency), density)


def hand(power, duration, capacitance):
    """S T / (2 C^2), in V."""
    return math.sqrt(power * duration / 2) / capacitance


def write_raw(path, time, ramp):
    """An ASCII ngspice raw file holding v(ramp) and v(start)."""
    lines = ["Title: noise bench case", "Date: Sun Dec 20 21:00:00 2026", "Plotname: Transient Analysis",
             "Flags: real", "No. Variables: 3", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(ramp)\tvoltage", "\t2\tv(start)\tvoltage", "Values:"]
    for i, (t, v) in enumerate(zip(time, ramp)):
        lines += [f"{i}\t{t:.15e}", f"\t{v:.15e}", f"\t{1.2 if t >= START else 0.0:.15e}"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, top=0.96):
    """The cases' spectra and current beside a ramp that starts from compliance, resets and rises to top."""
    for file in CASES.iterdir():
        shutil.copy(file, tmp_path)
    write_raw(tmp_path / "noise_tran.raw", [0, 10e-9, START, START + top / SLOPE, START + 500e-9],
              [0.995, 0, 0, top, top])
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# the integral

@pytest.mark.parametrize("density, duration, capacitance", [(1e-12, T_B, C), (3e-12, 40e-9, 0.2e-12)])
def test_white_noise_on_an_ideal_integrator(density, duration, capacitance):
    result = noise.integrated_rms(*white(density), duration, capacitance)
    assert result == pytest.approx(hand(density ** 2, duration, capacitance), rel=2e-3)


@pytest.mark.parametrize("density, duration", [(1e-12 * math.sqrt(2), T_B), (1e-12, 2 * T_B)])
def test_density_or_time_off_is_caught(density, duration):
    result = noise.integrated_rms(*white(density), duration, C)
    assert result != pytest.approx(hand(1e-24, T_B, C), rel=2e-3)


def test_lorentzian_below_the_band():
    # a pole at 1 kHz, far below 1/T, so the integrator holds the whole spectrum: (T/C)^2 S0 (pi/2) f_p
    power, pole = 1e-22, 1e3
    result = noise.integrated_rms(GRID, np.sqrt(power / (1 + (GRID / pole) ** 2)), T_B, C)
    assert result == pytest.approx(T_B / C * math.sqrt(power * math.pi / 2 * pole), rel=1e-2)


def test_flicker_noise_against_closed_form():
    # For S = K/f from f0, x = pi f T turns the integral into K (T/C)^2 times the integral of sin^2 x / x^3
    # from pi f0 T, which is 3/2 - gamma - ln(2 pi f0 T) when f0 T is small.
    k = 1e-20
    result = noise.integrated_rms(GRID, np.sqrt(k / GRID), T_B, C)
    variance = k * (T_B / C) ** 2 * (1.5 - np.euler_gamma - math.log(2 * math.pi * T_B))
    assert result == pytest.approx(math.sqrt(variance), rel=1e-3)


def test_zero_density_is_joined_by_straight_lines_in_the_band():
    # T = 1 ms, so up to 20 Hz the weighting is (T/C)^2 within 2e-5. The power falls linearly from 1 to 2 Hz
    # and rises from 2 to 20 Hz, which takes 0.5 + 9 Hz of white power out of the band from 1 Hz.
    duration, power = 1e-3, 1e-24
    frequency = np.array([1, 2, 20, 1e8])
    result = noise.integrated_rms(frequency, np.sqrt(power) * np.array([1, 0, 1, 1]), duration, C)
    variance = power * (duration / C) ** 2 * (1 / (2 * duration) - 1 - 9.5)
    assert result == pytest.approx(math.sqrt(variance), rel=1e-4)


def test_zero_density_is_joined_by_straight_lines_in_the_tail():
    # no power up to 1 GHz, a line to the white level at 2 GHz, white to 10 GHz, all in the sin^2 = 1/2 tail
    power, low, high, end = 1e-24, 1e9, 2e9, 1e10
    frequency = np.array([1, low, high, end])
    result = noise.integrated_rms(frequency, np.sqrt(power) * np.array([0, 0, 1, 1]), T_B, C)
    ramp = (math.log(high / low) - 1 + low / high) / (high - low)
    variance = power / (2 * (math.pi * C) ** 2) * (ramp + 1 / high - 1 / end)
    assert result == pytest.approx(math.sqrt(variance), rel=1e-4)


def test_power_rising_as_frequency_in_the_tail():
    # white to 100 MHz, then S = P f / 100 MHz, whose tail integral is P ln(100) / (2 pi^2 C^2 100 MHz)
    power, corner = 1e-24, 1e8
    frequency = np.array([1, corner, 1e10])
    result = noise.integrated_rms(frequency, np.sqrt(power * np.array([1, 1, 100])), T_B, C)
    variance = power * T_B / (2 * C ** 2) + power * (math.log(100) - 1) / (2 * (math.pi * C) ** 2 * corner)
    assert result == pytest.approx(math.sqrt(variance), rel=1e-4)


def test_grid_is_clipped_at_the_lowest_frequency():
    # white from 0.1 Hz and a spike below 1 Hz, which must not count
    frequency = np.array([0.1, 0.5, 1.0, 1e10])
    result = noise.integrated_rms(frequency, [1e-6, 1e-6, 1e-12, 1e-12], T_B, C)
    assert result == pytest.approx(hand(1e-24, T_B, C), rel=2e-3)


# kT/C

def test_ktc_against_hand_value():
    # sqrt(1.380649e-23 * 300.15 / 1e-12)
    assert noise.ktc_rms(1e-12, 27) * 1e3 == pytest.approx(0.0643740, rel=1e-5)


def test_ktc_follows_absolute_temperature():
    ratio = noise.ktc_rms(1e-12, 85) / noise.ktc_rms(1e-12, 27)
    assert ratio == pytest.approx(math.sqrt(358.15 / 300.15), rel=1e-9)


# the row's limit

@pytest.mark.parametrize("target_mv", [0.351, 0.349])
def test_either_side_of_the_ramp_row(tmp_path, capsys, target_mv):
    folder = run_folder(tmp_path)
    density = target_mv * 1e-3 * C * math.sqrt(2 / T_B)
    np.savetxt(folder / "noise_b.txt", np.column_stack(white(density)))
    assert noise.main([str(folder), "--temp", "27", "--inputs", str(ROOT / "sizing" / "vtc.toml")]) == 0
    printed = figures(capsys.readouterr().out)["ramp_rms_mv"]
    assert printed == pytest.approx(target_mv, rel=2e-3)
    assert (printed > 0.35) is (target_mv > 0.35)


# refusals of a spectrum

@pytest.mark.parametrize("first, refused", [(1.1, True), (1.0, False), (0.9, False)])
def test_grid_start_either_side_of_one_hertz(first, refused):
    frequency = np.concatenate([[first], GRID[1:]])
    if refused:
        with pytest.raises(noise.NoiseError, match="starts at 1.1 Hz"):
            noise.integrated_rms(*white(1e-12, frequency), T_B, C)
    else:
        assert noise.integrated_rms(*white(1e-12, frequency), T_B, C) > 0


@pytest.mark.parametrize("factor, refused", [(0.999, True), (1.001, False)])
def test_grid_end_either_side_of_a_hundred_periods(factor, refused):
    frequency = np.geomspace(1, factor * 100 / T_B, 150)
    if refused:
        with pytest.raises(noise.NoiseError, match="below 100/T"):
            noise.integrated_rms(*white(1e-12, frequency), T_B, C)
    else:
        # the tail past 100/T holds 1/(100 pi^2) of the variance
        result = noise.integrated_rms(*white(1e-12, frequency), T_B, C)
        assert result == pytest.approx(hand(1e-24, T_B, C) * math.sqrt(1 - 1 / (100 * math.pi ** 2)), rel=2e-4)


@pytest.mark.parametrize("value, refused", [(-1e-30, True), (math.nan, True), (math.inf, True), (0.0, False)])
def test_one_bad_density(value, refused):
    density = np.full(GRID.size, 1e-12)
    density[100] = value
    if refused:
        with pytest.raises(noise.NoiseError, match="negative|not finite"):
            noise.integrated_rms(GRID, density, T_B, C)
    else:
        assert noise.integrated_rms(GRID, density, T_B, C) > 0


def test_spectrum_without_noise_is_refused():
    with pytest.raises(noise.NoiseError, match="no noise"):
        noise.integrated_rms(*white(0.0), T_B, C)


@pytest.mark.parametrize("step, refused", [(0.0, True), (-1.0, True), (1e-6, False)])
def test_frequencies_must_rise(step, refused):
    frequency = GRID.copy()
    frequency[101] = frequency[100] * (1 + step)
    if refused:
        with pytest.raises(noise.NoiseError, match="rise strictly"):
            noise.integrated_rms(*white(1e-12, frequency), T_B, C)
    else:
        assert noise.integrated_rms(*white(1e-12, frequency), T_B, C) > 0


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("1 1e-12\n10 1e-12 5\n", "two columns"),
    ("1 1e-12\n10 one\n", "not a number"),
    ("1 1e-12\n10 nan\n", None),
])
def test_damaged_spectrum_file(tmp_path, text, match):
    path = tmp_path / "noise_b.txt"
    path.write_text(text)
    if match:
        with pytest.raises(noise.NoiseError, match=match):
            noise.read_spectrum(path)
    else:
        with pytest.raises(noise.NoiseError, match="not finite"):
            noise.integrated_rms(*noise.read_spectrum(path), T_B, C)


def test_binary_spectrum_file(tmp_path):
    path = tmp_path / "noise_b.txt"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(noise.NoiseError, match="not text"):
        noise.read_spectrum(path)


def test_missing_spectrum_file(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_spectrum(tmp_path / "noise_b.txt")


# refusals of the current

@pytest.mark.parametrize("text, match", [
    (" 1.2 3.5e-06\n", "must be positive"),
    (" 1.2 0\n", "must be positive"),
    (" 1.2 nan\n", "must be positive"),
    (" 1.2 -3.5e-06\n 1.2 -3.5e-06\n", "2 rows"),
    (" 1.2 -3.5e-06 amps\n", "not a number"),
    ("", "empty"),
])
def test_damaged_current(tmp_path, text, match):
    path = tmp_path / "noise_b_current.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match=match):
        noise.read_current(path)


def test_smallest_current_is_accepted(tmp_path):
    path = tmp_path / "noise_b_current.txt"
    path.write_text(" 1.2 -1e-15\n")
    assert noise.read_current(path) == 1e-15


def test_missing_current(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read_current(tmp_path / "noise_b_current.txt")


# refusals of the waveform and the temperature

@pytest.mark.parametrize("top, refused", [(0.69275, True), (0.69475, False), (0.09275, True)])
def test_ramp_either_side_of_b(tmp_path, inputs, top, refused):
    folder = run_folder(tmp_path, top)
    if refused:
        with pytest.raises(noise.NoiseError, match="never rises"):
            noise.ramp_noise(folder, inputs, 27)
    else:
        assert noise.ramp_noise(folder, inputs, 27)["start_to_b_ns"] == pytest.approx(T_B * 1e9, rel=1e-9)


def test_missing_waveform(tmp_path, inputs):
    folder = run_folder(tmp_path)
    (folder / "noise_tran.raw").unlink()
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.ramp_noise(folder, inputs, 27)


def test_temperature_from_option_or_environment():
    assert noise.temperature(85.0, {"SIGNOFF_TEMP": "-20"}) == 85.0
    assert noise.temperature(None, {"SIGNOFF_TEMP": "-20"}) == -20.0
    with pytest.raises(noise.NoiseError, match="no temperature"):
        noise.temperature(None, {})
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.temperature(None, {"SIGNOFF_TEMP": "hot"})


# the command line

def run(folder, *options, environment=None):
    return subprocess.run([sys.executable, "-m", "fracdelay_sizer.noise", str(folder), *options],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def test_command_line_against_hand_values(tmp_path):
    result = run(run_folder(tmp_path), "--temp", "27")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    # C = 3.5 uA / 2.4 V/us, and each part is its white density times sqrt(T/2) / C
    assert printed == pytest.approx({
        "ramp_rms_mv": 0.260690,
        "ramp_mid_rms_mv": 0.392792,
        "ramp_a_rms_mv": 0.383326,
        "ktc_rms_mv": 0.0533068,
        "start_to_b_ns": 289.0625,
        "start_to_mid_ns": 164.0625,
        "start_to_a_ns": 39.0625,
        "slope_v_per_us": 2.4,
        "capacitance_pf": 1.45833,
        "ramp_current_ua": 3.5,
    }, rel=2e-3)


def test_command_line_fails_on_a_damaged_folder(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "noise_mid.txt").write_text("1 1e-12\n10\n")
    result = run(folder, "--temp", "27")
    assert result.returncode == 1
    assert result.stderr.startswith("error:") and "two columns" in result.stderr
    assert result.stdout == ""


def test_command_line_fails_without_a_temperature(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
    result = run(run_folder(tmp_path), environment=environment)
    assert result.returncode == 1
    assert "no temperature" in result.stderr
