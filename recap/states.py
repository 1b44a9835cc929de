from collections import deque
from dataclasses import dataclass, field

from recap.logic import LogicError, parse_expression


class StateError(LogicError):
    pass


EDGES = ("rise", "fall")
RESPONSES = ("rise", "fall", "held")
_START = {"rise": 0, "fall": 1}
_OPPOSITE = {"rise": "fall", "fall": "rise"}
HISTORY_VALUES = (0, 1, "data", "clear", "preset", "both")


def _pairs(values):
    return ",".join(f"{name}={value}" for name, value in values.items())


def _response(before, after):
    if before == after:
        return "held"
    return "rise" if after == 1 else "fall"


# SIDE STATES

@dataclass(frozen=True)
class SideState:
    pin: str
    first_edge: str
    side: dict
    stored: dict
    sequence: tuple
    stored_between: dict
    outputs: dict
    predicted: tuple
    history: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.first_edge not in EDGES:
            raise StateError(f"first edge {self.first_edge!r} is not rise or fall")
        if self.pin in self.side:
            raise StateError(f"measured pin {self.pin} is also a side input")
        if not self.sequence:
            raise StateError(f"side state {self.pin} has an empty sequence")
        if self.sequence[0].keys() != {*self.side, self.pin}:
            raise StateError(f"sequence of side state {self.pin} names other pins than its levels")
        for earlier, later in zip(self.sequence, self.sequence[1:]):
            if earlier.keys() != later.keys():
                raise StateError(f"sequence of {self.key} changes its pins")
            changed = [pin for pin in earlier if earlier[pin] != later[pin]]
            if len(changed) != 1:
                raise StateError(f"sequence of {self.key} changes {len(changed)} inputs in one step")
        for levels in self.sequence:
            if any(level not in (0, 1) for level in levels.values()):
                raise StateError(f"sequence of {self.key} holds a level other than 0 or 1")
        if self.sequence[-1] != self.levels:
            raise StateError(f"sequence of {self.key} does not end at the levels before the edge")
        for values in (self.stored, self.stored_between, self.outputs):
            if any(value not in (0, 1) for value in values.values()):
                raise StateError(f"side state {self.key} holds a value other than 0 or 1")
        if any(value not in HISTORY_VALUES for value in self.history.values()):
            raise StateError(f"side state {self.key} holds a history value outside {HISTORY_VALUES}")
        if self.stored.keys() != self.stored_between.keys():
            raise StateError(f"side state {self.key} names different stored values on its two edges")
        if len(self.predicted) != 2:
            raise StateError(f"side state {self.key} predicts {len(self.predicted)} edges, not 2")
        for response in self.predicted:
            if response.keys() != self.outputs.keys() or not set(response.values()) <= set(RESPONSES):
                raise StateError(f"side state {self.key} has a garbled prediction {response!r}")

    def __hash__(self):
        return hash(self.key)

    @property
    def key(self):
        key = f"{self.pin}:{self.first_edge}:{_pairs(self.side)}:{_pairs(self.stored)}"
        return f"{key}:{_pairs(self.history)}" if self.history else key

    @property
    def levels(self):
        start = _START[self.first_edge]
        return {pin: start if pin == self.pin else self.side[pin] for pin in self.sequence[0]}

    def to_dict(self):
        return {
            "key": self.key,
            "pin": self.pin,
            "first_edge": self.first_edge,
            "side": dict(self.side),
            "stored": dict(self.stored),
            "sequence": [dict(levels) for levels in self.sequence],
            "stored_between": dict(self.stored_between),
            "outputs": dict(self.outputs),
            "predicted": [dict(response) for response in self.predicted],
            "history": dict(self.history),
        }

    @classmethod
    def from_dict(cls, data):
        fields = ("pin", "first_edge", "side", "stored", "sequence", "stored_between",
                  "outputs", "predicted")
        missing = [name for name in fields + ("key",) if name not in data]
        if missing:
            raise StateError(f"side state record lacks {', '.join(missing)}")
        try:
            state = cls(
                pin=str(data["pin"]),
                first_edge=data["first_edge"],
                side=dict(data["side"]),
                stored=dict(data["stored"]),
                sequence=tuple(dict(levels) for levels in data["sequence"]),
                stored_between=dict(data["stored_between"]),
                outputs=dict(data["outputs"]),
                predicted=tuple(dict(response) for response in data["predicted"]),
                history=dict(data.get("history", {})),
            )
        except StateError:
            raise
        except (TypeError, ValueError, AttributeError, KeyError) as fault:
            raise StateError(f"side state record {data.get('key')!r} is garbled: {fault}") from None
        if state.key != data["key"]:
            raise StateError(f"side state record {data['key']!r} describes {state.key!r}")
        return state


@dataclass(frozen=True)
class EdgeRecord:
    state: SideState
    index: int
    edge: str
    levels: dict
    stored: dict
    outputs: dict
    response: dict

    def __hash__(self):
        return hash((self.state.key, self.index))

    @property
    def pin(self):
        return self.state.pin

    @property
    def side(self):
        return {pin: level for pin, level in self.levels.items() if pin != self.state.pin}


# SEARCH

