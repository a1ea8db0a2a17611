# Wake-up time and settled gain

import sys
from pathlib import Path

import numpy as np

from .waveform import (MeasurementError, check_density, command_line, grid_size, read_wrdata,
                       resample, tone_amplitude_on_ramp)

FILE = "wake"
TONE = 403e6
CYCLES = 10
WINDOW = CYCLES / TONE
ENABLE_TIME = 0.1e-6
RUN_END = 4.1e-6
END_TOLERANCE = 1e-9
FINAL_SPAN = 1e-6
GUARD_SPAN = 2e-6
BAND_DB = 1.0
DRIFT_LIMIT_DB = 0.1
POINTS_PER_PERIOD = 20
MIN_INPUT_VOLTS = 1e-6
MIN_INPUT_RATIO = 0.1

# power-down start states, one run folder each
STARTS = ("vddi_low", "vddi_high")
AGREEMENT_DB = 0.1

# settled supply current that the deck prints, and how closely the start states must agree on it
SUPPLY_FILE = "wake_supply"
SUPPLY_AGREEMENT = 0.02


def window_gains(wave, start=ENABLE_TIME, end=None):
    """Gain in dB of every whole 10-cycle window from start (EN rising) to end (the record's end)."""
    end = wave.stop if end is None else end
    count = int(np.floor((end - start) / WINDOW + 1e-9))
    stop = start + count * WINDOW
    check_density(wave, start, stop, TONE, POINTS_PER_PERIOD)

    # resample window by window
    per_window = grid_size(WINDOW, TONE)
    step = WINDOW / per_window
    samples = resample(wave, start, step, count * per_window)

    # fit the tone over a sloped baseline
    # The DC levels of RFIN and the output move while the bias wakes, and a ramp leaks
    # into the tone bin of a plain DFT, so each window is fitted with an offset and a slope.
    source = tone_amplitude_on_ramp(samples["in"].reshape(count, per_window), step, TONE)
    output = tone_amplitude_on_ramp(samples["out"].reshape(count, per_window), step, TONE)
    ends = start + WINDOW * np.arange(1, count + 1)

    # refuse a missing input
    threshold = max(MIN_INPUT_VOLTS, MIN_INPUT_RATIO * float(np.median(source)))
    weak = source < threshold
    if weak.any():
        index = int(np.argmax(weak))
        raise MeasurementError(
            f"{wave.name}: the input amplitude at {TONE / 1e6:g} MHz is {source[index]:.3g} V "
            f"in the window ending at {ends[index] * 1e6:.4f} us, below {threshold:.3g} V")

    with np.errstate(divide="ignore"):
        gains = 20.0 * np.log10(output / source)
    return ends, gains


def settled_gain(wave, ends, gains, progress=None, end=None):
    """Mean gain of the windows in the final microsecond before end, refused while it still drifts."""
    end = wave.stop if end is None else end
    final = gains[(ends - WINDOW >= end - FINAL_SPAN - 1e-12) & (ends <= end + 1e-12)]
    if not np.isfinite(final).all():
        raise MeasurementError(f"{wave.name}: the output vanishes in the last {FINAL_SPAN * 1e6:g} us")
    final_gain = float(np.mean(final))

    # compare the first and last thirds of the final microsecond
    third = len(final) // 3
    drift = float(np.mean(final[-third:]) - np.mean(final[:third]))
    if progress:
        progress(f"final gain {final_gain:.3f} dB over {len(final)} windows, "
                 f"drift {drift:+.3f} dB between the first and last thirds")
    if abs(drift) > DRIFT_LIMIT_DB:
        raise MeasurementError(
            f"{wave.name}: the gain drifts by {drift:+.3f} dB across the last "
            f"{FINAL_SPAN * 1e6:g} us (mean of the last third minus the first third), "
            f"more than {DRIFT_LIMIT_DB:g} dB, so the run has not settled")
    return final_gain


