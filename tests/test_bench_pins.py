# ------------------------------------------------------------------------------
# test_bench_pins.py   Pins bench: allowances, edges, settling, whole runs
# ------------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from fortick import cells
from fortick.benches import pins
from fortick.benches.pins import BenchError, Point
from fortick.characterise.context import NS
from fortick.jobs import Pool
from fortick.spice import Stimulus

VDD       = 1.8
FLOP      = "sky130_fd_sc_hd__dfxtp_4"
CLEAR     = "sky130_fd_sc_hd__dfrtp_1"
FF        = 1e-15
PW        = 1e-12
EPSILON   = 1e-4
FLOOR_CAP = pins.CAPACITANCE_FLOOR
FLOOR_PW  = pins.LEAKAGE_FLOOR


def capacitance_point(bench, error):
    return Point("dfxtp_4", "CLK rise", bench + error, bench, pins.CAPACITANCE_PCT, FLOOR_CAP)


def leakage_point(bench, error):
    return Point("dfxtp_4", "CLK&D&Q", bench + error, bench, pins.LEAKAGE_PCT, FLOOR_PW)


# ------------------------------------------------------------------------------
# Allowance arithmetic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, bound", [(2.0 * FF, 0.1 * FF), (0.5 * FF, FLOOR_CAP)],
                         ids=["percentage", "floor"])
@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_bounds(bench, bound, sign):
    assert capacitance_point(bench, sign * bound * (1 - EPSILON)).allowance < 1.0
    assert capacitance_point(bench, sign * bound * (1 + EPSILON)).allowance > 1.0


@pytest.mark.parametrize("bench, bound", [(40 * PW, 2 * PW), (10 * PW, FLOOR_PW)],
                         ids=["percentage", "floor"])
@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_bounds(bench, bound, sign):
    assert leakage_point(bench, sign * bound * (1 - EPSILON)).allowance < 1.0
    assert leakage_point(bench, sign * bound * (1 + EPSILON)).allowance > 1.0


def test_reference_is_the_bench_value():
    # 5% of the bench's 2.0 fF is 0.1 fF, while 5% of the Liberty's 2.104 fF would pass 0.104 fF
    assert capacitance_point(2.0 * FF, 0.104 * FF).allowance == pytest.approx(1.04, rel=1e-9, abs=0)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.1"])
def test_allowance_of_a_garbled_value_fails(value):
    with pytest.raises(BenchError, match="not a number"):
        pins.allowance(value, 2 * FF, pins.CAPACITANCE_PCT, FLOOR_CAP)


def test_worst_point_in_both_orders():
    near = capacitance_point(2.0 * FF, 0.03 * FF)
    far = capacitance_point(0.5 * FF, -0.04 * FF)
    assert far.allowance > near.allowance
    assert pins.worst([near, far], "capacitance") is far
    assert pins.worst([far, near], "capacitance") is far


def test_worst_of_no_points_fails():
    with pytest.raises(BenchError, match="no leakage point"):
        pins.worst([], "leakage")


# ------------------------------------------------------------------------------
# Constant-current edges on plain elements
# ------------------------------------------------------------------------------

CURRENT = 20e-6
RISE_AT = 1.0 * NS
FALL_AT = 4.0 * NS
WINDOW  = 2.0 * NS


def tiny_edges():
    thresholds = {"rise": (20.0, 80.0), "fall": (20.0, 80.0)}
    return pins.edges_for(VDD, thresholds, {"rise": RISE_AT, "fall": FALL_AT}, WINDOW,
                          {"rise": CURRENT, "fall": CURRENT})


def run_edges(run_tiny, name, element):
    edges = tiny_edges()
    hold = Stimulus("hold", "hold", VDD, 0)
    for edge in edges:
        hold.ramp((edge.start + edge.stop) / 2, edge.level, 0.1 * NS)
    lines = [hold.line()] + pins.drive_lines("pin", "pin", "hold", VDD, edges) + element
    values = run_tiny(name, lines, pins.edge_measures("pin", "pin", edges), stop=7 * NS, max_step=1e-12)
    return {edge.name: pins.edge_capacitance(values, "pin", edge) for edge in edges}


def test_plain_capacitor_reads_its_value(run_tiny):
    measured = run_edges(run_tiny, "pins_plain", ["c1 pin 0 2f"])
    assert measured["rise"] == pytest.approx(2 * FF, rel=0.005, abs=0)
    assert measured["fall"] == pytest.approx(2 * FF, rel=0.005, abs=0)


