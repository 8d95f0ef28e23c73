"""The sizing tool's predictions against ngspice on the sized netlists at tt."""

import argparse
import json
import math
import shutil
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np

from . import BUILD, benches, kit, measure, ngspice, noise, paper, sizing, stage

LIMIT = 0.15
CORNER = "tt"

# Keys of each sizing record's "predicted" table, each in the unit its name ends with. The ramp's saturation_v is
# 2I/gm3 + 2I/gm4 at the tool's predicted bias, and its noise_mv is optional and printed only.
RAMP_KEYS = {"slope": "slope_v_per_us", "saturation": "saturation_v", "noise": "noise_mv"}
COMPARATOR_KEYS = {"gm": "pair_gm_s"}
STAGE_KEYS = {"delay": "delay_s", "vc": "vc_locked_v"}
RECORDS = {"ramp": "vtc_ramp", "comparator": "vtc_comparator", "stage": "dll_stage"}

# Judged quantities in the order they are printed, each in the unit its name ends with
QUANTITIES = ("stage_delay_ps", "ramp_slope_v_per_us", "headroom_mv", "pair_gm_us")

HEADROOM_DEVICES = ("xm3", "xm4")
PAIR_DEVICES = ("xmr", "xmv")
PAIR_SPAN_V = 0.05
PAIR_STEP_V = 0.1e-3


class PredictionError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    prediction: float
    simulation: float
    error: float
    fails: bool


@dataclass
class Unchecked:
    name: str
    reason: str
    prediction: float = None
    simulation: float = None


@dataclass
class RampResult:
    slope_v_per_us: float
    compliance_v: float
    saturation_v: float
    mid_span_s: float


@dataclass
class Balance:
    input_v: float
    gm_s: float


def positive(value, what):
    """A value that is a real number, finite and above zero, as a float."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise PredictionError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{what} must be positive and finite, got {value!r}")
    return value


def compare(predicted, simulated, limit=LIMIT):
    """Rows of each named prediction against its simulation, with error = prediction / simulation - 1, and the
    names of the rows whose error is larger than limit in magnitude."""
    limit = positive(limit, "the limit")
    if not predicted:
        raise PredictionError("no predictions to compare")
    missing = [name for name in predicted if name not in simulated]
    if missing:
        raise PredictionError(f"no simulation of {', '.join(missing)}")
    unpredicted = [name for name in simulated if name not in predicted]
    if unpredicted:
        raise PredictionError(f"no prediction of {', '.join(unpredicted)}")

    rows = []
    for name, prediction in predicted.items():
        prediction = positive(prediction, f"{name}: the prediction")
        simulation = positive(simulated[name], f"{name}: the simulation")
        error = prediction / simulation - 1
        rows.append(Row(name, prediction, simulation, error, abs(error) > limit))
    return rows, [row.name for row in rows if row.fails]


def worst(rows):
    """The row with the largest error in magnitude; the first of equals."""
    return max(rows, key=lambda row: abs(row.error)) if rows else None


def report(results, limit=LIMIT, notes=(), file=None):
    """Prints a line per result and per note and a last line that says pass or fail; returns whether it passed."""
    file = file or sys.stdout
    for result in results:
        if isinstance(result, Unchecked):
            known = [f"{what} {value:.6g}" for what, value in (("predicted", result.prediction),
                                                              ("simulated", result.simulation)) if value is not None]
            print(f"{result.name}: can't run, {result.reason}" + "".join(f"; {text}" for text in known), file=file)
        else:
            verdict = ", fails" if result.fails else ""
            print(f"{result.name}: predicted {result.prediction:.6g}, simulated {result.simulation:.6g}, "
                  f"error {100 * result.error:+.2f} %{verdict}", file=file)
    for note in notes:
        print(note, file=file)

    rows = [result for result in results if isinstance(result, Row)]
    failing = [result.name for result in results if isinstance(result, Unchecked) or result.fails]
    largest = worst(rows)
    tail = f"worst {largest.name} at {100 * largest.error:+.2f} %" if largest else "nothing compared"
    tail += f" (limit {100 * limit:.0f} %)"
    if failing or not rows:
        print(f"fail: {', '.join(failing) or 'no prediction'}; {tail}", file=file)
        return False
    print(f"pass: {len(rows)} predictions; {tail}", file=file)
    return True


# Sizing records

def read_record(path, cell=None):
    """A sizing record with its predicted table; cell, where given, must be the one it sizes."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"sizing record {path} is missing; run make size")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PredictionError(f"sizing record {path} can't be read: {error}") from None
    if not isinstance(record, dict):
        raise PredictionError(f"sizing record {path} is no JSON object")
    if cell is not None and record.get("cell") != cell:
        raise PredictionError(f"sizing record {path} is for cell {record.get('cell')!r}, not {cell}")
    if not isinstance(record.get("predicted"), dict):
        raise PredictionError(f"sizing record {path} has no predicted table")
    return record


