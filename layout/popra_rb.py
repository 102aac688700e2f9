import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [pdk, pdk + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402,F401  (the PCell library needs it loaded)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
import klayout.db as db  # noqa: E402

# Run with the kit's Python ($PYTHON_EXE): writes build/gds/popra_rb.gds (or the path given).
#
# Floorplan, bottom to top: the pass pair (MA beside MB, the core's output VRECT at the left
# edge); the close logic; the sinks; the sink reference; the comparator and the hv cascodes; the
# replica's holds and the comparator's two capacitors; the replica's stages 3, 2 and 1, so that
# VREP, RV1 and RV2 run short between the comparator, the holds and the stages. Each row of
# devices has a routing channel below it: every pin drops a vertical stub (Metal2 from a device,
# Metal4 from a capacitor) onto its net's horizontal Metal3 track there, and a net that reaches
# more than one channel rises on its own Metal4 spine, placed near the middle of its pins. RFP and
# RFN rise beside the replica's outer capacitors, mirror images about the replica's axis.
# A p+ ring (VSS) surrounds the block; every group of nMOS has substrate ties at its ends and every
# n-well its own tie (LU.a, LU.b).

ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TOPVIA2, TOPMETAL2, VMIM = (133, 0), (134, 0), (129, 0)
TEXT = {3: (30, 25), 4: (50, 25)}

GAP = 0.6            # between devices of one group
GROUP_GAP = 2.2      # between groups: n-wells of different nets 1.8 apart (NW.b1)
STAGGER = 1.5        # x offset of each device stacked above another, so that their stubs clear
STUB_W = 0.21        # Metal2 and Metal4 stubs
TRACK_W = 0.22       # Metal3 tracks (wider for the pass pair's nets)
TRACK_GAP = 0.3
SPINE_PITCH = 2.0    # 0.5 um left RV1 and RV2 14 fF apart up the replica (7.6 fF at 2 um)
CHANNEL_MARGIN = 1.0
PLATE_IN = 0.6       # TopMetal1 plate inside the MIM edge (MIM.e 0.6), as in popra_rect
HOLD_W = 3.65        # the replica's holds (XRH1..XRH3)
COUPLING_W = 5.6     # the replica's coupling cmim (design/popra_rb.spice, XRC1a..XRC3b)
# extra room on both sides of a track: the replica's RF nodes, and the comparator's gate node G,
# which C (swinging 1.2 V at each decision) and K2 reached over 0.3 um of Metal3 along 20 um:
# 6.6 fF (0.9 and 1.1 fF now) beside CG's 216 fF, enough to lift G by about 10 mV as C rose and
# so slow the rise that ends each decision
# C's track, 0.6 um clear of its neighbours too: D2B's track ran beside it over 20 um, 3.9 of
# its 12.5 fF
APART = {"RA": 0.6, "RB": 0.6, "G": 1.5, "C": 0.6}
WIDE = {"X": 2.0, "VRECT": 1.2, "VCHG": 1.2, "VSS": 0.4, "VSTOR": 0.4}


def snap(v):
    return round(v * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2, cell=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        (cell or self.top).shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, half, cell=None):
        self.box(spec, x - half, y - half, x + half, y + half, cell)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, snap(x), snap(y)))


class Part:
    """A cell of the project's own around one kit PCell (or a tap), its lower left corner at the
    origin; pins are (terminal, x, y, metal): metal 1 (a column that still needs its Via1), 2 (a
    gate or a tie) or 4 (a capacitor)."""

    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins
        box = cell.dbbox()
        self.width, self.height = box.width(), box.height()


def normalise(d, cell, pins):
    box = cell.dbbox()
    shifted = d.layout.create_cell(cell.name + "_at0")
    shifted.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, -box.bottom)))
    shifted.flatten(-1, True)
    return shifted, [(t, snap(x - box.left), snap(y - box.bottom), m) for t, x, y, m in pins]


def via_pad(d, cell, x, y):
    """Metal1 pad and Via1 for a stub at (x, y)."""
    d.box(METAL[1], x - 0.13, y - 0.18, x + 0.13, y + 0.18, cell)
    d.square(VIA[1], x, y, 0.095, cell)


