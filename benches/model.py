"""Model of the mixer from block runs, compared with its own transistor runs (command bench), or make model."""

import argparse
import json
import os
import re
import subprocess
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
STEP = 1e-12                   # 1 ps held the trim bench's phasors within 0.03 dB of 0.5 ps
SETTLE = 10e-9                 # as conv: LO and self-heating from the operating point
LO_SETTLE = 3e-9               # LO-only run; 8 ns moved the pumping current's harmonics by 0.3 %
SMALL_POWER = -30.0            # dBm available, as conv
STAIRCASE = (-30, -20, -14, -10, -8, -6, -4, -2)      # dBm available, linearity range; the fit needs the compression past -6 dBm at slow_cold
STAIR_SETTLE = 1e-9
STAIR_LENGTH = STAIR_SETTLE + IF_PERIOD
DELTA_CURRENT = 0.5e-6         # differential base offset of the DC run, through R_B
PAIR_SPAN = (-0.95, 3.0)       # injected current over the op's pair current
SWEEP_STEP = 0.025             # of the pair current, so that every state below is a point of the sweep
STATES = (-0.95, -0.8, -0.6, -0.4, -0.2, 0.0, 0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0)
RANGES = {0: "hg", 1: "lin"}


# BLOCK RUNS: RF PAIRS, INPUT NETWORK, SPLIT, LOAD AND BUFFER

TAILS = ("tail1", "tail2")
CLAMP = (0.2, 2.6)             # V, each tail's clamp diodes; the tails sit between 0.6 and 1.8 V
CLAMP_MARGIN = 0.1             # V of reverse bias on both clamps at every point, so they carry about 1e-14 A


def tail_sinks():
    """Current sinks of V(ctl) amperes per volt on the tail nodes, each tail clamped by two
    diodes. Without the clamps, Newton's first iterations pushed a tail far outside any real
    voltage where a sink fed nearly all of the LO transistor's current, and the operating
    point of the linearity range at tt on the extracted core failed to converge."""
    low, high = CLAMP
    lines = [f"vclamplow clamplow 0 {low:g}", f"vclamphigh clamphigh 0 {high:g}",
             ".model dclamp d(is=1e-14)"]
    for label, tail in zip("ab", TAILS):
        node = core_net(tail)
        lines += [f"gpair{label} {node} 0 ctl 0 1",
                  f"dclamp{label}high {node} clamphigh dclamp",
                  f"dclamp{label}low clamplow {node} dclamp"]
    return "\n".join(lines)


def check_tails(record, suffixes):
    """Every point of the runs must leave both clamps reverse-biased."""
    low, high = CLAMP
    for tail in TAILS:
        for suffix in suffixes:
            key = f"v({core_net(tail)}){suffix}"
            if key not in record:
                raise ngspice.SimulationError(f"block run lacks {key}")
            values = np.asarray(record[key])
            if not np.all(np.isfinite(values)) or values.min() < low + CLAMP_MARGIN or values.max() > high - CLAMP_MARGIN:
                raise ngspice.SimulationError(f"{tail} reached a clamp: {values.min():.3f} to {values.max():.3f} V")


