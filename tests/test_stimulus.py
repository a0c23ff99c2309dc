# ------------------------------------------------------------------------------
# test_stimulus.py   PWL ramps, pulse widths and pin schedules
# ------------------------------------------------------------------------------

import re

import pytest

from fortick import corner as codec
from fortick import kit as kits
from fortick.characterise.context import NS
from fortick.characterise.sequence import Schedule, flop_load
from fortick.spice import Stimulus, StimulusError, line_from_points

VDD = 1.8


@pytest.fixture(scope="module")
def slowest_ramp(kit):
    """Full-swing time of a 1.5 ns slew under the kit's 20-80% thresholds."""
    conventions = kits.conventions_for(kit, codec.parse("tt_025C_1v80"))
    return conventions.full_swing_time(conventions.default_max_transition) * NS


def pwl_points(line):
    numbers = [float(text) for text in re.search(r"PWL\(([^)]*)\)", line)[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def pulse(width, ramp_time):
    stimulus = Stimulus("clk", "clk", VDD, 0)
    stimulus.ramp(5 * NS, 1, ramp_time)
    stimulus.ramp(5 * NS + width, 0, ramp_time)
    return stimulus


# ------------------------------------------------------------------------------
# Pulse width against ramp time
# ------------------------------------------------------------------------------

def test_slowest_ramp_is_two_and_a_half_ns(slowest_ramp):
    assert slowest_ramp == pytest.approx(2.5 * NS, rel=1e-6)


def test_one_ns_pulse_at_slowest_slew_refused(slowest_ramp):
    with pytest.raises(StimulusError, match="narrower than the full-swing ramp time of 2.5 ns"):
        pulse(1 * NS, slowest_ramp)


@pytest.mark.parametrize("width_ns, accepted", [
    (2.5001,    True),
    (2.4999,    False),
    (3.0,       True),
    (0.0,       False),
    (-1.0,      False),
])
def test_pulse_width_limit(slowest_ramp, width_ns, accepted):
    if accepted:
        points = pwl_points(pulse(width_ns * NS, slowest_ramp).line())
        assert len(points) == 5
    else:
        with pytest.raises(StimulusError):
            pulse(width_ns * NS, slowest_ramp)


def test_pulse_as_wide_as_its_ramp_shares_a_corner(slowest_ramp):
    points = pwl_points(pulse(slowest_ramp, slowest_ramp).line())
    assert len(points) == 4
    times = [time for time, _ in points]
    assert times == sorted(set(times))
    assert [value for _, value in points] == pytest.approx([0.0, 0.0, VDD, 0.0])


def test_width_checked_against_slower_ramp():
    stimulus = Stimulus("d", "d", VDD, 0)
    stimulus.ramp(5 * NS, 1, 2.0 * NS)
    with pytest.raises(StimulusError):
        stimulus.ramp(6.99 * NS, 0, 0.1 * NS)
    stimulus.ramp(7.01 * NS, 0, 0.1 * NS)


@pytest.mark.parametrize("mid_ns, accepted", [
    (1.2501,    True),
    (1.2499,    False),
])
def test_first_ramp_after_time_zero(slowest_ramp, mid_ns, accepted):
    stimulus = Stimulus("clk", "clk", VDD, 0)
    if accepted:
        stimulus.ramp(mid_ns * NS, 1, slowest_ramp)
        assert stimulus.points[1][0] > 0
    else:
        with pytest.raises(StimulusError):
            stimulus.ramp(mid_ns * NS, 1, slowest_ramp)


# ------------------------------------------------------------------------------
# Ramp shapes
# ------------------------------------------------------------------------------

def test_ramp_centred_on_its_mid():
    stimulus = Stimulus("d", "d", VDD, 1)
    stimulus.ramp(3 * NS, 0, 0.4 * NS)
    stimulus.ramp(6 * NS, 1, 1.0 * NS)
    expected = [(0.0, VDD), (2.8e-9, VDD), (3.2e-9, 0.0), (5.5e-9, 0.0), (6.5e-9, VDD)]
    points = pwl_points(stimulus.line())
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected, strict=True):
        assert time == pytest.approx(want_time, rel=1e-6)
        assert value == pytest.approx(want_value)


def test_same_level_adds_no_point():
    stimulus = Stimulus("d", "d", VDD, 1)
    stimulus.ramp(3 * NS, 1, 0.4 * NS)
    assert stimulus.points == [(0.0, VDD)]


@pytest.mark.parametrize("level", [2, -1, 0.5])
def test_level_neither_rail(level):
    with pytest.raises(StimulusError, match="neither 0 nor 1"):
        Stimulus("d", "d", VDD, 0).ramp(3 * NS, level, 0.4 * NS)


@pytest.mark.parametrize("ramp_time", [0.0, -0.1 * NS])
def test_ramp_time_not_positive(ramp_time):
    with pytest.raises(StimulusError, match="not positive"):
        Stimulus("d", "d", VDD, 0).ramp(3 * NS, 1, ramp_time)


# ------------------------------------------------------------------------------
# PWL lines
# ------------------------------------------------------------------------------

def test_line_in_order():
    line = line_from_points("a", "node_a", [(0.0, 0.0), (1e-9, 1.8), (2.5e-9, 1.8), (3e-9, 0.0)])
    assert line == "va node_a 0 PWL(0 0 1e-09 1.8 2.5e-09 1.8 3e-09 0)"


def test_line_going_back_in_time():
    with pytest.raises(StimulusError, match="do not strictly increase"):
        line_from_points("a", "a", [(0.0, 0.0), (2e-9, 1.8), (1e-9, 0.0)])


def test_line_repeating_a_time():
    with pytest.raises(StimulusError, match="do not strictly increase"):
        line_from_points("a", "a", [(0.0, 0.0), (1e-9, 1.8), (1e-9, 0.0)])


# ------------------------------------------------------------------------------
# Schedules of two pins
# ------------------------------------------------------------------------------

def test_schedule_of_two_pins():
    schedule = Schedule(VDD, {"CLK": 0, "D": 1}, suffix="_3")
    schedule.at(2 * NS, 0.2 * NS, CLK=1, D=0)
    schedule.at(4 * NS, 0.2 * NS, CLK=0)

    clock, data = schedule.lines()
    assert clock.startswith("vclk_3 clk_3 0 PWL(")
    assert data.startswith("vd_3 d_3 0 PWL(")
    assert [value for _, value in pwl_points(clock)] == [0.0, 0.0, VDD, VDD, 0.0]
    assert [value for _, value in pwl_points(data)] == [VDD, VDD, 0.0]
    assert schedule.net("D") == "d_3"


def test_schedule_widths_are_per_pin():
    schedule = Schedule(VDD, {"CLK": 0, "D": 0})
    schedule.at(2 * NS, 1.0 * NS, CLK=1)
    schedule.at(2.5 * NS, 1.0 * NS, D=1)
    with pytest.raises(StimulusError):
        schedule.at(2.5 * NS, 1.0 * NS, CLK=0)


def test_schedule_given_nets():
    schedule = Schedule(VDD, {"CLK": 0, "D": 0}, nets={"CLK": "clock_tree"})
    assert schedule.net("CLK") == "clock_tree"
    assert schedule.net("D") == "d"


def test_schedule_unknown_pin():
    schedule = Schedule(VDD, {"CLK": 0, "D": 0})
    with pytest.raises(StimulusError, match="no source for pin SCE"):
        schedule.at(2 * NS, 0.1 * NS, SCE=1)


def test_flop_load_orders_data_before_clock():
    schedule = Schedule(VDD, {"CLK": 0, "D": 0})
    following = flop_load(schedule, 1 * NS, 2 * NS, 0.1 * NS, 1)
    assert following == pytest.approx(5 * NS)
    clock_rise = schedule.sources["CLK"].points[1][0]
    data_rise = schedule.sources["D"].points[1][0]
    assert data_rise < clock_rise
    assert clock_rise - data_rise == pytest.approx(2 * NS)
