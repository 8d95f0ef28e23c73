"""Hand checks of the lookup tables: one point against second simulations, and the threshold against the
process specification."""

import math
import sys
from pathlib import Path

import numpy as np

from fracdelay_sizer import kit, lut, ngspice

# A grid point of the default grid
POINT = {"finger_um": 1.0, "length_um": 0.5, "vgs": 0.5, "vds": 0.6, "vsb": 0.3}
# Finger check: one finger narrower and one wider than 1 um, both off the finger axis (3.61 um is M3's finger in
# vtc_ramp), at a bias in saturation and moderate inversion for each device
FINGER_WIDTHS_UM = (0.4, 3.61)
FINGER_POINTS = {"sg13_lv_pmos": {"length_um": 0.5, "vgs": 0.55, "vds": 0.3, "vsb": 0.1},
                 "sg13_lv_nmos": {"length_um": 2.0, "vgs": 0.35, "vds": 0.3, "vsb": 0.1}}
FINGER_COMPARED = ("id", "gm", "gds")
GM_ID = 15.0
# SG13G2 Process Specification, sections 2.1 and 2.2: threshold of W/L = 10/0.13 um at VDS = 50 mV, extrapolated
# from the largest slope of the transfer characteristic (measurement condition A.a1), as min, target, max in V
THRESHOLD_RANGE = {"sg13_lv_nmos": (0.43, 0.50, 0.55), "sg13_lv_pmos": (-0.53, -0.47, -0.41)}
THRESHOLD_VDS = 0.05
# Frequencies of the noise check; the first sees flicker noise, the second thermal
NOISE_HZ = (1.0, 1e8)
ADMITTANCE_HZ = 1e8


class CheckError(RuntimeError):
    pass


def header(request, folder=None):
    return [f".lib {kit.models(folder or kit.root())}/cornerMOSlv.lib {request.section}", f".temp {request.temp:g}"]


def sources(request, vgs, vds, vsb, ac=False):
    sign = lut.polarity(request.device)
    return [f"vg g 0 dc {sign * vgs:.6f}" + (" ac 1" if ac else ""), f"vd d 0 {sign * vds:.6f}",
            f"vb b 0 {-sign * vsb:.6f}"]


def operating_point(request, point, folder, width_um=1.0, fingers=1):
    """Every stored quantity of one device at one bias point, from an operating-point analysis."""
    lines = [f"operating point of {request.device}", *header(request),
             *sources(request, point["vgs"], point["vds"], point["vsb"]),
             f"xm d g 0 b {request.device} w={width_um:g}u l={point['length_um']:g}u ng={fingers} m=1",
             ".control", "set num_threads=1", "option numdgt=10", "op"]
    for name in lut.QUANTITIES:
        lines += [f"let q_{name} = {lut.total(name, 'n.xm', request.device)}", f"print q_{name}"]
    figures = ngspice.run("\n".join(lines + [".endc", ".end", ""]), folder, "op")
    return {name: figure(figures, f"q_{name}") for name in lut.QUANTITIES}


def figure(figures, name):
    if name not in figures:
        raise CheckError(f"ngspice printed no {name}")
    return figures[name]


def transit_frequency(request, point, folder):
    """The frequency at which the drain's small-signal current equals the gate's, with the gate driven by an
    ideal voltage source and the drain held at its bias."""
    lines = [f"transit frequency of {request.device}", *header(request),
             *sources(request, point["vgs"], point["vds"], point["vsb"], ac=True),
             f"xm d g 0 b {request.device} w=1u l={point['length_um']:g}u ng=1 m=1",
             ".control", "set num_threads=1", "ac dec 50 1e6 1e12",
             "let gain = mag(i(vd)) / mag(i(vg))", "wrdata gain.txt gain", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "ft")
    data = read_columns(Path(folder) / "gain.txt", 2)
    return unity_crossing(data[:, 0], data[:, 1])


