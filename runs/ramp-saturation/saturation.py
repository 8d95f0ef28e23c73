"""M4's saturation margin over a whole cycle, x's excursion, where the dump takes over and the supply current, on the
schematic. A cell without the dump (no net det) is run without the dump's columns."""

import argparse
import re
import sys
from pathlib import Path

from fracdelay_sizer import benches, kit, ngspice, paper, sizing

ROOT = Path(__file__).resolve().parents[2]

DECK = """saturation of vtc_ramp at {name}
{models}
.temp {temp}
.param vdd={vdd}
.include {params}
.include {netlist}
vdd v_dd 0 {{vdd}}
ib ibias 0 {{ibias_a}}
vstart start 0 pulse(0 {{vdd}} {{t_settle}} {{t_edge}} {{t_edge}} {{t_ramp - t_edge}} {{t_sample}})
cin ramp 0 {{c_comparator}}
xdut v_dd 0 ibias start ramp vtc_ramp
.save v(ramp) v(xdut.x) i(vdd) {saves} @n.xdut.xm4.nsg13_lv_pmos[vds] @n.xdut.xm4.nsg13_lv_pmos[vdss]
+ @n.xdut.xm3.nsg13_lv_pmos[vds] @n.xdut.xm3.nsg13_lv_pmos[vdss]
.tran 0.1n {end} 0 0.5n
.control
set num_threads=1
run
let m4 = abs(@n.xdut.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_lv_pmos[vdss])
let m3 = abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss])
let m4_vdss = abs(@n.xdut.xm4.nsg13_lv_pmos[vdss])
meas tran m4_least min m4 from={start} to={end}
meas tran x_reset find v(xdut.x) at={before}
meas tran x_highest max v(xdut.x) from={start} to={end}
meas tran x_lowest min v(xdut.x) from={start} to={end}
meas tran t_b when v(ramp)={high} rise=1 td={start}
meas tran m3_at_b find m3 when v(ramp)={high} rise=1 td={start}
meas tran m4_vdss_at_b find m4_vdss when v(ramp)={high} rise=1 td={start}
meas tran m4_at_b find m4 when v(ramp)={high} rise=1 td={start}
meas tran supply avg i(vdd) from={start} to={end}
{dump}
let m4_least_mv = 1000 * m4_least
let m3_at_b_mv = 1000 * m3_at_b
let m4_vdss_mv = 1000 * m4_vdss_at_b
let m4_at_b_mv = 1000 * m4_at_b
let x_rise_mv = 1000 * (x_highest - x_reset)
let x_dip_mv = 1000 * (x_lowest - x_reset)
let supply_ua = -1e6 * supply
print m4_least_mv m4_at_b_mv m3_at_b_mv m4_vdss_mv x_rise_mv x_dip_mv supply_ua
.endc
.end
"""

DUMP = """meas tran t_dump when v(xdut.det)={half} rise=1 td={start}
meas tran ramp_at_dump find v(ramp) when v(xdut.det)={half} rise=1 td={start}
meas tran step find v(xdut.vcas) at={before}
meas tran reference find v(xdut.vdet) at={before}
let dump_after_b_ns = 1e9 * (t_dump - t_b)
let dump_over_b_mv = 1000 * (ramp_at_dump - {high})
let shift_mv = 1000 * (step - reference)
print dump_after_b_ns dump_over_b_mv shift_mv"""

FIGURES = ("m4_least_mv", "m4_at_b_mv", "m3_at_b_mv", "m4_vdss_mv", "x_rise_mv", "x_dip_mv", "supply_ua")
DUMP_FIGURES = ("dump_after_b_ns", "dump_over_b_mv", "shift_mv")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=str(ROOT / "cells" / "vtc_ramp" / "vtc_ramp.spice"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "runs" / "ramp-saturation"))
    arguments = parser.parse_args(argv)

    inputs = sizing.load_inputs(ROOT / "sizing" / "vtc.toml")
    numbers = paper.from_inputs(inputs["converter"])
    values = benches.timing(inputs)
    cell = Path(arguments.cell).resolve()
    if not cell.is_file():
        parser.error(f"netlist {cell} is missing")
    dumped = re.search(r"\sdet\s", cell.read_text()) is not None
    folder = Path(arguments.workdir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(benches.render(inputs))
    # cycle 2 after the settled reset, from its START to the next one
    start = benches.reset_start(inputs, 2)
    end = start + values["t_sample"]

    print("| Corner | M4's least VDS over vdss (mV) | M4's VDS over vdss at B (mV) | M3's VDS over vdss at B (mV) | "
          "M4's vdss at B (mV) | x against its reset value, highest and lowest (mV) | Supply (uA) | Dump after B (ns) | "
          "Ramp at the dump, over B (mV) | vdet under vcas (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in kit.corners(ROOT / "signoff" / "vtc.limits.toml"):
        fields = dict(start=start, end=end, before=start - 1e-9, high=numbers.end_v, half=corner.vdd / 2)
        deck = DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                           vdd=corner.vdd, params=(folder / "params.spice").resolve(), netlist=cell,
                           saves="v(xdut.det) v(xdut.vcas) v(xdut.vdet)" if dumped else "",
                           dump=DUMP.format(**fields) if dumped else "", **fields)
        figures = ngspice.run(deck, folder / corner.name, "saturation")
        missing = [name for name in FIGURES + (DUMP_FIGURES if dumped else ()) if name not in figures]
        if missing:
            sys.exit(f"{corner.name}: ngspice printed no {', '.join(missing)}")
        dump = (f"{figures['dump_after_b_ns']:.1f} | {figures['dump_over_b_mv']:.0f} | {figures['shift_mv']:.0f}"
                if dumped else "no dump | no dump | no dump")
        print(f"| {corner.name} | {figures['m4_least_mv']:.1f} | {figures['m4_at_b_mv']:.1f} | {figures['m3_at_b_mv']:.1f} | "
              f"{figures['m4_vdss_mv']:.0f} | {figures['x_rise_mv']:+.1f}, {figures['x_dip_mv']:+.1f} | "
              f"{figures['supply_ua']:.2f} | {dump} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
