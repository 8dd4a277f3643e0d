"""High-gain conversion gain against LO drive at tt and slow_hot (make lodrive)."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import ngspice, testbench  # noqa: E402

CORNERS = ("tt", "slow_hot")
DRIVES = (-6, 0, 6)
TABLE = ROOT / "build" / "lodrive" / "gain.csv"


def gain(corner, drive):
    folder = ROOT / "build" / "lodrive" / f"{corner}_{drive:+d}dbm"
    report = testbench.run_bench(ROOT / "benches" / "core.sp", ngspice.corner_header(**ngspice.CORNERS[corner]), folder,
                                 post="benches/core_post.py", changes=[("plo=0", f"plo={drive}")])
    return float(report.split("=")[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    TABLE.unlink(missing_ok=True)
    cases = [(corner, drive) for corner in CORNERS for drive in DRIVES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        gains = list(pool.map(lambda case: gain(*case), cases))

    with TABLE.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "lo_dbm", "gain_hg_db", "source"])
        for (corner, drive), value in zip(cases, gains):
            writer.writerow([corner, drive, f"{value:.3f}", "schematic, core bench deck, make lodrive"])
    for corner in CORNERS:
        row = ", ".join(f"{gains[cases.index((corner, drive))]:.2f} dB at {drive:+d} dBm" for drive in DRIVES)
        print(f"{corner}: high-gain conversion gain {row}")
    print(f"table: {TABLE}")


if __name__ == "__main__":
    main()
