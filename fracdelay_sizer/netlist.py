"""SPICE netlists rendered from sizing results."""

from pathlib import Path

import jinja2

from . import sizing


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


def render(record):
    sizing.check(record)
    return environment().get_template("cell.spice.j2").render(**record)


def render_top(record, cells):
    """A cell made only of instances of other cells, each pin in its cell's port order."""
    for key in ("cell", "ports", "instances"):
        if key not in record:
            raise NetlistError(f"the sizing result of a top cell has no {key}")
    for instance in record["instances"]:
        ports = cells.get(instance.get("cell"))
        if ports is None:
            raise NetlistError(f"{record['cell']}: instance {instance.get('name')} is of cell {instance.get('cell')!r}, "
                               f"which has no sizing result")
        if list(instance.get("pins", {})) != list(ports):
            raise NetlistError(f"{record['cell']}: instance {instance['name']} connects {list(instance.get('pins', {}))}, "
                               f"not the ports {ports} of {instance['cell']}")
        unknown = [net for net in instance["pins"].values() if net not in record["ports"]]
        if unknown:
            raise NetlistError(f"{record['cell']}: instance {instance['name']} uses nets {unknown} that are no port")
    return environment().get_template("top.spice.j2").render(**record)
