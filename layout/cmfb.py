# cmfb: switched-capacitor common-mode feedback, outp half on the left and outn half on the right

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sg13 import Cell, output_path

# heights of the Metal2 buses
REF, B_SIDE, CMC = 4.0, 4.6, 5.2
VCM, A_SIDE, OUT = 16.8, 17.4, 18.0


def draw():
    c = Cell("cmfb")
    edge = 18.79

    # n switches: xs3/xs7 and xs1/xs5 on the left, xs6/xs2 and xs8/xs4 on the right
    yn = 7.5
    chains = [(-4.0, ["ref", "bp", "cmc"], [("ph1", "b"), ("ph2", "t")]),
              (-2.0, ["vcm", "ap", "outp"], [("ph1", "b"), ("ph2", "t")]),
              (2.0, ["outn", "an", "vcm"], [("ph2", "t"), ("ph1", "b")]),
              (4.0, ["cmc", "bn", "ref"], [("ph2", "t"), ("ph1", "b")])]
    nsw = []
    for x, strips, gates in chains:
        tracks = {net: yn + 0.25 for net in strips}
        nsw.append(c.row("nmos", x, yn, 0.5, 0.13, strips, gates, "vss", dummies=(False, False), tracks=tracks))
    for side, y in (("b", yn - 0.55), ("t", yn + 1.05)):
        c.wire("Metal2", [(-edge, y), (nsw[-1]["lines"][side][2], y)])
    c.pin("Metal2", "ph1", -edge, yn - 0.65, -edge + 0.5, yn - 0.45)
    c.pin("Metal2", "ph2", -edge, yn + 0.95, -edge + 0.5, yn + 1.15)

    # reference diode xmr2 at the right end of the n row
    xmr2 = c.row("nmos", 7.5, yn, 2.0, 1.0, ["ref", "vss"], [("ref", "b")], "vss", dummies=(False, False),
                 tracks={"ref": yn + 1.0})
    rail_n = c.tap("nmos", -5.0, 8.5, yn)

    # p switches: xs1p/xs5p on the left, xs6p/xs2p on the right
    yp = 12.1
    pchains = [(-2.0, ["vcm", "ap", "outp"], [("ph1b", "b"), ("ph2b", "t")]),
               (2.0, ["outn", "an", "vcm"], [("ph2b", "t"), ("ph1b", "b")])]
    psw = []
    for x, strips, gates in pchains:
        tracks = {net: yp + 0.25 for net in strips}
        psw.append(c.row("pmos", x, yp, 0.5, 0.13, strips, gates, "vdd", dummies=(False, False), tracks=tracks))
    for side, y in (("b", yp - 0.55), ("t", yp + 1.05)):
        c.wire("Metal2", [(-edge, y), (psw[-1]["lines"][side][2], y)])
    c.pin("Metal2", "ph1b", -edge, yp - 0.65, -edge + 0.5, yp - 0.45)
    c.pin("Metal2", "ph2b", -edge, yp + 0.95, -edge + 0.5, yp + 1.15)

    # reference source xmr1 above the diode
    xmr1 = c.row("pmos", 7.5, yp, 4.0, 1.0, ["ref", "vdd"], [("pb1", "b")], "vdd", dummies=(False, False),
                 tracks={"ref": yp + 2.0})
    rail_p = c.tap("pmos", -6.0, 9.0, yp)
    c.rect("NWell", -6.31, yp - 2.19, 9.31, yp + 4.31)
    y = xmr1["lines"]["b"][0]
    c.wire("Metal2", [(xmr1["lines"]["b"][1], y), (edge, y)])
    c.pin("Metal2", "pb1", edge - 0.5, y - 0.1, edge, y + 0.1)

    # sampling, refresh and reference capacitors, 10 um squares
    for x, y in ((-17.0, 12.0), (-5.0, 12.0), (7.0, 12.0), (-17.0, 0.0), (7.0, 0.0)):
        c.capacitor(x, y, 10.0)
    c.top_plate_tab(-16.0, -18.16, OUT)
    c.top_plate_tab(16.0, 18.16, OUT)
    c.top_plate_tab(-16.0, -18.16, 3.0)
    c.top_plate_tab(16.0, 18.16, 3.0)
    c.bottom_plate_via(-17.3, 20.0)
    c.bottom_plate_via(17.3, 20.0)
    c.bottom_plate_via(-17.3, B_SIDE)
    c.bottom_plate_via(17.3, B_SIDE)
    # ref's top plate leaves downwards into the free slot between the refresh capacitors
    c.rect("TopMetal1", -0.82, 12.0 - 1.16 - 0.63, 0.82, 12.5)
    c.pad("TopVia1", 0.0, 10.84, 0.42)
    c.pad("Metal5", 0.0, 10.84, 0.62)
    c.vias(0.0, 10.84, 3, 5)

    # each switch strip rises to Metal3, and a column takes it to its bus
    columns, nets = {}, {}
    for row in nsw + psw:
        for x, net in zip(row["strips"], row["nets"]):
            c.vias(x, row["y0"] + 0.25, 1, 3, narrow=True)
            key = round(x, 3)
            columns.setdefault(key, []).append(row["y0"] + 0.25)
            nets[key] = net
    bus = {"ref": REF, "bp": B_SIDE, "bn": B_SIDE, "cmc": CMC, "vcm": VCM, "ap": A_SIDE, "an": A_SIDE,
           "outp": OUT, "outn": OUT}
    for x, ys in columns.items():
        y = bus[nets[x]]
        c.trunk(x, min(ys + [y]), max(ys + [y]), y)

    # buses
    left, right = nsw[1]["strips"], nsw[2]["strips"]
    c.wire("Metal2", [(nsw[0]["strips"][0], REF), (xmr2["strips"][0], REF)])
    c.wire("Metal2", [(-17.3, B_SIDE), (nsw[0]["strips"][1], B_SIDE)])
    c.wire("Metal2", [(nsw[3]["strips"][1], B_SIDE), (17.3, B_SIDE)])
    c.wire("Metal2", [(-16.5, CMC), (16.5, CMC)])
    c.wire("Metal2", [(-edge, VCM), (right[2], VCM)])
    c.pin("Metal2", "vcm", -edge, VCM - 0.1, -edge + 0.5, VCM + 0.1)
    c.wire("Metal2", [(-16.0, A_SIDE), (left[1], A_SIDE)])
    c.wire("Metal2", [(right[1], A_SIDE), (16.0, A_SIDE)])
    c.wire("Metal2", [(-edge, OUT), (left[2], OUT)])
    c.wire("Metal2", [(right[0], OUT), (edge, OUT)])
    c.pin("Metal2", "outp", -edge, OUT - 0.1, -edge + 0.5, OUT + 0.1)
    c.pin("Metal2", "outn", edge - 0.5, OUT - 0.1, edge, OUT + 0.1)

    # refresh tops and sense bottoms out to the capacitor edges
    for sign in (-1, 1):
        c.trunk(16.0 * sign, 3.0, A_SIDE, 3.0, A_SIDE)
        c.wire("Metal2", [(16.0 * sign, 3.0), (18.16 * sign, 3.0)])
        c.trunk(16.5 * sign, CMC, 20.0, CMC, 20.0)
        c.wire("Metal2", [(16.5 * sign, 20.0), (17.3 * sign, 20.0)])

    # reference: diode, source and the hold capacitor
    x = xmr2["strips"][0]
    landings = [xmr1["tracks"]["ref"][0], xmr2["tracks"]["ref"][0], xmr2["lines"]["b"][0]]
    c.trunk(x, REF, landings[0], REF, *landings)
    for y in landings:
        c.rect("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    c.trunk(0.0, REF, 10.84, REF)

    # supplies and the cmc port
    c.vias(0.6, rail_n.center().y, 1, 3)
    c.vias(5.3, rail_n.center().y, 1, 3)
    c.wire("Metal3", [(0.6, -0.6), (0.6, rail_n.center().y)])
    c.wire("Metal3", [(5.3, rail_n.center().y), (5.3, 17.0)])
    c.vias(5.3, 17.0, 3, 5)
    c.pin("Metal3", "vss", 0.5, -0.6, 0.7, -0.1)
    c.vias(-5.3, rail_p.center().y, 1, 3)
    c.wire("Metal3", [(-5.3, rail_p.center().y), (-5.3, 22.6)])
    c.pin("Metal3", "vdd", -5.4, 22.1, -5.2, 22.6)
    c.trunk(-0.6, -0.6, CMC, CMC)
    c.pin("Metal3", "cmc", -0.7, -0.6, -0.5, -0.1)

    c.write(output_path("cmfb"))


if __name__ == "__main__":
    draw()
