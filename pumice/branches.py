# Branch currents of the core

import sys
from pathlib import Path

from .netlist import NetlistError, cell_devices, one_net, transistors
from .spicefiles import SpiceFileError, read_show
from .waveform import MeasurementError, command_line

CELL = "lna_core"
INSTANCE = "xdut.xcore."
NETLIST = "cells.spice"
TABLE = "branch_devices.txt"

# (figure, kind, gate nets, diffusion net)
BRANCHES = [
    ("inverter_ma", "pfet", ("VBP", "VBPS"), "TOP"),
    ("common_gate_ma", "nfet", ("G1",), "D1"),
    ("follower_ma", "nfet", ("D1",), "RFOUT"),
]


def table_entry(table, name):
    """The show entry of one device, whose key show cuts to a prefix of the full name."""
    matches = [key for key in table if name.startswith(key)]
    if len(matches) != 1:
        raise MeasurementError(f"{name}: {len(matches)} matching entries in {TABLE}")
    return table[matches[0]]


def measure_branches(folder, progress=None):
    """Sum of the drain currents of each branch, found by connectivity in the simulated netlist."""
    folder = Path(folder)
    try:
        path = folder / NETLIST
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")
        _, _, devices = cell_devices(path.read_text(), CELL)
        table = read_show(folder / TABLE)
    except (NetlistError, SpiceFileError) as error:
        raise MeasurementError(str(error)) from None

    figures = {}
    for figure, kind, gates, diffusion in BRANCHES:
        try:
            net = one_net(CELL, diffusion, devices)
            found = [device for gate in gates for device in transistors(devices, kind, one_net(CELL, gate, devices), net)]
        except NetlistError as error:
            raise MeasurementError(str(error)) from None
        if not found:
            raise MeasurementError(f"{CELL}: no {kind} has its gate on {' or '.join(gates)} and a diffusion on {diffusion}")
        total = 0.0
        for device in found:
            entry = table_entry(table, f"m.{INSTANCE}{device.name.lower()}.m{device.model.lower()}")
            if "id" not in entry:
                raise MeasurementError(f"{TABLE}: no drain current of {device.name}")
            total += abs(entry["id"])
        figures[figure] = total * 1e3
        if progress:
            progress(f"{figure}: {len(found)} devices, {total * 1e3:.4f} mA")
    return figures


def main(argv=None):
    return command_line("branches", "branch currents of lna_core from the operating point", measure_branches, argv)


if __name__ == "__main__":
    sys.exit(main())
