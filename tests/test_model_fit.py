# ----------------------------------------------------------------------------
# test_model_fit.py   fit of the channel model from block runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import model_fit as fit
from measure.waveform import MeasurementError

UT_70C = fit.thermal_voltage(70.0)


# ----------------------------------------------------------------------------
# Leakage offset
# ----------------------------------------------------------------------------
# fast_hot cutoffs of codes 8 to 10 on the first schematic run, and the
# offset fitted to them there
FAST_HOT_CODES_HZ = (6.22, 9.71, 14.45)
FAST_HOT_OFFSET_HZ = 3.56


def test_offset_of_fast_hot_codes():
    assert fit.offset_from_codes(*FAST_HOT_CODES_HZ) == pytest.approx(FAST_HOT_OFFSET_HZ, abs=0.05)


def test_offset_formula_counts_summing_node_whole_and_middle_half():
    cf = 200e-15
    per_amp = 1 / (UT_70C * 2 * np.pi * cf)
    i_a = 0.1e-12
    i_m = 0.05e-12
    assert fit.leakage_offset_hz(i_a, i_m, UT_70C, cf) == pytest.approx((i_a + i_m / 2) * per_amp)
    assert fit.leakage_offset_hz(i_a, 0.0, UT_70C, cf) == pytest.approx(i_a * per_amp)
    assert fit.leakage_offset_hz(0.0, i_m, UT_70C, cf) == pytest.approx(i_m * per_amp / 2)


def test_offset_of_fast_hot_codes_matches_the_equation():
    # f0 r^k - c through the three codes, and the stack equation with the
    # leakage that gives the same c, agree at every code
    c = fit.offset_from_codes(*FAST_HOT_CODES_HZ)
    ratio = (FAST_HOT_CODES_HZ[2] + c) / (FAST_HOT_CODES_HZ[1] + c)
    cf = 200e-15
    leakage = c * UT_70C * 2 * np.pi * cf
    for index, measured in enumerate(FAST_HOT_CODES_HZ):
        forward = (FAST_HOT_CODES_HZ[0] + c) * ratio ** index * UT_70C * 2 * np.pi * cf
        assert fit.model_flc(forward, leakage, UT_70C, cf) == pytest.approx(measured, rel=1e-3)


def test_offset_refuses_cutoffs_that_do_not_grow():
    with pytest.raises(MeasurementError):
        fit.offset_from_codes(10.0, 10.0, 10.0)


# ----------------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------------
def synthetic_stack(ut=0.0259, vds=0.005, leakage=2e-15):
    gate = np.arange(0.0, 1.4, 0.005)
    forward = 1e-13 * np.exp((gate - 0.8) / (1.3 * ut))
    above = forward * (1 - np.exp(-vds / ut)) - leakage
    below = forward * (1 - np.exp(vds / ut)) - leakage
    return gate, forward, above, below


def test_forward_current_removes_leakage_and_the_bias_factor():
    ut, vds = 0.0259, 0.005
    gate, forward, above, below = synthetic_stack(ut, vds)
    table_gate, table = fit.forward_current(gate, above, below, vds, ut)
    assert fit.interpolate_current(table_gate, table, 0.8) == pytest.approx(1e-13, rel=1e-6)
    assert fit.interpolate_current(table_gate, table, 0.9025) == pytest.approx(
        1e-13 * np.exp(0.1025 / (1.3 * ut)), rel=1e-3)


def test_forward_current_refuses_swapped_sweeps():
    ut, vds = 0.0259, 0.005
    gate, _, above, below = synthetic_stack(ut, vds)
    with pytest.raises(MeasurementError):
        fit.forward_current(gate, below, above, vds, ut)


def test_leakage_and_drop_are_inverse():
    forward, leakage, ut = 1e-13, 3e-14, 0.0259
    drop = fit.stack_drop(forward, leakage, ut)
    assert drop == pytest.approx(-ut * np.log(0.7))
    assert fit.stack_leakage(forward, drop, ut) == pytest.approx(leakage)


def test_leakage_at_or_above_forward_has_no_operating_point():
    with pytest.raises(MeasurementError):
        fit.stack_drop(1e-14, 1e-14, 0.0259)


