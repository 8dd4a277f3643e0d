"""Pumped stability of the core in both ranges (command bench), or over LO drive (make stab)."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import ngspice, pumped, stability  # noqa: E402

F_LO = 10.5e9
HARMONICS = 4
SETTLE = 15e-9
F_STOP = 10e12          # the locus must come back near 1; the devices stop mattering only past 3 THz

DECK = """* eismixer LO-only deck for the pumped-stability check
{header}
.include {netlist}
.include {top}
.param lo_on=1
.param rangebit={rangebit} plo={plo}
.param vlo={{lo_on*sqrt(800*1e-3*pwr(10,plo/10))/2}}
vcc vcc 0 {{vdd}}
vref ref 0 1.2
vsense ref refr 0
xrref refr 0 0 rsil w=0.5e-6 l=855.57e-6 m=1 b=0
fcopy 0 iref vsense 1
rcopy iref 0 1meg
vrange rangesrc 0 {{vddd*rangebit}}
rrange rangesrc range 1k
vtrim4 t4src 0 {{vddd}}
rtrim4 t4src t4 1k
rtrim0 t0 0 1k
rtrim1 t1 0 1k
rtrim2 t2 0 1k
rtrim3 t3 0 1k
rrfp rfp 0 50
rrfn rfn 0 50
vlop losp 0 dc 0 sin(0 {{vlo}} 10.5G)
vlon losn 0 dc 0 sin(0 {{-vlo}} 10.5G)
rlop losp lop 50
rlon losn lon 50
xdut rfp rfn lop lon ifp ifn iref range t0 t1 t2 t3 t4 vcc 0 eismixer
rload ifp ifn 100
cpadp ifp 0 80f
cpadn ifn 0 80f
"""


def analyse(header, netlist, rangebit, plo, workdir):
    deck = DECK.format(header=header, netlist=netlist, top=ROOT / "spice" / "eismixer.spice",
                       rangebit=rangebit, plo=plo)
    return pumped.analyse(deck, netlist, "xdut.xcore", "mixer_core", F_LO, workdir,
                          settle=SETTLE, harmonics=HARMONICS, deck_dir=str(ROOT), f_stop=F_STOP,
                          name=f"range{rangebit}_lo{plo:+.0f}dbm")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("hg", "lin"))
    parser.add_argument("--sweep", action="store_true", help="LO drive from -6 to +6 dBm")
    args = parser.parse_args()

    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = ngspice.corner_header()
        netlist = ROOT / "build" / "stab" / "cells.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text("".join(f'.include "{ROOT / "build" / "spice" / cell}.spice"\n'
                                   for cell in ("lo_balun", "mixer_core", "if_buffer", "bias", "trim_dac")))
        workdir = ROOT / "build" / "stab"

    modes = {"hg": 0, "lin": 1}
    selected = [args.mode] if args.mode else ["hg", "lin"]
    drives = (-6, -3, 0, 3, 6) if args.sweep else (0,)
    for mode in selected:
        results = []
        for plo in drives:
            result = analyse(header, str(netlist), modes[mode], plo, workdir / f"{mode}_{plo:+d}")
            results.append(result)
            print(f"{mode} LO {plo:+d} dBm: distance {result.distance:.3f}, "
                  f"encirclements {result.encirclements}, least at {result.f_least / 1e9:.1f} GHz, "
                  f"below 200 GHz {result.band_distance:.3f}")
        print(f"nyquist_{mode} = {stability.worst([result.signed for result in results]):.4f}")


if __name__ == "__main__":
    main()
