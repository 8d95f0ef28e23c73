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

from fracdelay_sizer import kit, lut, ngspice

ROOT = Path(__file__).resolve().parent.parent
GRID = lut.Grid(vgs=((0.0, 0.4, 0.2), (0.5, 1.4, 0.3)), vds=((0.1, 0.3, 0.2), (0.6, 1.2, 0.3)),
                vsb=(0.0, 0.15, 0.3, 0.45, 0.6), lengths_um=(0.13, 0.5, 1.0, 8.0), fingers_um=(0.3, 1.0, 2.0, 5.0))
REQUEST = lut.Request("sg13_lv_nmos", "tt", 27.0)
TABLE = re.escape(lut.table_path(".", REQUEST).name)
DIGEST = "0123456789abcdef" * 4
# gm/ID of the model is PEAK exp(-(vgs - center)^2), so it peaks on the grid at vgs = center
PEAK = 25.0
MIDDLE = 0.4
LATE = 1.1


# Analytic model

def analytic(finger_um, length_um, vgs, vds, vsb, center=MIDDLE):
    # ln id is quadratic on every interpolation axis, so the cubic spline reproduces it. gm is stored on its own
    # and is not the derivative of id, since the lookups only read the arrays.
    width = np.log(finger_um)
    logarithm = np.log(length_um)
    current = 1e-9 * np.exp(10 * vgs - 2 * vgs**2 + 0.5 * vds - 0.2 * vds**2 - vsb - logarithm + 0.1 * logarithm**2
                            + 0.2 * width - 0.1 * width**2)
    gm = PEAK * np.exp(-(vgs - center) ** 2) * current
    cgg = 1e-15 * (2 + 0.5 * vgs + 0.1 * vds - 0.2 * vsb + 0.3 * logarithm + 0.05 * width)
    return {"id": current, "gm": gm, "gds": 0.05 * np.exp(-vds) * current, "gmb": 0.2 * gm,
            "vth": 0.35 + 0.1 * vsb - 0.05 * vds + 0.02 * logarithm - 0.01 * width, "cgg": cgg, "cgs": 0.7 * cgg,
            "cgd": 0.2 * cgg + 1e-17 * vds, "cdd": 0.3 * cgg, "sid": 1.1e-20 * gm, "sfl": 1e-8 * current**2}


def model(grid=GRID, center=MIDDLE):
    finger_um, length_um, vsb, vds, vgs = np.meshgrid(*(grid.axis(axis) for axis in lut.AXES), indexing="ij")
    return analytic(finger_um, length_um, vgs, vds, vsb, center)


def store(folder, arrays=None, grid=GRID, **fields):
    meta = lut.metadata(REQUEST, grid, DIGEST) | fields
    path = lut.table_path(folder, REQUEST)
    lut.write(path, model(grid) if arrays is None else arrays, meta)
    return path


def store_metadata(folder, text):
    with open(lut.table_path(folder, REQUEST), "wb") as stream:
        np.savez(stream, metadata=np.array(text), **model())


def read(folder):
    return lut.read(REQUEST, folder, grid=GRID, digest=DIGEST)


def open_table(folder, center):
    store(folder, model(center=center))
    return lut.load(REQUEST.device, REQUEST.process, REQUEST.temp, folder, grid=GRID, digest=DIGEST)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return open_table(tmp_path_factory.mktemp("lut"), MIDDLE)


@pytest.fixture(scope="module")
def late_table(tmp_path_factory):
    return open_table(tmp_path_factory.mktemp("lut_late"), LATE)


@pytest.fixture(scope="module")
def peaked(table, late_table):
    return {MIDDLE: table, LATE: late_table}


# Unreadable tables

def test_good_table_reads(tmp_path):
    store(tmp_path)
    arrays, meta = read(tmp_path)
    assert set(arrays) == set(lut.QUANTITIES)
    assert arrays["id"].shape == GRID.shape() == (4, 4, 5, 5, 7)
    assert meta["kit_hash"] == DIGEST
    assert meta["grid"]["finger_um"] == [0.3, 1.0, 2.0, 5.0]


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
    store_metadata(tmp_path, "{device: sg13_lv_nmos")
    with pytest.raises(lut.LutError, match=f"{TABLE}: its metadata can't be read"):
        read(tmp_path)


def test_metadata_that_is_a_list_fails(tmp_path):
    store_metadata(tmp_path, json.dumps([lut.metadata(REQUEST, GRID, DIGEST)]))
    with pytest.raises(lut.LutError, match=f"{TABLE}: its metadata is not a table of fields"):
        read(tmp_path)


def test_metadata_without_grid_fails(tmp_path):
    meta = lut.metadata(REQUEST, GRID, DIGEST)
    del meta["grid"]
    store_metadata(tmp_path, json.dumps(meta))
    with pytest.raises(lut.LutError, match=f"{TABLE}: its metadata has no grid"):
        read(tmp_path)


def test_metadata_with_a_grid_that_is_a_list_fails(tmp_path):
    store_metadata(tmp_path, json.dumps(lut.metadata(REQUEST, GRID, DIGEST) | {"grid": [GRID.as_dict()]}))
    with pytest.raises(lut.LutError, match=f"{TABLE}: its metadata has no grid"):
        read(tmp_path)


# Metadata against the request

UNITS = lut.metadata(REQUEST, GRID, DIGEST)["units"]
PARTS = lut.metadata(REQUEST, GRID, DIGEST)["ngspice"]


@pytest.mark.parametrize("field, value", [("process", "ss"), ("temp", 85.0), ("device", "sg13_lv_pmos"),
                                          ("kit_hash", "f" * 64), ("kit", "nokit"),
                                          ("generator", "fracdelay_sizer 0.0.1, table format 1"),
                                          ("units", UNITS | {"id": "A"}),
                                          ("units", UNITS | {"finger_um": "m"}),
                                          ("ngspice", PARTS | {"cgg": ["cgg", "cgsol"]}),
                                          ("section", "mos_ss"),
                                          ("axes", ["length_um", "finger_um", "vsb", "vds", "vgs"])])
