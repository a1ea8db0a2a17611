# Recovery after a long EN low interval

import sys
from pathlib import Path

import numpy as np

from .wake import BAND_DB, ENABLE_TIME, GUARD_SPAN, settled_gain, window_gains
from .wake_pulse import HOLD_MV, PRE_MIN_NS, RUN_AFTER, bias_response, enable_pulse, overshoot
from .waveform import MeasurementError, Waveform, command_line, read_wrdata

HOLD_FILE = "wake_hold_bias"
RETURN_FILE = "wake_return"
RETURN_BIAS_FILE = "wake_return_bias"
STATE_LINES = ("enable", "pre", "vbn", "vbp", "vb1", "xin", "top", "vddi")
END_TOLERANCE = 1e-9
CARRY_SPAN = 2e-9
CARRY_MV = 5.0


def carried_state(hold, back, progress=None):
    """Largest step in mV of any recorded line from the end of the interval into the recovery run."""
    early = back.time <= back.start + CARRY_SPAN
    steps = {name: float(np.max(np.abs(back.signals[name][early] - hold.signals[name][-1]))) * 1e3
             for name in STATE_LINES}
    worst = max(steps, key=steps.get)
    if progress:
        progress(f"first {CARRY_SPAN * 1e9:g} ns of the recovery run against the end of the interval: "
                 f"largest step {steps[worst]:.3f} mV on {worst}")
    if steps[worst] > CARRY_MV:
        raise MeasurementError(
            f"{back.name}: {worst} starts {steps[worst]:.1f} mV away from its level at the end of "
            f"{hold.name}, more than {CARRY_MV:g} mV, so the state did not carry over")
    return steps[worst]


def joined(hold, back):
    """The recovery run's record appended to the interval's, on one time axis."""
    time = np.concatenate((hold.time, hold.stop + back.time[1:] - back.start))
    signals = {name: np.concatenate((hold.signals[name], back.signals[name][1:])) for name in STATE_LINES}
    return Waveform(back.path, time, signals)


def measure_held(folder, progress=None):
    """Gain recovery in us after a long EN low interval run as two transients."""
    folder = Path(folder)
    hold = read_wrdata(folder / HOLD_FILE, STATE_LINES)
    back = read_wrdata(folder / RETURN_BIAS_FILE, STATE_LINES)
    wave = read_wrdata(folder / RETURN_FILE, ("in", "out"))
    if progress:
        progress(f"read {hold.path} to {hold.stop * 1e6:.4f} us, {back.path} and {wave.path} "
                 f"to {wave.stop * 1e6:.4f} us")

    # check that the state carried over
    carry = carried_state(hold, back, progress)
    bias = joined(hold, back)
    start, stop = enable_pulse(bias)
    rise = stop - hold.stop
    if progress:
        progress(f"EN low from {start * 1e6:.4f} to {stop * 1e6:.4f} us ({(stop - start) * 1e6:.4f} us), "
                 f"rising {rise * 1e9:.2f} ns into the recovery run")
    if abs(rise - ENABLE_TIME) > 0.01 * ENABLE_TIME:
        raise MeasurementError(
            f"{back.name}: EN rises {rise * 1e9:.2f} ns into the recovery run, where "
            f"{ENABLE_TIME * 1e9:g} ns is expected")

    # check the record span
    for record in (wave, back):
        if record.stop < rise + RUN_AFTER - END_TOLERANCE:
            raise MeasurementError(
                f"{record.name}: the record ends at {record.stop * 1e6:.4f} us, before "
                f"{RUN_AFTER * 1e6:g} us after EN rises at {rise * 1e6:.4f} us")

    # find the last window outside the band after EN rises
    ends, gains = window_gains(wave)
    final_gain = settled_gain(wave, ends, gains, progress)
    outside = np.flatnonzero(~(np.abs(gains - final_gain) <= BAND_DB))
    crossing = float(ends[outside[-1]]) if len(outside) else rise
    if crossing > wave.stop - GUARD_SPAN:
        raise MeasurementError(
            f"{wave.name}: the gain last leaves {final_gain:.2f} +/- {BAND_DB:g} dB in the window "
            f"ending at {crossing * 1e6:.4f} us, within the last {GUARD_SPAN * 1e6:g} us of the run")
    recovery = max(crossing - rise, 0.0)
    peak = overshoot(ends, gains, final_gain, rise)
    if progress:
        progress(f"gain back within {BAND_DB:g} dB of {final_gain:.3f} dB {recovery * 1e6:.4f} us after EN rises, "
                 f"at most {peak:.3f} dB above it")

    # require PRE to follow the interval unless every bias line held
    pre_ns, moves = bias_response(bias, start, stop, progress)
    moved = max(moves.values())
    if pre_ns < PRE_MIN_NS and moved > HOLD_MV:
        raise MeasurementError(
            f"{bias.name}: PRE is high for {pre_ns:.1f} ns after the interval, less than "
            f"{PRE_MIN_NS:g} ns, while a bias line moves by {moved:.1f} mV, more than "
            f"{HOLD_MV:g} mV, so the lines were clamped with no precharge to follow")

    return {"recovery_us": recovery * 1e6, "gain_db": final_gain, "hold_us": (stop - start) * 1e6,
            "overshoot_db": peak, "pre_ns": pre_ns, "bias_move_mv": moved, "carry_mv": carry}


def main(argv=None):
    return command_line(
        "wake_hold", "Gain recovery after a long EN low interval.", measure_held, argv)


if __name__ == "__main__":
    sys.exit(main())
