# Model against transistors

import math
import os
import re
import sys
from pathlib import Path

from . import command_bench, loop_deck
from .netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = loop_deck.ENVIRONMENT
OSDI = ROOT / "build" / "model" / "pumice_boost.osdi"
PARAMETERS = ROOT / "model" / "pumice_boost_parameters.spice"
MODULE = "pumice_boost"

# sweeps shared by the fit and the comparison
FREQUENCY = 403e6
SWEEP = (300e6, 500e6, 201)
NOISE_OHMS = (50, 200)
PORT_OHMS = 50

# one card for each process corner, with the passives that go with it
CARDS = {("tt", "typical"): "tt", ("ss", "high"): "ss", ("ff", "low"): "ff"}

SIDES = ("transistors", "model")
FIGURES = ("gain_db", "gamma_re", "gamma_im", "nf_db")

# files that a run writes
OPERATING_POINT = "{side}_op.raw"
PORT_SWEEP = "{side}_port.raw"
OUTPUT_SWEEP = "{side}_output.raw"
NOISE = "{side}_noise_{ohms}.raw"

# log lines that void a run
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"not available or has zero length|unable to open|undefined parameter|is not a valid|"
    r"singular matrix|transient op|no such device|unknown parameter|could not find", re.I)


class ModelBenchError(Exception):
    pass


def card_name(process, passives):
    """The .model card for a process corner and its resistor and MIM corner."""
    passives = (passives or "typical").lower()
    if passives in ("nom", "nominal", "typ"):
        passives = "typical"
    key = (process.lower(), passives)
    if key not in CARDS:
        raise ModelBenchError(f"the model has no card for process {process} with {passives} passives")
    return f"{MODULE}_{CARDS[key]}"


def environment_lines(side, card=None, probes=True):
    """The common environment with, for the model, the instance in place of xdut.

    With probes, the IREF pin and the load at RFOUT are moved behind ammeters, which the deck places.
    """
    lines = []
    found = {"xdut": 0, "load": 0}
    for line in loop_deck.environment_lines():
        words = line.split()
        name = words[0].lower() if words else ""

        # leave the transistors' top level out of the model deck
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            if side == "model" and Path(match[1]).name == "pumice_boost.spice":
                continue

        # put an ammeter in the IREF pin, and swap the device under test for the model
        elif name == "xdut":
            found["xdut"] += 1
            if len(words) != 9:
                raise ModelBenchError(f"{ENVIRONMENT}: xdut should have seven ports and a subcircuit: {line}")
            nodes = ["iref_pin" if probes and word.lower() == "iref" else word for word in words[1:8]]
            line = " ".join(["ndut", *nodes, card] if side == "model" else ["xdut", *nodes, words[8]])

        # move the load onto its own node behind an ammeter
        elif probes and name and not name.startswith("*") and "rfout" in [word.lower() for word in words[1:]]:
            found["load"] += 1
            line = " ".join([words[0], *["rfout_load" if word.lower() == "rfout" else word for word in words[1:]]])
        lines.append(line)
    if found != {"xdut": 1, "load": 1 if probes else 0}:
        raise ModelBenchError(f"{ENVIRONMENT}: expected one xdut and one load on rfout, found {found}")
    return lines


