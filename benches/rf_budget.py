"""Spread budget of the RF input match on the bare core's measured impedance (make rfbudget)."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import match, ngspice  # noqa: E402

BARE_TABLE = ROOT / "build" / "rf_port_bare" / "return_loss.csv"
TOP = ROOT / "spice" / "eismixer.spice"
WIRES = ROOT / "spice" / "wire_loads.spice"
CMIM_SCALE = {"tt": 1.0, "slow_cold": 1.1, "slow_hot": 1.1, "fast_cold": 0.9}    # cap_wcs and cap_bcs area
PIN_C = 10e-15                # crfp of the wire loads, on the pin side of the cmim, in the bare table too


# NOISE ESTIMATE
# The bare design's SSB noise figure at tt in high gain and the shares of its output noise
# (noise bench, extracted core, as the datasheet gives them). R_B and the quad's shot noise
# are taken as current noise into the core's node, which the match's higher node impedance
# raises; the rest as voltage noise at the node.
BARE_NF_DB = 9.47
SOURCE_SHARE = 0.378
CURRENT_SHARE = 0.052 + 0.119


def noise_figure_bounds(core, frequency, series_c, inductance, padding, node_c, q=10.0):
    """SSB noise figure estimate with the match, counting the core's current-type share as
    voltage noise (low) and as current noise (high)."""
    core = match.check_inputs(core, frequency, dict(series_c=series_c, inductance=inductance, padding=padding))
    omega = 2 * math.pi * frequency
    half = core / 2
    source = match.SOURCE + 1 / (1j * omega * series_c)
    loss = omega * inductance / q
    inductor = loss + 1j * omega * inductance
    node = 1 / (1 / half + 1 / inductor + 1 / padding + 1j * omega * node_c + 1 / source)
    source_noise = match.SOURCE * abs(node / source) ** 2
    passive_noise = abs(node) ** 2 / padding + loss * abs(node / inductor) ** 2
    bare_node = 1 / (1 / half + 1 / match.SOURCE)
    bare_source_noise = match.SOURCE * abs(half / (half + match.SOURCE)) ** 2
    voltage = bare_source_noise / source_noise
    current = voltage * abs(node) ** 2 / abs(bare_node) ** 2

    total = 10 ** (BARE_NF_DB / 10)
    source_all = SOURCE_SHARE * total
    core_current = CURRENT_SHARE * total
    core_voltage = total - source_all - core_current
    base = source_all * (1 + passive_noise / source_noise) + core_voltage * voltage
    return 10 * math.log10(base + core_current * voltage), 10 * math.log10(base + core_current * current)


# MATCH VALUES
# Read from the top level so that the budget follows the netlist.

def top_values(text):
    def one(pattern, what):
        found = re.findall(pattern, text, re.M)
        if len(set(found)) != 1 or len(found) != 2:
            raise ngspice.SimulationError(f"spice/eismixer.spice: {what} not found once a side")
        return found[0]

    side = one(r"^xcmatch[pn] \S+ \S+ cap_cmim w=(\S+) l=\S+", "series cmim")
    length = one(r"^xcmatch[pn] \S+ \S+ cap_cmim w=\S+ l=(\S+)", "series cmim")
    inductance = one(r"^xlmatch[pn] \S+ \S+ ind_q10 l=(\S+) f0=12e9", "matching inductor half")
    padding = one(r"^xrpad[pn] \S+ \S+ \S+ rsil (w=\S+ l=\S+)", "padding rsil")
    wires = re.search(r"^\.subckt match_wires .*?^cnodep \S+ \S+ (\S+)$", WIRES.read_text(), re.M | re.S)
    if "match_wires" in text and not wires:
        raise ngspice.SimulationError("spice/wire_loads.spice: no cnodep in match_wires")
    return dict(cmim_w=ngspice_number(side), cmim_l=ngspice_number(length),
                inductance=ngspice_number(inductance), padding=padding,
                node_c=ngspice_number(wires.group(1)) if wires else 0.0)


def ngspice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match_ = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match_:
        raise ngspice.SimulationError(f"not a number: {text}")
    return float(match_.group(1)) * scale.get(match_.group(2), 1.0)


def cmim_value(width, length, corner):
    """cap_cmim: area at the corner's scale, perimeter at 40 aF/um."""
    return 1.5e-15 * CMIM_SCALE[corner] * width * length * 1e12 + 40e-18 * 2 * (width + length) * 1e6


