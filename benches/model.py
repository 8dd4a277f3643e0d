"""Model of the mixer from block runs, compared with its own transistor runs (command bench), or make model."""

import argparse
import dataclasses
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

from eismixer import mixer, model, netlist, ngspice, noise, pumped, testbench, tones  # noqa: E402
from eismixer.blocks import PAIRS, QUAD, collector, collector_current, core_net, find_devices  # noqa: E402

F_RF = 12e9
F_LO = mixer.LO_FREQUENCY
F_IF = mixer.IF_FREQUENCY
IF_PERIOD = 1 / F_IF
LO_PERIOD = 1 / F_LO
STEP = 1e-12                   # 1 ps held the trim bench's phasors within 0.03 dB of 0.5 ps
LONG_STEP = 1.5e-12            # the RF runs, as conv
SETTLE = 10e-9                 # as conv: LO and self-heating from the operating point
LO_SETTLE = 3e-9               # LO-only run; 8 ns moved the pumping current's harmonics by 0.3 %
SMALL_POWER = -30.0            # dBm available, as conv
STAIRCASE = (-30, -25, -20, -17, -14, -12, -10, -8, -6, -4, -2)   # dBm available, linearity range; the steps to -12 dBm carry a3, and the fit needs the compression past -6 dBm at slow_cold
TWO_TONE_LEVELS = (-25.0, -20.0)   # dBm a tone at which the fit's intercept is read, as make iip3 runs them
STAIR_SETTLE = 1e-9
STAIR_LENGTH = STAIR_SETTLE + IF_PERIOD
DELTA_CURRENT = 0.5e-6         # differential base offset of the DC run, through R_B
PAIR_SPAN = (-0.95, 3.0)       # injected current over the op's pair current
SWEEP_STEP = 0.025             # of the pair current, so that every state below is a point of the sweep
STATES = (-0.95, -0.8, -0.6, -0.4, -0.2, 0.0, 0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0)
RANGES = {0: "hg", 1: "lin"}
NOISE_HARMONICS = 7            # LO harmonics whose bands the noise estimate takes at their own frequency
NOISE_SWEEP = (F_IF, NOISE_HARMONICS * F_LO + F_IF)   # in IF steps: every band k f_LO +- f_IF up to 75 GHz
HBT_CARD = "npn13g2_nx_vbic"   # the kit's VBIC card inside its npn13G2 subcircuit
FROZEN_PHASES = 8              # LO phases at which the noise bench freezes the LO, from phase 0
LO_HOLD_CURRENT = 250e-6       # into the LO bases through their 2 kohm bias resistors: past the LO's own swing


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


def block_run(header, cells, rangebit, workdir, with_noise=False):
    """LO off. Current sinks on the pairs' joined emitters move both pairs' current together;
    a DC sweep with a small base offset gives each pair's transconductance, AC at 12 GHz the
    input network at each pair current, AC at 1.5 GHz the load and buffer from a current
    injected at the core's IF nodes, and the operating point the load share.

    Each analysis is an ngspice run of its own. ngspice clears a NaN in a self-heating
    temperature once a process and lets later ones through, and a run that had gone on
    from a failed DC point failed the AC operating points after it.

    WITH_NOISE, the same runs also give what the noise estimate needs: the AC at each pair
    current sweeps every band that the LO folds to the IF, one more AC drives the bases
    with a differential current, the DC sweep saves the quad devices' g_m and r_bi, the
    operating point the currents of the quad's bases, the trim DAC and the IF buffer, and
    the kit's resistors of the core and buffer are measured on their own at the corner."""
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
    parts = noise_parts(bases["0"]) if with_noise else None
    if parts:
        saves += parts.saves()
        rf_sweep = f"ac lin {round(NOISE_SWEEP[1] / F_IF):d} {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}"
    else:
        rf_sweep = f"ac lin 1 {F_RF:g} {F_RF:g}"

    def deck(control, level=0.0, offset=0.0, rf_drive=True, if_drive=False, base_drive=False, nodesets=""):
        base = bases["0.5"] if rf_drive else bases["0"]
        current = "0.5" if if_drive else "0"
        return base + nodesets + f"""vctl ctl 0 dc {level:.9g}
{tail_sinks()}
idelta xdut.trim_p xdut.trim_n dc {offset:g} ac {1 if base_drive else 0}
iifp xdut.if_p 0 dc 0 ac {current}
iifn xdut.if_n 0 dc 0 ac {current} 180
{parts.lo_source() if parts else ''}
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
{parts.card_lines() if parts else ''}
let pair = {collector(quad['em3'])} + {collector(quad['em4'])}
echo "pair current = $&pair"
"""), workdir, "block_op")
    match = re.search(r"pair current = ([-+0-9.eE]+)", log)
    if not match:
        raise ngspice.SimulationError("block run printed no pair current")
    pair_current = float(match.group(1))

    if parts:
        parts.read_cards(log)

    # DC sweeps at both base offsets, down from the largest current
    low, high = (share * pair_current for share in PAIR_SPAN)
    step = SWEEP_STEP * pair_current
    for name, offset in (("block_dc_minus", -DELTA_CURRENT), ("block_dc_plus", DELTA_CURRENT)):
        ngspice.run(deck(f"""save all {' '.join(saves)}
dc vctl {high:.9g} {low:.9g} {-step:.9g}
write {name}.raw""", offset=offset), workdir, name)
    if parts:
        ngspice.run(deck(f"save {' '.join(saves)}\n{parts.lo_lines()}", offset=DELTA_CURRENT), workdir, "block_lo")

    # input network at each state, then load and buffer
    # nodesets from the sweep only where the operating point fails without them: with them
    # ngspice took dynamic gmin stepping at every state, about 12 s each
    for index, share in enumerate(STATES):
        control = f"""save v(rfp) v(rfn) v(xdut.trim_p) v(xdut.trim_n)
{rf_sweep}
write block_rf_{index}.raw"""
        try:
            ngspice.run(deck(control, level=share * pair_current), workdir, f"block_rf_{index}")
        except ngspice.SimulationError:
            sweep = ngspice.read_raw(workdir / "block_dc_plus.raw")
            ngspice.run(deck(control, level=share * pair_current, nodesets=nodesets(sweep, share, pair_current)),
                        workdir, f"block_rf_{index}_nodesets")
    if parts:
        ngspice.run(deck(f"""save v(xdut.trim_p) v(xdut.trim_n)
{rf_sweep}
write block_base.raw""", rf_drive=False, base_drive=True), workdir, "block_base")
    ngspice.run(deck(f"""save v(ifp) v(ifn) v(xdut.if_p) v(xdut.if_n)
ac lin 1 {F_IF:g} {F_IF:g}
write block_if.raw""", rf_drive=False, if_drive=True), workdir, "block_if")
    return devices, pair_current, parts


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


