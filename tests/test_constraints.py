# ------------------------------------------------------------------------------
# test_constraints.py   Trials, searches, seeds and decks of the constraints
# ------------------------------------------------------------------------------

import math
import re
from types import SimpleNamespace

import pytest

from fortick import spice
from fortick.characterise import constraints, grid
from fortick.characterise.constraints import Frame, Outcome, Search
from fortick.characterise.context import NS, CellDecks
from fortick.characterise.delay import WINDOW_FACTOR, MeasurementError, WindowTooShort

VDD        = 1.8
FLOP       = "sky130_fd_sc_hd__dfxtp_4"
CLEAR      = "sky130_fd_sc_hd__dfrtp_1"
DATA       = constraints.FAMILIES["flop"][0]
CLOCK      = constraints.FAMILIES["flop"][1]
RELEASE    = constraints.FAMILIES["flop_clear"][1]
CLEAR_LOW  = constraints.FAMILIES["flop_clear"][3]
KINDS      = {kind.name: kind for kind in constraints.FLOP_DATA + constraints.FLOP_CLOCK
              + constraints.CLEAR_RELEASE + constraints.CLEAR_PULSE + constraints.REFERENCES
              + constraints.CLEAR_REFERENCES}
LOW_NS     = -1.0
HIGH_NS    = 1.0

# Delays to 50% and 90% in seconds by wide-margin copy
REFERENCE  = {"reference_1": (100e-12, 150e-12), "reference_0": (80e-12, 130e-12)}


# ------------------------------------------------------------------------------
# Toggling trials
# ------------------------------------------------------------------------------

def toggled(kind, half_share, most_share, **extra):
    half, most = REFERENCE[kind.reference]
    return {"half_0": half * half_share, "most_0": most * most_share, **extra}


def judge(kind, values):
    return constraints.judge(kind, values, 0, REFERENCE, VDD, "deck")


@pytest.mark.parametrize("name", ["setup_rise", "setup_fall"])
@pytest.mark.parametrize("pushed", ["half", "most"])
def test_push_out_just_inside_and_past(name, pushed):
    kind = KINDS[name]
    for share, passed in ((1.0999, True), (1.1001, False)):
        shares = {"half_share": 1.05, "most_share": 1.05, f"{pushed}_share": share}
        outcome = judge(kind, toggled(kind, **shares))
        assert outcome.passed is passed
        assert outcome.score == pytest.approx(share - 1 - constraints.PUSH_OUT, rel=1e-6)


@pytest.mark.parametrize("shares", [(1.02, 1.06), (1.06, 1.02)])
def test_larger_share_sets_the_score(shares):
    outcome = judge(KINDS["setup_rise"], toggled(KINDS["setup_rise"], *shares))
    assert outcome.passed
    assert outcome.score == pytest.approx(0.06 - constraints.PUSH_OUT, rel=1e-9)


@pytest.mark.parametrize("missing", ["half_0", "most_0"])
def test_missing_crossing_fails_without_score(missing):
    values = toggled(KINDS["setup_fall"], 1.01, 1.01)
    del values[missing]
    outcome = judge(KINDS["setup_fall"], values)
    assert outcome == Outcome(False, None, outcome.note)
    assert "90%" in outcome.note


def test_move_back_fails_with_small_push_out():
    outcome = judge(KINDS["setup_rise"], toggled(KINDS["setup_rise"], 1.01, 1.01, back_0=1.2e-9))
    assert not outcome.passed
    assert outcome.score is None
    assert "moved back" in outcome.note


@pytest.mark.parametrize("name, value", [
    ("half_0",  0.0),
    ("most_0",  0.0),
    ("half_0",  -20e-12),
    ("most_0",  -1e-15),
])
def test_delay_not_after_the_clock(name, value):
    values = toggled(KINDS["setup_rise"], 1.01, 1.01)
    values[name] = value
    with pytest.raises(MeasurementError, match="not after the clock"):
        judge(KINDS["setup_rise"], values)


@pytest.mark.parametrize("name", ["half_0", "most_0", "back_0"])
@pytest.mark.parametrize("value", ["1.1e-10", math.nan, math.inf, True, False])
def test_garbled_delay(name, value):
    values = toggled(KINDS["setup_rise"], 1.01, 1.01)
    values[name] = value
    with pytest.raises(MeasurementError, match=f"measure {name} is missing or not a number"):
        judge(KINDS["setup_rise"], values)


# ------------------------------------------------------------------------------
# Own references
# ------------------------------------------------------------------------------

FAST_REFERENCE = (100e-12, 150e-12)
SLOW_REFERENCE = (200e-12, 300e-12)


def test_kind_names_its_reference():
    assert KINDS["setup_rise"].reference == "reference_1"
    assert KINDS["hold_rise_toggle"].reference == "reference_0"
    assert KINDS["recovery_rise"].reference == "reference_1"
    assert KINDS["clear_clock_high"].reference == "clear_reference_high"
    assert KINDS["clear_clock_low"].reference == "clear_reference_low"


@pytest.mark.parametrize("name, own, other", [
    ("setup_rise",        "reference_1",           "reference_0"),
    ("setup_fall",        "reference_0",           "reference_1"),
    ("hold_fall_toggle",  "reference_1",           "reference_0"),
    ("recovery_rise",     "reference_1",           "reference_0"),
    ("clear_clock_high",  "clear_reference_high",  "clear_reference_low"),
    ("clear_clock_low",   "clear_reference_low",   "clear_reference_high"),
])
@pytest.mark.parametrize("own_delays, other_delays", [(FAST_REFERENCE, SLOW_REFERENCE),
                                                      (SLOW_REFERENCE, FAST_REFERENCE)])
def test_kind_judged_against_its_own_reference(name, own, other, own_delays, other_delays):
    # 20% later than the fast reference, 40% earlier than the slow one
    values = {"half_0": 1.2 * FAST_REFERENCE[0], "most_0": 1.2 * FAST_REFERENCE[1]}
    outcome = constraints.judge(KINDS[name], values, 0, {own: own_delays, other: other_delays}, VDD, "deck")
    share = 0.2 if own_delays == FAST_REFERENCE else -0.4
    assert outcome.passed is (share <= constraints.PUSH_OUT)
    assert outcome.score == pytest.approx(share - constraints.PUSH_OUT, rel=1e-9)


@pytest.mark.parametrize("name", ["setup_rise", "clear_clock_high"])
def test_missing_own_reference_fails(name):
    references = {"reference_0": FAST_REFERENCE, "clear_reference_low": FAST_REFERENCE}
    values = {"half_0": 1.2 * FAST_REFERENCE[0], "most_0": 1.2 * FAST_REFERENCE[1]}
    with pytest.raises(KeyError, match=KINDS[name].reference):
        constraints.judge(KINDS[name], values, 0, references, VDD, "deck")


# ------------------------------------------------------------------------------
# Still trials
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, rail", [("hold_rise_still", 0.0), ("hold_fall_still", VDD)])
@pytest.mark.parametrize("excursion, passed", [
    (0.05,   True),
    (0.099,  True),
    (0.101,  False),
    (0.15,   False),
])
def test_runt_on_either_rail(name, rail, excursion, passed):
    kind = KINDS[name]
    peak = excursion * VDD if rail == 0.0 else VDD - excursion * VDD
    outcome = judge(kind, {"peak_0": peak})
    assert outcome.passed is passed
    assert outcome.score == pytest.approx(excursion - constraints.EXCURSION_SHARE, rel=1e-9)


@pytest.mark.parametrize("values", [{}, {"peak_0": "0.1"}, {"peak_0": math.nan}, {"peak_0": False},
                                    {"peak_1": 0.01}])
def test_still_trial_without_a_peak(values):
    with pytest.raises(MeasurementError, match="measure peak_0 is missing or not a number"):
        judge(KINDS["hold_rise_still"], values)


# ------------------------------------------------------------------------------
# Searches on made-up responses
# ------------------------------------------------------------------------------

def run(search, respond):
    offset = search.next_offset()
    while offset is not None:
        search.record(offset, respond(offset))
        offset = search.next_offset()
    return search


# Each response passes by the offset itself, so that rounding of its figure cannot move the
# boundary, while the score follows the figure. The root and the exponential bend away from
# the hyperbola that the secant assumes, and close in time only by falling back to the middle.
def hyperbola(a, x0):
    boundary = x0 + a / constraints.PUSH_OUT

    def respond(x):
        if x <= x0:
            return Outcome(False, None, "no crossing")
        return Outcome(x >= boundary, a / (x - x0) - constraints.PUSH_OUT, "")
    return boundary, respond


def logarithm(tau, a, x0, d0):
    boundary = x0 + a / math.expm1(constraints.PUSH_OUT * d0 / tau)

    def respond(x):
        if x <= x0:
            return Outcome(False, None, "no crossing")
        return Outcome(x >= boundary, tau * math.log1p(a / (x - x0)) / d0 - constraints.PUSH_OUT, "")
    return boundary, respond


def root(a, x0):
    boundary = x0 + (a / constraints.PUSH_OUT) ** 2

    def respond(x):
        if x <= x0:
            return Outcome(False, None, "no crossing")
        return Outcome(x >= boundary, a / math.sqrt(x - x0) - constraints.PUSH_OUT, "")
    return boundary, respond


def exponential(rate, boundary):
    def respond(x):
        return Outcome(x >= boundary, constraints.PUSH_OUT * (math.exp(rate * (boundary - x)) - 1), "")
    return boundary, respond


def step(boundary):
    def respond(x):
        excursion = 0.001 if x >= boundary else 0.9
        return Outcome(x >= boundary, excursion - constraints.EXCURSION_SHARE, "")
    return boundary, respond


