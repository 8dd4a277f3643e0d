"""The noise bench over R_E and the quad's Nx at tt, on the schematic (make noise-sweep)."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import netlist, ngspice, noise, pumped, testbench  # noqa: E402

QUAD = ("XQ3", "XQ4", "XQ5", "XQ6")
EMITTER_RESISTORS = ("XRE3", "XRE4", "XRE5", "XRE6")
RESISTANCES = (4.0, 8.0, 12.0)        # ohm, targets at tt
SIZES = (4, 8, 12)
CORE = ROOT / "build" / "spice" / "mixer_core.spice"
TABLE = ROOT / "doc" / "noise_sweep.rst"
GENERATOR = "benches/noise_sweep.py"


class SweepError(RuntimeError):
    pass


def design_sizes(text):
    """(Nx, R_E width, R_E length) of the core netlist TEXT, one value for each group."""
    subckts = netlist.parse_subckts(netlist.logical_lines(text))
    if "mixer_core" not in subckts:
        raise SweepError("the netlist defines no mixer_core")
    params = {}
    for _, line in subckts["mixer_core"].body:
        if line.lower().startswith("x"):
            name, _, _, values = netlist.instance(line)
            params[name] = values
    found = []
    for names, keys in ((QUAD, ("nx",)), (EMITTER_RESISTORS, ("w", "l"))):
        for key in keys:
            values = {params.get(name.lower(), {}).get(key) for name in names}
            if len(values) != 1 or None in values:
                raise SweepError(f"{', '.join(names)} do not share one {key}: {sorted(map(str, values))}")
            found.append(pumped.spice_number(values.pop()))
    return int(found[0]), found[1], found[2]


def length_for(target, first, second):
    """Length at which a resistor reaches TARGET ohm, on the straight line through two
    (length, resistance) points of the same width."""
    (length_a, resistance_a), (length_b, resistance_b) = first, second
    if length_a == length_b or resistance_a == resistance_b:
        raise SweepError("two distinct points are needed for the resistance line")
    slope = (resistance_b - resistance_a) / (length_b - length_a)
    length = length_a + (target - resistance_a) / slope
    if not slope > 0 or not length > 0:
        raise SweepError(f"no positive length gives {target} ohm (slope {slope:.4g} ohm/m)")
    return length


def resistances(header, width, lengths, folder):
    """DC resistance of a kit rsil of WIDTH at each of LENGTHS, from an operating point."""
    lines = [f"v{index} n{index} 0 1m\nxr{index} n{index} 0 0 rsil w={width:.6g} l={length:.6g} m=1 b=0"
             for index, length in enumerate(lengths)]
    prints = "\n".join(f"print -1m/i(v{index})" for index in range(len(lengths)))
    deck = f"* rsil resistance\n{header}{chr(10).join(lines)}\n.control\nset num_threads=1\nop\n{prints}\n.endc\n.end\n"
    log = ngspice.run(deck, folder, "rsil")
    values = [float(value) for value in re.findall(r"^-1m/i\(v\d+\) = (\S+)", log, flags=re.M)]
    if len(values) != len(lengths):
        raise SweepError(f"rsil run printed {len(values)} resistances for {len(lengths)} lengths")
    return values


def variants(header, folder):
    """{name: (R_E target, Nx, R_E length, parameter changes)} for the 3 x 3 grid."""
    size, width, length = design_sizes(CORE.read_text())
    if size != 8:
        raise SweepError(f"the quad's Nx is {size}, the sweep is laid out around 8")
    line = list(zip((length, 2 * length), resistances(header, width, (length, 2 * length), folder)))
    found = {}
    # the design point keeps the schematic's own length, not the fitted one
    for resistance in RESISTANCES:
        chosen = length if resistance == 8.0 else float(f"{length_for(resistance, *line):.4e}")
        for nx in SIZES:
            changes = {name: {"Nx": nx} for name in QUAD}
            changes.update({name: {"l": f"{chosen:.6g}"} for name in EMITTER_RESISTORS})
            found[f"re{resistance:g}_nx{nx}"] = (resistance, nx, chosen, changes)
    return found, width


def run_variant(name, changes, header, folder, again=True):
    run = Path(folder) / name
    if not again:
        return noise.read_report((run / "report.txt").read_text())
    run.mkdir(parents=True, exist_ok=True)
    copy = run / "mixer_core.spice"
    copy.write_text(netlist.set_parameters(CORE.read_text(), changes))
    report = testbench.run_bench(ROOT / "benches" / "noise.sp", header, run, post="benches/noise_post.py",
                                 changes=[(".include spice/eismixer.spice",
                                           f".include {ROOT / 'spice' / 'eismixer.spice'}")],
                                 netlists={"mixer_core": copy}, environment={"SIGNOFF_TEMP": "27"})
    (run / "report.txt").write_text(report)
    return noise.read_report(report)


def slug(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


LABELS = {slug(label): label for label in noise.GROUP_ORDER}


def table(results, measured, width):
    """The generated document: the grid of figures and each variant's largest shares."""
    columns = []
    for figure, gain_ratio, gain_db, shares in results.values():
        for group in sorted(shares, key=shares.get, reverse=True)[:4]:
            if group not in columns:
                columns.append(group)
    columns.sort(key=list(LABELS).index)
    resistances = sorted({resistance for resistance, nx in measured.values()})
    sizes = sorted({nx for resistance, nx in measured.values()})
    by_variant = {measured[name]: result for name, result in results.items()}
    lines = [
        f".. This file is generated by {GENERATOR} (make noise-sweep) from the noise bench on the",
        ".. schematic netlists at tt. Edit the generator, not this file.",
        "",
        "Noise figure against R_E and the quad's Nx",
        "==========================================",
        "",
        "Each variant is a copy of the core's schematic netlist in which only the four quad",
        "devices (XQ3 to XQ6) change their Nx and the four emitter resistors (XRE3 to XRE6)",
        f"their length at the design width of {width * 1e6:g} um. Every other size stays, and the",
        "other four blocks are their schematics. R_E is the resistance of one emitter resistor",
        "at tt from an operating point of the kit's rsil. The design point is the schematic",
        "unchanged, R_E of 8 ohm nominal with Nx = 8.",
        "",
        "The noise figure is the ``noise`` bench's ``nf_ssb_db``, the larger of its two estimates",
        "from ``.noise`` at eight frozen LO phases (``doc/model.rst``, noise section). The gain",
        "is the available-power gain from the 100 ohm RF source into the 100 ohm IF load. Every",
        "run is at tt (3.3 V, 27 C) in the high-gain range.",
        "",
        ".. list-table:: SSB noise figure and conversion gain (schematic, tt, estimate from ``.noise``)",
        "   :header-rows: 1",
        "",
        "   * - R_E",
        *[f"     - Nx = {nx}" for nx in sizes],
    ]
    for resistance in resistances:
        lines.append(f"   * - {resistance:.2f} ohm")
        for nx in sizes:
            figure, gain_ratio, gain_db, shares = by_variant[(resistance, nx)]
            lines.append(f"     - {figure:.2f} dB NF, {gain_db:.2f} dB gain")
    lines += [
        "",
        "The shares below are of the phase-averaged output noise power at 1.5 GHz, and a",
        "source's share counts its noise in every sideband. The voltage gain is the IF amplitude",
        "over the source's open-circuit RF amplitude, the figure that the noise is divided by.",
        "",
        ".. list-table:: Largest source shares of the output noise (schematic, tt, estimate from ``.noise``)",
        "   :header-rows: 1",
        "",
        "   * - R_E",
        "     - Nx",
        "     - Voltage gain (V/V)",
        *[f"     - {LABELS[group]}" for group in columns],
        "     - Rest",
    ]
    for resistance in resistances:
        for nx in sizes:
            figure, gain_ratio, gain_db, shares = by_variant[(resistance, nx)]
            rest = 100.0 - sum(shares[group] for group in columns)
            lines += [f"   * - {resistance:.2f} ohm", f"     - {nx}", f"     - {gain_ratio:.3f}"]
            lines += [f"     - {shares[group]:.1f} %" for group in columns] + [f"     - {rest:.1f} %"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "noise_sweep")
    parser.add_argument("--report", action="store_true", help="write the table from the last runs in FOLDER")
    args = parser.parse_args()
    header = ngspice.corner_header(**ngspice.CORNERS["tt"])
    start = time.time()

    found, width = variants(header, args.folder)
    lengths = sorted({chosen for _, _, chosen, _ in found.values()})
    by_length = dict(zip(lengths, resistances(header, width, lengths, args.folder)))
    measured = {name: (by_length[chosen], nx) for name, (_, nx, chosen, _) in found.items()}

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        reports = list(pool.map(lambda name: run_variant(name, found[name][3], header, args.folder, not args.report), found))
    results = dict(zip(found, reports))

    for name, (figure, gain_ratio, gain_db, shares) in results.items():
        resistance, nx = measured[name]
        largest = ", ".join(f"{LABELS[group]} {shares[group]:.1f} %"
                            for group in sorted(shares, key=shares.get, reverse=True)[:4])
        print(f"R_E {resistance:.2f} ohm, Nx {nx}: nf_ssb_db {figure:.2f}, gain {gain_db:.2f} dB "
              f"({gain_ratio:.3f} V/V); {largest}")
    TABLE.write_text(table(results, measured, width))
    print(f"table: {TABLE}")
    if not args.report:
        print(f"wall time {time.time() - start:.0f} s with {args.jobs} jobs")


if __name__ == "__main__":
    main()
