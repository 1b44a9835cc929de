import json
import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from recap.bench.common import (CHGTOL, FAILURE, NUMBER, BenchError, load_library, measure_values, merged_cell,
                                ngspice_environment, rail, write_csv, written_figure, written_range)
from recap.bench.paths import subcircuits
from recap.bench.rx import cell_setup, check_state, load_table, receiver_tables, timing_group
from recap.kit import CELL_SUFFIX, Kit, KitError
from recap.liberty import Complex, Group, LibertyError, numbers, read, unquote, write_file
from recap.pool import worker_pool

SLEWS_PS = (10.0, 40.0, 160.0)
WIRE_OHMS = 50.0
WIRE_FF = 0.5
TAP_OHMS = 1.0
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
PERIOD_PS = 1000.0
EDGES = ("rise", "fall")
MODELS = ("pins", "capacitance", "range_min", "range_max", "two_piece")
CALCULATORS = ("unit", "lumped_cap", "dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff", "prima")
VARIANTS = ("full", "pin tables only", "no receiver tables", "capacitance doubled")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
STAGE_COLUMNS = ("case", "driver", "receiver", "pin", "receivers", "edge", "input_slew_ps", "model", "c1_ff", "c2_ff",
                 "delay_ps", "slew_ps", "delay_error_ps", "slew_error_ps", "delay_error_pct", "slew_error_pct",
                 "tables", "state", "lookup_slew_ps", "lookup_load_ff")
CALCULATOR_COLUMNS = ("calculator", "library", "input_slew_ps", "edge", "delay_ps", "slew_ps", "delay_change_ps",
                      "slew_change_ps", "ngspice_delay_ps", "ngspice_slew_ps", "delay_error_ps", "slew_error_ps")
VERDICT_COLUMNS = ("calculator", "reads_pin_tables", "reads_timing_tables", "largest_table_change_ps",
                   "sees_capacitance", "capacitance_change_ps")

MEASURE_LINE = re.compile(rf"^(s_\w+)\s*=\s*({NUMBER})(?:\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER})?\s*$")
MEASURE_START = re.compile(r"^s_")
STA_LINE = re.compile(rf"^stage (\w+) ({NUMBER}) (rise|fall) ({NUMBER}) ({NUMBER})$")
STA_MESSAGE = re.compile(r"^(?:Warning|Error)\b.*$", re.M)
SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "stage.tcl"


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
    # The library's name gives the kit, flavour and corner whose files the study runs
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


def study_cases(written, kit):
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


def transient_count(cases, slews=SLEWS_PS):
    # Each case runs both receiver edges at every slew, once with the pins and once with the load models
    return len(cases) * len(EDGES) * len(slews) * 2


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


