"""Pumped stability of the mixer in both ranges (command bench), or over LO drive (make stab)."""

import argparse
import os
import sys
from pathlib import Path

# one BLAS thread: the machine is shared with the simulators
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import ngspice, pumped, stability, testbench  # noqa: E402

F_LO = 10.5e9
HARMONICS = 4
SETTLE = 4e-9            # the op holds the self-heating; the design notes give the settling runs
POINTS = 32              # samples an LO period, four times the highest harmonic that the matrices need
DEVICE_DENSITY = 20      # frozen-device AC points a decade
F_STOP = 10e12          # the locus must come back near 1; the devices stop mattering only past 3 THz


def analyse(header, netlist, rangebit, plo, workdir, lo_scale=None):
    scale = f"{10 ** (plo / 20):.6g}" if lo_scale is None else lo_scale
    deck = testbench.deck(header, netlist, rangebit, lo_scale=scale,
                          title="eismixer LO-only deck for the pumped-stability check")
    return pumped.analyse(deck, F_LO, workdir, settle=SETTLE, harmonics=HARMONICS, deck_dir=str(ROOT),
                          f_stop=F_STOP, name=f"range{rangebit}_lo{plo:+.0f}dbm", points=POINTS,
                          device_points_per_decade=DEVICE_DENSITY)


def lo_off(header, netlist, rangebit, workdir):
    """The check with the LO off against ngspice's own AC of the whole deck."""
    deck = testbench.deck(header, netlist, rangebit, lo_scale="1e-10", title="eismixer with the LO off")
    setup = pumped.build(deck, F_LO, workdir, settle=SETTLE, harmonics=HARMONICS, deck_dir=str(ROOT),
                         f_stop=F_STOP, name=f"range{rangebit}_lo_off", points=POINTS,
                         device_points_per_decade=DEVICE_DENSITY)
    freqs, ratio, spice_fte = pumped.lti_agreement(setup, workdir)
    worst = np.argmax(np.abs(np.log(ratio)))
    spice = stability.locus_result(freqs, spice_fte / abs(spice_fte[-1]))
    check = stability.nyquist(setup.network.fte, 1.0, F_STOP, max_points=20000, end_tolerance=0.5,
                              f_lo=F_LO, harmonics=HARMONICS)
    print(f"range {rangebit} LO off: det Y of the check within {abs(np.log(ratio[worst])):.2e} (log) of "
          f"ngspice's at {freqs[worst] / 1e9:.0f} GHz; ngspice's locus {spice.encirclements} turns, "
          f"distance {spice.distance:.3g} at {spice.f_least / 1e9:.0f} GHz; the check "
          f"{check.encirclements} turns, distance {check.distance:.3g} at {check.f_least / 1e9:.0f} GHz")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("hg", "lin"))
    parser.add_argument("--sweep", action="store_true", help="LO drive from -6 to +6 dBm")
    parser.add_argument("--lo-off", action="store_true", help="cross-check against ngspice AC, LO off")
    parser.add_argument("--corner", choices=tuple(ngspice.CORNERS), default="tt", help="outside the sign-off tool")
    args = parser.parse_args()

    header, netlist, workdir = testbench.setting(ngspice.corner_header(**ngspice.CORNERS[args.corner]),
                                                 ROOT / "build" / "stab" / args.corner)
    if args.lo_off:
        for mode in [args.mode] if args.mode else ["hg", "lin"]:
            lo_off(header, netlist, {"hg": 0, "lin": 1}[mode], workdir / f"{mode}_off")
        return

    modes = {"hg": 0, "lin": 1}
    selected = [args.mode] if args.mode else ["hg", "lin"]
    drives = (-6, -3, 0, 3, 6) if args.sweep else (0,)
    for mode in selected:
        results = []
        for plo in drives:
            result = analyse(header, netlist, modes[mode], plo, workdir / f"{mode}_{plo:+d}")
            results.append(result)
            margin = result.margin
            print(f"{mode} LO {plo:+d} dBm: margin {margin.margin:.3f} at {margin.frequency / 1e9:.3f} GHz "
                  f"(characteristic value {margin.value.real:.3f}{margin.value.imag:+.3f}j, "
                  f"{margin.frequencies.size} frequencies), clockwise turns {result.encirclements} "
                  f"(locus up to {result.frequencies[-1] / 1e12:.1f} THz, {result.frequencies.size // 2} "
                  f"frequencies), whole-ratio distance {result.distance:.3g} at {result.f_least / 1e9:.1f} GHz, "
                  f"{len(result.ports)} ports, {len(result.pumped)} pumped HBTs, "
                  f"largest reference shunt {result.pad:.3g} S, {result.seconds:.0f} CPU s")
            for source, sideband, value in result.loops:
                print(f"{mode} LO {plo:+d} dBm: return difference {abs(value):.3f} "
                      f"({value.real:.3f}{value.imag:+.3f}j) of {source}, output sideband {sideband:+d}")
        figures = [result.margin_figure for result in results]
        print(f"margin_{mode} = {stability.worst(figures):.4f}")
        print(f"nyquist_{mode} = {stability.worst([result.signed for result in results]):.4g}")


if __name__ == "__main__":
    main()
