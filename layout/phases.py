# ============================================================================
# phases.py  Drawn polyphase network and four buffers, cell phases
# ============================================================================
"""Writes build/layout/phases.gds with klayout.db, device by device.

Signal flows down: the two input tracks, the network's three stages, each a
row of branches (resistor beside capacitor) with a bus of node tracks below
it, then the four buffers side by side, each under its output branch.
Branch k takes its resistor from node k and its capacitor from node k-1, so
every branch of a stage is one drawing moved by a column pitch; node k's
track spans the full width whichever column it serves, between vss shields,
and the buffers stand between met4 shields, so each node and each buffer
sees the same neighbours.
"""

import pathlib
import sys

import klayout.db as db

# Layers, kit numbering
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
    "nsdm": (93, 44), "lvtn": (125, 44), "poly": (66, 20), "polyres": (66, 13),
    "rpm": (86, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "boundary": (235, 4),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# Metal stack: cut between a level and the next, cut size, pad size
STACK = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"li": ("mcon", 0.17, 0.36), "m1": ("via", 0.15, 0.36),
        "m2": ("via2", 0.2, 0.5), "m3": ("via3", 0.2, 0.5)}

# Devices, as in the schematic
NETWORK_R = (5.73, 7.53)                  # res_high_po w, l
NETWORK_C = (7.66, 6.90, 6.24)            # MIM sides by stage
BUFFER_R = (0.35, 20.7)
BUFFER_C = (8.0, 10.0, 10.0, 10.0)        # C1 to C4

