import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import benches, ngspice, wakeup

ROOT = Path(__file__).resolve().parent.parent
B = 0.69375
SLOPE = 2.4e6
B_TIME = B / SLOPE
PERIOD = 1e-6
RAMP_TIME = 500e-9
EDGE = 100e-12
HIGH = 1.2


def starts(cycles):
    return wakeup.WAKE_START_S + PERIOD * np.arange(cycles)


def run(errors_mv, shift=0.0, high=RAMP_TIME, slope=SLOPE):
    """Piecewise-linear ramp and START, one cycle per entry of errors_mv. Each cycle's slope is scaled so that,
    at the instant where the last cycle crosses B, it lies errors_mv above the last cycle's value scaled by
    (B + last) / B; with a last entry of 0 the cycle lies exactly errors_mv from B. The ramp runs for high."""
    offsets = np.unique([0, EDGE, RAMP_TIME, RAMP_TIME + EDGE, high, high + EDGE])
    starting = (offsets >= EDGE) & (offsets <= RAMP_TIME)
    times, ramps, levels = [np.zeros(1)], [np.zeros(1)], [np.zeros(1)]
    for start, error in zip(starts(len(errors_mv)) + shift, errors_mv):
        times.append(start + offsets)
        ramps.append(np.where(offsets <= high, slope * (1 + error * 1e-3 / B) * offsets, 0))
        levels.append(np.where(starting, HIGH, 0))
    return np.concatenate(times), np.concatenate(ramps), np.concatenate(levels)


def cut(waveform, end):
    """The waveform up to end, with a last point interpolated there."""
    time, ramp, start = waveform
    keep = time < end
    return (np.append(time[keep], end), np.append(ramp[keep], np.interp(end, time, ramp)),
            np.append(start[keep], np.interp(end, time, start)))


def figures(waveform, cycles=None):
    time, ramp, start = waveform
    return wakeup.wakeup_figures(time, ramp, start, starts(cycles or np.sum(np.diff(start) > 0)), B, RAMP_TIME)


def steps(cycles=30, **errors):
    """Errors in mV by cycle number (c1=..., c12=...), 0 elsewhere."""
    values = np.zeros(cycles)
    for name, value in errors.items():
        values[int(name[1:]) - 1] = value
    return values


def test_settled_run_settles_in_its_first_cycle():
    result = figures(run(np.zeros(25)))
    assert result.cycles_to_settle == 1
    assert result.first_cycle_error_mv == pytest.approx(0, abs=1e-9)
    assert result.b_time_ns == pytest.approx(B_TIME * 1e9, rel=1e-9)
    assert result.values_v[-1] == pytest.approx(B, abs=1e-12)


def test_exponential_approach_against_hand_value():
    # Cycle k lies 100 mV exp(-(k - 1) / 4) below a plain ramp, so against cycle 50 cycle 22 is off by
    # 100 mV (exp(-5.25) - exp(-12.25)) = 0.524 mV and cycle 23 by 0.408 mV, and cycle 41 by 0.0041 mV.
    # The last cycle's own 0.48 uV scales every figure by B / (B - 0.48 uV).
    cycle = np.arange(1, 51)
    result = figures(run(-100 * np.exp(-(cycle - 1) / 4)))
    scale = B / (B - 0.1 * math.exp(-49 / 4))
    assert result.cycles_to_settle == 23
    assert result.errors_mv[21] == pytest.approx(-100 * (math.exp(-5.25) - math.exp(-12.25)) * scale, rel=1e-9)
    assert result.errors_mv[22] == pytest.approx(-0.4082, abs=1e-4)
    assert result.first_cycle_error_mv == pytest.approx(-100 * (1 - math.exp(-12.25)) * scale, rel=1e-9)
    assert result.last_cycles_spread_mv == pytest.approx(100 * (math.exp(-10) - math.exp(-12.25)) * scale, rel=1e-9)
    assert result.b_time_ns == pytest.approx(B_TIME * 1e9 / (1 - 0.1 * math.exp(-12.25) / B), rel=1e-9)


@pytest.mark.parametrize("deciding_mv, cycles", [(0.501, 11), (0.499, 10), (-0.501, 11), (-0.499, 10)])
def test_tolerance_either_side_in_the_deciding_cycle(deciding_mv, cycles):
    errors = steps(**{f"c{cycle}": -5 for cycle in range(1, 10)}, c10=deciding_mv)
    result = figures(run(errors))
    assert result.cycles_to_settle == cycles
    assert result.first_cycle_error_mv == pytest.approx(-5, rel=1e-9)


@pytest.mark.parametrize("earlier, later", [(0.6, -0.6), (-0.6, 0.6), (0.6, 0.6), (-0.6, -0.6)])
def test_a_cycle_that_leaves_the_band_again_counts(earlier, later):
    # inside from cycle 2, out again at cycles 8 and 12
    result = figures(run(steps(c1=-5, c8=earlier, c12=later)))
    assert result.cycles_to_settle == 13


