"""Layout of popra_rect, the three-stage FGCC rectifier core, with the kit's PCells (SG13_dev).

Run with the kit's Python ($PYTHON_EXE): writes build/gds/popra_rect.gds (or the path given).
Floorplan (um, origin on the symmetry axis): the "a" half of every stage (RFP side) is the mirror
image about x = 0 of the "b" half (RFN side). Stage k sits at y = 28 (k - 1), nMOS below, pMOS
above, inside its own p+ guard ring; its two coupling capacitors flank it at equal distance, their
top plates fed from RFP (left) and RFN (right) by TopMetal1 strips that are mirror images. The
three hold capacitors (bottom plate VSS), each one 25 x 100 um cmim, stand in a row above stage 3.
Every cmim is the kit's PCell copied into a cell of its own with the TopMetal1 plate 0.6 um inside
the MIM edge, and each top plate is reached over that edge by a TopMetal2 bridge, so that no
TopMetal1 lies within 0.6 um of a MIM outside its own plate (MIM.e, as Magic's DRC reads it).
"""
import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [pdk, pdk + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402,F401  (the PCell library needs it loaded)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
import klayout.db as db  # noqa: E402

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
TEXT = {1: (8, 25), 5: (67, 25), 6: (126, 25)}

STAGE_PITCH = 28.0       # one coupling capacitor (25 um) plus spacing
NMOS_X = 3.0             # inner edge of each half's devices from the axis
PMOS_Y = 4.0             # pMOS active above the nMOS active
STRAP_X = (8.54, 9.14)   # Metal2 strap joining a half's drains (its output node)
RING_IN = (10.4, -2.4, 8.9)   # guard ring inner edge: half width, bottom, top (stage frame)
RING_W = 0.6
CAP_X = 14.0             # coupling MIM inner edge
CAP_Y = -9.0             # coupling MIM bottom (stage frame)
FEED_X = (41.5, 45.5)    # TopMetal1 RF feed, right side
FEED_BOTTOM = -14.0
HOLD_Y = 79.0            # hold MIM bottom
HOLD_W, HOLD_L = 25.0, 100.0   # hold MIM: 2500 um2 as 50 x 50, top plate 23.9 um wide (Slt.c: 30)
HOLD_X = {"V1": -28.0, "V2": 0.0, "VRECT": 28.0}   # hold capacitor centres, 3 um between MIMs
SPINE_X = {"V1": -1.8, "V2": 0.0, "VRECT": 1.8}    # Metal4 risers to the hold capacitors
ROUTE_Y = 75.0           # Metal4 run from the risers to the hold capacitors
CROSS_Y = {-1: 2.6, 1: 3.4}  # Metal3 cross-coupling wire of the left (A) and right (B) drain
PLATE_IN = 0.6           # TopMetal1 plate inside the MIM edge (MIM.e 0.6; the PCell draws 0.53)
TV2, TV2_SPACE, TV2_ENC = 0.9, 1.06, 0.5   # TopVia2 size, space, TopMetal1/TopMetal2 enclosure
BRIDGE_Y = (1.5, 6.5)    # TopMetal2 bridge from a coupling top plate to its feed (stage frame)
HOLD_PAD_Y = (73.2, 77.6)   # TopMetal1 pad of a hold plate's bridge: TM1.b 1.64 from the plates


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("popra_rect")
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2, side=1):
        """A rectangle; side = -1 draws its mirror image about the axis x = 0."""
        xa, xb = sorted((side * x1, side * x2))
        self.top.shapes(self.layer(spec)).insert(db.DBox(xa, min(y1, y2), xb, max(y1, y2)))

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, x, y))

    def place(self, cell, x, y, side=1):
        # mirror about x = 0: reflect at the x axis, then turn by 180 degrees
        trans = db.DCplxTrans(1, 180, True, -x, y) if side < 0 else db.DCplxTrans(1, 0, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, level, x, y, side=1):
        """One via between metal level and level + 1 (TopVia1 for level 5), centred at (x, y)."""
        half = 0.21 if level == 5 else 0.095
        self.box(VIA[level], x - half, y - half, x + half, y + half, side)

    def topvia2(self, x0, y0, columns, rows, side=1):
        """TopVia2 array with its lower left via at (x0, y0), at the least pitch."""
        pitch = TV2 + TV2_SPACE
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(TOPVIA2, x, y, x + TV2, y + TV2, side)

    def stack(self, low, high, x, y, side=1, pad=0.3):
        """Stacked vias from metal low to metal high at (x, y), with square landing pads."""
        for level in range(low, high):
            self.via(level, x, y, side)
        for level in range(low, high + 1):
            self.box(METAL[level], x - pad, y - pad, x + pad, y + pad, side)


