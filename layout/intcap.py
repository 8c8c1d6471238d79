# intcap: integrating-capacitor array with its auto-zero capacitors and switches

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13 import Block, output_path, riser, stack, tap_row, transistor, um

TRACK = 0.3      # Metal2 track width
PITCH = 0.7      # Metal2 track pitch


# capacitor grid
# A 6 x 6 grid of 57.7 um units, the outer ring dummies. Columns are 8.5 um apart for
# two TopMetal1 lanes, rows 2 um.
UNIT = 57.7
PITCH_X = UNIT + 8.5
PITCH_Y = UNIT + 2.0
GRID = 6
LANE = 2.0
LANE_INSET = 1.34          # lane edge from the neighbouring MIM edge

block = Block("intcap")
top_cell = block.top

for i in range(GRID):
    for j in range(GRID):
        block.device("cmim", i * PITCH_X, j * PITCH_Y, w="%gu" % UNIT, l="%gu" % UNIT)

centre_x = ((GRID - 1) * PITCH_X + UNIT) / 2
centre_y = ((GRID - 1) * PITCH_Y + UNIT) / 2


def column_x(i):
    return i * PITCH_X


def row_y(j):
    return j * PITCH_Y


def positive(i, j):
    """Active units: xcip (sump over outn) in the outer columns of the lower rows and the
    inner columns of the upper rows, xcin elsewhere. Both centroids sit at the centre,
    and a half turn about the centre swaps the two sides."""
    column, row = i - 1, j - 1
    return (row < 2) == (column in (0, 3))


# Everything below is drawn once into a half cell, for the positive side, and placed
# again turned by 180 degrees about the array centre for the negative side.
half = block.layout.create_cell("intcap_half")
block.top = half

# summing-node lanes and the top-plate stubs
x_edge = column_x(0) - 33.5
sum_lanes = {}
out_lanes = {}
for i in range(1, GRID - 1):
    for j in range(1, GRID - 1):
        if not positive(i, j):
            continue
        middle = row_y(j) + UNIT / 2
        lane = (column_x(i) - LANE_INSET - LANE, column_x(i) - LANE_INSET)
        block.rect("TopMetal1", lane[0], middle - 1.0, column_x(i) + 1.5, middle + 1.0)
        sum_lanes.setdefault(lane, []).append(middle - 1.0)

        # bottom plate out on a Metal5 tab to its Metal4 lane under the summing lane
        x_out = (lane[0] + lane[1]) / 2
        block.rect("Metal5", lane[0], middle - 10.0, column_x(i), middle + 10.0)
        block.via("Metal4", "Metal5", x_out, middle, columns=3, rows=40)
        out_lanes.setdefault(x_out, []).append(middle - 10.0)

top_of_array = row_y(GRID - 1) + UNIT
sum_join = (top_of_array + 3.5, top_of_array + 6.5)
out_join = (top_of_array + 1.0, top_of_array + 2.5)
for (left, right), bottoms in sum_lanes.items():
    block.rect("TopMetal1", left, min(bottoms), right, sum_join[1])
for x, bottoms in out_lanes.items():
    block.rect("Metal4", x - 1.0, min(bottoms), x + 1.0, out_join[1])
sum_span = (min(l for l, r in sum_lanes), max(r for l, r in sum_lanes))
out_span = (min(out_lanes) - 1.0, max(out_lanes) + 1.0)
block.rect("TopMetal1", sum_span[0], sum_join[0], sum_span[1], sum_join[1])
block.rect("Metal4", out_span[0], out_join[0], out_span[1], out_join[1])

# side buses
# We draw the upper halves of the buses on both sides here, and the turned copy draws
# the lower halves. vss lies next to the array for the dummies, vcm runs between the
# supplies, and the clock buses are 2 um apart to keep their coupling down.
SHARED = ["vcm", "azg", "azgb", "azs", "azsb", "clr", "clrb"]
bus_x = {"vss": column_x(0) - 8.0, "vcm": column_x(0) - 10.5, "vdd": column_x(0) - 13.0}
for k, net in enumerate(SHARED[1:]):
    bus_x[net] = column_x(0) - 16.5 - 3.0 * k
bus_width = {net: (2.0 if net in ("vss", "vdd") else 1.0) for net in bus_x}


def mirror_x(x):
    return 2 * centre_x - x


bus_top = {}


def bus_tap(net, y, layer):
    """Join a horizontal wire on layer at height y to the bus of net on both sides."""
    for x in (bus_x[net], mirror_x(bus_x[net])):
        if layer != "Metal3":
            stack(block, layer, "Metal3", x, y, vertical=False)
    bus_top[net] = max(bus_top.get(net, y), y)


