import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import noise

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("terms", ROOT / "runs" / "ramp-noise" / "terms.py")
terms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(terms)

KELVIN = 300.0
GRID = np.logspace(0, 10, 201)


def near(value, rel):
    # pytest.approx also allows 1e-12 absolute by default, which would pass any of these small numbers
    return pytest.approx(value, rel=rel, abs=0)


# hand formulas

def test_degenerated_against_hand_value():
    # 50 uS, 10 uS of body effect and 20 kOhm: (gm + gmb) R = 1.2, so 50 uS / 2.2 = 22.727 uS
    assert terms.degenerated(50e-6, 10e-6, 20e3) == near(22.7273e-6, 1e-5)


def test_degenerated_without_body_effect_is_another_number():
    # gm R alone would give 50 uS / 2 = 25 uS
    assert terms.degenerated(50e-6, 0, 20e3) == near(25e-6, 1e-9)
    assert terms.degenerated(50e-6, 10e-6, 20e3) != near(25e-6, 0.01)


def test_source_power_against_hand_value():
    # 4 k 300 K / 20 kOhm = 8.2839e-25, times 1.2^2 = 1.19288e-24, plus sid 1e-24 = 2.19288e-24,
    # over 2.2^2 = 4.84: 4.53075e-25 A^2/Hz
    assert terms.source_power(1e-24, 50e-6, 10e-6, 20e3, KELVIN) == near(4.53075e-25, 1e-5)


def test_source_power_with_2kT_is_caught():
    # 2 k T instead of 4 k T would give (1e-24 + 0.59644e-24) / 4.84 = 3.2984e-25
    assert terms.source_power(1e-24, 50e-6, 10e-6, 20e3, KELVIN / 2) == near(3.2984e-25, 1e-4)
    assert terms.source_power(1e-24, 50e-6, 10e-6, 20e3, KELVIN) != near(3.2984e-25, 0.05)


def test_white_term_against_hand_value_and_the_integral():
    # sqrt(1e-24 A^2/Hz 300 ns / 2) = 3.873e-16 A s, over 1.5 pF: 0.25820 mV
    value = terms.white_term(1e-24, 300e-9, 1.5e-12)
    assert value == near(0.25820e-3, 1e-4)
    assert noise.integrated_rms(GRID, np.full(GRID.size, 1e-12), 300e-9, 1.5e-12) == near(value, 1e-3)


def test_white_term_without_the_half_is_caught():
    # S T / C^2 without the 1/2 would be 0.36515 mV
    assert terms.white_term(1e-24, 300e-9, 1.5e-12) != near(0.36515e-3, 0.05)


def test_filter_term_against_hand_value():
    # k 300 K = 4.14195e-21 J, over 4.5 pF: sqrt = 30.339 uV; sqrt(250 / (250 + 150)) = 0.79057;
    # B Gm/I = 0.7 V 6 /V = 4.2: 4.2 30.339 uV 0.79057 = 100.736 uV
    assert terms.filter_term(0.7, 6.0, KELVIN, 4.5e-12, 250e3, 150e3) == near(100.736e-6, 1e-5)


def test_filter_term_with_the_resistances_swapped_is_caught():
    # R_ref / (R_f + R_ref) = 0.375 instead would give 4.2 30.339 uV 0.61237 = 78.03 uV
    assert terms.filter_term(0.7, 6.0, KELVIN, 4.5e-12, 150e3, 250e3) == near(78.03e-6, 1e-4)
    assert terms.filter_term(0.7, 6.0, KELVIN, 4.5e-12, 250e3, 150e3) != near(78.03e-6, 0.05)


def test_filter_pole_against_hand_value():
    # 1 / (2 pi 400 kOhm 4.5 pF) = 1 / 11.3097 us = 88.419 kHz
    assert terms.filter_pole(250e3, 150e3, 4.5e-12) == near(88.419e3, 1e-5)


def test_reference_term_against_hand_value():
    # sqrt(1e-25 A^2/Hz pi/2 88.419 kHz) = 1.17851e-10 A, times 3.5 and 300 ns / 1.5 pF = 2e5 V/A: 82.496 uV
    assert terms.reference_term(1e-25, 3.5, 300e-9, 1.5e-12, 88.419e3) == near(82.496e-6, 1e-5)


def test_reference_term_against_the_integral_of_a_one_pole_spectrum():
    # the integral weights the pole's tail with sinc^2, which takes 2.7 % off at f T = 0.027
    pole = 88.419e3
    density = np.sqrt(3.5 ** 2 * 1e-25 / (1 + (GRID / pole) ** 2))
    integral = noise.integrated_rms(GRID, density, 300e-9, 1.5e-12)
    hand = terms.reference_term(1e-25, 3.5, 300e-9, 1.5e-12, pole)
    assert integral / hand == pytest.approx(0.973, abs=0.005)


def test_reference_term_with_the_ratio_unsquared_is_caught():
    # sqrt(3.5) instead of 3.5 would give 44.095 uV
    assert terms.reference_term(1e-25, 3.5, 300e-9, 1.5e-12, 88.419e3) != near(44.095e-6, 0.05)


