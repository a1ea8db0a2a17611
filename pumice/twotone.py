# Two-tone IIP3

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waveform import (MeasurementError, check_density, command_line, grid_size, read_wrdata,
                       resample)

LEVELS = ((-40.0, "twotone_m40"), (-35.0, "twotone_m35"))
FUNDAMENTAL = {"low": 402e6, "high": 404e6}
PRODUCT = {"low": 400e6, "high": 406e6}
COMMON_PERIOD = 0.5e-6
WINDOW = 0.5e-6
POINTS_PER_PERIOD = 20
PRODUCT_SLOPE = (3.0, 0.3)
FLOOR_BAND = (300e6, 500e6)
FLOOR_MARGIN_DB = 10.0
LOAD_OHMS = 1000.0


@dataclass
class ToneLevels:
    name: str
    fundamental: dict
    product: dict
    floor: float


def power_dbm(amplitude):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.square(amplitude) / (2.0 * LOAD_OHMS) / 1e-3)


def tone_levels(wave, window):
    """Output power in dBm at the fundamentals, the IM3 tones and the floor."""
    highest = max(PRODUCT.values())

    # place the window at the end of the record
    if wave.stop - wave.start < window * (1.0 - 1e-9):
        raise MeasurementError(
            f"{wave.name}: the record holds {(wave.stop - wave.start) * 1e6:.4f} us, "
            f"less than the {window * 1e6:g} us window")
    start = wave.stop - window
    check_density(wave, start, wave.stop, highest, POINTS_PER_PERIOD)

    # resample and transform
    count = grid_size(window, highest)
    samples = resample(wave, start, window / count, count)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples["out"])) / count
    power = power_dbm(amplitude)

    def bin_of(frequency):
        return int(round(frequency * window))

    tones = {bin_of(frequency) for frequency in (*FUNDAMENTAL.values(), *PRODUCT.values())}

    # estimate the floor between the tones
    # Every bin of a 0.5 us window is a possible intermodulation product, so the floor is
    # the median over a wide band, scaled to a mean for Gaussian noise.
    band = [index for index in range(bin_of(FLOOR_BAND[0]), bin_of(FLOOR_BAND[1]) + 1)
            if index not in tones]
    floor = float(power_dbm(np.sqrt(np.median(np.square(amplitude[band])) / math.log(2.0))))

    return ToneLevels(
        name=wave.name,
        fundamental={side: float(power[bin_of(f)]) for side, f in FUNDAMENTAL.items()},
        product={side: float(power[bin_of(f)]) for side, f in PRODUCT.items()},
        floor=floor)


def check_window(window):
    if window < WINDOW * (1.0 - 1e-9):
        raise MeasurementError(f"the window of {window * 1e6:g} us is shorter than {WINDOW * 1e6:g} us")
    periods = window / COMMON_PERIOD
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(
            f"the window of {window * 1e6:g} us is not a whole number of "
            f"{COMMON_PERIOD * 1e6:g} us common periods")


def check_floor(levels):
    for side, frequency in PRODUCT.items():
        margin = levels.product[side] - levels.floor
        if not margin >= FLOOR_MARGIN_DB:
            raise MeasurementError(
                f"{levels.name}: the {side} IM3 tone at {frequency / 1e6:g} MHz is "
                f"{margin:.1f} dB above the floor ({levels.product[side]:.1f} dBm against "
                f"{levels.floor:.1f} dBm), at least {FLOOR_MARGIN_DB:g} dB is needed")


def slopes(lower, upper, step):
    """Growth of each IM3 tone in dB per dB of input, refused when off 3 dB/dB."""
    product_slope = {}
    problems = []
    for side in ("low", "high"):
        product_slope[side] = (upper.product[side] - lower.product[side]) / step
        expected, tolerance = PRODUCT_SLOPE
        if not abs(product_slope[side] - expected) <= tolerance:
            problems.append(
                f"{side} side IM3 at {PRODUCT[side] / 1e6:g} MHz rises {product_slope[side]:.2f} dB/dB, "
                f"expected {expected:g} +/- {tolerance:g}")
    if problems:
        raise MeasurementError(
            f"slope off between {lower.name} and {upper.name}: " + "; ".join(problems))
    return product_slope


def measure_iip3(folder, window=WINDOW, progress=None):
    """IIP3 in dBm at the lower level, the worse side, after the slope check."""
    check_window(window)

    # measure both levels
    levels = []
    for level, name in LEVELS:
        wave = read_wrdata(Path(folder) / name, ("in", "out"))
        if progress:
            progress(f"read {wave.path} ({len(wave.time)} points, "
                     f"{wave.start * 1e6:.4f} to {wave.stop * 1e6:.4f} us)")
        tones = tone_levels(wave, window)
        check_floor(tones)
        levels.append(tones)
        if progress:
            progress(f"{name}: fundamentals {tones.fundamental['low']:.2f}, "
                     f"{tones.fundamental['high']:.2f} dBm, IM3 {tones.product['low']:.2f}, "
                     f"{tones.product['high']:.2f} dBm, floor {tones.floor:.1f} dBm")

    # check the slopes
    (lower_dbm, _), (upper_dbm, _) = LEVELS
    product_slope = slopes(levels[0], levels[1], upper_dbm - lower_dbm)

    # take the worse side at the lower level
    lower = levels[0]
    iip3 = {side: lower_dbm + (lower.fundamental[side] - lower.product[side]) / 2.0
            for side in ("low", "high")}
    if progress:
        progress(f"IIP3 {iip3['low']:.2f} dBm on the low side, {iip3['high']:.2f} dBm on the high side")

    return {
        "iip3_dbm": min(iip3.values()),
        "im3_slope_low": product_slope["low"],
        "im3_slope_high": product_slope["high"],
    }


def main(argv=None):
    return command_line(
        "twotone", "Input-referred IP3 from the two-tone transients.", measure_iip3, argv)


if __name__ == "__main__":
    sys.exit(main())
