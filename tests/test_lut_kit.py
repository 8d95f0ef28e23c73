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

# Small grid that still holds hand.POINT
GRID = lut.Grid(vgs_step=0.1, vgs_stop=0.6, vds_step=0.2, vds_stop=0.6, lengths_um=(0.13, 0.5, 1.0, 4.0))
POINT = hand.POINT


def request(device):
    return lut.Request(device, "tt", 27.0)


# Sweep against the operating point

@pytest.mark.parametrize("device", lut.DEVICES)
def test_sweep_puts_values_at_their_grid_point(device, tmp_path):
    arrays = lut.sweep(request(device), tmp_path / "sweep", GRID)
    index = hand.grid_index(GRID, POINT)
    direct = hand.operating_point(request(device), POINT, tmp_path / "op")
    for name in lut.QUANTITIES:
        assert arrays[name][index] == pytest.approx(direct[name], rel=1e-9), name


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
