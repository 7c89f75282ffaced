#!/usr/bin/env python3
"""refbuf_bias layout: one flat cell"""

import os
import sys

from parts import (RING_GAP, SD, TAP, Drawing, bar, mos_row, resistor_column, ring_via, snap, stack, strip_run,
                   strip_via, tap_ring, track, track_via, units, widen_bar)

PITCH = SD + 1.0
GAP = 1.0
CLEAR = RING_GAP + TAP
R1_WIDTH = 1.41
R1_SEGMENT = 6.84


def riser(d, x, y1, y2):
    """Metal 2 along x between two via1 centres"""
    d.box("met2", x - 0.15, min(y1, y2) - 0.16, x + 0.15, max(y1, y2) + 0.16)


def tie_end(d, row, outer, inner):
    """Join a row's outer strip to its neighbour across the top, so the dummy between them is shorted"""
    d.box("met1", min(row.strip_x[outer], row.strip_x[inner]) - 0.13, row.y2 - 0.26,
          max(row.strip_x[outer], row.strip_x[inner]) + 0.13, row.y2)


def core_row(d, x0, y0):
    """MN2 in two halves around MN4, MN1 and MN5, each diffusion with a dummy at both ends.

    MN2's sources (RTOP) and MN1's (VSS) differ, so the halves and the middle are separate diffusions
    on one finger pitch. The gates share one bar below and the dummies tie on top. Four metal 2
    tracks cross the row: RTOP, VBPC, VBPF and VBP from the bottom."""
    half = ["RTOP"] + units("AAAA", {"A": "VBP"}, "RTOP") + ["RTOP"]
    half_fingers = [("RTOP", "top", "right")] + [("GATE", "bottom", None)] * 8 + [("RTOP", "top", "left")]
    tracks = [["RTOP"], [], [], ["VBP"]]
    left = mos_row(d, x0, y0, "nfet_01v8_lvt", 5, 1, half, half_fingers, strap_nets=tracks)
    middle = mos_row(d, snap(left.x2 + GAP), y0, "nfet_01v8_lvt", 5, 1,
                     ["VSS", "VSS", "VBPF", "VSS", "GATE", "VSS", "VBPC", "VSS", "VSS"],
                     [("VSS", "top", "right")] + [("GATE", "bottom", None)] * 6 + [("VSS", "top", "left")],
                     strap_nets=[])
    right = mos_row(d, snap(middle.x2 + GAP), y0, "nfet_01v8_lvt", 5, 1, half, half_fingers, strap_nets=tracks)
    gate = bar(left, "GATE")
    d.box("met1", gate["x1"], gate["y1"], bar(right, "GATE")["x2"], gate["y2"])
    levels = {net: left.strap_y["RTOP"][0] + 0.15 + index * 1.43
              for index, net in enumerate(["RTOP", "VBPC", "VBPF", "VBP"])}
    return left, middle, right, {net: snap(y) for net, y in levels.items()}


def unit_row(d, x0, y0):
    """The VBP units: MP1, the two MP2 diode units and MP3 on one diffusion, MP6 on a second.

    A unit alone on its drain strip sits at the end of its diffusion, so the dummies beyond
    MP1, MP3 and MP6 are tied to those drains; the one beyond MP6's source is tied to VDD."""
    main = mos_row(d, x0, y0, "pfet_01v8", 5, 1, ["GATE", "GATE", "VDD", "VBP", "VDD", "VBN", "VBN"],
                   [("GATE", "top", "right")] + [("VBP", "bottom", None)] * 4 + [("VBN", "top", "left")],
                   strap_nets=[])
    single = mos_row(d, snap(main.x2 + GAP), y0, "pfet_01v8", 5, 1, ["VBNC", "VBNC", "VDD", "VDD"],
                     [("VBNC", "top", "right"), ("VBP", "bottom", None), ("VDD", "top", "left")], strap_nets=[])
    d.box("met1", bar(main, "VBP")["x2"], bar(main, "VBP")["y1"], bar(single, "VBP")["x1"],
          bar(main, "VBP")["y2"])
    tie_end(d, main, 0, 1)
    tie_end(d, main, 6, 5)
    tie_end(d, single, 0, 1)
    return main, single


