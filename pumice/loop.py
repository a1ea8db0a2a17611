# Gain and phase margins of the gm-boost loop

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .spicefiles import SpiceFileError, read_raw
from .waveform import MeasurementError, command_line

SOURCES = {"50ohm": 50.0, "16p7ohm": 16.7, "150ohm": 150.0}
INJECTIONS = ("voltage", "current")
START = 1e3
STOP = 20e9
POINTS_PER_DECADE = 100
MIN_POINTS_PER_DECADE = 50
MAX_PHASE_STEP_DEG = 30.0
BAND_CENTRE = 403e6
CLOSED_LOOP_DB = 20.0
NEAR_CROSSING_DEG = 10.0
END_BAND_DEG = 90.0

# vectors written by the loop testbench
DRIVER = "v(xdut.xcore.loop_driver)"
GATE = "v(xdut.xcore.g1_loop)"
DRIVER_CURRENT = "i(v.xdut.xcore.vloop)"
GATE_CURRENT = "i(v.xdut.xcore.vgate)"
VECTORS = (DRIVER, GATE, DRIVER_CURRENT, GATE_CURRENT)


@dataclass
class Crossing:
    frequency: float
    margin: float


@dataclass
class Margins:
    gain_margin_db: float
    phase_margin_deg: float
    gain_at_band_db: float
    unity: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def raw_name(source, injection):
    return f"loop_{source}_{injection}.raw"


def read_injection(folder, source, injection):
    """Frequency and the four loop vectors of one injection run."""
    path = Path(folder) / raw_name(source, injection)
    try:
        data = read_raw(path)
    except SpiceFileError as error:
        raise MeasurementError(str(error)) from None
    missing = [name for name in ("frequency", *VECTORS) if name not in data]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    if not np.iscomplexobj(data[GATE]):
        raise MeasurementError(f"{path}: not an AC analysis")
    return data["frequency"].real, data


def loop_gain(voltage, current):
    """T from Middlebrook's voltage and current injections at one break point."""
    ratio_voltage = -voltage[DRIVER] / voltage[GATE]
    ratio_current = current[DRIVER_CURRENT] / current[GATE_CURRENT]
    return (ratio_voltage * ratio_current - 1) / (ratio_voltage + ratio_current + 2)


def check_sweep(frequency, name):
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{name}: the frequencies do not increase")
    if frequency[0] > START * (1 + 1e-9) or frequency[-1] < STOP * (1 - 1e-9):
        raise MeasurementError(
            f"{name}: the sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            f"not {START:g} to {STOP:g} Hz")
    widest = float(np.max(np.diff(np.log10(frequency))))
    if widest > 1.0 / MIN_POINTS_PER_DECADE:
        raise MeasurementError(
            f"{name}: a step of {widest:.4f} decade, where at most 1/{MIN_POINTS_PER_DECADE} is needed")


def wrapped_deg(values):
    return (np.asarray(values) + 180.0) % 360.0 - 180.0


def unity_crossings(frequency, gain):
    """Every frequency where |T| passes 0 dB, with its phase margin."""
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.angle(gain))
    crossings = []
    for index in np.flatnonzero((level[:-1] == 0) | (level[:-1] * level[1:] < 0)):
        part = level[index] / (level[index] - level[index + 1]) if level[index] else 0.0
        log_frequency = np.log10(frequency[index]) + part * np.log10(frequency[index + 1] / frequency[index])
        angle = wrapped_deg(phase[index] + part * wrapped_deg(phase[index + 1] - phase[index]))

        # The margin is the angle from -180 deg on either side, so a crossing with phase
        # lead (below the high-pass corners) is judged as one with lag is.
        crossings.append(Crossing(10 ** log_frequency, 180.0 - abs(float(angle))))
    return crossings


def phase_crossings(frequency, gain):
    """Every frequency where T crosses the negative real axis, with its gain margin."""
    level = 20 * np.log10(np.abs(gain))
    offset = np.degrees(np.angle(-gain))
    crossings = []
    for index in range(len(gain) - 1):
        first, second = offset[index], offset[index + 1]
        if max(abs(first), abs(second)) >= 90 or not (first == 0 or first * second < 0):
            continue
        part = first / (first - second) if first else 0.0
        log_frequency = np.log10(frequency[index]) + part * np.log10(frequency[index + 1] / frequency[index])
        margin = -float(level[index] + part * (level[index + 1] - level[index]))
        crossings.append(Crossing(10 ** log_frequency, margin))
    return crossings


