import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from geometry import missing_nets, storage_spacings  # noqa: E402

# DEVICE SIZES (um), as in spice/nwise_cell.sp
N1_W, N1_L = 0.80, 0.13  # main pull-down
P1_W, P1_L = 0.15, 0.30  # load
N7_W, N7_L = 0.40, 0.13  # access
P4_W, P4_L = 0.40, 0.13  # backup pull-up
N5_W, N5_L = 1.00, 0.13  # backup pull-down

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES USED BELOW (um)
CUT, VIA = 0.16, 0.19
END = 0.18          # poly end cap over active
CUT_GATE = 0.11
HEAD = 0.30         # narrowest active that holds a contact
PITCH = 0.34        # contact pitch along a device
EDGE = 0.255        # backup source contacts to the cell edge, so a row's sources stand 0.21 um off the next row's
WIDE_SPACE = 0.24   # Metal3 beside a line wider than 0.39 um

# CELL FRAME
# Half-cell A (Q and P) sits on the left, half-cell B is A turned by 180 degrees, so Q and QB end up
# in opposite corners and P in a third one. Rows and columns of cells are mirrored.
X_PMOS = 0.80


def up(value, step=0.005):
    return round(-(-round(value / step, 6) // 1) * step, 3)


PMOS_RIGHT = X_PMOS + max(P4_W, HEAD, P1_W) / 2
X_GP1 = up(max(PMOS_RIGHT + 0.14 + CUT / 2, X_PMOS + 0.41))     # P1 gate contact and its riser, clear of the vdd strip
X_QB = up(X_GP1 + 0.15 + 0.18 + 0.065)                          # QB poly spine, the Q wire over it
X_N = up(max(PMOS_RIGHT + 0.62, X_QB + CUT / 2 + 0.14))        # left edge of the NMOS devices
X_BL = X_N + N7_W / 2
X_PR = X_BL + 0.45                                             # P riser
X_GN5 = X_N + N5_W + 0.30
X_TAP = X_N + N1_W + 0.50                                      # substrate tap and vss via stack
X_VSB = up(max(X_GN5 + 0.45, X_TAP + 0.46, X_PR + 0.45))
XC = up(max(X_VSB + 0.46, X_GN5 + 0.15 + 0.18 + 0.065), 0.05)
W = 2 * XC
assert X_GN5 - X_PR >= 0.41 and N7_W >= HEAD and N5_W >= HEAD and P1_L <= 0.30, "sizes outside what this frame draws"

# NMOS rows of A: bit line at the top edge, shared with the next row, and the backup source near the bottom
# edge, on its own diffusion. The height leaves room for four tracks and the wordline contact between the
# vss contacts of A and B.
TOP_TO_VSS = 0.76 + N7_L + N1_L
H = up(2 * TOP_TO_VSS + 2.32 + 2 * EDGE, 0.01)
G7 = (H - 0.08 - CUT_GATE - N7_L, H - 0.08 - CUT_GATE)
QC = (G7[0] - CUT_GATE - CUT, G7[0] - CUT_GATE)
G1 = (QC[0] - CUT_GATE - N1_L, QC[0] - CUT_GATE)
VC = (G1[0] - CUT_GATE - CUT, G1[0] - CUT_GATE)
Y_Q = (VC[0] + VC[1]) / 2 - 0.39 - EDGE   # band tracks of A's upper nets; B's are the rotation
Y_PB = Y_Q - 0.38
Y_QB, Y_P = H - Y_Q, H - Y_PB
G5 = (EDGE + 0.19, EDGE + 0.19 + N5_L)
PC = (G5[1] + CUT_GATE, G5[1] + CUT_GATE + CUT)

# PMOS rows of A: P1 at the top, P4 at the bottom, the well tap between
Q_HEAD = (H - 0.405, H - 0.105)
GP1 = (Q_HEAD[0] - 0.07 - 0.30 + (0.30 - P1_L) / 2, Q_HEAD[0] - 0.07 - (0.30 - P1_L) / 2)
V_HEAD = (Q_HEAD[0] - 0.07 - 0.30 - 0.07 - HEAD, Q_HEAD[0] - 0.07 - 0.30 - 0.07)
PP = (EDGE + 0.175, EDGE + 0.335)
G4 = (max(EDGE + 0.445, PC[1] + 0.12 - P4_L), max(EDGE + 0.445, PC[1] + 0.12 - P4_L) + P4_L)
V4 = (G4[1] + CUT_GATE, G4[1] + CUT_GATE + CUT)
P4_TOP = V4[1] + 0.07
NTAP = (P4_TOP + 0.21, V_HEAD[0] - 0.21)


def centres(low, high):
    """Contact centres spread over an active run from low to high."""
    count = max(1, int((high - low - 0.14 + 0.18) / PITCH))
    if count == 1:
        return [round((low + high) / 2, 3)]
    step = int(round((high - low - 0.14 - CUT) / (count - 1), 6) / 0.005) * 0.005  # on the 5 nm grid
    return [round(low + 0.07 + CUT / 2 + n * step, 3) for n in range(count)]


class Shapes:
    def __init__(self):
        self.boxes, self.marks = [], {}

    def rect(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y, size=CUT):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mark(self, node, x, y):
        self.marks.setdefault(node, []).append((x, y))

    def turned(self, names):
        """A copy turned by 180 degrees about the cell centre, with the nodes renamed."""
        other = Shapes()
        other.boxes = [(layer, W - x2, H - y2, W - x1, H - y1) for layer, x1, y1, x2, y2 in self.boxes]
        other.marks = {names.get(node, node): [(W - x, H - y) for x, y in points] for node, points in self.marks.items()}
        return other

    def add(self, other):
        self.boxes += other.boxes
        for node, points in other.marks.items():
            self.marks.setdefault(node, []).extend(points)


def half(nwise=True):
    """Half-cell A: N1, P1, N7 and, for the Nwise cell, P4 and N5, with the wires that leave it."""
    s = Shapes()
    xp, yq = X_PMOS, (Q_HEAD[0] + Q_HEAD[1]) / 2
    head = max(HEAD, P1_W)

    # P1 with its contact heads, and its gate contact in the gap
    s.rect(ACTIV, xp - P1_W / 2, V_HEAD[0], xp + P1_W / 2, Q_HEAD[1])
    s.rect(ACTIV, xp - head / 2, Q_HEAD[0], xp + head / 2, Q_HEAD[1])
    s.rect(ACTIV, xp - head / 2, V_HEAD[0], xp + head / 2, V_HEAD[1])
    s.cut(CONT, xp, yq)
    s.mark("q", xp, yq)
    yv = (V_HEAD[0] + V_HEAD[1]) / 2
    s.cut(CONT, xp, yv)
    s.rect(GATPOLY, xp - P1_W / 2 - END, GP1[0], X_GP1 + 0.15, GP1[1])
    y_gp1 = yq - 0.545  # low enough that its Metal1 clears the Q wire above
    s.rect(GATPOLY, X_GP1 - 0.15, y_gp1 - 0.15, X_GP1 + 0.15, GP1[1])
    s.cut(CONT, X_GP1, y_gp1)
    s.rect(METAL1, X_GP1 - 0.105, y_gp1 - 0.25, X_GP1 + 0.105, y_gp1 + 0.18)
    s.cut(VIA1, X_GP1, y_gp1, VIA)
    s.rect(METAL2, X_GP1 - 0.10, Y_PB - 0.145, X_GP1 + 0.10, y_gp1 + 0.145)
    s.cut(VIA1, X_GP1, Y_PB, VIA)
    s.rect(PSD, min(xp - P1_W / 2 - 0.30, xp - head / 2 - 0.18), V_HEAD[0] - 0.18,
           max(xp + P1_W / 2 + 0.30, xp + head / 2 + 0.18), Q_HEAD[1] + 0.18)

    # well tap and supply: one strip down the PMOS column, one via to the vdd line at the column edge
    s.rect(ACTIV, xp - max(P4_W, HEAD) / 2, NTAP[0], xp + max(P4_W, HEAD) / 2, NTAP[1])
    taps = [NTAP[0] + 0.15 + 0.40 * n for n in range(int((NTAP[1] - NTAP[0] - 0.30) / 0.40) + 1)]
    for y in taps:
        s.cut(CONT, xp, y)
    bottom = V4[0] - 0.05 if nwise else taps[0] - 0.13
    s.rect(METAL1, xp - 0.08, bottom, xp + 0.08, yv + 0.13)
    s.rect(METAL1, -0.105, H / 2 - 0.145, xp + 0.08, H / 2 + 0.145)
    s.cut(VIA1, 0, H / 2, VIA)
    s.rect(METAL2, -0.12, -0.2, 0.12, H + 0.2)
    s.rect(NWELL, -(PMOS_RIGHT + 0.31), -0.31, PMOS_RIGHT + 0.31, H + 0.31)

    # Q: P1 head, N7 and N1, and the track to the far gates of Q
    s.rect(METAL1, xp - 0.08, yq - 0.13, xp + 0.08, yq + 0.13)
    s.rect(METAL1, xp - 0.08, yq - 0.13, X_QB + 0.08, yq + 0.03)
    s.rect(METAL1, X_QB - 0.08, Y_Q - 0.08, X_QB + 0.08, yq + 0.03)
    s.rect(METAL1, X_QB - 0.08, QC[0], X_BL + 0.13, QC[1])
    s.rect(METAL1, X_QB - 0.13, Y_Q - 0.08, W - X_QB + 0.13, Y_Q + 0.08)
    s.cut(CONT, X_BL, (QC[0] + QC[1]) / 2)
    s.mark("q", X_BL, (QC[0] + QC[1]) / 2)

    # N7 and N1: bit line contact shared with the next row, vss contacts and the substrate tap
    s.rect(ACTIV, X_N, VC[0] - 0.07, X_N + N7_W, H + 0.15)
    s.rect(ACTIV, X_N, VC[0] - 0.07, X_N + N1_W, QC[1] + 0.04)
    s.cut(CONT, X_BL, H)
    s.rect(METAL1, X_BL - 0.105, H - 0.25, X_BL + 0.105, H + 0.25)
    s.cut(VIA1, X_BL, H, VIA)
    s.rect(METAL2, X_BL - 0.10, -0.2, X_BL + 0.10, H + 0.2)
    yc = (VC[0] + VC[1]) / 2
    sources = centres(X_N, X_N + N1_W)
    for x in sources:
        s.cut(CONT, x, yc)
    s.rect(ACTIV, X_TAP - 0.17, yc - 0.20, X_TAP + 0.17, yc + 0.20)
    s.rect(PSD, X_TAP - 0.20, yc - 0.32, X_TAP + 0.20, yc + 0.32)
    s.cut(CONT, X_TAP, yc)
    s.rect(METAL1, min(sources[0], X_BL) - 0.08, yc - 0.13, X_TAP + 0.145, yc + 0.13)
    s.cut(VIA1, X_TAP, yc, VIA)
    s.rect(METAL2, X_TAP - 0.145, yc - 0.25, X_TAP + 0.145, yc + 0.25)
    s.cut(VIA2, X_TAP, yc, VIA)
    s.rect(METAL3, -0.15, yc - 0.12, W + 0.15, yc + 0.12)

    # QB spine: N1 gate, down the gap, P4 gate; contacted where B's QB track ends
    spine_bottom = G4[0] if nwise else Y_QB - 0.15
    s.rect(GATPOLY, X_QB - 0.065, G1[0], X_N + N1_W + END, G1[1])
    s.rect(GATPOLY, X_QB - 0.065, spine_bottom, X_QB + 0.065, G1[1])
    s.rect(GATPOLY, X_QB - 0.15, Y_QB - 0.15, X_QB + 0.15, Y_QB + 0.15)
    s.cut(CONT, X_QB, Y_QB)
    if not nwise:
        # 6T: P1's gate reaches the spine on the PB track's level
        s.rect(GATPOLY, X_QB - 0.15, Y_PB - 0.15, X_QB + 0.15, Y_PB + 0.15)
        s.cut(CONT, X_QB, Y_PB)
        s.rect(METAL1, X_GP1 - 0.15, Y_PB - 0.08, X_QB + 0.13, Y_PB + 0.08)
        s.rect(METAL1, X_GP1 - 0.15, Y_PB - 0.105, X_GP1 + 0.15, Y_PB + 0.105)
        return s

    # P4 and the P wire to N5
    s.rect(ACTIV, xp - P4_W / 2, EDGE + 0.105, xp + P4_W / 2, P4_TOP)
    s.rect(PSD, xp - P4_W / 2 - 0.30, EDGE + 0.105 - 0.18, xp + P4_W / 2 + 0.30, P4_TOP + 0.18)
    s.rect(GATPOLY, xp - P4_W / 2 - END, G4[0], X_QB + 0.065, G4[1])
    s.cut(CONT, xp, (PP[0] + PP[1]) / 2)
    s.mark("p", xp, (PP[0] + PP[1]) / 2)
    s.cut(CONT, xp, (V4[0] + V4[1]) / 2)
    drains = centres(X_N, X_N + N5_W)
    yp = (PC[0] + PC[1]) / 2
    s.rect(METAL1, xp - 0.08, PP[0] - 0.05, xp + 0.08, PC[1])
    s.rect(METAL1, xp - 0.08, PC[0], drains[-1] + 0.13, PC[1])
    s.rect(METAL1, X_PR - 0.15, yp - 0.105, X_PR + 0.15, yp + 0.105)
    s.cut(VIA1, X_PR, yp, VIA)
    s.rect(METAL2, X_PR - 0.10, yp - 0.145, X_PR + 0.10, Y_P + 0.145)
    s.cut(VIA1, X_PR, Y_P, VIA)

    # N5: drains on P, sources on vsb near the bottom edge, gate contact towards the centre
    s.rect(ACTIV, X_N, EDGE - 0.15, X_N + N5_W, PC[1] + 0.07)
    for x in drains:
        s.cut(CONT, x, yp)
        s.cut(CONT, x, EDGE)
    s.mark("p", drains[0], yp)
    s.rect(GATPOLY, X_N - END, G5[0], X_GN5, G5[1])
    y_gn5 = G5[1] + CUT / 2  # above the gate, so that its Metal1 clears the vsb wire below
    s.rect(GATPOLY, X_GN5 - 0.15, G5[0], X_GN5 + 0.15, y_gn5 + 0.15)
    s.cut(CONT, X_GN5, y_gn5)
    s.rect(METAL1, X_GN5 - 0.13, y_gn5 - CUT / 2, X_GN5 + 0.13, y_gn5 + 0.345)
    s.cut(VIA1, X_GN5, y_gn5 + 0.20, VIA)
    s.rect(METAL2, X_GN5 - 0.10, y_gn5 + 0.055, X_GN5 + 0.10, Y_PB + 0.145)
    s.cut(VIA1, X_GN5, Y_PB, VIA)

    # P track to B's P gates (the rotation gives the PB track)
    s.rect(METAL1, X_PR - 0.15, Y_P - 0.08, W - X_GP1 + 0.15, Y_P + 0.08)
    for x in (X_PR, W - X_GN5, W - X_GP1):
        s.rect(METAL1, x - 0.15, Y_P - 0.105, x + 0.15, Y_P + 0.105)
    return s


def cell(kind):
    """kind: 'nwise', 'dummy' (an Nwise cell held in state 0 by straps, wordline at vss) or '6t'."""
    nwise = kind != "6t"
    a = half(nwise)
    s = Shapes()
    s.add(a)
    s.add(a.turned({"q": "qb", "p": "pb"}))

    # wordline: N7 gate, down the middle, N8 gate, one contact in the middle
    s.rect(GATPOLY, X_N - END, G7[0], XC + 0.065, G7[1])
    s.rect(GATPOLY, W - XC - 0.065, H - G7[1], W - X_N + END, H - G7[0])
    s.rect(GATPOLY, XC - 0.065, H - G7[1], XC + 0.065, G7[1])
    s.rect(GATPOLY, XC - 0.15, H / 2 - 0.15, XC + 0.15, H / 2 + 0.15)
    s.cut(CONT, XC, H / 2)
    s.rect(METAL1, XC - 0.22, H / 2 - 0.105, XC + 0.22, H / 2 + 0.105)
    s.cut(VIA1, XC, H / 2, VIA)
    s.rect(METAL2, XC - 0.145, H / 2 - 0.25, XC + 0.145, H / 2 + 0.25)
    y_vss = (VC[0] + VC[1]) / 2
    if kind == "dummy":
        s.rect(METAL2, XC - 0.10, H / 2, XC + 0.10, y_vss + 0.145)
        s.cut(VIA2, XC, y_vss, VIA)
    else:
        s.cut(VIA2, XC, H / 2, VIA)
        s.rect(METAL3, -0.15, H / 2 - 0.12, W + 0.15, H / 2 + 0.12)

    # the two vss lines of a cell meet on a Metal4 column line, which also joins the rows
    s.rect(METAL4, XC + 0.5, 0, XC + 0.7, H)
    for y in (y_vss, H - y_vss):
        s.cut(VIA3, XC + 0.6, y, VIA)

    # vdd line at the bottom edge, shared with the row below
    s.rect(METAL3, -0.15, -0.15, W + 0.15, 0.15)
    for x in (0, W):
        s.cut(VIA2, x, 0, VIA)

    if nwise:
        # vsb: a riser from N5's sources to N6's, which stops short of the next row's; the tile places
        # its via onto the row line of the cell's word
        drains = centres(X_N, X_N + N5_W)
        s.rect(METAL1, drains[0] - 0.13, EDGE - 0.13, X_VSB + 0.145, EDGE + 0.13)
        s.rect(METAL1, X_VSB - 0.145, H - EDGE - 0.13, W - drains[0] + 0.13, H - EDGE + 0.13)
        for y in (EDGE, H - EDGE):
            s.cut(VIA1, X_VSB, y, VIA)
        s.rect(METAL2, X_VSB - 0.10, EDGE - 0.145, X_VSB + 0.10, H - EDGE + 0.145)
    if kind == "dummy":
        # Q and P tied to vss, and the backup sources too, so the cell holds 0 with nothing flowing
        # through its backup pair
        s.rect(METAL1, X_BL - 0.08, VC[1], X_BL + 0.08, QC[0])
        s.rect(METAL1, drains[0] - 0.08, EDGE + 0.13, drains[0] + 0.08, PC[0])
        s.cut(VIA2, X_VSB, H - y_vss, VIA)
    return s


# ROW LINES
# A row's vsb0 and vsb1 run on Metal3 against its two vss lines, with the wordline between them. At 0.45 um
# a line has a third of the resistance of minimum Metal3 and stays about 0.5 um off the wordline, which
# halves their coupling against lines that fill the gap.
VSB_WIDTH = 0.45


def row_lines():
    """{parity: (y, width)} of a row's two vsb lines in the cell; line 0 takes the upper gap of an unmirrored row."""
    y_vss = (VC[0] + VC[1]) / 2
    low = round(round((H - y_vss + 0.12 + WIDE_SPACE + VSB_WIDTH / 2) / 0.005) * 0.005, 3)
    assert low + VSB_WIDTH / 2 + WIDE_SPACE <= H / 2 - 0.12, "no room for the vsb line beside the wordline"
    return {0: (round(H - low, 3), VSB_WIDTH), 1: (low, VSB_WIDTH)}


def to_cell(layout, name, shapes):
    target = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes.boxes:
        target.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    return target


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.DText(text, x, y))


def placed(gi, gj):
    """Transformation of the cell in grid row gi and column gj; odd rows and columns are mirrored."""
    mirror_x, mirror_y = gj % 2 == 1, gi % 2 == 1
    dx = (gj + 1) * W if mirror_x else gj * W
    dy = (gi + 1) * H if mirror_y else gi * H
    if mirror_x and mirror_y:
        return db.DCplxTrans(1, 180, False, dx, dy)
    if mirror_x:
        return db.DCplxTrans(1, 180, True, dx, dy)
    if mirror_y:
        return db.DCplxTrans(1, 0, True, dx, dy)
    return db.DCplxTrans(1, 0, False, dx, dy)


# LABEL PLACES of the storage nets inside a cell (um)
def node_places():
    yq = (QC[0] + QC[1]) / 2
    yp = (PC[0] + PC[1]) / 2
    a = {"q": (X_BL - 0.04, yq), "p": (X_PR - 0.4, yp)}
    return a | {"qb": (W - a["q"][0], H - a["q"][1]), "pb": (W - a["p"][0], H - a["p"][1])}


def storage_nets():
    return [(row, column, node, f"xr{row}c{column}_{node}") for row in range(4) for column in range(4) for node in ("q", "qb", "p", "pb")]


def write_cells(folder):
    os.makedirs(folder, exist_ok=True)
    drawn = {kind: cell(kind) for kind in ("nwise", "dummy", "6t")}

    # single cells, ports labelled in the top cell
    for kind, name in (("nwise", "nwise_cell"), ("6t", "cell_6t")):
        layout = db.Layout()
        layout.dbu = 0.001
        top = to_cell(layout, name, drawn[kind])
        label(top, METAL2, "bl", X_BL, H / 2)
        label(top, METAL2, "blb", W - X_BL, H / 2)
        label(top, METAL3, "wl", 0.5, H / 2)
        label(top, METAL3, "vdd", 0.5, 0)
        label(top, METAL3, "vss", 0.5, (VC[0] + VC[1]) / 2)
        if kind == "nwise":
            label(top, METAL2, "vsb", X_VSB, H / 2)
        layout.write(os.path.join(folder, f"{name}.gds"))

    # the tile: 4 by 4 cells in a ring of dummies
    layout = db.Layout()
    layout.dbu = 0.001
    real, dummy = to_cell(layout, "nwise_cell", drawn["nwise"]), to_cell(layout, "nwise_dummy", drawn["dummy"])
    tile = layout.create_cell("nwise_tile")
    for gi in range(6):
        for gj in range(6):
            inner = 1 <= gi <= 4 and 1 <= gj <= 4
            tile.insert(db.DCellInstArray((real if inner else dummy).cell_index(), placed(gi, gj)))

    def at(gi, gj, x, y):
        point = placed(gi, gj) * db.DPoint(x, y)
        return point.x, point.y

    def via(x, y):
        tile.shapes(layout.layer(*VIA2)).insert(db.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

    # wordlines and vsb lines of the real rows, each cell's riser on the line of its own word
    for row in range(4):
        y = (row + 1) * H + H / 2
        tile.shapes(layout.layer(*METAL3)).insert(db.DBox(-0.15, y - 0.12, 6 * W + 0.15, y + 0.12))
        label(tile, METAL3, f"wl{row}", 0.5, y)
        for parity, (y_line, width) in row_lines().items():
            y = at(row + 1, 0, 0, y_line)[1]
            tile.shapes(layout.layer(*METAL3)).insert(db.DBox(-0.15, y - width / 2, 6 * W + 0.15, y + width / 2))
            label(tile, METAL3, f"vsb{parity}_{row}", 0.5, y)
            for column in range(parity, 4, 2):
                via(*at(row + 1, column + 1, X_VSB, y_line))

    # dummy columns tie bl to vss and blb to vdd
    y_vss_low = H - (VC[0] + VC[1]) / 2
    for gj in (0, 5):
        for x, y in ((X_BL, y_vss_low), (W - X_BL, 0)):
            via(*at(0, gj, x, y))

    # ports on the column lines in the top dummy row, supplies on the bottom rails
    for column in range(4):
        for name, x in (("bl", X_BL), ("blb", W - X_BL)):
            cx, cy = at(5, column + 1, x, H / 2)
            label(tile, METAL2, f"{name}{column}", cx, cy)
    label(tile, METAL3, "vdd", 0.5, 0)
    label(tile, METAL3, "vss", 0.5, y_vss_low)

    # every storage net of the real cells, named as the extracted netlist names it
    for row, column, node, name in storage_nets():
        cx, cy = at(row + 1, column + 1, *node_places()[node])
        label(tile, METAL1, name, cx, cy)
    layout.write(os.path.join(folder, "nwise_tile.gds"))
    return drawn["nwise"]


def diffusion_spacings(shapes):
    """Every pair of storage diffusions, in um, from the drawn cell's active less its gates."""
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = to_cell(layout, "cell", shapes)
    active = db.Region(drawn.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = db.Region(drawn.begin_shapes_rec(layout.layer(*GATPOLY)))
    pieces = []
    for piece in (active - poly).each_merged():
        parts = db.Region(piece).decompose_trapezoids_to_region()
        pieces.append([(box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
                       for box in (part.bbox() for part in parts.each())])
    return storage_spacings(pieces, shapes.marks)


# The column slice script imports this one for the cell frame, so drawing runs only when it is the script.
if __name__ == "__main__":
    nwise = write_cells(globals().get("out") or "build/layout")
    print(f"cell_width_um = {W:g}")
    print(f"cell_height_um = {H:g}")
    for pair, value in diffusion_spacings(nwise).items():
        print(f"{pair}_um = {value:.3f}")
    print(f"vsb_width_um = {row_lines()[0][1]:g}")

    # The geometry bench passes the extracted tile: every labelled storage net must be in it.
    if globals().get("netlist"):
        with open(globals()["netlist"]) as file:
            lost = missing_nets(file.read(), [name for *_, name in storage_nets()])
        if lost:
            print(f"storage nets missing from the extracted tile: {' '.join(lost[:8])}")
            sys.exit(1)
