# ---------------------------------------------------------------------------
# bias.py   constant-gm reference layout
# ---------------------------------------------------------------------------
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prims

SCHEMATICS = ["cells/bias.spice"]
GDS_OUT    = "build/gds/daubar_bias.gds"
SUBCKT     = "daubar_bias"

UNIT_GAP    = 0.6     # matched units and their dummies
GROUP_GAP   = 5.0     # start-up group away from the matched rows
DEVICE_GAP  = 1.2     # start-up devices, room for a source riser between
RAIL_DROP   = 0.9     # active edge to the rail
SHORT_STUB  = 0.3     # sources that are no rail end in a bar this far out
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.2
TRACK_CLEAR = 0.8     # gate bars to the nearest channel track
RISER_PITCH = 0.62
LEG_PITCH   = 2.0     # rppd legs stacked as the gate bias resistors in the pair
LEG_GAP     = 1.5     # between leg columns and beside the rows
LEG_DROP    = 1.2     # rail to the lowest leg

# channel tracks, bottom to top
TRACKS = ["kick", "ref_n", "ref_d", "pd", "pd_b", "bias_p", "vss", "kick_src"]

# Rows left to right. xmn_ref2 is drawn as two halves about xmn_ref1, and
# None stands for a dummy of the matched unit beside it.
MATCHED_N = [None, "xmn_ref2", "xmn_ref1", "xmn_ref2", None]
MATCHED_P = [None, "xmp_ref1", "xmp_ref2", None]
STARTUP_N = ["xmn_pdi", "xmn_off", "xmn_stack", "xmn_kick_pd", "xmn_kick_off", "xmn_kick"]
STARTUP_P = ["xmp_kick", "xmp_kick_pd", "xmp_off", "xmp_pdi"]


