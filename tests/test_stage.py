import copy
import math
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import kit, lut, measure, sizing, stage

ROOT = Path(__file__).resolve().parent.parent
CONVERTER = {"fclk_hz": 128e6, "start_divider": 128, "counter_bits": 5, "stages": 32, "span_v": 0.6}
TARGET = 2 / 128e6 / 32
CHOICE = {"footer_w_um": 2.0, "footer_l_um": 2.0, "footer_fingers": 2, "first_n_w_um": 2.0, "first_p_w_um": 1.0,
          "second_n_w_um": 1.0, "second_p_w_um": 5.0, "inverter_l_um": 0.13, "tap_load_f": 2e-15, "vc_min_v": 0.35,
          "vc_max_v": 0.9, "vc_points": 12, "footer_vds_fraction": 0.5}
TT = kit.Corner("tt", "tt", 1.2, 27.0)
SS = kit.Corner("ss_cold", "ss", 1.14, -20.0)
FF = kit.Corner("ff_hot", "ff", 1.26, 85.0)

# Made-up devices: a square law above 0.2 V with a VDS term and a density that grows with the finger, and
# capacitances per um that are constant or linear in VGS
K = 50e-6
THRESHOLD = 0.2
LAMBDA = 0.5
CAPACITANCE = {"sg13_lv_nmos": {"cgg": (1.0, 1.0), "cdd": (1.0, 0.0)},
               "sg13_lv_pmos": {"cgg": (0.8, 1.0), "cdd": (0.6, 0.0)}}


class Stub:
    def __init__(self, device, scale=1.0):
        self.device, self.scale, self.name = device, scale, f"{device} stub"
        self.bounds = {"finger_um": (0.3, 5.0), "length_um": (0.13, 8.0), "vsb": (0.0, 0.6), "vds": (0.02, 1.26),
                       "vgs": (0.0, 1.26)}

    def at(self, finger_um, length_um, vgs, vds, vsb=0.0):
        finger, vgs, vds = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (finger_um, vgs, vds)))
        for axis, value in (("finger_um", finger), ("vgs", vgs), ("vds", vds)):
            low, high = self.bounds[axis]
            if np.any(value < low - 1e-9) or np.any(value > high + 1e-9):
                raise lut.LutError(f"table {self.name}: {axis} = {value.max():g} is outside the grid, {low:g} to {high:g}")
        current = self.scale * K * np.maximum(vgs - THRESHOLD, 0) ** 2 * (1 + LAMBDA * vds) * finger
        values = {name: (offset + slope * vgs) * 1e-15 for name, (offset, slope) in CAPACITANCE[self.device].items()}
        return values | {"id": current}


def stubs(monkeypatch, scales=None):
    scales = scales or {}
    monkeypatch.setattr(stage.lut, "load", lambda device, process, temp, folder: Stub(device, scales.get(process, 1.0)))


def inputs(**changes):
    return {"converter": dict(CONVERTER), "delay_stage": CHOICE | changes}


def hand_capacitance(vdd):
    """mn1 2 um at 1.0 fF/um, mp1 1 um at 0.6 fF/um, mn2 1 um with its gate at the mean of mid, 3 VDD/4, and mp2
    5 um with a source-gate voltage of VDD/4 on average."""
    return (2 * 1.0 + 1 * 0.6 + 1 * (1.0 + 0.75 * vdd) + 5 * (0.8 + 0.25 * vdd)) * 1e-15


def hand_delay(vdd, vc, scale=1.0):
    # two fingers of 1 um at VDS = VDD/2
    current = 2 * scale * K * (vc - THRESHOLD) ** 2 * (1 + LAMBDA * vdd / 2) * 1.0
    return hand_capacitance(vdd) * vdd / (2 * current)


# Formula and solve against hand values

def test_delay_against_hand_value(monkeypatch):
    # C_L = 2 + 0.6 + 1.9 + 5.5 = 10.0 fF; I_D = 2 * 50 uA/V2 * 0.3^2 * 1.3 = 11.7 uA at Vc 0.5 V; 10 fF 1.2 V / 23.4 uA
    stubs(monkeypatch)
    record = stage.size_stage(inputs(), [TT], "unused")
    predicted = record["predicted"]
    assert predicted["capacitance_f"] == pytest.approx(10.0e-15, rel=1e-9)
    assert predicted["corners"]["tt"]["footer_vds_v"] == pytest.approx(0.6)
    index = predicted["vc_v"].index(pytest.approx(0.5))
    assert predicted["corners"]["tt"]["delay_s"][index] == pytest.approx(512.8205e-12, rel=1e-6)
    assert stage.stage_delay(10e-15, 1.2, 11.7e-6) == pytest.approx(512.8205e-12, rel=1e-6)


