# ------------------------------------------------------------------------------
# liberty.py   Liberty writer and sample cutter
# ------------------------------------------------------------------------------

import math
import re

from fortick import __version__, digest
from fortick.cells import KIT_PREFIX, output_edges
from fortick.characterise import constraints

INDENT         = "    "

# The kit's own library of a corner has the kit's name, so Fortick's carries a prefix of its own
# and OpenSTA can read the two together
LIBRARY_PREFIX = "fortick_" + KIT_PREFIX


def library_name(corner_name):
    return LIBRARY_PREFIX + corner_name


class LibertyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def num(value):
    text = f"{value:.7g}"
    if "e" in text:
        text = f"{value:.10f}".rstrip("0")
    if "." not in text:
        text += ".0"
    return text


def numbers(values):
    return '"' + ", ".join(num(value) for value in values) + '"'


def group(head, body):
    return [f"{head} {{"] + [INDENT + line if line else "" for line in body] + ["}"]


def table_group(kind, template, index_1, index_2, values):
    body = [f"index_1({numbers(index_1)});"]
    if index_2 is not None:
        body.append(f"index_2({numbers(index_2)});")
        rows = [numbers(row) for row in values]
        body.append("values(" + rows[0] + (", \\" if len(rows) > 1 else ");"))
        for position, row in enumerate(rows[1:], start=2):
            body.append(INDENT + row + (", \\" if position < len(rows) else ");"))
    else:
        body.append(f"values({numbers(values)});")
    return group(f'{kind} ("{template}")', body)


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def delay_template(index_1, index_2):
    return f"del_1_{len(index_1)}_{len(index_2)}"


def power_template(conventions, sizes):
    """A power template named by the kit's name of its kind and the table's size, as
    power_outputs_1_9_9 for a 9 by 9 output table and power_inputs_1_7 for an input table."""
    kind = "power_inputs" if len(sizes) == 1 else "power_outputs"
    return "_".join([conventions.template_names[kind]] + [str(size) for size in sizes])


def power_sizes(item, output):
    """Index lengths of an internal_power group, or None where an index is not a list."""
    axes = [item.get("index_1")] + ([item.get("index_2")] if output else [])
    if not all(isinstance(axis, list) for axis in axes):
        return None
    return tuple(len(axis) for axis in axes)


def constraint_template(arc):
    if arc["index_2"] is None:
        return f"constraint_{len(arc['index_1'])}_0_1"
    return f"vio_{len(arc['index_1'])}_{len(arc['index_2'])}_1"


def constraint_template_lines(arcs):
    """One template a table size, over the related and the constrained pin's transition."""
    sizes = {}
    for arc in arcs:
        sizes[constraint_template(arc)] = arc
    lines = []
    for template, arc in sorted(sizes.items()):
        body = ['variable_1 : "related_pin_transition";']
        if arc["index_2"] is not None:
            body.append('variable_2 : "constrained_pin_transition";')
        body.append(f'index_1("{", ".join(str(n) for n in range(1, len(arc["index_1"]) + 1))}");')
        if arc["index_2"] is not None:
            body.append(f'index_2("{", ".join(str(n) for n in range(1, len(arc["index_2"]) + 1))}");')
        lines += group(f'lu_table_template ("{template}")', body)
    return lines


