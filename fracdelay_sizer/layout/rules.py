"""SG13G2 layout rules from sg13g2_rules.yaml, and lengths in nm."""

from pathlib import Path

import yaml

RULES = yaml.safe_load((Path(__file__).parent / "sg13g2_rules.yaml").read_text())


def nm(value_um):
    """A length in um as whole nm, the database unit of the generator."""
    return int(round(value_um * 1000))


# Manufacturing grid
GRID = nm(0.005)


def rule(name):
    return nm(RULES[name])


def snap_up(value, step):
    return -(-value // step) * step
