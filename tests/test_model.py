# Model fit and model tests

import math
import shutil
import subprocess

import numpy as np
import pytest

from pumice import command_bench, loop_deck, model_bench, model_deck, model_fit
from pumice.model_fit import Corner, Environment, FitError
from pumice.netlist import NetlistError

FREQUENCY = np.linspace(300e6, 500e6, 201)
KNOWN = {"gin": 0.024, "cin": -1.1e-12, "av": 46.0, "fp": 222e6, "rout": 130.0, "cout": 0.38e-12,
         "vout": 0.73, "ion": 1.62e-3, "riref": 70.7e3, "vn": 0.46e-9, "in": 3e-12}
ENVIRONMENT = Environment(50.0, 100e-12, 0.2e-12, {"xcmix", "xswitch1", "xswitch2", "rbaseband"})
LOAD_OHMS = 1000.0
LOAD_FARADS = 2e-12


def load(omega):
    impedance = LOAD_OHMS + 1 / (1j * omega * LOAD_FARADS)
    return impedance, LOAD_OHMS / impedance


def synthetic_runs(values, env=ENVIRONMENT, frequency=FREQUENCY):
    """Port and output sweeps, operating point and noise runs of an amplifier with known quantities."""
    omega = 2 * math.pi * frequency
    admittance = values["gin"] + 1j * omega * values["cin"]
    node = 1 / (admittance + 1j * omega * env.pad_farads)
    current = 1 / (env.port_ohms + 1 / (1j * omega * env.block_farads) + node)
    rfin = current * node
    open_gain = values["av"] / (1 + 1j * frequency / values["fp"])
    impedance = 1 / (1 / values["rout"] + 1j * omega * values["cout"])
    load_impedance, transfer = load(omega)
    rfout = open_gain * rfin * load_impedance / (impedance + load_impedance)
    port = {"frequency": frequency + 0j, "v(port)": 1 - env.port_ohms * current, "v(rfin)": rfin,
            "v(rfout)": rfout, "v(baseband)": rfout * transfer, "i(vload)": rfout / load_impedance}
    parallel = 1 / (1 / impedance + 1 / load_impedance)
    output = {"frequency": frequency + 0j, "v(rfout)": parallel, "v(baseband)": parallel * transfer,
              "i(vload)": parallel / load_impedance}
    pin = 0.7 / values["riref"]
    operating = {"v(rfout)": np.array([values["vout"]]), "v(rfin)": np.array([0.0]), "v(iref)": np.array([0.7]),
                 "i(vsupply)": np.array([-(values["ion"] + pin)]), "i(viref)": np.array([pin])}

    # noise at the band centre, the device's own part split into two sub-parts
    centre = int(np.argmin(abs(frequency - model_bench.FREQUENCY)))
    gain = port["v(baseband)"][centre] / rfin[centre]
    noises = {}
    for ohms in model_bench.NOISE_OHMS:
        external = 1 / (admittance[centre] + env.external_admittance(omega[centre], ohms))
        own = abs(gain) ** 2 * (values["vn"] ** 2 + abs(external) ** 2 * values["in"] ** 2)
        source, load_power = 3e-17 * 50 / ohms, 1.2e-18
        total = source + load_power + own
        noises[ohms] = {
            "frequency": np.array([model_bench.FREQUENCY]),
            "inoise_spectrum": np.array([math.sqrt(total) / 5.0]),
            "onoise_spectrum": np.array([math.sqrt(total)]),
            "onoise_rport": np.array([math.sqrt(source)]),
            "onoise_rport_thermal": np.array([math.sqrt(source)]),
            "onoise_rbaseband": np.array([math.sqrt(load_power)]),
            "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": np.array([math.sqrt(own)]),
            "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id": np.array([math.sqrt(0.9 * own)]),
            "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.rg": np.array([math.sqrt(0.1 * own)]),
        }
    return port, output, operating, noises


def test_small_signal_recovers_known_quantities():
    print("fitting a synthetic amplifier of known quantities")
    values, data = model_fit.small_signal(*synthetic_runs(KNOWN), ENVIRONMENT)
    for name, known in KNOWN.items():
        assert values[name] == pytest.approx(known, rel=1e-6), name


def test_small_signal_figures_agree_with_themselves():
    values, data = model_fit.small_signal(*synthetic_runs(KNOWN), ENVIRONMENT)
    gain_m, gamma_m, nf_m = model_fit.model_figures(values, data, ENVIRONMENT)
    gain_t, gamma_t, nf_t = model_fit.transistor_figures(data, ENVIRONMENT)
    print(f"gain {gain_t:.3f} dB, S11 {20 * math.log10(abs(gamma_t)):.2f} dB, NF {nf_t:.3f} dB")
    assert gain_m == pytest.approx(gain_t, abs=1e-6)
    assert abs(gamma_m - gamma_t) < 1e-6
    assert nf_m == pytest.approx(nf_t, abs=1e-3)


