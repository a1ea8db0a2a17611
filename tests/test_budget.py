"""Noise budget"""

import math

import pytest

from pumice import budget
from pumice.spicefiles import SpiceFileError, read_raw, read_show


def known_point(**changes):
    values = dict(
        kelvin=290.0, gm1=5e-3, gm_inverter=20e-3, gm3=8e-3, boost=complex(-3, 0), input_ohms=complex(50, 0),
        load_ohms=2000.0, output_ohms=200.0, feedback_ohms=20e3, gate_ohms=20e3, gm_sink=1e-3,
        gm_follower=5e-3, gm_follower_sink=2e-3, gm_source=10e-3, top_ohms=20.0,
        drain_gain=complex(20, 0), mixer_gain=complex(0.5, 0),
    )
    values.update(changes)
    return budget.OperatingPoint(**values)


def test_terms_of_a_known_sizing():
    print("terms at A = 3, Gm = 20 mS, R_L = 2 k, 290 K")
    terms = budget.terms(known_point(), gamma=1.0)
    assert terms["M1"] == pytest.approx(0.25)
    assert terms["inverter M2, M3"] == pytest.approx(0.5625)
    assert terms["R_OUT"] == pytest.approx(0.5625 / (20e-3 * 200 * 20e-3 * 50))
    assert terms["load R_L"] == pytest.approx(0.1)
    assert terms["sink M5"] == pytest.approx(0.05)
    assert terms["R_F and R_G"] == pytest.approx(50 / 20e3 + 4 * 200 ** 2 / (20e3 * 9 * 50))
    assert terms["follower, mixer, load"] == pytest.approx((7e-3 / 25e-6 + 1000) / (400 * 50))
    top_share = 8e-3 * 20 / (1 + 8e-3 * 20)
    assert terms["bias lines"] == pytest.approx(10e-3 * top_share ** 2 * 0.5625 / (400e-6 * 50))


def test_terms_scale_with_temperature_and_mismatch():
    print("a hot corner and a mismatched input")
    cold = budget.terms(known_point(), gamma=1.0)
    hot = budget.terms(known_point(kelvin=358.0), gamma=1.0)
    for name in cold:
        assert hot[name] == pytest.approx(cold[name] * 358 / 290)
    high = budget.terms(known_point(input_ohms=complex(100, 0)), gamma=1.0)
    assert high["load R_L"] == pytest.approx(0.1 * 9 / 4)


def test_sign_of_the_boost_does_not_matter_but_its_size_does():
    print("boost of 3 against 1")
    strong = budget.terms(known_point(boost=complex(3, 0)), gamma=1.0)
    weak = budget.terms(known_point(boost=complex(-1, 0)), gamma=1.0)
    assert strong["M1"] == pytest.approx(0.25)
    assert weak["M1"] == pytest.approx(0.5)


NOISE_RAW = """Title: * test
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
 0\t{values}
"""


def write_noise(path, entries):
    names = ["frequency"] + list(entries)
    values = [4.03e8] + list(entries.values())
    text = NOISE_RAW.format(
        count=len(names),
        variables="\n".join(f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)),
        values="\n\t".join(f"{value:.12e}" for value in values),
    )
    path.write_text(text)


def test_grouping_of_noise_contributions(tmp_path):
    print("group a made-up .noise plot")
    transfer = 100.0
    unit = math.sqrt(4 * budget.BOLTZMANN * 290 * 50 * transfer)
    entries = {
        "inoise_spectrum": 0.0,
        "onoise_spectrum": 0.0,
        "onoise_rport": unit,
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.3),
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id": unit * math.sqrt(0.25),
        "onoise.m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.2),
        "onoise.m.xdut.xcore.xm3.msky130_fd_pr__pfet_01v8": unit * math.sqrt(0.1),
        "onoise.m.xdut.xcore.xm5[3].msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.04),
        "onoise_r.xdut.xcore.xrl.rbody": unit * math.sqrt(0.08),
        "onoise_r.xdut.xcore.xrl.rbody_thermal": unit * math.sqrt(0.08),
        "onoise_rsupply": unit * math.sqrt(0.01),
    }
    total = 1 + 0.3 + 0.2 + 0.1 + 0.04 + 0.08 + 0.01
    entries["onoise_spectrum"] = unit * math.sqrt(total)
    entries["inoise_spectrum"] = entries["onoise_spectrum"] / math.sqrt(transfer)
    write_noise(tmp_path / "noise.raw", entries)

    shares, measured, kelvin = budget.grouped(read_raw(tmp_path / "noise.raw"))
    assert kelvin == pytest.approx(290)
    assert measured == pytest.approx(total)
    assert shares["M1"] == pytest.approx(0.3)
    assert shares["inverter M2, M3"] == pytest.approx(0.3)
    assert shares["sink M5"] == pytest.approx(0.04)
    assert shares["load R_L"] == pytest.approx(0.08)
    assert shares["other"] == pytest.approx(0.01)


def test_noise_without_the_port_resistor_fails(tmp_path):
    print("a plot with no port resistor")
    write_noise(tmp_path / "noise.raw", {"inoise_spectrum": 1e-9, "onoise_spectrum": 1e-8})
    with pytest.raises(SpiceFileError):
        budget.grouped(read_raw(tmp_path / "noise.raw"))


def test_garbled_and_missing_files_fail(tmp_path):
    print("missing, cut and garbled files")
    with pytest.raises(SpiceFileError):
        read_raw(tmp_path / "absent.raw")
    write_noise(tmp_path / "cut.raw", {"inoise_spectrum": 1e-9, "onoise_spectrum": 1e-8})
    text = (tmp_path / "cut.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: text.rindex("\t")])
    with pytest.raises(SpiceFileError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text(text.replace("1.000000000000e-08", "lots"))
    with pytest.raises(SpiceFileError):
        read_raw(tmp_path / "text.raw")
    (tmp_path / "show.txt").write_text(" device m.x1 m.x2\n gm 1e-3\n")
    with pytest.raises(SpiceFileError):
        read_show(tmp_path / "show.txt")


def test_show_table():
    print("read a show table of two devices")
    from pathlib import Path

    table = read_show(Path(__file__).parent / "cases" / "show_two_devices.txt")
    assert table["m.xdut.xcore.xm2.msky"]["gm"] == pytest.approx(0.0141124)
    assert table["m.xdut.xcore.xm5[0].m"]["id"] == pytest.approx(9.39282e-06)
