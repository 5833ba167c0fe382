"""Loop model known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

import bench
import loop
import noise
from bench import node_capacitance
from ladder import Admittance, Ladder
from netlist import ModelError, Section, file_params, read_coils, read_ladder, subcircuits, value

CELLS = Path(__file__).resolve().parents[1] / "cells"
L_SECTION = 1.0e-9
C_SECTION = 100e-15
COUPLING = 0.4


def lossless(sections=6, inductance=L_SECTION, capacitance=C_SECTION, termination=None):
    """Constant-k ladder with half sections at both ends, matched at the far end."""
    chain = [Section(inductance, inductance, 0.0, 1, 0.0, 0.0) for _ in range(sections)]
    nodes = [capacitance / 2] + [capacitance] * (sections - 1) + [capacitance / 2]
    if termination is None:
        termination = math.sqrt(inductance / capacitance)
    return Ladder(chain, nodes, far_conductance=1.0 / termination)


def coils_text(reverse_n=False):
    lines = [".subckt jali_coils P0 P1 P2 N0 N1 N2", ".param lcoil=1n kcoil=0.4"]
    for index in (1, 2):
        lines.append(f"LP{index} P{index - 1} pc{index} {{lcoil}}")
        lines.append(f"RP{index} pc{index} P{index} 0.001")
        if reverse_n:
            lines.append(f"LN{index} N{index - 1} nc{index} {{lcoil}}")
            lines.append(f"RN{index} nc{index} N{index} 0.001")
        else:
            lines.append(f"LN{index} N{index} nc{index} {{lcoil}}")
            lines.append(f"RN{index} nc{index} N{index - 1} 0.001")
        lines.append(f"K{index} LP{index} LN{index} {{kcoil}}")
    lines.append(".ends jali_coils")
    return "\n".join(lines)


def coil_terms(text, params=None):
    ports, lines = subcircuits(text)["JALI_COILS"]
    return read_coils(ports, lines, params)


def parse_coils(text):
    return coil_terms(text)[0]


def leads_text(*extra):
    """One section whose windings run through a lead at each end, N written far to near."""
    return "\n".join([
        ".subckt jali_coils P0 P1 N0 N1",
        ".param lcoil=1n kcoil=0.4 lshort=10p kshort=0.3",
        "LPA P0 pa {lshort}", "LP pa pc {lcoil}", "RP pc pb 1", "LPB P1 pb {2*lshort}",
        "LNA N0 na {lshort}", "LN nb nc {lcoil}", "RN nc na 1", "LNB N1 nb {2*lshort}",
        "K LP LN {kcoil}", *extra, ".ends jali_coils"])


def inductance(section, mode):
    return section.series_impedance(1.0, mode).imag


def low_delay(ladder, omega=1e7):
    return ladder.phase_lag(omega) / omega


# ladder

def test_lossless_ladder_delay_at_low_frequency():
    ladder = lossless()
    assert low_delay(ladder) == pytest.approx(6 * math.sqrt(L_SECTION * C_SECTION), rel=0.01)


def test_lossless_ladder_cuts_off_at_two_over_root_lc():
    ladder = lossless()
    cutoff = 2 / math.sqrt(L_SECTION * C_SECTION)
    assert ladder.cutoff() == pytest.approx(cutoff, rel=1e-9)
    assert abs(ladder.transfer(np.array([0.5 * cutoff]))[0]) > 0.7
    assert abs(ladder.transfer(np.array([1.5 * cutoff]))[0]) < 0.01


def test_delay_follows_section_count_not_half_or_double():
    assert low_delay(lossless(sections=3)) == pytest.approx(0.5 * low_delay(lossless(sections=6)), rel=0.01)


def test_coupling_sign_changes_delay_by_root_ratio():
    aiding = parse_coils(coils_text())
    opposing = parse_coils(coils_text(reverse_n=True))
    assert aiding[0].sense == 1 and opposing[0].sense == -1

    def matched(sections):
        inductance = sections[0].series_impedance(1.0).imag
        nodes = [C_SECTION / 2, C_SECTION, C_SECTION / 2]
        return Ladder(sections, nodes, far_conductance=math.sqrt(C_SECTION / inductance))

    ratio = low_delay(matched(aiding)) / low_delay(matched(opposing))
    assert ratio == pytest.approx(math.sqrt((1 + COUPLING) / (1 - COUPLING)), rel=0.01)


def test_common_mode_sees_the_other_coupling():
    section = parse_coils(coils_text())[0]
    assert section.series_impedance(1.0, "differential").imag == pytest.approx(1.4e-9)
    assert section.series_impedance(1.0, "common").imag == pytest.approx(0.6e-9)


# phase condition

def test_inverting_loop_closes_at_half_period_of_delay():
    ladder = lossless()
    delay = low_delay(ladder)
    frequency = loop.solve_frequency(ladder, 0.0)
    # a lossless matched ladder is nearly dispersion-free well below cutoff
    assert frequency == pytest.approx(1 / (2 * delay), rel=0.05)


def test_swapped_gate_sign_is_caught():
    ladder = lossless(inductance=2e-9, capacitance=200e-15)
    inverting = loop.solve_frequency(ladder, 5e-12, sign=-1)
    straight = loop.solve_frequency(ladder, 5e-12, sign=+1)
    assert loop.error_pct(straight, inverting) > 2


def test_error_of_factor_two_is_caught_both_ways():
    assert loop.error_pct(8e9, 4e9) == pytest.approx(100.0)
    assert loop.error_pct(2e9, 4e9) == pytest.approx(50.0)
    assert loop.error_pct(4.02e9, 4e9) == pytest.approx(0.5)


def test_error_needs_positive_frequencies():
    with pytest.raises(ModelError):
        loop.error_pct(4e9, 0.0)


def test_gate_lag_of_an_inverter():
    v_in = 1.0 + 0j
    v_out = -0.8 * np.exp(-1j * 0.1)
    assert loop.gate_lag(v_in, v_out) == pytest.approx(0.1)
    assert loop.gate_lag(v_in, -v_out) == pytest.approx(0.1 - math.pi)


def test_harmonics_round_trip():
    frequency = 4e9
    time = np.linspace(0, 5e-9, 20001)
    wave = 0.3 + 0.2 * np.cos(2 * math.pi * frequency * time - 0.5) + 0.05 * np.cos(6 * math.pi * frequency * time + 1)
    found = loop.harmonics(time, wave, frequency, 5, 1.3e-9, 8)
    assert found[0] == pytest.approx(0.3, abs=1e-4)
    assert abs(found[1]) == pytest.approx(0.2, rel=1e-3) and np.angle(found[1]) == pytest.approx(-0.5, abs=1e-3)
    assert abs(found[3]) == pytest.approx(0.05, rel=1e-3) and np.angle(found[3]) == pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(loop.synthesize(found, frequency, time) - wave)) < 1e-4


def test_harmonics_need_the_whole_window():
    time = np.linspace(0, 2e-9, 1001)
    with pytest.raises(ModelError):
        loop.harmonics(time, np.sin(time), 4e9, 3, 1e-9, 8)


# phase noise

def test_phase_noise_known_answer():
    # 1 mV over 10 mV/ps is 0.1 ps an edge; 2e-26 s2 a period at 4 GHz gives 8e-17 s
    # diffusion and 16e18 * 8e-17 / 1e12 = 1.28e-9 /Hz at 1 MHz
    assert noise.phase_noise_dbc(1e-3, 1e10, 4e9, 1e6) == pytest.approx(10 * math.log10(1.28e-9), abs=0.01)


def test_phase_noise_doubles_with_noise_and_falls_with_offset():
    base = noise.phase_noise_dbc(1e-3, 1e10, 4e9, 1e6)
    assert noise.phase_noise_dbc(2e-3, 1e10, 4e9, 1e6) - base == pytest.approx(6.02, abs=0.01)
    assert noise.phase_noise_dbc(1e-3, 1e10, 4e9, 2e6) - base == pytest.approx(-6.02, abs=0.01)


def test_phase_noise_refuses_a_zero_slew():
    with pytest.raises(ModelError):
        noise.phase_noise_dbc(1e-3, 0.0, 4e9, 1e6)


# netlists

def test_values_with_suffixes():
    assert value("1.41n") == pytest.approx(1.41e-9)
    assert value("4.78u") == pytest.approx(4.78e-6)
    assert value("2meg") == pytest.approx(2e6)
    assert value("3.39387e-15") == pytest.approx(3.39387e-15)
    assert value("{lcoil}", {"lcoil": 2e-9}) == pytest.approx(2e-9)


@pytest.mark.parametrize("text, expected", [
    ("{(1+0.4)*1.41n}", 1.974e-9),
    ("{2*coil_route*cshort}", 1.44e-15),
    ("{ 2 * coil_route * cshort }", 1.44e-15),
    ("{-2*-3}", 6.0),
    ("{1/4 - 0.5}", -0.25),
    ("{2meg/(1k+1k)}", 1e3),
    ("{4.6p - 0.36*4.6p}", 0.64 * 4.6e-12),
    ("{1e-3*2}", 2e-3),
])
def test_value_expressions(text, expected):
    assert value(text, {"coil_route": 1.5, "cshort": 0.48e-15}) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["{2**3}", "{abs(1)}", "{__import__('os')}", "{1 +}", "{(1}", "{1)}",
                                  "{1/0}", "{2 3}", "{1.41nh}", "{x.y}", "{}"])
def test_expression_outside_arithmetic_fails(text):
    with pytest.raises(ModelError):
        value(text, {"x": 1.0}, "test")


def test_unknown_name_in_expression_fails():
    with pytest.raises(ModelError, match="coil_route"):
        value("{2*coil_route*cshort}", {"cshort": 0.48e-15}, "test")


@pytest.mark.parametrize("text", ["1..4n", "abc", "", "n1"])
def test_garbled_value_fails(text):
    with pytest.raises(ModelError):
        value(text, None, "test")


def test_missing_parameter_fails():
    with pytest.raises(ModelError, match="kcoil"):
        parse_coils(coils_text().replace(".param lcoil=1n kcoil=0.4", ".param lcoil=1n"))


def test_missing_coupling_fails():
    with pytest.raises(ModelError, match="couplings"):
        parse_coils(coils_text().replace("K2 LP2 LN2 {kcoil}", ""))


def test_broken_winding_fails():
    with pytest.raises(ModelError, match="series paths"):
        parse_coils(coils_text().replace("RP1 pc1 P1 0.001", "RP1 pc1 P9 0.001"))


def test_lead_inductors_add_in_series():
    section = parse_coils(leads_text())
    assert section[0].l_p == pytest.approx(1.03e-9) and section[0].l_n == pytest.approx(1.03e-9)
    assert section[0].r_p == pytest.approx(1.0)
    assert inductance(section[0], "differential") == pytest.approx(1.03e-9 + 0.4e-9)
    assert inductance(section[0], "common") == pytest.approx(1.03e-9 - 0.4e-9)


def test_lead_couplings_subtract_and_the_main_pair_adds():
    # leads run port to coil on both sides, so differential current takes flux away
    section = parse_coils(leads_text("KA LPA LNA {kshort}", "KB LPB LNB {kshort}"))[0]
    leads = 0.3 * 10e-12 + 0.3 * 20e-12
    assert inductance(section, "differential") == pytest.approx(1.03e-9 + 0.4e-9 - leads)
    assert inductance(section, "common") == pytest.approx(1.03e-9 - 0.4e-9 + leads)


def test_coupling_outside_one_section_fails():
    with pytest.raises(ModelError, match="not on the P and N windings"):
        parse_coils(leads_text("KA LPA LPB {kshort}"))


def test_element_off_the_windings_fails():
    with pytest.raises(ModelError, match="lies on no winding"):
        parse_coils(leads_text("RX pa na 1k"))


def test_port_capacitor_is_returned_at_its_port():
    _, caps = coil_terms(leads_text("CP1 P1 0 {2*cshort}", "CN0 gnd N0 1f", "CP1b P1 0 0.5f"),
                         {"cshort": 0.48e-15})
    assert caps["P1"] == pytest.approx(0.96e-15 + 0.5e-15)
    assert caps["N0"] == pytest.approx(1e-15)
    assert caps["P0"] == 0.0 and caps["N1"] == 0.0


def test_capacitor_between_inner_nodes_fails():
    with pytest.raises(ModelError, match="capacitor"):
        parse_coils(leads_text("CX pa pc 1f"))


def test_capacitor_between_ports_fails():
    with pytest.raises(ModelError, match="capacitor"):
        parse_coils(leads_text("CX P1 N1 1f"))


def test_global_parameter_scales_the_leads():
    text = leads_text("CP0 P0 0 {2*coil_route*cshort}").replace("{lshort}", "{coil_route*lshort}")
    sections, caps = coil_terms(text, {"coil_route": 2.0, "cshort": 0.48e-15})
    assert sections[0].l_p == pytest.approx(1e-9 + 20e-12 + 20e-12)
    assert caps["P0"] == pytest.approx(1.92e-15)


def test_subcircuit_parameter_overrides_the_global_one():
    sections = coil_terms(leads_text(), {"lcoil": 5e-9, "lshort": 1e-9})[0]
    assert sections[0].l_p == pytest.approx(1.03e-9)


def test_file_parameters_outside_subcircuits_in_order(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".param coil_route=3 scale={2*coil_route}\n"
                     ".subckt other A\n.param coil_route=7\n.ends other\n"
                     ".param odd=agauss(0,1,3)\n")
    second.write_text("* scale\n.param coil_route = 1\n")
    params = file_params([first, second])
    assert params["coil_route"] == 1.0
    assert params["scale"] == 6.0
    # a global that cannot be read fails only where it is used
    with pytest.raises(ModelError, match="odd"):
        value("{odd}", params, "test")


def test_real_coils_at_their_route_scale():
    params = file_params([CELLS / "jali_coils.spice", CELLS / "jali_coils_scale.spice"])
    assert params["coil_route"] == 1.0
    sections, caps = coil_terms((CELLS / "jali_coils.spice").read_text(), params)
    assert len(sections) == 6
    # per side: the coil pair with k = 0.4, and each lead end less its coupling
    short, long = 4.6e-12 * (1 - 0.36), 63e-12 * (1 - 0.46)
    assert inductance(sections[0], "differential") == pytest.approx((1 + 0.4) * 1.41e-9 + 2 * short)
    assert inductance(sections[0], "common") == pytest.approx((1 - 0.4) * 1.41e-9 + 2 * 4.6e-12 * (1 + 0.36))
    assert inductance(sections[2], "differential") == pytest.approx((1 + 0.4) * 1.41e-9 + short + long)
    assert caps["P3"] == pytest.approx(6.8e-15) and caps["N0"] == pytest.approx(0.48e-15)


def test_node_capacitance_adds_the_port_capacitors():
    sections = [Section(1e-9, 1e-9, 0.4e-9, 1, 0.0, 0.0)]
    mim = {"P0": [(1, 1)], "N0": [(1, 1)], "P1": [], "N1": []}
    wiring = {"P0": 1e-15, "N0": 3e-15, "P1": 0.0, "N1": 0.0}
    coil_caps = {"P0": 2e-15, "N0": 0.0, "P1": 1e-15, "N1": 3e-15}
    values = node_capacitance(sections, mim, wiring, {"P1": 4e-15}, coil_caps, {(1, 1): 100e-15})
    assert values == pytest.approx([103e-15, 4e-15])


def test_ladder_capacitors_and_wiring():
    text = "\n".join([
        ".subckt jali_ladder P0 P1 N0 N1 VCC GND",
        "X0 P1 GND cap_cmim l=11.27u w=11.27u",
        "X1 N1 GND cap_cmim l=11.27u w=11.27u",
        "X2 GND GND cap_cmim l=4.78u w=4.78u",
        "X3 P1 VCC GND rppd l=1.27u w=4u b=0",
        "Cw0 GND P1 3f",
        "Cw1 P1 N1 1f",
        "Cw2 P0 P1 0.5f",
        ".ends jali_ladder"])
    ports, lines = subcircuits(text)["JALI_LADDER"]
    mim, wiring, terminations, bank = read_ladder(ports, lines)
    assert mim["P1"] == [(pytest.approx(11.27e-6), pytest.approx(11.27e-6))]
    assert mim["P0"] == []
    assert wiring["P1"] == pytest.approx(3e-15 + 2e-15 + 0.5e-15)
    assert wiring["N1"] == pytest.approx(2e-15)
    assert terminations == {"P1": (pytest.approx(4e-6), pytest.approx(1.27e-6))}


def test_ladder_capacitor_without_size_fails():
    text = ".subckt jali_ladder P0 N0 VCC GND\nX0 P0 GND cap_cmim l=11.27u\n.ends"
    ports, lines = subcircuits(text)["JALI_LADDER"]
    with pytest.raises(ModelError, match="without w and l"):
        read_ladder(ports, lines)


def test_unknown_device_in_ladder_fails():
    text = ".subckt jali_ladder P0 N0 VCC GND\nX0 P0 GND npn13G2 Nx=1\n.ends"
    ports, lines = subcircuits(text)["JALI_LADDER"]
    with pytest.raises(ModelError):
        read_ladder(ports, lines)


# trim bank

def bank_text(*extra):
    """One inner node a side with a MIM, and one trim branch a side on bit 3.

    The N branch is written as an extraction writes it: source and drain swapped, the
    switch in two fingers and wiring on its plate.
    """
    return "\n".join([
        ".subckt jali_ladder P0 P1 P2 N0 N1 N2 VCC GND TRIM0 TRIM3",
        "XCP1 P1 GND cap_cmim w=8.84u l=8.84u",
        "XCN1 N1 GND cap_cmim w=8.84u l=8.84u",
        "XTP1 P1 bp1 cap_cmim w=2.01u l=2.01u",
        "XSP1 bp1 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2",
        "X7 N1 a_12_40# cap_cmim w=2.01u l=2.01u",
        "X8 GND TRIM3 a_12_40# GND sg13_hv_nmos w=2u l=0.45u pre_layout=0",
        "X9 a_12_40# TRIM3 GND GND sg13_hv_nmos w=2u l=0.45u pre_layout=0",
        "C3 a_12_40# GND 0.3f",
        "C4 N1 GND 2f",
        *extra,
        ".ends jali_ladder"])


def read_bank_text(text):
    return read_ladder(*subcircuits(text)["JALI_LADDER"])


def test_bank_branch_is_read_by_structure():
    mim, wiring, _, bank = read_bank_text(bank_text())
    assert mim["P1"] == [(pytest.approx(8.84e-6), pytest.approx(8.84e-6))]
    assert mim["N1"] == [(pytest.approx(8.84e-6), pytest.approx(8.84e-6))]
    assert wiring["N1"] == pytest.approx(2e-15)
    found = {branch.node: branch for branch in bank}
    assert sorted(found) == ["N1", "P1"]
    assert found["P1"].bit == 3 and found["N1"].bit == 3
    assert found["P1"].plate == "BP1" and found["N1"].plate == "A_12_40#"
    assert len(found["P1"].lines) == 2 and len(found["N1"].lines) == 4
    assert found["N1"].devices("B_", "line", "plate", "gate") == [
        "XB_7 line plate cap_cmim w=2.01u l=2.01u",
        "XB_8 0 gate plate 0 sg13_hv_nmos w=2u l=0.45u pre_layout=0",
        "XB_9 plate gate 0 0 sg13_hv_nmos w=2u l=0.45u pre_layout=0",
        "CB_3 plate 0 0.3f"]


def test_equal_branches_share_a_key():
    text = bank_text().replace("XTP1 P1 bp1", "XTP1 P1 bp9").replace("XSP1 bp1", "XSP1 bp9")
    text = text.replace(".ends", "XTP2 P2 bp2 cap_cmim w=2.01u l=2.01u\n"
                                 "XSP2 bp2 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2\n.ends")
    bank = {branch.node: branch for branch in read_bank_text(text)[3]}
    assert bank["P1"].key() == bank["P2"].key()
    assert bank["P1"].key() != bank["N1"].key()


@pytest.mark.parametrize("extra, message", [
    (("XTP2 P2 bp2 cap_cmim w=2u l=2u",), "no switch"),
    (("XTP2 P2 bp2 cap_cmim w=2u l=2u", "XSP2 bp2 VCC GND GND sg13_hv_nmos w=2u l=0.45u"), "no part"),
    (("XTP2 P2 bp2 cap_cmim w=2u l=2u", "XSP2 bp2 TRIM3 GND GND sg13_hv_nmos w=2u l=0.45u",
      "XSQ2 bp2 TRIM0 GND GND sg13_hv_nmos w=2u l=0.45u"), "bits"),
    (("XTP2 P2 bp1 cap_cmim w=2u l=2u",), "hangs from"),
    (("XR bp1 P2 GND rppd w=1u l=1u",), "no part"),
])
def test_bank_branch_out_of_shape_fails(extra, message):
    with pytest.raises(ModelError, match=message):
        read_bank_text(bank_text(*extra))


def test_admittance_table_holds_a_capacitor():
    omega = 2 * math.pi * np.array([1e8, 1e9, 1e10])
    table = Admittance.from_admittance(omega, 1j * omega * 50e-15)
    probe = 2 * math.pi * np.array([5e7, 3e9, 2e11])
    assert table(probe) == pytest.approx(1j * probe * 50e-15)
    assert (table + table.scaled(0.5))(probe) == pytest.approx(1j * probe * 75e-15)


def test_admittance_table_holds_an_rc_branch_between_its_points():
    # 46 fF through 57 ohm: Y/(j w) = C (1 - j w R C) / (1 + (w R C)^2)
    def branch(omega):
        return 1j * omega * 46e-15 / (1 + 1j * omega * 57 * 46e-15)
    grid = 2 * math.pi * np.logspace(7, 11, 41)
    probe = 2 * math.pi * np.array([4.3e9, 4.7e9])
    assert Admittance.from_admittance(grid, branch(grid))(probe) == pytest.approx(branch(probe), rel=1e-3)


def test_shunt_admittance_enters_the_ladder_as_a_capacitor_would():
    grid = 2 * math.pi * np.logspace(6, 11, 51)
    omega = 2 * math.pi * np.array([1e9, 3e9, 5e9])
    reference = lossless()
    shunts = [None] * 7
    shunts[3] = Admittance.from_admittance(grid, 1j * grid * 40e-15)
    nodes = list(reference.capacitance)
    nodes[3] -= 40e-15
    split = Ladder(reference.sections, nodes, far_conductance=reference.far_conductance, admittance=shunts)
    assert split.transfer(omega) == pytest.approx(reference.transfer(omega), rel=1e-9)
    assert split.input_admittance(omega) == pytest.approx(reference.input_admittance(omega), rel=1e-9)


def test_shunt_conductance_divides_with_the_series_resistance():
    # one section of 10 ohm into 100 ohm at the far node, with 1 mS more beside it
    grid = np.array([1e3, 1e6, 1e9, 1e12])
    section = Section(1e-12, 1e-12, 0.0, 1, 10.0, 10.0)
    shunts = [None, Admittance.from_admittance(grid, np.full(grid.shape, 1e-3 + 0j))]
    ladder = Ladder([section], [0.0, 0.0], far_conductance=0.01, admittance=shunts)
    assert ladder.transfer(np.array([1e3]))[0] == pytest.approx(1 / (1 + 10 * 0.011), rel=1e-6)


def test_ladder_refuses_a_shunt_list_of_the_wrong_length():
    with pytest.raises(ModelError, match="shunt admittances"):
        Ladder(lossless().sections, lossless().capacitance, admittance=[None] * 3)


def test_bank_shunts_follow_the_code():
    _, _, _, bank = read_bank_text(bank_text())
    grid = 2 * math.pi * np.array([1e8, 1e11])
    values = {branch.key(): {"on": Admittance(grid, np.full(2, 6e-15 + 0j)),
                             "off": Admittance(grid, np.full(2, 1.5e-15 + 0j))} for branch in bank}
    omega = np.array([1e10])
    on = bench.bank_shunts(bank, values, 0b1000, 3)
    off = bench.bank_shunts(bank, values, 0b0111, 3)
    assert on[0] is None and on[2] is None
    assert on[1](omega) / (1j * omega) == pytest.approx(6e-15)
    assert off[1](omega) / (1j * omega) == pytest.approx(1.5e-15)


# trim steps

def test_trim_steps_of_a_falling_table():
    table = 4e9 * 0.999 ** np.arange(128)
    step, monotonic = loop.trim_steps(table)
    assert step == pytest.approx(0.1) and monotonic == 1


def test_trim_steps_catch_a_carry_that_rises():
    table = 4e9 * 0.999 ** np.arange(128)
    table[64:] *= 1.004
    step, monotonic = loop.trim_steps(table)
    assert step == pytest.approx((1.004 * 0.999 - 1) * 100) and monotonic == 0


def test_trim_steps_catch_a_flat_step():
    assert loop.trim_steps([4.0e9, 3.99e9, 3.99e9, 3.98e9])[1] == 0


# near end

def test_source_admittance_from_two_loads():
    source, line_a, line_b = 0.011 + 0.002j, 0.0098 - 0.0013j, 0.0093 + 0.0005j
    ratio = (source + line_a) / (source + line_b)
    assert loop.source_admittance(line_a, line_b, ratio) == pytest.approx(source)


def test_current_delay_keeps_the_solution_of_its_own_ladder():
    ladder = lossless(inductance=2e-9, capacitance=200e-15)
    ladder.far_conductance = 1 / 80.0
    source = lambda omega: 0.011 + 1j * omega * 20e-15
    frequency = loop.solve_frequency(ladder, 5e-12)
    delay = loop.current_delay(ladder, source, frequency, 5e-12)
    assert delay != pytest.approx(5e-12, abs=1e-13)
    assert loop.solve_frequency(ladder, delay, source=source) == pytest.approx(frequency, abs=10)


def test_matched_source_adds_no_lag():
    ladder = lossless()
    omega = 2 * math.pi * 1e8
    source = lambda w: 1 / math.sqrt(L_SECTION / C_SECTION)
    assert loop.near_lag(ladder, source, omega) == pytest.approx(0.0, abs=2e-3)
    assert loop.near_lag(ladder, None, omega) == 0.0


# loop runs

def test_loop_deck_stops_early_at_the_code(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = bench.loop_deck({"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": "header.spice"}, "loop_code0", 0)
    assert "\ntran 1p 24.5n 0 2p\n" in deck
    assert "\nwrdata loop_code0.dat " in deck and "loop.dat" not in deck
    control = deck.split("\n.control\n", 1)[1].splitlines()
    assert control[:2] == ["alterparam trim_code=0", "reset"]
    assert "option klu" in control[2:]


def test_window_frequency_of_a_steady_wave(tmp_path):
    time = np.arange(0, 24.5e-9, 2e-12)
    wave = 0.2 * np.sin(2 * math.pi * 4.1e9 * time)
    path = tmp_path / "loop.dat"
    rows = "\n".join(f"{t:.6e} {w:.6e} {-w:.6e}" for t, w in zip(time, wave))
    path.write_text("time v(outp) v(outn)\n" + rows + "\n")
    assert bench.window_frequency(path, 14e-9, 24e-9) == pytest.approx(4.1e9, rel=1e-5)
    path.write_text("time v(outp) v(outn)\n" + rows.replace("e-01", "e-02") + "\n")
    with pytest.raises(ModelError, match="not steady"):
        bench.window_frequency(path, 14e-9, 24e-9)


# settling

def test_settled_limit_of_a_geometric_sequence():
    solved = [4.0e9 + 8e6 * (1 - 0.5 ** k) for k in range(4)]
    assert loop.settled_limit(solved) == pytest.approx(4.008e9, abs=1.0)


def test_settled_limit_keeps_the_last_value_where_the_sequence_does_not_settle_steadily():
    assert loop.settled_limit([4.0e9, 4.001e9]) == 4.001e9
    assert loop.settled_limit([4.0e9, 4.001e9, 4.0005e9]) == 4.0005e9
    assert loop.settled_limit([4.0e9, 4.001e9, 4.0019e9]) == 4.0019e9
