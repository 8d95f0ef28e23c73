"""Ramp part and kT/C part of the VTC's input noise, from the noise bench's run folder."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import benches, measure, sizing

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
LOWEST_HZ = 1.0

# A white tail past F holds about 1/(pi^2 F T) of the total, so a grid that stops at 100/T loses 0.1 % of it.
GRID_END_PERIODS = 100
EXACT_PERIODS = 40
STEPS_PER_PERIOD = 32
STEPS_PER_DECADE = 40
NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)

SPECTRA = {"b": "noise_b.txt", "mid": "noise_mid.txt", "a": "noise_a.txt"}
WAVEFORM = "noise_tran.raw"
CURRENT = "noise_b_current.txt"


class NoiseError(RuntimeError):
    pass


def integrated_rms(frequency, density, duration, capacitance, lowest=LOWEST_HZ):
    """Rms voltage that a current noise density (A/sqrt(Hz)) leaves on a capacitance that integrates it for a
    duration: the root of the integral from lowest up of S(f) (sin(pi f T) / (pi f C))^2, with S the density
    squared and taken as a power law between grid points."""
    frequency, power = checked_spectrum(frequency, density, duration, lowest)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise NoiseError(f"capacitance must be positive and finite, got {capacitance}")

    # exact weighting up to the cut
    cut = max(EXACT_PERIODS / duration, lowest)
    edges = np.unique(np.concatenate([
        [lowest, cut],
        frequency,
        np.geomspace(lowest, cut, int(np.ceil(STEPS_PER_DECADE * np.log10(cut / lowest))) + 1),
        np.arange(1, EXACT_PERIODS * STEPS_PER_PERIOD) / (STEPS_PER_PERIOD * duration),
    ]))
    edges = edges[(edges >= lowest) & (edges <= cut)]
    half = np.diff(edges)[:, None] / 2
    points = (edges[:-1, None] + edges[1:, None]) / 2 + half * NODES
    weighting = (duration / capacitance * np.sinc(points * duration)) ** 2
    exact = float(np.sum(half * WEIGHTS * power_at(frequency, power, points) * weighting))

    # Past the cut sin^2 is taken at its mean of 1/2, which costs about 1e-5 because S / f^2 barely moves in 1/T.
    tail = power_over_square(frequency, power, cut) / (2 * (math.pi * capacitance) ** 2)
    if not exact + tail > 0:
        raise NoiseError(f"spectrum holds no noise above {lowest:.6g} Hz")
    return math.sqrt(exact + tail)


def checked_spectrum(frequency, density, duration, lowest=LOWEST_HZ):
    """Frequencies and noise power of a spectrum fit for the integral, or NoiseError."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (math.isfinite(duration) and duration > 0):
        raise NoiseError(f"integration time must be positive and finite, got {duration}")
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError(f"spectrum needs two columns of equal length with at least two rows, got {frequency.shape} "
                         f"and {density.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds values that are not finite")
    if np.any(density < 0):
        raise NoiseError(f"spectrum holds a negative density at {frequency[np.argmax(density < 0)]:.6g} Hz")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("spectrum frequencies must be positive and rise strictly")
    if frequency[0] > lowest:
        raise NoiseError(f"spectrum starts at {frequency[0]:.6g} Hz, above the lowest frequency {lowest:.6g} Hz")
    if frequency[-1] < GRID_END_PERIODS / duration:
        raise NoiseError(f"spectrum ends at {frequency[-1]:.6g} Hz, below {GRID_END_PERIODS}/T = "
                         f"{GRID_END_PERIODS / duration:.6g} Hz, and white noise past its end would hold "
                         f"{100 / (math.pi ** 2 * frequency[-1] * duration):.2g} % of the total")
    return frequency, density ** 2


