# ------------------------------------------------------------------------------
# test_delay.py   One point a deck, growing windows and step checks
# ------------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from fortick import cells
from fortick.characterise import delay, grid, leakage, run
from fortick.characterise.context import NS
from fortick.characterise.delay import MeasurementError

VDD   = 1.8
FLOP  = "sky130_fd_sc_hd__dfxtp_4"
CLEAR = "sky130_fd_sc_hd__dfrtp_1"


# ------------------------------------------------------------------------------
# A flop made of arithmetic
# ------------------------------------------------------------------------------

class FakeContext:
    """Answers each deck as a flop of fixed delay and slew would, by its window."""

    def __init__(self, delay_ns, slew_ns, derate=1.0):
        self.delay_ns = delay_ns
        self.slew_ns = slew_ns
        self.vdd = VDD
        self.runs = Path("runs")
        self.conventions = SimpleNamespace(slew_derate_from_library=derate)
        self.batches = []

    def ramp_time(self, slew_ns):
        return slew_ns / 0.6 * NS

    def run(self, decks, item=None, attempts=None):
        self.batches.append({name: (deck, attempts[name]) for name, deck in decks.items()})
        results = {}
        for name, deck in decks.items():
            span = self.delay_ns + self.slew_ns
            settled = deck["window"] / NS >= span
            results[name] = {
                "before_rise": 0.0, "after_rise": VDD if settled else 0.5 * VDD,
                "before_fall": VDD if settled else 0.5 * VDD, "after_fall": 0.0 if settled else 0.5 * VDD,
            }
            if settled:
                results[name].update(rise_delay=self.delay_ns * NS, fall_delay=self.delay_ns * NS,
                                     rise_slew=self.slew_ns * NS, fall_slew=self.slew_ns * NS,
                                     rise_supply=60e-15, rise_load=20e-15, fall_supply=45e-15, fall_load=-20e-15)
        return results

    def leakage_w(self, levels):
        return 1e-9 if levels["Q"] else 0.0


@pytest.fixture
def fake_decks(monkeypatch):
    monkeypatch.setattr(delay, "window_s", lambda ctx, slew, load, store=None: 1.0 * NS)

    def deck(ctx, arc, side, slew, load, window, max_step, doublings=0):
        return {"window": window, "max_step": max_step, "doublings": doublings}
    monkeypatch.setattr(delay, "flop_deck", deck)
    monkeypatch.setitem(delay.DECKS, "clear", (deck, delay.clear_timeline))


ARC      = cells.Arc("CLK", "Q", "rising_edge", "non_unate")
SCAN_ARC = cells.Arc("CLK", "Q", "rising_edge", "non_unate", ({"SCE": 0}, {"SCE": 1}))


# ------------------------------------------------------------------------------
# Windows that grow
# ------------------------------------------------------------------------------

def test_slow_response_succeeds_on_a_rerun(fake_decks):
    ctx = FakeContext(delay_ns=1.5, slew_ns=0.5)
    store = {}
    delay.measure_points(ctx, ARC, [(0.01, 0.05)], store, "grid")

    windows = [deck["window"] / NS for batch in ctx.batches for deck, _ in batch.values()]
    assert windows == pytest.approx([1.0, 2.0, 4.0, 8.0])
    assert [attempt for batch in ctx.batches for _, attempt in batch.values()] == [0, 1, 2, 3]
    assert store[(0.01, 0.05)]["window_doublings"] == 3
    assert store[(0.01, 0.05)]["rise_delay"] == pytest.approx(1.5)


def test_response_past_three_doublings_fails(fake_decks):
    ctx = FakeContext(delay_ns=3.0, slew_ns=1.0)
    with pytest.raises(delay.MeasurementError, match=r"grid-side0-10ps-50fF-w3-s0: .*needs a window of 12 ns, "
                                                     r"longer than the 7.992 ns given; still short after 3 doublings"):
        delay.measure_points(ctx, ARC, [(0.01, 0.05)], {}, "grid")
    assert len(ctx.batches) == 4


def test_fast_response_runs_once(fake_decks):
    ctx = FakeContext(delay_ns=0.05, slew_ns=0.1)
    store = {}
    delay.measure_points(ctx, ARC, [(0.01, 0.05), (0.5, 0.05)], store, "grid")
    assert len(ctx.batches) == 1
    assert {point["window_doublings"] for point in store.values()} == {0}


def test_low_phase_doubles_with_the_window(flop_context):
    ctx = flop_context
    first = delay.flop_deck(ctx, ARC, {}, 0.01, 0.001, 2 * NS, 1e-12, 0).text
    second = delay.flop_deck(ctx, ARC, {}, 0.01, 0.001, 4 * NS, 1e-12, 1).text
    stops = [float(line.split()[2]) * 1e9 for text in (first, second) for line in text.splitlines()
             if line.startswith(".tran")]
    ramp = 0.01 / 0.6

    # stop = first edge + setting + two low phases + two windows + the ramp of D after the first
    low = delay.LOW_PHASE_NS
    assert stops[0] == pytest.approx(0.1 + ramp + 1.0 + 2 * (ramp + low) + 2 * 2.0 + ramp, rel=1e-6)
    assert stops[1] == pytest.approx(0.1 + ramp + 2.0 + 2 * (ramp + 2 * low) + 2 * 4.0 + ramp, rel=1e-6)


# ------------------------------------------------------------------------------
# Step checks
# ------------------------------------------------------------------------------

def test_step_from_the_low_line_before_any_point():
    ctx = FakeContext(0.3, 0.03)
    edge = delay.estimated_output_edge_ns(ctx, {}, 0.05)
    assert edge == pytest.approx(delay.LOW_EDGE_NS + delay.LOW_EDGE_NS_PF * 0.05)


