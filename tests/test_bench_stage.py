import subprocess
from pathlib import Path
from string import Template

import numpy
import pytest

from recap import characterise
from recap.bench import stage
from recap.bench.common import load_library
from recap.bench.stage import Case, Load, Side, StageError
from recap.kit import Kit
from recap.liberty import Table, read
from recap.spice import ngspice_environment
from recap.bench.tree_stage import NET as TREE_NET
from recap.stage import NET
from recap.trees import TreeError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "recap_asap7_seq_R_TT.lib"
HAND_DECK = ROOT / "tests" / "cases" / "stage" / "inverter_dffhqnx2_clk_rise.sp"
TREE_DECK = ROOT / "tests" / "cases" / "stage" / "inverter_tree_fall.sp"
FLOP = "DFFHQNx2_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
RISE_STATE = "CLK:rise:D=0:IQN=0,IQNN=1"
HAND_TOLERANCE_PS = 0.01


@pytest.fixture(scope="module")
def written():
    return load_library(LIBRARY)


@pytest.fixture(scope="module")
def states():
    plan = characterise.plan_cell(read(Kit().liberty).library, FLOP)
    return {state.key: state.to_dict() for state in plan.states["CLK"]}


@pytest.fixture(scope="module")
def setup(written, tmp_path_factory):
    case = Case(stage.INVERTER, INVERTER, FLOP, "CLK", 1)
    return stage.prepare(written, Kit(), [case], tmp_path_factory.mktemp("cells"))


def side(state, edge="rise", index=0, c1=None, c2=None):
    return Side(edge, state, index, "test", 0.47, 0.34, 0.47, c1, c2)


def session(setup, state_side, loads, slew, values, name, count=1, net=NET):
    case = Case(stage.INVERTER, INVERTER, FLOP, "CLK", count)
    return stage.session_for(setup, case, state_side, loads, slew, values, name, net)


# CASES

def test_library_of_an_unknown_kit_fails(written, tmp_path):
    text = LIBRARY.read_text().replace("library (recap_asap7_seq_R_TT)", "library (other_R_TT)", 1)
    assert text != LIBRARY.read_text()
    path = tmp_path / "other.lib"
    path.write_text(text)
    with pytest.raises(StageError, match="does not name a kit"):
        stage.library_kit(load_library(path))



# TABLE LOOKUP

def corner_table():
    # Corners 1, 2, 4 and 7 all differ, and the middle row and column are off the plane through them
    return Table([10.0, 20.0, 40.0], [1.0, 3.0, 7.0], [[1.0, 1.5, 2.0], [2.5, 3.5, 4.5], [4.0, 5.0, 7.0]])


def bilinear(x0, x1, y0, y1, v00, v01, v10, v11, x, y):
    t, u = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11


@pytest.mark.parametrize("slew, load, expected", [
    (15.0, 1.0, 1.75),
    (10.0, 2.0, 1.25),
    (15.0, 2.0, bilinear(10, 20, 1, 3, 1.0, 1.5, 2.5, 3.5, 15, 2)),
    (30.0, 5.0, bilinear(20, 40, 3, 7, 3.5, 4.5, 5.0, 7.0, 30, 5)),
    (50.0, 9.0, bilinear(20, 40, 3, 7, 3.5, 4.5, 5.0, 7.0, 50, 9)),
])
def test_two_piece_lookup_off_the_grid(slew, load, expected):
    table = corner_table()
    doubled = Table(table.index_1, table.index_2, [[2 * value for value in row] for row in table.values])
    c1, c2 = side({}, c1=table, c2=doubled).two_piece(slew, load)
    assert c1 == pytest.approx(expected, rel=1e-12) and c2 == pytest.approx(2 * expected, rel=1e-12)


def test_two_piece_lookup_converts_the_file_units():
    # A table in pF over ns is looked up at the slew and load given in ps and fF and returns fF
    table = corner_table()
    scaled = Table([x / 1000 for x in table.index_1], [y / 1000 for y in table.index_2],
                   [[value / 1000 for value in row] for row in table.values])
    pico = Side("rise", {}, 0, "test", 0.47, 0.34, 0.47, scaled, scaled, farad=1000.0, second=1000.0)
    assert pico.two_piece(30.0, 5.0)[0] == pytest.approx(side({}, c1=table, c2=table).two_piece(30.0, 5.0)[0])


