"""Compare the .noise figure with the STOP-time weighting on an ideal CS stage."""

import argparse
import math
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# stage and ramp
GM = 100e-6
ROUT = 1.2e6
CLOAD = 50e-15
SLOPE = 2.4e6
THRESHOLD = 0.6
PULSE_WIDTH = 0.2e-9

# noise deck source
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
RNOISE = 1e3


def run_deck(deck: Path, workdir: Path) -> str:
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True, check=True)
    return result.stdout


def stop_time(workdir: Path, center: float, amplitude: float, tag: str) -> float:
    text = (HERE / "stage_tran.cir").read_text()
    text = re.sub(r"^\.param tpulse=.*$",
                  f".param tpulse={center:.6e} apulse={amplitude:.6e} wpulse={PULSE_WIDTH:.6e} edge=10p",
                  text, count=1, flags=re.M)
    text = text.replace("wrdata stage_tran.txt", f"wrdata {tag}.txt")
    deck = workdir / f"{tag}.cir"
    deck.write_text(text)
    run_deck(deck, workdir)

    data = np.loadtxt(workdir / f"{tag}.txt")
    time, vout = data[:, 0], data[:, 1]
    index = int(np.argmax(vout >= THRESHOLD))
    fraction = (THRESHOLD - vout[index - 1]) / (vout[index] - vout[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def noise_bandwidth(workdir: Path) -> tuple[float, float, float]:
    output = run_deck(HERE / "stage_noise.cir", workdir)
    onoise = float(re.search(r"onoise_total\s*=\s*(\S+)", output).group(1))
    gain = float(re.search(r"mag\(v\(out\)\)\s*=\s*(\S+)", output).group(1))
    density = 4 * BOLTZMANN * TEMPERATURE * RNOISE
    return (onoise / gain) ** 2 / density, onoise, gain


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", type=Path)
    parser.add_argument("--points", type=int, default=33)
    args = parser.parse_args()
    workdir = args.workdir or Path(tempfile.mkdtemp(prefix="comparator-noise-weighting-"))
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"run folder {workdir}")

    # hand arithmetic
    tau = ROUT * CLOAD
    gain = GM * ROUT
    t_integrator = math.sqrt(2 * CLOAD * THRESHOLD / (GM * SLOPE))
    print("\n(1) hand arithmetic")
    print(f"tau = Rout*C = {tau * 1e9:.3f} ns, low-frequency gain = {gain:.1f}")
    print(f"integrator time to {THRESHOLD} V, sqrt(2*C*V/(gm*s)) = {t_integrator * 1e9:.3f} ns")
    print(f"S/(4 tau) = S * {1 / (4 * tau) / 1e6:.4f} MHz")
    for duration in (16e-9, t_integrator):
        ratio_hand = (1 / (2 * duration)) / (1 / (4 * tau))
        print(f"T = {duration * 1e9:.3f} ns: S/(2 T) = S * {1 / (2 * duration) / 1e6:.4f} MHz, "
              f"ratio {ratio_hand:.3f} in power, {math.sqrt(ratio_hand):.3f} in rms")

    # baseline crossing
    crossing = stop_time(workdir, 10e-9, 0.0, "baseline")
    exact = (1 / (4 * tau)) / math.tanh(crossing / (2 * tau))
    print("\n(2) impulse sensitivity")
    print(f"STOP crossing from rest, no pulse: {crossing * 1e9:.4f} ns")

    # pulse sweep
    step = crossing / args.points
    centers = (np.arange(args.points) + 0.5) * step
    weights = {}
    for amplitude in (1e-3, 2e-3):
        shifts = np.array([stop_time(workdir, center, amplitude, f"pulse_{index:02d}_{amplitude * 1e3:.0f}mv") - crossing
                           for index, center in enumerate(centers)])
        weights[amplitude] = SLOPE * shifts / (amplitude * PULSE_WIDTH)

    expected = np.exp(-(crossing - centers) / tau) / (tau * (1 - math.exp(-crossing / tau)))
    print(f"{'t (ns)':>8} {'shift 1mV (ps)':>15} {'g 1mV (1/us)':>13} {'g 2mV (1/us)':>13} {'g hand (1/us)':>14}")
    for index in range(0, args.points, 4):
        shift = weights[1e-3][index] * 1e-3 * PULSE_WIDTH / SLOPE
        print(f"{centers[index] * 1e9:8.3f} {shift * 1e12:15.4f} {weights[1e-3][index] * 1e-6:13.4f} "
              f"{weights[2e-3][index] * 1e-6:13.4f} {expected[index] * 1e-6:14.4f}")
    linearity = np.max(np.abs(weights[2e-3] / weights[1e-3] - 1))
    print(f"largest 2 mV against 1 mV difference in g: {linearity * 100:.4f} %")

    # weighted bandwidth, one-sided S
    bandwidth_transient = 0.5 * np.sum(weights[1e-3] ** 2) * step
    print(f"variance/S = 0.5 * integral g^2 dt = {bandwidth_transient / 1e6:.4f} MHz")
    print(f"closed form coth(tc/(2 tau))/(4 tau) = {exact / 1e6:.4f} MHz")

    # noise method
    bandwidth_noise, onoise, gain_measured = noise_bandwidth(workdir)
    print("\n(3) .noise method")
    print(f"onoise_total = {onoise:.6e} V, gain at 100 Hz = {gain_measured:.4f}")
    print(f"variance/S = (onoise/gain)^2 / 4kTR = {bandwidth_noise / 1e6:.4f} MHz")

    ratio = bandwidth_transient / bandwidth_noise
    print(f"\nSTOP weighting over .noise: {ratio:.3f} in power, {math.sqrt(ratio):.3f} in rms")


if __name__ == "__main__":
    main()