def header_lines(name, corner, conventions, templates, slew_index, power_templates=None,
                 constraint_arcs=()):
    c = conventions
    lines = [f"define({attribute},{group_name},{kind});" for attribute, group_name, kind in c.defines]
    lines += [
        'technology("cmos");',
        'delay_model : "table_lookup";',
        'bus_naming_style : "%s[%d]";',
        f'time_unit : "{c.time_unit}";',
        f'voltage_unit : "{c.voltage_unit}";',
        f'leakage_power_unit : "{c.leakage_power_unit}";',
        f'current_unit : "{c.current_unit}";',
        f'pulling_resistance_unit : "{c.pulling_resistance_unit}";',
        f'capacitive_load_unit({num(c.capacitive_load_unit[0])}, "{c.capacitive_load_unit[1]}");',
        f"default_max_transition : {num(c.default_max_transition)};",
        "default_fanout_load : 1.0;",
        "default_inout_pin_cap : 0.0;",
        "default_input_pin_cap : 0.0;",
        "default_output_pin_cap : 0.0;",
        "default_cell_leakage_power : 0.0;",
        "default_leakage_power_density : 0.0;",
        f'default_operating_conditions : "{corner.name}";',
    ]
    lines += group(f'operating_conditions ("{corner.name}")', [
        "process : 1.0;",
        f"temperature : {num(corner.temp)};",
        f"voltage : {num(corner.vdd)};",
        'tree_type : "balanced_tree";',
    ])
    lines += [
        "nom_process : 1.0;",
        f"nom_temperature : {num(corner.temp)};",
        f"nom_voltage : {num(corner.vdd)};",
    ]
    for attribute in ("input_threshold_pct_fall", "input_threshold_pct_rise",
                      "output_threshold_pct_fall", "output_threshold_pct_rise",
                      "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                      "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                      "slew_derate_from_library"):
        lines.append(f"{attribute} : {num(getattr(c, attribute))};")
    for net, value in c.voltage_map:
        lines.append(f'voltage_map("{net}", {num(corner.vdd if value > 0 else 0.0)});')

    for template, (index_1, index_2) in sorted(templates.items()):
        lines += group(f'lu_table_template ("{template}")', [
            'variable_1 : "input_net_transition";',
            'variable_2 : "total_output_net_capacitance";',
            f'index_1("{", ".join(str(n) for n in range(1, len(index_1) + 1))}");',
            f'index_2("{", ".join(str(n) for n in range(1, len(index_2) + 1))}");',
        ])
    lines += constraint_template_lines(constraint_arcs)
    for template, sizes in sorted((power_templates or {}).items()):
        body = ['variable_1 : "input_transition_time";']
        if len(sizes) == 2:
            body.append('variable_2 : "total_output_net_capacitance";')
        body += [f'index_{axis}("{", ".join(str(n) for n in range(1, size + 1))}");'
                 for axis, size in enumerate(sizes, start=1)]
        lines += group(f'power_lut_template ("{template}")', body)
    lines += group('lu_table_template ("driver_waveform_template")', [
        'variable_1 : "input_net_transition";',
        'variable_2 : "normalized_voltage";',
        'index_1("1, 2");',
        'index_2("1, 2");',
    ])
    ramp = [[0.0, 0.5 * c.full_swing_time(slew), c.full_swing_time(slew)] for slew in slew_index]
    rows = [numbers(row) for row in ramp]
    waveform = [f"index_1({numbers(slew_index)});", 'index_2("0.0, 0.5, 1.0");',
                "values(" + rows[0] + ", \\"]
    waveform += [INDENT + row + (", \\" if position < len(rows) - 1 else ");")
                 for position, row in enumerate(rows[1:], start=1)]
    lines += group('normalized_driver_waveform ("driver_waveform_template")', waveform)
    return lines


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


def state_group_lines(text):
    head, *body = text.splitlines()
    return group(head.rstrip(" {"), [line.strip() for line in body[:-1]])


def pg_pin_lines():
    lines = []
    for name, kind, bias in PG_PINS:
        body = [f'pg_type : "{kind}";', f'voltage_name : "{name}";']
        if bias:
            body.insert(1, f'related_bias_pin : "{bias}";')
        else:
            body.insert(1, 'physical_connection : "device_layer";')
        lines += group(f'pg_pin ("{name}")', body)
    return lines


def timing_lines(arc):
    template = delay_template(arc["index_1"], arc["index_2"])
    tables = arc["tables"]
    body = [f'related_pin : "{arc["related_pin"]}";',
            f'timing_sense : "{arc["timing_sense"]}";',
            f'timing_type : "{arc["timing_type"]}";']
    edges = output_edges(arc["timing_type"])
    for kind, quantity in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew"),
                           ("cell_fall", "fall_delay"), ("fall_transition", "fall_slew")):
        if quantity.split("_")[0] in edges:
            body += table_group(kind, template, arc["index_1"], arc["index_2"], tables[quantity])
    return group("timing ()", body)


