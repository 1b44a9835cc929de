import json
import re

import pytest

from recap import budget, characterise
from recap.budget import CellWork, lib_counts
from recap.characterise import CharacteriseError

FLOP = "AAx1_ASAP7_75t_R"
LATCH = "BBx2_ASAP7_75t_R"
PLANNED = {"nominal": 10, "grid": 100, "held": 6, "one_d": 4, "refinement": 50}


@pytest.fixture
def rates(monkeypatch):
    monkeypatch.setitem(characterise.SECONDS, "AAx1", (2.0, 30.0))
    monkeypatch.setitem(characterise.SECONDS, "BBx2", (0.5, 4.0))
    monkeypatch.setitem(budget.BENCH_SECONDS, "AAx1", {"rx direct run": 3.0, "score point": 1.5})
    monkeypatch.setitem(budget.BENCH_SECONDS, "BBx2", {"rx direct run": 1.0, "score point": 0.25})
    monkeypatch.setitem(budget.MEASURED, "set-up minutes", 1.25)
    monkeypatch.setitem(budget.MEASURED, "unit test minutes", 3.5)
    monkeypatch.setitem(budget.MEASURED, "signoff check seconds", 600.0)
    monkeypatch.setitem(budget.MEASURED, "stage pins seconds", 4.0)
    monkeypatch.setitem(budget.MEASURED, "stage lumped seconds", 0.5)
    monkeypatch.setitem(budget.MEASURED, "stage round seconds", 0.75)
    monkeypatch.setattr(budget, "ROUND_LIMIT", 4)
    monkeypatch.setitem(budget.MEASURED, "CharLib run seconds", 3.0)


def work(flop_transients=170, latch_transients=60, recorded=(False, False)):
    return [CellWork(FLOP, {"nominal": 10, "grid": flop_transients - 10}, recorded[0], 20, 100, 8, tree_points=18),
            CellWork(LATCH, {"nominal": 5, "grid": latch_transients - 5}, recorded[1], 8, 0, 4, tree_points=6)]


def minutes(steps):
    return {step.step: step.minutes for step in steps}


# STEP ESTIMATES

def test_each_step_against_a_hand_calculation(rates):
    steps = budget.estimates(work(), stage_points=12, charlib_runs=10, tree_stage_points=6)
    assert [step.step for step in steps] == list(budget.ALLOTMENTS)
    assert minutes(steps) == pytest.approx({
        "set-up": 1.25,
        "unit tests": 3.5,
        "make lib": (170 * 2.0 + 60 * 0.5) / 120,
        "signoff": 10.0 + (20 * 3.0 + 100 * 2.0 + 8 * 1.0) / 120,
        # each point's pins, its lumped capacitance alone, and four rounds
        "trees": (18 * 2.0 + 6 * 0.5 + 6 * (4.0 + 0.5 + 4 * 0.75)) / 120,
        "report": (12 * (4.0 + 4 * 0.75) + 10 * 3.0 + 8 * 1.5 + 4 * 0.25) / 120,
    })


def test_full_netlist_runs_are_added_at_the_full_rate(rates):
    assert budget.make_lib(work()).minutes == pytest.approx(370 / 120)
    assert budget.make_lib(work(), {FLOP: 2}).minutes == pytest.approx((370 + 2 * 30.0) / 120)


def test_cell_without_a_bench_time_fails(rates):
    with pytest.raises(CharacteriseError, match="CCx1_ASAP7_75t_R has no measured time of one rx direct run"):
        budget.signoff([CellWork("CCx1_ASAP7_75t_R", {}, False, 1, 0, 0)])


# ALLOTMENTS

def over_lines(steps):
    return [line for line in budget.lines(steps) if line.startswith("ci: over: ")]


@pytest.mark.parametrize("transients, over", [(2399, False), (2400, False), (2401, True)])
def test_step_at_its_allotment_is_named_only_past_it(rates, monkeypatch, transients, over):
    monkeypatch.setitem(characterise.SECONDS, "AAx1", (1.0, 30.0))
    steps = budget.estimates(work(flop_transients=transients, latch_transients=0), 0, 0)
    lines = budget.lines(steps)
    assert len(lines) == len(budget.ALLOTMENTS) + over
    assert lines[2].startswith(f"ci: make lib about {transients / 120:.1f} min on 2 cores, allotment 20 (")
    assert over_lines(steps) == (["ci: over: make lib about 20.0 min on 2 cores, allotment 20"] if over else [])


