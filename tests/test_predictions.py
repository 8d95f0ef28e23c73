import io
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import benches, kit, predictions

ROOT = Path(__file__).resolve().parent.parent
A, B = 0.09375, 0.69375
MID = (A + B) / 2
RAMP_TIME = 500e-9
CYCLE_THREE = 2.5e-6
CLAMP = 0.9


# Comparison

@pytest.mark.parametrize("ratio, fails", [(1.1501, True), (1.1499, False), (0.8499, True), (0.8501, False)])
def test_either_side_of_the_limit_in_both_directions(ratio, fails):
    rows, failing = predictions.compare({"headroom_mv": 228.0 * ratio}, {"headroom_mv": 228.0})
    assert rows[0].error == pytest.approx(ratio - 1, rel=1e-9)
    assert rows[0].fails is fails
    assert failing == (["headroom_mv"] if fails else [])


@pytest.mark.parametrize("prediction, simulation, error", [(4.8, 2.4, 1.0), (1.2, 2.4, -0.5)])
def test_prediction_too_high_and_too_low(prediction, simulation, error):
    # twice the simulation is +100 %, half of it -50 %, so a swapped ratio would show as -50 % and +100 %
    rows, failing = predictions.compare({"ramp_slope_v_per_us": prediction}, {"ramp_slope_v_per_us": simulation})
    assert rows[0].error == pytest.approx(error)
    assert (rows[0].prediction, rows[0].simulation) == (prediction, simulation)
    assert failing == ["ramp_slope_v_per_us"]


@pytest.mark.parametrize("first, second, largest", [(1.10, 0.88, "b"), (0.88, 1.10, "a"), (1.12, 0.90, "a"),
                                                    (0.90, 1.12, "b")])
def test_worst_is_the_largest_magnitude_in_both_orders(first, second, largest):
    rows, _ = predictions.compare({"a": first, "b": second}, {"a": 1.0, "b": 1.0})
    assert predictions.worst(rows).name == largest


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -2.4, "2.4", None, True])
@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_garbled_value_fails(side, value):
    values = {"predicted": {"x": 2.4}, "simulated": {"x": 2.4}}
    values[side]["x"] = value
    with pytest.raises(predictions.PredictionError, match=f"x: the {side[:-2]}ion"):
        predictions.compare(values["predicted"], values["simulated"])


@pytest.mark.parametrize("predicted, simulated, message", [({"x": 1.0}, {}, "no simulation of x"),
                                                           ({}, {"x": 1.0}, "no predictions"),
                                                           ({"x": 1.0}, {"x": 1.0, "y": 1.0}, "no prediction of y")])
def test_missing_value_fails(predicted, simulated, message):
    with pytest.raises(predictions.PredictionError, match=message):
        predictions.compare(predicted, simulated)


@pytest.mark.parametrize("limit", [0.0, -0.15, math.nan, "15 %"])
def test_garbled_limit_fails(limit):
    with pytest.raises(predictions.PredictionError, match="limit"):
        predictions.compare({"x": 1.0}, {"x": 1.0}, limit)


def printed(results, notes=()):
    out = io.StringIO()
    passed = predictions.report(results, notes=notes, file=out)
    return passed, out.getvalue().splitlines()


def test_report_of_rows_within_the_limit_passes():
    rows, _ = predictions.compare({"ramp_slope_v_per_us": 2.4, "headroom_mv": 222.857},
                                  {"ramp_slope_v_per_us": 2.45276, "headroom_mv": 227.766})
    passed, lines = printed(rows, ["compliance_v = 0.842388 (not judged)"])
    assert passed
    assert lines[0] == "ramp_slope_v_per_us: predicted 2.4, simulated 2.45276, error -2.15 %"
    assert lines[2] == "compliance_v = 0.842388 (not judged)"
    assert lines[-1] == "pass: 2 predictions; worst headroom_mv at -2.16 % (limit 15 %)"


def test_report_of_a_row_past_the_limit_fails():
    rows, _ = predictions.compare({"pair_gm_us": 13.4}, {"pair_gm_us": 19.0})
    passed, lines = printed(rows)
    assert not passed
    assert lines[0].endswith("error -29.47 %, fails")
    assert lines[-1].startswith("fail: pair_gm_us;")


def test_report_of_a_row_that_cannot_run_fails():
    rows, _ = predictions.compare({"headroom_mv": 222.0}, {"headroom_mv": 223.0})
    passed, lines = printed([predictions.Unchecked("stage_delay_ps", "not sized yet"), *rows])
    assert not passed
    assert lines[0] == "stage_delay_ps: can't run, not sized yet"
    assert lines[-1].startswith("fail: stage_delay_ps;")


