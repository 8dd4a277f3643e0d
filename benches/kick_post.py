import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import kick, ngspice  # noqa: E402

KICK_TIME = 7e-9
DELAY = 4e-9
WINDOW = 1e-9
EARLY = 5e-12           # the kick's own response
LATE = 50e-12           # the fine window ends at 2 LATE
NODES = ("v(xdut.xcore.tail1)", "v(xdut.xcore.tail2)", "v(xdut.xcore.col3)", "v(xdut.xcore.col5)")

run_dir = Path(os.environ["SIGNOFF_DIR"])
for range_bit, name in ((0, "residual_hg"), (1, "residual_lin")):
    quiet = ngspice.read_raw(run_dir / f"kick_r{range_bit}_quiet.raw")
    kicked = ngspice.read_raw(run_dir / f"kick_r{range_bit}_kicked.raw")
    worst = 0.0
    for node in NODES:
        share = kick.residual(quiet["time"], quiet[node], kicked["time"], kicked[node], KICK_TIME, DELAY, WINDOW)
        decay, step = kick.window_decay(quiet["time"], quiet[node], kicked["time"], kicked[node],
                                        KICK_TIME, EARLY, LATE)
        print(f"range {range_bit} {node}: residual {share:.4f}, ringing down {decay:.1f} dB "
              f"from the first {EARLY * 1e12:.0f} ps to {LATE * 1e12:.0f}-{2 * LATE * 1e12:.0f} ps, "
              f"largest step there {step * 1e15:.0f} fs")
        worst = max(worst, share)
    print(f"{name} = {worst:.5f}")