RESPONSES = {
    "hyperbola near":     ("setup_rise",       hyperbola(0.004, 0.05)),
    "hyperbola negative": ("hold_fall_toggle", hyperbola(0.0123, -0.3)),
    "logarithm":          ("setup_fall",       logarithm(0.03, 0.01, -0.02, 0.2)),
    "logarithm steep":    ("hold_rise_toggle", logarithm(0.01, 0.05, 0.1, 0.15)),
    "square root":        ("setup_rise",       root(0.0173, 0.05)),
    "exponential":        ("hold_rise_toggle", exponential(40.0, 0.08)),
    "still":              ("hold_rise_still",  step(0.0371)),
    "still negative":     ("hold_fall_still",  step(-0.21234)),
}


@pytest.mark.parametrize("response", RESPONSES)
@pytest.mark.parametrize("distance", [-0.3, -0.02, 0.02, 0.3])
def test_search_closes_just_above_the_boundary(response, distance):
    name, (boundary, respond) = RESPONSES[response]
    search = run(Search(KINDS[name], boundary + distance, constraints.FIRST_STEP_NS, LOW_NS, HIGH_NS), respond)
    assert search.failure == ""
    assert boundary <= search.result <= boundary + constraints.RESOLUTION_NS * (1 + 1e-9)
    assert len(search.trials) <= constraints.ITERATIONS
    assert not search.floored


def pushed(push_out):
    return Outcome(push_out <= constraints.PUSH_OUT, push_out - constraints.PUSH_OUT, "")


def bracketed(trials):
    """A setup search with its trials recorded, at its first trial inside the bracket."""
    search = Search(KINDS["setup_rise"], 0.3, constraints.FIRST_STEP_NS, LOW_NS, HIGH_NS)
    for offset, outcome in trials:
        search.record(offset, outcome)
    return search


# Push-outs of 0.0995 at 0.2 ns and 0.05 at 0.3 ns put the hyperbola's root at 0.1995 ns, beside
# the passing trial at 0.2 ns
@pytest.mark.parametrize("order", [0, 1])
def test_root_beside_a_trial_keeps_the_guard(order):
    trials = [(0.0, Outcome(False, None, "no crossing")), (0.3, pushed(0.05)), (0.2, pushed(0.0995))]
    search = bracketed(trials if order else [trials[0], trials[2], trials[1]])
    offset = search.next_offset()
    assert offset == pytest.approx(0.2 - constraints.GUARD_SHARE * 0.2, rel=1e-9)


def test_guard_gives_way_to_the_margin_on_a_narrow_bracket():
    width = constraints.GUARD_WIDTHS * constraints.RESOLUTION_NS * 0.9
    trials = [(0.2 - width, Outcome(False, None, "no crossing")), (0.3, pushed(0.05)), (0.2, pushed(0.0999))]
    offset = bracketed(trials).next_offset()
    margin = constraints.CLAMP_SHARE * constraints.RESOLUTION_NS
    assert 0.2 - width / 2 < offset <= 0.2 - margin * (1 - 1e-9)


def test_root_outside_the_bracket_takes_the_middle():
    # push-outs that fall towards the fail side put the root above the passing trial
    trials = [(0.0, Outcome(False, None, "no crossing")), (0.2, pushed(0.02)), (0.3, pushed(0.05))]
    assert bracketed(trials).next_offset() == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("small, passed", [(constraints.MODEL_PUSH_OUT * 0.99, "middle"),
                                           (constraints.MODEL_PUSH_OUT * 1.01, "root")])
def test_push_outs_below_the_model_floor_are_not_fitted(small, passed):
    trials = [(0.0, Outcome(False, None, "no crossing")), (0.2, pushed(0.05)), (0.3, pushed(small))]
    search = bracketed(trials)
    offset = search.next_offset()
    assert (offset == pytest.approx(0.1, rel=1e-12)) is (passed == "middle")


def test_trial_step_share_of_the_edge():
    assert constraints.trial_step(0.025) == pytest.approx(constraints.TRIAL_STEP_SHARE * 0.025 * NS, rel=1e-12)


@pytest.mark.parametrize("seed", [0.0, 0.2])
def test_pulse_passing_at_low_is_floored(seed):
    low = 0.0167
    search = run(Search(KINDS["high_capture_1"], seed, constraints.FIRST_STEP_NS, low, HIGH_NS, floor=True),
                 lambda x: Outcome(True, -0.05, ""))
    assert search.floored
    assert search.result == low
    assert search.failure == ""
    assert search.trials[-1][0] == low


def test_pulse_above_low_is_not_floored():
    boundary, respond = hyperbola(0.02, 0.1)
    search = run(Search(KINDS["low_capture_0"], 0.0, constraints.FIRST_STEP_NS, 0.0167, HIGH_NS, floor=True),
                 respond)
    assert not search.floored
    assert boundary <= search.result <= boundary + constraints.RESOLUTION_NS * (1 + 1e-9)


def test_passing_at_low_without_floor_fails():
    search = run(Search(KINDS["setup_rise"], LOW_NS, constraints.FIRST_STEP_NS, LOW_NS, HIGH_NS),
                 lambda x: Outcome(True, -0.05, ""))
    assert search.result is None
    assert search.failure == "every trial passes up to the offset limit of -1.0000 ns"


@pytest.mark.parametrize("name", ["setup_rise", "hold_rise_still"])
def test_failing_up_to_high(name):
    search = run(Search(KINDS[name], 0.1, constraints.FIRST_STEP_NS, LOW_NS, HIGH_NS),
                 lambda x: Outcome(False, None, "no crossing"))
    assert search.result is None
    assert search.failure == "every trial fails up to the offset limit of 1.0000 ns"
    assert search.trials[-1][0] == HIGH_NS


def test_search_out_of_iterations(monkeypatch):
    monkeypatch.setattr(constraints, "ITERATIONS", 3)
    _, respond = hyperbola(0.004, 0.05)
    search = run(Search(KINDS["setup_rise"], 0.5, constraints.FIRST_STEP_NS, LOW_NS, HIGH_NS), respond)
    assert search.result is None
    assert len(search.trials) == 3
    assert re.match(r"not closed after 3 trials, bracket none to 0\.3500 ns$", search.failure)


# ------------------------------------------------------------------------------
# Reference copies
# ------------------------------------------------------------------------------

def reference_frame(phase):
    return Frame(clock_slew=0.01, data_slew=0.01, clock_ramp=0.0167 * NS, data_ramp=0.0167 * NS,
                 fast_ramp=0.0167 * NS, phase=phase, reach=1.0167 * NS, prepare=0.1167 * NS, fall=0.6167 * NS,
                 data_set=0.375 * NS, edge=1.7 * NS, tail=phase, stop=1.7 * NS + phase / 2)


SLOW_DATA = Frame(clock_slew=0.01, data_slew=1.5, clock_ramp=0.0167 * NS, data_ramp=2.5 * NS, fast_ramp=0.0167 * NS,
                  phase=1.0 * NS, reach=1.85 * NS, prepare=0.1167 * NS, fall=0.6167 * NS, data_set=0.375 * NS,
                  edge=4.0 * NS, tail=1.0 * NS, stop=4.5 * NS)
RESET_KINDS = {kind.name: kind for kind in constraints.CLEAR_RELEASE}


@pytest.mark.parametrize("name, offset, stop_ns", [
    ("setup_rise",       0.5,   4.5),
    ("recovery_rise",    0.5,   4.5),
    ("hold_rise_toggle", -1.8,  4.5),                      # the ramp ends 1.05 ns before the half tail
    ("hold_rise_toggle", -1.7,  4.0 - 1.7 + 1.25 + 1.0),   # and here 0.95 ns, just past it
    ("hold_rise_still",  0.5,   4.0 + 0.5 + 1.25 + 1.0),
    ("removal_rise",     0.5,   4.0 + 0.5 + 1.25 + 1.0),
    ("high_capture_0",   0.6,   4.0 + 0.6 + 0.00835 + 1.0),
    ("low_capture_1",    0.9,   4.5),                      # moves a ramp before the edge only
    ("clear_clock_high", 0.6,   4.0 + 0.6 + 0.00835 + 1.0),
])
def test_deck_runs_a_tail_past_the_latest_moved_edge(name, offset, stop_ns):
    kind = KINDS.get(name) or RESET_KINDS[name]
    assert constraints.deck_stop(SLOW_DATA, [(kind, offset)]) == pytest.approx(stop_ns * NS, rel=1e-12)


@pytest.mark.parametrize("offsets", [(0.2, 0.6), (0.6, 0.2)])
def test_deck_stop_follows_the_latest_of_several(offsets):
    trials = [(KINDS["hold_rise_still"], offsets[0]), (RESET_KINDS["removal_rise"], offsets[1])]
    assert constraints.deck_stop(SLOW_DATA, trials) == pytest.approx((4.0 + 0.6 + 1.25 + 1.0) * NS, rel=1e-12)


def reference_values(**changes):
    values = {"half_ref1": 100e-12, "most_ref1": 150e-12, "edge_ref1": 40e-12,
              "half_ref0": 80e-12,  "most_ref0": 200e-12, "edge_ref0": 30e-12}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def read_reference(values, phase=1.0 * NS, family=DATA):
    return constraints.read_reference(values, family, reference_frame(phase), "deck")


@pytest.mark.parametrize("edges, fastest", [((40e-12, 30e-12), 0.03), ((30e-12, 40e-12), 0.03)])
def test_reference_delays_and_fastest_edge(edges, fastest):
    reference, edge = read_reference(reference_values(edge_ref1=edges[0], edge_ref0=edges[1]))
    assert reference == {"reference_1": (100e-12, 150e-12), "reference_0": (80e-12, 200e-12)}
    assert edge == pytest.approx(fastest, rel=1e-9)


