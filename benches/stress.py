#!/usr/bin/env python3
"""refbuf voltages across every 1.8 V device through a power-down and a wake"""

import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, ROOT)
import command  # noqa: E402
from command import BenchError  # noqa: E402
from netlist import device_nodes, flatten, join_lines, subcircuits  # noqa: E402

DECK = os.path.join(ROOT, "stress.sp")
TOP = os.path.join(os.path.dirname(ROOT), "src", "refbuf.spice")
WINDOWS = ("entry", "off", "wake")
TERMINALS = ("d", "g", "s", "b")
# the kit's 1.8 V transistors; any other transistor has other ratings and stops the bench
RATED = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_")
PASSIVE = re.compile(r"sky130_fd_pr__(res_|cap_)")


# Netlist

def dut_nodes(deck_text, cell="refbuf"):
    """Instance name and nodes of the one instance of the macro in a deck."""
    found = []
    for card in join_lines(deck_text):
        fields = card.split()
        if fields[0][0].lower() != "x":
            continue
        count = device_nodes(fields)
        if fields[count + 1].lower() == cell:
            found.append((fields[0].lower(), [node.lower() for node in fields[1:count + 1]]))
    if len(found) != 1:
        raise BenchError(f"expected one instance of {cell} in the deck, found {len(found)}")
    return found[0]


def transistors(cells, instance, nodes, cell="refbuf"):
    """Every transistor under the macro's instance: name, model and its drain, gate, source and body as
    ngspice names the deck's nets."""
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell}")
    devices = []
    for card in flatten(cells, cell, nodes, (instance,), separator="."):
        count = device_nodes(card)
        model = card[count + 1].lower() if len(card) > count + 1 else ""
        if PASSIVE.match(model) or card[0][0].lower() in "rc":
            continue
        if not TRANSISTOR.match(model):
            raise BenchError(f"{card[0]}: unknown device {model or card[0]}")
        if not RATED.match(model):
            raise BenchError(f"{card[0]}: {model} is not a 1.8 V device")
        if count != 4:
            raise BenchError(f"{card[0]}: a transistor with {count} nodes")
        # flatten names a device by its own name first; ngspice's order is the path first
        parts = card[0].lower().split(".")
        devices.append({"name": ".".join(parts[1:] + parts[:1]), "model": model,
                        "nodes": dict(zip(TERMINALS, [node.lower() for node in card[1:5]]))})
    if not devices:
        raise BenchError(f"no transistor under {instance}")
    return devices


def node_pairs(devices):
    """Every pair of different nets that some device has on two of its terminals, each pair once."""
    pairs = []
    for device in devices:
        nets = sorted(set(device["nodes"].values()))
        for first in range(len(nets)):
            for second in range(first + 1, len(nets)):
                pair = (nets[first], nets[second])
                if pair not in pairs:
                    pairs.append(pair)
    return pairs


def voltage(net):
    return None if net in ("0", "gnd") else f"v({net})"


def control_lines(pairs):
    """Lines that save every net of the pairs, and lines that print each pair's largest difference in each
    window, after the transient."""
    nets = sorted({net for pair in pairs for net in pair if voltage(net)})
    saves = [f"save {' '.join(voltage(net) for net in nets[start:start + 12])}" for start in range(0, len(nets), 12)]
    measures = []
    for index, (first, second) in enumerate(pairs):
        terms = [voltage(net) for net in (first, second) if voltage(net)]
        measures.append(f"let d = abs({' - '.join(terms)})")
        for window in WINDOWS:
            measures.append(f"let m_{window} = vecmax(d * w_{window})")
        measures.append(f"echo stress {index} " + " ".join(f"$&m_{window}" for window in WINDOWS))
    return saves, measures


# Results

def read_log(path, count):
    """Largest difference of each pair in each window, and the deck's own readings, from the ngspice log."""
    maxima, readings = {}, {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] not in ("stress", "reading"):
                continue
            try:
                if fields[0] == "stress":
                    if len(fields) != 2 + len(WINDOWS):
                        raise ValueError
                    index = int(fields[1])
                    if index in maxima or not 0 <= index < count:
                        raise ValueError
                    maxima[index] = [float(field) for field in fields[2:]]
                else:
                    if len(fields) != 3:
                        raise ValueError
                    readings[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"{path}: unreadable line: {line.strip()}")
    if len(maxima) != count:
        raise BenchError(f"{path}: {len(maxima)} of {count} device voltages printed")
    return maxima, readings


