from dataclasses import replace
from pathlib import Path

from recap import trees
from recap.bench import rx
from recap.bench.common import (BOUND_FLOOR_FF, BOUND_FRACTION, EDGES, BenchError, left_out_names, load_library,
                                measure_values, off_grid, osdi_path, run_batch, worst, write_csv)
from recap.bench.histories import named_state
from recap.bench.paths import subcircuits
from recap.bench.stage import StageError, library_cells, library_kit
from recap.kit import KitError
from recap.measure import FEMTO, PICO, capacitances, tail, tail_measures
from recap.spice import RAMP_START, TAIL_VALUES
from recap.trees import TreeError

# The characteriser's own ceiling for the real pin and the tree alike, since the tail's quiet time and
# half-time are read between time points, and at 5 ps they came out up to 1 ps early on a 5 ps branch
STEP_PS = 5.0
LEAD_PS = 10.0
PLAYBACK_GAP_PS = 200.0
TIME_CONSTANTS = 10
HALF_FLOOR_PS = 1.0
FIGURES = ("c1", "c2", "c3", "half")
COLUMNS = ("pin", "edge", "slew", "load", "figure", "tree", "direct", "ratio", "state")
MEASURE_LINE = rx.MEASURE_LINE
MEASURE_START = rx.MEASURE_START


class NothingJudged(BenchError):
    pass


# STATES

def recorded_states(written, setup, keys):
    # The states the trees record, each built by the bench's own exploration of the cell's function
    model = rx.cell_model(written, setup.name)
    found = {key: named_state(model, key) for key in sorted(keys)}
    for state in found.values():
        rx.check_state(setup, state)
    return found


def edge_index(state, edge):
    return 0 if state["first_edge"] == edge else 1


# PLAN

def bench_points(found, cell, pin, edge):
    slews, loads = found.axes_of(cell, pin, edge)
    return [(slew, load) for slew in off_grid(slews) for load in (off_grid(loads) if len(loads) > 1 else loads)]


def covered(found, setup, allowed):
    # Every pin and edge needs its tree. A miss that the fit listed is excused only by name, and a name that
    # excuses nothing fails, so that a stale allowance cannot hide a tree that went missing later.
    wanted = {(pin, edge) for pin in setup.inputs for edge in EDGES}
    excused = []
    for name in allowed:
        pin, _, edge = name.partition("/")
        if (pin, edge) not in wanted:
            raise BenchError(f"--allow-miss {name} names no input pin and edge of {setup.name}")
        if (setup.name, pin, edge) in found.grids:
            raise BenchError(f"--allow-miss {name}: {found.path} holds that tree, so it is no miss")
        if (setup.name, pin, edge) not in found.misses:
            raise BenchError(f"--allow-miss {name}: {found.path} lists no such miss")
        excused.append((pin, edge))
    for pin, edge in sorted(wanted):
        if (pin, edge) not in excused:
            # a miss or an absent tree fails here by name
            found.axes_of(setup.name, pin, edge)
    return [key for key in sorted(wanted) if key not in excused]


def plan_points(written, setup, found, judged):
    # Each off-grid point in the state that the tree records at its nearest grid point
    chosen = []
    for pin, edge in judged:
        for slew, load in bench_points(found, setup.name, pin, edge):
            chosen.append((pin, edge, slew, load, *found.state(setup.name, pin, edge, slew, load)))
    states = recorded_states(written, setup, {key for *_, key, _ in chosen})
    plan, points = {}, []
    for pin, edge, slew, load, key, index in chosen:
        state = states[key]
        if state["pin"] != pin:
            raise BenchError(f"{setup.name} {pin} {edge}: the tree at {slew:g} ps and {load:g} fF records state "
                             f"{key}, which moves {state['pin']}")
        if edge_index(state, edge) != index:
            raise BenchError(f"{setup.name} {pin} {edge}: state {key} has its {edge} edge at index "
                             f"{edge_index(state, edge)}, the tree records {index}")
        known = plan.setdefault(key, (state, {}))
        known[1][rx.point_key(slew, load)] = (slew, load)
        points.append({"pin": pin, "edge": edge, "slew": slew, "load": load, "state": key, "index": index,
                       "elements": found.lookup(setup.name, pin, edge, slew, load)})
    return plan, points


