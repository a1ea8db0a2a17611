# Two-tone IIP3 tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pumice.twotone import measure_iip3
from pumice.waveform import MeasurementError, WaveformError
from signals import available_amplitude, sample_times, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
GAIN = 10.0
IIP3_DBM = -10.0
CUBIC = 4.0 * GAIN / (3.0 * available_amplitude(IIP3_DBM) ** 2)
PHASES = {402e6: 0.3, 404e6: 1.1}
PERIOD = 0.5e-6
RECORD = 0.6e-6
FILES = {-40.0: "twotone_m40", -35.0: "twotone_m35"}


def two_tones(times, dbm):
    amplitude = available_amplitude(dbm)
    return sum(amplitude * np.cos(2 * np.pi * frequency * times + phase)
               for frequency, phase in PHASES.items())


def cubic(inputs):
    return GAIN * inputs - CUBIC * inputs ** 3


def shaped_cubic(times, dbm, gains):
    """Cubic followed by a gain that differs per output tone."""
    # take the exact line spectrum over one common period
    count = 8192
    grid = PERIOD * np.arange(count) / count
    lines = np.fft.rfft(cubic(two_tones(grid, dbm))) / count
    lines[1:] *= 2.0
    for frequency, gain in gains.items():
        lines[int(round(frequency * PERIOD))] *= gain

    # sum the lines at the requested times
    kept = np.flatnonzero(np.abs(lines) > 1e-12 * np.abs(lines).max())
    phase = 2j * np.pi * np.outer(times, kept) / PERIOD
    return np.real(np.exp(phase) @ lines[kept])


def write_pair(folder, gains=None, record=RECORD, noise=0.0, shortest=0.03e-9, longest=0.05e-9):
    rng = np.random.default_rng(11)
    for dbm, name in FILES.items():
        times = sample_times(record, rng, shortest=shortest, longest=longest)
        inputs = two_tones(times, dbm)
        level_gains = (gains or {}).get(dbm)
        outputs = shaped_cubic(times, dbm, level_gains) if level_gains else cubic(inputs)
        outputs = outputs + noise * rng.standard_normal(len(times))
        write_wrdata(folder / name, times, inputs, outputs)
    print(f"wrote {', '.join(FILES.values())} to {folder}")


def both(gains):
    return {dbm: gains for dbm in FILES}


def test_cubic_recovers_analytic_iip3(tmp_path):
    write_pair(tmp_path)
    figures = measure_iip3(tmp_path, progress=print)
    print(f"cubic: IIP3 {figures['iip3_dbm']:.3f} dBm, analytic {IIP3_DBM:.3f} dBm")
    assert abs(figures["iip3_dbm"] - IIP3_DBM) <= 0.2
    assert abs(figures["im3_slope_low"] - 3.0) <= 0.05
    assert abs(figures["im3_slope_high"] - 3.0) <= 0.05


def test_small_noise_is_tolerated(tmp_path):
    write_pair(tmp_path, noise=1e-5)
    figures = measure_iip3(tmp_path, progress=print)
    print(f"noisy cubic: IIP3 {figures['iip3_dbm']:.3f} dBm")
    assert abs(figures["iip3_dbm"] - IIP3_DBM) <= 0.2


@pytest.mark.parametrize("worse, frequency, gain", [
    ("low", 400e6, 2.0),
    ("high", 406e6, 10 ** (5 / 20)),
])
def test_worse_side_is_reported(tmp_path, worse, frequency, gain):
    write_pair(tmp_path, gains=both({frequency: gain}))
    expected = IIP3_DBM - 20 * math.log10(gain) / 2
    figures = measure_iip3(tmp_path, progress=print)
    print(f"{worse} side worse: IIP3 {figures['iip3_dbm']:.3f} dBm, expected {expected:.3f} dBm")
    assert abs(figures["iip3_dbm"] - expected) <= 0.2


def reported_slopes(message):
    found = re.findall(r"(low|high) side (IM3) at \d+ MHz rises (-?\d+\.\d+)", message)
    return {(side, kind): float(slope) for side, kind, slope in found}


@pytest.mark.parametrize("case, gains, expected", [
    ("IM3 at 2 dB/dB on both sides", {400e6: 10 ** (-5 / 20), 406e6: 10 ** (-5 / 20)},
     {("low", "IM3"): 2.0, ("high", "IM3"): 2.0}),
    ("IM3 at 2 dB/dB on the high side", {406e6: 10 ** (-5 / 20)},
     {("high", "IM3"): 2.0}),
])
def test_off_slope_fails(tmp_path, case, gains, expected):
    write_pair(tmp_path, gains={-35.0: gains})
    with pytest.raises(MeasurementError) as failure:
        measure_iip3(tmp_path)
    print(f"{case}: refused with: {failure.value}")
    found = reported_slopes(str(failure.value))
    assert set(found) == set(expected)
    for key, slope in expected.items():
        assert abs(found[key] - slope) <= 0.05