def worst(devices, pairs, maxima):
    """The largest voltage between two terminals of any device in each window, with its device and terminals."""
    index = {pair: number for number, pair in enumerate(pairs)}
    found = {}
    for device in devices:
        nodes = device["nodes"]
        for one in range(len(TERMINALS)):
            for other in range(one + 1, len(TERMINALS)):
                first, second = nodes[TERMINALS[one]], nodes[TERMINALS[other]]
                if first == second:
                    continue
                values = maxima[index[tuple(sorted((first, second)))]]
                for window, value in zip(WINDOWS, values):
                    if window not in found or value > found[window][0]:
                        terminals = TERMINALS[one] + TERMINALS[other]
                        found[window] = (value, device["name"], device["model"], terminals, first, second)
    if set(found) != set(WINDOWS):
        raise BenchError("no device has two terminals on different nets")
    return found


def check_readings(readings):
    """The buffer ran before EN fell and ran again at the end, so the entry and the wake were both seen."""
    for name in ("vin_run", "vout_run", "vout_end"):
        if name not in readings:
            raise BenchError(f"the deck printed no reading {name}")
    if abs(readings["vout_run"] - readings["vin_run"]) > 0.02:
        raise BenchError(f"VOUT is {readings['vout_run']:.4f} V against VIN {readings['vin_run']:.4f} V when EN "
                         "falls, so the buffer was not running")
    if abs(readings["vout_end"] - readings["vout_run"]) > 2e-3:
        raise BenchError(f"VOUT ends at {readings['vout_end']:.4f} V against {readings['vout_run']:.4f} V before "
                         "the power-down, so the wake did not end")


# Run

def insert_lines(text, saves, measures):
    """A deck's text with the saves and the measures in place of its two marker lines."""
    for marker, lines in (("* nodes of every device\n", saves), ("* device voltages\n", measures)):
        if text.count(marker) != 1:
            raise BenchError(f"expected one line '{marker.strip()}' in the deck")
        text = text.replace(marker, "".join(line + "\n" for line in lines))
    return text


def deck_text(includes, parameters, saves, measures):
    text = command.fill(DECK, includes, [f".param {name}={value}" for name, value in parameters.items()])
    return insert_lines(text, saves, measures)


def run_parameters():
    """The trim code and EN's edge time of this run, as the row sets them, else the deck's own."""
    parameters = {}
    for name in ("trim", "en_edge"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            parameters[name] = value
    return parameters


def main():
    started = time.time()
    try:
        env = command.environment()
        cells = {}
        for path in (TOP, env["netlist"]):
            with open(path) as handle:
                found = subcircuits(handle.read())
            twice = set(found) & set(cells)
            if twice:
                raise BenchError(f"{path}: subcircuit {sorted(twice)[0]} given twice")
            cells.update(found)
        with open(DECK) as handle:
            instance, nodes = dut_nodes(handle.read())
        devices = transistors(cells, instance, nodes)
        pairs = node_pairs(devices)
        saves, measures = control_lines(pairs)
        parameters = run_parameters()
        print(f"stress: {len(devices)} transistors, {len(pairs)} pairs of nets, "
              f"{' '.join(f'{name}={value}' for name, value in parameters.items()) or 'deck defaults'}",
              file=sys.stderr)
        seconds = command.ngspice(env["dir"], "stress",
                                  deck_text([env["header"], env["netlist"]], parameters, saves, measures), 1200)
        print(f"stress: ngspice done in {seconds:.1f} s", file=sys.stderr)
        maxima, readings = read_log(os.path.join(env["dir"], "stress.log"), len(pairs))
        check_readings(readings)
        found = worst(devices, pairs, maxima)
    except (BenchError, OSError) as problem:
        print(f"stress: {problem}", file=sys.stderr)
        return 1

    for window in WINDOWS:
        value, name, model, terminals, first, second = found[window]
        print(f"stress: {window}: {value:.4f} V on {name} ({model}), "
              f"{terminals.upper()} between {first} and {second}", file=sys.stderr)
    print(f"stress: done in {time.time() - started:.1f} s", file=sys.stderr)
    print(f"vmax_v = {max(found[window][0] for window in WINDOWS):.6g}")
    for window in WINDOWS:
        print(f"{window}_v = {found[window][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
