# ------------------------------------------------------------------------------
# test_cli.py   The fortick command: corners, plan, failures and Liberty
# ------------------------------------------------------------------------------

import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from fortick import cells, cli, digest, projection
from fortick import liberty as liberty_module
from fortick.kit import unquote
from fortick.characterise import constraints
from fortick.characterise import run as characterise_run
from fortick.cells import when_text
from fortick.jobs import JobError
from fortick.spice import StimulusError

FLOP   = "sky130_fd_sc_hd__dfxtp_4"
CLEAR  = "sky130_fd_sc_hd__dfrtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
TYPICAL, RELEASE = "tt_025C_1v80", "tt_105C_1v62"
PLAN   = ["characterise", "--corner", TYPICAL, "--cells", "dfxtp_4", "--plan"]

# Jobs of dfxtp_4 at one corner, counted from the grid sizes apart from the plan. C_max runs
# its six loads and three near the crossing, and at most two more loads in each of two
# widenings and four approaches from below. The grid is 7 by 7 points, and at most 9 by 9 after two added breakpoints an axis.
# The centres are 6 by 6, and at most 8 by 8. The energy events take one deck a slew. The D
# searches run at 9 grid pairs and 4 centres, and at most SIDE squared and SIDE - 1 squared
# for SIDE points an axis once refinement is spent; the clock's pulses at 3 slews and 2
# centres, and at most SIDE and SIDE - 1. Each pair is one reference job and 10 iterations,
# and at most 24.
SIDE          = 3 + constraints.ADDED_PER_AXIS
PAIRS_AT_MOST = 25 * (SIDE ** 2 + (SIDE - 1) ** 2)
PULSE_AT_MOST = 25 * (2 * SIDE - 1)
FLOP_PLAN = [
    ("C_max search",              9,    17),
    ("delay and slew grid",       49,   81),
    ("delay centre checks",       36,   64),
    ("pin capacitance",           1,    1),
    ("leakage states",            2,    2),
    ("input energy events",       7,    7),
    ("clock edge histories",      7,    7),
    ("D constraint searches",     143,  PAIRS_AT_MOST),
    ("CLK pulse width searches",  55,   PULSE_AT_MOST),
]
FLOP_JOBS, FLOP_JOBS_AT_MOST = 309, 179 + PAIRS_AT_MOST + PULSE_AT_MOST

# dfrtp_1 adds the clear's grid and centres at the clocked arc's C_max over its four side
# states, with no C_max search of its own, and the searches of RESET_B against CLK and of its
# low pulse, which are counted as those of D and of CLK. A centre runs only the side states
# slowest at its cell's corners, counted as two of the four, and at most all four.
CLEAR_PLAN = [
    ("C_max search",                  9,    17),
    ("delay and slew grid",           49,   81),
    ("delay centre checks",           36,   64),
    ("clear and slew grid",           4 * 49,  4 * 81),
    ("clear centre checks",           2 * 36,  4 * 64),
    ("pin capacitance",               1,    1),
    ("leakage states",                2,    2),
    ("input energy events",           7,    7),
    ("clock edge histories",          7,    7),
    ("D constraint searches",         143,  PAIRS_AT_MOST),
    ("RESET_B constraint searches",   143,  PAIRS_AT_MOST),
    ("CLK pulse width searches",      55,   PULSE_AT_MOST),
    ("RESET_B pulse width searches",  55,   PULSE_AT_MOST),
]
CLEAR_JOBS, CLEAR_JOBS_AT_MOST = 775, 759 + 2 * PAIRS_AT_MOST + 2 * PULSE_AT_MOST


PARTS = Path(__file__).resolve().parents[1] / "reports" / "ci_parts.toml"


@pytest.fixture(autouse=True)
def own_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(projection, "PARTS_FILE", PARTS)
    return tmp_path


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corners_lists_sixteen(capsys):
    assert cli.main(["corners"]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines if re.match(r"^(tt|ss|ff|sf|fs)_", line)]
    assert len(rows) == 16
    assert lines[-1] == "16 corners shipped in kit sky130_fd_sc_hd"


def test_corners_shows_duplicate_files(capsys):
    cli.main(["corners"])
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("ss_n40C_1v60"))
    assert "sky130_fd_sc_hd__ss_n40C_1v60.lib, sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib" in row


def test_check_absent_corner(capsys):
    assert cli.main(["corners", "--check", "tt_105C_1v62"]) == 0
    out = capsys.readouterr().out
    assert "tt_105C_1v62 absent" in out
    assert "present" not in out


