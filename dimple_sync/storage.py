# ============================================================================
# storage.py: storage pairs of a flat SPICE subcircuit
# ============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field

RAILS = ("VPWR", "VGND", "VPB", "VNB")


class StorageError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Flat subcircuit
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str


@dataclass
class Circuit:
    name: str
    ports: tuple[str, ...]
    devices: list[Device]
    body: list[str] = field(default_factory=list)


def read_circuit(text: str, name: str) -> Circuit:
    """One flat subcircuit of a SPICE netlist; MOS devices as X or M lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    inside, ports, devices, body = False, None, [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, tuple(word for word in words[2:] if "=" not in word)
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return Circuit(name, ports, devices, body)
        if keyword.startswith("."):
            raise StorageError(f"{name}: unexpected line inside the subcircuit: {line}")
        body.append(line)
        if keyword[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 5:
                raise StorageError(f"{name}: cannot read device line: {line}")
            model = nodes[4]
            if "fet" not in model:
                raise StorageError(f"{name}: {words[0]} is not a MOS device: {model}")
            devices.append(Device(words[0], *nodes[:4], model))
        elif keyword[0] not in "cr":
            raise StorageError(f"{name}: unexpected element: {line}")
    if ports is None:
        raise StorageError(f"no subcircuit {name} in the netlist")
    raise StorageError(f"{name}: no .ends")


# ----------------------------------------------------------------------------
# Cross-coupled pairs
# ----------------------------------------------------------------------------
def channel_groups(circuit: Circuit) -> dict[str, int]:
    """Channel-connected groups: nets joined through source and drain, rails apart."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in circuit.devices:
        for net in (device.d, device.s, device.g):
            if net not in RAILS:
                root(net)
        if device.d not in RAILS and device.s not in RAILS:
            parent[root(device.d)] = root(device.s)
    roots = sorted({root(net) for net in parent})
    return {net: roots.index(root(net)) for net in parent}


def find_latches(circuit: Circuit, data: str = "D") -> list[tuple[str, str]]:
    """Storage pairs of the cross-coupled groups, ordered by distance from data.

    Two channel-connected groups each gating a device of the other form a
    latch; its pair is the net of each group that gates the other.
    """
    group = channel_groups(circuit)
    gates = {}                 # (driver group, driven group): nets of the first
    for device in circuit.devices:
        if device.g in RAILS:
            continue
        driven = {group[net] for net in (device.d, device.s) if net not in RAILS}
        for target in driven:
            if group[device.g] != target:
                gates.setdefault((group[device.g], target), set()).add(device.g)

    pairs = []
    for (first, second), nets in sorted(gates.items()):
        if first >= second or (second, first) not in gates:
            continue
        back = gates[(second, first)]
        if len(nets) != 1 or len(back) != 1:
            raise StorageError(
                f"{circuit.name}: groups of {sorted(nets)} and {sorted(back)} gate each other through "
                f"more than one net, so the storage pair is not clear")
        pairs.append((next(iter(nets)), next(iter(back))))
    if not pairs:
        raise StorageError(f"{circuit.name}: no cross-coupled pair of devices")
    if data not in group:
        raise StorageError(f"{circuit.name}: no net {data}")

    # breadth-first from data along gate-to-channel edges
    members = {}
    for net, number in group.items():
        members.setdefault(number, []).append(net)
    # data may enter through a channel (a pass gate), so its whole group starts at 0
    start = members[group[data]]
    distance = {net: 0 for net in start}
    frontier = list(start)
    while frontier:
        following = []
        for net in frontier:
            for (driver, driven), nets in gates.items():
                if net in nets:
                    for reached in members[driven]:
                        if reached not in distance:
                            distance[reached] = distance[net] + 1
                            following.append(reached)
        frontier = following
    unreached = [pair for pair in pairs if pair[0] not in distance and pair[1] not in distance]
    if unreached:
        raise StorageError(f"{circuit.name}: storage pair {unreached[0]} is not reached from {data}")

    def order(pair):
        x, y = pair
        dx, dy = distance.get(x, math.inf), distance.get(y, math.inf)
        return (min(dx, dy), max(dx, dy), pair)

    ordered = []
    for x, y in sorted(pairs, key=order):
        # the node reached first from data leads the pair
        if distance.get(y, math.inf) < distance.get(x, math.inf):
            x, y = y, x
        ordered.append((x, y))
    if len(ordered) % 2:
        raise StorageError(f"{circuit.name}: {len(ordered)} latches, not master and slave pairs")
    return ordered


def latch_names(count: int) -> list[str]:
    """m1, s1, m2, s2 and so on, masters first in each stage."""
    return [f"{'ms'[index % 2]}{index // 2 + 1}" for index in range(count)]