@pytest.mark.parametrize("name", ["half_ref1", "most_ref1", "edge_ref1", "half_ref0", "most_ref0", "edge_ref0"])
def test_reference_without_a_measure(name):
    with pytest.raises(WindowTooShort, match="did not settle"):
        read_reference(reference_values(**{name: None}))


@pytest.mark.parametrize("value", [0, 1])
def test_reference_moving_back(value):
    with pytest.raises(WindowTooShort, match=f"copy ref{value} did not settle"):
        read_reference(reference_values(**{f"back_ref{value}": 2e-9}))


@pytest.mark.parametrize("changes", [
    {"half_ref1": 150e-12},
    {"half_ref0": 250e-12},
    {"half_ref1": 0.0},
    {"half_ref0": -10e-12},
    {"edge_ref1": 0.0},
])
def test_reference_out_of_order(changes):
    with pytest.raises(MeasurementError, match="out of order") as raised:
        read_reference(reference_values(**changes))
    assert not isinstance(raised.value, WindowTooShort)


@pytest.mark.parametrize("changes", [{"most_ref1": "1.5e-10"}, {"edge_ref0": math.nan}, {"half_ref0": True}])
def test_garbled_reference(changes):
    with pytest.raises(MeasurementError, match="not a number") as raised:
        read_reference(reference_values(**changes))
    assert not isinstance(raised.value, WindowTooShort)


def test_reference_phase_just_long_enough_and_just_short():
    needed = WINDOW_FACTOR * 200e-12
    read_reference(reference_values(), phase=needed * (1 + 1e-6))
    with pytest.raises(WindowTooShort, match="copy ref0 needs a phase of 0.6 ns"):
        read_reference(reference_values(), phase=needed * (1 - 1e-6))


def test_copy_tags():
    # a measure name past 20 characters runs into its value in ngspice's output
    references = constraints.REFERENCES + constraints.CLEAR_REFERENCES
    tags = [constraints.copy_tag(None, kind) for kind in references]
    assert tags == ["ref1", "ref0", "refhigh", "reflow"]
    assert max(len(f"{name}_{tag}") for name in ("half", "most", "back", "edge") for tag in tags) <= 20
    assert constraints.copy_tag(3, KINDS["clear_clock_high"]) == "3"


# Clear references fall to 0, the side with the clock high being the slower here
def clear_values(**changes):
    values = {"half_refhigh": 120e-12, "most_refhigh": 190e-12, "edge_refhigh": 45e-12,
              "half_reflow":  90e-12,  "most_reflow":  140e-12, "edge_reflow":  35e-12}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


@pytest.mark.parametrize("edges", [(45e-12, 35e-12), (35e-12, 45e-12)])
def test_clear_references_by_name(edges):
    values = clear_values(edge_refhigh=edges[0], edge_reflow=edges[1])
    reference, edge = read_reference(values, family=CLEAR_LOW)
    assert reference == {"clear_reference_high": (120e-12, 190e-12), "clear_reference_low": (90e-12, 140e-12)}
    assert edge == pytest.approx(0.035, rel=1e-9)


def test_clear_references_are_not_the_flop_references():
    with pytest.raises(WindowTooShort, match="copy refhigh did not settle"):
        read_reference(reference_values(), family=CLEAR_LOW)
    with pytest.raises(WindowTooShort, match="copy ref1 did not settle"):
        read_reference(clear_values(), family=DATA)


@pytest.mark.parametrize("name", ["half_refhigh", "most_refhigh", "edge_refhigh",
                                  "half_reflow", "most_reflow", "edge_reflow"])
def test_clear_reference_without_a_measure(name):
    with pytest.raises(WindowTooShort, match=f"copy ref{name.split('_ref')[1]} did not settle"):
        read_reference(clear_values(**{name: None}), family=CLEAR_LOW)


@pytest.mark.parametrize("changes, says", [
    ({"most_reflow": "1.4e-10"},   "not a number"),
    ({"half_refhigh": math.inf},   "not a number"),
    ({"edge_reflow": False},       "not a number"),
    ({"half_reflow": 150e-12},     "out of order"),
    ({"edge_refhigh": -1e-12},     "out of order"),
])
def test_garbled_clear_reference(changes, says):
    with pytest.raises(MeasurementError, match=says) as raised:
        read_reference(clear_values(**changes), family=CLEAR_LOW)
    assert not isinstance(raised.value, WindowTooShort)


def test_clear_reference_moving_back():
    with pytest.raises(WindowTooShort, match="copy reflow did not settle"):
        read_reference(clear_values(back_reflow=2e-9), family=CLEAR_LOW)


# ------------------------------------------------------------------------------
# Table entries
# ------------------------------------------------------------------------------

def found(results, failed=()):
    return {"searches": {kind.name: {"result": None if kind.name in failed else results.get(kind.name, 0.01),
                                     "failure": "every trial fails" if kind.name in failed else "",
                                     "floored": False}
                         for kind in DATA.kinds}}


HOLD_RISE = ("hold_rising", "rise_constraint")


@pytest.mark.parametrize("toggle, still", [(0.03, 0.05), (0.05, 0.03)])
def test_entry_keeps_the_largest(toggle, still):
    item = found({"hold_rise_toggle": toggle, "hold_rise_still": still, "setup_rise": 0.2})
    assert constraints.entry(item, HOLD_RISE, DATA) == 0.05
    assert constraints.entry(item, ("setup_rising", "rise_constraint"), DATA) == 0.2


@pytest.mark.parametrize("failed", ["hold_rise_toggle", "hold_rise_still"])
def test_entry_of_a_failed_search(failed):
    item = found({"hold_rise_toggle": 0.03, "hold_rise_still": 0.05}, failed=(failed,))
    assert constraints.entry(item, HOLD_RISE, DATA) is None
    assert constraints.entry(item, ("hold_rising", "fall_constraint"), DATA) == 0.01


def test_failures_name_kind_and_pair():
    store = {(0.01, 0.5): found({}), (1.5, 0.01): found({}, failed=("hold_rise_still",))}
    assert constraints.failures(store, HOLD_RISE, DATA) == [
        "hold_rise_still at 1.5 and 0.01 ns: every trial fails"]
    assert constraints.failures(store, ("hold_rising", "fall_constraint"), DATA) == []


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

SLEWS    = [0.01, 0.5, 1.5]
LOADS    = [0.02, 0.3, 1.0]
WIDTHS   = [0.30, 0.18, 0.22]
TABLE    = [[0.10, 0.12, 0.20],
            [0.05, 0.08, 0.15],
            [0.02, 0.06, 0.30]]


@pytest.mark.parametrize("x, expected", [
    (0.255,  0.30 - 0.12 * 0.5),          # first interval, halfway
    (1.25,   0.18 + 0.04 * 0.75),         # last interval
    (2.0,    0.18 + 0.04 * 1.5),          # past the end
    (0.0,    0.30 + 0.12 * 0.01 / 0.49),  # before the start
    (0.5,    0.18),                       # inner point
])
def test_linear_lookup(x, expected):
    assert grid.linear(SLEWS, WIDTHS, x) == pytest.approx(expected, rel=1e-12)
    assert constraints.lookup(WIDTHS, CLOCK, SLEWS, None, (x, x)) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index, values", [
    (SLEWS,   [0.30, 0.18]),
    (SLEWS,   [0.30, 0.18, 0.22, 0.40]),
    ([0.01],  [0.30]),
])
def test_linear_shape(index, values):
    with pytest.raises(ValueError, match="as many values as index points"):
        grid.linear(index, values, 0.2)


@pytest.mark.parametrize("x, y, expected", [
    (0.255,  0.16,  (0.10 + 0.12 + 0.05 + 0.08) / 4),      # first cell, centre
    (1.0,    0.65,  (0.08 + 0.15 + 0.06 + 0.30) / 4),      # last cell, centre
    # last along the slews and first along the loads, 0.0275 and 0.065 at u = 0.75, then v = 0.25
    (1.25,   0.09,  0.0275 * 0.75 + 0.065 * 0.25),
    # past both ends, 0.05 and 0.375 at u = 1.5, then v = 1.5
    (2.0,    1.35,  0.05 + 1.5 * (0.375 - 0.05)),
])
def test_bilinear_lookup(x, y, expected):
    assert constraints.lookup(TABLE, DATA, SLEWS, LOADS, (x, y)) == pytest.approx(expected, rel=1e-12)


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

RESULTS = {"setup_rise": 0.11, "setup_fall": 0.13, "hold_rise_toggle": -0.02,
           "hold_rise_still": -0.01, "hold_fall_toggle": 0.03, "hold_fall_still": 0.04}

# Table entries of RESULTS, the larger of the two forms of each hold table
ENTRIES = {("setup_rising", "rise_constraint"): 0.11, ("setup_rising", "fall_constraint"): 0.13,
           ("hold_rising", "rise_constraint"): -0.01, ("hold_rising", "fall_constraint"): 0.04}


def shifted(change):
    return found({name: result + change for name, result in RESULTS.items()})


def by_kind(values, family=DATA):
    """A value of each table spread over the kinds of that table."""
    return {kind.name: values[kind.table] for kind in family.kinds}


def test_first_seeds():
    seeds, steps = constraints.seeds_from(DATA, {}, (0.01, 0.01))
    assert seeds == {kind.name: constraints.FIRST_SEEDS_NS[kind.moved] for kind in DATA.kinds}
    assert steps == {kind.name: constraints.FIRST_STEP_NS for kind in DATA.kinds}


def test_seeds_from_one_pair_are_its_table_entries():
    seeds, steps = constraints.seeds_from(DATA, {(0.01, 0.5): shifted(0.0)}, (0.5, 0.5))
    assert seeds == by_kind(ENTRIES)
    step = constraints.STEP_NS + constraints.STEP_PER_SLEW * 0.49
    assert steps == pytest.approx({name: step for name in RESULTS}, rel=1e-12)


