"""gm/ID lookup tables of the kit's low-voltage devices, swept in ngspice, and the lookups that sizing asks of them."""

import hashlib
import json
import math
import os
import re
import sys
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline
from scipy.optimize import brentq

from . import __version__, kit, netlist, ngspice

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
TEMPERATURES = (-20.0, 27.0, 85.0)
# Table format; a table of another version is rebuilt, never read
FORMAT = 2

# Stored quantity: (ngspice operating-point values that add up to it, unit per um of width, interpolated on its
# logarithm). PSP's cgg, cgs, cgd and cdd are intrinsic, so the overlap capacitances and the drain junction of
# the swept finger are added, as a gate or drain node sees them.
QUANTITIES = {
    "id": (("ids",), "A/um", True),
    "gm": (("gm",), "S/um", True),
    "gds": (("gds",), "S/um", True),
    "gmb": (("gmb",), "S/um", True),
    "vth": (("vth",), "V", False),
    "cgg": (("cgg", "cgsol", "cgdol"), "F/um", False),
    "cgs": (("cgs", "cgsol"), "F/um", False),
    "cgd": (("cgd", "cgdol"), "F/um", False),
    "cdd": (("cdd", "cgdol", "cjd"), "F/um", False),
    "sid": (("sid",), "A^2/Hz/um", True),
    "sfl": (("sfl",), "A^2/Hz/um at 1 Hz", True),
}
OPERATING = tuple(dict.fromkeys(name for names, _, _ in QUANTITIES.values() for name in names))
AXES = ("finger_um", "length_um", "vsb", "vds", "vgs")
# Figures of Table.design
FIGURES = {"vgs": "V", "gm_id": "1/V", "id_per_um": "A/um", "gm_gds": "", "ft_hz": "Hz",
           **{f"{name}_per_um": QUANTITIES[name][1] for name in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid", "sfl")},
           "vth": "V"}


class LutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    # VGS and VDS in pieces of (first, last, step): 20 mV through weak inversion and the saturation knee, where
    # gds missed 1 % on 60 mV steps, and coarser elsewhere to keep the sweep short. VDS starts at the first step,
    # since the current is zero at VDS = 0.
    vgs: tuple = ((0.0, 0.16, 0.04), (0.18, 0.7, 0.02), (0.74, 1.26, 0.04))
    vds: tuple = ((0.02, 0.42, 0.02), (0.48, 1.26, 0.06))
    vsb: tuple = (0.0, 0.15, 0.3, 0.45, 0.6)
    lengths_um: tuple = (0.13, 0.14, 0.15, 0.17, 0.2, 0.24, 0.3, 0.36, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)
    # Finger widths, interpolated on log W. At fixed bias a 5 um nMOS finger carries up to 2.1 times the current
    # per um of a 1 um finger, and a 0.3 um finger 0.6 to 1.3 times.
    fingers_um: tuple = (0.3, 0.5, 1.0, 2.0, 5.0)

    def __post_init__(self):
        for name in ("vgs", "vds"):
            for first, last, step in self.pieces(name):
                if step <= 0 or last < first or abs((last - first) / step - round((last - first) / step)) > 1e-6:
                    raise LutError(f"grid: the {name} piece {first:g} to {last:g} V in {step:g} V steps does not "
                                   "end on a step")
        for name in AXES:
            if np.any(np.diff(self.axis(name)) <= 0):
                raise LutError(f"grid: the {name} axis does not rise")

    def axis(self, name):
        if name == "finger_um":
            return np.array(self.fingers_um)
        if name == "length_um":
            return np.array(self.lengths_um)
        if name == "vsb":
            return np.array(self.vsb)
        return np.concatenate([piece_values(piece) for piece in self.pieces(name)])

    def pieces(self, name):
        return self.vgs if name == "vgs" else self.vds

    def shape(self):
        return tuple(len(self.axis(name)) for name in AXES)

    def as_dict(self):
        return {name: self.axis(name).tolist() for name in AXES}


def piece_values(piece):
    first, last, step = piece
    return np.round(first + np.arange(round((last - first) / step) + 1) * step, 6)


GRID = Grid()


@dataclass(frozen=True)
class Request:
    device: str
    process: str
    temp: float

    @property
    def name(self):
        return f"{self.device}_{self.process}_{self.temp:g}"

    @property
    def section(self):
        return f"mos_{self.process}"


def requests(limits_path):
    """Every table that the specification's corners need: each device at each process and each temperature."""
    corners = kit.corners(limits_path)
    processes = list(dict.fromkeys(corner.process for corner in corners))
    temperatures = sorted({corner.temp for corner in corners})
    if temperatures != sorted(TEMPERATURES):
        raise LutError(f"the corners of {limits_path} run at {temperatures} C; the tables are swept at {list(TEMPERATURES)} C")
    return [Request(device, process, temp) for device in DEVICES for process in processes for temp in TEMPERATURES]


def polarity(device):
    """+1 for the nMOS, -1 for the pMOS, whose terminal voltages are swept with the opposite sign."""
    return -1 if device.endswith("pmos") else 1


def model(device):
    """The PSP device inside the kit's subcircuit, whose operating-point values ngspice reports."""
    return "nsg13_lv_pmos" if polarity(device) < 0 else "nsg13_lv_nmos"


def total(name, device_path, device):
    """The ngspice expression that adds up one stored quantity of the device at device_path (n.xm, say)."""
    return " + ".join(f"@{device_path}.{model(device)}[{part}]" for part in QUANTITIES[name][0])


# Kit identity

def model_files(folder, section):
    """The model files that a deck loading one cornerMOSlv section reads, and the OSDI models of .spiceinit."""
    models = kit.models(folder)
    files = [models / "cornerMOSlv.lib"]
    text = files[0].read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if match is None:
        raise LutError(f"{files[0]} has no section {section}")
    pending = re.findall(r"^\s*\.include\s+(\S+)", match[1], re.I | re.M)
    while pending:
        path = models / pending.pop(0).strip("'\"")
        if path in files:
            continue
        if not path.is_file():
            raise LutError(f"{path}, included by the kit's models, is missing")
        files.append(path)
        pending += re.findall(r"^\s*\.include\s+(\S+)", path.read_text(errors="replace"), re.I | re.M)

    for line in kit.spiceinit(folder).read_text().splitlines():
        osdi = re.match(r"^\s*osdi\s+'?([^'\s]+)'?", line)
        if osdi:
            path = Path(osdi[1].replace("$PDK_ROOT", str(folder.parent)).replace("$PDK", folder.name))
            if not path.is_file():
                raise LutError(f"{path}, loaded by the kit's .spiceinit, is missing")
            files.append(path)
    return files


def kit_hash(section="mos_tt", kit_name=kit.KIT):
    folder = kit.root(kit_name)
    digest = hashlib.sha256()
    for path in model_files(folder, section):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


# Sweep

def deck(request, finger_um, grid=GRID, folder=None):
    vectors = [f"@n.xl{index}.{model(request.device)}[{name}]"
               for index in range(len(grid.lengths_um)) for name in OPERATING]
    sign = polarity(request.device)
    sweeps = [(f"{sign * gate[0]:g} {sign * gate[1]:g} {sign * gate[2]:g}",
               f"{sign * drain[0]:g} {sign * drain[1]:g} {sign * drain[2]:g}")
              for drain in grid.vds for gate in grid.vgs]
    return netlist.environment().get_template("lut.sp.j2").render(
        device=request.device, section=request.section, temp=f"{request.temp:g}", sign=sign,
        models=kit.models(folder or kit.root()), lengths=[f"{length:g}" for length in grid.lengths_um],
        finger=f"{finger_um:g}", vsb_values=grid.vsb, vectors=vectors, sweeps=sweeps)


def sweep_pieces(grid):
    """(index of the VDS piece, index of the VGS piece) in the order in which the deck runs them."""
    return [(drain, gate) for drain in range(len(grid.vds)) for gate in range(len(grid.vgs))]


def read_sweep(path, grid, device, drain_piece, gate_piece):
    """One piece of one VSB plane: arrays of shape (lengths, VDS values of the piece, VGS values of the piece)
    for every quantity, from an ngspice binary raw file."""
    vgs, vds = piece_values(grid.vgs[gate_piece]), piece_values(grid.vds[drain_piece])
    sign = polarity(device)
    names = [f"@n.xl{index}.{model(device)}[{name}]" for index in range(len(grid.lengths_um)) for name in OPERATING]
    try:
        vectors = ngspice.read_raw(path)
    except ngspice.SimulationError as error:
        raise LutError(f"sweep result: {error}") from None
    for name in ("v(g)", "v(d)", *names):
        if name not in vectors:
            raise LutError(f"sweep result {path} has no vector {name}")
    gate, drain = vectors["v(g)"], vectors["v(d)"]
    columns = np.stack([vectors[name] for name in names], axis=-1)
    if columns.shape != (len(vgs) * len(vds), len(names)):
        raise LutError(f"sweep result {path} holds {columns.shape[0]} points, not {len(vgs) * len(vds)}")
    # ngspice steps the first source fastest
    if not np.allclose(sign * gate, np.tile(vgs, len(vds)), rtol=0, atol=1e-6):
        raise LutError(f"sweep result {path}: the gate voltages are not the grid's vgs")
    if not np.allclose(sign * drain, np.repeat(vds, len(vgs)), rtol=0, atol=1e-6):
        raise LutError(f"sweep result {path}: the drain voltages are not the grid's vds")
    if not np.all(np.isfinite(columns)):
        raise LutError(f"sweep result {path} holds values that are not finite")
    values = columns.reshape(len(vds), len(vgs), len(grid.lengths_um), len(OPERATING)).transpose(3, 2, 0, 1)
    operating = dict(zip(OPERATING, values))
    return {name: sum(operating[part] for part in parts) for name, (parts, _, _) in QUANTITIES.items()}


def sweep(request, finger_um, folder, grid=GRID):
    """Runs one finger width's deck in its own folder and returns its arrays on the axes AXES[1:]."""
    folder = Path(folder)
    ngspice.run(deck(request, finger_um, grid), folder, "sweep")
    vgs_index = np.cumsum([0] + [len(piece_values(piece)) for piece in grid.vgs])
    vds_index = np.cumsum([0] + [len(piece_values(piece)) for piece in grid.vds])
    arrays = {name: np.empty((len(grid.lengths_um), len(grid.vsb), len(grid.axis("vds")), len(grid.axis("vgs"))))
              for name in QUANTITIES}
    for plane in range(len(grid.vsb)):
        for number, (drain, gate) in enumerate(sweep_pieces(grid)):
            path = folder / f"sweep_{plane}_{number}.raw"
            values = read_sweep(path, grid, request.device, drain, gate)
            for name in QUANTITIES:
                arrays[name][:, plane, vds_index[drain]:vds_index[drain + 1], vgs_index[gate]:vgs_index[gate + 1]] = values[name]
            # The raw files are several times the size of the table; the deck and its log stay
            path.unlink()
    # per um of width, as the units say, except vth
    return {name: value / finger_um if "/um" in QUANTITIES[name][1] else value for name, value in arrays.items()}


def metadata(request, grid, digest):
    return {
        "device": request.device, "process": request.process, "section": request.section, "temp": request.temp,
        "kit": kit.KIT, "kit_hash": digest, "axes": list(AXES), "grid": grid.as_dict(),
        "units": {name: unit for name, (_, unit, _) in QUANTITIES.items()}
        | {"finger_um": "um", "length_um": "um", "vsb": "V", "vds": "V", "vgs": "V"},
        "ngspice": {name: list(parts) for name, (parts, _, _) in QUANTITIES.items()},
        "generator": f"fracdelay_sizer {__version__}, table format {FORMAT}",
    }


def write(path, arrays, meta):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    unfinished = path.with_name(path.name + ".partial")
    with open(unfinished, "wb") as stream:
        np.savez(stream, metadata=np.array(json.dumps(meta, sort_keys=True)),
                 **{name: value.astype(np.float32) for name, value in arrays.items()})
    os.replace(unfinished, path)


def table_path(folder, request):
    return Path(folder) / f"{request.name}.npz"


def sweep_finger(request, finger_um, folder, grid):
    """Sweeps one finger width of one table; runs in a worker of the pool."""
    folder = Path(folder) / "work" / request.name / f"finger_{finger_um:g}"
    return {name: value.astype(np.float32) for name, value in sweep(request, finger_um, folder, grid).items()}


def progress(done, total, start, stream):
    elapsed = time.monotonic() - start
    left = elapsed / done * (total - done) if done else 0.0
    width = 30
    bar = "#" * round(width * done / total) + "." * (width - round(width * done / total))
    line = f"lut [{bar}] {done}/{total} sweeps, {elapsed:.0f} s gone, {left:.0f} s left"
    if stream.isatty():
        stream.write("\r" + line + ("\n" if done == total else ""))
    else:
        stream.write(line + "\n")
    stream.flush()


def build(limits_path, folder, jobs=None, grid=GRID, force=False, kit_name=kit.KIT, stream=sys.stderr):
    """Sweeps every table that is missing or does not load cleanly; with force, every table. Without jobs, one
    sweep runs on each core that this process may use."""
    if jobs is not None and jobs < 1:
        raise LutError(f"--jobs must be at least 1, not {jobs}")
    digest = kit_hash(kit_name=kit_name)
    folder = Path(folder)
    wanted = requests(limits_path)
    todo = []
    for request in wanted:
        if not force:
            try:
                read(request, folder, grid=grid, digest=digest, kit_name=kit_name)
                continue
            except LutError:
                pass
        todo.append(request)

    # One job per finger width of every table, so that the pool's last round is short
    start = time.monotonic()
    built = []
    jobs_total = len(todo) * len(grid.fingers_um)
    if todo:
        progress(0, jobs_total, start, stream)
        pending = {request: {} for request in todo}
        with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
            futures = {pool.submit(sweep_finger, request, finger, folder, grid): (request, index)
                       for request in todo for index, finger in enumerate(grid.fingers_um)}
            done = 0
            for future in as_completed(futures):
                request, index = futures[future]
                try:
                    pending[request][index] = future.result()
                except BaseException:
                    # the sweeps still queued would otherwise all run before the error shows
                    pool.shutdown(wait=False, cancel_futures=True)
                    raise
                done += 1
                progress(done, jobs_total, start, stream)
                if len(pending[request]) == len(grid.fingers_um):
                    fingers = pending.pop(request)
                    arrays = {name: np.stack([fingers[index][name] for index in range(len(grid.fingers_um))])
                              for name in QUANTITIES}
                    path = table_path(folder, request)
                    write(path, arrays, metadata(request, grid, digest))
                    built.append(path)
    return built, len(wanted) - len(todo)


# Loading

def read(request, folder, grid=GRID, digest=None, kit_name=kit.KIT):
    """The arrays and metadata of one table, refused unless the metadata matches the request, the kit and the grid."""
    path = table_path(folder, request)
    if not path.is_file():
        raise LutError(f"table {path} is missing; run make lut")
    try:
        archive = np.load(path, allow_pickle=False)
        if not isinstance(archive, np.lib.npyio.NpzFile):
            raise ValueError("it holds one array, not an archive of arrays")
        with archive:
            contents = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"table {path} is garbled or truncated: {error}") from None

    if "metadata" not in contents:
        raise LutError(f"table {path} has no metadata")
    try:
        meta = json.loads(str(contents.pop("metadata")))
    except json.JSONDecodeError as error:
        raise LutError(f"table {path}: its metadata can't be read: {error}") from None
    if not isinstance(meta, dict):
        raise LutError(f"table {path}: its metadata is not a table of fields")

    expected = metadata(request, grid, digest or kit_hash(kit_name=kit_name))
    for field in ("device", "process", "section", "temp", "kit", "kit_hash", "generator", "axes", "units", "ngspice"):
        if meta.get(field) != expected[field]:
            raise LutError(f"table {path}: {field} is {meta.get(field)!r}, the request needs {expected[field]!r}")
    stored = meta.get("grid")
    if not isinstance(stored, dict):
        raise LutError(f"table {path}: its metadata has no grid")
    for axis in AXES:
        if stored.get(axis) != expected["grid"][axis]:
            raise LutError(f"table {path}: its {axis} axis differs from the grid that the tool uses")

    arrays = {}
    for name in QUANTITIES:
        if name not in contents:
            raise LutError(f"table {path} lacks {name}")
        if contents[name].shape != grid.shape():
            raise LutError(f"table {path}: {name} has shape {contents[name].shape}, the grid {grid.shape()}")
        arrays[name] = contents[name].astype(float)
        if not np.all(np.isfinite(arrays[name])):
            raise LutError(f"table {path}: {name} holds values that are not finite")
    return arrays, meta


