import argparse
import math
import os
import sys

import gdstk

GRID = 0.005

# KIT LAYERS (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
NWELL = (31, 0)
PSD = (14, 0)
BOUNDARY = (189, 0)
PIN_SHAPE = 2
PIN_TEXT = 25
NO_FILL = 23

# Layers that chip-level fill would reach, each with a no-fill datatype. Activ is left out:
# with any Activ no-fill (1/23) in a cell, Magic's extraction in sign-off finds no rppd, and
# over poly it floats every gate, even with the poly and resistors cut out of the block.
FILL_LAYERS = [GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]

# Magic reads a no-fill shape as an obstruction on its layer's plane, and a wire edge that meets
# an obstruction instead of space gets no fringe or sidewall capacitance. So Block.write cuts each
# no-fill back by FILL_HALO around the drawn shapes of its own layer. The ring must stay narrower
# than the kit filler's smallest tile plus its keep-out from drawn metal (1.0 + 0.42 um), so that
# no fill can land in it.
FILL_HALO = 1.2

# VIA STACKS (bottom, top, extra counts)
VIAS = {
    "poly_m1": ("GatPoly", "Metal1", {}),
    "m1_m2": ("Metal1", "Metal2", {}),
    "m2_m3": ("Metal2", "Metal3", {}),
    "m3_m4": ("Metal3", "Metal4", {}),
    "m4_m5": ("Metal4", "Metal5", {}),
    "m1_m3": ("Metal1", "Metal3", {}),
    "m1_m4": ("Metal1", "Metal4", {}),
    "m1_m5": ("Metal1", "Metal5", {}),
    "m2_m5": ("Metal2", "Metal5", {}),
    "m3_m5": ("Metal3", "Metal5", {}),
    "m3_tm1": ("Metal3", "TopMetal1", {"vt1_columns": 1, "vt1_rows": 1}),
    "m4_tm1": ("Metal4", "TopMetal1", {"vt1_columns": 1, "vt1_rows": 1}),
    "m5_tm1": ("Metal5", "TopMetal1", {"vt1_columns": 1, "vt1_rows": 1}),
    "m5_tm2": ("Metal5", "TopMetal2", {"vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}),
    "tm1_tm2": ("TopMetal1", "TopMetal2", {"vt2_columns": 1, "vt2_rows": 1}),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# KIT GENERATORS
class Kit:
    def __init__(self, scratch):
        os.makedirs(scratch, exist_ok=True)
        # The library writes its modules under fixed names in TMPDIR while it loads, so every
        # block script takes a scratch folder of its own.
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


# BLOCK
class Block:
    """One drawn block: its library, top cell and the kit cells that it places."""

    def __init__(self, name, output):
        self.name = name
        self.output = output
        self.kit = Kit(os.path.join(os.path.dirname(os.path.abspath(output)), f"pcell_tmp_{name}"))
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.cells = {}

    def device(self, pcell, **params):
        """A kit cell, made once for each set of parameters."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.kit.cell(f"{self.name}_{pcell}_{len(self.cells)}", pcell, **params)
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]

    def via(self, kind, columns=2, rows=2):
        bottom, top, extra = VIAS[kind]
        return self.device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows, **extra)

    # shapes
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation),
                                     x_reflection=mirror))

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=PIN_TEXT))

    def pin(self, layer, name, x0, y0, x1, y1):
        """A port: metal, its pin shape and its label."""
        self.box(layer, x0, y0, x1, y1)
        self.box((layer[0], PIN_SHAPE), x0, y0, x1, y1)
        self.label(layer, name, (x0 + x1) / 2, (y0 + y1) / 2)

    def no_fill(self, x0, y0, x1, y1, layers=FILL_LAYERS):
        for layer in layers:
            self.box((layer[0], NO_FILL), x0, y0, x1, y1)

    def tie_ring(self, x0, y0, x1, y1, width=1.0):
        """A substrate-tie ring with (x0, y0, x1, y1) as its outer edge, Metal1 closed at the corners."""
        # The side bars stop short of the top and bottom bars, because their contact rows
        # would otherwise meet closer than the contact spacing.
        gap = 0.3
        horizontal = self.device("ptap1", w=f"{snap(x1 - x0)}u", l=f"{snap(width)}u")
        vertical = self.device("ptap1", w=f"{snap(width)}u", l=f"{snap(y1 - y0 - 2 * (width + gap))}u")
        self.place(horizontal, x0, y0)
        self.place(horizontal, x0, y1 - width)
        self.place(vertical, x0, y0 + width + gap)
        self.place(vertical, x1 - width, y0 + width + gap)
        for x in (x0, x1 - width):
            self.box(METAL1, x + 0.08, y0 + width - 0.2, x + width - 0.08, y0 + width + gap + 0.2)
            self.box(METAL1, x + 0.08, y1 - width - gap - 0.2, x + width - 0.08, y1 - width + 0.2)
            self.box(PSD, x - 0.03, y0 + width - 0.1, x + width + 0.03, y0 + width + gap + 0.1)
            self.box(PSD, x - 0.03, y1 - width - gap - 0.1, x + width + 0.03, y1 - width + 0.1)

    def boundary(self, margin=0.0):
        (x0, y0), (x1, y1) = self.top.bounding_box()
        self.box(BOUNDARY, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def cut_no_fill(self):
        for layer, _ in FILL_LAYERS:
            regions = [polygon for polygon in self.top.polygons
                       if polygon.layer == layer and polygon.datatype == NO_FILL]
            if not regions:
                continue
            shapes = self.top.get_polygons(layer=layer, datatype=0)
            if not shapes:
                continue
            keep_out = gdstk.offset(shapes, FILL_HALO, join="miter", use_union=True)
            self.top.remove(*regions)
            self.top.add(*gdstk.boolean(regions, keep_out, "not", layer=layer, datatype=NO_FILL))

    def write(self):
        self.cut_no_fill()
        self.library.add(self.top)
        os.makedirs(os.path.dirname(os.path.abspath(self.output)), exist_ok=True)
        self.library.write_gds(self.output)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{self.output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) * 1e-6:.4f} mm2")


def main(build, description):
    """Command line of a block script: one GDS path, and the kit under PDK_ROOT."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", help="GDS file to write, e.g. build/gds/BLOCK.gds")
    arguments = parser.parse_args()
    if not arguments.output.endswith(".gds"):
        parser.error("the output must be a .gds file")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("error: PDK_ROOT is not set")
    build(arguments.output)
