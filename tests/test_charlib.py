import json
from pathlib import Path

import pytest

from recap import charlib
from recap.charlib_run.output import command_failed, measure_values
from recap.report import ReportError

FIXTURES = Path(__file__).parent / "fixtures" / "charlib"
OUTPUT = FIXTURES / "charlib_DHLx1.lib"
COMPLETE_LOG = FIXTURES / "charlib_DHLx1_runs.json"
PARTIAL_LOG = FIXTURES / "charlib_DFFHQNx2_runs.json"
LATCH = "DHLx1_ASAP7_75t_R"
FLOP = "DFFHQNx2_ASAP7_75t_R"


# CHARLIB'S LIBERTY FILE

def test_output_of_a_real_run():
    output = charlib.read_output(OUTPUT)
    assert set(output) == {LATCH.upper()}
    assert output[LATCH.upper()]["pins"] == {pin: {"capacitance": 0.0, "rise_capacitance": 0.0,
                                                   "fall_capacitance": 0.0} for pin in ("CLK", "D")}
    delays = {edge: charlib.clock_to_output(output, LATCH, edge) for edge in charlib.EDGES}
    assert delays["rise"] == {(40.0, 5.76): pytest.approx((247.4756 - 180.0, 56.08912))}
    assert delays["fall"][(40.0, 5.76)][0] == pytest.approx(242.8038 - 180.0)


@pytest.mark.parametrize("order", [1, -1])
def test_each_edge_keeps_its_own_delay_in_either_order(tmp_path, order):
    text = OUTPUT.read_text()
    rise, fall = ("247.475600", "242.803800")[::order]
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace("247.475600", "RISE").replace("242.803800", "FALL")
                       .replace("RISE", rise).replace("FALL", fall))
    output = charlib.read_output(swapped)
    found = {edge: charlib.clock_to_output(output, LATCH, edge)[(40.0, 5.76)][0]
             for edge in charlib.EDGES}
    assert found == {"rise": pytest.approx(float(rise) - 180.0), "fall": pytest.approx(float(fall) - 180.0)}
    assert (found["rise"] > found["fall"]) == (order == 1)


@pytest.mark.parametrize("source, reader, message", [
    (OUTPUT, charlib.read_output, "cannot read CharLib's output"),
    (COMPLETE_LOG, charlib.read_log, "cannot read CharLib's run log"),
])
def test_truncated_file_fails(tmp_path, source, reader, message):
    text = source.read_text()
    garbled = tmp_path / source.name
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(ReportError, match=message):
        reader(garbled)


def test_table_with_missing_values_fails(tmp_path):
    head, tail = OUTPUT.read_text().split("timing_type : rising_edge;")
    text = head + "timing_type : rising_edge;" + tail.replace('index_2 ("5.76");', 'index_2 ("5.76, 11.52");', 1)
    short_table = tmp_path / "short.lib"
    short_table.write_text(text)
    with pytest.raises(ReportError, match="holds 1 values for 1 by 2 indices"):
        charlib.read_output(short_table)


def test_output_without_a_cell_or_file_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n  time_unit : \"1ps\";\n}\n")
    with pytest.raises(ReportError, match="holds no cell"):
        charlib.read_output(empty)
    with pytest.raises(ReportError, match="cannot read"):
        charlib.read_output(tmp_path / "absent.lib")


def test_missing_setup_table_fails(tmp_path):
    output = charlib.read_output(OUTPUT)
    del output[LATCH.upper()]["arcs"][("D", "setup_rising", "fall_constraint")]
    with pytest.raises(ReportError, match="no rising_edge fall tables"):
        charlib.clock_to_output(output, LATCH, "fall")


# RUN LOG

