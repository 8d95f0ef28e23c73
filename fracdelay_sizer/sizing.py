"""Sizing of the ramp generator and the comparator from the lookup tables, and the sizing result that netlists and
layouts read."""

import json
import math
import re
import tomllib
from pathlib import Path

from scipy.optimize import brentq

from . import kit, lut, noise_terms, paper

BOLTZMANN = 1.380649e-23
# Sizing grid, coarse enough that a small change in a current density moves no netlist
SIZING_GRID_UM = 0.01
# Rounds and tolerance of the finger width read at its own width
FINGER_ROUNDS = 20
FINGER_TOLERANCE_UM = 1e-4
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
# Poly resistors at the typical sheet: ohm/sq, body width over drawn width (um) and end resistance (ohm um), from
# the kit's resistors_mod.lib, where r3_cmc narrows or widens the body a second time by the model's xw
RESISTORS = {"rppd": (260.0, 0.012, 35.0), "rhigh": (1360.0, -0.08, 80.0)}
# Terminals of each device model, in netlist order
MODELS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"), "cap_cmim": ("plus", "minus"),
          "rhigh": ("plus", "minus", "bulk"), "rppd": ("plus", "minus", "bulk")}


class SizingError(RuntimeError):
    pass


def snap(value_um):
    return round(round(value_um / SIZING_GRID_UM) * SIZING_GRID_UM, 2)


