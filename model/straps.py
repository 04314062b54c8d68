"""Series resistance of the sst_driver's straps from the resistor networks of its nets."""

import argparse
import math
import os
import sys

import numpy as np


class NetworkError(Exception):
    pass


def read_network(path):
    """Ports (nodes held at 0 V), loads (node: share of the current) and resistors of one net."""
    if not os.path.isfile(path):
        raise NetworkError(f"{path} not found")
    ports = set()
    loads = {}
    resistors = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if fields[0] == "port" and len(fields) == 2:
                    ports.add(int(fields[1]))
                elif fields[0] == "load" and len(fields) == 3:
                    node = int(fields[1])
                    loads[node] = loads.get(node, 0.0) + float(fields[2])
                elif fields[0] == "res" and len(fields) == 4:
                    resistors.append((int(fields[1]), int(fields[2]), float(fields[3])))
                else:
                    raise ValueError(line.strip())
            except ValueError:
                raise NetworkError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if not ports:
        raise NetworkError(f"{path}: no port")
    if not loads:
        raise NetworkError(f"{path}: no load")
    if not resistors:
        raise NetworkError(f"{path}: no resistor")
    return ports, loads, resistors


def strap_resistance(ports, loads, resistors):
    """Dissipated power over the current squared, with the loads drawing their shares of 1 A.

    For loads that draw equal shares this is the mean drop from the ports to the loads per ampere.
    """
    total = sum(loads.values())
    if not math.isclose(total, 1.0, rel_tol=1e-6) or min(loads.values()) <= 0.0:
        raise NetworkError(f"load shares sum to {total}, or one is not positive")
    # Nodes joined by a short are merged first, so that the matrix stays well conditioned.
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohm in resistors:
        if not ohm >= 0.0 or not math.isfinite(ohm):
            raise NetworkError(f"resistor {a}-{b} of {ohm} ohm")
        root(a)
        root(b)
        if ohm == 0.0:
            parent[root(a)] = root(b)
    for node in list(loads) + list(ports):
        root(node)
    grounded = {root(node) for node in ports}

    # Every loaded node must reach a port.
    neighbours = {}
    for a, b, ohm in resistors:
        if ohm > 0.0 and root(a) != root(b):
            neighbours.setdefault(root(a), set()).add(root(b))
            neighbours.setdefault(root(b), set()).add(root(a))
    reached = set(grounded)
    frontier = list(grounded)
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for node in loads:
        if root(node) not in reached:
            raise NetworkError(f"load node {node} has no path to a port")

    free = sorted(node for node in reached if node not in grounded)
    index = {node: position for position, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    for a, b, ohm in resistors:
        a, b = root(a), root(b)
        if ohm == 0.0 or a == b or a not in reached:
            continue
        siemens = 1.0 / ohm
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += siemens
                if other in index:
                    conductance[index[node], index[other]] -= siemens
    current = np.zeros(len(free))
    for node, share in loads.items():
        if root(node) in index:
            current[index[root(node)]] += share
    solved = np.linalg.solve(conductance, current) if free else np.zeros(0)
    voltage = {node: solved[position] for node, position in index.items()}
    voltage.update({node: 0.0 for node in grounded})
    return float(sum(share * voltage[root(node)] for node, share in loads.items()))


def half_resistance(folder, half):
    parts = {}
    for side in ("supply", "pad"):
        parts[side] = strap_resistance(*read_network(os.path.join(folder, f"{half}_{side}.net")))
    return parts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="networks written by layout/sst_driver_straps.py")
    args = parser.parse_args()
    try:
        for half in ("pu", "pd"):
            parts = half_resistance(args.folder, half)
            print(f"strap_{half}_supply_ohm = {parts['supply']:.4f}")
            print(f"strap_{half}_pad_ohm = {parts['pad']:.4f}")
            print(f"strap_{half}_ohm = {parts['supply'] + parts['pad']:.4f}")
    except (NetworkError, np.linalg.LinAlgError) as error:
        sys.exit(f"model.straps: {error}")


if __name__ == "__main__":
    main()