# PLAYBACK

def playback_text(cell, pin, edge, points, conditions, subcircuits):
    # Each point drives its own copy of the tree from an ideal source; the operating point sets a falling
    # edge's tree at the supply, so the run needs no settling
    vdd = conditions.vdd
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    fractions = sorted({step / rx.RAMP_STEPS for step in range(rx.RAMP_STEPS + 1)}
                       | {conditions.crossing_fraction(edge), RAMP_START, 1.0 + RAMP_START})
    lines = [f"* recap tree_pin playback {cell} {pin} {edge}", f'.include "{subcircuits}"', ""]
    measures, stop = [], 0.0
    for number, point in enumerate(points):
        ramp = conditions.ramp(point["slew"])
        tau = point["elements"]["r"] * point["elements"]["cb"] * FEMTO / PICO
        end = LEAD_PS + ramp + max(PLAYBACK_GAP_PS, TIME_CONSTANTS * tau)
        stop = max(stop, end)
        wave = [f"0 {low:.9g}"] + [f"{LEAD_PS + ramp * fraction:.12g}p {low + (high - low) * min(fraction, 1.0):.9g}"
                                   for fraction in fractions]
        lines += [f"VRAMP{number} drive{number} 0 PWL({' '.join(wave)})",
                  f"VSENSE{number} drive{number} pin{number} 0",
                  trees.instance(f"XTREE{number}", f"pin{number}", cell, pin, edge, point["elements"])]
        prefix = f"p{number}"
        cross = LEAD_PS + ramp * conditions.crossing_fraction(edge)
        measures += [f"meas tran {prefix}_qa integ i(VSENSE{number}) from={LEAD_PS:.12g}p to={cross:.12g}p",
                     f"meas tran {prefix}_qb integ i(VSENSE{number}) from={cross:.12g}p "
                     f"to={LEAD_PS + ramp:.12g}p"]
        measures += [line.replace("i(VSENSE)", f"i(VSENSE{number})")
                     for line in tail_measures(prefix, LEAD_PS, ramp, end)]
    first = min(conditions.ramp(point["slew"]) for point in points) / rx.RAMP_STEPS
    lines += ["", ".control", "set num_threads=1", f"tran {min(first, 1.0):.6g}p {stop:.12g}p 0 {STEP_PS:g}p"]
    lines += measures + ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def playback_names(points):
    return [f"p{number}_{name}" for number in range(len(points)) for name in ("qa", "qb", "peak", "last")]


