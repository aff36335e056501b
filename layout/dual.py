# ---------------------------------------------------------------------------
# dual.py   two daubar cores with a substrate guard between
# ---------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core
import prims

GDS_OUT = "build/gds/daubar_dual_core.gds"

GUARD_WIDTH = 2.0    # substrate tap strip between the channels
GUARD_GAP   = 5.0    # from each core's edge, for low coupling
WALL_PITCH  = 10.0   # via stacks along the shield wall
STRAP_WIDTH = 1.0    # vss straps beside the cores
STRAP_GAP   = 2.0
PATCH       = 0.2    # metal under each port label

# core label to port of the dual cell, {} standing for the channel
PORTS = {
    "res_p":   "res_{}p",    "res_n":   "res_{}n",
    "clk_p":   "clk_{}p",    "clk_n":   "clk_{}n",
    "range":   "range_{}",   "ref_leg": "ref_leg_{}",
    "tune0":   "tune_{}0",   "tune1":   "tune_{}1",   "tune2": "tune_{}2",
    "pd":      "pd_{}",      "vddi":    "vddi_{}",    "vddb":  "vddb_{}",
}


def extent(layout, cell, names):
    # bounding box of the given layers over the whole hierarchy
    region = pya.Region()
    for name in names:
        region += pya.Region(cell.begin_shapes_rec(layout.layer(*prims.LAYER[name])))
    return region.bbox().to_dtype(layout.dbu)


def piece(layout, cell, name, point):
    # bounding box of the merged shape of one layer under a point
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*prims.LAYER[name]))).merged()
    spot = pya.Region(pya.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(layout.dbu))
    return region.interacting(spot).bbox().to_dtype(layout.dbu)


def port(draw, level, name, x, y):
    draw.box(prims.METAL[level], x - PATCH / 2, y - PATCH / 2, x + PATCH / 2, y + PATCH / 2)
    draw.label(level, name, x, y)


def main():
    layout = prims.new_layout()
    cell, labels = core.build_core(layout, prims.read_sizes(core.SCHEMATICS))
    top = layout.create_cell("daubar_dual_core")
    draw = prims.Canvas(layout, top)
    box = cell.dbbox()
    wiring = extent(layout, cell, ["Metal1", "Metal2", "Metal3", "Metal4"])

    # sensing core below, reference core above, both upright
    guard_bottom = prims.snap(box.top + GUARD_GAP)
    guard_top = guard_bottom + GUARD_WIDTH
    pitch = prims.snap(guard_top + GUARD_GAP - box.bottom)
    channels = {"s": 0.0, "r": pitch}
    for y in channels.values():
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0.0, y)))

    # guard across the full width
    prims.tap_strip(draw, box.left + 0.05, box.right - 0.05, guard_bottom, guard_top, well=False)
    port(draw, 1, "vss", 0.0, (guard_bottom + guard_top) / 2)

    # A grounded wall on every metal over the guard ends the field lines
    # between the reference core's tuning bank and the sensing core's pair,
    # whose gates would otherwise take the other channel's swing.
    middle = (guard_bottom + guard_top) / 2
    for level in range(2, 7):
        draw.box(prims.METAL[level], box.left + 0.05, guard_bottom, box.right - 0.05, guard_top)
    x = box.left + 1.0
    while x < box.right - 1.0:
        draw.stack(x, middle, 1, 6)
        x += WALL_PITCH

    # The straps run outside the cores' wiring, on Metal1 from the guard to
    # each core's vss rail, where they meet the rail's outer ends.
    level, rail = labels["vss"]
    rail_ends = piece(layout, cell, prims.METAL[level], rail)
    for sign in (-1, 1):
        inner = sign * (max(-wiring.left, wiring.right) + STRAP_GAP)
        outer = inner + sign * STRAP_WIDTH
        draw.box("Metal1", inner, rail.y - 0.25, outer, pitch + rail.y + 0.25)
        end = rail_ends.left if sign < 0 else rail_ends.right
        for y in channels.values():
            draw.box("Metal1", end - sign * 0.5, y + rail.y - 0.25, inner, y + rail.y + 0.25)

    # ports of both channels
    for channel, y in channels.items():
        for name, (level, point) in labels.items():
            if name not in PORTS:
                continue
            label = PORTS[name].format(channel)
            x, y_port = point.x, y + point.y
            # Clock outputs leave on Metal4 straight out to the nearer side, at
            # their own core's height, so that neither passes the other
            # channel. Their Via2 lands bare on the output line, since a Metal2
            # pad there would leave a notch against the drain strap below.
            if name.startswith("clk"):
                edge = box.left + 0.15 if x < 0 else box.right - 0.15
                draw.vias(2, x - 0.095, y_port - 0.095, x + 0.095, y_port + 0.095)
                draw.stack(x, y_port, 3, 4)
                draw.wire(4, x, y_port, edge, y_port)
                x, level = edge, 4
            port(draw, level, label, x, y_port)

    os.makedirs(os.path.dirname(GDS_OUT), exist_ok=True)
    layout.write(GDS_OUT)


if __name__ == "__main__":
    main()
