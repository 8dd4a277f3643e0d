import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eismixer import mixer, ngspice  # noqa: E402

run_dir = Path(os.environ["SIGNOFF_DIR"])
rf_power = mixer.deck_parameter((run_dir / "run.sp").read_text(), "prf")
record = ngspice.read_raw(run_dir / "core_r0_c16.raw")
print(f"gain_hg_db = {mixer.output_power_dbm(record, mixer.IF_FREQUENCY) - rf_power:.3f}")