CONSTRAINT_TABLES           = ("fall_constraint", "rise_constraint")
VIOLATION_DELAY_DEGRADE_PCT = 10.0


def checked_constraint(cell, arc):
    """Refuses a constraint arc whose index or tables are missing, misshapen or not all finite."""
    where = f"{cell.name}: {arc.get('timing_type')} of {arc.get('pin')}"
    index_1, index_2 = arc.get("index_1"), arc.get("index_2")
    if not isinstance(index_1, list) or len(index_1) < 2 or not real_list(index_1, len(index_1)):
        raise LibertyError(f"{where} has no usable index_1")
    if index_2 is not None and (not isinstance(index_2, list) or len(index_2) < 2
                                or not real_list(index_2, len(index_2))):
        raise LibertyError(f"{where} has no usable index_2")
    kinds = constraint_kinds(arc)
    if not kinds:
        raise LibertyError(f"{where} has neither rise_constraint nor fall_constraint")
    wanted = searched_tables(cell, arc)
    if not wanted:
        raise LibertyError(f"{where} against {arc.get('related_pin')} is not a searched arc of the cell")
    extra = [kind for kind in kinds if kind not in wanted]
    if extra:
        raise LibertyError(f"{where} holds {', '.join(extra)}, which its searches do not give")
    for kind in wanted:
        values = arc.get(kind)
        if index_2 is None:
            good = real_list(values, len(index_1))
        else:
            good = isinstance(values, list) and len(values) == len(index_1) \
                and all(real_list(row, len(index_2)) for row in values)
        if not good:
            raise LibertyError(f"{where}: {kind} is missing, misshapen or not all finite numbers")


def searched_tables(cell, arc):
    """The constraint tables that the cell's searches give an arc, in writing order."""
    found = set()
    for family in constraints.FAMILIES.get(cell.kind, ()):
        if family.pin == arc.get("pin") and family.related == arc.get("related_pin"):
            found |= {kind for timing_type, kind in family.tables if timing_type == arc.get("timing_type")}
    return [kind for kind in CONSTRAINT_TABLES if kind in found]


def constraint_kinds(arc):
    """The constraint tables that an arc holds; recovery and removal time the release alone,
    and a clear's pulse width the low pulse alone."""
    return [kind for kind in CONSTRAINT_TABLES if kind in arc]


def constraint_lines(arc):
    template = constraint_template(arc)
    kinds = constraint_kinds(arc)
    body = []
    if "fall_constraint" in kinds:
        body += table_group("fall_constraint", template, arc["index_1"], arc["index_2"], arc["fall_constraint"])
    body.append(f'related_pin : "{arc["related_pin"]}";')
    if "rise_constraint" in kinds:
        body += table_group("rise_constraint", template, arc["index_1"], arc["index_2"], arc["rise_constraint"])
    body += [f'timing_type : "{arc["timing_type"]}";',
             f"violation_delay_degrade_pct : {num(VIOLATION_DELAY_DEGRADE_PCT)};"]
    return group("timing ()", body)


def written_constraints(data):
    """Constraint arcs that searched to the end, whose worst centre lies within the bound, and
    that are not listed as missing their bound."""
    return [arc for arc in data.get("constraints", [])
            if not arc.get("failed") and not arc.get("over_bound") and not arc.get("skipped")
            and not arc.get("listed")]


