"""LO leakage trim of one mismatch sample in both ranges (command bench), or make trim SEED=n."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import mixer, ngspice, testbench, tones, trim  # noqa: E402

SETTLE = 3.25e-9       # LO start to the window's end; the design notes give the settling runs
LINE_SETTLE = 2e-9     # end codes only place the line, and their phasors settle together
WINDOW = 2 / mixer.LO_FREQUENCY   # two LO periods; no RF, so nothing at the IF to average out
STEP = "1.5p"          # the step is held by the truncation error near 1.2 ps; a 1 ps cap cost 15 % more iterations


def leakage(header, netlist, rangebit, code, workdir, settle=SETTLE, suffix=""):
    """LO phasor at the IF output with CODE applied from the operating point on, over the
    window that ends SETTLE after the LO starts."""
    name = f"range{rangebit}_code{code}{suffix}"
    raw = f"{name}.raw"
    start = settle - WINDOW
    deck = testbench.deck(header, netlist, rangebit, trim_code=code, title="eismixer LO leakage at one trim code")
    deck += f""".control
set num_threads=1
save v(ifp) v(ifn)
tran 1p {settle:.8g} {start - 20e-12:.8g} {STEP}
write {raw}
.endc
.end
"""
    ngspice.run(deck, workdir, name)
    record = ngspice.read_raw(Path(workdir) / raw)
    signal = mixer.differential(record, "ifp", "ifn")
    return tones.tone_phasor(record["time"], signal, mixer.LO_FREQUENCY, start, WINDOW)


def trim_range(measure, line, rangebit):
    """(code, solved, untrimmed, checked) of one range. MEASURE gives the leakage phasor that
    is reported at a code, LINE the shorter run's phasor at an end code."""
    # Each code starts from its own operating point: the DAC's translators take
    # about 10 ns to settle after a code step, longer than a window in one run.
    untrimmed = measure(rangebit, trim.MIDSCALE)
    code, exact = trim.solve(line(rangebit, 0), line(rangebit, trim.LAST_CODE))
    checked = measure(rangebit, code)
    # a sample that leaks little at midscale can round to a neighbour that leaks more;
    # the register then keeps 10000b, whose leakage is already simulated
    if abs(untrimmed) < abs(checked):
        return trim.MIDSCALE, exact, untrimmed, untrimmed
    return code, exact, untrimmed, checked


def sample(header, netlist, workdir, cross=True):
    """Both ranges of one mismatch sample: {range: (code, solved, untrimmed, checked)}, and the
    linearity range's leakage at the high-gain code (None unless CROSS)."""
    # a solved code can repeat one already run (an end code, or the high-gain code in the
    # linearity range), so each range and code is simulated once
    phasors = {}

    def measure(rangebit, code):
        if (rangebit, code) not in phasors:
            phasors[rangebit, code] = leakage(header, netlist, rangebit, code, workdir)
        return phasors[rangebit, code]

    def line(rangebit, code):
        return leakage(header, netlist, rangebit, code, workdir, LINE_SETTLE, "_line")

    results = {label: trim_range(measure, line, rangebit) for rangebit, label in ((0, "hg"), (1, "lin"))}
    return results, measure(1, results["hg"][0]) if cross else None


def report(results, cross):
    for label, (code, exact, untrimmed, checked) in results.items():
        flag = "" if 0 <= exact <= trim.LAST_CODE else " (null outside the DAC range)"
        print(f"{label}: code {code} (solved {exact:.2f}){flag}, leakage {tones.power_dbm(untrimmed, 100):.1f} dBm "
              f"untrimmed, {tones.power_dbm(checked, 100):.1f} dBm at the code")
    if cross is not None:
        print(f"linearity range at the high-gain code {results['hg'][0]}: {tones.power_dbm(cross, 100):.1f} dBm")


def mismatch_header(seed):
    return ngspice.corner_header(res="typ_mismatch", cap="typ_mismatch", hbt="typ_mismatch", seed=seed)


def spread(first, last, jobs):
    """Solved codes of each range over seeds FIRST..LAST, outside the sign-off tool."""
    seeds = range(first, last + 1)

    def one(seed):
        folder = ROOT / "build" / "trim" / f"seed{seed}"
        return sample(mismatch_header(seed), str(testbench.cells_file(folder)), folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, seeds))
    for seed, (results, cross) in zip(seeds, outcomes):
        print(f"== seed {seed}")
        report(results, cross)
    for label in ("hg", "lin"):
        solved = np.array([results[label][1] for results, _ in outcomes])
        worst = max(tones.power_dbm(results[label][3], 100) for results, _ in outcomes)
        outside = int(np.sum((solved < 0) | (solved > trim.LAST_CODE)))
        print(f"{label}: solved code mean {solved.mean():.2f}, standard deviation {solved.std(ddof=1):.2f} codes, "
              f"range {solved.min():.2f} to {solved.max():.2f}, {outside} outside 0 to {trim.LAST_CODE}, "
              f"worst trimmed {worst:.1f} dBm")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, help="mismatch seed, outside the sign-off tool")
    parser.add_argument("--seeds", help="FIRST-LAST: each range's solved-code spread over these seeds")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--cross", action="store_true",
                        help="also the linearity range at the high-gain code (one more run; make trim)")
    args = parser.parse_args()

    if args.seeds:
        first, last = (int(part) for part in args.seeds.split("-"))
        spread(first, last, args.jobs)
        return

    seed = 7 if args.seed is None else args.seed
    header, netlist, workdir = testbench.setting(mismatch_header(seed), ROOT / "build" / "trim" / f"seed{seed}")
    results, cross = sample(header, netlist, workdir, cross=args.cross)
    report(results, cross)

    trimmed = max(tones.power_dbm(results[label][3], 100) for label in results)
    untrimmed = max(tones.power_dbm(results[label][2], 100) for label in results)
    print(f"code_hg = {results['hg'][0]}")
    print(f"code_lin = {results['lin'][0]}")
    print(f"leak_untrimmed_dbm = {untrimmed:.2f}")
    print(f"leak_trimmed_dbm = {trimmed:.2f}")


if __name__ == "__main__":
    main()
