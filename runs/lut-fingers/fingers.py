"""Lookup tables against ngspice at every transistor of vtc_ramp, each at its own finger width, length and
operating point, at tt."""

import argparse
import importlib.util
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fracdelay_sizer import benches, kit, lut, ngspice, paper, sizing

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt"
COMPARED = ("id", "gm", "gds")
LIMIT_PCT = 1.0
# A device conducts at mid-span when it carries at least this per um of width with at least the grid's first VDS
DENSITY_MIN = 1e-9
# Cell ports and the bench nets that they are tied to
PORTS = {"vdd": "v(v_dd)", "vss": None, "ibias": "v(ibias)", "start": "v(start)", "ramp": "v(ramp)"}

DECK = """operating points of vtc_ramp at {name}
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
.tran 0.1n {end} 0 0.5n
.control
set num_threads=1
set filetype=binary
{saves}
run
write fingers.raw
.endc
.end
"""


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float
    length_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.width_um / self.fingers


def transistors(text):
    """Every kit MOS instance of a netlist, in its order."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x") or len(tokens) < 6 or tokens[5] not in lut.DEVICES:
            continue
        values = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
        try:
            width, length = (float(values[key].removesuffix("u")) for key in ("w", "l"))
            fingers = int(values.get("ng", "1"))
        except (KeyError, ValueError):
            raise StudyError(f"line {number}: {line.strip()!r} has no readable w, l and ng") from None
        if width <= 0 or length <= 0 or fingers < 1:
            raise StudyError(f"line {number}: {line.strip()!r} has no positive w, l and ng")
        found.append(Transistor(tokens[0].lower(), tokens[5], *(token.lower() for token in tokens[1:5]),
                                width, length, fingers))
    if not found:
        raise StudyError("the netlist holds no sg13_lv_nmos or sg13_lv_pmos")
    return found


def vector(net):
    """The raw file's vector of a cell net, or None for ground."""
    return PORTS[net] if net in PORTS else f"v(xdut.{net})"


def current_vector(transistor):
    return f"@n.xdut.{transistor.name}.{lut.model(transistor.device)}[ids]"


def saves(devices):
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)})
    names = sorted({vector(net) for net in nets if vector(net)}) + [current_vector(device) for device in devices]
    return "\n".join("save " + " ".join(names[index:index + 20]) for index in range(0, len(names), 20))


def bias(transistor, voltages):
    """VGS, VDS and VSB magnitudes as the table takes them, with drain and source swapped where the device runs
    the other way. voltages maps a net to an array (or a number) of node voltages."""
    sign = lut.polarity(transistor.device)
    drain, gate, source, bulk = (np.asarray(voltages(net), dtype=float)
                                 for net in (transistor.drain, transistor.gate, transistor.source, transistor.bulk))
    reversed_ = sign * (drain - source) < 0
    drain, source = np.where(reversed_, source, drain), np.where(reversed_, drain, source)
    return sign * (gate - source), sign * (drain - source), sign * (source - bulk)


def operating_instant(transistor, time, voltages, current, middle, start, end, vds_min):
    """The instant at which the device is compared: mid-span where it conducts there, else the instant of the
    cycle from start to end at which it carries its largest current with VDS at least vds_min."""
    vgs, vds, vsb = bias(transistor, voltages)
    density = np.abs(current) / transistor.width_um
    at_middle = [float(np.interp(middle, time, values)) for values in (vgs, vds, vsb, density)]
    if at_middle[1] >= vds_min and at_middle[3] >= DENSITY_MIN:
        return "mid-span", middle, tuple(at_middle[:3])
    window = (time >= start) & (time <= end) & (vds >= vds_min)
    if not np.any(window):
        raise StudyError(f"{transistor.name} never has VDS of {vds_min * 1000:g} mV or more in the cycle")
    index = np.nonzero(window)[0][np.argmax(density[window])]
    return "largest current", float(time[index]), (float(vgs[index]), float(vds[index]), float(vsb[index]))


def errors_pct(table, simulated):
    """Table over ngspice, less one, in percent, for every compared quantity."""
    result = {}
    for name in COMPARED:
        if not np.isfinite(simulated[name]) or simulated[name] == 0:
            raise StudyError(f"ngspice gives {name} = {simulated[name]!r}")
        result[name] = 100 * (float(table[name]) / simulated[name] - 1)
    return result


def failures(rows):
    """Rows with any compared quantity more than LIMIT_PCT off."""
    return [row for row in rows if any(abs(value) > LIMIT_PCT for value in row["errors"].values())]


def worst(rows):
    """The row and quantity with the largest error magnitude."""
    if not rows:
        raise StudyError("no devices were compared")
    return max(((row, name) for row in rows for name in COMPARED), key=lambda pair: abs(pair[0]["errors"][pair[1]]))


