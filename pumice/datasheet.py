# Datasheet plots

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from . import touchstone, twotone, wake
from .waveform import MeasurementError, read_wrdata, run_directory

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_hot_1v62")
BAND = (401e6, 406e6)
SIZE = (6.4, 3.6)
DPI = 110
SOURCE = "extracted lna_core, make datasheet"
EXTRA_LEVELS = (-45.0, -30.0, -25.0)


def corner_folder(runs, bench, corner, out=None):
    """Folder of one bench at one corner in a signoff sim --out tree (out: the tree's name, if not the bench's)."""
    folder = Path(runs) / (out or bench) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: missing (run make datasheet)")
    return folder


def columns(path, count):
    """The value columns of a wrdata file with one scale and value pair per vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def sweep_folder(runs, corner, low_power=False):
    """Folder of the sweep bench at one corner, in the full mode or, run with --at lp=1, the low-power mode."""
    if low_power:
        return corner_folder(runs, "sweep", f"{corner}_lp_1.0", out="sweep_lp")
    return corner_folder(runs, "sweep", corner)


def sweep_gain(folder):
    """Frequency and gain to the baseband load from a sweep run."""
    frequency, (gain, _) = columns(Path(folder) / "sweep_ac", 2)
    return frequency, gain


def sweep_noise_figure(folder):
    """Frequency and noise figure from a sweep run."""
    frequency, (nf,) = columns(Path(folder) / "sweep_noise", 1)
    return frequency, nf


def limit_line(axis, value):
    """A row's limit as a dashed line."""
    axis.axhline(value, color="k", linestyle="--", linewidth=0.8)


def finish(figure, axes, path, note):
    """Shade the band, label the run and save."""
    for axis in np.atleast_1d(axes):
        axis.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {path}")


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.85", zorder=0)


def networks(folder):
    """The Touchstone file of every corner."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / f"pumice_boost_{corner}.s2p"
        if not path.is_file():
            raise MeasurementError(f"{path}: missing (run make touchstone)")
        found[corner] = skrf.Network(str(path))
    return found


def plot_gain_s11(runs, touchstones, path):
    """Gain to the baseband load and S11 from 300 to 500 MHz at every corner."""
    figure, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner, network in touchstones.items():
        frequency, gain = sweep_gain(sweep_folder(runs, corner))
        gain_axis.plot(frequency / 1e6, gain, label=corner)
        s11_axis.plot(network.f / 1e6, 20 * np.log10(np.abs(network.s[:, 0, 0])), label=corner)
    limit_line(gain_axis, 15)
    limit_line(s11_axis, -8)
    gain_axis.set(xlabel="Frequency (MHz)", ylabel="Gain to the baseband load (dB)")
    s11_axis.set(xlabel="Frequency (MHz)", ylabel="S11 (dB)")
    for axis in (gain_axis, s11_axis):
        shade_band(axis)
    s11_axis.legend(fontsize=8)
    finish(figure, (gain_axis, s11_axis), path,
           f"{SOURCE}: gain from the sweep bench (ac), S11 from the Touchstone files (sp)")


def plot_noise(runs, path):
    """Noise figure from .noise over 300 to 500 MHz at every corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, nf = sweep_noise_figure(sweep_folder(runs, corner))
        axis.plot(frequency / 1e6, nf, label=corner)
    limit_line(axis, 5)
    shade_band(axis)
    axis.set(xlabel="Frequency (MHz)", ylabel="Noise figure (dB)")
    axis.legend(fontsize=8)
    finish(figure, axis, path, f"{SOURCE}: sweep bench (.noise, 50 ohm source at 290 K)")


def tone_powers(files):
    """Weaker fundamental and stronger IM3 output in dBm of each (level, wrdata file), by level."""
    levels, fundamental, product = [], [], []
    for level, name in sorted(files):
        tones = twotone.tone_levels(read_wrdata(name, ("in", "out")), twotone.WINDOW)
        levels.append(level)
        fundamental.append(min(tones.fundamental.values()))
        product.append(max(tones.product.values()))
    return map(np.array, (levels, fundamental, product))