def test_footer_vds_follows_its_fraction(monkeypatch):
    # VDS 0.3 V: 2 * 50 uA/V2 * 0.09 * 1.15 = 10.35 uA at Vc 0.5 V, and 12 fC / 20.7 uA
    stubs(monkeypatch)
    predicted = stage.size_stage(inputs(footer_vds_fraction=0.25), [TT], "unused")["predicted"]
    assert predicted["corners"]["tt"]["footer_vds_v"] == pytest.approx(0.3)
    index = predicted["vc_v"].index(pytest.approx(0.5))
    assert predicted["corners"]["tt"]["delay_s"][index] == pytest.approx(579.7101e-12, rel=1e-6)


def test_capacitance_terms_against_hand_values(monkeypatch):
    stubs(monkeypatch)
    terms = stage.size_stage(inputs(), [TT], "unused")["predicted"]["corners"]["tt"]["capacitance_terms_f"]
    assert terms == pytest.approx({"mn1": 2.0e-15, "mp1": 0.6e-15, "mn2": 1.9e-15, "mp2": 5.5e-15}, rel=1e-9)


def test_locked_vc_against_hand_value(monkeypatch):
    # 10 fF 1.2 V / (2 t_b) = 12.288 uA, so (Vc - 0.2)^2 = 12.288 uA / 130 uA/V2 and Vc = 0.507446 V
    stubs(monkeypatch)
    record = stage.size_stage(inputs(), [TT], "unused")
    assert record["predicted"]["target_s"] == pytest.approx(488.28125e-12, rel=1e-12)
    assert record["predicted"]["vc_locked_v"] == pytest.approx(0.2 + math.sqrt(12.288e-6 / 130e-6), abs=1e-7)
    assert record["predicted"]["vc_locked_v"] == pytest.approx(0.507446, abs=1e-6)
    assert record["predicted"]["delay_s"] == pytest.approx(TARGET, rel=1e-6)
    assert record["predicted"]["current_a"] == pytest.approx(12.288e-6, rel=1e-6)


@pytest.mark.parametrize("delays", [[900e-12, 600e-12, 400e-12, 300e-12], [300e-12, 400e-12, 600e-12, 900e-12]])
def test_lock_finds_the_crossing_on_a_falling_and_a_rising_curve(delays):
    voltages = np.array([0.4, 0.5, 0.6, 0.7])
    target = 500e-12

    vc = stage.lock(lambda value: float(np.interp(value, voltages, delays)), voltages, delays, target)
    # halfway between 600 and 400 ps
    assert vc == pytest.approx(0.55, abs=1e-9)


def test_lock_on_a_grid_point():
    voltages = np.array([0.4, 0.5, 0.6])
    assert stage.lock(lambda vc: 0.0, voltages, [600e-12, 500e-12, 400e-12], 500e-12) == 0.5


def test_lock_without_a_crossing_fails():
    with pytest.raises(sizing.SizingError, match="no Vc from 0.4 to 0.6 V"):
        stage.lock(lambda vc: 0.0, np.array([0.4, 0.5, 0.6]), [300e-12, 200e-12, 100e-12], 500e-12)


def test_every_corner_gets_its_own_supply_and_tables(monkeypatch):
    stubs(monkeypatch, {"ss": 0.5})
    record = stage.size_stage(inputs(), [TT, SS], "unused")
    corner = record["predicted"]["corners"]["ss_cold"]
    assert corner["capacitance_f"] == pytest.approx(hand_capacitance(1.14), rel=1e-9)
    assert corner["delay_s"][0] == pytest.approx(hand_delay(1.14, 0.35, 0.5), rel=1e-9)
    assert corner["delay_s"][-1] == pytest.approx(hand_delay(1.14, 0.9, 0.5), rel=1e-9)


# Range of Vc against the fine LSB

def scale_for(vdd, vc, delay):
    return hand_delay(vdd, vc) / delay


