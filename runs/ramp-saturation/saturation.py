"""Saturation margins of M4, M3, M5 and m6 over a whole cycle, x's excursion, where the dump takes over and the supply
current, on the schematic. Columns for the dump (net det) and its reference vdet appear only where the cell has them."""

import argparse
import sys
from pathlib import Path

from fracdelay_sizer import benches, kit, ngspice, paper, sizing

ROOT = Path(__file__).resolve().parents[2]

# the crossing that the issue on m6 names beside the five corners
CROSSINGS = (kit.Corner("ff_hot_1v14", "ff", 1.14, 85, "bcs", "bcs"),)

DEVICES = ("xm3", "xm4", "xm5", "xm6")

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
.save v(ramp) v(xdut.x) i(vdd) {saves}
+ @n.xdut.xm3.nsg13_lv_pmos[vds] @n.xdut.xm3.nsg13_lv_pmos[vdss] @n.xdut.xm4.nsg13_lv_pmos[vds]
+ @n.xdut.xm4.nsg13_lv_pmos[vdss] @n.xdut.xm5.nsg13_lv_pmos[vds] @n.xdut.xm5.nsg13_lv_pmos[vdss]
+ @n.xdut.xm6.nsg13_lv_pmos[vds] @n.xdut.xm6.nsg13_lv_pmos[vdss]
.tran 0.1n {end} 0 0.5n
.control
set num_threads=1
run
let m3 = abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss])
let m4 = abs(@n.xdut.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_lv_pmos[vdss])
let m5 = abs(@n.xdut.xm5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm5.nsg13_lv_pmos[vdss])
let m6 = abs(@n.xdut.xm6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm6.nsg13_lv_pmos[vdss])
let m4_vdss = abs(@n.xdut.xm4.nsg13_lv_pmos[vdss])
meas tran m4_least min m4 from={start} to={end}
meas tran m5_least min m5 from={start} to={end}
meas tran m6_least min m6 from={start} to={end}
meas tran x_reset find v(xdut.x) at={before}
meas tran x_highest max v(xdut.x) from={start} to={end}
meas tran x_lowest min v(xdut.x) from={start} to={end}
meas tran t_b when v(ramp)={high} rise=1 td={start}
meas tran m3_at_b find m3 when v(ramp)={high} rise=1 td={start}
meas tran m4_vdss_at_b find m4_vdss when v(ramp)={high} rise=1 td={start}
meas tran m4_at_b find m4 when v(ramp)={high} rise=1 td={start}
meas tran supply avg i(vdd) from={start} to={end}
{extra}
let m4_least_mv = 1000 * m4_least
let m5_least_mv = 1000 * m5_least
let m6_least_mv = 1000 * m6_least
let m3_at_b_mv = 1000 * m3_at_b
let m4_vdss_mv = 1000 * m4_vdss_at_b
let m4_at_b_mv = 1000 * m4_at_b
let x_rise_mv = 1000 * (x_highest - x_reset)
let x_dip_mv = 1000 * (x_lowest - x_reset)
let supply_ua = -1e6 * supply
print m4_least_mv m4_at_b_mv m3_at_b_mv m4_vdss_mv m5_least_mv m6_least_mv x_rise_mv x_dip_mv supply_ua
.endc
.end
"""

DUMP = """meas tran t_dump when v(xdut.det)={half} rise=1 td={start}
meas tran ramp_at_dump find v(ramp) when v(xdut.det)={half} rise=1 td={start}
let dump_after_b_ns = 1e9 * (t_dump - t_b)
let dump_over_b_mv = 1000 * (ramp_at_dump - {high})
print dump_after_b_ns dump_over_b_mv"""

SHIFT = """meas tran step find v(xdut.vcas) at={before}
meas tran reference find v(xdut.vdet) at={before}
let shift_mv = 1000 * (step - reference)
print shift_mv"""

# header, cell template over the printed figures
COLUMNS = (
    ("M4's least VDS over vdss (mV)", "{m4_least_mv:.1f}"),
    ("M4's VDS over vdss at B (mV)", "{m4_at_b_mv:.1f}"),
    ("M3's VDS over vdss at B (mV)", "{m3_at_b_mv:.1f}"),
    ("M4's vdss at B (mV)", "{m4_vdss_mv:.0f}"),
    ("M5's least VDS over vdss (mV)", "{m5_least_mv:.1f}"),
    ("m6's least VDS over vdss (mV)", "{m6_least_mv:.1f}"),
    ("x against its reset value, highest and lowest (mV)", "{x_rise_mv:+.1f}, {x_dip_mv:+.1f}"),
    ("Supply (uA)", "{supply_ua:.2f}"),
)
DUMP_COLUMNS = (
    ("Dump after B (ns)", "{dump_after_b_ns:.1f}"),
    ("Ramp at the dump, over B (mV)", "{dump_over_b_mv:.0f}"),
)
SHIFT_COLUMNS = (("vdet under vcas (mV)", "{shift_mv:.0f}"),)

FIGURES = ("m4_least_mv", "m4_at_b_mv", "m3_at_b_mv", "m4_vdss_mv", "m5_least_mv", "m6_least_mv", "x_rise_mv",
           "x_dip_mv", "supply_ua")
DUMP_FIGURES = ("dump_after_b_ns", "dump_over_b_mv")
SHIFT_FIGURES = ("shift_mv",)


class StudyError(RuntimeError):
    pass


def elements(text):
    """Instance names and the other words (nets and models) on a netlist's element lines, in lower case."""
    names, words = set(), set()
    for line in text.lower().splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.+":
            continue
        names.add(tokens[0])
        words.update(token for token in tokens[1:] if "=" not in token)
    return names, words


