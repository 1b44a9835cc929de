import json
import re
from pathlib import Path

import pytest
from branch import branch_figures

from recap import trees
from recap.bench import command, common, tree_pin
from recap.bench.common import BenchError
from recap.bench.stage import library_cells

CASES = Path(__file__).parent / "cases" / "trees"
LIBRARY = CASES / "branch.lib"
NETLIST = CASES / "branch.sp"
HEADER = Path(__file__).parent / "cases" / "verify" / "header.sp"
CELL = "BRANCHCELL"
SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
LOAD = 5.76
EXACT = {"c0a": 1.0, "c0b": 1.0, "r": 10000.0, "cb": 0.5}
STATES = {"rise": "A:rise::", "fall": "A:fall::"}


def write_trees(folder, elements=EXACT, state=None, skip_edge=None, miss=None):
    rows = [{"cell": CELL, "pin": "A", "state": state or STATES[edge], "index": 0, "edge": edge, "slew": slew,
             "load": LOAD, **elements} for edge in ("rise", "fall") if edge != skip_edge for slew in SLEWS]
    misses = [{"cell": CELL, "pin": "A", "edge": skip_edge, "reason": miss}] if miss else []
    path = Path(folder) / "trees.json"
    path.write_text(json.dumps({"units": trees.UNITS, "trees": rows, "misses": misses}))
    conditions = common.load_library(LIBRARY).conditions
    (Path(folder) / f"{CELL}.sp").write_text("".join(trees.subcircuit(CELL, "A", edge, conditions)
                                                     for edge in ("rise", "fall")))
    return path


def bench(tmp_path, path):
    return tree_pin.tree_pin_bench(CELL, LIBRARY, path, NETLIST, HEADER, tmp_path / "bench", 2)


# THE BENCH ON A CELL WHOSE TREE IS KNOWN

def test_exact_tree_passes_and_meets_the_hand_figures(tmp_path):
    top, rows = bench(tmp_path, write_trees(tmp_path))
    # The 5 ps ceiling alone put the rising edge's quiet time 1 ps early in the direct run at 6.85 ps, which
    # took 2.4% off its c3, 0.28 of the bound
    assert top["ratio"] < 0.5
    assert {row["edge"] for row in rows} == {"rise", "fall"}
    # 37% into the first, a middle and the last slew interval, at the one load
    assert sorted({row["slew"] for row in rows}) == pytest.approx([6.85, 27.4, 219.2])
    assert len(rows) == 2 * 3 * len(tree_pin.FIGURES)


def test_playback_meets_the_closed_form_of_its_tree(tmp_path, monkeypatch):
    # at a 0.5 ps ceiling, so that the subcircuit and the measures are judged and not the time step
    monkeypatch.setattr(tree_pin, "STEP_PS", 0.5)
    write_trees(tmp_path)
    conditions = common.load_library(LIBRARY).conditions
    for edge in ("rise", "fall"):
        played = tree_pin.playback(CELL, "A", edge, [{"slew": 27.4, "load": LOAD, "elements": EXACT}], conditions,
                                   tmp_path / f"{CELL}.sp", tmp_path / "hand")[0]
        hand = branch_figures(27.4, played["quiet"])
        for figure in ("c1", "c2", "c3"):
            assert played[figure] == pytest.approx(hand[figure], rel=0.005), (edge, figure)
        assert played["half"] == pytest.approx(hand["half"], abs=0.05), edge


def test_branch_resistor_in_kilo_ohm_fails(tmp_path):
    # the branch turns into a plain capacitor, whose tail is gone
    top, _ = bench(tmp_path, write_trees(tmp_path, {**EXACT, "r": 10.0}))
    assert top["ratio"] > 1.0 and top["figure"] in ("c3", "half")


def test_pin_capacitor_a_tenth_high_fails(tmp_path):
    top, _ = bench(tmp_path, write_trees(tmp_path, {**EXACT, "c0a": 1.1}))
    assert top["ratio"] > 1.0 and top["figure"] == "c1"


# RATIOS

@pytest.mark.parametrize("figure, direct, floor", [("c1", 1.0, 0.05), ("c3", 0.1, 0.02), ("half", 30.0, 1.5),
                                                   ("half", 4.0, 1.0)])
