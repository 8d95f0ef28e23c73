"""Ramp noise at B, INL and the saturation margins at B of every circuit tried in the ramp generator's noise repair."""

import argparse
import hashlib
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fracdelay_sizer import benches, kit, measure, ngspice, noise, paper, sizing

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import variants  # noqa: E402

FIRST_CUT_COMMIT = "40d6a82"
CELL = Path("cells") / "vtc_ramp" / "vtc_ramp.spice"
DEVICES = ("m4", "m3", "m5", "m6")
LABELS = {"noise": "ramp_rms_mv", "ktc": "ktc_rms_mv", "inl": "inl_pct",
          **{device: f"{device}_vds_over_vdss_mv" for device in DEVICES}}
TABLE_DEVICES = (("m4", "M4"), ("m3", "M3"), ("m6", "m6"))

OPERATING_POINT = """* vtc ramp at B: START high and the ramp held at B, for the saturation margins of M4, M3, M5 and m6

vdd v_dd 0 {vdd}
ib ibias 0 {ibias_a}
vstart start 0 {vdd}
vhold ramp 0 {v_b}
xdut v_dd 0 ibias start ramp vtc_ramp

.control
set num_threads=1
op
""" + "".join(f"let {device}_vds = @n.xdut.x{device}.nsg13_lv_pmos[vds]\n"
              f"let {device}_vdss = @n.xdut.x{device}.nsg13_lv_pmos[vdss]\n" for device in DEVICES) + \
    "print " + " ".join(f"{device}_vds {device}_vdss" for device in DEVICES) + """
.endc
.end
"""


class AttemptError(RuntimeError):
    pass


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise AttemptError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def circuits(folder):
    """(name, netlist path) of the first cut, the attempts in the order they were made, and the final
    circuit. The first cut is written from git into the run folder, and the final circuit is copied there,
    so that an edit of the netlist during the run can't mix two circuits."""
    first = folder / "first-cut.spice"
    first.write_text(git("show", f"{FIRST_CUT_COMMIT}:{CELL.as_posix()}"))
    found = [("first-cut", first)]
    found += [(name, HERE / "attempts" / f"{name}.spice") for name, _, _ in variants.attempts()]
    found.append(("final", ROOT / CELL))
    missing = [str(path) for _, path in found if not path.is_file()]
    if missing:
        raise AttemptError(f"netlists missing: {', '.join(missing)}")
    final = folder / "final.spice"
    final.write_bytes((ROOT / CELL).read_bytes())
    return found[:-1] + [("final", final)]


def deck(body, cell, corner, params):
    """A bench's text with the corner's models, temperature, supply, the bench parameters and the cell after its
    title line."""
    lines = body.splitlines()
    return "\n".join([lines[0], *kit.model_lines(corner), f".temp {corner.temp}", f".param vdd={corner.vdd}",
                      f".include {params}", f".include {cell}", *lines[1:], ""])


def margins(printed):
    """VDS over vdss of each device in mV, from the operating point's printed vds and vdss (positive for a pMOS)."""
    result = {}
    for device in DEVICES:
        names = (f"{device}_vds", f"{device}_vdss")
        missing = [name for name in names if name not in printed]
        if missing:
            raise AttemptError(f"ngspice printed no {', '.join(missing)}")
        vds, vdss = (printed[name] for name in names)
        if not (math.isfinite(vds) and math.isfinite(vdss)):
            raise AttemptError(f"{device}: vds {vds} or vdss {vdss} is not finite")
        if vdss <= 0:
            raise AttemptError(f"{device}: vdss is {vdss:.4g} V, and a pMOS must print it positive")
        result[device] = 1e3 * (vds - vdss)
    return result


def run_corner(cell, corner, inputs, params, folder):
    """Figures of one circuit at one corner, each a number or the reason it failed."""
    figures = {}
    try:
        ngspice.run(deck((ROOT / "benches" / "vtc" / "noise.sp").read_text(), cell, corner, params),
                    folder / "noise", "noise")
        result = noise.ramp_noise(folder / "noise", inputs, corner.temp)
        figures["noise"], figures["ktc"] = result["ramp_rms_mv"], result["ktc_rms_mv"]
    except (ngspice.SimulationError, noise.NoiseError) as error:
        figures["noise"] = figures["ktc"] = AttemptError(f"noise bench: {error}")

    try:
        ngspice.run(deck((ROOT / "benches" / "vtc" / "ramp.sp").read_text(), cell, corner, params),
                    folder / "ramp", "ramp")
        figures["inl"] = measure.ramp(folder / "ramp", inputs).inl_pct
    except (ngspice.SimulationError, measure.MeasureError) as error:
        figures["inl"] = AttemptError(f"ramp bench: {error}")

    try:
        printed = ngspice.run(deck(OPERATING_POINT, cell, corner, params), folder / "op", "op")
        figures.update(margins(printed))
    except (ngspice.SimulationError, AttemptError) as error:
        figures.update({device: AttemptError(f"operating point: {error}") for device in DEVICES})
    return figures


