"""Static trip offset of vtc_comparator at A and at B in fixed-seed mismatch samples at tt, for the netlist under cells/
and for variants of a few of its devices, with the bias taken from the real ramp generator held in reset."""

import argparse
import hashlib
import importlib.util
import math
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fracdelay_sizer import kit, ngspice, paper, sizing

ROOT = Path(__file__).resolve().parents[2]
COMPARATOR = ROOT / "cells/vtc_comparator/vtc_comparator.spice"
RAMP = ROOT / "cells/vtc_ramp/vtc_ramp.spice"
PARAMS = ROOT / "build/cells/vtc_params.spice"
CORNER = "tt"
SPAN_V = 0.08
STEP_V = 0.05e-3

spec = importlib.util.spec_from_file_location("trip", ROOT / "runs" / "comparator-trip" / "trip.py")
trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip)

DECK = ("trip offsets of vtc_comparator at A and B, {variant}, mismatch seed {seed}\n"
        ".lib {models}/cornerMOSlv.lib mos_{process}_mismatch\n"
        ".lib {models}/cornerCAP.lib cap_{cap}\n"
        ".lib {models}/cornerRES.lib res_{res}_mismatch\n"
        ".option seed={seed}\n" + trip.CIRCUIT + """.control
set num_threads=1
dc vsweep {a_low:.6g} {a_high:.6g} {step:.6g}
wrdata a.txt v(stop)
alter vin dc={b}
dc vsweep {b_low:.6g} {b_high:.6g} {step:.6g}
wrdata b.txt v(stop)
.endc
.end
""")


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    reason: str
    replacements: tuple = ()


# variants
VARIANTS = (
    Variant("committed", "the netlist as it stands"),
    Variant("narrow_sinks", "the fold sinks of the first cut",
            (("xrr fr vss vss rhigh w=2u l=11.99u", "xrr fr vss vss rhigh w=0.5u l=2.55u"),
             ("xrv fv vss vss rhigh w=2u l=11.99u", "xrv fv vss vss rhigh w=0.5u l=2.55u"))),
    Variant("gate_8_2", "common-gate devices and their replica at four times the area",
            (("xmcb vb vb fb vss sg13_lv_nmos w=4u l=1u ng=1 m=1",
              "xmcb vb vb fb vss sg13_lv_nmos w=8u l=2u ng=1 m=1"),
             ("xmcr dr vb fr vss sg13_lv_nmos w=4u l=1u ng=1 m=1",
              "xmcr dr vb fr vss sg13_lv_nmos w=8u l=2u ng=1 m=1"),
             ("xmcv dv vb fv vss sg13_lv_nmos w=4u l=1u ng=1 m=1",
              "xmcv dv vb fv vss sg13_lv_nmos w=8u l=2u ng=1 m=1"))),
    Variant("gate_16_4", "common-gate devices and their replica at 16 times the area",
            (("xmcb vb vb fb vss sg13_lv_nmos w=4u l=1u ng=1 m=1",
              "xmcb vb vb fb vss sg13_lv_nmos w=16u l=4u ng=1 m=1"),
             ("xmcr dr vb fr vss sg13_lv_nmos w=4u l=1u ng=1 m=1",
              "xmcr dr vb fr vss sg13_lv_nmos w=16u l=4u ng=1 m=1"),
             ("xmcv dv vb fv vss sg13_lv_nmos w=4u l=1u ng=1 m=1",
              "xmcv dv vb fv vss sg13_lv_nmos w=16u l=4u ng=1 m=1"))),
    Variant("mirror_4_4", "the mirror at eight times the area",
            (("xmlr dr dr vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1",
              "xmlr dr dr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1"),
             ("xmlv dv dr vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1",
              "xmlv dv dr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1"))),
    Variant("pair_115_015", "the pair at about the same W/L and 1.3 times the gate area",
            (("xmr fr ramp tail tail sg13_lv_pmos w=100u l=0.13u ng=20 m=1",
              "xmr fr ramp tail tail sg13_lv_pmos w=115u l=0.15u ng=23 m=1"),
             ("xmv fv vin tail tail sg13_lv_pmos w=100u l=0.13u ng=20 m=1",
              "xmv fv vin tail tail sg13_lv_pmos w=115u l=0.15u ng=23 m=1"))),
    Variant("pair_154_02", "the pair at about the same W/L and 2.4 times the gate area",
            (("xmr fr ramp tail tail sg13_lv_pmos w=100u l=0.13u ng=20 m=1",
              "xmr fr ramp tail tail sg13_lv_pmos w=154u l=0.2u ng=30 m=1"),
             ("xmv fv vin tail tail sg13_lv_pmos w=100u l=0.13u ng=20 m=1",
              "xmv fv vin tail tail sg13_lv_pmos w=154u l=0.2u ng=30 m=1"))),
    Variant("pair_300_04", "the pair at about the same W/L and 9.2 times the gate area",
            (("xmr fr ramp tail tail sg13_lv_pmos w=100u l=0.13u ng=20 m=1",
              "xmr fr ramp tail tail sg13_lv_pmos w=300u l=0.4u ng=60 m=1"),
             ("xmv fv vin tail tail sg13_lv_pmos w=100u l=0.13u ng=20 m=1",
              "xmv fv vin tail tail sg13_lv_pmos w=300u l=0.4u ng=60 m=1"))),
)


