# ------------------------------------------------------------------------------
# test_leakage.py   Leakage states, their checks and the cell figure
# ------------------------------------------------------------------------------


import pytest

from fortick import cells
from fortick.characterise import leakage
from fortick.characterise.context import NS
from fortick.characterise.leakage import (SETTLED, LeakageError, check_nodes, check_outputs, mean_power,
                                          node_levels, operating_points, state_power)
from fortick.characterise.sequence import Schedule

VDD     = 1.8
LIMIT   = SETTLED * VDD
EPSILON = 1e-4
STATE   = {"CLK": 0, "D": 1, "Q": 1}
WHEN    = "!CLK&D&Q"
NODES   = ["a_1", "a_2", "a_3", "q"]

CELL = "sky130_fd_sc_hd__dfxtp_4"


# ------------------------------------------------------------------------------
# Latch nodes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("before, after, passes", [
    (LIMIT - EPSILON,        LIMIT - EPSILON,        True),
    (0.0,                    LIMIT - EPSILON,        True),
    (0.0,                    LIMIT + EPSILON,        False),
    (0.0,                    -LIMIT - EPSILON,       False),
    (VDD,                    VDD - LIMIT + EPSILON,  True),
    (VDD,                    VDD - LIMIT - EPSILON,  False),
    (VDD - LIMIT + EPSILON,  VDD + LIMIT - EPSILON,  True),
    (VDD,                    VDD + LIMIT + EPSILON,  False),
])
def test_node_on_a_rail_limits(before, after, passes):
    if passes:
        check_nodes(STATE, {"a_1": before}, {"a_1": after}, VDD)
    else:
        with pytest.raises(LeakageError, match=f"leakage state {WHEN}: a_1 held"):
            check_nodes(STATE, {"a_1": before}, {"a_1": after}, VDD)


@pytest.mark.parametrize("before", [LIMIT + EPSILON, VDD - LIMIT - EPSILON, 0.5 * VDD,
                                    -LIMIT - EPSILON, VDD + LIMIT + EPSILON])
@pytest.mark.parametrize("after", [0.0, 0.5 * VDD, VDD])
def test_node_off_the_rails_is_not_judged(before, after):
    check_nodes(STATE, {"a_2": before}, {"a_2": after}, VDD)


def test_flipped_latch_node_fails():
    held = {"a_1": VDD, "a_2": 0.9, "a_3": 0.0}
    levels = {"a_1": 0.01, "a_2": 0.02, "a_3": 0.0}
    with pytest.raises(LeakageError, match=rf"leakage state {WHEN}: a_1 held 1.8 V after the state "
                                           rf"sequence and sits at 0.01 V at the operating point$"):
        check_nodes(STATE, held, levels, VDD)


def test_every_moved_node_is_named_in_either_order():
    for order in (["a_1", "a_3"], ["a_3", "a_1"]):
        held = {node: VDD for node in order}
        levels = {"a_1": 0.0, "a_3": 0.5 * VDD}
        with pytest.raises(LeakageError) as raised:
            check_nodes(STATE, held, levels, VDD)
        text = str(raised.value)
        assert text.index(order[0]) < text.index(order[1])
        assert "a_1 held 1.8 V" in text and "a_3 held 1.8 V" in text


def test_node_missing_at_the_operating_point_fails():
    with pytest.raises(LeakageError, match=f"leakage state {WHEN}: no level of a_3"):
        check_nodes(STATE, {"a_1": 0.0, "a_3": VDD}, {"a_1": 0.0}, VDD)


# ------------------------------------------------------------------------------
# Outputs and readings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level, passes", [
    (VDD - LIMIT + EPSILON, True),
    (VDD - LIMIT - EPSILON, False),
    (VDD + LIMIT - EPSILON, True),
    (VDD + LIMIT + EPSILON, False),
    (0.0,                   False),
])
def test_output_level_limits(level, passes):
    if passes:
        check_outputs(STATE, {"Q": level}, VDD, "at the operating point")
    else:
        with pytest.raises(LeakageError, match=f"leakage state {WHEN}: Q sits at .* at the operating point"):
            check_outputs(STATE, {"Q": level}, VDD, "at the operating point")


def test_node_levels_go_by_position():
    values = {"node_2_0": 0.1, "node_2_1": 0.2, "node_2_2": 0.3, "node_2_3": 0.4, "node_1_0": 9.0}
    assert node_levels(values, 2, NODES, STATE, "") == {"a_1": 0.1, "a_2": 0.2, "a_3": 0.3, "q": 0.4}