def print_levels(folder):
    """Print the tone powers of the twotone_levels bench, as its figures."""
    files = [(level, Path(folder) / f"twotone_m{-level:g}") for level in EXTRA_LEVELS]
    for level, fundamental, product in zip(*tone_powers(files)):
        print(f"fundamental_m{-level:g}_dbm = {fundamental:.4f}")
        print(f"im3_m{-level:g}_dbm = {product:.4f}")


def plot_twotone(runs, path, corner="tt"):
    """Fundamental and IM3 output against input power, with the intercept."""
    files = [(level, corner_folder(runs, "twotone", corner) / name) for level, name in twotone.LEVELS]
    files += [(level, corner_folder(runs, "twotone_levels", corner) / f"twotone_m{-level:g}")
              for level in EXTRA_LEVELS]
    levels, fundamental, product = tone_powers(files)

    # extrapolate from -40 dBm with slopes 1 and 3
    anchor = int(np.argmin(np.abs(levels + 40)))
    iip3 = levels[anchor] + (fundamental[anchor] - product[anchor]) / 2
    line = np.linspace(levels.min(), iip3 + 3, 50)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(levels, fundamental, "o", label="fundamental")
    axis.plot(levels, product, "s", label="IM3")
    axis.plot(line, fundamental[anchor] + (line - levels[anchor]), "C0--", linewidth=0.8)
    axis.plot(line, product[anchor] + 3 * (line - levels[anchor]), "C1--", linewidth=0.8)
    axis.plot([iip3], [fundamental[anchor] + iip3 - levels[anchor]], "k*", markersize=10,
              label=f"IIP3 {iip3:.1f} dBm")
    axis.set(xlabel="Available input power per tone (dBm)", ylabel="Output power into 1 kohm (dBm)")
    axis.legend(fontsize=8)
    finish(figure, axis, path, f"{SOURCE}: twotone and twotone_levels benches at {corner}, "
                               "tones at 402 and 404 MHz")


def plot_wake(runs, path):
    """Gain envelope after EN rises, at every corner from both start states."""
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        folder = corner_folder(runs, "wake", corner)
        for start, style in zip(wake.STARTS, ("-", ":")):
            record = read_wrdata(folder / start / wake.FILE, ("in", "out"))
            ends, gains = wake.window_gains(record)
            final = wake.settled_gain(record, ends, gains)
            axis.plot((ends - wake.ENABLE_TIME) * 1e6, gains - final, color=f"C{index}", linestyle=style,
                      linewidth=0.9, label=f"{corner}, {start}")
    axis.axhspan(-1, 1, color="0.85", zorder=0)
    axis.set(xlabel="Time after EN rises (us)", ylabel="Gain minus its final value (dB)", ylim=(-10, 3))
    axis.legend(fontsize=6, ncol=2)
    finish(figure, axis, path, f"{SOURCE}: wake bench, 10-cycle windows of a -50 dBm tone")


def sample_values(runs, bench, figure_name):
    """Every mismatch sample's value of one figure, from spec/values.csv."""
    path = Path(runs) / bench / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing (run make datasheet)")
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == figure_name]
    values = np.array([float(row["value"]) for row in rows])
    if len(values) < 2:
        raise MeasurementError(f"{path}: {len(values)} values of the row {figure_name}")
    return values


