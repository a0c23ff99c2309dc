# ------------------------------------------------------------------------------
# test_liberty.py   Written libraries read back, and the sample cut
# ------------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from liberty_groups import name_of, only

from fortick import cells, cli, digest, liberty
from fortick import corner as codec
from fortick import kit as kits
from fortick.cells import when_text
from fortick.liberty import LibertyError

FLOP  = "sky130_fd_sc_hd__dfxtp_4"
CLEAR = "sky130_fd_sc_hd__dfrtp_1"

SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.21]
TABLES = {
    "rise_delay":   [[0.31, 0.52], [0.43, 0.67]],
    "fall_delay":   [[0.29, 0.47], [0.41, 0.63]],
    "rise_slew":    [[0.03, 0.91], [0.05, 0.97]],
    "fall_slew":    [[0.02, 0.71], [0.04, 0.76]],
    "rise_energy":  [[0.0311, 0.0342], [0.0327, 0.0356]],
    "fall_energy":  [[0.0205, 0.0233], [0.0218, 0.0249]],
}
POWER_SLEWS = [0.01, 0.1224745, 1.5]
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]
CONSTRAINTS = {
    ("setup_rising", "rise_constraint"): [[0.071, 0.182, 0.253], [-0.002, 0.097, 0.154], [-0.006, 0.087, 0.137]],
    ("setup_rising", "fall_constraint"): [[0.109, 0.330, 0.655], [0.008, 0.223, 0.543], [-0.053, 0.158, 0.474]],
    ("hold_rising",  "rise_constraint"): [[-0.031, -0.127, -0.169], [0.021, -0.066, -0.106], [0.022, -0.064, -0.104]],
    ("hold_rising",  "fall_constraint"): [[-0.034, -0.236, -0.494], [0.059, -0.143, -0.423], [0.113, -0.087, -0.367]],
}
PULSES = {"rise_constraint": [0.1796, 0.8333333, 2.5], "fall_constraint": [0.2249, 0.8333333, 2.5]}
CAPACITANCE = {
    "CLK":     {"rise_capacitance": 0.0017, "fall_capacitance": 0.0019, "capacitance": 0.0018},
    "D":       {"rise_capacitance": 0.0016, "fall_capacitance": 0.0020, "capacitance": 0.0018},
    "RESET_B": {"rise_capacitance": 0.0031, "fall_capacitance": 0.0033, "capacitance": 0.0032},
}


def input_power_groups(cell):
    """One group a pin and state of the other state pins, each value of its own."""
    groups = []
    for pin in cell.inputs:
        for state in cell.leakage_states():
            if state[pin]:
                continue
            first = 0.001 * (len(groups) + 1)
            groups.append({"pin": pin, "when": cell.state_when(state, free=(pin,)),
                           "index_1": POWER_SLEWS,
                           "rise_power": [first + 0.0001 * position for position in range(len(POWER_SLEWS))],
                           "fall_power": [first + 0.0005 + 0.0001 * position for position in range(len(POWER_SLEWS))]})
    return groups


def cell_data(kit, cell, cmax=0.25):
    arc = {"related_pin": "CLK", "output": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate",
           "index_1": SLEWS, "index_2": LOADS, "tables": copy.deepcopy(TABLES), "cmax_pf": cmax}
    states = [{"when": cell.state_when(state), "power_nw": 0.001 * (index + 1)}
              for index, state in enumerate(cell.leakage_states())]
    output = {"pin": "Q", "related_pin": "CLK", "when": "", "index_1": SLEWS, "index_2": LOADS,
              "rise_power": copy.deepcopy(TABLES["rise_energy"]), "fall_power": copy.deepcopy(TABLES["fall_energy"])}
    constraints = [{"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "failed": [],
                    "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
                    "rise_constraint": copy.deepcopy(CONSTRAINTS[(timing_type, "rise_constraint")]),
                    "fall_constraint": copy.deepcopy(CONSTRAINTS[(timing_type, "fall_constraint")])}
                   for timing_type in ("setup_rising", "hold_rising")]
    constraints.append({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "failed": [],
                        "index_1": CONSTRAINT_SLEWS, "index_2": None, **copy.deepcopy(PULSES)})
    return {
        "arcs": [arc],
        "constraints": constraints,
        "capacitance": {"slew_ns": 0.1224745, "pins": {pin: dict(CAPACITANCE[pin]) for pin in cell.inputs}},
        "leakage": {"states": states, "cell_leakage_power_nw": sum(row["power_nw"] for row in states) / len(states)},
        "energy_groups": {"inputs": input_power_groups(cell), "outputs": [output]},
        "area": kits.area(kit, cell.name),
    }


@pytest.fixture(scope="module")
def release(kit):
    requested = codec.parse("tt_105C_1v62")
    return requested, kits.conventions_for(kit, requested)


@pytest.fixture(scope="module")
def written(kit, release):
    requested, conventions = release
    flop = cells.lookup("dfxtp_4")
    return liberty.library_text(requested, conventions, [(flop, cell_data(kit, flop))], ["test library"])


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written)


def text_of(group, attribute):
    return kits.unquote(group[attribute])


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def test_library_name(library):
    assert name_of(library) == "fortick_sky130_fd_sc_hd__tt_105C_1v62"


def test_operating_conditions(library):
    conditions = only(library, "operating_conditions")
    assert name_of(conditions) == "tt_105C_1v62"
    assert conditions["voltage"] == pytest.approx(1.62)
    assert conditions["temperature"] == pytest.approx(105.0)
    assert text_of(library, "default_operating_conditions") == "tt_105C_1v62"


def test_nominal_values(library):
    assert library["nom_voltage"] == pytest.approx(1.62)
    assert library["nom_temperature"] == pytest.approx(105.0)


def test_units_and_thresholds_from_conventions(library, release):
    _, conventions = release
    assert text_of(library, "time_unit") == "1ns"
    assert library["default_max_transition"] == pytest.approx(conventions.default_max_transition)
    assert library["slew_lower_threshold_pct_rise"] == pytest.approx(conventions.slew_lower_threshold_pct_rise)
    assert library["slew_upper_threshold_pct_fall"] == pytest.approx(conventions.slew_upper_threshold_pct_fall)


