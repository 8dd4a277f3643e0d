"""Two-tone IIP3 of the linearity range on the transistors, outside CI (make iip3 CORNER=...)."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import ngspice, testbench, tones  # noqa: E402

CORNERS = {
    "tt": dict(process="tt", temp=27, vdd=3.3, vddd=1.2),
    "slow_cold": dict(process="ss", temp=-40, vdd=3.0, vddd=1.08, res="wcs", cap="wcs", hbt="wcs"),
    "slow_hot": dict(process="ss", temp=85, vdd=3.0, vddd=1.08, res="wcs", cap="wcs", hbt="wcs"),
    "fast_cold": dict(process="ff", temp=-40, vdd=3.6, vddd=1.32, res="bcs", cap="bcs", hbt="bcs"),
}
F_RF = 12e9
F_LO = 10.5e9
SPACING = 0.25e9             # tones at 12.0 and 12.25 GHz, every product on a 250 MHz grid
SETTLE = 8e-9
LEVELS = (-25.0, -20.0, -15.0)   # dBm available, each tone


def run(corner, power, workdir, spacing=SPACING):
    netlist = testbench.cells_file(workdir)
    amplitude = tones.available_amplitude(power, 100.0) / 2
    window = 1 / spacing
    upper = F_RF + spacing
    rf = f"""vrfp1 rfsp rfsp2 dc 0 sin(0 {amplitude:.6g} {F_RF:.10g})
vrfp2 rfsp2 0 dc 0 sin(0 {amplitude:.6g} {upper:.10g})
vrfn1 rfsn rfsn2 dc 0 sin(0 {-amplitude:.6g} {F_RF:.10g})
vrfn2 rfsn2 0 dc 0 sin(0 {-amplitude:.6g} {upper:.10g})
rrfp rfsp rfp 50
rrfn rfsn rfn 50"""
    deck = testbench.deck(ngspice.corner_header(**CORNERS[corner]), netlist, 1, rf=rf,
                          title="eismixer two-tone test, linearity range")
    deck += f""".control
set num_threads=1
save v(ifp) v(ifn)
tran 0.5p {SETTLE + window:.8g} {SETTLE - 20e-12:.8g} 0.5p
write tone.raw
.endc
.end
"""
    ngspice.run(deck, workdir, "tone")
    record = ngspice.read_raw(workdir / "tone.raw")
    signal = record["v(ifp)"] - record["v(ifn)"]

    def level(frequency):
        return tones.power_dbm(tones.tone_phasor(record["time"], signal, frequency, SETTLE, window), 100.0)

    f_if = F_RF - F_LO
    return ((level(f_if), level(f_if + spacing)),
            (level(f_if - spacing), level(f_if + 2 * spacing)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="fast_cold", choices=sorted(CORNERS))
    parser.add_argument("--powers", type=float, nargs="+", default=LEVELS, help="dBm available, each tone")
    parser.add_argument("--spacing", type=float, default=SPACING, help="Hz between the tones")
    args = parser.parse_args()
    for power in args.powers:
        name = f"{args.corner}_{power:+.0f}dbm"
        if args.spacing != SPACING:
            name += f"_{args.spacing / 1e6:.4g}mhz"
        workdir = ROOT / "build" / "iip3" / name
        workdir.mkdir(parents=True, exist_ok=True)
        fundamentals, thirds = run(args.corner, power, workdir, args.spacing)
        iip3 = tones.two_tone_iip3(power, fundamentals, thirds)
        sides = [tones.two_tone_iip3(power, fundamentals, (third, third)) for third in thirds]
        print(f"{args.corner} {power:+.0f} dBm a tone: IF {fundamentals[0]:.2f} and {fundamentals[1]:.2f} dBm, "
              f"IM3 {thirds[0]:.2f} and {thirds[1]:.2f} dBm, IIP3 {iip3:.2f} dBm (transistors, schematic); "
              f"{sides[0]:.2f} dBm from the lower product alone, {sides[1]:.2f} dBm from the upper")


if __name__ == "__main__":
    main()