def test_pin_level_lookup_in_the_last_interval_and_past_it():
    table = Table([10.0, 20.0, 40.0], None, [[0.30, 0.32, 0.40]])
    pin = side({}, c1=table, c2=table)
    assert pin.two_piece(30.0, 99.0)[0] == pytest.approx(0.36)
    assert pin.two_piece(50.0, 99.0)[0] == pytest.approx(0.44)


# RECEIVER SIDES

def sidecar(states):
    rise = {"state": states[RISE_STATE], "index": 0}
    held = {"state": states["CLK:rise:D=0:IQN=1,IQNN=0"], "index": 1}
    return {"cell": FLOP, "pins": {"CLK": {"figures": [], "receiver": {"rise": rise, "fall": held}}},
            "timing": [{"related_pin": "CLK", "output": "QN", "timing_type": "rising_edge", "timing_sense": "non_unate",
                        "when": None, "tables": {
                            "receiver_capacitance1_rise": {"figure": "c1", "edge": "rise", "states": [rise]},
                            "receiver_capacitance2_rise": {"figure": "c2", "edge": "rise", "states": [rise]}}}]}


def test_rise_follows_the_timing_group_and_fall_the_pin_tables(written, states):
    data = sidecar(states)
    rise = stage.receiver_side(written, data, FLOP, "CLK", "rise", "test")
    fall = stage.receiver_side(written, data, FLOP, "CLK", "fall", "test")
    assert rise.tables == "CLK to QN rising_edge" and rise.state["key"] == RISE_STATE and rise.index == 0
    assert fall.tables == "CLK pin-level" and fall.index == 1
    # 40 ps and 5.76 fF are grid points of the written timing group, 40 ps of the pin-level tables
    assert rise.two_piece(40.0, 5.76) == (pytest.approx(0.34016), pytest.approx(0.56275))
    assert fall.two_piece(40.0, 5.76)[0] == pytest.approx(0.34245)
    assert (rise.capacitance, rise.low, rise.high) == (0.47061, 0.33853, 0.47061)
    assert (fall.low, fall.high) == (0.3354, 0.46943)


def test_a_table_without_its_partner_fails(written, states):
    data = sidecar(states)
    del data["timing"][0]["tables"]["receiver_capacitance2_rise"]
    with pytest.raises(StageError, match="no receiver_capacitance2_rise"):
        stage.receiver_side(written, data, FLOP, "CLK", "rise", "test")


def test_a_state_whose_edge_is_the_other_one_fails(setup, states):
    with pytest.raises(StageError, match="is a rise edge, not fall"):
        stage.check_side(setup.receivers[FLOP], side(states[RISE_STATE], "fall", 0), "test")


def test_missing_and_foreign_sidecars_fail(tmp_path):
    with pytest.raises(StageError, match="cannot read the sidecar"):
        stage.read_sidecar(tmp_path / "absent.json", FLOP)
    path = tmp_path / "other.json"
    path.write_text('{"cell": "ICGx2_ASAP7_75t_R", "pins": {}, "timing": []}')
    with pytest.raises(StageError, match="not the sidecar of"):
        stage.read_sidecar(path, FLOP)


# NGSPICE OUTPUT

def output_session(setup, states, steps_limit=100):
    loads = (Load("pins", "pins"), Load("capacitance", "plain"))
    found = session(setup, side(states[RISE_STATE]), loads, 40.0, {"capacitance": (0.47, 0.47)}, "parse")
    found.step_limit = steps_limit
    return found


def values(found, **changes):
    first, last = stage.fine_window(found)
    result = {"s_steps": 100.0, "s_o0_0_before": 0.0, "s_o0_0_after": 0.7}
    for load in ("pins", "capacitance"):
        result.update({f"s_{load}_delay": 16e-12, f"s_{load}_slew": 18e-12, f"s_{load}_begin": (first + 5) * 1e-12,
                       f"s_{load}_end": (last - 5) * 1e-12})
    result.update(changes)
    return result


def test_collect_gives_delay_and_slew_in_ps(setup, states):
    found = output_session(setup, states)
    record = stage.collect(found, values(found), "deck")
    assert record["loads"]["pins"] == {"delay": pytest.approx(16.0), "slew": pytest.approx(18.0)}


def test_one_step_past_the_limit_fails(setup, states):
    found = output_session(setup, states)
    stage.collect(found, values(found, s_steps=100.0), "deck")
    with pytest.raises(StageError, match="101 time points, over the limit of 100"):
        stage.collect(found, values(found, s_steps=101.0), "deck")