def test_metadata_mismatch_fails(tmp_path, field, value):
    store(tmp_path, **{field: value})
    # The metadata is stored with sorted keys
    shown = repr(json.loads(json.dumps(value, sort_keys=True)))
    with pytest.raises(lut.LutError, match=f"{TABLE}: {field} is {re.escape(shown)}, the request needs"):
        read(tmp_path)


@pytest.mark.parametrize("axis, change", [("finger_um", {"fingers_um": (0.3, 1.0, 2.0, 4.0)}),
                                          ("finger_um", {"fingers_um": (0.3, 0.5, 1.0, 2.0, 5.0)}),
                                          ("length_um", {"lengths_um": (0.13, 0.5, 1.0, 4.0)}),
                                          ("vsb", {"vsb": (0.0, 0.1, 0.2, 0.3, 0.4)}),
                                          ("vds", {"vds": ((0.1, 0.3, 0.2), (0.6, 1.5, 0.3))}),
                                          ("vgs", {"vgs": ((0.0, 0.4, 0.1), (0.5, 1.4, 0.3))})])
def test_table_of_another_grid_fails(tmp_path, axis, change):
    store(tmp_path, grid=dataclasses.replace(GRID, **change))
    with pytest.raises(lut.LutError, match=f"{TABLE}: its {axis} axis differs"):
        read(tmp_path)


def test_table_of_another_finger_axis_than_the_tool_fails(tmp_path):
    # The axes are compared before the arrays, so the small arrays stand in for the tool's
    store(tmp_path, model(), grid=dataclasses.replace(lut.GRID, fingers_um=(0.3, 0.5, 1.0, 2.0, 4.0)))
    with pytest.raises(lut.LutError, match=f"{TABLE}: its finger_um axis differs from the grid that the tool uses"):
        lut.read(REQUEST, tmp_path, digest=DIGEST)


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
    with pytest.raises(lut.LutError, match=rf"{TABLE}: gm has shape \(4, 4, 5, 5, 6\)"):
        read(tmp_path)


def test_nan_in_array_fails(tmp_path):
    arrays = model()
    arrays["cgd"][3, 1, 2, 3, 4] = np.nan
    store(tmp_path, arrays)
    with pytest.raises(lut.LutError, match=f"{TABLE}: cgd holds values that are not finite"):
        read(tmp_path)


# Grid bounds

BIAS = {"finger_um": 1.0, "length_um": 1.0, "vgs": 0.6, "vds": 0.6, "vsb": 0.3}
ENDS = [(axis, end) for axis in lut.AXES for end in (0, 1)]


def unit(axis):
    return "um" if axis.endswith("_um") else "V"


@pytest.mark.parametrize("axis, value", [("finger_um", 0.299), ("finger_um", 5.001), ("length_um", 0.129),
                                         ("length_um", 8.001), ("vgs", -0.001), ("vgs", 1.401), ("vds", 1.201),
                                         ("vsb", -0.001), ("vsb", 0.601), ("vds", 0.099), ("vds", 0.0),
                                         ("vgs", math.nan), ("finger_um", math.inf), ("length_um", 0.0)])
def test_query_outside_the_grid_fails(table, axis, value):
    with pytest.raises(lut.LutError, match=rf"{TABLE}: {axis} = {value:g} {unit(axis)} is outside the grid"):
        table.at(**BIAS | {axis: value})


@pytest.mark.parametrize("axis, value", [("finger_um", 0.301), ("finger_um", 4.999), ("length_um", 0.131),
                                         ("length_um", 7.999), ("vgs", 0.001), ("vgs", 1.399), ("vds", 0.101),
                                         ("vds", 1.199), ("vsb", 0.001), ("vsb", 0.599)])
def test_query_just_inside_the_grid_passes(table, axis, value):
    values = table.at(**BIAS | {axis: value})
    expected = analytic(**BIAS | {axis: value})
    for name in lut.QUANTITIES:
        assert float(values[name]) == pytest.approx(expected[name], rel=1e-6)


def test_bounds_are_the_first_and_last_value_of_every_axis(table):
    assert table.bounds == {"finger_um": (0.3, 5.0), "length_um": (0.13, 8.0), "vsb": (0.0, 0.6), "vds": (0.1, 1.2),
                            "vgs": (0.0, 1.4)}


@pytest.mark.parametrize("axis, end", ENDS)
def test_just_inside_the_slack_past_the_end_is_clipped(table, axis, end):
    edge = table.bounds[axis][end]
    past = edge + (0.5e-9 if end else -0.5e-9)
    assert past != edge
    assert float(table.check(axis, past)) == edge
    values, at_edge = table.at(**BIAS | {axis: past}), table.at(**BIAS | {axis: edge})
    for name in lut.QUANTITIES:
        assert float(values[name]) == float(at_edge[name])


@pytest.mark.parametrize("axis, end", ENDS)
def test_just_past_the_slack_fails(table, axis, end):
    edge = table.bounds[axis][end]
    with pytest.raises(lut.LutError, match=rf"{TABLE}: {axis} = .* {unit(axis)} is outside the grid"):
        table.check(axis, edge + (2e-9 if end else -2e-9))
    with pytest.raises(lut.LutError, match=rf"{axis} = .* is outside the grid"):
        table.at(**BIAS | {axis: edge + (2e-9 if end else -2e-9)})


@pytest.mark.parametrize("position", [0, 1, 2])
def test_array_query_with_one_point_outside_names_it(table, position):
    vds = np.array([0.4, 0.7, 1.0])
    vds[position] = 1.25
    with pytest.raises(lut.LutError, match=rf"{TABLE}: vds = 1.25 V is outside the grid, 0.1 to 1.2 V"):
        table.at(1.0, 0.5, 0.6, vds)


