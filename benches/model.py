"""Model of the mixer from block runs, compared with its own transistor runs (command bench), or make model."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import mixer, model, ngspice, pumped, testbench, tones  # noqa: E402
from eismixer.blocks import PAIRS, collector, collector_current, core_net, find_devices  # noqa: E402

F_RF = 12e9
F_LO = mixer.LO_FREQUENCY
F_IF = mixer.IF_FREQUENCY
IF_PERIOD = 1 / F_IF
LO_PERIOD = 1 / F_LO
STEP = 0.5e-12
SETTLE = 10e-9                 # as conv: LO and self-heating from the operating point
LO_SETTLE = 3e-9               # LO-only run; 8 ns moved the pumping current's harmonics by 0.3 %
SMALL_POWER = -30.0            # dBm available, as conv
STAIRCASE = (-30, -20, -17, -14, -12, -10, -8, -6)    # dBm available, linearity range
STAIR_SETTLE = 1e-9
STAIR_LENGTH = STAIR_SETTLE + IF_PERIOD
DELTA_CURRENT = 0.5e-6         # differential base offset of the DC run, through R_B
PAIR_SPAN = (-0.97, 3.0)       # injected current over the op's pair current
STATES = (-0.95, -0.8, -0.6, -0.4, -0.2, 0.0, 0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0)
RANGES = {0: "hg", 1: "lin"}


# BLOCK RUNS: RF PAIRS, INPUT NETWORK, SPLIT, LOAD AND BUFFER

def block_run(header, cells, rangebit, workdir):
    """LO off. Current sinks on the pairs' joined emitters move both pairs' current together;
    a DC sweep with a small base offset gives each pair's transconductance, AC at 12 GHz the
    input network at each pair current, AC at 1.5 GHz the load and buffer from a current
    injected at the core's IF nodes, and the operating point the load share."""
    rf = ("vrfp rfsp 0 dc 0 ac 0.5\nvrfn rfsn 0 dc 0 ac 0.5 180\n"
          "rrfp rfsp rfp 50\nrrfn rfsn rfn 50")
    deck = testbench.deck(header, cells, rangebit, rf=rf, lo_scale="0", title="eismixer model block runs")
    devices = find_devices(deck, ROOT)
    quad = devices.quad
    saves = [collector(q) for q in quad.values()] + [collector(q) for q in devices.load + devices.dump]
    states = " ".join(f"{s:g}" for s in STATES)
    deck += f"""vctl ctl 0 dc 0
gpaira {core_net('tail1')} 0 ctl 0 1
gpairb {core_net('tail2')} 0 ctl 0 1
idelta xdut.trim_p xdut.trim_n dc 0
iifp xdut.if_p 0 dc 0 ac 0
iifn xdut.if_n 0 dc 0 ac 0
.control
set num_threads=1
set filetype=binary
save {' '.join(saves)} v(xdut.trim_p) v(xdut.trim_n)
op
write block_op.raw
let pair = {collector(quad['em3'])} + {collector(quad['em4'])}
echo "pair current = $&pair"
set pairvalue = "$&pair"
let low = {PAIR_SPAN[0]} * pair
let high = {PAIR_SPAN[1]} * pair
let step = (high - low) / 160
dc vctl $&low $&high $&step idelta -{DELTA_CURRENT:g} {DELTA_CURRENT:g} {2 * DELTA_CURRENT:g}
write block_dc.raw
save v(rfp) v(rfn) v(xdut.trim_p) v(xdut.trim_n)
set appendwrite
foreach share {states}
  let level = $share * $pairvalue
  alter vctl dc = $&level
  ac lin 1 {F_RF:g} {F_RF:g}
  write block_rf.raw
end
unset appendwrite
alter vctl dc = 0
alter vrfp acmag = 0
alter vrfn acmag = 0
alter iifp acmag = 0.5
alter iifn acmag = 0.5
alter iifn acphase = 180
save v(ifp) v(ifn) v(xdut.if_p) v(xdut.if_n)
ac lin 1 {F_IF:g} {F_IF:g}
write block_if.raw
.endc
.end
"""
    log = ngspice.run(deck, workdir, "block")
    match = re.search(r"pair current = ([-+0-9.eE]+)", log)
    if not match:
        raise ngspice.SimulationError("block run printed no pair current")
    pair_current = float(match.group(1))
    return deck, devices, pair_current