@pytest.mark.parametrize("first, second, pair", [
    ((0.5, 0.5),  (1.0, 0.5),  (1.5, 0.5)),    # along the related slew
    ((0.5, 0.5),  (0.5, 1.0),  (0.5, 1.5)),    # along the constrained slew
    ((1.5, 0.5),  (1.0, 0.5),  (0.5, 0.5)),    # toward smaller slews
])
def test_two_pairs_extrapolate_in_log_slew(first, second, pair):
    # entries fall by 0.02 ns from first to second, and pair lies on the same line in log slew
    store = {first: shifted(0.02), second: shifted(0.0)}
    seeds, steps = constraints.seeds_from(DATA, store, pair)
    axis = 0 if first[0] != second[0] else 1
    share = math.log(pair[axis] / second[axis]) / math.log(second[axis] / first[axis])
    assert seeds == pytest.approx(by_kind({table: value - 0.02 * share for table, value in ENTRIES.items()}),
                                  rel=1e-9)
    distance = max(abs(a - b) for a, b in zip(second, pair))
    assert steps == pytest.approx({name: constraints.STEP_NS + constraints.STEP_PER_SLEW * distance
                                   for name in RESULTS}, rel=1e-9)


def quadratic(pair):
    x, y = math.log(pair[0]), math.log(pair[1])
    return 0.05 + 0.01 * x - 0.02 * y + 0.003 * x * y + 0.002 * x * x - 0.001 * y * y


SEVEN = [(0.01, 0.01), (0.01, 0.5), (0.5, 0.01), (0.5, 0.5), (1.5, 0.01), (0.01, 1.5), (1.5, 1.5)]


def store_of(function, pairs):
    return {pair: found({name: function(pair) for name in RESULTS}) for pair in pairs}


def test_prediction_recovers_a_quadratic_in_log_slew():
    # with six nearest pairs and one spare, a quadratic is found exactly, so the step is the
    # resolution, in the last interval and off the grid on both axes
    pair = (1.0, 0.9)
    seeds, steps = constraints.seeds_from(DATA, store_of(quadratic, SEVEN), pair)
    assert seeds == pytest.approx({name: quadratic(pair) for name in RESULTS}, abs=1e-12)
    assert steps == pytest.approx({name: constraints.RESOLUTION_NS for name in RESULTS}, rel=1e-9)


def test_prediction_error_sets_a_step_below_the_rule():
    def bent(pair):
        return quadratic(pair) + 0.004 * math.sqrt(pair[0] * pair[1])
    pair = (1.0, 0.9)
    seeds, steps = constraints.seeds_from(DATA, store_of(bent, SEVEN), pair)
    error = abs(seeds["setup_rise"] - bent(pair))
    rule = constraints.STEP_NS + constraints.STEP_PER_SLEW * 0.6
    assert 0 < error < 0.002
    assert constraints.RESOLUTION_NS < steps["setup_rise"] < rule
    assert len(set(steps.values())) == 1


def test_prediction_of_a_pulse_family_along_the_diagonal():
    widths = {"high_capture_1": 0.1, "high_capture_0": 0.12, "low_capture_1": 0.2, "low_capture_0": 0.25}
    line = {("min_pulse_width", "rise_constraint"): (0.12, 0.03), ("min_pulse_width", "fall_constraint"): (0.25, 0.05)}
    store = {}
    for slew in (0.01, 0.1, 0.5):
        searches = {}
        for kind in CLOCK.kinds:
            base, slope = line[kind.table]
            result = base + slope * math.log(slew) - (0.001 if widths[kind.name] < base else 0.0)
            searches[kind.name] = {"result": result, "failure": ""}
        store[(slew, slew)] = {"searches": searches}
    seeds, steps = constraints.seeds_from(CLOCK, store, (1.5, 1.5))
    expected = {table: base + slope * math.log(1.5) for table, (base, slope) in line.items()}
    assert seeds == pytest.approx(by_kind(expected, CLOCK), abs=1e-12)
    assert steps == pytest.approx({kind.name: constraints.RESOLUTION_NS for kind in CLOCK.kinds}, rel=1e-9)


def test_failed_pair_is_left_out_of_the_prediction():
    store = {(1.0, 0.5): found(RESULTS, failed=("setup_fall",)), (0.5, 0.5): shifted(0.02)}
    seeds, steps = constraints.seeds_from(DATA, store, (1.5, 0.5))
    assert seeds == pytest.approx(by_kind({table: value + 0.02 for table, value in ENTRIES.items()}), rel=1e-9)
    step = constraints.STEP_NS + constraints.STEP_PER_SLEW * 1.0
    assert steps == pytest.approx({name: step for name in RESULTS}, rel=1e-9)


def test_only_failed_pairs_give_first_seeds():
    store = {(0.01, 0.01): found(RESULTS, failed=("setup_rise",))}
    seeds, steps = constraints.seeds_from(DATA, store, (0.5, 0.01))
    assert seeds == {kind.name: constraints.FIRST_SEEDS_NS[kind.moved] for kind in DATA.kinds}
    assert steps == {kind.name: constraints.FIRST_STEP_NS for kind in DATA.kinds}


# ------------------------------------------------------------------------------
# Seed library
# ------------------------------------------------------------------------------

INDEX    = [0.01, 0.5, 1.5]
SETUP    = [[0.10, 0.20, 0.30], [0.05, 0.15, 0.27], [0.01, 0.12, 0.25]]
LIBRARY  = {("setup_rising", "rise_constraint"):  (INDEX, INDEX, SETUP),
            ("setup_rising", "fall_constraint"):  (INDEX, INDEX, [[value + 0.04 for value in row] for row in SETUP]),
            ("hold_rising", "rise_constraint"):   (INDEX, INDEX, [[-value for value in row] for row in SETUP]),
            ("hold_rising", "fall_constraint"):   (INDEX, INDEX, [[0.02 - value for value in row] for row in SETUP])}


@pytest.mark.parametrize("pair, row, column", [((0.01, 0.01), 0, 0), ((1.5, 0.5), 2, 1), ((0.5, 1.5), 1, 2)])
def test_library_seeds_on_its_grid(pair, row, column):
    seeds, steps = constraints.seeds_from(DATA, store_of(quadratic, SEVEN), pair, LIBRARY)
    assert seeds == by_kind({table: values[row][column] for table, (_, _, values) in LIBRARY.items()})
    assert steps == {name: constraints.RESOLUTION_NS for name in RESULTS}


@pytest.mark.parametrize("pair", [(1.0, 0.5), (0.5, 0.5 * (1 + 1e-5))], ids=["off the grid", "just off"])
def test_library_without_the_pair_falls_back_to_the_prediction(pair):
    seeds, _ = constraints.seeds_from(DATA, store_of(quadratic, SEVEN), pair, LIBRARY)
    assert seeds == pytest.approx({name: quadratic(pair) for name in RESULTS}, abs=1e-12)


def test_grid_match_within_rounding():
    pair = (0.5 * (1 + 1e-8), 1.5)
    assert constraints.library_value(LIBRARY[("setup_rising", "rise_constraint")], pair, False) == 0.27


def test_library_without_a_table_predicts_that_table_alone():
    library = {table: item for table, item in LIBRARY.items() if table[0] != "hold_rising"}
    seeds, steps = constraints.seeds_from(DATA, store_of(quadratic, SEVEN), (0.5, 0.5), library)
    assert seeds["setup_rise"] == 0.15 and steps["setup_rise"] == constraints.RESOLUTION_NS
    for name in ("hold_rise_toggle", "hold_rise_still", "hold_fall_toggle", "hold_fall_still"):
        assert seeds[name] == pytest.approx(quadratic((0.5, 0.5)), abs=1e-12)


def test_library_seeds_a_pulse_table():
    library = {("min_pulse_width", "rise_constraint"): (INDEX, None, [0.16, 0.83, 2.5]),
               ("min_pulse_width", "fall_constraint"): (INDEX, None, [0.22, 0.84, 2.5])}
    seeds, _ = constraints.seeds_from(CLOCK, {}, (0.5, 0.5), library)
    assert seeds == {"high_capture_1": 0.83, "high_capture_0": 0.83, "low_capture_1": 0.84, "low_capture_0": 0.84}


@pytest.mark.parametrize("response", ["hyperbola near", "hyperbola negative", "logarithm", "still"])
@pytest.mark.parametrize("distance", [-0.05, 0.05])
def test_seed_far_off_still_finds_the_boundary(response, distance):
    name, (boundary, respond) = RESPONSES[response]
    search = run(Search(KINDS[name], boundary + distance, constraints.RESOLUTION_NS, LOW_NS, HIGH_NS), respond)
    assert search.failure == ""
    assert boundary <= search.result <= boundary + constraints.RESOLUTION_NS * (1 + 1e-9)


@pytest.mark.parametrize("response", list(RESPONSES))
def test_seed_on_the_boundary_takes_two_trials(response):
    name, (boundary, respond) = RESPONSES[response]
    search = run(Search(KINDS[name], boundary, constraints.RESOLUTION_NS, LOW_NS, HIGH_NS), respond)
    assert search.result == boundary
    assert len(search.trials) == 2


# ------------------------------------------------------------------------------
# Lockstep decks
# ------------------------------------------------------------------------------

