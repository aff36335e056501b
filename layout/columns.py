# ---------------------------------------------------------------------------
# columns.py   inverter columns of the core's sub-cells
# ---------------------------------------------------------------------------
from prims import Mos, Placed, finger_width, snap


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
