# ---------------------------------------------------------------------------
# core.py   daubar core layout from the kit's PCells
# ---------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from buffer import build_buffer
from columns import Columns
from prims import (WIRE, Canvas, Mim, Mos, Placed, Rppd, finger_width, microns, new_layout, read_sizes,
                   snap, tap_strip)
from tune_bank import build_tune_bank

SCHEMATICS = ["cells/core.spice", "cells/pair.spice",
              "cells/range_bank.spice", "cells/tune_bank.spice", "cells/buffer.spice"]
GDS_OUT    = "build/gds/daubar_core.gds"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
BAND_PD   = -0.8     # core-wide lines under the cells
BAND_VDDB = -1.6


# ---------------------------------------------------------------------------
# Pair arrays
# ---------------------------------------------------------------------------
# Each device type is two facing rows of four units with a dummy at each end,
# and the rows swap the side pattern, so both sides share one centroid. The
# channel between the rows carries both rows' gate and drain tracks.
LOWER       = "pnnp"
UPPER       = "nppn"
CHANNEL     = ["g_n", "d_p", "d_n", "g_p"]     # bottom to top
RISER_PITCH = 0.62                             # Metal3 risers across the channel
UNIT_GAP    = 0.6
GATE_COLUMN = 3.0                              # g_n riser at -x, g_p at +x
TRACK_PITCH = 1.4                              # wide for low coupling
TRACK_WIDTH = 0.2


def dummy_size(size):
    finger = finger_width(size)
    return {"w": "%gu" % (2 * finger), "l": size["l"], "ng": "2"}


def riser_offsets(mos, gap):
    # drain and gate riser distances from the unit centre, 1/8 and 3/8 of its pitch
    pitch = mos.width + gap
    return pitch / 8, 3 * pitch / 8