@pytest.mark.parametrize("factor, reaches", [(0.999, True), (1.001, False)])
def test_shortest_delay_either_side_of_the_lsb(monkeypatch, factor, reaches):
    stubs(monkeypatch, {"ss": scale_for(1.14, 0.9, factor * TARGET)})
    if reaches:
        record = stage.size_stage(inputs(), [TT, SS], "unused")
        assert min(record["predicted"]["corners"]["ss_cold"]["delay_s"]) == pytest.approx(factor * TARGET, rel=1e-9)
        assert 0.85 < record["predicted"]["corners"]["ss_cold"]["vc_locked_v"] < 0.9
    else:
        with pytest.raises(sizing.SizingError, match=r"corner ss_cold: the shortest stage delay over Vc 0.35 to 0.9 V "
                                                     r"is 488.77 ps, not below the 488.28 ps"):
            stage.size_stage(inputs(), [TT, SS], "unused")


@pytest.mark.parametrize("factor, reaches", [(1.001, True), (0.999, False)])
def test_longest_delay_either_side_of_the_lsb(monkeypatch, factor, reaches):
    stubs(monkeypatch, {"ff": scale_for(1.26, 0.35, factor * TARGET)})
    if reaches:
        record = stage.size_stage(inputs(), [TT, FF], "unused")
        assert max(record["predicted"]["corners"]["ff_hot"]["delay_s"]) == pytest.approx(factor * TARGET, rel=1e-9)
        assert 0.35 < record["predicted"]["corners"]["ff_hot"]["vc_locked_v"] < 0.36
    else:
        with pytest.raises(sizing.SizingError, match=r"corner ff_hot: the longest stage delay over Vc 0.35 to 0.9 V "
                                                     r"is 487.79 ps, not above the 488.28 ps"):
            stage.size_stage(inputs(), [TT, FF], "unused")


def test_a_footer_that_carries_nothing_fails(monkeypatch):
    stubs(monkeypatch, {"tt": 0.0})
    with pytest.raises(sizing.SizingError, match="corner tt: the starved node's capacitance or the footer's current is not a positive finite number"):
        stage.size_stage(inputs(), [TT], "unused")


# Sizes

def test_devices_are_the_buffer_with_footers_on_vc(monkeypatch):
    stubs(monkeypatch)
    devices = {device["name"]: device for device in stage.size_stage(inputs(), [TT], "unused")["devices"]}
    assert devices["mf1"]["pins"] == {"d": "x1", "g": "vc", "s": "vss", "b": "vss"}
    assert devices["mn1"]["pins"] == {"d": "mid", "g": "in", "s": "x1", "b": "vss"}
    assert devices["mp2"]["pins"] == {"d": "out", "g": "mid", "s": "vdd", "b": "vdd"}
    assert devices["mf2"]["pins"]["d"] == devices["mn2"]["pins"]["s"] == "x2"
    assert (devices["mf1"]["w_um"], devices["mf1"]["l_um"], devices["mf1"]["ng"]) == (2.0, 2.0, 2)
    assert (devices["mp2"]["w_um"], devices["mp2"]["ng"]) == (5.0, 1)


def test_sizes_are_snapped_and_the_tables_read_at_the_drawn_finger(monkeypatch):
    # 2.004 um in two fingers draws 2 x 1.00 um; a lookup at the entered 1.002 um would move the current by 0.2 %
    stubs(monkeypatch)
    record = stage.size_stage(inputs(footer_w_um=2.004), [TT], "unused")
    footer = next(device for device in record["devices"] if device["name"] == "mf1")
    assert footer["w_um"] == 2.0
    index = record["predicted"]["vc_v"].index(pytest.approx(0.5))
    assert record["predicted"]["corners"]["tt"]["delay_s"][index] == pytest.approx(512.8205e-12, rel=1e-6)


# Inputs

@pytest.mark.parametrize("key", ["footer_w_um", "second_p_w_um", "vc_max_v", "tap_load_f", "footer_vds_fraction"])
def test_missing_key_fails(monkeypatch, key):
    stubs(monkeypatch)
    broken = inputs()
    del broken["delay_stage"][key]
    with pytest.raises(sizing.SizingError, match=f"lacks {key}"):
        stage.size_stage(broken, [TT], "unused")


