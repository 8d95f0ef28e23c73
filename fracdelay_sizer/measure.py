"""Figures of the VTC benches, computed from the waveforms that the decks write."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import benches, paper, sizing

SAMPLE_S = 0.5e-9
SLOPE_WINDOW_S = 5e-9
COMPLIANCE_DROP = 0.05
BEFORE_START_S = 1e-9
# Figure of a reset bench whose STOP misbehaves, well over every limit
STOP_FAILED = 999.0
INSTANTS = ("START - 1 ns", "A", "mid-span", "B")


class MeasureError(RuntimeError):
    pass


@dataclass
class Ramp:
    inl_pct: float
    slope_v_per_us: float
    ab_time_ns: float
    compliance_v: float


@dataclass
class Drift:
    drift_mv: float
    cycle: int
    instant: str
    differences_mv: np.ndarray


def read_waveform(path, names):
    """Time and the named vectors of an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform {path} is missing")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        time = np.asarray(raw.get_trace("time").get_wave(), dtype=float)
        vectors = [np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names]
    except Exception as error:  # spicelib raises many kinds on a damaged file
        raise MeasureError(f"waveform {path} can't be read: {error}") from None
    if time.size < 3:
        raise MeasureError(f"waveform {path} holds {time.size} points")
    if not all(np.all(np.isfinite(vector)) for vector in [time, *vectors]):
        raise MeasureError(f"waveform {path} holds values that are not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        sense = "repeats" if steps[index] == 0 else "goes back"
        raise MeasureError(f"waveform {path} has a time column that {sense} at {time[index + 1]:.6g} s")
    return time, vectors


def rising_crossing(time, voltage, level, after):
    """First instant after a given time at which the voltage rises through a level."""
    start = np.searchsorted(time, after)
    below = voltage[start:-1] < level
    above = voltage[start + 1:] >= level
    hits = np.nonzero(below & above)[0]
    if hits.size == 0:
        raise MeasureError(f"the waveform never rises through {level:.4g} V after {after * 1e9:.1f} ns")
    i = start + hits[0]
    return time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i])


def ramp_figures(time, voltage, start, low, high, ramp_time):
    """Endpoint-fit INL between the crossings of low and high, slope, A-to-B time and compliance."""
    t_low = rising_crossing(time, voltage, low, start)
    t_high = rising_crossing(time, voltage, high, t_low)
    if t_high > start + ramp_time:
        raise MeasureError(f"the ramp reaches {high:.4g} V only {(t_high - start) * 1e9:.1f} ns after START")

    instants = t_low + SAMPLE_S * np.arange(int(np.floor((t_high - t_low) / SAMPLE_S)) + 1)
    samples = np.interp(instants, time, voltage)
    line = low + (high - low) * (instants - t_low) / (t_high - t_low)
    deviation = samples - line
    inl = 100 * np.max(np.abs(deviation)) / (high - low)
    slope = (high - low) / (t_high - t_low)

    # Compliance point
    end = min(start + ramp_time, time[-1]) - SLOPE_WINDOW_S / 2
    later = time[(time >= t_high) & (time <= end)]
    if later.size < 2:
        raise MeasureError("the waveform has no points between B and the end of the ramp")
    local = (np.interp(later + SLOPE_WINDOW_S / 2, time, voltage) - np.interp(later - SLOPE_WINDOW_S / 2, time, voltage)) / SLOPE_WINDOW_S
    low_slope = np.nonzero(local < (1 - COMPLIANCE_DROP) * slope)[0]
    if low_slope.size == 0:
        raise MeasureError("the ramp never reaches compliance before START falls")
    compliance = float(np.interp(later[low_slope[0]], time, voltage))
    return Ramp(inl, slope * 1e-6, (t_high - t_low) * 1e9, compliance)


def drift_figures(time, voltage, starts, low, high, ramp_time):
    """Differences from the first cycle of v(ramp) at START minus 1 ns and at the instants, after START,
    at which the first cycle crosses A, mid-span and B. starts holds every cycle's START edge."""
    if len(starts) < 2:
        raise MeasureError(f"the drift needs at least two cycles, got {len(starts)}")
    first = starts[0]
    if time[0] > first - BEFORE_START_S:
        raise MeasureError(f"the waveform starts at {time[0] * 1e9:.1f} ns, after the instant before the first START")
    t_low = rising_crossing(time, voltage, low, first)
    t_mid = rising_crossing(time, voltage, (low + high) / 2, t_low)
    t_high = rising_crossing(time, voltage, high, t_mid)
    if t_high > first + ramp_time:
        raise MeasureError(f"the first cycle reaches {high:.4g} V only {(t_high - first) * 1e9:.1f} ns after START")
    offsets = np.array([-BEFORE_START_S, t_low - first, t_mid - first, t_high - first])
    if starts[-1] + offsets[-1] > time[-1]:
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.1f} ns, before B of the last cycle")

    reference = np.interp(first + offsets, time, voltage)
    differences = 1e3 * np.array([np.interp(start + offsets, time, voltage) - reference for start in starts[1:]])
    cycle, instant = np.unravel_index(np.argmax(np.abs(differences)), differences.shape)
    return Drift(float(abs(differences[cycle, instant])), int(cycle) + 2, INSTANTS[instant], differences)


