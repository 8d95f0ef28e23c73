"""gm/ID sizing tool and generators for the fracdelay ADC front end on IHP SG13G2."""

from pathlib import Path

__version__ = "0.1.0"

# Build root, relative to the project's root
BUILD = Path("build")
