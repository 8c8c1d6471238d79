# cmcancel: input common-mode canceller, drawn from the SG13_dev PCells

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

from sg13 import Cell, move, output_path


class LayoutError(Exception):
    pass


block = Cell("cmcancel")

# The nmos devices stand in a lower row on vss and the pmos devices in an upper
# row on vdd, with a channel of Metal3 tracks between them. Every terminal sends
# a Metal2 riser into the channel. The resistor arrays lie over the upper row and
# reach the channel on Metal4, and the capacitors lie over the rows.
GAP = 1.0           # between actives
PAD = 0.6           # poly bar past the active for a side gate contact
PITCH = 0.6         # channel track pitch
RISER_PITCH = 0.5   # least distance of two risers of different nets
LOW_RAIL = (-1.7, -0.7)
RAIL_GAP = 0.8      # upper actives to their rail


class Device:
    """One kit transistor in a row. strips gives the net of every source/drain strip
    left to right, gates the net of every finger. Fingers that share one gate net
    get a poly bar on the channel side with its contact beside the active (side
    "left" or "right"), and long fingers with nets of their own a contact each."""

    def __init__(self, name, kind, width, length, strips, gates, side="left", dummy=False, group=None, pad=PAD):
        if len(strips) != len(gates) + 1:
            raise LayoutError("%s: %d strips for %d fingers" % (name, len(strips), len(gates)))
        self.name = name
        self.kind = kind
        self.width = width
        self.strips = strips
        self.gates = gates
        self.side = side
        self.pad = pad
        self.dummy = dummy
        self.group = group
        self.rail = "vss" if kind == "nmos" else "vdd"
        self.heads = len(set(gates)) > 1
        self.bar = not self.heads and not dummy
        self.instance = block.device(kind, 0, 0, w="%gu" % (width * len(gates)), l="%gu" % length, ng=len(gates))
        self.geometry()

    def geometry(self):
        self.active = block.shapes_of(self.instance, "Activ")[0]
        self.xs = [(s.left + s.right) / 2 for s in block.shapes_of(self.instance, "Metal1")]
        self.polys = [(g.left, g.right) for g in block.shapes_of(self.instance, "GatPoly")]
        if len(self.xs) != len(self.strips) or len(self.polys) != len(self.gates):
            raise LayoutError("%s: the PCell has %d strips and %d fingers" % (self.name, len(self.xs), len(self.polys)))

    def extent(self):
        """Left and right edge, side contact included."""
        left, right = self.active.left, self.active.right
        if self.bar and self.side == "left":
            left -= self.pad
        if self.bar and self.side == "right":
            right += self.pad
        return left, right

    def shift(self, dx, dy=0.0):
        move(self.instance, dx, dy)
        self.geometry()

    def risers(self):
        """Net and x of every riser, as draw_row puts them."""
        points = [(net, x) for x, net in zip(self.xs, self.strips) if net != self.rail]
        if self.dummy:
            return points
        if self.heads:
            return points + [(net, (a + b) / 2) for (a, b), net in zip(self.polys, self.gates)]
        if self.side == "left":
            return points + [(self.gates[0], self.active.left - self.pad + 0.15)]
        return points + [(self.gates[0], self.active.right + self.pad - 0.15)]


# devices
# Each transmission gate is a column, the nmos under the pmos with the same strip
# nets, their gate contacts on opposite sides. The nz and nr switches are mirror
# images with both contacts on the storage side, so that int and intb reach nz
# and nr alike and x and vcm not at all.
def gate_pair(name, width_n, width_p, gate_n, gate_p, strips, storage=None):
    fingers = len(strips) - 1
    if storage is None:
        n = Device("xn" + name, "nmos", width_n, 0.3, strips[:2], [gate_n], "left")
        p = Device("xp" + name, "pmos", width_p / fingers, 0.3, strips, [gate_p] * fingers, "right")
    else:
        n = Device("xn" + name, "nmos", width_n, 0.3, strips[:2], [gate_n], storage)
        p = Device("xp" + name, "pmos", width_p / fingers, 0.3, strips, [gate_p] * fingers, storage, pad=2 * PAD)
    return n, p


