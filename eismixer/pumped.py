"""Pumped stability of a real circuit: ngspice runs that feed eismixer.stability."""

import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from .ngspice import SimulationError
from .stability import (DispersiveDevice, EmbeddingTable, NyquistResult, PumpedDevice, PumpedNetwork,
                        StabilityInputError, nyquist, one_period)

HBT_MODEL = "npn13g2"
GROUND = {"0", "gnd"}
TERMINALS = ("c", "b", "e", "s")      # order of the device matrices; reference e
DRIVEN = ("c", "b", "s")              # AC-driven terminals of the frozen copies (e by KCL)
TITLE = "* eismixer pumped stability"   # ngspice takes a deck's first line as its title


class PumpedError(SimulationError):
    """A pumped-stability step could not give a trustworthy answer."""


# NETLIST TEXT

def _logical_lines(text):
    """Join '+' continuation lines; drop blank and '*' comment lines and inline ';' / '$ ' comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s;|\s\$\s", " " + stripped)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PumpedError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _include_path(line, base):
    arg = line.split(None, 1)[1].strip().strip("'\"")
    path = Path(arg).expanduser()
    return path if path.is_absolute() else (base / path)


def flatten_text(text, base_dir, _depth=0, _top=True):
    """Logical lines of TEXT with every .include inlined (paths relative to the including
    file), .lib paths made absolute, and .end/.control blocks of included files dropped."""
    if _depth > 20:
        raise PumpedError("include nesting deeper than 20: a loop?")
    base_dir = Path(base_dir)
    out = []
    in_control = False
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".control"):
            if _top:
                raise PumpedError("the top deck must not hold a .control block")
            in_control = True
            continue
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        if low == ".end":
            if _top:
                raise PumpedError("the top deck must not hold .end")
            continue
        if low.startswith((".include", ".inc ")):
            path = _include_path(line, base_dir)
            if not path.is_file():
                raise PumpedError(f"included file not found: {path}")
            out += flatten_text(path.read_text(), path.parent, _depth + 1, _top=False)
            continue
        if low.startswith(".lib ") and len(line.split()) >= 3:
            parts = line.split()
            path = Path(parts[1].strip("'\""))
            if not path.is_absolute():
                path = base_dir / path
            out.append(f".lib {path} {' '.join(parts[2:])}")
            continue
        out.append(line)
    return out


def _tokens(line):
    """Split a netlist line on blanks, keeping {...} and '...' groups whole."""
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", line)


def _instance(line):
    """(name, nodes, subckt, params) of an X line."""
    toks = _tokens(line)
    plain = [i for i, t in enumerate(toks) if "=" not in t and t.lower() != "params:"]
    last = max(plain)
    params = {}
    for tok in toks[last + 1:]:
        if "=" in tok:
            key, value = tok.split("=", 1)
            params[key.strip().lower()] = value.strip()
    return toks[0].lower(), [t.lower() for t in toks[1:last]], toks[last].lower(), params


@dataclass
class Subckt:
    name: str
    pins: list
    start: int                  # index of the .subckt line in the flat lines
    end: int                    # index of its .ends line
    body: list                  # (index, line) of its direct lines, nested subckts left out


def parse_subckts(lines):
    """Subcircuit definitions of flat logical lines, by lower-case name; nesting allowed."""
    subckts, stack = {}, []
    for index, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            toks = _tokens(line)
            pins = [t.lower() for t in toks[2:] if "=" not in t and t.lower() != "params:"]
            stack.append(Subckt(toks[1].lower(), pins, index, -1, []))
        elif low.startswith(".ends"):
            if not stack:
                raise PumpedError(f".ends without .subckt at line {index}")
            sub = stack.pop()
            sub.end = index
            if sub.name in subckts:
                raise PumpedError(f"subcircuit {sub.name} defined twice")
            subckts[sub.name] = sub
        elif stack:
            stack[-1].body.append((index, line))
    if stack:
        raise PumpedError(f"subcircuit {stack[-1].name} has no .ends")
    return subckts


def top_level(lines):
    """(index, line) of the lines outside every subcircuit."""
    depth, out = 0, []
    for index, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            out.append((index, line))
    return out


def global_nodes(lines):
    nodes = set(GROUND)
    for line in lines:
        if line.lower().startswith(".global"):
            nodes.update(t.lower() for t in line.split()[1:])
    return nodes


@dataclass
class Hbt:
    """One HBT of the core cell: local and flat node names, parameters."""
    name: str                   # local instance name, lower case (xq1)
    local: dict                 # terminal -> local net
    flat: dict                  # terminal -> flat node name (0 for ground)
    params: dict
    line_index: int
    path: str                   # flat instance path (xdut.xcore.xq1)

    @property
    def qname(self):
        return f"q.{self.path}.qnpn13g2"


def resolve_core(lines, core_path, core_cell):
    """Walk CORE_PATH from the top level; return (chain, core subckt, HBTs).

    CHAIN lists (line index of the instance, subckt name) along the path."""
    subckts = parse_subckts(lines)
    globs = global_nodes(lines)
    cell = core_cell.lower()
    if cell not in subckts:
        raise PumpedError(f"no .subckt {core_cell} in the deck")
    names = core_path.lower().split(".")
    scope = top_level(lines)
    mapping, prefix, chain = {}, "", []

    def flat(net):
        if net in mapping:
            return mapping[net]
        if net in globs:
            return "0" if net in GROUND else net
        return f"{prefix}.{net}" if prefix else net

    for depth, name in enumerate(names):
        found = [(i, l) for i, l in scope if l.lower().split()[0] == name]
        if len(found) != 1:
            raise PumpedError(f"instance {name} of {core_path} found {len(found)} times")
        index, line = found[0]
        inst, nodes, sub_name, _ = _instance(line)
        if sub_name not in subckts:
            raise PumpedError(f"{core_path}: subcircuit {sub_name} of {name} not defined")
        sub = subckts[sub_name]
        if len(sub.pins) != len(nodes):
            raise PumpedError(f"{name}: {len(nodes)} nodes for the {len(sub.pins)} pins of {sub_name}")
        chain.append((index, sub_name))
        mapping = {pin: flat(node) for pin, node in zip(sub.pins, nodes)}
        prefix = f"{prefix}.{name}" if prefix else name
        scope = sub.body
    if chain[-1][1] != cell:
        raise PumpedError(f"{core_path} is an instance of {chain[-1][1]}, not {core_cell}")
    hbts = []
    for index, line in subckts[cell].body:
        if not line.lower().startswith("x"):
            continue
        inst, nodes, sub_name, params = _instance(line)
        if sub_name != HBT_MODEL:
            continue
        if len(nodes) != 4:
            raise PumpedError(f"{inst}: npn13G2 needs 4 nodes, got {nodes}")
        local = dict(zip(TERMINALS, nodes))
        hbts.append(Hbt(inst, local, {t: flat(n) for t, n in local.items()}, params, index,
                        f"{prefix}.{inst}"))
    if not hbts:
        raise PumpedError(f"no npn13G2 in {core_cell}")
    return chain, subckts, hbts


def _check_core_in_netlist(netlist, core_cell):
    path = Path(netlist)
    if not path.is_file():
        raise PumpedError(f"netlist {netlist} not found")
    lines = flatten_text(path.read_text(), path.parent, _top=False)
    if core_cell.lower() not in parse_subckts(lines):
        raise PumpedError(f"no .subckt {core_cell} in {netlist} or its includes")


# RUNNING

def _raw_vector(data, name, path):
    for key in (name, f"i({name})", f"v({name})"):
        if key in data:
            return data[key]
    raise PumpedError(f"vector {name} missing from {path}")


def _control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=ascii"] + lines + [".endc", ".end", ""])


def _model_lines(lines):
    """Top-level dot lines that set models, parameters, temperature and options."""
    keep = (".lib", ".param", ".temp", ".option", ".model", ".global", ".func", ".csparam")
    return [l for _, l in top_level(lines) if l.lower().startswith(keep)]


def _save_lines(names, width=8):
    return [f"save {' '.join(names[i:i + width])}" for i in range(0, len(names), width)]


# LO-ONLY TRANSIENT

@dataclass
class Waveforms:
    times: np.ndarray
    volts: dict                 # flat node -> voltage over the period
    temp: dict                  # hbt path -> temperature rise
    ic: dict
    ib: dict


def lo_transient(lines, hbts, f_lo, settle, points, workdir, method="gear", name="pumped_tran",
                 periodic_tolerance=0.02):
    """LO-only transient: settle, then two LO periods at a fixed step (linearized).

    The second period is returned (N+1 samples, end point included); it must repeat the
    first within PERIODIC_TOLERANCE of the largest node swing, else the circuit has not
    settled or oscillates on its own, and this raises."""
    period = 1.0 / f_lo
    step = period / points
    if settle < period:
        raise PumpedError(f"settle time {settle} s is shorter than one LO period")
    nodes = sorted({n for h in hbts for n in h.flat.values() if n != "0"})
    vecs = [f"v({n})" for n in nodes]
    vecs += [f"v({h.path}.t)" for h in hbts]
    vecs += [f"@{h.qname}[ic]" for h in hbts] + [f"@{h.qname}[ib]" for h in hbts]
    options = [f".options method={method}"] if method else []
    start = settle - period
    deck = "\n".join([TITLE] + lines + options) + "\n" + _control(
        # the internal step is held to a quarter of the output step: coarser steps leave
        # interpolation noise of a few mV from one period to the next
        _save_lines(vecs) + [f"tran {step:.9e} {settle + period:.9e} {start:.9e} {step / 4:.9e}",
                             "linearize", f"write {name}.raw"])
    ngspice.run(deck, workdir, name)
    raw = Path(workdir) / f"{name}.raw"
    data = ngspice.read_raw(raw)
    times = _raw_vector(data, "time", raw)
    if times.size != 2 * points + 1 or abs(times[0] - start) > 1e-3 * step:
        raise PumpedError(f"{raw}: {times.size} samples from {times[0]:.4g} s, expected "
                          f"{2 * points + 1} from {start:.4g} s: truncated transient")
    take = lambda key: _finite(_raw_vector(data, key, raw), key)
    volts = {n: take(f"v({n})") for n in nodes}
    swing = max([np.ptp(v) for v in volts.values()] + [1e-3])
    drift = max(np.max(np.abs(v[points:] - v[:points + 1])) for v in volts.values())
    if drift > periodic_tolerance * swing:
        worst_node = max(volts, key=lambda n: np.max(np.abs(volts[n][points:] - volts[n][:points + 1])))
        raise PumpedError(
            f"LO transient not periodic: {worst_node} moves {drift:.3g} V from one period to the "
            f"next (swing {swing:.3g} V): not settled after {settle:.3g} s, or self-oscillating")
    second = slice(points, None)
    times = times[second]
    one_period(times, period)
    return Waveforms(times, {n: v[second] for n, v in volts.items()},
                     {h.path: take(f"v({h.path}.t)")[second] for h in hbts},
                     {h.path: take(f"@{h.qname}[ic]")[second] for h in hbts},
                     {h.path: take(f"@{h.qname}[ib]")[second] for h in hbts})


def _finite(values, label):
    if not np.all(np.isfinite(values)):
        raise PumpedError(f"{label} holds NaN or inf")
    return values


# FROZEN DEVICES

def _volt(wave, node):
    return np.zeros_like(wave.times) if node == "0" else wave.volts[node]


def frozen_devices(model_lines, hbts, wave, ac, workdir, chunk=1200, jobs=2):
    """Terminal admittance (c, b, e, s) of every HBT frozen at every sample.

    AC: the ngspice sweep after 'ac' (e.g. 'lin 1 3e9 3e9' or 'dec 10 1e7 3e11').
    Returns (frequencies (F,), Y (H, N, F, 4, 4) complex)."""
    n = wave.times.size - 1                      # the last sample repeats the first
    copies = [(h_i, s_i, d) for h_i in range(len(hbts)) for s_i in range(n) for d in DRIVEN]
    decks = []
    for start in range(0, len(copies), chunk):
        body = []
        for idx, (h_i, s_i, d) in enumerate(copies[start:start + chunk], start):
            h = hbts[h_i]
            params = {k: v for k, v in h.params.items() if k not in ("selft", "dtemp")}
            params.update(selft="0", dtemp=f"{wave.temp[h.path].mean():.6g}")
            pars = " ".join(f"{k}={v}" for k, v in params.items())
            body.append(f"xf{idx} c{idx} b{idx} e{idx} s{idx} npn13G2 {pars}")
            for t in TERMINALS:
                volts = _volt(wave, h.flat[t])[s_i]
                drive = " AC 1" if t == d else ""
                body.append(f"v{t}{idx} {t}{idx} 0 DC {volts:.9g}{drive}")
        name = f"frozen{start // chunk}"
        deck = "\n".join(["* frozen npn13G2 copies"] + model_lines + body) + "\n" + _control(
            [f"ac {ac}", f"write {name}.raw"])
        decks.append((deck, name, start))

    def one(item):
        deck, name, start = item
        ngspice.run(deck, workdir, name)
        return start, name, ngspice.read_raw(Path(workdir) / f"{name}.raw")

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        results = list(pool.map(one, decks))
    freqs = None
    col = {t: TERMINALS.index(t) for t in TERMINALS}
    y = None
    for start, name, data in results:
        f = _raw_vector(data, "frequency", name).real
        if freqs is None:
            freqs = f
            y = np.zeros((len(hbts), n, f.size, 4, 4), dtype=complex)
        elif f.size != freqs.size or np.any(f != freqs):
            raise PumpedError(f"{name}: frequency grid differs between frozen decks")
        for idx in range(start, min(start + chunk, len(copies))):
            h_i, s_i, d = copies[idx]
            for t in TERMINALS:
                value = _finite(_raw_vector(data, f"i(v{t}{idx})", name), f"{name} i(v{t}{idx})")
                y[h_i, s_i, :, col[t], col[d]] = -value         # current into the device terminal
    # the reference column (e) follows from KCL: equal terminal voltages draw no current
    y[..., col["e"]] = -y.sum(axis=-1)
    return freqs, y


# EMBEDDING

def _retarget(line, sub_name, new_name):
    toks = _tokens(line)
    inst, nodes, _, _ = _instance(line)
    pos = 1 + len(nodes)
    if toks[pos].lower() != sub_name:
        raise PumpedError(f"cannot re-point instance {inst}")
    toks[pos] = new_name
    return " ".join(toks)


def _isolate(lines, chain, subckts, suffix="__pstab"):
    """Copy each subcircuit along the path under a new name, pointed to only by the path:
    other instances of the same cells keep the originals. Returns (lines, copies), the
    copies in path order, each a list of lines from .subckt to .ends."""
    new_lines = list(lines)
    first_index, first_sub = chain[0]
    new_lines[first_index] = _retarget(lines[first_index], first_sub, first_sub + suffix)
    copies = []
    for depth, (_, sub_name) in enumerate(chain):
        sub = subckts[sub_name]
        copy = list(lines[sub.start:sub.end + 1])
        head = _tokens(copy[0])
        head[1] = sub_name + suffix
        copy[0] = " ".join(head)
        if depth + 1 < len(chain):
            next_index, next_sub = chain[depth + 1]
            offset = next_index - sub.start
            copy[offset] = _retarget(copy[offset], next_sub, next_sub + suffix)
        copies.append(copy)
    return new_lines, copies


def embedding_network(lines, chain, subckts, hbts, wave, ports, f_lo, f_start, f_stop,
                      points_per_decade, workdir, r_hold, l_hold, name="pumped_emb"):
    """Node impedance Z(f) of the embedding at PORTS (flat names) with the core HBTs
    replaced by their mean DC currents; returns (frequencies, Y_emb (F, P, P))."""
    flat_to_local = {}
    for h in hbts:
        for t in TERMINALS:
            flat_to_local.setdefault(h.flat[t], h.local[t])
    new_lines, copies = _isolate(lines, chain, subckts)
    core = copies[-1]
    core_sub = subckts[chain[-1][1]]
    replaced = {h.line_index - core_sub.start: h for h in hbts}
    body = [core[0]]
    for offset, line in enumerate(core[1:-1], 1):
        if offset in replaced:
            h = replaced[offset]
            ic, ib = wave.ic[h.path].mean(), wave.ib[h.path].mean()
            c, b, e = h.local["c"], h.local["b"], h.local["e"]
            body.append(f"ic_{h.name} {c} {e} DC {ic:.9g}")
            body.append(f"ib_{h.name} {b} {e} DC {ib:.9g}")
        else:
            body.append(line)
    for p, node in enumerate(ports):
        local = flat_to_local[node]
        vmean = _volt(wave, node)[:-1].mean()
        body += [f"ii_p{p} 0 {local} DC 0 AC 0",
                 f"rh_p{p} {local} hr_p{p} {r_hold:.6g}",
                 f"lh_p{p} hr_p{p} hl_p{p} {l_hold:.6g}",
                 f"vh_p{p} hl_p{p} 0 DC {vmean:.9g}"]
    body.append(core[-1])
    # the copies go after the originals; the core copy is the last of the chain
    out = [TITLE] + new_lines + [l for c in copies[:-1] for l in c] + body
    text = "\n".join(out)
    text, count = re.subn(r"(?im)^(\.param\s+.*\blo_on\s*=\s*)1\b", r"\g<1>0", text)
    if count != 1:
        raise PumpedError(f"the deck must hold one line '.param lo_on=1' (found {count})")
    core_path = hbts[0].path.rsplit(".", 1)[0]
    f_start, f_stop = float(f"{f_start:.6g}"), float(f"{f_stop:.6g}")   # as the deck states them
    n_points = int(np.ceil(np.log10(f_stop / f_start) * points_per_decade)) + 1
    ctl = []
    for p in range(len(ports)):
        if p:
            ctl.append(f"alter @i.{core_path}.ii_p{p - 1}[acmag]=0")
        ctl.append(f"alter @i.{core_path}.ii_p{p}[acmag]=1")
        ctl.append(f"ac dec {points_per_decade} {f_start:.6g} {f_stop:.6g}")
        ctl.append(f"write {name}_{p}.raw {' '.join(f'v({n})' for n in ports)}")
    ngspice.run(text + "\n" + _control(ctl), workdir, name)
    freqs, z = None, None
    for p in range(len(ports)):
        raw = Path(workdir) / f"{name}_{p}.raw"
        data = ngspice.read_raw(raw)
        f = _raw_vector(data, "frequency", raw).real
        if freqs is None:
            freqs = f
            if f.size < n_points - 1 or f[-1] < f_stop * (1 - 1e-6):
                raise PumpedError(f"{raw}: AC sweep truncated at {f[-1]:.4g} Hz")
            z = np.zeros((f.size, len(ports), len(ports)), dtype=complex)
        elif f.size != freqs.size or np.any(f != freqs):
            raise PumpedError(f"{raw}: frequency grid differs between injections")
        for q, node in enumerate(ports):
            z[:, q, p] = _finite(_raw_vector(data, f"v({node})", raw), f"v({node})")
    return freqs, z


# NYQUIST

@dataclass
class PumpedResult:
    distance: float             # least distance of the whole locus to the origin
    encirclements: int          # clockwise turns about the origin (0: stable)
    band_distance: float        # least distance over |f| <= f_band (where the models hold)
    f_least: float              # frequency (Hz) of the point nearest the origin
    frequencies: np.ndarray     # Hz, both signs
    fte: np.ndarray
    ports: list = field(default_factory=list)
    grounded: list = field(default_factory=list)
    csv: Path | None = None
    seconds: float = 0.0
    locus: NyquistResult | None = field(default=None, repr=False)

    @property
    def signed(self):
        return -self.distance if self.encirclements != 0 else self.distance


def analyse(top_deck, netlist, core_path, core_cell, f_lo, workdir, settle, harmonics,
            points=64, f_fit=3e9, f_start=50e6, f_stop=3e12, points_per_decade=40, f_band=200e9,
            emb_start=10e6, emb_points_per_decade=50, r_hold=1.0, l_hold=1.0,
            ground_ohms=1e-3, end_tolerance=0.5, method="gear", deck_dir=".", name="pumped",
            model="dispersive", device_points_per_decade=10, periodic_tolerance=0.02):
    """Pumped stability of the core cell at CORE_PATH of TOP_DECK.

    Steps: an LO-only transient; every core HBT frozen at each time sample (dispersive
    admittance over frequency); the embedding with those HBTs replaced by their mean
    currents; conversion matrices and the Nyquist locus of det(Y)/det(Y0).

    TOP_DECK: deck text (models, .include of the cells, sources, '.param lo_on=1'; no
    .control, no .end); relative includes are taken from DECK_DIR. NETLIST: the file that
    holds (or includes) '.subckt CORE_CELL'. F_LO in Hz; SETTLE: transient time before the
    sampled period (s); HARMONICS: K, sidebands -K..K; POINTS: samples a period (>= 4K+1).
    Returns a PumpedResult; writes WORKDIR/NAME_locus.csv."""
    began = time.monotonic()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if points < 4 * harmonics + 1:
        raise StabilityInputError(f"{points} samples a period cannot carry K = {harmonics}")
    _check_core_in_netlist(netlist, core_cell)
    lines = flatten_text(top_deck, Path(deck_dir).resolve())
    chain, subckts, hbts = resolve_core(lines, core_path, core_cell)

    wave = lo_transient(lines, hbts, f_lo, settle, points, workdir, method, f"{name}_tran",
                        periodic_tolerance)
    candidates = sorted({n for h in hbts for n in h.flat.values() if n != "0"})
    emb_stop = (harmonics + 1) * f_lo + f_stop
    if model == "quasistatic":
        ac = f"lin 1 {f_fit:.6g} {f_fit:.6g}"
    elif model == "dispersive":
        ac = f"dec {device_points_per_decade} {emb_start:.6g} {emb_stop * 1.05:.6g}"
    else:
        raise PumpedError(f"model must be 'quasistatic' or 'dispersive', not {model!r}")
    dev_freqs, y_dev = frozen_devices(_model_lines(lines), hbts, wave, ac, workdir)
    freqs, z = embedding_network(lines, chain, subckts, hbts, wave, candidates, f_lo, emb_start,
                                 emb_stop * 1.05, emb_points_per_decade, workdir, r_hold, l_hold,
                                 f"{name}_emb")
    # nodes held by a supply are AC ground: drop them as ports, ground their terminals
    diag = np.abs(np.diagonal(z, axis1=1, axis2=2))
    grounded = [n for i, n in enumerate(candidates) if diag[:, i].max() < ground_ohms]
    ports = [n for n in candidates if n not in grounded]
    if not ports:
        raise PumpedError("every HBT terminal is AC ground: nothing to analyse")
    keep = [candidates.index(n) for n in ports]
    z = z[:, keep][:, :, keep]
    y_hold = 1 / (r_hold + 2j * np.pi * freqs * l_hold)
    y_emb = np.linalg.inv(z) - y_hold[:, None, None] * np.eye(len(ports))
    table = EmbeddingTable(freqs, y_emb)

    index = {n: i for i, n in enumerate(ports)}
    period = 1 / f_lo
    devices = []
    for i, h in enumerate(hbts):
        nodes = [index.get(h.flat[t]) for t in TERMINALS]
        if model == "quasistatic":
            # quasi-static: G(t) = Re Y, C(t) = Im Y / (2 pi f_fit) at the one fit frequency
            g, c = y_dev[i, :, 0].real, y_dev[i, :, 0].imag / (2 * np.pi * dev_freqs[0])
            devices.append(PumpedDevice(h.path, nodes, g, c, wave.times[:-1], period,
                                        out=0, inp=1, reference=2))
        else:
            devices.append(DispersiveDevice(h.path, nodes, dev_freqs, y_dev[i], wave.times[:-1],
                                            period, out=0, inp=1, reference=2))
    network = PumpedNetwork(table, len(ports), devices, f_lo, harmonics)
    locus = nyquist(network.fte, f_start, f_stop, points_per_decade,
                    end_tolerance=end_tolerance, name=name)
    csv = workdir / f"{name}_locus.csv"
    locus.write_csv(csv)
    return PumpedResult(locus.distance, locus.encirclements, locus.band_distance(f_band),
                        locus.f_least, locus.frequencies, locus.fte, ports, grounded, csv,
                        time.monotonic() - began, locus)