def test_report_of_nothing_fails():
    passed, lines = printed([])
    assert not passed
    assert lines == ["fail: no prediction; nothing compared (limit 15 %)"]


# Sizing records

def record_file(path, content):
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


@pytest.mark.parametrize("content, message", [
    (None, "is missing"), ("{not json", "can't be read"), ([1, 2], "no JSON object"),
    ({"cell": "vtc_ramp"}, "no predicted table"), ({"cell": "vtc_ramp", "predicted": [2.4]}, "no predicted table"),
    ({"cell": "vtc_comparator", "predicted": {}}, "for cell 'vtc_comparator', not vtc_ramp")])
def test_missing_or_garbled_record_fails(tmp_path, content, message):
    path = tmp_path / "vtc_ramp.json"
    if content is not None:
        record_file(path, content)
    with pytest.raises(predictions.PredictionError, match=message):
        predictions.read_record(path, "vtc_ramp")


@pytest.mark.parametrize("table, message", [({}, "predicts no pair_gm_s"), ({"pair_gm_s": "13e-6"}, "not a number"),
                                            ({"pair_gm_s": -13e-6}, "positive")])
def test_missing_or_garbled_prediction_fails(tmp_path, table, message):
    path = record_file(tmp_path / "vtc_comparator.json", {"cell": "vtc_comparator", "predicted": table})
    record = predictions.read_record(path, "vtc_comparator")
    with pytest.raises(predictions.PredictionError, match=message):
        predictions.predicted(record, "pair_gm_s", path)


# Ramp

def test_saturation_voltage_against_hand_value():
    # M3 at 3.5 uA and 87.5 uS gives 80 mV, M4 at 3.5 uA and 49 uS 142.857 mV; both gm move with time, so a read at
    # another instant than mid-span gives another sum
    time = np.linspace(0, 400e-9, 4001)
    ramp = 2.4e6 * time
    instant = MID / 2.4e6
    current = np.full_like(time, -3.5e-6)
    devices = [("xm3", current, 87.5e-6 * (1 + (time - instant) / 1e-6)),
               ("xm4", -current, 49e-6 * (1 - (time - instant) / 1e-6))]
    found, total = predictions.saturation_voltage(time, ramp, devices, 0, MID)
    assert found == pytest.approx(instant, rel=1e-9)
    assert total == pytest.approx(2 * 3.5e-6 / 87.5e-6 + 2 * 3.5e-6 / 49e-6, rel=1e-6)
    assert total == pytest.approx(0.222857, rel=1e-5)


@pytest.mark.parametrize("gm, current", [(0.0, 3.5e-6), (-49e-6, 3.5e-6), (49e-6, 0.0)])
def test_saturation_voltage_of_a_dead_device_fails(gm, current):
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(predictions.PredictionError, match="xm4 carries"):
        predictions.saturation_voltage(time, 2.4e6 * time, [("xm4", np.full_like(time, current),
                                                             np.full_like(time, gm))], 0, MID)


def vector_names():
    return [predictions.device_vector(device, figure) for device in ("xm3", "xm4") for figure in ("ids", "gm")]


def ascii_raw(path, time, vectors):
    """An ngspice ASCII raw file of the named vectors against time."""
    lines = ["Title: a case for the prediction check", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(vectors, 1)]
    lines.append("Values:")
    columns = list(vectors.values())
    for index, instant in enumerate(time):
        lines.append(f"{index}\t{instant:.15e}")
        lines += [f"\t{column[index]:.15e}" for column in columns]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_case(folder, slope=2.3e6, drop=()):
    """Cycle 3 of a ramp at slope, clamped at CLAMP, with M3 at 80 mV and M4 at 142.857 mV of 2 ids/gm at
    mid-span and other values elsewhere."""
    time = np.arange(0, CYCLE_THREE + RAMP_TIME, 1e-9)
    elapsed = np.clip(time - CYCLE_THREE, 0, None)
    ramp = np.minimum(slope * elapsed, CLAMP)
    instant = CYCLE_THREE + MID / slope
    shift = (time - instant) / 1e-6
    vectors = dict(zip(vector_names(), [np.full_like(time, -3.5e-6), 87.5e-6 * (1 + shift),
                                        np.full_like(time, -3.5e-6), 49e-6 * (1 - shift)]))
    vectors = {"v(ramp)": ramp, **{name: value for name, value in vectors.items() if name not in drop}}
    return ascii_raw(Path(folder) / "ramp.raw", time, vectors)


