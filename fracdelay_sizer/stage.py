"""Sizing of one current-starved delay stage of the DLL from the lookup tables, and the bench of one loaded stage."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import kit, lut, measure, netlist, ngspice, paper, sizing

POSITIVE = ("footer_w_um", "footer_l_um", "first_n_w_um", "first_p_w_um", "second_n_w_um", "second_p_w_um", "inverter_l_um",
            "vc_min_v", "vc_max_v", "footer_vds_fraction")
WHOLE = ("footer_fingers", "vc_points")
KEYS = POSITIVE + WHOLE + ("tap_load_f",)
PORTS = ["vdd", "vss", "vc", "in", "out"]
# Points of the starved node's half swing over which its capacitance is averaged
SWING_POINTS = 9
# Bench: the source's edge into the driving stage, its launch and the run's length in predicted stage delays
EDGE_S = 50e-12
LAUNCH_S = 0.5e-9
RUN_DELAYS = 8
STEP_S = 1e-12


class StageError(RuntimeError):
    pass


def choices(inputs):
    """The [delay_stage] table, checked."""
    if "delay_stage" not in inputs:
        raise sizing.SizingError("sizing inputs lack the table delay_stage")
    choice = inputs["delay_stage"]
    missing = [key for key in KEYS if key not in choice]
    if missing:
        raise sizing.SizingError(f"[delay_stage] lacks {', '.join(missing)}")

    def number(key):
        value = choice[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise sizing.SizingError(f"[delay_stage] {key} must be a number, got {value!r}")
        return value

    for key in POSITIVE:
        if number(key) <= 0:
            raise sizing.SizingError(f"[delay_stage] {key} must be positive, got {choice[key]!r}")
    if number("tap_load_f") < 0:
        raise sizing.SizingError(f"[delay_stage] tap_load_f must not be negative, got {choice['tap_load_f']!r}")
    for key in WHOLE:
        value = choice[key]
        least = 2 if key == "vc_points" else 1
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise sizing.SizingError(f"[delay_stage] {key} must be a whole number of at least {least}, got {value!r}")
    if choice["vc_min_v"] >= choice["vc_max_v"]:
        raise sizing.SizingError(f"[delay_stage] vc_min_v {choice['vc_min_v']} V is not below vc_max_v {choice['vc_max_v']} V")
    if choice["footer_vds_fraction"] > 1:
        raise sizing.SizingError(f"[delay_stage] footer_vds_fraction must be at most 1, got {choice['footer_vds_fraction']}")
    return choice


def devices(choice):
    """The buffer of the PPM ADC paper's Fig. 8: two inverters, each nMOS over a footer whose gate is vc. The
    inverters are one finger each, so that a drain carries one finger's junction, as the tables hold it."""
    footer = choice["footer_w_um"] / choice["footer_fingers"]
    length = choice["inverter_l_um"]
    return [
        sizing.mos("mp1", "sg13_lv_pmos", "mid", "in", "vdd", "vdd", choice["first_p_w_um"], 1, length),
        sizing.mos("mn1", "sg13_lv_nmos", "mid", "in", "x1", "vss", choice["first_n_w_um"], 1, length),
        sizing.mos("mf1", "sg13_lv_nmos", "x1", "vc", "vss", "vss", footer, choice["footer_fingers"], choice["footer_l_um"]),
        sizing.mos("mp2", "sg13_lv_pmos", "out", "mid", "vdd", "vdd", choice["second_p_w_um"], 1, length),
        sizing.mos("mn2", "sg13_lv_nmos", "out", "mid", "x2", "vss", choice["second_n_w_um"], 1, length),
        sizing.mos("mf2", "sg13_lv_nmos", "x2", "vc", "vss", "vss", footer, choice["footer_fingers"], choice["footer_l_um"]),
    ]


def density(table, device, name, vgs, vds):
    """A quantity of a drawn device, per um, at its own finger width and length."""
    return table.at(device["w_um"] / device["ng"], device["l_um"], vgs, vds)[name]


