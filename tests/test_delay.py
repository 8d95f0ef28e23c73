import subprocess
import sys

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from fracdelay_sizer import benches, delay, ngspice

A, B = 0.09375, 0.69375
LEVELS = A + 0.1 * np.arange(7)
SLOPE = 2.4e6
STARTS = [0.5e-6, 1.5e-6, 2.5e-6]
RAMP_TIME = 500e-9
VDD = 1.2
CLAMP = 0.9
START_EDGE = 100e-12
STOP_EDGE = 200e-12
STOP_FALL = 5e-9
NAMES = ["ramp", "stop", "start", "vin", "vdd"]


def waves(vin, delays=(1e-9, 1e-9, 1e-9), vdd=VDD, step=10e-9, shifts=(0, 0, 0), slope=SLOPE, top=CLAMP,
          high=RAMP_TIME, swing=None):
    """Piecewise-linear waveforms of one input's three cycles: START edges, a ramp of the given slope that
    stops at top and resets after high, and STOP centred the cycle's delay after the ramp crosses vin
    (None leaves STOP low in that cycle). The grid holds every corner, so crossings interpolate exactly."""
    swing = vdd if swing is None else swing
    start, ramp, stop = [(0, 0)], [(0, 0)], [(0, 0)]
    for instant, shift, cycle_delay in zip(STARTS, shifts, delays):
        edge = instant + shift
        start += [(edge, 0), (edge + START_EDGE, vdd), (edge + RAMP_TIME, vdd), (edge + RAMP_TIME + START_EDGE, 0)]
        peak = min(top / slope, high)
        ramp += [(edge, 0), (edge + peak, slope * peak)]
        if peak < high:
            ramp.append((edge + high, slope * peak))
        ramp.append((edge + high + 1e-9, 0))
        if cycle_delay is not None:
            center = edge + vin / slope + cycle_delay
            stop += [(center - STOP_EDGE / 2, 0), (center + STOP_EDGE / 2, swing),
                     (edge + RAMP_TIME + STOP_FALL, swing), (edge + RAMP_TIME + STOP_FALL + STOP_EDGE, 0)]
    last = STARTS[2] + shifts[2] + vin / slope + (delays[2] if delays[2] is not None else 20e-9)
    end = last + 20e-9

    corners = [t for points in (start, ramp, stop) for t, _ in points if t <= end]
    time = np.union1d(np.arange(0, end, step), corners)
    shapes = [np.interp(time, *zip(*points)) for points in (ramp, stop, start)]
    return time, dict(zip(NAMES, [*shapes, np.full_like(time, vin), np.full_like(time, vdd)]))


def measured(time, vectors, number=1):
    return delay.input_delay(time, *(vectors[name] for name in NAMES), STARTS, RAMP_TIME, number)


def write_raw(path, time, vectors):
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False, encoding="utf_8")
    raw.add_trace(Trace("time", time))
    for name, vector in zip(delay.VECTORS, (vectors[name] for name in NAMES)):
        raw.add_trace(Trace(name, vector, numerical_type="double"))
    raw.save(path)


def write_folder(folder, delays_ns, **changes):
    for number, (level, value) in enumerate(zip(LEVELS, delays_ns), 1):
        time, vectors = waves(level, delays=(value * 1e-9,) * 3, **changes)
        write_raw(folder / f"delay_{number}.raw", time, vectors)
    return folder


# Delays of 1 + 0.5 x + (x - 0.3)^2 ns over x = vin - A: 1.09, 1.09, 1.11, 1.15, 1.21, 1.29 and 1.39 ns.
# The spread is 300 ps, and STOP's time bows 90 ps off the endpoint line at input 4.
BOWED_NS = [1.09, 1.09, 1.11, 1.15, 1.21, 1.29, 1.39]


def test_seven_inputs_from_a_to_b(inputs):
    assert delay.input_levels(inputs) * 1e3 == pytest.approx([93.75, 193.75, 293.75, 393.75, 493.75, 593.75, 693.75],
                                                             abs=1e-9)
    assert [benches.cycle_start(inputs, cycle) for cycle in (1, 2, 3)] == pytest.approx(STARTS, abs=1e-15)


