import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [pdk, pdk + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402,F401  (the PCell library needs it loaded)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
import klayout.db as db  # noqa: E402

GATPOLY, CONT, NWELL, THICKOX = (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = {1: (8, 25), 2: (10, 25)}

# Floorplan (um). The "A" half (MPA and its driver, VSTOR) lies above the axis y = 0 and the "B"
# half (MPB, VLOAD) is its mirror image below. The two pass arrays (8 fingers of 50 um, running
# along y) face each other across the axis with their drain columns aligned, so that X is one
# Metal2 bar between them, 2.6 um long in the current's direction and 5.7 um wide. Going outward
# from the axis a half has: its pass array, the gate bar along the array's outer edge, and the
# n-well tie on its rail, which turns down along the array's right side (LU.a: every P+ within
# 20 um of a tie). The driver stands at the gate bar's left end (its pMOS in the pass array's
# well); further left run SWON (Metal2) and VSS (Metal1), which both halves share.
PASS_Y = 1.6             # pass array's active: inner edge off the axis; wells 1.96 apart (NW.b1 1.8)
PASS_H = 50.0            # 400 um in 8 fingers of 50 um
PITCH = 0.83             # source/drain column pitch of the hv PCells at l = 0.45 um
FINGERS = 8
ARRAY_W = 0.3 + PITCH * FINGERS
TOP = PASS_Y + PASS_H    # pass array's outer edge
BAR_Y = 1.3              # X bar: |y| under this
VIA_PITCH = 1.6          # a Via1 (on a source column, Via1 and Via2) every 1.6 um along a column,
VIAS = 31                # from 0.3 um into the active
DRAIN_STRAP = 0.35       # half widths of a drain column's Metal2 strap and of a source column's
SOURCE_STRAP = 0.35      # Metal3 one: 0.13 um apart in plan, so that X never lies under a rail
GATE_CONT_Y = TOP + 0.4  # gate contacts on the poly bar, 0.4 um off the active
TIE_Y = TOP + 1.4        # n-well tie (ntap1, 1 um tall: NBL.a)
SIDE_TIE = (ARRAY_W + 0.8, PASS_Y + 0.6)  # its leg along the array: nBuLay 0.56 off the P+ (NBL.f
                                          # 0.5), 3.92 from the other half's (NBL.c 3.2)
STRAP_Y = (TOP + 0.3, TIE_Y + 1.9)  # Metal2 rail strap of a half: over the gate bar and the tie
DRIVER_Y = TOP - 2.0     # drivers' active, its outer edge level with the pass array's
DAP_X = -2.6             # driver pMOS, in the pass array's well
DAN_X = -6.0             # driver nMOS: 0.82 um off the well (NW.d1 0.62)
SWON_X = -7.3            # SWON: gate contact's via and the Metal2 line joining both drivers
VSS_X = (-8.6, -8.0)     # VSS: Metal1 line joining both halves' substrate ties
SUB_TIE = (-6.3, DRIVER_Y - 2.2)  # substrate tie (ptap1) under the driver nMOS: LU.b, 20 um


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("popra_sw")
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2, side=1):
        """A rectangle; side = -1 draws its mirror image about the axis y = 0."""
        ya, yb = sorted((side * y1, side * y2))
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), ya, max(x1, x2), yb))

    def label(self, level, text, x, y):
        self.top.shapes(self.layer(TEXT[level])).insert(db.DText(text, x, y))

    def place(self, cell, x, y, side=1):
        """A cell with its origin at (x, y); side = -1 places its mirror image about y = 0."""
        trans = db.DCplxTrans(1, 0, side < 0, x, side * y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, spec, x, y, side=1):
        self.box(spec, x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)

    def via1(self, x, y, side=1):
        self.via(VIA1, x, y, side)


def pcells(layout):
    """The kit's PCells, each made once (one at a time, in this process)."""
    return {
        "pass": layout.create_cell("pmosHV", "SG13_dev", {"w": "400u", "l": "0.45u", "ng": "8"}),
        "dp": layout.create_cell("pmosHV", "SG13_dev", {"w": "2u", "l": "0.45u", "ng": "1"}),
        "dn": layout.create_cell("nmosHV", "SG13_dev", {"w": "4u", "l": "0.45u", "ng": "2"}),
        "ntap": layout.create_cell("ntap1", "SG13_dev", {"w": "11.34u", "l": "1u"}),
        "side_tie": layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "50.5u"}),
        "ptap": layout.create_cell("ptap1", "SG13_dev", {"w": "2.2u", "l": "1u"}),
    }