def load_inputs(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing inputs {path} are missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing inputs {path} can't be read: {error}") from None


def mim_side_um(capacitance):
    """Side of a square cap_cmim, from its area and perimeter terms."""
    a, b = MIM_AREA_F_PER_UM2, 4 * MIM_PERIMETER_F_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


class Tables:
    """The lookup tables that sizing reads, each loaded once."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.loaded = {}

    def __call__(self, device, corner):
        key = (device, corner.process, float(corner.temp))
        if key not in self.loaded:
            try:
                self.loaded[key] = lut.load(device, corner.process, corner.temp, self.folder)
            except lut.LutError as error:
                raise SizingError(str(error)) from None
        return self.loaded[key]


def saturation_voltage(current, gm):
    """The saturation voltage that the headroom counts, 2 I / gm."""
    return 2 * current / gm


def finger_at(table, gm_id, length_um, vds, vsb, current):
    """Width of a finger that carries current at gm/ID, read at its own width, since the current density follows
    the width. A few rounds of W = I / density(W) settle it."""
    low, high = table.bounds["finger_um"]
    try:
        finger = current / table.design(gm_id, 1.0, length_um, vds, vsb)["id_per_um"]
        for _ in range(FINGER_ROUNDS):
            if not low <= finger <= high:
                raise SizingError(f"{table.name}: a finger for {current:.3g} A at gm/ID {gm_id:g} /V and L {length_um:g} um "
                                  f"would be {finger:.3g} um wide, outside the tables' {low:g} to {high:g} um")
            wider = current / table.design(gm_id, finger, length_um, vds, vsb)["id_per_um"]
            if abs(wider - finger) < FINGER_TOLERANCE_UM:
                return wider
            finger = wider
    except lut.LutError as error:
        raise SizingError(str(error)) from None
    raise SizingError(f"{table.name}: the finger for gm/ID {gm_id:g} /V at L {length_um:g} um does not settle")


def bias_at(table, finger_um, length_um, current, vds=None, vsb=0.0):
    """Operating point of one finger that carries current: VGS, the saturation voltage and the table's quantities.
    Without vds the device is a diode, VDS = VGS."""
    def excess(vgs):
        drain = vgs if vds is None else vds
        return float(table.at(finger_um, length_um, vgs, max(drain, table.bounds["vds"][0]), vsb)["id"]) * finger_um - current

    low, high = table.bounds["vgs"]
    try:
        if excess(high) < 0:
            raise SizingError(f"{table.name}: a {finger_um:g}/{length_um:g} um finger carries less than {current:.3g} A "
                              f"at VGS {high:g} V")
        if excess(low) > 0:
            raise SizingError(f"{table.name}: a {finger_um:g}/{length_um:g} um finger leaks more than {current:.3g} A "
                              f"at VGS {low:g} V")
        vgs = brentq(excess, low, high, xtol=1e-7)
        drain = vgs if vds is None else vds
        values = {name: float(value) for name, value in table.at(finger_um, length_um, vgs, max(drain, table.bounds["vds"][0]), vsb).items()}
    except lut.LutError as error:
        raise SizingError(str(error)) from None
    values = {name: value * finger_um if "/um" in lut.QUANTITIES[name][1] else value for name, value in values.items()}
    return {"vgs": vgs, "vds": drain, "vsb": vsb, **values, "gm_id": values["gm"] / values["id"],
            "vdsat": saturation_voltage(current, values["gm"])}


def apart_pairs(devices, rules):
    """Net pairs whose wires the layout keeps from running side by side, from the sizing inputs: every
    switching net with every net but the supplies and the other switching nets, and each quiet net with
    the nets listed under it."""
    nets = {net for device in devices for net in device["pins"].values()}

    def names(value, where):
        if not isinstance(value, list) or not all(isinstance(net, str) for net in value):
            raise SizingError(f"sizing inputs: {where} must be a list of net names, not {value!r}")
        found = []
        for entry in value:
            # NAME_* stands for the inner nets of resistor NAME's pieces
            matches = (sorted(net for net in nets if re.fullmatch(re.escape(entry[:-1]) + r"\d+", net))
                       if entry.endswith("_*") else [entry] if entry in nets else [])
            if not matches:
                raise SizingError(f"sizing inputs: {where} names {entry}, which no device connects to")
            found += matches
        return found

    for key in ("switching", "supplies", "quiet"):
        if key not in rules:
            raise SizingError(f"sizing inputs: the kept-apart nets lack {key}")
    switching = names(rules["switching"], "switching")
    supplies = names(rules["supplies"], "supplies")
    if not isinstance(rules["quiet"], dict):
        raise SizingError(f"sizing inputs: quiet must be a table of net lists, not {rules['quiet']!r}")
    pairs = [[one, net] for one in switching for net in sorted(nets) if net not in switching + supplies]
    for quiet, others in rules["quiet"].items():
        names([quiet], "quiet")
        pairs += [[quiet, net] for net in names(others, f"quiet.{quiet}")]
    return pairs


def headroom_margin(headroom, saturation, required, where):
    """What is left of the headroom over B once M4 and M3 take their saturation voltages."""
    margin = headroom - saturation
    if margin < required:
        raise SizingError(f"headroom margin {margin:.4f} V is below {required} V at {where}")
    return margin


SOURCE_TERMS = ("filter kT/C", "M4 white", "reference white")
PREDICTED = ("vgs", "vds", "vsb", "id", "gm", "gds", "gm_id", "vdsat", "cgg")


def ramp_noise(bias, corner, units, unit_resistance, filter_resistance, decoupling, ratio, end_v, capacitance):
    """The ramp's noise at B (V rms) term by term at one corner: the filter's kT/C on M4's gate through its Gm/I,
    M4's white noise with r4, the reference M5 with r5 through the filter's pole, and the reset kT/C. T is the
    START-to-B time at the nominal slope."""
    kelvin = corner.temp + 273.15
    source, reference = bias["m4"], bias["m5"]
    r4, r5 = unit_resistance / units, unit_resistance / 2
    gm4, gmb4, sid4 = (units * source[key] for key in ("gm", "gmb", "sid"))
    gm5, gmb5, sid5 = (2 * reference[key] for key in ("gm", "gmb", "sid"))
    current = units * source["id"]
    duration = end_v * capacitance / current
    resistance = 1 / noise_terms.degenerated(gm5, gmb5, r5)
    gate = decoupling + units * source["cgg"]
    pole = noise_terms.filter_pole(filter_resistance, resistance, gate)
    return {
        "filter kT/C": noise_terms.filter_term(end_v, noise_terms.degenerated(gm4, gmb4, r4) / current, kelvin, gate,
                                               filter_resistance, resistance),
        "M4 white": noise_terms.white_term(noise_terms.source_power(sid4, gm4, gmb4, r4, kelvin), duration, capacitance),
        "reference white": noise_terms.reference_term(noise_terms.source_power(sid5, gm5, gmb5, r5, kelvin), ratio,
                                                      duration, capacitance, pole),
        "reset kT/C": noise_terms.ktc_term(kelvin, capacitance),
    }


def check_saturation(biases):
    """Stops where M4, m6 or M3 at B leaves saturation at a corner."""
    for name, entry in biases.items():
        for device, margin in (("M4", entry["m4_margin"]), ("m6", entry["m6_margin"]), ("M3 at B", entry["m3_margin"])):
            if margin < 0:
                raise SizingError(f"{name}: {device} is {-margin * 1000:.3g} mV short of its saturation voltage")


def ramp_bias(tables, corner, choice, bias, source_finger, cascode_finger, reference_finger, unit_current, branch_current,
              end_v):
    """Operating points of M4, M5, M3, m6 and mcd at one corner, and the saturation margins that the bias branch
    leaves them. mcd sets vcas, so V_SD4 = V_shift + V_SG,mcd - V_SG3 and V_SD5 = V_shift + V_SG,mcd - V_SG6, and
    m6's drain is M5's gate, so V_SD6 = V_SG5 - V_SD5. M3 at B keeps V_SD3 = VDD - V_R - V_SD4 - B."""
    pmos = tables("sg13_lv_pmos", corner)
    degeneration, probe = choice["degeneration_v"], choice["vds_probe_v"]
    source = bias_at(pmos, source_finger, choice["source_l_um"], unit_current, probe, degeneration)
    diode = bias_at(pmos, bias["diode_w_um"], bias["diode_l_um"], branch_current, vsb=degeneration + bias["shift_v"])

    def cascode_of(finger):
        drain_source = probe
        for _ in range(FINGER_ROUNDS):
            device = bias_at(pmos, finger, choice["cascode_l_um"], unit_current, probe, degeneration + drain_source)
            settled = bias["shift_v"] + diode["vgs"] - device["vgs"]
            if abs(settled - drain_source) < 1e-5:
                return device, settled
            drain_source = settled
        raise SizingError(f"{corner.name}: the cascode's body bias does not settle")

    cascode, source_vds = cascode_of(cascode_finger)
    reference_cascode, reference_vds = cascode_of(reference_finger)
    reference_cascode_vds = source["vgs"] - reference_vds
    top = corner.vdd - degeneration - source_vds - end_v
    return {"m4": source, "m5": source, "m3": cascode, "m6": reference_cascode, "mcd": diode,
            "m4_vds": source_vds, "m5_vds": reference_vds, "m6_vds": reference_cascode_vds,
            "m4_margin": source_vds - source["vdsat"], "m6_margin": reference_cascode_vds - reference_cascode["vdsat"],
            "m3_margin": top - cascode["vdsat"]}


def mos(name, model, drain, gate, source, bulk, finger_um, fingers, length_um):
    return {"name": name, "model": model, "pins": {"d": drain, "g": gate, "s": source, "b": bulk},
            "w_um": snap(snap(finger_um) * fingers), "l_um": snap(length_um), "ng": fingers}


def resistor_length_um(model, resistance, width_um):
    """Body length of a straight poly resistor of the kit's model at the typical sheet resistance."""
    sheet, width_offset_um, end_ohm_um = RESISTORS[model]
    body = resistance - 2 * end_ohm_um / width_um
    if body <= 0:
        raise SizingError(f"{model} of {resistance:.4g} ohm is shorter than its two ends at {width_um} um wide")
    return body * (width_um + width_offset_um) / sheet


def resistor(name, model, plus, minus, resistance, width_um, longest_um):
    """A resistor as equal straight pieces in series, none longer than longest_um. The inner nets are
    NAME_1, NAME_2 and on; the pieces are NAME, or NAMEa, NAMEb and on where there are several."""
    pieces = 1
    while snap(resistor_length_um(model, resistance / pieces, width_um)) > longest_um:
        pieces += 1
        if pieces > 26:
            raise SizingError(f"resistor {name} needs more than 26 pieces of at most {longest_um} um")
    length = snap(resistor_length_um(model, resistance / pieces, width_um))
    nets = [plus] + [f"{name}_{index}" for index in range(1, pieces)] + [minus]
    names = [name] if pieces == 1 else [name + chr(ord("a") + index) for index in range(pieces)]
    return [{"name": piece, "model": model, "pins": {"plus": nets[index], "minus": nets[index + 1], "bulk": "vss"},
             "w_um": snap(width_um), "l_um": length} for index, piece in enumerate(names)]


def size_ramp(inputs, corners, tables):
    """Device list, reasoning and predicted operating points of the ramp generator; tables is a Tables."""
    missing = [name for name in ("converter", "ramp", "cascode_bias", "end_of_ramp", "apart") if name not in inputs]
    if missing:
        raise SizingError(f"sizing inputs lack the tables {', '.join(missing)}")
    numbers = paper.from_inputs(inputs["converter"])
    choice = inputs["ramp"]
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise SizingError("the corners name no tt")
    for key in ("degeneration_model", "filter_model"):
        if choice[key] not in RESISTORS:
            raise SizingError(f"sizing inputs: {key} {choice[key]!r} is none of {', '.join(RESISTORS)}")
    steps = []

    def step(what, equation, value, unit, reason):
        steps.append({"step": what, "equation": equation, "value": value, "unit": unit, "reason": reason})
        return value

    hottest = max(corner.temp for corner in corners)
    kt = BOLTZMANN * (hottest + 273.15)
    minimum = step("ramp capacitance for kT/C", "C >= k T_max / v_ktc^2", kt / choice["ktc_noise_v"] ** 2, "F",
                   "reset noise of the ramp node within its share of the noise budget")
    slope = numbers.slope_v_per_s
    ratio = step("mirror ratio", "N = ceil(C s / (ibias step)) step",
                 math.ceil(minimum * slope / choice["ibias_a"] / choice["mirror_step"] - 1e-9) * choice["mirror_step"], "",
                 "M5 is two unit fingers and M4 2N of the same unit, so N moves in half steps")
    current = step("ramp current", "I = N ibias", ratio * choice["ibias_a"], "A", "the mirror sets the ramp current")
    total = step("ramp-node capacitance", "C = I / s", current / slope, "F", "the slope of the paper's Section III-A, I = C s")
    mim = step("ramp MIM", "C_mim = C - C_comparator - C_parasitic",
               total - choice["comparator_input_f"] - choice["ramp_parasitic_f"], "F",
               "the comparator, the devices and the wiring make up the rest of the node")

    vdd_min = min(corner.vdd for corner in corners)
    degeneration = choice["degeneration_v"]
    headroom = step("headroom at the lowest supply", "VDD_min - B", vdd_min - numbers.end_v, "V", "the ramp must stay linear up to B at the lowest supply")

    unit_current = choice["ibias_a"] / 2
    units = round(2 * ratio)
    pmos = tables("sg13_lv_pmos", typical)
    bias = inputs["cascode_bias"]
    branch_current = bias["mirror_fingers"] / 2 * choice["ibias_a"]
    source_finger = step("M4 and M5 finger width", "W_unit = (ibias / 2) / (I_D / W)(gm/ID, L, W_unit), tt",
                         finger_at(pmos, choice["source_gm_id"], choice["source_l_um"], choice["vds_probe_v"],
                                   degeneration, unit_current), "um",
                         "each unit carries half the reference current, long for low flicker noise, and at a gm/ID that "
                         "keeps M4's saturation voltage clear of B; the table is read at the finger's own width and at "
                         "VSB = V_R")

    # M3's source sits V_R plus M4's drain-source voltage under vdd, which the bias branch sets from M3's own VGS
    diode = bias_at(pmos, bias["diode_w_um"], bias["diode_l_um"], branch_current, vsb=degeneration + bias["shift_v"])
    source_vds = choice["vds_probe_v"]
    for _ in range(FINGER_ROUNDS):
        cascode_finger = finger_at(pmos, choice["cascode_gm_id"], choice["cascode_l_um"], choice["vds_probe_v"],
                                   degeneration + source_vds, unit_current)
        cascode = bias_at(pmos, cascode_finger, choice["cascode_l_um"], unit_current, choice["vds_probe_v"],
                          degeneration + source_vds)
        settled = bias["shift_v"] + diode["vgs"] - cascode["vgs"]
        if abs(settled - source_vds) < 1e-5:
            break
        source_vds = settled
    else:
        raise SizingError("M4's drain-source voltage and M3's body bias do not settle")
    cascode_finger = step("M3 and M6 finger width", "W_unit = (ibias / 2) / (I_D / W)(gm/ID, L, W_unit), tt",
                          cascode_finger, "um",
                          "weak inversion keeps the cascode's saturation voltage small; read at VSB = V_R + V_SD4, with "
                          "V_SD4 = V_shift + V_SG,mcd - V_SG3 from the bias branch")
    reference_cascode_finger = step("M6 finger width", "W_6 = fraction W_unit",
                                    choice["reference_cascode_fraction"] * cascode_finger, "um",
                                    "a narrower cascode puts M5's drain a little higher than M4's, which leaves m6 a "
                                    "margin over its saturation voltage where M5's gate-source voltage is smallest (fast, hot)")

    # Operating points at every corner, each device at its own current
    biases = {corner.name: ramp_bias(tables, corner, choice, bias, snap(source_finger), snap(cascode_finger),
                                     snap(reference_cascode_finger), unit_current, branch_current, numbers.end_v)
              for corner in corners}
    at_tt = biases[typical.name]
    needed = step("saturation voltages", "2 I / gm3 + 2 I / gm4 at the tables' bias, tt",
                  at_tt["m3"]["vdsat"] + at_tt["m4"]["vdsat"], "V", "M4 and M3 in series must both stay saturated")
    margins = {name: vdd - numbers.end_v - degeneration - entry["m3"]["vdsat"] - entry["m4"]["vdsat"]
               for (name, entry), vdd in zip(biases.items(), (corner.vdd for corner in corners))}
    least = min(margins, key=margins.get)
    step("headroom margin", "VDD - B - V_R - 2 I / gm3 - 2 I / gm4, least over the corners",
         headroom_margin(margins[least], 0.0, choice["headroom_margin_v"], least), "V",
         "what is left for the reset switch and for process spread once the degeneration drop V_R is taken")
    check_saturation(biases)
    step("least saturation margins", "V_SD - 2 I / gm of M4, m6 and M3 at B, least over the corners",
         min(min(entry["m4_margin"], entry["m6_margin"], entry["m3_margin"]) for entry in biases.values()), "V",
         "the bias branch sets M4's and M5's drain-source voltages from the gate-source voltages of mcd, M3 and m6, so "
         "each corner is read from its own tables")
    step("source transconductance over current", "Gm / I = (gm/ID) / (1 + (gm/ID) V_R)",
         choice["source_gm_id"] / (1 + choice["source_gm_id"] * degeneration), "1/V",
         "a noise voltage on M4's gate moves the slope by this fraction per volt, and M4's own noise falls with it")

    unit_resistance = step("degeneration per unit", "R_unit = V_R / (ibias / 2)", degeneration / unit_current, "ohm",
                           "M4, M5 and mcp are made of units and each unit's source sits V_R under vdd, so the mirror "
                           "ratio holds")
    end = inputs["end_of_ramp"]
    branch = step("cascode bias branch", "I_cas = (mirror fingers / 2) ibias", branch_current, "A",
                  "a branch of its own, so that the ramp's displacement current through M3's gate never reaches the mirror's "
                  "gate node, which the bias filter integrates")
    diode_resistance = step("cascode bias resistor", "R_d = (V_R + V_shift) / I_cas", (degeneration + bias["shift_v"]) / branch,
                            "ohm", "the same V_R over mcd's source as over M4's, so M4's drain-source voltage does not "
                            "follow the resistors' corner, plus a shift that sets M4's margin over its saturation voltage")
    decoupling = choice["decoupling_f"]
    filter_resistance = step("bias filter resistor", "R_f = 1 / (2 pi f_p C_2)",
                             1 / (2 * math.pi * choice["filter_pole_hz"] * decoupling), "ohm",
                             "M5's noise reaches M4 only below the pole, which M4's gate capacitance lowers further, and "
                             "with the reference's resistance its time constant of about 2 us sets the wake-up, about "
                             "17 us (tt) to 23 us (ss_cold) after the supply starts to rise (Ramp wake-up after power-up)")

    # Noise at B, term by term at every corner, from the tables' operating points
    noise = {corner.name: ramp_noise(biases[corner.name], corner, units, unit_resistance, filter_resistance, decoupling,
                                     ratio, numbers.end_v, total) for corner in corners}
    for name, terms in noise.items():
        source = math.sqrt(sum(terms[term] ** 2 for term in SOURCE_TERMS))
        if source > choice["noise_share_v"]:
            largest = max(SOURCE_TERMS, key=terms.get)
            raise SizingError(f"{name}: the ramp's noise at B, {source * 1e3:.3f} mV, passes its share of "
                              f"{choice['noise_share_v'] * 1e3:g} mV; the largest term is {largest}, "
                              f"{terms[largest] * 1e3:.3f} mV")
        if terms["reset kT/C"] > choice["ktc_noise_v"]:
            raise SizingError(f"{name}: the reset kT/C, {terms['reset kT/C'] * 1e3:.4f} mV, passes its share of "
                              f"{choice['ktc_noise_v'] * 1e3:g} mV")
    worst = max(noise, key=lambda name: math.hypot(*(noise[name][term] for term in SOURCE_TERMS)))
    step("ramp noise at B, worst corner", "sqrt(filter^2 + M4^2 + reference^2), white parts",
         math.sqrt(sum(noise[worst][term] ** 2 for term in SOURCE_TERMS)), "V",
         f"at {worst}: filter kT/C through M4's Gm/I, M4's white noise with r4 and the filtered reference, within the "
         "ramp's share; the flicker parts are left out, so the noise bench reads more")

    mim_side = step("ramp MIM side", "square cap_cmim", snap(mim_side_um(mim)), "um", "square, from 1.5 fF/um2 and 40 aF/um")
    decoupling_side = step("decoupling MIM side", "square cap_cmim", snap(mim_side_um(decoupling)), "um",
                           "holds the filtered gate of M4 against vdd, and its kT/C sets the filter's noise")
    cascode_decoupling_side = step("cascode bias decoupling side", "square cap_cmim",
                                   snap(mim_side_um(bias["decoupling_f"])), "um", "holds vcas while the ramp moves M3's drain")

    model, width, longest = choice["degeneration_model"], choice["resistor_w_um"], choice["resistor_longest_um"]
    devices = [
        mos("m5", "sg13_lv_pmos", "x5", "ibias", "s5", "vdd", source_finger, 2, choice["source_l_um"]),
        *resistor("r5", model, "vdd", "s5", unit_resistance / 2, width, longest),
        mos("m6", "sg13_lv_pmos", "ibias", "vcas", "x5", "vdd", reference_cascode_finger, 2, choice["cascode_l_um"]),
        mos("m4", "sg13_lv_pmos", "x", "vbf", "s4", "vdd", source_finger, units, choice["source_l_um"]),
        *resistor("r4", model, "vdd", "s4", unit_resistance / units, width, longest),
        mos("m3", "sg13_lv_pmos", "ramp", "vcas", "x", "vdd", cascode_finger, units, choice["cascode_l_um"]),
        *resistor("rf", choice["filter_model"], "ibias", "vbf", filter_resistance, width, longest),
        mos("mcp", "sg13_lv_pmos", "vnb", "ibias", "sc", "vdd", source_finger, bias["mirror_fingers"], choice["source_l_um"]),
        *resistor("rc", model, "vdd", "sc", unit_resistance / bias["mirror_fingers"], width, longest),
        mos("mcn", "sg13_lv_nmos", "vnb", "vnb", "vss", "vss", bias["sink_w_um"], 1, bias["sink_l_um"]),
        mos("mcs", "sg13_lv_nmos", "vcas", "vnb", "vss", "vss", bias["sink_w_um"], 1, bias["sink_l_um"]),
        *resistor("rd", model, "vdd", "sd", diode_resistance, width, longest),
        mos("mcd", "sg13_lv_pmos", "vcas", "vcas", "sd", "vdd", bias["diode_w_um"], 1, bias["diode_l_um"]),
        # end of the ramp: a pair compares the ramp with x5, a copy of M3's source, and switches in the dump
        mos("mna", "sg13_lv_nmos", "det_n", "ramp", "tail", "vss", end["pair_w_um"], 1, end["pair_l_um"]),
        mos("mnb", "sg13_lv_nmos", "load", "x5", "tail", "vss", end["pair_w_um"], 1, end["pair_l_um"]),
        mos("mnt", "sg13_lv_nmos", "tail", "vnb", "vss", "vss", end["tail_w_um"], 1, end["tail_l_um"]),
        mos("mpa", "sg13_lv_pmos", "load", "load", "vdd", "vdd", end["load_w_um"], 1, end["load_l_um"]),
        mos("mpb", "sg13_lv_pmos", "det_n", "load", "vdd", "vdd", end["mirror_w_um"], 1, end["mirror_l_um"]),
        mos("mdp", "sg13_lv_pmos", "det", "det_n", "vdd", "vdd", end["stage_w_um"], 1, end["stage_l_um"]),
        mos("mdk", "sg13_lv_nmos", "det", "vnb", "vss", "vss", end["sink_w_um"], 1, end["sink_l_um"]),
        # mpb's few nA would take hundreds of ns to lift det_n after a dump, so every reset phase clears both nodes
        mos("mdc", "sg13_lv_pmos", "det_n", "start", "vdd", "vdd", end["clear_w_um"], 1, end["clear_l_um"]),
        mos("mdr", "sg13_lv_nmos", "det", "start_b", "vss", "vss", end["clear_w_um"], 1, end["clear_l_um"]),
        mos("msw", "sg13_lv_nmos", "dump", "det", "vss", "vss", end["switch_w_um"], 1, end["switch_l_um"]),
        # the dump device is a copy of the cascode, so the cascode's source sits where it does in reset
        mos("mdump", "sg13_lv_pmos", "dump", "vcas", "x", "vdd", cascode_finger, units, choice["cascode_l_um"]),
        mos("m2", "sg13_lv_nmos", "ramp", "start_b", "vss", "vss", choice["reset_w_um"], 1, choice["reset_l_um"]),
        mos("mip", "sg13_lv_pmos", "start_b", "start", "vdd", "vdd", choice["inverter_p_w_um"], 1, choice["inverter_l_um"]),
        mos("min", "sg13_lv_nmos", "start_b", "start", "vss", "vss", choice["inverter_n_w_um"], 1, choice["inverter_l_um"]),
        {"name": "c1", "model": "cap_cmim", "pins": {"plus": "ramp", "minus": "vss"}, "w_um": mim_side, "l_um": mim_side},
        {"name": "c2", "model": "cap_cmim", "pins": {"plus": "vbf", "minus": "vdd"}, "w_um": decoupling_side, "l_um": decoupling_side},
        {"name": "c3", "model": "cap_cmim", "pins": {"plus": "vcas", "minus": "vdd"},
         "w_um": cascode_decoupling_side, "l_um": cascode_decoupling_side},
    ]
    return {
        "cell": "vtc_ramp",
        "ports": ["vdd", "vss", "ibias", "start", "ramp"],
        "devices": devices,
        "apart": apart_pairs(devices, inputs["apart"]),
        "numbers": numbers.table(),
        "predicted": {"current_a": current, "capacitance_f": total, "slope_v_per_us": slope * 1e-6,
                      "headroom_v": headroom, "saturation_v": needed,
                      "noise_mv": 1e3 * math.sqrt(sum(noise[typical.name][term] ** 2 for term in SOURCE_TERMS))},
        "corners": {name: {"devices": {device: {key: entry[device][key] for key in PREDICTED}
                                       for device in ("m4", "m5", "m3", "m6", "mcd")},
                           "margins_v": {device: entry[f"{device}_margin"] for device in ("m4", "m6", "m3")},
                           "noise_mv": {term: 1e3 * value for term, value in noise[name].items()}}
                    for name, entry in biases.items()},
        "steps": steps,
    }


def size_comparator(inputs, ramp, tables, corners):
    """Device list and reasoning of the folded comparator, biased from a copy of the ramp's reference finger, with
    its input window checked at both ends at every corner; tables is a Tables."""
    if "comparator" not in inputs:
        raise SizingError("sizing inputs lack the table comparator")
    choice = inputs["comparator"]
    steps = []

    def step(what, equation, value, unit, reason):
        steps.append({"step": what, "equation": equation, "value": value, "unit": unit, "reason": reason})
        return value

    reference = next((device for device in ramp["devices"] if device["name"] == "m5"), None)
    degeneration = next((entry["value"] for entry in ramp.get("steps", []) if entry["step"] == "degeneration per unit"), None)
    if reference is None or degeneration is None:
        raise SizingError("the ramp's sizing result has no reference m5 or no degeneration per unit")
    for key in ("diode_fingers", "tail_fingers", "gate_fingers", "stage_units", "pair_fingers"):
        value = choice[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"[comparator] {key} must be a whole number of at least 1, got {value!r}")
    if choice["fold_v"] <= 0:
        raise SizingError(f"[comparator] fold_v must be positive, got {choice['fold_v']!r}")

    unit = step("bias unit", "I_u = ibias / 2", inputs["ramp"]["ibias_a"] / 2, "A",
                "mb is one finger of M5 over the same degeneration, so it carries what one finger of M5 carries")
    finger = unit / choice["diode_fingers"]
    tail = step("tail current", "I_t = fingers I_u / diode fingers", choice["tail_fingers"] * finger, "A",
                "the pair runs in weak inversion at I_t / 2 a side, and the top of the window at ss_cold sets how much")
    gate = step("common-gate current at balance", "I_c = fingers I_u / diode fingers", choice["gate_fingers"] * finger, "A",
                "above I_t / 2, so that the ramp's common-gate device still conducts while the pair carries the whole tail")
    if gate <= tail / 2:
        raise SizingError(f"the common-gate current {gate:.3g} A is no more than half the tail {tail:.3g} A, so a common-gate "
                          f"device would turn off before every crossing")
    sink = step("fold sink current", "I_R = I_c + I_t / 2", gate + tail / 2, "A", "each fold node's resistor takes both")
    sink_resistance = step("fold sink resistor", "R_s = V_F / I_R", choice["fold_v"] / sink, "ohm",
                           "holds the pair's drains at V_F, low enough that the pair stays saturated with A on its gates "
                           "at the hot corners")
    bias_resistance = step("common-gate bias resistor", "R_b = V_F / I_c", choice["fold_v"] / gate, "ohm",
                           "mcb over R_b is a copy of a common-gate device over its sink at balance, so the fold nodes sit "
                           "at V_F at every corner")
    stage = step("common-source current", "I_cs = units I_u", choice["stage_units"] * unit, "A",
                 "the sink that pulls x low once the mirror lifts dv past the stage's trip point")
    stage_w = step("common-source width", "W_cs = W_mirror I_cs / I_c", choice["mirror_w_um"] * stage / gate, "um",
                   "at the mirror's current density, so dv trips where dr sits and the trip offset stays small")

    width, longest = inputs["ramp"]["resistor_w_um"], inputs["ramp"]["resistor_longest_um"]
    model = inputs["ramp"]["degeneration_model"]
    p_finger = choice["bias_p_w_um"] / choice["diode_fingers"]
    pair_finger = choice["pair_w_um"] / choice["pair_fingers"]

    # Window at both ends at every corner, each side of the pair at half the tail current that the bias mirrors
    # deliver at the tables' bias
    numbers = paper.from_inputs(inputs["converter"])
    window = {corner.name: comparator_window(tables, corner, choice, snap(pair_finger), snap(p_finger), unit,
                                             numbers.start_v, numbers.end_v) for corner in corners}
    for name, entry in window.items():
        for end, margin in (("A", entry["bottom_v"]), ("B", entry["top_v"])):
            if margin < 0:
                device = "the pair" if end == "A" else "the tail"
                raise SizingError(f"{name}: no window at {end}, {device} is {-margin * 1000:.1f} mV short of its "
                                  f"saturation voltage")
    bottom = min(window, key=lambda name: window[name]["bottom_v"])
    top = min(window, key=lambda name: window[name]["top_v"])
    step("window at A", "A + V_SG,pair - V_F - 2 I / gm of the pair, least over the corners", window[bottom]["bottom_v"],
         "V", f"at {bottom}: the pair stays saturated with A on its gates")
    step("window at B", "VDD - B - V_SG,pair - 2 I / gm of the tail, least over the corners", window[top]["top_v"], "V",
         f"at {top}: the tail stays saturated with B on the pair's gates")
    typical = next(corner for corner in corners if corner.name == "tt")
    step("bias mirror gain", "I(mnp) / I(mnb) at the tables' bias, tt", window[typical.name]["gain"], "",
         "mnp's drain sits at vdd less mpd's gate-source voltage and mnb's at its own gate, so the weak-inversion "
         "mirror carries more than the unit it copies")
    step("tail current at the tables' bias", "I_t at mid-span, tt", window[typical.name]["tail_a"], "A",
         "mt copies mpd's current at the drain-source voltage that the pair leaves it")
    pair_gm = step("pair transconductance", "gm = (gm/ID) I_t / 2 of mr at the tables' bias, mid-span, tt",
                   window[typical.name]["middle"]["gm"] * choice["pair_fingers"], "S",
                   "each input device at half the tail current at the crossing")
    devices = [
        mos("mb", "sg13_lv_pmos", "vbn", "ibias", "sb", "vdd", reference["w_um"] / reference["ng"], 1, reference["l_um"]),
        *resistor("rb", model, "vdd", "sb", degeneration, width, longest),
        mos("mnb", "sg13_lv_nmos", "vbn", "vbn", "vss", "vss", choice["bias_n_w_um"], 1, choice["bias_n_l_um"]),
        mos("mnp", "sg13_lv_nmos", "vbp", "vbn", "vss", "vss", choice["bias_n_w_um"], 1, choice["bias_n_l_um"]),
        mos("mpd", "sg13_lv_pmos", "vbp", "vbp", "vdd", "vdd", p_finger, choice["diode_fingers"], choice["bias_p_l_um"]),
        mos("mt", "sg13_lv_pmos", "tail", "vbp", "vdd", "vdd", p_finger, choice["tail_fingers"], choice["bias_p_l_um"]),
        # the pair's n-well is its common source
        mos("mr", "sg13_lv_pmos", "fr", "ramp", "tail", "tail", pair_finger, choice["pair_fingers"], choice["pair_l_um"]),
        mos("mv", "sg13_lv_pmos", "fv", "vin", "tail", "tail", pair_finger, choice["pair_fingers"], choice["pair_l_um"]),
        *resistor("rr", model, "fr", "vss", sink_resistance, choice["sink_w_um"], longest),
        *resistor("rv", model, "fv", "vss", sink_resistance, choice["sink_w_um"], longest),
        mos("mpb", "sg13_lv_pmos", "vb", "vbp", "vdd", "vdd", p_finger, choice["gate_fingers"], choice["bias_p_l_um"]),
        mos("mcb", "sg13_lv_nmos", "vb", "vb", "fb", "vss", choice["gate_w_um"], 1, choice["gate_l_um"]),
        *resistor("rcb", model, "fb", "vss", bias_resistance, choice["sink_w_um"], longest),
        mos("mcr", "sg13_lv_nmos", "dr", "vb", "fr", "vss", choice["gate_w_um"], 1, choice["gate_l_um"]),
        mos("mcv", "sg13_lv_nmos", "dv", "vb", "fv", "vss", choice["gate_w_um"], 1, choice["gate_l_um"]),
        mos("mlr", "sg13_lv_pmos", "dr", "dr", "vdd", "vdd", choice["mirror_w_um"], 1, choice["mirror_l_um"]),
        mos("mlv", "sg13_lv_pmos", "dv", "dr", "vdd", "vdd", choice["mirror_w_um"], 1, choice["mirror_l_um"]),
        mos("mcs", "sg13_lv_pmos", "x", "dv", "vdd", "vdd", stage_w, 1, choice["mirror_l_um"]),
        mos("mcl", "sg13_lv_nmos", "x", "vbn", "vss", "vss", choice["bias_n_w_um"], choice["stage_units"], choice["bias_n_l_um"]),
        mos("mip", "sg13_lv_pmos", "stop", "x", "vdd", "vdd", choice["inverter_p_w_um"], 1, choice["inverter_l_um"]),
        mos("min", "sg13_lv_nmos", "stop", "x", "vss", "vss", choice["inverter_n_w_um"], 1, choice["inverter_l_um"]),
    ]
    return {
        "cell": "vtc_comparator",
        "ports": ["vdd", "vss", "ibias", "vin", "ramp", "stop"],
        "devices": devices,
        "predicted": {"tail_a": tail, "gate_a": gate, "sink_a": sink, "stage_a": stage,
                      "supply_a": 2 * unit + 2 * sink + gate + stage, "pair_gm_s": pair_gm},
        "corners": {name: {"window_v": {"A": entry["bottom_v"], "B": entry["top_v"]},
                           "mirror_gain": entry["gain"], "tail_a": entry["tail_a"],
                           "devices": {"mr at A": {key: entry["pair"][key] for key in PREDICTED},
                                       "mr": {key: entry["middle"][key] for key in PREDICTED},
                                       "mt at B": {key: entry["tail"][key] for key in PREDICTED}}}
                    for name, entry in window.items()},
        "steps": steps,
    }


def comparator_window(tables, corner, choice, pair_finger, tail_finger, unit, low, high):
    """What the pair and the tail keep over their saturation voltages at the two ends of the input range, with each
    side of the pair at half the tail current. mnb copies the bias unit into mnp, whose drain sits on the diode mpd,
    and mt copies mpd at the drain-source voltage that the pair leaves it. The pair's n-well is its source, so its
    VSB is 0. Also the pair at mid-span, for its transconductance."""
    nmos, pmos = tables("sg13_lv_nmos", corner), tables("sg13_lv_pmos", corner)
    diode = bias_at(nmos, choice["bias_n_w_um"], choice["bias_n_l_um"], unit)
    mirrored = unit
    for _ in range(FINGER_ROUNDS):
        reference = bias_at(pmos, tail_finger, choice["bias_p_l_um"], mirrored / choice["diode_fingers"])
        drain = max(corner.vdd - reference["vgs"], nmos.bounds["vds"][0])
        try:
            settled = float(nmos.at(choice["bias_n_w_um"], choice["bias_n_l_um"], diode["vgs"], drain)["id"]) * choice["bias_n_w_um"]
        except lut.LutError as error:
            raise SizingError(str(error)) from None
        if abs(settled - mirrored) < 1e-6 * unit:
            break
        mirrored = settled
    else:
        raise SizingError(f"{corner.name}: the comparator's bias mirror does not settle")

    def at_level(level):
        tail = choice["tail_fingers"] * mirrored / choice["diode_fingers"]
        for _ in range(FINGER_ROUNDS):
            pair = bias_at(pmos, pair_finger, choice["pair_l_um"], tail / 2 / choice["pair_fingers"],
                           max(level - choice["fold_v"], 0.05), 0.0)
            source_drain = max(corner.vdd - level - pair["vgs"], pmos.bounds["vds"][0])
            try:
                settled = choice["tail_fingers"] * tail_finger * float(
                    pmos.at(tail_finger, choice["bias_p_l_um"], reference["vgs"], source_drain)["id"])
            except lut.LutError as error:
                raise SizingError(str(error)) from None
            if abs(settled - tail) < 1e-6 * tail:
                break
            tail = settled
        side = tail / 2 / choice["pair_fingers"]
        pair = bias_at(pmos, pair_finger, choice["pair_l_um"], side, max(level + pair["vgs"] - choice["fold_v"], 0.05), 0.0)
        tail_device = bias_at(pmos, tail_finger, choice["bias_p_l_um"], tail / choice["tail_fingers"],
                              max(corner.vdd - level - pair["vgs"], pmos.bounds["vds"][0]), 0.0)
        return pair, tail_device, tail

    pair_low, _, _ = at_level(low)
    pair_high, tail_high, _ = at_level(high)
    middle, _, tail_middle = at_level((low + high) / 2)
    return {"pair": pair_low, "tail": tail_high, "middle": middle, "gain": mirrored / unit, "tail_a": tail_middle,
            "bottom_v": low + pair_low["vgs"] - choice["fold_v"] - pair_low["vdsat"],
            "top_v": corner.vdd - high - pair_high["vgs"] - tail_high["vdsat"]}


def converter(ramp, comparator):
    """The converter vtc: the ramp generator and the comparator, with the ports of the architecture."""
    return {
        "cell": "vtc",
        "ports": ["vdd", "vss", "ibias", "vin", "start", "stop", "ramp"],
        "instances": [
            {"name": "ramp", "cell": ramp["cell"], "pins": {port: port for port in ramp["ports"]}},
            {"name": "comparator", "cell": comparator["cell"], "pins": {port: port for port in comparator["ports"]}},
        ],
    }


def write(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")


def check(record, source="sizing result"):
    """Refuses a record that a netlist or a layout could not be drawn from."""
    if not isinstance(record, dict):
        raise SizingError(f"{source} is no JSON object")
    for key in ("cell", "ports", "devices"):
        if key not in record:
            raise SizingError(f"{source} has no {key}")
    if not isinstance(record["ports"], list) or not all(isinstance(port, str) for port in record["ports"]):
        raise SizingError(f"{source}: ports must be a list of names")
    if not isinstance(record["devices"], list) or not record["devices"]:
        raise SizingError(f"{source}: devices must be a list with at least one device")

    # Rhi.a and Rppd.a, the narrowest bodies
    narrowest_resistor_um = 0.5
    names = set()
    for index, device in enumerate(record["devices"]):
        label = device.get("name", f"number {index + 1}") if isinstance(device, dict) else f"number {index + 1}"
        try:
            if not isinstance(device["name"], str) or not device["name"]:
                raise TypeError("name")
            terminals = MODELS.get(device["model"])
            if terminals is None:
                raise SizingError(f"{source}: device {label} has model {device['model']!r}, which the tool does not know")
            if set(device["pins"]) != set(terminals) or not all(isinstance(net, str) for net in device["pins"].values()):
                raise SizingError(f"{source}: device {label} needs pins {', '.join(terminals)}, each on a net name")
            sizes = [float(device["w_um"]), float(device["l_um"])]
            fingers = device["ng"] if device["model"].startswith("sg13_lv_") else 1
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SizingError(f"{source}: device {label} has a missing or garbled entry {error}") from None
        if (not all(math.isfinite(size) and size > 0 for size in sizes) or isinstance(fingers, bool)
                or not isinstance(fingers, int) or fingers < 1):
            raise SizingError(f"{source}: device {label} has a size out of range")
        if device["model"] in RESISTORS:
            if "ng" in device:
                raise SizingError(f"{source}: resistor {label} has fingers, but a resistor is one straight body")
            if sizes[0] < narrowest_resistor_um:
                rule = "Rhi.a" if device["model"] == "rhigh" else "Rppd.a"
                raise SizingError(f"{source}: resistor {label} is {sizes[0]:g} um wide, under the {narrowest_resistor_um} um "
                                  f"of {rule}")
        if label in names:
            raise SizingError(f"{source}: device name {label} appears twice")
        names.add(label)

    nets = {net for device in record["devices"] for net in device["pins"].values()}
    pairs = record.get("apart", [])
    if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 and
                                              all(isinstance(net, str) for net in pair) and pair[0] != pair[1]
                                              for pair in pairs):
        raise SizingError(f"{source}: apart must be a list of pairs of two different net names, not {json.dumps(pairs)}")
    for pair in pairs:
        for net in pair:
            if net not in nets:
                raise SizingError(f"{source}: apart pair {pair} names net {net}, which no device of the cell connects to")


def read(path, cell=None):
    """The sizing result at path, checked; cell, where given, must be the one it sizes."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing result {path} is missing; run make size")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"sizing result {path} can't be read: {error}") from None
    check(record, f"sizing result {path}")
    if cell is not None and record["cell"] != cell:
        raise SizingError(f"sizing result {path} is for cell {record['cell']}, not {cell}")
    return record
