"""Pumped stability of a real circuit: ngspice runs that feed eismixer.stability."""

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import netlist, ngspice
from .ngspice import SimulationError
from .stability import (DispersiveDevice, EmbeddingTable, MarginResult, NyquistResult, PumpedNetwork,
                        StabilityInputError, Transconductance, characteristic_margin, hermitian_floor,
                        nyquist, one_period)

HBT_MODEL = "npn13g2"
TERMINALS = ("c", "b", "e", "s")      # order of the device matrices; reference e
DRIVEN = ("c", "b", "s")              # AC-driven terminals of the frozen copies (e by KCL)
TITLE = "* eismixer pumped stability"   # ngspice takes a deck's first line as its title
PASSIVE = {"r", "c", "l", "k", "v", "i", "rsil", "rppd", "rhigh", "cap_cmim"}
CONTROLLED = {"e", "f", "h"}          # left in the embedding, whose passivity is then checked
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "mil": 25.4e-6}


class PumpedError(SimulationError):
    """A pumped-stability step could not give a trustworthy answer."""


# DEVICES OF THE DECK

@dataclass
class Hbt:
    path: str                   # flat instance path (xdut.xcore.xq1)
    flat: dict                  # terminal -> flat node name (0 for ground)
    params: dict
    line: int                   # index of its instance line in the deck's logical lines

    @property
    def qname(self):
        return f"q.{self.path}.qnpn13g2"