def measured_power(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def checked_leakage(cell, data):
    """Leakage results of every state; a cell without them is not written."""
    leakage = data.get("leakage")
    if not isinstance(leakage, dict):
        raise LibertyError(f"{cell.name}: no leakage measured")
    if not measured_power(leakage.get("cell_leakage_power_nw")):
        raise LibertyError(f"{cell.name}: no measured cell_leakage_power "
                           f"(got {leakage.get('cell_leakage_power_nw')!r})")
    rows = leakage.get("states")
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"{cell.name}: no leakage state measured")

    wanted = [cell.state_when(state) for state in cell.leakage_states()]
    seen = []
    for row in rows:
        when = row.get("when") if isinstance(row, dict) else None
        if when not in wanted:
            raise LibertyError(f"{cell.name}: leakage state {when!r} is not a state of the cell")
        if when in seen:
            raise LibertyError(f"{cell.name}: leakage state {when} is given twice")
        if not measured_power(row.get("power_nw")):
            raise LibertyError(f"{cell.name}: leakage state {when} has no measured power "
                               f"(got {row.get('power_nw')!r})")
        seen.append(when)
    missing = [when for when in wanted if when not in seen]
    if missing:
        raise LibertyError(f"{cell.name}: no leakage measured in state {', '.join(missing)}")
    return leakage


def real_list(values, length):
    """True for a list of exactly length real, finite numbers."""
    return (isinstance(values, list) and len(values) == length
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in values))


def checked_powers(cell, item, axes, kinds=("fall_power", "rise_power")):
    """Refuses a group whose index or tables are missing, misshapen or not all finite numbers."""
    where = f"{cell.name}: internal_power of {item.get('pin')} ({item.get('when') or 'no when'})"
    sizes = []
    for axis in axes:
        index = item.get(axis)
        if not isinstance(index, list) or len(index) < 2 or not real_list(index, len(index)):
            raise LibertyError(f"{where} has no usable {axis}")
        sizes.append(len(index))
    for kind in kinds:
        values = item.get(kind)
        if len(sizes) == 1:
            good = real_list(values, sizes[0])
        else:
            good = isinstance(values, list) and len(values) == sizes[0] \
                and all(real_list(row, sizes[1]) for row in values)
        if not good:
            raise LibertyError(f"{where}: {kind} is missing, misshapen or not all finite numbers")


def input_power_lines(cell, item, conventions):
    checked_powers(cell, item, ("index_1",))
    template = power_template(conventions, power_sizes(item, output=False))
    body = []
    for kind in ("fall_power", "rise_power"):
        body += table_group(kind, template, item["index_1"], None, item[kind])
    if item["when"]:
        body.append(f'when : "{item["when"]}";')
    return group("internal_power ()", body)


def output_power_lines(cell, item, conventions, edges=("rise", "fall")):
    """A group of the output edges that its arc times; a clear's group has no rise_power."""
    checked_powers(cell, item, ("index_1", "index_2"), [f"{edge}_power" for edge in edges])
    template = power_template(conventions, power_sizes(item, output=True))
    body = []
    if "fall" in edges:
        body += table_group("fall_power", template, item["index_1"], item["index_2"], item["fall_power"])
    body.append(f'related_pin : "{item["related_pin"]}";')
    if "rise" in edges:
        body += table_group("rise_power", template, item["index_1"], item["index_2"], item["rise_power"])
    if item["when"]:
        body.append(f'when : "{item["when"]}";')
    return group("internal_power ()", body)


