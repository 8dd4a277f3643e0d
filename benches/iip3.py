"""Two-tone IIP3 of the linearity range on the transistors, outside CI (make iip3)."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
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
LEVELS = (-35.0, -30.0)      # dBm available, each tone; the products rise 3 dB/dB only this low
SLOPE_WINDOW = (2.8, 3.2)    # dB/dB where the two levels measure a third-order intercept
EXTRACTED = ROOT / "build" / "extracted" / "mixer_core.spice"   # signoff extract signoff/mixer_core.toml


def run(corner, power, workdir, spacing=SPACING, netlists=None):
    netlist = testbench.cells_file(workdir, netlists)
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
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=sorted(CORNERS))
    parser.add_argument("--powers", type=float, nargs="+", default=LEVELS, help="dBm available, each tone")
    parser.add_argument("--spacing", type=float, default=SPACING, help="Hz between the tones")
    parser.add_argument("--schematic", action="store_true", help="the core's schematic in place of its extraction")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    core = "schematic" if args.schematic else "extracted"
    netlists = None
    if not args.schematic:
        if not EXTRACTED.is_file():
            sys.exit(f"no extracted core at {EXTRACTED}: run signoff extract signoff/mixer_core.toml")
        netlists = {"mixer_core": EXTRACTED}

    def one(corner, power):
        name = f"{core}_{corner}_{power:+.0f}dbm"
        if args.spacing != SPACING:
            name += f"_{args.spacing / 1e6:.4g}mhz"
        workdir = ROOT / "build" / "iip3" / name
        workdir.mkdir(parents=True, exist_ok=True)
        return run(corner, power, workdir, args.spacing, netlists)

    cases = [(corner, power) for corner in args.corners for power in args.powers]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: one(*case), cases)))

    rows = ["| corner | " + " | ".join(f"IIP3 at {p:+.0f} dBm a tone" for p in args.powers)
            + " | products' slope | IF a tone at the first level |",
            "|---|" + "---|" * len(args.powers) + "---|---|"]
    for corner in args.corners:
        cells = []
        for power in args.powers:
            fundamentals, thirds = results[corner, power]
            iip3 = tones.two_tone_iip3(power, fundamentals, thirds)
            print(f"{corner} {power:+.0f} dBm a tone: IF {fundamentals[0]:.2f} and {fundamentals[1]:.2f} dBm, "
                  f"IM3 {thirds[0]:.2f} and {thirds[1]:.2f} dBm, IIP3 {iip3:.2f} dBm (transistors, {core} core)")
            cells.append(f"{iip3:.2f} dBm")
        slope = "n/a"
        if len(args.powers) >= 2:
            low, high = args.powers[:2]
            value = tones.product_slope((low, high), (results[corner, low][1], results[corner, high][1]))
            slope = f"{value:.2f} dB/dB"
            if not SLOPE_WINDOW[0] <= value <= SLOPE_WINDOW[1]:
                slope += " (outside 2.8 to 3.2)"
                print(f"warning: {corner}: the products rise {value:.2f} dB/dB from {low:+.0f} to {high:+.0f} dBm "
                      f"a tone, so these levels do not read a third-order intercept")
        first = results[corner, args.powers[0]][0]
        rows.append(f"| {corner} | " + " | ".join(cells) + f" | {slope} | {sum(first) / 2:.2f} dBm |")
    table = "\n".join(rows)
    print(table)
    out = ROOT / "build" / "iip3" / f"table_{core}.md"
    out.write_text(f"Two tones {args.spacing / 1e6:.0f} MHz apart at 12 GHz, linearity range, {core} core "
                   f"(benches/iip3.py)\n\n{table}\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
