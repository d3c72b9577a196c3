# ----------------------------------------------------------------------------
# resistance.py  lumped net resistance into a merged extraction
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict

import numpy as np

from measure.wrdata import MeasureError

NODE = re.compile(r"^(?P<net>.+)\.[tn]\d+$")
DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


# ---- netlists -------------------------------------------------------------------

def base_net(node):
    """Net of a node of Magic's resistance network (NET.t12, NET.n3 or NET)."""
    found = NODE.match(node)
    return found.group("net") if found else node


def is_transistor(line):
    fields = line.split()
    return len(fields) > 5 and "fet" in fields[5]


def parse_device(line, path):
    found = DEVICE.match(line)
    if not found:
        raise MeasureError(f"{path}: unreadable device line: {line[:80]}")
    name, drain, gate, source, body, model, rest = found.groups()
    parameters = {key.lower(): value for key, value in PARAMETER.findall(rest)}
    try:
        width = float(parameters["w"])
        length = float(parameters["l"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: device {name} has no w and l") from None
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "w": width, "l": length}


def read_network(path):
    """Fingers and resistors of an unmerged R+C extraction."""
    fingers, resistors = [], []
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        if line.startswith("X") and is_transistor(line):
            fingers.append(parse_device(line, path))
        elif line.startswith("R"):
            fields = line.split()
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: unreadable resistor line: {line[:80]}") from None
            if value <= 0:
                raise MeasureError(f"{path}: resistor {fields[0]} of {value} ohm")
            resistors.append((fields[1], fields[2], value))
    if not fingers:
        raise MeasureError(f"{path}: no transistor in the network")
    return fingers, resistors


def signature(device, drain, gate, source, body):
    return (device["model"], round(device["w"], 4), round(device["l"], 4),
            gate, body, frozenset((drain, source)))


# ---- one net --------------------------------------------------------------------

# A dense solve holds the square of the free nodes: the decoupling field's vsslo
# grid has about 25,000, which is 5 GB a copy. Larger nets are solved sparse.
DENSE_NODES = 3000


def effective(resistors, origins, sinks):
    """Resistance from the ORIGINS (held at 0 V) to SINKS {node: weight}: with a current
    shared among the sinks by weight, the weighted mean of their voltages over that
    current. With capacitances as weights it is the Elmore delay's equivalent, with
    finger widths the resistance of a path whose fingers carry equal current density."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)}
                   | set(origins) | set(sinks))
    index = {node: k for k, node in enumerate(nodes)}
    total = sum(sinks.values())
    if not origins or total <= 0:
        raise MeasureError("a net needs an origin and a sink")
    current = np.zeros(len(nodes))
    for node, weight in sinks.items():
        current[index[node]] += weight / total
    free = [index[node] for node in nodes if node not in origins]
    voltage = np.zeros(len(nodes))
    if free:
        voltage[free] = _solve(resistors, index, len(nodes), free, current[free])
    return sum(weight / total * voltage[index[node]] for node, weight in sinks.items())


def _solve(resistors, index, size, free, current):
    """Node voltages of the FREE nodes for the injected CURRENT, the others at 0 V."""
    rows = np.array([index[a] for a, _, _ in resistors] + [index[b] for _, b, _ in resistors])
    cols = np.array([index[b] for _, b, _ in resistors] + [index[a] for a, _, _ in resistors])
    values = np.array([1 / value for _, _, value in resistors] * 2)
    if len(free) <= DENSE_NODES:
        conductance = np.zeros((size, size))
        np.add.at(conductance, (rows, cols), -values)
        np.add.at(conductance, (rows, rows), values)
        try:
            return np.linalg.solve(conductance[np.ix_(free, free)], current)
        except np.linalg.LinAlgError:
            raise MeasureError("a sink has no resistive path to the origin") from None

    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import spsolve
    conductance = coo_matrix((np.concatenate([-values, values]),
                              (np.concatenate([rows, rows]), np.concatenate([cols, rows]))),
                             shape=(size, size)).tocsr()
    reduced = conductance[free][:, free].tocsc()

    # spsolve warns and returns nan on a singular matrix: a free part with no origin
    grounded = np.ones(size, dtype=bool)
    grounded[free] = False
    _, label = connected_components(conductance, directed=False)
    if not all(grounded[label == part].any() for part in set(label[free])):
        raise MeasureError("a sink has no resistive path to the origin")
    return spsolve(reduced, current)


def gate_arms(resistors, gates):
    """Magic draws a finger's gate as arms from its contacted ends to one centre node
    (R/4 for a finger fed at both ends, R/2 at one end). A distributed line's Elmore
    equivalent is R/12 and R/3, so the arms are scaled by a third or two thirds."""
    arms = defaultdict(list)
    for k, (a, b, _) in enumerate(resistors):
        for node in (a, b):
            if node in gates:
                arms[node].append(k)
    scaled = list(resistors)
    for node, found in arms.items():
        factor = {1: 2 / 3, 2: 1 / 3}.get(len(found))
        if factor is None:
            raise MeasureError(f"gate node {node} has {len(found)} resistors, not one or two arms")
        for k in found:
            a, b, value = scaled[k]
            scaled[k] = (a, b, value * factor)
    return scaled


# ---- the cell ---------------------------------------------------------------------

def lumped(network_path, nets):
    """{(signature, terminal): (ohm, fingers)} for every finger group touching NETS.
    A net driven by devices' drains or sources and read by gates has its origin at
    those drains and sources and its sinks at the gates; any other net has its origin
    at its driving point (the node named after the net) and its sinks at every
    device's terminals on it."""
    fingers, resistors = read_network(network_path)
    by_net = defaultdict(list)
    for a, b, value in resistors:
        net = base_net(a)
        if base_net(b) != net:
            raise MeasureError(f"{network_path}: resistor joins {a} and {b}")
        by_net[net].append((a, b, value))

    found = {}
    for net in nets:
        terminals = []
        for finger in fingers:
            nodes = {role: finger[role] for role in ("drain", "gate", "source", "body")}
            key = signature(finger, *(base_net(nodes[r]) for r in ("drain", "gate", "source", "body")))
            for role in ("drain", "gate", "source"):
                if base_net(nodes[role]) == net:
                    terminals.append((key, role, nodes[role], finger))
        if not terminals:
            raise MeasureError(f"{network_path}: no device terminal on net {net}")
        gates = [t for t in terminals if t[1] == "gate"]
        channels = [t for t in terminals if t[1] != "gate"]
        driven = bool(gates) and bool(channels)
        if driven:
            origins = {node for _, _, node, _ in channels}
            sinks = gates
        else:
            origins = {net}
            sinks = terminals

        network = by_net.get(net, [])
        if not network:
            raise MeasureError(f"{network_path}: net {net} has no resistor network")
        gate_nodes = {node for _, role, node, _ in sinks if role == "gate"}
        network = gate_arms(network, gate_nodes)
        groups = defaultdict(dict)
        for key, role, node, finger in sinks:
            side = "gate" if role == "gate" else "channel"
            weight = finger["w"] * finger["l"] if side == "gate" else finger["w"]
            groups[(key, side)][node] = groups[(key, side)].get(node, 0) + weight
        for (key, side), weights in groups.items():
            ohm = effective(network, origins, weights)
            found[(key, side, net)] = (ohm, len(weights), "driven" if driven else "point")
    return found


def insert(merged_path, values, out):
    """Rewrites the merged netlist with a resistor before each listed terminal. Where a
    driven net feeds one device's gates, the drivers move to NET_drive and the gates keep
    the net's name, so that benches probe the far end of the resistance."""
    with open(merged_path) as handle:
        lines = handle.read().splitlines()
    devices = {}
    for k, line in enumerate(lines):
        if line.startswith("X") and is_transistor(line):
            devices[k] = parse_device(line, merged_path)

    def key_of(device):
        return signature(device, device["drain"], device["gate"], device["source"],
                         device["body"])

    sinks = defaultdict(list)
    for k, device in devices.items():
        for role in ("drain", "gate", "source"):
            side = "gate" if role == "gate" else "channel"
            if (key_of(device), side, device[role]) in values:
                sinks[device[role]].append((k, role))
    missing = {net for _, _, net in values} - set(sinks)
    if missing:
        raise MeasureError(f"{merged_path}: no device on {', '.join(sorted(missing))}")

    tokens = {k: line.split() for k, line in enumerate(lines) if k in devices}
    position = {"drain": 1, "gate": 2, "source": 3}
    block = ["* ---- lumped resistance (measure/resistance.py, from Magic's extresist "
             "of the unmerged cell) ----"]
    added = []
    for net in sorted(sinks):
        found = sinks[net]
        drives = {values[(key_of(devices[k]), "gate" if r == "gate" else "channel", net)][2]
                  for k, r in found}
        single = len({k for k, _ in found}) == 1 and drives == {"driven"}
        if single:
            for k, device in devices.items():
                for role in ("drain", "source"):
                    if device[role] == net and (k, role) not in found:
                        tokens[k][position[role]] = f"{net}_drive"
        # A capacitor's drain and source on one net share one resistor: the value is
        # that of all its channel terminals together.
        terminals = defaultdict(list)
        for k, role in found:
            terminals[(k, "gate" if role == "gate" else "channel")].append(role)
        for (k, side), roles in terminals.items():
            device = devices[k]
            ohm, fingers, how = values[(key_of(device), side, net)]
            if single:
                near, far = f"{net}_drive", net
            else:
                near, far = net, f"{net}_{device['name'].lower()}"
                for role in roles:
                    tokens[k][position[role]] = far
            what = {"gate": "Elmore equivalent, gate arms scaled",
                    "channel": "mean over equal finger currents"}[side]
            role = " and ".join(roles)
            block.append(f"* {device['name']} {role}: {fingers} fingers, {what}, "
                         f"from the {'drivers' if how == 'driven' else 'driving point'}")
            block.append(f"R{far} {near} {far} {max(ohm, 1e-3):.4g}")
            added.append((f"R{far}", net, ohm, fingers, role, device["name"]))

    for k in tokens:
        lines[k] = " ".join(tokens[k])
    ends = max(k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends"))
    lines[ends:ends] = block
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return added


def main(argv=None):
    arguments = argparse.ArgumentParser(
        description="Writes each listed net's lumped resistance into a merged extraction.")
    arguments.add_argument("--network", required=True, help="unmerged R+C extraction")
    arguments.add_argument("--merged", required=True, help="merged C extraction, rewritten")
    arguments.add_argument("--out", help="output netlist (default: --merged in place)")
    arguments.add_argument("nets", nargs="+")
    options = arguments.parse_args(argv)
    try:
        values = lumped(options.network, options.nets)
        added = insert(options.merged, values, options.out or options.merged)
    except (MeasureError, OSError) as error:
        print(f"measure.resistance: {error}", file=sys.stderr)
        return 1
    for name, net, ohm, fingers, role, device in added:
        print(f"{name} = {ohm:.4g} ohm ({device} {role} on {net}, {fingers} fingers)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