class StandIn(CellDecks):
    """A flop context without kit, netlist or pool."""

    vdd = VDD
    ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    cell = SimpleNamespace(name=FLOP, outputs=("Q",))
    conventions = SimpleNamespace(
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
        full_swing_time=lambda slew: slew / 0.6,
    )

    def deck(self, template, title, body, measures, stop, max_step, may_fail=()):
        return spice.fill(template, title=title, measures=measures, may_fail=may_fail,
                          models="models.lib", process="tt", netlist="cells.spice", temp="25",
                          vdd=f"{self.vdd:g}", body="\n".join(body), step=spice.spice_number(max_step),
                          stop=spice.spice_number(stop), max_step=spice.spice_number(max_step),
                          min_break=spice.spice_number(max_step * 1e-3))


class ClearStandIn(StandIn):
    """A clear flop context without kit, netlist or pool."""

    ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    cell = SimpleNamespace(name=CLEAR, outputs=("Q",))


def points(deck, source):
    """(time, voltage) points of one PWL source."""
    line = next(line for line in deck.text.splitlines() if line.startswith(f"v{source} "))
    numbers = [float(word) for word in re.search(r"PWL\((.*)\)", line)[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def sources(deck):
    """Names of the PWL sources of a deck."""
    return re.findall(r"^v(\S+) \S+ 0 PWL\(", deck.text, re.MULTILINE)


def initial_level(deck, source):
    return round(points(deck, source)[0][1] / VDD)


def edges(deck, source):
    """(50% time in ns, level reached, ramp time in ns) of each ramp of one PWL source."""
    found = points(deck, source)
    return [((start + end) / 2 / NS, round(after / VDD), (end - start) / NS)
            for (start, before), (end, after) in zip(found, found[1:]) if before != after]


def ramps(deck, source):
    """(50% time in ns, level reached) of each ramp of one PWL source."""
    return [(mid, level) for mid, level, _ in edges(deck, source)]


def check_ramps(deck, source, *expected):
    found = ramps(deck, source)
    assert [level for _, level in found] == [level for _, level in expected]
    assert [time for time, _ in found] == pytest.approx([time / NS for time, _ in expected], rel=1e-8, abs=0)


def test_data_deck():
    ctx = StandIn()
    times = constraints.frame(ctx, 0.01, 0.5, 2.0 * NS)
    trials = [(KINDS["setup_rise"], 0.3), (KINDS["hold_rise_still"], 0.2), (KINDS["hold_fall_toggle"], -0.4)]
    deck = constraints.lockstep_deck(ctx, DATA, times, trials, 1e-12)

    # data edges about the measured clock edge
    check_ramps(deck, "d_0", (times.edge - 0.3 * NS, 1))
    check_ramps(deck, "d_1", (times.edge + 0.2 * NS, 1))
    check_ramps(deck, "d_2", (times.data_set, 1), (times.edge - 0.4 * NS, 0))
    for copy in range(3):
        check_ramps(deck, f"clk_{copy}", (times.prepare, 1), (times.fall, 0), (times.edge, 1))

    # measures that a failing trial may lack
    assert "peak_1" in deck.measures
    assert deck.may_fail == ["half_0", "most_0", "back_0", "half_2", "most_2", "back_2"]

    # the still hold copy's data edge ends after the frame's stop less a phase, so the deck runs on
    stop = times.edge + 0.2 * NS + times.data_ramp / 2 + times.phase
    assert stop > times.stop
    assert f".tran 1e-12 {spice.spice_number(stop)} 0 1e-12" in deck.text
    assert f"to={spice.spice_number(stop)}" in deck.text


def test_pulse_deck():
    ctx = StandIn()
    times = constraints.frame(ctx, 0.05, 0.05, 2.0 * NS)
    trials = [(KINDS["high_capture_1"], 0.25), (KINDS["low_capture_0"], 0.3)]
    deck = constraints.lockstep_deck(ctx, CLOCK, times, trials, 1e-12)

    check_ramps(deck, "clk_0", (times.prepare, 1), (times.fall, 0),
                (times.edge, 1), (times.edge + 0.25 * NS, 0))
    check_ramps(deck, "clk_1", (times.prepare, 1), (times.edge - 0.3 * NS, 0), (times.edge, 1))
    check_ramps(deck, "d_0", (times.data_set, 1))
    check_ramps(deck, "d_1", (times.data_set, 0))
    assert deck.may_fail == ["half_0", "most_0", "back_0", "half_1", "most_1", "back_1"]


# Slew pairs at the corners of the constraint grid; a pulse family runs one slew on both pins
CORNER_PAIRS  = [(0.01, 0.01), (1.5, 0.01), (0.01, 1.5), (1.5, 1.5)]
EVERY_FAMILY  = [(ClearStandIn if kind == "flop_clear" else StandIn, family)
                 for kind in ("flop", "flop_clear") for family in constraints.FAMILIES[kind]]
EVERY_CORNER  = [(stand_in, family, pair) for stand_in, family in EVERY_FAMILY for pair in CORNER_PAIRS
                 if not family.pulse or pair[0] == pair[1]]


def test_pulse_families_run_one_slew_on_both_pins():
    for _, family in EVERY_FAMILY:
        if family.pulse:
            pairs = (constraints.pairs_of(family, [0.01, 0.5, 1.5], None)
                     + constraints.centre_pairs(family, [0.01, 0.5, 1.5], None))
            assert pairs and all(related == constrained for related, constrained in pairs)


@pytest.mark.parametrize("stand_in, family, pair", EVERY_CORNER,
                         ids=[f"{stand_in.cell.name[-7:]} {family.tag} {pair[0]:g}-{pair[1]:g}"
                              for stand_in, family, pair in EVERY_CORNER])
@pytest.mark.parametrize("phase_ns", [None, 1.0], ids=["least phase", "1 ns phase"])
@pytest.mark.parametrize("end", [0, 1], ids=["least offset", "greatest offset"])
def test_every_copy_keeps_its_edges_in_order(stand_in, family, pair, phase_ns, end):
    # The Stimulus refuses a pulse narrower than its ramps and a PWL time out of order, so
    # building the deck is the check
    ctx = stand_in()
    phase = ctx.ramp_time(pair[0]) if phase_ns is None else phase_ns * NS
    times = constraints.frame(ctx, *pair, phase)
    trials = [(kind, constraints.bounds(kind, times)[end]) for kind in family.kinds]
    trials += [(kind, 0.0) for kind in family.references]
    deck = constraints.lockstep_deck(ctx, family, times, trials, 1e-12)

    assert len(sources(deck)) == (len(ctx.ports) - 5) * len(trials)

    # the edges that set the state before the searched ones take the fast ramp
    assert times.fast_ramp == pytest.approx(ctx.ramp_time(constraints.SLEWS_NS[0]), rel=1e-12)
    setting = [ramp for source in sources(deck) for mid, _, ramp in edges(deck, source)
               if mid < max(times.fall, times.data_set) / NS + 1e-9]
    assert len(setting) >= len(trials)
    assert setting == pytest.approx([times.fast_ramp / NS] * len(setting), rel=1e-6)


def release_deck(offset):
    ctx = ClearStandIn()
    times = constraints.frame(ctx, 0.5, 0.01, 2.0 * NS)
    trials = [(KINDS["recovery_rise"], offset), (KINDS["removal_rise"], offset)]
    return constraints.lockstep_deck(ctx, RELEASE, times, trials, 1e-12), times


@pytest.mark.parametrize("offset", [0.3, -0.1])
def test_recovery_and_removal_copies(offset):
    deck, times = release_deck(offset)

    # the clear holds Q low from the operating point until its release, before the clock or
    # after it, with D high throughout and no clock edge before the measured one
    for copy in (0, 1):
        assert initial_level(deck, f"reset_b_{copy}") == 0
        assert initial_level(deck, f"d_{copy}") == 1
        assert initial_level(deck, f"clk_{copy}") == 0
        check_ramps(deck, f"clk_{copy}", (times.edge, 1))
        check_ramps(deck, f"d_{copy}")
    check_ramps(deck, "reset_b_0", (times.edge - offset * NS, 1))
    check_ramps(deck, "reset_b_1", (times.edge + offset * NS, 1))

    # recovery is timed from the clock and must capture the 1, removal must keep the 0
    assert re.search(r"\.meas tran half_0 trig v\(clk_0\) \S+ \S+ rise=1 targ v\(q_0\) \S+ \S+ rise=1", deck.text)
    assert re.search(r"\.meas tran peak_1 max v\(q_1\)", deck.text)
    assert deck.may_fail == ["half_0", "most_0", "back_0"]
    assert "RESET_B against CLK, 2 searches" in deck.text.splitlines()[0]


def clear_deck(offset):
    ctx = ClearStandIn()
    times = constraints.frame(ctx, 0.05, 0.05, 2.0 * NS)
    trials = [(kind, offset) for kind in CLEAR_LOW.kinds] + [(kind, 0.0) for kind in CLEAR_LOW.references]
    return constraints.lockstep_deck(ctx, CLEAR_LOW, times, trials, 1e-12), times


@pytest.mark.parametrize("offset", [0.2, 0.45])
def test_clear_pulse_copies(offset):
    deck, times = clear_deck(offset)
    copies = {"0": 1, "1": 0, "refhigh": 1, "reflow": 0}

    for copy, clock in copies.items():
        # released, Q captured high by the prepare edge, then the clock at the side's level
        assert initial_level(deck, f"reset_b_{copy}") == 1
        assert initial_level(deck, f"d_{copy}") == 1
        assert ramps(deck, f"d_{copy}") == []
        if clock:
            check_ramps(deck, f"clk_{copy}", (times.prepare, 1))
        else:
            check_ramps(deck, f"clk_{copy}", (times.prepare, 1), (times.fall, 0))

        # Q falls, timed from RESET_B falling
        assert re.search(rf"\.meas tran half_{copy} trig v\(reset_b_{copy}\) \S+ \S+ fall=1 "
                         rf"targ v\(q_{copy}\) \S+ \S+ fall=1", deck.text)

    for copy in ("0", "1"):
        check_ramps(deck, f"reset_b_{copy}", (times.edge, 0), (times.edge + offset * NS, 1))
    for copy in ("refhigh", "reflow"):
        check_ramps(deck, f"reset_b_{copy}", (times.edge, 0))
        assert f"edge_{copy}" in deck.may_fail


def test_clear_copy_of_a_pulse_narrower_than_its_ramp_fails():
    ctx = ClearStandIn()
    times = constraints.frame(ctx, 0.05, 0.05, 2.0 * NS)
    least, _ = constraints.bounds(KINDS["clear_clock_low"], times)
    constraints.lockstep_deck(ctx, CLEAR_LOW, times, [(KINDS["clear_clock_low"], least)], 1e-12)
    with pytest.raises(spice.StimulusError, match="narrower than the full-swing ramp time"):
        constraints.lockstep_deck(ctx, CLEAR_LOW, times, [(KINDS["clear_clock_low"], least * 0.999)], 1e-12)


# ------------------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------------------

ADDED = constraints.ADDED_PER_AXIS


@pytest.mark.parametrize("related, constrained, expected", [
    (ADDED - 1,  ADDED,      False),
    (ADDED,      ADDED - 1,  False),
    (ADDED,      ADDED,      True),
])
def test_spent_on_both_axes(related, constrained, expected):
    assert constraints.spent(DATA, {1: related, 2: constrained}) is expected


@pytest.mark.parametrize("related, expected", [(ADDED - 1, False), (ADDED, True)])
def test_pulse_spent_on_its_one_axis(related, expected):
    assert constraints.spent(CLOCK, {1: related, 2: 0}) is expected


# ------------------------------------------------------------------------------
# Breakpoints at geometric middles
# ------------------------------------------------------------------------------

SPLIT = [0.01, 0.5, 1.5]


@pytest.mark.parametrize("misses", [[(1.9, 0, 1), (1.5, 1, 0)], [(1.5, 1, 0), (1.9, 0, 1)]],
                         ids=["worst first", "worst last"])
def test_breakpoints_split_the_worst_interval_of_each_axis(misses):
    new_1, new_2 = constraints.new_breakpoints(SPLIT, SPLIT, misses, {1: 0, 2: 0}, False)
    assert new_1 == [pytest.approx(math.sqrt(0.01 * 0.5), abs=1e-7)]
    assert new_2 == [pytest.approx(math.sqrt(0.5 * 1.5), abs=1e-7)]


def test_breakpoints_take_the_lower_of_equal_intervals():
    new_1, new_2 = constraints.new_breakpoints(SPLIT, SPLIT, [(1.6, 1, 1), (1.6, 0, 0)], {1: 0, 2: 0}, False)
    assert new_1 == new_2 == [pytest.approx(0.0707107, abs=1e-7)]


def bent_table(axis, size=0.02):
    """A table over SPLIT by SPLIT that is a parabola in slew along one axis and straight
    along the other, with corners that all differ."""
    def value(x, y):
        bent, straight = (x, y) if axis == 1 else (y, x)
        return 0.05 + size * bent ** 2 + 0.01 * straight
    return [[value(x, y) for y in SPLIT] for x in SPLIT]


@pytest.mark.parametrize("axis", [1, 2])
def test_bend_along_one_axis_takes_a_point_on_that_axis(axis):
    tables = {SETUP_RISE: bent_table(axis)}
    share_1, share_2 = constraints.axis_shares(SPLIT, SPLIT, tables, 0, 0)
    assert (share_1 > 0.95) if axis == 1 else (share_2 > 0.95)
    new_1, new_2 = constraints.new_breakpoints(SPLIT, SPLIT, [(0.8, 0, 0)], {1: 0, 2: 0}, False, tables)
    assert (new_1, new_2) == (([0.0707107], []) if axis == 1 else ([], [0.0707107]))


@pytest.mark.parametrize("order", [1, -1])
def test_each_table_credits_its_own_axis(order):
    # setup bends along the related axis and hold along the constrained one, so a miss of
    # twice the bound sends a point to each
    tables = dict(list({SETUP_RISE: bent_table(1), HOLD_FALL: bent_table(2)}.items())[::order])
    assert constraints.axis_shares(SPLIT, SPLIT, tables, 0, 0) == pytest.approx((0.5, 0.5), abs=0.05)
    new_1, new_2 = constraints.new_breakpoints(SPLIT, SPLIT, [(2.2, 0, 0)], {1: 0, 2: 0}, False, tables)
    assert (new_1, new_2) == ([0.0707107], [0.0707107])


def test_bend_by_hand():
    # y = x^2 over 0.01, 0.5, 1.5: the chord of the first interval misses its geometric middle
    # m by (m - 0.01) (0.5 - m), and a straight line in slew does not bend at all
    m = math.sqrt(0.01 * 0.5)
    assert constraints.bend(SPLIT, [x * x for x in SPLIT], 0) == pytest.approx((m - 0.01) * (0.5 - m), rel=1e-6)
    assert constraints.bend(SPLIT, [0.3 - 2 * x for x in SPLIT], 1) == pytest.approx(0.0, abs=1e-15)
    assert constraints.bend(SPLIT[:2], [0.1, 0.2], 0) == 0.0


def test_breakpoints_stop_at_the_limit_of_each_axis():
    misses = [(3.0, 0, 0)]
    spent_1 = {1: constraints.ADDED_PER_AXIS, 2: constraints.ADDED_PER_AXIS - 1}
    assert constraints.new_breakpoints(SPLIT, SPLIT, misses, spent_1, False) == ([], [0.0707107])
    spent_2 = {1: constraints.ADDED_PER_AXIS - 1, 2: constraints.ADDED_PER_AXIS}
    assert constraints.new_breakpoints(SPLIT, SPLIT, misses, spent_2, False) == ([0.0707107], [])


def test_pulse_breakpoints_stay_on_one_axis():
    assert constraints.new_breakpoints(SPLIT, None, [(2.0, 1, 0)], {1: 0, 2: 0}, True) == ([0.8660254], [])


def test_centres_are_geometric_middles():
    assert constraints.centre_pairs(DATA, SPLIT, [0.01, 1.5]) == [(0.0707107, 0.1224745), (0.8660254, 0.1224745)]
    assert constraints.centre_pairs(CLOCK, SPLIT, None) == [(0.0707107, 0.0707107), (0.8660254, 0.8660254)]


def centre_store(family, index_1, index_2, offsets):
    """Searches on a plane under 40 ps, where the bound is 2 ps, with offsets in ns added at the
    named centre pairs and tables."""
    store = {}
    pairs = constraints.pairs_of(family, index_1, index_2) + constraints.centre_pairs(family, index_1, index_2)
    for pair in pairs:
        searches = {}
        for kind in family.kinds:
            value = 0.001 + 0.002 * pair[0] + 0.003 * pair[1] + offsets.get((pair, kind.table), 0.0)
            searches[kind.name] = {"result": value, "floored": False, "failure": ""}
        store[pair] = {"searches": searches}
    tables = {table: constraints.table_values(store, table, family, index_1, index_2) for table in family.tables}
    return store, tables


SETUP_RISE = ("setup_rising", "rise_constraint")
HOLD_FALL  = ("hold_rising", "fall_constraint")


@pytest.mark.parametrize("share, missed", [(grid.REFINE_SHARE * 0.99, False), (grid.REFINE_SHARE * 1.01, True)],
                         ids=["just inside half", "just past half"])
def test_centre_miss_just_past_half_the_bound(share, missed):
    centre = constraints.centre_pairs(DATA, SPLIT, SPLIT)[0]
    store, tables = centre_store(DATA, SPLIT, SPLIT, {(centre, SETUP_RISE): share * grid.ERROR_NS})
    misses, worst = constraints.centre_misses(store, DATA, SPLIT, SPLIT, tables)
    assert [(i, j) for _, i, j in misses] == ([(0, 0)] if missed else [])
    assert worst["setup_rising"]["share"] == pytest.approx(share, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.5, 0.7), (0.7, 1.5)])
