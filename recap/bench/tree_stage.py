from dataclasses import replace
from functools import partial
from pathlib import Path

from recap.bench.common import BenchError, left_out_names, load_library, off_grid, write_csv
from recap.bench.histories import named_state
from recap.bench.rx import cell_model
from recap.bench.stage import (EDGES, RECEIVER_LOAD_FF, ROUND_AGREEMENT_PS, ROUND_LIMIT, Load, Net, Point,
                               StageError, check_side, iterate, library_kit, prepare, read_sidecar, receiver_side,
                               run_all, session_for, short, stage_cases)
from recap.kit import KitError
from recap.liberty import unquote
from recap.trees import TreeError, read_trees

# No fit saw a net, so any net serves; this one has three times the stage study's wire and tap resistance and
# 0.6 of its wire capacitance, so that the far end sees another waveform and the pins carry a larger share of
# the load than in the study, which makes a wrong tree move the receiver's delay and slew the more.
NET = Net(wire_ohms=150.0, wire_ff=0.3, tap_ohms=3.0)
MODELS = ("pins", "tree", "two_piece", "capacitance")
FIGURES = {"delay": "worst_delay_err_pct", "slew": "worst_slew_err_pct"}
COLUMNS = ("case", "driver", "receiver", "pin", "receivers", "edge", "input_slew_ps", "model", "delay_ps", "slew_ps",
           "delay_error_ps", "slew_error_ps", "delay_error_pct", "slew_error_pct", "lookup_slew_ps",
           "lookup_load_ff", "rounds", "state", "index", "c0a_ff", "c0b_ff", "r_ohm", "cb_ff", "c1_ff", "c2_ff")


# INPUTS

def driver_slews(side):
    # Off the receiver's own slew axis by the rx bench's rule, so that no driver input lies on a grid slew
    try:
        return [slew * side.second for slew in off_grid(side.c1.index_1)]
    except BenchError as error:
        raise StageError(f"{side.tables}: {error}") from None


def allowed_misses(names, kit):
    found = {}
    for name in names:
        parts = name.split("/")
        if len(parts) != 3 or parts[2] not in EDGES:
            raise StageError(f"--allow-miss {name!r} is not CELL/PIN/EDGE with a rise or fall edge")
        try:
            found[(kit.cell(parts[0]), parts[1], parts[2])] = name
        except KitError as error:
            raise StageError(f"--allow-miss {name}: {error}") from None
    return found


def tree_cover(trees, cases, allowed):
    # Every case and edge needs its tree. A miss of the fit fails here too, unless --allow-miss names it, and
    # an allowance that excuses nothing fails, so that a stale one cannot hide a tree that went missing later.
    wanted = {(case.receiver, case.pin, edge) for case in cases for edge in EDGES}
    for key, name in allowed.items():
        if key not in wanted:
            raise StageError(f"--allow-miss {name} names no receiver pin and edge of the bench")
        if key in trees.grids:
            raise StageError(f"--allow-miss {name}: {trees.path} holds that tree, so it is no miss")
        if key not in trees.misses:
            raise StageError(f"--allow-miss {name}: {trees.path} lists no such miss")
    excused = []
    for key in sorted(wanted):
        if key in trees.grids:
            continue
        cell, pin, edge = key
        if key not in trees.misses:
            raise StageError(f"{short(cell)} {pin} {edge}: {trees.path} holds no tree of it and lists no miss")
        reason = trees.misses[key].get("reason", "no reason given")
        if key not in allowed:
            raise StageError(f"{short(cell)} {pin} {edge}: the fit left the tree out as a miss ({reason}); a missing "
                             f"tree fails the bench unless --allow-miss {short(cell)}/{pin}/{edge} names it")
        excused.append((key, reason))
    return excused


def tree_case(case, written, trees):
    # The inverter drives the clock pin of a cell, or where no tree of that pin is written, the first input of
    # the cell whose tree is, so that every written tree of a cell can stand in a stage; a cell with none keeps
    # its clock pin, whose trees the left-out list or --allow-miss must then name
    if case.count > 1 or any((case.receiver, case.pin, edge) in trees.grids for edge in EDGES):
        return case
    group = written.library.group("cell", case.receiver)
    inputs = [unquote(pin.args[0]) for pin in group.groups("pin") if unquote(pin.attribute("direction") or "") == "input"]
    found = next((pin for pin in inputs if any((case.receiver, pin, edge) in trees.grids for edge in EDGES)), None)
    return replace(case, pin=found) if found else case


