"""Our laygo2 technology for SG13G2: templates over the kit's PCells, contacts, vias and grids."""

import numpy as np
from laygo2.object.database import GridLibrary, TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import ParameterizedInstanceTemplate, UserDefinedTemplate

from .kit import PCELL_LIBRARY
from .rules import GRID, rule, snap_up

LIBRARY = "fracdelay_sg13g2"

contact = rule("Cnt_a")
poly_over_contact = rule("Cnt_d")
metal1_width = rule("M1_a")
metal1_endcap_over_contact = rule("M1_c1")
via1 = rule("V1_a")
metal1_over_via1 = rule("V1_c")
metal1_endcap_over_via1 = rule("V1_c1")
metal_width = rule("Mn_a")
metal_space = rule("Mn_b")
metal_over_via = rule("Mn_c")
metal_endcap_over_via = rule("Mn_c1")
via = rule("Vn_a")
lower_metal_over_via = rule("Vn_c")
lower_metal_endcap_over_via = rule("Vn_c1")

# Metal2 to Metal4 tracks, in both directions
TRACK = snap_up(metal_width + metal_space, 4 * GRID)

# Via pads as (along the wire, across it). Metal1 and Metal2 pads lie horizontally, since Via1 sits on
# the transistors' strips between two Metal2 tracks; Metal3 runs vertically and Metal4 horizontally.
VIA1_M1_PAD = (via1 + 2 * metal1_endcap_over_via1, via1 + 2 * metal1_over_via1)
VIA1_M2_PAD = (via1 + 2 * metal_endcap_over_via, max(via1 + 2 * metal_over_via, metal_width))
VIA_PAD_LENGTH = via + 2 * max(lower_metal_endcap_over_via, metal_endcap_over_via)
VIA_PAD_WIDTH = max(via + 2 * max(lower_metal_over_via, metal_over_via), metal_width)

GATE_POLY_PAD = contact + 2 * poly_over_contact
GATE_M1_PAD = (contact + 2 * metal1_endcap_over_contact, contact)

MOS_CELLS = ("nmos", "pmos")
TAP_CELLS = ("ptap1", "ntap1")
RESISTOR_CELLS = ("rhigh", "rppd")


def box(width, height):
    return np.array([[-width // 2, -height // 2], [width // 2, height // 2]])


def drawing(layer):
    return [layer, "drawing"]


def centered_template(name, pads):
    """A template of rectangles (layer, width, height) centred on its origin, such as a via."""
    cellname = name
    extent = max(max(width, height) for _, width, height in pads) // 2

    def bbox_func(params=None):
        return np.array([[-extent, -extent], [extent, extent]])

    def pins_func(params=None):
        return {}

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"{layer}_{index}": Rect(xy=box(width, height), layer=drawing(layer))
                    for index, (layer, width, height) in enumerate(pads)}
        return VirtualInstance(xy=np.array([0, 0]), libname=LIBRARY, cellname=cellname, native_elements=elements,
                               shape=shape, pitch=pitch, transform=transform, unit_size=np.array([0, 0]), pins={},
                               name=name, params=params)

    return UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func, name=name)


def pcell_template(kit, cellname, pin_layers):
    """A kit PCell as a laygo2 template. Its bounding box and pins are read from the PCell as drawn.

    pin_layers(params) gives {prefix: layer}; the shapes on the layer become pins prefix0, prefix1, ...
    from the left.
    """

    def bbox_func(params):
        corners = np.array([each for found in kit.shapes(cellname, params).values() for each in found])
        return np.array([[corners[:, 0].min(), corners[:, 1].min()], [corners[:, 2].max(), corners[:, 3].max()]])

    def pins_func(params):
        shapes = kit.shapes(cellname, params)
        pins = {}
        for prefix, layer in pin_layers(params).items():
            for index, (x0, y0, x1, y1) in enumerate(sorted(shapes.get(f"{layer}.drawing", []))):
                name = f"{prefix}{index}"
                pins[name] = Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=drawing(layer), name=name, netname=name)
        return pins

    return ParameterizedInstanceTemplate(libname=PCELL_LIBRARY, cellname=cellname, bbox_func=bbox_func, pins_func=pins_func)