def pair_tables(record, devices):
    """Each pair's differential transconductance against its collector current, from the
    DC sweep's two base offsets."""
    sweep = record["v(v-sweep)"]
    half = sweep.size // 2
    if sweep.size != 2 * half or half < 8:
        raise ngspice.SimulationError("DC sweep of the pairs is garbled")
    ic = {net: collector_current(record, q) for net, q in devices.quad.items()}
    offset = record["v(xdut.trim_p)"] - record["v(xdut.trim_n)"]
    step = offset[half:] - offset[:half]
    if np.any(np.abs(step) < 1e-6):
        raise ngspice.SimulationError("the base offset did not move")
    tables = {}
    for name, (plus, minus) in PAIRS.items():
        difference = ic[plus] - ic[minus]
        total = ic[plus] + ic[minus]
        current = (total[:half] + total[half:]) / 2
        gm = (difference[half:] - difference[:half]) / step
        keep = current > 1e-6
        tables[name] = model.PairTable(current[keep], gm[keep])
    return tables


def load_share(record, devices):
    quad = sum(collector_current(record, q)[0] for q in devices.quad.values())
    load = sum(collector_current(record, q)[0] for q in devices.load)
    dump = sum(collector_current(record, q)[0] for q in devices.dump)
    return load / quad, dump / quad


def input_states(path, pair_current):
    """Differential input impedance at the pins and base-to-pin transfer at each pair current."""
    record = ngspice.read_raw(path)
    currents, impedances, transfers = [], [], []
    for index, share in enumerate(STATES):
        suffix = "" if index == 0 else f"#{index}"
        try:
            pin_p, pin_n = record[f"v(rfp){suffix}"][0], record[f"v(rfn){suffix}"][0]
            base = record[f"v(xdut.trim_p){suffix}"][0] - record[f"v(xdut.trim_n){suffix}"][0]
        except KeyError as missing:
            raise ngspice.SimulationError(f"{path} lacks {missing}") from None
        pin = pin_p - pin_n
        current = (0.5 - pin_p) / 50
        currents.append(pair_current * (1 + share))
        impedances.append(pin / current)
        transfers.append(base / pin)
    return np.array(currents), np.array(impedances), np.array(transfers)


def interpolate_complex(x, xs, values):
    return np.interp(x, xs, values.real) + 1j * np.interp(x, xs, values.imag)


# LO-ONLY RUN: PUMPING CURRENT OF EACH PAIR

def lo_run(header, cells, rangebit, devices, workdir):
    deck = testbench.deck(header, cells, rangebit, title="eismixer LO-only run for the model")
    quad = devices.quad
    deck += f""".control
set num_threads=1
set filetype=binary
save {' '.join(collector(q) for q in quad.values())}
tran {STEP:g} {LO_SETTLE:.6g} {LO_SETTLE - LO_PERIOD - 2e-12:.6g} {STEP:g}
write lo.raw
.endc
.end
"""
    ngspice.run(deck, workdir, "lo")
    record = ngspice.read_raw(Path(workdir) / "lo.raw")
    times = record["time"]
    grid = LO_SETTLE - LO_PERIOD + LO_PERIOD * np.arange(257) / 256
    if times[0] > grid[0] or times[-1] < grid[-1] * (1 - 1e-9):
        raise ngspice.SimulationError("LO-only run is shorter than one LO period")
    pair_a = collector_current(record, quad["em3"]) + collector_current(record, quad["em4"])
    pair_b = collector_current(record, quad["em5"]) + collector_current(record, quad["em6"])
    return grid, np.interp(grid, times, pair_a), np.interp(grid, times, pair_b)


# TRANSISTOR RUNS FOR THE COMPARISON

def conv_run(header, cells, workdir):
    """High-gain range as conv runs it: -30 dBm, 10 ns start, last four IF periods."""
    amplitude = tones.available_amplitude(SMALL_POWER, 100.0) / 2
    rf = (f"vrfp rfsp 0 dc 0 sin(0 {amplitude:.6g} 12G)\nvrfn rfsn 0 dc 0 sin(0 {-amplitude:.6g} 12G)\n"
          "rrfp rfsp rfp 50\nrrfn rfsn rfn 50")
    stop = SETTLE + 4 * IF_PERIOD
    deck = testbench.deck(header, cells, 0, rf=rf, title="eismixer high-gain conversion, transistors")
    deck += f""".control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn)
tran {STEP:g} {stop:.6g} {SETTLE - 20e-12:.6g} {STEP:g}
write conv_hg.raw
.endc
.end
"""
    ngspice.run(deck, workdir, "conv_hg")
    record = ngspice.read_raw(Path(workdir) / "conv_hg.raw")
    return mixer.output_power_dbm(record, F_IF) - SMALL_POWER


