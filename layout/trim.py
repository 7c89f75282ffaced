"""Offset-trim DAC of refbuf_core, drawn into the core's flat cell by layout/core.py."""

from parts import (BAR, BAR_GAP, ENDCAP, RING_GAP, SD, TAP, bar, mim, mos_row, resistor_column, ring_via, snap,
                   stack, strap_to, strip_run, strip_via, tap_ring, track, track_via, widen_bar)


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
