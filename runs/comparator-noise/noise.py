"""The comparator's part of the VTC's input noise, weighted with the STOP shift of a small input pulse."""

import argparse
import math
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from fracdelay_sizer import benches, kit, measure, ngspice, noise, paper, sizing

ROOT = Path(__file__).resolve().parents[2]
CELLS = {
    "vtc_params.spice": ROOT / "build/cells/vtc_params.spice",
    "vtc_ramp.spice": ROOT / "cells/vtc_ramp/vtc_ramp.spice",
    "vtc_comparator.spice": ROOT / "cells/vtc_comparator/vtc_comparator.spice",
    "vtc.spice": ROOT / "cells/vtc/vtc.spice",
}

# pulse on vin
PULSE_V = 1e-3
PULSE_WIDTH_S = 0.2e-9
PULSE_EDGE_S = 10e-12
POINTS_BEFORE = 24
POINTS_AFTER = 16
LINEARITY_SCALE = 2

# Every transient carries the corners of all pulses, so that baseline and pulse runs take the same steps up to the
# pulse. The tolerances are tighter than the delay bench's because the shifts are a few ps.
MAX_STEP_S = 0.5e-9
OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9"
SLOPE_WINDOW_S = 10e-9

# trip point and spectrum
TRIP_SPAN_V = 0.04
TRIP_STEP_V = 0.05e-3
FINE_SPAN_V = 0.2e-3
FINE_STEP_V = 0.5e-6
LOWEST_HZ = 1.0
HIGHEST_HZ = 10e9
FLICKER_HZ = 100e3
LOG_STEPS_PER_DECADE = 200
LINEAR_STEPS_PER_WINDOW = 16
ROW_LIMIT_MV = 0.5
# ngspice's log grid misses its end points by a few ulp
GRID_TOLERANCE = 1e-9


class ComparatorNoiseError(RuntimeError):
    pass


# raw files

def read_raw(path):
    """Variable names and data rows of an ngspice binary raw file with real values."""
    try:
        vectors = ngspice.read_raw(path)
    except ngspice.SimulationError as error:
        raise ComparatorNoiseError(str(error)) from None
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names])
    if len(names) < 2 or data.shape[0] < 2:
        raise ComparatorNoiseError(f"raw file {path} should hold two or more points of two or more variables")
    if not np.all(np.isfinite(data)):
        raise ComparatorNoiseError(f"raw file {path} holds values that are not finite")
    return names, data


def vectors(path, wanted):
    """The named columns of a raw file, the first column (time or frequency) first."""
    names, data = read_raw(path)
    missing = [name for name in wanted if name not in names]
    if missing:
        raise ComparatorNoiseError(f"raw file {path} lacks {', '.join(missing)}")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ComparatorNoiseError(f"the {names[0]} column of {path} does not rise strictly")
    return scale, [data[:, names.index(name)] for name in wanted]


# STOP shift

def rising_time(time, values, level, after):
    """First instant after a given time at which the values rise through a level, interpolated linearly."""
    try:
        return measure.rising_crossing(time, values, level, after)
    except measure.MeasureError as error:
        raise ComparatorNoiseError(str(error)) from None


def stop_shift(reference, shifted, level, after):
    """STOP's rising time in a shifted run less its time in the reference run; each run is (time, stop)."""
    return rising_time(*shifted, level, after) - rising_time(*reference, level, after)


def ramp_slope(time, ramp, instant):
    """Slope of the ramp over a window centred on an instant, in V/s."""
    half = SLOPE_WINDOW_S / 2
    if instant - half < time[0] or instant + half > time[-1]:
        raise ComparatorNoiseError(f"the waveform does not cover {SLOPE_WINDOW_S * 1e9:.0f} ns around "
                                   f"{instant * 1e9:.3f} ns")
    return float(np.interp(instant + half, time, ramp) - np.interp(instant - half, time, ramp)) / SLOPE_WINDOW_S


