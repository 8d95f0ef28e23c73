import copy
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fracdelay_sizer import kit, netlist, ngspice, sizing

ROOT_INPUTS = "sizing/vtc.toml"
# The tables that make lut sweeps; make test sweeps them first
TABLES = sizing.Tables(Path(__file__).resolve().parents[1] / "build" / "lut")


def test_mim_side_for_one_picofarad():
    # 1.5 fF/um2 and 40 aF/um of perimeter make a 25.77 um square 1.000 pF
    assert sizing.mim_side_um(1.0e-12) == pytest.approx(25.77, abs=0.01)


def test_snap_to_sizing_grid():
    assert sizing.snap(0.8022) == 0.8
    assert sizing.snap(3.6149) == 3.61
    assert sizing.snap(3.6151) == 3.62


def test_sizing_grid_is_a_multiple_of_the_manufacturing_grid():
    from fracdelay_sizer.layout.rules import GRID, nm
    assert nm(sizing.SIZING_GRID_UM) % GRID == 0


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    from fracdelay_sizer import sizing as module
    inputs = module.load_inputs(ROOT_INPUTS)
    corners = kit.corners("signoff/vtc.limits.toml")
    return module.size_ramp(inputs, corners, TABLES)


def step(record, name):
    return next(entry["value"] for entry in record["steps"] if entry["step"] == name)


def test_first_cut_against_hand_values(record):
    # kT/C at 85 C with 0.06 mV: 1.380649e-23 * 358.15 / 3.6e-9 = 1.3735 pF, so N = 3.5 and I = 3.5 uA
    assert step(record, "ramp capacitance for kT/C") == pytest.approx(1.3735e-12, rel=1e-3)
    assert step(record, "mirror ratio") == 3.5
    assert step(record, "ramp current") == pytest.approx(3.5e-6)
    assert step(record, "ramp-node capacitance") == pytest.approx(3.5e-6 / 2.4e6)
    assert step(record, "headroom at the lowest supply") == pytest.approx(1.14 - 0.69375)
    # M4 and M3 are sized at gm/ID 14 and 25 at tt, read back at the snapped fingers and the settled bias
    assert step(record, "saturation voltages") == pytest.approx(2 / 14 + 2 / 25, rel=0.02)
    assert step(record, "cascode bias branch") == pytest.approx(0.5e-6)
    # 14 / (1 + 14 * 0.07) = 7.0707; 0.07 V / 0.5 uA = 140 kOhm; (0.07 + 0.025) V / 0.5 uA = 190 kOhm
    assert step(record, "source transconductance over current") == pytest.approx(7.0707, rel=1e-4)
    assert step(record, "degeneration per unit") == pytest.approx(140e3)
    assert step(record, "cascode bias resistor") == pytest.approx(190e3)
    # 1 / (2 pi 150 kHz 4 pF) = 265.26 kOhm
    assert step(record, "bias filter resistor") == pytest.approx(265.26e3, rel=1e-4)


@pytest.mark.parametrize("quotient, ratio", [(7.0, 3.5), (7.00001, 4.0)])
def test_mirror_ratio_either_side_of_a_half_step(tmp_path, inputs, corners, monkeypatch, quotient, ratio):
    # C s / ibias of exactly 3.5 is seven half steps, so N = 3.5, which must not round up to 4
    kt = sizing.BOLTZMANN * (85 + 273.15)
    inputs["ramp"]["ktc_noise_v"] = math.sqrt(kt * 2.4e6 / (quotient * 0.5 * 1e-6))
    record = sizing.size_ramp(inputs, corners, TABLES)
    assert step(record, "ramp capacitance for kT/C") == pytest.approx(quotient * 0.5e-6 / 2.4e6, rel=1e-12)
    assert step(record, "mirror ratio") == ratio


COMMITTED_RAMP = Path(__file__).resolve().parents[1] / "cells" / "vtc_ramp" / "vtc_ramp.spice"


def cards(text):
    """Ports and (name, model, nodes, w, l, ng) of every device line of a netlist."""
    ports, found = None, []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0] == ".ends":
            continue
        if fields[0] == ".subckt":
            ports = fields[2:]
            continue
        words = [field for field in fields if "=" not in field]
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        assert words[0].startswith("x") and set(values) <= {"w", "l", "ng", "m"}, line
        found.append((words[0][1:], words[-1], words[1:-1], round(float(values["w"].removesuffix("u")), 6),
                      round(float(values["l"].removesuffix("u")), 6), int(values["ng"]) if "ng" in values else None))
    return ports, found