def power_at(frequency, power, points):
    """Noise power between grid points, a power law where both neighbours are above zero and a straight line
    where one is zero."""
    k = np.clip(np.searchsorted(frequency, points, side="right") - 1, 0, frequency.size - 2)
    f0, f1, p0, p1 = frequency[k], frequency[k + 1], power[k], power[k + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        law = p0 * (points / f0) ** (np.log(p1 / p0) / np.log(f1 / f0))
    line = p0 + (p1 - p0) * (points - f0) / (f1 - f0)
    return np.where((p0 > 0) & (p1 > 0), law, line)


def power_over_square(frequency, power, cut):
    """Integral of the noise power over f^2 from cut to the end of the grid, exact for the interpolation."""
    edges = np.concatenate([[cut], frequency[frequency > cut]])
    levels = power_at(frequency, power, edges)
    f0, f1, p0, p1 = edges[:-1], edges[1:], levels[:-1], levels[1:]
    span = np.log(f1 / f0)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(p1 / p0) / span
        u = (exponent - 1) * span
        growth = np.where(np.abs(u) < 1e-12, 1.0, np.expm1(u) / u)
        law = p0 / f0 * span * growth
        rise = (p1 - p0) / (f1 - f0)
        line = (p0 - rise * f0) * (1 / f0 - 1 / f1) + rise * span
    return float(np.sum(np.where((p0 > 0) & (p1 > 0), law, line)))


def ktc_rms(capacitance, temperature_c):
    """Rms voltage of the kT/C noise that a reset leaves on a capacitance."""
    kelvin = temperature_c + ZERO_CELSIUS
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise NoiseError(f"temperature {temperature_c} C is not a physical temperature")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def read_rows(path, what):
    """Rows of numbers of a wrdata file, refusing an empty or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{what} {path} is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise NoiseError(f"{what} {path} is not text") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise NoiseError(f"{what} {path} line {number} holds a value that is not a number: {line.strip()!r}") from None
    if not rows:
        raise NoiseError(f"{what} {path} is empty")
    return rows


def read_spectrum(path):
    """Frequency and density columns of a wrdata file of onoise_spectrum."""
    rows = read_rows(path, "spectrum")
    if any(len(row) != 2 for row in rows):
        raise NoiseError(f"spectrum {path} has rows without exactly two columns")
    frequency, density = np.array(rows).T
    return frequency, density


def read_current(path):
    """Ramp current from the wrdata file of i(vsense), whose sign is the opposite of the ramp current's."""
    rows = read_rows(path, "ramp current")
    if len(rows) != 1:
        raise NoiseError(f"ramp current {path} holds {len(rows)} rows, not one")
    current = -rows[0][-1]
    if not (math.isfinite(current) and current > 0):
        raise NoiseError(f"ramp current {path} gives {current:.6g} A, and it must be positive and finite")
    return current


def temperature(option, environ=os.environ):
    """Temperature in deg C, from the option or else SIGNOFF_TEMP."""
    if option is not None:
        return option
    text = environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise NoiseError("no temperature: give --temp or set SIGNOFF_TEMP")
    try:
        return float(text)
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def ramp_noise(folder, inputs, temperature_c):
    """Figures of a noise bench's run folder."""
    folder = Path(folder)
    values = benches.timing(inputs)
    low, high = values["v_a"], values["v_b"]
    start = values["t_ramp"] + values["t_edge"] / 2

    # times from START
    levels = {"b": high, "mid": (low + high) / 2, "a": low}
    try:
        time, (voltage,) = measure.read_waveform(folder / WAVEFORM, ["v(ramp)"])
        durations = {name: measure.rising_crossing(time, voltage, level, start) - start for name, level in levels.items()}
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    if not durations["a"] < durations["mid"] < durations["b"]:
        raise NoiseError("the ramp crosses A, mid-span and B out of order")

    slope = (high - low) / (durations["b"] - durations["a"])
    current = read_current(folder / CURRENT)
    capacitance = current / slope

    rms = {}
    for name, file in SPECTRA.items():
        frequency, density = read_spectrum(folder / file)
        try:
            rms[name] = integrated_rms(frequency, density, durations[name], capacitance)
        except NoiseError as error:
            raise NoiseError(f"{folder / file}: {error}") from None

    return {
        "ramp_rms_mv": rms["b"] * 1e3,
        "ramp_mid_rms_mv": rms["mid"] * 1e3,
        "ramp_a_rms_mv": rms["a"] * 1e3,
        "ktc_rms_mv": ktc_rms(capacitance, temperature_c) * 1e3,
        "start_to_b_ns": durations["b"] * 1e9,
        "start_to_mid_ns": durations["mid"] * 1e9,
        "start_to_a_ns": durations["a"] * 1e9,
        "slope_v_per_us": slope * 1e-6,
        "capacitance_pf": capacitance * 1e12,
        "ramp_current_ua": current * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracdelay_sizer.noise")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--inputs", default="sizing/vtc.toml")
    parser.add_argument("--temp", type=float, help="temperature in deg C, SIGNOFF_TEMP by default")
    arguments = parser.parse_args(argv)
    return measure.print_figures(arguments.folder, lambda: ramp_noise(arguments.folder, sizing.load_inputs(arguments.inputs),
                                                                      temperature(arguments.temp)), (NoiseError,))


if __name__ == "__main__":
    sys.exit(main())
