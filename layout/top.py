#!/usr/bin/env python3
"""refbuf macro layout"""

import os
import sys

import klayout.db as db

from parts import LABEL_PURPOSE, Drawing, snap

CELLS = ("refbuf_core", "refbuf_bias", "refbuf_atb")
BIAS_LINES = ("VBP", "VBPF", "VBPC", "VBNC", "VBN")

# room between the bias and the core for the straps, and beyond the core's right edge for the pins
GAP = 6.6
MARGIN = 4.0


class Child:
    """A built cell placed in the macro, with its port labels in macro coordinates"""

    def __init__(self, d, name, x, y):
        self.name = name
        cell = d.layout.cell(name)
        box = cell.dbbox()
        self.dx, self.dy = snap(x - box.left), snap(y - box.bottom)
        self.x1, self.y1 = snap(box.left + self.dx), snap(box.bottom + self.dy)
        self.x2, self.y2 = snap(box.right + self.dx), snap(box.top + self.dy)
        d.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(self.dx, self.dy))))
        self.ports = {}
        for layer, spec in LABEL_PURPOSE.items():
            index = d.layout.find_layer(*spec)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    self.ports[text.string] = (layer, snap(text.x + self.dx), snap(text.y + self.dy))

    def port(self, net):
        if net not in self.ports:
            raise ValueError(f"{self.name} has no port {net}")
        return self.ports[net]


def read_cells(d, folder):
    for name in CELLS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            sys.exit(f"top.py: {path} is missing; draw the cells first")
        d.layout.read(path)
        if d.layout.cell(name) is None:
            sys.exit(f"top.py: {path} holds no cell {name}")


def via_at(d, x, y, bottom, top, size=0.4):
    d.via(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2), bottom, top)


def column_strap(d, start, x, end, across="met3", along="met2"):
    """A strap from one port to another through a vertical at x: along, across, along"""
    (_, x1, y1), (_, x2, y2) = start, end
    d.wire(along, [(x1, y1), (x, y1)], 0.3)
    via_at(d, x, y1, along, across)
    d.wire(across, [(x, y1), (x, y2)], 0.4)
    via_at(d, x, y2, along, across)
    d.wire(along, [(x, y2), (x2, y2)], 0.3)


def plate_stub(d, core):
    """Height of OUT's stub from the Miller capacitor's plate to the core's right edge"""
    shapes = list(d.layout.cell(core.name).shapes(d.index["met3"]).each())
    right = max(shape.dbox.right for shape in shapes)
    found = [shape.dbox.center().y for shape in shapes
             if abs(shape.dbox.right - right) < 1e-3 and shape.dbox.center().y + core.dy > core.port("OUT")[2] + 20]
    if len(found) != 1:
        raise ValueError(f"the core has {len(found)} OUT stubs at the top of its right edge")
    return snap(found[0] + core.dy)


