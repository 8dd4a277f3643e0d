"""The ranges with RANGE and TRIM driven as the product drives them (command bench).

The control register's outputs are sg13g2_buf_1 cells on vddd, with 20 fF on each pin.
Two pumped transients, high gain and the linearity range at TRIM 10000b, give the gain
step; a DC sweep of RANGE from an ideal source, LO off, gives the pin's current and the
levels that select each range fully."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import mixer, ngspice, pins, testbench, tones  # noqa: E402

RF_POWER = -30.0
TRIM_CODE = 0b10000
PIN_LOAD = "20f"
SWEEP_STEP = 0.01
SWEEP_TOP = 1.32                # vddd's highest level
SELECT_FRACTION = 0.01
# the switched quantities: the linearity tail's emitter (its current over RT2) and the
# load-to-dump base gap of the cascode row
SWITCHED = ("xdut.xcore.et2", "xdut.vb_cas", "xdut.vb_dump")


def cell_lines(rangebit, trim_code):
    """RANGE and t0..t4 from buffer cells on vddd; each pin's current through a 0 V source."""
    lines = ["vlogic vdd_logic 0 {vddd}"]
    for pin, bit in [("range", rangebit)] + [(f"t{index}", trim_code >> index & 1) for index in range(5)]:
        lines += [f"vin_{pin} {pin}_in 0 {{vddd*{bit}}}",
                  f"xout_{pin} {pin}_x {pin}_in vdd_logic 0 sg13g2_buf_1",
                  f"vsense_{pin} {pin}_x {pin} 0",
                  f"cpin_{pin} {pin} 0 {PIN_LOAD}"]
    return "\n".join(lines)


def stdcells():
    return ngspice.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def gain_case(header, cells, folder, rangebit):
    amplitude = tones.available_amplitude(RF_POWER, 100.0) / 2
    rf = (f"vrfp rfsp 0 dc 0 sin(0 {amplitude:.6g} 12G)\nvrfn rfsn 0 dc 0 sin(0 {-amplitude:.6g} 12G)\n"
          "rrfp rfsp rfp 50\nrrfn rfsn rfn 50")
    deck = testbench.deck(header, cells, rangebit, rf=rf, pins=cell_lines(rangebit, TRIM_CODE),
                          title="eismixer ranges, pins from the register's output cells")
    name = f"drive_r{rangebit}"
    deck += f""".include {stdcells()}
.control
set num_threads=1
save v(ifp) v(ifn) v(range) i(vsense_range)
tran 1p 12.7n 10n 1.5p
write {name}.raw
.endc
.end
"""
    ngspice.run(deck, folder, name)
    record = ngspice.read_raw(Path(folder) / f"{name}.raw")
    gain = mixer.output_power_dbm(record, mixer.IF_FREQUENCY) - RF_POWER
    # the sense source's current is positive into the pin
    return gain, float(np.mean(record["v(range)"])), -float(np.mean(record["i(vsense_range)"]))


def level_sweep(header, cells, folder):
    deck = testbench.deck(header, cells, 0, lo_scale="0", pins=(
        "vrange range 0 0\n" + "\n".join(f"vtrim{index} t{index} 0 {{vddd*{TRIM_CODE >> index & 1}}}"
                                         for index in range(5))),
        title="eismixer RANGE level sweep, LO off")
    deck += f""".control
set num_threads=1
save i(vrange) {' '.join(f'v({node})' for node in SWITCHED)}
dc vrange 0 {SWEEP_TOP:g} {SWEEP_STEP:g}
write sweep.raw
.endc
.end
"""
    ngspice.run(deck, folder, "sweep")
    record = ngspice.read_raw(Path(folder) / "sweep.raw")
    levels = record["v(v-sweep)"] if "v(v-sweep)" in record else record["v-sweep"]
    tail = record["v(xdut.xcore.et2)"]
    gap = record["v(xdut.vb_cas)"] - record["v(xdut.vb_dump)"]
    low, high = pins.accepted_levels(levels, [tail, gap], SELECT_FRACTION)
    # a source's current is positive into its + node: out of the pin into the source is positive
    return low, high, float(record["i(vrange)"][0]), float(record["i(vrange)"][-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=tuple(ngspice.CORNERS), default="tt", help="outside the sign-off tool")
    args = parser.parse_args()
    header, cells, folder = testbench.setting(ngspice.corner_header(**ngspice.CORNERS[args.corner]),
                                              ROOT / "build" / "drive" / args.corner)
    gains = {}
    for rangebit in (0, 1):
        gain, level, current = gain_case(header, cells, folder, rangebit)
        gains[rangebit] = gain
        state = "high" if rangebit else "low"
        print(f"RANGE {state}: pin at {level:.4f} V, {current * 1e6:.2f} uA out of the pin")
        print(f"range_{state}_v = {level:.4f}")
    low, high, current_low, current_high = level_sweep(header, cells, folder)
    print(f"gain_hg_db = {gains[0]:.3f}")
    print(f"gain_lin_db = {gains[1]:.3f}")
    print(f"gain_step_db = {gains[0] - gains[1]:.3f}")
    print(f"range_accept_low_v = {low:.3f}")
    print(f"range_accept_high_v = {high:.3f}")
    print(f"range_out_low_ua = {current_low * 1e6:.2f}")
    print(f"range_out_high_ua = {current_high * 1e6:.2f}")


if __name__ == "__main__":
    main()
