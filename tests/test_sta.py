# ------------------------------------------------------------------------------
# test_sta.py   OpenSTA setup, hold and pulse width on two flops
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from liberty_groups import name_of, only
from sta_runs import lookup, lookup_line, run_script

from fortick import kit as kits
from fortick.liberty import read_left_out

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "liberty" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOP      = "sky130_fd_sc_hd__dfxtp_4"

SETUP_TITLE = "Setup check at capture/D"
HOLD_TITLE  = "Hold check at capture/D"
PULSE_TITLE = "Pulse width checks"
TITLES      = [SETUP_TITLE, HOLD_TITLE, PULSE_TITLE]

# Rows follow the CLK transition, columns the D transition
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]
CONSTRAINTS = {
    ("setup_rising", "rise_constraint"): [[ 0.071,  0.183,  0.342], [ 0.046,  0.152,  0.297], [ 0.013,  0.109,  0.238]],
    ("setup_rising", "fall_constraint"): [[ 0.118,  0.296,  0.571], [ 0.089,  0.254,  0.512], [ 0.047,  0.197,  0.436]],
    ("hold_rising",  "rise_constraint"): [[-0.034, -0.142, -0.221], [-0.012, -0.113, -0.186], [ 0.019, -0.074, -0.139]],
    ("hold_rising",  "fall_constraint"): [[-0.047, -0.253, -0.468], [-0.021, -0.214, -0.417], [ 0.016, -0.162, -0.349]],
}
PULSE_SLEWS = [0.01, 0.5, 1.5]
PULSES = {
    "rise_constraint": [0.204, 0.579, 1.13],
    "fall_constraint": [0.219, 0.603, 1.17],
}

TEMPLATES = '''    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
'''

NUMBER = r"(-?\d+\.\d+)"

# Settings of the script, and where they put the slews on the constraint grid
FIRST_INTERVALS = {}
LAST_INTERVALS  = {"clock_slew": 0.9, "wire_load": 0.25}


# ------------------------------------------------------------------------------
# Test libraries
# ------------------------------------------------------------------------------

def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def table_text(kind, template, rows, indexes):
    lines = [f'                {kind} ("{template}") {{']
    lines += [f'                    index_{position}("{numbers(index)}");'
              for position, index in enumerate(indexes, start=1)]
    rows = [f'"{numbers(row)}"' for row in rows]
    lines.append("                    values(" + ", \\\n                        ".join(rows) + ");")
    lines.append("                }")
    return "\n".join(lines) + "\n"


def timing_text(timing_type, template, tables, indexes):
    text = "            timing () {\n"
    text += table_text("fall_constraint", template, tables["fall_constraint"], indexes)
    text += '                related_pin : "CLK";\n'
    text += table_text("rise_constraint", template, tables["rise_constraint"], indexes)
    text += f'                timing_type : "{timing_type}";\n'
    return text + "            }\n"


def group_end(text, opening):
    """Offset just past the line that closes the group whose brace is at opening."""
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text.index("\n", position) + 1
    raise ValueError("unbalanced braces")


def group_spans(text, header):
    for match in re.finditer(rf"^[ \t]*{header}\s*\{{", text, re.M):
        yield match.start(), group_end(text, match.end() - 1)


def without_groups(text, header, inside=""):
    """The text less every group opened by header whose body matches inside."""
    for start, end in reversed(list(group_spans(text, header))):
        if re.search(inside, text[start:end]):
            text = text[:start] + text[end:]
    return text


def pin_closing_line(text, pin):
    """Offset of the line that closes a pin of the flop."""
    cell = text.index(f'cell ("{FLOP}")')
    opening = text.index(f'pin ("{pin}")', cell)
    end = group_end(text, text.index("{", opening))
    return text.rindex("\n", 0, end - 1) + 1


def insert_at_pin(text, pin, groups):
    position = pin_closing_line(text, pin)
    return text[:position] + groups + text[position:]


def constrained_liberty(source, destination, setup=True):
    """The source library with made-up constraint groups in place of any it had."""
    text = source.read_text()
    text = without_groups(text, r"timing \(\)", r'timing_type : "(setup_rising|hold_rising|min_pulse_width)"')
    text = without_groups(text, r'lu_table_template \("(vio_3_3_1|constraint_3_0_1)"\)')

    cell = text.index(f'    cell ("{FLOP}")')
    text = text[:cell] + TEMPLATES + text[cell:]

    data = ""
    for timing_type in ["setup_rising", "hold_rising"] if setup else ["hold_rising"]:
        tables = {kind: CONSTRAINTS[(timing_type, kind)] for kind in ("rise_constraint", "fall_constraint")}
        data += timing_text(timing_type, "vio_3_3_1", tables, [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS])
    text = insert_at_pin(text, "D", data)

    pulses = {kind: [values] for kind, values in PULSES.items()}
    text = insert_at_pin(text, "CLK", timing_text("min_pulse_width", "constraint_3_0_1", pulses, [PULSE_SLEWS]))

    destination.write_text(text)
    return destination


