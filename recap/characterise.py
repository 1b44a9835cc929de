import contextlib
import json
import multiprocessing
import os
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, CancelledError, ThreadPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

from recap import measure, spice
from recap.bench.histories import CellModel, histories
from recap.liberty import numbers, unquote
from recap.logic import CellLogic
from recap.netlist import reached_inputs, write_cell
from recap.pool import end_with_parent, worker_pool
from recap.states import EDGES, allowed, edge_states, enumerate_states, matches

# BOUNDS AND COUNTS

BOUND_PCT = 5.0
BOUND_FF = 0.02
BOUND_PS = 2.0
NOMINAL_GAP_PS = 300.0
SETTLE_MARGIN_PS = 60.0
TWIN_FRACTION = 0.005
TWIN_FLOOR_PS = 0.1
CHOICE_FRACTION = 0.1
MAX_INSERTED = 4
MAX_AXIS = 11
SESSION_POINTS = 8

# Stage limits are budgets of the CI time for the whole library, re-derived with each cell that is added from
# the counts and transient times that `recap plan` prints. With the histories of DFFASRHQNx1 the six cells plan
# 346, 144 and 128 transients for the nominal, held and 1-D stages, and used 1,420 in the grid stage and 890 in
# refinement, whose plans are worst cases.
LIMITS = {"nominal": 350, "grid": 2000, "held": 250, "one_d": 130, "refinement": 1000}

DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge",
               "falling_edge", "preset", "clear")


class CharacteriseError(Exception):
    pass


class StoppedError(CharacteriseError):
    pass


def bound_ratio(reference, value, floor=BOUND_FF):
    return abs(value - reference) / max(BOUND_PCT / 100.0 * abs(reference), floor)


def within_bound(reference, value, fraction=0.5, floor=BOUND_FF):
    return bound_ratio(reference, value, floor) <= fraction


def probe_misses(probe, corners):
    # Each figure of a diagonal probe against the mean of the four grid points around it
    misses = []
    for index, edge in enumerate(probe["edges"]):
        for figure in ("c", "c1", "c2"):
            linear = sum(corner["edges"][index][figure] for corner in corners) / 4
            misses.append(bound_ratio(edge[figure], linear))
        for output, entry in edge["outputs"].items():
            if entry["behaviour"] == "held":
                continue
            for figure in ("delay", "transition"):
                linear = sum(corner["edges"][index]["outputs"][output][figure] for corner in corners) / 4
                misses.append(bound_ratio(entry[figure], linear, BOUND_PS))
    return max(misses)


# CELL DESCRIPTION

@dataclass(frozen=True)
class TimingGroup:
    related_pin: str
    output: str
    timing_type: str
    timing_sense: str
    when: str


@dataclass
class CellPlan:
    cell: str
    inputs: list
    outputs: list
    logic: CellLogic
    slews: list
    loads: list
    groups: list
    group: object = None
    states: dict = field(default_factory=dict)
    twins: dict = field(default_factory=dict)

    @property
    def nominal(self):
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2]

    def enumerated(self, pin):
        return self.states[pin] + [pruned for pruned, _ in self.twins.get(pin, [])]

    def groups_of(self, pin):
        return [g for g in self.groups if g.related_pin == pin]

    def two_dimensional(self, pin):
        return bool(self.groups_of(pin))


def _statetable(group):
    inputs = unquote(group.args[0]).split()
    internal = unquote(group.args[1]).split()
    rows = []
    for row in unquote(group.attribute("table")).replace("\\", " ").split(","):
        if not row.strip():
            continue
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3:
            raise CharacteriseError(f"statetable row {row.strip()!r} is garbled")
        rows.append((parts[0], parts[1][0] if len(parts[1]) == 1 else parts[1],
                     parts[2][0] if len(parts[2]) == 1 else parts[2]))
    return {"inputs": inputs, "internal": internal, "rows": rows}


def _sequential(group):
    names = [unquote(arg) for arg in group.args]
    data = {"state": names[0], "state_bar": names[1] if len(names) > 1 else None}
    for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                "clear_preset_var1", "clear_preset_var2"):
        value = group.attribute(key)
        if value is not None:
            data[key] = unquote(value)
    return data


def cell_logic(cell):
    inputs, outputs = [], {}
    for pin in cell.groups("pin"):
        direction = pin.attribute("direction")
        name = unquote(pin.args[0])
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            function = pin.attribute("function") or pin.attribute("state_function")
            if function is None:
                raise CharacteriseError(f"output {name} of {cell.label()} has no function")
            outputs[name] = unquote(function)
    ff = cell.groups("ff")
    latch = cell.groups("latch")
    table = cell.groups("statetable")
    logic = CellLogic(inputs=inputs, outputs=outputs,
                      ff=_sequential(ff[0]) if ff else None,
                      latch=_sequential(latch[0]) if latch else None,
                      statetable=_statetable(table[0]) if table else None)
    return logic, inputs, list(outputs)


def _axes(cell, library):
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            for table in timing.groups():
                if table.name in ("cell_rise", "cell_fall"):
                    index_1 = table.complex("index_1")
                    index_2 = table.complex("index_2")
                    if index_1 and index_2:
                        return numbers(index_1[0]), numbers(index_2[0])
    template = library.group("lu_table_template", "delay_template_7x7")
    return numbers(template.complex("index_1")[0]), numbers(template.complex("index_2")[0])


