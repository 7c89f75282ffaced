#!/usr/bin/env python3
"""refbuf_core layout"""

import os
import sys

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


def resistor_column(d, x0, top, length, count):
    """Vertical res_high_po strips 0.35 um wide and 0.83 um apart, with bodies length long.

    Each strip gets a 2.08 um contact head at both ends, as the kit's own cell draws it.
    Returns the left edge of every strip and the y ranges of the top and bottom heads."""
    head = 2.08
    bottom = snap(top - length - 2 * head)
    xs = [snap(x0 + index * 0.83) for index in range(count)]
    for x in xs:
        d.box("poly", x, bottom, x + 0.35, top)
        d.box("polyres", x, bottom + head, x + 0.35, top - head)
        d.box("npc", x - 0.095, bottom - 0.095, x + 0.445, top + 0.095)
        d.box("licon", x + 0.08, bottom + 0.08, x + 0.27, bottom + head)
        d.box("licon", x + 0.08, top - head, x + 0.27, top - 0.08)
        d.box("li", x, bottom, x + 0.35, bottom + head + 0.08)
        d.box("li", x, top - head - 0.08, x + 0.35, top)
    d.box("rpm", xs[0] - 0.46, bottom - 0.2, xs[-1] + 0.81, top + 0.2)
    d.box("psdm", xs[0] - 0.46, bottom - 0.2, xs[-1] + 0.81, top + 0.2)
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


# Unit cells of the array, two units on one drain strip each. The diode units (NG) sit on a
# checkerboard, and every bit group has their centroid. D0 pairs its unit with an off filler
# and sits in an outer row, because in rows 1 and 2 the filler's poly would face the shared bar.
UNIT_CELLS = [
    ["NG", "D4", "NG", "D0", "NG", "D3", "NG", "D4"],
    ["D4", "NG", "D3", "NG", "D2", "NG", "D4", "NG"],
    ["NG", "D4", "NG", "D2", "NG", "D3", "NG", "D4"],
    ["D4", "NG", "D3", "NG", "D1", "NG", "D4", "NG"],
]

# metal 2 tracks between rows 0 and 1 and between rows 2 and 3, from the bottom
UNIT_TRACKS = [["NG", "D0", "D2", "D3", "D4", "VSS"], ["VSS", "D1", "D2", "D3", "D4", "NG"]]


def unit_array(d, x0, y0):
    """The 63 units and the filler in four rows of sixteen, with a dummy at each row end.

    Rows 1 and 2 share one gate bar. Returns the rows, the y of each track by net for both
    sets of tracks, and the x of the gate spine at the left end."""
    rows = []
    for index, cells in enumerate(UNIT_CELLS):
        bar_side, tie_side = ("bottom", "top") if index % 2 == 0 else ("top", "bottom")
        strips = ["VSS", "VSS"]
        fingers = [("VSS", tie_side, "left")]
        for cell in cells:
            strips += [cell, "VSS"]
            fingers.append(("NG", bar_side, None))
            fingers.append(("VSS", tie_side, "right") if cell == "D0" else ("NG", bar_side, None))
        strips.append("VSS")
        fingers.append(("VSS", tie_side, "right"))
        if index == 0:
            y = y0
        elif index == 2:
            y = snap(rows[1].y2 + 2 * BAR_GAP + BAR)
        else:
            y = snap(rows[-1].y2 + 4.2)
        rows.append(mos_row(d, x0, y, "nfet_01v8", 1, 4, strips, fingers, strap_nets=[]))
        rows[-1].nets = strips
    tracks = [{net: snap(rows[2 * pair].y2 + 0.5 + 0.6 * index) for index, net in enumerate(names)}
              for pair, names in enumerate(UNIT_TRACKS)]

    # run lower-row strips straight up; upper-row strips jog right past them
    for pair in range(2):
        lower, upper, levels = rows[2 * pair], rows[2 * pair + 1], tracks[pair]
        jog = snap(max(levels.values()) + 0.5)
        for x, low, high in zip(lower.strip_x, lower.nets, upper.nets):
            if low == "VSS":
                strip_run(d, x, lower.y2, upper.y1)
                strip_via(d, x, levels["VSS"])
                continue
            strip_run(d, x, lower.y2, levels[low] + 0.16)
            strip_via(d, x, levels[low])
            strip_run(d, x, upper.y1, jog - 0.13)
            d.box("met1", x - 0.13, jog - 0.15, x + 1.15, jog + 0.15)
            strip_run(d, x + 1.0, jog + 0.15, levels[high] - 0.16)
            strip_via(d, x + 1.0, levels[high])

    # join the gate bars on a spine
    spine = snap(x0 - 0.45)
    gate_bars = [bar(rows[0], "NG"), bar(rows[1], "NG"), bar(rows[3], "NG")]
    for item in gate_bars:
        d.box("met1", spine - 0.15, item["y1"], item["x1"], item["y2"])
    d.box("met1", spine - 0.15, gate_bars[0]["y1"], spine + 0.15, gate_bars[-1]["y2"])

    # draw the tracks: VSS to the ring, NG from the spine, bit lines out to the left
    for pair in range(2):
        lower, upper = rows[2 * pair], rows[2 * pair + 1]
        for net, y in tracks[pair].items():
            xs = [x for x, name in zip(lower.strip_x, lower.nets) if name == net]
            xs += [x + 1.0 for x, name in zip(upper.strip_x, upper.nets) if name == net and net != "VSS"]
            if net == "NG":
                d.box("met2", spine - 0.2, y - 0.15, max(xs) + 0.16, y + 0.15)
                track_via(d, spine, y)
            elif net == "VSS":
                d.box("met2", min(xs) - 0.16, y - 0.15, lower.x2 + RING_GAP + TAP, y + 0.15)
            else:
                d.box("met2", x0 - 1.0, y - 0.15, max(xs) + 0.16, y + 0.15)
    return rows, tracks, spine


def switch_block(d, x_mid, top):
    """Steering pair on top and the five bit switches below it, all W 1 um, L 0.5 um.

    The steering pair is a mirror image about its S strip at x_mid. The bit switches are
    three islands that share S strips. Returns the steering row and the islands."""
    pitch = SD + 0.5
    steer = mos_row(d, snap(x_mid - SD / 2 - pitch), top, "nfet_01v8", 1, 0.5, ["FA", "S", "FB"],
                    [("SIGNB", "bottom", None), ("TRIM5", "bottom", None)], strap_nets=[["FA", "S", "FB"]])

    # One npc box spans both bars, whose own boxes come 0.25 um apart against 0.27 um.
    left, right = steer.bars
    d.box("npc", left["x1"] - 0.02, left["y1"] - 0.02, right["x2"] + 0.02, left["y2"] + 0.02)

    # place the bit switches
    islands = []
    y = snap(top - 6.08)
    x = snap(x_mid - 3.11)
    for strips, gates in ((["D0", "S", "D1"], ["TRIM0", "TRIM1"]), (["D2", "S", "D3"], ["TRIM2", "TRIM3"]),
                          (["D4", "S"], ["TRIM4"])):
        island = mos_row(d, x, y, "nfet_01v8", 1, 0.5, strips, [(gate, "bottom", None) for gate in gates],
                         strap_nets=[])
        island.nets = strips
        if len(gates) == 2:
            first, second = bar(island, gates[0]), bar(island, gates[1])
            d.box("npc", first["x1"] - 0.02, first["y1"] - 0.02, second["x2"] + 0.02, first["y2"] + 0.02)
        islands.append(island)
        x = snap(island.x2 + 0.6)

    # One n implant spans the islands, whose own implants come 0.35 um apart against 0.38 um.
    d.box("nsdm", islands[0].x1 - 0.125, y - 0.125, islands[-1].x2 + 0.125, y + 1.125)
    return steer, islands


