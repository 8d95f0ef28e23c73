"""Current per um of a finger against its width at fixed bias, and the spline error in W between the tables'
finger widths, from dense sweeps at tt and 27 C."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import make_interp_spline

from fracdelay_sizer import kit, lut, ngspice

ROOT = Path(__file__).resolve().parents[2]
WIDTHS_UM = (0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 2.4, 2.71, 3.0, 3.11, 3.61, 4.0, 5.0, 6.0, 8.0, 10.0)
LENGTHS_UM = (0.13, 0.2, 0.5, 1.0, 2.0, 4.0, 8.0)
VDS = (0.06, 0.1, 0.2, 0.4, 0.8, 1.2)
VSB = (0.0, 0.3)
VGS = (0.2, 1.2, 0.025)
COMPARED = ("ids", "gm", "gds")
# Region that sizing uses, as in the interpolation study
GM_ID_RANGE = (5.0, 28.0)
DENSITY_MIN = 1e-9
# Widths between and around the tables' fingers, and the finger widths that vtc_ramp draws
TARGETS_UM = (0.4, 0.7, 1.5, 2.4, 2.71, 3.11, 3.61, 4.0)
SPREAD_UM = (0.3, 5.0, 10.0)
TRANSFORMS = {"log W": np.log, "1/W": np.reciprocal}


class StudyError(RuntimeError):
    pass


def deck(device, vsb):
    sign = lut.polarity(device)
    lines = [f"finger widths of {device}", f".lib {kit.models(kit.root())}/cornerMOSlv.lib mos_tt", ".temp 27",
             "vg g 0 0", "vd d 0 0", f"vb b 0 {-sign * vsb:g}"]
    vectors = []
    for index, (width, length) in enumerate(itertools.product(WIDTHS_UM, LENGTHS_UM)):
        lines.append(f"x{index} d g 0 b {device} w={width:g}u l={length:g}u ng=1 m=1")
        vectors += [f"@n.x{index}.{lut.model(device)}[{name}]" for name in COMPARED]
    lines += [".control", "set num_threads=1", "set filetype=binary", "save v(g) v(d)"]
    lines += ["save " + " ".join(vectors[index:index + 40]) for index in range(0, len(vectors), 40)]
    for number, vds in enumerate(VDS):
        lines += [f"alter vd dc = {sign * vds:g}", f"dc vg {sign * VGS[0]:g} {sign * VGS[1]:g} {sign * VGS[2]:g}",
                  f"write sweep_{number}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def sweep(device, folder):
    """|ids|, gm and gds per um, shaped (VSB, VDS, width, length, quantity, VGS)."""
    steps = round((VGS[1] - VGS[0]) / VGS[2]) + 1
    values = np.empty((len(VSB), len(VDS), len(WIDTHS_UM), len(LENGTHS_UM), len(COMPARED), steps))
    for plane, vsb in enumerate(VSB):
        where = Path(folder) / f"{device}_{plane}"
        ngspice.run(deck(device, vsb), where, "widths")
        for number in range(len(VDS)):
            waves = ngspice.read_raw(where / f"sweep_{number}.raw")
            for index, (width, length) in enumerate(itertools.product(WIDTHS_UM, LENGTHS_UM)):
                for position, name in enumerate(COMPARED):
                    wave = np.abs(waves[f"@n.x{index}.{lut.model(device)}[{name}]"])
                    if wave.size != steps:
                        raise StudyError(f"{where}: sweep {number} holds {wave.size} points, not {steps}")
                    values[plane, number, index // len(LENGTHS_UM), index % len(LENGTHS_UM), position] = wave / width
    return values


def region(values):
    """Points where sizing works: a current density of at least DENSITY_MIN and gm/ID in GM_ID_RANGE."""
    current, gm = values[..., 0, :], values[..., 1, :]
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = gm / current
    return (current >= DENSITY_MIN) & (gm_id >= GM_ID_RANGE[0]) & (gm_id <= GM_ID_RANGE[1])


def spline_error(values, widths, knots, transform):
    """Largest error in percent at every width of widths, of a cubic spline on the logarithm of each quantity
    through the widths of knots, in the region at both ends."""
    widths = np.asarray(widths, dtype=float)
    picked = [int(np.nonzero(np.isclose(widths, knot))[0][0]) for knot in knots]
    position = transform(widths[picked])
    order = np.argsort(position)
    spline = make_interp_spline(position[order], np.log(values[:, :, np.array(picked)[order]]), k=3, axis=2)
    error = np.abs(np.exp(spline(transform(widths))) / values - 1) * 100
    inside = region(values)
    worst = []
    for index in range(len(widths)):
        mask = inside[:, :, index]
        if not np.any(mask):
            raise StudyError(f"no point of width {widths[index]:g} um lies in the region")
        worst.append(float(np.max(np.moveaxis(error[:, :, index], -2, 0)[:, mask])))
    return worst


def spread(values, widths, width, reference=1.0):
    """Least and greatest ratio of the current per um at width to that at the reference width, over the points in
    the region at both."""
    widths = np.asarray(widths, dtype=float)
    one, other = (int(np.nonzero(np.isclose(widths, value))[0][0]) for value in (reference, width))
    mask = region(values)[:, :, one] & region(values)[:, :, other]
    ratio = values[:, :, other, :, 0, :] / values[:, :, one, :, 0, :]
    return float(ratio[mask].min()), float(ratio[mask].max())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "runs" / "lut-widths"))
    parser.add_argument("--fingers", default=",".join(f"{width:g}" for width in lut.GRID.fingers_um),
                        help="widths in um through which the spline runs, each one of the swept widths")
    arguments = parser.parse_args(argv)
    try:
        knots = tuple(float(text) for text in arguments.fingers.split(","))
    except ValueError:
        parser.error(f"--fingers {arguments.fingers!r} is not a list of numbers")
    if len(knots) < 4 or any(not np.any(np.isclose(WIDTHS_UM, knot)) for knot in knots):
        parser.error(f"--fingers needs four or more of the swept widths {', '.join(f'{w:g}' for w in WIDTHS_UM)}")
    try:
        results = {device: sweep(device, arguments.workdir) for device in lut.DEVICES}
        print("| Device | " + " | ".join(f"id per um at {width:g} um over 1 um" for width in SPREAD_UM) + " |")
        print("|---" * (len(SPREAD_UM) + 1) + "|")
        for device, values in results.items():
            cells = ["{:.2f} to {:.2f}".format(*spread(values, WIDTHS_UM, width)) for width in SPREAD_UM]
            print(f"| {device} | " + " | ".join(cells) + " |")
        print()
        print("| Device | Spline in | " + " | ".join(f"{width:g} um" for width in TARGETS_UM) + " |")
        print("|---|---" + "|---" * len(TARGETS_UM) + "|")
        for name, transform in TRANSFORMS.items():
            for device, values in results.items():
                worst = spline_error(values, WIDTHS_UM, knots, transform)
                cells = [f"{worst[WIDTHS_UM.index(width)]:.2f}" for width in TARGETS_UM]
                print(f"| {device} | {name} | " + " | ".join(cells) + " |")
    except (StudyError, lut.LutError, ngspice.SimulationError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
