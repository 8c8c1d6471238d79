# bias: beta multiplier with start-up, bias lines and the vcm divider

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13 import Cell, move, output_path

# The transistors stand in two rows around a channel of Metal4 tracks, one track a net,
# and every terminal sends a Metal3 riser into it: up from the nmos row, whose gates
# are on top, and down from the pmos row, whose well tie is underneath. The resistors
# lie above as horizontal stripes, and Metal3 columns at the left edge take their
# ends to the channel. The capacitors sit over everything, xcn and xcp over the
# channel and xcb1 and xcb2 over the resistors. Nets of the nmos row alone take the
# low tracks, so that few risers from the two rows cross.
TRACKS = ["nx1", "nx", "nx2", "ns", "nc2", "ncas", "na", "st", "nb", "pb1", "pb2", "nb1", "nb2", "vdd", "vss"]
TRACK_BASE = 3.5
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
RISER_GAP = 0.6        # least distance between two riser columns
ROW_X = 6.0            # left end of the transistor rows
COLUMNS = {"vss": 1.0, "vdd": 2.0, "ns": 3.0, "vcm": 4.0}
PORTS = ["vdd", "vss", "nb1", "pb1", "nb2", "pb2", "vcm"]
PMOS_Y = 16.5

# name: length, finger width, strips left to right, gate, dummies, gap after (um)
# The core pair is common-centroid: xmn1 sits between the two halves of xmn2 and
# the pb copies xmn5 and xmn6 close the group, with a dummy at each end.
NMOS = [
    ("xmn5", 4, 2, ["nx1", "vss"], "na", (True, False), 1.0),
    ("xmn2a", 4, 2, ["ns", "nb", "ns", "nb", "ns"], "na", (False, False), 1.0),
    ("xmn1", 4, 2, ["vss", "nx"], "na", (False, False), 1.0),
    ("xmn2b", 4, 2, ["ns", "nb", "ns", "nb", "ns"], "na", (False, False), 1.0),
    ("xmn6", 4, 2, ["vss", "nx2"], "na", (False, True), 1.5),
    ("xmns", 4, 0.5, ["st", "vss"], "na", (False, False), 1.5),
    ("xmn7", 4, 1, ["nc2", "ncas"], "ncas", (False, False), 1.0),
    ("xmn8", 4, 1, ["vss", "nc2"], "nc2", (False, False), 1.5),
    ("xmn3", 1, 2, ["vss", "nb1"], "nb1", (False, False), 1.0),
    ("xmc5", 1, 2, ["nx1", "pb1"], "ncas", (False, False), 1.0),
    ("xmc1", 1, 2, ["nx", "na"], "ncas", (False, False), 1.0),
    ("xmc6", 1, 2, ["pb2", "nx2"], "ncas", (False, False), 1.0),
    ("xmn4", 1, 2, ["nb2", "vss"], "nb2", (False, False), 1.5),
    ("xmst", 1, 2, ["na", "nb"], "st", (False, False), 0.0),
]

# The core mirror is ABBA in 2 um fingers (xmp1 A, the diode xmp2 B) between the
# nb1 and nb2 copies, also in 2 um fingers, with a dummy at each end of the group.
PMOS = [
    ("xmp5", 1, 4, ["pb1", "vdd"], "pb1", (False, False), 1.0),
    ("xmp6", 1, 4, ["vdd", "pb2"], "pb2", (False, False), 1.5),
    ("xmp3", 4, 2, ["vdd", "nb1", "vdd"], "nb", (True, False), 1.0),
    ("xmp12", 4, 2, ["na", "vdd", "nb", "vdd", "na"], "nb", (False, False), 1.0),
    ("xmp4", 4, 2, ["vdd", "nb2", "vdd"], "nb", (False, True), 1.5),
    ("xmp7", 4, 1, ["vdd", "ncas"], "nb", (False, False), 1.5),
    ("xmps", 50, 0.15, ["vdd", "st"], "vss", (False, False), 0.0),
]
JOINED = {"nmos": ["xmn5", "xmn2a", "xmn1", "xmn2b", "xmn6"], "pmos": ["xmp3", "xmp12", "xmp4"]}

# resistor stripes, bottom to top, each (name, length); links join stripe ends in series
RESISTOR_X = 6.5
RESISTOR_Y = 26.0
STRIPE_PITCH = 2.0
XRS = 97.5        # xrs, 390 um as four stripes
XDIV = 115.0      # xrt and xrb, 460 um each as four stripes
STRIPES = [("dummy", XRS), ("s1", XRS), ("s2", XRS), ("s3", XRS), ("s4", XRS), ("dummy", XRS),
           ("dummy", XDIV), ("a0", XDIV), ("b1", XDIV), ("b2", XDIV), ("a3", XDIV),
           ("a4", XDIV), ("b5", XDIV), ("b6", XDIV), ("a7", XDIV), ("dummy", XDIV)]
