# ------------------------------------------------------------------------------
# test_bench_offsets.py   Offsets bench: crossings, verdicts, boundaries, decks
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from bench_liberty import library_text, listed

from fortick import cells, jobs, spice
from fortick.benches import energy, offsets, pins
from fortick.benches.context import BenchContext
from fortick.benches.offsets import ABOVE, BELOW, PLACED, Boundary, Copy, Response, Timeline, Waves
from fortick.benches.pins import BenchError
from fortick.characterise import constraints
from fortick.characterise.context import NS

VDD     = 1.8
PS      = 1e-12
FLOP    = "sky130_fd_sc_hd__dfxtp_4"
CLEAR   = "sky130_fd_sc_hd__dfrtp_1"
EPSILON = 1e-4

CONVENTIONS = energy.Conventions(
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
    slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
    slew_derate_from_library=1.0, default_max_transition=1.5, ramp_swing_per_slew=1 / 0.6,
)

# Each kind by name, with the first cell and family that search it, the plain flop first
KINDS = {}
for cell_name in (FLOP, CLEAR):
    for family in constraints.families(cells.lookup(cell_name)):
        for each in family.kinds + family.references:
            KINDS.setdefault(each.name, (cell_name, family, each))


def kind(name):
    return KINDS[name][2]


# ------------------------------------------------------------------------------
# Hand-made waveforms
# ------------------------------------------------------------------------------

# The related edge's 50% point lies at 2 ns, its ramp 0.1 ns long
EDGE  = 2.0 * NS
TIMES = Timeline(clock_ramp=0.1 * NS, data_ramp=0.1 * NS, fast_ramp=0.01 * NS, phase=1 * NS, prepare=0.1 * NS,
                 fall=1.0 * NS, data_set=0.5 * NS, edge=EDGE, tail=2 * NS)
CLOCK = [(0.0, 0.0), (EDGE - 0.05 * NS, 0.0), (EDGE + 0.05 * NS, VDD), (5 * NS, VDD)]


def waves_of(copy, related, output, folder="hand-made"):
    """Waves of one copy from corner points, sampled at every corner so that linear pieces stay exact."""
    time = numpy.array(sorted({t for t, _ in related} | {t for t, _ in output}))
    columns = {f"v({copy.related})": numpy.interp(time, *zip(*related)),
               f"v({copy.output})": numpy.interp(time, *zip(*output))}
    return Waves(folder, time, columns)


def rising_q(start_ns, width_ns, after=()):
    """Q low until start, then a straight rise to vdd over width, then the points of after."""
    return [(0.0, 0.0), (start_ns * NS, 0.0), ((start_ns + width_ns) * NS, VDD), *after, (5 * NS, VDD)]


def respond(name, output, related=CLOCK):
    copy = Copy("s0", kind(name), 0.0)
    return offsets.response(waves_of(copy, related, output), copy, TIMES, VDD, CONVENTIONS)


def test_crossing_by_hand():
    time = numpy.array([0.0, 1.0, 3.0, 4.0, 5.0]) * NS
    values = numpy.array([0.0, 0.2, 1.0, 1.0, 0.4])
    # 0.5 V lies 0.3 of the way from 0.2 V to 1.0 V over 0.8 V, between 1 ns and 3 ns
    assert offsets.crossing(time, values, 0.5, "rise", 0.0) == pytest.approx(1.75 * NS, rel=1e-12)
    assert offsets.crossing(time, values, 0.5, "fall", 0.0) == pytest.approx((4 + 5 / 6) * NS, rel=1e-12)
    assert offsets.crossing(time, values, 0.5, "rise", 2 * NS) is None
    assert offsets.crossing(time, values, 1.5, "rise", 0.0) is None


def test_crossing_takes_the_first_after_a_time():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    values = numpy.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert offsets.crossing(time, values, 0.5, "rise", 0.0) == pytest.approx(0.5 * NS, rel=1e-12)
    assert offsets.crossing(time, values, 0.5, "rise", 0.6 * NS) == pytest.approx(2.5 * NS, rel=1e-12)


