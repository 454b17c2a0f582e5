"""Draw prestage_core from its schematic: build/gds/prestage_core.gds."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

CELL = "prestage_core"
SCHEMATIC = Path("cells/prestage_core.spice")
OUTPUT = Path("build/gds/prestage_core.gds")

# arrays from bottom to top; a device that no array names gets a row of its own at the bottom
ROWS = [
    ["xm1a", "xm2a", "xm1b"],
    ["xm7b", "xm8b", "xm7c"],
    ["xm7a", "xm8a"],
    ["xm3a", "xm4a", "xm3b"],
    ["xm5a", "xm6a", "xm5b"],
]
SUPPLIES = ("VDD", "VSS")

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
         "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
         "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5)}

# contact stacks, from the sky130 rules
CUT, LICON_GAP, MCON_GAP = 0.17, 0.17, 0.19
GATE_TO_CUT = 0.055         # licon.11
CUT_IN_DIFF = 0.06          # licon.5c
CUT_BOTTOM = 0.12           # lowest diffusion contact, keeps its li clear of the gate pads
GATE_PAD = (0.27, 0.33)     # poly around a gate contact, licon.8 and licon.8a
PAD_GAP = 0.17              # diffusion to poly contact, licon.14 and licon.9 for p+
ENDCAP = 0.13               # poly.8
STRAP = 0.26                # met1 over mcon and via1
VIA, VIA_GAP, VIA_MARGIN = 0.15, 0.17, (0.055, 0.085)
VIA2, VIA2_GAP, VIA2_MARGIN = 0.2, 0.2, (0.085, 0.085)

# tracks, rings and trunks
TRACK, SUPPLY_TRACK, TRACK_GAP = 0.4, 0.8, 0.3
RING, RING_MARGIN, ROW_GAP, IMPLANT, WELL = 0.43, 0.6, 1.0, 0.125, 0.2
TRUNK, SUPPLY_TRUNK, TRUNK_GAP = 0.8, 1.6, 0.5


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    nf: int


def number(text):
    scale = {"u": 1, "n": 1e-3, "m": 1e3}
    found = re.fullmatch(r"([-+.\deE]+)([unm]?)", text.lower())
    return float(found[1]) * scale.get(found[2], 1)


def read_schematic(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    ports, devices, inside = None, {}, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            values = dict(word.split("=", 1) for word in words[6:])
            devices[words[0]] = Device(words[0], *words[1:6], number(values["w"]), number(values["l"]), int(values.get("nf", 1)))
    if ports is None:
        sys.exit(f"{path} has no subcircuit {name}")
    return ports, devices


def arrange(members):
    """Fingers of one row: the device of each finger and the net of each diffusion between and around them.

    Devices that share a terminal are laid out as a mirror image about the row's centre, so that every
    device has its centroid there. Fingers pair up around a diffusion of their own net, and two devices
    with the same own net share such pairs finger by finger (ABBA).
    """
    common = set.intersection(*({one.source, one.drain} for one in members))
    if len(members) == 1:
        one = members[0]
        return [one] * one.nf, [one.source if at % 2 == 0 else one.drain for at in range(one.nf + 1)]
    if not common:
        sys.exit(f"{', '.join(one.name for one in members)} share no terminal, so they can't share diffusion")
    shared = members[0].source if members[0].source in common else common.pop()
    groups = {}
    for one in members:
        if one.nf % 2:
            sys.exit(f"{one.name} has {one.nf} fingers; a mirrored array needs an even number")
        groups.setdefault(one.drain if one.source == shared else one.source, []).append(one)
    count = {net: sum(one.nf // 2 for one in group) for net, group in groups.items()}
    half = sum(count.values())

    # each half is a row of slots: pairs around an own diffusion, and single fingers at an edge or the centre
    for edge in (0, 1):
        singles = [0] * edge + [half - 1] * ((half - edge) % 2)
        odd = sorted((net for net in count if count[net] % 2), key=count.get)
        if len(odd) == len(singles):
            break
    else:
        sys.exit(f"the row of {', '.join(one.name for one in members)} can't be mirrored with these finger counts")
    owner = dict(zip(singles[::-1], odd))
    pairs = [at for at in range(edge, half - 1, 2)]
    units = {net: (count[net] - (net in owner.values())) // 2 for net in count}

    # small groups (diodes) next to the centre, then the rest in turn
    largest = max(units.values())
    small = sorted((net for net in units if 2 * units[net] < largest), key=units.get)
    picks = [net for net in small for _ in range(units[net])]
    left, last = {net: units[net] for net in units if net not in small}, owner.get(half - 1)
    while any(left.values()):
        net = max(left, key=lambda net: (left[net] / units[net], net != last))
        picks.append(net)
        left[net], last = left[net] - 1, net
    owner |= dict(zip(reversed(pairs), picks))

    def stream(group):
        total = {one.name: one.nf // 2 for one in group}
        left, last = dict(total), None
        while any(left.values()):
            name = max(left, key=lambda name: (left[name] / total[name], name == last))
            left[name], last = left[name] - 1, name
            yield next(one for one in group if one.name == name)

    streams = {net: stream(group) for net, group in groups.items()}
    fingers = []
    for at in sorted(owner):
        fingers += [next(streams[owner[at]]) for _ in range(1 if at in singles else 2)]
    fingers += fingers[::-1]

    nets = []
    for at in range(len(fingers) + 1):
        if at % 2 == edge:
            nets.append(shared)
        else:
            beside = fingers[max(at - 1, 0)]
            nets.append(beside.drain if beside.source == shared else beside.source)
    for at, one in enumerate(fingers):
        assert {nets[at], nets[at + 1]} == {one.source, one.drain}, one.name
    return fingers, nets


class Drawing:
    def __init__(self):
        self.shapes = {name: db.Region() for name in LAYER}
        self.labels = []

    def box(self, layer, left, bottom, right, top):
        grid = lambda value: int(round(value / 0.005)) * 5
        self.shapes[layer].insert(db.Box(grid(left), grid(bottom), grid(right), grid(top)))

    def cuts(self, layer, left, bottom, right, top, size, gap, margin):
        """An array of cuts centred in a box, at margin (x, y) from its sides."""
        spans = []
        for low, high, edge in ((left, right, margin[0]), (bottom, top, margin[1])):
            count = max(1, int((high - low - 2 * edge + gap) // (size + gap) + 1e-9))
            start = (low + high - count * size - (count - 1) * gap) / 2
            spans.append([start + at * (size + gap) for at in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.box(layer, x, y, x + size, y + size)

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(CELL)
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*LAYER[name])).insert(region.merged())
        for text, x, y in self.labels:
            cell.shapes(layout.layer(*LAYER["met3_label"])).insert(db.DText(text, x, y))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return cell.dbbox()


class Row:
    """One array of fingers with its dummies, contacts, tracks and guard ring, drawn at its own origin."""

    def __init__(self, members):
        kinds = {(one.model, one.l, one.w / one.nf, one.body) for one in members}
        if len(kinds) > 1:
            sys.exit(f"{', '.join(one.name for one in members)} differ in model, length, finger width or body")
        self.model, self.length, self.width, self.body = kinds.pop()
        if self.model not in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            sys.exit(f"no drawing for {self.model}")
        self.pmos = "pfet" in self.model
        self.fingers, nets = arrange(members)
        # a dummy at each end, with its gate and both sides on the net of the row's edge
        self.columns = [nets[0], *nets, nets[-1]]
        self.pitch = self.length + 2 * GATE_TO_CUT + CUT
        # signal tracks come first, and the first lies over the upper end of the fingers, so that straps stay short
        self.up = sorted(dict.fromkeys(self.columns), key=lambda net: net in SUPPLIES)
        self.down = list(dict.fromkeys(one.gate for one in self.fingers))
        self.tracks = {}
        y = self.width - TRACK
        for net in self.up:
            size = SUPPLY_TRACK if net in SUPPLIES else TRACK
            self.tracks["up", net], y = (y, y + size), y + size + TRACK_GAP
        y = -(PAD_GAP + GATE_PAD[1]) - 0.4
        for net in self.down:
            size = SUPPLY_TRACK if net in SUPPLIES else TRACK
            self.tracks["down", net], y = (y - size, y), y - size - TRACK_GAP
        span = len(self.columns) - 1
        tops = [top for _, top in self.tracks.values()]
        bottoms = [bottom for bottom, _ in self.tracks.values()]
        self.inner = (-0.5 - RING_MARGIN, min(bottoms) - RING_MARGIN, span * self.pitch + 0.5 + RING_MARGIN, max(tops) + RING_MARGIN)
        self.outer = (self.inner[0] - RING, self.inner[1] - RING, self.inner[2] + RING, self.inner[3] + RING)
        grow = WELL if self.pmos else 0
        self.extent = (self.outer[0] - grow, self.outer[1] - grow, self.outer[2] + grow, self.outer[3] + grow)

    def gate_groups(self):
        """Neighbouring fingers of one device share a gate contact between them."""
        groups, at = [], 0
        while at < len(self.fingers):
            size = 2 if at + 1 < len(self.fingers) and self.fingers[at + 1] is self.fingers[at] else 1
            groups.append((at, size))
            at += size
        for (first, size), (second, other) in zip(groups, groups[1:]):
            if size == other == 1:
                sys.exit(f"single fingers of {self.fingers[first].name} and {self.fingers[second].name} meet, and their gate pads would touch")
        return groups

    def draw(self, drawing, dx, dy, trunks):
        box = lambda layer, left, bottom, right, top: drawing.box(layer, left + dx, bottom + dy, right + dx, top + dy)
        cuts = lambda layer, left, bottom, right, top, *rest: drawing.cuts(layer, left + dx, bottom + dy, right + dx, top + dy, *rest)
        pitch, length, width = self.pitch, self.length, self.width
        implant, ring_implant = ("psdm", "nsdm") if self.pmos else ("nsdm", "psdm")
        last = len(self.columns) - 1
        pad_top = -PAD_GAP
        pad_bottom = pad_top - GATE_PAD[1]
        cut_y = (pad_bottom + pad_top - CUT) / 2
        connections = []

        # diffusion, implant and gates
        edge = CUT / 2 + CUT_IN_DIFF
        box("diff", -edge, 0, last * pitch + edge, width)
        box(implant, -edge - IMPLANT, -IMPLANT, last * pitch + edge + IMPLANT, width + IMPLANT)
        for gate in range(last):
            x = (gate + 0.5) * pitch
            box("poly", x - length / 2, pad_bottom, x + length / 2, width + ENDCAP)
        box("npc", -edge, pad_bottom - 0.02, last * pitch + edge, pad_top + 0.02)

        # diffusion contacts and straps
        licons = int((width - CUT_IN_DIFF - CUT_BOTTOM - CUT) // (CUT + LICON_GAP)) + 1
        li_top = CUT_BOTTOM + licons * CUT + (licons - 1) * LICON_GAP + 0.08
        mcons = int((li_top - CUT_BOTTOM - CUT) // (CUT + MCON_GAP)) + 1
        for column, net in enumerate(self.columns):
            x = column * pitch
            outermost = column in (0, last)
            box("li", x - CUT / 2, pad_bottom if outermost else CUT_BOTTOM - 0.08, x + CUT / 2, li_top)
            for at in range(licons):
                y = CUT_BOTTOM + at * (CUT + LICON_GAP)
                box("licon", x - CUT / 2, y, x + CUT / 2, y + CUT)
            for at in range(mcons):
                y = CUT_BOTTOM + at * (CUT + MCON_GAP)
                box("mcon", x - CUT / 2, y, x + CUT / 2, y + CUT)
            bottom, top = self.tracks["up", net]
            box("met1", x - STRAP / 2, CUT_BOTTOM - 0.06, x + STRAP / 2, top)
            cuts("via", x - STRAP / 2, bottom, x + STRAP / 2, top, VIA, VIA_GAP, VIA_MARGIN)
            connections.append(("up", net, x))

        # dummy gates, tied through li to the outer diffusion
        for gate, side in ((0, 1), (last - 1, -1)):
            x = (gate + 0.5) * pitch + side * length / 2
            near, far = x, x - side * GATE_PAD[0]
            box("poly", min(near, far), pad_bottom, max(near, far), pad_top)
            centre = (near + far) / 2
            box("licon", centre - CUT / 2, cut_y, centre + CUT / 2, cut_y + CUT)
            outer = 0 if side > 0 else last * pitch
            ends = (outer - side * CUT / 2, centre + side * CUT / 2)
            box("li", min(ends), pad_bottom, max(ends), pad_top)

        # gate contacts and straps
        for first, size in self.gate_groups():
            left = (first + 1.5) * pitch - length / 2
            right = left + (size - 1) * pitch + length
            x = (left + right) / 2
            half = max(right - left, GATE_PAD[0]) / 2
            box("poly", x - half, pad_bottom, x + half, pad_top)
            box("licon", x - CUT / 2, cut_y, x + CUT / 2, cut_y + CUT)
            box("li", x - CUT / 2 - 0.08, pad_bottom, x + CUT / 2 + 0.08, pad_top)
            box("mcon", x - CUT / 2, cut_y, x + CUT / 2, cut_y + CUT)
            net = self.fingers[first].gate
            bottom, top = self.tracks["down", net]
            box("met1", x - STRAP / 2, bottom, x + STRAP / 2, cut_y + CUT + 0.06)
            cuts("via", x - STRAP / 2, bottom, x + STRAP / 2, top, VIA, VIA_GAP, VIA_MARGIN)
            connections.append(("down", net, x))

        # tracks out to the trunks
        for (side, net), (bottom, top) in self.tracks.items():
            start = min(x for way, name, x in connections if (way, name) == (side, net)) - STRAP / 2 - 0.1
            trunks.connect(net, start + dx, bottom + dy, top + dy)

        # guard ring, tapped on li and met1 all round and joined to its trunk in the middle of the right side
        left, bottom, right, top = self.inner
        sides = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top, right + RING, top + RING),
                 (left - RING, bottom, left, top), (right, bottom, right + RING, top)]
        for at, side in enumerate(sides):
            for layer in ("tap", "li", "met1"):
                box(layer, *side)
            box(ring_implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
            margin = (0.3, 0) if at < 2 else (0, 0.3)
            for layer, gap in (("licon", LICON_GAP * 2), ("mcon", 0.33)):
                cuts(layer, *side, CUT, gap, margin)
        if self.pmos:
            box("nwell", *self.extent)
        # the ring's feed runs between the gate tracks and the diffusion tracks
        middle = (max(top for (side, _), (_, top) in self.tracks.items() if side == "down")
                  + min(bottom for (side, _), (bottom, _) in self.tracks.items() if side == "up")) / 2
        stub = (middle - TRACK / 2, middle + TRACK / 2)
        cuts("via", right, stub[0], right + RING, stub[1], VIA, VIA_GAP, VIA_MARGIN)
        trunks.connect(self.body, right + dx, stub[0] + dy, stub[1] + dy)


class Trunks:
    """Vertical met3 trunks right of the rows, one a net, fed by the rows' met2 tracks."""

    def __init__(self, nets, left):
        self.x, self.feeds = {}, {net: [] for net in nets}
        for net in sorted(nets, key=lambda net: net in SUPPLIES):
            size = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
            self.x[net], left = (left, left + size), left + size + TRUNK_GAP

    def connect(self, net, start, bottom, top):
        self.feeds[net].append((start, bottom, top))

    def draw(self, drawing, ports):
        for net, feeds in self.feeds.items():
            left, right = self.x[net]
            for start, bottom, top in feeds:
                drawing.box("met2", start, bottom, right, top)
                drawing.cuts("via2", left, bottom, right, top, VIA2, VIA2_GAP, VIA2_MARGIN)
            low = min(bottom for _, bottom, _ in feeds) - 0.4
            high = max(top for _, _, top in feeds) + 0.4
            drawing.box("met3", left, low, right, high)
            if net in ports:
                drawing.labels.append((net, (left + right) / 2, high - 0.4))


def main():
    ports, devices = read_schematic(SCHEMATIC, CELL)
    listed = [name for row in ROWS for name in row]
    rows = [[name] for name in devices if name not in listed] + ROWS
    rows = [Row(members) for row in rows if (members := [devices[name] for name in row if name in devices])]

    nets = list(dict.fromkeys(net for row in rows for net in [*row.up, *row.down, row.body]))
    trunks = Trunks(nets, ROW_GAP)
    drawing, y = Drawing(), 0
    for row in rows:
        dx, dy = round(-row.outer[2], 2), round(y - row.extent[1], 2)
        row.draw(drawing, dx, dy, trunks)
        y = dy + row.extent[3] + ROW_GAP
    trunks.draw(drawing, ports)
    missing = [port for port in ports if port not in nets]
    if missing:
        sys.exit(f"the ports {', '.join(missing)} reach no device")
    extent = drawing.write(OUTPUT)
    print(f"{OUTPUT}: {extent.width():.2f} x {extent.height():.2f} um, {sum(len(row.fingers) for row in rows)} fingers in {len(rows)} rows")


if __name__ == "__main__":
    main()