def block_run(header, cells, rangebit, workdir):
    """LO off. Current sinks on the pairs' joined emitters move both pairs' current together;
    a DC sweep with a small base offset gives each pair's transconductance, AC at 12 GHz the
    input network at each pair current, AC at 1.5 GHz the load and buffer from a current
    injected at the core's IF nodes, and the operating point the load share.

    Each analysis is an ngspice run of its own. ngspice clears a NaN in a self-heating
    temperature once a process and lets later ones through, and a run that had gone on
    from a failed DC point failed the AC operating points after it."""
    workdir = Path(workdir)
    bases = {}
    for drive in ("0.5", "0"):
        rf = (f"vrfp rfsp 0 dc 0 ac {drive}\nvrfn rfsn 0 dc 0 ac {drive} 180\n"
              "rrfp rfsp rfp 50\nrrfn rfsn rfn 50")
        bases[drive] = testbench.deck(header, cells, rangebit, rf=rf, lo_scale="0", title="eismixer model block runs")
    devices = find_devices(bases["0"], ROOT)
    quad = devices.quad
    saves = [collector(q) for q in quad.values()] + [collector(q) for q in devices.load + devices.dump]
    saves += [f"v({core_net(name)})" for name in TAILS] + ["v(xdut.trim_p)", "v(xdut.trim_n)"]

    def deck(control, level=0.0, offset=0.0, if_drive=False, nodesets=""):
        base, current = (bases["0"], "0.5") if if_drive else (bases["0.5"], "0")
        return base + nodesets + f"""vctl ctl 0 dc {level:.9g}
{tail_sinks()}
idelta xdut.trim_p xdut.trim_n dc {offset:g}
iifp xdut.if_p 0 dc 0 ac {current}
iifn xdut.if_n 0 dc 0 ac {current} 180
.control
set num_threads=1
set filetype=binary
{control}
.endc
.end
"""

    # operating point
    log = ngspice.run(deck(f"""save {' '.join(saves)}
op
write block_op.raw
let pair = {collector(quad['em3'])} + {collector(quad['em4'])}
echo "pair current = $&pair"
"""), workdir, "block_op")
    match = re.search(r"pair current = ([-+0-9.eE]+)", log)
    if not match:
        raise ngspice.SimulationError("block run printed no pair current")
    pair_current = float(match.group(1))

    # DC sweeps at both base offsets, down from the largest current
    low, high = (share * pair_current for share in PAIR_SPAN)
    step = SWEEP_STEP * pair_current
    for name, offset in (("block_dc_minus", -DELTA_CURRENT), ("block_dc_plus", DELTA_CURRENT)):
        ngspice.run(deck(f"""save all {' '.join(saves)}
dc vctl {high:.9g} {low:.9g} {-step:.9g}
write {name}.raw""", offset=offset), workdir, name)

    # input network at each state, then load and buffer
    sweep = ngspice.read_raw(workdir / "block_dc_plus.raw")
    for index, share in enumerate(STATES):
        ngspice.run(deck(f"""save v(rfp) v(rfn) v(xdut.trim_p) v(xdut.trim_n)
ac lin 1 {F_RF:g} {F_RF:g}
write block_rf_{index}.raw""", level=share * pair_current, nodesets=nodesets(sweep, share, pair_current)),
                    workdir, f"block_rf_{index}")
    ngspice.run(deck(f"""save v(ifp) v(ifn) v(xdut.if_p) v(xdut.if_n)
ac lin 1 {F_IF:g} {F_IF:g}
write block_if.raw""", if_drive=True), workdir, "block_if")
    return devices, pair_current


def nodesets(sweep, share, pair_current):
    """Nodesets at every circuit node from the DC sweep's point at SHARE. From scratch, the
    operating point at the lowest currents failed at some corners, while the sweep reaches
    them by continuation."""
    values = sweep["v(v-sweep)"]
    index = int(np.argmin(np.abs(values - share * pair_current)))
    if abs(values[index] - share * pair_current) > 1e-3 * SWEEP_STEP * pair_current:
        raise ngspice.SimulationError(f"the DC sweep has no point at {share:g} of the pair current")
    names = [name for name in sweep if name.startswith("v(") and name != "v(v-sweep)"
             and not name[2:].startswith(("n.", "q.")) and "#" not in name]
    lines = [f".nodeset {name}={sweep[name][index]:.10g}" for name in names]
    if len(lines) < 100 or not all(np.isfinite(sweep[name][index]) for name in names):
        raise ngspice.SimulationError("the DC sweep's node voltages are missing or not finite")
    return "\n".join(lines) + "\n"


def joined(paths):
    """Records of several runs as one, named as ngspice names appended plots."""
    record = {}
    for index, path in enumerate(paths):
        suffix = "" if index == 0 else f"#{index}"
        for name, values in ngspice.read_raw(path).items():
            record[name + suffix] = values
    return record


