# Noise budget of the gm-boosted common-gate LNA

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .core import CELL, INSTANCE, find_groups, instance_prefix, simulated_name
from .netlist import NetlistError, cell_devices
from .spicefiles import SpiceFileError, instance_rows, read_raw, read_show_rows

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
BASEBAND_OHMS = 1000.0
FREQUENCY = 403e6

# poly sheet and gate contact for the gate-resistance term, which no model carries
# Both are the typical figures of the extraction section of the kit's Magic technology file
# (sky130A.tech): poly 48.2 ohm/sq, a licon on poly 152 ohm and the mcon above it 9.3 ohm.
# Every finger end has one licon and one mcon in the drawn core.
POLY_OHMS_PER_SQUARE = 48.2
CONTACT_OHMS = 152.0 + 9.3
GATE_RESISTANCE_GROUPS = ("M1", "M2", "M3", "M6")

# checks of the budget against .noise
MAIN_SHARE = 0.1
RATIO_LIMIT = 0.25
TOTAL_LIMIT_DB = 0.3
GATE_LIMIT_DB = 0.05
CURRENT_LIMIT = 0.01

NETLIST = "cells.spice"
REPLICAS = "budget_replicas.txt"

# budget terms and the groups of lna_core that make them
TERMS = [
    ("M1", ["M1"]),
    ("inverter M2, M3", ["M2", "M3"]),
    ("R_OUT", ["R_OUT"]),
    ("load R_L", ["R_L"]),
    ("sink M5", ["M5"]),
    ("R_F and R_G", ["R_F", "R_G"]),
    ("follower, mixer, load", ["M6", "M7"]),
    ("bias lines", ["M4", "precharge"]),
]
GATE_TERM = "gate resistance"

# testbench and sibling-cell elements, by their names in the environment and the top level
SWITCHES = re.compile(r"^m\.xswitch\d+\.")
OUTSIDE = [
    ("follower, mixer, load", re.compile(SWITCHES.pattern + r"|^rbaseband$")),
    ("bias lines", re.compile(r"^[mr]\.xdut\.x(bias|ctrl|power)\.")),
]


class BudgetError(Exception):
    """A budget that cannot be formed from a run's files."""


@dataclass
class DeviceNoise:
    """Drain current noise and small-signal values of a group of transistors, summed over its devices."""

    count: int
    density: float
    gm: float
    gmbs: float
    gds: float
    current: float
    kelvin: float

    @property
    def gamma(self):
        return self.density / (4 * BOLTZMANN * self.kelvin * self.gm)


@dataclass
class ResistorNoise:
    """Current noise of a group of resistors at zero bias, and their resistance in the circuit."""

    density: float
    ohms: float
    kelvin: float

    @property
    def factor(self):
        """Noise over that of an ideal resistor, 4kT/R."""
        return self.density * self.ohms / (4 * BOLTZMANN * self.kelvin)


@dataclass
class OperatingPoint:
    """What the budget takes from one run of the budget testbench."""

    kelvin: float
    devices: dict
    resistors: dict
    gate_ohms: dict
    top_farads: float
    coupling_farads: float
    boost: complex
    inverter_gain: complex
    coupling_gain: complex
    rfin_gain: complex
    drain_gain: complex
    follower_gain: complex
    mixer_gain: complex
    switch_siemens: float


def gate_resistance(devices):
    """Gate resistance of a group in the noise sense, from the drawn geometry.

    A finger of width W/nf and length L is R_sq (W/nf)/L end to end. Fed from both ends, its
    distributed resistance acts as a twelfth of that, and the contact R_c on each end adds R_c/2.
    The nf fingers of a device are in parallel, so R_g = (R_sq (W/nf)/(12 L) + R_c/2)/nf. Devices of one group add their gate noise as
    (w_i/w)^2 R_g,i over their share w_i/w of the group's width, and m parallel copies divide by m.
    """
    widths = [device.number("w") * device.copies for device in devices]
    total = sum(widths)
    if total <= 0:
        raise BudgetError(f"{devices[0].name}: no width")
    ohms = 0.0
    for device, width in zip(devices, widths):
        fingers = device.number("nf", 1.0)
        finger = device.number("w") / fingers
        single = (POLY_OHMS_PER_SQUARE * finger / (12 * device.number("l")) + CONTACT_OHMS / 2) / fingers
        ohms += (width / total) ** 2 * single / device.copies
    return ohms