def test_delays_and_edge_by_hand():
    # Q rises from 2.1 ns to 2.3 ns: 50% at 2.2 ns, 90% at 2.28 ns, 20 to 80% in 0.12 ns
    found = respond("setup_rise", rising_q(2.1, 0.2))
    assert found.related == pytest.approx(EDGE, rel=1e-12)
    assert found.half == pytest.approx(0.2 * NS, rel=1e-9)
    assert found.most == pytest.approx(0.28 * NS, rel=1e-9)
    assert found.edge == pytest.approx(0.12 * NS, rel=1e-9)
    assert found.back is None


def test_falling_delays_by_hand():
    output = [(0.0, VDD), (2.2 * NS, VDD), (2.6 * NS, 0.0), (5 * NS, 0.0)]
    found = respond("setup_fall", output)
    assert found.half == pytest.approx(0.4 * NS, rel=1e-9)
    assert found.most == pytest.approx(0.56 * NS, rel=1e-9)
    assert found.edge == pytest.approx(0.24 * NS, rel=1e-9)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

REFERENCE = Response(EDGE, half=100 * PS, most=150 * PS, edge=30 * PS)


@pytest.mark.parametrize("delay", ["half", "most"])
@pytest.mark.parametrize("share, passes", [(1 - EPSILON, True), (1 + EPSILON, False)], ids=["inside", "past"])
def test_push_out_just_inside_and_past(delay, share, passes):
    delays = {"half": REFERENCE.half, "most": REFERENCE.most}
    delays[delay] *= 1 + offsets.PUSH_OUT * share
    found = Response(EDGE, delays["half"], delays["most"], edge=30 * PS)
    assert offsets.judge(kind("setup_rise"), found, REFERENCE) == passes


@pytest.mark.parametrize("share, passes", [(1 - EPSILON, True), (1 + EPSILON, False)], ids=["inside", "past"])
def test_push_out_from_waveforms(share, passes):
    # a response stretched about the related edge by a factor stretches both delays by it
    stretch = 1 + offsets.PUSH_OUT * share
    reference = respond("reference_1", rising_q(2.1, 0.2))
    found = respond("setup_rise", rising_q(2.0 + 0.1 * stretch, 0.2 * stretch))
    assert found.half == pytest.approx(stretch * reference.half, rel=1e-9)
    assert found.most == pytest.approx(stretch * reference.most, rel=1e-9)
    assert offsets.judge(kind("setup_rise"), found, reference) == passes


def bump(peak):
    """Q at 0 with a triangle to peak after the related edge."""
    return [(0.0, 0.0), (2.3 * NS, 0.0), (2.4 * NS, peak), (2.5 * NS, 0.0), (5 * NS, 0.0)]


@pytest.mark.parametrize("share, passes", [(1 - EPSILON, True), (1 + EPSILON, False)], ids=["inside", "past"])
def test_excursion_just_inside_and_past(share, passes):
    found = respond("hold_rise_still", bump(offsets.EXCURSION_SHARE * VDD * share))
    assert found.excursion == pytest.approx(offsets.EXCURSION_SHARE * share, rel=1e-9)
    assert offsets.judge(kind("hold_rise_still"), found, None) == passes


def test_excursion_from_the_high_rail():
    output = [(0.0, VDD), (2.3 * NS, VDD), (2.4 * NS, 0.85 * VDD), (2.5 * NS, VDD), (5 * NS, VDD)]
    found = respond("hold_fall_still", output)
    assert found.excursion == pytest.approx(0.15, rel=1e-9)
    assert not offsets.judge(kind("hold_fall_still"), found, None)


@pytest.mark.parametrize("dip, passes", [(0.85, False), (0.95, True)], ids=["past 90%", "above 90%"])
def test_move_back_past_90_percent(dip, passes):
    output = rising_q(2.1, 0.2, after=[(2.5 * NS, dip * VDD), (2.7 * NS, VDD)])
    found = respond("setup_rise", output)
    reference = respond("reference_1", rising_q(2.1, 0.2))
    assert (found.back is None) == passes
    assert offsets.judge(kind("setup_rise"), found, reference) == passes