# dummy ring, left column and top row
# Each dummy ties its top plate to its bottom plate on a TopVia1 pad outside the MIM,
# and the bottom plates are bridged into a ring on vss.
for j in range(GRID):
    x0, y0 = column_x(0), row_y(j)
    middle = y0 + UNIT / 2
    block.rect("TopMetal1", x0 - 4.4, middle - 1.0, x0 + 1.5, middle + 1.0)
    block.via("Metal5", "TopMetal1", x0 - 3.4, middle)
    block.rect("Metal5", bus_x["vss"] - 1.0, middle - 1.0, x0, middle + 1.0)
    stack(block, "Metal3", "Metal5", bus_x["vss"], middle)
    if y0 >= centre_y:
        bus_top["vss"] = max(bus_top.get("vss", 0), middle)
    if j < GRID - 1:
        block.rect("Metal5", x0 + UNIT / 2 - 5.0, y0 + UNIT, x0 + UNIT / 2 + 5.0, row_y(j + 1))
for i in range(1, GRID - 1):
    x0, y0 = column_x(i), row_y(GRID - 1)
    middle = y0 + UNIT / 2
    pad = x0 + UNIT + LANE_INSET + LANE / 2
    block.rect("TopMetal1", x0 + UNIT - 1.5, middle - 1.0, pad + LANE / 2, middle + 1.0)
    block.via("Metal5", "TopMetal1", pad, middle)
    block.rect("Metal5", x0 + UNIT, middle - 1.5, column_x(i + 1), middle + 1.5)
    if i == 1:
        block.rect("Metal5", column_x(0) + UNIT, middle - 1.5, x0, middle + 1.5)

# switch block above the array
# The gate track must not run beside the out track: their coupling, in series with the
# auto-zero capacitor, lets the summing node follow the output (22.9 fF against 2 pF gave
# the integrator an effective gain of 87). It lies between sum and mid instead, which hold
# still. A vss track keeps the clock tracks off vcm.
TRACKS = ["out", "sum", "g", "mid", "z", "y", "vcm", "vss", "azg", "azgb", "azs", "azsb", "clr", "clrb"]
track_base = top_of_array + 10.0
track_y = {net: track_base + PITCH * k for k, net in enumerate(TRACKS)}
track_x = {net: [] for net in TRACKS}
y_device = track_base + PITCH * (len(TRACKS) - 1) + 1.8

# name: kind, width, fingers, drain, gate, source
SWITCHES = [
    ("s1n", "nmos", 4, 1, "g", "azg", "mid"),
    ("s2n", "nmos", 16, 4, "mid", "azg", "out"),
    ("s3", "nmos", 1, 1, "mid", "azgb", "vcm"),
    ("scn", "nmos", 48, 12, "sum", "clr", "out"),
    ("san", "nmos", 40, 10, "sum", "azs", "z"),
    ("sbn", "nmos", 80, 20, "z", "clrb", "y"),
    ("rz", "rppd", 0, 0, "y", "", "vcm"),
    ("sbp", "pmos", 80, 20, "z", "clr", "y"),
    ("sap", "pmos", 40, 10, "sum", "azsb", "z"),
    ("scp", "pmos", 48, 12, "sum", "clrb", "out"),
    ("s2p", "pmos", 16, 4, "mid", "azgb", "out"),
    ("s1p", "pmos", 4, 1, "g", "azgb", "mid"),
]
DEVICE_GAP = 1.6
GROUP_GAP = 3.0

cursor = column_x(1) + 30.0
row_start = cursor
pmos_span = [None, None]
for name, kind, width, fingers, drain, gate, source in SWITCHES:
    if kind == "rppd":
        resistor = block.device("rppd", cursor, y_device, w="1u", l="3u", b=0)
        low, high = block.shapes_of(resistor, "Metal1")
        x = (low.left + low.right) / 2
        riser(block, x, (low.bottom + low.top) / 2, "Metal1", track_y[drain])
        track_x[drain].append(x)
        x_top = high.right + 0.6
        block.rect("Metal1", high.left, high.bottom, x_top + 0.2, high.top)
        riser(block, x_top, (high.bottom + high.top) / 2, "Metal1", track_y[source])
        track_x[source].append(x_top)
        cursor = x_top + 0.35 + GROUP_GAP
        continue
    device = transistor(block, kind, cursor, y_device, width, 0.13, fingers)
    if kind == "pmos":
        pmos_span[0] = device["left"] if pmos_span[0] is None else pmos_span[0]
        pmos_span[1] = device["right"]
    for terminal, net in (("d", drain), ("g", gate), ("s", source)):
        x, y, layer = device[terminal]
        riser(block, x, y, layer, track_y[net])
        track_x[net].append(x)
    cursor = device["right"] + DEVICE_GAP + 0.7
row_end = cursor