@pytest.fixture
def full_liberty(tmp_path):
    return constrained_liberty(COMMITTED, tmp_path / "full.lib")


@pytest.fixture
def hold_only_liberty(tmp_path):
    return constrained_liberty(COMMITTED, tmp_path / "hold_only.lib", setup=False)


# ------------------------------------------------------------------------------
# Tables read back
# ------------------------------------------------------------------------------

def constraint_tables(path):
    """Constraint tables of the flop, indexed by the CLK transition first.

    A template may put the D transition first, so each table is turned by the
    variable names of its template.
    """
    library = parse_liberty(path.read_text())
    templates = {name_of(group): group for group in library.get_groups("lu_table_template")}
    cell = only(library, "cell", FLOP)
    tables = {}
    for pin in ("CLK", "D"):
        for timing in only(cell, "pin", pin).get_groups("timing"):
            timing_type = kits.unquote(timing["timing_type"])
            for kind in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(kind):
                    template = templates[name_of(table)]
                    variables = [kits.unquote(template[name]) for name in ("variable_1", "variable_2")
                                 if template.get(name) is not None]
                    values = table.get_array("values").tolist()
                    axes = [kits.number_list(table[name]) for name in ("index_1", "index_2")
                            if table.get(name) is not None]
                    key = (timing_type, kind)
                    assert key not in tables, f"two {timing_type} {kind} tables in pin {pin}"
                    if len(axes) == 1:
                        assert variables == ["related_pin_transition"], f"{timing_type} {kind} over {variables}"
                        tables[key] = (axes[0], values[0])
                    elif variables == ["related_pin_transition", "constrained_pin_transition"]:
                        tables[key] = (axes[0], axes[1], values)
                    elif variables == ["constrained_pin_transition", "related_pin_transition"]:
                        tables[key] = (axes[1], axes[0], [list(column) for column in zip(*values)])
                    else:
                        pytest.fail(f"{timing_type} {kind} over {variables}")
    return tables


def test_lookup_off_the_grid():
    axis_1 = [0.1, 0.3, 0.7]
    axis_2 = [0.2, 0.6, 1.0]
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 13.0]]
    assert lookup(axis_1, axis_2, values, 0.3, 0.6)  == pytest.approx(5.0, abs=0)
    assert lookup(axis_1, axis_2, values, 0.15, 0.3) == pytest.approx(
        0.75 * 0.75 * 1.0 + 0.75 * 0.25 * 2.0 + 0.25 * 0.75 * 3.0 + 0.25 * 0.25 * 5.0, rel=1e-12)
    assert lookup(axis_1, axis_2, values, 0.6, 0.9)  == pytest.approx(
        0.25 * 0.25 * 5.0 + 0.25 * 0.75 * 8.0 + 0.75 * 0.25 * 9.0 + 0.75 * 0.75 * 13.0, rel=1e-12)
    assert lookup(axis_1, axis_2, values, 0.8, 0.2)  == pytest.approx(6.0 + 0.25 * (6.0 - 3.0), rel=1e-12)
    assert lookup_line(axis_1, [1.0, 2.0, 4.0], 0.5) == pytest.approx(3.0, rel=1e-12)


# ------------------------------------------------------------------------------
# Running the script
# ------------------------------------------------------------------------------

def run_sta(folder, liberty, options=("-exit",), **settings):
    return run_script("two_flop", folder, "TWO_FLOP", liberty, options, **settings)


def sections(finished):
    assert finished.returncode == 0, finished.stdout
    text = finished.stdout
    starts = [text.find(title) for title in TITLES]
    assert -1 not in starts and starts == sorted(starts), f"report titles missing or out of order:\n{text}"
    ends = starts[1:] + [len(text)]
    return {title: text[start + len(title):end] for title, start, end in zip(TITLES, starts, ends)}


def pin_row(report, pin):
    """Slew and edge of a pin's line in a full_clock_expanded report."""
    found = re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+{re.escape(pin)}\s", report, re.M)
    assert found, f"no line for {pin}:\n{report}"
    return float(found.group(1)), "rise_constraint" if found.group(4) == "^" else "fall_constraint"


