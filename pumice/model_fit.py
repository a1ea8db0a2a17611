# Model parameter fit

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model_bench
from .spicefiles import SpiceFileError, read_raw

ROOT = model_bench.ROOT
CONFIG = ROOT / "runs" / "model_fit.toml"
PROCESSES = {process: passives for (process, passives) in model_bench.CARDS}

BAND = (401e6, 406e6)
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0

# quantities in the order of the module's parameters
QUANTITIES = ("gin", "cin", "av", "fp", "rout", "cout", "vout", "v3", "vn", "in", "tau", "ion", "riref", "lnioff")
COEFFICIENTS = ("0", "v", "t", "v2", "t2", "vt", "v2t", "vt2", "v2t2")

# A trend whose worst point is off by more than this share of the value gets the next terms.
TREND_TOLERANCE = 0.01

# lnioff is a logarithm, so its tolerance is absolute (5 percent of the current)
ABSOLUTE = {"lnioff": 0.05}

# gain of a first-order rise is within 1 dB of final after this many time constants
SETTLE_TIME_CONSTANTS = -math.log(1 - 10 ** (-1 / 20))

# LP levels of the runs, and the prefix of each mode's coefficients in a card
MODES = {0: "full", 1: "low-power"}
PREFIXES = {0: "", 1: "lp_"}

# signoff names a run with --at lp=1 after its corner, as fit_tt_1v8_27_lp_1.0
RUN_NAME = re.compile(r"(?P<corner>.+?)(?:_lp_(?P<lp>[-+0-9.eE]+))?")


class FitError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typical"

    @property
    def key(self):
        return (self.process, round(self.vdd, 4), round(self.temp, 4), self.passives)


@dataclass
class Point:
    corner: Corner
    values: dict = field(default_factory=dict)
    data: dict = field(default_factory=dict)
    lp: int = 0


def read_corners(config):
    """Every corner of a configuration and of the files it includes."""
    corners = {}
    seen = set()

    def visit(path):
        path = Path(path) if Path(path).is_absolute() else ROOT / path
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise FitError(f"{path}: missing")
        try:
            text = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise FitError(f"{path}: {error}") from None
        includes = text.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(include)
        for entry in text.get("corner", []):
            res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
            if res != cap:
                raise FitError(f"{path}: corner {entry['name']} has resistors {res} and MIM {cap}")
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]), res)

    visit(config)
    return corners


def run_key(name):
    """Corner name and LP level of a run folder's name."""
    match = RUN_NAME.fullmatch(name)
    if match["lp"] is None:
        return match["corner"], 0
    try:
        level = float(match["lp"])
    except ValueError:
        raise FitError(f"run {name}: lp {match['lp']} is not a number") from None
    if level not in MODES:
        raise FitError(f"run {name}: lp {match['lp']} is neither 0 nor 1")
    return match["corner"], int(level)


def run_folders(folder, bench):
    """Each (corner, lp) run folder of one bench, from every signoff sim --out folder inside folder.

    Both modes must be there, at the same corners.
    """
    found = {}
    for path in sorted(Path(folder).glob(f"*/spec/{bench}/*")):
        if not path.is_dir():
            continue
        key = run_key(path.name)
        if key in found:
            raise FitError(f"{bench} at {key[0]} in the {MODES[key[1]]} mode was run twice: {found[key]} and {path}")
        found[key] = path
    if not found:
        raise FitError(f"{folder}: no {bench} runs")

    # refuse a mode that is missing anywhere
    corners = {lp: {name for name, level in found if level == lp} for lp in MODES}
    for lp, names in corners.items():
        if not names:
            raise FitError(f"{folder}: no {bench} runs in the {MODES[lp]} mode (--at lp={lp})")
    single = corners[0] ^ corners[1]
    if single:
        raise FitError(f"{bench} ran in one mode only at {', '.join(sorted(single))}")
    return found


