import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import kick, ngspice  # noqa: E402

KICK_TIME = 10e-9
DELAY = 4e-9
WINDOW = 1e-9

run_dir = Path(os.environ["SIGNOFF_DIR"])
for range_bit, name in ((0, "residual_hg"), (1, "residual_lin")):
    quiet = ngspice.read_raw(run_dir / f"kick_r{range_bit}_quiet.raw")
    kicked = ngspice.read_raw(run_dir / f"kick_r{range_bit}_kicked.raw")
    worst = 0.0
    for node in ("v(xdut.xcore.tail1)", "v(xdut.xcore.tail2)"):
        share = kick.residual(quiet["time"], quiet[node], kicked["time"], kicked[node], KICK_TIME, DELAY, WINDOW)
        print(f"range {range_bit} {node}: residual {share:.4f}")
        worst = max(worst, share)
    print(f"{name} = {worst:.5f}")
