import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import mixer, netlist, ngspice, noise, tones  # noqa: E402

SOURCE_RESISTANCE = 100.0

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
for phase in range(8):
    path = run_dir / f"noise_phase{phase}.txt"
    values = np.loadtxt(path, ndmin=2)
    if values.shape != (1, 2):
        sys.exit(f"noise: {path.name} holds {values.shape}, not one frequency point")
    densities.append(values[0, 1])
    print(f"phase {phase}/8: {values[0, 1] * 1e9:.3f} nV/rtHz at the output")
if max(densities) < 1.0001 * min(densities):
    sys.exit("noise: every frozen phase gave the same output noise, so the LO state was not applied")
print(f"nf_ssb_db = {noise.ssb_noise_figure_db(densities, gain, SOURCE_RESISTANCE, temperature):.3f}")

# SOURCE SHARES
# each frozen phase's per-device output noise, grouped and averaged like the total above
phases = [ngspice.read_raw(run_dir / f"noise_sources{phase}.raw") for phase in range(8)]
roles = noise.core_roles(netlist.read_files([run_dir / "run.sp"], root=run_dir))
print("share of the phase-averaged output noise at 1.5 GHz, an estimate from .noise at frozen LO phases "
      "(a source's share counts its noise in every sideband):")
for label, share in noise.source_shares(phases, roles).items():
    slug = re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
    print(f"share_{slug}_pct = {100 * share:.2f}")
