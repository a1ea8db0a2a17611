# EN low interval recovery tests

from pathlib import Path

import numpy as np
import pytest

from pumice import wake_hold_deck
from pumice.wake_hold import STATE_LINES, measure_held
from pumice.netlist import NetlistError
from pumice.wake_hold_deck import StateError, check_state, deck_text
from pumice.waveform import MeasurementError, WaveformError
from signals import available_amplitude, sample_times, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TONE = 403e6
WINDOW_US = 10 / TONE * 1e6
AMPLITUDE = available_amplitude(-50.0)
GAIN = 10.0
SUPPLY = 1.8
ENABLE = 0.1e-6
FALL = 2.1e-6
HOLD = 10e-6
HOLD_END = FALL - ENABLE + HOLD
RETURN_END = 6.1e-6
LINE = 0.6
LEVELS = {"xin": 0.35, "top": 0.6, "vddi": 1.59}


def hold_record(times, pre_ns):
    """EN up at 0.1 us and down at 2.1 us, PRE after the rise, lines clamped while EN is low."""
    edges = [0.0, ENABLE, ENABLE + 1e-9, FALL, FALL + 1e-9, 1.0]
    enable = np.interp(times, edges, [0.0, 0.0, SUPPLY, SUPPLY, 0.0, 0.0])
    pre = np.where((times >= ENABLE) & (times < ENABLE + pre_ns * 1e-9), SUPPLY, 0.0)
    line = np.where(times >= FALL + 0.1e-6, 0.0, LINE)
    return [enable, pre, line, SUPPLY - line, line, *(np.full_like(times, level) for level in LEVELS.values())]


def return_record(times, pre_ns, clamped, step_mv):
    """EN up at 0.1 us from the clamped state, PRE after it, lines back 0.1 us later."""
    enable = np.interp(times, [0.0, ENABLE, ENABLE + 1e-9, 1.0], [0.0, 0.0, SUPPLY, SUPPLY])
    pre = np.where((times >= ENABLE) & (times < ENABLE + pre_ns * 1e-9), SUPPLY, 0.0)
    line = np.where(times >= ENABLE + 0.1e-6, LINE, 0.0) if clamped else np.full_like(times, LINE)
    levels = [np.full_like(times, level) for level in LEVELS.values()]
    levels[-1] = levels[-1] + step_mv * 1e-3
    return [enable, pre, line, SUPPLY - line, line, *levels]


def gain_back_at(delay):
    return lambda t: np.where(t < ENABLE + delay, 0.0, GAIN)


def write_held(folder, envelope, stop=RETURN_END, pre_ns=300.0, clamped=True, step_mv=0.0):
    rng = np.random.default_rng(11)

    # interval with coarse uneven steps and a point on every EN corner, as at ngspice's breakpoints
    steps = np.cumsum(rng.uniform(2e-9, 20e-9, int(HOLD_END / 2e-9)))
    corners = [0.0, ENABLE, ENABLE + 1e-9, FALL, FALL + 1e-9, HOLD_END]
    hold_times = np.unique(np.round(np.concatenate((steps[steps < HOLD_END], corners)), 17))
    write_wrdata(folder / "wake_hold_bias", hold_times, *hold_record(hold_times, 300.0))

    # recovery with the tone
    times = sample_times(stop, rng)
    phase = 2 * np.pi * TONE * times + 0.4
    write_wrdata(folder / "wake_return", times, AMPLITUDE * np.cos(phase),
                 envelope(times) * AMPLITUDE * np.cos(phase + 2.1))
    write_wrdata(folder / "wake_return_bias", times, *return_record(times, pre_ns, clamped, step_mv))
    print(f"wrote {folder} ({len(hold_times)} interval points to {HOLD_END * 1e6:.4f} us, "
          f"{len(times)} recovery points to {stop * 1e6:.4f} us)")


@pytest.mark.parametrize("delay", [0.1e-6, 0.4e-6, 1.2e-6])
def test_known_recovery(tmp_path, delay):
    write_held(tmp_path, gain_back_at(delay))
    figures = measure_held(tmp_path, progress=print)
    print(f"gain back {delay * 1e6:g} us after EN: recovery {figures['recovery_us']:.4f} us, "
          f"interval {figures['hold_us']:.4f} us, PRE {figures['pre_ns']:.1f} ns")
    assert abs(figures["recovery_us"] - delay * 1e6) <= WINDOW_US
    assert abs(figures["gain_db"] - 20.0) <= 0.05
    assert abs(figures["hold_us"] - HOLD * 1e6) <= 1e-3
    assert abs(figures["pre_ns"] - 300.0) <= 1.0
    assert abs(figures["bias_move_mv"] - LINE * 1e3) <= 1.0
    assert figures["carry_mv"] <= 1e-6
    assert abs(figures["overshoot_db"]) <= 0.01


