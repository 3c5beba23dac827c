import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from geometry import mismatch_pct, net_capacitance  # noqa: E402
from lazel_layout import (ACTIV, CONT, CUT, CUT_GATE, END, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL,  # noqa: E402
                          PSD, VIA, VIA1, VIA2, VIA3, W, X_BL, XC, Shapes, centres, label, to_cell)

# SLICE FRAME
# One slice serves one bit: the array's columns 2b (as drawn) and 2b+1 (mirrored), so the bitlines
# stand where the cells put them, and every leaf spans the same width.
SLICE = 2 * W
BITLINES = {"bl0": X_BL, "blb0": W - X_BL, "blb1": W + X_BL, "bl1": SLICE - X_BL}
CENTRE = SLICE / 2
DL, DLB = CENTRE - 1.55, CENTRE + 1.55   # dl and dlb from the mux to the amplifier
BITLINE_FREE = 1.855                   # so and sob, from the amplifier down to the latch
GAP = 0.35                             # uncontacted piece between stacked gates, clear of the heads
RAIL = 0.40                            # supply rails on Metal1, shared with the next slice
LINE = 0.24                            # control lines on Metal3, across all eight slices
STEP = CUT / 2 + CUT_GATE              # contact centre to gate edge


def driver_gates():
    """Gate centres of the write driver's stack, left half: enable, then data."""
    enable = CENTRE - STEP - 0.065
    return round(enable, 3), round(enable - 0.13 - GAP, 3)


def gate_after(x, length):
    return round(x + STEP + length / 2, 3)


def contact_after(x, length):
    return round(x + length / 2 + STEP, 3)


WD = round(driver_gates()[1] - 0.065 - STEP, 3)   # the driver's outer pieces, under wd and wdb
WDB = round(SLICE - WD, 3)


# DRAWING
def row(s, y, width, pieces, gates, pmos=False, reach=0.30):
    """One diffusion from y to y + width, with contacted pieces [(x, net)] and gates [(x, length, net, head)].

    A head of +1 or -1 puts the gate's contact reach above or below the diffusion, 0 leaves the gate to a
    poly strap."""
    left = min(x for x, _ in pieces) - CUT / 2 - 0.07
    right = max(x for x, _ in pieces) + CUT / 2 + 0.07
    s.rect(ACTIV, left, y, right, y + width)
    spots = centres(y, y + width)
    for x, net in pieces:
        for c in spots:
            s.cut(CONT, x, c)
        cap = max(0.13, (0.58 - (spots[-1] - spots[0])) / 2)  # at least the smallest Metal1 area
        s.rect(METAL1, x - 0.08, spots[0] - cap, x + 0.08, spots[-1] + cap)
        s.mark(net, x, (y + width / 2))
    for x, length, net, head in gates:
        s.rect(GATPOLY, x - length / 2, y - END, x + length / 2, y + width + END)
        if head:
            yc = y + width + reach if head > 0 else y - reach
            s.rect(GATPOLY, x - length / 2, min(y, yc), x + length / 2, max(y + width, yc))
            s.rect(GATPOLY, x - 0.15, yc - 0.15, x + 0.15, yc + 0.15)
            s.cut(CONT, x, yc)
            s.rect(METAL1, x - 0.13, yc - 0.13, x + 0.13, yc + 0.13)
    if pmos:
        s.rect(PSD, left - 0.30, y - 0.30, right + 0.30, y + width + 0.30)
    return spots


def head_y(y, width, head, reach=0.30):
    return y + width + reach if head > 0 else y - reach


