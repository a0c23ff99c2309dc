# ------------------------------------------------------------------------------
# test_capacitance.py   Pin capacitance between the slew thresholds
# ------------------------------------------------------------------------------

import dataclasses

import pytest

from fortick import cells
from fortick.characterise import capacitance
from fortick.characterise.capacitance import (LEVEL_SHARE, RAIL_SHARE, STEPS_PER_RAMP, CapacitanceError,
                                              Edge, edge_measures, measured_edge, pins_from_charges,
                                              threshold_window)
from fortick.characterise.context import NS, PF
from fortick.characterise.sequence import Schedule
from fortick.jobs import JobError
from fortick.spice import measure_names

VDD          = 1.8
RAMP         = 0.2 * NS
RISE_MID     = 1.0 * NS
FALL_MID     = 3.0 * NS
STOP         = 5.0 * NS
KIT          = {"rise": (20.0, 80.0), "fall": (20.0, 80.0)}
UNEQUAL      = {"rise": (10.0, 90.0), "fall": (30.0, 70.0)}
OUTPUTS      = (("Q", "q"),)
QUIET_OUTPUT = ["vq q 0 0"]

C_PLAIN  = 2e-15
C_RISE   = 3e-15
C_FALL   = 1e-15
C_ZERO   = 1e-15
C_SQUARE = 1e-15

CELL = "sky130_fd_sc_hd__dfxtp_4"


def pin_edges(schedule, thresholds, stop=STOP, pin="A"):
    return [measured_edge(pin, direction, mid, RAMP, thresholds[direction], VDD, schedule, OUTPUTS, stop)
            for direction, mid in (("rise", RISE_MID), ("fall", FALL_MID))]


def one_pulse(pin="A"):
    schedule = Schedule(VDD, {pin: 0})
    schedule.at(RISE_MID, RAMP, **{pin: 1})
    schedule.at(FALL_MID, RAMP, **{pin: 0})
    return schedule


def measure_element(run_tiny, name, element, thresholds=KIT, output=QUIET_OUTPUT):
    """Rise and fall capacitance of an element on pin a, through the deck's own measures."""
    schedule = one_pulse()
    edges = pin_edges(schedule, thresholds)
    measures = [line for edge in edges for line in edge_measures(edge)]
    values = run_tiny(name, schedule.lines() + element + output, measures, stop=STOP,
                      max_step=RAMP / STEPS_PER_RAMP)
    return pins_from_charges(values, edges, VDD)["A"]


# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------

def test_plain_capacitor_reads_its_value(run_tiny):
    figures = measure_element(run_tiny, "plain_capacitor_thresholds", [f"c1 a 0 {C_PLAIN:g}"])
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert figures[name] * PF == pytest.approx(C_PLAIN, rel=0.005, abs=0)


def test_edge_dependent_element_keeps_rise_and_fall_apart(run_tiny):
    """The element draws C_RISE dV/dt while its voltage rises and C_FALL dV/dt while it falls.

    Between the thresholds the rise takes C_RISE times the span and the fall C_FALL times
    the span, so the two edges read 3 fF and 1 fF and their mean 2 fF.
    """
    slope = "ddt(v(a))"
    element = [f"b1 a 0 i = {slope} > 0 ? {C_RISE:g}*{slope} : {C_FALL:g}*{slope}"]
    figures = measure_element(run_tiny, "edge_dependent_element", element)
    assert figures["rise_capacitance"] * PF == pytest.approx(C_RISE, rel=0.005, abs=0)
    assert figures["fall_capacitance"] * PF == pytest.approx(C_FALL, rel=0.005, abs=0)
    assert figures["capacitance"] * PF == pytest.approx((C_RISE + C_FALL) / 2, rel=0.005, abs=0)


def square_law_mean(first_pct, second_pct):
    """Charge of C(V) = C_ZERO + C_SQUARE (V/1 V)^2 between two levels over their span.

    The integral of C(V) dV from a to b is C_ZERO (b - a) + C_SQUARE (b^3 - a^3) / 3, and
    dividing by b - a leaves C_ZERO + C_SQUARE (a^2 + a b + b^2) / 3.
    """
    low, high = first_pct / 100 * VDD, second_pct / 100 * VDD
    return C_ZERO + C_SQUARE * (low * low + low * high + high * high) / 3


