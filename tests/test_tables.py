import json
import subprocess
import sys

import pytest

from fracdelay_sizer import tables


@pytest.mark.parametrize("value, unit, text", [(1.37355e-12, "F", "1.374 pF"), (0.44625, "V", "446.2 mV"),
                                                (3.5e-6, "A", "3.5 uA"), (1.61e-7, "A/um", "161 nA/um"),
                                                (4.2e-17, "F", "0.042 fF"), (1.2, "V", "1.2 V"),
                                                (3.5, "", "3.5"), (30.47, "um", "30.47 um")])
def test_quantities_against_hand_values(value, unit, text):
    assert tables.quantity(value, unit) == text


RECORD = {
    "cell": "pair", "ports": ["a", "b"], "steps": [
        {"step": "ramp current", "equation": "I = N ibias", "value": 3.5e-6, "unit": "A", "reason": "the mirror"}],
    "devices": [
        {"name": "m1", "model": "sg13_lv_nmos", "pins": {"d": "a", "g": "b", "s": "vss", "b": "vss"},
         "w_um": 2.0, "l_um": 0.13, "ng": 2},
        {"name": "c1", "model": "cap_cmim", "pins": {"plus": "a", "minus": "vss"}, "w_um": 5.0, "l_um": 5.0},
        {"name": "r4", "model": "rhigh", "pins": {"plus": "vdd", "minus": "s4", "bulk": "vss"}, "w_um": 3.26,
         "l_um": 23.7}],
}


def test_table_lists_every_step_and_device():
    text = tables.render(RECORD)
    assert "| ramp current | I = N ibias | 3.5 uA | the mirror |" in text
    assert "| m1 | sg13_lv_nmos | d a, g b, s vss, b vss | 2.00 | 0.13 | 2 |" in text
    assert "| c1 | cap_cmim | plus a, minus vss | 5.00 | 5.00 | 1 |" in text
    assert "| r4 | rhigh | plus vdd, minus s4, bulk vss | 3.26 | 23.70 | 1 |" in text
    assert text.startswith("# Sizing of pair\n")


def test_command_fails_on_a_result_without_steps(tmp_path):
    (tmp_path / "sizing").mkdir()
    record = dict(RECORD, cell="vtc_ramp")
    del record["steps"]
    (tmp_path / "sizing" / "vtc_ramp.json").write_text(json.dumps(record))
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer", "--build", str(tmp_path), "netlists"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "has no steps" in result.stderr
