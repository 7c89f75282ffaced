#!/usr/bin/env python3
"""refbuf_core layout: one flat cell, the trim DAC drawn by layout/trim.py"""

import os
import sys

from parts import (BAR, BAR_GAP, ENDCAP, RING_GAP, SD, TAP, Drawing, bar, bar_to, mim, mos_row, pocket, ring_via,
                   snap, strap_to, strip_run, strip_via, tap_ring, track, track_via, units, widen_bar)
from trim import trim_dac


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


def fold_pull_ups(d, x_mid, wire_y, y_en):
    """Power-down pull-ups of FA and FB, mirror images about the steering pair's S strip.

    Each drain sits on its node's wire to the steering pair, each gate rises to the EN port wire
    overhead, and each source goes up through an n-tap beside it to the VDD strip over the VSS rail."""
    # place both clear of the switches' p-tap ring, the rows across the wires to the steering pair
    offset, length = 5.49, 2 * SD + 0.15
    y_row = snap(wire_y - 0.25)
    xpfa = mos_row(d, snap(x_mid - offset - length), y_row, "pfet_01v8", 2, 0.15, ["VDD", "FA"],
                   [("EN", "top", None)], strap_nets=[])
    xpfb = mos_row(d, snap(x_mid + offset), y_row, "pfet_01v8", 2, 0.15, ["FB", "VDD"], [("EN", "top", None)],
                   strap_nets=[])
    for row, drain, source, tap_x in ((xpfa, 1, 0, snap(xpfa.x1 - 0.3 - TAP)), (xpfb, 0, 1, snap(xpfb.x2 + 0.3))):
        widen_bar(d, row, "top")

        # join the drain to its node's wire
        strip_via(d, row.strip_x[drain], wire_y)

        # tie the source to an n-tap column beside it
        d.box("tap", tap_x, row.y1, tap_x + TAP, row.y2)
        d.box("nsdm", tap_x - 0.125, row.y1 - 0.125, tap_x + TAP + 0.125, row.y2 + 0.125)
        d.box("li", tap_x, row.y1, tap_x + TAP, row.y2)
        d.cut_array("licon", tap_x + 0.06, row.y1 + 0.2, tap_x + TAP - 0.06, row.y2 - 0.2)
        d.cut_array("mcon", tap_x + 0.06, row.y1 + 0.2, tap_x + TAP - 0.06, row.y2 - 0.2)
        x_source = row.strip_x[source]
        d.box("met1", min(tap_x, x_source - 0.13), row.y1, max(tap_x + TAP, x_source + 0.13), row.y2)
        left, right = min(tap_x, row.x1), max(tap_x + TAP, row.x2)
        d.box("nwell", left - 0.18, row.y1 - 0.18, right + 0.18, row.y2 + 0.18)

        # take the source up to the VDD strip in metal 4, the stack below the VSS rail
        x_vdd = snap((x_source + tap_x + TAP / 2) / 2)
        d.via(x_vdd - 0.3, y_row + 0.8, x_vdd + 0.3, y_row + 1.4, "met1", "met4")
        d.box("met4", x_vdd - 0.3, y_row + 0.8, x_vdd + 0.3, 1.0)

        # lift the gate to the EN wire
        gate = bar(row, "EN")
        x_gate = snap((gate["x1"] + gate["x2"]) / 2)
        d.via(gate["x1"], gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
        d.box("met2", x_gate - 0.15, gate["y1"], x_gate + 0.15, y_en + 0.15)


def vz_capacitor(d, x_vz, vdd_line, y0):
    """XCZ, a 4 x 4 um PMOS on VZ in an n-tap ring right of the VZ track, under the VDD line.

    Its n-well stays more than 4.5 um above the deep n-well of the pocket (nwell.7). Returns the
    y of the VZ branch."""
    xcz = mos_row(d, snap(x_vz + 1.28), y0, "pfet_01v8", 4, 4, ["VDD", "VDD"], [("VZ", "bottom", None)],
                  strap_nets=[])
    ring = tap_ring(d, xcz.x1 - RING_GAP, xcz.bottom - RING_GAP, xcz.x2 + RING_GAP, xcz.top + RING_GAP, "n")
    d.box("nwell", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)

    # tie both plates to the ring and the ring to the VDD line
    d.box("met1", ring[0] + TAP, xcz.y1, xcz.strip_x[0] + 0.13, xcz.y2)
    d.box("met1", xcz.strip_x[1] - 0.13, xcz.y1, ring[2] - TAP, xcz.y2)
    ring_via(d, ring, "top", snap((vdd_line[0] + vdd_line[1]) / 2), "met3")
    return bar_to(d, bar(xcz, "VZ"), x_vz, "left")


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
                           ("VBNC", m6c, "top"), ("VBN", tail, "bottom")):
        ports[net] = ("met2", 0.2, bar_to(d, bar(row, net, side), 0.0, "left"))

    # INP also runs left to the trim's reference, which takes it down at x 3.2
    ports["INP"] = ("met2", 3.0, bar_to(d, bar(pair, "INP", "bottom"), 3.0, "left"))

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

    # nulling device and replica diode in the deep n-well pocket
    pocket_y = 12.0
    mz = mos_row(d, x_vz + 9.5, pocket_y, "nfet_01v8_lvt", 6, 1, ["Z", "X1", "Z"], [("VZ", "top", None)] * 2,
                 strap_nets=[["Z"], ["X1"]])
    m12 = mos_row(d, mz.x2 + 1.5, pocket_y, "nfet_01v8_lvt", 6, 1, ["VA", "VZ"], [("VZ", "bottom", "right")],
                  strap_nets=[["VA"], ["VZ"]])
    p_ring, n_ring, pocket_outer = pocket(d, mz.x1 - RING_GAP, m12.bottom - RING_GAP, m12.x2 + RING_GAP,
                                          mz.top + RING_GAP)
    vz.append(bar_to(d, bar(mz, "VZ"), x_vz, "left"))
    vz.append(vz_capacitor(d, x_vz, vdd_line, snap(pocket_outer[3] + 8.0)))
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

    # pull FA and FB up in power-down, beside the steering pair
    fold_pull_ups(d, snap((x_fa + x_fb) / 2), wire_y, y_en)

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

    # inputs to the right edge beside OUT, in metal 4 below Z and the FULL wire
    for net, side, y in (("INN", "top", 9.0), ("INP", "bottom", 6.0)):
        gate = bar(pair, net, side)
        d.via(gate["x2"] - 0.4, gate["y1"], gate["x2"], gate["y2"], "met1", "met4")
        middle = (gate["y1"] + gate["y2"]) / 2
        d.box("met3", gate["x2"] - 0.6, middle - 0.3, gate["x2"], middle + 0.3)
        x_turn = snap(ring_pair[2] + 0.8) if net == "INN" else gate["x2"] - 0.3
        d.wire("met4", [(gate["x2"] - 0.3, (gate["y1"] + gate["y2"]) / 2), (x_turn, (gate["y1"] + gate["y2"]) / 2),
                        (x_turn, y), (right_edge, y)], 0.6)
        ports[net] = ("met4", right_edge - 0.2, y)

    # OUT to the right edge from the foot of its riser, beside the inputs
    d.box("met3", x_out8 - 0.3, 15.7, right_edge, 16.3)
    ports["OUT"] = ("met3", right_edge - 0.2, 16.0)

    # port labels at the cell's edge
    for net, (layer, x, y) in ports.items():
        d.label(layer, net, x, y)

    return d


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUTPUT.gds")
    drawing = draw()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawing.write(sys.argv[1])
    print(f"layout/core.py: wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