# Floorplan
PITCH = 17.2                              # branch column and buffer width
HEAD = 2.08                               # resistor head, as the kit's generator
TRACK = 0.3                               # bus track and shield widths, pitch
SHIELD = 0.2
TRACK_PITCH = 1.0


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """Shapes on the kit's layers in one top cell, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts as fit, centred in the box."""
        columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, x, y, low, high):
        """Cuts and pads from metal level low up to high, centred on x, y."""
        for level in STACK[STACK.index(low):STACK.index(high)]:
            cut, size, pad = CUTS[level]
            above = STACK[STACK.index(level) + 1]
            below_pad = pad if level != "li" else 0.33
            self.box(level, x - below_pad / 2, y - below_pad / 2, x + below_pad / 2, y + below_pad / 2)
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.box(above, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def wire(self, layer, x0, y0, x1, y1, width):
        """A straight wire between two points, one axis."""
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def label(self, layer, x, y, name):
        for table in (TEXT, PIN):
            index = self.layout.layer(*table[layer])
            self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.box_on(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def box_on(self, number, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*number)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


# ---------------------------------------------------------------- devices

def mos(d, x_edge, y_centre, w, l, nf, pmos):
    """One transistor with nf horizontal fingers of width w.

    An nfet grows left from x_edge, a pfet right, so an inverter's two
    devices face each other across the gate strap between them. Contact
    rows alternate source, drain from the bottom; sources are even, and
    nf is even so both outer rows are sources. Returns the rows' y and
    the diffusion's x span.
    """
    pitch = 0.29 + l
    height = nf * pitch + 0.29
    x0, x1 = (x_edge, x_edge + w) if pmos else (x_edge - w, x_edge)
    y0 = y_centre - height / 2
    rows = [y0 + 0.145 + i * pitch for i in range(nf + 1)]
    d.box("diff", x0, y0, x1, y0 + height)
    for y in rows:
        d.box("li", x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
        d.cuts("licon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, 0.17, 0.17)
        d.cuts("mcon", x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085, 0.17, 0.19)
        d.box("m1", x0 + 0.06, y - 0.115, x1 - 0.06, y + 0.115)
    for i in range(nf):
        y = y0 + 0.29 + i * pitch
        d.box("poly", x0 - 0.13 if not pmos else x_edge - 0.2, y, x1 + 0.13 if pmos else x_edge + 0.2, y + l)
    return rows, (x0, x1)


def resistor(d, xc, y0, w, l):
    """res_high_po, vertical from y0; heads contacted as the kit's generator."""
    top = y0 + l + 2 * HEAD
    d.box("poly", xc - w / 2, y0, xc + w / 2, top)
    d.box("polyres", xc - w / 2, y0 + HEAD, xc + w / 2, top - HEAD)
    implant = max(w / 2 + 0.2, 0.635)
    d.box("rpm", xc - implant, y0 - 0.2, xc + implant, top + 0.2)
    d.box("psdm", xc - implant, y0 - 0.2, xc + implant, top + 0.2)
    d.box("npc", xc - w / 2 - 0.095, y0 - 0.095, xc + w / 2 + 0.095, top + 0.095)
    slots = int((w - 0.57) / 0.71) + 1
    heads = []
    for slot, li in (((y0 + 0.08, y0 + HEAD), (y0, y0 + HEAD + 0.08)),
                     ((top - HEAD, top - 0.08), (top - HEAD - 0.08, top))):
        for i in range(slots):
            x = xc - (slots - 1) * 0.355 + i * 0.71
            d.box("licon", x - 0.095, slot[0], x + 0.095, slot[1])
        d.box("li", xc - w / 2, li[0], xc + w / 2, li[1])
        d.cuts("mcon", xc - w / 2 + 0.005, li[0] + 0.09, xc + w / 2 - 0.005, li[1] - 0.09, 0.17, 0.19)
        half = max(w / 2 - 0.05, 0.125)
        d.box("m1", xc - half, li[0] + 0.025, xc + half, li[1] - 0.025)
        heads.append((li[0] + 0.025, li[1] - 0.025))
    return heads


def mim(d, x0, y0, side):
    """cap_mim_m3_1: met3 bottom plate, capm and via3 to the met4 top plate."""
    d.box("capm", x0, y0, x0 + side, y0 + side)
    d.box("m3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    d.box("m4", x0 + 0.195, y0 + 0.195, x0 + side - 0.195, y0 + side - 0.195)
    d.cuts("via3", x0 + 0.33, y0 + 0.33, x0 + side - 0.33, y0 + side - 0.33, 0.2, 0.2)


# ---------------------------------------------------------------- buffer

# A column of four tiles, top down, one a stage: the coupling capacitor
# with the stage's bias resistor folded in four under it, then the
# stage's inverter. Each inverter is a strip of horizontal fingers, nfet
# left and pfet right of the gate strap at GATE_X, under the capacitor
# whose bottom plate is its gate and over the one whose top plate is its
# drain. The resistor's two ends come down by the inverter. Gate and
# drain leave to the right: the gate on m2 to a tab of the plate above,
# the drain on m2 to a stack up to the top plate below.
GATE_X = 6.2
VSS_X, VDD_X = (0.2, 1.0), (11.35, 12.35)
TAB_X, STACK_X = 13.0, 15.0
DRAIN_X = 3.0                             # nfet drain bus, under the resistor's mid end
FOLDS = 4
GATE_ABOVE = 0.55                         # gate contact over the taller diffusion
RESISTOR_ABOVE = 0.6                      # resistor implant over the gate contact
PLATE_ABOVE = RESISTOR_ABOVE + 0.2        # capacitor over the gate contact
FOLDED_HEIGHT = BUFFER_R[1] / FOLDS + 2 * HEAD + 0.4
# The schematic's devices in fingers of 4.5 um at most: finger w, l, nf
SPLIT_N = ((3.5, 0.15, 2), (4.0, 0.15, 4), (4.0, 0.15, 4), (2.0, 0.15, 4))
SPLIT_P = ((4.5, 0.35, 2), (3.5, 0.35, 4), (3.5, 0.35, 4), (4.0, 0.35, 4))


def half_height(i):
    """Half the taller diffusion of inverter i."""
    return max(nf * (0.29 + l) + 0.29 for _, l, nf in (SPLIT_N[i], SPLIT_P[i])) / 2


def tiles():
    """Strip centres and tile tops, stage 1 first, stacked up from the vss rail."""
    centres, tops, y = [0.0] * 4, [0.0] * 4, 1.6
    for i in reversed(range(4)):
        centres[i] = y + 0.2 + half_height(i)
        gate = centres[i] + half_height(i) + GATE_ABOVE
        tops[i] = max(gate + PLATE_ABOVE + BUFFER_C[i] + 0.14, gate + RESISTOR_ABOVE + FOLDED_HEIGHT)
        y = tops[i] + 0.5
    return centres, tops


STRIP_Y, TILE_TOP = tiles()
BUFFER_TOP = TILE_TOP[0] + 1.7


def strip(d, x, y, i):
    """Inverter i centred at y; returns the gate pad's y and the drain bus x."""
    xg = x + GATE_X
    (wn, ln, nf), (wp, lp, _) = SPLIT_N[i], SPLIT_P[i]
    nrows, (n0, _) = mos(d, xg - 0.35, y, wn, ln, nf, False)
    prows, (_, p1) = mos(d, xg + 0.35, y, wp, lp, nf, True)
    low, high = min(nrows[0], prows[0]) - 0.145, max(nrows[-1], prows[-1]) + 0.145

    # Implants, threshold, well, taps under the rails
    d.box("nsdm", n0 - 0.125, nrows[0] - 0.27, xg - 0.225, nrows[-1] + 0.27)
    d.box("psdm", xg + 0.225, prows[0] - 0.27, p1 + 0.125, prows[-1] + 0.27)
    d.box("lvtn", n0 - 0.18, low - 0.18, p1 + 0.18, high + 0.18)
    d.box("nwell", xg + 0.17, low - 0.2, x + VDD_X[1] - 0.15, high + 0.2)
    for (x0, x1), implant in (((x + 0.4, x + 0.81), "psdm"), ((x + 11.6, x + 12.01), "nsdm")):
        d.box("tap", x0, low, x1, high)
        d.box(implant, x0 - 0.125, low - 0.125, x1 + 0.125, high + 0.125)
        d.box("li", x0, low, x1, high)
        d.cuts("licon", x0 + 0.12, low + 0.12, x1 - 0.12, high - 0.12, 0.17, 0.17)
        d.cuts("mcon", x0 + 0.12, low + 0.12, x1 - 0.12, high - 0.12, 0.17, 0.19)

    # Sources out to the rails
    for rows, x0, x1 in ((nrows, x + 0.4, n0 + 0.1), (prows, p1 - 0.1, x + 12.01)):
        for y_row in rows[0::2]:
            d.box("li", x0, y_row - 0.085, x1, y_row + 0.085)
            d.box("m1", x0, y_row - 0.115, x1, y_row + 0.115)

    # Gate strap and its contact above the fingers
    yg = high + GATE_ABOVE
    d.box("poly", xg - 0.165, low + 0.1, xg + 0.165, yg + 0.165)
    d.box("licon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    d.box("npc", xg - 0.185, yg - 0.185, xg + 0.185, yg + 0.185)
    d.via(xg, yg, "li", "m2")

    # Drain rows joined on m2 across the strap
    xd, xp = max(x + DRAIN_X, n0 + 0.5), xg + 0.35 + wp / 2
    for x_bus, rows in ((xd, nrows), (xp, prows)):
        for y_row in rows[1::2]:
            d.via(x_bus, y_row, "m1", "m2")
        d.wire("m2", x_bus, rows[1], x_bus, rows[-2], 0.36)
    d.wire("m2", xd, y, xp, y, 0.3)
    return yg, low, high, xd


def folded(d, x, y0, w, l):
    """A resistor in FOLDS series pieces side by side, both ends at the bottom.

    Returns the bottom heads' centres of the first and last piece.
    """
    piece = l / FOLDS
    heads = []
    for k in range(FOLDS):
        xc = x + k * 2.11
        bottom, top = resistor(d, xc, y0, w, piece)
        heads.append((xc, bottom, top))
    for k in range(FOLDS - 1):
        (xa, ba, ta), (xb, _, _) = heads[k], heads[k + 1]
        head = ta if k % 2 == 0 else ba
        d.box("m1", xa - 0.125, head[0], xb + 0.125, head[0] + 0.3)
    (x_first, b_first, _), (x_last, b_last, _) = heads[0], heads[-1]
    return (x_first, sum(b_first) / 2), (x_last, sum(b_last) / 2)


def buffer(d, x, output):
    """One buffer with its origin at x, 0; returns its input plate's top."""
    w, l = BUFFER_R
    strips = [strip(d, x, y, i) for i, y in enumerate(STRIP_Y)]
    for i, (yg, low, high, _) in enumerate(strips):
        side = BUFFER_C[i]
        y_r = yg + RESISTOR_ABOVE
        capacitor_y = yg + PLATE_ABOVE
        mim(d, x + 1.0, capacitor_y, side)

        # Bias resistor: mid end over the drain bus, gate end on the right
        mid, gate = folded(d, x + DRAIN_X, y_r + 0.2, w, l)
        d.via(*mid, "m1", "m2")
        d.wire("m2", mid[0], mid[1], mid[0], STRIP_Y[i], 0.3)
        d.wire("m2", mid[0], STRIP_Y[i], strips[i][3], STRIP_Y[i], 0.3)
        d.via(*gate, "m1", "m2")
        d.wire("m2", gate[0], gate[1], gate[0], yg, 0.3)

        # Gate: strap contact to a tab of the plate above
        plate = x + 1.0 + side + 0.14
        d.wire("m2", x + GATE_X, yg, x + TAB_X, yg, 0.36)
        d.box("m3", plate - 0.5, capacitor_y - 0.14, x + TAB_X + 0.25, capacitor_y + 0.5)
        d.wire("m3", x + TAB_X, yg, x + TAB_X, capacitor_y, 0.5)
        d.via(x + TAB_X, yg, "m2", "m3")

        # Drain: out to the right, up to the top plate below
        if i < 3:
            y = STRIP_Y[i]
            below = strips[i + 1][0] + PLATE_ABOVE + BUFFER_C[i + 1]
            d.wire("m2", x + GATE_X + 2.0, y, x + STACK_X, y, 0.3)
            d.via(x + STACK_X, y, "m2", "m4")
            d.wire("m4", x + STACK_X, y, x + STACK_X, below - 1.0, 0.5)
            d.wire("m4", x + STACK_X, below - 1.0, x + 8.0, below - 1.0, 0.5)

    # Output down to the cell's edge
    xd = strips[3][3]
    d.wire("m2", xd, STRIP_Y[3], xd, 0.0, 0.3)
    d.label("m2", xd, 0.3, output)

    # Supply rails of the column
    d.box("m1", x + VSS_X[0], 0.0, x + VSS_X[1], strips[0][2] + 0.3)
    d.box("m1", x + VDD_X[0], strips[3][1] - 0.3, x + VDD_X[1], BUFFER_TOP)
    return strips[0][0] + PLATE_ABOVE + BUFFER_C[0]


# ---------------------------------------------------------------- network

# Column k's resistor centre and capacitor left edge from the column's x;
# CAP_TOP is where a capacitor's top plate is taken from the bus above.
RESISTOR_X = 3.6
NETWORK_CAP_X = 7.9
CAP_TOP = 11.7
ROW = 12.09                               # a resistor's implant height
STAGE_PITCH = ROW + 1.5 + 4 * TRACK_PITCH + 0.6
# Row bottoms, stage 1 first; the last stage's node wire clears the vdd rail
STAGE_Y = tuple(BUFFER_TOP + 1.6 + k * STAGE_PITCH for k in (2, 1, 0))
OUTPUTS = ("out_q", "out_i", "out_qb", "out_ib")


def bus(d, y_top, count, span, rails):
    """Node tracks, each the full width whichever columns it joins and each
    between two vss shields, so every node sees the same load; track centres."""
    for j in range(count + 1):
        d.wire("m2", rails[0], y_top - j * TRACK_PITCH, rails[1], y_top - j * TRACK_PITCH, SHIELD)
    tracks = [y_top - (j + 0.5) * TRACK_PITCH for j in range(count)]
    for y in tracks:
        d.wire("m2", span[0], y, span[1], y, TRACK)
    return tracks


def network(d, x0, buffer_top):
    """Three stages of four branches, dummies at each row's ends."""
    w, l = NETWORK_R
    columns = [x0 + k * PITCH for k in range(4)]
    span = (columns[0] + RESISTOR_X - 0.5, columns[3] + CAP_TOP + 0.5)
    rails = (x0 - PITCH + NETWORK_CAP_X - 1.0, columns[3] + PITCH + RESISTOR_X + 3.9)

    # Inputs above stage 1, each branch's resistor and capacitor on one
    in_p, in_n = bus(d, STAGE_Y[0] + ROW + 2.6, 2, span, rails)
    d.label("m2", span[0] + 0.2, in_p, "in_p")
    d.label("m2", span[0] + 0.2, in_n, "in_n")
    above = [(in_p, in_n), (in_p, in_p), (in_n, in_p), (in_n, in_n)]
    bus_top = STAGE_Y[0] + ROW + 2.6

    for stage, (ys, side) in enumerate(zip(STAGE_Y, NETWORK_C)):
        cap_y = ys + (ROW - side) / 2
        below = bus(d, ys - 1.5, 4, span, rails) if stage < 2 else None
        for k, xc in enumerate(columns):
            # Branch: resistor, capacitor, bottom plate tabbed to the node below
            xr = xc + RESISTOR_X
            bottom, top = resistor(d, xr, ys + 0.2, w, l)
            mim(d, xc + NETWORK_CAP_X, cap_y, side)
            d.wire("m3", xr, ys - 0.8, xc + NETWORK_CAP_X + 0.3, ys - 0.8, 0.5)
            d.wire("m3", xc + NETWORK_CAP_X + 0.3, ys - 0.8, xc + NETWORK_CAP_X + 0.3, cap_y, 0.5)
            d.via(xr, ys - 0.8, "m1", "m4" if stage == 2 else "m3")

            # Node above: resistor on its own track, capacitor on the one before
            take_r, take_c = above[k]
            d.wire("m1", xr, top[1], xr, take_r, 0.6)
            d.via(xr, take_r, "m1", "m2")
            d.via(xc + CAP_TOP, take_c, "m2", "m4")
            d.wire("m4", xc + CAP_TOP, bus_top, xc + CAP_TOP, cap_y + side - 1.0, 0.5)

            # Node below: its track, or the buffer's coupling capacitor
            if below:
                d.wire("m1", xr, bottom[0], xr, below[k], 0.6)
            else:
                d.wire("m1", xr, bottom[0], xr, ys - 0.8, 0.6)
                xb = xc + 5.0
                d.wire("m4", xr, ys - 0.8, xb, ys - 0.8, 0.5)
                d.wire("m4", xb, ys - 0.8, xb, buffer_top - 1.0, 0.5)
        if below:
            above = [(below[k], below[(k - 1) % 4]) for k in range(4)]
            bus_top = ys - 1.5

        # Dummies: a capacitor before the first branch, a resistor after the last
        xd = columns[0] - PITCH + NETWORK_CAP_X
        mim(d, xd, cap_y, side)
        d.wire("m3", rails[0], cap_y + 1.0, xd, cap_y + 1.0, 0.5)
        d.wire("m4", rails[0], cap_y + 1.0, xd + 1.0, cap_y + 1.0, 0.5)
        d.via(rails[0], cap_y + 1.0, "m2", "m4")
        xr = columns[3] + PITCH + RESISTOR_X
        for head in resistor(d, xr, ys + 0.2, w, l):
            y = sum(head) / 2
            d.wire("m1", xr, y, rails[1], y, 0.6)
            d.via(rails[1], y, "m1", "m2")
    return rails


# ---------------------------------------------------------------- cell

def draw():
    d = Drawing("phases")
    x0 = PITCH - NETWORK_CAP_X + 1.5        # left rail's edge at 0
    tops = [buffer(d, x0 + k * PITCH, OUTPUTS[k]) for k in range(4)]

    # Shields on m4 between and beside the buffers, so each sees the same
    for k in range(5):
        x = x0 + k * PITCH - 0.2
        d.wire("m4", x, 0.6, x, BUFFER_TOP - 1.8, 0.3)
        d.via(x, 0.6, "m1", "m4")
    left_rail, right_rail = network(d, x0, tops[0])

    # Supplies: vss rail and the network's side rails, vdd rail
    top = STAGE_Y[0] + ROW + 2.75
    d.box("m1", left_rail - 0.5, 0.0, right_rail + 0.5, 1.2)
    d.box("m1", x0, BUFFER_TOP - 1.2, x0 + 3 * PITCH + VDD_X[1], BUFFER_TOP)
    for rail in (left_rail, right_rail):
        d.box("m2", rail - 0.5, 0.0, rail + 0.5, top)
        d.cuts("via", rail - 0.4, 0.1, rail + 0.4, 1.1, 0.15, 0.17)
    d.label("m1", x0 + 0.6, 0.6, "vss")
    d.label("m1", x0 + sum(VDD_X) / 2, BUFFER_TOP - 0.6, "vdd")
    d.box("boundary", left_rail - 0.5, 0.0, right_rail + 0.5, top)
    return d


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/phases.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    d = draw()
    d.layout.write(str(out))
    area = d.cell.dbbox().width() * d.cell.dbbox().height()
    print(f"phases: {out}, {d.cell.dbbox().width():.2f} x {d.cell.dbbox().height():.2f} um, {area:.0f} um2")


if __name__ == "__main__":
    main()
