"""Pure parts of the lookup-table study and hand-check scripts."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import lut

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "runs" / "lut-interpolation" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = script("study")
hand = script("hand")
StudyError, CheckError = study.StudyError, hand.CheckError


# Drawn points

def test_drawn_points_keep_off_the_grid():
    points = study.draw(np.random.default_rng(1), 2000)
    for axis in lut.AXES:
        distance = np.abs(points[axis][:, None] - lut.GRID.axis(axis)[None, :]).min()
        # Rounding to 1 uV can land a point exactly OFF_GRID away, give or take float error
        assert distance >= study.OFF_GRID - 1e-12, axis
    assert points["vds"].min() >= study.VDS_MIN
    assert 0.3 <= points["finger_um"].min() and points["finger_um"].max() <= 5.0
    assert 0.13 <= points["length_um"].min() and points["length_um"].max() <= 8.0


@pytest.mark.parametrize("axis", ["length_um", "finger_um"])
def test_axis_drawn_from_the_grid_and_the_rest_off_it(axis):
    points = study.draw(np.random.default_rng(2), 400, on_grid=(axis,))
    assert set(points[axis]) == set(lut.GRID.axis(axis))
    for other in lut.AXES:
        if other != axis:
            distance = np.abs(points[other][:, None] - lut.GRID.axis(other)[None, :]).min()
            assert distance >= study.OFF_GRID - 1e-12, other


def test_widths_are_log_uniform():
    # Half of a log-uniform draw lies below the geometric mean, sqrt(0.3 * 5) = 1.22 um; a uniform draw would put
    # (1.22 - 0.3) / 4.7 = 20 % there
    widths = study.draw(np.random.default_rng(4), 4000)["finger_um"]
    assert np.mean(widths < np.sqrt(0.3 * 5.0)) == pytest.approx(0.5, abs=0.03)


@pytest.mark.parametrize("count", [1, 99, 1000])
def test_same_seed_draws_the_same_points(count):
    first, second, other = (study.draw(np.random.default_rng(seed), count) for seed in (5, 5, 6))
    for axis in lut.AXES:
        assert len(first[axis]) == count
        assert np.array_equal(first[axis], second[axis])
        assert not np.array_equal(first[axis], other[axis])


def test_unknown_axis_fails():
    with pytest.raises(StudyError, match="no axis 'width_um'"):
        study.draw(np.random.default_rng(3), 10, on_grid=("width_um",))


def test_empty_axis_fails():
    with pytest.raises(StudyError, match="no finger_um values"):
        study.draw(np.random.default_rng(3), 10, grid=lut.Grid(fingers_um=()))


def test_grid_too_dense_to_keep_off_fails():
    # VSB every 1 mV leaves no room OFF_GRID away from every value
    dense = lut.Grid(vsb=tuple(np.round(np.arange(601) * 0.001, 6)))
    with pytest.raises(StudyError, match="only 0 of 10 points kept off the grid"):
        study.draw(np.random.default_rng(3), 10, grid=dense)


def test_architecture_grid():
    grid = study.ARCHITECTURE_GRID
    # VGS 0 to 1.26 V in 20 mV, VDS 60 mV to 1.26 V in 60 mV
    assert grid.shape() == (5, 8, 5, 21, 64)
    assert grid.axis("vds")[[0, 1, -1]].tolist() == [0.06, 0.12, 1.26]
    assert grid.axis("vgs")[[0, 1, -1]].tolist() == [0.0, 0.02, 1.26]


# Deck

def test_deck_places_each_finger_at_its_own_bias():
    points = {"finger_um": np.array([0.4, 3.61]), "length_um": np.array([0.5, 2.0]), "vgs": np.array([0.55, 0.35]),
              "vds": np.array([0.3, 0.31]), "vsb": np.array([0.1, 0.0])}
    lines = study.deck(lut.Request("sg13_lv_pmos", "tt", 27.0), points).splitlines()
    assert "xp1 d1 g1 0 b1 sg13_lv_pmos w=3.610000u l=2.000000u ng=1 m=1" in lines
    assert "vg0 g0 0 -0.550000" in lines
    assert "vb0 b0 0 0.100000" in lines
    assert sum(line.startswith("let p1_") for line in lines) == len(study.COMPARED)


# Printed results

def printed(count, skip=None, extra=()):
    lines = ["Circuit: direct operating points", "Doing analysis at TEMP = 27.000000"]
    for index in reversed(range(count)):
        for offset, name in enumerate(study.COMPARED):
            if (index, name) != skip:
                lines.append(f"p{index}_{name} = {(index + 1) * 10.0 ** -(offset + 3):.9e}")
    return "\n".join(lines + list(extra)) + "\n"


def test_printed_values_land_in_point_order():
    values = study.parse(printed(3), 3)
    assert set(values) == set(study.COMPARED)
    assert values["id"] == pytest.approx([1e-3, 2e-3, 3e-3], rel=1e-12)
    assert values["cgg"] == pytest.approx([1e-6, 2e-6, 3e-6], rel=1e-12)


@pytest.mark.parametrize("text, reason", [
    (printed(2, skip=(1, "gds")), "no value of gds for point 1"),
    (printed(2, extra=["p0_id = 1.2.3e-6"]), "is not a number"),
    (printed(2, extra=["p0_vth = 0.41"]), "unexpected result"),
    (printed(2, extra=["p2_id = 1e-6"]), "unexpected result"),
    (printed(2, extra=["p1_gm = nan"]), "no value of gm for point 1"),
    ("", "no value of id for point 0"),
], ids=["missing", "unparsable", "unknown_quantity", "index_past_count", "nan", "empty"])
def test_bad_printed_results_fail(text, reason):
    with pytest.raises(StudyError, match=reason):
        study.parse(text, 2)


# Sizing region

# The current is a power of two, so gm / id gives back the chosen gm/ID exactly
CURRENT = 2.0**-20


@pytest.mark.parametrize("vds, gm_id, current, inside", [
    (study.VDS_MIN, 10.0, CURRENT, True),
    (study.VDS_MIN - 1e-3, 10.0, CURRENT, False),
    (0.5, 5.0, CURRENT, True),
    (0.5, 4.99, CURRENT, False),
    (0.5, 25.0, CURRENT, True),
    (0.5, 25.01, CURRENT, False),
    (0.5, 10.0, study.DENSITY_MIN, True),
    (0.5, 10.0, study.DENSITY_MIN * 0.999, False),
])
def test_region_bounds(vds, gm_id, current, inside):
    simulated = {"id": np.array([current]), "gm": np.array([gm_id * current])}
    assert study.in_region(simulated, {"vds": np.array([vds])}).tolist() == [inside]


def test_values_per_um_of_each_finger():
    # 2 uA in a 0.4 um finger is 5 uA/um, and 0.6 nA in a 0.5 um finger is 1.2 nA/um, inside the region
    points = {"finger_um": np.array([0.4, 0.5, 0.5]), "vds": np.array([0.5, 0.5, 0.5])}
    simulated = study.per_um({"id": np.array([2e-6, 0.6e-9, 0.4e-9]), "gm": np.array([2e-5, 6e-9, 4e-9])}, points)
    assert simulated["id"] == pytest.approx([5e-6, 1.2e-9, 0.8e-9], rel=1e-12)
    assert simulated["gm"] == pytest.approx([5e-5, 1.2e-8, 0.8e-8], rel=1e-12)
    assert study.in_region(simulated, points).tolist() == [True, True, False]


@pytest.mark.parametrize("vds, gm_id, current, leaking", [
    (0.5, 10.0, study.DENSITY_MIN * 0.999, True),
    (0.5, 10.0, study.DENSITY_MIN, False),
    (study.VDS_MIN - 1e-3, 10.0, study.DENSITY_MIN / 2, False),
    (0.5, 4.99, study.DENSITY_MIN / 2, False),
    (0.5, 25.01, study.DENSITY_MIN / 2, False),
    (0.5, -10.0, -study.DENSITY_MIN / 2, False),
])
def test_leakage_points(vds, gm_id, current, leaking):
    simulated = {"id": np.array([current]), "gm": np.array([gm_id * current])}
    assert study.leaking(simulated, {"vds": np.array([vds])}).tolist() == [leaking]


def test_missing_quantity_fails():
    simulated = {name: np.array([1e-6]) for name in study.COMPARED}
    with pytest.raises(KeyError):
        study.in_region({"id": simulated["id"]}, {"vds": np.array([0.5])})
    with pytest.raises(KeyError):
        study.errors({"id": simulated["id"]}, simulated)


# Errors and their summary

@pytest.mark.parametrize("factor, percent", [(1.01, 1.0), (0.99, 1.0), (2.0, 100.0)])
def test_error_in_percent(factor, percent):
    simulated = {name: np.array([3e-6, 7e-15]) for name in study.COMPARED}
    looked_up = {name: value * factor for name, value in simulated.items()}
    for name, error in study.errors(looked_up, simulated).items():
        assert error == pytest.approx([percent, percent], rel=1e-9), name


@pytest.mark.parametrize("error, index", [([5.0, 1.0, 2.0], 0), ([1.0, 2.0, 5.0], 2)], ids=["first", "last"])
def test_summary_finds_the_worst(error, index):
    assert study.summary(np.array(error)) == (2.0, 5.0, index)


@pytest.mark.parametrize("error", [[], [1.0, np.nan, 2.0], [1.0, np.inf]], ids=["empty", "nan", "inf"])
def test_summary_of_bad_errors_fails(error):
    with pytest.raises(StudyError, match="no finite errors"):
        study.summary(np.array(error))


# Goal

def rows_of(errors):
    return [(lut.Request("sg13_lv_nmos", "tt", 27.0), {name: np.array(errors.get(name, [0.01, 0.02, 0.03]))
                                                        for name in study.COMPARED}, None)]


@pytest.mark.parametrize("errors, found", [
    ({"gds": [0.01, 0.02, 1.0]}, ["worst gds of sg13_lv_nmos_tt_27 is 1.000 %"]),
    ({"gds": [0.01, 0.02, 0.999]}, []),
    ({"gds": [1.2, 0.02, 0.01]}, ["worst gds"]),
    ({"id": [0.0999, 0.0999, 0.0999]}, []),
    ({"id": [0.1, 0.1, 0.1]}, ["median id of sg13_lv_nmos_tt_27 is 0.1000 %"]),
    ({"cgg": [0.2, 0.3, 1.5]}, ["worst cgg", "median cgg"]),
], ids=["worst_at_goal", "worst_under", "worst_first", "median_under", "median_at_goal", "both"])
def test_goal_misses(errors, found):
    lines = study.misses(rows_of(errors), "set")
    assert len(lines) == len(found)
    for line, text in zip(lines, found):
        assert line.startswith("set: ") and text in line


def test_goal_of_bad_errors_fails():
    with pytest.raises(StudyError, match="no finite errors"):
        study.misses(rows_of({"gm": [0.01, np.nan]}), "set")


# Command line

def test_study_without_tables_fails(tmp_path, capsys):
    assert study.main(["--draws", "5", "--tables", str(tmp_path / "none"), "--workdir", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().err.startswith("error: table ")


def test_study_of_no_draws_fails(tmp_path):
    with pytest.raises(SystemExit):
        study.main(["--draws", "0", "--tables", str(tmp_path), "--workdir", str(tmp_path / "work")])


# Threshold by the largest slope

VDS = hand.THRESHOLD_VDS


def knee(vgs, start, slope, stop):
    return slope * np.clip(vgs - start, 0.0, stop - start)


# Equal slopes along the linear part differ here only by rounding, which happens to pick one well above the knee
@pytest.mark.parametrize("slope", [1e-4, 2e-4])
def test_threshold_of_a_linear_characteristic(slope):
    vgs = np.round(np.arange(241) * 0.005, 6)
    threshold = hand.max_slope_threshold(vgs, knee(vgs, 0.45, slope, 0.8), VDS)
    assert threshold == pytest.approx(0.45 - VDS / 2, abs=1e-9)


def test_threshold_with_exactly_equal_slopes():
    vgs = np.arange(256) / 256
    threshold = hand.max_slope_threshold(vgs, knee(vgs, 0.5, 2.0, 0.75), VDS)
    assert threshold == pytest.approx(0.5 - VDS / 2, abs=1e-9)


# Steepest slope at index 1, 2, 4 and 5 of seven points, with span 2
@pytest.mark.parametrize("current, allowed", [
    ([0, 2, 5, 6, 6, 6, 6], False),
    ([0, 0, 2, 5, 6, 6, 6], True),
    ([0, 0, 0, 1, 4, 6, 6], True),
    ([0, 0, 0, 0, 1, 4, 6], False),
], ids=["start_past", "start_inside", "end_inside", "end_past"])
def test_steepest_slope_near_the_ends(current, allowed):
    vgs = np.arange(7) * 0.01
    if allowed:
        assert np.isfinite(hand.max_slope_threshold(vgs, np.array(current) * 1e-6, VDS))
    else:
        with pytest.raises(CheckError, match="end of the sweep"):
            hand.max_slope_threshold(vgs, np.array(current) * 1e-6, VDS)


SWEEP = np.round(np.arange(41) * 0.02, 6)
RISE = knee(SWEEP, 0.3, 1e-4, 0.6)


def spoiled(values, index, value):
    values = values.copy()
    values[index] = value
    return values


@pytest.mark.parametrize("vgs, current", [
    pytest.param(SWEEP[:6], RISE[:6], id="short"),
    pytest.param(SWEEP, RISE[:-1], id="unequal"),
    pytest.param(SWEEP, spoiled(RISE, 10, np.nan), id="nan_current"),
    pytest.param(spoiled(SWEEP, 10, np.inf), RISE, id="inf_vgs"),
    pytest.param(SWEEP[::-1], RISE, id="falling_vgs"),
    pytest.param(spoiled(SWEEP, 10, SWEEP[9]), RISE, id="repeated_vgs"),
    pytest.param(SWEEP, 1e-9 * np.exp(SWEEP / 0.05), id="exponential"),
    pytest.param(SWEEP, 1e-6 * (1 - SWEEP), id="strictly_falling"),
    pytest.param(SWEEP, -RISE, id="falling_then_flat"),
    pytest.param(SWEEP, np.full(SWEEP.size, 3e-5), id="flat"),
])
def test_bad_characteristic_fails(vgs, current):
    with pytest.raises(CheckError):
        hand.max_slope_threshold(vgs, current, VDS)


# Unity crossing

FREQUENCY = np.logspace(6, 12, 301)


@pytest.mark.parametrize("unity", [1e9, 1.23e9, 1.01e6, 0.99e12], ids=["on_grid", "between", "first", "last"])
def test_unity_crossing_of_a_falling_gain(unity):
    assert hand.unity_crossing(FREQUENCY, unity / FREQUENCY) == pytest.approx(unity, rel=1e-6)


@pytest.mark.parametrize("unity", [1.01e12, 1e6, 1e5], ids=["never", "at_first", "below_first"])
def test_gain_without_a_crossing_fails(unity):
    with pytest.raises(CheckError, match="does not fall through 1"):
        hand.unity_crossing(FREQUENCY, unity / FREQUENCY)


def test_gain_with_a_nan_fails():
    gain = 1e9 / FREQUENCY
    gain[149] = np.nan
    with pytest.raises(CheckError):
        hand.unity_crossing(FREQUENCY, gain)


# Column files

def test_two_rows_of_columns_read(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("1e6 1000\n2e6 500\n")
    assert hand.read_columns(path, 2).tolist() == [[1e6, 1000.0], [2e6, 500.0]]


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [None, "", "1e6 1000\n2e6 loud\n", "1e6 1000 3\n2e6 500 3\n", "1e6 1000\n",
                                  "1e6 1000\n2e6 nan\n", "1e6 1000\n2e6\n"],
                         ids=["missing", "empty", "text", "three_columns", "one_row", "nan", "truncated"])
def test_bad_column_file_fails(tmp_path, text):
    path = tmp_path / "gain.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match="gain.txt"):
        hand.read_columns(path, 2)


# Local grid of the finger check

@pytest.mark.parametrize("device", lut.DEVICES)
def test_local_grid_around_the_finger_points(device):
    point = hand.FINGER_POINTS[device]
    grid = hand.local_grid(point)
    assert grid.fingers_um == lut.GRID.fingers_um
    position = lut.GRID.lengths_um.index(point["length_um"])
    assert grid.lengths_um == lut.GRID.lengths_um[position - 1:position + 3]
    for axis in ("vsb", "vds", "vgs"):
        assert grid.axis(axis) == pytest.approx(point[axis] + np.array([-0.04, -0.02, 0.0, 0.02, 0.04]), abs=1e-9)
    # The bias is a point of the small grid, so only the finger width is read between grid points
    assert hand.grid_index(grid, point | {"finger_um": 1.0})


@pytest.mark.parametrize("change, reason", [
    ({"length_um": 0.6}, "not one of the grid's lengths"),
    ({"length_um": 0.13}, "no grid length below"),
    ({"length_um": 5.6}, "two above"),
    ({"vsb": 0.03}, "less than two steps above 0 V"),
], ids=["length_off_grid", "shortest", "second_longest", "vsb_near_zero"])
def test_local_grid_outside_the_table_fails(change, reason):
    with pytest.raises(CheckError, match=reason):
        hand.local_grid(hand.FINGER_POINTS["sg13_lv_pmos"] | change)


@pytest.mark.parametrize("change, lengths", [
    ({"length_um": 0.14}, (0.13, 0.14, 0.15, 0.17)),
    ({"length_um": 4.0}, (2.8, 4.0, 5.6, 8.0)),
    ({"vsb": 0.04}, (0.36, 0.5, 0.7, 1.0)),
], ids=["second_length", "third_longest", "vsb_from_zero"])
def test_local_grid_at_the_edges(change, lengths):
    grid = hand.local_grid(hand.FINGER_POINTS["sg13_lv_pmos"] | change)
    assert grid.lengths_um == lengths
    assert grid.vsb[0] >= 0


# Grid index

def test_point_on_the_grid_finds_every_axis():
    index = hand.grid_index(lut.GRID, hand.POINT)
    assert len(index) == len(lut.AXES)
    for axis, position in zip(lut.AXES, index):
        assert lut.GRID.axis(axis)[position] == pytest.approx(hand.POINT[axis], abs=1e-12)
    assert hand.grid_index(lut.GRID, {axis: value + 5e-10 for axis, value in hand.POINT.items()}) == index


@pytest.mark.parametrize("axis", lut.AXES)
def test_point_off_one_axis_names_it(axis):
    with pytest.raises(CheckError, match=f"{axis} = .* is not on the grid"):
        hand.grid_index(lut.GRID, hand.POINT | {axis: hand.POINT[axis] + 0.01})


@pytest.mark.parametrize("axis", lut.AXES)
def test_point_just_past_the_tolerance_fails(axis):
    with pytest.raises(CheckError, match=axis):
        hand.grid_index(lut.GRID, hand.POINT | {axis: hand.POINT[axis] + 2e-9})
