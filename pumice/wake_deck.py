# Wake-up testbench from two start states

import sys
from pathlib import Path

from . import command_bench
from .budget_deck import FAILURES, included, set_parameter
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


def deck_text(header, start, corner):
    """The testbench at one start state, on the chosen netlist of lna_core."""
    lines = set_parameter(included(BENCH), PARAMETER, START_LEVELS[start], BENCH)
    lines = set_parameter(lines, "lp", command_bench.low_power(), BENCH)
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
    for start in STARTS:
        run_folder = folder / start
        run_folder.mkdir(exist_ok=True)
        (run_folder / FILE).unlink(missing_ok=True)
        (run_folder / DECK).write_text(deck_text(header, start, corner))

    # run both at once
    progress(f"running {' and '.join(STARTS)} side by side in {folder}")
    failures = command_bench.run_decks({start: (folder / start, DECK, LOG) for start in STARTS}, FAILURES)
    failures += [f"{start}: ngspice wrote no {FILE}" for start in STARTS if not (folder / start / FILE).is_file()]
    return failures


def main(argv=None):
    return command_bench.main(
        "wake_deck", "Run the wake-up testbench from both power-down states.", simulate,
        (NetlistError, OSError), lambda folder: f"{LOG} in each start folder of {folder}",
        lambda folder: f"ran {' and '.join(STARTS)} in {folder}", argv)


if __name__ == "__main__":
    sys.exit(main())
