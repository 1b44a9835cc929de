import json
import math
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from recap.bench.common import (CHGTOL, FAILURE, NUMBER, BenchError, measure_values, merged_cell, ngspice_environment,
                                rail, written_figure, written_range)
from recap.bench.paths import subcircuits
from recap.bench.rx import cell_setup, check_state, load_table, receiver_tables, timing_group
from recap.kit import CELL_SUFFIX, Kit, KitError
from recap.liberty import LibertyError, unquote
from recap.pool import worker_pool
from recap.trees import TreeError, instance, subcircuit

RECEIVER_LOAD_FF = 4.0
CLOCK_FANOUT = 4
SETTLE_PS = 200.0
SETTLE_PS_PER_FF = 8.0
SIDE_EDGE_PS = 10.0
RAMP_STEPS = 20
MAX_STEP_PS = 5.0
FINE_STEP_PS = 0.5
FINE_LEAD_PS = 20.0
FINE_SPAN_PS = 50.0
TAIL_PS = 1.0
RELTOL = "1e-4"
STEP_LIMIT = 100000
COPY_FF = 1.0
ROUND_AGREEMENT_PS = 0.01
SLEW_AGREEMENT_PS = 0.1
ROUND_LIMIT = 4
EDGES = ("rise", "fall")

MEASURE_LINE = re.compile(rf"^(s_\w+)\s*=\s*({NUMBER})(?:\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER})?\s*$")
MEASURE_START = re.compile(r"^s_")


class StageError(Exception):
    pass


# CASES

@dataclass(frozen=True)
class Driver:
    base: str
    input: str
    output: str
    inverting: bool
    levels: tuple = ()


@dataclass(frozen=True)
class Net:
    wire_ohms: float
    wire_ff: float
    tap_ohms: float


INVERTER = Driver("INVx1", "A", "Y", True)
CLOCK_GATE = Driver("ICGx2", "CLK", "GCLK", False, (("ENA", 1), ("SE", 0)))
FLOP = "DFFHQNx2"


@dataclass(frozen=True)
class Case:
    driver: Driver
    driver_cell: str
    receiver: str
    pin: str
    count: int

    @property
    def name(self):
        driven = f"{self.count} {short(self.receiver)}" if self.count > 1 else short(self.receiver)
        return f"{self.driver.base} {self.driver.output} to {driven} {self.pin}"


def short(cell):
    return cell.partition(CELL_SUFFIX)[0]


def library_cells(written):
    return [unquote(cell.args[0]) for cell in written.library.groups("cell")]


def library_kit(written):
    # The library's name gives the kit, flavour and corner whose files the decks run
    name = unquote(written.library.args[0]) if written.library.args else ""
    match = re.fullmatch(r"recap_(\w+?)_seq_([A-Z]+)_([A-Z]+)", name)
    if match is None:
        raise StageError(f"{written.path}: library name {name!r} does not name a kit, flavour and corner")
    try:
        return Kit(*match.groups())
    except KitError as error:
        raise StageError(f"{written.path}: {error}") from None


def clock_pin(written, cell):
    group = written.library.group("cell", cell)
    inputs = [pin for pin in group.groups("pin") if unquote(pin.attribute("direction") or "") == "input"]
    clocks = [pin for pin in inputs if unquote(pin.attribute("clock") or "") == "true"]
    chosen = clocks or inputs
    if not chosen:
        raise StageError(f"{written.path}: {cell} has no input pin")
    return unquote(chosen[0].args[0])


def stage_cases(written, kit):
    # An inverter drives the clock pin of each cell, and the clock gate drives several flop clock pins
    cells = library_cells(written)
    if not cells:
        raise StageError(f"{written.path} holds no cell")
    cases = [Case(INVERTER, kit.cell(INVERTER.base), cell, clock_pin(written, cell), 1) for cell in cells]
    gate, flop = kit.cell(CLOCK_GATE.base), kit.cell(FLOP)
    missing = [cell for cell in (gate, flop) if cell not in cells]
    if missing:
        raise StageError(f"{written.path} lacks {', '.join(missing)}, which the clock-gate case needs")
    cases.append(Case(CLOCK_GATE, gate, flop, clock_pin(written, flop), CLOCK_FANOUT))
    return cases


