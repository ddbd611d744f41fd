# Layout of ldo_core, drawn from the SG13G2 PCells: klayout -zz -r layout/ldo_core.py
import math
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1] if "__file__" in globals() else Path.cwd()
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
OUTPUT = ROOT / "build/layout/ldo_core.gds"
CORE = ROOT / "spice/ldo_core.spice"
BLOCKS = {"ldo_bgea": ROOT / "build/xschem/ldo_bgea.spice", "ldo_buffer": ROOT / "build/xschem/ldo_buffer.spice"}

# Matched groups, by instance and device name: (block, outer, centre) and (block, left, right)
ARRAY = ("xbgea", r"Q1_\d+", r"Q2_\d+")
LADDER = ("xbgea", r"R1_\d+", r"R2_\d+")
PAIRS = [("xbgea", "MP1", "MP2"), ("xbgea", "MC1", "MC2")]
GROUND = "GND"

# High-impedance nets, in this order. MOS devices on them go into the same strips, each takes the lowest lane
# of its channels with an empty lane above, and its spine keeps the slots beside it empty.
QUIET = ("EAOUT", "PB")

# A longer resistor is drawn as equal bars in series, which LVS merges back into one
LONGEST_BAR = 50.0
STRIP_WIDTH = 45.0
TALLEST_ASPECT = 2.0
LATCHUP_REACH = 20.0

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
          "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "label": (50, 25)}
TRACK = 0.24
PITCH = 0.48
WIRE = 0.2
VIA = 0.19


def snap(value):
    return round(value / 0.005) * 0.005


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text.strip())
    number = float(match[1])
    return number * scale[match[2]] if match[2] else number * 1e6


# Netlists

def subcircuits(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current["elements"].append(words)
    return found


def devices():
    core = subcircuits(CORE)["ldo_core"]
    found = []
    for words in core["elements"]:
        instance, nets, block = words[0].lower(), words[1:-1], words[-1]
        part = subcircuits(BLOCKS[block])[block]
        outer = dict(zip(part["ports"], nets))
        for element in part["elements"]:
            plain = [word for word in element[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in element[1:] if "=" in word)
            model = plain[-1]
            if model == "cparasitic":
                continue
            for copy in range(int(values.pop("m", "1"))):
                found.append({"block": instance, "name": element[0][1:] + (f"#{copy}" if copy else ""), "model": model,
                              "values": values, "nets": [outer.get(net, f"{instance}/{net}") for net in plain[:-1]]})
    return found


# Drawing primitives

class Item:
    def __init__(self, width=0.0, height=0.0):
        self.width, self.height = width, height
        self.cells, self.boxes, self.pins = [], [], []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, net, x, y, layer, way):
        """A point to strap: way 1 goes to the channel above, -1 to the one below, 0 to a track across the row."""
        self.pins.append((net, snap(x), snap(y), layer, way))

    def place(self, other, dx, dy):
        self.cells += [(cell, x + dx, y + dy) for cell, x, y in other.cells]
        self.boxes += [(layer, a + dx, b + dy, c + dx, d + dy) for layer, a, b, c, d in other.boxes]
        return [(net, snap(x + dx), snap(y + dy), layer, way) for net, x, y, layer, way in other.pins]


def via_pad(item, x, y):
    item.square("m1", x, y, 0.29)


def vias(item, x, y, bottom, top):
    """A stack of vias with 0.4 um pads from metal bottom to metal top."""
    names = ["m1", "m2", "m3", "m4", "m5"]
    cuts = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}
    for lower in names[names.index(bottom):names.index(top)]:
        item.square(cuts[lower], x, y, VIA)
        item.square(names[names.index(lower) + 1], x, y, 0.4)
    item.square(bottom, x, y, 0.4)


def shapes(cell_index, layer):
    return pya.Region(LAYOUT.cell(cell_index).begin_shapes_rec(LAYOUT.layer(*LAYERS[layer])))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        declaration = LIBRARY.layout().pcell_declaration(name)
        VARIANTS[key] = LAYOUT.add_pcell_variant(LIBRARY, declaration.id(), {k: str(v) for k, v in params.items()})
    return VARIANTS[key]


def um(value):
    return f"{snap(value):.3f}u"