def frequency_index(record, suffix, frequency, path):
    try:
        frequencies = record[f"frequency{suffix}"].real
    except KeyError:
        raise ngspice.SimulationError(f"{path} lacks the frequency of plot '{suffix}'") from None
    found = np.flatnonzero(np.abs(frequencies - frequency) <= 1e-6 * frequency)
    if found.size != 1:
        raise ngspice.SimulationError(f"{path} has no point at {frequency / 1e9:g} GHz")
    return int(found[0])


def input_states(record, pair_current, path="the AC states"):
    """Differential input impedance at the pins and base-to-pin transfer at each pair current."""
    currents, impedances, transfers = [], [], []
    for index, share in enumerate(STATES):
        suffix = "" if index == 0 else f"#{index}"
        at = frequency_index(record, suffix, F_RF, path)
        try:
            pin_p, pin_n = record[f"v(rfp){suffix}"][at], record[f"v(rfn){suffix}"][at]
            base = record[f"v(xdut.trim_p){suffix}"][at] - record[f"v(xdut.trim_n){suffix}"][at]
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


# NOISE PARTS: WHAT THE BLOCK RUN SAVES AND MEASURES FOR THE NOISE ESTIMATE

def _chains(resistors):
    """Resistors joined through unnamed nets (net_...), which extraction leaves inside a split
    resistor: lists of devices, one a resistor of the schematic."""
    chains = []
    for device in resistors:
        inner = {n for n in device.nodes[:2] if n.startswith("net_")}
        joined = [c for c in chains if inner & {n for d in c for n in d.nodes[:2] if n.startswith("net_")}]
        merged = [device] + [d for c in joined for d in c]
        chains = [c for c in chains if c not in joined] + [merged]
    return chains


def core_resistors(lines):
    """{R_B, R_E, R_L: [chain, ...]} of the core, each chain a list of its rsil segments."""
    roles = noise.core_roles(lines)
    pins = netlist.parse_subckts(lines)["mixer_core"].pins
    local = [netlist.Device(d.path.removeprefix("xcore."), d.model,
                            tuple(n.removeprefix("xcore.") for n in d.nodes), d.params)
             for d in netlist.flatten(lines + [f"xcore {' '.join(pins)} mixer_core"], top_instances={"xcore"})
             if d.model == "rsil"]
    found = {}
    for role, count in (("R_B", 2), ("R_E", 4), ("R_L", 2)):
        chains = _chains([d for d in local if roles.get(d.path) == role])
        if len(chains) != count:
            raise ngspice.SimulationError(f"the core has {len(chains)} {role} resistors, not {count}")
        found[role] = chains
    return found


def _one(items, what):
    if len(items) != 1:
        raise ngspice.SimulationError(f"{len(items)} {what} found, not one")
    return items[0]


