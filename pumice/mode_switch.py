# Gain settling after each LP edge

import sys
from pathlib import Path

import numpy as np

from .wake import BAND_DB, GUARD_SPAN, settled_gain, window_gains
from .waveform import MeasurementError, command_line, read_wrdata

FILE = "mode_switch"
END_TOLERANCE = 1e-9

# (mode entered, LP edge, end of its span), as benches/mode_switch.sp drives LP
EDGES = (("low", 0.2e-6, 4.2e-6), ("full", 4.2e-6, 8.2e-6))


def settling(wave, mode, edge, end, progress=None):
    """Time in us after an LP edge until the gain stays within 1 dB of the mode's final gain."""
    ends, gains = window_gains(wave, edge, end)
    final_gain = settled_gain(wave, ends, gains, progress, end)

    # last window outside the band before the span ends
    outside = np.flatnonzero(~(np.abs(gains - final_gain) <= BAND_DB))
    crossing = ends[outside[-1]] if len(outside) else ends[0]
    if crossing > end - GUARD_SPAN:
        raise MeasurementError(
            f"{wave.name}: after the edge into {mode} power at {edge * 1e6:g} us the gain last leaves "
            f"{final_gain:.2f} +/- {BAND_DB:g} dB in the window ending at {crossing * 1e6:.4f} us, "
            f"within the last {GUARD_SPAN * 1e6:g} us of its span")
    if progress:
        progress(f"{mode} power: {final_gain:.3f} dB after {(crossing - edge) * 1e6:.4f} us")
    return float(crossing - edge) * 1e6, final_gain


def measure_switch(folder, progress=None):
    """Settling after each LP edge, the slower of the two, and the gain of each mode."""
    wave = read_wrdata(Path(folder) / FILE, ("in", "out"))
    first, last = EDGES[0][1], EDGES[-1][2]
    if wave.start > first or wave.stop < last - END_TOLERANCE:
        raise MeasurementError(
            f"{wave.name}: the record spans {wave.start * 1e6:.4f} to {wave.stop * 1e6:.4f} us, "
            f"not the {first * 1e6:g} to {last * 1e6:g} us of the two LP edges")

    figures = {}
    for mode, edge, end in EDGES:
        settle_us, gain_db = settling(wave, mode, edge, end, progress)
        figures[f"{mode}_us"] = settle_us
        figures[f"gain_{mode}_db"] = gain_db

    # a switch that did nothing would settle at once, so the modes must differ
    step = figures["gain_full_db"] - figures["gain_low_db"]
    if step < BAND_DB:
        raise MeasurementError(
            f"{wave.name}: the full-power gain is only {step:.2f} dB above the low-power gain, "
            f"less than the {BAND_DB:g} dB band, so LP did not switch the mode")
    figures["switch_us"] = max(figures["low_us"], figures["full_us"])
    return figures


def main(argv=None):
    return command_line("mode_switch", "Gain settling after each LP edge while EN is high.", measure_switch, argv)


if __name__ == "__main__":
    sys.exit(main())
