import hashlib
import json
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from importlib import resources
from pathlib import Path
from string import Template

from recap.bench.common import (BOUND_FLOOR_FF, BOUND_FRACTION, CHGTOL, EDGES, FIGURES, MERGE_FLOOR_FF, MERGE_FRACTION,
                                MERGE_OHMS, NUMBER, BenchError, find_group, has_figure, load_library, measure_values,
                                merge_ratio, merged_cell, off_grid, osdi_path, rail, ratio, run_batch, worst,
                                write_csv, written_figure, written_range)
from recap.bench.histories import CellModel, histories
from recap.liberty import Complex, LibertyError, Table, numbers, unquote
from recap.liberty.path import expression
from recap.measure import Conditions, MeasureError, capacitances, tail, tail_measures
from recap.pool import worker_pool
from recap.spice import RAMP_START, TAIL_FIGURES, TAIL_VALUES, SpiceError, ngspice_version

RAMP_STEPS = 20
SETTLE_PS = 200.0
SETTLE_PS_PER_FF = 8.0
SIDE_EDGE_PS = 10.0
MAX_STEP_PS = 20.0
REFERENCE_STEP_PS = 5.0
TAIL_PS = 1.0
STEP_LIMIT = 200000
INTEGRATOR_F = 1e-15
WINDOWS = (("1", "c1"), ("2", "c2"))
RX_COLUMNS = ("library", "pin", "figure", "edge", "slew", "load", "written", "direct", "ratio", "state")
MEASURE_LINE = re.compile(rf"^(p\d+(?:e[12])?_\w+)\s*=\s*({NUMBER})(?:\s+(?:at|from|to)=\s*{NUMBER})*\s*$")
MEASURE_START = re.compile(r"^p\d+(?:e[12])?_")
TABLE_NAME = re.compile(r"receiver_capacitance[12]_(?:rise|fall)")


# LIBERTY SIDE

def receiver_tables(written, pin_group, edge):
    group = find_group(pin_group, written.path, "receiver_capacitance")
    tables = {}
    for window, figure in WINDOWS:
        name = f"receiver_capacitance{window}_{edge}"
        table_group = find_group(group, written.path, name)
        templates = [template for template in written.library.groups("lu_table_template")
                     if table_group.args and template.args
                     and unquote(template.args[0]) == unquote(table_group.args[0])]
        try:
            table = Table.from_group(table_group, templates[0] if templates else None)
        except LibertyError as error:
            raise BenchError(f"{written.path}: {pin_group.label()}: {error}") from None
        if table.index_2 is not None or len(table.index_1) < 2:
            raise BenchError(f"{written.path}: {pin_group.label()} {name} is not a table over input slew")
        tables[name] = (figure, table)
    return tables


def range_error(direct, low, high):
    return max(low - direct, direct - high, 0.0)


def same_written(a, b):
    # Liberty holds five significant digits, so agreement is to one unit of the fifth
    scale = max(abs(a), abs(b))
    if scale == 0.0:
        return True
    return abs(a - b) <= 10.0 ** (math.floor(math.log10(scale)) - 4) * (1 + 1e-9)


# NETLIST SIDE

@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    supplies: tuple
    inputs: tuple
    outputs: tuple
    netlist: str
    header: str
    osdi: str
    conditions: Conditions
    max_step: float
    tail: bool = False


def subckt_ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    joined = re.sub(r"\r?\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{netlist} has no .subckt {name}")


def _voltage_map(library):
    levels = {}
    for item in library.items:
        if isinstance(item, Complex) and item.name == "voltage_map" and len(item.values) == 2:
            levels[unquote(item.values[0])] = numbers(item.values[1])[0]
    return levels


def cell_setup(written, name, netlist, header, osdi):
    group = find_group(written.library, written.path, "cell", name)
    directions = {unquote(pin.args[0]): unquote(pin.attribute("direction") or "") for pin in group.groups("pin")}
    levels = _voltage_map(written.library)
    supplies = {}
    for pg_pin in group.groups("pg_pin"):
        voltage_name = unquote(pg_pin.attribute("voltage_name") or "")
        if voltage_name not in levels:
            raise BenchError(f"{written.path}: {pg_pin.label()} of {name} has no level in voltage_map")
        supplies[unquote(pg_pin.args[0])] = levels[voltage_name]

    known = {pin.lower(): pin for pin in list(directions) + list(supplies)}
    ports = []
    for port in subckt_ports(netlist, name):
        if port.lower() not in known:
            raise BenchError(f"port {port} of {name} in {netlist} is neither a pin nor a pg_pin of {written.path}")
        ports.append(known[port.lower()])
    missing = sorted(pin for pin, direction in directions.items() if direction != "internal" and pin not in ports)
    if missing:
        raise BenchError(f"pins {missing} of {name} are not ports of its subcircuit in {netlist}")
    return Cell(
        name=name, ports=tuple(ports),
        supplies=tuple((pin, supplies[pin]) for pin in ports if pin in supplies),
        inputs=tuple(pin for pin in ports if directions.get(pin) == "input"),
        outputs=tuple(pin for pin in ports if directions.get(pin) == "output"),
        netlist=str(Path(netlist).resolve()), header=str(Path(header).resolve()), osdi=str(osdi),
        conditions=written.conditions, max_step=MAX_STEP_PS,
    )