def starved_capacitance(nmos, pmos, parts, vdd):
    """Capacitance of mid, the node that the first footer discharges on a rising edge, averaged over its fall from
    VDD to VDD/2 with in high and out still low. Each device is read with its source on its own rail."""
    voltages = np.linspace(vdd / 2, vdd, SWING_POINTS)
    lowest = nmos.bounds["vds"][0]
    terms = {
        "mn1": density(nmos, parts["mn1"], "cdd", vdd, voltages),
        "mp1": density(pmos, parts["mp1"], "cdd", 0.0, np.maximum(vdd - voltages, lowest)),
        "mn2": density(nmos, parts["mn2"], "cgg", voltages, lowest),
        "mp2": density(pmos, parts["mp2"], "cgg", vdd - voltages, vdd),
    }
    return {name: float(np.trapezoid(values, voltages) / (vdd / 2) * parts[name]["w_um"]) for name, values in terms.items()}


def footer_current(nmos, footer, vc, vds):
    return density(nmos, footer, "id", vc, vds) * footer["w_um"]


def stage_delay(capacitance, vdd, current):
    """t_d = C_L VDD / (2 I_D): the time that the footer's current takes to pull the starved node to VDD/2."""
    return capacitance * vdd / (2 * current)


def corner_tables(corner, folder):
    try:
        return (lut.load("sg13_lv_nmos", corner.process, corner.temp, folder),
                lut.load("sg13_lv_pmos", corner.process, corner.temp, folder))
    except lut.LutError as error:
        raise sizing.SizingError(f"corner {corner.name}: {error}") from None


def lock(delay_at, voltages, delays, target):
    """The Vc at which the delay equals target, in the first interval of the grid that holds it."""
    above = np.asarray(delays) - target
    for index in range(len(voltages) - 1):
        if above[index] == 0:
            return float(voltages[index])
        if above[index] * above[index + 1] < 0:
            return float(brentq(lambda vc: delay_at(vc) - target, voltages[index], voltages[index + 1], xtol=1e-9))
    if above[-1] == 0:
        return float(voltages[-1])
    raise sizing.SizingError(f"no Vc from {voltages[0]:g} to {voltages[-1]:g} V gives a stage delay of {target * 1e12:.2f} ps")


def corner_curve(corner, choice, parts, tables, target):
    """Capacitance, delays over the Vc grid, and the locked Vc of one corner; stops where the range misses target."""
    nmos, pmos = tables
    voltages = np.linspace(choice["vc_min_v"], choice["vc_max_v"], choice["vc_points"])
    vds = choice["footer_vds_fraction"] * corner.vdd
    try:
        terms = starved_capacitance(nmos, pmos, parts, corner.vdd)
        capacitance = sum(terms.values())
        currents = footer_current(nmos, parts["mf1"], voltages, vds)
    except lut.LutError as error:
        raise sizing.SizingError(f"corner {corner.name}: {error}") from None
    span = f"Vc {voltages[0]:g} to {voltages[-1]:g} V"
    if not (math.isfinite(capacitance) and capacitance > 0 and np.all(np.isfinite(currents)) and np.all(currents > 0)):
        raise sizing.SizingError(f"corner {corner.name}: the starved node's capacitance or the footer's current is not a "
                                 f"positive finite number over {span}")
    delays = stage_delay(capacitance, corner.vdd, currents)

    if not delays.min() < target:
        raise sizing.SizingError(f"corner {corner.name}: the shortest stage delay over {span} is {delays.min() * 1e12:.2f} ps, "
                                 f"not below the {target * 1e12:.2f} ps that the line needs")
    if not delays.max() > target:
        raise sizing.SizingError(f"corner {corner.name}: the longest stage delay over {span} is {delays.max() * 1e12:.2f} ps, "
                                 f"not above the {target * 1e12:.2f} ps that the line needs")

    def delay_at(vc):
        return float(stage_delay(capacitance, corner.vdd, footer_current(nmos, parts["mf1"], vc, vds)))

    locked = lock(delay_at, voltages, delays, target)
    return {"vdd_v": corner.vdd, "capacitance_f": capacitance, "terms_f": terms, "footer_vds_v": vds, "vc_v": voltages, "delay_s": delays,
            "locked_vc_v": locked, "locked_current_a": float(footer_current(nmos, parts["mf1"], locked, vds))}


