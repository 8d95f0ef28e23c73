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
        measure.reset(tmp_path, inputs)


def test_garbled_waveform_fails(tmp_path, inputs):
    (tmp_path / "reset.raw").write_bytes(b"Title: x\nNo. Variables: 2\nthis is not a raw file\n")
    with pytest.raises(measure.MeasureError, match="can't be read|holds"):
        measure.reset(tmp_path, inputs)


def test_command_line_fails_without_a_waveform(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.measure", "reset", str(tmp_path)],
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
        ".control", f"tran 0.1n {end} 0 0.1n", "write reset.raw v(ramp)", ".endc", ".end", ""])


def test_second_simulation_of_a_growing_ramp(tmp_path, inputs):
    ngspice.run(drift_deck(inputs, 0.2), tmp_path, "growing")
    result = measure.reset(tmp_path, inputs)
    # cycle 4 is three steps above cycle 1 at B
    assert result.drift_mv == pytest.approx(0.6, rel=2e-3)
    assert (result.cycle, result.instant) == (4, "B")
    assert paper.from_inputs(inputs["converter"]).end_v == pytest.approx(B)
