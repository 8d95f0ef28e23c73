import pytest

from fracdelay_sizer import parasitics

NETLIST = """* hand netlist
.subckt cell vdd vss start ramp
C1 ramp start 1.5f
Cw2 ramp__a_1_2n0 start_b__label3 2e-15
C3 start ramp 0.5e-15
C4 ramp ramp__a_7_8n1 9f
c5 vdd vss 1.2P
R1 ramp ramp__a_1_2n0 35
.ends cell
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_coupling_against_hand_sums(tmp_path):
    pairs = parasitics.coupling(write(tmp_path, NETLIST))
    assert parasitics.between(pairs, "ramp", "start") == pytest.approx(2e-15)
    assert parasitics.between(pairs, "start_b", "ramp") == pytest.approx(2e-15)
    assert parasitics.between(pairs, "vdd", "vss") == pytest.approx(1.2e-12)
    assert parasitics.between(pairs, "ramp", "vdd") == 0.0
    assert frozenset(("ramp",)) not in pairs


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3pF", 0.3e-12), ("1meg", 1e6),
                                         ("4a", 4e-18)])
def test_values_with_and_without_a_unit(text, value):
    assert parasitics.farads(text) == pytest.approx(value)


# every suffix with its own mantissa, so that two swapped scales fail too
@pytest.mark.parametrize("text, value", [("2t", 2e12), ("3g", 3e9), ("5meg", 5e6), ("6k", 6e3), ("7m", 7e-3),
                                         ("8u", 8e-6), ("9n", 9e-9), ("1.1p", 1.1e-12), ("1.2f", 1.2e-15),
                                         ("1.3a", 1.3e-18), ("4T", 4e12), ("4G", 4e9), ("4K", 4e3),
                                         ("4U", 4e-6), ("4N", 4e-9), ("4P", 4e-12), ("4F", 4e-15), ("4A", 4e-18)])
def test_every_suffix_against_hand_value(text, value):
    assert parasitics.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [("1m", 1e-3), ("1M", 1e-3), ("1mF", 1e-3), ("1meg", 1e6), ("1MEG", 1e6),
                                         ("1Meg", 1e6), ("1megF", 1e6)])
def test_m_is_milli_and_meg_is_mega_in_either_case(text, value):
    # SPICE reads M as milli, never as mega
    assert parasitics.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2me", "2mega", "2e", "f", "", "1.5ff2"])
def test_garbled_value_fails(text):
    with pytest.raises(parasitics.ParasiticsError, match="can't be read"):
        parasitics.farads(text)


def test_upper_case_nets_are_found_in_either_case_and_order(tmp_path):
    pairs = parasitics.coupling(write(tmp_path, "C1 RAMP START 1.5f\nC2 Ramp__a_1_2n0 START_B__label3 2.5f\n"))
    assert parasitics.net("START_B__label3") == "start_b"
    assert set(pairs) == {frozenset(("ramp", "start")), frozenset(("ramp", "start_b"))}
    for first, second in (("ramp", "start"), ("START", "RAMP"), ("Ramp", "start")):
        assert parasitics.between(pairs, first, second) == pytest.approx(1.5e-15)
    for first, second in (("start_b", "ramp"), ("RAMP", "START_B")):
        assert parasitics.between(pairs, first, second) == pytest.approx(2.5e-15)


def test_netlist_that_is_not_text_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe" + "C1 ramp start 1.5f\n".encode("utf-16-le"))
    with pytest.raises(parasitics.ParasiticsError, match="cell.spice is not text"):
        parasitics.coupling(path)


@pytest.mark.parametrize("card", ["C9 ramp start 1.5x", "C9 ramp start", "C9 ramp start {cpar}"])
def test_garbled_capacitor_fails(tmp_path, card):
    with pytest.raises(parasitics.ParasiticsError, match=r"cell.spice:\d+"):
        parasitics.coupling(write(tmp_path, NETLIST.replace("C3 start ramp 0.5e-15", card)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="missing"):
        parasitics.coupling(tmp_path / "cell.spice")


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no capacitor cards"):
        parasitics.coupling(write(tmp_path, ".subckt cell a b\nR1 a b 10\n.ends cell\n"))