def hand_module():
    spec = importlib.util.spec_from_file_location("hand", ROOT / "runs" / "lut-interpolation" / "hand.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate_cycle(cell_text, folder, inputs, corner):
    """Transient of the cell over cycle 2 after the settled reset; returns time, a net's voltages and the
    currents of every transistor."""
    devices = transistors(cell_text)
    values = benches.timing(inputs)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(benches.render(inputs))
    (folder / "cell.spice").write_text(cell_text)
    end = benches.reset_start(inputs, 3)
    deck = DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp, vdd=corner.vdd,
                       params=(folder / "params.spice").resolve(), netlist=(folder / "cell.spice").resolve(),
                       end=end + values["t_edge"], saves=saves(devices))
    ngspice.run(deck, folder, "fingers")
    waves = ngspice.read_raw(folder / "fingers.raw")
    if "time" not in waves:
        raise StudyError(f"{folder / 'fingers.raw'} has no time vector")
    return devices, waves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=str(ROOT / "cells" / "vtc_ramp" / "vtc_ramp.spice"))
    parser.add_argument("--tables", default=str(ROOT / "build" / "lut"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "runs" / "lut-fingers"))
    arguments = parser.parse_args(argv)

    cell = Path(arguments.cell)
    if not cell.is_file():
        parser.error(f"netlist {cell} is missing")
    inputs = sizing.load_inputs(ROOT / "sizing" / "vtc.toml")
    numbers = paper.from_inputs(inputs["converter"])
    corner = next(corner for corner in kit.corners(ROOT / "signoff" / "vtc.limits.toml") if corner.name == CORNER)
    folder = Path(arguments.workdir)
    hand = hand_module()

    try:
        devices, waves = simulate_cycle(cell.read_text(), folder / "cycle", inputs, corner)
        time = waves["time"]

        def voltages(net):
            name = vector(net)
            if name is None:
                return np.zeros_like(time)
            if name not in waves:
                raise StudyError(f"the transient has no vector {name}")
            return waves[name]

        start = benches.reset_start(inputs, 2)
        end = benches.reset_start(inputs, 3)
        crossing = np.nonzero((time[:-1] >= start) & (waves["v(ramp)"][:-1] < (numbers.start_v + numbers.end_v) / 2)
                              & (waves["v(ramp)"][1:] >= (numbers.start_v + numbers.end_v) / 2))[0]
        if crossing.size == 0:
            raise StudyError("the ramp never reaches mid-span in cycle 2")
        middle = float(time[crossing[0] + 1])
        vds_min = float(lut.GRID.axis("vds")[0])

        rows = []
        loaded = {}
        for device in devices:
            if device.device not in loaded:
                loaded[device.device] = lut.load(device.device, corner.process, corner.temp, arguments.tables)
            tables = loaded[device.device]
            instant, when, (vgs, vds, vsb) = operating_instant(device, time, voltages, waves[current_vector(device)],
                                                               middle, start, end, vds_min)
            point = {"length_um": device.length_um, "vgs": vgs, "vds": vds, "vsb": vsb}
            request = lut.Request(device.device, corner.process, float(corner.temp))
            simulated = hand.operating_point(request, point, folder / device.name, width_um=device.finger_um)
            looked_up = tables.at(device.finger_um, device.length_um, vgs, vds, vsb)
            unit = tables.at(1.0, device.length_um, vgs, vds, vsb)
            simulated_per_um = {name: simulated[name] / device.finger_um for name in COMPARED}
            rows.append({"device": device, "instant": instant, "after_start": when - start, "bias": (vgs, vds, vsb),
                         "id": simulated["id"], "errors": errors_pct({name: looked_up[name] * device.finger_um
                                                                      for name in COMPARED}, simulated),
                         "unit_errors": errors_pct(unit, simulated_per_um)})
    except (StudyError, lut.LutError, ngspice.SimulationError, hand.CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("| Device | Model | Finger W / L (um) | Compared at | VGS, VDS, VSB (V) | id per finger (uA) "
          "| id error (%) | gm error (%) | gds error (%) | id error of the 1 um table (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        device = row["device"]
        when = "mid-span" if row["instant"] == "mid-span" else f"START + {row['after_start'] * 1e9:.1f} ns"
        print(f"| {device.name} | {device.device} | {device.finger_um:g} / {device.length_um:g} | {when} | "
              + ", ".join(f"{value:.3f}" for value in row["bias"]) + f" | {row['id'] * 1e6:.4g} | "
              + " | ".join(f"{row['errors'][name]:+.3f}" for name in COMPARED)
              + f" | {row['unit_errors']['id']:+.1f} |")
    row, name = worst(rows)
    failed = failures(rows)
    print(f"worst = {row['errors'][name]:+.3f} % in {name} of {row['device'].name}")
    print(f"over_{LIMIT_PCT:g}_pct = {len(failed)} of {len(rows)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