# DECK

def settle(load):
    return SETTLE_PS + SETTLE_PS_PER_FF * load


def other(edge):
    return "fall" if edge == "rise" else "rise"


def edge_times(cell, state, slew, load):
    ramp = cell.conditions.ramp(slew)
    gap = settle(load)
    first = gap * len(state["sequence"])
    second = first + ramp + gap
    stop = second + ramp + gap
    return ramp, gap, first, second, stop


def _ramp_fractions(cell, edge):
    fractions = {step / RAMP_STEPS for step in range(RAMP_STEPS + 1)}
    fractions.add(cell.conditions.crossing_fraction(edge))
    if cell.tail:
        # the characteriser's breakpoints inside the ramp's start and past its end, where the current steps
        fractions |= {RAMP_START, 1.0 + RAMP_START}
    return sorted(fractions)


def _side_wave(state, name, vdd):
    sequence = state["sequence"]
    level = sequence[0][name]
    points = [f"0 {level * vdd:g}"]
    for index, levels in enumerate(sequence[1:], start=1):
        if levels[name] != level:
            points.append(f"{{rxgap*{index}}} {level * vdd:g}")
            points.append(f"{{rxgap*{index}+{SIDE_EDGE_PS:g}p}} {levels[name] * vdd:g}")
            level = levels[name]
    return points, level


def _pin_wave(cell, state, vdd):
    pin, edge = state["pin"], state["first_edge"]
    points, level = _side_wave(state, pin, vdd)
    if level != (0 if edge == "rise" else 1):
        raise BenchError(f"state {state['key']}: its sequence leaves {pin} at {level} before a {edge} edge")
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    start = f"rxgap*{len(state['sequence'])}"
    back = f"rxgap*{len(state['sequence']) + 1}+rxramp"
    for fraction in _ramp_fractions(cell, edge):
        points.append(f"{{{start}+rxramp*{fraction:.9g}}} {low + (high - low) * min(fraction, 1.0):.9g}")
    for fraction in _ramp_fractions(cell, other(edge)):
        points.append(f"{{{back}+rxramp*{fraction:.9g}}} {high + (low - high) * min(fraction, 1.0):.9g}")
    return " ".join(points)


def measure_names(cell, points):
    names = []
    for index in range(len(points)):
        names.append(f"p{index}_steps")
        for number in (1, 2):
            prefix = f"p{index}e{number}"
            names.extend(f"{prefix}_{name}" for name in ("qs", "qc", "qe"))
            if cell.tail:
                # the other tail measures run only where the tail has settled
                names.extend(f"{prefix}_{name}" for name in ("peak", "last"))
            for output in range(len(cell.outputs)):
                names.extend((f"{prefix}_o{output}b", f"{prefix}_o{output}a"))
    return names


def _point_block(cell, state, index, point):
    slew, load = point
    ramp, gap, first, second, stop = edge_times(cell, state, slew, load)
    lines = [
        f"alterparam rxramp={ramp:.12g}p",
        f"alterparam rxgap={gap:.12g}p",
        f"alterparam rxload={load:.12g}f",
        "reset",
        f"tran {min(ramp / RAMP_STEPS, 1.0):.6g}p {stop + TAIL_PS:.12g}p 0 {cell.max_step:g}p uic",
    ]
    edges = (state["first_edge"], other(state["first_edge"]))
    for number, (edge, start, end) in enumerate(((edges[0], first, second), (edges[1], second, stop)), 1):
        prefix = f"p{index}e{number}"
        cross = start + ramp * cell.conditions.crossing_fraction(edge)
        for name, at in (("qs", start), ("qc", cross), ("qe", start + ramp)):
            lines.append(f"meas tran {prefix}_{name} find v(rxq) at={at:.12g}p")
        if cell.tail:
            lines.extend(tail_measures(prefix, start, ramp, end))
        for output_index, output in enumerate(cell.outputs):
            lines.append(f"meas tran {prefix}_o{output_index}b find v({output}) at={start:.12g}p")
            lines.append(f"meas tran {prefix}_o{output_index}a find v({output}) at={end:.12g}p")
    lines.append(f"let p{index}_steps = length(time)")
    lines.append(f"print p{index}_steps")
    lines.append("destroy all")
    return "\n".join(lines)