def printed_figure(path, name):
    """The value printed last as 'name = number' in a log."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if not values:
        raise FitError(f"{path}: no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise FitError(f"{path}: {name} is not a number: {values[-1]!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{path}: {name} is {value}")
    return value


def bench_figure(folder, name):
    """A figure that a testbench printed, from its measurement's, its deck's or its command's log."""
    logs = [Path(folder) / log for log in ("post.log", "run.log", "command.log") if (Path(folder) / log).is_file()]
    if not logs:
        raise FitError(f"{folder}: no run.log, post.log or command.log")
    for log in logs:
        try:
            return printed_figure(log, name)
        except FitError:
            if log == logs[-1]:
                raise
    raise FitError(f"{folder}: no {name}")


def element_value(lines, name):
    """The value of a two-terminal element of the environment, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name:
            match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", words[3].lower())
            if not match:
                raise FitError(f"environment: {name} has no plain value: {line}")
            return float(match[1]) * scale.get(match[2] or "", 1.0)
    raise FitError(f"environment: no element {name}")


def load_elements(lines):
    """Names of the elements behind the RFOUT ammeter, found by walking their nets from rfout_load."""
    elements = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0].lower() == "vload":
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        elements.append((words[0].lower(), nodes))
    stops = {"0", "vdd", "rfout"}
    reached, names = {"rfout_load"}, set()
    for _ in range(len(elements)):
        grown = False
        for name, nodes in elements:
            if name not in names and reached & set(nodes):
                names.add(name)
                reached |= {node for node in nodes if node not in stops}
                grown = True
        if not grown:
            break
    if not names:
        raise FitError("environment: nothing is connected behind the RFOUT ammeter")
    return names


@dataclass
class Environment:
    port_ohms: float
    block_farads: float
    pad_farads: float
    load: set

    def external_admittance(self, omega, ohms):
        """Admittance that RFIN sees outside the IP: the pad, and the port through the DC block."""
        return 1j * omega * self.pad_farads + 1 / (ohms + 1 / (1j * omega * self.block_farads))


def environment():
    lines = model_bench.environment_lines("transistors")
    return Environment(element_value(lines, "rport"), element_value(lines, "cblock"),
                       element_value(lines, "cpad"), load_elements(lines))


def element_of(vector):
    """The top-level element that a noise vector belongs to, such as xdut or rbaseband."""
    rest = vector[len("onoise"):].lstrip("._")
    parts = rest.split(".")
    return parts[1] if len(parts) > 1 and len(parts[0]) == 1 else parts[0]


def noise_split(noise, load):
    """Output noise power of the port resistor, the load and the rest, from the element totals."""
    names = [name for name in noise if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = [name for name in names
              if not {name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]} - {name} & present]
    power = {"source": 0.0, "load": 0.0, "rest": 0.0}
    for name in totals:
        element = element_of(name)
        part = "source" if element == "rport" else "load" if element in load else "rest"
        power[part] += float(np.real(noise[name][0])) ** 2
    if "onoise_spectrum" not in noise:
        raise FitError("noise file without onoise_spectrum")
    total = float(np.real(noise["onoise_spectrum"][0])) ** 2
    if not math.isclose(sum(power.values()), total, rel_tol=0.01):
        raise FitError(f"noise contributions add up to {sum(power.values()):.4g} V^2/Hz, not {total:.4g}")
    if power["source"] <= 0:
        raise FitError("noise file without the port resistor's noise")
    return power


def vector(data, name, what):
    if name not in data:
        raise FitError(f"{what}: no vector {name}")
    return np.asarray(data[name])


def split_noise(port, other):
    """Input noise voltage and current from the noise power at RFIN with the port's resistance and another.

    Each argument is (|Z|^2 of RFIN to VSS, noise power referred to RFIN). The transistors' input
    noise is correlated (the channel noise of M1 reaches both), which an uncorrelated pair cannot
    follow at both resistances. The split is solved exactly, and where it asks for a negative power
    the other source alone carries the noise at the port's resistance.
    """
    matrix = np.array([[1.0, port[0]], [1.0, other[0]]])
    voltage, current = np.linalg.solve(matrix, np.array([port[1], other[1]]))
    if current < 0:
        voltage, current = port[1], 0.0
    elif voltage < 0:
        voltage, current = 0.0, port[1] / port[0]
    return float(math.sqrt(voltage)), float(math.sqrt(current))


def small_signal(port, output, operating, noises, env, frequency=model_bench.FREQUENCY):
    """Quantities of one point from its port and output sweeps, operating point and noise runs."""
    f = vector(port, "frequency", "port sweep").real
    if len(f) < 3 or not np.allclose(vector(output, "frequency", "output sweep").real, f):
        raise FitError("the port and output sweeps do not share their frequencies")
    centre = int(np.argmin(abs(f - frequency)))
    if abs(f[centre] - frequency) > 1e-6 * frequency:
        raise FitError(f"the sweep has no point at {frequency:g} Hz")
    omega = 2 * math.pi * f
    rfin = vector(port, "v(rfin)", "port sweep")
    rfout = vector(port, "v(rfout)", "port sweep")
    load_current = vector(port, "i(vload)", "port sweep")
    baseband = vector(port, "v(baseband)", "port sweep")

    # input admittance over the band, the pad taken off
    admittance = (1 - vector(port, "v(port)", "port sweep")) / env.port_ohms / rfin - 1j * omega * env.pad_farads
    band = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise FitError(f"the sweep has fewer than two points in {BAND[0]:g} to {BAND[1]:g} Hz")
    gin = float(np.mean(admittance[band].real))
    cin = float(np.sum(omega[band] * admittance[band].imag) / np.sum(omega[band] ** 2))

    # output impedance, with 1 A driven into RFOUT
    impedance = vector(output, "v(rfout)", "output sweep") / (1 - vector(output, "i(vload)", "output sweep"))
    output_admittance = 1 / impedance
    rout = float(1 / np.mean(output_admittance.real))
    cout = float(np.sum(omega * output_admittance.imag) / np.sum(omega ** 2))

    # open-circuit gain with one pole, fitted as 1/A = (1 + j f/fp)/av
    inverse = rfin / (rfout + load_current * impedance)
    real_part = float(np.mean(inverse.real))
    slope = float(np.sum(f * inverse.imag) / np.sum(f ** 2))
    if real_part <= 0 or slope <= 0:
        raise FitError("the open-circuit gain is not that of a non-inverting stage with a pole")
    av, fp = 1 / real_part, real_part / slope

    # bias and supply
    pin_current = float(vector(operating, "i(viref)", "operating point")[0].real)
    values = {
        "gin": gin, "cin": cin, "av": av, "fp": fp, "rout": rout, "cout": cout,
        "vout": float(vector(operating, "v(rfout)", "operating point")[0].real),
        "ion": float(-vector(operating, "i(vsupply)", "operating point")[0].real - pin_current),
        "riref": float(vector(operating, "v(iref)", "operating point")[0].real) / pin_current,
    }

    # input noise: referred to RFIN at two port resistances, split into voltage and current
    gain = baseband[centre] / rfin[centre]
    referred, noise_power = {}, {}
    for ohms, noise in noises.items():
        power = noise_split(noise, env.load)
        node = 1 / (admittance[centre] + env.external_admittance(omega[centre], ohms))
        referred[ohms] = (abs(node) ** 2, power["rest"] / abs(gain) ** 2)
        noise_power[ohms] = power
    others = [ohms for ohms in referred if ohms != env.port_ohms]
    if env.port_ohms not in referred or len(others) != 1:
        raise FitError(f"the noise split needs runs at {env.port_ohms:g} ohm and one other resistance")
    values["vn"], values["in"] = split_noise(referred[env.port_ohms], referred[others[0]])

    data = {"omega": omega[centre], "gain": gain, "load": rfout[centre] / load_current[centre],
            "load_transfer": baseband[centre] / rfout[centre], "impedance": impedance[centre],
            "gamma": 2 * vector(port, "v(port)", "port sweep")[centre] - 1,
            "input_transfer": abs(rfin[centre]), "noise": noise_power[env.port_ohms]}
    return values, data


def read_point(folder, corner, env, lp=0):
    """One corner's quantities in one mode from the files that pumice.model_data left."""
    side = "transistors"
    try:
        port = read_raw(Path(folder) / model_bench.PORT_SWEEP.format(side=side))
        output = read_raw(Path(folder) / model_bench.OUTPUT_SWEEP.format(side=side))
        operating = read_raw(Path(folder) / model_bench.OPERATING_POINT.format(side=side))
        noises = {ohms: read_raw(Path(folder) / model_bench.NOISE.format(side=side, ohms=ohms))
                  for ohms in model_bench.NOISE_OHMS}
    except SpiceFileError as error:
        raise FitError(str(error)) from None
    values, data = small_signal(port, output, operating, noises, env)
    return Point(corner, values, data, lp)