def total_names(noise):
    """Names of the per-element totals in a noise plot, without their per-mechanism parts."""
    names = set(noise)
    totals = []
    for name in noise:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        stem = re.sub(r"_(thermal|1overf)$", "", name)
        if stem != name and stem in names or name.rpartition(".")[0] in names:
            continue
        totals.append(name)
    return totals


def element(name):
    """The element path of a noise contribution: m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 or rport."""
    if name.startswith("onoise."):
        return name[len("onoise."):]
    return name[len("onoise_"):]


def classifier(groups):
    """A function from element path to budget term, through the groups of lna_core."""
    owner = {}
    for term, members in TERMS:
        for group in members:
            for device in groups[group]:
                owner[instance_prefix(device)] = term

    def term_of(path):
        kind, _, rest = path.partition(".")
        if rest.startswith(INSTANCE):
            name = rest[len(INSTANCE):].split(".")[0]
            return owner.get(f"{INSTANCE}{name}", "other")
        for term, pattern in OUTSIDE:
            if pattern.search(path):
                return term
        return "other"

    return term_of


def grouped(noise, term_of):
    """F - 1 shares of the .noise contributions by budget term, the noise factor and the source's temperature."""
    spectrum = noise["onoise_spectrum"][0]
    source = noise.get("onoise_rport")
    if source is None:
        raise SpiceFileError("no contribution of the port resistor rport")
    transfer = (spectrum / noise["inoise_spectrum"][0]) ** 2
    kelvin = source[0] ** 2 / (4 * BOLTZMANN * SOURCE_OHMS * transfer)
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * transfer

    shares = {term: 0.0 for term, _ in TERMS}
    shares["other"] = 0.0
    for name in total_names(noise):
        if name == "onoise_rport":
            continue
        shares[term_of(element(name))] += noise[name][0] ** 2 / reference
    total = 1 + (spectrum ** 2 - source[0] ** 2) / reference
    return shares, total, kelvin


def read_replicas(folder):
    """[(replica name, group, device name, count)] that the budget testbench wrote."""
    path = Path(folder) / REPLICAS
    if not path.is_file():
        raise SpiceFileError(f"{path}: missing")
    replicas = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or not fields[3].isdigit():
            raise SpiceFileError(f"{path}: unreadable line {number}: {line!r}")
        replicas.append((fields[0], fields[1], fields[2], int(fields[3])))
    if not replicas:
        raise SpiceFileError(f"{path}: no replica")
    return replicas


def one_row(rows, prefix, path):
    found = instance_rows(rows, prefix)
    if len(found) != 1:
        raise SpiceFileError(f"{path}: {len(found)} rows for {prefix}")
    return found[0][1]


def replica_noise(folder, groups, kelvin):
    """DeviceNoise and ResistorNoise of every replicated group, from the replicas' own run."""
    folder = Path(folder)
    noise = read_raw(folder / "budget_replicas.raw")
    devices = read_show_rows(folder / "budget_replica_devices.txt")
    resistors = read_show_rows(folder / "budget_replica_resistors.txt")
    circuit_resistors = read_show_rows(folder / "budget_resistors.txt")
    transistors, passives = {}, {}
    for name, group, _, count in read_replicas(folder):
        parts = [key for key in total_names(noise) if element(key).startswith(f"m.{name}.")
                 or element(key).startswith(f"r.{name}.")]
        if not parts:
            raise SpiceFileError(f"budget_replicas.raw: no noise of {name} ({group})")
        density = count * sum(noise[key][0] ** 2 for key in parts)
        if group.startswith("M"):
            values = one_row(devices, f"m.{name}.", "budget_replica_devices.txt")
            missing = [key for key in ("gm", "gmbs", "gds", "id") if key not in values]
            if missing:
                raise SpiceFileError(f"budget_replica_devices.txt: no {', '.join(missing)} of {name}")
            entry = transistors.setdefault(group, DeviceNoise(0, 0.0, 0.0, 0.0, 0.0, 0.0, kelvin))
            entry.count += count
            entry.density += density
            entry.gm += count * values["gm"]
            entry.gmbs += count * values["gmbs"]
            entry.gds += count * values["gds"]
            entry.current += count * abs(values["id"])
        else:
            rows = instance_rows(resistors, f"r.{name}.")
            if not rows:
                raise SpiceFileError(f"budget_replica_resistors.txt: no rows of {name}")
            entry = passives.setdefault(group, ResistorNoise(0.0, 0.0, kelvin))
            entry.density += density
            entry.ohms = 1 / (1 / entry.ohms + count / sum(values["resistance"] for _, values in rows)) \
                if entry.ohms else sum(values["resistance"] for _, values in rows) / count

    # the circuit's own resistance, which carries the bias
    for group, entry in passives.items():
        conductance = 0.0
        for device in groups[group]:
            rows = instance_rows(circuit_resistors, f"r.{instance_prefix(device)}.")
            if not rows:
                raise SpiceFileError(f"budget_resistors.txt: no rows of {device.name}")
            conductance += 1 / sum(values["resistance"] for _, values in rows)
        entry.ohms = 1 / conductance
    return transistors, passives