def test_ktc_term_against_hand_value_and_the_bench():
    # sqrt(4.14195e-21 J / 1.5 pF) = 52.548 uV
    assert terms.ktc_term(KELVIN, 1.5e-12) == near(52.548e-6, 1e-5)
    assert terms.ktc_term(KELVIN, 1.5e-12) == near(noise.ktc_rms(1.5e-12, KELVIN - 273.15), 1e-12)


@pytest.mark.parametrize("res, temperature, ohm", [
    ("typ", 27, 88428.57),    # 1360 27.21 / 0.42 + 2 80 / 0.5
    ("typ", 85, 77256.89),    # the same times 1 - 2300e-6 58 + 2.1e-6 58^2 = 0.873664
    ("bcs", 27, 66401.43),    # 1020 27.21 / 0.42 + 320
])
def test_kit_resistance_against_hand_values(res, temperature, ohm):
    assert terms.kit_resistance(27.21, 0.5, res, temperature) == near(ohm, 1e-6)


@pytest.mark.parametrize("cap, farad", [
    ("typ", 4.000547e-12),    # 1.5 fF 51.59^2 = 3.992292 pF, plus 40 aF 4 51.59 = 8.254 fF
    ("bcs", 3.601317e-12),    # 0.9 on the area part only; 0.9 on both would give 3.600492 pF
])
def test_kit_capacitance_against_hand_values(cap, farad):
    assert terms.kit_capacitance(51.59, 51.59, cap) == near(farad, 1e-6)


# ASCII raw

def raw_text(names, rows):
    lines = ["Title: terms case", "Date: Mon Dec 21 00:00:00 2026", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


M4 = "onoise_n.xdut.xm4.nsg13_lv_pmos"
R4 = "onoise_n.xdut.xr4.nr1"
NAMES = ["frequency", M4, M4 + "_flicker", M4 + "_flicker", M4 + "_idid", R4, R4 + "_body thermal noise",
         "onoise_spectrum"]


def case_rows(first_flicker=0.0):
    # m4 from flicker 3 and idid 4 is 5, r4 12, together 13
    return [[1.0, 5.0, first_flicker, 3.0, 4.0, 12.0, 12.0, 13.0],
            [10.0, 5.0, first_flicker, 3.0, 4.0, 12.0, 12.0, 13.0]]


def test_raw_keeps_the_second_flicker_and_breaks_down(tmp_path):
    path = tmp_path / "spectra.raw"
    path.write_text(raw_text(NAMES, case_rows()))
    frequency, spectrum, devices = terms.breakdown(terms.read_ascii_raw(path))
    assert list(frequency) == [1.0, 10.0]
    assert sorted(devices) == ["m4", "r4"]
    assert list(devices["m4"][1]["flicker"]) == [3.0, 3.0]
    assert sorted(devices["r4"][1]) == ["body thermal"]
    assert list(spectrum) == [13.0, 13.0]


def test_raw_with_two_flicker_vectors_holding_values_fails(tmp_path):
    path = tmp_path / "spectra.raw"
    path.write_text(raw_text(NAMES, case_rows(first_flicker=1.0)))
    with pytest.raises(terms.TermsError, match="two vectors"):
        terms.read_ascii_raw(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\t4.0\n", "\tfour\n", 1), "not a number"),
    (lambda text: text.replace("No. Points: 2", "No. Points: 3"), "numbers, not 3 points"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "not a real"),
    (lambda text: text.replace("\t1\tonoise_n", "\t7\tonoise_n", 1), "variable line 1"),
    (lambda text: text.replace("\t12.0\n", "\tnan\n", 1), "not finite"),
    (lambda text: text.split("Values:")[0], "no values"),
])
def test_garbled_raw_fails(tmp_path, change, message):
    path = tmp_path / "spectra.raw"
    path.write_text(change(raw_text(NAMES, case_rows())))
    with pytest.raises(terms.TermsError, match=message):
        terms.read_ascii_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(terms.TermsError, match="missing"):
        terms.read_ascii_raw(tmp_path / "spectra.raw")


def test_parts_that_do_not_add_up_fail(tmp_path):
    rows = case_rows()
    rows[1][4] = 4.1
    path = tmp_path / "spectra.raw"
    path.write_text(raw_text(NAMES, rows))
    with pytest.raises(terms.TermsError, match="parts of m4"):
        terms.breakdown(terms.read_ascii_raw(path))


def test_devices_that_do_not_add_up_fail(tmp_path):
    rows = case_rows()
    rows[0][-1] = 13.1
    path = tmp_path / "spectra.raw"
    path.write_text(raw_text(NAMES, rows))
    with pytest.raises(terms.TermsError, match="onoise_spectrum"):
        terms.breakdown(terms.read_ascii_raw(path))


def test_zero_part_integrates_to_zero_and_others_as_the_bench():
    assert terms.integrate(GRID, np.zeros(GRID.size), 300e-9, 1.5e-12) == 0.0
    density = np.full(GRID.size, 1e-12)
    assert terms.integrate(GRID, density, 300e-9, 1.5e-12) == noise.integrated_rms(GRID, density, 300e-9, 1.5e-12)