def run_circuit(name, cell, corners, inputs, params, folder):
    results = {}
    for corner in corners:
        results[corner.name] = figures = run_corner(cell, corner, inputs, params, folder / name / corner.name)
        lines = []
        for key, label in LABELS.items():
            value = figures[key]
            text = f"failed: {value}" if isinstance(value, Exception) else f"{value:.6g}"
            lines.append(f"{name} {corner.name} {label} = {text}")
        print("\n".join(lines), flush=True)
    return results


def extreme(results, key, pick):
    """The corner and value that pick (max or min) chooses among the corners that ran, and the corners that failed."""
    good = {corner: figures[key] for corner, figures in results.items() if not isinstance(figures[key], Exception)}
    failed = [corner for corner, figures in results.items() if isinstance(figures[key], Exception)]
    if not good:
        return None, None, failed
    corner = pick(good, key=good.get)
    return corner, good[corner], failed


def cell_text(results, key, pick, digits):
    corner, value, failed = extreme(results, key, pick)
    if corner is None:
        return "failed"
    text = f"{value:.{digits}f} ({corner})"
    if failed:
        text += f", failed at {', '.join(failed)}"
    return text


def table(rows, corners):
    names = [corner.name for corner in corners]
    header = (["Circuit"] + [f"Ramp noise at B, {name} (mV)" for name in names] + ["Worst INL (%)"]
              + [f"{label}'s least VDS over vdss at B (mV)" for _, label in TABLE_DEVICES])
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for name, results in rows:
        cells = [name]
        for corner in names:
            value = results[corner]["noise"]
            cells.append("failed" if isinstance(value, Exception) else f"{value:.3f}")
        cells.append(cell_text(results, "inl", max, 3))
        cells += [cell_text(results, device, min, 0) for device, _ in TABLE_DEVICES]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="+", metavar="NAME", help="circuits to run: first-cut, an attempt, final")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="circuits run at once")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "runs" / "ramp-noise"))
    arguments = parser.parse_args(argv)

    folder = Path(arguments.workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = circuits(folder)
        inputs = sizing.load_inputs(ROOT / "sizing" / "vtc.toml")
        corners = kit.corners(ROOT / "signoff" / "vtc.limits.toml")
        (folder / "params.spice").write_text(benches.render(inputs))
        commit = git("rev-parse", "--short", "HEAD").strip()
        dirty = bool(git("status", "--porcelain").strip())
        final = hashlib.sha256(dict(found)["final"].read_bytes()).hexdigest()
    except (AttemptError, sizing.SizingError, paper.InputError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.only:
        unknown = sorted(set(arguments.only) - {name for name, _ in found})
        if unknown:
            parser.error(f"no circuit {', '.join(unknown)}; the circuits are {', '.join(name for name, _ in found)}")
        found = [entry for entry in found if entry[0] in arguments.only]

    # Two circuits at once keeps the run within two cores, each ngspice run on one thread.
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [(name, pool.submit(run_circuit, name, cell, corners, inputs, folder / "params.spice", folder))
                   for name, cell in found]
        rows = [(name, future.result()) for name, future in futures]

    print()
    print(table(rows, corners))
    print()
    print(f"command = PYTHONPATH=. .venv/bin/python runs/ramp-noise/attempts.py {' '.join(sys.argv[1:])}".rstrip())
    print(f"commit = {commit}{' with uncommitted changes' if dirty else ''}")
    print(f"final_sha256 = {final}")

    failures = [(name, corner, key, value) for name, results in rows for corner, figures in results.items()
                for key, value in figures.items() if isinstance(value, Exception) and key != "ktc"]
    for name, corner, key, value in failures:
        print(f"failed: {name} {corner} {key}: {value}")
    if failures:
        print(f"error: {len(failures)} figures failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