def test_array_query_names_the_first_point_outside(table):
    with pytest.raises(lut.LutError, match=r"finger_um = 0.2 um is outside the grid, 0.3 to 5 um"):
        table.at(np.array([1.0, 0.2, 6.0]), 0.5, 0.6, 0.6)
    with pytest.raises(lut.LutError, match=r"finger_um = 6 um is outside the grid, 0.3 to 5 um"):
        table.at(np.array([1.0, 6.0, 0.2]), 0.5, 0.6, 0.6)


# Lookups

def test_lookup_at_a_grid_point_returns_the_stored_values(table):
    stored = {name: model()[name].astype(np.float32).astype(float) for name in lut.QUANTITIES}
    values = table.at(2.0, 0.5, 0.5, 0.9, 0.15)
    for name in lut.QUANTITIES:
        assert values[name].shape == ()
        assert float(values[name]) == pytest.approx(stored[name][2, 1, 1, 3, 3], rel=1e-9)

    vgs = GRID.axis("vgs")[1:7].reshape(2, 3)
    values = table.at(2.0, 0.5, vgs, 0.9, 0.15)
    for name in lut.QUANTITIES:
        assert values[name].shape == (2, 3)
        np.testing.assert_allclose(values[name], stored[name][2, 1, 1, 3, 1:7].reshape(2, 3), rtol=1e-9)

    fingers = np.array(GRID.fingers_um)
    values = table.at(fingers, 0.5, 0.5, 0.9, 0.15)
    for name in lut.QUANTITIES:
        np.testing.assert_allclose(values[name], stored[name][:, 1, 1, 3, 3], rtol=1e-9)


def test_lookup_between_grid_points_follows_the_model(table):
    # The finger axis is interpolated on log W, where the model is quadratic. A spline on W would miss ln id by
    # 0.23 at 3.3 um.
    finger_um = np.array([0.4, 1.5, 3.3])
    length_um = np.array([0.17, 0.8, 2.5])
    vgs, vds, vsb = np.array([0.13, 0.77, 1.31]), np.array([0.21, 0.66, 1.05]), np.array([0.07, 0.33, 0.52])
    values = table.at(finger_um, length_um, vgs, vds, vsb)
    expected = analytic(finger_um, length_um, vgs, vds, vsb)
    for name in lut.QUANTITIES:
        np.testing.assert_allclose(values[name], expected[name], rtol=1e-6, err_msg=name)
    np.testing.assert_allclose(table.gm_id(finger_um, length_um, vgs, vds, vsb), PEAK * np.exp(-(vgs - MIDDLE) ** 2),
                               rtol=1e-6)


def test_current_per_um_by_hand(table):
    # At W = e um, L = 1 um, VGS = VSB = 0 and VDS = 0.1 V, ln(id / 1 nA) = 0.2 - 0.1 + 0.05 - 0.002
    assert float(table.at(math.e, 1.0, 0.0, 0.1, 0.0)["id"]) == pytest.approx(
        1e-9 * math.exp(0.2 - 0.1 + 0.05 - 0.002), rel=1e-6)


def expected_vgs(gm_id, center=MIDDLE):
    return center + math.sqrt(math.log(PEAK / gm_id))


@pytest.mark.parametrize("gm_id", [23.0, 20.0, 10.0])
def test_vgs_at_inverts_gm_id(table, gm_id):
    assert table.vgs_at(gm_id, 2.0, 0.5, 0.6, 0.15) == pytest.approx(expected_vgs(gm_id), abs=1e-6)


def test_vgs_at_takes_the_root_above_the_peak(table, late_table):
    # 23 /V is met at 0.111 V and 0.689 V on the middle peak, 24 /V at 0.898 V and 1.302 V on the late one
    assert math.sqrt(math.log(PEAK / 23.0)) == pytest.approx(0.2888, abs=1e-4)
    assert table.vgs_at(23.0, 1.0, 0.5, 0.6) == pytest.approx(0.6888, abs=1e-4)
    assert table.vgs_at(23.0, 1.0, 0.5, 0.6) == pytest.approx(expected_vgs(23.0), abs=1e-6)
    assert late_table.vgs_at(24.0, 1.0, 0.5, 0.6) == pytest.approx(expected_vgs(24.0, LATE), abs=1e-6)


def grid_peak(table):
    curve = table.gm_id(1.0, 0.5, GRID.axis("vgs"), 0.6)
    return float(curve.max()), float(GRID.axis("vgs")[np.argmax(curve)])


@pytest.mark.parametrize("center", [MIDDLE, LATE])
def test_vgs_at_the_peak(peaked, center):
    chosen = peaked[center]
    largest, vgs = grid_peak(chosen)
    assert largest == pytest.approx(PEAK, rel=1e-6) and vgs == center
    assert chosen.vgs_at(largest, 1.0, 0.5, 0.6) == center


@pytest.mark.parametrize("center", [MIDDLE, LATE])
def test_vgs_at_just_below_the_peak(peaked, center):
    # 0.04 % below the peak the two roots lie 20 mV either side of it
    chosen = peaked[center]
    largest, _ = grid_peak(chosen)
    gm_id = largest * (1 - 4e-4)
    assert chosen.vgs_at(gm_id, 1.0, 0.5, 0.6) == pytest.approx(center + math.sqrt(-math.log(1 - 4e-4)), abs=1e-5)
    assert chosen.vgs_at(gm_id, 1.0, 0.5, 0.6) == pytest.approx(center + 0.02, abs=1e-5)