def pair_tables(record, devices):
    """Each pair's differential transconductance against its collector current, from the
    DC sweep's two base offsets."""
    # two sweeps, one a base offset, written one after the other
    try:
        sweep = np.r_[record["v(v-sweep)"], record["v(v-sweep)#1"]]
        ic = {net: np.r_[collector_current(record, q), record[f"i(@{q}[ic])#1"]]
              for net, q in devices.quad.items()}
        offset = np.r_[record["v(xdut.trim_p)"] - record["v(xdut.trim_n)"],
                       record["v(xdut.trim_p)#1"] - record["v(xdut.trim_n)#1"]]
    except KeyError as missing:
        raise ngspice.SimulationError(f"DC sweep of the pairs lacks {missing}") from None
    half = sweep.size // 2
    if sweep.size != 2 * half or half < 8 or np.any(sweep[:half] != sweep[half:]):
        raise ngspice.SimulationError("DC sweeps of the pairs are garbled")

    # the sweeps run down from the largest current, whose operating point converges
    # at every corner; near cut-off a first point failed at tt on the extracted core
    order = np.r_[np.argsort(sweep[:half]), half + np.argsort(sweep[:half])]
    sweep, offset = sweep[order], offset[order]
    ic = {net: values[order] for net, values in ic.items()}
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


def input_states(record, pair_current):
    """Differential input impedance at the pins and base-to-pin transfer at each pair current."""
    currents, impedances, transfers = [], [], []
    for index, share in enumerate(STATES):
        suffix = "" if index == 0 else f"#{index}"
        try:
            pin_p, pin_n = record[f"v(rfp){suffix}"][0], record[f"v(rfn){suffix}"][0]
            base = record[f"v(xdut.trim_p){suffix}"][0] - record[f"v(xdut.trim_n){suffix}"][0]
        except KeyError as missing:
            raise ngspice.SimulationError(f"AC states lack {missing}") from None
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
    devices, pair_current = block_run(header, cells, rangebit, workdir)
    dc = joined([workdir / "block_dc_minus.raw", workdir / "block_dc_plus.raw"])
    check_tails(dc, ["", "#1"])
    tables = pair_tables(dc, devices)
    share, dump = load_share(ngspice.read_raw(workdir / "block_op.raw"), devices)
    states = joined([workdir / f"block_rf_{index}.raw" for index in range(len(STATES))])
    currents, impedances, transfers = input_states(states, pair_current)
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


@dataclass
class Figures:
    models: dict
    gain_hg: float
    gain_lin: float
    errors: dict
    fit: model.CompressionFit
    iip3: float
    seconds: float


def figures(models, gain_hg, sources, phasors, seconds):
    small = phasors[0]
    gain_lin = tones.power_dbm(small, 100.0) - SMALL_POWER
    in_phase = (phasors * np.conj(small) / abs(small)).real
    fit = model.fit_compression(sources, in_phase)
    errors = {"hg": models["hg"].gain_db - gain_hg, "lin": models["lin"].gain_db - gain_lin}
    return Figures(models, gain_hg, gain_lin, errors, fit, model.iip3_dbm(fit), seconds)