def test_check_present_corner(capsys):
    assert cli.main(["corners", "--check", "tt_025C_1v80"]) == 0
    out = capsys.readouterr().out
    assert "tt_025C_1v80 present" in out
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in out


def test_unknown_kit(capsys):
    assert cli.main(["corners", "--kit", "nokit"]) == 2
    captured = capsys.readouterr()
    assert "nokit" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_105C_1v6", "xx_025C_1v80"])
def test_check_bad_corner_name(capsys, name):
    assert cli.main(["corners", "--check", name]) == 2
    assert "PROCESS_TEMPC_VvVV" in capsys.readouterr().err


def test_check_empty_corner_name(capsys):
    assert cli.main(["corners", "--check", ""]) == 2
    assert "PROCESS_TEMPC_VvVV" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Job plan
# ------------------------------------------------------------------------------

def test_plan_prints_counts_and_runs_nothing(capsys, monkeypatch, own_folder):
    def refuse(*arguments, **options):
        raise AssertionError("the plan started a job")
    monkeypatch.setattr(cli, "Pool", refuse)
    monkeypatch.setattr(cli, "Context", refuse)

    assert cli.main(PLAN) == 0
    out = capsys.readouterr().out
    assert f"1 cells at 1 corners: {FLOP_JOBS} jobs, at most {FLOP_JOBS_AT_MOST} after refinement" in out
    rows = re.findall(rf"^{FLOP}\s+(.+?)\s+(\d+)\s+(\d+)$", out, re.MULTILINE)
    assert [(item, int(jobs), int(most)) for item, jobs, most in rows] == FLOP_PLAN
    assert list(own_folder.iterdir()) == []


def test_plan_prints_the_six_cell_projection(capsys):
    assert cli.main(PLAN) == 0
    out = capsys.readouterr().out
    parts = projection.read_parts(PARTS)
    budget = projection.largest_budget(parts)
    lines = [line for line in out.splitlines() if "projection" in line and "min" in line]
    assert lines == [f"projection: {projection.projection_minutes(parts, budget):.1f} min against 55 min"]
    assert f"budget of pairs a two-axis family: {budget}" in out
    assert projection.projection_minutes(parts, budget) <= 55.0 < projection.projection_minutes(parts, budget + 1)


def test_plan_without_measured_parts_fails(capsys, monkeypatch, own_folder):
    monkeypatch.setattr(projection, "PARTS_FILE", own_folder / "ci_parts.toml")
    assert cli.main(PLAN) == 2
    assert "no file of measured CI parts" in capsys.readouterr().err


def test_plan_scales_with_corners(capsys):
    assert cli.main(PLAN + ["--corner", RELEASE]) == 0
    out = capsys.readouterr().out
    assert f"1 cells at 2 corners: {2 * FLOP_JOBS} jobs, at most {2 * FLOP_JOBS_AT_MOST} after refinement" in out


def test_plan_of_the_clear_flop(capsys):
    assert cli.main(["characterise", "--corner", TYPICAL, "--cells", "dfxtp_4,dfrtp_1", "--plan"]) == 0
    out = capsys.readouterr().out
    assert sum(jobs for _, jobs, _ in CLEAR_PLAN) == CLEAR_JOBS
    assert sum(most for _, _, most in CLEAR_PLAN) == CLEAR_JOBS_AT_MOST
    rows = re.findall(rf"^{CLEAR}\s+(.+?)\s+(\d+)\s+(\d+)$", out, re.MULTILINE)
    assert [(item, int(jobs), int(most)) for item, jobs, most in rows] == CLEAR_PLAN
    assert (f"2 cells at 1 corners: {FLOP_JOBS + CLEAR_JOBS} jobs, at most "
            f"{FLOP_JOBS_AT_MOST + CLEAR_JOBS_AT_MOST} after refinement") in out


def test_plan_leaves_out_cells_not_yet_characterised(capsys):
    assert cli.main(["characterise", "--corner", TYPICAL, "--cells", "dfxtp_4,edfxtp_1", "--plan"]) == 0
    out = capsys.readouterr().out
    assert f"1 cells at 1 corners: {FLOP_JOBS} jobs" in out
    assert ENABLE not in out


def test_plan_with_bad_corner(capsys):
    arguments = ["characterise", "--corner", "tt_n040C_1v80", "--cells", "dfxtp_4", "--plan"]
    assert cli.main(arguments) == 2
    assert "tt_n040C_1v80" in capsys.readouterr().err


