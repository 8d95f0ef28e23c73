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
# Goal, in percent
WORST_GOAL = 1.0
MEDIAN_GOAL = 0.1
# The grid of fracdelay-sizer architecture (VGS in 20 mV and VDS in 60 mV steps, eight lengths), which the tables
# refine, with the tool's finger axis. VDS starts at 60 mV, since the tables hold no VDS = 0 plane.
ARCHITECTURE_GRID = lut.Grid(vgs=((0.0, 1.26, 0.02),), vds=((0.06, 1.26, 0.06),),
                             lengths_um=(0.13, 0.18, 0.26, 0.36, 0.5, 1.0, 2.0, 4.0))
# Nearest that a drawn point may come to a grid value, in V and um, and the most rounds of draws to find them
OFF_GRID = 1e-3
ROUNDS = 100
# Title of each set of draws, and the axes drawn from the grid's own values
SETS = (("All five coordinates off the grid", ()), ("L on the grid's lengths", ("length_um",)),
        ("Finger width on the grid's widths", ("finger_um",)))
LINE = re.compile(r"^p(\d+)_(\w+)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def off_grid(values, axis):
    return np.min(np.abs(values[:, None] - axis[None, :]), axis=1) >= OFF_GRID


def log_uniform(rng, values, count):
    return np.exp(rng.uniform(np.log(values[0]), np.log(values[-1]), count))


def draw(rng, count, grid=lut.GRID, on_grid=()):
    """Random bias points, none within OFF_GRID of a grid value on any axis, except the axes of on_grid, which
    are drawn from the grid's own values. W and L are log-uniform, the voltages uniform."""
    unknown = set(on_grid) - set(lut.AXES)
    if unknown:
        raise StudyError(f"no axis {sorted(unknown)[0]!r} to draw from the grid")
    for axis in lut.AXES:
        if grid.axis(axis).size == 0:
            raise StudyError(f"the grid has no {axis} values to draw between")
    points = {axis: [] for axis in lut.AXES}
    for _ in range(ROUNDS):
        if len(points["vgs"]) >= count:
            break
        drawn = {"finger_um": log_uniform(rng, grid.fingers_um, count),
                 "length_um": log_uniform(rng, grid.lengths_um, count),
                 "vsb": rng.uniform(grid.vsb[0], grid.vsb[-1], count),
                 "vds": rng.uniform(max(VDS_MIN, grid.axis("vds")[0]), grid.axis("vds")[-1], count),
                 "vgs": rng.uniform(grid.axis("vgs")[0], grid.axis("vgs")[-1], count)}
        keep = np.ones(count, dtype=bool)
        for axis in lut.AXES:
            if axis in on_grid:
                drawn[axis] = rng.choice(grid.axis(axis), count)
            else:
                keep &= off_grid(drawn[axis], grid.axis(axis))
        for axis in lut.AXES:
            points[axis] += list(drawn[axis][keep])
    if len(points["vgs"]) < count:
        raise StudyError(f"only {len(points['vgs'])} of {count} points kept off the grid in {ROUNDS} rounds of draws")
    return {axis: np.round(np.array(values[:count]), 6) for axis, values in points.items()}


def deck(request, points, folder=None):
    sign = lut.polarity(request.device)
    lines = [f"direct operating points of {request.device} at {request.section}, {request.temp:g} C",
             f".lib {kit.models(folder or kit.root())}/cornerMOSlv.lib {request.section}", f".temp {request.temp:g}"]
    for index in range(len(points["vgs"])):
        lines += [f"vg{index} g{index} 0 {sign * points['vgs'][index]:.6f}",
                  f"vd{index} d{index} 0 {sign * points['vds'][index]:.6f}",
                  f"vb{index} b{index} 0 {-sign * points['vsb'][index]:.6f}",
                  f"xp{index} d{index} g{index} 0 b{index} {request.device} w={points['finger_um'][index]:.6f}u "
                  f"l={points['length_um'][index]:.6f}u ng=1 m=1"]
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


def per_um(simulated, points):
    """Values of single fingers divided by their widths, as the tables store them."""
    return {name: values / points["finger_um"] for name, values in simulated.items()}


def simulate(request, points, folder):
    """ngspice's values per um of width at every point, in decks of CHUNK devices, since reading an
    operating-point value takes ngspice a time that grows with the number of devices."""
    simulated = {name: [] for name in COMPARED}
    for start in range(0, len(points["vgs"]), CHUNK):
        chunk = {axis: values[start:start + CHUNK] for axis, values in points.items()}
        where = Path(folder) / f"chunk_{start // CHUNK}"
        ngspice.run(deck(request, chunk), where, "direct")
        for name, values in parse((where / "direct.log").read_text(), len(chunk["vgs"])).items():
            simulated[name].append(values)
    return per_um({name: np.concatenate(values) for name, values in simulated.items()}, points)


def leaking(simulated, points):
    """Points left out of the region only by their current density: gm/ID in GM_ID_RANGE at a density below
    DENSITY_MIN."""
    gm_id = simulated["gm"] / simulated["id"]
    return ((points["vds"] >= VDS_MIN) & (simulated["id"] < DENSITY_MIN) & (simulated["gm"] > 0)
            & (gm_id >= GM_ID_RANGE[0]) & (gm_id <= GM_ID_RANGE[1]))


def study(request, points, folder, table):
    """Errors inside the region, the mask of the region, and errors at the leakage points."""
    simulated = simulate(request, points, folder)
    looked_up = table.at(points["finger_um"], points["length_um"], points["vgs"], points["vds"], points["vsb"])
    error = errors(looked_up, simulated)
    keep = in_region(simulated, points)
    leakage = leaking(simulated, points)
    return {name: value[keep] for name, value in error.items()}, keep, {name: value[leakage] for name, value in error.items()}


def misses(rows, title):
    """A line for every median and worst error over its goal."""
    found = []
    for request, error, _ in rows:
        for name in COMPARED:
            median, worst, _ = summary(error[name])
            if worst >= WORST_GOAL:
                found.append(f"{title}: worst {name} of {request.name} is {worst:.3f} %, the goal under {WORST_GOAL:g} %")
            if median >= MEDIAN_GOAL:
                found.append(f"{title}: median {name} of {request.name} is {median:.4f} %, the goal under {MEDIAN_GOAL:g} %")
    return found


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
            print(f"worst {name} of {request.name}: {worst:.3f} % at W {point['finger_um']:.3f} um, "
                  f"L {point['length_um']:.3f} um, VGS {point['vgs']:.3f} V, VDS {point['vds']:.3f} V, "
                  f"VSB {point['vsb']:.3f} V")


def architecture_tables(folder, work, grid=ARCHITECTURE_GRID):
    """Sweeps the four tables on grid into folder, each finger width in its own run folder under work. They are
    swept on every run, since a table from an older sweep would still load cleanly."""
    digest = lut.kit_hash()
    for device, process, temp in TABLES:
        request = lut.Request(device, process, temp)
        sweeps = [lut.sweep(request, finger, Path(work) / request.name / f"finger_{finger:g}", grid)
                  for finger in grid.fingers_um]
        arrays = {name: np.stack([values[name] for values in sweeps]) for name in lut.QUANTITIES}
        lut.write(lut.table_path(folder, request), arrays, lut.metadata(request, grid, digest))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--architecture", action="store_true",
                        help="sweep the four tables on the architecture's coarser grid into build/lut-architecture "
                             "and study those instead of build/lut")
    parser.add_argument("--tables", help="folder of the tables, build/lut or with --architecture build/lut-architecture")
    parser.add_argument("--workdir", help="folder of the run folders, build/lut-study or build/lut-study-architecture")
    arguments = parser.parse_args(argv)
    if arguments.draws < 1:
        parser.error(f"--draws must be at least 1, not {arguments.draws}")
    grid, tables, work = lut.GRID, Path("build") / "lut", Path("build") / "lut-study"
    if arguments.architecture:
        grid, tables, work = ARCHITECTURE_GRID, Path("build") / "lut-architecture", Path("build") / "lut-study-architecture"
    tables = Path(arguments.tables or tables)
    work = Path(arguments.workdir or work)

    outside, missed = [], []
    try:
        if arguments.architecture:
            architecture_tables(tables, work / "sweeps")
        loaded = {}
        for number, (title, on_grid) in enumerate(SETS):
            rows = []
            for index, (device, process, temp) in enumerate(TABLES):
                request = lut.Request(device, process, temp)
                if request not in loaded:
                    loaded[request] = lut.load(device, process, temp, tables, grid=grid)
                points = draw(np.random.default_rng([SEED, index, number]), arguments.draws, grid=grid, on_grid=on_grid)
                error, keep, leakage = study(request, points, work / f"set_{number}" / request.name, loaded[request])
                rows.append((request, error, {axis: values[keep] for axis, values in points.items()}))
                if leakage["gm"].size:
                    outside.append(f"{request.name} ({title}): {leakage['gm'].size} points, gm off by up to "
                                   f"{leakage['gm'].max():.3g} %, id by up to {leakage['id'].max():.3g} %")
            report(rows, title)
            missed += misses(rows, title)
    except (StudyError, lut.LutError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\nLeakage points, gm/ID 5 to 25 below 1 nA/um, left out of the tables above\n")
    print("\n".join(outside) or "none")
    print()
    print("\n".join(f"missed = {line}" for line in missed) or "missed = none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