def test_missing_node_level_fails():
    values = {"node_0_0": 0.1, "node_0_1": 0.2, "node_0_3": 0.4}
    with pytest.raises(LeakageError, match=f"leakage state {WHEN}: measure node_0_2 is missing after"):
        node_levels(values, 0, NODES, STATE, "after the state sequence")


@pytest.mark.parametrize("garbled", [None, "", "0.2V", "nan", float("nan"), float("inf")])
def test_garbled_node_level_fails(garbled):
    values = {"node_0_0": 0.1, "node_0_1": garbled, "node_0_2": 0.3, "node_0_3": 0.4}
    with pytest.raises(LeakageError, match=f"leakage state {WHEN}: measure node_0_1 reads"):
        node_levels(values, 0, NODES, STATE, "after the state sequence")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_delivered_current_gives_positive_power():
    assert state_power(STATE, -10e-12, VDD) == pytest.approx(0.018)


@pytest.mark.parametrize("current", [0.0, 1e-21, 10e-12])
def test_absorbed_or_zero_current_fails(current):
    with pytest.raises(LeakageError, match=f"leakage state {WHEN}: supply delivers"):
        state_power(STATE, current, VDD)


def test_smallest_delivered_current_passes():
    assert state_power(STATE, -1e-21, VDD) > 0


def test_cell_leakage_is_the_mean_in_either_order():
    for powers in ([0.01, 0.03, 0.08], [0.08, 0.03, 0.01]):
        rows = [{"power_nw": power} for power in powers]
        assert mean_power(rows) == pytest.approx(0.04)


def test_no_states_fail():
    with pytest.raises(LeakageError, match="no leakage state"):
        mean_power([])


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

LOW_Q   = {"CLK": 1, "D": 0, "Q": 0}
HIGH_Q  = {"CLK": 0, "D": 1, "Q": 1}
HELD    = [{"a_1": VDD, "a_2": 0.8, "a_3": 0.0, "q": 0.0},
           {"a_1": 0.0, "a_2": 1.1, "a_3": VDD, "q": VDD}]


def op_values(first, second, currents=(-20e-12, -5e-12)):
    values = {}
    for copy, (levels, current) in enumerate(zip((first, second), currents)):
        values.update({f"node_{copy}_{number}": levels[node] for number, node in enumerate(NODES)})
        values[f"current_{copy}"] = current
    return values


def test_operating_points_give_one_row_a_state():
    values = op_values({**HELD[0], "a_2": 0.1}, {**HELD[1], "a_2": 1.7})
    rows = operating_points(values, [LOW_Q, HIGH_Q], HELD, NODES, ["Q"], VDD)
    assert [row["when"] for row in rows] == ["CLK&!D&!Q", "!CLK&D&Q"]
    assert [row["power_nw"] for row in rows] == pytest.approx([0.036, 0.009])
    assert mean_power(rows) == pytest.approx(0.0225)


def test_latch_that_flipped_at_the_operating_point_fails():
    values = op_values(HELD[0], {**HELD[1], "a_1": VDD, "a_3": 0.0})
    with pytest.raises(LeakageError, match="leakage state !CLK&D&Q: a_1 held 0 V .*; a_3 held 1.8 V"):
        operating_points(values, [LOW_Q, HIGH_Q], HELD, NODES, ["Q"], VDD)


def test_output_that_moved_from_between_the_rails_fails():
    held = [HELD[0], {**HELD[1], "q": 0.5 * VDD}]
    values = op_values(HELD[0], {**HELD[1], "q": 0.5 * VDD})
    with pytest.raises(LeakageError, match="leakage state !CLK&D&Q: Q sits at 0.9 V at the operating point"):
        operating_points(values, [LOW_Q, HIGH_Q], held, NODES, ["Q"], VDD)


def test_missing_current_fails():
    values = op_values(HELD[0], HELD[1])
    del values["current_1"]
    with pytest.raises(LeakageError, match="leakage state !CLK&D&Q: measure current_1 is missing"):
        operating_points(values, [LOW_Q, HIGH_Q], HELD, NODES, ["Q"], VDD)


def test_garbled_current_fails():
    values = op_values(HELD[0], HELD[1])
    values["current_0"] = "-2e-11A"
    with pytest.raises(LeakageError, match="leakage state CLK&!D&!Q: measure current_0 reads"):
        operating_points(values, [LOW_Q, HIGH_Q], HELD, NODES, ["Q"], VDD)