def test_ratio_just_past_each_bound(figure, direct, floor):
    assert tree_pin.ratio(figure, direct + 1.001 * floor, direct) > 1.0
    assert tree_pin.ratio(figure, direct - 0.999 * floor, direct) < 1.0


def test_compare_keeps_each_point_in_its_own_state():
    points = [{"pin": "A", "edge": "rise", "slew": 6.85, "load": LOAD, "state": STATES["rise"], "index": 0}]
    record = {"edge": "rise", "c1": 1.0, "c2": 1.0, "c3": 0.1, "half": 3.0}
    results = {STATES["rise"]: {(6.85, LOAD): {"edges": [record]}}}
    rows = tree_pin.compare(points, [{**record, "c3": 0.13}], results)
    assert [round(row["ratio"], 6) for row in rows] == [0.0, 0.0, 1.5, 0.0]
    with pytest.raises(BenchError, match="A rise: no direct run of A:rise:: at 32.4 ps"):
        tree_pin.compare([{**points[0], "slew": 32.4}], [record], results)
    with pytest.raises(BenchError, match="is a fall edge, not rise"):
        tree_pin.compare(points, [record], {STATES["rise"]: {(6.85, LOAD): {"edges": [{**record, "edge": "fall"}]}}})


# MISSING AND GARBLED INPUT

def test_missing_trees_and_subcircuits_fail(tmp_path):
    with pytest.raises(BenchError, match="subcircuits .* are missing"):
        bench(tmp_path, tmp_path / "absent" / "trees.json")
    path = write_trees(tmp_path)
    path.write_text('{"units": ')
    with pytest.raises(BenchError, match="is not JSON"):
        bench(tmp_path, path)


def test_a_miss_and_an_absent_edge_fail_by_name(tmp_path):
    with pytest.raises(BenchError, match="left out of the written trees as a miss .C0a -0.02 fF"):
        bench(tmp_path, write_trees(tmp_path, skip_edge="fall", miss="C0a -0.02 fF at 5 ps"))
    with pytest.raises(BenchError, match="holds no fall tree of BRANCHCELL A"):
        bench(tmp_path, write_trees(tmp_path, skip_edge="fall"))


def test_a_miss_excused_by_name_leaves_the_rest_judged(tmp_path):
    path = write_trees(tmp_path, skip_edge="fall", miss="C0a -0.02 fF at 5 ps")
    top, rows = tree_pin.tree_pin_bench(CELL, LIBRARY, path, NETLIST, HEADER, tmp_path / "bench", 2,
                                        allowed=["A/fall"])
    assert {row["edge"] for row in rows} == {"rise"} and top["ratio"] < 0.5


@pytest.mark.parametrize("allowed, message", [
    (["A/rise"], "--allow-miss A/rise: .* holds that tree, so it is no miss"),
    (["B/fall"], "--allow-miss B/fall names no input pin and edge of BRANCHCELL"),
])
def test_an_allowance_that_excuses_nothing_fails(tmp_path, allowed, message):
    path = write_trees(tmp_path, skip_edge="fall", miss="C0a -0.02 fF at 5 ps")
    with pytest.raises(BenchError, match=message):
        tree_pin.tree_pin_bench(CELL, LIBRARY, path, NETLIST, HEADER, tmp_path / "bench", 2, allowed=allowed)


def test_an_allowance_of_an_absent_tree_that_is_no_listed_miss_fails(tmp_path):
    with pytest.raises(BenchError, match="--allow-miss A/fall: .* lists no such miss"):
        tree_pin.tree_pin_bench(CELL, LIBRARY, write_trees(tmp_path, skip_edge="fall"), NETLIST, HEADER,
                                tmp_path / "bench", 2, allowed=["A/fall"])


def test_a_state_that_the_cell_cannot_hold_fails(tmp_path):
    with pytest.raises(BenchError, match="state A:rise:B=0: sets the inputs .'A', 'B'."):
        bench(tmp_path, write_trees(tmp_path, state="A:rise:B=0:"))
    with pytest.raises(BenchError, match="A:fall:: has its rise edge at index 1, the tree records 0"):
        bench(tmp_path, write_trees(tmp_path, state="A:fall::"))



