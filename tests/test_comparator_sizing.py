import copy
import json

import pytest

from pathlib import Path

from fracdelay_sizer import kit, netlist, sizing

# the parts of the ramp's sizing result that the comparator reads
RAMP = {"cell": "vtc_ramp", "ports": ["vdd", "vss", "ibias", "start", "ramp"],
        "devices": [{"name": "m5", "model": "sg13_lv_pmos", "pins": {"d": "x5", "g": "ibias", "s": "s5", "b": "vdd"},
                     "w_um": 6.22, "l_um": 4.0, "ng": 2}],
        "steps": [{"step": "degeneration per unit", "equation": "", "value": 140e3, "unit": "ohm", "reason": ""}]}


TABLES = sizing.Tables(Path(__file__).resolve().parents[1] / "build" / "lut")
CORNERS = kit.corners(Path(__file__).resolve().parents[1] / "signoff" / "vtc.limits.toml")


@pytest.fixture
def inputs():
    return sizing.load_inputs("sizing/vtc.toml")


@pytest.fixture
def record(inputs):
    return sizing.size_comparator(inputs, RAMP, TABLES, CORNERS)


def step(record, name):
    return next(entry["value"] for entry in record["steps"] if entry["step"] == name)


def device(record, name):
    return next(entry for entry in record["devices"] if entry["name"] == name)


def test_currents_against_hand_values(record, inputs):
    choice = inputs["comparator"]
    unit = 0.5e-6
    finger = unit / choice["diode_fingers"]
    assert step(record, "bias unit") == pytest.approx(unit)
    assert step(record, "tail current") == pytest.approx(choice["tail_fingers"] * finger)
    assert step(record, "common-gate current at balance") == pytest.approx(choice["gate_fingers"] * finger)
    tail, gate = choice["tail_fingers"] * finger, choice["gate_fingers"] * finger
    assert step(record, "fold sink current") == pytest.approx(gate + tail / 2)
    assert step(record, "fold sink resistor") == pytest.approx(choice["fold_v"] / (gate + tail / 2))
    assert step(record, "common-gate bias resistor") == pytest.approx(choice["fold_v"] / gate)
    # 8 + 10 fingers of 0.125 uA: 1 uA tail and 1.25 uA common-gate current; 15 mV / 1.75 uA = 8.571 kOhm
    assert tail == pytest.approx(1e-6) and gate == pytest.approx(1.25e-6)
    assert step(record, "fold sink resistor") == pytest.approx(8571.4, rel=1e-4)


def test_bias_copy_is_one_finger_of_m5_over_its_degeneration(record):
    copy_device = device(record, "mb")
    assert (copy_device["w_um"], copy_device["l_um"], copy_device["ng"]) == (3.11, 4.0, 1)
    assert copy_device["pins"] == {"d": "vbn", "g": "ibias", "s": "sb", "b": "vdd"}
    pieces = [entry for entry in record["devices"] if entry["name"].startswith("rb")]
    assert pieces[0]["pins"]["plus"] == "vdd" and pieces[-1]["pins"]["minus"] == "sb"


def test_pair_well_on_its_common_source(record):
    for name, gate, drain in (("mr", "ramp", "fr"), ("mv", "vin", "fv")):
        pair = device(record, name)
        assert pair["pins"] == {"d": drain, "g": gate, "s": "tail", "b": "tail"}
    assert device(record, "mr")["w_um"] == device(record, "mv")["w_um"]


def test_tail_and_gate_mirror_the_bias_diode_finger(record, inputs):
    diode = device(record, "mpd")
    for name, key in (("mt", "tail_fingers"), ("mpb", "gate_fingers")):
        mirror = device(record, name)
        assert mirror["w_um"] / mirror["ng"] == pytest.approx(diode["w_um"] / diode["ng"])
        assert mirror["ng"] == inputs["comparator"][key]


def test_common_gate_bias_replicates_a_fold_node(record):
    replica = device(record, "mcb")
    for name in ("mcr", "mcv"):
        assert (device(record, name)["w_um"], device(record, name)["l_um"]) == (replica["w_um"], replica["l_um"])
        assert device(record, name)["pins"]["g"] == "vb"


def test_common_gate_current_at_half_the_tail_fails(inputs):
    starved = copy.deepcopy(inputs)
    starved["comparator"]["gate_fingers"] = starved["comparator"]["tail_fingers"] // 2
    with pytest.raises(sizing.SizingError, match="half the tail"):
        sizing.size_comparator(starved, RAMP, TABLES, CORNERS)
    starved["comparator"]["gate_fingers"] += 1
    assert step(sizing.size_comparator(starved, RAMP, TABLES, CORNERS), "common-gate current at balance") > 0


@pytest.mark.parametrize("key, value", [("tail_fingers", 0), ("gate_fingers", 2.5), ("pair_fingers", True),
                                        ("fold_v", 0.0)])
def test_garbled_comparator_input_fails(inputs, key, value):
    broken = copy.deepcopy(inputs)
    broken["comparator"][key] = value
    with pytest.raises(sizing.SizingError, match=key):
        sizing.size_comparator(broken, RAMP, TABLES, CORNERS)