# Links between neighbours are Metal1; a link that jumps over a nested pair is Metal2.
LINKS = [("s1", "s2", "right"), ("s2", "s3", "left"), ("s3", "s4", "right"),
         ("a0", "a3", "right"), ("b1", "b2", "right"), ("a3", "a4", "left"), ("b2", "b5", "left"),
         ("a4", "a7", "right"), ("b5", "b6", "right")]
ENDS = {"s1": "ns", "s4": "vss", "a0": "vdd", "b1": "vcm", "a7": "vcm", "b6": "vss"}

# capacitors: MIM lower left corners
XCN = (7.0, -1.0)
XCP = (46.0, -1.0)
XCB1 = (1.0, 38.5)
XCB2 = (61.7, 38.5)
SMALL = 36.5
LARGE = 57.7


def active_width(c, kind, w, l, fingers):
    """Activ width of a PCell as row() will draw it."""
    probe = c.device(kind, 0, 0, w="%.2fu" % (w * fingers), l="%gu" % l, ng=fingers)
    width = c.shapes_of(probe, "Activ")[0].width()
    probe.delete()
    return width


def place_row(c, kind, devices, y0, joined):
    """Place a row of devices left to right from ROW_X, gates on the bar above, and
    join the gate lines of the matched group."""
    rail = "vss" if kind == "nmos" else "vdd"
    infos = {}
    cursor = ROW_X
    for name, length, width, strips, gate, dummies, gap in devices:
        fingers = len(strips) - 1
        if dummies[0]:
            cursor += active_width(c, kind, width, length, 1) + 0.3
        span = active_width(c, kind, width, length, fingers)
        info = c.row(kind, cursor + span / 2, y0, width, length, strips, [(gate, "t")] * fingers, rail,
                     dummies=dummies)
        info["gate"] = gate
        # Below 0.3 um the PCell's strips start 20 nm above the active edge, and the
        # rail stub that row() draws up to the edge would stop short of them.
        if width < 0.3:
            for x, net in zip(info["strips"], strips):
                if net == rail:
                    c.rect("Metal1", x - 0.08, y0 - 0.1, x + 0.08, y0 + 0.1)
        infos[name] = info
        cursor = info["hi"] + gap
    first, last = infos[joined[0]]["lines"]["t"], infos[joined[-1]]["lines"]["t"]
    c.wire("Metal2", [(first[1], first[0]), (last[2], first[0])])
    return infos


