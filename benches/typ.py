"""Both ranges' conversion gain at typical, the two transients side by side (make typ)."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import mixer, ngspice, testbench  # noqa: E402

FOLDER = ROOT / "build" / "typ"


def case(rangebit):
    """High-gain (0) or linearity (1) gain in dB, the conv bench's run at code 10000b."""
    folder = FOLDER / f"range{rangebit}"
    bench = testbench.inline_fixture((ROOT / "benches" / "conv.sp").read_text())
    title, body = bench.split("\n", 1)
    body = body.split(".control")[0].replace(".param rangebit=0", f".param rangebit={rangebit}")
    if f".param rangebit={rangebit}" not in body:
        raise ngspice.SimulationError("benches/conv.sp no longer sets rangebit in a .param line")
    deck = f"""{title}
{ngspice.corner_header()}.include {testbench.cells_file(folder)}
{body}.control
set num_threads=1
save v(ifp) v(ifn)
tran 0.5p 12.7n 10n 0.5p
write conv.raw
.endc
.end
"""
    ngspice.run(deck, folder, "conv")
    record = ngspice.read_raw(folder / "conv.raw")
    return mixer.output_power_dbm(record, mixer.IF_FREQUENCY) - mixer.deck_parameter(body, "prf")


def main():
    started = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        high, low = pool.map(case, (0, 1))
    print(f"conv tt gain_hg_db = {high:.3f}   (schematic, tt, make typ)")
    print(f"conv tt gain_lin_db = {low:.3f}   (schematic, tt, make typ)")
    print(f"conv tt gain_step_db = {high - low:.3f}")
    print(f"make typ: {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