def figure(report, label):
    found = re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+{re.escape(label)}\s*$", report, re.M)
    assert found, f"no {label}:\n{report}"
    return float(found.group(1))


def slack(report):
    found = re.search(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)", report, re.M)
    assert found, f"no slack:\n{report}"
    return float(found.group(1)), found.group(2)


def arrival(report):
    found = re.search(rf"^\s*{NUMBER}\s+data arrival time", report, re.M)
    assert found, f"no data arrival time:\n{report}"
    return float(found.group(1))


def pulse_widths(report):
    """Required pulse width by pin and sense."""
    found = {}
    for block in report.split("Pin: ")[1:]:
        pin = block.split()[0]
        width = re.search(rf"^\s*{NUMBER}\s+required pulse width \((high|low)\)", block, re.M)
        assert width, f"no required pulse width for {pin}:\n{block}"
        found[(pin, width.group(2))] = float(width.group(1))
    return found


def check_reports(finished, tables, clock_slew=None, setup=True, hold=True):
    """Setup, hold and pulse width printed against hand lookups of the tables; without setup or
    hold, the max or min report must find no path. Without a hold path to print it, the clock
    slew is the one set, or 0 for the ideal clock."""
    reports = sections(finished)
    setup_report, hold_report = reports[SETUP_TITLE], reports[HOLD_TITLE]

    # Slews the checks used
    if hold:
        assert "library hold time" in hold_report
        slack(hold_report)
        printed_clock_slew, _ = pin_row(hold_report, "launch/CLK")
        if clock_slew is not None:
            assert printed_clock_slew == pytest.approx(clock_slew, abs=1e-4)
    else:
        assert "No paths found" in hold_report
        printed_clock_slew = 0.0 if clock_slew is None else clock_slew

    # OpenSTA prints the setup time as a negative delay on the required time.
    if setup:
        assert "library setup time" in setup_report
        slack(setup_report)
        data_slew, kind = pin_row(setup_report, "capture/D")
        expected = lookup(*tables[("setup_rising", kind)], printed_clock_slew, data_slew)
        assert -figure(setup_report, "library setup time") == pytest.approx(expected, abs=0.001)
    else:
        assert "No paths found" in setup_report

    if hold:
        data_slew, kind = pin_row(hold_report, "capture/D")
        expected = lookup(*tables[("hold_rising", kind)], printed_clock_slew, data_slew)
        assert figure(hold_report, "library hold time") == pytest.approx(expected, abs=0.001)

    # Pulse widths on both clock pins
    widths = pulse_widths(reports[PULSE_TITLE])
    assert set(widths) == {(pin, sense) for pin in ("launch/CLK", "capture/CLK") for sense in ("high", "low")}
    for (pin, sense), width in widths.items():
        kind = "rise_constraint" if sense == "high" else "fall_constraint"
        assert width == pytest.approx(lookup_line(*tables[("min_pulse_width", kind)], printed_clock_slew), abs=0.001)
    return reports


# ------------------------------------------------------------------------------
# Test library with setup and hold
# ------------------------------------------------------------------------------

def test_inserted_tables_read_back(full_liberty):
    tables = constraint_tables(full_liberty)
    for (timing_type, kind), values in CONSTRAINTS.items():
        assert tables[(timing_type, kind)] == (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, values)
    for kind, values in PULSES.items():
        assert tables[("min_pulse_width", kind)] == (PULSE_SLEWS, values)


def test_checks_in_the_first_intervals(full_liberty, tmp_path):
    finished = run_sta(tmp_path / "sta", full_liberty, **FIRST_INTERVALS)
    reports = check_reports(finished, constraint_tables(full_liberty))

    clock_slew, _ = pin_row(reports[SETUP_TITLE], "launch/CLK")
    data_slew, _  = pin_row(reports[SETUP_TITLE], "capture/D")
    assert CONSTRAINT_SLEWS[0] < clock_slew < CONSTRAINT_SLEWS[1]
    assert CONSTRAINT_SLEWS[0] < data_slew  < CONSTRAINT_SLEWS[1]


def test_checks_in_the_last_intervals(full_liberty, tmp_path):
    finished = run_sta(tmp_path / "sta", full_liberty, **LAST_INTERVALS)
    reports = check_reports(finished, constraint_tables(full_liberty), LAST_INTERVALS["clock_slew"])

    data_slew, _ = pin_row(reports[SETUP_TITLE], "capture/D")
    assert CONSTRAINT_SLEWS[-2] < data_slew < CONSTRAINT_SLEWS[-1]


