# inres: input resistor chains and their T-switches

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13 import Block, output_path, riser, stack, tap_row, transistor

TRACK = 0.3      # Metal2 track width
PITCH = 0.7      # Metal2 track pitch


# resistor array
RESISTOR_LENGTH = 194.4
STRIPE_PITCH = 2.0
STRIPES = 18               # 16 units and one dummy at each end

block = Block("inres")

heads_bottom = []
heads_top = []
for index in range(STRIPES):
    instance = block.device("rppd", index * STRIPE_PITCH, 0, w="1u", l="%gu" % RESISTOR_LENGTH, b=0)
    heads = block.shapes_of(instance, "Metal1")
    heads_bottom.append(heads[0])
    heads_top.append(heads[1])


def centre(head):
    return ((head.left + head.right) / 2, (head.bottom + head.top) / 2)


# Stripes 1 to 16 alternate p and n. The p chain runs from sump at stripe 1 to ap at
# stripe 15 over the odd stripes, and the n chain is its mirror image, from sumn at
# stripe 16 to an at stripe 2.
p_chain = list(range(1, 16, 2))
n_chain = list(range(16, 1, -2))

# Chain links alternate between the top and bottom heads. Where a p link and an n link
# overlap, the outer one is lifted 0.9 um on a Metal1 stub.
def link(first, second, heads, outward, lifted):
    (xa, ya), (xb, yb) = centre(heads[first]), centre(heads[second])
    y = ya + outward * (0.9 if lifted else 0)
    for xs in (xa, xb):
        if lifted:
            block.rect("Metal1", xs - 0.15, min(ya, y), xs + 0.15, max(ya, y) + 0.105)
        block.via("Metal1", "Metal2", xs, y)
    block.wire("Metal2", [(xa, y), (xb, y)], 0.2)


for chain, lift_top in ((p_chain, False), (n_chain, True)):
    for step, (first, second) in enumerate(zip(chain, chain[1:])):
        if step % 2 == 0:
            link(first, second, heads_top, 1, lift_top)
        else:
            link(first, second, heads_bottom, -1, not lift_top)

# dummy stripes to vss
array_left = heads_bottom[0].left - 1.6
array_right = heads_bottom[-1].right + 1.6
for head in (heads_bottom[0], heads_top[0]):
    block.rect("Metal1", array_left, head.bottom, head.right, head.top)
for head in (heads_bottom[-1], heads_top[-1]):
    block.rect("Metal1", head.left, head.bottom, array_right, head.top)

# substrate ties along the array
columns = []
for x in (array_left - 0.5, array_right - 0.5):
    column = block.device("ptap1", x, -0.5, w="1u", l="%gu" % (RESISTOR_LENGTH + 1))
    columns.append(block.shapes_of(column, "Metal1")[0])

# switches
# Each side has its nmos group outside and its pmos group inside, so that one NWell
# holds both pmos groups. The n side sits on the left, under the end of its chain.
centre_x = (array_left + array_right) / 2
y_device = -12.0
tracks = {net: -3.0 - PITCH * k for k, net in enumerate(["a", "vcm", "intb", "int", "m", "in"])}
SHARED = ("vcm", "int", "intb")

# name: kind, width, fingers, drain, gate, source
SWITCHES = {
    "n1": ("nmos", 8, 2, "in", "int", "m"),
    "n2": ("nmos", 8, 2, "m", "int", "a"),
    "n3": ("nmos", 1, 1, "m", "intb", "vcm"),
    "n4": ("nmos", 2, 1, "a", "intb", "vcm"),
    "p1": ("pmos", 16, 4, "in", "intb", "m"),
    "p2": ("pmos", 16, 4, "m", "intb", "a"),
    "p3": ("pmos", 2, 1, "m", "int", "vcm"),
    "p4": ("pmos", 4, 1, "a", "int", "vcm"),
}
# from the centre outwards
ORDER = ["p1", "p2", "p4", "p3", "n3", "n4", "n2", "n1"]
DEVICE_GAP = 1.6
GROUP_GAP = 3.0


def activ_width(name):
    return SWITCHES[name][2] * 0.68 + 0.3