def test_plan_with_unknown_cell(capsys):
    arguments = ["characterise", "--corner", "tt_025C_1v80", "--cells", "dfxtp_9", "--plan"]
    assert cli.main(arguments) == 2
    assert "dfxtp_9" in capsys.readouterr().err


def test_plan_without_cell_list(capsys):
    arguments = ["characterise", "--corner", "tt_025C_1v80", "--cells", "sample", "--plan"]
    assert cli.main(arguments) == 2
    assert "sample.limits.toml" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Liberty from results
# ------------------------------------------------------------------------------

SLEWS        = [0.01, 1.5]
LOADS        = [0.0005, 0.21]
ENERGY_SLEWS = [0.01, 0.1224745, 1.5]
RISE_ENERGY  = [[0.031, 0.034], [0.033, 0.036]]
FALL_ENERGY  = [[0.021, 0.023], [0.022, 0.025]]


def arc_result(cmax=0.25):
    tables = {quantity: [[0.3, 0.5], [0.4, 0.6]] for quantity in
              ("rise_delay", "fall_delay", "rise_slew", "fall_slew")}
    tables.update(rise_energy=RISE_ENERGY, fall_energy=FALL_ENERGY)
    return {"related_pin": "CLK", "output": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate",
            "index_1": SLEWS, "index_2": LOADS, "tables": tables, "cmax_pf": cmax, "remaining_misses": 0}


# Energy of the clear in each of its when states, each unlike the others
CLEAR_ENERGY = {"CLK":     [[0.011, 0.012], [0.013, 0.014]],
                "!CLK&D":  [[0.022, 0.024], [0.026, 0.028]],
                "!CLK&!D": [[0.003, 0.004], [0.005, 0.006]]}


def clear_result(cmax=0.25):
    tables = {"fall_delay": [[0.2, 0.4], [0.3, 0.5]], "fall_slew": [[0.05, 0.3], [0.06, 0.31]]}
    tables.update({f"fall_energy@{when}": values for when, values in CLEAR_ENERGY.items()})
    return {"related_pin": "RESET_B", "output": "Q", "timing_type": "clear", "timing_sense": "positive_unate",
            "side_states": list(cells.CLEAR_SIDES), "power_whens": list(cells.CLEAR_WHENS),
            "index_1": SLEWS, "index_2": LOADS, "tables": tables, "cmax_pf": cmax, "remaining_misses": 0}


def delay_result(cell):
    return {"arcs": [arc_result(), clear_result()] if cell.name == CLEAR else [arc_result()]}


def event_energy(position):
    return [0.001 * (position + 1) + 0.0001 * slew for slew in range(len(ENERGY_SLEWS))]


def events_result(cell):
    """Each event that moves no output, as characterise writes it, with values of its own, and
    each clock edge among them after both histories of D with the walk's values."""
    held = [item for item in cells.energy_events(cell) if not item.toggled]
    histories = [{"pin": item.pin, "edge": item.edge, "state": item.state,
                  **{history: event_energy(position) for history in ("D held", "D toggled")}}
                 for position, item in enumerate(held) if item.pin == "CLK"]
    return {"slews": ENERGY_SLEWS, "load_pf": 0.05,
            "events": [{"pin": item.pin, "edge": item.edge, "state": item.state, "energy_pj": event_energy(position)}
                       for position, item in enumerate(held)],
            "histories": histories}


CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]


def constraints_result(cell=None):
    arcs = [{"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "failed": [],
             "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
             "rise_constraint": [[base + 0.01 * (3 * i + j) for j in range(3)] for i in range(3)],
             "fall_constraint": [[base + 0.02 + 0.01 * (3 * i + j) for j in range(3)] for i in range(3)]}
            for timing_type, base in (("setup_rising", 0.07), ("hold_rising", -0.03))]
    arcs.append({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "failed": [],
                 "index_1": CONSTRAINT_SLEWS, "index_2": None,
                 "rise_constraint": [0.18, 0.8333333, 2.5], "fall_constraint": [0.22, 0.8333333, 2.5]})
    if cell is not None and cell.name == CLEAR:
        # recovery and removal time the release alone, the clear's pulse width its low pulse alone
        arcs += [{"pin": "RESET_B", "related_pin": "CLK", "timing_type": timing_type, "failed": [],
                  "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
                  "rise_constraint": [[base + 0.01 * (3 * i + j) for j in range(3)] for i in range(3)]}
                 for timing_type, base in (("recovery_rising", 0.21), ("removal_rising", -0.12))]
        arcs.append({"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width", "failed": [],
                     "index_1": CONSTRAINT_SLEWS, "index_2": None, "fall_constraint": [0.31, 0.8333333, 2.5]})
    return {"arcs": arcs}