@dataclass
class Vccs:
    path: str
    nodes: tuple                # (op, on, cp, cn), flat
    gm: float
    line: int


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise PumpedError(f"not a plain number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def find_devices(lines):
    """Every npn13G2 and every linear G element of the deck; other active elements refused."""
    hbts, vccs = [], []
    for device in netlist.flatten(lines):
        line = device.params.get("__line")
        if device.model == HBT_MODEL:
            if len(device.nodes) != 4:
                raise PumpedError(f"{device.path}: npn13G2 needs 4 nodes, got {device.nodes}")
            params = {k: v for k, v in device.params.items() if k != "__line"}
            hbts.append(Hbt(device.path, dict(zip(TERMINALS, device.nodes)), params, line))
        elif device.model == "g":
            words = device.words
            if len(words) != 6:
                raise PumpedError(f"{device.path}: only a linear G element with one value is handled")
            vccs.append(Vccs(device.path, device.nodes, spice_number(words[5]), line))
        elif device.model not in PASSIVE | CONTROLLED:
            # a controlled source or a device other than the HBT would stay active in the
            # embedding and could give det(Y0) a right-half-plane zero
            raise PumpedError(f"{device.path}: {device.model} is neither passive nor an npn13G2")
    if not hbts:
        raise PumpedError("no npn13G2 in the deck")
    return hbts, vccs


# RUNNING

def _raw_vector(data, name, path):
    for key in (name, f"i({name})", f"v({name})"):
        if key in data:
            return data[key]
    raise PumpedError(f"vector {name} missing from {path}")


def _control(lines, filetype="ascii"):
    return "\n".join([".control", "set num_threads=1", f"set filetype={filetype}"] + lines
                     + [".endc", ".end", ""])


def _model_lines(lines):
    """Top-level dot lines that set models, parameters, temperature and options."""
    keep = (".lib", ".param", ".temp", ".option", ".model", ".global", ".func", ".csparam")
    return [l for _, l in netlist.top_level(lines) if l.lower().startswith(keep)]


def _save_lines(names, width=8):
    return [f"save {' '.join(names[i:i + width])}" for i in range(0, len(names), width)]


def _finite(values, label):
    if not np.all(np.isfinite(values)):
        raise PumpedError(f"{label} holds NaN or inf")
    return values


# LO-ONLY TRANSIENT

@dataclass
class Waveforms:
    times: np.ndarray
    volts: dict                 # flat node -> voltage over the period
    temp: dict                  # hbt path -> temperature rise
    ic: dict
    ib: dict


def _nodes(hbts, vccs):
    nodes = {n for h in hbts for n in h.flat.values()} | {n for v in vccs for n in v.nodes}
    return sorted(nodes - {"0"})


def lo_transient(lines, hbts, vccs, f_lo, settle, points, workdir, method="gear", name="pumped_tran",
                 periodic_tolerance=0.02):
    """LO-only transient: settle, then two LO periods at a fixed step (linearized).

    The second period is returned (N+1 samples, end point included); it must repeat the
    first within PERIODIC_TOLERANCE of the largest node swing, else the circuit has not
    settled or oscillates on its own, and this raises."""
    period = 1.0 / f_lo
    step = period / points
    if settle < period:
        raise PumpedError(f"settle time {settle} s is shorter than one LO period")
    nodes = _nodes(hbts, vccs)
    vecs = [f"v({n})" for n in nodes]
    vecs += [f"v({h.path}.t)" for h in hbts]
    vecs += [f"@{h.qname}[ic]" for h in hbts] + [f"@{h.qname}[ib]" for h in hbts]
    options = [f".options method={method}"] if method else []
    start = settle - period
    deck = "\n".join([TITLE] + lines + options) + "\n" + _control(
        # the internal step is held to a quarter of the output step: coarser steps leave
        # interpolation noise of a few mV from one period to the next
        _save_lines(vecs) + [f"tran {step:.9e} {settle + period:.9e} {start:.9e} {step / 4:.9e}",
                             "linearize", f"write {name}.raw"], "binary")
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


def _volt(wave, node):
    return np.zeros_like(wave.times) if node == "0" else wave.volts[node]


def junction_swings(wave, hbt):
    """Peak-to-peak v_be and the larger of v_bc and v_cs over the LO period (V)."""
    v = {t: _volt(wave, hbt.flat[t]) for t in TERMINALS}
    return np.ptp(v["b"] - v["e"]), max(np.ptp(v["b"] - v["c"]), np.ptp(v["c"] - v["s"]))


def is_quiet(wave, hbt, quiet_vbe, quiet_junction):
    # under 1 mV of v_be the gm moves by less than 4 % peak to peak, and under 10 mV the
    # junction capacitances by about 1 %: such an HBT is taken at its mean over the period
    vbe, junction = junction_swings(wave, hbt)
    return vbe < quiet_vbe and junction < quiet_junction


# FROZEN DEVICES

def frozen_devices(model_lines, hbts, wave, quiet, ac, workdir, chunk=1200, jobs=2):
    """Terminal admittance (c, b, e, s) of every HBT frozen at every sample of the period,
    or once at its mean voltages when QUIET (a set of paths) holds it.

    AC: the ngspice sweep after 'ac' (e.g. 'dec 40 1e7 1e13').
    Returns (frequencies (F,), [Y (N or 1, F, 4, 4) complex for each HBT])."""
    n = wave.times.size - 1                      # the last sample repeats the first
    copies = []
    for h_i, h in enumerate(hbts):
        samples = [None] if h.path in quiet else range(n)
        copies += [(h_i, s_i, d) for s_i in samples for d in DRIVEN]
    decks = []
    for start in range(0, len(copies), chunk):
        body = []
        for idx, (h_i, s_i, d) in enumerate(copies[start:start + chunk], start):
            h = hbts[h_i]
            params = dict(h.params)
            params.update(selft="0", dtemp=f"{wave.temp[h.path].mean():.6g}")
            pars = " ".join(f"{k}={v}" for k, v in params.items())
            body.append(f"xf{idx} c{idx} b{idx} e{idx} s{idx} npn13G2 {pars}")
            for t in TERMINALS:
                volts = _volt(wave, h.flat[t])
                volts = volts[:-1].mean() if s_i is None else volts[s_i]
                drive = " AC 1" if t == d else ""
                body.append(f"v{t}{idx} {t}{idx} 0 DC {volts:.9g}{drive}")
        name = f"frozen{start // chunk}"
        deck = "\n".join(["* frozen npn13G2 copies"] + model_lines + body) + "\n" + _control(
            [f"ac {ac}", f"write {name}.raw"], "binary")
        decks.append((deck, name, start))

    def one(item):
        deck, name, start = item
        ngspice.run(deck, workdir, name)
        return start, name, ngspice.read_raw(Path(workdir) / f"{name}.raw")

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        results = list(pool.map(one, decks))
    freqs, ys = None, None
    col = {t: TERMINALS.index(t) for t in TERMINALS}
    for start, name, data in results:
        f = _raw_vector(data, "frequency", name).real
        if freqs is None:
            freqs = f
            ys = [np.zeros((1 if h.path in quiet else n, f.size, 4, 4), dtype=complex) for h in hbts]
        elif f.size != freqs.size or np.any(f != freqs):
            raise PumpedError(f"{name}: frequency grid differs between frozen decks")
        for idx in range(start, min(start + chunk, len(copies))):
            h_i, s_i, d = copies[idx]
            for t in TERMINALS:
                value = _finite(_raw_vector(data, f"i(v{t}{idx})", name), f"{name} i(v{t}{idx})")
                ys[h_i][s_i or 0, :, col[t], col[d]] = -value        # current into the device terminal
    for y in ys:
        # the reference column (e) follows from KCL: equal terminal voltages draw no current
        y[..., col["e"]] = -y.sum(axis=-1)
    return freqs, ys


# EMBEDDING

def _injections(ports, wave, r_hold, l_hold):
    """AC current injection and a DC hold at every port node, placed at the top level
    under the flat node names (ngspice joins them to the nodes inside the subcircuits)."""
    body = []
    for p, node in enumerate(ports):
        vmean = _volt(wave, node)[:-1].mean()
        body += [f"ii_p{p} 0 {node} DC 0 AC 0",
                 f"rh_p{p} {node} hr_p{p} {r_hold:.6g}",
                 f"lh_p{p} hr_p{p} hl_p{p} {l_hold:.6g}",
                 f"vh_p{p} hl_p{p} 0 DC {vmean:.9g}"]
    return body


def _port_sweep(text, ports, f_start, f_stop, points_per_decade, workdir, name):
    """Node impedance matrix Z (F, P, P) at PORTS: one AC run for each injected port."""
    f_start, f_stop = float(f"{f_start:.6g}"), float(f"{f_stop:.6g}")    # as the deck states them
    n_points = int(np.ceil(np.log10(f_stop / f_start) * points_per_decade)) + 1
    ctl = []
    for p in range(len(ports)):
        if p:
            ctl.append(f"alter @ii_p{p - 1}[acmag]=0")
        ctl.append(f"alter @ii_p{p}[acmag]=1")
        ctl.append(f"ac dec {points_per_decade} {f_start:.6g} {f_stop:.6g}")
        ctl.append(f"write {name}_{p}.raw {' '.join(f'v({n})' for n in ports)}")
    ngspice.run(text + "\n" + _control(ctl, "binary"), workdir, name)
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


def embedding_network(lines, hbts, vccs, wave, ports, f_start, f_stop, points_per_decade, workdir,
                      r_hold, l_hold, name="pumped_emb"):
    """Node impedance Z(f) of the embedding at PORTS (flat names): the deck with every HBT
    replaced by its mean DC currents and every G element taken out. Returns (frequencies, Z)."""
    removed = {h.line for h in hbts} | {v.line for v in vccs}
    body = [line for index, line in enumerate(lines) if index not in removed]
    for k, h in enumerate(hbts):
        c, b, e = h.flat["c"], h.flat["b"], h.flat["e"]
        body.append(f"ic_h{k} {c} {e} DC {wave.ic[h.path].mean():.9g}")
        body.append(f"ib_h{k} {b} {e} DC {wave.ib[h.path].mean():.9g}")
    body += _injections(ports, wave, r_hold, l_hold)
    return _port_sweep("\n".join([TITLE] + body), ports, f_start, f_stop, points_per_decade, workdir, name)


def check_embedding_passive(freqs, y_emb, tolerance=1e-2):
    """Raise unless the embedding's port admittance has a positive semi-definite Hermitian
    part at every frequency, each port scaled by its own conductance. The AC solutions of a
    passive embedding give scaled floors down to a few 1e-4; a planted negative resistance
    gives an order of one."""
    hermitian = (y_emb + np.conj(np.swapaxes(y_emb, -1, -2))) / 2
    diagonal = np.real(np.diagonal(hermitian, axis1=1, axis2=2))
    # A port joined to the rest by reactances only has almost no loss of its own, and the
    # scaling would blow up the rounding of the AC solution (about 1e-8 of the port's own
    # admittance at kHz): its scale is held at 1e-4 of that admittance, a Q of 1e4, and at
    # 1 nS for a port that the embedding barely touches.
    diagonal = np.maximum(diagonal, 1e-4 * np.abs(np.diagonal(y_emb, axis1=1, axis2=2)))
    diagonal = np.maximum(diagonal, 1e-9)
    norm = 1 / np.sqrt(diagonal)
    floor = hermitian_floor(hermitian * norm[:, :, None] * norm[:, None, :])
    worst = int(np.argmin(floor))
    if floor[worst] < -tolerance:
        raise PumpedError(f"the embedding is active at {freqs[worst]:.4g} Hz (scaled floor "
                          f"{floor[worst]:.3g}): a controlled source or device is left in it")
    return float(floor.min())


# NYQUIST

@dataclass
class PumpedResult:
    distance: float             # least distance of the whole locus to the origin
    encirclements: int          # clockwise turns about the origin (0: stable)
    band_distance: float        # least distance over |f| <= f_band (moduli above 10 compressed)
    f_least: float              # frequency (Hz) of the point nearest the origin
    frequencies: np.ndarray     # Hz, both signs
    fte: np.ndarray
    ports: list = field(default_factory=list)
    grounded: list = field(default_factory=list)
    pumped: list = field(default_factory=list)      # HBTs frozen along the period
    pad: float = 0.0            # largest shunt (S) that made a reference device passive
    csv: Path | None = None
    seconds: float = 0.0
    locus: NyquistResult | None = field(default=None, repr=False)
    network: PumpedNetwork | None = field(default=None, repr=False)
    margin: MarginResult | None = field(default=None, repr=False)
    loops: list = field(default_factory=list)       # (source, sideband, return difference), least first
    margin_csv: Path | None = None

    @property
    def signed(self):
        return -self.distance if self.encirclements != 0 else self.distance

    @property
    def margin_figure(self):
        """The least characteristic value's modulus, negative whenever the locus turns."""
        return self.margin.figure(self.encirclements)


@dataclass
class Setup:
    """Everything the analysis builds before the locus: the network and its parts."""
    lines: list
    hbts: list
    vccs: list
    wave: Waveforms
    ports: list
    grounded: list
    quiet: set
    network: PumpedNetwork
    hold: tuple
    emb_grid: tuple


def build(top_deck, f_lo, workdir, settle, harmonics, points=64, f_stop=3e12, emb_start=1.0,
          device_start=1e6, emb_points_per_decade=50, device_points_per_decade=40, r_hold=1.0, l_hold=1e3,
          ground_ohms=1e-3, quiet_vbe=1e-3, quiet_junction=10e-3, method="gear", deck_dir=".",
          name="pumped", periodic_tolerance=0.02):
    """The LO-only transient, the frozen HBTs and the embedding of TOP_DECK, as a PumpedNetwork."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if points < 4 * harmonics + 1:
        raise StabilityInputError(f"{points} samples a period cannot carry K = {harmonics}")
    if re.search(r"(?im)^\s*\.(control|end)\b", top_deck):
        raise PumpedError("the top deck must hold neither .control nor .end")
    try:
        lines = netlist.read_text(top_deck, Path(deck_dir).resolve())
        hbts, vccs = find_devices(lines)
    except netlist.NetlistError as exc:
        raise PumpedError(str(exc)) from exc

    wave = lo_transient(lines, hbts, vccs, f_lo, settle, points, workdir, method, f"{name}_tran",
                        periodic_tolerance)
    quiet = {h.path for h in hbts if is_quiet(wave, h, quiet_vbe, quiet_junction)}
    candidates = _nodes(hbts, vccs)
    emb_stop = ((harmonics + 1) * f_lo + f_stop) * 1.05
    # Below DEVICE_START a frozen HBT (no self-heating) is quasi-static, G + j w C, which the
    # tables' linear interpolation across zero gives exactly; the embedding holds the slow
    # bias poles and is swept down to EMB_START.
    ac = f"dec {device_points_per_decade} {device_start:.6g} {emb_stop:.6g}"
    dev_freqs, y_dev = frozen_devices(_model_lines(lines), hbts, wave, quiet, ac, workdir)
    freqs, z = embedding_network(lines, hbts, vccs, wave, candidates, emb_start, emb_stop,
                                 emb_points_per_decade, workdir, r_hold, l_hold, f"{name}_emb")

    # nodes held by a supply are AC ground: drop them as ports, ground their terminals
    diag = np.abs(np.diagonal(z, axis1=1, axis2=2))
    grounded = [n for i, n in enumerate(candidates) if diag[:, i].max() < ground_ohms]
    ports = [n for n in candidates if n not in grounded]
    if not ports:
        raise PumpedError("every device terminal is AC ground: nothing to analyse")
    keep = [candidates.index(n) for n in ports]
    z = z[:, keep][:, :, keep]
    y_hold = 1 / (r_hold + 2j * np.pi * freqs * l_hold)
    y_emb = np.linalg.inv(z) - y_hold[:, None, None] * np.eye(len(ports))
    check_embedding_passive(freqs, y_emb)

    index = {n: i for i, n in enumerate(ports)}
    period = 1 / f_lo
    devices = []
    for h, y in zip(hbts, y_dev):
        nodes = [index.get(h.flat[t]) for t in TERMINALS]
        times = None if h.path in quiet else wave.times[:-1]
        devices.append(DispersiveDevice(h.path, nodes, dev_freqs, y, times, period,
                                        out=0, inp=1, reference=2))
    for v in vccs:
        devices.append(Transconductance(v.path, [index.get(n) for n in v.nodes], v.gm))
    network = PumpedNetwork(EmbeddingTable(freqs, y_emb), len(ports), devices, f_lo, harmonics)
    return Setup(lines, hbts, vccs, wave, ports, grounded, quiet, network, (r_hold, l_hold),
                 (emb_start, emb_stop, emb_points_per_decade))


def describe(group, ports):
    """A source's name: its first instance, how many more are merged with it, and its terminals' nets."""
    first = group[0]
    more = f" and {len(group) - 1} in parallel" if len(group) > 1 else ""
    nets = ", ".join(f"{terminal} {ports[node] if node is not None else 'ac ground'}"
                     for terminal, node in zip(TERMINALS[:3], first.nodes[:3])) \
        if isinstance(first, DispersiveDevice) else ""
    return f"{first.name}{more}" + (f" ({nets})" if nets else "")


def analyse(top_deck, f_lo, workdir, settle, harmonics, f_start=1.0, f_stop=3e12,
            points_per_decade=40, f_band=200e9, end_tolerance=0.5, max_points=20000, name="pumped",
            margin_per_decade=15, f_dense=10e6, loops=3, **options):
    """Pumped stability of every HBT of TOP_DECK, each one a device, the rest the embedding.

    Steps: an LO-only transient; every HBT frozen at each time sample (dispersive admittance
    over frequency), or once when the LO leaves it still; the embedding with those HBTs
    replaced by their mean currents; conversion matrices; the turns of det(Y)/det(Y0), Y0
    the time-invariant, gm-off, passive reference; the least characteristic value of
    Y0^-1 Y over frequency (MARGIN_PER_DECADE points a decade from F_DENSE to F_LO/2, where
    the values repeat with F_LO, and a sparse check above), and the LOOPS sources of least
    return difference where it is least.

    TOP_DECK: deck text (models, .include of the cells, sources; no .control, no .end);
    relative includes are taken from the option DECK_DIR. F_LO in Hz; SETTLE: transient
    time before the sampled period (s); HARMONICS: K, sidebands -K..K. The tables end at
    F_STOP, so a contour that is not closed there fails rather than sweeping further: the
    embedding's AC solution is no longer passive to its own precision past about 14 THz.
    Returns a PumpedResult; writes WORKDIR/NAME_locus.csv and WORKDIR/NAME_margin.csv."""
    began = cpu_seconds()
    setup = build(top_deck, f_lo, workdir, settle, harmonics, f_stop=f_stop, name=name, **options)
    network = setup.network
    locus = nyquist(network.fte, f_start, f_stop, points_per_decade, max_points=max_points,
                    end_tolerance=end_tolerance, f_max=f_stop, name=name, f_lo=f_lo, harmonics=harmonics)
    csv = Path(workdir) / f"{name}_locus.csv"
    locus.write_csv(csv)
    top = float(locus.frequencies[-1])
    margin = characteristic_margin(network.characteristic_values, f_start, top, margin_per_decade,
                                   extra=locus.rate_peaks(count=12), f_dense=f_dense, sparse_per_decade=3,
                                   period=f_lo)
    weakest = [(describe(group, setup.ports), sideband, value)
               for group, sideband, value in network.return_differences(margin.frequency)[:loops]]
    margin_csv = Path(workdir) / f"{name}_margin.csv"
    margin.write_csv(margin_csv, f"clockwise turns {locus.encirclements}; weakest source {weakest[0][0]}, "
                                 f"output sideband {weakest[0][1]:+d}, return difference {abs(weakest[0][2]):.4g}")
    pumped = [h.path for h in setup.hbts if h.path not in setup.quiet]
    return PumpedResult(locus.distance, locus.encirclements, locus.band_distance(f_band),
                        locus.f_least, locus.frequencies, locus.fte, setup.ports, setup.grounded,
                        pumped, network.largest_pad, csv, cpu_seconds() - began, locus, network,
                        margin, weakest, margin_csv)


def cpu_seconds():
    """CPU time of this process and of the simulators it has run and waited for."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


# LTI CROSS-CHECK

def lti_agreement(setup, workdir, name="lti"):
    """det Y(f) of the check against ngspice's own AC of the whole deck, LO off.

    The deck is simulated with its HBTs as the frozen copies are (no self-heating, the
    transient's mean temperature) and the same port injections. Returns (frequencies,
    det Y from the check / det Y from ngspice, det Y from ngspice / det Y0), the second
    a locus whose turns count the deck's right-half-plane modes independently of the
    check's own devices."""
    if setup.network.varying:
        raise PumpedError("the LTI cross-check needs the LO off: some HBTs are pumped")
    hbt_lines = {h.line for h in setup.hbts}
    body = []
    for index, line in enumerate(setup.lines):
        if index in hbt_lines:
            words = [w for w in netlist.tokens(line) if not w.lower().startswith(("selft=", "dtemp="))]
            hbt = next(h for h in setup.hbts if h.line == index)
            if sum(h.line == index for h in setup.hbts) != 1:
                raise PumpedError(f"{hbt.path}: a cell used twice cannot take one temperature")
            line = " ".join(words + ["selft=0", f"dtemp={setup.wave.temp[hbt.path].mean():.6g}"])
        body.append(line)
    body += _injections(setup.ports, setup.wave, *setup.hold)
    start, stop, density = setup.emb_grid
    freqs, z = _port_sweep("\n".join([TITLE] + body), setup.ports, start, stop, density, workdir, name)
    y_hold = 1 / (setup.hold[0] + 2j * np.pi * freqs * setup.hold[1])
    net = setup.network
    ratio, fte = np.empty(freqs.size, dtype=complex), np.empty(freqs.size, dtype=complex)
    for i, f in enumerate(freqs):
        y_spice = np.linalg.inv(z[i]) - y_hold[i] * np.eye(len(setup.ports))
        s_spice, l_spice = np.linalg.slogdet(y_spice)
        s_check, l_check = np.linalg.slogdet(net._steady_lti(np.array([f]))[0])
        s_ref, l_ref = np.linalg.slogdet(net.reference_lti(np.array([f]))[0])
        ratio[i] = s_check / s_spice * np.exp(l_check - l_spice)
        fte[i] = s_spice / s_ref * np.exp(l_spice - l_ref)
    return freqs, ratio, fte