def mos(d, kind, w, l, ng=1):
    """An IHP MOS PCell (w is the total width) with a poly bar over the fingers' upper ends, its
    contact at the left, and a Metal1 pad on every source/drain column. Terminals: c0, c1, ... and g."""
    key = f"{kind}_{w:g}_{l:g}_{ng}"
    if key in d.cells:
        return d.cells[key]
    pcell = d.layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    cell = d.layout.create_cell("rb_" + key.replace(".", "p"))
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
    poly = [s.dbbox() for s in pcell.shapes(d.layer(GATPOLY)).each()]
    columns = sorted((s.dbbox() for s in pcell.shapes(d.layer(METAL[1])).each()), key=lambda b: b.left)
    columns = [b for i, b in enumerate(columns) if i == 0 or b.left > columns[i - 1].left + 0.01]
    top = max(b.top for b in poly)
    d.box(GATPOLY, -0.75, top, max(b.right for b in poly), top + 0.34, cell)
    yc = top + 0.17
    d.box(CONT, -0.68, yc - 0.08, -0.52, yc + 0.08, cell)
    d.box(METAL[1], -0.75, yc - 0.155, -0.45, yc + 0.155, cell)
    d.square(VIA[1], -0.6, yc, 0.095, cell)
    pins = [("g", -0.6, yc, 2)]
    for i, b in enumerate(columns):   # metal 1: the Via1 comes with the stub (M1.d: a pad on each)
        x, y = b.center().x, b.bottom + min(b.height(), 1.0) / 2
        d.box(METAL[1], x - 0.13, y - 0.18, x + 0.13, y + 0.18, cell)
        pins.append((f"c{i}", x, y, 1))
    part = Part(*normalise(d, cell, pins))
    d.cells[key] = part
    return part


def tap(d, p_type, length=1.0, horizontal=False, hv=False):
    """A substrate tie (p_type) or an n-well tie, drawn by hand; one pin, t."""
    key = f"tap_{p_type}_{length:g}_{horizontal}_{hv}"
    if key in d.cells:
        return d.cells[key]
    cell = d.layout.create_cell("rb_" + key.replace(".", "p"))
    if horizontal:   # along x from 0 to length, its pin at the left end
        x1, y1, x2, y2 = 0.0, 0.0, length, 0.5
        d.box(ACTIV, x1, y1, x2, y2, cell)
        d.box(METAL[1], x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04, cell)
        n = int((length - 0.4) / 0.4) + 1
        for i in range(n):
            d.box(CONT, 0.17 + 0.4 * i, 0.17, 0.33 + 0.4 * i, 0.33, cell)
        d.box(METAL[1], -0.75, 0.04, 0.2, 0.46, cell)
        pin = (-0.6, 0.25)
    else:            # a short column
        x1, y1, x2, y2 = 0.0, 0.0, 0.5, length
        d.box(ACTIV, x1, y1, x2, y2, cell)
        d.box(METAL[1], 0.09, 0.04, 0.41, length - 0.04, cell)
        for i in range(int((length - 0.3) / 0.4) + 1):
            d.box(CONT, 0.17, 0.17 + 0.4 * i, 0.33, 0.33 + 0.4 * i, cell)
        pin = (0.25, length / 2)
    d.square(VIA[1], *pin, 0.095, cell)
    if horizontal:
        d.box(METAL[1], pin[0] - 0.15, pin[1] - 0.21, pin[0] + 0.15, pin[1] + 0.21, cell)
    if p_type:
        d.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, cell)
    else:
        grow = 0.62 if hv else 0.31
        d.box(NWELL, min(x1, pin[0] - 0.3) - grow, y1 - grow, x2 + grow, y2 + grow, cell)
    part = Part(*normalise(d, cell, [("t", pin[0], pin[1], 2)]))
    d.cells[key] = part
    return part


