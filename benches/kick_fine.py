"""Kicked transient with steps under 10 fs for 1 ns after the kick, at slow_hot in high gain (make kick-fine)."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# one BLAS thread: the machine is shared with the simulators
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import kick, ngspice, testbench  # noqa: E402

CORNER = "slow_hot"
KICK_TIME = 7e-9
SPAN = 1e-9
WINDOW = 0.1e-9
GUARD = 0.2e-9           # fine steps past the span, for the high band's filter
RECORD = 10e-9           # after the kick, 0.5 ps steps after the fine window
LONG_SPAN = 8e-9         # the low band in 1 ns windows
LONG_WINDOW = 1e-9
LONG_GUARD = 2e-9
TICK = 10e-15            # largest step in the fine window
RECORD_START = 6.95e-9
EXTRACTED = ROOT / "build" / "extracted" / "mixer_core.spice"

# the base of xdut.xbias.xqh is the bias block's IREF port, the top-level node iref
BASE_NODE = "iref"
BASE_KICK = "1m"         # 0.3 fC, about 80 mV on iref, as the emitter kick gives on tail1

PAIRS = {
    "emitters": dict(emitters="20m", base="0",
                     nodes=("v(xdut.xcore.tail1)", "v(xdut.xcore.col3)", "v(ifp)", "v(ifn)")),
    "base": dict(emitters="0", base=BASE_KICK, nodes=(f"v({BASE_NODE})", "v(ifp)", "v(ifn)")),
}


# FINE WINDOW
# A 10 THz sine on 1 pF holds every step under 10 fs through the truncation error control, and
# a second sine cancels it at the end of the window. A pulse train with an edge every 10 fs holds
# the steps too, but ngspice restarts at first order after each breakpoint, and that damped a
# 1 THz tank by 3/ns.
CLOCK_FREQUENCY = 10e12


def clock(span):
    if abs(CLOCK_FREQUENCY * span - round(CLOCK_FREQUENCY * span)) > 1e-6:
        raise ValueError("the fine window must hold whole periods of the clock")
    return (f"vclock clock stop sin(0 1 {CLOCK_FREQUENCY:g} {KICK_TIME:g})\n"
            f"vstop stop 0 sin(0 -1 {CLOCK_FREQUENCY:g} {KICK_TIME + span:.6g})\n"
            f"cclock clock 0 1p\n")


# NETLISTS

def extracted_core():
    """Run the sign-off tool's extraction of the drawn core and check its wiring capacitance."""
    subprocess.run(["signoff", "extract", "signoff/mixer_core.toml", "mixer_core"], cwd=ROOT, check=True)
    wiring = [float(line.split()[3]) for line in EXTRACTED.read_text().splitlines()
              if re.match(r"^c\S*\s+\S+\s+\S+\s+\S+", line, re.I)]
    if not wiring or sum(wiring) <= 0:
        raise ngspice.SimulationError(f"{EXTRACTED} holds no wiring capacitance")
    return len(wiring), sum(wiring)


def check_base_node():
    bias = (ROOT / "build" / "spice" / "bias.spice").read_text()
    match = re.search(r"^XQH\s+\S+\s+(\S+)\s", bias, re.M)
    if not match or match.group(1) != "IREF":
        raise ngspice.SimulationError("the base of XQH in bias.spice is no longer the IREF port")


# DECKS