pairs_left = [
    gate_pair("1p", 4, 8, "intd", "intbd", ["mp", "bp", "mp"]),
    gate_pair("2p", 4, 8, "intd", "intbd", ["mp", "sump", "mp"]),
    gate_pair("3p", 1, 2, "intbd", "intd", ["mp", "vcm"]),
    gate_pair("9p", 1, 2, "intbd", "intd", ["bp", "lp4"]),
    gate_pair("6", 1, 2, "intbd", "intd", ["vcm", "g1"]),
    gate_pair("5", 1, 2, "intd", "intbd", ["x", "g1"]),
    gate_pair("7", 1, 2, "intb", "int", ["x", "nz"], storage="right"),
    gate_pair("8", 1, 2, "intb", "int", ["nr", "vcm"], storage="left"),
]
pairs_right = [
    gate_pair("9n", 1, 2, "intbd", "intd", ["bn", "ln4"]),
    gate_pair("3n", 1, 2, "intbd", "intd", ["mn", "vcm"]),
    gate_pair("2n", 4, 8, "intd", "intbd", ["mn", "sumn", "mn"]),
    gate_pair("1n", 4, 8, "intd", "intbd", ["mn", "bn", "mn"]),
]

# first-stage inputs xm1 (g1, A), xm9 (nz, B), xm10 (nr, C) and xm2 (vcm, D) in
# A B C D D C B A, one centroid for all four, each source strip shared by one pair
dummy_n = [Device("xmdn%d" % k, "nmos", 8, 4, ["vss", "vss"], ["vss"], dummy=True, group="quad") for k in (1, 2)]
quad = Device("quad", "nmos", 8, 4,
              ["tail", "o1a", "tailz", "o1", "tail", "o1", "tailz", "o1a", "tail"],
              ["g1", "nz", "nr", "vcm", "vcm", "nr", "nz", "g1"], group="quad")
second_stage = [
    Device("xm5", "nmos", 1, 1, ["vss", "tail"], ["nb1"], "right"),
    Device("xm11", "nmos", 1, 1, ["vss", "tailz"], ["nb1"], "right"),
    Device("xm7", "nmos", 2, 1, ["vss", "sk", "vss", "sk"], ["nb1"] * 3, "right"),
    Device("xm8", "nmos", 4, 1, ["drv", "sk", "drv", "sk", "drv"], ["vcm"] * 4, "right"),
]

# mirror xm3 (o1a) and xm4 (o1) in A B B A
dummy_p = [Device("xmdp%d" % k, "pmos", 1, 2, ["vdd", "vdd"], ["vdd"], dummy=True, group="mirror") for k in (1, 2)]
mirror = Device("mirror", "pmos", 1, 2, ["o1a", "vdd", "o1", "vdd", "o1a"], ["o1a"] * 4, group="mirror")
xm6 = Device("xm6", "pmos", 2, 2, ["vdd", "drv", "vdd", "drv", "vdd", "drv", "vdd"], ["o1"] * 6, "right")

lower = [n for n, p in pairs_left] + dummy_n[:1] + [quad] + dummy_n[1:] + second_stage + [n for n, p in pairs_right]
upper = [p for n, p in pairs_left] + dummy_p[:1] + [mirror] + dummy_p[1:] + [xm6] + [p for n, p in pairs_right]


# placement
# Devices go left to right, each as far left as it can while none of its risers
# comes within a riser pitch of a placed riser of another net. No two columns can
# then meet, whatever tracks their nets get.
placed = []
row_end = {"nmos": None, "pmos": None}
row_last = {"nmos": None, "pmos": None}


def fits(device):
    return all(net == other or abs(x - x_other) >= RISER_PITCH
               for net, x in device.risers() for other, x_other in placed)


