#!/usr/bin/env python3
"""Operating-point table of refbuf at every corner, written to doc/operating_point.rst"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff", "refbuf.sim.optable", "spec", "optable")
INPUTS = ("1.1", "1.2", "1.3")
OUTPUT = os.path.join(ROOT, "doc", "operating_point.rst")


NETLIST = os.path.join(ROOT, "build", "signoff", "refbuf.sim.optable", "netlists", "refbuf_core.spice")
PARAMETERS = ("id", "gm", "gds", "vds", "vdsat", "vgs", "vth")


def net(name):
    return name.lower().replace("xstage1_", "").replace("xnuller_", "")


# every net of the amplifier's 17 devices, without the hierarchy prefixes; the tail's four
# soft-start units sit on VBNS
AMPLIFIER_NETS = {"vdd", "vss", "inp", "inn", "out", "vbp", "vbpf", "vbpc", "vbn", "vbns", "vbnc",
                  "x1", "z", "fa", "fb", "tail", "md", "ms", "xs", "vz", "va"}


def role(drain, gate, source, model):
    """The schematic device that an extracted finger belongs to, or None for a dummy or a trim device"""
    ends = {drain, source}
    kind = model.replace("sky130_fd_pr__", "")
    if drain == gate == source:
        return None
    # a MOS capacitor to a rail, such as the one on VZ, is no device of the amplifier
    if drain == source and drain in ("vdd", "vss"):
        return None
    # The trim DAC shares some nets with the amplifier (VBN, INP, FA, FB), but every one of its
    # devices also has a net of its own.
    if not {drain, gate, source} <= AMPLIFIER_NETS:
        return None
    rules = [
        ("xm1", "nfet_01v8_lvt", "inn", None), ("xm2", "nfet_01v8_lvt", "inp", None),
        ("xm8", "nfet_01v8_lvt", "x1", None), ("xm13", "nfet_01v8_lvt", "va", None),
        ("xm12", "nfet_01v8_lvt", "vz", "vz"), ("xmz", "nfet_01v8_lvt", "vz", "x1"),
        ("xm5", "nfet_01v8", "vbn", None), ("xm5", "nfet_01v8", "vbns", None),
        ("xm6", "nfet_01v8", "md", "ms"), ("xm7", "nfet_01v8", "md", "xs"),
        ("xm6c", "nfet_01v8", "vbnc", "md"), ("xm7c", "nfet_01v8", "vbnc", "x1"),
        ("xm3", "pfet_01v8", "vbpf", "fa"), ("xm4", "pfet_01v8", "vbpf", "fb"),
        ("xm9", "pfet_01v8", "vbp", "out"), ("xm11", "pfet_01v8", "vbp", "vz"),
        ("xm3c", "pfet_01v8_lvt", "vbpc", "md"), ("xm4c", "pfet_01v8_lvt", "vbpc", "x1"),
    ]
    for name, device, gate_net, end_net in rules:
        if kind == device and gate == gate_net and (end_net is None or end_net in ends):
            return name
    raise SystemExit(f"optable: no schematic device fits the extracted finger {drain} {gate} {source} {model}")


def read_netlist():
    """Roles of the extracted core's fingers, and the wire capacitance on each net"""
    if not os.path.isfile(NETLIST):
        raise SystemExit(f"optable: {os.path.relpath(NETLIST, ROOT)} is missing")
    roles, wiring = {}, {}
    with open(NETLIST) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sky130_fd_pr__") \
                    and "fet" in fields[5]:
                roles[fields[0].lower()] = role(net(fields[1]), net(fields[2]), net(fields[3]), fields[5])
            elif fields[0].startswith("Cw"):
                for name in fields[1:3]:
                    wiring[net(name)] = wiring.get(net(name), 0.0) + float(fields[3])
    if len({name for name in roles.values() if name}) != 17:
        raise SystemExit("optable: the extracted core does not hold all 17 schematic devices")
    return roles, wiring


def read_show(path):
    """Operating points from ngspice's show command, one dictionary per instance"""
    devices, names = {}, []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] in ("BSIM4v5:", "device"):
                continue
            if fields[0] == "model":
                names = [field.split(":")[0] for field in fields[1:]]
                for name in names:
                    devices[name] = {}
            elif fields[0] in PARAMETERS:
                if len(fields) != len(names) + 1:
                    raise SystemExit(f"optable: {path}: unreadable line: {line.strip()}")
                for name, value in zip(names, fields[1:]):
                    devices[name][fields[0]] = float(value)
            else:
                raise SystemExit(f"optable: {path}: unexpected line: {line.strip()}")
    return devices