def plan_cell(library, cell_name, prepared=None):
    cell = library.group("cell", cell_name)
    logic, inputs, outputs = cell_logic(cell)
    slews, loads = _axes(cell, library)
    groups = []
    for pin in cell.groups("pin"):
        if pin.attribute("direction") != "output":
            continue
        for timing in pin.groups("timing"):
            timing_type = unquote(timing.attribute("timing_type") or "combinational")
            if timing_type not in DELAY_TYPES:
                continue
            groups.append(TimingGroup(
                related_pin=unquote(timing.attribute("related_pin")),
                output=unquote(pin.args[0]), timing_type=timing_type,
                timing_sense=unquote(timing.attribute("timing_sense") or ""),
                when=unquote(timing.attribute("when")) if timing.attribute("when") else None))
    plan = CellPlan(cell=cell_name, inputs=inputs, outputs=outputs, logic=logic,
                    slews=slews, loads=loads, groups=groups, group=cell)
    for pin in inputs:
        plan.states[pin] = enumerate_states(logic, pin)
    if prepared is not None:
        prune(plan, prepared)
    return plan


def prune(plan, prepared):
    # States that differ only in side inputs that cannot reach the pin's transistors, or only in history, are
    # twins, of which the first in enumeration order stays. Twins must also agree in stored values, in every
    # predicted response and in which of the pin's timing groups allow each edge, so no group loses a state that
    # it could use.
    # The nominal run still measures every twin, and confirm() keeps any whose figures differ there.
    for pin in plan.inputs:
        reached = set(reached_inputs(prepared, pin))
        kept, twins = {}, []
        for state in plan.states[pin]:
            records = edge_states([state])
            signature = (state.first_edge, tuple(sorted((k, v) for k, v in state.side.items() if k in reached)),
                         tuple(sorted(state.stored.items())), tuple(sorted(state.stored_between.items())),
                         tuple(tuple(sorted(response.items())) for response in state.predicted),
                         tuple(allowed(group.when, record) and matches(group.timing_type, record, group.output)
                               for group in plan.groups_of(pin) for record in records))
            if signature in kept:
                twins.append((state, kept[signature]))
            else:
                kept[signature] = state
        plan.states[pin] = list(kept.values())
        plan.twins[pin] = twins


def twin_ratio(pruned, kept):
    # The greatest difference of two nominal runs against the allowance of each figure
    ratios = []
    for a, b in zip(pruned["edges"], kept["edges"]):
        for figure in ("c", "c1", "c2"):
            ratios.append(abs(a[figure] - b[figure]) / (TWIN_FRACTION * abs(b[figure])))
        for output, entry in b["outputs"].items():
            for figure in ("delay", "transition"):
                if figure in entry:
                    other = a["outputs"][output][figure]
                    ratios.append(abs(other - entry[figure]) / max(TWIN_FRACTION * abs(entry[figure]),
                                                                   TWIN_FLOOR_PS))
    if len(pruned["edges"]) != 2 or len(kept["edges"]) != 2:
        raise CharacteriseError("a twin's nominal run does not hold two edges")
    return max(ratios)


def candidates(plan, group):
    found = []
    for record in edge_states(plan.states[group.related_pin]):
        if record.response[group.output] == "held":
            continue
        if matches(group.timing_type, record, group.output) and allowed(group.when, record):
            found.append(record)
    return found


def held_records(plan, pin, edge):
    return [r for r in edge_states(plan.states[pin])
            if r.edge == edge and all(v == "held" for v in r.response.values())]


def _both_held(plan, pin):
    records = [r for r in edge_states(plan.states[pin]) if all(v == "held" for v in r.response.values())]
    keys = [r.state.key for r in records]
    return sum(1 for key in set(keys) if keys.count(key) == 2) >= 1


def planned_counts(plan):
    slews, loads = len(plan.slews), len(plan.loads)
    counts = {stage: 0 for stage in LIMITS}
    for pin in plan.inputs:
        counts["nominal"] += len(plan.enumerated(pin))
        held_states = 2 if _both_held(plan, pin) else sum(
            min(2, len({r.state.key for r in held_records(plan, pin, edge)})) for edge in ("rise", "fall"))
        held_runs = held_states * slews + min(2, held_states)
        refined_held = held_states * (slews - 1) + held_states * (slews + MAX_INSERTED)
        if not plan.two_dimensional(pin):
            counts["one_d"] += held_runs
            counts["refinement"] += refined_held
            continue
        full, corner = set(), set()
        for group in plan.groups_of(pin):
            for output_edge in ("rise", "fall"):
                found = [r for r in candidates(plan, group) if r.response[group.output] == output_edge]
                if found:
                    full.add(found[0].state.key)
                    corner.update(r.state.key for r in found)
        # any allowed state may prove slower at a corner and join the full grid
        grid_states = len(corner)
        counts["grid"] += grid_states * 4 + grid_states * slews * loads
        counts["held"] += held_runs
        refined_axes = (slews + MAX_INSERTED) * (loads + MAX_INSERTED)
        counts["refinement"] += refined_held + grid_states * (min(slews, loads) - 1) \
            + grid_states * (refined_axes - slews * loads)
    return counts


# BENCH AND FAULT COUNTS

RX_SLEWS = 3
RX_SCALARS = 7
RX_TABLE_POINTS = 9
RX_STEP_POINTS = 9

# Files whose change alters the characteriser's decks; a fault patched into one of them re-characterises the
# cells that it must fail on, while any other fault finds every transient in the cache
DECK_SOURCES = ("recap/netlist.py", "recap/spice.py", "recap/decks/", "recap/characterise.py",
                "recap/states.py", "recap/measure.py", "recap/logic.py")


# Median seconds of one transient at the four corner points, on the merged and on the full netlist, from
# `recap benchmark --full` one transient at a time, at commit 54fe23b for the first two cells and 73e919b for
# the next two; the last two cells' merged figures are from three transients at a time, SDFHx1's full figure is
# its one proof corner, and DFFASRHQNx1's is from six at a time
SECONDS = {
    "ICGx2": (0.80, 1.01),
    "DFFHQNx2": (1.73, 8.72),
    "DFFLQNx1": (1.29, 2.39),
    "DHLx1": (0.72, 2.63),
    "SDFHx1": (1.91, 353.0),
    "DFFASRHQNx1": (1.47, 9.45),
}


