# ---------------------------------------------------------------------------
# spice.py : reader of the SPICE netlists that solref writes
# ---------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnuµmkgt])?[a-z]*", re.I)

# kit devices and their terminals, in the kit's order
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rhigh": ("p", "n", "b"),
    "rppd": ("p", "n", "b"),
    "cap_cmim": ("p", "n"),
}


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: dict
    values: dict
    line: int


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)


def value(word, where):
    match = NUMBER.fullmatch(word.strip("'\"{}"))
    if not match:
        raise NetlistError(f"{where}: {word!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments dropped, each with its first line number."""
    joined = []
    for number, raw in enumerate(text.split("\n"), start=1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined[-1][1] += " " + line.lstrip()[1:]
        else:
            joined.append([number, line.strip()])
    return joined


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: can't be read ({error})") from None
    return parse(text, str(path))


def parse(text, source="netlist"):
    circuits, inside = {}, None
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"{where}: misplaced .subckt")
            inside = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif first == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            circuits[inside.name] = inside
            inside = None
        elif first.startswith("x"):
            if not inside:
                raise NetlistError(f"{where}: instance outside a subcircuit")
            plain = [word for word in words[1:] if "=" not in word]
            pairs = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not plain:
                raise NetlistError(f"{where}: instance {words[0]} names no subcircuit")
            model, nodes = plain[-1], plain[:-1]
            terminals = TERMINALS.get(model.lower())
            if terminals and len(nodes) != len(terminals):
                raise NetlistError(f"{where}: {model} takes {len(terminals)} nodes, {words[0]} has {len(nodes)}")
            named = dict(zip(terminals, nodes)) if terminals else dict(enumerate(nodes))
            inside.instances.append(Device(words[0], model, named, {key.lower(): word for key, word in pairs.items()}, number))
        elif first.startswith("."):
            continue
        else:
            raise NetlistError(f"{where}: unreadable line {line[:60]!r}")
    if inside:
        raise NetlistError(f"{source}: .subckt {inside.name} has no .ends")
    if not circuits:
        raise NetlistError(f"{source}: no subcircuit")
    return circuits


# ---------------------------------------------------------------------------
# Netlist copies
# ---------------------------------------------------------------------------

def span(text, name):
    """The match of subcircuit name in the text, from its .subckt line to its .ends."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", text)
    if not found:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return found


def after_header(body, lines):
    """A subcircuit's text with lines added after its .subckt line and that line's continuations."""
    header = re.match(r"(?i)\.subckt[^\n]*(?:\n\+[^\n]*)*\n", body)
    return body[:header.end()] + lines + body[header.end():]


def moved_gates(body, prefix, gate, node):
    """A subcircuit's text with the gate of every x<prefix> device moved from net gate to net node, and the count moved.

    The devices are written as the netlist generator writes them, the nodes
    on the first continuation line.
    """
    return re.subn(rf"(?im)^(x{prefix}\S*\n\+\s*\S+\s+){gate}(\s)", rf"\g<1>{node}\2", body)


def flatten(circuits, top):
    """Every kit device under top, with nodes named as at the top level (inner nets as PATH.NET)."""
    if top not in circuits:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(name, mapping, path, above):
        if name in above:
            raise NetlistError(f"subcircuit {name} holds itself")
        for device in circuits[name].instances:
            resolve = lambda net: mapping.get(net, f"{path}{net}")
            if device.model.lower() in TERMINALS:
                found.append(dataclasses.replace(device, name=path + device.name, nodes={key: resolve(net) for key, net in device.nodes.items()}))
            elif device.model in circuits:
                inner = circuits[device.model]
                if len(inner.ports) != len(device.nodes):
                    raise NetlistError(f"line {device.line}: {device.name} gives {len(device.nodes)} nodes to {device.model}, which has {len(inner.ports)}")
                walk(device.model, {port: resolve(net) for port, net in zip(inner.ports, device.nodes.values())}, f"{path}{device.name}.", (*above, name))
            else:
                raise NetlistError(f"line {device.line}: {device.name} uses {device.model}, which is neither a kit device nor defined here")

    walk(top, {port: port for port in circuits[top].ports}, "", ())
    return found
