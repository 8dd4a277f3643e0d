"""The conv bench at the crossings that the supply and temperature ranges allow (make crossings)."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import ngspice, runs, testbench  # noqa: E402

# name: process, temperature, VCC, vddd, res, cap, hbt
CROSSINGS = {
    "slow_cold": ("ss", -40, 3.0, 1.08, "wcs", "wcs", "wcs"),
    "fast_hot_low": ("ff", 85, 3.0, 1.08, "bcs", "bcs", "bcs"),
    "passives_slow_hbt_fast": ("ff", 27, 3.3, 1.2, "wcs", "wcs", "bcs"),
    "passives_fast_hbt_slow": ("ss", 27, 3.3, 1.2, "bcs", "bcs", "wcs"),
}
TAIL = ("xqt1", "xqt2")

# every supply and temperature end with typical, slow and fast transistors, each with its own passives
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
VDDD = {3.0: 1.08, 3.3: 1.2, 3.6: 1.32}
GRID = {f"{process}_{vdd:.1f}V_{temp}C": (process, temp, vdd, VDDD[vdd]) + (PASSIVES[process],) * 3
        for process in PASSIVES for vdd in VDDD for temp in (-40, 27, 85)}


def header(name):
    process, temp, vdd, vddd, res, cap, hbt = {**CROSSINGS, **GRID}[name]
    return ngspice.corner_header(process=process, temp=temp, vdd=vdd, vddd=vddd, res=res, cap=cap, hbt=hbt)


def conv(name, folder):
    return testbench.run_bench(ROOT / "benches" / "conv.sp", header(name), Path(folder) / name,
                               post="benches/conv_post.py")


def tail_current(vddd, folder):
    """Linearity-range tail current at tt with the LO off, from a transient."""
    corner = ngspice.corner_header(vddd=vddd)
    run = Path(folder) / f"tail_vddd{vddd:.2f}"
    deck = testbench.deck(corner, str(testbench.cells_file(run)), 1, lo_scale="0",
                          title="eismixer linearity-range tail current")
    probes = " ".join(f"@q.xdut.xcore.{device}.qnpn13g2[ic]" for device in TAIL)
    deck += f""".control
set num_threads=1
save {probes}
tran 10p 20n 15n
write tail.raw
.endc
.end
"""
    ngspice.run(deck, run, "tail")
    record = ngspice.read_raw(run / "tail.raw")
    return sum(record[f"i(@q.xdut.xcore.{device}.qnpn13g2[ic])"].mean() for device in TAIL)


def grid(folder, jobs):
    """conv over the supply and temperature grid: gains, step and the largest V_CE, LO on and off."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        reports = dict(zip(GRID, pool.map(lambda name: conv(name, folder), GRID)))
    print("| transistors and passives | VCC | temperature | high gain | linearity | step "
          "| largest V_CE, LO on | largest V_CE, LO off | device, LO on |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, report in reports.items():
        process, temp, vdd = GRID[name][:3]
        found = runs.text_figures(report, f"conv at {name}")
        device = next(line.split(" at ")[1].split(" in ")[0] for line in report.splitlines()
                      if line.startswith("largest V_CE ") and "LO off" not in line)
        print(f"| {process} | {vdd} V | {temp} C | {found['gain_hg_db']:.2f} dB | {found['gain_lin_db']:.2f} dB "
              f"| {found['gain_step_db']:.2f} dB | {found['vce_max_v']:.3f} V | {found['vce_lo_off_v']:.3f} V "
              f"| {device} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--grid", action="store_true",
                        help="conv at every supply and temperature end, tt, ss and ff, in place of the crossings")
    args = parser.parse_args()
    folder = ROOT / "build" / "crossings"
    if args.grid:
        grid(folder / "grid", args.jobs)
        return

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        reports = dict(zip(CROSSINGS, pool.map(lambda name: conv(name, folder), CROSSINGS)))
        currents = list(pool.map(lambda vddd: tail_current(vddd, folder), (1.08, 1.32)))

    for name, report in reports.items():
        process, temp, vdd, vddd, res, cap, hbt = CROSSINGS[name]
        print(f"== {name}: {process}, {temp} C, {vdd} V, vddd {vddd} V, res {res}, cap {cap}, hbt {hbt}")
        print(report.rstrip())
    print(f"linearity-range tail current at tt: {currents[0] * 1e3:.3f} mA at vddd 1.08 V, "
          f"{currents[1] * 1e3:.3f} mA at vddd 1.32 V")


if __name__ == "__main__":
    main()
