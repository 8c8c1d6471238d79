# zcd: zero-crossing detector, drawn from the SG13_dev PCells

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

from sg13 import Block, output_path

# Every transistor stands in one row on its rail (vss, or vdd inside a well),
# with its gate bar on top. Above the row is a channel of Metal3 tracks, and
# above that the two rhigh loads. Each signal terminal sends a Metal2 riser up
# to its net's track, so Metal2 runs vertically and Metal3 horizontally.
PITCH = 0.6
PAD = 0.6
GAP = 1.0
WELL_GAP = 3.0
RISER_PITCH = 0.5
RAIL = (-1.7, -0.7)

block = Block("zcd")
rising = {}


def size(value):
    return "%gu" % value


def mos(kind, left, w, l, ng, gate, strips, side):
    """One transistor with its Activ from x = left and y = 0. strips gives the net of
    each source/drain strip from left to right; the gate contact sits beside the
    device on side."""
    rail = "vss" if kind == "nmos" else "vdd"
    instance = block.device(kind, left, 0, w=size(w), l=size(l), ng=str(ng))
    active = block.shapes_of(instance, "Activ")[0]
    metal = block.shapes_of(instance, "Metal1")
    fingers = block.shapes_of(instance, "GatPoly")
    if len(metal) != ng + 1 or len(strips) != ng + 1:
        raise RuntimeError("zcd: %s %gu/%gu has %d strips" % (kind, w, l, len(metal)))

    # source and drain strips
    for strip, net in zip(metal, strips):
        centre = (strip.left + strip.right) / 2
        if net == rail:
            block.rect("Metal1", strip.left, RAIL[1] - 0.05, strip.right, strip.bottom)
        else:
            y = strip.top - 0.18
            block.rect("Metal1", centre - 0.145, y - 0.18, centre + 0.145, y + 0.18)
            block.via("Metal1", "Metal2", centre, y)
            rising.setdefault(net, []).append((centre, y))

    # gate bar, contact beside the device
    bottom = active.top + 0.18
    top = bottom + 0.30
    if side == "left":
        x1, x2 = active.left - PAD, fingers[-1].right
        contact = x1 + 0.15
    else:
        x1, x2 = fingers[0].left, active.right + PAD
        contact = x2 - 0.15
    block.rect("GatPoly", x1, bottom, x2, top)
    middle = (bottom + top) / 2
    block.rect("Cont", contact - 0.08, middle - 0.08, contact + 0.08, middle + 0.08)
    if gate == rail:
        block.rect("Metal1", contact - 0.13, middle + 0.13, contact + 0.13, RAIL[1] - 0.05)
    else:
        block.rect("Metal1", contact - 0.15, middle - 0.17, contact + 0.15, middle + 0.17)
        block.via("Metal1", "Metal2", contact, middle)
        rising.setdefault(gate, []).append((contact, middle))
    return pya.DBox(min(x1, active.left), active.bottom, max(x2, active.right), top)


def row(devices, start):
    """Place devices left to right from x = start, each (kind, w, l, ng, gate, strips, side).
    Returns groups of neighbours of one kind, each a list of (kind, outline), the
    outline taking in the gate pad. Activs are GAP apart, more where two gate pads
    face each other or the kind changes."""
    groups = []
    previous = None
    for kind, w, l, ng, gate, strips, side in devices:
        if previous is None:
            left = start + (PAD if side == "left" else 0)
        else:
            gap = GAP if kind == previous[0] else WELL_GAP
            left = active_right + gap + (PAD if previous[1] == "right" and side == "left" else 0)
        outline = mos(kind, left, w, l, ng, gate, strips, side)
        if previous is None or kind != previous[0]:
            groups.append([])
        groups[-1].append((kind, outline))
        active_right = outline.right - (PAD if side == "right" else 0)
        previous = (kind, side)
    return groups


