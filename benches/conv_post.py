import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import mixer, ngspice, ports, tones  # noqa: E402

run_dir = Path(os.environ["SIGNOFF_DIR"])
deck = (run_dir / "run.sp").read_text()
rf_power = mixer.deck_parameter(deck, "prf")
devices = mixer.deck_devices(run_dir)

cases = sorted(run_dir.glob("conv_r*_c*.raw"))
if len(cases) != 4:
    sys.exit(f"conv: expected 4 records, found {len(cases)}")

gains = {}
worst = (-1.0, "", "")
least = (9.0, "", "")
for path in cases:
    record = ngspice.read_raw(path)
    case = path.stem
    if case.endswith("_c16"):
        gains[case] = mixer.output_power_dbm(record, mixer.IF_FREQUENCY) - rf_power
        if case == "conv_r0_c16":
            start, length = mixer.whole_window(record["time"])
            voltage = tones.tone_phasor(record["time"], mixer.differential(record, "rfp", "rfn"), 12e9, start, length)
            current = tones.tone_phasor(record["time"], (record["i(vrfn)"] - record["i(vrfp)"]) / 2, 12e9, start, length)
            rf_return_loss = ports.return_loss_db(voltage, current, 100.0)
            rf_resistance, rf_capacitance = ports.parallel_rc(voltage, current, 12e9)
        common = (record["v(ifp)"] + record["v(ifn)"]).mean() / 2
        print(f"{case}: IF common mode {common:.3f} V")
    high, high_device, low, low_device = mixer.vce_extremes(record, devices)
    if high > worst[0]:
        worst = (high, high_device, case)
    if low < least[0]:
        least = (low, low_device, case)

print(f"largest V_CE {worst[0]:.3f} V at {worst[1]} in {worst[2]}")
print(f"least V_CE {least[0]:.3f} V at {least[1]} in {least[2]}")
print(f"gain_hg_db = {gains['conv_r0_c16']:.3f}")
print(f"gain_lin_db = {gains['conv_r1_c16']:.3f}")
print(f"gain_step_db = {gains['conv_r0_c16'] - gains['conv_r1_c16']:.3f}")
print(f"vce_max_v = {worst[0]:.4f}")
print(f"rl_rf_db = {rf_return_loss:.2f}")
print(f"rin_rf_ohm = {rf_resistance:.1f}")
print(f"cin_rf_ff = {rf_capacitance * 1e15:.1f}")
