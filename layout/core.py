# ---------------------------------------------------------------------------
# core.py   daubar core layout from the kit's PCells
# ---------------------------------------------------------------------------
import os
import pya

SCHEMATICS = ["cells/core.spice", "cells/pair.spice",
              "cells/range_bank.spice", "cells/tune_bank.spice", "cells/buffer.spice"]
GDS_OUT    = "build/gds/daubar_core.gds"

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------
LAYER = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "pSD":       (14, 0),  "NWell":     (31, 0),  "Metal1":    (8, 0),
    "Via1":      (19, 0),  "Metal2":    (10, 0),  "Via2":      (29, 0),
    "Metal3":    (30, 0),  "Via3":      (49, 0),  "Metal4":    (50, 0),
    "Via4":      (66, 0),  "Metal5":    (67, 0),  "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
METAL = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA   = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT  = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

GRID      = 0.005
WIRE      = 0.3      # signal width on Metal2 to Metal4
PAD       = 0.4      # via landing, meets the Metal2 minimum area
TAB       = 1.64     # TopMetal1 minimum width
TM_SPACE  = 1.64
M5_SPACE  = 0.3
BAND_PD   = -0.8     # core-wide lines under the cells
BAND_VDDB = -1.6
TRACK_PITCH = 1.4     # pair channel, wide for low coupling
TRACK_WIDTH = 0.2


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Schematic sizes
# ---------------------------------------------------------------------------
def read_sizes(paths):
    sizes = {}
    for path in paths:
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
        subckt = None
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                subckt = words[1]
            elif head == ".ends":
                subckt = None
            elif subckt and head.startswith("x"):
                params = dict(word.split("=", 1) for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                params["model"] = plain[-1]
                params["nodes"] = plain[:-1]
                sizes[(subckt, head)] = params
    return sizes


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    value = value.strip().lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layer(name)).insert(pya.DBox(x0, y0, x1, y1))
        return pya.DBox(x0, y0, x1, y1)

    def rect(self, name, rect):
        return self.box(name, rect.left, rect.bottom, rect.right, rect.top)

    def wire(self, level, x0, y0, x1, y1, width=WIRE):
        half = width / 2
        return self.box(METAL[level], min(x0, x1) - half, min(y0, y1) - half,
                        max(x0, x1) + half, max(y0, y1) + half)

    def label(self, level, name, x, y):
        layer = self.layout.layer(*TEXT[level])
        self.cell.shapes(layer).insert(pya.DText(name, pya.DTrans(snap(x), snap(y))))

    def vias(self, level, x0, y0, x1, y1):
        # as many cuts as fit in the window, centred
        size, space = (0.42, 0.42) if level == 5 else (0.19, 0.29)
        if level == 0:
            size, space = 0.16, 0.2
        name = "Cont" if level == 0 else VIA[level]
        count_x = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        count_y = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        start_x = snap((x0 + x1 - span_x) / 2)
        start_y = snap((y0 + y1 - span_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(name, x, y, x + size, y + size)

    def stack(self, x, y, low, high, width=0.19, height=0.19):
        # via stack from METAL[low] to METAL[high] centred on (x, y)
        for level in range(low, high):
            if level == 5:
                self.vias(5, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            else:
                self.vias(level, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for level in range(low, high + 1):
            if level == 6:
                self.box("TopMetal1", x - TAB / 2, y - TAB / 2, x + TAB / 2, y + TAB / 2)
            elif level == 5 and high == 6:
                self.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            else:
                half_w = max(width / 2 + 0.05, PAD / 2)
                half_h = max(height / 2 + 0.05, PAD / 2)
                if level == 1:
                    half_w = max(width / 2 + 0.05, 0.15)
                    half_h = max(height / 2 + 0.05, 0.15)
                self.box(METAL[level], x - half_w, y - half_h, x + half_w, y + half_h)

    def path(self, net_points, width=WIRE):
        # net_points: [(x, y, level), ...], a via stack wherever the level changes
        for (x0, y0, l0), (x1, y1, l1) in zip(net_points, net_points[1:]):
            if l0 != l1:
                self.stack(x0, y0, min(l0, l1), max(l0, l1))
                continue
            self.wire(l0, x0, y0, x1, y1, width)


def shape_boxes(layout, cell, name):
    index = layout.layer(*LAYER[name])
    found = []
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    unique = {(b.left, b.bottom, b.right, b.top): b for b in found}
    return sorted(unique.values(), key=lambda b: (b.left, b.bottom))


def union(boxes):
    result = pya.DBox()
    for b in boxes:
        result += b
    return result


def pcell(layout, kind, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s not found in SG13_dev" % kind)
    return cell


# ---------------------------------------------------------------------------
# Transistor with gate bar, drain strap and source stubs
# ---------------------------------------------------------------------------
# Built with the gate bar on top and the source stubs below; a PMOS is
# placed mirrored so that its gate faces the NMOS.
class Mos:
    def __init__(self, layout, name, kind, size, dummy=False, stub=0.5):
        self.layout = layout
        self.cell = layout.create_cell(name)
        draw = Canvas(layout, self.cell)
        device = pcell(layout, kind, w=size["w"], l=size["l"], ng=int(size["ng"]))
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

        active = union(shape_boxes(layout, device, "Activ"))
        strips = [b for b in shape_boxes(layout, device, "Metal1") if b.height() > 0.2]
        fingers = shape_boxes(layout, device, "GatPoly")
        if len(strips) != int(size["ng"]) + 1:
            raise RuntimeError("%s: %d contact strips for ng=%s" % (name, len(strips), size["ng"]))

        # gate bar over the finger ends
        top = max(f.top for f in fingers)
        centres = [f.center().x for f in fingers]
        bar_left = min(fingers[0].left, centres[0] - 0.15)
        bar_right = max(fingers[-1].right, centres[-1] + 0.15)
        draw.box("GatPoly", bar_left, top - 0.06, bar_right, top + 0.34)
        for x in centres:
            draw.box("Cont", x - 0.08, top + 0.08, x + 0.08, top + 0.24)
        gate_left, gate_right = centres[0] - 0.13, centres[-1] + 0.13
        if dummy:
            gate_left, gate_right = strips[0].left, strips[-1].right
        if gate_right - gate_left < 0.5:
            middle = (gate_left + gate_right) / 2
            gate_left, gate_right = middle - 0.25, middle + 0.25
        self.gate = draw.box("Metal1", gate_left, top + 0.03, gate_right, top + 0.29)

        # source stubs down to the rail
        self.rail = snap(active.bottom - stub)
        sources = strips if dummy else strips[0::2]
        for s in sources:
            draw.box("Metal1", s.left, self.rail - 0.05, s.right, s.bottom)
        if dummy:
            for s in strips:
                draw.box("Metal1", s.left, s.top, s.right, top + 0.1)

        # drain strap on Metal2
        self.drains = [] if dummy else strips[1::2]
        middle = snap(active.center().y)
        for s in self.drains:
            x = s.center().x
            draw.box("Metal1", x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
            draw.box("Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
        self.middle = middle
        if self.drains:
            left = self.drains[0].center().x - 0.15
            right = self.drains[-1].center().x + 0.15
            if right - left < 0.5:
                left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
            self.strap = draw.box("Metal2", left - 0.05, middle - 0.15, right + 0.05, middle + 0.15)
        self.strips = strips
        self.active = active
        self.bbox = self.cell.dbbox()
        self.width = self.bbox.width()


class Placed:
    # a Mos placed in a parent; pins in the parent's coordinates
    def __init__(self, parent, mos, x, y, mirror=False):
        self.trans = pya.DTrans(0, mirror, snap(x), snap(y))
        parent.cell.insert(pya.DCellInstArray(mos.cell.cell_index(), self.trans))
        self.mos = mos
        self.parent = parent
        self.gate = mos.gate.transformed(self.trans)
        self.active = mos.active.transformed(self.trans)
        self.bbox = mos.bbox.transformed(self.trans)
        self.rail = (self.trans * pya.DPoint(0, mos.rail)).y
        self.middle = (self.trans * pya.DPoint(0, mos.middle)).y
        self.strap = mos.strap.transformed(self.trans) if mos.drains else None

    def drain(self, left, right):
        # the drain strap, widened to reach [left, right]
        box = self.strap
        self.parent.box("Metal2", min(box.left, left), box.bottom, max(box.right, right), box.top)
        self.strap = pya.DBox(min(box.left, left), box.bottom, max(box.right, right), box.top)
        return self.middle


def tap_strip(draw, x0, x1, y0, y1, well):
    # substrate or well tie under a Metal1 rail
    draw.box("Activ", x0, y0 + 0.05, x1, y1 - 0.05)
    if not well:
        draw.box("pSD", x0 - 0.05, y0, x1 + 0.05, y1)
    draw.vias(0, x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12)
    draw.box("Metal1", x0, y0, x1, y1)


# ---------------------------------------------------------------------------
# MIM capacitor with its top-plate tab
# ---------------------------------------------------------------------------
class Mim:
    def __init__(self, draw, size, x, y):
        w, l = microns(size["w"]), microns(size["l"])
        device = pcell(draw.layout, "cmim", w=size["w"], l=size["l"])
        draw.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        self.draw = draw
        self.mim = pya.DBox(x, y, x + w, y + l)
        self.plate = pya.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
        self.top_plate = pya.DBox(x + 0.18, y + 0.18, x + w - 0.18, y + l - 0.18)

    def top(self, side, along):
        # TopMetal1 tab out of the top plate to a Metal4 landing; returns it
        reach = self.plate
        if side == "down":
            y = reach.bottom - M5_SPACE - 0.31
            self.draw.box("TopMetal1", along - TAB / 2, y - 0.73, along + TAB / 2, self.top_plate.bottom + 0.5)
            x = along
        elif side == "up":
            y = reach.top + M5_SPACE + 0.31
            self.draw.box("TopMetal1", along - TAB / 2, self.top_plate.top - 0.5, along + TAB / 2, y + 0.73)
            x = along
        elif side == "left":
            x = reach.left - M5_SPACE - 0.31
            self.draw.box("TopMetal1", x - 0.73, along - TAB / 2, self.top_plate.left + 0.5, along + TAB / 2)
            y = along
        else:
            x = reach.right + M5_SPACE + 0.31
            self.draw.box("TopMetal1", self.top_plate.right - 0.5, along - TAB / 2, x + 0.73, along + TAB / 2)
            y = along
        self.draw.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.draw.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.draw.box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.draw.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return pya.DPoint(snap(x), snap(y))

    def bottom(self, x, y):
        # Via4 from the bottom plate to a Metal4 landing at (x, y)
        self.draw.box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.draw.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return pya.DPoint(snap(x), snap(y))


# ---------------------------------------------------------------------------
# Poly resistor
# ---------------------------------------------------------------------------
class Rppd:
    # body vertical; ends[0] below, ends[1] above, as Metal1 boxes in the parent
    def __init__(self, draw, size, x, y, rotation=0):
        device = pcell(draw.layout, "rppd", w=size["w"], l=size["l"], b=int(size.get("b", "0")))
        heads = shape_boxes(draw.layout, device, "Metal1")
        trans = pya.DTrans(rotation, False, snap(x), snap(y))
        draw.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        heads = sorted((h.transformed(trans) for h in heads), key=lambda h: (h.bottom, h.left))
        self.ends = [heads[0], heads[-1]]
        self.bbox = device.dbbox().transformed(trans)


# ---------------------------------------------------------------------------
# Inverter columns
# ---------------------------------------------------------------------------
def finger_width(size):
    return microns(size["w"]) / int(size["ng"])


class Columns:
    # NMOS below, PMOS mirrored above, gates joined in the gap between them
    def __init__(self, draw, pairs, x, y_rail, gaps):
        self.draw = draw
        layout = draw.layout
        tall_n = max(finger_width(n) for n, p, name in pairs)
        tall_p = max(finger_width(p) for n, p, name in pairs if p)
        self.y_n = snap(y_rail + 0.5)
        self.y_p = snap(self.y_n + tall_n + 1.4)
        self.y_bus = snap(self.y_p + tall_p + 0.5)
        self.y_gate = snap(self.y_p - 0.34)
        self.y_rail = y_rail
        self.cols = []
        cursor = x
        for index, (n_size, p_size, name) in enumerate(pairs):
            cursor += gaps.get(index, 0)
            n_mos = Mos(layout, "mos_" + name + "_n", "nmos", n_size)
            p_mos = None
            if p_size:
                stub = tall_p - finger_width(p_size) + 0.5
                p_mos = Mos(layout, "mos_" + name + "_p", "pmos", p_size, stub=stub)
            width = max(n_mos.width, p_mos.width if p_mos else 0)
            centre = snap(cursor + width / 2)
            column = {"name": name, "x": centre, "left": cursor, "right": cursor + width}
            n_local = n_mos.active.center().x
            column["n"] = Placed(draw, n_mos, centre - n_local, self.y_n - n_mos.active.bottom)
            if p_mos:
                p_local = p_mos.active.center().x
                column["p"] = Placed(draw, p_mos, centre - p_local, self.y_p + p_mos.active.top, mirror=True)
            self.cols.append(column)
            cursor = max(cursor + width, centre + 0.75) + 0.6
        self.right = cursor - 0.6

    def join(self, column, input_pad=True):
        # gate join on Metal1 and the output on Metal2 at x + 0.6
        draw = self.draw
        n, p = column["n"], column["p"]
        x = column["x"]
        half = min(n.gate.width(), p.gate.width()) / 2
        draw.box("Metal1", x - half, n.gate.bottom, x + half, p.gate.top)
        if input_pad:
            draw.stack(x, self.y_gate, 1, 2)
        out = snap(x + 0.6)
        n.drain(out - 0.15, out + 0.15)
        p.drain(out - 0.15, out + 0.15)
        draw.wire(2, out, n.middle, out, p.middle)
        return out


# ---------------------------------------------------------------------------
# Buffer
# ---------------------------------------------------------------------------
def build_buffer(layout, sizes):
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
    draw.path([(pd_pin.x, pd_pin.y, 2), (pd_pin.x, pd_pin.y, 3), (pd_pin.x, BAND_PD, 3), (pd_pin.x, BAND_PD, 2)])
    draw.path([(x_vddb, rows.y_bus + 0.25, 1), (x_vddb, rows.y_bus + 0.25, 3),
               (x_vddb, BAND_VDDB, 3), (x_vddb, BAND_VDDB, 2)])
    pins = {
        "in":   pya.DPoint(-0.5, landing.y),
        "out":  pya.DPoint(out5, cols[4]["n"].middle),
        "pd":   pya.DPoint(pd_pin.x, BAND_PD),
        "vddb": pya.DPoint(x_vddb, BAND_VDDB),
        "vss":  pya.DPoint(left + 0.5, rail - 0.25),
    }
    draw.label(4, "in", pins["in"].x, pins["in"].y)
    draw.label(2, "out", pins["out"].x, pins["out"].y)
    draw.label(2, "pd", pins["pd"].x, pins["pd"].y)
    draw.label(1, "vddb", pins["vddb"].x, pins["vddb"].y)
    draw.label(1, "vss", pins["vss"].x, pins["vss"].y)
    return cell, pins, rows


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
# Tuning bank
# ---------------------------------------------------------------------------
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


def build_tune_bank(draw, sizes, top, feeds, vddi, vss_y):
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
    ring = (track["res_n"] - TRACK_WIDTH / 2 - BANK_CLEAR - 0.5, track["res_p"] + TRACK_WIDTH / 2 + BANK_CLEAR)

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
        draw.wire(2, min(spans[net]), track[net], max(spans[net]), track[net], TRACK_WIDTH)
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

    return {"tune": {size("xmn_" + bit)["nodes"][1]: pya.DPoint(col["x"], rows.y_gate)
                     for bit, col in zip(BANK_BITS, rows.cols)}}


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
def build_core(layout, sizes):
    # returns the cell and its port and probe labels as {name: (level, point)}
    buffer, pins, rows = build_buffer(layout, sizes)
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
    tune = build_tune_bank(draw, sizes, BAND_VDDB - WIRE / 2 - 0.65, feeds, bank["vddi"], rail_top - 0.25)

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
    for name, point in tune["tune"].items():
        draw.label(2, name, point.x, point.y)
        labels[name] = (2, point)
    for name, pin in (("clk_p", pin_p["out"]), ("clk_n", pin_n["out"])):
        draw.box("Metal2", pin.x - 0.15, pin.y - 0.15, pin.x + 0.15, pin.y + 0.15)
        draw.label(2, name, pin.x, pin.y)
        labels[name] = (2, pin)
    return top, labels


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main():
    layout = new_layout()
    build_core(layout, read_sizes(SCHEMATICS))
    os.makedirs(os.path.dirname(GDS_OUT), exist_ok=True)
    layout.write(GDS_OUT)


# KLayout runs a script given with -r as __main__; an import draws nothing.
if __name__ == "__main__":
    main()