def load_templates(kit):
    templates = TemplateLibrary(name=LIBRARY)

    def add(template):
        libname = template.libname if isinstance(template, ParameterizedInstanceTemplate) else LIBRARY
        templates.append(template)
        # TemplateLibrary.append renames the template's library, and the PCell templates must keep the kit's.
        template.libname = libname

    # Kit PCells
    for cellname in MOS_CELLS:
        add(pcell_template(kit, cellname, lambda params: {"activ": "Activ", "sd": "Metal1", "g": "GatPoly",
                                                          "implant": "pSD"}))
    add(pcell_template(kit, "cmim", lambda params: {"plus": "TopMetal1", "minus": "Metal5"}))
    for cellname in RESISTOR_CELLS:
        add(pcell_template(kit, cellname, lambda params: {"pad": "Metal1", "body": "PolyRes"}))
    for cellname in TAP_CELLS:
        add(pcell_template(kit, cellname, lambda params: {"tap": "Metal1"}))
    add(pcell_template(kit, "via_stack", lambda params: {"bottom": params["b_layer"], "top": params["t_layer"]}))

    # Gate contact and vias
    add(centered_template("gate_contact", [("GatPoly", GATE_POLY_PAD, GATE_POLY_PAD), ("Cont", contact, contact),
                                           ("Metal1", *GATE_M1_PAD)]))
    add(centered_template("via1", [("Metal1", *VIA1_M1_PAD), ("Via1", via1, via1), ("Metal2", *VIA1_M2_PAD)]))
    add(centered_template("via2", [("Metal2", VIA_PAD_LENGTH, VIA_PAD_WIDTH), ("Via2", via, via),
                                   ("Metal3", VIA_PAD_WIDTH, VIA_PAD_LENGTH)]))
    add(centered_template("via3", [("Metal3", VIA_PAD_WIDTH, VIA_PAD_LENGTH), ("Via3", via, via),
                                   ("Metal4", VIA_PAD_LENGTH, VIA_PAD_WIDTH)]))
    return templates


def axis(name, pitch):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[0])


def routing_grid(name, via_template, vertical, horizontal, vertical_pitch):
    """vertical and horizontal: (layer, width, extension beyond the end points)."""
    (vertical_layer, vertical_width, vertical_extension), (horizontal_layer, horizontal_width, horizontal_extension) = \
        vertical, horizontal
    return RoutingGrid(
        name=name, vgrid=axis(f"{name}_x", vertical_pitch), hgrid=axis(f"{name}_y", TRACK),
        vwidth=CircularMapping([vertical_width]), hwidth=CircularMapping([horizontal_width]),
        vextension=CircularMapping([vertical_extension]), hextension=CircularMapping([horizontal_extension]),
        vlayer=CircularMapping([drawing(vertical_layer)], dtype=object),
        hlayer=CircularMapping([drawing(horizontal_layer)], dtype=object),
        pin_vlayer=CircularMapping([[vertical_layer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal_layer, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via_template]], dtype=object), dtype=object),
        primary_grid="vertical")


def load_grids(templates):
    grids = GridLibrary(name=LIBRARY)
    grids.append(PlacementGrid(name="placement", vgrid=axis("placement_x", GRID), hgrid=axis("placement_y", GRID)))

    # Metal1 runs down the transistors' strips, wherever the gate pitch puts them, so its grid is
    # the manufacturing grid across and the Metal2 tracks along.
    metal1 = ("Metal1", metal1_width, VIA1_M1_PAD[1] // 2)
    metal2 = ("Metal2", metal_width, VIA_PAD_LENGTH // 2)
    metal3 = ("Metal3", metal_width, VIA_PAD_LENGTH // 2)
    metal4 = ("Metal4", metal_width, VIA_PAD_LENGTH // 2)
    grids.append(routing_grid("routing_12", templates["via1"], metal1, metal2, GRID))
    grids.append(routing_grid("routing_23", templates["via2"], metal3, metal2, TRACK))
    grids.append(routing_grid("routing_34", templates["via3"], metal3, metal4, TRACK))
    return grids