def check_state(cell, state):
    key = state.get("key")
    try:
        pin, edge, sequence = state["pin"], state["first_edge"], state["sequence"]
        outputs, predicted = state["outputs"], state["predicted"]
    except KeyError as error:
        raise BenchError(f"state {key} has no {error.args[0]}") from None
    if pin not in cell.inputs:
        raise BenchError(f"state {key}: {pin} is not an input of {cell.name}")
    if edge not in EDGES:
        raise BenchError(f"state {key}: first edge {edge} is neither rise nor fall")
    if not sequence or any(set(levels) != set(cell.inputs) for levels in sequence):
        raise BenchError(f"state {key}: every sequence entry must set the inputs {sorted(cell.inputs)}")
    if set(outputs) != set(cell.outputs) or len(predicted) != 2 \
            or any(set(response) != set(cell.outputs) for response in predicted):
        raise BenchError(f"state {key}: outputs and both predicted responses must name {sorted(cell.outputs)}")


def deck_text(cell, state, points):
    check_state(cell, state)
    vdd = cell.conditions.vdd
    pin = state["pin"]
    supplies = [f"VRX{name} {name} 0 {volts:g}" for name, volts in cell.supplies]
    inputs = []
    for name in cell.inputs:
        if name != pin:
            wave, _ = _side_wave(state, name, vdd)
            inputs.append(f"VRX{name} {name} 0 PWL({' '.join(wave)})")
    loads = [f"CRXLOAD{name} {name} 0 {{rxload}}" for name in cell.outputs]
    saves = ["v(rxq)"] + [f"v({name})" for name in cell.outputs] + (["i(VSENSE)"] if cell.tail else [])
    slew, load = points[0]
    ramp, gap, *_ = edge_times(cell, state, slew, load)
    template = Template(resources.files("recap.decks").joinpath("bench.sp").read_text())
    return template.substitute(
        cell=cell.name, pin=pin, state=state["key"], header=cell.header, netlist=cell.netlist,
        ramp=f"{ramp:.12g}p", gap=f"{gap:.12g}p", load=f"{load:.12g}f",
        supplies="\n".join(supplies), inputs="\n".join(inputs) or "* none",
        wave=_pin_wave(cell, state, vdd), ports=" ".join(cell.ports), loads="\n".join(loads),
        saves=" ".join(saves), chgtol=CHGTOL,
        points="\n".join(_point_block(cell, state, index, point) for index, point in enumerate(points)),
    )


# NGSPICE OUTPUT

def parse_output(stdout, stderr, names, deck):
    return measure_values(stdout, stderr, names, deck, MEASURE_START, MEASURE_LINE)


def collect(cell, state, points, values, deck):
    vdd = cell.conditions.vdd
    edges = (state["first_edge"], other(state["first_edge"]))
    records = []
    for index, (slew, load) in enumerate(points):
        place = f"{deck}: {slew:g} ps, {load:g} fF"
        steps = values[f"p{index}_steps"]
        if steps > STEP_LIMIT:
            raise BenchError(f"{place}: {int(steps)} time points, over the limit of {STEP_LIMIT}")
        record = {"slew": slew, "load": load, "edges": []}
        for number, edge in enumerate(edges, 1):
            prefix = f"p{index}e{number}"
            start, cross, end = (values[f"{prefix}_{name}"] * INTEGRATOR_F for name in ("qs", "qc", "qe"))
            charges = {"q": end - start, "qa": cross - start, "qb": end - cross}
            for output_index, output in enumerate(cell.outputs):
                before = values[f"{prefix}_o{output_index}b"]
                after = values[f"{prefix}_o{output_index}a"]
                low, high = rail(before, vdd), rail(after, vdd)
                if low is None or high is None:
                    raise BenchError(f"{place}: edge {number}: {output} is not within 10% of a rail "
                                     f"({before:.4g} V before, {after:.4g} V after)")
                if number == 1 and low != state["outputs"][output]:
                    raise BenchError(f"{place}: {output} starts at {low}, the state expects "
                                     f"{state['outputs'][output]}")
                seen = "held" if low == high else ("rise" if high > low else "fall")
                expected = state["predicted"][number - 1][output]
                if seen != expected:
                    raise BenchError(f"{place}: edge {number}: {output} was {seen}, predicted {expected}")
            figures = capacitances(edge, charges, cell.conditions)
            if cell.tail:
                end = (edge_times(cell, state, slew, load)[2 if number == 1 else 3]
                       + cell.conditions.ramp(slew))
                figures.update(tail(edge, {name: values.get(f"{prefix}_{name}") for name in TAIL_VALUES}, end,
                                    cell.conditions, f"{place}: edge {number}"))
            record["edges"].append({"edge": edge, **figures})
        records.append(record)
    return records


