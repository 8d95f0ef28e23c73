"""Reading, checking and lookups of the gm/ID tables, on small synthetic tables."""

import dataclasses
import io
import json
import math
import re
import time
from functools import partial
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from fracdelay_sizer import kit, lut

ROOT = Path(__file__).resolve().parent.parent
GRID = lut.Grid(vgs_step=0.2, vgs_stop=1.4, vds_step=0.3, vds_stop=1.2, lengths_um=(0.13, 0.5, 1.0, 4.0))
REQUEST = lut.Request("sg13_lv_nmos", "tt", 27.0)
TABLE = re.escape(lut.table_path(".", REQUEST).name)
DIGEST = "0123456789abcdef" * 4
# gm/ID of the model falls as 25 exp(-vgs)
PEAK = 25.0


# Analytic model

def analytic(length_um, vgs, vds, vsb):
    # ln id is quadratic on every interpolation axis, so the cubic spline reproduces it. gm is stored on its own
    # and is not the derivative of id, since the lookups only read the arrays.
    logarithm = np.log(length_um)
    current = 1e-9 * np.exp(10 * vgs - 2 * vgs**2 + 0.5 * vds - 0.2 * vds**2 - vsb - logarithm + 0.1 * logarithm**2)
    gm = PEAK * np.exp(-vgs) * current
    cgg = 1e-15 * (2 + 0.5 * vgs + 0.1 * vds - 0.2 * vsb + 0.3 * logarithm)
    return {"id": current, "gm": gm, "gds": 0.05 * np.exp(-vds) * current, "gmb": 0.2 * gm,
            "vth": 0.35 + 0.1 * vsb - 0.05 * vds + 0.02 * logarithm, "cgg": cgg, "cgs": 0.7 * cgg,
            "cgd": 0.2 * cgg + 1e-17 * vds, "cdd": 0.3 * cgg, "sid": 1.1e-20 * gm, "sfl": 1e-8 * current**2}


def model(grid=GRID):
    length_um, vsb, vds, vgs = np.meshgrid(*(grid.axis(axis) for axis in lut.AXES), indexing="ij")
    return analytic(length_um, vgs, vds, vsb)


def store(folder, arrays=None, grid=GRID, **fields):
    meta = lut.metadata(REQUEST, grid, DIGEST) | fields
    path = lut.table_path(folder, REQUEST)
    lut.write(path, model(grid) if arrays is None else arrays, meta)
    return path


def read(folder):
    return lut.read(REQUEST, folder, grid=GRID, digest=DIGEST)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    store(folder)
    return lut.load(REQUEST.device, REQUEST.process, REQUEST.temp, folder, grid=GRID, digest=DIGEST)


# Unreadable tables

def test_good_table_reads(tmp_path):
    store(tmp_path)
    arrays, meta = read(tmp_path)
    assert set(arrays) == set(lut.QUANTITIES)
    assert arrays["id"].shape == GRID.shape() == (4, 5, 5, 8)
    assert meta["kit_hash"] == DIGEST


def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.LutError, match=f"{TABLE} is missing"):
        read(tmp_path)


def test_garbled_table_fails(tmp_path):
    lut.table_path(tmp_path, REQUEST).write_bytes(np.random.default_rng(1).bytes(4000))
    with pytest.raises(lut.LutError, match=f"{TABLE} is garbled or truncated"):
        read(tmp_path)


def test_truncated_table_fails(tmp_path):
    path = store(tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2])
    with pytest.raises(lut.LutError, match=f"{TABLE} is garbled or truncated"):
        read(tmp_path)


def test_table_that_is_a_single_array_fails(tmp_path):
    with open(lut.table_path(tmp_path, REQUEST), "wb") as stream:
        np.save(stream, model()["id"])
    with pytest.raises(lut.LutError, match=f"{TABLE} is garbled or truncated"):
        read(tmp_path)


