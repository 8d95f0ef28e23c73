"""Bias filter pole of vtc_ramp at each corner, from the operating point of the committed netlist."""

import math
import sys
from pathlib import Path

from fracdelay_sizer import kit, ngspice, sizing

DECK = """bias filter of vtc_ramp at {name}
{models}
.temp {temp}
.include {netlist}
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
vstart start 0 0
xdut vdd 0 ibias start ramp vtc_ramp
.control
set num_threads=1
op
let filter_ohm = 1 / @n.xdut.xmf.nsg13_lv_pmos[gds]
let bias_v = v(ibias)
print bias_v filter_ohm
.endc
.end
"""


def main(work):
    inputs = sizing.load_inputs("sizing/vtc.toml")
    netlist = Path("cells/vtc_ramp/vtc_ramp.spice").resolve()
    decoupling = inputs["ramp"]["decoupling_f"]
    print("| Corner | v(ibias) (V) | Filter (MOhm) | Pole (kHz) |")
    print("|---|---|---|---|")
    for corner in kit.corners("signoff/vtc.limits.toml"):
        deck = DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                           netlist=netlist, vdd=corner.vdd, ibias=inputs["ramp"]["ibias_a"])
        figures = ngspice.run(deck, Path(work) / corner.name, "pole")
        pole = 1 / (2 * math.pi * figures["filter_ohm"] * decoupling)
        print(f"| {corner.name} | {figures['bias_v']:.3f} | {figures['filter_ohm'] / 1e6:.2f} | {pole / 1e3:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/runs/bias-filter")
