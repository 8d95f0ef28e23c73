"""Ramp drift over many cycles: the reset bench run for N cycles on one netlist at one corner."""

import argparse
import copy
import sys
from pathlib import Path

from fracdelay_sizer import benches, kit, measure, ngspice, paper, sizing

ROOT = Path(__file__).resolve().parents[2]


def deck(cell, corner, params, options):
    body = (ROOT / "benches" / "vtc" / "drift.sp").read_text().splitlines()
    return "\n".join([body[0], *kit.model_lines(corner), f".temp {corner.temp}", f".param vdd={corner.vdd}",
                      f".options {options}", f".include {params}", f".include {cell}", *body[1:], ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, help="netlist of vtc_ramp")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cycles", type=int, default=300)
    parser.add_argument("--options", default="reltol=1e-4", help="ngspice .options of the run")
    parser.add_argument("--workdir", required=True, help="run folder, one per run")
    parser.add_argument("--every", type=int, default=25, help="print every this many cycles")
    arguments = parser.parse_args(argv)

    inputs = sizing.load_inputs(ROOT / "sizing" / "vtc.toml")
    corner = {each.name: each for each in kit.corners(ROOT / "signoff" / "vtc.limits.toml")}.get(arguments.corner)
    if corner is None:
        parser.error(f"no corner {arguments.corner} in signoff/vtc.limits.toml")
    cell = Path(arguments.cell).resolve()
    if not cell.is_file():
        parser.error(f"netlist {cell} is missing")

    long = copy.deepcopy(inputs)
    long["bench"]["reset_cycles"] = arguments.cycles
    folder = Path(arguments.workdir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(benches.render(long))
    ngspice.run(deck(cell, corner, (folder / "params.spice").resolve(), arguments.options), folder, "drift")

    time, (voltage,) = measure.read_waveform(folder / "drift.raw", ["v(ramp)"])
    numbers = paper.from_inputs(inputs["converter"])
    starts = [benches.reset_start(long, cycle) for cycle in range(1, arguments.cycles + 1)]
    result = measure.drift_figures(time, voltage, starts, numbers.start_v, numbers.end_v, numbers.ramp_time_s)

    print(f"{cell.name} at {corner.name}, {arguments.cycles} cycles, .options {arguments.options}")
    print("cycle  " + "  ".join(f"{name:>12}" for name in measure.INSTANTS) + "   (mV against cycle 1)")
    shown = sorted({0, 1, 2} | set(range(arguments.every - 2, len(result.differences_mv), arguments.every))
                   | {len(result.differences_mv) - 1})
    for index in shown:
        print(f"{index + 2:5d}  " + "  ".join(f"{value:+12.3f}" for value in result.differences_mv[index]))
    print(f"largest difference from cycle 1: {result.drift_mv:.3f} mV, cycle {result.cycle}, at {result.instant}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
