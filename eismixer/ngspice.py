"""Batch ngspice runs and their ASCII raw files."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def spiceinit_text():
    osdi_dir = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi_dir / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


# the sign-off corners, for runs made outside the sign-off tool
CORNERS = {
    "tt": dict(),
    "slow_cold": dict(process="ss", temp=-40, vdd=3.0, vddd=1.08, res="wcs", cap="wcs", hbt="wcs"),
    "slow_hot": dict(process="ss", temp=85, vdd=3.0, vddd=1.08, res="wcs", cap="wcs", hbt="wcs"),
    "fast_cold": dict(process="ff", temp=-40, vdd=3.6, vddd=1.32, res="bcs", cap="bcs", hbt="bcs"),
}


def corner_header(process="tt", temp=27.0, vdd=3.3, vddd=1.2, res="typ", cap="typ", hbt="typ", seed=1):
    """The model lines that the sign-off tool writes for a corner, for runs made outside it."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[process]
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[process]
    return "\n".join([
        f"* {process} {temp} C {vdd} V",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddd={vddd}",
    ]) + "\n"


def run(deck, workdir, name="run", timeout=1800):
    """Write DECK to WORKDIR/NAME.sp, run ngspice in batch mode, return the log text.

    Fails on a non-zero exit, a time-out, or an error line in the log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice timed out after {timeout} s on {deck_path}") from exc
    log_path.write_text(proc.stdout)
    bad = [line for line in proc.stdout.splitlines()
           if re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small"
                        r"|could not find|no such vector|unknown subckt|too many args", line, re.I)]
    if proc.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {proc.returncode}"
        raise SimulationError(f"ngspice failed on {deck_path}: {detail}")
    return proc.stdout


def read_raw(path):
    """Read a raw file (ASCII or binary) into {vector name: numpy array}.

    Complex vectors come back complex. Several plots in one file are concatenated
    under names suffixed with the plot index from the second plot on."""
    data = Path(path).read_bytes()
    result = {}
    position = 0
    index = 0
    while position < len(data):
        start = data.find(b"Title:", position)
        if start < 0:
            break
        marker = re.compile(rb"^(Values|Binary):\n", re.M).search(data, start)
        if not marker:
            raise SimulationError(f"{path}: a plot has no data section")
        header = data[start:marker.start()].decode(errors="replace")
        flags = re.search(r"Flags:\s*(\S+)", header).group(1).lower()
        count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
        var_block = re.split(r"^Variables:", header, maxsplit=1, flags=re.M)[1].strip().splitlines()
        names = [line.split()[1].lower() for line in var_block[:count]]
        complex_data = flags == "complex"
        body = marker.end()
        if marker.group(1) == b"Binary":
            width = 16 if complex_data else 8
            size = points * count * width
            if body + size > len(data):
                raise SimulationError(f"{path}: binary plot is truncated")
            raw = np.frombuffer(data, dtype="<f8", count=points * count * (2 if complex_data else 1), offset=body)
            if complex_data:
                raw = raw[0::2] + 1j * raw[1::2]
            values = raw.reshape(points, count)
            position = body + size
        else:
            end = data.find(b"Title:", body)
            end = len(data) if end < 0 else end
            tokens = data[body:end].decode().split()
            values = np.zeros((points, count), dtype=complex if complex_data else float)
            cursor = 0
            for point in range(points):
                if int(tokens[cursor]) != point:
                    raise SimulationError(f"{path}: garbled point {point}")
                cursor += 1
                for var in range(count):
                    token = tokens[cursor]
                    cursor += 1
                    if complex_data:
                        real, imag = token.split(",")
                        values[point, var] = complex(float(real), float(imag))
                    else:
                        values[point, var] = float(token)
            position = end
        suffix = "" if index == 0 else f"#{index}"
        for var, name in enumerate(names):
            result[name + suffix] = np.array(values[:, var])
        index += 1
    if not result:
        raise SimulationError(f"{path} holds no plot")
    return result
