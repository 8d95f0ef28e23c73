"""Runs the test suite on copies of the package, each with one of the mutants that survived the draw of R16."""

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# (site at d866ba8, file, text, mutated text)
MUTANTS = [
    ("measure.py:45", "measure.py", 'raise MeasureError(f"waveform {path} holds values that are not finite")', "pass"),
    ("sizing.py:48", "sizing.py", 'sign = -1 if device.endswith("pmos") else 1', 'sign = -1 if device.endswith("pmos") else 2'),
    ("sizing.py:53", "sizing.py", "{sign * 0.005}", "{sign * 0.01}"),
    ("layout/generator.py:220", "layout/generator.py", "gate_centers[0] - half_pad)", "gate_centers[0] + half_pad)"),
    ("layout/generator.py:233", "layout/generator.py", "track = gate_track - 2 + index % 2",
     "track = gate_track - 2 - index % 2"),
    ("layout/generator.py:252", "layout/generator.py", "+ len(self.units) - 1", "+ len(self.units)"),
    ("layout/generator.py:310", "layout/generator.py", 'self.origin = (left - self.plates["minus"][0]',
     'self.origin = (left + self.plates["minus"][0]'),
    ("layout/generator.py:371", "layout/generator.py", "for y in (bottom + self.pad // 2,", "for y in (bottom + self.pad // 4,"),
    ("layout/generator.py:674", "layout/generator.py", "if not pair <= trunk.keys():", "if pair <= trunk.keys():"),
    ("layout/technology.py:155", "layout/technology.py", 'metal2 = ("Metal2", metal_width, VIA_PAD_LENGTH // 2)',
     'metal2 = ("Metal2", metal_width, VIA_PAD_LENGTH // 4)'),
]


def copy_tree(folder):
    """The committed files of the working tree, without build/."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)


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
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "runs" / "mutants")
    arguments = parser.parse_args()
    shutil.rmtree(arguments.workdir, ignore_errors=True)

    # the unmutated copy must pass, or no kill means anything
    base = arguments.workdir / "base"
    copy_tree(base)
    code, summary = run_tests(base)
    print(f"{'unmutated':26s} {'passes' if code == 0 else 'FAILS'}: {summary}")
    if code != 0:
        return 1

    survivors = 0
    for index, (site, name, text, mutated) in enumerate(MUTANTS):
        folder = arguments.workdir / f"mutant{index}"
        copy_tree(folder)
        path = folder / "fracdelay_sizer" / name
        source = path.read_text()
        if source.count(text) != 1:
            print(f"{site:26s} the text to mutate is found {source.count(text)} times")
            return 1
        path.write_text(source.replace(text, mutated))
        start = time.monotonic()
        code, summary = run_tests(folder)
        killed = code == 1
        survivors += not killed
        print(f"{site:26s} {'killed' if killed else 'SURVIVES'} in {time.monotonic() - start:.0f} s: {summary}")
    print(f"{len(MUTANTS) - survivors} of {len(MUTANTS)} killed")
    return 1 if survivors else 0


if __name__ == "__main__":
    sys.exit(main())
