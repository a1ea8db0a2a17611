# Loop-break testbench of the gm-boost loop

import math
import re
import sys
from pathlib import Path

from . import command_bench
from .netlist import NetlistError, cell_devices, one_net
from .loop import INJECTIONS, POINTS_PER_DECADE, SOURCES, START, STOP, VECTORS, raw_name

ROOT = Path(__file__).resolve().parents[1]
CELL = "lna_core"
GATE_NET = "G1"
DRAIN_NET = "D1"
OTHER_CELLS = ("lna_bias", "lna_ctrl", "lna_power")
SCHEMATICS = ROOT / "build" / "xschem"
ENVIRONMENT = ROOT / "benches" / "environment.spice"

# nodes and elements added inside lna_core
BREAK_NODE = "G1_LOOP"
GATE_NODE = "G1_M1"
PROBE_NODE = "LOOP_DRIVER"
ADDED_ELEMENTS = ("vloop", "iloop", "vgate", "eloop")

DECK = "loop.sp"
LOG = "loop.log"
CELLS = "loop_cells.spice"

# log lines that void a run
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"not available or has zero length|unable to open|undefined parameter|is not a valid|"
    r"singular matrix|transient op", re.I)


def find_gates(text):
    """Logical lines, the span of lna_core, the G1 net and the indices of its M1 device lines."""
    lines, (start, end), devices = cell_devices(text, CELL)
    gate_net = one_net(CELL, GATE_NET, devices)
    drain_net = one_net(CELL, DRAIN_NET, devices)

    # find M1 by connectivity
    found = []
    for device in devices:
        if device.kind != "nfet" or device.gate != gate_net:
            continue
        if len(device.nodes) != 4:
            raise NetlistError(f"{CELL}: {device.name} has {len(device.nodes)} terminals, not 4")
        if device.on(drain_net):
            found.append(device.line)
    if not found:
        raise NetlistError(f"{CELL}: no nfet has its gate on {gate_net} and a diffusion on {drain_net}")
    return lines, (start, end), gate_net, found


def finger_count(text):
    """Fingers of M1 in a netlist, from nf, m and mult of each device."""
    lines, _, _, found = find_gates(text)
    count = 0
    for index in found:
        pairs = re.findall(r"(?i)\b(nf|m|mult)\s*=\s*'?([^\s']+)", lines[index])
        parameters = {key.lower(): value for key, value in pairs}
        factors = [parameters.get(key, "1") for key in ("nf", "m", "mult")]
        try:
            count += math.prod(int(float(factor)) for factor in factors)
        except ValueError:
            raise NetlistError(f"{CELL}: {lines[index].split()[0]} has a finger count that is not a number") from None
    return count


def break_loop(text, fingers):
    """The netlist with every M1 gate moved to its own node behind the injection sources."""
    lines, (start, end), gate_net, found = find_gates(text)

    # an extraction gives one device per finger at most
    if len(found) > fingers:
        raise NetlistError(f"{CELL}: {len(found)} nfets have their gate on {gate_net} and a diffusion on "
                           f"{DRAIN_NET}, more than the {fingers} fingers of M1 in the schematic")

    # refuse names that the cell already uses
    words = {word.lower() for line in lines[start + 1:end] for word in re.split(r"[\s=()]+", line) if word}
    taken = [name for name in (BREAK_NODE, GATE_NODE, PROBE_NODE, *ADDED_ELEMENTS) if name.lower() in words]
    if taken:
        raise NetlistError(f"{CELL} already uses the name {', '.join(taken)}")

    # move the gates
    for index in found:
        lines[index] = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", lambda match: match[1] + GATE_NODE, lines[index], count=1)

    # insert the injection sources
    injection = [
        "* loop break at the gate of M1",
        f"vloop {BREAK_NODE} {gate_net} dc 0 ac 1",
        f"iloop 0 {BREAK_NODE} dc 0 ac 0",
        f"vgate {BREAK_NODE} {GATE_NODE} dc 0",
        f"eloop {PROBE_NODE} 0 {gate_net} 0 1",
    ]
    names = [lines[index].split()[0] for index in found]
    return "\n".join(lines[:end] + injection + lines[end:]) + "\n", names


def environment_lines():
    """The common testbench environment, with its includes made absolute."""
    if not ENVIRONMENT.is_file():
        raise NetlistError(f"{ENVIRONMENT}: missing")
    lines = []
    for line in ENVIRONMENT.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not Path(match[1]).is_absolute():
            line = f'.include "{ROOT / match[1]}"'
        lines.append(line)
    return lines


def saved_name(vector):
    """The name that save takes for a vector that write takes: v(node) or i(source)."""
    kind, name = vector[0], vector[2:-1]
    return f"{name}#branch" if kind == "i" else name


def deck_text(header, corner):
    """The deck: both injections with the 50 ohm port and with each mismatched source."""
    lines = [
        f"* pumice-boost gm-boost loop gain at {corner}",
        f'.include "{header}"',
        f'.include "{CELLS}"',
        *environment_lines(),
        "vsupply vdd_source 0 {vdd}",
        "ven enable_source 0 {vdd}",
        *command_bench.low_power_lines(),
        "vport port_source 0 dc 0",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "save " + " ".join(map(saved_name, VECTORS)),
    ]
    for source, ohms in SOURCES.items():
        lines += ["", f"* {ohms:g} ohm source", f"alter rport {ohms:g}"]
        for injection in INJECTIONS:
            volts, amps = (1, 0) if injection == "voltage" else (0, 1)
            lines += [
                f"alter @v.xdut.xcore.vloop[acmag] = {volts}",
                f"alter @i.xdut.xcore.iloop[acmag] = {amps}",
                f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}",
                f"write {raw_name(source, injection)} {' '.join(VECTORS)}",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def schematic(cell):
    path = SCHEMATICS / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: missing (make netlists)")
    return path.read_text()


def cells_text(netlist):
    """lna_core from the chosen netlist with its loop broken, and the other cells' schematics."""
    broken, names = break_loop(netlist, finger_count(schematic(CELL)))
    parts = [broken]
    for cell in OTHER_CELLS:
        parts.append(schematic(cell))
    return "\n".join(parts), names


def simulate(folder, header, netlist, corner, progress=print):
    """Write the deck into folder and run ngspice there. Returns the log's failure lines."""
    folder = Path(folder)
    cells, names = cells_text(Path(netlist).read_text())
    progress(f"broke the loop at {len(names)} M1 device(s): {', '.join(names)}")
    (folder / CELLS).write_text(cells)
    (folder / DECK).write_text(deck_text(header, corner))

    # clear old results so that none can be read as this run's
    for source in SOURCES:
        for injection in INJECTIONS:
            (folder / raw_name(source, injection)).unlink(missing_ok=True)

    failures = command_bench.run_deck(folder, DECK, LOG, FAILURES)
    missing = [raw_name(source, injection) for source in SOURCES for injection in INJECTIONS
               if not (folder / raw_name(source, injection)).is_file()]
    if missing:
        failures.append(f"ngspice wrote no {', '.join(missing)}")
    return failures


def main(argv=None):
    return command_bench.main(
        "loop_deck", "Run the loop-break testbench of lna_core.", simulate, (NetlistError, OSError),
        lambda folder: Path(folder) / LOG,
        lambda folder: f"ran {len(SOURCES)} sources with both injections; see {Path(folder) / LOG}", argv)


if __name__ == "__main__":
    sys.exit(main())