def test_table_without_metadata_fails(tmp_path):
    with open(lut.table_path(tmp_path, REQUEST), "wb") as stream:
        np.savez(stream, **model())
    with pytest.raises(lut.LutError, match=f"{TABLE} has no metadata"):
        read(tmp_path)


def test_metadata_that_is_not_json_fails(tmp_path):
    with open(lut.table_path(tmp_path, REQUEST), "wb") as stream:
        np.savez(stream, metadata=np.array("{device: sg13_lv_nmos"), **model())
    with pytest.raises(lut.LutError, match=f"{TABLE}: its metadata can't be read"):
        read(tmp_path)


# Metadata against the request

@pytest.mark.parametrize("field, value", [("process", "ss"), ("temp", 85.0), ("device", "sg13_lv_pmos"),
                                          ("kit_hash", "f" * 64), ("kit", "nokit"),
                                          ("generator", "fracdelay_sizer 0.0.1, table format 0")])
def test_metadata_mismatch_fails(tmp_path, field, value):
    store(tmp_path, **{field: value})
    with pytest.raises(lut.LutError, match=f"{TABLE}: {field} is {re.escape(repr(value))}, the request needs"):
        read(tmp_path)


@pytest.mark.parametrize("axis, change", [("length_um", {"lengths_um": (0.13, 0.5, 1.0, 2.0)}),
                                          ("vsb", {"vsb": (0.0, 0.1, 0.2, 0.3, 0.4)}),
                                          ("vds", {"vds_stop": 1.5}), ("vgs", {"vgs_step": 0.1})])
def test_table_of_another_grid_fails(tmp_path, axis, change):
    store(tmp_path, grid=dataclasses.replace(GRID, **change))
    with pytest.raises(lut.LutError, match=f"{TABLE}: its {axis} axis differs"):
        read(tmp_path)


# Arrays

def test_missing_array_fails(tmp_path):
    arrays = model()
    del arrays["sfl"]
    store(tmp_path, arrays)
    with pytest.raises(lut.LutError, match=f"{TABLE} lacks sfl"):
        read(tmp_path)


def test_array_of_wrong_shape_fails(tmp_path):
    arrays = model()
    arrays["gm"] = arrays["gm"][..., :-1]
    store(tmp_path, arrays)
    with pytest.raises(lut.LutError, match=rf"{TABLE}: gm has shape \(4, 5, 5, 7\)"):
        read(tmp_path)


def test_nan_in_array_fails(tmp_path):
    arrays = model()
    arrays["cgd"][1, 2, 3, 4] = np.nan
    store(tmp_path, arrays)
    with pytest.raises(lut.LutError, match=f"{TABLE}: cgd holds values that are not finite"):
        read(tmp_path)


# Grid bounds

BIAS = {"length_um": 1.0, "vgs": 0.6, "vds": 0.6, "vsb": 0.3}


@pytest.mark.parametrize("axis, value", [("length_um", 0.129), ("length_um", 4.001), ("vgs", -0.001), ("vgs", 1.401),
                                         ("vds", 1.201), ("vsb", -0.001), ("vsb", 0.601),
                                         ("vds", 0.299), ("vds", 0.0), ("vgs", math.nan)])
def test_query_outside_the_grid_fails(table, axis, value):
    with pytest.raises(lut.LutError, match=rf"{TABLE}: {axis} = {value:g} .* is outside the grid"):
        table.at(**BIAS | {axis: value})


@pytest.mark.parametrize("axis, value", [("length_um", 0.131), ("length_um", 3.999), ("vgs", 0.001), ("vgs", 1.399),
                                         ("vds", 0.301), ("vds", 1.199), ("vsb", 0.001), ("vsb", 0.599)])
def test_query_just_inside_the_grid_passes(table, axis, value):
    values = table.at(**BIAS | {axis: value})
    expected = analytic(**BIAS | {axis: value})
    for name in lut.QUANTITIES:
        assert float(values[name]) == pytest.approx(expected[name], rel=1e-6)


# Lookups

