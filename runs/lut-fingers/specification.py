"""Saturation currents and the pMOS subthreshold slope of the kit's models against the SG13G2 Process
Specification, from the tables and from an own deck at 1 and 10 um, at tt and 27 C."""

import argparse
import sys
from pathlib import Path

import numpy as np

from fracdelay_sizer import kit, lut, ngspice

ROOT = Path(__file__).resolve().parents[2]
LENGTH_UM = 0.13
WIDTHS_UM = (1.0, 10.0)
SATURATION_V = 1.2
# The slope is read at the threshold's measurement condition, VDS = 50 mV, over a sweep in 1 mV steps
SLOPE_VDS = 0.05
SLOPE_STEP = 0.001
# SG13G2 Process Specification, Attachment A (W/L = 10/0.13 um): typical, min and max
SPECIFICATION = {
    ("sg13_lv_nmos", "saturation"): (480.0, 380.0, 600.0),
    ("sg13_lv_pmos", "saturation"): (215.0, 170.0, 270.0),
    ("sg13_lv_pmos", "slope"): (81.0, 75.0, 87.0),
}


class StudyError(RuntimeError):
    pass


def deck(device, vds):
    sign = lut.polarity(device)
    model = lut.model(device)
    lines = [f"transfer of {device} at {vds:g} V", f".lib {kit.models(kit.root())}/cornerMOSlv.lib mos_tt", ".temp 27",
             "vg g 0 0", f"vd d 0 {sign * vds:g}"]
    lines += [f"x{index} d g 0 0 {device} w={width:g}u l={LENGTH_UM:g}u ng=1 m=1" for index, width in enumerate(WIDTHS_UM)]
    names = " ".join(f"@n.x{index}.{model}[ids]" for index in range(len(WIDTHS_UM)))
    lines += [".control", "set num_threads=1", "set filetype=binary", f"save v(g) {names}",
              f"dc vg 0 {sign * SATURATION_V:g} {sign * SLOPE_STEP:g}", "write transfer.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def slope_mv_per_decade(vgs, current):
    """The steepest subthreshold slope, the least VGS step per decade of current over the sweep."""
    vgs, current = np.asarray(vgs, dtype=float), np.abs(np.asarray(current, dtype=float))
    if vgs.size < 3 or not np.all(np.isfinite(current)) or np.any(current <= 0) or np.any(np.diff(vgs) <= 0):
        raise StudyError("the transfer characteristic needs three or more rising, finite points of positive current")
    decades = np.diff(np.log10(current))
    rising = decades > 0
    if not np.any(rising):
        raise StudyError("the current never rises with VGS")
    return float(1000 * np.min(np.diff(vgs)[rising] / decades[rising]))


def simulate(device, vds, folder):
    """|VGS| and |id| per um of width for each of WIDTHS_UM."""
    ngspice.run(deck(device, vds), folder, "transfer")
    waves = ngspice.read_raw(Path(folder) / "transfer.raw")
    model = lut.model(device)
    vgs = np.abs(waves["v(g)"])
    return vgs, [np.abs(waves[f"@n.x{index}.{model}[ids]"]) / width for index, width in enumerate(WIDTHS_UM)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "lut"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "runs" / "lut-specification"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.workdir)

    print("| Quantity | Specification, typical (min to max) | Table, W = 1 um | Own deck, W = 1 um | Own deck, W = 10 um |")
    print("|---|---|---|---|---|")
    try:
        for (device, kind), (typical, low, high) in SPECIFICATION.items():
            table = lut.load(device, "tt", 27, arguments.tables)
            if kind == "saturation":
                vgs, densities = simulate(device, SATURATION_V, folder / f"{device}_saturation")
                own = [density[-1] * 1e6 for density in densities]
                looked_up = float(table.at(1.0, LENGTH_UM, SATURATION_V, SATURATION_V)["id"]) * 1e6
                label, unit, digits = f"{device} saturation current at VGS = VDS = {SATURATION_V:g} V", "uA/um", 1
            else:
                vgs, densities = simulate(device, SLOPE_VDS, folder / f"{device}_slope")
                own = [slope_mv_per_decade(vgs, density) for density in densities]
                sweep = np.arange(0.0, SATURATION_V + SLOPE_STEP / 2, SLOPE_STEP)
                looked_up = slope_mv_per_decade(sweep, table.at(1.0, LENGTH_UM, sweep, SLOPE_VDS)["id"])
                label, unit, digits = f"{device} subthreshold slope at VDS = {SLOPE_VDS * 1000:g} mV", "mV/dec", 2
            cells = [f"{value:.{digits}f}" for value in (looked_up, *own)]
            print(f"| {label} ({unit}) | {typical:g} ({low:g} to {high:g}) | " + " | ".join(cells) + " |")
    except (StudyError, lut.LutError, ngspice.SimulationError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