def cell_states(written, trees, cell, pin):
    # The states that the pin's trees record, each built by the bench's own exploration of the cell's function
    keys = {tree["state"] for edge in EDGES for tree in trees.grids.get((cell, pin, edge), {}).values()}
    try:
        model = cell_model(written, cell)
        return {key: named_state(model, key) for key in sorted(keys)}
    except BenchError as error:
        raise StageError(str(error)) from None


def tree_points(trees, case, edge):
    slews, loads = trees.axes[(case.receiver, case.pin, edge)]
    return [(slew, load) for slew in slews for load in loads]


def tree_side(side, states, trees, case, slew, place, load=RECEIVER_LOAD_FF):
    try:
        key, index = trees.state(case.receiver, case.pin, side.edge, slew, load)
    except TreeError as error:
        raise StageError(f"{place}: {error}") from None
    if key not in states:
        raise StageError(f"{place}: the tree records the state {key}, which is no state of {case.receiver} "
                         f"{case.pin}")
    return replace(side, state=states[key], index=index, tables="tree state")


# FIGURES

def rows_of(point, pins, found, lumped):
    case, side = point.case, point.side
    for figure in ("delay", "slew"):
        anchor, again = lumped[figure], found["capacitance"][figure]
        if abs(anchor - again) > ROUND_AGREEMENT_PS:
            raise StageError(f"{point.label}: the capacitance load gives a {figure} of {anchor:.4f} ps alone and "
                             f"{again:.4f} ps beside the pins, more than {ROUND_AGREEMENT_PS} ps apart")
    reference = found["pins"]
    rows = []
    for model in MODELS:
        result = found[model]
        values = result.get("values")
        tree = values if model == "tree" else {}
        pieces = values if model == "two_piece" else ("", "")
        looked = result.get("lookup_slew")
        rows.append({
            "case": case.name, "driver": case.driver_cell, "receiver": case.receiver, "pin": case.pin,
            "receivers": case.count, "edge": side.edge, "input_slew_ps": point.slew, "model": model,
            "delay_ps": result["delay"], "slew_ps": result["slew"],
            "delay_error_ps": result["delay"] - reference["delay"], "slew_error_ps": result["slew"] - reference["slew"],
            "delay_error_pct": 100.0 * (result["delay"] - reference["delay"]) / reference["delay"],
            "slew_error_pct": 100.0 * (result["slew"] - reference["slew"]) / reference["slew"],
            "lookup_slew_ps": looked if looked is not None else "",
            "lookup_load_ff": RECEIVER_LOAD_FF if looked is not None else "", "rounds": result.get("rounds", ""),
            "state": pins.state["key"] if model == "pins" else "", "index": pins.index if model == "pins" else "",
            "c0a_ff": tree.get("c0a", ""), "c0b_ff": tree.get("c0b", ""), "r_ohm": tree.get("r", ""),
            "cb_ff": tree.get("cb", ""), "c1_ff": pieces[0], "c2_ff": pieces[1]})
    return rows


def worst(rows, figure, model="tree"):
    # The greatest error in size, the first of equal ones in the rows' order
    chosen = [row for row in rows if row["model"] == model]
    if not chosen:
        raise StageError(f"no {model} row to judge")
    column = f"{figure}_error_pct"
    return max(chosen, key=lambda row: abs(row[column]))


def figures(rows):
    return {name: worst(rows, figure) for figure, name in FIGURES.items()}


# BENCH

def transient_count(points, rounds=ROUND_LIMIT):
    # Each point runs the lumped capacitance once, the tree and the two-piece load in rounds, and the pins once
    if isinstance(rounds, dict):
        if len(rounds) != points:
            raise StageError(f"the rounds name {len(rounds)} points, the bench {points}")
        return 2 * points + sum(rounds.values())
    return points * (2 + rounds)


