"""Folded comparator candidates, each driven by the ramp generator for three cycles at 1 MS/s at every corner."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from fracdelay_sizer import benches, kit, ngspice, paper, sizing

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RAMP = Path("cells") / "vtc_ramp" / "vtc_ramp.spice"

# one finger of the ramp's reference M5 carries half of ibias
UNIT_A = 0.5e-6
FINGER_UM = 5.0
RESISTOR_MODEL, RESISTOR_W_UM, RESISTOR_LONGEST_UM = "rhigh", 0.5, 12.0
STOP_LOW_SHARE = 0.1
TAIL_AFTER_CROSSING_S = 120e-9

DEFAULTS = dict(tail_units=4, pair_w_um=160, pair_l_um=1.0, pair_fingers=16, fold_v=0.08, gate_ratio=1.2,
                gate_w_um=4, gate_l_um=1, mirror_w_um=2, mirror_l_um=1, stage="n", stage_w_um=1, stage_l_um=0.5,
                stage_units=2, neutralization=None, diode_w_um=2, diode_l_um=2)


@dataclass
class Candidate:
    name: str
    reason: str
    parameters: dict = field(default_factory=dict)
    netlist: Path = None


PMOS_STAGE = dict(stage="p", tail_units=2)
CANDIDATES = [
    Candidate("fold_a", "the first cut, written by hand, with the common-gate devices at 0.6 of the tail current",
              netlist=HERE / "fold_a.spice"),
    Candidate("f1", "fold_a from the generator, with the common-gate devices at 1.2 of the tail, so that they stay on "
              "while the pair steers the whole tail to one side"),
    Candidate("f2", "a pMOS common-source stage at the mirror's current density, so that it trips where dr sits",
              dict(stage="p")),
    Candidate("f3", "half the pair's width and length, for less capacitance on the fold nodes",
              dict(stage="p", pair_w_um=80, pair_l_um=0.5, pair_fingers=8)),
    Candidate("f4", "f2 with a device across each side of the pair, gate on the other input, to cancel the pair's "
              "gate-drain coupling", dict(stage="p", neutralization=(80, 8))),
    Candidate("f5", "f2's pair in 8 fingers", dict(stage="p", pair_fingers=8)),
    Candidate("g1", "half the tail current and bias diodes four times as wide, with f3's pair",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=0.5, pair_fingers=8, diode_w_um=8)),
    Candidate("g2", "g1 with the pair 0.25 um long, for less capacitance",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=0.25, pair_fingers=8, diode_w_um=8)),
    Candidate("g3", "g1 with the pair twice as wide, for a lower source-gate voltage",
              dict(PMOS_STAGE, pair_w_um=160, pair_l_um=0.5, pair_fingers=16, diode_w_um=8)),
    Candidate("h1", "g2 with the pair half as wide, for less capacitance",
              dict(PMOS_STAGE, pair_w_um=40, pair_l_um=0.25, pair_fingers=4, diode_w_um=8)),
    Candidate("h2", "h1 with the pair at the shortest length, 0.13 um",
              dict(PMOS_STAGE, pair_w_um=40, pair_l_um=0.13, pair_fingers=4, diode_w_um=8)),
    Candidate("k1", "h2 with the pair twice as wide, for a lower source-gate voltage",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=0.13, pair_fingers=8, diode_w_um=8)),
    Candidate("k2", "k1 with bias diodes twice as wide and the fold nodes at 50 mV, for more room under the pair",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=0.13, pair_fingers=8, diode_w_um=16, fold_v=0.05)),
    Candidate("k3", "k2 with the pair twice as wide",
              dict(PMOS_STAGE, pair_w_um=160, pair_l_um=0.13, pair_fingers=16, diode_w_um=16, fold_v=0.05)),
    Candidate("m1", "a pair between k2's and k3's, 100 um, with the fold nodes at 25 mV",
              dict(PMOS_STAGE, pair_w_um=100, pair_l_um=0.13, pair_fingers=10, diode_w_um=16, fold_v=0.025)),
    Candidate("m2", "m1 with a 120 um pair",
              dict(PMOS_STAGE, pair_w_um=120, pair_l_um=0.13, pair_fingers=12, diode_w_um=16, fold_v=0.025)),
    Candidate("m3", "m1 with the fold nodes at 35 mV",
              dict(PMOS_STAGE, pair_w_um=100, pair_l_um=0.13, pair_fingers=10, diode_w_um=16, fold_v=0.035)),
    Candidate("m4", "m2 with the fold nodes at 35 mV",
              dict(PMOS_STAGE, pair_w_um=120, pair_l_um=0.13, pair_fingers=12, diode_w_um=16, fold_v=0.035)),
    Candidate("n1", "m1 with the fold nodes down to 15 mV",
              dict(PMOS_STAGE, pair_w_um=100, pair_l_um=0.13, pair_fingers=10, diode_w_um=16, fold_v=0.015)),
    Candidate("n2", "m1 with the fold nodes at 20 mV",
              dict(PMOS_STAGE, pair_w_um=100, pair_l_um=0.13, pair_fingers=10, diode_w_um=16, fold_v=0.02)),
    Candidate("n3", "n2 with a 90 um pair",
              dict(PMOS_STAGE, pair_w_um=90, pair_l_um=0.13, pair_fingers=9, diode_w_um=16, fold_v=0.02)),
    Candidate("p1", "a long pair again, 80 um by 1 um, with the fold nodes at 60 mV",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=1, pair_fingers=8, diode_w_um=16, fold_v=0.06)),
    Candidate("p2", "p1 with the fold nodes at 80 mV",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=1, pair_fingers=8, diode_w_um=16, fold_v=0.08)),
    Candidate("p3", "p1 with the common-gate current cut to 0.7 of the tail, for the supply",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=1, pair_fingers=8, diode_w_um=16, fold_v=0.06, gate_ratio=0.7)),
    Candidate("p4", "p3 with a 120 um pair",
              dict(PMOS_STAGE, pair_w_um=120, pair_l_um=1, pair_fingers=12, diode_w_um=16, fold_v=0.06, gate_ratio=0.7)),
    Candidate("q1", "an 80 um pair 0.5 um long in 5 um fingers with the fold nodes at 50 mV, and the nMOS "
              "common-source stage back", dict(PMOS_STAGE, stage="n", pair_w_um=80, pair_l_um=0.5, pair_fingers=16,
                                               diode_w_um=16, fold_v=0.05)),
    Candidate("q2", "q1 with a 120 um pair",
              dict(PMOS_STAGE, stage="n", pair_w_um=120, pair_l_um=0.5, pair_fingers=24, diode_w_um=16, fold_v=0.05)),
    Candidate("q3", "q1 with the pMOS common-source stage",
              dict(PMOS_STAGE, pair_w_um=80, pair_l_um=0.5, pair_fingers=16, diode_w_um=16, fold_v=0.05)),
    Candidate("q4", "q2 with the pMOS common-source stage",
              dict(PMOS_STAGE, pair_w_um=120, pair_l_um=0.5, pair_fingers=24, diode_w_um=16, fold_v=0.05)),
    Candidate("r1", "q4 with the pair 0.2 um long and the fold nodes at 35 mV",
              dict(PMOS_STAGE, pair_w_um=120, pair_l_um=0.2, pair_fingers=24, diode_w_um=16, fold_v=0.035)),
    Candidate("r2", "r1 with a 100 um pair",
              dict(PMOS_STAGE, pair_w_um=100, pair_l_um=0.2, pair_fingers=20, diode_w_um=16, fold_v=0.035)),
    Candidate("r3", "r1 with the fold nodes at 25 mV",
              dict(PMOS_STAGE, pair_w_um=120, pair_l_um=0.2, pair_fingers=24, diode_w_um=16, fold_v=0.025)),
    Candidate("r4", "r2 with the pair 0.15 um long and the fold nodes at 30 mV",
              dict(PMOS_STAGE, pair_w_um=100, pair_l_um=0.15, pair_fingers=20, diode_w_um=16, fold_v=0.03)),
    Candidate("final", "n1 as the sizing renders it: 10 fingers for the common-gate bias, a 1.6 um common-source "
              "device, and the sinks 2 um wide for matching", netlist=ROOT / "cells" / "vtc_comparator" / "vtc_comparator.spice"),
]

MARGINS = {"pair_ramp": "xmr", "pair_input": "xmv", "tail": "xmt", "gate_ramp": "xmcr", "gate_input": "xmcv"}
MODELS = {"xmr": "pmos", "xmv": "pmos", "xmt": "pmos", "xmcr": "nmos", "xmcv": "nmos"}
CYCLES = (1, 2, 3)
RUN_FIGURES = ([f"delay_{cycle}" for cycle in CYCLES] + [f"stop_{cycle}" for cycle in CYCLES] + list(MARGINS))

# column, key, scale, digits
RUN_COLUMNS = ([(f"delay_{cycle}_ns", f"delay_{cycle}", 1e9, 7) for cycle in CYCLES]
               + [(f"stop_{cycle}_v", f"stop_{cycle}", 1, 4) for cycle in CYCLES]
               + [(f"{key}_margin_mv", key, 1e3, 5) for key in MARGINS] + [("supply_ua", "supply", 1e6, 5)])
CSV_HEADER = ["candidate", "inputs", "corner", "vin_mv"] + [column for column, _, _, _ in RUN_COLUMNS] + ["failure"]

DECK = """comparator candidate {name} at {corner}, vin {vin_mv:.2f} mV
{models}
.temp {temp}
.include {ramp}
.include {netlist}
vdd v_dd 0 {vdd}
vcomparator v_dd vdd_comparator 0
ib ibias 0 {ibias}
vin vin 0 {vin}
vstart start 0 pulse(0 {vdd} {first} {edge} {edge} {high} {period})
xramp v_dd 0 ibias start ramp vtc_ramp
xcomparator vdd_comparator 0 ibias vin ramp stop vtc_comparator
.save v(ramp) v(stop) i(vcomparator) {saves}
.tran 0.1n {end} 0 0.5n
.control
set num_threads=1
run
{measures}
.endc
.end
"""


class StudyError(RuntimeError):
    pass


# netlists

def mos(name, drain, gate, source, bulk, model, width, length, fingers=1):
    # every finger at most 5 um wide, because a single wide finger takes PSP out of its range
    fingers = max(fingers, -(-round(width * 100) // round(FINGER_UM * 100)))
    return f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{model} w={width:.2f}u l={length:g}u ng={fingers} m=1"


def resistor(name, plus, minus, ohm):
    return [f"x{piece['name']} {piece['pins']['plus']} {piece['pins']['minus']} vss {RESISTOR_MODEL} "
            f"w={piece['w_um']:g}u l={piece['l_um']:g}u"
            for piece in sizing.resistor(name, RESISTOR_MODEL, plus, minus, ohm, RESISTOR_W_UM, RESISTOR_LONGEST_UM)]


def folded(name, reason, **changes):
    """The subcircuit vtc_comparator of one folded candidate."""
    unknown = sorted(set(changes) - set(DEFAULTS))
    if unknown:
        raise StudyError(f"candidate {name}: no parameter {', '.join(unknown)}")
    p = dict(DEFAULTS, **changes)
    if p["stage"] not in ("n", "p"):
        raise StudyError(f"candidate {name}: stage must be n or p, got {p['stage']!r}")
    tail = p["tail_units"] * UNIT_A
    gate = p["gate_ratio"] * tail
    sink = gate + tail / 2
    if gate <= tail / 2:
        raise StudyError(f"candidate {name}: the common-gate current is no more than half the tail")
    diode_w, diode_l = p["diode_w_um"], p["diode_l_um"]
    pair = (p["pair_w_um"], p["pair_l_um"], p["pair_fingers"])

    lines = [f"* comparator candidate {name}: {reason}",
             ".subckt vtc_comparator vdd vss ibias vin ramp stop"]

    # bias from a copy of the ramp's reference finger
    lines.append(mos("mb", "vbn", "ibias", "sb", "vdd", "pmos", 3.11, 4))
    lines += resistor("rb", "vdd", "sb", 0.07 / UNIT_A)
    lines.append(mos("mnb", "vbn", "vbn", "vss", "vss", "nmos", 2, 2))
    lines.append(mos("mnp", "vbp", "vbn", "vss", "vss", "nmos", 2, 2))
    lines.append(mos("mpd", "vbp", "vbp", "vdd", "vdd", "pmos", diode_w, diode_l))

    # tail and pair, the pair's n-well on its common source
    units = round(tail / UNIT_A)
    lines.append(mos("mt", "s", "vbp", "vdd", "vdd", "pmos", diode_w * units, diode_l, units))
    lines.append(mos("mr", "fr", "ramp", "s", "s", "pmos", *pair))
    lines.append(mos("mv", "fv", "vin", "s", "s", "pmos", *pair))
    if p["neutralization"]:
        width, fingers = p["neutralization"]
        lines.append(mos("mdr", "fv", "ramp", "fv", "s", "pmos", width, pair[1], fingers))
        lines.append(mos("mdv", "fr", "vin", "fr", "s", "pmos", width, pair[1], fingers))

    # fold
    lines += resistor("rr", "fr", "vss", p["fold_v"] / sink)
    lines += resistor("rv", "fv", "vss", p["fold_v"] / sink)
    lines.append(mos("mpb", "vb", "vbp", "vdd", "vdd", "pmos", diode_w * gate / UNIT_A, diode_l))
    lines.append(mos("mcb", "vb", "vb", "fb", "vss", "nmos", p["gate_w_um"], p["gate_l_um"]))
    lines += resistor("rcb", "fb", "vss", p["fold_v"] / gate)
    lines.append(mos("mcr", "dr", "vb", "fr", "vss", "nmos", p["gate_w_um"], p["gate_l_um"]))
    lines.append(mos("mcv", "dv", "vb", "fv", "vss", "nmos", p["gate_w_um"], p["gate_l_um"]))

    # mirror, common-source stage, inverter
    lines.append(mos("mlr", "dr", "dr", "vdd", "vdd", "pmos", p["mirror_w_um"], p["mirror_l_um"]))
    lines.append(mos("mlv", "dv", "dr", "vdd", "vdd", "pmos", p["mirror_w_um"], p["mirror_l_um"]))
    if p["stage"] == "n":
        lines.append(mos("mcs", "x", "dv", "vss", "vss", "nmos", p["stage_w_um"], p["stage_l_um"]))
        lines.append(mos("mcl", "x", "vbp", "vdd", "vdd", "pmos", diode_w * p["stage_units"], diode_l))
    else:
        share = p["stage_units"] * UNIT_A / gate
        lines.append(mos("mcs", "x", "dv", "vdd", "vdd", "pmos", p["mirror_w_um"] * share, p["mirror_l_um"]))
        lines.append(mos("mcl", "x", "vbn", "vss", "vss", "nmos", 2 * p["stage_units"], 2))
    lines.append(mos("mip", "stop", "x", "vdd", "vdd", "pmos", 1, 0.13))
    lines.append(mos("min", "stop", "x", "vss", "vss", "nmos", 0.5, 0.13))
    lines.append(".ends vtc_comparator")
    return "\n".join(lines) + "\n"


def write_netlists(candidates, folder):
    """Each candidate's netlist in the work folder, so that an edit during the run can't mix two circuits."""
    paths = {}
    for candidate in candidates:
        path = folder / f"{candidate.name}.spice"
        if candidate.netlist is not None:
            if not candidate.netlist.is_file():
                raise StudyError(f"netlist {candidate.netlist} is missing")
            path.write_text(candidate.netlist.read_text())
        else:
            path.write_text(folded(candidate.name, candidate.reason, **candidate.parameters))
        paths[candidate.name] = path
    return paths


# runs

def deck(name, netlist, ramp, corner, vin, inputs, full):
    """A transient of three cycles, ending after STOP in cycle 3, or after cycle 3 where full asks for the supply."""
    timing = benches.timing(inputs)
    starts = [benches.cycle_start(inputs, cycle) for cycle in CYCLES]
    slope = paper.from_inputs(inputs["converter"]).slope_v_per_s
    measures, saves = [], []
    for cycle, start in zip(CYCLES, starts):
        measures += [f"meas tran crossing_{cycle} when v(ramp)={vin:.6g} rise=1 td={start:.6g}",
                     f"meas tran edge_{cycle} when v(stop)={corner.vdd / 2:.6g} rise=1 td={start:.6g}",
                     f"meas tran stop_{cycle} find v(stop) at={start:.6g}",
                     f"let delay_{cycle} = edge_{cycle} - crossing_{cycle}",
                     f"print delay_{cycle}"]
    for key, device in MARGINS.items():
        vector = f"@n.xcomparator.{device}.nsg13_lv_{MODELS[device]}"
        saves += [f"{vector}[vds]", f"{vector}[vdss]"]
        measures += [f"let over_{key} = abs({vector}[vds]) - abs({vector}[vdss])",
                     f"meas tran {key} find over_{key} at=crossing_3"]
    end = starts[2] + vin / slope + TAIL_AFTER_CROSSING_S
    if full:
        end = starts[2] + timing["t_sample"]
        # avg prints its window on the same line, so the figure is printed again on a line of its own
        measures += [f"meas tran supply_mean avg i(vcomparator) from={starts[2]:.6g} to={end:.6g}",
                     "let supply = supply_mean", "print supply"]
    return DECK.format(name=name, corner=corner.name, vin_mv=vin * 1e3, models="\n".join(kit.model_lines(corner)),
                       temp=corner.temp, ramp=ramp, netlist=netlist, vdd=corner.vdd, ibias=timing["ibias_a"],
                       vin=f"{vin:.6g}", first=starts[0], edge=timing["t_edge"],
                       high=timing["t_ramp"] - timing["t_edge"], period=timing["t_sample"], saves=" ".join(saves),
                       end=f"{end:.6g}", measures="\n".join(measures))


def run_figures(printed, full):
    """The figures of one run from what ngspice printed: delays in s, STOP at each START and margins in V, supply in A."""
    names = RUN_FIGURES + (["supply"] if full else [])
    missing = [name for name in names if name not in printed]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    figures = {name: printed[name] for name in names}
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise StudyError(f"{', '.join(bad)} not finite")
    early = [name for name in names if name.startswith("delay_") and figures[name] <= 0]
    if early:
        raise StudyError(f"STOP rose before the ramp crossed vin ({', '.join(early)})")
    if full and figures["supply"] <= 0:
        raise StudyError(f"supply current {figures['supply']:.4g} A is not positive")
    return figures


def simulate(task):
    """Figures of one run, or the reason it failed as text, which crosses the process pool safely."""
    name, netlist, ramp, corner, vin, inputs, full, folder = task
    try:
        printed = ngspice.run(deck(name, netlist, ramp, corner, vin, inputs, full), folder, "comparator")
        return run_figures(printed, full)
    except (ngspice.SimulationError, StudyError, kit.KitError, OSError) as error:
        return str(error)


# summary

def figure(runs, index, key):
    vin, figures = runs[index]
    where = f"run at {vin * 1e3:.2f} mV"
    if isinstance(figures, Exception):
        raise StudyError(f"{where} failed: {figures}")
    if key not in figures:
        raise StudyError(f"{where} has no {key}")
    if not math.isfinite(figures[key]):
        raise StudyError(f"{where}: {key} is {figures[key]}")
    return figures[key]


def guarded(compute):
    try:
        return compute()
    except StudyError as error:
        return error


def summarize(runs, vdd, limit_ps):
    """Figures of one candidate at one corner from its runs, (vin, figures or the error) from A to B. Each figure is a
    number, a yes or no, or the StudyError that stopped it."""
    if len(runs) < 3 or len(runs) % 2 == 0:
        raise StudyError(f"{len(runs)} inputs; the summary needs an odd number of at least 3")
    every = range(len(runs))

    def delays(cycle):
        return [figure(runs, index, f"delay_{cycle}") for index in every]

    def variation():
        last = delays(3)
        return 1e12 * (max(last) - min(last))

    row = {
        "delay_a_ns": guarded(lambda: 1e9 * figure(runs, 0, "delay_3")),
        "delay_mid_ns": guarded(lambda: 1e9 * figure(runs, len(runs) // 2, "delay_3")),
        "delay_b_ns": guarded(lambda: 1e9 * figure(runs, -1, "delay_3")),
        "variation_ps": guarded(variation),
        "cycles_ps": guarded(lambda: 1e12 * max(abs(last - first) for first, last in zip(delays(1), delays(3)))),
        "pair_a_mv": guarded(lambda: 1e3 * min(figure(runs, 0, "pair_ramp"), figure(runs, 0, "pair_input"))),
        "tail_b_mv": guarded(lambda: 1e3 * figure(runs, -1, "tail")),
        "gate_mv": guarded(lambda: 1e3 * min(figure(runs, index, key) for index in every
                                              for key in ("gate_ramp", "gate_input"))),
        "supply_ua": guarded(lambda: 1e6 * figure(runs, 0, "supply")),
        "stop_low": guarded(lambda: all(figure(runs, index, f"stop_{cycle}") < STOP_LOW_SHARE * vdd
                                        for index in every for cycle in CYCLES)),
    }
    row["within_row"] = row["variation_ps"] if isinstance(row["variation_ps"], Exception) else \
        row["variation_ps"] <= limit_ps
    return row


# header, key, digits
TABLE = (("A (ns)", "delay_a_ns", 3), ("Mid-span (ns)", "delay_mid_ns", 3), ("B (ns)", "delay_b_ns", 3),
         ("Variation (ps)", "variation_ps", 0), ("Within the row", "within_row", None),
         ("Cycle 1 to 3 (ps)", "cycles_ps", 1), ("Pair at A (mV)", "pair_a_mv", 0), ("Tail at B (mV)", "tail_b_mv", 0),
         ("Common gate, least (mV)", "gate_mv", 0), ("Supply at A (uA)", "supply_ua", 2),
         ("STOP low at every START", "stop_low", None))


def cell(value, digits):
    if isinstance(value, Exception):
        return "failed"
    if digits is None:
        return "yes" if value else "no"
    return f"{value:.{digits}f}"


def table(rows):
    """Markdown table of (label, corner, summary row)."""
    header = ["Candidate", "Corner"] + [title for title, _, _ in TABLE]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for label, corner, row in rows:
        lines.append("| " + " | ".join([label, corner] + [cell(row[key], digits) for _, key, digits in TABLE]) + " |")
    return "\n".join(lines)


# results file

def csv_rows(name, count, corner, runs):
    for vin, figures in runs:
        line = {"candidate": name, "inputs": count, "corner": corner, "vin_mv": f"{vin * 1e3:.2f}", "failure": ""}
        for column, key, scale, digits in RUN_COLUMNS:
            if isinstance(figures, Exception):
                line[column] = "failed"
            else:
                line[column] = f"{figures[key] * scale:.{digits}g}" if key in figures else ""
        if isinstance(figures, Exception):
            line["failure"] = str(figures)
        yield line


def write_results(path, fresh):
    """Replaces the rows of the candidates, input counts and corners that ran and keeps the others."""
    ran = {(line["candidate"], str(line["inputs"]), line["corner"]) for line in fresh}
    kept = []
    if path.is_file():
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != CSV_HEADER:
                raise StudyError(f"{path} has the columns {reader.fieldnames}, not {CSV_HEADER}")
            kept = [line for line in reader if (line["candidate"], line["inputs"], line["corner"]) not in ran]
    order = {candidate.name: index for index, candidate in enumerate(CANDIDATES)}
    lines = sorted(kept + fresh, key=lambda line: (order.get(line["candidate"], len(order)), int(line["inputs"])))
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_HEADER, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def input_levels(inputs, count):
    numbers = paper.from_inputs(inputs["converter"])
    return [numbers.start_v + (numbers.end_v - numbers.start_v) * index / (count - 1) for index in range(count)]


def delay_limit_ps(limits):
    rows = [row for row in limits.get("spec", []) if row.get("name") == "delay_variation"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise StudyError("the limits file holds no single delay_variation row with a max")
    return float(rows[0]["max"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--candidates", nargs="+", metavar="NAME", help="candidates to run; all when left out")
    parser.add_argument("--inputs", type=int, default=3, help="inputs from A to B, odd: 3 gives A, mid-span and B")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corners to run; all five when left out")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "comparator-topology"))
    parser.add_argument("--results", default=str(HERE / "results.csv"))
    arguments = parser.parse_args(argv)
    if arguments.inputs < 3 or arguments.inputs % 2 == 0:
        parser.error("--inputs must be odd and at least 3, so that one input sits at mid-span")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    names = [candidate.name for candidate in CANDIDATES]
    unknown = sorted(set(arguments.candidates or []) - set(names))
    if unknown:
        parser.error(f"no candidate {', '.join(unknown)}; the candidates are {', '.join(names)}")
    chosen = [candidate for candidate in CANDIDATES if not arguments.candidates or candidate.name in arguments.candidates]

    folder = Path(arguments.workdir).resolve()
    try:
        limits_path = ROOT / "signoff" / "vtc.limits.toml"
        corners = kit.corners(limits_path)
        limit = delay_limit_ps(tomllib.loads(limits_path.read_text()))
        if arguments.corners:
            missing = sorted(set(arguments.corners) - {corner.name for corner in corners})
            if missing:
                raise StudyError(f"no corner {', '.join(missing)} in {limits_path}")
            corners = [corner for corner in corners if corner.name in arguments.corners]
        inputs = sizing.load_inputs(ROOT / "sizing" / "vtc.toml")
        levels = input_levels(inputs, arguments.inputs)
        (folder / "netlists").mkdir(parents=True, exist_ok=True)
        netlists = write_netlists(chosen, folder / "netlists")
        ramp = folder / "netlists" / "vtc_ramp.spice"
        ramp.write_text((ROOT / RAMP).read_text())
        commit = git("rev-parse", "--short", "HEAD")
        dirty = bool(git("status", "--porcelain"))
    except (StudyError, kit.KitError, sizing.SizingError, paper.InputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    tasks = [(candidate.name, netlists[candidate.name], ramp, corner, vin, inputs, index == 0,
              folder / f"{candidate.name}_{corner.name}_{vin * 1e3:.2f}")
             for candidate in chosen for corner in corners for index, vin in enumerate(levels)]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(simulate, tasks))

    runs, fresh, rows, failures = {}, [], [], []
    for task, outcome in zip(tasks, outcomes):
        name, corner, vin = task[0], task[3], task[4]
        if isinstance(outcome, str):
            failures.append(f"{name} {corner.name} {vin * 1e3:.2f} mV: {outcome}")
            outcome = StudyError(outcome)
        runs.setdefault((name, corner), []).append((vin, outcome))
    label = "{}" if arguments.inputs == 3 else f"{{}} ({arguments.inputs} inputs)"
    for (name, corner), found in runs.items():
        fresh += csv_rows(name, arguments.inputs, corner.name, found)
        rows.append((label.format(name), corner.name, summarize(found, corner.vdd, limit)))
    try:
        write_results(Path(arguments.results), fresh)
    except (StudyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table(rows))
    print()
    print(f"command = PYTHONPATH=. .venv/bin/python runs/comparator-topology/candidates.py "
          f"{' '.join(argv if argv is not None else sys.argv[1:])}".rstrip())
    print(f"commit = {commit}{' with uncommitted changes' if dirty else ''}")
    print(f"results = {arguments.results}")
    print(f"runs = {len(tasks)}")
    for line in failures:
        print(f"failed: {line}")
    if failures:
        print(f"error: {len(failures)} of {len(tasks)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
