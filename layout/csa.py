# Charge amplifier layout: SG13_dev PCells in rows above and below one routing channel, where
# each net has one Metal3 track. Every terminal drops a straight stub to its track, on Metal2 from
# above and on Metal4 from below, so the two sides never cross. Sizes and nets are read from
# circuits/csa.spice; where each device goes is the data below.

import math
import os
import re
from collections import defaultdict, namedtuple

import klayout.db as db

SCHEMATIC = "circuits/csa.spice"
GDS = "build/layout/csa.gds"

TAP, DUMMY, TURNED = "tap", "dummy", "turned"

# pMOS above the channel, left to right: (bulk, devices). A device is a name, (name, fingers) for
# part of a larger one, (name, TURNED) for a long device drawn on its side, TAP for a tap column
# inside the ring, or (DUMMY, name) for one finger like that device's with every terminal on the bulk.
# The reset array gives each device a well of its own, since MFR's bulk is not out.
RESET_ARRAY = [DUMMY, "XMPZ1", "XMPZ2", "XMPZ3", "XMPZ4", "XMPZ5", "XMF",
               "XMFR", "XMPZ6", "XMPZ7", "XMPZ8", "XMPZ9", "XMPZ10", DUMMY]
ABOVE = [
    *[("vdd", [(DUMMY, "XMF", TURNED)]) if name == DUMMY else (None, [(name, TURNED)]) for name in RESET_ARRAY],
    ("out", ["XMSF"]),
    ("vdd", ["XMSFD", "XMSFS"]),
    ("vdd_in", [(DUMMY, "XM1"), ("XM1", 15), TAP, ("XM1", 15), "XM1R", ("XM1", 15), TAP, ("XM1", 15), (DUMMY, "XM1")]),
    ("vdd_in", ["XMCASD", "XMDR", (DUMMY, "XMD"), "XMD", (DUMMY, "XMD")]),
    ("vdd", ["XMC", "XMSB", "XMBD", "XMBL", "XMLB", "XMBM1", "XMBM2", "XMBO", "XMRD", "XMRSH", "XMRT"]),
]
CAPS_ABOVE = ["XCTEST", "XCF", "XCPZ", "XCVGF", "XCCOMP", "XCBC", "XCFR", "XCFC"]

# Right of the pMOS, facing the channel too: resistor chains, each named by its first piece.
CHAINS = ["XRBZ", "XRSHIFT", "XRFR1", "XRCAS", "XRFD1", "XRLD", "XRFL1", "XRSR", "XRSF1", "XRL", "XRSINK1"]
# Below the channel: nMOS from NMOS_AT (MSINK under MD), and capacitors below them.
NMOS_AT = 120.0
BELOW = [
    ("vss", ["XMRN1", "XMRN2", "XMBT", "XMBP", "XMBN", "XMBOS", "XMCASS", "XMLR2", "XMLR",
             "XMRS", "XMLD", "XMSR", "XML", "XMLC", "XMSINK"]),
]
CAPS_BELOW = ["XCSF", "XCFL", "XCFD", "XCBL"]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.text": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
POWER = {"vss", "vdd", "vdd_in"}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("csa")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


# schematic

Device = namedtuple("Device", "name nodes model sizes")


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[munpf]?)", text.lower())
    return float(match[1]) * {"": 1e6, "m": 1e3, "u": 1, "n": 1e-3, "p": 1e-6, "f": 1e-9, "meg": 1e12}[match[2]]


