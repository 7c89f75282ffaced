"""Drawing parts shared by the layout scripts: the kit's layers, cuts and via stacks, a finger row,
a tap ring, a deep n-well pocket, a MIM and the small wiring helpers."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABEL_PURPOSE = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing, enclosure by the metals on every side and on two opposite sides
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.03, 0.06),
    "via1": (0.15, 0.17, 0.055, 0.085),
    "via2": (0.20, 0.20, 0.065, 0.085),
    "via3": (0.20, 0.20, 0.065, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

# device rules used below
SD = 0.29            # contacted source or drain strip between gates
LICON = 0.17
BAR = 0.33           # gate contact bar (poly, li)
BAR_GAP = 0.25       # diffusion edge to gate bar
ENDCAP = 0.13
TAP = 0.29           # tap ring stripe
RING_GAP = 0.6       # devices and bars to the tap ring
STRAP = 0.30         # metal 2 strap over the diffusion


def snap(value):
    return round(value * 200) / 200


def dbu(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABEL_PURPOSE.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))

    def cut_array(self, cut, x1, y1, x2, y2, size=None, space=None):
        """Fill a box with as many cuts as fit, centred"""
        size = size or CUTS[cut][0]
        space = space or CUTS[cut][1]
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        columns = max(1, int((right - left + space + 1e-9) // (size + space)))
        rows = max(1, int((top - bottom + space + 1e-9) // (size + space)))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = snap((left + right - width) / 2)
        y0 = snap((bottom + top - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def via(self, x1, y1, x2, y2, bottom, top):
        """Cuts and landing pads from metal bottom up to metal top over a box"""
        low, high = STACK.index(bottom), STACK.index(top)
        for level in range(low, high):
            cut = CUT_BETWEEN[(STACK[level], STACK[level + 1])]
            size, _, every, opposite = CUTS[cut]
            if x2 - x1 >= size + 2 * opposite - 1e-9 and y2 - y1 >= size + 2 * opposite - 1e-9:
                margin_x = margin_y = opposite
            elif x2 - x1 >= size + 2 * every - 1e-9 and y2 - y1 >= size + 2 * opposite - 1e-9:
                margin_x, margin_y = every, opposite
            elif y2 - y1 >= size + 2 * every - 1e-9 and x2 - x1 >= size + 2 * opposite - 1e-9:
                margin_x, margin_y = opposite, every
            else:
                raise ValueError(f"{cut} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f}")
            self.cut_array(cut, x1 + margin_x, y1 + margin_y, x2 - margin_x, y2 - margin_y)
        for level in range(low, high + 1):
            self.box(STACK[level], x1, y1, x2, y2)

    def wire(self, layer, points, width):
        """A Manhattan path of boxes through the given corner points"""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError(f"wire segment {xa},{ya} to {xb},{yb} is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def write(self, path):
        self.layout.write(path)


class Row:
    """Geometry of a drawn finger row, for the wiring around it"""

    def __init__(self):
        self.strip_x = []
        self.strap_y = {}
        self.strap_x = {}
        self.bars = []
        self.x1 = self.x2 = self.y1 = self.y2 = 0.0
        self.bottom = self.top = 0.0


def mos_row(d, x0, y0, device, width, length, strips, fingers, strap_nets=None):
    """A row of fingers of one width and length on one diffusion.

    strips names the net of each source or drain strip from the left; each finger is
    (gate net, side of its contact bar, tie), where tie joins the gate to the strip on
    that side in li1 (diode or dummy). Every strip net gets a metal 2 strap over the
    diffusion; strap_nets gives the tracks from the bottom, each a list of nets that
    share it side by side.
    """
    if len(strips) != len(fingers) + 1:
        raise ValueError("a row needs one strip more than fingers")
    row = Row()
    pitch = SD + length
    row.x1, row.y1 = x0, y0
    row.x2, row.y2 = snap(x0 + len(fingers) * pitch + SD), snap(y0 + width)
    row.strip_x = [snap(x0 + index * pitch + SD / 2) for index in range(len(strips))]
    n_type = device.startswith("nfet")

    # diffusion and implants
    d.box("diff", row.x1, row.y1, row.x2, row.y2)
    d.box("nsdm" if n_type else "psdm", row.x1 - 0.125, row.y1 - 0.125, row.x2 + 0.125, row.y2 + 0.125)
    if device.endswith("_lvt"):
        d.box("lvtn", row.x1 - 0.18, row.y1 - 0.18, row.x2 + 0.18, row.y2 + 0.18)

    # contacted strips
    for x in row.strip_x:
        d.cut_array("licon", x - 0.085, row.y1 + 0.06, x + 0.085, row.y2 - 0.06)
        d.box("li", x - 0.085, row.y1 - 0.02, x + 0.085, row.y2 + 0.02)
        d.cut_array("mcon", x - 0.085, row.y1 + 0.06, x + 0.085, row.y2 - 0.06)
        d.box("met1", x - 0.13, row.y1, x + 0.13, row.y2)

    # gate fingers and their contact bars
    top_bar = (row.y2 + BAR_GAP, row.y2 + BAR_GAP + BAR)
    bottom_bar = (row.y1 - BAR_GAP - BAR, row.y1 - BAR_GAP)
    runs = []
    for index, (net, side, tie) in enumerate(fingers):
        px = snap(x0 + index * pitch + SD)
        low = bottom_bar[0] if side == "bottom" else row.y1 - ENDCAP
        high = top_bar[1] if side == "top" else row.y2 + ENDCAP
        d.box("poly", px, low, px + length, high)
        bar = top_bar if side == "top" else bottom_bar
        if tie:
            strip = row.strip_x[index] if tie == "left" else row.strip_x[index + 1]
            d.box("poly", px, bar[0], px + length, bar[1])
            d.cut_array("licon", px + 0.08, bar[0] + 0.08, px + length - 0.08, bar[1] - 0.08)
            d.box("npc", min(strip - SD / 2, px) - 0.02, bar[0] - 0.02, max(strip + SD / 2, px + length) + 0.02,
                  bar[1] + 0.02)
            d.box("li", min(strip - 0.085, px), bar[0], max(strip + 0.085, px + length), bar[1])
            if side == "top":
                d.box("li", strip - 0.085, row.y2, strip + 0.085, bar[0])
            else:
                d.box("li", strip - 0.085, bar[1], strip + 0.085, row.y1)
            continue
        if runs and runs[-1]["net"] == net and runs[-1]["side"] == side and runs[-1]["last"] == index - 1:
            runs[-1]["last"] = index
            runs[-1]["x2"] = px + length
        else:
            runs.append({"net": net, "side": side, "first": index, "last": index, "x1": px, "x2": px + length})
        d.cut_array("licon", px + 0.08, bar[0] + 0.08, px + length - 0.08, bar[1] - 0.08)

    for run in runs:
        bar = top_bar if run["side"] == "top" else bottom_bar
        d.box("poly", run["x1"], bar[0], run["x2"], bar[1])
        d.box("npc", run["x1"] - 0.02, bar[0] - 0.02, run["x2"] + 0.02, bar[1] + 0.02)
        d.box("li", run["x1"], bar[0], run["x2"], bar[1])
        d.cut_array("mcon", run["x1"] + 0.06, bar[0] + 0.06, run["x2"] - 0.06, bar[1] - 0.06)
        d.box("met1", run["x1"], bar[0], run["x2"], bar[1])
        row.bars.append({"net": run["net"], "side": run["side"], "x1": run["x1"], "x2": run["x2"],
                         "y1": bar[0], "y2": bar[1]})

    # join the bars of one net on one side in metal 1
    for side in ("top", "bottom"):
        bars = [bar for bar in row.bars if bar["side"] == side]
        if len(bars) > 1 and len({bar["net"] for bar in bars}) == 1:
            d.box("met1", bars[0]["x1"], bars[0]["y1"], bars[-1]["x2"], bars[0]["y2"])
            row.bars = [bar for bar in row.bars if bar["side"] != side] + [
                dict(bars[0], x2=bars[-1]["x2"])]

    has_top = any(side == "top" for _, side, _ in fingers)
    has_bottom = any(side == "bottom" for _, side, _ in fingers)
    row.top = top_bar[1] if has_top else row.y2 + ENDCAP
    row.bottom = bottom_bar[0] if has_bottom else row.y1 - ENDCAP

    # metal 2 straps over the diffusion; a track may hold nets side by side
    tracks = strap_nets if strap_nets is not None else [[net] for net in dict.fromkeys(strips)]
    tracks = [track if isinstance(track, list) else [track] for track in tracks]
    if tracks:
        spare = width - 0.4 - len(tracks) * STRAP
        space = spare / (len(tracks) - 1) if len(tracks) > 1 else 0
        if len(tracks) > 1 and space < 0.3:
            raise ValueError(f"{len(tracks)} straps do not fit over a {width} um finger")
        for index, track in enumerate(tracks):
            if len(tracks) > 1:
                y = snap(row.y1 + 0.2 + index * (STRAP + space))
            else:
                y = snap(row.y1 + (width - STRAP) / 2)
            for net in track:
                xs = [x for x, strip_net in zip(row.strip_x, strips) if strip_net == net]
                row.strap_y[net] = (y, y + STRAP)
                row.strap_x[net] = (xs[0] - 0.16, xs[-1] + 0.16)
                d.box("met2", xs[0] - 0.16, y, xs[-1] + 0.16, y + STRAP)
                for x in xs:
                    d.box("via1", x - 0.075, y + 0.075, x + 0.075, y + 0.225)
    return row


def tap_ring(d, x1, y1, x2, y2, kind):
    """A closed tap ring in li1 and metal 1 around the clear box x1..x2, y1..y2"""
    t = TAP
    sides = [(x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
             (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)]
    implant = "psdm" if kind == "p" else "nsdm"
    for index, (a, b, c, e) in enumerate(sides):
        d.box("tap", a, b, c, e)
        d.box(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
        d.box("li", a, b, c, e)
        d.box("met1", a, b, c, e)
        if index < 2:
            inner = (a + 0.2, b + 0.06, c - 0.2, e - 0.06)
        else:
            inner = (a + 0.06, b + 0.2, c - 0.06, e - 0.2)
        d.cut_array("licon", *inner)
        d.cut_array("mcon", *inner)
    return (x1 - t, y1 - t, x2 + t, y2 + t)


def pocket(d, x1, y1, x2, y2):
    """Deep n-well pocket around the clear box: its p-well tap ring, the n-well ring on VDD.

    Returns the p-well tap ring and the n-well tap ring boxes."""
    p_ring = tap_ring(d, x1, y1, x2, y2, "p")
    inner = (p_ring[0] - 0.6, p_ring[1] - 0.6, p_ring[2] + 0.6, p_ring[3] + 0.6)
    outer = (inner[0] - 1.7, inner[1] - 1.7, inner[2] + 1.7, inner[3] + 1.7)
    d.box("dnwell", inner[0] - 1.2, inner[1] - 1.2, inner[2] + 1.2, inner[3] + 1.2)
    for a, b, c, e in [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                       (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]:
        d.box("nwell", a, b, c, e)
    n_ring = tap_ring(d, inner[0] - 0.99, inner[1] - 0.99, inner[2] + 0.99, inner[3] + 0.99, "n")
    return p_ring, n_ring, outer


def mim(d, x1, y1, width, length, strip=3.0):
    """cap_mim_m3_1: bottom plate in metal 3, top plate through via3 to a metal 4 cross"""
    d.box("capm", x1, y1, x1 + width, y1 + length)
    d.box("met3", x1 - 0.5, y1 - 0.5, x1 + width + 0.5, y1 + length + 0.5)
    centre_x = snap(x1 + width / 2)
    centre_y = snap(y1 + length / 2)
    d.box("met4", centre_x - strip / 2, y1 + 0.2, centre_x + strip / 2, y1 + length - 0.2)
    d.box("met4", x1 + 0.2, centre_y - strip / 2, x1 + width - 0.2, centre_y + strip / 2)

    # via3 in the vertical strip and in both arms of the horizontal one
    for a, b, c, e in [(centre_x - strip / 2, y1 + 0.2, centre_x + strip / 2, y1 + length - 0.2),
                       (x1 + 0.2, centre_y - strip / 2, centre_x - strip / 2 - 0.4, centre_y + strip / 2),
                       (centre_x + strip / 2 + 0.4, centre_y - strip / 2, x1 + width - 0.2, centre_y + strip / 2)]:
        d.cut_array("via3", a + 0.1, b + 0.1, c - 0.1, e - 0.1, space=0.6)
    return (x1 - 0.5, y1 - 0.5, x1 + width + 0.5, y1 + length + 0.5), centre_x

def track_via(d, x, y):
    """Via1 where a metal 2 wire meets a metal 1 track"""
    d.via(x - 0.2, y - 0.2, x + 0.2, y + 0.2, "met1", "met2")


def track(d, x, y1, y2):
    d.box("met1", x - 0.15, min(y1, y2) - 0.2, x + 0.15, max(y1, y2) + 0.2)


def strap_to(d, row, net, x):
    """Run the strap of net out of its row in metal 2 to x"""
    y1, y2 = row.strap_y[net]
    left, right = row.strap_x[net]
    d.box("met2", min(left, x - 0.2), y1, max(right, x + 0.2), y2)
    return (y1 + y2) / 2


def bar_to(d, bar, x, end):
    """Lift a gate bar to metal 2 at one end and run it to x"""
    if end == "left":
        d.via(bar["x1"], bar["y1"], bar["x1"] + 0.4, bar["y2"], "met1", "met2")
        d.box("met2", min(x - 0.2, bar["x1"]), bar["y1"], bar["x1"] + 0.4, bar["y2"])
    else:
        d.via(bar["x2"] - 0.4, bar["y1"], bar["x2"], bar["y2"], "met1", "met2")
        d.box("met2", bar["x2"] - 0.4, bar["y1"], max(x + 0.2, bar["x2"]), bar["y2"])
    return (bar["y1"] + bar["y2"]) / 2


def ring_via(d, ring, side, position, top="met2", length=1.0):
    """Via stack on one side of a tap ring, centred at position along that side"""
    x1, y1, x2, y2 = ring
    half = length / 2
    wide = 0.4 if top in ("met3", "met4") else 0.29
    if side == "left":
        d.via(x1, position - half, x1 + wide, position + half, "met1", top)
    elif side == "right":
        d.via(x2 - wide, position - half, x2, position + half, "met1", top)
    elif side == "bottom":
        d.via(position - half, y1, position + half, y1 + wide, "met1", top)
    else:
        d.via(position - half, y2 - wide, position + half, y2, "met1", top)


def bar(row, net, side=None):
    found = [item for item in row.bars if item["net"] == net and (side is None or item["side"] == side)]
    if len(found) != 1:
        raise ValueError(f"row has {len(found)} bars of {net}")
    return found[0]


def units(pattern, drains, source):
    """Strips of two-finger units sharing source strips: source, drain, source, ..."""
    strips = [source]
    for key in pattern:
        strips += [drains[key], source]
    return strips


def resistor_column(d, x0, top, length, count, width=0.35):
    """Vertical res_high_po strips width wide and 0.48 um apart, with bodies length long.

    Each strip gets a 2.08 um contact head at both ends, as the kit's own cell draws it, with as many
    0.19 um contact slots across as Magic puts there. Returns the left edge of every strip and the y
    ranges of the top and bottom heads."""
    head = 2.08
    bottom = snap(top - length - 2 * head)
    xs = [snap(x0 + index * (width + 0.48)) for index in range(count)]
    slots = max(1, int((width - 0.16 + 0.52 + 1e-9) // 0.71))
    offset = snap((width - slots * 0.19 - (slots - 1) * 0.52) / 2)
    for x in xs:
        d.box("poly", x, bottom, x + width, top)
        d.box("polyres", x, bottom + head, x + width, top - head)
        d.box("npc", x - 0.095, bottom - 0.095, x + width + 0.095, top + 0.095)
        for slot in range(slots):
            left = snap(x + offset + slot * 0.71)
            d.box("licon", left, bottom + 0.08, left + 0.19, bottom + head)
            d.box("licon", left, top - head, left + 0.19, top - 0.08)
        d.box("li", x, bottom, x + width, bottom + head + 0.08)
        d.box("li", x, top - head - 0.08, x + width, top)
    d.box("rpm", xs[0] - 0.46, bottom - 0.2, xs[-1] + width + 0.46, top + 0.2)
    d.box("psdm", xs[0] - 0.46, bottom - 0.2, xs[-1] + width + 0.46, top + 0.2)
    return xs, (top - head - 0.08, top), (bottom, bottom + head + 0.08)


def widen_bar(d, row, side):
    """Widen the gate bars of 0.15 um fingers, whose poly is too narrow for a contact"""
    for item in row.bars:
        if item["side"] != side:
            continue
        middle = (item["x1"] + item["x2"]) / 2
        left, right = snap(middle - 0.25), snap(middle + 0.25)
        for layer in ("poly", "li", "met1"):
            d.box(layer, left, item["y1"], right, item["y2"])
        d.box("npc", left - 0.02, item["y1"] - 0.02, right + 0.02, item["y2"] + 0.02)
        item["x1"], item["x2"] = left, right


def strip_run(d, x, y1, y2):
    """Metal 1 along a source or drain strip, out of its row"""
    d.box("met1", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))


def strip_via(d, x, y):
    """Via1 from a strip's metal 1 to a metal 2 track over it"""
    d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def stack(d, x, y, top="met3", bottom="met1", width=0.4, height=0.33):
    """Via stack centred on x, y"""
    d.via(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2), bottom, top)