def test_each_edge_reads_its_own_value(run_tiny):
    element = ["bpin pin 0 i = (ddt(v(pin)) > 0 ? 1e-15 : 0.5e-15) * ddt(v(pin))", "c1 pin 0 2f"]
    measured = run_edges(run_tiny, "pins_by_edge", element)
    assert measured["rise"] == pytest.approx(3.0 * FF, rel=0.005, abs=0)
    assert measured["fall"] == pytest.approx(2.5 * FF, rel=0.005, abs=0)


def test_edge_slower_than_its_window_fails(run_tiny):
    # 20 uA moves 2 pF by 0.6 vdd in 108 ns, far past a 2 ns window
    with pytest.raises(BenchError, match="rise: .* window"):
        run_edges(run_tiny, "pins_cut_off", ["c1 pin 0 2p"])


def crossing_values(rise=(1.1e-9, 1.2e-9), fall=(4.2e-9, 4.1e-9)):
    return {"pin_rise_lower": rise[0], "pin_rise_upper": rise[1],
            "pin_fall_lower": fall[0], "pin_fall_upper": fall[1]}


def test_crossings_give_i_dt_over_dv():
    edges = tiny_edges()
    values = crossing_values()
    expected = pytest.approx(CURRENT * 0.1e-9 / (0.6 * VDD), rel=1e-9, abs=0)
    assert pins.edge_capacitance(values, "pin", edges[0]) == expected
    assert pins.edge_capacitance(values, "pin", edges[1]) == expected


@pytest.mark.parametrize("name", ["pin_rise_lower", "pin_fall_upper"])
def test_missing_crossing_fails(name):
    values = crossing_values()
    del values[name]
    edge = tiny_edges()[0 if "rise" in name else 1]
    with pytest.raises(BenchError, match="no .* threshold crossing"):
        pins.edge_capacitance(values, "pin", edge)


@pytest.mark.parametrize("garbled", ["1.2.3e-9", None, math.nan])
def test_garbled_crossing_fails(garbled):
    values = dict(crossing_values(), pin_rise_upper=garbled)
    with pytest.raises(BenchError, match="not a (finite )?number"):
        pins.edge_capacitance(values, "pin", tiny_edges()[0])


@pytest.mark.parametrize("rise", [(0.9e-9, 1.2e-9), (1.2e-9, 1.1e-9), (1.1e-9, RISE_AT + WINDOW)])
def test_crossing_outside_the_window_fails(rise):
    with pytest.raises(BenchError, match="inside the current window"):
        pins.edge_capacitance(crossing_values(rise=rise), "pin", tiny_edges()[0])


TARGETS = {"rise": 0.1e-9, "fall": 0.1e-9}


@pytest.mark.parametrize("span", [0.1e-9 * (1 - 0.0099), 0.1e-9 * (1 + 0.0099)])
def test_edge_time_within_one_percent_keeps_its_current(span):
    values = crossing_values(rise=(1.1e-9, 1.1e-9 + span), fall=(4.1e-9 + 0.1e-9, 4.1e-9))
    assert pins.matched_currents(values, "pin", tiny_edges(), TARGETS) is None


@pytest.mark.parametrize("edge, span", [("rise", 0.1e-9 * 1.0101), ("fall", 0.1e-9 * 0.9899)])
def test_edge_time_past_one_percent_scales_its_current(edge, span):
    times = {"rise": (1.1e-9, 1.2e-9), "fall": (4.2e-9, 4.1e-9)}
    times[edge] = (1.1e-9, 1.1e-9 + span) if edge == "rise" else (4.1e-9 + span, 4.1e-9)
    currents = pins.matched_currents(crossing_values(**times), "pin", tiny_edges(), TARGETS)
    expected = {"rise": CURRENT, "fall": CURRENT}
    expected[edge] = CURRENT * span / 0.1e-9
    assert currents == pytest.approx(expected, rel=1e-9, abs=0)


def test_drive_needs_both_edges():
    with pytest.raises(BenchError, match="one rising and one falling edge"):
        pins.drive_lines("pin", "pin", "hold", VDD, tiny_edges()[:1])


# ------------------------------------------------------------------------------
# Settling of a held state
# ------------------------------------------------------------------------------

STATE = {"CLK": 1, "D": 0, "Q": 1}


