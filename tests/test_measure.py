# ------------------------------------------------------------------------------
# test_measure.py   Measure statements against closed-form answers
# ------------------------------------------------------------------------------

import math

import pytest

from fortick.characterise.capacitance import CapacitanceError, pins_from_charges
from fortick.characterise.context import NS, PF
from fortick.characterise.sequence import Schedule
from fortick.spice import (measure_average, measure_delay, measure_energy, measure_find,
                           measure_integral)

VDD        = 1.8
RESISTANCE = 1e3
CAPACITOR  = 1e-12
TAU        = RESISTANCE * CAPACITOR
FAST_RAMP  = 0.002 * NS


def crossing(mid, ramp_time, fraction, edge):
    """Time at which an ideal ramp centred on mid passes fraction of the swing."""
    offset = (fraction - 0.5) * ramp_time
    return mid + offset if edge == "rise" else mid - offset


# ------------------------------------------------------------------------------
# RC section
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rc_values(run_tiny):
    """A fast ramp up at 1 ns and down at 15 ns into R and C."""
    schedule = Schedule(VDD, {"IN": 0})
    schedule.at(1 * NS, FAST_RAMP, IN=1)
    schedule.at(15 * NS, FAST_RAMP, IN=0)
    lines = schedule.lines() + [f"r1 in out {RESISTANCE:g}", f"c1 out 0 {CAPACITOR:g}"]
    measures = [
        measure_delay("rise_delay", "in", "rise", "out", "rise", 0.5 * NS, 0.5 * VDD, 0.5 * VDD),
        measure_delay("rise_slew", "out", "rise", "out", "rise", 0.5 * NS, 0.2 * VDD, 0.8 * VDD),
        measure_delay("fall_delay", "in", "fall", "out", "fall", 14 * NS, 0.5 * VDD, 0.5 * VDD),
        measure_delay("fall_slew", "out", "fall", "out", "fall", 14 * NS, 0.8 * VDD, 0.2 * VDD),
        measure_find("one_tau", "v(out)", 1 * NS + TAU),
        measure_energy("energy", "vin", VDD, 0.5 * NS, 14 * NS),
    ]
    return run_tiny("rc_section", lines, measures, stop=30 * NS)


def test_rc_delay_is_tau_ln2(rc_values):
    assert rc_values["rise_delay"] == pytest.approx(TAU * math.log(2), rel=0.01)
    assert rc_values["fall_delay"] == pytest.approx(TAU * math.log(2), rel=0.01)


def test_rc_slew_is_tau_ln4(rc_values):
    assert rc_values["rise_slew"] == pytest.approx(TAU * math.log(4), rel=0.01)
    assert rc_values["fall_slew"] == pytest.approx(TAU * math.log(4), rel=0.01)


def test_rc_level_after_one_tau(rc_values):
    assert rc_values["one_tau"] == pytest.approx(VDD * (1 - math.exp(-1)), rel=0.01)


def test_energy_from_ramp_source_is_c_vdd_squared(rc_values):
    assert rc_values["energy"] == pytest.approx(CAPACITOR * VDD ** 2, rel=0.01)


# ------------------------------------------------------------------------------
# Ideal ramps
# ------------------------------------------------------------------------------

A_RISE_MID,  A_RISE_RAMP = 2.0 * NS,  1.0 * NS
B_FALL_MID,  B_FALL_RAMP = 2.1 * NS,  0.4 * NS
A_FALL_MID,  A_FALL_RAMP = 6.0 * NS,  0.5 * NS
B_RISE_MID,  B_RISE_RAMP = 6.25 * NS, 0.5 * NS


@pytest.fixture(scope="module")
def ramp_values(run_tiny):
    """A rises then falls; B falls 100 ps after A rises and rises 250 ps after A falls."""
    schedule = Schedule(VDD, {"A": 0, "B": 1})
    schedule.at(A_RISE_MID, A_RISE_RAMP, A=1)
    schedule.at(B_FALL_MID, B_FALL_RAMP, B=0)
    schedule.at(A_FALL_MID, A_FALL_RAMP, A=0)
    schedule.at(B_RISE_MID, B_RISE_RAMP, B=1)
    lines = schedule.lines() + ["ra a 0 1meg", "rb b 0 1meg"]
    rise_window = (A_RISE_MID - A_RISE_RAMP / 2, A_RISE_MID + A_RISE_RAMP / 2)
    measures = [
        measure_delay("a_rise_b_fall", "a", "rise", "b", "fall", 0, 0.5 * VDD, 0.5 * VDD),
        measure_delay("a_fall_b_rise", "a", "fall", "b", "rise", 0, 0.5 * VDD, 0.5 * VDD),
        measure_delay("a_low_b_high", "a", "rise", "b", "fall", 0, 0.2 * VDD, 0.7 * VDD),
        measure_delay("a_rise_slew", "a", "rise", "a", "rise", 0, 0.2 * VDD, 0.8 * VDD),
        measure_delay("a_fall_slew", "a", "fall", "a", "fall", 0, 0.8 * VDD, 0.2 * VDD),
        measure_delay("b_second_fall", "b", "fall", "b", "fall", 4 * NS, 0.5 * VDD, 0.5 * VDD),
        measure_find("a_three_quarters", "v(a)", A_RISE_MID + A_RISE_RAMP / 4),
        measure_average("a_over_rise", "v(a)", *rise_window),
        measure_integral("a_area", "v(a)", 0, 8 * NS),
    ]
    return run_tiny("ideal_ramps", lines, measures, stop=8 * NS, max_step=5e-12,
               may_fail=["b_second_fall"])


