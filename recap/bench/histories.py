from collections import deque
from dataclasses import dataclass

from recap.bench.common import EDGES, BenchError
from recap.liberty import unquote
from recap.logic import LogicError, parse_expression, parse_table

FORCED = {"L": 0, "H": 1}
ARCS = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge", "preset",
        "clear")
ONE_WAY = {"combinational_rise": "rise", "combinational_fall": "fall", "preset": "rise", "clear": "fall"}
CLOCK_EDGE = {"rising_edge": "rise", "falling_edge": "fall"}


def _expression(text, place):
    try:
        return parse_expression(unquote(text))
    except LogicError as error:
        raise BenchError(f"{place}: {error}") from None


def _value(expression, environment, place):
    try:
        return expression.evaluate(environment)
    except LogicError as error:
        raise BenchError(f"{place}: {error}") from None


# STORAGE ELEMENTS

class Storage:
    def __init__(self, group, place):
        self.place = place
        names = [unquote(arg) for arg in group.args]
        if len(names) != 2 or not all(names):
            raise BenchError(f"{place}: {group.name} needs two stored names, has {names}")
        self.names = tuple(names)
        self.clear = self._optional(group, "clear")
        self.preset = self._optional(group, "preset")
        self.both = tuple(unquote(group.attribute(f"clear_preset_var{n}") or "X") for n in (1, 2))
        self.hidden = (f"{self.names[0]}.by", f"{self.names[0]}.moved") if self.clear or self.preset else ()

    def _optional(self, group, name):
        text = group.attribute(name)
        return _expression(text, f"{self.place} {name}") if text is not None else None

    def _required(self, group, name):
        text = group.attribute(name)
        if text is None:
            raise BenchError(f"{self.place}: {group.name} has no {name}")
        return _expression(text, f"{self.place} {name}")

    def forcing(self, environment):
        active = [_value(e, environment, self.place) if e else 0 for e in (self.clear, self.preset)]
        if None in active:
            return None, None
        if active == [1, 1]:
            return "both", tuple(FORCED.get(symbol) for symbol in self.both)
        if active == [1, 0]:
            return "clear", (0, 1)
        if active == [0, 1]:
            return "preset", (1, 0)
        return "none", None

    def pair(self, value):
        return (value, None if value is None else 1 - value)

    def next(self, before, after, values):
        # A forcing input writes first; otherwise the data path writes, holds, or leaves the value unknown
        cause, forced = self.forcing({**after, **values})
        if cause is None:
            stored, event = (None, None), None
        elif cause != "none":
            stored, event = forced, cause
        else:
            stored, event = self.data_path(before, after, values)
        found = dict(zip(self.names, stored))
        if self.hidden:
            found.update(self.history(values, stored, event))
        return found

    def history(self, values, stored, event):
        # The event that last wrote the stored value, and whether that write changed it
        if event == "hold":
            return {name: values[name] for name in self.hidden[:2]}
        old = values[self.names[0]]
        moved = None if old is None or stored[0] is None else int(old != stored[0])
        return {self.hidden[0]: event, self.hidden[1]: moved}


class FlipFlop(Storage):
    def __init__(self, group, place):
        super().__init__(group, place)
        self.clock = self._required(group, "clocked_on")
        self.data = self._required(group, "next_state")
        if self.hidden:
            self.hidden += (f"{self.names[0]}.master",)

    def data_path(self, before, after, values):
        edge = (_value(self.clock, {**before, **values}, self.place),
                _value(self.clock, {**after, **values}, self.place))
        if edge == (0, 1):
            return self.pair(_value(self.data, {**before, **values}, self.place)), "data"
        if None in edge:
            return (None, None), None
        return tuple(values[name] for name in self.names), "hold"

    def next(self, before, after, values):
        found = super().next(before, after, values)
        if self.hidden:
            # the master follows the data while the clock is low and keeps it from the edge on
            clock = _value(self.clock, {**after, **found}, self.place)
            master = values[self.hidden[2]] if clock == 1 else None
            if clock == 0:
                master = _value(self.data, {**after, **found}, self.place)
            found[self.hidden[2]] = master
        return found


class Latch(Storage):
    def __init__(self, group, place):
        super().__init__(group, place)
        self.enable = self._required(group, "enable")
        self.data = self._required(group, "data_in")

    def data_path(self, before, after, values):
        environment = {**after, **values}
        enable = _value(self.enable, environment, self.place)
        if enable == 1:
            return self.pair(_value(self.data, environment, self.place)), "data"
        if enable == 0:
            return tuple(values[name] for name in self.names), "hold"
        return (None, None), None