def boxes_of(region):
    return sorted((box.to_dtype(LAYOUT.dbu) for box in (polygon.bbox() for polygon in region.each())),
                  key=lambda box: (box.left, box.bottom))


# Devices

def transistor(kind, width, length, fingers, drain, gate, source):
    """One PCell with its gate fingers joined over the top, and one pin for every strip and for the gate."""
    cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=um(width), l=um(length), ng=fingers)
    active = shapes(cell, "activ").bbox().to_dtype(LAYOUT.dbu)
    strips = [box for box in boxes_of(shapes(cell, "m1")) if box.top <= active.top + 0.01]
    polys = [box for box in boxes_of(shapes(cell, "poly")) if box.bottom < active.top]
    item = Item(active.width(), active.height() + 0.52)
    item.cells.append((cell, -active.left, -active.bottom))
    top, left, right = active.height(), polys[0].left - active.left, polys[-1].right - active.left
    for index, strip in enumerate(strips):
        x = strip.center().x - active.left
        item.box("m1", x - 0.145, top / 2 - 0.255, x + 0.145, top / 2 + 0.145)
        item.pin(source if index % 2 == 0 else drain, x, top / 2, "m1", 1)
    gate_x = polys[0].center().x - active.left
    item.box("poly", left, top + 0.08, right, top + 0.52)
    item.square("cont", gate_x, top + 0.37, 0.16)
    item.box("m1", left, top + 0.22, right, top + 0.52)
    item.pin(gate, gate_x, top + 0.37, "m1", 1)
    return item


def strip(kind, members, tie):
    """MOS devices in a row over a tie rail, in one well and one thick-oxide area."""
    item, x, base = Item(), 1.2, 1.4
    parts = [transistor(kind, *member) for member in members]
    tallest = max(part.height for part in parts)
    for part in parts:
        item.pins += item.place(part, x, base)
        x += part.width + 0.6
    width, rails = x + 0.6, [0.0]
    if kind == "p":
        item.box("psd", 1.2 - 0.18, base - 0.4, x - 0.6 + 0.18, base + tallest + 0.2)
    # a second rail over tall devices keeps their far ends within reach of a tie
    if tallest > 14:
        rails.append(base + tallest + 0.6)
    for y in rails:
        item.box("activ", 0.1, y, width - 0.1, y + 0.4)
        item.box("m1", 0.1, y + 0.05, width - 0.1, y + 0.35)
        for k in range(int((width - 0.55) / 0.36) + 1):
            item.square("cont", 0.3 + 0.36 * k, y + 0.2, 0.16)
        if kind == "n":
            item.box("psd", 0.0, y - 0.1, width, y + 0.5)
    column_top = rails[-1] + 0.35 if len(rails) > 1 else base + tallest + 0.4
    item.box("m1", 0.2, 0.05, 0.5, column_top)
    item.pin(tie, 0.35, column_top - 0.15, "m1", 1)
    height = max(column_top, rails[-1] + 0.4)
    margin = 0.7 if kind == "p" else 0.4
    item.box("tgo", -margin, -margin, width + margin, height + margin)
    if kind == "p":
        item.box("nwell", -margin, -margin, width + margin, height + margin)
    framed = Item(width + 2 * margin, height + 2 * margin)
    framed.pins = framed.place(item, margin, margin)
    return framed


def resistor(model, width, length, top, bottom):
    cell = pcell(model, w=um(width), l=um(length))
    frame = LAYOUT.cell(cell).dbbox()
    heads = boxes_of(shapes(cell, "m1"))
    item = Item(frame.width(), frame.height())
    item.cells.append((cell, -frame.left, -frame.bottom))
    for head, net, way in ((heads[0], bottom, -1), (heads[-1], top, 1)):
        item.pin(net, head.center().x - frame.left, head.center().y - frame.bottom, "m1", way)
    return item


