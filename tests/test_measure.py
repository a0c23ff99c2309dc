# ------------------------------------------------------------------------------
# test_measure.py   Measure statements against closed-form answers
# ------------------------------------------------------------------------------

import math

import pytest

from fortick.characterise.context import NS, PF
from fortick.characterise.sequence import Schedule
from fortick.spice import (measure_average, measure_delay, measure_energy, measure_find,
                           measure_integral, spice_number)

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
    """A fast ramp up at 1 ns and down at 15 ns into R and C, and the same ramp switching a
    second R and C between a constant supply and ground."""
    schedule = Schedule(VDD, {"IN": 0})
    schedule.at(1 * NS, FAST_RAMP, IN=1)
    schedule.at(15 * NS, FAST_RAMP, IN=0)
    lines = schedule.lines() + [f"r1 in out {RESISTANCE:g}", f"c1 out 0 {CAPACITOR:g}"]

    # The pull-down senses -v(in) against a negative threshold, so it closes while IN is low
    lines += [
        f"vpwr pwr 0 {VDD:g}",
        "s_up pwr mid in 0 pull_up",
        "s_down mid 0 0 in pull_down",
        f"r2 mid switched {RESISTANCE:g}",
        f"c2 switched 0 {CAPACITOR:g}",
        f".model pull_up sw vt={VDD / 2:g} vh=0.01 ron=1 roff=1e12",
        f".model pull_down sw vt={-VDD / 2:g} vh=0.01 ron=1 roff=1e12",
    ]
    source = f"i(v{schedule.sources['IN'].name})"
    measures = [
        measure_delay("rise_delay", "in", "rise", "out", "rise", 0.5 * NS, 0.5 * VDD, 0.5 * VDD),
        measure_delay("rise_slew", "out", "rise", "out", "rise", 0.5 * NS, 0.2 * VDD, 0.8 * VDD),
        measure_delay("fall_delay", "in", "fall", "out", "fall", 14 * NS, 0.5 * VDD, 0.5 * VDD),
        measure_delay("fall_slew", "out", "fall", "out", "fall", 14 * NS, 0.8 * VDD, 0.2 * VDD),
        measure_find("one_tau", "v(out)", 1 * NS + TAU),
        measure_energy("energy", "vin", VDD, 0.5 * NS, 14 * NS),
        measure_energy("supply_charge", "vpwr", VDD, 0.5 * NS, 14 * NS),
        measure_energy("supply_discharge", "vpwr", VDD, 14 * NS, 29 * NS),

        # The two wrong forms of measure_energy's expression
        measure_integral("energy_sign_swapped", f"par('{spice_number(VDD)}*{source}')", 0.5 * NS, 14 * NS),
        measure_integral("energy_without_vdd", f"par('-{source}')", 0.5 * NS, 14 * NS),
    ]
    return run_tiny("rc_section", lines, measures, stop=30 * NS)


def test_rc_delay_is_tau_ln2(rc_values):
    assert rc_values["rise_delay"] == pytest.approx(TAU * math.log(2), rel=0.01, abs=0)
    assert rc_values["fall_delay"] == pytest.approx(TAU * math.log(2), rel=0.01, abs=0)


def test_rc_slew_is_tau_ln4(rc_values):
    assert rc_values["rise_slew"] == pytest.approx(TAU * math.log(4), rel=0.01, abs=0)
    assert rc_values["fall_slew"] == pytest.approx(TAU * math.log(4), rel=0.01, abs=0)


def test_rc_level_after_one_tau(rc_values):
    assert rc_values["one_tau"] == pytest.approx(VDD * (1 - math.exp(-1)), rel=0.01, abs=0)


def test_energy_from_ramp_source_is_c_vdd_squared(rc_values):
    assert rc_values["energy"] == pytest.approx(CAPACITOR * VDD ** 2, rel=0.01, abs=0)


def test_supply_energy_of_charge_and_discharge(rc_values):
    assert rc_values["supply_charge"] == pytest.approx(CAPACITOR * VDD ** 2, rel=0.01, abs=0)
    assert rc_values["supply_discharge"] == pytest.approx(0.0, rel=0, abs=0.01 * CAPACITOR * VDD ** 2)


def test_wrong_energy_forms_miss_c_vdd_squared(rc_values):
    # A swapped sign gives -C vdd squared and a missing vdd gives C vdd, each more than ten
    # times the 1% that the check above allows
    reference = CAPACITOR * VDD ** 2
    for name in ("energy_sign_swapped", "energy_without_vdd"):
        assert abs(rc_values[name] - reference) > 0.1 * reference, name
    assert rc_values["energy_sign_swapped"] == pytest.approx(-reference, rel=0.01, abs=0)
    assert rc_values["energy_without_vdd"] == pytest.approx(CAPACITOR * VDD, rel=0.01, abs=0)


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
        measure_delay("a_high_b_low", "a", "rise", "b", "fall", 0, 0.7 * VDD, 0.2 * VDD),
        measure_delay("a_rise_slew", "a", "rise", "a", "rise", 0, 0.2 * VDD, 0.8 * VDD),
        measure_delay("a_fall_slew", "a", "fall", "a", "fall", 0, 0.8 * VDD, 0.2 * VDD),
        measure_delay("b_second_fall", "b", "fall", "b", "fall", 4 * NS, 0.8 * VDD, 0.2 * VDD),
        measure_delay("b_first_fall", "b", "fall", "b", "fall", 1 * NS, 0.8 * VDD, 0.2 * VDD),
        measure_delay("b_rise_after", "b", "rise", "b", "rise", 4 * NS, 0.2 * VDD, 0.8 * VDD),
        measure_find("a_three_quarters", "v(a)", A_RISE_MID + A_RISE_RAMP / 4),
        measure_average("a_over_rise", "v(a)", *rise_window),
        measure_integral("a_area", "v(a)", 0, 8 * NS),
    ]
    return run_tiny("ideal_ramps", lines, measures, stop=8 * NS, max_step=5e-12,
               may_fail=["b_second_fall"])


