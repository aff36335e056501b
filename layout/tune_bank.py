# ---------------------------------------------------------------------------
# tune_bank.py   daubar tuning bank sub-cell
# ---------------------------------------------------------------------------
import pya

from columns import Columns
from prims import Canvas, Mim, Mos, Placed, Rhigh, finger_width, microns, snap, tap_strip

# One row of varactors, res_p units upright with their gate tracks above and
# res_n units turned over with theirs below. Each unit's two devices sit
# half a turn apart about the row centre, so every group has its centroid
# there. Neighbours share a control node and one strap.
BANK_ROW    = ["p2c", "n2d", "p1a", "n1b", "p2a", "n2b", "p0a",
               "n0a", "p2b", "n2a", "p1b", "n1a", "p2d", "n2c"]
BANK_BITS   = ["bit0", "bit1", "bit2"]
BANK_GAP    = 0.3
BANK_TRACK  = 0.6       # control track pitch over the row
BANK_CLEAR  = 1.0       # gate tracks to the substrate ring

# Coupling capacitors below the ring, mirrored about the bank centre
MIM_ROW     = ["xc_2p", "xc_1p", "xc_0p", "xc_0n", "xc_1n", "xc_2n"]
MIM_GAP     = 1.0
MIM_SPLIT   = 4.0
GATE_LEVEL  = 3         # gate tracks beside the row
GATE_PITCH  = 0.6
GATE_WIDTH  = 0.2
PIN_CLEAR   = 2.5       # gate riser to pin line
RES_PITCH   = 1.5       # rhigh rows
DIVIDER     = ["xr_top", "xr_bot1", "xr_bot2", "xr_bot3", "xr_bot4"]