# pulse times

def bin_edges(start, crossing, stop):
    """Edges of the pulse bins, evenly spread from START to the crossing and from there to STOP."""
    if not start < crossing < stop:
        raise ComparatorNoiseError(f"START, the crossing and STOP are out of order ({start * 1e9:.3f}, "
                                   f"{crossing * 1e9:.3f}, {stop * 1e9:.3f} ns)")
    return np.concatenate([np.linspace(start, crossing, POINTS_BEFORE + 1),
                           np.linspace(crossing, stop, POINTS_AFTER + 1)[1:]])


def pulse_source(centers, amplitude, chosen, start, step=0.0):
    """vin's pulse source, a PWL with the corners of every pulse and of a step at START. Only the chosen pulse is
    raised, and the step is raised only when given."""
    points = ["0 0", f"{start:.15e} 0", f"{start + PULSE_EDGE_S:.15e} {step:.6e}"]
    for index, center in enumerate(centers):
        level = step + (amplitude if index == chosen else 0.0)
        rise = center - (PULSE_WIDTH_S + PULSE_EDGE_S) / 2
        for instant, value in ((rise, step), (rise + PULSE_EDGE_S, level), (rise + PULSE_WIDTH_S, level),
                               (rise + PULSE_WIDTH_S + PULSE_EDGE_S, step)):
            points.append(f"{instant:.15e} {value:.6e}")
    return "vpulse vin held pwl(" + " ".join(points) + ")"


def weighting(shifts, slope, amplitude, width=PULSE_WIDTH_S):
    """Input-referred weighting g = s dt / q, in 1/s, for STOP shifts from pulses of a given amplitude and width."""
    shifts = np.asarray(shifts, dtype=float)
    if not (np.all(np.isfinite(shifts)) and math.isfinite(slope) and slope > 0 and amplitude * width > 0):
        raise ComparatorNoiseError("shifts, slope and pulse area must be finite and the last two positive")
    return slope * shifts / (amplitude * width)


# variance

def transform(weights, edges, frequency):
    """Fourier transform of a weighting held constant over each bin."""
    weights, edges = np.asarray(weights, dtype=float), np.asarray(edges, dtype=float)
    widths = np.diff(edges)
    centers = (edges[:-1] + edges[1:]) / 2 - edges[0]
    frequency = np.asarray(frequency, dtype=float)[:, None]
    return np.sum(weights * widths * np.sinc(frequency * widths) * np.exp(-2j * np.pi * frequency * centers), axis=1)


def frequency_grid(duration, lowest=LOWEST_HZ, highest=HIGHEST_HZ):
    """Log grid from lowest to highest, with a linear grid fine enough for |G|^2 above 1 / duration."""
    logarithmic = np.geomspace(lowest, highest, int(LOG_STEPS_PER_DECADE * math.log10(highest / lowest)) + 1)
    step = 1 / (LINEAR_STEPS_PER_WINDOW * duration)
    linear = np.arange(step, highest, step) if highest > step else np.array([])
    return np.unique(np.concatenate([logarithmic, linear[linear > lowest], [highest]]))


