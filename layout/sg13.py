# Drawing helpers on the IHP SG13G2 PCells, for the block scripts in layout/
# Run the block scripts through `klayout -zz -r`, with KLAYOUT_PATH at the kit's klayout folder.

import os

import pya

# GDS layer and datatype of the layers we draw by hand
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "EXTBlock": (111, 0),
    "prBoundary": (189, 4),
}

# Metal pad and via cut of the OTA and CMFB routines, in um
PAD = 0.29
CUT = 0.19

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# least widths and spacings of the metals, in um
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}


def um(value):
    """Micrometres to database units."""
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Block:
    """One top cell drawn from kit PCells and hand-drawn metal."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("sg13: the SG13_dev PCell library is not loaded (KLAYOUT_PATH)")
        self._variants = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    # devices
    def device(self, kind, x=0.0, y=0.0, rotation=0, mirror=False, **params):
        """Place a kit PCell with its origin at (x, y) um; parameters as strings such as '2u'."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self._variants:
            values = {k: v if isinstance(v, int) else str(v) for k, v in params.items()}
            cell = self.layout.create_cell(kind, "SG13_dev", values)
            if cell is None:
                raise RuntimeError("sg13: no PCell %s with %s" % (kind, params))
            self._variants[key] = cell
        cell = self._variants[key]
        trans = pya.Trans(rotation, mirror, um(x), um(y))
        return self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, instance, layer_name):
        """Boxes of one layer of a placed device, in top-cell um, left to right then bottom to top."""
        index = self.layer(layer_name)
        region = pya.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans)
        boxes = [polygon.bbox() for polygon in region.merged().each()]
        boxes.sort(key=lambda b: (b.left, b.bottom))
        return [pya.DBox(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in boxes]

    def extent(self, instance):
        b = instance.bbox()
        return pya.DBox(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)

    # hand-drawn shapes
    def rect(self, layer_name, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer_name)).insert(box(x1, y1, x2, y2))

    def wire(self, layer_name, points, width=None):
        """A Manhattan path through points (um) with square ends."""
        width = WIDTH[layer_name] if width is None else width
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise RuntimeError("sg13: wire segment (%g,%g)-(%g,%g) is not Manhattan" % (xa, ya, xb, yb))
            self.rect(layer_name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack centred at (x, y) um from metal bottom to metal top."""
        if bottom == top:
            return None
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
        instance = self.device("via_stack", **params)
        b = instance.cell.bbox()
        instance.transform(pya.Trans(um(x) - b.center().x, um(y) - b.center().y))
        return instance

    def pin(self, layer_name, name, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, in the top cell."""
        self.rect(layer_name, x1, y1, x2, y2)
        self.rect(layer_name + ".pin", x1, y1, x2, y2)
        text = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.layer(layer_name + ".text")).insert(text)

    def boundary(self, margin=0.5):
        b = self.top.bbox()
        self.top.shapes(self.layer("prBoundary")).insert(b.enlarged(um(margin), um(margin)))

    def write(self, path):
        """Write the GDS with the PCell labels dropped, so that only our ports name nets."""
        text_layers = [li for li in self.layout.layer_indexes() if self.layout.get_info(li).datatype in (25,)
                       or self.layout.get_info(li).layer == 63]
        for cell in self.layout.each_cell():
            if cell.cell_index() == self.top.cell_index():
                continue
            for li in text_layers:
                cell.shapes(li).clear()
            for li in self.layout.layer_indexes():
                if self.layout.get_info(li).datatype == 2:
                    cell.shapes(li).clear()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)
        b = self.top.bbox()
        print("%s: %.2f x %.2f um" % (self.name, b.width() / 1000, b.height() / 1000))


# routines shared by the block scripts
def transistor(block, kind, x, y, width, length, fingers, flip=False):
    """Place a MOS with its Activ corner at (x, y) and wire its terminals.

    The gate is strapped above the device on Metal1, the source strips are joined below
    it on Metal1 and the drain strips across its middle on Metal2. The returned dict
    holds the y of each bar and x positions free for a riser to each of them."""
    finger = width / fingers
    instance = block.device(kind, x, y, w="%gu" % width, l="%gu" % length, ng=fingers)
    strips = block.shapes_of(instance, "Metal1")
    gates = block.shapes_of(instance, "GatPoly")
    left, right = strips[0].left - 0.07, strips[-1].right + 0.07

    sources = strips[0::2]
    drains = strips[1::2]
    if flip and fingers == 1:
        sources, drains = drains, sources

    # gate strap
    top = y + finger
    block.rect("GatPoly", gates[0].left - 0.1, top + 0.12, gates[-1].right + 0.1, top + 0.54)
    for gate in gates:
        middle = (gate.left + gate.right) / 2
        block.rect("Cont", middle - 0.08, top + 0.25, middle + 0.08, top + 0.41)
    x_gate = right + 0.35
    block.rect("Metal1", gates[0].left - 0.03, top + 0.2,
               max(gates[-1].right + 0.03, x_gate + 0.2), top + 0.46)

    # source bar
    x_source = left - 0.35
    for strip in sources:
        block.rect("Metal1", strip.left, y - 0.5, strip.right, y)
    block.rect("Metal1", x_source - 0.2, y - 0.5, sources[-1].right, y - 0.24)

    # drain bar
    middle = y + finger / 2
    for strip in drains:
        block.via("Metal1", "Metal2", (strip.left + strip.right) / 2, middle)
    x_drain = (drains[0].left + drains[-1].right) / 2
    half = 0.15 if len(drains) > 1 else 0.3
    block.rect("Metal2", drains[0].left - 0.065, middle - half, drains[-1].right + 0.065, middle + half)

    return {"left": left, "right": right,
            "g": (x_gate, top + 0.33, "Metal1"),
            "s": (x_source, y - 0.37, "Metal1"),
            "d": (x_drain, middle, "Metal2")}


