#!/usr/bin/env python3
from kit import GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, Block, main

# SLICES
# One slice for each follower gate, left to right gip, gin, gqp, gqn, each two transmission
# gates: A (on at side = 0: ip, in, qp, qn straight) and B (the off copy on I, crossed on Q).
# Every slice is the same drawing moved along x, so extraction gives the four gate nets the
# same wiring: a Metal2 strap over each gate's PMOS, its NMOS on a Metal2 riser under it, and
# one Metal4 line from the strap to the pin at the top edge, crossing the same tracks.
SLICES = [
    # output, (A input, B input)
    ("gip", ("ip", "in")),
    ("gin", ("in", "ip")),
    ("gqp", ("qp", "qn")),
    ("gqn", ("qn", "qp")),
]
INPUTS = ["ip", "in", "qp", "qn"]   # channel tracks, bottom up
# Gate tracks, by half: the I gates are tied on and off, the Q gates follow side.
GATES = {"i": {"pa": "vss", "pb": "vdd", "na": "vdd", "nb": "vss"},
         "q": {"pa": "sidet", "pb": "sideb", "na": "sideb", "nb": "sidet"}}

# DEVICES (kit PCells at l = 0.13 um: strips 0.51 um apart)
PMOS = dict(w="64u", l="0.13u", ng=8)
NMOS = dict(w="8u", l="0.13u", ng=2)
P_FINGER, P_FINGERS = 8.0, 8
N_FINGER, N_FINGERS = 4.0, 2
PITCH = 0.51
STRIP_X = 0.15       # first strip's centre
GATE_X = 0.405       # first gate's centre
P_WIDTH = PITCH * P_FINGERS + 0.3
N_X = 1.02           # NMOS origin in the gate's column: its middle strip under PMOS strip 3
LINK_X = 3.21        # the input link from the NMOS to the PMOS, clear of the riser
STRAP = 0.5          # PMOS output strap over the active's bottom

GAP_AB = 1.2         # the two gates of a slice, room for the output line between them
GAP_SLICE = 2.0
SLICE_PITCH = 2 * P_WIDTH + GAP_AB + GAP_SLICE

# INVERTERS: name, PMOS w, NMOS w, x from the last slice; drain on strip 0, source on strip 1
INVERTERS = [("sidet", "4u", "2u", 1.7), ("sideb", "2u", "1u", 4.2)]

# FLOOR PLAN (y of lines and rows, bottom up)
RING = 1.0
TRACK = 0.3
Y_NB, Y_NA = 2.0, 2.8              # NMOS gate tracks
N_BOTTOM = 3.8
N_TOP = N_BOTTOM + N_FINGER
Y_INPUT = [N_TOP + 1.3 + 0.8 * i for i in range(4)]
P_BOTTOM = Y_INPUT[-1] + 1.3
P_TOP = P_BOTTOM + P_FINGER
Y_PA, Y_PB = P_TOP + 1.4, P_TOP + 2.2  # PMOS gate tracks
Y_NTAP = P_TOP + 3.0                   # well tie strip, 1 um
NWELL_TOP = Y_NTAP + 1.3
HEIGHT = NWELL_TOP + 1.0 + RING
Y_GATE = N_TOP + 2.5                   # inverter gate contacts
Y_DRAIN = N_TOP + 1.2                  # inverter outputs down to Metal4

X_TIE = 0.5          # vss stacks on the ring's left bar
X_VDD = 2.5          # vdd line, Metal4
# The first slice sits 5.5 um right of the vdd line. At 1.5 um, extraction gave gip 6.5 aF (2%)
# less wiring capacitance than gin, gqp and gqn, at 3.5 um 0.3 aF more; at 5.5 um all four have
# 313.4 aF. Magic's side halo is 8 um.
X0 = 8.0


def strip(index):
    return STRIP_X + PITCH * index