def measure_wake(folder, progress=None):
    """Wake-up time in us after EN and the final gain in dB."""
    wave = read_wrdata(Path(folder) / FILE, ("in", "out"))
    if progress:
        progress(f"read {wave.path} ({len(wave.time)} points, "
                 f"{wave.start * 1e6:.4f} to {wave.stop * 1e6:.4f} us)")

    # check the record span
    if wave.stop < RUN_END - END_TOLERANCE:
        raise MeasurementError(
            f"{wave.name}: the record ends at {wave.stop * 1e6:.4f} us, before the "
            f"{RUN_END * 1e6:g} us run end")
    if wave.start > ENABLE_TIME:
        raise MeasurementError(
            f"{wave.name}: the record starts at {wave.start * 1e6:.4f} us, after EN rises at "
            f"{ENABLE_TIME * 1e6:g} us, so the first windows are missing")

    ends, gains = window_gains(wave)
    if progress:
        progress(f"{len(gains)} windows of {WINDOW * 1e9:.3f} ns from "
                 f"{ENABLE_TIME * 1e6:g} to {ends[-1] * 1e6:.4f} us")

    final_gain = settled_gain(wave, ends, gains, progress)

    # find the last window outside the band
    outside = np.flatnonzero(~(np.abs(gains - final_gain) <= BAND_DB))
    crossing = ends[outside[-1]] if len(outside) else ends[0]
    if crossing > wave.stop - GUARD_SPAN:
        raise MeasurementError(
            f"{wave.name}: the gain last leaves {final_gain:.2f} +/- {BAND_DB:g} dB in the window "
            f"ending at {crossing * 1e6:.4f} us, within the last {GUARD_SPAN * 1e6:g} us of the run")
    if progress and not len(outside):
        progress(f"every window after EN is within {BAND_DB:g} dB of the final gain")

    return {"wake_us": float(crossing - ENABLE_TIME) * 1e6, "gain_db": final_gain,
            "supply_ma": settled_supply(Path(folder) / SUPPLY_FILE)}


def settled_supply(path):
    """Supply current in mA over the final microsecond, as the deck printed it."""
    if not path.is_file():
        raise MeasurementError(f"{path}: missing, so the deck measured no supply current")
    words = path.read_text().split()
    if len(words) != 3 or words[:2] != ["supply_ma", "="]:
        raise MeasurementError(f"{path}: expected 'supply_ma = value', found {' '.join(words)[:60]!r}")
    try:
        value = float(words[2])
    except ValueError:
        raise MeasurementError(f"{path}: the supply current {words[2]!r} is not a number") from None
    if not value > 0:
        raise MeasurementError(f"{path}: the supply current is {value:g} mA, so its measurement failed")
    return value


def slower_start(figures, progress=None):
    """The slower wake-up and the lower final gain of the start states.

    Every start state must wake to the same operating point, so final gains that differ by more
    than AGREEMENT_DB are refused. The lower gain is kept because the function rows are minimums.
    """
    missing = [start for start in STARTS if start not in figures]
    if missing:
        raise MeasurementError(f"no figures from the start state {', '.join(missing)}")
    slowest = max(STARTS, key=lambda start: figures[start]["wake_us"])
    gains = [figures[start]["gain_db"] for start in STARTS]
    spread = max(gains) - min(gains)
    if progress:
        times = {figures[start]["wake_us"] for start in STARTS}
        verdict = "both equal" if len(times) == 1 else f"{slowest} is slower"
        progress("wake-up " + ", ".join(f"{start} {figures[start]['wake_us']:.4f} us" for start in STARTS)
                 + f"; {verdict}, final gains differ by {spread:.3f} dB")
    if spread > AGREEMENT_DB:
        listed = ", ".join(f"{start} {figures[start]['gain_db']:.3f} dB" for start in STARTS)
        raise MeasurementError(
            f"the final gains of the start states differ by {spread:.3f} dB ({listed}), more than "
            f"{AGREEMENT_DB:g} dB, so the runs did not reach one operating point")
    currents = [figures[start]["supply_ma"] for start in STARTS]
    if max(currents) - min(currents) > SUPPLY_AGREEMENT * max(currents):
        listed = ", ".join(f"{start} {figures[start]['supply_ma']:.4f} mA" for start in STARTS)
        raise MeasurementError(
            f"the settled supply currents of the start states differ by more than "
            f"{SUPPLY_AGREEMENT:.0%} ({listed}), so the runs did not reach one operating point")
    return {"wake_us": figures[slowest]["wake_us"], "gain_db": min(gains), "supply_ma": max(currents)}


def measure_starts(folder, progress=None):
    """Wake-up time and final gain over both start states, each in its own folder."""
    figures = {}
    for start in STARTS:
        if progress:
            progress(f"start state {start}")
        try:
            figures[start] = measure_wake(Path(folder) / start, progress)
        except MeasurementError as error:
            raise type(error)(f"{start}: {error}") from None
    return slower_start(figures, progress)


def main(argv=None):
    return command_line(
        "wake", "Wake-up time and final gain from the EN transients of both start states.",
        measure_starts, argv)


if __name__ == "__main__":
    sys.exit(main())