def unit_row(draw, cells, sizes, kind, pattern, count, y, mirror):
    # dummies and units of both sides, centred on x = 0, active from y upwards
    prefix = "xmn_" if kind == "nmos" else "xmp_"

    def mos(name, size, dummy=False):
        if name not in cells:
            cells[name] = Mos(draw.layout, name, kind, size, dummy=dummy)
        return cells[name]

    slots = []
    for side in pattern:
        count[side] += 1
        name = "%s%s%d" % (prefix, side, count[side])
        slots.append((side, mos("mos_" + name[1:], sizes[("daubar_pair", name)])))
    dummy = mos("mos_%s_dummy" % kind, dummy_size(sizes[("daubar_pair", prefix + "p1")]), dummy=True)

    # Four risers must pass each unit's pitch, and the middle stays clear
    # for the two gate risers.
    unit = slots[0][1]
    gap = max(UNIT_GAP, 4 * RISER_PITCH - unit.width)
    inner, outer = riser_offsets(unit, gap)
    middle = max(gap, 2 * (GATE_COLUMN + RISER_PITCH + outer - unit.width / 2))
    gaps = [gap] * (len(slots) + 1)
    gaps[len(slots) // 2] = middle
    slots = [("dummy", dummy)] + slots + [("dummy", dummy)]

    total = sum(m.width for side, m in slots) + sum(gaps)
    cursor = -total / 2
    placed = []
    for index, (side, m) in enumerate(slots):
        x = cursor - m.bbox.left
        if mirror:
            unit = Placed(draw, m, x, y + m.active.top, mirror=True)
        else:
            unit = Placed(draw, m, x, y - m.active.bottom)
        unit.offsets = (inner, outer)
        placed.append((side, unit))
        cursor += m.width + (gaps[index] if index < len(gaps) else 0)
    return placed


def unit_array(draw, cells, sizes, kind, y_rail):
    # lower row standing on the rail at y_rail, upper row mirrored over the channel
    count = {"p": 0, "n": 0}
    lower = unit_row(draw, cells, sizes, kind, LOWER, count, snap(y_rail + 0.5), False)
    top = max(u.active.top for side, u in lower)
    track = {name: snap(top + 1.1 + TRACK_PITCH * k) for k, name in enumerate(CHANNEL)}
    upper = unit_row(draw, cells, sizes, kind, UPPER, count, snap(track[CHANNEL[-1]] + 1.1), True)
    rail = snap(max(u.active.top for side, u in upper) + 0.5)

    # Side P drops its drain riser left of the unit centre and its gate
    # riser right of it, side N the other way round. The rows hold opposite
    # sides in every column, so the four risers there never meet, and the
    # array maps onto itself turned half round with the sides swapped.
    spans = {name: [] for name in CHANNEL}
    for side, unit in lower + upper:
        if side == "dummy":
            continue
        inner, outer = unit.offsets
        sign = -1 if side == "p" else 1
        centre = unit.bbox.center().x
        x_drain, x_gate = snap(centre + sign * inner), snap(centre - sign * outer)
        y_gate = unit.gate.center().y
        gate = unit.gate
        draw.box("Metal1", min(gate.left, x_gate - 0.15), gate.bottom, max(gate.right, x_gate + 0.15), gate.top)
        unit.drain(x_drain - 0.2, x_drain + 0.2)
        draw.stack(x_gate, y_gate, 1, 3)
        for x, y, name in ((x_gate, y_gate, "g_" + side), (x_drain, unit.middle, "d_" + side)):
            draw.path([(x, y, 2), (x, y, 3), (x, track[name], 3), (x, track[name], 2)])
            spans[name].append(x)

    # dummies of both rows joined across the channel at each end
    units = lower + upper
    for k in (0, -1):
        low, high = lower[k][1].gate, upper[k][1].gate
        draw.box("Metal1", low.left, low.top, low.right, high.bottom)

    return {"lower": lower, "upper": upper, "track": track, "spans": spans, "rail": rail,
            "left": min(u.bbox.left for side, u in units), "right": max(u.bbox.right for side, u in units)}


def check_column(arrays, column):
    # the gate risers must clear every unit riser of both arrays
    near = [x for array in arrays for xs in array["spans"].values() for x in xs
            if abs(abs(x) - column) < RISER_PITCH - 1e-6]
    if near:
        raise RuntimeError("unit risers at %s block the gate risers" % near)


def build_pair(draw, sizes, rail_top):
    def size(name):
        return sizes[("daubar_pair", name)]

    # ---------------------------------------------------------------------------
    # NMOS and PMOS arrays
    # ---------------------------------------------------------------------------
    cells = {}
    nmos = unit_array(draw, cells, sizes, "nmos", rail_top)
    rail_n = nmos["rail"]
    left_n, right_n = nmos["left"], nmos["right"]
    tap_strip(draw, left_n - 0.3, right_n + 0.3, rail_n, rail_n + 0.5, well=False)

    rail_l = snap(rail_n + 0.5 + 1.0 + 0.3 + 0.5)
    pmos = unit_array(draw, cells, sizes, "pmos", rail_l)
    y_bus = pmos["rail"]
    left, right = pmos["left"], pmos["right"]
    tap_strip(draw, left - 0.3, right + 0.3, rail_l - 0.5, rail_l, well=True)
    tap_strip(draw, left - 0.3, right + 0.3, y_bus, y_bus + 0.5, well=True)
    draw.box("NWell", left - 0.6, rail_l - 0.8, right + 0.6, y_bus + 0.8)

    # ---------------------------------------------------------------------------
    # drain resistors at the channel ends, outer heads joined to the res nets
    # ---------------------------------------------------------------------------
    def drain_resistor(name, array, track, inner_x, sign):
        rs = size(name)
        body, width = microns(rs["l"]), microns(rs["w"])
        y = array["track"][track]
        if sign < 0:
            resistor = Rppd(draw, rs, inner_x - 0.28, y - width / 2, rotation=1)
        else:
            resistor = Rppd(draw, rs, inner_x + 0.28 + body, y - width / 2, rotation=1)
        heads = sorted(resistor.ends, key=lambda h: h.left)
        inner, outer = (heads[1], heads[0]) if sign < 0 else (heads[0], heads[1])
        draw.stack(inner.center().x, y, 1, 2)
        draw.stack(outer.center().x, y, 1, 3)
        array["spans"][track].append(inner.center().x)
        return pya.DPoint(snap(outer.center().x), y), resistor.bbox

    ends = {}
    for side, sign, track in (("p", -1, "d_p"), ("n", 1, "d_n")):
        edge_n = left_n - 1.0 if sign < 0 else right_n + 1.0
        edge_p = left - 1.0 if sign < 0 else right + 1.0
        head_n, box_n = drain_resistor("xrs_n" + side, nmos, track, snap(edge_n), sign)
        head_p, box_p = drain_resistor("xrs_p" + side, pmos, track, snap(edge_p), sign)
        draw.wire(3, head_n.x, head_n.y, head_p.x, head_n.y)
        draw.wire(3, head_p.x, head_n.y, head_p.x, head_p.y)
        edge = min(box_n.left, box_p.left) if sign < 0 else max(box_n.right, box_p.right)
        ends[side] = {"res": head_p.x, "res_y": head_p.y, "edge": edge}

    # ---------------------------------------------------------------------------
    # gate risers: Metal4 from the NMOS channel over both arrays, Metal3 above
    # ---------------------------------------------------------------------------
    riser_y = snap(y_bus + 1.05)
    check_column((nmos, pmos), GATE_COLUMN)
    riser_x = {"g_n": -GATE_COLUMN, "g_p": GATE_COLUMN}
    for net, x in riser_x.items():
        for array in (nmos, pmos):
            draw.stack(x, array["track"][net], 2, 4)
            array["spans"][net].append(x)
        draw.wire(4, x, nmos["track"][net], x, riser_y)

    for array in (nmos, pmos):
        for name, xs in array["spans"].items():
            y = array["track"][name]
            draw.wire(2, min(xs), y, max(xs), y, TRACK_WIDTH)
    track = {"g_p": nmos["track"]["g_p"], "g_n": nmos["track"]["g_n"]}

    # ---------------------------------------------------------------------------
    # gate bias and sense resistors, vm ends joined in the middle
    # ---------------------------------------------------------------------------
    # Rows interleave both kinds and both sides; each kind keeps its centroid
    # at the middle of the group.
    x_vm = -0.28
    y = snap(y_bus + 0.8 + 0.8)
    rows = {}
    for name in ("xrsense_p", "xrb_n", "xrb_p", "xrsense_n"):
        rs = size(name)
        width = microns(rs["w"])
        resistor = Rppd(draw, rs, x_vm, y, rotation=1)
        heads = sorted(resistor.ends, key=lambda h: h.left)
        rows[name] = {"far": heads[0], "vm": heads[1], "y": snap(y + width / 2)}
        y = snap(y + width + 0.4 + 0.6)
    vm_heads = [r["vm"] for r in rows.values()]
    x_bar = snap(vm_heads[0].center().x)
    draw.box("Metal1", x_bar - 0.15, vm_heads[0].bottom, x_bar + 0.15, vm_heads[-1].top)
    group_top = y

    # ---------------------------------------------------------------------------
    # capacitors: Cvm_l, Cc_n, Cc_p, Cvm_h
    # ---------------------------------------------------------------------------
    lines = ["vss", "res_p", "res_n", "vm"]
    line = {name: snap(group_top + 0.6 + 0.8 * k) for k, name in enumerate(lines)}
    caps = {}
    plate_y = snap(line["vm"] + 0.8 + 0.61 + 0.31)
    names = ("xcvm_l", "xcc_n", "xcc_p", "xcvm_h")
    widths = [microns(size(n)["w"]) + 1.2 for n in names]
    total = sum(widths) + 1.0 * (len(names) - 1)
    cursor = -total / 2
    for name, width in zip(names, widths):
        caps[name] = Mim(draw, size(name), cursor + 0.6, plate_y + 0.6)
        cursor += width + 1.0

    def riser(x, y_line, target):
        draw.path([(x, y_line, 4), (x, y_line, 3), (x, target, 3), (x, target, 4)])

    def top_pin(name, x, y_line):
        pin = caps[name].top("down", x)
        if y_line is not None:
            riser(pin.x, y_line, pin.y)
        return pin

    def bottom_pin(name, y_line):
        cap = caps[name]
        pin = cap.bottom(snap(cap.plate.center().x + 5.0), cap.plate.bottom + 0.3)
        riser(pin.x, y_line, pin.y)
        return pin

    spans = {name: [] for name in lines}
    spans["vm"] += [top_pin("xcvm_l", snap(caps["xcvm_l"].plate.center().x - 3.0), line["vm"]).x,
                    bottom_pin("xcvm_h", line["vm"]).x]
    spans["vss"].append(bottom_pin("xcvm_l", line["vss"]).x)
    spans["res_p"].append(bottom_pin("xcc_n", line["res_p"]).x)
    spans["res_n"].append(bottom_pin("xcc_p", line["res_n"]).x)

    # gates straight up to their coupling capacitors, with Rb on the way
    for net, cap, rb in (("g_n", "xcc_n", "xrb_n"), ("g_p", "xcc_p", "xrb_p")):
        x = riser_x[net]
        pin = top_pin(cap, x, None)
        draw.path([(x, riser_y, 4), (x, riser_y, 3), (x, pin.y, 3), (x, pin.y, 4)])
        head = rows[rb]["far"]
        y = rows[rb]["y"]
        draw.stack(snap(head.center().x), y, 1, 4)
        draw.stack(x, y, 3, 4)
        draw.wire(4, head.center().x, y, x, y)

    vddi_pin = top_pin("xcvm_h", snap(caps["xcvm_h"].plate.center().x - 3.0), None)
    draw.box("Metal1", right, y_bus, max(right, vddi_pin.x + 0.15), y_bus + 0.5)
    draw.path([(vddi_pin.x, y_bus + 0.25, 1), (vddi_pin.x, y_bus + 0.25, 3),
               (vddi_pin.x, vddi_pin.y, 3), (vddi_pin.x, vddi_pin.y, 4)])

    # vm up from the bar
    top_head = vm_heads[-1]
    draw.path([(x_bar, top_head.center().y, 1), (x_bar, top_head.center().y, 3),
               (x_bar, line["vm"], 3), (x_bar, line["vm"], 4)])
    spans["vm"].append(x_bar)

    # sense resistors to the resonator risers at the row ends
    for name, net, side in (("xrsense_p", "res_p", "p"), ("xrsense_n", "res_n", "n")):
        head = rows[name]["far"]
        x, y = snap(head.center().x), rows[name]["y"]
        draw.stack(x, y, 1, 4)
        draw.wire(4, x, y, ends[side]["res"], y)
        draw.stack(ends[side]["res"], y, 3, 4)
        draw.path([(ends[side]["res"], ends[side]["res_y"], 3), (ends[side]["res"], line[net], 3),
                   (ends[side]["res"], line[net], 4)])
        spans[net].append(ends[side]["res"])

    # vss riser from the rail
    x_vss = snap(ends["p"]["edge"] - 1.0)
    draw.path([(x_vss, rail_top - 0.25, 1), (x_vss, rail_top - 0.25, 3), (x_vss, line["vss"], 3),
               (x_vss, line["vss"], 4)])
    spans["vss"].append(x_vss)

    for name, xs in spans.items():
        draw.wire(4, min(xs), line[name], max(xs), line[name])

    return {"y_bus": y_bus, "left": left, "right": right, "ends": ends,
            "track": track, "x_vss": x_vss, "line": line, "x_bar": x_bar,
            "top": max(c.plate.top for c in caps.values()),
            "cap_left": min(c.plate.left for c in caps.values()),
            "cap_right": max(c.plate.right for c in caps.values())}


# ---------------------------------------------------------------------------
# Range bank
# ---------------------------------------------------------------------------
def build_range_bank(draw, sizes, x, rail_top, pair):
    def size(name):
        return sizes[("daubar_range_bank", name)]

    pairs = [(size("xmn_dec1"), size("xmp_dec1"), "dec1"), (size("xmn_dec2"), size("xmp_dec2"), "dec2"),
             (size("xmn_leg"), None, "leg")]
    rows = Columns(draw, pairs, x, rail_top, {})
    cols = rows.cols
    out1 = rows.join(cols[0])
    out2 = rows.join(cols[1], input_pad=True)
    draw.wire(2, out1, rows.y_gate, cols[1]["x"], rows.y_gate)

    # range_on to the leg switch
    leg = cols[2]["n"]
    gate = leg.gate.center()
    draw.stack(gate.x, gate.y, 1, 2)
    draw.wire(2, out2, gate.y, gate.x, gate.y)

    # supply: own well and tie, linked to the pair's vddi rail
    left, right = cols[0]["left"] - 0.3, cols[1]["right"] + 0.3
    tap_strip(draw, left, right, rows.y_bus, rows.y_bus + 0.5, well=True)
    draw.box("NWell", left - 0.3, rows.y_p - 0.45, right + 0.3, rows.y_bus + 0.8)
    x_link = snap(cols[2]["right"] + 0.6)
    draw.box("Metal1", right, rows.y_bus, x_link + 0.15, rows.y_bus + 0.5)
    draw.box("Metal1", x_link - 0.15, rows.y_bus, x_link + 0.15, pair["y_bus"] + 0.5)
    draw.box("Metal1", pair["right"], pair["y_bus"], x_link + 0.15, pair["y_bus"] + 0.5)

    # reference leg resistor under the rail, from the switch drain
    r_leg = size("xr_leg")
    body = microns(r_leg["l"])
    width = microns(r_leg["w"])
    x_drain = snap(leg.strap.right - 0.3)
    y_r = snap(rail_top - 0.5 - 0.5 - width - 0.2)
    resistor = Rppd(draw, r_leg, x_drain - 0.28, y_r, rotation=1)
    heads = sorted(resistor.ends, key=lambda h: h.left)
    y_head = snap(heads[1].center().y)
    x_head = snap(heads[1].center().x)
    draw.path([(x_drain, leg.middle, 2), (x_drain, leg.middle, 3), (x_drain, y_head, 3)])
    draw.stack(x_head, y_head, 1, 3)
    ref_leg = heads[0]
    return {"range": pya.DPoint(cols[0]["x"], rows.y_gate), "ref_leg": ref_leg.center(),
            "right": x_link + 0.15, "bottom": resistor.bbox.bottom,
            "vddi": pya.DPoint(x_link, rows.y_bus + 0.25)}


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
def build_core(layout, sizes):
    # returns the cell and its port and probe labels as {name: (level, point)}
    buffer, pins, rows = build_buffer(layout, sizes, BAND_PD, BAND_VDDB)
    top = layout.create_cell("daubar_core")
    draw = Canvas(layout, top)
    rail_top = rows.y_rail
    pair = build_pair(draw, sizes, rail_top)
    bank = build_range_bank(draw, sizes, pair["ends"]["n"]["edge"] + 1.5, rail_top, pair)

    # buffers in mirror, inputs facing the pair
    gap = 1.5
    x_right = snap(max(bank["right"], pair["cap_right"]) + gap + 0.5)
    x_left = snap(min(pair["x_vss"] - 0.5, pair["cap_left"]) - gap - 0.5)
    trans_n = pya.DTrans(0, False, x_right, 0)
    trans_p = pya.DTrans(2, True, x_left, 0)
    top.insert(pya.DCellInstArray(buffer.cell_index(), trans_n))
    top.insert(pya.DCellInstArray(buffer.cell_index(), trans_p))
    pin_n = {name: trans_n * point for name, point in pins.items()}
    pin_p = {name: trans_p * point for name, point in pins.items()}

    # resonator nets to the buffer inputs
    for side, pin in (("p", pin_p["in"]), ("n", pin_n["in"])):
        x = pair["ends"][side]["res"]
        draw.stack(x, pin.y, 3, 4)
        y_res = pair["ends"][side]["res_y"]
        draw.box("Metal3", x - 0.2, min(pin.y, y_res) - 0.2, x + 0.2, max(pin.y, y_res) + 0.2)
        draw.wire(4, pin.x, pin.y, x, pin.y)

    # tuning bank under the core-wide lines, fed from the same corners
    feeds = {"res_p": pya.DPoint(pair["ends"]["p"]["res"], pin_p["in"].y),
             "res_n": pya.DPoint(pair["ends"]["n"]["res"], pin_n["in"].y)}
    tune_cell, tune = build_tune_bank(layout, sizes, BAND_VDDB - WIRE / 2 - 0.65, feeds, bank["vddi"],
                                      rail_top - 0.25)
    top.insert(pya.DCellInstArray(tune_cell.cell_index(), pya.DTrans()))

    # vss rail between the buffers' own rails
    inner = rows.cols[0]["left"] - 0.3
    tap_strip(draw, x_left - inner, x_right + inner, rail_top - 0.5, rail_top, well=False)

    # power-down and buffer supply lines under the core
    draw.wire(2, pin_p["pd"].x, BAND_PD, pin_n["pd"].x, BAND_PD)
    draw.wire(2, pin_p["vddb"].x, BAND_VDDB, pin_n["vddb"].x, BAND_VDDB)

    # port and probe labels
    labels = {}
    for name, level, point in (
            ("res_p", 3, pya.DPoint(pair["ends"]["p"]["res"], pin_p["in"].y)),
            ("res_n", 3, pya.DPoint(pair["ends"]["n"]["res"], pin_n["in"].y)),
            ("range", 2, bank["range"]),
            ("ref_leg", 1, bank["ref_leg"]),
            ("pd", 2, pya.DPoint(pin_n["pd"].x - 1.0, BAND_PD)),
            ("vddi", 1, pya.DPoint(0, pair["y_bus"] + 0.25)),
            ("vddb", 2, pya.DPoint(pin_n["vddb"].x - 1.0, BAND_VDDB)),
            ("vss", 1, pya.DPoint(0, rail_top - 0.25)),
            ("g_p", 2, pya.DPoint(0, pair["track"]["g_p"])),
            ("g_n", 2, pya.DPoint(0, pair["track"]["g_n"])),
            ("vm", 4, pya.DPoint(pair["x_bar"], pair["line"]["vm"]))):
        draw.label(level, name, point.x, point.y)
        labels[name] = (level, point)
    for name, point in tune.items():
        draw.label(2, name, point.x, point.y)
        labels[name] = (2, point)
    for name, pin in (("clk_p", pin_p["out"]), ("clk_n", pin_n["out"])):
        draw.box("Metal2", pin.x - 0.15, pin.y - 0.15, pin.x + 0.15, pin.y + 0.15)
        draw.label(2, name, pin.x, pin.y)
        labels[name] = (2, pin)
    return top, labels


def main():
    layout = new_layout()
    build_core(layout, read_sizes(SCHEMATICS))
    os.makedirs(os.path.dirname(GDS_OUT), exist_ok=True)
    layout.write(GDS_OUT)


# KLayout runs a script given with -r as __main__; an import draws nothing.
if __name__ == "__main__":
    main()
