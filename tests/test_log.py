# ------------------------------------------------------------------------------
# test_log.py   ngspice log reading, job faults and the result cache
# ------------------------------------------------------------------------------

import json
import math

import pytest

from fortick import jobs, spice
from fortick.characterise.context import NS
from fortick.jobs import JobError
from fortick.spice import Deck, DeckError, Stimulus, measure_delay, measure_find, read_log

WHERE = "runs/tt_025C_1v80/delay-side0/deck.sp"

GOOD_LOG = """\
Note: Compatibility modes selected: hs a

Circuit: * fortick delay and slew

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

  Measurements for Transient Analysis

rise_delay_0        =  3.123400e-10 targ=  5.312340e-09 trig=  5.000000e-09
fall_delay_0        =  2.987600e-10 targ=  9.298760e-09 trig=  9.000000e-09

Total analysis time (seconds) = 0.0164815
"""

FAILED_FALL = """\
Error: measure  fall_delay_0  trig(TARG) : out of interval
 .meas tran fall_delay_0 trig v(clk) val=0.9 td=8.5e-09 rise=1 targ v(out0) val=0.9 td=8.5e-09 fall=1 failed!
"""


def deck(may_fail=()):
    return Deck("delay", "* deck\n", ["rise_delay_0", "fall_delay_0"], list(may_fail))


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name)) + "\n"


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_good_log():
    values = read_log(GOOD_LOG, deck(), WHERE)
    assert values == {"rise_delay_0": pytest.approx(3.1234e-10, rel=1e-6, abs=0), "fall_delay_0": pytest.approx(2.9876e-10, rel=1e-6, abs=0)}


def test_source_warning_fails():
    log = GOOD_LOG + "Warning : voltage source v1 has non-increasing PWL time points.\n"
    with pytest.raises(DeckError, match="source warning") as caught:
        read_log(log, deck(), WHERE)
    assert str(caught.value).startswith(WHERE)


def test_other_warning_fails():
    with pytest.raises(DeckError, match="warning"):
        read_log(GOOD_LOG + "Warning: singular matrix: check node out0\n", deck(), WHERE)


def test_failed_measure_fails():
    log = without(GOOD_LOG, "fall_delay_0") + FAILED_FALL
    with pytest.raises(DeckError, match="measure fall_delay_0 failed") as caught:
        read_log(log, deck(), WHERE)
    assert WHERE in str(caught.value)


def test_failed_measure_allowed_to_fail():
    log = without(GOOD_LOG, "fall_delay_0") + FAILED_FALL
    values = read_log(log, deck(may_fail=["fall_delay_0"]), WHERE)
    assert values == {"rise_delay_0": pytest.approx(3.1234e-10, rel=1e-6, abs=0)}


def test_allowed_failure_excuses_no_other():
    log = without(without(GOOD_LOG, "fall_delay_0"), "rise_delay_0") + FAILED_FALL
    with pytest.raises(DeckError, match="rise_delay_0 missing"):
        read_log(log, deck(may_fail=["fall_delay_0"]), WHERE)


def test_missing_measure_fails_even_if_allowed_to_fail():
    log = without(GOOD_LOG, "fall_delay_0")
    for allowed in ((), ("fall_delay_0",)):
        with pytest.raises(DeckError, match="fall_delay_0 missing from the log"):
            read_log(log, deck(may_fail=allowed), WHERE)


def test_truncated_log_fails():
    cut = GOOD_LOG[:GOOD_LOG.index("fall_delay_0")]
    with pytest.raises(DeckError, match="fall_delay_0 missing"):
        read_log(cut, deck(), WHERE)


def test_empty_log_fails():
    with pytest.raises(DeckError, match="rise_delay_0 missing"):
        read_log("", deck(), WHERE)


@pytest.mark.parametrize("value", ["2.98.76e-10", "2.9876e-10e", "nan", "-", "2.9876e-10x"])
def test_garbled_value_fails(value):
    log = GOOD_LOG.replace("2.987600e-10", value)
    with pytest.raises(DeckError, match="fall_delay_0"):
        read_log(log, deck(), WHERE)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 5.3e-09, timestep = 1.25e-22: trouble with node \"out0\"",
    "run simulation(s) aborted",
    "Error: no such vector v(out9)",
])
def test_simulator_faults_fail(line):
    with pytest.raises(DeckError, match="error"):
        read_log(GOOD_LOG + line + "\n", deck(), WHERE)


