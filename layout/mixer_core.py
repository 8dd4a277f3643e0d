import math

import pya

# PLACEMENT
# Rows from top to bottom, each listed left to right and symmetric about x = 0.
# A device right of the axis is drawn mirrored. TAP is a substrate tie to the HBTs' bulk net.
ROWS = [
    ["XCCAS", "XCL1", "XRL1", "XRL2", "XCL2", "XCDUMP"],
    ["XQ7A", "XQ10A", "XQ7B", "XQ10B", "XQ7C", "XQ10C", "XQ9C", "XQ8C", "XQ9B", "XQ8B", "XQ9A", "XQ8A"],
    ["XQ11A", "XQ14A", "XQ11B", "XQ14B", "XQ11C", "XQ12C", "XQ13B", "XQ12B", "XQ13A", "XQ12A"],
    ["XQ14C", "XQ11D", "XQ14D", "XQ11E", "XQ14E", "XQ13E", "XQ12E", "XQ13D", "XQ12D", "XQ13C"],
    ["XQ3", "XQ5"],                 # cross-quad: pairs Q3 Q4 and Q5 Q6 on the diagonals
    ["XQ6", "TAP", "XQ4"],
    ["XRE3", "XRE6", "XRE4", "XRE5"],
    ["XREL1", "XQ1", "TAP", "XQ2", "XREL2"],
    ["XQT1"],                       # LO tails on the axis, under the common node
    ["XRT1", "XQT2", "XRT2"],
    ["XCRF1", "XCS1", "XCS2", "XCRF2"],
    ["XCLO1", "XRBL1", "XRB1", "XRB2", "XRBL2", "XCLO2"],
]

DBU = 0.001
GAP = 1.5              # between devices in a row
EDGE = (1.0, 2.0)      # row edge to its first track, without and with capacitors in the row
SPLIT = (1.6, 3.0)     # between the two rows' tracks in one channel
PITCH = 1.2            # Metal3 tracks
TRACK = 0.6
TRUNK_PITCH = 1.4      # Metal4 trunks
STUB = 0.4
SEGMENT_MAX = 48.0     # longest straight rsil segment; every further segment adds two heads to its simulated R

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
          "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0)}
CUTS = {"M1": ("V1", 0.19, 0.29, 0.05), "M2": ("V2", 0.19, 0.29, 0.05), "M3": ("V3", 0.19, 0.29, 0.05),
        "M4": ("V4", 0.19, 0.29, 0.05), "M5": ("TV1", 0.42, 0.42, 0.42)}   # cut, size, space, enclosure

# NETLIST
def value(text):
    return float(text.replace("u", "e-6"))