def test_sized_netlist_matches_the_committed_one_device_by_device(record):
    ports, committed = cards(COMMITTED_RAMP.read_text())
    assert ports == record["ports"]
    sized = [(device["name"], device["model"], [device["pins"][pin] for pin in sizing.MODELS[device["model"]]],
              round(device["w_um"], 6), round(device["l_um"], 6), device.get("ng")) for device in record["devices"]]
    assert [card[0] for card in committed] == [device[0] for device in sized]
    for card, device in zip(committed, sized):
        assert card == device, card[0]
    assert cards(netlist.render(record)) == (ports, committed)


def test_devices_sit_on_the_grid(record):
    for device in record["devices"]:
        fingers = device.get("ng", 1)
        finger = device["w_um"] / fingers
        assert round(finger / 0.01) == pytest.approx(finger / 0.01, abs=1e-6), device["name"]


def test_mirror_units(record):
    devices = {device["name"]: device for device in record["devices"]}
    assert devices["m4"]["ng"] == 7 and devices["m5"]["ng"] == 2
    assert devices["m4"]["w_um"] / 7 == pytest.approx(devices["m5"]["w_um"] / 2)
    assert devices["mcp"]["w_um"] == pytest.approx(devices["m5"]["w_um"] / 2)
    assert devices["m6"]["w_um"] / 2 == pytest.approx(0.75 * devices["m3"]["w_um"] / 7, abs=0.011)


def series(record, name):
    """Kit resistance of a resistor drawn as pieces, at the typical sheet."""
    pieces = [device for device in record["devices"] if device["model"] in sizing.RESISTORS
              and re.fullmatch(rf"{name}[a-z]?", device["name"])]
    assert pieces, name
    total = 0.0
    for device in pieces:
        sheet, offset, ends = sizing.RESISTORS[device["model"]]
        total += sheet * device["l_um"] / (device["w_um"] + offset) + 2 * ends / device["w_um"]
    return total


def test_degeneration_holds_the_mirror_ratio(record):
    # every unit drops the same V_R, so R4 : R5 : Rc = 1/7 : 1/2 : 1 of 140 kOhm, within the 10 nm length grid
    assert series(record, "r4") == pytest.approx(140e3 / 7, rel=2e-3)
    assert series(record, "r5") == pytest.approx(140e3 / 2, rel=2e-3)
    assert series(record, "rc") == pytest.approx(140e3, rel=2e-3)
    assert series(record, "rd") == pytest.approx(190e3, rel=2e-3)
    assert series(record, "rf") == pytest.approx(265.26e3, rel=2e-3)


def test_resistor_pieces_chain_from_plus_to_minus():
    pieces = sizing.resistor("rx", "rhigh", "top", "bottom", 400e3, 0.5, 40.0)
    assert [piece["name"] for piece in pieces] == ["rxa", "rxb", "rxc", "rxd"]
    assert [(piece["pins"]["plus"], piece["pins"]["minus"]) for piece in pieces] == [
        ("top", "rx_1"), ("rx_1", "rx_2"), ("rx_2", "rx_3"), ("rx_3", "bottom")]
    assert all(piece["l_um"] <= 40.0 for piece in pieces)
    # 100 kOhm a piece: (100e3 - 2 * 160) * 0.42 / 1360 = 30.78 um
    assert pieces[0]["l_um"] == pytest.approx(30.78, abs=0.01)


@pytest.mark.parametrize("longest, count", [(30.78, 4), (30.77, 5)])
def test_resistor_piece_count_either_side_of_the_longest_piece(longest, count):
    assert len(sizing.resistor("rx", "rhigh", "top", "bottom", 400e3, 0.5, longest)) == count


def test_resistor_of_too_many_pieces_fails():
    with pytest.raises(sizing.SizingError, match="more than 26 pieces"):
        sizing.resistor("rx", "rhigh", "top", "bottom", 10e6, 0.5, 40.0)


def test_resistor_shorter_than_its_ends_fails():
    with pytest.raises(sizing.SizingError, match="shorter than its two ends"):
        sizing.resistor("rx", "rhigh", "top", "bottom", 300.0, 0.5, 40.0)


