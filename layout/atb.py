#!/usr/bin/env python3
"""refbuf_atb layout: one flat cell"""

import os
import sys

from parts import (BAR, BAR_GAP, RING_GAP, SD, TAP, Drawing, bar, bar_to, mos_row, ring_via, snap, stack, strip_run,
                   strip_via, tap_ring, track, track_via, widen_bar)

# PMOS band on the VDD rail, NMOS band under the VSS rail, its p-tap ring 0.4 um above the PMOS n-well
CLEAR = 0.47
P_BOTTOM = snap(CLEAR + RING_GAP + BAR_GAP + BAR)
P_TOP = snap(P_BOTTOM + 5)
N_CLEAR = snap(P_TOP + BAR_GAP + BAR + RING_GAP + TAP + 0.18 + 0.4 + TAP)
N_BOTTOM = snap(N_CLEAR + RING_GAP + BAR_GAP + BAR)
HEIGHT = 13.4


def middle(item):
    return (item["y1"] + item["y2"]) / 2


def pad_bar(d, item):
    """Pad the shared gate bar of 0.15 um fingers, whose contacts overhang the poly"""
    left, right = snap(item["x1"] - 0.1), snap(item["x2"] + 0.1)
    for layer in ("poly", "li", "met1"):
        d.box(layer, left, item["y1"], right, item["y2"])
    d.box("npc", left - 0.02, item["y1"] - 0.02, right + 0.02, item["y2"] + 0.02)
    item["x1"], item["x2"] = left, right


def gate_wire(d, start, item, x_turn):
    """Metal 2 from a drain joint to the left end of a gate bar, turning at x_turn"""
    x, y = start
    d.via(item["x1"], item["y1"], item["x1"] + 0.4, item["y2"], "met1", "met2")
    d.wire("met2", [(x, y), (x_turn, y), (x_turn, middle(item)), (item["x1"] + 0.2, middle(item))], 0.3)


def tap_rows(d):
    """XM8 between its two dummies, and its source switch XM7, in one n-well ring.

    XM8 is one VBP unit drawn as the bias cell draws them, a vertical 5 um finger of L 1 um with
    its gate bar on top. The dummies share its strips, so both stay in the schematic."""
    tap_nets = ["VDD", "tap_source", "tap_drain", "VDD"]
    tap = mos_row(d, snap(CLEAR + RING_GAP), P_BOTTOM, "pfet_01v8", 5, 1, tap_nets,
                  [("VDD", "bottom", "left"), ("VBP", "top", None), ("VDD", "bottom", "right")], strap_nets=[])
    switch_nets = ["VDD", "tap_source", "VDD"]
    switch = mos_row(d, snap(tap.x2 + 1.0), P_BOTTOM, "pfet_01v8", 5, 0.15, switch_nets,
                     [("atb_ibias_b", "bottom", None)] * 2, strap_nets=[])
    pad_bar(d, bar(switch, "atb_ibias_b"))
    ring = tap_ring(d, CLEAR, CLEAR, snap(switch.x2 + RING_GAP), snap(tap.top + RING_GAP), "n")

    # tie the VDD strips up to the ring
    for row, nets in ((tap, tap_nets), (switch, switch_nets)):
        for x, net in zip(row.strip_x, nets):
            if net == "VDD":
                strip_run(d, x, row.y2, ring[3] - TAP)

    # join the tap's source to the switch
    y = snap(P_BOTTOM + 2.4)
    d.box("met2", tap.strip_x[1] - 0.16, y - 0.15, switch.strip_x[1] + 0.16, y + 0.15)
    strip_via(d, tap.strip_x[1], y)
    strip_via(d, switch.strip_x[1], y)
    return tap, switch, ring


