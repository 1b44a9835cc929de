import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from recap import spice, tree_fit, trees
from recap.measure import Conditions
from recap.tree_fit import TreeFitError

# The fall threshold at 40% makes the falling edge cross at 60% of its swing, so a swapped fraction shows
CONDITIONS = Conditions(vdd=0.7, input_fall_pct=40.0)
CELL = "TREECELL"
SLEWS = [5.0, 20.0, 80.0]
LOADS = [1.44, 5.76]
NOMINAL = [20.0, 5.76]
A = "CLK:rise:D=0"
B = "CLK:rise:D=1"
CORNER = "CLK:rise:D=1:corner"
HELD = "CLK:rise:held"
D_HELD = "D:rise:CLK=0"


def tree(c0a, c0b, cb, tau):
    return {"c0a": c0a, "c0b": c0b, "r": tau / cb / tree_fit.OHM_FF_PS, "cb": cb}


def window(slew, load):
    return 60.0 + slew + 2.0 * load


def clk_a(edge, slew, load):
    tau = (3.0 if edge == "rise" else 5.0) + 0.5 * load
    return tree(0.6 + 0.002 * slew + 0.01 * load, 0.9 + 0.001 * slew + 0.02 * load, 0.2 + 0.001 * slew, tau)


def clk_b(edge, slew, load):
    # greater than A at the fastest slew and less at the others
    scale = 1.3 if slew == SLEWS[0] else 0.7
    elements = clk_a(edge, slew, load)
    return tree(elements["c0a"] * scale, elements["c0b"] * scale, 0.25, 4.0 + 0.3 * load)


def held(edge, slew, load):
    return tree(0.5, 0.55 + 0.001 * slew, 0.1, 2.0)


def d_held(edge, slew, load):
    return tree(0.3 + 0.001 * slew, 0.35 + 0.002 * slew, 0.05 + 0.0005 * slew, 1.5 if edge == "rise" else 2.5)


def record(edge, slew, load, elements, conditions=CONDITIONS):
    fraction, vdd = conditions.crossing_fraction(edge), conditions.vdd
    tail = window(slew, load)
    q1, q2, q3 = tree_fit.tree_charges(conditions.ramp(slew), fraction, vdd, tail, **elements)
    c1, c2 = q1 / (fraction * vdd), q2 / ((1 - fraction) * vdd)
    tau = elements["r"] * elements["cb"] * tree_fit.OHM_FF_PS
    return {"edge": edge, "c": c1 * fraction + c2 * (1 - fraction), "c1": c1, "c2": c2, "c3": q3 / vdd,
            "half": tau * (math.log(2) - math.log1p(math.exp(-tail / tau))), "quiet": tail, "outputs": {}}


STATES = {A: clk_a, B: clk_b, CORNER: clk_a, HELD: held, D_HELD: d_held}


def summary(states=None, full=(A, B), reverse=False):
    states = dict(STATES, **(states or {}))
    points = {A: (SLEWS, LOADS), B: (SLEWS, LOADS), CORNER: ([SLEWS[0]], [LOADS[0]]), HELD: (SLEWS, [NOMINAL[1]]),
              D_HELD: (SLEWS, [NOMINAL[1]])}
    runs = [{"state": key, "slew": slew, "load": load, "points": 100,
             "edges": [record("rise", slew, load, states[key]("rise", slew, load)),
                       record("fall", slew, load, states[key]("fall", slew, load))]}
            for key, (slews, loads) in points.items() for slew in slews for load in loads]
    slowest = [
        {"pin": "CLK", "output": "QN", "timing_type": "rising_edge", "timing_sense": "non_unate", "when": None,
         "output_edge": "fall", "states": [{"state": A, "index": 0}, {"state": B, "index": 0},
                                           {"state": CORNER, "index": 0}]},
        {"pin": "CLK", "output": "QN", "timing_type": "rising_edge", "timing_sense": "non_unate", "when": None,
         "output_edge": "rise", "states": [{"state": A, "index": 1}]},
    ]
    full = list(full)
    if reverse:
        runs.reverse()
        slowest.reverse()
        for entry in slowest:
            entry["states"].reverse()
        full.reverse()
    pins = {
        "CLK": {"two_dimensional": True, "slews": SLEWS, "loads": LOADS, "nominal": NOMINAL, "full": full,
                "corner": [CORNER], "held": {"rise": {"greatest": {"state": HELD, "index": 0}},
                                             "fall": {"greatest": {"state": HELD, "index": 1}}}},
        "D": {"two_dimensional": False, "slews": SLEWS, "loads": LOADS, "nominal": NOMINAL, "full": [],
              "corner": [], "held": {"rise": {"greatest": {"state": D_HELD, "index": 0}},
                                     "fall": {"greatest": {"state": D_HELD, "index": 1}}}},
    }
    return {"cell": CELL, "states": {}, "pins": pins, "runs": runs, "slowest": slowest}