def unity_crossing(frequency, gain):
    """The first frequency at which a falling gain reaches 1, interpolated on logarithms."""
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise CheckError("the current gain or its frequencies are not finite")
    below = np.nonzero(gain <= 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise CheckError("the current gain does not fall through 1 within the sweep")
    high = below[0]
    low = high - 1
    fraction = math.log(gain[low]) / (math.log(gain[low]) - math.log(gain[high]))
    return math.exp(math.log(frequency[low]) + fraction * (math.log(frequency[high]) - math.log(frequency[low])))


def capacitance(request, point, folder, driven, sensed):
    """Capacitance from the imaginary part of the current into one terminal's source at ADMITTANCE_HZ, with an AC
    voltage on the driven terminal (gate or drain) and every other terminal held at AC ground."""
    sign = lut.polarity(request.device)
    lines = [f"{driven} to {sensed} capacitance of {request.device}", *header(request),
             f"vg g 0 dc {sign * point['vgs']:.6f}" + (" ac 1" if driven == "gate" else ""),
             f"vd d 0 dc {sign * point['vds']:.6f}" + (" ac 1" if driven == "drain" else ""),
             f"vb b 0 {-sign * point['vsb']:.6f}",
             f"xm d g 0 b {request.device} w=1u l={point['length_um']:g}u ng=1 m=1",
             ".control", "set num_threads=1", f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}",
             f"let c_found = abs(imag(i(v{sensed[0]}))) / (2 * pi * {ADMITTANCE_HZ:g})", "print c_found",
             ".endc", ".end", ""]
    return figure(ngspice.run("\n".join(lines), folder, f"{driven}_{sensed}"), "c_found")


def drain_noise(request, point, folder):
    """Drain current noise density at NOISE_HZ, from .noise with the drain held through a noiseless 1 Ohm, so
    that the output noise voltage is the drain's noise current."""
    lines = [f"drain noise of {request.device}", *header(request),
             *sources(request, point["vgs"], point["vds"], point["vsb"], ac=True), "rs d dn 1 noisy=0",
             f"xm dn g 0 b {request.device} w=1u l={point['length_um']:g}u ng=1 m=1",
             ".control", "set num_threads=1", f"noise v(dn) vg dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g}",
             "setplot noise1", "wrdata noise.txt onoise_spectrum", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "noise")
    data = read_columns(Path(folder) / "noise.txt", 2)
    spectrum = {}
    for hertz in NOISE_HZ:
        index = np.nonzero(np.isclose(data[:, 0], hertz, rtol=1e-6))[0]
        if index.size != 1:
            raise CheckError(f"the noise sweep has no point at {hertz:g} Hz")
        spectrum[hertz] = data[index[0], 1] ** 2
    return spectrum


def transfer(request, width_um, length_um, folder):
    """VGS and drain current magnitudes of a sweep at VDS = THRESHOLD_VDS and VSB = 0."""
    sign = lut.polarity(request.device)
    lines = [f"transfer characteristic of {request.device} {width_um:g}/{length_um:g}", *header(request),
             "vg g 0 0", f"vd d 0 {sign * THRESHOLD_VDS}",
             f"xm d g 0 0 {request.device} w={width_um:g}u l={length_um:g}u ng=1 m=1",
             ".control", "set num_threads=1", f"dc vg 0 {sign * 1.2} {sign * 0.005}",
             f"wrdata transfer.txt {-sign}*i(vd)", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "transfer")
    data = read_columns(Path(folder) / "transfer.txt", 2)
    return np.abs(data[:, 0]), data[:, 1]


