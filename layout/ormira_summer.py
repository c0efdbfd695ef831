#!/usr/bin/env python3
from kit import (GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPMETAL2, Block,
                 main, snap)

# SPINE
# Metal3 lines between the PMOS tier above and the NMOS tier below, top first. Every device
# terminal reaches its line on its own vertical wire: Metal2 from the PMOS and resistors,
# Metal4 from the NMOS and the array's bottom plates, Metal5 from other bottom plates and
# TopMetal2 from top plates. Lines reached from above lie above those reached from below on
# the same layer, so the wires never cross. The summing nodes and the inputs lie between vss shields.
SPINE = ["vdd", "isum", "vocm", "vss_1", "inp_i", "inp_q", "inn_i", "inn_q", "vss_2", "outp", "outn", "vss_3",
         "sump", "vss_4", "sumn", "vss_5", "tail", "ctail", "cmfb", "pdb", "pd", "ready", "rst", "cms", "mid",
         "d1p", "d1n", "da", "db", "ccp", "ccn", "aop", "aon", "rstx", "rsp", "rsn", "vss"]
PITCH = 1.0
LINE = 0.4
PORTS = ["inp_i", "inp_q", "inn_i", "inn_q", "aop", "aon", "outp", "outn", "vocm", "isum", "ready", "pd",
         "vdd", "vss"]

# TRANSISTORS (name, w, l, ng, drain, gate, source)
# The input pair and the CMFB pair are quads in the order A B B A, all in one orientation.
INPUT_QUAD = [
    ("xinp_a", 150, 0.3, 15, "d1p", "sump", "tail"),
    ("xinn_a", 150, 0.3, 15, "d1n", "sumn", "tail"),
    ("xinn_b", 150, 0.3, 15, "d1n", "sumn", "tail"),
    ("xinp_b", 150, 0.3, 15, "d1p", "sump", "tail"),
]
CMFB_QUAD = [
    ("xcma_a", 10, 0.3, 2, "da", "cms", "ctail"),
    ("xcmb_a", 10, 0.3, 2, "db", "vocm", "ctail"),
    ("xcmb_b", 10, 0.3, 2, "db", "vocm", "ctail"),
    ("xcma_b", 10, 0.3, 2, "da", "cms", "ctail"),
]
VDD_PMOS = [
    ("xbdio", 5, 0.5, 1, "isum", "isum", "vdd"),
    ("xbtail", 150, 0.5, 30, "tail", "isum", "vdd"),
    ("xbctail", 12.5, 0.5, 2, "ctail", "isum", "vdd"),
    ("xpdisum", 1, 0.13, 1, "isum", "pdb", "vdd"),
    ("xcmpd", 6.25, 0.5, 1, "cmfb", "cmfb", "vdd"),
    ("xcmsp", 56.25, 0.5, 9, "aop", "cmfb", "vdd"),
    ("xcmsn", 56.25, 0.5, 9, "aon", "cmfb", "vdd"),
    ("xpdcmfb", 1, 0.13, 1, "cmfb", "pdb", "vdd"),
    ("xpdinvp", 1, 0.13, 1, "pdb", "pd", "vdd"),
    ("xrstp1", 1, 0.13, 1, "rst", "ready", "vdd"),
    ("xrstp2", 1, 0.13, 1, "rst", "pdb", "vdd"),
]
# The NMOS that reach the summing nodes and the outputs sit left of the array's exits.
NMOS = [
    ("xpdoutp", 1, 0.13, 1, "outp", "pd", "vss"),
    ("xpdoutn", 1, 0.13, 1, "outn", "pd", "vss"),
    ("xrsswp", 1, 0.13, 1, "sump", "rst", "rsp"),
    ("xrsswn", 1, 0.13, 1, "sumn", "rst", "rsn"),
    ("xldp", 30, 1.5, 6, "d1p", "mid", "vss"),
    ("xldn", 30, 1.5, 6, "d1n", "mid", "vss"),
    ("xoutp", 20, 1.5, 4, "aop", "d1p", "vss"),
    ("xoutn", 20, 1.5, 4, "aon", "d1n", "vss"),
    ("xcmda", 2, 0.5, 1, "da", "da", "vss"),
    ("xcmdb", 2, 0.5, 1, "db", "db", "vss"),
    ("xcmmr", 2, 0.5, 1, "cmfb", "da", "vss"),
    ("xcmkp", 2, 0.5, 1, "aop", "db", "vss"),
    ("xcmkn", 2, 0.5, 1, "aon", "db", "vss"),
    ("xpdinvn", 0.5, 0.13, 1, "pdb", "pd", "vss"),
    ("xrstn1", 1, 0.13, 1, "rst", "ready", "rstx"),
    ("xrstn2", 1, 0.13, 1, "rstx", "pdb", "vss"),
    ("xpdmid", 0.5, 0.13, 1, "mid", "pd", "vss"),
    ("xpdtail", 0.5, 0.13, 1, "tail", "pd", "vss"),
    ("xpdctail", 0.5, 0.13, 1, "ctail", "pd", "vss"),
    ("xpdda", 0.5, 0.13, 1, "da", "pd", "vss"),
    ("xpddb", 0.5, 0.13, 1, "db", "pd", "vss"),
]
DEVICE_GAP = 1.0     # active to active, room for the next gate contact and its riser
GROUP_GAP = 5.0      # NWells of different nets

