# Waveform reading and tone analysis

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GRID_POINTS_PER_PERIOD = 64


class MeasurementError(Exception):
    """A figure that cannot be trusted."""


class WaveformError(MeasurementError):
    """A waveform file that cannot be read."""


@dataclass
class Waveform:
    path: Path
    time: np.ndarray
    signals: dict

    @property
    def name(self):
        return self.path.name

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding a time and a value column per signal."""
    path = Path(path)
    columns = 2 * len(names)

    # load the text
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read the file ({error})") from None

    # parse rows
    rows = []
    line_numbers = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise WaveformError(
                f"{path}, line {number}: {len(fields)} columns where {columns} are expected "
                f"(time and value for each of {', '.join(names)})")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            # Name the usual cause of a header row, the wr_vecnames option of the deck.
            hint = " (a header row: wr_vecnames must stay unset)" if not rows else ""
            raise WaveformError(
                f"{path}, line {number}: non-numeric text {line.strip()[:60]!r}{hint}") from None
        line_numbers.append(number)
    if not rows:
        raise WaveformError(f"{path}: the file holds no data")
    if len(rows) < 2:
        raise WaveformError(f"{path}: the file holds a single time point")
    table = np.array(rows)

    # reject NaN and inf
    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise WaveformError(
            f"{path}, line {line_numbers[row]}: column {column + 1} is {table[row, column]}")

    # check the time columns
    time = table[:, 0]
    for column in range(2, columns, 2):
        mismatch = ~np.isclose(table[:, column], time, rtol=1e-9, atol=0.0)
        if mismatch.any():
            row = int(np.argmax(mismatch))
            raise WaveformError(
                f"{path}, line {line_numbers[row]}: time column {column + 1} differs from column 1")
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}, line {line_numbers[row]}: time {time[row]:.10e} s does not increase "
            f"past {time[row - 1]:.10e} s")

    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return Waveform(path, time, signals)


def coarsest_step(wave, start, stop):
    """Largest time step of the source points that cover [start, stop]."""
    first = max(int(np.searchsorted(wave.time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(wave.time, stop, side="left")), len(wave.time) - 1)
    return float(np.max(np.diff(wave.time[first:last + 1])))


def check_density(wave, start, stop, frequency, minimum):
    """Refuse a span whose source points are too sparse for the given tone."""
    step = coarsest_step(wave, start, stop)
    points = 1.0 / (frequency * step)
    if points < minimum:
        raise MeasurementError(
            f"{wave.name}: the coarsest time step between {start * 1e6:.4f} and "
            f"{stop * 1e6:.4f} us is {step * 1e12:.1f} ps, which gives {points:.1f} points "
            f"per period at {frequency / 1e6:g} MHz where at least {minimum} are needed")
    return step


def grid_size(length, frequency):
    """Number of uniform samples for a span, set by the highest tone."""
    return math.ceil(length * frequency * GRID_POINTS_PER_PERIOD)


def resample(wave, start, step, count):
    """Linear interpolation of every signal onto start + k * step."""
    grid = start + step * np.arange(count)
    return {name: np.interp(grid, wave.time, values) for name, values in wave.signals.items()}


def tone_amplitude_on_ramp(samples, step, frequency):
    """Peak amplitude of one tone fitted together with an offset and a slope.

    Each row of samples is a window that holds a whole number of periods of the tone.
    """
    count = samples.shape[-1]
    time = step * np.arange(count)
    phase = 2.0 * np.pi * frequency * time
    basis = np.column_stack(
        (np.ones(count), time - time.mean(), np.cos(phase), np.sin(phase)))
    coefficients = np.linalg.lstsq(basis, samples.T, rcond=None)[0]
    return np.hypot(coefficients[2], coefficients[3])


def run_directory(argument):
    """Folder named on the command line, else $SIGNOFF_DIR, else the current one."""
    return Path(argument or os.environ.get("SIGNOFF_DIR") or os.getcwd())


def command_line(program, description, measure, argv=None):
    """Measure, then print every figure or none at all."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument(
        "rundir", nargs="?",
        help="folder that holds the wrdata files (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    folder = run_directory(arguments.rundir)

    def progress(message):
        print(f"{program}: {message}", file=sys.stderr, flush=True)

    # measure everything before printing anything
    try:
        figures = measure(folder, progress=progress)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        print(f"{program}: no figure printed", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