RUN_SOURCE = {"commit": "0123456789ab", "method_changes": False}


def write_results(folder, corner, summaries, netlist="extracted", method="current", source=RUN_SOURCE):
    """A report and the result files of each cell that has no failure."""
    char = folder / "build" / "char" / corner
    char.mkdir(parents=True)
    report = {"netlist": netlist, "cells": summaries, "command_line": f"fortick characterise --corner {corner}"}
    if source is not None:
        report["source"] = source
    if method is not None:
        report["method_digest"] = digest.method_digest() if method == "current" else method
    (char / "report.json").write_text(json.dumps(report))
    for name, summary in summaries.items():
        if "failed" in summary:
            continue
        cell = cells.lookup(name)
        states = [{"when": cell.state_when(state), "power_nw": 0.01} for state in cell.leakage_states()]
        pins = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0019, "capacitance": 0.0018}
                for pin in cell.inputs}
        files = {"delay": delay_result(cell), "capacitance": {"slew_ns": 0.12, "pins": pins},
                 "leakage": {"states": states, "cell_leakage_power_nw": 0.01}, "energy": events_result(cell),
                 "constraints": constraints_result(cell)}
        (char / name).mkdir()
        for kind, data in files.items():
            (char / name / f"{kind}.json").write_text(json.dumps(data))


def liberty(*corners, cells_text="dfxtp_4", listed=""):
    Path("pending").write_text("plan:sdf  no SDF writer yet\n" + listed)
    arguments = ["liberty", "--cells", cells_text, "--out", "out", "--pending", "pending"]
    for corner in corners:
        arguments += ["--corner", corner]
    return cli.main(arguments)


def library_cells(path):
    return re.findall(r'^    cell \("([^"]+)"\)', path.read_text(), re.MULTILINE)


def test_liberty_refuses_plain_netlist_results(own_folder, capsys):
    write_results(own_folder, TYPICAL, {}, netlist="plain")
    assert liberty(TYPICAL) == 2
    assert "extracted" in capsys.readouterr().err


def test_liberty_without_results(own_folder, capsys):
    assert liberty(TYPICAL) == 2
    assert "build/char/tt_025C_1v80/report.json" in capsys.readouterr().err


def test_liberty_without_any_complete_cell(own_folder, capsys):
    write_results(own_folder, TYPICAL, {})
    assert liberty(TYPICAL) == 2
    assert "no cell to write" in capsys.readouterr().err


def test_liberty_records_the_method_digest(own_folder, capsys):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}})
    assert liberty(TYPICAL) == 0
    path = own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib"
    assert library_cells(path) == [FLOP]
    assert digest.recorded_digest(path.read_text(), path) == digest.method_digest()
    assert cli.main(["digest", "--root", str(digest.PACKAGE_ROOT), "--check", "out"]) == 0


