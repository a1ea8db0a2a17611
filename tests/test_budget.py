"""Noise budget"""

import math
from pathlib import Path

import pytest

from pumice import budget, budget_deck
from pumice.core import find_groups, simulated_name
from pumice.netlist import NetlistError, cell_devices
from pumice.spicefiles import SpiceFileError, read_raw, read_show, read_show_rows

CASES = Path(__file__).parent / "cases"


def flat_core():
    return (CASES / "lna_core_flat.spice").read_text()


def test_groups_by_connectivity_in_a_flat_netlist():
    print("find the core's groups in a netlist with layout names")
    groups = find_groups(flat_core())
    names = {group: sorted(device.name for device in devices) for group, devices in groups.items()}
    assert names["M1"] == ["X0", "X1"]
    assert names["M2"] == ["X2"]
    assert names["M3"] == ["X3"]
    assert names["M4"] == ["X19", "X4", "X5"]
    assert names["M5"] == ["X18", "X20", "X6"]
    assert names["M6"] == ["X7"]
    assert names["M7"] == ["X21", "X8"]
    assert names["R_L"] == ["X9"]
    assert names["R_F"] == ["X10"]
    assert names["R_G"] == ["X11"]
    assert names["R_OUT"] == ["X12"]
    assert names["precharge"] == ["X13", "X14"]
    assert names["C_TOP"] == ["X15"]
    assert names["C_C"] == ["X16"]


def test_a_missing_device_fails():
    print("drop the follower and the output resistor")
    text = flat_core()
    without_follower = "\n".join(line for line in text.splitlines() if not line.startswith("X7 "))
    with pytest.raises(NetlistError, match="M6"):
        find_groups(without_follower)
    without_rout = "\n".join(line for line in text.splitlines() if not line.startswith("X12 "))
    with pytest.raises(NetlistError, match="no net XR"):
        find_groups(without_rout)


def test_replicas_stand_for_identical_lines():
    print("one replica for each distinct line of a group")
    found = budget_deck.replicas(flat_core())
    by_group = {}
    for replica in found:
        by_group.setdefault(replica.group, []).append(replica)
    assert [replica.count for replica in by_group["M5"]] == [2, 1]
    assert [replica.count for replica in by_group["M4"]] == [2, 1]
    assert len(by_group["M1"]) == 2
    assert "precharge" not in by_group and "C_TOP" not in by_group
    line = budget_deck.replica_line(by_group["M3"][0])
    assert line.split()[:6] == [by_group["M3"][0].name, f"bd{by_group['M3'][0].index}",
                                f"bg{by_group['M3'][0].index}", "0", f"bb{by_group['M3'][0].index}",
                                "sky130_fd_pr__pfet_01v8"]
    resistor = budget_deck.replica_line(by_group["R_L"][0])
    assert resistor.split()[1:5] == [f"bd{by_group['R_L'][0].index}", "0", f"bb{by_group['R_L'][0].index}",
                                     "sky130_fd_pr__res_high_po"]


def cut_core():
    """A core whose M5 units are named long enough for show to cut them to one prefix."""
    return flat_core().replace("X6 RFIN", "xm5_unit_a RFIN").replace("X18 RFIN", "xm5_unit_b RFIN") \
        .replace("X0 D1", "xm1 D1").replace("X3 XOUT", "xm3 XOUT")


def test_bias_from_cut_show_rows():
    print("bias of replicas from show rows with cut names, pfet sign turned")
    text = cut_core()
    rows = read_show_rows(CASES / "show_cut_names.txt")
    assert [name for name, _ in rows].count("m.xdut.xcore.xm5_unit") == 2
    _, _, devices = cell_devices(text, "lna_core")
    found = {replica.device.name: replica for replica in budget_deck.replicas(text)}
    assert budget_deck.bias_of(found["xm5_unit_a"], rows, devices) == pytest.approx((0.9977, 0.4799, -0.0282))
    assert budget_deck.bias_of(found["xm3"], rows, devices) == pytest.approx((-0.76311, -0.762229, 0.000880809))