@dataclass
class NoiseParts:
    """Devices and resistors of the noise estimate, found by their nets, and what the block
    run reads for them."""
    followers: list     # Hbt of the IF buffer's emitter followers, P side first
    sinks: list         # Hbt of their current sinks
    output_resistors: list   # rsil Device from each follower's emitter to its IF pin
    sink_resistors: list     # rsil Device under each sink's emitter
    dac: dict           # "p"/"n" -> [Hbt] whose collectors feed the trim DAC's output there
    core: dict          # core_resistors()
    quad: dict = None   # emitter net -> Hbt
    cards: dict = None  # (device path, parameter) -> value printed by ngspice
    resistances: dict = None   # rsil geometry (w, l, b) -> ohm at the corner

    def geometries(self):
        segments = [d for chains in self.core.values() for chain in chains for d in chain]
        segments += self.output_resistors + self.sink_resistors
        keys = []
        for d in segments:
            key = self.geometry(d)
            if key not in keys:
                keys.append(key)
        return keys

    @staticmethod
    def geometry(device):
        return tuple(device.params.get(k, default) for k, default in (("w", "0.5e-6"), ("l", "0.5e-6"), ("b", "0")))

    def measure_resistors(self, header, workdir):
        """The kit's rsil of every geometry on its own at the corner, 1 mV across it: each
        resistor's own value for its noise, R_E, R_B and R_L inside the core too. A run of
        its own, because these sources slow the block run's operating points."""
        geometries = self.geometries()
        lines = [f"* eismixer model: the kit's resistors at the corner", header]
        for index, (w, l, b) in enumerate(geometries):
            lines += [f"xrmeas{index} rmeas{index} 0 0 rsil w={w} l={l} m=1 b={b}",
                      f"vrmeas{index} rmeas{index} 0 dc 1m"]
        lines += [".control", "set num_threads=1", "set filetype=binary", "op", "write resistors.raw",
                  ".endc", ".end", ""]
        ngspice.run("\n".join(lines), workdir, "resistors")
        record = ngspice.read_raw(Path(workdir) / "resistors.raw")
        values = {}
        for index, key in enumerate(geometries):
            try:
                current = -float(record[f"i(vrmeas{index})"][0].real)
            except KeyError:
                raise ngspice.SimulationError(f"the resistor run lacks i(vrmeas{index})") from None
            if not current > 0:
                raise ngspice.SimulationError(f"rsil {key} draws no current")
            values[key] = 1e-3 / current
        self.resistances = values
        return values

    def resistance(self, chain):
        return sum(self.resistances[self.geometry(d)] for d in chain)

    def carded(self):
        return [self.quad["em3"], self.followers[0], self.sinks[0]]

    def saves(self):
        names = []
        for h in self.quad.values():
            names += [f"@{h.qname}[ib]", f"@{h.qname}[gm]", f"@{h.qname}[gx]", f"v({h.path}.t)"]
        for h in self.followers + self.sinks:
            names += [f"@{h.qname}[ic]", f"@{h.qname}[ib]", f"@{h.qname}[gm]", f"@{h.qname}[gx]", f"v({h.path}.t)"]
        names += [f"@{h.qname}[ic]" for side in self.dac.values() for h in side]
        return names

    def card_lines(self):
        """ngspice prints the kit's card as the corner sets it (process factors and Nx)."""
        return "\n".join(f"print @{h.path}:{HBT_CARD}[{name}]" for h in self.carded()
                         for name in ("rbx", "re", "xrbx", "xre", "tnom"))

    def card_resistances(self, hbt, temperature_c):
        """r_bx and r_e of the card at a device temperature, with the card's exponents."""
        ratio = model.kelvin(temperature_c) / model.kelvin(self.cards[(hbt.path, "tnom")])
        return (self.cards[(hbt.path, "rbx")] * ratio ** self.cards[(hbt.path, "xrbx")],
                self.cards[(hbt.path, "re")] * ratio ** self.cards[(hbt.path, "xre")])

    def read_cards(self, log):
        self.cards = {(path, name): float(value) for path, name, value in
                      re.findall(rf"^@(\S+):{HBT_CARD}\[(\w+)\] = (\S+)", log, re.M)}
        for h in self.carded():
            for name in ("rbx", "re", "xrbx", "xre", "tnom"):
                if (h.path, name) not in self.cards:
                    raise ngspice.SimulationError(f"the block run printed no {name} of {h.path}'s card")

    @staticmethod
    def lo_source():
        return f"ilo {core_net('lobase1')} {core_net('lobase2')} dc 0"

    @staticmethod
    def lo_lines():
        """The pairs' currents against the LO pair's differential base voltage, held at DC as
        .noise at a frozen LO phase holds it: a differential current into the LO bases."""
        return f"""save v({core_net('lobase1')}) v({core_net('lobase2')})
dc ilo {-LO_HOLD_CURRENT:g} {LO_HOLD_CURRENT:g} {LO_HOLD_CURRENT / 50:g}
write block_lo.raw"""

    def base_lines(self, sweep):
        """A differential current into the bases at the standing pair current, the sources off."""
        return f"""alter vrfp acmag = 0
alter vrfn acmag = 0
alter idelta acmag = 1
save v(xdut.trim_p) v(xdut.trim_n)
{sweep}
write block_base.raw
alter idelta acmag = 0"""


