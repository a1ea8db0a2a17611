# Synthetic wrdata records

import math

import numpy as np

SOURCE_OHMS = 50.0


def available_amplitude(dbm):
    """Tone amplitude at a matched 50 ohm node, which sits at half the source EMF."""
    return math.sqrt(2.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0))


def available_dbm(amplitude):
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * SOURCE_OHMS) / 1e-3)


def sample_times(stop, rng, start=0.0, shortest=0.06e-9, longest=0.1e-9):
    """Uneven time points like those of a transient with a maximum step."""
    steps = rng.uniform(shortest, longest, int((stop - start) / shortest) + 2)
    times = start + np.concatenate(([0.0], np.cumsum(steps)))
    times = np.append(times[times < stop - 1e-15], stop)

    # round to the printed precision so that each value belongs to its written time
    return np.array([float(f"{time:.8e}") for time in times])


def write_wrdata(path, time, *signals):
    """Write the columns as ngspice wrdata does: time, value, time, value."""
    columns = []
    for values in signals:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e ", delimiter="")