def cmim(layout, w, l):
    """A w x l um cmim cell of the project's own: the kit's PCell (MIM, Metal5, Vmim as drawn)
    with its TopMetal1 plate PLATE_IN inside the MIM edge."""
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    cell = layout.create_cell(f"popra_cmim_{w:g}x{l:g}".replace(".", "p"))
    cell.copy_shapes(pcell)
    layout.delete_cell(pcell.cell_index())
    plate = cell.shapes(layout.layer(*METAL[6]))
    plate.clear()
    plate.insert(db.DBox(PLATE_IN, PLATE_IN, w - PLATE_IN, l - PLATE_IN))
    return cell


def pcells(layout):
    """The kit's PCells, each made once (one at a time, in this process)."""
    return {
        "nmos": layout.create_cell("nmos", "SG13_dev", {"w": "8u", "l": "0.2u", "ng": "4"}),
        "pmos": layout.create_cell("pmos", "SG13_dev", {"w": "16u", "l": "0.2u", "ng": "8"}),
        "ntap": layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"}),
        "coupling": cmim(layout, 25.0, 25.0),
        "hold": cmim(layout, HOLD_W, HOLD_L),
    }


def feed_bridge(d, plate_right, y, side):
    """A coupling top plate (right edge plate_right) to its RF feed strip over the MIM edge:
    3 x 2 TopVia2 on the plate, a TopMetal2 bridge, 2 x 2 TopVia2 down onto the feed strip."""
    pitch = TV2 + TV2_SPACE
    rows_y = y + sum(BRIDGE_Y) / 2 - (TV2 + pitch) / 2
    plate_x = plate_right - TV2_ENC - TV2 - 2 * pitch
    d.topvia2(plate_x, rows_y, 3, 2, side)
    d.topvia2(FEED_X[0] + TV2_ENC, rows_y, 2, 2, side)
    feed_x = FEED_X[0] + TV2_ENC + pitch + TV2 + TV2_ENC
    d.box(TOPMETAL2, plate_x - TV2_ENC, y + BRIDGE_Y[0], feed_x, y + BRIDGE_Y[1], side)


def columns(x0, fingers):
    """Centres of the source/drain Metal1 columns of a PCell MOS whose active starts at x0."""
    return [x0 + 0.15 + 0.58 * i for i in range(fingers + 1)]


def half(d, cells, y, side):
    """One inverter of a stage: nMOS and pMOS, gate pad, drain strap; side -1 is the mirror."""
    d.place(cells["nmos"], NMOS_X, y, side)
    d.place(cells["pmos"], NMOS_X, y + PMOS_Y, side)
    ncol, pcol = columns(NMOS_X, 4), columns(NMOS_X, 8)

    # nMOS sources (even columns) down to the stage's lower rail; drains (odd) to Metal2
    for i, x in enumerate(ncol):
        if i % 2 == 0:
            d.box(METAL[1], x - 0.08, y - 0.7, x + 0.08, y, side)
        else:
            d.box(METAL[1], x - 0.105, y + 0.855, x + 0.105, y + 1.145, side)
            d.via(1, x, y + 1.0, side)
    d.box(METAL[2], ncol[1] - 0.18, y + 0.85, STRAP_X[1], y + 1.15, side)

    # pMOS sources up to the stage's upper rail; drains to Metal2
    top = y + PMOS_Y + 2.0
    for i, x in enumerate(pcol):
        if i % 2 == 0:
            d.box(METAL[1], x - 0.08, top, x + 0.08, top + 0.7, side)
        else:
            d.box(METAL[1], x - 0.105, y + PMOS_Y + 0.855, x + 0.105, y + PMOS_Y + 1.145, side)
            d.via(1, x, y + PMOS_Y + 1.0, side)
    d.box(METAL[2], pcol[1] - 0.18, y + PMOS_Y + 0.85, STRAP_X[1], y + PMOS_Y + 1.15, side)
    d.box(METAL[2], STRAP_X[0], y + 0.85, STRAP_X[1], y + PMOS_Y + 1.15, side)

    # n-well tie on the upper rail (the stage's own Vk), well drawn over both
    d.place(cells["ntap"], NMOS_X + 1.3, top + 0.75, side)
    d.box(NWELL, NMOS_X - 0.31, y + PMOS_Y - 0.31, NMOS_X + 5.25, top + 2.0, side)

    # gate: the fingers of both devices joined in poly between them, 0.16 um contacts
    # enclosed by poly, a Metal1 pad out to the axis and a Metal2 stub there
    d.box(GATPOLY, NMOS_X + 0.34, y + 2.18, NMOS_X + 2.28, y + PMOS_Y - 0.18, side)
    d.box(GATPOLY, NMOS_X + 0.34, y + PMOS_Y - 0.48, NMOS_X + 4.60, y + PMOS_Y - 0.18, side)
    for x in (0.45, 1.07, 1.69):
        d.box(CONT, NMOS_X + x, y + 2.92, NMOS_X + x + 0.16, y + 3.08, side)
    d.box(METAL[1], 0.6, y + 2.85, NMOS_X + 2.0, y + 3.15, side)
    d.via(1, 1.1, y + 3.0, side)
    d.box(METAL[2], 0.6, y + 2.35, 1.6, y + 3.65, side)