def cmim(d, w):
    """A w x w um cmim: the kit's PCell with its TopMetal1 plate PLATE_IN inside the MIM edge, the
    plate bridged in TopMetal2 onto a TopMetal1 pad below the MIM, and both plates brought down to
    Metal4 pins (top at the right, bottom at the left)."""
    key = f"cmim_{w:g}"
    if key in d.cells:
        return d.cells[key]
    pcell = d.layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{w:g}u"})
    cell = d.layout.create_cell("rb_" + key.replace(".", "p"))
    cell.copy_shapes(pcell)
    d.layout.delete_cell(pcell.cell_index())
    # Magic reads a Vmim array as one contact reaching 0.36 um past the vias: the plate must stay
    # inside it (a sliver outside reads as unrelated metal, MIM.e on the 3.65 um holds), and the
    # pad keeps TM1.b's 1.64 um from it
    vmim = min(b.left for b in (s.dbbox() for s in cell.shapes(d.layer(VMIM)).each()))
    inset = max(PLATE_IN, vmim - 0.36 + 0.03)
    pad = min(vmim - 0.36, inset) - 1.7
    plate = cell.shapes(d.layer(METAL[6]))
    plate.clear()
    d.box(METAL[6], inset, inset, w - inset, w - inset, cell)
    c = w / 2
    d.square(TOPVIA2, c, c, 0.45, cell)                      # on the plate
    d.box(METAL[6], c - 0.95, pad - 1.9, c + 2.25, pad, cell)
    d.square(TOPVIA2, c, pad - 0.95, 0.45, cell)
    d.box(TOPMETAL2, c - 1.0, pad - 1.9, c + 1.0, c + 0.95, cell)
    d.square(VIA[5], c + 1.6, pad - 0.95, 0.21, cell)
    d.box(METAL[5], c + 0.85, pad - 1.9, c + 2.35, pad - 0.2, cell)    # island under the pad
    d.square(VIA[4], c + 1.6, pad - 1.65, 0.095, cell)
    d.square(METAL[4], c + 1.6, pad - 1.65, 0.25, cell)
    d.box(METAL[5], -0.6, pad - 1.9, 0.5, -0.6, cell)                  # bottom plate's tab
    d.square(VIA[4], -0.05, pad - 1.65, 0.095, cell)
    d.square(METAL[4], -0.05, pad - 1.65, 0.25, cell)
    part = Part(*normalise(d, cell, [("top", c + 1.6, pad - 1.65, 4), ("bot", -0.05, pad - 1.65, 4)]))
    d.cells[key] = part
    return part


class Item:
    """A part placed in a row: nets by terminal; flip mirrors it about its own vertical axis."""

    def __init__(self, part, nets, flip=False):
        self.part, self.nets, self.flip = part, nets, flip
        self.x = self.y = 0.0

    def pins(self):
        for t, x, y, m in self.part.pins:
            net = self.nets.get(t)
            if net:
                px = self.x + (self.part.width - x if self.flip else x)
                yield net, snap(px), snap(self.y + y), m

    def insert(self, d, y0):
        w = self.part.width
        trans = db.DTrans(db.DTrans.M90, db.DVector(self.x + w, y0 + self.y)) if self.flip \
            else db.DTrans(db.DVector(self.x, y0 + self.y))
        d.top.insert(db.DCellInstArray(self.part.cell.cell_index(), trans))


def m(d, net_d, net_g, net_s, kind, w, l, ng=1, flip=False):
    """A MOS item; columns alternate source, drain, source, ..."""
    nets = {"g": net_g}
    for i in range(ng + 1):
        nets[f"c{i}"] = net_s if i % 2 == 0 else net_d
    return Item(mos(d, kind, w, l, ng), nets, flip)


def series(d, nets, kind, w, l, ng):
    """ng fingers in series on one active: only the end columns are brought out."""
    part = mos(d, kind, w * ng, l, ng)
    return Item(part, {"g": nets[0], "c0": nets[1], f"c{ng}": nets[2]})


class Stack(list):
    """Parts stacked in a row, each above the last and shifted by stagger in x so that the stubs of
    the upper ones pass their lower neighbours' pins."""

    def __init__(self, items, stagger=STAGGER):
        super().__init__(items)
        self.stagger = stagger


def group(items, well=None, hv=False, gap=GAP):
    return {"items": items, "well": well, "hv": hv, "gap": gap}


def flat(items):
    for it in items:
        yield from (it if isinstance(it, Stack) else [it])