def noise_parts(deck):
    lines = netlist.read_text(deck, ROOT)
    devices = netlist.flatten(lines)
    hbts, _ = pumped.find_devices(lines)
    resistors = [d for d in devices if d.model == "rsil"]

    def rsil_between(a, b):
        return [d for d in resistors if set(d.nodes[:2]) == {a, b}]

    followers = [_one([h for h in hbts if h.flat["b"] == f"xdut.{pin}"], f"IF buffer followers on {pin}")
                 for pin in ("if_p", "if_n")]
    sinks, output_resistors, sink_resistors = [], [], []
    for follower, pin in zip(followers, ("ifp", "ifn")):
        emitter = follower.flat["e"]
        output_resistors.append(_one(rsil_between(emitter, pin), f"output resistors from {emitter} to {pin}"))
        feeds = {n for d in resistors if emitter in d.nodes[:2] for n in d.nodes[:2]} - {pin}
        sink = _one([h for h in hbts if h.flat["c"] in feeds], f"current sinks under {emitter}")
        # a cascode passes the sink's noise current on; its own base current's, 1/beta of it, is left out
        while not rsil_between(sink.flat["e"], "0"):
            sink = _one([h for h in hbts if h.flat["c"] == sink.flat["e"]], f"current sinks under {sink.path}")
        sinks.append(sink)
        sink_resistors.append(_one(rsil_between(sink.flat["e"], "0"), f"resistors under {sink.path}"))
    dac = {}
    for side in ("p", "n"):
        ends = {n for d in resistors if d.path.startswith("xdut.xdac.") and f"xdut.trim_{side}" in d.nodes[:2]
                for n in d.nodes[:2]} - {f"xdut.trim_{side}"}
        dac[side] = [h for h in hbts if h.flat["c"] in ends]
        if not dac[side]:
            raise ngspice.SimulationError(f"no trim DAC output devices feed trim_{side}")
    quad = {net: _one([h for h in hbts if h.flat["e"] == core_net(net)], f"quad devices on {net}") for net in QUAD}
    return NoiseParts(followers, sinks, output_resistors, sink_resistors, dac, core_resistors(lines), quad)


# LO-ONLY RUN: PUMPING CURRENT OF EACH PAIR

def lo_run(header, cells, rangebit, devices, workdir):
    deck = testbench.deck(header, cells, rangebit, title="eismixer LO-only run for the model")
    quad = devices.quad
    deck += f""".control
set num_threads=1
set filetype=binary
save {' '.join(collector(q) for q in quad.values())} v({core_net('lobase1')}) v({core_net('lobase2')})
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
    try:
        lo_base = record[f"v({core_net('lobase1')})"] - record[f"v({core_net('lobase2')})"]
    except KeyError:
        raise ngspice.SimulationError("the LO-only run lacks the LO pair's bases") from None
    return (grid, np.interp(grid, times, pair_a), np.interp(grid, times, pair_b),
            np.interp(grid, times, lo_base))


# THE NOISE ESTIMATE OF THE HIGH-GAIN RANGE

def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header, re.M | re.I)
    if not match:
        raise ngspice.SimulationError("the corner's model lines set no .temp")
    return float(match.group(1))


def vector(record, name, path, suffix=""):
    """A saved vector, whether ngspice wrote it under its name or as a current, i(name)."""
    for key in (name + suffix, f"i({name}){suffix}"):
        if key in record:
            return record[key]
    raise ngspice.SimulationError(f"{path} lacks {name}{suffix}")


def device_tables(record, parts):
    """Each pair's devices' intrinsic g_m and internal base resistance r_bi / q_b (1 / gx)
    against the pair's current, from the DC sweep's two offsets, as pair_tables orders it."""
    sweep = np.r_[record["v(v-sweep)"], record["v(v-sweep)#1"]]
    half = sweep.size // 2
    order = np.r_[np.argsort(sweep[:half]), half + np.argsort(sweep[:half])]

    def both(name):
        values = np.r_[vector(record, name, "block_dc.raw"), vector(record, name, "block_dc.raw", "#1")].real
        values = values[order]
        return (values[:half] + values[half:]) / 2

    tables = {}
    for pair, nets in PAIRS.items():
        hbts = [parts.quad[n] for n in nets]
        current = sum(both(f"@{h.qname}[ic]") for h in hbts)
        gm = sum(both(f"@{h.qname}[gm]") for h in hbts) / 2
        gx = sum(both(f"@{h.qname}[gx]") for h in hbts) / 2
        keep = current > 1e-6
        if keep.sum() < 4 or np.any(np.diff(current[keep]) <= 0) or np.any(gx[keep] <= 0):
            raise ngspice.SimulationError(f"the DC sweep's device table of pair {pair} is garbled")
        tables[pair] = (current[keep], gm[keep], 1 / gx[keep])
    return tables


def at_currents(table, currents, low):
    """A device table's column at the pumping currents: LOW 'zero' falls to zero below the
    table's first current (g_m), 'hold' keeps its first value (r_bi)."""
    current, values = table
    currents = np.asarray(currents, dtype=float)
    if np.any(currents > current[-1] * 1.001):
        raise ngspice.SimulationError("pumping current beyond the DC sweep's table")
    if low == "zero":
        return np.interp(np.clip(currents, 0, None), np.r_[0.0, current], np.r_[0.0, values])
    return np.interp(currents, current, values)