def circuit_currents(rows, devices, groups):
    """Drain current of every group in the testbench's show table, found through the cut names."""
    owner = {device.name: group for group, members in groups.items() for device in members}
    names = {device.name: simulated_name(device) for device in devices}
    currents = {group: 0.0 for group in groups}
    counts = {group: 0 for group in groups}
    for row, values in rows:
        key = row.lower()
        if not key.startswith(f"m.{INSTANCE}"):
            continue
        candidates = {owner.get(name, "") for name, full in names.items() if full.startswith(key)}
        if not candidates:
            raise SpiceFileError(f"show row {row} is no device of {CELL}")
        if len(candidates) != 1:
            raise SpiceFileError(f"show cut {row} too short to tell {' from '.join(sorted(candidates))}")
        group = candidates.pop()
        if group:
            if "id" not in values:
                raise SpiceFileError(f"show row {row} has no id")
            currents[group] += abs(values["id"])
            counts[group] += 1
    for group, members in groups.items():
        if members[0].kind in ("nfet", "pfet") and counts[group] != len(members):
            raise SpiceFileError(f"show table has {counts[group]} rows for the {len(members)} devices of {group}")
    return currents


def switch_conductance(rows):
    """Channel conductance of the testbench's mixer switches, held on at zero drain-source voltage."""
    switches = [values for row, values in rows if SWITCHES.search(row.lower())]
    if not switches or any("gds" not in values for values in switches):
        raise SpiceFileError("budget_devices.txt: no gds of the mixer switches xswitch1, xswitch2")
    siemens = sum(values["gds"] for values in switches)
    if siemens <= 0:
        raise SpiceFileError("budget_devices.txt: the mixer switches conduct nothing")
    return siemens


def capacitance(rows, devices, path):
    farads = 0.0
    for device in devices:
        found = instance_rows(rows, f"c.{instance_prefix(device)}.")
        if not found:
            raise SpiceFileError(f"{path}: no capacitor of {device.name}")
        farads += sum(values["capacitance"] for _, values in found)
    return farads


def operating_point(folder, kelvin):
    """OperatingPoint of one run folder of the budget testbench, with a check of the replicas' currents."""
    folder = Path(folder)
    path = folder / NETLIST
    if not path.is_file():
        raise SpiceFileError(f"{path}: missing")
    text = path.read_text()
    groups = find_groups(text)
    _, _, devices = cell_devices(text, CELL)
    transistors, passives = replica_noise(folder, groups, kelvin)

    # replicas must carry their devices' currents
    rows = read_show_rows(folder / "budget_devices.txt")
    currents = circuit_currents(rows, devices, groups)
    for group, entry in transistors.items():
        if abs(entry.current - currents[group]) > CURRENT_LIMIT * currents[group]:
            raise BudgetError(f"the replicas of {group} carry {entry.current * 1e3:.4f} mA against "
                              f"{currents[group] * 1e3:.4f} mA in the circuit")

    capacitors = read_show_rows(folder / "budget_capacitors.txt")
    ac = read_raw(folder / "budget_ac.raw")

    def node(name):
        key = f"v({name})"
        if key not in ac:
            raise SpiceFileError(f"budget_ac.raw: no {key}")
        return complex(ac[key][0])

    rfin = node("rfin")
    if abs(rfin) == 0:
        raise SpiceFileError("no signal at rfin")
    return OperatingPoint(
        kelvin=kelvin,
        devices=transistors,
        resistors=passives,
        gate_ohms={group: gate_resistance(groups[group]) for group in GATE_RESISTANCE_GROUPS},
        top_farads=capacitance(capacitors, groups["C_TOP"], "budget_capacitors.txt"),
        coupling_farads=capacitance(capacitors, groups["C_C"], "budget_capacitors.txt"),
        boost=-node(INSTANCE + "g1") / rfin,
        inverter_gain=node(INSTANCE + "xout") / node(INSTANCE + "xin"),
        coupling_gain=node(INSTANCE + "g1") / node(INSTANCE + "xout"),
        rfin_gain=rfin,
        drain_gain=node(INSTANCE + "d1"),
        follower_gain=node("rfout") / node(INSTANCE + "d1"),
        mixer_gain=node("baseband") / node("rfout"),
        switch_siemens=switch_conductance(rows),
    )


