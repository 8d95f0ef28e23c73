"""Pure parts of the finger check of vtc_ramp and of the comparison with the process specification."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "runs" / "lut-fingers" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fingers = script("fingers")
specification = script("specification")
StudyError = fingers.StudyError

NETLIST = """* test cell
.subckt cell vdd vss ibias start ramp
xm4 x vbf s4 vdd sg13_lv_pmos w=21.77u l=4u ng=7 m=1
rf vbf vb rhigh w=0.5u l=20u
xmcn vnb vnb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xmsw dump det vss vss sg13_lv_nmos w=1u l=0.13u
.ends cell
"""


# Netlist

def test_transistors_of_a_netlist():
    found = fingers.transistors(NETLIST)
    assert [device.name for device in found] == ["xm4", "xmcn", "xmsw"]
    m4 = found[0]
    assert (m4.device, m4.drain, m4.gate, m4.source, m4.bulk) == ("sg13_lv_pmos", "x", "vbf", "s4", "vdd")
    assert m4.finger_um == pytest.approx(3.11)
    assert m4.length_um == 4.0
    assert found[2].fingers == 1


@pytest.mark.parametrize("line", ["xm1 a b c d sg13_lv_nmos l=1u ng=1", "xm1 a b c d sg13_lv_nmos w=1x l=1u",
                                  "xm1 a b c d sg13_lv_nmos w=1u l=1u ng=0", "xm1 a b c d sg13_lv_nmos w=0u l=1u"])
def test_unreadable_transistor_fails(line):
    with pytest.raises(StudyError, match="line 1"):
        fingers.transistors(line)


def test_netlist_without_transistors_fails():
    with pytest.raises(StudyError, match="no sg13_lv_nmos or sg13_lv_pmos"):
        fingers.transistors("* empty\nr1 a b 1k\n")


def test_ports_map_to_bench_nets():
    assert fingers.vector("vdd") == "v(v_dd)"
    assert fingers.vector("vss") is None
    assert fingers.vector("ramp") == "v(ramp)"
    assert fingers.vector("x") == "v(xdut.x)"
    names = fingers.saves(fingers.transistors(NETLIST)).split()
    assert "v(xdut.vbf)" in names and "v(v_dd)" in names and "v(xdut.vss)" not in names
    assert "@n.xdut.xm4.nsg13_lv_pmos[ids]" in names and "@n.xdut.xmcn.nsg13_lv_nmos[ids]" in names


# Bias

def voltages_of(table):
    return lambda net: table[net]


def test_pmos_bias_by_hand():
    m4 = fingers.transistors(NETLIST)[0]
    vgs, vds, vsb = fingers.bias(m4, voltages_of({"x": 0.9, "vbf": 0.64, "s4": 1.13, "vdd": 1.2}))
    assert (float(vgs), float(vds), float(vsb)) == pytest.approx((0.49, 0.23, 0.07))


@pytest.mark.parametrize("drain, source", [(0.3, 0.1), (0.1, 0.3)])
def test_nmos_running_either_way_has_the_same_bias(drain, source):
    device = fingers.Transistor("xm1", "sg13_lv_nmos", "d", "g", "s", "b", 1.0, 1.0, 1)
    vgs, vds, vsb = fingers.bias(device, voltages_of({"d": drain, "g": 0.8, "s": source, "b": 0.0}))
    assert (float(vgs), float(vds), float(vsb)) == pytest.approx((0.7, 0.2, 0.1))


@pytest.mark.parametrize("drain, source", [(0.9, 1.1), (1.1, 0.9)])
def test_pmos_running_either_way_has_the_same_bias(drain, source):
    device = fingers.Transistor("xm1", "sg13_lv_pmos", "d", "g", "s", "b", 1.0, 1.0, 1)
    vgs, vds, vsb = fingers.bias(device, voltages_of({"d": drain, "g": 0.5, "s": source, "b": 1.2}))
    assert (float(vgs), float(vds), float(vsb)) == pytest.approx((0.6, 0.2, 0.1))


# Instant of comparison

TIME = np.linspace(0.0, 10.0, 11)
DEVICE = fingers.Transistor("xm1", "sg13_lv_nmos", "d", "g", "s", "b", 2.0, 1.0, 1)


def waves(drain):
    table = {"d": np.asarray(drain, dtype=float), "g": np.full(11, 0.6), "s": np.zeros(11), "b": np.zeros(11)}
    return voltages_of(table)


def test_device_that_conducts_at_mid_span_is_compared_there():
    current = np.full(11, 4e-9)
    instant, when, bias = fingers.operating_instant(DEVICE, TIME, waves(np.full(11, 0.5)), current, 5.0, 0.0, 10.0, 0.02)
    assert (instant, when) == ("mid-span", 5.0)
    assert bias == pytest.approx((0.6, 0.5, 0.0))


@pytest.mark.parametrize("density", [0.9e-9, 1.1e-9])
def test_current_density_limit_at_mid_span(density):
    current = np.full(11, density * DEVICE.width_um)
    current[2] = 1e-6
    instant, when, _ = fingers.operating_instant(DEVICE, TIME, waves(np.full(11, 0.5)), current, 5.0, 0.0, 10.0, 0.02)
    assert instant == ("mid-span" if density > 1e-9 else "largest current")


@pytest.mark.parametrize("vds", [0.019, 0.021])
def test_vds_limit_at_mid_span(vds):
    drain = np.full(11, 0.5)
    drain[5] = vds
    instant, _, _ = fingers.operating_instant(DEVICE, TIME, waves(drain), np.full(11, 1e-6), 5.0, 0.0, 10.0, 0.02)
    assert instant == ("mid-span" if vds >= 0.02 else "largest current")


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_largest_current_in_the_cycle_is_chosen(first, second):
    current = np.zeros(11)
    current[3], current[7] = first, second
    instant, when, _ = fingers.operating_instant(DEVICE, TIME, waves(np.full(11, 0.5)), current, 5.0, 0.0, 10.0, 0.02)
    assert instant == "largest current"
    assert when == (7.0 if second > first else 3.0)


def test_largest_current_below_the_least_vds_is_passed_over():
    current = np.zeros(11)
    current[3], current[7] = 5e-6, 1e-6
    drain = np.full(11, 0.5)
    drain[3] = 0.001
    _, when, _ = fingers.operating_instant(DEVICE, TIME, waves(drain), current, 5.0, 0.0, 10.0, 0.02)
    assert when == 7.0


def test_largest_current_outside_the_cycle_is_passed_over():
    current = np.zeros(11)
    current[9], current[2] = 5e-6, 1e-6
    _, when, _ = fingers.operating_instant(DEVICE, TIME, waves(np.full(11, 0.5)), current, 5.0, 0.0, 8.0, 0.02)
    assert when == 2.0


def test_device_never_over_the_least_vds_fails():
    with pytest.raises(StudyError, match="xm1 never has VDS of 20 mV"):
        fingers.operating_instant(DEVICE, TIME, waves(np.full(11, 0.01)), np.zeros(11), 5.0, 0.0, 10.0, 0.02)


# Errors and verdict

def test_errors_by_hand():
    errors = fingers.errors_pct({"id": 1.01e-6, "gm": 0.99e-5, "gds": 2e-7}, {"id": 1e-6, "gm": 1e-5, "gds": 1e-7})
    assert errors == pytest.approx({"id": 1.0, "gm": -1.0, "gds": 100.0})


@pytest.mark.parametrize("value", [0.0, math.nan, math.inf])
def test_simulated_value_that_is_zero_or_not_finite_fails(value):
    with pytest.raises(StudyError, match="ngspice gives gm"):
        fingers.errors_pct({"id": 1.0, "gm": 1.0, "gds": 1.0}, {"id": 1.0, "gm": value, "gds": 1.0})


def row(name, id_error=0.0, gm_error=0.0, gds_error=0.0):
    return {"device": fingers.Transistor(name, "sg13_lv_nmos", "d", "g", "s", "b", 1.0, 1.0, 1),
            "errors": {"id": id_error, "gm": gm_error, "gds": gds_error}}


@pytest.mark.parametrize("error, failed", [(0.999, False), (1.001, True), (-0.999, False), (-1.001, True)])
def test_limit_of_one_percent(error, failed):
    rows = [row("xm1"), row("xm2", gds_error=error)]
    assert [entry["device"].name for entry in fingers.failures(rows)] == (["xm2"] if failed else [])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    rows = [row("xm1", id_error=0.4, gm_error=-0.2), row("xm2", gds_error=-0.7)][::order]
    worst, name = fingers.worst(rows)
    assert (worst["device"].name, name) == ("xm2", "gds")


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no devices were compared"):
        fingers.worst([])


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        fingers.main(["--cell", str(tmp_path / "none.spice"), "--workdir", str(tmp_path / "work")])
    assert "none.spice is missing" in capsys.readouterr().err


# Subthreshold slope

@pytest.mark.parametrize("slope", [70.0, 89.3])
def test_slope_of_an_exponential_by_hand(slope):
    vgs = np.arange(0.0, 0.4, 0.001)
    current = 1e-12 * 10 ** (vgs / (slope / 1000))
    assert specification.slope_mv_per_decade(vgs, current) == pytest.approx(slope, rel=1e-9)


def test_steepest_part_is_taken_in_either_order():
    vgs = np.arange(0.0, 0.4, 0.001)
    steep = np.where(vgs < 0.2, vgs / 0.080, 0.2 / 0.080 + (vgs - 0.2) / 0.120)
    shallow = np.where(vgs < 0.2, vgs / 0.120, 0.2 / 0.120 + (vgs - 0.2) / 0.080)
    for decades in (steep, shallow):
        assert specification.slope_mv_per_decade(vgs, 10 ** decades) == pytest.approx(80.0, rel=1e-9)


@pytest.mark.parametrize("vgs, current, message", [
    ([0.0, 0.1], [1e-9, 1e-8], "three or more"),
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-7], "positive current"),
    ([0.0, 0.1, 0.2], [1e-9, math.nan, 1e-7], "finite"),
    ([0.0, 0.2, 0.1], [1e-9, 1e-8, 1e-7], "rising"),
    ([0.0, 0.1, 0.2], [1e-7, 1e-8, 1e-9], "never rises"),
])
def test_garbled_transfer_fails(vgs, current, message):
    with pytest.raises(specification.StudyError, match=message):
        specification.slope_mv_per_decade(vgs, current)


# Width study

widths = script("widths")


def synthetic(widths_um, current):
    """Values shaped (VSB, VDS, width, length, quantity, VGS) with gm/ID 10 /V and gds a tenth of gm."""
    current = np.asarray(current, dtype=float).reshape(1, 1, len(widths_um), 1, 1, 1)
    return np.concatenate([current, 10 * current, current], axis=4)


@pytest.mark.parametrize("density, inside", [(0.99e-9, False), (1.01e-9, True)])
def test_region_density_limit(density, inside):
    assert bool(widths.region(synthetic([1.0], [density])).all()) is inside


@pytest.mark.parametrize("gm_id, inside", [(4.99, False), (5.01, True), (27.99, True), (28.01, False)])
def test_region_gm_id_limits(gm_id, inside):
    values = synthetic([1.0], [1e-6])
    values[..., 1, :] = gm_id * 1e-6
    assert bool(widths.region(values).all()) is inside


def test_spline_through_a_cubic_in_log_w_is_exact():
    grid = (0.3, 0.5, 1.0, 2.0, 5.0)
    dense = (0.3, 0.4, 0.5, 1.0, 2.0, 3.11, 5.0)
    current = [1e-6 * math.exp(0.1 * math.log(width) ** 3 - 0.2 * math.log(width)) for width in dense]
    worst = widths.spline_error(synthetic(dense, current), dense, grid, np.log)
    assert max(worst) < 1e-9


def test_spline_error_by_hand_at_a_bump():
    grid = (0.3, 0.5, 1.0, 2.0, 5.0)
    dense = (0.3, 0.5, 1.0, 2.0, 3.0, 5.0)
    current = [1e-6] * len(dense)
    current[4] = 1.02e-6
    worst = widths.spline_error(synthetic(dense, current), dense, grid, np.log)
    assert worst[4] == pytest.approx(100 * (1 / 1.02 - 1) * -1, rel=1e-9)
    assert max(worst[:4] + worst[5:]) < 1e-9


def test_spline_error_without_points_in_the_region_fails():
    with pytest.raises(widths.StudyError, match="no point of width 0.3 um"):
        widths.spline_error(synthetic((0.3, 0.5, 1.0, 2.0, 5.0), [1e-12] * 5), (0.3, 0.5, 1.0, 2.0, 5.0),
                            (0.3, 0.5, 1.0, 2.0, 5.0), np.log)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_least_and_greatest_in_either_order(order):
    values = np.concatenate([synthetic((1.0, 5.0), [1e-6, 2e-6]), synthetic((1.0, 5.0), [1e-6, 0.5e-6])], axis=5)
    values = values[..., ::order]
    assert widths.spread(values, (1.0, 5.0), 5.0) == pytest.approx((0.5, 2.0))


@pytest.mark.parametrize("fingers", ["0.3,1,2", "0.3,1,2,4.5", "0.3,1,x,5"])
def test_width_set_that_is_short_or_not_swept_fails(fingers, capsys):
    with pytest.raises(SystemExit):
        widths.main(["--fingers", fingers])
    assert "--fingers" in capsys.readouterr().err