def decade_values(powers, end=None, level=VDD):
    values = {f"current_{decade}": -power / VDD for decade, power in enumerate(powers, start=1)}
    values["current_end"] = -(powers[-1] if end is None else end) / VDD
    values["level_q"] = level
    return values


def settling(last_change):
    """Powers that reach their final value in decade 6, then change by the given share in the last."""
    powers = [900 * PW, 300 * PW, 80 * PW, 40 * PW, 30 * PW] + [20 * PW] * (pins.DECADES - 6)
    return powers + [20 * PW * (1 + last_change)]


def test_settled_state_gives_its_last_decade():
    power, settled = pins.settled_power(decade_values(settling(0.002)), cells.lookup(FLOP), STATE, VDD)
    assert power == pytest.approx(20 * PW * 1.002, rel=1e-9, abs=0)
    assert settled == 7


def test_steady_current_settles_in_the_second_decade():
    _, settled = pins.settled_power(decade_values([20 * PW] * pins.DECADES), cells.lookup(FLOP), STATE, VDD)
    assert settled == 2


def test_change_just_under_one_percent_passes():
    pins.settled_power(decade_values(settling(0.0098)), cells.lookup(FLOP), STATE, VDD)


@pytest.mark.parametrize("change", [0.0103, -0.0098])
def test_change_just_over_one_percent_fails_naming_the_state(change):
    # a drop of 0.98% is 0.99% of the lower, last value
    values = decade_values(settling(change))
    if change < 0:
        values[f"current_{pins.DECADES}"] = -20 * PW * 0.9899 / VDD
        values["current_end"] = values[f"current_{pins.DECADES}"]
    with pytest.raises(BenchError, match=r"CLK&!D&Q: supply current still changes"):
        pins.settled_power(values, cells.lookup(FLOP), STATE, VDD)


def test_end_current_that_rings_about_the_mean_fails():
    values = decade_values(settling(0.0), end=20 * PW * 1.011)
    with pytest.raises(BenchError, match="ends at"):
        pins.settled_power(values, cells.lookup(FLOP), STATE, VDD)


@pytest.mark.parametrize("level, passes", [(0.9 * VDD + EPSILON, True), (0.9 * VDD - EPSILON, False)])
def test_output_must_hold_its_rail(level, passes):
    values = decade_values(settling(0.0), level=level)
    if passes:
        pins.settled_power(values, cells.lookup(FLOP), STATE, VDD)
    else:
        with pytest.raises(BenchError, match="Q sits at"):
            pins.settled_power(values, cells.lookup(FLOP), STATE, VDD)


@pytest.mark.parametrize("name", ["current_1", f"current_{pins.DECADES}", "current_end", "level_q"])
def test_missing_result_fails(name):
    values = decade_values(settling(0.0))
    del values[name]
    with pytest.raises(BenchError, match="no "):
        pins.settled_power(values, cells.lookup(FLOP), STATE, VDD)


@pytest.mark.parametrize("garbled", ["2.0e-11x", None, math.nan])
def test_garbled_result_fails(garbled):
    values = dict(decade_values(settling(0.0)), current_3=garbled)
    with pytest.raises(BenchError, match="not a (finite )?number"):
        pins.settled_power(values, cells.lookup(FLOP), STATE, VDD)


def test_supply_that_takes_power_in_fails():
    values = decade_values([-20 * PW] * pins.DECADES)
    with pytest.raises(BenchError, match="supply delivers"):
        pins.settled_power(values, cells.lookup(FLOP), STATE, VDD)


# ------------------------------------------------------------------------------
# When conditions
# ------------------------------------------------------------------------------

def test_when_in_any_order_gives_the_catalogue_order():
    assert pins.state_of(cells.lookup(FLOP), "Q&!CLK&D") == {"CLK": 0, "D": 1, "Q": 1}