# SESSIONS

def _digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def included(header):
    # The header names the model file, whose text must enter the key as well as its name
    found = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
            found.append(Path(header).parent / words[1].strip("'\""))
    return found


def deck_key(cell, text):
    # Paths are left out of the key, so that a copy of the project in another folder finds the same runs
    try:
        version = ngspice_version()
    except SpiceError as error:
        raise BenchError(str(error)) from None
    text = text.replace(cell.header, "HEADER").replace(cell.netlist, "NETLIST")
    files = [cell.netlist, cell.header, cell.osdi] + included(cell.header)
    return hashlib.sha256("\n".join([text, version] + [_digest(path) for path in files]).encode()).hexdigest()


def cached_records(path, state, points, with_tail=False):
    # A damaged entry is a miss, never a value
    try:
        records = json.loads(Path(path).read_text())
        edges = [state["first_edge"], other(state["first_edge"])]
        if not isinstance(records, list) or len(records) != len(points):
            raise ValueError(f"it does not hold the {len(points)} points of the deck")
        for (slew, load), record in zip(points, records):
            if (record["slew"], record["load"]) != (slew, load) or [e["edge"] for e in record["edges"]] != edges:
                raise ValueError(f"it does not hold the point {slew:g} ps {load:g} fF with its two edges")
            for entry in record["edges"]:
                for figure in ("c", "c1", "c2") + (TAIL_FIGURES if with_tail else ()):
                    if isinstance(entry[figure], bool) or not isinstance(entry[figure], (int, float)) \
                            or not math.isfinite(entry[figure]):
                        raise ValueError(f"{figure} is {entry[figure]!r}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"recap bench rx: warning: cache entry {path} is damaged ({error!r}); it is run again",
              file=sys.stderr, flush=True)
        return None
    return records


def run_session(cell, state, points, folder, name, cache=None):
    text = deck_text(cell, state, points)
    entry = Path(cache) / f"{deck_key(cell, text)}.json" if cache else None
    if entry is not None and entry.is_file():
        records = cached_records(entry, state, points, cell.tail)
        if records is not None:
            return records
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {cell.osdi}\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = run_batch(deck)
    values = parse_output(result.stdout, result.stderr, measure_names(cell, points), deck)
    records = collect(cell, state, points, values, deck)
    if entry is not None:
        entry.parent.mkdir(parents=True, exist_ok=True)
        temporary = entry.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(records))
        temporary.replace(entry)
    return records


def proof_point(cell, plan):
    # The full netlist's cost grows with the length of the transient (SDFHx1 took minutes where the merged
    # netlist took seconds), so the proof runs the point whose transient is shortest
    return min(((key, point) for key, (_, points) in plan.items() for point in points.values()),
               key=lambda item: (edge_times(cell, plan[item[0]][0], *item[1])[4], item[1], item[0]))