def test_cut_rows_of_devices_on_other_nets_fail():
    print("a cut name shared by devices on different nets")
    text = cut_core().replace("X8 RFOUT", "xm5_unit_c RFOUT")
    rows = read_show_rows(CASES / "show_cut_names.txt")
    _, _, devices = cell_devices(text, "lna_core")
    found = {replica.device.name: replica for replica in budget_deck.replicas(text)}
    with pytest.raises(SpiceFileError, match="too short"):
        budget_deck.bias_of(found["xm5_unit_a"], rows, devices)
    with pytest.raises(SpiceFileError, match="no show row"):
        budget_deck.bias_of(found["X7"], rows, devices)


def test_circuit_currents_through_cut_names():
    print("sum the drain currents of a group whose rows share a cut name")
    text = cut_core()
    groups = find_groups(text)
    _, _, devices = cell_devices(text, "lna_core")
    rows = [row for row in read_show_rows(CASES / "show_cut_names.txt") if "xm3" not in row[0]]
    rows += [(simulated_name(device)[:21], {"id": 1e-4}) for device in devices
             if device.kind in ("nfet", "pfet") and device.name not in ("xm5_unit_a", "xm5_unit_b", "xm1")]
    currents = budget.circuit_currents(rows, devices, groups)
    assert currents["M5"] == pytest.approx(9.48e-6 + 9.52e-6 + 1e-4)
    assert currents["M4"] == pytest.approx(3e-4)
    with pytest.raises(SpiceFileError, match="rows for the 3 devices of M5"):
        budget.circuit_currents(rows[1:], devices, groups)


def test_gate_resistance_of_the_drawn_geometry():
    print("gate resistance of 37 fingers of 4 um with a contact on each end, as one device and as 37")
    one = cell_devices(".subckt lna_core a b c d\nX1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 W=148 L=0.15 nf=37\n.ends\n",
                       "lna_core")[2]
    expected = (48.2 * 4 / (12 * 0.15) + (152 + 9.3) / 2) / 37
    assert budget.gate_resistance(one) == pytest.approx(expected)
    lines = "".join(f"X{index} D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1\n" for index in range(37))
    split = cell_devices(f".subckt lna_core a b c d\n{lines}.ends\n", "lna_core")[2]
    assert budget.gate_resistance(split) == pytest.approx(expected)
    copies = cell_devices(".subckt lna_core a b c d\nX1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=37\n"
                          ".ends\n", "lna_core")[2]
    assert budget.gate_resistance(copies) == pytest.approx(expected)
    unsized = cell_devices(".subckt lna_core a b c d\nX1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 L=0.15\n.ends\n",
                           "lna_core")[2]
    with pytest.raises(NetlistError):
        budget.gate_resistance(unsized)


def test_gamma_and_resistor_factor():
    print("channel noise factor from a density, and a resistor's share of 4kT/R")
    kelvin = 300.0
    device = budget.DeviceNoise(1, 4 * budget.BOLTZMANN * kelvin * 1.4 * 5e-3, 5e-3, 5e-4, 3e-4, 3e-4, kelvin)
    assert device.gamma == pytest.approx(1.4)
    resistor = budget.ResistorNoise(4 * budget.BOLTZMANN * kelvin / 1000, 1000.0, kelvin)
    assert resistor.factor == pytest.approx(1.0)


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


def write_show(path, kind, rows):
    """A show table of one device per block."""
    text = ""
    for name, values in rows.items():
        text += f" {kind}: made up\n     device {name}\n"
        text += "".join(f" {key:>10} {value}\n" for key, value in values.items()) + "\n"
    path.write_text(text)