def playback(cell, pin, edge, points, conditions, subcircuits, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"tree_{cell}_{pin}_{edge}"
    deck = folder / f"{name}.sp"
    deck.write_text(playback_text(cell, pin, edge, points, conditions, subcircuits))
    result = run_batch(deck)
    values = measure_values(result.stdout, result.stderr, playback_names(points), deck, MEASURE_START,
                            MEASURE_LINE)
    found = []
    for number, point in enumerate(points):
        prefix = f"p{number}"
        ramp = conditions.ramp(point["slew"])
        charges = {"q": values[f"{prefix}_qa"] + values[f"{prefix}_qb"], "qa": values[f"{prefix}_qa"],
                   "qb": values[f"{prefix}_qb"]}
        figures = capacitances(edge, charges, conditions)
        figures.update(tail(edge, {name: values.get(f"{prefix}_{name}") for name in TAIL_VALUES}, LEAD_PS + ramp,
                            conditions, f"{deck}: point {number}"))
        found.append(figures)
    return found


# COMPARISON

def ratio(figure, tree, direct):
    if figure == "half":
        return abs(tree - direct) / max(BOUND_FRACTION * abs(direct), HALF_FLOOR_PS)
    return abs(tree - direct) / max(BOUND_FRACTION * abs(direct), BOUND_FLOOR_FF)


def compare(points, played, results):
    rows = []
    for point, tree in zip(points, played):
        try:
            record = results[point["state"]][rx.point_key(point["slew"], point["load"])]["edges"][point["index"]]
        except KeyError:
            raise BenchError(f"{point['pin']} {point['edge']}: no direct run of {point['state']} at "
                             f"{point['slew']:g} ps and {point['load']:g} fF") from None
        if record["edge"] != point["edge"]:
            raise BenchError(f"{point['pin']}: edge {point['index']} of {point['state']} is a {record['edge']} "
                             f"edge, not {point['edge']}")
        for figure in FIGURES:
            rows.append({"pin": point["pin"], "edge": point["edge"], "slew": point["slew"], "load": point["load"],
                         "figure": figure, "tree": tree[figure], "direct": record[figure],
                         "ratio": ratio(figure, tree[figure], record[figure]), "state": point["state"]})
    return rows


# BENCH

def tree_pin_bench(cell, lib_path, trees_path, netlist, header, folder, jobs, cache=None, allowed=(), left_out=None):
    written = load_library(lib_path)
    subcircuits = Path(trees_path).parent / f"{cell}.sp"
    if not subcircuits.is_file():
        raise BenchError(f"the trees' subcircuits {subcircuits} are missing")
    try:
        found = trees.read_trees(trees_path)
    except TreeError as error:
        raise BenchError(str(error)) from None
    full = rx.cell_setup(written, cell, netlist, header, osdi_path())
    # The rx bench of the same cell proves the merge on the netlist as given
    merged, _ = rx.merged_setup(full, folder)
    setup = replace(merged, max_step=STEP_PS, tail=True)
    try:
        listed = [f"{pin}/{edge}" for name, pin, edge in left_out_names(left_out) if name == cell]
        judged = covered(found, setup, list(allowed) + listed)
        plan, points = plan_points(written, setup, found, judged)
    except TreeError as error:
        raise BenchError(str(error)) from None
    if not points:
        raise NothingJudged(f"every pin and edge of {cell} is excused, so nothing is judged")
    results, _ = rx.run_sessions(setup, plan, folder, jobs, cache)
    played = []
    for pin, edge in judged:
        group = [point for point in points if point["pin"] == pin and point["edge"] == edge]
        played += playback(cell, pin, edge, group, written.conditions, subcircuits.resolve(),
                           Path(folder) / "playback")
    ordered = [point for pin, edge in judged for point in points if point["pin"] == pin and point["edge"] == edge]
    rows = compare(ordered, played, results)
    write_csv(Path(folder) / f"tree_pin_{cell}.csv", COLUMNS, rows)
    return worst(rows), rows


def tree_pin_library(lib_path, trees_path, header, folder, jobs, cache=None, allowed=(), left_out=None):
    # Every cell of the library on the kit's netlist, which signoff gives a bench of no one cell as empty. A cell
    # whose trees are all excused by name is passed over, and a library with no tree judged fails.
    written = load_library(lib_path)
    try:
        kit = library_kit(written)
    except StageError as error:
        raise BenchError(str(error)) from None
    cells = library_cells(written)
    names = {}
    for name in allowed:
        cell, _, rest = name.partition("/")
        try:
            cell = kit.cell(cell)
        except KitError as error:
            raise BenchError(f"--allow-miss {name}: {error}") from None
        if cell not in cells:
            raise BenchError(f"--allow-miss {name} names no cell of {written.path}")
        names.setdefault(cell, []).append(rest)
    rows, passed = [], []
    for cell in cells:
        # the cell from the kit's netlist, made ready for BSIM-CMG through OSDI as the paths bench makes it
        text, _ = subcircuits(kit.netlist, [cell])
        netlist = Path(folder) / cell / f"{cell}.sp"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f"* {cell} from {kit.netlist}\n{text}")
        try:
            _, found = tree_pin_bench(cell, lib_path, trees_path, netlist, header, Path(folder) / cell, jobs,
                                      cache, names.get(cell, ()), left_out)
        except NothingJudged:
            passed.append(cell)
            continue
        rows += [{**row, "cell": cell} for row in found]
    if not rows:
        raise BenchError(f"no written tree of any cell of {written.path} is judged")
    write_csv(Path(folder) / "tree_pin.csv", ("cell",) + COLUMNS, rows)
    return worst(rows), rows, passed