def sweep_states(record, expected, path="the AC states"):
    """{state index: (frequencies, differential base voltage)} of the AC sweeps."""
    states = []
    for index in range(expected):
        suffix = "" if index == 0 else f"#{index}"
        try:
            frequencies = record[f"frequency{suffix}"].real
            base = record[f"v(xdut.trim_p){suffix}"] - record[f"v(xdut.trim_n){suffix}"]
        except KeyError as missing:
            raise ngspice.SimulationError(f"{path} lacks {missing}") from None
        states.append((frequencies, base))
    if f"frequency#{expected}" in record:
        raise ngspice.SimulationError(f"{path} holds more than {expected} sweeps")
    return states


def base_transfers(workdir, currents, pump_a, pump_b):
    """H(t, f), base voltage over the source's open-circuit voltage, and Z(t, f), base voltage
    over a differential current into the bases, at every band of the sweep.

    The bases' admittance is a fixed part (source side, R_B, wiring) plus each pair's, so at
    an instant the two pairs' halves add: 1/H(t) = (1/H(I_A) + 1/H(I_B)) / 2, from the sweep
    at each common pair current (1/H interpolated in the current). The source side is one
    linear network, so H / Z is the same at every pair current: one run with a current into
    the bases at the standing current gives Z everywhere."""
    states = sweep_states(joined([workdir / f"block_rf_{index}.raw" for index in range(len(STATES))]), len(STATES))
    frequencies = states[0][0]
    if any(f.size != frequencies.size or np.any(f != frequencies) for f, _ in states):
        raise ngspice.SimulationError("the AC sweeps of the states differ in frequency")
    (base_f, base_v), = sweep_states(ngspice.read_raw(workdir / "block_base.raw"), 1, "block_base.raw")
    if base_f.size != frequencies.size or np.any(base_f != frequencies):
        raise ngspice.SimulationError("the base-current sweep differs in frequency")
    standing = STATES.index(0.0)
    inverse = np.array([1 / v for _, v in states])          # state x frequency
    if not np.all(np.isfinite(inverse)):
        raise ngspice.SimulationError("a base transfer is zero")
    source, impedance = {}, {}
    for column, frequency in enumerate(frequencies):
        def admittance(current):
            return interpolate_complex(current, currents, inverse[:, column])
        h = 2 / (admittance(pump_a) + admittance(pump_b))
        ratio = states[standing][1][column] / base_v[column]          # H / Z of the source side
        source[float(frequency)] = h
        impedance[float(frequency)] = h / ratio
    return source, impedance


def follower(parts, op, load, buffer_gain, temperature):
    """The IF buffer's follower and sink, P and N averaged."""
    def mean(hbts, item):
        return float(np.mean([vector(op, f"@{h.qname}[{item}]", "block_op.raw")[0].real for h in hbts]))

    rise_f = float(np.mean([vector(op, f"v({h.path}.t)", "block_op.raw")[0].real for h in parts.followers]))
    rise_s = float(np.mean([vector(op, f"v({h.path}.t)", "block_op.raw")[0].real for h in parts.sinks]))
    rbx_f, re_f = parts.card_resistances(parts.followers[0], temperature + rise_f)
    rbx_s, re_s = parts.card_resistances(parts.sinks[0], temperature + rise_s)
    return model.FollowerNoise(
        gain=buffer_gain, source_impedance=load,
        collector_current=mean(parts.followers, "ic"), base_current=mean(parts.followers, "ib"),
        device_gm=mean(parts.followers, "gm"), base_resistance=rbx_f + 1 / mean(parts.followers, "gx"),
        emitter_resistance=re_f, output_resistor=float(np.mean([parts.resistance([d]) for d in parts.output_resistors])),
        sink_current=mean(parts.sinks, "ic"), sink_gm=mean(parts.sinks, "gm"),
        sink_base_resistance=rbx_s + 1 / mean(parts.sinks, "gx"), sink_emitter_resistance=re_s,
        sink_resistor=float(np.mean([parts.resistance([d]) for d in parts.sink_resistors])),
        device_temperature_c=temperature + rise_f, temperature_c=temperature)