def ring(d, y):
    """p+ substrate guard ring (VSS) around one stage, both halves."""
    xi, yb, yt = RING_IN[0], y + RING_IN[1], y + RING_IN[2]
    xo, ybo, yto = xi + RING_W, yb - RING_W, yt + RING_W
    for layer, grow in ((ACTIV, 0.0), (METAL[1], 0.0), (PSD, 0.1)):
        d.box(layer, -xo - grow, ybo - grow, xo + grow, yb + grow)
        d.box(layer, -xo - grow, yt - grow, xo + grow, yto + grow)
        d.box(layer, -xo - grow, ybo - grow, -xi + grow, yto + grow)
        d.box(layer, xi - grow, ybo - grow, xo + grow, yto + grow)
    pitch, c = 0.5, RING_W / 2
    n = int((2 * xo - 0.6) / pitch)
    for i in range(n):
        x = -xo + 0.3 + i * pitch
        for yc in (ybo + c, yt + c):
            d.box(CONT, x, yc - 0.08, x + 0.16, yc + 0.08)
    n = int((yto - ybo - 2.0) / pitch)
    for i in range(n):
        yc = ybo + 1.0 + i * pitch
        for xc in (-xo + c, xi + c):
            d.box(CONT, xc - 0.08, yc, xc + 0.08, yc + 0.16)


def stage(d, cells, k, nets):
    """Stage k (1..3): both halves, rails, cross-coupling, coupling capacitors and their feeds."""
    y = (k - 1) * STAGE_PITCH
    lower, upper = nets
    for side in (-1, 1):
        half(d, cells, y, side)
    ring(d, y)
    nmax, pmax = columns(NMOS_X, 4)[-1] + 0.08, columns(NMOS_X, 8)[-1] + 0.08
    d.box(METAL[1], -nmax, y - 1.0, nmax, y - 0.7)                     # lower rail, V(k-1)
    d.box(METAL[1], -pmax, y + PMOS_Y + 2.7, pmax, y + PMOS_Y + 3.0)   # upper rail, Vk
    if lower == "VSS":
        for side in (-1, 1):
            d.box(METAL[1], 2.2, y + RING_IN[1], 2.6, y - 0.7, side)
    else:
        d.stack(1, 4, SPINE_X[lower], y - 0.85)
    d.stack(1, 4, SPINE_X[upper], y + PMOS_Y + 2.85)

    # cross-coupling: each drain strap to the other half's gate stub, Metal3
    strap = sum(STRAP_X) / 2
    for side in (-1, 1):
        yc = y + CROSS_Y[side]
        d.box(METAL[3], -1.35, yc - 0.15, STRAP_X[1], yc + 0.15, side)
        d.via(2, -1.1, yc, side)   # lands on the far half's gate stub
        d.stack(2, 5, strap, yc, side)
        # drain to the coupling capacitor's bottom plate (Metal5)
        d.box(METAL[5], strap - 0.4, yc - 0.4, CAP_X + 0.2, yc + 0.4, side)
        d.place(cells["coupling"], CAP_X, y + CAP_Y, side)
        # the capacitor's top plate to its RF feed
        feed_bridge(d, CAP_X + 25.0 - PLATE_IN, y, side)


