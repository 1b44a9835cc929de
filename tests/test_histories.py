import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from recap.bench import common, rx, score
from recap.bench.common import BenchError
from recap.bench.histories import CellModel, histories, named_state
from recap.kit import Kit
from recap.liberty import parse, read

CASES = Path(__file__).parent / "cases" / "histories"
ROOT = Path(__file__).parent.parent
ASYNC = "DFFASRHQNx1_ASAP7_75t_R"
PRESET = {"related_pin": "RESETN", "output": "QN", "timing_type": "preset", "timing_sense": "negative_unate",
          "when": "(!CLK * D * SETN)"}
CLEAR = {"related_pin": "SETN", "output": "QN", "timing_type": "clear", "timing_sense": "positive_unate",
         "when": "(CLK * RESETN)"}


@pytest.fixture(scope="module")
def shipped():
    return read(Kit().liberty).library


def model(library, cell):
    return CellModel(library.group("cell", cell), cell)


def found(library, cell, entry, edge):
    return histories(model(library, cell), entry["related_pin"], edge, entry["output"], entry["timing_type"],
                     entry["when"])


def cell_text(body):
    return parse(f"library (made_up) {{\n  cell (CELL) {{\n{body}\n  }}\n}}\n", "made_up.lib").library.group(
        "cell", "CELL")


# ENUMERATION

def test_preset_group_holds_the_capture_and_the_clear_history(shipped):
    keys = [state["key"] for state in found(shipped, ASYNC, PRESET, "fall")]
    assert keys == [f"RESETN/fall/CLK=0,D=1,SETN=1/IQN=0,IQNN=1,IQN.by={by},IQN.moved={moved},IQN.master=0"
                    for by in ("clear", "data") for moved in (0, 1)]
    assert found(shipped, ASYNC, PRESET, "rise") == []


def test_clear_group_leaves_the_master_free_after_a_preset(shipped):
    states = found(shipped, ASYNC, CLEAR, "fall")
    assert len(states) == 12
    free = [state["key"] for state in states if "IQN=1" in state["key"] and "by=preset" in state["key"]]
    assert sorted(key[-8:] for key in free) == ["master=0"] * 4 + ["master=1"] * 4
    for state in states:
        assert state["predicted"][0] == {"QN": "fall"}
        assert state["sequence"][-1] == {**state["sequence"][-1], "CLK": 1, "RESETN": 1, "SETN": 1}


def levels(state):
    return [f"{step['CLK']}{step['D']}{step['RESETN']}{step['SETN']}" for step in state["sequence"]]


def test_sequence_of_a_master_history_reaches_it(shipped):
    # With CLK high, a master of 0 under IQN = 1 needs D high when the clock rises and then RESETN low
    [state] = [s for s in found(shipped, ASYNC, CLEAR, "fall")
               if s["key"].endswith("D=0,RESETN=1/IQN=1,IQNN=0,IQN.by=preset,IQN.moved=1,IQN.master=0")]
    sequence = state["sequence"]
    assert sequence[0] == {"CLK": 0, "D": 0, "RESETN": 0, "SETN": 0}
    assert all(sum(a[p] != b[p] for p in a) == 1 for a, b in zip(sequence, sequence[1:]))
    clock_high = next(i for i, step in enumerate(sequence) if step["CLK"] == 1)
    assert sequence[clock_high - 1]["D"] == 1
    assert any(step["RESETN"] == 0 for step in sequence[clock_high:])


def test_capture_that_keeps_the_stored_value_is_a_history_of_its_own(shipped):
    # CLK D RESETN SETN: a preset writes IQN = 1 and the clock captures 1 again, or a clear writes 0 and the
    # clock changes it to 1
    keys = {state["key"].split("/")[3]: levels(state) for state in found(shipped, ASYNC, CLEAR, "fall")
            if state["key"].startswith("SETN/fall/CLK=1,D=0,")}
    assert keys["IQN=1,IQNN=0,IQN.by=data,IQN.moved=0,IQN.master=1"] == ["0000", "0001", "0011", "1011"]
    assert keys["IQN=1,IQNN=0,IQN.by=data,IQN.moved=1,IQN.master=1"] == ["0000", "0010", "0011", "1011"]


