"""The ramp current's noise held at B, device by device and part by part, with the main terms against hand values
from the operating point."""

import argparse
import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np

from fracdelay_sizer import benches, kit, ngspice, noise, paper, sizing
from fracdelay_sizer.noise_terms import (degenerated, filter_pole, filter_term, ktc_term, reference_term, source_power,
                                         white_term)

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# kit cards of rhigh and cap_cmim
SHEET_OHM = {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
END_OHM_UM = 80.0
WIDTH_LOSS_UM = 0.08
RESISTOR_TC1 = -2300e-6
RESISTOR_TC2 = 2.1e-6
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18
AREA_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
CAPACITOR_TC1 = 3.6e-6
CAPACITOR_TC2 = 2e-9

LEVELS = ("b", "mid", "a")
DEVICES = ("m3", "m4", "m5", "m6")
QUANTITIES = ("gm", "gmb", "ids", "sid", "cigid", "cgg")
NODES = {"vdd": "v_dd", "s4": "xdut.s4", "s5": "xdut.s5", "ibias": "ibias", "vbf": "xdut.vbf", "x": "xdut.x"}
LOWEST_RATIO, HIGHEST_RATIO = 0.8, 1.25
SUM_TOLERANCE = 0.01
KTC_TOLERANCE = 1e-6
CARD_TOLERANCE = 0.01
PROBE_V = 1e-3
PROBE_HZ = 1e3
SHOWN_PART = 0.01
KTC = "ramp reset kT/C, against the bench"

GROUPS = (
    ("filter", "the filter rf and c2"),
    ("source", "M4 with r4"),
    ("reference", "the reference M5 with r5 and m6"),
    ("cascode", "the cascode M3"),
    ("bias", "the cascode bias branch"),
    ("rest", "the rest"),
)

TERMS_DECK = """noise terms of vtc_ramp at {name}, ramp held at {level}
{models}
.temp {temp}
.param vdd={vdd}
.include {params}
.include {netlist}
vdd v_dd 0 {{vdd}}
ib ibias 0 dc {{ibias_a}} ac 1
vstart start 0 {{vdd}}
cin ramp 0 {{c_comparator}}
vhold hold 0 {{{hold}}}
vsense hold ramp 0
fsense 0 out vsense 1
rsense out 0 1 noisy=0
xdut v_dd 0 ibias start ramp vtc_ramp
.control
set num_threads=1
set numdgt=10
op
{lets}
print {names}
noise v(out) ib dec 20 1 10g 1
setplot noise1
set filetype=ascii
write spectra.raw
.endc
.end
"""

PARTS_DECK = """filter and decoupling of vtc_ramp at {name}
{models}
.temp {temp}
.subckt filter ibias vbf vss
{pieces}
.ends filter
.subckt decoupling vbf vdd
{capacitor}
.ends decoupling
vfa fa 0 {high}
vfb fb 0 {low}
xf fa fb 0 filter
vc cp 0 dc 0 ac 1
xc cp 0 decoupling
.control
set num_threads=1
set numdgt=10
op
let r_filter = {step} / (-i(vfa))
print r_filter
ac lin 1 {frequency} {frequency}
let c_decoupling = imag(-i(vc)) / (2 * pi * {frequency})
print c_decoupling
.endc
.end
"""


class TermsError(RuntimeError):
    pass


def kit_resistance(length_um, width_um, res="typ", temperature_c=27.0):
    """rhigh from its card: sheet over the effective width, two end resistances, and the temperature terms."""
    delta = temperature_c - 27
    nominal = SHEET_OHM[res] * length_um / (width_um - WIDTH_LOSS_UM) + 2 * END_OHM_UM / width_um
    return nominal * (1 + RESISTOR_TC1 * delta + RESISTOR_TC2 * delta ** 2)


def kit_capacitance(width_um, length_um, cap="typ", temperature_c=27.0):
    """cap_cmim from its card, whose corner factor scales the area part only."""
    delta = temperature_c - 27
    nominal = AREA_FACTOR[cap] * AREA_F_PER_UM2 * width_um * length_um + PERIMETER_F_PER_UM * 2 * (width_um + length_um)
    return nominal * (1 + CAPACITOR_TC1 * delta + CAPACITOR_TC2 * delta ** 2)


def ratio(hand, simulated):
    return hand / simulated if simulated > 0 else math.inf


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


# ngspice output

def read_ascii_raw(path):
    """Names and values of a real ASCII raw file. ngspice writes a device's flicker vector twice under one name,
    zeros first and then the values, so a repeated name keeps its later vector once the earlier one is all zero."""
    path = Path(path)
    if not path.is_file():
        raise TermsError(f"raw file {path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real":
        raise TermsError(f"raw file {path} is not a real ASCII raw file (flags {header.get('Flags')!r})")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise TermsError(f"raw file {path} has no readable variable or point count") from None

    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split("\t")
        if len(fields) < 4 or fields[1] != str(number):
            raise TermsError(f"raw file {path}: variable line {number} is garbled: {line!r}")
        names.append(fields[2])
    body = lines[index + 1 + count:]
    if len(names) != count or not body or body[0] != "Values:":
        raise TermsError(f"raw file {path} lists {len(names)} of {count} variables and then no values")

    tokens = " ".join(body[1:]).split()
    if len(tokens) != points * (count + 1):
        raise TermsError(f"raw file {path} holds {len(tokens)} numbers, not {points} points of {count} values")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise TermsError(f"raw file {path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise TermsError(f"raw file {path} numbers its points out of order")
    if not np.all(np.isfinite(table)):
        raise TermsError(f"raw file {path} holds values that are not finite")

    vectors = {}
    for name, column in zip(names, table[:, 1:].T):
        if name in vectors and np.any(vectors[name] != 0):
            raise TermsError(f"raw file {path} holds two vectors {name} with values, and either may be the right one")
        vectors[name] = column
    return vectors


def device_label(name):
    """Instance name inside the cell, m4 for n.xdut.xm4.nsg13_lv_pmos."""
    match = re.fullmatch(r"[a-z]\.xdut\.x(\w+)\.[\w.]+", name)
    if match is None:
        raise TermsError(f"noise source {name!r} is not a device of the cell")
    return match[1]


def part_label(part):
    return part.replace(" resistance", "").replace(" parasitic", "").removesuffix(" noise")


def breakdown(vectors):
    """Frequency, total density and for each device its density and its parts' densities, all in A/sqrt(Hz)."""
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise TermsError(f"noise breakdown has no {name}")
    sources = sorted(name.removeprefix("onoise_") for name in vectors
                     if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = [source for source in sources if not any(source.startswith(other + "_") for other in sources)]
    if not totals:
        raise TermsError("noise breakdown lists no device")

    devices = {}
    for total in totals:
        label = device_label(total)
        if label in devices:
            raise TermsError(f"noise breakdown lists device {label} twice")
        parts = {part_label(source[len(total) + 1:]): vectors["onoise_" + source]
                 for source in sources if source.startswith(total + "_")}
        density = vectors["onoise_" + total]
        summed = np.sqrt(sum(part ** 2 for part in parts.values())) if parts else density
        if not np.allclose(summed, density, rtol=1e-6, atol=0):
            raise TermsError(f"the parts of {label} do not add up to its total")
        devices[label] = (density, parts)

    spectrum = vectors["onoise_spectrum"]
    summed = np.sqrt(sum(density ** 2 for density, _ in devices.values()))
    if not np.allclose(summed, spectrum, rtol=1e-6, atol=0):
        raise TermsError("the devices do not add up to onoise_spectrum")
    return vectors["frequency"], spectrum, devices


def integrate(frequency, density, duration, capacitance):
    """integrated_rms, with a part that is zero everywhere taken as zero."""
    if np.all(density == 0):
        return 0.0
    return noise.integrated_rms(frequency, density, duration, capacitance)


def pieces(terms, name):
    """The device of a name, or the pieces in series that the netlist draws for it (r5a, r5b for r5)."""
    return sorted(device for device in terms if re.fullmatch(rf"{name}[a-z]?", device))


def group_of(device):
    if device.startswith("rf") or device == "c2":
        return "filter"
    if device == "m4" or device.startswith("r4"):
        return "source"
    if device in ("m5", "m6") or device.startswith("r5"):
        return "reference"
    if device == "m3":
        return "cascode"
    if device.startswith(("rc", "rd", "mc")) or device == "c3":
        return "bias"
    return "rest"


# netlist

def cell_instances(text):
    """Instance cards of the vtc_ramp subcircuit as (name, nodes, model, parameters text)."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    inside = False
    found = []
    for card in cards:
        words = card.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "vtc_ramp":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise TermsError(f"netlist card {card!r} is garbled")
            found.append((words[0].lower(), plain[:-1], plain[-1], card))
    if not found:
        raise TermsError("netlist holds no subcircuit vtc_ramp with instances")
    return found


def size(card, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", card)
    if match is None:
        raise TermsError(f"netlist card {card!r} gives no {key} in um")
    return float(match[1])


def filter_parts(text):
    """The filter pieces from ibias to vbf in order, and the decoupling MIM on vbf."""
    instances = cell_instances(text)
    candidates = [instance for instance in instances if instance[0].startswith("xrf") and instance[2] == "rhigh"]
    chain, node = [], "ibias"
    while node != "vbf":
        step = [piece for piece in candidates if piece[1][0] == node and piece not in chain]
        if len(step) != 1:
            raise TermsError(f"the rhigh pieces xrf* do not form one chain from ibias to vbf (stuck at {node})")
        chain.append(step[0])
        node = step[0][1][1]
    if len(chain) != len(candidates):
        raise TermsError("some rhigh pieces xrf* lie off the chain from ibias to vbf")
    capacitors = [instance for instance in instances if instance[2] == "cap_cmim" and instance[1] == ["vbf", "vdd"]]
    if len(capacitors) != 1:
        raise TermsError(f"netlist holds {len(capacitors)} cap_cmim from vbf to vdd, not one")
    return chain, capacitors[0]


# runs

def run_bench(corner, netlist, params, folder, inputs):
    bench = (ROOT / "benches" / "vtc" / "noise.sp").read_text()
    deck = "\n".join([f"* noise bench of vtc_ramp at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp}",
                      f".param vdd={corner.vdd}", f".include {params}", f".include {netlist}", bench])
    ngspice.run(deck, folder, "bench")
    return noise.ramp_noise(folder, inputs, corner.temp)


def run_terms(corner, netlist, params, folder, level):
    hold = {"b": "v_b", "mid": "(v_a + v_b) / 2", "a": "v_a"}[level]
    lets, names = [], []
    for device in DEVICES:
        for quantity in QUANTITIES:
            lets.append(f"let {device}_{quantity} = @n.xdut.x{device}.nsg13_lv_pmos[{quantity}]")
            names.append(f"{device}_{quantity}")
    for name, node in NODES.items():
        lets.append(f"let v_{name} = v({node})")
        names.append(f"v_{name}")
    deck = TERMS_DECK.format(name=corner.name, level=level, models="\n".join(kit.model_lines(corner)),
                             temp=corner.temp, vdd=corner.vdd, params=params, netlist=netlist, hold=hold,
                             lets="\n".join(lets), names=" ".join(names))
    figures = ngspice.run(deck, folder, "terms")
    missing = [name for name in names if name not in figures]
    if missing:
        raise TermsError(f"{corner.name}, {level}: ngspice printed no {', '.join(missing)}")
    return figures, breakdown(read_ascii_raw(folder / "spectra.raw"))


def run_parts(corner, text, folder, middle):
    chain, capacitor = filter_parts(text)
    deck = PARTS_DECK.format(name=corner.name, models="\n".join(kit.model_lines(corner)), temp=corner.temp,
                             pieces="\n".join(piece[3] for piece in chain), capacitor=capacitor[3],
                             high=middle + PROBE_V / 2, low=middle - PROBE_V / 2, step=PROBE_V, frequency=PROBE_HZ)
    figures = ngspice.run(deck, folder, "parts")
    for name in ("r_filter", "c_decoupling"):
        if not (name in figures and math.isfinite(figures[name]) and figures[name] > 0):
            raise TermsError(f"{corner.name}: the filter deck gave no positive {name}")
    kit_r = sum(kit_resistance(size(piece[3], "l"), size(piece[3], "w"), corner.res, corner.temp) for piece in chain)
    kit_c = kit_capacitance(size(capacitor[3], "w"), size(capacitor[3], "l"), corner.cap, corner.temp)
    for name, measured, card in (("filter resistance", figures["r_filter"], kit_r),
                                 ("decoupling capacitance", figures["c_decoupling"], kit_c)):
        if not abs(measured / card - 1) <= CARD_TOLERANCE:
            raise TermsError(f"{corner.name}: the {name} {measured:.6g} misses its card's {card:.6g} by more than "
                             f"{CARD_TOLERANCE:.0%}")
    return figures["r_filter"], figures["c_decoupling"], kit_r, kit_c


# per corner

def level_terms(frequency, devices, duration, capacitance):
    """Each device's term and its parts' terms in V."""
    terms = {}
    for device, (density, parts) in devices.items():
        terms[device] = (integrate(frequency, density, duration, capacitance),
                         {part: integrate(frequency, values, duration, capacitance) for part, values in parts.items()})
    return terms


def hand_values(op, bench, resistance_filter, capacitance_decoupling, level, ibias, temperature_c, terms):
    """(name, hand value, .noise value) of each main term at B, in V."""
    kelvin = temperature_c + ZERO_CELSIUS
    duration = bench["start_to_b_ns"] * 1e-9
    capacitance = bench["capacitance_pf"] * 1e-12
    current = bench["ramp_current_ua"] * 1e-6

    r4 = (op["v_vdd"] - op["v_s4"]) / op["m4_ids"]
    r5 = (op["v_vdd"] - op["v_s5"]) / op["m5_ids"]
    gm4 = degenerated(op["m4_gm"], op["m4_gmb"], r4)
    gm5 = degenerated(op["m5_gm"], op["m5_gmb"], r5)
    r_reference = 1 / gm5
    c_vbf = capacitance_decoupling + op["m4_cgg"]
    pole = filter_pole(resistance_filter, r_reference, c_vbf)
    mirror = current / ibias

    def simulated(name, parts):
        """Root sum of squares of some parts over a device, or over the pieces of a resistor (r5a, r5b)."""
        devices = pieces(terms, name)
        if not devices or any(part not in terms[device][1] for device in devices for part in parts):
            raise TermsError(f"the noise breakdown lacks {name} or one of its parts {', '.join(parts)}")
        return root_sum_square(terms[device][1][part] for device in devices for part in parts)

    # PSP hands the part c_igid^2 of sid to its igig source, which reaches the drain through the correlation, so
    # sid is matched by idid and igig together.
    thermal = ("body thermal", "end 1 thermal", "end 2 thermal")
    m4_white = white_term(source_power(op["m4_sid"], op["m4_gm"], op["m4_gmb"], r4, kelvin), duration, capacitance)
    m5_white = reference_term(source_power(op["m5_sid"], op["m5_gm"], op["m5_gmb"], r5, kelvin), mirror, duration,
                              capacitance, pole)
    values = [
        ("filter kT/C through M4, against the rf pieces",
         filter_term(level, gm4 / current, kelvin, c_vbf, resistance_filter, r_reference),
         root_sum_square(term for device, (term, _) in terms.items() if device.startswith("rf"))),
        ("M4 white with r4, against M4's idid and r4's thermal parts",
         m4_white, root_sum_square([simulated("m4", ["idid"]), simulated("r4", thermal)])),
        ("M4 white with r4, against M4's idid and igig and r4's thermal parts",
         m4_white, root_sum_square([simulated("m4", ["idid", "igig"]), simulated("r4", thermal)])),
        ("reference white, against M5's idid and r5's thermal parts",
         m5_white, root_sum_square([simulated("m5", ["idid"]), simulated("r5", thermal)])),
        ("reference white, against M5's idid and igig and r5's thermal parts",
         m5_white, root_sum_square([simulated("m5", ["idid", "igig"]), simulated("r5", thermal)])),
        (KTC, ktc_term(kelvin, capacitance), bench["ktc_rms_mv"] * 1e-3),
    ]
    details = {"r4_kohm": r4 * 1e-3, "r5_kohm": r5 * 1e-3, "gm4_eff_us": gm4 * 1e6, "gm5_eff_us": gm5 * 1e6,
               "gm4_over_gm5": gm4 / gm5, "mirror_ratio": mirror, "r_reference_kohm": r_reference * 1e-3,
               "c_vbf_pf": c_vbf * 1e12, "m4_cgg_pf": op["m4_cgg"] * 1e12, "filter_pole_khz": pole * 1e-3,
               "m4_cigid": op["m4_cigid"], "m5_cigid": op["m5_cigid"],
               "vbf_over_ibias_uv": (op["v_vbf"] - op["v_ibias"]) * 1e6}
    return values, details


def corner_run(corner, netlist, inputs, folder, levels):
    params = folder / "params.spice"
    folder.mkdir(parents=True, exist_ok=True)
    params.write_text(benches.render(inputs))
    values = benches.timing(inputs)

    bench = run_bench(corner, netlist, params, folder / "bench", inputs)
    capacitance = bench["capacitance_pf"] * 1e-12
    result = {"bench": bench, "levels": {}}
    for level in levels:
        op, (frequency, spectrum, devices) = run_terms(corner, netlist, params, folder / f"terms_{level}", level)
        duration = bench[f"start_to_{level}_ns"] * 1e-9
        result["levels"][level] = {
            "op": op,
            "terms": level_terms(frequency, devices, duration, capacitance),
            "whole": integrate(frequency, spectrum, duration, capacitance),
        }
        if level == "b":
            middle = (op["v_ibias"] + op["v_vbf"]) / 2
            resistance, decoupling, kit_r, kit_c = run_parts(corner, netlist.read_text(), folder / "parts", middle)
            hands, details = hand_values(op, bench, resistance, decoupling, values["v_b"], values["ibias_a"],
                                         corner.temp, result["levels"]["b"]["terms"])
            details.update(r_filter_kohm=resistance * 1e-3, r_filter_kit_kohm=kit_r * 1e-3,
                           c2_pf=decoupling * 1e12, c2_kit_pf=kit_c * 1e12)
            result["hands"], result["details"] = hands, details
    return result


# printing

def kind_of(part):
    if "flicker" in part or "1/f" in part or "1overf" in part:
        return "flicker"
    if part in ("idid", "igig", "ididedge"):
        return "channel_thermal"
    if "thermal" in part:
        return "resistor_thermal"
    return "other"


def kinds(terms):
    """Root sum of squares of the parts of every device by kind: flicker (and the resistors' 1/f), channel thermal,
    resistor thermal and the rest (gate leakage shot noise, junctions, gate resistance)."""
    found = {"flicker": [], "channel_thermal": [], "resistor_thermal": [], "other": []}
    for _, parts in terms.values():
        for part, value in parts.items():
            found[kind_of(part)].append(value)
    return {kind: root_sum_square(values) for kind, values in found.items()}


def device_rows(terms):
    return sorted(terms.items(), key=lambda item: -item[1][0])


def print_level(corner, level, entry, bench):
    terms = entry["terms"]
    print(f"\n{corner.name}, ramp held at {level}\n")
    print("| Device | Group | Term (mV) | Share of power (%) | Parts (mV) |")
    print("|---|---|---|---|---|")
    power = sum(term ** 2 for term, _ in terms.values())
    for device, (term, parts) in device_rows(terms):
        shown = ", ".join(f"{part} {value * 1e3:.4f}" for part, value in sorted(parts.items(), key=lambda p: -p[1])
                          if value > SHOWN_PART * term)
        print(f"| {device} | {group_of(device)} | {term * 1e3:.4f} | {100 * term ** 2 / power:.2f} | {shown} |")
    rss = math.sqrt(power)
    figure = bench[{"b": "ramp_rms_mv", "mid": "ramp_mid_rms_mv", "a": "ramp_a_rms_mv"}[level]]
    print()
    print(f"{corner.name}_{level}_rss_mv = {rss * 1e3:.6g}")
    print(f"{corner.name}_{level}_spectrum_mv = {entry['whole'] * 1e3:.6g}")
    print(f"{corner.name}_{level}_bench_mv = {figure:.6g}")
    print(f"{corner.name}_{level}_start_to_level_ns = {bench[f'start_to_{level}_ns']:.6g}")
    for kind, value in kinds(terms).items():
        print(f"{corner.name}_{level}_{kind}_mv = {value * 1e3:.6g}")
    return rss * 1e3, figure


def print_hands(corner, result, judged):
    print(f"\n{corner.name}, hand values at B\n")
    for name, value in result["details"].items():
        print(f"{corner.name}_{name} = {value:.6g}")
    bench = result["bench"]
    for name in ("start_to_b_ns", "capacitance_pf", "ramp_current_ua"):
        print(f"{corner.name}_{name} = {bench[name]:.6g}")
    print()
    print("| Term | Hand (mV) | .noise (mV) | Ratio | Judged |")
    print("|---|---|---|---|---|")
    for name, hand, simulated in result["hands"]:
        print(f"| {name} | {hand * 1e3:.4f} | {simulated * 1e3:.4f} | {ratio(hand, simulated):.3f} | "
              f"{'yes' if judged else 'no'} |")


def print_summary(results, level):
    names = [corner.name for corner in results]
    print(f"\nterms at {level} by corner (mV)\n")
    print("| Group | Device | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))
    for group, title in GROUPS:
        members = sorted({device for result in results.values() for device in result["levels"][level]["terms"]
                          if group_of(device) == group},
                         key=lambda device: -next(iter(results.values()))["levels"][level]["terms"][device][0])
        cells = [root_sum_square(result["levels"][level]["terms"][device][0] for device in members)
                 for result in results.values()]
        print(f"| {title} | all | " + " | ".join(f"{cell * 1e3:.4f}" for cell in cells) + " |")
        for device in members:
            cells = [result["levels"][level]["terms"][device][0] for result in results.values()]
            print(f"| | {device} | " + " | ".join(f"{cell * 1e3:.4f}" for cell in cells) + " |")
    cells = [root_sum_square(term for term, _ in result["levels"][level]["terms"].values())
             for result in results.values()]
    print("| root sum of squares | | " + " | ".join(f"{cell * 1e3:.4f}" for cell in cells) + " |")
    figure = {"b": "ramp_rms_mv", "mid": "ramp_mid_rms_mv", "a": "ramp_a_rms_mv"}[level]
    print("| bench | | " + " | ".join(f"{result['bench'][figure]:.4f}" for result in results.values()) + " |")


def sum_failure(corner, level, rss_mv, figure_mv):
    """A message when the terms' root sum of squares misses the bench's figure by more than the tolerance."""
    if figure_mv > 0 and abs(rss_mv / figure_mv - 1) <= SUM_TOLERANCE:
        return None
    return (f"{corner}, {level}: the terms' root sum of squares {rss_mv:.4g} mV misses the bench's {figure_mv:.4g} mV "
            f"by more than {SUM_TOLERANCE:.0%}")


def hand_failures(corner, hands):
    """Messages for the hand values out of range; the 20 % is judged at tt only, the reset kT/C everywhere."""
    failures = []
    for term, hand, simulated in hands:
        quotient = ratio(hand, simulated)
        if term == KTC:
            if not abs(quotient - 1) <= KTC_TOLERANCE:
                failures.append(f"{corner}: the reset kT/C {hand * 1e3:.6g} mV differs from the bench's "
                                f"{simulated * 1e3:.6g} mV")
        elif corner == "tt" and not LOWEST_RATIO <= quotient <= HIGHEST_RATIO:
            failures.append(f"tt: {term}, hand over .noise is {quotient:.3f}, "
                            f"outside {LOWEST_RATIO} to {HIGHEST_RATIO}")
    return failures


def print_hand_summary(results):
    names = [corner.name for corner in results]
    print("\nhand over .noise at B by corner, hand and .noise in mV\n")
    print("| Term | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for index, (term, _, _) in enumerate(next(iter(results.values()))["hands"]):
        cells = [result["hands"][index] for result in results.values()]
        print(f"| {term} | " + " | ".join(f"{ratio(hand, simulated):.3f} ({hand * 1e3:.4f} / {simulated * 1e3:.4f})"
                                        for _, hand, simulated in cells) + " |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="a corner of the specification, tt by default; repeatable")
    parser.add_argument("--cell", default=str(ROOT / "cells" / "vtc_ramp" / "vtc_ramp.spice"))
    parser.add_argument("--levels", default="b", help="comma-separated levels out of b, mid and a")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "runs" / "ramp-noise"))
    arguments = parser.parse_args(argv)

    levels = [level.strip() for level in arguments.levels.split(",")]
    if "b" not in levels or any(level not in LEVELS for level in levels):
        print(f"error: levels {arguments.levels!r} must include b and be out of {', '.join(LEVELS)}", file=sys.stderr)
        return 1
    netlist = Path(arguments.cell).resolve()
    if not netlist.is_file():
        print(f"error: netlist {netlist} is missing", file=sys.stderr)
        return 1

    # Every corner runs one copy, so an edit of the netlist during the run can't mix two circuits.
    text = netlist.read_text()
    workdir = Path(arguments.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cell = workdir / "cell.spice"
    cell.write_text(text)
    print(f"netlist {netlist}, sha256 {hashlib.sha256(text.encode()).hexdigest()}")

    failures = []
    results = {}
    try:
        inputs = sizing.load_inputs(ROOT / "sizing" / "vtc.toml")
        known = {corner.name: corner for corner in kit.corners(ROOT / "signoff" / "vtc.limits.toml")}
        wanted = arguments.corner or ["tt"]
        unknown = [name for name in wanted if name not in known]
        if unknown:
            raise TermsError(f"corner {', '.join(unknown)} is not one of {', '.join(known)}")
        for name in wanted:
            corner = known[name]
            result = corner_run(corner, cell, inputs, workdir / name, levels)
            results[corner] = result
            for level in levels:
                failures.append(sum_failure(name, level, *print_level(corner, level, result["levels"][level],
                                                                      result["bench"])))
            print_hands(corner, result, name == "tt")
            failures += hand_failures(name, result["hands"])
    except (TermsError, noise.NoiseError, ngspice.SimulationError, kit.KitError, sizing.SizingError,
            paper.InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if len(results) > 1:
        for level in levels:
            print_summary(results, level)
        print_hand_summary(results)
    failures = [failure for failure in failures if failure]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
