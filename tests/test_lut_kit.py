"""Hand checks of the lookup tables against ngspice and the kit under PDK_ROOT."""

import importlib.util
import math
from pathlib import Path

import pytest

from fracdelay_sizer import lut

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("hand", ROOT / "runs" / "lut-interpolation" / "hand.py")
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

# Small grid that still holds hand.POINT, with two pieces on each voltage axis so that the point lies in the second
GRID = lut.Grid(vgs=((0.0, 0.2, 0.1), (0.3, 0.6, 0.1)), vds=((0.2, 0.4, 0.2), (0.6, 0.8, 0.2)),
                lengths_um=(0.13, 0.5, 1.0, 4.0))
POINT = hand.POINT
FINGER_LIMIT = 0.01


def request(device):
    return lut.Request(device, "tt", 27.0)


# Sweep against the operating point

@pytest.mark.parametrize("device", lut.DEVICES)
def test_sweep_puts_values_at_their_grid_point(device, tmp_path):
    # A 2 um finger, so that a value left for the whole finger is twice the density
    width = 2.0
    arrays = lut.sweep(request(device), width, tmp_path / "sweep", GRID)
    # The sweep holds one finger width, so its arrays start at the length axis
    index = hand.grid_index(GRID, POINT)[1:]
    assert arrays["id"].shape == GRID.shape()[1:]
    direct = hand.operating_point(request(device), POINT, tmp_path / "op", width_um=width)
    for name in lut.QUANTITIES:
        expected = direct[name] if name == "vth" else direct[name] / width
        assert arrays[name][index] == pytest.approx(expected, rel=1e-9), name


# Fingers between the widths of the finger axis

@pytest.mark.parametrize("device", lut.DEVICES)
def test_table_reads_fingers_between_its_widths(device, tmp_path):
    point = hand.FINGER_POINTS[device]
    table = hand.finger_table(request(device), hand.local_grid(point), tmp_path / "table")
    for width in hand.FINGER_WIDTHS_UM:
        direct = hand.operating_point(request(device), point, tmp_path / f"op_{width:g}", width_um=width)
        looked_up = table.at(width, point["length_um"], point["vgs"], point["vds"], point["vsb"])
        for name in hand.FINGER_COMPARED:
            assert float(looked_up[name]) * width == pytest.approx(direct[name], rel=FINGER_LIMIT), (width, name)
        # The 1 um finger's density is off by more than the limit, so the check sees a table that ignores W
        unit = table.at(1.0, point["length_um"], point["vgs"], point["vds"], point["vsb"])
        assert float(unit["id"]) * width != pytest.approx(direct["id"], rel=FINGER_LIMIT), width


# Threshold of the process specification

@pytest.mark.parametrize("device", lut.DEVICES)
def test_threshold_within_the_specification(device, tmp_path):
    sign = lut.polarity(device)
    vgs, current = hand.transfer(request(device), 10.0, 0.13, tmp_path)
    threshold = sign * hand.max_slope_threshold(vgs, current, hand.THRESHOLD_VDS)
    low, _, high = hand.THRESHOLD_RANGE[device]
    assert low <= threshold <= high


# Width scaling

@pytest.mark.parametrize("device", lut.DEVICES)
def test_ten_fingers_carry_ten_times_the_current(device, tmp_path):
    single = hand.operating_point(request(device), POINT, tmp_path / "single")
    wide = hand.operating_point(request(device), POINT, tmp_path / "wide", width_um=10.0, fingers=10)
    assert wide["id"] == pytest.approx(10 * single["id"], rel=1e-3)


# Noise

@pytest.mark.parametrize("device", lut.DEVICES)
def test_noise_splits_into_thermal_and_flicker(device, tmp_path):
    direct = hand.operating_point(request(device), POINT, tmp_path / "op")
    spectrum = hand.drain_noise(request(device), POINT, tmp_path / "noise")
    low, high = hand.NOISE_HZ
    assert spectrum[high] - direct["sfl"] / high == pytest.approx(direct["sid"], rel=0.01)
    assert spectrum[low] - direct["sid"] == pytest.approx(direct["sfl"], rel=0.01)


# Capacitances

@pytest.mark.parametrize("device", lut.DEVICES)
def test_admittance_matches_the_stored_capacitances(device, tmp_path):
    direct = hand.operating_point(request(device), POINT, tmp_path / "op")
    gate = hand.capacitance(request(device), POINT, tmp_path / "gate", "gate", "gate")
    drain = hand.capacitance(request(device), POINT, tmp_path / "drain", "drain", "drain")
    assert gate == pytest.approx(direct["cgg"], rel=0.01)
    assert drain == pytest.approx(direct["cdd"], rel=0.01)


# Transit frequency

@pytest.mark.parametrize("device", lut.DEVICES)
def test_transit_frequency_counts_the_drain_coupling(device, tmp_path):
    direct = hand.operating_point(request(device), POINT, tmp_path / "op")
    coupling = hand.capacitance(request(device), POINT, tmp_path / "coupling", "gate", "drain")
    crossing = hand.transit_frequency(request(device), POINT, tmp_path / "ft")
    expected = direct["gm"] / (2 * math.pi * math.sqrt(direct["cgg"] ** 2 - coupling**2))
    assert crossing == pytest.approx(expected, rel=0.02)
    assert crossing != pytest.approx(direct["gm"] / (2 * math.pi * direct["cgg"]), rel=0.02)