@pytest.mark.parametrize("key, value, message", [
    ("footer_w_um", -2.0, "must be positive"), ("first_n_w_um", 0, "must be positive"),
    ("tap_load_f", -1e-15, "must not be negative"), ("footer_l_um", "2.0", "must be a number"),
    ("inverter_l_um", float("nan"), "must be a number"), ("second_p_w_um", True, "must be a number"),
    ("footer_fingers", 1.5, "whole number"), ("footer_fingers", True, "whole number"), ("vc_points", 1, "at least 2"),
    ("vc_min_v", 0.9, "is not below vc_max_v"), ("footer_vds_fraction", 1.5, "at most 1")])
def test_garbled_value_fails(monkeypatch, key, value, message):
    stubs(monkeypatch)
    with pytest.raises(sizing.SizingError, match=message):
        stage.size_stage(inputs(**{key: value}), [TT], "unused")


def test_vc_above_a_corner_supply_fails(monkeypatch):
    stubs(monkeypatch)
    with pytest.raises(sizing.SizingError, match="above the 1.14 V supply of corner ss_cold"):
        stage.size_stage(inputs(vc_max_v=1.2), [TT, SS], "unused")


def test_finger_wider_than_the_tables_fails_with_its_corner(monkeypatch):
    stubs(monkeypatch)
    with pytest.raises(sizing.SizingError, match="corner tt: .*finger_um = 6 is outside the grid"):
        stage.size_stage(inputs(second_p_w_um=6.0), [TT], "unused")


@pytest.mark.parametrize("table", ["delay_stage", "converter"])
def test_missing_table_fails(monkeypatch, table):
    stubs(monkeypatch)
    broken = inputs()
    del broken[table]
    with pytest.raises(sizing.SizingError, match=f"lack the table {table}"):
        stage.size_stage(broken, [TT], "unused")


def test_corners_without_tt_fail(monkeypatch):
    stubs(monkeypatch)
    with pytest.raises(sizing.SizingError, match="no tt"):
        stage.size_stage(inputs(), [SS], "unused")


def test_missing_tables_fail_with_the_corner(tmp_path):
    with pytest.raises(sizing.SizingError, match=r"corner tt: table .*sg13_lv_nmos_tt_27.npz is missing"):
        stage.size_stage(inputs(), [TT], tmp_path)


def test_committed_inputs_hold_every_key():
    loaded = stage.load_inputs(ROOT / "sizing" / "dll.toml", ROOT / "sizing" / "vtc.toml")
    assert stage.choices(loaded) is loaded["delay_stage"]
    assert loaded["converter"] == CONVERTER


# Bench reading

def edges(rise_in=1.0e-9, rise_out=1.5e-9, fall_in=3.0e-9, fall_out=3.2e-9, vdd=1.2):
    """Input and output with 100 ps linear edges starting at the given instants."""
    time = np.arange(0, 5e-9, 1e-12)

    def pulse(rise, fall):
        return vdd * (np.clip((time - rise) / 100e-12, 0, 1) - np.clip((time - fall) / 100e-12, 0, 1))

    return time, pulse(rise_in, fall_in), pulse(rise_out, fall_out)


def test_rising_edge_pair_against_hand_value():
    # both cross 0.6 V 50 ps into their edges, so 1.55 - 1.05 ns; the falling pair is 200 ps apart
    time, source, drain = edges()
    assert stage.edge_delay(time, source, drain, 0.6, 0.5e-9) == pytest.approx(0.5e-9, abs=1e-15)


def test_output_high_before_the_input_rises_fails():
    time, source, drain = edges(rise_out=0.8e-9)
    with pytest.raises(stage.StageError, match="already above 0.6 V"):
        stage.edge_delay(time, source, drain, 0.6, 0.5e-9)


def test_output_that_never_rises_fails():
    time, source, _ = edges()
    with pytest.raises(measure.MeasureError, match="never rises"):
        stage.edge_delay(time, source, np.zeros_like(time), 0.6, 0.5e-9)


def test_input_that_never_rises_fails():
    time, _, drain = edges()
    with pytest.raises(measure.MeasureError, match="never rises"):
        stage.edge_delay(time, np.zeros_like(time), drain, 0.6, 0.5e-9)


@pytest.fixture
def record(monkeypatch):
    stubs(monkeypatch)
    return stage.size_stage(inputs(), [TT], "unused")