@dataclass
class Sample:
    variant: str
    seed: int
    offset_a: float = math.nan
    offset_b: float = math.nan
    error: str = ""


@dataclass
class Summary:
    samples: int
    failed: list
    mean_a_mv: float
    sd_a_mv: float
    mean_change_mv: float
    sd_change_mv: float
    largest_change_mv: float
    largest_change_ps: float


def apply(text, replacements):
    """Netlist text with whole lines replaced, each old line found exactly once."""
    lines = text.splitlines()
    for old, new in replacements:
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise MismatchError(f"the line '{old}' occurs {len(found)} times in the netlist, not once")
        lines[found[0]] = new
    return "\n".join(lines) + "\n"


def summarize(samples, slope_v_per_s):
    """Statistics in mV over the samples that tripped at A and B; the others are listed as failed."""
    tripped = [not sample.error and math.isfinite(sample.offset_a) and math.isfinite(sample.offset_b)
               for sample in samples]
    good = [sample for sample, ok in zip(samples, tripped) if ok]
    failed = [sample.seed for sample, ok in zip(samples, tripped) if not ok]
    if len(good) < 2:
        return Summary(len(samples), failed, *[math.nan] * 6)

    at_a = 1e3 * np.array([sample.offset_a for sample in good])
    change = 1e3 * np.array([sample.offset_b - sample.offset_a for sample in good])
    largest = change[np.argmax(np.abs(change))]
    return Summary(len(samples), failed, at_a.mean(), at_a.std(ddof=1), change.mean(), change.std(ddof=1),
                   largest, abs(largest) * 1e-3 / slope_v_per_s * 1e12)


def sample_offsets(folder, a, b, vdd):
    """Trip offsets in volts at A and at B from the two sweeps of one sample."""
    offsets = []
    for name, vin in (("a.txt", a), ("b.txt", b)):
        sweep, stop = trip.read_sweep(Path(folder) / name)
        offsets.append(trip.trip_offset(sweep, stop, vin, vdd))
    return offsets


def deck(variant, seed, corner, comparator, inputs, a, b):
    return DECK.format(variant=variant, seed=seed, models=kit.models(kit.root()), process=corner.process,
                       cap=corner.cap, res=corner.res, temp=corner.temp, vdd=corner.vdd,
                       params=inputs / PARAMS.name, ramp=inputs / RAMP.name, comparator=comparator,
                       vin=a, b=b, a_low=a - SPAN_V, a_high=a + SPAN_V, b_low=b - SPAN_V, b_high=b + SPAN_V,
                       step=STEP_V)


def one(task):
    variant, seed, corner, comparator, inputs, a, b = task
    folder = comparator.parent / f"seed_{seed}"

    # A failed run must not leave the previous run's sweeps behind to be read.
    shutil.rmtree(folder, ignore_errors=True)
    try:
        ngspice.run(deck(variant, seed, corner, comparator, inputs, a, b), folder)
        offset_a, offset_b = sample_offsets(folder, a, b, corner.vdd)
    except (trip.TripError, ngspice.SimulationError) as error:
        return Sample(variant, seed, error=str(error))
    return Sample(variant, seed, offset_a, offset_b)


