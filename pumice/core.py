# Devices of lna_core by connectivity

from dataclasses import dataclass

from .netlist import NetlistError, cell_devices, one_net, resistors, switches, transistors

CELL = "lna_core"
INSTANCE = "xdut.xcore."


@dataclass(frozen=True)
class Group:
    """A set of devices that the budget takes together, and the nets that identify it."""

    name: str
    kind: str
    first: str
    second: str
    switched: str = ""

    def find(self, devices):
        first = one_net(CELL, self.first, devices)
        second = one_net(CELL, self.second, devices)
        if self.kind in ("resistor", "capacitor"):
            return resistors(devices, first, second, self.kind)
        if self.kind == "switch":
            return switches(devices, first, second)
        found = transistors(devices, self.kind, first, second)
        if self.switched:
            found += transistors(devices, self.kind, one_net(CELL, self.switched, devices), second)
        return found

    def describe(self):
        if self.kind in ("nfet", "pfet"):
            gates = f"{self.first} or {self.switched}" if self.switched else self.first
            return f"{self.kind} with its gate on {gates} and a diffusion on {self.second}"
        return f"{self.kind} between {self.first} and {self.second}"


# (name, kind, gate or first net, diffusion or second net, gate of the units that low power turns off)
GROUPS = [
    Group("M1", "nfet", "G1", "D1"),
    Group("M2", "nfet", "XIN", "XOUT"),
    Group("M3", "pfet", "XIN", "XOUT"),
    Group("M4", "pfet", "VBP", "TOP", "VBPS"),
    Group("M5", "nfet", "VBN", "RFIN", "VBNS"),
    Group("M6", "nfet", "D1", "RFOUT"),
    Group("M7", "nfet", "VBF", "RFOUT", "VBFS"),
    Group("R_L", "resistor", "D1", "VDDI"),
    Group("R_F", "resistor", "XIN", "XOUT"),
    Group("R_G", "resistor", "G1", "VB1"),
    Group("R_OUT", "resistor", "XR", "XOUT"),
    Group("precharge", "switch", "G1", "VB1"),
    Group("C_TOP", "capacitor", "TOP", "VSS"),
    Group("C_C", "capacitor", "G1", "XOUT"),
]


def find_groups(text, groups=GROUPS):
    """{group name: [Device]} of lna_core in a netlist. A group without a device, or a device in two, fails."""
    _, _, devices = cell_devices(text, CELL)
    found = {}
    owner = {}
    for group in groups:
        members = group.find(devices)
        if not members:
            raise NetlistError(f"{CELL}: no {group.describe()}, so {group.name} is missing")
        for device in members:
            if device.name in owner:
                raise NetlistError(f"{CELL}: {device.name} is in both {owner[device.name]} and {group.name}")
            owner[device.name] = group.name
        found[group.name] = members
    return found


def simulated_name(device, instance=INSTANCE):
    """The name under which ngspice keeps a device of the kit inside the cell instance.

    The kit's transistors are subcircuits around one BSIM4 instance named after the model, so M1
    is m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8. A bare M line is its own instance.
    """
    name = device.name.lower()
    if name.startswith("x"):
        return f"m.{instance}{name}.m{device.model.lower()}"
    return f"m.{instance}{name}"


def instance_prefix(device, instance=INSTANCE):
    """The hierarchical prefix of every element that ngspice makes for a device, such as xdut.xcore.xrl."""
    return f"{instance}{device.name.lower()}"
