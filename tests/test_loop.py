# Loop-gain margin tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pumice import loop, loop_deck, netlist
from pumice.loop import measure_loop
from pumice.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(3, math.log10(20e9), 731)

# two-port seen at the break: driver output resistance against the M1 gate capacitance
DRIVER_OHMS = 2e3
GATE_FARADS = 0.5e-12

RAW = """Title: * synthetic loop
Date: none
Plotname: AC Analysis
Flags: complex
No. Variables: {count}
No. Points: {points}
Variables:
{variables}
Values:
{values}
"""


def write_raw(path, frequency, vectors):
    """Write an ngspice ASCII raw file of complex vectors."""
    names = ["frequency", *vectors]
    columns = [frequency.astype(complex), *(np.asarray(value, dtype=complex) for value in vectors.values())]
    variables = "\n".join(f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}"
                          for index, name in enumerate(names))
    rows = []
    for point in range(len(frequency)):
        fields = [f"{column[point].real:.15e},{column[point].imag:.15e}" for column in columns]
        rows.append(f" {point}\t" + "\n\t".join(fields) + "\n")
    path.write_text(RAW.format(count=len(names), points=len(frequency), variables=variables, values="\n".join(rows)))


def injections(frequency, gain):
    """Both injection runs of a driver and a gate that give the loop gain T."""
    ratio = 2j * np.pi * frequency * GATE_FARADS * DRIVER_OHMS
    forward = gain * (1 + ratio)
    ratio_voltage = forward + ratio
    ratio_current = (1 + forward) / ratio
    gate = 1 / (1 + ratio_voltage)
    voltage = {loop.DRIVER: gate - 1, loop.GATE: gate,
               loop.DRIVER_CURRENT: -gate * 2j * np.pi * frequency * GATE_FARADS,
               loop.GATE_CURRENT: gate * 2j * np.pi * frequency * GATE_FARADS}
    gate_current = 1 / (1 + ratio_current)
    node = gate_current / (2j * np.pi * frequency * GATE_FARADS)
    current = {loop.DRIVER: node, loop.GATE: node,
               loop.DRIVER_CURRENT: 1 - gate_current, loop.GATE_CURRENT: gate_current}
    return voltage, current


def write_loop(folder, gains, frequency=FREQUENCY):
    """Write both injections for every source; gains is one T(f) or one per source."""
    for source in loop.SOURCES:
        gain = gains[source] if isinstance(gains, dict) else gains
        for injection, vectors in zip(loop.INJECTIONS, injections(frequency, gain(frequency))):
            write_raw(folder / loop.raw_name(source, injection), frequency, vectors)
    print(f"wrote {2 * len(loop.SOURCES)} injection runs of {len(frequency)} points to {folder}")


def poles(gain, count, pole_hz, zeros=()):
    """K (1 + s/z1) (1 + s/z2) ... / (1 + s/p)^n"""
    def response(frequency):
        value = gain / (1 + 1j * frequency / pole_hz) ** count
        for zero in zeros:
            value = value * (1 + 1j * frequency / zero)
        return value
    return response


def band_pass(gain, high_pass, low_hz, low_pass, high_hz):
    """K (s/wl / (1 + s/wl))^m / (1 + s/wh)^n"""
    def response(frequency):
        lead = (1j * frequency / low_hz) / (1 + 1j * frequency / low_hz)
        return gain * lead ** high_pass / (1 + 1j * frequency / high_hz) ** low_pass
    return response


def reference_margins(response):
    """Margins of T(f) at every crossing, by root finding on the exact function."""
    grid = np.logspace(3, math.log10(20e9), 20001)
    level = lambda f: 20 * np.log10(abs(response(f)))
    offset = lambda f: np.degrees(np.angle(-response(f)))
    phase_margins, gain_margins = [], []
    for low, high in zip(grid[:-1], grid[1:]):
        if level(low) * level(high) < 0:
            crossing = brentq(level, low, high, xtol=1e-6, rtol=1e-12)
            phase_margins.append(180 - abs(np.degrees(np.angle(response(crossing)))))
        if offset(low) * offset(high) < 0 and max(abs(offset(low)), abs(offset(high))) < 90:
            crossing = brentq(offset, low, high, xtol=1e-6, rtol=1e-12)
            gain_margins.append(-level(crossing))
    return gain_margins, phase_margins


