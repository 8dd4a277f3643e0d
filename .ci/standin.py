#!/usr/bin/env python3
# signoff 1.6c opens the locked out_of_reach entries of nyquist_hg as file names and stops its
# spec check with OSError 36 at that row, so the later rows and the planted faults go unjudged.
# This reads each row's status from the spec table that signoff writes before it stops, and
# measures each fault's row with signoff sim on a built, then patched, copy. Drop it with the
# tool: rows of signoff/pending once the spec check runs whole.

import argparse
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

STOP = "OSError(36, 'File name too long')"
JUDGED = ("met", "measured")


class StandInError(Exception):
    pass


# CONFIGURATION

def configuration(root, config):
    """Rows and faults of a configuration, the locked file's rows first as signoff merges them."""
    path = root / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StandInError(f"{config}: {error}") from None
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += configuration(root, name)[0]
    return rows + list(data.get("spec", [])), list(data.get("fault", []))


def pending_keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


# SPEC TABLE

def table_statuses(text, rows):
    """Status of each row, matched by position and checked against its about text."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise StandInError("the spec table has no header")
    body = lines[2:]
    if len(body) != len(rows):
        raise StandInError(f"the spec table has {len(body)} rows where the configuration has {len(rows)}")
    statuses = {}
    for line, row in zip(body, rows):
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise StandInError(f"garbled line in the spec table: {line}")
        if cells[0] != (row.get("about") or row["name"]):
            raise StandInError(f"the spec table's line {cells[0]!r} is not row {row['name']}")
        statuses[row["name"]] = cells[7].removesuffix(" (stretch)").removesuffix(" on the schematic")
    return statuses


def judge_rows(name, rows, statuses, pending):
    """(failures, lines) for the binding rows: each met, or open on the pending list."""
    failures, lines = [], []
    for row in rows:
        if row.get("stretch"):
            continue
        status = statuses[row["name"]]
        if status in JUDGED:
            lines.append(f"row {row['name']}: {status}")
        elif f"{name}:spec:{row['name']}" in pending:
            lines.append(f"row {row['name']}: {status}, open on the pending list")
        else:
            failures.append(f"row {row['name']}: {status}")
    return failures, lines


def spec_stop(report):
    """True when signoff's spec check stopped on the locked out_of_reach entry, False when it ran whole."""
    checks = report.get("checks", {})
    if "spec" not in checks:
        raise StandInError("report.json has no spec check")
    stops = [item for item in checks["spec"]["items"] if item["name"] == "run" and item["status"] == "error"]
    if not stops:
        return False
    if STOP not in stops[0]["text"]:
        raise StandInError(f"the spec check stopped for another reason: {stops[0]['text']}")
    return True


# FAULTS

def sim_statuses(output):
    """{row: status} from the lines that `signoff sim` prints for each row."""
    found = dict(re.findall(r"^row (\S+), ([a-z ]+?)(?::|$)", output, re.M))
    if not found:
        raise StandInError("signoff sim printed no row")
    return found


def tracked_copy(root, target):
    files = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True).stdout.decode().split("\0")
    if target.exists():
        shutil.rmtree(target)
    for name in filter(None, files):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target / name)


def try_fault(root, config, fault, rows, work):
    """(caught, text) for one planted fault, measured on a patched copy of the tracked files."""
    check, _, row_name = fault.get("fails", "").partition(":")
    row = next((row for row in rows if row["name"] == row_name), None)
    if check != "spec" or row is None:
        raise StandInError(f"fault {fault.get('patch')}: fails = {fault.get('fails')!r} names no spec row")
    bench = row["figure"].split(".")[0]
    name = Path(fault["patch"]).stem
    copy = work / name / root.name
    work.mkdir(parents=True, exist_ok=True)
    tracked_copy(root, copy)
    steps = [["make", "netlist", "layout"], ["patch", "-p1", "--batch", "--forward", "-i", str(root / fault["patch"])]]
    if fault.get("build"):
        steps.append(["bash", "-c", fault["build"]])
    corners = ["--corner", ",".join(row["corners"])] if row.get("corners") else []
    steps.append(["signoff", "sim", config, bench, *corners, "--out", str(copy / "build" / "standin")])
    for step in steps:
        done = subprocess.run(step, cwd=copy, capture_output=True, text=True)
        with (work / f"{name}.log").open("a") as log:
            log.write(f"$ {' '.join(step)}\n{done.stdout}{done.stderr}")
        if done.returncode and step[0] != "signoff":
            raise StandInError(f"fault {name}: {' '.join(step)} exited with {done.returncode}")
    status = sim_statuses(done.stdout).get(row_name)
    if status is None:
        raise StandInError(f"fault {name}: signoff sim printed no row {row_name}")
    return status.startswith("missed"), f"fault {name}: row {row_name} {status} with the fault"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="configuration, as given to signoff run")
    parser.add_argument("--out", default=None, help="signoff's folder of that run (default build/signoff/NAME)")
    parser.add_argument("--work", default="build/standin", help="folder for the faults' copies")
    args = parser.parse_args(argv)
    root = Path.cwd()
    name = Path(args.config).name.removesuffix(".toml")
    out = Path(args.out or f"build/signoff/{name}")
    try:
        rows, faults = configuration(root, args.config)
        report = json.loads((out / "report.json").read_text())
        if not spec_stop(report):
            print(f"stand-in: signoff judged every row of {args.config}; nothing to stand in for")
            return 0
        statuses = table_statuses((out / "spec" / "table.md").read_text(), rows)
        (root / args.work).mkdir(parents=True, exist_ok=True)
        (root / args.work / "rows.csv").write_text("row,status\n" + "".join(f"{row},{status}\n" for row, status in statuses.items()))
        pending = pending_keys((root / "signoff" / "pending").read_text())
        failures, lines = judge_rows(name, rows, statuses, pending)
        for fault in faults:
            clean = statuses.get(fault.get("fails", "").partition(":")[2])
            if clean != "met":
                failures.append(f"fault {fault.get('patch')}: its row is {clean} without the fault, so it can catch nothing")
                continue
            caught, text = try_fault(root, args.config, fault, rows, root / args.work)
            (lines if caught else failures).append(text)
    except (OSError, ValueError, KeyError, StandInError) as error:
        print(f"STAND-IN FAIL: {error}")
        return 1
    for line in lines:
        print(f"stand-in: {line}")
    for line in failures:
        print(f"stand-in: FAIL {line}")
    print(f"STAND-IN {'FAIL' if failures else 'PASS'}: {len(lines)} rows and faults judged from signoff's own table and signoff sim")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