def start_of(device):
    previous = row_last[device.kind]
    if previous is None:
        return 0.0
    return row_end[device.kind] + (0.3 if device.group and previous.group == device.group else GAP)


def line_up(devices):
    """Side by side, 0.3 um apart within a group, as the fingers of one device."""
    for previous, device in zip(devices, devices[1:]):
        gap = 0.3 if device.group and previous.group == device.group else GAP
        device.shift(previous.extent()[1] + gap - device.extent()[0])


def settle(devices, start):
    """Move devices, which keep their offsets to each other, to the first spot from
    x = start on where they fit."""
    spot = start
    for step in range(2000):
        dx = spot - devices[0].extent()[0]
        for device in devices:
            device.shift(dx)
        if all(fits(d) for d in devices):
            break
        spot += 0.05
    else:
        raise LayoutError("%s finds no place" % devices[0].name)
    for device in devices:
        placed.extend(device.risers())
        row_end[device.kind] = device.extent()[1]
        row_last[device.kind] = device


def settle_pair(n, p):
    p.shift(n.active.left - p.active.left)
    left = max(start_of(n) - (n.extent()[0] - n.active.left), start_of(p) - (p.extent()[0] - p.active.left))
    n.shift(left - n.active.left)
    p.shift(left - p.active.left)
    settle([n, p], n.extent()[0])


for n, p in pairs_left:
    settle_pair(n, p)
group = dummy_n[:1] + [quad] + dummy_n[1:]
line_up(group)
settle(group, start_of(group[0]))
group = dummy_p[:1] + [mirror] + dummy_p[1:]
line_up(group)
settle(group, max(start_of(group[0]), quad.active.left))
for device in second_stage:
    settle([device], start_of(device))
settle([xm6], start_of(xm6))
for n, p in pairs_right:
    settle_pair(n, p)


# capacitors over the rows, each top plate's tab at its net's track
# The storage capacitors face each other over the middle of the four inputs,
# their tabs inward, so that the nz and nr tracks run side by side over the same
# span.
MIM = {"xcn": 18.4, "xcr": 18.4, "xcc": 28.3}
TAB = 1.6            # TopVia1 centre past the MIM edge
middle = (quad.active.left + quad.active.right) / 2
cap_left = {"xcn": middle - 1.5 - TAB - MIM["xcn"], "xcr": middle + 1.5 + TAB}
cap_left["xcc"] = cap_left["xcr"] + MIM["xcr"] + 3.0 + TAB
cap_top = {"xcn": "nz", "xcr": "nr", "xcc": "o1"}
tab_x = {"xcn": middle - 1.5, "xcr": middle + 1.5, "xcc": cap_left["xcc"] - TAB}
tab_side = {"xcn": "right", "xcr": "left", "xcc": "left"}


# resistor arrays
# Array A holds the sense and feedback units, Rs from inp (P), Rs from inn (N)
# and Rf (F) interleaved about one centroid, with the replica loads of the pair
# outside them and a dummy at each end. Array B holds the pair, p and n
# interleaved, with a dummy at each end. Each chain joins its units end to end,
# alternately at the bottom and the top, on Metal2 tracks over Metal1 stubs.
STUB = 0.3
TRACK = 0.3
TRACK_PITCH = 0.7
UNIT_A = (0.5, 196.6)
UNIT_B = (1.0, 194.4)
PITCH_A = 1.5
PITCH_B = 2.0


class Chain:
    def __init__(self, strips, first, last, nodes, start="bottom"):
        self.strips = strips
        self.first = first
        self.last = last
        self.nodes = nodes
        self.start = start


