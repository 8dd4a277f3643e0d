"""LO leakage trim of one mismatch sample in both ranges (command bench), or make trim SEED=n."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import mixer, ngspice, tones, trim  # noqa: E402

CELLS = ("lo_balun", "mixer_core", "if_buffer", "bias", "trim_dac")
SETTLE = 8e-9          # LO start and self-heating, from the operating point
WINDOW = 4 / 3 * 1e-9  # two 1.5 GHz periods

DECK = """* eismixer LO leakage at fixed trim codes
{header}
.include {netlist}
.include {top}
.param rangebit={rangebit} plo=0
.param vlo={{sqrt(800*1e-3*pwr(10,plo/10))/2}}
vcc vcc 0 {{vdd}}
vref ref 0 1.2
vsense ref refr 0
xrref refr 0 0 rsil w=0.5e-6 l=855.57e-6 m=1 b=0
fcopy 0 iref vsense 1
rcopy iref 0 1meg
vrange rangesrc 0 {{vddd*rangebit}}
rrange rangesrc range 1k
{trim_sources}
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
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(ifp) v(ifn)
tran 0.5p {stop} {start} 0.5p
write {raw}
.endc
.end
"""


def trim_sources(code):
    return "\n".join(f"vtrim{bit} t{bit}src 0 {{vddd*{(code >> bit) & 1}}}\nrtrim{bit} t{bit}src t{bit} 1k"
                     for bit in range(5))


def leakage(header, netlist, rangebit, code, workdir):
    """LO phasor at the IF output with CODE applied from the operating point on."""
    name = f"range{rangebit}_code{code}"
    raw = f"{name}.raw"
    start = SETTLE - WINDOW
    deck = DECK.format(header=header, netlist=netlist, top=ROOT / "spice" / "eismixer.spice",
                       rangebit=rangebit, trim_sources=trim_sources(code), raw=raw,
                       start=f"{start - 20e-12:.8g}", stop=f"{SETTLE:.8g}")
    ngspice.run(deck, workdir, name)
    record = ngspice.read_raw(Path(workdir) / raw)
    signal = mixer.differential(record, "ifp", "ifn")
    return tones.tone_phasor(record["time"], signal, mixer.LO_FREQUENCY, start, WINDOW)


def trim_range(header, netlist, rangebit, workdir):
    # Each code starts from its own operating point: the DAC's translators take
    # about 10 ns to settle after a code step, longer than a window in one run.
    untrimmed, low, high = (leakage(header, netlist, rangebit, code, workdir) for code in (16, 0, 31))
    code, exact = trim.solve(low, high)
    checked = leakage(header, netlist, rangebit, code, workdir)
    return code, exact, untrimmed, checked


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, help="mismatch seed, outside the sign-off tool")
    args = parser.parse_args()

    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        seed = 7 if args.seed is None else args.seed
        header = ngspice.corner_header(res="typ_mismatch", cap="typ_mismatch", hbt="typ_mismatch", seed=seed)
        workdir = ROOT / "build" / "trim" / f"seed{seed}"
        workdir.mkdir(parents=True, exist_ok=True)
        netlist = workdir / "cells.spice"
        netlist.write_text("".join(f'.include "{ROOT / "build" / "spice" / cell}.spice"\n' for cell in CELLS))

    results = {}
    for rangebit, label in ((0, "hg"), (1, "lin")):
        code, exact, untrimmed, checked = trim_range(header, str(netlist), rangebit, workdir)
        results[label] = (code, exact, untrimmed, checked)
        flag = "" if 0 <= exact <= trim.LAST_CODE else " (null outside the DAC range)"
        print(f"{label}: code {code} (solved {exact:.2f}){flag}, leakage {tones.power_dbm(untrimmed, 100):.1f} dBm "
              f"untrimmed, {tones.power_dbm(checked, 100):.1f} dBm at the code")

    hg_code = results["hg"][0]
    cross = leakage(header, str(netlist), 1, hg_code, workdir)
    print(f"linearity range at the high-gain code {hg_code}: {tones.power_dbm(cross, 100):.1f} dBm")

    trimmed = max(tones.power_dbm(results[label][3], 100) for label in results)
    untrimmed = max(tones.power_dbm(results[label][2], 100) for label in results)
    print(f"code_hg = {results['hg'][0]}")
    print(f"code_lin = {results['lin'][0]}")
    print(f"leak_untrimmed_dbm = {untrimmed:.2f}")
    print(f"leak_trimmed_dbm = {trimmed:.2f}")


if __name__ == "__main__":
    main()
