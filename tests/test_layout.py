"""Tests of the layout generator on a small cell of our own."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from fracdelay_sizer.__main__ import main
from fracdelay_sizer.layout import LayoutError, generate, load_kit
from fracdelay_sizer.layout.technology import TRACK
from fracdelay_sizer.sizing import SizingError
from layout_nets import METAL4_TEXT, METAL_STACK, read_nets

METAL_LAYERS = {8, 10, 30, 50, 67, 126}
TEXT_PURPOSE = 25
WIRE_WIDTH = 200
# A wire's end, via pad included, is shorter than this
END_LENGTH = 300

CASES = Path(__file__).parent / "cases"
INVERTER = json.loads((CASES / "inverter.json").read_text())
# Two inverters, each driving its own MIM. Left alone, the trunks of a and b are neighbours, the top
# plates of c1 and c2 face each other, and the buses and Metal3 wires of a and in1 run side by side.
PAIR = json.loads((CASES / "pair.json").read_text())
TWO_INVERTERS = {key: value for key, value in PAIR.items() if key != "apart"}


def write(path, text):
    path.write_text(text)
    return path


def test_ports_are_labelled_on_metal_in_the_top_cell(tmp_path):
    sizing = write(tmp_path / "inverter.json", json.dumps(INVERTER))
    gds, _ = generate("inverter", sizing, tmp_path / "inverter.gds")

    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["inverter"]
    top = layout.cell("inverter")
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METAL_LAYERS and info.datatype == TEXT_PURPOSE:
            labels |= {shape.text_string for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert labels >= set(INVERTER["ports"])


def test_missing_sizing_result_names_the_file(tmp_path):
    missing = tmp_path / "inverter.json"
    with pytest.raises(SizingError, match=f"{missing} is missing"):
        generate("inverter", missing, tmp_path / "inverter.gds")
    assert not (tmp_path / "inverter.gds").exists()


def test_command_line_reports_a_missing_sizing_result(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "layout", "inverter"]) == 1
    assert "is missing" in capsys.readouterr().err


def test_command_line_writes_under_its_build_root(tmp_path):
    (tmp_path / "sizing").mkdir()
    write(tmp_path / "sizing" / "inverter.json", json.dumps(INVERTER))
    assert main(["--build", str(tmp_path), "layout", "inverter"]) == 0
    assert (tmp_path / "gds" / "inverter.gds").is_file()


def test_missing_pdk_root_is_named(tmp_path, monkeypatch):
    sizing = write(tmp_path / "inverter.json", json.dumps(INVERTER))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        generate("inverter", sizing, tmp_path / "inverter.gds")


def test_pdk_root_without_the_kit_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="PDK_ROOT=.* holds no ihp-sg13g2"):
        load_kit()


def test_wrong_kit_name_is_named():
    with pytest.raises(LayoutError, match="kit nokit is not supported"):
        load_kit("nokit")


def trunk_rows(gds):
    layout = db.Layout()
    layout.read(str(gds))
    texts = layout.top_cell().shapes(layout.layer(*METAL4_TEXT)).each(db.Shapes.STexts)
    return {text.text_string: text.text_pos.y for text in texts}


def side_by_side(nets, first, second):
    """Layers on which wires of two nets run along each other closer than a free track apart. Wire ends
    facing each other are not counted."""
    return [layer for layer, one, other in zip(METAL_STACK, nets[first], nets[second])
            if not one.separation_check(other, 2 * TRACK - WIRE_WIDTH, False, db.Metrics.Projection,
                                        None, END_LENGTH).is_empty()]


def test_apart_nets_get_no_neighbouring_tracks(tmp_path):
    names = ["a", "b", "in1", "vdd", "vss"]
    sizing = write(tmp_path / "free.json", json.dumps(TWO_INVERTERS))
    free, _ = generate("pair", sizing, tmp_path / "free.gds")
    rows, nets = trunk_rows(free), read_nets(free, names)
    assert abs(rows["a"] - rows["b"]) == TRACK
    assert side_by_side(nets, "a", "in1")

    pairs = PAIR["apart"]
    sizing = write(tmp_path / "apart.json", json.dumps(PAIR))
    apart, _ = generate("pair", sizing, tmp_path / "apart.gds")
    rows, nets = trunk_rows(apart), read_nets(apart, names)
    for first, second in pairs:
        assert abs(rows[first] - rows[second]) >= 2 * TRACK
        assert side_by_side(nets, first, second) == []

    # A supply's TopMetal1 between the two top plates
    plate_a, plate_b = nets["a"][-1].bbox(), nets["b"][-1].bbox()
    gap = db.Region(db.Box(plate_a.right, plate_a.bottom, plate_b.left, plate_a.top))
    assert not (gap & (nets["vdd"][-1] + nets["vss"][-1])).is_empty()


def test_apart_drain_and_source_of_one_device_are_refused(tmp_path):
    sizing = write(tmp_path / "pair.json", json.dumps(dict(TWO_INVERTERS, apart=[["a", "vdd"]])))
    with pytest.raises(LayoutError, match="mp1: its source, drain and gate buses .* cannot be kept apart"):
        generate("pair", sizing, tmp_path / "pair.gds")


def test_rule_values_equal_the_kits():
    # the generator keeps its own copy of the values it uses; the kit's PCell library holds them too
    import os
    from pathlib import Path

    from fracdelay_sizer.layout.rules import RULES
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
    kit_rules = json.loads(path.read_text())["techParams"]
    differing = {name: (value, kit_rules.get(name)) for name, value in RULES.items() if kit_rules.get(name) != value}
    assert not differing