def test_toggle_that_never_reaches_90_percent_fails():
    output = [(0.0, 0.0), (2.1 * NS, 0.0), (2.3 * NS, 0.8 * VDD), (5 * NS, 0.8 * VDD)]
    found = respond("setup_rise", output)
    assert found.most is None
    assert not offsets.judge(kind("setup_rise"), found, REFERENCE)


def test_copy_whose_state_was_not_set_fails():
    with pytest.raises(BenchError, match="state was not set"):
        respond("setup_rise", rising_q(1.0, 0.2))


def test_related_edge_away_from_its_time_fails():
    late = [(t + 0.2 * NS if 0 < t < 5 * NS else t, v) for t, v in CLOCK]
    with pytest.raises(BenchError, match="the related input crosses 50% at 2.2000 ns"):
        respond("setup_rise", rising_q(2.3, 0.2), related=late)


def test_unsettled_reference_fails():
    found = respond("reference_1", [(0.0, 0.0), (2.1 * NS, 0.0), (2.3 * NS, 0.7 * VDD), (5 * NS, 0.7 * VDD)])
    with pytest.raises(BenchError, match="did not settle"):
        offsets.settled(found, Copy("r0", kind("reference_1"), 0.0), "folder")


# ------------------------------------------------------------------------------
# Boundaries
# ------------------------------------------------------------------------------

SPAN = [0.1 + step * offsets.OFFSET_STEP_NS for step in range(-4, 5)]


def passes(pattern):
    return [mark == "+" for mark in pattern]


@pytest.mark.parametrize("pattern, expected", [
    ("----+++++", Boundary(PLACED, SPAN[4])),
    ("+++++----", Boundary(ABOVE)),
    ("-++++++++", Boundary(PLACED, SPAN[1])),
    ("++++++++-", Boundary(ABOVE)),
    ("--------+", Boundary(PLACED, SPAN[8])),
    ("+--------", Boundary(ABOVE)),
    ("-+-++++++", Boundary(PLACED, SPAN[3])),
    ("++-+-++++", Boundary(PLACED, SPAN[5])),
    ("+++++++++", Boundary(BELOW)),
    ("---------", Boundary(ABOVE)),
], ids=["middle", "middle reversed", "low", "largest fails", "only the largest", "only the least", "non-monotone",
        "non-monotone twice", "all pass", "all fail"])
def test_kind_boundary(pattern, expected):
    assert offsets.kind_boundary(SPAN, passes(pattern)) == expected


def test_floored_span_that_all_passes_is_placed_at_the_floor():
    floor = 0.5 / 0.6
    span, floored = offsets.swept_offsets(0.8333333, floor)
    assert floored and span[0] == floor
    assert span[1:] == pytest.approx([floor + step * offsets.OFFSET_STEP_NS for step in range(1, 9)], abs=1e-12)
    assert offsets.kind_boundary(span, passes("+++++++++"), floored) == Boundary(PLACED, floor)
    assert offsets.kind_boundary(span, passes("-++++++++"), floored) == Boundary(PLACED, span[1])


def test_span_about_the_table_value():
    span, floored = offsets.swept_offsets(0.1, floor=0.05)
    assert not floored
    assert span == pytest.approx(SPAN, abs=1e-12)
    assert span[4] == 0.1


def test_verdicts_and_offsets_must_agree():
    with pytest.raises(BenchError, match="8 verdicts for 9 offsets"):
        offsets.kind_boundary(SPAN, passes("--++++++"))


@pytest.mark.parametrize("first, second, expected", [
    (Boundary(PLACED, 0.1), Boundary(PLACED, 0.2), Boundary(PLACED, 0.2)),
    (Boundary(BELOW),       Boundary(PLACED, 0.1), Boundary(PLACED, 0.1)),
    (Boundary(ABOVE),       Boundary(PLACED, 0.1), Boundary(ABOVE)),
    (Boundary(ABOVE),       Boundary(BELOW),       Boundary(ABOVE)),
    (Boundary(BELOW),       Boundary(BELOW),       Boundary(BELOW)),
], ids=["both placed", "one below", "one above", "above and below", "both below"])
def test_larger_of_two_kinds_in_both_orders(first, second, expected):
    assert offsets.table_boundary([first, second]) == expected
    assert offsets.table_boundary([second, first]) == expected