def predicted(record, key, path):
    if key not in record["predicted"]:
        raise PredictionError(f"{path} predicts no {key}")
    return positive(record["predicted"][key], f"{path}: {key}")


# Ramp generator

RAMP_DECK = """ramp slope and headroom of vtc_ramp at {name}
{models}
.temp {temp}
.param vdd={vdd}
.include params.spice
.include cell.spice
vdd v_dd 0 {{vdd}}
ib ibias 0 {{ibias_a}}
vstart start 0 pulse(0 {{vdd}} {{t_ramp}} {{t_edge}} {{t_edge}} {{t_ramp - t_edge}} {{t_sample}})
cin ramp 0 {{c_comparator}}
xdut v_dd 0 ibias start ramp vtc_ramp
.save v(ramp) {saves}
.tran 0.1n {{2 * t_sample + 2 * t_ramp}} 0 0.5n
.control
set num_threads=1
run
write ramp.raw
.endc
.end
"""


def device_vector(device, figure):
    """The name under which ngspice writes a figure of a pMOS of the device under test, currents as i(...)."""
    name = f"@n.xdut.{device}.nsg13_lv_pmos[{figure}]"
    return f"i({name})" if figure == "ids" else name


def saturation_voltage(time, ramp, devices, start, level):
    """The instant after start at which the ramp rises through level, and there the sum of 2 ids/gm over devices,
    each given as (name, ids, gm) along time."""
    instant = measure.rising_crossing(time, ramp, level, start)
    total = 0.0
    for name, current, transconductance in devices:
        current = abs(float(np.interp(instant, time, current)))
        transconductance = float(np.interp(instant, time, transconductance))
        if not (current > 0 and transconductance > 0):
            raise PredictionError(f"{name} carries {current:.4g} A with gm {transconductance:.4g} S at "
                                  f"{instant * 1e9:.3f} ns")
        total += 2 * current / transconductance
    return instant, total


def ramp_result(folder, inputs):
    """Slope and compliance of cycle 3 and the saturation voltage of M3 and M4 at its mid-span crossing, from the
    ramp run's raw file."""
    names = [device_vector(device, figure) for device in HEADROOM_DEVICES for figure in ("ids", "gm")]
    try:
        time, (ramp, *vectors) = measure.read_waveform(Path(folder) / "ramp.raw", ["v(ramp)", *names])
        converter = paper.from_inputs(inputs["converter"])
        start = benches.cycle_start(inputs, 3)
        figures = measure.ramp_figures(time, ramp, start, converter.start_v, converter.end_v, converter.ramp_time_s)
        devices = [(device, vectors[2 * index], vectors[2 * index + 1]) for index, device in enumerate(HEADROOM_DEVICES)]
        instant, saturation = saturation_voltage(time, ramp, devices, start, (converter.start_v + converter.end_v) / 2)
    except measure.MeasureError as error:
        raise PredictionError(f"ramp: {error}") from None
    return RampResult(figures.slope_v_per_us, figures.compliance_v, saturation, instant)


