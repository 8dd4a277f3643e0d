"""RF port return loss over the band, LO drive and the matching inductor's tolerance (make rfport)."""

import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import match, ngspice, ports, testbench, tones  # noqa: E402

FREQUENCIES = (11.7e9, 12.0e9, 12.75e9)
RF_POWER = -30.0              # a tone, small signal
SETTLE = 4e-9
WINDOW = 1 / 0.15e9           # whole periods of every tone and of the LO
EXTRACTED = ROOT / "build" / "extracted" / "mixer_core.spice"
RANGES = {"hg": 0, "lin": 1}


# CASES
# LO drive and inductor tolerance are each swept with the other at its centre.

def cases(corners, ranges, drives, shifts):
    out = []
    for corner in corners:
        for mode in ranges:
            out += [(corner, mode, drive, 0) for drive in drives]
            out += [(corner, mode, 0, shift) for shift in shifts if shift != 0 and 0 in drives]
    return out


def rf_sources(frequencies, power):
    amplitude = tones.available_amplitude(power, 100.0) / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        nodes = [f"rfs{side}"] + [f"rfs{side}{index}" for index in range(1, len(frequencies))] + ["0"]
        for index, frequency in enumerate(frequencies):
            lines.append(f"vrf{side}{index} {nodes[index]} {nodes[index + 1]} dc 0 "
                         f"sin(0 {sign * amplitude:.6g} {frequency:.6g})")
        lines.append(f"rrf{side} rfs{side} rf{side} 50")
    return "\n".join(lines)


# BARE CORE
# The top level without its RF MATCH block, the core's RF pins on RFP and RFN: the impedance
# that the match is centred on.

def bare_top(folder):
    spice = ROOT / "spice"
    text = match.without_match((spice / "eismixer.spice").read_text())
    text = text.replace(".include ind_q10.spice", f".include {spice / 'ind_q10.spice'}")
    text = text.replace(".include wire_loads.spice", f".include {spice / 'wire_loads.spice'}")
    path = folder / "eismixer_bare.spice"
    path.write_text(text)
    return path


def deck(corner, mode, drive, shift, netlist, top=None):
    params = f".param ind_shift={shift}" if shift else ""
    text = testbench.deck(ngspice.corner_header(**ngspice.CORNERS[corner]), netlist, RANGES[mode],
                          rf=rf_sources(FREQUENCIES, RF_POWER), lo_scale=f"{10 ** (drive / 20):.6g}",
                          params=params, title="eismixer RF port over the band")
    if top is not None:
        text = text.replace(f".include {ROOT / 'spice' / 'eismixer.spice'}", f".include {top}")
    probes = " ".join(f"i(vrf{side}0)" for side in "pn")
    return text + f""".control
set num_threads=1
save v(rfp) v(rfn) {probes}
tran 0.5p {SETTLE + WINDOW:.8g} {SETTLE - 20e-12:.8g} 0.5p
write port.raw
.endc
.end
"""


def measure(record, frequencies):
    """Return loss and R || C at each of FREQUENCIES from the last WINDOW of RECORD."""
    time = record["time"]
    voltage = record["v(rfp)"] - record["v(rfn)"]
    current = (record["i(vrfn0)"] - record["i(vrfp0)"]) / 2
    start = time[-1] - WINDOW
    return [ports.tone_port(time, voltage, current, frequency, start, WINDOW, 100.0) for frequency in frequencies]


def run(case, netlist, folder, top):
    corner, mode, drive, shift = case
    workdir = folder / f"{corner}_{mode}_lo{drive:+d}_l{shift:+d}"
    ngspice.run(deck(corner, mode, drive, shift, netlist, top), workdir, "port")
    return measure(ngspice.read_raw(workdir / "port.raw"), FREQUENCIES)


def extracted_netlist():
    subprocess.run(["signoff", "extract", "signoff/mixer_core.toml", "mixer_core"], cwd=ROOT, check=True,
                   capture_output=True)
    if not EXTRACTED.is_file():
        raise ngspice.SimulationError(f"no extracted core in {EXTRACTED}")
    return EXTRACTED


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,slow_cold,slow_hot,fast_cold")
    parser.add_argument("--ranges", default="hg,lin")
    parser.add_argument("--drives", default="-6,0,6", help="LO dBm")
    parser.add_argument("--shifts", default="-1,0,1", help="matching inductor in steps of its tolerance")
    parser.add_argument("--schematic", action="store_true", help="the core as a schematic, not extracted")
    parser.add_argument("--bare", action="store_true", help="the core on the pins, without the match")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in ngspice.CORNERS]
    if unknown or any(mode not in RANGES for mode in args.ranges.split(",")):
        parser.error(f"unknown corner or range in {args.corners} / {args.ranges}")
    selected = cases(corners, args.ranges.split(","), [int(value) for value in args.drives.split(",")],
                     [int(value) for value in args.shifts.split(",")])

    folder = ROOT / "build" / ("rf_port_bare" if args.bare else "rf_port")
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "return_loss.csv"
    source = ("schematic" if args.schematic else "extracted core") + (", bare core" if args.bare else "")
    netlists = {} if args.schematic else {"mixer_core": extracted_netlist()}
    netlist = testbench.cells_file(folder, netlists)
    top = bare_top(folder) if args.bare else None
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run(case, netlist, folder, top), selected))

    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "lo_dbm", "inductor_shift", "frequency_ghz", "rl_db", "r_ohm", "c_ff",
                         "source"])
        for case, figures in zip(selected, results):
            for frequency, (loss, resistance, capacitance) in zip(FREQUENCIES, figures):
                writer.writerow([*case, f"{frequency / 1e9:g}", f"{loss:.2f}", f"{resistance:.1f}",
                                 f"{capacitance * 1e15:.1f}", source])

    print(f"RF port return loss, dB ({source}); R || C at 12 GHz")
    print("corner     range LO dBm  L step " + " ".join(f"{f / 1e9:>7.2f}" for f in FREQUENCIES) + "   R ohm   C fF")
    for (corner, mode, drive, shift), figures in zip(selected, results):
        losses = " ".join(f"{loss:7.2f}" for loss, _, _ in figures)
        _, resistance, capacitance = figures[FREQUENCIES.index(12.0e9)]
        print(f"{corner:<10} {mode:<5} {drive:+6d} {shift:+7d} {losses} {resistance:7.1f} {capacitance * 1e15:6.1f}")
    worst = min(min(loss for loss, _, _ in figures) for figures in results)
    print(f"least return loss {worst:.2f} dB" + ("" if math.isfinite(worst) else " (not finite)"))
    print(f"table: {table}")


if __name__ == "__main__":
    main()
