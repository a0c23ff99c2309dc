# ------------------------------------------------------------------------------
# test_report.py   Constraint section of the characterisation report
# ------------------------------------------------------------------------------

import json

import pytest

from fortick import cells, report

FLOP   = "sky130_fd_sc_hd__dfxtp_4"
CLEAR  = "sky130_fd_sc_hd__dfrtp_1"
SLEWS  = [0.01, 0.5, 1.5]
SETUP  = [[0.071, 0.182, 0.253], [-0.002, 0.097, 0.154], [-0.006, 0.087, 0.137]]
KIT    = [[0.060, 0.175, 0.257], [-0.015, 0.089, 0.156], [-0.043, 0.055, 0.117]]


def found(failed=()):
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "failed": list(failed),
           "index_1": SLEWS, "index_2": SLEWS, "rise_constraint": SETUP, "fall_constraint": SETUP}
    return {"resolution_ns": 0.0001, "push_out": 0.1, "excursion_share": 0.1, "load_pf": 0.0005,
            "arcs": [arc], "pairs": {"D": [{"iterations": 9, "window_doublings": 0},
                                           {"iterations": 12, "window_doublings": 1}]}}


# ------------------------------------------------------------------------------
# Kit entries
# ------------------------------------------------------------------------------

def test_kit_value_at_a_shared_grid_point():
    kit = (SLEWS, SLEWS, KIT)
    assert report.kit_value(kit, 0.5, 1.5) == 0.156
    assert report.kit_value(kit, 1.5, 0.01) == -0.043


def test_kit_value_off_its_grid_is_none():
    kit = (SLEWS, SLEWS, KIT)
    assert report.kit_value(kit, 0.255, 0.5) is None
    assert report.kit_value(kit, 0.5, 0.1325) is None
    assert report.kit_value(None, 0.5, 0.5) is None


def test_kit_value_of_a_pulse_table():
    assert report.kit_value((SLEWS, None, [0.19, 0.83, 2.5]), 0.5, None) == 0.83


# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

def test_median_difference_by_hand(monkeypatch):
    # Fortick less the kit over the nine points, in ps, both tables alike
    differences = sorted(1000 * (ours - theirs) for row, kit in zip(SETUP, KIT) for ours, theirs in zip(row, kit))
    assert differences == pytest.approx([-4, -2, 7, 8, 11, 13, 20, 32, 37], abs=1e-9)
    tables = {("D", "setup_rising", kind): (SLEWS, SLEWS, KIT) for kind in ("rise_constraint", "fall_constraint")}
    monkeypatch.setattr(report.kits, "constraint_tables", lambda path, cell: tables)
    lines = report.constraint_lines(FLOP, found(), "kit.lib")
    assert "Over 18 grid points, Fortick less the kit has a median of +11.0 ps" in "\n".join(lines)
    assert "| 10 | 71.0 (60.0) | 182.0 (175.0) | 253.0 (257.0) |" in lines


def test_listed_arc_is_named_as_left_out():
    lines = report.constraint_lines(FLOP, found(), None, {("setup_rising", "D"): "misses the bench at 1.11."})
    assert ("The library of this corner leaves setup_rising of D out, because the pending list names it: "
            "misses the bench at 1.11.") in lines
    assert not any("kit" in line for line in lines[1:])


def test_failed_arc_is_named_with_its_failures():
    lines = report.constraint_lines(FLOP, found(["setup_fall at 1.5 and 0.01 ns: not closed"]), None)
    assert "setup_rising of D is left out: setup_fall at 1.5 and 0.01 ns: not closed." in lines
    assert not any(line.startswith("|") for line in lines)


def test_iterations_over_pairs():
    lines = report.constraint_lines(FLOP, found(), None)
    assert ("The searches took 2 slew pairs, each one reference job and 9 to 12 iterations, 10.5 on "
            "average, with 1 window doublings.") in lines


def centre(share, pair, table, lookup=0.0512, measured=0.0498):
    return {"share": share, "pair": pair, "table": list(table), "lookup": lookup, "measured": measured}


@pytest.mark.parametrize("share, verdict", [
    (0.49, "within half the bound"),
    (0.51, "between half and the whole bound"),
    (1.70, "over the whole bound, so the library leaves it out"),
])
def test_worst_centre_of_each_arc(share, verdict):
    data = found()
    data["arcs"][0]["refinement"] = [{}, {}]
    data["arcs"][0]["worst_centre"] = centre(share, [1.25, 0.07125], ("setup_rising", "fall_constraint"))
    data["arcs"][0]["over_bound"] = share > 1.0
    lines = report.constraint_lines(FLOP, data, None)
    assert (f"The worst centre of setup_rising of D on its final grid of 3 by 3 points, after 1 refinement "
            f"rounds, misses by {share:.2f} of the bound, {verdict}: fall_constraint at 1250 and 71.25 ps, "
            f"lookup 51.20 ps against 49.80 ps searched.") in lines
    assert f"| setup_rising of D | 3 by 3 | 1 | {share:.2f} | fall_constraint | 1250, 71.25 |" in lines


