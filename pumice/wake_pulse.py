# Recovery from a short EN low pulse

import sys
from pathlib import Path

import numpy as np

from .wake import BAND_DB, GUARD_SPAN, WINDOW, settled_gain, window_gains
from .waveform import MeasurementError, command_line, read_wrdata

FILE = "wake_pulse"
BIAS_FILE = "wake_pulse_bias"
BIAS_LINES = ("vbn", "vbp", "vb1")
RUN_AFTER = 6e-6
END_TOLERANCE = 1e-9
BEFORE_SPAN = 1e-6
WATCH_SPAN = 1e-6
HOLD_MV = 20.0
PRE_MIN_NS = 150.0


def enable_pulse(bias):
    """50 % times of the first fall of EN after it has risen, and of the rise that follows."""
    time = bias.time
    enable = bias.signals["enable"]
    half = 0.5 * float(enable[-1])
    if not half > 0.0:
        raise MeasurementError(f"{bias.name}: EN ends low")
    high = enable > half

    # list the crossings of half the final level
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) < 3 or high[0]:
        raise MeasurementError(
            f"{bias.name}: EN crosses its half level {len(changes)} times, where a rise, "
            f"a fall and a second rise are expected")

    def crossing(index):
        fraction = (half - enable[index]) / (enable[index + 1] - enable[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))
    return crossing(changes[1]), crossing(changes[2])


def bias_response(bias, start, stop, progress=None):
    """Time in ns that PRE spends high after the pulse, and the largest move of each line in mV."""
    time = bias.time
    before = (time >= start - 0.5 * BEFORE_SPAN) & (time < start)
    watch = (time >= start) & (time <= stop + WATCH_SPAN)
    if not before.any() or not watch.any():
        raise MeasurementError(f"{bias.name}: the record does not cover the pulse")

    # take the PRE pulse above half the supply
    level = float(bias.signals["enable"][-1])
    pre = bias.signals["pre"]
    above = watch & (pre > 0.5 * level)
    steps = np.diff(time, append=time[-1])
    pre_ns = float(np.sum(steps[above])) * 1e9

    # compare each line with its level before the pulse
    moves = {}
    for name in BIAS_LINES:
        values = bias.signals[name]
        moves[name] = float(np.max(np.abs(values[watch] - np.mean(values[before])))) * 1e3
    if progress:
        progress(f"PRE above half the supply for {pre_ns:.1f} ns after the pulse, bias lines move "
                 + ", ".join(f"{name} {move:.1f} mV" for name, move in moves.items()))
    return pre_ns, moves


def overshoot(ends, gains, final_gain, after):
    """Largest gain in dB above the final gain among the windows that begin after the given time."""
    later = gains[ends - WINDOW >= after]
    if not len(later):
        raise MeasurementError(f"no whole window after {after * 1e6:.4f} us")
    return float(np.max(later) - final_gain)


def measure_pulse(folder, progress=None, model=False):
    """Gain recovery in us after EN returns high, with PRE and the bias lines.

    The model has neither PRE nor bias lines, so its record holds EN alone and no PRE rule applies.
    """
    folder = Path(folder)
    wave = read_wrdata(folder / FILE, ("in", "out"))
    bias = read_wrdata(folder / BIAS_FILE, ("enable",) if model else ("enable", "pre") + BIAS_LINES)
    start, stop = enable_pulse(bias)
    if progress:
        progress(f"read {wave.path} and {bias.path}, EN low from {start * 1e6:.4f} to "
                 f"{stop * 1e6:.4f} us ({(stop - start) * 1e9:.2f} ns)")

    # check the record span
    for record in (wave, bias):
        if record.stop < stop + RUN_AFTER - END_TOLERANCE:
            raise MeasurementError(
                f"{record.name}: the record ends at {record.stop * 1e6:.4f} us, before "
                f"{RUN_AFTER * 1e6:g} us after EN returns high at {stop * 1e6:.4f} us")

    # compare the gain before the pulse with the final gain
    ends, gains = window_gains(wave)
    final_gain = settled_gain(wave, ends, gains, progress)
    prior = gains[(ends - WINDOW >= start - BEFORE_SPAN) & (ends <= start)]
    if not len(prior) or not np.isfinite(prior).all():
        raise MeasurementError(f"{wave.name}: no whole window in the microsecond before the pulse")
    prior_gain = float(np.mean(prior))

    # find the last window outside the band once the pulse has begun
    after = ends > start
    outside = np.flatnonzero(after & ~(np.abs(gains - final_gain) <= BAND_DB))
    crossing = float(ends[outside[-1]]) if len(outside) else start
    if crossing > wave.stop - GUARD_SPAN:
        raise MeasurementError(
            f"{wave.name}: the gain last leaves {final_gain:.2f} +/- {BAND_DB:g} dB in the window "
            f"ending at {crossing * 1e6:.4f} us, within the last {GUARD_SPAN * 1e6:g} us of the run")
    if progress:
        progress(f"gain {prior_gain:.3f} dB before the pulse, {final_gain:.3f} dB at the end, "
                 f"{len(outside)} windows outside {BAND_DB:g} dB after the pulse begins")

    # take the recovery and the overshoot
    recovery = max(crossing - stop, 0.0)
    peak = overshoot(ends, gains, final_gain, stop)
    if progress:
        progress(f"gain back within {BAND_DB:g} dB {recovery * 1e6:.4f} us after EN returns high, "
                 f"at most {peak:.3f} dB above the final gain")
    figures = {"recovery_us": recovery * 1e6, "gain_db": final_gain, "gain_before_db": prior_gain,
               "overshoot_db": peak}
    if model:
        return figures

    # require PRE to follow the pulse unless every bias line held
    pre_ns, moves = bias_response(bias, start, stop, progress)
    moved = max(moves.values())
    if pre_ns < PRE_MIN_NS and moved > HOLD_MV:
        raise MeasurementError(
            f"{bias.name}: PRE is high for {pre_ns:.1f} ns after the pulse, less than "
            f"{PRE_MIN_NS:g} ns, while a bias line moves by {moved:.1f} mV, more than "
            f"{HOLD_MV:g} mV, so the lines were clamped with no precharge to follow")

    return {**figures, "pre_ns": pre_ns, "bias_move_mv": moved}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    model = "--model" in argv
    measure = (lambda folder, progress=None: measure_pulse(folder, progress, model=True)) if model else measure_pulse
    return command_line(
        "wake_pulse", "Gain recovery after a short EN low pulse (--model: EN alone beside the gain).", measure,
        [argument for argument in argv if argument != "--model"])


if __name__ == "__main__":
    sys.exit(main())