def test_flop_without_asynchronous_inputs_has_no_hidden_history(shipped):
    states = histories(model(shipped, "DFFHQNx2_ASAP7_75t_R"), "CLK", "rise", "QN", "rising_edge", None)
    assert [state["key"] for state in states] == ["CLK/rise/D=0/IQN=0,IQNN=1", "CLK/rise/D=1/IQN=1,IQNN=0"]
    assert histories(model(shipped, "DFFHQNx2_ASAP7_75t_R"), "CLK", "fall", "QN", "rising_edge", None) == []


def test_clock_gate_reaches_the_low_enable_fall_through_its_latch(shipped):
    [state] = histories(model(shipped, "ICGx2_ASAP7_75t_R"), "CLK", "fall", "GCLK", "combinational_fall",
                        "(!ENA * !SE)")
    assert state["key"] == "CLK/fall/ENA=0,SE=0/IQ=1"
    assert state["outputs"] == {"GCLK": 1} and state["predicted"][0] == {"GCLK": "fall"}
    assert state["sequence"][-2:] == [{"CLK": 1, "ENA": 1, "SE": 0}, {"CLK": 1, "ENA": 0, "SE": 0}]


def test_latch_data_group_switches_only_while_open(shipped):
    states = histories(model(shipped, "DHLx1_ASAP7_75t_R"), "D", "rise", "Q", "combinational", None)
    assert [state["key"] for state in states] == ["D/rise/CLK=1/IQ=0,IQN=1"]


# GARBLED INPUT

def test_flop_without_its_clock_fails():
    cell = cell_text('    pin (D) { direction : input; }\n    pin (Q) { direction : output; function : "IQ"; }\n'
                     '    ff (IQ, IQN) { next_state : "D"; }')
    with pytest.raises(BenchError, match="has no clocked_on"):
        CellModel(cell, "CELL")


def test_function_naming_an_unknown_value_fails():
    cell = cell_text('    pin (A) { direction : input; }\n    pin (Y) { direction : output; function : "B"; }')
    with pytest.raises(BenchError, match="names \\['B'\\]"):
        CellModel(cell, "CELL")


def test_when_naming_an_unknown_pin_fails(shipped):
    with pytest.raises(BenchError, match="X has no level"):
        found(shipped, ASYNC, {**PRESET, "when": "(!CLK * X)"}, "fall")


def test_unknown_timing_type_fails(shipped):
    with pytest.raises(BenchError, match="not a delay arc"):
        found(shipped, ASYNC, {**PRESET, "timing_type": "setup_rising"}, "fall")


# JUDGEMENT

def results_of(charges, slew=20.0, load=5.0):
    return {key: {rx.point_key(slew, load): {"edges": [{"edge": "fall", "c1": value}]}}
            for key, value in charges.items()}


def judged(table_value, charges, order):
    states = [{"key": key} for key in order]
    rows = rx.history_rows(SimpleNamespace(path=Path("made_up.lib")), PRESET, "receiver_capacitance1_fall", "c1",
                           table_value, 20.0, 5.0, states, results_of(charges), "place")
    return {row["state"]: row["ratio"] for row in rows}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_table_is_judged_two_sided_against_the_greatest_history(order):
    charges = {"low": 0.80, "high": 1.00}
    at_greatest = judged(1.00, charges, order)
    assert at_greatest == {"low": 0.0, "high": 0.0}
    at_least = judged(0.80, charges, order)
    assert at_least["high"] == pytest.approx(4.0) and at_least["low"] == 0.0
    above = judged(1.10, charges, order)
    assert above["high"] == pytest.approx(2.0) and above["low"] == 0.0


def test_table_just_below_a_lesser_history_fails_there():
    ratios = judged(0.70, {"low": 0.80, "high": 0.81}, ("low", "high"))
    assert ratios["low"] == pytest.approx(0.1 / 0.04) and ratios["low"] > 1
    assert judged(0.79, {"low": 0.80, "high": 0.80}, ("low", "high"))["low"] == pytest.approx(0.25)


def test_missing_direct_run_fails():
    states = [{"key": "low"}, {"key": "absent"}]
    with pytest.raises(BenchError, match="no direct run of absent"):
        rx.history_rows(None, PRESET, "receiver_capacitance1_fall", "c1", 1.0, 20.0, 5.0, states,
                        results_of({"low": 0.8}), "place")


# SIDECAR

