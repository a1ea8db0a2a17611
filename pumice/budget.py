"""Noise budget of the gm-boosted common-gate LNA"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .spicefiles import SpiceFileError, device, read_raw, read_show

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
SINK_UNITS = 31
FOLLOWER_SINK_UNITS = 36
SOURCE_UNITS = 96
BASEBAND_OHMS = 1000.0

# Channel noise factor taken for every device. The kit's 0.15 um devices show more
# channel noise at 403 MHz than the long-channel 2/3, so the budget uses 1 and its
# inverter and sink terms still read low against .noise.
GAMMA = 1.0

CORE = "xdut.xcore."


@dataclass
class OperatingPoint:
    """Small-signal quantities of one corner, taken from a noise testbench run."""

    kelvin: float
    gm1: float
    gm_inverter: float
    gm3: float
    boost: complex
    input_ohms: complex
    load_ohms: float
    output_ohms: float
    feedback_ohms: float
    gate_ohms: float
    gm_sink: float
    gm_follower: float
    gm_follower_sink: float
    gm_source: float
    top_ohms: float
    drain_gain: complex
    mixer_gain: complex


def terms(point, gamma=GAMMA):
    """Noise factor terms (F - 1 shares) of the budget, each at the point's temperature."""
    scale = point.kelvin / REFERENCE_KELVIN
    boost = abs(point.boost)
    gm_rs = point.gm_inverter * SOURCE_OHMS
    rin = point.input_ohms.real
    drain = abs(point.drain_gain)
    mixer = abs(point.mixer_gain)

    # follower, mixer and load, referred to the source through the drain gain
    follower_volts2 = gamma * (point.gm_follower + point.gm_follower_sink) / point.gm_follower ** 2
    load_volts2 = BASEBAND_OHMS * (1 - mixer) ** 2 / mixer ** 2

    # M4's noise reaches the inverter through M3 in proportion to the TOP bypass
    top_share = point.gm3 * point.top_ohms / (1 + point.gm3 * point.top_ohms)

    return {
        "M1": scale * gamma / (1 + boost),
        "inverter M2, M3": scale * gamma * (boost / (1 + boost)) ** 2 / gm_rs,
        "R_OUT": scale * (boost / (1 + boost)) ** 2 / (point.gm_inverter * gm_rs * point.output_ohms),
        "load R_L": scale * (SOURCE_OHMS + rin) ** 2 / (SOURCE_OHMS * point.load_ohms),
        "sink M5": scale * gamma * point.gm_sink * SOURCE_OHMS,
        "R_F and R_G": scale * (SOURCE_OHMS / point.feedback_ohms
                                + 4 * point.output_ohms ** 2 / (point.gate_ohms * boost ** 2 * SOURCE_OHMS)),
        "follower, mixer, load": scale * (follower_volts2 + load_volts2) / (drain ** 2 * SOURCE_OHMS),
        "bias lines": scale * gamma * point.gm_source * top_share ** 2
        * (boost / (1 + boost)) ** 2 / (point.gm_inverter ** 2 * SOURCE_OHMS),
    }


# groups of instances in the .noise output, in the order of the budget
GROUPS = [
    ("M1", [r"xcore\.xm1\."]),
    ("inverter M2, M3", [r"xcore\.xm[23]\."]),
    ("R_OUT", [r"xcore\.xrout\."]),
    ("load R_L", [r"xcore\.xrl\."]),
    ("sink M5", [r"xcore\.xm5\["]),
    ("R_F and R_G", [r"xcore\.xr[fg]\."]),
    ("follower, mixer, load", [r"xcore\.xm6\.", r"xcore\.xm7\[", r"\.xswitch[12]\.", r"^onoise_rbaseband$"]),
    ("bias lines", [r"xcore\.xm4\[", r"xcore\.xmp[np]\.", r"xdut\.x(bias|ctrl|power)\."]),
]


def contribution_names(noise):
    """Names of the per-device totals in a noise plot (no per-mechanism parts)."""
    names = []
    for name in noise:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if re.search(r"_(thermal|1overf)$", name):
            continue
        if name.startswith("onoise.m."):
            model = [part for part in name.split(".") if part.startswith("msky130")]
            if not model or not name.endswith(model[0]):
                continue
        names.append(name)
    return names


