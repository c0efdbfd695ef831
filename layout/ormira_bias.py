#!/usr/bin/env python3
from kit import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1,
                 Block, main)

# NMOS ROW (left to right): name, pcell parameters, drain, gate, source
# The 1:4 pair sits in the middle of the matched group, xm2a-d two on each side of xm1,
# with a half-width dummy at each end.
DUMMY = ("10u", "2u", 1)
NMOS_ROW = [
    ("xfoot", ("10u", "0.13u", 1), "foot", "enb", "vss"),
    ("xc2", ("10u", "1u", 2), "pgate", "ncasc", "drain2"),
    ("dummy_left", DUMMY, "vss", "vss", "vss"),
    ("xm2a", ("20u", "2u", 2), "drain2", "ngate", "source"),
    ("xm2b", ("20u", "2u", 2), "drain2", "ngate", "source"),
    ("xm1", ("20u", "2u", 2), "ngate", "ngate", "vss"),
    ("xm2c", ("20u", "2u", 2), "drain2", "ngate", "source"),
    ("xm2d", ("20u", "2u", 2), "drain2", "ngate", "source"),
    ("dummy_right", DUMMY, "vss", "vss", "vss"),
    ("xc1", ("10u", "1u", 2), "ncasc", "ncasc", "ngate"),
    ("xsuk", ("0.3u", "1u", 1), "pgate", "sense", "ngate"),
    ("xsun", ("20u", "2u", 2), "sense", "ngate", "vss"),
    ("xsuo", ("0.3u", "0.13u", 1), "sense", "pd", "vss"),
    ("xoffn", ("1u", "0.13u", 1), "ngate", "pd", "vss"),
    ("xmis", ("16u", "2u", 2), "isum", "ngate", "sinkfoot"),
    ("xmisfoot", ("2u", "0.13u", 1), "sinkfoot", "enb", "vss"),
    ("xmnb", ("7.2u", "4u", 1), "nbias", "nbias", "vss"),
    ("xnboff", ("1u", "0.13u", 1), "nbias", "pd", "vss"),
    ("xdoff", ("0.5u", "0.13u", 1), "detect", "pd", "vss"),
    ("xran", ("0.3u", "1u", 1), "ready_n", "detect", "vss"),
    ("xrbn", ("0.5u", "0.13u", 1), "ready", "ready_n", "vss"),
    ("xi1n", ("0.3u", "0.13u", 1), "en_n", "en", "vss"),
    ("xi2n", ("0.6u", "0.13u", 1), "enb", "en_n", "vss"),
    ("xi3n", ("2u", "0.13u", 1), "pd", "enb", "vss"),
]
MATCHED = ("dummy_left", "dummy_right")

# PMOS ROW (left to right), in one NWell, turned over so that its terminals face the channel
PMOS_ROW = [
    ("xoffp", ("1u", "0.13u", 1), "pgate", "enb", "vdd"),
    ("xp3", ("8u", "2u", 2), "nbias", "pgate", "vdd"),
    ("xp2", ("8u", "2u", 2), "pgate", "pgate", "vdd"),
    ("xp1", ("8u", "2u", 2), "ncasc", "pgate", "vdd"),
    ("xp5", ("0.5u", "2u", 1), "detect", "pgate", "vdd"),
    ("xsupb", ("0.15u", "10u", 1), "pullup", "pd", "vdd"),
    ("xsupa", ("0.15u", "10u", 1), "sense", "pd", "pullup"),
    ("xvsw", ("2u", "0.13u", 1), "top", "pd", "vdd"),
    ("xrap", ("0.5u", "1u", 1), "ready_n", "detect", "vdd"),
    ("xrbp", ("1u", "0.13u", 1), "ready", "ready_n", "vdd"),
    ("xi1p", ("0.6u", "0.13u", 1), "en_n", "en", "vdd"),
    ("xi2p", ("1.2u", "0.13u", 1), "enb", "en_n", "vdd"),
    ("xi3p", ("4u", "0.13u", 1), "pd", "enb", "vdd"),
]

PORTS = ["en", "nbias", "isum", "vocm", "pd", "ready", "vdd", "vss"]

# PLACEMENT
ROW_START = 6.0
DEVICE_GAP = 1.0     # active to active, room for the next gate contact
GATE_X = -0.55       # gate contact, left of the device's active
TIE = 1.0            # substrate and well tie strips
TIE_GAP = 0.8        # device active to its tie strip