def test_unknown_resistor_model_fails(inputs, corners):
    inputs["ramp"]["degeneration_model"] = "nokit_poly"
    with pytest.raises(sizing.SizingError, match="degeneration_model 'nokit_poly'"):
        sizing.size_ramp(inputs, corners, TABLES)


def test_cascode_gate_has_its_own_branch(record):
    devices = {device["name"]: device for device in record["devices"]}
    # the mirror's gate node feeds the bias filter and must not carry the cascode's gate
    assert devices["m3"]["pins"]["g"] == devices["m6"]["pins"]["g"] == "vcas"
    assert devices["m5"]["pins"]["g"] == devices["rfa"]["pins"]["plus"] == "ibias"
    assert {"m3", "m6", "mcd", "mcs", "mdump"} >= {name for name, device in devices.items()
                                                   if "vcas" in device["pins"].values() and device["model"] != "cap_cmim"}
    # mcd hangs from rd as M4 hangs from r4, so M4's drain-source voltage does not follow the resistors
    assert devices["mcd"]["pins"]["s"] == "sd" and devices["m4"]["pins"]["s"] == "s4"
    assert devices["c3"]["pins"] == {"plus": "vcas", "minus": "vdd"}


def test_dump_is_a_copy_of_the_cascode(record):
    devices = {device["name"]: device for device in record["devices"]}
    dump, cascode = devices["mdump"], devices["m3"]
    assert (dump["w_um"], dump["l_um"], dump["ng"]) == (cascode["w_um"], cascode["l_um"], cascode["ng"])
    assert dump["pins"] == {"d": "dump", "g": "vcas", "s": "x", "b": "vdd"}
    assert devices["msw"]["pins"] == {"d": "dump", "g": "det", "s": "vss", "b": "vss"}


def test_ramp_reaches_the_detector_only_on_a_gate(record):
    # a source or drain on the ramp would draw current from it before B
    for device in record["devices"]:
        if device["model"].startswith("sg13_lv_") and device["name"] != "m3":
            assert "ramp" not in (device["pins"]["s"], device["pins"]["d"]) or device["name"] == "m2", device["name"]
    devices = {device["name"]: device for device in record["devices"]}
    assert devices["mna"]["pins"]["g"] == "ramp" and devices["mnb"]["pins"]["g"] == "x5"


def test_start_has_no_signal_neighbours(record):
    apart = {frozenset(pair) for pair in record["apart"]}
    nets = {net for device in record["devices"] for net in device["pins"].values()}
    for net in nets - {"start", "start_b", "vdd", "vss"}:
        assert frozenset(("start", net)) in apart and frozenset(("start_b", net)) in apart, net
    assert frozenset(("start", "start_b")) not in apart
    for pair in (("vbf", "x"), ("vbf", "dump"), ("vbf", "det"), ("vbf", "det_n"), ("det", "dump"), ("ramp", "ibias"),
                 ("ramp", "det_n")):
        assert frozenset(pair) in apart, pair


@pytest.mark.parametrize("table", ["cascode_bias", "end_of_ramp"])
def test_missing_input_table_is_named(tmp_path, inputs, corners, table):
    del inputs[table]
    with pytest.raises(sizing.SizingError, match=table):
        sizing.size_ramp(inputs, corners, TABLES)


def finger_point(corners, device, gm_id, length_um, vsb):
    table = TABLES(device, corners[0])
    finger = sizing.finger_at(table, gm_id, length_um, 0.3, vsb, 0.5e-6)
    return table, finger, sizing.bias_at(table, finger, length_um, 0.5e-6, 0.3, vsb)


@pytest.mark.parametrize("device, gm_id, length_um, vsb", [("sg13_lv_pmos", 14, 4.0, 0.07), ("sg13_lv_nmos", 20, 2.0, 0.0)])
def test_finger_at_its_own_width_against_a_second_simulation(tmp_path, corners, device, gm_id, length_um, vsb):
    # one finger of the width found, at the VGS found, carries the current at the gm/ID in ngspice
    _, finger, bias = finger_point(corners, device, gm_id, length_um, vsb)
    sign = -1 if device.endswith("pmos") else 1
    point = f"@n.xm1.n{device}"
    deck = "\n".join([f"finger {device}", *kit.model_lines(corners[0]), f".temp {corners[0].temp}",
                      f"vd d 0 {sign * 0.3}", f"vg g 0 {sign * bias['vgs']:.9f}", f"vb b 0 {-sign * vsb}",
                      f"xm1 d g 0 b {device} w={sizing.snap(finger)}u l={length_um}u ng=1 m=1",
                      ".control", "set num_threads=1", "option numdgt=10", "op",
                      f"let current = abs({point}[ids])", f"let ratio = abs({point}[gm]) / current", "print current ratio",
                      ".endc", ".end", ""])
    figures = ngspice.run(deck, tmp_path, "finger")
    snapped = sizing.snap(finger) / finger
    assert figures["current"] == pytest.approx(0.5e-6 * snapped, rel=0.01)
    assert figures["ratio"] == pytest.approx(gm_id, rel=0.01)