class Table:
    hidden = ()

    def __init__(self, group, place):
        self.place = place
        if len(group.args) != 2 or group.attribute("table") is None:
            raise BenchError(f"{place}: statetable needs its inputs, internal nodes and table")
        self.inputs = tuple(unquote(group.args[0]).split())
        self.names = tuple(unquote(group.args[1]).split())
        try:
            self.rows = parse_table(unquote(group.attribute("table")), self.inputs, self.names)
        except LogicError as error:
            raise BenchError(f"{place}: {error}") from None

    @staticmethod
    def _input(symbol, old, new):
        if symbol == "R":
            return (old, new) == (0, 1)
        if symbol == "F":
            return (old, new) == (1, 0)
        return symbol == "-" or new == "LH".index(symbol)

    def _row(self, before, after, current):
        for levels, present, following in self.rows:
            if all(self._input(s, before[p], after[p]) for s, p in zip(levels, self.inputs)) and \
                    all(s == "-" or s == "LH"[v] for s, v in zip(present, current)):
                return tuple({"L": 0, "H": 1, "N": v}.get(s) for s, v in zip(following, current))
        return tuple(None for _ in self.names)

    def next(self, before, after, values):
        current = [values[name] for name in self.names]
        if None in current:
            # an unknown node settles only if every value it may hold leads to one result
            results = set()
            for guess in range(2 ** current.count(None)):
                bits = iter((guess >> n) & 1 for n in range(current.count(None)))
                results.add(self._row(before, after, tuple(v if v is not None else next(bits) for v in current)))
            found = results.pop() if len(results) == 1 else tuple(None for _ in self.names)
        else:
            found = self._row(before, after, tuple(current))
        return dict(zip(self.names, found))


# CELL

# The bench's model of the cell shares nothing with the characteriser's enumeration but the expression and
# statetable parsers, so that a history which the characteriser never made is still run

@dataclass(frozen=True)
class Node:
    levels: tuple
    values: tuple


class CellModel:
    def __init__(self, cell_group, place):
        self.place = place
        self.inputs, self.functions = [], {}
        for pin in cell_group.groups("pin"):
            name = unquote(pin.args[0])
            direction = unquote(pin.attribute("direction") or "")
            if direction == "input":
                self.inputs.append(name)
            elif direction == "output":
                function = pin.attribute("function") or pin.attribute("state_function")
                if function is None:
                    raise BenchError(f"{place}: output {name} has no function")
                self.functions[name] = _expression(function, f"{place} {name} function")
        if not self.inputs or not self.functions:
            raise BenchError(f"{place}: the cell needs inputs and outputs with functions")
        kinds = {"ff": FlipFlop, "latch": Latch, "statetable": Table}
        self.elements = [kinds[group.name](group, f"{place} {group.name}")
                         for group in cell_group.groups() if group.name in kinds]
        self.names = tuple(name for element in self.elements for name in element.names + element.hidden)
        known = set(self.inputs) | set(self.names)
        for pin, function in self.functions.items():
            stray = function.names() - known
            if stray:
                raise BenchError(f"{place}: function of {pin} names {sorted(stray)}, no input or stored value")
        self.legal_levels = {}

    def settle(self, before, after, values):
        found = dict(values)
        for element in self.elements:
            found.update(element.next(before, after, values))
        return found

    def legal(self, levels):
        # Levels are legal when they leave every stored value defined from any start, as Liberty describes them
        key = tuple(levels[pin] for pin in self.inputs)
        if key not in self.legal_levels:
            stored = [name for element in self.elements for name in element.names]
            legal = True
            for guess in range(2 ** len(stored)):
                values = {name: (guess >> n) & 1 for n, name in enumerate(stored)}
                values.update({name: "data" if name.endswith(".by") else 0
                               for name in self.names if name not in values})
                settled = self.settle(levels, levels, values)
                if any(settled[name] is None for name in stored):
                    legal = False
                    break
            self.legal_levels[key] = legal
        return self.legal_levels[key]

    def node(self, levels, values):
        return Node(tuple(levels[pin] for pin in self.inputs), tuple(values[name] for name in self.names))

    def unpack(self, node):
        return dict(zip(self.inputs, node.levels)), dict(zip(self.names, node.values))

    def outputs(self, node):
        levels, values = self.unpack(node)
        return {pin: _value(function, {**levels, **values}, self.place) for pin, function in self.functions.items()}

    def flip(self, node, pin):
        levels, values = self.unpack(node)
        after = {**levels, pin: 1 - levels[pin]}
        if not self.legal(after):
            return None
        return self.node(after, self.settle(levels, after, values))

    def explore(self):
        levels = {pin: 0 for pin in self.inputs}
        if not self.legal(levels):
            raise BenchError(f"{self.place}: all inputs low is not a legal start")
        start = self.node(levels, self.settle(levels, levels, dict.fromkeys(self.names)))
        parent = {start: None}
        queue = deque([start])
        while queue:
            node = queue.popleft()
            for pin in self.inputs:
                following = self.flip(node, pin)
                if following is not None and following not in parent:
                    parent[following] = node
                    queue.append(following)
        return parent


def _pairs(values):
    return ",".join(f"{name}={value}" for name, value in values.items())


def _response(before, after):
    if before is None or after is None:
        return None
    return "held" if before == after else ("rise" if after > before else "fall")