def test_more_than_five_problems_counted():
    log = "\n".join(f"Warning: note {index}" for index in range(7))
    with pytest.raises(DeckError, match="and 4 more"):
        read_log(log, deck(), WHERE)


# ------------------------------------------------------------------------------
# Deck filling
# ------------------------------------------------------------------------------

TEMPLATE_VALUES = dict(models="sky130.lib.spice", process="tt", netlist="cells.spice", temp="25", vdd="1.8",
                       body="", step="1e-12", stop="1e-08", max_step="1e-12", min_break="1e-15")

MEASURES = [measure_find("Level_Q", "v(q)", 5e-9), measure_find("level_qn", "v(qn)", 5e-9)]


def test_fill_lists_measures():
    filled = spice.fill("delay", title="levels", measures=MEASURES, may_fail=["LEVEL_Q"], **TEMPLATE_VALUES)
    assert filled.measures == ["level_q", "level_qn"]
    assert filled.may_fail == ["level_q"]
    assert ".meas tran Level_Q find v(q) at=5e-09" in filled.text


def test_fill_refuses_unknown_may_fail():
    with pytest.raises(DeckError, match="level_d"):
        spice.fill("delay", title="levels", measures=MEASURES, may_fail=["level_q", "level_d"],
                   **TEMPLATE_VALUES)


# ------------------------------------------------------------------------------
# Real jobs
# ------------------------------------------------------------------------------

def ramp_line(name, mid, ramp_time):
    stimulus = Stimulus(name, name, 1.8, 0)
    stimulus.ramp(mid, 1, ramp_time)
    return stimulus.line()


def rc_copies(*capacitors):
    lines = [ramp_line("in", 1 * NS, 0.01 * NS)]
    measures = []
    for copy, capacitor in enumerate(capacitors):
        lines += [f"r{copy} in out{copy} 1k", f"c{copy} out{copy} 0 {capacitor}"]
        measures.append(measure_delay(f"delay_{copy}", "in", "rise", f"out{copy}", "rise", 0, 0.9, 0.9))
    return lines, measures


def test_pwl_back_in_time_fails_the_job(tiny_job):
    lines = ["v1 a 0 PWL(0 0 1n 1.8 0.5n 0 2n 1.8)", "r1 a b 1k", "c1 b 0 1p"]
    job = tiny_job("back_in_time", lines, [measure_find("level_b", "v(b)", 2.5e-9)])
    with pytest.raises(JobError, match="non-increasing PWL") as caught:
        jobs.run_job(job)
    assert str(job.run_folder / "deck.sp") in str(caught.value)
    assert not (job.run_folder / "result.json").exists()
    assert (job.run_folder / "run.log").is_file()
    assert jobs.cached(job) is None


def test_unfinished_copy_allowed_to_fail(tiny_job):
    lines, measures = rc_copies("1p", "100p")
    job = tiny_job("slow_copy", lines, measures, may_fail=["delay_1"])
    values = jobs.run_job(job)["values"]
    assert set(values) == {"delay_0"}
    assert values["delay_0"] == pytest.approx(1e-9 * math.log(2), rel=0.01, abs=0)


def test_unfinished_copy_not_allowed_to_fail(tiny_job):
    lines, measures = rc_copies("1p", "100p")
    job = tiny_job("slow_copy", lines, measures)
    with pytest.raises(JobError, match="measure delay_1 failed"):
        jobs.run_job(job)
    assert not (job.run_folder / "result.json").exists()


