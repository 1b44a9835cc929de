import csv
import os
import time
from pathlib import Path

import pytest

from recap import libgen, measure, report, spice
from recap.kit import Kit
from recap.report import ReportError

from test_miller import CASES, SLEW, run, summary


# VARIATION

def test_variation_of_a_worked_table():
    # 1.2, 1.5 and 1.0 fF: (1.5 - 1.0) / 1.0 = 50%
    assert report.variation([1.2, 1.5, 1.0]) == pytest.approx(50.0)
    assert report.variation([1.0, 1.5, 1.2]) == pytest.approx(50.0)


def test_variation_needs_two_values():
    assert report.variation([2.0, 2.5]) == pytest.approx(25.0)
    with pytest.raises(ReportError, match="two values or more"):
        report.variation([2.0])


def test_variation_without_a_positive_base_fails():
    with pytest.raises(ReportError, match="no base"):
        report.variation([0.0, 1.0])


def pin_summary(first, second):
    # Two states of pin A on two slews and two loads, each run holding one edge
    runs = []
    for state, table in (("A:rise::one", first), ("A:rise::two", second)):
        for (slew, load), value in table.items():
            runs.append({"state": state, "slew": slew, "load": load,
                         "edges": [{"edge": "rise", "c": value}, {"edge": "fall", "c": 1.0}]})
    return {"cell": "TWO_ASAP7_75t_R", "runs": runs,
            "pins": {"A": {"slews": [10.0, 80.0], "loads": [1.0, 8.0], "full": ["A:rise::one", "A:rise::two"],
                           "held": {"rise": {"greatest": {"state": "A:rise::one", "index": 0}}}}}}


ONE = {(10.0, 1.0): 1.0, (80.0, 1.0): 1.3, (10.0, 8.0): 1.02, (80.0, 8.0): 1.32}
TWO = {(10.0, 1.0): 1.0, (80.0, 1.0): 1.1, (10.0, 8.0): 1.1, (80.0, 8.0): 1.1}


@pytest.mark.parametrize("order", [1, -1])
def test_pin_variation_picks_the_worst_state_and_point_in_either_order(order):
    first, second = (ONE, TWO)[::order]
    summary_ = pin_summary(first, second)
    slew = report.pin_variation(summary_, "A", "slew")
    assert slew["variation_pct"] == pytest.approx(30.0)
    assert slew["state"] == ("A:rise::one" if order == 1 else "A:rise::two") and slew["at"] == 1.0
    load = report.pin_variation(summary_, "A", "load")
    assert load["variation_pct"] == pytest.approx(10.0)
    assert load["state"] == ("A:rise::two" if order == 1 else "A:rise::one") and load["at"] == 10.0


def test_pin_with_one_point_an_axis_fails():
    summary_ = pin_summary({(10.0, 1.0): 1.0}, {(10.0, 1.0): 1.1})
    with pytest.raises(ReportError, match="no figure to rank"):
        report.pin_variation(summary_, "A", "slew")


def test_median_pin_of_three():
    rows = [{"axis": "slew", "variation_pct": value} for value in (40.0, 10.0, 20.0)]
    assert report.median_pin(rows, "slew") == 20.0
    with pytest.raises(ReportError, match="no pin varies over load"):
        report.median_pin(rows, "load")


# HISTOGRAM

def test_bin_counts_of_a_known_set():
    edges, counts = report.bin_counts([0.2, 0.9, 1.0, 2.5, 2.99, 0.0])
    assert edges == [0.0, 1.0, 2.0, 3.0]
    assert counts == [3, 1, 2]


@pytest.mark.parametrize("values, reason", [([], "no value"), ([1.0, -0.1], "below zero")])
def test_bin_counts_of_a_bad_set_fail(values, reason):
    with pytest.raises(ReportError, match=reason):
        report.bin_counts(values)


def test_histogram_is_drawn(tmp_path):
    edges, counts = report.histogram_png([0.5, 1.5, 1.7], "test", tmp_path / "h.png")
    assert counts == [1, 2] and (tmp_path / "h.png").stat().st_size > 1000


# MILLER PART

def run_at(load, build):
    session = spice.Session(
        cell="MILLERINV", netlist=CASES / "cells.sp", ports=("VSS", "VDD", "A", "Y"), models=CASES / "models.sp",
        osdi=Kit().osdi, pin="A", inputs=("A",), outputs=("Y",), sequence=[{"A": 0}], first_edge="rise",
        predicted=[{"Y": "fall"}, {"Y": "rise"}], points=[spice.Point(SLEW, load, (200.0, 200.0))],
        conditions=measure.Conditions(vdd=0.7), state_key="A:rise::MILLERINV")
    return spice.run(session, build)[0]


def test_miller_part_of_the_coupling_fixture_reaches_the_report(tmp_path):
    # The fixture's 0.3 fF input-to-output capacitor, at the light load where the output swings inside the ramp
    held = run("MILLERHOLD", [{"Y": "held"}, {"Y": "held"}], tmp_path)
    both = summary(run("MILLERINV", [{"Y": "fall"}, {"Y": "rise"}], tmp_path), held)
    both["runs"].append({"state": "A:rise::MILLERINV", **run_at(4.0, tmp_path)})
    both["pins"]["A"]["loads"] = [1.0, 4.0]
    rows = libgen.miller_rows(both)
    path = tmp_path / "miller.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=report.MILLER_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    table = report.miller_over_load(report.read_miller(path))
    assert {line["edge"] for line in table} == {"rise", "fall"}
    for line in table:
        assert line["loads"] == [1.0, 4.0]
        assert line["miller"][0] == pytest.approx(0.3, rel=0.02)


