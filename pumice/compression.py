# Input 1 dB compression point

import math
import re
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, command_line

LOG = "run.log"
FIGURE = re.compile(r"(?m)^\s*gain_m(\d+(?:\.\d+)?)_db\s*=\s*(\S+)\s*$")
COMPRESSION_DB = 1.0

# The small-signal gain is extrapolated from the two lowest levels, which must lie this close to it.
LINEAR_DB = 0.1


def read_gains(path):
    """Available power per level in dBm and the gain in dB that the deck printed, by rising level."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = {}
    for loss, value in FIGURE.findall(path.read_text(errors="replace")):
        level = -float(loss)
        if level in found:
            raise MeasurementError(f"{path}: the gain at {level:g} dBm is printed twice")
        try:
            gain = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: the gain at {level:g} dBm is not a number: {value!r}") from None
        if not math.isfinite(gain):
            raise MeasurementError(f"{path}: the gain at {level:g} dBm is {gain}")
        found[level] = gain
    if len(found) < 3:
        raise MeasurementError(f"{path}: {len(found)} levels printed, at least 3 are needed")
    levels = sorted(found)
    return np.array(levels), np.array([found[level] for level in levels])


def compression_point(levels, gains):
    """Small-signal gain in dB and the input level in dBm at which the gain has fallen 1 dB below it.

    The drop at the two lowest levels is taken as proportional to the input power.
    """
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    if len(levels) < 3 or len(gains) != len(levels) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the compression needs at least three rising levels, each with a gain")

    # extrapolate the small-signal gain
    power = 10 ** (levels / 10)
    slope = (gains[0] - gains[1]) / (power[1] - power[0])
    small_signal = float(gains[0] + slope * power[0])
    if not abs(small_signal - gains[0]) <= LINEAR_DB:
        raise MeasurementError(f"the gain at {levels[0]:g} dBm lies {small_signal - gains[0]:.2f} dB from the "
                               f"small-signal gain, more than {LINEAR_DB:g} dB")

    # interpolate the first crossing of the 1 dB drop, in power as the drop grows
    drop = small_signal - gains
    beyond = np.flatnonzero(drop >= COMPRESSION_DB)
    if not len(beyond):
        raise MeasurementError(f"the gain falls by at most {drop.max():.2f} dB up to {levels[-1]:g} dBm")
    index = int(beyond[0])
    fraction = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    return small_signal, float(10 * np.log10(power[index - 1] + fraction * (power[index] - power[index - 1])))


def measure(folder, progress=None):
    levels, gains = read_gains(Path(folder) / LOG)
    small_signal, point = compression_point(levels, gains)
    if progress:
        progress(f"{len(levels)} levels from {levels[0]:g} to {levels[-1]:g} dBm, small-signal gain "
                 f"{small_signal:.3f} dB, 1 dB below it at {point:.2f} dBm")
    return {"p1db_dbm": point, "gain_small_signal_db": small_signal}


def main(argv=None):
    return command_line("compression", "Input 1 dB compression point from a level sweep.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
