# Two-port S-parameters and noise parameters

from pathlib import Path

import numpy as np
import skrf

from .spicefiles import SpiceFileError, read_raw
from .waveform import MeasurementError

REFERENCE_OHMS = 50.0
SCATTERING = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
NOISE = ("NFmin", "SOpt", "Rn")
STANDARD_KELVIN = 290.0
ZERO_CELSIUS = 273.15


def noise_scale(celsius):
    """Factor on Fmin - 1 and Rn that refers sp's noise, whose source sits at the circuit's temperature, to 290 K."""
    if celsius is None:
        raise MeasurementError("the circuit's temperature is needed to refer the noise parameters to 290 K")
    return (celsius + ZERO_CELSIUS) / STANDARD_KELVIN


def read_sp(path, celsius=None):
    """Network of an ngspice sp analysis written as an ASCII raw file, with its noise where present.

    The noise parameters are referred to a 290 K source, from a circuit simulated at celsius.
    """
    try:
        vectors = read_raw(path)
    except SpiceFileError as error:
        raise MeasurementError(str(error)) from None
    folded = {name.lower(): values for name, values in vectors.items()}
    missing = [name for name in ("frequency", *SCATTERING) if name.lower() not in folded]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} in the sp results")

    # assemble the two-port
    frequency = folded["frequency"].real
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the sp frequencies do not rise")
    scattering = np.empty((len(frequency), 2, 2), dtype=complex)
    for name in SCATTERING:
        row, column = int(name[2]) - 1, int(name[4]) - 1
        scattering[:, row, column] = folded[name.lower()]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=scattering,
                           z0=REFERENCE_OHMS, name=Path(path).stem)

    # noise parameters, which ngspice gives with the sp noise flag, referred to 290 K
    if all(name.lower() in folded for name in NOISE):
        nfmin_db = folded["nfmin"].real
        if np.any(nfmin_db < 0):
            raise MeasurementError(f"{path}: a minimum noise figure below 0 dB")
        scale = noise_scale(celsius)
        nfmin = 1 + (10 ** (nfmin_db / 10) - 1) * scale
        network.set_noise_a(network.frequency, nfmin_db=10 * np.log10(nfmin), gamma_opt=folded["sopt"],
                            rn=folded["rn"].real * scale)
    return network


def at(network, frequency):
    """Index of the point nearest a frequency, refused when it is off the sweep."""
    f = network.frequency.f
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{network.name}: {frequency / 1e6:g} MHz is outside "
                               f"{f[0] / 1e6:g} to {f[-1] / 1e6:g} MHz")
    return int(np.argmin(np.abs(f - frequency)))


def s11_db(network, frequency):
    """Input reflection in dB at one frequency, minus infinity for a perfect match."""
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(np.abs(network.s[at(network, frequency), 0, 0])))


def s21_db(network, frequency):
    """Forward transmission in dB at one frequency."""
    return float(20 * np.log10(np.abs(network.s[at(network, frequency), 1, 0])))


def noise_figure_db(network, frequency, source_ohms=REFERENCE_OHMS):
    """Noise figure in dB from the noise parameters, for a real source impedance."""
    if not network.noisy:
        raise MeasurementError(f"{network.name}: no noise parameters")
    factor = network.nf(source_ohms)[at(network, frequency)]
    return float(10 * np.log10(np.real(factor)))


def write(network, folder, name, comments):
    """Write the network as a Touchstone file with its noise block, and return its path."""
    network = network.copy()
    network.name = name
    network.comments = "\n".join(comments)
    path = Path(folder) / f"{name}.s2p"
    network.write_touchstone(str(path), skrf_comment=False, form="ma", write_noise=network.noisy)
    return path