def rate(cell):
    short = cell.split("_ASAP7_")[0]
    if short not in SECONDS:
        raise CharacteriseError(f"{cell} has no measured transient time; run recap benchmark --full {short}")
    return SECONDS[short]


def rx_counts(plan):
    # At most: each pin-level edge at three off-grid slews, each scalar and range end at its own point, and
    # every history that the bench enumerates for a pin's timing groups at the nine off-grid points of their
    # tables, with one more point on the full netlist as the merge proof and the step proof's points again at the
    # reference step
    model = CellModel(plan.group, plan.cell)
    direct = RX_STEP_POINTS
    for pin in plan.inputs:
        direct += 2 * RX_SLEWS + RX_SCALARS
        keys = {state["key"] for group in plan.groups_of(pin) for edge in EDGES
                for state in histories(model, pin, edge, group.output, group.timing_type, group.when)}
        direct += RX_TABLE_POINTS * len(keys)
    return {"rx": direct, "rx_full": 1}


def fault_counts(plan, faults, root):
    # Transients that the faults add for this cell: a re-characterisation wherever a patch alters its decks
    counts = {}
    short = plan.cell.split("_ASAP7_")[0]
    for fault in faults:
        try:
            patch = (Path(root) / fault["patch"]).read_text()
            fails = fault["fails"]
        except (KeyError, OSError) as error:
            raise CharacteriseError(f"fault {fault.get('name')}: {error}") from None
        touched = [line[6:] for line in patch.splitlines() if line.startswith("+++ b/")]
        if not touched:
            raise CharacteriseError(f"fault {fault.get('name')}: its patch names no file")
        if fails.endswith(f"_{short}") and any(path.startswith(DECK_SOURCES) for path in touched):
            counts[fault["name"]] = sum(planned_counts(plan).values()) + rx_counts(plan)["rx"]
    return counts


# RUNNING SESSIONS

@dataclass
class Context:
    kit: object
    build: Path
    conditions: measure.Conditions
    netlists: dict
    jobs: int
    done: int = 0
    used: dict = field(default_factory=lambda: {stage: 0 for stage in LIMITS})
    pool: object = None
    timed: dict = field(default_factory=dict)
    lock: object = field(default_factory=threading.Lock)
    stopped: object = field(default_factory=threading.Event)


def _session(context, plan, state, points):
    path, prepared = context.netlists[plan.cell]
    return spice.Session(
        cell=plan.cell, netlist=path, ports=prepared.ports, models=context.kit.models,
        osdi=context.kit.osdi, pin=state.pin, inputs=tuple(plan.inputs), outputs=tuple(plan.outputs),
        sequence=list(state.sequence), first_edge=state.first_edge, predicted=list(state.predicted),
        points=points, conditions=context.conditions, state_key=state.key)


def _run_one(arguments):
    session, build = arguments
    return spice.run_timed(session, build)


def run_all(context, work, stage):
    if not work:
        return []
    if context.pool is None:
        with worker_pool(context.jobs) as pool:
            context.pool = pool
            try:
                return run_all(context, work, stage)
            finally:
                context.pool = None
    if context.stopped.is_set():
        raise StoppedError(f"{stage}: the build stopped on an error of another cell")
    total = sum(len(points) for _, _, points in work)
    futures = [context.pool.submit(_run_one, (_session(context, plan, state, points), str(context.build)))
               for plan, state, points in work]
    results = []
    for (plan, state, points), future in zip(work, futures):
        result, seconds = future.result()
        if seconds is not None:
            with context.lock:
                context.timed[plan.cell] = [sum(pair) for pair in zip(context.timed.get(plan.cell, (0, 0.0)),
                                                                      (len(points), seconds))]
        with context.lock:
            context.done += len(points)
            done = context.done
        print(f"recap: {stage}: {plan.cell} {state.key}: {len(points)} points ({done} transients so far)",
              file=sys.stderr, flush=True)
        results.append(result)
    if sum(len(r) for r in results) != total:
        raise CharacteriseError(f"{stage}: sessions returned fewer points than they ran")
    return results


def check_count(stage, used, planned, library_used):
    if used > planned:
        raise CharacteriseError(f"{stage} stage would run {used} transients, over its planned count {planned}")
    if library_used > LIMITS[stage]:
        raise CharacteriseError(f"{stage} stage would run {library_used} transients in the library, "
                                f"over its limit {LIMITS[stage]}")


# RESULTS

class Results:
    def __init__(self):
        self.points = {}

    def add(self, state, records):
        table = self.points.setdefault(state.key, {})
        for record in records:
            table[(record["slew"], record["load"])] = record

    def get(self, state_key, slew, load):
        return self.points[state_key][(slew, load)]


def _gaps(settle, load, nominal_load):
    scale = max(1.0, load / nominal_load)
    return tuple(SETTLE_MARGIN_PS + max(0.0, s) * scale for s in settle)


def _settle(result):
    # The gap after each ramp holds the outputs' settling and the tail of the pin current, whichever is longer
    edges = result["edges"]
    return [max([o.get("settle", 0.0) for o in e["outputs"].values()] + [e["quiet"], 0.0]) for e in edges]