def _stage_lines(session, load):
    case, receiver, name = session.case, session.receiver, load.name
    driver = {port: port for port in ("VDD", "VSS")}
    driver.update({case.driver.input: "drive", case.driver.output: f"n_{name}_d"})
    driver.update({pin: f"dside_{pin.lower()}" for pin, _ in case.driver.levels})
    lines = [f"* STAGE {name.upper()}",
             _instance(f"XDRIVER_{name}", session.driver_ports, driver, case.driver_cell),
             f"CNEAR_{name} n_{name}_d 0 {WIRE_FF / 2:g}f",
             f"RWIRE_{name} n_{name}_d n_{name}_f {WIRE_OHMS:g}",
             f"CFAR_{name} n_{name}_f 0 {WIRE_FF / 2:g}f"]
    for tap in range(case.count):
        node = f"n_{name}_{tap}"
        lines.append(f"RTAP_{name}_{tap} n_{name}_f {node} {TAP_OHMS:g}")
        if load.kind == "pins":
            nodes = {port: port for port, _ in receiver.supplies}
            nodes.update({pin: f"rside_{pin.lower()}" for pin in receiver.inputs if pin != case.pin})
            nodes[case.pin] = node
            nodes.update({pin: f"o_{tap}_{pin.lower()}" for pin in receiver.outputs})
            lines.append(_instance(f"XRECEIVER_{tap}", receiver.ports, nodes, case.receiver))
            lines += [f"CLOAD_{tap}_{pin} o_{tap}_{pin.lower()} 0 {session.receiver_load:g}f"
                      for pin in receiver.outputs]
            continue
        c1, c2 = session.values[name]
        if load.kind == "plain":
            if c1 != c2:
                raise StageError(f"{session.name}: plain load {name} is given two values, {c1:g} and {c2:g} fF")
            lines.append(f"CMODEL_{name}_{tap} {node} 0 {c1:.12g}f")
        elif load.kind == "two_piece":
            # A 1 fF copy follows the pin, and the pin gives up the copy's current scaled by C1 before the delay
            # threshold and by C2 after it. A B source with ddt() ran away under uic, and a capacitor with a
            # voltage-dependent value stalled, so the copy carries the derivative.
            level = threshold(session.conditions, session.side.edge)
            before = "<" if session.side.edge == "rise" else ">"
            lines += [f"ECOPY_{name}_{tap} k_{name}_{tap} 0 {node} 0 1",
                      f"VCOPY_{name}_{tap} k_{name}_{tap} m_{name}_{tap} 0",
                      f"CCOPY_{name}_{tap} m_{name}_{tap} 0 {COPY_FF:g}f",
                      f"BMODEL_{name}_{tap} {node} 0 I=i(VCOPY_{name}_{tap})*(v({node}) {before} {level:.9g} ? "
                      f"{c1 / COPY_FF:.12g} : {c2 / COPY_FF:.12g})"]
        else:
            raise StageError(f"{session.name}: load {name} is of an unknown kind {load.kind!r}")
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
    lines = [f"* recap stage study {case.name}, {side.edge} edge at {session.slew:g} ps, state {side.state['key']}",
             f'.include "{session.models}"', f'.include "{session.netlist}"',
             f".temp {conditions.temperature:g}", "", "* SUPPLIES"]
    lines += [f"VSUPPLY_{name} {name} 0 {volts:g}" for name, volts in session.receiver.supplies]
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


# NETLIST

@dataclass
class Setup:
    written: object
    kit: object
    netlist: str
    receivers: dict = field(default_factory=dict)
    driver_ports: dict = field(default_factory=dict)


