import pytest

from recap.logic import CellLogic, LogicError, parse_expression, parse_table

ICG_TABLE = ("L L L : - : L , \\\n L L H : - : H ,\\\n L H L : - : H ,\\\n"
             " L H H : - : H ,\\\n H - - : - : N ")


def flop(**extra):
    spec = {"state": "IQN", "state_bar": "IQNN", "clocked_on": "CLK", "next_state": "!D", **extra}
    return CellLogic(["CLK", "D"], {"QN": "IQN"}, ff=spec)


def value(text, **levels):
    return parse_expression(text).evaluate(levels)


# EXPRESSIONS

@pytest.mark.parametrize("text, levels, expected", [
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("!A'", {"A": 1}, 1),
    ("A * B", {"A": 1, "B": 0}, 0),
    ("A & B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A(B)", {"A": 1, "B": 1}, 1),
    ("A + B", {"A": 0, "B": 1}, 1),
    ("A | B", {"A": 0, "B": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A ^ B", {"A": 0, "B": 1}, 1),
    ("(A + B) * C", {"A": 1, "B": 0, "C": 0}, 0),
    ("0", {}, 0),
    ("1", {}, 1),
    ("A * 1 + 0", {"A": 1}, 1),
])
def test_operators(text, levels, expected):
    assert parse_expression(text).evaluate(levels) == expected


def test_precedence_inversion_xor_and_or():
    assert value("A + B * C", A=1, B=0, C=0) == 1
    assert value("A * B + C", A=0, B=1, C=1) == 1
    assert value("A * B ^ C", A=0, B=1, C=1) == 0
    assert value("A * B ^ C", A=1, B=1, C=1) == 0
    assert value("A * B ^ C", A=1, B=0, C=1) == 1
    assert value("!A * B", A=1, B=1) == 0


def test_unknown_levels_follow_the_dominant_value():
    assert value("A * B", A=0, B=None) == 0
    assert value("A * B", A=None, B=0) == 0
    assert value("A * B", A=1, B=None) is None
    assert value("A + B", A=None, B=1) == 1
    assert value("A ^ B", A=1, B=None) is None
    assert value("!A", A=None) is None


def test_names():
    assert parse_expression("(ENA * !GCLK) + (!ENA * SE * !GCLK)").names() == {"ENA", "SE", "GCLK"}


@pytest.mark.parametrize("text", ["", "   ", "A +", "(A * B", "A * B)", "A $ B", "* A", "2", "A !", "()"])
def test_garbled_expression_names_its_text(text):
    with pytest.raises(LogicError) as failure:
        parse_expression(text)
    assert repr(text) in str(failure.value)


def test_missing_level_fails():
    with pytest.raises(LogicError, match="SE has no level"):
        value("ENA * SE", ENA=1)


# STATETABLE

def test_table_of_the_clock_gate():
    rows = parse_table(ICG_TABLE, ["CLK", "ENA", "SE"], ["IQ"])
    assert len(rows) == 5
    assert rows[1] == (("L", "L", "H"), ("-",), ("H",))
    assert rows[4] == (("H", "-", "-"), ("-",), ("N",))


@pytest.mark.parametrize("text", [
    "L L L : - : L , L L H : - ",
    "L L : - : L",
    "L L Q : - : L",
    "L L L : - : L ,",
    "L L L : - : L H",
])
def test_garbled_table_fails(text):
    with pytest.raises(LogicError):
        parse_table(text, ["CLK", "ENA", "SE"], ["IQ"])


# CELL MODEL

def test_flop_captures_on_the_rising_clock_only():
    cell = flop()
    state = cell.power_up()
    assert state.stored_values() == {"IQN": None, "IQNN": None}
    assert cell.outputs(state) == {"QN": None}
    state = cell.step(state, {"D": 1})
    assert cell.outputs(state) == {"QN": None}
    state = cell.step(state, {"CLK": 1})
    assert state.stored_values() == {"IQN": 0, "IQNN": 1}
    state = cell.step(state, {"D": 0})
    state = cell.step(state, {"CLK": 0})
    assert cell.outputs(state) == {"QN": 0}


def test_falling_clock_flop():
    cell = CellLogic(["CLK", "D"], {"QN": "IQN"}, ff={
        "state": "IQN", "state_bar": "IQNN", "clocked_on": "!CLK", "next_state": "!D"})
    state = cell.step(cell.power_up(), {"CLK": 1})
    assert cell.outputs(state) == {"QN": None}
    state = cell.step(state, {"CLK": 0})
    assert cell.outputs(state) == {"QN": 1}


def test_latch_is_transparent_while_enabled():
    cell = CellLogic(["CLK", "D"], {"Q": "IQ"}, latch={
        "state": "IQ", "state_bar": "IQN", "enable": "CLK", "data_in": "D"})
    state = cell.step(cell.power_up(), {"CLK": 1})
    assert cell.outputs(state) == {"Q": 0}
    state = cell.step(state, {"D": 1})
    assert cell.outputs(state) == {"Q": 1}
    state = cell.step(state, {"CLK": 0})
    state = cell.step(state, {"D": 0})
    assert cell.outputs(state) == {"Q": 1}


def test_clock_gate_statetable():
    cell = CellLogic(["CLK", "ENA", "SE"], {"GCLK": "CLK & IQ"},
                     statetable={"inputs": ["CLK", "ENA", "SE"], "internal": ["IQ"], "table": ICG_TABLE})
    state = cell.power_up()
    assert state.stored_values() == {"IQ": 0}
    state = cell.step(state, {"SE": 1})
    state = cell.step(state, {"CLK": 1})
    assert cell.outputs(state) == {"GCLK": 1}
    state = cell.step(state, {"SE": 0})
    assert cell.outputs(state) == {"GCLK": 1}
    state = cell.step(state, {"CLK": 0})
    assert state.stored_values() == {"IQ": 0}


def test_clock_gate_from_rows():
    rows = [("L L L", "-", "L"), ("L L H", "-", "H"), ("L H -", "-", "H"), ("H - -", "-", "N")]
    cell = CellLogic(["CLK", "ENA", "SE"], {"GCLK": "CLK & IQ"},
                     statetable={"inputs": "CLK ENA SE", "internal": "IQ", "rows": rows})
    state = cell.step(cell.power_up(), {"ENA": 1})
    assert state.stored_values() == {"IQ": 1}


def test_clear_and_preset_both_active():
    spec = {"clear": "!SETN", "preset": "!RESETN"}
    for first, second, expected in (("L", "L", (0, 0)), ("H", "L", (1, 0)), ("L", "H", (0, 1))):
        cell = CellLogic(["CLK", "D", "RESETN", "SETN"], {"QN": "IQN"}, ff={
            "state": "IQN", "state_bar": "IQNN", "clocked_on": "CLK", "next_state": "!D",
            **spec, "clear_preset_var1": first, "clear_preset_var2": second})
        state = cell.power_up()
        assert state.input_levels() == {"CLK": 0, "D": 0, "RESETN": 0, "SETN": 0}
        assert state.stored == expected
    cell = CellLogic(["CLK", "D", "RESETN", "SETN"], {"QN": "IQN"}, ff={
        "state": "IQN", "state_bar": "IQNN", "clocked_on": "CLK", "next_state": "!D", **spec})
    assert not cell.legal({"CLK": 0, "D": 0, "RESETN": 0, "SETN": 0})
    assert cell.legal({"CLK": 0, "D": 0, "RESETN": 1, "SETN": 0})


def test_power_up_takes_the_first_legal_levels_in_pin_order():
    spec = {"state": "IQN", "state_bar": "IQNN", "clocked_on": "A", "next_state": "B",
            "clear": "!A", "preset": "!B"}
    forward = CellLogic(["A", "B"], {"Q": "IQN"}, ff=spec)
    backward = CellLogic(["B", "A"], {"Q": "IQN"}, ff=spec)
    assert forward.power_up().input_levels() == {"A": 0, "B": 1}
    assert backward.power_up().input_levels() == {"B": 0, "A": 1}


def test_step_changes_one_input():
    cell = flop()
    with pytest.raises(LogicError, match="one input"):
        cell.step(cell.power_up(), {"CLK": 1, "D": 1})
    with pytest.raises(LogicError, match="not an input"):
        cell.step(cell.power_up(), {"SE": 1})
    with pytest.raises(LogicError, match="not 0 or 1"):
        cell.step(cell.power_up(), {"D": 2})


@pytest.mark.parametrize("change", [
    {"next_state": None},
    {"next_state_also": "D"},
    {"clear_preset_var1": "Z"},
    {"next_state": "!D +"},
])
def test_garbled_flop_fails(change):
    spec = {"state": "IQN", "state_bar": "IQNN", "clocked_on": "CLK", "next_state": "!D", **change}
    spec = {key: text for key, text in spec.items() if text is not None}
    with pytest.raises(LogicError):
        CellLogic(["CLK", "D"], {"QN": "IQN"}, ff=spec)


def test_function_naming_no_pin_fails():
    with pytest.raises(LogicError, match="IQ"):
        CellLogic(["CLK", "D"], {"QN": "IQ"}, ff={
            "state": "IQN", "state_bar": "IQNN", "clocked_on": "CLK", "next_state": "!D"})


def test_statetable_on_a_missing_input_fails():
    with pytest.raises(LogicError, match="TE"):
        CellLogic(["CLK", "ENA"], {"GCLK": "CLK & IQ"},
                  statetable={"inputs": ["CLK", "ENA", "TE"], "internal": ["IQ"], "table": ICG_TABLE})