def step_points(plan, key):
    # The state's own points at its least or greatest slew or load, and the middle one in their order, so that a
    # state of scattered scalar points has each of its extremes run
    points = sorted(plan[key][1].values())
    if not points:
        raise BenchError(f"step proof: state {key} has no point")
    slews = {min(slew for slew, _ in points), max(slew for slew, _ in points)}
    loads = {min(load for _, load in points), max(load for _, load in points)}
    chosen = [point for point in points if point[0] in slews or point[1] in loads]
    middle = points[len(points) // 2]
    if middle not in chosen:
        chosen.append(middle)
    return [(key, point) for point in sorted(chosen)]


def run_sessions(cell, plan, folder, jobs, cache=None, full=None, proof_at=None, step_at=()):
    # With the full netlist given, one point runs on it too, as the merge proof, at proof_at when it is given.
    # Each point of step_at runs again at the reference step ceiling, as the step proof.
    results = {}
    errors = []
    proofs = {"merge": None, "step": {}}
    with worker_pool(max(1, jobs)) as pool:
        if full is not None:
            key, point = proof_at or proof_point(full, plan)
            proofs["merge"] = (key, point, pool.submit(run_session, full, plan[key][0], [point],
                                                       Path(folder) / "runs" / "proof_full", "proof_full", cache))
        reference = replace(cell, max_step=REFERENCE_STEP_PS)
        steps = {}
        for number, (key, point) in enumerate(step_at):
            name = f"proof_step_{number}"
            steps[(key, point)] = pool.submit(run_session, reference, plan[key][0], [point],
                                              Path(folder) / "runs" / name, name, cache)
        futures = {}
        for number, (key, (state, points)) in enumerate(sorted(plan.items())):
            name = f"rx_{cell.name}_{state['pin']}_{number}"
            ordered = sorted(points.values())
            futures[key] = (ordered, pool.submit(run_session, cell, state, ordered, Path(folder) / "runs" / name,
                                                 name, cache))
        for key, (ordered, future) in futures.items():
            try:
                records = future.result()
            except (BenchError, MeasureError) as error:
                errors.append(str(error))
                continue
            results[key] = {point_key(*point): record for point, record in zip(ordered, records)}
        if proofs["merge"] is not None:
            key, point, future = proofs["merge"]
            try:
                proofs["merge"] = (key, point, future.result()[0])
            except (BenchError, MeasureError) as error:
                errors.append(f"merge proof: {error}")
        for (key, point), future in steps.items():
            try:
                proofs["step"][(key, point_key(*point))] = future.result()[0]
            except (BenchError, MeasureError) as error:
                errors.append(f"step proof: {error}")
    if errors:
        raise BenchError("\n".join(errors))
    return results, proofs


def merge_proof(results, proof):
    # The proof point on the full netlist against the same point on the merged one
    key, point, full = proof
    merged = results[key][point_key(*point)]
    rows = []
    for a, b in zip(full["edges"], merged["edges"]):
        for figure in ("c", "c1", "c2"):
            rows.append((merge_ratio(a[figure], b[figure], MERGE_FLOOR_FF),
                         f"{key} {point[0]:g} ps {point[1]:g} fF {a['edge']} {figure}: full {a[figure]:.6g} fF, "
                         f"merged {b[figure]:.6g} fF"))
    if len(rows) != 6:
        raise BenchError(f"merge proof: {key} does not hold two edges on both netlists")
    return max(rows)


def _edge(record, number, place):
    edges = record.get("edges") if isinstance(record, dict) else None
    if not isinstance(edges, list) or len(edges) != 2 or not isinstance(edges[number], dict) \
            or "edge" not in edges[number]:
        raise BenchError(f"step proof: {place} does not hold two edges")
    return edges[number]["edge"]


def _charge(record, number, figure, place):
    try:
        value = record["edges"][number][figure]
    except (KeyError, IndexError, TypeError):
        raise BenchError(f"step proof: {place} has no {figure} on edge {number + 1}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"step proof: {place}: {figure} on edge {number + 1} is {value!r}")
    return value


def step_proof(results, references, points):
    # Each proof point at the reference ceiling against the same point in the bench's own runs, which every
    # charge of both edges must match within the merge proof's allowance
    if not points:
        raise BenchError("step proof: no point to prove")
    rows = []
    for key, (slew, load) in points:
        place = f"{key} {slew:g} ps {load:g} fF"
        reference = references.get((key, point_key(slew, load)))
        taken = results.get(key, {}).get(point_key(slew, load))
        if reference is None:
            raise BenchError(f"step proof: no run of {place} at the {REFERENCE_STEP_PS:g} ps ceiling")
        if taken is None:
            raise BenchError(f"step proof: no run of {place} at the {MAX_STEP_PS:g} ps ceiling")
        for number in (0, 1):
            edges = [_edge(record, number, place) for record in (reference, taken)]
            if edges[0] != edges[1]:
                raise BenchError(f"step proof: {place}: edge {number + 1} is {edges[0]} at "
                                 f"{REFERENCE_STEP_PS:g} ps and {edges[1]} at {MAX_STEP_PS:g} ps")
            for figure in ("c", "c1", "c2"):
                a, b = (_charge(record, number, figure, place) for record in (reference, taken))
                rows.append((merge_ratio(a, b, MERGE_FLOOR_FF),
                             f"{place} {edges[0]} {figure}: {REFERENCE_STEP_PS:g} ps {a:.6g} fF, "
                             f"{MAX_STEP_PS:g} ps {b:.6g} fF"))
    return max(rows)


def check_proof(name, ratio, text):
    if ratio > 1.0:
        raise BenchError(f"{name} proof: {text} differs by more than {MERGE_FRACTION:.1%} or {MERGE_FLOOR_FF} fF")


# RX BENCH

def point_key(slew, load):
    return round(slew, 6), round(load, 6)


def read_sidecar(path, cell):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the sidecar {path}: {error}") from None
    if data.get("cell") != cell:
        raise BenchError(f"{path} is the sidecar of {data.get('cell')}, not {cell}")
    if not isinstance(data.get("pins"), dict) or not isinstance(data.get("timing"), list):
        raise BenchError(f"{path} lacks its pins or timing groups")
    if not data["pins"] and not data["timing"]:
        raise BenchError(f"{path} names no pin and no timing group")
    return data


class Plan:
    def __init__(self):
        self.states = {}
        self.histories = {}

    def add(self, state, slew, load):
        key = state["key"]
        known = self.states.setdefault(key, (state, {}))
        if known[0] != state:
            raise BenchError(f"the sidecar holds two different states under the key {key}")
        known[1][point_key(slew, load)] = (slew, load)


def _lookup_points(written, tables):
    slews = {}
    for _, table in tables.values():
        for x in off_grid(table.index_1):
            slews[round(x * written.second, 6)] = x
    return slews


def rx_plan(libraries, sidecar, sidecar_path):
    plan = Plan()
    try:
        for pin, data in sidecar["pins"].items():
            for edge in EDGES:
                receiver = data["receiver"][edge]
                for written in libraries:
                    cell_group = find_group(written.library, written.path, "cell", sidecar["cell"])
                    pin_group = find_group(cell_group, written.path, "pin", pin)
                    tables = receiver_tables(written, pin_group, edge)
                    for slew in _lookup_points(written, tables):
                        plan.add(receiver["state"], slew, receiver["load"])
            for figure in data["figures"]:
                plan.add(figure["state"], figure["slew"], figure["load"])
        model = cell_model(libraries[0], sidecar["cell"])
        for entry in sidecar["timing"]:
            timing_group(libraries[0], sidecar["cell"], entry)
            for name, table in entry["tables"].items():
                found = table_histories(model, entry, name, table)
                plan.histories[(entry_key(entry), name)] = found
                for (slew, load), _ in load_points(libraries[0], entry):
                    for state in found:
                        plan.add(state, slew, load)
    except (KeyError, TypeError) as error:
        raise BenchError(f"{sidecar_path}: malformed sidecar ({error!r})") from None
    return plan


def cell_model(written, cell):
    return CellModel(find_group(written.library, written.path, "cell", cell), f"{written.path} {cell}")


def table_histories(model, entry, name, table):
    # The states of a load-indexed table come from the bench's own enumeration of the group's when, never from
    # the sidecar, whose record of the table's states is only the characteriser's word
    if not TABLE_NAME.fullmatch(name):
        raise BenchError(f"{timing_label(entry)}: {name} is not a load-indexed receiver table")
    edge = name.rsplit("_", 1)[-1]
    if table.get("edge") != edge:
        raise BenchError(f"{timing_label(entry)} {name}: the table's edge is not {table.get('edge')}")
    found = histories(model, entry["related_pin"], edge, entry["output"], entry["timing_type"], entry["when"])
    if not found:
        raise BenchError(f"{timing_label(entry)} {name}: no history that the when allows switches "
                         f"{entry['output']} on a {edge} edge of {entry['related_pin']}")
    return found


# TIMING GROUPS

def _key_text(value):
    return expression(value) if value is not None else None


def timing_groups(written, cell):
    cell_group = find_group(written.library, written.path, "cell", cell)
    found = []
    for pin in cell_group.groups("pin"):
        for timing in pin.groups("timing"):
            key = (_key_text(timing.attribute("related_pin")), unquote(pin.args[0]),
                   _key_text(timing.attribute("timing_type") or "combinational"),
                   _key_text(timing.attribute("timing_sense")), _key_text(timing.attribute("when")))
            found.append((key, timing))
    return found


def entry_key(entry):
    return (_key_text(entry["related_pin"]), entry["output"], _key_text(entry["timing_type"]),
            _key_text(entry["timing_sense"]), _key_text(entry["when"]))


def timing_label(entry):
    return f"{entry['related_pin']}->{entry['output']} {entry['timing_type']} {entry['when'] or ''}".strip()


def timing_group(written, cell, entry):
    matches = [timing for key, timing in timing_groups(written, cell) if key == entry_key(entry)]
    if len(matches) != 1:
        raise BenchError(f"{written.path}: {cell} has {len(matches)} timing groups {entry_key(entry)}, not one")
    return matches[0]


def load_table(written, timing, name, place):
    table_group = find_group(timing, written.path, name)
    templates = [template for template in written.library.groups("lu_table_template")
                 if table_group.args and template.args and unquote(template.args[0]) == unquote(table_group.args[0])]
    try:
        table = Table.from_group(table_group, templates[0] if templates else None)
    except LibertyError as error:
        raise BenchError(f"{written.path}: {place}: {error}") from None
    if table.index_2 is None or len(table.index_1) < 2 or len(table.index_2) < 2:
        raise BenchError(f"{written.path}: {place}: {name} is not a table over input slew and output load")
    return table


def load_points(written, entry):
    # The nine off-grid points of the grid that the sidecar records, in ps and fF and in the file's units, so
    # that a table written on other axes is looked up where the direct runs are
    points = {}
    for slew in off_grid(entry["slews"]):
        for load in off_grid(entry["loads"]):
            points[(round(slew, 6), round(load, 6))] = (slew / written.second, load / written.farad)
    return sorted(points.items())


# COMPARISON

def _row(written, pin, figure, edge, slew, load, value, direct, state, score=None):
    return {"library": written.path.name, "pin": pin, "figure": figure, "edge": edge, "slew": slew,
            "load": load, "written": value, "direct": direct,
            "ratio": ratio(value, direct) if score is None else score, "state": state["key"]}


def direct_record(results, state, slew, load, index, edge, place):
    try:
        record = results[state["key"]][point_key(slew, load)]["edges"][index]
    except KeyError:
        raise BenchError(f"{place}: no direct run of {state['key']} at {slew:g} ps and {load:g} fF") from None
    if record["edge"] != edge:
        raise BenchError(f"{place}: edge {index} of state {state['key']} is a {record['edge']} edge, not {edge}")
    return record


def compare(libraries, sidecar, sidecar_path, results, plan):
    states = plan.states
    rows = []
    cell = sidecar["cell"]
    for written in libraries:
        cell_group = find_group(written.library, written.path, "cell", cell)
        checked = {unquote(pin.args[0]) for pin in cell_group.groups("pin")
                   if any(has_figure(pin, name) for name in FIGURES)}
        unchecked = sorted(checked - set(sidecar["pins"]))
        if unchecked:
            raise BenchError(f"{written.path}: pins {unchecked} of {cell} carry capacitances "
                             f"that {sidecar_path} does not cover")
        for pin, data in sidecar["pins"].items():
            pin_group = find_group(cell_group, written.path, "pin", pin)
            place = f"{written.path} {cell} {pin}"

            # receiver tables at off-grid slews
            for edge in EDGES:
                receiver = data["receiver"][edge]
                tables = receiver_tables(written, pin_group, edge)
                for slew, x in sorted(_lookup_points(written, tables).items()):
                    record = direct_record(results, receiver["state"], slew, receiver["load"],
                                           receiver["index"], edge, place)
                    for name, (figure, table) in tables.items():
                        rows.append(_row(written, pin, name, edge, slew, receiver["load"],
                                         table.lookup(x) * written.farad, record[figure], receiver["state"]))

            # scalars and range ends at their recorded points
            recorded = {figure["name"] for figure in data["figures"]}
            unrecorded = [name for name in FIGURES if has_figure(pin_group, name) and name not in recorded]
            if unrecorded:
                raise BenchError(f"{place}: {unrecorded} have no recorded point in {sidecar_path}")
            for figure in data["figures"]:
                name = figure["name"]
                if name not in FIGURES:
                    raise BenchError(f"{sidecar_path}: {pin} names an unknown figure {name}")
                value = written_figure(written, pin_group, name)
                # The Liberty value is what is judged; a sidecar that disagrees only names where to look.
                if not same_written(value, figure["value"]):
                    print(f"recap bench rx: {place}: {name} is {value:.6g} fF in the Liberty and "
                          f"{figure['value']:.6g} fF in {sidecar_path}", file=sys.stderr)
                if name != "capacitance" and not name.startswith(figure["edge"]):
                    raise BenchError(f"{sidecar_path}: {pin} {name} is recorded on a {figure['edge']} edge")
                record = direct_record(results, figure["state"], figure["slew"], figure["load"],
                                       figure["index"], figure["edge"], place)
                rows.append(_row(written, pin, name, figure["edge"], figure["slew"], figure["load"], value,
                                 record["c"], figure["state"]))

            # every direct value of the pin inside its range
            ranges = {edge: written_range(written, pin_group, edge) for edge in EDGES}
            for key, runs in sorted(results.items()):
                state = states[key][0]
                if state["pin"] != pin:
                    continue
                for (slew, load), run in sorted(runs.items()):
                    for record in run["edges"]:
                        low, high = ranges[record["edge"]]
                        direct = record["c"]
                        end, bound = ("min", low) if abs(direct - low) <= abs(direct - high) else ("max", high)
                        error = range_error(direct, low, high)
                        score = error / max(BOUND_FRACTION * abs(direct), BOUND_FLOOR_FF)
                        rows.append(_row(written, pin, f"{record['edge']}_capacitance_range.{end}",
                                         record["edge"], slew, load, bound, direct, state, score))
        rows.extend(compare_timing(written, sidecar, sidecar_path, results, plan.histories))
    return rows


def check_timing_cover(written, sidecar, sidecar_path):
    cell = sidecar["cell"]
    covered = {entry_key(entry): set(entry["tables"]) for entry in sidecar["timing"]}
    for key, timing in timing_groups(written, cell):
        tables = {group.name for group in timing.groups() if group.name.startswith("receiver_capacitance")}
        if tables - covered.get(key, set()):
            raise BenchError(f"{written.path}: {cell} timing group {key} carries "
                             f"{sorted(tables - covered.get(key, set()))}, which {sidecar_path} does not cover")


def compare_timing(written, sidecar, sidecar_path, results, found):
    cell = sidecar["cell"]
    check_timing_cover(written, sidecar, sidecar_path)
    rows = []
    for entry in sidecar["timing"]:
        timing = timing_group(written, cell, entry)
        label = timing_label(entry)
        for name in entry["tables"]:
            table = load_table(written, timing, name, f"{cell} {label}")
            figure = dict(WINDOWS)[name[len("receiver_capacitance")]]
            for (slew, load), (x, y) in load_points(written, entry):
                place = f"{written.path} {cell} {label} {name}"
                value = table.lookup(x, y) * written.farad
                rows.extend(history_rows(written, entry, name, figure, value, slew, load,
                                         found[(entry_key(entry), name)], results, place))
    return rows


def history_rows(written, entry, name, figure, value, slew, load, states, results, place):
    # The table holds the greatest charge over the histories of its when: it is judged two-sided against the
    # greatest and may lie above the others, never below them
    edge = name.rsplit("_", 1)[-1]
    direct = [(direct_record(results, state, slew, load, 0, edge, place)[figure], state) for state in states]
    if not direct:
        raise BenchError(f"{place}: the table has no history to judge it by")
    greatest = max(direct, key=lambda pair: (pair[0], pair[1]["key"]))
    rows = []
    label = f"{timing_label(entry)}: {name}"
    for charge, state in direct:
        score = None if state is greatest[1] else max(0.0, charge - value) / max(
            BOUND_FRACTION * abs(charge), BOUND_FLOOR_FF)
        rows.append(_row(written, entry["related_pin"], label, edge, slew, load, value, charge, state, score))
    return rows


def merged_setup(setup, folder):
    try:
        text = Path(setup.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    merged, count = merged_cell(text, setup.name)
    path = Path(folder) / f"{setup.name}.merged.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {setup.name} with {count} resistors under {MERGE_OHMS:g} ohm merged\n{merged}")
    return replace(setup, netlist=str(path.resolve())), count


def rx_bench(cell, lib_path, sidecar_path, netlist, header, folder, jobs, vdd=None, cache=None):
    paths = [lib_path] if isinstance(lib_path, (str, Path)) else list(lib_path)
    libraries = [load_library(path) for path in paths]
    for written in libraries[1:]:
        if written.conditions != libraries[0].conditions:
            raise BenchError(f"{written.path} and {libraries[0].path} differ in supply or thresholds")
    if vdd is not None and abs(float(vdd) - libraries[0].conditions.vdd) > 1e-9:
        raise BenchError(f"the supply is {vdd} V, {libraries[0].path} was written at "
                         f"{libraries[0].conditions.vdd} V")
    sidecar = read_sidecar(sidecar_path, cell)
    full = cell_setup(libraries[0], cell, netlist, header, osdi_path())
    setup, count = merged_setup(full, folder)
    plan = rx_plan(libraries, sidecar, sidecar_path)
    proof_at = proof_point(full, plan.states)
    step_at = step_points(plan.states, proof_at[0])
    results, proofs = run_sessions(setup, plan.states, folder, jobs, cache, full, proof_at, step_at)
    proof_ratio, proof_text = merge_proof(results, proofs["merge"])
    print(f"merge: {count} resistors under {MERGE_OHMS:g} ohm merged; worst of the proof {proof_text}, "
          f"{proof_ratio:.3g} of its allowance")
    step_ratio, step_text = step_proof(results, proofs["step"], step_at)
    print(f"step: {len(step_at)} points at {REFERENCE_STEP_PS:g} ps against {MAX_STEP_PS:g} ps; worst of the "
          f"proof {step_text}, {step_ratio:.3g} of its allowance")
    check_proof("merge", proof_ratio, proof_text)
    check_proof("step", step_ratio, step_text)
    rows = compare(libraries, sidecar, sidecar_path, results, plan)
    write_csv(Path(folder) / f"rx_{cell}.csv", RX_COLUMNS, rows)
    return worst(rows), rows