def capacitor(width, length, top, bottom):
    """cap_cmim with the top plate brought out over its upper edge and the bottom plate on a tab at the left."""
    cell = pcell("cmim", w=um(width), l=um(length))
    plate = shapes(cell, "tm1").bbox().to_dtype(LAYOUT.dbu)
    item = Item(width + 3.2, length + 3.6)
    x0, y0 = 2.6, 0.6
    item.cells.append((cell, x0, y0))
    item.box("tm1", x0 + plate.left, y0 + plate.top - 0.5, x0 + plate.right, y0 + length + 3.0)
    island_x, island_y = x0 + width / 2, y0 + length + 2.0
    item.box("m5", island_x - 0.8, island_y - 0.6, island_x + 0.8, island_y + 0.6)
    item.square("tv1", island_x, island_y, 0.42)
    vias(item, island_x, island_y, "m2", "m5")
    item.pin(top, island_x, island_y, "m2", 1)
    item.box("m5", 0.2, y0 - 0.6, x0 - 0.6, island_y + 0.6)
    item.box("m5", x0 - 0.6, y0 - 0.6, x0, y0 + length + 0.6)
    vias(item, 1.2, island_y, "m2", "m5")
    item.pin(bottom, 1.2, island_y, "m2", 1)
    item.keep_clear = [(0.8, 1.6), (island_x - 0.4, island_x + 0.4)]
    return item


def hbt(collector, base, emitter, way=0):
    """One npn13G2 of the kit's fixed cells, its base and collector bars run out to the sides for the straps."""
    item = Item(5.8, 6.21)
    x, y = 2.9, 2.88
    item.cells.append((NPN, x, y))
    item.box("m1", x - 2.145, y - 1.26, x - 0.975, y - 1.02)
    item.box("m1", x + 0.925, y + 1.01, x + 2.145, y + 1.25)
    via_pad(item, x - 2.0, y - 1.14)
    via_pad(item, x + 2.0, y + 1.13)
    item.pin(base, x - 2.0, y - 1.14, "m1", way)
    item.pin(collector, x + 2.0, y + 1.13, "m1", way)
    item.pin(emitter, x, y, "m2", way)
    return item


# Routing: rows of items, a Metal3 track per net in a channel above or below each row, Metal2 straps to the
# pins, and a vertical spine for every net that leaves its channel (Metal2 in a field at the right of a block,
# or Metal4 over the rows at the top level)

