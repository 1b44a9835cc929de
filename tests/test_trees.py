import json

import pytest

from recap import trees
from recap.measure import Conditions
from recap.trees import TreeError

CELL = "DFFHQNx2_ASAP7_75t_R"
SLEWS = (5.0, 10.0, 20.0)
LOADS = (1.44, 2.88, 5.76)


def element_values(slew, load):
    # every corner of every element differs
    return {"c0a": 0.3 + 0.01 * slew + 0.002 * load, "c0b": 0.5 + 0.02 * slew - 0.003 * load,
            "r": 1000.0 + 30.0 * slew + 7.0 * load, "cb": 0.1 + 0.004 * slew + 0.001 * load * load}


def tree_data(slews=SLEWS, loads=LOADS, skip=None):
    rows = [{"cell": CELL, "pin": "CLK", "state": f"s{slew:g}", "index": 0, "edge": "rise", "slew": slew,
             "load": load, **element_values(slew, load)}
            for slew in slews for load in loads if (slew, load) != skip]
    return {"units": trees.UNITS, "trees": rows,
            "misses": [{"cell": CELL, "pin": "D", "edge": "fall", "reason": "C0a -0.01 fF at 5 ps and 1.44 fF"}]}


def written(tmp_path, data, name="trees.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


# LOOKUP

def test_lookup_off_the_grid_in_both_axes_and_in_the_last_interval(tmp_path):
    found = trees.read_trees(written(tmp_path, tree_data()))
    for slew, load, (i, j) in ((6.85, 1.9728, (0, 0)), (16.3, 4.6944, (1, 1))):
        x = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
        y = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
        got = found.lookup(CELL, "CLK", "rise", slew, load)
        for element in trees.ELEMENTS:
            corners = [element_values(SLEWS[a], LOADS[b])[element] for a, b in
                       ((i, j), (i, j + 1), (i + 1, j), (i + 1, j + 1))]
            expected = ((1 - x) * (1 - y) * corners[0] + (1 - x) * y * corners[1] + x * (1 - y) * corners[2]
                        + x * y * corners[3])
            assert got[element] == pytest.approx(expected, rel=1e-12)
    assert found.lookup(CELL, "CLK", "rise", 20.0, 5.76) == pytest.approx(element_values(20.0, 5.76))


def test_lookup_by_hand_at_one_point(tmp_path):
    found = trees.read_trees(written(tmp_path, tree_data()))
    # halfway in slew between 10 and 20 ps at 2.88 fF: C0b is 0.5 + 0.02 * 15 - 0.003 * 2.88
    assert found.lookup(CELL, "CLK", "rise", 15.0, 2.88)["c0b"] == pytest.approx(0.79136, abs=1e-9)


def test_one_load_is_indexed_by_slew_alone(tmp_path):
    found = trees.read_trees(written(tmp_path, tree_data(loads=(11.52,))))
    assert found.lookup(CELL, "CLK", "rise", 7.5, 40.0)["r"] == pytest.approx(1000 + 30 * 7.5 + 7 * 11.52)


def test_lookup_outside_the_grid_fails(tmp_path):
    found = trees.read_trees(written(tmp_path, tree_data()))
    with pytest.raises(TreeError, match="outside the grid"):
        found.lookup(CELL, "CLK", "rise", 4.9, 2.0)
    with pytest.raises(TreeError, match="outside the grid"):
        found.lookup(CELL, "CLK", "rise", 10.0, 5.8)


def test_state_of_the_nearest_grid_point(tmp_path):
    found = trees.read_trees(written(tmp_path, tree_data()))
    assert found.state(CELL, "CLK", "rise", 14.0, 2.0) == ("s10", 0)
    assert found.state(CELL, "CLK", "rise", 16.0, 2.0) == ("s20", 0)


def test_a_miss_and_an_absent_tree_are_named(tmp_path):
    found = trees.read_trees(written(tmp_path, tree_data()))
    with pytest.raises(TreeError, match="left out of the written trees as a miss .C0a -0.01 fF"):
        found.lookup(CELL, "D", "fall", 10.0, 2.88)
    with pytest.raises(TreeError, match="holds no fall tree of"):
        found.lookup(CELL, "CLK", "fall", 10.0, 2.88)


# DAMAGED FILES

def test_a_grid_with_a_hole_fails(tmp_path):
    with pytest.raises(TreeError, match="no tree at 10 ps and 2.88 fF"):
        trees.read_trees(written(tmp_path, tree_data(skip=(10.0, 2.88))))


def test_two_trees_at_one_point_fail(tmp_path):
    data = tree_data()
    data["trees"].append(dict(data["trees"][0]))
    with pytest.raises(TreeError, match="two trees at 5 ps and 1.44 fF"):
        trees.read_trees(written(tmp_path, data))


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["trees"][3].update(r="1k"), "'1k', not a number"),
    (lambda data: data["trees"][3].pop("cb"), "malformed tree"),
    (lambda data: data.update(units={**trees.UNITS, "resistance": "kohm"}), "holds no trees"),
])
def test_garbled_trees_fail(tmp_path, damage, message):
    data = tree_data()
    damage(data)
    with pytest.raises(TreeError, match=message):
        trees.read_trees(written(tmp_path, data))


def test_missing_and_unparsed_files_fail(tmp_path):
    with pytest.raises(TreeError, match="cannot read the trees"):
        trees.read_trees(tmp_path / "absent.json")
    with pytest.raises(TreeError, match="is not JSON"):
        trees.read_trees(written(tmp_path, '{"units": '))


# PLAYBACK SUBCIRCUIT

def test_subcircuit_switches_at_the_delay_threshold_in_the_edge_sense():
    conditions = Conditions(vdd=0.7, input_rise_pct=50.0, input_fall_pct=40.0)
    rise = trees.subcircuit(CELL, "CLK", "rise", conditions)
    fall = trees.subcircuit(CELL, "CLK", "fall", conditions)
    assert "v(pin) < 0.35 ?" in rise
    assert "v(pin) > 0.28 ?" in fall


def test_instance_refuses_a_negative_element():
    elements = {"c0a": 0.4, "c0b": 0.5, "r": 2000.0, "cb": -0.01}
    with pytest.raises(TreeError, match="negative element"):
        trees.instance("XT", "n1", CELL, "CLK", "rise", elements)
    with pytest.raises(TreeError, match="lacks cb"):
        trees.instance("XT", "n1", CELL, "CLK", "rise", {"c0a": 0.4, "c0b": 0.5, "r": 2000.0})
    line = trees.instance("XT", "n1", CELL, "CLK", "rise", {**elements, "cb": 0.1})
    assert line.endswith("c0a=4e-16 c0b=5e-16 r=2000 cb=1e-16")
