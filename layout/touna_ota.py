import os

import pya

GRID = 0.005
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("touna_ota")
wires = []


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXTS[layer])).insert(pya.DText(text, snap(x), snap(y)))


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def via(bottom, upper, x, y, columns=1):
    place("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=1)


def um(value):
    return f"{value:g}u"


class Wire:
    """A straight Metal2 track (at a height) or Metal3 riser (at an x) that spans the points joined to it."""

    def __init__(self, net, layer, at, ends):
        self.net, self.layer, self.at, self.points = net, layer, at, list(ends)
        wires.append(self)

    def draw(self):
        low, high = min(self.points) - 0.3, max(self.points) + 0.3
        if self.layer == "Metal3":
            box("Metal3", self.at - 0.15, low, self.at + 0.15, high)
        else:
            box(self.layer, low, self.at - 0.15, high, self.at + 0.15)


def track(net, y, *ends):
    return Wire(net, "Metal2", y, ends)


def riser(net, x, *tracks):
    wire = Wire(net, "Metal3", x, [])
    for one in tracks:
        assert one.net == net, (net, one.net)
        via("Metal2", "Metal3", x, one.at)
        one.points.append(x)
        wire.points.append(one.at)
    return wire


class Mos:
    """One PCell transistor with its gate fingers strapped on top; columns alternate source and drain."""

    def __init__(self, kind, w, l, ng, d, g, s, x, y, stub=None):
        self.cell = place(kind, x, y, w=um(w * ng), l=um(l), ng=str(ng))
        self.gate, self.y, self.top = g, y, y + w
        self.right = x + self.shapes("Activ")[0].right
        self.cols = [x + one.center().x for one in self.shapes("Metal1")]
        self.nets = [s if n % 2 == 0 else d for n in range(len(self.cols))]
        self.fingers = [(x + one.left, x + one.right) for one in self.shapes("GatPoly")]
        self.stub = stub if stub is not None else (self.fingers[0][0] + self.fingers[-1][1]) / 2
        self.strap()

    def shapes(self, layer):
        region = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        return sorted((one.bbox().to_dtype(layout.dbu) for one in region.each()), key=lambda one: one.left)

    def strap(self):
        left, right = self.fingers[0][0], self.fingers[-1][1]
        box("GatPoly", left, self.top + 0.18, right, self.top + 0.54)
        for x0, x1 in self.fingers:
            via("GatPoly", "Metal1", (x0 + x1) / 2, self.top + 0.36, max(1, min(4, int((x1 - x0 + 0.04) / 0.34))))
        # Columns on the gate's net (dummies, diodes) join the gate strip on Metal1.
        joined = [x for x, net in zip(self.cols, self.nets) if net == self.gate]
        for x in joined:
            box("Metal1", x - 0.08, self.top - 0.1, x + 0.08, self.top + 0.3)
        box("Metal1", min([left, *[x - 0.08 for x in joined]]), self.top + 0.23,
            max([right, *[x + 0.08 for x in joined]]), self.top + 0.49)

    def join(self, *tracks):
        for one in tracks:
            for x, net in zip(self.cols, self.nets):
                if net == one.net:
                    if one.at < self.y + 0.105:
                        box("Metal1", x - 0.08, one.at - 0.1, x + 0.08, self.y + 0.1)
                    assert one.at <= self.top - 0.105, (one.net, one.at)
                    via("Metal1", "Metal2", x, one.at)
                    one.points.append(x)

    def gate_to(self, one):
        assert one.net == self.gate, (self.gate, one.net)
        box("Metal1", self.stub - 0.105, self.top + 0.3, self.stub + 0.105, one.at + 0.105)
        via("Metal1", "Metal2", self.stub, one.at)
        one.points.append(self.stub)


def row(x, y, specs, gap=0.6):
    devices = []
    for spec in specs:
        devices.append(Mos(*spec, x=x, y=y))
        x = devices[-1].right + gap
    return devices


class Ring:
    """Tap strips round a group, joined on Metal1; across() and upright() add strips inside it."""

    def __init__(self, kind, x0, y0, x1, y1):
        t = 1.0 if kind == "ntap1" else 0.5
        self.kind, self.t = kind, t
        self.left, self.right, self.bottom, self.top = x0 + t / 2, x1 - t / 2, y0 + t / 2, y1 - t / 2
        place(kind, x0, y0, w=um(x1 - x0), l=um(t))
        place(kind, x0, y1 - t, w=um(x1 - x0), l=um(t))
        for x in (x0, x1 - t):
            place(kind, x, y0 + t + 0.3, w=um(t), l=um(y1 - y0 - 2 * t - 0.6))
        inset = 0.07
        box("Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + t - inset)
        box("Metal1", x0 + inset, y1 - t + inset, x1 - inset, y1 - inset)
        box("Metal1", x0 + inset, y0 + inset, x0 + t - inset, y1 - inset)
        box("Metal1", x1 - t + inset, y0 + inset, x1 - inset, y1 - inset)
        self.box = (x0, y0, x1, y1)
        if kind == "ntap1":
            box("NWell", x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)
        for x in (x0, x1 - t):
            self.implant(x, y0, x + t, y1)
        for y in (y0, y1 - t):
            self.implant(x0, y, x1, y + t)

    def implant(self, x0, y0, x1, y1):
        """One pSD box over a run of substrate ties, so that the gaps at their corners are covered."""
        if self.kind == "ptap1":
            box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)

    def across(self, y):
        """A strip from the left side to the right side, centred at y."""
        x0, _, x1, _ = self.box
        t, inset = self.t, 0.07
        place(self.kind, x0 + t + 0.3, y - t / 2, w=um(x1 - x0 - 2 * t - 0.6), l=um(t))
        box("Metal1", x0 + inset, y - t / 2 + inset, x1 - inset, y + t / 2 - inset)
        self.implant(x0, y - t / 2, x1, y + t / 2)

    def upright(self, x, y0, y1):
        """A strip from the horizontal strip at y0 to the one at y1, centred at x."""
        t, inset = self.t, 0.07
        place(self.kind, x - t / 2, y0 + t / 2 + 0.3, w=um(t), l=um(y1 - y0 - t - 0.6))
        box("Metal1", x - t / 2 + inset, y0, x + t / 2 - inset, y1)
        self.implant(x - t / 2, y0, x + t / 2, y1)

    def tie(self, one, *xs):
        for x in xs or (self.left, self.right):
            via("Metal1", "Metal2", x, one.at)
            one.points.append(x)


def dummy(kind, w, l, ng, net):
    return (kind, w, l, ng, net, net, net)


N, P = "nmosHV", "pmosHV"
EDGE = 127.0

# NMOS: recycling mirrors (row one), DC path, cascodes and bias (row two)
nring = Ring("ptap1", 0, 0, EDGE, 25.5)
nring.across(10.15)
nring.upright(12.75, 10.15, 25.25)
nring.upright(83.45, 10.15, 25.25)


def mirror(d, g):
    return (N, 6, 6, 1, d, g, "GND")


# Common centroid of M3a (4 units a side) and M3b (3 a side) about the centre dummy; the halves mirror L into R.
MIRRORS = {"AL": ("al", "bl"), "AR": ("ar", "br"), "BL": ("bl", "bl"), "BR": ("br", "br")}
mirrors = row(1.5, 1.6, [dummy(N, 6, 6, 1, "GND")]
              + [mirror(*MIRRORS[one]) for one in "BL BR AR AL AL AR BR".split()] + [dummy(N, 6, 6, 1, "GND")]
              + [mirror(*MIRRORS[one]) for one in "BL AL AR AR AL BL BR".split()] + [dummy(N, 6, 6, 1, "GND")])
gnd_mirrors = track("GND", 2.2)
al_mirrors, ar_mirrors, bl_mirrors, br_mirrors = (track(net, y) for net, y in
                                                  (("al", 3.4), ("ar", 4.6), ("bl", 5.8), ("br", 7.0)))
bl_gates, br_gates = track("bl", 8.55), track("br", 9.15)
for m in mirrors:
    m.join(gnd_mirrors, al_mirrors, ar_mirrors, bl_mirrors, br_mirrors)
    if m.gate != "GND":
        m.gate_to(bl_gates if m.gate == "bl" else br_gates)
nring.tie(gnd_mirrors)

xcps = Mos(N, 1, 2, 1, "vbp", "NBIAS", "GND", x=1.5, y=13.4)
xcn = Mos(N, 1, 6, 1, "vbn", "vbn", "GND", x=4.8, y=13.4)
dc_path = row(14.0, 13.4, [dummy(N, 5, 12, 1, "GND"), (N, 5, 12, 1, "bl", "nb", "GND"), (N, 2, 12, 1, "nb", "nb", "GND"),
                           (N, 5, 12, 1, "br", "nb", "GND"), dummy(N, 5, 12, 1, "GND")])
xm5 = Mos(N, 2, 4, 1, "dl", "f", "al", x=84.7, y=13.4)
xm6 = Mos(N, 10, 2, 2, "EAO", "vbn", "ar", x=90.0, y=13.4, stub=91.3)

gnd_lower = track("GND", 13.9)
vbp_lower, bl_lower, al_lower = track("vbp", 12.7), track("bl", 12.7), track("al", 12.7)
br_lower, dl_lower = track("br", 12.1), track("dl", 12.1)
nbias = track("NBIAS", 15.35, 0.0)
nb_gates, f_gates, vbn_gates = track("nb", 19.5), track("f", 20.1), track("vbn", 21.3)
ar_xm6, eao_xm6, vbn_xm6 = track("ar", 18.4), track("EAO", 20.4), track("vbn", 24.35)
xcps.join(gnd_lower, vbp_lower)
xcps.gate_to(nbias)
xcn.join(gnd_lower)
xcn.gate_to(vbn_gates)
for m in dc_path:
    m.join(gnd_lower, bl_lower, br_lower)
    if m.gate == "nb":
        m.gate_to(nb_gates)
xm5.join(al_lower, dl_lower)
xm5.gate_to(f_gates)
xm6.join(ar_xm6, eao_xm6)
xm6.gate_to(vbn_xm6)
nring.tie(gnd_lower, nring.left, 12.75)

# PMOS, middle: PBIAS units (tail and two singles) and the input pair, each in its own well
bias_ring = Ring("ntap1", 0, 27.02, 48.0, 34.8)
pair_ring = Ring("ntap1", 51.5, 27.02, 113.5, 44.8)


def unit(d, g="PBIAS", s="VIN", ng=1):
    return (P, 2, 2, ng, d, g, s)


bias_units = row(2.5, 30.0, [dummy(P, 2, 2, 1, "VIN"), unit("f"), unit("tail", ng=12), unit("vbn"), dummy(P, 2, 2, 1, "VIN")])
xlss, xtail, xcns = bias_units[1:4]
f_bias, vbn_bias = track("f", 29.3), track("vbn", 29.3)
tail = track("tail", 30.5)
vin_bias = track("VIN", 31.5)
pbias = track("PBIAS", 32.95, 0.0)
for m in bias_units:
    m.join(f_bias, vbn_bias, tail, vin_bias)
    if m.gate == "PBIAS":
        m.gate_to(pbias)
bias_ring.tie(vin_bias)

# Input pair, a:b = 1:4 on each side, in a row that is its own mirror image: a XPA, b XPB, c XNA, d XNB.
PAIR = {"a": ("al", "INP"), "b": ("br", "INP"), "c": ("ar", "INN"), "d": ("bl", "INN")}
pair = row(53.5, 30.0, [dummy(P, 10, 0.5, 2, "VIN")] + [(P, 10, 0.5, 2, *PAIR[one], "tail") for one in "bdabdcbdbddbdbcdbadb"]
           + [dummy(P, 10, 0.5, 2, "VIN")])
vin_pair = track("VIN", 31.7)
al_pair, br_pair, ar_pair, bl_pair = (track(net, y) for net, y in (("al", 33.2), ("br", 34.7), ("ar", 36.2), ("bl", 37.7)))
# INP and INN run side by side between VIN shields, each over the whole row to the edge,
# and every gate stub reaches the INN track, so that both inputs see the same stubs.
shields = [track("VIN", y, pair_ring.left, EDGE) for y in (40.95, 42.15, 43.35)]
inp, inn = track("INP", 41.55, pair[0].cols[0], EDGE), track("INN", 42.75, pair[0].cols[0], EDGE)
for m in pair:
    m.join(tail, vin_pair, al_pair, br_pair, ar_pair, bl_pair)
    if m.gate != "VIN":
        box("Metal1", m.stub - 0.105, m.top + 0.3, m.stub + 0.105, inn.at + 0.105)
        m.gate_to(inp if m.gate == "INP" else inn)
pair_ring.tie(vin_pair)

# PMOS, top: shifter and cascode bias, cascodes M7/M8 and mirror M9/M10
top_ring = Ring("ntap1", 0, 47.92, EDGE, 62.6)
xcp = Mos(P, 1.5, 4, 1, "vbp", "vbp", "VIN", x=2.0, y=50.0)
xls = Mos(P, 8, 1, 1, "nb", "ar", "f", x=7.5, y=50.0)
cascodes = row(12.2, 50.0, [dummy(P, 10, 2, 1, "VIN"), (P, 10, 2, 1, "dl", "vbp", "pl"), (P, 10, 2, 1, "EAO", "vbp", "pr"),
                            (P, 10, 2, 1, "EAO", "vbp", "pr"), (P, 10, 2, 1, "dl", "vbp", "pl"), dummy(P, 10, 2, 1, "VIN")])
# M9 and M10 about the centre dummy: 9 10 10 D 9 9 10.
mirror_top = row(34.3, 50.0, [dummy(P, 4, 4, 1, "VIN"), (P, 4, 4, 1, "pl", "dl", "VIN"), (P, 4, 4, 1, "pr", "dl", "VIN"),
                              (P, 4, 4, 1, "pr", "dl", "VIN"), dummy(P, 4, 4, 1, "VIN"), (P, 4, 4, 1, "pl", "dl", "VIN"),
                              (P, 4, 4, 1, "pl", "dl", "VIN"), (P, 4, 4, 1, "pr", "dl", "VIN"), dummy(P, 4, 4, 1, "VIN")])
vin_top, pl, pr = track("VIN", 50.6), track("pl", 51.5), track("pr", 52.4)
f_top, nb_top, dl_top = track("f", 53.3), track("nb", 54.2), track("dl", 54.95)
eao_top = track("EAO", 56.5, EDGE)
ar_top, vbp_top = track("ar", 58.95), track("vbp", 60.95)
xcp.join(vin_top)
xcp.gate_to(vbp_top)
xls.join(f_top, nb_top)
xls.gate_to(ar_top)
for m in cascodes + mirror_top:
    m.join(vin_top, pl, pr, dl_top, eao_top)
    if m.gate == "vbp":
        m.gate_to(vbp_top)
    elif m.gate == "dl":
        m.gate_to(dl_top)
for x in (10.7, 32.8):
    top_ring.upright(x, top_ring.bottom, top_ring.top)
top_ring.tie(vin_top, top_ring.left, 10.7, 32.8, top_ring.right)

# Implants and wells over the PMOS rows, thick oxide over all
for devices in (bias_units, pair, [xcp, xls], cascodes, mirror_top):
    box("pSD", devices[0].cols[0] - 0.33, devices[0].y - 0.4, devices[-1].right + 0.18, max(m.top for m in devices) + 0.7)
box("ThickGateOx", -0.62, -0.62, EDGE + 0.62, 62.6 + 0.62)

# Risers between the rows
riser("bl", 80.6, bl_mirrors, bl_gates, bl_lower, bl_pair)
riser("br", 81.2, br_mirrors, br_gates, br_lower, br_pair)
riser("al", 81.8, al_mirrors, al_lower, al_pair)
riser("ar", 82.4, ar_mirrors, ar_xm6, ar_pair, ar_top)
riser("dl", xm5.cols[1], dl_lower, dl_top)
riser("EAO", xm6.cols[1], eao_xm6, eao_top)
riser("vbn", xm6.stub, vbn_gates, vbn_xm6)
riser("vbn", xcns.cols[1], vbn_gates, vbn_bias)
riser("f", xlss.cols[1], f_gates, f_bias, f_top)
riser("nb", 20.0, nb_gates, nb_top)
riser("vbp", 3.0, vbp_lower, vbp_top)
riser("VIN", bias_ring.left, vin_bias, vin_top)
riser("VIN", top_ring.right, vin_pair, *shields, vin_top)

for one in wires:
    one.draw()

# Ports
for layer, text, x, y in (("Metal1", "VIN", EDGE / 2, top_ring.top), ("Metal1", "GND", EDGE / 2, nring.bottom),
                          ("Metal2", "INP", EDGE, inp.at), ("Metal2", "INN", EDGE, inn.at),
                          ("Metal2", "EAO", EDGE, eao_top.at), ("Metal2", "PBIAS", 0.0, pbias.at),
                          ("Metal2", "NBIAS", 0.0, nbias.at)):
    label(layer, text, x, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/touna_ota.gds")