def test_finger_is_read_at_its_own_width(corners):
    # the density at 1 um would give a narrower M4 finger, 8 % by the finger check
    table, finger, _ = finger_point(corners, "sg13_lv_pmos", 14, 4.0, 0.07)
    at_one = 0.5e-6 / table.design(14, 1.0, 4.0, 0.3, 0.07)["id_per_um"]
    assert finger > 1.05 * at_one


@pytest.mark.parametrize("gm_id, current, message", [(60, 0.5e-6, "gm/ID 60"), (14, 20e-6, "outside the tables'"),
                                                     (14, 0.01e-6, "outside the tables'")])
def test_finger_out_of_reach_fails(corners, gm_id, current, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.finger_at(TABLES("sg13_lv_pmos", corners[0]), gm_id, 4.0, 0.3, 0.07, current)


def test_bias_beyond_the_largest_current_fails(corners):
    with pytest.raises(sizing.SizingError, match="carries less than"):
        sizing.bias_at(TABLES("sg13_lv_nmos", corners[0]), 0.3, 8.0, 1e-3, 0.3, 0.0)


def test_bias_below_the_leakage_fails(corners):
    with pytest.raises(sizing.SizingError, match="leaks more than 1e-18 A"):
        sizing.bias_at(TABLES("sg13_lv_nmos", corners[0]), 5.0, 0.13, 1e-18, 0.6, 0.0)


def test_saturation_voltage_is_twice_i_over_gm():
    assert sizing.saturation_voltage(1e-6, 20e-6) == pytest.approx(0.1)


def test_headroom_shortfall_fails(inputs, corners):
    inputs["ramp"]["degeneration_v"] = 0.3
    with pytest.raises(sizing.SizingError, match="headroom margin -.* V is below 0.05 V at sf_hot"):
        sizing.size_ramp(inputs, corners, TABLES)


def test_corners_without_tt_fail(tmp_path, inputs, corners):
    with pytest.raises(sizing.SizingError, match="tt"):
        sizing.size_ramp(inputs, corners[1:], TABLES)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.load_inputs(tmp_path / "vtc.toml")


def test_garbled_inputs_fail(tmp_path):
    path = tmp_path / "vtc.toml"
    path.write_text("[converter\nfclk_hz = \n")
    with pytest.raises(sizing.SizingError, match="can't be read"):
        sizing.load_inputs(path)


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "vtc_ramp.json"
    path.write_text('{"cell": "vtc_ramp", "ports": [')
    with pytest.raises(sizing.SizingError, match="can't be read"):
        sizing.read(path)


def test_netlist_lines(record):
    text = netlist.render(record)
    assert text.splitlines()[1] == ".subckt vtc_ramp vdd vss ibias start ramp"
    assert "xc1 ramp vss cap_cmim w=" in text
    assert "xm2 ramp start_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1" in text


def test_netlist_rejects_unknown_model(record):
    broken = copy.deepcopy(record)
    broken["devices"][0]["model"] = "nokit_pmos"
    with pytest.raises(sizing.SizingError, match="nokit_pmos"):
        netlist.render(broken)


def test_netlist_rejects_missing_pin(record):
    broken = copy.deepcopy(record)
    del broken["devices"][0]["pins"]["b"]
    with pytest.raises(sizing.SizingError, match="pins"):
        netlist.render(broken)


def test_size_command_without_pdk_fails(no_pdk, tmp_path):
    # the tables carry the kit's hash, so they can't be read without the kit
    (tmp_path / "lut").symlink_to(TABLES.folder)
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer", "--build", str(tmp_path), "size"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "PDK_ROOT" in result.stderr


def test_size_command_without_tables_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer", "--build", str(tmp_path), "size"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "sg13_lv_pmos_tt_27.npz is missing; run make lut" in result.stderr


@pytest.mark.parametrize("offset, short", [(1e-3, True), (-1e-3, False)])
def test_headroom_margin_either_side_of_its_limit(record, inputs, corners, offset, short):
    least = step(record, "headroom margin")
    inputs["ramp"]["headroom_margin_v"] = least + offset
    if short:
        with pytest.raises(sizing.SizingError, match=f"headroom margin {least:.4f} V is below"):
            sizing.size_ramp(inputs, corners, TABLES)
    else:
        assert step(sizing.size_ramp(inputs, corners, TABLES), "headroom margin") == pytest.approx(least, abs=1e-9)


def test_headroom_margin_by_hand_at_its_corner(record, corners):
    # VDD - B - V_R - 2 I / gm3 - 2 I / gm4 from the predicted operating points, least at the lowest supply
    margins = {}
    for corner in corners:
        devices = record["corners"][corner.name]["devices"]
        margins[corner.name] = corner.vdd - 0.69375 - 0.07 - devices["m3"]["vdsat"] - devices["m4"]["vdsat"]
    assert step(record, "headroom margin") == pytest.approx(min(margins.values()), abs=1e-12)
    assert min(margins, key=margins.get) in ("ss_cold", "sf_hot", "fs_cold")


def test_saturation_voltage_from_its_operating_point(record):
    m4 = record["corners"]["tt"]["devices"]["m4"]
    # the saturation voltage takes the current asked for, the table's id is within the root's tolerance of it
    assert m4["vdsat"] == pytest.approx(2 * m4["id"] / m4["gm"], rel=1e-6)
    assert m4["id"] == pytest.approx(0.5e-6, rel=1e-6)
    assert record["predicted"]["saturation_v"] == pytest.approx(
        m4["vdsat"] + record["corners"]["tt"]["devices"]["m3"]["vdsat"], rel=1e-12)


@pytest.mark.parametrize("device", ["m4", "m6", "m3"])
@pytest.mark.parametrize("margin, short", [(-1e-6, True), (1e-6, False)])
def test_saturation_either_side_of_zero(device, margin, short):
    biases = {"tt": {"m4_margin": 0.02, "m6_margin": 0.1, "m3_margin": 0.1},
              "ff_hot": {"m4_margin": 0.02, "m6_margin": 0.1, "m3_margin": 0.1}}
    biases["ff_hot"][f"{device}_margin"] = margin
    if short:
        name = {"m4": "M4", "m6": "m6", "m3": "M3 at B"}[device]
        with pytest.raises(sizing.SizingError, match=f"ff_hot: {name} is 0.001 mV short"):
            sizing.check_saturation(biases)
    else:
        sizing.check_saturation(biases)


def test_bias_branch_too_low_takes_m4_out_of_saturation(inputs, corners):
    inputs["cascode_bias"]["shift_v"] = -0.02
    with pytest.raises(sizing.SizingError, match="M4 is .* short of its saturation voltage"):
        sizing.size_ramp(inputs, corners, TABLES)


@pytest.mark.parametrize("offset, passes", [(1e-6, True), (-1e-6, False)])
def test_noise_share_either_side_of_the_prediction(record, inputs, corners, offset, passes):
    worst = step(record, "ramp noise at B, worst corner")
    inputs["ramp"]["noise_share_v"] = worst + offset
    if passes:
        sizing.size_ramp(inputs, corners, TABLES)
    else:
        with pytest.raises(sizing.SizingError, match="passes its share .* the largest term is M4 white"):
            sizing.size_ramp(inputs, corners, TABLES)


def test_noise_terms_by_hand_at_tt(record):
    # Ramp noise term by term (runs/ramp-noise-terms.md), hand values at tt at commit e92e749: filter 0.1046,
    # M4 0.1806, reference 0.0913 and reset kT/C 0.0537 mV. The sizing's bias and C differ a little from that netlist's.
    terms = record["corners"]["tt"]["noise_mv"]
    assert terms["filter kT/C"] == pytest.approx(0.1046, rel=0.05)
    assert terms["M4 white"] == pytest.approx(0.1806, rel=0.05)
    assert terms["reference white"] == pytest.approx(0.0913, rel=0.05)
    assert terms["reset kT/C"] == pytest.approx(math.sqrt(sizing.BOLTZMANN * 300.15 / (3.5e-6 / 2.4e6)) * 1e3, rel=1e-9)


def test_every_sizing_input_is_read(tmp_path, inputs, corners, monkeypatch):
    from fracdelay_sizer import benches
    read = set()

    class Recording(dict):
        def __init__(self, table, name=""):
            super().__init__({key: Recording(value, f"{name}{key}.") if isinstance(value, dict) else value
                              for key, value in table.items()})
            self.name = name

        def __getitem__(self, key):
            read.add(self.name + key)
            return super().__getitem__(key)

        def get(self, key, default=None):
            read.add(self.name + key)
            return super().get(key, default)

        def items(self):
            read.update(self.name + key for key in self)
            return super().items()

    def keys(table, name=""):
        return {found for key, value in table.items()
                for found in (keys(value, f"{name}{key}.") if isinstance(value, dict) else [name + key])}

    recording = Recording(inputs)
    sizing.size_comparator(recording, sizing.size_ramp(recording, corners, TABLES), TABLES, corners)
    benches.render(recording)
    assert keys(inputs) - read == set()


SMALL = {"cell": "pair", "ports": ["a", "vss"], "devices": [
    {"name": "m1", "model": "sg13_lv_nmos", "pins": {"d": "a", "g": "b", "s": "vss", "b": "vss"},
     "w_um": 1.0, "l_um": 0.13, "ng": 2},
    {"name": "c1", "model": "cap_cmim", "pins": {"plus": "a", "minus": "vss"}, "w_um": 5.0, "l_um": 5.0}],
    "apart": [["a", "b"]]}


def written(tmp_path, record):
    path = tmp_path / "pair.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_sizing_result_is_read_back(tmp_path):
    assert sizing.read(written(tmp_path, SMALL), "pair") == SMALL


def test_missing_sizing_result_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="pair.json is missing"):
        sizing.read(tmp_path / "pair.json")