def test_three_poles_match_the_hand_calculation(tmp_path):
    gain, pole = 2.5, 100e6
    write_loop(tmp_path, poles(gain, 3, pole))
    figures = measure_loop(tmp_path, progress=print)

    # three equal poles reach -180 deg at sqrt(3) p, where each gives 1/2
    gain_margin = 20 * math.log10(8 / gain)
    unity = math.sqrt(gain ** (2 / 3) - 1)
    phase_margin = 180 - 3 * math.degrees(math.atan(unity))
    print(f"K = {gain}, three poles at {pole / 1e6:g} MHz: GM {figures['gain_margin_db']:.3f} dB "
          f"(hand {gain_margin:.3f}), PM {figures['phase_margin_deg']:.3f} deg (hand {phase_margin:.3f})")
    assert abs(figures["gain_margin_db"] - gain_margin) <= 0.05
    assert abs(figures["phase_margin_deg"] - phase_margin) <= 0.2
    for source in loop.SOURCES:
        assert figures[f"gain_margin_{source}_db"] == pytest.approx(figures["gain_margin_db"])
        assert figures[f"phase_margin_{source}_deg"] == pytest.approx(figures["phase_margin_deg"])
    at_band = 20 * math.log10(abs(poles(gain, 3, pole)(403e6)))
    assert abs(figures["loop_gain_403mhz_50ohm_db"] - at_band) <= 0.01


def test_crossing_frequencies_are_located():
    gain, pole = 2.5, 100e6
    result = loop.margins(FREQUENCY, poles(gain, 3, pole)(FREQUENCY))
    [unity], [phase] = result.unity, result.phase
    expected_unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    print(f"unity crossing at {unity.frequency / 1e6:.3f} MHz (hand {expected_unity / 1e6:.3f}), "
          f"phase crossing at {phase.frequency / 1e6:.3f} MHz (hand {math.sqrt(3) * pole / 1e6:.3f})")
    assert unity.frequency == pytest.approx(expected_unity, rel=2e-3)
    assert phase.frequency == pytest.approx(math.sqrt(3) * pole, rel=2e-3)


@pytest.mark.parametrize("case, response", [
    ("gain doubled", poles(5.0, 3, 100e6)),
    ("sign flipped", lambda f: -poles(2.5, 3, 100e6)(f)),
    ("poles an octave higher", poles(2.5, 3, 200e6)),
])
def test_changed_loop_moves_the_figures(case, response):
    reference = loop.margins(FREQUENCY, poles(2.5, 3, 100e6)(FREQUENCY))
    result = loop.margins(FREQUENCY, response(FREQUENCY))
    print(f"{case}: GM {result.gain_margin_db:.2f} dB, PM {result.phase_margin_deg:.2f} deg against "
          f"{reference.gain_margin_db:.2f} dB, {reference.phase_margin_deg:.2f} deg")
    moved = (abs(result.gain_margin_db - reference.gain_margin_db) > 1
             or abs(result.phase_margin_deg - reference.phase_margin_deg) > 5)
    if case == "poles an octave higher":
        # the margins depend on the pole ratios alone, so only the crossings move
        assert not moved
        assert result.unity[0].frequency == pytest.approx(2 * reference.unity[0].frequency, rel=2e-3)
    else:
        assert moved


def test_split_poles_take_the_margin_at_the_sweep_end(tmp_path):
    gain, first, second = 10.0, 10e6, 10e9
    response = lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
    write_loop(tmp_path, response)
    figures = measure_loop(tmp_path, progress=print)

    # a stable negative-feedback loop has PM = 180 + arg T at |T| = 1
    unity = brentq(lambda f: abs(response(f)) - 1, 1e6, 1e9, xtol=1e-6, rtol=1e-12)
    phase_margin = 180 + math.degrees(np.angle(response(unity)))

    # two poles never reach -180 deg, and the 20 GHz end lags by 153 deg
    end_margin = -20 * math.log10(abs(response(20e9)))
    print(f"poles at 10 MHz and 10 GHz: PM {figures['phase_margin_deg']:.3f} deg (exact {phase_margin:.3f}), "
          f"GM {figures['gain_margin_db']:.3f} dB (20 GHz end {end_margin:.3f})")
    assert abs(figures["phase_margin_deg"] - phase_margin) <= 0.2
    assert abs(figures["gain_margin_db"] - end_margin) <= 0.01