@pytest.mark.parametrize("method, message", [
    ("0" * 64,  "results of method 000000000000"),
    (None,      "results of no recorded method"),
])
def test_liberty_refuses_results_of_another_method(own_folder, capsys, method, message):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}}, method=method)
    assert liberty(TYPICAL) == 2
    err = capsys.readouterr().err
    assert message in err and "run fortick characterise again" in err
    assert not (own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib").exists()


def test_liberty_writes_the_measured_energies(own_folder):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}})
    assert liberty(TYPICAL) == 0
    library = parse_liberty((own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib").read_text())
    cell = library.get_groups("cell")[0]
    pins = {unquote(pin.args[0]): pin for pin in cell.get_groups("pin")}

    # CLK rising from !CLK&!D&!Q is the first event written and CLK falling from CLK&!D&!Q the seventh
    clock = [group for group in pins["CLK"].get_groups("internal_power") if unquote(group["when"]) == "!D&!Q"]
    assert len(clock) == 1
    assert clock[0].get_groups("rise_power")[0].get_array("values").tolist() == [[0.001, 0.0011, 0.0012]]
    assert clock[0].get_groups("fall_power")[0].get_array("values").tolist() == [[0.007, 0.0071, 0.0072]]

    output = pins["Q"].get_groups("internal_power")
    assert len(output) == 1
    assert output[0].get_groups("rise_power")[0].get_array("values").tolist() == RISE_ENERGY
    assert output[0].get_groups("fall_power")[0].get_array("values").tolist() == FALL_ENERGY


def without_energy_file(folder):
    (folder / "energy.json").unlink()


def with_garbled_energy_file(folder):
    (folder / "energy.json").write_text('{"slews": [0.01, 0.12')


def edit_json(name, change):
    def damage(folder):
        data = json.loads((folder / f"{name}.json").read_text())
        change(data)
        (folder / f"{name}.json").write_text(json.dumps(data))
    return damage


def drop_first_event(data):
    del data["events"][0]


def drop_events(data):
    del data["events"]


def with_nan_energy(data):
    data["events"][0]["energy_pj"][1] = float("nan")


def with_short_energy(data):
    del data["events"][0]["energy_pj"][-1]


def drop_table(name):
    def change(data):
        del data["arcs"][0]["tables"][name]
    return change


ENERGY_FILE    = f"can't read build/char/{TYPICAL}/{FLOP}/energy.json"
FIRST_EVENT    = "no energy measured for CLK from {'CLK': 0, 'D': 0, 'Q': 0}"
FIRST_MISSHAPE = "internal_power of CLK (!D&!Q): rise_power is missing, misshapen or not all finite numbers"


@pytest.mark.parametrize("damage, message", [
    (without_energy_file,                             ENERGY_FILE),
    (with_garbled_energy_file,                        ENERGY_FILE),
    (edit_json("energy", drop_first_event),           FIRST_EVENT),
    (edit_json("energy", drop_events),                "can't assign the energies"),
    (edit_json("energy", with_nan_energy),            FIRST_MISSHAPE),
    (edit_json("energy", with_short_energy),          FIRST_MISSHAPE),
    (edit_json("delay", drop_table("rise_energy")),   "arc CLK to Q has no rise_energy table"),
    (edit_json("delay", drop_table("fall_energy")),   "arc CLK to Q has no fall_energy table"),
])
def test_liberty_refuses_missing_or_garbled_energies(own_folder, capsys, damage, message):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}})
    damage(own_folder / "build" / "char" / TYPICAL / FLOP)
    assert liberty(TYPICAL) == 2
    assert message in capsys.readouterr().err
    assert not (own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib").exists()


@pytest.mark.parametrize("failing", [FLOP, CLEAR])
def test_liberty_with_a_failed_cell_writes_the_rest_and_fails(own_folder, capsys, failing):
    summaries = {FLOP: {"cmax_pf": 0.25}, CLEAR: {"cmax_pf": 0.2}}
    summaries[failing] = {"failed": "MeasurementError: C_max bracket lost"}
    write_results(own_folder, TYPICAL, summaries)
    assert liberty(TYPICAL, cells_text="dfxtp_4,dfrtp_1") == 1
    kept = ({FLOP, CLEAR} - {failing}).pop()
    assert library_cells(own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib") == [kept]
    assert f"FAILED {failing} at {TYPICAL}: no complete results (MeasurementError" in capsys.readouterr().err


def test_liberty_with_a_cell_never_characterised(own_folder, capsys):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}})
    assert liberty(TYPICAL, cells_text="dfxtp_4,dfrtp_1") == 1
    assert library_cells(own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib") == [FLOP]
    assert f"FAILED {CLEAR} at {TYPICAL}: no complete results (not characterised)" in capsys.readouterr().err


def test_liberty_leaves_out_listed_exclusions(own_folder, capsys):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}})
    assert liberty(TYPICAL, cells_text="dfxtp_4,edfxtp_1") == 0
    assert f"left out: {ENABLE}" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Characterisation with a failed cell
# ------------------------------------------------------------------------------

def finished_cell(ctx, netlist_kind):
    return {"arcs": [arc_result(cmax=0.3 if ctx.corner.name == TYPICAL else 0.2)]}


def raising(error):
    def fail(ctx, netlist_kind):
        raise error
    return fail


@pytest.fixture
def characterise(monkeypatch, own_folder):
    """fortick characterise at both corners, with the cell run of one corner replaced.

    The other corner's run finishes at once. A failing corner whose outcome is None keeps the real
    context, which finds no extracted netlist in the test's folder.
    """
    real_context = cli.Context

    def run(failing, outcome, cells_text="dfxtp_4", options=()):
        def context(kit, requested, conventions, cell, *rest, **settings):
            run.settings[(requested.name, cell.name)] = settings
            if requested.name == failing and outcome is None:
                return real_context(kit, requested, conventions, cell, *rest, **settings)
            tally = {"ran": 3, "reused": 0, "cpu_s": 1.5, "items": {}}
            return SimpleNamespace(corner=requested, cell=cell, tally=tally, **settings)

        def cell_run(ctx, netlist_kind):
            if ctx.corner.name == failing:
                return outcome(ctx, netlist_kind)
            return finished_cell(ctx, netlist_kind)

        monkeypatch.setattr(cli, "Context", context)
        monkeypatch.setattr(characterise_run, "characterise_cell", cell_run)
        status = cli.main(["characterise", "--corner", TYPICAL, "--corner", RELEASE, "--cells", cells_text,
                           "-j", "1", *options])
        reports = {}
        for corner in (TYPICAL, RELEASE):
            path = own_folder / "build" / "char" / corner / "report.json"
            reports[corner] = json.loads(path.read_text()) if path.is_file() else None
        return status, reports
    run.settings = {}
    return run