def layout(text):
    """Whether the cell has the dump (net det) and the detector's reference vdet, checked for the four devices."""
    names, words = elements(text)
    missing = [device for device in DEVICES if device not in names]
    if missing:
        raise StudyError(f"the netlist has no {', '.join(missing)}")
    return "det" in words, "vdet" in words


def columns(dumped, shifted):
    return COLUMNS + (DUMP_COLUMNS if dumped else ()) + (SHIFT_COLUMNS if shifted else ())


def header(dumped, shifted):
    titles = [title for title, _ in columns(dumped, shifted)]
    return ["| Corner | " + " | ".join(titles) + " |", "|---" * (len(titles) + 1) + "|"]


def row(name, figures, dumped, shifted):
    wanted = FIGURES + (DUMP_FIGURES if dumped else ()) + (SHIFT_FIGURES if shifted else ())
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise StudyError(f"{name}: ngspice printed no {', '.join(missing)}")
    cells = [template.format(**figures) for _, template in columns(dumped, shifted)]
    return f"| {name} | " + " | ".join(cells) + " |"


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
    text = cell.read_text()
    try:
        dumped, shifted = layout(text)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.workdir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(benches.render(inputs))
    # Every corner runs one copy, so an edit of the netlist during the run can't mix two circuits.
    copy = (folder / "cell.spice").resolve()
    copy.write_text(text)
    cell = copy

    # cycle 2 after the settled reset, from its START to the next one
    start = benches.reset_start(inputs, 2)
    end = start + values["t_sample"]
    saves = " ".join(["v(xdut.det)"] * dumped + ["v(xdut.vcas) v(xdut.vdet)"] * shifted)

    print("\n".join(header(dumped, shifted)))
    for corner in kit.corners(ROOT / "signoff" / "vtc.limits.toml") + list(CROSSINGS):
        fields = dict(start=start, end=end, before=start - 1e-9, high=numbers.end_v, half=corner.vdd / 2)
        extra = [DUMP.format(**fields)] * dumped + [SHIFT.format(**fields)] * shifted
        deck = DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                           vdd=corner.vdd, params=(folder / "params.spice").resolve(), netlist=cell, saves=saves,
                           extra="\n".join(extra), **fields)
        try:
            figures = ngspice.run(deck, folder / corner.name, "saturation")
            print(row(corner.name, figures, dumped, shifted), flush=True)
        except (ngspice.SimulationError, StudyError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