def cell_lines(cell, data, conventions):
    capacitance = data["capacitance"]["pins"]
    leakage = checked_leakage(cell, data)
    arcs = data["arcs"]
    lines = [f"area : {num(data['area'])};",
             f'cell_footprint : "{cell.footprint}";',
             f"cell_leakage_power : {num(leakage['cell_leakage_power_nw'])};"]
    for row in leakage["states"]:
        lines += group("leakage_power ()", [f"value : {num(row['power_nw'])};", f'when : "{row["when"]}";'])
    lines += state_group_lines(cell.state_group)
    lines += pg_pin_lines()

    energy = data.get("energy_groups")
    if not energy or not energy.get("inputs") or not energy.get("outputs"):
        raise LibertyError(f"{cell.name}: no internal_power groups measured")

    for pin in sorted(cell.inputs):
        if pin not in capacitance:
            raise LibertyError(f"{cell.name}: no capacitance measured for pin {pin}")
        own = [item for item in energy["inputs"] if item["pin"] == pin]
        if not own:
            raise LibertyError(f"{cell.name}: no internal_power measured for pin {pin}")
        figures = capacitance[pin]
        body = [
            f"capacitance : {num(figures['capacitance'])};",
            f'clock : "{"true" if pin in cell.clocks else "false"}";',
            'direction : "input";',
            f"fall_capacitance : {num(figures['fall_capacitance'])};",
        ]
        for item in own:
            body += input_power_lines(cell, item, conventions)
        body += [
            f"max_transition : {num(conventions.default_max_transition)};",
            'related_ground_pin : "VGND";',
            'related_power_pin : "VPWR";',
            f"rise_capacitance : {num(figures['rise_capacitance'])};",
        ]
        for arc in written_constraints(data):
            if arc["pin"] == pin:
                body += constraint_lines(arc)
        lines += group(f'pin ("{pin}")', body)

    for pin in sorted(cell.outputs):
        own = [arc for arc in arcs if arc["output"] == pin]
        if not own:
            raise LibertyError(f"{cell.name}: output {pin} has no measured arc")
        powers = [item for item in energy["outputs"] if item["pin"] == pin]
        if not powers:
            raise LibertyError(f"{cell.name}: no internal_power measured for output {pin}")
        body = ['direction : "output";',
                f'function : "{cell.functions[pin]}";']
        for item in powers:
            timed = [arc for arc in own if arc["related_pin"] == item["related_pin"]]
            if len(timed) != 1:
                raise LibertyError(f"{cell.name}: internal_power of {pin} related to {item['related_pin']} "
                                   f"matches {len(timed)} arcs, not one")
            body += output_power_lines(cell, item, conventions, output_edges(timed[0]["timing_type"]))
        body += [f"max_capacitance : {num(min(arc['cmax_pf'] for arc in own))};",
                f"max_transition : {num(conventions.default_max_transition)};",
                'power_down_function : "(!VPWR + VGND)";',
                'related_ground_pin : "VGND";',
                'related_power_pin : "VPWR";']
        for arc in own:
            body += timing_lines(arc)
        lines += group(f'pin ("{pin}")', body)
    return group(f'cell ("{cell.name}")', lines)


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def library_text(corner, conventions, cells, comment):
    name = library_name(corner.name)
    templates, slew_index = {}, None
    for _, data in cells:
        for arc in data["arcs"]:
            templates[delay_template(arc["index_1"], arc["index_2"])] = (arc["index_1"], arc["index_2"])
            slew_index = sorted(set(slew_index or []) | set(arc["index_1"]))
    if not cells:
        raise LibertyError(f"{name}: no cell to write")

    # One power template a table size; a misshapen group is refused when its cell is written
    power_templates = {}
    for _, data in cells:
        groups = data.get("energy_groups") or {}
        for output in (False, True):
            for item in groups.get("outputs" if output else "inputs", []):
                sizes = power_sizes(item, output)
                if sizes:
                    power_templates[power_template(conventions, sizes)] = sizes

    constraint_arcs = []
    for cell, data in cells:
        for arc in written_constraints(data):
            checked_constraint(cell, arc)
            constraint_arcs.append(arc)
    lines = ["/*"] + [f" * {line}" if line else " *" for line in comment] + [" */"]
    body = header_lines(name, corner, conventions, templates, slew_index, power_templates, constraint_arcs)
    for cell, data in sorted(cells, key=lambda item: item[0].name):
        body.append("")
        body += cell_lines(cell, data, conventions)
    lines += group(f'library ("{name}")', body)
    return "\n".join(lines) + "\n"


def header_comment(generator, command, conventions_file, lookup, method, left_out=(), run=None):
    """The header comment; run names the characterisation that made every figure of the
    library, its command and commit."""
    return [
        f"Generated by fortick {__version__} ({generator}); edit the generator, not this file.",
        f"Command: {command}",
    ] + ([f"Results of: {run}."] if run else []) + [
        f"Conventions from the header of {conventions_file}; no table value of any kit Liberty is read.",
        f"Corner: {lookup}.",
        digest.comment_line(method),
    ] + [LEFT_OUT_LINE.format(**item) for item in left_out]