@pytest.mark.parametrize("outcome, kind", [
    (raising(StimulusError("vclk: PWL time points do not strictly increase")),  "StimulusError"),
    (raising(KeyError("after_rise_0")),                                         "KeyError"),
    (raising(JobError("deck.sp: measure rise_delay_0 failed")),                 "JobError"),
    (None,                                                                      "KitError"),
])
@pytest.mark.parametrize("failing", [TYPICAL, RELEASE])
def test_failed_cell_fails_the_command_after_the_others(characterise, capsys, failing, outcome, kind):
    status, reports = characterise(failing, outcome)
    assert status == 1
    other = RELEASE if failing == TYPICAL else TYPICAL
    assert reports[other]["cells"][FLOP]["cmax_pf"] == (0.3 if other == TYPICAL else 0.2)
    assert reports[failing]["cells"][FLOP]["failed"].startswith(kind)
    assert f"FAILED {FLOP} at {failing}: {kind}" in capsys.readouterr().err


def test_missing_netlist_is_named(characterise, capsys):
    status, reports = characterise(TYPICAL, None)
    assert status == 1
    assert f"build/extracted/{FLOP}.spice" in reports[TYPICAL]["cells"][FLOP]["failed"]


def test_listed_exclusion_alone_leaves_the_command_passing(characterise, capsys):
    status, reports = characterise(None, None, cells_text="dfxtp_4,edfxtp_1")
    assert status == 0
    for corner in (TYPICAL, RELEASE):
        assert list(reports[corner]["cells"]) == [FLOP]
        assert "failed" not in reports[corner]["cells"][FLOP]
        assert ENABLE in reports[corner]["left_out"]
    assert f"left out: {ENABLE}" in capsys.readouterr().out


@pytest.mark.parametrize("options, spent_centres", [((), True), (("--skip-spent-centres",), False)],
                         ids=["default", "skipping"])
def test_skip_spent_centres_reaches_the_context(characterise, options, spent_centres):
    status, _ = characterise(None, None, cells_text="dfxtp_4,dfrtp_1", options=options)
    assert status == 0
    assert sorted(characterise.settings) == sorted((corner, cell) for corner in (TYPICAL, RELEASE)
                                                   for cell in (FLOP, CLEAR))
    unseeded = {"spent_centres": spent_centres, "seed_tables": None, "seed_left_out": None, "seed_grid": False}
    assert list(characterise.settings.values()) == [unseeded] * 4


# A seed library of tt_105C_1v62 whose setup table lies off the search grid
SEED_RELATED     = [0.02, 0.37, 1.2]
SEED_CONSTRAINED = [0.05, 0.9]
SEED_SETUP       = [[0.071, 0.182], [-0.002, 0.097], [-0.006, 0.087]]
SEED_LIBRARY = f"""/*
 * Left out: {FLOP} hold_rising of D at {RELEASE}, worst centre 1.20 times the bound.
 */
library ("fortick_sky130_fd_sc_hd__{RELEASE}") {{
    time_unit : "1ns";
    nom_voltage : 1.62;
    nom_temperature : 105.0;

    cell ("{FLOP}") {{
        pin ("D") {{
            timing () {{
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_2_1") {{
                    index_1 ("0.02, 0.37, 1.2");
                    index_2 ("0.05, 0.9");
                    values ("0.071, 0.182", "-0.002, 0.097", "-0.006, 0.087");
                }}
            }}
        }}
    }}
}}
"""