def inverter(d, x_n, x_p, y_top):
    """Sign inverter, the NMOS in a p-tap ring and the PMOS in an n-well beside it"""
    n_row = mos_row(d, x_n, snap(y_top - 0.65), "nfet_01v8", 0.65, 0.15, ["SIGNB", "VSS"],
                    [("TRIM5", "top", None)], strap_nets=[])
    p_row = mos_row(d, x_p, snap(y_top - 1.3), "pfet_01v8", 1.3, 0.15, ["SIGNB", "VDD"],
                    [("TRIM5", "top", None)], strap_nets=[])
    for row in (n_row, p_row):
        widen_bar(d, row, "top")
    n_ring = tap_ring(d, n_row.x1 - RING_GAP, n_row.bottom - RING_GAP, n_row.x2 + RING_GAP,
                      n_row.top + RING_GAP, "p")
    p_ring = tap_ring(d, p_row.x1 - RING_GAP, p_row.bottom - RING_GAP, p_row.x2 + RING_GAP,
                      p_row.top + RING_GAP, "n")
    d.box("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)

    # tie the sources to their rings
    strip_run(d, n_row.strip_x[1], n_row.y1, n_ring[1] + TAP)
    strip_run(d, p_row.strip_x[1], p_row.y1, p_ring[1] + TAP)
    return n_row, p_row, n_ring, p_ring


def trim_dac(d, x_fa, x_fb, ports, vdd_line, rail_y, right_edge, n_ring_core):
    """Offset-trim DAC below the VSS rail.

    The reference (OTA, pass device and copy, R_T, the MIM and resistor of its loop) sits on the left
    under the INP and VBN ports, the switches midway between the FA and FB tracks, and the
    unit array on the right. Returns the y of the FA and FB wires, the TRIM ports and the metal 4 landing of
    FULL for the pull-up of G."""
    wire_y = -1.2
    x_mid = snap((x_fa + x_fb) / 2)

    # draw the steering pair and bit switches
    steer, islands = switch_block(d, x_mid, -3.7)
    pads = {"SIGNB": snap(x_mid - 3.5), "TRIM5": snap(x_mid + 3.5)}
    switch_ring = tap_ring(d, x_mid - 3.85, islands[0].bottom - RING_GAP, x_mid + 3.99, steer.y2 + ENDCAP + RING_GAP,
                           "p")

    # bring FA and FB in as mirror images
    for net, x, x_track in (("FA", steer.strip_x[0], x_fa), ("FB", steer.strip_x[2], x_fb)):
        d.box("met2", x - 0.15, steer.strap_y[net][0], x + 0.15, wire_y + 0.15)
        d.box("met2", min(x, x_track) - 0.15, wire_y - 0.15, max(x, x_track) + 0.15, wire_y + 0.15)

    # lift the steering gates at both sides
    gate_y = (bar(steer, "SIGNB")["y1"] + bar(steer, "SIGNB")["y2"]) / 2
    for net in ("SIGNB", "TRIM5"):
        item = bar(steer, net)
        d.box("met1", min(pads[net] - 0.2, item["x1"]), item["y1"], max(pads[net] + 0.2, item["x2"]), item["y2"])
        stack(d, pads[net], gate_y)

    # strap S over the bit switches
    s_y = snap(steer.y1 - 0.9)
    s_x = steer.strip_x[1]
    d.box("met2", s_x - 0.15, s_y - 0.15, s_x + 0.15, steer.strap_y["S"][1])
    s_strips = [island.strip_x[island.nets.index("S")] for island in islands]
    d.box("met2", min(s_strips) - 0.16, s_y - 0.15, max(s_strips) + 0.16, s_y + 0.15)
    for x in s_strips:
        strip_run(d, x, islands[0].y2, s_y + 0.16)
        strip_via(d, x, s_y)

    # lift each bit gate at its end away from S
    trim_x = {"TRIM5": pads["TRIM5"]}
    for island in islands:
        s_strip = island.strip_x[island.nets.index("S")]
        for item in island.bars:
            x = item["x1"] + 0.2 if item["x2"] < s_strip else item["x2"] - 0.2
            stack(d, x, (item["y1"] + item["y2"]) / 2)
            trim_x[item["net"]] = x

    # draw the unit array in its ring
    x_units = snap(right_edge - TAP - RING_GAP - 18 * (SD + 4) - SD)
    rows, tracks, spine = unit_array(d, x_units, -16.65)
    units_ring = tap_ring(d, x_units - 0.95, rows[0].bottom - RING_GAP, rows[0].x2 + RING_GAP,
                          rows[3].top + RING_GAP, "p")
    for pair in range(2):
        ring_via(d, units_ring, "right", tracks[pair]["VSS"])
    ring_via(d, units_ring, "top", 100.0, "met3", length=2.0)
    d.box("met3", 99.0, units_ring[3] - 0.4, 101.0, rail_y)

    # run the bit lines out on the upper tracks, D0 at the height of the VSS track
    levels = dict(tracks[1])
    levels["D0"] = levels.pop("VSS")
    join_x = {"D0": 45.8, "D2": 46.35, "D3": 46.9, "D4": 47.45}
    for island in islands:
        for net, x in zip(island.nets, island.strip_x):
            if net == "S":
                continue
            strip_run(d, x, island.y2, levels[net] + 0.16)
            strip_via(d, x, levels[net])
            end = join_x["D0"] + 0.2 if net == "D0" else x_units - 1.0
            d.box("met2", x - 0.16, levels[net] - 0.15, end, levels[net] + 0.15)

    # join the bit lines down to the lower tracks
    for net, x in join_x.items():
        track(d, x, levels[net], tracks[0][net])
        track_via(d, x, levels[net])
        track_via(d, x, tracks[0][net])
        d.box("met2", x - 0.2, tracks[0][net] - 0.15, x_units - 1.0, tracks[0][net] + 0.15)

    # place the sign inverter below the switches
    n_inv, p_inv, n_inv_ring, p_inv_ring = inverter(d, snap(x_mid - 2.51), snap(x_mid + 1.29), -17.55)
    d.box("met1", n_inv_ring[0], n_inv_ring[3], n_inv_ring[0] + 0.3, switch_ring[1])
    signb_y = snap(n_inv.y1 + 0.325)
    stack(d, pads["SIGNB"], signb_y, bottom="met2", height=0.4)
    d.box("met3", pads["SIGNB"] - 0.15, signb_y, pads["SIGNB"] + 0.15, gate_y)
    d.box("met2", min(pads["SIGNB"] - 0.2, n_inv.strip_x[0] - 0.16), signb_y - 0.15,
          max(pads["SIGNB"] + 0.2, p_inv.strip_x[0] + 0.16), signb_y + 0.15)
    strip_via(d, n_inv.strip_x[0], signb_y)
    strip_via(d, p_inv.strip_x[0], signb_y)
    inv_gate_y = (bar(n_inv, "TRIM5")["y1"] + bar(n_inv, "TRIM5")["y2"]) / 2
    d.box("met2", min(pads["TRIM5"] - 0.2, bar(n_inv, "TRIM5")["x1"]), inv_gate_y - 0.15,
          max(pads["TRIM5"] + 0.2, bar(p_inv, "TRIM5")["x2"]), inv_gate_y + 0.15)
    for row in (n_inv, p_inv):
        item = bar(row, "TRIM5")
        d.via(item["x1"], item["y1"], item["x2"], item["y2"], "met1", "met2")
    stack(d, pads["TRIM5"], inv_gate_y, bottom="met2", height=0.4)

    # draw the reference amplifier, its tail unit over the RT finger
    pair = mos_row(d, 1.5, -8.3, "nfet_01v8_lvt", 0.42, 2, ["G", "OT", "OD"],
                   [("INP", "top", None), ("RT", "bottom", None)], strap_nets=[["G", "OT", "OD"]])
    tail = mos_row(d, 12.0, -5.07, "nfet_01v8", 0.5, 2, ["OT", "VSS"], [("VBN", "top", None)],
                   strap_nets=[["OT", "VSS"]])
    ota_ring = tap_ring(d, pair.x1 - RING_GAP, pair.bottom - RING_GAP, max(pair.x2, tail.x2) + RING_GAP,
                        tail.top + RING_GAP, "p")
    strap_to(d, tail, "VSS", ota_ring[2] - 0.2)
    ring_via(d, ota_ring, "right", sum(tail.strap_y["VSS"]) / 2)
    y_ot = strap_to(d, tail, "OT", pair.strip_x[1])
    d.box("met2", pair.strip_x[1] - 0.15, pair.strap_y["OT"][0], pair.strip_x[1] + 0.15, y_ot + 0.15)

    # draw the mirror, the pass device and its copy in one n-well
    mirror = mos_row(d, 1.5, -16.45, "pfet_01v8_lvt", 4, 2, ["G", "VDD", "OD"], [("OD", "top", None)] * 2,
                     strap_nets=[["G"], ["OD"]])
    passes = mos_row(d, 7.6, -20.45, "pfet_01v8_lvt", 8, 4, ["RT", "VDD", "NG"], [("G", "top", None)] * 2,
                     strap_nets=[["RT"], ["NG"]])
    pmos_ring = tap_ring(d, mirror.x1 - RING_GAP, passes.bottom - RING_GAP, passes.x2 + RING_GAP,
                         passes.top + RING_GAP, "n")
    d.box("nwell", pmos_ring[0] - 0.18, pmos_ring[1] - 0.18, pmos_ring[2] + 0.18, pmos_ring[3] + 0.18)
    for row in (mirror, passes):
        strip_run(d, row.strip_x[1], row.y1, pmos_ring[1] + TAP)

    # take G from the pair down to the mirror, the pass gates and the MIM
    x_g = pair.strip_x[0]
    d.box("met2", x_g - 0.15, mirror.strap_y["G"][0], x_g + 0.15, pair.strap_y["G"][1])
    x_g2 = 9.0
    strap_to(d, mirror, "G", x_g2)
    pass_bar = bar(passes, "G")
    d.box("met2", x_g2 - 0.15, mirror.strap_y["G"][0], x_g2 + 0.15, pass_bar["y2"])
    d.via(x_g2 - 0.2, pass_bar["y1"], x_g2 + 0.2, pass_bar["y2"], "met1", "met2")
    x_cg = 10.0
    d.via(x_cg - 0.3, pass_bar["y1"], x_cg + 0.3, pass_bar["y2"], "met1", "met4")
    d.box("met3", x_cg - 0.3, pass_bar["y1"] - 0.1, x_cg + 0.3, pass_bar["y2"] + 0.1)

    # take OD from the pair down to the mirror's bar and diode strip
    x_od, x_od2, y_od = pair.strip_x[2], mirror.strip_x[2], -10.3
    d.box("met2", x_od - 0.15, y_od - 0.15, x_od + 0.15, pair.strap_y["OD"][1])
    d.box("met2", x_od2 - 0.15, y_od - 0.15, x_od + 0.15, y_od + 0.15)
    d.box("met2", x_od2 - 0.15, mirror.strap_y["OD"][0], x_od2 + 0.15, y_od + 0.15)
    mirror_bar = bar(mirror, "OD")
    d.via(mirror_bar["x2"] - 0.4, mirror_bar["y1"], mirror_bar["x2"], mirror_bar["y2"], "met1", "met2")

    # take INP and VBN down from their port wires
    x_inp, x_vbn, y_vbn = 3.2, 4.5, -2.4
    inp_bar = bar(pair, "INP")
    track(d, x_inp, ports["INP"][2], -2.05)
    track_via(d, x_inp, ports["INP"][2])
    track_via(d, x_inp, -2.05)
    d.box("met2", x_inp - 0.15, inp_bar["y1"], x_inp + 0.15, -2.05)
    d.via(x_inp - 0.2, inp_bar["y1"], x_inp + 0.2, inp_bar["y2"], "met1", "met2")
    vbn_bar = bar(tail, "VBN")
    x_vbn2 = snap((vbn_bar["x1"] + vbn_bar["x2"]) / 2)
    track(d, x_vbn, ports["VBN"][2], y_vbn)
    track_via(d, x_vbn, ports["VBN"][2])
    track_via(d, x_vbn, y_vbn)
    d.box("met2", x_vbn - 0.2, y_vbn - 0.15, x_vbn2 + 0.15, y_vbn + 0.15)
    d.box("met2", x_vbn2 - 0.15, vbn_bar["y1"], x_vbn2 + 0.15, y_vbn)
    d.via(x_vbn2 - 0.2, vbn_bar["y1"], x_vbn2 + 0.2, vbn_bar["y2"], "met1", "met2")

    # draw R_T, ten segments in series with a dummy strip at each end
    rt_top = snap(ota_ring[3] - TAP - RING_GAP)
    xs, top_head, bottom_head = resistor_column(d, snap(24.3 + TAP + RING_GAP), rt_top, 33.5, 12)
    rt_ring = tap_ring(d, xs[0] - RING_GAP, bottom_head[0] - RING_GAP, xs[-1] + 0.35 + RING_GAP,
                       rt_top + RING_GAP, "p")
    d.box("psdm", rt_ring[0] - 0.125, rt_ring[1] - 0.125, rt_ring[2] + 0.125, rt_ring[3] + 0.125)
    for first in range(1, 11):
        head = bottom_head if first % 2 == 1 else top_head
        d.box("li", xs[first], head[0], xs[first + 1] + 0.35, head[1])

    # Both heads of each dummy go to VSS, so that the dummy is a shorted resistor that LVS drops.
    for head in (top_head, bottom_head):
        d.box("li", rt_ring[0], head[0], xs[0] + 0.35, head[1])
        d.box("li", xs[-1], head[0], rt_ring[2], head[1])
    d.box("met1", ota_ring[2], ota_ring[3] - TAP, rt_ring[0], ota_ring[3])

    # join RT in metal 3 to the pair, the pass drain and R_T
    # RT's capacitance sets the second pole of the reference loop, so the wire leaves the top of
    # the pass drain strip and runs straight up and across. It sits 0.25 um right of the strip
    # to clear the VDD stack on the ring above.
    x_rt, y_rt, y_pass = snap(passes.strip_x[0] + 0.25), -5.6, snap(passes.y2 - 0.35)
    gate = bar(pair, "RT")
    stack(d, gate["x1"] + 0.2, (gate["y1"] + gate["y2"]) / 2)
    d.box("met3", gate["x1"], gate["y1"], x_rt + 0.15, gate["y2"])
    stack(d, x_rt, y_pass)
    d.box("met3", x_rt - 0.15, y_pass, x_rt + 0.15, y_rt + 0.15)
    stack(d, xs[1] + 0.175, y_rt, bottom="li", width=0.35, height=0.6)
    d.box("met3", x_rt - 0.15, y_rt - 0.15, xs[1] + 0.35, y_rt + 0.15)

    # draw the loop's MIM below the pass devices, top plate on G
    cap_plate, _ = mim(d, snap(x_cg - 9.0), -45.0, 18, 18)
    d.box("met4", x_cg - 0.3, cap_plate[3] - 0.7, x_cg + 0.3, pass_bar["y2"])

    # draw the pull-up of G below the pass devices, its drain on the MIM's top-plate wire
    pull_up = mos_row(d, snap(x_cg + 0.6), -22.9, "pfet_01v8", 0.42, 0.15, ["G", "VDD"], [("FULL", "bottom", None)],
                      strap_nets=[])
    widen_bar(d, pull_up, "bottom")
    d.box("nwell", pull_up.x1 - 0.3, pull_up.y1 - 0.2, pull_up.x2 + 0.3, pmos_ring[1])
    strip_run(d, pull_up.strip_x[1], pull_up.y2, pmos_ring[1] + TAP)
    d.box("met1", x_cg - 0.3, pull_up.y1, pull_up.strip_x[0] + 0.13, pull_up.y2)
    d.via(x_cg - 0.3, pull_up.y1 - 0.09, x_cg + 0.3, pull_up.y2 + 0.09, "met1", "met4")

    # take its gate (FULL) right of the n-well and up to a metal 4 landing
    gate = bar(pull_up, "FULL")
    y_gate = (gate["y1"] + gate["y2"]) / 2
    full_end = (snap(pmos_ring[2] + 1.35), -20.8)
    d.via(gate["x1"], gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    d.wire("met2", [(gate["x1"] + 0.15, y_gate), (full_end[0], y_gate), full_end], 0.3)
    d.via(full_end[0] - 0.3, full_end[1] - 0.3, full_end[0] + 0.3, full_end[1] + 0.3, "met2", "met4")

    # draw the zero resistor beside it, a dummy strip at each side
    rg_top = -21.5
    rg_xs, rg_top_head, rg_bottom_head = resistor_column(d, 20.9, rg_top, 12, 3)
    rg_ring = tap_ring(d, rg_xs[0] - RING_GAP, rg_bottom_head[0] - RING_GAP, rg_xs[-1] + 0.35 + RING_GAP,
                       rg_top + RING_GAP, "p")
    d.box("met1", rg_ring[2], rg_ring[3] - TAP, rt_ring[0], rg_ring[3])

    # Its implant reaches R_T's ring, because the gap between the two rings is below the psdm spacing.
    d.box("psdm", rg_ring[0] - 0.125, rg_ring[1] - 0.125, rt_ring[0], rg_ring[3] + 0.125)

    # tie both heads of each dummy to VSS
    for head in (rg_top_head, rg_bottom_head):
        d.box("li", rg_ring[0], head[0], rg_xs[0] + 0.35, head[1])
        d.box("li", rg_xs[-1], head[0], rg_ring[2], head[1])

    # join its bottom head to the MIM's bottom plate (GC) in metal 3
    x_rg = rg_xs[1] + 0.175
    y_gc = snap(sum(rg_bottom_head) / 2)
    stack(d, x_rg, y_gc, bottom="li", width=0.35, height=0.6)
    d.box("met3", cap_plate[2] - 0.5, y_gc - 0.3, rg_xs[1] + 0.35, y_gc + 0.3)

    # run NG from the copy across to the array's spine
    x_ng = 21.15
    y_ng = strap_to(d, passes, "NG", x_ng)
    d.box("met2", x_ng - 0.15, tracks[0]["NG"] - 0.15, x_ng + 0.15, y_ng + 0.15)
    d.box("met2", x_ng - 0.15, tracks[0]["NG"] - 0.15, spine, tracks[0]["NG"] + 0.15)

    # extend the VSS spine down, add a stub from the switches
    d.box("met3", 0.0, ota_ring[1], 2.0, rail_y)
    ring_via(d, ota_ring, "left", sum(tail.strap_y["VSS"]) / 2, "met3", length=0.6)
    ring_via(d, switch_ring, "top", x_mid, "met3", length=0.6)
    d.box("met3", x_mid - 0.3, switch_ring[3] - 0.4, x_mid + 0.3, rail_y)

    # bring VDD from the core's supply line over the VSS rail in metal 4
    x_vdd, y_vdd = 7.2, -19.0
    d.box("met3", vdd_line[0], 3.0, vdd_line[1], n_ring_core[1] - 1.0)
    d.via(vdd_line[0], 3.0, vdd_line[1], 3.8, "met3", "met4")
    d.box("met4", x_vdd - 0.3, 0.7, vdd_line[1], 2.3)
    d.box("met4", vdd_line[0], 0.7, vdd_line[1], 3.8)
    d.box("met4", x_vdd - 0.3, pmos_ring[3] - 0.4, x_vdd + 0.3, 2.3)
    ring_via(d, pmos_ring, "top", x_vdd, "met4", length=0.6)
    ring_via(d, pmos_ring, "right", y_vdd)
    ring_via(d, p_inv_ring, "left", y_vdd)
    d.box("met2", pmos_ring[2] - TAP, y_vdd - 0.15, p_inv_ring[0] + TAP, y_vdd + 0.15)

    # take the zero resistor's top head up to that VDD wire
    y_rg = snap(rg_top - 1.0)
    stack(d, x_rg, y_rg, top="met2", bottom="li", width=0.35, height=0.6)
    d.box("met2", x_rg - 0.15, y_rg, x_rg + 0.15, y_vdd + 0.15)

    # fan the TRIM wires out to the bottom edge, the rightmost turning first
    bottom = cap_plate[1]
    trim_ports = {}
    for index, net in enumerate(sorted(trim_x, key=trim_x.get, reverse=True)):
        x = trim_x[net]
        y_from = gate_y if net == "TRIM5" else next(item["y2"] for island in islands for item in island.bars
                                                    if item["net"] == net)
        y_turn = snap(units_ring[1] - 4.0 - index)
        x_port = snap(78.0 - 6.0 * index)
        d.wire("met3", [(x, y_from), (x, y_turn), (x_port, y_turn), (x_port, bottom + 0.15)], 0.3)
        trim_ports[net] = ("met3", x_port, bottom + 0.2)
    return wire_y, trim_ports, full_end


def enable_logic(d, tail, ring_pair, sources, x_x1, vdd_line):
    """EN inverter, soft-start timer, tail switches and the X1 pull-up, right of the pair.

    The NMOS sit in one p-tap ring, the PMOS in one n-well ring, and the nets between them run on
    metal 1 tracks in the gap. The two devices of each inverter share a height, gates on top. The
    timer capacitor, an NMOS to VSS, has a p-tap ring of its own above the block and the FB wire.
    Returns the y of the EN port wire, the start of the ENB wire to the OUT pull-down, the foot of the
    FULL track and the y of the X1 branch."""
    x_en = snap(ring_pair[2] + 0.5)
    x_n = snap(ring_pair[2] + 1.0 + TAP + RING_GAP)
    x_p = snap(x_n + 6.09)
    tracks = {"FULL": snap(x_n + 3.0), "ENB": snap(x_n + 3.55), "FULLB": snap(x_n + 4.1), "SS": snap(x_n + 4.65)}
    joints = {net: [] for net in tracks}

    # place the tail switches where VBN and VBNS come in, the inverters and the timer's reset above
    xts = mos_row(d, x_n, 3.7, "nfet_01v8", 2, 0.15, ["VBN", "VBNS"], [("FULL", "bottom", None)], strap_nets=[])
    xtd = mos_row(d, snap(x_n + 0.44), 7.5, "nfet_01v8", 0.42, 0.15, ["VBNS", "VSS"], [("FULLB", "top", None)],
                  strap_nets=[])
    xns1 = mos_row(d, x_n, 8.95, "nfet_01v8", 0.42, 1, ["VSS", "FULLB"], [("SS", "top", None)], strap_nets=[])
    xps1 = mos_row(d, x_p, 8.95, "pfet_01v8", 0.42, 1, ["VDD", "FULLB"], [("SS", "top", None)], strap_nets=[])
    xns2 = mos_row(d, x_n, 10.82, "nfet_01v8", 0.42, 0.15, ["VSS", "FULL"], [("FULLB", "top", None)], strap_nets=[])
    xps2 = mos_row(d, x_p, 10.4, "pfet_01v8", 0.84, 0.15, ["VDD", "FULL"], [("FULLB", "top", None)], strap_nets=[])
    xnt = mos_row(d, x_n, 12.27, "nfet_01v8", 0.42, 0.15, ["VSS", "SS"], [("ENB", "top", None)], strap_nets=[])
    xnei = mos_row(d, x_n, 14.37, "nfet_01v8", 0.65, 0.15, ["VSS", "ENB"], [("EN", "top", None)], strap_nets=[])
    xpei = mos_row(d, x_p, 13.72, "pfet_01v8", 1.3, 0.15, ["VDD", "ENB"], [("EN", "top", None)], strap_nets=[])

    # place the charging device beside the PMOS, the X1 pull-up above its VDD strip clear of its gate bar
    xpt = mos_row(d, snap(x_p + 2.25), 10.6, "pfet_01v8", 0.42, 8, ["SS", "VDD"], [("VBPF", "top", None)],
                  strap_nets=[])
    xpx = mos_row(d, snap(xpt.x2 - SD + 0.2), 14.6, "pfet_01v8", 0.42, 0.15, ["VDD", "X1"], [("EN", "top", None)],
                  strap_nets=[])
    widen_bar(d, xts, "bottom")
    for row in (xtd, xns2, xps2, xnt, xnei, xpei, xpx):
        widen_bar(d, row, "top")
    n_ring = tap_ring(d, x_n - RING_GAP, xts.bottom - RING_GAP, xns1.x2 + RING_GAP, xnei.top + RING_GAP, "p")
    p_ring = tap_ring(d, x_p - RING_GAP, xps1.bottom - RING_GAP, xpx.x2 + RING_GAP, xpei.top + RING_GAP, "n")
    d.box("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)

    # tie the sources to their rings
    for row in (xns1, xns2, xnt, xnei):
        d.box("met1", n_ring[0] + TAP, row.y1, row.strip_x[0] + 0.13, row.y2)
    d.box("met1", xtd.strip_x[1] - 0.13, xtd.y1, n_ring[2] - TAP, xtd.y2)
    for row in (xps1, xps2, xpei):
        d.box("met1", p_ring[0] + TAP, row.y1, row.strip_x[0] + 0.13, row.y2)
    d.box("met1", xpt.strip_x[1] - 0.13, xpt.y1, p_ring[2] - TAP, xpt.y2)
    strip_run(d, xpx.strip_x[0], xpx.y1, xpt.y2)

    # take VSS down to the rail and VDD across from the supply line
    x_vss = snap((n_ring[0] + n_ring[2]) / 2)
    ring_via(d, n_ring, "bottom", x_vss, "met3")
    d.box("met3", x_vss - 0.5, 0.5, x_vss + 0.5, n_ring[1] + 0.4)
    ring_via(d, p_ring, "right", 9.0, "met3", length=0.6)
    d.box("met3", p_ring[2] - 0.4, 8.7, vdd_line[0] + 0.5, 9.3)

    # place the timer capacitor above the FB wire, its ring tied down to the NMOS ring
    # The SS via sits midway between the FB wire and the capacitor's ring.
    y_lift = 19.55
    xct = mos_row(d, x_n, 21.6, "nfet_01v8", 8, 8, ["VSS", "VSS"], [("SS", "bottom", None)], strap_nets=[])
    ct_ring = tap_ring(d, x_n - RING_GAP, xct.bottom - RING_GAP, xct.x2 + RING_GAP, xct.top + RING_GAP, "p")
    for x in xct.strip_x:
        strip_run(d, x, xct.y2, ct_ring[3] - TAP)
    d.box("met1", ct_ring[0], n_ring[3], ct_ring[0] + TAP, ct_ring[1])

    # bring VBN from the middle unit's gate, under the right dummy, and VBNS from the outer units' gates
    gate = bar(tail, "VBN", "bottom")
    y_vbn = snap((gate["y1"] + gate["y2"]) / 2)
    d.via(gate["x2"] - 0.4, gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    d.wire("met2", [(gate["x2"] - 0.2, y_vbn), (ring_pair[2] - 0.7, y_vbn), (ring_pair[2] - 0.7, xts.y1 + 0.21),
                    (xts.strip_x[0], xts.y1 + 0.21)], 0.3)
    d.box("met2", xts.strip_x[0] - 0.16, xts.y1 + 0.06, xts.strip_x[0] + 0.16, xts.y1 + 0.36)
    strip_via(d, xts.strip_x[0], xts.y1 + 0.21)
    gate = bar(tail, "VBNS", "top")
    d.via(gate["x2"] - 0.4, gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    d.box("met2", gate["x2"] - 0.4, gate["y1"], xts.strip_x[1] + 0.16, gate["y2"])
    strip_run(d, xts.strip_x[1], xts.y2, xtd.y1)
    strip_via(d, xts.strip_x[1], (gate["y1"] + gate["y2"]) / 2)

    # run EN from the left edge under the pair, up beside it and across the three EN gates
    y_en = 3.0
    d.box("met2", 0.0, y_en - 0.15, x_en + 0.2, y_en + 0.15)
    gates = [bar(row, "EN") for row in (xnei, xpei, xpx)]
    y_gate = (gates[0]["y1"] + gates[0]["y2"]) / 2
    track(d, x_en, y_en, y_gate)
    track_via(d, x_en, y_en)
    track_via(d, x_en, y_gate)
    d.box("met2", x_en, gates[0]["y1"], gates[-1]["x2"], gates[0]["y2"])
    for item in gates:
        d.via(item["x1"], item["y1"], item["x2"], item["y2"], "met1", "met2")

    # join the drains of each inverter across the gap
    for n_row, p_row, net in ((xns1, xps1, "FULLB"), (xns2, xps2, "FULL"), (xnei, xpei, "ENB")):
        y = snap((max(n_row.y1, p_row.y1) + min(n_row.y2, p_row.y2)) / 2)
        d.box("met2", n_row.strip_x[1] - 0.16, y - 0.15, p_row.strip_x[1] + 0.16, y + 0.15)
        strip_via(d, n_row.strip_x[1], y)
        strip_via(d, p_row.strip_x[1], y)
        joints[net].append(y)
    y = snap((xnt.y1 + xnt.y2) / 2)
    d.box("met2", xnt.strip_x[1] - 0.16, y - 0.15, tracks["SS"] + 0.2, y + 0.15)
    strip_via(d, xnt.strip_x[1], y)
    joints["SS"].append(y)

    # join the gates to their tracks, SS on to the charging device
    for items, net in (([bar(xts, "FULL")], "FULL"), ([bar(xtd, "FULLB")], "FULLB"), ([bar(xnt, "ENB")], "ENB"),
                       ([bar(xns2, "FULLB"), bar(xps2, "FULLB")], "FULLB"),
                       ([bar(xns1, "SS"), bar(xps1, "SS")], "SS")):
        d.box("met2", items[0]["x1"], items[0]["y1"], max(items[-1]["x2"], tracks[net] + 0.2), items[0]["y2"])
        for item in items:
            d.via(item["x1"], item["y1"], item["x2"], item["y2"], "met1", "met2")
        joints[net].append((items[0]["y1"] + items[0]["y2"]) / 2)
    item, x_ss = bar(xps1, "SS"), xpt.strip_x[0]
    d.box("met2", item["x2"], item["y1"], x_ss + 0.2, item["y2"])
    d.via(x_ss - 0.2, item["y1"], x_ss + 0.2, item["y2"], "met1", "met2")
    strip_run(d, x_ss, xpt.y1, item["y1"])

    # lift SS off its track over the capacitor's ring to the gate bar
    gate = bar(xct, "SS")
    joints["SS"].append(y_lift)
    d.box("met2", tracks["SS"] - 0.2, y_lift - 0.2, tracks["SS"] + 0.2, gate["y2"])
    d.via(tracks["SS"] - 0.2, gate["y1"], tracks["SS"] + 0.2, gate["y2"], "met1", "met2")

    # draw the tracks, ENB leaving under the rail and FULL dropping to metal 4 below it
    y_enb, y_full = 2.0, -0.1
    joints["ENB"].append(y_enb)
    for net, x in tracks.items():
        ys = joints[net] + ([y_full] if net == "FULL" else [])
        track(d, x, min(ys), max(ys))
        for y in joints[net]:
            track_via(d, x, y)
    d.via(tracks["FULL"] - 0.3, y_full - 0.3, tracks["FULL"] + 0.3, y_full + 0.3, "met1", "met4")

    # bring VBPF down from the folding sources' gate line in metal 4
    x_vbpf = snap(xpt.x1 + 2.3)
    for item in (bar(sources, "VBPF"), bar(xpt, "VBPF")):
        d.box("met1", x_vbpf - 0.3, item["y1"], x_vbpf + 0.3, item["y1"] + 0.6)
        d.via(x_vbpf - 0.3, item["y1"], x_vbpf + 0.3, item["y1"] + 0.6, "met1", "met4")
    d.box("met4", x_vbpf - 0.3, bar(xpt, "VBPF")["y1"], x_vbpf + 0.3, bar(sources, "VBPF")["y1"] + 0.6)

    # run X1 from the pull-up across to its track
    y_x1 = snap((xpx.y1 + xpx.y2) / 2)
    strip_via(d, xpx.strip_x[1], y_x1)
    d.box("met2", xpx.strip_x[1] - 0.16, y_x1 - 0.15, x_x1 + 0.2, y_x1 + 0.15)
    return y_en, (tracks["ENB"], y_enb), (tracks["FULL"], y_full), y_x1


def draw():
    d = Drawing("refbuf_core")
    x0 = 12.0
    m9_fingers = 46
    m9_length = m9_fingers * 1.29 + SD
    axis = snap(x0 + m9_length / 2)
    bar_room = BAR_GAP + BAR
    clear = RING_GAP + TAP

    # pair and tail in one ring
    # The middle tail unit stays on VBN with its gate bar below, so the four soft-start units share one VBNS
    # bar on top.
    tail_length = 8 * 2.29 + SD
    tail = mos_row(d, snap(axis - tail_length / 2), 5.0, "nfet_01v8", 2, 2,
                   ["VSS"] + units("AAA", {"A": "TAIL"}, "VSS") + ["VSS"],
                   [("VSS", "bottom", "right")] + [("VBNS", "top", None)] * 2 + [("VBN", "bottom", None)] * 2
                   + [("VBNS", "top", None)] * 2 + [("VSS", "bottom", "left")],
                   strap_nets=[["VSS"], ["TAIL"]])
    pair_length = 10 * 1.29 + SD
    pair_y = snap(tail.top + 1.0 + bar_room)
    pair = mos_row(d, snap(axis - pair_length / 2), pair_y, "nfet_01v8_lvt", 10, 1,
                   ["TAIL"] + units("ABBA", {"A": "FA", "B": "FB"}, "TAIL") + ["TAIL"],
                   [("TAIL", "bottom", "right")] + [("INN", "top", None)] * 2 + [("INP", "bottom", None)] * 4
                   + [("INN", "top", None)] * 2 + [("TAIL", "bottom", "left")],
                   strap_nets=[["TAIL"], ["FA"], ["FB"]])
    ring_pair = tap_ring(d, tail.x1 - clear + TAP, tail.bottom - RING_GAP, tail.x2 + RING_GAP, pair.top + RING_GAP, "p")

    # tail current into the pair's source strips
    jumper_x = pair.strip_x[9]
    strap_to(d, tail, "TAIL", jumper_x)
    d.box("met2", jumper_x - 0.15, tail.strap_y["TAIL"][0], jumper_x + 0.15, pair.strap_y["TAIL"][1])
    strap_to(d, tail, "VSS", ring_pair[0])
    strap_to(d, tail, "VSS", ring_pair[2])
    ring_via(d, ring_pair, "right", sum(tail.strap_y["VSS"]) / 2)

    # mirror: M6C and M7C above M6 and M7, in one ring
    mirror_length = 6 * 2.29 + SD
    mirror_y = snap(ring_pair[3] + 1.0 + clear + bar_room)
    mirror = mos_row(d, snap(axis - mirror_length / 2), mirror_y, "nfet_01v8", 10, 2,
                     ["VSS", "VSS", "MS", "VSS", "XS", "VSS", "VSS"],
                     [("VSS", "bottom", "right")] + [("MD", "top", None)] * 4 + [("VSS", "bottom", "left")],
                     strap_nets=[["VSS"], ["MS", "XS"]])
    cascode_length = 4 * 1.29 + SD
    cascode_y = snap(mirror.top + 1.0 + ENDCAP)
    m6c = mos_row(d, snap(axis - 1.0 - cascode_length), cascode_y, "nfet_01v8", 5, 1,
                  ["MS", "MD", "MS", "MD", "MS"], [("VBNC", "top", None)] * 4, strap_nets=[["MS"], ["MD"]])
    m7c = mos_row(d, snap(axis + 1.0), cascode_y, "nfet_01v8", 5, 1,
                  ["XS", "X1", "XS", "X1", "XS"], [("VBNC", "top", None)] * 4, strap_nets=[["XS"], ["X1"]])
    ring_mirror = tap_ring(d, mirror.x1 - RING_GAP, mirror.bottom - RING_GAP, mirror.x2 + RING_GAP,
                           m6c.top + RING_GAP, "p")
    for net, row, x in (("MS", m6c, mirror.strip_x[2]), ("XS", m7c, mirror.strip_x[4])):
        d.box("met2", x - 0.15, mirror.strap_y[net][0], x + 0.15, row.strap_y[net][1])
    d.box("met1", bar(m6c, "VBNC")["x2"], bar(m6c, "VBNC")["y1"], bar(m7c, "VBNC")["x1"], bar(m6c, "VBNC")["y2"])
    strap_to(d, mirror, "VSS", ring_mirror[0])
    strap_to(d, mirror, "VSS", ring_mirror[2])
    ring_via(d, ring_mirror, "right", sum(mirror.strap_y["VSS"]) / 2)

    # folding cascodes, mirror images about the axis
    well_y = snap(ring_mirror[3] + 1.25)
    fold_cascode_y = snap(well_y + 0.18 + clear + ENDCAP)
    m3c = mos_row(d, snap(axis - 1.0 - 2 * 1.29 - SD), fold_cascode_y, "pfet_01v8_lvt", 10, 1,
                  ["FA", "MD", "FA"], [("VBPC", "top", None)] * 2, strap_nets=[["FA"], ["MD"]])
    m4c = mos_row(d, snap(axis + 1.0), fold_cascode_y, "pfet_01v8_lvt", 10, 1,
                  ["FB", "X1", "FB"], [("VBPC", "top", None)] * 2, strap_nets=[["FB"], ["X1"]])
    ring_cascode = tap_ring(d, m3c.x1 - RING_GAP, m3c.bottom - RING_GAP, m4c.x2 + RING_GAP, m3c.top + RING_GAP, "n")
    d.box("met1", bar(m3c, "VBPC")["x2"], bar(m3c, "VBPC")["y1"], bar(m4c, "VBPC")["x1"], bar(m3c, "VBPC")["y2"])

    # folding sources, ABBA ABBA with a dummy at each end
    source_length = 18 * 3.29 + SD
    source_y = snap(ring_cascode[3] + 1.0 + clear + bar_room)
    sources = mos_row(d, snap(axis - source_length / 2), source_y, "pfet_01v8", 4.5, 3,
                      ["VDD"] + units("ABBAABBA", {"A": "FA", "B": "FB"}, "VDD") + ["VDD"],
                      [("VDD", "bottom", "right")] + [("VBPF", "top", None)] * 16 + [("VDD", "bottom", "left")],
                      strap_nets=[["VDD"], ["FA"], ["FB"]])
    ring_sources = tap_ring(d, sources.x1 - RING_GAP, sources.bottom - RING_GAP, sources.x2 + RING_GAP,
                            sources.top + RING_GAP, "n")

    # second-stage load and replica current on one gate bar
    load_y = snap(ring_sources[3] + 1.0 + clear + bar_room)
    load = mos_row(d, x0, load_y, "pfet_01v8", 5, 1,
                   ["VDD"] + units("A" * 20, {"A": "OUT"}, "VDD") + ["VZ", "VDD", "VZ", "VDD"] + ["VDD"],
                   [("VDD", "bottom", "right")] + [("VBP", "top", None)] * 44 + [("VDD", "bottom", "left")],
                   strap_nets=[["VDD"], ["OUT"], ["VZ"]])
    ring_load = tap_ring(d, load.x1 - RING_GAP, load.bottom - RING_GAP, load.x2 + RING_GAP, load.top + RING_GAP, "n")
    d.box("nwell", ring_load[0] - 0.18, ring_cascode[1] - 0.18, ring_load[2] + 0.18, ring_load[3] + 0.18)
    for row, ring in ((sources, ring_sources), (load, ring_load)):
        strap_to(d, row, "VDD", ring[0])
        strap_to(d, row, "VDD", ring[2])
        ring_via(d, ring, "left", sum(row.strap_y["VDD"]) / 2)

    # channels beside the column: metal 1 tracks, metal 2 branches
    x_md, x_fa = 6.0, 8.0
    x_fb = snap(ring_load[2] + 1.5)
    x_x1, x_vz = x_fb + 1.0, x_fb + 2.0
    vdd_line = (x_vz + 1.5, x_vz + 3.5)
    x_out = x_vz + 5.0
    cap_x, cap_y = x_vz + 8.0, snap(ring_load[3] - 0.5 - 43)

    fa = [strap_to(d, row, "FA", x_fa) for row in (pair, sources, m3c)]
    md = [strap_to(d, row, "MD", x_md) for row in (m3c, m6c)] + [bar_to(d, bar(mirror, "MD"), x_md, "left")]
    fb = [strap_to(d, row, "FB", x_fb) for row in (pair, sources, m4c)]
    x1_wires = [strap_to(d, row, "X1", x_x1) for row in (m4c, m7c)]
    vz = [strap_to(d, load, "VZ", x_vz)]

    # bias and inputs to the left edge
    ports = {}
    for net, row, side in (("VBP", load, "top"), ("VBPF", sources, "top"), ("VBPC", m3c, "top"),
                           ("VBNC", m6c, "top"), ("VBN", tail, "bottom"), ("INN", pair, "top"),
                           ("INP", pair, "bottom")):
        ports[net] = ("met2", 0.2, bar_to(d, bar(row, net, side), 0.0, "left"))

    # EN inverter, soft-start timer, tail switches and X1 pull-up between the pair and the channel
    y_en, enb_start, full_start, y_x1 = enable_logic(d, tail, ring_pair, sources, x_x1, vdd_line)
    ports["EN"] = ("met2", 0.2, y_en)
    x1_wires.append(y_x1)

    # Miller capacitor, bottom plate on OUT
    plate, cap_centre = mim(d, cap_x, cap_y, 42, 43)
    y_out = strap_to(d, load, "OUT", x_out)
    d.via(x_out - 0.3, y_out - 0.3, x_out + 0.3, y_out + 0.3, "met2", "met3")
    d.box("met3", x_out - 0.3, y_out - 0.3, plate[0], y_out + 0.3)
    d.box("met3", plate[2], y_out - 0.3, plate[2] + 1.0, y_out + 0.3)
    ports["OUT"] = ("met3", plate[2] + 0.8, y_out)

    # nulling device and replica diode in the deep n-well pocket
    pocket_y = 12.0
    mz = mos_row(d, x_vz + 9.5, pocket_y, "nfet_01v8_lvt", 6, 1, ["Z", "X1", "Z"], [("VZ", "top", None)] * 2,
                 strap_nets=[["Z"], ["X1"]])
    m12 = mos_row(d, mz.x2 + 1.5, pocket_y, "nfet_01v8_lvt", 6, 1, ["VA", "VZ"], [("VZ", "bottom", "right")],
                  strap_nets=[["VA"], ["VZ"]])
    p_ring, n_ring, pocket_outer = pocket(d, mz.x1 - RING_GAP, m12.bottom - RING_GAP, m12.x2 + RING_GAP,
                                          mz.top + RING_GAP)
    vz.append(bar_to(d, bar(mz, "VZ"), x_vz, "left"))
    gate = bar(mz, "VZ")
    d.via(gate["x2"] - 0.4, gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    d.box("met2", gate["x2"] - 0.4, gate["y1"], m12.strip_x[1] + 0.15, gate["y2"])
    d.box("met2", m12.strip_x[1] - 0.15, m12.strap_y["VZ"][0], m12.strip_x[1] + 0.15, gate["y2"])
    x1_wires.append(strap_to(d, mz, "X1", x_x1))
    y_va = strap_to(d, m12, "VA", p_ring[2])
    ring_via(d, p_ring, "right", y_va)

    # Z from the nulling device up to the top plate in metal 4
    x_z = pocket_outer[0] - 1.5
    y_z = strap_to(d, mz, "Z", x_z)
    d.via(x_z - 0.3, y_z - 0.3, x_z + 0.3, y_z + 0.3, "met2", "met4")
    d.wire("met4", [(x_z, y_z), (x_z, cap_y - 1.5), (cap_centre, cap_y - 1.5), (cap_centre, cap_y + 1.0)], 0.6)

    # second stage with the replica M13 as its eleventh finger
    stage2_y = snap(pocket_outer[3] - 1.0)
    m8 = mos_row(d, snap(pocket_outer[2] + 3.0), stage2_y, "nfet_01v8_lvt", 2.5, 0.5,
                 ["VSS", "VSS"] + ["OUT", "VSS"] * 5 + ["VA", "VA"],
                 [("VSS", "bottom", "right")] + [("X1", "top", None)] * 10
                 + [("VA", "bottom", "right"), ("VA", "bottom", "left")],
                 strap_nets=[["VSS"], ["OUT"], ["VA"]])
    ring_m8 = tap_ring(d, m8.x1 - RING_GAP, m8.bottom - RING_GAP, m8.x2 + RING_GAP, m8.top + RING_GAP, "p")
    strap_to(d, m8, "VSS", ring_m8[0])
    strap_to(d, m8, "VSS", ring_m8[2])
    ring_via(d, ring_m8, "left", sum(m8.strap_y["VSS"]) / 2)
    ring_via(d, ring_m8, "right", sum(m8.strap_y["VSS"]) / 2)
    x1_wires.append(bar_to(d, bar(m8, "X1"), x_x1, "left"))
    x_out8 = ring_m8[2] + 1.0
    y_out8 = strap_to(d, m8, "OUT", x_out8)
    d.via(x_out8 - 0.3, y_out8 - 0.3, x_out8 + 0.3, y_out8 + 0.3, "met2", "met3")
    d.box("met3", x_out8 - 0.3, y_out8 - 0.3, x_out8 + 0.3, plate[1] + 0.5)

    # pull OUT down in power-down, the drain right under the OUT riser
    xno = mos_row(d, snap(x_out8 - SD / 2), 15.5, "nfet_01v8", 1, 0.5, ["OUT", "VSS"], [("ENB", "bottom", None)],
                  strap_nets=[])
    ring_no = tap_ring(d, xno.x1 - RING_GAP, xno.bottom - RING_GAP, xno.x2 + RING_GAP, xno.top + RING_GAP, "p")
    strip_run(d, xno.strip_x[1], xno.y2, ring_no[3] - TAP)
    d.via(x_out8 - 0.2, xno.y1 + 0.2, x_out8 + 0.2, xno.y2 - 0.2, "met1", "met3")
    d.box("met3", x_out8 - 0.3, xno.y1 + 0.2, x_out8 + 0.3, y_out8)
    x_vss = ring_no[2] - TAP - 0.5
    ring_via(d, ring_no, "bottom", x_vss, "met3", length=0.6)
    d.box("met3", x_vss - 0.3, 0.5, x_vss + 0.3, ring_no[1] + 0.4)

    # run ENB from the EN inverter under the VSS rail and up to the pull-down's gate
    gate = bar(xno, "ENB")
    d.via(gate["x1"], gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    x_enb = snap((gate["x1"] + gate["x2"]) / 2)
    d.wire("met2", [enb_start, (x_enb, enb_start[1]), (x_enb, gate["y1"])], 0.3)

    # replica diode drain to the pocket's well tap
    x_va = p_ring[2] - 0.15
    y_va8 = strap_to(d, m8, "VA", ring_m8[0] - 1.0)
    d.box("met2", x_va - 0.15, y_va8 - 0.15, ring_m8[0] - 0.8, y_va8 + 0.15)
    d.box("met2", x_va - 0.15, p_ring[3] - 0.6, x_va + 0.15, y_va8 + 0.15)
    d.via(p_ring[2] - 0.29, p_ring[3] - 0.6, p_ring[2], p_ring[3], "met1", "met2")

    # offset-trim DAC below the VSS rail
    wire_y, trim_ports, full_end = trim_dac(d, x_fa, x_fb, ports, vdd_line, 0.5, plate[2] + 1.0, n_ring)
    fa.append(wire_y)
    fb.append(wire_y)
    ports.update(trim_ports)

    # run FULL from the soft-start timer down to the trim's pull-up in metal 4
    d.wire("met4", [full_start, (full_start[0], full_end[1]), full_end], 0.6)

    # channel tracks and their branches
    for x, ys in ((x_fa, fa), (x_md, md), (x_fb, fb), (x_x1, x1_wires), (x_vz, vz)):
        track(d, x, min(ys), max(ys))
        for y in ys:
            track_via(d, x, y)

    # VSS: bottom rail and left spine in metal 3
    right_edge = plate[2] + 1.0
    d.box("met3", 0.0, 0.5, right_edge, 2.5)
    d.box("met3", 0.0, 0.5, 2.0, ring_mirror[3])
    for ring, row in ((ring_pair, tail), (ring_mirror, mirror)):
        middle = sum(row.strap_y["VSS"]) / 2
        ring_via(d, ring, "left", middle, "met3", length=0.6)
        d.box("met3", 0.0, middle - 0.3, ring[0] + 0.4, middle + 0.3)
    for ring, x in ((ring_pair, axis), (ring_m8, (ring_m8[0] + ring_m8[2]) / 2)):
        ring_via(d, ring, "bottom", x, "met3", length=2.0)
        d.box("met3", x - 1.0, 0.5, x + 1.0, ring[1] + 0.4)
    ports["VSS"] = ("met3", 0.2, 1.5)

    # VDD: top rail and a line down to the pocket in metal 3
    top = ring_load[3]
    d.box("met3", 0.0, top + 0.5, vdd_line[1], top + 2.5)
    d.box("met3", vdd_line[0], n_ring[1] - 1.0, vdd_line[1], top + 2.5)
    for x in (load.x1 + 5, axis, load.x2 - 5):
        ring_via(d, ring_load, "top", x, "met3", length=2.0)
        d.box("met3", x - 1.0, ring_load[3] - 0.4, x + 1.0, top + 0.5)
    for ring, middle in ((ring_load, sum(load.strap_y["VDD"]) / 2), (ring_sources, sum(sources.strap_y["VDD"]) / 2),
                         (ring_cascode, m3c.y1 - 0.7)):
        ring_via(d, ring, "right", middle, "met3", length=0.6)
        d.box("met3", ring[2] - 0.4, middle - 0.3, vdd_line[1], middle + 0.3)
    ring_via(d, n_ring, "bottom", (n_ring[0] + n_ring[2]) / 2, "met3", length=2.0)
    d.box("met3", vdd_line[0], n_ring[1] - 1.0, (n_ring[0] + n_ring[2]) / 2 + 1.0, n_ring[1] + 0.4)
    ports["VDD"] = ("met3", 0.2, top + 1.5)

    # port labels at the cell's edge
    for net, (layer, x, y) in ports.items():
        d.label(layer, net, x, y)

    return d


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_core.py OUTPUT.gds")
    drawing = draw()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawing.write(sys.argv[1])
    print(f"layout_core: wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