def test_square_law_element_uses_each_edge_thresholds(run_tiny):
    element = [f"b1 a 0 i = ({C_ZERO:g} + {C_SQUARE:g}*v(a)*v(a))*ddt(v(a))"]
    figures = measure_element(run_tiny, "square_law_element", element, thresholds=UNEQUAL)
    rise, fall = square_law_mean(10, 90), square_law_mean(30, 70)
    assert rise == pytest.approx(1.9828e-15, rel=1e-6, abs=0)
    assert fall == pytest.approx(1.8532e-15, rel=1e-6, abs=0)
    assert figures["rise_capacitance"] * PF == pytest.approx(rise, rel=0.005, abs=0)
    assert figures["fall_capacitance"] * PF == pytest.approx(fall, rel=0.005, abs=0)


def test_output_held_high_passes(run_tiny):
    figures = measure_element(run_tiny, "output_held_high", [f"c1 a 0 {C_PLAIN:g}"], output=[f"vq q 0 {VDD:g}"])
    assert figures["capacitance"] * PF == pytest.approx(C_PLAIN, rel=0.005, abs=0)


def test_output_that_follows_the_pin_fails(run_tiny):
    output = ["rq a q 1k", "cq q 0 10f"]
    with pytest.raises(CapacitanceError, match="pin A, rise edge: Q moves"):
        measure_element(run_tiny, "output_follows_pin", [f"c1 a 0 {C_PLAIN:g}"], output=output)


def test_window_past_the_run_fails_the_job(run_tiny):
    """ngspice cuts an integral short at the stop time; the level found there fails instead."""
    schedule = Schedule(VDD, {"A": 0})
    schedule.at(4.9 * NS, RAMP, A=1)
    late = Edge("A", "rise", "a", "a", 4.9 * NS, 5.2 * NS, (0.36, 1.44), (4.8 * NS, 5.0 * NS), OUTPUTS)
    lines = schedule.lines() + [f"c1 a 0 {C_PLAIN:g}"] + QUIET_OUTPUT
    with pytest.raises(JobError, match="second_a_rise"):
        run_tiny("window_past_run", lines, edge_measures(late), stop=STOP, max_step=RAMP / STEPS_PER_RAMP)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_threshold_window_of_each_edge():
    (start, stop), levels = threshold_window(RISE_MID, RAMP, "rise", (10, 70), VDD)
    assert (start, stop) == pytest.approx((0.92 * NS, 1.04 * NS), rel=1e-6, abs=0)
    assert levels == pytest.approx((0.18, 1.26))
    (start, stop), levels = threshold_window(RISE_MID, RAMP, "fall", (10, 70), VDD)
    assert (start, stop) == pytest.approx((0.96 * NS, 1.08 * NS), rel=1e-6, abs=0)
    assert levels == pytest.approx((1.26, 0.18))


@pytest.mark.parametrize("thresholds", [(80, 20), (50, 50), (0, 80), (20, 100), (-5, 80)])
def test_thresholds_out_of_order_fail(thresholds):
    with pytest.raises(CapacitanceError, match="slew thresholds"):
        threshold_window(RISE_MID, RAMP, "rise", thresholds, VDD)


def test_unknown_direction_fails():
    with pytest.raises(CapacitanceError, match="neither rise nor fall"):
        threshold_window(RISE_MID, RAMP, "up", (20, 80), VDD)


def test_window_inside_the_run():
    second = FALL_MID + 0.3 * RAMP
    edges = pin_edges(one_pulse(), KIT, stop=second * (1 + 1e-9))
    assert edges[1].stop == pytest.approx(second)
    assert edges[1].quiet[1] == pytest.approx(second * (1 + 1e-9))


def test_window_cut_off_by_the_run():
    second = FALL_MID + 0.3 * RAMP
    with pytest.raises(CapacitanceError, match="pin A, fall edge: .* cut off by the run"):
        pin_edges(one_pulse(), KIT, stop=second * (1 - 1e-9))