def fitted(data):
    return {(row["pin"], row["edge"], row["slew"], row["load"]): row for row in data["trees"]}


# CLOSED FORMS

def test_closed_forms_by_hand_at_one_point():
    # C0a 1 fF, C0b 3 fF, R 10 kohm, Cb 0.5 fF (tau 5 ps), T 20 ps, f 0.5, V 0.7 V, W 170 ps:
    # vb(10 ps) = 0.035 V/ps * (10 - 5 * (1 - e^-2)) ps = 0.198684 V and vb(20 ps) = 0.528205 V
    q1, q2, q3 = tree_fit.tree_charges(20.0, 0.5, 0.7, 170.0, 1.0, 3.0, 10000.0, 0.5)
    assert q1 == pytest.approx(1.0 * 0.35 + 0.5 * 0.198684, abs=1e-6)
    assert q2 == pytest.approx(3.0 * 0.35 + 0.5 * (0.528205 - 0.198684), abs=1e-6)
    assert q3 == pytest.approx(0.5 * (0.7 - 0.528205), abs=1e-6)
    assert tree_fit.tree_half_time(170.0, 10000.0, 0.5) == pytest.approx(5.0 * math.log(2), rel=1e-9)


def test_closed_forms_without_a_branch_give_a_plain_capacitor():
    assert tree_fit.tree_charges(20.0, 0.6, 0.7, 100.0, 2.0, 2.0, 1000.0, 0.0) == pytest.approx((0.84, 0.56, 0.0))
    assert tree_fit.tree_half_time(100.0, 1000.0, 0.0) == 0.0


def test_a_slow_branch_follows_its_series_without_cancellation():
    # tau 1e6 ps against a 5 ps ramp: vb(T) = V*T/(2 tau) to first order, so Q2 of the branch is about
    # Cb*V*T*(1 - f^2)/(2 tau)
    q1, q2, q3 = tree_fit.tree_charges(5.0, 0.5, 0.7, 50.0, 0.0, 0.0, 1e9, 1.0)
    assert q2 == pytest.approx(1.0 * 0.7 * 5.0 * 0.75 / 2e6, rel=1e-5)
    assert q1 == pytest.approx(1.0 * 0.7 * 5.0 * 0.25 / 2e6, rel=1e-5)


def test_linear_tree_of_one_branch_is_the_switched_tree_with_one_pin_capacitor():
    one = tree_fit.linear_tree_charges(30.0, 0.6, 0.7, 120.0, 1.5, [(8000.0, 0.4)])
    assert one == pytest.approx(tree_fit.tree_charges(30.0, 0.6, 0.7, 120.0, 1.5, 1.5, 8000.0, 0.4), rel=1e-14)
    two = tree_fit.linear_tree_charges(30.0, 0.6, 0.7, 120.0, 1.5, [(8000.0, 0.4), (200.0, 0.1)])
    alone = tree_fit.tree_charges(30.0, 0.6, 0.7, 120.0, 0.0, 0.0, 200.0, 0.1)
    assert two == pytest.approx([a + b for a, b in zip(one, alone)], rel=1e-14)


@pytest.mark.parametrize("tau", [0.05, 3.0, 400.0])
def test_the_study_slope_in_tau_matches_a_difference(tau):
    slopes = tree_fit._unit_branch_slope(20.0, 0.6, 0.7, 150.0, tau)
    step = tau * 1e-6
    upper = tree_fit._unit_branch(20.0, 0.6, 0.7, 150.0, tau + step)
    lower = tree_fit._unit_branch(20.0, 0.6, 0.7, 150.0, tau - step)
    for slope, high, low in zip(slopes, upper, lower):
        assert float(slope) == pytest.approx(float(high - low) / (2 * step), rel=1e-5, abs=1e-12)


# TIME CONSTANT

def test_time_constant_reproduces_the_mean_half_time():
    windows = [50.0, 170.0, 400.0]
    halves = [tree_fit.tree_half_time(w, 12000.0, 0.5) for w in windows]
    assert tree_fit.fit_time_constant(halves, windows) == pytest.approx(6.0, rel=1e-12)
    # a mean above every single half-time still has its tau when it stays under half the window
    tau = tree_fit.fit_time_constant([20.0, 30.0], [100.0, 100.0])
    assert tree_fit.tree_half_time(100.0, tau / tree_fit.OHM_FF_PS, 1.0) == pytest.approx(25.0, rel=1e-12)


def test_no_time_constant_past_half_the_window():
    assert tree_fit.fit_time_constant([50.0 + 1e-9], [100.0]) is None
    assert tree_fit.fit_time_constant([50.0 - 1e-3], [100.0]) > 1e3
    assert tree_fit.fit_time_constant([0.0], [100.0]) is None


# FIT

