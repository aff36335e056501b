# ---------------------------------------------------------------------------
# buffer.py   daubar buffer sub-cell
# ---------------------------------------------------------------------------
import pya

from columns import Columns
from prims import M5_SPACE, TM_SPACE, Canvas, Mim, Rppd, microns, snap, tap_strip


def build_buffer(layout, sizes, band_pd, band_vddb):
    # pd and vddb drop to the core-wide lines at band_pd and band_vddb
    cell = layout.create_cell("daubar_buffer")
    draw = Canvas(layout, cell)

    def size(name):
        return sizes[("daubar_buffer", name)]

    # coupling capacitors in a column on the input side
    cc1, cc2, cf = size("xcc1"), size("xcc2"), size("xcf_sup")
    column = max(microns(cc1["w"]), microns(cc2["w"])) + 1.2
    y_cc1 = 14.0
    cap1 = Mim(draw, cc1, column - 0.6 - microns(cc1["w"]), y_cc1)
    y_cc2 = cap1.plate.top + TM_SPACE + 0.6 + 1.0
    cap2 = Mim(draw, cc2, column - 0.6 - microns(cc2["w"]), y_cc2)
    x_tab = column + M5_SPACE + 0.31

    # supply filter capacitor over the whole stage area
    cf_left = snap(x_tab + 1.6)
    filt = Mim(draw, cf, cf_left + 0.6, 0.6 + 1.6)

    # inverter columns
    names = ["xmn1", "xmn2", "xmn3", "xmn4", "xmn5"]
    pairs = [(size(n), size(n.replace("mn", "mp")), n[3:]) for n in names]
    pairs.append((size("xmn_pd"), None, "pd"))
    rows = Columns(draw, pairs, cf_left + 1.0, filt.plate.bottom + 0.8, {3: 2.6})
    cols = rows.cols
    out1 = rows.join(cols[0])
    out2 = rows.join(cols[1])
    out3 = rows.join(cols[2])
    out4 = rows.join(cols[3])
    out5 = rows.join(cols[4])

    # chain: stage2_out, drive1, drive2
    for out, nxt in ((out2, cols[2]), (out3, cols[3]), (out4, cols[4])):
        draw.wire(2, out, rows.y_gate, nxt["x"], rows.y_gate)

    # power-down device on out
    pd = cols[5]["n"]
    pd.drain(out5 - 0.15, cols[5]["x"])
    draw.box("Metal2", out5 - 0.15, min(pd.middle, cols[4]["n"].middle) - 0.15,
             out5 + 0.15, max(pd.middle, cols[4]["n"].middle) + 0.15)
    gate = pd.gate
    draw.stack(gate.center().x, gate.center().y, 1, 2)
    pd_pin = pya.DPoint(snap(cols[5]["right"] + 1.0), gate.center().y)
    draw.wire(2, gate.center().x, gate.center().y, pd_pin.x, pd_pin.y)

    # rails, ties and wells
    left, right = cols[0]["left"] - 0.3, cols[-1]["right"] + 0.3
    rail = rows.y_rail
    tap_strip(draw, left, right, rail - 0.5, rail, well=False)
    stage_right = cols[2]["right"] + 0.3
    buffer_left = cols[3]["left"] - 0.3
    well_right = cols[4]["right"] + 0.3
    for x0, x1 in ((left, stage_right), (buffer_left, well_right)):
        tap_strip(draw, x0, x1, rows.y_bus, rows.y_bus + 0.5, well=True)
        draw.box("NWell", x0 - 0.3, rows.y_p - 0.45, x1 + 0.3, rows.y_bus + 0.8)

    # feedback resistors, four legs each, folded
    level = [snap(rows.y_bus + 1.3 + 0.7 * k) for k in range(4)]
    y_bank = snap(level[-1] + 1.6)
    pitch = 1.5
    legs = {}
    x = cols[0]["x"] - 1.0
    for stage in ("1", "2"):
        for leg in "dcba":
            legs[stage + leg] = Rppd(draw, size("xrf%s_%s" % (stage, leg)), x, y_bank)
            x += pitch
        x += pitch
    for stage in ("1", "2"):
        d, c, b, a = (legs[stage + k] for k in "dcba")
        for one, two, end in ((a, b, 1), (b, c, 0), (c, d, 1)):
            h1, h2 = one.ends[end], two.ends[end]
            draw.box("Metal1", min(h1.left, h2.left), h1.bottom, max(h1.right, h2.right), h1.top)

    # stage nets: bank ends, column pins and coupling capacitors on their own levels
    def lead(head, y):
        x = head.center().x
        draw.box("Metal1", x - 0.15, y - 0.15, x + 0.15, head.top)
        draw.stack(x, y, 1, 2)
        return x

    stage1_in, stage1_out, stage2_in, stage2_out = level
    tab1 = cap1.top("right", cap1.top_plate.center().y)
    tab2 = cap2.top("right", cap2.top_plate.center().y)
    bottom2 = cap2.bottom(cap2.plate.center().x, cap2.plate.bottom + 0.3)

    x_leg = lead(legs["1d"].ends[0], stage1_in)
    draw.path([(cols[0]["x"], rows.y_gate, 2), (cols[0]["x"], rows.y_gate, 3),
               (cols[0]["x"], stage1_in, 3), (cols[0]["x"], stage1_in, 2)])
    jog = snap(tab1.x + 0.8)
    draw.wire(2, jog, stage1_in, max(x_leg, cols[0]["x"]), stage1_in)
    draw.path([(tab1.x, tab1.y, 4), (jog, tab1.y, 4), (jog, tab1.y, 3), (jog, stage1_in, 3), (jog, stage1_in, 2)])

    x_leg = lead(legs["1a"].ends[0], stage1_out)
    p1 = cols[0]["p"].middle
    draw.path([(out1, p1, 2), (out1, p1, 3), (out1, stage1_out, 3), (out1, stage1_out, 2)])
    draw.wire(2, bottom2.x, stage1_out, max(x_leg, out1), stage1_out)
    draw.path([(bottom2.x, bottom2.y, 4), (bottom2.x, bottom2.y, 3),
               (bottom2.x, stage1_out, 3), (bottom2.x, stage1_out, 2)])

    x_leg = lead(legs["2d"].ends[0], stage2_in)
    draw.path([(cols[1]["x"], rows.y_gate, 2), (cols[1]["x"], rows.y_gate, 3),
               (cols[1]["x"], stage2_in, 3), (cols[1]["x"], stage2_in, 2)])
    draw.wire(2, tab2.x, stage2_in, max(x_leg, cols[1]["x"]), stage2_in)
    draw.path([(tab2.x, tab2.y, 4), (tab2.x, tab2.y, 3), (tab2.x, stage2_in, 3), (tab2.x, stage2_in, 2)])

    x_leg = lead(legs["2a"].ends[0], stage2_out)
    p2 = cols[1]["p"].middle
    draw.path([(out2, p2, 2), (out2, p2, 3), (out2, stage2_out, 3), (out2, stage2_out, 2)])
    draw.wire(2, min(out2, x_leg), stage2_out, max(out2, x_leg), stage2_out)

    # supply filter: rf_sup across the well gap, cf_sup to vdd_stage and vss
    rf = size("xrf_sup")
    body = microns(rf["l"])
    x_rf = snap((stage_right + buffer_left) / 2 + body / 2)
    y_rf = snap(rows.y_bus + 1.3)
    sup = Rppd(draw, rf, x_rf, y_rf, rotation=1)
    ends = sorted(sup.ends, key=lambda h: h.left)
    for head, x_bus in ((ends[0], stage_right - 0.3), (ends[1], buffer_left + 0.3)):
        draw.box("Metal1", head.left, rows.y_bus, head.right, head.top)
        draw.box("Metal1", min(x_bus, head.left), rows.y_bus, max(x_bus, head.right), rows.y_bus + 0.5)

    x_fill = snap(cols[2]["left"] + 0.2)
    tab = filt.top("down", x_fill)
    draw.path([(tab.x, tab.y, 4), (tab.x, rows.y_bus + 0.25, 4), (tab.x, rows.y_bus + 0.25, 1)])
    x_vss = snap(cols[5]["x"])
    filt.bottom(x_vss, rail - 0.25)
    draw.stack(x_vss, rail - 0.25, 1, 4)

    # port landings; pd and vddb go down to the band under the cell
    landing = cap1.bottom(cap1.plate.center().x, cap1.plate.bottom + 0.3)
    draw.wire(4, -0.5, landing.y, landing.x, landing.y)
    x_vddb = snap(pd_pin.x + 1.0)
    draw.box("Metal1", well_right, rows.y_bus, x_vddb + 0.15, rows.y_bus + 0.5)
    draw.path([(pd_pin.x, pd_pin.y, 2), (pd_pin.x, pd_pin.y, 3), (pd_pin.x, band_pd, 3), (pd_pin.x, band_pd, 2)])
    draw.path([(x_vddb, rows.y_bus + 0.25, 1), (x_vddb, rows.y_bus + 0.25, 3),
               (x_vddb, band_vddb, 3), (x_vddb, band_vddb, 2)])
    pins = {
        "in":   pya.DPoint(-0.5, landing.y),
        "out":  pya.DPoint(out5, cols[4]["n"].middle),
        "pd":   pya.DPoint(pd_pin.x, band_pd),
        "vddb": pya.DPoint(x_vddb, band_vddb),
        "vss":  pya.DPoint(left + 0.5, rail - 0.25),
    }
    draw.label(4, "in", pins["in"].x, pins["in"].y)
    draw.label(2, "out", pins["out"].x, pins["out"].y)
    draw.label(2, "pd", pins["pd"].x, pins["pd"].y)
    draw.label(1, "vddb", pins["vddb"].x, pins["vddb"].y)
    draw.label(1, "vss", pins["vss"].x, pins["vss"].y)
    return cell, pins, rows
