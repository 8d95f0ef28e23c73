"""Netlist lines of the device kinds, and the kit's reading of the resistor line."""

import pytest

from fracdelay_sizer import kit, netlist, ngspice, sizing

RECORD = {
    "cell": "degenerated", "ports": ["vdd", "vss", "out"], "devices": [
        {"name": "m4", "model": "sg13_lv_pmos", "pins": {"d": "out", "g": "vss", "s": "s4", "b": "vdd"},
         "w_um": 3.1, "l_um": 4.0, "ng": 1},
        {"name": "r4", "model": "rhigh", "pins": {"plus": "vdd", "minus": "s4", "bulk": "vss"}, "w_um": 3.26,
         "l_um": 23.7},
        {"name": "c1", "model": "cap_cmim", "pins": {"plus": "out", "minus": "vss"}, "w_um": 5.0, "l_um": 5.0}],
}


def test_device_lines():
    lines = netlist.render(RECORD).splitlines()
    assert lines[1:] == [
        ".subckt degenerated vdd vss out",
        "xm4 out vss s4 vdd sg13_lv_pmos w=3.1u l=4u ng=1 m=1",
        "xr4 vdd s4 vss rhigh w=3.26u l=23.7u",
        "xc1 out vss cap_cmim w=5u l=5u",
        ".ends degenerated",
    ]


def test_garbled_resistor_is_refused_before_rendering():
    record = {**RECORD, "devices": [dict(RECORD["devices"][1], pins={"plus": "vdd", "minus": "s4"})]}
    with pytest.raises(sizing.SizingError, match="device r4 needs pins plus, minus, bulk"):
        netlist.render(record)


@pytest.mark.parametrize("width_um, length_um", [(3.26, 23.7), (0.5, 10.0)])
def test_kit_reads_the_resistor_line(tmp_path, width_um, length_um):
    # The model narrows the body by 0.04 um in its subcircuit and again in its r3_cmc card, and adds
    # 80 ohm um of end resistance at each contact.
    record = {**RECORD, "devices": [dict(RECORD["devices"][1], w_um=width_um, l_um=length_um)]}
    body = netlist.render(record).splitlines()[2]
    corner = kit.Corner("tt", "tt", 1.2, 27)
    deck = "\n".join(["rhigh line", *kit.model_lines(corner), ".temp 27", "vdd vdd 0 1", "vss vss 0 0",
                      "vs4 s4 0 0", body,
                      ".control", "set num_threads=1", "op", "let r = 1 / i(vs4)", "echo r_ohm = $&r",
                      ".endc", ".end", ""])
    figures = ngspice.run(deck, tmp_path)
    hand = 1360 * length_um / (width_um - 0.08) + 2 * 80 / width_um
    assert figures["r_ohm"] == pytest.approx(hand, rel=1e-3)
