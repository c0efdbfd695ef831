#!/usr/bin/env python3
import copy
import os
from dataclasses import dataclass

import gdstk

from kit import (BOUNDARY, FILL_LAYERS, METAL2, METAL3, METAL4, NO_FILL, PIN_SHAPE, PIN_TEXT, TOPMETAL1,
                 TOPMETAL2, FILL_HALO, Block, main, snap)

# FLOOR PLAN
# The filter core sits in the middle. The followers and the side switch lie in a row under
# its left half, with the gate bus above the row and the output bus below it, and the outputs
# climb to the core's inputs left of the core. The bias sits right of the core with the summer
# above it, and the core's outputs reach the summer in the channel between them. Signal wires
# run on Metal3 (horizontal) and Metal4 (vertical), the supplies on TopMetal1 rails and
# TopMetal2 straps.
ROUTE = 0.3          # signal width
SHIELD = 0.3         # vss shield width
BUS = 0.4            # pd and nbias buses
LANE = 1.2           # route pitch in a shielded bundle, shield midway
STRAP = 3.0          # TopMetal2 strap width
PIN = 1.0            # pin depth at the macro's edge
EDGE = 2.0           # outline to the nearest leaf

Y_ROW = 9.0          # bottom of the follower row
FOLLOWER_PITCH = 70.0
FOLLOWERS = ["qn", "in", "qp", "ip"]   # left to right, so the output bus below the row needs no crossing
GATE_TRACKS = ["ip", "qp", "qn", "in"]  # bottom up: I and Q legs of equal total height
SIDE_GAP = 7.0       # last follower to the side switch: its nbias riser and the four input columns
CORE_GAP = 2.0       # core's left edge to the first follower
STRAP_X = {"vdd": 3.5, "vss": 8.5}     # left supply straps, left of the core's edge
BUNDLE_X = 11.5      # innermost output column, left of the core's edge
SUMMER_GAP = 31.5    # core's right edge to the summer and the bias
BIAS_Y = 2.0         # bias outline above the macro's bottom
BIAS_SUMMER_GAP = 4.5

# Summer inputs in the order of the core's output pins, top first.
SUMMER_INPUTS = [("oip", "inp_i"), ("oqp", "inp_q"), ("oin", "inn_i"), ("oqn", "inn_q")]