def variance(frequency, density, weights, edges, lowest=LOWEST_HZ, highest=HIGHEST_HZ):
    """Integral of S(f) |G(f)|^2 from lowest to highest, with S the square of a one-sided density (V/sqrt(Hz))
    given on the frequency grid and G the transform of the weighting. For white S this is (S/2) times the integral
    of g^2."""
    weights, edges = np.asarray(weights, dtype=float), np.asarray(edges, dtype=float)
    if weights.ndim != 1 or edges.shape != (weights.size + 1,) or weights.size == 0:
        raise ComparatorNoiseError(f"{weights.size} weights need {weights.size + 1} bin edges, got {edges.size}")
    if not (np.all(np.isfinite(weights)) and np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise ComparatorNoiseError("the weighting's values and bin edges must be finite and the edges rise")
    try:
        frequency, power = noise.checked_spectrum(frequency, density, edges[-1] - edges[0], lowest)
    except noise.NoiseError as error:
        raise ComparatorNoiseError(str(error)) from None
    if frequency[-1] < highest * (1 - GRID_TOLERANCE):
        raise ComparatorNoiseError(f"spectrum ends at {frequency[-1]:.6g} Hz, below {highest:.6g} Hz")
    grid = frequency_grid(edges[-1] - edges[0], lowest, highest)
    integrand = noise.power_at(frequency, power, grid) * np.abs(transform(weights, edges, grid)) ** 2
    return float(np.trapezoid(integrand, grid))


def band_power(frequency, density, lowest=LOWEST_HZ, highest=HIGHEST_HZ):
    """Integral of the square of a density from lowest to highest, a power law between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] > lowest * (1 + GRID_TOLERANCE) or frequency[-1] < highest * (1 - GRID_TOLERANCE):
        raise ComparatorNoiseError(f"spectrum from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
                                   f"{lowest:.6g} to {highest:.6g} Hz")
    grid = np.geomspace(lowest, highest, int(LOG_STEPS_PER_DECADE * math.log10(highest / lowest)) + 1)
    return float(np.trapezoid(noise.power_at(frequency, np.asarray(density, dtype=float) ** 2, grid), grid))


# decks

def cell_lines(cells):
    return "\n".join(f".include {cells / name}" for name in CELLS)


def transient_deck(corner, cells, source, finish, max_step=MAX_STEP_S):
    return f"""comparator noise weighting of vtc at {corner.name}
{chr(10).join(kit.model_lines(corner))}
.temp {corner.temp}
.param vdd={corner.vdd}
{cell_lines(cells)}
vdd v_dd 0 {{vdd}}
ib ibias 0 {{ibias_a}}
vstart start 0 pulse(0 {{vdd}} {{t_ramp}} {{t_edge}} {{t_edge}} {{t_ramp - t_edge}} {{t_sample}})
vhold held 0 {{(v_a + v_b) / 2}}
{source}
xdut v_dd 0 ibias vin start stop ramp vtc
{OPTIONS}
.control
set num_threads=1
tran 0.1n {finish:.6e} 0 {max_step:.3e}
write tran.raw v(ramp) v(stop) v(vin)
.endc
.end
"""


def held_circuit(corner, cells, vin, ramp):
    """vtc_comparator biased from vtc_ramp held in reset, with its ramp input on a source of its own."""
    return f"""{chr(10).join(kit.model_lines(corner))}
.temp {corner.temp}
.param vdd={corner.vdd}
{cell_lines(cells)}
vdd v_dd 0 {{vdd}}
ib ibias 0 {{ibias_a}}
vstart start 0 0
vin vin 0 dc {vin:.9e} ac 1
vsweep sweep 0 {ramp:.9e}
xramp v_dd 0 ibias start ramp vtc_ramp
xdut v_dd 0 ibias vin sweep stop vtc_comparator
"""


def trip_deck(corner, cells, vin, low, high, step):
    return f"""trip of vtc_comparator at {corner.name}
{held_circuit(corner, cells, vin, vin)}
.control
set num_threads=1
dc vsweep {low:.9e} {high:.9e} {step:.9e}
write trip.raw v(stop)
.endc
.end
"""


def noise_deck(corner, cells, vin, ramp):
    return f"""noise of vtc_comparator at its trip point at {corner.name}
{held_circuit(corner, cells, vin, ramp)}
.control
set num_threads=1
op
let stop_op = v(stop)
print stop_op
noise v(stop) vin dec 20 {LOWEST_HZ:g} {HIGHEST_HZ:g} 1
setplot noise1
write spectra.raw all
setplot noise2
print onoise_total
.endc
.end
"""


# runs

def transient(task):
    """STOP, ramp and vin of one transient, as (time, ramp, stop, vin)."""
    corner, cells, source, finish, folder, max_step = task
    ngspice.run(transient_deck(corner, cells, source, finish, max_step), folder)
    time, (ramp, stop, vin) = vectors(Path(folder) / "tran.raw", ["v(ramp)", "v(stop)", "v(vin)"])
    return time, ramp, stop, vin


def trip_offset(corner, cells, vin, folder):
    """Sweep voltage less vin where STOP rises through VDD/2, from a coarse and then a fine DC sweep."""
    centre = vin
    for name, span, step in (("coarse", TRIP_SPAN_V, TRIP_STEP_V), ("fine", FINE_SPAN_V, FINE_STEP_V)):
        run = Path(folder) / f"trip_{name}"
        ngspice.run(trip_deck(corner, cells, vin, centre - span, centre + span, step), run)
        sweep, (stop,) = vectors(run / "trip.raw", ["v(stop)"])
        centre = rising_time(sweep, stop, corner.vdd / 2, sweep[0])
    return centre - vin


def comparator_share(names, data):
    """Share of the output noise power that comes from the comparator's own devices (xdut), at every frequency.
    A device's total is the vector whose name prefixes its sources' names."""
    sources = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = sorted({name for name in sources if any(other.startswith(name + "_") for other in sources)})
    if not totals:
        raise ComparatorNoiseError("the spectra hold no noise of single devices; .noise needs its summary count")
    columns = {name: names.index(name) for name in totals}
    whole = sum(data[:, column] ** 2 for column in columns.values())
    own = sum(data[:, column] ** 2 for name, column in columns.items() if ".xdut." in name)
    reported = data[:, names.index("onoise_spectrum")] ** 2
    if not np.all(whole > 0) or np.max(np.abs(whole / reported - 1)) > 1e-3:
        raise ComparatorNoiseError("the devices' noise does not add up to onoise_spectrum")
    if isinstance(own, int):
        raise ComparatorNoiseError("no device of the comparator (xdut) is in the spectra")
    return own / whole, [name for name in totals if ".xdut." in name]


def spectrum(corner, cells, vin, offset, folder):
    """Frequency, the comparator's own input-referred density at vin and output density at STOP, the gain from
    vin to STOP, the figures that ngspice printed, and the number of the comparator's devices."""
    figures = ngspice.run(noise_deck(corner, cells, vin, vin + offset), folder)
    for name in ("stop_op", "onoise_total"):
        if name not in figures or not math.isfinite(figures[name]):
            raise ComparatorNoiseError(f"ngspice printed no {name} in {folder}")
    if not 0.25 * corner.vdd < figures["stop_op"] < 0.75 * corner.vdd:
        raise ComparatorNoiseError(f"STOP sits at {figures['stop_op']:.4g} V at the trip point, too far from VDD/2 "
                                   "for a small-signal figure")
    names, data = read_raw(Path(folder) / "spectra.raw")
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in names:
            raise ComparatorNoiseError(f"spectra in {folder} lack {name}")
    frequency = data[:, names.index("frequency")]
    inoise = data[:, names.index("inoise_spectrum")]
    onoise = data[:, names.index("onoise_spectrum")]
    share, devices = comparator_share(names, data)
    if np.any(inoise <= 0):
        raise ComparatorNoiseError(f"inoise_spectrum in {folder} is not positive everywhere")
    return frequency, inoise * np.sqrt(share), onoise * np.sqrt(share), onoise / inoise, figures, len(devices)


def weighting_at(corner, cells, inputs, folder, jobs, linearity, max_step):
    """Bin edges, g at 1x and at LINEARITY_SCALE x for the chosen bins, the baseline's times and the slope."""
    timing = benches.timing(inputs)
    start = benches.cycle_start(inputs, 3) + timing["t_edge"] / 2
    level = (timing["v_a"] + timing["v_b"]) / 2
    finish = benches.cycle_start(inputs, 3) + 1.2 * level / (timing["v_a"] / (5 * timing["t_clk"])) + 60e-9
    half = corner.vdd / 2

    # baseline without pulse corners
    time, ramp, stop, vin = transient((corner, cells, "vpulse vin held 0", finish, folder / "plain", max_step))
    crossing = rising_time(time, ramp - vin, 0.0, start)
    stop_time = rising_time(time, stop, half, start)
    slope = ramp_slope(time, ramp, crossing)
    edges = bin_edges(start, crossing, stop_time)
    centers = (edges[:-1] + edges[1:]) / 2

    # A step of PULSE_V from START moves STOP by the area of g times PULSE_V / s, which checks the bins.
    tasks = [(pulse_source(centers, 0.0, -1, start), "reference"),
             (pulse_source(centers, 0.0, -1, start, PULSE_V), "step")]
    tasks += [(pulse_source(centers, PULSE_V, index, start), f"pulse_{index:02d}") for index in range(centers.size)]
    tasks += [(pulse_source(centers, LINEARITY_SCALE * PULSE_V, index, start), f"pulse_{index:02d}_x{LINEARITY_SCALE}")
              for index in linearity]
    tasks = [(corner, cells, source, finish, folder / name, max_step) for source, name in tasks]
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(transient, tasks))

    reference = (results[0][0], results[0][2])
    shifts = np.array([stop_shift(reference, (run[0], run[2]), half, start) for run in results[1:]])
    step_area = slope * shifts[0] / PULSE_V
    shifts = shifts[1:]
    single = weighting(shifts[:centers.size], slope, PULSE_V)
    double = weighting(shifts[centers.size:], slope, LINEARITY_SCALE * PULSE_V)
    return edges, single, double, shifts[:centers.size], crossing - start, stop_time - start, slope, step_area