def test_known_edge_pair():
    # At 2.4 V/us the ramp passes A 39.0625 ns after START of cycle 3. STOP's edge is centred 1.5 ns later, at
    # 40.5625 ns, and START crosses VDD/2 in the middle of its 100 ps edge, so STOP comes 40.5125 ns after START.
    result = measured(*waves(A, delays=(3e-9, 2e-9, 1.5e-9), step=0.1e-9))
    assert result.delay_s == pytest.approx(1.5e-9, abs=1e-12)
    assert result.stop_time_s == pytest.approx(40.5125e-9, abs=1e-12)


def test_stop_is_read_at_half_the_supply_of_its_own_file():
    # STOP swings 0 to 1.2 V in 200 ps, but v(v_dd) is 1.0 V: the 0.5 V crossing sits 100 ps - 0.5 / 1.2 * 200 ps
    # = 16.67 ps before the edge's centre. Reading at 0.6 V would give 1.5 ns.
    result = measured(*waves(A, delays=(1.5e-9,) * 3, vdd=1.0, swing=1.2, step=0.1e-9))
    assert result.delay_s == pytest.approx(1.5e-9 - 16.667e-12, abs=1e-12)


def test_falling_stop_fails():
    time, vectors = waves(A, delays=(1.5e-9,) * 3, step=0.1e-9)
    vectors["stop"] = VDD - vectors["stop"]
    with pytest.raises(delay.DelayError, match="input 1, cycle 1: STOP is at 1.2 V at START"):
        measured(time, vectors)


@pytest.mark.parametrize("variation_ps", [488.5, 487.5])
@pytest.mark.parametrize("largest", ["first", "last"])
def test_variation_either_side_of_an_lsb_in_both_orders(tmp_path, inputs, variation_ps, largest):
    delays_ns = [1.3, 1.2, 1.25, 1.1, 1.15, 1.05, 1.0]
    delays_ns[0] = 1.0 + variation_ps * 1e-3
    if largest == "last":
        delays_ns.reverse()
    figures = delay.delay(write_folder(tmp_path, delays_ns), inputs)
    assert figures["variation_ps"] == pytest.approx(variation_ps, abs=1e-3)
    assert (figures["variation_ps"] > 488) is (variation_ps > 488)
    assert figures["delay_max_ns"] == pytest.approx(1.0 + variation_ps * 1e-3, abs=1e-6)
    assert figures["delay_min_ns"] == pytest.approx(1.0, abs=1e-6)
    assert [figures[f"delay_{number}_ns"] for number in range(1, 8)] == pytest.approx(delays_ns, abs=1e-6)


@pytest.mark.parametrize("moved, hand_ps", [(4, 37.0), (7, 35.0)])
def test_stop_inl_against_hand_value(tmp_path, inputs, moved, hand_ps):
    # Input 4 moved by 37 ps lies 37 ps off the line. Input 7 moved by 42 ps tilts the endpoint line, which then
    # passes 42 * 5 / 6 = 35 ps above input 6; a best-fit line would give less.
    delays_ns = [1.0] * 7
    delays_ns[moved - 1] += {4: 37e-3, 7: 42e-3}[moved]
    figures = delay.delay(write_folder(tmp_path, delays_ns), inputs)
    assert figures["stop_inl_ps"] == pytest.approx(hand_ps, abs=1e-3)


@pytest.mark.parametrize("third, fifth", [(20e-12, -30e-12), (-30e-12, 20e-12), (30e-12, -20e-12), (-20e-12, 30e-12)])
def test_largest_inl_deviation_of_either_sign_in_both_orders(third, fifth):
    stops = 40e-9 + LEVELS / SLOPE
    stops[2] += third
    stops[4] += fifth
    conversions = [delay.Conversion(1e-9, stop) for stop in stops]
    assert delay.spread(conversions, LEVELS)["stop_inl_ps"] == pytest.approx(30, abs=1e-3)


def test_only_cycle_three_is_measured():
    result = measured(*waves(LEVELS[3], delays=(4e-9, 0.5e-9, 2e-9), step=0.1e-9))
    assert result.delay_s == pytest.approx(2e-9, abs=1e-12)


@pytest.mark.parametrize("cycle, ending", [(1, "before the next START"), (2, "before the next START"),
                                           (3, "before the run ends")])