@pytest.mark.parametrize("larger, smaller", [(8, 12), (12, 8)])
def test_the_later_excursion_counts_whichever_is_larger(larger, smaller):
    result = figures(run(steps(**{f"c{larger}": 3.0, f"c{smaller}": -0.7})))
    assert result.cycles_to_settle == 13
    assert result.first_cycle_error_mv == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("spread_mv, settled", [(0.0501, False), (0.0499, True), (-0.0501, False), (-0.0499, True)])
def test_last_ten_cycles_either_side_of_a_tenth_of_the_tolerance(spread_mv, settled):
    # cycle 21 is the first of the last ten of 30
    errors = steps(c1=-5, c21=spread_mv)
    if settled:
        result = figures(run(errors))
        assert result.last_cycles_spread_mv == pytest.approx(abs(spread_mv), rel=1e-6)
        assert result.cycles_to_settle == 2
    else:
        with pytest.raises(wakeup.WakeupError, match="not settled: cycle 21 lies 0.0501 mV"):
            figures(run(errors))


@pytest.mark.parametrize("first, second", [(0.03, -0.04), (-0.04, 0.03), (-0.03, 0.04), (0.04, -0.03)])
def test_last_ten_spread_is_the_largest_of_either_sign(first, second):
    result = figures(run(steps(c22=first, c27=second)))
    assert result.last_cycles_spread_mv == pytest.approx(0.04, rel=1e-6)


def test_a_cycle_before_the_last_ten_is_not_judged_for_settling():
    result = figures(run(steps(c20=0.6)))
    assert result.cycles_to_settle == 21
    assert result.last_cycles_spread_mv == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("cycles, refused", [(19, True), (20, False)])
def test_at_least_twenty_cycles(cycles, refused):
    waveform = run(np.zeros(cycles))
    if refused:
        with pytest.raises(wakeup.WakeupError, match="at least 20 cycles, got 19"):
            figures(waveform)
    else:
        assert figures(waveform).cycles_to_settle == 1


@pytest.mark.parametrize("vector", [0, 1, 2])
@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_values_that_are_not_finite_fail(vector, value):
    waveform = [array.copy() for array in run(np.zeros(25))]
    waveform[vector][40] = value
    with pytest.raises(wakeup.WakeupError, match="not finite"):
        figures(waveform, 25)


@pytest.mark.parametrize("change", ["repeat", "back"])
def test_time_that_repeats_or_goes_back_fails(change):
    time, ramp, start = run(np.zeros(25))
    time = time.copy()
    time[41] = time[40] if change == "repeat" else time[40] - 1e-12
    with pytest.raises(wakeup.WakeupError, match="repeats or goes back"):
        figures((time, ramp, start), 25)


def test_vectors_of_unequal_length_fail():
    time, ramp, start = run(np.zeros(25))
    with pytest.raises(wakeup.WakeupError, match="unequal length"):
        figures((time, ramp[:-1], start), 25)


def test_last_cycle_that_never_reaches_b_fails():
    # a last slope 0.57 times the plain one tops out at 0.68 V
    errors = steps(c30=-0.43 * B * 1e3)
    with pytest.raises(wakeup.WakeupError, match="last cycle never reaches 0.693. V"):
        figures(run(errors))


@pytest.mark.parametrize("late_ns, refused", [(1, True), (-1, False)])
def test_last_b_either_side_of_start_falling(late_ns, refused):
    # the ramp runs on for 10 ns after START falls
    waveform = run(np.zeros(25), high=RAMP_TIME + 10e-9, slope=B / (RAMP_TIME + late_ns * 1e-9))
    if refused:
        with pytest.raises(wakeup.WakeupError, match="only 501.0 ns after START, after START falls"):
            figures(waveform, 25)
    else:
        assert figures(waveform, 25).b_time_ns == pytest.approx(499, rel=1e-9)


@pytest.mark.parametrize("margin_ns, refused", [(-1, True), (1, False)])
def test_run_end_either_side_of_the_last_instant(margin_ns, refused):
    waveform = cut(run(np.zeros(25)), starts(25)[-1] + B_TIME + margin_ns * 1e-9)
    if refused:
        with pytest.raises(wakeup.WakeupError, match=r"run ends at 34\.288\d us, before the last cycle reaches"):
            figures(waveform, 25)
    else:
        assert figures(waveform, 25).cycles_to_settle == 1


def test_run_that_ends_before_the_last_start_fails():
    with pytest.raises(wakeup.WakeupError, match="START rises 24 times in the waveform, against 25"):
        figures(cut(run(np.zeros(25)), starts(25)[-1] - 0.2e-6), 25)