def test_fit_reproduces_known_elements_and_recovers_tau():
    data = tree_fit.fit_library({CELL: summary(full=(A,))}, CONDITIONS, "lib")
    assert not data["misses"]
    found = fitted(data)
    expected = {("CLK", "rise"): clk_a, ("CLK", "fall"): clk_a, ("D", "rise"): d_held, ("D", "fall"): d_held}
    assert len(found) == 2 * len(SLEWS) * len(LOADS) + 2 * len(SLEWS)
    for (pin, edge, slew, load), row in found.items():
        elements = expected[(pin, edge)](edge, slew, load)
        for name in trees.ELEMENTS:
            assert row[name] == pytest.approx(elements[name], rel=1e-9, abs=1e-12), (pin, edge, slew, load, name)
        tau = row["r"] * row["cb"] * tree_fit.OHM_FF_PS
        assert tau == pytest.approx(elements["r"] * elements["cb"] * tree_fit.OHM_FF_PS, rel=1e-9)
    assert {(row["state"], row["index"]) for row in data["trees"] if row["pin"] == "D"} == {(D_HELD, 0), (D_HELD, 1)}
    assert {row["load"] for row in data["trees"] if row["pin"] == "D"} == {NOMINAL[1]}
    assert {(row["edge"], row["index"]) for row in data["trees"] if row["pin"] == "CLK"} == {("rise", 0), ("fall", 1)}


def test_a_pin_edge_without_switching_states_takes_the_greatest_held_state():
    data = tree_fit.fit_library({CELL: summary(full=())}, CONDITIONS, "lib")
    rows = [row for row in data["trees"] if row["pin"] == "CLK"]
    assert {(row["state"], row["load"]) for row in rows} == {(HELD, NOMINAL[1])}
    assert fitted(data)[("CLK", "fall", 80.0, 5.76)]["c0b"] == pytest.approx(held("fall", 80.0, 5.76)["c0b"],
                                                                                rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_state_with_the_greater_charge_is_kept_in_either_order(reverse):
    data = tree_fit.fit_library({CELL: summary(reverse=reverse)}, CONDITIONS, "lib")
    for (pin, edge, slew, load), row in fitted(data).items():
        if (pin, edge) != ("CLK", "rise"):
            continue
        wanted, elements = (B, clk_b) if slew == SLEWS[0] else (A, clk_a)
        assert row["state"] == wanted, (slew, load)
        assert row["r"] == pytest.approx(elements(edge, slew, load)["r"], rel=1e-9)
    assert data == tree_fit.fit_library({CELL: summary(reverse=not reverse)}, CONDITIONS, "lib")


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_charges_keep_the_greater_state_key(reverse):
    data = tree_fit.fit_library({CELL: summary(states={B: clk_a}, reverse=reverse)}, CONDITIONS, "lib")
    assert {row["state"] for row in data["trees"] if (row["pin"], row["edge"]) == ("CLK", "rise")} == {B}


def test_corner_states_are_no_candidates():
    data = tree_fit.fit_library({CELL: summary(states={CORNER: lambda e, s, l: tree(9.0, 9.0, 1.0, 3.0)})},
                                CONDITIONS, "lib")
    assert CORNER not in {row["state"] for row in data["trees"]}


def at_point(function, slew, load, **changed):
    # the rising edge's elements at one point, with tau kept
    def elements(edge, s, l):
        values = function(edge, s, l)
        if edge != "rise" or (s, l) != (slew, load):
            return values
        tau = values["r"] * values["cb"] * tree_fit.OHM_FF_PS
        return tree(**{"c0a": values["c0a"], "c0b": values["c0b"], "cb": values["cb"], "tau": tau, **changed})
    return elements


@pytest.mark.parametrize("changed, reason", [
    ({"c0a": -1e-6}, "C0a -1e-06 fF at 20 ps and 5.76 fF"),
    ({"c0b": -1e-6}, "C0b -1e-06 fF at 20 ps and 5.76 fF"),
    ({"cb": -1e-6}, "tail charge c3 -.* fF, so R is undefined at 20 ps and 5.76 fF"),
])
def test_an_element_just_past_zero_is_a_miss(changed, reason):
    data = tree_fit.fit_library({CELL: summary(states={A: at_point(clk_a, 20.0, 5.76, **changed)}, full=(A,))},
                                CONDITIONS, "lib")
    assert not [row for row in data["trees"] if (row["pin"], row["edge"]) == ("CLK", "rise")]
    [miss] = data["misses"]
    assert (miss["cell"], miss["pin"], miss["edge"], miss["slew"], miss["load"]) == (CELL, "CLK", "rise", 20.0, 5.76)
    assert re.fullmatch(reason, miss["reason"]), miss["reason"]
    assert miss["points"] == 1 and miss["state"] == A
    if "cb" in changed:
        assert miss["r"] is None and miss["cb"] < 0
    else:
        name = next(iter(changed))
        assert miss[name] == pytest.approx(-1e-6, rel=1e-6)
    assert len([row for row in data["trees"] if (row["pin"], row["edge"]) == ("CLK", "fall")]) == 6


@pytest.mark.parametrize("changed", [{"c0a": 1e-6}, {"c0b": 1e-6}, {"cb": 1e-6}])
def test_an_element_just_inside_zero_gives_a_tree(changed):
    data = tree_fit.fit_library({CELL: summary(states={A: at_point(clk_a, 20.0, 5.76, **changed)}, full=(A,))},
                                CONDITIONS, "lib")
    assert not data["misses"]
    row = fitted(data)[("CLK", "rise", 20.0, 5.76)]
    name = next(iter(changed))
    assert row[name] == pytest.approx(1e-6, rel=1e-6)
    assert row["r"] > 0


def test_a_half_time_past_half_the_tail_window_is_a_miss():
    damaged = summary(full=(A,))
    for run in damaged["runs"]:
        if run["state"] == A and run["load"] == LOADS[0]:
            run["edges"][0]["half"] = run["edges"][0]["quiet"] / 2 + 0.01
    [miss] = tree_fit.fit_library({CELL: damaged}, CONDITIONS, "lib")["misses"]
    assert miss["reason"].startswith("no time constant gives the mean half-time")
    assert miss["points"] == len(SLEWS) and miss["c0a"] is None


def test_a_miss_is_kept_only_where_its_state_is_kept():
    # B's negative C0a lies at a slew where A carries more charge, so the tree stands
    def negative(edge, slew, load):
        values = clk_b(edge, slew, load)
        return values if slew == SLEWS[0] else {**values, "c0a": -0.01}
    data = tree_fit.fit_library({CELL: summary(states={B: negative})}, CONDITIONS, "lib")
    assert not data["misses"]


# DAMAGED SUMMARIES

def damage_record(name, value, run=0):
    def change(data):
        edge = data["runs"][run]["edges"][0]
        if value is None:
            del edge[name]
        else:
            edge[name] = value
    return change


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.pop("runs"), "the summary of TREECELL has no runs"),
    (lambda data: data.pop("slowest"), "the summary of TREECELL has no slowest"),
    (lambda data: data["pins"]["D"].pop("held"), "TREECELL D has no held"),
    (lambda data: data["pins"]["CLK"].update(slews="5, 20"), "TREECELL CLK slews is '5, 20', not a list"),
    (lambda data: data["runs"].pop(2), "state CLK:rise:D=0 has no run at 20 ps and 1.44 fF"),
    (damage_record("c3", None), "has no c3"),
    (damage_record("quiet", None), "has no quiet"),
    (damage_record("half", "3.1"), "half is '3.1', not a number"),
    (damage_record("c1", float("nan")), "c1 is nan, not a number"),
    (damage_record("half", 500.0), "the half-time 500 ps lies outside the tail window"),
    (damage_record("half", 0.0), "the half-time 0 ps lies outside the tail window"),
    (damage_record("quiet", 0.0), "the tail window is 0 ps"),
    (lambda data: data["slowest"][0]["states"][0].update(index=2), "CLK:rise:D=0 at 5 ps and 1.44 fF: no edge 2"),
    (lambda data: data.update(pins=["CLK"]), "pins is ['CLK'], not a table of pins"),
    (damage_record("edge", "fall", run=2), "CLK:rise:D=0 at 20 ps and 1.44 fF edge 0 is a 'fall' edge, not rise"),
])
def test_a_garbled_or_missing_summary_field_fails_by_name(damage, message):
    data = summary()
    damage(data)
    with pytest.raises(TreeFitError, match=re.escape(message)):
        tree_fit.fit_library({CELL: data}, CONDITIONS, "lib")