# Activ spans measured from the centre line
spans = {}
cursor = 1.5
for name in ORDER:
    if name == "n3":
        cursor += GROUP_GAP
    spans[name] = (cursor, cursor + activ_width(name))
    cursor += activ_width(name) + DEVICE_GAP
side_width = cursor + 1.0

track_ends = {}
for side, sign in (("p", 1), ("n", -1)):
    for name in ORDER:
        kind, width, fingers, drain, gate, source = SWITCHES[name]
        inner, outer = spans[name]
        x0 = centre_x + inner if sign > 0 else centre_x - outer
        device = transistor(block, kind, x0, y_device, width, 0.3, fingers, flip=sign < 0)
        for terminal, net in (("d", drain), ("g", gate), ("s", source)):
            xr = riser(block, *device[terminal], tracks[net])
            key = net if net in SHARED else net + side
            track_ends.setdefault(key, []).append(xr)

# resistor ends down to their switches
for stripe, key in ((p_chain[-1], "ap"), (n_chain[-1], "an")):
    x, y = centre(heads_bottom[stripe])
    stack(block, "Metal1", "Metal3", x, y)
    block.wire("Metal3", [(x, y), (x, tracks["a"])])
    block.via("Metal2", "Metal3", x, tracks["a"])
    track_ends[key].append(x)

cell_left = centre_x - side_width
cell_right = centre_x + side_width

# tracks, the shared ones and the inputs out to the cell edges
for key, xs in track_ends.items():
    net = key if key in SHARED else key[:-1]
    y = tracks[net]
    low, high = min(xs) - 0.15, max(xs) + 0.15
    if key in SHARED:
        low, high = cell_left, cell_right
    elif key == "inp":
        high = cell_right
    elif key == "inn":
        low = cell_left
    block.rect("Metal2", low, y - TRACK / 2, high, y + TRACK / 2)
    if key in SHARED or key in ("inp", "inn"):
        edge = low if key != "inp" else high - 1.0
        block.pin("Metal2", key, edge, y - TRACK / 2, edge + 1.0, y + TRACK / 2)

# summing-node ends out to the cell edges
for stripe, edge, name in ((p_chain[0], cell_left, "sump"), (n_chain[0], cell_right, "sumn")):
    x, y = centre(heads_bottom[stripe])
    block.via("Metal1", "Metal2", x, y)
    block.wire("Metal2", [(x, y), (edge, y)], 0.3)
    low = edge if edge < x else edge - 1.0
    block.pin("Metal2", name, low, y - 0.15, low + 1.0, y + 0.15)

# tie rows under the switches, NWell over the pmos groups
tap_y = y_device - 2.0
pmos_half = spans["p3"][1] + 0.8
nwell_tie = tap_row(block, "ntap1", centre_x - pmos_half, centre_x + pmos_half, tap_y)
block.rect("NWell", centre_x - pmos_half - 0.2, tap_y - 0.5, centre_x + pmos_half + 0.2, y_device + 4.6)
substrate_ties = []
for sign in (1, -1):
    inner, outer = spans["n3"][0] - 0.8, spans["n1"][1] + 0.8
    a, b = sorted((centre_x + sign * inner, centre_x + sign * outer))
    substrate_ties.append(tap_row(block, "ptap1", a, b, tap_y))

# vdd on Metal2 at the bottom edge
tie_y = (nwell_tie.bottom + nwell_tie.top) / 2
for x in (centre_x - 2.0, centre_x, centre_x + 2.0):
    block.via("Metal1", "Metal2", x, tie_y)
block.pin("Metal2", "vdd", centre_x - 2.5, tap_y - 0.5, centre_x + 2.5, nwell_tie.top)

# vss on Metal4, joining the tie rows and the ptap columns of the array
for tie in substrate_ties:
    for x in (tie.left + 0.5, tie.right - 0.5):
        stack(block, "Metal1", "Metal4", x, tie_y, vertical=False)
for column in columns:
    x = (column.left + column.right) / 2
    stack(block, "Metal1", "Metal4", x, 0.5)
    block.wire("Metal4", [(x, 0.5), (x, tie_y)], 0.5)
block.wire("Metal4", [(cell_left, tie_y), (cell_right, tie_y)], 0.6)
block.pin("Metal4", "vss", cell_left, tie_y - 0.3, cell_left + 1.0, tie_y + 0.3)

block.write(output_path("inres"))