def test_errors_of_placed_and_unplaced_tables():
    assert offsets.error_ps(Boundary(PLACED, 0.10025), 0.1) == pytest.approx(0.25, rel=1e-9)
    assert offsets.error_ps(Boundary(PLACED, 0.09925), 0.1) == pytest.approx(-0.75, rel=1e-9)
    assert offsets.error_ps(Boundary(ABOVE), 0.1) == offsets.UNPLACED_PS == pytest.approx(2.25, rel=1e-12)
    assert offsets.error_ps(Boundary(BELOW), 0.1) == -offsets.UNPLACED_PS


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

HEADER = " time              v(q_s0)           v(clk_s0)\n"
ROWS   = " 0.0e+00  0.0e+00  0.0e+00\n 1.0e-09  0.9e+00  1.8e+00\n 2.0e-09  1.8e+00  1.8e+00\n"


def write_waves(tmp_path, text):
    folder = tmp_path / "run-0123456789ab"
    folder.mkdir()
    if text is not None:
        (folder / offsets.WAVES).write_text(text)
    return folder


def test_waves_read_by_name(tmp_path):
    waves = offsets.read_waves(write_waves(tmp_path, HEADER + ROWS), ["q_s0", "clk_s0"], 2e-9)
    assert list(waves.time) == [0.0, 1e-9, 2e-9]
    assert list(waves.vector("q_s0")) == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("text, says", [
    (None,                                          "no waves.txt"),
    ("",                                            "is empty"),
    (HEADER,                                        "is empty"),
    (HEADER + ROWS.replace("0.9e+00", "0.9e+0x"),   "is garbled"),
    (HEADER + ROWS.replace("0.9e+00  ", "", 1),     "is garbled"),
    (HEADER + ROWS.replace("0.9e+00", "nan"),       "is garbled"),
    (HEADER + ROWS.replace(" 1.0e-09", " 3.0e-09"), "time runs backwards"),
    ("step q clk\n" + ROWS,                         "garbled header"),
    (HEADER.replace("v(clk_s0)", "v(d_s0)") + ROWS, "lacks v\\(clk_s0\\)"),
    (HEADER + ROWS.rsplit(" 2.0e-09", 1)[0],        "before the deck's stop"),
], ids=["missing", "empty", "header alone", "garbled number", "short row", "not finite", "time backwards",
        "garbled header", "lacks a vector", "cut short"])
def test_bad_waveform_file_fails_naming_its_folder(tmp_path, text, says):
    folder = write_waves(tmp_path, text)
    with pytest.raises(BenchError, match=says) as caught:
        offsets.read_waves(folder, ["q_s0", "clk_s0"], 2e-9)
    assert str(folder) in str(caught.value)


def test_template_writes_one_run_that_the_reader_reads(tmp_path):
    # a 1 kohm and 1 pF section charged by a 1 ps ramp crosses 50% R C ln 2 after it
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    deck = spice.fill("offsets", package="fortick.benches", title="one RC section", measures=[],
                      header=header, netlist=netlist, vdd="1.8",
                      body="vin a 0 PWL(0 0 1n 0 1.001n 1.8)\nr1 a b 1k\nc1 b 0 1p",
                      step="2p", stop="8n", max_step="2p", min_break="2e-15", digits=offsets.DIGITS,
                      vectors="v(a) v(b)", waves=offsets.WAVES)
    job = jobs.Job("rc", deck, netlist, "", tmp_path / "runs")
    jobs.run_job(job)
    assert (job.run_folder / "run.log").read_text().count("No. of Data Rows") == 1

    waves = offsets.read_waves(job.run_folder, ["a", "b"], 8e-9)
    start = offsets.crossing(waves.time, waves.vector("a"), 0.9, "rise", 0.0)
    end = offsets.crossing(waves.time, waves.vector("b"), 0.9, "rise", 0.0)
    assert start == pytest.approx(1.0005e-9, rel=1e-9)
    assert end - start == pytest.approx(1e3 * 1e-12 * math.log(2), rel=2e-3)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