def read_schematic(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(r"(?ims)^\.subckt\s+csa\s+([^\n]*)\n(.*?)^\.ends", text)
    devices = {}
    for line in body[2].split("\n"):
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*.":
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        sizes = {key: (int(value) if key == "ng" else number(value)) for key, value in values.items() if key in ("w", "l", "ng")}
        devices[words[0].upper()] = Device(words[0].upper(), nodes[:-1], nodes[-1].lower(), sizes)
    return body[1].lower().split(), devices


PORTS, DEVICES = read_schematic(SCHEMATIC)
WIRE_LOADS = [name for name, device in DEVICES.items() if device.model == "cparasitic"]
drawn = set()


# drawing helpers

def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


pcells = {}


def pcell(cell, name, trans, **params):
    """Place one SG13_dev PCell; each variant is drawn once."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
        assert pcells[key] is not None, key
    cell.insert(db.DCellInstArray(pcells[key].cell_index(), trans))


def um(value):
    return f"{round(value, 4):g}u"


def stack(cell, x, y, lower, upper):
    """Vias from METALS[lower] up to METALS[upper] at one point, with a pad on each metal between."""
    for level in range(lower, upper):
        square(cell, CUTS[level], x, y, 0.42 if level == 4 else 0.19)
        if level > lower:
            square(cell, METALS[level], x, y, 0.8 if level == 4 else 0.4)
    if lower == 0 and upper > 0:
        square(cell, "Metal1", x, y, 0.21, 0.29)


def contacts(cell, x1, y1, x2, y2, pitch=0.5, margin=0.3):
    """Cont squares along the middle of a bar, margin from its ends."""
    along_x = x2 - x1 > y2 - y1
    length = (x2 - x1) if along_x else (y2 - y1)
    count = max(1, int((length - 0.16 - 2 * margin) / pitch) + 1)
    start = (length - (count - 1) * pitch) / 2
    for n in range(count):
        offset = start + n * pitch
        x, y = (x1 + offset, (y1 + y2) / 2) if along_x else ((x1 + x2) / 2, y1 + offset)
        square(cell, "Cont", snap(x), snap(y), 0.16)


# MOS

def mos(cell, x, y, device, fingers=None, turned=False, dummy=None):
    """One MOS PCell, its Activ's lower left corner at (x, y), gate bar below (or gate tab at the side
    when turned). A dummy takes the device's finger and puts every terminal on the net dummy.
    Returns (width, height, terminals as (x, y, net) on Metal1)."""
    drain, gate, source, _ = [dummy] * 4 if dummy else device.nodes
    w, l, ng = device.sizes["w"], device.sizes["l"], device.sizes.get("ng", 1)
    finger = snap(w / ng)
    ng = 1 if dummy else fingers or ng
    kind = "pmosHV" if "pmos" in device.model else "nmosHV"
    if not dummy:
        drawn.add(device.name)
    pitch = snap(l + 0.38)
    length = snap(ng * pitch + 0.3)
    if turned:
        assert ng == 1
        pcell(cell, kind, db.DTrans(1, False, x + finger, y), w=um(finger), l=um(l), ng=1)
        rect(cell, "GatPoly", x + finger - 0.1, y + 0.34, x + finger + 0.62, y + 0.74)
        square(cell, "Cont", x + finger + 0.38, y + 0.54, 0.16)
        rect(cell, "Metal1", x + finger + 0.25, y + 0.34, x + finger + 0.51, y + 0.74)
        terminals = [(snap(x + finger * 0.25), y + 0.15, source), (snap(x + finger * 0.7), y + length - 0.15, drain),
                     (x + finger + 0.38, y + 0.54, gate)]
        return finger + 0.62, length, terminals
    pcell(cell, kind, db.DTrans(x, y), w=um(finger * ng), l=um(l), ng=ng)
    for n in range(ng):
        left = x + 0.34 + n * pitch
        rect(cell, "GatPoly", left, y - 0.3, left + l, y - 0.18)
        square(cell, "Cont", snap(left + l / 2), y - 0.47, 0.16)
    rect(cell, "GatPoly", x + 0.34, y - 0.64, x + 0.34 + (ng - 1) * pitch + l, y - 0.3)
    rect(cell, "Metal1", min(x + 0.34, snap(x + 0.34 + l / 2) - 0.2), y - 0.6,
         max(x + 0.34 + (ng - 1) * pitch + l, snap(x + 0.34 + l / 2) + 0.2), y - 0.34)
    terminals = [(x + 0.15 + n * pitch, y + 0.2, source if n % 2 == 0 else drain) for n in range(ng + 1)]
    terminals.append((snap(x + 0.34 + l / 2), y - 0.47, gate))
    return length, finger, terminals


def ring(cell, x1, y1, x2, y2, kind):
    """Tap ring: Activ with contacts under Metal1, 0.4 um wide, outer edge on the box."""
    for box in ((x1, y1, x2, y1 + 0.4), (x1, y2 - 0.4, x2, y2), (x1, y1, x1 + 0.4, y2), (x2 - 0.4, y1, x2, y2)):
        rect(cell, "Activ", *box)
        rect(cell, "Metal1", *box)
        contacts(cell, *box, margin=0.7)
    if kind == "n":
        rect(cell, "pSD", x1 - 0.18, y1 - 0.18, x2 + 0.18, y1 + 0.58)
        rect(cell, "pSD", x1 - 0.18, y2 - 0.58, x2 + 0.18, y2 + 0.18)
        rect(cell, "pSD", x1 - 0.18, y1 - 0.18, x1 + 0.58, y2 + 0.18)
        rect(cell, "pSD", x2 - 0.58, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def column(cell, x, y1, y2, kind):
    rect(cell, "Activ", x, y1, x + 0.4, y2)
    rect(cell, "Metal1", x, y1, x + 0.4, y2)
    contacts(cell, x, y1, x + 0.4, y2, margin=0.7)
    if kind == "n":
        rect(cell, "pSD", x - 0.18, y1, x + 0.58, y2)


def block(name, bulk, entries):
    """A row of MOS devices in one tap ring. Local frame: the ring's lower edge on y = 0, terminals below the devices."""
    cell = layout.create_cell(name)
    entries = [(entry,) if isinstance(entry, str) else entry for entry in entries]
    named = [DEVICES[entry[1] if entry[0] == DUMMY else entry[0]] for entry in entries if entry[0] != TAP]
    kind = "p" if "pmos" in named[0].model else "n"
    bulk = bulk or named[0].nodes[3]
    base, x, height, terminals, columns = 2.6, 1.6, 0.0, [], []
    for entry in entries:
        if entry[0] == TAP:
            columns.append(x)
            x = snap(x + 0.4 + 1.2)
            continue
        turned = TURNED in entry
        if entry[0] == DUMMY:
            width, tall, found = mos(cell, x, base, DEVICES[entry[1]], turned=turned, dummy=bulk)
        else:
            device = DEVICES[entry[0]]
            assert device.nodes[3] == bulk, f"{device.name} has its bulk on {device.nodes[3]}, not {bulk}"
            fingers = entry[1] if len(entry) > 1 and isinstance(entry[1], int) else None
            width, tall, found = mos(cell, x, base, device, fingers=fingers, turned=turned)
        terminals += found
        height = max(height, tall)
        x = snap(x + width + 1.0)
    right, top_edge = snap(x + 0.6), snap(base + height + 1.6)
    ring(cell, 0, 0, right, top_edge, kind)
    for at in columns:
        column(cell, at, 0.2, top_edge - 0.2, kind)
    guard = 0.62 if kind == "p" else 0.3
    rect(cell, "ThickGateOx", -guard, -guard, right + guard, top_edge + guard)
    if kind == "p":
        rect(cell, "NWell", -0.62, -0.62, right + 0.62, top_edge + 0.62)
    terminals.append((0.6, 0.2, bulk if kind == "p" else "vss"))
    return cell, right, top_edge, terminals