def test_cycle_without_stop_fails(cycle, ending):
    delays = [1e-9] * 3
    delays[cycle - 1] = None
    with pytest.raises(delay.DelayError, match=f"input 5, cycle {cycle}: STOP never rises through 0.6 V {ending}"):
        measured(*waves(LEVELS[4], delays=delays, step=0.1e-9), number=5)


def test_stop_that_stays_high_into_the_next_cycle_fails():
    time, vectors = waves(A, step=0.1e-9)
    cycle_two = (time > STARTS[0] + 100e-9) & (time < STARTS[1] + 20e-9)
    vectors["stop"][cycle_two] = VDD
    with pytest.raises(delay.DelayError, match="input 1, cycle 2: STOP is at 1.2 V at START"):
        measured(time, vectors)


@pytest.mark.parametrize("share, fails", [(0.101, True), (0.099, False)])
def test_stop_level_at_start_either_side_of_a_tenth_of_vdd(share, fails):
    time, vectors = waves(A, step=0.1e-9)
    vectors["stop"][np.abs(time - STARTS[2]) < 10e-9] = share * VDD
    if fails:
        with pytest.raises(delay.DelayError, match=r"cycle 3: STOP is at 0.1212 V at START, not below 10 % of VDD"):
            measured(time, vectors)
    else:
        assert measured(time, vectors).delay_s == pytest.approx(1e-9, abs=1e-12)


@pytest.mark.parametrize("cycle, message", [(1, "rises through 0.6 V at 1500.050 ns"),
                                            (2, "rises through 0.6 V at 2500.050 ns"),
                                            (3, "never rises through 0.6 V after 2499.000 ns")])
def test_missing_start_fails(cycle, message):
    time, vectors = waves(A, step=0.1e-9)
    high = (time > STARTS[cycle - 1] - 1e-9) & (time < STARTS[cycle - 1] + RAMP_TIME + 1e-9)
    vectors["start"][high] = 0
    with pytest.raises(delay.DelayError, match=f"input 1, cycle {cycle}: START {message}"):
        measured(time, vectors)


@pytest.mark.parametrize("shift_ns, edge_ns", [(1.1, "1501.150"), (0.9, None), (-1.1, "2500.050"), (-0.9, None)])
def test_start_either_side_of_its_window(shift_ns, edge_ns):
    # START crosses VDD/2 50 ps into its edge, so a shift of 0.9 ns puts it 0.95 ns late and 1.1 ns 1.15 ns late.
    # The early shifts put it 0.85 and 1.05 ns early, and a START 1.05 ns early is missed, so the next one is named.
    shifts = (0, shift_ns * 1e-9, 0)
    time, vectors = waves(A, shifts=shifts, step=0.1e-9)
    if edge_ns:
        with pytest.raises(delay.DelayError, match=f"input 1, cycle 2: START rises through 0.6 V at {edge_ns} ns, "
                                                   "not within 1 ns of 1500.000 ns"):
            measured(time, vectors)
    else:
        assert measured(time, vectors).delay_s == pytest.approx(1e-9, abs=1e-12)


def test_ramp_that_never_reaches_vin_fails():
    with pytest.raises(delay.DelayError, match=r"input 7, cycle 3: the ramp does not rise through vin \(693.75 mV\)"):
        measured(*waves(B, top=B - 1e-3, step=0.1e-9), number=7)


@pytest.mark.parametrize("late_ns, fails", [(1, True), (-1, False)])
def test_ramp_crossing_either_side_of_start_falling(late_ns, fails):
    # the ramp goes on for 10 ns after START falls, where the crossing no longer counts
    slope = B / (RAMP_TIME + late_ns * 1e-9)
    time, vectors = waves(B, slope=slope, high=RAMP_TIME + 10e-9, delays=(0.5e-9,) * 3, step=0.1e-9)
    if fails:
        with pytest.raises(delay.DelayError, match="before START falls at 3000.0 ns"):
            measured(time, vectors)
    else:
        assert measured(time, vectors).delay_s == pytest.approx(0.5e-9, abs=1e-12)