class Array:
    def __init__(self, x0, pitch, width, length, count):
        self.heads = []
        for index in range(count):
            instance = block.device("rppd", 0, 0, w="%gu" % width, l="%gu" % length, b=0)
            body = block.shapes_of(instance, "GatPoly")
            move(instance, x0 + index * pitch - body[0].left, -body[0].top)
            metal = block.shapes_of(instance, "Metal1")
            self.heads.append({"bottom": metal[0], "top": metal[1]})
        self.left = self.heads[0]["bottom"].left
        self.ends = {"bottom": {}, "top": {}}

    def x(self, index):
        return self.heads[index]["bottom"].center().x

    def between(self, index):
        return (self.x(index) + self.x(index + 1)) / 2

    def chain(self, chain):
        other = {"bottom": "top", "top": "bottom"}
        side = chain.start
        self.ends[side].setdefault(chain.first, []).append(chain.strips[0])
        for node, a, b in zip(chain.nodes, chain.strips, chain.strips[1:]):
            side = other[side]
            self.ends[side].setdefault(node, []).extend([a, b])
        self.ends[other[side]].setdefault(chain.last, []).append(chain.strips[-1])

    def route(self, side, exits):
        """Tracks for every net at one end; exits adds x positions to a net's track.
        Returns the y of each track and the y past the last one."""
        heads = [head[side] for head in self.heads]
        toward = -1 if side == "bottom" else 1
        edge = min(h.bottom for h in heads) if side == "bottom" else max(h.top for h in heads)
        spans = {}
        for net, strips in self.ends[side].items():
            xs = [self.x(k) for k in strips] + exits.get(net, [])
            spans[net] = (min(xs), max(xs))
        tracks = []
        where = {}
        for net in sorted(spans, key=lambda net: spans[net][0]):
            a, b = spans[net]
            index = 0
            while index < len(tracks) and any(not (b + 0.6 < c or d + 0.6 < a) for c, d in tracks[index]):
                index += 1
            if index == len(tracks):
                tracks.append([])
            tracks[index].append((a, b))
            where[net] = edge + toward * (1.0 + index * TRACK_PITCH)
        for net, strips in self.ends[side].items():
            y = where[net]
            for k in strips:
                near = heads[k].bottom if side == "bottom" else heads[k].top
                block.rect("Metal1", self.x(k) - STUB / 2, min(near, y), self.x(k) + STUB / 2, max(near, y))
                block.vias(self.x(k), y, 1, 2)
            a, b = spans[net]
            block.rect("Metal2", a - TRACK / 2, y - TRACK / 2, b + TRACK / 2, y + TRACK / 2)
        return where, edge + toward * (1.0 + len(tracks) * TRACK_PITCH)


# array A: 0 and 34 dummies, 1-4 and 30-33 replica loads, 5-29 sense units
SENSE = "PNFPNPNFPNPNFNPNPFNPNPFNP"
sense = {letter: [5 + k for k, c in enumerate(SENSE) if c == letter] for letter in "PNF"}
for letter, count in (("P", 10), ("N", 10), ("F", 5)):
    if len(sense[letter]) != count or abs(sum(sense[letter]) / count - 17) > 1e-9:
        raise LayoutError("sense group %s is off centre" % letter)

# The arrays are drawn into a cell of their own, placed over the rows once the
# channel is known.
top = block.top
arrays = block.layout.create_cell("cmcancel_arrays")
block.top = arrays

array_a = Array(0.0, PITCH_A, UNIT_A[0], UNIT_A[1], 35)
array_b = Array(array_a.x(34) + 3.25, PITCH_B, UNIT_B[0], UNIT_B[1], 18)
array_a.chain(Chain([1, 2, 3, 4], "inp", "lp4", ["lp1", "lp2", "lp3"]))
array_a.chain(Chain([30, 31, 32, 33], "inn", "ln4", ["ln1", "ln2", "ln3"]))
array_a.chain(Chain(sense["P"], "inp", "x", ["s%d" % k for k in range(1, 10)]))
array_a.chain(Chain(sense["N"], "inn", "x", ["s%d" % k for k in range(11, 20)]))
array_a.chain(Chain(sense["F"], "drv", "x", ["f%d" % k for k in range(1, 5)], start="top"))
array_b.chain(Chain(list(range(1, 16, 2)), "drv", "bp", ["rmp%d" % k for k in range(1, 8)]))
array_b.chain(Chain(list(range(16, 1, -2)), "drv", "bn", ["rmn%d" % k for k in range(1, 8)]))

