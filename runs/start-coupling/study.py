"""The wiring capacitance of the ramp and of vbf to start and start_b, and the ramp's pedestal at the release of reset."""

import argparse
import sys

from fracdelay_sizer import benches, measure, paper, parasitics, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="extracted vtc_ramp; leave out for a run on the schematic, which has no wiring")
    parser.add_argument("--raw", required=True, help="ramp.raw of the ramp bench at tt on that netlist")
    parser.add_argument("--inputs", default="sizing/vtc.toml")
    arguments = parser.parse_args(argv)

    inputs = sizing.load_inputs(arguments.inputs)
    numbers = paper.from_inputs(inputs["converter"])
    time, (voltage,) = measure.read_waveform(arguments.raw, ["v(ramp)"])
    start = benches.cycle_start(inputs, 3)
    step = measure.pedestal(time, voltage, start, benches.timing(inputs)["t_edge"], numbers.start_v, numbers.end_v)

    if arguments.netlist:
        pairs = parasitics.coupling(arguments.netlist)
        for net in ("ramp", "vbf"):
            for switching in ("start", "start_b"):
                print(f"{net} to {switching}: {parasitics.between(pairs, net, switching) * 1e15:.3f} fF")
    print(f"pedestal, cycle 3: {step * 1e3:+.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