def test_ramp_result_against_hand_values(tmp_path, inputs):
    assert benches.cycle_start(inputs, 3) == pytest.approx(CYCLE_THREE)
    ramp_case(tmp_path)
    result = predictions.ramp_result(tmp_path, inputs)
    assert result.slope_v_per_us == pytest.approx(2.3, rel=1e-6)
    assert result.mid_span_s == pytest.approx(CYCLE_THREE + MID / 2.3e6, rel=1e-9)
    assert result.saturation_v == pytest.approx(0.08 + 0.142857, rel=1e-5)
    # the slope is 5 % down 2.375 ns before the clamp, read on the 1 ns grid
    assert result.compliance_v == pytest.approx(CLAMP - 2.3e6 * 2.375e-9, abs=2.5e-3)


def test_ramp_result_without_a_vector_fails(tmp_path, inputs):
    ramp_case(tmp_path, drop=[predictions.device_vector("xm4", "gm")])
    with pytest.raises(predictions.PredictionError, match=r"xm4.nsg13_lv_pmos\[gm\]"):
        predictions.ramp_result(tmp_path, inputs)


@pytest.mark.parametrize("content", [None, b"", b"Title: x\nthis is not a raw file\n", bytes(range(256)) * 8])
def test_missing_or_garbled_raw_file_fails(tmp_path, inputs, content):
    if content is not None:
        (tmp_path / "ramp.raw").write_bytes(content)
    with pytest.raises(predictions.PredictionError, match="ramp: waveform .* (is missing|can't be read|holds)"):
        predictions.ramp_result(tmp_path, inputs)


def test_raw_file_with_a_value_that_is_not_a_number_fails(tmp_path, inputs):
    path = ramp_case(tmp_path)
    lines = path.read_text().splitlines()
    start = lines.index("Values:") + 1
    lines[start + 6 * 2600 + 4] = "\tnan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(predictions.PredictionError, match="not finite"):
        predictions.ramp_result(tmp_path, inputs)


def test_ramp_that_never_reaches_b_fails(tmp_path, inputs):
    # at 1.2 V/us the ramp is at 0.6 V when START falls
    ramp_case(tmp_path, slope=1.2e6)
    with pytest.raises(predictions.PredictionError, match="never rises through 0.693"):
        predictions.ramp_result(tmp_path, inputs)


def test_missing_netlist_fails(tmp_path, inputs):
    corner = kit.Corner("tt", "tt", 1.2, 27)
    with pytest.raises(predictions.PredictionError, match="netlist .* is missing"):
        predictions.ramp_slope_and_headroom(tmp_path / "vtc_ramp.spice", inputs, tmp_path / "run", corner)


# Comparator

def pair(offset, tail=1.42e-6, slope_factor=1.45 * 0.025852):
    """A weak-inversion pair on a sweep of the ramp input: the ramp side carries tail / (1 + exp((v - vin - offset) /
    n U_T)) and has gm = ids / (n U_T)."""
    sweep = MID + np.arange(-500, 501) * 0.1e-3
    ramp_current = tail / (1 + np.exp((sweep - MID - offset) / slope_factor))
    return sweep, ramp_current, tail - ramp_current, ramp_current / slope_factor


@pytest.mark.parametrize("offset", [0.0, 1.234e-3, -3.05e-3])
def test_balance_against_hand_value(offset):
    # at balance each side carries 0.71 uA, so gm = 0.71 uA / (1.45 x 25.852 mV) = 18.94 uS
    result = predictions.balance(*pair(offset))
    assert result.input_v - MID == pytest.approx(offset, abs=1e-7)
    assert result.gm_s == pytest.approx(0.71e-6 / (1.45 * 0.025852), rel=1e-4)
    assert result.gm_s == pytest.approx(18.94e-6, rel=1e-3)


def test_balance_outside_the_sweep_fails():
    with pytest.raises(predictions.PredictionError, match="do not cross"):
        predictions.balance(*pair(0.06))


def test_balance_that_crosses_the_wrong_way_fails():
    # vin's side carrying the larger current below vin is a circuit that would never trip
    sweep, ramp_current, vin_current, gm = pair(0.0)
    with pytest.raises(predictions.PredictionError, match="do not cross"):
        predictions.balance(sweep, vin_current, ramp_current, gm)