def report(result, phasors):
    for label, item in result.models.items():
        p = item.parameters
        print(f"model {label}: pumping current DC {item.pumping_dc * 1e3:.3f} mA, fundamental "
              f"{item.pumping_fundamental * 1e3:.3f} mA (LO-only run, transistors)")
        print(f"model {label}: pair transconductance at the standing current {item.pair_gm * 1e3:.2f} mS "
              f"(DC run), conversion transconductance {abs(p.conversion_transconductance) * 1e3:.2f} mS")
        print(f"model {label}: input impedance {p.input_impedance.real:.1f}{p.input_impedance.imag:+.1f}j ohm, "
              f"divider {abs(model.input_divider(p.input_impedance)):.3f} (AC run at 12 GHz)")
        print(f"model {label}: load share {p.load_share:.3f}, dump share {item.dump_share:.3f} (operating point)")
        print(f"model {label}: R_L {item.load_resistance:.1f} ohm with {item.load_capacitance * 1e15:.0f} fF, "
              f"buffer gain {abs(item.buffer_gain):.3f} into 100 ohm (AC run at 1.5 GHz)")
    print(f"transistors hg: conversion gain {result.gain_hg:.3f} dB (conv-style run)")
    print(f"transistors lin: conversion gain {result.gain_lin:.3f} dB (first step of the staircase)")
    for power, value in zip(STAIRCASE, phasors):
        print(f"transistors lin staircase {power:+d} dBm: IF {tones.power_dbm(value, 100.0):.2f} dBm, "
              f"gain {tones.power_dbm(value, 100.0) - power:.2f} dB")
    a1, a3, a5 = result.fit.odd_polynomial
    print(f"model fit to the staircase: a1 {a1:.4g}, a3 {a3:.4g} 1/V^2, a5 {a5:.4g} 1/V^4 on {result.fit.points} points")
    print(f"gain_hg_db = {result.models['hg'].gain_db:.3f}")
    print(f"gain_lin_db = {result.models['lin'].gain_db:.3f}")
    print(f"gain_hg_transistors_db = {result.gain_hg:.3f}")
    print(f"gain_lin_transistors_db = {result.gain_lin:.3f}")
    print(f"gain_error_hg_db = {result.errors['hg']:.3f}")
    print(f"gain_error_lin_db = {result.errors['lin']:.3f}")
    print(f"gain_error_db = {max(abs(e) for e in result.errors.values()):.3f}")
    print(f"iip3_lin_dbm = {result.iip3:.3f}")
    print(f"fit_residual = {result.fit.residual:.5f}")
    print(f"cpu_s = {result.seconds:.0f}")


def write_compression(path, result, sources, phasors):
    """The staircase and its fit, for the datasheet's plot."""
    small = phasors[0]
    in_phase = (phasors * np.conj(small) / abs(small)).real
    data = {
        "source": "model bench, linearity-range staircase on the transistors and the model's fit",
        "available_dbm": list(STAIRCASE),
        "source_amplitude_v": [float(x) for x in sources],
        "output_in_phase_v": [float(y) for y in in_phase],
        "output_dbm": [tones.power_dbm(value, 100.0) for value in phasors],
        "coefficients": list(result.fit.coefficients),
        "residual": result.fit.residual,
        "iip3_dbm": result.iip3,
        "gain_lin_model_db": result.models["lin"].gain_db,
        "gain_lin_transistors_db": result.gain_lin,
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def table(corners, jobs):
    """The model at every corner, outside the sign-off tool: one process a corner, so that
    each one's CPU time is its own."""
    def one(corner):
        done = subprocess.run([sys.executable, __file__, "--corner", corner, "--jobs", "1"], cwd=ROOT,
                              capture_output=True, text=True)
        folder = ROOT / "build" / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "report.txt").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ngspice.SimulationError(f"model at {corner} failed: {done.stderr.strip()[-400:]}")
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(corners, pool.map(one, corners)))
    print("| corner | hg, model | hg, transistors | lin, model | lin, transistors | gain error | "
          "IIP3 lin, model | fit residual | CPU |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, r in results.items():
        print(f"| {corner} | {r['gain_hg_db']:.2f} dB | {r['gain_hg_transistors_db']:.2f} dB | "
              f"{r['gain_lin_db']:.2f} dB | {r['gain_lin_transistors_db']:.2f} dB | {r['gain_error_db']:.2f} dB | "
              f"{r['iip3_lin_dbm']:.2f} dBm | {r['fit_residual']:.4f} | {r['cpu_s'] / 60:.1f} min |")
    print(f"each corner's whole output: {ROOT / 'build' / 'model'}/CORNER/report.txt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=tuple(ngspice.CORNERS), default="tt", help="outside the sign-off tool")
    parser.add_argument("--table", action="store_true", help="every sign-off corner, side by side")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    if args.table:
        table(tuple(ngspice.CORNERS), args.jobs)
        return
    header, cells, workdir = testbench.setting(ngspice.corner_header(**ngspice.CORNERS[args.corner]),
                                               ROOT / "build" / "model" / args.corner)
    models, gain_hg, sources, phasors, seconds = evaluate(header, cells, workdir, args.jobs)
    result = figures(models, gain_hg, sources, phasors, seconds)
    report(result, phasors)
    write_compression(Path(workdir) / "compression.json", result, sources, phasors)


if __name__ == "__main__":
    main()