def test_replica_noise_of_a_run_folder(tmp_path):
    print("densities, gm and gamma of replicas from made-up run files")
    kelvin = 300.0
    four_kt = 4 * budget.BOLTZMANN * kelvin
    (tmp_path / "budget_replicas.txt").write_text("xbudget0 M5 X6 31\nxbudget1 R_L X9 1\n")
    write_show(tmp_path / "budget_replica_devices.txt", "BSIM4",
               {"m.xbudget0.msky130_fd": {"id": 1e-5, "gm": 4e-5, "gmbs": 1e-5, "gds": 1e-6}})
    write_show(tmp_path / "budget_replica_resistors.txt", "Resistor",
               {"r.xbudget1.rbody": {"resistance": 1000.0}, "r.xbudget1.rhead": {"resistance": 250.0}})
    write_show(tmp_path / "budget_resistors.txt", "Resistor",
               {"r.xdut.xcore.x9.rbody": {"resistance": 1000.0}, "r.xdut.xcore.x9.rhead": {"resistance": 250.0}})
    write_noise(tmp_path / "budget_replicas.raw", {
        "inoise_spectrum": 1.0,
        "onoise_spectrum": 1.0,
        "onoise.m.xbudget0.msky130_fd_pr__nfet_01v8": math.sqrt(2.1 * four_kt * 4e-5),
        "onoise.m.xbudget0.msky130_fd_pr__nfet_01v8.id": math.sqrt(2.0 * four_kt * 4e-5),
        "onoise_r.xbudget1.rbody": math.sqrt(four_kt / 1250 * 0.8),
        "onoise_r.xbudget1.rbody_thermal": math.sqrt(four_kt / 1250 * 0.8),
        "onoise_r.xbudget1.rhead": math.sqrt(four_kt / 1250 * 0.2),
    })
    groups = find_groups(flat_core())
    transistors, resistors = budget.replica_noise(tmp_path, groups, kelvin)
    assert transistors["M5"].count == 31
    assert transistors["M5"].gm == pytest.approx(31 * 4e-5)
    assert transistors["M5"].gamma == pytest.approx(2.1)
    assert resistors["R_L"].ohms == pytest.approx(1250)
    assert resistors["R_L"].factor == pytest.approx(1.0)

    # a replica without its noise
    (tmp_path / "budget_replicas.txt").write_text("xbudget0 M5 X6 31\nxbudget2 M6 X7 1\n")
    with pytest.raises(SpiceFileError, match="no noise of xbudget2"):
        budget.replica_noise(tmp_path, groups, kelvin)
    (tmp_path / "budget_replicas.txt").write_text("xbudget0 M5 X6 many\n")
    with pytest.raises(SpiceFileError, match="unreadable line 1"):
        budget.replica_noise(tmp_path, groups, kelvin)


def test_grouping_of_noise_contributions(tmp_path):
    print("group a made-up .noise plot by connectivity")
    transfer = 100.0
    unit = math.sqrt(4 * budget.BOLTZMANN * 290 * 50 * transfer)
    entries = {
        "inoise_spectrum": 0.0,
        "onoise_spectrum": 0.0,
        "onoise_rport": unit,
        "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.2),
        "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8.id": unit * math.sqrt(0.15),
        "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.1),
        "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.2),
        "onoise.m.xdut.xcore.x3.msky130_fd_pr__pfet_01v8": unit * math.sqrt(0.1),
        "onoise.m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.04),
        "onoise_r.xdut.xcore.x9.rbody": unit * math.sqrt(0.08),
        "onoise_r.xdut.xcore.x9.rbody_thermal": unit * math.sqrt(0.08),
        "onoise.m.xswitch1.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.02),
        "onoise.m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8": unit * math.sqrt(0.03),
        "onoise_rsupply": unit * math.sqrt(0.01),
    }
    total = 1 + 0.2 + 0.1 + 0.2 + 0.1 + 0.04 + 0.08 + 0.02 + 0.03 + 0.01
    entries["onoise_spectrum"] = unit * math.sqrt(total)
    entries["inoise_spectrum"] = entries["onoise_spectrum"] / math.sqrt(transfer)
    write_noise(tmp_path / "noise.raw", entries)

    term_of = budget.classifier(find_groups(flat_core()))
    shares, measured, kelvin = budget.grouped(read_raw(tmp_path / "noise.raw"), term_of)
    assert kelvin == pytest.approx(290)
    assert measured == pytest.approx(total)
    assert shares["M1"] == pytest.approx(0.3)
    assert shares["inverter M2, M3"] == pytest.approx(0.3)
    assert shares["sink M5"] == pytest.approx(0.04)
    assert shares["load R_L"] == pytest.approx(0.08)
    assert shares["follower, mixer, load"] == pytest.approx(0.02)
    assert shares["bias lines"] == pytest.approx(0.03)
    assert shares["other"] == pytest.approx(0.01)


