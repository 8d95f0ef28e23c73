"""Net detection and table rows of the ramp saturation study."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("saturation", ROOT / "runs" / "ramp-saturation" / "saturation.py")
saturation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(saturation)

CORE = """* vtc_ramp
.subckt vtc_ramp vdd vss ibias start ramp
xm5 x5 ibias s5 vdd sg13_lv_pmos w=6.22u l=4u ng=2 m=1
xm6 ibias vcas x5 vdd sg13_lv_pmos w=5.42u l=0.5u ng=2 m=1
xm4 x vbf s4 vdd sg13_lv_pmos w=21.77u l=4u ng=7 m=1
xm3 ramp vcas x vdd sg13_lv_pmos w=25.27u l=0.5u ng=7 m=1
"""
PAIR = "xmdp det det_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1\n"
SHIFTER = "xmcl vcas vdd vdet vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1\n"
END = ".ends vtc_ramp\n"

FIGURES = dict(m4_least_mv=38.84, m4_at_b_mv=48.2, m3_at_b_mv=123.46, m4_vdss_mv=150.6, m5_least_mv=-0.04,
               m6_least_mv=131.25, x_rise_mv=17.2, x_dip_mv=-43.6, supply_ua=5.9249, dump_after_b_ns=80.34,
               dump_over_b_mv=193.7, shift_mv=115.2)


# Which columns apply

@pytest.mark.parametrize("body, expected", [
    ("", (False, False)),
    (PAIR, (True, False)),
    (PAIR + SHIFTER, (True, True)),
    (PAIR.replace("det det_n", "dump det_n"), (False, False)),
    ("* det and vdet in a comment\n", (False, False)),
])
def test_nets_found_by_whole_name(body, expected):
    assert saturation.layout(CORE + body + END) == expected


def test_upper_case_net_counts():
    assert saturation.layout(CORE + PAIR.upper() + END) == (True, False)


@pytest.mark.parametrize("device", saturation.DEVICES)
def test_netlist_without_a_device_fails(device):
    text = "\n".join(line for line in CORE.splitlines() if not line.startswith(device + " "))
    with pytest.raises(saturation.StudyError, match=device):
        saturation.layout(text + PAIR + END)


def test_empty_netlist_fails():
    with pytest.raises(saturation.StudyError):
        saturation.layout("")


# Table rows

@pytest.mark.parametrize("dumped, shifted, cells", [(False, False, 10), (True, False, 12), (True, True, 13)])
def test_header_and_row_agree(dumped, shifted, cells):
    title, rule = saturation.header(dumped, shifted)
    line = saturation.row("tt", FIGURES, dumped, shifted)
    assert title.count("|") == rule.count("|") == line.count("|") == cells


def test_row_against_hand_rounding():
    line = saturation.row("tt", FIGURES, True, True)
    assert line == ("| tt | 38.8 | 48.2 | 123.5 | 151 | -0.0 | 131.2 | +17.2, -43.6 | 5.92 | 80.3 | 194 | 115 |")


def test_negative_margin_keeps_its_sign():
    line = saturation.row("ff_hot", dict(FIGURES, m6_least_mv=-7.49), False, False)
    assert "| -7.5 |" in line


@pytest.mark.parametrize("dumped, shifted, figure", [(False, False, "m6_least_mv"), (True, False, "dump_over_b_mv"),
                                                     (True, True, "shift_mv")])
def test_missing_figure_fails(dumped, shifted, figure):
    figures = {name: value for name, value in FIGURES.items() if name != figure}
    with pytest.raises(saturation.StudyError, match=figure):
        saturation.row("tt", figures, dumped, shifted)