def _explore(logic):
    start = logic.power_up()
    parent = {start: None}
    queue = deque([start])
    while queue:
        state = queue.popleft()
        levels = state.input_levels()
        for pin in logic.inputs:
            flipped = {**levels, pin: 1 - levels[pin]}
            if not logic.legal(flipped):
                continue
            following = logic.step(state, {pin: flipped[pin]})
            if following not in parent:
                parent[following] = state
                queue.append(following)
    return parent


def _path(parent, state):
    sequence = []
    while state is not None:
        sequence.append(state.input_levels())
        state = parent[state]
    return sequence[::-1]


def initialising_sequence(logic, target_inputs, target_stored):
    if set(target_inputs) != set(logic.inputs):
        raise StateError(f"target levels name {sorted(target_inputs)}, "
                         f"the cell has inputs {list(logic.inputs)}")
    for name, value in target_stored.items():
        if name not in logic.stored_names:
            raise StateError(f"{name} is not a stored value of the cell")
        if value not in (0, 1):
            raise StateError(f"target value {value!r} of {name} is not 0 or 1")
    target = tuple(target_inputs[pin] for pin in logic.inputs)
    if not logic.legal(dict(target_inputs)):
        raise StateError(f"target levels {_pairs(target_inputs)} are illegal for the cell")
    parent = _explore(logic)
    for state in parent:
        stored = state.stored_values()
        if state.levels == target and all(stored[name] == value for name, value in target_stored.items()):
            return _path(parent, state)
    raise StateError(f"no sequence of input changes reaches {_pairs(target_inputs)} "
                     f"with {_pairs(target_stored)}")


def enumerate_states(logic, pin):
    if pin not in logic.inputs:
        raise StateError(f"{pin} is not an input of the cell")
    parent = _explore(logic)
    found = {"rise": [], "fall": []}
    for edge in EDGES:
        start = _START[edge]
        for state in parent:
            if not state.defined() or state.input_levels()[pin] != start:
                continue
            transient = _transient(logic, parent, state, pin, edge)
            if transient is not None:
                found[edge].append(transient)

    # drop fall-first states already measured as the edge back
    measured = {between for _, _, between in found["rise"]}
    kept = [side for side, _, _ in found["rise"]]
    kept += [side for side, before, _ in found["fall"] if before not in measured]
    return sorted(kept, key=_order(logic))


def _transient(logic, parent, before, pin, edge):
    levels = before.input_levels()
    flipped = {**levels, pin: 1 - levels[pin]}
    if not logic.legal(flipped):
        return None
    between = logic.step(before, {pin: flipped[pin]})
    after = logic.step(between, {pin: levels[pin]})
    if not (between.defined() and after.defined()):
        return None
    outputs = [logic.outputs(state) for state in (before, between, after)]
    if any(None in values.values() for values in outputs):
        return None
    predicted = tuple(
        {name: _response(earlier[name], later[name]) for name in earlier}
        for earlier, later in zip(outputs, outputs[1:])
    )
    side = SideState(
        pin=pin,
        first_edge=edge,
        side={name: level for name, level in levels.items() if name != pin},
        stored=before.stored_values(),
        sequence=tuple(_path(parent, before)),
        stored_between=between.stored_values(),
        outputs=outputs[0],
        predicted=predicted,
        history=before.history_values(),
    )
    return side, before, between


def _order(logic):
    def key(state):
        return (
            EDGES.index(state.first_edge),
            tuple(state.side[pin] for pin in logic.inputs if pin != state.pin),
            tuple(state.stored[name] for name in logic.stored_names),
            tuple(str(state.history[name]) for name in logic.history_names),
        )
    return key


def edge_states(states):
    records = []
    for state in states:
        first = state.levels
        second = {**first, state.pin: 1 - first[state.pin]}
        outputs_between = {
            name: {"rise": 1, "fall": 0}.get(response, state.outputs[name])
            for name, response in state.predicted[0].items()
        }
        records.append(EdgeRecord(state, 0, state.first_edge, first, state.stored,
                                  state.outputs, state.predicted[0]))
        records.append(EdgeRecord(state, 1, _OPPOSITE[state.first_edge], second,
                                  state.stored_between, outputs_between, state.predicted[1]))
    return records


# TIMING GROUPS

def allowed(when_text, edge_record):
    if when_text is None:
        return True
    condition = parse_expression(when_text)
    environment = {**edge_record.levels, **edge_record.stored, **edge_record.outputs}
    value = condition.evaluate(environment)
    if value is None:
        raise StateError(f"when {when_text!r} is undefined before edge {edge_record.index} "
                         f"of {edge_record.state.key}")
    return value == 1


_SWITCHES = {
    "combinational": ("rise", "fall"),
    "combinational_rise": ("rise",),
    "combinational_fall": ("fall",),
    "rising_edge": ("rise", "fall"),
    "falling_edge": ("rise", "fall"),
    "preset": ("rise",),
    "clear": ("fall",),
}
_RELATED_EDGE = {"rising_edge": "rise", "falling_edge": "fall"}


def matches(timing_type, edge_record, output):
    if timing_type not in _SWITCHES:
        raise StateError(f"timing_type {timing_type!r} is not a delay arc")
    if output not in edge_record.response:
        raise StateError(f"{output} is not an output of side state {edge_record.state.key}")
    if timing_type in _RELATED_EDGE and edge_record.edge != _RELATED_EDGE[timing_type]:
        return False
    return edge_record.response[output] in _SWITCHES[timing_type]
