#!/usr/bin/env python3
import gdstk

from kit import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, GATPOLY, NWELL, Block,
                 main)

# BRANCHES
# A stage capacitor of branch b has its bottom plate on the stage input of the next branch.
BRANCHES = ["ip", "qp", "in", "qn"]
MINUS_OF = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}

# STAGES
STAGES = [
    {"unit": 43.9, "input": "{b}", "node": "s1{b}", "mid": "s1{b}_m"},
    {"unit": 36.9, "input": "s1{b}", "node": "s2{b}", "mid": "s2{b}_m"},
    {"unit": 31.05, "input": "s2{b}", "node": "o{b}", "mid": "o{b}_m"},
]

# CAPACITOR ARRAY
# Active units, top row first (F fixed half, S switched half). Each row and column holds
# every branch once, the fixed halves fill the upper-left and lower-right quadrants, and
# each branch's fixed pair and switched pair are point-symmetric about the centre. A unit's
# two tracks take the index of its row, so every branch gets one strap of each length.
ARRAY = [
    "ipF inF qnS qpS",
    "qnF qpF ipS inS",
    "inS ipS qpF qnF",
    "qpS qnS inF ipF",
]
ROW_GAP = 4.0        # room for a TopMetal1 shield between top plates
CHANNEL = 12.5       # right of each column: four track pairs between five shields
TRACK = 0.6          # plus on Metal4, minus on Metal2 under it
SHIELD = 0.5         # Metal4 and Metal2, on vss
FIRST_TRACK = 3.0    # keeps the plus via's TopMetal1 pad clear of the top plates
TRACK_PITCH = 2.3
PLUS_AT = 0.3        # strap heights, share of the plate: the plus track ends below the minus tab
MINUS_AT = 0.7
STRIP = 5.0          # dummy MIM strip at the array's edge, at the units' own gap
FRAME = 1.5          # Metal5 ring on vss around the strips
FRAME_GAP = 2.0
RING = 1.0           # substrate ties
RING_GAP = 1.0

# SPINE
# Metal3 lines under the arrays, top first, with a vss shield between every two. A minus
# track from an array comes down to a stage input, and a riser from the tier goes up to a
# node, a mid node or a supply, so the inputs of later stages lie lower: a riser then never
# reaches past a track of the same stage. The three stages' mid nodes share rows.
GROUPS = ["{b}", "s1{b}", "s2{b}", "o{b}"]
MID_GROUPS = ["s1{b}_m", "s2{b}_m", "o{b}_m"]
SPINE_ROWS = ([group.format(b=b) for group in GROUPS for b in BRANCHES] + [f"mid_{b}" for b in BRANCHES]
              + ["range_a", "range_b", "vdd", "vss"])
SPINE_PITCH = 1.8
SPINE_LINE = 0.6
SPINE_SHIELD = 0.4
SPINE_LIFT = 3.0     # spine top to the array's tie ring
TIER_DROP = 5.0      # spine bottom to the resistor and switch tier
RISER = 0.6          # Metal2, from the tier up to the spine
RISER_PITCH = 1.5
STAGE_GAP = 2.0

# RESISTOR BANK (top row first)
RESISTOR_ROWS = ["dummy"] + BRANCHES + ["dummy"]
RESISTOR_PITCH = 5.0
SWITCH_PITCH = 22.0
SHIFT_STEP = 0.5     # a tier moves right by this until its risers clear the minus tracks
SHIFT_TRIES = 40

PORTS_LEFT = ["ip", "in", "qp", "qn", "range_b", "vdd", "vss"]
PORTS_RIGHT = ["oip", "oin", "oqp", "oqn"]


def group_of(net):
    for group in GROUPS + MID_GROUPS:
        for branch in BRANCHES:
            if net == group.format(b=branch):
                return group, branch
    return None, None


def spine_row(net):
    group, branch = group_of(net)
    return f"mid_{branch}" if group in MID_GROUPS else net