def test_a_doubled_gain_shows_as_6_db():
    values, data = model_fit.small_signal(*synthetic_runs(KNOWN), ENVIRONMENT)
    doubled = dict(values, av=2 * values["av"])
    gain_m, _, _ = model_fit.model_figures(doubled, data, ENVIRONMENT)
    gain_t, _, _ = model_fit.transistor_figures(data, ENVIRONMENT)
    assert gain_m - gain_t == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_an_inverting_gain_fails():
    port, output, operating, noises = synthetic_runs(dict(KNOWN, av=-KNOWN["av"]))
    with pytest.raises(FitError, match="non-inverting"):
        model_fit.small_signal(port, output, operating, noises, ENVIRONMENT)


def test_noise_that_does_not_add_up_fails():
    port, output, operating, noises = synthetic_runs(KNOWN)
    noises[50]["onoise_rbaseband"] = noises[50]["onoise_rbaseband"] * 3
    with pytest.raises(FitError, match="add up"):
        model_fit.small_signal(port, output, operating, noises, ENVIRONMENT)


def test_noise_split_keeps_the_port_figure_when_correlated():
    print("splitting a noise that falls with the source resistance")
    voltage, current = model_fit.split_noise((400.0, 1e-18), (900.0, 0.5e-18))
    assert (voltage, current) == (pytest.approx(1e-9), 0.0)
    voltage, current = model_fit.split_noise((400.0, 1e-18 + 400 * 4e-24), (900.0, 1e-18 + 900 * 4e-24))
    assert voltage == pytest.approx(1e-9) and current == pytest.approx(2e-12)
    voltage, current = model_fit.split_noise((400.0, 1e-18), (900.0, 4e-18))
    assert voltage == 0.0 and current == pytest.approx(math.sqrt(1e-18 / 400))


def grid():
    return [(vdd - 1.8, temp - 27.0) for vdd in (1.62, 1.8, 1.98) for temp in (-20, 27, 85)]


def test_trend_stays_linear_on_linear_data():
    print("fitting a linear trend on the 3 x 3 grid")
    dv, dt = zip(*grid())
    values = [2.0 + 0.5 * v - 0.01 * t for v, t in grid()]
    coefficients = model_fit.fit_trend(dv, dt, values)
    expected = dict.fromkeys(model_fit.COEFFICIENTS, 0.0)
    expected.update({"0": 2.0, "v": 0.5, "t": -0.01})
    assert coefficients == pytest.approx(expected, abs=1e-9)


def test_trend_turns_quadratic_where_a_line_misses():
    dv, dt = zip(*grid())
    values = [2.0 + 0.5 * v - 0.01 * t + 3.0 * v * v + 1e-4 * t * t for v, t in grid()]
    coefficients = model_fit.fit_trend(dv, dt, values)
    expected = dict.fromkeys(model_fit.COEFFICIENTS, 0.0)
    expected.update({"0": 2.0, "v": 0.5, "t": -0.01, "v2": 3.0, "t2": 1e-4})
    assert coefficients == pytest.approx(expected, rel=1e-6, abs=1e-12)


def test_trend_takes_the_whole_biquadratic_for_a_corner_that_falls_away():
    print("fitting a trend that drops at the low supply and the cold end alone")
    dv, dt = zip(*grid())
    values = [1.0 - (0.3 if v < -0.1 and t < -40 else 0.0) for v, t in grid()]
    coefficients = model_fit.fit_trend(dv, dt, values)
    assert coefficients["v2t2"] != 0.0
    for (v, t), value in zip(grid(), values):
        assert model_fit.evaluate(coefficients, v, t) == pytest.approx(value, abs=1e-9)


def test_trend_on_two_points_uses_the_axis_they_span():
    coefficients = model_fit.fit_trend([-0.18, -0.18], [-47.0, 58.0], [1.0, 2.05])
    assert coefficients["v"] == 0.0
    assert coefficients["t"] == pytest.approx(1.05 / 105)
    assert coefficients["0"] + coefficients["t"] * -47.0 == pytest.approx(1.0)


def test_trend_of_nothing_fails():
    with pytest.raises(FitError):
        model_fit.fit_trend([], [], [])
    with pytest.raises(FitError):
        model_fit.fit_trend([0.0], [0.0], [float("nan")])


def point(process, vdd, temp, scale=1.0, lp=0):
    corner = Corner(f"{process}_{vdd}_{temp}", process, vdd, temp, model_fit.PROCESSES[process])
    values = {name: scale * value for name, value in KNOWN.items()}
    return model_fit.Point(corner, values, {}, lp)


