"""The whole mixer in its test fixture, as deck text for the command benches."""

import os
import subprocess
import sys
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("lo_balun", "mixer_core", "if_buffer", "bias", "trim_dac")

TERMINATED_RF = "rrfp rfp 0 50\nrrfn rfn 0 50"


def cells_file(folder, netlists=None):
    """An include file for the netlisted leaf cells, for runs made outside the sign-off tool.

    NETLISTS maps a cell to the file that stands in for its netlist (a variant's copy)."""
    netlists = dict(netlists or {})
    unknown = set(netlists) - set(CELLS)
    if unknown:
        raise ngspice.SimulationError(f"no leaf cell {sorted(unknown)}")
    files = [Path(netlists.get(cell, ROOT / "build" / "spice" / f"{cell}.spice")) for cell in CELLS]
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f'.include "{file.resolve()}"\n' for file in files))
    return path


def setting(header, folder):
    """Model header, cells file and run folder: the sign-off tool's when it runs the bench,
    else HEADER and a cells file in FOLDER."""
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    return header, str(cells_file(folder)), Path(folder)


def trim_sources(code):
    return "\n".join(f"vtrim{bit} t{bit}src 0 {{vddd*{(code >> bit) & 1}}}\nrtrim{bit} t{bit}src t{bit} 1k"
                     for bit in range(5))


def pin_sources(rangebit, trim_code):
    return f"vrange rangesrc 0 {{vddd*{rangebit}}}\nrrange rangesrc range 1k\n{trim_sources(trim_code)}"


def deck(header, netlist, rangebit, trim_code=16, rf=TERMINATED_RF, lo_scale="1", params="",
         title="eismixer test fixture", pins=None):
    """Deck text without analysis: the IREF reference, pins at vddd levels through 1 kohm
    (or PINS, lines that drive range and t0..t4), the RF lines given, the LO at 0 dBm
    available (times LO_SCALE) from 100 ohm, and the IF into 100 ohm with the pads."""
    pins = pin_sources(rangebit, trim_code) if pins is None else pins
    return f"""* {title}
{header}
.include {netlist}
.include {ROOT / "spice" / "eismixer.spice"}
{params}
.param vlo={{{lo_scale}*sqrt(800*1e-3)/2}}
vcc vcc 0 {{vdd}}
vref ref 0 1.2
vsense ref refr 0
xrref refr 0 0 rsil w=0.5e-6 l=855.57e-6 m=1 b=0
fcopy 0 iref vsense 1
rcopy iref 0 1meg
{pins}
{rf}
vlop losp 0 dc 0 sin(0 {{vlo}} 10.5G)
vlon losn 0 dc 0 sin(0 {{-vlo}} 10.5G)
rlop losp lop 50
rlon losn lon 50
xdut rfp rfn lop lon ifp ifn iref range t0 t1 t2 t3 t4 vcc 0 eismixer
rload ifp ifn 100
cpadp ifp 0 80f
cpadn ifn 0 80f
.options method=gear reltol=1e-4
"""


def inline_fixture(text):
    """A bench deck with the fixture and the top level written in, so that it runs from any folder."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    fixture = fixture.replace(".include spice/eismixer.spice", f".include {ROOT / 'spice' / 'eismixer.spice'}")
    return text.replace(".include benches/fixture.spice", fixture)


def run_bench(deck_file, header, folder, post=None, changes=(), netlists=None, environment=None):
    """Run a plain bench deck outside the sign-off tool, with HEADER for its corner, in FOLDER.

    CHANGES are (old, new) text pairs applied to the deck first, NETLISTS replace cells'
    netlists as in cells_file, and ENVIRONMENT adds variables for the post script. Returns
    the post script's output, or the ngspice log when there is none."""
    folder = Path(folder)
    deck = inline_fixture(Path(deck_file).read_text())
    for old, new in changes:
        if old not in deck:
            raise ngspice.SimulationError(f"{deck_file} holds no '{old}' to change")
        deck = deck.replace(old, new)
    title, body = deck.split("\n", 1)
    log = ngspice.run(f"{title}\n{header}.include {cells_file(folder, netlists)}\n{body}", folder, "run")
    if post is None:
        return log
    done = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **(environment or {}), "SIGNOFF_DIR": str(folder)})
    if done.returncode != 0:
        raise ngspice.SimulationError(f"{post} in {folder}: {done.stderr.strip()}")
    return done.stdout