@pytest.mark.parametrize("name", NAMES)
def test_value_that_is_not_finite_fails(name):
    time, vectors = waves(A)
    vectors[name][len(time) // 2] = np.nan
    with pytest.raises(delay.DelayError, match="input 1: the waveform holds values that are not finite"):
        measured(time, vectors)


def test_vectors_of_unequal_length_fail():
    time, vectors = waves(A)
    vectors["vin"] = vectors["vin"][:-1]
    with pytest.raises(delay.DelayError, match="unequal length"):
        measured(time, vectors)


def test_time_column_that_goes_back_fails():
    time, vectors = waves(A)
    time = time.copy()
    time[10], time[11] = time[11], time[10]
    with pytest.raises(delay.DelayError, match="time column goes back"):
        measured(time, vectors)


def test_dead_supply_fails():
    time, vectors = waves(A)
    vectors["vdd"][:] = 0
    with pytest.raises(delay.DelayError, match="supply's mean is 0 V"):
        measured(time, vectors)


def test_spread_needs_seven_finite_inputs():
    conversions = [delay.Conversion(1e-9, 40e-9 + level / SLOPE) for level in LEVELS]
    assert delay.spread(conversions, LEVELS)["stop_inl_ps"] == pytest.approx(0, abs=1e-6)
    with pytest.raises(delay.DelayError, match="7 inputs expected"):
        delay.spread(conversions[:6], LEVELS[:6])
    conversions[2] = delay.Conversion(np.inf, 40e-9)
    with pytest.raises(delay.DelayError, match="not finite"):
        delay.spread(conversions, LEVELS)


def test_missing_files_are_named(tmp_path, inputs):
    write_folder(tmp_path, BOWED_NS)
    (tmp_path / "delay_4.raw").unlink()
    (tmp_path / "delay_6.raw").unlink()
    with pytest.raises(delay.DelayError, match="delay_4.raw, delay_6.raw missing"):
        delay.delay(tmp_path, inputs)


@pytest.mark.parametrize("content", [b"", b"Title: x\nthis is not a raw file\n", bytes(range(256)) * 8])
def test_garbled_file_fails(tmp_path, inputs, content):
    write_folder(tmp_path, BOWED_NS)
    (tmp_path / "delay_3.raw").write_bytes(content)
    with pytest.raises(delay.DelayError, match="delay_3.raw (can't be read|holds)"):
        delay.delay(tmp_path, inputs)


def test_file_without_the_supply_fails(tmp_path, inputs):
    write_folder(tmp_path, BOWED_NS)
    time, vectors = waves(LEVELS[1])
    raw = RawWrite(plot_name="Transient Analysis", fastacces=False, encoding="utf_8")
    raw.add_trace(Trace("time", time))
    for name in ("ramp", "stop", "start", "vin"):
        raw.add_trace(Trace(f"v({name})", vectors[name], numerical_type="double"))
    raw.save(tmp_path / "delay_2.raw")
    with pytest.raises(delay.DelayError, match="delay_2.raw can't be read"):
        delay.delay(tmp_path, inputs)


def test_file_with_a_value_that_is_not_finite_fails(tmp_path, inputs):
    write_folder(tmp_path, BOWED_NS)
    time, vectors = waves(LEVELS[4])
    vectors["stop"][5] = np.nan
    write_raw(tmp_path / "delay_5.raw", time, vectors)
    with pytest.raises(delay.DelayError, match="delay_5.raw holds values that are not finite"):
        delay.delay(tmp_path, inputs)


@pytest.mark.parametrize("offset_mv, fails", [(0.11, True), (-0.11, True), (0.09, False)])
def test_vin_either_side_of_a_tenth_of_a_millivolt(tmp_path, inputs, offset_mv, fails):
    write_folder(tmp_path, BOWED_NS)
    time, vectors = waves(LEVELS[2], delays=(1.11e-9,) * 3)
    vectors["vin"][-3] += offset_mv * 1e-3
    write_raw(tmp_path / "delay_3.raw", time, vectors)
    if fails:
        with pytest.raises(delay.DelayError, match="delay_3.raw holds vin = 293.(86|64)00 mV, not input 3"):
            delay.delay(tmp_path, inputs)
    else:
        assert delay.delay(tmp_path, inputs)["variation_ps"] == pytest.approx(300, abs=1e-3)


def test_swapped_files_fail(tmp_path, inputs):
    write_folder(tmp_path, BOWED_NS)
    (tmp_path / "delay_2.raw").rename(tmp_path / "swap.raw")
    (tmp_path / "delay_3.raw").rename(tmp_path / "delay_2.raw")
    (tmp_path / "swap.raw").rename(tmp_path / "delay_3.raw")
    with pytest.raises(delay.DelayError, match="delay_2.raw holds vin = 293.7500 mV, not input 2 at 193.7500 mV"):
        delay.delay(tmp_path, inputs)


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_command_line_prints_the_figures(tmp_path, capsys):
    assert delay.main([str(write_folder(tmp_path, BOWED_NS))]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["variation_ps", "delay_min_ns", "delay_max_ns", "stop_inl_ps",
                             *(f"delay_{number}_ns" for number in range(1, 8))]
    assert figures["variation_ps"] == pytest.approx(300, abs=1e-3)
    assert figures["delay_min_ns"] == pytest.approx(1.09, abs=1e-5)
    assert figures["delay_max_ns"] == pytest.approx(1.39, abs=1e-5)
    assert figures["stop_inl_ps"] == pytest.approx(90, abs=1e-3)
    assert figures["delay_4_ns"] == pytest.approx(1.15, abs=1e-5)


def test_command_line_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path, BOWED_NS)))
    assert delay.main([]) == 0
    assert printed(capsys.readouterr().out)["variation_ps"] == pytest.approx(300, abs=1e-3)


