"""The SG13G2 kit's KLayout PCells (library SG13_dev), loaded through klayout.db."""

import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .. import BUILD
from .. import kit as package_kit

KIT_NAME = package_kit.KIT
PCELL_LIBRARY = "SG13_dev"


class LayoutError(RuntimeError):
    pass


class Kit:
    def __init__(self, folder):
        import klayout.db as db

        self.db = db
        self.folder = folder
        self.layers = read_layer_map(folder / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
        self.names = {number: name for name, number in self.layers.items()}
        self.scratch = db.Layout()
        self.scratch.dbu = 0.001
        self.probed = {}

    def pcell(self, layout, cellname, params):
        cell = layout.create_cell(cellname, PCELL_LIBRARY, params)
        if cell is None:
            raise LayoutError(f"{PCELL_LIBRARY} has no PCell {cellname}")
        return cell

    def shapes(self, cellname, params):
        """{layer name: [(x0, y0, x1, y1) in nm]} of one PCell variant, merged, relative to its origin."""
        key = (cellname, tuple(sorted(params.items())))
        if key not in self.probed:
            cell = self.pcell(self.scratch, cellname, params)
            found = {}
            for index in self.scratch.layer_indexes():
                info = self.scratch.get_info(index)
                region = self.db.Region(cell.begin_shapes_rec(index))
                if region.is_empty():
                    continue
                name = self.names.get((info.layer, info.datatype), info.name)
                boxes = [polygon.bbox() for polygon in region.merged().each()]
                found[name] = sorted((box.left, box.bottom, box.right, box.top) for box in boxes)
            self.probed[key] = found
        return self.probed[key]


def read_layer_map(path):
    """{'Metal1.drawing': (8, 0), ...} from the kit's layer properties."""
    layers = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def kit_folder(name=KIT_NAME):
    try:
        folder = package_kit.root(name)
    except package_kit.KitError as error:
        raise LayoutError(str(error)) from None
    python = folder / "libs.tech" / "klayout" / "python"
    if not (python / "sg13g2_pycell_lib" / "__init__.py").is_file():
        raise LayoutError(f"{folder} has no KLayout PCells ({python} is missing)")
    return folder


_loaded = {}


def load_kit(name=KIT_NAME, build=BUILD):
    """The kit, with its PCell library registered in this process. Checks PDK_ROOT on every call."""
    folder = kit_folder(name)
    if folder in _loaded:
        return _loaded[folder]
    if _loaded:
        raise LayoutError(f"this process already loaded the PCells of {next(iter(_loaded))}")

    # KLAYOUT selects the KLayout parameter set of the PCells. The kit is writable on our machines,
    # so compiled files go under build/ instead of beside its sources.
    os.environ["KLAYOUT"] = "1"
    build = Path(build).resolve()
    cache = build / "pycache"
    os.environ["PYTHONPYCACHEPREFIX"] = str(cache)
    sys.pycache_prefix = str(cache)

    python = folder / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The library preprocesses its sources into fixed file names in the temporary folder and deletes
    # them after import, so two processes loading it at once would trip over each other.
    # It also reads sys.stdin.encoding, which fails when the process has no standard input.
    build.mkdir(parents=True, exist_ok=True)
    if sys.stdin is None:
        sys.stdin = open(os.devnull)
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(dir=build) as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved

    kit = Kit(folder)
    _loaded[folder] = kit
    return kit