class Row:
    def __init__(self, groups, x0=0.0, placed=False):
        self.groups = groups
        x = x0
        for g in groups:
            if placed:
                continue
            for it in g["items"]:
                if isinstance(it, Stack):
                    y, shift = 0.0, min(0.0, it.stagger * (len(it) - 1))
                    for k, sub in enumerate(it):
                        sub.x, sub.y = x - shift + k * it.stagger, y
                        y += sub.part.height + 0.5
                else:
                    it.x = x
                x = max(s.x + s.part.width for s in flat([it])) + g["gap"]
            x += GROUP_GAP - g["gap"]
        for g in groups:
            parts = list(flat(g["items"]))
            g["box"] = (min(i.x for i in parts), max(i.x + i.part.width for i in parts))
        self.right = max(g["box"][1] for g in groups)
        self.height = max(s.y + s.part.height for s in self.items())

    def items(self):
        for g in self.groups:
            yield from flat(g["items"])

    def pins(self):
        for it in self.items():
            yield from it.pins()


def build(d):
    """The rows, bottom to top, as lists of groups."""
    rows = []
    # pass pair: each well on its own source (MA's on VRECT, MB's on VCHG)
    # 8 fingers of 50 um: one transistor each in the extracted netlist, not 40 (the pair is a DC
    # switch, so the gate bar's resistance is of no account). Current density (process
    # specification rev. 1.2, 2.15): the core's largest current, a few hundred uA at 0 dBm (0.5 mA
    # taken), splits over 4 drain and 5 source columns, 0.125 mA a Metal1 column (0.36 mA under
    # 0.36 um wide) and a Via1 at its foot (0.4 mA); VRECT, VCHG and X are Metal3 tracks 1.2 and
    # 2 um wide (2 mA/um), each column's Metal2 stub 0.21 um (0.125 mA)
    # The well ties are columns along the outer side of each pair, over the fingers' whole length:
    # every finger within LU.a's 20 um of a tie (a bar at one end leaves the far end 50 um away)
    pass_a = m(d, "X", "GA", "VRECT", "pmosHV", 400, 0.45, 8)
    column = tap(d, False, snap(pass_a.part.height - 1.0), False, True)
    rows.append(Row([
        group([Item(column, {"t": "VRECT"}), pass_a], "VRECT", True),
        group([m(d, "X", "GB", "VCHG", "pmosHV", 400, 0.45, 8),
               Item(column, {"t": "VCHG"})], "VCHG", True),
        # close logic, in the same row: beside the pair's 50 um fingers, where a row of its own
        # would add its height to the block's
        group([Item(tap(d, False), {"t": "VSTOR"}),
               m(d, "CL", "Y", "VSTOR", "pmos", 0.6, 0.13),
               m(d, "RDYB", "RDY", "VSTOR", "pmos", 0.3, 0.13),
               m(d, "GB", "CL", "VSTOR", "pmos", 2, 0.13, 2),
               m(d, "GB", "RDY", "VSTOR", "pmos", 2, 0.13, 2),
               m(d, "NA", "RDYB", "VSTOR", "pmos", 2, 0.13, 2),
               m(d, "GA", "CL", "NA", "pmos", 2, 0.13, 2)], "VSTOR"),
        group([Item(tap(d, True), {"t": "VSS"}),
               m(d, "CL", "Y", "VSS", "nmos", 0.3, 0.13),
               m(d, "RDYB", "RDY", "VSS", "nmos", 0.3, 0.13),
               m(d, "GB", "CL", "NB", "nmos", 2, 0.13, 2),
               m(d, "NB", "RDY", "VSS", "nmos", 2, 0.13, 2),
               m(d, "GA", "RDYB", "VSS", "nmos", 1, 0.13),
               m(d, "GA", "CL", "VSS", "nmos", 1, 0.13),
               Item(tap(d, True), {"t": "VSS"})]),
    ]))
    # sinks, all copies of the diode MNA (0.6/2): MS2 (6 units, two halves) stands about MNA and
    # MS1, its centroid between them, so that I2/I1 and the mirror ratio follow no gradient; a
    # dummy at each end gives the outer halves the same neighbours as the inner devices
    dummy = {"g": "VSS", "c0": "VSS", "c1": "VSS"}
    rows.append(Row([
        group([Item(tap(d, True), {"t": "VSS"}),
               Item(mos(d, "nmos", 0.6, 2), dummy),
               m(d, "K2", "ND", "VSS", "nmos", 1.8, 2),
               m(d, "ND", "ND", "VSS", "nmos", 0.6, 2),
               m(d, "G", "ND", "VSS", "nmos", 0.6, 2),
               m(d, "K2", "ND", "VSS", "nmos", 1.8, 2, flip=True),
               Item(mos(d, "nmos", 0.6, 2), dummy, True),
               Item(tap(d, True), {"t": "VSS"}),
               m(d, "PD", "ND", "VSS", "nmos", 0.6, 2),
               m(d, "K4", "ND", "VSS", "nmos", 0.6, 2),
               m(d, "S3", "ND", "VSS", "nmos", 2.4, 2, 2),
               m(d, "K3", "Y", "S3", "nmos", 1, 0.13),
               m(d, "GH", "ND", "SH", "nmos", 0.3, 2),
               m(d, "SH", "ND", "VSS", "nmos", 0.3, 2),
               Item(tap(d, True), {"t": "VSS"})]),
    ]))
    # sink reference: MP2 (8 fingers of MP1's 2/2) in two halves about MP1 (ratio 1:8); the
    # triode chain as six strips of two 20 um gates in series, stacked with the start-up device
    # and two rows of n-well ties; the start-up device turned, its drain (ND) towards MP2: ND's
    # track in this channel 36 um, not 85 (ND 43 fF extracted, 53 before)
    strips = [series(d, ("VSS", f"T{2 * k}" if k else "SR", f"T{2 * k + 2}" if k < 5 else "VSTOR"),
                     "pmos", 0.15, 20, 2) for k in range(6)]
    nbar = tap(d, False, 42.0, True)
    start = m(d, "ND", "IBP", "VSTOR", "pmos", 0.15, 48, flip=True)
    stack = strips[:3] + [Item(nbar, {"t": "VSTOR"})] + strips[3:] + [Item(nbar, {"t": "VSTOR"}), start]
    rows.append(Row([
        group([Item(tap(d, False), {"t": "VSTOR"}),
               m(d, "ND", "PD", "SR", "pmos", 8, 2, 4),
               m(d, "PD", "PD", "VSTOR", "pmos", 2, 2),
               m(d, "ND", "PD", "SR", "pmos", 8, 2, 4),
               Stack(stack)], "VSTOR"),
    ]))
    # comparator: the offset between MR and M2 sets the trip (13 mV sigma now, random, from these
    # small gates), and M2B's share of the pair sets the hysteresis. MR's well is VSTOR and M2's
    # VREP, so they cannot be interleaved in one well: M2 and M2B are each split in two halves of
    # 1.5 um, drawn as mirror images on both sides of MR, so that both centroids fall on MR's
    # C, the comparator's output, is its slowest node: every fF on it adds to what I2 must slew at
    # each decision. Its devices stand together on the left, MK2's drain beside MNY's gate, MPY and
    # MSB next, then the M2 halves about MR, so that C is one short track, nearest the row and
    # 0.6 um clear of the others: 6.4 fF extracted (12.5 fF over 45 um, beside D2B's track, before);
    # MH and the cascodes MK3, MK4 (on VREP) and MRH go to the right
    rows.append(Row([
        group([Item(tap(d, True), {"t": "VSS"}),
               m(d, "C", "VSTOR", "K2", "nmosHV", 1.33, 0.6),
               m(d, "Y", "C", "VSS", "nmosHV", 0.67, 0.6)], None, True),
        group([m(d, "Y", "C", "VSTOR", "pmosHV", 1.1, 0.5),
               Item(tap(d, False, hv=True), {"t": "VSTOR"})], "VSTOR", True),
        group([Item(tap(d, False, hv=True), {"t": "VREP"}),
               m(d, "C", "GB", "D2B", "pmosHV", 1, 0.5),
               m(d, "D2B", "G", "VREP", "pmosHV", 1.5, 0.5),
               m(d, "C", "G", "VREP", "pmosHV", 1.5, 0.5)], "VREP", True),
        group([Item(tap(d, False, hv=True), {"t": "VSTOR"}),
               m(d, "G", "G", "VSTOR", "pmosHV", 0.5, 0.5),
               Item(tap(d, False, hv=True), {"t": "VSTOR"}, True)], "VSTOR", True),
        group([m(d, "C", "G", "VREP", "pmosHV", 1.5, 0.5, flip=True),
               m(d, "D2B", "G", "VREP", "pmosHV", 1.5, 0.5, flip=True),
               m(d, "VSS", "GH", "VREP", "pmosHV", 1, 1),
               Item(tap(d, False, hv=True), {"t": "VREP"})], "VREP", True),
        group([Item(tap(d, True), {"t": "VSS"}),
               m(d, "VREP", "VSTOR", "K3", "nmosHV", 2.67, 0.6),
               m(d, "VREP", "VSTOR", "K4", "nmosHV", 2.67, 0.6),
               Item(tap(d, True), {"t": "VSS"})], None, True),
        group([m(d, "GH", "GH", "VSTOR", "pmosHV", 0.5, 2),
               Item(tap(d, False, hv=True), {"t": "VSTOR"})], "VSTOR", True),
    ]))
    return rows