# ------------------------------------------------------------------------------
# The clear flop
# ------------------------------------------------------------------------------

RECOVERY = [[0.212, 0.323, 0.551], [0.262, 0.364, 0.603], [0.401, 0.492, 0.734]]
CLEARS   = [0.312, 0.8333, 2.5]


def rounds(share, pair, table):
    return [{"worst_centre": {"share": 2.4, "pair": [0.01, 0.01], "table": list(table)}},
            {"worst_centre": {"share": share, "pair": pair, "table": list(table)}}]


def clear_found():
    release = {"pin": "RESET_B", "related_pin": "CLK", "failed": [], "index_1": SLEWS, "index_2": SLEWS,
               "remaining_misses": 2}
    arcs = [
        dict(release, timing_type="recovery_rising", rise_constraint=RECOVERY,
             refinement=rounds(1.3, [0.255, 1.0], ("removal_rising", "rise_constraint"))),
        dict(release, timing_type="removal_rising", rise_constraint=RECOVERY,
             refinement=rounds(1.3, [0.255, 1.0], ("removal_rising", "rise_constraint"))),
        {"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width", "failed": [],
         "index_1": SLEWS, "index_2": None, "fall_constraint": CLEARS,
         "floored": {"fall_constraint": [False, True, True]},
         "remaining_misses": 1, "refinement": rounds(0.8, [0.255, 0.255], ("min_pulse_width", "fall_constraint"))},
    ]
    return {"resolution_ns": 0.0001, "push_out": 0.1, "excursion_share": 0.1, "load_pf": 0.0005, "arcs": arcs,
            "pairs": {"RESET_B constraints": [{"iterations": 8, "window_doublings": 0}],
                      "RESET_B pulse width": [{"iterations": 11, "window_doublings": 0}]}}


def test_constraint_arcs_of_one_table():
    lines = report.constraint_lines(CLEAR, clear_found(), None)
    headings = [line for line in lines if line.endswith("_constraint:")]
    assert headings == ["recovery_rising of RESET_B, rise_constraint:", "removal_rising of RESET_B, rise_constraint:",
                        "min_pulse_width of RESET_B, fall_constraint:"]
    assert "| 10 | 212.0 | 323.0 | 551.0 |" in lines
    assert "| 500 | 833.3 |" in lines
    assert "The ramp-time floor applied at 500 ps, 1500 ps." in lines


def test_worst_centres_of_each_arc_of_a_pin():
    found = clear_found()
    shares = {"recovery_rising": 1.3, "removal_rising": 0.4, "min_pulse_width": 0.8}
    for arc in found["arcs"]:
        arc["worst_centre"] = centre(shares[arc["timing_type"]], [0.255, 1.0], (arc["timing_type"], "rise_constraint"))
    lines = report.constraint_lines(CLEAR, found, None)
    worst = [line for line in lines if line.startswith("The worst centre of ")]
    assert [line.split(" on its final grid")[0] for line in worst] == [
        "The worst centre of recovery_rising of RESET_B", "The worst centre of removal_rising of RESET_B",
        "The worst centre of min_pulse_width of RESET_B"]
    assert "misses by 1.30 of the bound" in worst[0] and "misses by 0.40 of the bound" in worst[1]
    assert "final grid of 3 points" in worst[2]


def test_skipped_centres_name_no_misses():
    found = clear_found()
    for arc in found["arcs"]:
        arc["remaining_misses"] = None
        arc["refinement"][-1] = {"misses": None, "worst_centre": None, "centres": "skipped"}
    lines = report.constraint_lines(CLEAR, found, None)
    assert not any(line.startswith("The worst centre") or line.startswith("| recovery") for line in lines)
    assert "The searches took 2 slew pairs, each one reference job and 8 to 11 iterations, 9.5 on average, " \
           "with 0 window doublings." in lines


def test_listed_clear_pulse_is_named_apart_from_the_clock_pulse():
    lines = report.constraint_lines(CLEAR, clear_found(), None,
                                    {("min_pulse_width", "RESET_B"): "misses the bench at 1.2."})
    assert ("The library of this corner leaves min_pulse_width of RESET_B out, because the pending list names "
            "it: misses the bench at 1.2.") in lines
    assert sum("leaves" in line for line in lines) == 1


# ------------------------------------------------------------------------------
# A corner with the clear flop
# ------------------------------------------------------------------------------