def simulate(tasks, jobs):
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(one, tasks))


def prepare(work, text):
    """Copies of the ramp and its parameters, and one netlist per variant, so that an edit during the run can't
    mix two circuits."""
    inputs = work / "inputs"
    inputs.mkdir(parents=True, exist_ok=True)
    for source in (RAMP, PARAMS):
        if not source.is_file():
            raise MismatchError(f"{source} is missing; run make netlists")
        shutil.copyfile(source, inputs / source.name)

    netlists = {}
    for variant in VARIANTS:
        folder = work / variant.name
        folder.mkdir(parents=True, exist_ok=True)
        netlists[variant.name] = folder / COMPARATOR.name
        netlists[variant.name].write_text(apply(text, variant.replacements))
    return inputs, netlists


def row(variant, summary):
    def figure(value, digits):
        return "n/a" if not math.isfinite(value) else f"{value:+.{digits}f}"

    failed = str(len(summary.failed))
    if summary.failed:
        failed += " (seeds " + ", ".join(str(seed) for seed in summary.failed) + ")"
    return (f"| {variant} | {summary.samples} | {failed} | {figure(summary.mean_a_mv, 2)} | "
            f"{figure(summary.sd_a_mv, 2).lstrip('+')} | {figure(summary.mean_change_mv, 3)} | "
            f"{figure(summary.sd_change_mv, 3).lstrip('+')} | {figure(summary.largest_change_mv, 3)} | "
            f"{figure(summary.largest_change_ps, 0).lstrip('+')} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="offset.py")
    parser.add_argument("--samples", type=int, default=12)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build" / "comparator-mismatch"))
    arguments = parser.parse_args(argv)
    if arguments.samples < 2 or arguments.jobs < 1:
        parser.error("--samples must be at least 2 and --jobs at least 1")
    work = Path(arguments.work).resolve()

    try:
        kit.root()
        numbers = paper.from_inputs(sizing.load_inputs(ROOT / "sizing/vtc.toml")["converter"])
        corner = {corner.name: corner for corner in kit.corners(ROOT / "signoff/vtc.limits.toml")}[CORNER]
        text = COMPARATOR.read_text()
        inputs, netlists = prepare(work, text)
    except (MismatchError, kit.KitError, sizing.SizingError, paper.InputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except KeyError:
        print(f"error: the limits file has no corner {CORNER}", file=sys.stderr)
        return 1

    a, b = numbers.start_v, numbers.end_v
    seeds = range(1, arguments.samples + 1)
    tasks = [(variant.name, seed, corner, netlists[variant.name], inputs, a, b) for variant in VARIANTS
             for seed in seeds]
    samples = simulate(tasks, arguments.jobs)

    with open(work / "samples.csv", "w") as table:
        table.write("variant,seed,offset_a_mv,offset_b_mv,error\n")
        for sample in samples:
            error = sample.error.replace('"', "'")
            table.write(f"{sample.variant},{sample.seed},{1e3 * sample.offset_a:.4f},{1e3 * sample.offset_b:.4f},"
                        f"\"{error}\"\n")

    print(f"netlist = {COMPARATOR.relative_to(ROOT)}")
    print(f"netlist_sha256 = {hashlib.sha256(text.encode()).hexdigest()}")
    print(f"corner = {corner.name}")
    print(f"samples = {arguments.samples}")
    print(f"slope_v_per_us = {numbers.slope_v_per_s * 1e-6:.4g}")
    print("| Variant | Samples | Failed | Offset at A, mean (mV) | Offset at A, sd (mV) | B minus A, mean (mV) "
          "| B minus A, sd (mV) | B minus A, largest (mV) | Largest as delay (ps) |")
    print("|---|---|---|---|---|---|---|---|---|")
    failures = 0
    for variant in VARIANTS:
        summary = summarize([sample for sample in samples if sample.variant == variant.name], numbers.slope_v_per_s)
        failures += len(summary.failed)
        print(row(variant.name, summary))
    for sample in samples:
        if sample.error:
            print(f"{sample.variant}, seed {sample.seed}: {sample.error}", file=sys.stderr)
    if failures:
        print(f"error: {failures} of {len(samples)} samples failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
