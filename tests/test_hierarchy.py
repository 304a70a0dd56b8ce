# ---------------------------------------------------------------------------
# test_hierarchy.py : resistor network subcircuit against the flat reference
# ---------------------------------------------------------------------------

import collections

import pytest

from solref import spice

RESISTORS = ("rhigh", "rppd")
BEFORE = "hierarchy/solref_vref_before.spice"


class Mismatch(Exception):
    pass


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def reduced(path, top="solref_vref"):
    """The flat circuit as its non-resistor devices and its resistor runs between branch nodes.

    A run is a series string of resistors whose inner nodes reach nothing
    else, given as its two end nodes and its segments counted by model and
    size, so that the order of segments within a run does not count.
    """
    circuits = spice.read(path)
    devices = spice.flatten(circuits, top)
    ports = set(circuits[top].ports)
    others = [device for device in devices if device.model.lower() not in RESISTORS]
    resistors = [device for device in devices if device.model.lower() in RESISTORS]

    touched = collections.Counter()
    for device in others:
        touched.update(set(device.nodes.values()))
    ends = collections.defaultdict(list)
    for index, device in enumerate(resistors):
        if device.nodes["b"] != "VSS":
            raise Mismatch(f"{device.name} has its bulk on {device.nodes['b']}")
        ends[device.nodes["p"]].append(index)
        ends[device.nodes["n"]].append(index)

    def inner(node):
        return len(ends[node]) == 2 and not touched[node] and node not in ports

    runs, used = [], set()
    for index, device in enumerate(resistors):
        if index in used:
            continue
        members, sides = [index], []
        used.add(index)
        for start in (device.nodes["p"], device.nodes["n"]):
            node, last = start, index
            while inner(node):
                following = next(other for other in ends[node] if other != last)
                if following in used:
                    raise Mismatch(f"a resistor loop through {node}")
                used.add(following)
                members.append(following)
                nodes = resistors[following].nodes
                node, last = (nodes["n"] if nodes["p"] == node else nodes["p"]), following
            sides.append(node)
        kinds = collections.Counter((resistors[member].model.lower(), resistors[member].values.get("w"),
                                     resistors[member].values.get("l")) for member in members)
        runs.append((tuple(sides), kinds))
    return others, runs


# Cells that took their devices out of solref_vref, each device keeping its name
MOVED_INTO = ("xamp.", "xcc.", "xstart.")


def plain_name(name):
    for prefix in MOVED_INTO:
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


def net_map(before, after):
    """Nets of the old circuit named as in the new one, through the devices that keep their names."""
    named = {plain_name(device.name): device for device in after}
    if set(named) != {device.name for device in before}:
        missing = sorted({device.name for device in before} ^ set(named))
        raise Mismatch(f"the non-resistor devices differ: {missing[:6]}")
    mapping = {}
    for device in before:
        other = named[device.name]
        if (device.model, device.values) != (other.model, other.values):
            raise Mismatch(f"{device.name} changed from {device.model} {device.values} to {other.model} {other.values}")
        for terminal, net in device.nodes.items():
            if mapping.setdefault(net, other.nodes[terminal]) != other.nodes[terminal]:
                raise Mismatch(f"net {net} of the old circuit meets {mapping[net]} and {other.nodes[terminal]} of the new")
    if len(set(mapping.values())) != len(mapping):
        raise Mismatch("two nets of the old circuit meet one of the new")
    return mapping


def compare(old_path, new_path):
    old_devices, old_runs = reduced(old_path)
    new_devices, new_runs = reduced(new_path)
    mapping = net_map(old_devices, new_devices)
    for port in spice.read(new_path)["solref_vref"].ports:
        mapping.setdefault(port, port)

    def key(run, rename):
        sides, kinds = run
        return frozenset(rename(side) for side in sides), frozenset(kinds.items())

    def rename(node):
        if node not in mapping:
            raise Mismatch(f"the resistor run end {node} meets no device of the new circuit")
        return mapping[node]

    old_keys = collections.Counter(key(run, rename) for run in old_runs)
    new_keys = collections.Counter(key(run, lambda node: node) for run in new_runs)
    if old_keys != new_keys:
        raise Mismatch(f"{sum((old_keys - new_keys).values())} resistor runs of the old circuit are not in the new one, "
                       f"{sum((new_keys - old_keys).values())} of the new one not in the old")
    return len(old_devices), len(old_runs)


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_flat_circuit_is_unchanged(root, cases):
    devices, runs = compare(cases / BEFORE, root / "netlist" / "solref_vref.spice")
    assert devices > 300
    assert runs == 2 + 2 * 5 + 15


def test_moved_resistor_is_found(root, cases, tmp_path):
    text = (root / "netlist" / "solref_vref.spice").read_text()
    changed = tmp_path / "solref_vref.spice"
    # one rppd segment of R1 becomes rhigh
    changed.write_text(text.replace("xr1_0\n+ VB r1_1 VSS \n+ rppd", "xr1_0\n+ VB r1_1 VSS \n+ rhigh", 1))
    assert changed.read_text() != text
    with pytest.raises(Mismatch, match="resistor runs"):
        compare(cases / BEFORE, changed)


def test_rewired_switch_is_found(root, cases, tmp_path):
    text = (root / "netlist" / "solref_vref.spice").read_text()
    changed = tmp_path / "solref_vref.spice"
    changed.write_text(text.replace("xmsa2_0\n+ A2 T_2 A1 VSS", "xmsa2_0\n+ A2 T_2 A0 VSS", 1))
    assert changed.read_text() != text
    with pytest.raises(Mismatch, match="meets"):
        compare(cases / BEFORE, changed)


def test_missing_netlist_fails(cases, tmp_path):
    with pytest.raises(spice.NetlistError):
        compare(cases / BEFORE, tmp_path / "none.spice")


def test_sections_hold_rhigh_before_rppd(root):
    circuit = spice.read(root / "netlist" / "solref_rnet.spice")["solref_rnet"]
    for side in "ab":
        for bit in range(4):
            kinds = [device.model for device in circuit.instances if device.name.startswith(f"xr{side}{bit}_")]
            assert kinds and kinds == sorted(kinds, key=RESISTORS.index), (side, bit, kinds)
            assert kinds.count("rhigh") * 3 == kinds.count("rppd")
