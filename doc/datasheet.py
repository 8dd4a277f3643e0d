"""The datasheet, doc/datasheet.rst and its plots, from the last sign-off run (make datasheet)."""

import argparse
import hashlib
import os
import re
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import mixer, ngspice, noise, testbench, tones  # noqa: E402
from eismixer.runs import (RunError, Values, fitted_output, leakage_dbm, leakage_line, leakage_phasors,  # noqa: E402
                           log_figure, log_figures, mode_settling, pending, read_compression, read_iip3_table, read_locus,
                           read_lodrive, read_margin, row_status, shares)

GENERATOR = "doc/datasheet.py"
TRIM_WINDOW = 2 / mixer.LO_FREQUENCY   # the trim bench's two LO periods at the end of each record
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100

PORTS = {
    "RFP": ("in", "RF input, 12 GHz, matched to a 100 ohm differential source, AC-coupled by the match"),
    "RFN": ("in", "RF input, complement of RFP"),
    "LOP": ("in", "LO input, 10.5 GHz, 0 dBm into 100 ohm differential, AC-coupled"),
    "LON": ("in", "LO input, complement of LOP"),
    "IFP": ("out", "IF output, 1.5 GHz, into 100 ohm differential, DC-coupled emitter follower"),
    "IFN": ("out", "IF output, complement of IFP"),
    "IREF": ("in", "reference current into the pin, 100 uA at tt (pin near 1.85 V), copied to every block"),
    "RANGE": ("in", "1.2 V levels, 0 selects the high-gain range, 1 the linearity range; a low pin sources "
                     "current, so the gain step holds only with a driver that keeps the pin near 0 V; with the "
                     "control register's sg13g2_buf_1 on vddd from 1.08 to 1.32 V it misses its row with fast "
                     "transistors at 3.6 V and 85 C (open)"),
    "TRIM0": ("in", "1.2 V CMOS, LO-leakage trim word, LSB"),
    "TRIM1": ("in", "1.2 V CMOS, trim word"),
    "TRIM2": ("in", "1.2 V CMOS, trim word"),
    "TRIM3": ("in", "1.2 V CMOS, trim word"),
    "TRIM4": ("in", "1.2 V CMOS, trim word, MSB (10000b is balanced)"),
    "VCC": ("supply", "3.0 to 3.6 V"),
    "GND": ("supply", "ground"),
}

# rows of every corner: (row, label, schematic figure of conv, model figure or None)
CORNER_ROWS = [
    ("gain_hg", "conversion gain, high-gain range", "gain_hg_db", "gain_hg_db"),
    ("gain_step", "gain step between the ranges", "gain_step_db", "gain_step_db"),
    ("function", "conversion gain, linearity range", "gain_lin_db", "gain_lin_db"),
    ("iip3_lin", "IIP3, linearity range, small-signal", None, "iip3_lin_small_signal_dbm"),
    ("model_agreement", "model gain against the transistors, worse range", None, "gain_error_db"),
    ("vce_max", "largest V_CE of any HBT, LO on, both ranges, at the corner's supply and temperature", "vce_max_v",
     None),
    ("vce_lo_off", "largest V_CE of any HBT, LO off, both ranges, at the corner's supply and temperature",
     "vce_lo_off_v", None),
    ("rl_rf", "RF input return loss, 12 GHz, LO on", "rl_rf_db", None),
    ("rl_rf_lin", "RF input return loss, 12 GHz, LO on, linearity range", "rl_rf_lin_db", None),
    ("rl_if", "IF output return loss, 1.5 GHz, LO off", None, None),
    ("startup", "start-up after a 100 ns supply ramp", None, None),
    ("kick_hg", "kicked transient residual, high gain", None, None),
    ("kick_lin", "kicked transient residual, linearity", None, None),
    ("stab_margin_hg", "stability margin (least characteristic value), high gain", None, None),
    ("stab_margin_lin", "stability margin (least characteristic value), linearity", None, None),
    ("nyquist_hg", "Nyquist distance, high gain", None, None),
    ("nyquist_lin", "Nyquist distance, linearity", None, None),
    ("range_change_settle", "range change, IF within 1 dB after the clock edge", None, None),
    ("range_change_vce", "largest V_CE while RANGE and TRIM change, at the corner's supply and temperature", None,
     None),
    ("pair_balance", "RF pairs' transconductance difference", None, None),
]