def size_stage(inputs, corners, tables_folder):
    """Device list, reasoning and predicted delay of one delay stage."""
    if "converter" not in inputs:
        raise sizing.SizingError("sizing inputs lack the table converter")
    try:
        target = paper.from_inputs(inputs["converter"]).fine_lsb_s
    except paper.InputError as error:
        raise sizing.SizingError(f"[converter] {error}") from None
    choice = choices(inputs)
    if not any(corner.name == "tt" for corner in corners):
        raise sizing.SizingError("the corners name no tt")
    for corner in corners:
        if choice["vc_max_v"] > corner.vdd:
            raise sizing.SizingError(f"[delay_stage] vc_max_v {choice['vc_max_v']} V is above the {corner.vdd} V supply of "
                                     f"corner {corner.name}")
    parts = {device["name"]: device for device in devices(choice)}
    steps = []

    def step(what, equation, value, unit, reason):
        steps.append({"step": what, "equation": equation, "value": value, "unit": unit, "reason": reason})
        return value

    step("fine LSB", "t_b = 2 Tclk / stages", target, "s", "the locked line spans two clock periods in its 32 stages")
    curves = {corner.name: corner_curve(corner, choice, parts, corner_tables(corner, tables_folder), target)
              for corner in corners}
    typical = curves["tt"]
    step("starved-node capacitance at tt", "C_L = cdd(mn1) + cdd(mp1) + cgg(mn2) + cgg(mp2)", typical["capacitance_f"], "F",
         "a rising edge is delayed once per stage, where mf1 pulls mid down; each term is the table's density at the "
         "drawn finger, averaged over mid's fall from VDD to VDD/2, times the drawn width")
    step("footer VDS at tt", "V_DS = fraction VDD", typical["footer_vds_v"], "V",
         "with its gate at VDD, mn1 holds x1 near VDD - V_GS(mn1) and then just under mid, so the footer sees about "
         "VDD/2 while mid falls to VDD/2")
    for name, curve in curves.items():
        step(f"Vc that locks at {name}", "C_L VDD / (2 I_D(Vc)) = t_b", curve["locked_vc_v"], "V",
             f"the Vc range gives {curve['delay_s'].min() * 1e12:.1f} to {curve['delay_s'].max() * 1e12:.1f} ps here")
    vc = typical["locked_vc_v"]
    current = step("footer current at lock, tt", "I_D(Vc, V_DS) from the table", typical["locked_current_a"], "A",
                   "mf1 at its drawn finger and length")
    delay = step("stage delay at lock, tt", "t_d = C_L VDD / (2 I_D)",
                 float(stage_delay(typical["capacitance_f"], typical["vdd_v"], current)), "s",
                 "equals t_b to the solver's tolerance")

    return {
        "cell": "dll_stage",
        "ports": list(PORTS),
        "devices": list(parts.values()),
        "load": {"tap_load_f": choice["tap_load_f"]},
        "predicted": {
            "vc_locked_v": vc,
            "delay_s": delay,
            "current_a": current,
            "capacitance_f": typical["capacitance_f"],
            "target_s": target,
            "vc_v": typical["vc_v"].tolist(),
            "corners": {name: {"vc_locked_v": curve["locked_vc_v"], "capacitance_f": curve["capacitance_f"],
                               "capacitance_terms_f": curve["terms_f"], "footer_vds_v": curve["footer_vds_v"],
                               "delay_s": curve["delay_s"].tolist()} for name, curve in curves.items()},
        },
        "steps": steps,
    }


# Bench of one loaded stage