def quad_instants(workdir, tables, devices, rbx, currents, times, pump_a, pump_b):
    """What the estimate takes from the quad at each instant of TIMES, for pumping currents
    PUMP_A and PUMP_B there: G(t), each pair's and device's transconductance, each device's
    base resistance, and the transfers to the bases."""
    source, impedance = base_transfers(workdir, currents, pump_a, pump_b)
    return dict(
        times=times, quad=model.quad_transconductance(tables["a"], tables["b"], pump_a, pump_b),
        current_a=pump_a, current_b=pump_b,
        pair_gm_a=tables["a"](pump_a), pair_gm_b=tables["b"](pump_b),
        device_gm_a=at_currents(devices["a"][:2], pump_a, "zero"),
        device_gm_b=at_currents(devices["b"][:2], pump_b, "zero"),
        base_resistance_a=rbx + at_currents(devices["a"][::2], pump_a, "hold"),
        base_resistance_b=rbx + at_currents(devices["b"][::2], pump_b, "hold"),
        source_transfer=source, base_impedance=impedance)


def held_pumping(workdir, parts, times, lo_base):
    """The pairs' currents at FROZEN_PHASES instants of the LO period, the LO pair's bases held
    at DC at the LO-only run's differential voltage of that instant, as the noise bench holds
    them: instants at LO phase k / FROZEN_PHASES, the first repeated to close the period."""
    record = ngspice.read_raw(workdir / "block_lo.raw")
    try:
        held = record[f"v({core_net('lobase1')})"] - record[f"v({core_net('lobase2')})"]
    except KeyError:
        raise ngspice.SimulationError("block_lo.raw lacks the LO pair's bases") from None
    pair_a = sum(collector_current(record, parts.quad[n].qname) for n in PAIRS["a"])
    pair_b = sum(collector_current(record, parts.quad[n].qname) for n in PAIRS["b"])
    order = np.argsort(held)
    held, pair_a, pair_b = held[order], pair_a[order], pair_b[order]
    if held.size < 8 or np.any(np.diff(held) <= 0):
        raise ngspice.SimulationError("the held LO sweep is garbled")
    phase = (times[0] * F_LO) % 1
    start = times[0] + ((-phase) % (1 / FROZEN_PHASES)) * LO_PERIOD
    instants = start + LO_PERIOD * np.arange(FROZEN_PHASES + 1) / FROZEN_PHASES
    voltage = np.interp(instants - times[0], times - times[0], lo_base, period=LO_PERIOD)
    if voltage.min() < held[0] or voltage.max() > held[-1]:
        raise ngspice.SimulationError(f"the LO swing ({voltage.min():.3f} to {voltage.max():.3f} V) leaves the "
                                      f"held sweep ({held[0]:.3f} to {held[-1]:.3f} V)")
    return (instants, np.clip(np.interp(voltage, held, pair_a), 0, None),
            np.clip(np.interp(voltage, held, pair_b), 0, None))


def noise_parameters(header, workdir, parts, tables, times, pump_a, pump_b, lo_base, currents, share,
                     transimpedance, load, buffer_gain):
    """The estimate's inputs with the pumped quad of the LO-only run, and the same with the
    quad held at DC at the noise bench's frozen phases."""
    temperature = header_temperature(header)
    parts.measure_resistors(header, workdir)
    op = ngspice.read_raw(workdir / "block_op.raw")
    quad = list(parts.quad.values())
    rise = float(np.mean([vector(op, f"v({h.path}.t)", "block_op.raw")[0].real for h in quad]))
    device = temperature + rise
    rbx, emitter = parts.card_resistances(parts.quad["em3"], device)

    devices = device_tables(joined([workdir / "block_dc_minus.raw", workdir / "block_dc_plus.raw"]), parts)
    dac = tuple(sum(vector(op, f"@{h.qname}[ic]", "block_op.raw")[0].real for h in parts.dac[side])
                for side in ("p", "n"))
    base_current = sum(vector(op, f"@{h.qname}[ib]", "block_op.raw")[0].real for h in quad)
    pumped = model.NoiseParameters(
        period=LO_PERIOD, f_lo=F_LO, f_rf=F_RF,
        **quad_instants(workdir, tables, devices, rbx, currents, times, pump_a, pump_b),
        emitter_resistance=emitter,
        emitter_resistor=float(np.mean([parts.resistance(c) for c in parts.core["R_E"]])),
        base_resistors=tuple(parts.resistance(c) for c in parts.core["R_B"]),
        dac_currents=dac, base_current=base_current, load_share=share, transimpedance=transimpedance,
        load_resistors=tuple(parts.resistance(c) for c in parts.core["R_L"]),
        buffer=follower(parts, op, load, buffer_gain, temperature),
        temperature_c=temperature, device_temperature_c=device, harmonics=NOISE_HARMONICS)
    instants, held_a, held_b = held_pumping(workdir, parts, times, lo_base)
    held = dataclasses.replace(pumped, **quad_instants(workdir, tables, devices, rbx, currents, instants,
                                                       held_a, held_b))
    return pumped, held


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
tran {STEP:g} {stop:.6g} {SETTLE - 20e-12:.6g} {LONG_STEP:g}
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
tran {STEP:g} {stop:.6g} {SETTLE - 20e-12:.6g} {LONG_STEP:g}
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
    noise: dict = None        # view -> model.NoiseBudget, high-gain range only
    noise_inputs: tuple = None   # model.NoiseParameters, pumped and held at the frozen phases