def prepare(written, kit, cases, folder):
    # Driver and receivers as flat subckts with the resistors under 1 milli-ohm merged, the same code whose
    # merge the rx and paths benches prove against the netlist as given
    cells = list(dict.fromkeys([case.driver_cell for case in cases] + [case.receiver for case in cases]))
    try:
        full, ports = subcircuits(kit.netlist, cells)
        text = "".join(merged_cell(full, cell)[0] for cell in cells)
    except (BenchError, OSError) as error:
        raise StageError(f"netlist preparation: {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stage_cells.sp"
    path.write_text(text)
    setup = Setup(written, kit, str(path.resolve()))
    for case in cases:
        wanted = {"VDD", "VSS", case.driver.input, case.driver.output} | {pin for pin, _ in case.driver.levels}
        if set(ports[case.driver_cell]) != wanted:
            raise StageError(f"{case.driver_cell} has the ports {ports[case.driver_cell]}, the study drives "
                             f"{sorted(wanted)}")
        setup.driver_ports[case.driver_cell] = tuple(ports[case.driver_cell])
        if case.receiver not in setup.receivers:
            try:
                setup.receivers[case.receiver] = cell_setup(written, case.receiver, path, kit.models, kit.osdi)
            except BenchError as error:
                raise StageError(str(error)) from None
    return setup


def session_for(setup, case, side, loads, slew, values, name):
    return Session(case=case, side=side, loads=tuple(loads), slew=slew, values=values, name=name,
                   netlist=setup.netlist, models=str(setup.kit.models), osdi=str(setup.kit.osdi),
                   conditions=setup.written.conditions, receiver=setup.receivers[case.receiver],
                   driver_ports=setup.driver_ports[case.driver_cell])


def plain_values(side):
    return {"capacitance": (side.capacitance,) * 2, "range_min": (side.low,) * 2, "range_max": (side.high,) * 2}


# STAGE STUDY

def stage_study(library, sidecars_folder, folder, jobs, slews=SLEWS_PS):
    try:
        written = load_library(library)
    except BenchError as error:
        raise StageError(str(error)) from None
    kit = library_kit(written)
    cases = study_cases(written, kit)
    folder = Path(folder)
    setup = prepare(written, kit, cases, folder)

    # receiver states and tables of every case
    sides = {}
    for number, case in enumerate(cases):
        sidecar = read_sidecar(Path(sidecars_folder) / f"{case.receiver}.json", case.receiver)
        for edge in EDGES:
            place = f"{case.name} {edge}"
            side = receiver_side(written, sidecar, case.receiver, case.pin, edge, place)
            check_side(setup.receivers[case.receiver], side, place)
            sides[(number, edge)] = side

    # first round, the pins beside the written capacitance
    first = [Load("pins", "pins"), Load("capacitance", "plain")]
    sessions = [session_for(setup, cases[number], side, first, slew, plain_values(side),
                            f"stage{number}_{edge}_{slew:g}_pins")
                for (number, edge), side in sides.items() for slew in slews]
    results, seconds = run_all(sessions, folder, jobs)

    # second round, every load model, the two-piece one at the slew that the pins saw. Its current steps at
    # the delay threshold, and a crossing interpolated over that kink came out up to 0.03 ps late at the
    # 0.5 ps step (0.007 ps at 0.1 ps, which doubled the study's processor time).
    second = [Load("capacitance", "plain"), Load("range_min", "plain"), Load("range_max", "plain"),
              Load("two_piece", "two_piece")]
    lookups, more = {}, []
    for (number, edge), side in sides.items():
        for slew in slews:
            lookup = (results[f"stage{number}_{edge}_{slew:g}_pins"]["loads"]["pins"]["slew"], RECEIVER_LOAD_FF)
            lookups[(number, edge, slew)] = lookup
            values = {**plain_values(side), "two_piece": side.two_piece(*lookup)}
            more.append(session_for(setup, cases[number], side, second, slew, values,
                                    f"stage{number}_{edge}_{slew:g}_models"))
    later, used = run_all(more, folder, jobs)
    results.update(later)
    count = len(sessions) + len(more)
    planned = transient_count(cases, slews)
    if count != planned:
        raise StageError(f"the study ran {count} transients, its plan counts {planned}")
    print(f"stage study: {count} transients, {seconds + used:.1f} s of ngspice processor time")
    return stage_rows(cases, sides, slews, results, lookups, more)


def stage_rows(cases, sides, slews, results, lookups, sessions):
    values = {session.name: session.values for session in sessions}
    rows = []
    for (number, edge), side in sides.items():
        case = cases[number]
        for slew in slews:
            pins = results[f"stage{number}_{edge}_{slew:g}_pins"]["loads"]
            models = results[f"stage{number}_{edge}_{slew:g}_models"]["loads"]
            for figure in ("delay", "slew"):
                anchor, again = pins["capacitance"][figure], models["capacitance"][figure]
                if abs(anchor - again) > ROUND_AGREEMENT_PS:
                    raise StageError(f"{case.name} {edge} {slew:g} ps: the capacitance load gives a {figure} of "
                                     f"{anchor:.4f} ps beside the pins and {again:.4f} ps beside the other models, "
                                     f"more than {ROUND_AGREEMENT_PS} ps apart")
            reference = pins["pins"]
            lookup_slew, lookup_load = lookups[(number, edge, slew)]
            given = values[f"stage{number}_{edge}_{slew:g}_models"]
            for model in MODELS:
                found = pins["pins"] if model == "pins" else models[model]
                c1, c2 = given.get(model, ("", ""))
                rows.append({
                    "case": case.name, "driver": case.driver_cell, "receiver": case.receiver, "pin": case.pin,
                    "receivers": case.count, "edge": edge, "input_slew_ps": slew, "model": model,
                    "c1_ff": c1, "c2_ff": c2, "delay_ps": found["delay"], "slew_ps": found["slew"],
                    "delay_error_ps": found["delay"] - reference["delay"],
                    "slew_error_ps": found["slew"] - reference["slew"],
                    "delay_error_pct": 100.0 * (found["delay"] - reference["delay"]) / reference["delay"],
                    "slew_error_pct": 100.0 * (found["slew"] - reference["slew"]) / reference["slew"],
                    "tables": side.tables, "state": side.state["key"],
                    "lookup_slew_ps": lookup_slew if model == "two_piece" else "",
                    "lookup_load_ff": lookup_load if model == "two_piece" and side.c1.index_2 is not None else ""})
    return rows


# CALCULATOR STUDY

def strip_tables(document, keep_pin_tables):
    # Removes every timing group's receiver tables, and the pin-level group too unless it is kept
    removed = 0

    def walk(group):
        nonlocal removed
        kept = []
        for item in group.items:
            if isinstance(item, Group):
                timing_table = group.name == "timing" and item.name.startswith("receiver_capacitance")
                pin_table = item.name == "receiver_capacitance" and group.name == "pin"
                if timing_table or (pin_table and not keep_pin_tables):
                    removed += 1
                    continue
                walk(item)
            kept.append(item)
        group.items[:] = kept

    walk(document.library)
    return removed


def scale_capacitance(document, cell, pin, factor):
    # The control run: every calculator that reads the pin's capacitance must move when it doubles
    group = document.library.group("cell", cell).group("pin", pin)
    changed = 0
    for name in CAPACITANCES:
        if group.attribute(name) is not None:
            group.set(name, f"{group.number(name) * factor:.6g}")
            changed += 1
    for name in RANGES:
        values = group.complex(name)
        if values is not None:
            ends = [value * factor for text in values for value in numbers(text)]
            group.items[:] = [item for item in group.items if not (isinstance(item, Complex) and item.name == name)]
            group.items.append(Complex(name, [f"{value:.6g}" for value in ends]))
            changed += 1
    return changed


def variant_library(library, variant, cell, pin, path):
    try:
        document = read(library)
        if variant == "pin tables only":
            changed = strip_tables(document, True)
        elif variant == "no receiver tables":
            changed = strip_tables(document, False)
        elif variant == "capacitance doubled":
            changed = scale_capacitance(document, cell, pin, 2.0)
        else:
            raise StageError(f"unknown library variant {variant!r}")
    except LibertyError as error:
        raise StageError(f"{library}: {error}") from None
    if changed == 0:
        raise StageError(f"{library} holds nothing to change for the {variant} run")
    write_file(document, path)
    return path


def stage_netlist(gate, flop, count):
    flops = [f"{flop} flop{tap} (.CLK(gclk), .D(d), .QN(q{tap}));" for tap in range(count)]
    outputs = ", ".join(f"q{tap}" for tap in range(count))
    return "\n".join([f"module stage (clock, enable, scan, d, {outputs});",
                      "input clock, enable, scan, d;", f"output {outputs};", "wire gclk;",
                      f"{gate} gate (.CLK(clock), .ENA(enable), .SE(scan), .GCLK(gclk));", *flops,
                      "endmodule"]) + "\n"


def stage_spef(count):
    # The net of the ngspice stage, a pi of the wire with one tap resistor to each clock pin
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "stage"', '*DATE ""', '*VENDOR "Recap"', '*PROGRAM "recap stage"',
             '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS",
             "clock I", "enable I", "scan I", "d I", *[f"q{tap} O" for tap in range(count)], "",
             f"*D_NET gclk {WIRE_FF:g}", "*CONN", "*I gate:GCLK O", *[f"*I flop{tap}:CLK I" for tap in range(count)],
             "*CAP", f"1 gate:GCLK {WIRE_FF / 2:g}", f"2 gclk:1 {WIRE_FF / 2:g}", "*RES",
             f"1 gate:GCLK gclk:1 {WIRE_OHMS:g}",
             *[f"{tap + 2} gclk:1 flop{tap}:CLK {TAP_OHMS:g}" for tap in range(count)], "*END"]
    return "\n".join(lines) + "\n"


