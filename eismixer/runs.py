"""Figures of a finished sign-off run, read back for the datasheet."""

import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import mixer, model, ngspice, tones


class RunError(RuntimeError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: '{text}' is not finite")
    return value


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {path}")
    return path


# VALUES TABLE

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Value:
    value: float
    unit: str
    netlist: str


class Values:
    """The sign-off tool's spec/values.csv: one value a row and place."""

    def __init__(self, path):
        self.path = _existing(path)
        self.entries = {}
        with self.path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUE_COLUMNS:
                raise RunError(f"{self.path}: header {header}, not {VALUE_COLUMNS}")
            for line, fields in enumerate(reader, start=2):
                if not fields:
                    continue
                if len(fields) != len(VALUE_COLUMNS) or not fields[0] or not fields[1]:
                    raise RunError(f"{self.path}:{line}: garbled line {fields}")
                row, where, value, unit, netlist = fields
                if (row, where) in self.entries:
                    raise RunError(f"{self.path}:{line}: {row} at {where} given twice")
                self.entries[row, where] = Value(_number(value, f"{self.path}:{line}"), unit, netlist)
        if not self.entries:
            raise RunError(f"{self.path} holds no value")

    def get(self, row, where):
        try:
            return self.entries[row, where].value
        except KeyError:
            raise RunError(f"{self.path} has no row {row} at {where}") from None

    def get_at(self, row, corner, settings):
        """A row's value at CORNER with its `at` SETTINGS (name: number), as the tool writes the
        place ("tt temp=85 vdd=3.6"), whatever the numbers' format."""
        wanted = {name: float(value) for name, value in settings.items()}
        for (name, where), entry in self.entries.items():
            head, *parts = where.split()
            if name != row or head != corner or not parts:
                continue
            try:
                found = {key: float(value) for key, value in (part.split("=") for part in parts)}
            except ValueError:
                raise RunError(f"{self.path}: garbled place '{where}' of {row}") from None
            if found == wanted:
                return entry.value
        raise RunError(f"{self.path} has no row {row} at {corner} with {settings}")

    def unit(self, row):
        units = {entry.unit for (name, _), entry in self.entries.items() if name == row}
        if len(units) != 1:
            raise RunError(f"{self.path}: row {row} has units {sorted(units)}")
        return units.pop()

    def samples(self, row, corner="tt"):
        """Values of a mismatch row, by sample number."""
        found = {}
        for (name, where), entry in self.entries.items():
            match = re.fullmatch(rf"{corner} sample (\d+)", where)
            if name == row and match:
                found[int(match.group(1))] = entry.value
        if not found:
            raise RunError(f"{self.path} has no samples of {row} at {corner}")
        return dict(sorted(found.items()))


# PRINTED FIGURES

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def text_figures(text, where):
    """Every 'name = number' line of a bench's output; WHERE names it in errors."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = _number(match.group(2), f"{where}: {match.group(1)}")
    return figures


def log_figures(path):
    """Every 'name = number' line of a bench's log (post.log or command.log)."""
    path = _existing(path)
    return text_figures(path.read_text(errors="replace"), path)


def log_figure(path, name):
    figures = log_figures(path)
    if name not in figures:
        raise RunError(f"{path} prints no {name}")
    return figures[name]


def shares(path):
    """Noise shares printed as share_<group>_pct, in the order printed."""
    found = {name[len("share_"):-len("_pct")]: value for name, value in log_figures(path).items()
             if name.startswith("share_") and name.endswith("_pct")}
    if not found:
        raise RunError(f"{path} prints no share_*_pct")
    return found


# PENDING LIST AND THE TOOL'S VERDICT

def pending(path):
    """(key, reason) of each row of the pending list."""
    rows = []
    for line in _existing(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise RunError(f"{path}: row '{line}' gives no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def row_status(report_path):
    """(verdict, {row: status}) of the spec check in the sign-off tool's report.json."""
    path = _existing(report_path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict, status = report["verdict"], {item["name"]: item["status"] for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: unreadable report ({error})") from None
    if status.pop("run", "pass") == "error":
        raise RunError(f"{path}: the spec check stopped before it judged every row")
    return verdict, status


# NYQUIST LOCUS

@dataclass
class Locus:
    frequencies: np.ndarray
    values: np.ndarray
    distance: float
    encirclements: int


def read_locus(path):
    path = _existing(path)
    lines = path.read_text().splitlines()
    match = re.search(r"least distance (\S+), encirclements (-?\d+)", lines[0] if lines else "")
    if not match:
        raise RunError(f"{path}: no least distance in its first line")
    freqs, values = _complex_columns(path)
    return Locus(freqs, values, _number(match.group(1), str(path)), int(match.group(2)))


def _complex_columns(path):
    """Frequency and complex value from rows of frequency, re, im, abs."""
    try:
        data = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    except ValueError as error:
        raise RunError(f"{path}: garbled ({error})") from None
    if data.shape[1] != 4 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: expected rows of frequency, re, im, abs")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# CHARACTERISTIC MARGIN

@dataclass
class Margin:
    frequencies: np.ndarray
    values: np.ndarray          # the least characteristic value at each frequency
    margin: float
    frequency: float
    encirclements: int
    source: str                 # the weakest source where the margin is least


def read_margin(path):
    path = _existing(path)
    lines = path.read_text().splitlines()
    match = re.search(r"least characteristic value (\S+) at (\S+) Hz; clockwise turns (-?\d+); "
                      r"weakest source (.+?), output sideband", lines[0] if lines else "")
    if not match:
        raise RunError(f"{path}: no least characteristic value, turns and weakest source in its first line")
    freqs, values = _complex_columns(path)
    return Margin(freqs, values, _number(match.group(1), str(path)), _number(match.group(2), str(path)),
                  int(match.group(3)), match.group(4))


# COMPRESSION STAIRCASE OF THE MODEL BENCH

COMPRESSION_KEYS = ("available_dbm", "source_amplitude_v", "output_in_phase_v", "output_dbm", "coefficients",
                    "iip3_dbm")


def read_compression(path):
    path = _existing(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: garbled ({error})") from None
    missing = [key for key in COMPRESSION_KEYS if key not in data]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    lengths = {len(data[key]) for key in COMPRESSION_KEYS[:4]}
    if len(lengths) != 1 or lengths.pop() < 5 or len(data["coefficients"]) < 2:
        raise RunError(f"{path}: staircase columns of unequal or short length")
    return data


def fitted_output(coefficients, amplitudes):
    """The fit's fundamental at source amplitudes (V): c1 x + c3 x^3 + c5 x^5 + ..."""
    x = np.asarray(amplitudes, dtype=float)
    return sum(float(c) * x ** (2 * k + 1) for k, c in enumerate(coefficients))


# LO-DRIVE TABLE

def read_lodrive(path):
    """{corner: [(LO dBm, gain dB), ...]} of make lodrive's table."""
    path = _existing(path)
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"corner", "lo_dbm", "gain_hg_db"} <= set(reader.fieldnames):
            raise RunError(f"{path}: header {reader.fieldnames}")
        for line, fields in enumerate(reader, start=2):
            if None in fields or not fields["corner"]:
                raise RunError(f"{path}:{line}: garbled line")
            table.setdefault(fields["corner"], []).append(
                (_number(fields["lo_dbm"], f"{path}:{line}"), _number(fields["gain_hg_db"], f"{path}:{line}")))
    if not table:
        raise RunError(f"{path} holds no gain")
    return {corner: sorted(points) for corner, points in table.items()}


# LEAKAGE AGAINST TRIM CODE

RAW_NAME = re.compile(r"range(\d)_code(\d+)(_line)?\.raw")


def leakage_phasors(folder, rangebit, window):
    """{code: LO phasor at the IF output} of one trim sample's records, over the last WINDOW
    seconds of each record, as the trim bench measures it. An end code's shorter line
    record stands in only where the code has no full record."""
    found = {}
    paths = sorted(Path(folder).glob(f"range{rangebit}_code*.raw"), key=lambda path: "_line" not in path.name)
    for path in paths:
        name = RAW_NAME.fullmatch(path.name)
        if name is None:
            raise RunError(f"{path}: not a trim record name")
        code = int(name.group(2))
        record = ngspice.read_raw(path)
        time = record["time"]
        signal = mixer.differential(record, "ifp", "ifn")
        found[code] = tones.tone_phasor(time, signal, mixer.LO_FREQUENCY, time[-1] - window, window)
    for end in (0, 31):
        if end not in found:
            raise RunError(f"{folder} has no record of range {rangebit} at code {end}")
    return dict(sorted(found.items()))


def leakage_line(phasors):
    return model.LeakageLine(phasors[0], phasors[31])


def leakage_dbm(phasor):
    return tones.power_dbm(phasor, mixer.PORT_RESISTANCE)


# RANGE CHANGE

SETTLE_LINE = re.compile(r"^to (hg|lin): IF settled within \S+ dB (\S+) ns after the clock edge, gain (\S+) dB")


def mode_settling(path):
    """{'hg': (ns, gain dB), 'lin': (ns, gain dB)} of the mode bench's log."""
    path = _existing(path)
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = SETTLE_LINE.match(line)
        if match:
            found[match.group(1)] = (_number(match.group(2), str(path)), _number(match.group(3), str(path)))
    if set(found) != {"hg", "lin"}:
        raise RunError(f"{path} gives the settling of {sorted(found) or 'no'} direction, not both")
    return found


def read_iip3_table(path):
    """(title, header, rows) of the table that make iip3 writes (benches/iip3.py)."""
    path = _existing(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4 or not lines[1].startswith("|"):
        raise RunError(f"{path}: no title and table")
    title, table = lines[0], lines[1:]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RunError(f"{path}: garbled table line '{line}'")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(table[0])
    if header[0] != "corner" or set(table[1]) - set("|-"):
        raise RunError(f"{path}: header {header}")
    rows = [cells(line) for line in table[2:]]
    if not rows or any(len(row) != len(header) for row in rows):
        raise RunError(f"{path}: rows do not match the header")
    return title, header, rows