@pytest.mark.parametrize("cycles", [24, 26])
def test_run_of_another_length_fails(cycles):
    with pytest.raises(wakeup.WakeupError, match=f"START rises 25 times in the waveform, against {cycles}"):
        figures(run(np.zeros(25)), cycles)


@pytest.mark.parametrize("shift_us, cycle", [(1, 1), (-1, 1), (0.6, 1)])
def test_start_that_runs_from_another_instant_fails(shift_us, cycle):
    with pytest.raises(wakeup.WakeupError, match=f"START of cycle {cycle} rises"):
        figures(run(np.zeros(25), shift=shift_us * 1e-6), 25)


def test_cycle_starts_follow_the_sample_period(inputs):
    assert wakeup.cycle_starts(inputs, 3) == pytest.approx([10e-6, 11e-6, 12e-6], rel=1e-12)
    assert benches.timing(inputs)["t_ramp"] == pytest.approx(RAMP_TIME)


def test_missing_waveform_fails(tmp_path, inputs):
    with pytest.raises(wakeup.WakeupError, match="missing"):
        wakeup.wakeup(tmp_path, inputs)


def test_garbled_waveform_fails(tmp_path, inputs):
    (tmp_path / "wakeup.raw").write_bytes(b"Title: x\nNo. Variables: 2\nthis is not a raw file\n")
    with pytest.raises(wakeup.WakeupError, match="can't be read|holds"):
        wakeup.wakeup(tmp_path, inputs)


# An ideal cell in the wake-up deck: 2.4 uA into 1 pF and the bench's comparator capacitor, scaled by
# 1 - 0.4 exp(-t / 2 us) as a bias that settles, and reset through 1 mS while START is low. The run takes
# reltol=1e-5, because at 1e-4 single cycles of this cell scatter by 0.03 mV at B.
IDEAL_CELL = """.subckt vtc_ramp vdd vss ibias start ramp
rbias ibias vss 1meg
cramp ramp vss 1p
bcharge vss ramp i=2.4u*(1-0.4*exp(-time/2u))*v(start)/1.2
breset ramp vss i=1m*v(ramp)*(1-v(start)/1.2)
.ends vtc_ramp"""


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    from fracdelay_sizer import sizing
    inputs = sizing.load_inputs(ROOT / "sizing" / "vtc.toml")
    folder = tmp_path_factory.mktemp("wakeup")
    (folder / "params.spice").write_text(benches.render(inputs) + ".param wake_cycles=20\n")
    body = (ROOT / "benches" / "vtc" / "wakeup.sp").read_text().splitlines()
    end = body.index(".end")
    deck = [body[0], ".param vdd=1.2", ".options reltol=1e-5", IDEAL_CELL, *body[1:end], ".include params.spice", *body[end:], ""]
    ngspice.run("\n".join(deck), folder, "wakeup")
    return folder


def test_ideal_cell_in_the_deck_against_hand_value(ideal_run, inputs):
    # The bench adds the comparator's 38 fF to the cell's 1 pF, so at the last cycle's B (300.1 ns at
    # 2.312 V/us) cycle k lies 0.4 x 2.312 V/us x 2 us x (1 - exp(-0.1500)) exp(-(9 + k) / 2) below it:
    # 1.737 mV at cycle 1, 0.639 mV at cycle 3 and 0.388 mV at cycle 4.
    result = wakeup.wakeup(ideal_run, inputs, 20)
    assert result.cycles_to_settle == 4
    assert result.first_cycle_error_mv == pytest.approx(-1.737, rel=0.01)
    assert result.errors_mv[2] == pytest.approx(-0.639, rel=0.01)
    assert result.b_time_ns == pytest.approx(300.1, abs=0.5)


def test_command_line_on_a_run_folder(ideal_run):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.wakeup", str(ideal_run), "--cycles", "20"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["cycles_to_settle"] == "4"
    assert float(lines["first_cycle_error_mv"]) == pytest.approx(-1.737, rel=0.01)
    assert set(lines) == {"cycles_to_settle", "first_cycle_error_mv", "last_cycles_spread_mv", "b_time_ns"}


def test_command_line_on_a_damaged_run_folder(ideal_run, tmp_path):
    raw = (ideal_run / "wakeup.raw").read_bytes()
    (tmp_path / "wakeup.raw").write_bytes(raw[:len(raw) // 2])
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.wakeup", str(tmp_path), "--cycles", "20"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("error: waveform") and "can't be read" in result.stderr
    assert result.stdout == ""


def test_command_line_with_the_wrong_cycle_count(ideal_run):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.wakeup", str(ideal_run)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "START rises 20 times in the waveform, against 300" in result.stderr


def test_command_line_fails_without_a_waveform(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.wakeup", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "missing" in result.stderr