def build_bias(layout, sizes):
    size = {name: params for (subckt, name), params in sizes.items() if subckt == SUBCKT}
    cell = layout.create_cell(SUBCKT)
    draw = prims.Canvas(layout, cell)
    cells = {}
    risers = []
    spans = {net: [] for net in TRACKS}

    def nodes(name):
        return dict(zip("dgsb", size[name]["nodes"]))

    def mos(name, kind, stub, unit=None):
        # one Mos cell per device, half of xmn_ref2, or dummy of a unit
        key = (name, kind, stub, unit)
        if key not in cells:
            if name is None:
                params = {"w": "%gu" % prims.finger_width(size[unit]), "l": size[unit]["l"], "ng": "1"}
                label = "dummy_" + unit[1:]
            else:
                params = dict(size[name])
                if name == "xmn_ref2":
                    params["w"] = "%gu" % (prims.microns(params["w"]) / 2)
                    params["ng"] = str(int(params["ng"]) // 2)
                label = name[1:]
            cells[key] = prims.Mos(layout, "%s_%d" % (label, len(cells)), kind, params,
                                   dummy=name is None, stub=stub)
        return cells[key]

    def rail_net(name):
        return name is None or nodes(name)["s"] in ("vss", "vdd")

    # ---------------------------------------------------------------------------
    # rows
    # ---------------------------------------------------------------------------
    def row(names, kind, x, y, tall, gap, unit=None, centred=False):
        # active edges aligned at y, every rail source reaching one rail
        cells_row = []
        for name in names:
            height = prims.finger_width(size[name or unit])
            stub = (tall - height if kind == "pmos" else 0) + RAIL_DROP if rail_net(name) else SHORT_STUB
            cells_row.append((name, mos(name, kind, stub, None if name else unit)))
        if centred:
            x -= (sum(m.width for name, m in cells_row) + gap * (len(cells_row) - 1)) / 2
        placed = []
        for name, m in cells_row:
            if kind == "nmos":
                device = prims.Placed(draw, m, x - m.bbox.left, y - m.active.bottom)
            else:
                device = prims.Placed(draw, m, x - m.bbox.left, y + m.active.top, mirror=True)
            device.name = name
            device.strips = [s.transformed(device.trans) for s in m.strips]
            placed.append(device)
            x += m.width + gap
        return placed

    def tallest(names):
        return max(prims.finger_width(size[name]) for name in names if name)

    tall_n = max(tallest(MATCHED_N), tallest(STARTUP_N))
    tall_p = max(tallest(MATCHED_P), tallest(STARTUP_P))

    y_n = 0.0
    matched_n = row(MATCHED_N, "nmos", 0.0, y_n, tall_n, UNIT_GAP, unit="xmn_ref1", centred=True)
    startup_n = row(STARTUP_N, "nmos", matched_n[-1].bbox.right + GROUP_GAP, y_n, tall_n, DEVICE_GAP)

    # channel over the NMOS gates, PMOS rows mirrored above it
    gate_top = max(device.gate.top for device in matched_n + startup_n)
    track = {net: prims.snap(gate_top + TRACK_CLEAR + TRACK_PITCH * k) for k, net in enumerate(TRACKS)}
    # the PMOS unit itself, built early for its gate bar's offset
    probe = mos("xmp_ref1", "pmos", tall_p - prims.finger_width(size["xmp_ref1"]) + RAIL_DROP)
    y_p = prims.snap(track[TRACKS[-1]] + TRACK_CLEAR + probe.gate.top - probe.active.top)
    matched_p = row(MATCHED_P, "pmos", 0.0, y_p, tall_p, UNIT_GAP, unit="xmp_ref1", centred=True)
    # The start-up PMOS stand clear of the NMOS below, so that no riser
    # from one row crosses a riser from the other in the channel.
    startup_p = row(STARTUP_P, "pmos", startup_n[-1].bbox.right + DEVICE_GAP, y_p, tall_p, DEVICE_GAP)

    rail_n = prims.snap(y_n - RAIL_DROP)
    rail_p = prims.snap(y_p + tall_p + RAIL_DROP)
    left = min(d.bbox.left for d in matched_n + matched_p) - 0.3
    right = max(d.bbox.right for d in startup_n + startup_p) + 1.5

    # ---------------------------------------------------------------------------
    # risers to the channel tracks
    # ---------------------------------------------------------------------------
    def riser(net, x, y, level):
        x, y = prims.snap(x), prims.snap(y)
        if level < 3:
            draw.stack(x, y, level, 3)
        draw.path([(x, y, 3), (x, track[net], 3), (x, track[net], 2)])
        spans[net].append(x)
        risers.append((x, min(y, track[net]), max(y, track[net]), net))

    def gate_bar(device, x):
        # gate bar stretched to reach a riser at x
        gate = device.gate
        draw.box("Metal1", min(gate.left, x - 0.15), gate.bottom, max(gate.right, x + 0.15), gate.top)
        return gate.center().y

    def source_bar(device):
        # short source stubs joined in a Metal1 bar just off the active
        stubs = device.strips[0::2]
        if device in matched_n or device in startup_n:
            y0, y1 = device.active.bottom - 2 * SHORT_STUB, device.active.bottom - SHORT_STUB
        else:
            y0, y1 = device.active.top + SHORT_STUB, device.active.top + 2 * SHORT_STUB
        return draw.box("Metal1", stubs[0].left, y0, stubs[-1].right, y1)

    # unit pins of the startup rows; the gate riser keeps a pitch from the drain
    for device in startup_n + startup_p:
        net = nodes(device.name)
        x_drain = device.strips[1].center().x
        x_gate = x_drain - RISER_PITCH - 0.03
        device.drain(x_drain - 0.2, x_drain + 0.2)
        riser(net["d"], x_drain, device.middle, 2)
        riser(net["g"], x_gate, gate_bar(device, x_gate), 1)
        if not rail_net(device.name):
            bar = source_bar(device)
            x_source = prims.snap(min(device.active.left - DEVICE_GAP / 2, x_gate - RISER_PITCH))
            y_source = bar.center().y
            draw.box("Metal1", x_source - 0.15, bar.bottom, bar.left, bar.top)
            riser(net["s"], x_source, y_source, 1)

    # ---------------------------------------------------------------------------
    # matched rows
    # ---------------------------------------------------------------------------
    # The four xmn_ref2 halves share one gate bar with xmn_ref1, and each
    # diode's drain riser also takes its gate.
    half_a, unit_n, half_b = matched_n[1:4]
    draw.box("Metal1", half_a.gate.left, half_a.gate.bottom, half_b.gate.right, half_a.gate.top)
    x_unit = unit_n.strips[1].center().x
    unit_n.drain(x_unit - 0.2, x_unit + 0.2)
    draw.stack(x_unit, unit_n.gate.center().y, 1, 3)
    riser("ref_n", x_unit, unit_n.middle, 2)
    for half, strip in ((half_a, half_a.strips[1]), (half_b, half_b.strips[-2])):
        x = strip.center().x
        riser("ref_d", x, half.middle, 2)

    # sources of both halves on one ref_leg line under the row
    bars = [source_bar(half) for half in (half_a, half_b)]
    y_leg = prims.snap(bars[0].center().y)
    for bar in bars:
        draw.stack(prims.snap(bar.center().x), y_leg, 1, 2)
    draw.wire(2, bars[0].center().x, y_leg, bars[1].center().x, y_leg)

    mirror, diode = matched_p[1:3]
    x_diode = diode.strips[1].center().x
    draw.box("Metal1", mirror.gate.left, mirror.gate.bottom, max(diode.gate.right, x_diode + 0.15), mirror.gate.top)
    diode.drain(x_diode - 0.2, x_diode + 0.2)
    draw.stack(x_diode, diode.gate.center().y, 1, 3)
    riser("bias_p", x_diode, diode.middle, 2)
    x_mirror = mirror.strips[1].center().x
    mirror.drain(x_mirror - 0.2, x_mirror + 0.2)
    riser("ref_n", x_mirror, mirror.middle, 2)

    # ---------------------------------------------------------------------------
    # reference resistor legs beside the matched rows, bodies across as Rb's
    # ---------------------------------------------------------------------------
    # The chain runs up the inner column from ref_leg and down the outer one
    # to the rail, joined at alternate ends.
    legs = sorted((name for name in size if re.fullmatch(r"xr_ref\d+", name)), key=lambda n: int(n[6:]))
    per_column = -(-len(legs) // 2)
    if len(legs) != 2 * per_column or per_column % 2 == 0:
        raise RuntimeError("the legs must fill two columns with an odd count in each")
    y_bottom = prims.snap(rail_n + LEG_DROP)
    x_column = prims.snap(left - LEG_GAP)
    heads = []
    for index, name in enumerate(legs):
        column, place = divmod(index, per_column)
        if column:
            place = per_column - 1 - place
        resistor = prims.Rppd(draw, size[name], x_column, y_bottom + place * LEG_PITCH, rotation=1)
        heads.append(sorted(resistor.ends, key=lambda h: h.left))
        if index == per_column - 1:
            x_column = prims.snap(x_column - resistor.bbox.width() - LEG_GAP)
        legs_left = resistor.bbox.left
    for index in range(len(legs) - 1):
        one, two = heads[index], heads[index + 1]
        if index == per_column - 1:
            a, b = two[1], one[0]
            draw.box("Metal1", a.left, a.bottom, b.right, a.top)
            continue
        side = index % per_column % 2
        a, b = one[side], two[side]
        draw.box("Metal1", a.left, min(a.bottom, b.bottom), a.right, max(a.top, b.top))

    first, last = heads[0][1], heads[-1][0]
    y_first = prims.snap(first.center().y)
    draw.stack(prims.snap(first.center().x), y_first, 1, 2)
    x_first = prims.snap(first.center().x)
    draw.path([(bars[0].center().x, y_leg, 2), (x_first, y_leg, 2), (x_first, y_first, 2)])
    draw.box("Metal1", last.left, rail_n - 0.25, last.right, last.top)

    # ---------------------------------------------------------------------------
    # rails, wells and tracks
    # ---------------------------------------------------------------------------
    prims.tap_strip(draw, legs_left - 0.3, right, rail_n - 0.5, rail_n, well=False)
    prims.tap_strip(draw, left, right, rail_p, rail_p + 0.5, well=True)
    draw.box("NWell", left - 0.3, y_p - 0.45, right + 0.3, rail_p + 0.8)
    x_vss = prims.snap(right - 0.6)
    riser("vss", x_vss, rail_n - 0.25, 1)

    for x0, y0, y1, net in risers:
        for x1, z0, z1, other in risers:
            if net != other and abs(x0 - x1) < RISER_PITCH - 1e-6 and y0 < z1 + 0.6 and z0 < y1 + 0.6:
                raise RuntimeError("risers of %s and %s meet at x = %g" % (net, other, x0))
    for net, xs in spans.items():
        draw.wire(2, min(xs), track[net], max(xs), track[net], TRACK_WIDTH)

    # ---------------------------------------------------------------------------
    # ports and probed nets
    # ---------------------------------------------------------------------------
    labels = {
        "vdd":     (1, pya.DPoint(left + 0.5, rail_p + 0.25)),
        "vss":     (1, pya.DPoint(left + 0.5, rail_n - 0.25)),
        "ref_leg": (2, pya.DPoint(x_first, y_leg)),
    }
    for net in ("pd", "bias_p", "ref_n"):
        labels[net] = (2, pya.DPoint(min(spans[net]), track[net]))
    for name, (level, point) in labels.items():
        draw.label(level, name, point.x, point.y)
    return cell, labels


def main():
    layout = prims.new_layout()
    build_bias(layout, prims.read_sizes(SCHEMATICS))
    os.makedirs(os.path.dirname(GDS_OUT), exist_ok=True)
    layout.write(GDS_OUT)


if __name__ == "__main__":
    main()