def fine_deck(cells, pair, kicked, span):
    bench = (ROOT / "benches" / "kick.sp").read_text()
    title, body = bench.split("\n", 1)
    body = body.split(".control")[0]
    setting = PAIRS[pair]
    emitter_kick, base_kick = (setting["emitters"], setting["base"]) if kicked else ("0", "0")
    changes = [
        (".include spice/eismixer.spice", f".include {ROOT / 'spice' / 'eismixer.spice'}"),
        (".param rangebit=0 plo=0 kick=0", f".param rangebit=0 plo=0 kick={emitter_kick} kickbase={base_kick}"),
    ]
    for old, new in changes:
        if old not in body:
            raise ngspice.SimulationError(f"benches/kick.sp holds no '{old}'")
        body = body.replace(old, new)

    # the kick bench's own fine window gives way to CLOCK
    body, count = re.subn(r"\* FINE WINDOW\n(\*.*\n)*vtick .*\nrtick .*\n", "", body)
    if count != 1:
        raise ngspice.SimulationError("benches/kick.sp no longer has its FINE WINDOW block")
    saves = " ".join(setting["nodes"])
    return f"""{title}
{ngspice.corner_header(**ngspice.CORNERS[CORNER])}.include {cells}
{body}
ikickbase 0 {BASE_NODE} pulse(0 {{kickbase}} 7n 0.2p 0.2p 0.3p 1)

{clock(span + GUARD)}
.save {saves}

.control
set num_threads=1
tran 0.5p {KICK_TIME + RECORD:.6g} {RECORD_START:.6g} 0.5p
write run.raw
.endc
.end
"""


def tank_deck(span):
    """Three kicked L-C tanks (30, 500 and 1000 GHz, 100 fF) with a negative conductance that
    makes each grow at 2/ns, under the same step control as the mixer runs."""
    tanks = []
    for name, frequency in (("low", 30e9), ("mid", 500e9), ("high", 1000e9)):
        inductance = 1 / ((2 * np.pi * frequency) ** 2 * 100e-15)
        tanks.append(f"ik{name} 0 {name} pulse(0 1m 7n 0.2p 0.2p 0.3p 1)\n"
                     f"c{name} {name} 0 100f\nl{name} {name} 0 {inductance:.6e}\n"
                     f"g{name} {name} 0 {name} 0 -0.4m")
    return f"""* growing tanks under the fine window's steps
{chr(10).join(tanks)}
{clock(span + GUARD)}.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.5p {KICK_TIME + span + GUARD:.6g} {RECORD_START:.6g} 0.5p
write run.raw
.endc
.end
"""


# RUNS

def simulate(job):
    """One ngspice run in this worker process; returns its CPU seconds (user plus system)."""
    deck, folder = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(deck, folder, "run", timeout=None)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def largest_step(time, span):
    steps = np.diff(time[(time >= KICK_TIME) & (time <= KICK_TIME + span + GUARD)])
    if steps.max() > TICK * (1 + 1e-6):
        raise ngspice.SimulationError(f"a step of {steps.max() * 1e15:.2f} fs in the fine window")
    return steps.max(), steps.size


def band_name(band):
    return f"{band[0] / 1e9:g}-{band[1] / 1e9:g} GHz"



def measure(folder, nodes, span):
    """Both bands in 0.1 ns windows over the fine window, and the low band in 1 ns windows
    over the whole record, by (node, band)."""
    quiet = ngspice.read_raw(folder / "quiet" / "run.raw")
    kicked = ngspice.read_raw(folder / "kicked" / "run.raw")
    figures = {}
    for node in nodes:
        before = kicked["time"] <= KICK_TIME
        parted = np.abs(kicked[node][before] - np.interp(kicked["time"][before], quiet["time"], quiet[node])).max()
        largest, count = largest_step(kicked["time"], span)
        print(f"  {node}: runs differ by {parted:.1e} V before the kick, largest step in the fine window "
              f"{largest * 1e15:.2f} fs ({count} steps)")
        records = (quiet["time"], quiet[node], kicked["time"], kicked[node], KICK_TIME)
        low, high = kick.BANDS
        figures[node, band_name(low)] = kick.fine_window(*records, low, span, WINDOW, LONG_GUARD, 0.25e-12)
        figures[node, band_name(high)] = kick.fine_window(*records, high, span, WINDOW, GUARD, 5e-15)
        figures[node, f"{band_name(low)}, 1 ns windows"] = kick.fine_window(*records, low, LONG_SPAN, LONG_WINDOW,
                                                                          LONG_GUARD, 0.25e-12)
    return figures