@pytest.mark.parametrize("lib_excess, signoff_excess", [(900, 30), (30, 900)])
def test_two_steps_over_are_both_named(rates, monkeypatch, lib_excess, signoff_excess):
    monkeypatch.setitem(characterise.SECONDS, "AAx1", (1.0, 30.0))
    monkeypatch.setitem(budget.MEASURED, "signoff check seconds", 12 * 60.0)
    cells = [CellWork(FLOP, {"grid": 2400 + lib_excess}, False, signoff_excess, 0, 0)]
    named = over_lines(budget.estimates(cells, 0, 0))
    assert [line.split(" about ")[0] for line in named] == ["ci: over: make lib", "ci: over: signoff"]
    assert named[0].endswith(f"{20 + lib_excess / 120:.1f} min on 2 cores, allotment 20")
    assert named[1].endswith(f"{12 + 3.0 * signoff_excess / 120:.1f} min on 2 cores, allotment 12")


def test_lines_name_the_source_of_grid_and_refinement(rates):
    notes = [budget.make_lib(work(recorded=recorded)).note
             for recorded in ((False, False), (True, True), (True, False))]
    assert notes == ["grid and refinement at their worst cases",
                     "grid and refinement as used by the last build",
                     "grid and refinement as used by the last build for AAx1, worst cases for BBx2"]


# RECORDS OF THE LAST BUILD

def test_missing_record_leaves_the_worst_case(tmp_path):
    assert lib_counts(FLOP, PLANNED, tmp_path) == (PLANNED, False)


def test_record_gives_grid_and_refinement(tmp_path):
    record = {"cell": FLOP, "planned": PLANNED, "used": {"nominal": 9, "grid": 40, "held": 5, "one_d": 4,
                                                          "refinement": 0}}
    (tmp_path / f"{FLOP}.json").write_text(json.dumps(record))
    assert lib_counts(FLOP, PLANNED, tmp_path) == ({**PLANNED, "grid": 40, "refinement": 0}, True)


@pytest.mark.parametrize("text", [
    "{\"cell\": \"AAx1_ASAP7_75t_R\", \"used\": {\"grid\": 40, ",
    "",
    "[]",
    json.dumps({"cell": FLOP}),
    json.dumps({"cell": FLOP, "used": [40, 0]}),
    json.dumps({"cell": FLOP, "used": {"grid": 40}}),
    json.dumps({"cell": FLOP, "used": {"grid": "40", "refinement": 0}}),
    json.dumps({"cell": FLOP, "used": {"grid": 40, "refinement": -1}}),
    json.dumps({"cell": FLOP, "used": {"grid": 40.5, "refinement": 0}}),
    json.dumps({"cell": FLOP, "used": {"grid": True, "refinement": 0}}),
    json.dumps({"cell": LATCH, "used": {"grid": 40, "refinement": 0}}),
])
def test_garbled_record_fails_and_names_its_file(tmp_path, text):
    path = tmp_path / f"{FLOP}.json"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=f"from {re.escape(str(path))}: "):
        lib_counts(FLOP, PLANNED, tmp_path)


def test_unreadable_record_fails(tmp_path):
    (tmp_path / f"{FLOP}.json").mkdir()
    with pytest.raises(CharacteriseError, match=re.escape(f"{FLOP}.json")):
        lib_counts(FLOP, PLANNED, tmp_path)


# MEASURED RATE OF THE LAST BUILD

def test_rate_of_the_last_build_stands_for_the_measured_one(rates):
    flop = CellWork(FLOP, {"grid": 100}, True, 0, 50, 0, rate=0.75)
    assert budget.make_lib([flop]).minutes == pytest.approx(100 * 0.75 / 120)
    assert budget.signoff([flop]).minutes == pytest.approx(10.0 + 50 * 0.75 / 120)


@pytest.mark.parametrize("ran, rate", [({"transients": 100, "seconds": 150.0}, 1.5),
                                       ({"transients": 0, "seconds": 0.0}, None), (None, None)])
def test_rate_comes_from_the_runs_of_the_last_build(tmp_path, ran, rate):
    record = {"cell": FLOP, "used": {"grid": 1, "refinement": 1}}
    if ran is not None:
        record["ran"] = ran
    (tmp_path / f"{FLOP}.json").write_text(json.dumps(record))
    assert budget.measured_rate(FLOP, tmp_path) == rate
    assert budget.measured_rate(LATCH, tmp_path) is None


@pytest.mark.parametrize("ran", ['"fast"', '{"transients": -1, "seconds": 1}', '{"transients": 1}',
                                 '{"transients": true, "seconds": 1}', '{"transients": 1, "seconds": "1"}'])
def test_garbled_rate_of_the_last_build_fails(tmp_path, ran):
    (tmp_path / f"{FLOP}.json").write_text(f'{{"cell": "{FLOP}", "ran": {ran}}}')
    with pytest.raises(CharacteriseError, match=f"cannot take the last build's transient time from .*{FLOP}.json"):
        budget.measured_rate(FLOP, tmp_path)