def test_step_from_the_nearest_smaller_load():
    ctx = FakeContext(0.3, 0.03)
    delays = {"rise_delay": 0.3, "fall_delay": 0.3}
    store = {
        (0.01, 0.001): {**delays, "rise_slew": 0.030, "fall_slew": 0.027},
        (1.5, 0.001):  {**delays, "rise_slew": 0.031, "fall_slew": 0.026},
        (0.01, 0.010): {**delays, "rise_slew": 0.060, "fall_slew": 0.050},
        (0.01, 0.100): {**delays, "rise_slew": 0.300, "fall_slew": 0.200},
    }
    assert delay.estimated_output_edge_ns(ctx, store, 0.005) == pytest.approx(0.026)
    assert delay.estimated_output_edge_ns(ctx, store, 0.010) == pytest.approx(0.050)
    assert delay.estimated_output_edge_ns(ctx, store, 0.5) == pytest.approx(0.200)


@pytest.mark.parametrize("rise, fall", [(0.040, 0.020), (0.020, 0.040)])
def test_fastest_output_edge_is_the_smaller(rise, fall):
    ctx = FakeContext(0.3, 0.03, derate=0.5)
    point = {"rise_delay": 0.3, "fall_delay": 0.3, "rise_slew": rise, "fall_slew": fall}
    assert delay.output_edge_ns(ctx, point) == pytest.approx(0.010)


def test_fastest_output_edge_of_a_clear_is_its_fall():
    ctx = FakeContext(0.3, 0.03, derate=0.5)
    assert delay.output_edge_ns(ctx, {"fall_delay": 0.3, "fall_slew": 0.040}) == pytest.approx(0.020)


@pytest.mark.parametrize("slew, edge, expected_ps", [
    (0.010, 0.050, 1.0),
    (0.500, 0.050, 3.5),
    (0.040, 0.040, 2.8),
    (0.030, 0.050, 3.0),
])
def test_step_is_a_share_of_the_fastest_edge(slew, edge, expected_ps):
    assert delay.INPUT_STEP_SHARE == 0.1 and delay.STEP_SHARE == 0.07
    assert delay.max_step_s(slew, edge) == pytest.approx(expected_ps * 1e-12, rel=1e-6, abs=0)


def test_edge_faster_than_its_step_is_run_again(fake_decks):
    ctx = FakeContext(delay_ns=0.3, slew_ns=0.004)
    store = {}
    delay.measure_points(ctx, ARC, [(0.05, 0.0005)], store, "grid")
    steps = [deck["max_step"] for batch in ctx.batches for deck, _ in batch.values()]
    assert steps[0] == pytest.approx(delay.STEP_SHARE * (delay.LOW_EDGE_NS + 0.0005) * NS, rel=1e-6, abs=0)
    assert steps[1] == pytest.approx(delay.STEP_SHARE * 0.004 * NS * delay.RERUN_STEP_SHARE, rel=1e-6, abs=0)
    assert store[(0.05, 0.0005)]["step_reruns"] == 1


@pytest.mark.parametrize("slews", [(0.03, 0.05), (0.05, 0.03)])
def test_output_edge_is_the_fastest_side(slews):
    """A merged point holds the slowest side's slew, so the step follows the sides it keeps."""
    ctx = FakeContext(delay_ns=0.3, slew_ns=0.004)
    sides = [{"fall_delay": 0.2, "fall_slew": slew} for slew in slews]
    merged = {"fall_delay": 0.2, "fall_slew": max(slews), "sides": sides}
    derate = ctx.conventions.slew_derate_from_library
    assert delay.output_edge_ns(ctx, merged) == pytest.approx(0.03 * derate, rel=1e-12, abs=0)
    assert delay.estimated_output_edge_ns(ctx, {(0.01, 0.001): merged}, 0.002) == \
        pytest.approx(0.03 * derate, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.30, 0.35), (0.35, 0.30)])
def test_slowest_side_state_kept(first, second):
    """Delay and slew take the slowest side; a group without a when bills the mean of both."""
    points = [{"rise_delay": first, "fall_delay": second, "rise_slew": 0.1, "fall_slew": 0.2,
               "rise_energy": 0.05, "fall_energy": 0.04, "window_doublings": 0, "step_reruns": 1},
              {"rise_delay": second, "fall_delay": first, "rise_slew": 0.2, "fall_slew": 0.1,
               "rise_energy": 0.04, "fall_energy": 0.05, "window_doublings": 2, "step_reruns": 0}]
    merged = delay.slowest_over_sides(SCAN_ARC, points)
    assert merged.pop("sides") == points
    assert merged.pop("side_indices") == [0, 1]
    assert merged == pytest.approx({"rise_delay": 0.35, "fall_delay": 0.35, "rise_slew": 0.2, "fall_slew": 0.2,
                                    "rise_energy": 0.045, "fall_energy": 0.045, "window_doublings": 2,
                                    "step_reruns": 1}, rel=1e-12, abs=0)
    assert delay.slowest_over_sides(SCAN_ARC, points[::-1], [1, 0])["rise_energy"] == \
        pytest.approx(0.045, rel=1e-12, abs=0)


def scan_point(delay_ns, slew_ns):
    """A merged two-side point of SCAN_ARC from each side's delay and slew."""
    sides = [{"rise_delay": value, "fall_delay": value, "rise_slew": slew, "fall_slew": slew,
              "rise_energy": 0.04, "fall_energy": 0.04, "window_doublings": 0, "step_reruns": 0}
             for value, slew in zip(delay_ns, slew_ns)]
    return delay.slowest_over_sides(SCAN_ARC, sides)