def test_complete_log_gives_the_fitted_capacitance():
    log = charlib.read_log(COMPLETE_LOG)
    outcome = {"cell": LATCH, "output": charlib.read_output(OUTPUT), "log": log}
    written, fitted = charlib.charlib_capacitance(outcome, "CLK")
    first = next(entry["farad"] for entry in log["capacitance"] if entry["pin"] == "CLK")
    assert written == 0.0 and fitted == pytest.approx(first * 1e15)
    assert 0.1 < fitted < 1.0


def test_partial_log_gives_the_points_that_finished():
    log = charlib.read_log(PARTIAL_LOG)
    outcome = {"cell": FLOP, "output": None, "log": log}
    delays = charlib.charlib_delays(outcome)
    assert sorted(delays) == sorted(("fall", point["load"]) for point in log["points"])
    for point in log["points"]:
        measures = point["measures"]
        assert delays[("fall", point["load"])] == pytest.approx(
            (1e12 * (measures["prop_in_out"] - measures["t_setup"]), 1e12 * measures["trans_out"]))
    assert any("error" in run for run in log["runs"])


def test_log_without_a_measure_fails(tmp_path):
    log = json.loads(COMPLETE_LOG.read_text())
    del log["points"][0]["measures"]["prop_in_out"]
    incomplete = tmp_path / "incomplete.json"
    incomplete.write_text(json.dumps(log))
    with pytest.raises(ReportError, match="without prop_in_out"):
        charlib.read_log(incomplete)


# NGSPICE'S MEASURE LINES

LINES = ["Measurements for Transient Analysis", "",
         "prop_in_out         =  2.474756e-10 targ=  2.694756e-10 trig=  2.200000e-11",
         "trans_out           =  5.608912e-11 targ=  3.217000e-10 trig=  2.656109e-10",
         ".meas tran t_hold trig v(vcin) val=0.35 rise=1 targ v(vin) val=0.35 fall=1 failed!"]


@pytest.mark.parametrize("order", [1, -1])
def test_measures_are_read_by_name_in_either_order(order):
    found = measure_values(LINES[::order], ["PROP_IN_OUT", "trans_out", "t_hold"])
    assert found == {"prop_in_out": 2.474756e-10, "trans_out": 5.608912e-11}


def test_a_measure_printed_twice_fails():
    with pytest.raises(ValueError, match="printed twice"):
        measure_values(LINES + LINES[2:3], ["prop_in_out"])


# NOTES AND ERRORS ON STDERR

def test_notes_and_warnings_do_not_fail_a_command():
    notes = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
             "Warning: Model issue on line 99 :"]
    assert not command_failed(False, notes)
    assert command_failed(False, notes + ["doAnalyses: TRAN:  Timestep too small; time = 2.54227e-08"])
    assert command_failed(True, notes)
    assert not command_failed(False, [])


# FAILURE LINES

def test_exception_follows_its_traceback():
    text = ("Traceback (most recent call last):\n  File \"run.py\", line 60, in main\n    args.func(args)\n"
            "PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed\n")
    assert charlib.exception_lines(text) == ["PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed"]
    assert charlib.exception_lines("") == ["no output"]


@pytest.mark.parametrize("order", [1, -1])
def test_install_failure_starts_at_its_first_error(order):
    errors = ["ERROR: Could not find a version that satisfies the requirement charlib==1.0.0",
              "ERROR: No matching distribution found for PySpice==1.5"][::order]
    text = "\n".join(["Looking in indexes: the registry", "Collecting numpy", *errors, ""])
    assert charlib.first_lines(text) == errors
    assert charlib.first_lines("one\ntwo\n", count=1) == ["two"]