def read_run(folder, roles):
    with open(os.path.join(folder, "optable_nodes.txt")) as handle:
        names = handle.readline().split()
        last = None
        for line in handle:
            if line.strip():
                last = line.split()
    if last is None or len(last) != len(names):
        raise SystemExit(f"optable: {folder}: node table unreadable")
    nodes = {name.replace("xstage1_", "xstage1.").replace("xnuller_", "xnuller."): float(value)
             for name, value in zip(names, last)}

    # sum currents and conductances over the fingers of each schematic device
    devices = {}
    for instance, values in read_show(os.path.join(folder, "optable_devices.txt")).items():
        parts = instance.split(".")
        if parts[:2] != ["xdut", "xcore"] or len(parts) != 3:
            continue
        name = roles.get(parts[2])
        if name is None:
            continue
        if set(values) != set(PARAMETERS):
            raise SystemExit(f"optable: {folder}: {instance} lacks some operating-point values")
        device = devices.setdefault(name, {key: abs(values[key]) for key in PARAMETERS if key not in ("id", "gm", "gds")})
        for key in ("id", "gm", "gds"):
            device[key] = device.get(key, 0.0) + abs(values[key])
    if len(devices) != 17:
        raise SystemExit(f"optable: {folder}: found {len(devices)} of the 17 core devices")
    return nodes, devices


def figures(nodes, devices):
    def margin(name):
        return devices[name]["vds"] - devices[name]["vdsat"]

    # Pelgrom threshold coefficients of the kit (mV um) and the gate areas (um2)
    pair = 5.46 / (40 * 1) ** 0.5
    folding = 5.86 / (36 * 3) ** 0.5
    mirror = 3.36 / (20 * 2) ** 0.5
    gm1 = devices["xm2"]["gm"]
    gm8 = devices["xm8"]["gm"]
    rz = 1 / devices["xmz"]["gds"]
    return {
        "idd_ua": 1e6 * abs(nodes["i(vdd)"]),
        "tail_ua": 1e6 * devices["xm5"]["id"],
        "fold_ua": 1e6 * devices["xm4"]["id"],
        "cascode_ua": 1e6 * devices["xm4c"]["id"],
        "stage2_ua": 1e6 * devices["xm8"]["id"],
        "replica_ua": 1e6 * devices["xm11"]["id"],
        "gm1_us": 1e6 * gm1,
        "gm8_ms": 1e3 * gm8,
        "rz_kohm": rz / 1e3,
        "rz_gm8": rz * gm8,
        "wz_wu": 1 / (gm1 * (rz - 1 / gm8)),
        "va_x1_mv": 1e3 * (nodes["v(xdut.xcore.xnuller.va)"] - nodes["v(xdut.xcore.x1)"]),
        "x1_v": nodes["v(xdut.xcore.x1)"],
        "fold_v": nodes["v(xdut.xcore.xstage1.fb)"],
        # headroom items: drain-source voltage beyond saturation
        "m11": margin("xm11"),
        "m7": margin("xm7"),
        "m7c": margin("xm7c"),
        "m4c": margin("xm4c"),
        "m4": margin("xm4"),
        "m2": margin("xm2"),
        "m5": margin("xm5"),
        "m9": margin("xm9"),
        "out_err_mv": 1e3 * (nodes["v(vout)"] - nodes["v(vin)"]),
        # MZ stays in triode while the tail steers if VEFF,Z >= 2 ITAIL RZ
        "veff_z": devices["xm12"]["vgs"] - devices["xm12"]["vth"],
        "steer_v": 2 * devices["xm5"]["id"] * rz,
        # input-referred threshold sigma in mV, one side of each pair
        "sigma_pair": pair,
        "sigma_folding": folding * devices["xm4"]["gm"] / gm1,
        "sigma_mirror": mirror * devices["xm7"]["gm"] / gm1,
    }