def test_fit_leakage_recovers_summing_node_and_leakage():
    ut = 0.0259
    gate = np.arange(0.3, 1.3, 0.005)
    table = 1e-13 * np.exp((gate - 0.8) / (1.3 * ut))
    v_sum, leakage = 0.5993, 4e-14
    vtune = {code: 0.7 + 0.0097 * code for code in range(32)}
    vout, in_range = {}, {}
    for code in range(32):
        forward = fit.interpolate_current(gate, table, vtune[code])
        if forward > leakage:
            vout[code] = v_sum + fit.stack_drop(forward, leakage, ut)
            in_range[code] = vout[code] <= 0.85
        else:
            vout[code] = 1.2
            in_range[code] = False
    found_sum, found_leakage, code = fit.fit_leakage(vout, vtune, in_range, gate, table, v_sum, ut)
    assert found_sum == pytest.approx(v_sum, abs=1e-7)
    assert found_leakage == pytest.approx(leakage, rel=1e-4)
    assert in_range[code]


def test_leakage_code_is_nearest_thermal_voltage_either_order():
    ut = 0.0259
    assert fit.leakage_code({3: 0.030, 4: 0.005}, ut) == 3
    assert fit.leakage_code({3: 0.005, 4: 0.030}, ut) == 4
    with pytest.raises(MeasurementError):
        fit.leakage_code({3: 0.0, 4: -1e-3}, ut)


# ----------------------------------------------------------------------------
# Band and noise
# ----------------------------------------------------------------------------
def test_input_capacitance_and_gain_of_an_ideal_channel():
    freq = np.logspace(0, 5, 101)
    omega = 2 * np.pi * freq
    cin, cf, resistance = 20e-12, 0.2e-12, 10e3
    # electrode resistor into Cin, whose far end is held
    v_el = 1 / (1 + 1j * omega * cin * resistance)
    v_in = v_el
    v_out = -(cin / cf) * v_in
    assert fit.input_capacitance(freq, v_in, v_el, resistance) == pytest.approx(cin, rel=1e-6)
    assert fit.midband_gain(v_out, v_in) == pytest.approx(100.0)


def test_input_capacitance_refuses_a_resistive_input():
    freq = np.logspace(0, 5, 101)
    v_el = np.full(freq.shape, 0.5 + 0j)
    with pytest.raises(MeasurementError):
        fit.input_capacitance(freq, v_el, v_el, 10e3)


def test_pole_for_cutoff():
    pole = fit.pole_for_cutoff(9500.0)
    ratio_at = lambda f: 1 / np.sqrt(1 + (f / pole) ** 2)
    assert ratio_at(9500.0) / ratio_at(1e3) == pytest.approx(1 / np.sqrt(2))
    with pytest.raises(MeasurementError):
        fit.pole_for_cutoff(1.2e3)


def test_noise_fit_known_answer():
    freq = np.logspace(1, 5, 81)
    white, flicker = 3e-15, 4e-12
    density = np.sqrt(white + flicker / freq)
    found = fit.fit_noise(freq, density)
    assert found == pytest.approx((white, flicker), rel=1e-6)
    assert fit.noise_rms(white, flicker) == pytest.approx(
        np.sqrt(white * 9900 + flicker * np.log(100)))


def test_noise_fit_needs_the_band():
    with pytest.raises(MeasurementError):
        fit.fit_noise([1.0, 2.0, 3.0], [1e-8, 1e-8, 1e-8])


# ----------------------------------------------------------------------------
# Codes compared
# ----------------------------------------------------------------------------
def test_codes_nearest_each_target_on_a_log_scale():
    flc = {code: 0.5 * 1.45 ** code for code in range(3, 25)}
    codes = fit.compared_codes(flc)
    for target, code in zip(fit.TARGETS_HZ, codes):
        distance = abs(np.log(flc[code] / target))
        assert all(distance <= abs(np.log(value / target)) + 1e-12 for value in flc.values())