def column(x0, i):
    """Centre of source/drain column i of a PCell MOS whose active starts at x0."""
    return x0 + 0.15 + PITCH * i


def pass_array(d, cells, side):
    """One pass pMOS: drains (odd columns) strapped to the X bar, sources (even) to the rail."""
    d.place(cells["pass"], 0.0, PASS_Y, side)
    # Designed for 5 mA, the most the pair passes with 0.7 V across at ss_cold (143 ohm), so more
    # than any radio it can serve draws. Process specification rev. 1.2, 2.15 Maximum Current
    # Densities: Metal1 0.36 mA under 0.36 um wide, Metal2 and Metal3 2 mA/um, Cont 0.3 mA, Via1
    # and Via2 0.4 mA. A 50 um column carries two fingers' 1.25 mA along its length, too much for
    # its Metal1, so each column has a Via1 every 1.6 um (0.04 mA of Metal1 between two) to a
    # strap: a drain's on Metal2, 0.7 um wide (1.4 mA), down to the X bar; a source's through a
    # Metal2 pad and Via2 to Metal3, 0.7 um wide, up to the rail strap. The rails' metal stays
    # beside X's, never over it, and the source columns have pads, not lines, on Metal2: X's
    # coupling to the rails slows its fall after an opening, which swrev at ff_hot reads as
    # reverse current (irev_load: one Metal3 sheet over the array, 115 fF from X to each rail,
    # 12.7 nA; as drawn, 60 fF, 10.1 nA; 40 fingers of 10 um, 28 fF, 7.7 nA).
    for i in range(FINGERS + 1):
        x = column(0.0, i)
        ys = [PASS_Y + 0.3 + VIA_PITCH * k for k in range(VIAS)]
        for y in ys:
            d.box(METAL1, x - 0.125, y - 0.2, x + 0.125, y + 0.2, side)
            d.via1(x, y, side)
        if i % 2:
            d.box(METAL2, x - DRAIN_STRAP, 0.0, x + DRAIN_STRAP, TOP - 0.1, side)
        else:
            d.box(METAL3, x - SOURCE_STRAP, PASS_Y + 0.1, x + SOURCE_STRAP, STRAP_Y[1], side)
            for y in ys:
                d.box(METAL2, x - 0.125, y - 0.3, x + 0.125, y + 0.3, side)  # 0.15 um2: M2.d 0.144
                d.via(VIA2, x, y, side)
    d.box(METAL3, column(0.0, 0) - SOURCE_STRAP, STRAP_Y[0], column(0.0, FINGERS) + SOURCE_STRAP,
          STRAP_Y[1], side)

    # gate: the fingers joined in poly beyond the active, one contact a finger, Metal1 strip
    d.box(GATPOLY, 0.34, TOP + 0.15, column(0.0, FINGERS) - 0.19, TOP + 0.78, side)
    for k in range(FINGERS):
        x = 0.565 + PITCH * k
        d.box(CONT, x - 0.08, GATE_CONT_Y, x + 0.08, GATE_CONT_Y + 0.16, side)
    d.box(METAL1, column(DAN_X, 1) - 0.08, TOP + 0.33, column(0.0, FINGERS) - 0.19, TOP + 0.63, side)

    # well tie on the rail and its leg along the array, the well drawn over both and the driver's pMOS
    d.place(cells["ntap"], DAP_X, TIE_Y, side)
    d.place(cells["side_tie"], SIDE_TIE[0], SIDE_TIE[1], side)
    d.box(METAL1, SIDE_TIE[0] + 0.08, TIE_Y - 0.5, SIDE_TIE[0] + 0.9, TIE_Y + 0.5, side)
    d.box(NWELL, DAP_X - 0.62, DRIVER_Y - 0.62, SIDE_TIE[0] + 1.62, TIE_Y + 1.62, side)
    d.box(NWELL, 0.0, PASS_Y - 0.62, SIDE_TIE[0] + 1.62, TIE_Y, side)

    # rail strap, Metal2 (3 um: 6 mA), down over the driver pMOS's source; Via2 rows to Metal3
    d.box(METAL2, DAP_X - 0.3, STRAP_Y[0], SIDE_TIE[0] + 1.0, STRAP_Y[1], side)
    d.box(METAL2, DAP_X - 0.3, DRIVER_Y, DAP_X + 0.5, STRAP_Y[0], side)
    x = DAP_X + 0.5
    while x < SIDE_TIE[0] + 0.9:
        d.via1(x, TIE_Y + 0.5, side)
        x += 2.0
    for y in (STRAP_Y[0] + 0.45, STRAP_Y[0] + 0.95, STRAP_Y[1] - 0.5):
        for k in range(13):
            d.via(VIA2, 0.3 + 0.5 * k, y, side)


