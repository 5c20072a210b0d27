"""Draws the cdac cell: the two 4+4 split arrays of acabridge as one 10 x 10 grid of cap_cmim units."""

import argparse
from pathlib import Path

import gdstk

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# unit: the kit's cap_cmim PCell at w = l = 5 um, from the MIM's lower left corner
UNIT = 5.0
BOTTOM_ENCLOSURE = 0.6
TOP_PLATE = (-0.02, 5.02)
VMIM_SIZE = 0.42
VMIM_STARTS = (0.4, 1.66, 2.92, 4.18)

# TopMetal1 and its vias
TM1_WIDTH = 1.64
TM1_SPACE = 1.64
TV1_SIZE = 0.42
TV1_ENCLOSURE = 0.42
STUB = (1.5, 3.5)

# grid: three TopMetal1 tracks between two columns, a fence between two rows
PITCH_X = round(TOP_PLATE[1] - TOP_PLATE[0] + 4 * TM1_SPACE + 3 * TM1_WIDTH, 3)
PITCH_Y = 10.0
COLUMNS = 10
ROWS = 10

# Metal5 guard ring around every bottom plate
GUARD_SPACE = 0.3
GUARD_WIDTH = 1.0

# substrate tap ring under the outer guard: Activ and Metal1 inset from the guard's edges
TAP_INSET = 0.1
PSD_ENCLOSURE = 0.1
CONT_SIZE = 0.16
CONT_PITCH = 0.5
VIA_SIZE = 0.19
VIA_SPACE = 0.22

# bit tracks on Metal3 under each column, by rank (8 units, 4, 2, single)
TRACK_STARTS = (0.5, 1.6, 2.7, 3.8)
TRACK_WIDTH = 0.7
LANDING = (0.3, 1.0)
BUS_WIDTH = 0.5
BUS_PITCH = 1.5

# trim combs on Metal5
FINGER_WIDTH = 0.2
FINGER_PITCH = 0.45
CC_OVERLAP = 1.0
VSS_OVERLAP = 4.0

# TopMetal1 tracks of each channel, left to right. Channel k lies between grid columns k and k + 1.
# Each core column's strap lies on one side of it, its units' stubs reach it, and a vss track
# separates every two straps of different nets. The routes carry the bridges' top plates.
CHANNELS = [
    ("vss", "vss", "top_p"),
    ("vss", "vss", "top_n"),
    ("vss", "route_n", "vss"),
    ("mid_n", "vss", "mid_p"),
    ("vss", "route_p", "vss"),
    ("mid_p", "vss", "mid_n"),
    ("vss", "vss", "vss"),
    ("top_n", "vss", "vss"),
    ("top_p", "vss", "vss"),
]
BROKEN = {(2, 2), (4, 0)}

# Rank of each core row in a group's first column (0: the 8-unit bit, 1: 4 units, 2: 2 units,
# 3: the single unit). The partner column takes the rows reversed, so point reflection about the
# array's centre maps every group, and every bit of two or more units, onto itself.
PATTERN = (0, 1, 2, 0, 0, 3, 1, 0)

# core column: side, node, bits by rank, rows reversed, side of its strap
GROUPS = {
    0: ("p", "top", ("7", "6", "5", "4"), False, -1),
    1: ("n", "top", ("7", "6", "5", "4"), False, -1),
    2: ("n", "mid", ("3", "2", "1", "bridge"), False, +1),
    3: ("p", "mid", ("3", "2", "1", "bridge"), False, -1),
    4: ("p", "mid", ("3", "2", "1", "0"), True, +1),
    5: ("n", "mid", ("3", "2", "1", "0"), True, -1),
    6: ("n", "top", ("7", "6", "5", "term"), True, +1),
    7: ("p", "top", ("7", "6", "5", "term"), True, +1),
}
BRIDGE_COLUMNS = (2, 3)
BIT_ORDER = ("7", "6", "5", "4", "term", "3", "2", "1", "0")

