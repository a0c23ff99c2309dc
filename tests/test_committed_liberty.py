# ------------------------------------------------------------------------------
# test_committed_liberty.py   Committed libraries as OpenSTA and the kit expect
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from liberty_groups import name_of, only

from fortick import cells
from fortick import kit as kits

ROOT      = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((ROOT / "liberty").glob("*.lib")) + sorted((ROOT / "liberty" / "sample").glob("*.lib"))
IDS       = [path.relative_to(ROOT).as_posix() for path in LIBRARIES]

# The kit's driver waveform template holds placeholder indices of 2 by 2 while its waveform
# has a row a slew, and Fortick writes it as the kit does
EXEMPT_TEMPLATES = {"driver_waveform_template"}
TRANSITIONS      = ("rise_transition", "fall_transition")


@pytest.fixture(scope="module", params=LIBRARIES, ids=IDS)
def committed(request):
    return request.param, parse_liberty(request.param.read_text())


def test_both_libraries_and_the_sample_cut_are_read():
    assert [path.name for path in LIBRARIES] == ["sky130_fd_sc_hd__tt_025C_1v80.lib",
                                                 "sky130_fd_sc_hd__tt_105C_1v62.lib",
                                                 "sky130_fd_sc_hd__tt_105C_1v62.lib"]


# ------------------------------------------------------------------------------
# Transitions within max_transition
# ------------------------------------------------------------------------------

def transitions_past_limit(library):
    """(cell, pin, table, value, max_transition) of each output transition entry over its pin's limit."""
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if kits.unquote(pin["direction"]) != "output":
                continue
            limit = float(pin["max_transition"])
            for timing in pin.get_groups("timing"):
                for kind in TRANSITIONS:
                    for table in timing.get_groups(kind):
                        worst = float(table.get_array("values").max())
                        if worst > limit:
                            found.append((name_of(cell), name_of(pin), kind, worst, limit))
    return found


def test_output_transitions_within_max_transition(committed):
    path, library = committed
    assert transitions_past_limit(library) == []
    outputs = [pin for cell in library.get_groups("cell") for pin in cell.get_groups("pin")
               if kits.unquote(pin["direction"]) == "output"]
    assert outputs and all(float(pin["max_transition"]) == float(library["default_max_transition"])
                           for pin in outputs)


def output_library(values, limit="1.5"):
    return parse_liberty(f'''library ("check") {{
        cell ("c") {{
            pin ("Q") {{
                direction : "output";
                max_transition : {limit};
                timing () {{
                    rise_transition ("t") {{ index_1 ("0.01, 1.5"); index_2 ("0.001, 0.1"); values ({values}); }}
                }}
            }}
        }}
    }}''')


@pytest.mark.parametrize("values, past", [
    ('"0.02, 1.2", "0.03, 1.5"',        []),
    ('"0.02, 1.2", "0.03, 1.5000001"',  [("c", "Q", "rise_transition", 1.5000001, 1.5)]),
    ('"0.02, 1.5000001", "0.03, 1.2"',  [("c", "Q", "rise_transition", 1.5000001, 1.5)]),
], ids=["at the limit", "just past in the last row", "just past in the first row"])
def test_transition_check_at_and_past_the_limit(values, past):
    assert transitions_past_limit(output_library(values)) == past


# ------------------------------------------------------------------------------
# Tables against their templates
# ------------------------------------------------------------------------------

def template_sizes(library):
    sizes = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.get_groups(kind):
            sizes[name_of(template)] = [len(kits.number_list(template[f"index_{axis}"]))
                                        for axis in (1, 2, 3) if template.get(f"index_{axis}") is not None]
    return sizes


def misfit_tables(library):
    """(template, table sizes, template sizes) of each table whose indices do not fit its template."""
    sizes = template_sizes(library)
    found = []

    def visit(group):
        for child in group.groups:
            axes = [len(kits.number_list(child[f"index_{axis}"])) for axis in (1, 2, 3)
                    if child.get(f"index_{axis}") is not None]
            if axes and child.args and child.group_name not in ("lu_table_template", "power_lut_template"):
                template = name_of(child)
                if template not in EXEMPT_TEMPLATES and sizes.get(template) != axes:
                    found.append((template, axes, sizes.get(template)))
            visit(child)

    visit(library)
    return found


