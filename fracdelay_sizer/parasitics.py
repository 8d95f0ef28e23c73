"""Wiring capacitance between the nets of an extracted netlist."""

import re
from collections import defaultdict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class ParasiticsError(RuntimeError):
    pass


def net(node):
    """The net that a node belongs to; extraction names a net's other pieces NET__*."""
    return node.split("__")[0].lower()


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ParasiticsError(f"capacitance {text!r} can't be read")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def coupling(path):
    """{frozenset of two nets: farads} over every capacitor card between different nets."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"extracted netlist {path} is missing")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise ParasiticsError(f"extracted netlist {path} is not text: {error}") from None
    found = defaultdict(float)
    cards = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ParasiticsError(f"{path}:{number}: capacitor card {line.strip()!r} has no value")
        try:
            value = farads(fields[3])
        except ParasiticsError as error:
            raise ParasiticsError(f"{path}:{number}: {error}") from None
        cards += 1
        first, second = net(fields[1]), net(fields[2])
        if first != second:
            found[frozenset((first, second))] += value
    if not cards:
        raise ParasiticsError(f"extracted netlist {path} holds no capacitor cards")
    return dict(found)


def between(pairs, first, second):
    return pairs.get(frozenset((first.lower(), second.lower())), 0.0)
