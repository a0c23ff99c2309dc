# ------------------------------------------------------------------------------
# test_report.py   Constraint section of the characterisation report
# ------------------------------------------------------------------------------

import pytest

from fortick import report

FLOP   = "sky130_fd_sc_hd__dfxtp_4"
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


def test_centre_misses_after_refinement():
    data = found()
    data["arcs"][0]["remaining_misses"] = 3
    data["arcs"][0]["refinement"] = [
        {"worst_centre": {"share": 4.2, "pair": [1.0, 0.255], "table": ["setup_rising", "fall_constraint"]}},
        {"worst_centre": {"share": 1.7, "pair": [1.25, 0.07125], "table": ["hold_rising", "rise_constraint"]}}]
    data["arcs"].append(dict(data["arcs"][0], timing_type="hold_rising"))
    lines = report.constraint_lines(FLOP, data, None)
    expected = ("After 1 refinement rounds, 3 centres of the tables of D miss by more than half the bound, "
                "the worst by 1.70 times the bound, in hold_rising rise_constraint at 1250 and 71.25 ps.")
    assert lines.count(expected) == 1
