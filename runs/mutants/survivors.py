"""Runs the test suite on copies of the package, each with one of the mutants that survived the draws of R16 and R23."""

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# draw: (commit of the draw, [(site at that commit, file, text in today's code, mutated text)])
DRAWS = {
    "R16": ("d866ba8", [
        ("measure.py:45", "measure.py", 'raise MeasureError(f"waveform {path} holds values that are not finite")',
         "pass"),
        ("sizing.py:48", "sizing.py", 'sign = -1 if device.endswith("pmos") else 1',
         'sign = -1 if device.endswith("pmos") else 2'),
        ("sizing.py:53", "sizing.py", "{sign * 0.005}", "{sign * 0.01}"),
        ("layout/generator.py:220", "layout/generator.py", "gate_centers[0] - half_pad)",
         "gate_centers[0] + half_pad)"),
        ("layout/generator.py:233", "layout/generator.py", "track = gate_track - 2 + index % 2",
         "track = gate_track - 2 - index % 2"),
        ("layout/generator.py:252", "layout/generator.py", "+ len(self.units) - 1", "+ len(self.units)"),
        ("layout/generator.py:310", "layout/generator.py", 'self.origin = (left - self.plates["minus"][0]',
         'self.origin = (left + self.plates["minus"][0]'),
        ("layout/generator.py:371", "layout/generator.py", "for y in (bottom + self.pad // 2,",
         "for y in (bottom + self.pad // 4,"),
        ("layout/generator.py:674", "layout/generator.py", "if not pair <= trunk.keys():", "if pair <= trunk.keys():"),
        ("layout/technology.py:155", "layout/technology.py", 'metal2 = ("Metal2", metal_width, VIA_PAD_LENGTH // 2)',
         'metal2 = ("Metal2", metal_width, VIA_PAD_LENGTH // 4)'),
    ]),
    "R23": ("40d6a82", [
        ("parasitics.py:7", "parasitics.py", '"n": 1e-9', '"n": 2e-9'),
        ("layout/generator.py:236", "layout/generator.py", "metal_left <= m * TRACK - VIA1_M1_PAD[0] // 2",
         "metal_left <= m / TRACK - VIA1_M1_PAD[0] // 2"),
        ("measure.py:56", "measure.py", "if np.any(steps <= 0):", "if np.any(steps < 0):"),
        ("sizing.py:142", "sizing.py", '/ choice["mirror_step"] - 1e-9)', '/ choice["mirror_step"] + 1e-9)'),
        ("lut.py:420", "lut.py", "vgs[high - 1], vgs[high], xtol=1e-9)", "vgs[high - 2], vgs[high - 1], xtol=1e-9)"),
        ("lut.py:422", "lut.py", "def design(self, gm_id, finger_um, length_um, vds, vsb=0.0):",
         "def design(self, gm_id, finger_um, length_um, vds, vsb=1.0):"),
        ("sizing.py:206", "sizing.py",
         'mos("min", "sg13_lv_nmos", "start_b", "start", "vss", "vss", choice["inverter_n_w_um"], 1,',
         'mos("min", "sg13_lv_nmos", "start_b", "start", "vss", "vss", choice["inverter_n_w_um"], 2,'),
    ]),
}


def copy_tree(folder):
    """The committed files of the working tree, and a link to its lookup tables, which the sizing tests read."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    tables = ROOT / "build" / "lut"
    if not tables.is_dir():
        raise SystemExit(f"error: {tables} is missing; run make lut")
    (folder / "build").mkdir(exist_ok=True)
    (folder / "build" / "lut").symlink_to(tables)


def run_tests(folder):
    """pytest's exit code and the test that failed first or the summary line, on the package in folder."""
    check = f"import fracdelay_sizer; assert fracdelay_sizer.__file__.startswith({str(folder)!r})"
    subprocess.run([sys.executable, "-c", check], cwd=folder, check=True)
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider"], cwd=folder,
                            capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    failed = [line.split()[1] for line in lines if line.startswith("FAILED ")]
    return result.returncode, failed[0] if failed else lines[-1] if lines else result.stderr.strip()[-200:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--draw", choices=[*DRAWS, "both"], default="both")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "runs" / "mutants")
    arguments = parser.parse_args()
    draws = list(DRAWS) if arguments.draw == "both" else [arguments.draw]
    workdir = arguments.workdir.resolve()
    shutil.rmtree(workdir, ignore_errors=True)

    # the unmutated copy must pass, or no kill means anything
    base = workdir / "base"
    copy_tree(base)
    code, summary = run_tests(base)
    print(f"{'unmutated':30s} {'passes' if code == 0 else 'FAILS'}: {summary}")
    if code != 0:
        return 1

    count = survivors = 0
    for draw in draws:
        commit, mutants = DRAWS[draw]
        print(f"draw of {draw} at {commit}")
        for index, (site, name, text, mutated) in enumerate(mutants):
            folder = workdir / f"{draw.lower()}-mutant{index}"
            copy_tree(folder)
            path = folder / "fracdelay_sizer" / name
            source = path.read_text()
            if source.count(text) != 1:
                print(f"{draw} {site:26s} the text to mutate is found {source.count(text)} times")
                return 1
            path.write_text(source.replace(text, mutated))
            start = time.monotonic()
            code, summary = run_tests(folder)
            killed = code == 1
            count += 1
            survivors += not killed
            verdict = "killed" if killed else "SURVIVES"
            print(f"{draw} {site:26s} {verdict} in {time.monotonic() - start:.0f} s: {summary}")
    print(f"{count - survivors} of {count} killed")
    return 1 if survivors else 0


if __name__ == "__main__":
    sys.exit(main())