def schedule_with_other_edge(mid):
    schedule = one_pulse()
    schedule.sources.update(Schedule(VDD, {"B": 0}).sources)
    schedule.at(mid, RAMP, B=1)
    return schedule


def test_other_edge_just_before_the_window():
    first = RISE_MID - 0.3 * RAMP
    edges = pin_edges(schedule_with_other_edge(first - RAMP / 2 - 1e-15), KIT)
    assert edges[0].start == pytest.approx(first, rel=1e-6, abs=0)


def test_other_edge_just_into_the_window_cuts_it_off():
    first = RISE_MID - 0.3 * RAMP
    with pytest.raises(CapacitanceError, match="pin A, rise edge: .* cut off by an edge of B"):
        pin_edges(schedule_with_other_edge(first - RAMP / 2 + 1e-15), KIT)


def test_quiet_time_ends_at_the_next_edge_of_any_source():
    edges = pin_edges(schedule_with_other_edge(2 * NS), KIT)
    assert edges[0].quiet == pytest.approx((RISE_MID - RAMP / 2, 2 * NS - RAMP / 2), rel=1e-6, abs=0)
    assert edges[1].quiet == pytest.approx((FALL_MID - RAMP / 2, STOP))


def test_pin_without_the_edge_fails():
    schedule = Schedule(VDD, {"A": 0})
    schedule.at(RISE_MID, RAMP, A=1)
    with pytest.raises(CapacitanceError, match="pin A, fall edge: the source has no fall ramp"):
        pin_edges(schedule, KIT)


# ------------------------------------------------------------------------------
# Readings and their limits
# ------------------------------------------------------------------------------

EPSILON = 1e-4


def plain_edges(pin="A"):
    return pin_edges(one_pulse(pin), KIT, pin=pin)


def readings(edges, rise=2e-15, fall=1.5e-15, high=0.0, low=0.0):
    """Measured values of a quiet pin of the given capacitances, by the names the deck gives them."""
    values = {}
    for edge in edges:
        charge = (rise if edge.direction == "rise" else fall) * edge.span
        values[f"charge_{edge.name}"] = -charge if edge.direction == "rise" else charge
        values[f"first_{edge.name}"], values[f"second_{edge.name}"] = edge.levels
        values[f"high_q_{edge.name}"] = high
        values[f"low_q_{edge.name}"] = low
    names = [name for edge in edges for name in measure_names(edge_measures(edge))]
    assert sorted(values) == sorted(names)
    return values