def hold(d, cells):
    """Hold capacitors on V1, V2, VRECT: bottom plates joined on VSS, top plates to the risers."""
    for net, xc in HOLD_X.items():
        d.place(cells["hold"], xc - HOLD_W / 2, HOLD_Y)
        # TopVia1 onto a TopMetal1 pad below the MIM, bridged in TopMetal2 onto the top plate;
        # the TopVia2 stand beside the TopVia1, not on it
        d.box(METAL[5], xc - 0.8, ROUTE_Y - 0.8, xc + 0.8, ROUTE_Y + 1.0)
        d.via(5, xc, ROUTE_Y + 0.1)
        d.box(METAL[6], xc - 1.5, HOLD_PAD_Y[0], xc + 4.5, HOLD_PAD_Y[1])
        x0 = xc + 4.5 - TV2_ENC - TV2 - (TV2 + TV2_SPACE)
        d.topvia2(x0, HOLD_PAD_Y[0] + TV2_ENC, 2, 2)
        d.topvia2(x0, HOLD_Y + PLATE_IN + TV2_ENC, 2, 2)
        d.box(TOPMETAL2, x0 - TV2_ENC, HOLD_PAD_Y[0],
              xc + 4.5, HOLD_Y + PLATE_IN + 2 * TV2 + TV2_SPACE + 2 * TV2_ENC)
        d.via(4, xc, ROUTE_Y)
        xs = SPINE_X[net]
        d.box(METAL[4], min(xs, xc) - 0.3, ROUTE_Y - 0.3, max(xs, xc) + 0.3, ROUTE_Y + 0.3)
    grow = HOLD_W / 2 + 0.6
    d.box(METAL[5], HOLD_X["V1"] - grow, HOLD_Y - 0.6, HOLD_X["VRECT"] + grow, HOLD_Y + HOLD_L + 0.6)


def risers(d):
    """Metal4 risers from each stage rail up to the hold capacitors' run."""
    first = {"V1": PMOS_Y + 2.85, "V2": STAGE_PITCH + PMOS_Y + 2.85, "VRECT": 2 * STAGE_PITCH + PMOS_Y + 2.85}
    for net, x in SPINE_X.items():
        d.box(METAL[4], x - 0.3, first[net] - 0.3, x + 0.3, ROUTE_Y + 0.3)


def vss(d):
    """The guard rings joined on both sides and taken up to the hold capacitors' bottom plates."""
    xi = RING_IN[0]
    for side in (-1, 1):
        d.box(METAL[1], xi, RING_IN[1] - RING_W, xi + RING_W, ROUTE_Y + 2.3, side)
        d.stack(1, 5, xi + RING_W / 2, ROUTE_Y + 2.0, side)
        d.box(METAL[5], xi, ROUTE_Y + 1.7, xi + RING_W, HOLD_Y, side)


def feeds(d):
    top = 2 * STAGE_PITCH + 6.5
    for side in (-1, 1):
        d.box(METAL[6], FEED_X[0], FEED_BOTTOM, FEED_X[1], top, side)


def labels(d):
    xf = sum(FEED_X) / 2
    d.label(TEXT[6], "RFP", -xf, FEED_BOTTOM + 1.0)
    d.label(TEXT[6], "RFN", xf, FEED_BOTTOM + 1.0)
    d.label(TEXT[1], "VSS", RING_IN[0] + RING_W / 2, 14.0)
    for net, xc in HOLD_X.items():
        d.label(TEXT[6], net, xc, HOLD_Y + HOLD_L / 2)
    for k in (1, 2, 3):
        y = (k - 1) * STAGE_PITCH + CAP_Y + 12.5
        d.label(TEXT[5], f"A{k}", -(CAP_X + 12.5), y)
        d.label(TEXT[5], f"B{k}", CAP_X + 12.5, y)


def main(path):
    d = Drawing()
    cells = pcells(d.layout)
    rails = [("VSS", "V1"), ("V1", "V2"), ("V2", "VRECT")]
    for k, nets in enumerate(rails, start=1):
        stage(d, cells, k, nets)
    hold(d, cells)
    risers(d)
    vss(d)
    feeds(d)
    labels(d)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path)
    box = d.top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/popra_rect.gds")