def staircase_times():
    """(start, length) of each step's measuring window; the first step is conv's own."""
    windows = [(SETTLE, 2 * IF_PERIOD)]
    edge = SETTLE + 2 * IF_PERIOD
    for _ in STAIRCASE[1:]:
        windows.append((edge + STAIR_SETTLE, IF_PERIOD))
        edge += STAIR_LENGTH
    return windows, edge


def staircase_run(header, cells, workdir):
    """Linearity range, one RF tone whose amplitude steps up at zero crossings of the tone."""
    windows, stop = staircase_times()
    amplitudes = [tones.available_amplitude(p, 100.0) / 2 for p in STAIRCASE]
    edges = [SETTLE + 2 * IF_PERIOD + k * STAIR_LENGTH for k in range(len(STAIRCASE) - 1)]
    points = [f"0 {amplitudes[0]:.6g}"]
    for edge, before, after in zip(edges, amplitudes, amplitudes[1:]):
        points += [f"{edge:.6g} {before:.6g}", f"{edge + 1e-13:.6g} {after:.6g}"]
    rf = (f"vamp amp 0 pwl({' '.join(points)})\n"
          f"brfp rfsp 0 v = v(amp) * sin(2 * pi * {F_RF:g} * time)\n"
          f"brfn rfsn 0 v = -v(amp) * sin(2 * pi * {F_RF:g} * time)\n"
          "rrfp rfsp rfp 50\nrrfn rfsn rfn 50")
    deck = testbench.deck(header, cells, 1, rf=rf, title="eismixer linearity-range compression staircase")
    deck += f""".control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn)
tran {STEP:g} {stop:.6g} {SETTLE - 20e-12:.6g} {STEP:g}
write staircase.raw
.endc
.end
"""
    ngspice.run(deck, workdir, "staircase")
    record = ngspice.read_raw(Path(workdir) / "staircase.raw")
    signal = mixer.differential(record, "ifp", "ifn")
    # phasors taken against absolute time, so that every window shares the source's phase
    phasors = np.array([tones.tone_phasor(record["time"], signal, F_IF, start, length)
                        * np.exp(-2j * np.pi * F_IF * start) for start, length in windows])
    sources = 2 * np.array(amplitudes)
    return sources, phasors


# THE MODEL

@dataclass
class RangeModel:
    gain_db: float
    parameters: model.GainParameters
    pumping_dc: float
    pumping_fundamental: float
    pair_gm: float
    load_resistance: float
    load_capacitance: float
    buffer_gain: complex
    dump_share: float
    tables: dict


def range_model(header, cells, rangebit, workdir):
    workdir = Path(workdir)
    deck, devices, pair_current = block_run(header, cells, rangebit, workdir)
    dc = ngspice.read_raw(workdir / "block_dc.raw")
    tables = pair_tables(dc, devices)
    share, dump = load_share(ngspice.read_raw(workdir / "block_op.raw"), devices)
    currents, impedances, transfers = input_states(workdir / "block_rf.raw", pair_current)
    ifrec = ngspice.read_raw(workdir / "block_if.raw")
    # the sources pull current out of IFP's side, as the quad does: the voltage falls
    transimpedance = -complex(ifrec["v(ifp)"][0] - ifrec["v(ifn)"][0])
    load = -complex(ifrec["v(xdut.if_p)"][0] - ifrec["v(xdut.if_n)"][0])

    times, pump_a, pump_b = lo_run(header, cells, rangebit, devices, workdir)
    if max(pump_a.max(), pump_b.max()) > currents[-1]:
        raise ngspice.SimulationError("pumping current beyond the input network's states")

    # quad transconductance and the base transfer, instant by instant
    quad = model.quad_transconductance(tables["a"], tables["b"], pump_a, pump_b)
    transfer = (interpolate_complex(pump_a, currents, transfers) + interpolate_complex(pump_b, currents, transfers)) / 2
    conversion = model.harmonic(times, quad * transfer.real, LO_PERIOD, 1) \
        + 1j * model.harmonic(times, quad * transfer.imag, LO_PERIOD, 1)
    admittance = np.mean((interpolate_complex(pump_a, currents, 1 / impedances)
                          + interpolate_complex(pump_b, currents, 1 / impedances))[:-1]) / 2

    parameters = model.GainParameters(conversion, 1 / admittance, share, transimpedance)
    load_admittance = 1 / load
    return RangeModel(
        gain_db=model.conversion_gain_db(parameters),
        parameters=parameters,
        pumping_dc=model.harmonic(times, pump_a, LO_PERIOD, 0).real,
        pumping_fundamental=2 * abs(model.harmonic(times, pump_a, LO_PERIOD, 1)),
        pair_gm=float(tables["a"](pair_current)),
        load_resistance=1 / load_admittance.real,
        load_capacitance=load_admittance.imag / (2 * np.pi * F_IF),
        buffer_gain=transimpedance / load,
        dump_share=dump,
        tables=tables,
    )


