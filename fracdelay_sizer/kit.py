"""Access to the IHP SG13G2 kit under PDK_ROOT."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def root(kit=KIT):
    """The kit's folder, checked for the ngspice models that every step needs."""
    if kit != KIT:
        raise KitError(f"kit {kit} is not supported; this tool knows only {KIT}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = Path(pdk_root, kit)
    if not folder.is_dir():
        raise KitError(f"PDK_ROOT={pdk_root} holds no {kit} folder")
    if not models(folder).is_dir() or not spiceinit(folder).is_file():
        raise KitError(f"{folder} has no ngspice models or .spiceinit under libs.tech/ngspice")
    return folder


def models(folder):
    return folder / "libs.tech" / "ngspice" / "models"


def spiceinit(folder):
    return folder / "libs.tech" / "ngspice" / ".spiceinit"


def model_lines(corner, folder=None):
    """The .lib cards that load the devices this project uses at one corner."""
    folder = models(folder or root())
    return [
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
        f".lib {folder}/cornerRES.lib res_{corner.res}",
    ]


def corners(limits_path):
    """The specification's corners, read from a locked limits file."""
    path = Path(limits_path)
    if not path.is_file():
        raise KitError(f"limits file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {path} can't be read: {error}") from None
    if table.get("kit") != KIT:
        raise KitError(f"limits file {path} names kit {table.get('kit')!r}, not {KIT}")
    entries = table.get("corner", [])
    if not entries:
        raise KitError(f"limits file {path} lists no [[corner]]")

    found = []
    for entry in entries:
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as error:
            raise KitError(f"limits file {path}: a corner lacks {error.args[0]}") from None
    return found