def plot_power(modes, path):
    """Spread of the active power over the mismatch samples, one panel per mode.

    modes: (title, samples, limit of every sample in mW) for each mode."""
    figure, axes = plt.subplots(1, len(modes), figsize=(SIZE[0] * 1.5, SIZE[1]))
    spreads = []
    for axis, (title, values, limit) in zip(np.atleast_1d(axes), modes):
        axis.hist(values, bins=12, color="C0", edgecolor="white")
        mean, sigma = values.mean(), values.std(ddof=1)
        axis.axvline(limit, color="k", linestyle="--", linewidth=0.8, label=f"{limit:g} mW")
        axis.axvline(mean + 3 * sigma, color="C3", linewidth=0.8, label=f"mean + 3 sigma {mean + 3 * sigma:.3f} mW")
        axis.set(title=title, xlabel="Active power at 1.8 V (mW)", ylabel="Samples")
        axis.title.set_fontsize(9)
        axis.legend(fontsize=7)
        spreads.append(f"{title}: mean {mean:.3f} mW, sigma {sigma:.3f} mW")
    finish(figure, axes, path, f"{SOURCE}: supply bench, {len(modes[0][1])} mismatch samples at tt; "
                               + "; ".join(spreads))


def plot_low_power(runs, path):
    """Gain and noise figure from 300 to 500 MHz in the low-power mode at every corner."""
    figure, (gain_axis, nf_axis) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner in CORNERS:
        folder = sweep_folder(runs, corner, low_power=True)
        frequency, gain = sweep_gain(folder)
        gain_axis.plot(frequency / 1e6, gain, label=corner)
        frequency, nf = sweep_noise_figure(folder)
        nf_axis.plot(frequency / 1e6, nf, label=corner)
    limit_line(gain_axis, 15)
    limit_line(nf_axis, 5)
    gain_axis.set(xlabel="Frequency (MHz)", ylabel="Gain to the baseband load (dB)")
    nf_axis.set(xlabel="Frequency (MHz)", ylabel="Noise figure (dB)")
    for axis in (gain_axis, nf_axis):
        shade_band(axis)
    nf_axis.legend(fontsize=8)
    finish(figure, (gain_axis, nf_axis), path,
           f"{SOURCE}: sweep bench with LP high (ac, .noise with the source at 290 K); "
           "the 5 dB line is held at tt only")


def plot_smith(touchstones, path):
    """S11 on the Smith chart from 300 to 500 MHz at every corner."""
    figure, axis = plt.subplots(figsize=(SIZE[1] * 1.8, SIZE[1] * 1.3))
    for index, (corner, network) in enumerate(touchstones.items()):
        network.plot_s_smith(m=0, n=0, ax=axis, label=corner, draw_labels=True, color=f"C{index}")
        point = network.s[touchstone.at(network, 403e6), 0, 0]
        axis.plot(point.real, point.imag, "o", color=f"C{index}", markersize=3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    finish(figure, [], path, f"{SOURCE}: Touchstone files (sp), 300 to 500 MHz, dots at 403 MHz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description="Draw the datasheet's plots.")
    parser.add_argument("--levels", action="store_true",
                        help="print the tone powers of the twotone_levels run in RUNS (default: $SIGNOFF_DIR)")
    parser.add_argument("runs", nargs="?", help="folder of the datasheet runs (build/datasheet)")
    parser.add_argument("touchstones", nargs="?", help="folder of the Touchstone files (build/touchstone)")
    parser.add_argument("out", nargs="?", help="folder for the PNG files (doc)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.levels:
            print_levels(run_directory(arguments.runs))
            return 0
        if not (arguments.runs and arguments.touchstones and arguments.out):
            parser.error("give the runs, the Touchstone folder and the output folder")
        out = Path(arguments.out)
        found = networks(arguments.touchstones)
        plot_gain_s11(arguments.runs, found, out / "datasheet_gain_s11.png")
        plot_noise(arguments.runs, out / "datasheet_noise.png")
        plot_twotone(arguments.runs, out / "datasheet_twotone.png")
        plot_wake(arguments.runs, out / "datasheet_wake.png")
        plot_power((("full mode", sample_values(arguments.runs, "supply", "power_mismatch"), 3.0),
                    ("low-power mode", sample_values(arguments.runs, "supply", "power_lp_mismatch"), 1.7)),
                   out / "datasheet_power.png")
        plot_low_power(arguments.runs, out / "datasheet_low_power.png")
        plot_smith(found, out / "datasheet_smith.png")
    except MeasurementError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