def stack(block, bottom, top, x, y, vertical=True):
    """A via stack whose inner metals are long enough for the minimum area."""
    if METALS.index(bottom) > METALS.index(top):
        bottom, top = top, bottom
    block.via(bottom, top, x, y)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        if layer == "TopMetal1":
            continue
        if vertical:
            block.rect(layer, x - 0.145, y - 0.3, x + 0.145, y + 0.3)
        else:
            block.rect(layer, x - 0.3, y - 0.145, x + 0.3, y + 0.145)


def riser(block, x, y, layer, track_y):
    """Metal3 from a terminal to a Metal2 track."""
    stack(block, layer, "Metal3", x, y)
    block.wire("Metal3", [(x, y), (x, track_y)])
    block.via("Metal2", "Metal3", x, track_y)
    return x


def tap_row(block, kind, x1, x2, y):
    """A 1 um wide substrate or well tie from x1 to x2 with its bottom edge at y."""
    instance = block.device(kind, x1, y, w="%gu" % (x2 - x1), l="1u")
    return block.shapes_of(instance, "Metal1")[0]


# routines of the OTA and CMFB layouts


def move(instance, dx, dy):
    instance.transform(pya.Trans(int(round(dx * 1000)), int(round(dy * 1000))))


class Cell(Block):
    """Block with the via, contact, row and capacitor routines shared by the analog leaves."""

    def pad(self, layer, x, y, size=PAD):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vias(self, x, y, low, high, narrow=False):
        """Cuts and landing pads from Metal<low> up to Metal<high>, centred at (x, y).

        Pads between the two ends are grown to the least metal area, square or, with narrow, tall.
        """
        for level in range(low, high + 1):
            size = 0.31 if level == 1 else PAD
            name = "Metal%d" % level
            if low < level < high and narrow:
                self.rect(name, x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)
            else:
                self.pad(name, x, y, 0.38 if low < level < high else size)
            if level < high:
                self.pad("Via%d" % level, x, y, CUT)

    def poly_contact(self, x, y, via=True):
        self.pad("GatPoly", x, y, 0.30)
        self.pad("Cont", x, y, 0.16)
        self.pad("Metal1", x, y, 0.31)
        if via:
            self.vias(x, y, 1, 2)

    def tap(self, kind, lo, hi, y0):
        """Substrate or well tie under a row whose active starts at y0."""
        # an ntap1 narrower than 1 um fails NBL.a
        length = 0.78 if kind == "nmos" else 1.0
        tap = self.device("ptap1" if kind == "nmos" else "ntap1", 0, 0, w="%.2fu" % (hi - lo), l="%gu" % length)
        box = self.shapes_of(tap, "Activ")[0]
        move(tap, lo - box.left, y0 - 0.95 - length - box.bottom)
        return self.shapes_of(tap, "Metal1")[0]

    def row(self, kind, xc, y0, w, l, strips, gates, rail, dummies=(True, True), tracks=None):
        """One multi-finger PCell centred on xc, its active from y0 to y0 + w.

        strips: net of every source/drain strip, left to right
        gates: (net, side) of every finger; side "b" or "t" puts it on the poly bar below or above
        rail: bulk net; strips on it run down in Metal1 into the tap under the row
        tracks: height of the Metal2 track of each other strip net (default: spread over the active)
        """
        fingers = len(gates)
        info = {"y0": y0, "y1": y0 + w, "tracks": {}, "lines": {}}
        inst = self.device(kind, 0, 0, w="%.2fu" % (w * fingers), l="%gu" % l, ng=fingers)
        active = self.shapes_of(inst, "Activ")[0]
        move(inst, xc - active.center().x, y0 - active.bottom)
        active = self.shapes_of(inst, "Activ")[0]
        xs = [s.center().x for s in self.shapes_of(inst, "Metal1")]
        polys = [(g.left, g.right) for g in self.shapes_of(inst, "GatPoly")]
        lo, hi = active.left, active.right

        # dummies, every terminal on the rail
        for side, wanted in ((-1, dummies[0]), (1, dummies[1])):
            if not wanted:
                continue
            dummy = self.device(kind, 0, 0, w="%.2fu" % w, l="%gu" % l, ng=1)
            box = self.shapes_of(dummy, "Activ")[0]
            edge = active.left - 0.3 - box.width() if side < 0 else active.right + 0.3
            move(dummy, edge - box.left, y0 - box.bottom)
            metal = self.shapes_of(dummy, "Metal1")
            gate = self.shapes_of(dummy, "GatPoly")[0]
            self.rect("GatPoly", gate.left, y0 - 0.70, gate.right, gate.bottom)
            self.poly_contact(gate.center().x, y0 - 0.55, via=False)
            self.rect("Metal1", metal[0].left, y0 - 0.705, metal[-1].right, y0 - 0.395)
            for s in metal:
                self.rect("Metal1", s.left, y0 - 1.3, s.right, s.top)
            box = self.shapes_of(dummy, "Activ")[0]
            lo, hi = min(lo, box.left), max(hi, box.right)
        info["lo"], info["hi"] = lo, hi
        if kind == "pmos":
            self.rect("NWell", lo - 0.31, y0 - 2.19, hi + 0.31, y0 + w + 0.31)

        # poly bars with their contacts and a Metal2 line
        for side in ("b", "t"):
            members = [k for k, (net, s) in enumerate(gates) if s == side]
            if not members:
                continue
            if side == "b":
                ya, yb, yp = y0 - 0.70, y0 - 0.40, y0 - 0.55
            else:
                ya, yb, yp = y0 + w + 0.40, y0 + w + 0.70, y0 + w + 0.55
            left, right = polys[members[0]][0], polys[members[-1]][1]
            for k in members:
                g = polys[k]
                if side == "b":
                    self.rect("GatPoly", g[0], ya, g[1], y0)
                else:
                    self.rect("GatPoly", g[0], y0 + w, g[1], yb)
            spots = [x for k, x in enumerate(xs) if strips[k] != rail or side == "t"]
            spots = [x for x in spots if left - 0.2 <= x <= right + 0.2] or [(left + right) / 2]
            self.rect("GatPoly", min(left, min(spots) - 0.15), ya, max(right, max(spots) + 0.15), yb)
            for x in spots:
                self.poly_contact(x, yp)
            self.wire("Metal2", [(min(spots), yp), (max(spots), yp)])
            info["lines"][side] = (yp, min(spots), max(spots))

        # rail strips into the tap, the others onto Metal2 tracks
        nets = []
        for net in strips:
            if net != rail and net not in nets:
                nets.append(net)
        if tracks is None:
            step = min(0.55, (w - 0.3) / max(1, len(nets) - 1))
            tracks = {net: y0 + w / 2 + step * (k - (len(nets) - 1) / 2) for k, net in enumerate(nets)}
        for k, net in enumerate(strips):
            x = xs[k]
            if net == rail:
                self.rect("Metal1", x - 0.08, y0 - 1.3, x + 0.08, y0)
                continue
            y = tracks[net]
            if y > y0 + w - 0.1:
                self.rect("Metal1", x - 0.08, y0 + w - 0.1, x + 0.08, y + 0.1)
            self.vias(x, y, 1, 2)
        for net in nets:
            spots = [xs[k] for k, n in enumerate(strips) if n == net]
            self.wire("Metal2", [(min(spots), tracks[net]), (max(spots), tracks[net])])
            info["tracks"][net] = (tracks[net], min(spots), max(spots))
        info["strips"] = xs
        info["nets"] = list(strips)
        return info

    def capacitor(self, x, y, w):
        """A square cap_cmim with its MIM's lower left corner at (x, y)."""
        return self.device("cmim", x, y, w="%.2fu" % w, l="%.2fu" % w)

    def top_plate_tab(self, inside, x, y):
        """TopMetal1 from inside a top plate (at x = inside) out to a TopVia1, and the stack down to Metal2 at (x, y)."""
        self.rect("TopMetal1", inside, y - 0.82, x + (0.63 if x > inside else -0.63), y + 0.82)
        self.pad("TopVia1", x, y, 0.42)
        self.pad("Metal5", x, y, 0.62)
        self.vias(x, y, 2, 5)

    def bottom_plate_via(self, x, y):
        """Stack from Metal2 into a MIM bottom plate (Metal5) at (x, y)."""
        self.vias(x, y, 2, 5)

    def trunk(self, x, y1, y2, *taps):
        """A Metal3 column at x from y1 to y2 with Via2 down to Metal2 at each height in taps."""
        self.wire("Metal3", [(x, y1), (x, y2)])
        for y in taps:
            self.vias(x, y, 2, 3)


def paired_strips(order, a, b, common):
    """Strips of a row whose fingers follow order ("ABBA..."), two like fingers to each drain strip."""
    strips = []
    for k in range(len(order) + 1):
        if k % 2:
            strips.append(common)
        else:
            strips.append(a if order[min(k, len(order) - 1)] == "A" else b)
    return strips


def output_path(name):
    """build/gds/NAME.gds under the folder given as $TIDSLOPE_GDS, else under the working folder."""
    folder = os.environ.get("TIDSLOPE_GDS", "build/gds")
    return os.path.join(folder, name + ".gds")
