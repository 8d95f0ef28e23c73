import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import kit, measure, ngspice, paper

A, B, SPAN = 0.09375, 0.69375, 0.6
SLOPE = 2.4e6
START = 2.5e-6
RAMP_TIME = 500e-9
CLAMP = 0.9


def waveform(shape, step=0.1e-9):
    """A ramp from START with a given shape in the elapsed time, clamped at CLAMP."""
    time = np.arange(0, START + RAMP_TIME, step)
    elapsed = np.clip(time - START, 0, None)
    return time, np.minimum(shape(elapsed), CLAMP)


def parabola_hand(bow):
    """Crossings and hand INL of v = s t - c t^2; the chord deviation peaks at c (tb - ta)^2 / 4."""
    def crossing(level):
        return (SLOPE - np.sqrt(SLOPE ** 2 - 4 * bow * level)) / (2 * bow)
    t_a, t_b = crossing(A), crossing(B)
    return t_a, t_b, 100 * bow * (t_b - t_a) ** 2 / 4 / SPAN


def bow_for(inl_pct):
    """The c of v = s t - c t^2 that gives an INL, found by bisection on the hand formula."""
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = (low + high) / 2
        if parabola_hand(middle)[2] < inl_pct:
            low = middle
        else:
            high = middle
    return low


def figures(time, voltage):
    return measure.ramp_figures(time, voltage, START, A, B, RAMP_TIME)


def test_straight_ramp():
    result = figures(*waveform(lambda t: SLOPE * t))
    assert result.inl_pct < 1e-6
    assert result.slope_v_per_us == pytest.approx(2.4, rel=1e-6)
    assert result.ab_time_ns == pytest.approx(250.0, rel=1e-6)
    assert result.compliance_v == pytest.approx(CLAMP, abs=0.015)


def test_quadratic_bow_against_hand_value():
    bow = bow_for(0.05)
    t_a, t_b, hand = parabola_hand(bow)
    result = figures(*waveform(lambda t: SLOPE * t - bow * t * t))
    assert result.inl_pct == pytest.approx(hand, rel=1e-3)
    assert result.ab_time_ns == pytest.approx((t_b - t_a) * 1e9, rel=1e-6)
    assert result.slope_v_per_us == pytest.approx(SPAN / (t_b - t_a) * 1e-6, rel=1e-6)


@pytest.mark.parametrize("inl, past", [(0.1001, True), (0.0999, False)])
def test_bow_either_side_of_the_limit(inl, past):
    bow = bow_for(inl)
    result = figures(*waveform(lambda t: SLOPE * t - bow * t * t))
    assert bool(result.inl_pct > 0.1) is past


def bumps(first, second):
    """A straight ramp with a bump of the first height at a third of the span and the second at two thirds."""
    width = 10e-9

    def shape(t):
        center_one, center_two = (A / SLOPE) + 250e-9 / 3, (A / SLOPE) + 500e-9 / 3
        return (SLOPE * t + first * np.exp(-((t - center_one) / width) ** 2)
                + second * np.exp(-((t - center_two) / width) ** 2))
    return shape


@pytest.mark.parametrize("first, second", [(0.5e-3, -0.7e-3), (-0.7e-3, 0.5e-3), (0.7e-3, -0.5e-3), (-0.5e-3, 0.7e-3)])
def test_largest_deviation_of_either_sign_in_both_orders(first, second):
    result = figures(*waveform(bumps(first, second)))
    assert result.inl_pct == pytest.approx(100 * 0.7e-3 / SPAN, rel=2e-3)


def test_ramp_that_never_reaches_b_fails():
    with pytest.raises(measure.MeasureError, match="never rises"):
        figures(*waveform(lambda t: np.minimum(SLOPE * t, 0.6)))


def test_ramp_that_never_reaches_compliance_fails():
    time = np.arange(0, START + RAMP_TIME, 0.1e-9)
    voltage = SLOPE * np.clip(time - START, 0, None)
    with pytest.raises(measure.MeasureError, match="compliance"):
        figures(time, voltage)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_waveform(tmp_path / "ramp.raw", ["v(ramp)"])


@pytest.mark.parametrize("content", [b"", b"Title: x\nthis is not a raw file\n", bytes(range(256)) * 8])
def test_garbled_waveform_fails(tmp_path, content):
    path = tmp_path / "ramp.raw"
    path.write_bytes(content)
    with pytest.raises(measure.MeasureError, match="can't be read|holds"):
        measure.read_waveform(path, ["v(ramp)"])


