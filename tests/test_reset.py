import subprocess
import sys

import numpy as np
import pytest

from fracdelay_sizer import benches, measure, ngspice, paper

A, B = 0.09375, 0.69375
SLOPE = 2.4e6
STARTS = [5e-6, 6e-6, 7e-6, 8e-6]
RAMP_TIME = 500e-9
CLAMP = 0.9


def cycles(slopes=(1, 1, 1, 1), offsets=(0, 0, 0, 0), resets=(0, 0, 0, 0), step=0.1e-9, high=RAMP_TIME):
    """Four ramps from STARTS, each with its own slope factor, offset while it ramps and level in reset,
    each ramping for high."""
    time = np.arange(0, STARTS[-1] + RAMP_TIME, step)
    voltage = np.zeros_like(time)
    for start, slope, offset, level in zip(STARTS, slopes, offsets, resets):
        elapsed = time - start
        ramping = (elapsed >= 0) & (elapsed < high)
        voltage[ramping] = np.minimum(SLOPE * slope * elapsed[ramping], CLAMP) + offset
        before = (elapsed < 0) & (elapsed > high - (STARTS[1] - STARTS[0]))
        voltage[before] = level
    return time, voltage


def drift(time, voltage, starts=STARTS):
    return measure.drift_figures(time, voltage, starts, A, B, RAMP_TIME)


def test_identical_cycles_do_not_drift():
    assert drift(*cycles()).drift_mv < 1e-9


def test_steeper_third_cycle_against_hand_value():
    # 0.1 % more slope puts cycle 3 higher by 0.1 % of the voltage that cycle 1 has at each instant
    result = drift(*cycles(slopes=(1, 1, 1.001, 1)))
    assert result.drift_mv == pytest.approx(1e-3 * B * 1e3, rel=1e-4)
    assert (result.cycle, result.instant) == (3, "B")
    assert result.differences_mv[1] == pytest.approx([0, 1e-3 * A * 1e3, 1e-3 * (A + B) / 2 * 1e3, 1e-3 * B * 1e3],
                                                     abs=1e-6)


@pytest.mark.parametrize("drift_mv", [0.501, 0.499])
def test_either_side_of_half_a_millivolt(drift_mv):
    result = drift(*cycles(slopes=(1, 1, 1, 1 + drift_mv * 1e-3 / B)))
    assert result.drift_mv == pytest.approx(drift_mv, rel=1e-4)
    assert (result.drift_mv > 0.5) is (drift_mv > 0.5)


@pytest.mark.parametrize("second, fourth, cycle", [(0.3e-3, -0.4e-3, 4), (-0.4e-3, 0.3e-3, 2),
                                                   (-0.3e-3, 0.4e-3, 4), (0.4e-3, -0.3e-3, 2)])
def test_largest_difference_of_either_sign_in_both_orders(second, fourth, cycle):
    result = drift(*cycles(offsets=(0, second, 0, fourth)))
    assert result.drift_mv == pytest.approx(0.4, rel=1e-6)
    assert result.cycle == cycle


def test_reset_level_before_start_counts():
    result = drift(*cycles(resets=(0, 0, 0.45e-3, 0)))
    assert result.drift_mv == pytest.approx(0.45, rel=1e-6)
    assert (result.cycle, result.instant) == (3, "START - 1 ns")


def test_first_cycle_that_never_reaches_b_fails():
    time, voltage = cycles()
    with pytest.raises(measure.MeasureError, match="never rises"):
        drift(time, np.minimum(voltage, 0.6))


@pytest.mark.parametrize("margin_ns, short", [(-1, True), (1, False)])
def test_waveform_end_either_side_of_the_last_b(margin_ns, short):
    # cycle 1 crosses B 289.0625 ns after START
    time, voltage = cycles()
    keep = time <= STARTS[-1] + B / SLOPE + margin_ns * 1e-9
    if short:
        with pytest.raises(measure.MeasureError, match="before B of the last cycle"):
            drift(time[keep], voltage[keep])
    else:
        assert drift(time[keep], voltage[keep]).drift_mv < 1e-9


@pytest.mark.parametrize("late_ns, short", [(1, True), (-1, False)])
def test_first_b_either_side_of_start_falling(late_ns, short):
    # the waveform ramps on for 10 ns after START falls, where the measurement must stop looking
    slope = B / SLOPE / (RAMP_TIME + late_ns * 1e-9)
    time, voltage = cycles(slopes=(slope,) * 4, high=RAMP_TIME + 10e-9)
    if short:
        with pytest.raises(measure.MeasureError, match=r"first cycle reaches 0.693. V only 501.0 ns after START"):
            drift(time, voltage)
    else:
        assert drift(time, voltage).drift_mv < 1e-9


