"""gm/ID sizing tool and generators for the fracdelay ADC front end on IHP SG13G2."""

from pathlib import Path

__version__ = "0.1.0"

# Every step writes under this folder, relative to the project's root, where make and CI run
BUILD = Path("build")