# rows judged at 3.6 V and 85 C, which no sign-off corner joins: (row, label)
HOT_HIGH_SUPPLY_ROWS = [
    ("vce_max_hot_high_supply", "largest V_CE of any HBT, LO on, both ranges (conv)"),
    ("vce_lo_off_hot_high_supply", "largest V_CE of any HBT, LO off, both ranges (conv)"),
    ("range_change_vce_hot_high_supply", "largest V_CE while RANGE and TRIM change (mode)"),
]

TYPICAL_ROWS = [
    ("function_typ", "conversion gain, high-gain range, every block as transistors"),
    ("nf_ssb", "SSB noise figure, high gain (estimate from .noise)"),
    ("power_hg", "supply power, high-gain range"),
    ("power_lin", "supply power, linearity range"),
    ("logic_bench", "control register bench mismatches (Icarus)"),
    ("logic_reset", "register outputs X or Z after reset (Icarus)"),
    ("logic_setup", "register setup slack, slow library, 5% derate"),
    ("logic_hold", "register hold slack, fast library, 5% derate"),
    ("logic_violations", "register routing violations and DRC errors"),
]


# FORMATTING

def number(value, unit=""):
    if unit in ("1", "") and value == int(value):
        text = f"{value:.0f}"
    elif unit in ("1", "") and abs(value) < 0.01:
        text = f"{value:.2g}"
    elif unit in ("V",):
        text = f"{value:.3f}"
    elif unit == "%" or abs(value) < 100:
        text = f"{value:.2f}"
    else:
        text = f"{value:.0f}"
    return text if unit in ("1", "") else f"{text} {unit}"


def limit_text(spec):
    unit = "" if spec.get("unit", "1") == "1" else f" {spec['unit']}"
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}{unit}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}{unit}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if spec.get("stretch") else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(lines) + "\n"


def slug(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


# THE SIGN-OFF RUN

class Run:
    """One finished sign-off run of signoff/eismixer.toml and its figures."""

    def __init__(self, folder, core_folder, corners=None):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.values = Values(self.spec / "values.csv")
        self.core_values = Values(Path(core_folder) / "spec" / "values.csv")
        self.verdict, self.status = row_status(self.folder / "report.json")
        limits = tomllib.loads((ROOT / "signoff" / "eismixer.limits.toml").read_text())
        self.corners = {corner["name"]: corner for corner in limits["corner"]}
        if corners:
            unknown = set(corners) - set(self.corners)
            if unknown:
                raise RunError(f"no sign-off corner {', '.join(sorted(unknown))}")
            self.corners = {name: self.corners[name] for name in corners}
        project = tomllib.loads((ROOT / "signoff" / "eismixer.toml").read_text())
        self.specs = {spec["name"]: spec for spec in limits["spec"] + project.get("spec", [])}

    def bench_log(self, bench, where, name="post.log"):
        return self.spec / bench / where / name

    def figure(self, bench, where, name, log="post.log"):
        return log_figure(self.bench_log(bench, where, log), name)

    def model(self, corner, name):
        path = self.bench_log("model", corner, "command.log")
        if name == "gain_step_db":
            return log_figure(path, "gain_hg_db") - log_figure(path, "gain_lin_db")
        return log_figure(path, name)

    def status_text(self, row):
        if row not in self.status:
            raise RunError(f"{self.folder / 'report.json'} judges no row {row}")
        word = {"pass": "met", "fail": "missed"}.get(self.status[row], self.status[row])
        return f"{word} (stretch)" if self.specs[row].get("stretch") else word


# SCHEMATIC CONVERSION RUNS

def conv_inputs(header):
    digest = hashlib.sha256(header.encode())
    files = sorted((ROOT / "build" / "spice").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))
    files += [ROOT / "benches" / name for name in ("conv.sp", "fixture.spice", "conv_post.py")]
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def schematic_conv(corner, cache):
    """conv on the schematic netlists at CORNER, outside the sign-off tool, kept in CACHE until
    a netlist, the deck or its post script changes."""
    folder = (Path(cache) / "conv" / corner).resolve()
    header = ngspice.corner_header(**ngspice.CORNERS[corner])
    stamp = conv_inputs(header)
    figures = folder / "figures.txt"
    stamp_file = folder / "inputs.sha256"
    if figures.is_file() and stamp_file.is_file() and stamp_file.read_text() == stamp:
        return log_figures(figures)
    figures.unlink(missing_ok=True)
    report = testbench.run_bench(ROOT / "benches" / "conv.sp", header, folder, post="benches/conv_post.py")
    for raw in folder.glob("*.raw"):
        raw.unlink()
    figures.write_text(report)
    stamp_file.write_text(stamp)
    return log_figures(figures)


