# Touchstone and S-parameter measurement tests

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from pumice import touchstone
from pumice.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
ATTENUATOR_DB = 3.0


def simulate(case, folder):
    """Run one sp deck of tests/cases in folder and return its network."""
    deck = shutil.copy(CASES / f"{case}.sp", folder)
    done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return touchstone.read_sp(Path(folder) / f"{case}.raw")


def test_matched_load_reflects_nothing(tmp_path):
    print("sp of a 50 ohm load")
    network = simulate("sp_load_50", tmp_path)
    assert np.abs(network.s[:, 0, 0]).max() < 1e-4
    assert touchstone.s11_db(network, 403e6) < -80


def test_100_ohm_load(tmp_path):
    print("sp of a 100 ohm load")
    network = simulate("sp_load_100", tmp_path)
    assert touchstone.s11_db(network, 403e6) == pytest.approx(20 * np.log10(1 / 3), abs=0.01)
    assert touchstone.s11_db(network, 403e6) == pytest.approx(-9.54, abs=0.01)
    assert np.real(network.s[0, 0, 0]) > 0


def test_attenuator_noise_figure_equals_its_loss(tmp_path):
    print("sp of a 3 dB attenuator with its noise parameters")
    network = simulate("sp_attenuator", tmp_path)
    loss = -touchstone.s21_db(network, 403e6)
    assert loss == pytest.approx(ATTENUATOR_DB, abs=0.01)
    assert touchstone.noise_figure_db(network, 403e6) == pytest.approx(loss, abs=0.01)
    assert touchstone.s11_db(network, 403e6) < -40


def test_touchstone_round_trip(tmp_path):
    print("write and read back the attenuator with its noise block")
    network = simulate("sp_attenuator", tmp_path)
    path = touchstone.write(network, tmp_path, "attenuator", ["3 dB pad"])
    back = skrf.Network(str(path))
    assert back.noisy
    assert np.allclose(back.s, network.s, atol=1e-9)
    assert touchstone.noise_figure_db(back, 403e6) == pytest.approx(ATTENUATOR_DB, abs=0.01)


def test_loads_without_noise_have_no_noise_figure(tmp_path):
    print("a network without noise parameters")
    network = simulate("sp_load_100", tmp_path)
    with pytest.raises(MeasurementError, match="no noise"):
        touchstone.noise_figure_db(network, 403e6)


def test_frequency_off_the_sweep_fails(tmp_path):
    print("a frequency outside the sweep")
    network = simulate("sp_load_100", tmp_path)
    with pytest.raises(MeasurementError, match="outside"):
        touchstone.s11_db(network, 600e6)


def test_missing_and_garbled_results_fail(tmp_path):
    print("missing, cut and incomplete sp results")
    with pytest.raises(MeasurementError, match="missing"):
        touchstone.read_sp(tmp_path / "none.raw")

    # cut the values short
    simulate("sp_attenuator", tmp_path)
    text = (tmp_path / "sp_attenuator.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[:len(text) // 2])
    with pytest.raises(MeasurementError):
        touchstone.read_sp(tmp_path / "cut.raw")

    # drop a scattering parameter
    (tmp_path / "renamed.raw").write_text(text.replace("\ts_2_1\t", "\tx_2_1\t"))
    with pytest.raises(MeasurementError, match="S_2_1"):
        touchstone.read_sp(tmp_path / "renamed.raw")
