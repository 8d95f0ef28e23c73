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
from functools import partial
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator, make_interp_spline
from scipy.optimize import brentq

from . import __version__, kit, ngspice
from .netlist import environment

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
TEMPERATURES = (-20.0, 27.0, 85.0)
# Table format; a table of another version is rebuilt, never read
FORMAT = 1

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
AXES = ("length_um", "vsb", "vds", "vgs")
# Figures of Table.design
FIGURES = {"vgs": "V", "gm_id": "1/V", "id_per_um": "A/um", "gm_gds": "", "ft_hz": "Hz",
           **{f"{name}_per_um": QUANTITIES[name][1] for name in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid", "sfl")},
           "vth": "V"}


class LutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    vgs_step: float = 0.02
    vgs_stop: float = 1.26
    # VDS in 20 mV and 15 lengths, finer than the architecture's 60 mV and eight lengths, because gds at the
    # weak-inversion knee near 0.1 V and the current between 0.13 and 0.18 um missed 1 % on the coarser grid
    vds_step: float = 0.02
    vds_stop: float = 1.26
    vsb: tuple = (0.0, 0.15, 0.3, 0.45, 0.6)
    lengths_um: tuple = (0.13, 0.14, 0.15, 0.17, 0.2, 0.24, 0.3, 0.36, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)

    def axis(self, name):
        if name == "length_um":
            return np.array(self.lengths_um)
        if name == "vsb":
            return np.array(self.vsb)
        step, stop = (self.vgs_step, self.vgs_stop) if name == "vgs" else (self.vds_step, self.vds_stop)
        return np.round(np.arange(round(stop / step) + 1) * step, 6)

    def shape(self):
        return tuple(len(self.axis(name)) for name in AXES)

    def as_dict(self):
        return {name: self.axis(name).tolist() for name in AXES}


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

def deck(request, grid=GRID, folder=None):
    vectors = [f"@n.xl{index}.{model(request.device)}[{name}]"
               for index in range(len(grid.lengths_um)) for name in OPERATING]
    return environment().get_template("lut.sp.j2").render(
        device=request.device, section=request.section, temp=f"{request.temp:g}", sign=polarity(request.device),
        models=kit.models(folder or kit.root()), lengths=[f"{length:g}" for length in grid.lengths_um],
        vsb_values=grid.vsb, vectors=vectors, vgs_step=grid.vgs_step, vgs_stop=grid.vgs_stop,
        vds_step=grid.vds_step, vds_stop=grid.vds_stop)


def read_sweep(path, grid, sign):
    """One VSB plane of a sweep: arrays of shape (lengths, VDS, VGS) for every quantity."""
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    columns = 3 + len(grid.lengths_um) * len(OPERATING)
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LutError(f"sweep result {path} can't be read: {error}") from None
    if data.shape != (len(vgs) * len(vds), columns):
        raise LutError(f"sweep result {path} holds {data.shape[0]} x {data.shape[1]} values, not "
                       f"{len(vgs) * len(vds)} x {columns}")
    # ngspice steps the first source fastest
    if not np.allclose(sign * data[:, 1], np.tile(vgs, len(vds)), atol=1e-6):
        raise LutError(f"sweep result {path}: the gate voltages are not the grid's vgs")
    if not np.allclose(sign * data[:, 2], np.repeat(vds, len(vgs)), atol=1e-6):
        raise LutError(f"sweep result {path}: the drain voltages are not the grid's vds")
    if not np.all(np.isfinite(data)):
        raise LutError(f"sweep result {path} holds values that are not finite")
    values = data[:, 3:].reshape(len(vds), len(vgs), len(grid.lengths_um), len(OPERATING)).transpose(3, 2, 0, 1)
    operating = dict(zip(OPERATING, values))
    return {name: sum(operating[part] for part in parts) for name, (parts, _, _) in QUANTITIES.items()}


def sweep(request, folder, grid=GRID):
    """Runs one table's deck in its own folder and returns its arrays on the axes AXES."""
    folder = Path(folder)
    sign = polarity(request.device)
    ngspice.run(deck(request, grid), folder, "sweep")
    planes = []
    for index in range(len(grid.vsb)):
        path = folder / f"sweep_{index}.txt"
        planes.append(read_sweep(path, grid, sign))
        # The text is 20 times the size of the table; the deck and its log stay
        path.unlink()
    return {name: np.stack([plane[name] for plane in planes], axis=1) for name in QUANTITIES}


def metadata(request, grid, digest):
    return {
        "device": request.device, "process": request.process, "section": request.section, "temp": request.temp,
        "kit": kit.KIT, "kit_hash": digest, "width_um": 1.0, "axes": list(AXES), "grid": grid.as_dict(),
        "units": {name: unit for name, (_, unit, _) in QUANTITIES.items()}
        | {"length_um": "um", "vsb": "V", "vds": "V", "vgs": "V"},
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


def build_one(request, folder, grid, digest):
    """Sweeps one table into folder; returns its path. Runs in a worker of the pool."""
    start = time.monotonic()
    arrays = sweep(request, Path(folder) / "work" / request.name, grid)
    path = table_path(folder, request)
    write(path, arrays, metadata(request, grid, digest))
    return path, time.monotonic() - start


def progress(done, total, start, stream):
    elapsed = time.monotonic() - start
    left = elapsed / done * (total - done) if done else 0.0
    width = 30
    bar = "#" * round(width * done / total) + "." * (width - round(width * done / total))
    line = f"lut [{bar}] {done}/{total} tables, {elapsed:.0f} s gone, {left:.0f} s left"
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

    start = time.monotonic()
    built = []
    if todo:
        progress(0, len(todo), start, stream)
        with ProcessPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
            futures = [pool.submit(build_one, request, folder, grid, digest) for request in todo]
            for future in as_completed(futures):
                built.append(future.result()[0])
                progress(len(built), len(todo), start, stream)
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
    for field in ("device", "process", "temp", "kit", "kit_hash", "generator", "width_um", "units", "ngspice"):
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


def kronecker_solve(matrix, rhs, points, **unused):
    """Solves the spline's interpolation conditions one axis at a time. The design matrix of a regular grid is
    the Kronecker product of one matrix per axis, so this is exact, where the default iterative solver stops at
    an absolute tolerance of 1e-6 and leaves several tenths of a percent at the grid points."""
    coefficients = rhs.reshape(tuple(len(axis) for axis in points))
    for index, axis in enumerate(points):
        spline = make_interp_spline(axis, coefficients, k=3, axis=index)
        coefficients = np.moveaxis(spline.c, 0, index)
    return coefficients.reshape(rhs.shape), 0


class Table:
    """One device at one process and temperature. Every value is per um of width."""

    def __init__(self, path, arrays, meta, grid):
        self.path = Path(path)
        self.name = self.path.name
        self.arrays = arrays
        self.meta = meta
        self.grid = grid
        # The current is zero at VDS = 0, so lookups start at the first VDS step
        vds = grid.axis("vds")
        self.bounds = {"length_um": (grid.lengths_um[0], grid.lengths_um[-1]), "vsb": (grid.vsb[0], grid.vsb[-1]),
                       "vds": (vds[1], vds[-1]), "vgs": (0.0, grid.axis("vgs")[-1])}
        self._interpolator = None

    @property
    def interpolator(self):
        # Built on first use, since it takes a few seconds
        if self._interpolator is None:
            grid = self.grid
            points = (np.log(grid.axis("length_um")), grid.axis("vsb"), grid.axis("vds")[1:], grid.axis("vgs"))
            values = np.stack([forward(name, self.arrays[name][:, :, 1:, :]) for name in QUANTITIES], axis=-1)
            self._interpolator = RegularGridInterpolator(points, values, method="cubic",
                                                         solver=partial(kronecker_solve, points=points))
        return self._interpolator

    def check(self, axis, value):
        low, high = self.bounds[axis]
        value = np.asarray(value, dtype=float)
        outside = (value < low - 1e-9) | (value > high + 1e-9) | ~np.isfinite(value)
        if np.any(outside):
            bad = value[outside].flat[0] if value.ndim else float(value)
            unit = "um" if axis == "length_um" else "V"
            raise LutError(f"table {self.name}: {axis} = {bad:g} {unit} is outside the grid, {low:g} to {high:g} {unit}")
        return np.clip(value, low, high)

    def at(self, length_um, vgs, vds, vsb=0.0):
        """Every quantity at a bias point; arguments may be arrays of one shape."""
        length_um, vgs, vds, vsb = np.broadcast_arrays(*(self.check(axis, value) for axis, value in
                                                         (("length_um", length_um), ("vgs", vgs), ("vds", vds),
                                                          ("vsb", vsb))))
        points = np.stack([np.log(length_um), vsb, vds, vgs], axis=-1).reshape(-1, 4)
        values = self.interpolator(points).reshape(length_um.shape + (len(QUANTITIES),))
        return {name: backward(name, values[..., index]) for index, name in enumerate(QUANTITIES)}

    def gm_id(self, length_um, vgs, vds, vsb=0.0):
        values = self.at(length_um, vgs, vds, vsb)
        return values["gm"] / values["id"]

    def vgs_at(self, gm_id, length_um, vds, vsb=0.0):
        """The VGS at which the device runs at gm/ID, on the side above its weak-inversion peak."""
        vgs = self.grid.axis("vgs")
        curve = self.gm_id(length_um, vgs, vds, vsb)
        peak = int(np.argmax(curve))
        if gm_id > curve[peak]:
            raise LutError(f"table {self.name}: gm/ID {gm_id:g} /V is above the largest, {curve[peak]:.3g} /V, "
                           f"at L {length_um:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        below = np.nonzero(curve[peak:] <= gm_id)[0]
        if below.size == 0:
            raise LutError(f"table {self.name}: gm/ID {gm_id:g} /V is below the smallest, {curve[-1]:.3g} /V, "
                           f"on the vgs axis up to {vgs[-1]:g} V at L {length_um:g} um, VDS {vds:g} V")
        high = peak + int(below[0])
        if high == peak:
            return float(vgs[peak])
        return brentq(lambda value: float(self.gm_id(length_um, value, vds, vsb)) - gm_id,
                      vgs[high - 1], vgs[high], xtol=1e-9)

    def design(self, gm_id, length_um, vds, vsb=0.0):
        """What a designer reads off at a gm/ID: the VGS, the current density and the figures per um of width."""
        vgs = self.vgs_at(gm_id, length_um, vds, vsb)
        values = {name: float(value) for name, value in self.at(length_um, vgs, vds, vsb).items()}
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