def replica_row(d, k, axis):
    """Stage k of the replica, drawn as the core's stages: the b half is the mirror image of the a
    half about x = axis, its coupling capacitor fed from RFN where the a half's is fed from RFP."""
    lower = {1: "VSS", 2: "RV1", 3: "RV2"}[k]
    upper = {1: "RV1", 2: "RV2", 3: "VREP"}[k]
    a, b = f"RA{k}", f"RB{k}"
    center = Item(tap(d, False), {"t": upper})

    def half(own, other, feed, flip):
        # gates facing the axis, the capacitor's RF pin facing out to the feed and its lower
        # plate's pin facing the devices: the cross-coupled nodes RA, RB carry as little wire as
        # can be beside their 48 fF (each fF on them lowers VREP by about 14 mV at -17.3 dBm, tt).
        # The Metal5 bottom plate stays on RA: turned, with the TopMetal1 plate on RA, Magic's
        # extraction gave RA 0.4 fF more to the substrate and 0.5 fF less from RFP
        return [m(d, own, other, upper, "pmos", 0.8, 0.2, flip=not flip),
                m(d, own, other, lower, "nmos", 0.4, 0.2, flip=not flip),
                Item(cmim(d, COUPLING_W), {"top": feed, "bot": own}, not flip),
                Item(tap(d, True), {"t": "VSS"})]

    left, right = half(a, b, "RFP", False), half(b, a, "RFN", True)
    # from the axis outward: the n-well tie, then pMOS, nMOS, coupling capacitor, substrate tie
    x = axis - center.part.width / 2
    center.x = x
    xr = x + center.part.width
    xl = x
    for it_l, it_r, g in zip(left, right, [GAP, 1.0, 1.0, 1.0]):
        xl -= g + it_l.part.width
        it_l.x = xl
        it_r.x = xr + g
        xr = it_r.x + it_r.part.width
    groups = [group([left[3]]), group([left[2]]), group([left[1]]), group([left[0], center, right[0]], upper),
              group([right[1]]), group([right[2]]), group([right[3]])]
    return Row(groups, placed=True)