def test_known_overshoot(tmp_path):
    def envelope(t):
        return np.where((t >= ENABLE + 0.3e-6) & (t < ENABLE + 0.5e-6), 1.3 * GAIN, gain_back_at(0.2e-6)(t))
    write_held(tmp_path, envelope)
    figures = measure_held(tmp_path, progress=print)
    print(f"1.3 times the gain for 200 ns: overshoot {figures['overshoot_db']:.3f} dB, "
          f"recovery {figures['recovery_us']:.4f} us")
    assert abs(figures["overshoot_db"] - 20 * np.log10(1.3)) <= 0.02
    assert abs(figures["recovery_us"] - 0.5) <= WINDOW_US


def test_small_carry_step_passes(tmp_path):
    write_held(tmp_path, gain_back_at(0.3e-6), step_mv=3.0)
    figures = measure_held(tmp_path, progress=print)
    print(f"3 mV step on vddi: carry {figures['carry_mv']:.3f} mV")
    assert abs(figures["carry_mv"] - 3.0) <= 1e-3


@pytest.mark.parametrize("case, options, message", [
    ("state lost", {"step_mv": 40.0}, "did not carry over"),
    ("clamped with no PRE", {"pre_ns": 0.0}, "no precharge"),
    ("early end", {"stop": 5.5e-6}, "before 6 us after EN rises"),
    ("late recovery", {"envelope": gain_back_at(4.5e-6)}, "within the last 2 us"),
    ("still settling", {"envelope": lambda t: np.where(
        t < ENABLE, 0.0, GAIN * (1.0 - 0.8 * np.exp(-(t - ENABLE) / 3e-6)))}, "drifts by"),
])
def test_untrusted_run_fails(tmp_path, case, options, message):
    write_held(tmp_path, **{"envelope": gain_back_at(0.3e-6), **options})
    with pytest.raises(MeasurementError, match=message) as failure:
        measure_held(tmp_path)
    print(f"{case}: refused with: {failure.value}")


def test_late_enable_fails(tmp_path):
    write_held(tmp_path, gain_back_at(0.3e-6))
    path = tmp_path / "wake_return_bias"
    table = np.loadtxt(path)
    table[:, 1] = np.where(table[:, 0] >= 0.5e-6, SUPPLY, 0.0)
    np.savetxt(path, table, fmt="% .8e ", delimiter="")
    with pytest.raises(MeasurementError, match="where 100 ns is expected") as failure:
        measure_held(tmp_path)
    print(f"late EN: refused with: {failure.value}")


@pytest.mark.parametrize("name", ["wake_hold_bias", "wake_return", "wake_return_bias"])
@pytest.mark.parametrize("kind", ["missing", "text", "columns"])
def test_bad_file_fails(tmp_path, name, kind):
    write_held(tmp_path, gain_back_at(0.3e-6))
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "text":
        lines[200] = lines[200].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[200] = " ".join(lines[200].split()[:-2])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=name) as failure:
        measure_held(tmp_path)
    print(f"{kind} {name}: refused with: {failure.value}")


def test_state_file_is_read(tmp_path):
    count = check_state(CASES / "wake_hold_state.ic")
    print(f"{count} .ic lines in the state case")
    assert count == 6


@pytest.mark.parametrize("kind, message", [
    ("missing", "wrote no node voltages"),
    ("empty", "no .ic line"),
    ("garbled", "is not an .ic line"),
])
def test_bad_state_fails(tmp_path, kind, message):
    path = tmp_path / "wake_hold.ic"
    if kind == "empty":
        path.write_text("* Intermediate Transient Solution\n")
    elif kind == "garbled":
        lines = (CASES / "wake_hold_state.ic").read_text().splitlines()
        lines[5] = lines[5].replace(" = ", " ")
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StateError, match=message) as failure:
        check_state(path)
    print(f"{kind} state: refused with: {failure.value}")


def test_decks_carry_interval_and_state(tmp_path):
    hold = deck_text(wake_hold_deck.HOLD_BENCH, tmp_path / "header.spice", "tt", hold_us="1000")
    back = deck_text(wake_hold_deck.RETURN_BENCH, tmp_path / "header.spice", "tt", state=tmp_path / "wake_hold.ic")
    print(hold.splitlines()[0])
    print(back.splitlines()[0])
    assert hold.count(".param hold_us=") == 1 and ".param hold_us=1000\n" in hold
    assert "wrnodev wake_hold.ic" in hold
    assert f'.include "{tmp_path / "wake_hold.ic"}"' in back
    transients = [line for line in back.lower().splitlines() if line.startswith("tran ")]
    assert transients and not any("uic" in line for line in transients)


def test_interval_without_parameter_fails(tmp_path):
    bench = tmp_path / "wake_hold.sp"
    text = wake_hold_deck.HOLD_BENCH.read_text().replace(".param hold_us=10\n", "")
    bench.write_text(text)
    with pytest.raises(NetlistError, match="lines set .param hold_us") as failure:
        deck_text(bench, tmp_path / "header.spice", "tt", hold_us="10")
    print(f"no parameter: refused with: {failure.value}")