def both_modes(points):
    """The points again in the low-power mode, with their values scaled by 0.6."""
    return points + [model_fit.Point(p.corner, {name: 0.6 * value for name, value in p.values.items()}, {}, 1)
                     for p in points]


def large_of(points, v3=0.03, tau=1.4e-7, lnioff=-21.0):
    return {lp: {"v3": [(p.corner, v3) for p in points if p.lp == lp],
                 "tau": [(p.corner, tau) for p in points if p.lp == lp],
                 "lnioff": [(p.corner, lnioff) for p in points if p.lp == lp]} for lp in model_fit.MODES}


def test_fit_without_a_process_fails():
    points = both_modes([point("tt", 1.8, 27), point("ss", 1.8, 27)])
    with pytest.raises(FitError, match="process ff"):
        model_fit.fit(points, large_of(points))


def test_fit_without_a_wake_point_fails():
    points = both_modes([point(process, 1.8, 27) for process in model_fit.PROCESSES])
    large = large_of(points)
    large[1]["tau"] = [(points[0].corner, 1.4e-7)]
    with pytest.raises(FitError, match="tau for process ss in the low-power mode"):
        model_fit.fit(points, large)


def test_fit_without_the_low_power_mode_fails():
    print("fitting grid points of the full mode alone")
    points = [point(process, 1.8, 27) for process in model_fit.PROCESSES]
    with pytest.raises(FitError, match="low-power mode"):
        model_fit.fit(points, large_of(points))
    with pytest.raises(FitError, match="low-power mode"):
        model_fit.fit(both_modes(points), {0: large_of(points)[0]})


def test_fit_keeps_the_modes_apart():
    points = both_modes([point(process, 1.8, 27) for process in model_fit.PROCESSES])
    cards = model_fit.fit(points, large_of(points))
    for process in model_fit.PROCESSES:
        assert cards[process][0]["av"]["0"] == pytest.approx(KNOWN["av"])
        assert cards[process][1]["av"]["0"] == pytest.approx(0.6 * KNOWN["av"])
        assert cards[process][1]["ion"]["0"] == pytest.approx(0.6 * KNOWN["ion"])


def test_card_text_carries_both_modes_and_refuses_one():
    points = both_modes([point(process, 1.8, 27) for process in model_fit.PROCESSES])
    cards = model_fit.fit(points, large_of(points))
    text = model_fit.card_text(cards, "a test")
    for quantity in model_fit.QUANTITIES:
        assert text.count(f" {quantity}_0=") == 3 and text.count(f" {quantity}_lp_0=") == 3
    assert text.index("av_lp_0=") > text.index("av_0=")
    del cards["ff"][1]
    with pytest.raises(FitError, match="ff has no low-power mode"):
        model_fit.card_text(cards, "a test")