@pytest.mark.parametrize("first, second, expected", [
    (0, 1, (0, 1)),
    (1, 0, (0, 1)),
    (0, 0, (0,)),
    (1, 1, (1,)),
])
def test_slowest_sides_over_the_corners(first, second, expected):
    """Each corner has one side slower by a femtosecond in delay and slew alike."""
    def slower(side):
        values = [0.300, 0.300]
        values[side] += 1e-6
        return scan_point(values, [value / 3 for value in values])

    store = {(0.01, 0.001): slower(first), (0.03, 0.001): slower(second),
             (0.01, 0.003): slower(first), (0.03, 0.003): slower(second)}
    assert delay.slowest_sides(SCAN_ARC, store, list(store)) == expected


@pytest.mark.parametrize("delays, slews", [((0.31, 0.30), (0.10, 0.11)), ((0.30, 0.31), (0.11, 0.10))])
def test_slowest_sides_take_delay_and_slew_apart(delays, slews):
    store = {(0.01, 0.001): scan_point(delays, slews)}
    assert delay.slowest_sides(SCAN_ARC, store, [(0.01, 0.001)]) == (0, 1)


def test_slowest_sides_of_a_missing_corner_fails():
    store = {(0.01, 0.001): scan_point((0.30, 0.31), (0.10, 0.11))}
    with pytest.raises(KeyError):
        delay.slowest_sides(SCAN_ARC, store, [(0.01, 0.001), (0.03, 0.001)])


# ------------------------------------------------------------------------------
# Job plan
# ------------------------------------------------------------------------------

def test_plan_counts_one_job_a_point():
    rows = dict((item, (jobs, most)) for item, jobs, most in run.plan(cells.lookup(FLOP)))
    assert rows["C_max search"] == (9, 17)
    assert rows["delay and slew grid"] == (49, 81)
    assert rows["delay centre checks"] == (36, 64)


def test_plan_counts_every_side_state():
    rows = dict((item, (jobs, most)) for item, jobs, most in run.plan(cells.lookup("sdfxtp_1")))
    assert rows["delay and slew grid"] == (98, 162)


def test_plan_of_the_clear_flop():
    """The clear runs its four side states on the clocked arc's loads, with no C_max search, and
    its centres at the CENTRE_SIDES slowest of them."""
    assert delay.CENTRE_SIDES == 2
    rows = run.plan(cells.lookup(CLEAR))
    assert [(item, jobs, most) for item, jobs, most in rows[:5]] == [
        ("C_max search",        9,   17),
        ("delay and slew grid", 49,  81),
        ("delay centre checks", 36,  64),
        ("clear and slew grid", 196, 324),
        ("clear centre checks", 72,  256),
    ]
    names = [item for item, *_ in rows]
    assert names.count("C_max search") == 1
    assert names[5:9] == ["pin capacitance", "leakage states", "input energy events", "clock edge histories"]
    assert sorted(names[9:]) == ["CLK pulse width searches", "D constraint searches",
                                 "RESET_B constraint searches", "RESET_B pulse width searches"]


@pytest.mark.parametrize("reverse", [False, True])
def test_clear_takes_the_clocked_arc_cmax_in_either_catalogue_order(monkeypatch, reverse):
    cell = cells.lookup(CLEAR)
    if reverse:
        cell = dataclasses.replace(cell, arcs=cell.arcs[::-1])
    calls = []

    def characterise(ctx, arc, cmax=None):
        calls.append((arc.timing_type, cmax))
        return {"timing_type": arc.timing_type, "cmax_pf": 0.25 if cmax is None else cmax}
    monkeypatch.setattr(delay, "characterise_arc", characterise)

    found = run.characterise_arcs(SimpleNamespace(cell=cell))
    assert calls == [("rising_edge", None), ("clear", 0.25)]
    assert [item["timing_type"] for item in found] == [arc.timing_type for arc in cell.arcs]


# ------------------------------------------------------------------------------
# One real point
# ------------------------------------------------------------------------------

def test_real_point_with_a_short_first_window(flop_context, tmp_path, monkeypatch):
    ctx = flop_context
    ctx.leakage = leakage.characterise(ctx)
    monkeypatch.setattr(delay, "window_s", lambda ctx, slew, load, store=None: 0.6 * NS)
    store = {}
    delay.measure_points(ctx, ARC, [(0.0531329, 0.0543633)], store, "grid")

    point = store[(0.0531329, 0.0543633)]
    assert point["window_doublings"] == 2
    assert 0.40 < point["rise_delay"] < 0.46 and 0.14 < point["rise_slew"] < 0.18
    results = [json.loads(path.read_text()) for path in (tmp_path / "runs").glob("grid-*/result.json")]
    assert sorted(result["window_doublings"] for result in results) == [0, 1, 2]
    assert ctx.tally["items"]["grid"]["ran"] == 3
    assert (tmp_path / "models" / "tt.lib.spice").is_file()
    deck = next((tmp_path / "runs").glob("*-w2-s0-*/deck.sp")).read_text()
    assert '.lib "../../models/tt.lib.spice" tt' in deck


# ------------------------------------------------------------------------------
# Windows from measured points
# ------------------------------------------------------------------------------

STORE = {
    (0.01, 0.005): {"rise_delay": 0.30, "rise_slew": 0.04, "fall_delay": 0.32, "fall_slew": 0.03},
    (0.50, 0.005): {"rise_delay": 0.38, "rise_slew": 0.04, "fall_delay": 0.40, "fall_slew": 0.03},
    (0.01, 0.050): {"rise_delay": 0.40, "rise_slew": 0.16, "fall_delay": 0.42, "fall_slew": 0.09},
}