def sweep_file(path, rows, header=None):
    names = header or ["v-sweep", *predictions.pair_vectors()]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.8e}" if isinstance(value, float) else value
                                                             for value in row) for row in rows) + "\n")
    return path


def test_sweep_file_is_read(tmp_path):
    rows = [[0.3 + index * 1e-4, 1e-6, 0.5e-6, 2e-5] for index in range(3)]
    sweep, columns = predictions.read_columns(sweep_file(tmp_path / "pair.txt", rows), predictions.pair_vectors())
    assert list(sweep) == pytest.approx([0.3, 0.3001, 0.3002])
    assert [column[1] for column in columns] == pytest.approx([1e-6, 0.5e-6, 2e-5])


@pytest.mark.parametrize("rows, header, message", [
    (None, None, "is missing"),
    ([[0.3, 1e-6, 0.5e-6, 2e-5]] * 3, ["v-sweep", "v(stop)"], "has columns"),
    ([[0.3 + index * 1e-4, 1e-6, 0.5e-6, 2e-5] for index in range(2)], None, "holds 2 points"),
    ([[0.3, 1e-6, 0.5e-6, 2e-5], [0.3001, 1e-6, "garbled", 2e-5], [0.3002, 1e-6, 0.5e-6, 2e-5]], None, "line 3"),
    ([[0.3, 1e-6, 0.5e-6, 2e-5], [0.3001, 1e-6, 0.5e-6], [0.3002, 1e-6, 0.5e-6, 2e-5]], None, "line 3"),
    ([[0.3, 1e-6, 0.5e-6, 2e-5], [0.3001, math.nan, 0.5e-6, 2e-5], [0.3002, 1e-6, 0.5e-6, 2e-5]], None, "not finite"),
    ([[0.3, 1e-6, 0.5e-6, 2e-5], [0.3, 1e-6, 0.5e-6, 2e-5], [0.3002, 1e-6, 0.5e-6, 2e-5]], None, "does not rise")])
def test_missing_or_garbled_sweep_fails(tmp_path, rows, header, message):
    path = tmp_path / "pair.txt"
    if rows is not None:
        sweep_file(path, rows, header)
    with pytest.raises(predictions.PredictionError, match=message):
        predictions.read_columns(path, predictions.pair_vectors())


# The check's command line

def records(build, ramp=None, comparator=None, stage=None):
    folder = build / "sizing"
    folder.mkdir(parents=True)
    tables = {"vtc_ramp": ramp, "vtc_comparator": comparator, "dll_stage": stage}
    for cell, table in tables.items():
        if table is not None:
            record_file(folder / f"{cell}.json", {"cell": cell, "predicted": table})


RAMP = {"slope_v_per_us": 2.4, "saturation_v": 0.222857}
COMPARATOR = {"pair_gm_s": 18.0e-6}
STAGE = {"delay_s": 488.28e-12, "vc_locked_v": 0.62}


def stand_in(monkeypatch):
    """Fixed figures in place of the four simulations."""
    monkeypatch.setattr(predictions, "ramp_slope_and_headroom",
                        lambda *args: predictions.RampResult(2.45, 0.842, 0.2278, 2.66e-6))
    monkeypatch.setattr(predictions, "comparator_gm", lambda *args: predictions.Balance(0.0, 19.0e-6))
    monkeypatch.setattr(predictions, "stage_delay", lambda *args: 475e-12)


@pytest.fixture
def simulated(monkeypatch):
    stand_in(monkeypatch)


def run_main(build, capsys, *options):
    code = predictions.main(["--build", str(build), "--inputs", str(ROOT / "sizing" / "vtc.toml"),
                             "--limits", str(ROOT / "signoff" / "vtc.limits.toml"), *options])
    return code, capsys.readouterr().out.splitlines()


def test_every_prediction_within_the_limit_passes(tmp_path, capsys, simulated):
    records(tmp_path, RAMP, COMPARATOR, STAGE)
    code, lines = run_main(tmp_path, capsys)
    assert code == 0
    assert lines[0] == "stage_delay_ps: predicted 488.28, simulated 475, error +2.80 %"
    assert lines[2] == "headroom_mv: predicted 222.857, simulated 227.8, error -2.17 %"
    assert lines[3] == "pair_gm_us: predicted 18, simulated 19, error -5.26 %"
    assert "stage_vc_locked_v = 0.62" in lines
    assert lines[-1] == "pass: 4 predictions; worst pair_gm_us at -5.26 % (limit 15 %)"


