# refdiv: reference mirror, the two R-2R ladders and their steering switches

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13 import Block, output_path, stack, tap_row, transistor

block = Block("refdiv")

SLOT = 2.2            # unit pitch of the ladder array
UNIT_LENGTH = 156.0
SLOTS = 34            # 32 units and a dummy at each end
PITCH = 0.6           # track pitch of the channels
TRACK = 0.24          # track width
CLEAR = 0.5           # least distance between the stubs of two nets
PAD = 0.6             # gate contact beside a mirror device


def head_x(slot):
    return slot * SLOT + 0.6


def gap_x(slot):
    """Middle of the gap between slot and slot + 1."""
    return head_x(slot) + SLOT / 2


class Channel:
    """Horizontal tracks, one net a track or several nets end to end, between two rows of pins.

    Every pin is a vertical stub from its row to its net's track. Where a stub from above
    and one from below of two other nets come closer than CLEAR, the upper net's track is
    placed above the lower one's; lines that cross the whole channel must keep clear of
    every stub of another net."""

    def __init__(self, name, track_layer, stub_layer):
        self.name = name
        self.track_layer = track_layer
        self.stub_layer = stub_layer
        self.pins = []
        self.through = []
        self.reach = {}

    def pin(self, net, x, y, side):
        """A stub from (x, y) on the stub layer, entering from above for side +1 and from below for -1."""
        self.pins.append((net, x, y, side))

    def cross(self, net, x):
        self.through.append((net, x))

    def extend(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def spans(self):
        spans = {}
        for net, x, _, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, xs in self.reach.items():
            low, high = spans.get(net, (min(xs), max(xs)))
            spans[net] = (min([low] + xs), max([high] + xs))
        return spans

    def assign(self):
        """Tracks from the top down by the left-edge rule under the above/below constraints.
        Returns an error string, or None."""
        spans = self.spans()
        above = {net: set() for net in spans}
        for index, (net, x, _, side) in enumerate(self.pins):
            for other, x_other, _, side_other in self.pins[index + 1:]:
                if net == other or abs(x - x_other) >= CLEAR:
                    continue
                if side == side_other:
                    return "%s: stubs of %s and %s meet at x = %.2f" % (self.name, net, other, x)
                upper, lower = (net, other) if side > 0 else (other, net)
                above[lower].add(upper)
        for net, x in self.through:
            for other, x_other, _, _ in self.pins:
                if other != net and abs(x - x_other) < CLEAR:
                    return "%s: %s crosses the stub of %s at x = %.2f" % (self.name, net, other, x)
        left = set(spans)
        self.tracks = []
        while left:
            ready = sorted((net for net in left if not above[net] & left), key=lambda net: spans[net][0])
            if not ready:
                return "%s: the stubs of %s close a cycle" % (self.name, " ".join(sorted(left)))
            track, end = [], None
            for net in ready:
                if end is None or spans[net][0] > end + 0.8:
                    track.append(net)
                    end = spans[net][1]
            self.tracks.append(track)
            left -= set(track)
        return None

    def height(self):
        return (len(self.tracks) - 1) * PITCH

    def draw(self, y_top):
        """Tracks from y_top down, then the stubs; returns the height of each net's track."""
        spans = self.spans()
        y = {}
        for k, track in enumerate(self.tracks):
            for net in track:
                y[net] = y_top - k * PITCH
        for net, (low, high) in spans.items():
            block.rect(self.track_layer, low - 0.2, y[net] - TRACK / 2, high + 0.2, y[net] + TRACK / 2)
        for net, x, y_from, _ in self.pins:
            if y_from is not None:
                block.wire(self.stub_layer, [(x, y_from), (x, y[net])])
                block.via(*sorted((self.track_layer, self.stub_layer)), x, y[net])
        return y


def settle(channel):
    error = channel.assign()
    if error:
        sys.exit("refdiv: " + error)


# ladder array
# Both ladders share one row of 32 rhigh units with a dummy at each end. The two units
# of every 2R branch stand at equal distances either side of the middle, so that all
# taps share one centroid, and the series arms take the eight middle slots. The
# branches alternate between the ladders, fine taps innermost. The sourcing ladder
# keeps its nodes on the left and its branch ends on the right, the sinking one the
# other way round.
units = {0: ("vss", "vss"), SLOTS - 1: ("vss", "vss")}
for k in range(1, 5):
    units[17 - k] = ("so%d" % k, "sod%d" % k)
    units[16 + k] = ("si%d" % k, "sid%d" % k)
for offset, (ladder, branch) in enumerate([(side, k) for k in range(6, 0, -1) for side in ("so", "si")], 4):
    node = "%s%d" % (ladder, min(branch, 5))
    middle = "%sm%d" % (ladder, branch)
    end = "%se%d" % (ladder, branch)
    left, right = 16 - offset, 17 + offset
    if ladder == "so":
        units[left], units[right] = (node, middle), (end, middle)
    else:
        units[right], units[left] = (node, middle), (end, middle)

ENDS = {units[slot][0] for slot in units if units[slot][0][2] == "e"}

heads = {}
for slot in range(SLOTS):
    unit = block.device("rhigh", slot * SLOT, 0, w="1.2u", l="%gu" % UNIT_LENGTH)
    heads[slot] = block.shapes_of(unit, "Metal1")
head_low = heads[0][0].center().y
head_high = heads[0][1].center().y

# substrate ties along the array, with the dummies tied to them
array_left = heads[0][0].left - 1.6
array_right = heads[SLOTS - 1][0].right + 1.6
left_tie, right_tie = [
    block.shapes_of(block.device("ptap1", x, -0.5, w="1u", l="%gu" % (UNIT_LENGTH + 1)), "Metal1")[0]
    for x in (array_left - 0.5, array_right - 0.5)]
for head in heads[0]:
    block.rect("Metal1", array_left, head.bottom, head.right, head.top)
for head in heads[SLOTS - 1]:
    block.rect("Metal1", head.left, head.bottom, array_right, head.top)

# bias resistors
# xrbn and xrbp are four 115 um segments each, level with the top of the array, so
# that both ends of each come out at the top.
SEGMENT = 115.0
segment_bottom = UNIT_LENGTH - SEGMENT
bias_heads = []
for index, width in enumerate([1.0] * 4 + [0.5] * 4):
    x = array_left - 3.7 - 2.0 * index
    segment = block.device("rppd", x, segment_bottom, w="%gu" % width, l="%gu" % SEGMENT, b=0)
    bias_heads.append(block.shapes_of(segment, "Metal1"))
for first in (0, 4):
    for pair, end in ((0, 0), (1, 1), (2, 0)):
        a, b = bias_heads[first + pair][end], bias_heads[first + pair + 1][end]
        block.rect("Metal1", b.left, a.bottom, a.right, a.top)
bias_ends = {"iref": bias_heads[0][1], "nbg": bias_heads[3][1], "pbg": bias_heads[4][1], "pin": bias_heads[7][1]}
bias_left = bias_heads[7][0].left - 0.2
bias_tie = block.shapes_of(block.device("ptap1", bias_left - 2.1, segment_bottom - 0.5, w="1u",
                                        l="%gu" % (SEGMENT + 1)), "Metal1")[0]
block.rect("Metal1", bias_tie.left, segment_bottom - 2.0, left_tie.right, segment_bottom - 1.5)
block.rect("Metal1", bias_tie.left, segment_bottom - 2.0, bias_tie.right, bias_tie.bottom + 0.1)
block.rect("Metal1", left_tie.left, segment_bottom - 2.0, left_tie.right, left_tie.bottom + 0.1)
x_vss = bias_tie.left - 1.8          # vss spine, Metal4
cell_left = x_vss - 0.7

# margin lines
# The bias resistor ends and so1 run up the left margin to the mirror, si1 up the right.
x_so1 = (left_tie.left + left_tie.right) / 2
x_si1 = array_right + 1.3
x_vdd = x_si1 + 1.4          # vdd spine, Metal4
cell_right = x_vdd + 0.7
margin_lines = {net: (head.center().x, head.center().y) for net, head in bias_ends.items()}

# ladder channels
# Above the array the branch middles meet and the series arms reach their dummy
# switches, whose outputs come down the gaps of the array to the next ladder node.
top = Channel("top channel", "Metal2", "Metal3")
bottom = Channel("bottom channel", "Metal2", "Metal3")
for slot in range(1, SLOTS - 1):
    low_net, high_net = units[slot]
    top.pin(high_net, head_x(slot), head_high, -1)
    if low_net in ENDS:
        bottom.cross(low_net, head_x(slot))
    else:
        bottom.pin(low_net, head_x(slot), head_low, 1)
    for y in (head_low, head_high):
        stack(block, "Metal1", "Metal3", head_x(slot), y)

# dummy switches of the series arms
# The pmos row lies under the nmos row and shares its straps. Sources go to the next
# ladder node and drains to the arm, as in the schematic.
ARM_COLUMNS = {}
for k in range(1, 5):
    ARM_COLUMNS[16 - 4 * k] = ("so%d" % (k + 1), "sod%d" % k)
    ARM_COLUMNS[18 - 4 * k] = ("so%d" % (k + 1), "sod%d" % k)
    ARM_COLUMNS[14 + 4 * k] = ("si%d" % (k + 1), "sid%d" % k)
    ARM_COLUMNS[16 + 4 * k] = ("si%d" % (k + 1), "sid%d" % k)
risers = {}
for k in range(1, 5):
    risers["so%d" % (k + 1)] = gap_x(17 - 4 * k)
    risers["si%d" % (k + 1)] = gap_x(14 + 4 * k)

for net, x in risers.items():
    top.pin(net, x, head_high, -1)
    bottom.pin(net, x, head_low, 1)
for slot, (source, drain) in ARM_COLUMNS.items():
    top.pin(source, head_x(slot) + 0.55, None, 1)
    top.pin(drain, head_x(slot) + 3.85, None, 1)
bottom.pin("so1", x_so1, head_low, 1)
bottom.pin("si1", x_si1, head_low, 1)
settle(top)

# steering switches
# Each branch end has its six switches in one column straight under its unit, so the
# fine and the coarse taps reach their switches by the same strap. The rows go by
# control line: in the r rows the sourcing switches feed sump and the sinking ones
# sumn, in the n rows the other way round. The summing and vcm lanes run down between
# the two halves.
columns = {slot: units[slot][0] for slot in units if units[slot][0] in ENDS}
ROWS = [("nmos", "r"), ("nmos", "n"), ("nmos", "z"), ("pmos", "z"), ("pmos", "n"), ("pmos", "r")]
ROW_PITCH = 7.9
lane_middle = head_x(16) + 2.0
lanes = {"sumn": lane_middle - 1.2, "vcm": lane_middle, "sump": lane_middle + 1.2}


def drain_net(row, sourcing):
    if row == "z":
        return "vcm"
    return "sump" if (row == "r") == sourcing else "sumn"


def gate_net(kind, row, branch):
    name = ("t" if branch == 6 else "r") + ("p" if row == "r" else row)
    return name + ("b" if kind == "pmos" else "")


# below the array, from the top down
settle(bottom)
y_channel = head_low - 1.3
bottom_y = bottom.draw(y_channel)
y_tap = y_channel - bottom.height() - 1.8
y_rows = {}
y = y_tap - 7.1
for index, (kind, row) in enumerate(ROWS):
    if index == 3:
        y -= 11.4 - ROW_PITCH
    y_rows[(kind, row)] = y
    y -= ROW_PITCH
y_lowest = y_rows[ROWS[-1]]

switch_left = head_x(min(columns)) - 0.6
switch_right = head_x(max(columns)) + 4.6
nmos_ties = [tap_row(block, "ptap1", switch_left, switch_right, y_tap),
             tap_row(block, "ptap1", switch_left, switch_right, y_rows[("nmos", "z")] - 1.9)]
pmos_ties = [tap_row(block, "ntap1", switch_left, switch_right, y_rows[("pmos", "z")] + 7.1),
             tap_row(block, "ntap1", switch_left, switch_right, y_lowest - 1.9)]
block.rect("NWell", switch_left - 0.5, y_lowest - 2.3, switch_right + 0.5, y_rows[("pmos", "z")] + 8.5)

gate_ends = {}
for (kind, row), y in y_rows.items():
    bars = {"left": [], "right": []}
    for slot, end in columns.items():
        sourcing = end.startswith("so")
        device = transistor(block, kind, head_x(slot) + 0.35, y, 30, 0.13, 6)
        stack(block, "Metal1", "Metal3", head_x(slot), y - 0.37)
        x_gate, y_gate, _ = device["g"]
        net = gate_net(kind, row, int(end[3]))
        y_track = y + (6.1 if net[0] == "t" else 6.7)
        block.wire("Metal1", [(x_gate, y_gate), (x_gate, y_track)], 0.2)
        block.via("Metal1", "Metal2", x_gate, y_track)
        gate_ends[net] = (y_track, max(gate_ends.get(net, (0, x_gate))[1], x_gate))
        bars["right" if sourcing else "left"].append((head_x(slot) + 0.35, drain_net(row, sourcing)))

    # drain bars into the lanes, the crossing pair of the n rows stepped apart
    y_bar = y + 2.5
    outer, inner = min(bars["left"])[0], max(bars["left"])[0]
    net = bars["left"][0][1]
    if row == "n":
        step = inner + 4.5
        block.wire("Metal2", [(outer + 0.5, y_bar), (step, y_bar), (step, y_bar + 0.9), (lanes[net], y_bar + 0.9)], 0.3)
        block.via("Metal2", "Metal3", lanes[net], y_bar + 0.9)
    else:
        block.wire("Metal2", [(outer + 0.5, y_bar), (lanes[net], y_bar)], 0.3)
        block.via("Metal2", "Metal3", lanes[net], y_bar)
    outer, inner = max(bars["right"])[0], min(bars["right"])[0]
    net = bars["right"][0][1]
    if row == "n":
        step = inner - 1.5
        block.wire("Metal2", [(outer + 2.8, y_bar), (step, y_bar), (step, y_bar - 0.9), (lanes[net], y_bar - 0.9)], 0.3)
        block.via("Metal2", "Metal3", lanes[net], y_bar - 0.9)
    else:
        block.wire("Metal2", [(outer + 2.8, y_bar), (lanes[net], y_bar)], 0.3)
        block.via("Metal2", "Metal3", lanes[net], y_bar)

# column straps up to the b units, lanes down to the bottom edge
for slot in columns:
    block.wire("Metal3", [(head_x(slot), y_lowest - 0.37), (head_x(slot), head_low)], 0.3)
cell_bottom = y_lowest - 3.0
for net, x in lanes.items():
    block.wire("Metal3", [(x, y_rows[ROWS[0]] + 2.5), (x, cell_bottom)], 0.3)
    block.pin("Metal3", net, x - 0.15, cell_bottom, x + 0.15, cell_bottom + 1.0)

# control lines out to the left edge
for net, (y_track, x_end) in gate_ends.items():
    block.rect("Metal2", cell_left, y_track - TRACK / 2, x_end + 0.2, y_track + TRACK / 2)
    block.pin("Metal2", net, cell_left, y_track - TRACK / 2, cell_left + 1.0, y_track + TRACK / 2)

# array ties down to the substrate row of the switches
for column in (left_tie, right_tie):
    block.rect("Metal1", column.left, nmos_ties[0].top - 0.1, column.right, column.bottom + 0.1)
block.rect("Metal1", cell_left + 0.2, nmos_ties[0].bottom, nmos_ties[0].left + 0.1, nmos_ties[0].top)
block.rect("Metal1", cell_left + 0.2, nmos_ties[1].bottom, nmos_ties[1].left + 0.1, nmos_ties[1].top)
for tie_row in nmos_ties:
    stack(block, "Metal1", "Metal4", x_vss, tie_row.center().y, vertical=False)

# above the array, from the bottom up
y_top_channel = head_high + 1.1 + top.height()
top_y = top.draw(y_top_channel)
for net, x in risers.items():
    block.wire("Metal3", [(x, bottom_y[net]), (x, top_y[net])])

y_arm_tie = y_top_channel + 0.8
y_pmos_arm = y_arm_tie + 1.8
y_nmos_arm = y_pmos_arm + 8.9
arm_left = head_x(min(ARM_COLUMNS)) - 0.2
arm_right = head_x(max(ARM_COLUMNS)) + 5.0
arm_ntap = tap_row(block, "ntap1", arm_left, arm_right, y_arm_tie)
arm_ptap = tap_row(block, "ptap1", arm_left, arm_right, y_pmos_arm + 7.1)
block.rect("NWell", arm_left - 0.5, y_arm_tie - 0.3, arm_right + 0.5, y_pmos_arm + 5.5)
arm_gates = {"pmos": [], "nmos": []}
for slot, (source, drain) in ARM_COLUMNS.items():
    x_source, x_drain = head_x(slot) + 0.55, head_x(slot) + 3.85
    for kind, y in (("pmos", y_pmos_arm), ("nmos", y_nmos_arm)):
        device = transistor(block, kind, head_x(slot) + 0.9, y, 30, 0.13, 6)
        stack(block, "Metal1", "Metal3", x_source, y - 0.37)
        block.rect("Metal2", x_drain - 0.3, y + 2.35, x_drain + 0.145, y + 2.65)
        block.via("Metal2", "Metal3", x_drain, y + 2.5)
        x_gate, y_gate, _ = device["g"]
        block.wire("Metal1", [(x_gate, y_gate), (x_gate, y + 6.1)], 0.2)
        block.via("Metal1", "Metal2", x_gate, y + 6.1)
        arm_gates[kind].append(x_gate)
    block.wire("Metal3", [(x_source, y_nmos_arm - 0.37), (x_source, top_y[source])])
    block.wire("Metal3", [(x_drain, y_nmos_arm + 2.5), (x_drain, top_y[drain])])
    block.via("Metal2", "Metal3", x_source, top_y[source])
    block.via("Metal2", "Metal3", x_drain, top_y[drain])


# cascode mirrors
# Units of 4 um fingers in common-centroid order with a dummy at each end of every
# group. The nmos groups hang from their rail above the mirror channel and the pmos
# groups stand on theirs below it; every terminal drops a Metal2 stub to its track.
def unit_width(length, fingers):
    return 0.68 + fingers * length + (fingers - 1) * 0.38


def group(kind, x0, y0, length, parts, gate, facing, draw):
    """Units left to right from x = x0 with their Activ from y0 to y0 + 4, parts giving
    the strip nets of each unit. A unit with every strip on the rail is a dummy and has
    its gate on the rail too. The others share one gate bar with a contact beyond each
    end. Returns the pins (net, x, y) and the right end."""
    rail = "vss" if kind == "nmos" else "vdd"
    dummy = [all(net == rail for net in strips) for strips in parts]
    lefts = []
    x = x0 + PAD
    for index, strips in enumerate(parts):
        lefts.append(x)
        x += unit_width(length, len(strips) - 1)
        if index + 1 < len(parts):
            x += 1.2 if dummy[index] or dummy[index + 1] else 0.6
    right = x + PAD
    if facing > 0:
        bar, pin_y, rail_y = (y0 + 4.18, y0 + 4.48), y0 + 3.82, y0 - 0.75
    else:
        bar, pin_y, rail_y = (y0 - 0.48, y0 - 0.18), y0 + 0.18, y0 + 4.75
    middle = (bar[0] + bar[1]) / 2
    pins = []
    live = [index for index in range(len(parts)) if not dummy[index]]
    ends = (lefts[live[0]] - 0.45, lefts[live[-1]] + unit_width(length, len(parts[live[-1]]) - 1) + 0.45)
    for x in ends:
        pins.append((gate, x, middle))
    for left, strips in zip(lefts, parts):
        for k, net in enumerate(strips):
            xs = left + 0.15 + k * (length + 0.38)
            if net != rail:
                pins.append((net, xs, pin_y))
    if not draw:
        return pins, right

    rail_band = (y0 - 1.67, y0 - 0.73) if facing > 0 else (y0 + 4.73, y0 + 5.67)
    block.rect("Metal1", x0, rail_band[0], right, rail_band[1])
    for left, strips, off in zip(lefts, parts, dummy):
        fingers = len(strips) - 1
        width = unit_width(length, fingers)
        block.device(kind, left, y0, w="%gu" % (4 * fingers), l="%gu" % length, ng=fingers)
        for k, net in enumerate(strips):
            xs = left + 0.15 + k * (length + 0.38)
            if net == rail:
                block.rect("Metal1", xs - 0.08, min(rail_y, y0), xs + 0.08, max(rail_y, y0 + 4))
            else:
                block.rect("Metal1", xs - 0.145, pin_y - 0.18, xs + 0.145, pin_y + 0.18)
                block.via("Metal1", "Metal2", xs, pin_y)
        if off:
            outer = left - 0.45 if left == lefts[0] else left + width + 0.45
            x1, x2 = sorted((outer, left + width / 2))
            block.rect("GatPoly", min(x1, outer - 0.15), bar[0], max(x2, outer + 0.15), bar[1])
            block.rect("Cont", outer - 0.08, middle - 0.08, outer + 0.08, middle + 0.08)
            block.rect("Metal1", outer - 0.13, min(middle, rail_y) - 0.17, outer + 0.13, max(middle, rail_y) + 0.17)
    block.rect("GatPoly", ends[0] - 0.15, bar[0], ends[1] + 0.15, bar[1])
    if kind == "pmos":
        block.rect("pSD", x0 + PAD - 0.18, y0 - 0.3, right - PAD + 0.18, y0 + 4.3)
    for x in ends:
        block.rect("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        block.rect("Metal1", x - 0.15, middle - 0.17, x + 0.15, middle + 0.17)
        block.via("Metal1", "Metal2", x, middle)
    return pins, right


NMOS_MIRROR = [["vss", "vss"], ["vss", "nx0"], ["vss", "nx1"], ["vss", "nx2"], ["nx1", "vss"], ["nx0", "vss"],
               ["vss", "vss"]]
NMOS_CASCODE = [["vss", "vss"], ["nx0", "nbg"], ["nx1", "si1"], ["nx2", "pin"], ["si1", "nx1"], ["nbg", "nx0"],
                ["vss", "vss"]]
PMOS_MIRROR = [["vdd", "vdd"], ["vdd", "px1", "vdd", "px0", "vdd", "px1", "vdd"], ["vdd", "vdd"]]
PMOS_CASCODE = [["vdd", "vdd"], ["so1", "px1", "so1"], ["pbg", "px0", "pbg"], ["so1", "px1", "so1"], ["vdd", "vdd"]]

margin_lines["so1"] = (x_so1, head_high)
margin_lines["si1"] = (x_si1, head_high)

y_lower = y_nmos_arm + 8.2
y_channel_floor = y_lower + 5.0


def lower_row(x0, draw):
    pins, x = group("pmos", x0, y_lower, 4.0, PMOS_MIRROR, "pbg", 1, draw)
    more, x = group("pmos", x + 1.0, y_lower, 1.0, PMOS_CASCODE, "pin", 1, draw)
    return pins + more, x


def upper_row(y0, draw):
    pins, x = group("nmos", cell_left + 0.5, y0, 8.0, NMOS_MIRROR, "nbg", -1, draw)
    more, x = group("nmos", x + 1.0, y0, 1.0, NMOS_CASCODE, "iref", -1, draw)
    return pins + more, x


# pmos row slid along until the two rows' stubs allow an order of tracks
upper_pins, upper_right = upper_row(0.0, False)
for step in range(200):
    lower_x = 1.0 + 0.1 * step
    mirror = Channel("mirror channel", "Metal3", "Metal2")
    lower_pins, lower_right = lower_row(lower_x, False)
    for net, x, _ in upper_pins:
        mirror.pin(net, x, None, 1)
    for net, x, y in lower_pins:
        mirror.pin(net, x, y, -1)
    for net, (x, _) in margin_lines.items():
        mirror.pin(net, x, y_channel_floor - 1.0, -1)
    mirror.extend("iref", cell_left)
    if lower_right < x_si1 - 1.0 and mirror.assign() is None:
        break
else:
    sys.exit("refdiv: no place for the pmos mirror row")

y_upper = y_channel_floor + 0.3 + mirror.height() + 1.1
upper_pins, _ = upper_row(y_upper, True)
mirror.pins = [pin for pin in mirror.pins if pin[3] < 0] + [(net, x, y, 1) for net, x, y in upper_pins]
mirror_y = mirror.draw(y_upper - 1.1)
lower_row(lower_x, True)
for net, (x, y) in margin_lines.items():
    if net not in ("so1", "si1"):
        stack(block, "Metal1", "Metal3", x, y)
    block.wire("Metal3", [(x, y if net not in ("so1", "si1") else head_low), (x, y_channel_floor - 1.0)])
    block.via("Metal2", "Metal3", x, y_channel_floor - 1.0)
block.pin("Metal3", "iref", cell_left, mirror_y["iref"] - TRACK / 2, cell_left + 1.0, mirror_y["iref"] + TRACK / 2)

# mirror ties and well
pmos_rail = tap_row(block, "ntap1", lower_x + 0.2, lower_right - 0.2, y_lower - 1.7)
block.rect("NWell", lower_x - 0.3, y_lower - 2.0, lower_right + 0.3, y_lower + 4.8)
nmos_rail = tap_row(block, "ptap1", cell_left + 0.3, upper_right - 0.2, y_upper + 4.7)
cell_top = y_upper + 6.2

# supply spines
block.rect("Metal4", x_vss - 0.6, cell_bottom, x_vss + 0.6, cell_top)
block.rect("Metal4", x_vdd - 0.6, cell_bottom, x_vdd + 0.6, cell_top)
block.pin("Metal4", "vss", x_vss - 0.6, cell_bottom, x_vss + 0.6, cell_bottom + 1.0)
block.pin("Metal4", "vdd", x_vdd - 0.6, cell_bottom, x_vdd + 0.6, cell_bottom + 1.0)
for tie_row in (arm_ptap, nmos_rail):
    block.rect("Metal1", cell_left + 0.2, tie_row.bottom, tie_row.left + 0.1, tie_row.top)
    stack(block, "Metal1", "Metal4", x_vss, tie_row.center().y, vertical=False)
for tie_row in pmos_ties + [arm_ntap, pmos_rail]:
    block.rect("Metal1", tie_row.right - 0.1, tie_row.bottom, cell_right - 0.2, tie_row.top)
    stack(block, "Metal1", "Metal4", x_vdd, tie_row.center().y, vertical=False)
block.rect("Metal1", nmos_ties[0].right - 0.1, nmos_ties[0].bottom, right_tie.right, nmos_ties[0].top)
for y in (segment_bottom + 10.0, UNIT_LENGTH - 10.0):
    block.rect("Metal1", cell_left + 0.2, y - 0.3, bias_tie.right, y + 0.3)
    stack(block, "Metal1", "Metal4", x_vss, y, vertical=False)
y = y_pmos_arm + 6.1
block.rect("Metal2", cell_left + 0.2, y - TRACK / 2, max(arm_gates["pmos"]) + 0.2, y + TRACK / 2)
stack(block, "Metal2", "Metal4", x_vss, y, vertical=False)
y = y_nmos_arm + 6.1
block.rect("Metal2", min(arm_gates["nmos"]) - 0.2, y - TRACK / 2, cell_right - 0.2, y + TRACK / 2)
stack(block, "Metal2", "Metal4", x_vdd, y, vertical=False)

block.write(output_path("refdiv"))
