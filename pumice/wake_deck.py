# Wake-up testbench from two start states

import re
import subprocess
import sys
from pathlib import Path

from . import command_bench
from .budget_deck import FAILURES, included
from .loop_deck import OTHER_CELLS, ROOT, schematic
from .netlist import NetlistError
from .wake import FILE, STARTS

BENCH = ROOT / "benches" / "wake.sp"
CELLS = "wake_cells.spice"
DECK = "wake.sp"
LOG = "wake.log"
PARAMETER = "vddi_start"

# VDDI at VSS and at VDD in power-down
START_LEVELS = {"vddi_low": "0", "vddi_high": "{vdd}"}


def bench_lines():
    """The wake testbench with its includes expanded and the index of its start-state line."""
    lines = included(BENCH)
    pattern = re.compile(rf"\s*\.param\s+{PARAMETER}\s*=\s*\S+\s*$", re.I)
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise NetlistError(f"{BENCH}: {len(found)} lines set .param {PARAMETER}, where exactly one is expected")
    return lines, found[0]


def deck_text(header, start, corner):
    """The testbench at one start state, on the chosen netlist of lna_core."""
    lines, index = bench_lines()
    lines[index] = f".param {PARAMETER}={START_LEVELS[start]}"
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([
        f"* pumice-boost wake-up from {start} at {corner}",
        f'.include "{header}"',
        f'.include "{Path("..") / CELLS}"',
        *body,
        ".end",
    ]) + "\n"


def cells_text(netlist):
    """lna_core from the chosen netlist, and the other cells' schematics."""
    return "\n".join([netlist, *(schematic(cell) for cell in OTHER_CELLS)])


def simulate(folder, header, netlist, corner, progress=print):
    """Run both start states side by side in their own folders. Returns the logs' failure lines."""
    folder = Path(folder)
    (folder / CELLS).write_text(cells_text(Path(netlist).read_text()))

    # write the decks and clear old records
    runs = {}
    for start in STARTS:
        run_folder = folder / start
        run_folder.mkdir(exist_ok=True)
        (run_folder / FILE).unlink(missing_ok=True)
        (run_folder / DECK).write_text(deck_text(header, start, corner))

    # start both, then wait for both
    for start in STARTS:
        run_folder = folder / start
        log = open(run_folder / LOG, "w")
        runs[start] = (subprocess.Popen(["ngspice", "-b", DECK], cwd=run_folder, stdout=log,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), log)
        progress(f"started {start} in {run_folder}")
    failures = []
    for start, (process, log) in runs.items():
        status = process.wait()
        log.close()
        run_folder = folder / start
        text = (run_folder / LOG).read_text(errors="replace")
        failures += [f"{start}: {line.strip()}" for line in text.splitlines() if FAILURES.search(line)]
        if status != 0:
            failures.append(f"{start}: ngspice exited with {status}")
        if not (run_folder / FILE).is_file():
            failures.append(f"{start}: ngspice wrote no {FILE}")
        progress(f"{start} ended with status {status}")
    return failures


def main(argv=None):
    return command_bench.main(
        "wake_deck", "Run the wake-up testbench from both power-down states.", simulate,
        (NetlistError, OSError), lambda folder: f"{LOG} in each start folder of {folder}",
        lambda folder: f"ran {' and '.join(STARTS)} in {folder}", argv)


if __name__ == "__main__":
    sys.exit(main())