def max_slope_threshold(vgs, current, vds, span=2):
    """Threshold by the process specification's method: the line through the steepest part of the transfer
    characteristic, fitted over span points either side, meets zero current at V0, and VT = V0 - VDS/2."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or vgs.size < 2 * span + 3:
        raise CheckError("the transfer characteristic is too short or its columns differ in length")
    if not np.all(np.isfinite(vgs)) or not np.all(np.isfinite(current)) or np.any(np.diff(vgs) <= 0):
        raise CheckError("the transfer characteristic is not finite or its VGS does not rise")
    slope = np.gradient(current, vgs)
    # A rounding residue of 1e-19 A/V on a flat stretch is no slope
    if np.ptp(current) == 0 or slope.max() * np.ptp(vgs) <= 1e-3 * np.ptp(current):
        raise CheckError("the current of the transfer characteristic does not rise")
    # Of equal steepest slopes, the middle one, so that the fit stays inside a straight stretch
    steepest = int(np.median(np.nonzero(slope >= slope.max() * (1 - 1e-9))[0]).round())
    if steepest < span or steepest > vgs.size - 1 - span:
        raise CheckError("the steepest slope lies at the end of the sweep")
    window = slice(steepest - span, steepest + span + 1)
    gradient, intercept = np.polyfit(vgs[window], current[window], 1)
    return -intercept / gradient - vds / 2


def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CheckError(f"{path} can't be read: {error}") from None
    if data.shape[1] != count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise CheckError(f"{path} holds {data.shape[0]} x {data.shape[1]} values, not rows of {count} finite numbers")
    return data


def local_grid(point, grid=lut.GRID, step=0.02):
    """A small grid around a bias point: the point's length, one length of the grid below it and two above, VSB,
    VGS and VDS from two steps below the point to two above, and every finger width of grid."""
    lengths = np.array(grid.lengths_um)
    matches = np.nonzero(np.isclose(lengths, point["length_um"], rtol=0, atol=1e-9))[0]
    if matches.size != 1:
        raise CheckError(f"length_um = {point['length_um']} is not one of the grid's lengths")
    index = int(matches[0])
    if index < 1 or index + 2 >= lengths.size:
        raise CheckError(f"length_um = {point['length_um']} has no grid length below it or two above it")

    def around(value):
        return (round(value - 2 * step, 6), round(value + 2 * step, 6), step)

    vsb = tuple(float(value) for value in lut.piece_values(around(point["vsb"])))
    if vsb[0] < 0:
        raise CheckError(f"vsb = {point['vsb']} lies less than two steps above 0 V")
    return lut.Grid(vgs=(around(point["vgs"]),), vds=(around(point["vds"]),), vsb=vsb,
                    lengths_um=tuple(lengths[index - 1:index + 3].tolist()), fingers_um=grid.fingers_um)


def finger_table(request, grid, folder):
    """A table in memory, swept for every finger width of grid, each in a folder of its own."""
    sweeps = [lut.sweep(request, finger, Path(folder) / f"finger_{finger:g}", grid) for finger in grid.fingers_um]
    arrays = {name: np.stack([values[name] for values in sweeps]) for name in lut.QUANTITIES}
    return lut.Table(Path(folder) / f"{request.name}.npz", arrays, lut.metadata(request, grid, "local"), grid)


def grid_index(grid, point):
    index = []
    for axis in lut.AXES:
        matches = np.nonzero(np.isclose(grid.axis(axis), point[axis], rtol=0, atol=1e-9))[0]
        if matches.size != 1:
            raise CheckError(f"{axis} = {point[axis]} is not on the grid")
        index.append(int(matches[0]))
    return tuple(index)


def main():
    folder = Path("build") / "lut-hand"
    print("## Table point against an operating point\n")
    for device in lut.DEVICES:
        request = lut.Request(device, "tt", 27.0)
        table = lut.load(device, "tt", 27.0, Path("build") / "lut")
        stored = {name: float(table.arrays[name][grid_index(table.grid, POINT)]) for name in lut.QUANTITIES}
        direct = operating_point(request, POINT, folder / request.name / "op")
        wide = operating_point(request, POINT, folder / request.name / "wide", width_um=10.0, fingers=10)
        print(f"{device} at tt 27 C, L {POINT['length_um']} um, VGS {POINT['vgs']} V, VDS {POINT['vds']} V, "
              f"VSB {POINT['vsb']} V\n")
        print("| Quantity | Table | Operating point | Difference (%) |")
        print("|---|---|---|---|")
        for name in lut.QUANTITIES:
            print(f"| {name} ({lut.QUANTITIES[name][1]}) | {stored[name]:.6g} | {direct[name]:.6g} | "
                  f"{(stored[name] / direct[name] - 1) * 100:.2g} |")
        print(f"\nA 10 um device of ten 1 um fingers carries {wide['id'] / 10:.6g} A/um, "
              f"{(wide['id'] / 10 / stored['id'] - 1) * 100:.3f} % from the table's density.\n")

        design = table.design(GM_ID, POINT["finger_um"], POINT["length_um"], POINT["vds"], POINT["vsb"])
        at_vgs = operating_point(request, POINT | {"vgs": design["vgs"]}, folder / request.name / "gm_id")
        ft = transit_frequency(request, POINT | {"vgs": design["vgs"]}, folder / request.name / "ft")
        noise = drain_noise(request, POINT | {"vgs": design["vgs"]}, folder / request.name / "noise")
        bias = POINT | {"vgs": design["vgs"]}
        gate = capacitance(request, bias, folder / request.name / "gate", "gate", "gate")
        drain = capacitance(request, bias, folder / request.name / "drain", "drain", "drain")
        # The drain's current also carries the gate's signal through the drain-gate capacitance, so the current
        # gain falls to 1 at gm / (2 pi sqrt(cgg^2 - cdg^2)) rather than gm / (2 pi cgg)
        coupling = capacitance(request, bias, folder / request.name / "coupling", "gate", "drain")
        crossing = design["gm_per_um"] / (2 * math.pi * math.sqrt(gate**2 - coupling**2))
        thermal = noise[NOISE_HZ[1]] - design["sfl_per_um"] / NOISE_HZ[1]
        flicker = noise[NOISE_HZ[0]] - design["sid_per_um"]
        print(f"At gm/ID {GM_ID:g} /V the table gives VGS {design['vgs']:.4f} V. There ngspice's operating point "
              f"has gm/ID {at_vgs['gm'] / at_vgs['id']:.4f} /V. The AC current gain falls to 1 at {ft / 1e9:.4g} GHz, "
              f"against the table's gm/(2 pi cgg) of {design['ft_hz'] / 1e9:.4g} GHz, and against "
              f"{crossing / 1e9:.4g} GHz once the drain-gate coupling of {coupling * 1e15:.3g} fF is counted. "
              f".noise gives {thermal:.4g} A^2/Hz thermal against {design['sid_per_um']:.4g} and "
              f"{flicker:.4g} A^2/Hz at 1 Hz against {design['sfl_per_um']:.4g}. The gate's admittance at "
              f"{ADMITTANCE_HZ / 1e6:g} MHz gives {gate * 1e15:.4g} fF against the table's cgg of "
              f"{design['cgg_per_um'] * 1e15:.4g} fF, and the drain's {drain * 1e15:.4g} fF against cdd, "
              f"{design['cdd_per_um'] * 1e15:.4g} fF.\n")

    print("## Fingers between the widths of the finger axis\n")
    print("| Device | Finger W / L (um) | VGS, VDS, VSB (V) | " + " | ".join(f"{name} table / ngspice - 1 (%)"
                                                                         for name in FINGER_COMPARED)
          + " | id of the table at W = 1 um / ngspice - 1 (%) |")
    print("|---|---|---|" + "---|" * (len(FINGER_COMPARED) + 1))
    for device in lut.DEVICES:
        request = lut.Request(device, "tt", 27.0)
        table = lut.load(device, "tt", 27.0, Path("build") / "lut")
        point = FINGER_POINTS[device]
        for width in FINGER_WIDTHS_UM:
            direct = operating_point(request, point, folder / request.name / f"finger_{width:g}", width_um=width)
            looked_up = table.at(width, point["length_um"], point["vgs"], point["vds"], point["vsb"])
            unit = table.at(1.0, point["length_um"], point["vgs"], point["vds"], point["vsb"])
            cells = [f"{(float(looked_up[name]) * width / direct[name] - 1) * 100:+.3f}" for name in FINGER_COMPARED]
            cells.append(f"{(float(unit['id']) * width / direct['id'] - 1) * 100:+.1f}")
            print(f"| {device} | {width:g} / {point['length_um']:g} | {point['vgs']:g}, {point['vds']:g}, "
                  f"{point['vsb']:g} | " + " | ".join(cells) + " |")
    print()

    print("## Threshold at W/L = 10/0.13 um\n")
    print("| Device | Process | Extracted VT (V) | Specification min / target / max (V) | Table vth at W = 1 um (V) |")
    print("|---|---|---|---|---|")
    for device in lut.DEVICES:
        sign = lut.polarity(device)
        for process in ("tt", "ss", "ff", "sf", "fs"):
            request = lut.Request(device, process, 27.0)
            vgs, current = transfer(request, 10.0, 0.13, folder / request.name / "vt")
            threshold = sign * max_slope_threshold(vgs, current, THRESHOLD_VDS)
            table = lut.load(device, process, 27.0, Path("build") / "lut")
            vth = float(table.at(1.0, 0.13, 0.5, THRESHOLD_VDS, 0.0)["vth"]) * sign
            low, target, high = THRESHOLD_RANGE[device]
            print(f"| {device} | {process} | {threshold:.3f} | {low} / {target} / {high} | {vth:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