def sidecar(tmp_path, entry, states):
    tables = {f"receiver_capacitance{window}_fall": {"figure": f"c{window}", "edge": "fall", "states": states}
              for window in "12"}
    path = tmp_path / f"{ASYNC}.json"
    path.write_text(json.dumps({"cell": ASYNC, "pins": {}, "timing": [
        {**entry, "slews": [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0],
         "loads": [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08], "tables": tables}]}))
    return path


def test_bench_finds_a_history_that_the_sidecar_omits(tmp_path):
    # The sidecar names only the clear history; the bench runs the capture as well
    library = common.load_library(CASES / "start.lib")
    clear = found(library.library, ASYNC, PRESET, "fall")[0]
    path = sidecar(tmp_path, PRESET, [{"state": clear, "index": 0}])
    plan = rx.rx_plan([library], rx.read_sidecar(path, ASYNC), path)
    keys = sorted(plan.states)
    assert keys == sorted(state["key"] for state in found(library.library, ASYNC, PRESET, "fall"))
    assert any("by=data" in key for key in keys)
    assert all(len(points) == 9 for _, points in plan.states.values())


def test_bench_fails_on_a_table_whose_when_allows_no_switching_history(tmp_path):
    library = common.load_library(CASES / "start.lib")
    entry = {**PRESET, "when": "(!CLK * D * !SETN)"}
    path = sidecar(tmp_path, entry, [])
    text = (CASES / "start.lib").read_text().replace('when : "(!CLK * D * SETN)"', 'when : "(!CLK * D * !SETN)"')
    changed = tmp_path / "changed.lib"
    changed.write_text(text)
    with pytest.raises(BenchError, match="no history that the when allows"):
        rx.rx_plan([common.load_library(changed)], rx.read_sidecar(path, ASYNC), path)
    assert library.path.name == "start.lib"


# FIRST ROW OF THE MISSES

@pytest.mark.parametrize("library, fails", [(CASES / "start.lib", True),
                                            (ROOT / "liberty" / "recap_asap7_seq_R_TT.lib", False)])
def test_preset_fall_table_against_every_history_at_the_first_missed_point(tmp_path, library, fails):
    # RESETN preset under !CLK * D * SETN, receiver_capacitance2_fall at 16.08 ps and 7.98 fF: 0.6510 fF in the
    # tables before the repair, against 0.7284 fF from decks written outside the project
    slew, load, name = 16.08, 7.98, "receiver_capacitance2_fall"
    written = common.load_library(library)
    (netlist, _), (header, _) = score.spice_files(written, [ASYNC], None, None, tmp_path)
    setup, _ = rx.merged_setup(rx.cell_setup(written, ASYNC, netlist, header, common.osdi_path()), tmp_path)
    states = found(written.library, ASYNC, PRESET, "fall")
    plan = rx.Plan()
    for state in states:
        plan.add(state, slew, load)
    results, _ = rx.run_sessions(setup, plan.states, tmp_path, 2)
    table = rx.load_table(written, rx.timing_group(written, ASYNC, PRESET), name, "preset")
    value = table.lookup(slew / written.second, load / written.farad) * written.farad
    rows = rx.history_rows(written, PRESET, name, "c2", value, slew, load, states, results, "preset")
    for row in rows:
        print(f"{row['state']}: written {row['written']:.4f} fF, direct {row['direct']:.4f} fF, "
              f"ratio {row['ratio']:.3f}")
    assert (max(row["ratio"] for row in rows) > 1.0) == fails


# HISTORY VALUES THAT MOVE A TABLE