def test_worst_centre_of_each_timing_type_in_either_order(first, second):
    centres = constraints.centre_pairs(DATA, SPLIT, SPLIT)
    offsets = {(centres[0], SETUP_RISE): first * grid.ERROR_NS, (centres[3], SETUP_RISE): second * grid.ERROR_NS,
               (centres[1], HOLD_FALL): -0.4 * grid.ERROR_NS}
    store, tables = centre_store(DATA, SPLIT, SPLIT, offsets)
    _, worst = constraints.centre_misses(store, DATA, SPLIT, SPLIT, tables)
    assert worst["setup_rising"]["share"] == pytest.approx(1.5, rel=1e-6)
    assert worst["setup_rising"]["pair"] == list(centres[0] if first > second else centres[3])
    assert worst["hold_rising"]["share"] == pytest.approx(0.4, rel=1e-6)
    assert constraints.worst_of(worst)["share"] == pytest.approx(1.5, rel=1e-6)


class Bent:
    """search_pair on a boundary that is flat but for a step of height ns along the related
    axis below 20 ps, so that refinement cannot close the first interval."""

    def __init__(self, height, timing_type="setup_rising"):
        self.height, self.timing_type = height, timing_type

    def __call__(self, ctx, family, pair, seeds, steps, tag, edge_ns=None, seeded=False):
        searches = {}
        for kind in family.kinds:
            bend = self.height if kind.timing_type == self.timing_type and pair[0] < 0.02 else 0.0
            searches[kind.name] = {"result": 0.01 + bend, "floored": False, "failure": "", "trials": 3}
        return {"iterations": 3, "window_doublings": 0, "edge_ns": 0.05, "searches": searches}