LEFT_OUT_LINE = "Left out: {cell} {timing_type} of {pin} at {corner}, {reason}."
LEFT_OUT = re.compile(r"^ \* Left out: (\S+) (\S+) of (\S+) at (\S+), (.*)\.$")


def grid_size(arc):
    """A constraint arc's grid as "8 by 8", or "8 slews" for a pulse width over one slew."""
    if arc["index_2"]:
        return f"{len(arc['index_1'])} by {len(arc['index_2'])}"
    return f"{len(arc['index_1'])} slews"


def left_out_arcs(cell, data, corner):
    """Constraint arcs of a cell whose searches failed, with the first failure as the reason,
    those whose worst centre misses the whole bound once refinement is spent, and those that
    the pending list names as missing their bound, with the list's reason."""
    found = []
    for arc in data.get("constraints", []):
        if arc.get("failed"):
            reason = f"{len(arc['failed'])} searches failed, first {arc['failed'][0]}"
        elif arc.get("skipped"):
            reason = arc["skipped"]
        elif arc.get("over_bound"):
            worst = arc["worst_centre"]
            reason = (f"worst centre {worst['share']:.2f} times the bound in {worst['table'][1]} at "
                      f"{worst['pair'][0] * 1000:.4g} ps and {worst['pair'][1] * 1000:.4g} ps on a grid of "
                      f"{grid_size(arc)}")
        elif arc.get("listed"):
            reason = f"listed as missing its bound: {arc['listed']}"
        else:
            continue
        found.append({"cell": cell.name, "timing_type": arc["timing_type"], "pin": arc["pin"],
                      "corner": corner, "reason": reason.rstrip(".")})
    return found


def read_left_out(text):
    """(cell, timing_type, pin, corner) of every arc that a written library names as left out."""
    found = []
    for line in text.splitlines():
        if line.startswith(" * Left out:"):
            match = LEFT_OUT.match(line)
            if not match:
                raise LibertyError(f"unreadable left-out line: {line!r}")
            found.append(match.groups()[:4])
        if line == " */":
            break
    return found


# ------------------------------------------------------------------------------
# Sample cut
# ------------------------------------------------------------------------------

CELL_HEAD = re.compile(r'^    cell \("([^"]+)"\) \{$')


def split_cells(text):
    """Header lines, a list of (cell name, lines), and the closing lines of a written library."""
    lines = text.splitlines()
    head, cells, current, name = [], [], None, None
    for line in lines:
        match = CELL_HEAD.match(line)
        if match:
            current, name = [line], match[1]
            continue
        if current is not None:
            current.append(line)
            if line == "    }":
                cells.append((name, current))
                current = None
            continue
        if cells:
            if line.strip() and line != "}":
                raise LibertyError(f"unexpected line after the cells: {line!r}")
            continue
        head.append(line)
    if current is not None:
        raise LibertyError(f"cell {name} is not closed")
    if not lines or lines[-1] != "}":
        raise LibertyError("library is not closed")
    return head, cells


def cut(text, keep, source):
    head, cells = split_cells(text)
    if head and head[-1] == "":
        head = head[:-1]
    names = [name for name, _ in cells]
    missing = sorted(set(keep) - set(names))
    kept = [lines for name, lines in cells if name in keep]
    if " */" not in head:
        raise LibertyError("library has no header comment to extend")
    comment_end = head.index(" */")
    note = [f" * Cut from {source} by fortick sample, keeping {', '.join(sorted(set(keep) & set(names)))}."]
    if missing:
        note.append(f" * Not in the source library: {', '.join(missing)}.")
    out = head[:comment_end] + note + head[comment_end:]
    for lines in kept:
        out += [""] + lines
    return "\n".join(out + ["}"]) + "\n"