def test_span_from_the_nearest_larger_load_and_nearest_smaller_slew():
    ctx = FakeContext(0.3, 0.03)
    extra = (0.3 - 0.01) / 0.6
    assert delay.estimated_span_ns(ctx, STORE, 0.3, 0.002) == pytest.approx(0.35 + delay.SPAN_PER_RAMP * extra,
                                                                             rel=1e-9, abs=0)
    assert delay.estimated_span_ns(ctx, STORE, 0.5, 0.002) == pytest.approx(0.43, rel=1e-9, abs=0)
    assert delay.estimated_span_ns(ctx, STORE, 0.01, 0.02) == pytest.approx(0.56, rel=1e-9, abs=0)


def slope_store(share):
    """Spans at a load of 10 fF, growing from 30 to 90 ps at share times the slope that
    SLOPE_MARGIN lifts to SPAN_PER_RAMP; the other points must not be read."""
    assert (delay.SPAN_PER_RAMP, delay.SLOPE_MARGIN) == (0.25, 1.25)
    # out of slew order, as refinement leaves a store
    return {
        (0.50, 0.010):  {"rise_delay": 2.00, "rise_slew": 0.90, "fall_delay": 2.00, "fall_slew": 0.90},
        (0.09, 0.010):  {"rise_delay": 0.40 + 0.02 * share, "rise_slew": 0.10, "fall_delay": 0.38,
                         "fall_slew": 0.08},
        (0.03, 0.010):  {"rise_delay": 0.40, "rise_slew": 0.10, "fall_delay": 0.38, "fall_slew": 0.08},
        (0.01, 0.010):  {"rise_delay": 0.40, "rise_slew": 0.10, "fall_delay": 0.38, "fall_slew": 0.08},
        (0.03, 0.020):  {"rise_delay": 0.90, "rise_slew": 0.40, "fall_delay": 0.90, "fall_slew": 0.40},
        (0.15, 0.005):  {"rise_delay": 0.10, "rise_slew": 0.02, "fall_delay": 0.10, "fall_slew": 0.02},
    }


@pytest.mark.parametrize("share, slew, expected", [
    (1 + 1e-6, 0.06, 0.5125),
    (1 - 1e-6, 0.06, 0.5125),
    (1 + 1e-6, 0.15, 0.545000045),
    (1 - 1e-6, 0.15, 0.54499998),
])
def test_span_grows_by_the_measured_slope_past_the_floor(share, slew, expected):
    """Between 30 and 90 ps the flat slope below 30 ps gives SPAN_PER_RAMP. Past 90 ps the
    slope from 30 to 90 ps, share times 0.2, takes SLOPE_MARGIN and wins only above 0.2."""
    ctx = FakeContext(0.3, 0.03)
    assert delay.estimated_span_ns(ctx, slope_store(share), slew, 0.008) == pytest.approx(expected, rel=1e-12,
                                                                                          abs=0)


def test_span_does_not_shrink_with_a_falling_slope():
    ctx = FakeContext(0.3, 0.03)
    store = slope_store(-1.0)
    assert delay.estimated_span_ns(ctx, store, 0.15, 0.008) == pytest.approx(0.48 + 0.25 * 0.1, rel=1e-12, abs=0)


@pytest.mark.parametrize("rise, fall", [((0.40, 0.16), (0.42, 0.09)), ((0.42, 0.09), (0.40, 0.16))])
def test_span_takes_the_slower_edge(rise, fall):
    ctx = FakeContext(0.3, 0.03)
    store = {(0.01, 0.05): {"rise_delay": rise[0], "rise_slew": rise[1], "fall_delay": fall[0], "fall_slew": fall[1]}}
    assert delay.estimated_span_ns(ctx, store, 0.01, 0.05) == pytest.approx(0.56, rel=1e-9, abs=0)


def test_span_falls_back_to_the_generous_formula():
    ctx = FakeContext(0.3, 0.03)
    ramp = 0.02 / 0.6
    assert delay.estimated_span_ns(ctx, STORE, 0.02, 0.1) == pytest.approx(
        delay.estimated_edge_ns(ramp, 0.1), rel=1e-9, abs=0)
    assert delay.estimated_span_ns(ctx, {}, 0.02, 0.001) == pytest.approx(
        delay.estimated_edge_ns(ramp, 0.001), rel=1e-9, abs=0)


