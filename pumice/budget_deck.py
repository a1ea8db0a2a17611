# Noise budget testbench

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import command_bench
from .core import CELL, GROUPS, find_groups, simulated_name
from .loop_deck import OTHER_CELLS, ROOT, schematic
from .netlist import NetlistError, cell_devices, logical_lines
from .spicefiles import SpiceFileError, read_show_rows

NOISE_BENCH = ROOT / "benches" / "noise.sp"
FREQUENCY = 403e6

CELLS = "budget_cells.spice"
BENCH_DECK = "budget_bench.sp"
BENCH_OUTPUTS = (
    "budget_devices.txt", "budget_resistors.txt", "budget_capacitors.txt", "budget_ac.raw", "budget_noise.raw")
REPLICA_DECK = "budget_replicas.sp"
REPLICAS = "budget_replicas.txt"
REPLICA_DEVICES = "budget_replica_devices.txt"
REPLICA_RESISTORS = "budget_replica_resistors.txt"
REPLICA_NOISE = "budget_replicas.raw"
REPLICA_OUTPUTS = (REPLICA_DEVICES, REPLICA_RESISTORS, REPLICA_NOISE)
PREFIX = "xbudget"
SETTLE_STEPS = 6

# the replicas leave out the precharge switches, which are off, and the capacitors
REPLICATED = [group.name for group in GROUPS if group.kind in ("nfet", "pfet", "resistor")]

# log lines that void a run
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"not available or has zero length|unable to open|undefined parameter|is not a valid|"
    r"singular matrix|transient op|no such device|unknown parameter", re.I)


@dataclass
class Replica:
    """One copy of a device alone, standing for every device of its group with the same line."""

    index: int
    group: str
    device: object
    text: str
    count: int = 1

    @property
    def name(self):
        return f"{PREFIX}{self.index}"

    @property
    def transistor(self):
        return self.device.kind in ("nfet", "pfet")


def replicas(netlist):
    """Replicas of every replicated group of lna_core, one for each distinct device line.

    Devices of one group whose lines differ only in their name share every net and every parameter,
    so they sit at the same operating point and one replica with a count stands for them all.
    """
    lines = logical_lines(netlist)
    groups = find_groups(netlist)
    found = []
    for group in REPLICATED:
        seen = {}
        for device in groups[group]:
            words = lines[device.line].split()
            key = " ".join(words[1:]).lower()
            if key in seen:
                seen[key].count += 1
                continue
            seen[key] = Replica(len(found), group, device, lines[device.line])
            found.append(seen[key])
    return found


def replica_line(replica):
    """The device's own line, renamed and moved onto the replica's nodes."""
    words = replica.text.split()
    count = len(replica.device.nodes)
    index = replica.index
    if replica.transistor:
        nodes = [f"bd{index}", f"bg{index}", "0", f"bb{index}"]
    else:
        nodes = [f"bd{index}", "0", *[f"bb{index}"] * (count - 2)]
    if count != len(nodes) or len(words) < count + 2:
        raise NetlistError(f"{replica.device.name}: {count} nodes cannot be replicated")
    return " ".join([replica.name, *nodes, *words[count + 1:]])


def included(path):
    """Lines of a deck with every relative .include expanded in place, so the deck runs from any folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not Path(match[1]).is_absolute():
            target = ROOT / match[1]
            if not target.is_file():
                raise NetlistError(f"{path}: included file {match[1]} is missing")
            lines += included(target)
        else:
            lines.append(line)
    return lines


def set_parameter(lines, name, value, source):
    """The deck's lines with its one .param line of name set to value."""
    pattern = re.compile(rf"\s*\.param\s+{name}\s*=\s*\S+\s*$", re.I)
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise NetlistError(f"{source}: {len(found)} lines set .param {name}, where exactly one is expected")
    lines = list(lines)
    lines[found[0]] = f".param {name}={value}"
    return lines


def bench_parts():
    """Circuit lines and control lines of the noise testbench."""
    lines = included(NOISE_BENCH)
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise NetlistError(f"{NOISE_BENCH}: no .control section") from None
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    return set_parameter(circuit, "lp", command_bench.low_power(), NOISE_BENCH), lines[start + 1:end]