class Core:
    def __init__(self, output):
        self.block = Block("ormira_ppf", output)
        self.taps = {}
        self.verticals = []  # Metal2 runs into the spine: (x, y0, y1, net)

    def via(self, kind, x, y, columns=2, rows=2):
        self.block.place(self.block.via(kind, columns, rows), x, y)

    def line(self, net, x):
        """Spine line y of a net, noting a connection at x."""
        self.taps.setdefault(net, []).append(x)
        return self.line_y[spine_row(net)]

    def riser(self, net, x, y):
        """Metal2 from a Metal1 point up to the net's spine line."""
        top = self.line(net, x)
        self.via("m1_m2", x, y)
        self.block.vwire(METAL2, x, y, top, RISER)
        self.via("m2_m3", x, top)
        self.verticals.append((x, y, top, net))

    # CAPACITOR ARRAY OF ONE STAGE
    def array(self, number, stage, x_left):
        block = self.block
        unit = stage["unit"]
        plate = unit + 1.2  # Metal5 bottom plate, 0.6 um around the MIM
        cap = block.device("cmim", w=f"{unit}u", l=f"{unit}u")
        edge = RING + RING_GAP + FRAME + FRAME_GAP + STRIP + 1.2 + ROW_GAP
        column_x = [x_left + edge + (plate + CHANNEL) * column for column in range(4)]
        row_y = [self.array_bottom + edge + (plate + ROW_GAP) * row for row in range(4)]
        inner = (column_x[0] - ROW_GAP - STRIP - 1.2 - FRAME_GAP, row_y[0] - ROW_GAP - STRIP - 1.2 - FRAME_GAP,
                 column_x[3] + plate + CHANNEL + FRAME_GAP, row_y[3] + plate + ROW_GAP + STRIP + 1.2 + FRAME_GAP)
        frame = (inner[0] - FRAME, inner[1] - FRAME, inner[2] + FRAME, inner[3] + FRAME)
        ring = (frame[0] - RING_GAP - RING, frame[1] - RING_GAP - RING,
                frame[2] + RING_GAP + RING, frame[3] + RING_GAP + RING)

        # active units
        for table_row, text in enumerate(ARRAY):
            row = 3 - table_row
            for column, entry in enumerate(text.split()):
                branch, half = entry[:-1], entry[-1]
                x0, y0 = column_x[column], row_y[row]
                x1 = x0 + plate
                block.place(cap, x0 + 0.6, y0 + 0.6)
                track_x = x1 + FIRST_TRACK + TRACK_PITCH * table_row
                plus = stage["node" if half == "F" else "mid"].format(b=branch)
                minus = stage["input"].format(b=MINUS_OF[branch])

                # top plate up to a TopMetal2 strap and down to its Metal4 track
                strap_y = y0 + PLUS_AT * plate
                self.via("tm1_tm2", x1 - 3.0, strap_y)
                self.via("tm1_tm2", track_x, strap_y)
                self.via("m4_tm1", track_x, strap_y)
                block.hwire(TOPMETAL2, x1 - 4.0, track_x + 1.0, strap_y, 2.0)
                plus_y = self.line(plus, track_x)
                block.vwire(METAL4, track_x, plus_y - 0.3, strap_y, TRACK)
                self.via("m3_m4", track_x, plus_y)

                # bottom plate out on a Metal5 tab and down to its Metal2 track
                tab_y = y0 + MINUS_AT * plate
                block.hwire(METAL5, x1 - 1.0, track_x + 0.6, tab_y, 1.2)
                self.via("m2_m5", track_x, tab_y)
                minus_y = self.line(minus, track_x)
                block.vwire(METAL2, track_x, minus_y - 0.3, tab_y, TRACK)
                self.via("m2_m3", track_x, minus_y)
                self.verticals.append((track_x, minus_y, tab_y, minus))

        # channel shields, Metal4 down through the spine to its vss line, Metal2 in the array
        vss_y = self.line_y["vss"]
        for column in range(4):
            for index in range(5):
                x = column_x[column] + plate + FIRST_TRACK + TRACK_PITCH * (index - 0.5)
                block.vwire(METAL4, x, vss_y - 0.3, frame[3] - FRAME / 2, SHIELD)
                block.vwire(METAL2, x, frame[1], frame[3] - FRAME / 2, SHIELD)
                self.via("m2_m5", x, frame[3] - FRAME / 2)
                self.via("m3_m4", x, vss_y)
                self.taps["vss"].append(x)

        # row gap shields
        for row in range(3):
            y = row_y[row] + plate + ROW_GAP / 2
            block.hwire(METAL5, frame[0], frame[2], y, 1.0)
            for x0 in column_x:
                block.hwire(TOPMETAL1, x0 + 1.5, x0 + plate - 1.5, y, 1.7)
                self.via("m5_tm1", x0 + plate / 2, y)

        # dummy strips: left of each row, below and above each column
        strips = []
        for y0 in row_y:
            strips.append(("left", column_x[0] - ROW_GAP - STRIP - 1.2, y0, STRIP + 1.2, plate))
        for x0 in column_x:
            strips.append(("below", x0, row_y[0] - ROW_GAP - STRIP - 1.2, plate, STRIP + 1.2))
            strips.append(("above", x0, row_y[3] + plate + ROW_GAP, plate, STRIP + 1.2))
        for side, x0, y0, width, height in strips:
            strip = block.device("cmim", w=f"{round(width - 1.2, 3)}u", l=f"{round(height - 1.2, 3)}u")
            block.place(strip, x0 + 0.6, y0 + 0.6)
            xc, yc = x0 + width / 2, y0 + height / 2
            self.via("tm1_tm2", xc, yc)
            if side == "left":
                frame_x = frame[0] + FRAME / 2
                block.hwire(METAL5, frame_x, x0 + 1.0, yc, 2.0)
                block.hwire(TOPMETAL2, frame_x - 1.0, xc, yc, 2.0)
                self.via("m5_tm2", frame_x, yc, columns=1, rows=1)
            else:
                frame_y = frame[1] + FRAME / 2 if side == "below" else frame[3] - FRAME / 2
                block.vwire(METAL5, xc, frame_y, y0 + (1.0 if side == "below" else height - 1.0), 2.0)
                block.vwire(TOPMETAL2, xc, frame_y, yc, 2.0)
                self.via("m5_tm2", xc, frame_y, columns=1, rows=1)

        # frame, tie ring and their joints away from the channels
        for x0, y0, x1, y1 in ((frame[0], frame[1], frame[2], inner[1]), (frame[0], inner[3], frame[2], frame[3]),
                               (frame[0], frame[1], inner[0], frame[3]), (inner[2], frame[1], frame[2], frame[3])):
            block.box(METAL5, x0, y0, x1, y1)
        block.tie_ring(*ring, width=RING)
        for x in [x0 + plate * 0.75 for x0 in column_x]:
            for y_frame, y_ring in ((frame[1], ring[1] + RING / 2), (frame[3], ring[3] - RING / 2)):
                block.vwire(METAL5, x, y_ring, y_frame, 0.7)
                self.via("m1_m5", x, y_ring)
        block.no_fill(*ring)
        return ring

    # RESISTOR BANK AND SWITCHES OF ONE STAGE
    def tier(self, stage, x_left):
        block = self.block
        rppd = block.device("rppd", w="2u", l="77u", b=0)
        x = x_left + RISER_PITCH * 4 + 1.0 + RING + RING_GAP + 1.5 + 77.43 + 0.5  # right end of the bodies
        rows_y = [self.tier_top - 5.0 - RESISTOR_PITCH * index for index in range(len(RESISTOR_ROWS))]
        ring = (x - 77.43 - 1.5 - 1.0 - RING_GAP - RING, rows_y[-1] - 1.0 - RING_GAP - RING,
                x + 1.85 + 1.0 + RING_GAP + RING, rows_y[0] + 2.0 + 1.0 + RING_GAP + RING)
        block.tie_ring(*ring, width=RING)
        block.no_fill(*ring)
        self.riser("vss", ring[0] + RING / 2, ring[3] - RING / 2)
        branch_index = 0
        for index, branch in enumerate(RESISTOR_ROWS):
            y = rows_y[index]
            block.place(rppd, x, y, rotation=90)
            if branch == "dummy":
                # both heads straight onto the ring's Metal1
                block.box(METAL1, ring[0] + 0.5, y + 0.6, x - 77.13, y + 1.4)
                block.box(METAL1, x + 0.13, y + 0.6, ring[2] - 0.5, y + 1.4)
                continue
            x_in = ring[0] - 1.0 - RISER_PITCH * branch_index
            x_out = ring[2] + 1.0 + RISER_PITCH * branch_index
            block.box(METAL1, x - 78.65, y + 0.6, x - 77.13, y + 1.4)
            block.box(METAL1, x + 0.13, y + 0.6, x + 1.85, y + 1.4)
            self.via("m1_m2", x - 78.3, y + 1.0)
            self.via("m1_m2", x + 1.5, y + 1.0)
            block.hwire(METAL2, x_in - 0.3, x - 78.3, y + 1.0, RISER)
            block.hwire(METAL2, x + 1.5, x_out + 0.3, y + 1.0, RISER)
            for net, riser_x in ((stage["input"].format(b=branch), x_in), (stage["node"].format(b=branch), x_out)):
                top = self.line(net, riser_x)
                block.vwire(METAL2, riser_x, y + 0.7, top, RISER)
                self.via("m2_m3", riser_x, top)
                self.verticals.append((riser_x, y + 1.0, top, net))
            branch_index += 1

        # switch units: nmos with its drain on the left, substrate tie, keep resistor turned over
        nmos = block.device("nmos", w="10u", l="0.13u", ng=1)
        rhigh = block.device("rhigh", w="0.5u", l="30.3u", b=19)
        ptap = block.device("ptap1", w="1u", l="1u")
        first = ring[2] + 1.0 + RISER_PITCH * 4 + 2.0
        for index, branch in enumerate(BRANCHES):
            sx, sy = first + SWITCH_PITCH * index, self.tier_top - 13.5
            node, mid = stage["node"].format(b=branch), stage["mid"].format(b=branch)
            block.place(nmos, sx, sy)
            block.box(METAL1, sx + 0.07, sy + 10.0, sx + 0.23, sy + 10.4)
            block.box(METAL1, sx + 0.58, sy + 10.0, sx + 0.74, sy + 10.4)
            block.box(METAL1, sx - 1.25, sy + 10.35, sx + 0.23, sy + 11.05)
            block.box(METAL1, sx + 0.58, sy + 10.35, sx + 2.05, sy + 11.05)
            block.box(GATPOLY, sx + 0.34, sy + 10.18, sx + 0.47, sy + 11.7)
            self.via("poly_m1", sx + 0.405, sy + 11.8, columns=1, rows=1)
            block.box(METAL1, sx + 0.275, sy + 11.72, sx + 0.535, sy + 12.7)
            block.place(ptap, sx + 3.0, sy + 4.5)
            block.place(rhigh, sx + 19.12, sy + 10.0, rotation=180)
            block.box(METAL1, sx + 5.6, sy + 10.25, sx + 6.3, sy + 11.05)
            block.box(METAL1, sx + 18.52, sy + 10.15, sx + 19.22, sy + 11.05)
            for net, dx, dy in ((mid, -0.9, 10.7), ("range_a", 0.405, 12.4), (node, 1.7, 10.7),
                                ("vss", 3.5, 5.0), (mid, 5.95, 10.7), (node, 18.87, 10.7)):
                self.riser(net, sx + dx, sy + dy)
        return first + SWITCH_PITCH * 4

    # RANGE DRIVER
    # nmos at (x, y), pmos 3 um above, gates joined in poly with the contact on the left
    def driver(self, x, y):
        block = self.block
        block.place(block.device("nmos", w="1u", l="0.13u", ng=1), x, y)
        block.place(block.device("pmos", w="2u", l="0.13u", ng=1), x, y + 3.0)
        block.box(NWELL, x - 0.31, y + 2.69, x + 3.0, y + 5.31)
        block.place(block.device("ntap1", w="1u", l="1u"), x + 1.8, y + 3.5)
        block.place(block.device("ptap1", w="1u", l="1u"), x - 4.5, y - 0.8)
        block.box(GATPOLY, x + 0.34, y + 1.18, x + 0.47, y + 2.82)
        block.box(GATPOLY, x - 1.0, y + 1.9, x + 0.47, y + 2.1)
        self.via("poly_m1", x - 0.85, y + 2.0, columns=1, rows=1)
        block.box(METAL1, x - 1.75, y + 1.92, x - 0.72, y + 2.08)
        block.box(METAL1, x + 0.58, y + 1.0, x + 0.74, y + 3.0)          # drains joined
        block.box(METAL1, x + 0.58, y + 1.7, x + 2.3, y + 2.3)
        block.box(METAL1, x + 0.07, y - 0.5, x + 0.23, y)                # nmos source to the ptap
        block.box(METAL1, x - 4.4, y - 0.5, x + 0.23, y - 0.1)
        block.box(METAL1, x + 0.07, y + 5.0, x + 0.23, y + 5.8)          # pmos source to the ntap
        block.box(METAL1, x + 0.07, y + 5.4, x + 3.85, y + 5.8)
        block.box(METAL1, x + 2.2, y + 4.4, x + 2.6, y + 5.8)
        for net, dx, dy in (("vss", -2.6, -0.3), ("range_b", -1.4, 2.0), ("range_a", 1.9, 2.0), ("vdd", 3.5, 5.6)):
            self.riser(net, x + dx, y + dy)

    def clashes(self):
        """Metal2 runs of different nets that would touch: tracks from above, risers from below."""
        runs = sorted(self.verticals)
        clashes = []
        for index, (x, y0, y1, net) in enumerate(runs):
            low, high = sorted((y0, y1))
            for other_x, other_y0, other_y1, other in runs[index + 1:]:
                if other_x - x >= RISER + 0.3:
                    break
                other_low, other_high = sorted((other_y0, other_y1))
                if other != net and low < other_high + 0.5 and other_low < high + 0.5:
                    clashes.append(f"{net} and {other} near x = {x:.2f}")
        return clashes

    def placed_tier(self, stage, x_left):
        """The tier at the first shift whose risers meet no other Metal2 run."""
        top, taps, verticals = self.block.top, {net: list(xs) for net, xs in self.taps.items()}, list(self.verticals)
        for attempt in range(SHIFT_TRIES):
            self.block.top = gdstk.Cell("trial")
            self.tier(stage, x_left + SHIFT_STEP * attempt)
            found = self.clashes()
            self.block.top = top
            self.taps, self.verticals = {net: list(xs) for net, xs in taps.items()}, list(verticals)
            if not found:
                return self.tier(stage, x_left + SHIFT_STEP * attempt)
        raise SystemExit(f"error: no tier position within {SHIFT_TRIES} shifts clears the tracks: " + "; ".join(found))

    def build(self):
        block = self.block
        plates = [stage["unit"] + 1.2 for stage in STAGES]
        heights = [4 * plate + 3 * ROW_GAP + 2 * (ROW_GAP + STRIP + 1.2 + FRAME_GAP + FRAME + RING_GAP + RING)
                   for plate in plates]

        # SPINE ROWS
        spine_top = 0.0
        self.line_y = {name: spine_top - SPINE_PITCH * (index + 0.5) for index, name in enumerate(SPINE_ROWS)}
        spine_bottom = spine_top - SPINE_PITCH * len(SPINE_ROWS)
        self.tier_top = spine_bottom - TIER_DROP
        self.array_bottom = spine_top + SPINE_LIFT
        self.taps["vss"] = []

        # ARRAYS, TIERS AND THE RANGE DRIVER
        x = 4.0
        rings = []
        for number, stage in enumerate(STAGES, 1):
            rings.append(self.array(number, stage, x))
            x = rings[-1][2] + STAGE_GAP
        self.driver(rings[0][0] + 6.0, self.tier_top - 7.0)
        right = rings[-1][2]
        for number, (stage, ring) in enumerate(zip(STAGES, rings), 1):
            right = max(right, self.placed_tier(stage, ring[0] + (12.0 if number == 1 else 0.0)))
        right_edge = right + 2.0

        # TIES ALONG THE SPINE
        tie = block.device("ptap1", w=f"{round(right_edge - 2.0, 3)}u", l="1u")
        block.place(tie, 1.0, spine_bottom - 2.0)

        # SPINE LINES AND SHIELDS
        bar_x = 2.5
        block.vwire(METAL2, bar_x, spine_bottom - 1.5, spine_top, RISER)
        self.via("m1_m2", bar_x, spine_bottom - 1.5)
        for index in range(len(SPINE_ROWS) + 1):
            block.hwire(METAL3, bar_x - 0.5, right_edge, spine_top - SPINE_PITCH * index, SPINE_SHIELD)
            self.via("m2_m3", bar_x, spine_top - SPINE_PITCH * index, columns=1, rows=1)
        self.via("m2_m3", bar_x, self.line_y["vss"], columns=1, rows=2)
        self.taps["vss"].append(bar_x)

        # PORTS
        for port in PORTS_LEFT:
            y = self.line(port, 0.0)
            block.pin(METAL3, port, 0.0, y - SPINE_LINE / 2, 2.0, y + SPINE_LINE / 2)
        for port in PORTS_RIGHT:
            y = self.line(port, right_edge)
            block.pin(METAL3, port, right_edge - 2.0, y - SPINE_LINE / 2, right_edge, y + SPINE_LINE / 2)

        # the four lines of a group share one extent, so each branch gets the same line
        extent = {}
        for net, xs in self.taps.items():
            group, _ = group_of(net)
            key = group or net
            low, high = extent.get(key, (min(xs), max(xs)))
            extent[key] = (min(low, *xs), max(high, *xs))
        spans = {}
        for net in self.taps:
            group, _ = group_of(net)
            low, high = extent[group or net]
            x0, x1 = low - 1.0, high + 1.0
            row = spans.setdefault(spine_row(net), {})
            for other, (o0, o1) in row.items():
                if x0 < o1 + 3.0 and o0 < x1 + 3.0:
                    raise SystemExit(f"error: spine nets {net} and {other} overlap in one row")
            row[net] = (x0, x1)
            block.hwire(METAL3, x0, x1, self.line_y[spine_row(net)], SPINE_LINE)
        found = self.clashes()
        if found:
            raise SystemExit("error: Metal2 runs meet: " + "; ".join(found))
        # the kit's GatPoly no-fill may span at most 400 um, so the spine's is cut at the stages
        cuts = [0.0] + [ring[2] + STAGE_GAP / 2 for ring in rings[:-1]] + [right_edge]
        for x0, x1 in zip(cuts, cuts[1:]):
            block.no_fill(x0 + 0.5, spine_bottom, x1 - 0.5, spine_top)

        block.boundary()
        block.write()


if __name__ == "__main__":
    main(lambda output: Core(output).build(), "Draw the Ormira filter core from the kit's PCells.")