def tree_stage(library, sidecars, trees_path, header, folder, jobs, allowed=(), only=None, left_out=None):
    try:
        written = load_library(library)
    except BenchError as error:
        raise StageError(str(error)) from None
    try:
        trees = read_trees(trees_path)
    except TreeError as error:
        raise StageError(str(error)) from None
    kit = library_kit(written)
    cases = [tree_case(case, written, trees) for case in stage_cases(written, kit)]
    if only is not None:
        cases = [case for case in cases if case.name in only]
        if len(cases) != len(set(only)):
            raise StageError(f"the bench has no case of some of {sorted(only)}")
    excusing = allowed_misses(allowed, kit)
    try:
        listed = left_out_names(left_out)
    except BenchError as error:
        raise StageError(str(error)) from None
    # the list names every left-out tree of the library, and only those of the bench's cases count here
    wanted = {(case.receiver, case.pin, edge) for case in cases for edge in EDGES}
    excusing.update({key: "/".join(key) for key in listed if key in wanted})
    excused = tree_cover(trees, cases, excusing)
    folder = Path(folder)
    setup = prepare(written, kit, cases, folder, models=header)

    # sides, driver slews and the state of every tree, before any run
    excluded = {key for key, _ in excused}
    points, states = [], {}
    for number, case in enumerate(cases):
        sidecar = read_sidecar(Path(sidecars) / f"{case.receiver}.json", case.receiver)
        states[number] = cell_states(written, trees, case.receiver, case.pin)
        for edge in EDGES:
            if (case.receiver, case.pin, edge) in excluded:
                continue
            place = f"{case.name} {edge}"
            side = receiver_side(written, sidecar, case.receiver, case.pin, edge, place)
            check_side(setup.receivers[case.receiver], side, place)
            for slew, load in tree_points(trees, case, edge):
                check_side(setup.receivers[case.receiver],
                           tree_side(side, states[number], trees, case, slew, f"{place} tree at {slew:g} ps", load),
                           f"{place} tree at {slew:g} ps")
            models = ((Load("tree", "tree"), partial(trees.lookup, case.receiver, case.pin, edge,
                                                     load=RECEIVER_LOAD_FF)),
                      (Load("two_piece", "two_piece"), partial(side.two_piece, load=RECEIVER_LOAD_FF)))
            for slew in driver_slews(side):
                points.append((number, Point(f"tree{number}_{edge}_{slew:.4g}", case, side, slew, 0.0, models)))
    if not points:
        raise StageError("every case of the bench is excused, so nothing is judged")
    planned = transient_count(len(points))
    print(f"tree_stage: {len(points)} points, at most {planned} transients")

    # the lumped capacitance, whose receiver slew is the first lookup of the others
    lumped = [session_for(setup, point.case, point.side, [Load("capacitance", "plain")], point.slew,
                          {"capacitance": (point.side.capacitance,) * 2}, f"{point.name}_lumped", NET)
              for _, point in points]
    alone, seconds = run_all(lumped, folder, jobs)
    points = [(number, replace(point, start=alone[f"{point.name}_lumped"]["loads"]["capacitance"]["slew"]))
              for number, point in points]

    rounds = iterate(setup, NET, [point for _, point in points], folder, jobs)

    # the pins in the state that the tree records where its rounds ended
    sessions, sides = [], {}
    for number, point in points:
        found = rounds.found[point.name]
        sides[point.name] = tree_side(point.side, states[number], trees, point.case, found["tree"]["lookup_slew"],
                                      point.label)
        check_side(setup.receivers[point.case.receiver], sides[point.name], point.label)
        sessions.append(session_for(setup, point.case, sides[point.name],
                                    [Load("pins", "pins"), Load("capacitance", "plain")], point.slew,
                                    {"capacitance": (point.side.capacitance,) * 2}, f"{point.name}_pins", NET))
    pinned, used = run_all(sessions, folder, jobs)

    count = len(lumped) + rounds.count + len(sessions)
    ran = transient_count(len(points), rounds.rounds)
    if count != ran or count > planned:
        raise StageError(f"the bench ran {count} transients, its rounds count {ran} and its plan at most {planned}")
    rows = []
    for _, point in points:
        found = {**rounds.found[point.name], **pinned[f"{point.name}_pins"]["loads"]}
        rows += rows_of(point, sides[point.name], found, alone[f"{point.name}_lumped"]["loads"]["capacitance"])
    write_csv(folder / "tree_stage.csv", COLUMNS, rows)
    return {"figures": figures(rows), "rows": rows, "excused": excused, "points": len(points), "transients": count,
            "seconds": seconds + rounds.seconds + used}