def cpu_seconds():
    return pumped.cpu_seconds()


def evaluate(header, cells, workdir, jobs=3):
    workdir = Path(workdir)
    began = cpu_seconds()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        stair = pool.submit(staircase_run, header, cells, workdir / "staircase")
        conv = pool.submit(conv_run, header, cells, workdir / "conv")
        models = {label: pool.submit(range_model, header, cells, rangebit, workdir / label)
                  for rangebit, label in RANGES.items()}
        models = {label: future.result() for label, future in models.items()}
        gain_hg = conv.result()
        sources, phasors = stair.result()
    return models, gain_hg, sources, phasors, cpu_seconds() - began


def report(models, gain_hg, sources, phasors, seconds):
    small = phasors[0]
    gain_lin = tones.power_dbm(small, 100.0) - SMALL_POWER
    in_phase = (phasors * np.conj(small) / abs(small)).real
    fit = model.fit_compression(sources, in_phase)

    for label, result in models.items():
        p = result.parameters
        print(f"model {label}: pumping current DC {result.pumping_dc * 1e3:.3f} mA, fundamental "
              f"{result.pumping_fundamental * 1e3:.3f} mA (LO-only run, transistors)")
        print(f"model {label}: pair transconductance at the standing current {result.pair_gm * 1e3:.2f} mS "
              f"(DC run), conversion transconductance {abs(p.conversion_transconductance) * 1e3:.2f} mS")
        print(f"model {label}: input impedance {p.input_impedance.real:.1f}{p.input_impedance.imag:+.1f}j ohm, "
              f"divider {abs(model.input_divider(p.input_impedance)):.3f} (AC run at 12 GHz)")
        print(f"model {label}: load share {p.load_share:.3f}, dump share {result.dump_share:.3f} (operating point)")
        print(f"model {label}: R_L {result.load_resistance:.1f} ohm with {result.load_capacitance * 1e15:.0f} fF, "
              f"buffer gain {abs(result.buffer_gain):.3f} into 100 ohm (AC run at 1.5 GHz)")
    print(f"transistors hg: conversion gain {gain_hg:.3f} dB (conv-style run)")
    print(f"transistors lin: conversion gain {gain_lin:.3f} dB (first step of the staircase)")
    for power, value in zip(STAIRCASE, phasors):
        print(f"transistors lin staircase {power:+d} dBm: IF {tones.power_dbm(value, 100.0):.2f} dBm, "
              f"gain {tones.power_dbm(value, 100.0) - power:.2f} dB")
    a1, a3, a5 = fit.odd_polynomial
    print(f"model fit: a1 {a1:.4g}, a3 {a3:.4g} 1/V^2, a5 {a5:.4g} 1/V^4 on {fit.points} points")
    errors = {"hg": models["hg"].gain_db - gain_hg, "lin": models["lin"].gain_db - gain_lin}
    print(f"gain_hg_db = {models['hg'].gain_db:.3f}")
    print(f"gain_lin_db = {models['lin'].gain_db:.3f}")
    print(f"gain_hg_transistors_db = {gain_hg:.3f}")
    print(f"gain_lin_transistors_db = {gain_lin:.3f}")
    print(f"gain_error_hg_db = {errors['hg']:.3f}")
    print(f"gain_error_lin_db = {errors['lin']:.3f}")
    print(f"gain_error_db = {max(abs(e) for e in errors.values()):.3f}")
    print(f"iip3_lin_dbm = {model.iip3_dbm(fit):.3f}")
    print(f"fit_residual = {fit.residual:.5f}")
    print(f"cpu_s = {seconds:.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=tuple(ngspice.CORNERS), default="tt", help="outside the sign-off tool")
    args = parser.parse_args()
    header, cells, workdir = testbench.setting(ngspice.corner_header(**ngspice.CORNERS[args.corner]),
                                               ROOT / "build" / "model" / args.corner)
    report(*evaluate(header, cells, workdir))


if __name__ == "__main__":
    main()