NETLIST = "\n".join([
    "* ports of the flops for the offsets bench tests",
    f".subckt {FLOP} CLK D VGND VNB VPB VPWR Q",
    ".ends",
    f".subckt {CLEAR} CLK D RESET_B VGND VNB VPB VPWR Q",
    ".ends",
    "",
])

PAIR   = (0.5, 1.5)
PHASE  = 1.7 * NS
OFFSET = 1.0


@pytest.fixture
def context(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* corner header\n")

    def make(cell):
        return BenchContext(cells.lookup(cell), VDD, CONVENTIONS, tmp_path / "runs", tmp_path / "header.spice",
                            tmp_path / "cells.spice", None, {})
    return make


def built(ctx, name, offset, pwl_points):
    """The deck of one copy at the offset, its timeline, the search's frame, and the 50% points
    of each input by pin, each as (time, level after)."""
    _, family, moved = KINDS[name]
    pair = (PAIR[0], PAIR[0]) if family.pulse else PAIR
    times = offsets.timeline(ctx, pair, PHASE)
    frame = constraints.frame(ctx, *pair, PHASE)
    copy = Copy("s0", moved, offset)
    deck, stop = offsets.sweep_deck(ctx, family, pair, times, [copy], 1 * PS, "test")
    edges = {}
    for pin in ctx.cell.inputs:
        points = pwl_points(deck.text, f"{pin.lower()}_s0")
        edges[pin] = [((t1 + t2) / 2, int(v2 > v1)) for (t1, v1), (t2, v2) in zip(points, points[1:]) if v1 != v2]
    return deck, stop, times, frame, edges


@pytest.mark.parametrize("name, pin, level, sign", [
    ("setup_rise",       "D",       1, -1),
    ("setup_fall",       "D",       0, -1),
    ("hold_rise_toggle", "D",       1, +1),
    ("hold_fall_still",  "D",       0, +1),
    ("high_capture_1",   "CLK",     0, +1),
    ("low_capture_0",    "CLK",     0, -1),
    ("recovery_rise",    "RESET_B", 1, -1),
    ("removal_rise",     "RESET_B", 1, +1),
    ("clear_clock_high", "RESET_B", 1, +1),
    ("clear_clock_low",  "RESET_B", 1, +1),
])
def test_moved_edge_lies_the_offset_from_the_related_edge(context, pwl_points, name, pin, level, sign):
    ctx = context(KINDS[name][0])
    _, _, times, _, edges = built(ctx, name, OFFSET, pwl_points)
    related = "RESET_B" if name.startswith("clear") else "CLK"
    assert (pytest.approx(times.edge, abs=1e-15), 1 - level if related == "RESET_B" else 1) in edges[related]
    assert (pytest.approx(times.edge + sign * OFFSET * NS, abs=1e-15), level) in edges[pin]


@pytest.mark.parametrize("name", ["setup_rise", "hold_fall_toggle", "high_capture_0", "reference_1"])
def test_settle_times_are_twice_the_search(context, pwl_points, name):
    ctx = context(FLOP)
    _, _, times, frame, edges = built(ctx, name, OFFSET, pwl_points)
    (prepare, _), (fall, _), (capture, _) = edges["CLK"][:3]
    assert prepare == pytest.approx(frame.prepare, abs=1e-15)
    assert fall - prepare == pytest.approx(2 * (frame.fall - frame.prepare), rel=1e-7)
    assert capture - fall == pytest.approx(2 * (frame.edge - frame.fall), rel=1e-7)
    assert times.tail == pytest.approx(2 * frame.tail, rel=1e-12)


def test_low_pulse_follows_the_prepare_pulse(context, pwl_points):
    ctx = context(FLOP)
    _, _, times, frame, edges = built(ctx, "low_capture_1", OFFSET, pwl_points)
    (prepare, _), (start, _), (capture, _) = edges["CLK"]
    assert [level for _, level in edges["CLK"]] == [1, 0, 1]
    assert prepare < edges["D"][0][0] < start
    assert start - prepare > 2 * (frame.fall - frame.prepare)
    assert capture == pytest.approx(times.edge, abs=1e-15)


@pytest.mark.parametrize("name, moved", [("setup_rise", False), ("hold_rise_toggle", True),
                                         ("removal_rise", True), ("clear_clock_low", True)])
def test_stop_is_twice_the_search(context, pwl_points, name, moved):
    ctx = context(KINDS[name][0])
    _, stop, times, frame, _ = built(ctx, name, OFFSET, pwl_points)
    search = constraints.deck_stop(frame, [(kind(name), OFFSET)])
    if moved:
        ramp = times.clock_ramp if name.startswith("clear") else times.data_ramp
        ends = times.edge + OFFSET * NS + ramp / 2, frame.edge + OFFSET * NS + ramp / 2
    else:
        ends = times.edge, frame.edge
    assert stop - ends[0] == pytest.approx(2 * (search - ends[1]), rel=1e-7)


def test_reference_copies_share_the_deck(context):
    ctx = context(FLOP)
    _, family, _ = KINDS["setup_rise"]
    times = offsets.timeline(ctx, PAIR, PHASE)
    copies = [Copy("s0", kind("setup_rise"), OFFSET)] + offsets.reference_copies(family)
    deck, _ = offsets.sweep_deck(ctx, family, PAIR, times, copies, 1 * PS, "test")
    lines = deck.text.splitlines()
    assert lines[0].startswith(f"* fortick offsets bench: {FLOP}, D against CLK, test")
    assert [line.split()[0] for line in lines if line.startswith("x")] == ["xs0", "xr0", "xr1"]
    assert "wrdata waves.txt v(q_s0) v(clk_s0) v(q_r0) v(clk_r0) v(q_r1) v(clk_r1)" in lines
    assert not any(line.startswith((".tran", ".meas")) for line in lines)


def test_pulse_at_its_floor_builds_and_a_narrower_one_is_refused(context):
    ctx = context(FLOP)
    _, family, moved = KINDS["high_capture_1"]
    times = offsets.timeline(ctx, (PAIR[0], PAIR[0]), PHASE)
    floor = times.clock_ramp / NS
    offsets.sweep_deck(ctx, family, (PAIR[0], PAIR[0]), times, [Copy("s0", moved, floor)], 1 * PS, "test")
    with pytest.raises(spice.StimulusError, match="narrower than the full-swing ramp"):
        offsets.sweep_deck(ctx, family, (PAIR[0], PAIR[0]), times, [Copy("s0", moved, floor * 0.999)], 1 * PS,
                           "test")


# ------------------------------------------------------------------------------
# Whole runs with stand-in sweeps
# ------------------------------------------------------------------------------

SLEWS  = (0.01, 0.5, 1.5)
SETUP  = ((0.11, 0.19, 0.37), (0.15, 0.24, 0.43), (0.27, 0.35, 0.58))
HOLD   = ((-0.04, -0.09, -0.21), (0.02, -0.05, -0.16), (0.09, 0.03, -0.08))
PULSES = (0.18, 0.84, 2.5)


def constraint_group(timing_type, values):
    two_axes = timing_type != "min_pulse_width"
    template = "vio_3_3_1" if two_axes else "constraint_3_0_1"
    lines = ["      timing () {"]
    for sense in ("rise", "fall"):
        lines += [f'        {sense}_constraint ("{template}") {{', f'          index_1("{listed(SLEWS)}");']
        if two_axes:
            rows = ", ".join(f'"{listed(row)}"' for row in values)
            lines += [f'          index_2("{listed(SLEWS)}");', f"          values({rows});"]
        else:
            lines.append(f'          values("{listed(values)}");')
        lines.append("        }")
    return lines + ['        related_pin : "CLK";', f'        timing_type : "{timing_type}";', "      }"]


def liberty_text():
    body = ['    pin ("CLK") {', '      direction : "input";', *constraint_group("min_pulse_width", PULSES), "    }",
            '    pin ("D") {', '      direction : "input";', *constraint_group("setup_rising", SETUP),
            *constraint_group("hold_rising", HOLD), "    }",
            '    pin ("Q") {', '      direction : "output";', "    }"]
    return library_text("offsets_bench_test", VDD, SLEWS, FLOP, body, header=['  time_unit : "1ns";'])


@pytest.fixture
def run(tmp_path, bench_command):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "header.spice").write_text("* corner header\n")
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "limits.toml").write_text(f'[library]\ncells = ["{FLOP}", "{CLEAR}"]\n')
    return bench_command(offsets.main, folder, folder / "header.spice", folder / "cells.spice",
                         folder / "limits.toml")


