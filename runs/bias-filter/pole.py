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
let gate_f = @n.xdut.xm4.nsg13_lv_pmos[cgg]
print bias_v filter_ohm gate_f
.endc
.end
"""

# The same device alone, 1 mV either way across it, as a second simulation of its resistance. The
# difference of the two currents drops the gate and junction leakage that each of them carries.
CHECK = """filter resistance of mf at {name}
{models}
.temp {temp}
vdd vdd 0 {vdd}
vs s 0 {bias}
vd d 0 {drain}
xmf d 0 s vdd sg13_lv_pmos w={width}u l={length}u ng=1 m=1
.control
set num_threads=1
op
let forward = i(vd)
print forward
alter vd dc = {reverse}
op
let backward = i(vd)
print backward
.endc
.end
"""


def main(work):
    inputs = sizing.load_inputs("sizing/vtc.toml")
    netlist = Path("cells/vtc_ramp/vtc_ramp.spice").resolve()
    decoupling = inputs["ramp"]["decoupling_f"]
    filter_device = next(line.split() for line in netlist.read_text().splitlines() if line.startswith("xmf "))
    width, length = (float(word.split("=")[1].rstrip("u")) for word in filter_device[6:8])
    print("| Corner | v(ibias) (V) | Filter (MOhm) | mf with 1 mV either way (MOhm) | M4's gate (pF) | Pole (kHz) |")
    print("|---|---|---|---|---|---|")
    for corner in kit.corners("signoff/vtc.limits.toml"):
        deck = DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                           netlist=netlist, vdd=corner.vdd, ibias=inputs["ramp"]["ibias_a"])
        figures = ngspice.run(deck, Path(work) / corner.name, "pole")
        check = ngspice.run(CHECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                                         vdd=corner.vdd, bias=figures["bias_v"], drain=figures["bias_v"] + 1e-3, reverse=figures["bias_v"] - 1e-3,
                                         width=width, length=length), Path(work) / corner.name, "check")
        check_ohm = 2e-3 / abs(check["forward"] - check["backward"])
        # vbf carries c2 and M4's gate, which is now a large part of it
        pole = 1 / (2 * math.pi * figures["filter_ohm"] * (decoupling + figures["gate_f"]))
        print(f"| {corner.name} | {figures['bias_v']:.3f} | {figures['filter_ohm'] / 1e6:.2f} "
              f"| {check_ohm / 1e6:.2f} | {figures['gate_f'] * 1e12:.3f} | {pole / 1e3:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/runs/bias-filter")
