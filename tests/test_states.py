import json

import pytest

from recap.logic import CellLogic, LogicError
from recap.states import (
    SideState, StateError, allowed, edge_states, enumerate_states, initialising_sequence, matches,
)

ICG_TABLE = "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N "


def dffhqnx2():
    return CellLogic(["CLK", "D"], {"QN": "IQN"}, ff={
        "state": "IQN", "state_bar": "IQNN", "clocked_on": "CLK", "next_state": "!D"})


def icgx2(order=("CLK", "ENA", "SE")):
    return CellLogic(list(order), {"GCLK": "CLK & IQ"}, statetable={
        "inputs": ["CLK", "ENA", "SE"], "internal": ["IQ"], "table": ICG_TABLE})


def dffasrhqnx1(variable="L"):
    spec = {"state": "IQN", "state_bar": "IQNN", "clocked_on": "CLK", "next_state": "!D",
            "clear": "!SETN", "preset": "!RESETN"}
    if variable:
        spec.update(clear_preset_var1=variable, clear_preset_var2=variable)
    return CellLogic(["CLK", "D", "RESETN", "SETN"], {"QN": "IQN"}, ff=spec)


def dhlx1():
    return CellLogic(["CLK", "D"], {"Q": "IQ"}, latch={
        "state": "IQ", "state_bar": "IQN", "enable": "CLK", "data_in": "D"})


def record(states, edge, **before):
    found = [item for item in edge_states(states) if item.edge == edge
             and all({**item.levels, **item.stored}[name] == level for name, level in before.items())]
    assert found
    assert len({(item.edge, tuple(item.levels.items()), tuple(item.stored.items())) for item in found}) == 1
    return found[0]


# ENUMERATION

def test_flop_clock_states():
    states = enumerate_states(dffhqnx2(), "CLK")
    assert [state.first_edge for state in states] == ["rise"] * 4 + ["fall"] * 2
    assert [state.key for state in states[4:]] == [
        "CLK:fall:D=0:IQN=0,IQNN=1", "CLK:fall:D=1:IQN=1,IQNN=0"]
    capture = record(states, "rise", D=1, IQN=1)
    assert capture.response == {"QN": "fall"}
    assert matches("rising_edge", capture, "QN")
    for item in edge_states(states):
        if item.edge == "fall":
            assert item.response == {"QN": "held"}


def test_flop_data_states_are_held():
    states = enumerate_states(dffhqnx2(), "D")
    assert len(states) == 4
    assert {state.first_edge for state in states} == {"rise"}
    for item in edge_states(states):
        assert item.response == {"QN": "held"}


def test_clock_gate_counts():
    cell = icgx2()
    assert [len(enumerate_states(cell, pin)) for pin in cell.inputs] == [8, 6, 6]


def test_clock_gate_reaches_gclk_falling_with_enable_low():
    states = enumerate_states(icgx2(), "CLK")
    [state] = [state for state in states if state.key == "CLK:fall:ENA=0,SE=0:IQ=1"]
    assert state.sequence == (
        {"CLK": 0, "ENA": 0, "SE": 0},
        {"CLK": 0, "ENA": 1, "SE": 0},
        {"CLK": 1, "ENA": 1, "SE": 0},
        {"CLK": 1, "ENA": 0, "SE": 0},
    )
    assert state.predicted[0] == {"GCLK": "fall"}
    falling = record(states, "fall", ENA=0, SE=0, IQ=1)
    assert allowed("(!ENA * !SE)", falling)
    assert not allowed("(ENA) + (!ENA * SE)", falling)
    assert matches("combinational_fall", falling, "GCLK")


def test_clock_gate_sequence_follows_pin_order():
    reordered = icgx2(("CLK", "SE", "ENA"))
    target = {"CLK": 1, "SE": 0, "ENA": 0}
    assert initialising_sequence(reordered, target, {"IQ": 1}) == [
        {"CLK": 0, "SE": 0, "ENA": 0},
        {"CLK": 0, "SE": 1, "ENA": 0},
        {"CLK": 1, "SE": 1, "ENA": 0},
        {"CLK": 1, "SE": 0, "ENA": 0},
    ]
    assert initialising_sequence(icgx2(), target, {"IQ": 1})[1] == {"CLK": 0, "ENA": 1, "SE": 0}


def test_order_follows_pin_order():
    forward = [state.key for state in enumerate_states(icgx2(), "CLK")]
    backward = [state.key for state in enumerate_states(icgx2(("CLK", "SE", "ENA")), "CLK")]
    assert forward[:4] == ["CLK:rise:ENA=0,SE=0:IQ=0", "CLK:rise:ENA=0,SE=1:IQ=1",
                           "CLK:rise:ENA=1,SE=0:IQ=1", "CLK:rise:ENA=1,SE=1:IQ=1"]
    assert backward[:4] == ["CLK:rise:SE=0,ENA=0:IQ=0", "CLK:rise:SE=0,ENA=1:IQ=1",
                            "CLK:rise:SE=1,ENA=0:IQ=1", "CLK:rise:SE=1,ENA=1:IQ=1"]


