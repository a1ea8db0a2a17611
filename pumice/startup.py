# Start-up settling on a supply ramp

import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, coarsest_step, command_line, read_wrdata, resample

RAMP_FILE = "startup_ramp"
WAKE_FILE = "startup_wake"
SIGNALS = ("supply", "enable", "current")
RUN_AFTER = 6e-6
END_TOLERANCE = 1e-9
FINAL_SPAN = 1e-6
GUARD_SPAN = 2e-6
AVERAGE_STEP = 1e-9
MAX_STEP = 20e-9
BAND = 0.02
DRIFT_LIMIT = 0.005
REFERENCE_BAND = 0.02
WAKE_RATIO = 100.0
LEVEL_TOLERANCE = 1e-6
START_LEVEL = 0.01


def read_run(folder, name, progress=None):
    """Supply voltage, enable voltage and drawn supply current of one transient."""
    wave = read_wrdata(Path(folder) / name, SIGNALS)

    # flip the source current to the current drawn from the supply
    wave.signals["current"] = -wave.signals["current"]
    if progress:
        progress(f"read {wave.path} ({len(wave.time)} points, "
                 f"{wave.start * 1e6:.4f} to {wave.stop * 1e6:.4f} us)")
    return wave


def final_level(wave, span=FINAL_SPAN):
    """Time-weighted mean current over the last span, and its drift between the halves."""
    if wave.stop - wave.start < span * (1.0 - 1e-9):
        raise MeasurementError(
            f"{wave.name}: the record holds {(wave.stop - wave.start) * 1e6:.4f} us, "
            f"less than the final {span * 1e6:g} us")
    start = wave.stop - span

    # resample the final span onto a uniform grid
    count = int(round(span / AVERAGE_STEP))
    current = resample(wave, start + 0.5 * AVERAGE_STEP, AVERAGE_STEP, count)["current"]
    mean = float(np.mean(current))
    if not mean > 0.0:
        raise MeasurementError(
            f"{wave.name}: the mean supply current over the last {span * 1e6:g} us is "
            f"{mean:.4g} A, not a drawn current")

    # compare the means of the two halves
    half = count // 2
    drift = float(np.mean(current[half:]) - np.mean(current[:half])) / mean
    return mean, drift


def check_drift(wave, mean, drift):
    if abs(drift) > DRIFT_LIMIT:
        raise MeasurementError(
            f"{wave.name}: the supply current drifts by {drift * 100:+.3f} % across the last "
            f"{FINAL_SPAN * 1e6:g} us (mean of the second half minus the first, over the mean "
            f"of {mean * 1e3:.4f} mA), more than {DRIFT_LIMIT * 100:g} %, so the run has not settled")


def check_end(wave, event, label):
    if wave.stop < event + RUN_AFTER - END_TOLERANCE:
        raise MeasurementError(
            f"{wave.name}: the record ends at {wave.stop * 1e6:.4f} us, before "
            f"{RUN_AFTER * 1e6:g} us after {label} at {event * 1e6:.4f} us")


def check_step(wave, start):
    step = coarsest_step(wave, start, wave.stop)
    if step > MAX_STEP:
        raise MeasurementError(
            f"{wave.name}: the coarsest time step after {start * 1e6:.4f} us is "
            f"{step * 1e9:.1f} ns, more than {MAX_STEP * 1e9:g} ns")


def ramp_end(wave):
    """Time at which the supply first reaches its final level, after rising from 0."""
    supply = wave.signals["supply"]
    level = float(supply[-1])
    if not level > 0.0:
        raise MeasurementError(f"{wave.name}: the supply ends at {level:.4g} V")
    if abs(supply[0]) > START_LEVEL * level:
        raise MeasurementError(
            f"{wave.name}: the supply starts at {supply[0]:.4g} V, not from 0, so it is no ramp")
    if np.any(np.diff(supply) < -LEVEL_TOLERANCE * level):
        raise MeasurementError(f"{wave.name}: the supply falls during the ramp")

    # require EN to end at the supply level too
    enable = float(wave.signals["enable"][-1])
    if abs(enable - level) > LEVEL_TOLERANCE * level:
        raise MeasurementError(
            f"{wave.name}: EN ends at {enable:.4g} V while the supply ends at {level:.4g} V")

    # extend the last rising segment to the final level
    # The sample that first reaches the level can lie after the ramp's own breakpoint.
    reached = int(np.flatnonzero(supply >= level * (1.0 - LEVEL_TOLERANCE))[0])
    if reached < 2:
        raise MeasurementError(f"{wave.name}: the supply holds no ramp")
    time = wave.time
    slope = (supply[reached - 1] - supply[reached - 2]) / (time[reached - 1] - time[reached - 2])
    if not slope > 0.0:
        raise MeasurementError(f"{wave.name}: the supply does not rise into its final level")
    end = time[reached - 1] + (level - supply[reached - 1]) / slope
    return float(min(end, time[reached])), level