def parse_sta(output, slews, calculators, source):
    messages = STA_MESSAGE.findall(output)
    if messages:
        raise StageError(f"OpenSTA warned on {source}: {messages[:3]}")
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.$(.*?)^Found", output, re.M | re.S)
    if unannotated is None:
        raise StageError(f"OpenSTA printed no annotation report on {source}")
    if "gate/GCLK" in unannotated.group(2).split():
        raise StageError(f"OpenSTA left the clock net of {source} unannotated")
    found = {}
    for line in output.splitlines():
        if not line.startswith("stage "):
            continue
        match = STA_LINE.match(line.strip())
        if match is None:
            raise StageError(f"{source}: unparsed OpenSTA line: {line.strip()}")
        calculator, slew, edge, arrival, transition = match.groups()
        key = (calculator, float(slew), edge)
        if key in found:
            raise StageError(f"{source}: OpenSTA printed {key} twice")
        arrival, transition = float(arrival), float(transition)
        if not (math.isfinite(arrival) and math.isfinite(transition)):
            raise StageError(f"{source}: {key} has no arrival or slew")
        found[key] = (arrival - (PERIOD_PS / 2 if edge == "fall" else 0.0), transition)
    missing = [(calculator, slew, edge) for calculator in calculators for slew in slews for edge in EDGES
               if (calculator, float(slew), edge) not in found]
    if missing:
        raise StageError(f"{source}: OpenSTA printed no arrival for {missing[0]} ({len(missing)} missing)")
    return found