def test_every_edge_combination_is_measured():
    for cell in (dffhqnx2(), icgx2(), dffasrhqnx1(), dhlx1()):
        for pin in cell.inputs:
            states = enumerate_states(cell, pin)
            seen = [(item.edge, tuple(item.levels.items()), tuple(item.stored.items()))
                    for item in edge_states(states)]
            first = {(state.first_edge, tuple(state.levels.items()), tuple(state.stored.items()))
                     for state in states}
            assert first <= set(seen)
            assert {edge for edge, _, _ in seen} == {"rise", "fall"}


def test_latch_states():
    cell = dhlx1()
    assert len(enumerate_states(cell, "CLK")) == 4
    data = enumerate_states(cell, "D")
    assert len(data) == 3
    assert record(data, "rise", CLK=1, IQ=0).response == {"Q": "rise"}
    assert record(data, "rise", CLK=0, IQ=0).response == {"Q": "held"}


def test_clear_and_preset_low_together_is_enumerated():
    states = enumerate_states(dffasrhqnx1(), "CLK")
    both = [state for state in states if state.side["RESETN"] == 0 and state.side["SETN"] == 0]
    assert both
    assert {state.outputs["QN"] for state in both} == {0}
    release = record(enumerate_states(dffasrhqnx1(), "SETN"), "rise", CLK=1, D=0, RESETN=0)
    assert release.response == {"QN": "rise"}
    assert matches("preset", release, "QN")
    assert allowed("(CLK * !RESETN)", release)
    high = enumerate_states(dffasrhqnx1("H"), "CLK")
    assert {state.outputs["QN"] for state in high
            if state.side["RESETN"] == 0 and state.side["SETN"] == 0} == {1}


def test_clear_and_preset_without_a_defined_result_are_left_out():
    cell = dffasrhqnx1(None)
    for pin in cell.inputs:
        for item in edge_states(enumerate_states(cell, pin)):
            assert (item.levels["RESETN"], item.levels["SETN"]) != (0, 0)
    with pytest.raises(StateError, match="illegal"):
        initialising_sequence(cell, {"CLK": 0, "D": 0, "RESETN": 0, "SETN": 0}, {})


# INITIALISING SEQUENCES

def test_shortest_flop_sequence():
    sequence = initialising_sequence(dffhqnx2(), {"CLK": 0, "D": 1}, {"IQN": 1})
    assert sequence == [{"CLK": 0, "D": 0}, {"CLK": 1, "D": 0}, {"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}]


def test_unreachable_target_fails():
    with pytest.raises(StateError, match="no sequence"):
        initialising_sequence(icgx2(), {"CLK": 0, "ENA": 0, "SE": 0}, {"IQ": 1})


@pytest.mark.parametrize("levels, stored", [
    ({"CLK": 0}, {"IQN": 1}),
    ({"CLK": 0, "D": 1, "SE": 0}, {"IQN": 1}),
    ({"CLK": 0, "D": 1}, {"IQ": 1}),
    ({"CLK": 0, "D": 1}, {"IQN": None}),
])
def test_garbled_target_fails(levels, stored):
    with pytest.raises(StateError):
        initialising_sequence(dffhqnx2(), levels, stored)


def test_unknown_pin_fails():
    with pytest.raises(StateError):
        enumerate_states(dffhqnx2(), "SE")


# RECORDS

def test_round_trip_through_json():
    for state in enumerate_states(icgx2(), "CLK"):
        text = json.dumps(state.to_dict())
        again = SideState.from_dict(json.loads(text))
        assert again == state
        assert again.key == state.key
        assert hash(again) == hash(state)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("sequence"),
    lambda data: data.update(stored={"IQ": 0}),
    lambda data: data.update(first_edge="up"),
    lambda data: data["sequence"].insert(1, {"CLK": 1, "ENA": 1, "SE": 0}),
    lambda data: data["sequence"].__setitem__(-1, {"CLK": 1, "ENA": 1, "SE": 1}),
    lambda data: data.update(predicted=[{"GCLK": "fall"}]),
    lambda data: data.update(predicted=[{"GCLK": "fall"}, {"GCLK": "down"}]),
    lambda data: data.update(sequence=[1, 2]),
])
def test_garbled_record_fails(change):
    [state] = [state for state in enumerate_states(icgx2(), "CLK") if state.key == "CLK:fall:ENA=0,SE=0:IQ=1"]
    data = json.loads(json.dumps(state.to_dict()))
    change(data)
    with pytest.raises(StateError):
        SideState.from_dict(data)


def test_history_survives_json_and_a_garbled_history_fails():
    states = enumerate_states(dffasrhqnx1(), "SETN")
    for state in states:
        again = SideState.from_dict(json.loads(json.dumps(state.to_dict())))
        assert again == state and again.key == state.key
    data = json.loads(json.dumps(states[0].to_dict()))
    data["history"]["IQN.by"] = "reset"
    with pytest.raises(StateError, match="history value"):
        SideState.from_dict(data)


# HISTORIES

