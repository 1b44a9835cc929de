import itertools
import re
from dataclasses import dataclass


class LogicError(ValueError):
    pass


# EXPRESSIONS

@dataclass(frozen=True)
class Expr:
    op: str
    args: tuple = ()
    name: str = ""
    value: int = 0
    source: str = ""

    def evaluate(self, levels):
        try:
            return self._value(levels)
        except KeyError as missing:
            raise LogicError(
                f"{missing.args[0]} has no level in expression {self.source!r}"
            ) from None

    def names(self):
        if self.op == "name":
            return frozenset([self.name])
        found = frozenset()
        for arg in self.args:
            found |= arg.names()
        return found

    def _value(self, levels):
        if self.op == "const":
            return self.value
        if self.op == "name":
            level = levels[self.name]
            if level not in (0, 1, None):
                raise LogicError(f"{self.name} has level {level!r}, not 0, 1 or unknown")
            return level
        values = [arg._value(levels) for arg in self.args]
        if self.op == "not":
            return None if values[0] is None else 1 - values[0]
        if self.op == "and":
            if 0 in values:
                return 0
            return None if None in values else 1
        if self.op == "or":
            if 1 in values:
                return 1
            return None if None in values else 0
        if None in values:
            return None
        return sum(values) % 2


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([0-9]+)|([!'*&+|^()]))")


def _tokens(text):
    tokens = []
    position = 0
    stripped = text.rstrip()
    while position < len(stripped):
        found = _TOKEN.match(stripped, position)
        if not found:
            raise LogicError(f"unexpected character at {position} in expression {text!r}")
        name, number, symbol = found.groups()
        if number is not None:
            if number not in ("0", "1"):
                raise LogicError(f"constant {number} is not 0 or 1 in expression {text!r}")
            tokens.append(("const", number))
        elif name is not None:
            tokens.append(("name", name))
        else:
            tokens.append(("symbol", symbol))
        position = found.end()
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def fail(self, what):
        raise LogicError(f"{what} in expression {self.text!r}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def node(self, op, args=(), **fields):
        return Expr(op, tuple(args), source=self.text, **fields)

    def parse(self):
        if not self.tokens:
            self.fail("no operand")
        tree = self.disjunction()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in (("symbol", "+"), ("symbol", "|")):
            self.take()
            tree = self.node("or", (tree, self.conjunction()))
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            kind, text = self.peek()
            if (kind, text) in (("symbol", "*"), ("symbol", "&")):
                self.take()
            elif not self.starts_operand():
                return tree
            tree = self.node("and", (tree, self.exclusive()))

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = self.node("xor", (tree, self.inversion()))
        return tree

    def starts_operand(self):
        kind, text = self.peek()
        return kind in ("name", "const") or text in ("!", "(")

    def inversion(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return self.node("not", (self.inversion(),))
        tree = self.operand()
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = self.node("not", (tree,))
        return tree

    def operand(self):
        kind, text = self.take()
        if kind == "name":
            return self.node("name", name=text)
        if kind == "const":
            return self.node("const", value=int(text))
        if text == "(":
            tree = self.disjunction()
            if self.take() != ("symbol", ")"):
                self.fail("missing closing parenthesis")
            return tree
        self.fail("missing operand" if kind is None else f"unexpected {text!r}")


def parse_expression(text):
    if not isinstance(text, str):
        raise LogicError(f"expression {text!r} is not text")
    return _Parser(text).parse()


# STATETABLE

_INPUT_SYMBOLS = {"L", "H", "-", "R", "F"}
_CURRENT_SYMBOLS = {"L", "H", "-"}
_NEXT_SYMBOLS = {"L", "H", "N", "-", "X"}


def parse_table(text, inputs, internal):
    rows = []
    body = text.replace("\\\n", " ").replace("\\\r\n", " ")
    for number, row in enumerate(body.split(","), start=1):
        fields = row.split(":")
        if len(fields) != 3:
            raise LogicError(f"row {number} does not have three fields in table {text!r}")
        levels, current, following = (field.split() for field in fields)
        if len(levels) != len(inputs) or len(current) != len(internal) or len(following) != len(internal):
            raise LogicError(f"row {number} has the wrong number of entries in table {text!r}")
        rows.append((levels, current, following))
    return [_checked_row(row, text) for row in rows]


def _checked_row(row, source):
    levels, current, following = row
    if not (set(levels) <= _INPUT_SYMBOLS and set(current) <= _CURRENT_SYMBOLS
            and set(following) <= _NEXT_SYMBOLS):
        raise LogicError(f"row {row!r} holds an unknown symbol in table {source!r}")
    return (tuple(levels), tuple(current), tuple(following))


# STORAGE ELEMENTS

_PRESET_VALUES = {"L", "H", "N", "T", "X"}


def _preset_value(symbol, previous):
    if symbol == "L":
        return 0
    if symbol == "H":
        return 1
    if symbol == "N":
        return previous
    if symbol == "T":
        return None if previous is None else 1 - previous
    return None


class _Register:
    required = ("state", "state_bar")
    optional = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
    ignored = ("power_down_function",)

    def __init__(self, kind, spec):
        self.kind = kind
        allowed = set(self.required) | set(self.optional) | set(self.ignored)
        for key in spec:
            if key not in allowed:
                raise LogicError(f"{kind} attribute {key} is not modelled")
        for key in self.required:
            if not spec.get(key):
                raise LogicError(f"{kind} lacks {key}")
        self.names = (spec["state"], spec["state_bar"])
        self.clear = parse_expression(spec["clear"]) if spec.get("clear") else None
        self.preset = parse_expression(spec["preset"]) if spec.get("preset") else None
        self.variables = []
        for key in ("clear_preset_var1", "clear_preset_var2"):
            symbol = spec.get(key, "X")
            if symbol not in _PRESET_VALUES:
                raise LogicError(f"{kind} {key} is {symbol!r}, not one of L, H, N, T, X")
            self.variables.append(symbol)

    def forced(self, environment, stored):
        clear = self.clear.evaluate(environment) if self.clear else 0
        preset = self.preset.evaluate(environment) if self.preset else 0
        if clear == 1 and preset == 1:
            return tuple(_preset_value(symbol, stored[name])
                         for symbol, name in zip(self.variables, self.names))
        if clear == 1:
            return (0, 1)
        if preset == 1:
            return (1, 0)
        if clear is None or preset is None:
            return (None, None)
        return None

    def pair(self, value):
        return (value, None if value is None else 1 - value)

    # HISTORY

    @property
    def asynchronous(self):
        return self.clear is not None or self.preset is not None

    @property
    def history_names(self):
        return (f"{self.names[0]}.by", f"{self.names[0]}.moved") if self.asynchronous else ()

    def forcing(self, environment):
        clear = self.clear.evaluate(environment) if self.clear else 0
        preset = self.preset.evaluate(environment) if self.preset else 0
        if clear is None or preset is None:
            return None
        return {(1, 1): "both", (1, 0): "clear", (0, 1): "preset", (0, 0): "none"}[(clear, preset)]

    def written(self, before, after, stored, settled, history):
        # The event that last wrote the stored value, a forcing input or the data path, and whether it changed it
        by_name, moved_name = self.history_names[:2]
        forcing = self.forcing({**after, **stored})
        if forcing is None:
            return {by_name: None, moved_name: None}
        if forcing == "none" and not self.captures(before, after, stored):
            return {by_name: history[by_name], moved_name: history[moved_name]}
        old, new = stored[self.names[0]], settled[self.names[0]]
        moved = None if None in (old, new) else int(old != new)
        return {by_name: "data" if forcing == "none" else forcing, moved_name: moved}


class _FlipFlop(_Register):
    required = _Register.required + ("clocked_on", "next_state")

    def __init__(self, spec):
        super().__init__("ff", spec)
        self.clock = parse_expression(spec["clocked_on"])
        self.following = parse_expression(spec["next_state"])

    def settle(self, before, after, stored):
        forced = self.forced({**after, **stored}, stored)
        if forced is not None:
            return forced
        old_clock = self.clock.evaluate({**before, **stored})
        new_clock = self.clock.evaluate({**after, **stored})
        if None in (old_clock, new_clock):
            return (None, None)
        if (old_clock, new_clock) == (0, 1):
            return self.pair(self.following.evaluate({**before, **stored}))
        return tuple(stored[name] for name in self.names)

    @property
    def history_names(self):
        if not self.asynchronous:
            return ()
        return super().history_names + (f"{self.names[0]}.master",)

    def captures(self, before, after, stored):
        return (self.clock.evaluate({**before, **stored}), self.clock.evaluate({**after, **stored})) == (0, 1)

    def settle_history(self, before, after, stored, settled, history):
        # The master latch follows next_state while the clock is inactive and holds from its active edge on.
        # An asynchronous input may leave it at a value that differs from the stored one, which no pin shows.
        if not self.asynchronous:
            return {}
        master_name = self.history_names[2]
        clock = self.clock.evaluate({**after, **settled})
        if clock == 0:
            master = self.following.evaluate({**after, **settled})
        elif clock == 1:
            master = history[master_name]
        else:
            master = None
        return {**self.written(before, after, stored, settled, history), master_name: master}


class _Latch(_Register):
    required = _Register.required + ("enable", "data_in")

    def __init__(self, spec):
        super().__init__("latch", spec)
        self.enable = parse_expression(spec["enable"])
        self.data = parse_expression(spec["data_in"])

    def settle(self, before, after, stored):
        environment = {**after, **stored}
        forced = self.forced(environment, stored)
        if forced is not None:
            return forced
        enable = self.enable.evaluate(environment)
        if enable == 1:
            return self.pair(self.data.evaluate(environment))
        if enable == 0:
            return tuple(stored[name] for name in self.names)
        return (None, None)

    def captures(self, before, after, stored):
        return self.enable.evaluate({**after, **stored}) == 1

    def settle_history(self, before, after, stored, settled, history):
        if not self.asynchronous:
            return {}
        return self.written(before, after, stored, settled, history)


class _StateTable:
    history_names = ()

    def settle_history(self, before, after, stored, settled, history):
        return {}

    def __init__(self, spec):
        for key in spec:
            if key not in ("inputs", "internal", "rows", "table"):
                raise LogicError(f"statetable attribute {key} is not modelled")
        inputs, internal = spec.get("inputs"), spec.get("internal")
        if isinstance(inputs, str):
            inputs = inputs.split()
        if isinstance(internal, str):
            internal = internal.split()
        if not inputs or not internal:
            raise LogicError("statetable lacks its inputs or internal nodes")
        self.inputs = tuple(inputs)
        self.names = tuple(internal)
        if ("rows" in spec) == ("table" in spec):
            raise LogicError("statetable needs either rows or a table, not both or neither")
        if "table" in spec:
            self.rows = parse_table(spec["table"], self.inputs, self.names)
        else:
            self.rows = []
            for row in spec["rows"]:
                if len(row) != 3:
                    raise LogicError(f"statetable row {row!r} does not have three fields")
                levels, current, following = (
                    field.split() if isinstance(field, str) else list(field) for field in row
                )
                if (len(levels), len(current), len(following)) != (
                        len(self.inputs), len(self.names), len(self.names)):
                    raise LogicError(f"statetable row {row!r} has the wrong number of entries")
                self.rows.append(_checked_row((levels, current, following), repr(row)))
        if not self.rows:
            raise LogicError("statetable has no rows")

    def settle(self, before, after, stored):
        current = [stored[name] for name in self.names]
        unknown = [index for index, value in enumerate(current) if value is None]
        outcomes = set()
        for guess in itertools.product((0, 1), repeat=len(unknown)):
            trial = list(current)
            for index, value in zip(unknown, guess):
                trial[index] = value
            outcomes.add(self._next(before, after, tuple(trial)))
        if len(outcomes) == 1:
            return outcomes.pop()
        return tuple(None for _ in self.names)

    def _next(self, before, after, current):
        for levels, present, following in self.rows:
            if not all(self._input_matches(symbol, before[pin], after[pin])
                       for symbol, pin in zip(levels, self.inputs)):
                continue
            if not all(symbol == "-" or symbol == "LH"[value]
                       for symbol, value in zip(present, current)):
                continue
            return tuple(self._following(symbol, value) for symbol, value in zip(following, current))
        return tuple(None for _ in self.names)

    @staticmethod
    def _input_matches(symbol, old, new):
        if symbol == "-":
            return True
        if symbol == "R":
            return old == 0 and new == 1
        if symbol == "F":
            return old == 1 and new == 0
        return new == "LH".index(symbol)

    @staticmethod
    def _following(symbol, value):
        if symbol == "L":
            return 0
        if symbol == "H":
            return 1
        if symbol == "N":
            return value
        return None


# CELL MODEL

@dataclass(frozen=True)
class CellState:
    pins: tuple
    levels: tuple
    names: tuple
    stored: tuple
    history_names: tuple = ()
    history: tuple = ()

    def input_levels(self):
        return dict(zip(self.pins, self.levels))

    def stored_values(self):
        return dict(zip(self.names, self.stored))

    def history_values(self):
        return dict(zip(self.history_names, self.history))

    def defined(self):
        return None not in self.stored and None not in self.history


class CellLogic:
    def __init__(self, inputs, outputs, ff=None, latch=None, statetable=None):
        self.inputs = tuple(inputs)
        if not self.inputs or len(set(self.inputs)) != len(self.inputs):
            raise LogicError(f"input list {inputs!r} is empty or repeats a pin")
        self.elements = []
        if ff is not None:
            self.elements.append(_FlipFlop(ff))
        if latch is not None:
            self.elements.append(_Latch(latch))
        if statetable is not None:
            table = _StateTable(statetable)
            for pin in table.inputs:
                if pin not in self.inputs:
                    raise LogicError(f"statetable input {pin} is not an input of the cell")
            self.elements.append(table)
        self.stored_names = tuple(name for element in self.elements for name in element.names)
        self.history_names = tuple(name for element in self.elements for name in element.history_names)
        if len(set(self.stored_names) | set(self.inputs)) != len(self.stored_names) + len(self.inputs):
            raise LogicError(f"stored names {self.stored_names!r} repeat or clash with an input")
        if not outputs:
            raise LogicError("cell has no outputs")
        self.functions = {pin: parse_expression(text) for pin, text in outputs.items()}
        known = set(self.inputs) | set(self.stored_names)
        for pin, function in self.functions.items():
            stray = function.names() - known
            if stray:
                raise LogicError(f"function of {pin} names {', '.join(sorted(stray))}, "
                                 "which is no input or stored value")
        self._legal = {}

    # STEPPING

    def _settle(self, before, after, stored):
        values = dict(stored)
        for element in self.elements:
            values.update(zip(element.names, element.settle(before, after, stored)))
        return values

    def _history(self, before, after, stored, settled, history):
        values = {}
        for element in self.elements:
            values.update(element.settle_history(before, after, stored, settled, history))
        return values

    def _state(self, levels, stored, history=None):
        history = history or {}
        return CellState(self.inputs, tuple(levels[pin] for pin in self.inputs),
                         self.stored_names, tuple(stored[name] for name in self.stored_names),
                         self.history_names, tuple(history.get(name) for name in self.history_names))

    def _checked_levels(self, levels):
        for pin, level in levels.items():
            if pin not in self.inputs:
                raise LogicError(f"{pin} is not an input of the cell")
            if level not in (0, 1):
                raise LogicError(f"level {level!r} of {pin} is not 0 or 1")

    def legal(self, levels):
        self._checked_levels(levels)
        key = tuple(levels[pin] for pin in self.inputs)
        if key not in self._legal:
            self._legal[key] = all(
                None not in self._settle(levels, levels, dict(zip(self.stored_names, guess))).values()
                for guess in itertools.product((0, 1), repeat=len(self.stored_names))
            )
        return self._legal[key]

    def power_up(self):
        for guess in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, guess))
            if self.legal(levels):
                unknown = dict.fromkeys(self.stored_names)
                settled = self._settle(levels, levels, unknown)
                history = self._history(levels, levels, unknown, settled, dict.fromkeys(self.history_names))
                return self._state(levels, settled, history)
        raise LogicError("no combination of input levels is legal")

    def step(self, state, new_inputs):
        self._checked_levels(new_inputs)
        before = state.input_levels()
        after = {**before, **new_inputs}
        changed = [pin for pin in self.inputs if after[pin] != before[pin]]
        if len(changed) > 1:
            raise LogicError(f"one step changes one input, not {', '.join(changed)}")
        stored = state.stored_values()
        settled = self._settle(before, after, stored)
        return self._state(after, settled, self._history(before, after, stored, settled, state.history_values()))

    def outputs(self, state):
        environment = {**state.input_levels(), **state.stored_values()}
        return {pin: function.evaluate(environment) for pin, function in self.functions.items()}
