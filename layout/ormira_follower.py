#!/usr/bin/env python3
from kit import GATPOLY, METAL1, METAL2, NWELL, Block, main

# RING
RING = 1.0           # tie ring width
MARGIN = 1.5         # tie ring to the transistor rows

# CURRENT SOURCE ROW
# Twelve 7.2 um fingers of xcs with a dummy at each end in one diffusion. The dummies' outer
# strips and gates are on vss like the sources beside them, so LVS drops them as shorted.
SOURCE_FINGERS = 12
SOURCE_W = 7.2
SOURCE_L = 4.0
SOURCE_PITCH = 4.38  # strip to strip in the kit's PCell at l=4u

# FOLLOWER ROW
# Eight 10 um fingers of xsf with a dummy at each end in one diffusion, sources at both ends.
# The dummies' gates and outer strips are on out, so d, g and s are one net and LVS drops them.
FOLLOWER_FINGERS = 8
FOLLOWER_W = 10.0
FOLLOWER_L = 0.13
FOLLOWER_PITCH = 0.51

# SWITCH
SWITCH_W = 10.0
SWITCH_L = 0.3

STRIP = 0.16         # the PCell's source and drain Metal1
STRIP_OFFSET = 0.07
POLY_OFFSET = 0.34   # first gate's left edge
POLY_OVERHANG = 0.18
BAR = 0.4            # gate poly bars and Metal1 collecting bars
TRACK = 0.6          # Metal2 tracks


def strip_x(x, pitch, index):
    return x + STRIP_OFFSET + STRIP / 2 + pitch * index


def gate_x(x, pitch, length, index):
    return x + POLY_OFFSET + pitch * index + length / 2