def bench_figures(folder, inputs, temperature):
    try:
        return noise.ramp_noise(folder, inputs, temperature)
    except noise.NoiseError as error:
        raise ComparatorNoiseError(f"noise bench folder {folder}: {error}") from None


def largest(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise ComparatorNoiseError("no figures to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def corner_figures(corner, cells, inputs, workdir, bench, jobs, max_step=MAX_STEP_S):
    folder = workdir / corner.name
    vin = (paper.from_inputs(inputs["converter"]).start_v + paper.from_inputs(inputs["converter"]).end_v) / 2
    print(f"\n{corner.name}")

    offset = trip_offset(corner, cells, vin, folder)
    frequency, density, output, gain, printed, devices = spectrum(corner, cells, vin, offset, folder / "noise")
    print(f"trip_offset_mv = {offset * 1e3:.4f}")
    print(f"stop_at_trip_v = {printed['stop_op']:.4f}")
    print(f"gain_low = {gain[0]:.1f}")
    print(f"comparator_devices = {devices}")
    print(f"density_1khz_nv = {np.interp(3, np.log10(frequency), density) * 1e9:.2f}")
    print(f"density_10mhz_nv = {np.interp(7, np.log10(frequency), density) * 1e9:.2f}")

    linearity = [POINTS_BEFORE // 2, POINTS_BEFORE - 2, POINTS_BEFORE, POINTS_BEFORE + POINTS_AFTER // 2]
    edges, single, double, shifts, crossing, stop_time, slope, step_area = weighting_at(corner, cells, inputs,
                                                                                        folder, jobs, linearity,
                                                                                        max_step)
    widths = np.diff(edges)
    print(f"slope_v_per_us = {slope * 1e-6:.4f}")
    print(f"start_to_crossing_ns = {crossing * 1e9:.3f}")
    print(f"start_to_stop_ns = {stop_time * 1e9:.3f}")
    print(f"{'t (ns)':>9} {'shift (ps)':>11} {'g (1/us)':>10}")
    for center, shift, value in zip((edges[:-1] + edges[1:]) / 2 - edges[0], shifts, single):
        print(f"{center * 1e9:9.3f} {shift * 1e12:11.4f} {value * 1e-6:10.4f}")
    print(f"g_area = {np.sum(single * widths):.4f}")
    print(f"g_area_before_crossing = {np.sum((single * widths)[:POINTS_BEFORE]):.4f}")
    print(f"step_area = {step_area:.4f}")
    spread = np.abs(double - single[linearity])
    print(f"linearity_g_diff_per_us = {np.max(spread) * 1e-6:.4f}")
    print(f"linearity_g_diff_pct_of_peak = {100 * np.max(spread) / np.max(np.abs(single)):.3f}")

    # weighted variance
    total = variance(frequency, density, single, edges)
    flicker = variance(frequency, density, single, edges, highest=FLICKER_HZ)
    before = variance(frequency, density, single[:POINTS_BEFORE], edges[:POINTS_BEFORE + 1])
    comparator_mv = math.sqrt(total) * 1e3
    print(f"comparator_rms_mv = {comparator_mv:.5f}")
    print(f"comparator_before_crossing_rms_mv = {math.sqrt(before) * 1e3:.5f}")
    print(f"flicker_share_pct = {100 * flicker / total:.2f}")

    # the definition of the architecture, for comparison
    output_power = band_power(frequency, output)
    divided_mv = math.sqrt(output_power) / gain[0] * 1e3
    print(f"onoise_total_all_devices_mv = {printed['onoise_total'] * 1e3:.4f}")
    print(f"noise_over_gain_rms_mv = {divided_mv:.5f}")

    figures = bench_figures(bench / corner.name, inputs, corner.temp)
    ramp, ktc = figures["ramp_rms_mv"], figures["ktc_rms_mv"]
    input_rms = math.sqrt(comparator_mv ** 2 + ramp ** 2 + ktc ** 2)
    print(f"ramp_rms_mv = {ramp:.5f}")
    print(f"ktc_rms_mv = {ktc:.5f}")
    print(f"input_rms_mv = {input_rms:.5f}")
    print(f"input_rms_with_noise_over_gain_mv = {math.sqrt(divided_mv ** 2 + ramp ** 2 + ktc ** 2):.5f}")
    print(f"margin_to_row_mv = {ROW_LIMIT_MV - input_rms:.5f}")
    return input_rms


def copy_cells(workdir):
    cells = workdir / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name, source in CELLS.items():
        if not source.is_file():
            raise ComparatorNoiseError(f"netlist {source} is missing; run make netlists")
        shutil.copyfile(source, cells / name)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise.py")
    parser.add_argument("--corner", action="append", help="corner of signoff/vtc.limits.toml, tt by default")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build/runs/comparator-noise")
    parser.add_argument("--bench", type=Path, default=ROOT / "build/signoff/vtc.sim.noise/spec/noise",
                        help="the noise bench's run folders, one for each corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--max-step", type=float, default=MAX_STEP_S, help="largest transient step in s")
    arguments = parser.parse_args(argv)
    try:
        inputs = sizing.load_inputs(ROOT / "sizing/vtc.toml")
        corners = {corner.name: corner for corner in kit.corners(ROOT / "signoff/vtc.limits.toml")}
        names = arguments.corner or ["tt"]
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise ComparatorNoiseError(f"no corner {', '.join(unknown)} in signoff/vtc.limits.toml")
        workdir = arguments.workdir.resolve()
        cells = copy_cells(workdir)
        results = {name: corner_figures(corners[name], cells, inputs, workdir, arguments.bench,
                                        arguments.jobs, arguments.max_step) for name in names}
        name, value = largest(results)
    except (ComparatorNoiseError, ngspice.SimulationError, kit.KitError, sizing.SizingError,
            paper.InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"\nworst_corner = {name}")
    print(f"worst_input_rms_mv = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