def cap_row(d, x0):
    caps = [(HOLD_W, "RV1", "VSS"), (HOLD_W, "RV2", "VSS"), (HOLD_W, "VREP", "VSS"),
            (8.2, "GH", "VSTOR"), (12.0, "G", "VSTOR")]
    items = [Item(cmim(d, w), {"top": top, "bot": bot}) for w, top, bot in caps]
    # 1.5 um between capacitors: TopMetal2 bridges 2 um apart, wide Metal5 plates 0.6 um
    return Row([group(items, gap=1.5)], x0)


def well(d, items, y0):
    """An n-well over each part, joining each part of a stack to the next and each item to its
    right-hand neighbour (over their common height)."""
    for i, it in enumerate(items):
        parts = it if isinstance(it, Stack) else [it]
        for p in parts:
            d.box(NWELL, p.x, y0 + p.y, p.x + p.part.width, y0 + p.y + p.part.height)
        for p, q in zip(parts, parts[1:]):
            d.box(NWELL, max(p.x, q.x), y0 + p.y + p.part.height,
                  min(p.x + p.part.width, q.x + q.part.width), y0 + q.y)
        if i + 1 < len(items):
            nxt = items[i + 1][0] if isinstance(items[i + 1], Stack) else items[i + 1]
            d.box(NWELL, parts[0].x + parts[0].part.width, y0, nxt.x,
                  y0 + min(parts[0].part.height, nxt.part.height))