def report(pair, figures):
    for (node, band), figure in figures.items():
        window = LONG_WINDOW if band.endswith("1 ns windows") else WINDOW
        rise = f"{figure.growth:.3f} from one window to the next"
        if figure.grows:
            level = 20 * np.log10(figure.peaks[figure.growth_window] / figure.early)
            growth = f"grows {rise} at {figure.growth_window * window * 1e9:.1f} ns, {level:+.1f} dB on the second"
        else:
            growth = f"no growth, largest ratio {rise}"
        print(f"{pair} {node} {band}: windows {figure.first:.2e} (kick), {figure.early:.2e}, ..., "
              f"{figure.late:.2e} V, decay {figure.decay:.3g} ({20 * np.log10(figure.decay):.1f} dB, "
              f"{-figure.rate / 1e9:.2f}/ns), {growth}")


def tank_check(folder, span):
    """The fine window's steps must keep a 2/ns growth at 30 GHz to 1 THz."""
    cpu = simulate((tank_deck(span), folder))
    record = ngspice.read_raw(folder / "run.raw")
    time = record["time"]
    largest, count = largest_step(time, span)
    print(f"tanks: largest step in the fine window {largest * 1e15:.2f} fs ({count} steps)")
    for name, band in (("low", kick.BANDS[0]), ("mid", kick.BANDS[1]), ("high", kick.BANDS[1])):
        figure = kick.fine_window(time, np.zeros_like(time), time, record[f"v({name})"], KICK_TIME, band, span,
                                  WINDOW, GUARD)
        print(f"tank {name}: growth {figure.rate / 1e9:.2f}/ns against 2/ns, from one window to the next "
              f"{figure.growth:.3f}")
        if not figure.grows or abs(figure.rate - 2e9) > 0.2e9:
            raise ngspice.SimulationError(f"the fine window's steps do not keep the growth of tank {name}")
    return cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="the schematic core instead of the extracted one")
    parser.add_argument("--span", type=float, default=SPAN, help="length of the fine window after the kick (s)")
    parser.add_argument("--reuse", action="store_true", help="measure the runs already made")
    args = parser.parse_args()
    if args.span < 3 * WINDOW:
        parser.error("the fine window must hold at least three 0.1 ns windows")

    check_base_node()
    kind = "schematic" if args.schematic else "extracted"
    folder = ROOT / "build" / "kick_fine" / kind
    if not args.reuse:
        netlists = {}
        if not args.schematic:
            count, total = extracted_core()
            netlists["mixer_core"] = EXTRACTED
            print(f"extracted core: {EXTRACTED.relative_to(ROOT)}, {count} wiring capacitors, "
                  f"{total * 1e15:.0f} fF")
        cells = testbench.cells_file(folder, netlists)
        print(f"tank check: {tank_check(folder / 'tanks', args.span):.0f} s CPU")

        jobs, names = [], []
        for pair in PAIRS:
            for state in ("quiet", "kicked"):
                jobs.append((fine_deck(cells, pair, state == "kicked", args.span), folder / pair / state))
                names.append(f"{pair} {state}")
        with ProcessPoolExecutor(max_workers=2) as pool:
            seconds = list(pool.map(simulate, jobs))
        (folder / "cpu.json").write_text(json.dumps(dict(zip(names, seconds)), indent=1))
    seconds = json.loads((folder / "cpu.json").read_text())
    for name, cpu in seconds.items():
        print(f"{name}: {cpu / 60:.1f} min CPU")
    print(f"CPU time of the four runs: {sum(seconds.values()) / 60:.1f} min")

    figures = {}
    for pair, setting in PAIRS.items():
        print(f"{pair} pair, {CORNER}, high gain, LO 0 dBm, {kind} core:")
        found = measure(folder / pair, setting["nodes"], args.span)
        report(pair, found)
        figures.update({(pair, *key): value for key, value in found.items()})

    pair, node, band = kick.worst_band(figures)
    if figures[pair, node, band].grows:
        print(f"kick_fine: grows at {node} in {band}")
    else:
        print("kick_fine: decays")


if __name__ == "__main__":
    main()