@pytest.mark.parametrize("center", [MIDDLE, LATE])
def test_vgs_at_just_above_the_peak_fails(peaked, center):
    chosen = peaked[center]
    largest, _ = grid_peak(chosen)
    with pytest.raises(lut.LutError, match=f"{TABLE}: gm/ID .* /V is above the largest, 25 /V, at W 1 um, L 0.5 um"):
        chosen.vgs_at(largest * (1 + 1e-6), 1.0, 0.5, 0.6)


def test_vgs_at_above_the_peak_fails(table):
    with pytest.raises(lut.LutError, match=f"{TABLE}: gm/ID 30 /V is above the largest, 25 /V, "
                                           "at W 2 um, L 0.5 um, VDS 0.6 V, VSB 0 V"):
        table.vgs_at(30.0, 2.0, 0.5, 0.6)


def test_vgs_at_below_the_smallest_fails(table):
    # 25 exp(-1) at 1.4 V
    with pytest.raises(lut.LutError, match=f"{TABLE}: gm/ID 9 /V is below the smallest, 9.2 /V, "
                                           "on the vgs axis up to 1.4 V at W 2 um"):
        table.vgs_at(9.0, 2.0, 0.5, 0.6)


def test_smallest_is_the_least_above_the_peak_where_the_curve_rises_again(table, monkeypatch):
    # peak at 0.4 V, least 13 /V on the grid at 1.1 V, back to 16 /V at 1.4 V
    monkeypatch.setattr(table, "gm_id", lambda finger, length, vgs, vds, vsb=0.0:
                        np.where(np.asarray(vgs) < 1.0, 30 - 18 * (np.asarray(vgs) - 0.4) / 0.6,
                                 12 + 10 * (np.asarray(vgs) - 1.0)))
    with pytest.raises(lut.LutError, match="gm/ID 11 /V is below the smallest, 13 /V"):
        table.vgs_at(11.0, 1.0, 0.5, 0.6)


def test_vgs_at_met_only_below_the_peak_fails(late_table):
    # The late peak's curve falls to 7.46 /V at 0 V but only to 22.8 /V at 1.4 V, and 20 /V lies between
    with pytest.raises(lut.LutError, match=f"{TABLE}: gm/ID 20 /V is below the smallest, 22.8 /V"):
        late_table.vgs_at(20.0, 1.0, 0.5, 0.6)


@pytest.mark.parametrize("center", [MIDDLE, LATE])
def test_vgs_at_either_side_of_the_smallest(peaked, center):
    chosen = peaked[center]
    smallest = float(chosen.gm_id(1.0, 0.5, 1.4, 0.6))
    assert smallest == pytest.approx(PEAK * math.exp(-(1.4 - center) ** 2), rel=1e-6)
    vgs = chosen.vgs_at(smallest * (1 + 1e-6), 1.0, 0.5, 0.6)
    assert 1.4 - 1e-5 < vgs < 1.4
    with pytest.raises(lut.LutError, match="is below the smallest"):
        chosen.vgs_at(smallest * (1 - 1e-6), 1.0, 0.5, 0.6)


def test_design_figures(table):
    point = table.design(10.0, 2.0, 0.5, 0.6, 0.15)
    vgs = expected_vgs(10.0)
    expected = analytic(2.0, 0.5, vgs, 0.6, 0.15)
    assert set(point) == set(lut.FIGURES)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-6)
    assert point["gm_id"] == pytest.approx(10.0, rel=1e-6)
    assert point["id_per_um"] == pytest.approx(expected["id"], rel=1e-6)
    assert point["ft_hz"] == pytest.approx(expected["gm"] / (2 * math.pi * expected["cgg"]), rel=1e-6)
    assert point["ft_hz"] == pytest.approx(point["gm_per_um"] / (2 * math.pi * point["cgg_per_um"]), rel=1e-12)
    assert point["gm_gds"] == pytest.approx(expected["gm"] / expected["gds"], rel=1e-6)
    assert point["gm_gds"] == pytest.approx(point["gm_per_um"] / point["gds_per_um"], rel=1e-12)
    assert point["vth"] == pytest.approx(expected["vth"], rel=1e-6)


def test_design_figures_by_hand(table):
    # At 10 /V, L = 1 um, W = 1 um, VDS = 0.5 V and VSB = 0, gm/gds is 10 / (0.05 exp(-0.5)) = 329.7 and
    # cgg is (2 + 0.5 VGS + 0.05) fF with VGS = 0.4 + sqrt(ln 2.5)
    point = table.design(10.0, 1.0, 1.0, 0.5)
    assert point["gm_gds"] == pytest.approx(329.74, rel=1e-4)
    vgs = 0.4 + math.sqrt(math.log(2.5))
    assert point["cgg_per_um"] == pytest.approx((2 + 0.5 * vgs + 0.05) * 1e-15, rel=1e-6)


def test_lookups_default_to_no_body_bias(table):
    assert table.design(10.0, 1.0, 0.5, 0.6) == table.design(10.0, 1.0, 0.5, 0.6, vsb=0.0)
    assert table.design(10.0, 1.0, 0.5, 0.6) != table.design(10.0, 1.0, 0.5, 0.6, vsb=0.3)
    assert table.vgs_at(10.0, 1.0, 0.5, 0.6) == table.vgs_at(10.0, 1.0, 0.5, 0.6, 0.0)
    assert float(table.gm_id(1.0, 0.5, 0.7, 0.6)) == float(table.gm_id(1.0, 0.5, 0.7, 0.6, 0.0))
    default, explicit = table.at(1.0, 0.5, 0.7, 0.6), table.at(1.0, 0.5, 0.7, 0.6, 0.0)
    assert all(float(default[name]) == float(explicit[name]) for name in lut.QUANTITIES)


# Spline solver

