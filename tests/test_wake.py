# Wake-up time tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pumice.wake import STARTS, measure_starts, measure_wake, slower_start
from pumice.waveform import MeasurementError, WaveformError
from signals import available_amplitude, sample_times, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
TONE = 403e6
WINDOW = 10 / TONE
WINDOW_US = WINDOW * 1e6
ENABLE = 0.1e-6
RUN_END = 4.1e-6
AMPLITUDE = available_amplitude(-50.0)
GAIN = 10.0
GAIN_DB = 20.0

# time constants from EN to 1 dB below the final gain of a first-order rise
CROSSING_TAUS = -math.log(1.0 - 10 ** (-1 / 20))


def write_wake(folder, envelope, stop=RUN_END, start=0.0, source=AMPLITUDE, drift=(0.0, 0.0), supply_ma=1.58):
    (folder / "wake_supply").write_text(f"supply_ma = {supply_ma:e}\n")
    rng = np.random.default_rng(5)
    times = sample_times(stop, rng, start=start)
    phase = 2 * np.pi * TONE * times + 0.4
    inputs = source * np.cos(phase) + drift[0] * times
    outputs = envelope(times) * AMPLITUDE * np.cos(phase + 2.1) + drift[1] * times
    write_wrdata(folder / "wake", times, inputs, outputs)
    print(f"wrote {folder / 'wake'} ({len(times)} points to {stop * 1e6:.4f} us)")


def first_order(tau, gain=GAIN):
    return lambda t: np.where(t > ENABLE, gain * (1 - np.exp(-(t - ENABLE) / tau)), 0.0)


def piecewise(*segments):
    """Gain held from each start time on, zero before the first."""
    def envelope(t):
        gain = np.zeros_like(t)
        for start, value in segments:
            gain = np.where(t >= start, value, gain)
        return gain
    return envelope


def boundary(windows):
    return ENABLE + windows * WINDOW


@pytest.mark.parametrize("tau", [0.1e-6, 0.3e-6, 0.6e-6])
def test_first_order_rise(tmp_path, tau):
    write_wake(tmp_path, first_order(tau))
    figures = measure_wake(tmp_path, progress=print)
    expected = CROSSING_TAUS * tau * 1e6
    print(f"tau {tau * 1e6:g} us: wake {figures['wake_us']:.4f} us, analytic {expected:.4f} us, "
          f"gain {figures['gain_db']:.3f} dB")
    assert abs(figures["wake_us"] - expected) <= WINDOW_US
    assert abs(figures["gain_db"] - GAIN_DB) <= 0.05


def test_drifting_dc_level_is_ignored(tmp_path):
    write_wake(tmp_path, first_order(0.3e-6), drift=(50e3, -20e3))
    figures = measure_wake(tmp_path, progress=print)
    print(f"drifting DC: wake {figures['wake_us']:.4f} us, gain {figures['gain_db']:.3f} dB")
    assert abs(figures["wake_us"] - CROSSING_TAUS * 0.3) <= WINDOW_US
    assert abs(figures["gain_db"] - GAIN_DB) <= 0.05


@pytest.mark.parametrize("case, segments, expected_windows", [
    ("rising step", ((boundary(40), GAIN),), 40),
    ("falling step", ((ENABLE, 2 * GAIN), (boundary(40), GAIN)), 40),
    ("relapse after settling", ((boundary(10), GAIN), (boundary(60), GAIN / 2),
                                (boundary(80), GAIN)), 80),
])
def test_gain_step(tmp_path, case, segments, expected_windows):
    write_wake(tmp_path, piecewise(*segments))
    figures = measure_wake(tmp_path, progress=print)
    expected = expected_windows * WINDOW_US
    print(f"{case}: wake {figures['wake_us']:.4f} us, expected {expected:.4f} us")
    assert abs(figures["wake_us"] - expected) <= 1e-4
    assert abs(figures["gain_db"] - GAIN_DB) <= 0.05


def test_half_output_reads_minus_6_db(tmp_path):
    write_wake(tmp_path, lambda t: np.full_like(t, 0.5))
    figures = measure_wake(tmp_path, progress=print)
    print(f"half output: gain {figures['gain_db']:.4f} dB, wake {figures['wake_us']:.4f} us")
    assert abs(figures["gain_db"] - 20 * math.log10(0.5)) <= 0.01
    assert abs(figures["wake_us"] - WINDOW_US) <= 1e-6


def test_record_within_1_ns_of_the_end_is_measured(tmp_path):
    write_wake(tmp_path, first_order(0.3e-6), stop=RUN_END - 0.5e-9)
    figures = measure_wake(tmp_path)
    print(f"record to {(RUN_END - 0.5e-9) * 1e6:.4f} us: wake {figures['wake_us']:.4f} us")
    assert abs(figures["wake_us"] - CROSSING_TAUS * 0.3) <= WINDOW_US


@pytest.mark.parametrize("case, options, message", [
    ("still settling", {"envelope": first_order(1.0e-6)}, "drifts by"),
    ("late crossing", {"envelope": piecewise((2.5e-6, GAIN))}, "within the last 2 us"),
    ("early end", {"envelope": first_order(0.3e-6), "stop": 3.5e-6}, "before the 4.1 us run end"),
    ("late start", {"envelope": first_order(0.3e-6), "start": 0.2e-6}, "after EN rises"),
    ("no input", {"envelope": first_order(0.3e-6), "source": 0.0}, "input amplitude"),
    ("output off", {"envelope": piecewise()}, "output vanishes"),
])
def test_untrusted_run_fails(tmp_path, case, options, message):
    write_wake(tmp_path, **options)
    with pytest.raises(MeasurementError, match=message) as failure:
        measure_wake(tmp_path)
    print(f"{case}: refused with: {failure.value}")