def run_sta(library, folder, slews, calculators, tag):
    netlist, spef = folder / "stage.v", folder / "stage.spef"
    environment = {**os.environ, "RECAP_LIB": str(library), "RECAP_NETLIST": str(netlist), "RECAP_SPEF": str(spef),
                   "RECAP_PERIOD": f"{PERIOD_PS:g}", "RECAP_LOAD": f"{RECEIVER_LOAD_FF:g}",
                   "RECAP_SLEWS": " ".join(f"{slew:g}" for slew in slews), "RECAP_CALCULATORS": " ".join(calculators),
                   "RECAP_RECEIVER": "flop0/CLK"}
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                                capture_output=True, text=True, env=environment, check=False)
    except FileNotFoundError:
        raise StageError("sta is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / f"sta_{tag}.log").write_text(output)
    if result.returncode != 0:
        raise StageError(f"sta exited {result.returncode} on {library}: {output.strip()[-500:]}")
    return parse_sta(output, slews, calculators, library)


def calculator_study(library, folder, stage=None, slews=SLEWS_PS, calculators=CALCULATORS):
    try:
        written = load_library(library)
    except BenchError as error:
        raise StageError(str(error)) from None
    kit = library_kit(written)
    gate, flop = kit.cell(CLOCK_GATE.base), kit.cell(FLOP)
    missing = [cell for cell in (gate, flop) if cell not in library_cells(written)]
    if missing:
        raise StageError(f"{written.path} lacks {', '.join(missing)}, which the timed stage needs")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.v").write_text(stage_netlist(gate, flop, CLOCK_FANOUT))
    (folder / "stage.spef").write_text(stage_spef(CLOCK_FANOUT))

    # libraries with and without the receiver tables, and the control
    paths = {"full": Path(library).resolve()}
    for variant in VARIANTS[1:]:
        paths[variant] = variant_library(library, variant, flop, "CLK", folder / f"{variant.replace(' ', '_')}.lib")
    timed = {variant: run_sta(path, folder, slews, calculators, variant.replace(" ", "_"))
             for variant, path in paths.items()}

    reference = {}
    if stage is not None:
        name = Case(CLOCK_GATE, gate, flop, "CLK", CLOCK_FANOUT).name
        for row in stage:
            if row["case"] == name and row["model"] == "pins":
                reference[(float(row["input_slew_ps"]), row["edge"])] = (row["delay_ps"], row["slew_ps"])
        absent = [(slew, edge) for slew in slews for edge in EDGES if (float(slew), edge) not in reference]
        if absent:
            raise StageError(f"the stage rows hold no ngspice run of {name} at {absent[0]}")
    rows = []
    for calculator in calculators:
        for variant in VARIANTS:
            for slew in slews:
                for edge in EDGES:
                    key = (calculator, float(slew), edge)
                    delay, transition = timed[variant][key]
                    base_delay, base_slew = timed["full"][key]
                    row = {"calculator": calculator, "library": variant, "input_slew_ps": slew, "edge": edge,
                           "delay_ps": delay, "slew_ps": transition, "delay_change_ps": delay - base_delay,
                           "slew_change_ps": transition - base_slew, "ngspice_delay_ps": "", "ngspice_slew_ps": "",
                           "delay_error_ps": "", "slew_error_ps": ""}
                    if reference:
                        spice_delay, spice_slew = reference[(float(slew), edge)]
                        row.update({"ngspice_delay_ps": spice_delay, "ngspice_slew_ps": spice_slew,
                                    "delay_error_ps": delay - spice_delay, "slew_error_ps": transition - spice_slew})
                    rows.append(row)
    return rows


def tables_read(rows):
    # A calculator reads a set of tables when removing it moves any delay or slew at the receiver
    timed = {}
    for row in rows:
        key = (row["calculator"], row["library"], row["input_slew_ps"], row["edge"])
        if key in timed:
            raise StageError(f"the calculator rows hold {key} twice")
        timed[key] = row
    verdicts = {}
    for calculator in dict.fromkeys(row["calculator"] for row in rows):
        points = sorted({(key[2], key[3]) for key in timed if key[0] == calculator})
        changes = {"timing": 0.0, "pin": 0.0, "capacitance": 0.0}
        for slew, edge in points:
            try:
                full, pin_only, bare, doubled = (timed[(calculator, variant, slew, edge)] for variant in VARIANTS)
            except KeyError as error:
                raise StageError(f"{calculator} has no run {error.args[0]}") from None
            for figure in ("delay_ps", "slew_ps"):
                for name, a, b in (("timing", full, pin_only), ("pin", pin_only, bare), ("capacitance", full, doubled)):
                    changes[name] = max(changes[name], abs(a[figure] - b[figure]))
        verdicts[calculator] = {
            "calculator": calculator, "reads_pin_tables": changes["pin"] > 0,
            "reads_timing_tables": changes["timing"] > 0,
            "largest_table_change_ps": max(changes["pin"], changes["timing"]),
            "sees_capacitance": changes["capacitance"] > 0, "capacitance_change_ps": changes["capacitance"]}
    if not verdicts:
        raise StageError("no calculator was run")
    return list(verdicts.values())


# CSV

def write_stage_csv(rows, path):
    if not rows:
        raise StageError("the stage study has no row to write")
    write_csv(path, STAGE_COLUMNS, rows)


def write_calculator_csv(rows, path, verdicts_path=None):
    if not rows:
        raise StageError("the calculator study has no row to write")
    write_csv(path, CALCULATOR_COLUMNS, rows)
    if verdicts_path is not None:
        write_csv(verdicts_path, VERDICT_COLUMNS, tables_read(rows))