@pytest.mark.parametrize("grid", [True, False], ids=["seed grid", "search grid"])
def test_seed_library_reaches_the_context(characterise, own_folder, capsys, grid):
    seed = own_folder / "seed.lib"
    seed.write_text(SEED_LIBRARY)
    options = ("--seed-library", "seed.lib", "--seed-grid") if grid else ("--seed-library", "seed.lib")
    status, reports = characterise(None, None, options=options)
    assert status == 0
    assert f"seed library for {RELEASE}: seed.lib" in capsys.readouterr().out

    seeded = characterise.settings[(RELEASE, FLOP)]
    assert seeded["seed_tables"] == {("D", "setup_rising", "rise_constraint"):
                                     (SEED_RELATED, SEED_CONSTRAINED, SEED_SETUP)}
    assert seeded["seed_grid"] is grid
    assert seeded["seed_left_out"] == {("hold_rising", "D")}
    assert characterise.settings[(TYPICAL, FLOP)]["seed_tables"] is None
    assert characterise.settings[(TYPICAL, FLOP)]["seed_left_out"] is None

    assert (reports[RELEASE]["seed_library"], reports[RELEASE]["seed_grid"]) == ("seed.lib", grid)
    assert (reports[TYPICAL]["seed_library"], reports[TYPICAL]["seed_grid"]) == (None, False)


def test_results_record_the_method_digest(characterise):
    _, reports = characterise(None, None)
    assert reports[TYPICAL]["method_digest"] == reports[RELEASE]["method_digest"] == digest.method_digest()


def test_results_record_the_command_and_commit(characterise):
    _, reports = characterise(None, None)
    assert reports[RELEASE]["source"] == digest.source_commit()
    assert reports[RELEASE]["command_line"].startswith("fortick characterise --corner")


