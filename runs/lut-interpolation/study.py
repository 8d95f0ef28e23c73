"""Lookup-table error between grid points, against ngspice at the same bias."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from fracdelay_sizer import kit, lut, ngspice

TABLES = (("sg13_lv_nmos", "tt", 27.0), ("sg13_lv_pmos", "tt", 27.0),
          ("sg13_lv_nmos", "ss", -20.0), ("sg13_lv_pmos", "ss", -20.0))
COMPARED = ("id", "gm", "gds", "cgg")
SEED = 3
DRAWS = 1000
# Region that sizing uses
VDS_MIN = 0.1
GM_ID_RANGE = (5.0, 25.0)
# Below 1 nA/um the current is junction leakage and gate-induced drain leakage, and the pMOS gm passes through zero
# near VGS = 0. A device there would need a millimetre of width for a microampere.
DENSITY_MIN = 1e-9
CHUNK = 100
# The grid of fracdelay-sizer architecture, VDS in 60 mV steps and eight lengths, which the tables refine
ARCHITECTURE_GRID = lut.Grid(vds_step=0.06, lengths_um=(0.13, 0.18, 0.26, 0.36, 0.5, 1.0, 2.0, 4.0))
# Nearest that a drawn point may come to a grid value, in V and um
OFF_GRID = 1e-3
LINE = re.compile(r"^p(\d+)_(\w+)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def off_grid(values, axis):
    return np.min(np.abs(values[:, None] - axis[None, :]), axis=1) >= OFF_GRID


def draw(rng, count, grid=lut.GRID, lengths=None):
    """Random bias points, none within OFF_GRID of a grid value on any axis. With lengths, L is drawn from them."""
    points = {"length_um": [], "vgs": [], "vds": [], "vsb": []}
    while len(points["vgs"]) < count:
        if lengths is None:
            length = np.exp(rng.uniform(np.log(grid.lengths_um[0]), np.log(grid.lengths_um[-1]), count))
        else:
            length = rng.choice(np.array(lengths), count)
        vgs = rng.uniform(0.0, grid.vgs_stop, count)
        vds = rng.uniform(VDS_MIN, grid.vds_stop, count)
        vsb = rng.uniform(grid.vsb[0], grid.vsb[-1], count)
        keep = off_grid(vgs, grid.axis("vgs")) & off_grid(vds, grid.axis("vds")) & off_grid(vsb, grid.axis("vsb"))
        if lengths is None:
            keep &= off_grid(length, grid.axis("length_um"))
        for name, values in (("length_um", length), ("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            points[name] += list(values[keep])
    return {name: np.round(np.array(values[:count]), 6) for name, values in points.items()}


def deck(request, points, folder=None):
    sign = lut.polarity(request.device)
    lines = [f"direct operating points of {request.device} at {request.section}, {request.temp:g} C",
             f".lib {kit.models(folder or kit.root())}/cornerMOSlv.lib {request.section}", f".temp {request.temp:g}"]
    for index in range(len(points["vgs"])):
        lines += [f"vg{index} g{index} 0 {sign * points['vgs'][index]:.6f}",
                  f"vd{index} d{index} 0 {sign * points['vds'][index]:.6f}",
                  f"vb{index} b{index} 0 {-sign * points['vsb'][index]:.6f}",
                  f"xp{index} d{index} g{index} 0 b{index} {request.device} w=1u l={points['length_um'][index]:.6f}u ng=1 m=1"]
    lines += [".control", "set num_threads=1", "option numdgt=10", "op"]
    for index in range(len(points["vgs"])):
        for name in COMPARED:
            lines += [f"let p{index}_{name} = {lut.total(name, f'n.xp{index}', request.device)}",
                      f"print p{index}_{name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def parse(text, count):
    """The simulated value of every compared quantity at every point, from the lines that the deck prints."""
    values = {name: np.full(count, np.nan) for name in COMPARED}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        index, name = int(match[1]), match[2]
        if name not in values or index >= count:
            raise StudyError(f"unexpected result {line.strip()!r}")
        try:
            values[name][index] = float(match[3])
        except ValueError:
            raise StudyError(f"result {line.strip()!r} is not a number") from None
    for name, array in values.items():
        missing = np.nonzero(~np.isfinite(array))[0]
        if missing.size:
            raise StudyError(f"no value of {name} for point {missing[0]}")
    return values


def in_region(simulated, points):
    """Points where sizing works: VDS at least VDS_MIN, gm/ID in GM_ID_RANGE and a current density of at least
    DENSITY_MIN."""
    gm_id = simulated["gm"] / simulated["id"]
    return ((points["vds"] >= VDS_MIN) & (gm_id >= GM_ID_RANGE[0]) & (gm_id <= GM_ID_RANGE[1])
            & (simulated["id"] >= DENSITY_MIN))


def errors(looked_up, simulated):
    return {name: np.abs(looked_up[name] / simulated[name] - 1) * 100 for name in COMPARED}


def summary(error):
    """(median, worst, index of the worst) of one quantity's errors in percent."""
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise StudyError("no finite errors to summarize")
    worst = int(np.argmax(error))
    return float(np.median(error)), float(error[worst]), worst