def test_codes_skip_codes_left_out():
    # the leakage floor leaves the low codes out, so the 12 Hz code is
    # the lowest usable one even though a lower code would lie nearer
    flc = {8: 14.0, 9: 20.0, 12: 48.0, 16: 210.0}
    assert fit.compared_codes(flc) == [8, 12, 16]


def test_codes_prefer_the_nearer_of_two_in_either_order():
    assert fit.compared_codes({4: 11.0, 5: 13.5, 9: 50.0, 14: 200.0})[0] == 4
    assert fit.compared_codes({4: 10.5, 5: 13.0, 9: 50.0, 14: 200.0})[0] == 5


def test_worst_error_either_order_and_a_missing_model_cutoff():
    assert fit.worst_error_pct({1: 10.0, 2: 50.0}, {1: 11.0, 2: 45.0}) == pytest.approx(10.0)
    assert fit.worst_error_pct({1: 10.0, 2: 50.0}, {1: 10.5, 2: 60.0}) == pytest.approx(20.0)
    assert fit.worst_error_pct({1: 10.0}, {1: 0.0}) == 100.0


def test_parameter_lines_need_every_scalar():
    with pytest.raises(MeasurementError):
        fit.parameter_lines({"ut": 0.0259}, {code: 0.8 for code in range(32)}, [0.7, 0.8], [1e-14, 1e-13])


# ----------------------------------------------------------------------------
# Input couplings
# ----------------------------------------------------------------------------
def test_couplings_take_the_current_of_the_input_parasitics_out():
    freq = np.logspace(0, 5, 101)
    omega = 2 * np.pi * freq
    cin, cf, to_ground, to_out, resistance = 20e-12, 0.2e-12, 0.2e-12, 7e-15, 10e3
    gain = cin / cf
    # SUM held, OUT at -gain times the input
    load = cin + to_ground + to_out * (1 + gain)
    v_in = 1 / (1 + 1j * omega * load * resistance)
    v_el = v_in
    v_out = -gain * v_in
    plain = fit.input_capacitance(freq, v_in, v_el, resistance)
    assert plain == pytest.approx(load, rel=1e-6)
    corrected = fit.input_capacitance(freq, v_in, v_el, resistance,
                                      couplings={"OUT": to_out, "VSS": to_ground}, v_out=v_out)
    assert corrected == pytest.approx(cin, rel=1e-6)
    with pytest.raises(MeasurementError):
        fit.input_capacitance(freq, v_in, v_el, resistance, couplings={"OUT": to_out})


EXTRACTED = """* channel, extracted by Magic
.subckt channel VDD VSS IN OUT VREF VTUNE VBP VBN
X1 net_sum IN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 net_sum IN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 net_sum OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 net_a VTUNE OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=2
Cw0 IN OUT 6.87774e-15
Cw1 IN VSS 2.0786e-13
Cw2 IN net_sum 1.00763e-12
Cw3 VSS IN 1f
Cw4 OUT VSS 25f
.ends
"""


def test_couplings_of_an_extracted_channel():
    couplings = fit.input_couplings(EXTRACTED)
    assert couplings == {"OUT": pytest.approx(6.87774e-15), "VSS": pytest.approx(2.0886e-13)}


def test_schematic_channel_has_no_couplings():
    schematic = """.subckt channel VDD VSS IN OUT VREF VTUNE VBP VBN
XCIN SUM IN channel_cin
XCF   SUM OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends channel
"""
    assert fit.input_couplings(schematic) == {}


def test_couplings_refuse_a_garbled_or_missing_channel():
    with pytest.raises(MeasurementError):
        fit.input_couplings(EXTRACTED.replace("6.87774e-15", "6.8x7"))
    with pytest.raises(MeasurementError):
        fit.input_couplings(EXTRACTED.replace(".ends\n", ""))
    with pytest.raises(MeasurementError):
        fit.input_couplings(EXTRACTED.replace(".subckt channel", ".subckt other"))


def test_spice_numbers_with_scales():
    assert fit.spice_number("10f") == pytest.approx(10e-15)
    assert fit.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert fit.spice_number("1e-15") == pytest.approx(1e-15)
    assert fit.spice_number("3M") == pytest.approx(3e-3)