@pytest.fixture
def stand_in(monkeypatch):
    """sweep_family that places every kind at the slowest pair's table value, moved by shifts in ns."""
    def install(shifts=None, places=None):
        calls = []

        def sweep(ctx, family, tables):
            calls.append(family.tag)
            pair = offsets.slowest_pair(family, next(iter(tables.values())))
            rows = []
            for table, liberty in tables.items():
                value = offsets.value_at(liberty, family)
                arc = offsets.bench.arc_name(family, table)
                boundary = Boundary((places or {}).get(arc, PLACED), value + (shifts or {}).get(arc, 0.0))
                if boundary.place != PLACED:
                    boundary = Boundary(boundary.place)
                rows.append(offsets.TableSweep(ctx.cell.short, family.tag, arc, pair, value, [], boundary))
            return rows

        monkeypatch.setattr(offsets, "sweep_family", sweep)
        return calls
    return install


def test_slowest_pair_and_its_value(tmp_path):
    path = tmp_path / "tt_025C_1v80.lib"
    path.write_text(liberty_text())
    library = pins.read_library(path)
    flop = cells.lookup(FLOP)
    found = offsets.bench.family_tables(library, flop, offsets.bench.constraint_tables(library, flop))
    (data, data_tables), (pulse, pulse_tables) = found
    setup = data_tables[("setup_rising", "rise_constraint")]
    assert offsets.slowest_pair(data, setup) == (1.5, 1.5)
    assert offsets.value_at(setup, data) == 0.58
    width = pulse_tables[("min_pulse_width", "fall_constraint")]
    assert offsets.slowest_pair(pulse, width) == (1.5, 1.5)
    assert offsets.value_at(width, pulse) == 2.5


