"""Readers of what the model bench's ngspice decks write, and of the extracted netlist."""

import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def values(text, names):
    """The numbers printed as "name = number" for each of names; a missing or repeated name fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return found


def table(path, columns):
    """Columns of a wrdata file as lists: every line holds (scale, value) pairs, so 2 * columns numbers."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {2 * columns} expected")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        # wrdata repeats the scale before each vector; they must agree
        if any(numbers[2 * index] != numbers[0] for index in range(columns)):
            raise ValueError(f"{path}:{number}: the scale differs between vectors")
        rows.append([numbers[0]] + numbers[1::2])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*rows)]


def farads(text):
    """A SPICE capacitance such as 4.6763e-16, 30.8f or 2p, in F."""
    match = re.fullmatch(rf"({NUMBER})([afpnumk]?)f?", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            if inside or lines:
                raise ValueError(f"subcircuit {name} defined twice")
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            inside = False
            continue
        if inside and line and not line.startswith("*"):
            lines.append(line)
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    if not lines:
        raise ValueError(f"no subcircuit {name}")
    return lines


def excerpt(lines, prefix, ports, name, owned=()):
    """A subcircuit of the devices and capacitors that touch the nets named prefix* in a flat netlist.

    ports maps the netlist's outer nets to the new subcircuit's ports; a capacitor from an inner net
    (or an owned port net) to any other net goes to the last port (ground), and a device that
    reaches a net that is neither inner nor a port fails."""
    ground = list(ports.values())[-1]

    def rename(net, device):
        if net.startswith(prefix):
            return net[len(prefix):]
        if net in ports:
            return ports[net]
        if device:
            raise ValueError(f"a device on {prefix}* reaches {net}")
        return ground

    devices, caps = [], []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X" and len(fields) > 5 and any(net.startswith(prefix) for net in fields[1:5]):
            devices.append(" ".join([fields[0]] + [rename(net, True) for net in fields[1:5]] + fields[5:]))
        elif kind == "C" and len(fields) >= 4 and any(net.startswith(prefix) or net in owned for net in fields[1:3]):
            ends = [rename(net, False) for net in fields[1:3]]
            if ends[0] != ends[1]:
                caps.append(" ".join([fields[0]] + ends + [fields[3]]))
    if not devices:
        raise ValueError(f"no device on {prefix}*")
    return "\n".join([f".subckt {name} {' '.join(dict.fromkeys(ports.values()))}"] + devices + caps + [f".ends {name}"])


def capacitances(lines, net):
    """Capacitance from net to each other net, summed over the capacitors of a netlist, in F."""
    toward = {}
    for line in lines:
        fields = line.split()
        if not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor without a value: '{line}'")
        ends = fields[1:3]
        if net not in ends or ends[0] == ends[1]:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        toward[other] = toward.get(other, 0.0) + farads(fields[3])
    if not toward:
        raise ValueError(f"no capacitor on {net}")
    return toward
