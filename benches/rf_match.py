"""Input-match attempts: one patch of doc/rf_match applied to a copy under build/, then the benches."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ATTEMPTS = ROOT / "doc" / "rf_match"
sys.path.insert(0, str(ROOT))

from eismixer import match  # noqa: E402


def bench(name, corner):
    return (["signoff", "sim", "signoff/eismixer.toml", name, "--corner", corner, "-j", "1",
             "--out", f"build/rf_match/{name}_{corner}"], "extracted core")


def two_tones(corner):
    return [sys.executable, "benches/iip3.py", "--corner", corner], "schematic"


# name: command in the copy, and what it simulates
RUNS = {
    "conv_tt": bench("conv", "tt"),
    "conv_slow_hot": bench("conv", "slow_hot"),
    "noise_tt": bench("noise", "tt"),
    "power_tt": bench("power", "tt"),
    "iip3_fast_cold": two_tones("fast_cold"),
}
FURTHER = {
    "conv_slow_cold": bench("conv", "slow_cold"),
    "conv_fast_cold": bench("conv", "fast_cold"),
    "kick_tt": bench("kick", "tt"),
    "iip3_slow_hot": two_tones("slow_hot"),
}


def copy_tree(folder):
    """The project's files as they stand in the worktree, build/ left out."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.split()
    if folder.exists():
        shutil.rmtree(folder)
    for name in listed:
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


def prepare(attempt, folder):
    copy_tree(folder)

    # the three attempts were made on the voltage-driven input, before the match was taken
    if attempt != "matched":
        top = folder / "spice" / "eismixer.spice"
        top.write_text(match.without_match(top.read_text()))

    if attempt not in ("baseline", "matched"):
        patch = ATTEMPTS / f"{attempt}.patch"
        subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=folder, check=True)
    subprocess.run(["make", "netlist", "layout"], cwd=folder, check=True, capture_output=True)


# A bench that misses a row still exits non-zero, so the exit code is printed with
# the output rather than taken as a failure of the record.
def run(folder, name, again):
    command, source = {**RUNS, **FURTHER}[name]
    output = folder / f"{name}.txt"
    if again:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output.write_text(f"exit {done.returncode}\n{done.stdout}{done.stderr}")
    if not output.is_file():
        return f"== {name} ({source}): no output in {output}", False
    return f"== {name} ({source})\n{output.read_text().rstrip()}", True


def main():
    choices = ["baseline", "matched"] + sorted(path.stem for path in ATTEMPTS.glob("*.patch"))
    parser = argparse.ArgumentParser()
    parser.add_argument("attempt", choices=choices)
    parser.add_argument("--runs", default=",".join(RUNS), help="comma-separated, of " + ", ".join({**RUNS, **FURTHER}))
    parser.add_argument("--in-place", action="store_true", help="run in the copy already made, keeping its results")
    parser.add_argument("--report", action="store_true", help="print the outputs of the last runs, run nothing")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    names = args.runs.split(",")
    unknown = [name for name in names if name not in RUNS and name not in FURTHER]
    if unknown:
        parser.error(f"unknown runs {unknown}")

    folder = ROOT / "build" / "rf_match" / args.attempt
    if not (args.report or args.in_place and folder.is_dir()):
        prepare(args.attempt, folder)

    complete = True
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for text, present in pool.map(lambda name: run(folder, name, not args.report), names):
            print(text)
            complete &= present
    sys.exit(0 if complete else 1)


if __name__ == "__main__":
    main()
