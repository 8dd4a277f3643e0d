import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import logic  # noqa: E402

RTL = ROOT / "rtl" / "eismixer_ctrl.sv"
TIMEOUT = 120


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=TIMEOUT)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl")
    workdir.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (top, bench) in logic.TESTBENCHES.items():
        image = workdir / f"{top}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-o", image, "-s", top, RTL, ROOT / bench], workdir / f"{top}.compile.log")
        output = run(["vvp", "-n", image], workdir / f"{top}.log")
        for line in output.splitlines():
            if " = " not in line:
                print(f"{top}: {line}")
        try:
            figures[name] = logic.figure(output, name)
        except logic.ReportError as error:
            raise SystemExit(f"{top}: {error}") from None

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