def build(output):
    block = Block("ormira_follower", output)

    source = block.device("nmos", w=f"{SOURCE_W * (SOURCE_FINGERS + 2):g}u", l=f"{SOURCE_L:g}u",
                          ng=SOURCE_FINGERS + 2)
    follower = block.device("nmos", w=f"{FOLLOWER_W * (FOLLOWER_FINGERS + 2):g}u", l=f"{FOLLOWER_L:g}u",
                            ng=FOLLOWER_FINGERS + 2)
    switch = block.device("pmos", w=f"{SWITCH_W:g}u", l=f"{SWITCH_L:g}u", ng=1)
    ntap = block.device("ntap1", w="1u", l="1u")
    poly_contact = block.via("poly_m1", 1, 1)
    via_strip = block.via("m1_m2", 1, 2)
    via_bar = block.via("m1_m2", 2, 1)

    source_width = SOURCE_PITCH * (SOURCE_FINGERS + 2) + 0.3
    follower_width = FOLLOWER_PITCH * (FOLLOWER_FINGERS + 2) + 0.3
    width = round(2 * (RING + MARGIN) + source_width, 1)

    # CURRENT SOURCE
    sx, sy = RING + MARGIN, RING + 1.2
    block.place(source, sx, sy)
    source_top = sy + SOURCE_W
    strips = range(SOURCE_FINGERS + 3)
    drains = [i for i in strips if i % 2 == 0 and 0 < i < SOURCE_FINGERS + 2]

    # sources and dummies down to the ring
    vss_bar = (RING - 0.5, sy - 0.4)
    block.box(METAL1, sx, vss_bar[0], sx + source_width, vss_bar[1])
    for i in strips:
        if i not in drains:
            x = strip_x(sx, SOURCE_PITCH, i)
            block.vwire(METAL1, x, vss_bar[0], sy + 0.1, STRIP)
    for k in (0, SOURCE_FINGERS + 1):
        x = gate_x(sx, SOURCE_PITCH, SOURCE_L, k)
        block.box(GATPOLY, x - SOURCE_L / 2, sy - POLY_OVERHANG, x + SOURCE_L / 2, vss_bar[1] - 0.45)
        block.place(poly_contact, x, vss_bar[1] - 0.3)

    # nbias gate bar
    first = gate_x(sx, SOURCE_PITCH, SOURCE_L, 1) - SOURCE_L / 2
    last = gate_x(sx, SOURCE_PITCH, SOURCE_L, SOURCE_FINGERS) + SOURCE_L / 2
    poly_bar = source_top + POLY_OVERHANG
    block.box(GATPOLY, first, poly_bar, last, poly_bar + BAR)
    nbias_y = poly_bar + BAR / 2
    for k in range(1, SOURCE_FINGERS + 1):
        block.place(poly_contact, gate_x(sx, SOURCE_PITCH, SOURCE_L, k), nbias_y)
    nbias_end = sx + source_width + 0.6
    block.hwire(METAL1, first, nbias_end, nbias_y, 0.3)
    block.place(via_bar, nbias_end - 0.35, nbias_y)
    block.hwire(METAL2, nbias_end - 0.7, width, nbias_y, TRACK)
    block.pin(METAL2, "nbias", width - RING, nbias_y - TRACK / 2, width, nbias_y + TRACK / 2)

    # drains on a Metal2 track across the row
    out_y = source_top - 0.8
    for i in drains:
        block.place(via_strip, strip_x(sx, SOURCE_PITCH, i), out_y)
    block.hwire(METAL2, 0.0, strip_x(sx, SOURCE_PITCH, drains[-1]) + 0.1, out_y, TRACK)
    block.pin(METAL2, "out", 0.0, out_y - TRACK / 2, RING, out_y + TRACK / 2)

    # FOLLOWER
    # Over the middle of the current source, with the drain switch to its right.
    fx = sx + source_width / 2 - follower_width / 2 - 4.0
    out_bar = (nbias_y + 0.15 + 0.3, nbias_y + 0.15 + 0.3 + BAR)
    fy = out_bar[1] + 0.45
    block.place(follower, fx, fy)
    follower_top = fy + FOLLOWER_W
    strips = range(FOLLOWER_FINGERS + 3)
    drains = [i for i in strips if i % 2 == 0 and 0 < i < FOLLOWER_FINGERS + 2]

    # sources and dummies on the out bar below the row
    block.box(METAL1, fx + STRIP_OFFSET, out_bar[0], fx + follower_width - STRIP_OFFSET, out_bar[1])
    for i in strips:
        if i not in drains:
            block.vwire(METAL1, strip_x(fx, FOLLOWER_PITCH, i), out_bar[0], fy + 0.1, STRIP)
    for k in (0, FOLLOWER_FINGERS + 1):
        x = gate_x(fx, FOLLOWER_PITCH, FOLLOWER_L, k)
        block.box(GATPOLY, x - FOLLOWER_L / 2, out_bar[0] + 0.05, x + FOLLOWER_L / 2, fy - POLY_OVERHANG)
        block.place(poly_contact, x, (out_bar[0] + out_bar[1]) / 2)
    centre = fx + follower_width / 2
    block.place(via_bar, centre, (out_bar[0] + out_bar[1]) / 2)
    block.vwire(METAL2, centre, out_y - TRACK / 2, out_bar[1], TRACK)

    # in gate bar
    first = gate_x(fx, FOLLOWER_PITCH, FOLLOWER_L, 1) - 0.15
    last = gate_x(fx, FOLLOWER_PITCH, FOLLOWER_L, FOLLOWER_FINGERS) + 0.15
    poly_bar = follower_top + POLY_OVERHANG
    block.box(GATPOLY, first, poly_bar, last, poly_bar + BAR)
    in_y = poly_bar + BAR / 2
    for k in range(1, FOLLOWER_FINGERS + 1):
        block.place(poly_contact, gate_x(fx, FOLLOWER_PITCH, FOLLOWER_L, k), in_y)
    block.hwire(METAL1, first, last, in_y, 0.3)
    block.place(via_bar, centre, in_y)

    # drains on a Metal2 track to the switch
    drain_y = follower_top - 0.8
    for i in drains:
        block.place(via_strip, strip_x(fx, FOLLOWER_PITCH, i), drain_y)

    # DRAIN SWITCH
    # Drain strip on the left, facing the follower, source and well tie on the right.
    px, py = fx + follower_width + 2.5, fy
    block.place(switch, px, py)
    block.box(NWELL, px - 0.31, py - 0.31, px + 3.24, py + SWITCH_W + 0.31)
    block.place(ntap, px + 2.0, py + SWITCH_W / 2 - 0.5)
    block.box(METAL1, px + 0.75, py + SWITCH_W / 2 - 0.4, px + 2.92, py + SWITCH_W / 2 + 0.4)
    switch_drain = px + STRIP_OFFSET + STRIP / 2
    block.place(via_strip, switch_drain, drain_y)
    block.hwire(METAL2, strip_x(fx, FOLLOWER_PITCH, drains[0]) - 0.1, switch_drain + 0.1, drain_y, TRACK)

    # pd gate contact above the row
    gate = px + POLY_OFFSET + SWITCH_L / 2
    block.box(GATPOLY, px + POLY_OFFSET, py + SWITCH_W, px + POLY_OFFSET + SWITCH_L, py + SWITCH_W + 0.6)
    block.place(poly_contact, gate, py + SWITCH_W + 0.45)
    block.box(METAL1, gate - 0.13, py + SWITCH_W + 0.37, gate + 0.13, py + SWITCH_W + 1.05)
    block.place(block.via("m1_m2", 1, 1), gate, py + SWITCH_W + 0.85)

    # TIE RING AND PORTS
    # the pd contact is the highest Metal1, 1.05 um over the rows
    top = height = round(follower_top + 2.5, 1)
    block.vwire(METAL2, centre, in_y - 0.2, top, TRACK)
    block.pin(METAL2, "in", centre - TRACK / 2, top - RING, centre + TRACK / 2, top)
    block.vwire(METAL2, gate, py + SWITCH_W + 0.6, top, TRACK)
    block.pin(METAL2, "pd", gate - TRACK / 2, top - RING, gate + TRACK / 2, top)
    tie = px + 2.5
    block.place(via_bar, tie, py + SWITCH_W / 2)
    block.vwire(METAL2, tie, py + SWITCH_W / 2 - 0.2, top, TRACK)
    block.pin(METAL2, "vdd", tie - TRACK / 2, top - RING, tie + TRACK / 2, top)

    block.tie_ring(0.0, 0.0, width, height, RING)
    block.pin(METAL1, "vss", RING + 0.5, 0.1, RING + 2.5, RING - 0.1)

    # matched rows and their wiring
    block.no_fill(RING + 0.3, RING + 0.3, width - RING - 0.3, height - RING - 0.3)
    block.boundary()
    block.write()


if __name__ == "__main__":
    main(build, "Draw the Ormira input follower from the kit's PCells.")