def test_rise_and_fall_in_their_own_attributes():
    for rise, fall in ((2e-15, 3e-15), (3e-15, 2e-15)):
        figures = pins_from_charges(readings(plain_edges(), rise, fall), plain_edges(), VDD)["A"]
        assert figures["rise_capacitance"] * PF == pytest.approx(rise, rel=1e-6, abs=0)
        assert figures["fall_capacitance"] * PF == pytest.approx(fall, rel=1e-6, abs=0)
        assert figures["capacitance"] * PF == pytest.approx(2.5e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("high, low, passes", [
    (RAIL_SHARE * VDD - EPSILON,        0.0,                              True),
    (RAIL_SHARE * VDD + EPSILON,        0.0,                              False),
    (0.0,                               -RAIL_SHARE * VDD + EPSILON,      True),
    (0.0,                               -RAIL_SHARE * VDD - EPSILON,      False),
    (VDD,                               (1 - RAIL_SHARE) * VDD + EPSILON, True),
    (VDD,                               (1 - RAIL_SHARE) * VDD - EPSILON, False),
    ((1 + RAIL_SHARE) * VDD - EPSILON,  VDD,                              True),
    ((1 + RAIL_SHARE) * VDD + EPSILON,  VDD,                              False),
    (VDD,                               0.0,                              False),
    (0.5 * VDD,                         0.5 * VDD,                        False),
])
def test_output_rail_limits(high, low, passes):
    edges = plain_edges()
    values = readings(edges, high=high, low=low)
    if passes:
        assert pins_from_charges(values, edges, VDD)["A"]["capacitance"] > 0
    else:
        with pytest.raises(CapacitanceError, match="pin A, rise edge: Q moves"):
            pins_from_charges(values, edges, VDD)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("capacitance_f, passes", [(1e-21, True), (0.0, False), (-1e-21, False), (-2e-15, False)])
def test_capacitance_must_be_positive(direction, capacitance_f, passes):
    edges = plain_edges()
    figures = {"rise": 2e-15, "fall": 2e-15, direction: capacitance_f}
    values = readings(edges, figures["rise"], figures["fall"])
    if passes:
        assert pins_from_charges(values, edges, VDD)["A"][f"{direction}_capacitance"] > 0
    else:
        with pytest.raises(CapacitanceError, match=f"pin A, {direction} edge: charge between the thresholds"):
            pins_from_charges(values, edges, VDD)


@pytest.mark.parametrize("end", ["first", "second"])
@pytest.mark.parametrize("offset, passes", [(LEVEL_SHARE * VDD - 1e-6, True), (LEVEL_SHARE * VDD + 1e-6, False),
                                            (-LEVEL_SHARE * VDD - 1e-6, False)])
def test_pin_level_at_the_window_ends(end, offset, passes):
    edges = plain_edges()
    values = readings(edges)
    values[f"{end}_a_fall"] += offset
    if passes:
        pins_from_charges(values, edges, VDD)
    else:
        with pytest.raises(CapacitanceError, match="pin A, fall edge: pin sits at"):
            pins_from_charges(values, edges, VDD)


@pytest.mark.parametrize("name", sorted(measure_names(edge_measures(plain_edges()[1]))))
def test_missing_measure_fails(name):
    edges = plain_edges()
    values = readings(edges)
    del values[name]
    with pytest.raises(CapacitanceError, match=f"pin A, fall edge: measure {name} is missing"):
        pins_from_charges(values, edges, VDD)


@pytest.mark.parametrize("garbled", [None, "", "2.1e-15x", "nan", float("nan"), float("inf"), float("-inf")])
def test_garbled_measure_fails(garbled):
    edges = plain_edges()
    values = readings(edges)
    values["charge_a_rise"] = garbled
    with pytest.raises(CapacitanceError, match="pin A, rise edge: measure charge_a_rise"):
        pins_from_charges(values, edges, VDD)


def test_pin_with_one_edge_fails():
    edges = plain_edges()
    with pytest.raises(CapacitanceError, match="pin A: no fall edge measured"):
        pins_from_charges(readings(edges), edges[:1], VDD)


def test_edge_measured_twice_fails():
    edges = plain_edges()
    with pytest.raises(CapacitanceError, match="pin A, rise edge: measured twice"):
        pins_from_charges(readings(edges), [edges[0], *edges], VDD)


def test_no_edges_fail():
    with pytest.raises(CapacitanceError, match="no pin edge"):
        pins_from_charges({}, [], VDD)


def test_pins_kept_apart():
    edges = plain_edges("A") + plain_edges("B")
    values = {**readings(edges[:2], 2e-15, 3e-15), **readings(edges[2:], 4e-15, 5e-15)}
    figures = pins_from_charges(values, edges, VDD)
    assert figures["A"]["rise_capacitance"] * PF == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert figures["B"]["fall_capacitance"] * PF == pytest.approx(5e-15, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# The deck on the extracted dfxtp_4
# ------------------------------------------------------------------------------

def test_deck_takes_each_edge_thresholds_from_the_conventions(flop_context):
    flop_context.conventions = dataclasses.replace(
        flop_context.conventions, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
        slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    _, edges = capacitance.capacitance_deck(flop_context, 0.1)
    vdd = flop_context.vdd
    assert [(edge.pin, edge.direction) for edge in edges] == [("CLK", "rise"), ("CLK", "fall"),
                                                              ("D", "rise"), ("D", "fall")]
    for edge in edges:
        expected = (0.1 * vdd, 0.9 * vdd) if edge.direction == "rise" else (0.7 * vdd, 0.3 * vdd)
        assert edge.levels == pytest.approx(expected)


def test_real_deck_reads_unequal_edges(flop_context):
    figures = capacitance.characterise(flop_context)["pins"]
    assert sorted(figures) == ["CLK", "D"]
    for pin in figures.values():
        assert pin["rise_capacitance"] > 0 and pin["fall_capacitance"] > 0
        assert abs(pin["rise_capacitance"] - pin["fall_capacitance"]) > 0.01 * pin["capacitance"]


def test_real_clock_edge_that_captures_fails(flop_context, monkeypatch):
    """D is raised before the measured clock edge, which then clocks a 1 into Q."""
    capturing = {"CLK": {"initial": {"CLK": 0, "D": 0}, "prepare": [("CLK", 1), ("CLK", 0), ("D", 1)]}}
    monkeypatch.setitem(capacitance.PLANS, "flop", lambda cell: capturing)
    with pytest.raises(CapacitanceError, match="pin CLK, rise edge: Q moves"):
        capacitance.characterise(flop_context)


# ------------------------------------------------------------------------------
# The deck on the extracted dfrtp_1
# ------------------------------------------------------------------------------

CLEAR = cells.lookup("sky130_fd_sc_hd__dfrtp_1")


def level_before(points, time):
    """Level of a PWL source at the last of its points at or before a time."""
    return [level for moment, level in points if moment <= time][-1]


def moved_edges(cell, plan, pin):
    """The measured edges of pin, after the plan's prepare edges, that move an output in the state model."""
    state = dict(plan["initial"], Q=0)
    for prepared_pin, level in plan["prepare"]:
        if prepared_pin is not None:
            state = cells.next_state(cell, state, prepared_pin, level)
    moved = []
    for direction, level in (("rise", 1), ("fall", 0)):
        after = cells.next_state(cell, state, pin, level)
        if after["Q"] != state["Q"]:
            moved.append(direction)
        state = after
    return moved


def test_clear_flop_plans_leave_q_still():
    plans = capacitance.PLANS[CLEAR.kind](CLEAR)
    assert sorted(plans) == sorted(CLEAR.inputs)
    assert plans["RESET_B"]["initial"]["RESET_B"] == 0
    assert [pin for pin, _ in plans["RESET_B"]["prepare"]] == [None]
    for pin in ("CLK", "D"):
        assert plans[pin]["prepare"][0] == ("RESET_B", 1)
    for pin, plan in plans.items():
        assert moved_edges(CLEAR, plan, pin) == []


def test_clock_edge_after_d_raised_moves_q_in_the_model():
    plan = {"initial": {"CLK": 0, "D": 0, "RESET_B": 0},
            "prepare": [("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("D", 1)]}
    assert moved_edges(CLEAR, plan, "CLK") == ["rise"]


def test_clear_flop_deck_releases_the_clear_before_clk_and_d(clear_context, pwl_points):
    ctx = clear_context
    deck, edges = capacitance.capacitance_deck(ctx, 0.1)
    vdd = ctx.vdd
    assert [(edge.pin, edge.direction) for edge in edges] == [
        ("CLK", "rise"), ("CLK", "fall"), ("D", "rise"), ("D", "fall"), ("RESET_B", "rise"), ("RESET_B", "fall")]

    # CLK toggles with D low and D with CLK high, both after the clear is released
    for copy, (pin, other, held) in enumerate((("CLK", "d", 0.0), ("D", "clk", vdd))):
        reset = pwl_points(deck.text, f"reset_b_{copy}")
        assert [level for _, level in reset] == [0.0, 0.0, vdd]
        first_clock = next(moment for moment, level in pwl_points(deck.text, f"clk_{copy}") if level > 0)
        assert reset[-1][0] < first_clock
        for edge in edges[2 * copy:2 * copy + 2]:
            assert edge.pin == pin
            assert level_before(reset, edge.start) == vdd
            assert level_before(pwl_points(deck.text, f"{other}_{copy}"), edge.start) == held

    # RESET_B rises from the cleared state, with CLK and D low throughout
    reset = pwl_points(deck.text, "reset_b_2")
    assert reset[0] == (0.0, 0.0) and reset[1][1] == 0.0 and reset[1][0] == pytest.approx(edges[4].quiet[0])
    assert pwl_points(deck.text, "clk_2") == [(0.0, 0.0)] and pwl_points(deck.text, "d_2") == [(0.0, 0.0)]
