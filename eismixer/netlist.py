"""Flattening of the subcircuit hierarchy, enough to name every device's nodes as ngspice does."""

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    path: str          # ngspice instance path, e.g. xdut.xcore.xq1
    model: str         # npn13G2, rsil, cap_cmim, ...
    nodes: tuple       # flattened node names as ngspice saves them
    params: dict


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_files(paths, root="."):
    """Logical lines of PATHS with .include and .lib followed (relative to ROOT or to the file)."""
    out = []
    seen = set()

    def visit(path):
        path = Path(path)
        if not path.is_absolute() and not path.exists():
            path = Path(root) / path
        path = path.resolve()
        if path in seen or "ihp-sg13g2" in str(path):
            return
        if not path.exists():
            raise NetlistError(f"missing netlist file {path}")
        seen.add(path)
        for line in _logical_lines(path.read_text()):
            match = re.match(r"\.include\s+\"?([^\"\s]+)\"?", line, re.I)
            if match:
                target = Path(match.group(1))
                if not target.is_absolute():
                    local = path.parent / target
                    target = local if local.exists() else Path(root) / target
                visit(target)
            else:
                out.append(line)

    for item in paths:
        visit(item)
    return out


def parse(lines):
    """Split logical lines into subcircuit definitions and top-level instance lines."""
    subckts = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = current
            current = None
            continue
        if keyword.startswith("."):
            continue
        (current[2] if current else top).append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is not closed")
    return subckts, top


def flatten(lines, top_instances=None):
    """Every leaf instance (kit device or element) below the deck's X lines, with ngspice node names."""
    subckts, top = parse(lines)
    devices = []

    def split_instance(words):
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        return positional[:-1], positional[-1].lower(), params

    def walk(words, prefix, netmap):
        name = words[0].lower()
        path = f"{prefix}.{name}" if prefix else name
        if not name.startswith("x"):
            return
        nodes, model, params = split_instance(words)
        mapped = tuple(netmap.get(n.lower(), n.lower()) for n in nodes)
        if model not in subckts:
            devices.append(Device(path, model, mapped, params))
            return
        _, ports, body = subckts[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes for {model} with {len(ports)} ports")
        inner = {port.lower(): mapped[i] for i, port in enumerate(ports)}
        for child in body:
            child_map = dict(inner)
            for node in child[1:]:
                key = node.lower()
                if "=" in key or key in child_map:
                    continue
                child_map[key] = f"{path}.{key}"
            walk(child, path, child_map)

    for words in top:
        if top_instances and words[0].lower() not in top_instances:
            continue
        walk(words, "", {})
    return devices


def hbts(devices):
    return [d for d in devices if d.model == "npn13g2"]
