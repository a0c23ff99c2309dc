# ------------------------------------------------------------------------------
# test_delay.py   One point a deck, growing windows and step checks
# ------------------------------------------------------------------------------

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from fortick import cells
from fortick.characterise import delay, leakage, run
from fortick.characterise.context import NS

VDD  = 1.8
FLOP = "sky130_fd_sc_hd__dfxtp_4"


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


ARC = cells.Arc("CLK", "Q", "rising_edge", "non_unate")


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
    store = {
        (0.01, 0.001): {"rise_slew": 0.030, "fall_slew": 0.027},
        (1.5, 0.001):  {"rise_slew": 0.031, "fall_slew": 0.026},
        (0.01, 0.010): {"rise_slew": 0.060, "fall_slew": 0.050},
        (0.01, 0.100): {"rise_slew": 0.300, "fall_slew": 0.200},
    }
    assert delay.estimated_output_edge_ns(ctx, store, 0.005) == pytest.approx(0.026)
    assert delay.estimated_output_edge_ns(ctx, store, 0.010) == pytest.approx(0.050)
    assert delay.estimated_output_edge_ns(ctx, store, 0.5) == pytest.approx(0.200)


@pytest.mark.parametrize("rise, fall", [(0.040, 0.020), (0.020, 0.040)])
def test_fastest_output_edge_is_the_smaller(rise, fall):
    ctx = FakeContext(0.3, 0.03, derate=0.5)
    assert delay.output_edge_ns(ctx, {"rise_slew": rise, "fall_slew": fall}) == pytest.approx(0.010)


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
    assert steps[1] == pytest.approx(delay.STEP_SHARE * 0.004 * NS, rel=1e-6, abs=0)
    assert store[(0.05, 0.0005)]["step_reruns"] == 1


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.30, 0.35), (0.35, 0.30)])
def test_slowest_side_state_kept(first, second):
    points = [{"rise_delay": first, "fall_delay": second, "rise_slew": 0.1, "fall_slew": 0.2,
               "rise_energy": 0.05, "fall_energy": 0.04, "window_doublings": 0, "step_reruns": 1},
              {"rise_delay": second, "fall_delay": first, "rise_slew": 0.2, "fall_slew": 0.1,
               "rise_energy": 0.04, "fall_energy": 0.05, "window_doublings": 2, "step_reruns": 0}]
    merged = delay.slowest_over_sides(points)
    assert merged == {"rise_delay": 0.35, "fall_delay": 0.35, "rise_slew": 0.2, "fall_slew": 0.2,
                      "rise_energy": 0.05, "fall_energy": 0.05, "window_doublings": 2, "step_reruns": 1}


# ------------------------------------------------------------------------------
# Job plan
# ------------------------------------------------------------------------------

def test_plan_counts_one_job_a_point():
    rows = dict((item, (jobs, most)) for item, jobs, most in run.plan(cells.lookup(FLOP)))
    assert rows["C_max search"] == (9, 13)
    assert rows["delay and slew grid"] == (49, 81)
    assert rows["centre checks"] == (36, 64)


def test_plan_counts_every_side_state():
    rows = dict((item, (jobs, most)) for item, jobs, most in run.plan(cells.lookup("sdfxtp_1")))
    assert rows["delay and slew grid"] == (98, 162)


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


def test_span_from_the_nearest_larger_load_and_smallest_slew():
    ctx = FakeContext(0.3, 0.03)
    extra = (0.5 - 0.01) / 0.6
    assert delay.estimated_span_ns(ctx, STORE, 0.5, 0.002) == pytest.approx(0.35 + delay.SPAN_PER_RAMP * extra,
                                                                             rel=1e-9, abs=0)
    assert delay.estimated_span_ns(ctx, STORE, 0.01, 0.02) == pytest.approx(0.56, rel=1e-9, abs=0)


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
    ramp = 0.5 / 0.6
    span = 0.35 + delay.SPAN_PER_RAMP * (0.5 - 0.01) / 0.6
    assert delay.window_s(ctx, 0.5, 0.002, STORE) == pytest.approx((3 * span + ramp / 2) * NS, rel=1e-9, abs=0)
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
    energies = delay.point_energies(ctx, values, {}, times, "deck")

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
        delay.point_energies(ctx, values, {}, times, "deck")