# Combs above the array between two TopMetal1 tracks (channel, track): the mid node's, then the
# other node's. Each pair mirrors the other side's about the channel between them.
CC_COMBS = (((3, 2), (4, 1)), ((3, 0), (2, 1)))
VSS_COMBS = (((5, 0), (4, 2)), ((5, 2), (6, 0)))


def bit_net(side, bit):
    return f"term_{side}" if bit == "term" else f"bot_{side}{bit}"


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, name, x0, y0, x1, y1):
    rect(cell, (layer[0], PIN_DATATYPE), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT_DATATYPE))


def column_x(grid_column):
    return round(grid_column * PITCH_X, 3)


def row_y(grid_row):
    return grid_row * PITCH_Y


def track_x(channel, track):
    left = round(column_x(channel) + TOP_PLATE[1] + TM1_SPACE + track * (TM1_WIDTH + TM1_SPACE), 3)
    return left, left + TM1_WIDTH


def top_vias(cell, left, right, y0, y1):
    """TopVia1s down the middle of a TopMetal1 track between y0 and y1."""
    middle = (left + right) / 2
    y = y0 + TV1_ENCLOSURE
    while y + TV1_SIZE + TV1_ENCLOSURE <= y1 + 1e-6:
        rect(cell, TOPVIA1, middle - TV1_SIZE / 2, y, middle + TV1_SIZE / 2, y + TV1_SIZE)
        y += 2 * TV1_SIZE


def via_pair(cell, layer, left, y):
    """Two 0.19 um vias side by side across a 0.7 um track."""
    rect(cell, layer, left + 0.04, y, left + 0.23, y + 0.19)
    rect(cell, layer, left + 0.47, y, left + 0.66, y + 0.19)


def placement():
    """{(core column, core row): (side, node, bit)} of the 64 active units."""
    units = {}
    for column, (side, node, bits, reverse, _) in GROUPS.items():
        for row, rank in enumerate(PATTERN[::-1] if reverse else PATTERN):
            units[(column, row)] = (side, node, bits[rank])
    return units


def draw_unit(cell, x, y):
    rect(cell, MIM, x, y, x + UNIT, y + UNIT)
    rect(cell, METAL5, x - BOTTOM_ENCLOSURE, y - BOTTOM_ENCLOSURE, x + UNIT + BOTTOM_ENCLOSURE, y + UNIT + BOTTOM_ENCLOSURE)
    rect(cell, TOPMETAL1, x + TOP_PLATE[0], y + TOP_PLATE[0], x + TOP_PLATE[1], y + TOP_PLATE[1])
    for vx in VMIM_STARTS:
        for vy in VMIM_STARTS:
            rect(cell, VMIM, x + vx, y + vy, x + vx + VMIM_SIZE, y + vy + VMIM_SIZE)


def draw_stack(cell, x, y):
    """Via1 to Via4, two by two, from the tap's Metal1 up to the guard's Metal5, centred on (x, y)."""
    half = VIA_SIZE + VIA_SPACE / 2
    pad = half + TAP_INSET
    for layer in (METAL2, METAL3, METAL4):
        rect(cell, layer, x - pad, y - pad, x + pad, y + pad)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        for vx in (x - half, x + VIA_SPACE / 2):
            for vy in (y - half, y + VIA_SPACE / 2):
                rect(cell, layer, vx, vy, vx + VIA_SIZE, vy + VIA_SIZE)


def draw_tap(cell, x0, y0, x1, y1, horizontal):
    """One side of the tap ring: pSD over Activ, a row of contacts and Metal1 over them."""
    rect(cell, PSD, x0 - PSD_ENCLOSURE, y0 - PSD_ENCLOSURE, x1 + PSD_ENCLOSURE, y1 + PSD_ENCLOSURE)
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, METAL1, x0, y0, x1, y1)
    width = y1 - y0 if horizontal else x1 - x0
    length = x1 - x0 if horizontal else y1 - y0
    count = int((length - width) / CONT_PITCH) + 1
    first = round((length - (count - 1) * CONT_PITCH - CONT_SIZE) / 2, 2)
    across = (width - CONT_SIZE) / 2
    for index in range(count):
        along = first + index * CONT_PITCH
        if horizontal:
            rect(cell, CONT, x0 + along, y0 + across, x0 + along + CONT_SIZE, y0 + across + CONT_SIZE)
        else:
            rect(cell, CONT, x0 + across, y0 + along, x0 + across + CONT_SIZE, y0 + along + CONT_SIZE)