class CellRun:
    def __init__(self, context, plan):
        self.context = context
        self.plan = plan
        self.results = Results()
        self.settle = {}
        self.used = {stage: 0 for stage in LIMITS}
        self.planned = planned_counts(plan)
        self.slews = {pin: list(plan.slews) for pin in plan.inputs}
        self.loads = {pin: list(plan.loads) for pin in plan.inputs}
        self.full = {pin: [] for pin in plan.inputs}
        self.corner = {pin: [] for pin in plan.inputs}
        self.held = {pin: {} for pin in plan.inputs}
        self.slowest = {}
        self.confirmed = []

    def point(self, state, slew, load):
        return spice.Point(slew, load, _gaps(self.settle[state.key], load, self.plan.nominal[1]))

    def execute(self, stage, work):
        work = [(state, [p for p in points if (p.slew, p.load) not in self.results.points.get(state.key, {})])
                for state, points in work]
        work = [(state, points[i:i + SESSION_POINTS]) for state, points in work
                for i in range(0, len(points), SESSION_POINTS)]
        count = sum(len(points) for _, points in work)
        with self.context.lock:
            self.used[stage] += count
            self.context.used[stage] += count
            used, library_used = self.used[stage], self.context.used[stage]
        check_count(stage, used, self.planned[stage], library_used)
        results = run_all(self.context, [(self.plan, state, points) for state, points in work], stage)
        for (state, _), records in zip(work, results):
            self.results.add(state, records)

    # NOMINAL ENUMERATION

    def nominal(self):
        slew, load = self.plan.nominal
        work = []
        for pin in self.plan.inputs:
            for state in self.plan.enumerated(pin):
                work.append((state, [spice.Point(slew, load, (NOMINAL_GAP_PS, NOMINAL_GAP_PS))]))
        self.execute("nominal", work)
        for pin in self.plan.inputs:
            for state in self.plan.enumerated(pin):
                self.settle[state.key] = _settle(self.results.get(state.key, slew, load))
        self.confirm()

    def confirm(self):
        # A twin whose nominal figures differ from its kept state's by more than 0.5% (or 0.1 ps) is kept too
        slew, load = self.plan.nominal
        for pin in self.plan.inputs:
            twins = []
            for pruned, kept in self.plan.twins.get(pin, []):
                ratio = twin_ratio(self.results.get(pruned.key, slew, load), self.results.get(kept.key, slew, load))
                self.confirmed.append({"pin": pin, "state": pruned.key, "twin": kept.key, "ratio": ratio,
                                       "pruned": ratio <= 1.0})
                if ratio <= 1.0:
                    twins.append((pruned, kept))
                else:
                    self.plan.states[pin].append(pruned)
                    print(f"recap: {self.plan.cell} {pin}: {pruned.key} differs from its twin {kept.key} by "
                          f"{ratio:.3g} of the allowance at the nominal point, so it is kept",
                          file=sys.stderr, flush=True)
            self.plan.twins[pin] = twins
        self.planned = planned_counts(self.plan)

    def value(self, record, figure="c"):
        slew, load = self.plan.nominal
        return self.results.get(record.state.key, slew, load)["edges"][record.index][figure]

    def delay(self, record, output, slew=None, load=None):
        nominal_slew, nominal_load = self.plan.nominal
        result = self.results.get(record.state.key, slew or nominal_slew, load or nominal_load)
        return result["edges"][record.index]["outputs"][output]["delay"]

    # STATE CHOICE

    def choose(self, pin):
        corners = [(s, l) for s in (self.plan.slews[0], self.plan.slews[-1])
                   for l in (self.plan.loads[0], self.plan.loads[-1])]
        self.held[pin] = self.choose_held(pin)
        if not self.plan.two_dimensional(pin):
            return
        corner_work = {}
        for group in self.plan.groups_of(pin):
            for output_edge in ("rise", "fall"):
                found = [r for r in candidates(self.plan, group) if r.response[group.output] == output_edge]
                if not found:
                    continue
                found.sort(key=lambda r: (-self.delay(r, group.output), r.state.key))
                self.slowest[(group, output_edge)] = found
                for record in found:
                    corner_work[record.state.key] = record.state
        self.execute("grid", [(state, [self.point(state, s, l) for s, l in corners])
                              for state in corner_work.values()])
        chosen = {}
        for group in self.plan.groups_of(pin):
            for output_edge in ("rise", "fall"):
                found = self.slowest.get((group, output_edge))
                if not found:
                    continue
                chosen[found[0].state.key] = found[0].state
                for record in self.slower_at_corners(group, found, chosen, corners):
                    chosen[record.state.key] = record.state
        for group in self.plan.groups_of(pin):
            for record in self.greatest_charges(group, chosen, [self.plan.nominal] + corners):
                chosen[record.state.key] = record.state
        self.full[pin] = list(chosen.values())
        self.corner[pin] = list(corner_work.values())

    def slower_at_corners(self, group, found, chosen, corners):
        # A state joins the full grid where it is slower than the chosen ones by more than a tenth of the bound
        # at a corner, so that histories whose delays agree there do not each take the whole grid
        added = []
        for slew, load in corners:
            slowest = max(found, key=lambda r: (self.delay(r, group.output, slew, load), r.state.key))
            kept = [self.delay(r, group.output, slew, load) for r in found if r.state.key in chosen or r in added]
            if not kept or bound_ratio(self.delay(slowest, group.output, slew, load), max(kept),
                                       BOUND_PS) > CHOICE_FRACTION:
                added.append(slowest)
        return added

    def charge(self, record, figure, slew, load):
        return self.results.get(record.state.key, slew, load)["edges"][record.index][figure]

    def greatest_charges(self, group, chosen, points):
        # A group's receiver tables hold the greatest charge over every state and history that its when allows,
        # as its delay tables hold the slowest. A state joins the full grid where it draws more than the chosen
        # ones by a tenth of the bound at the nominal point or a table corner.
        added = []
        records = candidates(self.plan, group)
        for edge in EDGES:
            on_edge = [r for r in records if r.edge == edge]
            if not on_edge:
                continue
            for figure in ("c1", "c2"):
                for slew, load in points:
                    top = max(on_edge, key=lambda r: (self.charge(r, figure, slew, load), r.state.key))
                    kept = [self.charge(r, figure, slew, load) for r in on_edge
                            if r.state.key in chosen or r in added]
                    greatest = self.charge(top, figure, slew, load)
                    if not kept or bound_ratio(greatest, max(kept)) > CHOICE_FRACTION:
                        added.append(top)
        return added

    def choose_held(self, pin):
        # The greatest and the least held state are transients whose two edges are both held, ranked by the
        # sum of their two capacitances, so that two states serve both edges of the pin-level tables.
        both = {}
        for record in edge_states(self.plan.states[pin]):
            if all(v == "held" for v in record.response.values()):
                both.setdefault(record.state.key, []).append(record)
        pairs = [records for records in both.values() if len(records) == 2]
        held = {}
        if pairs:
            pairs.sort(key=lambda records: (-sum(self.value(r) for r in records), records[0].state.key))
            for role, records in (("greatest", pairs[0]), ("least", pairs[-1])):
                for record in records:
                    held.setdefault(record.edge, {})[role] = record
            return held
        for edge in ("rise", "fall"):
            records = sorted(held_records(self.plan, pin, edge), key=lambda r: (-self.value(r), r.state.key))
            if not records:
                raise CharacteriseError(f"{self.plan.cell} {pin}: no held state for the {edge} edge")
            held[edge] = {"greatest": records[0], "least": records[-1]}
        return held

    # GRID RUNS

    def grid(self, pin):
        if not self.plan.two_dimensional(pin):
            return
        self.execute("grid", [(state, [self.point(state, s, l) for s in self.slews[pin] for l in self.loads[pin]])
                              for state in self.full[pin]])

    def held_states(self, pin):
        states = {}
        for edge in ("rise", "fall"):
            for role in ("greatest", "least"):
                record = self.held[pin][edge][role]
                states[record.state.key] = record.state
        return list(states.values())

    def held_runs(self, pin):
        middle_load = self.plan.nominal[1]
        stage = "held" if self.plan.two_dimensional(pin) else "one_d"
        work = [(state, [self.point(state, s, middle_load) for s in self.slews[pin]])
                for state in self.held_states(pin)]
        greatest = {self.held[pin][e]["greatest"].state.key: self.held[pin][e]["greatest"].state
                    for e in ("rise", "fall")}
        work += [(state, [self.point(state, self.plan.nominal[0], self.plan.loads[-1])])
                 for state in greatest.values()]
        self.execute(stage, work)
        self.check_held_load(pin)

    def check_held_load(self, pin):
        slew, load = self.plan.nominal
        for edge in ("rise", "fall"):
            record = self.held[pin][edge]["greatest"]
            middle = self.results.get(record.state.key, slew, load)["edges"][record.index]["c"]
            heavy = self.results.get(record.state.key, slew, self.plan.loads[-1])["edges"][record.index]["c"]
            if not within_bound(middle, heavy, 1.0):
                raise CharacteriseError(
                    f"{self.plan.cell} {pin} {edge}: held state {record.state.key} moves from {middle:.4g} "
                    f"to {heavy:.4g} fF at {self.plan.loads[-1]} fF, beyond the bound; its output is not held")

    # REFINEMENT

    def held_series(self, pin, edge, figure, slews):
        record = self.held[pin][edge]["greatest"]
        load = self.plan.nominal[1]
        return [self.results.get(record.state.key, s, load)["edges"][record.index][figure] for s in slews]

    def refine(self, pin):
        slews = self.slews[pin]
        loads = self.loads[pin]
        load = self.plan.nominal[1]
        probes = [(slews[i] + slews[i + 1]) / 2 for i in range(len(slews) - 1)]
        self.execute("refinement", [(state, [self.point(state, s, load) for s in probes])
                                    for state in self.held_states(pin)])
        slew_misses = {}
        for edge in ("rise", "fall"):
            record = self.held[pin][edge]["greatest"]
            for figure in ("c", "c1", "c2"):
                series = self.held_series(pin, edge, figure, slews)
                for i, probe in enumerate(probes):
                    direct = self.results.get(record.state.key, probe, load)["edges"][record.index][figure]
                    linear = (series[i] + series[i + 1]) / 2
                    miss = bound_ratio(direct, linear)
                    if miss > 0.5:
                        slew_misses[probe] = max(slew_misses.get(probe, 0.0), miss)
        load_misses = {}
        if self.plan.two_dimensional(pin):
            diagonal = [((slews[i] + slews[i + 1]) / 2, (loads[i] + loads[i + 1]) / 2)
                        for i in range(min(len(slews), len(loads)) - 1)]
            self.execute("refinement", [(state, [self.point(state, s, l) for s, l in diagonal])
                                        for state in self.full[pin]])
            for state in self.full[pin]:
                for i, (s, l) in enumerate(diagonal):
                    corners = [self.results.get(state.key, slews[i + a], loads[i + b])
                               for a in (0, 1) for b in (0, 1)]
                    miss = probe_misses(self.results.get(state.key, s, l), corners)
                    if miss > 0.5:
                        slew_misses[s] = max(slew_misses.get(s, 0.0), miss)
                        load_misses[l] = max(load_misses.get(l, 0.0), miss)
        new_slews = self.insert(slews, slew_misses)
        new_loads = self.insert(loads, load_misses)
        if not new_slews and not new_loads:
            return
        self.slews[pin] = sorted(slews + new_slews)
        self.loads[pin] = sorted(loads + new_loads)
        print(f"recap: refinement: {self.plan.cell} {pin}: slews {new_slews} loads {new_loads} inserted",
              file=sys.stderr, flush=True)
        if self.plan.two_dimensional(pin):
            self.execute("refinement", [(state, [self.point(state, s, l) for s in self.slews[pin]
                                                 for l in self.loads[pin]]) for state in self.full[pin]])
        self.execute("refinement", [(state, [self.point(state, s, load) for s in self.slews[pin]])
                                    for state in self.held_states(pin)])

    @staticmethod
    def insert(axis, misses):
        room = max(0, min(MAX_INSERTED, MAX_AXIS - len(axis)))
        ranked = sorted(misses.items(), key=lambda item: (-item[1], item[0]))
        return sorted(point for point, _ in ranked[:room])

    # WHOLE CELL

    def run(self):
        print(f"recap: {self.plan.cell}: planned transients {self.planned}", file=sys.stderr, flush=True)
        started = time.monotonic()
        self.nominal()
        print(f"recap: {self.plan.cell}: nominal took {time.monotonic() - started:.1f} s, transients so far "
              f"{self.used}", file=sys.stderr, flush=True)

        # Each pin's stages depend on its own states alone, so the pins run at once
        at_once(self.context, [lambda pin=pin: self.run_pin(pin) for pin in self.plan.inputs])
        return self.summary()

    def run_pin(self, pin):
        for step in (self.choose, self.grid, self.held_runs, self.refine):
            started = time.monotonic()
            step(pin)
            print(f"recap: {self.plan.cell} {pin}: {step.__name__} took {time.monotonic() - started:.1f} s, "
                  f"transients so far {self.used}", file=sys.stderr, flush=True)

    def summary(self):
        states = {state.key: state.to_dict() for pin in self.plan.inputs for state in self.plan.enumerated(pin)}
        pins = {}
        for pin in self.plan.inputs:
            pins[pin] = {
                "two_dimensional": self.plan.two_dimensional(pin),
                "slews": self.slews[pin],
                "loads": self.loads[pin],
                "nominal": list(self.plan.nominal),
                "full": [s.key for s in self.full[pin]],
                "corner": [s.key for s in self.corner[pin]],
                "held": {edge: {role: {"state": r.state.key, "index": r.index}
                                for role, r in roles.items()} for edge, roles in self.held[pin].items()},
            }
        # the pins ran at once, so runs and groups go in a fixed order
        runs = [{"state": key, **table[point]} for key, table in sorted(self.results.points.items())
                for point in sorted(table)]
        slowest = [{"pin": group.related_pin, "output": group.output, "timing_type": group.timing_type,
                    "timing_sense": group.timing_sense, "when": group.when, "output_edge": output_edge,
                    "states": [{"state": r.state.key, "index": r.index} for r in self.slowest[(group, output_edge)]]}
                   for pin in self.plan.inputs for group in self.plan.groups_of(pin) for output_edge in EDGES
                   if (group, output_edge) in self.slowest]
        transients, seconds = self.context.timed.get(self.plan.cell, (0, 0.0))
        return {"cell": self.plan.cell, "planned": self.planned, "used": self.used,
                "ran": {"transients": transients, "seconds": round(seconds, 1)},
                "states": states, "pins": pins, "runs": runs, "slowest": slowest, "twins": self.confirmed}