# PLOTS

def plot_start(pyplot, panels=1):
    figure, axes = pyplot.subplots(1, panels, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    return figure, axes


def plot_end(figure, path, source):
    figure.text(0.99, 0.01, f"generated by {GENERATOR} from {source}", ha="right", va="bottom", fontsize=6,
                color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=PLOT_DPI, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)


def plot_lodrive(pyplot, table, path, source):
    figure, axes = plot_start(pyplot)
    for corner, points in table.items():
        drive, gain = zip(*points)
        axes.plot(drive, gain, "o-", label=corner)
    axes.set_xlabel("LO available power (dBm)")
    axes.set_ylabel("high-gain conversion gain (dB)")
    axes.set_title("Gain against LO drive (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    plot_end(figure, path, source)


def plot_compression(pyplot, data, corner, path, source):
    figure, (power_axes, gain_axes) = plot_start(pyplot, 2)
    available = np.array(data["available_dbm"], dtype=float)
    output = np.array(data["output_dbm"], dtype=float)
    grid = np.linspace(available[0], available[-1], 120)
    amplitudes = [tones.available_amplitude(p, 100.0) for p in grid]
    fitted = np.array([tones.power_dbm(y, 100.0) for y in fitted_output(data["coefficients"], amplitudes)])
    power_axes.plot(available, output, "o", label="transistors")
    power_axes.plot(grid, fitted, "-", label="model fit")
    power_axes.set_xlabel("RF available power (dBm)")
    power_axes.set_ylabel("IF output power (dBm)")
    power_axes.grid(True, alpha=0.3)
    power_axes.legend(fontsize=8)
    gain_axes.plot(available, output - available, "o", label="transistors")
    gain_axes.plot(grid, fitted - grid, "-", label="model fit")
    gain_axes.set_xlabel("RF available power (dBm)")
    gain_axes.set_ylabel("conversion gain (dB)")
    gain_axes.grid(True, alpha=0.3)
    figure.suptitle(f"Linearity range at {corner}, IIP3 of the fit {data['iip3_dbm']:.2f} dBm", fontsize=10)
    plot_end(figure, path, source)


def plot_leakage(pyplot, phasors, sample, path, source):
    figure, axes = plot_start(pyplot)
    codes = np.linspace(0, 31, 311)
    for label, points in phasors.items():
        line = leakage_line(points)
        level = [leakage_dbm(value) for value in line(codes)]
        axes.plot(codes, level, "-", label=f"{label}, line through codes 0 and 31")
        axes.plot(list(points), [leakage_dbm(value) for value in points.values()], "o",
                  color=axes.lines[-1].get_color(), label=f"{label}, transistors")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("LO power at the IF output (dBm)")
    axes.set_title(f"LO leakage against trim code, mismatch sample {sample} at tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    plot_end(figure, path, source)


def plot_margin(pyplot, margin, title, path, source):
    figure, (plane, magnitude) = plot_start(pyplot, 2)
    values = np.r_[margin.values, np.conj(margin.values[::-1])]
    # points only: the least value of each frequency is not one branch of the locus
    plane.plot(values.real, values.imag, ".", markersize=2, linestyle="none")
    circle = np.exp(2j * np.pi * np.linspace(0, 1, 181))
    plane.plot(0.2 * circle.real, 0.2 * circle.imag, "r--", linewidth=0.6, label="0.2")
    plane.plot([0], [0], "rx")
    plane.plot([margin.values[np.argmin(np.abs(margin.values))].real],
               [margin.values[np.argmin(np.abs(margin.values))].imag], "ko", markersize=4, label="least")
    plane.set_xlabel("Re")
    plane.set_ylabel("Im")
    plane.set_aspect("equal", adjustable="datalim")
    plane.legend(fontsize=7)
    plane.grid(True, alpha=0.3)
    magnitude.semilogx(margin.frequencies, np.abs(margin.values), ".", markersize=2, linestyle="none")
    magnitude.axhline(0.2, color="r", linestyle="--", linewidth=0.6)
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("least |characteristic value|")
    magnitude.grid(True, alpha=0.3)
    lines = [textwrap.fill(line, 80) for line in title.split("\n")]
    figure.suptitle("\n".join(lines), fontsize=9)
    plot_end(figure, path, source)


def plot_shares(pyplot, found, path, source):
    labels = {slug(label): label for label in noise.GROUP_ORDER}
    names = [labels.get(key, key) for key in found]
    figure, axes = plot_start(pyplot)
    positions = np.arange(len(names))
    axes.barh(positions, list(found.values()))
    axes.set_yticks(positions, names, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("share of the output noise (%)")
    axes.set_title("Noise shares, high gain, tt (estimate from .noise)")
    axes.grid(True, axis="x", alpha=0.3)
    plot_end(figure, path, source)


# THE DOCUMENT

def build(run, schematic, lodrive, two_tones, out, run_name, iip3_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    corners = list(run.corners)
    plots = out / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    values = run.values
    text = []
    add = text.append

    # figures first, so that a missing one stops the run before anything is written
    rin = {c: run.figure("conv", c, "rin_rf_ohm") for c in corners}
    cin = {c: run.figure("conv", c, "cin_rf_ff") for c in corners}
    power = {c: (run.figure("power", c, "p_hg_mw"), run.figure("power", c, "p_lin_mw")) for c in corners}
    noise_shares = shares(run.bench_log("noise", "tt"))
    settling = {c: mode_settling(run.bench_log("mode", c, "command.log")) for c in corners}
    samples = values.samples("lo_leak_trimmed")
    untrimmed = {n: log_figure(run.bench_log("trim", f"tt_sample_{n}", "command.log"), "leak_untrimmed_dbm")
                 for n in samples}
    codes = {n: (log_figure(run.bench_log("trim", f"tt_sample_{n}", "command.log"), "code_hg"),
                 log_figure(run.bench_log("trim", f"tt_sample_{n}", "command.log"), "code_lin")) for n in samples}
    iip3 = {c: values.get("iip3_lin", c) for c in corners}
    worst_iip3 = min(iip3, key=iip3.get)
    compression = read_compression(run.spec / "model" / worst_iip3 / "compression.json")
    loci, margins = {}, {}
    for c in corners:
        for mode, rangebit in (("hg", 0), ("lin", 1)):
            folder = run.spec / "stab" / c / f"{mode}_+0"
            loci[c, mode] = read_locus(folder / f"range{rangebit}_lo+0dbm_locus.csv")
            margins[c, mode] = read_margin(folder / f"range{rangebit}_lo+0dbm_margin.csv")
    worst_margin = min(margins, key=lambda key: margins[key].margin * (-1 if margins[key].encirclements else 1))
    worst_sample = max(samples, key=samples.get)
    sample_folder = run.spec / "trim" / f"tt_sample_{worst_sample}"
    phasors = {label: leakage_phasors(sample_folder, rangebit, TRIM_WINDOW)
               for label, rangebit in (("high gain", 0), ("linearity", 1))}
    core_gain = {c: run.core_values.get("core_gain_hg", c) for c in corners}
    registers = register_table()

    # plots
    plot_lodrive(pyplot, lodrive, plots / "gain_lo_drive.png", "make lodrive")
    plot_compression(pyplot, compression, worst_iip3, plots / "compression.png", f"{run_name}, model bench")
    plot_leakage(pyplot, phasors, worst_sample, plots / "leakage_trim.png", f"{run_name}, trim bench")
    corner, mode = worst_margin
    least = margins[worst_margin]
    plot_margin(pyplot, least, f"Least characteristic value, {'high gain' if mode == 'hg' else 'linearity'}, "
                f"{corner}, LO 0 dBm: {least.margin:.3f} at {least.frequency / 1e9:.3g} GHz\n"
                f"weakest source {least.source.split(' (')[0]}\nwhole ratio det(Y)/det(Y0): "
                f"{loci[worst_margin].encirclements} clockwise turns", plots / "nyquist.png", f"{run_name}, stab bench")
    plot_shares(pyplot, noise_shares, plots / "noise_shares.png", f"{run_name}, noise bench")

    def caption(name, words):
        add(f".. figure:: datasheet/{name}\n   :width: 640px\n\n   {words} Generated by ``{GENERATOR}``.\n")

    # DESIGN
    add(f".. This file is generated by {GENERATOR} (make datasheet) from the sign-off run in {run_name}.\n"
        "   Edit the generator, not this file.\n")
    add("eismixer datasheet\n==================\n")
    hg = [values.get("gain_hg", c) for c in corners]
    step = [values.get("gain_step", c) for c in corners]
    add("eismixer is a double-balanced, emitter-injected downconversion mixer IP on IHP SG13G2. It converts a "
        "12 GHz RF signal to a 1.5 GHz IF with a 0 dBm, 10.5 GHz LO, from and into 100 ohm differential ports, "
        "on a 3.0 to 3.6 V supply from -40 to 85 C. Each LO transistor drives the joined emitters of one RF "
        "pair, and a limiting LO pair on a tail current mirrored from IREF sets the pumping depth. A series L-C "
        "on each emitter node, resonant at 4 GHz, keeps the pumped cell stable. A cascode row over the RF quad "
        "splits each collector current between a load device and a dump device, and the RANGE pin selects the "
        "high-gain range or the linearity range, in which the tail current is 2.5 times larger and three "
        "quarters of the quad current go to VCC. A five-bit current DAC on the RF base bias nodes (TRIM[4:0]) "
        "nulls the LO leakage at the IF output, and the control register ``eismixer_ctrl`` holds a trim word "
        "for each range.\n")
    add(f"Main figures at {', '.join(corners)} (extracted core):\n")
    add(f"* conversion gain {min(hg):.1f} to {max(hg):.1f} dB in the high-gain range, "
        f"{min(step):.1f} to {max(step):.1f} dB less in the linearity range;")
    add(f"* IIP3 of the linearity range {min(iip3.values()):.1f} dBm or more (model fitted to a compression "
        "run on the transistors);")
    add(f"* SSB noise figure {values.get('nf_ssb', 'tt'):.1f} dB at tt in high gain (estimate from ``.noise``);")
    add(f"* supply power {values.get('power_hg', 'tt'):.1f} mW in high gain and "
        f"{values.get('power_lin', 'tt'):.1f} mW in the linearity range at tt;")
    add(f"* LO leakage {max(samples.values()):.1f} dBm or less after trim on {len(samples)} mismatch samples "
        f"at tt, {max(untrimmed.values()):.1f} dBm or less untrimmed.\n")

    add("Sources of the figures\n----------------------\n")
    add(f"Every figure names its source. Extracted figures come from the sign-off run in ``{run_name}`` "
        f"(verdict {run.verdict}), which simulates the drawn mixer core with its extracted capacitance and the "
        "other four blocks as schematics. "
        + "Model figures come from the model bench of that run. Schematic "
        "figures come from the ``conv`` deck run by ``make datasheet`` on the schematic netlists at the same "
        "corners, outside the sign-off tool. The noise figure is the larger of two estimates from ``.noise`` at "
        "eight frozen LO phases, because ngspice has no periodic noise analysis.\n")
    add(list_table(["Corner", "Process", "VCC", "Temperature", "vddd"],
                   [[c, run.corners[c]["process"], f"{run.corners[c]['vdd']} V", f"{run.corners[c]['temp']} C",
                     f"{run.corners[c]['params']['vddd']} V"] for c in corners]))

    # PORTS
    add("Ports\n-----\n")
    add(list_table(["Pin", "Direction", "Function"],
                   [[f"``{pin}``", *PORTS[pin]] for pin in subcircuit_ports()], widths=(12, 12, 76)))
    add("The RF input is matched to 100 ohm differential at the top level by a series cmim in each line, a "
        "centre-tapped shunt inductor and rsil padding. At 12 GHz with the LO on the port looks like a "
        "resistance in parallel with a capacitance, negative where the port is inductive (differential, "
        "high-gain range, extracted core, ``conv``):\n")
    add(list_table(["Corner", "R", "C", "Return loss into 100 ohm"],
                   [[c, f"{rin[c]:.0f} ohm", f"{cin[c]:.1f} fF", f"{values.get('rl_rf', c):.2f} dB"]
                    for c in corners]))

    # RESULTS
    add("Results\n-------\n")
    add("The status is the sign-off tool's judgement of the row over every corner. A figure that a source "
        "does not give is marked n/a.\n")
    rows = []
    for row, label, conv_name, model_name in CORNER_ROWS:
        spec = run.specs[row]
        unit = values.unit(row)
        for index, c in enumerate(corners):
            first = index == 0
            schematic_cell = number(schematic[c][conv_name], unit) if conv_name else "n/a"
            model_cell = number(run.model(c, model_name), unit) if model_name else "n/a"
            extracted_cell = "n/a" if model_name and conv_name is None else number(values.get(row, c), unit)
            if row.startswith("nyquist_"):
                # the bench prints four decimals, which round these distances to 0
                extracted_cell = f"{loci[c, row[len('nyquist_'):]].distance:.2g} (locus file)"
            rows.append([label if first else "", limit_text(spec) if first else "", c, schematic_cell,
                         extracted_cell, model_cell, run.status_text(row) if first else ""])
    add(list_table(["Row", "Limit", "Corner", "Schematic", "Extracted", "Model", "Status"], rows,
                   widths=(30, 12, 10, 12, 12, 12, 12)))
    add("The high-gain gain of the core's own configuration (``core`` bench, extracted core with the other "
        "blocks as schematics) is " + ", ".join(f"{core_gain[c]:.2f}" for c in corners)
        + f" dB at {', '.join(corners)}.\n")
    hot_corners = [c for c in corners if c in run.specs["vce_max_hot_high_supply"]["corners"]]
    add("No sign-off corner joins 3.6 V with 85 C, where the IF level stands highest, so these rows are also "
        "judged there, at each corner's transistors and passives (extracted core):\n")
    rows = []
    for row, label in HOT_HIGH_SUPPLY_ROWS:
        unit = values.unit(row)
        rows.append([label, limit_text(run.specs[row])]
                    + [number(values.get_at(row, c, run.specs[row]["at"]), unit) for c in hot_corners]
                    + [run.status_text(row)])
    at = run.specs["vce_max_hot_high_supply"]["at"]
    columns = [f"{run.corners[c]['process']} at {at['vdd']} V, {at['temp']} C" for c in hot_corners]
    add(list_table(["Row", "Limit"] + columns + ["Status"], rows))
    add("Rows judged at tt only (extracted core unless the row says otherwise):\n")
    rows = []
    for row, label in TYPICAL_ROWS:
        unit = values.unit(row)
        rows.append([label, limit_text(run.specs[row]), number(values.get(row, "tt"), unit),
                     run.status_text(row)])
    rows.append(["LO leakage after trim, worst of the samples", limit_text(run.specs["lo_leak_trimmed"]),
                 f"{max(samples.values()):.2f} dBm", run.status_text("lo_leak_trimmed")])
    add(list_table(["Row", "Limit", "Value", "Status"], rows, widths=(50, 18, 16, 16)))

    # SUPPLY
    add("Supply\n------\n")
    add("Supply current and power with the LO on, from the ``power`` transient (extracted core). Only tt is "
        "held to the specification's limit.\n")
    add(list_table(["Corner", "VCC", "High gain", "Linearity range"],
                   [[c, f"{run.corners[c]['vdd']} V",
                     f"{power[c][0] / run.corners[c]['vdd']:.2f} mA, {power[c][0]:.1f} mW",
                     f"{power[c][1] / run.corners[c]['vdd']:.2f} mA, {power[c][1]:.1f} mW"] for c in corners]))

    # LINEARITY
    add("Linearity\n---------\n")
    add(f"The model bench steps the RF power of a single tone from {compression['available_dbm'][0]} to "
        f"{compression['available_dbm'][-1]} dBm in the linearity range on the transistors and fits the "
        f"fundamental with an odd polynomial to x^{2 * len(compression['coefficients']) - 1} through the "
        "smallest step. IIP3 is the small-signal intercept of the polynomial's first- and third-order "
        "terms (doc/model.rst). The plot shows the worst "
        f"corner, {worst_iip3}. The high-gain range is not plotted, because the model bench runs no staircase "
        "in that range.\n")
    caption("compression.png", f"IF output power and gain against RF power, linearity range, {worst_iip3}, "
            f"transistor points (extracted core) and the model's fit, from {run_name}.")
    title, header, rows = two_tones
    add(f"Two tones 250 MHz apart on the transistors ({iip3_name}) read the intercept where the products "
        f"rise about 3 dB/dB. {title}:\n")
    add(list_table(header, rows))

    # LO DRIVE
    add("LO drive\n--------\n")
    add("The limiting LO pair makes the gain nearly independent of the LO drive. The points come from the "
        "``core`` deck on the schematic netlists (``make lodrive``).\n")
    caption("gain_lo_drive.png", "High-gain conversion gain against LO available power, schematic, "
            "from make lodrive.")

    # LEAKAGE
    add("LO leakage and trim\n-------------------\n")
    add(f"The trim bench solves each mismatch sample's code from the leakage phasors at codes 0 and 31 and "
        f"checks it with a transient at the solved code. Over the {len(samples)} samples at tt (extracted core):\n")
    add(list_table(["Figure", "Least", "Greatest"],
                   [["LO leakage untrimmed (10000b), worse range", f"{min(untrimmed.values()):.1f} dBm",
                     f"{max(untrimmed.values()):.1f} dBm"],
                    ["LO leakage after trim, worse range", f"{min(samples.values()):.1f} dBm",
                     f"{max(samples.values()):.1f} dBm"],
                    ["solved code, high gain", f"{min(c[0] for c in codes.values()):.0f}",
                     f"{max(c[0] for c in codes.values()):.0f}"],
                    ["solved code, linearity range", f"{min(c[1] for c in codes.values()):.0f}",
                     f"{max(c[1] for c in codes.values()):.0f}"]]))
    add(f"The plot shows the sample with the most leakage after trim (sample {worst_sample}). The lines are "
        "the model's straight line in the complex plane through the phasors at the end codes, and the points "
        "are every code that the trim bench simulated.\n")
    caption("leakage_trim.png", f"LO leakage against trim code, sample {worst_sample} at tt, model line and "
            f"transistor points (extracted core), from {run_name}.")

    # NOISE
    add("Noise\n-----\n")
    add(f"The SSB noise figure at tt in the high-gain range is {values.get('nf_ssb', 'tt'):.2f} dB (extracted "
        "core). It is the larger of the noise bench's two estimates from ``.noise`` at eight frozen LO phases, "
        "one with every band that the LO folds to the IF taken at 1.5 GHz and one with each band taken at its "
        "own frequency (``doc/model.rst``). The shares below are those of the first: each source group's share "
        "of the phase-averaged output noise at 1.5 GHz counts its noise in every sideband.\n")
    labels = {slug(label): label for label in noise.GROUP_ORDER}
    add(list_table(["Source group", "Share"],
                   [[labels.get(key, key), f"{share:.1f} %"] for key, share in noise_shares.items()]))
    caption("noise_shares.png", f"Noise shares, high gain, tt, estimate from .noise (extracted core), "
            f"from {run_name}.")

    # RANGE CHANGE
    add("Range change\n------------\n")
    add("The ``mode`` bench drives RANGE and TRIM from the control register in Icarus through d_cosim and "
        "times the IF output into a band of 1 dB around the new range's gain after the clock edge that writes "
        "RANGE (extracted core).\n")
    add(list_table(["Corner", "To the linearity range", "Back to high gain"],
                   [[c, f"{settling[c]['lin'][0]:.2f} ns", f"{settling[c]['hg'][0]:.2f} ns"] for c in corners]))

    # STABILITY
    add("Stability\n---------\n")
    figures = ", ".join(f"{c} {margins[c, 'hg'].margin:.3f} / {margins[c, 'lin'].margin:.3f}" for c in corners)
    distances = ", ".join(f"{c} {loci[c, 'hg'].distance:.2g} / {loci[c, 'lin'].distance:.2g}" for c in corners)
    turns = sum(abs(locus.encirclements) for locus in loci.values())
    add("The pumped-stability check (``stab``, LO 0 dBm, extracted core) counts the clockwise turns of "
        "det(Y)/det(Y0) about the origin, Y the LO-pumped conversion matrix and Y0 its passive, time-invariant "
        f"reference. Any turn is an unstable mode. The loci make {turns} turns in all.\n")
    add("The margin is the least modulus, over frequency, of the characteristic values of Y0^-1 Y, negative "
        "when the ratio turns. It is a common-scale margin: at the critical phase, raising every active term "
        "of the circuit together by 1/(1 - m) brings a characteristic value to the origin. For one loop it "
        "equals the least \\|1 + T\\|, and on a ring of n sources it reads 1 - \\|T\\|^(1/n), which errs safe "
        f"on long loops. High gain / linearity: {figures}.\n")
    add("Where the margin is least, the weakest source by Bode's return difference is:\n")
    add(list_table(["Corner", "Range", "Margin", "Frequency", "Weakest source"],
                   [[c, m, f"{margins[c, m].margin:.3f}", f"{margins[c, m].frequency / 1e9:.3g} GHz",
                     margins[c, m].source] for c in corners for m in ("hg", "lin")]))
    add("The whole ratio's least distance from the origin, the locked Nyquist row, is the product of about "
        "850 characteristic values and reads " + distances + " (high gain / linearity), whatever the margin of "
        "each.\n")
    caption("nyquist.png", f"Least characteristic value of the pumped check at each frequency, {corner}, "
            f"{'high gain' if mode == 'hg' else 'linearity'}, LO 0 dBm, over positive and negative "
            f"frequencies, with the 0.2 circle, from {run_name}.")

    # REGISTERS
    add("Control register\n----------------\n")
    add("``eismixer_ctrl`` is written over a five-bit parallel bus, one word for each rising clock edge on "
        "which ``load`` is high, and drives RANGE and TRIM[4:0]. Its ports, timing and checks are in the "
        "control logic notes (Control logic, Register map).\n")
    add(registers)

    # LAYOUT
    add("Layout\n------\n")
    add("The mixer core is drawn common-centroid, 135.3 by 319.5 um, and the stabilising inductors stay "
        "lumped outside it.\n")
    add(".. figure:: mixer_core_layout.png\n   :width: 480px\n\n   The drawn mixer core.\n")

    # OPEN ROWS
    add("Open rows\n---------\n")
    rows = pending(ROOT / "signoff" / "pending")
    add("These rows and parts are still open. The pending list gives each one's whole reason, and the design "
        "notes its attempts.\n")
    for key, reason in rows:
        if not reason.startswith("tool:"):
            add(f"* ``{key}``: {first_sentence(reason)}")
    add("")
    tool = [key for key, reason in rows if reason.startswith("tool:")]
    if tool:
        add(f"These items of the sign-off tool stand open for a fault of the tool, not of the design: "
            f"{', '.join(f'``{key}``' for key in tool)}. The pending list gives what was seen and the own check "
            "that stands in.\n")

    (out / "datasheet.rst").write_text("\n".join(text))


def first_sentence(text):
    """The reason's first sentence, which states what is open and its best figure."""
    match = re.match(r"(.+?[.;])(\s|$)", text)
    return match.group(1).rstrip(";.") + "." if match else text


def register_table():
    """The register map's table, as the control logic notes give it."""
    lines = (ROOT / "doc" / "control_logic.rst").read_text().splitlines()
    try:
        start = lines.index("Register map")
        start = next(i for i in range(start, len(lines)) if lines[i].startswith(".. list-table::"))
    except (ValueError, StopIteration):
        raise RunError("the control logic notes have no register map table") from None
    end = start + 1
    while end < len(lines) and (not lines[end].strip() or lines[end].startswith(" ")):
        end += 1
    return "\n".join(lines[start:end]).rstrip() + "\n"


def subcircuit_ports():
    text = (ROOT / "spice" / "eismixer.spice").read_text()
    match = re.search(r"^\.subckt eismixer (.+)$", text, re.M)
    if not match:
        raise RunError("spice/eismixer.spice has no subcircuit eismixer")
    pins = match.group(1).split()
    if set(pins) != set(PORTS):
        raise RunError(f"the top level's pins {pins} differ from the datasheet's {sorted(PORTS)}")
    return pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/eismixer", help="sign-off run of signoff/eismixer.toml")
    parser.add_argument("--core-run", default="build/signoff/mixer_core", help="sign-off run of the core")
    parser.add_argument("--lodrive", default="build/lodrive/gain.csv", help="make lodrive's table")
    parser.add_argument("--iip3", default="build/iip3/table_extracted.md", help="make iip3's table")
    parser.add_argument("--iip3-run-name", help="how the text names the make iip3 run (default: its table)")
    parser.add_argument("--cache", default="build/datasheet", help="schematic runs, kept between calls")
    parser.add_argument("--out", default="doc", help="folder of datasheet.rst and datasheet/*.png")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", help="a subset of the sign-off corners, with commas, for a partial run")
    parser.add_argument("--run-name", help="how the text names the run, for a run made elsewhere (default: its folder)")
    args = parser.parse_args()

    try:
        run_folder = (ROOT / args.run).resolve()
        run = Run(run_folder, ROOT / args.core_run, args.corners.split(",") if args.corners else None)
        lodrive = read_lodrive(ROOT / args.lodrive)
        two_tones = read_iip3_table(ROOT / args.iip3)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            schematic = dict(zip(run.corners, pool.map(lambda c: schematic_conv(c, ROOT / args.cache), run.corners)))
        out = (ROOT / args.out).resolve()
        run_name = args.run_name or os.path.relpath(run_folder, ROOT)
        build(run, schematic, lodrive, two_tones, out, run_name, args.iip3_run_name or f"``make iip3``, {args.iip3}")
    except (RunError, ngspice.SimulationError, tones.MeasurementError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: {out / 'datasheet.rst'} from {run_name}")


if __name__ == "__main__":
    main()