def draw_stub(cell, x, y, side, reach=TM1_SPACE):
    if side > 0:
        rect(cell, TOPMETAL1, x + TOP_PLATE[1], y + STUB[0], x + TOP_PLATE[1] + reach, y + STUB[1])
    else:
        rect(cell, TOPMETAL1, x + TOP_PLATE[0] - reach, y + STUB[0], x + TOP_PLATE[0], y + STUB[1])


def draw_comb(cell, near, far, y, fingers, overlap):
    """Metal5 fingers between the inner edges of two spines, the near spine's on both outsides."""
    middle = (near + far) / 2
    toward = 1 if far > near else -1
    near_end = middle + toward * overlap / 2
    far_end = middle - toward * overlap / 2
    for index in range(2 * fingers + 1 if fingers else 0):
        start, end = (near, near_end) if index % 2 == 0 else (far, far_end)
        y0 = y + index * FINGER_PITCH
        rect(cell, METAL5, min(start, end), y0, max(start, end), y0 + FINGER_WIDTH)


def draw_pad(cell, left, right, bus):
    """TopMetal1 pad and TopVia2 where a track ends on its TopMetal2 bus."""
    middle = (left + right) / 2
    rect(cell, TOPMETAL1, middle - 1.0, bus, middle + 1.0, bus + 2.0)
    rect(cell, TOPVIA2, middle - 0.45, bus + 0.55, middle + 0.45, bus + 1.45)


