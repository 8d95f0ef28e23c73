"""Comparator delay over the input range, from the seven transients of the delay bench."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, measure, paper, sizing

INPUT_COUNT = 7
CYCLES = (1, 2, 3)
VECTORS = ["v(ramp)", "v(stop)", "v(start)", "v(vin)", "v(v_dd)"]
START_WINDOW_S = 1e-9
STOP_LOW_SHARE = 0.1
VIN_TOLERANCE_V = 0.1e-3


class DelayError(RuntimeError):
    pass


@dataclass
class Conversion:
    delay_s: float
    stop_time_s: float


def input_levels(inputs):
    """The seven inputs, evenly spaced from A to B."""
    numbers = paper.from_inputs(inputs.get("converter", {}))
    return numbers.start_v + (numbers.end_v - numbers.start_v) * np.arange(INPUT_COUNT) / (INPUT_COUNT - 1)


def supply(time, vdd):
    return float(np.trapezoid(vdd, time) / (time[-1] - time[0]))


def start_edges(time, start, starts, threshold, where):
    edges = []
    for cycle, instant in zip(CYCLES, starts):
        try:
            edge = measure.rising_crossing(time, start, threshold, instant - START_WINDOW_S)
        except measure.MeasureError:
            raise DelayError(f"{where}, cycle {cycle}: START never rises through {threshold:.4g} V after "
                             f"{(instant - START_WINDOW_S) * 1e9:.3f} ns") from None
        if edge > instant + START_WINDOW_S:
            raise DelayError(f"{where}, cycle {cycle}: START rises through {threshold:.4g} V at {edge * 1e9:.3f} ns, "
                             f"not within {START_WINDOW_S * 1e9:.0f} ns of {instant * 1e9:.3f} ns")
        edges.append(edge)
    return edges


def stop_edges(time, stop, edges, vdd, where):
    """STOP's rising edge in every cycle, after low at that cycle's START."""
    for cycle, edge in zip(CYCLES, edges):
        level = float(np.interp(edge, time, stop))
        if level >= STOP_LOW_SHARE * vdd:
            raise DelayError(f"{where}, cycle {cycle}: STOP is at {level:.4g} V at START, not below "
                             f"{STOP_LOW_SHARE * 100:.0f} % of VDD ({STOP_LOW_SHARE * vdd:.4g} V)")

    threshold = vdd / 2
    rises = []
    for cycle, edge, following in zip(CYCLES, edges, [*edges[1:], np.inf]):
        try:
            rise = measure.rising_crossing(time, stop, threshold, edge)
        except measure.MeasureError:
            rise = np.inf
        if rise >= following:
            ending = "before the next START" if np.isfinite(following) else "before the run ends"
            raise DelayError(f"{where}, cycle {cycle}: STOP never rises through {threshold:.4g} V {ending}")
        rises.append(rise)
    return rises


def input_delay(time, ramp, stop, start, vin, vdd, starts, ramp_time, number):
    """Delay of cycle 3 from v(ramp) rising through v(vin) to STOP rising through VDD/2, and STOP's time from
    START, for one input. starts holds the expected START edge of the three cycles."""
    where = f"input {number}"
    vectors = [np.asarray(vector, dtype=float) for vector in (time, ramp, stop, start, vin, vdd)]
    time, ramp, stop, start, vin, vdd = vectors
    if len(starts) != len(CYCLES):
        raise DelayError(f"{where}: {len(CYCLES)} START instants expected, got {len(starts)}")
    if any(vector.ndim != 1 or vector.shape != time.shape for vector in vectors) or time.size < 3:
        raise DelayError(f"{where}: the waveform's vectors are too short or of unequal length")
    if not all(np.all(np.isfinite(vector)) for vector in vectors) or not np.all(np.isfinite(starts)):
        raise DelayError(f"{where}: the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise DelayError(f"{where}: the waveform's time column goes back or stands still")
    vdd_mean = supply(time, vdd)
    if not vdd_mean > 0:
        raise DelayError(f"{where}: the supply's mean is {vdd_mean:.4g} V")

    edges = start_edges(time, start, starts, vdd_mean / 2, where)
    rises = stop_edges(time, stop, edges, vdd_mean, where)

    # Crossing of vin in cycle 3
    try:
        crossing = measure.rising_crossing(time, ramp - vin, 0.0, edges[-1])
    except measure.MeasureError:
        crossing = np.inf
    if crossing > starts[-1] + ramp_time:
        raise DelayError(f"{where}, cycle 3: the ramp does not rise through vin ({np.mean(vin) * 1e3:.2f} mV) "
                         f"before START falls at {(starts[-1] + ramp_time) * 1e9:.1f} ns")
    return Conversion(rises[-1] - crossing, rises[-1] - edges[-1])


def spread(conversions, levels):
    """variation_ps, the extreme delays, the STOP time's endpoint INL and every input's delay."""
    if len(conversions) != INPUT_COUNT or len(levels) != INPUT_COUNT:
        raise DelayError(f"{INPUT_COUNT} inputs expected, got {len(conversions)} conversions and {len(levels)} levels")
    delays = np.array([conversion.delay_s for conversion in conversions])
    stops = np.array([conversion.stop_time_s for conversion in conversions])
    levels = np.asarray(levels, dtype=float)
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(stops)) and np.all(np.isfinite(levels))):
        raise DelayError("a delay, STOP time or input is not finite")
    if levels[-1] == levels[0]:
        raise DelayError("the first and last inputs are equal")

    line = stops[0] + (stops[-1] - stops[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    figures = {
        "variation_ps": (delays.max() - delays.min()) * 1e12,
        "delay_min_ns": delays.min() * 1e9,
        "delay_max_ns": delays.max() * 1e9,
        "stop_inl_ps": np.max(np.abs(stops - line)) * 1e12,
    }
    figures.update({f"delay_{number}_ns": value * 1e9 for number, value in enumerate(delays, 1)})
    return {name: float(value) for name, value in figures.items()}


def delay(folder, inputs):
    folder = Path(folder)
    levels = input_levels(inputs)
    starts = [benches.cycle_start(inputs, cycle) for cycle in CYCLES]
    ramp_time = paper.from_inputs(inputs["converter"]).ramp_time_s

    paths = [folder / f"delay_{number}.raw" for number in range(1, INPUT_COUNT + 1)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise DelayError(f"{', '.join(missing)} missing from {folder}")

    conversions = []
    for number, (path, level) in enumerate(zip(paths, levels), 1):
        try:
            time, (ramp, stop, start, vin, vdd) = measure.read_waveform(path, VECTORS)
        except measure.MeasureError as error:
            raise DelayError(str(error)) from None
        worst = float(vin[np.argmax(np.abs(vin - level))])
        if abs(worst - level) > VIN_TOLERANCE_V:
            raise DelayError(f"{path.name} holds vin = {worst * 1e3:.4f} mV, not input {number} at "
                             f"{level * 1e3:.4f} mV")
        conversions.append(input_delay(time, ramp, stop, start, vin, vdd, starts, ramp_time, number))
    return spread(conversions, levels)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracdelay_sizer.delay")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--inputs", default="sizing/vtc.toml")
    arguments = parser.parse_args(argv)
    return measure.print_figures(arguments.folder, lambda: delay(arguments.folder, sizing.load_inputs(arguments.inputs)),
                                 (DelayError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