# resistors and capacitors

def chains():
    """Resistor chains: pieces joined through nodes that only they use. {first piece: (pieces, ends, w, total l)}"""
    resistors = {name: d for name, d in DEVICES.items() if d.model == "rppd"}
    uses = defaultdict(list)
    for name, device in DEVICES.items():
        for node in (device.nodes[:2] if device.model == "rppd" else device.nodes):
            uses[node].append(name)
    inner = {node for node, names in uses.items()
             if len(names) == 2 and all(n in resistors for n in names) and node not in PORTS
             and resistors[names[0]].sizes["w"] == resistors[names[1]].sizes["w"]}
    found, seen = {}, set()
    for name in resistors:
        if name in seen:
            continue
        pieces, frontier = [name], [name]
        while frontier:
            for node in resistors[frontier.pop()].nodes[:2]:
                if node in inner:
                    for other in uses[node]:
                        if other not in pieces:
                            pieces.append(other)
                            frontier.append(other)
        seen.update(pieces)
        ends = [node for piece in pieces for node in resistors[piece].nodes[:2] if node not in inner]
        first = min(pieces, key=lambda p: (len(p), p))
        found[first] = (pieces, ends, resistors[name].sizes["w"], sum(resistors[p].sizes["l"] for p in pieces))
    return found