@dataclass
class Pin:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def x(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def y(self):
        return snap((self.y0 + self.y1) / 2)


class Leaf:
    """A drawn block read from its GDS: outline and pins from its prBoundary and labelled pin shapes."""

    def __init__(self, folder, name):
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"error: {path} is missing; the leaf blocks are built first")
        library = gdstk.read_gds(path)
        self.cells = library.cells
        self.cell = next(cell for cell in library.cells if cell.name == name)
        boundary = [polygon for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
        if not boundary:
            raise SystemExit(f"error: {name} has no prBoundary")
        (self.left, self.bottom), (self.right, self.top) = boundary[0].bounding_box()
        shapes = [polygon for polygon in self.cell.polygons if polygon.datatype == PIN_SHAPE]
        self.pins = {}
        for label in self.cell.labels:
            if label.texttype != PIN_TEXT:
                continue
            for shape in shapes:
                if shape.layer == label.layer and shape.contain(label.origin):
                    (x0, y0), (x1, y1) = shape.bounding_box()
                    self.pins[label.text] = Pin(x0, y0, x1, y1)
        self.x = self.y = 0.0

    def at(self, x, y):
        """Place the outline's lower left corner at (x, y)."""
        self.x, self.y = snap(x - self.left), snap(y - self.bottom)
        return self

    def pin(self, name):
        pin = self.pins[name]
        return Pin(pin.x0 + self.x, pin.y0 + self.y, pin.x1 + self.x, pin.y1 + self.y)

    @property
    def box(self):
        return self.x + self.left, self.y + self.bottom, self.x + self.right, self.y + self.top


def length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


class Macro:
    def __init__(self, output):
        self.block = Block("ormira", output)
        folder = os.path.dirname(os.path.abspath(output))
        self.leaves = {name: Leaf(folder, name)
                       for name in ("ormira_ppf", "ormira_follower", "ormira_side", "ormira_summer", "ormira_bias")}
        for leaf in self.leaves.values():
            self.block.library.add(*leaf.cells)
        self.lengths = {}

    # DRAWING
    def segment(self, layer, x0, y0, x1, y1, width):
        half = width / 2
        self.block.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def path(self, points, width=ROUTE, horizontal=METAL3, vertical=METAL4):
        """Horizontal runs on one metal and vertical runs on the next, with a via at each corner."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.segment(horizontal if y0 == y1 else vertical, x0, y0, x1, y1, width)
        for x, y in points[1:-1]:
            self.via("m3_m4", x, y)

    def via(self, kind, x, y):
        """A one-cut via stack. Metal2 to Metal4 pads that no wire meets are grown to the minimum area."""
        layers = {"m1": 1, "m2": 2, "m3": 3, "m4": 4, "m5": 5, "tm1": 6, "tm2": 7}
        names = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1", 7: "TopMetal2"}
        bottom, top = (layers[part] for part in kind.split("_"))
        extra = {}
        if top >= 6:
            extra.update(vt1_columns=1, vt1_rows=1)
        if top == 7:
            extra.update(vt2_columns=1, vt2_rows=1)
        cell = self.block.device("via_stack", b_layer=names[bottom], t_layer=names[top], vn_columns=1, vn_rows=1,
                                 **extra)
        self.block.place(cell, x, y)
        for level, layer in ((2, METAL2), (3, METAL3), (4, METAL4)):
            if bottom < level < top:
                self.block.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # PLACEMENT
    def place(self):
        ppf, follower, side, summer, bias = (self.leaves[name] for name in
                                             ("ormira_ppf", "ormira_follower", "ormira_side", "ormira_summer",
                                              "ormira_bias"))
        self.core_left = snap(BUNDLE_X + 3 * LANE + LANE / 2 + EDGE)
        self.followers = {}
        for index, net in enumerate(FOLLOWERS):
            self.followers[net] = copy.copy(follower).at(self.core_left + CORE_GAP + FOLLOWER_PITCH * index, Y_ROW)
        last = self.followers[FOLLOWERS[-1]]
        side.at(last.box[2] + SIDE_GAP, Y_ROW)
        self.row_top = last.box[3]
        self.bus_pd = snap(side.box[3] + 1.2)
        self.bus_nbias = snap(self.bus_pd + 1.2)
        self.gate_tracks = {net: snap(self.bus_nbias + 1.6 + LANE * index) for index, net in enumerate(GATE_TRACKS)}
        ppf.at(self.core_left, max(self.gate_tracks.values()) + LANE / 2 + SHIELD / 2 + EDGE)
        self.core_right = ppf.box[2]
        bias.at(self.core_right + SUMMER_GAP, BIAS_Y)
        summer.at(self.core_right + SUMMER_GAP, bias.box[3] + BIAS_SUMMER_GAP)
        self.width = snap(max(summer.box[2], bias.box[2]) + EDGE)
        self.height = snap(max(ppf.box[3], summer.box[3]) + EDGE)

    # CHANNELS
    # Each channel runs pin, side switch, follower, core input. Its gate net and its output net
    # each run the full length of a shielded bus (gates above the row, outputs below it), and
    # leave it at their own follower, so that each net of the four gets the same wiring.
    def channels(self):
        b = self.block
        side = self.leaves["ormira_side"]
        for k, net in enumerate(["ip", "in", "qp", "qn"]):
            # input: bottom edge, up a column left of the side switch, into its pin
            entry = side.pin(net)
            column = snap(side.box[0] + 0.03 - LANE * (k + 1))
            points = [(column, ROUTE / 2), (column, entry.y), (entry.x0 + 0.5, entry.y)]
            self.path(points)
            b.pin(METAL4, net, column - ROUTE / 2, 0.0, column + ROUTE / 2, PIN)
            self.lengths[f"input {net}"] = length(points) - 0.5 + ROUTE / 2
        self.gate_bus()
        self.output_bus()

    def gate_bus(self):
        """Gate tracks from qn's follower to the side switch's last output, between vss shields."""
        side = self.leaves["ormira_side"]
        first = self.followers[FOLLOWERS[0]]
        left = snap(first.pin("in").x - 1.5)
        right = snap(side.pin("gqn").x + 1.5)
        comb = snap(left - 0.9)
        for net, y in self.gate_tracks.items():
            start, end = side.pin(f"g{net}"), self.followers[net].pin("in")
            landing = snap(end.y1 + 0.6)
            self.segment(METAL3, left, y, right, y, ROUTE)
            self.segment(METAL4, start.x, start.y1 - 0.5, start.x, y, ROUTE)
            self.segment(METAL4, end.x, landing, end.x, y, ROUTE)
            self.via("m3_m4", start.x, y)
            self.via("m3_m4", end.x, y)
            self.via("m2_m4", end.x, landing)
            self.segment(METAL2, end.x, end.y1 - 0.5, end.x, landing, ROUTE)
            self.lengths[f"gate {net}"] = (right - left) + (y - start.y1) + (y - end.y1)
        # shields, tied at their left ends down to the first follower's tie ring
        lowest = min(self.gate_tracks.values())
        shields = [snap(lowest - LANE / 2 + LANE * s) for s in range(len(GATE_TRACKS) + 1)]
        for y in shields:
            self.segment(METAL3, comb, y, right + 0.6, y, SHIELD)
            self.via("m3_m4", comb, y)
        ring = snap(first.pin("in").y1 - 0.5)
        self.segment(METAL4, comb, ring, comb, shields[-1], SHIELD)
        self.via("m1_m4", comb, ring)

    def output_bus(self):
        """Output tracks under the row, up the left of the core, between vss shields.

        Every track runs from its column to past the last follower, and the inner ones further,
        so that the four nets are equally long (the outer ones have the longer columns).
        """
        b = self.block
        ppf = self.leaves["ormira_ppf"]
        columns = {net: snap(self.core_left - BUNDLE_X - LANE * index) for index, net in enumerate(FOLLOWERS)}
        tracks = {net: snap(Y_ROW - 1.5 * LANE - LANE * index) for index, net in enumerate(FOLLOWERS)}
        risers = {net: snap(self.followers[net].pin("out").x0 - LANE) for net in FOLLOWERS}
        core_pins = {net: ppf.pin(net).y for net in FOLLOWERS}
        end = snap(risers[FOLLOWERS[-1]] + 0.9)
        outs = {net: self.followers[net].pin("out") for net in FOLLOWERS}
        fixed = {net: (outs[net].x0 - risers[net]) + (outs[net].y - tracks[net]) + (core_pins[net] - tracks[net])
                 + (ppf.box[0] - columns[net]) - columns[net] for net in FOLLOWERS}
        ends = {net: snap(end + max(fixed.values()) - fixed[net]) for net in FOLLOWERS}
        for net in FOLLOWERS:
            out = outs[net]
            x, y = risers[net], tracks[net]
            b.box(METAL2, x - ROUTE / 2, out.y - 0.3, out.x0 + 0.5, out.y + 0.3)
            self.segment(METAL2, x, out.y, x, y, ROUTE)
            self.via("m2_m3", x, y)
            self.path([(ends[net], y), (columns[net], y), (columns[net], core_pins[net]),
                       (ppf.box[0] + 1.0, core_pins[net])])
            self.lengths[f"output {net}"] = fixed[net] + ends[net]

        # shields: one between each pair and one outside each end, up the left of the core and
        # into the core's own shield track between its input pins
        core_shield = snap(ppf.box[0] + 3.2)
        for s in range(len(FOLLOWERS) + 1):
            low = snap(Y_ROW - LANE - LANE * s)
            entry = snap(core_pins[FOLLOWERS[0]] - 0.9 + 1.8 * s)
            verticals = []
            if s < len(FOLLOWERS):
                verticals.append(snap(columns[FOLLOWERS[s]] + LANE / 2))
            if s > 0:
                outer = snap(columns[FOLLOWERS[s - 1]] - LANE / 2)
                if outer not in verticals:
                    verticals.append(outer)
            reach = max(ends[FOLLOWERS[index]] for index in (s - 1, s) if 0 <= index < len(FOLLOWERS))
            left = min(verticals)
            self.segment(METAL3, left, low, reach + 0.6, low, SHIELD)
            self.segment(METAL3, left, entry, core_shield, entry, SHIELD)
            for x in verticals:
                self.segment(METAL4, x, low, x, entry, SHIELD)
                self.via("m3_m4", x, low)
                self.via("m3_m4", x, entry)

    # SUMMER INPUTS
    # The four core outputs dip into nested valleys on their way up to the summer. A valley
    # 1.4 um deeper for each lower output makes the four routes equally long, because the core's
    # pins are 1.8 um apart and the summer's 1.0 um. vss shields run midway, 0.2 um wide so
    # that they fit between the summer's pins, and join the core's shield tracks.
    def summer_inputs(self):
        ppf, summer = self.leaves["ormira_ppf"], self.leaves["ormira_summer"]
        step = 1.4
        down = snap(ppf.box[2] + 1.5 + step * 3)       # innermost route's fall
        up = snap(down + 5.0)                           # innermost route's rise
        valley = snap(ppf.pin("oip").y - 2.4)
        routes = []
        for k, (core_net, summer_net) in enumerate(SUMMER_INPUTS):
            y0, y1 = ppf.pin(core_net).y, summer.pin(summer_net).y
            x_down, x_up, v = snap(down - step * k), snap(up + step * k), snap(valley - step * k)
            points = [(ppf.box[2] - 1.0, y0), (x_down, y0), (x_down, v), (x_up, v), (x_up, y1),
                      (summer.box[0] + 0.5, y1)]
            self.path(points)
            routes.append(points)
            self.lengths[f"summer input {core_net}"] = length(points)
        self.dc_columns = (snap(down + 1.9), snap(down + 3.1))  # isum and vocm, between the innermost legs

        # shields: inside the innermost route, then outside each route
        half = step / 2
        for k in range(len(routes) + 1):
            ref, sign = (routes[0], 1) if k == 0 else (routes[k - 1], -1)
            (_, y0), (x_down, _), (_, v), (x_up, _), (_, y1) = ref[:5]
            y_first, y_last = snap(y0 + 0.9 * sign), snap(y1 + 0.5 * sign)
            x_down, x_up, v = snap(x_down + half * sign), snap(x_up - half * sign), snap(v + half * sign)
            self.path([(ppf.box[2] - 1.2, y_first), (x_down, y_first), (x_down, v), (x_up, v), (x_up, y_last),
                       (summer.box[0] - 0.5, y_last)], width=0.2)

    # BIAS AND SUMMER CONTROLS
    def controls(self):
        bias, summer = self.leaves["ormira_bias"], self.leaves["ormira_summer"]
        edge = bias.box[0]
        column = {"ready": edge - 1.0, "pd": edge - 2.2, "nbias": edge - 3.4, "en": edge - 4.6,
                  "outn": edge - 9.0, "outp": edge - 10.2}
        self.middle_straps = {"vss": snap(edge - 7.0), "vdd": snap(edge - 13.0)}
        column = {net: snap(x) for net, x in column.items()}

        # bias pins to their columns
        for net in ("ready", "pd", "nbias", "en"):
            y = bias.pin(net).y
            self.segment(METAL3, column[net], y, edge + 0.4, y, ROUTE)
            self.via("m3_m4", column[net], y)
        # ready and pd up to the summer, nbias and pd on to the followers' buses
        for net in ("ready", "pd"):
            y0, y1 = bias.pin(net).y, summer.pin(net).y
            self.segment(METAL4, column[net], y0, column[net], y1, ROUTE)
            self.segment(METAL3, column[net], y1, summer.box[0] + 0.5, y1, ROUTE)
            self.via("m3_m4", column[net], y1)
        self.segment(METAL4, column["nbias"], bias.pin("nbias").y, column["nbias"], self.bus_nbias, ROUTE)
        self.via("m3_m4", column["nbias"], self.bus_nbias)
        self.via("m3_m4", column["pd"], self.bus_pd)
        self.bus_end = {"nbias": column["nbias"], "pd": column["pd"]}

        # en from its pin
        en_y = bias.pin("en").y
        self.segment(METAL4, column["en"], ROUTE / 2, column["en"], en_y, ROUTE)
        self.block.pin(METAL4, "en", column["en"] - ROUTE / 2, 0.0, column["en"] + ROUTE / 2, PIN)

        # summer outputs tied to the output stage drains, down to their pins
        for net, drain in (("outp", "aop"), ("outn", "aon")):
            x, top = column[net], summer.pin(net).y
            self.segment(METAL4, x, ROUTE / 2, x, top, ROUTE)
            for name in (net, drain):
                y = summer.pin(name).y
                self.segment(METAL3, x, y, summer.box[0] + 0.5, y, ROUTE)
                self.via("m3_m4", x, y)
            self.block.pin(METAL4, net, x - ROUTE / 2, 0.0, x + ROUTE / 2, PIN)

        # isum and vocm cross the valleys to the summer's upper pins
        isum_x, vocm_x = self.dc_columns
        y0, y1 = bias.pin("isum").y, summer.pin("isum").y
        self.path([(edge + 0.4, y0), (isum_x, y0), (isum_x, y1), (summer.box[0] + 0.5, y1)])
        vocm = bias.pin("vocm")
        gap = snap((bias.box[3] + summer.box[1]) / 2)
        self.segment(METAL4, vocm.x, vocm.y0 + 0.2, vocm.x, gap, ROUTE)
        self.via("m3_m4", vocm.x, gap)
        y1 = summer.pin("vocm").y
        self.path([(vocm.x, gap), (vocm_x, gap), (vocm_x, y1), (summer.box[0] + 0.5, y1)])

    # FOLLOWER AND SIDE SWITCH CONTROLS
    def row_controls(self):
        b = self.block
        side = self.leaves["ormira_side"]
        first = self.followers[FOLLOWERS[0]]
        start = snap(first.pin("in").x - 4.0)
        self.segment(METAL3, start, self.bus_pd, self.bus_end["pd"], self.bus_pd, BUS)
        self.segment(METAL3, start, self.bus_nbias, self.bus_end["nbias"], self.bus_nbias, BUS)
        for net in FOLLOWERS:
            follower = self.followers[net]
            pd = follower.pin("pd")
            self.segment(METAL2, pd.x, pd.y0 + 0.2, pd.x, self.bus_pd, ROUTE)
            self.via("m2_m3", pd.x, self.bus_pd)
            nbias = follower.pin("nbias")
            riser = snap(nbias.x1 + 0.8)
            b.box(METAL2, nbias.x, nbias.y0, riser + ROUTE / 2, nbias.y1)
            self.segment(METAL2, riser, nbias.y, riser, self.bus_nbias, ROUTE)
            self.via("m2_m3", riser, self.bus_nbias)

        # side select from its pin
        pin = side.pin("side")
        x = snap(side.box[2] + 1.5)
        self.segment(METAL2, pin.x, pin.y, x, pin.y, ROUTE)
        self.via("m2_m4", x, pin.y)
        self.segment(METAL4, x, ROUTE / 2, x, pin.y, ROUTE)
        b.pin(METAL4, "side", x - ROUTE / 2, 0.0, x + ROUTE / 2, PIN)

        # range_b from the left edge
        ppf = self.leaves["ormira_ppf"]
        y = ppf.pin("range_b").y
        b.box(METAL3, 0.0, y - 0.3, ppf.box[0] + 1.0, y + 0.3)
        b.pin(METAL3, "range_b", 0.0, y - 0.3, PIN, y + 0.3)

    # SUPPLIES
    # TopMetal1 rails along the row (vss over the tie rings at the bottom, vdd over the tops)
    # and TopMetal2 straps up to the core's supply pins at its left and to the bias's and the
    # summer's in the right channel. The straps left of the core reach the bottom edge as the pins.
    def supplies(self):
        b = self.block
        ppf, side, bias, summer = (self.leaves[name] for name in
                                   ("ormira_ppf", "ormira_side", "ormira_bias", "ormira_summer"))
        left = {net: snap(ppf.box[0] - STRAP_X[net]) for net in STRAP_X}
        middle = self.middle_straps
        vss_rail = (snap(Y_ROW - 0.4), snap(Y_ROW + 2.7))
        vdd_rail = (snap(self.row_top - 0.3), snap(self.row_top + 4.0))
        half = STRAP / 2
        b.box(TOPMETAL1, left["vss"] - half, vss_rail[0], middle["vss"] + half, vss_rail[1])
        b.box(TOPMETAL1, left["vdd"] - half, vdd_rail[0], middle["vdd"] + half, vdd_rail[1])
        rail_y = {"vss": snap(sum(vss_rail) / 2), "vdd": snap(sum(vdd_rail) / 2)}

        # straps and their joints to the rails
        tops = {"vss": summer.pin("vss").y, "vdd": summer.pin("vdd").y}
        bottoms = {"vss": vss_rail[0], "vdd": snap(bias.pin("vss").y - 1.5)}
        for net in ("vss", "vdd"):
            x = left[net]
            b.box(TOPMETAL2, x - half, 0.0, x + half, ppf.pin(net).y + 1.2)
            b.pin(TOPMETAL2, net, x - half, 0.0, x + half, 2.0)
            self.via("tm1_tm2", x, rail_y[net])
            x = middle[net]
            b.box(TOPMETAL2, x - half, bottoms[net], x + half, tops[net] + 1.2)
            self.via("tm1_tm2", x, rail_y[net])

        # leaf supply pins onto the straps
        for net in ("vss", "vdd"):
            pin = ppf.pin(net)
            b.box(METAL3, left[net] - 0.3, pin.y0, ppf.box[0] + 1.0, pin.y1)
            self.via("m3_tm2", left[net], pin.y)
            for leaf in (bias, summer):
                pin = leaf.pin(net)
                self.segment(METAL3, middle[net], pin.y, leaf.box[0] + 0.4, pin.y, ROUTE)
                self.via("m3_tm2", middle[net], pin.y)

        # followers: vss stacks on the tie ring, vdd stacks above the vdd pin
        for net in FOLLOWERS:
            follower = self.followers[net]
            for dx in (12.0, 55.0):
                self.via("m1_tm1", follower.box[0] + dx, Y_ROW + 0.5)
            pin = follower.pin("vdd")
            landing = snap(pin.y1 + 1.5)
            self.segment(METAL2, pin.x, pin.y0 + 0.2, pin.x, landing, ROUTE)
            self.via("m2_tm1", pin.x, landing)
        self.via("m1_tm1", side.box[0] + 5.5, Y_ROW + 0.5)
        pin = side.pin("vdd")
        self.via("m4_tm1", pin.x, pin.y)

    # NO-FILL
    # Magic reads a no-fill shape as an obstruction on its metal's plane, and a wire edge that
    # meets an obstruction gets no fringe or sidewall capacitance. So the macro's no-fill is cut
    # back by the kit's FILL_HALO around each of its own wires (a ring too narrow for any fill
    # shape), and is kept off the leaves, which carry their own.
    def no_fill(self, boxes):
        top = self.block.top
        leaf_cells = {leaf.cell.name for leaf in self.leaves.values()}
        own = gdstk.Cell("own_wiring")
        own.add(*top.polygons)
        own.add(*[reference for reference in top.references if reference.cell.name not in leaf_cells])
        outlines = [gdstk.rectangle(leaf.box[:2], leaf.box[2:]) for leaf in self.placed()]
        regions = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in boxes]
        for layer, _ in FILL_LAYERS:
            wires = own.get_polygons(layer=layer, datatype=0)
            keep_out = outlines + (gdstk.offset(wires, FILL_HALO, use_union=True) if wires else [])
            top.add(*gdstk.boolean(regions, keep_out, "not", layer=layer, datatype=NO_FILL))

    # BUILD
    def placed(self):
        """The leaves as placed, the follower four times."""
        others = [leaf for name, leaf in self.leaves.items() if name != "ormira_follower"]
        return others + list(self.followers.values())

    def build(self):
        b = self.block
        self.place()
        for leaf in self.placed():
            b.place(leaf.cell, leaf.x, leaf.y)

        self.channels()
        self.summer_inputs()
        self.controls()
        self.row_controls()
        self.supplies()

        # matched wiring: the channels left of, under and right of the core
        # GFil.i allows no GatPoly no-fill region over 400 um, so the strip under the core is
        # cut in two right of the side switch, and no block touches the next.
        ppf = self.leaves["ormira_ppf"]
        cut = self.leaves["ormira_side"].box[2]
        self.no_fill([(0.5, 0.5, ppf.box[0] - 0.5, ppf.pin("ip").y + 2.0),
                      (ppf.box[0] + 0.5, 0.5, cut, ppf.box[1] - 0.5),
                      (cut + 1.0, 0.5, ppf.box[2], ppf.box[1] - 0.5),
                      (ppf.box[2] + 0.5, 0.5, self.leaves["ormira_bias"].box[0] - 0.5, self.height - 0.5)])

        b.box(BOUNDARY, 0.0, 0.0, self.width, self.height)
        b.write()
        for name, value in self.lengths.items():
            print(f"  {name}: {value:.2f} um")


def build(output):
    Macro(output).build()


if __name__ == "__main__":
    main(build, "Assemble the Ormira macro from the drawn blocks.")