def terminals_of(infos, joined, direction):
    """(net, landings, direction) for every terminal of a row off its rail.

    A landing is a piece of Metal2 (y, x1, x2) that the riser must reach."""
    group = [infos[name] for name in joined]
    first, last = group[0]["lines"]["t"], group[-1]["lines"]["t"]
    joined_line = (first[0], first[1], last[2])
    found = []
    diode_on_line = False
    for name, info in infos.items():
        gate = info["gate"]
        line = joined_line if name in joined else info["lines"]["t"]
        for net, track in info["tracks"].items():
            found.append((net, [track] + ([line] if net == gate else []), direction))
            diode_on_line = diode_on_line or (name in joined and net == gate)
        if gate not in info["tracks"] and name not in joined:
            found.append((gate, [line], direction))

    # the joined line needs a riser of its own unless a diode of the group lands on it
    if not diode_on_line:
        middle = group[len(group) // 2]["lines"]["t"]
        found.append((group[0]["gate"], [(first[0], middle[1], middle[2])], direction))
    return found


def candidates(landings):
    """x positions on a 0.05 um grid common to every landing: the ends, then out from the middle."""
    low = max(x1 for _, x1, _ in landings)
    high = min(x2 for _, _, x2 in landings)
    if high < low - 1e-6:
        raise RuntimeError("bias: landings %s have no common x" % landings)
    steps = int(round((high - low) / 0.05))
    xs = [round(low + k * 0.05, 3) for k in range(steps + 1)]
    middle = (low + high) / 2
    ends = [low, high]
    return ends + sorted(xs, key=lambda x: abs(x - middle))


class Router:
    """Metal3 risers into the Metal4 channel, kept clear of each other."""

    def __init__(self, c, track_y):
        self.c = c
        self.track_y = track_y
        self.risers = []
        self.reach = {net: [] for net in track_y}

    def clear(self, x, low, high):
        return all(abs(x - xo) >= RISER_GAP or high + 0.5 <= lo or hi + 0.5 <= low
                   for _, xo, lo, hi in self.risers)

    def column(self, net, x, low, high):
        self.risers.append((net, x, low, high))
        self.c.wire("Metal3", [(x, low), (x, high)])

    def route(self, net, landings, direction, from_metal=2):
        track = self.track_y[net]
        ys = [y for y, _, _ in landings]
        low, high = (min(ys), track) if direction == "up" else (track, max(ys))
        for x in candidates(landings):
            if self.clear(x, low, high):
                break
        else:
            raise RuntimeError("bias: no room for a %s riser over %s" % (net, landings))
        self.column(net, x, low, high)
        for y in ys:
            if from_metal == 2:
                self.c.rect("Metal2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)
            self.c.vias(x, y, from_metal, 3)
        self.c.vias(x, track, 3, 4)
        self.reach[net].append(x)
        return x


def resistors(c):
    """The stripes and their links; returns the left-end terminals of each net."""
    heads = {}
    dummies = []
    for index, (name, length) in enumerate(STRIPES):
        y = RESISTOR_Y + index * STRIPE_PITCH
        stripe = c.device("rppd", 0, 0, rotation=1, w="1u", l="%gu" % length, b=0)
        metal = c.shapes_of(stripe, "Metal1")
        move(stripe, RESISTOR_X - metal[0].center().x, y - metal[0].center().y)
        metal = c.shapes_of(stripe, "Metal1")
        ends = (metal[0], metal[-1])
        if name == "dummy":
            dummies.append(ends)
        else:
            heads[name] = ends

    # links
    for first, second, side in LINKS:
        a = heads[first][0 if side == "left" else 1]
        b = heads[second][0 if side == "left" else 1]
        x = a.center().x
        if abs(a.center().y - b.center().y) <= STRIPE_PITCH + 1e-6:
            c.rect("Metal1", a.left, min(a.bottom, b.bottom), a.right, max(a.top, b.top))
        else:
            c.via("Metal1", "Metal2", x, a.center().y)
            c.via("Metal1", "Metal2", x, b.center().y)
            c.wire("Metal2", [(x, a.center().y), (x, b.center().y)])

    # dummies and terminals
    ends = {net: [] for net in COLUMNS}
    for left, right in dummies:
        y = left.center().y
        c.via("Metal1", "Metal2", left.center().x, y)
        c.via("Metal1", "Metal2", right.center().x, y)
        c.wire("Metal2", [(left.center().x, y), (right.center().x, y)])
        ends["vss"].append((left.center().x, y))
    for name, net in ENDS.items():
        head = heads[name][0]
        c.via("Metal1", "Metal2", head.center().x, head.center().y)
        ends[net].append((head.center().x, head.center().y))
    return ends


def plate_tab(c, side, edge, along, across):
    """TopMetal1 from a top plate out over its MIM edge to a TopVia1, and down to Metal4.

    side is "left", "right" or "down", edge is the MIM edge it crosses, along the
    tab's place on that edge and across its reach into the plate. Returns the landing."""
    out = 1.2
    if side == "down":
        x, y = along, edge - out
        c.rect("TopMetal1", x - 0.82, y - 0.63, x + 0.82, edge + across)
    else:
        sign = 1 if side == "right" else -1
        x, y = edge + sign * out, along
        c.rect("TopMetal1", min(edge - sign * across, x + sign * 0.63), y - 0.82,
               max(edge - sign * across, x + sign * 0.63), y + 0.82)
    c.pad("TopVia1", x, y, 0.42)
    c.pad("Metal5", x, y, 0.62)
    c.pad("Via4", x, y, 0.19)
    c.pad("Metal4", x, y, 0.29)
    return x, y


def draw():
    c = Cell("bias")
    track_y = {net: TRACK_BASE + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    router = Router(c, track_y)

    # transistor rows
    nmos = place_row(c, "nmos", NMOS, 0.0, JOINED["nmos"])
    pmos = place_row(c, "pmos", PMOS, PMOS_Y, JOINED["pmos"])
    n_hi = max(i["hi"] for i in nmos.values())
    p_lo = min(i["lo"] for i in pmos.values())
    p_hi = max(i["hi"] for i in pmos.values())

    # ties: the substrate tie reaches the vss column, the well tie runs under the pmos row
    ptap = c.tap("nmos", COLUMNS["vss"] - 0.5, n_hi + 0.5, 0.0)
    ntap = c.tap("pmos", p_lo - 0.2, p_hi + 0.2, PMOS_Y)
    top = max(i["lines"]["t"][0] for i in pmos.values()) + 0.5
    c.rect("NWell", p_lo - 0.5, ntap.bottom - 0.5, p_hi + 0.5, top)

    # risers, the single-position ones first
    terminals = terminals_of(nmos, JOINED["nmos"], "up") + terminals_of(pmos, JOINED["pmos"], "down")
    terminals.sort(key=lambda t: len(candidates(t[1])))
    for net, landings, direction in terminals:
        router.route(net, landings, direction)

    # supply risers from the ties, spread along each tie
    for tie, net, direction in ((ptap, "vss", "up"), (ntap, "vdd", "down")):
        y = tie.center().y
        lo, hi = max(tie.left + 0.5, ROW_X), tie.right - 0.5
        span = sorted((y, track_y[net]))
        spots = [round(lo + k * 0.05, 3) for k in range(int((hi - lo) / 0.05) + 1)]
        placed = 0
        for k in range(4):
            target = lo + k * (hi - lo) / 3
            free = [x for x in spots if router.clear(x, *span)]
            if free:
                x = min(free, key=lambda x: abs(x - target))
                router.route(net, [(y, x, x)], direction, from_metal=1)
                placed += 1
        if placed < 2:
            raise RuntimeError("bias: only %d %s ties reach the channel" % (placed, net))

    # resistors
    res_ends = resistors(c)

    # capacitors
    for x, y in (XCN, XCP):
        c.capacitor(x, y, SMALL)
    for x, y in (XCB1, XCB2):
        c.capacitor(x, y, LARGE)

    # xcn: top plate na out to the left, bottom plate vss onto its track
    x, y = plate_tab(c, "left", XCN[0], track_y["na"], 1.5)
    router.reach["na"].append(x)
    x = XCN[0] - 0.3
    c.vias(x, track_y["vss"], 4, 5)
    router.reach["vss"].append(x)

    # xcp: top plate vdd out to the right, bottom plate nb onto its track
    x, y = plate_tab(c, "right", XCP[0] + SMALL, track_y["vdd"], 1.5)
    router.reach["vdd"].append(x)
    x = XCP[0] - 0.3
    c.vias(x, track_y["nb"], 4, 5)
    router.reach["nb"].append(x)

    # xcb1 and xcb2: top plates vcm down to a Metal4 line, bottom plates bridged on vss
    # The vcm tabs leave where no small capacitor lies below, because TopMetal1 of
    # another net must stay 1.64 um away.
    tabs = [plate_tab(c, "down", y0, along, 1.5) for (_, y0), along in ((XCB1, 3.0), (XCB2, 90.0))]
    vcm_y = tabs[0][1]
    track_y["vcm"] = vcm_y
    c.wire("Metal4", [(0.0, vcm_y), (max(x for x, _ in tabs), vcm_y)], TRACK_WIDTH)
    c.vias(COLUMNS["vcm"], vcm_y, 3, 4)
    c.rect("Metal5", XCB1[0] + LARGE, XCB1[1] + 10.0, XCB2[0], XCB1[1] + 20.0)
    plate_y = XCB1[1] + 5.0
    c.vias(COLUMNS["vss"], plate_y, 3, 5)

    # left columns
    spans = {
        "vss": [ptap.center().y, plate_y] + [y for _, y in res_ends["vss"]],
        "vdd": [track_y["vdd"]] + [y for _, y in res_ends["vdd"]],
        "ns": [track_y["ns"]] + [y for _, y in res_ends["ns"]],
        "vcm": [vcm_y] + [y for _, y in res_ends["vcm"]],
    }
    for net, ys in spans.items():
        x = COLUMNS[net]
        c.wire("Metal3", [(x, min(ys)), (x, max(ys))])
        for head_x, y in res_ends[net]:
            c.wire("Metal2", [(x, y), (head_x, y)])
            c.vias(x, y, 2, 3)
    c.vias(COLUMNS["vss"], ptap.center().y, 1, 3)
    for net in ("vss", "vdd", "ns"):
        c.vias(COLUMNS[net], track_y[net], 3, 4)
        router.reach[net].append(COLUMNS[net])

    # channel tracks, the ports out to the left edge
    for net, xs in router.reach.items():
        if xs:
            low = 0.0 if net in PORTS else min(xs)
            c.wire("Metal4", [(low, track_y[net]), (max(xs), track_y[net])], TRACK_WIDTH)
    for net in PORTS:
        y = track_y[net]
        c.pin("Metal4", net, 0.0, y - TRACK_WIDTH / 2, 1.0, y + TRACK_WIDTH / 2)

    c.write(output_path("bias"))


if __name__ == "__main__":
    draw()