def test_every_table_fits_its_template(committed):
    _, library = committed
    assert misfit_tables(library) == []
    power = [name for name in template_sizes(library) if name.startswith("power_")]
    assert power and all(name.split("_")[-len(size):] == [str(n) for n in size]
                         for name, size in template_sizes(library).items() if name in power)


def sized_library(template_rows, template_columns):
    return parse_liberty(f'''library ("check") {{
        power_lut_template ("power_outputs_1_3_2") {{
            variable_1 : "input_transition_time";
            variable_2 : "total_output_net_capacitance";
            index_1 ("{", ".join(str(n) for n in range(1, template_rows + 1))}");
            index_2 ("{", ".join(str(n) for n in range(1, template_columns + 1))}");
        }}
        lu_table_template ("driver_waveform_template") {{
            index_1 ("1, 2");
            index_2 ("1, 2");
        }}
        normalized_driver_waveform ("driver_waveform_template") {{
            index_1 ("0.01, 0.1, 1.5");
            index_2 ("0.0, 0.5, 1.0");
            values ("0, 0.01, 0.02", "0, 0.1, 0.2", "0, 1.5, 3");
        }}
        cell ("c") {{
            pin ("Q") {{
                internal_power () {{
                    rise_power ("power_outputs_1_3_2") {{
                        index_1 ("0.01, 0.1, 1.5"); index_2 ("0.001, 0.1");
                        values ("1, 2", "3, 4", "5, 6");
                    }}
                }}
            }}
        }}
    }}''')


@pytest.mark.parametrize("rows, columns, misfits", [
    (3, 2, []),
    (3, 3, [("power_outputs_1_3_2", [3, 2], [3, 3])]),
    (2, 2, [("power_outputs_1_3_2", [3, 2], [2, 2])]),
], ids=["fits", "one column too many", "one row too few"])
def test_template_check(rows, columns, misfits):
    assert misfit_tables(sized_library(rows, columns)) == misfits


# ------------------------------------------------------------------------------
# Header defines
# ------------------------------------------------------------------------------

def test_degrade_attribute_defined_as_the_kit_defines_it(committed, header_text, write_header):
    _, library = committed
    kit = parse_liberty(write_header(header_text).read_text())
    wanted = [(d.attribute_name, d.group_name, d.attribute_type) for d in kit.defines
              if d.attribute_name == "violation_delay_degrade_pct"]
    ours = [(d.attribute_name, d.group_name, d.attribute_type) for d in library.defines]
    assert wanted and ours == wanted


# ------------------------------------------------------------------------------
# When conditions
# ------------------------------------------------------------------------------

def test_leakage_whens_each_single_out_one_reachable_state(committed):
    _, library = committed
    for cell_group in library.get_groups("cell"):
        cell = cells.lookup(name_of(cell_group))
        reachable = cell.leakage_states()
        chosen = []
        for group in cell_group.get_groups("leakage_power"):
            levels = cells.when_levels(kits.unquote(group["when"]))
            assert set(cell.inputs) <= set(levels)
            fits = cells.selected_states(reachable, levels)
            assert len(fits) == 1, f"{cell.name} {kits.unquote(group['when'])} fits {len(fits)} states"
            chosen += fits
        assert sorted(map(str, chosen)) == sorted(map(str, reachable))


def test_input_groups_are_exclusive_and_complete(committed):
    _, library = committed
    for cell_group in library.get_groups("cell"):
        cell = cells.lookup(name_of(cell_group))
        reachable = cell.leakage_states()
        for pin in cell.inputs:
            owned = []
            for group in only(cell_group, "pin", pin).get_groups("internal_power"):
                levels = cells.when_levels(kits.unquote(group["when"]))
                assert pin not in levels and set(cell.inputs) - {pin} <= set(levels)
                owned += cells.selected_states(reachable, levels)
            wanted = [state for state in reachable if dict(state, **{pin: 0}) in cells.input_group_states(cell, pin)]
            assert sorted(map(str, owned)) == sorted(map(str, wanted)), f"{cell.name} pin {pin}"