# RECEIVER SIDE

@dataclass(frozen=True)
class Side:
    edge: str
    state: dict
    index: int
    tables: str
    capacitance: float
    low: float
    high: float
    c1: object
    c2: object
    farad: float = 1.0
    second: float = 1.0

    def two_piece(self, slew, load):
        # receiver_capacitance1 and 2 in fF per pin, at a slew in ps and a receiver output load in fF
        x = slew / self.second
        if self.c1.index_2 is None:
            return self.c1.lookup(x) * self.farad, self.c2.lookup(x) * self.farad
        y = load / self.farad
        return self.c1.lookup(x, y) * self.farad, self.c2.lookup(x, y) * self.farad


def read_sidecar(path, cell):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StageError(f"cannot read the sidecar {path}: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != cell:
        raise StageError(f"{path} is not the sidecar of {cell}")
    if not isinstance(data.get("pins"), dict) or not isinstance(data.get("timing"), list):
        raise StageError(f"{path} lacks its pins or timing groups")
    return data


def _group_label(entry):
    when = f" when {entry['when']}" if entry.get("when") else ""
    return f"{entry['related_pin']} to {entry['output']} {entry['timing_type']}{when}"


def receiver_side(written, sidecar, cell, pin, edge, place):
    # The first timing group of the pin that carries tables of this edge, else the pin-level tables
    try:
        cell_group = written.library.group("cell", cell)
        pin_group = cell_group.group("pin", pin)
        capacitance = written_figure(written, pin_group, "capacitance")
        low, high = written_range(written, pin_group, edge)
        for entry in sidecar["timing"]:
            names = (f"receiver_capacitance1_{edge}", f"receiver_capacitance2_{edge}")
            if entry["related_pin"] != pin or names[0] not in entry["tables"]:
                continue
            if names[1] not in entry["tables"]:
                raise StageError(f"{place}: {_group_label(entry)} has {names[0]} but no {names[1]}")
            first = [state["state"]["key"] for state in entry["tables"][names[0]]["states"]]
            second = [state["state"]["key"] for state in entry["tables"][names[1]]["states"]]
            if not first or first != second:
                raise StageError(f"{place}: {_group_label(entry)} names different states for its two tables")
            # The tables hold the greatest of their states at each point, and the pins run the first of them
            chosen = entry["tables"][names[0]]["states"][0]
            timing = timing_group(written, cell, entry)
            c1, c2 = (load_table(written, timing, name, f"{cell} {_group_label(entry)}") for name in names)
            return Side(edge, chosen["state"], chosen["index"], _group_label(entry), capacitance, low, high, c1, c2,
                        written.farad, written.second)
        receiver = sidecar["pins"][pin]["receiver"][edge]
        tables = receiver_tables(written, pin_group, edge)
        c1, c2 = (tables[f"receiver_capacitance{window}_{edge}"][1] for window in (1, 2))
        return Side(edge, receiver["state"], receiver["index"], f"{pin} pin-level", capacitance, low, high, c1, c2,
                    written.farad, written.second)
    except (KeyError, TypeError) as error:
        raise StageError(f"{place}: malformed sidecar ({error!r})") from None
    except (BenchError, LibertyError) as error:
        raise StageError(f"{place}: {error}") from None


def check_side(receiver, side, place):
    try:
        check_state(receiver, side.state)
    except BenchError as error:
        raise StageError(f"{place}: {error}") from None
    if side.index not in (0, 1):
        raise StageError(f"{place}: edge index {side.index!r} is neither 0 nor 1")
    edges = (side.state["first_edge"], other(side.state["first_edge"]))
    if edges[side.index] != side.edge:
        raise StageError(f"{place}: edge {side.index} of state {side.state['key']} is a {edges[side.index]} edge, "
                         f"not {side.edge}")


def plain_values(side):
    return {"capacitance": (side.capacitance,) * 2, "range_min": (side.low,) * 2, "range_max": (side.high,) * 2}


# DECK

@dataclass(frozen=True)
class Load:
    name: str
    kind: str


@dataclass
class Session:
    case: Case
    side: Side
    loads: tuple
    slew: float
    values: dict
    name: str
    netlist: str
    models: str
    osdi: str
    conditions: object
    receiver: object
    driver_ports: tuple
    net: Net
    receiver_load: float = RECEIVER_LOAD_FF
    step_limit: int = STEP_LIMIT
    max_step: float = MAX_STEP_PS
    fine_step: float = FINE_STEP_PS


def settle(load):
    return SETTLE_PS + SETTLE_PS_PER_FF * load


def other(edge):
    return "fall" if edge == "rise" else "rise"


def input_edge(session, edge):
    return other(edge) if session.case.driver.inverting else edge


def threshold(conditions, edge):
    return conditions.vdd * (conditions.input_rise_pct if edge == "rise" else conditions.input_fall_pct) / 100.0


def timing(session):
    # Ramp, the start of each of the two edges, and the end of the transient, which stops after the measured edge
    ramp = session.conditions.ramp(session.slew)
    gap = settle(session.receiver_load)
    first = gap * len(session.side.state["sequence"])
    second = first + ramp + gap
    starts = (first, second)
    return ramp, gap, starts, starts[session.side.index] + ramp + gap + TAIL_PS


def _level(session, level):
    return 1 - level if session.case.driver.inverting else level


def _sequence_wave(session, name, level_of):
    sequence, vdd = session.side.state["sequence"], session.conditions.vdd
    _, gap, _, _ = timing(session)
    level = sequence[0][name]
    points = [(0.0, level_of(level) * vdd)]
    for index, levels in enumerate(sequence[1:], start=1):
        if levels[name] != level:
            points.append((gap * index, level_of(level) * vdd))
            points.append((gap * index + SIDE_EDGE_PS, level_of(levels[name]) * vdd))
            level = levels[name]
    return points, level


def fine_window(session):
    # From shortly before the driver input's delay-threshold crossing to a fixed span after its ramp, in ps
    ramp, _, starts, _ = timing(session)
    start = starts[session.side.index]
    crossing = start + ramp * session.conditions.crossing_fraction(input_edge(session, session.side.edge))
    return max(start, crossing - FINE_LEAD_PS), start + ramp + FINE_SPAN_PS


def _edge_points(session, begin, edge, fine):
    # Twenty segments across the ramp, and on the measured edge collinear points at the fine step over the
    # window where the receiver moves, so that ngspice resolves its crossings there and nowhere else
    conditions, vdd = session.conditions, session.conditions.vdd
    ramp, _, _, _ = timing(session)
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    fractions = {step / RAMP_STEPS for step in range(RAMP_STEPS + 1)}
    fractions.add(conditions.crossing_fraction(edge))
    times = {begin + ramp * fraction: low + (high - low) * fraction for fraction in fractions}
    if fine:
        first, last = fine_window(session)
        count = math.ceil((last - first) / session.fine_step)
        for step in range(count + 1):
            time = first + (last - first) * step / count
            fraction = min(max((time - begin) / ramp, 0.0), 1.0)
            times[time] = low + (high - low) * fraction
    return sorted(times.items())


def driver_wave(session):
    state = session.side.state
    points, level = _sequence_wave(session, state["pin"], lambda value: _level(session, value))
    first = state["first_edge"]
    if level != (0 if first == "rise" else 1):
        raise StageError(f"{session.name}: the sequence of {state['key']} leaves {state['pin']} at {level} "
                         f"before a {first} edge")
    _, _, starts, _ = timing(session)
    for number, (begin, edge) in enumerate(zip(starts, (first, other(first)))):
        points += _edge_points(session, begin, input_edge(session, edge), number == session.side.index)
    return _pwl(points)


def _pwl(points):
    for (earlier, _), (later, _) in zip(points, points[1:]):
        if later <= earlier:
            raise StageError(f"a waveform goes back in time at {later:.6g} ps")
    return " ".join(f"{time:.12g}p {volts:.9g}" for time, volts in points)


def _instance(name, ports, nodes, cell):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise StageError(f"{name}: ports {missing} of {cell} have no node")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def _model_lines(session, load, tap, node):
    name = load.name
    if load.kind == "plain":
        c1, c2 = session.values[name]
        if c1 != c2:
            raise StageError(f"{session.name}: plain load {name} is given two values, {c1:g} and {c2:g} fF")
        return [f"CMODEL_{name}_{tap} {node} 0 {c1:.12g}f"]
    if load.kind == "two_piece":
        # A 1 fF copy follows the pin, and the pin gives up the copy's current scaled by C1 before the delay
        # threshold and by C2 after it. A B source with ddt() ran away under uic, and a capacitor with a
        # voltage-dependent value stalled, so the copy carries the derivative.
        c1, c2 = session.values[name]
        level = threshold(session.conditions, session.side.edge)
        before = "<" if session.side.edge == "rise" else ">"
        return [f"ECOPY_{name}_{tap} k_{name}_{tap} 0 {node} 0 1",
                f"VCOPY_{name}_{tap} k_{name}_{tap} m_{name}_{tap} 0",
                f"CCOPY_{name}_{tap} m_{name}_{tap} 0 {COPY_FF:g}f",
                f"BMODEL_{name}_{tap} {node} 0 I=i(VCOPY_{name}_{tap})*(v({node}) {before} {level:.9g} ? "
                f"{c1 / COPY_FF:.12g} : {c2 / COPY_FF:.12g})"]
    if load.kind == "tree":
        case = session.case
        try:
            return [instance(f"XTREE_{name}_{tap}", node, case.receiver, case.pin, session.side.edge,
                             session.values[name])]
        except TreeError as error:
            raise StageError(f"{session.name}: {error}") from None
    raise StageError(f"{session.name}: load {name} is of an unknown kind {load.kind!r}")


def _stage_lines(session, load):
    case, receiver, name, net = session.case, session.receiver, load.name, session.net
    driver = {port: port for port in ("VDD", "VSS")}
    driver.update({case.driver.input: "drive", case.driver.output: f"n_{name}_d"})
    driver.update({pin: f"dside_{pin.lower()}" for pin, _ in case.driver.levels})
    lines = [f"* STAGE {name.upper()}",
             _instance(f"XDRIVER_{name}", session.driver_ports, driver, case.driver_cell),
             f"CNEAR_{name} n_{name}_d 0 {net.wire_ff / 2:g}f",
             f"RWIRE_{name} n_{name}_d n_{name}_f {net.wire_ohms:g}",
             f"CFAR_{name} n_{name}_f 0 {net.wire_ff / 2:g}f"]
    for tap in range(case.count):
        node = f"n_{name}_{tap}"
        lines.append(f"RTAP_{name}_{tap} n_{name}_f {node} {net.tap_ohms:g}")
        if load.kind != "pins":
            lines += _model_lines(session, load, tap, node)
            continue
        nodes = {port: port for port, _ in receiver.supplies}
        nodes.update({pin: f"rside_{pin.lower()}" for pin in receiver.inputs if pin != case.pin})
        nodes[case.pin] = node
        nodes.update({pin: f"o_{tap}_{pin.lower()}" for pin in receiver.outputs})
        lines.append(_instance(f"XRECEIVER_{tap}", receiver.ports, nodes, case.receiver))
        lines += [f"CLOAD_{tap}_{pin} o_{tap}_{pin.lower()} 0 {session.receiver_load:g}f" for pin in receiver.outputs]
    return lines


def _measures(session):
    # meas prints seven digits, so each figure is the difference of two crossings, to 1e-5 ps
    conditions, edge = session.conditions, session.side.edge
    ramp, gap, starts, _ = timing(session)
    start = starts[session.side.index]
    end = start + ramp + gap
    first, second = conditions.slew_levels(edge)
    driven = input_edge(session, edge)
    lines = []
    for load in session.loads:
        node = f"n_{load.name}_0"
        lines.append(f"meas tran s_{load.name}_delay trig v(drive) val={threshold(conditions, driven):.9g} "
                     f"{driven}=1 td={start:.12g}p targ v({node}) val={threshold(conditions, edge):.9g} {edge}=1 "
                     f"td={start:.12g}p")
        lines.append(f"meas tran s_{load.name}_slew trig v({node}) val={first:.9g} {edge}=1 td={start:.12g}p "
                     f"targ v({node}) val={second:.9g} {edge}=1 td={start:.12g}p")
        lines.append(f"meas tran s_{load.name}_begin when v({node})={first:.9g} {edge}=1 td={start:.12g}p")
        lines.append(f"meas tran s_{load.name}_end when v({node})={second:.9g} {edge}=1 td={start:.12g}p")
        if load.kind == "pins":
            for tap in range(session.case.count):
                for number, pin in enumerate(session.receiver.outputs):
                    for label, at in (("before", start), ("after", end)):
                        lines.append(f"meas tran s_o{tap}_{number}_{label} find v(o_{tap}_{pin.lower()}) "
                                     f"at={at:.12g}p")
    return lines


def deck_text(session):
    case, side, conditions = session.case, session.side, session.conditions
    check_side(session.receiver, side, session.name)
    kinds = [load.kind for load in session.loads]
    if not kinds or kinds.count("pins") > 1 or ("pins" in kinds and kinds[0] != "pins"):
        raise StageError(f"{session.name}: the receiver pins, if run, must be the first and only such load")
    vdd = conditions.vdd
    ramp, _, _, stop = timing(session)
    lines = [f"* recap stage {case.name}, {side.edge} edge at {session.slew:g} ps, state {side.state['key']}",
             f'.include "{session.models}"', f'.include "{session.netlist}"',
             f".temp {conditions.temperature:g}", "", "* SUPPLIES"]
    lines += [f"VSUPPLY_{name} {name} 0 {volts:g}" for name, volts in session.receiver.supplies]
    if "tree" in kinds:
        try:
            lines += ["", "* TREE", subcircuit(case.receiver, case.pin, side.edge, conditions).rstrip("\n")]
        except TreeError as error:
            raise StageError(f"{session.name}: {error}") from None
    lines += ["", "* DRIVER INPUT AND SIDE INPUTS", f"VDRIVE drive 0 PWL({driver_wave(session)})"]
    lines += [f"VDSIDE_{pin} dside_{pin.lower()} 0 {level * vdd:g}" for pin, level in case.driver.levels]
    if "pins" in kinds:
        for pin in session.receiver.inputs:
            if pin != case.pin:
                points, _ = _sequence_wave(session, pin, lambda value: value)
                lines.append(f"VRSIDE_{pin} rside_{pin.lower()} 0 PWL({_pwl(points)})")
    for load in session.loads:
        lines += [""] + _stage_lines(session, load)
    saves = ["v(drive)"] + [f"v(n_{load.name}_0)" for load in session.loads]
    if "pins" in kinds:
        saves += [f"v(o_{tap}_{pin.lower()})" for tap in range(case.count) for pin in session.receiver.outputs]
    lines += ["", f".options reltol={RELTOL} chgtol={CHGTOL}", ".control", "set num_threads=1",
              f"save {' '.join(saves)}",
              f"tran {min(ramp / RAMP_STEPS, 1.0):.6g}p {stop:.12g}p 0 {session.max_step:g}p uic"]
    lines += _measures(session)
    lines += ["let s_steps = length(time)", "print s_steps", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE OUTPUT

def measure_names(session):
    names = ["s_steps"]
    for load in session.loads:
        names += [f"s_{load.name}_{label}" for label in ("delay", "slew", "begin", "end")]
        if load.kind == "pins":
            names += [f"s_o{tap}_{number}_{label}" for tap in range(session.case.count)
                      for number in range(len(session.receiver.outputs)) for label in ("before", "after")]
    return names


def parse_output(output, names, deck):
    try:
        return measure_values(output, "", names, deck, MEASURE_START, MEASURE_LINE)
    except BenchError as error:
        raise StageError(str(error)) from None


def _expected_before(state, index):
    outputs = dict(state["outputs"])
    if index == 1:
        for pin, response in state["predicted"][0].items():
            if response != "held":
                outputs[pin] = 1 if response == "rise" else 0
    return outputs


def collect(session, values, deck):
    if values["s_steps"] > session.step_limit:
        raise StageError(f"{deck}: {int(values['s_steps'])} time points, over the limit of {session.step_limit}")
    first, last = fine_window(session)
    record = {}
    for load in session.loads:
        delay = values[f"s_{load.name}_delay"] * 1e12
        transition = values[f"s_{load.name}_slew"] * 1e12 / session.conditions.slew_derate
        if not (delay > 0 and transition > 0):
            raise StageError(f"{deck}: {load.name} gives a delay of {delay:.4g} ps and a slew of {transition:.4g} ps")
        begin, end = values[f"s_{load.name}_begin"] * 1e12, values[f"s_{load.name}_end"] * 1e12
        if begin < first or end > last:
            raise StageError(f"{deck}: {load.name} moves from {begin:.6g} to {end:.6g} ps, outside the fine steps "
                             f"from {first:.6g} to {last:.6g} ps")
        record[load.name] = {"delay": delay, "slew": transition}
    if "pins" in record:
        check_outputs(session, values, deck)
    return {"steps": int(values["s_steps"]), "loads": record}


def check_outputs(session, values, deck):
    state, side, vdd = session.side.state, session.side, session.conditions.vdd
    before = _expected_before(state, side.index)
    for tap in range(session.case.count):
        for number, pin in enumerate(session.receiver.outputs):
            first, last = values[f"s_o{tap}_{number}_before"], values[f"s_o{tap}_{number}_after"]
            low, high = rail(first, vdd), rail(last, vdd)
            if low is None or high is None:
                raise StageError(f"{deck}: receiver {tap} {pin} is not within 10% of a rail "
                                 f"({first:.4g} V before, {last:.4g} V after)")
            if low != before[pin]:
                raise StageError(f"{deck}: receiver {tap} {pin} starts at {low}, state {state['key']} "
                                 f"expects {before[pin]}")
            seen = "held" if low == high else ("rise" if high > low else "fall")
            expected = state["predicted"][side.index][pin]
            if seen != expected:
                raise StageError(f"{deck}: receiver {tap} {pin} was {seen}, state {state['key']} predicts "
                                 f"{expected}")


# RUNNING

def run_session(session, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {session.osdi}\n")
    deck = folder / f"{session.name}.sp"
    deck.write_text(deck_text(session))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env=ngspice_environment(), check=False)
    except FileNotFoundError:
        raise StageError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (folder / f"{session.name}.log").write_text(output)
    if result.returncode != 0:
        failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
        raise StageError(f"ngspice exited {result.returncode} on {deck}" + (f": {failures[0]}" if failures else ""))
    values = parse_output(output, measure_names(session), deck)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return collect(session, values, deck), seconds


def run_all(sessions, folder, jobs):
    # Longest first, so that the clock-gate transients do not trail on two cores
    results, errors, seconds = {}, [], 0.0
    ordered = sorted(sessions, key=lambda session: (-session.case.count, session.name))
    with worker_pool(max(1, jobs)) as pool:
        futures = {session.name: pool.submit(run_session, session, Path(folder) / "runs" / session.name)
                   for session in ordered}
        for name, future in futures.items():
            try:
                results[name], used = future.result()
                seconds += used
            except (StageError, BenchError) as error:
                errors.append(str(error))
    if errors:
        raise StageError("\n".join(errors))
    return results, seconds


# ROUNDS
# A delay calculator looks a slew-dependent load model up at the receiver slew that the model itself gives, so
# each such model runs again at its own last slew until the slew it gives lies within SLEW_AGREEMENT_PS of the
# slew it was looked up at. The first lookup is at the lumped capacitance's receiver slew.

@dataclass(frozen=True)
class Point:
    name: str
    case: Case
    side: Side
    slew: float
    start: float
    models: tuple
    fixed: tuple = ()

    @property
    def label(self):
        return f"{self.case.name} {self.side.edge} {self.slew:g} ps"


@dataclass
class Rounds:
    found: dict
    rounds: dict
    count: int = 0
    seconds: float = 0.0


def _looked_up(point, load, lookup, slew):
    try:
        return lookup(slew)
    except (TreeError, LibertyError) as error:
        raise StageError(f"{point.label}: {load.name} at a receiver slew of {slew:.4f} ps: {error}") from None


def iterate(setup, net, points, folder, jobs, limit=ROUND_LIMIT):
    # A point runs its fixed loads beside its models in the first round, and later rounds run the models that
    # still moved, one transient a point and round
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise StageError("two points of the rounds share a name")
    at = {point.name: {load.name: point.start for load, _ in point.models} for point in points}
    pending = {point.name: list(point.models) for point in points}
    rounds = Rounds({point.name: {} for point in points}, {point.name: 0 for point in points})
    for number in range(1, limit + 1):
        active = [point for point in points if pending[point.name]]
        if not active:
            break
        sessions = []
        for point in active:
            loads, values = [], {}
            for load, lookup in pending[point.name]:
                loads.append(load)
                values[load.name] = _looked_up(point, load, lookup, at[point.name][load.name])
            if number == 1:
                for load, given in point.fixed:
                    loads.append(load)
                    values[load.name] = given
            sessions.append(session_for(setup, point.case, point.side, loads, point.slew, values,
                                        f"{point.name}_round{number}", net))
        results, seconds = run_all(sessions, folder, jobs)
        rounds.count += len(sessions)
        rounds.seconds += seconds
        for point, session in zip(active, sessions):
            record = results[session.name]["loads"]
            rounds.rounds[point.name] = number
            if number == 1:
                for load, given in point.fixed:
                    rounds.found[point.name][load.name] = {**record[load.name], "values": given,
                                                           "lookup_slew": None, "rounds": 1}
            moving = []
            for load, lookup in pending[point.name]:
                looked, given = at[point.name][load.name], session.values[load.name]
                rounds.found[point.name][load.name] = {**record[load.name], "values": given, "lookup_slew": looked,
                                                       "rounds": number}
                moved = abs(record[load.name]["slew"] - looked)
                if moved >= SLEW_AGREEMENT_PS:
                    at[point.name][load.name] = record[load.name]["slew"]
                    moving.append((load, lookup, moved))
            if moving and number == limit:
                load, _, moved = moving[0]
                raise StageError(f"{point.label}: {load.name} gives a receiver slew {moved:.3f} ps from the one it "
                                 f"was looked up at after {limit} rounds, the limit of rounds (ROUND_LIMIT)")
            pending[point.name] = [(load, lookup) for load, lookup, _ in moving]
    return rounds


# NETLIST

@dataclass
class Setup:
    written: object
    kit: object
    netlist: str
    models: str
    receivers: dict = field(default_factory=dict)
    driver_ports: dict = field(default_factory=dict)


def prepare(written, kit, cases, folder, models=None):
    # Driver and receivers as flat subckts with the resistors under 1 milli-ohm merged, the same code whose
    # merge the rx and paths benches prove against the netlist as given
    cells = list(dict.fromkeys([case.driver_cell for case in cases] + [case.receiver for case in cases]))
    try:
        full, ports = subcircuits(kit.netlist, cells)
        text = "".join(merged_cell(full, cell)[0] for cell in cells)
    except (BenchError, OSError) as error:
        raise StageError(f"netlist preparation: {error}") from None
    models = Path(models or kit.models)
    if not models.is_file():
        raise StageError(f"the device models {models} do not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stage_cells.sp"
    path.write_text(text)
    setup = Setup(written, kit, str(path.resolve()), str(models.resolve()))
    for case in cases:
        wanted = {"VDD", "VSS", case.driver.input, case.driver.output} | {pin for pin, _ in case.driver.levels}
        if set(ports[case.driver_cell]) != wanted:
            raise StageError(f"{case.driver_cell} has the ports {ports[case.driver_cell]}, the stage drives "
                             f"{sorted(wanted)}")
        setup.driver_ports[case.driver_cell] = tuple(ports[case.driver_cell])
        if case.receiver not in setup.receivers:
            try:
                setup.receivers[case.receiver] = cell_setup(written, case.receiver, path, setup.models, kit.osdi)
            except BenchError as error:
                raise StageError(str(error)) from None
    return setup


def session_for(setup, case, side, loads, slew, values, name, net):
    return Session(case=case, side=side, loads=tuple(loads), slew=slew, values=values, name=name,
                   netlist=setup.netlist, models=setup.models, osdi=str(setup.kit.osdi),
                   conditions=setup.written.conditions, receiver=setup.receivers[case.receiver],
                   driver_ports=setup.driver_ports[case.driver_cell], net=net)