def range_model(header, cells, rangebit, workdir):
    workdir = Path(workdir)
    devices, pair_current, parts = block_run(header, cells, rangebit, workdir, with_noise=rangebit == 0)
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

    times, pump_a, pump_b, lo_base = lo_run(header, cells, rangebit, devices, workdir)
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
    budgets = noisy = None
    if parts:
        noisy = noise_parameters(header, workdir, parts, tables, times, pump_a, pump_b, lo_base, currents, share,
                                 transimpedance, load, transimpedance / load)
        estimate = model.noise_budget(noisy[0])
        budgets = {"sidebands": estimate, "frozen": model.frozen_budget(noisy[1], estimate.signal_band)}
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
        noise=budgets,
        noise_inputs=noisy,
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
    iip3: dict               # tone level in dBm -> the fit's two-tone intercept
    seconds: float

    @property
    def linear_db(self):
        return model.available_gain_db(self.fit.coefficients[0])


def figures(models, gain_hg, sources, phasors, seconds):
    small = phasors[0]
    gain_lin = tones.power_dbm(small, 100.0) - SMALL_POWER
    in_phase = (phasors * np.conj(small) / abs(small)).real
    fit = model.fit_compression(sources, in_phase)
    errors = {"hg": models["hg"].gain_db - gain_hg, "lin": models["lin"].gain_db - gain_lin}
    intercepts = {level: model.two_tone_iip3_dbm(fit, level) for level in TWO_TONE_LEVELS}
    return Figures(models, gain_hg, gain_lin, errors, fit, intercepts, seconds)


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
    terms = ", ".join(f"a{2 * k + 1} {a:.4g}" for k, a in enumerate(result.fit.odd_polynomial))
    print(f"model fit to the staircase: {terms} (V^1-n) on {result.fit.points} points, through the first step")
    a1, a3 = result.fit.odd_polynomial[:2]
    print(f"model fit: a3/a1 {a3 / a1:+.3f} 1/V^2 ({'compressive' if a3 < 0 else 'expansive'}), "
          f"small-signal intercept {model.iip3_dbm(result.fit):.2f} dBm; two tones on the fit "
          + ", ".join(f"{value:.2f} dBm at {level:+.0f} dBm a tone" for level, value in result.iip3.items()))
    hg = result.models["hg"]
    if hg.noise:
        report_noise(hg)
    print(f"gain_hg_db = {result.models['hg'].gain_db:.3f}")
    print(f"gain_lin_db = {result.models['lin'].gain_db:.3f}")
    print(f"gain_hg_transistors_db = {result.gain_hg:.3f}")
    print(f"gain_lin_transistors_db = {result.gain_lin:.3f}")
    print(f"gain_error_hg_db = {result.errors['hg']:.3f}")
    print(f"gain_error_lin_db = {result.errors['lin']:.3f}")
    print(f"gain_error_db = {max(abs(e) for e in result.errors.values()):.3f}")
    print(f"iip3_lin_dbm = {result.iip3[TWO_TONE_LEVELS[0]]:.3f}")
    print(f"iip3_lin_m{-TWO_TONE_LEVELS[1]:.0f}_dbm = {result.iip3[TWO_TONE_LEVELS[1]]:.3f}")
    print(f"iip3_lin_small_signal_dbm = {model.iip3_dbm(result.fit):.3f}")
    print(f"fit_linear_db = {result.linear_db:.3f}")
    print(f"fit_linear_error_db = {result.linear_db - result.gain_lin:.3f}")
    print(f"fit_residual = {result.fit.residual:.5f}")
    if hg.noise:
        print_noise_figures(hg.noise)
    print(f"cpu_s = {result.seconds:.0f}")


def slug(label):
    """A group's name as the noise bench prints it in share_<slug>_pct."""
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