def test_lookup_at_a_grid_point_returns_the_stored_values(table):
    stored = {name: model()[name].astype(np.float32).astype(float) for name in lut.QUANTITIES}
    values = table.at(0.5, 0.6, 0.9, 0.15)
    for name in lut.QUANTITIES:
        assert values[name].shape == ()
        assert float(values[name]) == pytest.approx(stored[name][1, 1, 3, 3], rel=1e-9)

    vgs = GRID.axis("vgs")[1:7].reshape(2, 3)
    values = table.at(0.5, vgs, 0.9, 0.15)
    for name in lut.QUANTITIES:
        assert values[name].shape == (2, 3)
        np.testing.assert_allclose(values[name], stored[name][1, 1, 3, 1:7].reshape(2, 3), rtol=1e-9)


def test_lookup_between_grid_points_follows_the_model(table):
    length_um = np.array([0.17, 0.8, 2.5])
    vgs, vds, vsb = np.array([0.13, 0.77, 1.31]), np.array([0.41, 0.66, 1.05]), np.array([0.07, 0.33, 0.52])
    values = table.at(length_um, vgs, vds, vsb)
    expected = analytic(length_um, vgs, vds, vsb)
    for name in lut.QUANTITIES:
        np.testing.assert_allclose(values[name], expected[name], rtol=1e-6, err_msg=name)
    np.testing.assert_allclose(table.gm_id(length_um, vgs, vds, vsb), PEAK * np.exp(-vgs), rtol=1e-6)


@pytest.mark.parametrize("gm_id", [20.0, 10.0, 7.0])
def test_vgs_at_inverts_gm_id(table, gm_id):
    assert table.vgs_at(gm_id, 0.5, 0.6, 0.15) == pytest.approx(math.log(PEAK / gm_id), abs=1e-6)


def test_vgs_at_above_the_peak_fails(table):
    with pytest.raises(lut.LutError, match=f"{TABLE}: gm/ID 30 /V is above the largest, 25 /V"):
        table.vgs_at(30.0, 0.5, 0.6)


def test_vgs_at_below_the_smallest_fails(table):
    with pytest.raises(lut.LutError, match=f"{TABLE}: gm/ID 5 /V is below the smallest, 6.16 /V"):
        table.vgs_at(5.0, 0.5, 0.6)


def test_design_figures(table):
    point = table.design(10.0, 0.5, 0.6, 0.15)
    vgs = math.log(PEAK / 10.0)
    expected = analytic(0.5, vgs, 0.6, 0.15)
    assert set(point) == set(lut.FIGURES)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-6)
    assert point["gm_id"] == pytest.approx(10.0, rel=1e-6)
    assert point["id_per_um"] == pytest.approx(expected["id"], rel=1e-6)
    assert point["ft_hz"] == pytest.approx(expected["gm"] / (2 * math.pi * expected["cgg"]), rel=1e-6)
    assert point["ft_hz"] == pytest.approx(point["gm_per_um"] / (2 * math.pi * point["cgg_per_um"]), rel=1e-12)
    assert point["gm_gds"] == pytest.approx(expected["gm"] / expected["gds"], rel=1e-6)
    assert point["gm_gds"] == pytest.approx(point["gm_per_um"] / point["gds_per_um"], rel=1e-12)
    assert point["vth"] == pytest.approx(expected["vth"], rel=1e-6)


# Spline solver

def test_kronecker_solve_matches_scipy():
    generator = np.random.default_rng(7)
    points = tuple(np.sort(generator.uniform(0, 1, size)) for size in (4, 5, 6, 4))
    values = generator.uniform(-1, 1, tuple(len(axis) for axis in points))
    ours = RegularGridInterpolator(points, values, method="cubic", solver=partial(lut.kronecker_solve, points=points))
    reference = RegularGridInterpolator(points, values, method="cubic", solver_args={"rtol": 1e-12, "atol": 1e-14})
    queries = np.stack([generator.uniform(axis[0], axis[-1], 200) for axis in points], axis=-1)
    np.testing.assert_allclose(ours(queries), reference(queries), rtol=0, atol=1e-8)

    corners = np.stack(np.meshgrid(*points, indexing="ij"), axis=-1).reshape(-1, 4)
    np.testing.assert_allclose(ours(corners), values.ravel(), rtol=0, atol=1e-8)