# CAPACITOR ARRAY
# Top row on sump, bottom row on sumn, each with Cf in the middle and its two Cin pairs
# mirrored about it. Entries are top-plate nets.
ARRAY = [
    ["inn_i", "inn_q", "outp", "inn_q", "inn_i"],
    ["inp_i", "inp_q", "outn", "inp_q", "inp_i"],
]
ROW_PLATES = ["sumn", "sump"]
UNIT = 18.3
PLATE = UNIT + 1.2   # Metal5 bottom plate, 0.6 um around the MIM
GAP = 1.5            # plate to plate, units and dummy strips alike
STRIP = 5.0          # dummy strip MIM width
TIE_TAB = 2.72       # dummy top plate to its own bottom plate, outside the strip
STRAP_X = [5.0, 14.5]  # TopMetal2 strap of a bottom-row and a top-row unit, from the plate's left
EXIT_GAP = [3, 2]    # column left of the gap where each row's bottom plate leaves on Metal4

# RESISTOR BANK (name, pcell, w, l, b, first net, second net), left to right
RDC_GROUP = [
    ("dummy", "rhigh", 0.5, 30.3, 1, "vss", "vss"),
    ("xrdcp", "rhigh", 0.5, 30.3, 19, "outn", "sump"),
    ("xrdcn", "rhigh", 0.5, 30.3, 19, "outp", "sumn"),
    ("dummy", "rhigh", 0.5, 30.3, 1, "vss", "vss"),
]
STRIPE_PITCH = 0.68
RDC_GAP = 0.85       # stripe to stripe between neighbours, clear of their implant and salicide block layers
OTHER_RESISTORS = [
    ("xrcmp", "rhigh", 0.5, 33, 1, "d1p", "mid"),
    ("xrcmn", "rhigh", 0.5, 33, 1, "d1n", "mid"),
    ("xrsnp", "rhigh", 0.5, 33, 1, "outp", "cms"),
    ("xrsnn", "rhigh", 0.5, 33, 1, "outn", "cms"),
    ("xrsrp", "rhigh", 0.5, 50, 0, "rsp", "cms"),
    ("xrsrn", "rhigh", 0.5, 50, 0, "rsn", "cms"),
    ("xrzp", "rppd", 1.0, 13, 0, "d1p", "ccp"),
    ("xrzn", "rppd", 1.0, 13, 0, "d1n", "ccn"),
]
RESISTOR_GAP = 1.5

# OTHER CAPACITORS (name, size, top net, bottom net)
SMALL_CAPS = [("xccmp", 11.5, "d1p", "mid"), ("xccmn", 11.5, "d1n", "mid"),
              ("xcsnp", 11.5, "outp", "cms"), ("xcsnn", 11.5, "outn", "cms")]
MILLER_CAPS = [("xccp", 32.5, "ccp", "aop"), ("xccn", 32.5, "ccn", "aon")]

# SPACING OF VERTICAL WIRES (layer: space; Metal2 to Metal5 need 0.24 beside a wire over 0.39 wide)
WIRE_RULES = {METAL2: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64, TOPMETAL2: 2.0}
RISER = 0.24