# the row
# The input pair is ABBA, each half one 5u finger, with a dummy at each end. The
# right half mirrors the left, sources towards the centre. The later stages
# follow it, alternating with two wells, and the stage 2 and 3 sinks come last.
# Every fF on d1n and d1p (178 kOhm) or on o2 and o3 (about 1.5 MOhm) costs
# delay, while the tails and nb2 barely move. The gates on d1n and d1p face away
# from the drains, because coupling from o3 into d1n or d1p that is not equal on
# both sides is positive feedback, and made the output chatter at the fine
# crossing.
devices = [
    ("nmos", 8, 1, 4, "nb2", ["vss", "tail1", "vss", "tail1", "vss"], "left"),
    ("nmos", 5, 1, 1, "vss", ["vss", "vss"], "left"),
    ("nmos", 5, 1, 1, "outp", ["d1n", "tail1"], "left"),
    ("nmos", 5, 1, 1, "outn", ["d1p", "tail1"], "left"),
    ("nmos", 5, 1, 1, "outn", ["tail1", "d1p"], "right"),
    ("nmos", 5, 1, 1, "outp", ["tail1", "d1n"], "right"),
    ("nmos", 5, 1, 1, "vss", ["vss", "vss"], "right"),
    ("nmos", 1, 0.35, 1, "d1n", ["tail2", "o1a"], "left"),
    ("nmos", 1, 0.35, 1, "d1p", ["o2", "tail2"], "right"),
    ("nmos", 1, 0.35, 1, "d1n", ["t3", "o3"], "left"),
    ("nmos", 1, 0.35, 1, "d1p", ["o3", "t3"], "right"),
    ("pmos", 0.5, 0.5, 1, "o1a", ["vdd", "o1a"], "left"),
    ("pmos", 0.5, 0.5, 1, "o1a", ["o2", "vdd"], "right"),
    ("pmos", 1, 0.5, 2, "o2", ["vdd", "o3", "vdd"], "left"),
    ("nmos", 0.3, 0.13, 1, "o3", ["vss", "o4"], "left"),
    ("nmos", 0.6, 0.13, 1, "o4", ["vss", "zcd"], "left"),
    ("pmos", 0.6, 0.13, 1, "o3", ["vdd", "o4"], "left"),
    ("pmos", 1.2, 0.13, 1, "o4", ["vdd", "zcd"], "left"),
    ("nmos", 6, 1, 3, "nb2", ["vss", "tail2", "vss", "tail2"], "left"),
    ("nmos", 6, 1, 3, "nb2", ["t3", "vss", "t3", "vss"], "right"),
]
groups = row(devices, 0.4)
outlines = [outline for group in groups for _, outline in group]
row_top = max(outline.top for outline in outlines)

# rails, ties and wells
# Each group of one kind has its own Metal1 rail. The rails reach two Metal2
# buses under the row through Metal1 stubs, vss above and vdd below, the vdd
# stubs passing under the vss bus.
VSS_BUS = (-2.7, -2.2)
VDD_BUS = (-3.5, -3.0)
for group in groups:
    kind = group[0][0]
    left = group[0][1].left - 0.2
    right = group[-1][1].right + 0.2
    block.rect("Metal1", left, RAIL[0], right, RAIL[1])
    bus = VSS_BUS if kind == "nmos" else VDD_BUS
    for x in (left + 0.5, right - 0.5):
        block.rect("Metal1", x - 0.2, sum(bus) / 2, x + 0.2, RAIL[0] + 0.05)
        block.via("Metal1", "Metal2", x, sum(bus) / 2, columns=2)
    if kind == "nmos":
        x = left + 0.8
        while x + 1.0 < right - 0.8:
            block.device("ptap1", x, RAIL[0], w="1u", l="1u")
            x += 3.0
    else:
        block.rect("NWell", left - 0.2, RAIL[0] - 0.4, right + 0.2, row_top + 0.4)
        # one long ntap, because nBuLay pieces of one net need 1.5 um between them
        length = round(right - left - 0.4, 1)
        block.device("ntap1", left + 0.2 + length, RAIL[0], rotation=1, w="1u", l=size(length))
vss_bus_right = max(group[-1][1].right for group in groups if group[0][0] == "nmos") + 0.2

# rhigh loads
# Two 55u bars stacked, the d1n and d1p ends on the left over the pair's left
# dummy, where no riser comes up. d1p jogs right to pass the xr1 end and to keep
# the two risers apart.
LOAD_LEFT = outlines[1].left + PAD
LOAD_PITCH = 1.6
JOG = 1.4
loads = [block.device("rhigh", 0, 0, rotation=3, w="0.5u", l="55u") for _ in range(2)]
load_shift = LOAD_LEFT - block.shapes_of(loads[0], "Metal1")[0].center().x
load_extent = block.extent(loads[0])
falling = {"d1n": [LOAD_LEFT], "d1p": [LOAD_LEFT + JOG]}

# cell edges
left_edge = min(outlines[0].left, load_extent.left + load_shift)
right_edge = max(outlines[-1].right + 0.4, load_extent.right + load_shift) + 0.8
strap = right_edge - 0.5

# channel tracks
# Ports leave the channel at the left or right edge. outp and outn take the two
# lowest tracks over the same span, so the pair's gates see equal wires.
EDGE = {"outp": left_edge, "outn": left_edge, "nb2": left_edge, "zcd": right_edge}
spans = {}
for net in rising:
    xs = [x for x, _ in rising[net]] + falling.get(net, [])
    if net in EDGE:
        xs.append(EDGE[net])
    spans[net] = [min(xs), max(xs)]
pair_end = max(spans["outp"][1], spans["outn"][1])
spans["outp"][1] = spans["outn"][1] = pair_end

# Every net has one track. The high-impedance nodes d1n, d1p, o2, o3 and o4 also
# keep the two tracks either side free of other wires over their span. A few
# tenths of a fF from o2 to o3 or from o3 to o4 is multiplied by the next stage's
# gain and costs nanoseconds of delay. The nodes that swing keep two tracks away
# from d1n and d1p even where the rule above allows less.
CLEARANCE = {"d1n": 2, "d1p": 2, "o2": 2, "o3": 2, "o4": 2}
SWINGING = ("o1a", "o2", "o3", "o4", "zcd")
order = ["outp", "outn", "tail1", "o3", "o2", "o4", "d1n", "d1p"]
order += sorted((net for net in spans if net not in order), key=lambda net: spans[net][0])
wires = []
reserved = []
far = []