def start_up(d, x0, y0, well_top, y_pull_down):
    """MS2, MS3, MS4 and XND1 in a p-tap ring from y0, the long pull-up MS1 in an n-well up to well_top.

    MS4 and MS3 share one diffusion and the SM strip between them. XND1 lies above them at
    y_pull_down with its drain strip over MS4's source, so one metal 3 line takes GATE to both."""

    # place MS2, the switch pair on its right and XND1 above the pair
    ms2 = mos_row(d, x0, snap(y0 + CLEAR + 0.13), "nfet_01v8_lvt", 4, 2, ["VSS", "SENSE", "VSS"],
                  [("GATE", "top", None)] * 2, strap_nets=[])
    x_switch = snap(ms2.x2 + 2.0)
    y_switch = snap(y0 + CLEAR + 0.58)
    ms4 = mos_row(d, x_switch, y_switch, "nfet_01v8", 1, 0.5, ["GATE", "SM"], [("EN", "bottom", None)],
                  strap_nets=[])
    ms3 = mos_row(d, snap(ms4.strip_x[1] - SD / 2), y_switch, "nfet_01v8", 1, 1, ["SM", "VBP"],
                  [("SENSE", "top", None)], strap_nets=[])
    nd1 = mos_row(d, x_switch, y_pull_down, "nfet_01v8", 0.42, 6, ["GATE", "VSS"], [("ENB", "top", None)],
                  strap_nets=[])
    n_ring = tap_ring(d, ms2.x1 - RING_GAP, min(ms2.bottom, ms4.bottom) - RING_GAP,
                      max(ms3.x2, nd1.x2) + RING_GAP, max(ms2.top, nd1.top) + RING_GAP, "p")

    # tie XND1's source to the ring
    d.box("met1", nd1.strip_x[1] - 0.13, nd1.y1, n_ring[2] - TAP, nd1.y2)

    # draw MS1 in its n-well, its source tied to the ring
    y_ms1 = snap(well_top - 0.18 - CLEAR - 0.58 - 0.42)
    ms1 = mos_row(d, x0, y_ms1, "pfet_01v8", 0.42, 20, ["SENSE", "VDD"], [("VSS", "top", None)], strap_nets=[])
    p_ring = tap_ring(d, ms1.x1 - RING_GAP, ms1.bottom - RING_GAP, ms1.x2 + RING_GAP, ms1.top + RING_GAP, "n")
    d.box("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)
    d.box("met1", ms1.strip_x[1] - 0.13, ms1.y1, p_ring[2] - TAP, ms1.y2)
    return {"MS1": ms1, "MS2": ms2, "MS3": ms3, "MS4": ms4, "XND1": nd1}, n_ring, p_ring


def power_down(d, x_n, x_p, y0):
    """EN inverter and the short power-down switches: NMOS column in a p-tap ring, PMOS column in an n-well.

    Every switch has its source on the ring's side and its drain on the far side. Returns the
    rows by instance name and both rings."""
    rows = {}
    for name, y, width, drain, gate in (("XNI", 0.0, 0.65, "ENB", "EN"), ("XND2", 1.9, 0.42, "VBN", "ENB"),
                                        ("XND3", 3.95, 0.42, "VBNC", "ENB")):
        rows[name] = mos_row(d, x_n, snap(y0 + y), "nfet_01v8", width, 0.15, ["VSS", drain], [(gate, "top", None)],
                             strap_nets=[])
    for name, y, width, drain, gate in (("XPI", 0.0, 1.3, "ENB", "EN"), ("XPD1", 2.4, 1.0, "VBP", "EN"),
                                        ("XPD2", 4.5, 1.0, "VBPF", "EN"), ("XPD3", 6.6, 0.42, "VBPC", "EN")):
        rows[name] = mos_row(d, x_p, snap(y0 + y), "pfet_01v8", width, 0.15, [drain, "VDD"], [(gate, "top", None)],
                             strap_nets=[])
    for row in rows.values():
        widen_bar(d, row, "top")
    n_rows = [rows[name] for name in ("XNI", "XND2", "XND3")]
    p_rows = [rows[name] for name in ("XPI", "XPD1", "XPD2", "XPD3")]
    n_ring = tap_ring(d, x_n - RING_GAP, n_rows[0].bottom - RING_GAP, n_rows[0].x2 + RING_GAP,
                      p_rows[-1].top + RING_GAP, "p")
    p_ring = tap_ring(d, x_p - RING_GAP, p_rows[0].bottom - RING_GAP, p_rows[0].x2 + RING_GAP,
                      p_rows[-1].top + RING_GAP, "n")
    d.box("nwell", p_ring[0] - 0.18, p_ring[1] - 0.18, p_ring[2] + 0.18, p_ring[3] + 0.18)

    # tie the sources to their rings
    for row in n_rows:
        d.box("met1", n_ring[0] + TAP, row.y1, row.strip_x[0] + 0.13, row.y2)
    for row in p_rows:
        d.box("met1", row.strip_x[1] - 0.13, row.y1, p_ring[2] - TAP, row.y2)
    return rows, n_ring, p_ring


def draw():
    d = Drawing("refbuf_bias")
    y_band = 3.3

    # draw R1 as three segments in series with a dummy strip at each end, under MN2's left half
    r1_top = snap(y_band + CLEAR + 2 * 2.08 + R1_SEGMENT)
    xs, top_head, bottom_head = resistor_column(d, 2.0, r1_top, R1_SEGMENT, 5, width=R1_WIDTH)
    r1_ring = tap_ring(d, xs[0] - RING_GAP, bottom_head[0] - RING_GAP, xs[-1] + R1_WIDTH + RING_GAP,
                       r1_top + RING_GAP, "p")
    d.box("psdm", r1_ring[0] - 0.125, r1_ring[1] - 0.125, r1_ring[2] + 0.125, r1_ring[3] + 0.125)

    # join the segments RTOP down, up and down to VSS; both heads of each dummy on the ring
    d.box("li", xs[1], bottom_head[0], xs[2] + R1_WIDTH, bottom_head[1])
    d.box("li", xs[2], top_head[0], xs[3] + R1_WIDTH, top_head[1])
    d.box("li", xs[3], bottom_head[0], r1_ring[2], bottom_head[1])
    d.box("li", xs[4], top_head[0], r1_ring[2], top_head[1])
    for head in (top_head, bottom_head):
        d.box("li", r1_ring[0], head[0], xs[0] + R1_WIDTH, head[1])

    # place the constant-gm core row in its p-tap ring, the VBN and VBNC diodes at its right end
    y_core = snap(r1_ring[3] + 1.0 + CLEAR + 0.58)
    left, middle, right, levels = core_row(d, 1.5, y_core)
    x_diodes = snap(right.x2 + GAP)
    mn3 = mos_row(d, x_diodes, y_core, "nfet_01v8", 2, 2, ["VBN", "VSS"], [("VBN", "top", "left")], strap_nets=[])
    mn6 = mos_row(d, x_diodes, snap(y_core + 3.6), "nfet_01v8", 1, 4, ["VBNC", "VSS"], [("VBNC", "top", "left")],
                  strap_nets=[])
    core_ring = tap_ring(d, left.x1 - RING_GAP, left.bottom - RING_GAP, mn6.x2 + RING_GAP, left.top + RING_GAP, "p")
    d.box("met1", r1_ring[0], r1_ring[3], r1_ring[0] + TAP, core_ring[1])

    # place the VBP units above the middle, MP1's drain over MN1's
    y_units = snap(core_ring[3] + 3.0)
    x_gate = middle.strip_x[4]
    main, single = unit_row(d, snap(x_gate - PITCH - SD / 2), y_units)

    # place the VBPF diode left of the units, its drain over MN4's, and the VBPC diode right of them
    mp4 = mos_row(d, snap(main.x1 - GAP - 3 - 2 * SD), y_units, "pfet_01v8", 4.5, 3, ["VDD", "VBPF"],
                  [("VBPF", "bottom", "right")], strap_nets=[])
    mp5 = mos_row(d, snap(single.x2 + GAP), y_units, "pfet_01v8_lvt", 0.5, 1.6, ["VBPC", "VDD"],
                  [("VBPC", "bottom", "left")], strap_nets=[])
    unit_ring = tap_ring(d, mp4.x1 - RING_GAP, main.bottom - RING_GAP, mp5.x2 + RING_GAP, main.top + RING_GAP,
                         "n")
    d.box("nwell", unit_ring[0] - 0.18, unit_ring[1] - 0.18, unit_ring[2] + 0.18, unit_ring[3] + 0.18)

    # place the power-down block at the right edge, below the channel
    x_channel = snap(core_ring[2] + 1.0)
    x_p = snap(x_channel - 2.1)
    x_n = snap(x_p - 4.2)
    rows, pd_n_ring, pd_p_ring = power_down(d, x_n, x_p, snap(y_band + CLEAR + 0.13))

    # place the start-up right of R1, its n-well clear of the core ring, XND1 level with XND3
    start, su_ring, ms1_ring = start_up(d, snap(r1_ring[2] + 1.0 + CLEAR), y_band, snap(core_ring[1] - 1.3),
                                        rows["XND3"].y1)
    ms1, ms2, ms3, ms4, nd1 = (start[name] for name in ("MS1", "MS2", "MS3", "MS4", "XND1"))
    channel = {net: snap(x_channel + 0.6 * index) for index, net in enumerate(["VBP", "VBPF", "VBPC", "VBNC", "VBN"])}
    x_spine = snap(channel["VBN"] + 0.9)
    x_edge = snap(x_spine + 0.6)
    joints = {net: [] for net in channel}
    reach = {net: [] for net in channel}

    # run RTOP across the middle and down to the first segment's top head
    d.box("met2", left.strap_x["RTOP"][1], levels["RTOP"] - 0.15, right.strap_x["RTOP"][0], levels["RTOP"] + 0.15)
    x_rtop = snap(xs[1] + R1_WIDTH / 2)
    y_head = snap(sum(top_head) / 2)
    stack(d, x_rtop, y_head, top="met2", bottom="li", width=0.6, height=0.6)
    d.box("met2", x_rtop - 0.15, y_head, x_rtop + 0.15, levels["RTOP"])

    # run VBP across the middle and out to the edge
    d.box("met2", left.strap_x["VBP"][1], levels["VBP"] - 0.15, x_edge, levels["VBP"] + 0.15)
    joints["VBP"].append(levels["VBP"])

    # tie the middle's sources to the ring and MN1 to its gate bar, run VBPF and VBPC out on their tracks
    for index in (0, 1, 3, 5, 7, 8):
        strip_run(d, middle.strip_x[index], middle.y2, core_ring[3] - TAP)
    x_vbpf, x_vbpc = middle.strip_x[2], middle.strip_x[6]
    strip_run(d, x_gate, middle.y1, middle.bottom + 0.33)
    for net, x in (("VBPF", x_vbpf), ("VBPC", x_vbpc)):
        strip_via(d, x, levels[net])
        d.box("met2", x - 0.16, levels[net] - 0.15, x_edge, levels[net] + 0.15)
        joints[net].append(levels[net])

    # lift VBPF and GATE from the top of their strips to MP4 and MP1
    y_lift = snap(middle.y2 + 0.45)
    for x, row in ((x_vbpf, mp4), (x_gate, main)):
        strip_run(d, x, middle.y2, y_lift + 0.16)
        strip_via(d, x, y_lift)
        strip_via(d, x, row.y1 + 0.4)
        riser(d, x, y_lift, row.y1 + 0.4)

    # take VBP up to the units' gate bar, and down in metal 3 to MS3's drain
    x_vbp = ms3.strip_x[1]
    gate = bar(main, "VBP")
    d.box("met2", x_vbp - 0.15, levels["VBP"], x_vbp + 0.15, gate["y2"])
    d.via(x_vbp - 0.2, gate["y1"], x_vbp + 0.2, gate["y2"], "met1", "met2")
    stack(d, x_vbp, levels["VBP"], top="met3", bottom="met2")
    y_ms3 = snap((ms3.y1 + ms3.y2) / 2)
    stack(d, x_vbp, y_ms3)
    d.box("met3", x_vbp - 0.15, y_ms3, x_vbp + 0.15, levels["VBP"])

    # tie the units' sources to the ring and MP2 to its bar, run VBN, VBNC and VBPC out to the channel
    for row, indices in ((main, (2, 4)), (single, (2, 3)), (mp4, (0,)), (mp5, (1,))):
        for index in indices:
            strip_run(d, row.strip_x[index], row.y2, unit_ring[3] - TAP)
    strip_run(d, main.strip_x[3], main.y1, gate["y2"])
    for net, x, y in (("VBN", main.strip_x[5], main.y1 + 3.4), ("VBNC", single.strip_x[1], main.y1 + 4.2),
                      ("VBPC", mp5.strip_x[0], mp5.y1 + 0.25)):
        y = snap(y)
        strip_via(d, x, y)
        d.box("met2", x - 0.16, y - 0.15, channel[net] + 0.2, y + 0.15)
        joints[net].append(y)

    # run the VBN and VBNC diodes out to the channel, their sources down to the ring
    for net, row in (("VBN", mn3), ("VBNC", mn6)):
        y = snap((row.y1 + row.y2) / 2)
        strip_via(d, row.strip_x[0], y)
        d.box("met2", row.strip_x[0] - 0.16, y - 0.15, channel[net] + 0.2, y + 0.15)
        joints[net].append(y)
        strip_run(d, row.strip_x[1], row.y1, core_ring[1] + TAP)

    # take GATE down in metal 3 to XND1's drain, MS4's source and MS2's gate bar
    x_gs = ms4.strip_x[0]
    core_gate = bar(middle, "GATE")
    y_bar = snap((core_gate["y1"] + core_gate["y2"]) / 2)
    stack(d, x_gs, y_bar)
    stack(d, x_gs, snap((nd1.y1 + nd1.y2) / 2))
    stack(d, x_gs, y_ms3)
    d.box("met3", x_gs - 0.15, y_ms3, x_gs + 0.15, y_bar)
    gate = bar(ms2, "GATE")
    y_gate = snap((gate["y1"] + gate["y2"]) / 2)
    stack(d, gate["x2"] - 0.3, y_gate)
    d.box("met3", gate["x2"] - 0.5, y_gate - 0.15, x_gs + 0.15, y_gate + 0.15)

    # tie MS2's sources to VSS, run SENSE from MS1 to MS2 and MS3 between the two rings
    for index in (0, 2):
        strip_run(d, ms2.strip_x[index], ms2.y1, su_ring[1] + TAP)
    y_sense = snap((su_ring[3] + ms1_ring[1]) / 2)
    gate = bar(ms3, "SENSE")
    x_sense = snap((gate["x1"] + gate["x2"]) / 2)
    d.box("met2", ms1.strip_x[0] - 0.15, y_sense - 0.15, x_sense + 0.15, y_sense + 0.15)
    y_ms1 = snap((ms1.y1 + ms1.y2) / 2)
    strip_via(d, ms1.strip_x[0], y_ms1)
    riser(d, ms1.strip_x[0], y_sense, y_ms1)
    y_ms2 = snap((ms2.y1 + ms2.y2) / 2)
    strip_via(d, ms2.strip_x[1], y_ms2)
    riser(d, ms2.strip_x[1], y_ms2, y_sense)
    d.via(x_sense - 0.2, gate["y1"], x_sense + 0.2, gate["y2"], "met1", "met2")
    d.box("met2", x_sense - 0.15, gate["y1"], x_sense + 0.15, y_sense)

    # tie MS1's gate up to the core ring, feed its n-well ring from the VDD spine in metal 4
    gate = bar(ms1, "VSS")
    x_tie = snap(gate["x1"] + 0.5)
    d.via(x_tie - 0.2, gate["y1"], x_tie + 0.2, gate["y2"], "met1", "met2")
    ring_via(d, core_ring, "bottom", x_tie, "met2", length=0.4)
    d.box("met2", x_tie - 0.15, gate["y1"], x_tie + 0.15, core_ring[1] + TAP)
    y_well = snap(ms1_ring[1] + 0.55)
    ring_via(d, ms1_ring, "right", y_well, "met4", length=0.6)
    d.box("met4", ms1_ring[2] - 0.4, y_well - 0.3, x_spine + 0.3, y_well + 0.3)
    d.via(x_spine - 0.3, y_well - 0.3, x_spine + 0.3, y_well + 0.3, "met3", "met4")

    # run the power-down drains to the channel, VBP, VBPF and VBPC in metal 2, VBN and VBNC in metal 3
    for name, net in (("XPD1", "VBP"), ("XPD2", "VBPF"), ("XPD3", "VBPC")):
        row = rows[name]
        y = snap((row.y1 + row.y2) / 2)
        strip_via(d, row.strip_x[0], y)
        d.box("met2", row.strip_x[0] - 0.16, y - 0.15, channel[net] + 0.2, y + 0.15)
        joints[net].append(y)
    for name, net in (("XND2", "VBN"), ("XND3", "VBNC")):
        row = rows[name]
        y = snap((row.y1 + row.y2) / 2)
        x_jog = snap(row.x2 + 0.4)
        strip_via(d, row.strip_x[1], y)
        d.box("met2", row.strip_x[1] - 0.16, y - 0.15, x_jog + 0.2, y + 0.15)
        stack(d, x_jog, y, bottom="met2")
        stack(d, channel[net], y)
        d.box("met3", x_jog, y - 0.15, channel[net], y + 0.15)
        reach[net].append(y)

    # join the inverter's output, draw the EN and ENB tracks between the columns
    ni, pi = rows["XNI"], rows["XPI"]
    y_enb = snap((ni.y1 + ni.y2) / 2)
    strip_via(d, ni.strip_x[1], y_enb)
    strip_via(d, pi.strip_x[0], y_enb)
    d.box("met2", ni.strip_x[1] - 0.16, y_enb - 0.15, pi.strip_x[0] + 0.16, y_enb + 0.15)
    x_en, x_enb = snap(x_n + 2.0), snap(x_n + 2.6)
    gate_ys = {"EN": [], "ENB": [y_enb]}
    for name, row in rows.items():
        item = row.bars[0]
        x_track = x_en if item["net"] == "EN" else x_enb
        d.via(item["x1"], item["y1"], item["x2"], item["y2"], "met1", "met2")
        d.box("met2", min(item["x1"], x_track - 0.2), item["y1"], max(item["x2"], x_track + 0.2), item["y2"])
        gate_ys[item["net"]].append(snap((item["y1"] + item["y2"]) / 2))
    y_port = snap(ni.y1 - 0.3)
    gate_ys["EN"].append(y_port)
    for net, x in (("EN", x_en), ("ENB", x_enb)):
        track(d, x, min(gate_ys[net]), max(gate_ys[net]))
        for y in gate_ys[net]:
            track_via(d, x, y)
    d.box("met2", x_en - 0.15, 0.0, x_en + 0.15, y_port)

    # run EN from the port stub left to MS4's gate, ENB from XND3's gate bar left to XND1's
    gate = bar(ms4, "EN")
    d.via(gate["x1"], gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    d.box("met2", gate["x1"], y_port - 0.15, gate["x2"], gate["y2"])
    d.box("met2", gate["x1"], y_port - 0.15, x_en, y_port + 0.15)
    gate, target = bar(nd1, "ENB"), bar(rows["XND3"], "ENB")
    d.via(gate["x2"] - 0.4, gate["y1"], gate["x2"], gate["y2"], "met1", "met2")
    d.box("met2", gate["x2"] - 0.4, target["y1"], target["x1"], target["y2"])

    # draw the channel tracks, the port stubs of VBNC and VBN below VBPC's
    ports = {net: ("met2", x_edge - 0.2, levels[net]) for net in ("VBP", "VBPF", "VBPC")}
    for net, y in (("VBNC", snap(levels["RTOP"] - 0.2)), ("VBN", snap(core_ring[1] + 0.5))):
        d.box("met2", channel[net] - 0.2, y - 0.15, x_edge, y + 0.15)
        joints[net].append(y)
        ports[net] = ("met2", x_edge - 0.2, y)
    for net, x in channel.items():
        ys = joints[net] + reach[net]
        track(d, x, min(ys), max(ys))
        for y in joints[net]:
            track_via(d, x, y)

    # draw the VSS rail in metal 3 along the bottom, each ring's bottom side on it
    d.box("met3", 0.0, 0.0, x_edge, 2.0)
    for ring in (r1_ring, su_ring, pd_n_ring):
        middle_x = snap((ring[0] + ring[2]) / 2)
        ring_via(d, ring, "bottom", middle_x, "met3", length=1.0)
        d.box("met3", middle_x - 0.5, 1.0, middle_x + 0.5, ring[1] + 0.4)
    ports["VSS"] = ("met3", 0.2, 1.0)

    # draw the VDD rail in metal 3 along the top, a spine down the right edge to the power-down PMOS
    y_top = snap(unit_ring[3] + 0.5)
    d.box("met3", 0.0, y_top, x_edge, y_top + 2.0)
    for x in (unit_ring[0] + 2.0, (unit_ring[0] + unit_ring[2]) / 2, unit_ring[2] - 2.0):
        x = snap(x)
        ring_via(d, unit_ring, "top", x, "met3", length=1.0)
        d.box("met3", x - 0.5, unit_ring[3] - 0.4, x + 0.5, y_top)
    d.box("met3", x_spine - 0.3, pd_p_ring[1] + 1.0, x_spine + 0.3, y_top)
    y_feed = snap(pd_p_ring[1] + 1.3)
    ring_via(d, pd_p_ring, "right", y_feed, "met3", length=0.6)
    d.box("met3", pd_p_ring[2] - 0.4, y_feed - 0.3, x_spine + 0.3, y_feed + 0.3)
    ports["VDD"] = ("met3", 0.2, y_top + 1.0)
    ports["EN"] = ("met2", x_en, 0.2)

    # label the ports at the cell's edge
    for net, (layer, x, y) in ports.items():
        d.label(layer, net, x, y)
    return d


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bias.py OUTPUT.gds")
    drawing = draw()
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawing.write(sys.argv[1])
    print(f"layout/bias.py: wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