def table(title, header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    return lines


def main(corners):
    results = {}
    for corner in corners:
        print(f"optable: {corner}", flush=True)
        command = ["signoff", "sim", "signoff/refbuf.toml", "optable", "--corner", corner,
                   "--at", "vin=" + ",".join(INPUTS)]
        subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
        roles, wiring = read_netlist()
        for vin in INPUTS:
            nodes, devices = read_run(os.path.join(RUNS, f"{corner}_vin_{vin}"), roles)
            results[corner, vin] = figures(nodes, devices)

    lines = ["..", "   Generated by scripts/optable.py from the bench optable (make optable); do not edit.", "",
             "Operating point", "===============", "",
             "Every figure below comes from the extracted layouts of the bias, core and test bus (capacitance",
             "only), for the core's devices, from the last point of a 15 us transient of the bench",
             "optable after a 1 us supply ramp, run by ``make optable`` with ``signoff sim signoff/refbuf.toml",
             "optable`` at each corner. The extracted fingers of each device are summed. Currents are in uA,",
             "voltages and margins in V.", ""]

    rows = []
    for corner in corners:
        value = results[corner, "1.2"]
        rows.append([corner, f"{value['idd_ua']:.0f}", f"{value['tail_ua']:.1f}", f"{value['fold_ua']:.1f}",
                     f"{value['cascode_ua']:.1f}", f"{value['stage2_ua']:.0f}", f"{value['replica_ua']:.1f}"])
    lines += table("Branch currents at VIN 1.2 V", ["Corner", "Supply", "Tail", "Folding source",
                                                   "Cascode branch", "Stage 2", "Replica"], rows)

    rows = []
    for corner in corners:
        value = results[corner, "1.2"]
        rows.append([corner, f"{value['gm1_us']:.0f}", f"{value['gm8_ms']:.2f}", f"{value['rz_kohm']:.2f}",
                     f"{value['rz_gm8']:.2f}", f"{value['wz_wu']:.2f}"])
    lines += table("Compensation at VIN 1.2 V (wz / wu = 1 / (gm1 (RZ - 1/gm8)))",
                   ["Corner", "gm1 (uS)", "gm8 (mS)", "RZ (kOhm)", "RZ gm8", "wz / wu"], rows)

    rows = []
    for corner in corners:
        low, high = results[corner, "1.1"], results[corner, "1.3"]
        rows.append([corner, f"{low['va_x1_mv']:.1f}", f"{high['va_x1_mv']:.1f}", f"{low['wz_wu']:.2f}",
                     f"{high['wz_wu']:.2f}"])
    lines += table("Replica tracking: VA - V(X1) in mV and wz / wu at VIN 1.1 and 1.3 V",
                   ["Corner", "VA - X1 at 1.1", "VA - X1 at 1.3", "wz / wu at 1.1", "wz / wu at 1.3"], rows)

    rows = []
    for corner in corners:
        value = results[corner, "1.2"]
        rows.append([corner, f"{value['veff_z']:.3f}", f"{value['steer_v']:.3f}",
                     f"{value['veff_z'] / value['steer_v']:.2f}"])
    lines += table("MZ during slewing at VIN 1.2 V: VEFF,Z (from M12, which shares its gate and well) against 2 ITAIL RZ",
                   ["Corner", "VEFF,Z (V)", "2 ITAIL RZ (V)", "Ratio"], rows)

    rows = []
    for corner in corners:
        value = results[corner, "1.2"]
        parts = [value["sigma_pair"], value["sigma_folding"], value["sigma_mirror"]]
        total = (2 * sum(part ** 2 for part in parts)) ** 0.5
        rows.append([corner] + [f"{part:.2f}" for part in parts] + [f"{total:.2f}"])
    lines += ["Offset estimate at VIN 1.2 V, in mV: the threshold sigma of one device of each matched pair, referred to",
              "the input through its gm / gm1, and the total sigma of all three pairs (an estimate from the operating",
              "point and the kit's Pelgrom coefficients, not a simulation; the mismatch run itself is the row mc_offset)", ""]
    lines += table("", ["Corner", "M1/M2", "M3/M4", "M6/M7", "Total sigma"], rows)[2:]

    items = [
        ("1, replica stack: M11 VSD - VSD,sat", "m11"),
        ("2, X1 low side: M7 VDS - VDS,sat", "m7"),
        ("2, X1 low side: M7C VDS - VDS,sat", "m7c"),
        ("2, X1 high side: M4C VSD - VSD,sat", "m4c"),
        ("3, folding source M4 VSD - VSD,sat", "m4"),
        ("3, input pair M2 VDS - VDS,sat", "m2"),
        ("3, tail M5 VDS - VDS,sat", "m5"),
        ("4, load M9 VSD - VSD,sat", "m9"),
    ]
    rows = []
    for label, key in items:
        row = [label]
        for corner in corners:
            worst = min(INPUTS, key=lambda vin: results[corner, vin][key])
            row.append(f"{results[corner, worst][key]:.3f} ({worst})")
        rows.append(row)
    lines += table("Headroom margins in V, worst over VIN (the VIN in parentheses); each must be 0.1 V or more",
                   ["Item"] + list(corners), rows)

    lines += ["Wire capacitance of the extracted core on its sensitive nets, in fF (all corners alike)", ""]
    lines += table("", ["Net", "Wiring (fF)"], [[name.upper(), f"{1e15 * wiring.get(name, 0.0):.1f}"]
                                                 for name in ("x1", "z", "fa", "fb", "md", "vz", "va", "out")])[2:]

    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines))
    print(f"optable: wrote {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
