"""Hand formulas of the ramp's noise at B, term by term, which the sizing predicts from the tables and the noise
terms study holds against .noise."""

import math

BOLTZMANN = 1.380649e-23


def degenerated(gm, gmb, resistance):
    """Transconductance of a device with a source resistor and its body on the far end of it."""
    return gm / (1 + (gm + gmb) * resistance)


def source_power(sid, gm, gmb, resistance, kelvin):
    """Drain noise current (A^2/Hz) of a device with its channel noise sid and its source resistor's thermal noise."""
    loop = (gm + gmb) * resistance
    return (sid + 4 * BOLTZMANN * kelvin / resistance * loop ** 2) / (1 + loop) ** 2


def white_term(power, duration, capacitance):
    """Ramp noise (V) of a white current noise integrated for a duration, sqrt(S T / 2) / C."""
    return math.sqrt(power * duration / 2) / capacitance


def filter_term(level, gm_over_current, kelvin, capacitance, r_filter, r_reference):
    """Ramp noise (V) at a level from the filter resistor's kT/C on M4's gate, with the reference's resistance in the
    loop."""
    return level * gm_over_current * math.sqrt(BOLTZMANN * kelvin / capacitance * r_filter / (r_filter + r_reference))


def filter_pole(r_filter, r_reference, capacitance):
    return 1 / (2 * math.pi * (r_filter + r_reference) * capacitance)


def reference_term(power, mirror, duration, capacitance, pole):
    """Ramp noise (V) of the reference's white noise, mirrored with a ratio through a one-pole filter far below 1/T."""
    return mirror * math.sqrt(power * math.pi / 2 * pole) * duration / capacitance


def ktc_term(kelvin, capacitance):
    return math.sqrt(BOLTZMANN * kelvin / capacitance)