def test_liberty_names_the_run_and_commit(own_folder):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}})
    assert liberty(TYPICAL) == 0
    head = (own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib").read_text().split(" */")[0]
    assert f" * Results of: fortick characterise --corner {TYPICAL} at commit 0123456789ab.\n" in head


def test_liberty_without_a_recorded_commit_fails(own_folder, capsys):
    write_results(own_folder, TYPICAL, {FLOP: {"cmax_pf": 0.25}}, source=None)
    assert liberty(TYPICAL) == 2
    assert "no command or commit recorded" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Constraint arcs
# ------------------------------------------------------------------------------

def timing_types(path, pin):
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    group = [item for item in cell.get_groups("pin") if unquote(item.args[0]) == pin][0]
    return [unquote(timing["timing_type"]) for timing in group.get_groups("timing")]


def test_liberty_writes_the_constraint_arcs(own_folder):
    write_results(own_folder, TYPICAL, {FLOP: {}})
    assert liberty(TYPICAL) == 0
    path = own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib"
    assert timing_types(path, "D") == ["setup_rising", "hold_rising"]
    assert timing_types(path, "CLK") == ["min_pulse_width"]
    assert "Left out" not in path.read_text()


def test_listed_arc_is_left_out_and_named(own_folder, capsys):
    write_results(own_folder, TYPICAL, {FLOP: {}})
    row = "arc:dfxtp_4/tt_025C_1v80/setup_rising/D  constraints bench 1.11 of the allowance\n"
    assert liberty(TYPICAL, listed=row) == 0
    path = own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib"
    assert timing_types(path, "D") == ["hold_rising"]
    assert liberty_module.read_left_out(path.read_text()) == [(FLOP, "setup_rising", "D", TYPICAL)]
    assert "left out: sky130_fd_sc_hd__dfxtp_4 setup_rising of D at tt_025C_1v80" in capsys.readouterr().out


def test_arc_listed_at_another_corner_is_written(own_folder):
    write_results(own_folder, TYPICAL, {FLOP: {}})
    assert liberty(TYPICAL, listed="arc:dfxtp_4/tt_105C_1v62/setup_rising/D  missed there\n") == 0
    assert timing_types(own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib", "D") == ["setup_rising", "hold_rising"]


def test_failed_search_is_left_out(own_folder):
    write_results(own_folder, TYPICAL, {FLOP: {}})
    path = own_folder / "build" / "char" / TYPICAL / FLOP / "constraints.json"
    data = json.loads(path.read_text())
    data["arcs"][1]["failed"] = ["hold_fall_toggle at 1.5 and 0.01 ns: not closed after 24 trials"]
    path.write_text(json.dumps(data))
    assert liberty(TYPICAL) == 0
    library = own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib"
    assert timing_types(library, "D") == ["setup_rising"]
    assert "1 searches failed, first hold_fall_toggle" in library.read_text()


def test_garbled_arc_row_fails(own_folder, capsys):
    write_results(own_folder, TYPICAL, {FLOP: {}})
    assert liberty(TYPICAL, listed="arc:dfxtp_4/setup_rising  half a key\n") == 2
    assert "not arc:CELL/CORNER/TIMING_TYPE/PIN" in capsys.readouterr().err


def test_missing_constraint_results_fail(own_folder, capsys):
    write_results(own_folder, TYPICAL, {FLOP: {}})
    (own_folder / "build" / "char" / TYPICAL / FLOP / "constraints.json").unlink()
    assert liberty(TYPICAL) == 2
    assert "constraints.json" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# The clear flop
# ------------------------------------------------------------------------------

def cell_pins(path):
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    return cell, {unquote(pin.args[0]): pin for pin in cell.get_groups("pin")}


def test_liberty_writes_the_clear_flop(own_folder):
    write_results(own_folder, TYPICAL, {CLEAR: {"cmax_pf": 0.25}})
    assert liberty(TYPICAL, cells_text="dfrtp_1") == 0
    path = own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib"
    cell, pins = cell_pins(path)
    assert len(cell.get_groups("leakage_power")) == 12

    # the clear only pulls Q low
    timings = {unquote(group["related_pin"]): group for group in pins["Q"].get_groups("timing")}
    assert [table.group_name for table in timings["CLK"].groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                                     "fall_transition"]
    assert [table.group_name for table in timings["RESET_B"].groups] == ["cell_fall", "fall_transition"]
    assert unquote(timings["RESET_B"]["timing_type"]) == "clear"

    # one clear group a when state, each with its own fall energy and no rise
    powers = [group for group in pins["Q"].get_groups("internal_power") if unquote(group["related_pin"]) == "RESET_B"]
    assert [unquote(group["when"]) for group in powers] == list(cells.CLEAR_WHENS)
    for group in powers:
        assert [table.group_name for table in group.groups] == ["fall_power"]
        assert group.get_groups("fall_power")[0].get_array("values").tolist() == CLEAR_ENERGY[unquote(group["when"])]

    # recovery and removal hold the rise alone, the clear's pulse width the fall alone
    tables = {(unquote(group["timing_type"]), unquote(group["related_pin"])):
              [table.group_name for table in group.groups] for group in pins["RESET_B"].get_groups("timing")}
    assert tables == {("recovery_rising", "CLK"): ["rise_constraint"], ("removal_rising", "CLK"): ["rise_constraint"],
                      ("min_pulse_width", "RESET_B"): ["fall_constraint"]}
    assert timing_types(path, "CLK") == ["min_pulse_width"]
    assert timing_types(path, "D") == ["setup_rising", "hold_rising"]


def test_listed_clear_pulse_leaves_the_clock_pulse(own_folder, capsys):
    write_results(own_folder, TYPICAL, {CLEAR: {}})
    row = "arc:dfrtp_1/tt_025C_1v80/min_pulse_width/RESET_B  constraints bench 1.2 of the allowance\n"
    assert liberty(TYPICAL, cells_text="dfrtp_1", listed=row) == 0
    path = own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib"
    assert timing_types(path, "RESET_B") == ["recovery_rising", "removal_rising"]
    assert timing_types(path, "CLK") == ["min_pulse_width"]
    assert liberty_module.read_left_out(path.read_text()) == [(CLEAR, "min_pulse_width", "RESET_B", TYPICAL)]
    assert "left out: sky130_fd_sc_hd__dfrtp_1 min_pulse_width of RESET_B" in capsys.readouterr().out


def drop_constraint(timing_type, kind):
    def change(data):
        arc = next(arc for arc in data["arcs"] if arc["timing_type"] == timing_type and arc["pin"] == "RESET_B")
        del arc[kind]
    return change


def drop_clear_table(name):
    def change(data):
        del data["arcs"][1]["tables"][name]
    return change


@pytest.mark.parametrize("damage, message", [
    (edit_json("constraints", drop_constraint("recovery_rising", "rise_constraint")),
     "has neither rise_constraint nor fall_constraint"),
    (edit_json("constraints", drop_constraint("min_pulse_width", "fall_constraint")),
     "has neither rise_constraint nor fall_constraint"),
    (edit_json("delay", drop_clear_table("fall_energy@!CLK&D")),
     "arc RESET_B to Q has no fall_energy@!CLK&D table"),
], ids=["recovery without a table", "clear pulse without a table", "clear energy of one when"])
def test_clear_flop_missing_a_table_fails(own_folder, capsys, damage, message):
    write_results(own_folder, TYPICAL, {CLEAR: {}})
    damage(own_folder / "build" / "char" / TYPICAL / CLEAR)
    assert liberty(TYPICAL, cells_text="dfrtp_1") == 2
    assert message in capsys.readouterr().err
    assert not (own_folder / "out" / f"sky130_fd_sc_hd__{TYPICAL}.lib").exists()