# Sweep results

def sweep_lines(sign=1):
    # Every value encodes its row and column, so a misplaced one shows
    count = len(GRID.lengths_um) * len(lut.OPERATING)
    names = ["v-sweep", "v(g)", "v(d)"] + [f"q{index}" for index in range(count)]
    lines = [" ".join(names)]
    vgs, vds = GRID.axis("vgs"), GRID.axis("vds")
    for row in range(len(vgs) * len(vds)):
        gate, drain = sign * vgs[row % len(vgs)], sign * vds[row // len(vgs)]
        numbers = [gate, gate, drain] + [1000.0 * row + column for column in range(3, 3 + count)]
        lines.append(" ".join(f"{number:.12e}" for number in numbers))
    return lines


def write_sweep(folder, lines):
    folder.mkdir(exist_ok=True)
    path = folder / "sweep_0.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_is_read_on_length_vds_vgs(tmp_path):
    planes = lut.read_sweep(write_sweep(tmp_path, sweep_lines()), GRID, 1)
    assert set(planes) == set(lut.QUANTITIES)
    assert planes["id"].shape == (4, 5, 8)
    # gds (operating value 2) of length 2 at vds index 3 and vgs index 5 sits in row 29 and column 3 + 2 * 14 + 2
    assert len(lut.OPERATING) == 14
    assert planes["gds"][2, 3, 5] == 29033.0
    # cgg adds the intrinsic value and both overlaps, columns 3 + 14 + 5, 6 and 7 of length 1
    assert [lut.OPERATING.index(name) for name in ("cgg", "cgsol", "cgdol")] == [5, 6, 7]
    assert planes["cgg"][1, 3, 5] == 3 * 29000.0 + 22 + 23 + 24


def test_pmos_sweep_is_read_with_negative_sign(tmp_path):
    path = write_sweep(tmp_path / "pmos", sweep_lines(sign=-1))
    planes = lut.read_sweep(path, GRID, -1)
    expected = lut.read_sweep(write_sweep(tmp_path / "nmos", sweep_lines()), GRID, 1)
    for name in lut.QUANTITIES:
        np.testing.assert_array_equal(planes[name], expected[name])
    with pytest.raises(lut.LutError, match="gate voltages are not the grid's vgs"):
        lut.read_sweep(path, GRID, 1)


def drop_row(lines):
    return lines[:-1]


def drop_column(lines):
    return [line.rsplit(" ", 1)[0] for line in lines]


def shift_drain(lines):
    tokens = lines[10].split()
    tokens[2] = f"{float(tokens[2]) + 0.03:.12e}"
    return lines[:10] + [" ".join(tokens)] + lines[11:]


def replace_token(text, lines):
    tokens = lines[5].split()
    tokens[7] = text
    return lines[:5] + [" ".join(tokens)] + lines[6:]


@pytest.mark.parametrize("change, message", [(drop_row, "holds 39 x 59 values, not 40 x 59"),
                                             (drop_column, "holds 40 x 58 values, not 40 x 59"),
                                             (shift_drain, "drain voltages are not the grid's vds"),
                                             (partial(replace_token, "1.0e-6x"), "can't be read"),
                                             (partial(replace_token, "nan"), "values that are not finite")])
def test_bad_sweep_fails(tmp_path, change, message):
    path = write_sweep(tmp_path, change(sweep_lines()))
    with pytest.raises(lut.LutError, match=f"sweep_0.txt.* {message}"):
        lut.read_sweep(path, GRID, 1)


# Requests and build

def test_requests_of_the_specification():
    wanted = lut.requests(ROOT / "signoff" / "vtc.limits.toml")
    assert len(wanted) == 30
    assert {request.device for request in wanted} == set(lut.DEVICES)
    assert {request.process for request in wanted} == {"tt", "ss", "ff", "sf", "fs"}
    assert {request.temp for request in wanted} == set(lut.TEMPERATURES)


def test_requests_at_an_unswept_temperature_fail(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n'
                    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
                    '[[corner]]\nname = "ss_warm"\nprocess = "ss"\nvdd = 1.14\ntemp = 50\n')
    with pytest.raises(lut.LutError, match=r"vtc.limits.toml run at \[27.0, 50.0\] C"):
        lut.requests(path)


def test_build_refuses_an_unknown_kit(tmp_path):
    stream = io.StringIO()
    with pytest.raises(kit.KitError, match="kit nokit is not supported"):
        lut.build(ROOT / "signoff" / "vtc.limits.toml", tmp_path / "lut", kit_name="nokit", stream=stream)
    assert not (tmp_path / "lut").exists()
    assert stream.getvalue() == ""


# Default grid and progress

def test_default_grid_axes():
    grid = lut.GRID
    np.testing.assert_allclose(grid.axis("vgs"), np.arange(64) * 0.02, rtol=0, atol=1e-9)
    np.testing.assert_allclose(grid.axis("vds"), np.arange(64) * 0.02, rtol=0, atol=1e-9)
    assert grid.axis("vgs")[-1] == 1.26 and grid.axis("vds")[-1] == 1.26
    assert grid.axis("vsb").tolist() == [0.0, 0.15, 0.3, 0.45, 0.6]
    lengths = grid.axis("length_um")
    assert len(lengths) == 15 and lengths[0] == 0.13 and lengths[-1] == 4.0 and np.all(np.diff(lengths) > 0)
    assert grid.shape() == (15, 5, 64, 64)
    assert json.loads(json.dumps(grid.as_dict())) == grid.as_dict()


def test_progress_writes_one_line_per_call():
    stream = io.StringIO()
    start = time.monotonic()
    for done in range(4):
        lut.progress(done, 3, start, stream)
    lines = stream.getvalue().split("\n")
    assert lines[-1] == ""
    assert len(lines[:-1]) == 4 and "\r" not in stream.getvalue()
    for done, line in enumerate(lines[:-1]):
        assert f" {done}/3 tables" in line


def test_build_refuses_no_workers(tmp_path):
    with pytest.raises(lut.LutError, match="--jobs must be at least 1, not 0"):
        lut.build(ROOT / "signoff" / "vtc.limits.toml", tmp_path, jobs=0, stream=io.StringIO())


# Command line

def test_lookup_prints_the_design_figures(tmp_path, capsys):
    from fracdelay_sizer.__main__ import main

    digest = lut.kit_hash()
    lut.write(lut.table_path(tmp_path / "lut", REQUEST), model(lut.GRID), lut.metadata(REQUEST, lut.GRID, digest))
    assert main(["--build", str(tmp_path), "lookup", "sg13_lv_nmos", "tt", "27", "--gm-id", "10",
                 "--length", "0.5", "--vds", "0.6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(lut.FIGURES)
    # gm/ID of the model is 25 exp(-vgs)
    assert float(printed["vgs"].split()[0]) == pytest.approx(math.log(2.5), abs=1e-5)

    assert main(["--build", str(tmp_path), "lookup", "sg13_lv_nmos", "tt", "27", "--gm-id", "10",
                 "--length", "0.5", "--vds", "1.3"]) == 1
    assert "vds = 1.3 V is outside the grid" in capsys.readouterr().err
    assert main(["--build", str(tmp_path), "lookup", "sg13_lv_pmos", "tt", "27", "--gm-id", "10",
                 "--length", "0.5", "--vds", "0.6"]) == 1
    assert "sg13_lv_pmos_tt_27.npz is missing" in capsys.readouterr().err
