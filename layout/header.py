# ---------------------------------------------------------------------------
# header.py   daubar header layout, regulator and buffer switch
# ---------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prims

SCHEMATICS = ["cells/header.spice"]
GDS_OUT    = "build/gds/daubar_header.gds"
CELL       = "daubar_header"

snap = prims.snap

GAP         = 0.8     # between small devices
TRACK_PITCH = 0.8     # Metal4 tracks between the rows
TRACKS      = ["rep", "rep_n", "ref_d", "gate", "copy_d", "rep_p", "pd_b"]   # bottom to top
RING        = 0.5     # gate ring of a switch beyond its active
BAR_WIDTH   = 1.0     # Metal3 source and drain bars of the switches
BAR_GAP     = 2.4     # between two switch rings, bar in the middle
STRAPS      = 3       # Metal2 straps of each net along a switch finger
WELL_GAP    = 2.5     # between wells on different supplies
LINE_WIDTH  = 2.0     # Metal4 supply lines over the capacitors
CAP_GAP     = 3.0     # between capacitor plates
RETURN_STEP = 5.0     # vss via stacks along each plate's lower edge


# ---------------------------------------------------------------------------
# Switch: finger array, gate ring, source and drain on Metal2 straps
# ---------------------------------------------------------------------------
# The PCell's strips take their source and drain from Metal2 straps across
# the fingers, so that a poly bar with a full row of contacts can close each
# end of the fingers. The bars are joined on Metal1 outside both ends.
class Switch:
    def __init__(self, draw, name, size, left="even"):
        layout = draw.layout
        self.draw = draw
        self.cell = layout.create_cell("switch_" + name)
        local = prims.Canvas(layout, self.cell)
        device = prims.pcell(layout, "pmos", w=size["w"], l=size["l"], ng=int(size["ng"]))
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        active = prims.union(prims.shape_boxes(layout, device, "Activ"))
        strips = [b for b in prims.shape_boxes(layout, device, "Metal1") if b.height() > 0.2]
        fingers = prims.shape_boxes(layout, device, "GatPoly")

        # gate bars at both ends, joined outside the strips
        low, high = active.left - RING, active.right + RING
        top = max(f.top for f in fingers)
        bottom = min(f.bottom for f in fingers)
        for edge, sign in ((top, 1), (bottom, -1)):
            y0, y1 = sorted((edge - sign * 0.06, edge + sign * 0.34))
            local.box("GatPoly", min(fingers[0].left, fingers[0].center().x - 0.15), y0,
                      max(fingers[-1].right, fingers[-1].center().x + 0.15), y1)
            for f in fingers:
                c = f.center().x
                local.box("Cont", c - 0.08, edge + sign * 0.08, c + 0.08, edge + sign * 0.24)
            m0, m1 = sorted((edge + sign * 0.03, edge + sign * 0.29))
            local.box("Metal1", low - 0.3, m0, high + 0.3, m1)
        self.bar = {"top": snap(top + 0.16), "bottom": snap(bottom - 0.16)}
        for x in (low - 0.3, high):
            local.box("Metal1", x, self.bar["bottom"] - 0.13, x + 0.3, self.bar["top"] + 0.13)

        # straps, alternating nets along the fingers
        sets = {"even": strips[0::2], "odd": strips[1::2]}
        sides = {"left": sets[left], "right": sets["odd" if left == "even" else "even"]}
        self.straps = {"left": [], "right": []}
        count = 2 * STRAPS
        for k in range(count):
            side = "left" if k % 2 == 0 else "right"
            y = snap(active.bottom + active.height() * (k + 0.5) / count)
            for s in sides[side]:
                c = s.center().x
                local.box("Metal1", c - 0.15, y - 0.15, c + 0.15, y + 0.15)
                local.box("Via1", c - 0.095, y - 0.095, c + 0.095, y + 0.095)
            self.straps[side].append(y)
        self.reach = {side: (group[0].center().x - 0.15, group[-1].center().x + 0.15)
                      for side, group in sides.items()}
        self.low, self.high = low - 0.3, high + 0.3
        self.width = self.high - self.low

    def place(self, left, y):
        # ring's left edge at left, active bottom at y
        x = snap(left - self.low)
        y = snap(y)
        self.draw.cell.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
        self.left, self.right = x + self.low, x + self.high
        self.bar = {edge: y + value for edge, value in self.bar.items()}
        self.straps = {side: [y + value for value in ys] for side, ys in self.straps.items()}
        self.reach = {side: (x + x0, x + x1) for side, (x0, x1) in self.reach.items()}
        self.centre = snap((self.left + self.right) / 2)

    def strap(self, side, x):
        # Metal2 straps of one side out to a Metal3 bar at x
        x0, x1 = self.reach[side]
        for y in self.straps[side]:
            self.draw.box("Metal2", min(x - BAR_WIDTH / 2, x0), y - prims.PAD / 2, max(x + BAR_WIDTH / 2, x1), y + prims.PAD / 2)
            self.draw.vias(2, x - BAR_WIDTH / 2 + 0.1, y - 0.1, x + BAR_WIDTH / 2 - 0.1, y + 0.1)


