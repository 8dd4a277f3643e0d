"""Transconductance of each RF pair at its standing current, LO off (command bench)."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import model, ngspice, testbench  # noqa: E402
from eismixer.blocks import PAIRS, collector, collector_current, find_devices  # noqa: E402

DELTA_CURRENT = 0.5e-6         # into the RF bias nodes, about 2 mV across R_B


def pair_transconductances(header, cells, workdir):
    deck = testbench.deck(header, cells, 0, lo_scale="0", title="eismixer RF pairs, LO off")
    devices = find_devices(deck, ROOT)
    deck += f"""idelta xdut.trim_p xdut.trim_n dc 0
.control
set num_threads=1
set filetype=binary
save {' '.join(collector(name) for name in devices.quad.values())} v(xdut.trim_p) v(xdut.trim_n)
dc idelta -{DELTA_CURRENT:g} {DELTA_CURRENT:g} {2 * DELTA_CURRENT:g}
write pairs.raw
.endc
.end
"""
    ngspice.run(deck, workdir, "pairs")
    record = ngspice.read_raw(Path(workdir) / "pairs.raw")
    offset = record["v(xdut.trim_p)"] - record["v(xdut.trim_n)"]
    if offset.size != 2 or abs(offset[1] - offset[0]) < 1e-6:
        raise ngspice.SimulationError("the base offset did not move")
    result = {}
    for name, (plus, minus) in PAIRS.items():
        difference = (collector_current(record, devices.quad[plus])
                      - collector_current(record, devices.quad[minus]))
        result[name] = (difference[1] - difference[0]) / (offset[1] - offset[0])
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=tuple(ngspice.CORNERS), default="tt", help="outside the sign-off tool")
    args = parser.parse_args()
    header, cells, workdir = testbench.setting(ngspice.corner_header(**ngspice.CORNERS[args.corner]),
                                               ROOT / "build" / "pairs" / args.corner)
    gm = pair_transconductances(header, cells, workdir)
    print(f"gm_pair_a_ms = {gm['a'] * 1e3:.3f}")
    print(f"gm_pair_b_ms = {gm['b'] * 1e3:.3f}")
    print(f"gm_imbalance_pct = {model.imbalance_pct(gm['a'], gm['b']):.3f}")


if __name__ == "__main__":
    main()