def test_a_summary_under_another_cell_name_fails():
    with pytest.raises(TreeFitError, match="the summary given for OTHER is of TREECELL"):
        tree_fit.fit_library({"OTHER": summary()}, CONDITIONS, "lib")
    with pytest.raises(TreeFitError, match="no cell summaries"):
        tree_fit.fit_library({}, CONDITIONS, "lib")


# FILES

def miss_summary():
    return summary(states={A: at_point(clk_a, 20.0, 5.76, c0a=-1e-6)}, full=(A,))


def test_written_trees_read_back_and_look_up(tmp_path):
    data = tree_fit.write_trees({CELL: miss_summary()}, CONDITIONS, tmp_path, "lib")
    path = tmp_path / "lib_trees.json"
    written = json.loads(path.read_text())
    assert written == json.loads(json.dumps(data))
    assert (written["generator"], written["units"], written["library"]) == ("recap lib", trees.UNITS, "lib")
    assert Conditions(**written["conditions"]) == CONDITIONS
    found = trees.read_trees(path)
    for row in written["trees"]:
        got = found.lookup(CELL, row["pin"], row["edge"], row["slew"], row["load"])
        assert got == {name: row[name] for name in trees.ELEMENTS}
    # off the grid in the last interval of both axes
    rows = fitted(written)
    x, y = 0.37, 0.6
    slew, load = 20.0 + x * 60.0, 1.44 + y * 4.32
    corners = [rows[("CLK", "fall", s, l)] for s, l in ((20.0, 1.44), (20.0, 5.76), (80.0, 1.44), (80.0, 5.76))]
    weights = ((1 - x) * (1 - y), (1 - x) * y, x * (1 - y), x * y)
    got = found.lookup(CELL, "CLK", "fall", slew, load)
    for name in trees.ELEMENTS:
        assert got[name] == pytest.approx(sum(w * c[name] for w, c in zip(weights, corners)), rel=1e-12)
    assert found.lookup(CELL, "D", "rise", 20.0, 40.0)["c0b"] == pytest.approx(d_held("rise", 20.0, 0)["c0b"],
                                                                               rel=1e-9)
    assert found.state(CELL, "D", "fall", 20.0, 1.0) == (D_HELD, 1)
    with pytest.raises(trees.TreeError, match="as a miss .C0a -1e-06 fF at 20 ps and 5.76 fF"):
        found.lookup(CELL, "CLK", "rise", 20.0, 5.76)