def stack(rows, exports=(), over=False, gap=1.0, field=True):
    block = Item()
    placed, widths = [], []
    for row in rows:
        x, members = 0.5, []
        for member in row:
            members.append((member, x))
            x += member.width + (0.0 if over else gap)
        placed.append(members)
        widths.append(x)

    # channels: the pins of each row that go up, down, or (over) to a track across the row itself
    ways = (0,) if over else (-1, 1)
    pins = {(index, way): [] for index in range(len(placed)) for way in ways}
    for index, members in enumerate(placed):
        for member, x in members:
            for net, px, py, layer, way in member.pins:
                pins[index, way].append((net, px + x, py, layer, member))
    users = {}
    for key, found in pins.items():
        for net in dict.fromkeys(pin[0] for pin in found):
            users.setdefault(net, []).append(key)
    spined = sorted((net for net in users if len(users[net]) > 1 or net in exports), key=lambda net: (net not in exports, net))
    if field:
        start = max(widths) + 1.0
        spine_x = {net: start + PITCH * k for k, net in enumerate(spined)}
        block.width = start + PITCH * len(spined) + 0.5
    else:
        # Metal4 spines over the rows, each on a free slot near the middle of its net's pins
        block.width = max(widths) + 0.5
        slots = [0.5 + PITCH * k for k in range(int((block.width - 1.0) / PITCH))]
        clear = [(member_x + low, member_x + high) for members in placed for member, member_x in members
                 for low, high in getattr(member, "keep_clear", [])]
        free = [x for x in slots if not any(low - 0.5 < x < high + 0.5 for low, high in clear)]
        middle = {net: sorted(pin[1] for found in pins.values() for pin in found if pin[0] == net) for net in spined}
        spine_x = {}
        for net in sorted(spined, key=lambda net: (net not in QUIET, middle[net][len(middle[net]) // 2])):
            wanted = middle[net][len(middle[net]) // 2]
            spine_x[net] = min(free, key=lambda x: abs(x - wanted))
            free.remove(spine_x[net])
            if net in QUIET:
                free = [x for x in free if abs(x - spine_x[net]) > PITCH + 0.01]

    # one track per net and channel; nets whose spans do not meet share a line (left edge first)
    lanes, spans = {}, {}
    for key, found in pins.items():
        for net, x, *_ in found:
            low, high = spans.get((key, net), (x, x))
            spans[key, net] = (min(low, x), max(high, x))
        for (other, net), (low, high) in list(spans.items()):
            if other == key:
                if net in spine_x:
                    low, high = min(low, spine_x[net]), max(high, spine_x[net])
                short = max(0.0, 0.35 - (high - low) / 2)
                spans[key, net] = (low - short, high + short)
        ends = []
        for net, (low, high) in sorted(((net, span) for (other, net), span in spans.items() if other == key),
                                       key=lambda pair: (QUIET.index(pair[0]) if pair[0] in QUIET else len(QUIET), pair[1])):
            if net in QUIET:
                lanes[key, net] = len(ends)
                ends += [math.inf, math.inf]
                continue
            lane = next((k for k, end in enumerate(ends) if end + 0.6 < low), len(ends))
            if lane == len(ends):
                ends.append(high)
            else:
                ends[lane] = high
            lanes[key, net] = lane
    depth = {key: 1 + max([lane for (other, _), lane in lanes.items() if other == key], default=-1) for key in pins}

    # rows and channels from the bottom up
    y, tracks, bottoms = 0.5, {}, []
    for index, members in enumerate(placed):
        height = max(member.height for member, _ in members)
        if over:
            bottoms.append(y)
            base, y = y + 0.6, y + height
        else:
            base = y + 0.4
            y += (0.6 + PITCH * depth[index, -1]) if depth[index, -1] else 0.0
            bottoms.append(y)
            y += height + 0.6
        for (key, net), lane in lanes.items():
            if key[0] == index:
                tracks[key, net] = (base if key[1] < 1 else y) + PITCH * lane
        if not over:
            y += PITCH * depth[index, 1] + 0.3
    block.height = y + 0.5
    block.tracks = tracks
    for index, members in enumerate(placed):
        for member, x in members:
            block.place(member, x, bottoms[index])

    # straps from the pins to their tracks
    for key, found in pins.items():
        for net, x, y0, layer, member in found:
            y0, y1 = snap(y0 + bottoms[key[0]]), tracks[key, net]
            if layer == "m1":
                block.square("v1", x, y0, VIA)
            reach = 0.145 if y1 > y0 else -0.145
            block.box("m2", x - WIRE / 2, y0 - reach, x + WIRE / 2, y1 + reach)
            block.square("v2", x, y1, VIA)

    # tracks, and the spines that join them
    layer, cut = ("m2", "v2") if field else ("m4", "v3")
    for (key, net), y in tracks.items():
        low, high = spans[key, net]
        if net in spine_x:
            block.square(cut, spine_x[net], y, VIA)
        block.box("m3", low - 0.145, y - TRACK / 2, high + 0.145, y + TRACK / 2)
    for net, x in spine_x.items():
        ys = [y for (key, other), y in tracks.items() if other == net]
        top = block.height if net in exports else max(ys) + 0.145
        block.box(layer, x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, top)
        if net in exports:
            block.pin(net, x, block.height, layer, 1)
    return block


# Placement

def build():
    found = devices()

    def pick(block, pattern):
        chosen = [one for one in found if one["block"] == block and re.fullmatch(pattern, one["name"])]
        return sorted(chosen, key=lambda one: [int(n) for n in re.findall(r"\d+", one["name"])])

    taken = set()

    def take(group):
        taken.update(id(one) for one in group)
        return group

    # HBT array: the centre positions to Q2, the rest to Q1, and a ring of dummies
    outer, centre = take(pick(ARRAY[0], ARRAY[1])), take(pick(ARRAY[0], ARRAY[2]))
    units = outer + centre
    side = math.ceil(math.sqrt(len(units)))
    middle = (side - 1) / 2
    places = sorted(((r, c) for r in range(side) for c in range(side)),
                    key=lambda p: ((p[0] - middle) ** 2 + (p[1] - middle) ** 2, p))
    owner = dict(zip(places, centre + outer))
    rows = []
    for r in range(-1, side + 1):
        row = []
        for c in range(-1, side + 1):
            unit = owner.get((r, c))
            nets = dict(zip("CBES", unit["nets"])) if unit else dict.fromkeys("CBE", GROUND)
            row.append(hbt(nets["C"], nets["B"], nets["E"]))
        rows.append(row)
    array_nets = [net for row in rows for one in row for net, *_ in one.pins]
    array = stack(rows, exports=list(dict.fromkeys(array_nets)), over=True)

    # the units' substrate rings, contacted where they overlap and strapped to the ground tracks
    for k in range(side + 3):
        x = 0.5 + 5.8 * k
        array.box("m1", x - 0.15, 0.25, x + 0.15, 0.5 + 6.21 * (side + 2) + 0.25)
        for n in range(int((6.21 * (side + 2)) / 0.36)):
            array.square("cont", x, 0.7 + 0.36 * n, 0.16)
        for (key, net), y in array.tracks.items():
            if net == GROUND:
                array.square("v1", x, y, VIA)
                array.square("m2", x, y, 0.4)
                array.square("v2", x, y, VIA)
                array.box("m3", 0.355, y - TRACK / 2, x + 0.145, y + TRACK / 2)

    # emitter resistors as interleaved unit bars, with a dummy bar at each end
    first, second = take(pick(LADDER[0], LADDER[1])), take(pick(LADDER[0], LADDER[2]))
    count = len(first) + len(second)
    slots = {round((k + 0.5) * count / len(first) - 0.5) for k in range(len(first))}
    chains = [iter(first), iter(second)]
    order = [next(chains[0 if slot in slots else 1]) for slot in range(count)]
    turn = {id(one): k % 2 for chain in (first, second) for k, one in enumerate(chain)}
    sample = first[0]
    bars = [resistor(sample["model"], microns(sample["values"]["w"]), microns(sample["values"]["l"]), GROUND, GROUND)]
    for one in order:
        a, b = one["nets"][:2]
        top, bottom = (a, b) if turn[id(one)] == 0 else (b, a)
        bars.append(resistor(one["model"], microns(one["values"]["w"]), microns(one["values"]["l"]), top, bottom))
    bars.append(bars[0])
    ladder = group(bars, 0.7)

    # interdigitated pairs with a dummy finger at each end
    items = [array, ladder]
    for block, left_name, right_name in PAIRS:
        left, right = take(pick(block, left_name)), take(pick(block, right_name))
        if not left or not right:
            continue
        left, right = left[0], right[0]
        kind = "p" if "pmos" in left["model"] else "n"
        tie = left["nets"][3]
        fingers = int(left["values"].get("ng", "1"))
        finger = (microns(left["values"]["w"]) / fingers, microns(left["values"]["l"]), 1)
        members = [(*finger, tie, tie, tie)]
        for k in range(2 * fingers):
            one = left if "ABBA"[k % 4] == "A" else right
            members.append((*finger, *one["nets"][:3]))
        members.append((*finger, tie, tie, tie))
        items.append(strip(kind, members, tie))

    # everything else in plain rows, grouped by kind and body
    plain = [one for one in found if id(one) not in taken]
    mos = {}
    for one in plain:
        if one["model"].startswith("sg13_hv_"):
            kind = "p" if "pmos" in one["model"] else "n"
            mos.setdefault((kind, one["nets"][3]), []).append(one)
        elif one["model"] in ("rppd", "rhigh"):
            items.append(group(split(one), 0.7))
        elif one["model"] == "cap_cmim":
            items.append(capacitor(microns(one["values"]["w"]), microns(one["values"]["l"]), *one["nets"][:2]))
        elif one["model"] == "npn13G2":
            nets = dict(zip("CBES", one["nets"]))
            items.append(hbt(nets["C"], nets["B"], nets["E"], 1))
        else:
            raise RuntimeError(f"no layout rule for {one['name']} ({one['model']})")
    for (kind, body), members in mos.items():
        if kind == "n" and body != GROUND:
            raise RuntimeError(f"{members[0]['name']}: an NMOS body off {GROUND} needs an isolated well, which has no rule here")
        members.sort(key=lambda one: (not set(one["nets"][:3]) & set(QUIET), -microns(one["values"]["w"]) / int(one["values"].get("ng", "1"))))
        batch, width = [], 0.0
        for one in members:
            size = (microns(one["values"]["w"]), microns(one["values"]["l"]), int(one["values"].get("ng", "1")))
            span = size[2] * (size[1] + 0.38) + 1.0
            if batch and width + span > STRIP_WIDTH:
                items.append(strip(kind, batch, body))
                batch, width = [], 0.0
            batch.append((*size, *one["nets"][:3]))
            width += span
        items.append(strip(kind, batch, body))
    return items


def split(one):
    width, length = microns(one["values"]["w"]), microns(one["values"]["l"])
    count = math.ceil(length / LONGEST_BAR - 1e-9)
    nodes = [one["nets"][0], *(f"{one['block']}/{one['name']}#{k}" for k in range(1, count)), one["nets"][1]]
    bars = []
    for k in range(count):
        top, bottom = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        bars.append(resistor(one["model"], width, length / count, top, bottom))
    return bars


def group(members, gap):
    item = Item()
    x = 0.0
    for member in members:
        item.pins += item.place(member, x, 0.0)
        x += member.width + gap
    item.width, item.height = x - gap, max(member.height for member in members)
    return item


def shelves(items, width):
    rows, used = [], []
    for item in sorted(items, key=lambda one: -one.height):
        for k, row in enumerate(rows):
            if used[k] + item.width <= width:
                row.append(item)
                used[k] += item.width + 1.0
                break
        else:
            rows.append([item])
            used.append(item.width + 1.0)
    return rows


def latchup(top):
    """Every part of a diffusion outside its tie's well lies within 20 um of a contacted tie (LU.a, LU.b).

    The kit's deck only asks that each diffusion touch the reach of a tie somewhere, so the whole area is checked here.
    """
    def flat(name, datatype=None):
        layer, kind = LAYERS[name] if datatype is None else (LAYERS[name][0], datatype)
        return pya.Region(top.begin_shapes_rec(LAYOUT.layer(layer, kind)))

    active, select, well, contacts = flat("activ"), flat("psd"), flat("nwell"), flat("cont")
    n_plus = active - select - flat("nsd", 21)
    p_plus = active & select
    reach = round(LATCHUP_REACH / LAYOUT.dbu)
    for diffusion, tie, rule in ((n_plus - well, (p_plus - well).interacting(contacts), "LU.b"),
                                 (p_plus & well, (n_plus & well).interacting(contacts), "LU.a")):
        far = diffusion - tie.sized(reach, reach, 2)
        if not far.is_empty():
            where = far.bbox().to_dtype(LAYOUT.dbu)
            raise RuntimeError(f"{rule}: diffusion farther than {LATCHUP_REACH} um from a tie in {where}")


def main():
    global LAYOUT, LIBRARY, VARIANTS, NPN
    LAYOUT = pya.Layout()
    LAYOUT.dbu = 0.001
    LAYOUT.technology_name = "sg13g2"
    LIBRARY = pya.Library.library_by_name("SG13_dev")
    if LIBRARY is None:
        sys.path += [str(PDK / "libs.tech/klayout/python"), str(PDK / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401
        LIBRARY = pya.Library.library_by_name("SG13_dev")
    VARIANTS = {}
    kit = pya.Layout()
    kit.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    npn = LAYOUT.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    NPN = npn.cell_index()

    # the row width that gives the least area, within an aspect ratio
    items = build()
    trials = []
    widest = math.ceil(max(item.width for item in items)) + 1
    for width in range(widest, widest + 250, 5):
        trial = stack(shelves(items, width), field=False)
        if trial.height <= TALLEST_ASPECT * trial.width:
            trials.append((trial.width * trial.height, width))
    ports = subcircuits(CORE)["ldo_core"]["ports"]
    core = stack(shelves(items, min(trials)[1]), exports=ports, field=False)

    top = LAYOUT.create_cell("ldo_core")
    for cell, x, y in core.cells:
        top.insert(pya.DCellInstArray(cell, pya.DTrans(pya.DVector(x, y))))
    for layer, x0, y0, x1, y1 in core.boxes:
        top.shapes(LAYOUT.layer(*LAYERS[layer])).insert(pya.DBox(x0, y0, x1, y1))
    for net, x, y, layer, way in core.pins:
        top.shapes(LAYOUT.layer(*LAYERS["label"])).insert(pya.DText(net, x, y - 0.1))
    for layer in ("m1", "m2", "m3", "psd", "tgo", "nwell"):
        index = LAYOUT.layer(*LAYERS[layer])
        merged = pya.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(merged)

    latchup(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    LAYOUT.write(str(OUTPUT), options)
    box = top.dbbox()
    print(f"ldo_core: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2, wrote {OUTPUT}")


main()