def test_cells_without_asynchronous_inputs_carry_no_history():
    for cell in (dffhqnx2(), icgx2(), dhlx1()):
        for pin in cell.inputs:
            assert all(state.history == {} for state in enumerate_states(cell, pin))


def test_asynchronous_flop_separates_what_last_wrote_the_stored_value():
    # SETN falling with CLK high, D low and RESETN high: IQN = 1 written by the clock or by RESETN, which changed
    # it or kept it, and for RESETN a master of either value
    states = [state for state in enumerate_states(dffasrhqnx1(), "SETN")
              if state.first_edge == "fall" and state.side == {"CLK": 1, "D": 0, "RESETN": 1}
              and state.stored["IQN"] == 1]
    found = sorted((s.history["IQN.by"], s.history["IQN.moved"], s.history["IQN.master"]) for s in states)
    assert found == [("data", 0, 1), ("data", 1, 1), ("preset", 0, 0), ("preset", 0, 1), ("preset", 1, 0),
                     ("preset", 1, 1)]
    [kept] = [s for s in states if (s.history["IQN.by"], s.history["IQN.moved"]) == ("data", 0)]
    assert [tuple(step.values()) for step in kept.sequence] == [(0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 1),
                                                                 (1, 0, 1, 1)]
    assert kept.key.endswith(":IQN.by=data,IQN.moved=0,IQN.master=1")


def test_master_follows_the_data_while_the_clock_is_low():
    for state in enumerate_states(dffasrhqnx1(), "RESETN"):
        if state.side["CLK"] == 0:
            assert state.history["IQN.master"] == 1 - state.side["D"]


def test_edge_records_carry_both_edges():
    [state] = [state for state in enumerate_states(icgx2(), "CLK") if state.key == "CLK:fall:ENA=0,SE=0:IQ=1"]
    first, second = edge_states([state])
    assert (first.edge, first.levels["CLK"], first.stored, first.outputs) == ("fall", 1, {"IQ": 1}, {"GCLK": 1})
    assert (second.edge, second.levels["CLK"], second.stored, second.outputs) == ("rise", 0, {"IQ": 0}, {"GCLK": 0})
    assert second.side == {"ENA": 0, "SE": 0}
    assert (first.index, second.index) == (0, 1)


# TIMING GROUPS

def test_when_may_name_outputs():
    states = enumerate_states(icgx2(), "CLK")
    rising = record(states, "rise", ENA=1, SE=0)
    falling = record(states, "fall", ENA=1, SE=0, IQ=1)
    condition = "(ENA * !GCLK) + (!ENA * SE * !GCLK)"
    assert allowed(condition, rising)
    assert not allowed(condition, falling)
    assert allowed(None, falling)


def test_garbled_when_fails():
    falling = record(enumerate_states(icgx2(), "CLK"), "fall", ENA=1, SE=0, IQ=1)
    with pytest.raises(LogicError):
        allowed("(ENA * ", falling)
    with pytest.raises(LogicError, match="TE"):
        allowed("ENA * TE", falling)


def test_timing_types_in_both_directions():
    gate = enumerate_states(icgx2(), "CLK")
    gate_rise = record(gate, "rise", ENA=1, SE=0)
    gate_fall = record(gate, "fall", ENA=1, SE=0, IQ=1)
    gate_held = record(gate, "rise", ENA=0, SE=0)
    assert gate_rise.response == {"GCLK": "rise"} and gate_fall.response == {"GCLK": "fall"}
    expected = {
        "combinational": (True, True),
        "combinational_rise": (True, False),
        "combinational_fall": (False, True),
        "rising_edge": (True, False),
        "falling_edge": (False, True),
        "preset": (True, False),
        "clear": (False, True),
    }
    for timing_type, (on_rise, on_fall) in expected.items():
        assert matches(timing_type, gate_rise, "GCLK") is on_rise, timing_type
        assert matches(timing_type, gate_fall, "GCLK") is on_fall, timing_type
        assert not matches(timing_type, gate_held, "GCLK"), timing_type

    flop = enumerate_states(dffhqnx2(), "CLK")
    assert matches("rising_edge", record(flop, "rise", D=0, IQN=0), "QN")
    assert matches("rising_edge", record(flop, "rise", D=1, IQN=1), "QN")
    assert not matches("falling_edge", record(flop, "rise", D=1, IQN=1), "QN")

    reset = record(enumerate_states(dffasrhqnx1(), "RESETN"), "fall", CLK=0, D=0, SETN=1, IQN=0)
    assert matches("preset", reset, "QN") and not matches("clear", reset, "QN")
    setting = record(enumerate_states(dffasrhqnx1(), "SETN"), "fall", CLK=0, D=0, RESETN=1, IQN=1)
    assert matches("clear", setting, "QN") and not matches("preset", setting, "QN")


def test_unknown_timing_type_or_output_fails():
    item = edge_states(enumerate_states(dffhqnx2(), "CLK"))[0]
    with pytest.raises(StateError, match="setup_rising"):
        matches("setup_rising", item, "QN")
    with pytest.raises(StateError, match="Q "):
        matches("rising_edge", item, "Q")
