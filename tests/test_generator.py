"""Limits and placements of the layout generator."""

import json
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest
from laygo2.object.database import Design

from fracdelay_sizer.layout import LayoutError, generator, load_kit
from fracdelay_sizer.layout.gds import write_gds
from fracdelay_sizer.layout.generator import (MIN_FINGER, Access, Capacitor, Device, Floorplan, Resistor, Row, Slab,
                                              Transistor, check_ties)
from fracdelay_sizer.layout.rules import rule
from fracdelay_sizer.layout.technology import LIBRARY, TRACK, VIA_PAD_LENGTH, load_grids, load_templates
from layout_nets import read_nets

CASES = Path(__file__).parent / "cases"
HALF_WIRE = rule("Mn_a") // 2


def bare_floorplan(**values):
    # Floorplan without the kit, for the methods that only read these fields
    floorplan = object.__new__(Floorplan)
    floorplan.apart, floorplan.substrate, floorplan.well = set(), "vss", "vdd"
    for name, value in values.items():
        setattr(floorplan, name, value)
    return floorplan


# Generated cells

@pytest.fixture(scope="module")
def kit():
    return load_kit()


def generated(kit, name, folder):
    floorplan = Floorplan(kit, *generator.read_sizing(CASES / f"{name}.json", name))
    design = floorplan.draw(name)
    path = folder / f"{name}.gds"
    write_gds(design, kit, path, name)
    layout = db.Layout()
    layout.read(str(path))
    return SimpleNamespace(name=name, path=path, floorplan=floorplan, design=design, layout=layout,
                           top=layout.top_cell())