def resistor_field(names):
    """Each chain as one rppd PCell of an even number of straight segments, both ends below."""
    cell = layout.create_cell("resistors")
    every, x, terminals, height = chains(), 0.0, [], 0.0
    for name in names:
        pieces, ends, w, total = every[name]
        segments = max(2, 2 * math.ceil(total / 200 / 2))
        length = snap(total / segments)
        spacing = snap(w + 1.0)
        pcell(cell, "rppd", db.DTrans(x, 0.7), w=um(w), l=um(length), b=0,
              NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=um(spacing))
        terminals += [(snap(x + w / 2), 0.7 - 0.28, ends[0]), (snap(x + (segments - 1) * spacing + w / 2), 0.7 - 0.28, ends[1])]
        drawn.update(pieces)
        height = max(height, length + 1.4)
        x = snap(x + (segments - 1) * spacing + w + 2.0)
    return cell, x, height, terminals


def capacitor(name):
    """A cap_cmim of n by n equal units (MIM.g allows 5625 um2 a device) between two whole plates."""
    device = DEVICES[name]
    drawn.add(name)
    w, l = device.sizes["w"], device.sizes["l"]
    n = max(1, math.ceil(math.sqrt(w * l / 5000)))
    uw, ul = snap(w / n), snap(l / n)
    pitch_x, pitch_y = uw + 1.2, ul + 1.2
    cell = layout.create_cell(name.lower())
    for i in range(n):
        for j in range(n):
            pcell(cell, "cmim", db.DTrans(0.6 + i * pitch_x, 0.6 + j * pitch_y), w=um(uw), l=um(ul))
    width, height = snap(0.6 + (n - 1) * pitch_x + uw + 0.6), snap(0.6 + (n - 1) * pitch_y + ul + 0.6)
    # one plate on each metal; TopMetal1 keeps 0.6 um from every MIM edge it does not cover (MIM.e)
    rect(cell, "Metal5", 0, 0, width, height)
    rect(cell, "TopMetal1", 0, 0, width, height)
    plate, bottom = device.nodes[0], device.nodes[1]
    return cell, width, height, (0.6 + uw / 2, plate), (width - 1.2, bottom)


# placement

landings = defaultdict(list)  # net: [(x, y, stub metal)]
VIA_ROW = 2.0  # channel edge to the capacitor leads' vias
GAP = 4.0  # channel edge to the device rows


def land(x, y, net, side):
    landings[net].append((x, y, 1 if side > 0 else 3))


def free_x(wanted, taken, low, high):
    """The x nearest wanted, within [low, high], at least 0.8 um from every x taken."""
    for step in range(0, 4000):
        for x in (wanted + step * 0.05, wanted - step * 0.05):
            x = snap(x)
            if low <= x <= high and all(abs(x - t) >= 0.8 for t in taken):
                return x
    raise ValueError(f"no free x near {wanted}")


# the MOS rows and the resistor field face the channel; capacitors lie beyond the MOS rows
parts = []  # (side, cell, x, height, terminals in the cell's frame)
x = 0.0
for n, (bulk, entries) in enumerate(ABOVE):
    cell, width, height, terminals = block(f"pmos{n}", bulk, entries)
    parts.append((+1, cell, x, height, terminals))
    x = snap(x + width + 3.5)
cell, width, height, terminals = resistor_field(CHAINS)
parts.append((+1, cell, x, height, terminals))
resistors_at = x
x = NMOS_AT
for n, (bulk, entries) in enumerate(BELOW):
    cell, width, height, terminals = block(f"nmos{n}", bulk, entries)
    parts.append((-1, cell, x, height, terminals))
    x = snap(x + width + 3.5)