def build_tune_bank(layout, sizes, top, feeds, vddi, vss_y):
    # The bank is drawn in the core's frame and placed there unshifted, so
    # every anchor is in core coordinates. top is the highest the bank may
    # reach, feeds holds the res_p and res_n corners on Metal4, vddi a point
    # on the pair's vddi rail and vss_y the level of the core's vss rail.
    cell = layout.create_cell("daubar_tune_bank")
    draw = Canvas(layout, cell)

    def size(name):
        return sizes[("daubar_tune_bank", name)]

    # varactor cells, sources and drain joined on one Metal2 strap
    cells = {}

    def varactor(params):
        key = (params["w"], params["l"], params["ng"])
        if key not in cells:
            mos = Mos(draw.layout, "mos_varactor%d" % len(cells), "nmos", params, stub=0.0)
            local = Canvas(draw.layout, mos.cell)
            for strip in mos.strips[0::2]:
                x = strip.center().x
                local.box("Metal1", x - 0.15, mos.middle - 0.15, x + 0.15, mos.middle + 0.15)
                local.box("Via1", x - 0.095, mos.middle - 0.095, x + 0.095, mos.middle + 0.095)
            left = mos.strips[0].center().x - 0.15
            right = mos.strips[-1].center().x + 0.15
            local.box("Metal2", left, mos.middle - 0.15, right, mos.middle + 0.15)
            cells[key] = mos
        return cells[key]

    row = []
    for slot in BANK_ROW:
        name = "xv%s_%s" % (slot[0], slot[1:])
        params = size(name)
        row.append({"name": name, "mos": varactor(params), "control": params["nodes"][0],
                    "gate": params["nodes"][1], "side": slot[0]})
    for one, two in zip(row[0::2], row[1::2]):
        if one["control"] != two["control"]:
            raise RuntimeError("%s and %s share a strap but not a control node" % (one["name"], two["name"]))

    # gate node and pin of each coupling capacitor, from the schematic
    caps = {name: {"gate": size(name)["nodes"][0], "pin": size(name)["nodes"][1]} for name in MIM_ROW}
    sides = {"p": sorted(c["gate"] for c in caps.values() if c["pin"] == "res_p"),
             "n": sorted(c["gate"] for c in caps.values() if c["pin"] == "res_n")}
    for unit in row:
        if unit["gate"] not in sides[unit["side"]]:
            raise RuntimeError("%s: gate %s has no capacitor on its pin" % (unit["name"], unit["gate"]))

    # ---------------------------------------------------------------------------
    # heights from the row's active bottom
    # ---------------------------------------------------------------------------
    mos = row[0]["mos"]
    active_h = mos.active.height()
    bar = mos.gate.top - mos.active.top
    # The widest group's track runs nearest the row, and the single unit's
    # short track keeps the two long ones apart.
    track = {}
    for side, sign, start in (("p", 1, active_h + bar + 0.45), ("n", -1, -bar - 0.45)):
        nets = sorted(sides[side], key=lambda net: -sum(unit["gate"] == net for unit in row))
        for k, net in enumerate([nets[0]] + nets[:0:-1]):
            track[net] = start + sign * k * GATE_PITCH
    ring = (min(track.values()) - GATE_WIDTH / 2 - BANK_CLEAR - 0.5,
            max(track.values()) + GATE_WIDTH / 2 + BANK_CLEAR)

    # The inverter columns stand on a vss rail of their own, raised off the
    # ring's lower strip so that the control tracks meet their outputs
    # between the NMOS and PMOS drains. Their vddi tie must stay under the
    # vddb line too when they outgrow the row.
    pairs = [(size("xmn_" + bit), size("xmp_" + bit), bit) for bit in BANK_BITS]
    tall_n = max(finger_width(n) for n, p, bit in pairs)
    tall_p = max(finger_width(p) for n, p, bit in pairs)
    columns = 0.5 + tall_n + 1.4 + tall_p + 0.5 + 0.5
    drains = (0.5 + finger_width(pairs[0][0]) / 2 + 0.5 + tall_n + 1.4 + finger_width(pairs[0][1]) / 2) / 2
    rail = max(ring[0] + 0.5, mos.middle - mos.active.bottom - drains)
    base = snap(top - max(ring[1] + 0.5, rail + columns))
    track = {net: snap(base + y) for net, y in track.items()}
    ring = tuple(snap(base + y) for y in ring)
    rail = snap(base + rail)
    middle = snap(base + mos.middle - mos.active.bottom)

    # ---------------------------------------------------------------------------
    # row, each gate up or down to its own track
    # ---------------------------------------------------------------------------
    pitch = mos.width + BANK_GAP
    spans = {net: [] for net in track}
    for k, unit in enumerate(row):
        m = unit["mos"]
        x = snap((k - (len(row) - 1) / 2) * pitch)
        if unit["side"] == "p":
            placed = Placed(draw, m, x - m.active.center().x, base - m.active.bottom)
        else:
            placed = Placed(draw, m, x - m.active.center().x, base + m.active.top, mirror=True)
        y = track[unit["gate"]]
        gate = placed.gate
        draw.box("Metal1", x - 0.15, min(gate.bottom, y), x + 0.15, max(gate.top, y))
        draw.stack(x, y, 1, GATE_LEVEL)
        spans[unit["gate"]].append(x)
        unit["x"], unit["strap"] = x, placed.strap
    left = row[0]["x"] - mos.width / 2
    right = row[-1]["x"] + mos.width / 2

    # ---------------------------------------------------------------------------
    # bit inverters beside the bank, control tracks over the row
    # ---------------------------------------------------------------------------
    # Every control track spans the whole row, the longest one over the
    # straps, so that each pin sees the same lines half a turn round.
    rows = Columns(draw, pairs, snap(max(right, feeds["res_n"].x) + 2.0), rail, {})
    if rail > ring[0] + 0.5:
        column_left, column_right = rows.cols[0]["left"] - 0.3, rows.right + 0.3
        tap_strip(draw, column_left, column_right, rail - 0.5, rail, well=False)
        draw.box("Metal1", column_left, ring[0] + 0.5, column_right, rail - 0.5)
    outputs = {}
    for bit, column in zip(BANK_BITS, rows.cols):
        outputs[size("xmn_" + bit)["nodes"][0]] = rows.join(column)

    groups = {net: sum(unit["control"] == net for unit in row) for net in outputs}
    order = sorted(outputs, key=lambda net: groups[net])
    levels = {order[-1]: middle, order[0]: middle + BANK_TRACK, order[1]: middle - BANK_TRACK}
    column = rows.cols[0]
    if not column["n"].middle < min(levels.values()) < max(levels.values()) < column["p"].middle:
        raise RuntimeError("control tracks miss the inverter outputs")
    for net, x_out in outputs.items():
        y = levels[net]
        for one, two in zip(row[0::2], row[1::2]):
            if one["control"] != net:
                continue
            x = snap((one["x"] + two["x"]) / 2)
            draw.box("Metal2", one["strap"].right, middle - 0.15, two["strap"].left, middle + 0.15)
            draw.wire(2, x, middle, x, y)
            draw.stack(x, y, 2, 3)

        # Via2 straight onto the output line, where a landing pad would
        # crowd the input pad beside it.
        draw.vias(2, x_out - 0.095, y - 0.095, x_out + 0.095, y + 0.095)
        draw.box("Metal3", x_out - 0.2, y - 0.2, x_out + 0.2, y + 0.2)
        draw.wire(3, left, y, x_out, y)
        draw.label(3, net, left, y)

    # ---------------------------------------------------------------------------
    # gate resistors under the ring, bias line over them
    # ---------------------------------------------------------------------------
    # Each rhigh runs outwards from its gate end, which sits on its
    # capacitor's riser, so the gate node gains no wire of its own there.
    y_bias = snap(ring[0] - 0.8)
    rows_y = {k: snap(y_bias - 1.4 - k * RES_PITCH) for k in range(3)}
    plate_top = snap(rows_y[2] - 1.9)

    # Capacitors along one row with their plate tops aligned. The two sides
    # stand further apart, since the p and n top plates swing in antiphase.
    widths = [microns(size(name)["w"]) + 1.2 for name in MIM_ROW]
    gaps = [MIM_SPLIT if k == len(MIM_ROW) // 2 - 1 else MIM_GAP for k in range(len(MIM_ROW) - 1)] + [0]
    cursor = -(sum(widths) + sum(gaps)) / 2
    for name, width, gap in zip(MIM_ROW, widths, gaps):
        params = size(name)
        caps[name]["mim"] = Mim(draw, params, cursor + 0.6, plate_top - 0.6 - microns(params["l"]))
        cursor += width + gap

    far = []
    for name in MIM_ROW:
        cap = caps[name]
        mim = cap["mim"]
        pin = feeds[cap["pin"]]
        inward = 1 if pin.x < 0 else -1

        # riser on the inner side, pushed outwards where it would run
        # beside the pin line
        reach = (mim.top_metal.left + 0.82, mim.top_metal.right - 0.82)
        x = reach[1] if inward > 0 else reach[0]
        if abs(x - pin.x) < PIN_CLEAR:
            x = pin.x - inward * PIN_CLEAR
        x = snap(min(max(x, reach[0]), reach[1]))
        landing = mim.top("up", x)
        draw.wire(4, x, landing.y, x, track[cap["gate"]])
        draw.stack(x, track[cap["gate"]], GATE_LEVEL, 4)
        spans[cap["gate"]].append(x)

        # gate resistor from the riser outwards
        side = "p" if inward > 0 else "n"
        resistor_name = "xr_" + name[3:]
        params = size(resistor_name)
        if params["nodes"][0] != cap["gate"]:
            raise RuntimeError("%s does not end on %s" % (resistor_name, cap["gate"]))
        body = microns(params["l"])
        y = rows_y[sides[side].index(cap["gate"])]
        origin = x - 0.28 if inward > 0 else x + body + 0.28
        resistor = Rhigh(draw, params, origin, y, rotation=1)
        heads = sorted(resistor.ends, key=lambda h: h.left)
        near, outer = (heads[1], heads[0]) if inward > 0 else (heads[0], heads[1])
        draw.stack(snap(near.center().x), snap(near.center().y), 1, 4)
        far.append(pya.DPoint(snap(outer.center().x), snap(outer.center().y)))
    for net in sides["p"] + sides["n"]:
        draw.wire(GATE_LEVEL, min(spans[net]), track[net], max(spans[net]), track[net], GATE_WIDTH)
        draw.label(GATE_LEVEL, net, min(spans[net]), track[net])

    # pins down to the bottom plates in the top margin
    y_pin = snap(plate_top - 0.3)
    for net in ("res_p", "res_n"):
        feed = feeds[net]
        xs = [feed.x]
        for cap in caps.values():
            if cap["pin"] == net:
                xs.append(cap["mim"].bottom(snap(cap["mim"].plate.center().x), y_pin).x)
        draw.wire(4, feed.x, feed.y, feed.x, y_pin)
        draw.wire(4, min(xs), y_pin, max(xs), y_pin)

    # ---------------------------------------------------------------------------
    # bias: decoupling capacitor and divider right of the row
    # ---------------------------------------------------------------------------
    edge = max(c["mim"].plate.right for c in caps.values())
    params = size("xc_bias")
    decap = Mim(draw, params, edge + MIM_GAP + 0.6, plate_top - 0.6 - microns(params["l"]))
    x_decap = snap(decap.top_metal.left + 0.82 + 0.5)
    landing = decap.top("up", x_decap)
    draw.wire(4, x_decap, landing.y, x_decap, y_bias)
    draw.stack(x_decap, y_bias, 2, 4)

    # Five legs stacked as one meander, vddi in at the top left; each
    # leg's second node is its neighbour's first.
    legs = [size(name) for name in DIVIDER]
    for one, two in zip(legs, legs[1:]):
        if one["nodes"][1] != two["nodes"][0]:
            raise RuntimeError("divider legs do not chain")
    x_leg = snap(decap.plate.right + 1.5)
    ends = []
    for k, params in enumerate(legs):
        body = microns(params["l"])
        resistor = Rhigh(draw, params, x_leg + 0.56 + body, snap(plate_top - 1.0 - k * RES_PITCH), rotation=1)
        heads = sorted(resistor.ends, key=lambda h: h.left)
        ends.append(heads if k % 2 == 0 else heads[::-1])
    for k in range(len(ends) - 1):
        one, two = ends[k][1], ends[k + 1][0]
        draw.box("Metal1", one.left, two.bottom, one.right, one.top)
    x_right = snap(ends[0][1].center().x)
    draw.stack(x_right, ends[0][1].center().y, 1, 2)
    draw.wire(2, x_right, ends[0][1].center().y, x_right, y_bias)

    # bias line over the gate resistors
    xs = [p.x for p in far] + [x_decap, x_right]
    for point in far:
        draw.box("Metal1", point.x - 0.15, point.y, point.x + 0.15, y_bias)
        draw.stack(point.x, y_bias, 1, 2)
    draw.wire(2, min(xs), y_bias, max(xs), y_bias)
    draw.label(2, size("xr_top")["nodes"][1], x_decap, y_bias)

    # ---------------------------------------------------------------------------
    # substrate ring, supplies
    # ---------------------------------------------------------------------------
    x_spine = snap(x_right + 1.2)
    ring_left = snap(min(left, feeds["res_p"].x, feeds["res_n"].x) - 1.0)
    ring_right = snap(max(right, feeds["res_p"].x, feeds["res_n"].x) + 1.0)
    tap_strip(draw, ring_left, x_spine + 0.5, ring[0], ring[0] + 0.5, well=False)
    tap_strip(draw, ring_left, ring_right, ring[1], ring[1] + 0.5, well=False)

    # Side strips stop short of the long strips and only their diffusion
    # runs on, since contacts merged at a corner read as a contact bar.
    for x0 in (ring_left, ring_right - 0.5):
        tap_strip(draw, x0, x0 + 0.5, ring[0] + 0.5, ring[1], well=False)
        draw.box("Activ", x0, ring[0] + 0.25, x0 + 0.5, ring[1] + 0.25)
    draw.path([(0, ring[1] + 0.25, 1), (0, ring[1] + 0.25, 3), (0, vss_y, 3), (0, vss_y, 1)])

    # vss down to the divider foot and the decoupling bottom plate
    foot = ends[-1][1].center()
    draw.box("Metal1", foot.x, foot.y - 0.15, x_spine, foot.y + 0.15)
    draw.path([(x_spine, ring[0] + 0.25, 1), (x_spine, ring[0] + 0.25, 3), (x_spine, foot.y, 3),
               (x_spine, foot.y, 1)])
    x_plate = snap(decap.plate.right - 1.0)
    decap.bottom(x_plate, y_pin)
    draw.wire(4, x_plate, y_pin, x_plate, ring[0] + 0.25)
    draw.stack(x_plate, ring[0] + 0.25, 1, 4)

    well_left, well_right = rows.cols[0]["left"] - 0.3, rows.right + 0.3
    tap_strip(draw, well_left, well_right, rows.y_bus, rows.y_bus + 0.5, well=True)
    draw.box("NWell", well_left - 0.3, rows.y_p - 0.45, well_right + 0.3, rows.y_bus + 0.8)
    draw.box("Metal1", well_right, rows.y_bus, vddi.x + 0.15, rows.y_bus + 0.5)
    draw.path([(vddi.x, vddi.y, 1), (vddi.x, vddi.y, 3), (vddi.x, rows.y_bus + 0.25, 3),
               (vddi.x, rows.y_bus + 0.25, 1)])

    # divider head from the well tie
    head = ends[0][0].center()
    x_head = snap(head.x)
    draw.box("Metal1", well_right, rows.y_bus, x_head + 0.15, rows.y_bus + 0.5)
    draw.path([(x_head, rows.y_bus + 0.25, 1), (x_head, rows.y_bus + 0.25, 3), (x_head, head.y, 3),
               (x_head, head.y, 1)])

    tune = {size("xmn_" + bit)["nodes"][1]: pya.DPoint(col["x"], rows.y_gate)
            for bit, col in zip(BANK_BITS, rows.cols)}
    return cell, tune
