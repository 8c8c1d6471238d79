# ota: folded-cascode OTA with Miller compensation, drawn symmetric about x = 0

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13 import Cell, move, output_path, paired_strips

def draw():
    c = Cell("ota")

    # output sinks xm13/xm14, two rows of sixteen fingers, ABBA then BAAB
    sinks = []
    for y0, order in ((0.0, "ABBAABBAABBAABBA"), (4.1, "BAABBAABBAABBAAB")):
        strips = paired_strips(order, "outp", "outn", "vss")
        sinks.append(c.row("nmos", 0, y0, 2.0, 1.0, strips, [("nb1", "b")] * 16, "vss",
                           tracks={"outp": y0 + 0.725, "outn": y0 + 1.275}))
    # cmc and cascode-bias sinks beside the first row
    xmb2 = c.row("nmos", -15.5, 0.0, 2.0, 1.0, ["pf", "vss"], [("cmc", "b")], "vss", dummies=(False, False))
    xmb3 = c.row("nmos", 15.5, 0.0, 2.0, 1.0, ["vss", "pc"], [("nb1", "b")], "vss", dummies=(False, False))
    rails = [c.tap("nmos", xmb2["lo"], xmb3["hi"], 0.0), c.tap("nmos", sinks[1]["lo"], sinks[1]["hi"], 4.1)]

    # tail xm0 around the folding sinks xm9/xm10, pairs T A B T
    y3 = 8.2
    fold = c.row("nmos", 0, y3, 2.0, 1.0,
                 ["vss", "tail", "vss", "s1", "vss", "s2", "vss", "tail", "vss"], [("nb1", "b")] * 8, "vss",
                 tracks={"tail": y3 + 0.45, "s1": y3 + 1.0, "s2": y3 + 1.55})
    xmb1 = c.row("nmos", -11.0, y3, 2.0, 4.0, ["pf", "vss"], [("nb1", "b")], "vss", dummies=(False, False))
    xnc = c.row("nmos", 11.0, y3, 0.3, 4.0, ["vss", "nc"], [("nc", "b")], "vss", dummies=(False, False))
    rails.append(c.tap("nmos", xmb1["lo"], xnc["hi"], y3))

    # input pair xm1/xm2, ABBA
    y4 = 12.3
    pair = c.row("nmos", 0, y4, 2.0, 1.0, ["f1", "tail", "f2", "tail", "f1"],
                 [("gp", "b"), ("gn", "t"), ("gn", "t"), ("gp", "b")], "vss",
                 tracks={"f1": y4 + 0.45, "tail": y4 + 1.0, "f2": y4 + 1.55})
    rails.append(c.tap("nmos", pair["lo"], pair["hi"], y4))

    # n cascodes xm7/xm8, one micrometre halves in A B B A
    y5 = 17.1
    ntracks = {"s1": y5 + 0.225, "s2": y5 + 0.775, "o1a": y5 + 1.45, "o1b": y5 + 2.0}
    halves = [(-2.22, ["s1", "o1a"], (True, False)), (-0.74, ["s2", "o1b"], (False, False)),
              (0.74, ["o1b", "s2"], (False, False)), (2.22, ["o1a", "s1"], (False, True))]
    ncas = [c.row("nmos", x, y5, 1.0, 0.5, s, [("nc", "b")], "vss", dummies=d, tracks=ntracks) for x, s, d in halves]
    rails.append(c.tap("nmos", ncas[0]["lo"], ncas[-1]["hi"], y5))
    for net in ("s1", "s2", "o1a", "o1b"):
        ends = [r["tracks"][net] for r in ncas if net in r["tracks"]]
        c.wire("Metal2", [(min(e[1] for e in ends), ntracks[net]), (max(e[2] for e in ends), ntracks[net])])
    c.wire("Metal2", [(ncas[0]["lines"]["b"][1], y5 - 0.55), (17.5, y5 - 0.55)])

    # p cascodes xm5/xm6, two micrometre halves in A B B A, and the pc diode beside them
    y6 = 21.5
    ptracks = {"f1": y6 + 0.175, "f2": y6 + 0.725, "o1a": y6 + 1.275, "o1b": y6 + 1.825}
    halves = [(-2.22, ["f1", "o1a"], (True, False)), (-0.74, ["f2", "o1b"], (False, False)),
              (0.74, ["o1b", "f2"], (False, False)), (2.22, ["o1a", "f1"], (False, True))]
    pcas = [c.row("pmos", x, y6, 2.0, 0.5, s, [("pc", "b")], "vdd", dummies=d, tracks=ptracks) for x, s, d in halves]
    xpc = c.row("pmos", 8.0, y6, 0.5, 2.0, ["vdd", "pc"], [("pc", "b")], "vdd", dummies=(False, False))
    wells = [c.tap("pmos", pcas[0]["lo"], xpc["hi"], y6)]
    c.rect("NWell", pcas[0]["lo"] - 0.31, y6 - 2.19, xpc["hi"] + 0.31, y6 + 2.31)
    for net in ("f1", "f2", "o1a", "o1b"):
        ends = [r["tracks"][net] for r in pcas if net in r["tracks"]]
        c.wire("Metal2", [(min(e[1] for e in ends), ptracks[net]), (max(e[2] for e in ends), ptracks[net])])
    c.wire("Metal2", [(pcas[0]["lines"]["b"][1], y6 - 0.55), (18.5, y6 - 0.55)])

    # folding sources xm3/xm4 ABBA, pf diode and nc source beside them
    y7 = 26.0
    fsrc = c.row("pmos", 0, y7, 4.0, 1.0, ["f1", "vdd", "f2", "vdd", "f1"], [("pf", "b")] * 4, "vdd",
                 tracks={"f1": y7 + 1.725, "f2": y7 + 2.275})
    xpf = c.row("pmos", -8.0, y7, 4.0, 1.0, ["pf", "vdd"], [("pf", "b")], "vdd", dummies=(False, False))
    xmb4 = c.row("pmos", 8.0, y7, 4.0, 1.0, ["vdd", "nc"], [("pb1", "b")], "vdd", dummies=(False, False))
    wells.append(c.tap("pmos", xpf["lo"], xmb4["hi"], y7))
    c.rect("NWell", xpf["lo"] - 0.31, y7 - 2.19, xmb4["hi"] + 0.31, y7 + 4.31)

    # second stage xm11/xm12, ABBA four times, gates o1a below and o1b above
    y8 = 32.4
    order = "ABBAABBAABBAABBA"
    strips = paired_strips(order, "outp", "outn", "vdd")
    gates = [("o1a", "b") if f == "A" else ("o1b", "t") for f in order]
    stage = c.row("pmos", 0, y8, 5.0, 0.5, strips, gates, "vdd",
                  tracks={"outp": y8 + 2.225, "outn": y8 + 2.775})
    wells.append(c.tap("pmos", stage["lo"], stage["hi"], y8))
    left = min(pcas[0]["lo"], xpf["lo"], stage["lo"]) - 0.31
    right = max(xpc["hi"], xmb4["hi"], stage["hi"]) + 0.31
    c.rect("NWell", left, y6 - 2.19, right, y8 + 5.31)

    # Miller capacitors, two units each in A B / B A, over the transistors
    unit, yc, inner = 22.34, 21.0, 1.6
    low, high = yc - inner - unit, yc + inner
    for x in (-inner - unit, inner):
        for y in (low, high):
            c.capacitor(x, y, unit)
    edge = inner + unit + 0.6
    za, zb = 44.0, 44.5
    c.top_plate_tab(-22.5, -25.10, stage["lines"]["b"][0])
    c.top_plate_tab(22.5, 25.10, stage["lines"]["t"][0])
    c.top_plate_tab(-22.5, -25.10, 5.0)
    c.top_plate_tab(22.5, 25.10, 5.0)
    c.bottom_plate_via(-edge + 0.3, za)
    c.bottom_plate_via(edge - 0.3, zb)
    c.bottom_plate_via(-edge + 0.3, 3.0)
    c.bottom_plate_via(edge - 0.3, 3.0)

    # zero resistors, series halves in A B / B A above the second stage
    heads = {}
    for name, right, y in (("a1", False, 42.0), ("b1", True, 42.0), ("b2", False, 40.0), ("a2", True, 40.0)):
        res = c.device("rppd", 0, 0, rotation=1, w="1u", l="22.36u", Calculate="R")
        body = c.shapes_of(res, "GatPoly")
        metal = c.shapes_of(res, "Metal1")
        span = (metal[0].right + 0.13, metal[-1].left - 0.13)
        x_from = 0.8 if right else -23.3
        move(res, x_from - span[0], y - min(b.bottom for b in body))
        metal = c.shapes_of(res, "Metal1")
        ends = [m.center() for m in metal]
        inner_end, outer_end = (ends[0], ends[-1]) if right else (ends[-1], ends[0])
        heads[name] = (inner_end.x, inner_end.y, outer_end.x, outer_end.y)
    # a1 to a2 in Metal2, b1 to b2 in Metal3
    xa, ya = heads["a1"][:2]
    xb, yb = heads["a2"][:2]
    ym = (ya + yb) / 2
    c.vias(xa, ya, 1, 2)
    c.vias(xb, yb, 1, 2)
    c.wire("Metal2", [(xa, ya), (xa, ym), (xb, ym), (xb, yb)])
    xa, ya = heads["b1"][:2]
    xb, yb = heads["b2"][:2]
    c.vias(xa, ya, 1, 3)
    c.vias(xb, yb, 1, 3)
    c.wire("Metal3", [(xa, ya), (xa, ym), (xb, ym), (xb, yb)])
    outer = {name: heads[name][2:] for name in heads}
    for name in outer:
        c.vias(outer[name][0], outer[name][1], 1, 2)

    # zero nodes
    xz, yz = outer["a1"]
    c.wire("Metal2", [(xz, yz), (xz, za)])
    c.wire("Metal2", [(-edge + 0.3, za), (21.0, za)])
    c.trunk(21.0, 3.0, za, 3.0, za)
    c.wire("Metal2", [(21.0, 3.0), (edge - 0.3, 3.0)])
    xz, yz = outer["b1"]
    c.wire("Metal2", [(xz, yz), (xz, zb)])
    c.wire("Metal2", [(-21.0, zb), (edge - 0.3, zb)])
    c.trunk(-21.0, 3.0, zb, 3.0, zb)
    c.wire("Metal2", [(-21.0, 3.0), (-edge + 0.3, 3.0)])

    # first-stage outputs to the second stage and the capacitor tops
    line = stage["lines"]["b"][0]
    c.wire("Metal2", [(-25.10, line), (22.0, line)])
    c.trunk(22.0, 5.0, line, 5.0, line)
    c.wire("Metal2", [(22.0, 5.0), (25.10, 5.0)])
    line = stage["lines"]["t"][0]
    c.wire("Metal2", [(-22.0, line), (25.10, line)])
    c.trunk(-22.0, 5.0, line, 5.0, line)
    c.wire("Metal2", [(-22.0, 5.0), (-25.10, 5.0)])
    o1a = [ncas[0]["tracks"]["o1a"][0], pcas[0]["tracks"]["o1a"][0], stage["lines"]["b"][0]]
    c.trunk(-1.5, min(o1a), max(o1a), *o1a)
    o1b = [ncas[1]["tracks"]["o1b"][0], pcas[1]["tracks"]["o1b"][0], stage["lines"]["t"][0]]
    for y in o1b[:2]:
        c.wire("Metal2", [(0.3, y), (1.5, y)])
    c.trunk(1.5, min(o1b), max(o1b), *o1b)

    # outputs, down to the ports and up to the zero resistors
    bottom = low - 0.6
    top = high + unit + 0.6
    outp = [sinks[0]["tracks"]["outp"][0], sinks[1]["tracks"]["outp"][0], stage["tracks"]["outp"][0]]
    outn = [sinks[0]["tracks"]["outn"][0], sinks[1]["tracks"]["outn"][0], stage["tracks"]["outn"][0]]
    c.trunk(-2.0, bottom, max(outp), *outp)
    c.trunk(2.0, bottom, max(outn), *outn)
    c.pin("Metal3", "outp", -2.1, bottom, -1.9, bottom + 0.5)
    c.pin("Metal3", "outn", 1.9, bottom, 2.1, bottom + 0.5)
    c.wire("Metal2", [(stage["tracks"]["outp"][2], outp[2]), (20.0, outp[2])])
    c.trunk(20.0, outp[2], outer["a2"][1], outp[2], outer["a2"][1])
    c.wire("Metal2", [(20.0, outer["a2"][1]), outer["a2"]])
    c.wire("Metal2", [(stage["tracks"]["outn"][1], outn[2]), (-20.0, outn[2])])
    c.trunk(-20.0, outn[2], outer["b2"][1], outn[2], outer["b2"][1])
    c.wire("Metal2", [(-20.0, outer["b2"][1]), outer["b2"]])

    # folding nodes, tail and cascode sources
    tail = [fold["tracks"]["tail"][0], pair["tracks"]["tail"][0]]
    c.trunk(0.0, tail[0], tail[1], *tail)
    y = fold["tracks"]["s1"][0]
    c.wire("Metal2", [(fold["tracks"]["s1"][1], y), (-0.5, y)])
    c.trunk(-0.5, y, ntracks["s1"], y, ntracks["s1"])
    y = fold["tracks"]["s2"][0]
    c.wire("Metal2", [(fold["tracks"]["s2"][2], y), (0.5, y)])
    c.trunk(0.5, y, ntracks["s2"], y, ntracks["s2"])
    f1 = [pair["tracks"]["f1"][0], ptracks["f1"], fsrc["tracks"]["f1"][0]]
    c.trunk(-1.0, min(f1), max(f1), *f1)
    f2 = [pair["tracks"]["f2"][0], ptracks["f2"], fsrc["tracks"]["f2"][0]]
    for y in (f2[0], f2[2]):
        c.wire("Metal2", [(0.0, y), (1.0, y)])
    c.trunk(1.0, min(f2), max(f2), *f2)

    # nb1 mirrors
    nb1 = [sinks[0]["lines"]["b"][0], sinks[1]["lines"]["b"][0], fold["lines"]["b"][0]]
    c.trunk(-3.0, min(nb1), max(nb1), *nb1)
    c.wire("Metal2", [(sinks[0]["lines"]["b"][2], nb1[0]), (xmb3["lines"]["b"][1], nb1[0])])
    c.wire("Metal2", [(-25.73, nb1[2]), (fold["lines"]["b"][1], nb1[2])])
    c.pin("Metal2", "nb1", -25.73, nb1[2] - 0.1, -25.23, nb1[2] + 0.1)

    # pf: cmc sink, fixed sink, diode and the folding-source gates
    pf = [xmb2["tracks"]["pf"], xmb1["tracks"]["pf"], xpf["tracks"]["pf"]]
    for y, x1, x2 in pf:
        c.wire("Metal2", [(-17.5, y), (x1, y)])
    y = fsrc["lines"]["b"][0]
    c.wire("Metal2", [(-17.5, y), (fsrc["lines"]["b"][1], y)])
    taps = [t[0] for t in pf] + [y]
    c.trunk(-17.5, min(taps), max(taps), *taps)

    # nc: bias sink, diode and the n-cascode gates
    y = xnc["tracks"]["nc"][0]
    c.wire("Metal2", [(xnc["tracks"]["nc"][1], y), (17.5, y)])
    y2 = xnc["lines"]["b"][0]
    c.wire("Metal2", [(xnc["lines"]["b"][1], y2), (17.5, y2)])
    y3n = xmb4["tracks"]["nc"][0]
    c.wire("Metal2", [(xmb4["tracks"]["nc"][1], y3n), (17.5, y3n)])
    taps = [y, y2, y5 - 0.55, y3n]
    c.trunk(17.5, min(taps), max(taps), *taps)

    # pc: bias sink, diode and the p-cascode gates
    y = xmb3["tracks"]["pc"][0]
    c.wire("Metal2", [(xmb3["tracks"]["pc"][2], y), (18.5, y)])
    y2 = xpc["tracks"]["pc"][0]
    c.wire("Metal2", [(xpc["tracks"]["pc"][2], y2), (18.5, y2)])
    taps = [y, y2, y6 - 0.55]
    c.trunk(18.5, min(taps), max(taps), *taps)

    # supplies
    ys = [r.center().y for r in rails]
    for y in ys:
        c.vias(3.0, y, 1, 3)
    c.wire("Metal3", [(3.0, bottom), (3.0, max(ys))])
    c.pin("Metal3", "vss", 2.9, bottom, 3.1, bottom + 0.5)
    ys = [r.center().y for r in wells]
    for y in ys:
        c.vias(3.0, y, 1, 3)
    c.wire("Metal3", [(3.0, min(ys)), (3.0, top)])
    c.pin("Metal3", "vdd", 2.9, top - 0.5, 3.1, top)

    # remaining ports on the sides
    y = xmb2["lines"]["b"][0]
    c.wire("Metal2", [(-25.73, y), (xmb2["lines"]["b"][1], y)])
    c.pin("Metal2", "cmc", -25.73, y - 0.1, -25.23, y + 0.1)
    y = pair["lines"]["b"][0]
    c.wire("Metal2", [(-25.73, y), (pair["lines"]["b"][1], y)])
    c.pin("Metal2", "gp", -25.73, y - 0.1, -25.23, y + 0.1)
    y = pair["lines"]["t"][0]
    c.wire("Metal2", [(pair["lines"]["t"][2], y), (25.73, y)])
    c.pin("Metal2", "gn", 25.23, y - 0.1, 25.73, y + 0.1)
    y = xmb4["lines"]["b"][0]
    c.wire("Metal2", [(xmb4["lines"]["b"][2], y), (25.73, y)])
    c.pin("Metal2", "pb1", 25.23, y - 0.1, 25.73, y + 0.1)
    c.write(output_path("ota"))


if __name__ == "__main__":
    draw()