def grouped(noise):
    """F - 1 shares of the .noise contributions, grouped as the budget's terms, and the source's temperature."""
    spectrum = noise["onoise_spectrum"][0]
    source = noise.get("onoise_rport")
    if source is None:
        raise SpiceFileError("no contribution of the port resistor rport")
    transfer = (spectrum / noise["inoise_spectrum"][0]) ** 2
    kelvin = source[0] ** 2 / (4 * BOLTZMANN * SOURCE_OHMS * transfer)
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * transfer

    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for name in contribution_names(noise):
        if name == "onoise_rport":
            continue
        power = noise[name][0] ** 2 / reference
        for group, patterns in GROUPS:
            if any(re.search(pattern, name) for pattern in patterns):
                shares[group] += power
                break
        else:
            shares["other"] += power
    total = 1 + (spectrum ** 2 - source[0] ** 2) / reference
    return shares, total, kelvin


def operating_point(folder, kelvin):
    """OperatingPoint from the files that the noise testbench writes."""
    folder = Path(folder)
    devices = read_show(folder / "budget_devices.txt")
    resistors = read_show(folder / "budget_resistors.txt")
    ac = read_raw(folder / "budget_ac.raw")

    def mos(name, model="nfet"):
        model = model if "_" in model else f"{model}_01v8"
        return device(devices, f"m.{CORE}{name}.msky130_fd_pr__{model}")

    def resistor(name):
        return sum(device(resistors, f"r.{CORE}{name}.{part}")["resistance"] for part in ("rbody", "rhead"))

    def node(name):
        return complex(ac[f"v({name})"][0])

    rfin = node("rfin")
    if abs(rfin) == 0:
        raise SpiceFileError("no signal at rfin")
    return OperatingPoint(
        kelvin=kelvin,
        gm1=mos("xm1")["gm"],
        gm_inverter=mos("xm2")["gm"] + mos("xm3", "pfet")["gm"],
        gm3=mos("xm3", "pfet")["gm"],
        boost=-node(CORE + "g1") / rfin,
        input_ohms=rfin / -complex(ac["i(vport)"][0]),
        load_ohms=resistor("xrl"),
        output_ohms=resistor("xrout"),
        feedback_ohms=resistor("xrf"),
        gate_ohms=resistor("xrg"),
        gm_sink=SINK_UNITS * mos("xm5[0]")["gm"],
        gm_follower=mos("xm6", "nfet_01v8_lvt")["gm"],
        gm_follower_sink=FOLLOWER_SINK_UNITS * mos("xm7[0]")["gm"],
        gm_source=SOURCE_UNITS * mos("xm4[0]", "pfet")["gm"],
        top_ohms=1 / (2 * math.pi * 403e6 * 20e-12),
        drain_gain=node(CORE + "d1"),
        mixer_gain=node("baseband") / node("rfout"),
    )


def report(folder, out=sys.stdout):
    """Print the budget beside the grouped .noise contributions of one run folder."""
    noise = read_raw(Path(folder) / "budget_noise.raw")
    shares, total, kelvin = grouped(noise)
    point = operating_point(folder, kelvin)
    budget = terms(point)

    out.write(f"noise budget at {kelvin - 273.15:.0f} C, 403 MHz ({folder})\n")
    out.write(f"{'term':24} {'budget':>8} {'.noise':>8}\n")
    for name, _ in GROUPS:
        out.write(f"{name:24} {budget[name]:8.3f} {shares[name]:8.3f}\n")
    out.write(f"{'other':24} {'':>8} {shares['other']:8.3f}\n")
    budget_total = 1 + sum(budget.values())
    out.write(f"{'total F':24} {budget_total:8.3f} {total:8.3f}\n")
    out.write(f"{'NF (dB)':24} {10 * math.log10(budget_total):8.2f} {10 * math.log10(total):8.2f}\n")
    out.write(f"input {point.input_ohms.real:.1f}{point.input_ohms.imag:+.1f}j ohm, boost |A| {abs(point.boost):.2f}, "
              f"Gm {point.gm_inverter * 1e3:.1f} mS, gm1 {point.gm1 * 1e3:.2f} mS\n")
    return budget, shares, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the noise budget beside .noise")
    parser.add_argument("folders", nargs="+", help="run folders of the noise testbench")
    arguments = parser.parse_args(argv)
    for folder in arguments.folders:
        try:
            report(folder)
        except (SpiceFileError, KeyError, ZeroDivisionError) as error:
            sys.stderr.write(f"budget: {folder}: {error}\n")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