def test_an_edge_outside_the_fine_steps_fails(setup, states):
    found = output_session(setup, states)
    first, last = stage.fine_window(found)
    with pytest.raises(StageError, match="outside the fine steps"):
        stage.collect(found, values(found, s_pins_end=(last + 0.01) * 1e-12), "deck")
    with pytest.raises(StageError, match="outside the fine steps"):
        stage.collect(found, values(found, s_capacitance_begin=(first - 0.01) * 1e-12), "deck")


def test_receiver_off_its_state_fails(setup, states):
    found = output_session(setup, states)
    with pytest.raises(StageError, match="was held, state .* predicts rise"):
        stage.collect(found, values(found, s_o0_0_after=0.0), "deck")
    with pytest.raises(StageError, match="starts at 1"):
        stage.collect(found, values(found, s_o0_0_before=0.7), "deck")
    with pytest.raises(StageError, match="not within 10% of a rail"):
        stage.collect(found, values(found, s_o0_0_after=0.5), "deck")


def test_garbled_missing_and_repeated_measures_fail(setup, states):
    found = output_session(setup, states)
    names = stage.measure_names(found)
    good = "\n".join(f"{name} = 1.5e-11" for name in names)
    assert len(stage.parse_output(good, names, "deck")) == len(names)
    with pytest.raises(StageError, match="unparsed measure line"):
        stage.parse_output(good + "\ns_pins_delay = nan", names, "deck")
    with pytest.raises(StageError, match="s_pins_slew is missing"):
        stage.parse_output(good.replace("s_pins_slew = 1.5e-11", ""), names, "deck")
    with pytest.raises(StageError, match="printed twice"):
        stage.parse_output(good + "\ns_steps = 5", names, "deck")
    with pytest.raises(StageError, match="ngspice failed"):
        stage.parse_output(good + "\nError: measure s_pins_delay failed", names, "deck")


def test_missing_ngspice_fails(setup, states, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StageError, match="ngspice is not on PATH"):
        stage.run_session(output_session(setup, states), tmp_path / "run")


# THE COPY LOAD IN NGSPICE

COPY_LOADS = (Load("small", "plain"), Load("large", "plain"), Load("equal", "two_piece"), Load("split", "two_piece"),
              Load("tree", "tree"), Load("tree_split", "tree"))
COPY_VALUES = {"small": (0.9, 0.9), "large": (2.4, 2.4), "equal": (0.9, 0.9), "split": (0.9, 2.4),
               "tree": {"c0a": 0.9, "c0b": 0.9, "r": 1000.0, "cb": 0.0},
               "tree_split": {"c0a": 0.9, "c0b": 2.4, "r": 1000.0, "cb": 0.0}}


@pytest.fixture(scope="module")
def copies(setup, states, tmp_path_factory):
    found = {}
    for edge, index in (("rise", 0), ("fall", 1)):
        run = session(setup, side(states[RISE_STATE], edge, index), COPY_LOADS, 40.0, COPY_VALUES, f"copy_{edge}")
        found[edge] = stage.run_session(run, tmp_path_factory.mktemp(edge))[0]["loads"]
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_copy_with_equal_pieces_is_a_plain_capacitor(copies, edge):
    equal, small = copies[edge]["equal"], copies[edge]["small"]
    assert abs(equal["delay"] - small["delay"]) < 0.001 and abs(equal["slew"] - small["slew"]) < 0.001


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_second_piece_acts_after_the_threshold_alone(copies, edge):
    small, large, split = copies[edge]["small"], copies[edge]["large"], copies[edge]["split"]
    assert large["delay"] > small["delay"] + 1.0
    assert small["slew"] + 0.5 < split["slew"] < large["slew"] - 0.5


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tree_of_equal_capacitors_and_no_branch_is_a_plain_capacitor(copies, edge):
    tree, small = copies[edge]["tree"], copies[edge]["small"]
    assert abs(tree["delay"] - small["delay"]) < 0.001 and abs(tree["slew"] - small["slew"]) < 0.001


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tree_switches_at_the_threshold_as_the_two_piece_load(copies, edge):
    tree, split = copies[edge]["tree_split"], copies[edge]["split"]
    assert abs(tree["delay"] - split["delay"]) < 0.001 and abs(tree["slew"] - split["slew"]) < 0.001