def test_install_failure_names_the_command_and_gives_no_charlib_figure():
    ours = {"pins": {pin: {"ours": {f"{edge}_capacitance{end}": 0.5 for edge in charlib.EDGES
                                    for end in ("", "_range.min", "_range.max")},
                           "shipped": {f"{edge}_capacitance": 0.55 for edge in charlib.EDGES},
                           "points": {edge: ("state", 40.0, 5.76, 0, 0.5) for edge in charlib.EDGES}}
                     for pin in charlib.PINS},
            "arcs": {("rise", 5.76): {"delay": 70.0, "transition": 50.0, "direct_delay": 70.0,
                                      "direct_transition": 50.0}},
            "runs": 1, "wall_s": 1.0}
    findings = {"ngspice": "45", "status": "failed",
                "install": {"step": "install", "command": "pip install -e .[charlib]",
                            "lines": ["ERROR: No matching distribution found for charlib==1.0.0"]},
                "cells": {LATCH: {"slew": 40.0, "loads": [5.76], "ours": ours}}}
    text = "\n".join(charlib.section_lines(findings))
    assert "could not be installed" in text and "No matching distribution" in text
    assert "| DHLx1 | CLK | rise | none | none | 0.500 fF |" in text
    assert "| DHLx1 | not run | not run |" in text
    summary = "\n".join(charlib.charlib_summary(findings))
    assert "No CharLib figure is given" in summary


# ITS ENVIRONMENT

FAKE_PYTHON = """#!/bin/sh
echo "$*" >> "{log}"
if [ "$1" = "-m" ]; then
  [ -e "{folder}/pip_fails" ] && {{ echo "ERROR: No matching distribution found for charlib==1.0.0"; exit 1; }}
  touch "{folder}/installed"
  exit 0
fi
[ -e "{folder}/installed" ] || {{ echo "ModuleNotFoundError: No module named 'charlib'" >&2; exit 1; }}
cat "{folder}/versions"
"""


def _environment(tmp_path, versions, installed):
    python = tmp_path / "venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text(FAKE_PYTHON.format(log=tmp_path / "calls", folder=tmp_path))
    python.chmod(0o755)
    (tmp_path / "versions").write_text(json.dumps(versions))
    if installed:
        (tmp_path / "installed").touch()
    return tmp_path / "venv"


def _pip_calls(tmp_path):
    calls = (tmp_path / "calls").read_text().splitlines() if (tmp_path / "calls").exists() else []
    return [call for call in calls if call.startswith("-m pip")]


def test_ready_environment_installs_nothing(tmp_path):
    venv = _environment(tmp_path, charlib.VERSIONS, installed=True)
    assert charlib.install(venv) == (venv / "bin" / "python", charlib.VERSIONS)
    assert _pip_calls(tmp_path) == []


def test_environment_without_the_extra_installs_it(tmp_path):
    venv = _environment(tmp_path, charlib.VERSIONS, installed=False)
    assert charlib.install(venv)[1] == charlib.VERSIONS
    assert len(_pip_calls(tmp_path)) == 1 and _pip_calls(tmp_path)[0].endswith("[charlib]")


def test_environment_with_other_versions_is_installed_again_and_then_fails(tmp_path):
    other = {**charlib.VERSIONS, "charlib": "1.0.1"}
    venv = _environment(tmp_path, other, installed=True)
    with pytest.raises(charlib.CharlibFailure) as failure:
        charlib.install(venv)
    assert failure.value.step == "install" and "pinned" in failure.value.lines[0]
    assert len(_pip_calls(tmp_path)) == 1


def test_failed_install_names_its_command_and_error(tmp_path):
    venv = _environment(tmp_path, charlib.VERSIONS, installed=False)
    (tmp_path / "pip_fails").touch()
    with pytest.raises(charlib.CharlibFailure) as failure:
        charlib.install(venv)
    assert failure.value.step == "install" and "-m pip install" in failure.value.command
    assert failure.value.lines == ["ERROR: No matching distribution found for charlib==1.0.0"]


def test_environment_that_cannot_answer_after_its_install_fails(tmp_path):
    venv = _environment(tmp_path, charlib.VERSIONS, installed=False)
    (tmp_path / "versions").write_text("not json")
    with pytest.raises(charlib.CharlibFailure) as failure:
        charlib.install(venv)
    assert failure.value.step == "version query"
