# Mode switch settling tests

import numpy as np
import pytest

from pumice.mode_switch import measure_switch
from pumice.waveform import MeasurementError, WaveformError
from signals import available_amplitude, sample_times, write_wrdata

TONE = 403e6
WINDOW_US = 10 / TONE * 1e6
AMPLITUDE = available_amplitude(-50.0)
LOW_EDGE, FULL_EDGE, RUN_END = 0.2e-6, 4.2e-6, 8.2e-6
FULL_GAIN, LOW_GAIN = 17.8, 10.0


def write_switch(folder, envelope, stop=RUN_END, start=0.0):
    rng = np.random.default_rng(7)
    times = sample_times(stop, rng, start=start)
    phase = 2 * np.pi * TONE * times + 0.3
    write_wrdata(folder / "mode_switch", times, AMPLITUDE * np.cos(phase),
                 envelope(times) * AMPLITUDE * np.cos(phase + 1.7))
    print(f"wrote {folder / 'mode_switch'} ({len(times)} points to {stop * 1e6:.4f} us)")


def steps(low_delay, full_delay, low=LOW_GAIN, full=FULL_GAIN, overshoot=1.5):
    """Gain that sits off by overshoot dB for a delay after each edge, then takes the mode's value."""
    shift = 10 ** (overshoot / 20)

    def envelope(t):
        gain = np.full_like(t, full)
        gain = np.where(t >= LOW_EDGE, low * shift, gain)
        gain = np.where(t >= LOW_EDGE + low_delay, low, gain)
        gain = np.where(t >= FULL_EDGE, full / shift, gain)
        return np.where(t >= FULL_EDGE + full_delay, full, gain)
    return envelope


@pytest.mark.parametrize("low_delay, full_delay", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_each_edge_and_the_slower(tmp_path, low_delay, full_delay):
    write_switch(tmp_path, steps(low_delay, full_delay))
    figures = measure_switch(tmp_path, progress=print)
    assert abs(figures["low_us"] - low_delay * 1e6) <= WINDOW_US
    assert abs(figures["full_us"] - full_delay * 1e6) <= WINDOW_US
    assert figures["switch_us"] == max(figures["low_us"], figures["full_us"])
    assert abs(figures["switch_us"] - max(low_delay, full_delay) * 1e6) <= WINDOW_US
    assert abs(figures["gain_full_db"] - 20 * np.log10(FULL_GAIN)) <= 0.05
    assert abs(figures["gain_low_db"] - 20 * np.log10(LOW_GAIN)) <= 0.05


def test_step_inside_the_band_is_no_crossing(tmp_path):
    write_switch(tmp_path, steps(1.0e-6, 1.0e-6, overshoot=0.8))
    figures = measure_switch(tmp_path, progress=print)
    assert figures["low_us"] <= 1.001 * WINDOW_US and figures["full_us"] <= 1.001 * WINDOW_US


def test_late_crossing_is_refused(tmp_path):
    settled = steps(0.3e-6, 0.3e-6)

    def blip(t):
        late = (t >= FULL_EDGE + 2.3e-6) & (t < FULL_EDGE + 2.3e-6 + 30e-9)
        return np.where(late, settled(t) * 10 ** (1.3 / 20), settled(t))
    write_switch(tmp_path, blip)
    with pytest.raises(MeasurementError, match="within the last"):
        measure_switch(tmp_path, progress=print)


def test_span_still_moving_is_refused(tmp_path):
    write_switch(tmp_path, steps(0.3e-6, 3.2e-6))
    with pytest.raises(MeasurementError, match="drifts"):
        measure_switch(tmp_path, progress=print)


def test_dead_pin_is_refused(tmp_path):
    write_switch(tmp_path, steps(0.3e-6, 0.3e-6, low=FULL_GAIN))
    with pytest.raises(MeasurementError, match="did not switch"):
        measure_switch(tmp_path, progress=print)


def test_short_record_is_refused(tmp_path):
    write_switch(tmp_path, steps(0.3e-6, 0.3e-6), stop=7e-6)
    with pytest.raises(MeasurementError, match="record spans"):
        measure_switch(tmp_path, progress=print)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(WaveformError):
        measure_switch(tmp_path, progress=print)
    (tmp_path / "mode_switch").write_text("0 1 0\nnot numbers\n")
    with pytest.raises(WaveformError):
        measure_switch(tmp_path, progress=print)