def report_noise(item):
    pumped, held = item.noise_inputs
    estimate = item.noise["sidebands"]
    b = pumped.buffer
    rb = np.r_[pumped.base_resistance_a, pumped.base_resistance_b]
    print(f"model hg noise: R_E {pumped.emitter_resistor:.2f} ohm, R_B {' and '.join(f'{r:.0f}' for r in pumped.base_resistors)} "
          f"ohm, R_L {' and '.join(f'{r:.1f}' for r in pumped.load_resistors)} ohm, buffer R_O {b.output_resistor:.1f} "
          f"and sink {b.sink_resistor:.1f} ohm (kit rsil at the corner)")
    print(f"model hg noise: quad device r_e {pumped.emitter_resistance:.2f} ohm (kit card at "
          f"{pumped.device_temperature_c:.1f} C), r_bx + r_bi/q_b {rb.min():.2f} to {rb.max():.2f} ohm (card and DC run)")
    print(f"model hg noise: trim DAC {pumped.dac_currents[0] * 1e6:.2f} and {pumped.dac_currents[1] * 1e6:.2f} uA, "
          f"quad bases {pumped.base_current * 1e6:.2f} uA, follower {b.collector_current * 1e3:.2f} mA, "
          f"sink {b.sink_current * 1e3:.2f} mA (operating point)")
    f_if = pumped.f_if
    for frequency in (f_if, pumped.f_lo - f_if, pumped.f_rf, 3 * pumped.f_lo + f_if):
        h = model.transfer_at(pumped.source_transfer, frequency, "the source")
        z = model.transfer_at(pumped.base_impedance, frequency, "the bases")
        print(f"model hg noise: at {frequency / 1e9:g} GHz, source to bases {np.abs(h).min():.3f} to "
              f"{np.abs(h).max():.3f}, bases' impedance {np.abs(z).min():.1f} to {np.abs(z).max():.1f} ohm "
              f"over the LO period (AC runs)")
    gain = model.voltage_conversion(item.parameters)
    signal = np.sqrt(estimate.signal_band / model.thermal_voltage_density(pumped.source_resistance,
                                                                          pumped.temperature_c))
    print(f"model hg noise: signal-band conversion {signal:.4f} against the gain equation's {gain:.4f} "
          f"({20 * np.log10(signal / gain):+.3f} dB)")
    print(f"model hg noise: held at {FROZEN_PHASES} LO phases, the pairs carry "
          + ", ".join(f"{a * 1e3:.2f}/{c * 1e3:.2f}" for a, c in zip(held.current_a[:-1], held.current_b[:-1]))
          + " mA (LO bases held at DC, block run)")
    print(f"model hg noise: output noise {np.sqrt(estimate.total) * 1e9:.3f} nV/rtHz, bands folded at their own "
          f"frequency; {np.sqrt(item.noise['frozen'].total) * 1e9:.3f} nV/rtHz held at the frozen phases with every "
          f"band at the IF, as the noise bench estimates it")
    between = model.frozen_budget(pumped, estimate.signal_band)
    print(f"model hg noise: SSB NF {estimate.nf_db:.2f} dB with the pumped quad and each band at its frequency, "
          f"{figure_text(between)} with the pumped quad and every band at the IF, "
          f"{figure_text(item.noise['frozen'])} held at the frozen phases with every band at the IF")


# The matched RF input passes 12 GHz and blocks the IF, so a budget with every band at the IF
# can hold less source noise than the signal band; it is then reported as not defined.
def figure_text(budget):
    return f"{budget.nf_db:.2f} dB" if budget.defined else "not defined (band-pass input)"


def print_noise_figures(budgets):
    estimate, frozen = budgets["sidebands"], budgets["frozen"]
    print(f"nf_ssb_db = {estimate.nf_db:.3f}")
    for group, share in estimate.shares.items():
        print(f"share_{slug(group)}_pct = {100 * share:.2f}")
    if not frozen.defined:
        print("no nf_ssb_frozen_db: held at the frozen phases with every band at the IF, the source puts less "
              "noise at the output than its own signal band (band-pass input)")
        return
    print(f"nf_ssb_frozen_db = {frozen.nf_db:.3f}")
    for group, share in frozen.shares.items():
        print(f"frozen_share_{slug(group)}_pct = {100 * share:.2f}")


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
        "iip3_dbm": result.iip3[TWO_TONE_LEVELS[0]],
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
          "IIP3 lin, model | fit linear term over lin, transistors | fit residual | NF SSB hg, model | NF held at frozen phases, model | CPU |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, r in results.items():
        print(f"| {corner} | {r['gain_hg_db']:.2f} dB | {r['gain_hg_transistors_db']:.2f} dB | "
              f"{r['gain_lin_db']:.2f} dB | {r['gain_lin_transistors_db']:.2f} dB | {r['gain_error_db']:.2f} dB | "
              f"{r['iip3_lin_dbm']:.2f} dBm | {r['fit_linear_error_db']:+.2f} dB | {r['fit_residual']:.4f} | {r['nf_ssb_db']:.2f} dB | "
              + (f"{r['nf_ssb_frozen_db']:.2f} dB" if "nf_ssb_frozen_db" in r else "not defined")
              + f" | {r['cpu_s'] / 60:.1f} min |")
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
