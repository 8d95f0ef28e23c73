"""Nets of a generated GDS, traced through the metal stack with klayout.db."""

import klayout.db as db

# (layer, datatype) of SG13G2's metals and vias, Metal1 to TopMetal1
METAL_STACK = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIA_STACK = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
METAL4_TEXT = (50, 25)


def read_nets(gds, names):
    """{net: [region on each layer of METAL_STACK]}, nets named by their Metal4 port labels."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [extractor.make_layer(layout.layer(*number)) for number in METAL_STACK]
    vias = [extractor.make_layer(layout.layer(*number)) for number in VIA_STACK]
    labels = extractor.make_text_layer(layout.layer(*METAL4_TEXT))
    for metal in metals:
        extractor.connect(metal)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        extractor.connect(lower, via)
        extractor.connect(via, upper)
    extractor.connect(metals[3], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    return {name: [extractor.shapes_of_net(circuit.net_by_name(name), metal, True) for metal in metals]
            for name in names}
