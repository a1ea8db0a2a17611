# Touchstone and S-parameter measurement tests

import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from pumice import sparameter_deck, touchstone
from pumice.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
ATTENUATOR_DB = 3.0


def simulate(case, folder, celsius=27.0):
    """Run one sp deck of tests/cases in folder at a temperature and return its network."""
    text = (CASES / f"{case}.sp").read_text()
    if celsius != 27.0:
        assert ".temp 27\n" in text, f"{case}.sp sets no .temp 27 to change"
        text = text.replace(".temp 27\n", f".temp {celsius:g}\n")
    (Path(folder) / f"{case}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return touchstone.read_sp(Path(folder) / f"{case}.raw", celsius)


def referred_loss_db(celsius):
    """Noise figure of the pad at 290 K when its resistors sit at celsius: 1 + (L - 1) T/290."""
    loss = 10 ** (ATTENUATOR_DB / 10)
    return 10 * np.log10(1 + (loss - 1) * (celsius + 273.15) / 290)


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


@pytest.mark.parametrize("celsius", [27.0, 85.0])
def test_attenuator_noise_figure_is_referred_to_290_k(tmp_path, celsius):
    print(f"sp of a 3 dB attenuator with its noise parameters at {celsius:g} C")
    network = simulate("sp_attenuator", tmp_path, celsius)
    loss = -touchstone.s21_db(network, 403e6)
    figure = touchstone.noise_figure_db(network, 403e6)
    print(f"loss {loss:.3f} dB, noise figure {figure:.3f} dB, expected {referred_loss_db(celsius):.3f} dB")
    assert loss == pytest.approx(ATTENUATOR_DB, abs=0.01)
    assert figure == pytest.approx(referred_loss_db(celsius), abs=0.01)
    assert touchstone.s11_db(network, 403e6) < -40


def test_noise_needs_the_temperature(tmp_path):
    simulate("sp_attenuator", tmp_path)
    with pytest.raises(MeasurementError, match="temperature"):
        touchstone.read_sp(tmp_path / "sp_attenuator.raw")


def test_touchstone_round_trip(tmp_path):
    print("write and read back the attenuator with its noise block")
    network = simulate("sp_attenuator", tmp_path)
    path = touchstone.write(network, tmp_path, "attenuator", ["3 dB pad"])
    back = skrf.Network(str(path))
    assert back.noisy
    assert np.allclose(back.s, network.s, atol=1e-9)
    assert touchstone.noise_figure_db(back, 403e6) == pytest.approx(referred_loss_db(27.0), abs=0.01)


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


def test_header_temperature(tmp_path):
    print("reading .temp from corner headers")
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot\n.option seed=1\n.temp 85\n.param vdd=1.98\n")
    assert sparameter_deck.header_temperature(header) == 85.0
    for text in ("* no temperature\n", ".temp 27\n.temp 85\n", ".temp warm\n"):
        header.write_text(text)
        with pytest.raises(MeasurementError, match="temp"):
            sparameter_deck.header_temperature(header)


def test_file_header_names_the_reference():
    lines = sparameter_deck.comments("ff_hot", 85.0)
    assert any("290 K" in line for line in lines)
    assert any("1.2350" in line for line in lines)