def test_tensor_spline_matches_scipy():
    generator = np.random.default_rng(7)
    points = tuple(np.sort(generator.uniform(0, 1, size)) for size in (4, 5, 6, 4, 5))
    values = generator.uniform(-1, 1, tuple(len(axis) for axis in points) + (2,))
    ours = lut.tensor_spline(points, values)
    reference = [RegularGridInterpolator(points, values[..., index], method="cubic",
                                         solver_args={"rtol": 1e-12, "atol": 1e-14}) for index in range(2)]
    queries = np.stack([generator.uniform(axis[0], axis[-1], 200) for axis in points], axis=-1)
    for index in range(2):
        np.testing.assert_allclose(ours(queries)[:, index], reference[index](queries), rtol=0, atol=1e-8)

    corners = np.stack(np.meshgrid(*points, indexing="ij"), axis=-1).reshape(-1, 5)
    np.testing.assert_allclose(ours(corners), values.reshape(-1, 2), rtol=0, atol=1e-8)


# Sweep results

# ngspice wraps these operating-point vectors in i() or v() by their unit
WRAPPED = {"ids": "i", "sfl": "v", "sid": "v", "vth": "v"}
KINDS = {"i": "current", "v": "voltage"}


def raw_bytes(vectors, fields=None, binary=True):
    """A raw file as ngspice writes it: header lines, the table of vectors, then the values point by point."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = {"Title": "* lookup table sweep for the tests", "Plotname": "DC transfer characteristic",
              "Flags": "real", "No. Variables": str(len(names)), "No. Points": str(points)} | (fields or {})
    lines = [f"{key}: {value}" for key, value in header.items() if value is not None]
    lines += ["Variables:"] + [f"\t{index}\t{name}\t{KINDS.get(name[0], 'notype')}" for index, name in enumerate(names)]
    values = np.stack([np.asarray(vectors[name], dtype=float) for name in names], axis=-1)
    if not binary:
        rows = [f"{point}\t" + "\n\t".join(f"{value:.15e}" for value in row) for point, row in enumerate(values)]
        return ("\n".join(lines + ["Values:"] + rows) + "\n").encode()
    return ("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes()


def sweep_vectors(device="sg13_lv_nmos", drain_piece=1, gate_piece=1, sign=None):
    """Vectors of one piece. Every operating value encodes its point, length and place in lut.OPERATING as
    1000 point + 100 length + place, so a misplaced one shows."""
    sign = lut.polarity(device) if sign is None else sign
    vgs, vds = lut.piece_values(GRID.vgs[gate_piece]), lut.piece_values(GRID.vds[drain_piece])
    points = np.arange(len(vgs) * len(vds))
    vectors = {"v(v-sweep)": sign * np.tile(vgs, len(vds))}
    for length in range(len(GRID.lengths_um)):
        # ngspice lists them by name
        for name in sorted(lut.OPERATING):
            vector = f"@n.xl{length}.{lut.model(device)}[{name}]"
            if name in WRAPPED:
                vector = f"{WRAPPED[name]}({vector})"
            vectors[vector] = 1000.0 * points + 100 * length + lut.OPERATING.index(name)
    vectors["v(d)"] = sign * np.repeat(vds, len(vgs))
    vectors["v(g)"] = sign * np.tile(vgs, len(vds))
    return vectors


def write_sweep(folder, vectors, fields=None, binary=True):
    folder.mkdir(exist_ok=True)
    path = folder / "sweep_0_3.raw"
    path.write_bytes(raw_bytes(vectors, fields, binary))
    return path


def test_raw_file_is_read_point_by_point(tmp_path):
    path = write_sweep(tmp_path, {"v(v-sweep)": [0.0, 0.5, 1.0], "i(@n.xl0.nsg13_lv_nmos[ids])": [1.0, 2.0, 3.0],
                                  "v(@n.xl0.nsg13_lv_nmos[vth])": [0.4, 0.5, 0.6]})
    vectors = ngspice.read_raw(path)
    assert list(vectors) == ["v(v-sweep)", "@n.xl0.nsg13_lv_nmos[ids]", "@n.xl0.nsg13_lv_nmos[vth]"]
    assert vectors["@n.xl0.nsg13_lv_nmos[ids]"].tolist() == [1.0, 2.0, 3.0]
    assert vectors["@n.xl0.nsg13_lv_nmos[vth]"][2] == 0.6


def test_sweep_is_read_on_length_vds_vgs(tmp_path):
    planes = lut.read_sweep(write_sweep(tmp_path, sweep_vectors()), GRID, REQUEST.device, 1, 1)
    assert set(planes) == set(lut.QUANTITIES)
    # piece 1 of VDS is 0.6, 0.9 and 1.2 V, piece 1 of VGS is 0.5, 0.8, 1.1 and 1.4 V
    assert planes["id"].shape == (4, 3, 4)
    assert len(lut.OPERATING) == 14
    # gds (place 2) of length 2 at VDS 0.9 V and VGS 1.4 V is point 1 * 4 + 3
    assert planes["gds"][2, 1, 3] == 7000 + 200 + 2
    # id is read through its i() wrapper, vth through v()
    assert planes["id"][0, 0, 1] == 1000.0
    assert planes["vth"][3, 2, 3] == 11000 + 300 + 4
    # cgg adds the intrinsic value and both overlaps, places 5, 6 and 7, of length 1 at VDS 1.2 V and VGS 0.5 V
    assert [lut.OPERATING.index(name) for name in ("cgg", "cgsol", "cgdol")] == [5, 6, 7]
    assert planes["cgg"][1, 2, 0] == 3 * 8000 + 3 * 100 + 5 + 6 + 7


def test_first_pieces_are_read(tmp_path):
    path = write_sweep(tmp_path, sweep_vectors(drain_piece=0, gate_piece=0))
    planes = lut.read_sweep(path, GRID, REQUEST.device, 0, 0)
    assert planes["id"].shape == (4, 2, 3)
    assert planes["gm"][3, 1, 2] == 5000 + 300 + 1


def test_pmos_sweep_is_read_with_negative_sign(tmp_path):
    path = write_sweep(tmp_path / "pmos", sweep_vectors("sg13_lv_pmos"))
    planes = lut.read_sweep(path, GRID, "sg13_lv_pmos", 1, 1)
    expected = lut.read_sweep(write_sweep(tmp_path / "nmos", sweep_vectors()), GRID, REQUEST.device, 1, 1)
    for name in lut.QUANTITIES:
        np.testing.assert_array_equal(planes[name], expected[name])

    path = write_sweep(tmp_path / "negative", sweep_vectors(sign=-1))
    with pytest.raises(lut.LutError, match="gate voltages are not the grid's vgs"):
        lut.read_sweep(path, GRID, REQUEST.device, 1, 1)
    with pytest.raises(lut.LutError, match=r"has no vector @n.xl0.nsg13_lv_pmos\[ids\]"):
        lut.read_sweep(write_sweep(tmp_path / "nmos", sweep_vectors()), GRID, "sg13_lv_pmos", 1, 1)


@pytest.mark.parametrize("vector, quantity", [("v(g)", "gate voltages are not the grid's vgs"),
                                              ("v(d)", "drain voltages are not the grid's vds")])
@pytest.mark.parametrize("offset", [0.9e-6, -0.9e-6, 1.1e-6, -1.1e-6])
@pytest.mark.parametrize("device", lut.DEVICES)
def test_swept_voltage_within_a_microvolt(tmp_path, vector, quantity, offset, device):
    vectors = sweep_vectors(device)
    vectors[vector][5] += offset
    path = write_sweep(tmp_path, vectors)
    if abs(offset) < 1e-6:
        planes = lut.read_sweep(path, GRID, device, 1, 1)
        assert planes["gm"][0, 1, 1] == 5001
    else:
        with pytest.raises(lut.LutError, match=f"sweep_0_3.raw: the {quantity}"):
            lut.read_sweep(path, GRID, device, 1, 1)


def drop_vector(name, vectors):
    return {key: value for key, value in vectors.items() if key != name}


def set_value(name, value, vectors):
    vectors[name][4] = value
    return vectors


@pytest.mark.parametrize("change, message", [
    (partial(drop_vector, "v(g)"), r"has no vector v\(g\)"),
    (partial(drop_vector, "v(d)"), r"has no vector v\(d\)"),
    (partial(drop_vector, "v(@n.xl3.nsg13_lv_nmos[sfl])"), r"has no vector @n.xl3.nsg13_lv_nmos\[sfl\]"),
    (partial(drop_vector, "@n.xl1.nsg13_lv_nmos[cjd]"), r"has no vector @n.xl1.nsg13_lv_nmos\[cjd\]"),
    (partial(set_value, "@n.xl2.nsg13_lv_nmos[gm]", math.nan), "holds values that are not finite"),
    (partial(set_value, "i(@n.xl0.nsg13_lv_nmos[ids])", math.inf), "holds values that are not finite"),
])
def test_bad_sweep_fails(tmp_path, change, message):
    path = write_sweep(tmp_path, change(sweep_vectors()))
    with pytest.raises(lut.LutError, match=f"sweep_0_3.raw {message}"):
        lut.read_sweep(path, GRID, REQUEST.device, 1, 1)


def test_sweep_of_another_piece_fails(tmp_path):
    path = write_sweep(tmp_path, sweep_vectors(drain_piece=0, gate_piece=1))
    with pytest.raises(lut.LutError, match="sweep_0_3.raw holds 8 points, not 12"):
        lut.read_sweep(path, GRID, REQUEST.device, 1, 1)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(lut.LutError, match="sweep result: raw file .*sweep_0_3.raw is missing"):
        lut.read_sweep(tmp_path / "sweep_0_3.raw", GRID, REQUEST.device, 1, 1)


def test_sweep_in_ascii_fails(tmp_path):
    path = write_sweep(tmp_path, sweep_vectors(), binary=False)
    assert b"Values:\n0\t" in path.read_bytes()
    with pytest.raises(lut.LutError, match="sweep_0_3.raw is not a binary raw file"):
        lut.read_sweep(path, GRID, REQUEST.device, 1, 1)


def test_sweep_that_is_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "sweep_0_3.raw"
    path.write_bytes(np.random.default_rng(2).bytes(3000).replace(b"Binary:\n", b""))
    with pytest.raises(lut.LutError, match="sweep_0_3.raw is not a binary raw file"):
        lut.read_sweep(path, GRID, REQUEST.device, 1, 1)


@pytest.mark.parametrize("fields, message", [({"No. Points": "twelve"}, "has a garbled header"),
                                             ({"No. Variables": None}, "has a garbled header"),
                                             ({"No. Points": None}, "has a garbled header"),
                                             ({"Flags": None}, "has a garbled header"),
                                             ({"Flags": "complex"}, "holds complex values, not real ones"),
                                             ({"No. Variables": "0"}, "holds no vectors"),
                                             ({"No. Variables": "58"}, "names 59 of its 58 vectors"),
                                             ({"No. Points": "13"}, "holds 5664 bytes of values, not 6136")])
def test_garbled_sweep_header_fails(tmp_path, fields, message):
    path = write_sweep(tmp_path, sweep_vectors(), fields)
    with pytest.raises(lut.LutError, match=f"sweep_0_3.raw {message}"):
        lut.read_sweep(path, GRID, REQUEST.device, 1, 1)


@pytest.mark.parametrize("change", [-1, -8, -8 * 59, 1, 8])
def test_value_block_of_another_length_fails(tmp_path, change):
    # 59 vectors of 12 points, cut short or with bytes to spare
    path = write_sweep(tmp_path, sweep_vectors())
    content = path.read_bytes()
    path.write_bytes(content[:change] if change < 0 else content + bytes(change))
    with pytest.raises(lut.LutError, match=f"sweep_0_3.raw holds {5664 + change} bytes of values, not 5664"):
        lut.read_sweep(path, GRID, REQUEST.device, 1, 1)


# Decks

def test_deck_runs_the_pieces_in_the_order_they_are_read():
    pmos = lut.Request("sg13_lv_pmos", "ss", 85.0)
    text = lut.deck(pmos, 2.0, GRID, folder=Path("/kit"))
    assert "w=2u l=0.13u" in text and "w=2u l=8u" in text
    sweeps = re.findall(r"^dc vg (\S+) (\S+) (\S+) vd (\S+) (\S+) (\S+)$", text, re.M)
    files = re.findall(r"^write (\S+)$", text, re.M)
    order = lut.sweep_pieces(GRID)
    assert len(sweeps) == len(files) == len(GRID.vsb) * len(order) == 20
    for number, ((drain, gate), numbers) in enumerate(zip(order * len(GRID.vsb), sweeps)):
        assert [-float(value) for value in numbers] == [*GRID.vgs[gate], *GRID.vds[drain]]
        assert files[number] == f"sweep_{number // len(order)}_{number % len(order)}.raw"


# Kit identity

def fake_kit(root, section="mos_tt", include="sg13g2_moslv_mod.lib", osdi="psp103.osdi"):
    folder = root / kit.KIT
    models = kit.models(folder)
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(f"* corners\n.LIB {section}\n  .param p = 1\n  .include {include}\n"
                                            f".ENDL {section}\n.LIB mos_ss\n  .include missing.lib\n.ENDL mos_ss\n")
    (models / "sg13g2_moslv_mod.lib").write_text(".include 'sg13g2_moslv_psp.lib'\n")
    (models / "sg13g2_moslv_psp.lib").write_text(".model psp nmos level=103\n.include sg13g2_moslv_mod.lib\n")
    (folder / "libs.tech" / "ngspice" / "osdi").mkdir()
    (folder / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi").write_bytes(b"\0osdi")
    kit.spiceinit(folder).write_text(f"* init\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/{osdi}'\n")
    return folder


def test_model_files_of_a_section(tmp_path):
    folder = fake_kit(tmp_path)
    models = kit.models(folder)
    assert lut.model_files(folder, "mos_tt") == [models / "cornerMOSlv.lib", models / "sg13g2_moslv_mod.lib",
                                                 models / "sg13g2_moslv_psp.lib",
                                                 folder / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"]


def test_missing_model_section_fails(tmp_path):
    folder = fake_kit(tmp_path, section="mos_typ")
    with pytest.raises(lut.LutError, match="cornerMOSlv.lib has no section mos_tt"):
        lut.model_files(folder, "mos_tt")


@pytest.mark.parametrize("section, missing", [("mos_tt", "sg13g2_moslv_stat.lib"), ("mos_ss", "missing.lib")])
def test_missing_included_model_file_fails(tmp_path, section, missing):
    folder = fake_kit(tmp_path, include="sg13g2_moslv_stat.lib")
    with pytest.raises(lut.LutError, match=f"{missing}, included by the kit's models, is missing"):
        lut.model_files(folder, section)


def test_missing_osdi_file_fails(tmp_path):
    folder = fake_kit(tmp_path, osdi="psp103_nqs.osdi")
    path = re.escape(str(folder / "libs.tech" / "ngspice" / "osdi" / "psp103_nqs.osdi"))
    with pytest.raises(lut.LutError, match=rf"{path}, loaded by the kit's .spiceinit, is missing"):
        lut.model_files(folder, "mos_tt")


def test_kit_hash_follows_an_included_file(tmp_path, monkeypatch):
    folder = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    before = lut.kit_hash()
    assert re.fullmatch("[0-9a-f]{64}", before) and lut.kit_hash() == before
    (kit.models(folder) / "sg13g2_moslv_psp.lib").write_text(".model psp nmos level=103 \n")
    assert lut.kit_hash() != before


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


def test_build_writes_a_table_that_loads(tmp_path, monkeypatch):
    grid = lut.Grid(vgs=((0.3, 0.6, 0.3), (0.9, 1.2, 0.3)), vds=((0.3, 0.6, 0.3), (0.9, 1.2, 0.3)),
                    vsb=(0.0, 0.2, 0.4, 0.6), lengths_um=(0.13, 0.5, 1.0, 4.0), fingers_um=(0.3, 1.0, 2.0, 5.0))
    monkeypatch.setattr(lut, "requests", lambda limits_path: [REQUEST])
    stream = io.StringIO()
    built, kept = lut.build(ROOT / "signoff" / "vtc.limits.toml", tmp_path, jobs=1, grid=grid, stream=stream)
    assert built == [lut.table_path(tmp_path, REQUEST)] and kept == 0
    assert stream.getvalue().splitlines()[-1].startswith("lut [" + "#" * 30 + "] 4/4 sweeps")

    table = lut.load(REQUEST.device, REQUEST.process, REQUEST.temp, tmp_path, grid=grid)
    assert table.meta["grid"] == grid.as_dict()
    assert table.arrays["id"].shape == (4, 4, 4, 4, 4)
    # The current rises with VGS everywhere, and the 5 um finger's slice is its own sweep
    assert np.all(np.diff(table.arrays["id"], axis=-1) > 0)
    direct = lut.sweep(REQUEST, 5.0, tmp_path / "direct", grid)
    for name in lut.QUANTITIES:
        np.testing.assert_array_equal(table.arrays[name][3], direct[name].astype(np.float32), err_msg=name)
    assert float(table.gm_id(5.0, 0.5, 0.6, 0.6)) == pytest.approx(table.arrays["gm"][3, 1, 0, 1, 1]
                                                                   / table.arrays["id"][3, 1, 0, 1, 1], rel=1e-9)

    assert lut.build(ROOT / "signoff" / "vtc.limits.toml", tmp_path, jobs=1, grid=grid, stream=stream) == ([], 1)


def failing_sweep(request, finger_um, folder, grid):
    raise lut.LutError(f"sweep of {finger_um:g} um failed")


def test_failed_sweep_stops_the_build(tmp_path, monkeypatch):
    grid = lut.Grid(vgs=((0.3, 0.6, 0.3), (0.9, 1.2, 0.3)), vds=((0.3, 0.6, 0.3), (0.9, 1.2, 0.3)),
                    vsb=(0.0, 0.2, 0.4, 0.6), lengths_um=(0.13, 0.5, 1.0, 4.0), fingers_um=(0.3, 1.0, 2.0, 5.0))
    monkeypatch.setattr(lut, "requests", lambda limits_path: [REQUEST])
    monkeypatch.setattr(lut, "sweep_finger", failing_sweep)
    with pytest.raises(lut.LutError, match="um failed"):
        lut.build(ROOT / "signoff" / "vtc.limits.toml", tmp_path, jobs=1, grid=grid, stream=io.StringIO())
    assert not lut.table_path(tmp_path, REQUEST).exists()


@pytest.mark.parametrize("change, message", [({"vgs": ((0.0, 0.5, 0.2),)}, "vgs piece 0 to 0.5 V in 0.2 V steps"),
                                             ({"vds": ((0.1, 0.3, 0.0),)}, "vds piece 0.1 to 0.3 V in 0 V steps"),
                                             ({"vds": ((0.1, 0.3, 0.1), (0.3, 0.6, 0.3))}, "the vds axis does not rise"),
                                             ({"fingers_um": (0.3, 2.0, 1.0, 5.0)}, "the finger_um axis does not rise")])
def test_grid_that_does_not_step_or_rise_fails(change, message):
    with pytest.raises(lut.LutError, match=message):
        dataclasses.replace(GRID, **change)


@pytest.mark.parametrize("last, steps", [(0.50000001, 3), (0.49999999, 3)])
def test_grid_piece_within_rounding_of_a_step_passes(last, steps):
    grid = dataclasses.replace(GRID, vgs=((0.2, last, 0.1),))
    assert len(grid.axis("vgs")) == steps + 1


# Default grid and progress

def test_default_grid_axes():
    grid = lut.GRID
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    assert vgs[0] == 0.0 and vgs[-1] == 1.26 and vds[0] == 0.02 and vds[-1] == 1.26
    assert np.all(np.diff(vgs) > 0) and np.all(np.diff(vds) > 0)
    # 20 mV steps from 0.16 to 0.7 V of VGS and up to 0.42 V of VDS, 40 and 60 mV above
    np.testing.assert_allclose(np.diff(vgs), [0.04] * 4 + [0.02] * 27 + [0.04] * 14, rtol=0, atol=1e-9)
    np.testing.assert_allclose(np.diff(vds), [0.02] * 20 + [0.06] * 14, rtol=0, atol=1e-9)
    assert 0.18 in vgs.tolist() and 0.7 in vgs.tolist() and 0.42 in vds.tolist() and 0.48 in vds.tolist()
    assert grid.axis("vsb").tolist() == [0.0, 0.15, 0.3, 0.45, 0.6]
    lengths = grid.axis("length_um")
    assert len(lengths) == 17 and lengths[0] == 0.13 and lengths[-1] == 8.0 and np.all(np.diff(lengths) > 0)
    assert grid.axis("finger_um").tolist() == [0.3, 0.5, 1.0, 2.0, 5.0]
    assert grid.shape() == (5, 17, 5, 35, 46)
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
        assert f" {done}/3 sweeps" in line


def test_build_refuses_no_workers(tmp_path):
    with pytest.raises(lut.LutError, match="--jobs must be at least 1, not 0"):
        lut.build(ROOT / "signoff" / "vtc.limits.toml", tmp_path, jobs=0, stream=io.StringIO())


# Command line

def test_lookup_prints_the_design_figures(tmp_path, capsys, monkeypatch):
    from fracdelay_sizer.__main__ import main

    # A table on the small test grid keeps the spline quick to build
    monkeypatch.setattr(lut, "load", partial(lut.load, grid=GRID, digest=DIGEST))
    store(tmp_path / "lut")
    command = ["--build", str(tmp_path), "lookup", "sg13_lv_nmos", "tt", "27", "--gm-id", "15"]
    assert main(command + ["--finger", "2", "--length", "0.5", "--vds", "0.6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(lut.FIGURES)
    assert float(printed["vgs"].split()[0]) == pytest.approx(expected_vgs(15.0), abs=1e-5)
    assert float(printed["id_per_um"].split()[0]) == pytest.approx(
        analytic(2.0, 0.5, expected_vgs(15.0), 0.6, 0.0)["id"], rel=1e-5)

    assert main(command + ["--finger", "2", "--length", "0.5", "--vds", "1.3"]) == 1
    assert "vds = 1.3 V is outside the grid" in capsys.readouterr().err
    assert main(command + ["--finger", "10", "--length", "0.5", "--vds", "0.6"]) == 1
    assert "finger_um = 10 um is outside the grid, 0.3 to 5 um" in capsys.readouterr().err
    assert main(["--build", str(tmp_path), "lookup", "sg13_lv_pmos", "tt", "27", "--gm-id", "15",
                 "--finger", "2", "--length", "0.5", "--vds", "0.6"]) == 1
    assert "sg13_lv_pmos_tt_27.npz is missing" in capsys.readouterr().err

    with pytest.raises(SystemExit) as stop:
        main(command + ["--length", "0.5", "--vds", "0.6"])
    assert stop.value.code == 2
    assert "--finger" in capsys.readouterr().err