def test_figure_is_the_largest_error(run, stand_in, capsys, printed_figures):
    calls = stand_in(shifts={"hold_rising D fall": -0.75e-3, "setup_rising D rise": 0.25e-3})
    assert run(liberty_text()) == 0
    output = capsys.readouterr().out
    assert sorted(calls) == ["CLK pulse width", "D constraints"]
    assert f"left out: {CLEAR}" in output
    assert printed_figures(output) == {"offset_error_ps": pytest.approx(0.75, abs=1e-4)}
    assert output.rstrip().splitlines()[-1] == "offset_error_ps = 0.7500"


@pytest.mark.parametrize("place, shown", [(ABOVE, "above"), (BELOW, "below")])
def test_unplaced_table_counts_past_the_span(run, stand_in, capsys, printed_figures, place, shown):
    stand_in(places={"min_pulse_width CLK rise": place})
    assert run(liberty_text()) == 0
    output = capsys.readouterr().out
    assert printed_figures(output)["offset_error_ps"] == pytest.approx(offsets.UNPLACED_PS, abs=1e-4)
    row = next(line for line in output.splitlines() if "min_pulse_width CLK rise" in line)
    assert row.split()[-2:] == [shown, f"{'+' if place == ABOVE else '-'}2.25"]


def test_missing_netlist_fails(run, capsys):
    run.netlist.unlink()
    assert run(liberty_text()) == 1
    assert "netlist not found" in capsys.readouterr().err