def input_network(point):
    """Output per unit current injected at RFIN and at D1, and per volt of the 50 ohm source, at D1.

    M1 is taken as a boosted common-gate device, i = -(gm (1 + A) + gmb) v_s + gds (v_d - v_s) from
    D1 into RFIN, and the rest of each node is found from the signal that the ac analysis gives there.
    """
    m1 = point.devices["M1"]
    source, drain = point.rfin_gain, point.drain_gain
    transconductance = m1.gm * (1 + point.boost) + m1.gmbs
    channel = -transconductance * source + m1.gds * (drain - source)
    rfin_load = ((1 - source) / SOURCE_OHMS + channel) / source
    drain_load = -channel / drain

    # nodal equations of RFIN and D1, solved for the drain voltage
    a, b = -1 / SOURCE_OHMS - transconductance - m1.gds - rfin_load, m1.gds
    c, d = transconductance + m1.gds, -m1.gds - drain_load
    determinant = a * d - b * c

    def drain_volts(into_rfin, into_drain):
        return (a * -into_drain - c * -into_rfin) / determinant

    return drain_volts(1, 0), drain_volts(0, 1), drain


def terms(point):
    """F - 1 shares of the budget, from each group's own noise density at its operating point."""
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN
    scale = point.kelvin / REFERENCE_KELVIN
    omega = 2 * math.pi * FREQUENCY
    m1, m2, m3 = (point.devices[name] for name in ("M1", "M2", "M3"))
    inverter_gm = m2.gm + m3.gm

    # transfer of a noise at each node, relative to the 290 K source
    per_rfin, per_d1, signal = input_network(point)
    relative = 1 / (abs(signal) ** 2 * SOURCE_OHMS)
    per_drain_current = abs(per_rfin - per_d1) ** 2 * relative
    per_gate_volt = m1.gm ** 2 * per_drain_current
    xout_ohms = abs(point.inverter_gain) / inverter_gm
    per_xout_current = (xout_ohms * abs(point.coupling_gain)) ** 2 * per_gate_volt
    per_rfin_current = abs(per_rfin) ** 2 * relative
    per_d1_current = abs(per_d1) ** 2 * relative
    per_d1_volt = relative

    def current(group):
        entry = point.devices.get(group) or point.resistors[group]
        return entry.density / reference

    # The follower drives RFOUT as a source gm6 Z_F v(D1) behind Z_F, into the loop Z_L of C_MIX, the
    # switches and R_BB; Z_L = R_BB / (v(BB) / v(RFOUT)), and the loaded gain gm6 (Z_F || Z_L) gives Z_F.
    # The channel noise of M6 and M7 is a gate voltage i / gm6. A noise voltage in series in the loop
    # reaches BB as the signal's source does, through R_BB / (Z_F + Z_L): the switches' 4kT / gds at once,
    # R_BB's own 4kT R_BB from the other side, through (Z_F + Z_L - R_BB) / R_BB. Both refer to the
    # gate through gm6 Z_F.
    follower = point.devices["M6"]
    loop_ohms = BASEBAND_OHMS / point.mixer_gain
    follower_ohms = 1 / (follower.gm / point.follower_gain - 1 / loop_ohms)
    per_gate = 1 / abs(follower.gm * follower_ohms) ** 2
    follower_volts2 = (current("M6") + current("M7")) / follower.gm ** 2
    switch_volts2 = scale / point.switch_siemens * per_gate
    load_volts2 = scale * BASEBAND_OHMS * abs((follower_ohms + loop_ohms) / BASEBAND_OHMS - 1) ** 2 * per_gate

    # M4 reaches the inverter through M3 against the bypass of TOP, and R_G through C_C into XOUT
    top_ohms = 1 / (omega * point.top_farads)
    top_share = m3.gm * top_ohms / (1 + m3.gm * top_ohms)
    gate_node = abs(1 / (1j * omega * point.coupling_farads) + xout_ohms) ** 2

    budget = {
        "M1": current("M1") * per_drain_current,
        "inverter M2, M3": (current("M2") + current("M3")) * per_xout_current,
        "R_OUT": current("R_OUT") * per_xout_current,
        "load R_L": current("R_L") * per_d1_current,
        "sink M5": current("M5") * per_rfin_current,
        "R_F and R_G": current("R_F") * (per_rfin_current + per_xout_current)
        + current("R_G") * gate_node * per_gate_volt,
        "follower, mixer, load": (follower_volts2 + switch_volts2 + load_volts2) * per_d1_volt,
        "bias lines": current("M4") * top_share ** 2 * per_xout_current,
    }
    ohms = point.gate_ohms
    budget[GATE_TERM] = scale * (ohms["M1"] * per_gate_volt
                                 + (ohms["M2"] * m2.gm ** 2 + ohms["M3"] * m3.gm ** 2) * per_xout_current
                                 + ohms["M6"] * per_d1_volt)
    return budget