# judgement

@pytest.mark.parametrize("rss, failing", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_root_sum_of_squares_either_side_of_one_percent(rss, failing):
    assert (terms.sum_failure("tt", "b", rss * 0.25, 0.25) is not None) is failing


@pytest.mark.parametrize("figure", [0.0, math.nan])
def test_root_sum_of_squares_against_no_figure_fails(figure):
    assert terms.sum_failure("tt", "b", 0.25, figure) is not None


@pytest.mark.parametrize("quotient, failing", [(0.801, False), (0.799, True), (1.249, False), (1.251, True)])
def test_hand_value_either_side_of_the_limits_at_tt(quotient, failing):
    hands = [("filter", quotient * 0.1e-3, 0.1e-3), (terms.KTC, 0.05e-3, 0.05e-3)]
    assert bool(terms.hand_failures("tt", hands)) is failing


def test_hand_value_is_judged_only_at_tt():
    assert terms.hand_failures("ss_cold", [("filter", 0.05e-3, 0.1e-3)]) == []


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_reset_ktc_off_the_bench_fails_at_every_corner(corner):
    assert terms.hand_failures(corner, [(terms.KTC, 0.05e-3 * (1 + 2e-6), 0.05e-3)])


@pytest.mark.parametrize("hand, simulated", [(0.1e-3, 0.0), (math.nan, 0.1e-3)])
def test_hand_value_without_a_number_fails(hand, simulated):
    assert terms.hand_failures("tt", [("filter", hand, simulated)])


@pytest.mark.parametrize("order", [["m4", "r4"], ["r4", "m4"]])
def test_rows_put_the_greatest_term_first_in_either_order(order):
    values = {"m4": (2e-4, {}), "r4": (1e-4, {})}
    assert [device for device, _ in terms.device_rows({device: values[device] for device in order})] == ["m4", "r4"]


def test_parts_are_summed_by_kind():
    # flicker 3 and body 1/f 4 make 5; idid 12 alone; the gate's shot noise goes to the rest
    found = {"m4": (0, {"flicker": 3.0, "idid": 12.0, "igs": 1.0}), "r4": (0, {"body 1/f": 4.0, "body thermal": 2.0})}
    assert terms.kinds(found) == {"flicker": 5.0, "channel_thermal": 12.0, "resistor_thermal": 2.0, "other": 1.0}


# netlist

CELL = """* filter of a cut-down vtc_ramp
.subckt vtc_ramp vdd vss ibias start ramp
xm5 x5 ibias s5 vdd sg13_lv_pmos w=6.22u l=4u ng=2 m=1
xrfa ibias rf_1 vss rhigh w=0.5u l=27.21u
xrfc rf_2 vbf vss rhigh w=0.5u l=27.21u
xrfb rf_1 rf_2 vss rhigh w=0.5u l=27.21u
xm4 x vbf s4 vdd sg13_lv_pmos w=21.77u l=4u ng=7 m=1
xc2 vbf vdd cap_cmim w=51.59u l=51.59u
.ends vtc_ramp
"""


def test_filter_chain_in_order_from_ibias():
    chain, capacitor = terms.filter_parts(CELL)
    assert [piece[0] for piece in chain] == ["xrfa", "xrfb", "xrfc"]
    assert capacitor[0] == "xc2"
    assert terms.size(capacitor[3], "w") == 51.59


def test_filter_chain_of_the_working_netlist():
    chain, _ = terms.filter_parts((ROOT / "cells" / "vtc_ramp" / "vtc_ramp.spice").read_text())
    assert chain[0][1][0] == "ibias" and chain[-1][1][1] == "vbf"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xrfb rf_1 rf_2", "xrfb rf_2 rf_1"), "one chain"),
    (lambda text: text.replace("xrfa ibias rf_1 vss rhigh", "xrfa ibias rf_1 vss rppd"), "one chain"),
    (lambda text: text.replace("xc2 vbf vdd", "xc2 vdd vbf"), "cap_cmim from vbf to vdd"),
    (lambda text: text.replace(".subckt vtc_ramp", ".subckt other"), "no subcircuit vtc_ramp"),
    (lambda text: text.replace("xrfa", "xrfa ibias rf_9 vss rhigh w=0.5u l=1u\nxrfz", 1), "one chain"),
])
def test_broken_filter_chain_fails(change, message):
    with pytest.raises(terms.TermsError, match=message):
        terms.filter_parts(change(CELL))


def test_resistor_pieces_are_gathered_under_their_name():
    found = {name: None for name in ["r5a", "r5b", "r4", "rfa", "m5", "r55"]}
    assert terms.pieces(found, "r5") == ["r5a", "r5b"]
    assert terms.pieces(found, "r4") == ["r4"]
    assert (terms.group_of("r5b"), terms.group_of("r4"), terms.group_of("rfa")) == ("reference", "source", "filter")


# command line

@pytest.mark.parametrize("arguments", [["--cell", "missing.spice"], ["--corner", "tt_hot"], ["--levels", "mid,a"]])
def test_bad_command_line_fails(arguments, capsys, tmp_path):
    assert terms.main(arguments + ["--workdir", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