def margins(frequency, gain, name="loop"):
    """Smallest gain and phase margins over every crossing of one sweep."""
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError(f"{name}: the loop gain is zero or not finite")
    check_sweep(frequency, name)
    steps = np.abs(wrapped_deg(np.diff(np.degrees(np.angle(gain)))))
    if steps.max() > MAX_PHASE_STEP_DEG:
        at = frequency[int(np.argmax(steps))]
        raise MeasurementError(
            f"{name}: the phase of T moves {steps.max():.1f} deg in one step at {at:.4g} Hz, "
            f"more than {MAX_PHASE_STEP_DEG:g} deg, so a crossing could be missed")

    level = 20 * np.log10(np.abs(gain))
    log_frequency = np.log10(frequency)
    at_band = float(np.interp(np.log10(BAND_CENTRE), log_frequency, level))
    notes = []

    unity = unity_crossings(frequency, gain)
    if unity:
        phase_margin = min(crossing.margin for crossing in unity)
    elif abs(at_band) <= CLOSED_LOOP_DB:
        phase_margin = 180.0
        notes.append(f"|T| never reaches 0 dB, and {at_band:.1f} dB at {BAND_CENTRE / 1e6:g} MHz "
                     "shows the loop closed")
    else:
        raise MeasurementError(
            f"{name}: |T| never reaches 0 dB and is {at_band:.1f} dB at {BAND_CENTRE / 1e6:g} MHz, "
            f"outside +/-{CLOSED_LOOP_DB:g} dB, so the loop is not shown closed and biased")

    phase = phase_crossings(frequency, gain)
    if phase:
        gain_margin = min(crossing.margin for crossing in phase)
    else:
        # Without a phase crossing, |T| is read at sweep ends within 90 deg of -180 deg and at points within 10 deg.
        offset = np.abs(np.degrees(np.angle(-gain)))
        points = [end for end in (0, len(gain) - 1) if offset[end] <= END_BAND_DEG]
        points += list(np.flatnonzero(offset <= NEAR_CROSSING_DEG))
        if not points:
            raise MeasurementError(
                f"{name}: T has no phase crossing and its phase stays more than {END_BAND_DEG:g} deg "
                f"from -180 deg at both ends of the sweep, so no gain margin can be given")
        worst = max(points, key=lambda index: level[index])
        gain_margin = -float(level[worst])
        notes.append(f"no phase crossing, so the gain margin of {gain_margin:.1f} dB is taken at "
                     f"{frequency[worst]:.4g} Hz, where the phase lies {offset[worst]:.1f} deg from -180 deg")

    return Margins(gain_margin, phase_margin, at_band, unity, phase, notes)


def measure_loop(folder, progress=None):
    """Smallest margins over every source, with each source's own figures."""
    figures = {}
    per_source = {}
    for source, ohms in SOURCES.items():
        (frequency, voltage), (current_frequency, current) = (
            read_injection(folder, source, injection) for injection in INJECTIONS)
        if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
            raise MeasurementError(f"{source}: the two injections were swept over different frequencies")
        name = f"{ohms:g} ohm source"
        result = margins(frequency, loop_gain(voltage, current), name)
        per_source[source] = result
        if progress:
            progress(f"{name}: {len(frequency)} points from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                     f"|T| {result.gain_at_band_db:.2f} dB at {BAND_CENTRE / 1e6:g} MHz")
            for crossing in result.unity:
                progress(f"{name}: unity crossing at {crossing.frequency:.4g} Hz, "
                         f"phase margin {crossing.margin:.1f} deg")
            for crossing in result.phase:
                progress(f"{name}: phase crossing at {crossing.frequency:.4g} Hz, "
                         f"gain margin {crossing.margin:.1f} dB")
            for note in result.notes:
                progress(f"{name}: {note}")

    figures["gain_margin_db"] = min(result.gain_margin_db for result in per_source.values())
    figures["phase_margin_deg"] = min(result.phase_margin_deg for result in per_source.values())
    for source, result in per_source.items():
        figures[f"gain_margin_{source}_db"] = result.gain_margin_db
        figures[f"phase_margin_{source}_deg"] = result.phase_margin_deg
        figures[f"loop_gain_403mhz_{source}_db"] = result.gain_at_band_db
    return figures


def main(argv=None):
    return command_line(
        "loop", "Gain and phase margins of the gm-boost loop from the injection runs.", measure_loop, argv)


if __name__ == "__main__":
    sys.exit(main())
