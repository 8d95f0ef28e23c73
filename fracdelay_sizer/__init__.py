"""gm/ID sizing tool and generators for the fracdelay ADC front end on IHP SG13G2."""

__version__ = "0.1.0"
