"""Compare the .noise figure with the STOP-time weighting on an ideal CS stage."""

import argparse
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from fracdelay_sizer.ngspice import FAILURE, NUMBER, SimulationError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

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
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", str(deck.resolve())], cwd=workdir,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{deck.stem}.log").write_text(log)

    # ngspice exits with 0 after most errors in .control, and a print of a missing vector is only a warning
    failures = [line.strip() for line in log.splitlines() if FAILURE.match(line.strip())]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}")
    return result.stdout


def read_waveform(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"ngspice wrote no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled waveform {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise SimulationError(f"waveform {path} has {data.shape[0]} rows of {data.shape[1]} columns, "
                              "not two or more rows of time and v(out)")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform {path} holds non-finite values")
    time, vout = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"time in waveform {path} does not always increase")
    return time, vout


def first_crossing(time: np.ndarray, vout: np.ndarray) -> float:
    if vout[0] >= THRESHOLD:
        raise SimulationError(f"v(out) starts at {vout[0]:.4g} V, at or above {THRESHOLD} V, "
                              "so it has no rising crossing")
    above = np.flatnonzero(vout >= THRESHOLD)
    if above.size == 0:
        raise SimulationError(f"v(out) never reaches {THRESHOLD} V (largest {vout.max():.4g} V)")
    index = above[0]
    fraction = (THRESHOLD - vout[index - 1]) / (vout[index] - vout[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def stop_time(workdir: Path, center: float, amplitude: float, tag: str) -> float:
    text = (HERE / "stage_tran.cir").read_text()
    text, count = re.subn(r"^\.param tpulse=.*$",
                          f".param tpulse={center:.6e} apulse={amplitude:.6e} wpulse={PULSE_WIDTH:.6e} edge=10p",
                          text, count=1, flags=re.M)
    if count != 1 or "wrdata stage_tran.txt" not in text:
        raise SimulationError("stage_tran.cir has no .param tpulse line or no wrdata stage_tran.txt")
    text = text.replace("wrdata stage_tran.txt", f"wrdata {tag}.txt")
    deck = workdir / f"{tag}.cir"
    deck.write_text(text)

    # a waveform left by an earlier run must not stand in for this one
    waveform = workdir / f"{tag}.txt"
    waveform.unlink(missing_ok=True)
    run_deck(deck, workdir)
    return first_crossing(*read_waveform(waveform))


def printed_figure(output: str, name: str, pattern: str) -> float:
    match = re.search(rf"^\s*{pattern}\s*=\s*({NUMBER})\s*$", output, flags=re.M)
    if match is None:
        raise SimulationError(f"no {name} figure in the ngspice output")
    value = float(match[1])
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"{name} = {value} is not a positive figure")
    return value


def noise_bandwidth(workdir: Path) -> tuple[float, float, float]:
    output = run_deck(HERE / "stage_noise.cir", workdir)
    onoise = printed_figure(output, "onoise_total", r"onoise_total")
    gain = printed_figure(output, "gain", r"mag\(v\(out\)\)")
    density = 4 * BOLTZMANN * TEMPERATURE * RNOISE
    return (onoise / gain) ** 2 / density, onoise, gain


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "runs" / "comparator-noise-weighting")
    parser.add_argument("--points", type=int, default=33)
    args = parser.parse_args()
    workdir = args.workdir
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
