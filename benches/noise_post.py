import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import mixer, netlist, ngspice, noise, tones  # noqa: E402

SOURCE_RESISTANCE = 100.0
PHASES = 8


def slug(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


run_dir = Path(os.environ["SIGNOFF_DIR"])
deck = (run_dir / "run.sp").read_text()
rf_power = mixer.deck_parameter(deck, "prf")
temperature = float(os.environ["SIGNOFF_TEMP"])

record = ngspice.read_raw(run_dir / "noise_gain.raw")
start, length = mixer.whole_window(record["time"])
if_amplitude = abs(tones.tone_phasor(record["time"], mixer.differential(record, "ifp", "ifn"),
                                     mixer.IF_FREQUENCY, start, length))
source_amplitude = tones.available_amplitude(rf_power, SOURCE_RESISTANCE)
gain = if_amplitude / source_amplitude
print(f"conversion voltage gain {gain:.3f} ({tones.power_dbm(if_amplitude, 100) - rf_power:.2f} dB available)")

densities = []
for phase in range(PHASES):
    path = run_dir / f"noise_phase{phase}.txt"
    values = np.loadtxt(path, ndmin=2)
    if values.shape != (1, 2):
        sys.exit(f"noise: {path.name} holds {values.shape}, not one frequency point")
    densities.append(values[0, 1])
    print(f"phase {phase}/{PHASES}: {values[0, 1] * 1e9:.3f} nV/rtHz at the output")
if max(densities) < 1.0001 * min(densities):
    sys.exit("noise: every frozen phase gave the same output noise, so the LO state was not applied")
frozen = noise.ssb_noise_figure_db(densities, gain, SOURCE_RESISTANCE, temperature)

# EACH BAND AT ITS OWN FREQUENCY
bands = noise.lo_bands(mixer.LO_FREQUENCY, mixer.IF_FREQUENCY, PHASES)
outputs = [ngspice.read_raw(run_dir / f"noise_sources{phase}.raw") for phase in range(PHASES)]
phases = []
for phase, output in enumerate(outputs):
    bases = ngspice.read_raw(run_dir / f"noise_bases{phase}.raw")
    transfer = ngspice.read_raw(run_dir / f"noise_transfer{phase}.raw")
    if "frequency" not in bases or "frequency" not in transfer:
        sys.exit(f"noise: phase {phase} has no frequency sweep at the bases")
    what = f"phase {phase}"
    base_voltage = noise.at_bands(transfer["frequency"],
                                  mixer.differential(transfer, "xdut.trim_p", "xdut.trim_n"), bands, what)
    output_voltage = noise.at_bands(transfer["frequency"], mixer.differential(transfer, "ifp", "ifn"), bands, what)
    phases.append({
        "output": {name: value[0] for name, value in noise.device_spectra(output).items()},
        "bases": {name: noise.at_bands(bases["frequency"], value, bands, what)
                  for name, value in noise.device_spectra(bases).items()},
        "quad": output_voltage[0] / base_voltage[0],
        "input": base_voltage,
    })
roles = noise.core_roles(netlist.read_files([run_dir / "run.sp"], root=run_dir))
folded, direct, signal_band = noise.banded_budget(phases, bands, roles, mixer.LO_FREQUENCY + mixer.IF_FREQUENCY)
pumped_signal = 4 * noise.BOLTZMANN * (temperature + 273.15) * SOURCE_RESISTANCE * gain ** 2
parts = noise.banded_factor(folded, direct, signal_band, pumped_signal)
banded = 10 * math.log10(sum(parts.values()))
print(f"conversion voltage gain of the frozen phases at 12 GHz {math.sqrt(signal_band / pumped_signal) * gain:.3f}")

print("SSB noise figures, estimates from .noise at eight frozen LO phases (ngspice has no periodic noise):")
print("  frozen: every band at 1.5 GHz, over the transient's gain")
print("  banded: noise through the quad's bases from the IF, 9 and 12 GHz and the bands of the LO harmonics 2 to 4, "
      "each at its own frequency, over the frozen phases' own 12 GHz band; other noise over the transient's gain")
print(f"nf_ssb_frozen_db = {frozen:.3f}")
print(f"nf_ssb_banded_db = {banded:.3f}")
print(f"nf_ssb_db = {noise.worse_figure(frozen, banded):.3f}")

# SOURCE SHARES
# each frozen phase's per-device output noise, grouped and averaged like the total above
print("share of the phase-averaged output noise at 1.5 GHz, an estimate from .noise at frozen LO phases "
      "(a source's share counts its noise in every sideband):")
for label, share in noise.source_shares(outputs, roles).items():
    print(f"share_{slug(label)}_pct = {100 * share:.2f}")
print("share of the banded noise factor, an estimate from .noise at frozen LO phases:")
whole = sum(parts.values())
for label, value in parts.items():
    print(f"banded_share_{slug(label)}_pct = {100 * value / whole:.2f}")