def pedestal(time, voltage, start, edge, low, high):
    """The ramp's straight line through its crossings of A and B, taken back to the middle of START's rising
    edge, less v(ramp) 1 ns before START: the step that the conversion sees at the release of reset."""
    t_low = rising_crossing(time, voltage, low, start)
    t_high = rising_crossing(time, voltage, high, t_low)
    slope = (high - low) / (t_high - t_low)
    at_start = low - slope * (t_low - (start + edge / 2))
    return at_start - float(np.interp(start - BEFORE_START_S, time, voltage))


def ramp(folder, inputs):
    time, (voltage,) = read_waveform(Path(folder) / "ramp.raw", ["v(ramp)"])
    numbers = paper.from_inputs(inputs["converter"])
    start = benches.cycle_start(inputs, 3)
    return ramp_figures(time, voltage, start, numbers.start_v, numbers.end_v, numbers.ramp_time_s)


def stop_fault(time, stop, starts, ramp_time, vdd):
    """What is wrong with STOP, or None when it is low at every START and rises through VDD/2 in every cycle while
    START is high."""
    half = vdd / 2
    for number, start in enumerate(starts, 1):
        if np.interp(start, time, stop) >= half:
            return f"STOP is high at START of cycle {number}"
        try:
            rise = rising_crossing(time, stop, half, start)
        except MeasureError:
            rise = np.inf
        if rise > start + ramp_time:
            return f"STOP does not rise in cycle {number} while START is high"
    return None


def mean_supply(time, current, start, end):
    """Mean current out of the supply from start to end, in A. ngspice counts a source's current into its plus
    node, so a supply that delivers current reads negative."""
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the waveform from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns does not cover "
                           f"{start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = (time > start) & (time < end)
    instants = np.concatenate([[start], time[inside], [end]])
    values = np.interp(instants, time, current)
    return -float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(instants))) / (end - start)


def drift(folder, inputs):
    """The ramp alone, in the drift bench."""
    time, (voltage,) = read_waveform(Path(folder) / "drift.raw", ["v(ramp)"])
    numbers = paper.from_inputs(inputs["converter"])
    cycles = benches.timing(inputs)["reset_cycles"]
    starts = [benches.reset_start(inputs, cycle) for cycle in range(1, cycles + 1)]
    return drift_figures(time, voltage, starts, numbers.start_v, numbers.end_v, numbers.ramp_time_s)


def reset(folder, inputs):
    """The converter in the reset bench: the drift of its ramp against cycle 1 and the mean supply current over
    cycle 3, both printed as STOP_FAILED unless STOP is low at every START and rises in every cycle."""
    time, (voltage, start_wave, stop, current) = read_waveform(Path(folder) / "reset.raw",
                                                               ["v(ramp)", "v(start)", "v(stop)", "i(vdd)"])
    numbers = paper.from_inputs(inputs["converter"])
    cycles = benches.timing(inputs)["reset_cycles"]
    if cycles < 4:
        raise MeasureError(f"the supply current is read over cycle 3 up to cycle 4's START, and the bench runs {cycles} cycles")
    starts = [benches.reset_start(inputs, cycle) for cycle in range(1, cycles + 1)]
    result = drift_figures(time, voltage, starts, numbers.start_v, numbers.end_v, numbers.ramp_time_s)
    supply = mean_supply(time, current, starts[2], starts[3])
    fault = stop_fault(time, stop, starts, numbers.ramp_time_s, float(np.max(start_wave)))
    if fault:
        return {"settle_mv": STOP_FAILED, "supply_ua": STOP_FAILED, "stop_fault": fault}
    return {"settle_mv": result.drift_mv, "supply_ua": supply * 1e6, "stop_fault": None}


def reset_figures(folder, inputs):
    figures = reset(folder, inputs)
    if figures["stop_fault"]:
        print(f"note: {figures['stop_fault']}", file=sys.stderr)
    return {"settle_mv": figures["settle_mv"], "supply_ua": figures["supply_ua"]}


FIGURES = {
    "ramp": lambda folder, inputs: vars(ramp(folder, inputs)),
    "drift": lambda folder, inputs: {"ramp_drift_mv": drift(folder, inputs).drift_mv},
    "reset": reset_figures,
}


def print_figures(folder, compute, errors):
    """Prints the figures of a bench's run folder as name = value lines, or the error; returns the exit code."""
    if not folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = compute()
    except (*errors, sizing.SizingError, paper.InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracdelay_sizer.measure")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--inputs", default="sizing/vtc.toml")
    arguments = parser.parse_args(argv)
    return print_figures(arguments.folder, lambda: FIGURES[arguments.bench](arguments.folder,
                                                                           sizing.load_inputs(arguments.inputs)),
                         (MeasureError,))


if __name__ == "__main__":
    sys.exit(main())