def test_voltage_map_at_corner_supply(library):
    levels = {kits.unquote(name): float(value) for name, value in
              (attribute.value for attribute in library.attributes if attribute.name == "voltage_map")}
    assert levels["VPWR"] == pytest.approx(1.62)
    assert levels["VPB"] == pytest.approx(1.62)
    assert levels["VGND"] == 0.0
    assert levels["VNB"] == 0.0


def test_delay_template(library):
    template = only(library, "lu_table_template", "del_1_2_2")
    assert text_of(template, "variable_1") == "input_net_transition"
    assert text_of(template, "variable_2") == "total_output_net_capacitance"


def test_driver_ramp_matches_conventions(library, release):
    _, conventions = release
    assert kits.ramp_factor(library, "written library") == pytest.approx(conventions.ramp_swing_per_slew, rel=1e-5)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def test_cell_area(library):
    cell = only(library, "cell", FLOP)
    assert cell["area"] == pytest.approx(8.74 * 2.72)
    assert text_of(cell, "cell_footprint") == "sky130_fd_sc_hd__dfxtp"


def test_pin_capacitances(library):
    cell = only(library, "cell", FLOP)
    for pin in ("CLK", "D"):
        group = only(cell, "pin", pin)
        for figure, value in CAPACITANCE[pin].items():
            assert group[figure] == pytest.approx(value)
    assert text_of(only(cell, "pin", "CLK"), "clock") == "true"
    assert text_of(only(cell, "pin", "D"), "clock") == "false"


def test_flop_group(library):
    state = only(only(library, "cell", FLOP), "ff")
    assert [kits.unquote(argument) for argument in state.args] == ["IQ", "IQ_N"]
    assert text_of(state, "clocked_on") == "CLK"
    assert text_of(state, "next_state") == "D"


# Every state of CLK, D and Q, in the order of the catalogue, with the power cell_data gives it
FLOP_LEAKAGE = [
    ("!CLK&!D&!Q",  0.001),
    ("!CLK&!D&Q",   0.002),
    ("!CLK&D&!Q",   0.003),
    ("!CLK&D&Q",    0.004),
    ("CLK&!D&!Q",   0.005),
    ("CLK&!D&Q",    0.006),
    ("CLK&D&!Q",    0.007),
    ("CLK&D&Q",     0.008),
]


def test_leakage_states(library):
    cell = only(library, "cell", FLOP)
    groups = cell.get_groups("leakage_power")
    written = [(text_of(group, "when"), group["value"]) for group in groups]
    assert [when for when, _ in written] == [when for when, _ in FLOP_LEAKAGE]
    for (_, value), (when, power) in zip(written, FLOP_LEAKAGE, strict=True):
        assert value == pytest.approx(power), when
    assert cell["cell_leakage_power"] == pytest.approx(0.0045)


def test_output_pin(library):
    output = only(only(library, "cell", FLOP), "pin", "Q")
    assert text_of(output, "direction") == "output"
    assert text_of(output, "function") == "IQ"
    assert output["max_capacitance"] == pytest.approx(0.25)


def test_timing_group(library):
    timing = only(only(only(library, "cell", FLOP), "pin", "Q"), "timing")
    assert text_of(timing, "related_pin") == "CLK"
    assert text_of(timing, "timing_type") == "rising_edge"
    assert text_of(timing, "timing_sense") == "non_unate"


@pytest.mark.parametrize("kind, quantity", [
    ("cell_rise",        "rise_delay"),
    ("cell_fall",        "fall_delay"),
    ("rise_transition",  "rise_slew"),
    ("fall_transition",  "fall_slew"),
])
def test_tables_round_trip(library, kind, quantity):
    timing = only(only(only(library, "cell", FLOP), "pin", "Q"), "timing")
    table = only(timing, kind)
    assert name_of(table) == "del_1_2_2"
    assert kits.number_list(table["index_1"]) == SLEWS
    assert kits.number_list(table["index_2"]) == LOADS
    assert table.get_array("values").tolist() == TABLES[quantity]


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def constraint_group(library, pin, timing_type):
    found = [group for group in only(only(library, "cell", FLOP), "pin", pin).get_groups("timing")
             if text_of(group, "timing_type") == timing_type]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("kind", ["rise_constraint", "fall_constraint"])
def test_constraint_tables_round_trip(library, timing_type, kind):
    timing = constraint_group(library, "D", timing_type)
    assert text_of(timing, "related_pin") == "CLK"
    assert timing["violation_delay_degrade_pct"] == pytest.approx(10.0)
    table = only(timing, kind)
    assert name_of(table) == "vio_3_3_1"
    assert kits.number_list(table["index_1"]) == CONSTRAINT_SLEWS
    assert kits.number_list(table["index_2"]) == CONSTRAINT_SLEWS
    assert table.get_array("values").tolist() == CONSTRAINTS[(timing_type, kind)]


@pytest.mark.parametrize("kind", ["rise_constraint", "fall_constraint"])
def test_pulse_width_round_trip(library, kind):
    timing = constraint_group(library, "CLK", "min_pulse_width")
    assert text_of(timing, "related_pin") == "CLK"
    table = only(timing, kind)
    assert name_of(table) == "constraint_3_0_1"
    assert table.get("index_2") is None
    assert table.get_array("values").tolist() == [PULSES[kind]]


def test_constraint_templates_name_the_kit_variables(library):
    templates = {name_of(group): group for group in library.get_groups("lu_table_template")}
    assert text_of(templates["vio_3_3_1"], "variable_1") == "related_pin_transition"
    assert text_of(templates["vio_3_3_1"], "variable_2") == "constrained_pin_transition"
    assert text_of(templates["constraint_3_0_1"], "variable_1") == "related_pin_transition"
    assert templates["constraint_3_0_1"].get("variable_2") is None


def test_constraint_template_follows_an_added_breakpoint(kit, release):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    for arc in data["constraints"][:2]:
        arc["index_1"] = [0.01, 0.255, 0.5, 1.5]
        for kind in ("rise_constraint", "fall_constraint"):
            arc[kind].insert(1, [0.05, 0.06, 0.07])
    library = parse_liberty(liberty.library_text(*release, [(flop, data)], ["refined"]))
    assert name_of(only(constraint_group(library, "D", "hold_rising"), "rise_constraint")) == "vio_4_3_1"
    names = {name_of(group) for group in library.get_groups("lu_table_template")}
    assert {"vio_4_3_1", "constraint_3_0_1"} <= names and "vio_3_3_1" not in names