class Summer:
    def __init__(self, output):
        self.block = Block("ormira_summer", output)
        self.line_y = {net: -PITCH * (index + 0.5) for index, net in enumerate(SPINE)}
        self.spine_bottom = -PITCH * len(SPINE)
        self.taps = {}
        self.wires = []

    # ROUTING
    def row_of(self, net, y):
        """Spine row of a net; vss lands on the nearest vss line."""
        if net != "vss":
            return net
        rows = [row for row in SPINE if row.startswith("vss")]
        return min(rows, key=lambda row: abs(self.line_y[row] - y))

    def stack(self, kind, x, y, layers):
        """A one-cut via stack, its lone middle pads grown to the minimum metal area."""
        self.block.place(self.block.via(kind, 1, 1), x, y)
        for layer in layers:
            self.block.box(layer, x - 0.145, y - 0.26, x + 0.145, y + 0.26)

    def vertical(self, layer, x, y0, y1, width):
        y0, y1 = sorted((y0, y1))
        self.wires.append((layer, x, y0, y1, width))
        self.block.vwire(layer, x, y0, y1, width)

    def drop(self, net, x, y, layer=METAL2, width=RISER, pad=0.29):
        """A vertical wire from (x, y) to the net's spine line, with the stack onto Metal3."""
        row = self.row_of(net, y)
        line = self.line_y[row]
        self.taps.setdefault(row, []).append(x)
        self.wires.append((layer, x, min(y, line) - pad / 2, max(y, line) + pad / 2, max(width, pad)))
        self.block.vwire(layer, x, min(y, line), max(y, line), width)
        block = self.block
        if layer == METAL2:
            block.place(block.via("m2_m3", 1, 1), x, line)
        elif layer == METAL4:
            block.place(block.via("m3_m4", 1, 1), x, line)
        elif layer == METAL5:
            self.stack("m3_m5", x, line, [METAL4])
            self.wires.append((METAL4, x, line - 0.26, line + 0.26, 0.29))
        elif layer == TOPMETAL2:
            block.place(block.device("via_stack", b_layer="Metal3", t_layer="TopMetal2", vn_columns=1, vn_rows=1,
                                     vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1), x, line)
            block.box(METAL4, x - 0.145, line - 0.26, x + 0.145, line + 0.26)
            for stacked, size in ((METAL4, 0.52), (METAL5, 0.62), (TOPMETAL1, 1.9)):
                self.wires.append((stacked, x, line - size / 2, line + size / 2, size))

    def check_wires(self):
        """Refuse two vertical wires of one layer closer than its spacing where their spans meet."""
        by_layer = {}
        for wire in self.wires:
            by_layer.setdefault(wire[0], []).append(wire)
        for layer, wires in by_layer.items():
            wires.sort(key=lambda wire: wire[1])
            for index, (_, x, y0, y1, width) in enumerate(wires):
                for _, x2, v0, v1, width2 in wires[index + 1:]:
                    space = WIRE_RULES[layer]
                    if layer in (METAL2, METAL4, METAL5) and max(width, width2) > 0.39:
                        space = 0.24
                    if x2 - x >= (width + width2) / 2 + space + 3.0:
                        break
                    if abs(x2 - x) < (width + width2) / 2 + space - 1e-6 and v0 < y1 + space and y0 < v1 + space:
                        raise SystemExit(f"error: vertical wires on layer {layer} at x {x} ({y0:.2f} to "
                                         f"{y1:.2f}) and x {x2} ({v0:.2f} to {v1:.2f}) are too close")

    # TRANSISTORS
    def mos(self, kind, spec, x, near, side, layer):
        """One transistor, strips across the row. side = 1 below the spine, -1 above it."""
        name, w, l, ng, drain, gate, source = spec
        block = self.block
        finger = w / ng
        pitch = l + 0.38

        def gy(y):
            return near + side * (y - finger)

        cell = block.device(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        block.place(cell, x, gy(0), mirror=side < 0)
        kind_of_via = "m1_m2" if layer == METAL2 else "m1_m4"
        middle = [] if layer == METAL2 else [METAL2, METAL3]

        # strips to the spine, sources on the even strips
        for strip in range(ng + 1):
            xs = x + 0.15 + strip * pitch
            self.stack(kind_of_via, xs, gy(finger - 0.15), middle)
            self.drop(source if strip % 2 == 0 else drain, xs, gy(finger - 0.15), layer)

        # gates joined by a poly bar on the spine side, contacted left of the active
        last_gate = x + 0.34 + (ng - 1) * pitch + l
        block.box(GATPOLY, x - 0.7, gy(finger + 0.1), last_gate, gy(finger + 0.5))
        block.place(block.via("poly_m1", 1, 1), x - 0.55, gy(finger + 0.33))
        self.stack(kind_of_via, x - 0.55, gy(finger + 0.33), middle)
        block.box(METAL1, x - 0.695, gy(finger + 0.13), x - 0.405, gy(finger + 0.53))
        self.drop(gate, x - 0.55, gy(finger + 0.33), layer)
        return x + ng * pitch + 0.3

    def mos_group(self, kind, specs, x, near, side, tap_net):
        """Transistors side by side with a tap strip behind them, taken to the spine at the left.

        The PMOS above the spine rise on Metal2 and the NMOS below it on Metal4, so that the
        two tiers never meet where their lines interleave."""
        block = self.block
        layer = METAL2 if side < 0 else METAL4
        deepest = max(spec[1] / spec[3] for spec in specs)
        start = x
        for spec in specs:
            x = self.mos(kind, spec, x, near, side, layer) + DEVICE_GAP
        end = x - DEVICE_GAP
        tap_y = near - side * (deepest + 2.0)
        tap_left = start - 1.8
        tap = block.device("ntap1" if kind == "pmos" else "ptap1", w=f"{snap(end - tap_left)}u", l="1u")
        block.place(tap, tap_left, min(tap_y, tap_y + side * 1.0))
        tap_mid = tap_y + side * 0.5
        middle = [] if layer == METAL2 else [METAL2, METAL3]
        self.stack("m1_m2" if layer == METAL2 else "m1_m4", start - 1.3, tap_mid, middle)
        self.drop(tap_net, start - 1.3, tap_mid, layer)
        if kind == "pmos":
            y_far = tap_y - side * 0.5
            block.box(NWELL, tap_left - 0.5, near + side * 0.31, end + 0.31, y_far)
        return start, end, sorted((near, tap_y))

    # CAPACITORS
    def cmim(self, w, l, x, y):
        """A kit MIM with its bottom plate's lower-left corner at (x, y)."""
        self.block.place(self.block.device("cmim", w=f"{snap(w)}u", l=f"{snap(l)}u"), x + 0.6, y + 0.6)

    def dummy_tie(self, x, y, dx, dy):
        """Top plate to bottom plate of a dummy strip, on a tab at (x, y) pointing (dx, dy)."""
        block = self.block
        reach = TIE_TAB
        cx, cy = x + dx * (reach - 0.82), y + dy * (reach - 0.82)
        if dx:
            block.box(TOPMETAL1, x - dx * 1.0, cy - 0.82, x + dx * reach, cy + 0.82)
            block.box(METAL5, x, cy - 0.82, x + dx * reach, cy + 0.82)
        else:
            block.box(TOPMETAL1, cx - 0.82, y - dy * 1.0, cx + 0.82, y + dy * reach)
            block.box(METAL5, cx - 0.82, y, cx + 0.82, y + dy * reach)
        block.place(block.via("m5_tm1"), cx, cy)

    def array(self, x0, y0):
        """The Cin and Cf units with their dummy strips and tie ring; (x0, y0) is the ring's corner."""
        block = self.block
        strip = STRIP + 1.2
        ring = 1.0
        margin = TIE_TAB + 0.6
        xl = x0 + ring + margin          # left strip plate
        yb = y0 + ring + margin          # bottom strip plate
        column_x = [xl + strip + GAP + column * (PLATE + GAP) for column in range(5)]
        row_y = [yb + strip + GAP + row * (PLATE + GAP) for row in range(2)]
        xr = column_x[4] + PLATE + GAP   # right strip plate
        yt = row_y[1] + PLATE + GAP      # top strip plate
        x1, y1 = xr + strip + margin + ring, yt + strip + margin + ring

        # units, and bottom plates joined along each row
        for row, nets in enumerate(ARRAY):
            for column, net in enumerate(nets):
                self.cmim(UNIT, UNIT, column_x[column], row_y[row])
                sx = column_x[column] + STRAP_X[row]
                sy = row_y[row] + PLATE / 2
                block.place(block.via("tm1_tm2"), sx, sy)
                self.drop(net, sx, sy, TOPMETAL2, 2.0, 2.0)
            mid = row_y[row] + PLATE / 2
            for column in range(4):
                block.box(METAL5, column_x[column] + PLATE - 0.1, mid - 1.0, column_x[column + 1] + 0.1, mid + 1.0)
            gap_x = column_x[EXIT_GAP[row]] - GAP / 2
            block.place(block.via("m4_m5", 1, 1), gap_x, mid)
            self.drop(ROW_PLATES[row], gap_x, mid, METAL4, 0.5, 0.5)

        # dummy strips, joined at the corners
        rows_height = 2 * PLATE + GAP
        self.cmim(xr + strip - xl - 1.2, STRIP, xl, yb)
        self.cmim(xr + strip - xl - 1.2, STRIP, xl, yt)
        self.cmim(STRIP, rows_height - 1.2, xl, row_y[0])
        self.cmim(STRIP, rows_height - 1.2, xr, row_y[0])
        for x in (xl, xr):
            block.box(METAL5, x, yb + strip - 0.1, x + strip, row_y[0] + 0.1)
            block.box(METAL5, x, row_y[1] + PLATE - 0.1, x + strip, yt + 0.1)
        middle = row_y[0] + rows_height / 2
        self.dummy_tie(xl, middle, -1, 0)
        self.dummy_tie(xr + strip, middle, 1, 0)
        centre = (xl + xr + strip) / 2
        self.dummy_tie(centre, yt + strip, 0, 1)
        self.dummy_tie(centre, yb, 0, -1)

        # tie ring, joined to the dummies and taken to vss
        block.tie_ring(x0, y0, x1, y1, ring)
        vss_x = centre
        block.box(METAL5, vss_x - 0.82, y0, vss_x + 0.82, yb - TIE_TAB + 0.1)
        block.place(block.via("m1_m5", 2, 2), vss_x, y0 + ring / 2)
        self.drop("vss", vss_x, y0 + 0.5, METAL5, 0.6, 0.6)
        block.no_fill(x0, y0, x1, y1)
        return x1, y1

    def plate_cap(self, spec, x, y, top_x, bottom_x, up):
        """A single MIM with its plates taken to the spine, top on TopMetal2 and bottom on Metal5."""
        name, size, top, bottom = spec
        block = self.block
        plate = size + 1.2
        self.cmim(size, size, x, y)
        edge = y if up < 0 else y + plate
        via_y = edge - up * 4.0
        block.place(block.via("tm1_tm2"), x + top_x, via_y)
        self.drop(top, x + top_x, via_y, TOPMETAL2, 2.0, 2.0)
        block.box(METAL5, x + bottom_x - 0.3, edge - up * 1.0, x + bottom_x + 0.3, edge)
        self.drop(bottom, x + bottom_x, edge - up * 0.5, METAL5, 0.6, 0.6)
        return x + plate

    # RESISTORS
    def resistor(self, spec, x, y):
        """A resistor standing on its pins at y; a top pin comes down on Metal2 at its right."""
        name, pcell, w, l, bends, first, second = spec
        block = self.block
        block.place(block.device(pcell, w=f"{w}u", l=f"{l}u", b=bends), x, y)
        stripes = bends + 1
        pin_y = y - 0.28
        if name == "dummy":
            block.box(METAL1, x + 0.02, pin_y - 0.13, x + STRIPE_PITCH * bends + w - 0.02, pin_y + 0.13)
            block.place(block.via("m1_m2", 1, 1), x + w / 2, pin_y)
            self.drop("vss", x + w / 2, pin_y)
            return x + STRIPE_PITCH * bends + w
        block.place(block.via("m1_m2", 1, 1), x + w / 2, pin_y)
        self.drop(first, x + w / 2, pin_y)
        if stripes % 2 == 0:
            second_x = x + STRIPE_PITCH * bends + w / 2
            block.place(block.via("m1_m2", 1, 1), second_x, pin_y)
            self.drop(second, second_x, pin_y)
            return x + STRIPE_PITCH * bends + w
        top_y = y + l + 0.28
        return_x = x + w + 0.7
        block.box(METAL1, x + 0.02, top_y - 0.13, return_x + 0.145, top_y + 0.13)
        block.place(block.via("m1_m2", 1, 1), return_x, top_y)
        self.drop(second, return_x, top_y)
        return return_x + 0.145

    def bank(self, x0, y0):
        """Rdc pair with end dummies, then the other resistors, small caps above."""
        block = self.block
        ring = 1.0
        x = x0 + ring + 1.5
        y = y0 + ring + 1.5 + 0.71
        for spec in RDC_GROUP:
            x = self.resistor(spec, x, y) + RDC_GAP
        x += RESISTOR_GAP
        for spec in OTHER_RESISTORS:
            x = self.resistor(spec, x, y) + RESISTOR_GAP
        resistor_top = y + 50.61
        cap_x = x0 + ring + 1.5
        cap_y = resistor_top + 1.5
        for spec in SMALL_CAPS:
            cap_x = self.plate_cap(spec, cap_x, cap_y, 4.0, 10.0, -1) + GAP
        x1 = max(x, cap_x) + 1.0 + ring
        y1 = cap_y + SMALL_CAPS[0][1] + 1.2 + 1.5 + ring
        block.tie_ring(x0, y0, x1, y1, ring)
        block.place(block.via("m1_m2", 1, 1), x0 + 0.5, y0 + 0.5)
        self.drop("vss", x0 + 0.5, y0 + 0.5)
        block.no_fill(x0, y0, x1, y1)
        return x1, y1

    def miller(self, x0, y1):
        """The two Miller capacitors in a tie ring hanging below the spine; (x0, y1) is its top-left."""
        block = self.block
        ring = 1.0
        size = MILLER_CAPS[0][1] + 1.2
        x = x0 + ring + 1.5
        top = y1 - ring - 1.5
        for spec in MILLER_CAPS:
            x = self.plate_cap(spec, x, top - size, 8.0, 26.0, 1) + GAP
        x1 = x - GAP + 1.5 + ring
        y0 = top - size - 1.5 - ring
        block.tie_ring(x0, y0, x1, y1, ring)
        block.place(block.via("m1_m2", 1, 1), x0 + 0.5, y1 - 0.5)
        self.drop("vss", x0 + 0.5, y1 - 0.5)
        return x1, y0

    # WHOLE BLOCK
    def build(self):
        block = self.block

        # tiers
        near_top = 1.5
        near_bottom = self.spine_bottom - 1.5
        x = 4.0
        quad = self.mos_group("pmos", INPUT_QUAD, x, near_top, -1, "tail")
        x = quad[1] + GROUP_GAP
        cmfb = self.mos_group("pmos", CMFB_QUAD, x, near_top, -1, "ctail")
        x = cmfb[1] + GROUP_GAP
        vdd_group = self.mos_group("pmos", VDD_PMOS, x, near_top, -1, "vdd")
        nmos = self.mos_group("nmos", NMOS, 4.0, near_bottom, 1, "vss")
        tier_top = max(quad[2][1], cmfb[2][1], vdd_group[2][1])
        array_right, array_top = self.array(2.0, tier_top + 2.0)
        bank_right, _ = self.bank(max(array_right, vdd_group[1] + 1.5) + 1.5, 0.6)
        miller_right, _ = self.miller(nmos[1] + 3.0, self.spine_bottom - 0.6)
        block.no_fill(quad[0] - 2.0, self.spine_bottom, quad[1] + 0.5, quad[2][1] + 0.5)

        # spine lines
        right = max(array_right, bank_right, miller_right)
        vss_rows = [row for row in SPINE if row.startswith("vss")]
        for row in SPINE:
            y = self.line_y[row]
            if row.startswith("vss"):
                x0, x1 = 0.0, right
                block.place(block.via("m2_m3", 1, 1), 1.5, y)
            elif row in PORTS:
                x0, x1 = 0.0, max(self.taps[row]) + 0.5
            else:
                x0, x1 = min(self.taps[row]) - 0.5, max(self.taps[row]) + 0.5
            block.hwire(METAL3, x0, x1, y, LINE)
        top_vss, bottom_vss = self.line_y[vss_rows[0]], self.line_y[vss_rows[-1]]
        self.vertical(METAL2, 1.5, bottom_vss - 0.15, top_vss + 0.15, RISER)

        # ports
        for port in PORTS:
            y = self.line_y[port]
            block.pin(METAL3, port, 0.0, y - LINE / 2, 1.0, y + LINE / 2)

        self.check_wires()
        block.boundary()
        block.write()


def build(output):
    Summer(output).build()


if __name__ == "__main__":
    main(build, "Draw the Ormira summer from the kit's PCells.")