class Bumped:
    """search_pair on a plane under 40 ps with a bump of height ns in setup_rising at every
    pair off the starting grid."""

    def __init__(self, height):
        self.height = height

    def __call__(self, ctx, family, pair, seeds, steps, tag, edge_ns=None, seeded=False):
        off = pair[0] not in SPLIT or pair[1] not in SPLIT
        searches = {}
        for kind in family.kinds:
            bump = self.height if off and kind.timing_type == "setup_rising" else 0.0
            searches[kind.name] = {"result": 0.01 + 0.002 * pair[0] + 0.003 * pair[1] + bump,
                                   "floored": False, "failure": "", "trials": 3}
        return {"iterations": 3, "window_doublings": 0, "edge_ns": 0.05, "searches": searches}


@pytest.mark.parametrize("height, over", [(0.00199, False), (0.00201, True)], ids=["inside", "past"])
def test_arc_just_past_the_whole_bound_at_the_limit(monkeypatch, height, over):
    # With no point to add, the first centres are the final ones, each off by the bump
    monkeypatch.setattr(constraints, "ADDED_PER_AXIS", 0)
    monkeypatch.setattr(constraints, "search_pair", Bumped(height))
    arcs, _ = constraints.characterise_family(REFINED, DATA)
    by_type = {arc["timing_type"]: arc for arc in arcs}
    setup = by_type["setup_rising"]
    assert setup["index_1"] == setup["index_2"] == SPLIT
    assert setup["remaining_misses"] == 4
    assert setup["worst_centre"]["share"] == pytest.approx(height / grid.ERROR_NS, rel=1e-6)
    assert setup["over_bound"] is over
    assert by_type["hold_rising"]["over_bound"] is False
    assert by_type["hold_rising"]["worst_centre"]["share"] == pytest.approx(0.0, abs=1e-9)


def test_refinement_stops_at_the_limit_of_each_axis(monkeypatch):
    monkeypatch.setattr(constraints, "ADDED_PER_AXIS", 2)
    monkeypatch.setattr(constraints, "search_pair", Bumped(0.01))
    arcs, _ = constraints.characterise_family(REFINED, DATA)
    assert [len(arcs[0]["index_1"]), len(arcs[0]["index_2"])] == [5, 5]
    assert len(arcs[0]["refinement"]) == 3
    assert arcs[0]["refinement"][-1]["added_related"] == arcs[0]["refinement"][-1]["added_constrained"] == []
    assert arcs[0]["over_bound"] is True


class Bent:
    """search_pair on a boundary that falls as the inverse of the related slew, 5 ps at 10 ps."""

    def __call__(self, ctx, family, pair, seeds, steps, tag, edge_ns=None, seeded=False):
        searches = {kind.name: {"result": 0.00005 / pair[0], "floored": False, "failure": "", "trials": 3}
                    for kind in family.kinds}
        return {"iterations": 3, "window_doublings": 0, "edge_ns": 0.05, "searches": searches}


def test_added_breakpoints_are_geometric_middles(monkeypatch):
    # Linear interpolation of c/x misses the geometric middle of [a, r a] by c/a (sqrt(r) - 1)^2 / r,
    # so the first interval is split until that is under 1 ps
    monkeypatch.setattr(constraints, "search_pair", Bent())
    arcs, _ = constraints.characterise_family(REFINED, DATA)
    for round_ in arcs[0]["refinement"]:
        middles = [math.sqrt(a * b) for a, b in zip(round_["index_1"], round_["index_1"][1:])]
        for point in round_["added_related"]:
            assert min(abs(point - middle) for middle in middles) < 1e-7
    index = arcs[0]["index_1"]
    assert index[1] < 0.0707107
    ratio = index[1] / index[0]
    assert 0.005 * (math.sqrt(ratio) - 1) ** 2 / ratio <= grid.REFINE_SHARE * grid.ERROR_NS
    assert arcs[0]["remaining_misses"] == 0 and arcs[0]["over_bound"] is False


class MadeUp:
    """search_pair on a made-up boundary that bends hard toward the small slews, so that the
    centres of every round miss by more than the bound."""

    def __init__(self):
        self.pairs = []

    def __call__(self, ctx, family, pair, seeds, steps, tag, edge_ns=None, seeded=False):
        self.pairs.append(pair)
        boundary = 0.05 + 0.3 * math.sqrt(pair[0]) + 0.2 * math.sqrt(pair[1])
        searches = {kind.name: {"result": boundary + 0.001 * index, "floored": False, "failure": "", "trials": 3}
                    for index, kind in enumerate(family.kinds)}
        return {"iterations": 3, "window_doublings": 0, "edge_ns": 0.05, "searches": searches}


REFINED = SimpleNamespace(conventions=SimpleNamespace(ramp_swing_per_slew=1 / 0.6))


def refined(monkeypatch, family, spent_centres):
    # Two added points leave centres of this boundary missing, so the last round is spent
    search = MadeUp()
    monkeypatch.setattr(constraints, "ADDED_PER_AXIS", 2)
    monkeypatch.setattr(constraints, "search_pair", search)
    arcs, pairs = constraints.characterise_family(REFINED, family, spent_centres=spent_centres)
    return search.pairs, arcs, pairs


@pytest.mark.parametrize("family", [DATA, CLOCK, RELEASE, CLEAR_LOW], ids=lambda family: family.tag)
def test_spent_centres_skip_only_the_last_round(monkeypatch, family):
    searched, arcs, _ = refined(monkeypatch, family, True)
    skipping, skipped_arcs, _ = refined(monkeypatch, family, False)
    assert len(searched) == len(set(searched))

    # the last round's centres that no earlier round searched, and nothing else
    last = arcs[0]["refinement"][-1]
    assert last["misses"] > 0 and last["added_related"] == [] and last["added_constrained"] == []
    centres = set(constraints.centre_pairs(family, last["index_1"], last["index_2"])) - set(skipping)
    assert centres
    assert set(skipping) <= set(searched)
    assert set(searched) - set(skipping) == centres

    # the same tables, with the skipped round marked
    for full, short in zip(arcs, skipped_arcs, strict=True):
        assert full["refinement"][:-1] == short["refinement"][:-1]
        assert short["refinement"][-1]["centres"] == "skipped"
        assert short["refinement"][-1]["misses"] is None and short["refinement"][-1]["worst_centre"] is None
        assert short["remaining_misses"] is None and full["remaining_misses"] == last["misses"]
        for name in ("index_1", "index_2", "rise_constraint", "fall_constraint", "failed"):
            assert full.get(name) == short.get(name)


def test_unspent_refinement_runs_every_centre(monkeypatch):
    # a boundary that the grid already holds stops after the first round either way
    def straight(ctx, family, pair, seeds, steps, tag, edge_ns=None, seeded=False):
        searches = {kind.name: {"result": 0.1 + 0.2 * pair[0] + 0.1 * pair[1], "floored": False, "failure": "",
                                "trials": 3} for kind in family.kinds}
        return {"iterations": 3, "window_doublings": 0, "edge_ns": 0.05, "searches": searches}
    monkeypatch.setattr(constraints, "search_pair", straight)
    found = {flag: constraints.characterise_family(REFINED, DATA, spent_centres=flag) for flag in (True, False)}
    assert found[True] == found[False]
    assert found[False][0][0]["remaining_misses"] == 0
    assert len(found[False][1]) == 9 + 4


class Recorded(MadeUp):
    """MadeUp that also keeps the seeds of each pair."""

    def __init__(self):
        super().__init__()
        self.seeds = {}

    def __call__(self, ctx, family, pair, seeds, steps, tag, edge_ns=None, seeded=False):
        self.seeds[pair] = dict(seeds)
        return super().__call__(ctx, family, pair, seeds, steps, tag, edge_ns)


RELATED  = [0.01, 0.2, 0.5, 1.5]
HELD     = {("D", table[0], table[1]): (RELATED, INDEX, [[0.1 * i + 0.01 * j for j in range(3)] for i in range(4)])
            for table in DATA.tables}


def seeded(monkeypatch, tables, seed_grid, family=DATA):
    search = Recorded()
    monkeypatch.setattr(constraints, "search_pair", search)
    ctx = SimpleNamespace(conventions=REFINED.conventions, seed_tables=tables, seed_grid=seed_grid)
    arcs, _ = constraints.characterise_family(ctx, family)
    return search, arcs


def test_seed_grid_measures_the_library_grid_alone(monkeypatch):
    search, arcs = seeded(monkeypatch, HELD, True)
    assert sorted(search.pairs) == sorted((x, y) for x in RELATED for y in INDEX)
    for arc in arcs:
        assert (arc["index_1"], arc["index_2"]) == (RELATED, INDEX)
        assert arc["refinement"][-1]["centres"] == "seed library grid"
        assert arc["remaining_misses"] is None
    assert search.seeds[(0.5, 1.5)]["setup_rise"] == pytest.approx(0.22, abs=1e-12)


def test_seed_library_without_its_grid_refines(monkeypatch):
    search, arcs = seeded(monkeypatch, HELD, False)
    centres = set(constraints.centre_pairs(DATA, [0.01, 0.5, 1.5], [0.01, 0.5, 1.5]))
    assert centres <= set(search.pairs)
    assert "centres" not in arcs[0]["refinement"][0]
    assert search.seeds[(0.5, 1.5)]["setup_rise"] == pytest.approx(0.22, abs=1e-12)


def test_seed_grid_without_the_family_refines(monkeypatch):
    search, arcs = seeded(monkeypatch, {("RESET_B", *table): item for (_, *table), item in HELD.items()}, True)
    assert set(constraints.centre_pairs(DATA, [0.01, 0.5, 1.5], [0.01, 0.5, 1.5])) <= set(search.pairs)
    assert "centres" not in arcs[0]["refinement"][0]


