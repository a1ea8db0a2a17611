# EN low interval testbench in two transients

import os
import re
import sys
from pathlib import Path

from . import command_bench
from .budget_deck import FAILURES, included, set_parameter
from .loop_deck import ROOT
from .netlist import NetlistError
from .wake_deck import cells_text

HOLD_BENCH = ROOT / "benches" / "wake_hold.sp"
RETURN_BENCH = ROOT / "benches" / "wake_return.sp"
CELLS = "wake_hold_cells.spice"
HOLD_DECK = "wake_hold.sp"
RETURN_DECK = "wake_return.sp"
HOLD_LOG = "wake_hold.log"
RETURN_LOG = "wake_return.log"
STATE = "wake_hold.ic"
RECORDS = ("wake_hold_bias", "wake_return", "wake_return_bias")
PARAMETER = "hold_us"
STATE_LINE = re.compile(r"\.ic\s+v\([^)]+\)\s*=\s*\S+\s*$", re.I)


class StateError(Exception):
    """A node-voltage file that cannot start the recovery."""


def deck_text(bench, header, corner, hold_us=None, state=None):
    """One of the two testbenches on the chosen netlist, with its interval and start state."""
    lines = set_parameter(included(bench), "lp", command_bench.low_power(), bench)
    if hold_us is not None:
        lines = set_parameter(lines, PARAMETER, hold_us, bench)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    start = [f'.include "{state}"'] if state else []
    return "\n".join([
        f"{lines[0]} at {corner}",
        f'.include "{header}"',
        f'.include "{CELLS}"',
        *start,
        *body,
        ".end",
    ]) + "\n"


def check_state(path):
    """Number of .ic lines in the node-voltage file; refuse an empty or garbled one."""
    if not path.is_file():
        raise StateError(f"{path}: ngspice wrote no node voltages")
    count = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        if not STATE_LINE.match(line):
            raise StateError(f"{path}, line {number}: {line.strip()[:60]!r} is not an .ic line")
        count += 1
    if not count:
        raise StateError(f"{path}: no .ic line")
    return count


def simulate(folder, header, netlist, corner, progress=print):
    """Run the interval, then the recovery from its end. Returns the logs' failure lines."""
    folder = Path(folder)
    hold_us = os.environ.get(f"SIGNOFF_{PARAMETER.upper()}")
    (folder / CELLS).write_text(cells_text(Path(netlist).read_text()))

    # clear old records
    for name in (*RECORDS, STATE):
        (folder / name).unlink(missing_ok=True)

    # run the interval with the tone off
    (folder / HOLD_DECK).write_text(deck_text(HOLD_BENCH, header, corner, hold_us=hold_us))
    progress(f"running {HOLD_DECK} in {folder} with {PARAMETER} {hold_us or 'from the testbench'}")
    failures = command_bench.run_deck(folder, HOLD_DECK, HOLD_LOG, FAILURES)
    if failures:
        return failures
    count = check_state(folder / STATE)
    progress(f"{STATE} holds {count} node voltages")

    # run the recovery from the saved state
    (folder / RETURN_DECK).write_text(deck_text(RETURN_BENCH, header, corner, state=(folder / STATE).resolve()))
    progress(f"running {RETURN_DECK} from {STATE}")
    failures = command_bench.run_deck(folder, RETURN_DECK, RETURN_LOG, FAILURES)
    missing = [name for name in RECORDS if not (folder / name).is_file()]
    return failures + [f"ngspice wrote no {name}" for name in missing]


def main(argv=None):
    return command_bench.main(
        "wake_hold_deck", "Run an EN low interval, then the recovery from its end state.", simulate,
        (NetlistError, StateError, OSError), lambda folder: f"{HOLD_LOG} and {RETURN_LOG} in {folder}",
        lambda folder: f"ran {HOLD_DECK} and {RETURN_DECK} in {folder}", argv)


if __name__ == "__main__":
    sys.exit(main())