@pytest.mark.parametrize("late_ps, short", [(100, True), (-100, False)])
def test_waveform_start_either_side_of_the_instant_before_start(late_ps, short):
    time, voltage = cycles()
    keep = time >= STARTS[0] - measure.BEFORE_START_S + late_ps * 1e-12
    if short:
        with pytest.raises(measure.MeasureError, match="after the instant before the first START"):
            drift(time[keep], voltage[keep])
    else:
        assert drift(time[keep], voltage[keep]).drift_mv < 1e-9


def test_one_cycle_is_refused():
    with pytest.raises(measure.MeasureError, match="at least two cycles"):
        drift(*cycles(), starts=STARTS[:1])


@pytest.mark.parametrize("count", [1, 2])
def test_waveform_either_side_of_two_cycles(count):
    # cycle 2 is 0.1 % steeper, so at B it lies 0.1 % of B above cycle 1
    time, voltage = cycles(slopes=(1, 1.001, 1, 1))
    keep = time <= STARTS[count - 1] + RAMP_TIME
    if count == 1:
        with pytest.raises(measure.MeasureError, match="at least two cycles, got 1"):
            drift(time[keep], voltage[keep], starts=STARTS[:1])
    else:
        result = drift(time[keep], voltage[keep], starts=STARTS[:2])
        assert result.drift_mv == pytest.approx(1e-3 * B * 1e3, rel=1e-4)
        assert (result.cycle, result.instant) == (2, "B")
        assert result.differences_mv.shape == (1, 4)


def test_missing_waveform_fails(tmp_path, inputs):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.drift(tmp_path, inputs)


def test_garbled_waveform_fails(tmp_path, inputs):
    (tmp_path / "drift.raw").write_bytes(b"Title: x\nNo. Variables: 2\nthis is not a raw file\n")
    with pytest.raises(measure.MeasureError, match="can't be read|holds"):
        measure.drift(tmp_path, inputs)