def test_offset_ramps_delay(ramp_values):
    assert ramp_values["a_rise_b_fall"] == pytest.approx(100e-12, rel=0.01)
    assert ramp_values["a_fall_b_rise"] == pytest.approx(250e-12, rel=0.01)


def test_delay_levels_on_their_own_nodes(ramp_values):
    expected = (crossing(B_FALL_MID, B_FALL_RAMP, 0.7, "fall")
                - crossing(A_RISE_MID, A_RISE_RAMP, 0.2, "rise"))
    assert expected == pytest.approx(320e-12)
    assert ramp_values["a_low_b_high"] == pytest.approx(expected, rel=0.01)


def test_ramp_slew_is_six_tenths_of_swing(ramp_values):
    assert ramp_values["a_rise_slew"] == pytest.approx(0.6 * A_RISE_RAMP, rel=0.01)
    assert ramp_values["a_fall_slew"] == pytest.approx(0.6 * A_FALL_RAMP, rel=0.01)


def test_delay_after_skips_earlier_edges(ramp_values):
    assert "b_second_fall" not in ramp_values


def test_find_and_average_on_a_ramp(ramp_values):
    assert ramp_values["a_three_quarters"] == pytest.approx(0.75 * VDD, rel=0.01)
    assert ramp_values["a_over_rise"] == pytest.approx(0.5 * VDD, rel=0.01)


def test_integral_of_a_pulse(ramp_values):
    high = A_FALL_MID - A_RISE_MID
    assert ramp_values["a_area"] == pytest.approx(VDD * high, rel=0.01)


# ------------------------------------------------------------------------------
# Charge over swing
# ------------------------------------------------------------------------------

PLAIN_CAPACITOR = 2e-15


@pytest.fixture(scope="module")
def charge_values(run_tiny):
    schedule = Schedule(VDD, {"A": 0})
    ramp = 0.1 * NS
    schedule.at(1 * NS, ramp, A=1)
    schedule.at(3 * NS, ramp, A=0)
    lines = schedule.lines() + [f"c1 a 0 {PLAIN_CAPACITOR:g}"]
    source = schedule.sources["A"].name
    measures = [
        measure_integral("charge_a_rise", f"i(v{source})", 0.5 * NS, 2 * NS),
        measure_integral("charge_a_fall", f"i(v{source})", 2.5 * NS, 4 * NS),
    ]
    return run_tiny("plain_capacitor", lines, measures, stop=5 * NS, max_step=5e-12)


def test_plain_capacitor_charge_over_swing(charge_values):
    pins = pins_from_charges(charge_values, ["A"], VDD)
    for figure in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert pins["A"][figure] * PF == pytest.approx(PLAIN_CAPACITOR, rel=0.01)


def test_swapped_windows_give_wrong_sign(charge_values):
    swapped = {"charge_a_rise": charge_values["charge_a_fall"], "charge_a_fall": charge_values["charge_a_rise"]}
    with pytest.raises(CapacitanceError, match="pin A"):
        pins_from_charges(swapped, ["A"], VDD)


@pytest.mark.parametrize("rise, fall", [
    (0.0,       3.6e-15),
    (-3.6e-15,  0.0),
    (3.6e-15,   3.6e-15),
    (-3.6e-15,  -3.6e-15),
])
def test_zero_or_negative_charge(rise, fall):
    with pytest.raises(CapacitanceError):
        pins_from_charges({"charge_d_rise": rise, "charge_d_fall": fall}, ["D"], VDD)


def test_rise_and_fall_kept_apart():
    values = {"charge_clk_rise": -2e-15 * VDD, "charge_clk_fall": 3e-15 * VDD}
    figures = pins_from_charges(values, ["CLK"], VDD)["CLK"]
    assert figures["rise_capacitance"] == pytest.approx(0.002)
    assert figures["fall_capacitance"] == pytest.approx(0.003)
    assert figures["capacitance"] == pytest.approx(0.0025)
