import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trip", ROOT / "runs" / "comparator-trip" / "trip.py")
trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip)


def edge(at, vin=0.4, vdd=1.2):
    sweep = np.linspace(vin - 0.04, vin + 0.04, 1601)
    return sweep, vdd / (1 + np.exp(-(sweep - at) / 0.5e-3))


def test_offset_against_hand_value():
    # the logistic edge is at VDD/2 exactly where the sweep is 2.5 mV under vin
    sweep, stop = edge(0.4 - 2.5e-3)
    assert trip.trip_offset(sweep, stop, 0.4, 1.2) == pytest.approx(-2.5e-3, abs=1e-6)


def test_offset_above_vin_keeps_its_sign():
    sweep, stop = edge(0.4 + 1.0e-3)
    assert trip.trip_offset(sweep, stop, 0.4, 1.2) == pytest.approx(1.0e-3, abs=1e-6)


def test_falling_stop_fails():
    sweep, stop = edge(0.4)
    with pytest.raises(trip.TripError, match="never rises"):
        trip.trip_offset(sweep, stop[::-1], 0.4, 1.2)


def test_stop_that_stays_low_fails():
    sweep, _ = edge(0.4)
    with pytest.raises(trip.TripError, match="never rises"):
        trip.trip_offset(sweep, np.zeros_like(sweep), 0.4, 1.2)


@pytest.mark.parametrize("change", [lambda s, v: (s[:1], v[:1]), lambda s, v: (s, v[:-1]),
                                    lambda s, v: (s, np.where(s > 0.41, np.nan, v)), lambda s, v: (s[::-1], v)])
def test_garbled_sweep_fails(change):
    with pytest.raises(trip.TripError):
        trip.trip_offset(*change(*edge(0.4)), 0.4, 1.2)


def test_unreadable_sweep_fails(tmp_path):
    (tmp_path / "trip.txt").write_text("1.0 0.0 7\n2.0\n")
    with pytest.raises(trip.TripError, match="can't be read|two columns"):
        trip.read_sweep(tmp_path / "trip.txt")
    with pytest.raises(trip.TripError, match="can't be read"):
        trip.read_sweep(tmp_path / "missing.txt")
