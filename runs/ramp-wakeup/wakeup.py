"""Ramp wake-up after power-up: the wake-up bench run for N cycles on one netlist at one corner."""

import argparse
import sys
import time
from pathlib import Path

from fracdelay_sizer import benches, kit, ngspice, sizing, wakeup

ROOT = Path(__file__).resolve().parents[2]


def deck(cell, corner, params, options):
    # The parameter file goes last, because ngspice keeps the last of two .param cards with one name and the
    # deck carries its own wake_cycles.
    body = (ROOT / "benches" / "vtc" / "wakeup.sp").read_text().splitlines()
    end = body.index(".end")
    return "\n".join([body[0], *kit.model_lines(corner), f".temp {corner.temp}", f".param vdd={corner.vdd}",
                      f".options {options}", f".include {cell}", *body[1:end], f".include {params}", *body[end:], ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, help="netlist of vtc_ramp")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cycles", type=int, default=wakeup.WAKE_CYCLES)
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
    if arguments.cycles < wakeup.MIN_CYCLES:
        parser.error(f"--cycles must be at least {wakeup.MIN_CYCLES}")

    folder = Path(arguments.workdir)
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.spice"
    params.write_text(benches.render(inputs) + f".param wake_cycles={arguments.cycles}\n")
    began = time.monotonic()
    ngspice.run(deck(cell, corner, params.resolve(), arguments.options), folder, "wakeup")
    seconds = time.monotonic() - began

    print(f"{cell.name} at {corner.name}, {arguments.cycles} cycles, .options {arguments.options}, "
          f"ngspice {seconds:.0f} s")
    try:
        result = wakeup.wakeup(folder, inputs, arguments.cycles)
    except wakeup.WakeupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"B is {result.b_time_ns:.2f} ns after START in cycle {arguments.cycles}")
    print("cycle  v(ramp) (V)  against the last cycle (mV)")
    shown = sorted({1, 2, *range(arguments.every, arguments.cycles, arguments.every), arguments.cycles})
    for cycle in shown:
        print(f"{cycle:5d}  {result.values_v[cycle - 1]:11.6f}  {result.errors_mv[cycle - 1]:+14.3f}")
    print(f"cycles_to_settle = {result.cycles_to_settle}")
    print(f"first_cycle_error_mv = {result.first_cycle_error_mv:.3f}")
    print(f"last_cycles_spread_mv = {result.last_cycles_spread_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