def characterise(kit, library, cells, build, jobs):
    build = Path(build).resolve()
    conditions = measure.Conditions.from_library(library)
    netlists = {}
    for cell in cells:
        path, prepared = write_cell(kit, cell, build / "netlist")
        netlists[cell] = (path, prepared)
    context = Context(kit=kit, build=build, conditions=conditions, netlists=netlists, jobs=jobs)
    plans = [plan_cell(library, cell, netlists[cell][1]) for cell in cells]
    totals = {stage: 0 for stage in LIMITS}
    for plan in plans:
        for stage, count in planned_counts(plan).items():
            totals[stage] += count
    print(f"recap: planned transients for {len(plans)} cells: {totals}", file=sys.stderr, flush=True)
    for stage, count in totals.items():
        # grid and refinement plan their worst case per cell; the library limit holds what they run
        if stage not in ("grid", "refinement") and count > LIMITS[stage]:
            raise CharacteriseError(f"the {stage} stage plans {count} transients, over its limit {LIMITS[stage]}")
    summaries = {}
    folder = build / "char"
    folder.mkdir(parents=True, exist_ok=True)
    proof = MergeProof(kit, library, cells, build)
    with worker_pool(jobs) as pool:
        # the workers are forked here, before any thread of the cells exists
        pool.submit(os.getpid).result()
        context.pool = pool
        found = run_cells(context, plans)
    for plan in plans:
        path = folder / f"{plan.cell}.json"
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(found[plan.cell], indent=1))
        temporary.replace(path)
        summaries[plan.cell] = found[plan.cell]
    proof.finish()
    return summaries