def test_compressed_fundamentals_are_measured(tmp_path):
    write_pair(tmp_path, gains={-35.0: {402e6: 10 ** (-1 / 20), 404e6: 10 ** (-1 / 20)}})
    figures = measure_iip3(tmp_path, progress=print)
    print(f"fundamentals 1 dB down at -35 dBm: IIP3 {figures['iip3_dbm']:.3f} dBm")
    assert abs(figures["iip3_dbm"] - IIP3_DBM) <= 0.2


def test_swapped_levels_fail(tmp_path):
    write_pair(tmp_path)
    lower, upper = tmp_path / FILES[-40.0], tmp_path / FILES[-35.0]
    swap = tmp_path / "swap"
    lower.rename(swap)
    upper.rename(lower)
    swap.rename(upper)
    with pytest.raises(MeasurementError) as failure:
        measure_iip3(tmp_path)
    print(f"swapped files: refused with: {failure.value}")
    found = reported_slopes(str(failure.value))
    assert abs(found[("low", "IM3")] + 3.0) <= 0.05
    assert abs(found[("high", "IM3")] + 3.0) <= 0.05


def corrupt(path, kind):
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
        return
    if kind == "empty":
        lines = []
    elif kind == "header":
        lines.insert(0, " time v(rfin) time v(baseband)")
    elif kind == "text":
        lines[100] = lines[100].replace("e-", "x-", 1)
    elif kind == "short row":
        lines[100] = " ".join(lines[100].split()[:3])
    elif kind == "long row":
        lines[100] += " 1.0"
    elif kind == "nan":
        fields = lines[100].split()
        fields[3] = "nan"
        lines[100] = " ".join(fields)
    elif kind == "inf":
        fields = lines[100].split()
        fields[1] = "-inf"
        lines[100] = " ".join(fields)
    elif kind == "time reversed":
        lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + ("\n" if lines else ""))


@pytest.mark.parametrize("kind", [
    "missing", "empty", "header", "text", "short row", "long row", "nan", "inf", "time reversed"])
def test_bad_file_fails(tmp_path, kind):
    write_pair(tmp_path)
    corrupt(tmp_path / FILES[-35.0], kind)
    with pytest.raises(WaveformError, match=FILES[-35.0]) as failure:
        measure_iip3(tmp_path)
    print(f"{kind} file: refused with: {failure.value}")


def test_short_record_fails(tmp_path):
    write_pair(tmp_path, record=0.45e-6)
    with pytest.raises(MeasurementError, match="less than the 0.5 us window") as failure:
        measure_iip3(tmp_path)
    print(f"short record: refused with: {failure.value}")


def test_short_window_fails(tmp_path):
    write_pair(tmp_path)
    with pytest.raises(MeasurementError, match="shorter than 0.5 us") as failure:
        measure_iip3(tmp_path, window=0.4e-6)
    print(f"short window: refused with: {failure.value}")


def test_sparse_record_fails(tmp_path):
    write_pair(tmp_path, shortest=0.12e-9, longest=0.14e-9)
    with pytest.raises(MeasurementError, match="points per period at 406 MHz") as failure:
        measure_iip3(tmp_path)
    print(f"sparse record: refused with: {failure.value}")


def test_im3_in_the_floor_fails(tmp_path):
    write_pair(tmp_path, noise=3e-3)
    with pytest.raises(MeasurementError, match="above the floor") as failure:
        measure_iip3(tmp_path)
    print(f"buried IM3: refused with: {failure.value}")


def run_command(arguments, environment=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "pumice.twotone", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_line_prints_figures(tmp_path):
    write_pair(tmp_path)
    for arguments, environment in (([str(tmp_path)], None), ([], {"SIGNOFF_DIR": str(tmp_path)})):
        result = run_command(arguments, environment)
        print(result.stdout, end="")
        assert result.returncode == 0, result.stderr
        figures = dict(re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line).groups()
                       for line in result.stdout.splitlines())
        assert set(figures) == {"iip3_dbm", "im3_slope_low", "im3_slope_high"}
        assert abs(float(figures["iip3_dbm"]) - IIP3_DBM) <= 0.2


def test_command_line_prints_nothing_on_failure(tmp_path):
    write_pair(tmp_path, gains={-35.0: {406e6: 10 ** (-5 / 20)}})
    result = run_command([str(tmp_path)])
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "high side IM3" in result.stderr