def known_point(**changes):
    kelvin = 290.0
    four_kt = 4 * budget.BOLTZMANN * kelvin

    def device(gm, gamma, gmbs=0.0, gds=0.0):
        return budget.DeviceNoise(1, four_kt * gamma * gm, gm, gmbs, gds, 1e-4, kelvin)

    def resistor(ohms):
        return budget.ResistorNoise(four_kt / ohms, ohms, kelvin)

    values = dict(
        kelvin=kelvin,
        devices={"M1": device(5e-3, 1.0), "M2": device(12e-3, 1.0), "M3": device(8e-3, 1.0),
                 "M4": device(10e-3, 1.0), "M5": device(1e-3, 2.0), "M6": device(5e-3, 1.0),
                 "M7": device(2e-3, 1.0)},
        resistors={"R_L": resistor(2000.0), "R_F": resistor(20e3), "R_G": resistor(20e3), "R_OUT": resistor(200.0)},
        gate_ohms={"M1": 2.0, "M2": 1.0, "M3": 1.0, "M6": 3.0},
        top_farads=20e-12,
        coupling_farads=5e-12,
        boost=complex(3, 0),
        inverter_gain=complex(-3, 0),
        coupling_gain=complex(1, 0),
        rfin_gain=complex(0.5, 0),
        drain_gain=complex(0.5 * 20e-3 * 2000, 0),
        follower_gain=complex(5e-3 * 200 * 1050 / 1250, 0),
        mixer_gain=complex(1000 / 1050, 0),
        switch_siemens=1 / 50,
    )
    values.update(changes)
    return budget.OperatingPoint(**values)


def test_terms_of_a_matched_ideal_stage():
    print("terms at A = 3, gm1 = 5 mS into a matched 50 ohm source, no gds")
    terms = budget.terms(known_point())

    # a matched common-gate stage: F - 1 = gamma / (1 + A) for M1 and R_s / R_L (1 + 1)^2 for the load
    assert terms["M1"] == pytest.approx(0.25)
    assert terms["load R_L"] == pytest.approx(4 * 50 / 2000)
    assert terms["sink M5"] == pytest.approx(2.0 * 1e-3 * 50)

    # the inverter: gamma (A / (1 + A))^2 / (Gm R_s) with Gm = 20 mS
    assert terms["inverter M2, M3"] == pytest.approx(0.75 ** 2 / (20e-3 * 50))
    assert terms["R_OUT"] == pytest.approx(0.75 ** 2 / (20e-3 * 50) / (20e-3 * 200))

    # gate resistance as a gate voltage: R_g gm1^2 / (Gm^2 R_s) for M1, and R_g / (|v(d1)|^2 R_s) for M6
    per_gate_volt = 5e-3 ** 2 / (20e-3 ** 2 * 50)
    per_xout_current = 150 ** 2 * per_gate_volt
    expected = 2.0 * per_gate_volt + (12e-3 ** 2 + 8e-3 ** 2) * per_xout_current + 3.0 / (20 ** 2 * 50)
    assert terms[budget.GATE_TERM] == pytest.approx(expected)


def test_follower_mixer_and_load_as_a_series_loop():
    print("follower gm6 = 5 mS behind Z_F = 200 ohm, into 50 ohm of switches and R_BB = 1 kohm")
    terms = budget.terms(known_point())

    # loop currents: a gate voltage drives gm6 Z_F round Z_F + R_sw + R_BB, a series noise drives itself
    zf, switches, baseband = 200.0, 50.0, 1000.0
    loop = zf + switches + baseband
    signal = 5e-3 * zf * baseband / loop
    from_switches = baseband / loop
    from_baseband = (zf + switches) / loop
    gate_volts2 = ((5e-3 + 2e-3) / 5e-3 ** 2 + switches * (from_switches / signal) ** 2
                   + baseband * (from_baseband / signal) ** 2)
    assert terms["follower, mixer, load"] == pytest.approx(gate_volts2 / (20 ** 2 * 50))