@pytest.mark.parametrize("case, high_pass, low_pass, worse", [
    ("low side worse", 4, 3, "low"),
    ("high side worse", 3, 4, "high"),
])
def test_worst_crossing_is_picked(tmp_path, case, high_pass, low_pass, worse):
    response = band_pass(3.0, high_pass, 1e6, low_pass, 1e9)
    write_loop(tmp_path, response)
    figures = measure_loop(tmp_path, progress=print)
    gain_margins, phase_margins = reference_margins(response)
    print(f"{case}: GM {figures['gain_margin_db']:.3f} dB of {', '.join(f'{m:.3f}' for m in gain_margins)}, "
          f"PM {figures['phase_margin_deg']:.3f} deg of {', '.join(f'{m:.3f}' for m in phase_margins)}")
    assert len(gain_margins) == 2 and len(phase_margins) == 2
    assert abs(figures["gain_margin_db"] - min(gain_margins)) <= 0.05
    assert abs(figures["phase_margin_deg"] - min(phase_margins)) <= 0.2

    # four sections reach 180 deg at 45 deg each, where |T| is K/4
    low, high = (0, 1) if worse == "low" else (1, 0)
    assert gain_margins[low] < gain_margins[high] - 5
    assert phase_margins[low] < phase_margins[high] - 10
    assert abs(min(gain_margins) - 20 * math.log10(4 / 3)) <= 0.05


@pytest.mark.parametrize("worse_phase, worse_gain", [("50ohm", "150ohm"), ("150ohm", "16p7ohm")])
def test_worst_source_is_picked(tmp_path, worse_phase, worse_gain):
    # two poles at K = 4 give PM 60 deg, four poles at K = 1.5 give GM 20 log(4/1.5)
    gains = {source: poles(2.0, 3, 100e6) for source in loop.SOURCES}
    gains[worse_phase] = poles(4.0, 2, 100e6)
    gains[worse_gain] = poles(1.5, 4, 100e6)
    write_loop(tmp_path, gains)
    figures = measure_loop(tmp_path, progress=print)
    for source in loop.SOURCES:
        print(f"{source}: GM {figures[f'gain_margin_{source}_db']:.3f} dB, "
              f"PM {figures[f'phase_margin_{source}_deg']:.3f} deg")
    assert figures["gain_margin_db"] == figures[f"gain_margin_{worse_gain}_db"]
    assert figures["phase_margin_deg"] == figures[f"phase_margin_{worse_phase}_deg"]
    assert abs(figures["gain_margin_db"] - 20 * math.log10(4 / 1.5)) <= 0.05
    assert abs(figures["phase_margin_deg"] - 60.0) <= 0.2


def test_no_unity_crossing_prints_180_when_closed(tmp_path):
    gain, pole = 0.5, 1e9
    write_loop(tmp_path, poles(gain, 3, pole))
    figures = measure_loop(tmp_path, progress=print)
    at_band = 20 * math.log10(abs(poles(gain, 3, pole)(403e6)))
    print(f"K = 0.5: PM {figures['phase_margin_deg']:g} deg, |T| {figures['loop_gain_403mhz_50ohm_db']:.2f} dB "
          f"at 403 MHz (hand {at_band:.2f}), GM {figures['gain_margin_db']:.3f} dB")
    assert figures["phase_margin_deg"] == 180.0
    assert abs(figures["loop_gain_403mhz_50ohm_db"] - at_band) <= 0.01
    assert abs(figures["gain_margin_db"] - 20 * math.log10(8 / gain)) <= 0.05


@pytest.mark.parametrize("case, response", [
    ("open loop", poles(1e-3, 3, 1e9)),
    ("gain far above 0 dB everywhere", poles(1e3, 1, 1e13)),
])
def test_loop_not_shown_closed_fails(tmp_path, case, response):
    write_loop(tmp_path, response)
    at_band = 20 * math.log10(abs(response(403e6)))
    with pytest.raises(MeasurementError, match="not shown closed") as failure:
        measure_loop(tmp_path)
    print(f"{case} ({at_band:.1f} dB at 403 MHz): refused with: {failure.value}")


