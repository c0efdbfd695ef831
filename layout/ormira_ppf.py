#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import gdstk

GRID = 0.005

# KIT LAYERS (number, datatype)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
PORT_TEXT = 25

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
# Active units, top row first (F fixed half, S switched half), inside a ring of dummies.
# Each row and column holds every branch once, the fixed halves fill the upper-left and
# lower-right quadrants, and each branch's fixed pair and switched pair are point-symmetric
# about the centre. A unit's two tracks take the index of its row, so every branch gets one
# strap of each length.
ARRAY = [
    "ipF inF qnS qpS",
    "qnF qpF ipS inS",
    "inS ipS qpF qnF",
    "qpS qnS inF ipF",
]
ROW_GAP = 4.0        # room for a TopMetal1 shield between top plates
CHANNEL = 32.2       # right of each active column: five shields around four track pairs
PLUS_TRACK = 2.0     # TopMetal1
MINUS_TRACK = 1.0    # Metal4, under the plus track of the same unit
SHIELD = 1.7
SHIELD_GAP = 1.7
TRACK_PITCH = SHIELD + 2 * SHIELD_GAP + PLUS_TRACK
FIRST_SHIELD = 1.0 + SHIELD / 2
FIRST_TRACK = FIRST_SHIELD + SHIELD / 2 + SHIELD_GAP + PLUS_TRACK / 2

# SPINE
# Metal3 lines under the arrays, top first, with a vss shield between every two. An array's
# stage inputs lie above its node and mid lines, so each Metal4 track ends before the plus
# track over it drops its via stack. The mid lines of the three stages share rows.
SPINE = (["vss"] + BRANCHES + ["s1" + b for b in BRANCHES] + ["s2" + b for b in BRANCHES]
         + ["o" + b for b in BRANCHES] + ["mid_" + b for b in BRANCHES]
         + ["range_a", "range_b", "vdd"])
SPINE_PITCH = 2.8
SPINE_LINE = 1.0
SPINE_SHIELD = 0.6
ARRAY_LIFT = 8.0     # spine top to the dummy row
TIER_DROP = 6.0      # spine bottom to the resistor and switch tier
RISER = 0.7          # Metal2, from the tier up to the spine

# RESISTORS (top row first)
RESISTOR_ROWS = ["dummy"] + BRANCHES + ["dummy"]
RESISTOR_PITCH = 5.0
RESISTOR_RISER_PITCH = 4.0
SWITCH_PITCH = 24.0

PORTS = ["ip", "in", "qp", "qn", "oip", "oin", "oqp", "oqn", "range_b", "vdd", "vss"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def spine_row(net):
    return "mid_" + net[-4:-2] if net.endswith("_m") else net


def spine_group(net):
    return re.sub(r"(ip|qp|in|qn)(_m)?$", r"{b}\2", net)


# KIT GENERATORS
class Kit:
    def __init__(self, scratch):
        os.makedirs(scratch, exist_ok=True)
        # The library writes its modules under fixed names in TMPDIR while it loads.
        os.environ["TMPDIR"] = os.path.abspath(scratch)
        root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path += [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        if pya.Library.library_by_name("SG13_dev") is None:
            raise SystemExit("error: the kit library SG13_dev did not load")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001

    def cell(self, name, pcell, **params):
        """One PCell, flattened into a gdstk cell of its own name."""
        made = self.layout.create_cell(pcell, "SG13_dev", params)
        if made is None or made.bbox().empty():
            raise SystemExit(f"error: the kit's {pcell} PCell drew nothing for {params}")
        cell = gdstk.Cell(name)
        dbu = self.layout.dbu
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = made.begin_shapes_rec(index)
            while not shapes.at_end():
                shape, trans = shapes.shape(), shapes.trans()
                if shape.is_text():
                    text = shape.text.transformed(trans)
                    cell.add(gdstk.Label(text.string, (text.x * dbu, text.y * dbu),
                                         layer=info.layer, texttype=info.datatype))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    outline = shape.polygon.transformed(trans).to_simple_polygon()
                    points = [(point.x * dbu, point.y * dbu) for point in outline.each_point()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                shapes.next()
        return cell


# DRAWING HELPERS
class Drawing:
    def __init__(self, top):
        self.top = top

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation)))

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=PORT_TEXT))