def test_command_prints_its_figures(tmp_path, capsys):
    path = write_trees(tmp_path)
    status = command.main(["tree_pin", CELL, "--lib", str(LIBRARY), "--trees", str(path),
                           "--netlist", str(NETLIST), "--header", str(HEADER), "--folder", str(tmp_path / "bench"),
                           "--cache", str(tmp_path / "cache"), "-j", "2"])
    printed = capsys.readouterr().out
    assert status == 0
    assert re.search(r"^worst_ratio = [0-9.e-]+$", printed, re.M) and "points = 6" in printed

    # a second run takes every direct run from the cache and gives the same figure
    assert command.main(["tree_pin", CELL, "--lib", str(LIBRARY), "--trees", str(path),
                         "--netlist", str(NETLIST), "--header", str(HEADER), "--folder", str(tmp_path / "again"),
                         "--cache", str(tmp_path / "cache"), "-j", "2"]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == printed.splitlines()[-2:]
    assert not list((tmp_path / "again" / "runs").glob("*/*.sp"))


def test_command_fails_on_a_missing_library(tmp_path, capsys):
    path = write_trees(tmp_path)
    status = command.main(["tree_pin", CELL, "--lib", str(tmp_path / "absent.lib"), "--trees", str(path), "--netlist", str(NETLIST), "--header", str(HEADER),
                           "--folder", str(tmp_path / "bench")])
    assert status == 1 and "recap bench tree_pin:" in capsys.readouterr().err


def test_the_committed_left_out_list_excuses_its_trees_and_fails_when_stale(tmp_path):
    listed = tmp_path / "left_out.json"
    entry = {"cell": CELL, "pin": "A", "edge": "fall", "bench": "tree_pin", "figure": "worst ratio of half",
             "value": 2.0, "bound": 1.0, "point": "6.85 ps and 5.76 fF"}
    listed.write_text(json.dumps({"left_out": [entry]}))
    path = write_trees(tmp_path, skip_edge="fall", miss="left out after tree_pin")
    _, rows = tree_pin.tree_pin_bench(CELL, LIBRARY, path, NETLIST, HEADER, tmp_path / "bench", 2, left_out=listed)
    assert {row["edge"] for row in rows} == {"rise"}
    with pytest.raises(BenchError, match="--allow-miss A/fall: .* holds that tree, so it is no miss"):
        tree_pin.tree_pin_bench(CELL, LIBRARY, write_trees(tmp_path), NETLIST, HEADER, tmp_path / "bench", 2,
                                left_out=listed)


# EVERY CELL OF THE LIBRARY

KIT_LIBRARY = Path(__file__).parent.parent / "liberty" / "recap_asap7_seq_R_TT.lib"


def test_a_library_whose_every_tree_is_excused_fails(tmp_path):
    written = common.load_library(KIT_LIBRARY)
    cells = library_cells(written)
    path = tmp_path / "trees.json"
    misses = [{"cell": cell, "pin": pin.args[0], "edge": edge, "reason": "made-up miss"}
              for cell in cells for pin in written.library.group("cell", cell).groups("pin")
              if pin.attribute("direction") == "input" for edge in ("rise", "fall")]
    path.write_text(json.dumps({"units": trees.UNITS, "trees": [], "misses": misses}))
    for cell in cells:
        (tmp_path / f"{cell}.sp").write_text("* no tree\n")
    listed = tmp_path / "left_out.json"
    listed.write_text(json.dumps({"left_out": [{"cell": m["cell"], "pin": m["pin"], "edge": m["edge"]} for m in misses]}))
    with pytest.raises(BenchError, match="no written tree of any cell of .* is judged"):
        tree_pin.tree_pin_library(KIT_LIBRARY, path, HEADER, tmp_path / "bench", 2, left_out=listed)


@pytest.mark.parametrize("name, message", [("INVx1/A/rise", "names no cell of"), ("nokit_cell/A/rise", "nokit_cell")])
def test_an_allowance_of_no_library_cell_fails(tmp_path, name, message):
    with pytest.raises(BenchError, match=message):
        tree_pin.tree_pin_library(KIT_LIBRARY, tmp_path / "trees.json", HEADER, tmp_path / "bench", 2, allowed=[name])