def test_asymptotic_lag_sets_the_gain_margin(tmp_path):
    gain, pole = 3.0, 100e6
    write_loop(tmp_path, poles(gain, 2, pole))
    figures = measure_loop(tmp_path, progress=print)

    # two poles come within 10 deg of -180 deg from p tan(85 deg) on
    expected = -20 * math.log10(abs(poles(gain, 2, pole)(pole * math.tan(math.radians(85)))))
    phase_margin = 180 - 2 * math.degrees(math.atan(math.sqrt(gain - 1)))
    print(f"two poles: GM {figures['gain_margin_db']:.3f} dB (hand {expected:.3f}), "
          f"PM {figures['phase_margin_deg']:.3f} deg (hand {phase_margin:.3f})")
    assert expected <= figures["gain_margin_db"] <= expected + 0.45
    assert abs(figures["phase_margin_deg"] - phase_margin) <= 0.2


def test_near_miss_sets_the_gain_margin(tmp_path):
    # three poles and two zeros: the phase comes within 10 deg of -180 and turns back
    response = poles(2.0, 3, 100e6, zeros=(800e6, 800e6))
    phase = lambda f: np.degrees(np.angle(response(f)))
    lowest = phase(FREQUENCY).min()
    first = brentq(lambda f: phase(f) + 170, 1e8, FREQUENCY[np.argmin(phase(FREQUENCY))])
    expected = -20 * math.log10(abs(response(first)))
    write_loop(tmp_path, response)
    figures = measure_loop(tmp_path, progress=print)
    print(f"near miss down to {lowest:.2f} deg: GM {figures['gain_margin_db']:.3f} dB, "
          f"|T| {expected:.3f} dB below 0 dB where the phase first reaches -170 deg")
    assert -180 < lowest < -170
    assert phase(FREQUENCY[-1]) > -100
    assert expected <= figures["gain_margin_db"] <= expected + 0.45


def test_no_phase_crossing_and_no_lag_fails(tmp_path):
    write_loop(tmp_path, poles(3.0, 1, 1e13))
    with pytest.raises(MeasurementError, match="no gain margin") as failure:
        measure_loop(tmp_path)
    print(f"phase never near -180 deg: refused with: {failure.value}")


@pytest.mark.parametrize("case, frequency, message", [
    ("sweep ends at 10 GHz", np.logspace(3, 10, 701), "not 1000 to 2e"),
    ("sweep starts at 10 kHz", np.logspace(4, math.log10(20e9), 631), "not 1000 to 2e"),
    ("20 points per decade", np.logspace(3, math.log10(20e9), 147), "decade"),
])
def test_bad_sweep_fails(tmp_path, case, frequency, message):
    write_loop(tmp_path, poles(2.5, 3, 100e6), frequency=frequency)
    with pytest.raises(MeasurementError, match=message) as failure:
        measure_loop(tmp_path)
    print(f"{case}: refused with: {failure.value}")


def test_coarse_phase_step_fails(tmp_path):
    # a resonance with Q = 50 turns the phase faster than the grid follows
    def response(frequency):
        x = frequency / 100e6
        return 2.0 / (1 - x ** 2 + 1j * x / 50)
    write_loop(tmp_path, response)
    with pytest.raises(MeasurementError, match="in one step") as failure:
        measure_loop(tmp_path)
    print(f"sharp resonance: refused with: {failure.value}")


def test_different_grids_fail(tmp_path):
    write_loop(tmp_path, poles(2.5, 3, 100e6))
    shifted = FREQUENCY * 1.001
    shifted[0], shifted[-1] = FREQUENCY[0], FREQUENCY[-1]
    _, current = injections(shifted, poles(2.5, 3, 100e6)(shifted))
    write_raw(tmp_path / loop.raw_name("16p7ohm", "current"), shifted, current)
    with pytest.raises(MeasurementError, match="different frequencies") as failure:
        measure_loop(tmp_path)
    print(f"shifted grid: refused with: {failure.value}")


