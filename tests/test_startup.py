# Start-up settling tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pumice.startup import measure_startup
from pumice.waveform import MeasurementError, WaveformError
from signals import sample_times, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.8
ACTIVE = 1.5e-3
ASLEEP = 0.4e-9
EDGE = 0.1e-6
WAKE_STOP = 6.1e-6
RAMP = 10e-6
RUN_AFTER = 6e-6
CREEP_CENTER = 5.5e-6
SHORTEST = 2e-9
LONGEST = 5e-9

# the deck's time points are at most 5 ns apart, so an interpolated entry is good to well under that
TOLERANCE_US = 0.005


def write_run(path, times, supply, enable, current):
    """Write a run as the deck does, with the source current flowing in."""
    write_wrdata(path, times, supply, enable, -current)
    print(f"wrote {path} ({len(times)} points to {times[-1] * 1e6:.4f} us)")


def write_wake(folder, settled=ACTIVE, asleep=ASLEEP, stop=WAKE_STOP):
    rng = np.random.default_rng(3)
    times = sample_times(stop, rng, shortest=SHORTEST, longest=LONGEST)
    supply = np.full_like(times, SUPPLY)
    enable = np.interp(times, [0.0, EDGE, EDGE + 1e-9, stop], [0.0, 0.0, SUPPLY, SUPPLY])
    rise = 1.0 - np.exp(-np.clip(times - EDGE, 0.0, None) / 50e-9)
    current = np.where(times < EDGE, asleep, settled * rise)
    write_run(folder / "startup_wake", times, supply, enable, current)


def settling_tail(start, tau, final=ACTIVE):
    """Current that rises during the ramp and settles from start * final with tau after it."""
    def current(times, ramp):
        during = final * start * (times / ramp) ** 2
        after = final * (1.0 - (1.0 - start) * np.exp(-(times - ramp) / tau))
        return np.where(times < ramp, during, after)
    return current


def steps(*segments, final=ACTIVE):
    """Current held at each relative level from each time after the ramp on."""
    def current(times, ramp):
        level = np.zeros_like(times)
        for start, value in segments:
            level = np.where(times >= ramp + start, value, level)
        return final * level
    return current


def creep(rate, final=ACTIVE):
    """Current moving by rate (relative, per second) through final in the middle of the last 1 us."""
    def current(times, ramp):
        level = final * (1.0 + rate * (times - ramp - CREEP_CENTER))
        at_end = final * (1.0 - rate * CREEP_CENTER)
        return np.where(times < ramp, at_end * times / ramp, level)
    return current


def write_ramp(folder, current, ramp=RAMP, stop=None, supply_start=0.0):
    rng = np.random.default_rng(7)
    stop = ramp + RUN_AFTER if stop is None else stop
    times = sample_times(stop, rng, shortest=SHORTEST, longest=LONGEST)
    supply = np.interp(times, [0.0, ramp, stop], [supply_start, SUPPLY, SUPPLY])
    enable = np.interp(times, [0.0, ramp, stop], [0.0, SUPPLY, SUPPLY])
    write_run(folder / "startup_ramp", times, supply, enable, current(times, ramp))


def expected_settling(start, tau):
    return tau * math.log(abs(1.0 - start) / 0.02) * 1e6


@pytest.mark.parametrize("start, tau, ramp", [
    (0.5, 0.2e-6, RAMP),
    (0.5, 0.4e-6, RAMP),
    (0.2, 0.1e-6, 1e-6),
    (1.3, 0.3e-6, RAMP),
    (0.5, 0.2e-6, 100e-6),
])
def test_known_settling(tmp_path, start, tau, ramp):
    write_wake(tmp_path)
    write_ramp(tmp_path, settling_tail(start, tau), ramp=ramp)
    figures = measure_startup(tmp_path, progress=print)
    expected = expected_settling(start, tau)
    print(f"ramp {ramp * 1e6:g} us, tail from {start:g} with tau {tau * 1e6:g} us: "
          f"settle {figures['settle_us']:.4f} us, analytic {expected:.4f} us")
    assert abs(figures["settle_us"] - expected) <= TOLERANCE_US
    assert figures["reference_ma"] == pytest.approx(ACTIVE * 1e3, rel=1e-4)
    assert figures["final_ma"] == pytest.approx(ACTIVE * 1e3, rel=1e-4)


def test_last_entry_counts(tmp_path):
    write_wake(tmp_path)
    write_ramp(tmp_path, steps((0.0, 0.5), (0.3e-6, 1.0), (0.9e-6, 1.1), (1.4e-6, 1.0)))
    figures = measure_startup(tmp_path, progress=print)
    print(f"relapse after the first entry: settle {figures['settle_us']:.4f} us, expected 1.4 us")
    assert abs(figures["settle_us"] - 1.4) <= TOLERANCE_US