def test_failed_arc_is_left_out_and_named(kit, release):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    hold = data["constraints"][1]
    hold["failed"] = ["hold_fall_still at 1.5 and 0.01 ns: not closed after 24 trials, bracket 0.0620 to 0.0640 ns"]
    for kind in ("rise_constraint", "fall_constraint"):
        del hold[kind]
    left_out = liberty.left_out_arcs(flop, data, "tt_105C_1v62")
    comment = liberty.header_comment("fortick/liberty.py", "fortick liberty", "kit.lib", "lookup", "0" * 64, left_out)
    text = liberty.library_text(*release, [(flop, data)], comment)
    timing_types = [text_of(group, "timing_type") for group in
                    only(only(parse_liberty(text), "cell", FLOP), "pin", "D").get_groups("timing")]
    assert timing_types == ["setup_rising"]
    assert liberty.read_left_out(text) == [(FLOP, "hold_rising", "D", "tt_105C_1v62")]


@pytest.mark.parametrize("over", [False, True], ids=["within the bound", "over the bound"])
def test_arc_over_the_bound_at_its_centres_is_left_out_and_named(kit, release, over):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    setup = data["constraints"][0]
    setup["worst_centre"] = {"share": 1.01 if over else 0.99, "pair": [0.0707107, 0.0265915],
                             "table": ["setup_rising", "fall_constraint"], "lookup": 0.05, "measured": 0.047}
    setup["over_bound"] = over
    left_out = liberty.left_out_arcs(flop, data, "tt_025C_1v80")
    comment = liberty.header_comment("fortick/liberty.py", "fortick liberty", "kit.lib", "lookup", "0" * 64, left_out)
    text = liberty.library_text(*release, [(flop, data)], comment)
    timing_types = [text_of(group, "timing_type") for group in
                    only(only(parse_liberty(text), "cell", FLOP), "pin", "D").get_groups("timing")]
    assert timing_types == (["hold_rising"] if over else ["setup_rising", "hold_rising"])
    assert liberty.read_left_out(text) == ([(FLOP, "setup_rising", "D", "tt_025C_1v80")] if over else [])
    if over:
        assert ("worst centre 1.01 times the bound in fall_constraint at 70.71 ps and 26.59 ps on a grid "
                "of 3 by 3") in text


def test_arc_skipped_by_the_seed_library_is_left_out_and_named(kit, release):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    hold = data["constraints"][1]
    for kind in ("rise_constraint", "fall_constraint"):
        del hold[kind]
    hold.update(index_1=None, index_2=None, skipped="the seed library leaves every arc of the family out")
    left_out = liberty.left_out_arcs(flop, data, "tt_105C_1v62")
    assert [item["reason"] for item in left_out] == ["the seed library leaves every arc of the family out"]
    text = liberty.library_text(*release, [(flop, data)], liberty.header_comment(
        "fortick/liberty.py", "fortick liberty", "kit.lib", "lookup", "0" * 64, left_out))
    assert liberty.read_left_out(text) == [(FLOP, "hold_rising", "D", "tt_105C_1v62")]


def test_unreadable_left_out_line():
    with pytest.raises(LibertyError, match="unreadable"):
        liberty.read_left_out("/*\n * Left out: something\n */\n")


@pytest.mark.parametrize("damage, message", [
    (lambda arc: arc.pop("rise_constraint"),                 "rise_constraint is missing"),
    (lambda arc: arc["fall_constraint"].pop(),               "fall_constraint is missing"),
    (lambda arc: arc["rise_constraint"][1].append(0.1),      "rise_constraint is missing"),
    (lambda arc: arc["rise_constraint"][0].__setitem__(0, float("nan")), "rise_constraint is missing"),
    (lambda arc: arc["rise_constraint"][0].__setitem__(0, "0.1"),        "rise_constraint is missing"),
    (lambda arc: arc.__setitem__("index_2", [0.01]),         "no usable index_2"),
    (lambda arc: arc.__setitem__("index_1", None),           "no usable index_1"),
    (lambda arc: arc.__setitem__("related_pin", "D"),        "is not a searched arc of the cell"),
    (lambda arc: arc.__setitem__("timing_type", "recovery_rising"), "is not a searched arc of the cell"),
    (lambda arc: arc.__setitem__("pin", "RESET_B"),          "is not a searched arc of the cell"),
])
def test_misshapen_constraint_is_refused(kit, release, damage, message):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    damage(data["constraints"][0])
    with pytest.raises(LibertyError, match=message):
        liberty.library_text(*release, [(flop, data)], ["damaged"])


# ------------------------------------------------------------------------------
# Internal power
# ------------------------------------------------------------------------------

# The groups of each input pin in the order written, one a state of the other state pins
FLOP_INPUT_WHENS = {
    "CLK": ["!D&!Q", "!D&Q", "D&!Q", "D&Q"],
    "D":   ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"],
}

# The third CLK group, as cell_data fills it
CLK_D_NOT_Q_RISE = [0.0030, 0.0031, 0.0032]
CLK_D_NOT_Q_FALL = [0.0035, 0.0036, 0.0037]