@pytest.mark.parametrize("kind", ["missing", "nan", "text", "short row"])
def test_bad_file_fails(tmp_path, kind):
    path = tmp_path / "wake"
    if kind != "missing":
        write_wake(tmp_path, first_order(0.3e-6))
        lines = path.read_text().splitlines()
        fields = lines[5000].split()
        if kind == "nan":
            fields[3] = "nan"
        elif kind == "text":
            fields[1] = "garbage"
        else:
            fields = fields[:2]
        lines[5000] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="wake") as failure:
        measure_wake(tmp_path)
    print(f"{kind} file: refused with: {failure.value}")


def write_starts(folder, taus, gains=(GAIN, GAIN), supplies=(1.58, 1.58)):
    """One wake record in the folder of each start state."""
    for start, tau, gain, supply in zip(STARTS, taus, gains, supplies):
        (folder / start).mkdir()
        write_wake(folder / start, first_order(tau, gain), supply_ma=supply)


@pytest.mark.parametrize("taus", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_slower_start_is_taken(tmp_path, taus):
    write_starts(tmp_path, taus)
    figures = measure_starts(tmp_path, progress=print)
    expected = CROSSING_TAUS * max(taus) * 1e6
    print(f"taus {taus[0] * 1e6:g} and {taus[1] * 1e6:g} us: wake {figures['wake_us']:.4f} us, "
          f"analytic {expected:.4f} us")
    assert abs(figures["wake_us"] - expected) <= WINDOW_US
    assert abs(figures["gain_db"] - GAIN_DB) <= 0.05


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slower_start_figures(order):
    values = [{"wake_us": 0.4, "gain_db": 25.03, "supply_ma": 0.880}, {"wake_us": 0.9, "gain_db": 24.98, "supply_ma": 0.885}]
    figures = slower_start({STARTS[index]: values[position] for position, index in enumerate(order)},
                           progress=print)
    print(f"order {order}: {figures}")
    assert figures == {"wake_us": 0.9, "gain_db": 24.98, "supply_ma": 0.885}


@pytest.mark.parametrize("supplies", [(0.87, 0.88), (0.88, 0.87)])
def test_higher_supply_is_taken(tmp_path, supplies):
    write_starts(tmp_path, (0.3e-6, 0.3e-6), supplies=supplies)
    figures = measure_starts(tmp_path, progress=print)
    assert figures["supply_ma"] == pytest.approx(0.88)


def test_supplies_that_disagree_fail(tmp_path):
    write_starts(tmp_path, (0.3e-6, 0.3e-6), supplies=(0.88, 1.58))
    with pytest.raises(MeasurementError, match="supply currents"):
        measure_starts(tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "missing"), ("supply_ma 0.88\n", "expected"), ("supply_ma = fast\n", "not a number"),
    ("supply_ma = -1.000000e+00\n", "measurement failed")])
def test_bad_supply_record_fails(tmp_path, text, message):
    write_wake(tmp_path, first_order(0.3e-6))
    path = tmp_path / "wake_supply"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure_wake(tmp_path)


def test_lower_gain_is_taken(tmp_path):
    write_starts(tmp_path, (0.3e-6, 0.3e-6), gains=(GAIN, GAIN * 10 ** (-0.08 / 20)))
    figures = measure_starts(tmp_path, progress=print)
    print(f"gains 20 and 19.92 dB: gain {figures['gain_db']:.3f} dB")
    assert abs(figures["gain_db"] - (GAIN_DB - 0.08)) <= 0.02


def test_start_states_that_disagree_fail(tmp_path):
    write_starts(tmp_path, (0.3e-6, 0.3e-6), gains=(GAIN, GAIN * 10 ** (-0.5 / 20)))
    with pytest.raises(MeasurementError, match="one operating point") as failure:
        measure_starts(tmp_path)
    print(f"gains 0.5 dB apart: refused with: {failure.value}")


def test_missing_start_figures_fail():
    with pytest.raises(MeasurementError, match=STARTS[1]) as failure:
        slower_start({STARTS[0]: {"wake_us": 0.4, "gain_db": 25.0, "supply_ma": 0.88}})
    print(f"one start state: refused with: {failure.value}")


@pytest.mark.parametrize("broken", STARTS)
@pytest.mark.parametrize("kind", ["missing", "text"])
def test_bad_start_record_fails(tmp_path, broken, kind):
    write_starts(tmp_path, (0.3e-6, 0.3e-6))
    path = tmp_path / broken / "wake"
    if kind == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[3000] = lines[3000].replace(lines[3000].split()[1], "garbage", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=broken) as failure:
        measure_starts(tmp_path)
    print(f"{kind} record of {broken}: refused with: {failure.value}")


def run_command(folder):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "pumice.wake", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_line(tmp_path):
    good, bad = tmp_path / "good", tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    write_starts(good, (0.3e-6, 0.5e-6))
    write_starts(bad, (0.3e-6, 0.3e-6))
    write_wake(bad / STARTS[1], first_order(0.3e-6), stop=3.5e-6)

    result = run_command(good)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    figures = dict(re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line).groups()
                   for line in result.stdout.splitlines())
    assert set(figures) == {"wake_us", "gain_db", "supply_ma"}
    assert float(figures["supply_ma"]) == pytest.approx(1.58)
    assert abs(float(figures["wake_us"]) - CROSSING_TAUS * 0.5) <= WINDOW_US
    assert abs(float(figures["gain_db"]) - GAIN_DB) <= 0.05

    result = run_command(bad)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run end" in result.stderr