def enable_edge(wave):
    """Time at which EN leaves its low level, with the steady supply level."""
    supply = wave.signals["supply"]
    enable = wave.signals["enable"]
    level = float(supply[-1])
    if not level > 0.0 or np.any(np.abs(supply - level) > LEVEL_TOLERANCE * level):
        raise MeasurementError(f"{wave.name}: the supply is not steady through the wake-up run")
    if enable[0] > START_LEVEL * level:
        raise MeasurementError(f"{wave.name}: EN does not start low, so the run has no wake-up")
    above = np.flatnonzero(enable > 0.5 * level)
    if not len(above) or enable[-1] < 0.5 * level:
        raise MeasurementError(f"{wave.name}: EN never stays high")
    low = np.flatnonzero(enable[:above[0]] <= START_LEVEL * level)
    return float(wave.time[low[-1]]), level


def wake_reference(wave, progress=None):
    """Settled supply current after a normal EN wake-up."""
    edge, level = enable_edge(wave)
    check_end(wave, edge, "EN rises")
    check_step(wave, edge)
    mean, drift = final_level(wave)
    if progress:
        progress(f"wake-up: EN rises at {edge * 1e6:.4f} us on {level:.4g} V, settled current "
                 f"{mean * 1e3:.4f} mA, drift {drift * 100:+.4f} % between the halves of the "
                 f"last {FINAL_SPAN * 1e6:g} us")
    check_drift(wave, mean, drift)

    # refuse a reference that never woke
    before = wave.time < edge
    asleep = float(np.median(np.abs(wave.signals["current"][before]))) if before.any() else 0.0
    if not mean >= WAKE_RATIO * asleep:
        raise MeasurementError(
            f"{wave.name}: the settled current of {mean * 1e3:.4g} mA is less than "
            f"{WAKE_RATIO:g} times the {asleep * 1e3:.4g} mA drawn before EN rises, "
            f"so the wake-up run never woke")
    return mean, level


def settling_time(wave, final):
    """Time at which the current last enters final +/- 2 %."""
    time = wave.time
    current = wave.signals["current"]
    band = BAND * final
    outside = np.flatnonzero(~(np.abs(current - final) <= band))
    if not len(outside):
        return wave.start
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(f"{wave.name}: the current ends outside {BAND * 100:g} % of its mean")

    # interpolate the entry into the band
    edge = final + np.sign(current[last] - final) * band
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    return float(time[last] + np.clip(fraction, 0.0, 1.0) * (time[last + 1] - time[last]))


def measure_startup(folder, progress=None):
    """Settling time in us after the supply ramp, checked against a normal wake-up."""
    reference, wake_level = wake_reference(read_run(folder, WAKE_FILE, progress), progress)

    # check the ramp run
    wave = read_run(folder, RAMP_FILE, progress)
    end, level = ramp_end(wave)
    if abs(level - wake_level) > LEVEL_TOLERANCE * wake_level:
        raise MeasurementError(
            f"{wave.name}: the ramp ends at {level:.4g} V while the wake-up run is at "
            f"{wake_level:.4g} V")
    check_end(wave, end, "the ramp ends")
    check_step(wave, end)
    final, drift = final_level(wave)
    error = (final - reference) / reference
    if progress:
        progress(f"ramp: ends at {end * 1e6:.4f} us, final current {final * 1e3:.4f} mA, "
                 f"drift {drift * 100:+.4f} %, {error * 100:+.3f} % from the wake-up current")
    check_drift(wave, final, drift)

    # require the ramp to end in the woken state
    if abs(error) > REFERENCE_BAND:
        raise MeasurementError(
            f"{wave.name}: the final current of {final * 1e3:.4f} mA differs by "
            f"{error * 100:+.2f} % from the {reference * 1e3:.4f} mA after a normal wake-up, "
            f"more than {REFERENCE_BAND * 100:g} %, so the bias has not started")

    # find the last entry into the band
    entry = settling_time(wave, final)
    if entry > wave.stop - GUARD_SPAN:
        raise MeasurementError(
            f"{wave.name}: the current last enters {BAND * 100:g} % of its mean at "
            f"{entry * 1e6:.4f} us, within the last {GUARD_SPAN * 1e6:g} us of the run")
    if progress:
        progress(f"the current stays within {BAND * 100:g} % of {final * 1e3:.4f} mA from "
                 f"{entry * 1e6:.4f} us on, {(entry - end) * 1e6:+.4f} us from the ramp end")

    # count a current that settles during the ramp as settled at its end
    return {"settle_us": max(entry - end, 0.0) * 1e6, "reference_ma": reference * 1e3,
            "final_ma": final * 1e3}


def main(argv=None):
    return command_line(
        "startup", "Start-up settling after a supply ramp, checked against a normal wake-up.",
        measure_startup, argv)


if __name__ == "__main__":
    sys.exit(main())
