"""SPICE netlists rendered from sizing results."""

from pathlib import Path

import jinja2

MODELS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"), "cap_cmim": ("plus", "minus")}


class NetlistError(RuntimeError):
    pass


def um(value):
    text = f"{value:.2f}".rstrip("0").rstrip(".")
    return f"{text}u"


def environment():
    loader = jinja2.FileSystemLoader(Path(__file__).parent / "templates")
    env = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.filters["um"] = um
    return env


def check(record):
    for device in record["devices"]:
        pins = MODELS.get(device.get("model"))
        if pins is None:
            raise NetlistError(f"{record['cell']}: device {device.get('name')} has unknown model {device.get('model')!r}")
        if set(device.get("pins", {})) != set(pins):
            raise NetlistError(f"{record['cell']}: device {device['name']} needs pins {', '.join(pins)}")
        for key in ("w_um", "l_um"):
            if not device.get(key, 0) > 0:
                raise NetlistError(f"{record['cell']}: device {device['name']} has no positive {key}")


def render(record):
    check(record)
    return environment().get_template("cell.spice.j2").render(**record)