def test_command_line_fails_without_a_waveform(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.measure", "ramp", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def quadratic_deck(bow):
    # an ideal source draws the ramp, so ngspice writes the raw file that the bench would
    elapsed = f"max(time-{START}, 0)"
    return "\n".join([
        "quadratic ramp", f"b1 ramp 0 v=min({SLOPE}*{elapsed} - {bow}*{elapsed}*{elapsed}, {CLAMP})",
        "r1 ramp 0 1meg", ".control", f"tran 0.1n {START + RAMP_TIME} 0 0.1n", "write ramp.raw v(ramp)",
        ".endc", ".end", ""])


def test_second_simulation_of_a_quadratic_ramp(tmp_path, inputs):
    bow = bow_for(0.08)
    ngspice.run(quadratic_deck(bow), tmp_path, "quadratic")
    result = measure.ramp(tmp_path, inputs)
    t_a, t_b, hand = parabola_hand(bow)
    assert result.inl_pct == pytest.approx(hand, rel=1e-2)
    assert result.ab_time_ns == pytest.approx((t_b - t_a) * 1e9, rel=1e-4)
    assert paper.from_inputs(inputs["converter"]).start_v == pytest.approx(A)


def test_third_cycle_is_measured(inputs):
    # cycles 1 and 2 are straight and cycle 3 bows, so only a read of cycle 3 sees the bow
    from fracdelay_sizer import benches
    bow = bow_for(0.06)
    starts = [benches.cycle_start(inputs, cycle) for cycle in (1, 2, 3)]
    assert starts[2] == pytest.approx(START)
    time = np.arange(0, START + RAMP_TIME, 0.1e-9)
    voltage = np.zeros_like(time)
    for cycle, start in enumerate(starts):
        elapsed = time - start
        inside = (elapsed >= 0) & (elapsed < RAMP_TIME)
        curve = SLOPE * elapsed - (bow if cycle == 2 else 0) * elapsed ** 2
        voltage[inside] = np.minimum(curve[inside], CLAMP)
    result = measure.ramp_figures(time, voltage, starts[2], A, B, RAMP_TIME)
    assert result.inl_pct == pytest.approx(parabola_hand(bow)[2], rel=1e-3)
    first = measure.ramp_figures(time, voltage, starts[0], A, B, RAMP_TIME)
    assert first.inl_pct < 1e-6


@pytest.mark.parametrize("step", [3e-3, -2e-3])
def test_pedestal_against_hand_value(step):
    # the reset level is 1 mV, and at the middle of START's edge the ramp steps by step, then rises at SLOPE
    edge = 100e-12
    time = np.arange(0, START + RAMP_TIME, 0.1e-9)
    voltage = np.where(time < START + edge / 2, 1e-3, 1e-3 + step + SLOPE * (time - START - edge / 2))
    assert measure.pedestal(time, voltage, START, edge, A, B) == pytest.approx(step, rel=1e-6, abs=1e-9)


def test_pedestal_of_a_ramp_that_never_reaches_b_fails():
    time, voltage = waveform(lambda t: np.minimum(SLOPE * t, 0.6))
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.pedestal(time, voltage, START, 100e-12, A, B)


def knee(voltage_at_knee, time_constant):
    """A straight ramp whose slope falls linearly in time from the knee on: s (1 - (t - t_k) / tau)."""
    t_knee = voltage_at_knee / SLOPE

    def shape(t):
        past = np.clip(t - t_knee, 0, None)
        return SLOPE * t - SLOPE * past ** 2 / (2 * time_constant)
    return shape


def test_compliance_against_hand_value():
    # The slope is 5 % down 0.05 tau after the knee: 0.8 V + s (0.05 tau) - s (0.05 tau)^2 / (2 tau) = 0.8234 V.
    # A 4 % or 10 % threshold would read 2.4 or 11.7 mV away.
    tau = 200e-9
    hand = 0.8 + SLOPE * 0.05 * tau - SLOPE * (0.05 * tau) ** 2 / (2 * tau)
    result = figures(*waveform(knee(0.8, tau)))
    assert result.compliance_v == pytest.approx(hand, abs=0.3e-3)


def dips(time, first, second):
    """A straight ramp from START whose slope falls by first for 10 ns from 0.75 V on and by second from
    0.82 V on."""
    elapsed = time - START
    slope = np.where(elapsed >= 0, SLOPE, 0.0)
    for level, drop in ((0.75, first), (0.82, second)):
        slope[(elapsed >= level / SLOPE) & (elapsed < level / SLOPE + 10e-9)] *= 1 - drop
    return np.minimum(np.concatenate([[0], np.cumsum(slope[:-1] * np.diff(time))]), CLAMP)


@pytest.mark.parametrize("first, second, hand", [(0.1, 0.3, 0.75), (0.3, 0.1, 0.75 - 1.667e-9 * SLOPE)])
def test_compliance_is_the_first_of_two_slope_drops_in_both_orders(first, second, hand):
    # The 5 ns window sees a slope step as a linear fall over 5 ns, 5 % down 5 ns * 0.05 / drop after it begins.
    time = np.arange(0, START + RAMP_TIME, 0.1e-9)
    assert figures(time, dips(time, first, second)).compliance_v == pytest.approx(hand, abs=0.5e-3)


@pytest.mark.parametrize("late_ns, message", [(1, "reaches 0.693. V only 501.0 ns after START"),
                                             (-1, "no points between B and the end of the ramp")])
def test_b_either_side_of_start_falling(late_ns, message):
    # B 1 ns inside passes the B check, and then fails for want of room to find compliance
    slope = B / (RAMP_TIME + late_ns * 1e-9)
    time = np.arange(0, START + RAMP_TIME + 10e-9, 0.1e-9)
    voltage = slope * np.clip(time - START, 0, None)
    with pytest.raises(measure.MeasureError, match=message):
        figures(time, voltage)


def test_first_rising_crossing_is_taken_in_both_orders():
    time = np.linspace(0, 40e-9, 4001)
    steep_then_shallow = np.interp(time, [0, 5e-9, 10e-9, 30e-9], [0, 1, 0, 1])
    shallow_then_steep = np.interp(time, [0, 20e-9, 25e-9, 30e-9], [0, 1, 0, 1])
    assert measure.rising_crossing(time, steep_then_shallow, 0.5, 0) == pytest.approx(2.5e-9, rel=1e-9)
    assert measure.rising_crossing(time, shallow_then_steep, 0.5, 0) == pytest.approx(10e-9, rel=1e-9)
    assert measure.rising_crossing(time, steep_then_shallow, 0.5, 6e-9) == pytest.approx(20e-9, rel=1e-9)


CASES = Path(__file__).parent / "cases"


def test_waveform_with_a_value_that_is_not_a_number_fails():
    time, (voltage,) = measure.read_waveform(CASES / "ramp_finite.raw", ["v(ramp)"])
    assert list(voltage) == [1e-3, 3e-3, 5e-3, 7e-3]
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_waveform(CASES / "ramp_nan.raw", ["v(ramp)"])


def ascii_raw(path, times):
    """An ngspice ASCII raw file of v(ramp) against time, 1 mV more at every point."""
    lines = ["Title: a case for the waveform reader", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(ramp)\tvoltage",
             "Values:"]
    for index, instant in enumerate(times):
        lines += [f"{index}\t{instant:.15e}", f"\t{(index + 1) * 1e-3:.15e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waveform_of_three_points_is_read(tmp_path):
    time, (voltage,) = measure.read_waveform(ascii_raw(tmp_path / "ramp.raw", [0, 1e-9, 2e-9]), ["v(ramp)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(voltage) == [1e-3, 2e-3, 3e-3]


def test_waveform_of_two_points_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="holds 2 points"):
        measure.read_waveform(ascii_raw(tmp_path / "ramp.raw", [0, 1e-9]), ["v(ramp)"])


@pytest.mark.parametrize("times, message", [([0, 1e-9, 1e-9, 2e-9], "repeats at 1e-09 s"),
                                            ([0, 2e-9, 1e-9, 3e-9], "goes back at 1e-09 s"),
                                            ([0, 1e-9, 2e-9, 2e-9], "repeats at 2e-09 s"),
                                            ([0, 1e-9, 1e-9, 0.5e-9, 2e-9], "repeats at 1e-09 s"),
                                            ([0, 2e-9, 1e-9, 1e-9, 3e-9], "goes back at 1e-09 s")])
def test_time_that_repeats_or_goes_back_fails(tmp_path, times, message):
    # with both faults in a waveform, the first one is named
    with pytest.raises(measure.MeasureError, match=f"time column that {message}"):
        measure.read_waveform(ascii_raw(tmp_path / "ramp.raw", times), ["v(ramp)"])