def load(device, process, temp, folder, grid=GRID, digest=None, kit_name=kit.KIT):
    """One device at one process and temperature, ready for lookups."""
    request = Request(device, process, float(temp))
    arrays, meta = read(request, folder, grid, digest, kit_name)
    return Table(table_path(folder, request), arrays, meta, grid)


def tensor_spline(points, values):
    """Cubic not-a-knot spline through values on a regular grid, solved one axis at a time. The interpolation
    conditions of a regular grid separate by axis, so this is exact. scipy's RegularGridInterpolator builds the
    collocation matrix of the whole grid first, 12 GB for one table, and its iterative solver stops at an absolute
    tolerance of 1e-6, which leaves several tenths of a percent at the grid points."""
    knots = []
    coefficients = values
    for index, axis in enumerate(points):
        spline = make_interp_spline(axis, coefficients, k=3, axis=index)
        knots.append(spline.t)
        coefficients = np.moveaxis(spline.c, 0, index)
    return NdBSpline(tuple(knots), coefficients, 3)


class Table:
    """One device at one process and temperature. Every value is per um of width, for a finger of the width
    asked for."""

    def __init__(self, path, arrays, meta, grid):
        self.path = Path(path)
        self.name = self.path.name
        self.arrays = arrays
        self.meta = meta
        self.grid = grid
        self.bounds = {name: (float(grid.axis(name)[0]), float(grid.axis(name)[-1])) for name in AXES}
        self._interpolator = None

    @property
    def interpolator(self):
        # Built on first use, since it takes several seconds
        if self._interpolator is None:
            grid = self.grid
            points = (np.log(grid.axis("finger_um")), np.log(grid.axis("length_um")), grid.axis("vsb"),
                      grid.axis("vds"), grid.axis("vgs"))
            values = np.stack([forward(name, self.arrays[name]) for name in QUANTITIES], axis=-1)
            self._interpolator = tensor_spline(points, values)
        return self._interpolator

    def check(self, axis, value):
        low, high = self.bounds[axis]
        value = np.asarray(value, dtype=float)
        outside = (value < low - 1e-9) | (value > high + 1e-9) | ~np.isfinite(value)
        if np.any(outside):
            bad = value[outside].flat[0] if value.ndim else float(value)
            unit = "um" if axis in ("finger_um", "length_um") else "V"
            raise LutError(f"table {self.name}: {axis} = {bad:g} {unit} is outside the grid, {low:g} to {high:g} {unit}")
        return np.clip(value, low, high)

    def at(self, finger_um, length_um, vgs, vds, vsb=0.0):
        """Every quantity at a bias point of a finger finger_um wide; arguments may be arrays of one shape."""
        arguments = (("finger_um", finger_um), ("length_um", length_um), ("vgs", vgs), ("vds", vds), ("vsb", vsb))
        finger_um, length_um, vgs, vds, vsb = np.broadcast_arrays(*(self.check(axis, value) for axis, value in arguments))
        points = np.stack([np.log(finger_um), np.log(length_um), vsb, vds, vgs], axis=-1).reshape(-1, 5)
        values = self.interpolator(points).reshape(length_um.shape + (len(QUANTITIES),))
        return {name: backward(name, values[..., index]) for index, name in enumerate(QUANTITIES)}

    def gm_id(self, finger_um, length_um, vgs, vds, vsb=0.0):
        values = self.at(finger_um, length_um, vgs, vds, vsb)
        return values["gm"] / values["id"]

    def vgs_at(self, gm_id, finger_um, length_um, vds, vsb=0.0):
        """The VGS at which the device runs at gm/ID, on the side above its weak-inversion peak."""
        vgs = self.grid.axis("vgs")
        curve = self.gm_id(finger_um, length_um, vgs, vds, vsb)
        peak = int(np.argmax(curve))
        where = f"at W {finger_um:g} um, L {length_um:g} um, VDS {vds:g} V, VSB {vsb:g} V"
        if gm_id > curve[peak]:
            raise LutError(f"table {self.name}: gm/ID {gm_id:g} /V is above the largest, {curve[peak]:.3g} /V, {where}")
        below = np.nonzero(curve[peak:] <= gm_id)[0]
        if below.size == 0:
            raise LutError(f"table {self.name}: gm/ID {gm_id:g} /V is below the smallest, {curve[peak:].min():.3g} /V, "
                           f"on the vgs axis up to {vgs[-1]:g} V {where}")
        high = peak + int(below[0])
        if high == peak:
            return float(vgs[peak])
        return brentq(lambda value: float(self.gm_id(finger_um, length_um, value, vds, vsb)) - gm_id,
                      vgs[high - 1], vgs[high], xtol=1e-9)

    def design(self, gm_id, finger_um, length_um, vds, vsb=0.0):
        """What a designer reads off at a gm/ID: the VGS, the current density and the figures per um of width."""
        vgs = self.vgs_at(gm_id, finger_um, length_um, vds, vsb)
        values = {name: float(value) for name, value in self.at(finger_um, length_um, vgs, vds, vsb).items()}
        return {
            "vgs": vgs,
            "gm_id": values["gm"] / values["id"],
            "id_per_um": values["id"],
            "gm_gds": values["gm"] / values["gds"],
            "ft_hz": values["gm"] / (2 * math.pi * values["cgg"]),
            **{f"{name}_per_um": values[name] for name in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid", "sfl")},
            "vth": values["vth"],
        }


def forward(name, value):
    """Quantities that follow the current are interpolated on their logarithm, through asinh so that the few
    slightly negative values of gm and gmb near VGS = 0 stay finite."""
    _, _, logarithmic = QUANTITIES[name]
    return np.arcsinh(value / SCALE[name]) if logarithmic else value / SCALE[name]


def backward(name, value):
    _, _, logarithmic = QUANTITIES[name]
    return np.sinh(value) * SCALE[name] if logarithmic else value * SCALE[name]


# Transform scales: far below the smallest value of interest for the logarithmic ones, and femtofarads for the
# capacitances
SCALE = {"id": 1e-18, "gm": 1e-18, "gds": 1e-18, "gmb": 1e-18, "sid": 1e-40, "sfl": 1e-40, "vth": 1.0,
         "cgg": 1e-15, "cgs": 1e-15, "cgd": 1e-15, "cdd": 1e-15}