def run_cells(context, plans):
    # Each cell runs its stages in a thread of its own on the shared pool, so that the sessions of other cells
    # fill the cores while one cell waits at the end of a stage. The cell with the most planned transients
    # starts first, since it ends the build.
    ordered = sorted(plans, key=lambda plan: -sum(planned_counts(plan).values()))
    summaries = at_once(context, [CellRun(context, plan).run for plan in ordered], cancel=True)
    found = {plan.cell: summary for plan, summary in zip(ordered, summaries)}
    return {plan.cell: found[plan.cell] for plan in plans}


def at_once(context, calls, cancel=False):
    # Each call in a thread of its own; the first failure stops the build with its own error, after the other
    # threads have ended, and with cancel the sessions still queued on the pool are dropped
    with ThreadPoolExecutor(max_workers=len(calls)) as threads:
        futures = [threads.submit(call) for call in calls]
        finished, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in finished if future.exception() is not None]
        if failed:
            context.stopped.set()
            if cancel:
                context.pool.shutdown(wait=False, cancel_futures=True)
            wait(futures)
            # the cells that stopped on the first error, or whose queued sessions were dropped, say so, and that
            # error is the one to report
            errors = [future.exception() for future in futures if future.exception() is not None]
            raise next((error for error in errors if not isinstance(error, (StoppedError, CancelledError))),
                       errors[0])
    return [future.result() for future in futures]