class Layout:
    def __init__(self, output):
        self.block = Block("ormira_side", output)
        b = self.block
        self.pmos = b.device("pmos", **PMOS)
        self.nmos = b.device("nmos", **NMOS)
        self.poly_contact = b.via("poly_m1", 1, 1)
        self.m12 = b.via("m1_m2", 1, 1)
        self.m23 = b.via("m2_m3", 1, 1)
        self.m34 = b.via("m3_m4", 1, 1)

    # STACKS, with their Metal2 and Metal3 pads grown to the minimum area
    def stack(self, kind, x, y):
        b = self.block
        layers = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4"}
        bottom, top = kind.split("_")
        b.place(b.device("via_stack", b_layer=layers[bottom], t_layer=layers[top], vn_columns=1, vn_rows=1), x, y)
        pads = {"m1_m3": [METAL2], "m1_m4": [METAL2, METAL3], "m2_m4": [METAL3]}[kind]
        for layer in pads:
            b.box(layer, x - 0.145, y - 0.26, x + 0.145, y + 0.26)

    # ONE TRANSMISSION GATE, PMOS origin at x
    def gate(self, x, source, letter):
        b = self.block
        b.place(self.pmos, x, P_BOTTOM)
        nx = x + N_X
        b.place(self.nmos, nx, N_BOTTOM)

        # PMOS: input strips (even) down to a Metal1 bar, output strips (odd) on the strap
        bar = (P_BOTTOM - 0.7, P_BOTTOM - 0.3)
        b.box(METAL1, x + strip(0) - 0.08, bar[0], x + strip(P_FINGERS) + 0.08, bar[1])
        for i in range(0, P_FINGERS + 1, 2):
            b.vwire(METAL1, x + strip(i), bar[0], P_BOTTOM + 0.1, 0.16)
        for i in range(1, P_FINGERS, 2):
            b.place(self.m12, x + strip(i), P_BOTTOM + STRAP)
        b.hwire(METAL2, x + strip(1) - 0.145, x + strip(P_FINGERS - 1) + 0.145, P_BOTTOM + STRAP, TRACK)

        # NMOS: input strips up to a bar that reaches the link, the middle strip up on Metal2
        nbar = (N_TOP + 0.3, N_TOP + 0.7)
        b.box(METAL1, nx + strip(0) - 0.08, nbar[0], x + LINK_X + 0.13, nbar[1])
        for i in (0, N_FINGERS):
            b.vwire(METAL1, nx + strip(i), N_TOP - 0.1, nbar[1], 0.16)
        riser = nx + strip(1)
        b.place(self.m12, riser, N_TOP - 0.3)
        b.vwire(METAL2, riser, N_TOP - 0.4, P_BOTTOM + STRAP, 0.26)

        # input link and its stack onto the input's track
        b.vwire(METAL1, x + LINK_X, nbar[0], bar[1], 0.26)
        self.stack("m1_m3", x + LINK_X, Y_INPUT[INPUTS.index(source)])

        # PMOS gates: poly bar above the row, Metal2 riser to its track
        first, last = x + GATE_X - 0.065, x + GATE_X + PITCH * (P_FINGERS - 1) + 0.065
        poly = P_TOP + 0.18
        b.box(GATPOLY, first, poly, last, poly + 0.4)
        for k in range(P_FINGERS):
            b.place(self.poly_contact, x + GATE_X + PITCH * k, poly + 0.2)
        b.hwire(METAL1, first - 0.065, last + 0.065, poly + 0.2, 0.3)
        centre = x + strip(P_FINGERS // 2)
        track = Y_PA if letter == "a" else Y_PB
        b.place(self.m12, centre, poly + 0.2)
        b.vwire(METAL2, centre, poly + 0.1, track + 0.1, 0.26)
        b.place(self.m23, centre, track)

        # NMOS gates: poly bar under the row, Metal2 riser down to its track
        first, last = nx + GATE_X - 0.065, nx + GATE_X + PITCH * (N_FINGERS - 1) + 0.065
        poly = N_BOTTOM - 0.18
        b.box(GATPOLY, first, poly - 0.4, last, poly)
        for k in range(N_FINGERS):
            b.place(self.poly_contact, nx + GATE_X + PITCH * k, poly - 0.2)
        b.hwire(METAL1, first - 0.065, last + 0.065, poly - 0.2, 0.3)
        track = Y_NA if letter == "a" else Y_NB
        b.place(self.m12, riser, poly - 0.2)
        b.vwire(METAL2, riser, track - 0.1, poly - 0.1, 0.26)
        b.place(self.m23, riser, track)

    def inverter(self, x, pw, nw):
        """An inverter with its poly straight through the channel; returns (drain x, gate contact x)."""
        b = self.block
        nh = float(nw.rstrip("u"))
        ph = float(pw.rstrip("u"))
        b.place(b.device("pmos", w=pw, l="0.13u", ng=1), x, P_BOTTOM)
        b.place(b.device("nmos", w=nw, l="0.13u", ng=1), x, N_TOP - nh)
        gate = x + GATE_X
        b.box(GATPOLY, gate - 0.065, N_TOP + 0.1, gate + 0.065, P_BOTTOM - 0.1)
        b.box(GATPOLY, gate - 0.065, Y_GATE - 0.2, x + 1.2, Y_GATE + 0.2)
        b.place(self.poly_contact, x + 1.0, Y_GATE)
        # drain through the channel, sources out to the ties
        b.vwire(METAL1, x + strip(0), N_TOP - 0.1, P_BOTTOM + 0.1, 0.16)
        b.vwire(METAL1, x + strip(1), RING - 0.2, N_TOP - nh + 0.1, 0.16)
        b.vwire(METAL1, x + strip(1), P_BOTTOM + ph - 0.1, Y_NTAP + 0.2, 0.16)
        return x + strip(0), x + 1.0

    def build(self):
        b = self.block
        last_slice = X0 + SLICE_PITCH * (len(SLICES) - 1) + 2 * P_WIDTH + GAP_AB
        half_end = X0 + SLICE_PITCH * 2 - GAP_SLICE / 2

        # SLICES
        outputs = []
        for index, (output, sources) in enumerate(SLICES):
            a = X0 + SLICE_PITCH * index
            bx = a + P_WIDTH + GAP_AB
            self.gate(a, sources[0], "a")
            self.gate(bx, sources[1], "b")
            # A's strap to B's, and the output line up to the top edge
            b.hwire(METAL2, a + strip(P_FINGERS - 1), bx + strip(1), P_BOTTOM + STRAP, TRACK)
            line = a + P_WIDTH + GAP_AB / 2
            self.stack("m2_m4", line, P_BOTTOM + STRAP)
            b.vwire(METAL4, line, P_BOTTOM + STRAP - 0.1, HEIGHT, TRACK)
            outputs.append((output, line))

        # INPUT TRACKS, from their pins at the left edge across every slice
        for net, y in zip(INPUTS, Y_INPUT):
            b.hwire(METAL3, 0.0, last_slice + 0.5, y, TRACK)
            b.pin(METAL3, net, 0.0, y - TRACK / 2, RING, y + TRACK / 2)

        # INVERTERS
        drains = {}
        for net, pw, nw, dx in INVERTERS:
            drains[net] = self.inverter(last_slice + dx, pw, nw)
        (st_drain, st_gate), (sb_drain, sb_gate) = drains["sidet"], drains["sideb"]
        # sideb into the second inverter's gate, side from the right edge into the first
        b.hwire(METAL1, st_gate - 0.13, sb_drain + 0.08, Y_GATE, 0.2)
        width = sb_gate + 1.4 + RING
        b.place(self.m12, sb_gate, Y_GATE)
        b.box(METAL1, sb_gate - 0.145, Y_GATE - 0.2, sb_gate + 0.145, Y_GATE + 0.2)  # minimum area
        b.hwire(METAL2, sb_gate - 0.145, width, Y_GATE, TRACK)
        b.pin(METAL2, "side", width - RING, Y_GATE - TRACK / 2, width, Y_GATE + TRACK / 2)

        # GATE TRACKS: the I half on the supplies at the left, the Q half on the inverters
        tracks = {"pa": Y_PA, "pb": Y_PB, "na": Y_NA, "nb": Y_NB}
        ends = {"vss": X_TIE, "vdd": X_VDD, "sidet": st_drain, "sideb": sb_drain}
        for key, y in tracks.items():
            net = GATES["i"][key]
            b.hwire(METAL3, ends[net] - 0.15, half_end - 0.5, y, TRACK)
            net = GATES["q"][key]
            b.hwire(METAL3, half_end + 0.5, ends[net] + 0.15, y, TRACK)
            if net in ("sidet", "sideb"):
                b.place(self.m34, ends[net], y)
            if GATES["i"][key] == "vss":
                self.stack("m1_m3", X_TIE, y)
            else:
                b.place(self.m34, X_VDD, y)
        for net in ("sidet", "sideb"):
            x = drains[net][0]
            ys = [y for key, y in tracks.items() if GATES["q"][key] == net]
            self.stack("m1_m4", x, Y_DRAIN)
            b.vwire(METAL4, x, min(ys) - 0.15, max(ys) + 0.15, TRACK)

        # WELL AND ITS TIE, vdd line to the top edge
        right = last_slice + INVERTERS[-1][3] + 1.6
        b.box(NWELL, X_VDD - 0.8, P_BOTTOM - 0.31, right, NWELL_TOP)
        b.place(b.device("ntap1", w=f"{right - X_VDD + 0.1:.2f}u", l="1u"), X_VDD - 0.5, Y_NTAP)
        self.stack("m1_m4", X_VDD, Y_NTAP + 0.5)
        b.vwire(METAL4, X_VDD, Y_NA - 0.15, HEIGHT, TRACK)

        # TIE RING AND PORTS
        b.tie_ring(0.0, 0.0, width, HEIGHT, RING)
        b.pin(METAL1, "vss", RING + 0.5, 0.1, RING + 2.5, RING - 0.1)
        b.pin(METAL4, "vdd", X_VDD - TRACK / 2, HEIGHT - RING, X_VDD + TRACK / 2, HEIGHT)
        for net, x in outputs:
            b.pin(METAL4, net, x - TRACK / 2, HEIGHT - RING, x + TRACK / 2, HEIGHT)

        # the gates and their wiring
        b.no_fill(RING + 0.3, RING + 0.3, width - RING - 0.3, HEIGHT - RING - 0.3)
        b.boundary()
        b.write()


def build(output):
    Layout(output).build()


if __name__ == "__main__":
    main(build, "Draw the Ormira side-select switch from the kit's PCells.")