@pytest.mark.parametrize("margin, state", [(0.002, "MET"), (-0.002, "VIOLATED")])
def test_period_either_side_of_zero_slack(full_liberty, tmp_path, margin, state):
    report = sections(run_sta(tmp_path / "first", full_liberty))[SETUP_TITLE]
    setup = -figure(report, "library setup time")
    period = arrival(report) + setup + margin

    report = sections(run_sta(tmp_path / "second", full_liberty, period=f"{period:.4f}"))[SETUP_TITLE]
    printed, printed_state = slack(report)
    assert printed_state == state
    assert printed == pytest.approx(margin, abs=2e-4)


# ------------------------------------------------------------------------------
# Library without setup
# ------------------------------------------------------------------------------

def test_no_setup_group_finds_no_setup_path(hold_only_liberty, tmp_path):
    reports = sections(run_sta(tmp_path / "sta", hold_only_liberty))
    assert "No paths found" in reports[SETUP_TITLE]
    assert "library hold time" in reports[HOLD_TITLE]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def truncated(text):
    return text[:text.index('pin ("D")') + 40]


def short_row(text):
    return text.replace('values("0.071, 0.183, 0.342"', 'values("0.071, 0.183"', 1)


def renamed_flop(text):
    return text.replace(f'cell ("{FLOP}")', 'cell ("nokit_dfxtp_4")')


@pytest.mark.parametrize("options", [("-exit",), ()], ids=["exit", "prompt"])
@pytest.mark.parametrize("damage", [truncated, short_row, renamed_flop])
def test_garbled_liberty_fails(full_liberty, tmp_path, options, damage):
    text = full_liberty.read_text()
    damaged = damage(text)
    assert damaged != text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(damaged)

    finished = run_sta(tmp_path / "sta", garbled, options)
    assert finished.returncode != 0, finished.stdout
    assert "Error" in finished.stdout


@pytest.mark.parametrize("options", [("-exit",), ()], ids=["exit", "prompt"])
def test_missing_liberty_fails(tmp_path, options):
    finished = run_sta(tmp_path / "sta", tmp_path / "absent.lib", options)
    assert finished.returncode != 0, finished.stdout
    assert "absent.lib" in finished.stdout


def test_unnamed_liberty_fails(tmp_path):
    finished = run_sta(tmp_path / "sta", None)
    assert finished.returncode != 0, finished.stdout
    assert "TWO_FLOP_LIBERTY" in finished.stdout


def test_period_not_a_number_fails(full_liberty, tmp_path):
    finished = run_sta(tmp_path / "sta", full_liberty, period="2ns")
    assert finished.returncode != 0, finished.stdout
    assert "TWO_FLOP_PERIOD" in finished.stdout


# ------------------------------------------------------------------------------
# Committed library
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_105C_1v62"])
@pytest.mark.parametrize("settings", [FIRST_INTERVALS, LAST_INTERVALS], ids=["first", "last"])
def test_committed_library_checks(request, tmp_path, settings, corner):
    committed = ROOT / "liberty" / f"sky130_fd_sc_hd__{corner}.lib"
    left_out = {timing_type for cell, timing_type, pin, _ in read_left_out(committed.read_text()) if cell == FLOP}
    tables = constraint_tables(committed)
    wanted = [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
              ("hold_rising", "rise_constraint"),  ("hold_rising", "fall_constraint"),
              ("min_pulse_width", "rise_constraint"), ("min_pulse_width", "fall_constraint")]
    missing = [f"{timing_type} {kind}" for timing_type, kind in wanted
               if (timing_type, kind) not in tables and timing_type not in left_out]
    if missing:
        pytest.fail(f"liberty/{committed.name} lacks in {FLOP}: {', '.join(missing)}, and its header does "
                    "not name them as left out")
    assert left_out <= {"setup_rising", "hold_rising"}, f"the pulse width checks of {committed.name} cannot run"

    # A listed miss: with neither setup nor hold of D in the library, OpenSTA checks CLK as
    # sequential_clock_pulse_width with a required width of 0 instead of the library's table
    if {"setup_rising", "hold_rising"} <= left_out:
        request.applymarker(pytest.mark.xfail(strict=True, reason="OpenSTA requires no pulse width on CLK "
                                              "while setup and hold of D are left out (signoff/pending, "
                                              "plan:sta-pulse-width-without-d)"))

    finished = run_sta(tmp_path / "sta", committed, **settings)
    check_reports(finished, tables, settings.get("clock_slew"), setup="setup_rising" not in left_out,
                  hold="hold_rising" not in left_out)