def via1(s, x, y):
    s.cut(VIA1, x, y, VIA)
    s.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    s.rect(METAL2, x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via2(s, x, y):
    s.cut(VIA2, x, y, VIA)
    s.rect(METAL2, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    s.rect(METAL3, x - 0.145, y - 0.12, x + 0.145, y + 0.12)


def stack(s, x, y):
    """Metal1 to Metal3 at one spot."""
    via1(s, x, y)
    via2(s, x, y)
    s.rect(METAL2, x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def hline(s, layer, x1, x2, y, width):
    s.rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(s, layer, x, y1, y2, width=0.20):
    s.rect(layer, x - width / 2, y1, x + width / 2, y2)


def control(s, y):
    hline(s, METAL3, -0.15, SLICE + 0.15, y, LINE)


VSS_COLUMNS = (XC + 0.6, SLICE - XC - 0.6)   # the array's vss lines on Metal4 carry on down the slice


def straps(s, height):
    """vdd on Metal2 at the slice edges and vss on Metal4 under the array's, from edge to edge of a leaf."""
    for x in (0, SLICE):
        vline(s, METAL2, x, 0, height, 0.24)
    for x in VSS_COLUMNS:
        vline(s, METAL4, x, 0, height)


def rail(s, y, net, tap=True, spans=((0.30, SLICE - 0.30),)):
    """A supply rail on Metal1 across the slice, tied to its straps, over a well or substrate tap in spans.

    Returns the rail's port label."""
    hline(s, METAL1, -0.15, SLICE + 0.15, y, RAIL)
    if net == "vdd":
        for x in (0, SLICE):
            s.cut(VIA1, x, y, VIA)
    else:
        for x in VSS_COLUMNS:
            stack(s, x, y)
            s.cut(VIA3, x, y, VIA)
            s.rect(METAL3, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    for left, right in spans if tap else ():
        s.rect(ACTIV, left, y - 0.15, right, y + 0.15)
        for x in centres(left, right)[::3]:
            s.cut(CONT, x, y)
        if net == "vss":
            s.rect(PSD, left - 0.18, y - 0.33, right + 0.18, y + 0.33)
    return METAL1, net, 0.5, y


def through(s, x, y1, y2):
    """A Metal2 line that crosses a leaf from edge to edge."""
    vline(s, METAL2, x, y1, y2)


def columns():
    """The pair's two columns: a map of column 0's places onto the column, its bitlines and its select."""
    yield (lambda x: x), "bl0", "blb0", "0"
    yield (lambda x: round(SLICE - x, 3)), "bl1", "blb1", "1"


# LEAVES
# Each leaf returns its shapes, its height and its port labels [(layer, name, x, y)].
def precharge():
    s = Shapes()
    pins = []
    pull_y, pull_w = 1.00, 1.00
    eq_y, eq_w = 2.75, 0.50
    height = 4.50
    pins.append(rail(s, 0.45, "vdd"))
    for at, bl, blb, _ in columns():
        x_bl, x_blb = BITLINES[bl], BITLINES[blb]
        # pull-ups: bitline, gate, vdd ... vdd, gate, bitline bar
        g1 = at(gate_after(BITLINES["bl0"], 0.13))
        g2 = at(BITLINES["blb0"] - STEP - 0.065)
        v1 = at(contact_after(gate_after(BITLINES["bl0"], 0.13), 0.13))
        v2 = at(BITLINES["blb0"] - 2 * STEP - 0.13)
        row(s, pull_y, pull_w, [(x_bl, bl), (v1, "vdd"), (v2, "vdd"), (x_blb, blb)],
            [(g1, 0.13, "pc_n", 1), (g2, 0.13, "pc_n", 1)], pmos=True)
        for x in (v1, v2):
            vline(s, METAL1, x, 0.45, pull_y + 0.2, 0.16)
        for x in (x_bl, x_blb):
            via1(s, x, pull_y + pull_w / 2)
        # equaliser: bitline, gate, a short piece tied over to the bar line
        eb = at(contact_after(gate_after(BITLINES["bl0"], 0.13), 0.13))
        row(s, eq_y, eq_w, [(x_bl, bl), (eb, blb)], [(g1, 0.13, "pc_n", 0)], pmos=True)
        s.rect(GATPOLY, g1 - 0.065, pull_y + pull_w, g1 + 0.065, eq_y)
        s.rect(PSD, min(x_bl, x_blb) - 0.45, pull_y + pull_w, max(x_bl, x_blb) + 0.45, eq_y)
        via1(s, x_bl, eq_y + eq_w / 2)
        y_jog = eq_y + eq_w + 0.30
        vline(s, METAL1, eb, eq_y + 0.2, y_jog, 0.16)
        hline(s, METAL1, min(eb, x_blb) - 0.08, max(eb, x_blb) + 0.08, y_jog, 0.20)
        via1(s, x_blb, y_jog)
    y_pc = head_y(pull_y, pull_w, 1)
    g_left = gate_after(BITLINES["bl0"], 0.13)
    hline(s, METAL1, g_left - 0.13, SLICE - g_left + 0.13, y_pc, 0.26)
    y_line = 3.55
    vline(s, METAL2, CENTRE, y_pc, y_line)
    via1(s, CENTRE, y_pc)
    via2(s, CENTRE, y_line)
    control(s, y_line)
    pins.append((METAL3, "pc_n", 0.5, y_line))
    pins.append(rail(s, height - 0.25, "vss", tap=False))
    s.rect(NWELL, -0.2, 0.0, SLICE + 0.2, height - 0.55)
    for name, x in BITLINES.items():
        through(s, x, 0, height)
        pins.append((METAL2, name, x, height - 0.1))
    straps(s, height)
    return s, height, pins


def column_mux():
    s = Shapes()
    pins = []
    write_y, write_w = 1.90, 1.50
    read_y, read_w = 5.00, 1.00
    height = 7.45
    pins.append(rail(s, 0.45, "vss"))

    # one device per bitline, its inner piece on dl/dlb (read) or wd/wdb (write)
    tracks = {"wd": 1.00, "wdb": 1.50, "dl": 4.15, "dlb": 4.65}
    spans = {net: [] for net in tracks}
    for at, bl, blb, select in columns():
        g_bl = gate_after(BITLINES["bl0"], 0.13)
        g_blb = round(BITLINES["blb0"] - STEP - 0.065, 3)
        inner_bl = contact_after(g_bl, 0.13)
        inner_blb = round(g_blb - 0.065 - STEP, 3)
        for y, width, pmos, head, out, outb, gate in (
                (write_y, write_w, False, 1, "wd", "wdb", f"ws{select}"),
                (read_y, read_w, True, 1, "dl", "dlb", f"rs{select}_n")):
            row(s, y, width, [(at(BITLINES["bl0"]), bl), (at(inner_bl), out)], [(at(g_bl), 0.13, gate, head)], pmos)
            row(s, y, width, [(at(inner_blb), outb), (at(BITLINES["blb0"]), blb)], [(at(g_blb), 0.13, gate, head)], pmos)
            for x in (BITLINES[bl], BITLINES[blb]):
                via1(s, x, y + width / 2)
            for x, net in ((at(inner_bl), out), (at(inner_blb), outb)):
                vline(s, METAL1, x, tracks[net], y + 0.2, 0.16)
                spans[net].append(x)
            y_gate = head_y(y, width, head)
            hline(s, METAL1, min(at(g_bl), at(g_blb)) - 0.13, max(at(g_bl), at(g_blb)) + 0.13, y_gate, 0.26)
    for net, y in tracks.items():
        hline(s, METAL1, min(spans[net]) - 0.08, max(spans[net]) + 0.08, y, 0.20)

    # select lines: Metal1 over the gate heads, up to Metal3 beside the column pair's centre
    for gate, x, y_from, y_line in (("ws0", W / 2, head_y(write_y, write_w, 1), 2.20),
                                    ("ws1", SLICE - W / 2, head_y(write_y, write_w, 1), 2.80),
                                    ("rs0_n", W / 2, head_y(read_y, read_w, 1), 5.20),
                                    ("rs1_n", SLICE - W / 2, head_y(read_y, read_w, 1), 5.80)):
        via1(s, x, y_from)
        vline(s, METAL2, x, min(y_from, y_line), max(y_from, y_line))
        via2(s, x, y_line)
        control(s, y_line)
        pins.append((METAL3, gate, 0.5, y_line))

    # dl, dlb, wd and wdb leave through the bottom edge towards the driver and the amplifier
    for net, x in (("dl", DL), ("dlb", DLB), ("wd", WD), ("wdb", WDB)):
        via1(s, x, tracks[net])
        vline(s, METAL2, x, 0, tracks[net])
        pins.append((METAL2, net, x, 0.1))
    for name, x in BITLINES.items():
        vline(s, METAL2, x, write_y + write_w / 2 - 0.2, height)
        pins.append((METAL2, name, x, height - 0.1))
    pins.append(rail(s, height - 0.45, "vdd"))
    s.rect(NWELL, -0.2, 3.90, SLICE + 0.2, height)
    straps(s, height)
    return s, height, pins


def write_driver():
    s = Shapes()
    pins = []
    y, width = 1.30, 2.00
    height = 4.90
    pins.append(rail(s, 0.45, "vss"))
    enable, data = driver_gates()
    row(s, y, width, [(WD, "wd"), (CENTRE, "vss"), (WDB, "wdb")],
        [(data, 0.13, "dinb", -1), (enable, 0.13, "wen", 1),
         (SLICE - enable, 0.13, "wen", 1), (SLICE - data, 0.13, "din", -1)])
    vline(s, METAL1, CENTRE, 0.45, y + 0.2, 0.16)

    # enable up to its line, data pins on the gate heads, outputs up to the mux
    y_enable = head_y(y, width, 1)
    hline(s, METAL1, enable - 0.13, SLICE - enable + 0.13, y_enable, 0.26)
    stack(s, CENTRE, y_enable + 0.12)
    control(s, y_enable + 0.12)
    pins.append((METAL3, "wen", 0.5, y_enable + 0.12))
    for net, x in (("dinb", data), ("din", SLICE - data)):
        hline(s, METAL1, x - 0.25, x + 0.25, head_y(y, width, -1), 0.26)
        pins.append((METAL1, net, x, head_y(y, width, -1)))
    for net, x in (("wd", WD), ("wdb", WDB)):
        via1(s, x, y + width / 2)
        vline(s, METAL2, x, y + width / 2, height)
        pins.append((METAL2, net, x, height - 0.1))
    for net, x in (("dl", DL), ("dlb", DLB)):
        through(s, x, 0, height)
        pins.append((METAL2, net, x, height - 0.1))
    pins.append(rail(s, height - 0.45, "vdd", tap=False))
    straps(s, height)
    return s, height, pins


# SENSE AMPLIFIER
# The core row holds both NMOS pairs, one finger of each device a half, the right half the mirror image of
# the left: tail, input, x, latch, outa, then outb, latch, xb, input, tail, with a dummy finger beside each
# tail. Each device's two fingers sit at mirrored places, so both devices of a pair have their centroid
# at the slice centre, and every net's pieces are mirror pairs.
SA_W, INPUT_L, LATCH_L = 1.50, 0.20, 0.30
SA_GAP = 1.20          # between the outa and outb diffusions, room for outa's riser between them
TAIL_W, TAIL_L = 2.50, 0.13   # each of the tail device's two fingers
OUT_P_W = 2.00                # the output inverters' PMOS, which drive so and sob and their wire down to the latch


def amplifier_row():
    """[(x, net)] of the pieces and [(x, length, net)] of the gates, left half and centre."""
    pieces, gates = [(CENTRE, "tail")], []
    x = CENTRE
    for piece, gate, length in (("tail", "vss", LATCH_L), ("xb", "dlb", INPUT_L), ("outb", "outa", LATCH_L)):
        gates.append((round(x - STEP - length / 2, 3), length, gate))
        x = round(x - 2 * STEP - length, 3)
        pieces.append((x, piece))
    x = round(x - SA_GAP, 3)
    pieces.append((x, "outa"))
    for piece, gate, length in (("x", "outb", LATCH_L), ("tail", "dl", INPUT_L), ("tail", "vss", LATCH_L)):
        gates.append((round(x - STEP - length / 2, 3), length, gate))
        x = round(x - 2 * STEP - length, 3)
        pieces.append((x, piece))
    return pieces, gates


OTHER = {"outa": "outb", "outb": "outa", "x": "xb", "xb": "x", "dl": "dlb", "dlb": "dl"}


def sense_amp():
    s = Shapes()
    pins = []
    # The tracks of a pair lie side by side with a vss line on each outer flank, so that every switching
    # net (sae, tail, x, the latch nodes) couples into both sides alike, and each track of a pair is drawn
    # as the mirror image of its partner's.
    under = ("vss_lo", "outa", "x", "tail", "xb", "outb", "vss_hi")                  # from the bottom up
    over = ("vss_a", "outa_g", "outb_g", "vss_g", "dl_g", "dlb_g", "vss_h", "outa_p", "outb_p", "vss_i", "x_p", "sae_p")
    base = 1.30 + TAIL_W + 0.45
    tracks = {net: round(base + 0.45 * n, 3) for n, net in enumerate(under)}
    core_y = round(tracks["vss_hi"] + 0.45, 3)
    heads = round(core_y + SA_W + 0.30, 3)
    tracks |= {net: round(heads + 0.50 + 0.45 * n, 3) for n, net in enumerate(over)}
    tracks["xb_p"] = tracks["x_p"]
    pmos_y = round(tracks["sae_p"] + 0.80, 3)
    y_vdd, height = pmos_y + 2.65, pmos_y + 3.10
    y_sae, bar = 1.075, (1.00, 1.15)
    pieces, gates = amplifier_row()
    places = {net: x for x, net in pieces}
    links = {"x": 2.50, "outa": round((places["outa"] + places["outb"]) / 2, 3), "sae": 0.60, "vss": 6.17}  # left half
    inverter, so_x = 1.60, BITLINE_FREE
    spans = {}

    def reach(net, x):
        spans.setdefault(net, []).append(x)

    def riser(x, y, net, head=False):
        """Metal2 from a piece or gate head at (x, y) to the net's track."""
        if head:
            s.rect(METAL1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)  # the smallest Metal1 area
        for spot in (y, tracks[net]):
            via1(s, x, spot)
        vline(s, METAL2, x, min(y, tracks[net]), max(y, tracks[net]))
        reach(net, x)

    pins += [rail(s, 0.45, "vss"), rail(s, y_vdd, "vdd")]
    s.rect(NWELL, -0.2, tracks["vss_h"] - 0.20, SLICE + 0.2, height)
    s.rect(PSD, 0.60, pmos_y - 0.45, SLICE - 0.60, pmos_y + 2.30)

    # tail device: two fingers about the centre, their gates joined by a poly bar under the diffusion
    fingers = (round(CENTRE - STEP - TAIL_L / 2, 3), round(CENTRE + STEP + TAIL_L / 2, 3))
    tail_pieces = [(CENTRE - 2 * STEP - TAIL_L, "vss"), (CENTRE, "tail"), (CENTRE + 2 * STEP + TAIL_L, "vss")]
    row(s, 1.30, TAIL_W, tail_pieces, [(x, TAIL_L, "sae", 0) for x in fingers])
    for x in fingers:
        s.rect(GATPOLY, x - TAIL_L / 2, bar[0], x + TAIL_L / 2, 1.30)
    s.rect(GATPOLY, CENTRE - 1.15, bar[0], CENTRE + 1.15, bar[1])
    for x in (CENTRE - 1.0, CENTRE + 1.0):
        s.rect(GATPOLY, x - 0.15, y_sae - 0.15, x + 0.15, y_sae + 0.15)
        s.cut(CONT, x, y_sae)
        s.rect(METAL1, x - 0.18, y_sae - 0.13, x + 0.18, y_sae + 0.13)
        stack(s, x, y_sae)
    for x, _ in tail_pieces[::2]:
        vline(s, METAL1, x, 0.45, 1.50, 0.16)
    riser(CENTRE, 1.30 + TAIL_W - 0.15, "tail")
    control(s, y_sae)
    pins.append((METAL3, "sae", 0.5, y_sae))

    # core row: one diffusion for the outer fingers of each side, one for the inner ones
    mirror = lambda x: round(SLICE - x, 3)  # noqa: E731
    outer = [p for p in pieces if p[0] <= pieces[-4][0]]
    inner = [p for p in pieces if p[0] > pieces[-4][0]]
    outer_gates = [g for g in gates if g[0] < outer[0][0]]
    inner_gates = [g for g in gates if g[0] > outer[0][0]]
    for side in (False, True):
        flip = mirror if side else (lambda x: x)
        row(s, core_y, SA_W, [(flip(x), net) for x, net in outer], [(flip(x), length, net, 1) for x, length, net in outer_gates])
    row(s, core_y, SA_W, sorted(inner + [(mirror(x), net) for x, net in inner if x != CENTRE]),
        [(x, length, net, 1) for x, length, net in inner_gates] + [(mirror(x), length, net, 1) for x, length, net in inner_gates])
    for x, net in pieces:
        for spot in {x, mirror(x)}:
            riser(spot, core_y + 0.15, net)
    for x, length, net in gates:
        for spot in (x, mirror(x)):
            riser(spot, heads, net + "_g", head=True)

    # output inverters: one poly line through each NMOS and PMOS, contacted on the PMOS track of its input
    for side in (False, True):
        flip = mirror if side else (lambda x: x)
        net, out = ("outb", "sob") if side else ("outa", "so")
        g = flip(inverter)
        x_rail = flip(inverter - STEP - 0.065)
        row(s, core_y, 0.50, [(x_rail, "vss"), (flip(so_x), out)], [(g, 0.13, net, 0)])
        row(s, pmos_y, OUT_P_W, [(x_rail, "vdd"), (flip(so_x), out)], [(g, 0.13, net, 0)], pmos=True)
        s.rect(GATPOLY, g - 0.065, core_y + 0.5, g + 0.065, pmos_y)
        y_gate = tracks[net + "_p"]
        s.rect(GATPOLY, g - 0.15, y_gate - 0.15, g + 0.15, y_gate + 0.15)
        s.cut(CONT, g, y_gate)
        s.rect(METAL1, g - 0.13, y_gate - 0.13, g + 0.13, y_gate + 0.13)
        reach(net + "_p", g)
        vline(s, METAL1, x_rail, 0.45, tracks["vss_h"], 0.16)
        for net in ("vss_lo", "vss_hi", "vss_a", "vss_g", "vss_h"):
            reach(net, x_rail)
        x = flip(links["vss"])  # the shield over the latch's PMOS tracks, on Metal2 beside outa's riser
        vline(s, METAL2, x, tracks["vss_h"], tracks["vss_i"])
        for net in ("vss_h", "vss_i"):
            via1(s, x, tracks[net])
            reach(net, x)
        vline(s, METAL1, x_rail, pmos_y + 0.2, y_vdd, 0.16)
        for y in (core_y + 0.25, pmos_y + 0.6):
            via1(s, flip(so_x), y)
        vline(s, METAL2, flip(so_x), 0, pmos_y + 0.6)
        pins.append((METAL2, out, flip(so_x), 0.1))

    # PMOS: x and outa precharge and the latch's pull-ups, signal pieces and gates down to their tracks
    # outa's precharge device sits on outa's riser, its vdd piece clear of its gate's head
    x_outa = links["outa"]
    for x_sig, net, width, x_gate, x_vdd in ((3.00, "x", 0.30, 3.55, 4.00),
                                            (x_outa, "outa", 0.50, x_outa - 0.56, x_outa - 1.11)):
        for side in (False, True):
            flip = mirror if side else (lambda x: x)
            name = OTHER.get(net, net) if side else net
            row(s, pmos_y, width, [(flip(x_sig), name), (flip(x_vdd), "vdd")], [(flip(x_gate), 0.13, "sae", -1)], pmos=True)
            vline(s, METAL1, flip(x_vdd), pmos_y + 0.2, y_vdd, 0.16)
            riser(flip(x_sig), pmos_y + 0.15, name + "_p")
            riser(flip(x_gate), head_y(pmos_y, width, -1), "sae_p", head=True)
            reach(name + "_p", flip(x_sig))
    latch = [(7.20, "outa"), (CENTRE, "vdd"), (mirror(7.20), "outb")]
    row(s, pmos_y, 2.00, latch, [(7.70, 0.13, "outb", -1), (mirror(7.70), 0.13, "outa", -1)], pmos=True)
    vline(s, METAL1, CENTRE, pmos_y + 0.2, y_vdd, 0.16)
    for x, net in (latch[0], latch[2]):
        riser(x, pmos_y + 0.15, net + "_p")
    riser(7.70, head_y(pmos_y, 2.00, -1), "outb_p", head=True)
    riser(mirror(7.70), head_y(pmos_y, 2.00, -1), "outa_p", head=True)

    # side risers: x, outa and sae reach every track of their net
    for side in (False, True):
        flip = mirror if side else (lambda x: x)
        for net, stops in (("x", ("", "_p")), ("outa", ("", "_g", "_p"))):
            name = OTHER[net] if side else net
            ys = [tracks[name + stop] for stop in stops]
            x = flip(links[net])
            vline(s, METAL2, x, min(ys), max(ys))
            for stop, y in zip(stops, ys):
                via1(s, x, y)
                reach(name + stop, x)
        x = flip(links["sae"])
        via2(s, x, y_sae)
        vline(s, METAL2, x, y_sae, tracks["sae_p"])
        via1(s, x, tracks["sae_p"])
        reach("sae_p", x)

    # tracks: each as far as its own pieces and the mirror image of its partner's
    partners = {"x": "xb", "outa": "outb", "outa_g": "outb_g", "outa_p": "outb_p", "x_p": "xb_p", "dl_g": "dlb_g"}
    partners |= {b: a for a, b in partners.items()}
    for net, xs in spans.items():
        reached = xs + [mirror(x) for x in spans.get(partners.get(net), [])]
        if net in ("x_p", "xb_p"):
            reached = xs  # these two share a level, one a side
        hline(s, METAL1, min(reached) - 0.105, max(reached) + 0.105, tracks[net], 0.20)
    for net in ("outa", "outb", "x", "xb", "tail"):
        pins.append((METAL1, net, min(spans[net]), tracks[net]))

    # dl and dlb from the driver above
    for net, x in (("dl", DL), ("dlb", DLB)):
        via1(s, x, tracks[net + "_g"])
        vline(s, METAL2, x, tracks[net + "_g"], height)
        pins.append((METAL2, net, x, height - 0.1))
    straps(s, height)
    return s, height, pins


# OUTPUT LATCH
# Five poly lines, each through one NMOS and one PMOS, with every net joined on Metal1 tracks between the
# two rows. (line, NMOS left, NMOS right, width, PMOS left, PMOS right, width) for each gate net.
LATCH_LINES = {"so": (3.0, "son", "vss", 0.50, "son", "vdd", 0.60),
               "son": (5.0, "dout", "keep", 0.30, "dout", "vdd", 1.60),
               "sob": (7.0, "vss", "dout", 0.80, "hold", "dout", 0.30),
               "dout": (9.0, "vss", "doutb", 0.30, "vdd", "doutb", 0.30),
               "doutb": (11.0, "keep", "vss", 0.30, "hold", "vdd", 0.30)}
PIECE = 0.55   # contact to line, clear of the line's own riser on Metal2


def output_latch():
    s = Shapes()
    pins = []
    nmos_y, pmos_y, heads, height = 1.10, 6.10, 4.20, 8.80
    tracks = {"keep": 2.35, "dout": 2.80, "son": 3.25, "so": 3.70, "sob": 4.70, "doutb": 5.15, "hold": 5.60}
    spans = {net: [] for net in tracks}
    pins += [rail(s, 0.45, "vss"), rail(s, height - 0.45, "vdd")]
    s.rect(NWELL, -0.2, pmos_y - 0.35, SLICE + 0.2, height)

    def link(x, ys, net=None, edge=None):
        """Metal2 at x joining the Metal1 spots at ys, the net's track when given, and on to a leaf edge."""
        if net:
            ys = list(ys) + [tracks[net]]
            spans[net].append(x)
        for y in ys:
            via1(s, x, y)
        ends = list(ys) + ([edge] if edge is not None else [])
        vline(s, METAL2, x, min(ends), max(ends))

    for gate, (x, n_left, n_right, n_width, p_left, p_right, p_width) in LATCH_LINES.items():
        row(s, nmos_y, n_width, [(x - PIECE, n_left), (x + PIECE, n_right)], [(x, 0.13, gate, 0)])
        row(s, pmos_y, p_width, [(x - PIECE, p_left), (x + PIECE, p_right)], [(x, 0.13, gate, 0)], pmos=True)
        s.rect(GATPOLY, x - 0.065, nmos_y + n_width, x + 0.065, pmos_y)
        s.rect(GATPOLY, x - 0.15, heads - 0.15, x + 0.15, heads + 0.15)
        s.cut(CONT, x, heads)
        s.rect(METAL1, x - 0.18, heads - 0.13, x + 0.18, heads + 0.13)
        link(x, [heads], gate)
        for x_piece, net in ((x - PIECE, n_left), (x + PIECE, n_right)):
            if net == "vss":
                vline(s, METAL1, x_piece, 0.45, nmos_y + 0.2, 0.16)
        for x_piece, net in ((x - PIECE, p_left), (x + PIECE, p_right)):
            if net == "vdd":
                vline(s, METAL1, x_piece, pmos_y + 0.2, height - 0.45, 0.16)

    # nets that meet in both rows, then the keepers' inner nodes
    n_spot, p_spot = nmos_y + 0.15, pmos_y + 0.15
    link(LATCH_LINES["so"][0] - PIECE, [n_spot, p_spot], "son")
    link(LATCH_LINES["son"][0] - PIECE, [n_spot, p_spot], "dout")
    link(LATCH_LINES["sob"][0] + PIECE, [n_spot, p_spot], "dout", edge=0)
    link(LATCH_LINES["dout"][0] + PIECE, [n_spot, p_spot], "doutb")
    for x in (LATCH_LINES["son"][0] + PIECE, LATCH_LINES["doutb"][0] - PIECE):
        link(x, [n_spot], "keep")
    for x in (LATCH_LINES["sob"][0] - PIECE, LATCH_LINES["doutb"][0] - PIECE):
        link(x, [p_spot], "hold")
    for net, x in (("so", BITLINE_FREE), ("sob", SLICE - BITLINE_FREE)):
        link(x, [], net, edge=height)
        pins.append((METAL2, net, x, height - 0.1))
    pins.append((METAL2, "dout", LATCH_LINES["sob"][0] + PIECE, 0.1))
    for net, xs in spans.items():
        hline(s, METAL1, min(xs) - 0.105, max(xs) + 0.105, tracks[net], 0.20)
    for net in ("son", "doutb", "keep", "hold"):
        pins.append((METAL1, net, min(spans[net]), tracks[net]))
    straps(s, height)
    return s, height, pins


LEAVES = {"precharge": precharge, "column_mux": column_mux, "write_driver": write_driver, "sense_amp": sense_amp,
          "output_latch": output_latch}


SLICE_PORTS = {"bl0", "blb0", "bl1", "blb1", "pc_n", "rs0_n", "rs1_n", "ws0", "ws1", "wen", "din", "dinb", "sae",
               "dout", "vdd", "vss"}
ORDER = ("output_latch", "sense_amp", "write_driver", "column_mux", "precharge")   # from the bottom up


def write_leaves(folder):
    """Each leaf in its own GDS with its ports labelled, and the slice that stacks them."""
    os.makedirs(folder, exist_ok=True)
    drawn = {}
    for name, draw in LEAVES.items():
        shapes, height, pins = draw()
        layout = db.Layout()
        layout.dbu = 0.001
        top = to_cell(layout, name, shapes)
        for layer, text, x, y in pins:
            label(top, layer, text, x, y)
        layout.write(os.path.join(folder, f"{name}.gds"))
        drawn[name] = (shapes, height, pins)

    layout = db.Layout()
    layout.dbu = 0.001
    column = layout.create_cell("column_slice")
    y = 0.0
    for name in ORDER:
        shapes, height, pins = drawn[name]
        column.insert(db.DCellInstArray(to_cell(layout, name, shapes).cell_index(), db.DTrans(0, y)))
        for layer, text, x, y_pin in pins:
            if text in SLICE_PORTS and not (text.startswith("bl") and name != "precharge"):
                label(column, layer, text, x, y + y_pin)
        y += height
    layout.write(os.path.join(folder, "column_slice.gds"))
    return drawn, y


if __name__ == "__main__":
    drawn, total = write_leaves(globals().get("out") or "build/layout")
    for name, (_, height, _) in drawn.items():
        print(f"{name}_height_um = {height:g}")
    print(f"slice_height_um = {total:g}")

    # The slicecap bench passes the extraction of the mux, driver and amplifier: dl against dlb over all
    # three, and the amplifier's latch nodes and its x pair.
    if globals().get("netlist"):
        with open(globals()["netlist"]) as file:
            text = file.read()
        try:
            lines = net_capacitance(text, ["dl", "dlb"], ["column_mux", "write_driver", "sense_amp"])
            nodes = net_capacitance(text, ["outa", "outb", "x", "xb"], ["sense_amp"])
        except ValueError as error:
            print(f"slice capacitance: {error}")
            sys.exit(1)
        for net, value in (lines | nodes).items():
            print(f"{net}_ff = {value:.3f}")
        print(f"dl_mismatch_pct = {mismatch_pct(lines['dl'], lines['dlb']):.2f}")
        print(f"latch_mismatch_pct = {mismatch_pct(nodes['outa'], nodes['outb']):.2f}")
        print(f"x_mismatch_pct = {mismatch_pct(nodes['x'], nodes['xb']):.2f}")