# CHANNEL
TRACK = 0.3
TRACK_PITCH = 0.8
TRACK_END = 0.3      # beyond the outermost tap
TRACK_GAP = 0.6      # between two nets in one track
RISER = 0.2
RISER_PITCH = 0.6

# RESISTORS
RING = 1.0
RING_LEFT = 2.0
VOCM_UNIT = ("1u", "27u")
LEAK_UNIT = ("0.5u", "90u")
BANK_LEFT = 3.4      # ring inside to the first body
ROW_MARGIN = 0.9     # ring inside to the outer bodies
BODY_GAP = 0.9       # SalBlock spacing between neighbouring bodies
RING_SPACE = 1.4     # between rings
VSS_COLUMN = -0.5    # trunk columns, from the ring inside
SOURCE_COLUMN = 0.8
DETECT_COLUMN = 1.8
VOCM_COLUMN = 1.0
XRS_GAP = 1.2        # xrs to the leak string


def microns(text):
    return float(text.rstrip("u"))


class Layout:
    def __init__(self, output):
        self.block = Block("ormira_bias", output)
        self.risers = []     # (net, x, y0, y1)
        self.taps = {}       # net: [(x, row, local y)], row "n", "p" or "t" for a Metal4 trunk

    # DEVICES
    def mos(self, kind, size):
        width, length, fingers = size
        cell = self.block.device(kind, w=width, l=length, ng=fingers)
        metal = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3),
                         round(p.bounding_box()[0][1], 3), round(p.bounding_box()[1][1], 3))
                        for p in cell.polygons if (p.layer, p.datatype) == METAL1})
        poly = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY]
        active = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
        return {
            "cell": cell,
            "stripes": [((x0 + x1) / 2, y0, y1) for x0, x1, y0, y1 in metal],
            "poly_top": max(box[1][1] for box in poly),
            "poly_right": max(box[1][0] for box in poly),
            "width": max(box[1][0] for box in active),
            "top": max(box[1][1] for box in active),
        }

    def row(self, kind, devices, y0, flip, tie_net):
        """Devices in a row from local y = 0, turned over when flip, with their tie strip below."""
        sign = -1 if flip else 1
        place = {"y0": y0, "sign": sign, "devices": []}
        x = ROW_START
        for name, size, drain, gate, source in devices:
            shape = self.mos(kind, size)
            place["devices"].append((name, x, shape, drain, gate, source))
            x += shape["width"] + DEVICE_GAP
        place["end"] = x - DEVICE_GAP
        place["top"] = max(shape["poly_top"] for _, _, shape, *_ in place["devices"]) + 0.75
        place["tie_net"] = tie_net
        place["kind"] = kind
        return place

    def collect(self, place, label):
        """Taps of a row into the channel, in the row's own y."""
        taps = []
        for name, x, shape, drain, gate, source in place["devices"]:
            nets = [source if index % 2 == 0 else drain for index in range(len(shape["stripes"]))]
            for (sx, _, top), net in zip(shape["stripes"], nets):
                if net != place["tie_net"]:
                    taps.append((net, x + sx, top - 0.15))
            taps.append((gate, x + GATE_X, shape["poly_top"] + 0.6))
        taps.append((place["tie_net"], ROW_START - 1.3, -TIE_GAP - TIE / 2))
        for net, x, y in taps:
            self.taps.setdefault(net, []).append((x, label, y))

    def draw_row(self, place):
        block = self.block
        y0, sign = place["y0"], place["sign"]

        def gy(y):
            return y0 + sign * y

        def box(layer, x0, ya, x1, yb):
            block.box(layer, x0, gy(ya), x1, gy(yb))

        for name, x, shape, drain, gate, source in place["devices"]:
            block.place(shape["cell"], x, y0, mirror=sign < 0)
            nets = [source if index % 2 == 0 else drain for index in range(len(shape["stripes"]))]
            for (sx, bottom, top), net in zip(shape["stripes"], nets):
                if net == place["tie_net"]:
                    box(METAL1, x + sx - 0.08, -TIE_GAP - 0.2, x + sx + 0.08, bottom + 0.1)
                else:
                    block.place(block.via("m1_m2", 1, 1), x + sx, gy(top - 0.15))
                    if top - bottom < 0.6:
                        box(METAL1, x + sx - 0.13, top - 0.45, x + sx + 0.13, top)

            # gate: poly bar over the fingers' ends, contact left of the active
            top = shape["poly_top"]
            box(GATPOLY, x - 0.7, top, x + shape["poly_right"], top + 0.4)
            block.place(block.via("poly_m1", 1, 1), x + GATE_X, gy(top + 0.2))
            box(METAL1, x + GATE_X - 0.13, top + 0.12, x + GATE_X + 0.13, top + 0.75)
            block.place(block.via("m1_m2", 1, 1), x + GATE_X, gy(top + 0.6))

        # tie strip under the row
        left, right = ROW_START - 2.0, place["end"] + 0.5
        tie = block.device("ptap1" if place["tie_net"] == "vss" else "ntap1", w=f"{right - left:.2f}u", l=f"{TIE}u")
        block.place(tie, left, gy(-TIE_GAP - TIE) if sign > 0 else gy(-TIE_GAP))
        block.place(block.via("m1_m2", 1, 1), ROW_START - 1.3, gy(-TIE_GAP - TIE / 2))
        if place["kind"] == "pmos":
            top = max(shape["top"] for _, _, shape, *_ in place["devices"])
            box(NWELL, left - 0.5, -TIE_GAP - TIE - 0.3, right + 0.5, top + 0.31)

    # CHANNEL
    def assign_tracks(self):
        """Nets into tracks, packed, each net above every net whose NMOS riser meets one of its PMOS risers."""
        below = {net: set() for net in self.taps}
        for net, taps in self.taps.items():
            for other, others in self.taps.items():
                if other != net and any(row == "p" and orow == "n" and abs(x - ox) < RISER_PITCH
                                        for x, row, _ in taps for ox, orow, _ in others):
                    below[net].add(other)

        # topological order, NMOS-heavy nets first
        share = {net: sum(row == "p" for _, row, _ in taps) / len(taps) for net, taps in self.taps.items()}
        order, waiting = [], set(self.taps)
        while waiting:
            ready = [net for net in waiting if not below[net] & waiting]
            if not ready:
                raise SystemExit(f"error: riser order has a loop among {sorted(waiting)}")
            net = min(ready, key=lambda name: (share[name], name))
            order.append(net)
            waiting.remove(net)

        spans, tracks = {}, {}
        for net in order:
            xs = [x for x, _, _ in self.taps[net]]
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            if net in PORTS:
                low = 0.0
            track = max((tracks[other] + 1 for other in below[net]), default=0)
            while any(tracks[other] == track and low < o1 + TRACK_GAP and o0 < high + TRACK_GAP
                      for other, (o0, o1) in spans.items()):
                track += 1
            spans[net], tracks[net] = (low, high), track
        self.spans, self.tracks = spans, tracks
        return max(tracks.values()) + 1

    def draw_channel(self, bottom, rows):
        block = self.block
        self.track_y = {net: bottom + TRACK_PITCH * (0.5 + track) for net, track in self.tracks.items()}
        for net, (low, high) in self.spans.items():
            block.hwire(METAL3, low, high, self.track_y[net], TRACK)
            if net in PORTS:
                block.pin(METAL3, net, 0.0, self.track_y[net] - TRACK / 2, 0.8, self.track_y[net] + TRACK / 2)
        for net, taps in self.taps.items():
            y = self.track_y[net]
            last = None
            for x, row, local in sorted(taps, key=lambda tap: tap[0]):
                if row == "t":
                    block.place(block.via("m3_m4", 1, 1), x, y)
                    continue
                # risers of one net closer than a via pitch share the first one's via
                if last is not None and x - last < 0.5:
                    block.hwire(METAL2, last - 0.1, x + 0.1, y, RISER)
                else:
                    block.place(block.via("m2_m3", 1, 1), x, y)
                    last = x
                place = rows[row]
                start = place["y0"] + place["sign"] * local
                block.vwire(METAL2, x, start, y, RISER)
                self.risers.append((net, x, min(start, y), max(start, y)))
        for index, (net, x, y0, y1) in enumerate(self.risers):
            for other, ox, o0, o1 in self.risers[index + 1:]:
                if net != other and abs(x - ox) < RISER_PITCH - 0.01 and y0 < o1 + 0.3 and o0 < y1 + 0.3:
                    raise SystemExit(f"error: risers of {net} and {other} meet at x = {x:.2f}")

    # RESISTORS
    def resistor(self, pcell, unit, x, y):
        """A straight resistor along x, body from x to x + l and from y to y + w; returns its pins' centres."""
        width, length = microns(unit[0]), microns(unit[1])
        cell = self.block.device(pcell, w=unit[0], l=unit[1], b=0)
        self.block.place(cell, x + length, y, rotation=90)
        return (x - 0.28, y + width / 2), (x + length + 0.28, y + width / 2)

    def string(self, pcell, unit, x, y, count, pitch, first=1):
        """count units in series, bottom up, joined alternately at each end, the first joint at
        the right end (first = 1) or the left end (first = 0)."""
        width = microns(unit[0])
        pins = [self.resistor(pcell, unit, x, y + pitch * index) for index in range(count)]
        for index in range(count - 1):
            side = first if index % 2 == 0 else 1 - first
            (xa, ya), (_, yb) = pins[index][side], pins[index + 1][side]
            self.block.box(METAL1, xa - 0.13, ya - width / 2 + 0.02, xa + 0.13, yb + width / 2 - 0.02)
        return pins

    def landing(self, pin, x):
        """A resistor pin out along Metal1 to a Metal1 to Metal4 stack at x."""
        (px, py) = pin
        self.block.box(METAL1, min(px, x) - 0.15, py - 0.13, max(px, x) + 0.15, py + 0.13)
        self.stack(x, py)
        return py

    def stack(self, x, y):
        """Metal1 to Metal4, with its Metal2 and Metal3 pads grown to the minimum area."""
        self.block.place(self.block.via("m1_m4", 1, 1), x, y)
        for layer in (METAL2, METAL3):
            self.block.box(layer, x - 0.145, y - 0.26, x + 0.145, y + 0.26)

    def to_ring(self, pin, x):
        px, py = pin
        self.block.box(METAL1, min(px, x), py - 0.13, max(px, x) + 0.13, py + 0.13)

    def build(self):
        block = self.block

        # ROWS AND CHANNEL
        nrow = self.row("nmos", NMOS_ROW, 0.0, False, "vss")
        prow = self.row("pmos", PMOS_ROW, 0.0, True, "vdd")
        self.collect(nrow, "n")
        self.collect(prow, "p")

        ring_in = RING_LEFT + RING
        ring_right = ring_in + BANK_LEFT + 90.0 + 2.6
        body_x = ring_in + BANK_LEFT
        trunks = {"vss": ring_in + VSS_COLUMN, "source": ring_in + SOURCE_COLUMN, "detect": ring_in + DETECT_COLUMN,
                  "foot": body_x + 42.0 + 1.5, "top": ring_right - 1.3}
        for net, x in trunks.items():
            self.taps.setdefault(net, []).append((x, "t", None))

        count = self.assign_tracks()
        channel_bottom = nrow["top"] + 0.4
        channel_top = channel_bottom + TRACK_PITCH * count + 0.2
        prow["y0"] = channel_top + prow["top"] + 0.4
        self.draw_row(nrow)
        self.draw_row(prow)
        self.draw_channel(channel_bottom, {"n": nrow, "p": prow})
        mos_top = prow["y0"] + TIE_GAP + TIE + 0.3

        # READY LEAK AND XRS
        # xrs lies under the leak string. xrd1 takes detect at its left end, and xrd8 ends on
        # vss at the left.
        ring_b = mos_top + 1.5
        inside = ring_b + RING
        xrs_y = inside + ROW_MARGIN
        xrs = self.resistor("rppd", ("2u", "42u"), body_x, xrs_y)
        source_y = self.landing(xrs[0], trunks["source"])
        foot_y = self.landing(xrs[1], trunks["foot"])
        pitch = microns(LEAK_UNIT[0]) + BODY_GAP
        leak_y = xrs_y + 2.0 + XRS_GAP
        leak = self.string("rhigh", LEAK_UNIT, body_x, leak_y, 8, pitch)
        ring_b_top = leak_y + 7 * pitch + microns(LEAK_UNIT[0]) + ROW_MARGIN + RING
        block.tie_ring(RING_LEFT, ring_b, ring_right + RING, ring_b_top, RING)
        self.to_ring(leak[7][0], ring_in - 0.2)
        self.landing(leak[0][0], trunks["detect"])

        # CAPACITORS
        # The top plate of xcd comes down on a TopMetal1 tab to a stack onto the detect trunk,
        # and that of xcv reaches right to the vocm joint of the divider. The bottom plates
        # reach over the ring's left and bottom bars.
        ring_c = ring_b_top + RING_SPACE
        inside = ring_c + RING
        cd_x, cap_y = ring_in + 0.2, inside + 2.6
        cv_x = cd_x + 33.0 + 2.2
        ring_c_right = cv_x + 20.0 + 0.6 + 0.8
        ring_c_top = cap_y + 33.0 + 0.6 + 0.8 + RING
        block.tie_ring(RING_LEFT, ring_c, ring_c_right + RING, ring_c_top, RING)
        block.place(block.device("cmim", w="33u", l="33u"), cd_x, cap_y)
        block.place(block.device("cmim", w="20u", l="20u"), cv_x, cap_y)
        top_via = block.device("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                               vt1_columns=1, vt1_rows=1)
        tab_y = cap_y - 0.6 - 1.3
        x = trunks["detect"]
        block.box(TOPMETAL1, x - 0.82, tab_y - 0.82, x + 0.82, cap_y + 1.0)
        block.place(top_via, x, tab_y)
        bottom_via = block.via("m1_m5", 2, 2)
        block.place(bottom_via, ring_in - 0.5, cap_y + 16.5)
        block.box(METAL5, ring_in - 0.85, cap_y + 15.0, cd_x, cap_y + 18.0)
        x = cv_x + 10.0
        block.place(bottom_via, x, ring_c + 0.5)
        block.box(METAL5, x - 1.0, ring_c + 0.15, x + 1.0, cap_y)

        # VOCM DIVIDER
        # Beside the capacitors, rows bottom up: dummy, xrv1 to xrv8, dummy. xrv1 takes top at
        # its right end and xrv8 ends on vss at the right, so vocm is the left-hand joint of
        # xrv5 and xrv6, next to xcv.
        ring_a_left = ring_c_right + RING + RING_SPACE
        divider_in = ring_a_left + RING
        divider_x = divider_in + BANK_LEFT
        inside = ring_c + RING
        pitch = microns(VOCM_UNIT[0]) + BODY_GAP
        low = self.resistor("rhigh", VOCM_UNIT, divider_x, inside + ROW_MARGIN)
        pins = self.string("rhigh", VOCM_UNIT, divider_x, inside + ROW_MARGIN + pitch, 8, pitch, first=0)
        high = self.resistor("rhigh", VOCM_UNIT, divider_x, inside + ROW_MARGIN + 9 * pitch)
        ring_a_top = inside + 2 * ROW_MARGIN + 9 * pitch + microns(VOCM_UNIT[0]) + RING
        block.tie_ring(ring_a_left, ring_c, ring_right + RING, ring_a_top, RING)
        for pin in (low[0], high[0]):
            self.to_ring(pin, divider_in - 0.2)
        self.to_ring(pins[7][1], ring_right + 0.2)
        block.box(METAL1, low[1][0] - 0.13, inside - 0.2, low[1][0] + 0.13, low[1][1])
        block.box(METAL1, high[1][0] - 0.13, high[1][1], high[1][0] + 0.13, ring_a_top - RING + 0.2)
        top_y = self.landing(pins[0][1], trunks["top"])
        block.box(METAL1, ring_c_right + 0.5, ring_c + 2.5, divider_in - 0.5, ring_c + 3.1)
        block.no_fill(ring_a_left, ring_c, ring_right + RING, ring_a_top)

        # vocm joint: up to the xcv tab, and on Metal4 to its pin at the top edge
        joint = (pins[4][0][0], (pins[4][0][1] + pins[5][0][1]) / 2)
        vocm_x = divider_in + VOCM_COLUMN
        self.landing(joint, vocm_x)
        block.place(top_via, vocm_x, joint[1])
        block.box(TOPMETAL1, cv_x + 18.0, joint[1] - 0.82, vocm_x + 0.82, joint[1] + 0.82)
        block.vwire(METAL4, vocm_x, joint[1], ring_c_top, 0.3)
        block.pin(METAL4, "vocm", vocm_x - 0.15, ring_c_top - 0.8, vocm_x + 0.15, ring_c_top)

        # TRUNKS
        self.stack(trunks["vss"], ring_b + RING / 2)
        spans = {
            "vss": (self.track_y["vss"], cap_y + 16.5),
            "top": (self.track_y["top"], top_y),
            "detect": (self.track_y["detect"], tab_y),
            "source": (self.track_y["source"], source_y),
            "foot": (self.track_y["foot"], foot_y),
        }
        for net, (y0, y1) in spans.items():
            block.vwire(METAL4, trunks[net], y0 - 0.15, y1 + 0.15, 0.3)

        # MATCHED PAIR
        names = [name for name, *_ in nrow["devices"]]
        first = nrow["devices"][names.index(MATCHED[0])]
        last = nrow["devices"][names.index(MATCHED[1])]
        block.no_fill(first[1] - 1.0, -TIE_GAP - TIE, last[1] + last[2]["width"] + 0.5, nrow["top"])

        block.boundary()
        block.write()


def build(output):
    Layout(output).build()


if __name__ == "__main__":
    main(build, "Draw the Ormira bias cell from the kit's PCells.")