def draw(folder):
    d = Drawing("refbuf")
    read_cells(d, folder)

    # bias at the top left, core to its right with the trim band along the bottom, test bus above the core
    bias_box = d.layout.cell("refbuf_bias").dbbox()
    core = Child(d, "refbuf_core", snap(bias_box.width() + GAP), 4.0)
    atb = Child(d, "refbuf_atb", 125.0, snap(core.y2 + 1.5))
    bias = Child(d, "refbuf_bias", 0.0, snap(atb.y2 - bias_box.height()))
    width, height = snap(core.x2 + MARGIN), snap(max(atb.y2, bias.y2) + 1.5)

    # bias lines across the gap, each on its own metal 3 column. VBP, whose port on the core is the highest, takes
    # the column nearest the core, so no line's run from the bias meets another's run into the core.
    columns = {net: snap(bias.x2 + 0.6 + 0.8 * index) for index, net in enumerate(reversed(BIAS_LINES))}
    for net in BIAS_LINES:
        column_strap(d, bias.port(net), columns[net], core.port(net))

    # VBP on up to the test bus's tap
    _, x_tap, y_tap = atb.port("VBP")
    d.wire("met3", [(columns["VBP"], bias.port("VBP")[2]), (columns["VBP"], y_tap)], 0.4)
    via_at(d, columns["VBP"], y_tap, "met2", "met3")
    d.wire("met2", [(columns["VBP"], y_tap), (x_tap, y_tap)], 0.3)

    # EN from the left edge to the core, the bias and the test bus
    x_en = snap(columns["VBP"] + 0.9)
    _, x_core_en, y_en = core.port("EN")
    d.wire("met2", [(0.15, y_en), (x_core_en, y_en)], 0.3)
    _, x_bias_en, y_bias_en = bias.port("EN")
    d.wire("met2", [(x_bias_en, y_en), (x_bias_en, y_bias_en)], 0.3)
    _, x_atb_en, y_atb_en = atb.port("EN")
    via_at(d, x_en, y_en, "met2", "met3")
    d.wire("met3", [(x_en, y_en), (x_en, y_atb_en)], 0.4)
    via_at(d, x_en, y_atb_en, "met2", "met3")
    d.wire("met2", [(x_en, y_atb_en), (x_atb_en, y_atb_en)], 0.3)

    # VSS from the left edge along the core's rail, up to the bias and over to the test bus
    _, _, y_vss = core.port("VSS")
    d.box("met3", 0.0, y_vss - 1.0, core.x1 + 0.6, y_vss + 1.0)
    _, _, y_bias_vss = bias.port("VSS")
    d.box("met3", bias.x1 + 1.0, y_vss, bias.x1 + 3.0, y_bias_vss)
    x_vss = snap(x_en + 0.9)
    _, x_atb_vss, y_atb_vss = atb.port("VSS")
    d.wire("met3", [(x_vss, y_vss), (x_vss, y_atb_vss), (x_atb_vss, y_atb_vss)], 0.6)

    # VDD from the bias's rail to the core's in metal 4, and up from the core's rail to the test bus
    _, _, y_bias_vdd = bias.port("VDD")
    _, _, y_core_vdd = core.port("VDD")
    x_link = snap(bias.x2 - 2.0)
    x_land = snap(core.x1 + 2.0)
    via_at(d, x_link, y_bias_vdd, "met3", "met4", 0.6)
    via_at(d, x_land, y_core_vdd, "met3", "met4", 0.6)
    d.wire("met4", [(x_link, y_bias_vdd), (x_link, y_core_vdd), (x_land, y_core_vdd)], 0.6)
    _, _, y_atb_vdd = atb.port("VDD")
    d.box("met3", atb.x1 + 1.0, y_core_vdd, atb.x1 + 3.0, y_atb_vdd)

    # trim inputs straight down to the bottom edge
    pins = {}
    for bit in range(6):
        _, x, y = core.port(f"TRIM{bit}")
        d.box("met3", x - 0.15, 0.0, x + 0.15, core.y1 + 0.5)
        pins[f"TRIM{bit}"] = ("met3", x, 0.2)

    # VIN to INP, and the feedback from OUT to INN, both in metal 4 from the core's right edge
    _, x_inp, y_inp = core.port("INP")
    _, x_inn, y_inn = core.port("INN")
    _, x_out, y_out = core.port("OUT")
    x_feedback = snap(core.x2 + 1.6)
    d.wire("met4", [(x_inp, y_inp), (width - 0.3, y_inp)], 0.6)
    d.wire("met4", [(x_inn, y_inn), (x_feedback, y_inn), (x_feedback, y_out)], 0.6)
    d.wire("met3", [(x_out, y_out), (width - 0.3, y_out)], 0.6)
    via_at(d, x_feedback, y_out, "met3", "met4", 0.6)
    pins["VIN"] = ("met4", width - 0.2, y_inp)
    pins["VOUT"] = ("met3", width - 0.2, y_out)

    # OUT up the right edge to the test bus, from the stub of the Miller capacitor's plate
    _, x_atb_out, y_atb_out = atb.port("OUT")
    y_plate = plate_stub(d, core)
    y_over = snap(atb.y1 - 0.7)
    x_riser = snap(width - 1.5)
    d.wire("met3", [(core.x2 - 0.5, y_plate), (x_riser, y_plate), (x_riser, y_over), (x_atb_out, y_over),
                    (x_atb_out, y_atb_out)], 0.6)

    # test-bus pins to the top edge
    for net in ("ATB", "ATB_VOUT", "ATB_IBIAS"):
        layer, x, y = atb.port(net)
        d.wire(layer, [(x, y), (x, height - 0.15)], 0.3)
        pins[net] = (layer, x, height - 0.2)

    # supply and enable pins on the left edge
    pins["VSS"] = ("met3", 0.2, y_vss)
    pins["EN"] = ("met2", 0.2, y_en)
    pins["VDD"] = ("met3", 0.2, y_bias_vdd)
    for net, (layer, x, y) in pins.items():
        d.label(layer, net, x, y)
    return d


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: top.py GDS_FOLDER OUTPUT.gds")
    drawing = draw(sys.argv[1])
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[2])), exist_ok=True)
    drawing.write(sys.argv[2])
    print(f"layout/top.py: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