caps = [(+1, capacitor(name)) for name in CAPS_ABOVE] + [(-1, capacitor(name)) for name in CAPS_BELOW]
unplaced = set(DEVICES) - drawn - set(WIRE_LOADS)
assert not unplaced, f"devices with no place: {sorted(unplaced)}"

# capacitor leads, clear of the stubs that cross their via row
taken = {side: [x0 + x for s, _, x0, _, terminals in parts if s == side for x, _, _ in terminals] for side in (+1, -1)}
leads, ends = [], {+1: 0.0, -1: 0.0}
for side, (cell, width, height, (x_top, net_top), (x_bottom, net_bottom)) in caps:
    x = ends[side]
    a = free_x(x + x_top, taken[side], x + 1.0, x + width - 1.0)
    b = free_x(x + x_bottom, taken[side] + [a, a - 1.2, a + 1.2], x + 0.6, x + width - 0.6)
    taken[side] += [a, b]
    leads.append((side, cell, x, [(a, 5, net_top), (b, 4, net_bottom)]))
    ends[side] = snap(x + width + 3.0)
assert ends[+1] < resistors_at, "the capacitors above reach over the resistors"

# channel: one Metal3 track a net, power below and above the rest
xs = defaultdict(list)
for _, _, x0, _, terminals in parts:
    for x, _, net in terminals:
        xs[net].append(x0 + x)
for *_, found in leads:
    for x, _, net in found:
        xs[net].append(x)
# The input's track runs last among the signals, next to the power tracks and 3 um clear of the
# others, because 0.5 um spacing along the channel put 25 fF between in and out, 8 % of CF.
# vdd_in's track is the one beside it: beside vdd, the 25 fF between the two turned vdd ripple
# into input charge.
order = sorted(xs, key=lambda net: (net != "vss", net in POWER, net == "in", net != "vdd_in", min(xs[net])))
tracks, y = {}, 1.0
for net in order:
    width = 2.0 if net in POWER else 0.3
    if net == "in":
        y = snap(y + 3.0)
    tracks[net] = (snap(y + width / 2), width)
    y = snap(y + width + 0.5)
channel = snap(y + 0.5)
left = min(min(v) for v in xs.values()) - 1.0

# parts and their stubs
rows = {side: max(height for s, cell, _, height, _ in parts if s == side and cell.name != "resistors") for side in (+1, -1)}
for side, cell, x0, height, terminals in parts:
    y0 = channel + GAP if side > 0 else -GAP
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, side < 0, x0, y0)))
    for x, y, net in terminals:
        stack(top, x0 + x, y0 + side * y, 0, 1 if side > 0 else 3)
        land(x0 + x, y0 + side * y, net, side)
for side, cell, x0, found in leads:
    edge = channel + GAP + rows[side] + 4.0 if side > 0 else -GAP - rows[side] - 4.0
    via = channel + VIA_ROW if side > 0 else -VIA_ROW
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, side < 0, x0, edge)))
    for x, metal, net in found:
        half = 1.0 if metal == 5 else 0.5
        rect(top, METALS[metal], x - half, via - side * 0.7, x + half, edge + side * 0.1)
        stack(top, x, via, 1 if side > 0 else 3, metal)
        land(x, via, net, side)

# tracks, stubs and labels
for net, points in landings.items():
    y, width = tracks[net]
    low, high = min(x for x, _, _ in points), max(x for x, _, _ in points)
    if net in PORTS:
        low = left
    rect(top, "Metal3", low - 0.3, y - width / 2, high + 0.3, y + width / 2)
    for x, y_from, metal in points:
        name = METALS[metal]
        end = y_from + (0.145 if y_from > y else -0.145)
        rect(top, name, x - 0.105, y - 0.145 if y_from > y else y + 0.145, x + 0.105, end)
        square(top, CUTS[1] if metal == 1 else CUTS[2], x, y, 0.19)
for net in PORTS:
    assert net in tracks, f"port {net} has no track"
    y, _ = tracks[net]
    top.shapes(layer["Metal3.text"]).insert(db.DText(net, db.DTrans(left, y)))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
box = top.dbbox()
print(f"csa: {box.width():.1f} x {box.height():.1f} um, {len(drawn)} devices, wire loads left out: {' '.join(WIRE_LOADS)}")
