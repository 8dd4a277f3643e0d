import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import mixer, ngspice, ports  # noqa: E402

run_dir = Path(os.environ["SIGNOFF_DIR"])
deck = (run_dir / "run.sp").read_text()
rf_power = mixer.deck_parameter(deck, "prf")
devices = mixer.deck_devices(run_dir)

cases = sorted(run_dir.glob("conv_r*_c*.raw"))
if len(cases) != 4:
    sys.exit(f"conv: expected 4 records, found {len(cases)}")
points = sorted(run_dir.glob("op_r*_c*.raw"))
if len(points) != 4:
    sys.exit(f"conv: expected 4 operating points, found {len(points)}")


def rf_port(record):
    """Return loss into 100 ohm and the port as R in parallel with C, at 12 GHz."""
    start, length = mixer.whole_window(record["time"])
    return ports.tone_port(record["time"], mixer.differential(record, "rfp", "rfn"),
                           (record["i(vrfn)"] - record["i(vrfp)"]) / 2, 12e9, start, length, 100.0)


gains = {}
rf = {}
worst = (-1.0, "", "")
least = (9.0, "", "")
for path in cases:
    record = ngspice.read_raw(path)
    case = path.stem
    if case.endswith("_c16"):
        gains[case] = mixer.output_power_dbm(record, mixer.IF_FREQUENCY) - rf_power
        rf[case] = rf_port(record)
        common = (record["v(ifp)"] + record["v(ifn)"]).mean() / 2
        print(f"{case}: IF common mode {common:.3f} V")
    high, high_device, low, low_device = mixer.vce_extremes(record, devices)
    if high > worst[0]:
        worst = (high, high_device, case)
    if low < least[0]:
        least = (low, low_device, case)

# LO off: the operating point of each case
idle = (-1.0, "", "")
for path in points:
    high, high_device, _, _ = mixer.vce_extremes(ngspice.read_raw(path), devices)
    if high > idle[0]:
        idle = (high, high_device, path.stem)

print(f"largest V_CE {worst[0]:.3f} V at {worst[1]} in {worst[2]}")
print(f"largest V_CE with the LO off {idle[0]:.3f} V at {idle[1]} in {idle[2]}")
print(f"least V_CE {least[0]:.3f} V at {least[1]} in {least[2]}")
print(f"gain_hg_db = {gains['conv_r0_c16']:.3f}")
print(f"gain_lin_db = {gains['conv_r1_c16']:.3f}")
print(f"gain_step_db = {gains['conv_r0_c16'] - gains['conv_r1_c16']:.3f}")
print(f"vce_max_v = {worst[0]:.4f}")
print(f"vce_lo_off_v = {idle[0]:.4f}")
for case, suffix in (("conv_r0_c16", ""), ("conv_r1_c16", "_lin")):
    return_loss, resistance, capacitance = rf[case]
    print(f"rl_rf{suffix}_db = {return_loss:.2f}")
    print(f"rin_rf{suffix}_ohm = {resistance:.1f}")
    print(f"cin_rf{suffix}_ff = {capacitance * 1e15:.1f}")
