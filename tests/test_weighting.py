import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "weighting"

spec = importlib.util.spec_from_file_location("weighting", ROOT / "runs" / "comparator-noise-weighting" / "weighting.py")
weighting = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weighting)

NS = 1e-9


@pytest.fixture
def stub_ngspice(monkeypatch):
    """Makes run_deck see the stored output of a case with a given exit code, and write nothing."""
    def install(output, returncode=0):
        def run(command, **kwargs):
            return subprocess.CompletedProcess(command, returncode, stdout=output, stderr="")
        monkeypatch.setattr(weighting.shutil, "which", lambda name: "/usr/bin/ngspice")
        monkeypatch.setattr(weighting.subprocess, "run", run)
    return install


# crossing

@pytest.mark.parametrize("largest", [0.5, 0.5999])
def test_never_reaching_threshold_fails(largest):
    time = np.array([0, 1, 2, 3]) * NS
    vout = np.array([0, 0.2, 0.4, largest])
    with pytest.raises(SimulationError, match="never reaches"):
        weighting.first_crossing(time, vout)


def test_reaching_threshold_at_last_point():
    time = np.array([0, 1, 2]) * NS
    vout = np.array([0, 0.3, 0.6])
    assert weighting.first_crossing(time, vout) == pytest.approx(2 * NS, rel=1e-12)


@pytest.mark.parametrize("start", [0.6, 0.7])
def test_starting_at_or_above_threshold_fails(start):
    time = np.array([0, 1, 2]) * NS
    vout = np.array([start, 0.9, 1.0])
    with pytest.raises(SimulationError, match="no rising crossing"):
        weighting.first_crossing(time, vout)


def test_linear_crossing_against_hand_value():
    time = np.array([0, 1, 2, 3]) * NS
    vout = np.array([0, 0.2, 0.8, 1.0])
    # 0.2 V to 0.8 V over 1 to 2 ns meets 0.6 V at 1 + 0.4/0.6 ns
    assert weighting.first_crossing(time, vout) == pytest.approx((1 + 0.4 / 0.6) * NS, rel=1e-12)


@pytest.mark.parametrize("vout, first", [
    ([0.5, 0.7, 0.3, 0.3, 1.5, 1.5], 0.5),
    ([0.3, 1.5, 0.3, 0.5, 0.7, 0.7], 0.25),
], ids=["shallow_then_steep", "steep_then_shallow"])
def test_first_of_two_crossings_is_taken(vout, first):
    time = np.arange(6) * NS
    assert weighting.first_crossing(time, np.array(vout)) == pytest.approx(first * NS, rel=1e-12)


# waveform file

def test_missing_waveform_fails(tmp_path, stub_ngspice):
    (tmp_path / "pulse.txt").write_text("0 0\n1e-9 0.8\n")
    stub_ngspice((CASES / "noise.out").read_text())
    with pytest.raises(SimulationError, match="wrote no waveform"):
        weighting.stop_time(tmp_path, 5 * NS, 1e-3, "pulse")


@pytest.mark.parametrize("name, reason", [
    ("garbled", "garbled"),
    ("ragged", "garbled"),
    ("nonfinite", "non-finite"),
    ("one_point", "1 rows"),
    ("backwards", "does not always increase"),
    ("empty", "wrote no waveform"),
])
def test_bad_waveform_fails(name, reason):
    with pytest.raises(SimulationError, match=reason):
        weighting.read_waveform(CASES / f"{name}.txt")


def test_two_point_waveform_is_read():
    time, vout = weighting.read_waveform(CASES / "two_points.txt")
    assert weighting.first_crossing(time, vout) == pytest.approx(0.75 * NS, rel=1e-12)


# ngspice output

@pytest.mark.parametrize("name", ["error", "unavailable"])
def test_failure_line_with_exit_code_zero_fails(tmp_path, stub_ngspice, name):
    stub_ngspice((CASES / f"{name}.out").read_text())
    with pytest.raises(SimulationError, match="ngspice failed"):
        weighting.run_deck(CASES / "error.cir", tmp_path)


def test_nonzero_exit_code_fails(tmp_path, stub_ngspice):
    stub_ngspice((CASES / "noise.out").read_text(), returncode=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        weighting.run_deck(CASES / "error.cir", tmp_path)


def test_error_line_from_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such vector nonode"):
        weighting.run_deck(CASES / "error.cir", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(weighting.shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="not on PATH"):
        weighting.run_deck(CASES / "error.cir", tmp_path)


def test_noise_figures_from_stored_output(tmp_path, stub_ngspice):
    stub_ngspice((CASES / "noise.out").read_text())
    bandwidth, onoise, gain = weighting.noise_bandwidth(tmp_path)
    assert onoise == pytest.approx(9.971710872008872e-04, rel=1e-12)
    assert gain == pytest.approx(120, rel=1e-6)
    assert bandwidth == pytest.approx(4.1658e6, rel=1e-4)


@pytest.mark.parametrize("name, figure", [("no_onoise", "onoise_total"), ("no_gain", "gain")])
def test_missing_noise_figure_fails(tmp_path, stub_ngspice, name, figure):
    stub_ngspice((CASES / f"{name}.out").read_text())
    with pytest.raises(SimulationError, match=f"no {figure} figure"):
        weighting.noise_bandwidth(tmp_path)


@pytest.mark.parametrize("value", ["0.000000000000000e+00", "1e999"])
def test_zero_or_infinite_noise_figure_fails(tmp_path, stub_ngspice, value):
    stub_ngspice((CASES / "noise.out").read_text().replace("9.971710872008872e-04", value))
    with pytest.raises(SimulationError, match="not a positive figure"):
        weighting.noise_bandwidth(tmp_path)