def test_missing_comparator_table_fails(inputs):
    del inputs["comparator"]
    with pytest.raises(sizing.SizingError, match="comparator"):
        sizing.size_comparator(inputs, RAMP, TABLES, CORNERS)


def test_ramp_without_its_reference_fails(inputs):
    with pytest.raises(sizing.SizingError, match="m5"):
        sizing.size_comparator(inputs, dict(RAMP, devices=[]), TABLES, CORNERS)


def test_comparator_netlist_lines(record):
    text = netlist.render(record)
    assert text.splitlines()[1] == ".subckt vtc_comparator vdd vss ibias vin ramp stop"
    assert "xmr fr ramp tail tail sg13_lv_pmos w=100u l=0.13u ng=20 m=1" in text


def test_converter_netlist_in_port_order(record):
    top = sizing.converter(RAMP, record)
    text = netlist.render_top(top, {"vtc_ramp": RAMP["ports"], "vtc_comparator": record["ports"]})
    assert text.splitlines()[1:] == [".subckt vtc vdd vss ibias vin start stop ramp",
                                     "xramp vdd vss ibias start ramp vtc_ramp",
                                     "xcomparator vdd vss ibias vin ramp stop vtc_comparator",
                                     ".ends vtc"]


def test_converter_with_a_cell_unknown_fails(record):
    top = sizing.converter(RAMP, record)
    with pytest.raises(netlist.NetlistError, match="no sizing result"):
        netlist.render_top(top, {"vtc_ramp": RAMP["ports"]})


def test_converter_with_pins_out_of_order_fails(record):
    top = sizing.converter(RAMP, record)
    top["instances"][1]["pins"] = dict(reversed(list(top["instances"][1]["pins"].items())))
    with pytest.raises(netlist.NetlistError, match="not the ports"):
        netlist.render_top(top, {"vtc_ramp": RAMP["ports"], "vtc_comparator": record["ports"]})


def test_converter_with_an_inner_net_fails(record):
    top = json.loads(json.dumps(sizing.converter(RAMP, record)))
    top["instances"][1]["pins"]["stop"] = "x"
    with pytest.raises(netlist.NetlistError, match="no port"):
        netlist.render_top(top, {"vtc_ramp": RAMP["ports"], "vtc_comparator": record["ports"]})


# Window from the tables

def test_window_by_hand_at_every_corner(record):
    for name, entry in record["corners"].items():
        pair = entry["devices"]["mr at A"]
        assert entry["window_v"]["A"] == pytest.approx(0.09375 + pair["vgs"] - 0.015 - 2 * pair["id"] / pair["gm"], abs=1e-6)
        # the bias mirror delivers more than the unit it copies, 1.4 uA of tail at tt in simulation
        assert 1.0 < entry["mirror_gain"] < 1.8
        assert 40 * pair["id"] == pytest.approx(entry["tail_a"], rel=0.1)
    assert step(record, "window at A") == pytest.approx(min(entry["window_v"]["A"] for entry in record["corners"].values()))
    assert step(record, "window at B") == pytest.approx(min(entry["window_v"]["B"] for entry in record["corners"].values()))


def bottom_at(inputs, fold):
    choice = dict(inputs["comparator"], fold_v=fold)
    corner = next(corner for corner in CORNERS if corner.name == "ff_hot")
    return sizing.comparator_window(TABLES, corner, choice, 5.0, 4.0, 0.5e-6, 0.09375, 0.69375)["bottom_v"]


@pytest.mark.parametrize("offset, short", [(0.5e-3, True), (-0.5e-3, False)])
def test_window_at_a_either_side_of_its_end(inputs, offset, short):
    # the fold voltage at which the window at A closes at ff_hot, by bisection
    low, high = 0.015, 0.2
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if bottom_at(inputs, middle) > 0 else (low, middle)
    inputs["comparator"]["fold_v"] = low + offset
    if short:
        with pytest.raises(sizing.SizingError, match="ff_hot: no window at A, the pair is"):
            sizing.size_comparator(inputs, RAMP, TABLES, CORNERS)
    else:
        sizing.size_comparator(inputs, RAMP, TABLES, CORNERS)


def test_window_at_b_closes_with_a_narrow_tail(inputs):
    inputs["comparator"]["bias_p_w_um"] = 1.6
    with pytest.raises(sizing.SizingError, match="ss_cold: no window at B, the tail is"):
        sizing.size_comparator(inputs, RAMP, TABLES, CORNERS)


def test_pair_transconductance_from_its_operating_point(record):
    pair = record["corners"]["tt"]["devices"]["mr"]
    assert record["predicted"]["pair_gm_s"] == pytest.approx(20 * pair["gm"], rel=1e-12)
    assert 40 * pair["id"] == pytest.approx(record["corners"]["tt"]["tail_a"], rel=1e-6)
    # weak inversion at about 35 nA a finger, gm/ID near its peak
    assert 20 < pair["gm_id"] < 30
