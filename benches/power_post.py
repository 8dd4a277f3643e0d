import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import mixer, ngspice, ports, supply, tones  # noqa: E402

run_dir = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

lo_return_loss = []
for range_bit, name in ((0, "p_hg_mw"), (1, "p_lin_mw")):
    record = ngspice.read_raw(run_dir / f"power_r{range_bit}.raw")
    current = supply.mean_current(record["time"], -record["i(vcc)"], 1.0 / mixer.LO_FREQUENCY)
    print(f"{name} = {1e3 * vdd * current:.3f}")

    # LO port over the last 20 LO periods, current into the pins
    length = 20 / mixer.LO_FREQUENCY
    start = record["time"][-1] - length
    voltage = tones.tone_phasor(record["time"], record["v(lop)"] - record["v(lon)"], mixer.LO_FREQUENCY, start, length)
    current = tones.tone_phasor(record["time"], (record["i(vlon)"] - record["i(vlop)"]) / 2, mixer.LO_FREQUENCY, start, length)
    resistance, capacitance = ports.parallel_rc(voltage, current, mixer.LO_FREQUENCY)
    lo_return_loss.append(ports.return_loss_db(voltage, current, 100.0))
    print(f"range {range_bit}: LO port {resistance:.1f} ohm in parallel with {capacitance * 1e15:.1f} fF, "
          f"return loss {lo_return_loss[-1]:.2f} dB")

ramp = ngspice.read_raw(run_dir / "power_ramp.raw")
settle = supply.settling_time(ramp["time"], -ramp["i(vcc)"], ramp_end=100e-9, tolerance=0.02)
print(f"settle_ns = {1e9 * settle:.2f}")

port = ngspice.read_raw(run_dir / "power_port.raw")
voltage = port["v(ifp)"][0] - port["v(ifn)"][0]
current = ((port["v(portp)"][0] - port["v(ifp)"][0]) - (port["v(portn)"][0] - port["v(ifn)"][0])) / 2 / 50.0
print(f"rl_if_db = {ports.return_loss_db(voltage, current, 100.0):.2f}")
print(f"rl_lo_db = {min(lo_return_loss):.2f}")