def offsets(corner):
    return corner.vdd - NOMINAL_VDD, corner.temp - NOMINAL_TEMP


def columns(dv, dt, level):
    """Design matrix of a trend over the axes on which the points differ.

    Level 0 is linear, 1 adds the squares, 2 the product and 3 the rest of the biquadratic, which on a
    3 x 3 grid passes through every point.
    """
    dv, dt = np.asarray(dv, float), np.asarray(dt, float)
    distinct = {"v": len(np.unique(np.round(dv, 6))), "t": len(np.unique(np.round(dt, 6)))}
    powers = {"v": (1, 0), "t": (0, 1), "v2": (2, 0), "t2": (0, 2), "vt": (1, 1), "v2t": (2, 1), "vt2": (1, 2),
              "v2t2": (2, 2)}
    levels = {"v": 0, "t": 0, "v2": 1, "t2": 1, "vt": 2, "v2t": 3, "vt2": 3, "v2t2": 3}
    names, matrix = ["0"], [np.ones_like(dv)]
    for name, (power_v, power_t) in powers.items():
        if levels[name] > level or distinct["v"] <= power_v or distinct["t"] <= power_t:
            continue
        names.append(name)
        matrix.append(dv ** power_v * dt ** power_t)
    return names, np.column_stack(matrix)


