# Plain testbench on the model

import re
import sys
from pathlib import Path

from . import command_bench, model_bench
from .budget_deck import FAILURES
from .loop_deck import ROOT
from .model_bench import ModelBenchError
from .netlist import NetlistError

DECK = "model.sp"

# The log takes the name that signoff gives a plain deck's log, so the testbench's own measurement
# reads it unchanged.
LOG = "run.log"

INCLUDE = re.compile(r"""\s*\.include\s+['"]?([^'"\s]+)""", re.I)
PARAMETER = re.compile(r"\s*\.param\s+\w+\s*=", re.I)
INNER_PROBE = re.compile(r"\s+[vi]\(xdut\.[^)\s]*\)", re.I)


def header_parameters(header):
    """The .param lines of the corner's header, which signoff places after a plain deck too."""
    return [line for line in Path(header).read_text().splitlines() if PARAMETER.match(line)]


def deck_text(bench, header, corner, card):
    """The testbench with the model in place of the transistors, the corner's parameters last."""
    bench = Path(bench)
    if not bench.is_file():
        raise NetlistError(f"{bench}: missing")
    lines = bench.read_text().splitlines()
    body, control, environments = [], False, 0
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped == ".end":
            continue

        # swap the environment's device under test for the model
        match = INCLUDE.match(line)
        if match and Path(match[1]).name == model_bench.ENVIRONMENT.name:
            environments += 1
            body += model_bench.environment_lines("model", card, probes=False)
            continue
        if match and not Path(match[1]).is_absolute():
            line = f'.include "{ROOT / match[1]}"'

        # load the model, and drop probes of inner nets that only the transistors have
        if stripped == ".control":
            control = True
            body += [line, f"pre_osdi {model_bench.OSDI}"]
            continue
        if stripped == ".endc":
            control = False
        body.append(INNER_PROBE.sub("", line) if control else line)
    if environments != 1:
        raise NetlistError(f"{bench}: includes {model_bench.ENVIRONMENT.name} {environments} times, "
                           "where once is expected")
    return "\n".join([
        f"{lines[0]}, on the model at {corner}",
        f'.include "{header}"',
        f'.include "{model_bench.PARAMETERS}"',
        *body,
        *header_parameters(header),
        ".end",
    ]) + "\n"


def simulate(bench, folder, header, netlist, corner, progress):
    """Write the model's deck into the run folder and run it. Returns the log's failure lines."""
    model_bench.check_model_files()
    card = model_bench.corner_card()
    folder = Path(folder)
    (folder / DECK).write_text(deck_text(bench, header, corner, card))
    progress(f"running {bench.name} on {card} in {folder}")
    return command_bench.run_deck(folder, DECK, LOG, FAILURES)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0].startswith("-"):
        print("model_deck: error: name the testbench first, then any option", file=sys.stderr)
        return 2
    bench = Path(argv[0]) if Path(argv[0]).is_absolute() else ROOT / argv[0]
    return command_bench.main(
        "model_deck", "Run a plain testbench with the model in place of the transistors.",
        lambda folder, header, netlist, corner, progress: simulate(bench, folder, header, netlist, corner, progress),
        (ModelBenchError, NetlistError, OSError), lambda folder: Path(folder) / LOG,
        lambda folder: f"ran {bench.name} on the model in {folder}", argv[1:])


if __name__ == "__main__":
    sys.exit(main())