def test_fitted_card_follows_the_lp_pin(tmp_path):
    print("simulating a card written by the fit in both modes")
    points = both_modes([point(process, 1.8, 27) for process in model_fit.PROCESSES])
    cards = model_fit.fit(points, large_of(points))
    (tmp_path / "cards.spice").write_text(model_fit.card_text(cards, "a test"))
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed to simulate the model")
    found = {}
    for lp in (0.0, 1.8):
        deck = "\n".join(["* card check", f'.include "{tmp_path / "cards.spice"}"', "vdd vdd 0 1.8", f"vlp lp 0 {lp:g}",
                          "ven en 0 1.8", "vin rfin 0 dc 0", "riref iref 0 1meg noisy=0",
                          "ndut vdd 0 rfin rfout en iref lp pumice_boost_tt", ".control", f"pre_osdi {compiled_model()}",
                          "set num_threads=1", "op", "let check_supply = i(vdd)", "print check_supply", ".endc", ".end", ""])
        (tmp_path / "card.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "card.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        found[lp] = -float(next(line.split("=")[1] for line in done.stdout.splitlines() if "check_supply" in line))
    print(f"supply current {found[0.0] * 1e3:.4f} mA in the full mode, {found[1.8] * 1e3:.4f} mA in low power")
    assert found[0.0] == pytest.approx(KNOWN["ion"] + math.exp(-21.0), rel=1e-5)
    assert found[1.8] == pytest.approx(0.6 * KNOWN["ion"] + math.exp(-21.0), rel=1e-5)


def two_tone_iip3(v3, amplitude, bend=lambda drive, v3: drive - drive ** 3 / v3 ** 2):
    """IIP3 amplitude of a nonlinearity from an FFT of a two-tone drive."""
    count = 4096
    time = np.arange(count) / count
    drive = amplitude * (np.cos(2 * np.pi * 101 * time) + np.cos(2 * np.pi * 103 * time))
    spectrum = 2 * np.abs(np.fft.rfft(bend(drive, v3))) / count
    fundamental, product = spectrum[101], spectrum[99]
    return amplitude * math.sqrt(fundamental / product)


def test_cubic_voltage_matches_a_two_tone_of_the_cubic():
    print("checking the cubic's intercept against a two-tone FFT")
    v3 = 0.05
    assert two_tone_iip3(v3, 1e-3) == pytest.approx(v3 * math.sqrt(4 / 3), rel=1e-3)
    iip3 = -18.0
    transfer = 0.52
    found = model_fit.iip3_to_v3(iip3, transfer, 50.0)
    emf = math.sqrt(8 * 50.0 * 1e-3 * 10 ** (iip3 / 10))
    assert found == pytest.approx(emf * transfer * math.sqrt(3 / 4))
    assert model_fit.v3_to_iip3(found, transfer, 50.0) == pytest.approx(iip3)


def test_bounded_form_keeps_the_intercept():
    print("checking the tanh's intercept against the cubic's")
    v3 = 0.05
    assert two_tone_iip3(v3, 1e-3, bounded) == pytest.approx(two_tone_iip3(v3, 1e-3), rel=2e-3)
    assert two_tone_iip3(v3, 1e-3, bounded) == pytest.approx(v3 * math.sqrt(4 / 3), rel=2e-3)


def test_settling_constant_is_that_of_1_db():
    assert 1 - math.exp(-model_fit.SETTLE_TIME_CONSTANTS) == pytest.approx(10 ** (-1 / 20))


def test_missing_and_garbled_runs_fail(tmp_path):
    print("reading an empty and a garbled run folder")
    corner = Corner("tt", "tt", 1.8, 27.0)
    with pytest.raises(FitError, match="missing"):
        model_fit.read_point(tmp_path, corner, ENVIRONMENT)
    for name in model_bench.outputs("transistors"):
        (tmp_path / name).write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nFlags: real\nVariables:\n")
    with pytest.raises(FitError):
        model_fit.read_point(tmp_path, corner, ENVIRONMENT)
    with pytest.raises(FitError, match="no model_data runs"):
        model_fit.run_folders(tmp_path, "model_data")


def test_printed_figures_must_be_numbers(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wake_us = 0.3226\n")
    assert model_fit.printed_figure(log, "wake_us") == 0.3226
    for text in ("", "wake_us = nan\n", "wake_us = soon\n"):
        log.write_text(text)
        with pytest.raises(FitError):
            model_fit.printed_figure(log, "wake_us")
    with pytest.raises(FitError, match="missing"):
        model_fit.printed_figure(tmp_path / "none.log", "wake_us")


def runs(folder, names, out="full", bench="wake"):
    for name in names:
        (folder / out / "spec" / bench / name).mkdir(parents=True)


def test_a_corner_run_twice_fails(tmp_path):
    for out in ("first", "second"):
        runs(tmp_path, ["tt", "tt_lp_1.0"], out)
    with pytest.raises(FitError, match="twice"):
        model_fit.run_folders(tmp_path, "wake")


def test_run_folders_pair_the_modes(tmp_path):
    print("reading full and low-power run folders")
    runs(tmp_path, ["tt", "ss_cold"], "wake")
    runs(tmp_path, ["tt_lp_1.0", "ss_cold_lp_1.0"], "wake_lp")
    found = model_fit.run_folders(tmp_path, "wake")
    assert set(found) == {("tt", 0), ("ss_cold", 0), ("tt", 1), ("ss_cold", 1)}
    assert found[("tt", 1)].name == "tt_lp_1.0"


def test_run_folders_refuse_a_missing_mode(tmp_path):
    runs(tmp_path, ["tt", "ss_cold"])
    with pytest.raises(FitError, match="low-power mode"):
        model_fit.run_folders(tmp_path, "wake")
    runs(tmp_path, ["tt_lp_1.0"], "wake_lp")
    with pytest.raises(FitError, match="one mode only at ss_cold"):
        model_fit.run_folders(tmp_path, "wake")


def test_run_key_reads_the_lp_level():
    assert model_fit.run_key("fit_tt_1v8_27") == ("fit_tt_1v8_27", 0)
    assert model_fit.run_key("fit_tt_1v8_27_lp_1.0") == ("fit_tt_1v8_27", 1)
    assert model_fit.run_key("ss_cold_lp_0") == ("ss_cold", 0)
    for name in ("tt_lp_0.5", "tt_lp_2"):
        with pytest.raises(FitError, match="neither 0 nor 1"):
            model_fit.run_key(name)


def test_environment_load_is_found_by_its_nets():
    env = model_fit.environment()
    print(f"load behind the ammeter: {sorted(env.load)}")
    assert env.load == {"xcmix", "xswitch1", "xswitch2", "rbaseband"}
    assert (env.port_ohms, env.block_farads, env.pad_farads) == (50.0, 100e-12, 0.2e-12)


def test_cards_follow_process_and_passives():
    assert model_bench.card_name("tt", None) == "pumice_boost_tt"
    assert model_bench.card_name("ss", "high") == "pumice_boost_ss"
    assert model_bench.card_name("ff", "low") == "pumice_boost_ff"
    for process, passives in (("ss", "low"), ("ff", "high"), ("sf", None), ("nokit", "high")):
        with pytest.raises(model_bench.ModelBenchError):
            model_bench.card_name(process, passives)


def test_model_deck_puts_the_instance_in_place_of_xdut():
    lines = model_bench.environment_lines("model", "pumice_boost_tt")
    assert not any(line.lower().startswith("xdut") for line in lines)
    assert "ndut vdd 0 rfin rfout en iref_pin lp pumice_boost_tt" in lines
    assert not any("pumice_boost.spice" in line for line in lines)
    transistors = model_bench.environment_lines("transistors")
    assert "xdut vdd 0 rfin rfout en iref_pin lp pumice_boost" in transistors
    assert any(line.startswith("xcmix mix rfout_load ") for line in transistors)


def test_errors_are_distances_in_both_orders():
    low = {"gain_db": 24.0, "gamma_re": -0.1, "gamma_im": 0.02, "nf_db": 3.6}
    high = {"gain_db": 25.5, "gamma_re": -0.13, "gamma_im": -0.02, "nf_db": 3.9}
    forward, backward = model_bench.errors(low, high), model_bench.errors(high, low)
    for name in ("gain_error_db", "s11_error", "nf_error_db"):
        assert forward[name] == pytest.approx(backward[name])
    assert forward["gain_error_db"] == pytest.approx(1.5)
    assert forward["s11_error"] == pytest.approx(0.05)
    assert forward["nf_error_db"] == pytest.approx(0.3)


def test_missing_or_garbled_figures_fail():
    with pytest.raises(model_bench.ModelBenchError, match="nf_db"):
        model_bench.read_figures("gain_db = 25\ngamma_re = -0.1\ngamma_im = 0\n", "log")
    with pytest.raises(model_bench.ModelBenchError, match="not a number"):
        model_bench.read_figures("gain_db = x\ngamma_re = -0.1\ngamma_im = 0\nnf_db = 3\n", "log")
    with pytest.raises(model_bench.ModelBenchError, match="twice"):
        model_bench.read_figures("gain_db = 1\ngain_db = 2\ngamma_re = 0\ngamma_im = 0\nnf_db = 3\n", "log")


# model in ngspice, with noiseless resistors and no PDK
PARAMETERS = {"gin_0": 0.024, "cin_0": -1.1e-12, "av_0": 46.0, "fp_0": 222e6, "rout_0": 130.0, "cout_0": 0.0,
              "vout_0": 0.73, "v3_0": 0.05, "vn_0": 0.46e-9, "in_0": 3e-12, "tau_0": 0.15e-6, "ion_0": 1.6e-3,
              "riref_0": 70e3, "lnioff_0": math.log(2e-9)}
SOURCE_OHMS = 50.0


def compiled_model():
    """The model that make model compiled, refused when older than its source."""
    osdi, source = model_bench.OSDI, model_bench.ROOT / "model" / "pumice_boost.va"
    if not osdi.is_file() or osdi.stat().st_mtime < source.stat().st_mtime:
        pytest.fail(f"{osdi} is missing or older than {source.name}: run make model")
    return osdi


def run_model(tmp_path, body, control, supply=1.8, lp=0.0, **changes):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed to simulate the model")
    osdi = compiled_model()
    parameters = " ".join(f"{name}={value:.9g}" for name, value in {**PARAMETERS, **changes}.items())
    deck = "\n".join([
        "* model check", f".model card pumice_boost {parameters}", f"vdd vdd 0 {supply:g}", f"vlp lp 0 {lp:g}", *body,
        ".control", f"pre_osdi {osdi}", "set num_threads=1", *control, ".endc", ".end", ""])
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().startswith("check_"):
            figures[fields[0].strip()] = float(fields[1])
    return figures


AC_BENCH = ["ven en 0 1.8", "vsource source 0 dc 0 ac 1", f"rsource source rfin {SOURCE_OHMS:g} noisy=0",
            "rload rfout 0 1k noisy=0", "riref iref 0 1meg noisy=0", "ndut vdd 0 rfin rfout en iref lp card"]


ADMITTANCE = ["let admittance = (1 - v(rfin))/50/v(rfin)", "let check_g = real(admittance)",
              "let check_b = imag(admittance)", "print check_g check_b"]


def hand_figures(frequency=model_bench.FREQUENCY, **changes):
    p = {**PARAMETERS, **changes}
    omega = 2 * math.pi * frequency
    admittance = p["gin_0"] + 1j * omega * p["cin_0"]
    node = 1 / (admittance + 1 / SOURCE_OHMS)
    gain = p["av_0"] / (1 + 1j * frequency / p["fp_0"]) * 1000 / (1000 + p["rout_0"])
    return admittance, gain, abs(gain) * p["vn_0"], abs(gain * node) * p["in_0"]


def test_model_gain_and_admittance_in_ac(tmp_path):
    print("simulating the model's gain and input admittance at 403 MHz")
    figures = run_model(tmp_path, AC_BENCH, [
        "ac lin 1 403e6 403e6",
        "let gain = v(rfout)/v(rfin)",
        "let check_gain_re = real(gain)",
        "let check_gain_im = imag(gain)",
        "print check_gain_re check_gain_im",
        *ADMITTANCE])
    admittance, gain, _, _ = hand_figures()
    assert complex(figures["check_gain_re"], figures["check_gain_im"]) == pytest.approx(gain, rel=1e-4)
    assert complex(figures["check_g"], figures["check_b"]) == pytest.approx(admittance, rel=1e-4)

    # a positive input capacitance takes the plain parallel form
    figures = run_model(tmp_path, AC_BENCH, [
        "ac lin 1 403e6 403e6", *ADMITTANCE], cin_0=0.5e-12)
    admittance, _, _, _ = hand_figures(cin_0=0.5e-12)
    assert complex(figures["check_g"], figures["check_b"]) == pytest.approx(admittance, rel=1e-4)


def test_model_noise_against_hand_figures(tmp_path):
    print("simulating the model's input noise voltage and current at 403 MHz")
    figures = run_model(tmp_path, AC_BENCH, [
        "noise v(rfout) vsource lin 1 403e6 403e6 1",
        "let check_voltage = onoise_ndut_input_voltage",
        "let check_current = onoise_ndut_input_current",
        "let check_total = onoise_spectrum",
        "print check_voltage check_current check_total"])
    _, _, voltage, current = hand_figures()
    print(f"voltage term {figures['check_voltage']:.4g} against {voltage:.4g} V/rtHz, "
          f"current term {figures['check_current']:.4g} against {current:.4g} V/rtHz")
    assert figures["check_voltage"] == pytest.approx(voltage, rel=1e-3)
    assert figures["check_current"] == pytest.approx(current, rel=1e-3)
    assert figures["check_total"] == pytest.approx(math.hypot(voltage, current), rel=1e-3)


PULSE_BENCH = ["vin rfin 0 dc 0", "riref iref 0 1meg noisy=0", "ndut vdd 0 rfin rfout en iref lp card"]


def test_model_wakes_in_one_time_constant(tmp_path):
    print("simulating the model's wake-up from EN")
    figures = run_model(tmp_path, ["ven en 0 pwl(0 0 1n 1.8)", *PULSE_BENCH], [
        "tran 1n 0.6u uic",
        "meas tran check_current find i(vdd) at=150.5n",
        "meas tran check_final find i(vdd) at=450.5n"])
    p = PARAMETERS
    off = math.exp(p["lnioff_0"])
    assert -figures["check_current"] == pytest.approx(p["ion_0"] * (1 - math.exp(-1)) + off, rel=0.01)
    assert -figures["check_final"] == pytest.approx(p["ion_0"] * (1 - math.exp(-3)) + off, rel=0.01)


def test_model_falls_within_nanoseconds(tmp_path):
    print("simulating the model's turn-off after EN falls at 1 us")
    figures = run_model(tmp_path, ["ven en 0 pwl(0 1.8 1u 1.8 1.001u 0)", *PULSE_BENCH], [
        "tran 0.1n 1.1u",
        "meas tran check_on find i(vdd) at=0.99u",
        "meas tran check_after find i(vdd) at=1.0035u",
        "meas tran check_off find i(vdd) at=1.05u"])
    p = PARAMETERS
    off = math.exp(p["lnioff_0"])
    print(f"supply current {-figures['check_on'] * 1e3:.4f} mA on, {-figures['check_after'] * 1e3:.4f} mA "
          f"3 ns after EN falls, {-figures['check_off'] * 1e9:.3f} nA at 50 ns")
    assert -figures["check_on"] == pytest.approx(p["ion_0"] + off, rel=1e-4)
    assert -figures["check_after"] == pytest.approx(p["ion_0"] * math.exp(-3) + off, rel=0.02)
    assert -figures["check_off"] == pytest.approx(off, rel=0.01)


def test_model_is_off_without_its_supply(tmp_path):
    print("operating points with VDD at 0 V and 1 V and EN at 1.8 V")
    control = ["op", "let check_supply = i(vdd)", "let check_reference = i(viref)", "print check_supply check_reference"]
    body = ["ven en 0 1.8", "vin rfin 0 dc 0", "viref iref 0 0.7", "ndut vdd 0 rfin rfout en iref lp card"]
    for supply, limit in ((0.0, 1e-15), (1.0, 1e-8)):
        figures = run_model(tmp_path, body, control, supply=supply)
        print(f"VDD {supply:g} V: {figures['check_supply']:.3g} A from the supply, "
              f"{figures['check_reference']:.3g} A into IREF")
        assert abs(figures["check_supply"]) <= limit
        assert abs(figures["check_reference"]) <= limit
    figures = run_model(tmp_path, body, control)
    assert -figures["check_supply"] == pytest.approx(PARAMETERS["ion_0"] + math.exp(PARAMETERS["lnioff_0"]), rel=1e-4)


def test_model_enable_follows_the_supply(tmp_path):
    print("EN at half the supply, and at 0.9 V on 1.62 V")
    control = ["op", "let check_supply = i(vdd)", "print check_supply"]
    on = PARAMETERS["ion_0"]
    off = math.exp(PARAMETERS["lnioff_0"])
    for supply in (1.8, 1.62):
        figures = run_model(tmp_path, [f"ven en 0 {supply / 2:g}", *PULSE_BENCH], control, supply=supply)
        assert -figures["check_supply"] == pytest.approx(on / 2 + off, rel=1e-3)
    figures = run_model(tmp_path, ["ven en 0 0.9", *PULSE_BENCH], control, supply=1.62)
    assert -figures["check_supply"] == pytest.approx(on * (1 + math.tanh(0.09 / 0.05)) / 2 + off, rel=1e-3)


LOW_POWER = {"ion_lp_0": 0.9e-3, "av_lp_0": 20.0}


def test_model_follows_its_lp_pin(tmp_path):
    print("supply current and gain with LP at 0, half the supply and the supply")
    control = ["op", "let check_supply = i(vdd)", "print check_supply",
               "ac lin 1 403e6 403e6", "let check_gain = abs(v(rfout)/v(rfin))", "print check_gain"]
    off = math.exp(PARAMETERS["lnioff_0"])
    found = {}
    for lp in (0.0, 0.9, 1.8):
        figures = run_model(tmp_path, ["ven en 0 1.8", *AC_BENCH[1:]], control, lp=lp, **LOW_POWER)
        found[lp] = (-figures["check_supply"] - off, figures["check_gain"])
        print(f"LP {lp:g} V: {found[lp][0] * 1e3:.4f} mA, gain {found[lp][1]:.3f}")
    full, low = abs(hand_figures()[1]), abs(hand_figures(av_0=LOW_POWER["av_lp_0"])[1])
    assert found[0.0] == (pytest.approx(PARAMETERS["ion_0"], rel=1e-5), pytest.approx(full, rel=1e-4))
    assert found[1.8] == (pytest.approx(LOW_POWER["ion_lp_0"], rel=1e-5), pytest.approx(low, rel=1e-4))
    assert found[0.9][0] == pytest.approx((PARAMETERS["ion_0"] + LOW_POWER["ion_lp_0"]) / 2, rel=1e-5)


def test_card_without_low_power_twins_keeps_the_full_mode(tmp_path):
    control = ["op", "let check_supply = i(vdd)", "print check_supply"]
    figures = run_model(tmp_path, ["ven en 0 1.8", *PULSE_BENCH], control, lp=1.8)
    assert -figures["check_supply"] == pytest.approx(PARAMETERS["ion_0"] + math.exp(PARAMETERS["lnioff_0"]),
                                                     rel=1e-5)


def bounded(vin, v3):
    return v3 / math.sqrt(3) * np.tanh(math.sqrt(3) * vin / v3)


def test_model_bends_as_a_bounded_tanh(tmp_path):
    print("simulating the model's nonlinearity at DC")
    p = PARAMETERS
    for vin in (0.02, 0.2, -0.2):
        body = ["ven en 0 1.8", f"vin rfin 0 dc {vin:g}", "riref iref 0 1meg noisy=0",
                "ndut vdd 0 rfin rfout en iref lp card"]
        figures = run_model(tmp_path, body, ["op", "let check_dc = v(rfout)", "print check_dc"])
        expected = p["vout_0"] + p["av_0"] * bounded(vin, p["v3_0"])
        print(f"vin {vin:+g} V: RFOUT {figures['check_dc']:.5f} V, expected {expected:.5f} V")
        assert figures["check_dc"] == pytest.approx(expected, rel=1e-6)
        assert abs(figures["check_dc"] - p["vout_0"]) <= p["av_0"] * p["v3_0"] / math.sqrt(3)


def test_bench_figure_reads_the_measurement_log_first(tmp_path):
    (tmp_path / "run.log").write_text("tran done\n")
    (tmp_path / "post.log").write_text("wake_us = 0.47\n")
    assert model_fit.bench_figure(tmp_path, "wake_us") == 0.47
    (tmp_path / "post.log").write_text("wake: error: the run has not settled\n")
    with pytest.raises(FitError, match="no wake_us"):
        model_fit.bench_figure(tmp_path, "wake_us")


def test_bench_figure_reads_a_command_log(tmp_path):
    (tmp_path / "command.log").write_text("wake: started\nwake_us = 0.2978\ngain_db = 25.03\n")
    assert model_fit.bench_figure(tmp_path, "wake_us") == 0.2978
    (tmp_path / "command.log").write_text("wake: error: the final gains differ\n")
    with pytest.raises(FitError, match="no wake_us"):
        model_fit.bench_figure(tmp_path, "wake_us")


def test_model_twin_of_a_plain_testbench(tmp_path):
    print("writing the model's copy of the EN pulse testbench")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n.param pulse_ns=5\n")
    text = model_deck.deck_text(model_bench.ROOT / "benches" / "wake_pulse.sp", header, "tt", "pumice_boost_tt")
    lines = text.splitlines()
    assert "ndut vdd 0 rfin rfout en iref lp pumice_boost_tt" in lines
    assert not any(line.lower().startswith("xdut") or "pumice_boost.spice" in line for line in lines)
    assert "xdut." not in text.lower()
    assert lines[lines.index(".control") + 1] == f"pre_osdi {model_bench.OSDI}"
    assert lines.index(".param pulse_ns=5") > lines.index(".param pulse_ns=20")
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert any(line.startswith("wrdata wake_pulse_bias v(enable_source)") for line in lines)


def test_model_twin_needs_the_environment(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("* bare\nv1 a 0 1\n.end\n")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    with pytest.raises(NetlistError, match="environment"):
        model_deck.deck_text(deck, tmp_path / "header.spice", "tt", "pumice_boost_tt")
    with pytest.raises(NetlistError, match="missing"):
        model_deck.deck_text(tmp_path / "none.sp", tmp_path / "header.spice", "tt", "pumice_boost_tt")


@pytest.fixture
def lp_environment(tmp_path, monkeypatch):
    """The testbench environment with the IP's LP pin driven through 500 ohm from lp_source."""
    text = model_bench.ENVIRONMENT.read_text()
    if "rlowpower" not in text:
        text = text.replace("xdut vdd 0 rfin rfout en iref pumice_boost",
                            "rlowpower lp_source lp 500\nxdut vdd 0 rfin rfout en iref lp pumice_boost")
    path = tmp_path / "environment.spice"
    path.write_text(text)
    monkeypatch.setattr(loop_deck, "ENVIRONMENT", path)
    return path


def test_lp_level_comes_from_signoff(monkeypatch):
    assert command_bench.low_power({}) == 0
    assert command_bench.low_power({"SIGNOFF_LP": "1.0"}) == 1
    assert command_bench.low_power({"SIGNOFF_LP": "0"}) == 0
    for text in ("0.5", "high", ""):
        with pytest.raises(command_bench.SettingError, match="SIGNOFF_LP"):
            command_bench.low_power({"SIGNOFF_LP": text})


@pytest.mark.parametrize("lp", [0, 1])
def test_model_bench_decks_drive_the_lp_pin(lp_environment, tmp_path, lp):
    print(f"writing both sides of the model testbench with lp {lp}")
    header = tmp_path / "header.spice"
    header.write_text(f".temp 27\n.param vdd=1.8\n.param lp={1 - lp}.0\n")
    decks = {"transistors": model_bench.deck_text("transistors", header, "tt", netlist=tmp_path / "cells.spice",
                                                  lp=lp),
             "model": model_bench.deck_text("model", header, "tt", card="pumice_boost_tt", lp=lp)}
    instances = {"transistors": "xdut vdd 0 rfin rfout en iref_pin lp pumice_boost",
                 "model": "ndut vdd 0 rfin rfout en iref_pin lp pumice_boost_tt"}
    for side, text in decks.items():
        lines = text.splitlines()
        assert instances[side] in lines
        assert lines.count(f".param lp={lp}") == 1
        assert lines.count("vlp lp_source 0 {lp*vdd}") == 1
        assert lines.index(f".param lp={lp}") > max(lines.index(instances[side]), lines.index("rlowpower lp_source lp 500"))
        assert lines.index(f".param lp={lp}") > lines.index(f'.include "{header}"')


def test_model_twin_drives_the_lp_pin(lp_environment, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param lp=1.0\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include benches/environment.spice\n.param lp=0\nvlp lp_source 0 {lp*vdd}\n.end\n")
    lines = model_deck.deck_text(deck, header, "tt", "pumice_boost_tt").splitlines()
    assert "ndut vdd 0 rfin rfout en iref lp pumice_boost_tt" in lines
    assert lines.index(".param lp=1.0") > lines.index(".param lp=0")
