"""Static trip point of vtc_comparator against vin at A, mid-span and B over the corners, from a DC sweep of its ramp
input, with its bias taken from the real ramp generator held in reset."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from fracdelay_sizer import kit, ngspice, paper, sizing

ROOT = Path(__file__).resolve().parents[2]
SPAN_V = 0.04
STEP_V = 0.05e-3

# the comparator biased from vtc_ramp held in reset, with its ramp input on a source of its own
CIRCUIT = """.temp {temp}
.include {params}
.include {ramp}
.include {comparator}
vdd v_dd 0 {vdd}
ib ibias 0 {{ibias_a}}
vstart start 0 0
vin vin 0 {vin}
vsweep sweep 0 {vin}
xramp v_dd 0 ibias start ramp vtc_ramp
xdut v_dd 0 ibias vin sweep stop vtc_comparator
"""

DECK = "trip of vtc_comparator at {name}\n{models}\n" + CIRCUIT + """.control
set num_threads=1
dc vsweep {low} {high} {step}
wrdata trip.txt v(stop)
.endc
.end
"""


class TripError(RuntimeError):
    pass


def trip_offset(sweep, stop, vin, vdd):
    """Sweep voltage minus vin where STOP first rises through VDD/2, in volts."""
    sweep, stop = np.asarray(sweep, dtype=float), np.asarray(stop, dtype=float)
    if sweep.size < 2 or sweep.size != stop.size or not np.all(np.isfinite(sweep)) or not np.all(np.isfinite(stop)):
        raise TripError("the sweep is empty, uneven or not finite")
    if np.any(np.diff(sweep) <= 0):
        raise TripError("the sweep does not rise monotonically")
    level = vdd / 2
    hits = np.nonzero((stop[:-1] < level) & (stop[1:] >= level))[0]
    if hits.size == 0:
        raise TripError(f"STOP never rises through {level:.3g} V between {sweep[0]:.4g} and {sweep[-1]:.4g} V")
    i = hits[0]
    crossing = sweep[i] + (level - stop[i]) * (sweep[i + 1] - sweep[i]) / (stop[i + 1] - stop[i])
    return crossing - vin


def read_sweep(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise TripError(f"{path} can't be read: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise TripError(f"{path} holds no two columns")
    return data[:, 0], data[:, 1]


def one(task):
    corner, vin, work = task
    folder = Path(work) / f"{corner.name}_{vin * 1000:.2f}"
    deck = DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp, vdd=corner.vdd,
                       params=ROOT / "build/cells/vtc_params.spice", ramp=ROOT / "cells/vtc_ramp/vtc_ramp.spice",
                       comparator=ROOT / "cells/vtc_comparator/vtc_comparator.spice", vin=vin,
                       low=vin - SPAN_V, high=vin + SPAN_V, step=STEP_V)
    ngspice.run(deck, folder)
    sweep, stop = read_sweep(folder / "trip.txt")
    return corner.name, vin, trip_offset(sweep, stop, vin, corner.vdd)


CURRENTS = "currents of vtc_comparator at tt, ramp and vin at mid-span\n{models}\n" + CIRCUIT + """.control
set num_threads=1
op
{prints}
.endc
.end
"""


def currents(corner, vin, work):
    """Drain current of every transistor of the comparator at one corner, with the ramp input at vin."""
    netlist = (ROOT / "cells/vtc_comparator/vtc_comparator.spice").read_text()
    devices = [(line.split()[0], line.split()[5]) for line in netlist.splitlines()
               if line.startswith("x") and "sg13_lv_" in line]
    prints = "\n".join(f"let i_{name[1:]} = 1e6 * @n.xdut.{name}.n{model}[ids]\nprint i_{name[1:]}"
                        for name, model in devices)
    deck = CURRENTS.format(models="\n".join(kit.model_lines(corner)), temp=corner.temp, vdd=corner.vdd,
                           params=ROOT / "build/cells/vtc_params.spice", ramp=ROOT / "cells/vtc_ramp/vtc_ramp.spice",
                           comparator=ROOT / "cells/vtc_comparator/vtc_comparator.spice", vin=vin, prints=prints)
    figures = ngspice.run(deck, Path(work) / f"currents_{corner.name}")
    missing = [name for name, _ in devices if f"i_{name[1:]}" not in figures]
    if missing:
        raise TripError(f"no current printed for {', '.join(missing)}")
    return {name[1:]: figures[f"i_{name[1:]}"] for name, _ in devices}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trip.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--currents", action="store_true", help="also print every device's current at tt, mid-span")
    parser.add_argument("--work", default=str(ROOT / "build" / "comparator-trip"))
    arguments = parser.parse_args(argv)
    numbers = paper.from_inputs(sizing.load_inputs(ROOT / "sizing/vtc.toml")["converter"])
    inputs = (numbers.start_v, (numbers.start_v + numbers.end_v) / 2, numbers.end_v)
    corners = kit.corners(ROOT / "signoff/vtc.limits.toml")
    tasks = [(corner, vin, arguments.work) for corner in corners for vin in inputs]
    try:
        with ProcessPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(one, tasks))
    except (TripError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Corner | A (mV) | mid-span (mV) | B (mV) | change over the range (mV) |")
    print("|---|---|---|---|---|")
    for corner in corners:
        offsets = [1000 * offset for name, _, offset in results if name == corner.name]
        print(f"| {corner.name} | " + " | ".join(f"{offset:+.3f}" for offset in offsets)
              + f" | {max(offsets) - min(offsets):.3f} |")
    if arguments.currents:
        typical = next(corner for corner in corners if corner.name == "tt")
        try:
            values = currents(typical, inputs[1], arguments.work)
        except (TripError, ngspice.SimulationError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("\n| Device | Current at tt, mid-span (uA) |\n|---|---|")
        for name, value in values.items():
            print(f"| {name} | {abs(value):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