# ------------------------------------------------------------------------------
# The decks on the extracted dfxtp_4
# ------------------------------------------------------------------------------

def test_real_states_hold(flop_context):
    result = leakage.characterise(flop_context)
    assert [row["when"] for row in result["states"]] == [cells.when_text(state)
                                                        for state in flop_context.cell.leakage_states()]
    assert all(row["power_nw"] > 0 for row in result["states"])
    assert result["cell_leakage_power_nw"] == pytest.approx(mean_power(result["states"]))


def test_real_operating_point_from_the_other_state_fails(flop_context):
    """Each copy starts from the nodes of the other, so its latches settle in the other state."""
    ctx = flop_context
    states = [{"CLK": 0, "D": 0, "Q": 0}, {"CLK": 0, "D": 0, "Q": 1}]
    nodes = leakage.probed_nodes(ctx)
    values = next(iter(ctx.run({"leakage-states": leakage.state_deck(ctx, states)}).values()))
    held = [node_levels(values, copy, nodes, state, "") for copy, state in enumerate(states)]
    values = next(iter(ctx.run({"leakage": leakage.leakage_deck(ctx, states, held[::-1])}).values()))
    with pytest.raises(LeakageError, match=r"leakage state !CLK&!D&!Q: \S+ held"):
        operating_points(values, states, held, nodes, ctx.cell.outputs, ctx.vdd)


# ------------------------------------------------------------------------------
# Clear flop sequence
# ------------------------------------------------------------------------------

CLEAR      = cells.lookup("sky130_fd_sc_hd__dfrtp_1")
RAMP       = leakage.RAMP_NS * NS
STEP       = leakage.STEP_NS * NS
UNREACHED  = {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 1}


class Recorder(Schedule):
    """A schedule that also keeps each call, to walk the cell's state model through them."""

    def __init__(self, vdd, initial):
        super().__init__(vdd, initial)
        self.calls = []

    def at(self, mid, ramp_time, **levels):
        self.calls.append((mid, levels))
        super().at(mid, ramp_time, **levels)


def level_at(source, time):
    """Level of a PWL source at a time, between its points."""
    points = source.points
    for (before, low), (after, high) in zip(points, points[1:]):
        if before <= time <= after:
            return low + (high - low) * (time - before) / (after - before)
    return points[-1][1]


def sequenced(state):
    """The schedule of the clear flop's sequence for a state, its returned time and the model's state."""
    schedule = Recorder(VDD, {pin: 0 for pin in CLEAR.inputs})
    last = leakage.SEQUENCES["flop_clear"](schedule, state, RAMP, STEP)

    # RESET_B starts low, so Q starts cleared
    reached = {pin: 0 for pin in CLEAR.state_pins}
    for _, levels in sorted(schedule.calls, key=lambda call: call[0]):
        for pin, level in levels.items():
            reached = cells.next_state(CLEAR, reached, pin, level)
    return schedule, last, reached


def test_clear_flop_has_twelve_leakage_states():
    states = CLEAR.leakage_states()
    assert len(states) == 12
    assert UNREACHED not in states


@pytest.mark.parametrize("state", CLEAR.leakage_states(), ids=cells.when_text)
def test_clear_sequence_sets_each_state(state):
    schedule, last, reached = sequenced(state)
    assert reached == state

    # every ramp is over half a ramp after the returned time, a step before the levels are read
    settled = last + RAMP / 2
    assert max(source.points[-1][0] for source in schedule.sources.values()) <= settled * (1 + 1e-12)
    assert {pin: level_at(source, settled) / VDD for pin, source in schedule.sources.items()} == pytest.approx(
        {pin: state[pin] for pin in CLEAR.inputs}, rel=0, abs=1e-12)


def test_clear_sequence_cannot_hold_q_high_while_cleared():
    _, _, reached = sequenced(UNREACHED)
    assert reached == dict(UNREACHED, Q=0)


def test_clear_state_deck_holds_one_copy_a_state(clear_context):
    states = CLEAR.leakage_states()
    deck = leakage.state_deck(clear_context, states)
    copies = [line.split()[0] for line in deck.text.splitlines() if line.startswith("x")]
    assert copies == [f"x{copy}" for copy in range(12)]
    assert len(deck.measures) == 12 * len(leakage.probed_nodes(clear_context))
