# Command line of the command benches: run folder, models, netlist and corner from signoff's environment

import argparse
import os
import subprocess
import sys
from pathlib import Path

LOW_POWER_SOURCE = "vlp lp_source 0 {lp*vdd}"


class SettingError(Exception):
    """A signoff setting that a command bench cannot use."""


def low_power(environ=os.environ):
    """The deck parameter lp from SIGNOFF_LP, 0 where signoff sets none.

    signoff writes an at-parameter into $SIGNOFF_HEADER, which a deck includes before the
    environment and the deck's own default, so the command bench must set it again after them.
    """
    value = environ.get("SIGNOFF_LP", "0").strip()
    try:
        number = float(value)
    except ValueError:
        raise SettingError(f"SIGNOFF_LP is {value!r}, not 0 or 1") from None
    if number not in (0.0, 1.0):
        raise SettingError(f"SIGNOFF_LP is {value!r}, not 0 or 1")
    return int(number)


def low_power_lines():
    """The LP drive for a deck built on the environment, after which nothing may set lp again."""
    return [f".param lp={low_power()}", LOW_POWER_SOURCE]


def main(prog, description, simulate, errors, log, done, argv=None):
    """Run simulate(folder, header, netlist, corner, progress) with signoff's SIGNOFF_* values as defaults.

    errors are the exceptions that end the run as a failure, log(folder) says where the logs are and
    done(folder) is the line printed after a run without failures. Returns the exit status: 0 when the
    simulation ran, 1 when it failed and 2 when a folder, header or netlist is missing.
    """
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of lna_core (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    arguments = parser.parse_args(argv)

    def progress(message):
        print(f"{prog}: {message}", file=sys.stderr, flush=True)

    missing = [name for name in ("folder", "header", "netlist") if not getattr(arguments, name)]
    if missing:
        progress(f"error: no {', '.join(missing)} given and no signoff environment to take it from")
        return 2
    try:
        progress(f"low-power select lp = {low_power()}")
        failures = simulate(arguments.folder, Path(arguments.header).resolve(), arguments.netlist,
                            arguments.corner, progress)
    except (SettingError, *errors) as error:
        progress(f"error: {error}")
        return 1
    if failures:
        for line in failures[:5]:
            progress(f"error: {line}")
        progress(f"error: the simulation failed; see {log(arguments.folder)}")
        return 1
    progress(done(arguments.folder))
    return 0


def run_decks(runs, failures):
    """Run ngspice on several decks at once, one process each, and wait for all of them.

    runs maps a name to (folder, deck, log). Returns the log lines that match failures and every bad
    exit, each after its run's name when there is more than one run.
    """
    started = {}
    for name, (folder, deck, log) in runs.items():
        stream = open(Path(folder) / log, "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                          stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), stream)

    # collect every process before judging any
    found = []
    for name, (process, stream) in started.items():
        status = process.wait()
        stream.close()
        folder, _, log = runs[name]
        prefix = f"{name}: " if len(runs) > 1 else ""
        text = (Path(folder) / log).read_text(errors="replace")
        found += [prefix + line.strip() for line in text.splitlines() if failures.search(line)]
        if status != 0:
            found.append(f"{prefix}ngspice exited with {status}")
    return found


def run_deck(folder, deck, log, failures):
    """Run ngspice on a deck in folder and return the log lines that match failures, and a bad exit."""
    return run_decks({deck: (folder, deck, log)}, failures)