def left_edge(intervals, pairs):
    """Tracks for (net, lo, hi) intervals, the left-edge way; nets of a pair share one track."""
    tracks = []
    done = set()
    for p, q in pairs:
        if p in intervals and q in intervals:
            tracks.append([p, q])
            done |= {p, q}
    for net in sorted((n for n in intervals if n not in done), key=lambda n: intervals[n][0]):
        lo = intervals[net][0]
        for t in tracks[len(done) // 2:]:
            if all(intervals[o][1] + TRACK_GAP + 0.5 < lo for o in t):
                t.append(net)
                break
        else:
            tracks.append([net])
    return tracks


def spines(rows, channels, reach, axis):
    """x of each Metal4 spine: RFP's beside the replica's outer capacitors and RFN's at its mirror
    image; every other one as near the middle of its net's pins as the capacitors' Metal4 pins and
    the spines already placed allow, so that its tracks stay short."""
    caps = [x for r in rows for net, x, y, metal in r.pins() if metal == 4]
    rf = min(x for c in reach["RFP"] for x, y, metal in channels[c]["RFP"]) - 1.0
    taken = {"RFP": snap(rf), "RFN": snap(2 * axis - rf)}
    nets = sorted((n for n, cs in reach.items() if len(cs) > 1 and n not in taken),
                  key=lambda n: -len(reach[n]))
    for net in nets:
        xs = sorted(x for c in reach[net] for x, y, metal in channels[c][net])
        want = xs[len(xs) // 2]
        for k in range(400):
            x = snap(want + (k + 1) // 2 * 0.25 * (1 if k % 2 else -1))
            if all(abs(x - c) >= 0.6 for c in caps) and all(abs(x - o) >= SPINE_PITCH for o in taken.values()):
                taken[net] = x
                break
    return taken


def main(path):
    d = Drawing("popra_rb")
    rows = build(d)
    width = max(r.right for r in rows)
    axis = width / 2
    rows.append(cap_row(d, 0.0))
    rows += [replica_row(d, k, axis) for k in (3, 2, 1)]
    width = max(r.right for r in rows)

    # which channels each net reaches: more than one means a spine
    channels = [{} for _ in rows]
    for c, r in enumerate(rows):
        for net, x, y, metal in r.pins():
            channels[c].setdefault(net, []).append((x, y, metal))
    reach = {}
    for c, nets in enumerate(channels):
        for net in nets:
            reach.setdefault(net, []).append(c)
    spine_x = spines(rows, channels, reach, axis)

    # channel heights, then row positions
    y = 0.0
    layout_rows = []
    for c, r in enumerate(rows):
        intervals = {}
        for net, pins in channels[c].items():
            xs = [p[0] for p in pins] + ([spine_x[net]] if net in spine_x else [])
            intervals[net] = (min(xs), max(xs))
        tracks = left_edge(intervals, [("RFP", "RFN")])
        # the replica's RF nodes, and the comparator's output C, on the tracks nearest the row:
        # their stubs are the shortest, and no other net's track runs between them and their devices
        tracks.sort(key=lambda t: any(n[:2] in ("RA", "RB") or n == "C" for n in t))
        ty = y + CHANNEL_MARGIN
        track_y = {}
        for t in tracks:
            w = max(WIDE.get(n, TRACK_W) for n in t)
            apart = max(APART.get(n, APART.get(n[:2], 0.0)) for n in t)
            ty += apart
            for n in t:
                track_y[n] = (snap(ty + w / 2), WIDE.get(n, TRACK_W))
            ty += w + TRACK_GAP + apart
        row_y = snap(ty + CHANNEL_MARGIN)
        layout_rows.append((r, row_y, track_y, intervals))
        y = row_y + r.height + 1.0

    spans = {}
    for c, (r, row_y, track_y, intervals) in enumerate(layout_rows):
        for it in r.items():
            it.insert(d, row_y)
        # wells and thick oxide over each group
        for g in r.groups:
            parts = sorted(flat(g["items"]), key=lambda i: i.x)
            x1, x2 = g["box"]
            if g["well"]:
                well(d, g["items"], row_y)
            if g["hv"]:
                y1 = row_y + min(i.y for i in parts)
                y2 = row_y + max(i.y + i.part.height for i in parts)
                d.box(TGO, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
        # tracks and stubs
        for net, (ty, w) in track_y.items():
            lo, hi = intervals[net]
            hi = max(hi, lo + 0.5)     # M3.d: 0.144 um2
            d.box(METAL[3], lo - 0.145, ty - w / 2, hi + 0.145, ty + w / 2)
            if net in spine_x:
                d.square(VIA[3], spine_x[net], ty, 0.095)
                lo_y, hi_y = spans.get(net, (ty, ty))
                spans[net] = (min(lo_y, ty), max(hi_y, ty))
        for net, x, py, metal in r.pins():
            ty, w = track_y[net]
            py += row_y
            if metal == 1:
                via_pad(d, d.top, x, py)
            d.box(METAL[max(metal, 2)], x - STUB_W / 2, ty - 0.145, x + STUB_W / 2, py + 0.145)
            d.square(VIA[3] if metal == 4 else VIA[2], x, ty, 0.095)
    for net, (lo_y, hi_y) in spans.items():
        x = spine_x[net]
        d.box(METAL[4], x - 0.11, lo_y - 0.145, x + 0.11, hi_y + 0.145)

    # p+ guard ring (VSS) round the block, joined to the VSS spine at the bottom
    box = d.top.dbbox()
    x1, y1, x2, y2 = box.left - 1.0, box.bottom - 1.0, box.right + 1.0, box.top + 1.0
    for layer, grow in ((ACTIV, 0.0), (METAL[1], 0.0), (PSD, 0.1)):
        d.box(layer, x1 - grow, y1 - grow, x2 + grow, y1 + 0.6 + grow)
        d.box(layer, x1 - grow, y2 - 0.6 - grow, x2 + grow, y2 + grow)
        d.box(layer, x1 - grow, y1 - grow, x1 + 0.6 + grow, y2 + grow)
        d.box(layer, x2 - 0.6 - grow, y1 - grow, x2 + grow, y2 + grow)
    for xc in [x1 + 0.3 + 0.5 * i for i in range(int((x2 - x1 - 0.6) / 0.5))]:
        for yc in (y1 + 0.3, y2 - 0.3):
            d.square(CONT, xc, yc, 0.08)
    for yc in [y1 + 1.0 + 0.5 * i for i in range(int((y2 - y1 - 2.0) / 0.5))]:
        for xc in (x1 + 0.3, x2 - 0.3):
            d.square(CONT, xc, yc, 0.08)
    xs = spine_x["VSS"]
    d.box(METAL[4], xs - 0.11, y1 + 0.3, xs + 0.11, spans["VSS"][0])
    for level in (1, 2, 3):
        d.square(VIA[level], xs, y1 + 0.3, 0.095)
        d.square(METAL[level + 1], xs, y1 + 0.3, 0.25)

    # ports, on the Metal4 spine where the net has one, else on its first track
    for net in ("RFP", "RFN", "VRECT", "VCHG", "VSTOR", "IBP", "RDY", "VSS"):
        r, row_y, track_y, intervals = next(lr for lr in layout_rows if net in lr[2])
        if net in spine_x:
            d.label(TEXT[4], net, spine_x[net], track_y[net][0])
        else:
            d.label(TEXT[3], net, intervals[net][0], track_y[net][0])

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path)
    box = d.top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/popra_rb.gds")