def test_netlist_included_from_run_folder(tmp_path):
    netlist = tmp_path / "cells" / "rc_section.spice"
    netlist.parent.mkdir()
    netlist.write_text(".subckt rc_section in out\nr1 in out 1k\nc1 out 0 1p\n.ends\n")
    runs = tmp_path / "runs"
    include = jobs.run_folder_depth_path(runs, netlist)
    assert include == "../../cells/rc_section.spice"

    measures = [measure_delay("delay_0", "in", "rise", "out", "rise", 0, 0.9, 0.9)]
    text = "\n".join(["* included section", f'.include "{include}"', ramp_line("in", 1 * NS, 0.01 * NS),
                      "x0 in out rc_section", ".tran 1p 10n 0 10p", *measures, ".end", ""])
    job = jobs.Job("included", Deck("included", text, ["delay_0"]), netlist, "", runs)
    assert jobs.run_job(job)["values"]["delay_0"] == pytest.approx(1e-9 * math.log(2), rel=0.01, abs=0)


def test_missing_ngspice(tiny_job):
    lines, measures = rc_copies("1p")
    with pytest.raises(JobError, match="ngspice not found"):
        jobs.run_job(tiny_job("no_simulator", lines, measures), ngspice="ngspice-nowhere")


# ------------------------------------------------------------------------------
# Result cache
# ------------------------------------------------------------------------------

def test_second_run_reuses_result(tiny_job, monkeypatch):
    lines, measures = rc_copies("1p")
    job = tiny_job("cached", lines, measures)
    first = jobs.run_job(job)
    log_time = (job.run_folder / "run.log").stat().st_mtime_ns

    def refuse(*arguments, **options):
        raise AssertionError("ngspice started for a cached job")
    monkeypatch.setattr(jobs.subprocess, "Popen", refuse)

    assert jobs.cached(job) is not None
    assert jobs.run_job(job) == first
    assert (job.run_folder / "run.log").stat().st_mtime_ns == log_time


def test_changed_netlist_changes_key(tiny_job):
    lines, measures = rc_copies("1p")
    job = tiny_job("netlist_key", lines, measures)
    jobs.run_job(job)
    key, folder = job.key, job.run_folder

    job.netlist.write_text("* no subcircuits in the tiny decks, edited\n")
    assert job.key != key
    assert job.run_folder != folder
    assert jobs.cached(job) is None


def test_changed_runner_misses_cache(tiny_job, monkeypatch):
    lines, measures = rc_copies("1p")
    job = tiny_job("runner_key", lines, measures)
    jobs.run_job(job)
    key = job.key
    assert jobs.cached(job) is not None

    monkeypatch.setattr(jobs, "runner_digest", lambda: "0" * 64)
    assert job.key != key
    assert jobs.cached(job) is None


def test_changed_ngspice_version_misses_cache(tiny_job, monkeypatch):
    lines, measures = rc_copies("1p")
    job = tiny_job("version_key", lines, measures)
    jobs.run_job(job)
    key = job.key

    monkeypatch.setattr(jobs, "ngspice_version", lambda: "ngspice-44")
    assert job.key != key
    assert jobs.cached(job) is None


def test_runner_digest_reads_runner_and_log_reader():
    assert jobs.RUNNER_FILES == ("jobs.py", "spice.py")
    jobs.runner_digest.cache_clear()
    first = jobs.runner_digest()
    assert len(first) == 64 and first == jobs.runner_digest()


def test_ngspice_version_is_the_release():
    assert jobs.ngspice_version() == "ngspice-45"


def test_ngspice_without_version_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'no banner here'\n")
    fake.chmod(0o755)
    with pytest.raises(JobError, match="gave no version"):
        jobs.ngspice_version(str(fake))
    with pytest.raises(JobError, match="ngspice not found"):
        jobs.ngspice_version(str(tmp_path / "absent"))


def test_changed_model_section_changes_key(tiny_job):
    lines, measures = rc_copies("1p")
    job = tiny_job("model_key", lines, measures)
    edited = jobs.Job(job.name, job.deck, job.netlist, ".lib tt\n.endl tt\n", job.folder)
    assert edited.key != job.key


def test_garbled_result_not_reused(tiny_job):
    lines, measures = rc_copies("1p")
    job = tiny_job("garbled_result", lines, measures)
    jobs.run_job(job)
    result = job.run_folder / "result.json"

    result.write_text('{"key": "' + job.key)
    assert jobs.cached(job) is None

    result.write_text(json.dumps({"key": "0" * 64, "values": {}}))
    assert jobs.cached(job) is None

    assert jobs.run_job(job)["values"]["delay_0"] == pytest.approx(1e-9 * math.log(2), rel=0.01, abs=0)


