"""klayout.db back end for laygo2 designs, since laygo2's own GDS export loses PCells, pins and scale."""

import numpy as np

from .kit import PCELL_LIBRARY, LayoutError


def to_layout(design, kit, cellname):
    """The design as a klayout.db layout with one top cell, in nm."""
    db = kit.db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cellname)

    def layer(name, purpose):
        key = f"{name}.{purpose}"
        if key not in kit.layers:
            raise LayoutError(f"the kit has no layer {key}")
        return layout.layer(*kit.layers[key])

    def draw(rect, offset):
        (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0) + offset
        box = db.Box(int(x0 - rect.hextension), int(y0 - rect.vextension), int(x1 + rect.hextension), int(y1 + rect.vextension))
        top.shapes(layer(*rect.layer)).insert(box)

    if design.paths or design.texts:
        raise LayoutError(f"{cellname}: paths and free texts are not supported by the GDS back end")

    # Kit PCells with the parameters their templates were given. The transistors, MIM capacitors and
    # taps are drawn here by the kit through klayout.db, since laygo2 can only refer to them.
    variants = {}
    for instance in design.instances.values():
        if instance.libname != PCELL_LIBRARY or instance.transform != "R0":
            raise LayoutError(f"{cellname}: instance {instance.name} of {instance.libname}/{instance.cellname} "
                              f"in {instance.transform} is not supported")
        key = (instance.cellname, tuple(sorted(instance.params.items())))
        if key not in variants:
            variants[key] = kit.pcell(layout, instance.cellname, instance.params).cell_index()
        x, y = (int(value) for value in instance.xy)
        top.insert(db.CellInstArray(variants[key], db.Trans(x, y)))

    # Vias and contacts
    for virtual in design.virtual_instances.values():
        for element in virtual.native_elements.values():
            draw(element, np.asarray(virtual.xy))

    for rect in design.rects.values():
        draw(rect, np.zeros(2, dtype=int))

    # Ports: a pin shape and a label on the metal's text purpose
    for pin in design.pins.values():
        name = pin.layer[0]
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        top.shapes(layer(name, "pin")).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))
        top.shapes(layer(name, "text")).insert(db.Text(pin.netname, db.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2))))

    return layout, top


def write_gds(design, kit, path, cellname):
    """Writes the design to path and returns its bounding box in um."""
    layout, top = to_layout(design, kit, cellname)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return top.dbbox()