def clear(intervals, index, start, end):
    return index < 0 or index >= len(intervals) or all(end + PITCH < a or b + PITCH < start for a, b in intervals[index])


# The tracks form one grid, and a net may use any track above its own pins, so
# the short devices at the right get short risers.
lowest = {net: max(y for _, y in rising[net]) + 0.45 for net in spans}
grid = min(lowest.values())
track_of = {}
for net in order:
    start, end = spans[net]
    reach = CLEARANCE.get(net, 0)
    around = [index for step in range(1, reach + 1) for index in (-step, step)]
    index = max(0, math.ceil((lowest[net] - grid) / PITCH - 1e-6))
    while True:
        fits = clear(wires, index, start, end) and clear(reserved, index, start, end)
        fits = fits and all(clear(wires, index + step, start, end) for step in around)
        if net in SWINGING:
            fits = fits and clear(far, index, start, end)
        if fits:
            break
        index += 1
    while len(wires) <= index + max(reach, 2):
        wires.append([])
        reserved.append([])
        far.append([])
    wires[index].append((start, end))
    for step in around:
        if index + step >= 0:
            reserved[index + step].append((start, end))
    if net in ("d1n", "d1p"):
        for step in (-2, -1, 1, 2):
            if index + step >= 0:
                far[index + step].append((start, end))
    track_of[net] = index
track_y = {net: grid + index * PITCH for net, index in track_of.items()}
channel_top = max(track_y.values())

# loads into place
load_y = [channel_top + 1.6, channel_top + 1.6 + LOAD_PITCH]
pads = []
for instance, y in zip(loads, load_y):
    instance.transform(pya.Trans(round(load_shift * 1000), round(y * 1000)))
    pads.append(block.shapes_of(instance, "Metal1"))
left_y = [pad[0].center().y for pad in pads]
block.via("Metal1", "Metal2", LOAD_LEFT, left_y[0])
block.via("Metal1", "Metal2", LOAD_LEFT, left_y[1])
block.wire("Metal2", [(LOAD_LEFT, left_y[1]), (LOAD_LEFT + JOG, left_y[1])])
falling = {"d1n": [(LOAD_LEFT, left_y[0])], "d1p": [(LOAD_LEFT + JOG, left_y[1])]}

# load tops to vdd
# The vdd ends are joined in Metal1 and reach the vdd bus through a Metal2 strap
# down the right edge, clear of the channel's risers and of the vss bus.
right = [pad[-1] for pad in pads]
block.rect("Metal1", right[0].left, right[0].bottom, right[1].right, right[1].top)
top_y = right[0].center().y
block.via("Metal1", "Metal2", right[0].center().x, top_y)
block.wire("Metal2", [(right[0].center().x, top_y), (strap, top_y), (strap, VDD_BUS[0])], width=0.4)

# buses
vdd_bus_left = min(group[0][1].left for group in groups if group[0][0] == "pmos")
block.rect("Metal2", vdd_bus_left - 0.2, VDD_BUS[0], right_edge, VDD_BUS[1])
block.rect("Metal2", left_edge, VSS_BUS[0], vss_bus_right, VSS_BUS[1])

# risers and tracks
for net, found in list(rising.items()) + list(falling.items()):
    for x, y in found:
        block.wire("Metal2", [(x, y), (x, track_y[net])])
        block.via("Metal2", "Metal3", x, track_y[net])
for net, (start, end) in spans.items():
    block.wire("Metal3", [(start, track_y[net]), (end, track_y[net])])

# risers of two nets must not share a column
segments = []
for net, found in list(rising.items()) + list(falling.items()):
    for x, y in found:
        segments.append((net, x, min(y, track_y[net]), max(y, track_y[net])))
segments.append(("vdd", strap, VDD_BUS[0], top_y))
for index, (net, x, low, high) in enumerate(segments):
    for other, x_other, low_other, high_other in segments[index + 1:]:
        if net != other and abs(x - x_other) < RISER_PITCH and low < high_other + 0.3 and low_other < high + 0.3:
            raise RuntimeError("zcd: risers of %s and %s meet at x = %.2f" % (net, other, x))

# ports
for net, x in EDGE.items():
    y = track_y[net]
    x1, x2 = (x, x + 1.0) if x == left_edge else (x - 1.0, x)
    block.pin("Metal3", net, x1, y - 0.1, x2, y + 0.1)
block.pin("Metal2", "vss", left_edge, VSS_BUS[0], left_edge + 1.2, VSS_BUS[1])
block.pin("Metal2", "vdd", right_edge - 1.2, VDD_BUS[0], right_edge, VDD_BUS[1])

block.write(output_path("zcd"))
