# ---------------------------------------------------------------------------
# tune_bank.py   daubar tuning bank sub-cell
# ---------------------------------------------------------------------------
import pya

from columns import Columns
from prims import Canvas, Mos, Placed, finger_width, snap, tap_strip

# One row of varactors, res_p devices upright with their track above and
# res_n devices turned over with theirs below. Each unit's two devices sit
# half a turn apart about the row centre, so every group has its centroid
# there and the row maps onto itself turned half round with the pins swapped.
# Neighbours share a control node and one strap.
BANK_ROW    = ["p2c", "n2d", "p1a", "n1b", "p2a", "n2b", "p0a",
               "n0a", "p2b", "n2a", "p1b", "n1a", "p2d", "n2c"]
BANK_BITS   = ["bit0", "bit1", "bit2"]
BANK_GAP    = 0.3
BANK_TRACK  = 0.6       # control track pitch over the row
BANK_CLEAR  = 1.0       # pin tracks to the substrate ring
PIN_TRACK   = 0.2       # res_p and res_n track width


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
                    "gate": params["nodes"][1]})
    for one, two in zip(row[0::2], row[1::2]):
        if one["control"] != two["control"]:
            raise RuntimeError("%s and %s share a strap but not a control node" % (one["name"], two["name"]))

    # ---------------------------------------------------------------------------
    # heights from the row's active bottom
    # ---------------------------------------------------------------------------
    mos = row[0]["mos"]
    active_h = mos.active.height()
    bar = mos.gate.top - mos.active.top
    track = {"res_p": active_h + bar + 0.45, "res_n": -bar - 0.45}
    ring = (track["res_n"] - PIN_TRACK / 2 - BANK_CLEAR - 0.5, track["res_p"] + PIN_TRACK / 2 + BANK_CLEAR)

    # The inverter columns stand on the ring's lower strip, and their vddi
    # tie must stay under the vddb line too when they outgrow the row.
    pairs = [(size("xmn_" + bit), size("xmp_" + bit), bit) for bit in BANK_BITS]
    columns = (0.5 + max(finger_width(n) for n, p, bit in pairs) + 1.4
               + max(finger_width(p) for n, p, bit in pairs) + 0.5 + 0.5)
    base = snap(top - max(ring[1] + 0.5, ring[0] + 0.5 + columns))
    track = {net: snap(base + y) for net, y in track.items()}
    ring = tuple(snap(base + y) for y in ring)
    middle = snap(base + mos.middle - mos.active.bottom)

    # ---------------------------------------------------------------------------
    # row, gates straight onto their tracks
    # ---------------------------------------------------------------------------
    pitch = mos.width + BANK_GAP
    spans = {"res_p": [], "res_n": []}
    for k, unit in enumerate(row):
        m = unit["mos"]
        x = snap((k - (len(row) - 1) / 2) * pitch)
        if unit["gate"] == "res_p":
            placed = Placed(draw, m, x - m.active.center().x, base - m.active.bottom)
        else:
            placed = Placed(draw, m, x - m.active.center().x, base + m.active.top, mirror=True)
        y = track[unit["gate"]]
        gate = placed.gate
        draw.box("Metal1", x - 0.15, min(gate.bottom, y), x + 0.15, max(gate.top, y))
        draw.stack(x, y, 1, 2)
        spans[unit["gate"]].append(x)
        unit["x"], unit["strap"] = x, placed.strap
    left = row[0]["x"] - mos.width / 2
    right = row[-1]["x"] + mos.width / 2

    # Pins come down on Metal4 over the bank. res_p's line runs on to the
    # level of res_n's track, so both pins carry the same length of wire.
    for net in ("res_p", "res_n"):
        feed = feeds[net]
        spans[net].append(feed.x)
        draw.wire(2, min(spans[net]), track[net], max(spans[net]), track[net], PIN_TRACK)
        draw.stack(feed.x, track[net], 2, 4)
        draw.wire(4, feed.x, feed.y, feed.x, track["res_n"])

    # ---------------------------------------------------------------------------
    # bit inverters beside the bank, control tracks over the row
    # ---------------------------------------------------------------------------
    # Every control track spans the whole row, the longest one over the
    # straps, so that each pin sees the same lines half a turn round.
    rail = ring[0] + 0.5
    rows = Columns(draw, pairs, snap(max(right, feeds["res_n"].x) + 2.0), rail, {})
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

    # ---------------------------------------------------------------------------
    # substrate ring, supplies
    # ---------------------------------------------------------------------------
    ring_left = snap(min(left, feeds["res_p"].x, feeds["res_n"].x) - 1.0)
    ring_right = snap(max(right, feeds["res_p"].x, feeds["res_n"].x) + 1.0)
    tap_strip(draw, ring_left, rows.right + 0.3, ring[0], ring[0] + 0.5, well=False)
    tap_strip(draw, ring_left, ring_right, ring[1], ring[1] + 0.5, well=False)

    # Side strips stop short of the long strips and only their diffusion
    # runs on, since contacts merged at a corner read as a contact bar.
    for x0 in (ring_left, ring_right - 0.5):
        tap_strip(draw, x0, x0 + 0.5, ring[0] + 0.5, ring[1], well=False)
        draw.box("Activ", x0, ring[0] + 0.25, x0 + 0.5, ring[1] + 0.25)
    draw.path([(0, ring[1] + 0.25, 1), (0, ring[1] + 0.25, 3), (0, vss_y, 3), (0, vss_y, 1)])

    well_left, well_right = rows.cols[0]["left"] - 0.3, rows.right + 0.3
    tap_strip(draw, well_left, well_right, rows.y_bus, rows.y_bus + 0.5, well=True)
    draw.box("NWell", well_left - 0.3, rows.y_p - 0.45, well_right + 0.3, rows.y_bus + 0.8)
    draw.box("Metal1", well_right, rows.y_bus, vddi.x + 0.15, rows.y_bus + 0.5)
    draw.path([(vddi.x, vddi.y, 1), (vddi.x, vddi.y, 3), (vddi.x, rows.y_bus + 0.25, 3),
               (vddi.x, rows.y_bus + 0.25, 1)])

    tune = {size("xmn_" + bit)["nodes"][1]: pya.DPoint(col["x"], rows.y_gate)
            for bit, col in zip(BANK_BITS, rows.cols)}
    return cell, tune
