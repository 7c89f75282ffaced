#!/usr/bin/env python3
"""refbuf netlist reading"""

from command import BenchError


def join_lines(text):
    """Cards of a SPICE netlist with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise BenchError(f"continuation with nothing to continue: {line}")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def subcircuits(text):
    """Ports and device cards of every subcircuit, by lower-case name."""
    cells, current = {}, None
    for card in join_lines(text):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {fields[1]} inside {current}")
            if len(fields) < 2 or any("=" in field for field in fields[2:]):
                raise BenchError(f"unreadable subcircuit line: {card}")
            current = fields[1].lower()
            cells[current] = (fields[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(fields)
    return cells


def device_nodes(fields):
    """How many of a device card's fields after its name are nodes."""
    kind = fields[0][0].lower()
    if kind == "x":
        names = [index for index, field in enumerate(fields) if "=" not in field]
        return names[-1] - 1
    counts = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}
    if kind not in counts or len(fields) <= counts[kind]:
        raise BenchError(f"cannot read the nodes of: {' '.join(fields)}")
    return counts[kind]


def flatten(cells, name, nets, path=(), depth=0, separator="_"):
    """Device cards of one subcircuit with every instance of another written out.

    Inner nets and devices take the instance path, joined by '_' as the extracted netlist names its
    labelled nets (xnuller_vz), so a schematic and an extraction read alike, or by '.' as ngspice
    names the nets of a deck (xdut.xcore.x1)."""
    if depth > 20:
        raise BenchError(f"subcircuits nested too deep at {'.'.join(path)}")
    ports, body = cells[name]
    if len(ports) != len(nets):
        raise BenchError(f"{name} has {len(ports)} ports, its instance {'.'.join(path)} has {len(nets)} nodes")
    mapping = {port.lower(): net for port, net in zip(ports, nets)}

    def rename(net):
        low = net.lower()
        if low in mapping:
            return mapping[low]
        if low in ("0", "gnd") or not path:
            return low
        return separator.join(path + (low,))

    cards = []
    for fields in body:
        if fields[0].startswith("."):
            raise BenchError(f"{name}: cannot flatten the control line {' '.join(fields)}")
        count = device_nodes(fields)
        nodes = [rename(net) for net in fields[1:count + 1]]
        rest = fields[count + 1:]
        child = rest[0].lower() if fields[0][0].lower() == "x" else None
        if child in cells:
            cards += flatten(cells, child, nodes, path + (fields[0].lower(),), depth + 1, separator)
        else:
            device = separator.join((fields[0],) + path)
            cards.append([device, *nodes, *rest])
    return cards