def read_netlist(path):
    lines = open(path).read().replace("\n+", " ").splitlines()
    ports, devices = [], {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            params = dict(word.split("=") for word in words if "=" in word)
            names = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = {"model": names[-1], "nets": names[:-1], "params": params}
    return ports, devices


ports, devices = read_netlist(netlist)         # netlist, gds and png are given with klayout -rd
bulk = next(device["nets"][3] for device in devices.values() if device["model"] == "npn13G2")
placed = [name for row in ROWS for name in row if name != "TAP"]
missing = set(devices) - set(placed)
unknown = set(placed) - set(devices)
if missing or unknown:
    raise RuntimeError(f"rows and netlist differ: not placed {sorted(missing)}, not in netlist {sorted(unknown)}")

layout = pya.Layout()
layout.dbu = DBU
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(number):
    return round(number / 0.005) * 0.005


def microns(number):
    return f"{number * 1e6:.4f}u"


def pin_boxes(cell, number):
    index = layout.find_layer(number[0], number[1])
    return sorted((shape.bbox().to_dtype(DBU) for shape in cell.each_shape(index)),
                  key=lambda box: (box.center().y, box.center().x))


# DEVICES
# Each terminal is (net, metal, box in the cell, side, where the stub leaves the box).
def make_device(name):
    if name == "TAP":
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
        return cell, [(bulk, "M1", pin_boxes(cell, (8, 2))[0], "up", "center")]
    device = devices[name]
    model, nets, params = device["model"], device["nets"], device["params"]

    if model == "npn13G2":
        settings = {"Nx": int(params.get("Nx", 1))}
        settings.update({key: microns(value(params[key])) for key in ("le", "we") if key in params})
        cell = layout.create_cell("npn13G2", "SG13_dev", settings)
        base, collector = pin_boxes(cell, (8, 2))
        emitter = pin_boxes(cell, (10, 0))[0]
        return cell, [(nets[0], "M1", collector, "up", "center"), (nets[1], "M1", base, "down", "end"),
                      (nets[2], "M2", emitter, "down", "center")]

    if model == "rsil":
        width, length = value(params["w"]) * 1e6, value(params["l"]) * 1e6
        segments = math.ceil(length / SEGMENT_MAX)
        cell = layout.create_cell("rsil", "SG13_dev", {
            "w": microns(width * 1e-6), "l": microns(round(length / segments / 0.005) * 0.005e-6),
            "NumberOfSegments": segments, "SegmentSpacing": microns((width + 1.0) * 1e-6)})
        heads = pin_boxes(cell, (8, 2))
        lower = [box for box in heads if box.center().y < 0]
        upper = [box for box in heads if box.center().y > 0]
        last = (lower[-1], "down") if segments % 2 == 0 else (upper[-1], "up")
        return cell, [(nets[0], "M1", lower[0], "down", "center"), (nets[1], "M1", last[0], last[1], "center")]

    if model == "cap_cmim":
        cell = layout.create_cell("cmim", "SG13_dev", {"w": microns(value(params["w"])),
                                                       "l": microns(value(params["l"]))})
        return cell, [(nets[0], "TM1", pin_boxes(cell, (126, 0))[0], "up", "center"),
                      (nets[1], "M5", pin_boxes(cell, (67, 0))[0], "down", "center")]

    raise RuntimeError(f"{name}: no layout for model {model}")


# DRAWING
def box(metal, left, bottom, right, upper):
    top.shapes(layer[metal]).insert(pya.DBox(left, bottom, right, upper))


def stack(x, y, low, high, size):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        pad = 2.0 if metal == "TM1" or (metal == "M5" and "TM1" in levels) else size
        box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for metal in levels[:-1]:
        cut, side, space, enclosure = CUTS[metal]
        room = 2.0 if cut == "TV1" else size
        count = max(1, int((room - 2 * enclosure + space) / (side + space) + 1e-6))
        for column in range(count):
            for row in range(count):
                cx = x + (column - (count - 1) / 2) * (side + space)
                cy = y + (row - (count - 1) / 2) * (side + space)
                top.shapes(layer[cut]).insert(pya.DBox(cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2))


# ROWS
made = [[make_device(name) for name in row] for row in ROWS]
# capacitor stubs end in 2 um TopMetal1 and Metal5 pads, which need the wider channel
wide = [any(name != "TAP" and devices[name]["model"] == "cap_cmim" for name in row) for row in ROWS]
nets_on = [{side: sorted({t[0] for _, terminals in row for t in terminals if t[3] == side})
            for side in ("up", "down")} for row in made]

tracks = {}       # (row, side, net) -> y
stubs = []        # (net, metal, x, y at the pin, track)
cursor = 0.0
for index, (row, row_made) in enumerate(zip(ROWS, made)):
    edge = EDGE[wide[index]]
    if index:
        cursor -= SPLIT[wide[index] or wide[index - 1]] + PITCH * max(len(nets_on[index]["up"]) - 1, 0) + edge
    for number, net in enumerate(nets_on[index]["up"]):
        tracks[(index, "up", net)] = cursor + edge + PITCH * (len(nets_on[index]["up"]) - 1 - number)
    widths = [cell.dbbox().width() for cell, _ in row_made]
    height = snap(max(cell.dbbox().height() for cell, _ in row_made))
    middle = cursor - height / 2
    x = snap(-(sum(widths) + GAP * (len(row) - 1)) / 2)
    for (cell, terminals), width in zip(row_made, widths):
        frame = cell.dbbox()
        mirrored = x + width / 2 > 1e-6
        dx = snap(x + frame.right if mirrored else x - frame.left)
        shift = pya.DCplxTrans(1, 180 if mirrored else 0, mirrored, dx, snap(middle - frame.center().y))
        top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        for net, metal, pin, side, where in terminals:
            pin = shift * pin
            stub_x = pin.center().x
            if where == "end":
                stub_x = pin.right - 0.3 if mirrored else pin.left + 0.3
            stub_y = {"M1": pin.top - 0.105 if side == "up" else pin.bottom + 0.105,
                      "M2": pin.center().y}.get(metal, pin.top if side == "up" else pin.bottom)
            stubs.append((net, metal, snap(stub_x), stub_y, (index, side, net)))
        x += width + GAP
    cursor -= height
    for number, net in enumerate(nets_on[index]["down"]):
        tracks[(index, "down", net)] = cursor - edge - PITCH * number
    cursor -= edge + PITCH * max(len(nets_on[index]["down"]) - 1, 0)


# STUBS
for net, metal, x, y, key in stubs:
    level = tracks[key]
    if metal in ("M1", "M2"):
        # the cut sits at the pin's far edge, so the stub clears a neighbouring Metal2 pin by 0.21 um
        box("M2", x - STUB / 2, min(y, level) - 0.145, x + STUB / 2, max(y, level) + 0.145)
        if metal == "M1":
            top.shapes(layer["V1"]).insert(pya.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        stack(x, level, "M2", "M3", STUB)
    else:
        width = 2.0 if metal == "TM1" else 1.0
        inward = 1.0 if level < y else -1.0
        box(metal, x - width / 2, min(y + inward, level), x + width / 2, max(y + inward, level))
        stack(x, level, "M3", metal, 1.0)

# TRUNKS
# One vertical Metal4 trunk joins every track of a net, as near its stubs' mean x as is free.
pads = [(x, tracks[key]) for _, metal, x, _, key in stubs if metal in ("M5", "TM1")]
trunks = {}
spread = {}
for (index, side, net), y in tracks.items():
    spread.setdefault(net, []).append(y)
centre = {net: sum(s[2] for s in stubs if s[0] == net) / sum(1 for s in stubs if s[0] == net) for net in spread}
for net in sorted((net for net in spread if len(spread[net]) > 1), key=lambda net: (abs(centre[net]), net)):
    low, high = min(spread[net]), max(spread[net])
    start = snap(centre[net])
    direction = 1 if start >= 0 else -1
    for step in range(400):
        x = start + (step + 1) // 2 * (1 if step % 2 else -1) * direction * TRUNK_PITCH
        clash = any(abs(x - other) < TRUNK_PITCH - 1e-6 and low < top_y + 1 and bottom_y - 1 < high
                    for other, bottom_y, top_y in trunks.values())
        clash = clash or any(abs(x - px) < 1.3 and low - 1 < py < high + 1 for px, py in pads)
        if not clash:
            break
    trunks[net] = (x, low, high)
    box("M4", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
    for y in spread[net]:
        stack(x, y, "M3", "M4", TRACK)

# TRACKS
for key, y in tracks.items():
    xs = [s[2] for s in stubs if s[4] == key]
    if key[2] in trunks:
        xs.append(trunks[key[2]][0])
    box("M3", min(xs) - 0.5, y - TRACK / 2, max(xs) + 0.5, y + TRACK / 2)

# LABELS
# Inner nets get a plain label too, so that benches can probe them (tail1, lobase1) under a layout fault.
for net in sorted({key[2] for key in tracks}):
    key = min(key for key in tracks if key[2] == net)
    x = min(s[2] for s in stubs if s[4] == key)
    y = tracks[key]
    top.shapes(layout.layer(30, 25)).insert(pya.DText(net, x, y))
    if net in ports:
        top.shapes(layout.layer(30, 2)).insert(pya.DBox(x - 0.3, y - TRACK / 2, x + 0.3, y + TRACK / 2))
        top.shapes(layout.layer(30, 2)).insert(pya.DText(net, x, y))

# OUTPUT
layout.write(gds)
frame = top.dbbox()
print(f"mixer_core: {frame.width():.1f} x {frame.height():.1f} um")

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 900, int(900 * frame.height() / frame.width()))