def deck_text(side, header, corner, netlist=None, card=None, lp=0):
    """One deck: operating point, port and output sweeps, and noise with two port resistances.

    signoff places an at value of lp in the header, before the environment, so the deck sets lp
    again after it.
    """
    start, stop, points = SWEEP
    lines = [f"* pumice-boost {side} for the model comparison at {corner}", f'.include "{header}"']
    if side == "model":
        lines.append(f'.include "{PARAMETERS}"')
    else:
        lines.append(f'.include "{netlist}"')
    lines += [
        *environment_lines(side, card),
        f".param lp={lp}",
        command_bench.LOW_POWER_SOURCE,
        "vsupply vdd_source 0 {vdd}",
        "ven enable_source 0 {vdd}",
        "vport port_source 0 dc 0 ac 1",
        "vload rfout rfout_load dc 0",
        "viref iref iref_pin dc 0",
        "iout 0 rfout dc 0 ac 0",
        "",
        ".control",
    ]
    if side == "model":
        lines.append(f"pre_osdi {OSDI}")
    lines += [
        "set num_threads=1",
        "set filetype=ascii",
        "",
        "* operating point",
        "op",
        f"write {OPERATING_POINT.format(side=side)} v(rfout) v(rfin) v(iref) i(vsupply) i(viref)",
        "",
        "* figures at the band centre",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let gain_db = db(v(baseband)/v(rfin))",
        "let gamma = 2*v(port) - 1",
        "let gamma_re = real(gamma)",
        "let gamma_im = imag(gamma)",
        'echo "gain_db = $&gain_db"',
        'echo "gamma_re = $&gamma_re"',
        'echo "gamma_im = $&gamma_im"',
        "",
        "* port sweep",
        f"ac lin {points} {start:g} {stop:g}",
        f"write {PORT_SWEEP.format(side=side)} v(port) v(rfin) v(rfout) v(baseband) i(vload)",
        "",
        "* output impedance, current into RFOUT with the port at rest",
        "alter @vport[acmag] = 0",
        "alter @iout[acmag] = 1",
        f"ac lin {points} {start:g} {stop:g}",
        f"write {OUTPUT_SWEEP.format(side=side)} v(rfout) v(baseband) i(vload)",
        "alter @iout[acmag] = 0",
        "alter @vport[acmag] = 1",
    ]
    for ohms in NOISE_OHMS:
        lines += [
            "",
            f"* noise with a {ohms} ohm port, port resistor taken at 290 K",
            f"alter rport {ohms}",
            f"noise v(baseband) vport lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
            f"write {NOISE.format(side=side, ohms=ohms)} all",
        ]
        if ohms == PORT_OHMS:
            lines += [
                "let transfer = (onoise_spectrum/inoise_spectrum)^2",
                f"let source_290k = 4*1.380649e-23*290*{PORT_OHMS}*transfer",
                "let nf_db = 10*log10(1 + (onoise_spectrum^2 - onoise_rport^2)/source_290k)",
                'echo "nf_db = $&nf_db"',
            ]
    lines += [f"alter rport {PORT_OHMS}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def outputs(side):
    return [OPERATING_POINT.format(side=side), PORT_SWEEP.format(side=side), OUTPUT_SWEEP.format(side=side),
            *[NOISE.format(side=side, ohms=ohms) for ohms in NOISE_OHMS]]


def read_figures(text, name):
    """The figures that a deck echoed, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in FIGURES:
            if match[1] in figures:
                raise ModelBenchError(f"{name}: {match[1]} printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ModelBenchError(f"{name}: {match[1]} is not a number: {match[2]!r}") from None
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise ModelBenchError(f"{name}: no {', '.join(missing)}")
    bad = [figure for figure, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise ModelBenchError(f"{name}: {', '.join(bad)} is not finite")
    return figures


def run_decks(folder, decks, progress):
    """Run every deck at once, one ngspice each. Returns the failure lines and each side's log."""
    folder = Path(folder)
    for side, text in decks.items():
        for output in outputs(side):
            (folder / output).unlink(missing_ok=True)
        (folder / f"{side}.sp").write_text(text)
    progress(f"running {', '.join(decks)} in {folder}")
    failures = command_bench.run_decks({side: (folder, f"{side}.sp", f"{side}.log") for side in decks}, FAILURES)

    # read the logs and check the outputs of every side
    logs = {}
    for side in decks:
        logs[side] = (folder / f"{side}.log").read_text(errors="replace")
        missing = [output for output in outputs(side) if not (folder / output).is_file()]
        if missing:
            failures.append(f"{side}: ngspice wrote no {', '.join(missing)}")
    return failures, logs


def errors(transistors, model):
    """Differences at the band centre: gain in dB, reflection as a complex distance, noise figure in dB."""
    gamma = {side: complex(figures["gamma_re"], figures["gamma_im"])
             for side, figures in (("transistors", transistors), ("model", model))}
    return {
        "gain_error_db": abs(model["gain_db"] - transistors["gain_db"]),
        "s11_error": abs(gamma["model"] - gamma["transistors"]),
        "nf_error_db": abs(model["nf_db"] - transistors["nf_db"]),
        "gain_transistors_db": transistors["gain_db"],
        "gain_model_db": model["gain_db"],
        "s11_transistors_db": 20 * math.log10(abs(gamma["transistors"])),
        "s11_model_db": 20 * math.log10(abs(gamma["model"])),
        "nf_transistors_db": transistors["nf_db"],
        "nf_model_db": model["nf_db"],
    }


def corner_card():
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise ModelBenchError("SIGNOFF_PROCESS is not set")
    return card_name(process, os.environ.get("SIGNOFF_RES"))


def check_model_files():
    for path, what in ((OSDI, "the compiled model (make model)"), (PARAMETERS, "the parameter file")):
        if not path.is_file():
            raise ModelBenchError(f"{path}: missing, {what}")


def compare(folder, header, netlist, corner, progress):
    """Simulate both sides and print the differences. Returns the failure lines."""
    check_model_files()
    card, lp = corner_card(), command_bench.low_power()
    progress(f"model card {card}, lp {lp}")
    decks = {"transistors": deck_text("transistors", header, corner, netlist=Path(netlist).resolve(), lp=lp),
             "model": deck_text("model", header, corner, card=card, lp=lp)}
    failures, logs = run_decks(folder, decks, progress)
    if failures:
        return failures
    figures = {side: read_figures(logs[side], f"{side}.log") for side in SIDES}
    for name, value in errors(figures["transistors"], figures["model"]).items():
        print(f"{name} = {value:.4f}")
    return []


def collect(folder, header, netlist, corner, progress):
    """Simulate the transistors alone and keep their files for the fit."""
    lp = command_bench.low_power()
    progress(f"lp {lp}")
    decks = {"transistors": deck_text("transistors", header, corner, netlist=Path(netlist).resolve(), lp=lp)}
    failures, logs = run_decks(folder, decks, progress)
    if failures:
        return failures
    figures = read_figures(logs["transistors"], "transistors.log")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"nf_db = {figures['nf_db']:.4f}")
    return []


def main(argv=None):
    return command_bench.main(
        "model_bench", "Compare the model with the transistors at one corner.", compare,
        (ModelBenchError, NetlistError, OSError), lambda folder: Path(folder) / "transistors.log",
        lambda folder: f"compared both sides in {folder}", argv)


if __name__ == "__main__":
    sys.exit(main())
