"""Range change on the transistors, driven by the control register in Icarus through d_cosim."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import mixer, netlist, ngspice, settling, testbench, tones  # noqa: E402

RF_POWER = -30.0
CLOCK_PERIOD = 4e-9
FIRST_EDGE = 3e-9
TO_LINEARITY = 11e-9        # the CTRL write that selects the linearity range
TO_HIGH_GAIN = 19e-9        # and the one that goes back
STOP = 27e-9
SAVE_FROM = 9e-9
BAND_DB = 1.0
TRIM_LIN = 0b10110          # written first, so the trim pins move with RANGE

# WRITES
# (edge, load, addr, data): inputs change half a period ahead of the edge that samples them
WRITES = [
    (FIRST_EDGE, 1, 2, TRIM_LIN),
    (FIRST_EDGE + CLOCK_PERIOD, 0, 0, 0),
    (TO_LINEARITY, 1, 0, 1),
    (TO_LINEARITY + CLOCK_PERIOD, 0, 0, 0),
    (TO_HIGH_GAIN, 1, 0, 0),
    (TO_HIGH_GAIN + CLOCK_PERIOD, 0, 0, 0),
]


def input_levels():
    """Bit level over time of each register input: {name: [(time, bit), ...]}."""
    levels = {"load": [(0.0, 0)], "a1": [(0.0, 0)], "a0": [(0.0, 0)]}
    levels.update({f"d{bit}": [(0.0, 0)] for bit in range(5)})
    for edge, load, addr, data in WRITES:
        change = edge - CLOCK_PERIOD / 2
        bits = {"load": load, "a1": addr >> 1 & 1, "a0": addr & 1}
        bits.update({f"d{bit}": data >> bit & 1 for bit in range(5)})
        for name, bit in bits.items():
            levels[name].append((change, bit))
    return levels


def pwl(steps, edge=100e-12):
    (start, level), *changes = steps
    points = [f"{start:.6g} {{vddd*{level}}}"]
    for time, bit in changes:
        points.append(f"{time:.6g} {{vddd*{level}}} {time + edge:.6g} {{vddd*{bit}}}")
        level = bit
    return "pwl(" + " ".join(points) + ")"


def register_lines(vvp):
    """The register and its pins: sources with real edges through 1 kohm into the
    logic's input thresholds, and its outputs at vddd through 1 kohm into the IP's pins."""
    inputs = ["clk", "rstn", "load", "a1", "a0", "d4", "d3", "d2", "d1", "d0"]
    lines = [f"vclk clksrc 0 pulse(0 {{vddd}} {FIRST_EDGE - 50e-12:.6g} 100p 100p "
             f"{CLOCK_PERIOD / 2 - 100e-12:.6g} {CLOCK_PERIOD:.6g})",
             "vrstn rstnsrc 0 pwl(0 0 1n 0 1.1n {vddd})"]
    lines += [f"vin_{name} {name}src 0 {pwl(steps)}" for name, steps in input_levels().items()]
    for name in inputs:
        lines += [f"rin_{name} {name}src {name} 1k", f"cin_{name} {name} 0 10f"]
    digital = " ".join(f"{name}_d" for name in inputs)
    lines += [
        f"ain [{' '.join(inputs)}] [{digital}] threshold",
        f"actrl [{digital}] [range_d t4_d t3_d t2_d t1_d t0_d] register",
        "aout [range_d t0_d t1_d t2_d t3_d t4_d] [range_q t0_q t1_q t2_q t3_q t4_q] driver",
        "rrange range_q range 1k",
    ]
    lines += [f"rtrim{bit} t{bit}_q t{bit} 1k" for bit in range(5)]
    # bridges and the register default to 1 ns delays; 300 ps is the routed register's
    # clock to output between its fast and slow corners
    lines += [
        ".model threshold adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)",
        f'.model register d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p',
        ".model driver dac_bridge(out_low=0 out_high={vddd} t_rise=60p t_fall=60p)",
    ]
    return "\n".join(lines)


def compile_register(folder):
    vvp = Path(folder) / "mode_ctrl.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "mode_ctrl", "-o", str(vvp),
                           str(ROOT / "rtl" / "eismixer_ctrl.sv"), str(ROOT / "benches" / "mode_ctrl.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise ngspice.SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def run(header, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_register(folder)
    amplitude = tones.available_amplitude(RF_POWER, 100.0) / 2
    rf = (f"vrfp rfsp 0 dc 0 sin(0 {amplitude:.6g} 12G)\nvrfn rfsn 0 dc 0 sin(0 {-amplitude:.6g} 12G)\n"
          "rrfp rfsp rfp 50\nrrfn rfsn rfn 50")
    deck = testbench.deck(header, cells, 0, rf=rf, pins=register_lines(vvp),
                          title="eismixer range change driven by the control register")
    deck += f""".control
set num_threads=1
save all
tran 1p {STOP:.6g} {SAVE_FROM:.6g} 1p
write mode.raw
.endc
.end
"""
    ngspice.run(deck, folder, "mode")
    return ngspice.read_raw(folder / "mode.raw"), netlist.flatten(netlist.read_files([folder / "mode.sp"]))


def gain_track(record, edge, stop):
    time = record["time"]
    ends, amplitudes = settling.envelope(time, mixer.differential(record, "ifp", "ifn"), mixer.IF_FREQUENCY,
                                         edge, stop)
    return ends, np.array([tones.power_dbm(value, mixer.PORT_RESISTANCE) for value in amplitudes]) - RF_POWER


def measure(record, devices, vddd):
    time = record["time"]
    clock = mixer.node_voltage(record, "clk")
    results = {}
    for label, scheduled, stop in (("lin", TO_LINEARITY, TO_HIGH_GAIN), ("hg", TO_HIGH_GAIN, STOP)):
        edge = settling.rising_edge(time, clock, vddd / 2, scheduled - CLOCK_PERIOD / 4)
        ends, gains = gain_track(record, edge, stop)
        results[label] = settling.settle_time(ends, gains, edge, BAND_DB)
    high, device, _, _ = mixer.vce_extremes(record, devices)
    return results, high, device


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=tuple(ngspice.CORNERS), default="tt", help="outside the sign-off tool")
    args = parser.parse_args()
    corner = ngspice.CORNERS[args.corner]
    header, cells, folder = testbench.setting(ngspice.corner_header(**corner), ROOT / "build" / "mode" / args.corner)
    vddd = mixer.deck_parameter(header, "vddd")

    record, devices = run(header, cells, folder)
    results, high, device = measure(record, devices, vddd)
    for label, (settle, gain) in results.items():
        print(f"to {label}: IF settled within {BAND_DB} dB {settle * 1e9:.2f} ns after the clock edge, "
              f"gain {gain:.2f} dB (transistors)")
    print(f"largest V_CE over the run {high:.4f} V at {device}")
    print(f"settle_ns = {max(settle for settle, _ in results.values()) * 1e9:.3f}")
    print(f"gain_hg_db = {results['hg'][1]:.3f}")
    print(f"gain_lin_db = {results['lin'][1]:.3f}")
    print(f"step_db = {results['hg'][1] - results['lin'][1]:.3f}")
    print(f"vce_max_v = {high:.4f}")


if __name__ == "__main__":
    main()
