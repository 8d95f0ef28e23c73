import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from fracdelay_sizer import ngspice

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("attempts", ROOT / "runs" / "ramp-noise" / "attempts.py")
attempts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(attempts)

CORNERS = [SimpleNamespace(name=name) for name in ("tt", "ss_cold", "ff_hot")]


def figures(inl=0.03, noise=0.25, m4=40.0, m3=50.0, m5=45.0, m6=60.0):
    return {"noise": noise, "ktc": 0.05, "inl": inl, "m4": m4, "m3": m3, "m5": m5, "m6": m6}


def failed(reason="ramp bench: no crossing"):
    return attempts.AttemptError(reason)


# worst and least

@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_inl_is_the_greatest_in_either_order(order):
    values = {"tt": figures(inl=0.027), "ff_hot": figures(inl=0.033)}
    results = {corner: values[corner] for corner in order}
    assert attempts.extreme(results, "inl", max) == ("ff_hot", 0.033, [])
    assert attempts.cell_text(results, "inl", max, 3) == "0.033 (ff_hot)"


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_least_margin_is_the_smallest_in_either_order(order):
    # a negative margin must win over a greater positive one
    values = {"tt": figures(m6=131.2), "ff_hot": figures(m6=-7.5)}
    results = {corner: values[corner] for corner in order}
    assert attempts.extreme(results, "m6", min) == ("ff_hot", -7.5, [])
    assert attempts.cell_text(results, "m6", min, 0) == "-8 (ff_hot)"


# failed corners

def test_failed_corner_is_named_beside_the_worst_of_the_others():
    results = {"tt": figures(inl=0.027), "ss_cold": {**figures(), "inl": failed()}, "ff_hot": figures(inl=0.033)}
    assert attempts.extreme(results, "inl", max) == ("ff_hot", 0.033, ["ss_cold"])
    assert attempts.cell_text(results, "inl", max, 3) == "0.033 (ff_hot), failed at ss_cold"


def test_failed_corner_is_never_the_least_margin():
    # a failed corner counted as zero would be the least here
    results = {"tt": figures(m4=54.1), "sf_hot": {**figures(), "m4": failed()}, "ff_hot": figures(m4=44.0)}
    assert attempts.cell_text(results, "m4", min, 0) == "44 (ff_hot), failed at sf_hot"


def test_all_corners_failed_is_no_number():
    results = {corner.name: {**figures(), "m4": failed()} for corner in CORNERS}
    assert attempts.extreme(results, "m4", min) == (None, None, ["tt", "ss_cold", "ff_hot"])
    assert attempts.cell_text(results, "m4", min, 0) == "failed"


def test_table_shows_a_failed_noise_figure_as_failed():
    results = {"tt": figures(noise=0.2496), "ss_cold": {**figures(), "noise": failed()}, "ff_hot": figures(noise=0.3108)}
    row = attempts.table([("final", results)], CORNERS).splitlines()[2]
    assert row.startswith("| final | 0.250 | failed | 0.311 | ")


def test_table_header_and_row_line_up():
    lines = attempts.table([("final", {corner.name: figures() for corner in CORNERS})], CORNERS).splitlines()
    assert lines[0].count("|") == lines[1].count("|") == lines[2].count("|") == 1 + 1 + 3 + 1 + 3


def test_run_corner_without_ngspice_fails_every_figure(monkeypatch, tmp_path):
    def broken(deck, folder, name="deck"):
        raise ngspice.SimulationError("ngspice is not on PATH")

    monkeypatch.setattr(attempts.ngspice, "run", broken)
    monkeypatch.setattr(attempts.kit, "model_lines", lambda corner: [])
    corner = SimpleNamespace(name="tt", temp=27, vdd=1.2)
    found = attempts.run_corner(tmp_path / "cell.spice", corner, {}, tmp_path / "params.spice", tmp_path)
    assert sorted(found) == sorted(attempts.LABELS)
    assert all(isinstance(value, attempts.AttemptError) for value in found.values())


def test_main_fails_when_a_figure_failed(monkeypatch, tmp_path, capsys):
    def one_failure(cell, corner, inputs, params, folder):
        return {**figures(), "inl": failed()} if corner.name == "sf_hot" else figures()

    monkeypatch.setattr(attempts, "run_corner", one_failure)
    assert attempts.main(["--only", "final", "--jobs", "1", "--workdir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "final sf_hot inl_pct = failed: ramp bench: no crossing" in captured.out
    assert "| final | 0.250 | 0.250 | 0.250 | 0.250 | 0.250 | 0.030 (tt), failed at sf_hot | " in captured.out
    assert "error: 1 figures failed" in captured.err


# operating point

def test_margin_against_hand_value():
    # a pMOS prints vds and vdss positive: 0.3000 V less 0.2615 V is 38.5 mV
    printed = {f"{device}_{quantity}": value for device in attempts.DEVICES
               for quantity, value in (("vds", 0.3), ("vdss", 0.2615))}
    assert attempts.margins(printed) == {device: pytest.approx(38.5, rel=1e-9, abs=0) for device in attempts.DEVICES}


def test_margin_of_a_device_out_of_saturation_is_negative():
    printed = {f"{device}_{quantity}": value for device in attempts.DEVICES
               for quantity, value in (("vds", 0.2), ("vdss", 0.25))}
    printed["m3_vds"] = 0.4
    found = attempts.margins(printed)
    assert found["m4"] == pytest.approx(-50.0, rel=1e-9, abs=0)
    assert found["m3"] == pytest.approx(150.0, rel=1e-9, abs=0)


def printed_op():
    return {f"{device}_{quantity}": 0.3 for device in attempts.DEVICES for quantity in ("vds", "vdss")}


@pytest.mark.parametrize("change, message", [
    (lambda printed: printed.pop("m5_vdss"), "printed no m5_vdss"),
    (lambda printed: printed.update(m6_vds=math.nan), "m6: vds nan"),
    (lambda printed: printed.update(m4_vdss=math.inf), "not finite"),
    (lambda printed: printed.update(m3_vdss=-0.25), "must print it positive"),
    (lambda printed: printed.update(m3_vdss=0.0), "must print it positive"),
])
def test_garbled_operating_point_fails(change, message):
    printed = printed_op()
    change(printed)
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.margins(printed)


# netlists

def test_missing_attempt_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(attempts, "HERE", tmp_path)
    with pytest.raises(attempts.AttemptError, match="netlists missing"):
        attempts.circuits(tmp_path)


def test_first_cut_comes_from_its_commit(tmp_path):
    found = dict(attempts.circuits(tmp_path))
    assert list(found)[0] == "first-cut" and list(found)[-1] == "final"
    assert "xmdet det vdet ramp" in found["first-cut"].read_text()


def test_unknown_circuit_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        attempts.main(["--only", "finale", "--workdir", str(tmp_path)])


def test_deck_keeps_the_title_line_first(monkeypatch):
    monkeypatch.setattr(attempts.kit, "model_lines", lambda corner: [".lib models.lib mos_tt"])
    corner = SimpleNamespace(name="tt", temp=27, vdd=1.2, process="tt", res="typ", cap="typ")
    text = attempts.deck(attempts.OPERATING_POINT, "cell.spice", corner, "params.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* vtc ramp at B")
    assert lines[1] == ".lib models.lib mos_tt"
    assert ".include cell.spice" in lines and ".param vdd=1.2" in lines and ".temp 27" in lines
