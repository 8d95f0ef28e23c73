"""Wake-up of the ramp after power-up: the cycles until v(ramp) at B stays on its settled value."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, measure, paper, sizing

TOLERANCE_V = 0.5e-3
LAST_CYCLES = 10
SETTLED_SHARE = 0.1
MIN_CYCLES = 20
WAKE_START_S = 10e-6
WAKE_CYCLES = 300


class WakeupError(RuntimeError):
    pass


@dataclass
class Wakeup:
    cycles_to_settle: int
    first_cycle_error_mv: float
    last_cycles_spread_mv: float
    b_time_ns: float
    values_v: np.ndarray

    @property
    def errors_mv(self):
        return 1e3 * (self.values_v - self.values_v[-1])


def cycle_starts(inputs, cycles):
    """START's rising edge of every wake-up cycle; cycle 1 starts at WAKE_START_S."""
    return WAKE_START_S + benches.timing(inputs)["t_sample"] * np.arange(cycles)


def rising_edges(time, voltage, level):
    index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    return time[index] + (level - voltage[index]) * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])


def check_start(time, start, starts, ramp_time):
    """START must rise once per cycle, within each cycle's ramp, so the deck and the expected edges agree."""
    edges = rising_edges(time, start, np.max(start) / 2)
    if edges.size != len(starts):
        raise WakeupError(f"START rises {edges.size} times in the waveform, against {len(starts)} cycles expected")
    late = np.nonzero((edges < starts) | (edges > starts + ramp_time))[0]
    if late.size:
        cycle = late[0]
        raise WakeupError(f"START of cycle {cycle + 1} rises at {edges[cycle] * 1e6:.4f} us, "
                          f"not within the ramp from {starts[cycle] * 1e6:.4f} us")


def wakeup_figures(time, ramp, start, starts, level, ramp_time):
    """Cycles until v(ramp), at the time after START at which the last cycle crosses level, stays within
    TOLERANCE_V of the last cycle's value. starts holds every cycle's START edge."""
    starts = np.asarray(starts, dtype=float)
    if starts.size < MIN_CYCLES:
        raise WakeupError(f"the wake-up needs at least {MIN_CYCLES} cycles, got {starts.size}")
    if not (time.shape == ramp.shape == start.shape) or time.size < 3:
        raise WakeupError("the waveform's vectors are too short or of unequal length")
    if not all(np.all(np.isfinite(vector)) for vector in (time, ramp, start)):
        raise WakeupError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WakeupError("the waveform's time column repeats or goes back")
    check_start(time, start, starts, ramp_time)

    # B in the last cycle
    last = starts[-1]
    try:
        crossing = measure.rising_crossing(time, ramp, level, last)
    except measure.MeasureError:
        if time[-1] < last + ramp_time:
            raise WakeupError(f"the run ends at {time[-1] * 1e6:.4f} us, before the last cycle reaches "
                              f"{level:.4g} V") from None
        raise WakeupError(f"the last cycle never reaches {level:.4g} V") from None
    b_time = crossing - last
    if b_time > ramp_time:
        raise WakeupError(f"the last cycle reaches {level:.4g} V only {b_time * 1e9:.1f} ns after START, "
                          f"after START falls")
    instants = starts + b_time
    if time[0] > instants[0]:
        raise WakeupError(f"the waveform starts at {time[0] * 1e6:.4f} us, after cycle 1 reaches its instant")

    # Settling
    values = np.interp(instants, time, ramp)
    errors = values - values[-1]
    spread = np.max(np.abs(errors[-LAST_CYCLES:]))
    if spread > SETTLED_SHARE * TOLERANCE_V:
        cycle = starts.size - LAST_CYCLES + np.argmax(np.abs(errors[-LAST_CYCLES:])) + 1
        raise WakeupError(f"the run is not settled: cycle {cycle} lies {spread * 1e3:.4f} mV from the last cycle, "
                          f"more than {SETTLED_SHARE * TOLERANCE_V * 1e3:.3g} mV; run more cycles")
    outside = np.nonzero(np.abs(errors) > TOLERANCE_V)[0]
    cycles = int(outside[-1]) + 2 if outside.size else 1
    return Wakeup(cycles, float(errors[0] * 1e3), float(spread * 1e3), float(b_time * 1e9), values)


def wakeup(folder, inputs, cycles=WAKE_CYCLES):
    try:
        time, (ramp, start) = measure.read_waveform(Path(folder) / "wakeup.raw", ["v(ramp)", "v(start)"])
    except measure.MeasureError as error:
        raise WakeupError(str(error)) from None
    numbers = paper.from_inputs(inputs["converter"])
    return wakeup_figures(time, ramp, start, cycle_starts(inputs, cycles), numbers.end_v, numbers.ramp_time_s)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracdelay_sizer.wakeup")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--inputs", default="sizing/vtc.toml")
    parser.add_argument("--cycles", type=int, default=WAKE_CYCLES, help="wake_cycles of the run")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = wakeup(arguments.folder, sizing.load_inputs(arguments.inputs), arguments.cycles)
    except (WakeupError, sizing.SizingError, paper.InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cycles_to_settle = {result.cycles_to_settle}")
    for name in ("first_cycle_error_mv", "last_cycles_spread_mv", "b_time_ns"):
        print(f"{name} = {getattr(result, name):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
