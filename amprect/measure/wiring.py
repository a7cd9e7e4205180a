"""Wire resistance of an extracted netlist, seen from each net's named node."""

import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from .waveform import MeasureError

# terminal names of the kit devices, in their order on the instance line
PINS = {
    "nfet": ("sd", "g", "sd", "b"),
    "pfet": ("sd", "g", "sd", "b"),
    "cap_mim": ("top", "bottom"),
}
VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def kind(model):
    for name in PINS:
        if name in model:
            return name
    return None


def read_netlist(path):
    """Wire resistors and device terminals of the first subcircuit of an extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None

    resistors, terminals, inside = [], defaultdict(list), False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            break
        if not inside or head.startswith("."):
            continue
        if head.startswith("r"):
            if len(words) != 4 or not VALUE.match(words[3]):
                raise MeasureError(f"{path}: line {number} is no resistor of two nodes and a value: {line.strip()!r}")
            ohms = float(words[3])
            if not ohms > 0:
                raise MeasureError(f"{path}: line {number} has a resistor of {ohms:g} Ohm")
            resistors.append((words[1], words[2], ohms))
        elif head.startswith("c"):
            continue
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            device = kind(model)
            if device is None:
                raise MeasureError(f"{path}: line {number} instantiates {model}, which is no MOS or MiM")
            if len(nodes) != len(PINS[device]):
                raise MeasureError(f"{path}: line {number} gives {model} {len(nodes)} nodes")
            for node, pin in zip(nodes, PINS[device]):
                terminals[node].append((words[0], f"{device}.{pin}"))
        else:
            raise MeasureError(f"{path}: line {number} is no wire resistor, wire capacitor or device: {line.strip()!r}")
    if not inside:
        raise MeasureError(f"{path}: no subcircuit")
    return resistors, dict(terminals)


def pieces(net, nodes):
    """The nodes of one net: its named node and the pieces that the extraction named after it."""
    lower = net.lower()
    return sorted(node for node in nodes if node.lower() == lower or node.lower().startswith(lower + "__"))


def effective(resistors, source, sinks):
    """Effective resistance from source to each sink through the resistor network, in Ohm."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | {source} | set(sinks))
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        if i == j:
            continue
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    # ground the source and find what it reaches
    reached, frontier = {index[source]}, [index[source]]
    while frontier:
        node = frontier.pop()
        for other in np.flatnonzero(conductance[node]):
            if other not in reached:
                reached.add(int(other))
                frontier.append(int(other))
    unreached = [sink for sink in sinks if index[sink] not in reached]
    if unreached:
        raise MeasureError(f"no wire joins {source} to {', '.join(unreached)}")

    kept = sorted(reached - {index[source]})
    results = {}
    if kept:
        reduced = conductance[np.ix_(kept, kept)]
        position = {node: number for number, node in enumerate(kept)}
        for sink in sinks:
            if index[sink] == index[source]:
                results[sink] = 0.0
                continue
            injection = np.zeros(len(kept))
            injection[position[index[sink]]] = 1.0
            results[sink] = float(np.linalg.solve(reduced, injection)[position[index[sink]]])
    else:
        results = {sink: 0.0 for sink in sinks}
    return results


def net_resistance(resistors, terminals, net, reference=None):
    """Effective resistance to each device terminal on a net, from its named node or, given a pin kind
    such as cap_mim.top, from every terminal of that kind joined."""
    nodes = {node for a, b, _ in resistors for node in (a, b)} | set(terminals)
    members = pieces(net, nodes)
    named = [node for node in members if node.lower() == net.lower()]
    if not named:
        raise MeasureError(f"no node is named {net}")
    sinks = [node for node in members if node in terminals]
    if not sinks:
        raise MeasureError(f"no device terminal lies on {net}")
    wires = [(a, b, ohms) for a, b, ohms in resistors if a in members and b in members]
    source = named[0]
    if reference is not None:
        joined = {node for node in sinks if any(pin == reference for _, pin in terminals[node])}
        if not joined:
            raise MeasureError(f"no {reference} terminal lies on {net}")
        source = "<" + reference + ">"
        wires = [(source if a in joined else a, source if b in joined else b, ohms) for a, b, ohms in wires]
        sinks = [node for node in sinks if node not in joined]
    ohms = effective(wires, source, sinks)
    return [(device, pin, ohms[node]) for node in sinks for device, pin in terminals[node]]


def summary(rows):
    """Per pin kind: count, least and greatest resistance, and the device at the greatest."""
    kinds = defaultdict(list)
    for device, pin, ohms in rows:
        kinds[pin].append((ohms, device))
    return {pin: (len(values), min(values)[0], max(values)[0], max(values)[1]) for pin, values in sorted(kinds.items())}