LOADS        = [0.0005, 0.21]
DELAY_SLEWS  = [0.01, 1.5]
ENERGY_SLEWS = [0.01, 0.1224745, 1.5]

# Energy of the clear in each of its when states, each unlike the others
CLEAR_ENERGY = {"CLK":     [[0.011, 0.012], [0.013, 0.014]],
                "!CLK&D":  [[0.022, 0.024], [0.026, 0.028]],
                "!CLK&!D": [[0.003, 0.004], [0.005, 0.006]]}


def delay_arc(related, timing_type, tables, cmax, **extra):
    worst = {"share": 0.42, "quantity": next(iter(tables)), "slew": 0.1224745, "load": 0.0102}
    return {"related_pin": related, "output": "Q", "timing_type": timing_type, "index_1": DELAY_SLEWS,
            "index_2": LOADS, "tables": tables, "cmax_pf": cmax, "cmax_slowest_slew_ns": 1.4962,
            "cmax_column_slew_ns": 1.4977,
            "refinement": [{"worst_centre": worst}], "remaining_misses": 0, "points": 49,
            "points_with_window_doublings": 2, "points_with_step_reruns": 1, **extra}


def write_build(root):
    """Results of dfrtp_1 at tt_105C_1v62, as characterise writes them."""
    cell = cells.lookup(CLEAR)
    folder = root / "build" / "char" / "tt_105C_1v62"
    (folder / CLEAR).mkdir(parents=True)
    clocked = {name: [[0.3, 0.5], [0.4, 0.6]] for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew")}
    clocked.update(rise_energy=[[0.031, 0.034], [0.033, 0.036]], fall_energy=[[0.021, 0.023], [0.022, 0.025]])
    clear = {"fall_delay": [[0.2, 0.4], [0.3, 0.5]], "fall_slew": [[0.05, 0.3], [0.06, 0.31]]}
    clear.update({f"fall_energy@{when}": values for when, values in CLEAR_ENERGY.items()})
    arcs = [delay_arc("CLK", "rising_edge", clocked, 0.25, side_states=[{"RESET_B": 1}]),
            delay_arc("RESET_B", "clear", clear, 0.25, side_states=list(cells.CLEAR_SIDES),
                      power_whens=list(cells.CLEAR_WHENS))]
    held = [item for item in cells.energy_events(cell) if not item.toggled]
    events = {"slews": ENERGY_SLEWS, "load_pf": 0.05,
              "events": [{"pin": item.pin, "edge": item.edge, "state": item.state,
                          "energy_pj": [0.001 * (position + 1)] * len(ENERGY_SLEWS)}
                         for position, item in enumerate(held)],
              "histories": [{"pin": item.pin, "edge": item.edge, "state": item.state,
                             "D held": [0.001 * (position + 1) + 0.0004] * len(ENERGY_SLEWS),
                             "D toggled": [0.001 * (position + 1) + 0.0021] * len(ENERGY_SLEWS)}
                            for position, item in enumerate(held) if item.pin == "CLK" and item.edge == "rise"]
                           + [{"pin": item.pin, "edge": item.edge, "state": item.state,
                               "D held": [0.001 * (position + 1) - 0.0008] * len(ENERGY_SLEWS),
                               "D toggled": [0.001 * (position + 1) - 0.0003] * len(ENERGY_SLEWS)}
                              for position, item in enumerate(held) if item.pin == "CLK" and item.edge == "fall"]}
    states = [{"power_nw": 0.01 * (position + 1)} for position in range(len(cell.leakage_states()))]
    items = {"grid": 49, "clear-grid": 196, "RESET_B constraints": 110, "RESET_B pulse width": 60}
    summary = {"jobs_run": 415, "job_cpu_s": 900.0, "jobs_by_item": items,
               "job_cpu_s_by_item": {item: 2.0 * jobs for item, jobs in items.items()}}
    files = {
        "delay": {"arcs": arcs},
        "capacitance": {"pins": {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0019} for pin in cell.inputs}},
        "leakage": {"states": states, "cell_leakage_power_nw": 0.065},
        "energy": events,
        "constraints": clear_found(),
    }
    for name, data in files.items():
        (folder / CLEAR / f"{name}.json").write_text(json.dumps(data))
    (folder / "report.json").write_text(json.dumps({
        "lookup": "tt_105C_1v62 absent", "conventions": "sky130_fd_sc_hd__tt_100C_1v80.lib", "present": False,
        "command": {"wall_s": 100.0, "cpu_s": 900.0, "jobs_run": 415, "jobs_reused": 0, "workers": 2},
        "command_line": "fortick characterise --corner tt_105C_1v62 --cells dfrtp_1",
        "source": {"commit": "0123456789ab", "method_changes": False},
        "cells": {CLEAR: summary}}))
    (root / "signoff").mkdir()
    (root / "signoff" / "pending").write_text("plan:sdf  no SDF writer yet\n")