def test_switch_conductance_from_the_show_rows():
    print("two switches of 14 mS beside a core device; then none, no gds and no conduction")
    core = ("m.xdut.xcore.xm6.msky", {"gds": 1e-4})
    rows = [("m.xswitch1.msky130_fd", {"gds": 0.014}), ("m.xswitch2.msky130_fd", {"gds": 0.014}), core]
    assert budget.switch_conductance(rows) == pytest.approx(0.028)
    for bad in ([core], [("m.xswitch1.msky130_fd", {"id": 0.0})], [("m.xswitch1.msky130_fd", {"gds": 0.0})]):
        with pytest.raises(SpiceFileError):
            budget.switch_conductance(bad)


def test_terms_scale_with_the_devices_own_noise():
    print("double every density")
    base = budget.terms(known_point())
    point = known_point()
    for entry in list(point.devices.values()) + list(point.resistors.values()):
        entry.density *= 2
    doubled = budget.terms(point)
    for name in ("M1", "inverter M2, M3", "R_OUT", "load R_L", "sink M5", "bias lines"):
        assert doubled[name] == pytest.approx(2 * base[name])
    assert doubled[budget.GATE_TERM] == pytest.approx(base[budget.GATE_TERM])


def test_checks_flag_misses():
    print("a term 30% off, a total 0.5 dB off and too much gate resistance")
    terms = {name: 0.1 for name, _ in budget.TERMS}
    terms[budget.GATE_TERM] = 0.001
    shares = dict(terms)
    shares["other"] = 0.0
    total = 1 + sum(shares[name] for name, _ in budget.TERMS)
    misses, _, gate_db = budget.checks(terms, shares, total)
    assert misses == [] and gate_db < 0.05
    terms["M1"] = 0.13
    terms[budget.GATE_TERM] = 0.1
    misses, _, _ = budget.checks(terms, shares, total)
    assert any(miss.startswith("M1:") and key == "budget_m1" for key, miss in misses)
    assert any(miss.startswith(budget.GATE_TERM) for _, miss in misses)
    terms = {name: 0.2 for name in terms}
    misses, _, _ = budget.checks(terms, shares, total)
    assert any(miss.startswith("total") for _, miss in misses)


def test_noise_without_the_port_resistor_fails(tmp_path):
    print("a plot with no port resistor")
    write_noise(tmp_path / "noise.raw", {"inoise_spectrum": 1e-9, "onoise_spectrum": 1e-8})
    with pytest.raises(SpiceFileError):
        budget.grouped(read_raw(tmp_path / "noise.raw"), lambda path: "other")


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
    (tmp_path / "unreadable.txt").write_text(" device m.x1 m.x2\n gm 1e-3 lots\n")
    with pytest.raises(SpiceFileError, match="unreadable gm"):
        read_show_rows(tmp_path / "unreadable.txt")
    with pytest.raises(SpiceFileError):
        read_show_rows(tmp_path / "absent.txt")


def test_show_table():
    print("read a show table of two devices, and one whose names show cut alike")
    table = read_show(CASES / "show_two_devices.txt")
    assert table["m.xdut.xcore.xm2.msky"]["gm"] == pytest.approx(0.0141124)
    assert table["m.xdut.xcore.xm5[0].m"]["id"] == pytest.approx(9.39282e-06)
    with pytest.raises(SpiceFileError, match="two devices"):
        read_show(CASES / "show_cut_names.txt")


def test_listed_misses_read_from_pending(tmp_path):
    print("reading the budget keys of a pending list")
    pending = tmp_path / "pending"
    pending.write_text("pumice_boost:spec:gain  a row\nbudget_follower_mixer_load_ff_hot  reads 0.68 of .noise\nmodel  not built\n")
    assert budget.listed_misses(pending) == {"budget_follower_mixer_load_ff_hot"}
    assert budget.miss_key("follower, mixer, load") == "budget_follower_mixer_load"


def test_missing_pending_list_fails(tmp_path):
    print("a pending list that is missing must fail")
    with pytest.raises(OSError):
        budget.listed_misses(tmp_path / "absent")