def build(cc_fingers, vss_fingers):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac")
    units = placement()

    ring = BOTTOM_ENCLOSURE + GUARD_SPACE + GUARD_WIDTH
    array_left = column_x(0) - ring
    array_right = column_x(COLUMNS - 1) + UNIT + ring
    array_bottom = row_y(0) - ring
    array_top = row_y(ROWS - 1) + UNIT + ring
    bridge_row = PATTERN.index(3) + 1
    stub_bottom = row_y(bridge_row) + STUB[0]
    stub_top = row_y(bridge_row) + STUB[1]

    comb_bottom = array_top + 2.0
    comb_height = max(2 * max(cc_fingers, vss_fingers, 2) * FINGER_PITCH + FINGER_WIDTH, 2.0)
    comb_top = comb_bottom + comb_height
    bus_y = {"top_n": comb_top + 2.0, "top_p": comb_top + 6.0, "mid_p": array_bottom - 4.0, "mid_n": array_bottom - 8.0}
    bit_buses = [bit_net(side, bit) for bit in BIT_ORDER for side in ("p", "n")]
    bit_bus_y = {net: array_bottom - 18.0 - BUS_PITCH * index for index, net in enumerate(bit_buses)}

    # units, dummies and their stubs
    for grid_column in range(COLUMNS):
        for grid_row in range(ROWS):
            x, y = column_x(grid_column), row_y(grid_row)
            draw_unit(cell, x, y)
            active = units.get((grid_column - 1, grid_row - 1))
            if active is None:
                toward = +1 if grid_column < COLUMNS - 1 and CHANNELS[grid_column][0] == "vss" else -1
                draw_stub(cell, x, y, toward)
                rect(cell, METAL5, x - BOTTOM_ENCLOSURE - GUARD_SPACE, y + STUB[0], x - BOTTOM_ENCLOSURE, y + STUB[1])
            elif active[2] == "bridge":
                draw_stub(cell, x, y, -GROUPS[grid_column - 1][4], 2 * TM1_SPACE + TM1_WIDTH)
            else:
                draw_stub(cell, x, y, GROUPS[grid_column - 1][4])

    # Bridges. The top plate's stub crosses the broken vss track beside it to a route in the
    # middle of the next channel, which climbs to the top bus above the array. The route has vss
    # on both sides and a vss Metal5 sheet below it, so the nearest metal that an LSB bottom plate
    # or bit track sees in that channel is vss, and the bridge's top plate has vss fences above and
    # below it. The Metal5 plate reaches its mid strap on the other side by a bar.
    guard_cuts = set()
    for column in BRIDGE_COLUMNS:
        strap_side = GROUPS[column][4]
        x, y = column_x(column + 1), row_y(bridge_row)
        strap = track_x(column + 1 if strap_side > 0 else column, 0 if strap_side > 0 else 2)
        if strap_side > 0:
            rect(cell, METAL5, x + UNIT + BOTTOM_ENCLOSURE, y + STUB[0], strap[1] - 0.1, y + STUB[1])
        else:
            rect(cell, METAL5, strap[0] + 0.1, y + STUB[0], x - BOTTOM_ENCLOSURE, y + STUB[1])
        top_vias(cell, *strap, y + STUB[0] - 0.02, y + STUB[1])
        guard_cuts.add((column + 1, strap_side))

    # Metal5 guard ring, cut where a bridge bar leaves
    cut = (stub_bottom - GUARD_SPACE, stub_top + GUARD_SPACE)
    for grid_column in range(COLUMNS):
        x = column_x(grid_column)
        for side, left in ((-1, x - ring), (+1, x + UNIT + BOTTOM_ENCLOSURE + GUARD_SPACE)):
            if (grid_column, side) in guard_cuts:
                rect(cell, METAL5, left, array_bottom, left + GUARD_WIDTH, cut[0])
                rect(cell, METAL5, left, cut[1], left + GUARD_WIDTH, array_top)
            else:
                rect(cell, METAL5, left, array_bottom, left + GUARD_WIDTH, array_top)
        for grid_row in range(ROWS - 1):
            rect(cell, METAL5, x - ring, row_y(grid_row) + UNIT + BOTTOM_ENCLOSURE + GUARD_SPACE,
                 x + UNIT + ring, row_y(grid_row + 1) - BOTTOM_ENCLOSURE - GUARD_SPACE)
    for y in (array_bottom, array_top - GUARD_WIDTH):
        rect(cell, METAL5, array_left, y, array_right, y + GUARD_WIDTH)

    # Substrate taps under the outer guard, so that the substrate is vss. The stacks sit in the
    # channels and between rows, clear of the Metal3 bit tracks that cross the bottom side.
    tap = GUARD_WIDTH - 2 * TAP_INSET
    tap_left, tap_right = array_left + TAP_INSET, array_right - TAP_INSET
    tap_bottom, tap_top = array_bottom + TAP_INSET, array_top - TAP_INSET - tap
    for y in (tap_bottom, tap_top):
        draw_tap(cell, tap_left, y, tap_right, y + tap, True)
    for x in (tap_left, tap_right - tap):
        draw_tap(cell, x, tap_bottom + tap, x + tap, tap_top, False)

    middle = GUARD_WIDTH / 2
    across = [array_left + middle, array_right - middle]
    across += [column_x(channel) + (UNIT + PITCH_X) / 2 for channel in range(COLUMNS - 1)]
    for x in across:
        draw_stack(cell, x, array_bottom + middle)
        draw_stack(cell, x, array_top - middle)
    for grid_row in range(ROWS - 1):
        for x in across[:2]:
            draw_stack(cell, x, row_y(grid_row) + (UNIT + PITCH_Y) / 2)

    # Metal5 sheet under every top-node track, out to the guard beside it. Without it a bit track
    # couples to the strap across the open channel, 0.2 to 0.4 fF a track in the extraction.
    for channel, nets in enumerate(CHANNELS):
        for track, net in enumerate(nets):
            if net.startswith(("top", "route")):
                left, right = track_x(channel, track)
                left = column_x(channel) + UNIT + BOTTOM_ENCLOSURE + GUARD_SPACE if track < 2 else left - GUARD_SPACE
                right = column_x(channel + 1) - BOTTOM_ENCLOSURE - GUARD_SPACE if track > 0 else right + GUARD_SPACE
                rect(cell, METAL5, left, array_bottom, right, array_top)

    # TopMetal1 fences between rows. Every top-node column has them, so each top unit sees the
    # same surroundings. In the mid columns only the bridges need them.
    fence = round(UNIT + (PITCH_Y - UNIT - TM1_WIDTH) / 2, 3)
    for grid_column in range(COLUMNS):
        x = column_x(grid_column)
        node = GROUPS.get(grid_column - 1, (None, "top"))[1]
        for grid_row in range(ROWS - 1):
            if node == "mid" and grid_row not in (bridge_row - 1, bridge_row):
                continue
            y = row_y(grid_row) + fence
            rect(cell, TOPMETAL1, x + TOP_PLATE[0], y, x + TOP_PLATE[1], y + TM1_WIDTH)
            for vx in VMIM_STARTS:
                rect(cell, TOPVIA1, x + vx, y + 0.61, x + vx + TV1_SIZE, y + 0.61 + TV1_SIZE)

    # bit tracks, each unit dropping onto its own through a Metal4 landing under the MIM
    for column, (side, _, bits, _, _) in GROUPS.items():
        x = column_x(column + 1)
        for rank, bit in enumerate(bits):
            if bit == "bridge":
                continue
            left = x + TRACK_STARTS[rank]
            bottom = bit_bus_y[bit_net(side, bit)]
            rect(cell, METAL3, left, bottom, left + TRACK_WIDTH, row_y(ROWS - 1) - 2.0)
            via_pair(cell, VIA3, left, bottom + 0.155)
            for row in range(8):
                if units[(column, row)][2] == bit:
                    y = row_y(row + 1)
                    rect(cell, METAL4, left, y + LANDING[0], left + TRACK_WIDTH, y + LANDING[1])
                    via_pair(cell, VIA3, left, y + LANDING[0] + 0.255)
                    via_pair(cell, VIA4, left, y + LANDING[0] + 0.255)

    # Metal4 over the tracks where they cross the gap between two bottom plates. A top plate's edge
    # otherwise reaches a track through the Metal5 slot beside its own bottom plate, 4 to 7 aF at
    # each of nine crossings.
    for column in GROUPS:
        x = column_x(column + 1)
        for grid_row in range(ROWS - 1):
            y0 = row_y(grid_row) + UNIT + BOTTOM_ENCLOSURE - 0.5
            y1 = row_y(grid_row + 1) - BOTTOM_ENCLOSURE + 0.5
            rect(cell, METAL4, x - 0.3, y0, x + UNIT + 0.3, y1)
            for left in (x + 0.2, x + 2.2, x + 4.2):
                via_pair(cell, VIA4, left, (y0 + y1) / 2 - 0.095)

    # bit buses below the array, between two vss lines so that every bus has two neighbours
    for net, y in bit_bus_y.items():
        rect(cell, METAL4, array_left - 6.0, y, array_right, y + BUS_WIDTH)
        label(cell, METAL4, net, array_left - 6.0, y, array_left - 5.0, y + BUS_WIDTH)
    first, last = max(bit_bus_y.values()) + BUS_PITCH, min(bit_bus_y.values()) - BUS_PITCH
    for y in (first, last):
        rect(cell, METAL4, array_left - 6.0, y, array_right + 2.0, y + BUS_WIDTH)
    rect(cell, METAL4, array_right + 1.0, last, array_right + 2.0, array_bottom + GUARD_WIDTH)
    rect(cell, METAL5, array_right - 1.0, array_bottom, array_right + 2.0, array_bottom + GUARD_WIDTH)
    via_pair(cell, VIA4, array_right + 1.15, array_bottom + 0.4)

    # trim combs, with their spines under the TopMetal1 tracks
    for combs, fingers, overlap in ((CC_COMBS, cc_fingers, CC_OVERLAP), (VSS_COMBS, vss_fingers, VSS_OVERLAP)):
        for near, far in combs:
            near, far = track_x(*near), track_x(*far)
            if near[0] < far[0]:
                draw_comb(cell, near[1], far[0], comb_bottom, fingers, overlap)
            else:
                draw_comb(cell, near[0], far[1], comb_bottom, fingers, overlap)
            for left, right in (near, far):
                rect(cell, METAL5, left, comb_bottom, right, comb_top)
                top_vias(cell, left, right, comb_bottom, comb_top)
    spines = {track for pair in CC_COMBS + VSS_COMBS for track in pair}

    # TopMetal1 tracks. The mid straps end on their buses below the array, the inner one first, so
    # no strap crosses a bus of another net. The top straps end on theirs above the combs.
    for channel, nets in enumerate(CHANNELS):
        for track, net in enumerate(nets):
            left, right = track_x(channel, track)
            if net == "vss":
                top = comb_top if (channel, track) in spines else array_top
                if (channel, track) in BROKEN:
                    rect(cell, TOPMETAL1, left, array_bottom, right, stub_bottom - TM1_SPACE)
                    rect(cell, TOPMETAL1, left, stub_top + TM1_SPACE, right, top)
                else:
                    rect(cell, TOPMETAL1, left, array_bottom, right, top)
                top_vias(cell, left, right, array_bottom, array_bottom + GUARD_WIDTH + 0.32)
                top_vias(cell, left, right, array_top - 1.26, array_top)
            elif net.startswith("route"):
                rect(cell, TOPMETAL1, left, array_bottom, right, stub_bottom - TM1_SPACE)
                top_vias(cell, left, right, array_bottom, array_bottom + GUARD_WIDTH + 0.32)
                bus = bus_y["top_" + net[-1]]
                rect(cell, TOPMETAL1, left, stub_bottom, right, bus + 2.0)
                draw_pad(cell, left, right, bus)
            elif net.startswith("top"):
                rect(cell, TOPMETAL1, left, row_y(0), right, bus_y[net] + 2.0)
                draw_pad(cell, left, right, bus_y[net])
            else:
                rect(cell, TOPMETAL1, left, bus_y[net], right, comb_top)
                draw_pad(cell, left, right, bus_y[net])

    # TopMetal2 buses and their pins
    for name, y in bus_y.items():
        edges = [edge for channel, nets in enumerate(CHANNELS) for track, net in enumerate(nets)
                 if net in (name, "route_" + name[-1] if name.startswith("top") else name) for edge in track_x(channel, track)]
        left, right = min(edges) - 0.2, max(edges) + 0.2
        rect(cell, TOPMETAL2, left, y, right, y + 2.0)
        label(cell, TOPMETAL2, name, left, y, left + 2.0, y + 2.0)
    left, right = track_x(0, 0)
    label(cell, TOPMETAL1, "vss", left, array_bottom, right, array_bottom + GUARD_WIDTH)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # Defaults from the extracted boundary steps at 1.08 V, slow, -40 C with the 4 um mid switch.
    # A Cc finger moves each step by about -0.11 LSB and a vss finger by about +0.034 LSB.
    parser.add_argument("--cc-fingers", type=int, default=12, help="Metal5 fingers from each mid node to its top node")
    parser.add_argument("--vss-fingers", type=int, default=2, help="Metal5 fingers from each mid node to vss")
    parser.add_argument("--out", type=Path, default=Path("build/layout/cdac.gds"))
    arguments = parser.parse_args()
    if arguments.cc_fingers < 0 or arguments.vss_fingers < 0:
        parser.error("a finger count cannot be negative")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    build(arguments.cc_fingers, arguments.vss_fingers).write_gds(arguments.out)


if __name__ == "__main__":
    main()
