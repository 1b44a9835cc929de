import csv
import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from recap import characterise
from recap.bench import command, tree_stage
from recap.bench.common import load_library
from recap.bench.stage import CLOCK_GATE, INVERTER, Case, Point, Side, StageError
from recap.kit import Kit
from recap.liberty import read
from recap.trees import read_trees

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "recap_asap7_seq_R_TT.lib"
# Trees written by hand from the committed receiver tables, not fitted; the rise trees at 10 ps record another
# state than the rest, so that one point's pins run in it
TREES = ROOT / "tests" / "cases" / "stage" / "trees_dffhqnx2_clk.json"
FLOP = "DFFHQNx2_ASAP7_75t_R"
CASE = "INVx1 Y to DFFHQNx2 CLK"
RISE_STATE = "CLK:rise:D=0:IQN=0,IQNN=1"
OTHER_RISE_STATE = "CLK:rise:D=1:IQN=1,IQNN=0"
FALL_STATE = "CLK:rise:D=0:IQN=1,IQNN=0"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def states():
    plan = characterise.plan_cell(read(Kit().liberty).library, FLOP)
    return {state.key: state.to_dict() for state in plan.states["CLK"]}


def write_sidecar(folder, states):
    # The flop's sidecar as recap lib writes it, with the records that the bench reads
    rise = {"state": states[RISE_STATE], "index": 0}
    fall = {"state": states[FALL_STATE], "index": 1}
    data = {"cell": FLOP, "pins": {"CLK": {"figures": [], "receiver": {"rise": rise, "fall": fall}}},
            "timing": [{"related_pin": "CLK", "output": "QN", "timing_type": "rising_edge",
                        "timing_sense": "non_unate", "when": None, "tables": {
                            "receiver_capacitance1_rise": {"figure": "c1", "edge": "rise", "states": [rise]},
                            "receiver_capacitance2_rise": {"figure": "c2", "edge": "rise", "states": [rise]}}}]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{FLOP}.json").write_text(json.dumps(data))
    return folder


def run_bench(tmp_path, states, trees=TREES, library=LIBRARY, allowed=(), header=None, sidecars=None):
    sidecars = sidecars or write_sidecar(tmp_path / "cells", states)
    return tree_stage.tree_stage(library, sidecars, trees, header or Kit().models, tmp_path / "bench", 2, allowed,
                                 only=[CASE])


def without(tmp_path, edge, miss=None):
    data = json.loads(TREES.read_text())
    data["trees"] = [tree for tree in data["trees"] if not (tree["pin"] == "CLK" and tree["edge"] == edge)]
    if miss is not None:
        data["misses"].append({"cell": FLOP, "pin": "CLK", "edge": edge, "reason": miss})
    path = tmp_path / "trees.json"
    path.write_text(json.dumps(data))
    return path


# ONE CASE IN NGSPICE

@pytest.fixture(scope="module")
def bench(states, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tree_stage")
    return run_bench(folder, states), folder


def by_point(rows):
    found = {}
    for row in rows:
        found.setdefault((row["edge"], row["input_slew_ps"]), {})[row["model"]] = row
    return found


def test_every_point_has_its_four_models_in_the_csv(bench):
    found, folder = bench
    assert found["points"] == 6 and len(found["rows"]) == 24
    with (folder / "bench" / "tree_stage.csv").open() as handle:
        written = list(csv.DictReader(handle))
    assert [(row["model"], row["edge"]) for row in written] == [(row["model"], row["edge"]) for row in found["rows"]]
    assert {row["model"] for row in written} == set(tree_stage.MODELS)


def test_figures_are_the_errors_against_the_pins_by_hand(bench):
    found, _ = bench
    points = by_point(found["rows"])
    for figure in ("delay", "slew"):
        errors = []
        for point in points.values():
            pins, tree = point["pins"][f"{figure}_ps"], point["tree"][f"{figure}_ps"]
            errors.append(100.0 * (tree - pins) / pins)
        worst = found["figures"][tree_stage.FIGURES[figure]]
        assert abs(worst[f"{figure}_error_pct"]) == pytest.approx(max(abs(error) for error in errors), rel=1e-12)


def test_every_model_ends_at_its_own_slew(bench):
    found, _ = bench
    for row in found["rows"]:
        if row["model"] in ("tree", "two_piece"):
            assert abs(row["lookup_slew_ps"] - row["slew_ps"]) < 0.1 and 1 <= row["rounds"] <= 4
    rounds = [max(point["tree"]["rounds"], point["two_piece"]["rounds"]) for point in by_point(found["rows"]).values()]
    assert found["transients"] == 12 + sum(rounds)


def test_the_pins_run_in_the_state_that_the_tree_records(bench):
    found, _ = bench
    trees = read_trees(TREES)
    for (edge, slew), point in by_point(found["rows"]).items():
        key, index = trees.state(FLOP, "CLK", edge, point["tree"]["lookup_slew_ps"], 4.0)
        assert (point["pins"]["state"], point["pins"]["index"]) == (key, index)
    # the fastest driver gives a receiver slew nearest the 10 ps trees, which record the other rising state
    assert {point["pins"]["state"] for point in by_point(found["rows"]).values()} == {
        RISE_STATE, OTHER_RISE_STATE, FALL_STATE}


# WORST AND BOUNDS

def rows(errors):
    found = []
    for number, (delay, slew) in enumerate(errors):
        for model, scale in (("pins", 0.0), ("tree", 1.0)):
            found.append({"case": f"case {number}", "edge": "rise", "input_slew_ps": 20.0, "model": model,
                          "delay_ps": 100.0 + scale * delay, "slew_ps": 100.0 + scale * slew,
                          "delay_error_ps": scale * delay, "slew_error_ps": scale * slew,
                          "delay_error_pct": scale * delay, "slew_error_pct": scale * slew, "state": "s", "index": 0})
    return found


@pytest.mark.parametrize("errors", [[(-0.6, 0.2), (0.4, -2.5)], [(0.4, -2.5), (-0.6, 0.2)]])
def test_worst_is_the_greatest_error_in_size_in_either_order(errors):
    found = tree_stage.figures(rows(errors))
    assert found["worst_delay_err_pct"]["delay_error_pct"] == -0.6
    assert found["worst_slew_err_pct"]["slew_error_pct"] == -2.5


def printed(found_rows, capsys):
    command.print_tree_stage({"rows": found_rows, "figures": tree_stage.figures(found_rows), "excused": [],
                              "points": len(found_rows) // 2, "transients": 0, "seconds": 0.0})
    lines = capsys.readouterr().out.splitlines()
    return {match.group(1): float(match.group(2)) for match in map(FIGURE_LINE.match, lines) if match}


def test_a_case_just_past_each_bound_is_printed_past_it(capsys):
    # the binding rows bound delay at 1% and slew at 3%
    figures = printed(rows([(0.2, 0.2), (1.001, 3.001)]), capsys)
    assert figures["worst_delay_err_pct"] == pytest.approx(1.001)
    assert figures["worst_slew_err_pct"] == pytest.approx(3.001)
    figures = printed(rows([(0.2, 0.2), (-0.999, -2.999)]), capsys)
    assert figures["worst_delay_err_pct"] == pytest.approx(0.999)
    assert figures["worst_slew_err_pct"] == pytest.approx(2.999)
    assert set(figures) == {"worst_delay_err_pct", "worst_slew_err_pct", "points", "transients"}


def test_no_tree_row_fails():
    with pytest.raises(StageError, match="no tree row"):
        tree_stage.figures([row for row in rows([(0.1, 0.1)]) if row["model"] == "pins"])


def side(state, edge="rise"):
    return Side(edge, state, 0, "test", 0.47, 0.34, 0.47, None, None)


def test_capacitance_alone_and_beside_the_pins_must_agree():
    case = Case(INVERTER, "INVx1_ASAP7_75t_R", FLOP, "CLK", 1)
    point = Point("here", case, side({}), 20.0, 12.0, ())
    pins = side({"key": "s"})
    found = {model: {"delay": 10.0, "slew": 12.0} for model in tree_stage.MODELS}
    found["tree"]["values"] = {"c0a": 0.3, "c0b": 0.4, "r": 5000.0, "cb": 0.1}
    found["two_piece"]["values"] = (0.3, 0.4)
    assert len(tree_stage.rows_of(point, pins, found, {"delay": 10.01, "slew": 12.0})) == 4
    with pytest.raises(StageError, match="slew of 12.0101 ps alone and 12.0000 ps beside the pins"):
        tree_stage.rows_of(point, pins, found, {"delay": 10.0, "slew": 12.0101})


# MISSING AND GARBLED INPUTS

def test_missing_and_garbled_trees_fail_before_any_run(tmp_path, states):
    with pytest.raises(StageError, match="cannot read the trees"):
        run_bench(tmp_path, states, trees=tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TREES.read_text()[:500])
    with pytest.raises(StageError, match="is not JSON"):
        run_bench(tmp_path, states, trees=garbled)
    assert not (tmp_path / "bench").exists()


def test_missing_and_garbled_library_fail(tmp_path, states):
    with pytest.raises(StageError, match="absent.lib"):
        run_bench(tmp_path, states, library=tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text()[:3000])
    with pytest.raises(StageError, match="garbled.lib"):
        run_bench(tmp_path, states, library=garbled)
    assert not (tmp_path / "bench").exists()


def test_missing_and_garbled_sidecar_fail_before_any_run(tmp_path, states):
    with pytest.raises(StageError, match="cannot read the sidecar"):
        run_bench(tmp_path, states, sidecars=tmp_path / "absent")
    folder = tmp_path / "garbled"
    folder.mkdir()
    (folder / f"{FLOP}.json").write_text('{"cell": "DFFHQNx2_ASAP7_75t_R", "pins": {')
    with pytest.raises(StageError, match="cannot read the sidecar"):
        run_bench(tmp_path, states, sidecars=folder)
    assert not (tmp_path / "bench" / "runs").exists()


def test_missing_models_fail(tmp_path, states):
    with pytest.raises(StageError, match="device models .* do not exist"):
        run_bench(tmp_path, states, header=tmp_path / "absent.spice")


def test_a_tree_absent_without_a_listed_miss_fails_by_name(tmp_path, states):
    with pytest.raises(StageError, match="DFFHQNx2 CLK fall: .* holds no tree of it and lists no miss"):
        run_bench(tmp_path, states, trees=without(tmp_path, "fall"))
    assert not (tmp_path / "bench").exists()


def test_a_miss_of_the_fit_fails_unless_it_is_allowed_by_name(tmp_path, states):
    trees = without(tmp_path, "fall", "Cb -0.02 fF at 40 ps")
    with pytest.raises(StageError, match=r"left the tree out as a miss \(Cb -0.02 fF at 40 ps\); a missing tree "
                                         "fails the bench unless --allow-miss DFFHQNx2/CLK/fall names it"):
        run_bench(tmp_path, states, trees=trees)
    cases = [Case(INVERTER, "INVx1_ASAP7_75t_R", FLOP, "CLK", 1)]
    allowed = tree_stage.allowed_misses(["DFFHQNx2/CLK/fall"], Kit())
    assert tree_stage.tree_cover(read_trees(trees), cases, allowed) == [
        ((FLOP, "CLK", "fall"), "Cb -0.02 fF at 40 ps")]


@pytest.mark.parametrize("name, message", [
    ("DFFHQNx2/CLK/rise", "holds that tree, so it is no miss"),
    ("DFFHQNx2/D/fall", "names no receiver pin and edge of the bench"),
    ("DFFHQNx2/CLK", "is not CELL/PIN/EDGE"),
    ("DFFHQNx2/CLK/up", "is not CELL/PIN/EDGE"),
])
def test_an_allowance_that_excuses_nothing_fails(name, message):
    cases = [Case(INVERTER, "INVx1_ASAP7_75t_R", FLOP, "CLK", 1)]
    with pytest.raises(StageError, match=message):
        tree_stage.tree_cover(read_trees(TREES), cases, tree_stage.allowed_misses([name], Kit()))


def test_an_allowance_of_an_unlisted_miss_fails(tmp_path):
    cases = [Case(INVERTER, "INVx1_ASAP7_75t_R", FLOP, "CLK", 1)]
    with pytest.raises(StageError, match="lists no such miss"):
        tree_stage.tree_cover(read_trees(without(tmp_path, "fall")), cases,
                              tree_stage.allowed_misses(["DFFHQNx2/CLK/fall"], Kit()))


def test_a_tree_state_that_the_cell_lacks_fails_before_any_run(tmp_path, states):
    data = json.loads(TREES.read_text())
    data["trees"][-1]["state"] = "CLK:rise:D=2:IQN=0,IQNN=1"
    path = tmp_path / "trees.json"
    path.write_text(json.dumps(data))
    with pytest.raises(StageError, match="DFFHQNx2_ASAP7_75t_R: no input sequence reaches state "
                                         "CLK:rise:D=2:IQN=0,IQNN=1"):
        run_bench(tmp_path, states, trees=path)
    assert not (tmp_path / "bench" / "runs").exists()


def test_a_tree_state_whose_edge_is_the_other_one_fails_before_any_run(tmp_path, states):
    data = json.loads(TREES.read_text())
    data["trees"][0]["index"] = 1
    path = tmp_path / "trees.json"
    path.write_text(json.dumps(data))
    with pytest.raises(StageError, match="rise tree at 5 ps: edge 1 of state CLK:rise:D=0:IQN=0,IQNN=1 is a fall edge"):
        run_bench(tmp_path, states, trees=path)
    assert not (tmp_path / "bench" / "runs").exists()


def test_command_fails_on_missing_trees_with_a_message(tmp_path, capsys):
    code = command.main(["tree_stage", "--lib", str(LIBRARY), "--sidecars", str(tmp_path), "--trees",
                         str(tmp_path / "absent.json"), "--header", str(Kit().models), "--folder", str(tmp_path)])
    assert code == 1
    assert "recap bench tree_stage: cannot read the trees" in capsys.readouterr().err


# CASE OF A CELL WHOSE CLOCK TREE IS LEFT OUT

def test_the_inverter_drives_the_first_input_with_a_written_tree():
    written = load_library(LIBRARY)
    scan = "SDFHx1_ASAP7_75t_R"
    clock = Case(INVERTER, "INVx1_ASAP7_75t_R", scan, "CLK", 1)
    for grids, pin in (({(scan, "CLK", "fall"): {}}, "CLK"), ({(scan, "SE", "rise"): {}, (scan, "SI", "fall"): {}}, "SE"),
                       ({(scan, "SI", "fall"): {}}, "SI"), ({}, "CLK")):
        assert tree_stage.tree_case(clock, written, SimpleNamespace(grids=grids)).pin == pin
    gate = Case(CLOCK_GATE, "ICGx2_ASAP7_75t_R", FLOP, "CLK", 4)
    assert tree_stage.tree_case(gate, written, SimpleNamespace(grids={(FLOP, "D", "rise"): {}})) == gate