def test_seed_grid_of_tables_that_differ_in_index_fails(monkeypatch):
    tables = dict(HELD)
    key = ("D", "hold_rising", "fall_constraint")
    tables[key] = (INDEX, INDEX, SETUP)
    with pytest.raises(MeasurementError, match="differ in their index"):
        seeded(monkeypatch, tables, True)


@pytest.mark.parametrize("spent_centres", [True, False])
def test_characterise_passes_the_context_choice(monkeypatch, spent_centres):
    chosen = []

    def family_run(ctx, family, spent_centres=True):
        chosen.append((family.tag, spent_centres))
        return [], [{"related_slew": 0.01, "constrained_slew": 0.01}]
    monkeypatch.setattr(constraints, "characterise_family", family_run)
    ctx = SimpleNamespace(cell=SimpleNamespace(name=CLEAR, kind="flop_clear"), spent_centres=spent_centres)
    found = constraints.characterise(ctx)
    tags = ["D constraints", "RESET_B constraints", "CLK pulse width", "RESET_B pulse width"]
    assert sorted(chosen) == sorted((tag, spent_centres) for tag in tags)
    assert found["spent_centres"] is spent_centres
    assert list(found["pairs"]) == tags


# ------------------------------------------------------------------------------
# Pair counts and names
# ------------------------------------------------------------------------------

def test_pair_counts():
    # Three slews and at most ADDED_PER_AXIS added on each axis, with the centres between them
    most = 3 + constraints.ADDED_PER_AXIS
    assert constraints.pair_counts(DATA) == (9 + 4, most * most + (most - 1) ** 2)
    assert constraints.pair_counts(CLOCK) == (3 + 2, most + most - 1)
    assert constraints.pair_counts(RELEASE) == (9 + 4, most * most + (most - 1) ** 2)
    assert constraints.pair_counts(CLEAR_LOW) == (3 + 2, most + most - 1)


def test_family_tags_differ():
    families = constraints.FAMILIES["flop_clear"]
    assert [family.tag for family in families] == ["D constraints", "RESET_B constraints", "CLK pulse width",
                                                   "RESET_B pulse width"]
    assert [family.held for family in families] == [(("RESET_B", 1),)] * 3 + [()]


@pytest.mark.parametrize("tag, pair, doublings, iteration, name", [
    ("D constraints",        (0.01, 1.5),    0,  3,   "D-constraints-10ps-1500ps-w0-i3"),
    ("RESET_B pulse width",  (0.255, 0.255), 2,  11,  "RESET_B-pulse-width-255ps-255ps-w2-i11"),
    ("RESET_B constraints",  (0.755, 0.5),   1,  0,   "RESET_B-constraints-755ps-500ps-w1-i0"),
])
def test_pair_name(tag, pair, doublings, iteration, name):
    assert constraints.pair_name(tag, pair, doublings, iteration) == name


# ------------------------------------------------------------------------------
# Searches of one table
# ------------------------------------------------------------------------------

def traced(name, trials):
    search = Search(KINDS[name], 0.0, constraints.FIRST_STEP_NS, LOW_NS, HIGH_NS)
    for offset, passed in trials:
        search.record(offset, Outcome(passed, None, ""))
    return search


@pytest.mark.parametrize("order", [1, -1])
def test_search_outranked_by_a_failure_of_its_table_in_either_order(order):
    toggle = traced("hold_rise_toggle", [(-0.03, False), (-0.02, True)])
    still = traced("hold_rise_still", [(-0.035, True), (-0.04, True)])
    constraints.outranked([toggle, still][::order])
    assert still.result == -0.04 and still.bounded == "hold_rise_toggle"
    assert toggle.result is None and toggle.bounded == ""


def test_search_passing_above_the_other_failure_goes_on():
    toggle = traced("hold_rise_toggle", [(-0.03, False), (-0.02, True)])
    still = traced("hold_rise_still", [(-0.025, True), (-0.05, False)])
    constraints.outranked([toggle, still])
    assert still.result is None and toggle.result is None


def test_failure_of_another_table_outranks_nothing():
    setup = traced("setup_rise", [(0.2, False), (0.3, True)])
    hold = traced("hold_rise_still", [(0.1, True), (0.05, True)])
    constraints.outranked([setup, hold])
    assert hold.result is None and hold.bounded == ""


def lockstep(boundaries, order):
    """Searches of the named kinds run together to the end on step boundaries, in the given
    order, with outranked applied after each round as search_pair does."""
    searches = [Search(KINDS[name], 0.0, constraints.FIRST_STEP_NS, LOW_NS, HIGH_NS) for name in boundaries]
    searches = searches[::order]
    while True:
        trials = [(search, search.next_offset()) for search in searches]
        trials = [(search, offset) for search, offset in trials if offset is not None]
        if not trials:
            break
        for search, offset in trials:
            search.record(offset, Outcome(offset >= boundaries[search.kind.name], None, ""))
        constraints.outranked(searches)
    return {search.kind.name: search for search in searches}


@pytest.mark.parametrize("toggle, still", [(-0.02, -0.05), (-0.05, -0.02)], ids=["toggle later", "still later"])
@pytest.mark.parametrize("order", [1, -1], ids=["toggle first", "still first"])
def test_table_takes_the_later_of_unequal_boundaries(toggle, still, order):
    searches = lockstep({"hold_rise_toggle": toggle, "hold_rise_still": still}, order)
    found = {"searches": {name: {"result": search.result, "floored": False, "failure": search.failure}
                          for name, search in searches.items()}}
    written = constraints.entry(found, ("hold_rising", "rise_constraint"), DATA)
    assert written == pytest.approx(max(toggle, still), abs=constraints.RESOLUTION_NS)
    assert written >= max(toggle, still)

    # the earlier boundary stops at a passing offset above it, outranked by the later one
    earlier = "hold_rise_still" if still < toggle else "hold_rise_toggle"
    later = "hold_rise_toggle" if earlier == "hold_rise_still" else "hold_rise_still"
    assert searches[later].bounded == ""
    assert searches[earlier].bounded in ("", later)


@pytest.mark.parametrize("order", [1, -1])
def test_failed_search_of_another_table_stops_nothing(order):
    setup = traced("setup_rise", [(0.2, False), (0.3, False)])
    setup.failure = "every trial fails up to the offset limit of 1.0000 ns"
    hold = traced("hold_rise_still", [(0.1, True), (0.05, True)])
    constraints.outranked([setup, hold][::order])
    assert hold.result is None and hold.bounded == "" and not hold.closed
    assert hold.next_offset() is not None


@pytest.mark.parametrize("order", [1, -1])
def test_failed_search_of_the_same_table_stops_nothing(order):
    toggle = traced("hold_rise_toggle", [(-0.03, False), (-0.02, False)])
    toggle.failure = "not closed after 24 trials"
    still = traced("hold_rise_still", [(-0.035, True), (-0.04, True)])
    constraints.outranked([toggle, still][::order])
    assert still.result is None and still.bounded == ""


@pytest.mark.parametrize("order", [1, -1])
def test_later_setup_boundary_leaves_hold_alone(order):
    # setup fails at offsets where hold already passes; only a search of the hold table may
    # stop a hold search early
    searches = lockstep({"setup_rise": 0.05, "hold_rise_toggle": -0.02, "hold_rise_still": -0.05}, order)
    found = {"searches": {name: {"result": search.result, "floored": False, "failure": search.failure}
                          for name, search in searches.items()}}
    assert constraints.entry(found, ("hold_rising", "rise_constraint"), DATA) == pytest.approx(
        -0.02, abs=constraints.RESOLUTION_NS)
    assert constraints.entry(found, ("setup_rising", "rise_constraint"), DATA) == pytest.approx(
        0.05, abs=constraints.RESOLUTION_NS)


# ------------------------------------------------------------------------------
# Families that the seed library leaves out
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("named, skipped", [
    ({("setup_rising", "D"), ("hold_rising", "D")},             {"setup_rising", "hold_rising"}),
    ({("setup_rising", "D")},                                   {"setup_rising"}),
    ({("hold_rising", "D")},                                    {"hold_rising"}),
    ({("setup_rising", "RESET_B"), ("hold_rising", "RESET_B")}, set()),
])
def test_timing_types_that_the_seed_library_leaves_out(monkeypatch, named, skipped):
    search = Recorded()
    monkeypatch.setattr(constraints, "search_pair", search)
    held = {key: item for key, item in HELD.items() if (key[1], key[0]) not in named}
    ctx = SimpleNamespace(conventions=REFINED.conventions, seed_tables=held, seed_grid=True, seed_left_out=named)
    arcs, pairs = constraints.characterise_family(ctx, DATA)
    assert [arc["timing_type"] for arc in arcs] == ["setup_rising", "hold_rising"]
    for arc in arcs:
        if arc["timing_type"] in skipped:
            assert arc["skipped"] and arc["index_1"] is None and "rise_constraint" not in arc
        else:
            assert not arc.get("skipped") and arc["index_1"] == RELATED and "rise_constraint" in arc
    searched = {name for seeds in search.seeds.values() for name in seeds}
    assert searched == {kind.name for kind in DATA.kinds if kind.timing_type not in skipped}
    assert (pairs == []) is (skipped == {"setup_rising", "hold_rising"})


def test_without_a_seed_grid_nothing_is_skipped(monkeypatch):
    search = Recorded()
    monkeypatch.setattr(constraints, "search_pair", search)
    named = {("setup_rising", "D"), ("hold_rising", "D")}
    ctx = SimpleNamespace(conventions=REFINED.conventions, seed_tables={}, seed_grid=False, seed_left_out=named)
    arcs, _ = constraints.characterise_family(ctx, DATA)
    assert search.pairs and not any(arc.get("skipped") for arc in arcs)
