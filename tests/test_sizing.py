import copy
import subprocess
import sys

import pytest

from fracdelay_sizer import kit, netlist, sizing

ROOT_INPUTS = "sizing/vtc.toml"


def test_mim_side_for_one_picofarad():
    # 1.5 fF/um2 and 40 aF/um of perimeter make a 25.77 um square 1.000 pF
    assert sizing.mim_side_um(1.0e-12) == pytest.approx(25.77, abs=0.01)


def test_snap_to_layout_grid():
    assert sizing.snap(0.8022) == 0.8
    assert sizing.snap(3.6149) == 3.61


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    from fracdelay_sizer import sizing as module
    inputs = module.load_inputs(ROOT_INPUTS)
    corners = kit.corners("signoff/vtc.limits.toml")
    return module.size_ramp(inputs, corners, tmp_path_factory.mktemp("sizing"))


def step(record, name):
    return next(entry["value"] for entry in record["steps"] if entry["step"] == name)


def test_first_cut_against_hand_values(record):
    # kT/C at 85 C with 0.06 mV: 1.380649e-23 * 358.15 / 3.6e-9 = 1.3735 pF, so N = 3.5 and I = 3.5 uA
    assert step(record, "ramp capacitance for kT/C") == pytest.approx(1.3735e-12, rel=1e-3)
    assert step(record, "mirror ratio") == 3.5
    assert step(record, "ramp current") == pytest.approx(3.5e-6)
    assert step(record, "ramp-node capacitance") == pytest.approx(3.5e-6 / 2.4e6)
    assert step(record, "headroom at the lowest supply") == pytest.approx(1.14 - 0.69375)
    assert step(record, "saturation voltages") == pytest.approx(2 / 14 + 2 / 25)
    assert step(record, "cascode bias branch") == pytest.approx(0.5e-6)


def test_devices_sit_on_the_grid(record):
    for device in record["devices"]:
        fingers = device.get("ng", 1)
        finger = device["w_um"] / fingers
        assert round(finger / 0.01) == pytest.approx(finger / 0.01, abs=1e-6), device["name"]


def test_mirror_units(record):
    devices = {device["name"]: device for device in record["devices"]}
    assert devices["m4"]["ng"] == 7 and devices["m5"]["ng"] == 2
    assert devices["m4"]["w_um"] / 7 == pytest.approx(devices["m5"]["w_um"] / 2)
    assert devices["m3"]["w_um"] / 7 == pytest.approx(devices["m6"]["w_um"] / 2)


def test_cascode_gate_has_its_own_branch(record):
    devices = {device["name"]: device for device in record["devices"]}
    # the mirror's gate node feeds the bias filter and must not carry the cascode's gate
    assert devices["m3"]["pins"]["g"] == devices["m6"]["pins"]["g"] == "vcas"
    assert devices["m5"]["pins"]["g"] == devices["mf"]["pins"]["d"] == "ibias"
    assert {"m3", "m6", "mcd", "mcl", "mdump"} >= {name for name, device in devices.items()
                                                   if "vcas" in device["pins"].values() and device["model"] != "cap_cmim"}
    assert devices["c3"]["pins"] == {"plus": "vcas", "minus": "vdd"}


def test_dump_is_a_copy_of_the_cascode(record):
    devices = {device["name"]: device for device in record["devices"]}
    dump, cascode = devices["mdump"], devices["m3"]
    assert (dump["w_um"], dump["l_um"], dump["ng"]) == (cascode["w_um"], cascode["l_um"], cascode["ng"])
    assert dump["pins"] == {"d": "dump", "g": "vcas", "s": "x", "b": "vdd"}
    assert devices["msw"]["pins"] == {"d": "dump", "g": "det", "s": "vss", "b": "vss"}
    assert devices["mdet"]["pins"] == {"d": "det", "g": "vdet", "s": "ramp", "b": "vdd"}


def test_detector_is_cleared_in_every_reset(record):
    devices = {device["name"]: device for device in record["devices"]}
    assert devices["mdr"]["pins"] == {"d": "det", "g": "start_b", "s": "vss", "b": "vss"}
    assert devices["m2"]["pins"]["g"] == "start_b"


def test_start_has_no_signal_neighbours(record):
    apart = {frozenset(pair) for pair in record["apart"]}
    nets = {net for device in record["devices"] for net in device["pins"].values()}
    for net in nets - {"start", "start_b", "vdd", "vss"}:
        assert frozenset(("start", net)) in apart and frozenset(("start_b", net)) in apart, net
    assert frozenset(("start", "start_b")) not in apart
    for pair in (("vbf", "x"), ("vbf", "dump"), ("vbf", "det"), ("det", "dump"), ("det", "vdet"), ("ramp", "ibias")):
        assert frozenset(pair) in apart, pair


@pytest.mark.parametrize("table", ["cascode_bias", "end_of_ramp"])
def test_missing_input_table_is_named(tmp_path, inputs, corners, table):
    del inputs[table]
    with pytest.raises(sizing.SizingError, match=table):
        sizing.size_ramp(inputs, corners, tmp_path)


def test_higher_gm_id_gives_lower_density(tmp_path, corners):
    typical = corners[0]
    strong = sizing.density_at("sg13_lv_pmos", 8, 4.0, 0.3, typical, tmp_path / "strong")
    weak = sizing.density_at("sg13_lv_pmos", 9, 4.0, 0.3, typical, tmp_path / "weak")
    assert weak < strong


def test_gm_id_out_of_reach_fails(tmp_path, corners):
    with pytest.raises(sizing.SizingError, match="gm/ID 60"):
        sizing.density_at("sg13_lv_pmos", 60, 4.0, 0.3, corners[0], tmp_path)


def test_headroom_shortfall_fails(tmp_path, inputs, corners):
    starved = copy.deepcopy(inputs)
    starved["ramp"]["source_gm_id"] = 4.0
    with pytest.raises(sizing.SizingError, match="headroom margin"):
        sizing.size_ramp(starved, corners, tmp_path)


def test_corners_without_tt_fail(tmp_path, inputs, corners):
    with pytest.raises(sizing.SizingError, match="tt"):
        sizing.size_ramp(inputs, corners[1:], tmp_path)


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
    with pytest.raises(netlist.NetlistError, match="nokit_pmos"):
        netlist.render(broken)


def test_netlist_rejects_missing_pin(record):
    broken = copy.deepcopy(record)
    del broken["devices"][0]["pins"]["b"]
    with pytest.raises(netlist.NetlistError, match="pins"):
        netlist.render(broken)


def test_size_command_without_pdk_fails(no_pdk, tmp_path):
    result = subprocess.run([sys.executable, "-m", "fracdelay_sizer", "--build", str(tmp_path), "size"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "PDK_ROOT" in result.stderr