def test_the_cell_deck_holds_a_subcircuit_for_each_pin_and_edge_with_trees(tmp_path):
    tree_fit.write_trees({CELL: miss_summary()}, CONDITIONS, tmp_path, "lib")
    text = (tmp_path / f"{CELL}.sp").read_text()
    assert text.splitlines()[0].startswith("* Generated by recap lib: ")
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert names == [trees.subcircuit_name(CELL, "CLK", "fall"), trees.subcircuit_name(CELL, "D", "rise"),
                     trees.subcircuit_name(CELL, "D", "fall")]
    assert trees.subcircuit(CELL, "D", "fall", CONDITIONS) in text


def test_a_failed_fit_writes_nothing(tmp_path):
    tree_fit.write_trees({CELL: summary()}, CONDITIONS, tmp_path, "lib")
    before = {str(path): path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    assert set(before) == {str(tmp_path / name) for name in ("lib_trees.json", f"{CELL}.sp", "fitted/lib_trees.json")}
    damaged = summary()
    del damaged["runs"][0]["edges"][0]["c3"]
    with pytest.raises(TreeFitError, match="has no c3"):
        tree_fit.write_trees({CELL: damaged}, CONDITIONS, tmp_path, "lib")
    assert {str(path): path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()} == before


def test_the_fitted_trees_keep_what_the_benches_left_out(tmp_path):
    entry = {"cell": CELL, "pin": "CLK", "edge": "rise", "bench": "tree_pin", "figure": "worst ratio of half",
             "value": 2.5, "bound": 1.0, "point": "6.85 ps and 5.76 fF"}
    written = tree_fit.write_trees({CELL: summary()}, CONDITIONS, tmp_path, "lib", [entry])
    fitted = json.loads((tmp_path / "fitted" / "lib_trees.json").read_text())
    assert len(fitted["trees"]) > len(written["trees"])
    assert {(row["pin"], row["edge"]) for row in fitted["trees"]} - {(row["pin"], row["edge"]) for row in
                                                                     written["trees"]} == {("CLK", "rise")}


# COMMITTED COPY

def committed_pair(tmp_path):
    tree_fit.write_trees({CELL: miss_summary()}, CONDITIONS, tmp_path, "lib")
    fresh, committed = tmp_path / "lib_trees.json", tmp_path / "committed.json"
    tree_fit.write_committed(fresh, committed)
    return fresh, committed


def numbers(value):
    if isinstance(value, float):
        yield value
    elif isinstance(value, dict):
        for item in value.values():
            yield from numbers(item)
    elif isinstance(value, list):
        for item in value:
            yield from numbers(item)


def test_the_committed_copy_has_five_digits_and_matches_its_build(tmp_path):
    fresh, committed = committed_pair(tmp_path)
    values = list(numbers(json.loads(committed.read_text())))
    assert values and all(value == float(f"{value:.5g}") for value in values)
    assert any(value != float(f"{value:.5g}") for value in numbers(json.loads(fresh.read_text())))
    assert tree_fit.first_difference(fresh, committed) is None
    tree_fit.check_committed(fresh, committed)
    assert trees.read_trees(committed).lookup(CELL, "D", "rise", 5.0, 1.0)["cb"] == pytest.approx(0.0525)


def test_a_changed_element_in_the_committed_copy_is_named(tmp_path):
    fresh, committed = committed_pair(tmp_path)
    data = json.loads(committed.read_text())
    row = next(row for row in data["trees"] if (row["pin"], row["edge"], row["slew"], row["load"])
               == ("CLK", "fall", 20.0, 1.44))
    old = row["r"]
    row["r"] = float(f"{old * 1.0001:.5g}")
    committed.write_text(json.dumps(data))
    with pytest.raises(TreeFitError, match=re.escape(
            f"tree TREECELL CLK fall at 20 ps and 1.44 fF: r fresh {old!r}, committed {row['r']!r}")):
        tree_fit.check_committed(fresh, committed)


def test_a_tree_or_miss_in_one_copy_only_is_named(tmp_path):
    fresh, committed = committed_pair(tmp_path)
    data = json.loads(committed.read_text())
    dropped = data["trees"].pop()
    data["misses"] = []
    committed.write_text(json.dumps(data))
    assert tree_fit.first_difference(fresh, committed) == (
        f"tree TREECELL {dropped['pin']} {dropped['edge']} at {dropped['slew']:g} ps and {dropped['load']:g} fF: "
        "in the fresh build only")
    data["trees"].append(dropped)
    committed.write_text(json.dumps(data))
    assert tree_fit.first_difference(fresh, committed) == "miss TREECELL CLK rise: in the fresh build only"


def test_an_unreadable_committed_copy_fails(tmp_path):
    fresh, committed = committed_pair(tmp_path)
    committed.write_text('{"trees": ')
    with pytest.raises(TreeFitError, match="is not JSON"):
        tree_fit.check_committed(fresh, committed)
    with pytest.raises(TreeFitError, match="cannot read the trees"):
        tree_fit.check_committed(fresh, tmp_path / "absent.json")


# LINEAR TREE STUDY

def linear(c0, r, cb):
    return lambda edge, slew, load: {"c0a": c0, "c0b": c0, "r": r, "cb": cb}


def test_the_study_recovers_a_one_branch_linear_tree():
    known = summary(states={A: linear(1.2, 15000.0, 0.4), D_HELD: linear(0.4, 25000.0, 0.08)}, full=(A,))
    rows, worst = tree_fit.linear_study({CELL: known}, CONDITIONS)
    assert {(row["pin"], row["edge"], row["load"], row["branches"]) for row in rows} == {
        (pin, edge, load, branches) for pin, loads in (("CLK", LOADS), ("D", [NOMINAL[1]]))
        for edge in ("rise", "fall") for load in loads for branches in (1, 2)}
    for row in rows:
        if row["branches"] == 1 and row["pin"] == "CLK" and row["edge"] == "rise":
            assert row["elements"]["c0"] == pytest.approx(1.2, rel=1e-9)
            assert row["elements"]["r1"] == pytest.approx(15000.0, rel=1e-9)
            assert row["elements"]["cb1"] == pytest.approx(0.4, rel=1e-9)
        if row["branches"] == 1 and row["pin"] == "D":
            assert (row["elements"]["c0"], row["elements"]["r1"], row["elements"]["cb1"]) == pytest.approx(
                (0.4, 25000.0, 0.08), rel=1e-9)
        assert max(row["error_pct"].values()) < 1e-6, row
    assert rows == tree_fit.linear_study({CELL: known}, CONDITIONS)[0]
    assert {(entry["pin"], entry["branches"]) for entry in worst} == {("CLK", 1), ("CLK", 2), ("D", 1), ("D", 2)}


def test_the_study_misses_a_switched_tree():
    rows, worst = tree_fit.linear_study({CELL: summary(full=(A,))}, CONDITIONS, branch_counts=(1,))
    # C0b of A lies 0.3 fF and more above C0a, which no fixed capacitor follows
    assert max(entry["worst"] for entry in worst if entry["pin"] == "CLK") > 5.0


@pytest.mark.parametrize("reverse", [False, True])
def test_pin_worst_takes_the_greatest_error_of_each_window(reverse):
    rows = [{"cell": CELL, "pin": "CLK", "edge": "rise", "load": 1.44, "branches": 1,
             "error_pct": {"q1": 3.0, "q2": 1.0, "q3": 7.0}},
            {"cell": CELL, "pin": "CLK", "edge": "fall", "load": 1.44, "branches": 1,
             "error_pct": {"q1": 2.0, "q2": 4.0, "q3": 6.0}}]
    if reverse:
        rows.reverse()
    assert tree_fit.pin_worst(rows) == [{"cell": CELL, "pin": "CLK", "branches": 1, "q1": 3.0, "q2": 4.0,
                                         "q3": 7.0, "worst": 7.0}]


def test_the_study_names_a_load_without_charge_and_fits_the_others():
    damaged = summary(states={A: at_point(clk_a, 20.0, 5.76, cb=-1e-6)}, full=(A,))
    rows, worst = tree_fit.linear_study({CELL: damaged}, CONDITIONS)
    skipped = [row for row in rows if row["branches"] is None]
    assert [(row["pin"], row["edge"], row["load"]) for row in skipped] == [("CLK", "rise", 5.76)]
    assert skipped[0]["skipped"].startswith("a window charge of -")
    assert any(row["pin"] == "CLK" and row["edge"] == "rise" and row["load"] == 1.44 for row in rows
               if row["branches"] is not None)
    with pytest.raises(TreeFitError, match="needs positive window charges"):
        tree_fit.fit_linear_tree([tree_fit.Summary(damaged, CONDITIONS).point("CLK", A, 0, 20.0, 5.76, "rise")], 1)


# PLAYBACK IN NGSPICE

def playback(folder, edge, elements, ramp, tail, conditions=CONDITIONS):
    # An ideal ramp into the playback subcircuit, with a collinear breakpoint at 0.1% of the ramp after each
    # corner so that the step across the current's jump stays short
    vdd, start = conditions.vdd, 10.0
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    corners = spice.ramp_fractions() + [1 + spice.RAMP_START]
    ramp_points = " ".join(f"{start + ramp * x:.9g}p {low + (high - low) * min(x, 1.0):.9g}" for x in corners)
    middle = start + ramp * conditions.crossing_fraction(edge)
    end = start + ramp
    rows = [{"cell": CELL, "pin": "CLK", "edge": edge}]
    (folder / f"{CELL}.sp").write_text(tree_fit.deck_text(CELL, rows, conditions, "lib_trees.json"))
    deck = "\n".join([
        "* RC-branch tree playback under an ideal ramp",
        f".include {CELL}.sp",
        f"VIN src 0 PWL(0 {low:g} {start:g}p {low:g} {ramp_points})",
        "VSENSE src pin 0",
        trees.instance("XTREE", "pin", CELL, "CLK", edge, elements),
        ".control",
        "set num_threads=1",
        f"tran 0.001p {end + tail:.9g}p 0 0.01p",
        f"meas tran q1 integ i(VSENSE) from={start:g}p to={middle:.9g}p",
        f"meas tran q2 integ i(VSENSE) from={middle:.9g}p to={end:.9g}p",
        f"meas tran q3 integ i(VSENSE) from={end:.9g}p to={end + tail:.9g}p",
        "let charge = integ(i(VSENSE))",
        f"meas tran qend find charge at={end:.9g}p",
        f"meas tran qquiet find charge at={end + tail:.9g}p",
        "let halfway = (qend + qquiet) / 2",
        f"meas tran thalf when charge=halfway from={end:.9g}p" if elements["cb"] > 0 else "let thalf = 0",
        "print q1 q2 q3 thalf",
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "playback.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "playback.sp"], cwd=folder, capture_output=True, text=True,
                            check=False, env=spice.ngspice_environment(), timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"^(q1|q2|q3|thalf) = (\S+)$", result.stdout, re.M))
    assert set(values) == {"q1", "q2", "q3", "thalf"}, result.stdout[-2000:]
    sign = 1.0 if edge == "rise" else -1.0
    charges = [sign * float(values[name]) / 1e-15 for name in ("q1", "q2", "q3")]
    return charges, float(values["thalf"]) / 1e-12 - end


def test_playback_of_a_plain_capacitor_gives_it_in_every_window(tmp_path):
    charges, _ = playback(tmp_path, "rise", {"c0a": 2.0, "c0b": 2.0, "r": 1000.0, "cb": 0.0}, 20.0, 100.0)
    f, vdd = CONDITIONS.crossing_fraction("rise"), CONDITIONS.vdd
    assert charges[0] / (f * vdd) == pytest.approx(2.0, rel=1e-3)
    assert charges[1] / ((1 - f) * vdd) == pytest.approx(2.0, rel=1e-3)
    assert abs(charges[2]) < 1e-3 * 2.0 * vdd


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_playback_of_one_branch_follows_the_closed_forms(tmp_path, edge):
    # C0a and C0b differ, so a switch at the wrong level or in the wrong sense shows in Q1 and Q2
    elements = {"c0a": 1.0, "c0b": 3.0, "r": 10000.0, "cb": 0.5}
    charges, half = playback(tmp_path, edge, elements, 20.0, 170.0)
    expected = tree_fit.tree_charges(20.0, CONDITIONS.crossing_fraction(edge), CONDITIONS.vdd, 170.0, **elements)
    for got, wanted in zip(charges, expected):
        assert got == pytest.approx(wanted, rel=5e-3)
    assert half == pytest.approx(tree_fit.tree_half_time(170.0, 10000.0, 0.5), rel=5e-3)


# LEFT OUT AFTER THE BENCHES

def pin_rows(path, ratios):
    path.write_text("pin,edge,slew,load,figure,tree,direct,ratio,state\n" + "".join(
        f"{pin},{edge},6.85,5.76,half,1,1,{ratio},s\n" for (pin, edge), ratio in ratios.items()))
    return path


def stage_rows(path, errors):
    path.write_text("case,receiver,pin,edge,input_slew_ps,model,delay_error_pct,slew_error_pct\n" + "".join(
        f"case,{cell},{pin},{edge},6.85,{model},{delay},{slew}\n"
        for (cell, pin, edge, model), (delay, slew) in errors.items()))
    return path


def test_bench_misses_just_past_each_bound_and_the_worst_of_two(tmp_path):
    pins = pin_rows(tmp_path / "tree_pin_CELL.csv", {("A", "rise"): 1.001, ("A", "fall"): 1.0, ("B", "rise"): 0.5})
    stage = stage_rows(tmp_path / "tree_stage.csv", {
        ("CELL", "B", "rise", "tree"): (-1.001, 2.0), ("CELL", "B", "fall", "tree"): (0.999, -3.001),
        ("CELL", "C", "rise", "tree"): (1.0, 3.0), ("CELL", "C", "fall", "two_piece"): (9.0, 9.0)})
    found, judged = tree_fit.bench_misses([pins], stage)
    assert [(e["pin"], e["edge"], e["bench"], e["figure"]) for e in found] == [
        ("A", "rise", "tree_pin", "worst ratio of half"), ("B", "fall", "tree_stage", "slew error in %"),
        ("B", "rise", "tree_stage", "delay error in %")]
    assert ("CELL", "C", "rise") in judged and ("CELL", "C", "fall") not in judged


@pytest.mark.parametrize("first, second", [((2.0, 4.0), (6.1, 0.5)), ((6.1, 0.5), (2.0, 4.0))])
def test_bench_misses_keep_the_worst_against_its_bound_in_either_order(tmp_path, first, second):
    stage = stage_rows(tmp_path / "tree_stage.csv", {("CELL", "A", "rise", "tree"): first})
    (tmp_path / "tree_stage.csv").write_text(stage.read_text() + f"case,CELL,A,rise,40,tree,{second[0]},{second[1]}\n")
    [entry], _ = tree_fit.bench_misses([], stage)
    assert (entry["figure"], entry["value"]) == ("delay error in %", 6.1)


def test_garbled_bench_rows_fail(tmp_path):
    pins = tmp_path / "tree_pin_CELL.csv"
    pins.write_text("pin,edge,slew,load,figure,tree,direct,ratio,state\nA,rise,6.85,5.76,half,1,1,high,s\n")
    with pytest.raises(TreeFitError, match="unparsed row"):
        tree_fit.bench_misses([pins], None)
    (tmp_path / "empty.csv").write_text("pin,edge\n")
    with pytest.raises(TreeFitError, match="holds no row"):
        tree_fit.bench_misses([tmp_path / "empty.csv"], None)
    with pytest.raises(TreeFitError, match="cannot read"):
        tree_fit.bench_misses([tmp_path / "absent.csv"], None)


def test_left_out_list_keeps_unjudged_entries_and_drops_a_tree_that_now_passes(tmp_path):
    path = tmp_path / "left_out.json"
    entry = {"bench": "tree_pin", "figure": "worst ratio of half", "value": 2.0, "bound": 1.0, "point": "p"}
    earlier = [{"cell": "CELL", "pin": "A", "edge": "rise", **entry}, {"cell": "CELL", "pin": "B", "edge": "rise", **entry}]
    kept = tree_fit.write_left_out(earlier, [], {("CELL", "B", "rise")}, path)
    assert [(e["pin"], e["edge"]) for e in kept] == [("A", "rise")]
    assert tree_fit.read_left_out(path) == kept
    assert tree_fit.read_left_out(tmp_path / "absent.json") == []
    path.write_text('{"left_out": [{"cell": "CELL"}]}')
    with pytest.raises(TreeFitError, match="has no pin"):
        tree_fit.read_left_out(path)


def test_a_tree_left_out_after_the_benches_is_written_as_a_miss():
    entry = {"cell": CELL, "pin": "CLK", "edge": "rise", "bench": "tree_pin", "figure": "worst ratio of half",
             "value": 2.5, "bound": 1.0, "point": "6.85 ps and 5.76 fF"}
    data = tree_fit.fit_library({CELL: summary()}, CONDITIONS, "lib", [entry])
    assert not [row for row in data["trees"] if (row["pin"], row["edge"]) == ("CLK", "rise")]
    [miss] = [miss for miss in data["misses"] if (miss["pin"], miss["edge"]) == ("CLK", "rise")]
    assert miss["reason"] == "left out after tree_pin: worst ratio of half 2.5 against 1 at 6.85 ps and 5.76 fF"
    with pytest.raises(TreeFitError, match="names TREECELL CLK up, which the fit does not know"):
        tree_fit.fit_library({CELL: summary()}, CONDITIONS, "lib", [{**entry, "edge": "up"}])


# PLANTED FAULT

def test_planted_kilo_ohm_patch_writes_each_branch_resistor_a_thousand_times_low(tmp_path):
    root = Path(__file__).resolve().parent.parent
    shutil.copytree(root / "recap", tmp_path / "recap")
    patch = root / "tests" / "faults" / "tree_branch_kilo_ohm.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    call = "from recap import tree_fit; print(tree_fit.branch_elements(20.0, 0.5, 0.7, 200.0, (0.3, 0.4, 0.05), 8.0)['r'])"
    patched = subprocess.run([sys.executable, "-c", call], cwd=tmp_path, capture_output=True, text=True, check=True)
    clean = tree_fit.branch_elements(20.0, 0.5, 0.7, 200.0, (0.3, 0.4, 0.05), 8.0)["r"]
    assert float(patched.stdout) == pytest.approx(clean / 1000, rel=1e-12)