def bench_deck(header, corner):
    """The noise testbench as signoff runs it, on the chosen netlist of lna_core."""
    circuit, control = bench_parts()
    lines = [
        f"* pumice-boost noise testbench for the budget at {corner}",
        f'.include "{header}"',
        f'.include "{CELLS}"',
        *circuit,
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_of(replica, rows, devices):
    """Gate, drain and body voltages of a replica's device against its source, from the testbench's show rows.

    show cuts names, so a row may stand for several devices. Every device that it could be must
    share the replica's nets, and every such row must give the same bias.
    """
    name = simulated_name(replica.device)
    nets = [node.lower() for node in replica.device.nodes]
    found = []
    for row, values in rows:
        if not name.startswith(row.lower()):
            continue
        others = [device for device in devices if simulated_name(device).startswith(row.lower())]
        if any([node.lower() for node in device.nodes] != nets for device in others):
            raise SpiceFileError(f"show cut {row} too short to tell {replica.device.name} from devices on other nets")
        try:
            found.append(tuple(values[key] for key in ("vgs", "vds", "vbs")))
        except KeyError as error:
            raise SpiceFileError(f"show row {row} has no {error.args[0]}") from None
    if not found:
        raise SpiceFileError(f"no show row for {replica.device.name} ({name})")
    if any(max(abs(a - b) for a, b in zip(bias, found[0])) > 1e-6 for bias in found):
        raise SpiceFileError(f"the show rows that could be {replica.device.name} disagree on its bias")

    # show gives a pfet's voltages with the sign of an nfet
    sign = -1 if replica.device.kind == "pfet" else 1
    return tuple(sign * value for value in found[0])


def replica_deck(header, found, biases, corner):
    """Every replica between ideal sources at its device's bias, with the drain currents summed into one output."""
    last = len(found) - 1
    lines = [
        f"* pumice-boost device noise for the budget at {corner}",
        f'.include "{header}"',
    ]
    for replica in found:
        index = replica.index
        lines += [
            "",
            f"* {replica.group}: {replica.device.name} and {replica.count - 1} more alike",
            replica_line(replica),
            f"hbudget{index} sum{index} {f'sum{index - 1}' if index else '0'} vbudget_drain{index} 1",
        ]
        if replica.transistor:
            gate, drain, body = biases[replica.index]
            lines += [
                f"vbudget_gate{index} bg{index} 0 dc {gate:.9g}",
                f"vbudget_drain{index} bd{index} 0 dc {drain:.9g}{' ac 1' if index == 0 else ''}",
                f"vbudget_body{index} bb{index} 0 dc {body:.9g}",
            ]
        else:
            lines += [f"vbudget_drain{index} bd{index} 0 dc 0{' ac 1' if index == 0 else ''}",
                      f"vbudget_body{index} bb{index} 0 dc 0"]
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "op"]

    # show gives the voltages inside the series resistances, so move the sources until the replica's match them
    settle = []
    for replica in found:
        if not replica.transistor:
            continue
        index = replica.index
        device = f"m.{replica.name}.m{replica.device.model.lower()}"
        sign = -1 if replica.device.kind == "pfet" else 1
        for terminal, quantity, value in zip(("gate", "drain", "body"), ("vgs", "vds", "vbs"), biases[index]):
            source = f"vbudget_{terminal}{index}"
            settle += [
                f"let step = @{source}[dc] + {sign} * ({value * sign:.9g} - @{device}[{quantity}])",
                f"alter {source} dc = $&step",
            ]
    lines += [f"repeat {SETTLE_STEPS}", *[f"  {line}" for line in settle], "  op", "end"]
    lines += [
        f"show m : id gm gmbs gds vgs vds vbs > {REPLICA_DEVICES}",
        f"show r : resistance > {REPLICA_RESISTORS}",
        "",
        "* drain current noise of every replica",
        f"noise v(sum{last}) vbudget_drain0 lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
        f"write {REPLICA_NOISE} all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, deck, text, outputs):
    """Run one deck in folder. Returns the failure lines of its log."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / deck).write_text(text)
    log_path = folder / deck.replace(".sp", ".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    log_text = log_path.read_text(errors="replace")
    failures = [f"{log_path.name}: {line.strip()}" for line in log_text.splitlines() if FAILURES.search(line)]
    if done.returncode != 0:
        failures.append(f"{log_path.name}: ngspice exited with {done.returncode}")
    failures += [f"{deck}: wrote no {name}" for name in outputs if not (folder / name).is_file()]
    return failures, log_text


def cells_text(netlist):
    """lna_core from the chosen netlist, and the other cells' schematics."""
    return "\n".join([netlist, *(schematic(cell) for cell in OTHER_CELLS)])


def simulate(folder, header, netlist_path, corner, progress=print):
    """Run the noise testbench, then every replica at the bias that it found. Returns the failure lines."""
    folder = Path(folder)
    netlist = Path(netlist_path).read_text()
    found = replicas(netlist)
    _, _, devices = cell_devices(netlist, CELL)
    (folder / CELLS).write_text(cells_text(netlist))

    # noise testbench
    failures, log = run(folder, BENCH_DECK, bench_deck(header, corner), BENCH_OUTPUTS)
    if failures:
        return failures
    for line in log.splitlines():
        if line.startswith("nf_db"):
            progress(f"testbench {line.strip()}")

    # replicas at the bias of their devices
    rows = read_show_rows(folder / "budget_devices.txt")
    biases = {}
    for replica in found:
        if replica.transistor:
            biases[replica.index] = bias_of(replica, rows, devices)
            gate, drain, body = biases[replica.index]
            progress(f"{replica.name} for {replica.group} ({replica.device.name}, {replica.count} alike): "
                     f"vgs {gate:.4f} V, vds {drain:.4f} V, vbs {body:.4f} V")
        else:
            progress(f"{replica.name} for {replica.group} ({replica.device.name})")
    (folder / REPLICAS).write_text(
        "".join(f"{replica.name} {replica.group} {replica.device.name} {replica.count}\n" for replica in found))
    failures, _ = run(folder, REPLICA_DECK, replica_deck(header, found, biases, corner), REPLICA_OUTPUTS)
    return failures


def main(argv=None):
    return command_bench.main(
        "budget_deck", "Run the noise budget testbench.", simulate, (NetlistError, SpiceFileError, OSError),
        lambda folder: f"the logs in {folder}", lambda folder: f"ran the noise testbench and its replicas in {folder}",
        argv)


if __name__ == "__main__":
    sys.exit(main())