def build(output):
    kit = Kit(os.path.join(os.path.dirname(os.path.abspath(output)), "pcell_tmp"))
    library = gdstk.Library("ormira_ppf", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("ormira_ppf")
    draw = Drawing(top)
    cells = {}

    def make(name, pcell, **params):
        cells[name] = kit.cell("ppf_" + name, pcell, **params)
        library.add(cells[name])

    # DEVICES
    for number, stage in enumerate(STAGES, 1):
        make(f"cmim_s{number}", "cmim", w=f"{stage['unit']}u", l=f"{stage['unit']}u")
    make("rppd", "rppd", w="2u", l="77u", b=0)
    make("rhigh", "rhigh", w="0.5u", l="30.3u", b=19)
    make("nmos_switch", "nmos", w="10u", l="0.13u", ng=1)
    make("nmos_driver", "nmos", w="1u", l="0.13u", ng=1)
    make("pmos_driver", "pmos", w="2u", l="0.13u", ng=1)
    make("ptap", "ptap1", w="1u", l="1u")
    make("ntap", "ntap1", w="1u", l="1u")

    # VIAS
    make("via_poly", "via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    make("via_m1m2", "via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=2, vn_rows=2)
    make("via_m2m3", "via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=2, vn_rows=2)
    make("via_m3m4", "via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=2, vn_rows=2)
    make("via_m3m5", "via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    make("via_m4m5", "via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
    make("via_m3tm1", "via_stack", b_layer="Metal3", t_layer="TopMetal1",
         vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
    make("via_m5tm1", "via_stack", b_layer="Metal5", t_layer="TopMetal1", vt1_columns=1, vt1_rows=1)
    make("via_m5tm2", "via_stack", b_layer="Metal5", t_layer="TopMetal2",
         vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    make("via_tm1tm2", "via_stack", b_layer="TopMetal1", t_layer="TopMetal2", vt2_columns=1, vt2_rows=1)

    # SPINE ROWS
    line_y = {name: -SPINE_PITCH * (index + 0.5) for index, name in enumerate(SPINE)}
    spine_bottom = -SPINE_PITCH * len(SPINE)
    tier_top = spine_bottom - TIER_DROP
    taps = {}

    def line(net, x):
        """Spine line y of a net, noting a connection at x."""
        taps.setdefault(net, []).append(x)
        return line_y[spine_row(net)]

    def riser(net, x, y):
        draw.place(cells["via_m1m2"], x, y)
        draw.vwire(METAL2, x, y, line(net, x), RISER)
        draw.place(cells["via_m2m3"], x, line_y[spine_row(net)])

    # CAPACITOR ARRAYS
    x_array = 10.0
    array_left = []
    for number, stage in enumerate(STAGES, 1):
        cap = cells[f"cmim_s{number}"]
        plate = stage["unit"] + 1.2  # Metal5 bottom plate, 0.6 um around the MIM
        column_x = [x_array, x_array + plate + ROW_GAP]
        column_x += [column_x[1] + (plate + CHANNEL) * step for step in range(1, 5)]
        row_y = [ARRAY_LIFT + (plate + ROW_GAP) * row for row in range(6)]
        active_top = row_y[4] + plate

        def plates(row, column):
            return column_x[column], row_y[row], column_x[column] + plate, row_y[row] + plate

        # active units
        for table_row, text in enumerate(ARRAY):
            for column, entry in enumerate(text.split(), 1):
                branch, half = entry[:-1], entry[-1]
                x0, y0, x1, y1 = plates(4 - table_row, column)
                draw.place(cap, x0 + 0.6, y0 + 0.6)
                track_x = x1 + FIRST_TRACK + TRACK_PITCH * table_row
                plus = stage["node" if half == "F" else "mid"].format(b=branch)
                minus = stage["input"].format(b=MINUS_OF[branch])

                # top plate up to a TopMetal2 strap and down onto its TopMetal1 track
                strap_y = y0 + 0.7 * plate
                draw.place(cells["via_tm1tm2"], x1 - 3.0, strap_y)
                draw.place(cells["via_tm1tm2"], track_x, strap_y)
                draw.hwire(TOPMETAL2, x1 - 4.0, track_x + 1.0, strap_y, 2.0)
                plus_y = line(plus, track_x)
                draw.vwire(TOPMETAL1, track_x, plus_y - 0.8, active_top, PLUS_TRACK)
                draw.place(cells["via_m3tm1"], track_x, plus_y)

                # bottom plate out on a Metal5 tab and down to its Metal4 track
                tab_y = y0 + 0.3 * plate
                draw.hwire(METAL5, x1 - 1.0, track_x + 0.6, tab_y, 1.2)
                draw.place(cells["via_m4m5"], track_x, tab_y)
                minus_y = line(minus, track_x)
                draw.vwire(METAL4, track_x, minus_y - 0.4, active_top, MINUS_TRACK)
                draw.place(cells["via_m3m4"], track_x, minus_y)

        # channel shields, through the spine
        for column in range(1, 5):
            for index in range(5):
                x = column_x[column] + plate + FIRST_SHIELD + TRACK_PITCH * index
                draw.vwire(TOPMETAL1, x, spine_bottom, active_top, SHIELD)
                draw.vwire(METAL4, x, spine_bottom, active_top, MINUS_TRACK)
                draw.place(cells["via_m3tm1"], x, line("vss", x))

        # row gap shields
        for row in range(5):
            y = row_y[row] + plate + ROW_GAP / 2
            draw.hwire(METAL5, column_x[0], column_x[5] + plate, y, 1.0)
            for column in range(6):
                x0, _, x1, _ = plates(row, column)
                draw.hwire(TOPMETAL1, x0 + 1.5, x1 - 1.5, y, SHIELD)
                draw.place(cells["via_m5tm1"], (x0 + x1) / 2, y)

        # dummy ring
        # Both plates of a dummy meet on a Metal5 tab outside the ring, and Metal5 bridges
        # join the ring to the row gap shields and, at both lower corners, to the vss line.
        for row in range(6):
            for column in range(6):
                if row not in (0, 5) and column not in (0, 5):
                    continue
                x0, y0, x1, y1 = plates(row, column)
                xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
                draw.place(cap, x0 + 0.6, y0 + 0.6)
                draw.place(cells["via_tm1tm2"], xc, yc)
                if row in (0, 5):
                    side = -1 if row == 0 else 1
                    edge = y0 if row == 0 else y1
                    draw.box(METAL5, xc - 1.0, edge - side, xc + 1.0, edge + 4.0 * side)
                    draw.box(TOPMETAL2, xc - 1.0, yc, xc + 1.0, edge + 3.8 * side)
                    draw.place(cells["via_m5tm2"], xc, edge + 2.8 * side)
                else:
                    side = -1 if column == 0 else 1
                    edge = x0 if column == 0 else x1
                    draw.box(METAL5, edge - side, yc - 1.0, edge + 4.0 * side, yc + 1.0)
                    draw.box(TOPMETAL2, xc, yc - 1.0, edge + 3.8 * side, yc + 1.0)
                    draw.place(cells["via_m5tm2"], edge + 2.8 * side, yc)
                if row in (0, 5) and column < 5:
                    draw.hwire(METAL5, x1 - 1.0, column_x[column + 1] + 1.0, yc, 2.0)
                if column in (0, 5) and row < 5:
                    draw.vwire(METAL5, xc, y1 - 1.0, row_y[row + 1] + 1.0, 2.0)
        for column in (0, 5):
            xc = column_x[column] + plate / 2
            draw.vwire(METAL5, xc, line("vss", xc) - 0.5, row_y[0] + 1.0, 2.0)
            draw.place(cells["via_m3m5"], xc, line_y["vss"])

        array_left.append(x_array)
        x_array = column_x[5] + plate + 10.0
    right_edge = x_array - 5.0

    # RANGE DRIVER
    # nmos at (x, y), pmos 3 um above, gates joined in poly with the contact on the left
    x, y = 8.0, tier_top - 7.0
    draw.place(cells["nmos_driver"], x, y)
    draw.place(cells["pmos_driver"], x, y + 3.0)
    draw.box(NWELL, x - 0.31, y + 2.69, x + 3.0, y + 5.31)
    draw.place(cells["ntap"], x + 1.8, y + 3.5)
    draw.place(cells["ptap"], x - 4.5, y - 0.8)
    draw.box(GATPOLY, x + 0.34, y + 1.18, x + 0.47, y + 2.82)
    draw.box(GATPOLY, x - 1.0, y + 1.9, x + 0.47, y + 2.1)
    draw.place(cells["via_poly"], x - 0.85, y + 2.0)
    draw.box(METAL1, x - 1.75, y + 1.92, x - 0.72, y + 2.08)
    draw.box(METAL1, x + 0.58, y + 1.0, x + 0.74, y + 3.0)          # drains joined
    draw.box(METAL1, x + 0.58, y + 1.7, x + 2.3, y + 2.3)
    draw.box(METAL1, x + 0.07, y - 0.5, x + 0.23, y)                # nmos source to the ptap
    draw.box(METAL1, x - 4.4, y - 0.5, x + 0.23, y - 0.1)
    draw.box(METAL1, x + 0.07, y + 5.0, x + 0.23, y + 5.8)          # pmos source to the ntap
    draw.box(METAL1, x + 0.07, y + 5.4, x + 3.85, y + 5.8)
    draw.box(METAL1, x + 2.2, y + 4.4, x + 2.6, y + 5.8)
    for net, dx, dy in (("vss", -2.6, -0.3), ("range_b", -1.4, 2.0), ("range_a", 1.9, 2.0), ("vdd", 3.5, 5.6)):
        riser(net, x + dx, y + dy)

    # RESISTORS AND SWITCHES
    for stage, left in zip(STAGES, array_left):
        # stage resistors lie along x, body from x - 77 to x, with both heads' risers outside
        x = left + 110.0
        for index, branch in enumerate(RESISTOR_ROWS):
            y = tier_top - 4.0 - RESISTOR_PITCH * index
            draw.place(cells["rppd"], x, y, rotation=90)
            x_in = x - 78.93 - RESISTOR_RISER_PITCH * index
            x_out = x + 1.93 + RESISTOR_RISER_PITCH * index
            draw.box(METAL1, x_in - 0.45, y + 0.6, x - 77.13, y + 1.4)
            draw.box(METAL1, x + 0.13, y + 0.6, x_out + 0.45, y + 1.4)
            if branch == "dummy":
                riser("vss", x_in, y + 1.0)
                riser("vss", x_out, y + 1.0)
            else:
                riser(stage["input"].format(b=branch), x_in, y + 1.0)
                riser(stage["node"].format(b=branch), x_out, y + 1.0)

        # switch units: nmos with its drain on the left, substrate tie, keep resistor turned over
        for index, branch in enumerate(BRANCHES):
            sx, sy = x + 28.0 + SWITCH_PITCH * index, tier_top - 13.5
            node, mid = stage["node"].format(b=branch), stage["mid"].format(b=branch)
            draw.place(cells["nmos_switch"], sx, sy)
            draw.box(METAL1, sx + 0.07, sy + 10.0, sx + 0.23, sy + 10.4)
            draw.box(METAL1, sx + 0.58, sy + 10.0, sx + 0.74, sy + 10.4)
            draw.box(METAL1, sx - 1.25, sy + 10.35, sx + 0.23, sy + 11.05)
            draw.box(METAL1, sx + 0.58, sy + 10.35, sx + 2.05, sy + 11.05)
            draw.box(GATPOLY, sx + 0.34, sy + 10.18, sx + 0.47, sy + 11.7)
            draw.place(cells["via_poly"], sx + 0.405, sy + 11.8)
            draw.box(METAL1, sx + 0.275, sy + 11.72, sx + 0.535, sy + 12.7)
            draw.place(cells["ptap"], sx + 3.0, sy + 4.5)
            draw.place(cells["rhigh"], sx + 19.12, sy + 10.0, rotation=180)
            draw.box(METAL1, sx + 5.6, sy + 10.25, sx + 6.3, sy + 11.05)
            draw.box(METAL1, sx + 18.52, sy + 10.15, sx + 19.22, sy + 11.05)
            for net, dx, dy in ((mid, -0.9, 10.7), ("range_a", 0.405, 12.4), (node, 1.7, 10.7),
                                ("vss", 3.5, 5.0), (mid, 5.95, 10.7), (node, 18.87, 10.7)):
                riser(net, sx + dx, sy + dy)

    # PORTS
    for port in PORTS:
        x = right_edge if port.startswith("o") else 0.0
        draw.label(METAL3, port, x, line(port, x))

    # SPINE LINES AND SHIELDS
    bar_x = -3.0
    draw.vwire(METAL2, bar_x, spine_bottom, 0.0, RISER)
    draw.place(cells["via_m2m3"], bar_x, line("vss", bar_x))
    for index in range(len(SPINE) + 1):
        draw.hwire(METAL3, bar_x - 0.5, right_edge + 1.5, -SPINE_PITCH * index, SPINE_SHIELD)
        draw.place(cells["via_m2m3"], bar_x, -SPINE_PITCH * index)
    # the four lines of a group share one extent, so each branch gets the same line
    extent = {}
    for net, xs in taps.items():
        low, high = extent.get(spine_group(net), (min(xs), max(xs)))
        extent[spine_group(net)] = (min(low, *xs), max(high, *xs))
    spans = {}
    for net in taps:
        low, high = extent[spine_group(net)]
        x0, x1 = low - 1.0, high + 1.0
        row = spans.setdefault(spine_row(net), {})
        for other, (o0, o1) in row.items():
            if x0 < o1 + 3.0 and o0 < x1 + 3.0:
                raise SystemExit(f"error: spine nets {net} and {other} overlap in one row")
        row[net] = (x0, x1)
        draw.hwire(METAL3, x0, x1, line_y[spine_row(net)], SPINE_LINE)

    library.add(top)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) * 1e-6:.4f} mm2")


def main():
    parser = argparse.ArgumentParser(description="Draw the Ormira filter core from the kit's PCells.")
    parser.add_argument("output", help="GDS file to write, e.g. build/gds/ormira_ppf.gds")
    arguments = parser.parse_args()
    if not arguments.output.endswith(".gds"):
        parser.error("the output must be a .gds file")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("error: PDK_ROOT is not set")
    build(arguments.output)


if __name__ == "__main__":
    main()
