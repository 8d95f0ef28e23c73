"""Row-based layout of a sized analog cell with laygo2."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from .. import BUILD, sizing
from .gds import to_layout, write_gds
from .kit import KIT_NAME, LayoutError, load_kit
from .rules import GRID, nm, rule, snap_up
from .technology import (GATE_POLY_PAD, LIBRARY, TRACK, VIA1_M1_PAD, VIA_PAD_LENGTH, drawing, load_grids,
                         load_templates)

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rhigh": "rhigh", "rppd": "rppd"}

poly_to_activ = rule("Gat_d")
contact = rule("Cnt_a")
poly_contact_to_activ = rule("Cnt_e")
metal1_width = rule("M1_a")
metal1_space = rule("M1_b")
metal1_area = rule("M1_d") * 1000
metal_width = rule("Mn_a")
metal_space = rule("Mn_b")
metal_area = rule("Mn_d") * 1000
wide_metal_space = rule("Mn_f")
top_metal1_width = rule("TM1_a")
top_metal1_space = rule("TM1_b")
nbulay_width = rule("NBL_a")
well_tie_reach = rule("LU_a")
substrate_tie_reach = rule("LU_b")
narrowest_resistor = {"rhigh": rule("Rhi_a"), "rppd": rule("Rppd_a")}

# Gate track to the top of Activ
GATE_BAR_HEIGHT = VIA1_M1_PAD[1]
GATE_GAP = snap_up(max(GATE_BAR_HEIGHT // 2 + metal1_space, contact // 2 + poly_contact_to_activ), 4 * GRID)
GATE_BAR_WIDTH = snap_up(math.ceil(metal1_area / GATE_BAR_HEIGHT), 2 * GRID)
# The PCells reshape fingers under 0.3 um, and their strips then break M1.d.
MIN_FINGER = nm(0.3)
TAP_OVERHANG = nm(0.3)
TAP_VIA_STEP = 4
# Half the tracks between a capacitor's plus and minus stacks
STACK_SEPARATION = 2
# Gap between wire ends and shortest wire, in tracks
END_GAP_TRACKS = math.ceil((VIA_PAD_LENGTH + metal_space) / TRACK)
MIN_WIRE_TRACKS = math.ceil((metal_area / metal_width - VIA_PAD_LENGTH) / TRACK)
# Sidewall coupling falls off slowly with spacing, so the vertical wires of nets kept apart are put
# this far from each other wherever their ranges allow.
APART_TRACKS = math.ceil(nm(3.0) / TRACK)
# Track search limit
TRACK_TRIALS = 20000


@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    w_um: float
    l_um: float
    ng: int = 1


@dataclass
class Access:
    """Where a vertical Metal3 wire can leave a net's Metal2 bus or via stack: any of tracks first to
    last, on horizontal track row."""

    net: str
    first: int
    last: int
    row: int
    stack: tuple = None
    track: int = None


@dataclass
class Slab:
    """A strip across the cell (a transistor row, a resistor row or a tap) stacked on the ones below.
    A resistor row has no polarity."""

    polarity: str
    in_well: bool
    tap: bool
    build: object
    profile: dict = field(default_factory=dict)
    anchor: int = None


def read_sizing(path, cell):
    """(ports, [Device], apart) from a sizing result. apart holds the pairs of nets whose wires must not
    run side by side."""
    record = sizing.read(path, cell)
    unknown = sorted({entry["model"] for entry in record["devices"]} - MODELS.keys())
    if unknown:
        raise LayoutError(f"{cell}: the layout generator draws no {', '.join(unknown)}")
    devices = [Device(entry["name"], MODELS[entry["model"]], dict(entry["pins"]), float(entry["w_um"]),
                      float(entry["l_um"]), entry["ng"] if entry["model"].startswith("sg13_lv_") else 1)
               for entry in record["devices"]]
    return record["ports"], devices, [tuple(pair) for pair in record.get("apart", [])]


def length(value_nm):
    """A PCell length parameter, such as '0.5u'."""
    return f"{value_nm // 1000}.{value_nm % 1000:03d}".rstrip("0").rstrip(".") + "u"


def corners(pin):
    (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
    return int(x0), int(y0), int(x1), int(y1)


def pins_by_prefix(pins, prefix):
    return [corners(pins[name]) for name in pins if name.rstrip("0123456789") == prefix]


def union(boxes):
    boxes = np.array(boxes)
    return [[boxes[:, 0].min(), boxes[:, 1].min()], [boxes[:, 2].max(), boxes[:, 3].max()]]


class Transistor:
    """A MOS with a gate contact on every finger and three Metal2 buses over its top: source, drain, gate."""

    def __init__(self, device, templates):
        self.device = device
        # The PCell draws a narrower finger at 0.3 um anyway, so the request is checked, not the drawing.
        if nm(device.w_um) < MIN_FINGER * device.ng:
            raise LayoutError(f"{device.name}: fingers of {nm(device.w_um) / device.ng:g} nm are narrower than "
                              f"{MIN_FINGER} nm")
        self.template = templates[device.kind]
        self.params = {"w": length(nm(device.w_um)), "l": length(nm(device.l_um)), "ng": device.ng}
        pins = self.template.pins(self.params)
        self.activ = pins_by_prefix(pins, "activ")[0]
        self.strips = sorted(pins_by_prefix(pins, "sd"))
        self.gates = sorted(pins_by_prefix(pins, "g"))
        self.implant = pins_by_prefix(pins, "implant")
        if len(self.strips) != device.ng + 1 or len(self.gates) != device.ng:
            raise LayoutError(f"{device.name}: the {device.kind} PCell drew {len(self.gates)} gates for ng={device.ng}")
        self.finger = self.activ[3] - self.activ[1]
        self.centers = [(x0 + x1) // 2 for x0, _, x1, _ in self.strips]
        self.tracks = max(math.ceil((self.centers[-1] - self.centers[0]) / TRACK), 2) + 1
        self.buses = ("s", "d", "g")

    def order_buses(self, kept_apart):
        """Puts the source bus between the drain and gate buses where those nets are kept apart. The
        device is symmetric, so its even strips can as well be the drain."""
        pins = self.device.pins
        for first, second, third in (("s", "d", "g"), ("d", "s", "g")):
            if not kept_apart(pins[first], pins[second]) and not kept_apart(pins[second], pins[third]):
                self.buses = (first, second, third)
                return
        raise LayoutError(f"{self.device.name}: its source, drain and gate buses lie on neighbouring tracks, "
                          f"so nets {pins['s']}, {pins['d']} and {pins['g']} cannot be kept apart as asked")

    def build(self, design, grids, templates, first, gate_track):
        """Places the device with strip 0 on track first and the gate bus on gate_track."""
        placement, routing_12, routing_23 = grids["placement"], grids["routing_12"], grids["routing_23"]
        last = first + self.tracks - 1
        gate_y = gate_track * TRACK
        activ_top = gate_y - GATE_GAP
        origin_x = first * TRACK - self.centers[0]
        origin_y = activ_top - self.activ[3]
        instance = self.template.generate(name=self.device.name, params=self.params)
        design.place(instance, placement, mn=[origin_x // GRID, origin_y // GRID])

        # Gate contacts, poly strap and Metal1 bar
        gate_centers = [origin_x + (x0 + x1) // 2 for x0, _, x1, _ in self.gates]
        for center in gate_centers:
            design.place(templates["gate_contact"].generate(), placement, mn=[center // GRID, gate_y // GRID])
            design.via(routing_12, mn=[center // GRID, gate_track])
        half_pad = GATE_POLY_PAD // 2
        strap_left = min(origin_x + self.gates[0][0], gate_centers[0] - half_pad)
        strap_right = max(origin_x + self.gates[-1][2], gate_centers[-1] + half_pad)
        design.append(Rect(xy=[[strap_left, activ_top + poly_to_activ], [strap_right, gate_y + half_pad]],
                           layer=drawing("GatPoly")))
        bar_width = max(gate_centers[-1] - gate_centers[0] + VIA1_M1_PAD[0], GATE_BAR_WIDTH)
        bar_center = (gate_centers[0] + gate_centers[-1]) // 2
        design.append(Rect(xy=[[bar_center - bar_width // 2, gate_y - GATE_BAR_HEIGHT // 2],
                               [bar_center + bar_width // 2, gate_y + GATE_BAR_HEIGHT // 2]], layer=drawing("Metal1")))

        # Even strips on gate_track - 2, odd strips on gate_track - 1
        strip_area = metal1_width * self.finger + (VIA1_M1_PAD[0] - metal1_width) * VIA1_M1_PAD[1]
        for index, center in enumerate(self.centers):
            x = origin_x + center
            track = gate_track - 2 + index % 2
            design.via(routing_12, mn=[x // GRID, track])
            # Narrow fingers end above the source bus or hold too little Metal1, so their strips are
            # carried down to it.
            if track * TRACK - VIA1_M1_PAD[1] // 2 < origin_y + self.strips[index][1] or strip_area < metal1_area:
                design.route(routing_12, mn=[[x // GRID, gate_track - 2], [x // GRID, gate_track - 1]])

        accesses = []
        for terminal, track in zip(self.buses, (gate_track - 2, gate_track - 1, gate_track)):
            design.route(routing_23, mn=[[first, track], [last, track]])
            accesses.append(Access(self.device.pins[terminal], first, last, track))
        return accesses


class Resistor:
    """A straight rhigh or rppd standing on its plus pad, with a Metal2 bus at each end: plus on the row's
    track, minus on the first track above the minus pad."""

    def __init__(self, device, templates):
        self.device = device
        narrowest = narrowest_resistor[device.kind]
        if nm(device.w_um) < narrowest:
            raise LayoutError(f"{device.name}: a resistor of {nm(device.w_um)} nm is narrower than {narrowest} nm")
        self.template = templates[device.kind]
        self.params = {"w": length(nm(device.w_um)), "l": length(nm(device.l_um))}
        pins = self.template.pins(self.params)
        self.body = pins_by_prefix(pins, "body")[0]
        self.pads = sorted(pins_by_prefix(pins, "pad"), key=lambda pad: pad[1])
        if len(self.pads) != 2:
            raise LayoutError(f"{device.name}: the {device.kind} PCell drew {len(self.pads)} Metal1 pads, not 2")
        self.implant = []
        self.tracks = max(math.ceil((self.body[2] - self.body[0]) / TRACK), 2) + 1
        plus, minus = ((y0 + y1) // 2 for _, y0, _, y1 in self.pads)
        self.rise = math.ceil((minus - plus) / TRACK)

    def build(self, design, grids, templates, first, track):
        """Places the resistor with its body's left edge on track first and its plus pad on track."""
        placement, routing_12, routing_23 = grids["placement"], grids["routing_12"], grids["routing_23"]
        last = first + self.tracks - 1
        plus_pad, minus_pad = self.pads
        origin_x = first * TRACK - self.body[0]
        origin_y = track * TRACK - (plus_pad[1] + plus_pad[3]) // 2
        instance = self.template.generate(name=self.device.name, params=self.params)
        design.place(instance, placement, mn=[origin_x // GRID, origin_y // GRID])

        # The minus pad lies between tracks, so its Metal1 goes on up to the next one.
        minus_track = track + self.rise
        design.append(Rect(xy=[[origin_x + minus_pad[0], origin_y + minus_pad[1]],
                               [origin_x + minus_pad[2], minus_track * TRACK + VIA1_M1_PAD[1] // 2]],
                           layer=drawing("Metal1")))

        x = origin_x + (plus_pad[0] + plus_pad[2]) // 2
        accesses = []
        for terminal, row in (("plus", track), ("minus", minus_track)):
            design.via(routing_12, mn=[x // GRID, row])
            design.route(routing_23, mn=[[first, row], [last, row]])
            accesses.append(Access(self.device.pins[terminal], first, last, row))
        return accesses


class Row:
    def __init__(self, units):
        self.units = units

    def tracks(self):
        return sum(unit.tracks for unit in self.units) + len(self.units) - 1

    def build(self, design, grids, templates, gate_track, first=1):
        accesses, implants = [], []
        for unit in self.units:
            accesses += unit.build(design, grids, templates, first, gate_track)
            origin = np.tile(design.instances[unit.device.name].xy, 2)
            implants += [np.add(implant, origin) for implant in unit.implant]
            first += unit.tracks + 1

        # The pSD of neighbouring pMOS would leave gaps under pSD_b, so one implant covers the row.
        if implants:
            design.append(Rect(xy=union(implants), layer=drawing("pSD")))
        return accesses


class Tap:
    """A ptap1 or ntap1 strip across the cell with a Metal2 bus on its centre line."""

    def __init__(self, cellname, net, tracks, height, templates):
        self.cellname, self.net, self.tracks, self.height = cellname, net, tracks, height
        self.template = templates[cellname]
        self.params = {"w": length((tracks - 1) * TRACK + 2 * TAP_OVERHANG), "l": length(height)}

    def build(self, design, grids, track):
        center = track * TRACK
        instance = self.template.generate(params=self.params)
        design.place(instance, grids["placement"], mn=[-TAP_OVERHANG // GRID, (center - self.height // 2) // GRID])
        metal_left, metal_bottom, metal_right, metal_top = corners(instance.pins["tap0"])
        if metal_bottom > center - VIA1_M1_PAD[1] // 2 or metal_top < center + VIA1_M1_PAD[1] // 2:
            raise LayoutError(f"the {self.cellname} PCell's Metal1 is too narrow for Via1")
        for m in range(0, self.tracks, TAP_VIA_STEP):
            if metal_left <= m * TRACK - VIA1_M1_PAD[0] // 2 and m * TRACK + VIA1_M1_PAD[0] // 2 <= metal_right:
                design.via(grids["routing_12"], mn=[m * TRACK // GRID, track])
        design.route(grids["routing_23"], mn=[[0, track], [self.tracks - 1, track]])
        return [Access(self.net, 0, self.tracks - 1, track)]


class Capacitor:
    """A cmim with a via stack from Metal3 to each plate, placed below its bottom plate."""

    STACK_TOP = {"plus": "TopMetal1", "minus": "Metal5"}

    def __init__(self, device, templates):
        self.device = device
        self.templates = templates
        self.params = {"w": length(nm(device.w_um)), "l": length(nm(device.l_um))}
        pins = templates["cmim"].pins(self.params)
        self.plates = {"plus": corners(pins["plus0"]), "minus": corners(pins["minus0"])}
        self.width = self.plates["minus"][2] - self.plates["minus"][0]
        self.stacks = {plate: {"b_layer": "Metal3", "t_layer": layer, "vn_columns": 2, "vn_rows": 2}
                       for plate, layer in self.STACK_TOP.items()}
        stack_pins = {plate: templates["via_stack"].pins(params) for plate, params in self.stacks.items()}
        self.stack_pads = {plate: corners(pins["top0"]) for plate, pins in stack_pins.items()}
        self.stack_feet = {plate: corners(pins["bottom0"]) for plate, pins in stack_pins.items()}
        self.origin = None

    def place(self, design, grids, left, bottom):
        self.origin = (left - self.plates["minus"][0], bottom - self.plates["minus"][1])
        instance = self.templates["cmim"].generate(name=self.device.name, params=self.params)
        design.place(instance, grids["placement"], mn=[self.origin[0] // GRID, self.origin[1] // GRID])

    def accesses(self, stack_track):
        """Plus stack under the left half of the top plate, minus stack under the right half."""
        left, right = (self.origin[0] + self.plates["plus"][index] for index in (0, 2))
        middle = (left + right) // 2 // TRACK
        plus_margin, minus_margin = (self.stack_pads[plate][2] for plate in ("plus", "minus"))
        return [Access(self.device.pins["plus"], math.ceil((left + plus_margin) / TRACK), middle - STACK_SEPARATION,
                       stack_track, stack=(self, "plus")),
                Access(self.device.pins["minus"], middle + STACK_SEPARATION, (right - minus_margin) // TRACK,
                       stack_track, stack=(self, "minus"))]

    def connect(self, design, grids, access):
        """The via stack to one plate, and the plate's metal carried down to it."""
        _, plate = access.stack
        x, y = access.track * TRACK, access.row * TRACK
        stack = self.templates["via_stack"].generate(params=self.stacks[plate])
        design.place(stack, grids["placement"], mn=[x // GRID, y // GRID])
        half = self.stack_pads[plate][2]
        plate_bottom = self.origin[1] + self.plates[plate][1]
        design.append(Rect(xy=[[x - half, y], [x + half, plate_bottom + 2 * half]], layer=drawing(self.STACK_TOP[plate])))

    def plate(self, plate):
        """(x0, y0, x1, y1) of one plate as placed."""
        x0, y0, x1, y1 = self.plates[plate]
        return x0 + self.origin[0], y0 + self.origin[1], x1 + self.origin[0], y1 + self.origin[1]


class Shield:
    """A TopMetal1 strip between the top plates of two neighbouring capacitors, on TopVia1 over a Metal5
    tongue of the bottom plate of one of them, which is on a supply."""

    STACK = {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}

    def __init__(self, left, right, tied, templates):
        self.left, self.right, self.tied = left, right, tied
        self.templates = templates
        pad = corners(templates["via_stack"].pins(self.STACK)["top0"])
        self.pad = pad[2] - pad[0]
        self.width = max(top_metal1_width, self.pad)

    def gap(self):
        """Bottom plate to bottom plate, with TM1_b on both sides of the strip."""
        left_inset = self.left.plates["minus"][2] - self.left.plates["plus"][2]
        right_inset = self.right.plates["plus"][0] - self.right.plates["minus"][0]
        return snap_up(max(wide_metal_space, 2 * top_metal1_space + self.width - left_inset - right_inset), 2 * GRID)

    def draw(self, design, grids):
        _, bottom, _, top = self.tied.plate("minus")
        left_edge, right_edge = self.left.plate("minus")[2], self.right.plate("minus")[0]
        if self.tied is self.right:
            tongue = (left_edge + wide_metal_space, right_edge)
        else:
            tongue = (left_edge, right_edge - wide_metal_space)
        design.append(Rect(xy=[[tongue[0], bottom], [tongue[1], top]], layer=drawing("Metal5")))

        center = (self.left.plate("plus")[2] + self.right.plate("plus")[0]) // 2 // GRID * GRID
        half = self.width // 2
        design.append(Rect(xy=[[center - half, bottom], [center + half, top]], layer=drawing("TopMetal1")))
        for y in (bottom + self.pad // 2, top - self.pad // 2):
            stack = self.templates["via_stack"].generate(params=self.STACK)
            design.place(stack, grids["placement"], mn=[center // GRID, y // GRID])


def spacing_pairs(lower, upper):
    """(layer of lower, layer of upper, rule) that two stacked slabs must keep."""
    pairs = [("Activ", "Activ", "Act_b"), ("GatPoly", "GatPoly", "Gat_b"), ("GatPoly", "Activ", "Gat_d"),
             ("Activ", "GatPoly", "Gat_d"), ("Cont", "Cont", "Cnt_b"), ("Cont", "GatPoly", "Cnt_f"),
             ("GatPoly", "Cont", "Cnt_f"), ("Cont", "Activ", "Cnt_e"), ("Activ", "Cont", "Cnt_e"),
             ("Metal1", "Metal1", "M1_b"), ("Metal2", "Metal2", "Mn_b"), ("pSD", "pSD", "pSD_b"),
             ("SalBlock", "Activ", "Sal_d"), ("Activ", "SalBlock", "Sal_d"), ("SalBlock", "GatPoly", "Sal_d"),
             ("GatPoly", "SalBlock", "Sal_d"), ("EXTBlock", "pSD", "EXTB_c"), ("pSD", "EXTBlock", "EXTB_c")]

    # Implant, buried layer and well of one slab against the Activ and gates of the other
    for source, target in ((lower, upper), (upper, lower)):
        found = [("nBuLay", "Activ", "NBL_e" if target.polarity == "n" else "NBL_f")]
        if target.polarity == "n":
            found += [("pSD", "Activ", "pSD_d"), ("pSD", "GatPoly", "pSD_j")]
        if source.in_well and not target.in_well:
            found.append(("NWell", "Activ", "NW_d" if target.polarity == "n" else "NW_f"))
        pairs += found if source is lower else [(below, above, name) for above, below, name in found]
    return pairs


def check_ties(placed):
    """Every transistor row must lie within the latch-up reach of a tap strip of its own well."""
    for row in (slab for slab in placed if not slab.tap and slab.polarity):
        reach = well_tie_reach if row.in_well else substrate_tie_reach
        bottom, top = (row.anchor * TRACK + row.profile["Activ"][index] for index in (1, 3))
        distances = []
        for tap in (slab for slab in placed if slab.tap and slab.in_well == row.in_well):
            tap_bottom, tap_top = (tap.anchor * TRACK + tap.profile["Activ"][index] for index in (1, 3))
            distances.append(tap_bottom - bottom if tap_bottom >= top else top - tap_top)
        if not distances or min(distances) > reach:
            raise LayoutError(f"a transistor row lies farther than {reach / 1000:g} um from its tap strip")


class Floorplan:
    """pMOS rows in one n-well with an ntap1 strip above each, nMOS rows over a ptap1 strip, rows of
    resistors under that strip, the MIM capacitors side by side on top, and a channel of Metal4 trunks
    between the nMOS and pMOS rows, one for each net. Every bus and via stack reaches its net's trunk on
    a vertical Metal3 wire.

    Nets of an apart pair get no neighbouring trunks or buses, no Metal3 wires beside each other on
    neighbouring tracks, and a TopMetal1 shield on a supply between their capacitors' top plates."""

    def __init__(self, kit, ports, devices, apart=()):
        self.kit = kit
        self.ports = ports
        self.apart = {frozenset(pair) for pair in apart}
        self.templates = load_templates(kit)
        self.grids = load_grids(self.templates)
        self.nmos = [Transistor(device, self.templates) for device in devices if device.kind == "nmos"]
        self.pmos = [Transistor(device, self.templates) for device in devices if device.kind == "pmos"]
        self.caps = [Capacitor(device, self.templates) for device in devices if device.kind == "cmim"]
        self.resistors = [Resistor(device, self.templates) for device in devices if device.kind in narrowest_resistor]
        if not self.nmos and not self.pmos:
            raise LayoutError("the layout needs at least one transistor")
        self.substrate = self.bulk_net(self.nmos, "nMOS")
        self.well = self.bulk_net(self.pmos, "pMOS")

        # Resistors lie in the substrate under the ptap1 strip, so it is their bulk.
        bulks = {unit.device.pins["bulk"] for unit in self.resistors} | {self.substrate} - {None}
        if len(bulks) > 1:
            raise LayoutError(f"the resistors lie in the substrate, so their bulks and the nMOS bulks must share "
                              f"one net, not {sorted(bulks)}")
        self.substrate = next(iter(bulks), None)

        for unit in self.nmos + self.pmos:
            unit.order_buses(self.kept_apart)

        # Neighbouring capacitors keep wide-metal space between bottom plates and TM1_b between top plates,
        # or make room for a shield.
        inset = min((cap.plates["plus"][0] - cap.plates["minus"][0] for cap in self.caps), default=0)
        cap_gap = snap_up(max(wide_metal_space, top_metal1_space - 2 * inset), 2 * GRID)
        self.shields = [self.shield(left, right) for left, right in zip(self.caps, self.caps[1:])]
        self.cap_gaps = [shield.gap() if shield else cap_gap for shield in self.shields]
        cap_width = sum(cap.width for cap in self.caps) + sum(self.cap_gaps)
        widest = max(unit.tracks for unit in self.nmos + self.pmos + self.resistors)
        self.tracks = max(math.ceil((cap_width - 2 * TAP_OVERHANG) / TRACK) + 1, widest + 2)

        # ntap1 draws nBuLay beyond its Activ, which must still be NBL_a wide.
        nbulay_overhang = self.kit.shapes("ntap1", {"w": "1u", "l": "1u"})["nBuLay.drawing"][0][3] - nm(1.0)
        self.tap_height = snap_up(nbulay_width - 2 * nbulay_overhang, 20 * GRID)

    @staticmethod
    def bulk_net(units, kind):
        nets = {unit.device.pins["b"] for unit in units}
        if len(nets) > 1:
            raise LayoutError(f"the {kind} bulks are on nets {sorted(nets)}, and the layout has one well for each kind")
        return nets.pop() if nets else None

    def kept_apart(self, net, other):
        return frozenset((net, other)) in self.apart

    def shield(self, left, right):
        """The shield between two neighbouring capacitors, or None where none is needed."""
        plus, minus = ((left.device.pins[plate], right.device.pins[plate]) for plate in ("plus", "minus"))
        if self.kept_apart(*minus):
            raise LayoutError(f"the bottom plates of {left.device.name} and {right.device.name} face each other, "
                              f"so nets {minus[0]} and {minus[1]} cannot be kept apart")
        if not self.kept_apart(*plus):
            return None
        for cap in (right, left):
            net = cap.device.pins["minus"]
            if net in (self.substrate, self.well) and not any(self.kept_apart(net, each) for each in plus):
                return Shield(left, right, cap, self.templates)
        raise LayoutError(f"the top plates of {left.device.name} and {right.device.name} face each other, and "
                          f"neither bottom plate is on a supply that can shield nets {plus[0]} and {plus[1]}")

    def pack(self, units):
        """First fit, widest first, into rows that fit between the taps' ends."""
        rows = []
        for unit in sorted(units, key=lambda unit: -unit.tracks):
            for row in rows:
                if row.tracks() + unit.tracks + 1 <= self.tracks - 2:
                    row.units.append(unit)
                    break
            else:
                rows.append(Row([unit]))
        return rows

    def slabs(self):
        grids, templates = self.grids, self.templates

        def row_slab(row, polarity, in_well, first=1):
            return Slab(polarity, in_well, False,
                        lambda design, track: row.build(design, grids, templates, track, first))

        def tap_slab(cellname, net, polarity, in_well):
            tap = Tap(cellname, net, self.tracks, self.tap_height, templates)
            return Slab(polarity, in_well, True, lambda design, track: tap.build(design, grids, track))

        # Resistor rows end at the right, so that their wires up to the channel miss the nMOS rows' own.
        lower = [row_slab(row, None, False, self.tracks - 1 - row.tracks()) for row in self.pack(self.resistors)]
        if self.nmos or self.resistors:
            lower.append(tap_slab("ptap1", self.substrate, "p", False))
            lower += [row_slab(row, "n", False) for row in self.pack(self.nmos)]
        upper = []
        for row in self.pack(self.pmos):
            upper += [row_slab(row, "p", True), tap_slab("ntap1", self.well, "n", True)]
        return lower, upper

    def profile(self, slab):
        """{layer: (x0, y0, x1, y1)} of the slab built on track 0."""
        design = Design(name="profile", libname=LIBRARY)
        slab.build(design, 0)
        layout, top = to_layout(design, self.kit, "profile")
        found = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            name = self.kit.names.get((info.layer, info.datatype), "")
            extent = top.bbox(index)
            if name.endswith(".drawing") and not extent.empty():
                found[name.split(".")[0]] = (extent.left, extent.bottom, extent.right, extent.top)
        return found

    def stack(self, slab, placed, lowest):
        """Puts slab on the lowest track from lowest up at which it keeps every rule to the slabs placed."""
        slab.profile = self.profile(slab)
        anchor = lowest
        for other in placed:
            for below, above, name in spacing_pairs(other, slab):
                if below in other.profile and above in slab.profile:
                    needed = other.anchor * TRACK + other.profile[below][3] + rule(name) - slab.profile[above][1]
                    anchor = max(anchor, math.ceil(needed / TRACK))
        slab.anchor = anchor
        placed.append(slab)

    def draw(self, cell):
        nets = {unit.device.pins[terminal] for unit in self.nmos + self.pmos for terminal in "sdg"}
        nets |= {unit.device.pins[plate] for unit in self.caps + self.resistors for plate in ("plus", "minus")}
        nets |= {net for net in (self.substrate, self.well) if net}
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise LayoutError(f"{cell}: ports {missing} connect to no device")

        # Free rows in the trunk order move the pMOS rows up, which can change the order, so the cell is
        # laid out again until the channel holds it.
        spare = 0
        while True:
            design, accesses, channel = self.place(cell, len(nets) + spare)
            order = self.trunk_order(accesses)
            if len(order) <= len(channel):
                break
            spare = len(order) - len(nets)

        trunk = {net: row for net, row in zip(order, reversed(channel)) if net is not None}
        self.route(design, accesses, trunk)
        return design

    def place(self, cell, channel_rows):
        """The design with every slab and capacitor placed, their accesses and the trunk channel."""
        design = Design(name=cell, libname=LIBRARY)
        lower, upper = self.slabs()

        # Slabs from the bottom up, with the trunk channel between the nMOS and pMOS rows
        placed = []
        for slab in lower:
            self.stack(slab, placed, 0)
        channel_bottom = placed[-1].anchor + MIN_WIRE_TRACKS if placed else 0
        channel = list(range(channel_bottom, channel_bottom + channel_rows))
        for index, slab in enumerate(upper):
            # The lowest bus of a row lies two tracks under its anchor.
            self.stack(slab, placed, channel[-1] + MIN_WIRE_TRACKS + 2 if index == 0 else 0)
        check_ties(placed)

        accesses = []
        for slab in placed:
            accesses += slab.build(design, slab.anchor)

        # One n-well over the pMOS rows and their taps. laygo2 has no wells, so it is a plain rectangle.
        wells = [np.add(slab.profile["NWell"], [0, slab.anchor * TRACK] * 2) for slab in placed
                 if slab.in_well and "NWell" in slab.profile]
        if wells:
            design.append(Rect(xy=union(wells), layer=drawing("NWell")))

        # Capacitors above the rows, with their via stacks between
        stack_foot = max((cap.stack_feet[plate][3] for cap in self.caps for plate in cap.stack_feet), default=0)
        stack_pad = max((cap.stack_pads[plate][3] for cap in self.caps for plate in cap.stack_pads), default=0)
        stack_track = placed[-1].anchor + math.ceil((stack_foot + VIA_PAD_LENGTH // 2 + metal_space) / TRACK)
        plate_bottom = snap_up(stack_track * TRACK + stack_pad + wide_metal_space, 2 * GRID)
        left = -TAP_OVERHANG
        for cap, gap in zip(self.caps, self.cap_gaps + [0]):
            cap.place(design, self.grids, left, plate_bottom)
            accesses += cap.accesses(stack_track)
            left += cap.width + gap
        for shield in self.shields:
            if shield:
                shield.draw(design, self.grids)
        return design, accesses, channel

    def trunk_order(self, accesses):
        """Nets from the top of the channel down, those reached from high rows first, but never a net
        right under one it is kept apart from. None stands for a free row."""
        rows = {}
        for access in accesses:
            rows.setdefault(access.net, []).append(access.row)
        pending = sorted(rows, key=lambda net: -np.mean(rows[net]))
        order = []
        while pending:
            above = order[-1] if order else None
            net = next((net for net in pending if not self.kept_apart(above, net)), None)
            if net is None:
                order.append(None)
                net = pending[0]
            order.append(net)
            pending.remove(net)
        return order

    def track_free(self, occupied, track, net, low, high):
        """Whether a vertical wire of net from row low to row high fits on track."""
        for other, other_low, other_high in occupied.get(track, []):
            if other != net and other_low < high + END_GAP_TRACKS and low < other_high + END_GAP_TRACKS:
                return False
        return not any(self.kept_apart(net, other) and other_low <= high and low <= other_high
                       for neighbour in (track - 1, track + 1)
                       for other, other_low, other_high in occupied.get(neighbour, []))

    def apart_distance(self, occupied, track, net, low, high):
        """Tracks from track to the nearest vertical wire that runs beside rows low to high and whose net
        is kept apart from net."""
        return min((abs(other_track - track) for other_track, wires in occupied.items()
                    for other, other_low, other_high in wires
                    if self.kept_apart(net, other) and other_low <= high and low <= other_high), default=math.inf)

    def assign_tracks(self, accesses, trunk):
        """A vertical track for every access, or a LayoutError. Wires of different nets share a track only
        with a free row between their via pads. Accesses are taken by their last usable track, each on
        its first free one that lies far enough from the nets it is kept apart from, or else on the
        farthest; where that leaves a later access no track, earlier ones try their other tracks."""
        ordered = sorted(accesses, key=lambda access: (access.last, access.first))
        rows = [sorted((access.row, trunk[access.net])) for access in ordered]
        occupied = {}
        trials = 0
        deepest = 0

        def choices(index):
            access, (low, high) = ordered[index], rows[index]
            free = [m for m in range(access.first, access.last + 1)
                    if self.track_free(occupied, m, access.net, low, high)]
            distance = {m: self.apart_distance(occupied, m, access.net, low, high) for m in free}
            far = [m for m in free if distance[m] >= APART_TRACKS]
            return far + sorted((m for m in free if distance[m] < APART_TRACKS), key=lambda m: -distance[m])

        def assign(index):
            nonlocal trials, deepest
            deepest = max(deepest, index)
            if index == len(ordered):
                return True
            for track in choices(index):
                trials += 1
                if trials > TRACK_TRIALS:
                    return False
                ordered[index].track = track
                occupied.setdefault(track, []).append((ordered[index].net, *rows[index]))
                if assign(index + 1):
                    return True
                occupied[track].pop()
            return False

        if not assign(0):
            access = ordered[deepest]
            reason = " that is not beside a net it is kept apart from" if self.apart else ""
            raise LayoutError(f"no free Metal3 track for net {access.net} between tracks {access.first} "
                              f"and {access.last}{reason}")
        return occupied

    def cover(self, trunk, spans):
        """Stretches a trunk that lies between the trunks of two nets kept apart over the tracks where
        both of those run, since they would see each other past its end."""
        supplies = (self.substrate, self.well)
        stretched = True
        while stretched:
            stretched = False
            for pair in self.apart:
                if not pair <= trunk.keys():
                    continue
                lower, upper = sorted(pair, key=trunk.get)
                low, high = max(spans[lower][0], spans[upper][0]), min(spans[lower][1], spans[upper][1])
                between = sorted((net for net in trunk if trunk[lower] < trunk[net] < trunk[upper]
                                  and not self.kept_apart(net, lower) and not self.kept_apart(net, upper)),
                                 key=lambda net: (net not in supplies, trunk[net]))
                if low > high or not between or any(spans[net][0] <= low and high <= spans[net][1] for net in between):
                    continue
                shield = between[0]
                spans[shield] = [min(spans[shield][0], low), max(spans[shield][1], high)]
                stretched = True

    def check_apart(self, layer, wires):
        """wires: (net, line, start, end) of one layer, on lines across and tracks along."""
        for (net, line, start, end), (other, other_line, other_start, other_end) in itertools.combinations(wires, 2):
            if (self.kept_apart(net, other) and abs(line - other_line) == 1
                    and start <= other_end and other_start <= end):
                raise LayoutError(f"nets {net} and {other} are to be kept apart, but their {layer} wires run "
                                  f"side by side on tracks {line} and {other_line}")

    def route(self, design, accesses, trunk):
        routing_23, routing_34 = self.grids["routing_23"], self.grids["routing_34"]
        by_net = {}
        for access in accesses:
            by_net.setdefault(access.net, []).append(access)

        occupied = self.assign_tracks(accesses, trunk)
        spans = {}
        for net, group in by_net.items():
            first = min(access.track for access in group)
            spans[net] = [first, max(max(access.track for access in group), first + MIN_WIRE_TRACKS)]
        self.cover(trunk, spans)

        self.check_apart("Metal2", [(access.net, access.row, access.first, access.last)
                                    for access in accesses if access.stack is None])
        self.check_apart("Metal3", [(net, track, low, high) for track, wires in occupied.items()
                                    for net, low, high in wires])
        self.check_apart("Metal4", [(net, trunk[net], *spans[net]) for net in spans])

        for access in accesses:
            design.route(routing_34, mn=[[access.track, access.row], [access.track, trunk[access.net]]],
                         via_tag=[False, True])
            if access.stack is None:
                design.via(routing_23, mn=[access.track, access.row])
            else:
                access.stack[0].connect(design, self.grids, access)

        for net, (first, last) in spans.items():
            design.route(routing_34, mn=[[first, trunk[net]], [last, trunk[net]]])
            if net in self.ports:
                design.pin(name=net, grid=routing_34, mn=[[first, trunk[net]], [last, trunk[net]]], netname=net)


def generate(cell, sizing_path=None, gds_path=None, kit_name=KIT_NAME, build=BUILD):
    """Writes build/gds/CELL.gds from build/sizing/CELL.json. Returns the GDS path and the bounding box in um."""
    sizing_path = Path(sizing_path) if sizing_path else Path(build) / "sizing" / f"{cell}.json"
    gds_path = Path(gds_path) if gds_path else Path(build) / "gds" / f"{cell}.gds"
    ports, devices, apart = read_sizing(sizing_path, cell)
    kit = load_kit(kit_name, build)
    design = Floorplan(kit, ports, devices, apart).draw(cell)
    return gds_path, write_gds(design, kit, gds_path, cell)
