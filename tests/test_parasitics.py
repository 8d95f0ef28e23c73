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