def padding_values(geometry, folder):
    """The padding rsil's resistance at each corner from a DC run."""
    values = {}
    for corner, setting in ngspice.CORNERS.items():
        deck = (f"* padding rsil at {corner}\n{ngspice.corner_header(**setting)}\n"
                f"vtest a 0 0.1\nxr a 0 0 rsil {geometry}\n"
                ".control\nop\nprint -i(vtest)\n.endc\n.end\n")
        log = ngspice.run(deck, folder / corner, "rsil")
        found = re.search(r"-i\(vtest\)\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise ngspice.SimulationError(f"no current in the padding run at {corner}")
        values[corner] = 0.1 / float(found.group(1))
    return values


def read_bare(path):
    """{(corner, range, lo_dbm, frequency_ghz): differential impedance} of the bare core."""
    if not path.is_file():
        raise ngspice.SimulationError(f"no bare-core table {path}: run make rfport-bare")
    out = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if int(row["inductor_shift"]) != 0:
                continue
            frequency = float(row["frequency_ghz"]) * 1e9
            omega = 2 * math.pi * frequency
            # the pins' own wire load stays on the pin side, so only the rest is the core's
            admittance = 1 / float(row["r_ohm"]) + 1j * omega * (float(row["c_ff"]) * 1e-15 - PIN_C / 2)
            out[(row["corner"], row["range"], int(row["lo_dbm"]), frequency)] = 1 / admittance
    if not out:
        raise ngspice.SimulationError(f"{path} holds no case")
    return out


def port_loss(core, frequency, series_c, inductance, padding, node_c):
    """Return loss at the pins, the pins' wire load included."""
    half = match.half_impedance(core, frequency, series_c, inductance, padding, node_c=node_c)
    half = 1 / (1 / half + 2j * math.pi * frequency * PIN_C)
    return -20 * math.log10(abs((half - match.SOURCE) / (half + match.SOURCE)))


def window(core, frequency, series_c, inductances, padding, node_c):
    """Differential capacitance that may be added to or taken from CORE with 10 dB kept at
    every one of INDUCTANCES."""
    omega = 2 * math.pi * frequency
    steps = [step * 0.1e-15 for step in range(-600, 601)]
    kept = [step for step in steps
            if all(port_loss(1 / (1 / core + 1j * omega * step), frequency, series_c, inductance, padding, node_c) >= 10
                   for inductance in inductances)]
    return (min(kept), max(kept)) if kept else None


# PADDING SWEEP
# For each padding the cmim and L that give the best worst case at 12 GHz, with the padding
# scaled to each corner as the top level's rsil and L at +-TOLERANCE.

def sweep(cores, paddings, node_c, tolerance):
    typical = cores[("tt", "hg", 0, 12e9)]
    scale = {corner: value / paddings["tt"] for corner, value in paddings.items()}
    cases = [(key, core) for key, core in cores.items() if key[3] == 12e9]
    for padding in (300, 400, 500, 600, 700, 800, 1000, 1300, 1e15):
        best = None
        for series_c in [step * 2e-15 for step in range(50, 126)]:
            for inductance in [step * 5e-12 for step in range(60, 160)]:
                worst = min(port_loss(core, 12e9, series_c * CMIM_SCALE[key[0]], inductance * (1 + shift * tolerance),
                                      padding * scale[key[0]], node_c)
                            for key, core in cases for shift in (-1, 0, 1))
                if best is None or worst > best[0]:
                    best = (worst, series_c, inductance)
        worst, series_c, inductance = best
        step = match.step_up_db(typical, 12e9, series_c, inductance, padding, node_c=node_c)
        label = "none" if padding >= 1e15 else f"{padding:.0f} ohm"
        print(f"  padding {label:>8} at tt: worst {worst:5.2f} dB with cmim {series_c * 1e15:.0f} fF, "
              f"L {inductance * 1e12:.0f} pH a half; step-up at tt {step:.2f} dB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default=str(BARE_TABLE), help="bare-core table of make rfport-bare")
    parser.add_argument("--sweep", action="store_true", help="best cmim and L for a set of paddings")
    args = parser.parse_args()
    values = top_values(TOP.read_text())
    cores = read_bare(Path(args.table))
    paddings = padding_values(values["padding"], ROOT / "build" / "rf_budget")
    node_c = values["node_c"]
    tolerance = 0.05
    if args.sweep:
        sweep(cores, paddings, node_c, tolerance)
        return

    print("bare core, differential R || C at 12 GHz (pins' wire load removed)")
    for key, core in sorted(cores.items()):
        if key[3] == 12e9:
            admittance = 1 / core
            print(f"  {key[0]:<10} {key[1]:<4} LO {key[2]:+d} dBm: {1 / admittance.real:7.1f} ohm "
                  f"{admittance.imag / (2 * math.pi * 12e9) * 1e15:6.1f} fF")

    print(f"match: cmim {values['cmim_w'] * 1e6:g} x {values['cmim_l'] * 1e6:g} um a line, "
          f"L {values['inductance'] * 1e9:g} nH a half (+-{tolerance:.0%}), node wiring {node_c * 1e15:g} fF")
    print("padding rsil: " + ", ".join(f"{corner} {value:.0f} ohm" for corner, value in paddings.items()))
    worst = (math.inf, None)
    for key, core in sorted(cores.items()):
        corner, mode, drive, frequency = key
        series_c = cmim_value(values["cmim_w"], values["cmim_l"], corner)
        losses = [port_loss(core, frequency, series_c, values["inductance"] * (1 + shift * tolerance),
                            paddings[corner], node_c) for shift in (-1, 0, 1)]
        if frequency == 12e9:
            worst = min(worst, (min(losses), key))
            edges = window(core, frequency, series_c,
                           [values["inductance"] * (1 + shift * tolerance) for shift in (-1, 0, 1)],
                           paddings[corner], node_c)
            span = "none" if edges is None else f"{edges[0] * 1e15:+.1f} to {edges[1] * 1e15:+.1f} fF"
            print(f"  {corner:<10} {mode:<4} LO {drive:+d}: RL {losses[1]:5.2f} dB, L -/+ {losses[0]:5.2f} "
                  f"{losses[2]:5.2f} dB, 10 dB window {span}, cmim {series_c * 1e15:.1f} fF")
    print(f"least return loss at 12 GHz {worst[0]:.2f} dB at {worst[1][:3]}")
    for key in sorted(cores):
        if key[3] != 12e9 and key[2] == 0:
            corner = key[0]
            loss = port_loss(cores[key], key[3], cmim_value(values["cmim_w"], values["cmim_l"], corner),
                             values["inductance"], paddings[corner], node_c)
            print(f"  {key[0]:<10} {key[1]:<4} {key[3] / 1e9:.2f} GHz: RL {loss:5.2f} dB")

    # gain and noise cost at tt: at the matched node the available power splits between the
    # core, the padding and the inductor's loss in the ratio of their conductances
    typical = cores[("tt", "hg", 0, 12e9)]
    series_c = cmim_value(values["cmim_w"], values["cmim_l"], "tt")
    step = match.step_up_db(typical, 12e9, series_c, values["inductance"], paddings["tt"], node_c=node_c)
    quality = match.loaded_q(typical, 12e9, values["inductance"], paddings["tt"], node_c=node_c)
    omega = 2 * math.pi * 12e9
    core_g = (2 / typical).real
    inductor_g = (1 / (omega * values["inductance"] / 10 + 1j * omega * values["inductance"])).real
    padding_g = 1 / paddings["tt"]
    half = typical / 2
    lossless = 10 * math.log10(abs(half + match.SOURCE) ** 2 / (4 * match.SOURCE * core_g * abs(half) ** 2))
    print(f"tt, high gain: step-up {step:.2f} dB over the bare core, {lossless:.2f} dB for a lossless match; "
          f"loaded Q {quality:.2f}")
    low, high = noise_figure_bounds(typical, 12e9, series_c, values["inductance"], paddings["tt"], node_c)
    print(f"  SSB noise figure estimate {low:.1f} to {high:.1f} dB against {BARE_NF_DB} dB bare")
    total = core_g + inductor_g + padding_g
    print(f"  node conductance: core {core_g * 1e3:.2f} mS, inductor loss {inductor_g * 1e3:.2f} mS, "
          f"padding {padding_g * 1e3:.2f} mS; core's share {core_g / total:.2f} "
          f"({10 * math.log10(core_g / total):.2f} dB), thermal noise of padding and loss "
          f"{(inductor_g + padding_g) / total:.2f} of the source's")

if __name__ == "__main__":
    main()