# Metal4 trunks down to the channel, between strips
trunk_x = {
    "lp4": array_a.between(3),
    "drv_a": array_a.between(8),
    "x": array_a.between(27),
    "ln4": array_a.between(32),
    "bn": array_b.between(2),
    "bp": array_b.between(14),
}
# drv comes down from array B through the Miller capacitor's bottom plate
miller = cap_left["xcc"] + MIM["xcc"] / 2
trunk_x["drv_b"] = min((array_b.between(k) for k in range(3, 13)), key=lambda x: abs(x - miller))
input_end = array_a.left - 3.6
tracks_a, floor_a = array_a.route("bottom", {"lp4": [trunk_x["lp4"]], "x": [trunk_x["x"]], "ln4": [trunk_x["ln4"]],
                                             "inp": [input_end], "inn": [input_end]})
tracks_a_top, ceiling_a = array_a.route("top", {"drv": [trunk_x["drv_a"]]})
tracks_b, floor_b = array_b.route("bottom", {"bn": [trunk_x["bn"]], "drv": [trunk_x["drv_b"]], "bp": [trunk_x["bp"]]})
_, ceiling_b = array_b.route("top", {})
array_floor = min(floor_a, floor_b)
array_ceiling = max(ceiling_a, ceiling_b)

# substrate tie columns left of A, between the arrays and right of B, joined by a
# Metal2 bar over the top channels; the dummies' heads run into the nearest one
column_x = [array_a.left - 1.6, (array_a.x(34) + array_b.x(0)) / 2 - 0.5, array_b.heads[17]["bottom"].right + 0.6]
columns = []
for x in column_x:
    tie = block.device("ptap1", x, -0.5, w="1u", l="%gu" % (UNIT_A[1] + 1.0))
    columns.append(block.shapes_of(tie, "Metal1")[0])
for array, index, column in ((array_a, 0, columns[0]), (array_a, 34, columns[1]),
                             (array_b, 0, columns[1]), (array_b, 17, columns[2])):
    for head in array.heads[index].values():
        block.rect("Metal1", min(head.left, column.right - 0.1), head.bottom, max(head.right, column.left + 0.1), head.top)
for column in columns:
    block.rect("Metal1", column.left, column.top - 0.1, column.right, array_ceiling + 0.6)
    block.vias(column.center().x, array_ceiling + 0.45, 1, 2)
block.rect("Metal2", columns[0].left, array_ceiling + 0.3, columns[2].right, array_ceiling + 0.6)

block.top = top


# points joined to the channel from outside the rows
joins = {}


def join(net, x):
    joins.setdefault(net, []).append(x)


for name, x in trunk_x.items():
    join(name.split("_")[0], x)
for name, net in cap_top.items():
    join(net, tab_x[name])

# delay resistors under the lower row, rhigh on its side
delay_heads = {}
for (near, far), (x, y) in zip((("intd", "int"), ("intbd", "intb")), ((8.0, -4.2), (10.0, -5.8))):
    instance = block.device("rhigh", 0, 0, rotation=1, w="0.5u", l="17u", b=0)
    heads = sorted(block.shapes_of(instance, "Metal1"), key=lambda b: b.left)
    move(instance, x - heads[0].center().x, y - heads[0].center().y)
    heads = sorted(block.shapes_of(instance, "Metal1"), key=lambda b: b.left)
    delay_heads[near] = heads[0].center()
    delay_heads[far] = heads[-1].center()
for net, point in delay_heads.items():
    join(net, point.x)