def logic(d, x_p, y_select, y_output):
    """NAND of ATB_VOUT and EN with its inverter, and the ATB_IBIAS inverter.

    The PMOS sit in an n-well ring on the left, the NMOS in a p-tap ring on the right, the two
    devices of each pair at one height with their gates on top, and the nets between them on
    metal 1 tracks in the gap. y_select and y_output are the heights of the drain joints that run
    on to the gates of TG_OUT. Returns the rings, the tracks with the heights they join, the
    drain joints by net, and the left end of each gate joint by net."""
    x_n = snap(x_p + 5.36)
    tracks = {net: snap(x_p + 2.22 + 0.55 * index)
              for index, net in enumerate(["atb_ibias_b", "ATB_IBIAS", "atb_vout_b", "ATB_VOUT"])}
    joints = {net: [] for net in tracks}

    # place the four pairs, the enable and ATB_IBIAS pairs at the same pitch below the select pair
    pitch = 1.3 + BAR_GAP + BAR + 0.4
    select_top = snap(y_select + 0.65)
    pairs = {}
    for name, top, n_width, n_nets, p_nets, gate in (
            ("ibias", select_top - 2 * pitch, 0.65, ["atb_ibias_b", "VSS"], ["VDD", "atb_ibias_b"], "ATB_IBIAS"),
            ("enable", select_top - pitch, 1.3, ["atb_vout_b", "nand_mid"], ["VDD", "atb_vout_b"], "EN"),
            ("select", select_top, 1.3, ["VSS", "nand_mid"], ["VDD", "atb_vout_b"], "ATB_VOUT"),
            ("output", y_output + 0.325, 0.65, ["atb_vout_on", "VSS"], ["VDD", "atb_vout_on"], "atb_vout_b")):
        n_row = mos_row(d, x_n, snap(top - n_width), "nfet_01v8", n_width, 0.15, n_nets, [(gate, "top", None)],
                        strap_nets=[])
        p_row = mos_row(d, x_p, snap(top - 1.3), "pfet_01v8", 1.3, 0.15, p_nets, [(gate, "top", None)],
                        strap_nets=[])
        n_row.nets, p_row.nets = n_nets, p_nets
        for row in (n_row, p_row):
            widen_bar(d, row, "top")
        pairs[name] = (n_row, p_row)
    ring_top = snap(pairs["output"][1].top + RING_GAP)
    p_ring = tap_ring(d, snap(x_p - RING_GAP), CLEAR, snap(x_p + 2 * SD + 0.15 + RING_GAP), ring_top, "n")
    n_ring = tap_ring(d, snap(x_n - RING_GAP), CLEAR, snap(x_n + 2 * SD + 0.15 + 1.0), ring_top, "p")
    d.box("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)

    # tie the sources to their rings
    for n_row, p_row in pairs.values():
        d.box("met1", p_ring[0] + TAP, p_row.y1, p_row.strip_x[0] + 0.13, p_row.y2)
        if n_row.nets[0] == "VSS":
            d.box("met1", n_ring[0] + TAP, n_row.y1, n_row.strip_x[0] + 0.13, n_row.y2)
        elif n_row.nets[1] == "VSS":
            d.box("met1", n_row.strip_x[1] - 0.13, n_row.y1, n_ring[2] - TAP, n_row.y2)

    # join XM1's drain to XM1E's source beside the bars
    x_mid = snap(x_n + 1.22)
    ys = []
    for name in ("enable", "select"):
        row = pairs[name][0]
        y = snap((row.y1 + row.y2) / 2)
        d.box("met1", row.strip_x[1] - 0.13, y - 0.15, x_mid + 0.13, y + 0.15)
        ys.append(y)
    d.box("met1", x_mid - 0.13, ys[0] - 0.15, x_mid + 0.13, ys[1] + 0.15)

    # join the drains across the gap
    # XM1's left strip is VSS, so the select pair's joint passes over it without a via and runs on
    # to TG_OUT. XM2's drain reaches XM1E through the atb_vout_b track.
    ends = {}
    for name in ("ibias", "enable", "select", "output"):
        n_row, p_row = pairs[name]
        net = p_row.nets[1]
        y = snap((max(n_row.y1, p_row.y1) + min(n_row.y2, p_row.y2)) / 2)
        d.box("met2", p_row.strip_x[1] - 0.16, y - 0.15, n_row.strip_x[0] + 0.16, y + 0.15)
        strip_via(d, p_row.strip_x[1], y)
        if n_row.nets[0] == net:
            strip_via(d, n_row.strip_x[0], y)
        if name != "enable":
            ends[net] = (n_row.strip_x[0], y)
        if net in joints:
            joints[net].append(y)

    # join the gates across the gap
    gates = {}
    for n_row, p_row in pairs.values():
        items = [p_row.bars[0], n_row.bars[0]]
        net = items[0]["net"]
        d.box("met2", items[0]["x1"], items[0]["y1"], items[1]["x2"], items[0]["y2"])
        for item in items:
            d.via(item["x1"], item["y1"], item["x2"], item["y2"], "met1", "met2")
        gates[net] = (items[0]["x1"], middle(items[0]))
        if net in joints:
            joints[net].append(middle(items[0]))
    return p_ring, n_ring, tracks, joints, ends, gates


def draw():
    d = Drawing("refbuf_atb")

    # place the tap and its switch on the left, under the VBP port
    tap, switch, ring_tap = tap_rows(d)

    # place the logic beside them, its drain joints at the heights of TG_OUT's gate bars
    y_select = snap(P_TOP + BAR_GAP + BAR / 2)
    y_output = snap(N_BOTTOM - BAR_GAP - BAR / 2)
    x_p = snap(ring_tap[2] + 1.0 + TAP + RING_GAP)
    p_ring, n_ring, tracks, joints, ends, gates = logic(d, x_p, y_select, y_output)
    d.box("nwell", ring_tap[0] - 0.18, ring_tap[1] - 0.18, p_ring[0] + 0.18, ring_tap[3] + 0.18)

    # place the bias-current gate and TG_OUT, the PMOS in a band on the VDD rail and the NMOS above
    x_gate = snap(n_ring[2] + 0.64)
    x_bus = snap(x_gate + 0.6 + 0.18 + TAP + RING_GAP)
    xm10 = mos_row(d, x_bus, snap(P_TOP - 1), "pfet_01v8", 1, 0.5, ["tap_drain", "ATB"],
                   [("atb_ibias_b", "bottom", None)], strap_nets=[])
    xm9 = mos_row(d, x_bus, N_BOTTOM, "nfet_01v8", 1, 0.5, ["tap_drain", "ATB"], [("ATB_IBIAS", "top", None)],
                  strap_nets=[])
    x_out = snap(xm10.x2 + 1.2 + SD + 1.0 + SD / 2)
    xm5 = mos_row(d, snap(x_out - SD * 1.5 - 1.0), P_BOTTOM, "pfet_01v8_lvt", 5, 1, ["ATB", "OUT", "ATB"],
                  [("atb_vout_b", "top", None)] * 2, strap_nets=[])
    xm6 = mos_row(d, snap(x_out - SD / 2), N_BOTTOM, "nfet_01v8_lvt", 2, 0.5, ["OUT", "ATB"],
                  [("atb_vout_on", "bottom", None)], strap_nets=[])
    right = snap(xm5.x2 + RING_GAP)
    bus_p_ring = tap_ring(d, snap(x_bus - RING_GAP), CLEAR, right, snap(xm5.top + RING_GAP), "n")
    bus_n_ring = tap_ring(d, snap(x_bus - RING_GAP), N_CLEAR, right, snap(xm6.top + RING_GAP), "p")
    d.box("nwell", bus_p_ring[0] - 0.18, bus_p_ring[1] - 0.18, bus_p_ring[2] + 0.18, bus_p_ring[3] + 0.18)
    width = snap(bus_p_ring[2] + 0.18)

    # place XM11 under XM10 on the height of the tap_drain wire, its source tied to the ring
    y_tap = snap(P_BOTTOM + 0.9)
    xm11 = mos_row(d, x_bus, snap(y_tap - 0.21), "pfet_01v8", 0.42, 0.15, ["VDD", "tap_drain"],
                   [("ATB_IBIAS", "bottom", None)], strap_nets=[])
    widen_bar(d, xm11, "bottom")
    d.box("met1", bus_p_ring[0] + TAP, xm11.y1, xm11.strip_x[0] + 0.13, xm11.y2)

    # bring VBP and EN in from the left edge
    ports = {"VBP": ("met2", 0.2, bar_to(d, bar(tap, "VBP"), 0.2, "left"))}
    x_en, y_en = gates["EN"]
    d.box("met2", 0.0, y_en - 0.15, x_en + 0.2, y_en + 0.15)
    ports["EN"] = ("met2", 0.2, y_en)

    # run atb_ibias_b under the logic to the switch, and round the NMOS ring to XM10
    gate = bar(switch, "atb_ibias_b")
    d.via(gate["x2"] - 0.4, gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    d.box("met2", gate["x2"] - 0.4, gate["y1"], tracks["atb_ibias_b"] + 0.2, gate["y2"])
    joints["atb_ibias_b"].append(middle(gate))
    x_start, y_start = ends["atb_ibias_b"]
    y_xm10 = bar_to(d, bar(xm10, "atb_ibias_b"), x_gate, "left")
    d.wire("met2", [(x_start, y_start), (x_gate, y_start), (x_gate, y_xm10)], 0.3)

    # run the gates of TG_OUT from the drain joints to their bars
    x_turn = snap(x_gate + 0.55)
    for net, row in (("atb_vout_b", xm5), ("atb_vout_on", xm6)):
        gate_wire(d, ends[net], bar(row, net), x_turn)

    # bring ATB_IBIAS down from the top edge to the logic and across to XM9 and XM11, ATB_VOUT to the logic
    x = tracks["ATB_IBIAS"]
    y_xm9 = bar_to(d, bar(xm9, "ATB_IBIAS"), x, "left")
    joints["ATB_IBIAS"].append(y_xm9)
    joints["ATB_IBIAS"].append(bar_to(d, bar(xm11, "ATB_IBIAS"), x, "left"))
    d.box("met2", x - 0.2, y_xm9, x + 0.2, HEIGHT)
    ports["ATB_IBIAS"] = ("met2", x, HEIGHT - 0.2)
    x = tracks["ATB_VOUT"]
    y_top = snap(HEIGHT - 1.2)
    joints["ATB_VOUT"].append(y_top)
    d.box("met2", x - 0.2, y_top - 0.2, x + 0.2, HEIGHT)
    ports["ATB_VOUT"] = ("met2", x, HEIGHT - 0.2)

    # draw the tracks
    for net, x in tracks.items():
        track(d, x, min(joints[net]), max(joints[net]))
        for y in joints[net]:
            track_via(d, x, y)

    # run tap_drain in metal 3 from the tap to XM10, XM9 and XM11
    y_p = snap(xm10.y1 + 0.5)
    y_n = snap(xm9.y1 + 0.3)
    x_drain = xm10.strip_x[0]
    stack(d, tap.strip_x[2], y_tap)
    stack(d, x_drain, y_p)
    stack(d, x_drain, y_n)
    d.wire("met3", [(tap.strip_x[2], y_tap), (x_drain, y_tap), (x_drain, y_n)], 0.4)
    strip_via(d, xm11.strip_x[1], y_tap)
    stack(d, xm11.strip_x[1], y_tap, bottom="met2")
    d.wire("met3", [(x_drain, y_tap), (xm11.strip_x[1], y_tap)], 0.4)

    # strap ATB over the PMOS and over the NMOS, and take it up to the top edge
    x_atb = xm5.strip_x[2]
    d.box("met2", xm10.strip_x[1] - 0.16, y_p - 0.15, x_atb + 0.16, y_p + 0.15)
    for x in (xm10.strip_x[1], xm5.strip_x[0], xm5.strip_x[2]):
        strip_via(d, x, y_p)
    y_bus = snap(xm9.y2 - 0.25)
    d.box("met2", xm9.strip_x[1] - 0.16, y_bus - 0.15, x_atb + 0.15, y_bus + 0.15)
    for x in (xm9.strip_x[1], xm6.strip_x[1]):
        strip_via(d, x, y_bus)
    d.box("met2", x_atb - 0.15, y_p - 0.15, x_atb + 0.15, HEIGHT)
    ports["ATB"] = ("met2", x_atb, HEIGHT - 0.2)

    # run OUT in metal 3 from XM6 through XM5 to the bottom edge
    y_out = snap(xm6.y1 + 0.23)
    stack(d, x_out, y_out)
    stack(d, x_out, snap(P_BOTTOM + 1.5))
    d.box("met3", x_out - 0.2, 0.0, x_out + 0.2, y_out + 0.165)
    ports["OUT"] = ("met3", x_out, 0.2)

    # VDD: bottom rail, clear of OUT, with a stack on every n-well ring
    d.box("met3", 0.0, 0.0, snap(x_out - 0.8), 1.0)
    for ring in (ring_tap, p_ring, bus_p_ring):
        ring_via(d, ring, "bottom", snap((ring[0] + ring[2]) / 2), "met3")
    ports["VDD"] = ("met3", 0.2, 0.5)

    # VSS: top rail, down to both p-tap rings
    # The logic's ring takes its stack on the right side between the gate wires of TG_OUT.
    d.box("met3", 0.0, snap(HEIGHT - 1.0), width, HEIGHT)
    ring_via(d, bus_n_ring, "top", snap((bus_n_ring[0] + x_out) / 2), "met3")
    y_vss = snap((y_select + y_output) / 2)
    ring_via(d, n_ring, "right", y_vss, "met3", length=0.6)
    d.box("met3", n_ring[2] - 0.4, y_vss - 0.3, n_ring[2], HEIGHT - 1.0)
    ports["VSS"] = ("met3", 0.2, HEIGHT - 0.5)

    # port labels at the cell's edge
    for net, (layer, x, y) in ports.items():
        d.label(layer, net, x, y)
    return d


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: atb.py OUTPUT.gds")
    drawing = draw()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawing.write(sys.argv[1])
    print(f"layout/atb.py: wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