def deck(record, corner, vc, tap_f, stop_s):
    """The stage between an identical driving stage and an identical load, every output with the tap load."""
    nets = {"vdd": "vdd", "vss": "0", "vc": "vc"}

    def instance(name, source, drain):
        pins = nets | {"in": source, "out": drain}
        return f"x{name} {' '.join(pins[port] for port in record['ports'])} {record['cell']}"

    lines = [f"{record['cell']} bench at {corner.name}, Vc {vc:.4f} V", *kit.model_lines(corner),
             f".include {record['cell']}.spice", f".temp {corner.temp:g}", "",
             "* supplies and the edge into the driving stage", f"vdd vdd 0 {corner.vdd:g}", f"vvc vc 0 {vc:.6g}",
             f"vsource source 0 pulse(0 {corner.vdd:g} {LAUNCH_S:g} {EDGE_S:g} {EDGE_S:g} {stop_s:g} {2 * stop_s:g})", "",
             "* driver, stage and load", instance("drive", "source", "in"), instance("stage", "in", "out"),
             instance("load", "out", "next")]
    if tap_f > 0:
        lines += [f"c{net} {net} 0 {tap_f:g}" for net in ("in", "out", "next")]
    lines += ["", ".control", "set num_threads=1", f"tran {STEP_S:g} {stop_s:g} 0 {STEP_S:g}", "write stage.raw v(in) v(out)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def edge_delay(time, source, drain, level, after):
    """From the input's first rise through level after a given instant to the output's next rise through it."""
    start = measure.rising_crossing(time, source, level, after)
    if np.interp(start, time, drain) >= level:
        raise StageError(f"the output is already above {level:.4g} V when the input rises through it at "
                         f"{start * 1e9:.4f} ns")
    return measure.rising_crossing(time, drain, level, start) - start


def measure_stage_delay(record, corner, folder):
    """Delay of one loaded stage on a rising edge at the corner's own locked Vc, in seconds, from ngspice."""
    try:
        vc = float(record["predicted"]["corners"][corner.name]["vc_locked_v"])
        target = float(record["predicted"]["target_s"])
        tap = float(record["load"]["tap_load_f"])
    except (KeyError, TypeError, ValueError) as error:
        raise StageError(f"the stage's sizing result has no locked Vc, target or tap load for corner {corner.name}: "
                         f"{error!r}") from None
    if not all(math.isfinite(value) for value in (vc, target, tap)) or target <= 0 or tap < 0:
        raise StageError(f"the stage's sizing result holds Vc {vc} V, target {target} s and tap load {tap} F at corner "
                         f"{corner.name}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{record['cell']}.spice").write_text(netlist.render(record))
    ngspice.run(deck(record, corner, vc, tap, LAUNCH_S + EDGE_S + RUN_DELAYS * target), folder, "stage")
    time, (source, drain) = measure.read_waveform(folder / "stage.raw", ["v(in)", "v(out)"])
    return edge_delay(time, source, drain, corner.vdd / 2, LAUNCH_S)


def load_inputs(stage_path, converter_path):
    """The stage's choices, with the primary inputs from the converter's sizing inputs."""
    inputs = sizing.load_inputs(stage_path)
    converter = sizing.load_inputs(converter_path)
    if "converter" not in converter:
        raise sizing.SizingError(f"sizing inputs {converter_path} lack the table converter")
    return inputs | {"converter": converter["converter"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracdelay_sizer.stage")
    parser.add_argument("--inputs", default="sizing/dll.toml")
    parser.add_argument("--converter", default="sizing/vtc.toml", help="sizing inputs that hold the primary inputs")
    parser.add_argument("--limits", default="signoff/vtc.limits.toml")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--work", default="build/stage", help="run folders of the benches, one per corner")
    parser.add_argument("--bench", nargs="+", default=["tt"], metavar="CORNER", help="corners at which the bench runs")
    parser.add_argument("--record", help="writes the sizing result here as JSON")
    arguments = parser.parse_args(argv)
    try:
        corners = kit.corners(arguments.limits)
        named = {corner.name: corner for corner in corners}
        unknown = [name for name in arguments.bench if name not in named]
        if unknown:
            raise StageError(f"{arguments.limits} has no corner {', '.join(unknown)}")
        record = size_stage(load_inputs(arguments.inputs, arguments.converter), corners, arguments.tables)
        measured = {name: measure_stage_delay(record, named[name], Path(arguments.work) / name) for name in arguments.bench}
    except (sizing.SizingError, StageError, measure.MeasureError, ngspice.SimulationError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    predicted = record["predicted"]
    figures = {"target_ps": predicted["target_s"] * 1e12, "vc_locked_v": predicted["vc_locked_v"],
               "capacitance_ff": predicted["capacitance_f"] * 1e15, "current_ua": predicted["current_a"] * 1e6,
               "delay_ps": predicted["delay_s"] * 1e12}
    for name, delay in measured.items():
        figures[f"{name}_measured_delay_ps"] = delay * 1e12
        figures[f"{name}_prediction_error_pct"] = 100 * (predicted["target_s"] / delay - 1)
    for name, curve in predicted["corners"].items():
        figures[f"{name}_vc_locked_v"] = curve["vc_locked_v"]
        figures[f"{name}_capacitance_ff"] = curve["capacitance_f"] * 1e15
        for vc, delay in zip(predicted["vc_v"], curve["delay_s"]):
            figures[f"{name}_delay_ps_at_{round(vc * 1e3)}_mv"] = delay * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.record:
        sizing.write(record, arguments.record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