def test_window_holds_three_spans_after_half_a_ramp():
    ctx = FakeContext(0.3, 0.03)
    ramp = 0.3 / 0.6
    span = 0.35 + delay.SPAN_PER_RAMP * (0.3 - 0.01) / 0.6
    assert delay.window_s(ctx, 0.3, 0.002, STORE) == pytest.approx((3 * span + ramp / 2) * NS, rel=1e-9, abs=0)
    quick = {"rise_delay": 0.15, "rise_slew": 0.03, "fall_delay": 0.16, "fall_slew": 0.02}
    assert delay.window_s(ctx, 0.01, 0.0001, {(0.01, 0.001): quick}) == pytest.approx(1.0 * NS, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Switching energy of a point
# ------------------------------------------------------------------------------

def test_timeline_keeps_other_edges_out_of_the_energy_windows():
    ctx = FakeContext(0.3, 0.03)
    times = delay.timeline(ctx, 0.3, 2 * NS)
    ramp = times.ramp
    data_fall_start = times.rise_edge + times.window - ramp / 2
    clock_fall_start = times.rise_edge + times.window + ramp / 2
    assert times.rise_energy[1] == pytest.approx(data_fall_start, rel=1e-12, abs=0)
    assert times.rise_energy[0] == pytest.approx(times.rise_edge - ramp / 2, rel=1e-12, abs=0)
    assert times.fall_energy[0] > clock_fall_start + ramp
    assert times.fall_energy[1] < times.stop


def test_point_energies_by_hand():
    ctx = FakeContext(0.3, 0.03)
    times = delay.timeline(ctx, 0.1, 2 * NS)
    values = {"rise_supply": 60e-15, "rise_load": 20e-15, "fall_supply": 45e-15, "fall_load": -20e-15}
    energies = delay.point_energies(ctx, values, ARC, {}, times, "deck")

    # leakage 1 nW before the fall (Q high) and none before the rise (Q low) in the fake
    window = times.window
    assert energies["rise_energy"] == pytest.approx(40e-3, rel=1e-9, abs=0)
    assert energies["fall_energy"] == pytest.approx((45e-15 - 1e-9 * window) / 1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("missing", ["rise_supply", "rise_load", "fall_supply", "fall_load"])
def test_point_energies_with_a_missing_integral(missing):
    ctx = FakeContext(0.3, 0.03)
    times = delay.timeline(ctx, 0.1, 2 * NS)
    values = {"rise_supply": 60e-15, "rise_load": 20e-15, "fall_supply": 45e-15, "fall_load": -20e-15}
    del values[missing]
    with pytest.raises(delay.MeasurementError, match=f"deck: {missing} missing"):
        delay.point_energies(ctx, values, ARC, {}, times, "deck")


# ------------------------------------------------------------------------------
# Clear arc
# ------------------------------------------------------------------------------

CLEAR_ARC = next(arc for arc in cells.lookup(CLEAR).arcs if arc.timing_type == "clear")
CLEAR_MEASURES = ["fall_delay", "fall_slew", "before_fall", "after_fall", "fall_supply", "fall_load"]


def test_clear_tables_time_only_the_fall():
    assert delay.tables_of(CLEAR_ARC) == ("fall_delay", "fall_slew", "fall_energy@CLK", "fall_energy@!CLK&D",
                                          "fall_energy@!CLK&!D")
    assert delay.tables_of(ARC) == delay.QUANTITIES + ("rise_energy", "fall_energy")
    assert (delay.job_tag(CLEAR_ARC, "grid"), delay.job_tag(ARC, "grid")) == ("clear-grid", "grid")


@pytest.mark.parametrize("slew, window_ns, doublings", [(0.01, 2.0, 0), (1.5, 0.5, 0), (0.3, 2.0, 2)])
def test_clear_timeline_keeps_its_edges_apart(slew, window_ns, doublings):
    times = delay.clear_timeline(FakeContext(0.3, 0.03), slew, window_ns * NS, doublings)
    ramp, fast, window = times.ramp, times.fast, times.window
    assert fast == pytest.approx(FakeContext(0.3, 0.03).ramp_time(grid.FIRST_SLEW_NS), rel=1e-12, abs=0)
    assert 0 < times.release < times.capture < times.side < times.fall_edge < times.stop

    # each fast ramp, the D ramp after the side's CLK ramp included, ends before the next begins,
    # and the clear's own ramp starts after the D ramp ends
    edges = [times.release, times.capture, times.side, times.side + fast]
    assert edges[0] - fast / 2 > 0
    assert all(later - earlier >= fast * (1 - 1e-12) for earlier, later in zip(edges, edges[1:]))
    assert times.fall_edge - ramp / 2 > edges[-1] + fast / 2
    assert times.fall_edge - times.release >= ramp * (1 - 1e-12)
    assert times.side - times.capture == pytest.approx(max(window, fast), rel=1e-12, abs=0)
    low_phase = fast + delay.LOW_PHASE_NS * NS * 2 ** doublings
    # the clear's own ramp starts a whole low phase after the D ramp, so that the master has
    # settled before the energy window opens
    assert times.fall_edge - (times.side + fast) == pytest.approx(low_phase + ramp / 2, rel=1e-12, abs=0)
    assert times.fall_energy[0] - (times.side + fast) == pytest.approx(low_phase, rel=1e-12, abs=0)

    start, stop = times.fall_energy
    assert start == pytest.approx(times.fall_edge - ramp / 2, rel=1e-12, abs=0)
    assert stop - start == pytest.approx(window, rel=1e-12, abs=0)
    assert start > times.side + 1.5 * fast
    assert stop < times.stop


@pytest.mark.parametrize("side", cells.CLEAR_SIDES)
def test_clear_deck_sets_q_then_the_side_state(clear_context, pwl_points, side):
    ctx = clear_context

    def pwl_level(text, net, time):
        return [level for moment, level in pwl_points(text, net) if moment <= time][-1]

    window = 2 * NS
    text = delay.clear_deck(ctx, CLEAR_ARC, side, 0.1, 0.01, window, 1e-12).text
    times = delay.clear_timeline(ctx, 0.1, window)
    capture = times.capture - times.fast / 2
    clear = times.fall_edge - times.ramp / 2
    vdd = ctx.vdd
    assert [pwl_level(text, net, capture) for net in ("clk", "d", "reset_b")] == [0.0, vdd, vdd]
    assert [pwl_level(text, net, clear) for net in ("clk", "d", "reset_b")] == [side["CLK"] * vdd,
                                                                                side["D"] * vdd, vdd]
    assert pwl_level(text, "reset_b", times.stop) == 0.0


def test_clear_deck_measures_only_the_fall(clear_context):
    ctx = clear_context
    deck = delay.clear_deck(ctx, CLEAR_ARC, {"CLK": 1, "D": 0}, 0.1, 0.01, 2 * NS, 1e-12)
    assert sorted(deck.measures) == sorted(CLEAR_MEASURES)
    assert deck.may_fail == ["fall_delay", "fall_slew"]

    times = delay.clear_timeline(ctx, 0.1, 2 * NS)
    line = next(line for line in deck.text.splitlines() if line.startswith(".meas tran fall_delay "))
    trigger = ctx.level(ctx.conventions.input_threshold_pct_fall)
    assert f"trig v(reset_b) val={trigger:.9g} td={times.fall_edge - times.ramp:.9g} fall=1 targ v(out)" in line
    assert not any("rise" in line for line in deck.text.splitlines() if line.startswith(".meas"))


def fall_values(before=VDD, after=0.0):
    return {"before_fall": before, "after_fall": after, "fall_delay": 0.3 * NS, "fall_slew": 0.05 * NS}


@pytest.mark.parametrize("before, after", [(VDD, 0.0), (0.9 * VDD + 1e-4, 0.1 * VDD - 1e-4)])
def test_read_point_of_a_settled_fall(before, after):
    point = delay.read_point(FakeContext(0.3, 0.03), fall_values(before, after), 0.01, 2 * NS, "deck", 0.0,
                             edges=("fall",))
    assert point == pytest.approx({"fall_delay": 0.3, "fall_slew": 0.05}, rel=1e-12, abs=0)


@pytest.mark.parametrize("before, after", [(VDD, VDD), (0.9 * VDD - 1e-4, 0.0), (VDD, 0.1 * VDD + 1e-4)])
def test_read_point_of_a_fall_that_did_not_settle(before, after):
    with pytest.raises(delay.WindowTooShort, match="did not settle.*before_fall"):
        delay.read_point(FakeContext(0.3, 0.03), fall_values(before, after), 0.01, 2 * NS, "deck", 0.0,
                         edges=("fall",))


@pytest.mark.parametrize("share, passes", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_read_point_of_a_fall_needs_three_spans(share, passes):
    """The fall of 0.3 ns delay and 0.05 ns slew needs 1.05 ns after half a ramp of 0.1 ns."""
    window = (3 * 0.35 + 0.05) * NS * share
    if passes:
        delay.read_point(FakeContext(0.3, 0.03), fall_values(), 0.01, window, "deck", 0.1 * NS, edges=("fall",))
    else:
        with pytest.raises(delay.WindowTooShort, match="needs a window of 1.05 ns"):
            delay.read_point(FakeContext(0.3, 0.03), fall_values(), 0.01, window, "deck", 0.1 * NS,
                             edges=("fall",))


def test_read_point_of_a_settled_fall_without_its_delay_fails():
    values = fall_values()
    del values["fall_delay"]
    with pytest.raises(delay.MeasurementError, match="deck: the output settled but fall_delay failed"):
        delay.read_point(FakeContext(0.3, 0.03), values, 0.01, 2 * NS, "deck", 0.0, edges=("fall",))


def test_states_before_a_clear_side_state():
    assert delay.states_before(CLEAR_ARC, {"CLK": 1, "D": 0}) == {"fall": {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1}}


def test_states_before_every_dfrtp_point_are_reachable():
    cell = cells.lookup(CLEAR)
    for arc in cell.arcs:
        for side in arc.side_states:
            for state in delay.states_before(arc, side).values():
                assert state in cell.leakage_states()


def test_clear_point_energy_has_only_the_fall():
    ctx = FakeContext(0.3, 0.03)
    times = delay.clear_timeline(ctx, 0.1, 2 * NS)
    energies = delay.point_energies(ctx, {"fall_supply": 45e-15, "fall_load": -20e-15}, CLEAR_ARC,
                                    {"CLK": 0, "D": 1}, times, "deck")
    assert energies == pytest.approx({"fall_energy": (45e-15 - 1e-9 * times.window) / 1e-12}, rel=1e-9, abs=0)
    with pytest.raises(delay.MeasurementError, match="deck: fall_supply missing"):
        delay.point_energies(ctx, {"fall_load": 0.0}, CLEAR_ARC, {"CLK": 0, "D": 1}, times, "deck")


def clear_points(delays, energies):
    return [{"fall_delay": value, "fall_slew": value / 2, "fall_energy": energy,
             "window_doublings": index % 2, "step_reruns": 0}
            for index, (value, energy) in enumerate(zip(delays, energies))]


@pytest.mark.parametrize("delays, energies", [
    ((0.20, 0.25, 0.31, 0.22), (0.010, 0.020, 0.040, 0.050)),
    ((0.22, 0.31, 0.25, 0.20), (0.050, 0.040, 0.020, 0.010)),
])
def test_clear_takes_the_slowest_side_and_the_mean_energy_of_each_when(delays, energies):
    points = clear_points(delays, energies)
    merged = delay.slowest_over_sides(CLEAR_ARC, points)
    assert merged.pop("sides") == points
    assert merged.pop("side_indices") == [0, 1, 2, 3]
    assert merged == pytest.approx({
        "fall_delay": 0.31, "fall_slew": 0.155,
        "fall_energy@CLK": (energies[2] + energies[3]) / 2,
        "fall_energy@!CLK&D": energies[1],
        "fall_energy@!CLK&!D": energies[0],
        "window_doublings": 1, "step_reruns": 0,
    }, rel=1e-12, abs=0)


@pytest.mark.parametrize("count, indices, shown", [
    (3, None,      r"3 side points for side states \[0, 1, 2, 3\]"),
    (5, None,      r"5 side points for side states \[0, 1, 2, 3\]"),
    (2, (0, 2, 3), r"2 side points for side states \[0, 2, 3\]"),
    (2, (3,),      r"2 side points for side states \[3\]"),
    (0, (),        r"0 side points for side states \[\]"),
])
def test_clear_with_a_wrong_number_of_side_points_fails(count, indices, shown):
    points = clear_points([0.2] * count, [0.01] * count)
    with pytest.raises(delay.MeasurementError, match=f"RESET_B to Q: {shown}"):
        delay.slowest_over_sides(CLEAR_ARC, points, indices)


@pytest.mark.parametrize("indices, energies", [
    ((0, 2, 3), {"fall_energy@CLK": 0.045, "fall_energy@!CLK&!D": 0.010}),
    ((3, 2, 0), {"fall_energy@CLK": 0.045, "fall_energy@!CLK&!D": 0.010}),
    ((1, 2),    {"fall_energy@!CLK&D": 0.020}),
    ((1, 3),    {"fall_energy@!CLK&D": 0.020}),
])
@pytest.mark.parametrize("delays", [(0.20, 0.25, 0.31, 0.22), (0.31, 0.22, 0.20, 0.25)])
def test_clear_partial_sides_bill_only_the_whens_they_cover(indices, energies, delays):
    """CLK bills sides 2 and 3, !CLK&D side 1 and !CLK&!D side 0."""
    every = clear_points(delays, (0.010, 0.020, 0.040, 0.050))
    points = [every[index] for index in indices]
    merged = delay.slowest_over_sides(CLEAR_ARC, points, indices)
    assert merged.pop("sides") == points
    assert merged.pop("side_indices") == list(indices)
    slowest = max(delays[index] for index in indices)
    assert merged == pytest.approx({"fall_delay": slowest, "fall_slew": slowest / 2, **energies,
                                    "window_doublings": max(index % 2 for index in indices), "step_reruns": 0},
                                   rel=1e-12, abs=0)


def test_clear_when_that_bills_no_side_fails():
    arc = dataclasses.replace(CLEAR_ARC, side_states=cells.CLEAR_SIDES[1:])
    with pytest.raises(delay.MeasurementError, match="no side state is billed on when '!CLK&!D'"):
        delay.slowest_over_sides(arc, clear_points([0.2] * 3, [0.01] * 3))


def test_clear_point_measured_over_its_four_side_states(fake_decks):
    ctx = FakeContext(delay_ns=0.2, slew_ns=0.05)
    store = {}
    delay.measure_points(ctx, CLEAR_ARC, [(0.01, 0.05)], store, delay.job_tag(CLEAR_ARC, "grid"))

    assert [list(batch) for batch in ctx.batches] == [[f"clear-grid-side{index}-10ps-50fF-w0-s0"
                                                       for index in range(4)]]
    point = store[(0.01, 0.05)]
    assert len(point.pop("sides")) == 4
    assert point.pop("side_indices") == [0, 1, 2, 3]
    energy = (45e-15 - 1e-9 * NS) / 1e-12
    assert point == pytest.approx({"fall_delay": 0.2, "fall_slew": 0.05, "fall_energy@CLK": energy,
                                   "fall_energy@!CLK&D": energy, "fall_energy@!CLK&!D": energy,
                                   "window_doublings": 0, "step_reruns": 0}, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Partial side states
# ------------------------------------------------------------------------------

POINT        = (0.01, 0.05)
FAKE_ENERGY  = (45e-15 - 1e-9 * NS) / 1e-12


def stored_clear_point(indices):
    """A clear point of store that ran only indices, slower in delay and faster in slew than
    the FakeContext(0.2, 0.05) that runs the rest."""
    sides = [{"fall_delay": 0.25, "fall_slew": 0.04, "fall_energy": 0.010 * (index + 1),
              "window_doublings": int(index == 2), "step_reruns": 0} for index in indices]
    return delay.slowest_over_sides(CLEAR_ARC, sides, indices)


@pytest.mark.parametrize("stored, energies", [
    ((0, 1, 2), {"fall_energy@CLK": (0.030 + FAKE_ENERGY) / 2, "fall_energy@!CLK&D": 0.020,
                 "fall_energy@!CLK&!D": 0.010}),
    ((2,),      {"fall_energy@CLK": (0.030 + FAKE_ENERGY) / 2, "fall_energy@!CLK&D": FAKE_ENERGY,
                 "fall_energy@!CLK&!D": FAKE_ENERGY}),
])
def test_stored_partial_point_runs_only_its_missing_sides(fake_decks, stored, energies):
    ctx = FakeContext(delay_ns=0.2, slew_ns=0.05)
    store = {POINT: stored_clear_point(stored)}
    before = list(store[POINT]["sides"])
    assert delay.measure_points(ctx, CLEAR_ARC, [POINT], store, "clear-grid") == 1

    missing = [index for index in range(4) if index not in stored]
    assert [list(batch) for batch in ctx.batches] == [[f"clear-grid-side{index}-10ps-50fF-w0-s0"
                                                       for index in missing]]
    point = store[POINT]
    assert point.pop("side_indices") == [0, 1, 2, 3]
    sides = point.pop("sides")
    assert [sides[index] for index in stored] == before
    assert point == pytest.approx({"fall_delay": 0.25, "fall_slew": 0.05, **energies,
                                   "window_doublings": 1, "step_reruns": 0}, rel=1e-9, abs=0)


def test_point_runs_only_the_sides_asked_for(fake_decks):
    ctx = FakeContext(delay_ns=0.2, slew_ns=0.05)
    store = {}
    delay.measure_points(ctx, CLEAR_ARC, [POINT], store, "clear-centre", {POINT: (1, 2)})

    assert [list(batch) for batch in ctx.batches] == [["clear-centre-side1-10ps-50fF-w0-s0",
                                                       "clear-centre-side2-10ps-50fF-w0-s0"]]
    point = store[POINT]
    assert point["side_indices"] == [1, 2]
    assert "fall_energy@CLK" not in point and "fall_energy@!CLK&!D" not in point
    assert point["fall_energy@!CLK&D"] == pytest.approx(FAKE_ENERGY, rel=1e-9, abs=0)


def test_point_with_every_side_asked_for_runs_nothing(fake_decks):
    ctx = FakeContext(delay_ns=0.2, slew_ns=0.05)
    store = {POINT: stored_clear_point((0, 1, 2))}
    assert delay.measure_points(ctx, CLEAR_ARC, [POINT], store, "clear-centre", {POINT: (0, 2)}) == 0
    assert ctx.batches == []
    assert store[POINT]["side_indices"] == [0, 1, 2]


@pytest.mark.parametrize("chosen", [(1, 4), (-1,)], ids=["past the last", "negative"])
def test_side_index_outside_the_arc_fails_before_any_deck(fake_decks, chosen):
    ctx = FakeContext(delay_ns=0.2, slew_ns=0.05)
    store = {}
    with pytest.raises(MeasurementError, match="no side states"):
        delay.measure_points(ctx, CLEAR_ARC, [POINT], store, "clear-centre", {POINT: chosen})
    assert ctx.batches == [] and store == {}


@pytest.mark.parametrize("indices", [(0, 7), (2, 3, 3), (-1,)], ids=["past the last", "repeated", "negative"])
def test_merge_of_side_states_outside_the_arc_fails(indices):
    points = [{"fall_delay": 0.2, "fall_slew": 0.05, "fall_energy": 0.03, "window_doublings": 0, "step_reruns": 0}
              for _ in indices]
    with pytest.raises(MeasurementError, match="not distinct states"):
        delay.slowest_over_sides(CLEAR_ARC, points, indices)


# ------------------------------------------------------------------------------
# Centre checks
# ------------------------------------------------------------------------------

INDEX_1 = [0.01, 0.03]
INDEX_2 = [0.001, 0.003]
CENTRE  = (0.02, 0.002)


def clear_sides(delays, slews, energies):
    return [{"fall_delay": value, "fall_slew": slew, "fall_energy": energy, "window_doublings": 0,
             "step_reruns": 0} for value, slew, energy in zip(delays, slews, energies)]


# side 0 has the slowest delay and side 1 the slowest slew at every corner
CORNER_SIDES = clear_sides((0.40, 0.30, 0.35, 0.20), (0.10, 0.12, 0.09, 0.05), (0.010, 0.020, 0.030, 0.040))


@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("share, missed", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_centre_runs_the_slowest_sides_and_skips_uncovered_energy(monkeypatch, above, share, missed):
    """The corners look up a delay of 0.4 ns at the centre, whose own delay misses it by share
    times REFINE_SHARE of the 5% bound, above or below."""
    bound = grid.REFINE_SHARE * grid.ERROR_PCT / 100 * share
    measured = 0.4 / (1 - bound) if above else 0.4 / (1 + bound)
    centre_sides = clear_sides((measured, 0.30, 0.35, 0.20), (0.10, 0.12, 0.09, 0.05),
                               (0.010, 0.020, 0.030, 0.040))
    calls = []

    def measure(ctx, arc, points, store, tag, sides=None):
        calls.append((tag, list(points), dict(sides)))
        for point in points:
            store[point] = delay.slowest_over_sides(arc, [centre_sides[index] for index in sides[point]],
                                                    sides[point])
        return len(points)
    monkeypatch.setattr(delay, "measure_points", measure)

    store = {(x, y): delay.slowest_over_sides(CLEAR_ARC, CORNER_SIDES) for x in INDEX_1 for y in INDEX_2}
    misses, tables, worst = delay.centre_misses(None, CLEAR_ARC, store, INDEX_1, INDEX_2)

    assert calls == [("clear-centre", [CENTRE], {CENTRE: (0, 1)})]
    assert "fall_energy@CLK" not in store[CENTRE]
    assert sum(tables["fall_energy@CLK"], []) == pytest.approx([0.035] * 4, rel=1e-12, abs=0)
    assert worst["quantity"] == "fall_delay"
    assert worst["share"] == pytest.approx(grid.REFINE_SHARE * share, rel=1e-9, abs=0)
    assert [(i, j) for _, i, j in misses] == ([(0, 0)] if missed else [])


# ------------------------------------------------------------------------------
# Grid order
# ------------------------------------------------------------------------------

def test_grid_rows_run_from_the_smallest_slew(monkeypatch):
    """A refinement round adds a slew between the first two, and its row takes its place."""
    ctx = SimpleNamespace(conventions=SimpleNamespace(default_max_transition=1.5), cell=SimpleNamespace(name=FLOP))
    rows = []

    def measure(ctx, arc, points, store, tag, sides=None):
        rows.append((tag, points))
        for point in points:
            store[point] = {"rise_slew": 0.5, "fall_slew": 0.4, "window_doublings": 0, "step_reruns": 0}
        return len(points)

    rounds = iter([[(1.0, 0, 0)], []])

    def misses(ctx, arc, store, index_1, index_2):
        return next(rounds), {}, {}

    def breakpoints(index_1, index_2, tables, misses, added):
        return [round((index_1[0] + index_1[1]) / 2, 7)], []

    monkeypatch.setattr(delay, "measure_points", measure)
    monkeypatch.setattr(delay, "centre_misses", misses)
    monkeypatch.setattr(grid, "choose_breakpoints", breakpoints)
    result = delay.characterise_arc(ctx, ARC, cmax=0.2)

    first = grid.geometric(grid.FIRST_SLEW_NS, 1.5)
    second = grid.merged(first, [round((first[0] + first[1]) / 2, 7)])
    loads = grid.geometric(grid.FIRST_LOAD_PF, 0.2)
    assert result["index_1"] == second and len(second) == len(first) + 1
    assert [tag for tag, _ in rows] == ["grid"] * (len(first) + len(second))
    assert [points for _, points in rows] == [[(x, y) for y in loads] for x in first + second]
    assert all(a < b for a, b in zip(first, first[1:])) and all(a < b for a, b in zip(second, second[1:]))