@pytest.mark.parametrize("when, state", [
    ("CLK&D&!RESET_B",    {"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}),
    ("!RESET_B&!D&CLK",   {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0}),
    ("!CLK&D&!RESET_B&!Q", {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}),
])
def test_when_without_the_pins_that_the_clear_fixes(when, state):
    assert pins.state_of(cells.lookup("dfrtp_1"), when) == state


@pytest.mark.parametrize("cell, when", [
    (FLOP,      "!CLK&D"),
    (FLOP,      "!CLK&D&Q&D"),
    (FLOP,      "!CLK&D&Q&RESET_B"),
    (FLOP,      "!CLK&!!D&Q"),
    (FLOP,      ""),
    ("dfrtp_1", "CLK&D&RESET_B"),
    ("dfrtp_1", "CLK&D&!RESET_B&Q"),
])
def test_when_that_is_not_one_state_fails(cell, when):
    with pytest.raises(BenchError, match="when"):
        pins.state_of(cells.lookup(cell), when)


# ------------------------------------------------------------------------------
# Whole runs on an ideal flop
# ------------------------------------------------------------------------------

# A master and a slave stage, each passing its input while the clock lets it and keeping
# its rail through a weak keeper otherwise, a capacitor on CLK, a pin D that takes 3 fF
# rising and 2.5 fF falling, and 100 Gohm across the supply. The element that tells the
# edges of D apart stays smaller than the plain capacitor beside it, because ngspice
# steps no further once a node's charge hangs on ddt alone.
IDEAL_FLOP = """\
* ideal rising-edge flop for the pins bench tests
.subckt sky130_fd_sc_hd__dfxtp_4 CLK D VGND VNB VPB VPWR Q
cclk CLK VGND 2f
cd D VGND 2f
bd D VGND i = (ddt(v(D)) > 0 ? 1e-15 : 0.5e-15) * ddt(v(D))
bmaster VGND m i = 0.5e-3*(1-tanh((v(CLK)-0.9)/0.05))*(v(D)-v(m)) + 1e-6*(0.9*(1+tanh((v(m)-0.9)/0.05))-v(m))
cm m VGND 10f
bslave VGND s i = 0.5e-3*(1+tanh((v(CLK)-0.9)/0.05))*(v(m)-v(s)) + 1e-6*(0.9*(1+tanh((v(s)-0.9)/0.05))-v(s))
cs s VGND 10f
bq Q VGND v = v(s)
rsupply VPWR VGND 100g
.ends
"""

TRUE_VALUES = {"CLK": (2.0, 2.0), "D": (3.0, 2.5)}
TRUE_LEAKAGE_NW = VDD ** 2 / 100e9 / 1e-9


def leakage_groups(value_nw, skip=None):
    groups = []
    for state in cells.lookup(FLOP).leakage_states():
        when = cells.when_text(state)
        if when != skip:
            groups.append(f'    leakage_power () {{\n      value : {value_nw:.6g};\n'
                          f'      when : "{when}";\n    }}')
    return "\n".join(groups)


def pin_group(name, rise_ff, fall_ff):
    return (f'    pin ("{name}") {{\n      direction : "input";\n'
            f"      rise_capacitance : {rise_ff / 1000};\n      fall_capacitance : {fall_ff / 1000};\n    }}")


def liberty_text(values=None, leakage_nw=TRUE_LEAKAGE_NW, voltage=VDD, name=FLOP, skip=None):
    values = values or TRUE_VALUES
    slews = [0.01, 1.5]
    rows = ", ".join(f'"0.0, {slew / 1.2:.7g}, {slew / 0.6:.7g}"' for slew in slews)
    pins_text = "\n".join(pin_group(pin, *values[pin]) for pin in sorted(values))
    return f"""library ("pins_bench_test") {{
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_voltage : {voltage};
  nom_temperature : 25.0;
  default_max_transition : 1.5;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  normalized_driver_waveform ("driver_waveform_template") {{
    index_1 ("{', '.join(str(slew) for slew in slews)}");
    index_2 ("0.0, 0.5, 1.0");
    values ({rows});
  }}
  cell ("{name}") {{
{leakage_groups(leakage_nw, skip)}
{pins_text}
    pin ("Q") {{
      direction : "output";
    }}
  }}
}}
"""


@pytest.fixture
def bench(tmp_path, bench_command):
    """Files and environment of one bench run at 1.8 V and 25 C."""
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.temp 25\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(IDEAL_FLOP)
    limits = tmp_path / "limits.toml"
    limits.write_text(f'[library]\ncells = ["{FLOP}", "{CLEAR}"]\n')
    return bench_command(pins.main, tmp_path, header, netlist, limits)


def test_ideal_flop_meets_its_own_values(bench, capsys, printed_figures):
    assert bench(liberty_text()) == 0
    output = capsys.readouterr().out
    found = printed_figures(output)
    assert set(found) == {"capacitance_allowance", "leakage_allowance"}
    assert found["capacitance_allowance"] < 0.1
    assert found["leakage_allowance"] < 0.01
    assert f"left out: {CLEAR}" in output
    rows = [line.split() for line in output.splitlines() if line.startswith("dfxtp_4 ")]
    edges = [("CLK", "rise"), ("CLK", "fall"), ("D", "rise"), ("D", "fall")]
    whens = [cells.when_text(state) for state in cells.lookup(FLOP).leakage_states()]
    assert [tuple(row[1:3]) for row in rows[:4]] == edges
    assert [row[3] for row in rows[:4]] == ["1"] * 4
    assert sorted(row[1] for row in rows[4:]) == sorted(whens)


@pytest.mark.parametrize("scale, passes", [(1.045, True), (1.055, False)])
def test_capacitance_just_inside_and_past_its_bound(bench, capsys, scale, passes, printed_figures):
    values = dict(TRUE_VALUES, D=(3.0, 2.5 * scale))
    assert bench(liberty_text(values)) == 0
    output = capsys.readouterr().out
    assert (printed_figures(output)["capacitance_allowance"] < 1.0) == passes
    assert [line.split()[3] for line in output.splitlines() if line.startswith("dfxtp_4    D ")] == ["2", "2"]


def test_swapped_edges_miss(bench, capsys, printed_figures):
    assert bench(liberty_text(dict(TRUE_VALUES, D=(2.5, 3.0)))) == 0
    assert printed_figures(capsys.readouterr().out)["capacitance_allowance"] > 3


@pytest.mark.parametrize("scale, passes", [(1.045, True), (1.055, False)])
def test_leakage_just_inside_and_past_its_bound(bench, capsys, scale, passes, printed_figures):
    assert bench(liberty_text(leakage_nw=TRUE_LEAKAGE_NW * scale)) == 0
    allowance = printed_figures(capsys.readouterr().out)["leakage_allowance"]
    assert (allowance < 1.0) == passes


@pytest.mark.parametrize("change, says", [
    (lambda text: None,                                                  "not found"),
    (lambda text: text[:len(text) // 2],                                 "not valid Liberty"),
    (lambda text: text.replace("rise_capacitance : 0.003", "rise_capacitance : 0.0.3"), "not a number"),
    (lambda text: text.replace("      rise_capacitance : 0.003;\n", ""), "rise_capacitance is missing"),
    (lambda text: text.replace("value : 0.0324", "value : -0.0324", 1),   "not a positive value"),
    (lambda text: liberty_text(skip="CLK&D&Q"),                          "no leakage_power for CLK&D&Q"),
    (lambda text: text.replace('"1nW"', '"1 nanowatt"'),                 "leakage_power_unit"),
    (lambda text: liberty_text(voltage=1.62),                            "is for 1.62 V"),
    (lambda text: liberty_text(name="sky130_fd_sc_hd__dfxtp_1"),         "not in the configuration's cell list"),
    (lambda text: liberty_text(values={"CLK": (2.0, 2.0)}),              "input pins CLK"),
], ids=["missing", "truncated", "garbled value", "missing value", "negative leakage", "missing state",
        "unit", "other corner", "unlisted cell", "missing pin"])
def test_bad_liberty_fails(bench, capsys, change, says):
    text = liberty_text()
    assert "rise_capacitance : 0.003;" in text and "value : 0.0324" in text
    assert bench(change(text)) == 1
    captured = capsys.readouterr()
    assert says in captured.err
    assert "allowance =" not in captured.out


def test_failed_ngspice_run_fails(bench, capsys):
    bench.netlist.write_text(IDEAL_FLOP.replace("cclk CLK VGND 2f", "cclk CLK VGND nomodel"))
    assert bench(liberty_text()) == 1
    captured = capsys.readouterr()
    assert "jobs failed" in captured.err
    assert "allowance =" not in captured.out


def test_output_that_follows_the_pin_fails(bench, capsys):
    bench.netlist.write_text(IDEAL_FLOP.replace("bq Q VGND v = v(s)", "bq Q VGND v = v(D)"))
    assert bench(liberty_text()) == 1
    assert "pin D: Q moves by 1.8 V while the pin switches" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(bench, capsys):
    bench.netlist.write_text(IDEAL_FLOP.replace("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfxtp_1"))
    assert bench(liberty_text()) == 1
    assert "cell list in the configuration must name every cell" in capsys.readouterr().err


@pytest.mark.parametrize("name", pins.ENVIRONMENT)
def test_missing_signoff_setting_fails(bench, capsys, name):
    del bench.environment[name]
    assert bench(liberty_text()) == 1
    assert f"{name} not set" in capsys.readouterr().err


class CountingPool:
    def __init__(self):
        self.runs = 0

    def run(self, jobs):
        self.runs += 1
        return {job.name: {} for job in jobs}


def test_edge_rate_that_never_matches_fails_after_its_runs(bench, tmp_path, monkeypatch):
    (tmp_path / "tt_025C_1v80.lib").write_text(liberty_text())
    library = pins.read_library(tmp_path / "tt_025C_1v80.lib")
    setting = pins.setting_from(bench.environment)
    capacitance_cases, _ = pins.cases(library, [cells.lookup(FLOP)], setting)
    slow = 1.05 * pins.threshold_time(library, "rise")
    monkeypatch.setattr(pins, "quiet_outputs", lambda *arguments: None)
    monkeypatch.setattr(pins, "edge_span", lambda values, tag, edge: slow)
    pool = CountingPool()
    with pytest.raises(BenchError, match=f"dfxtp_4 CLK, dfxtp_4 D: edge times .* after {pins.RATE_RUNS} runs"):
        pins.capacitance_rows(capacitance_cases, library, setting, pool)
    assert pool.runs == pins.RATE_RUNS


def test_library_with_none_of_the_cells_fails(tmp_path):
    library = pins.Library(tmp_path, VDD, 25.0, 1.5, 1 / 0.6, {}, 1e-12, 1e-9, cells={})
    with pytest.raises(BenchError, match="none of the configuration's cells"):
        pins.run_bench(library, [FLOP], pins.Setting("tt_025C_1v80", VDD, 25.0, tmp_path, tmp_path, tmp_path),
                       Pool(1, progress=False))


# ------------------------------------------------------------------------------
# Runs shared by the sign-off configurations
# ------------------------------------------------------------------------------

SUBCKT_A = ".subckt cell_a A Y VPWR VGND\nm1 Y A VGND VGND nfet\n.ends\n"
SUBCKT_B = ".subckt cell_b A Y VPWR VGND\nm1 Y A VPWR VPWR pfet\n.ends\n"


def configuration(tmp_path, name, netlist_text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text("* tt_105C_1v62\n.include models.spice\n")
    (folder / "cells.spice").write_text(netlist_text)
    return {"SIGNOFF_CORNER": "tt_105C_1v62", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "105",
            "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice")}


def test_configurations_share_a_cell_file_and_the_corner_header(tmp_path):
    shared = tmp_path / "shared"
    one = pins.setting_from(configuration(tmp_path, "sample", "* two cells\n" + SUBCKT_A), shared)
    other = pins.setting_from(configuration(tmp_path, "full", SUBCKT_B + "* and a\n" + SUBCKT_A), shared)
    cell = SimpleNamespace(name="cell_a")
    assert one.cell_netlist(cell) == other.cell_netlist(cell)
    assert one.cell_netlist(cell).read_text() == SUBCKT_A
    assert one.header == other.header and one.header.parent == (shared / "files").resolve()
    assert one.runs == other.runs == (shared / "runs" / "tt_105C_1v62").resolve()


def test_another_subckt_text_gets_another_file(tmp_path):
    shared = tmp_path / "shared"
    one = pins.setting_from(configuration(tmp_path, "sample", SUBCKT_A), shared)
    changed = pins.setting_from(configuration(tmp_path, "full", SUBCKT_A.replace("nfet", "nfet_lvt")), shared)
    cell = SimpleNamespace(name="cell_a")
    assert one.cell_netlist(cell) != changed.cell_netlist(cell)


def test_without_a_shared_folder_the_run_keeps_its_own(tmp_path):
    setting = pins.setting_from(configuration(tmp_path, "sample", SUBCKT_A))
    assert setting.runs == tmp_path / "sample" / "run" / "runs"
    assert setting.cell_netlist(SimpleNamespace(name="cell_a")) == (tmp_path / "sample" / "cells.spice").resolve()


@pytest.mark.parametrize("text", [SUBCKT_B, SUBCKT_A.replace(".ends\n", "")], ids=["missing", "unclosed"])
def test_cell_without_a_whole_subckt_fails(tmp_path, text):
    setting = pins.setting_from(configuration(tmp_path, "sample", text), tmp_path / "shared")
    with pytest.raises(BenchError, match="no complete .subckt cell_a"):
        setting.cell_netlist(SimpleNamespace(name="cell_a"))