def test_searched_tables_by_arc():
    clear = cells.lookup("dfrtp_1")
    arc = {"pin": "RESET_B", "related_pin": "CLK"}
    assert liberty.searched_tables(clear, dict(arc, timing_type="recovery_rising")) == ["rise_constraint"]
    assert liberty.searched_tables(clear, dict(arc, timing_type="removal_rising")) == ["rise_constraint"]
    assert liberty.searched_tables(clear, {"pin": "RESET_B", "related_pin": "RESET_B",
                                           "timing_type": "min_pulse_width"}) == ["fall_constraint"]
    assert liberty.searched_tables(clear, {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising"}) \
        == ["fall_constraint", "rise_constraint"]
    assert liberty.searched_tables(cells.lookup("dfxtp_4"), dict(arc, timing_type="recovery_rising")) == []


def power_group(library, pin, when=None):
    groups = only(only(library, "cell", FLOP), "pin", pin).get_groups("internal_power")
    found = [group for group in groups if when is None or text_of(group, "when") == when]
    assert len(found) == 1, f"{len(found)} internal_power groups of {pin} with when {when}"
    return found[0]


def test_input_power_whens(library):
    for pin, whens in FLOP_INPUT_WHENS.items():
        groups = only(only(library, "cell", FLOP), "pin", pin).get_groups("internal_power")
        assert [text_of(group, "when") for group in groups] == whens
        assert all(group.get("related_pin") is None for group in groups)


@pytest.mark.parametrize("kind, values", [
    ("rise_power",  CLK_D_NOT_Q_RISE),
    ("fall_power",  CLK_D_NOT_Q_FALL),
])
def test_input_power_round_trip(library, kind, values):
    table = only(power_group(library, "CLK", "D&!Q"), kind)
    assert name_of(table) == "power_inputs_1_3"
    assert kits.number_list(table["index_1"]) == POWER_SLEWS
    assert table.get_array("values").tolist() == [pytest.approx(values, rel=1e-9)]


@pytest.mark.parametrize("kind, quantity", [
    ("rise_power",  "rise_energy"),
    ("fall_power",  "fall_energy"),
])
def test_output_power_round_trip(library, kind, quantity):
    group = power_group(library, "Q")
    assert text_of(group, "related_pin") == "CLK"
    assert group.get("when") is None
    table = only(group, kind)
    assert name_of(table) == "power_outputs_1_2_2"
    assert kits.number_list(table["index_1"]) == SLEWS
    assert kits.number_list(table["index_2"]) == LOADS
    assert table.get_array("values").tolist() == TABLES[quantity]


def template_text(template):
    return {attribute.name: kits.number_list(attribute.value) if attribute.name.startswith("index_")
            else kits.unquote(attribute.value) for attribute in template.attributes}


def test_power_templates(library):
    assert template_text(only(library, "power_lut_template", "power_inputs_1_3")) == {
        "variable_1": "input_transition_time",
        "index_1":    [1, 2, 3],
    }
    assert template_text(only(library, "power_lut_template", "power_outputs_1_2_2")) == {
        "variable_1": "input_transition_time",
        "variable_2": "total_output_net_capacitance",
        "index_1":    [1, 2],
        "index_2":    [1, 2],
    }


def test_power_templates_name_the_kit_variables(library, header_text, write_header):
    kit_header = parse_liberty(write_header(header_text).read_text())
    for name, kit_name in (("power_inputs_1_3", "power_inputs_1"), ("power_outputs_1_2_2", "power_outputs_1")):
        ours = template_text(only(library, "power_lut_template", name))
        theirs = template_text(only(kit_header, "power_lut_template", kit_name))
        variables = [key for key in theirs if key.startswith("variable_")]
        assert [ours[key] for key in variables] == [theirs[key] for key in variables]
        assert sorted(ours) == sorted(theirs)


# ------------------------------------------------------------------------------
# Incomplete results
# ------------------------------------------------------------------------------

def test_missing_pin_capacitance(kit, release):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    del data["capacitance"]["pins"]["D"]
    with pytest.raises(LibertyError, match="pin D"):
        liberty.library_text(*release, [(flop, data)], [])


def test_output_without_arc(kit, release):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    data["arcs"][0]["output"] = "Q_N"
    with pytest.raises(LibertyError, match="output Q has no measured arc"):
        liberty.library_text(*release, [(flop, data)], [])


def test_leakage_rows_follow_their_states(kit, release):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    data["leakage"]["states"].reverse()
    cell = only(parse_liberty(liberty.library_text(*release, [(flop, data)], [])), "cell", FLOP)
    written = {text_of(group, "when"): group["value"] for group in cell.get_groups("leakage_power")}
    assert written == pytest.approx(dict(FLOP_LEAKAGE))


def without_leakage(data):
    del data["leakage"]


def without_states(data):
    data["leakage"]["states"] = []


def without_cell_figure(data):
    del data["leakage"]["cell_leakage_power_nw"]


def with_zero_cell_figure(data):
    data["leakage"]["cell_leakage_power_nw"] = 0.0


def without_last_state(data):
    data["leakage"]["states"].pop()


def with_state_twice(data):
    data["leakage"]["states"][1] = dict(data["leakage"]["states"][0])


def with_foreign_state(data):
    data["leakage"]["states"][0]["when"] = "!CLK&!D&!QN"


def with_power(value):
    def change(data):
        data["leakage"]["states"][3]["power_nw"] = value
    return change


@pytest.mark.parametrize("damage, message", [
    (without_leakage,           "no leakage measured"),
    (without_states,            "no leakage state measured"),
    (without_cell_figure,       "no measured cell_leakage_power"),
    (with_zero_cell_figure,     "no measured cell_leakage_power"),
    (without_last_state,        "no leakage measured in state CLK&D&Q"),
    (with_state_twice,          "state !CLK&!D&!Q is given twice"),
    (with_foreign_state,        "'!CLK&!D&!QN' is not a state of the cell"),
    (with_power(None),          "state !CLK&D&Q has no measured power"),
    (with_power(float("nan")),  "state !CLK&D&Q has no measured power"),
    (with_power(0.0),           "state !CLK&D&Q has no measured power"),
    (with_power(-1e-6),         "state !CLK&D&Q has no measured power"),
    (with_power("0.004"),       "state !CLK&D&Q has no measured power"),
])
def test_cell_without_leakage_is_not_written(kit, release, damage, message):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    damage(data)
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.library_text(*release, [(flop, data)], [])


def without_energy_groups(data):
    del data["energy_groups"]


def with_no_input_groups(data):
    data["energy_groups"]["inputs"] = []


def with_no_output_groups(data):
    data["energy_groups"]["outputs"] = []


def without_groups_of_d(data):
    data["energy_groups"]["inputs"] = [item for item in data["energy_groups"]["inputs"] if item["pin"] != "D"]


def with_output_group_of_another_pin(data):
    data["energy_groups"]["outputs"][0]["pin"] = "Q_N"


def without_table(side, position, kind):
    def change(data):
        del data["energy_groups"][side][position][kind]
    return change


def with_table(side, position, kind, values):
    def change(data):
        data["energy_groups"][side][position][kind] = values
    return change


def with_value(side, position, kind, value):
    def change(data):
        table = data["energy_groups"][side][position][kind]
        if side == "inputs":
            table[1] = value
        else:
            table[1][0] = value
    return change


CLK_D_NOT_Q = "sky130_fd_sc_hd__dfxtp_4: internal_power of CLK (D&!Q)"
Q_GROUP     = "sky130_fd_sc_hd__dfxtp_4: internal_power of Q (no when)"
BAD_TABLE   = "is missing, misshapen or not all finite numbers"


def without_index(side, position, axis):
    def change(data):
        del data["energy_groups"][side][position][axis]
    return change


@pytest.mark.parametrize("damage, message", [
    (without_energy_groups,                                  "no internal_power groups measured"),
    (with_no_input_groups,                                   "no internal_power groups measured"),
    (with_no_output_groups,                                  "no internal_power groups measured"),
    (without_groups_of_d,                                    "no internal_power measured for pin D"),
    (with_output_group_of_another_pin,                       "no internal_power measured for output Q"),
    (without_table("inputs", 2, "rise_power"),               f"{CLK_D_NOT_Q}: rise_power {BAD_TABLE}"),
    (without_table("inputs", 2, "fall_power"),               f"{CLK_D_NOT_Q}: fall_power {BAD_TABLE}"),
    (without_table("outputs", 0, "rise_power"),              f"{Q_GROUP}: rise_power {BAD_TABLE}"),
    (without_table("outputs", 0, "fall_power"),              f"{Q_GROUP}: fall_power {BAD_TABLE}"),
    (with_table("inputs", 2, "rise_power", [0.003, 0.0031]),  f"{CLK_D_NOT_Q}: rise_power {BAD_TABLE}"),
    (with_table("inputs", 2, "fall_power", [0.1] * 4),         f"{CLK_D_NOT_Q}: fall_power {BAD_TABLE}"),
    (with_table("outputs", 0, "rise_power", [[0.03, 0.034], [0.033]]),  f"{Q_GROUP}: rise_power {BAD_TABLE}"),
    (with_table("outputs", 0, "fall_power", [[0.02, 0.023]]),           f"{Q_GROUP}: fall_power {BAD_TABLE}"),
    (with_table("outputs", 0, "fall_power", [[0.02, 0.023]] * 3),       f"{Q_GROUP}: fall_power {BAD_TABLE}"),
    (with_table("outputs", 0, "rise_power", [0.03, 0.034]),             f"{Q_GROUP}: rise_power {BAD_TABLE}"),
    (with_value("inputs", 2, "fall_power", float("nan")),     f"{CLK_D_NOT_Q}: fall_power {BAD_TABLE}"),
    (with_value("inputs", 2, "rise_power", float("inf")),     f"{CLK_D_NOT_Q}: rise_power {BAD_TABLE}"),
    (with_value("outputs", 0, "rise_power", float("nan")),    f"{Q_GROUP}: rise_power {BAD_TABLE}"),
    (with_value("outputs", 0, "fall_power", float("-inf")),   f"{Q_GROUP}: fall_power {BAD_TABLE}"),
    (with_value("inputs", 2, "rise_power", None),              f"{CLK_D_NOT_Q}: rise_power {BAD_TABLE}"),
    (with_value("inputs", 2, "rise_power", "0.003"),           f"{CLK_D_NOT_Q}: rise_power {BAD_TABLE}"),
    (with_value("inputs", 2, "rise_power", True),              f"{CLK_D_NOT_Q}: rise_power {BAD_TABLE}"),
    (with_table("inputs", 2, "fall_power", [[0.1, 0.2, 0.3]]), f"{CLK_D_NOT_Q}: fall_power {BAD_TABLE}"),
    (with_table("inputs", 2, "fall_power", []),                f"{CLK_D_NOT_Q}: fall_power {BAD_TABLE}"),
    (with_table("outputs", 0, "rise_power", []),               f"{Q_GROUP}: rise_power {BAD_TABLE}"),
    (without_index("inputs", 2, "index_1"),                    f"{CLK_D_NOT_Q} has no usable index_1"),
    (without_index("outputs", 0, "index_2"),                   f"{Q_GROUP} has no usable index_2"),
])
def test_cell_without_internal_power_is_not_written(kit, release, damage, message):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    damage(data)
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.library_text(*release, [(flop, data)], [])


def test_smallest_positive_leakage_is_written(kit, release):
    flop = cells.lookup("dfxtp_4")
    data = cell_data(kit, flop)
    data["leakage"]["states"][3]["power_nw"] = 1e-9
    cell = only(parse_liberty(liberty.library_text(*release, [(flop, data)], [])), "cell", FLOP)
    written = {text_of(group, "when"): group["value"] for group in cell.get_groups("leakage_power")}
    assert written["!CLK&D&Q"] == pytest.approx(1e-9)


def test_no_cells(release):
    with pytest.raises(LibertyError, match="no cell"):
        liberty.library_text(*release, [], [])


# ------------------------------------------------------------------------------
# Sample cut
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def two_cells(kit, release):
    chosen = [cells.lookup("dfxtp_4"), cells.lookup("dfrtp_1")]
    return liberty.library_text(*release, [(cell, cell_data(kit, cell)) for cell in chosen],
                                ["two cell library"])


def cell_names(text):
    return [name_of(group) for group in parse_liberty(text).get_groups("cell")]


def test_source_holds_both_cells(two_cells):
    assert cell_names(two_cells) == [CLEAR, FLOP]


def test_method_digest_in_header_and_cut(kit, release):
    flop = cells.lookup("dfxtp_4")
    method = "0123456789abcdef" * 4
    comment = liberty.header_comment("fortick/liberty.py", "fortick liberty", "kit.lib", "lookup", method)
    text = liberty.library_text(*release, [(flop, cell_data(kit, flop))], comment)
    assert f" * Method digest: {method}\n" in text
    assert digest.recorded_digest(text, "written") == method
    assert digest.recorded_digest(liberty.cut(text, {FLOP}, "source.lib"), "cut") == method


def test_cut_keeps_named_cells(two_cells):
    kept = liberty.cut(two_cells, {FLOP}, "liberty/sky130_fd_sc_hd__tt_105C_1v62.lib")
    assert cell_names(kept) == [FLOP]
    assert f"Cut from liberty/sky130_fd_sc_hd__tt_105C_1v62.lib by fortick sample, keeping {FLOP}." in kept
    assert "Not in the source library" not in kept
    assert name_of(parse_liberty(kept)) == "fortick_sky130_fd_sc_hd__tt_105C_1v62"


def test_cut_names_missing_cells(two_cells):
    kept = liberty.cut(two_cells, {CLEAR, "sky130_fd_sc_hd__dlxtp_1"}, "source.lib")
    assert cell_names(kept) == [CLEAR]
    assert "Not in the source library: sky130_fd_sc_hd__dlxtp_1." in kept


def test_cut_keeps_cell_text(two_cells):
    kept = liberty.cut(two_cells, {FLOP}, "source.lib")
    start = two_cells.index(f'    cell ("{FLOP}")')
    body = two_cells[start:two_cells.index("\n    }\n", start)]
    assert body in kept


@pytest.mark.parametrize("share", [0.3, 0.6, 0.95])
def test_cut_of_truncated_library(two_cells, share):
    with pytest.raises(LibertyError, match="not closed"):
        liberty.cut(two_cells[:int(len(two_cells) * share)], {FLOP}, "source.lib")


def test_cut_without_closing_brace(two_cells):
    with pytest.raises(LibertyError, match="library is not closed"):
        liberty.cut(two_cells.rstrip()[:-1], {FLOP}, "source.lib")


def test_cut_with_text_after_cells(two_cells):
    garbled = two_cells.rstrip()[:-1] + '    wire_load("Small") {\n    }\n}\n'
    with pytest.raises(LibertyError, match="unexpected line"):
        liberty.cut(garbled, {FLOP}, "source.lib")


def test_cut_without_comment_block(two_cells):
    bare = two_cells[two_cells.index("library ("):]
    with pytest.raises(LibertyError, match="no header comment to extend"):
        liberty.cut(bare, {FLOP}, "source.lib")


# ------------------------------------------------------------------------------
# Sample check command
# ------------------------------------------------------------------------------

RELEASE_LIBRARY = "sky130_fd_sc_hd__tt_105C_1v62.lib"
TYPICAL_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def sample_limits(*corners):
    tables = "".join(f'[[corner]]\nname = "{corner}"\n\n' for corner in corners)
    return tables + f'[library]\ncells = ["{FLOP}"]\n'


@pytest.fixture(scope="module")
def two_cells_typical(kit):
    typical = codec.parse("tt_025C_1v80")
    chosen = [cells.lookup("dfxtp_4"), cells.lookup("dfrtp_1")]
    return liberty.library_text(typical, kits.conventions_for(kit, typical),
                                [(cell, cell_data(kit, cell)) for cell in chosen], ["two cell library"])


@pytest.fixture
def sample_tree(tmp_path, monkeypatch, two_cells):
    """liberty/ holding the library of the one sample corner, tt_105C_1v62."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sample.limits.toml").write_text(sample_limits("tt_105C_1v62"))
    (tmp_path / "liberty").mkdir()
    source = tmp_path / "liberty" / RELEASE_LIBRARY
    source.write_text(two_cells)
    return source


def sample(*extra):
    return cli.main(["sample", "--source", "liberty", "--out", "liberty/sample", *extra])


def write_sample_limits(text):
    Path("signoff/sample.limits.toml").write_text(text)


def test_sample_check_without_cut(sample_tree, capsys):
    assert sample("--check") == 1
    assert "stale: liberty/sample/sky130_fd_sc_hd__tt_105C_1v62.lib" in capsys.readouterr().out


def test_sample_check_fresh(sample_tree):
    assert sample() == 0
    assert cell_names((sample_tree.parent / "sample" / sample_tree.name).read_text()) == [FLOP]
    assert sample("--check") == 0


def test_sample_check_after_kept_cell_changes(sample_tree):
    assert sample() == 0
    sample_tree.write_text(sample_tree.read_text().replace("area : 23.7728;", "area : 23.7729;", 1))
    assert sample("--check") == 1


def test_sample_check_ignores_cells_left_out(sample_tree):
    assert sample() == 0
    text = sample_tree.read_text()
    start = text.index(f'cell ("{CLEAR}")')
    edited = text[:start] + text[start:].replace("capacitance : 0.0032;", "capacitance : 0.0035;", 1)
    assert edited != text
    sample_tree.write_text(edited)
    assert sample("--check") == 0


def test_sample_check_with_extra_library(sample_tree, capsys):
    assert sample() == 0
    (sample_tree.parent / "sample" / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text("library () {\n}\n")
    assert sample("--check") == 1
    assert "has no source" in capsys.readouterr().out


def test_sample_of_truncated_source(sample_tree, capsys):
    sample_tree.write_text(sample_tree.read_text()[:2000])
    assert sample("--check") == 2
    assert "not closed" in capsys.readouterr().err


def test_sample_without_limits(sample_tree, capsys):
    (sample_tree.parent.parent / "signoff" / "sample.limits.toml").write_text("[library]\n")
    assert sample("--check") == 2
    assert "sample.limits.toml" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Sample corners
# ------------------------------------------------------------------------------

def test_sample_cuts_only_the_sample_corner(sample_tree, two_cells_typical, capsys):
    (sample_tree.parent / TYPICAL_LIBRARY).write_text(two_cells_typical)
    assert sample() == 0
    assert sorted(path.name for path in (sample_tree.parent / "sample").iterdir()) == [RELEASE_LIBRARY]
    assert capsys.readouterr().out == f"wrote liberty/sample/{RELEASE_LIBRARY}\n"
    assert sample("--check") == 0


def test_sample_cuts_every_sample_corner(sample_tree, two_cells_typical):
    (sample_tree.parent / TYPICAL_LIBRARY).write_text(two_cells_typical)
    write_sample_limits(sample_limits("tt_105C_1v62", "tt_025C_1v80"))
    assert sample() == 0
    out = sample_tree.parent / "sample"
    assert sorted(path.name for path in out.iterdir()) == [TYPICAL_LIBRARY, RELEASE_LIBRARY]
    assert name_of(parse_liberty((out / TYPICAL_LIBRARY).read_text())) == "fortick_sky130_fd_sc_hd__tt_025C_1v80"
    assert cell_names((out / TYPICAL_LIBRARY).read_text()) == [FLOP]


def test_sample_check_flags_a_cut_of_another_corner(sample_tree, two_cells_typical, capsys):
    (sample_tree.parent / TYPICAL_LIBRARY).write_text(two_cells_typical)
    assert sample() == 0
    leftover = liberty.cut(two_cells_typical, {FLOP}, f"liberty/{TYPICAL_LIBRARY}")
    (sample_tree.parent / "sample" / TYPICAL_LIBRARY).write_text(leftover)
    capsys.readouterr()

    assert sample("--check") == 1
    stale = [line for line in capsys.readouterr().out.splitlines() if line.startswith("stale:")]
    assert stale == [f"stale: liberty/sample/{TYPICAL_LIBRARY} has no source in liberty"]


@pytest.mark.parametrize("extra", [(), ("--check",)], ids=["cut", "check"])
def test_sample_corner_missing_from_the_source_fails(sample_tree, two_cells_typical, capsys, extra):
    sample_tree.unlink()
    (sample_tree.parent / TYPICAL_LIBRARY).write_text(two_cells_typical)
    assert sample(*extra) == 2
    assert f"no library of a sample corner: liberty/{RELEASE_LIBRARY}" in capsys.readouterr().err
    assert not (sample_tree.parent / "sample").exists()


def test_one_of_two_sample_corners_missing_fails(sample_tree, capsys):
    write_sample_limits(sample_limits("tt_105C_1v62", "tt_025C_1v80"))
    assert sample() == 2
    err = capsys.readouterr().err
    assert f"no library of a sample corner: liberty/{TYPICAL_LIBRARY}\n" in err
    assert RELEASE_LIBRARY not in err
    assert not (sample_tree.parent / "sample").exists()


@pytest.mark.parametrize("corners", [
    "",
    '[[corner]]\nprocess = "tt"\n\n',
    'corner = "tt_105C_1v62"\n',
], ids=["no corner table", "corner without a name", "corner as a string"])
def test_sample_limits_without_a_readable_corner_fail(sample_tree, capsys, corners):
    write_sample_limits(corners + f'[library]\ncells = ["{FLOP}"]\n')
    assert sample() == 2
    assert "can't read the corners of signoff/sample.limits.toml" in capsys.readouterr().err
    assert not (sample_tree.parent / "sample").exists()


# ------------------------------------------------------------------------------
# Clear flop
# ------------------------------------------------------------------------------

CLEAR_TABLES = {
    "fall_delay": [[0.24, 0.41], [0.33, 0.52]],
    "fall_slew":  [[0.02, 0.64], [0.04, 0.69]],
}
CLEAR_POWER = {
    "CLK":     [[0.0121, 0.0154], [0.0133, 0.0167]],
    "!CLK&D":  [[0.0102, 0.0131], [0.0111, 0.0142]],
    "!CLK&!D": [[0.0064, 0.0092], [0.0071, 0.0103]],
}
RELEASE_SLEWS = [0.01, 0.1, 0.5, 1.5]
RELEASE = {
    "recovery_rising": [[0.121, 0.162, 0.233], [0.118, 0.157, 0.225], [0.104, 0.141, 0.211], [0.087, 0.125, 0.196]],
    "removal_rising":  [[-0.052, -0.094, -0.141], [-0.047, -0.088, -0.136], [-0.031, -0.072, -0.12],
                        [-0.012, -0.055, -0.103]],
}
CLEAR_PULSE_SLEWS = [0.01, 1.5]
CLEAR_PULSE       = [0.3126, 0.5341]


def clear_data(kit, clocked_cmax=0.25, clear_cmax=0.25):
    """cell_data of dfrtp_1 with the clear arc, its three energy groups and the RESET_B constraints."""
    clear = cells.lookup(CLEAR)
    data = cell_data(kit, clear, clocked_cmax)
    data["arcs"].append({"related_pin": "RESET_B", "output": "Q", "timing_type": "clear",
                         "timing_sense": "positive_unate", "index_1": SLEWS, "index_2": LOADS,
                         "tables": copy.deepcopy(CLEAR_TABLES), "cmax_pf": clear_cmax})
    data["energy_groups"]["outputs"] += [{"pin": "Q", "related_pin": "RESET_B", "when": when, "index_1": SLEWS,
                                          "index_2": LOADS, "fall_power": copy.deepcopy(values)}
                                         for when, values in CLEAR_POWER.items()]
    data["constraints"] += [{"pin": "RESET_B", "related_pin": "CLK", "timing_type": timing_type, "failed": [],
                             "index_1": RELEASE_SLEWS, "index_2": CONSTRAINT_SLEWS,
                             "rise_constraint": copy.deepcopy(values)}
                            for timing_type, values in RELEASE.items()]
    data["constraints"].append({"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width",
                                "failed": [], "index_1": CLEAR_PULSE_SLEWS, "index_2": None,
                                "fall_constraint": list(CLEAR_PULSE)})
    return data


@pytest.fixture(scope="module")
def clear_library(kit, release):
    clear = cells.lookup(CLEAR)
    return parse_liberty(liberty.library_text(*release, [(clear, clear_data(kit))], ["clear flop"]))


def clear_timings(library, pin, timing_type):
    found = [group for group in only(only(library, "cell", CLEAR), "pin", pin).get_groups("timing")
             if text_of(group, "timing_type") == timing_type]
    assert len(found) == 1
    return found[0]


def table_kinds(group):
    return [table.group_name for table in group.groups]


def test_clear_timing_group_holds_fall_tables_alone(clear_library):
    timing = clear_timings(clear_library, "Q", "clear")
    assert text_of(timing, "related_pin") == "RESET_B"
    assert text_of(timing, "timing_sense") == "positive_unate"
    assert table_kinds(timing) == ["cell_fall", "fall_transition"]
    for kind, quantity in (("cell_fall", "fall_delay"), ("fall_transition", "fall_slew")):
        table = only(timing, kind)
        assert name_of(table) == "del_1_2_2"
        assert table.get_array("values").tolist() == CLEAR_TABLES[quantity]


def test_clocked_arc_of_the_clear_flop_keeps_both_edges(clear_library):
    timing = clear_timings(clear_library, "Q", "rising_edge")
    assert text_of(timing, "related_pin") == "CLK"
    assert table_kinds(timing) == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def test_clear_power_groups_hold_fall_power_alone(clear_library):
    groups = only(only(clear_library, "cell", CLEAR), "pin", "Q").get_groups("internal_power")
    clears = [group for group in groups if text_of(group, "related_pin") == "RESET_B"]
    assert [text_of(group, "when") for group in clears] == list(CLEAR_POWER)
    for group in clears:
        assert table_kinds(group) == ["fall_power"]
        table = only(group, "fall_power")
        assert name_of(table) == "power_outputs_1_2_2"
        assert table.get_array("values").tolist() == CLEAR_POWER[text_of(group, "when")]
    clocked = [group for group in groups if text_of(group, "related_pin") == "CLK"]
    assert [table_kinds(group) for group in clocked] == [["fall_power", "rise_power"]]
    assert clocked[0].get("when") is None


@pytest.mark.parametrize("timing_type", list(RELEASE))
def test_release_constraints_hold_rise_constraint_alone(clear_library, timing_type):
    timing = clear_timings(clear_library, "RESET_B", timing_type)
    assert text_of(timing, "related_pin") == "CLK"
    assert table_kinds(timing) == ["rise_constraint"]
    table = only(timing, "rise_constraint")
    assert name_of(table) == "vio_4_3_1"
    assert kits.number_list(table["index_1"]) == RELEASE_SLEWS
    assert kits.number_list(table["index_2"]) == CONSTRAINT_SLEWS
    assert table.get_array("values").tolist() == RELEASE[timing_type]


def test_clear_pulse_width_holds_fall_constraint_alone(clear_library):
    timing = clear_timings(clear_library, "RESET_B", "min_pulse_width")
    assert text_of(timing, "related_pin") == "RESET_B"
    assert table_kinds(timing) == ["fall_constraint"]
    table = only(timing, "fall_constraint")
    assert name_of(table) == "constraint_2_0_1"
    assert table.get("index_2") is None
    assert table.get_array("values").tolist() == [CLEAR_PULSE]


def test_clear_constraint_templates(clear_library):
    templates = {name_of(group): template_text(group) for group in clear_library.get_groups("lu_table_template")}
    assert templates["vio_4_3_1"] == {"variable_1": "related_pin_transition",
                                      "variable_2": "constrained_pin_transition",
                                      "index_1": [1, 2, 3, 4], "index_2": [1, 2, 3]}
    assert templates["constraint_2_0_1"] == {"variable_1": "related_pin_transition", "index_1": [1, 2]}


@pytest.mark.parametrize("position, timing_type", [(0, "setup_rising"), (3, "recovery_rising"),
                                                   (4, "removal_rising"), (5, "min_pulse_width")])
def test_constraint_without_tables_is_refused(kit, release, position, timing_type):
    clear = cells.lookup(CLEAR)
    data = clear_data(kit)
    arc = data["constraints"][position]
    assert arc["timing_type"] == timing_type
    arc.pop("rise_constraint", None)
    arc.pop("fall_constraint", None)
    with pytest.raises(LibertyError, match=f"{arc['pin']} has neither rise_constraint nor fall_constraint"):
        liberty.library_text(*release, [(clear, data)], ["damaged"])


@pytest.mark.parametrize("position, extra, kept", [(3, "fall_constraint", "rise_constraint"),
                                                   (4, "fall_constraint", "rise_constraint"),
                                                   (5, "rise_constraint", "fall_constraint")])
def test_constraint_with_a_table_no_search_gives_is_refused(kit, release, position, extra, kept):
    clear = cells.lookup(CLEAR)
    data = clear_data(kit)
    arc = data["constraints"][position]
    arc[extra] = arc[kept]
    with pytest.raises(LibertyError, match=f"holds {extra}, which its searches do not give"):
        liberty.library_text(*release, [(clear, data)], ["damaged"])


@pytest.mark.parametrize("when", list(CLEAR_POWER))
def test_clear_power_group_without_fall_power_is_refused(kit, release, when):
    clear = cells.lookup(CLEAR)
    data = clear_data(kit)
    group = next(item for item in data["energy_groups"]["outputs"] if item["when"] == when)
    group["rise_power"] = group.pop("fall_power")
    with pytest.raises(LibertyError, match=re.escape(f"internal_power of Q ({when}): fall_power {BAD_TABLE}")):
        liberty.library_text(*release, [(clear, data)], [])


def test_smallest_cmax_over_arcs(kit, release):
    clear = cells.lookup(CLEAR)
    for clocked, cleared in ((0.25, 0.19), (0.19, 0.25)):
        data = clear_data(kit, clocked, cleared)
        parsed = parse_liberty(liberty.library_text(*release, [(clear, data)], []))
        assert only(only(parsed, "cell", CLEAR), "pin", "Q")["max_capacitance"] == pytest.approx(0.19)


def without_clear_arc(data):
    data["arcs"].pop()


def with_group_of_d(data):
    data["energy_groups"]["outputs"][0]["related_pin"] = "D"


def with_second_clear_arc(data):
    data["arcs"].append(copy.deepcopy(data["arcs"][-1]))


@pytest.mark.parametrize("damage, message", [
    (without_clear_arc,     "internal_power of Q related to RESET_B matches 0 arcs, not one"),
    (with_group_of_d,       "internal_power of Q related to D matches 0 arcs, not one"),
    (with_second_clear_arc, "internal_power of Q related to RESET_B matches 2 arcs, not one"),
])
def test_output_power_group_needs_one_arc_of_its_pin(kit, release, damage, message):
    clear = cells.lookup(CLEAR)
    data = clear_data(kit)
    damage(data)
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.library_text(*release, [(clear, data)], [])


def test_sample_limits_with_an_empty_corner_list_fail(sample_tree, capsys):
    write_sample_limits(f'corner = []\n[library]\ncells = ["{FLOP}"]\n')
    assert sample("--check") == 2
    assert "signoff/sample.limits.toml names no corner" in capsys.readouterr().err