def damage(path, kind):
    text = path.read_text()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "truncated":
        path.write_text(text[:len(text) // 2])
    elif kind == "text":
        path.write_text(text.replace("e-01,", "x-01,", 1))
    elif kind == "nan":
        lines = text.splitlines()
        index = next(number for number, line in enumerate(lines) if line.startswith(" 300\t"))
        lines[index + 1] = "\tnan,0.0"
        path.write_text("\n".join(lines) + "\n")
    elif kind == "no vector":
        path.write_text(text.replace(loop.GATE_CURRENT, "i(v.xdut.xcore.vother)"))
    elif kind == "real":
        path.write_text(text.replace("Flags: complex", "Flags: real"))


@pytest.mark.parametrize("kind", ["missing", "empty", "truncated", "text", "nan", "no vector", "real"])
def test_bad_file_fails(tmp_path, kind):
    write_loop(tmp_path, poles(2.5, 3, 100e6))
    name = loop.raw_name("150ohm", "current")
    damage(tmp_path / name, kind)
    with pytest.raises(MeasurementError, match=re.escape(name)) as failure:
        measure_loop(tmp_path)
    print(f"{kind} file: refused with: {failure.value}")


def run_measurement(folder):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "pumice.loop", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_line(tmp_path):
    good, open_loop = tmp_path / "good", tmp_path / "open"
    good.mkdir()
    open_loop.mkdir()
    write_loop(good, poles(2.5, 3, 100e6))
    write_loop(open_loop, poles(1e-3, 3, 1e9))

    result = run_measurement(good)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    figures = dict(re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line).groups() for line in result.stdout.splitlines())
    expected = {"gain_margin_db", "phase_margin_deg"}
    for source in loop.SOURCES:
        expected |= {f"gain_margin_{source}_db", f"phase_margin_{source}_deg", f"loop_gain_403mhz_{source}_db"}
    assert set(figures) == expected
    assert abs(float(figures["gain_margin_db"]) - 20 * math.log10(8 / 2.5)) <= 0.05

    result = run_measurement(open_loop)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not shown closed" in result.stderr


# netlists for the loop break
SCHEMATIC = """** sch_path: lna_core.sch
.subckt lna_core VDD VDDI VSS VSSI RFIN RFOUT VBN VBP VB1 PRE PREB
XM1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM6 VDDI D1 RFOUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 mult=1 m=1
XCC G1 XOUT sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1
XMPN G1 PRE VB1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XMPP G1 PREB VB1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XRL D1 VDDI VSS sky130_fd_pr__res_high_po W=1.41 L=6.345 mult=1 m=1
.ends
"""


def extracted(count=12, gate="G1", drain="D1", element="X", model="sky130_fd_pr__nfet_01v8"):
    fingers = "\n".join(
        f"{element}{index} {drain if index % 2 else 'RFIN'} {gate} {'RFIN' if index % 2 else drain} VSUBS {model} "
        f"ad=0.29 pd=2.58 as=0.29 ps=2.58 w=10 l=0.15" for index in range(count))
    return (f"* extracted lna_core\n.subckt lna_core VDD VDDI VSS VSSI RFIN RFOUT VBN VBP VB1 PRE PREB\n{fingers}\n"
            f"X20 VDDI {drain} RFOUT VSUBS sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
            f"X21 {gate} XOUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45\n"
            f"X22 {gate} PREB VB1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15\n.ends lna_core\n")


def gates(text):
    """{device: gate node} of the lines inside lna_core after the break."""
    found = {}
    for index, line in enumerate(netlist.logical_lines(text)):
        device = netlist.parse_device(line, index)
        if device and len(device.nodes) == 4:
            found[device.name] = device.nodes[1]
    return found


def test_schematic_netlist_is_broken_at_m1():
    text, names = loop_deck.break_loop(SCHEMATIC, 12)
    print(f"schematic: moved {names}")
    assert names == ["XM1"]
    found = gates(text)
    assert found["XM1"] == loop_deck.GATE_NODE
    assert found["XM6"] == "D1" and found["XMPN"] == "PRE" and found["XMPP"] == "PREB"
    assert "vloop G1_LOOP g1 dc 0 ac 1" in text
    assert "eloop LOOP_DRIVER 0 g1 0 1" in text
    assert "ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1" in text
    assert text.index("vgate") < text.index(".ends")


@pytest.mark.parametrize("case, text, count", [
    ("schematic", SCHEMATIC, 12),
    ("two copies", SCHEMATIC.replace("mult=1 m=1", "mult=1 m=2", 1), 24),
    ("twelve extracted fingers", None, 12),
])
def test_finger_count_of_m1(case, text, count):
    found = loop_deck.finger_count(text or extracted())
    print(f"{case}: {found} fingers")
    assert found == count


@pytest.mark.parametrize("case, options, count", [
    ("twelve fingers", {}, 12),
    ("merged device", {"count": 1}, 1),
    ("prefixed nets", {"gate": "lna_core_0/G1", "drain": "lna_core_0/D1"}, 12),
    ("flattened nets in lower case", {"gate": "xcore_g1", "drain": "xcore_d1"}, 12),
    ("M elements", {"element": "M", "model": "nfet_01v8"}, 12),
])
def test_extracted_netlist_is_broken_by_connectivity(case, options, count):
    text, names = loop_deck.break_loop(extracted(**options), 12)
    print(f"{case}: moved {len(names)} devices")
    assert len(names) == count
    found = gates(text)
    assert all(found[name] == loop_deck.GATE_NODE for name in names)
    assert found["X20"] != loop_deck.GATE_NODE and found["X22"] != loop_deck.GATE_NODE
    gate = options.get("gate", "G1").lower()
    assert f"vloop G1_LOOP {gate} dc 0 ac 1" in text


@pytest.mark.parametrize("case, text, message", [
    ("no cell", SCHEMATIC.replace("lna_core", "lna_other"), "no subcircuit lna_core"),
    ("no M1", extracted(drain="D2").replace("X20 VDDI D2", "X20 VDDI D1"), "no nfet has its gate"),
    ("only a pfet", extracted(model="sky130_fd_pr__pfet_01v8"), "no nfet has its gate"),
    ("too many devices", extracted(count=13), "more than the 12 fingers"),
    ("no gate net", extracted(gate="G2"), "no net G1"),
    ("two gate nets", extracted(gate="a/G1").replace("X21 a/G1", "X21 b/G1"), "could be G1"),
    ("name in use", SCHEMATIC.replace("XRL D1 VDDI", "XRL D1 G1_LOOP"), "already uses"),
])
def test_netlist_that_cannot_be_broken_fails(case, text, message):
    with pytest.raises(loop_deck.NetlistError, match=message) as failure:
        loop_deck.break_loop(text, 12)
    print(f"{case}: refused with: {failure.value}")


def test_deck_runs_every_source_and_injection():
    deck = loop_deck.deck_text("/kit/header.spice", "tt")
    print(f"deck of {len(deck.splitlines())} lines")
    assert deck.splitlines()[0].startswith("* ")
    assert len(re.findall(r"(?m)^ac dec 100 1000 2e\+10$", deck)) == 6
    for source, ohms in loop.SOURCES.items():
        assert f"alter rport {ohms:g}" in deck
        for injection in loop.INJECTIONS:
            assert f"write {loop.raw_name(source, injection)} " in deck
    assert "set num_threads=1" in deck
    assert f'.include "{ROOT / "spice" / "pumice_boost.spice"}"' in deck
    assert "vport port_source 0 dc 0\n" in deck


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A run folder, netlists and a stand-in ngspice whose behaviour the test sets."""
    folder, tools, schematics = tmp_path / "run", tmp_path / "bin", tmp_path / "xschem"
    for path in (folder, tools, schematics):
        path.mkdir()
    for cell in loop_deck.OTHER_CELLS:
        (schematics / f"{cell}.spice").write_text(f".subckt {cell} A\n.ends\n")
    (schematics / "lna_core.spice").write_text(SCHEMATIC)
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    (tmp_path / "header.spice").write_text(".temp 27\n")
    monkeypatch.setattr(loop_deck, "SCHEMATICS", schematics)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def run(script):
        ngspice = tools / "ngspice"
        ngspice.write_text("#!/bin/sh\n" + script)
        ngspice.chmod(0o755)
        return loop_deck.main(["--folder", str(folder), "--header", str(tmp_path / "header.spice"),
                               "--netlist", str(tmp_path / "cells.spice"), "--corner", "tt"])
    return folder, run


WRITE_ALL = "".join(f"touch {loop.raw_name(source, injection)}\n"
                    for source in loop.SOURCES for injection in loop.INJECTIONS)


@pytest.mark.parametrize("case, script, code", [
    ("clean run", WRITE_ALL, 0),
    ("ngspice fails", WRITE_ALL + "exit 1\n", 1),
    ("error in the log", WRITE_ALL + "echo 'Error: unknown subckt: x1'\n", 1),
    ("operating point by transient", WRITE_ALL + "echo 'Note: Transient op finished successfully'\n", 1),
    ("no results", "echo done\n", 1),
])
def test_simulation_failure_exits_non_zero(fake_kit, case, script, code):
    folder, run = fake_kit
    (folder / loop.raw_name("50ohm", "voltage")).write_text("stale")
    result = run(script)
    print(f"{case}: exit {result}")
    assert result == code
    assert (folder / loop_deck.DECK).is_file()
    if case == "no results":
        assert not (folder / loop.raw_name("50ohm", "voltage")).exists()