def prepare(folder, inputs, netlists, outputs):
    """A run folder with the bench parameters and copies of the netlists, and no outputs of an earlier run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / "params.spice").write_text(benches.render(inputs))
    for source, copy in netlists.items():
        source = Path(source)
        if not source.is_file():
            raise PredictionError(f"netlist {source} is missing; run make netlists")
        shutil.copyfile(source, folder / copy)
    return folder


def ramp_slope_and_headroom(ramp_netlist, inputs, folder, corner):
    """Transient of vtc_ramp as in the ramp bench, with M3's and M4's ids and gm saved."""
    folder = prepare(folder, inputs, {ramp_netlist: "cell.spice"}, ["ramp.raw"])
    saves = " ".join(f"@n.xdut.{device}.nsg13_lv_pmos[{figure}]" for device in HEADROOM_DEVICES
                     for figure in ("ids", "gm"))
    deck = RAMP_DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                            vdd=corner.vdd, saves=saves)
    ngspice.run(deck, folder, "ramp")
    return ramp_result(folder, inputs)


# Comparator

# The comparator takes its bias from the real ramp generator held in reset, and its ramp input from a source of its
# own, as in the comparator's trip study.
PAIR_DECK = """input pair of vtc_comparator at {name}
{models}
.temp {temp}
.param vdd={vdd}
.include params.spice
.include ramp.spice
.include comparator.spice
vdd v_dd 0 {{vdd}}
ib ibias 0 {{ibias_a}}
vstart start 0 0
vin vin 0 {vin}
vsweep sweep 0 {vin}
xramp v_dd 0 ibias start ramp vtc_ramp
xdut v_dd 0 ibias vin sweep stop vtc_comparator
.control
set num_threads=1
save {saves}
dc vsweep {low} {high} {step}
set wr_singlescale
set wr_vecnames
wrdata pair.txt {saves}
.endc
.end
"""


def pair_vectors():
    return [f"@n.xdut.{PAIR_DEVICES[0]}.nsg13_lv_pmos[ids]", f"@n.xdut.{PAIR_DEVICES[1]}.nsg13_lv_pmos[ids]",
            f"@n.xdut.{PAIR_DEVICES[0]}.nsg13_lv_pmos[gm]"]


def read_columns(path, names):
    """The sweep and the named columns of a wrdata file written with one scale and a header."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"sweep {path} is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise PredictionError(f"sweep {path} is not text") from None
    if not lines:
        raise PredictionError(f"sweep {path} is empty")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise PredictionError(f"sweep {path} has columns {' '.join(header)}, not the sweep and {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(header):
            raise PredictionError(f"sweep {path}, line {number} can't be read: {line.strip()!r}")
        rows.append(values)
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if data.shape[0] < 3:
        raise PredictionError(f"sweep {path} holds {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise PredictionError(f"sweep {path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PredictionError(f"sweep {path} does not rise from point to point")
    return data[:, 0], [data[:, column] for column in range(1, len(header))]


def balance(sweep, ramp_current, vin_current, ramp_gm):
    """The ramp input at which the ramp-side device first carries no more current than the vin side, and the
    ramp-side device's gm there, both interpolated between sweep points."""
    difference = np.abs(ramp_current) - np.abs(vin_current)
    hits = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if hits.size == 0:
        raise PredictionError(f"the pair's currents do not cross between {sweep[0]:.4g} and {sweep[-1]:.4g} V")
    index = hits[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    input_v = sweep[index] + share * (sweep[index + 1] - sweep[index])
    gm = ramp_gm[index] + share * (ramp_gm[index + 1] - ramp_gm[index])
    return Balance(float(input_v), positive(float(gm), f"{PAIR_DEVICES[0]}'s gm at balance"))


def comparator_gm(comparator_netlist, ramp_netlist, inputs, folder, corner):
    """Operating-point gm of the ramp-side input device where the pair's currents are equal, with vin at
    mid-span; returns the balance with its input_v taken from vin."""
    folder = prepare(folder, inputs, {comparator_netlist: "comparator.spice", ramp_netlist: "ramp.spice"},
                     ["pair.txt"])
    converter = paper.from_inputs(inputs["converter"])
    vin = (converter.start_v + converter.end_v) / 2
    names = pair_vectors()
    deck = PAIR_DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                            vdd=corner.vdd, vin=vin, low=vin - PAIR_SPAN_V, high=vin + PAIR_SPAN_V, step=PAIR_STEP_V,
                            saves=" ".join(names))
    ngspice.run(deck, folder, "pair")
    sweep, (ramp_current, vin_current, ramp_gm) = read_columns(folder / "pair.txt", names)
    result = balance(sweep, ramp_current, vin_current, ramp_gm)
    return Balance(result.input_v - vin, result.gm_s)


# Delay-line stage

def stage_delay(record, corner, folder):
    """The stage delay that fracdelay_sizer.stage simulates, in seconds."""
    result = stage.measure_stage_delay(record, corner, folder)
    return positive(getattr(result, "delay_s", result), "the simulated stage delay")


# Command line

def typical(limits):
    found = [corner for corner in kit.corners(limits) if corner.name == CORNER]
    if not found:
        raise PredictionError(f"limits file {limits} has no corner {CORNER}")
    return found[0]


# Every error class of the package derives from one of these
ERRORS = (RuntimeError, ValueError, OSError)


def gather(build, inputs, corner, noise_folder=None):
    """Results of the four predictions, and notes of the figures that are printed but not judged."""
    build = Path(build)
    work = build / "predictions"
    records = {block: build / "sizing" / f"{cell}.json" for block, cell in RECORDS.items()}
    cells = {cell: build / "cells" / f"{cell}.spice" for cell in ("vtc_ramp", "vtc_comparator")}
    predictions, simulations, failures, notes = {}, {}, {}, []
    loaded = {}

    def attempt(names, action):
        try:
            action()
        except ERRORS as error:
            for name in names:
                failures.setdefault(name, []).append(str(error))

    # Stage delay
    def stage_prediction():
        record = read_record(records["stage"])
        predictions["stage_delay_ps"] = predicted(record, STAGE_KEYS["delay"], records["stage"]) * 1e12
        notes.append(f"stage_vc_locked_v = {predicted(record, STAGE_KEYS['vc'], records['stage']):.6g}")
        simulations["stage_delay_ps"] = stage_delay(record, corner, work / "stage") * 1e12

    attempt(["stage_delay_ps"], stage_prediction)

    # Ramp slope and headroom
    def ramp_predictions():
        record = read_record(records["ramp"], RECORDS["ramp"])
        loaded["ramp"] = record
        predictions["ramp_slope_v_per_us"] = predicted(record, RAMP_KEYS["slope"], records["ramp"])
        predictions["headroom_mv"] = predicted(record, RAMP_KEYS["saturation"], records["ramp"]) * 1e3

    def ramp_simulation():
        result = ramp_slope_and_headroom(cells["vtc_ramp"], inputs, work / "ramp", corner)
        simulations["ramp_slope_v_per_us"] = result.slope_v_per_us
        simulations["headroom_mv"] = result.saturation_v * 1e3
        notes.append(f"compliance_v = {result.compliance_v:.6g} (not judged)")

    attempt(["ramp_slope_v_per_us", "headroom_mv"], ramp_predictions)
    attempt(["ramp_slope_v_per_us", "headroom_mv"], ramp_simulation)

    # Ramp noise, printed only
    def ramp_noise():
        record = loaded.get("ramp")
        value = None
        if record is not None and RAMP_KEYS["noise"] in record["predicted"]:
            value = predicted(record, RAMP_KEYS["noise"], records["ramp"])
        simulated = None
        if noise_folder is not None:
            simulated = noise.ramp_noise(Path(noise_folder), inputs, corner.temp)["ramp_rms_mv"]
        if value is None and simulated is None:
            return
        text = f"{value:.6g}" if value is not None else "nothing"
        beside = f", simulated {simulated:.6g}" if simulated is not None else ", no noise figure given"
        notes.append(f"ramp_noise_mv: predicted {text}{beside} (not judged)")

    attempt(["ramp_noise_mv"], ramp_noise)

    # Comparator gm
    def comparator_prediction():
        record = read_record(records["comparator"], RECORDS["comparator"])
        predictions["pair_gm_us"] = predicted(record, COMPARATOR_KEYS["gm"], records["comparator"]) * 1e6

    def comparator_simulation():
        result = comparator_gm(cells["vtc_comparator"], cells["vtc_ramp"], inputs, work / "comparator", corner)
        simulations["pair_gm_us"] = result.gm_s * 1e6
        notes.append(f"pair_balance_mv = {result.input_v * 1e3:+.3f} (ramp input over vin where the pair's currents "
                     f"are equal, not judged)")

    attempt(["pair_gm_us"], comparator_prediction)
    attempt(["pair_gm_us"], comparator_simulation)

    results = []
    for name in QUANTITIES + tuple(name for name in failures if name not in QUANTITIES):
        prediction, simulation = predictions.get(name), simulations.get(name)
        if name in failures:
            results.append(Unchecked(name, "; ".join(failures[name]), prediction, simulation))
            continue
        try:
            results.extend(compare({name: prediction}, {name: simulation})[0])
        except PredictionError as error:
            results.append(Unchecked(name, str(error), prediction, simulation))
    return results, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracdelay_sizer.predictions")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--inputs", default="sizing/vtc.toml")
    parser.add_argument("--limits", default="signoff/vtc.limits.toml")
    parser.add_argument("--noise", help="a noise bench's run folder at tt, whose ramp figure is printed beside the "
                                        "predicted ramp noise")
    arguments = parser.parse_args(argv)
    try:
        inputs = sizing.load_inputs(arguments.inputs)
        corner = typical(arguments.limits)
    except (PredictionError, kit.KitError, sizing.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    results, notes = gather(arguments.build, inputs, corner, arguments.noise)
    return 0 if report(results, notes=notes) else 1


if __name__ == "__main__":
    sys.exit(main())