def simulate(request, points, folder):
    """ngspice's values at every point, in decks of CHUNK devices, since reading an operating-point value takes
    ngspice a time that grows with the number of devices."""
    simulated = {name: [] for name in COMPARED}
    for start in range(0, len(points["vgs"]), CHUNK):
        chunk = {axis: values[start:start + CHUNK] for axis, values in points.items()}
        where = Path(folder) / f"chunk_{start // CHUNK}"
        ngspice.run(deck(request, chunk), where, "direct")
        for name, values in parse((where / "direct.log").read_text(), len(chunk["vgs"])).items():
            simulated[name].append(values)
    return {name: np.concatenate(values) for name, values in simulated.items()}


def study(request, points, folder, tables=Path("build") / "lut", grid=lut.GRID):
    simulated = simulate(request, points, folder)
    table = lut.load(request.device, request.process, request.temp, tables, grid=grid)
    looked_up = table.at(points["length_um"], points["vgs"], points["vds"], points["vsb"])
    error = errors(looked_up, simulated)
    keep = in_region(simulated, points)
    leakage = ((points["vds"] >= VDS_MIN) & (simulated["id"] < DENSITY_MIN) & (simulated["gm"] > 0)
               & (simulated["gm"] / simulated["id"] >= GM_ID_RANGE[0]) & (simulated["gm"] / simulated["id"] <= GM_ID_RANGE[1]))
    return {name: value[keep] for name, value in error.items()}, keep, {name: value[leakage] for name, value in error.items()}


def report(rows, title):
    print(f"\n{title}\n")
    print("| Device | Corner | Points | " + " | ".join(f"{name} median / worst (%)" for name in COMPARED) + " |")
    print("|---|---|---|" + "---|" * len(COMPARED))
    for request, error, where in rows:
        cells = []
        for name in COMPARED:
            median, worst, index = summary(error[name])
            cells.append(f"{median:.4f} / {worst:.3f}")
        print(f"| {request.device} | {request.process} {request.temp:g} C | {len(error['id'])} | " + " | ".join(cells) + " |")
    print()
    for request, error, where in rows:
        for name in COMPARED:
            _, worst, index = summary(error[name])
            point = {axis: where[axis][index] for axis in where}
            print(f"worst {name} of {request.name}: {worst:.3f} % at L {point['length_um']:.3f} um, "
                  f"VGS {point['vgs']:.3f} V, VDS {point['vds']:.3f} V, VSB {point['vsb']:.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--architecture", action="store_true",
                        help="sweep the four tables on the architecture's coarser grid into build/lut-architecture "
                             "and study those instead of build/lut")
    arguments = parser.parse_args(argv)
    grid, tables, work = lut.GRID, Path("build") / "lut", Path("build") / "lut-study"
    if arguments.architecture:
        grid, tables, work = ARCHITECTURE_GRID, Path("build") / "lut-architecture", Path("build") / "lut-study-architecture"
        for device, process, temp in TABLES:
            lut.build_one(lut.Request(device, process, temp), tables, grid, lut.kit_hash())
    outside = []
    for lengths, title in ((None, "All four coordinates off the grid"), (grid.lengths_um, "L on the grid's lengths")):
        rows = []
        for device, process, temp in TABLES:
            request = lut.Request(device, process, temp)
            rng = np.random.default_rng([SEED, TABLES.index((device, process, temp)), lengths is None])
            points = draw(rng, arguments.draws, grid=grid, lengths=lengths)
            folder = work / ("off" if lengths is None else "lengths") / request.name
            error, keep, leakage = study(request, points, folder, tables, grid)
            rows.append((request, error, {axis: values[keep] for axis, values in points.items()}))
            if leakage["gm"].size:
                outside.append(f"{request.name} ({title}): {leakage['gm'].size} points, gm off by up to {leakage['gm'].max():.3g} %, "
                               f"id by up to {leakage['id'].max():.3g} %")
        report(rows, title)
    print("\nLeakage points, gm/ID 5 to 25 below 1 nA/um, left out of the tables above\n")
    print("\n".join(outside) or "none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
