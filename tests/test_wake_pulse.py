# EN low pulse recovery tests

import numpy as np
import pytest

from pumice.wake_pulse import measure_pulse
from pumice.waveform import MeasurementError, WaveformError
from signals import available_amplitude, sample_times, write_wrdata

TONE = 403e6
WINDOW_US = 10 / TONE * 1e6
AMPLITUDE = available_amplitude(-50.0)
GAIN = 10.0
SUPPLY = 1.8
ENABLE = 0.1e-6
PULSE_START = 2.1e-6
WIDTH = 20e-9
PULSE_STOP = PULSE_START + WIDTH
RUN_END = PULSE_STOP + 6.001e-6
LINE = 0.6


def enable_wave(times, width=WIDTH):
    edges = [0.0, ENABLE, ENABLE + 1e-9, PULSE_START, PULSE_START + 1e-9,
             PULSE_START + width, PULSE_START + width + 1e-9, 1.0]
    levels = [0.0, 0.0, SUPPLY, SUPPLY, 0.0, 0.0, SUPPLY, SUPPLY]
    return np.interp(times, edges, levels)


def gain_back_at(delay):
    """Gain lost from the pulse until delay after EN returns high."""
    return lambda t: np.where((t >= PULSE_START) & (t < PULSE_STOP + delay), 0.0, GAIN)


def write_pulse(folder, envelope, stop=RUN_END, width=WIDTH, pre_ns=300.0, clamped=False, model=False):
    rng = np.random.default_rng(9)
    times = sample_times(stop, rng)
    phase = 2 * np.pi * TONE * times + 0.4
    inputs = AMPLITUDE * np.cos(phase)
    outputs = envelope(times) * AMPLITUDE * np.cos(phase + 2.1)
    write_wrdata(folder / "wake_pulse", times, inputs, outputs)

    # fire PRE after the pulse and clamp the lines during it
    enable = enable_wave(times, width)
    after = PULSE_START + width
    pre = np.where((times >= after) & (times < after + pre_ns * 1e-9), SUPPLY, 0.0)
    low = (times >= PULSE_START) & (times < after + 0.1e-6)
    line = np.where(low & clamped, 0.0, LINE)
    bias = (enable,) if model else (enable, pre, line, SUPPLY - line, line)
    write_wrdata(folder / "wake_pulse_bias", times, *bias)
    print(f"wrote {folder} ({len(times)} points to {stop * 1e6:.4f} us)")


@pytest.mark.parametrize("delay", [0.1e-6, 0.3e-6, 0.6e-6])
def test_known_recovery(tmp_path, delay):
    write_pulse(tmp_path, gain_back_at(delay), clamped=True)
    figures = measure_pulse(tmp_path, progress=print)
    print(f"gain back {delay * 1e6:g} us after EN: recovery {figures['recovery_us']:.4f} us, "
          f"PRE {figures['pre_ns']:.1f} ns, lines {figures['bias_move_mv']:.1f} mV")
    assert abs(figures["recovery_us"] - delay * 1e6) <= WINDOW_US
    assert abs(figures["gain_db"] - 20.0) <= 0.05
    assert abs(figures["gain_before_db"] - 20.0) <= 0.05
    assert abs(figures["pre_ns"] - 300.0) <= 1.0
    assert abs(figures["bias_move_mv"] - LINE * 1e3) <= 1.0
    assert abs(figures["overshoot_db"]) <= 0.01


def test_known_overshoot(tmp_path):
    bump_start = PULSE_STOP + 0.1e-6
    bump_stop = bump_start + 0.15e-6

    def envelope(t):
        gain = gain_back_at(0.1e-6)(t)
        return np.where((t >= bump_start) & (t < bump_stop), 1.2 * GAIN, gain)
    write_pulse(tmp_path, envelope, clamped=True)
    figures = measure_pulse(tmp_path, progress=print)
    print(f"1.2 times the gain for 150 ns: overshoot {figures['overshoot_db']:.3f} dB, "
          f"recovery {figures['recovery_us']:.4f} us")
    assert abs(figures["overshoot_db"] - 20 * np.log10(1.2)) <= 0.02
    assert abs(figures["recovery_us"] - (bump_stop - PULSE_STOP) * 1e6) <= WINDOW_US


def test_held_bias_without_pre_passes(tmp_path):
    write_pulse(tmp_path, gain_back_at(0.0), width=5e-9, pre_ns=0.0)
    figures = measure_pulse(tmp_path, progress=print)
    print(f"held lines: recovery {figures['recovery_us']:.4f} us, PRE {figures['pre_ns']:.1f} ns")
    assert figures["pre_ns"] == 0.0
    assert figures["bias_move_mv"] <= 1e-6
    assert figures["recovery_us"] <= 2 * WINDOW_US


def test_model_recovery_needs_no_bias_lines(tmp_path):
    print("a model record with EN alone beside the gain")
    write_pulse(tmp_path, gain_back_at(0.3e-6), model=True)
    figures = measure_pulse(tmp_path, progress=print, model=True)
    assert abs(figures["recovery_us"] - 0.3) <= WINDOW_US
    assert "pre_ns" not in figures and "bias_move_mv" not in figures
    with pytest.raises(WaveformError, match="wake_pulse_bias"):
        measure_pulse(tmp_path)

    # a record of the transistors is refused as a model record
    write_pulse(tmp_path, gain_back_at(0.3e-6))
    with pytest.raises(WaveformError, match="wake_pulse_bias"):
        measure_pulse(tmp_path, model=True)


@pytest.mark.parametrize("case, options, message", [
    ("clamped with no PRE", {"envelope": gain_back_at(0.3e-6), "pre_ns": 0.0, "clamped": True},
     "no precharge"),
    ("short PRE", {"envelope": gain_back_at(0.3e-6), "pre_ns": 100.0, "clamped": True},
     "no precharge"),
    ("early end", {"envelope": gain_back_at(0.3e-6), "stop": PULSE_STOP + 5.5e-6},
     "before 6 us after EN returns high"),
    ("late recovery", {"envelope": gain_back_at(4.5e-6)}, "within the last 2 us"),
    ("still settling", {"envelope": lambda t: np.where(
        t < PULSE_START, GAIN, GAIN * (1.0 - 0.8 * np.exp(-(t - PULSE_START) / 3e-6)))},
     "drifts by"),
])
def test_untrusted_run_fails(tmp_path, case, options, message):
    write_pulse(tmp_path, **options)
    with pytest.raises(MeasurementError, match=message) as failure:
        measure_pulse(tmp_path)
    print(f"{case}: refused with: {failure.value}")


def test_enable_without_pulse_fails(tmp_path):
    write_pulse(tmp_path, gain_back_at(0.3e-6))
    path = tmp_path / "wake_pulse_bias"
    table = np.loadtxt(path)
    table[:, 1] = np.where(table[:, 0] > ENABLE + 1e-9, SUPPLY, 0.0)
    np.savetxt(path, table, fmt="% .8e ", delimiter="")
    with pytest.raises(MeasurementError, match="crosses its half level") as failure:
        measure_pulse(tmp_path)
    print(f"no pulse: refused with: {failure.value}")


@pytest.mark.parametrize("name", ["wake_pulse", "wake_pulse_bias"])
@pytest.mark.parametrize("kind", ["missing", "text"])
def test_bad_file_fails(tmp_path, name, kind):
    write_pulse(tmp_path, gain_back_at(0.3e-6))
    path = tmp_path / name
    if kind == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[2000] = lines[2000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=name) as failure:
        measure_pulse(tmp_path)
    print(f"{kind} {name}: refused with: {failure.value}")