def test_miller_table_with_one_load_fails(tmp_path):
    path = tmp_path / "miller.csv"
    path.write_text(",".join(report.MILLER_COLUMNS) + "\nC,A,rise,S,40,1,1.1,0.8,0.3\n")
    with pytest.raises(ReportError, match="1 loads at 40.0 ps, not an axis"):
        report.miller_over_load(report.read_miller(path))


@pytest.mark.parametrize("text", ["cell,pin\nC,A\n", ",".join(report.MILLER_COLUMNS) + "\nC,A,rise,S,40,1,x,0.8,0.3\n"])
def test_garbled_miller_table_fails_naming_the_file(tmp_path, text):
    path = tmp_path / "miller.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=str(path)):
        report.read_miller(path)


def test_missing_miller_table_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        report.read_miller(tmp_path / "none.csv")


# WHOLE REPORT

def test_report_without_a_build_fails(tmp_path):
    (tmp_path / "char").mkdir()
    with pytest.raises(ReportError, match="holds no cell summary"):
        report.build_report(tmp_path, tmp_path / "shipped.lib", [], "recap report")
    assert not (tmp_path / "report").exists()


def test_a_section_that_fails_stops_the_report_and_leaves_none(tmp_path):
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "TWO_ASAP7_75t_R.json").write_text('{"cell": "TWO_ASAP7_75t_R"}')
    (tmp_path / "report").mkdir()
    (tmp_path / "report" / "report.md").write_text("an earlier report\n")
    with pytest.raises(ReportError, match="section capacitance: "):
        report.build_report(tmp_path, tmp_path / "shipped.lib", [], "recap report")
    assert (tmp_path / "report" / "report.md").read_text() == "an earlier report\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["char", "report"]


def test_a_failing_study_names_its_section(tmp_path, monkeypatch):
    def fails(build, folder):
        raise ReportError("the study stopped")

    for name in ("capacitance_section", "trees_section", "variation_section", "miller_section"):
        monkeypatch.setattr(report, name, lambda *arguments: (["## done"], {}))
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "TWO_ASAP7_75t_R.json").write_text('{"cell": "TWO_ASAP7_75t_R"}')
    with pytest.raises(ReportError, match="section stage: the study stopped"):
        report.build_report(tmp_path, tmp_path / "shipped.lib", [("stage", fails)], "recap report")


# STUDIES AT ONCE

def _waits_for(mine, other):
    def study(build, folder):
        (folder / mine).touch()
        deadline = time.monotonic() + 20
        while not (folder / other).exists():
            if time.monotonic() > deadline:
                raise ReportError(f"{other} never started beside {mine}")
            time.sleep(0.05)
        return [f"## {mine}"], {"name": mine}
    return study


def test_studies_run_at_once_and_come_back_in_the_listed_order(tmp_path):
    # each study waits for the other to start, so one at a time would time out
    sections = [("first", _waits_for("first", "second")), ("second", _waits_for("second", "first"))]
    with report.SectionProcesses(sections, tmp_path, tmp_path) as studies:
        assert studies.outcomes() == [("first", (["## first"], {"name": "first"})),
                                      ("second", (["## second"], {"name": "second"}))]


def _sleeps(build, folder):
    time.sleep(60)
    (folder / "slept").touch()
    return [], {}


def _fails(build, folder):
    raise ReportError("the study stopped")


@pytest.mark.parametrize("order", [1, -1])
def test_first_failing_study_ends_the_others(tmp_path, order):
    sections = [("slow", _sleeps), ("broken", _fails)][::order]
    started = time.monotonic()
    with pytest.raises(ReportError, match="section broken: the study stopped"):
        with report.SectionProcesses(sections, tmp_path, tmp_path) as studies:
            studies.outcomes()
    assert time.monotonic() - started < 30
    assert not (tmp_path / "slept").exists()


def test_study_whose_process_dies_is_named_with_its_exit_code(tmp_path):
    def dies(build, folder):
        os._exit(3)

    with pytest.raises(ReportError, match="section dying: its process ended with exit code 3 and no result"):
        with report.SectionProcesses([("dying", dies)], tmp_path, tmp_path) as studies:
            studies.outcomes()


def test_study_that_crashes_is_named_with_its_error(tmp_path):
    def crashes(build, folder):
        return {}["missing"]

    with pytest.raises(ReportError, match="section crashing: crashed: KeyError: 'missing'"):
        with report.SectionProcesses([("crashing", crashes)], tmp_path, tmp_path) as studies:
            studies.outcomes()


def test_failing_first_section_ends_the_studies_and_leaves_no_report(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "capacitance_section", lambda *arguments: _fails(None, None))
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "TWO_ASAP7_75t_R.json").write_text('{"cell": "TWO_ASAP7_75t_R"}')
    started = time.monotonic()
    with pytest.raises(ReportError, match="section capacitance: the study stopped"):
        report.build_report(tmp_path, tmp_path / "shipped.lib", [("slow", _sleeps)], "recap report")
    assert time.monotonic() - started < 30
    assert sorted(path.name for path in tmp_path.iterdir()) == ["char"]