def test_settled_during_the_ramp_reads_zero(tmp_path):
    write_wake(tmp_path)
    write_ramp(tmp_path, creep(0.0))
    figures = measure_startup(tmp_path, progress=print)
    print(f"current tracks the ramp: settle {figures['settle_us']:.4f} us")
    assert figures["settle_us"] == 0.0


def test_slow_creep_within_the_drift_limit(tmp_path):
    rate = 0.8e-2 / 1e-6
    write_wake(tmp_path)
    write_ramp(tmp_path, creep(rate))
    figures = measure_startup(tmp_path, progress=print)
    expected = (CREEP_CENTER - 0.02 / rate) * 1e6
    print(f"creep of 0.4 % between the halves: settle {figures['settle_us']:.4f} us, "
          f"expected {expected:.4f} us")
    assert abs(figures["settle_us"] - expected) <= TOLERANCE_US


@pytest.mark.parametrize("case, wake, ramp, message", [
    ("still drifting", {}, {"current": settling_tail(0.5, 2e-6)}, "drifts by"),
    ("creep of 0.6 %", {}, {"current": creep(1.2e-2 / 1e-6)}, "drifts by"),
    ("late entry", {}, {"current": steps((0.0, 0.5), (4.5e-6, 1.0))}, "within the last 2 us"),
    ("ramp run ends early", {}, {"current": settling_tail(0.5, 0.2e-6), "stop": RAMP + 5.5e-6},
     "before 6 us after the ramp ends"),
    ("wake run ends early", {"stop": 5.5e-6}, {"current": settling_tail(0.5, 0.2e-6)},
     "before 6 us after EN rises"),
    ("final current 3 % low", {}, {"current": settling_tail(0.5, 0.2e-6, final=0.97 * ACTIVE)},
     "bias has not started"),
    ("final current 3 % high", {}, {"current": settling_tail(0.5, 0.2e-6, final=1.03 * ACTIVE)},
     "bias has not started"),
    ("clamped bias", {}, {"current": creep(0.0, final=2e-9)}, "bias has not started"),
    ("wake run never woke", {"settled": 2e-9, "asleep": 2e-9},
     {"current": creep(0.0, final=2e-9)}, "never woke"),
    ("supply not from 0", {}, {"current": settling_tail(0.5, 0.2e-6), "supply_start": 1.0},
     "not from 0"),
])
def test_untrusted_run_fails(tmp_path, case, wake, ramp, message):
    write_wake(tmp_path, **wake)
    write_ramp(tmp_path, **ramp)
    with pytest.raises(MeasurementError, match=message) as failure:
        measure_startup(tmp_path)
    print(f"{case}: refused with: {failure.value}")


def test_final_current_within_2_percent_passes(tmp_path):
    write_wake(tmp_path)
    write_ramp(tmp_path, settling_tail(0.5, 0.2e-6, final=1.015 * ACTIVE))
    figures = measure_startup(tmp_path, progress=print)
    print(f"final current 1.5 % high: settle {figures['settle_us']:.4f} us")
    assert abs(figures["settle_us"] - expected_settling(0.5, 0.2e-6)) <= TOLERANCE_US


@pytest.mark.parametrize("name", ["startup_wake", "startup_ramp"])
@pytest.mark.parametrize("kind", ["missing", "empty", "nan", "text", "short row"])
def test_bad_file_fails(tmp_path, name, kind):
    write_wake(tmp_path)
    write_ramp(tmp_path, settling_tail(0.5, 0.2e-6))
    path = tmp_path / name
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        fields = lines[500].split()
        if kind == "nan":
            fields[5] = "nan"
        elif kind == "text":
            fields[3] = "garbage"
        else:
            fields = fields[:4]
        lines[500] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=name) as failure:
        measure_startup(tmp_path)
    print(f"{kind} {name}: refused with: {failure.value}")


def run_command(folder):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "pumice.startup", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_line(tmp_path):
    good, clamped = tmp_path / "good", tmp_path / "clamped"
    for folder in (good, clamped):
        folder.mkdir()
        write_wake(folder)
    write_ramp(good, settling_tail(0.5, 0.2e-6))
    write_ramp(clamped, creep(0.0, final=2e-9))

    # print every figure of a settled run
    result = run_command(good)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    figures = dict(re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line).groups()
                   for line in result.stdout.splitlines())
    assert set(figures) == {"settle_us", "reference_ma", "final_ma"}
    assert abs(float(figures["settle_us"]) - expected_settling(0.5, 0.2e-6)) <= TOLERANCE_US

    # print nothing for a bias that stays clamped
    result = run_command(clamped)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "bias has not started" in result.stderr