def fit_trend(dv, dt, values, absolute=None):
    """Coefficients of one quantity, raised from linear only as far as the points need."""
    values = np.asarray(values, float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise FitError("a trend needs finite values")
    for level in range(4):
        names, matrix = columns(dv, dt, level)
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        error = np.abs(matrix @ solution - values)
        limit = absolute if absolute is not None else TREND_TOLERANCE * np.abs(values)
        if np.all(error <= limit):
            break
    coefficients = dict.fromkeys(COEFFICIENTS, 0.0)
    coefficients.update(zip(names, map(float, solution)))
    return coefficients


def evaluate(coefficients, dv, dt):
    c = coefficients
    return (c["0"] + c["v"] * dv + c["t"] * dt + c["v2"] * dv ** 2 + c["t2"] * dt ** 2 + c["vt"] * dv * dt
            + c["v2t"] * dv ** 2 * dt + c["vt2"] * dv * dt ** 2 + c["v2t2"] * dv ** 2 * dt ** 2)


def iip3_to_v3(iip3_dbm, input_transfer, port_ohms):
    """Cubic voltage of v - v^3/v3^2 at RFIN for an IIP3 in available power per tone."""
    emf = math.sqrt(8 * port_ohms * 1e-3 * 10 ** (iip3_dbm / 10))
    return emf * input_transfer * math.sqrt(3 / 4)


def v3_to_iip3(v3, input_transfer, port_ohms):
    emf = v3 / math.sqrt(3 / 4) / input_transfer
    return 10 * math.log10(emf ** 2 / (8 * port_ohms) / 1e-3)


def fit(points, large):
    """Coefficients of every quantity for each process and mode, from the grid and the large-signal points.

    large maps each mode to a map of quantity (v3, tau, lnioff) to a list of (corner, value).
    """
    cards = {}
    for process in PROCESSES:
        cards[process] = {}
        for lp, mode in MODES.items():
            chosen = [point for point in points if point.corner.process == process and point.lp == lp]
            if not chosen:
                raise FitError(f"no grid point for process {process} in the {mode} mode")
            if lp not in large:
                raise FitError(f"no large-signal runs in the {mode} mode")
            cards[process][lp] = {}
            for quantity in QUANTITIES:
                if quantity in large[lp]:
                    samples = [(corner, value) for corner, value in large[lp][quantity] if corner.process == process]
                else:
                    samples = [(point.corner, point.values[quantity]) for point in chosen]
                if not samples:
                    raise FitError(f"no {quantity} for process {process} in the {mode} mode")
                dv, dt = zip(*(offsets(corner) for corner, _ in samples))
                cards[process][lp][quantity] = fit_trend(dv, dt, [value for _, value in samples],
                                                         ABSOLUTE.get(quantity))
    return cards


def quantities_at(card, corner):
    dv, dt = offsets(corner)
    return {quantity: evaluate(coefficients, dv, dt) for quantity, coefficients in card.items()}


def model_figures(values, data, env):
    """Gain, reflection and noise figure at the band centre that the fitted quantities give in the environment."""
    omega = data["omega"]
    admittance = values["gin"] + 1j * omega * values["cin"]
    open_gain = values["av"] / (1 + 1j * omega / (2 * math.pi * values["fp"]))
    impedance = 1 / (1 / values["rout"] + 1j * omega * values["cout"])
    gain = open_gain * data["load"] / (impedance + data["load"]) * data["load_transfer"]

    # reflection at the port through the DC block and pad
    node = 1 / (admittance + 1j * omega * env.pad_farads)
    port_impedance = 1 / (1j * omega * env.block_farads) + node
    gamma = (port_impedance - env.port_ohms) / (port_impedance + env.port_ohms)

    # noise figure with the transistors' load noise and the model's own input noise
    rfin = node / (port_impedance + env.port_ohms)
    source = 4 * BOLTZMANN * NOISE_KELVIN * env.port_ohms * abs(gain * rfin) ** 2
    external = 1 / (admittance + env.external_admittance(omega, env.port_ohms))
    own = abs(gain) ** 2 * (values["vn"] ** 2 + abs(external) ** 2 * values["in"] ** 2)
    figure = 1 + (own + data["noise"]["load"]) / source
    return 20 * math.log10(abs(gain)), gamma, 10 * math.log10(figure)


def transistor_figures(data, env):
    """The same figures from the transistors' own runs."""
    noise = data["noise"]
    source_gain = data["gain"] * data["input_transfer"]
    source = 4 * BOLTZMANN * NOISE_KELVIN * env.port_ohms * abs(source_gain) ** 2
    figure = 1 + (noise["rest"] + noise["load"]) / source
    return 20 * math.log10(abs(data["gain"])), data["gamma"], 10 * math.log10(figure)


def card_text(cards, command):
    """The parameter file: one .model card per process corner, with both modes' coefficients."""
    lines = [
        "* pumice-boost model parameters",
        f"* Generated by {command} from the extracted core; do not edit.",
        f"* Trends are about {NOMINAL_VDD} V and {NOMINAL_TEMP:g} C, per volt and per kelvin.",
        "* The full mode's coefficients come first, then the low-power mode's (_lp_) twins.",
    ]
    for process, modes in cards.items():
        missing = [mode for lp, mode in MODES.items() if lp not in modes]
        if missing:
            raise FitError(f"the card of process {process} has no {', '.join(missing)} mode")
        lines += ["", f"* {process} with {PROCESSES[process]} resistors and MIM",
                  f".model {model_bench.card_name(process, PROCESSES[process])} {model_bench.MODULE}"]
        for lp in MODES:
            for quantity in QUANTITIES:
                terms = [f"{quantity}_{PREFIXES[lp]}{name}={modes[lp][quantity][name]:.7g}" for name in COEFFICIENTS]
                lines += [f"+ {' '.join(terms[:5])}", f"+ {' '.join(terms[5:])}"]
    return "\n".join(lines) + "\n"


def large_signal(folder, corners, points, env, progress):
    """IIP3, wake-up time and power-down current in both modes from the project's own testbenches."""
    by_key = {(point.corner.key, point.lp): point for point in points}
    large = {lp: {"v3": [], "tau": [], "lnioff": []} for lp in MODES}
    measured = {"iip3": [], "wake": []}
    sources = (("twotone", "iip3_dbm", "v3"), ("wake", "wake_us", "tau"), ("model_supply", "ipd_na", "lnioff"))
    for bench, figure, quantity in sources:
        runs = run_folders(folder, bench)
        for (name, lp), path in runs.items():
            if name not in corners:
                raise FitError(f"{path}: corner {name} is not in the configuration")
            corner = corners[name]
            value = bench_figure(path, figure)
            if quantity == "v3":
                point = by_key.get((corner.key, lp))
                if point is None:
                    raise FitError(f"{name}: no grid point at the same process, supply, temperature and mode")
                large[lp][quantity].append((corner, iip3_to_v3(value, point.data["input_transfer"], env.port_ohms)))
                measured["iip3"].append((corner, lp, value, point))
            elif quantity == "tau":
                large[lp][quantity].append((corner, value * 1e-6 / SETTLE_TIME_CONSTANTS))
                measured["wake"].append((corner, lp, value))
            else:
                if value <= 0:
                    raise FitError(f"{path}: {figure} = {value} is not a current")
                large[lp][quantity].append((corner, math.log(value * 1e-9)))
        progress(f"read {figure} at {len(runs)} corners and modes")
    return large, measured


def report(cards, points, measured, env):
    """Residuals, model minus transistors, at every point in both modes."""
    lines = ["", "Small-signal residuals at 403 MHz (model minus transistors)", "",
             f"{'corner':<18} {'mode':<9} {'gain dB':>8} {'error':>7} {'S11 dB':>8} {'|dGamma|':>9} {'NF dB':>6} "
             f"{'error':>7}"]
    worst = {"gain": 0.0, "gamma": 0.0, "nf": 0.0}
    for point in points:
        values = quantities_at(cards[point.corner.process][point.lp], point.corner)
        gain_m, gamma_m, nf_m = model_figures(values, point.data, env)
        gain_t, gamma_t, nf_t = transistor_figures(point.data, env)
        errors = (gain_m - gain_t, abs(gamma_m - gamma_t), nf_m - nf_t)
        worst = {key: max(worst[key], abs(error)) for key, error in zip(worst, errors)}
        lines.append(f"{point.corner.name:<18} {MODES[point.lp]:<9} {gain_t:8.3f} {errors[0]:+7.3f} "
                     f"{20 * math.log10(abs(gamma_t)):8.2f} {errors[1]:9.4f} {nf_t:6.3f} {errors[2]:+7.3f}")
    lines += ["", f"worst: gain {worst['gain']:.3f} dB, reflection {worst['gamma']:.4f}, noise figure "
              f"{worst['nf']:.3f} dB", "", "Large-signal residuals (model minus transistors)", "",
              f"{'corner':<18} {'mode':<9} {'IIP3 dBm':>9} {'error':>7}"]
    for corner, lp, value, point in measured["iip3"]:
        v3 = quantities_at(cards[corner.process][lp], corner)["v3"]
        lines.append(f"{corner.name:<18} {MODES[lp]:<9} {value:9.2f} "
                     f"{v3_to_iip3(v3, point.data['input_transfer'], env.port_ohms) - value:+7.3f}")
    lines += ["", f"{'corner':<18} {'mode':<9} {'wake us':>9} {'error':>7}"]
    for corner, lp, value in measured["wake"]:
        tau = quantities_at(cards[corner.process][lp], corner)["tau"]
        lines.append(f"{corner.name:<18} {MODES[lp]:<9} {value:9.3f} {tau * SETTLE_TIME_CONSTANTS * 1e6 - value:+7.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_fit", description="Fit the model's parameters to transistor runs.")
    parser.add_argument("folder", help="folder holding the model_data, model_supply, twotone and wake runs")
    parser.add_argument("--config", default=str(CONFIG), help="configuration that names the corners")
    parser.add_argument("--output", default=str(model_bench.PARAMETERS), help="parameter file to write")
    arguments = parser.parse_args(argv)

    def progress(message):
        print(f"model_fit: {message}", file=sys.stderr, flush=True)

    try:
        env = environment()
        corners = read_corners(arguments.config)

        # read the grid in both modes
        points = []
        for (name, lp), path in run_folders(arguments.folder, "model_data").items():
            if name not in corners:
                raise FitError(f"{path}: corner {name} is not in the configuration")
            points.append(read_point(path, corners[name], env, lp))
        progress(f"read {len(points)} grid points in both modes")

        # fit and report
        large, measured = large_signal(arguments.folder, corners, points, env, progress)
        cards = fit(points, large)
        text = card_text(cards, "make model-fit (python -m pumice.model_fit)")
        summary = report(cards, points, measured, env)
    except FitError as error:
        progress(f"error: {error}")
        progress("no parameter file written")
        return 1

    Path(arguments.output).write_text(text)
    print(summary)
    progress(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