# port ends
cell_left = min(min(d.active.left for d in lower + upper) - 2.0, column_x[0] - 2.5)
cell_right = max(max(d.active.right for d in lower + upper), column_x[2] + 1.0, cap_left["xcc"] + MIM["xcc"]) + 3.0
PORT_SIDE = {"vcm": "left", "sump": "left", "sumn": "right", "int": "right", "intb": "right", "nb1": "right"}
for net, side in PORT_SIDE.items():
    join(net, cell_left if side == "left" else cell_right)


# channel
# Every net has one Metal3 track. The high-impedance nodes keep the tracks
# either side free over their span.
CLEARANCE = {"x": 2, "g1": 1, "nz": 1, "nr": 1}
ORDER = ["x", "g1", "nz", "nr", "vcm", "o1", "o1a", "tail", "tailz", "drv", "sk", "nb1",
         "lp4", "ln4", "bp", "bn", "mp", "mn", "sump", "sumn", "int", "intb", "intd", "intbd"]
spans = {}
for device in lower + upper:
    for net, x in device.risers():
        spans.setdefault(net, []).append(x)
for net, xs in joins.items():
    spans.setdefault(net, []).extend(xs)
spans = {net: (min(xs), max(xs)) for net, xs in spans.items()}
if set(spans) - set(ORDER):
    raise LayoutError("no track order for %s" % sorted(set(spans) - set(ORDER)))

used = []
reserved = []


def clear(table, index, start, end):
    return index < 0 or index >= len(table) or all(end + PITCH < a or b + PITCH < start for a, b in table[index])


# nz and nr take two neighbouring tracks as one net of two tracks, so that
# whatever runs beside the pair reaches both alike.
track = {}
for net in ORDER:
    if net == "nr":
        continue
    names = ["nz", "nr"] if net == "nz" else [net]
    start = min(spans[name][0] for name in names)
    end = max(spans[name][1] for name in names)
    width = len(names)
    clearance = CLEARANCE.get(net, 0)
    around = [-step for step in range(1, clearance + 1)] + [width - 1 + step for step in range(1, clearance + 1)]
    index = 0
    while not (all(clear(used, index + k, start, end) and clear(reserved, index + k, start, end) for k in range(width))
               and all(clear(used, index + step, start, end) for step in around)):
        index += 1
    while len(used) <= index + width + clearance + 1:
        used.append([])
        reserved.append([])
    for k, name in enumerate(names):
        used[index + k].append((start, end))
        track[name] = index + k
        spans[name] = (start, end)
    for step in around:
        if index + step >= 0:
            reserved[index + step].append((start, end))


# heights
def reach(device):
    """Gate contacts past the active edge that faces the channel."""
    return 0.70 if device.heads else 0.48


first_track = max(d.active.top + reach(d) for d in lower) + 0.8
track_y = {net: first_track + index * PITCH for net, index in track.items()}
upper_top = first_track + (len(used) - 1) * PITCH + 0.8 + max(d.width + reach(d) for d in upper)
for device in upper:
    device.shift(0, upper_top - device.width - device.active.bottom)
upper_rail = (upper_top + RAIL_GAP, upper_top + RAIL_GAP + 1.0)


# rows
# Every terminal off the rail gets a via to Metal2 at the active's channel side,
# where its riser starts.
rising = {}