def test_command_line_fails_on_an_empty_folder(tmp_path, capsys):
    assert delay.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: delay_1.raw, delay_2.raw")
    assert "delay_7.raw missing" in error


def test_command_line_fails_without_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert delay.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_line_fails_on_missing_inputs(tmp_path, capsys):
    assert delay.main([str(write_folder(tmp_path, BOWED_NS)), "--inputs", str(tmp_path / "none.toml")]) == 1
    assert "sizing inputs" in capsys.readouterr().err


def test_module_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.delay", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def ideal_deck(inputs):
    # Ideal sources draw the ramp and a STOP whose delay is 1 + 0.5 x + (x - 0.3)^2 ns, x = vin - A, and ngspice
    # writes the seven files as the bench does. STOP's edge lasts 1 ns, twice the largest step, so that the two
    # points around its middle both lie on the edge and the crossing is exact.
    values = benches.timing(inputs)
    period, high, edge = values["t_sample"], values["t_ramp"], values["t_edge"]
    elapsed = f"(time-{high}-{period}*floor((time-{high})/{period}))"
    lag = f"(1n+0.5n*(v(vin)-{A})+1n*(v(vin)-{A + 0.3})*(v(vin)-{A + 0.3}))"
    edge_fraction = f"(({elapsed}-v(vin)/{SLOPE}-{lag})/1n+0.5)"
    end = STARTS[2] + B / SLOPE + 30e-9
    lines = [
        "ideal converter for the delay reader", f"vdd v_dd 0 {VDD}", f"vin vin 0 {A}",
        f"vstart start 0 pulse(0 {VDD} {high} {edge} {edge} {high - edge} {period})",
        f"bramp ramp 0 v=(time>{high})*({elapsed}<{high})*min({SLOPE}*{elapsed}, {CLAMP})",
        f"bstop stop 0 v=(time>{high})*({elapsed}<{high})*{VDD}*min(max({edge_fraction}, 0), 1)",
        "rramp ramp 0 1meg", "rstop stop 0 1meg", ".control", "set num_threads=1"]
    for number, level in enumerate(LEVELS, 1):
        lines += [f"alter vin dc={level:.6g}", f"tran 0.5n {end} 0 0.5n",
                  f"write delay_{number}.raw {' '.join(delay.VECTORS)}"]
    return "\n".join(lines + [".endc", ".end", ""])


def test_seven_simulated_inputs(tmp_path, inputs):
    ngspice.run(ideal_deck(inputs), tmp_path, "ideal")
    figures = delay.delay(tmp_path, inputs)
    assert figures["variation_ps"] == pytest.approx(300, abs=1)
    assert figures["stop_inl_ps"] == pytest.approx(90, abs=1)
    assert [figures[f"delay_{number}_ns"] for number in range(1, 8)] == pytest.approx(BOWED_NS, abs=1e-3)