def test_command_line_fails_without_a_waveform(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.measure", "drift", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


@pytest.mark.parametrize("cycles_value", [1, 2.5, "4", True])
def test_reset_cycles_must_be_a_whole_number_of_two_or_more(inputs, cycles_value):
    inputs["bench"]["reset_cycles"] = cycles_value
    with pytest.raises(paper.InputError, match="reset_cycles"):
        benches.timing(inputs)


def test_missing_bench_input_is_named(inputs):
    del inputs["bench"]["reset_settle_s"]
    with pytest.raises(paper.InputError, match="reset_settle_s"):
        benches.timing(inputs)


def drift_deck(inputs, step_mv):
    # an ideal source draws four ramps whose height grows by step_mv at every cycle, as the bench's run would
    values = benches.timing(inputs)
    start, period, high = values["t_settle"], values["t_sample"], values["t_ramp"]
    cycle = f"floor((time-{start})/{period})"
    elapsed = f"(time-{start}-{period}*{cycle})"
    shape = f"({SLOPE}*{elapsed}*(1+{step_mv}e-3*{cycle}/{B}))"
    end = start + (values["reset_cycles"] - 1) * period + high
    return "\n".join([
        "four ramps", f"b1 ramp 0 v=(time>{start})*({elapsed}<{high})*min({shape}, {CLAMP})", "r1 ramp 0 1meg",
        ".control", f"tran 0.1n {end} 0 0.1n", "write drift.raw v(ramp)", ".endc", ".end", ""])


def test_second_simulation_of_a_growing_ramp(tmp_path, inputs):
    ngspice.run(drift_deck(inputs, 0.2), tmp_path, "growing")
    result = measure.drift(tmp_path, inputs)
    # cycle 4 is three steps above cycle 1 at B
    assert result.drift_mv == pytest.approx(0.6, rel=2e-3)
    assert (result.cycle, result.instant) == (4, "B")
    assert paper.from_inputs(inputs["converter"]).end_v == pytest.approx(B)


# The converter's reset bench: STOP in every cycle and the supply over cycle 3

VDD = 1.2


def stop_wave(time, rises=(40e-9,) * 4, falls=(520e-9,) * 4):
    """STOP rising at each START plus rises and falling at START plus falls, 1 ns edges."""
    stop = np.zeros_like(time)
    for start, rise, fall in zip(STARTS, rises, falls):
        if rise is None:
            continue
        up = np.clip((time - start - rise) / 1e-9, 0, 1)
        down = np.clip((time - start - fall) / 1e-9, 0, 1)
        stop = np.maximum(stop, VDD * (up - down))
    return stop


def test_stop_in_every_cycle_passes():
    time, _ = cycles()
    assert measure.stop_fault(time, stop_wave(time), STARTS, RAMP_TIME, VDD) is None


@pytest.mark.parametrize("cycle", [0, 3])
def test_stop_missing_in_one_cycle_fails(cycle):
    time, _ = cycles()
    rises = [40e-9] * 4
    rises[cycle] = None
    assert measure.stop_fault(time, stop_wave(time, rises), STARTS, RAMP_TIME, VDD) == \
        f"STOP does not rise in cycle {cycle + 1} while START is high"


@pytest.mark.parametrize("fall_ns, fault", [(1010, "STOP is high at START of cycle 2"), (990, None)])
def test_stop_high_at_start_either_side(fall_ns, fault):
    # STOP from cycle 1 still high 10 ns into cycle 2, or low 10 ns before it
    time, _ = cycles()
    falls = [fall_ns * 1e-9, 520e-9, 520e-9, 520e-9]
    assert measure.stop_fault(time, stop_wave(time, falls=falls), STARTS, RAMP_TIME, VDD) == fault


@pytest.mark.parametrize("rise_ns, late", [(498, False), (502, True)])
def test_stop_rise_either_side_of_start_falling(rise_ns, late):
    time, _ = cycles()
    rises = [40e-9, 40e-9, rise_ns * 1e-9, 40e-9]
    fault = measure.stop_fault(time, stop_wave(time, rises), STARTS, RAMP_TIME, VDD)
    assert fault == ("STOP does not rise in cycle 3 while START is high" if late else None)


def test_mean_supply_by_hand():
    # -10 uA for the first 400 ns of a 1 us window and -20 uA after: 16 uA on average
    time = np.linspace(0, 2e-6, 2001)
    current = np.where((time >= 1e-6) & (time < 1.4e-6), -10e-6, -20e-6)
    assert measure.mean_supply(time, current, 1e-6, 2e-6) == pytest.approx(16e-6, rel=1e-3)


@pytest.mark.parametrize("start, end", [(-1e-9, 1e-6), (1e-6, 2.001e-6)])
def test_mean_supply_outside_the_waveform_fails(start, end):
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.mean_supply(time, np.zeros_like(time), start, end)


def test_mean_supply_against_a_second_simulation(tmp_path):
    # a 100 kOhm load on 1.2 V draws 12 uA, and ngspice reads the source's current as -12 uA
    deck = "\n".join(["supply of a resistor", "vdd v_dd 0 1.2", "r1 v_dd 0 100k", ".control", "set num_threads=1",
                      "tran 10n 2u", "write supply.raw v(v_dd) i(vdd)", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "supply")
    time, (current,) = measure.read_waveform(tmp_path / "supply.raw", ["i(vdd)"])
    assert measure.mean_supply(time, current, 0.5e-6, 1.5e-6) == pytest.approx(12e-6, rel=1e-6)


def converter_waves(rises=(40e-9,) * 4):
    time, ramp = cycles()
    start = np.zeros_like(time)
    for begin in STARTS:
        start[(time >= begin) & (time < begin + RAMP_TIME)] = VDD
    current = np.full_like(time, -16e-6)
    return time, [ramp, start, stop_wave(time, rises), current]


def test_reset_figures_of_the_converter(monkeypatch, inputs):
    monkeypatch.setattr(measure, "read_waveform", lambda path, names: converter_waves())
    figures = measure.reset("unused", inputs)
    assert figures["stop_fault"] is None
    assert figures["settle_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["supply_ua"] == pytest.approx(16.0, rel=1e-9)


def test_reset_figures_fail_high_when_stop_misbehaves(monkeypatch, inputs):
    monkeypatch.setattr(measure, "read_waveform", lambda path, names: converter_waves((40e-9, None, 40e-9, 40e-9)))
    figures = measure.reset("unused", inputs)
    assert figures["settle_mv"] == figures["supply_ua"] == measure.STOP_FAILED
    assert figures["stop_fault"] == "STOP does not rise in cycle 2 while START is high"


def test_reset_needs_four_cycles(monkeypatch, inputs):
    inputs["bench"]["reset_cycles"] = 3
    monkeypatch.setattr(measure, "read_waveform", lambda path, names: converter_waves())
    with pytest.raises(measure.MeasureError, match="runs 3 cycles"):
        measure.reset("unused", inputs)


def test_reset_without_its_waveform_fails(tmp_path, inputs):
    with pytest.raises(measure.MeasureError, match="reset.raw is missing"):
        measure.reset(tmp_path, inputs)
