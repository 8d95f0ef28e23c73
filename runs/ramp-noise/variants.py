"""Netlists of the circuits tried on the way to the low-noise ramp generator, written to runs/ramp-noise/attempts/.

Each attempt changes the first cut of vtc_ramp (cells/vtc_ramp/vtc_ramp.spice at commit 40d6a82) by a few devices.
The sizes are the ones simulated, including the resistor lengths, which come from an early formula for the kit's
bodies (rhigh narrowed by 0.04 um and rppd widened by 0.006 um, half of what the models do), so the resistors of
these attempts are 1 to 10 % above their nominal value. The final circuit is the one that `make size` writes.
"""

import argparse
import math
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent

# name: (pins, polarity, total width, length, fingers) of the first cut, with the source nodes split off
FIRST_CUT = dict(
    m5=("x5 ibias s5 vdd", "p", 6.22, 4, 2), m6=("ibias vcas x5 vdd", "p", 7.22, 0.5, 2),
    m4=("x vbf s4 vdd", "p", 21.77, 4, 7), m3=("ramp vcas x vdd", "p", 25.27, 0.5, 7),
    mf=("ibias vss vbf vdd", "p", 0.3, 40, 1), mcp=("vnb ibias sc vdd", "p", 3.11, 4, 1),
    mcn=("vnb vnb vss vss", "n", 2, 2, 1), mcs=("vdet vnb vss vss", "n", 2, 2, 1),
    mcl=("vcas vdd vdet vss", "n", 0.3, 8, 1), mcd=("vcas vcas vdd vdd", "p", 0.8, 4, 1),
    mdet=("det vdet ramp vdd", "p", 0.6, 0.5, 1), mdk=("det vnb vss vss", "n", 0.3, 8, 1),
    mdr=("det start_b vss vss", "n", 0.3, 0.13, 1), msw=("dump det vss vss", "n", 1, 0.13, 1),
    mdump=("dump vcas x vdd", "p", 25.27, 0.5, 7), m2=("ramp start_b vss vss", "n", 2, 0.13, 1),
    mip=("start_b start vdd vdd", "p", 1, 0.13, 1), min=("start_b start vss vss", "n", 0.5, 0.13, 1),
)
EARLY_BODY = {"rhigh": (1360, -0.04e-6, 80e-6), "rppd": (260, 0.006e-6, 35e-6)}


def mim_side(capacitance):
    a, b = 1.5e-15, 160e-18
    return round((-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a), 2)


def body_um(model, width_um, resistance):
    sheet, offset, ends = EARLY_BODY[model]
    return round((resistance - 2 * ends / (width_um * 1e-6)) * (width_um * 1e-6 + offset) / sheet * 1e6, 2)


def netlist(devices=None, caps=(30.47, 36.46, 18.2), resistors=None):
    """Text of a variant; a source node without its resistor is tied to vdd by a 0 V source."""
    table = dict(FIRST_CUT)
    table.update(devices or {})
    lines = [".subckt vtc_ramp vdd vss ibias start ramp"]
    for name, (pins, polarity, width, length, fingers) in table.items():
        if pins is None:
            continue
        model = "sg13_lv_pmos" if polarity == "p" else "sg13_lv_nmos"
        lines.append(f"x{name} {pins} {model} w={width:.2f}u l={length:.2f}u ng={fingers} m=1")
    resistors = resistors or {}
    used = " ".join(entry[0] + " " + entry[1] for entry in resistors.values()).split()
    pins = " ".join(entry[0] for entry in table.values() if entry[0] is not None).split()
    for node in ("s5", "s4", "sc", "sd"):
        if node in pins and node not in used:
            lines.append(f"v{node} vdd {node} 0")
    for name, (plus, minus, model, width, length) in resistors.items():
        lines.append(f"x{name} {plus} {minus} vss {model} w={width}e-6 l={length}e-6")
    ramp, decoupling, cascode = caps
    lines += [f"xc1 ramp vss cap_cmim w={ramp}u l={ramp}u", f"xc2 vbf vdd cap_cmim w={decoupling}u l={decoupling}u",
              f"xc3 vcas vdd cap_cmim w={cascode}u l={cascode}u", "", ".ends vtc_ramp"]
    return "\n".join(lines) + "\n"


def low_gm_id(unit_um, length_um):
    """M4, M5 and mcp at a lower gm/ID, nothing else changed."""
    return netlist({"m5": ("x5 ibias s5 vdd", "p", 2 * unit_um, length_um, 2),
                    "m4": ("x vbf s4 vdd", "p", 7 * unit_um, length_um, 7),
                    "mcp": ("vnb ibias sc vdd", "p", unit_um, length_um, 1)})


def degenerated_first(drop_v):
    """Source resistors in rhigh under M4, M5 and mcp at L = 2 um, the first cut's bias branch."""
    def length(current):
        return body_um("rhigh", 0.5, drop_v / current)
    resistors = {"r4": ("vdd", "s4", "rhigh", 0.5, length(3.5e-6)), "r5": ("vdd", "s5", "rhigh", 0.5, length(1e-6)),
                 "rc": ("vdd", "sc", "rhigh", 0.5, length(0.5e-6))}
    return netlist({"m5": ("x5 ibias s5 vdd", "p", 9.52, 2, 2), "m4": ("x vbf s4 vdd", "p", 33.32, 2, 7),
                    "mcp": ("vnb ibias sc vdd", "p", 4.76, 2, 1)}, resistors=resistors)