def test_deck_puts_the_stage_between_a_driver_and_a_load(record):
    text = stage.deck(record, TT, 0.5, 2e-15, 4e-9)
    lines = text.splitlines()
    assert "xdrive vdd 0 vc source in dll_stage" in lines
    assert "xstage vdd 0 vc in out dll_stage" in lines
    assert "xload vdd 0 vc out next dll_stage" in lines
    assert {"cin in 0 2e-15", "cout out 0 2e-15", "cnext next 0 2e-15"} <= set(lines)
    assert "vvc vc 0 0.5" in lines and "vdd vdd 0 1.2" in lines and ".temp 27" in lines
    assert "set num_threads=1" in lines and ".include dll_stage.spice" in lines
    unloaded = stage.deck(record, TT, 0.5, 0.0, 4e-9).splitlines()
    assert not [line for line in unloaded if line.split()[:1] in (["cin"], ["cout"], ["cnext"])]


def test_bench_without_the_corner_fails(record, tmp_path):
    with pytest.raises(stage.StageError, match="corner ss_cold"):
        stage.measure_stage_delay(record, SS, tmp_path)


def test_bench_with_a_garbled_tap_load_fails(record, tmp_path):
    broken = copy.deepcopy(record)
    broken["load"]["tap_load_f"] = -1e-15
    with pytest.raises(stage.StageError, match="tap load -1e-15 F"):
        stage.measure_stage_delay(broken, TT, tmp_path)


def test_bench_with_a_garbled_waveform_fails(record, tmp_path, monkeypatch):
    def run(deck, folder, name):
        (Path(folder) / "stage.raw").write_bytes(b"Title: x\nNo. Variables: 2\nthis is not a raw file\n")
        return {}

    monkeypatch.setattr(stage.ngspice, "run", run)
    with pytest.raises(measure.MeasureError, match="can't be read|holds"):
        stage.measure_stage_delay(record, TT, tmp_path)
    assert (tmp_path / "dll_stage.spice").read_text().startswith("* dll_stage")


# Command line

def test_command_line_prints_the_figures(monkeypatch, capsys):
    # 488.28 ps predicted against 500 ps measured is 2.34 % short
    stubs(monkeypatch)
    monkeypatch.setattr(stage, "measure_stage_delay", lambda record, corner, folder: 500e-12)
    assert stage.main(["--inputs", str(ROOT / "sizing" / "dll.toml"), "--converter", str(ROOT / "sizing" / "vtc.toml"),
                       "--limits", str(ROOT / "signoff" / "vtc.limits.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "target_ps = 488.281" in lines
    assert "tt_measured_delay_ps = 500" in lines
    assert "tt_prediction_error_pct = -2.34375" in lines


def test_command_line_fails_without_tables(tmp_path, capsys):
    assert stage.main(["--inputs", str(ROOT / "sizing" / "dll.toml"), "--converter", str(ROOT / "sizing" / "vtc.toml"),
                       "--limits", str(ROOT / "signoff" / "vtc.limits.toml"), "--tables", str(tmp_path)]) == 1
    assert "error: corner tt: table" in capsys.readouterr().err


def test_command_line_fails_on_an_unknown_corner(capsys):
    assert stage.main(["--limits", str(ROOT / "signoff" / "vtc.limits.toml"), "--bench", "tt", "sf_cold"]) == 1
    assert "has no corner sf_cold" in capsys.readouterr().err


# Kit

# The tests run before the tables are swept, so the Vc at which the tables lock this stage at tt (vc_locked_v of
# the stage's command line) is held here, and it must follow every change to sizing/dll.toml
LOCKED_VC = 0.498925


def kit_record(vc):
    loaded = stage.load_inputs(ROOT / "sizing" / "dll.toml", ROOT / "sizing" / "vtc.toml")
    choice = stage.choices(loaded)
    return {"cell": "dll_stage", "ports": list(stage.PORTS), "devices": stage.devices(choice),
            "load": {"tap_load_f": choice["tap_load_f"]},
            "predicted": {"target_s": TARGET, "corners": {"tt": {"vc_locked_v": vc}}}}


def test_bench_at_tt_within_the_prediction_check(tmp_path):
    typical = next(corner for corner in kit.corners(ROOT / "signoff" / "vtc.limits.toml") if corner.name == "tt")
    locked = stage.measure_stage_delay(kit_record(LOCKED_VC), typical, tmp_path / "locked")
    assert locked == pytest.approx(TARGET, rel=0.15)
    # a higher Vc starves the stage less
    faster = stage.measure_stage_delay(kit_record(LOCKED_VC + 0.1), typical, tmp_path / "faster")
    assert 0 < faster < 0.8 * locked
