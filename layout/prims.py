# ---------------------------------------------------------------------------
# prims.py   drawing primitives over the kit's PCells
# ---------------------------------------------------------------------------
import pya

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


def finger_width(size):
    return microns(size["w"]) / int(size["ng"])


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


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
        self.top_metal = union(shape_boxes(draw.layout, device, "TopMetal1")).moved(snap(x), snap(y))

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
# Poly resistors
# ---------------------------------------------------------------------------
class Rppd:
    # body vertical; ends[0] below, ends[1] above, as Metal1 boxes in the parent
    KIND = "rppd"

    def __init__(self, draw, size, x, y, rotation=0):
        device = pcell(draw.layout, self.KIND, w=size["w"], l=size["l"], b=int(size.get("b", "0")))
        heads = shape_boxes(draw.layout, device, "Metal1")
        trans = pya.DTrans(rotation, False, snap(x), snap(y))
        draw.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        heads = sorted((h.transformed(trans) for h in heads), key=lambda h: (h.bottom, h.left))
        self.ends = [heads[0], heads[-1]]
        self.bbox = device.dbbox().transformed(trans)


class Rhigh(Rppd):
    KIND = "rhigh"
