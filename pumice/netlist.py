"""SPICE netlists of the cells"""

import re
from dataclasses import dataclass


class NetlistError(Exception):
    """A netlist that cannot be read as the cell it should hold."""


@dataclass
class Device:
    """One element line of a cell: its name, nodes, model and parameters."""

    name: str
    nodes: list
    model: str
    parameters: dict
    line: int

    def on(self, *nets):
        """True when a diffusion terminal (first or third node) is on one of the nets."""
        return any(self.nodes[index].lower() in nets for index in (0, 2) if index < len(self.nodes))

    @property
    def gate(self):
        return self.nodes[1].lower() if len(self.nodes) > 1 else ""

    @property
    def kind(self):
        model = self.model.lower()
        if "nfet" in model:
            return "nfet"
        if "pfet" in model:
            return "pfet"
        if "res_" in model:
            return "resistor"
        return "capacitor" if "cap_" in model else model

    def number(self, key, default=None):
        """A numeric parameter of the line, such as W, L, nf or m."""
        value = self.parameters.get(key.lower())
        if value is None:
            if default is None:
                raise NetlistError(f"{self.name} has no parameter {key}")
            return default
        try:
            return float(value)
        except ValueError:
            raise NetlistError(f"{self.name}: {key} = {value} is not a number") from None

    @property
    def copies(self):
        """Parallel copies of the device from m and mult."""
        return self.number("m", 1.0) * self.number("mult", 1.0)


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_span(lines, cell):
    """Indices of the .subckt and .ends lines of a cell, which must hold no nested subcircuit."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words[0].lower() == ".subckt":
            raise NetlistError(f"{cell} holds a nested subcircuit {words[1] if len(words) > 1 else ''}")
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise NetlistError(f"no subcircuit {cell} in the netlist" if start is None else f"{cell} has no .ends")


def parse_device(line, index):
    """Device of an M or X line, else None."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    if not tokens or tokens[0][0].lower() not in "mx":
        return None
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            parameters[key.lower()] = value.strip("'\"")
    if tokens[0][0].lower() == "m":
        if len(tokens) < 6:
            return None
        return Device(tokens[0], tokens[1:5], tokens[5], parameters, index)
    nodes = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        nodes.append(token)
    if len(nodes) < 2:
        return None
    return Device(tokens[0], nodes[:-1], nodes[-1], parameters, index)


def cell_devices(text, cell):
    """Logical lines of the netlist, the span of the cell and its devices."""
    lines = logical_lines(text)
    start, end = cell_span(lines, cell)
    devices = []
    for index in range(start + 1, end):
        line = lines[index]
        if line.lstrip().startswith("*"):
            continue
        device = parse_device(line, index)
        if device:
            devices.append(device)
    return lines, (start, end), devices


def one_net(cell, name, devices):
    """The net of the cell that carries a label, either bare or behind a hierarchy prefix."""
    nets = {node for device in devices for node in device.nodes}
    exact = {net.lower() for net in nets if net.lower() == name.lower()}
    prefixed = {net.lower() for net in nets if re.fullmatch(rf".+[/.:_|]{re.escape(name)}", net, re.I)}
    found = exact or prefixed
    if not found:
        raise NetlistError(f"{cell} has no net {name}")
    if len(found) > 1:
        raise NetlistError(f"{cell} has {len(found)} nets that could be {name}: {', '.join(sorted(found))}")
    return found.pop()


def transistors(devices, kind, gate, diffusion):
    """Transistors of one kind with their gate on one net and a diffusion on another."""
    return [device for device in devices
            if device.kind == kind and len(device.nodes) == 4 and device.gate == gate and device.on(diffusion)]


def resistors(devices, first, second, kind="resistor"):
    """Resistors (or another two-terminal kind) of the kit whose terminals are on the two nets, in either order."""
    nets = {first, second}
    return [device for device in devices
            if device.kind == kind and len(device.nodes) >= 2 and {node.lower() for node in device.nodes[:2]} == nets]


def switches(devices, first, second):
    """Transistors of either kind with one diffusion on each of two nets."""
    return [device for device in devices
            if device.kind in ("nfet", "pfet") and len(device.nodes) == 4
            and {device.nodes[0].lower(), device.nodes[2].lower()} == {first, second}]