# ------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------

def test_result_records_own_cpu_and_doublings(tiny_job):
    lines, measures = rc_copies("1p")
    job = tiny_job("recorded", lines, measures)
    job.attempt = 2
    data = jobs.run_job(job)
    assert data["window_doublings"] == 2
    assert data["stop_extensions"] == 0
    assert 0 < data["cpu_s"] <= data["wall_s"] + 0.05


def test_cpu_is_the_child_own_time(tmp_path):
    """A child that burns CPU reports it; one that sleeps reports next to none."""
    burner = tmp_path / "burn.sh"
    burner.write_text("#!/bin/sh\nif [ \"$2\" = burn.sp ]; then i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; "
                      "else sleep 0.5; fi\n")
    burner.chmod(0o755)
    for name, busy in (("burn.sp", True), ("sleep.sp", False)):
        deck_path = tmp_path / name
        deck_path.write_text("* deck\n")
        finished = jobs.run_ngspice(str(burner), tmp_path, deck_path)
        assert finished.returncode == 0
        if busy:
            assert finished.cpu_seconds > 0.1
        else:
            assert finished.cpu_seconds < 0.05


def test_tally_by_item():
    tally = jobs.new_tally()
    jobs.add_to_tally(tally, {"cpu_s": 2.0}, False, "grid")
    jobs.add_to_tally(tally, {"cpu_s": 3.0}, True, "grid")
    jobs.add_to_tally(tally, {"cpu_s": 0.5}, False, "cmax")
    jobs.add_to_tally(tally, {"cpu_s": 1.0}, False)
    assert tally["ran"] == 3 and tally["reused"] == 1
    assert tally["cpu_s"] == pytest.approx(3.5)
    assert tally["items"] == {"grid": {"ran": 1, "reused": 1, "cpu_s": 2.0},
                              "cmax": {"ran": 1, "reused": 0, "cpu_s": 0.5}}


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

def test_pool_refuses_shared_names(tiny_job):
    lines, measures = rc_copies("1p")
    job = tiny_job("twin", lines, measures)
    with pytest.raises(JobError, match="share a name"):
        jobs.Pool(workers=2, progress=False).run([job, job])


def test_pool_reports_failed_jobs(tiny_job):
    lines, measures = rc_copies("1p")
    good = tiny_job("good", lines, measures)
    bad = tiny_job("bad", ["v1 a 0 PWL(0 0 1n 1.8 1n 0)", "r1 a 0 1k"], [measure_find("level_a", "v(a)", 2e-9)])
    pool = jobs.Pool(workers=2, progress=False)
    with pytest.raises(JobError, match="1 of 2 jobs failed"):
        pool.run([good, bad])
    assert jobs.cached(good) is not None


# ------------------------------------------------------------------------------
# Stop-time retry
# ------------------------------------------------------------------------------

DECK_WITH_TRAN = "* title\nv1 a 0 1\n.tran 1e-12 6.7016e-09 0 1.6e-12\n.end\n"


def test_failure_at_stop_is_recognised():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 6.7016e-09, timestep = 2e-24: trouble with node "vd#branch"'
    assert jobs.final_step_failure(DECK_WITH_TRAN, log) == pytest.approx(6.7016e-09)


def test_failure_before_stop_is_not_retried():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 6.37627e-09, timestep = 2e-24: trouble with node "vd#branch"'
    assert jobs.final_step_failure(DECK_WITH_TRAN, log) is None


def test_clean_log_is_not_retried():
    assert jobs.final_step_failure(DECK_WITH_TRAN, "rise_delay_0 = 1e-10") is None


def test_extended_stop_keeps_step_and_maximum():
    text = jobs.extended_stop(DECK_WITH_TRAN, 6.7934e-09)
    assert ".tran 1e-12 6.7934e-09 0 1.6e-12" in text
    assert text.count(".tran") == 1