# ties above the switches and the NWell over the pmos group
# vdd leaves the ties on Metal4 at their own height, vss on Metal2 just above them.
tap_y = y_device + 5.5
tie_y = tap_y + 0.5
vss_y = tap_y + 2.2
nmos_tie = tap_row(block, "ptap1", row_start - 1.0, pmos_span[0] - GROUP_GAP + 0.4, tap_y)
pmos_tie = tap_row(block, "ntap1", pmos_span[0] - 0.4, pmos_span[1] + 0.4, tap_y)
block.rect("NWell", pmos_span[0] - 0.8, y_device - 1.0, pmos_span[1] + 0.8, tap_y + 1.5)
for x in (nmos_tie.left + 1.0, (nmos_tie.left + nmos_tie.right) / 2, nmos_tie.right - 1.0):
    block.rect("Metal1", x - 0.3, nmos_tie.top - 0.1, x + 0.3, vss_y + 0.3)
    block.via("Metal1", "Metal2", x, vss_y)
for x in (pmos_tie.left + 1.0, (pmos_tie.left + pmos_tie.right) / 2, pmos_tie.right - 1.0):
    stack(block, "Metal1", "Metal4", x, tie_y, vertical=False)
block.rect("Metal2", bus_x["vss"], vss_y - 0.3, mirror_x(bus_x["vss"]), vss_y + 0.3)
block.rect("Metal4", bus_x["vdd"], tie_y - 0.3, mirror_x(bus_x["vdd"]), tie_y + 0.3)
bus_tap("vss", vss_y, "Metal2")
bus_tap("vdd", tie_y, "Metal4")

# auto-zero capacitor beside the switches, over the tracks
# Its bottom plate (sump) drops straight onto the sum track below it, and its top
# plate (gp) leaves on a TopMetal1 stub to a riser.
AZ_SIZE = 36.5
cap_x, cap_y = row_end + 6.0, track_base + 0.5
block.device("cmim", cap_x, cap_y, w="%gu" % AZ_SIZE, l="%gu" % AZ_SIZE)
for x in (cap_x + 5.0, cap_x + AZ_SIZE - 5.0):
    stack(block, "Metal2", "Metal5", x, track_y["sum"])
    track_x["sum"].append(x)
plate_y = cap_y + 5.0
x = cap_x + AZ_SIZE + 3.0
block.rect("TopMetal1", cap_x + AZ_SIZE - 1.5, plate_y - 1.0, x + 0.82, plate_y + 1.0)
riser(block, x, plate_y, "TopMetal1", track_y["g"])
track_x["g"].append(x)

# array joins up to the sum and out tracks, left of the switches
x = column_x(1) + 20.0
riser(block, x, (sum_join[0] + sum_join[1]) / 2, "TopMetal1", track_y["sum"])
track_x["sum"].append(x)
x = column_x(1) + 22.0
riser(block, x, (out_join[0] + out_join[1]) / 2, "Metal4", track_y["out"])
track_x["out"].append(x)

# tracks: shared ones to the buses on both sides, the side's own out to the left edge
for net in TRACKS:
    y = track_y[net]
    xs = track_x[net] or [0.0]
    low, high = min(xs) - 0.15, max(xs) + 0.15
    if net in SHARED or net == "vss":
        low, high = bus_x[net], mirror_x(bus_x[net])
        bus_tap(net, y, "Metal2")
    elif net in ("sum", "out", "g"):
        low = x_edge
    block.rect("Metal2", low, y - TRACK / 2, high, y + TRACK / 2)

# upper halves of the buses
for net, x in bus_x.items():
    half_width = bus_width[net] / 2
    for xb in (x, mirror_x(x)):
        block.rect("Metal3", xb - half_width, centre_y, xb + half_width, bus_top[net] + 0.3)

# the half cell, placed twice
block.top = top_cell
top_cell.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, False, 0, 0)))
top_cell.insert(pya.CellInstArray(half.cell_index(), pya.Trans(2, False, um(2 * centre_x), um(2 * centre_y))))

# ports
# The side's own nodes leave at the left edge for the positive side and at the right
# edge for the negative side; the shared nets leave the left buses at mid-height.
for net, name_p, name_n in (("sum", "sump", "sumn"), ("out", "outn", "outp"), ("g", "gp", "gn")):
    y = track_y[net]
    block.pin("Metal2", name_p, x_edge, y - TRACK / 2, x_edge + 1.0, y + TRACK / 2)
    xr = mirror_x(x_edge)
    yr = 2 * centre_y - y
    block.pin("Metal2", name_n, xr - 1.0, yr - TRACK / 2, xr, yr + TRACK / 2)
for k, net in enumerate(["vdd", "vss"] + SHARED):
    y = centre_y + 20.0 + 2.0 * k
    x = bus_x[net]
    stack(block, "Metal3", "Metal4", x, y, vertical=False)
    block.rect("Metal4", x_edge, y - 0.3, x, y + 0.3)
    block.pin("Metal4", net, x_edge, y - 0.3, x_edge + 1.0, y + 0.3)

block.write(output_path("intcap"))