def driver(d, cells, side):
    """The gate driver: pMOS from the rail, nMOS to VSS, drains to the gate strip, gates to SWON."""
    d.place(cells["dp"], DAP_X, DRIVER_Y, side)
    d.place(cells["dn"], DAN_X, DRIVER_Y, side)
    top = DRIVER_Y + 2.0

    # drains up to the gate strip
    for x in (column(DAP_X, 1), column(DAN_X, 1)):
        d.box(METAL1, x - 0.08, top, x + 0.08, TOP + 0.63, side)
    # pMOS source to the rail strap
    x = column(DAP_X, 0)
    d.box(METAL1, x - 0.125, DRIVER_Y + 0.1, x + 0.125, top - 0.1, side)
    for y in (DRIVER_Y + 0.3, DRIVER_Y + 0.71, DRIVER_Y + 1.12, DRIVER_Y + 1.53):
        d.via1(x, y + 0.095, side)

    # nMOS sources down to the substrate tie
    tie_top = SUB_TIE[1] + 1.0
    for i in (0, 2):
        x = column(DAN_X, i)
        d.box(METAL1, x - 0.08, tie_top - 0.1, x + 0.08, DRIVER_Y, side)
    d.box(METAL1, column(DAN_X, 0) - 0.08, tie_top - 0.6, column(DAN_X, 2) + 0.08, tie_top - 0.1, side)
    d.place(cells["ptap"], SUB_TIE[0], SUB_TIE[1], side)
    d.box(METAL1, VSS_X[0], SUB_TIE[1] + 0.1, SUB_TIE[0] + 0.5, tie_top - 0.1, side)

    # gates joined in poly below the active, contact at the left end, via up to SWON's line
    d.box(GATPOLY, -7.1, DRIVER_Y - 0.7, DAP_X + 0.79, DRIVER_Y - 0.15, side)
    yc = DRIVER_Y - 0.425
    d.box(CONT, -6.96, yc - 0.08, -6.80, yc + 0.08, side)
    d.box(METAL1, -7.5, DRIVER_Y - 0.7, -6.7, DRIVER_Y - 0.15, side)
    d.via1(SWON_X, yc, side)


def shared(d):
    """X bar, SWON and VSS lines, and one thick-oxide region over every device and tie."""
    d.box(METAL2, column(0.0, 1) - DRAIN_STRAP, -BAR_Y, column(0.0, FINGERS - 1) + DRAIN_STRAP, BAR_Y)
    yc = DRIVER_Y - 0.425
    d.box(METAL2, SWON_X - 0.3, -yc - 0.3, SWON_X + 0.3, yc + 0.3)
    d.box(METAL1, VSS_X[0], -(SUB_TIE[1] + 0.9), VSS_X[1], SUB_TIE[1] + 0.9)
    d.box(THICKOX, SUB_TIE[0] - 0.6, -(TIE_Y + 1.9), SIDE_TIE[0] + 2.1, TIE_Y + 1.9)


def labels(d):
    # the rails on their Metal2 straps, which carry the radio's current
    d.label(2, "VSTOR", ARRAY_W / 2, sum(STRAP_Y) / 2)
    d.label(2, "VLOAD", ARRAY_W / 2, -sum(STRAP_Y) / 2)
    d.label(2, "SWON", SWON_X, 0.0)
    d.label(1, "VSS", sum(VSS_X) / 2, 0.0)


def main(path):
    d = Drawing()
    cells = pcells(d.layout)
    for side in (1, -1):
        pass_array(d, cells, side)
        driver(d, cells, side)
    shared(d)
    labels(d)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path)
    box = d.top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/popra_sw.gds")
