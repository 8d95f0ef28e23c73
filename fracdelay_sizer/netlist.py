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