@pytest.mark.parametrize("text, message", [('{"cell": "pair", "ports": [', "can't be read"),
                                           ("[1, 2]", "no JSON object"), ("\udcff", "can't be read")])
def test_garbled_sizing_result_fails(tmp_path, text, message):
    path = tmp_path / "pair.json"
    path.write_bytes(text.encode("utf-8", "surrogateescape"))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read(path)


def test_sizing_result_of_another_cell_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="is for cell pair, not vtc_ramp"):
        sizing.read(written(tmp_path, SMALL), "vtc_ramp")


def broken(change):
    record = copy.deepcopy(SMALL)
    change(record)
    return record


@pytest.mark.parametrize("record, message", [
    (broken(lambda r: r.pop("devices")), "has no devices"),
    (broken(lambda r: r.update(ports="a vss")), "ports must be a list of names"),
    (broken(lambda r: r.update(devices=[])), "at least one device"),
    (broken(lambda r: r["devices"][0].pop("w_um")), "device m1 has a missing or garbled entry 'w_um'"),
    (broken(lambda r: r["devices"][1].pop("name")), "device number 2 has a missing or garbled entry 'name'"),
    (broken(lambda r: r["devices"][1].update(name=7)), "device 7 has a missing or garbled entry name"),
    (broken(lambda r: r["devices"][0].update(l_um="short")), "device m1 has a missing or garbled entry"),
    (broken(lambda r: r["devices"][0].update(model="nokit_nmos")), "model 'nokit_nmos', which the tool does not know"),
    (broken(lambda r: r["devices"][0]["pins"].pop("b")), "device m1 needs pins d, g, s, b"),
    (broken(lambda r: r["devices"][0].update(w_um=0.0)), "device m1 has a size out of range"),
    (broken(lambda r: r["devices"][0].update(ng=0)), "device m1 has a size out of range"),
    (broken(lambda r: r["devices"][0].update(ng=1.5)), "device m1 has a size out of range"),
    (broken(lambda r: r["devices"][1].update(name="m1")), "device name m1 appears twice"),
    (broken(lambda r: r["apart"].append(["a", "nowire"])), r"apart pair \['a', 'nowire'\] names net nowire"),
])
def test_garbled_device_or_field_fails(tmp_path, record, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read(written(tmp_path, record))


@pytest.mark.parametrize("apart", ["a b", [["a"]], [["a", "b", "vss"]], [["a", "a"]], [["a", 3]], {"a": "b"}])
def test_garbled_apart_fails(tmp_path, apart):
    with pytest.raises(sizing.SizingError, match="apart must be a list of pairs of two different net names"):
        sizing.read(written(tmp_path, dict(SMALL, apart=apart)))


RESISTOR = {"name": "r1", "model": "rhigh", "pins": {"plus": "a", "minus": "b", "bulk": "vss"}, "w_um": 0.5,
            "l_um": 23.7}


def with_resistor(**change):
    record = copy.deepcopy(SMALL)
    record["devices"].append(dict(copy.deepcopy(RESISTOR), **change))
    return record


def test_resistor_terminals_in_netlist_order():
    assert sizing.MODELS["rhigh"] == ("plus", "minus", "bulk")


def test_resistor_at_the_narrowest_width_is_read_back(tmp_path):
    # Rhi.a, as the layout generator keeps it
    from fracdelay_sizer.layout.rules import RULES
    record = with_resistor(w_um=RULES["Rhi_a"])
    assert sizing.read(written(tmp_path, record), "pair") == record


@pytest.mark.parametrize("change, message", [
    (lambda device: device["pins"].pop("bulk"), "device r1 needs pins plus, minus, bulk"),
    (lambda device: device["pins"].update(b="vss"), "device r1 needs pins plus, minus, bulk"),
    (lambda device: device.update(w_um=0.49), "resistor r1 is 0.49 um wide, under the 0.5 um of Rhi.a"),
    (lambda device: device.update(l_um=0.0), "device r1 has a size out of range"),
    (lambda device: device.update(l_um=-23.7), "device r1 has a size out of range"),
    (lambda device: device.update(l_um=float("inf")), "device r1 has a size out of range"),
    (lambda device: device.pop("l_um"), "device r1 has a missing or garbled entry 'l_um'"),
    (lambda device: device.update(ng=2), "resistor r1 has fingers"),
])
def test_garbled_resistor_fails(tmp_path, change, message):
    record = with_resistor()
    change(record["devices"][-1])
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read(written(tmp_path, record))


def test_inner_nets_of_a_resistor_by_name():
    devices = [{"pins": {"plus": "a", "minus": "rx_1"}}, {"pins": {"plus": "rx_1", "minus": "rx_2"}},
               {"pins": {"plus": "rx_2", "minus": "b"}}, {"pins": {"plus": "rxy_1", "minus": "q"}}]
    rules = {"switching": [], "supplies": [], "quiet": {"q": ["rx_*", "a"]}}
    assert sizing.apart_pairs(devices, rules) == [["q", "rx_1"], ["q", "rx_2"], ["q", "a"]]


def test_inner_nets_of_a_resistor_without_pieces_fail():
    devices = [{"pins": {"plus": "a", "minus": "q"}}]
    with pytest.raises(sizing.SizingError, match="names rx_\\*, which no device connects to"):
        sizing.apart_pairs(devices, {"switching": [], "supplies": [], "quiet": {"q": ["rx_*"]}})


def test_apart_pairs_from_the_inputs(inputs):
    devices = SMALL["devices"] + [{"pins": {"d": "start", "g": "start_b", "s": "vdd", "b": "vdd"}}]
    rules = {"switching": ["start", "start_b"], "supplies": ["vdd", "vss"], "quiet": {"a": ["b"]}}
    pairs = sizing.apart_pairs(devices, rules)
    assert sorted(map(tuple, pairs)) == [("a", "b"), ("start", "a"), ("start", "b"), ("start_b", "a"), ("start_b", "b")]


@pytest.mark.parametrize("change, message", [
    (lambda rules: rules.pop("quiet"), "lack quiet"),
    (lambda rules: rules.update(switching="start"), "switching must be a list of net names"),
    (lambda rules: rules.update(quiet=["a", "b"]), "quiet must be a table"),
    (lambda rules: rules["quiet"].update(a=["nowire"]), "quiet.a names nowire, which no device connects to"),
    (lambda rules: rules["quiet"].update(nowire=["a"]), "quiet names nowire"),
])
def test_garbled_apart_inputs_fail(change, message):
    rules = {"switching": ["a"], "supplies": ["vss"], "quiet": {"a": ["b"]}}
    change(rules)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.apart_pairs(SMALL["devices"], rules)
