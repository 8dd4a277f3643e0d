"""SPICE netlist reader: logical lines, includes, subcircuits and the flattened device list."""

import re
from dataclasses import dataclass, field
from pathlib import Path

GROUND = {"0", "gnd"}           # ngspice takes gnd as node 0 at any level
KIT_MARK = "ihp-sg13g2"         # files of the kit are never read

# primitive elements by first letter: number of nodes
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2,
                   "e": 4, "g": 4, "f": 2, "h": 2}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    path: str          # ngspice instance path, e.g. xdut.xcore.xq1
    model: str         # subcircuit of a kit device (npn13g2, rsil, ...) or the element letter
    nodes: tuple       # flattened node names as ngspice saves them
    params: dict
    words: list = field(default_factory=list, repr=False)     # tokens of its line


@dataclass
class Subckt:
    name: str
    pins: list
    start: int                  # index of the .subckt line
    end: int                    # index of its .ends line
    body: list                  # (index, line) of its own lines, nested definitions left out


# LINES

def logical_lines(text):
    """Join '+' continuations; drop blank and '*' lines and inline ';' and ' $ ' comments."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s;|\s\$\s|^;", " " + stripped)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _include_target(line, base):
    argument = line.split(None, 1)[1].strip().strip("'\"")
    path = Path(argument).expanduser()
    return path if path.is_absolute() else base / path


def _expand(lines, base, root, seen, depth):
    """Inline every .include; .lib paths made absolute; .control blocks and .end dropped."""
    if depth > 20:
        raise NetlistError("include nesting deeper than 20: a loop?")
    out = []
    in_control = False
    for line in lines:
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        if low == ".end":
            continue
        if low.startswith((".include", ".inc ")):
            path = _include_target(line, base)
            if not path.is_file() and root is not None:
                path = _include_target(line, Path(root))
            if KIT_MARK in str(path):
                out.append(line)
                continue
            if not path.is_file():
                raise NetlistError(f"included file not found: {path}")
            path = path.resolve()
            if path in seen:
                continue
            seen.add(path)
            out += _expand(logical_lines(path.read_text()), path.parent, root, seen, depth + 1)
            continue
        if low.startswith(".lib ") and len(line.split()) >= 3:
            parts = line.split()
            path = Path(parts[1].strip("'\""))
            if not path.is_absolute():
                path = base / path
            out.append(f".lib {path} {' '.join(parts[2:])}")
            continue
        out.append(line)
    return out


def read_text(text, base_dir="."):
    """Logical lines of deck TEXT with its includes inlined (paths relative to the including file)."""
    return _expand(logical_lines(text), Path(base_dir).resolve(), None, set(), 0)


def read_files(paths, root="."):
    """Logical lines of PATHS with their includes inlined; a relative include is looked up
    beside its file, then under ROOT. Each file is read once."""
    out, seen = [], set()
    for item in paths:
        path = Path(item)
        if not path.is_absolute() and not path.exists():
            path = Path(root) / path
        if not path.is_file():
            raise NetlistError(f"missing netlist file {path}")
        path = path.resolve()
        if path in seen:
            continue
        seen.add(path)
        out += _expand(logical_lines(path.read_text()), path.parent, root, seen, 0)
    return out


# TOKENS AND INSTANCES

def tokens(line):
    """Split a line on blanks, keeping {...} and '...' groups whole."""
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", line)


def instance(line):
    """(name, nodes, subckt, params) of an X line."""
    words = tokens(line)
    plain = [i for i, word in enumerate(words) if "=" not in word and word.lower() != "params:"]
    last = max(plain)
    if last < 1:
        raise NetlistError(f"instance without a subcircuit: {line}")
    params = {}
    for word in words[last + 1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.strip().lower()] = value.strip()
    return words[0].lower(), [w.lower() for w in words[1:last]], words[last].lower(), params


def parse_subckts(lines):
    """Subcircuit definitions of logical lines, by lower-case name; nesting allowed."""
    subckts, stack = {}, []
    for index, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            words = tokens(line)
            if len(words) < 2:
                raise NetlistError(f".subckt without a name at line {index}")
            pins = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            stack.append(Subckt(words[1].lower(), pins, index, -1, []))
        elif low.startswith(".ends"):
            if not stack:
                raise NetlistError(f".ends without .subckt at line {index}")
            sub = stack.pop()
            sub.end = index
            if sub.name in subckts:
                raise NetlistError(f"subcircuit {sub.name} defined twice")
            subckts[sub.name] = sub
        elif stack:
            stack[-1].body.append((index, line))
    if stack:
        raise NetlistError(f"subcircuit {stack[-1].name} is not closed")
    return subckts


def top_level(lines):
    """(index, line) of the lines outside every subcircuit."""
    depth, out = 0, []
    for index, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            out.append((index, line))
    return out


def global_nodes(lines):
    nodes = set(GROUND)
    for line in lines:
        if line.lower().startswith(".global"):
            nodes.update(w.lower() for w in line.split()[1:])
    return nodes


# FLATTENING

def flatten(lines, top_instances=None):
    """Every leaf below the top level, named as ngspice names it: kit devices (X lines of a
    subcircuit the deck does not define) and primitive elements (model = element letter).

    Each device carries its line index in LINES as params['__line'] for editors of the deck."""
    subckts = parse_subckts(lines)
    globs = global_nodes(lines)
    devices = []

    def node_name(node, mapping, prefix):
        if node in mapping:
            return mapping[node]
        if node in globs:
            return "0" if node in GROUND else node
        return f"{prefix}.{node}" if prefix else node

    def walk(index, line, prefix, mapping, depth):
        if depth > 50:
            raise NetlistError("subcircuit nesting deeper than 50: a loop?")
        words = tokens(line)
        name = words[0].lower()
        letter = name[0]
        path = f"{prefix}.{name}" if prefix else name
        if letter == "x":
            inst, nodes, model, params = instance(line)
            flat = [node_name(n, mapping, prefix) for n in nodes]
            if model not in subckts:
                params["__line"] = index
                devices.append(Device(path, model, tuple(flat), params, words))
                return
            sub = subckts[model]
            if len(sub.pins) != len(nodes):
                raise NetlistError(f"{path}: {len(nodes)} nodes for {model} with {len(sub.pins)} pins")
            inner = dict(zip(sub.pins, flat))
            for child_index, child in sub.body:
                if not child.startswith("."):
                    walk(child_index, child, path, inner, depth + 1)
            return
        count = PRIMITIVE_NODES.get(letter, 0)
        if len(words) < count + 1:
            raise NetlistError(f"{path}: {letter} element needs {count} nodes: {line}")
        flat = tuple(node_name(w.lower(), mapping, prefix) for w in words[1:count + 1])
        devices.append(Device(path, letter, flat, {"__line": index}, words))

    for index, line in top_level(lines):
        if line.startswith("."):
            continue
        if top_instances and tokens(line)[0].lower() not in top_instances:
            continue
        walk(index, line, "", {}, 0)
    return devices


def hbts(devices):
    return [d for d in devices if d.model == "npn13g2"]


# EDITING

def set_parameters(text, changes):
    """Netlist TEXT with instance parameters replaced: CHANGES maps an instance name to
    {parameter: new value}. Every instance must appear exactly once and already carry each
    parameter, on its line or its continuation lines."""
    lines = text.splitlines(keepends=True)
    for name, values in changes.items():
        starts = [index for index, line in enumerate(lines)
                  if line.strip() and line.split()[0].lower() == name.lower()]
        if len(starts) != 1:
            raise NetlistError(f"instance {name} found {len(starts)} times, not once")
        span = [starts[0]]
        while span[-1] + 1 < len(lines) and lines[span[-1] + 1].lstrip().startswith("+"):
            span.append(span[-1] + 1)
        for parameter, value in values.items():
            pattern = re.compile(rf"(?<=\s){re.escape(parameter)}\s*=\s*(\{{[^}}]*\}}|'[^']*'|[^\s{{}}']+)", re.I)
            hits = [index for index in span if pattern.search(lines[index])]
            if len(hits) != 1 or len(pattern.findall(lines[hits[0]])) != 1:
                raise NetlistError(f"instance {name} carries no single {parameter}=")
            lines[hits[0]] = pattern.sub(f"{parameter}={value}", lines[hits[0]])
    return "".join(lines)
