import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eismixer import logic  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
SETTINGS = ROOT / "benches" / "flow"
DESIGN = "eismixer_ctrl"
TIMEOUT = 1800

# The stock deck's density rules are global and per 800 um window, so they are judged on
# the chip after its fill; on this 100 um block they fire for every layer.
DRC_DECK = PLATFORM / "drc" / "sg13g2_maximal.lydrc"
DRC_OPTIONS = ["threads=1", "densityRules=false"]

CELL_MODELS = PLATFORM / "verilog" / "sg13g2_stdcell.v"


def run(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], stdout=output, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd, timeout=TIMEOUT)
    if result.returncode != 0:
        sys.stdout.write("".join(Path(log).read_text().splitlines(keepends=True)[-30:]))
        raise SystemExit(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")
    return Path(log).read_text()


def read(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return path.read_text()


def main():
    base = os.environ.get("SIGNOFF_DIR")
    workdir = Path(base) / "flow" if base else ROOT / "build" / "flow"
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    results = workdir / "results" / "ihp-sg13g2" / DESIGN / "base"
    reports = workdir / "reports" / "ihp-sg13g2" / DESIGN / "base"
    logs = workdir / "logs" / "ihp-sg13g2" / DESIGN / "base"

    # one thread everywhere, and no make flags from a caller
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env.update(EISMIXER_ROOT=str(ROOT), FLOW_HOME=str(FLOW_HOME), NUM_CORES="1", OMP_NUM_THREADS="1")

    # SYNTHESIS TO ROUTED GDS
    run(["make", "-f", FLOW_HOME / "Makefile", "--no-print-directory", f"DESIGN_CONFIG={SETTINGS / 'config.mk'}",
         f"WORK_HOME={workdir}", f"FLOW_HOME={FLOW_HOME}", "NUM_CORES=1", "finish"],
        workdir / "flow.log", env, workdir)

    # TIMING
    timing_env = dict(env, RESULTS=str(results),
                      SLOW_LIB=str(PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                      FAST_LIB=str(PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    timing = run(["openroad", "-exit", "-no_init", "-threads", "1", SETTINGS / "timing.tcl"],
                 workdir / "timing.log", timing_env, workdir)

    # DRC OF THE ROUTED GDS
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"missing {gds}")
    lyrdb = workdir / "drc.lyrdb"
    options = [part for option in DRC_OPTIONS for part in ("-rd", option)]
    drc_log = run(["klayout", "-zz", "-r", DRC_DECK, "-rd", f"in_gds={gds}", "-rd", f"report_file={lyrdb}",
                   *options], workdir / "drc.log", env, workdir)

    # ROUTED NETLIST IN THE TESTBENCHES
    # The kit's cell models run here without their delays, as a check of function and reset.
    netlist = results / "6_final.v"
    gate_level = {}
    for name, (top, bench) in logic.TESTBENCHES.items():
        image = workdir / f"{top}.vvp"
        run(["iverilog", "-g2012", "-o", image, "-s", top, CELL_MODELS, netlist, ROOT / bench],
            workdir / f"{top}.compile.log", env, workdir)
        output = run(["vvp", "-n", image], workdir / f"{top}.log", env, workdir)
        try:
            gate_level[name] = logic.figure(output, name)
        except logic.ReportError as error:
            raise SystemExit(f"{top} on the routed netlist: {error}") from None
    if any(gate_level.values()):
        raise SystemExit(f"the routed netlist fails its testbenches: {gate_level}")

    try:
        setup = logic.worst_slack(timing, "setup", "slow")
        hold = logic.worst_slack(timing, "hold", "fast")
        routing = logic.route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        drc = logic.drc_errors(read(lyrdb), drc_log)
    except logic.ReportError as error:
        raise SystemExit(str(error)) from None

    for line in timing.splitlines():
        if line.startswith("pin timing:"):
            print(line)
    print(f"routed netlist in the testbenches: {gate_level['failures']} failures, "
          f"{gate_level['unknown_after_reset']} unknown after reset")
    print(f"routing violations {routing}, KLayout DRC errors {drc} ({DRC_DECK.name}, density rules off)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s (user plus system)")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routing + drc}")


if __name__ == "__main__":
    main()