@pytest.fixture
def clear_report(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_build(tmp_path)
    report.write(tmp_path / "build", ["tt_105C_1v62"], tmp_path / "report.md", "fortick report")
    return (tmp_path / "report.md").read_text().splitlines()


def test_report_of_the_clear_flop(clear_report):
    lines = clear_report
    assert f"The CLK to Q and RESET_B to Q arcs of {CLEAR} and its other figures are summarised in the table below." \
        in lines
    assert "| RESET_B to Q, grid, slews by loads, side states | 2 by 2, 4 |" in lines
    assert "| CLK to Q, grid, slews by loads, side states | 2 by 2, 1 |" in lines
    assert "| clear grid jobs, job CPU | 196, 392.0 s |" in lines
    assert "| recovery and removal search jobs, job CPU | 110, 220.0 s |" in lines
    assert "| RESET_B pulse width search jobs, job CPU | 60, 120.0 s |" in lines
    assert "| leakage over 12 states | 10.0 to 120.0 pW, mean 65.0 pW |" in lines
    assert ("| CLK to Q, slowest slew at C_max, largest input slew and largest over the input slews | "
            "1496.2 ps, 1497.7 ps |") in lines


def test_report_names_the_run_and_commit(clear_report):
    assert any(line.startswith("Every figure of this section comes from the results of `fortick characterise "
                               "--corner tt_105C_1v62 --cells dfrtp_1` at commit 0123456789ab. ")
               for line in clear_report)


def test_report_without_a_recorded_commit_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_build(tmp_path)
    path = tmp_path / "build" / "char" / "tt_105C_1v62" / "report.json"
    record = json.loads(path.read_text())
    del record["source"]
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match="no command or commit recorded"):
        report.write(tmp_path / "build", ["tt_105C_1v62"], tmp_path / "report.md", "fortick report")


def test_report_of_the_clear_energy(clear_report):
    rows = [line for line in clear_report if line.startswith("| Q | RESET_B")]
    assert rows == [f"| Q | RESET_B, when {when}, {where} | - | {values[row][row] * 1000:.2f} |"
                    for when, values in CLEAR_ENERGY.items()
                    for row, where in ((0, "smallest slew and load"), (-1, "largest slew and load"))]
    assert "| Q | CLK, smallest slew and load | 31.00 | 21.00 |" in clear_report

    # a low RESET_B holds Q low, so its groups are the four levels of CLK and D with Q low
    whens = [line.split(" | ")[1] for line in clear_report if line.startswith("| RESET_B | ")]
    assert whens == ["!CLK&!D&!Q", "!CLK&D&!Q", "CLK&!D&!Q", "CLK&D&!Q"]


def test_report_of_the_clock_edges_after_each_history(clear_report):
    rows = [line for line in clear_report if line.startswith("| CLK rise | ") or line.startswith("| CLK fall | ")]
    assert len(rows) == 10
    held = [item for item in cells.energy_events(cells.lookup(CLEAR)) if not item.toggled]

    # a rise lies 0.4 and 2.1 fJ above the walk after the two histories, a fall 0.8 and 0.3 below
    position = next(number for number, item in enumerate(held)
                    if (item.pin, item.edge, item.state) == ("CLK", "rise", {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}))
    walk = 1.0 * (position + 1)
    assert (f"| CLK rise | D&RESET_B&Q | {walk:.2f} | {walk + 0.4:.2f} | {walk + 2.1:.2f} | {walk + 1.05:.2f} |"
            in rows)
    position = next(number for number, item in enumerate(held)
                    if (item.pin, item.edge, item.state) == ("CLK", "fall", {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0}))
    walk = 1.0 * (position + 1)
    assert f"| CLK fall | !D&!RESET_B | {walk:.2f} | {walk - 0.8:.2f} | {walk - 0.3:.2f} | {walk - 0.4:.2f} |" in rows

    # the CLK group of the input table holds the same middle
    group = next(line for line in clear_report if line.startswith("| CLK | !D&!RESET_B | "))
    assert group.split(" | ")[3] == f"{walk - 0.4:.2f} |"


def test_report_without_the_histories_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_build(tmp_path)
    path = tmp_path / "build" / "char" / "tt_105C_1v62" / CLEAR / "energy.json"
    events = json.loads(path.read_text())
    del events["histories"]
    path.write_text(json.dumps(events))
    with pytest.raises(report.ReportError, match="after each history of D"):
        report.write(tmp_path / "build", ["tt_105C_1v62"], tmp_path / "report.md", "fortick report")
