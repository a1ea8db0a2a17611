# Compression point tests

import math

import numpy as np
import pytest

from pumice.compression import compression_point, measure, read_gains
from pumice.waveform import MeasurementError

LEVELS = np.array([-40.0, -34, -30, -28, -26, -24, -22, -20, -18, -16])


def cubic_gains(levels, point_dbm, gain_db=18.0):
    """Gain of v - v^3/v3^2 for a single tone, with v3 placed for a known 1 dB point."""
    squared = 10 ** (np.asarray(levels) / 10)
    at_point = (1 - 10 ** (-1 / 20)) / 0.75
    return gain_db + 20 * np.log10(np.abs(1 - 0.75 * at_point * squared / 10 ** (point_dbm / 10)))


def write_log(folder, levels, gains):
    lines = ["tran done"] + [f"gain_m{-level:g}_db = {gain:.5f}" for level, gain in zip(levels, gains)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("point", [-27.1, -23.5, -19.2])
def test_cubic_compression_point(point):
    small_signal, found = compression_point(LEVELS, cubic_gains(LEVELS, point))
    print(f"1 dB point of a cubic at {point:g} dBm: found {found:.3f} dBm, small-signal gain {small_signal:.4f} dB")
    assert found == pytest.approx(point, abs=0.03)
    assert small_signal == pytest.approx(18.0, abs=0.01)


def test_gain_that_rises_first_still_gives_its_drop():
    gains = cubic_gains(LEVELS, -24.0) + np.where(LEVELS < -29, 0.0, 0.3 * np.exp(-((LEVELS + 28) / 2) ** 2))
    _, found = compression_point(LEVELS, gains)
    assert -26 < found < -22


def test_no_compression_fails():
    with pytest.raises(MeasurementError, match="falls by at most"):
        compression_point(LEVELS, np.full(len(LEVELS), 18.0))


def test_compressed_start_fails():
    with pytest.raises(MeasurementError, match="small-signal"):
        compression_point(LEVELS[3:], cubic_gains(LEVELS[3:], -29.0))


def test_levels_must_rise():
    with pytest.raises(MeasurementError, match="rising"):
        compression_point(LEVELS[::-1], cubic_gains(LEVELS[::-1], -24.0))
    with pytest.raises(MeasurementError, match="rising"):
        compression_point(LEVELS[:2], cubic_gains(LEVELS[:2], -24.0))


def test_log_in_any_order_is_read_by_level(tmp_path):
    print("reading a shuffled log")
    order = np.random.default_rng(4).permutation(len(LEVELS))
    write_log(tmp_path, LEVELS[order], cubic_gains(LEVELS[order], -23.5))
    levels, gains = read_gains(tmp_path / "run.log")
    assert list(levels) == list(LEVELS)
    figures = measure(tmp_path, progress=print)
    assert figures["p1db_dbm"] == pytest.approx(-23.5, abs=0.1)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("gain_m40_db = 18\ngain_m30_db = 17.9\n", "2 levels"),
    ("gain_m40_db = 18\ngain_m30_db = 17.9\ngain_m30_db = 17.8\n", "twice"),
    ("gain_m40_db = 18\ngain_m30_db = soon\ngain_m20_db = 15\n", "not a number"),
    ("gain_m40_db = 18\ngain_m30_db = nan\ngain_m20_db = 15\n", "nan"),
])
def test_missing_and_garbled_logs_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_gains(tmp_path / "run.log")