def checks(budget, shares, total):
    """Misses of the budget against .noise: main terms beyond 25%, the total and the gate-resistance term."""
    misses = []
    excess = total - 1
    for term, _ in TERMS:
        if shares[term] < MAIN_SHARE * excess:
            continue
        ratio = budget[term] / shares[term]
        if abs(ratio - 1) > RATIO_LIMIT:
            misses.append((miss_key(term), f"{term}: budget {budget[term]:.4f} is {ratio:.2f} times .noise {shares[term]:.4f}"))
    budget_total = 1 + sum(budget[term] for term, _ in TERMS)
    difference = 10 * math.log10(budget_total / total)
    if abs(difference) > TOTAL_LIMIT_DB:
        misses.append((miss_key("total"), f"total: the budget is {difference:+.2f} dB from .noise"))
    gate_db = 10 * math.log10((total + budget[GATE_TERM]) / total)
    if gate_db > GATE_LIMIT_DB:
        misses.append((miss_key(GATE_TERM), f"{GATE_TERM}: {gate_db:.3f} dB, more than {GATE_LIMIT_DB} dB"))
    return misses, budget_total, gate_db


def report(folder, out=sys.stdout):
    """Print the budget beside the grouped .noise contributions of one run folder. Returns the misses."""
    folder = Path(folder)
    groups = find_groups((folder / NETLIST).read_text()) if (folder / NETLIST).is_file() else None
    if groups is None:
        raise SpiceFileError(f"{folder / NETLIST}: missing")
    shares, total, kelvin = grouped(read_raw(folder / "budget_noise.raw"), classifier(groups))
    point = operating_point(folder, kelvin)
    budget = terms(point)
    misses, budget_total, gate_db = checks(budget, shares, total)

    # terms beside .noise
    out.write(f"noise budget at {kelvin - 273.15:.0f} C, {FREQUENCY / 1e6:.0f} MHz ({folder})\n")
    out.write(f"{'term':24} {'budget':>8} {'.noise':>8} {'ratio':>6}\n")
    for term, _ in TERMS:
        ratio = f"{budget[term] / shares[term]:6.2f}" if shares[term] > 0 else f"{'':>6}"
        out.write(f"{term:24} {budget[term]:8.4f} {shares[term]:8.4f} {ratio}\n")
    out.write(f"{'other (not budgeted)':24} {'':>8} {shares['other']:8.4f}\n")
    out.write(f"{GATE_TERM:24} {budget[GATE_TERM]:8.4f} {'':>8}        {gate_db:.3f} dB\n")
    out.write(f"{'total F':24} {budget_total:8.3f} {total:8.3f}\n")
    out.write(f"{'NF (dB)':24} {10 * math.log10(budget_total):8.2f} {10 * math.log10(total):8.2f}\n")
    out.write(f"{'NF with R_g (dB)':24} {10 * math.log10(budget_total + budget[GATE_TERM]):8.2f} "
              f"{10 * math.log10(total + budget[GATE_TERM]):8.2f}\n")

    # each group's own noise
    out.write(f"{'group':8} {'devices':>7} {'gm mS':>8} {'id mA':>8} {'gamma':>6}\n")
    for group, entry in point.devices.items():
        out.write(f"{group:8} {entry.count:7d} {entry.gm * 1e3:8.3f} {entry.current * 1e3:8.4f} {entry.gamma:6.2f}\n")
    for group, entry in point.resistors.items():
        out.write(f"{group:8} {'':>7} {entry.ohms:8.1f} ohm {'':>4} {entry.factor:6.3f} of 4kT/R\n")
    out.write("gate resistance: " + ", ".join(f"{group} {ohms:.2f} ohm" for group, ohms in point.gate_ohms.items())
              + f" at {POLY_OHMS_PER_SQUARE:g} ohm/sq and {CONTACT_OHMS:g} ohm a finger end\n")
    out.write(f"boost |A| {abs(point.boost):.2f}, Gm {(point.devices['M2'].gm + point.devices['M3'].gm) * 1e3:.1f} mS, "
              f"gm1 {point.devices['M1'].gm * 1e3:.2f} mS\n")
    for _, miss in misses:
        out.write(f"miss: {miss}\n")
    return misses, budget, shares, total, gate_db


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the noise budget beside .noise")
    parser.add_argument("folders", nargs="*", help="run folders of the budget testbench (default: $SIGNOFF_DIR)")
    parser.add_argument("--figures", action="store_true",
                        help="print only the figures, for signoff, and leave the misses to make budget")
    parser.add_argument("--pending", default="signoff/pending",
                        help="list whose budget_ keys name the misses that are known and do not fail")
    arguments = parser.parse_args(argv)
    folders = arguments.folders or [os.environ.get("SIGNOFF_DIR", "")]
    status = 0
    for folder in folders:
        if not folder:
            sys.stderr.write("budget: no run folder given and no $SIGNOFF_DIR\n")
            return 2
        try:
            if arguments.figures:
                misses, budget, shares, total, gate_db = report(folder, out=sys.stderr)
                budget_total = 1 + sum(budget[term] for term, _ in TERMS)
                print(f"nf_db = {10 * math.log10(total):.4f}")
                print(f"nf_budget_db = {10 * math.log10(budget_total):.4f}")
                print(f"gate_resistance_db = {gate_db:.4f}")
                continue
            misses = report(folder)[0]
        except (SpiceFileError, NetlistError, BudgetError, KeyError, ZeroDivisionError) as error:
            sys.stderr.write(f"budget: {folder}: error: {error}\n")
            return 1
        try:
            listed = listed_misses(arguments.pending)
        except OSError as error:
            sys.stderr.write(f"budget: {error}\n")
            return 1
        corner = Path(folder).name
        open_misses = []
        for key, miss in misses:
            if f"{key}_{corner}" in listed:
                print(f"listed miss: {miss} ({key}_{corner} in {arguments.pending})")
            else:
                open_misses.append(miss)
        missed = {f"{key}_{corner}" for key, _ in misses}
        stale = [key for key in listed if key.endswith(f"_{corner}") and key not in missed]
        for key in stale:
            sys.stderr.write(f"budget: {key} is listed in {arguments.pending}, but nothing misses under it\n")
        if open_misses or stale:
            sys.stderr.write(f"budget: {folder}: {len(open_misses)} miss(es) against .noise that are not listed\n")
            status = 1
    return status


def listed_misses(path):
    """Keys of the budget's misses listed in the pending file, such as budget_m1_tt."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("budget_"):
            keys.add(fields[0])
    return keys


def miss_key(term):
    """The pending key of a missed term without its corner: budget_ and the term in lower case."""
    return "budget_" + re.sub(r"[^a-z0-9]+", "_", term.lower()).strip("_")


if __name__ == "__main__":
    sys.exit(main())
