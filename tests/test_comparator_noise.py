import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("comparator_noise", ROOT / "runs" / "comparator-noise" / "noise.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

Error = study.ComparatorNoiseError
NS = 1e-9
WHITE = 20e-9


def white(level=WHITE):
    frequency = np.geomspace(0.1, 20e9, 400)
    return frequency, np.full_like(frequency, level)


def write_raw(path, names, rows, flags="real", points=None, cut=0):
    rows = np.asarray(rows, dtype=float)
    header = ["Title: case", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {rows.shape[0] if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = rows.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


# variance against hand values

def test_white_noise_on_a_rectangle():
    # g = 1/T over T = 200 ns: (S/2) (1/T^2) T = S / (2 T)
    duration = 200 * NS
    edges = np.linspace(0, duration, 41)
    weights = np.full(40, 1 / duration)
    result = study.variance(*white(), weights, edges)
    assert result == pytest.approx(WHITE ** 2 / (2 * duration), rel=2e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(factor):
    duration = 200 * NS
    edges = np.linspace(0, duration, 41)
    hand = WHITE ** 2 / (2 * duration)
    result = study.variance(*white(), np.full(40, 1 / duration), edges)
    assert result != pytest.approx(factor * hand, rel=0.1)


def test_exponential_weighting_of_the_weighting_study():
    # the stage released at the crossing: tau = 60 ns, STOP at 16.537 ns, variance/S = coth(tc/(2 tau))/(4 tau)
    tau, crossing = 60 * NS, 16.537 * NS
    edges = np.linspace(0, crossing, 401)
    centers = (edges[:-1] + edges[1:]) / 2
    weights = np.exp(-(crossing - centers) / tau) / (tau * (1 - math.exp(-crossing / tau)))
    result = study.variance(*white(1.0), weights, edges)
    hand = 1 / math.tanh(crossing / (2 * tau)) / (4 * tau)
    assert hand / 1e6 == pytest.approx(30.426, abs=1e-3)
    assert result == pytest.approx(hand, rel=2e-3)


def test_settled_stage_gives_the_noise_figure():
    # a weighting (1/tau) e^(-t/tau) over many tau gives S/(4 tau), what .noise over the gain gives
    tau = 10 * NS
    edges = np.linspace(0, 20 * tau, 2001)
    centers = (edges[:-1] + edges[1:]) / 2
    weights = np.exp(-(edges[-1] - centers) / tau) / tau
    assert study.variance(*white(1.0), weights, edges) == pytest.approx(1 / (4 * tau), rel=2e-3)


def test_flicker_below_the_window_counts_with_the_area_of_g():
    # S = K/f at low f sees |G|^2 = (area of g)^2 = 1, so 1 Hz to 1 kHz gives K ln(1000)
    frequency = np.geomspace(0.1, 20e9, 400)
    density = np.sqrt(1e-12 / frequency)
    edges = np.linspace(0, 200 * NS, 41)
    weights = np.full(40, 1 / (200 * NS))
    result = study.variance(frequency, density, weights, edges, highest=1e3)
    assert result == pytest.approx(1e-12 * math.log(1e3), rel=1e-3)


def test_uneven_bins_match_even_ones():
    duration = 100 * NS
    even = np.linspace(0, duration, 11)
    uneven = np.concatenate([np.linspace(0, 60 * NS, 4), np.linspace(60 * NS, duration, 9)[1:]])
    first = study.variance(*white(), np.full(10, 1 / duration), even)
    second = study.variance(*white(), np.full(uneven.size - 1, 1 / duration), uneven)
    assert second == pytest.approx(first, rel=1e-3)


@pytest.mark.parametrize("edges", [np.linspace(0, 1e-7, 10), np.array([0, 2e-8, 1e-8, 3e-8, 4e-8, 5e-8])])
def test_bins_that_do_not_fit_fail(edges):
    with pytest.raises(Error):
        study.variance(*white(), np.ones(5), edges)


def test_spectrum_short_of_ten_gigahertz_fails():
    frequency = np.geomspace(0.1, 5e9, 100)
    with pytest.raises(Error, match="below"):
        study.variance(frequency, np.full(100, WHITE), np.ones(4), np.linspace(0, 4e-8, 5))


def test_spectrum_with_nan_fails():
    frequency, density = white()
    density[7] = np.nan
    with pytest.raises(Error, match="not finite"):
        study.variance(frequency, density, np.ones(4), np.linspace(0, 4e-8, 5))


def test_band_power_of_white_noise():
    assert study.band_power(*white()) == pytest.approx(WHITE ** 2 * (10e9 - 1), rel=1e-4)


# weighting and STOP shift

def test_weighting_against_hand_value():
    # 2 ps at 2.4 V/us from 1 mV for 0.2 ns: 2.4e6 * 2e-12 / 2e-13 = 24 per us
    assert study.weighting([2e-12], 2.4e6, 1e-3)[0] == pytest.approx(24e6, rel=1e-9)


def edge(shift=0.0, step=0.5 * NS):
    time = np.arange(0, 100 * NS, step)
    return time, 1.2 / (1 + np.exp(-(time - 60 * NS - shift) / (0.3 * NS)))


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_stop_shift_keeps_its_sign(shift):
    time = np.arange(0, 100 * NS, 1e-12)
    reference = (time, 1.2 * np.clip((time - 60 * NS) / NS, 0, 1))
    shifted = (time, 1.2 * np.clip((time - 60 * NS - shift) / NS, 0, 1))
    assert study.stop_shift(reference, shifted, 0.6, 10 * NS) == pytest.approx(shift, abs=1e-16)


def test_stop_shift_reads_between_samples():
    # a straight edge sampled at 0.5 ns, moved by 1.7 ps
    time = np.arange(0, 100 * NS, 0.5 * NS)
    reference = (time, np.clip((time - 60.2 * NS) / (2 * NS), 0, 1.2))
    shifted = (time, np.clip((time - 60.2 * NS - 1.7e-12) / (2 * NS), 0, 1.2))
    assert study.stop_shift(reference, shifted, 0.6, 10 * NS) == pytest.approx(1.7e-12, rel=1e-6)


def test_stop_that_never_rises_fails():
    time, stop = edge()
    with pytest.raises(Error, match="never rises"):
        study.stop_shift((time, stop), (time, np.minimum(stop, 0.5)), 0.6, 10 * NS)


def test_stop_high_before_the_window_is_not_a_rise():
    time, stop = edge()
    with pytest.raises(Error, match="never rises"):
        study.rising_time(time, stop, 0.6, 80 * NS)


def test_bins_from_start_over_crossing_to_stop():
    edges = study.bin_edges(0.0, 160 * NS, 196 * NS)
    assert edges.size == study.POINTS_BEFORE + study.POINTS_AFTER + 1
    assert edges[study.POINTS_BEFORE] == pytest.approx(160 * NS)
    assert edges[-1] == pytest.approx(196 * NS)


@pytest.mark.parametrize("times", [(0, 200 * NS, 160 * NS), (0, 0, 10 * NS)])
def test_bins_out_of_order_fail(times):
    with pytest.raises(Error, match="out of order"):
        study.bin_edges(*times)


def pwl(line):
    fields = [float(value) for value in line.split("(")[1].rstrip(")").split()]
    return np.array(fields[0::2]), np.array(fields[1::2])


def test_pulse_source_raises_only_the_chosen_pulse():
    times, values = pwl(study.pulse_source([10 * NS, 20 * NS], 1e-3, 1, 1 * NS))
    assert values.tolist() == [0, 0, 0, 0, 0, 0, 0, 0, 1e-3, 1e-3, 0]
    assert np.all(np.diff(times) > 0)
    assert times[9] - times[8] == pytest.approx(study.PULSE_WIDTH_S - study.PULSE_EDGE_S)
    assert (times[8] + times[9]) / 2 == pytest.approx(20 * NS)


def test_step_from_start_holds_under_every_pulse():
    times, values = pwl(study.pulse_source([10 * NS, 20 * NS], 1e-3, 0, 1 * NS, step=2e-3))
    assert values.tolist() == [0, 0, 2e-3, 2e-3, 3e-3, 3e-3, 2e-3, 2e-3, 2e-3, 2e-3, 2e-3]
    assert times[1] == pytest.approx(1 * NS)


# worst corner

@pytest.mark.parametrize("figures", [{"tt": 0.42, "ss_cold": 0.47}, {"ss_cold": 0.47, "tt": 0.42}])
def test_largest_in_both_orders(figures):
    assert study.largest(figures) == ("ss_cold", 0.47)


def test_largest_of_nothing_fails():
    with pytest.raises(Error):
        study.largest({})


# raw files

def test_raw_file_round_trip(tmp_path):
    rows = [[0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]
    path = write_raw(tmp_path / "case.raw", ["time", "v(stop)"], rows)
    time, (stop,) = study.vectors(path, ["v(stop)"])
    assert stop.tolist() == [1.0, 2.0, 3.0]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(Error, match="missing"):
        study.read_raw(tmp_path / "none.raw")


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "case.raw", ["time", "v(stop)"], [[0, 1.0], [1e-9, 2.0]], cut=3)
    with pytest.raises(Error, match="bytes"):
        study.read_raw(path)


def test_complex_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "case.raw", ["time", "v(stop)"], [[0, 1.0], [1e-9, 2.0]], flags="complex")
    with pytest.raises(Error, match="not real"):
        study.read_raw(path)


def test_raw_file_without_binary_section_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text("Title: case\nNo. Variables: 2\n")
    with pytest.raises(Error, match="binary"):
        study.read_raw(path)


def test_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_bytes(b"Title: case\nNo. Variables: two\nBinary:\n" + bytes(32))
    with pytest.raises(Error, match="garbled"):
        study.read_raw(path)


def test_raw_file_with_nan_fails(tmp_path):
    path = write_raw(tmp_path / "case.raw", ["time", "v(stop)"], [[0, 1.0], [1e-9, np.nan]])
    with pytest.raises(Error, match="not finite"):
        study.read_raw(path)


def test_raw_file_without_the_vector_fails(tmp_path):
    path = write_raw(tmp_path / "case.raw", ["time", "v(ramp)"], [[0, 1.0], [1e-9, 2.0]])
    with pytest.raises(Error, match="lacks v.stop."):
        study.vectors(path, ["v(stop)"])


def test_time_that_goes_back_fails(tmp_path):
    path = write_raw(tmp_path / "case.raw", ["time", "v(stop)"], [[0, 1.0], [2e-9, 2.0], [1e-9, 3.0]])
    with pytest.raises(Error, match="does not rise"):
        study.vectors(path, ["v(stop)"])


# noise breakdown

def spectra(xdut=(3.0,), xramp=(4.0,), total=None):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [[1.0], [1.0], [0.0]]
    for index, value in enumerate(xdut):
        names += [f"onoise_n.xdut.xm{index}.nsg13_lv_pmos", f"onoise_n.xdut.xm{index}.nsg13_lv_pmos_idid"]
        columns += [[value], [value]]
    for index, value in enumerate(xramp):
        names += [f"onoise_n.xramp.xm{index}.nsg13_lv_pmos", f"onoise_n.xramp.xm{index}.nsg13_lv_pmos_idid"]
        columns += [[value], [value]]
    whole = math.sqrt(sum(value ** 2 for value in (*xdut, *xramp)))
    columns[2] = [whole if total is None else total]
    return names, np.array(columns, dtype=float).T


def test_comparator_share_against_hand_value():
    # 3 and 4 add to 5, so the comparator holds 9 of 25
    share, devices = study.comparator_share(*spectra())
    assert share[0] == pytest.approx(9 / 25)
    assert devices == ["onoise_n.xdut.xm0.nsg13_lv_pmos"]


def test_breakdown_that_misses_the_total_fails():
    with pytest.raises(Error, match="add up"):
        study.comparator_share(*spectra(total=6.0))


def test_breakdown_without_comparator_fails():
    with pytest.raises(Error, match="comparator"):
        study.comparator_share(*spectra(xdut=()))


def test_spectra_without_devices_fail():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    with pytest.raises(Error, match="single devices"):
        study.comparator_share(names, np.ones((2, 3)))


# ngspice output

def test_ngspice_error_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(ngspice.kit, "spiceinit", lambda folder: Path(__file__))
    monkeypatch.setattr(ngspice.kit, "root", lambda: tmp_path)
    monkeypatch.setattr(ngspice.subprocess, "run", lambda command, **kwargs: subprocess.CompletedProcess(
        command, 0, stdout="Error: unknown subckt: vtc_comparator\n", stderr=""))
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.run("title\n.end\n", tmp_path / "run")


def test_main_prints_the_script_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(study, "CELLS", {"vtc.spice": tmp_path / "absent.spice"})
    assert study.main(["--workdir", str(tmp_path / "work")]) == 1
    assert "error: netlist" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert study.main(["--corner", "slow", "--workdir", str(tmp_path)]) == 1
    assert "no corner slow" in capsys.readouterr().err


class Corner:
    name, vdd = "tt", 1.2


@pytest.mark.parametrize("printed, message", [({}, "printed no stop_op"),
                                              ({"stop_op": 0.6}, "printed no onoise_total"),
                                              ({"stop_op": math.nan, "onoise_total": 1.0}, "printed no stop_op"),
                                              ({"stop_op": 1.1, "onoise_total": 1.0}, "too far from VDD/2")])
def test_noise_run_with_missing_or_bad_figures_fails(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(study, "noise_deck", lambda *arguments: "deck")
    monkeypatch.setattr(study.ngspice, "run", lambda deck, folder: printed)
    with pytest.raises(Error, match=message):
        study.spectrum(Corner(), tmp_path, 0.4, 5e-3, tmp_path)


def test_noise_run_without_spectra_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "noise_deck", lambda *arguments: "deck")
    monkeypatch.setattr(study.ngspice, "run", lambda deck, folder: {"stop_op": 0.6, "onoise_total": 1.0})
    with pytest.raises(Error, match="spectra.raw is missing"):
        study.spectrum(Corner(), tmp_path, 0.4, 5e-3, tmp_path)


@pytest.mark.parametrize("names, rows", [(["time"], [[0], [1e-9]]), (["time", "v(stop)"], [[0, 1.0]])])
def test_raw_file_of_one_point_or_one_vector_fails(tmp_path, names, rows):
    path = write_raw(tmp_path / "case.raw", names, rows)
    with pytest.raises(Error, match="two or more"):
        study.read_raw(path)