@pytest.mark.parametrize("entry, prefix, first, second", [
    (PRESET, "RESETN/fall/CLK=0,D=1,SETN=1/IQN=0,IQNN=1,", "IQN.by=data,IQN.moved=0", "IQN.by=clear,IQN.moved=0"),
    (CLEAR, "SETN/fall/CLK=1,D=0,RESETN=1/IQN=1,IQNN=0,", "IQN.by=data,IQN.moved=0", "IQN.by=data,IQN.moved=1"),
    ({**CLEAR, "when": "(CLK * !RESETN)"}, "SETN/fall/CLK=1,D=0,RESETN=0/IQN=1,IQNN=0,",
     "IQN.by=preset,IQN.moved=0,IQN.master=1", "IQN.by=preset,IQN.moved=0,IQN.master=0"),
])
def test_each_history_value_moves_a_falling_table_past_the_bound(tmp_path, shipped, entry, prefix, first, second):
    # What last wrote IQN, whether it changed IQN, and the master latch each move receiver_capacitance2_fall at
    # 16.08 ps and 7.98 fF by more than the rx bench's bound
    slew, load = 16.08, 7.98
    written = common.load_library(ROOT / "liberty" / "recap_asap7_seq_R_TT.lib")
    (netlist, _), (header, _) = score.spice_files(written, [ASYNC], None, None, tmp_path)
    setup, _ = rx.merged_setup(rx.cell_setup(written, ASYNC, netlist, header, common.osdi_path()), tmp_path)
    states = [next(state for state in found(shipped, ASYNC, entry, "fall")
                   if state["key"].startswith(prefix + values)) for values in (first, second)]
    plan = rx.Plan()
    for state in states:
        plan.add(state, slew, load)
    results, _ = rx.run_sessions(setup, plan.states, tmp_path, 2)
    greater, lesser = (results[state["key"]][rx.point_key(slew, load)]["edges"][0]["c2"] for state in states)
    print(f"{prefix}: {first} {greater:.4f} fF, {second} {lesser:.4f} fF")
    assert common.ratio(lesser, greater) > 1.0


def test_sidecar_naming_a_table_of_no_such_kind_fails(tmp_path):
    library = common.load_library(CASES / "start.lib")
    path = sidecar(tmp_path, PRESET, [])
    data = json.loads(path.read_text())
    data["timing"][0]["tables"]["receiver_capacitance3_fall"] = data["timing"][0]["tables"].pop(
        "receiver_capacitance2_fall")
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="receiver_capacitance3_fall is not a load-indexed receiver table"):
        rx.rx_plan([library], rx.read_sidecar(path, ASYNC), path)


# STATES NAMED BY A KEY

@pytest.mark.parametrize("cell", ["DFFHQNx2_ASAP7_75t_R", ASYNC, "DHLx1_ASAP7_75t_R"])
def test_named_state_agrees_with_the_characterisers_on_every_state(shipped, cell):
    from recap.characterise import plan_cell
    plan = plan_cell(shipped, cell)
    found = model(shipped, cell)
    for pin, states in plan.states.items():
        for state in states:
            own = named_state(found, state.key)
            assert (own["pin"], own["first_edge"]) == (pin, state.first_edge)
            assert own["outputs"] == state.outputs and own["predicted"] == list(state.predicted), state.key
            assert own["sequence"][-1] == state.sequence[-1], state.key


def test_named_state_sequence_reaches_the_history_of_its_key(shipped):
    key = "RESETN:fall:CLK=0,D=0,SETN=1:IQN=0,IQNN=1:IQN.by=clear,IQN.moved=0,IQN.master=1"
    found = model(shipped, ASYNC)
    state = named_state(found, key)
    node = found.node(state["sequence"][0], found.settle(state["sequence"][0], state["sequence"][0],
                                                         dict.fromkeys(found.names)))
    for levels in state["sequence"][1:]:
        [pin] = [name for name in levels if levels[name] != found.unpack(node)[0][name]]
        node = found.flip(node, pin)
    assert found.unpack(node)[1] == {"IQN": 0, "IQNN": 1, "IQN.by": "clear", "IQN.moved": 0, "IQN.master": 1}


@pytest.mark.parametrize("key, message", [
    ("CLK:rise:D=0", "is not PIN:EDGE:SIDE:STORED"),
    ("CK:rise:D=0:IQN=0,IQNN=1", "names CK, which is not an input"),
    ("CLK:up:D=0:IQN=0,IQNN=1", "names the edge 'up'"),
    ("CLK:rise:D=0,SE=1:IQN=0,IQNN=1", "sets the inputs"),
    ("CLK:rise:D=0:IQN=0", "sets the stored values"),
    ("CLK:rise:D=0:IQN=1,IQNN=1", "no input sequence reaches"),
    ("CLK:rise:D:IQN=0,IQNN=1", "'D' is no name=value pair"),
])
def test_garbled_or_unreachable_keys_fail(shipped, key, message):
    with pytest.raises(BenchError, match=message):
        named_state(model(shipped, "DFFHQNx2_ASAP7_75t_R"), key)