def degenerated(drop_v=0.09, shift_v=0.1, diode=(0.8, 4), unit_um=4.76, length_um=2, decoupling_f=3e-12,
                filter_ohm=500e3, model="rppd"):
    """Source resistors under M4, M5 and mcp, rd over the cascode bias diode mcd, and an rhigh filter in place of mf."""
    resistors = {
        "r4": ("vdd", "s4", model, 0.5, body_um(model, 0.5, drop_v / 3.5e-6)),
        "r5": ("vdd", "s5", model, 0.5, body_um(model, 0.5, drop_v / 1e-6)),
        "rc": ("vdd", "sc", model, 0.5, body_um(model, 0.5, drop_v / 0.5e-6)),
        "rd": ("vdd", "sd", model, 0.5, body_um(model, 0.5, (drop_v + shift_v) / 0.5e-6)),
        "rf": ("ibias", "vbf", "rhigh", 0.5, body_um("rhigh", 0.5, filter_ohm))}
    devices = {"m5": ("x5 ibias s5 vdd", "p", 2 * unit_um, length_um, 2),
               "m4": ("x vbf s4 vdd", "p", 7 * unit_um, length_um, 7),
               "mcp": ("vnb ibias sc vdd", "p", unit_um, length_um, 1),
               "mcd": ("vcas vcas sd vdd", "p", diode[0], diode[1], 1), "mf": (None, "p", 0, 0, 0)}
    return netlist(devices, caps=(30.47, mim_side(decoupling_f), 18.2), resistors=resistors)


def pair_detector(text, tail=(1.0, 2.0), mirror=(0.3, 6.0), stage=(0.3, 0.13), reference_cascode_um=None):
    """The pMOS detector on the ramp (mdet, mdk, mdr, mcl) replaced by an nMOS pair that compares the ramp with x5."""
    lines = [line for line in text.splitlines() if not re.match(r"x(mdet|mdk|mdr|mcl) ", line)]
    text = "\n".join(lines) + "\n"
    text = text.replace("xmcs vdet vnb vss vss", "xmcs vcas vnb vss vss")
    if reference_cascode_um is not None:
        text = re.sub(r"xm6 ibias vcas x5 vdd sg13_lv_pmos w=\S+", f"xm6 ibias vcas x5 vdd sg13_lv_pmos w={reference_cascode_um}u",
                      text)
    detector = f"""xmna det_n ramp vs vss sg13_lv_nmos w=0.5u l=1.0u ng=1 m=1
xmnb dp x5 vs vss sg13_lv_nmos w=0.5u l=1.0u ng=1 m=1
xmtail vs vnb vss vss sg13_lv_nmos w={tail[0]}u l={tail[1]}u ng=1 m=1
xmpa dp dp vdd vdd sg13_lv_pmos w=2.0u l=1.0u ng=1 m=1
xmpb det_n dp vdd vdd sg13_lv_pmos w={mirror[0]}u l={mirror[1]}u ng=1 m=1
xmdp det det_n vdd vdd sg13_lv_pmos w={stage[0]}u l={stage[1]}u ng=1 m=1
xmdk det vnb vss vss sg13_lv_nmos w=0.3u l=8.0u ng=1 m=1
.ends vtc_ramp"""
    return text.replace(".ends vtc_ramp", detector)


def attempts():
    """(file name, one-line description, netlist text) of every attempt, in the order they were made."""
    short_diode = dict(diode=(0.3, 1.0), unit_um=3.2, length_um=4, decoupling_f=4e-12, filter_ohm=250e3)
    return [
        ("low-gm-id-5", "M4, M5 and mcp at gm/ID of about 5 (L = 8 um), nothing else changed", low_gm_id(0.91, 8)),
        ("low-gm-id-7", "M4, M5 and mcp at gm/ID of about 7 (L = 8 um), nothing else changed", low_gm_id(1.6, 8)),
        ("degenerated-130mv", "130 mV rhigh source resistors under M4, M5 and mcp at L = 2 um", degenerated_first(0.13)),
        ("degenerated-90mv", "90 mV rppd resistors, rd over mcd, an rhigh filter of 500 kOhm on 3 pF",
         degenerated(0.09, 0.14, (3.6, 0.5))),
        ("degenerated-70mv-l2", "70 mV, M4 and M5 at gm/ID 14 and L = 2 um", degenerated(0.07, 0.14, (3.6, 0.5), 1.6, 2)),
        ("degenerated-70mv-l4", "70 mV, L = 4 um", degenerated(0.07, 0.165, (3.6, 0.5), 3.2, 4)),
        ("degenerated-70mv-4pf", "70 mV, L = 4 um, 4 pF and 250 kOhm",
         degenerated(0.07, 0.165, (3.6, 0.5), 3.2, 4, 4e-12, 250e3)),
        ("short-diode-rhigh", "rhigh resistors and a short mcd (0.3/1 um) for tracking, first-cut detector",
         degenerated(0.07, 0.03, model="rhigh", **short_diode)),
        ("pair-detector-rhigh", "the same with the nMOS pair detector",
         pair_detector(degenerated(0.07, 0.03, model="rhigh", **short_diode), mirror=(0.3, 6.0), stage=(0.6, 0.5))),
        ("pair-detector-rppd", "rppd resistors, the pair detector, m6 at 0.75 of M3's finger",
         pair_detector(degenerated(0.07, 0.025, model="rppd", **short_diode), reference_cascode_um=5.4)),
        ("pair-detector-rhigh-m6", "rhigh resistors, the pair detector, m6 at 0.75 of M3's finger",
         pair_detector(degenerated(0.07, 0.025, model="rhigh", **short_diode), reference_cascode_um=5.4)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(HERE / "attempts"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, description, text in attempts():
        header = f"* {name}: {description}\n* generated by runs/ramp-noise/variants.py\n"
        (folder / f"{name}.spice").write_text(header + text)
        print(f"wrote {folder / name}.spice")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