def test_headroom_taken_as_i_over_gm_fails(tmp_path, capsys, simulated):
    # the fault of the specification: I/gm3 + I/gm4, half of the 0.2228 V of 2I/gm3 + 2I/gm4
    records(tmp_path, {**RAMP, "saturation_v": 0.1114}, COMPARATOR, STAGE)
    code, lines = run_main(tmp_path, capsys)
    assert code == 1
    assert lines[2] == "headroom_mv: predicted 111.4, simulated 227.8, error -51.10 %, fails"
    assert lines[-1].startswith("fail: headroom_mv;")


def test_comparator_without_its_prediction_fails(tmp_path, capsys, simulated):
    records(tmp_path, RAMP, {"tail_a": 1e-6}, STAGE)
    code, lines = run_main(tmp_path, capsys)
    assert code == 1
    assert lines[3] == f"pair_gm_us: can't run, {tmp_path}/sizing/vtc_comparator.json predicts no pair_gm_s; simulated 19"
    assert lines[-1].startswith("fail: pair_gm_us;")


def test_stage_without_its_record_fails(tmp_path, capsys, simulated):
    records(tmp_path, RAMP, COMPARATOR)
    code, lines = run_main(tmp_path, capsys)
    assert code == 1
    assert lines[0].startswith("stage_delay_ps: can't run, sizing record") and "dll_stage.json is missing" in lines[0]


def test_ramp_noise_is_printed_and_not_judged(tmp_path, capsys, simulated):
    records(tmp_path, {**RAMP, "noise_mv": 0.33}, COMPARATOR, STAGE)
    code, lines = run_main(tmp_path, capsys)
    assert code == 0
    assert "ramp_noise_mv: predicted 0.33, no noise figure given (not judged)" in lines


def test_garbled_ramp_noise_fails(tmp_path, capsys, simulated):
    records(tmp_path, {**RAMP, "noise_mv": "0.33"}, COMPARATOR, STAGE)
    code, lines = run_main(tmp_path, capsys)
    assert code == 1
    assert any(line.startswith("ramp_noise_mv: can't run") and "not a number" in line for line in lines)


def test_missing_noise_folder_fails(tmp_path, capsys, simulated):
    records(tmp_path, {**RAMP, "noise_mv": 0.33}, COMPARATOR, STAGE)
    code, lines = run_main(tmp_path, capsys, "--noise", str(tmp_path / "noise"))
    assert code == 1
    assert any(line.startswith("ramp_noise_mv: can't run") and "missing" in line for line in lines)


def test_command_line_without_records_or_netlists_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.predictions", "--build", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert [line.split(":")[0] for line in lines[:4]] == list(predictions.QUANTITIES)
    assert all("can't run" in line for line in lines[:4])
    assert lines[-1].startswith("fail: stage_delay_ps, ramp_slope_v_per_us, headroom_mv, pair_gm_us;")


def test_command_line_without_inputs_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer.predictions", "--inputs", str(tmp_path / "no.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("error: sizing inputs") and "missing" in result.stderr


# Kit

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the schematic has no wiring on the ramp node, which the sizing counts, so its slope at tt is "
                          "2.15 % above 2.4 V/us (2.40 V/us after extraction)")
def test_committed_ramp_at_tt(tmp_path, inputs, corners):
    typical = next(corner for corner in corners if corner.name == "tt")
    result = predictions.ramp_slope_and_headroom(ROOT / "cells" / "vtc_ramp" / "vtc_ramp.spice", inputs, tmp_path,
                                                 typical)
    assert result.compliance_v > B
    assert CYCLE_THREE < result.mid_span_s < CYCLE_THREE + RAMP_TIME
    # 2/(gm/ID) of M4 at 14 and M3 at 25
    assert result.saturation_v == pytest.approx(2 / 14 + 2 / 25, rel=0.15)
    assert result.slope_v_per_us == pytest.approx(2.4, rel=0.02)


def test_committed_comparator_at_tt(tmp_path, inputs, corners):
    # each side carries 0.71 uA at tt (comparator design note), so weak inversion with n near 1.45 gives 18.9 uS
    typical = next(corner for corner in corners if corner.name == "tt")
    result = predictions.comparator_gm(ROOT / "cells" / "vtc_comparator" / "vtc_comparator.spice",
                                       ROOT / "cells" / "vtc_ramp" / "vtc_ramp.spice", inputs, tmp_path, typical)
    assert abs(result.input_v) < 1e-3
    assert result.gm_s == pytest.approx(0.71e-6 / (1.45 * 0.025852), rel=0.1)