class MergeProof:
    # One process beside the build's workers runs the proof from the start, since a corner that no record
    # holds, such as one SDFHx1 transient on the full netlist, takes minutes and would leave the other cores
    # idle at the end of the build
    def __init__(self, kit, library, cells, build, records=None):
        self.rows = Path(build) / "benchmark" / "proof.json"
        self.rows.parent.mkdir(parents=True, exist_ok=True)
        self.rows.unlink(missing_ok=True)
        self.started = time.monotonic()
        self.process = multiprocessing.get_context("fork").Process(
            target=_proof_rows, args=(kit, library, cells, build, self.rows, os.getpid(), records or RECORDS),
            daemon=True)
        self.process.start()

    def finish(self):
        self.process.join()
        if self.process.exitcode != 0 or not self.rows.is_file():
            raise CharacteriseError(f"the merge proof on the full netlist stopped with exit code "
                                    f"{self.process.exitcode}")
        return prove_merge(json.loads(self.rows.read_text()), self.started)


def _proof_rows(kit, library, cells, build, path, parent, records):
    end_with_parent(parent)
    rows = benchmark(kit, library, cells, build, full=True, jobs=1, fresh=False, records=read_records(records))
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(rows))
    temporary.replace(path)


def prove_merge(rows, started):
    # The second simulation on the kit's full netlist that proves the merge of every cell the build wrote
    compared = merge_proof(rows)
    beyond = [text for ratio, text in compared if ratio > 1.0]
    worst_ratio, worst_text = compared[0]
    recorded = sum(1 for row in rows if row.get("recorded"))
    print(f"recap: merge proof on the full netlist: worst {worst_text}, {worst_ratio:.3g} of its allowance, "
          f"{len(beyond)} of {len(compared)} figures beyond it, {recorded} of its {len(rows)} transients taken "
          f"from {RECORDS.name}, in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
    if beyond:
        raise CharacteriseError("the merge of resistors under 1 milli-ohm moves " + "; ".join(beyond))
    return compared


def default_jobs():
    return len(os.sched_getaffinity(0))


# BENCHMARK AND PROOFS

MERGE_FRACTION = 0.001
MERGE_FLOOR_FF = 0.01
MERGE_FLOOR_PS = 0.05

# Full-netlist runs of the merge proof, kept under the cache key of their deck, so that a build reruns only
# those whose deck, netlist, models or simulator changed
RECORDS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "proof" / "records.json"
RECORD_GENERATOR = "recap benchmark --full --record"


# The full netlist of SDFHx1 took 353 s a transient at 5 ps and 0.72 fF, 13 minutes and 39,274 time points at
# 320 ps and 0.72 fF, and had not finished after 20 minutes at 46.08 fF, against about 2 s merged. The full
# netlist of such a cell runs at the corner of the shortest transient alone.
SHORTEST_CORNER_PROOF = {"SDFHx1": "its full netlist took 353 s a transient there and 13 minutes or more at "
                                   "the other corners"}



def corner_sessions(kit, library, cell, build, merge=True, max_step=spice.MAX_STEP_PS, nominal=False):
    # One uncached session a corner point, so that its time is that of one transient and its set-up
    build = Path(build).resolve()
    path, prepared = write_cell(kit, cell, build / "netlist", merge)
    plan = plan_cell(library, cell, prepared)
    context = Context(kit=kit, build=build, conditions=measure.Conditions.from_library(library),
                      netlists={cell: (path, prepared)}, jobs=1)
    pin = next((p for p in plan.inputs if plan.two_dimensional(p)), plan.inputs[0])
    found = [r for g in plan.groups_of(pin) for r in candidates(plan, g)]
    state = found[0].state if found else plan.states[pin][0]
    corners = [(slew, load) for slew in (plan.slews[0], plan.slews[-1]) for load in (plan.loads[0], plan.loads[-1])]
    if not merge and cell.split("_ASAP7_")[0] in SHORTEST_CORNER_PROOF:
        corners = corners[:1]
    if nominal:
        corners.append(plan.nominal)
    sessions = []
    for slew, load in corners:
        point = spice.Point(slew, load, (NOMINAL_GAP_PS + 8.0 * load, NOMINAL_GAP_PS + 8.0 * load))
        sessions.append(replace(_session(context, plan, state, [point]), max_step=max_step))
    return sessions


def read_records(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read the proof records {path}: {error}") from None
    except ValueError as error:
        raise CharacteriseError(f"the proof records {path} are not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("runs"), dict):
        raise CharacteriseError(f"the proof records {path} hold no runs")
    return data["runs"]


def write_records(rows, path):
    # Rows of the cells run replace their earlier records; records of other cells stay
    path = Path(path)
    runs = read_records(path) if path.exists() else {}
    cells = {row["cell"] for row in rows}
    runs = {key: entry for key, entry in runs.items() if entry.get("cell") not in cells}
    for row in rows:
        if row["netlist"] == "full":
            runs[row["key"]] = {name: row[name] for name in ("cell", "netlist", "max_step", "slew", "load", "result")}
    text = json.dumps({"generator": f"written by {RECORD_GENERATOR} {path.name} from the runs of this file's "
                                    f"cells; each key is the cache key of the run's deck",
                       "runs": dict(sorted(runs.items()))}, indent=1)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text + "\n")
    temporary.replace(path)
    return len(runs)


def _recorded(session, records, key):
    entry = records.get(key)
    if entry is None:
        return None
    try:
        spice.check_cached(session, [entry["result"]])
    except (KeyError, TypeError, ValueError) as damage:
        print(f"recap: warning: the proof record {key[:12]} of {session.cell} is damaged ({damage!r}); it is run "
              f"again", file=sys.stderr, flush=True)
        return None
    return entry["result"]


def timed_run(arguments):
    session, build, fresh, records = arguments
    point = session.points[0]
    folder = Path(build) / f"{session.cell}_{point.slew:g}_{point.load:g}"
    key = spice.cache_key(session, spice.deck_text(session))
    row = {"cell": session.cell, "state": session.state_key, "slew": point.slew, "load": point.load,
           "max_step": session.max_step, "key": key}
    if not fresh:
        result = _recorded(session, records, key)
        if result is not None:
            return {**row, "seconds": 0.0, "points": result["points"], "result": result, "recorded": True}
    cache = folder / "cache"
    if fresh and cache.exists():
        for item in cache.iterdir():
            item.unlink()
    started = time.monotonic()
    result = spice.run(session, folder)[0]
    return {**row, "seconds": time.monotonic() - started, "points": result["points"], "result": result}


def benchmark(kit, library, cells, build, full=False, jobs=1, fresh=True, step=None, records=None):
    # Timings need fresh runs; the proof of a build takes what its cache and the records hold, so that a fault's
    # copy of the build runs only the decks that the fault changed. A step in ps runs the merged netlist at that
    # ceiling as well, at the corners and the nominal point, for the step proof.
    build = Path(build).resolve() / "benchmark"
    work, labels = [], []
    # The full netlist's transients are the long ones, so they start first and the short ones fill the cores
    kinds = ([("full", False, None)] if full else []) + [("merged", True, None)] \
        + ([("merged", True, step)] if step else [])
    for label, merge, candidate in kinds:
        folder = build / (f"{label}_{candidate:g}ps" if candidate else label)
        for cell in cells:
            for session in corner_sessions(kit, library, cell, folder, merge, candidate or spice.MAX_STEP_PS,
                                           nominal=bool(step) and merge):
                work.append((session, str(folder), fresh, records or {}))
                labels.append((label, candidate))
    rows = []
    # one job runs in this process, as the proof's daemon process may not start workers of its own
    with worker_pool(jobs) if jobs > 1 else contextlib.nullcontext() as pool:
        for row, (label, candidate) in zip((pool.map if pool else map)(timed_run, work), labels):
            row["netlist"] = label
            if candidate:
                row["candidate"] = True
            rows.append(row)
            taken = "recorded" if row.get("recorded") else f"{row['seconds']:.1f} s"
            print(f"recap: benchmark: {row['cell']} {label} netlist, {row['max_step']:g} ps step, {row['slew']:g} ps, "
                  f"{row['load']:g} fF: {taken} ({len(rows)} of {len(work)})", file=sys.stderr, flush=True)
    return rows


def _corners(rows, netlist, candidate=False):
    return {(row["cell"], row["slew"], row["load"]): row for row in rows
            if row["netlist"] == netlist and bool(row.get("candidate")) == candidate}


def merge_proof(rows):
    # Each corner point of the merged netlist against the same point of the full one, as (ratio, text) with
    # the ratio of each difference to its allowance, worst first
    full = _corners(rows, "full")
    merged = _corners(rows, "merged")
    cells = {cell for cell, _, _ in merged}
    if not full or not set(full) <= set(merged) or {cell for cell, _, _ in full} != cells:
        raise CharacteriseError("the merge proof needs each corner point of the full netlist, and every cell, "
                                "on both netlists")
    short = {cell: cell.split("_ASAP7_")[0] for cell in cells}
    missing = sorted(key for key in set(merged) - set(full) if short[key[0]] not in SHORTEST_CORNER_PROOF)
    if missing:
        raise CharacteriseError(f"the merge proof lacks the full netlist at {missing}")
    found = []
    for key in sorted(full):
        cell, slew, load = key
        found += merge_differences(full[key]["result"], merged[key]["result"], f"{cell} {slew:g} ps {load:g} fF")
    return sorted(found, key=lambda item: -item[0])


def step_proof(rows):
    # Each point at a candidate ceiling against the same point at the ceiling of the build, worst first
    candidate = _corners(rows, "merged", candidate=True)
    taken = _corners(rows, "merged")
    if not candidate or not set(taken) <= set(candidate) \
            or {cell for cell, _, _ in candidate} != {cell for cell, _, _ in taken}:
        raise CharacteriseError("the step proof needs each corner point of every cell at both ceilings")
    found = []
    for key in sorted(candidate):
        cell, slew, load = key
        if key not in taken:
            raise CharacteriseError(f"the step proof lacks {cell} at {slew:g} ps and {load:g} fF at the "
                                    f"{spice.MAX_STEP_PS:g} ps step")
        names = tuple((f"{row['max_step']:g} ps step", f"at the {row['max_step']:g} ps step")
                      for row in (taken[key], candidate[key]))
        found += differences(taken[key]["result"], candidate[key]["result"], f"{cell} {slew:g} ps {load:g} fF",
                             names)
    return sorted(found, key=lambda item: -item[0])


def _ratio(full, merged, floor):
    return abs(merged - full) / max(MERGE_FRACTION * abs(full), floor)


def merge_differences(full, merged, place):
    return differences(full, merged, place, (("full", "on the full netlist"), ("merged", "on the merged netlist")))


def differences(reference, taken, place, names):
    # Every figure of one transient against its reference, as (ratio to the allowance, text)
    (first, first_where), (second, second_where) = names
    if len(reference["edges"]) != len(taken["edges"]) or not reference["edges"]:
        raise CharacteriseError(f"{place}: {len(reference['edges'])} edges {first_where}, "
                                f"{len(taken['edges'])} {second_where}")
    found = []
    for number, (a, b) in enumerate(zip(reference["edges"], taken["edges"]), 1):
        for figure in ("c", "c1", "c2"):
            found.append((_ratio(a[figure], b[figure], MERGE_FLOOR_FF),
                          f"{place} edge {number} {figure}: {first} {a[figure]:.6g} fF, {second} {b[figure]:.6g} fF"))
        for output, entry in a["outputs"].items():
            for figure in ("delay", "transition"):
                if figure not in entry:
                    continue
                other = b["outputs"][output].get(figure)
                if other is None:
                    raise CharacteriseError(f"{place} edge {number} {output}: no {figure} {second_where}")
                found.append((_ratio(entry[figure], other, MERGE_FLOOR_PS),
                              f"{place} edge {number} {output} {figure}: {first} {entry[figure]:.6g} ps, "
                              f"{second} {other:.6g} ps"))
    return found