def test_offset_ramps_delay(ramp_values):
    assert ramp_values["a_rise_b_fall"] == pytest.approx(100e-12, rel=0.01, abs=0)
    assert ramp_values["a_fall_b_rise"] == pytest.approx(250e-12, rel=0.01, abs=0)


def test_delay_levels_on_their_own_nodes(ramp_values):
    # A passes 20% at 2.0 - 0.3 x 1.0 = 1.70 ns and 70% at 2.0 + 0.2 x 1.0 = 2.20 ns. B falls
    # through 70% at 2.1 - 0.2 x 0.4 = 2.02 ns and through 20% at 2.1 + 0.3 x 0.4 = 2.22 ns.
    assert ramp_values["a_low_b_high"] == pytest.approx(320e-12, rel=0.01, abs=0)
    assert ramp_values["a_high_b_low"] == pytest.approx(20e-12, rel=0.01, abs=0)


def test_ramp_slew_is_six_tenths_of_swing(ramp_values):
    assert ramp_values["a_rise_slew"] == pytest.approx(0.6 * A_RISE_RAMP, rel=0.01, abs=0)
    assert ramp_values["a_fall_slew"] == pytest.approx(0.6 * A_FALL_RAMP, rel=0.01, abs=0)


def test_delay_after_skips_earlier_edges(ramp_values):
    # The same fall measured from 1 ns finds B's only fall, and a rise measured from 4 ns
    # finds B's rise, so the measure from 4 ns fails only for want of a later fall
    assert "b_second_fall" not in ramp_values
    assert ramp_values["b_first_fall"] == pytest.approx(0.6 * B_FALL_RAMP, rel=0.01, abs=0)
    assert ramp_values["b_rise_after"] == pytest.approx(0.6 * B_RISE_RAMP, rel=0.01, abs=0)


def test_find_and_average_on_a_ramp(ramp_values):
    assert ramp_values["a_three_quarters"] == pytest.approx(0.75 * VDD, rel=0.01)
    assert ramp_values["a_over_rise"] == pytest.approx(0.5 * VDD, rel=0.01)


def test_integral_of_a_pulse(ramp_values):
    high = A_FALL_MID - A_RISE_MID
    assert ramp_values["a_area"] == pytest.approx(VDD * high, rel=0.01)


# ------------------------------------------------------------------------------
# Charge between the slew thresholds
# ------------------------------------------------------------------------------

PLAIN_CAPACITOR_PF = 0.002
SHORT_RAMP         = 0.1 * NS
LONG_RAMP          = 0.4 * NS


@pytest.fixture(scope="module")
def charge_values(run_tiny):
    """A capacitor on a 0.1 ns ramp up at 1 ns and a 0.4 ns ramp down at 3 ns."""
    schedule = Schedule(VDD, {"A": 0})
    schedule.at(1 * NS, SHORT_RAMP, A=1)
    schedule.at(3 * NS, LONG_RAMP, A=0)
    lines = schedule.lines() + [f"c1 a 0 {PLAIN_CAPACITOR_PF * PF:g}"]
    current = f"i(v{schedule.sources['A'].name})"

    # A passes its thresholds 0.3 ramp times either side of each middle, at 0.97 and
    # 1.03 ns on the 0.1 ns rise and at 2.88 and 3.12 ns on the 0.4 ns fall
    measures = [
        measure_integral("charge_rise", current, 0.97 * NS, 1.03 * NS),
        measure_integral("charge_fall", current, 2.88 * NS, 3.12 * NS),
        measure_integral("charge_swing", current, 0.5 * NS, 2 * NS),
    ]
    return run_tiny("plain_capacitor", lines, measures, stop=5 * NS, max_step=2e-12)


def test_charge_between_thresholds_is_c_times_span(charge_values):
    charge = PLAIN_CAPACITOR_PF * PF * 0.6 * VDD
    assert charge_values["charge_rise"] == pytest.approx(-charge, rel=0.005, abs=0)
    assert charge_values["charge_fall"] == pytest.approx(charge, rel=0.005, abs=0)


def test_charge_over_swing_is_c_vdd(charge_values):
    assert charge_values["charge_swing"] == pytest.approx(-PLAIN_CAPACITOR_PF * PF * VDD, rel=0.005, abs=0)