def histories(model, pin, edge, output, timing_type, when):
    # Every reachable state with the pin at the start of the edge that the when allows and in which the edge
    # switches the output as the timing type says, each with the input sequence that reaches it
    if pin not in model.inputs:
        raise BenchError(f"{model.place}: {pin} is not an input")
    if output not in model.functions:
        raise BenchError(f"{model.place}: {output} is not an output")
    if timing_type not in ARCS:
        raise BenchError(f"{model.place}: timing_type {timing_type} is not a delay arc")
    if edge not in EDGES:
        raise BenchError(f"{model.place}: {edge} is not an edge")
    if CLOCK_EDGE.get(timing_type, edge) != edge:
        return []
    condition = _expression(when, f"{model.place} when") if when else None
    parent = model.explore()
    start = 0 if edge == "rise" else 1
    found = []
    for node in parent:
        levels, values = model.unpack(node)
        if levels[pin] != start or None in values.values():
            continue
        outputs = model.outputs(node)
        if condition is not None and _value(condition, {**levels, **values, **outputs}, model.place) != 1:
            continue
        between = model.flip(node, pin)
        after = model.flip(between, pin) if between is not None else None
        if after is None or None in between.values or None in after.values:
            continue
        seen = [outputs, model.outputs(between), model.outputs(after)]
        responses = [{name: _response(first[name], second[name]) for name in first}
                     for first, second in zip(seen, seen[1:])]
        if any(None in response.values() for response in responses):
            continue
        if responses[0][output] not in ((ONE_WAY[timing_type],) if timing_type in ONE_WAY else ("rise", "fall")):
            continue
        sequence = []
        step = node
        while step is not None:
            sequence.append(dict(zip(model.inputs, step.levels)))
            step = parent[step]
        side = {name: level for name, level in levels.items() if name != pin}
        found.append({
            "key": f"{pin}/{edge}/{_pairs(side)}/{_pairs(values)}",
            "pin": pin, "first_edge": edge, "sequence": sequence[::-1],
            "outputs": outputs, "predicted": responses,
        })
    return sorted(found, key=lambda state: state["key"])


# STATES NAMED BY A KEY

def _parsed_pairs(text, place):
    found = {}
    for item in filter(None, text.split(",")):
        name, equals, value = item.partition("=")
        if not equals or not name:
            raise BenchError(f"{place}: {item!r} is no name=value pair")
        found[name] = int(value) if value in ("0", "1") else value
    return found


def named_state(model, key):
    # A state that a key of the form PIN:EDGE:SIDE:STORED[:HISTORY] names, as the trees record the
    # characteriser's keys, built by the bench's own exploration of the cell: the sequence that reaches the
    # node, the outputs there and the responses of the edge and the edge back
    parts = key.split(":")
    if len(parts) not in (4, 5):
        raise BenchError(f"{model.place}: state key {key!r} is not PIN:EDGE:SIDE:STORED[:HISTORY]")
    pin, edge = parts[0], parts[1]
    if pin not in model.inputs:
        raise BenchError(f"{model.place}: state {key} names {pin}, which is not an input")
    if edge not in EDGES:
        raise BenchError(f"{model.place}: state {key} names the edge {edge!r}")
    levels = {**_parsed_pairs(parts[2], key), pin: 0 if edge == "rise" else 1}
    values = {**_parsed_pairs(parts[3], key), **(_parsed_pairs(parts[4], key) if len(parts) == 5 else {})}
    if set(levels) != set(model.inputs):
        raise BenchError(f"{model.place}: state {key} sets the inputs {sorted(levels)}, the cell has "
                         f"{sorted(model.inputs)}")
    plain = set(model.names) - {name for name in model.names if "." in name}
    if not plain <= set(values) or not set(values) <= set(model.names):
        raise BenchError(f"{model.place}: state {key} sets the stored values {sorted(values)}, the cell holds "
                         f"{sorted(model.names)}")
    parent = model.explore()
    # a key without a history leaves the history values open, and the first node found in order stands
    nodes = [node for node in parent if model.unpack(node)[0] == levels
             and all(model.unpack(node)[1][name] == value for name, value in values.items())]
    if not nodes:
        raise BenchError(f"{model.place}: no input sequence reaches state {key}")
    node = min(nodes, key=lambda found: [str(value) for value in found.values])
    between = model.flip(node, pin)
    after = model.flip(between, pin) if between is not None else None
    if after is None or None in between.values or None in after.values:
        raise BenchError(f"{model.place}: the edges of state {key} leave a stored value undefined")
    seen = [model.outputs(node), model.outputs(between), model.outputs(after)]
    responses = [{name: _response(first[name], second[name]) for name in first} for first, second in zip(seen, seen[1:])]
    if any(None in response.values() for response in responses):
        raise BenchError(f"{model.place}: an output of state {key} is undefined")
    sequence = []
    step = node
    while step is not None:
        sequence.append(dict(zip(model.inputs, step.levels)))
        step = parent[step]
    return {"key": key, "pin": pin, "first_edge": edge, "sequence": sequence[::-1], "outputs": seen[0],
            "predicted": responses}