def test_split_delay_is_that_of_the_first_piece_on_a_rising_edge(copies):
    # Up to the delay threshold the split load is C1 alone, so its delay is a plain C1's
    assert abs(copies["rise"]["split"]["delay"] - copies["rise"]["small"]["delay"]) < 0.001


def test_known_miss_split_delay_on_a_falling_edge(copies):
    # Listed miss. The same holds on a falling edge, to 0.001 ps, but the split load comes out 0.014 ps late
    # there, since its crossing is interpolated over the kink where the current steps from C1 to C2.
    assert abs(copies["fall"]["split"]["delay"] - copies["fall"]["small"]["delay"]) >= 0.001


# HAND-WRITTEN DECK

def crossing(time, volts, level, after, rising):
    for k in numpy.nonzero(time > after)[0]:
        a, b = volts[k - 1], volts[k]
        if (a < level <= b) if rising else (a > level >= b):
            return time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a)
    raise AssertionError(f"no crossing of {level} V after {after}")


def test_stage_delay_matches_a_hand_written_deck(setup, states, tmp_path):
    # The study's INVx1 to DFFHQNx2 CLK stage, CLK rising at 40 ps, against a deck with its own sequence and a
    # 0.1 ps step everywhere, measured here from the written waveform
    kit = Kit()
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    deck = Template(HAND_DECK.read_text()).substitute(models=kit.models, netlist=setup.netlist, output="hand.txt")
    (tmp_path / "hand.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                            check=False, env=ngspice_environment())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = numpy.loadtxt(tmp_path / "hand.txt")
    time, drive, clock, output = columns[:, 0], columns[:, 1], columns[:, 3], columns[:, 5]
    assert output[time < 1000e-12][-1] < 0.07 and output[-1] > 0.63
    start = crossing(time, drive, 0.35, 1000e-12, False)
    hand_delay = (crossing(time, clock, 0.35, 1000e-12, True) - start) * 1e12
    hand_slew = (crossing(time, clock, 0.63, 1000e-12, True) - crossing(time, clock, 0.07, 1000e-12, True)) * 1e12

    loads = (Load("pins", "pins"),)
    record, _ = stage.run_session(session(setup, side(states[RISE_STATE]), loads, 40.0, {}, "study"), tmp_path / "s")
    assert abs(record["loads"]["pins"]["delay"] - hand_delay) < HAND_TOLERANCE_PS
    assert abs(record["loads"]["pins"]["slew"] - hand_slew) < HAND_TOLERANCE_PS
    assert 10.0 < hand_delay < 25.0 and 10.0 < hand_slew < 25.0



def test_tree_deck_matches_a_hand_written_deck(setup, states, tmp_path):
    # INVx1 into a tree through the tree bench's net, the receiver falling at 30 ps, against a deck that writes the
    # tree out as plain elements with a 0.1 ps step everywhere, measured here from the written waveform
    kit = Kit()
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    deck = Template(TREE_DECK.read_text()).substitute(models=kit.models, netlist=setup.netlist, output="hand.txt")
    (tmp_path / "hand.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                            check=False, env=ngspice_environment())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = numpy.loadtxt(tmp_path / "hand.txt")
    time, drive, pin = columns[:, 0], columns[:, 1], columns[:, 3]
    start = crossing(time, drive, 0.35, 400e-12, True)
    hand_delay = (crossing(time, pin, 0.35, 400e-12, False) - start) * 1e12
    hand_slew = (crossing(time, pin, 0.07, 400e-12, False) - crossing(time, pin, 0.63, 400e-12, False)) * 1e12

    loads = (Load("tree", "tree"),)
    values = {"tree": {"c0a": 0.45, "c0b": 0.45, "r": 20000.0, "cb": 0.2}}
    found = session(setup, side(states[RISE_STATE], "fall", 1), loads, 30.0, values, "tree", net=TREE_NET)
    record, _ = stage.run_session(found, tmp_path / "s")
    assert abs(record["loads"]["tree"]["delay"] - hand_delay) < HAND_TOLERANCE_PS
    assert abs(record["loads"]["tree"]["slew"] - hand_slew) < HAND_TOLERANCE_PS
    assert 5.0 < hand_delay < 25.0 and 5.0 < hand_slew < 25.0


# ROUNDS

def fake_ngspice(monkeypatch, answer):
    # Stands for ngspice: each load's receiver slew is answer(name, values), its delay 10 ps
    seen = []

    def run(sessions, folder, jobs):
        seen.append({found.name: [load.name for load in found.loads] for found in sessions})
        return {found.name: {"loads": {load.name: {"delay": 10.0, "slew": answer(load.name, found.values[load.name])}
                                       for load in found.loads}} for found in sessions}, 1.5

    monkeypatch.setattr(stage, "run_all", run)
    return seen


def point(states, name, models, start=12.0, fixed=()):
    case = Case(stage.INVERTER, INVERTER, FLOP, "CLK", 1)
    return stage.Point(name, case, side(states[RISE_STATE]), 40.0, start, models, fixed)


def looked_up(slew):
    return (slew, slew)


def test_rounds_follow_the_model_to_its_own_slew(setup, states, monkeypatch):
    # The slew halves its distance to 20 ps each round, so it moves by 4, 2, 1, 0.5, 0.25, 0.125 and 0.0625 ps
    fake_ngspice(monkeypatch, lambda name, values: 0.5 * values[0] + 10.0)
    models = ((Load("model", "two_piece"), looked_up),)
    rounds = stage.iterate(setup, NET, [point(states, "p", models)], "runs", 2, limit=8)
    assert rounds.rounds == {"p": 7} and rounds.count == 7 and rounds.seconds == pytest.approx(10.5)
    found = rounds.found["p"]["model"]
    assert found["lookup_slew"] == pytest.approx(19.875) and found["slew"] == pytest.approx(19.9375)
    assert found["values"] == (pytest.approx(19.875),) * 2 and found["rounds"] == 7


def test_rounds_past_their_limit_fail_and_name_it(setup, states, monkeypatch):
    fake_ngspice(monkeypatch, lambda name, values: 0.5 * values[0] + 10.0)
    models = ((Load("model", "two_piece"), looked_up),)
    with pytest.raises(StageError, match="model gives a receiver slew 0.500 ps from the one it was looked up at "
                                         r"after 4 rounds, the limit of rounds \(ROUND_LIMIT\)"):
        stage.iterate(setup, NET, [point(states, "p", models)], "runs", 2, limit=4)


@pytest.mark.parametrize("move, count", [(0.0999, 1), (0.1001, 2)])
def test_a_move_just_under_the_agreement_ends_the_rounds_and_just_over_it_does_not(setup, states, monkeypatch, move,
                                                                                    count):
    fake_ngspice(monkeypatch, lambda name, values: 12.0 + move)
    models = ((Load("model", "two_piece"), looked_up),)
    rounds = stage.iterate(setup, NET, [point(states, "p", models)], "runs", 2)
    assert rounds.rounds == {"p": count}
    assert rounds.found["p"]["model"]["lookup_slew"] == pytest.approx(12.0 if count == 1 else 12.0 + move)


def test_fixed_loads_run_once_and_each_model_rounds_alone(setup, states, monkeypatch):
    # The still model agrees at once; the moving one needs a second round, in which it runs alone
    seen = fake_ngspice(monkeypatch, lambda name, values: values[0] + (1.0 if name == "moving" else 0.0)
                        if name != "fixed" else 15.0)
    models = ((Load("still", "two_piece"), looked_up), (Load("moving", "two_piece"), lambda slew: (12.0, 12.0)))
    first = point(states, "a", models, fixed=((Load("fixed", "plain"), (0.5, 0.5)),))
    second = point(states, "b", ((Load("still", "two_piece"), looked_up),))
    rounds = stage.iterate(setup, NET, [first, second], "runs", 2)
    assert seen == [{"a_round1": ["still", "moving", "fixed"], "b_round1": ["still"]},
                    {"a_round2": ["moving"]}]
    assert rounds.rounds == {"a": 2, "b": 1} and rounds.count == 3
    assert rounds.found["a"]["fixed"]["lookup_slew"] is None and rounds.found["a"]["fixed"]["slew"] == 15.0
    assert rounds.found["a"]["moving"]["lookup_slew"] == 13.0 and rounds.found["a"]["still"]["rounds"] == 1


def test_a_lookup_that_fails_names_the_point_and_slew(setup, states, monkeypatch):
    fake_ngspice(monkeypatch, lambda name, values: 12.0)

    def outside(slew):
        raise TreeError("12 lies outside the grid")

    with pytest.raises(StageError, match=r"INVx1 Y to DFFHQNx2 CLK rise 40 ps: model at a receiver slew of 12.0000 ps"):
        stage.iterate(setup, NET, [point(states, "p", ((Load("model", "tree"), outside),))], "runs", 2)