def draw_row(devices, low, rail_edge):
    toward = 1 if low else -1
    for device in devices:
        active = device.active
        near = active.top if low else active.bottom
        far = active.bottom if low else active.top
        strips = block.shapes_of(device.instance, "Metal1")
        for strip, x, net in zip(strips, device.xs, device.strips):
            if net == device.rail:
                block.rect("Metal1", strip.left, min(far, rail_edge), strip.right, max(far, rail_edge))
                continue
            y = near - toward * 0.18
            block.rect("Metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)
            block.vias(x, y, 1, 2)
            rising.setdefault(net, []).append((x, y))

        # dummy gates to the rail through poly on the rail side
        if device.dummy:
            for left, right in device.polys:
                x, y = (left + right) / 2, far - toward * 0.35
                block.rect("GatPoly", left, min(far, far - toward * 0.55), right, max(far, far - toward * 0.55))
                block.pad("Cont", x, y, 0.16)
                block.rect("Metal1", x - 0.15, min(y - 0.15, rail_edge), x + 0.15, max(y + 0.15, rail_edge))
            continue

        # a contact on each finger
        if device.heads:
            for (left, right), net in zip(device.polys, device.gates):
                x, y = (left + right) / 2, near + toward * 0.45
                block.rect("GatPoly", left, min(near, near + toward * 0.70), right, max(near, near + toward * 0.70))
                block.pad("Cont", x, y, 0.16)
                block.pad("Metal1", x, y, 0.31)
                block.vias(x, y, 1, 2)
                rising.setdefault(net, []).append((x, y))
            continue

        # one poly bar, its contact beside the active
        lo, hi = device.polys[0][0], device.polys[-1][1]
        if device.side == "left":
            lo = active.left - device.pad
            x = lo + 0.15
        else:
            hi = active.right + device.pad
            x = hi - 0.15
        y1, y2 = near + toward * 0.18, near + toward * 0.48
        block.rect("GatPoly", lo, min(y1, y2), hi, max(y1, y2))
        y = (y1 + y2) / 2
        block.pad("Cont", x, y, 0.16)
        block.rect("Metal1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
        block.vias(x, y, 1, 2)
        rising.setdefault(device.gates[0], []).append((x, y))


draw_row(lower, True, LOW_RAIL[1])
draw_row(upper, False, upper_rail[0])

# risers and tracks
# Risers of one net closer than a pitch share one via through a Metal2 bridge.
meetings = []
segments = [(net, x, min(y, track_y[net]), max(y, track_y[net])) for net, found in rising.items() for x, y in found]
for index, (net, x, low, high) in enumerate(segments):
    for other, x_other, low_other, high_other in segments[index + 1:]:
        if net != other and abs(x - x_other) < RISER_PITCH and low < high_other + 0.3 and low_other < high + 0.3:
            meetings.append("%s and %s at x = %.2f" % (net, other, x))
if meetings:
    raise LayoutError("risers meet: " + ", ".join(meetings))

landings = {}
for net, found in rising.items():
    y = track_y[net]
    landed = None
    for x, start in sorted(found):
        block.wire("Metal2", [(x, start), (x, y)])
        if landed is not None and x - landed < RISER_PITCH:
            block.rect("Metal2", landed - 0.145, y - 0.145, x + 0.145, y + 0.145)
            continue
        block.vias(x, y, 2, 3)
        landings.setdefault(net, []).append(x)
        landed = x
for net, (start, end) in spans.items():
    block.wire("Metal3", [(start, track_y[net]), (end, track_y[net])])

metal4 = []


def land(net, x, high):
    """Via stack from the net's track up to Metal<high>."""
    block.vias(x, track_y[net], 3, high)
    landings.setdefault(net, []).append(x)


def trunk(net, x, y_from, y_to):
    """A Metal4 column, 0.8 um or more from the columns of other nets."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    for other, x_other, a, b in metal4:
        if other != net and abs(x - x_other) < 0.8 and low < b + 0.5 and a < high + 0.5:
            raise LayoutError("Metal4 columns of %s and %s meet at x = %.2f" % (net, other, x))
    metal4.append((net, x, low, high))
    block.wire("Metal4", [(x, y_from), (x, y_to)], 0.3)


# rails, ties and the well
block.rect("Metal1", cell_left + 0.5, LOW_RAIL[0], cell_right - 0.5, LOW_RAIL[1])
x = cell_left + 0.9
while x + 1.0 < cell_right - 0.9:
    block.device("ptap1", x, LOW_RAIL[0], w="1u", l="1u")
    x += 3.0
well_left = min(d.active.left for d in upper) - 0.8
well_right = max(d.active.right for d in upper) + 0.8
block.rect("Metal1", well_left, upper_rail[0], well_right, upper_rail[1])
length = round(well_right - well_left - 0.4, 1)
block.device("ntap1", well_left + 0.2 + length, upper_rail[0], rotation=1, w="1u", l="%gu" % length)
block.rect("NWell", well_left - 0.2, min(d.active.bottom for d in upper) - 0.9, well_right + 0.2, upper_rail[1] + 0.4)

# arrays over the upper rail, trunks down from their channels
array_y = upper_rail[1] + 3.0 - array_floor
top.insert(pya.CellInstArray(arrays.cell_index(), pya.Trans(0, int(round(array_y * 1000)))))
down = {"lp4": tracks_a["lp4"], "x": tracks_a["x"], "ln4": tracks_a["ln4"], "drv_a": tracks_a_top["drv"],
        "bn": tracks_b["bn"], "drv_b": tracks_b["drv"], "bp": tracks_b["bp"]}
for name, y in down.items():
    net = name.split("_")[0]
    block.vias(trunk_x[name], array_y + y, 2, 4)
    land(net, trunk_x[name], 4)
    trunk(net, trunk_x[name], array_y + y, track_y[net])

# delay resistors up to the channel
for net, point in delay_heads.items():
    block.vias(point.x, point.y, 1, 4)
    land(net, point.x, 4)
    trunk(net, point.x, point.y, track_y[net])

# capacitors
for name, size in MIM.items():
    left = cap_left[name]
    bottom = LOW_RAIL[0] - 0.3
    block.capacitor(left, bottom, size)
    x, y = tab_x[name], track_y[cap_top[name]]
    if not bottom + 1.0 < y < bottom + size - 1.0:
        raise LayoutError("%s: the %s track misses the capacitor" % (name, cap_top[name]))
    if tab_side[name] == "right":
        block.rect("TopMetal1", left + size - 2.0, y - 0.82, x + 0.63, y + 0.82)
    else:
        block.rect("TopMetal1", x - 0.63, y - 0.82, left + 2.0, y + 0.82)
    block.pad("TopVia1", x, y, 0.42)
    block.pad("Metal5", x, y, 0.62)
    land(cap_top[name], x, 5)
    trunk(cap_top[name], x, y - 0.3, y + 0.3)
for name in ("xcn", "xcr"):
    x, y = cap_left[name] + MIM[name] / 2, sum(LOW_RAIL) / 2
    block.vias(x, y, 1, 5)
    trunk("vss", x, y - 0.3, y + 0.3)
block.vias(trunk_x["drv_b"], track_y["drv"], 4, 5)

# Metal3 pads on one track closer than a pitch are joined, so that no notch is left.
for net, xs in landings.items():
    y = track_y[net]
    xs = sorted(xs)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.8:
            block.rect("Metal3", a - 0.145, y - 0.145, b + 0.145, y + 0.145)

# outer tie columns down to the lower rail
for column in (columns[0], columns[2]):
    x, y = column.center().x, array_y + column.bottom + 0.5
    block.vias(x, y, 1, 4)
    block.vias(x, sum(LOW_RAIL) / 2, 1, 4)
    trunk("vss", x, y, sum(LOW_RAIL) / 2)

# ports, in the subcircuit's order
block.pin("Metal1", "vdd", well_left, upper_rail[0], well_left + 1.0, upper_rail[1])
block.pin("Metal1", "vss", cell_left + 0.5, LOW_RAIL[0], cell_left + 1.5, LOW_RAIL[1])
for net in ("inp", "inn"):
    y = array_y + tracks_a[net]
    block.pin("Metal2", net, input_end - TRACK / 2, y - TRACK / 2, input_end + 1.0, y + TRACK / 2)
for net in ("vcm", "sump", "sumn", "int", "intb", "nb1"):
    x = cell_left if PORT_SIDE[net] == "left" else cell_right - 1.0
    block.pin("Metal3", net, x, track_y[net] - 0.1, x + 1.0, track_y[net] + 0.1)

block.write(output_path("cmcancel"))
