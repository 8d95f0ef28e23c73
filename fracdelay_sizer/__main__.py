"""Command line of the sizing tool: python -m fracdelay_sizer STEP."""

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from . import BUILD, benches, kit, lut, netlist, ngspice, paper, sizing, stage, tables

CELLS = ("vtc_ramp",)
# cells with a netlist and a sizing table but no layout yet, and the converter that instantiates them
SCHEMATIC_CELLS = ("vtc_comparator",)
TOP = "vtc"


def numbers(arguments):
    inputs = sizing.load_inputs(arguments.inputs)
    for name, value in paper.from_inputs(inputs["converter"]).table().items():
        print(f"{name} = {value:.6g}")


def tables_step(arguments):
    start = time.monotonic()
    built, kept = lut.build(arguments.limits, Path(arguments.build) / "lut", jobs=arguments.jobs, force=arguments.force)
    print(f"lut: {len(built)} tables swept, {kept} kept as they were, in {time.monotonic() - start:.0f} s")


def lookup(arguments):
    table = lut.load(arguments.device, arguments.process, arguments.temp, Path(arguments.build) / "lut")
    point = table.design(arguments.gm_id, arguments.finger, arguments.length, arguments.vds, arguments.vsb)
    for name, value in point.items():
        print(f"{name} = {value:.6g} {lut.FIGURES[name]}".rstrip())


def size(arguments):
    inputs = sizing.load_inputs(arguments.inputs)
    corners = kit.corners(arguments.limits)
    folder = Path(arguments.build) / "sizing"
    tables = sizing.Tables(Path(arguments.build) / "lut")
    ramp = sizing.size_ramp(inputs, corners, tables)
    comparator = sizing.size_comparator(inputs, ramp, tables, corners)
    for record in (ramp, comparator):
        sizing.write(record, folder / f"{record['cell']}.json")
        for entry in record["steps"]:
            print(f"{record['cell']}: {entry['step']}: {entry['equation']} = {entry['value']:.4g} {entry['unit']}")
    sizing.write(sizing.converter(ramp, comparator), folder / f"{TOP}.json")

    # one stage of the loop's delay line, for the prediction check
    delay_stage = stage.size_stage(stage.load_inputs(arguments.stage_inputs, arguments.inputs), corners,
                                   Path(arguments.build) / "lut")
    sizing.write(delay_stage, folder / "dll_stage.json")
    for entry in delay_stage["steps"]:
        print(f"dll_stage: {entry['step']}: {entry['equation']} = {entry['value']:.4g} {entry['unit']}")


def views(build, cell):
    """(text, built path, committed path) of each view rendered from a cell's sizing result."""
    record = sizing.read(Path(build) / "sizing" / f"{cell}.json")
    document = cell.replace("_", "-")
    return [(netlist.render(record), Path(build) / "cells" / f"{cell}.spice", Path("cells") / cell / f"{cell}.spice"),
            (tables.render(record), Path(build) / "doc" / f"{document}-sizing.md", Path("doc") / f"{document}-sizing.md")]


def top_view(build):
    records = {cell: sizing.read(Path(build) / "sizing" / f"{cell}.json") for cell in CELLS + SCHEMATIC_CELLS}
    path = Path(build) / "sizing" / f"{TOP}.json"
    if not path.is_file():
        raise sizing.SizingError(f"sizing result {path} is missing; run make size")
    record = json.loads(path.read_text())
    text = netlist.render_top(record, {cell: entry["ports"] for cell, entry in records.items()})
    return text, Path(build) / "cells" / f"{TOP}.spice", Path("cells") / TOP / f"{TOP}.spice"


def all_views(build):
    return [view for cell in CELLS + SCHEMATIC_CELLS for view in views(build, cell)] + [top_view(build)]


def netlists(arguments):
    for text, path, _ in all_views(arguments.build):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    path = Path(arguments.build) / "cells" / "vtc_params.spice"
    path.write_text(benches.render(sizing.load_inputs(arguments.inputs)))
    print(f"wrote {path}")


def layout(arguments):
    from .layout import LayoutError, generate

    for cell in arguments.cells or CELLS:
        start = time.monotonic()
        try:
            path, bbox = generate(cell, build=arguments.build)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2 "
              f"in {time.monotonic() - start:.1f} s")
    return 0


def bless(arguments):
    for _, built, committed in all_views(arguments.build):
        if not built.is_file():
            raise netlist.NetlistError(f"{built} is missing; run make netlists")
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
        print(f"copied {built} to {committed}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracdelay_sizer")
    parser.add_argument("--inputs", default="sizing/vtc.toml")
    parser.add_argument("--stage-inputs", default="sizing/dll.toml", help="design choices of the delay stage")
    parser.add_argument("--limits", default="signoff/vtc.limits.toml")
    parser.add_argument("--build", default=str(BUILD))
    steps = parser.add_subparsers(dest="step", required=True)
    for name, function in (("numbers", numbers), ("size", size), ("netlists", netlists), ("bless", bless)):
        steps.add_parser(name).set_defaults(function=function)
    sweep = steps.add_parser("lut", help="sweep the gm/ID lookup tables into build/lut")
    sweep.add_argument("--jobs", type=int, default=None, help="ngspice runs at once; default: the cores that this process may use")
    sweep.add_argument("--force", action="store_true", help="sweep every table again, even one that is current")
    sweep.set_defaults(function=tables_step)
    query = steps.add_parser("lookup", help="read one device off its table at a gm/ID")
    query.add_argument("device", choices=lut.DEVICES)
    query.add_argument("process")
    query.add_argument("temp", type=float)
    query.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    query.add_argument("--finger", type=float, required=True, help="width of one finger in um")
    query.add_argument("--length", type=float, required=True, help="L in um")
    query.add_argument("--vds", type=float, required=True, help="VDS in V, a magnitude for the pMOS")
    query.add_argument("--vsb", type=float, default=0.0, help="VSB in V, a magnitude for the pMOS")
    query.set_defaults(function=lookup)
    drawing = steps.add_parser("layout", help="lay out cells, each from build/sizing/CELL.json")
    drawing.add_argument("cells", nargs="*", help=f"default: {' '.join(CELLS)}")
    drawing.set_defaults(function=layout)
    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments) or 0
    except (kit.KitError, lut.LutError, ngspice.SimulationError, sizing.SizingError, netlist.NetlistError,
            paper.InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
