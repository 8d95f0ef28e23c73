"""The converter's numbers, derived from the primary inputs by the PPM ADC paper's equations."""

import math
from dataclasses import dataclass


class InputError(ValueError):
    pass


PRIMARY = ("fclk_hz", "start_divider", "counter_bits", "stages", "span_v")


@dataclass(frozen=True)
class Numbers:
    fclk_hz: float
    start_divider: int
    counter_bits: int
    stages: int
    span_v: float

    @property
    def tclk_s(self):
        return 1.0 / self.fclk_hz

    @property
    def sample_rate_hz(self):
        return self.fclk_hz / self.start_divider

    @property
    def coarse_range_s(self):
        return 2 ** self.counter_bits * self.tclk_s

    @property
    def fine_lsb_s(self):
        # the delay line spans two clock periods
        return 2 * self.tclk_s / self.stages

    @property
    def slope_v_per_s(self):
        return self.span_v / self.coarse_range_s

    @property
    def start_v(self):
        # A sits five clock periods into the ramp, so the span starts on a clock edge
        return self.slope_v_per_s * 5 * self.tclk_s

    @property
    def end_v(self):
        return self.start_v + self.span_v

    @property
    def resolution_bits(self):
        return resolution_bits(self.end_v - self.start_v, self.slope_v_per_s, self.fine_lsb_s)

    @property
    def ramp_time_s(self):
        """START high time, half the sample period."""
        return 0.5 / self.sample_rate_hz

    def table(self):
        return {
            "fclk_mhz": self.fclk_hz / 1e6,
            "tclk_ns": self.tclk_s * 1e9,
            "sample_rate_msps": self.sample_rate_hz / 1e6,
            "coarse_range_ns": self.coarse_range_s * 1e9,
            "fine_lsb_ps": self.fine_lsb_s * 1e12,
            "span_mv": self.span_v * 1e3,
            "slope_v_per_us": self.slope_v_per_s * 1e-6,
            "start_mv": self.start_v * 1e3,
            "end_mv": self.end_v * 1e3,
            "resolution_bits": self.resolution_bits,
        }


def resolution_bits(span_v, slope_v_per_s, lsb_s):
    """Equation (1) of the PPM ADC paper, N = log2((B - A) / (s t_b))."""
    for name, value in (("span", span_v), ("slope", slope_v_per_s), ("fine LSB", lsb_s)):
        if not value > 0:
            raise InputError(f"{name} must be positive, got {value}")
    return math.log2(span_v / (slope_v_per_s * lsb_s))


def whole_bits(bits):
    """Whole bits that equation (1) grants, with a small tolerance for rounding in the inputs."""
    return math.floor(bits + 1e-9)


def from_inputs(inputs):
    """Numbers from a mapping of the primary inputs, such as the [converter] table of sizing/vtc.toml."""
    missing = [name for name in PRIMARY if name not in inputs]
    if missing:
        raise InputError(f"primary inputs missing: {', '.join(missing)}")
    unknown = sorted(set(inputs) - set(PRIMARY))
    if unknown:
        raise InputError(f"unknown primary inputs: {', '.join(unknown)}")

    values = {}
    for name in PRIMARY:
        value = inputs[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"primary input {name} must be a number, got {value!r}")
        if value <= 0:
            raise InputError(f"primary input {name} must be positive, got {value}")
        values[name] = value
    for name in ("start_divider", "counter_bits", "stages"):
        if values[name] != int(values[name]):
            raise InputError(f"primary input {name} must be a whole number, got {values[name]}")
        values[name] = int(values[name])
    return Numbers(**values)
