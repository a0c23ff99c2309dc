# ------------------------------------------------------------------------------
# test_cli.py   The fortick command: corners and the job plan
# ------------------------------------------------------------------------------

import json
import re

import pytest

from fortick import cells, cli
from fortick.characterise import run as characterise_run

PLAN = ["characterise", "--corner", "tt_025C_1v80", "--cells", "dfxtp_4", "--plan"]


@pytest.fixture(autouse=True)
def own_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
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
    rows = characterise_run.plan(cells.lookup("dfxtp_4"))
    total = sum(jobs for _, jobs, _ in rows)
    most = sum(bound for _, _, bound in rows)
    assert f"1 cells at 1 corners: {total} jobs, at most {most} after refinement" in out
    for item, jobs, bound in rows:
        assert re.search(rf"{re.escape(item)}\s+{jobs}\s+{bound}$", out, re.MULTILINE)
    assert list(own_folder.iterdir()) == []


def test_plan_scales_with_corners(capsys):
    assert cli.main(PLAN + ["--corner", "tt_105C_1v62"]) == 0
    rows = characterise_run.plan(cells.lookup("dfxtp_4"))
    total = sum(jobs for _, jobs, _ in rows)
    assert f"1 cells at 2 corners: {2 * total} jobs" in capsys.readouterr().out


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

def write_report(folder, corner, netlist):
    path = folder / "build" / "char" / corner / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"netlist": netlist, "cells": {}}))


def test_liberty_refuses_plain_netlist_results(own_folder, capsys):
    write_report(own_folder, "tt_025C_1v80", "plain")
    assert cli.main(["liberty", "--corner", "tt_025C_1v80", "--cells", "dfxtp_4"]) == 2
    assert "extracted" in capsys.readouterr().err


def test_liberty_without_results(own_folder, capsys):
    assert cli.main(["liberty", "--corner", "tt_025C_1v80", "--cells", "dfxtp_4"]) == 2
    assert "report.json" in capsys.readouterr().err


def test_liberty_without_any_complete_cell(own_folder, capsys):
    write_report(own_folder, "tt_025C_1v80", "extracted")
    assert cli.main(["liberty", "--corner", "tt_025C_1v80", "--cells", "dfxtp_4"]) == 2
    assert "no cell to write" in capsys.readouterr().err