# ---------------------------------------------------------------------------
# Small devices: NMOS on the vss rail, PMOS turned over under the vdd rail
# ---------------------------------------------------------------------------
def split(size, parts):
    # one of several equal units of a device, for interdigitation
    return {"w": "%gu" % (prims.microns(size["w"]) / parts), "l": size["l"], "ng": str(int(size["ng"]) // parts)}


class Rows:
    def __init__(self, draw, y_n, tall_n, y_p, tall_p):
        self.draw = draw
        self.y_n, self.y_p = y_n, y_p
        self.tall_p = tall_p
        self.y_bus = snap(y_p + tall_p + 0.5)

    def place(self, name, kind, size, left=None, gate_x=None):
        # a device whose cell starts at left, or whose gate is centred on
        # gate_x; returns it and the next free x
        finger = prims.finger_width(size)
        stub = 0.5 if kind == "nmos" else self.tall_p - finger + 0.5
        mos = prims.Mos(self.draw.layout, "mos_" + name, kind, size, stub=stub)
        if left is None:
            left = gate_x + mos.bbox.left - mos.gate.center().x
        x = left - mos.bbox.left
        if kind == "nmos":
            unit = prims.Placed(self.draw, mos, x, self.y_n - mos.active.bottom)
        else:
            unit = prims.Placed(self.draw, mos, x, self.y_p + mos.active.top, mirror=True)
        unit.name = name
        return unit, snap(left + mos.width + GAP)


class Tracks:
    # Metal4 tracks between the rows, reached by Metal3 risers
    def __init__(self, draw, y0):
        self.draw = draw
        self.y = {net: snap(y0 + TRACK_PITCH * k) for k, net in enumerate(TRACKS)}
        self.spans = {net: [] for net in TRACKS}
        self.used = []

    def claim(self, net, x, y0, y1):
        # no two nets' Metal3 may come within a pad and a space of each other
        y0, y1 = sorted((y0, y1))
        for other, x1, a, b in self.used:
            if other != net and abs(x1 - x) < 0.62 and a - 0.62 < y1 and y0 < b + 0.62:
                raise RuntimeError("riser of %s at %.3f meets %s at %.3f" % (net, x, other, x1))
        self.used.append((net, x, y0, y1))

    def free(self, net, xs, y0, y1):
        for x in xs:
            try:
                self.claim(net, snap(x), y0, y1)
            except RuntimeError:
                continue
            return snap(x)
        raise RuntimeError("no room for a riser of %s" % net)

    def riser(self, net, x, y, level):
        # A riser that ends beside a via of its own net shares that via,
        # since two vias there would break the via spacing.
        x, y = snap(x), snap(y)
        track = self.y[net]
        self.claim(net, x, y, track)
        self.draw.path([(x, y, level), (x, y, 3), (x, track, 3)])
        shared = [v for v in self.spans[net] if abs(v - x) < 0.62]
        if shared:
            half = prims.PAD / 2
            self.draw.box("Metal3", min(x, shared[0]) - half, track - half, max(x, shared[0]) + half, track + half)
        else:
            self.draw.stack(x, track, 3, 4)
            self.spans[net].append(x)

    def finish(self):
        for net, xs in self.spans.items():
            if xs:
                self.draw.wire(4, min(xs), self.y[net], max(xs), self.y[net])


def gate_pin(draw, unit, x):
    # the gate bar stretched to a riser at x
    gate = unit.gate
    draw.box("Metal1", min(gate.left, x - 0.15), gate.bottom, max(gate.right, x + 0.15), gate.top)
    return gate.center().y


def pins(unit):
    # riser places of one device: gate at its left end, drain in the gap to its right
    return snap(unit.bbox.left + 0.2), snap(unit.bbox.right + 0.25)


def connect(draw, tracks, unit, gate_net, drain_net):
    x_gate, x_drain = pins(unit)
    if gate_net:
        tracks.riser(gate_net, x_gate, gate_pin(draw, unit, x_gate), 1)
    if drain_net:
        tracks.riser(drain_net, x_drain, unit.drain(x_drain - 0.2, x_drain + 0.2), 2)


def inverter(draw, n, p):
    # gates joined on Metal1 and drains on Metal2, as in the core's columns
    x = snap(n.gate.center().x)
    half = min(n.gate.width(), p.gate.width()) / 2
    draw.box("Metal1", x - half, n.gate.bottom, x + half, p.gate.top)
    out = snap(max(n.strap.right, p.strap.right) + 0.1)
    n.drain(out - 0.15, out + 0.15)
    p.drain(out - 0.15, out + 0.15)
    draw.wire(2, out, n.middle, out, p.middle)
    return x, out


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------
def build_header(layout, sizes):
    def size(name):
        return sizes[(CELL, name)]

    top = layout.create_cell(CELL)
    draw = prims.Canvas(layout, top)
    labels = {}

    # ---------------------------------------------------------------------------
    # rows and the tracks between them
    # ---------------------------------------------------------------------------
    units_n = {"mn_pdi": size("xmn_pdi"), "mn_pdo": size("xmn_pdo"), "mn_ref": size("xmn_ref"),
               "mn_sink": split(size("xmn_sink"), 2), "mn_copy": split(size("xmn_copy"), 2),
               "mn_rep": size("xmn_rep")}
    units_p = {"mp_pdi": size("xmp_pdi"), "mp_pdo": size("xmp_pdo"), "mp_off": size("xmp_off"),
               "mp_fold": split(size("xmp_fold"), 2), "mp_mir": split(size("xmp_mir"), 2),
               "mp_ref": size("xmp_ref"), "mp_rep": size("xmp_rep")}
    tall_n = max(prims.finger_width(unit) for unit in units_n.values())
    tall_p = max(prims.finger_width(unit) for unit in units_p.values())
    y_rail = 0.5
    y_n = snap(y_rail + 0.5)
    tracks = Tracks(draw, snap(y_n + tall_n + 1.4))
    rows = Rows(draw, y_n, tall_n, snap(tracks.y[TRACKS[-1]] + 1.0), tall_p)

    # power-down inverters, n and p on one gate line
    x = 0.5
    columns = []
    for name in ("pdi", "pdo"):
        n, x_n = rows.place("mn_" + name, "nmos", units_n["mn_" + name], left=x)
        p, x_p = rows.place("mp_" + name, "pmos", units_p["mp_" + name], gate_x=n.gate.center().x)
        x_gate, out = inverter(draw, n, p)
        columns.append((n, p, x_gate, out))
        x = max(x_n, x_p, out + 0.6)
    x_pmos = x_nmos = x

    # error amplifier: PMOS mirror ABBA, reference and sink SRS, copy and replica CRC
    order_p = ["mp_off", "mp_fold", "mp_mir", "mp_mir", "mp_fold", "mp_ref"]
    row_p = []
    for k, name in enumerate(order_p):
        unit, x_pmos = rows.place("%s%d" % (name, k), "pmos", units_p[name], left=x_pmos)
        row_p.append(unit)
    off, fold_a, mir_a, mir_b, fold_b, ref_p = row_p
    row_n = []
    for k, name in enumerate(["mn_sink", "mn_ref", "mn_sink"]):
        unit, x_nmos = rows.place("%s%d" % (name, k), "nmos", units_n[name], left=x_nmos)
        row_n.append(unit)
    sink_a, ref_n, sink_b = row_n
    x_nmos = max(x_nmos, x_pmos + WELL_GAP - 2.0)
    copy_a, x_nmos = rows.place("mn_copy0", "nmos", units_n["mn_copy"], left=x_nmos)
    rep_n, x_nmos = rows.place("mn_rep", "nmos", units_n["mn_rep"], left=x_nmos)
    copy_b, x_nmos = rows.place("mn_copy1", "nmos", units_n["mn_copy"], left=x_nmos)
    rep_p, _ = rows.place("mp_rep", "pmos", units_p["mp_rep"], gate_x=rep_n.gate.center().x)
    if rep_p.bbox.left - ref_p.bbox.right < WELL_GAP:
        raise RuntimeError("replica well too close to the vdd well")

    # ---------------------------------------------------------------------------
    # wiring between the rows
    # ---------------------------------------------------------------------------
    (pdi_n, pdi_p, x_pd, out_pd_b), (pdo_n, pdo_p, x_pdo, out_pd_sw) = columns
    tracks.riser("pd_b", out_pd_b, tracks.y["pd_b"], 2)
    tracks.riser("pd_b", x_pdo, tracks.y["pd_b"], 1)
    connect(draw, tracks, off, "pd_b", "gate")
    for unit in (sink_a, sink_b):
        connect(draw, tracks, unit, "ref_d", "gate")
    connect(draw, tracks, ref_n, "ref_d", "ref_d")
    for unit in (fold_a, fold_b):
        connect(draw, tracks, unit, "copy_d", "copy_d")
    for unit in (mir_a, mir_b):
        connect(draw, tracks, unit, "copy_d", "gate")
    connect(draw, tracks, ref_p, None, "ref_d")
    for unit in (copy_a, copy_b):
        connect(draw, tracks, unit, "rep", "copy_d")
    connect(draw, tracks, rep_n, "rep", "rep_n")
    connect(draw, tracks, rep_p, None, "rep_p")
    x_rep = snap(rep_n.gate.center().x)
    draw.box("Metal1", x_rep - 0.15, rep_n.gate.bottom, x_rep + 0.15, rep_p.gate.top)

    # bias_p lands on the reference PMOS gate
    x_bias, _ = pins(ref_p)
    y_bias = gate_pin(draw, ref_p, x_bias)
    draw.stack(x_bias, y_bias, 1, 2)
    labels["bias_p"] = (2, pya.DPoint(x_bias, y_bias))
    labels["pd"] = (1, pya.DPoint(x_pd, tracks.y["rep"]))

    # replica resistors beside the replica, bodies along the rows as Rs in the pair
    rs = size("xrs_nr")
    body, width = prims.microns(rs["l"]), prims.microns(rs["w"])
    x_res = snap(x_nmos + body + 0.6)
    heads = {}
    for name, net, y in (("xrs_nr", "rep_n", tracks.y["rep"] + 0.4), ("xrs_pr", "rep_p", tracks.y["rep_p"] + 0.4)):
        resistor = prims.Rppd(draw, size(name), x_res, snap(y - width / 2), rotation=1)
        near, far = sorted(resistor.ends, key=lambda h: h.left)
        tracks.riser(net, near.center().x, y, 1)
        tracks.riser("rep", far.center().x, y, 1)
        heads[name] = resistor.bbox
    x_right = max(box.right for box in heads.values())

    # ---------------------------------------------------------------------------
    # wells and rails of the rows
    # ---------------------------------------------------------------------------
    y_bus = rows.y_bus
    well_left, well_right = pdi_p.bbox.left - 0.3, ref_p.bbox.right + 0.3
    prims.tap_strip(draw, well_left, well_right, y_bus, y_bus + 0.5, well=True)
    draw.box("NWell", well_left - 0.3, rows.y_p - 0.45, well_right + 0.3, y_bus + 0.8)
    rep_left, rep_right = rep_p.bbox.left - 0.3, rep_p.bbox.right + 0.3
    prims.tap_strip(draw, rep_left, rep_right, y_bus, y_bus + 0.5, well=True)
    draw.box("NWell", rep_left - 0.3, rows.y_p - 0.45, rep_right + 0.3, y_bus + 0.8)

    # ---------------------------------------------------------------------------
    # switches: buffer supply pair, core switch and pass device
    # ---------------------------------------------------------------------------
    # Bars from left to right: vddb, mid_b, vdd, mid_i, vddi. The vddi bar
    # comes down onto the replica's own rail.
    switches = [Switch(draw, "hb_2", size("xmhb_2"), left="odd"), Switch(draw, "hb_1", size("xmhb_1"), left="odd"),
                Switch(draw, "sw", size("xmp_sw")), Switch(draw, "pass", size("xmp_pass"))]
    row_width = sum(s.width for s in switches) + len(switches) * BAR_GAP
    x_vddi = snap((rep_left + rep_right) / 2)
    cursor = x_vddi - row_width + BAR_GAP / 2
    y_sw = snap(y_bus + 0.5 + 4.5)
    bars = [snap(cursor - BAR_GAP / 2)]
    for switch in switches:
        switch.place(cursor, y_sw)
        cursor = switch.right + BAR_GAP
        bars.append(snap(switch.right + BAR_GAP / 2))
    hb_2, hb_1, sw, pass_ = switches
    for k, switch in enumerate(switches):
        switch.strap("left", bars[k])
        switch.strap("right", bars[k + 1])
    strap_low = min(min(s.straps["left"] + s.straps["right"]) for s in switches) - 0.3
    strap_high = max(max(s.straps["left"] + s.straps["right"]) for s in switches) + 0.3
    y_tie = snap(max(s.bar["top"] for s in switches) + 1.0)

    # well ties over and under the switches, within reach of every finger
    tie_left, tie_right = bars[0] - BAR_WIDTH, bars[-1] + BAR_WIDTH
    y_under = snap(y_sw - 1.3)
    for y in (y_under, y_tie):
        prims.tap_strip(draw, tie_left, tie_right, y, y + 0.5, well=True)
    draw.box("NWell", tie_left - 0.3, y_under - 0.3, tie_right + 0.3, y_tie + 0.8)

    # power-down line under the switches, gate riser to the pass device
    y_line = hb_2.bar["bottom"]
    draw.wire(2, min(out_pd_sw, hb_2.left), y_line, sw.right, y_line)
    for switch in (hb_2, hb_1, sw):
        draw.stack(switch.centre, y_line, 1, 2)
    tracks.claim("pd_sw", out_pd_sw, pdo_p.middle, y_line)
    draw.path([(out_pd_sw, pdo_p.middle, 2), (out_pd_sw, pdo_p.middle, 3),
               (out_pd_sw, y_line, 3), (out_pd_sw, y_line, 2)])
    steps = int((pass_.right - pass_.left - 2.0) / 0.05)
    x_gate = tracks.free("gate", [pass_.right - 1.0 - 0.05 * k for k in range(steps)], tracks.y["gate"], y_line)
    draw.path([(x_gate, tracks.y["gate"], 4), (x_gate, tracks.y["gate"], 3),
               (x_gate, y_line, 3), (x_gate, y_line, 1)])
    tracks.spans["gate"].append(x_gate)
    tracks.finish()
    labels["gate"] = (4, pya.DPoint(x_gate, tracks.y["gate"]))
    labels["copy_d"] = (4, pya.DPoint(snap(fold_a.bbox.left + 0.2), tracks.y["copy_d"]))

    # ---------------------------------------------------------------------------
    # bars
    # ---------------------------------------------------------------------------
    for x in bars:
        draw.box("Metal3", x - BAR_WIDTH / 2, strap_low, x + BAR_WIDTH / 2, strap_high)
    x_vdd = bars[2]
    draw.box("Metal1", min(x_vdd - 0.5, well_left), y_bus, max(x_vdd + 0.5, well_right), y_bus + 0.5)
    draw.box("Metal3", x_vdd - BAR_WIDTH / 2, y_bus, x_vdd + BAR_WIDTH / 2, y_tie + 0.5)
    for y in (y_bus + 0.25, y_under + 0.25, y_tie + 0.25):
        draw.stack(x_vdd, y, 1, 3, width=BAR_WIDTH - 0.2)
    draw.box("Metal3", x_vddi - BAR_WIDTH / 2, y_bus, x_vddi + BAR_WIDTH / 2, strap_high)
    draw.stack(x_vddi, y_bus + 0.25, 1, 3, width=BAR_WIDTH - 0.2)
    tracks.claim("vdd", x_vdd, y_bus, y_tie + 0.5)
    tracks.claim("vddi", x_vddi, y_bus, strap_high)

    return top, draw, labels, {"bars": bars, "y_tie": y_tie, "pass": pass_, "right": max(x_right, tie_right),
                               "left": min(pdi_n.bbox.left, tie_left) - 0.5, "strap_high": strap_high}


# ---------------------------------------------------------------------------
# Decoupling and compensation capacitors, supply lines
# ---------------------------------------------------------------------------
# Each capacitor's top plate runs up into its own supply line on TopMetal1,
# and each line ends over its own capacitor, so no line passes over another
# capacitor. The lower plates return to the vss rail along their own edge.
def build_capacitors(draw, sizes, block, labels):
    def size(name):
        return sizes[(CELL, name)]

    bars, pass_ = block["bars"], block["pass"]
    x = snap(block["right"] + CAP_GAP)

    # Miller capacitor beside the pass device, gate on its top plate
    cm = size("xcm")
    side = prims.microns(cm["w"]) + 1.2
    y_cm = snap(pass_.bar["top"] - 8.0 - side / 2)
    miller = prims.Mim(draw, cm, x + 1.6 + 0.6, y_cm + 0.6)
    tab = miller.top("left", miller.top_plate.center().y)
    draw.stack(pass_.centre, pass_.bar["top"], 1, 4)
    draw.path([(pass_.centre, pass_.bar["top"], 4), (tab.x, pass_.bar["top"], 4), (tab.x, tab.y, 4)])
    lower = miller.bottom(snap(miller.plate.center().x), snap(miller.plate.top - 0.3))
    x = snap(miller.plate.right + CAP_GAP)

    # decoupling capacitors on the vss rail
    caps = {}
    for name, net in (("xcd_i", "vddi"), ("xcdb", "vddb"), ("xcd_vdd", "vdd")):
        caps[net] = prims.Mim(draw, size(name), x + 0.6, 0.6)
        plate = caps[net].plate
        along = plate.left + 1.0
        while along < plate.right - 0.5:
            draw.stack(snap(along), 0.3, 1, 4)
            caps[net].bottom(snap(along), 0.3)
            along += RETURN_STEP
        x = snap(plate.right + CAP_GAP)
    right = x - CAP_GAP

    # supply lines, the farthest capacitor's on top
    y_line = snap(max(block["y_tie"] + 0.8, max(c.plate.top for c in caps.values())) + 2.5)
    for k, (net, bar) in enumerate((("vddi", bars[-1]), ("vddb", bars[0]), ("vdd", bars[2]))):
        y = snap(y_line + k * (LINE_WIDTH + 2.0))
        cap = caps[net]
        draw.box("TopMetal1", bar - 0.82, y - LINE_WIDTH / 2, cap.top_plate.right, y + LINE_WIDTH / 2)
        draw.box("TopMetal1", cap.top_plate.left, cap.top_plate.top - 1.0, cap.top_plate.right, y)
        draw.box("Metal3", bar - BAR_WIDTH / 2, block["strap_high"], bar + BAR_WIDTH / 2, y)
        draw.stack(bar, y, 3, 6)
        if net == "vddi":
            draw.path([(lower.x, lower.y, 4), (lower.x, y, 4)])
            draw.stack(lower.x, y, 4, 6)
    return right, y + LINE_WIDTH / 2


def main():
    layout = prims.new_layout()
    sizes = prims.read_sizes(SCHEMATICS)
    top, draw, labels, block = build_header(layout, sizes)
    right, height = build_capacitors(draw, sizes, block, labels)

    # vss rail under the whole cell
    prims.tap_strip(draw, block["left"], right, 0.0, 0.5, well=False)
    labels["vss"] = (1, pya.DPoint(block["left"] + 1.0, 0.25))
    bars = block["bars"]
    for name, x in (("vddb", bars[0]), ("vdd", bars[2]), ("vddi", bars[-1])):
        labels[name] = (3, pya.DPoint(x, block["strap_high"] - 0.3))
    for name, (level, point) in labels.items():
        draw.label(level, name, point.x, point.y)

    os.makedirs(os.path.dirname(GDS_OUT), exist_ok=True)
    layout.write(GDS_OUT)


# KLayout runs a script given with -r as __main__; an import draws nothing.
if __name__ == "__main__":
    main()