@pytest.fixture(scope="module")
def cells(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    return {name: generated(kit, name, folder) for name in ("inverter", "pair", "degenerated")}


@pytest.fixture(params=["inverter", "pair", "degenerated"])
def cell(request, cells):
    return cells[request.param]


def shapes(cell, layer, flat=True):
    index = cell.layout.layer(*cell.floorplan.kit.layers[f"{layer}.drawing"])
    return db.Region(cell.top.begin_shapes_rec(index) if flat else cell.top.shapes(index))


def metal1_of_nets(cell):
    """{port: its Metal1}, nets named by their Metal4 labels."""
    return {port: layers[0] for port, layers in read_nets(cell.path, cell.floorplan.ports).items()}


def strips_of(cell, unit):
    """The Metal1 strips of one transistor's PCell as placed, from the left."""
    x, y = (int(value) for value in cell.design.instances[unit.device.name].xy)
    index = cell.layout.layer(*cell.floorplan.kit.layers["Metal1.drawing"])
    for instance in cell.top.each_inst():
        pcell = cell.layout.cell(instance.cell_index)
        if instance.trans.disp == db.Vector(x, y) and pcell.name.startswith(unit.device.kind):
            found = db.Region(pcell.begin_shapes_rec(index)).transformed(instance.trans)
            return sorted(found.merged().each(), key=lambda strip: strip.bbox().left)
    raise AssertionError(f"no PCell of {unit.device.name} in the GDS")


# Latch-up reach

def slab(in_well, tap, bottom, top):
    anchor = bottom // TRACK
    return Slab("p" if in_well else "n", in_well, tap, None,
                {"Activ": (0, bottom - anchor * TRACK, 4000, top - anchor * TRACK)}, anchor)


REACHES = [(True, rule("LU_a")), (False, rule("LU_b"))]


@pytest.mark.parametrize("in_well, reach", REACHES)
@pytest.mark.parametrize("margin, holds", [(-5, True), (5, False)])
@pytest.mark.parametrize("side", ["above", "below"])
def test_row_within_reach_of_a_tap(in_well, reach, margin, holds, side):
    row = slab(in_well, False, 0, 1000)
    if side == "above":
        tap = slab(in_well, True, reach + margin, reach + margin + 600)
    else:
        tap = slab(in_well, True, 1000 - reach - margin - 600, 1000 - reach - margin)
    if holds:
        check_ties([row, tap])
    else:
        with pytest.raises(LayoutError, match="from its tap strip"):
            check_ties([row, tap])


@pytest.mark.parametrize("in_well, reach", REACHES)
@pytest.mark.parametrize("near_first", [True, False])
def test_nearest_tap_counts(in_well, reach, near_first):
    row = slab(in_well, False, 0, 1000)
    near = slab(in_well, True, 1000 - reach + 5 - 600, 1000 - reach + 5)
    far = slab(in_well, True, reach + 5, reach + 605)
    check_ties([row, near, far] if near_first else [row, far, near])


@pytest.mark.parametrize("in_well", [True, False])
def test_tap_of_the_other_well_does_not_tie(in_well):
    with pytest.raises(LayoutError, match="from its tap strip"):
        check_ties([slab(in_well, False, 0, 1000), slab(not in_well, True, 1500, 2100)])


# Kept-apart wires

APART = {frozenset(("a", "b"))}


@pytest.mark.parametrize("wires", [
    [("a", 3, 0, 10), ("b", 4, 5, 20)],
    [("b", 4, 5, 20), ("a", 3, 0, 10)],
    [("a", 4, 0, 10), ("b", 3, 10, 20)],
    [("a", 3, 10, 20), ("b", 4, 0, 10)],
], ids=["overlap", "overlap swapped", "touching", "touching swapped"])
def test_apart_wires_side_by_side_are_refused(wires):
    with pytest.raises(LayoutError, match="nets (a and b|b and a) are to be kept apart, but their Metal3 wires"):
        bare_floorplan(apart=APART).check_apart("Metal3", wires)


@pytest.mark.parametrize("wires", [
    [("a", 3, 0, 10), ("b", 4, 11, 20)],
    [("a", 3, 11, 20), ("b", 4, 0, 10)],
    [("a", 3, 0, 10), ("b", 5, 0, 10)],
    [("a", 3, 0, 10), ("c", 4, 0, 10)],
], ids=["short", "short swapped", "two lines", "not apart"])
def test_apart_wires_with_room_pass(wires):
    bare_floorplan(apart=APART).check_apart("Metal3", wires)


# Smallest finger

def finger(kit, width_um):
    device = Device("m1", "nmos", {"d": "a", "g": "b", "s": "c", "b": "c"}, width_um, 0.13)
    return Transistor(device, load_templates(kit))


def test_finger_at_the_limit_is_taken(kit):
    assert finger(kit, MIN_FINGER / 1000).finger == MIN_FINGER


@pytest.mark.parametrize("width_um, fingers", [(0.295, 1), (0.595, 2)])
def test_finger_under_the_limit_is_refused(kit, width_um, fingers):
    device = Device("m1", "nmos", {"d": "a", "g": "b", "s": "c", "b": "c"}, width_um, 0.13, fingers)
    with pytest.raises(LayoutError, match="narrower than 300 nm"):
        Transistor(device, load_templates(kit))


# Track search

def test_track_search_stops_at_its_trial_count(monkeypatch):
    # p holds track 1 on rows 10 to 15, clear of a on rows 0 to 5. a tries track 0 first, and c and d, which
    # span both, send it back to track 1 in six trials.
    def accesses():
        return [Access("p", 1, 1, 10), Access("a", 0, 2, 0), Access("c", 0, 2, 0), Access("d", 0, 2, 0)]
    trunk = {"p": 15, "a": 5, "c": 15, "d": 15}

    monkeypatch.setattr(generator, "TRACK_TRIALS", 6)
    placed = accesses()
    bare_floorplan().assign_tracks(placed, trunk)
    assert [access.track for access in placed] == [1, 1, 0, 2]

    monkeypatch.setattr(generator, "TRACK_TRIALS", 5)
    with pytest.raises(LayoutError, match="no free Metal3 track"):
        bare_floorplan().assign_tracks(accesses(), trunk)


# Shielding trunks

def covered(trunk, spans):
    spans = {net: list(span) for net, span in spans.items()}
    bare_floorplan(apart=APART).cover(trunk, spans)
    return spans


def test_trunk_between_apart_nets_is_stretched():
    spans = covered({"a": 10, "x": 11, "b": 12}, {"a": [0, 20], "b": [5, 30], "x": [25, 28]})
    assert spans["x"] == [5, 28]


@pytest.mark.parametrize("gap, stretched", [(0, True), (1, False)])
def test_trunk_stretched_only_where_both_run(gap, stretched):
    spans = covered({"a": 10, "x": 11, "b": 12}, {"a": [0, 20], "b": [20 + gap, 30], "x": [25, 28]})
    assert (spans["x"] == [20, 28]) == stretched


@pytest.mark.parametrize("supply_row", [11, 12])
def test_supply_shields_first(supply_row):
    trunk = {"a": 10, "x": 23 - supply_row, "vss": supply_row, "b": 13}
    spans = covered(trunk, {"a": [0, 20], "b": [0, 20], "x": [30, 32], "vss": [30, 32]})
    assert spans["vss"] == [0, 32] and spans["x"] == [30, 32]


@pytest.mark.parametrize("lower", ["x", "y"])
def test_lower_trunk_shields_among_signals(lower):
    upper = "y" if lower == "x" else "x"
    trunk = {"a": 10, upper: 12, lower: 11, "b": 13}
    spans = covered(trunk, {"a": [0, 20], "b": [0, 20], "x": [30, 32], "y": [30, 32]})
    assert spans[lower] == [0, 32] and spans[upper] == [30, 32]


# Rows

def units(*tracks):
    return [SimpleNamespace(tracks=count) for count in tracks]


def test_row_counts_one_free_track_between_units():
    assert Row(units(4, 5, 3)).tracks() == 14


@pytest.mark.parametrize("widths", [(4, 5), (5, 4)])
@pytest.mark.parametrize("cell_tracks, rows", [(12, 1), (11, 2)])
def test_units_that_fill_a_row_share_it(widths, cell_tracks, rows):
    assert len(bare_floorplan(tracks=cell_tracks).pack(units(*widths))) == rows


# Generated geometry

def test_gate_poly_is_one_rectangle_around_the_contacts(cell):
    # The PCells draw the gates, the generator the contact pads and the strap over them.
    poly = shapes(cell, "GatPoly", flat=False).merged()
    contacts = shapes(cell, "Cont", flat=False)
    assert poly.count() == len(cell.floorplan.nmos + cell.floorplan.pmos)
    assert all(shape.is_box() for shape in poly.each())
    assert (contacts.sized(rule("Cnt_d")) - poly).is_empty()


def test_every_strip_is_on_its_source_or_drain_net(cell):
    nets = metal1_of_nets(cell)
    for unit in cell.floorplan.nmos + cell.floorplan.pmos:
        strips = strips_of(cell, unit)
        found = [[net for net, metal in nets.items() if metal.interacting(db.Region(strip)).count()]
                 for strip in strips]
        pins = unit.device.pins
        first, second = (pins["s"], pins["d"]) if found[0] == [pins["s"]] else (pins["d"], pins["s"])
        assert found == [[second if index % 2 else first] for index in range(unit.device.ng + 1)], unit.device.name


def test_metal2_wires_end_half_a_pad_past_their_tracks(cell):
    half_pad = VIA_PAD_LENGTH // 2
    wires = list(shapes(cell, "Metal2").merged().each())
    assert wires
    for wire in wires:
        box = wire.bbox()
        assert wire.is_box() and (box.bottom + HALF_WIRE) % TRACK == 0, box
        assert (box.left + half_pad) % TRACK == 0 and (box.right - half_pad) % TRACK == 0, box


# Via1's Metal1 pad reaches 145 nm either side of its track. The taps' Metal1 starts 200 nm left of track 0 in
# the inverter, but only 90 nm in the pair and 120 nm in the degenerated cell, where it also ends 25 nm short of
# the pad on track 16.
TAP_VIA_TRACKS = {"inverter": [0, 4, 8, 12], "pair": [4, 8, 12, 16, 20, 24, 28, 32, 36], "degenerated": [4, 8, 12]}


def test_every_fourth_track_of_a_tap_has_a_via_to_its_bus(cell):
    via1, metal2 = shapes(cell, "Via1"), shapes(cell, "Metal2")
    index = cell.layout.layer(*cell.floorplan.kit.layers["Metal1.drawing"])
    found = []
    for instance in cell.top.each_inst():
        pcell = cell.layout.cell(instance.cell_index)
        if pcell.name.startswith(("ptap1", "ntap1")):
            metal1 = db.Region(pcell.begin_shapes_rec(index)).transformed(instance.trans)
            vias = via1 & metal1
            assert (vias - metal2).is_empty(), pcell.name
            centers = [via.bbox().center() for via in vias.each()]
            assert {center.y for center in centers} == {metal1.bbox().center().y}, pcell.name
            found.append(sorted(center.x for center in centers))
    assert found == [[track * TRACK for track in TAP_VIA_TRACKS[cell.name]]] * 2


def test_capacitor_plate_starts_where_placed(kit):
    templates = load_templates(kit)
    capacitor = Capacitor(Device("c1", "cmim", {"plus": "a", "minus": "b"}, 5.0, 5.0), templates)
    capacitor.place(Design(name="plate", libname=LIBRARY), load_grids(templates), 1200, 2400)
    assert capacitor.plate("minus")[:2] == (1200, 2400)


def test_first_bottom_plate_lines_up_with_the_taps(cell):
    plates, taps = shapes(cell, "Metal5").bbox(), shapes(cell, "Activ").bbox()
    assert plates.left == taps.left


def test_shield_stays_within_the_plates_height(cells):
    pair = cells["pair"]
    left, right = pair.floorplan.caps
    _, bottom, _, top = left.plate("minus")
    gap = db.Region(db.Box(left.plate("plus")[2], bottom - 10 * TRACK, right.plate("plus")[0], top + 10 * TRACK))
    for layer in ("Metal5", "TopVia1", "TopMetal1"):
        found = (shapes(pair, layer) & gap).bbox()
        assert not found.empty() and bottom <= found.bottom and found.top <= top, layer


# Resistors

def test_resistor_pads_are_on_their_nets(cells):
    degenerated = cells["degenerated"]
    nets = metal1_of_nets(degenerated)
    assert len(degenerated.floorplan.resistors) == 3
    for unit in degenerated.floorplan.resistors:
        pads = sorted(strips_of(degenerated, unit), key=lambda pad: pad.bbox().bottom)
        found = [[net for net, metal in nets.items() if metal.interacting(db.Region(pad)).count()] for pad in pads]
        assert found == [[unit.device.pins["plus"]], [unit.device.pins["minus"]]], unit.device.name


def test_resistors_lie_in_the_substrate_under_its_tap(cells):
    degenerated = cells["degenerated"]
    bodies = shapes(degenerated, "PolyRes")
    assert bodies.count() == 3
    assert (bodies & shapes(degenerated, "NWell")).is_empty()
    taps = [tap.bbox() for tap in (shapes(degenerated, "Activ") & shapes(degenerated, "pSD")).each()]
    tap = min(taps, key=lambda box: box.bottom)
    assert tap.bottom > bodies.bbox().top and tap.left <= bodies.bbox().left and bodies.bbox().right <= tap.right


def resistor(kit, kind, width_um):
    device = Device("r1", kind, {"plus": "a", "minus": "b", "bulk": "vss"}, width_um, 2.0)
    return Resistor(device, load_templates(kit))


@pytest.mark.parametrize("kind, narrowest", [("rhigh", "Rhi_a"), ("rppd", "Rppd_a")])
def test_resistor_at_the_narrowest_width_is_taken(kit, kind, narrowest):
    unit = resistor(kit, kind, rule(narrowest) / 1000)
    assert unit.body[2] - unit.body[0] == rule(narrowest)
    assert unit.pads[0][3] < unit.body[1] and unit.body[3] < unit.pads[1][1]


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_resistor_under_the_narrowest_width_is_refused(kit, kind):
    with pytest.raises(LayoutError, match="r1: a resistor of 495 nm is narrower than 500 nm"):
        resistor(kit, kind, 0.495)


def test_model_without_a_drawing_is_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(generator.sizing.MODELS, "rsil", ("plus", "minus", "bulk"))
    record = json.loads((CASES / "degenerated.json").read_text())
    record["devices"][1]["model"] = "rsil"
    path = tmp_path / "degenerated.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LayoutError, match="degenerated: the layout generator draws no rsil"):
        generator.read_sizing(path, "degenerated")


def test_resistor_off_the_substrate_net_is_refused(kit):
    ports, devices, apart = generator.read_sizing(CASES / "degenerated.json", "degenerated")
    for device in devices:
        if device.kind == "rhigh":
            device.pins["bulk"] = "vdd"
            break
    with pytest.raises(LayoutError, match=r"bulks and the nMOS bulks must share one net, not \['vdd', 'vss'\]"):
        Floorplan(kit, ports, devices, apart)
