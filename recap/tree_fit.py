import csv
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy
from scipy.optimize import least_squares, nnls

from recap import trees

GENERATOR = "recap lib"
FITTED_FOLDER = "fitted"
EDGES = ("rise", "fall")
DIGITS = 5
# ohm times fF in ps
OHM_FF_PS = 1e-3
SERIES_LIMIT = 1e-2
BISECTIONS = 200
WIDENINGS = 200
STUDY_BRANCHES = (1, 2)
# Time constants from 0.01 ps to 10 ns, in decades; a slower branch only leaks over any tail window
STUDY_LOG_TAU = (-2.0, 4.0)
STUDY_GRID = {1: numpy.logspace(*STUDY_LOG_TAU, 121), 2: numpy.logspace(*STUDY_LOG_TAU, 49)}
POLISH_EVALUATIONS = 400
WINDOWS = ("q1", "q2", "q3")
LABELS = {"c0a": "C0a", "c0b": "C0b", "cb": "Cb"}


class TreeFitError(Exception):
    pass


# CLOSED FORMS

def _ramp_integral(t, tau):
    # t - tau*(1 - exp(-t/tau)), by its series where the two terms cancel
    t = numpy.asarray(t, dtype=float)
    tau = numpy.asarray(tau, dtype=float)
    x = t / tau
    small = numpy.minimum(x, SERIES_LIMIT)
    series = small * small * (1 / 2 - small * (1 / 6 - small * (1 / 24 - small * (1 / 120 - small / 720))))
    return tau * numpy.where(x < SERIES_LIMIT, series, x + numpy.expm1(-numpy.maximum(x, SERIES_LIMIT)))


def _unit_branch(ramp, fraction, vdd, window, tau):
    # Charge of a branch of 1 fF and time constant tau in the three windows
    first = vdd / ramp * _ramp_integral(fraction * ramp, tau)
    end = vdd / ramp * _ramp_integral(ramp, tau)
    tail = (vdd - end) * -numpy.expm1(-numpy.asarray(window) / tau)
    return first, end - first, tail


def _settling(x):
    # 1 - exp(-x) - x*exp(-x), the slope of the ramp integral with tau taken negative
    x = numpy.asarray(x, dtype=float)
    small = numpy.minimum(x, SERIES_LIMIT)
    series = small * small * (1 / 2 - small * (1 / 3 - small * (1 / 8 - small / 30)))
    large = numpy.maximum(x, SERIES_LIMIT)
    return numpy.where(x < SERIES_LIMIT, series, -numpy.expm1(-large) - large * numpy.exp(-large))


def _unit_branch_slope(ramp, fraction, vdd, window, tau):
    # The three charges of _unit_branch differentiated by tau
    window = numpy.asarray(window, dtype=float)
    end = vdd / ramp * _ramp_integral(ramp, tau)
    first_slope = -vdd / ramp * _settling(fraction * ramp / tau)
    end_slope = -vdd / ramp * _settling(ramp / tau)
    decay = numpy.exp(-window / tau)
    tail_slope = -end_slope * -numpy.expm1(-window / tau) - (vdd - end) * decay * window / tau ** 2
    return first_slope, end_slope - first_slope, tail_slope


def _pin_charges(fraction, vdd):
    return fraction * vdd, (1 - fraction) * vdd


def tree_charges(ramp, fraction, vdd, window, c0a, c0b, r, cb):
    # Q1, Q2 and Q3 in fC of the switched tree under an ideal ramp; ramp and window in ps
    before, after = _pin_charges(fraction, vdd)
    tau = r * cb * OHM_FF_PS
    if tau == 0:
        return c0a * before + cb * before, c0b * after + cb * after, 0.0
    first, second, tail = _unit_branch(ramp, fraction, vdd, window, tau)
    return float(c0a * before + cb * first), float(c0b * after + cb * second), float(cb * tail)


def tree_half_time(window, r, cb):
    tau = r * cb * OHM_FF_PS
    if tau == 0:
        return 0.0
    return _half_time(tau, window)


def _half_time(tau, window):
    return tau * (math.log(2.0) - math.log1p(math.exp(-window / tau)))


def linear_tree_charges(ramp, fraction, vdd, window, c0, branches):
    # The reference's tree: C0 at the pin and fixed R-Cb branches, branches as (r, cb) pairs in ohm and fF
    before, after = _pin_charges(fraction, vdd)
    charges = [c0 * before, c0 * after, 0.0]
    for r, cb in branches:
        for number, charge in enumerate(tree_charges(ramp, fraction, vdd, window, 0.0, 0.0, r, cb)):
            charges[number] += charge
    return tuple(charges)


# FIT OF ONE BRANCH

def fit_time_constant(halves, windows):
    # The tau whose half-time averaged over the slews equals the measured average; None where none does,
    # since the model's half-time rises with tau towards half the window
    target = sum(halves) / len(halves)
    limit = sum(windows) / len(windows) / 2

    def mean(tau):
        return sum(_half_time(tau, window) for window in windows) / len(windows)

    if not 0 < target < limit:
        return None
    low = target / math.log(2.0)
    high = 2 * low
    for _ in range(WIDENINGS):
        if mean(high) >= target:
            break
        low, high = high, 2 * high
    else:
        return None
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if not low < middle < high:
            break
        if mean(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def branch_elements(ramp, fraction, vdd, window, charges, tau):
    # Cb from the tail, then C0a and C0b from the two ramp windows; R is undefined without a positive Cb
    q1, q2, q3 = charges
    first, second, tail = (float(value) for value in _unit_branch(ramp, fraction, vdd, window, tau))
    before, after = _pin_charges(fraction, vdd)
    cb = q3 / tail
    return {"c0a": (q1 - cb * first) / before, "c0b": (q2 - cb * second) / after,
            "r": tau / cb / OHM_FF_PS if cb > 0 else None, "cb": cb}


# SUMMARY RECORDS

def _field(mapping, name, place):
    if not isinstance(mapping, dict) or name not in mapping:
        raise TreeFitError(f"{place} has no {name}")
    return mapping[name]


def _list(value, place):
    if not isinstance(value, list):
        raise TreeFitError(f"{place} is {value!r}, not a list")
    return value


def _number(value, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TreeFitError(f"{place} is {value!r}, not a number")
    return float(value)


@dataclass(frozen=True)
class Point:
    state: str
    index: int
    slew: float
    load: float
    ramp: float
    fraction: float
    vdd: float
    window: float
    half: float
    c3: float
    charges: tuple

    @property
    def total(self):
        return sum(self.charges)


class Summary:
    def __init__(self, summary, conditions):
        self.conditions = conditions
        self.cell = _field(summary, "cell", "the summary")
        place = f"the summary of {self.cell}"
        self.pins = _field(summary, "pins", place)
        if not isinstance(self.pins, dict):
            raise TreeFitError(f"{place}: pins is {self.pins!r}, not a table of pins")
        self.slowest = _list(_field(summary, "slowest", place), f"{place} slowest")
        self.runs = {}
        for number, run in enumerate(_list(_field(summary, "runs", place), f"{place} runs")):
            where = f"{self.cell} run {number}"
            key = (_field(run, "state", where), _number(_field(run, "slew", where), f"{where} slew"),
                   _number(_field(run, "load", where), f"{where} load"))
            self.runs[key] = run

    def pin(self, pin):
        return _field(self.pins, pin, f"the summary of {self.cell}")

    def edge_record(self, pin, state, index, slew, load):
        run = self.runs.get((state, slew, load))
        if run is None:
            raise TreeFitError(f"{self.cell} {pin}: state {state} has no run at {slew:g} ps and {load:g} fF")
        where = f"{self.cell} {pin} state {state} at {slew:g} ps and {load:g} fF"
        records = _list(_field(run, "edges", where), f"{where} edges")
        if index not in (0, 1) or index >= len(records):
            raise TreeFitError(f"{where}: no edge {index!r}")
        where = f"{where} edge {index}"
        return records[index], where

    def record(self, pin, state, index, slew, load, edge):
        record, where = self.edge_record(pin, state, index, slew, load)
        if _field(record, "edge", where) != edge:
            raise TreeFitError(f"{where} is a {record['edge']!r} edge, not {edge}")
        return record, where

    def point(self, pin, state, index, slew, load, edge):
        record, where = self.record(pin, state, index, slew, load, edge)
        c1, c2, c3, half, quiet = (_number(_field(record, name, where), f"{where} {name}")
                                   for name in ("c1", "c2", "c3", "half", "quiet"))
        if quiet <= 0:
            raise TreeFitError(f"{where}: the tail window is {quiet:g} ps")
        if c3 > 0 and not 0 < half < quiet:
            raise TreeFitError(f"{where}: the half-time {half:g} ps lies outside the tail window of {quiet:g} ps")
        conditions = self.conditions
        fraction, vdd = conditions.crossing_fraction(edge), conditions.vdd
        return Point(state=state, index=index, slew=slew, load=load, ramp=conditions.ramp(slew),
                     fraction=fraction, vdd=vdd, window=quiet, half=half, c3=c3,
                     charges=(c1 * fraction * vdd, c2 * (1 - fraction) * vdd, c3 * vdd))

    def candidates(self, pin, edge):
        # The switching states of the edge in every timing group of the pin, or the greatest held state at the
        # nominal load where the pin has none
        pin_data = self.pin(pin)
        where = f"{self.cell} {pin}"
        slews = [_number(s, f"{where} slew") for s in _list(_field(pin_data, "slews", where), f"{where} slews")]
        loads = [_number(l, f"{where} load") for l in _list(_field(pin_data, "loads", where), f"{where} loads")]
        if not slews or not loads:
            raise TreeFitError(f"{where}: the grid has no slew or no load")
        full = set(_list(_field(pin_data, "full", where), f"{where} full"))
        found = set()
        for number, entry in enumerate(self.slowest):
            if _field(entry, "pin", f"{self.cell} slowest entry {number}") != pin:
                continue
            for state in _list(_field(entry, "states", f"{where} slowest entry {number}"), f"{where} states"):
                key = _field(state, "state", f"{where} slowest entry {number}")
                index = _field(state, "index", f"{where} slowest entry {number} state {key}")
                if key not in full:
                    continue
                record, place = self.edge_record(pin, key, index, slews[0], loads[0])
                if _field(record, "edge", place) == edge:
                    found.add((key, index))
        if found:
            return sorted(found), slews, loads
        held = _field(_field(_field(pin_data, "held", where), edge, f"{where} held"), "greatest",
                      f"{where} held {edge}")
        nominal = _list(_field(pin_data, "nominal", where), f"{where} nominal")
        if len(nominal) != 2:
            raise TreeFitError(f"{where}: the nominal point is {nominal!r}")
        state = (_field(held, "state", f"{where} held {edge}"), _field(held, "index", f"{where} held {edge}"))
        return [state], slews, [_number(nominal[1], f"{where} nominal load")]


# FIT OF A PIN AND EDGE

@dataclass(frozen=True)
class Fitted:
    point: Point
    tau: float
    elements: dict
    reason: str


def _fit_load(points):
    # One tau for all slews of a load; a point with no tail charge has no half-time and stays out of the mean
    usable = [p for p in points if p.c3 > 0]
    tau = fit_time_constant([p.half for p in usable], [p.window for p in usable]) if usable else None
    fitted = []
    for p in points:
        elements, reason = None, None
        if tau is None:
            if p.c3 > 0:
                mean_half = sum(q.half for q in usable) / len(usable)
                mean_window = sum(q.window for q in usable) / len(usable)
                reason = (f"no time constant gives the mean half-time {mean_half:.5g} ps of the tail windows "
                          f"of {mean_window:.5g} ps")
            else:
                reason = f"tail charge c3 {p.c3:.5g} fF, so R is undefined"
        else:
            elements = branch_elements(p.ramp, p.fraction, p.vdd, p.window, p.charges, tau)
            if p.c3 <= 0:
                reason = f"tail charge c3 {p.c3:.5g} fF, so R is undefined"
            else:
                negative = [(name, elements[name]) for name in ("c0a", "c0b", "cb") if elements[name] < 0]
                if negative:
                    name, value = negative[0]
                    reason = f"{LABELS[name]} {value:.5g} fF"
        fitted.append(Fitted(point=p, tau=tau, elements=elements, reason=reason))
    return fitted


def kept_fits(summary, pin, edge):
    # At each grid point the candidate with the greatest Q1 + Q2 + Q3, ties to the greater state key
    states, slews, loads = summary.candidates(pin, edge)
    kept = {}
    for state, index in states:
        for load in loads:
            points = [summary.point(pin, state, index, slew, load, edge) for slew in slews]
            for fitted in _fit_load(points):
                p = fitted.point
                rank = (p.total, p.state, p.index)
                best = kept.get((p.slew, p.load))
                if best is None or rank > (best.point.total, best.point.state, best.point.index):
                    kept[(p.slew, p.load)] = fitted
    return [kept[(slew, load)] for slew in slews for load in loads]


def fit_pin(summary, pin, edge):
    kept = kept_fits(summary, pin, edge)
    rows = []
    for fitted in kept:
        p = fitted.point
        rows.append({"cell": summary.cell, "pin": pin, "state": p.state, "index": p.index, "edge": edge,
                     "slew": p.slew, "load": p.load, **{name: (fitted.elements or {}).get(name)
                                                         for name in trees.ELEMENTS}})
    misses = [(fitted, row) for fitted, row in zip(kept, rows) if fitted.reason]
    if not misses:
        return rows, None
    fitted, row = misses[0]
    p = fitted.point
    miss = {**row, "tau": fitted.tau, "reason": f"{fitted.reason} at {p.slew:g} ps and {p.load:g} fF",
            "points": len(misses)}
    return [], miss


def fit_cell(summary, conditions):
    summary = Summary(summary, conditions)
    rows, misses = [], []
    for pin in summary.pins:
        for edge in EDGES:
            found, miss = fit_pin(summary, pin, edge)
            rows.extend(found)
            if miss:
                misses.append(miss)
    return rows, misses


def _cells(summaries):
    if not isinstance(summaries, dict) or not summaries:
        raise TreeFitError("no cell summaries to fit")
    for cell, summary in summaries.items():
        named = _field(summary, "cell", f"the summary given for {cell}")
        if named != cell:
            raise TreeFitError(f"the summary given for {cell} is of {named}")
    return sorted(summaries)


def fit_library(summaries, conditions, library_name, left_out=()):
    # A tree that a bench found beyond its bound is left out as a miss with that bench's measured error
    rows, misses = [], []
    for cell in _cells(summaries):
        found, missed = fit_cell(summaries[cell], conditions)
        rows.extend(found)
        misses.extend(missed)
    judged = {(entry["cell"], entry["pin"], entry["edge"]): entry for entry in left_out}
    for key, entry in judged.items():
        kept = [row for row in rows if (row["cell"], row["pin"], row["edge"]) == key]
        if not kept:
            if not any((miss["cell"], miss["pin"], miss["edge"]) == key for miss in misses):
                raise TreeFitError(f"the left-out list names {' '.join(key)}, which the fit does not know")
            continue
        rows = [row for row in rows if (row["cell"], row["pin"], row["edge"]) != key]
        misses.append({"cell": key[0], "pin": key[1], "edge": key[2], "reason": left_out_reason(entry),
                       "points": len(kept)})
    misses.sort(key=lambda miss: (miss["cell"], miss["pin"], miss["edge"]))
    return {"library": library_name, "generator": GENERATOR, "units": dict(trees.UNITS),
            "conditions": asdict(conditions), "trees": rows, "misses": misses}


# FILES

def _write_atomic(path, text):
    path = Path(path)
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def _json_text(data):
    return json.dumps(data, indent=1, allow_nan=False) + "\n"


def deck_text(cell, rows, conditions, json_name):
    # A comment as the first line serves both as the title of a deck and as a line of an included file
    lines = [f"* Generated by {GENERATOR}: playback subcircuits of the RC-branch trees in {json_name}, "
             "elements set by parameters"]
    seen = []
    for row in rows:
        if row["cell"] == cell and (row["pin"], row["edge"]) not in seen:
            seen.append((row["pin"], row["edge"]))
    for pin, edge in seen:
        lines.append("")
        lines.append(trees.subcircuit(cell, pin, edge, conditions).rstrip("\n"))
    return "\n".join(lines) + "\n"


def write_trees(summaries, conditions, folder, library_name, left_out=()):
    # Every cell is fitted before any file is written, so a bad summary leaves the folder as it was
    data = fit_library(summaries, conditions, library_name, left_out)
    # every tree as fitted, before the benches' list leaves any out, for the report's stage study
    fitted = fit_library(summaries, conditions, library_name) if left_out else data
    folder = Path(folder)
    (folder / FITTED_FOLDER).mkdir(parents=True, exist_ok=True)
    json_name = f"{library_name}_trees.json"
    decks = {cell: deck_text(cell, data["trees"], conditions, json_name) for cell in _cells(summaries)}
    text = _json_text(data)
    for cell, deck in decks.items():
        _write_atomic(folder / f"{cell}.sp", deck)
    _write_atomic(folder / FITTED_FOLDER / json_name, _json_text(fitted))
    _write_atomic(folder / json_name, text)
    return data


# LEFT OUT AFTER THE BENCHES

TREE_PIN_BOUND = 1.0
STAGE_BOUNDS = {"delay": 1.0, "slew": 3.0}
LEFT_OUT_GENERATOR = "recap trees --leave-out"


def left_out_reason(entry):
    return (f"left out after {entry['bench']}: {entry['figure']} {entry['value']:.3g} against {entry['bound']:g} "
            f"at {entry['point']}")


def _csv(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TreeFitError(f"cannot read {path}: {error}") from None
    if not rows:
        raise TreeFitError(f"{path} holds no row")
    return rows


def bench_misses(tree_pin_csvs, tree_stage_csv):
    # The worst figure of each judged pin and edge beyond its bound, from the benches' own rows
    worst = {}

    def note(key, bench, figure, value, bound, point):
        if value > bound and (key not in worst or value / bound > worst[key]["value"] / worst[key]["bound"]):
            worst[key] = {"cell": key[0], "pin": key[1], "edge": key[2], "bench": bench, "figure": figure,
                          "value": value, "bound": bound, "point": point}

    judged = set()
    for path in tree_pin_csvs:
        cell = Path(path).stem.removeprefix("tree_pin_")
        for row in _csv(path):
            try:
                key = (cell, row["pin"], row["edge"])
                ratio = float(row["ratio"])
                point = f"{float(row['slew']):g} ps and {float(row['load']):g} fF"
            except (KeyError, ValueError) as error:
                raise TreeFitError(f"{path}: unparsed row {row!r} ({error!r})") from None
            judged.add(key)
            note(key, "tree_pin", f"worst ratio of {row['figure']}", ratio, TREE_PIN_BOUND, point)
    for row in _csv(tree_stage_csv) if tree_stage_csv else []:
        if row.get("model") != "tree":
            continue
        try:
            key = (row["receiver"], row["pin"], row["edge"])
            point = f"{row['case']} at {float(row['input_slew_ps']):g} ps"
            for figure, bound in STAGE_BOUNDS.items():
                note(key, "tree_stage", f"{figure} error in %", abs(float(row[f"{figure}_error_pct"])), bound, point)
        except (KeyError, ValueError) as error:
            raise TreeFitError(f"{tree_stage_csv}: unparsed row {row!r} ({error!r})") from None
        judged.add(key)
    return [worst[key] for key in sorted(worst)], judged


def write_left_out(earlier, found, judged, path):
    # Entries of trees that no bench judged this time stay; a judged tree stays only where it missed again
    kept = [entry for entry in earlier if (entry["cell"], entry["pin"], entry["edge"]) not in judged]
    entries = sorted(kept + found, key=lambda entry: (entry["cell"], entry["pin"], entry["edge"]))
    data = {"generator": f"written by {LEFT_OUT_GENERATOR} from the tree_pin and tree_stage rows of a signoff run",
            "left_out": entries}
    _write_atomic(path, json.dumps(data, indent=1) + "\n")
    return entries


def read_left_out(path):
    path = Path(path)
    if not path.exists():
        return []
    try:
        data = json.loads(path.read_text())
        entries = data["left_out"]
        for entry in entries:
            for name in ("cell", "pin", "edge", "bench", "figure", "value", "bound", "point"):
                _field(entry, name, f"{path} entry")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TreeFitError(f"cannot read the left-out trees {path}: {error!r}") from None
    return entries


# COMMITTED COPY

def rounded(value):
    if isinstance(value, bool) or value is None or isinstance(value, (int, str)):
        return value
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    raise TreeFitError(f"{value!r} has no place in a tree file")


def _load(source):
    if isinstance(source, dict):
        return source
    try:
        return json.loads(Path(source).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise TreeFitError(f"cannot read the trees {source}: {error}") from None
    except json.JSONDecodeError as error:
        raise TreeFitError(f"{source} is not JSON: {error}") from None


def write_committed(fresh, path):
    _write_atomic(path, _json_text(rounded(_load(fresh))))


def _keyed(rows, fields, place):
    keyed = {}
    for number, row in enumerate(_list(rows, place)):
        key = tuple(_field(row, name, f"{place} {number}") for name in fields)
        if key in keyed:
            raise TreeFitError(f"{place} holds {' '.join(str(part) for part in key)} twice")
        keyed[key] = row
    return keyed


TREE_KEY = ("cell", "pin", "edge", "slew", "load")
MISS_KEY = ("cell", "pin", "edge")


def first_difference(fresh, committed):
    # The fresh build rounded as the committed copy is written must equal it exactly
    fresh, committed = rounded(_load(fresh)), _load(committed)
    for name in ("library", "generator", "units", "conditions"):
        if fresh.get(name) != committed.get(name):
            return f"{name}: fresh {fresh.get(name)!r}, committed {committed.get(name)!r}"
    for part, fields in (("trees", TREE_KEY), ("misses", MISS_KEY)):
        new = _keyed(fresh.get(part), fields, f"the fresh {part}")
        old = _keyed(committed.get(part), fields, f"the committed {part}")
        for key, row in new.items():
            place = _place(part, key)
            if key not in old:
                return f"{place}: in the fresh build only"
            for name in sorted(set(row) | set(old[key])):
                if row.get(name) != old[key].get(name):
                    return f"{place}: {name} fresh {row.get(name)!r}, committed {old[key].get(name)!r}"
        for key in old:
            if key not in new:
                return f"{_place(part, key)}: in the committed copy only"
    return None


def _place(part, key):
    if part == "trees":
        cell, pin, edge, slew, load = key
        return f"tree {cell} {pin} {edge} at {slew:g} ps and {load:g} fF"
    return f"miss {' '.join(key)}"


def check_committed(fresh, committed):
    difference = first_difference(fresh, committed)
    if difference:
        raise TreeFitError(f"the committed trees {committed} differ from the fresh build: {difference}")


# LINEAR TREE STUDY

def _study_conditions(points):
    return tuple(numpy.array([getattr(p, name) for p in points]) for name in ("ramp", "fraction", "vdd", "window"))


def _study_columns(points, taus):
    # Rows: Q1, Q2 and Q3 of each slew; columns: C0 and one branch of 1 fF a tau
    ramp, fraction, vdd, window = _study_conditions(points)
    columns = [numpy.concatenate([fraction * vdd, (1 - fraction) * vdd, numpy.zeros(len(points))])]
    for tau in taus:
        columns.append(numpy.concatenate(_unit_branch(ramp, fraction, vdd, window, tau)))
    return numpy.stack(columns, axis=1)


def _study_charges(points):
    return numpy.array([p.charges[w] for w in range(3) for p in points])


def fit_linear_tree(points, branches):
    # Fixed start: the best point of a log grid of time constants, with the capacitors by non-negative least
    # squares at each, then all elements together on relative errors
    charges = _study_charges(points)
    ramp, fraction, vdd, window = _study_conditions(points)
    if numpy.any(charges <= 0):
        raise TreeFitError(f"the linear tree needs positive window charges, and {points[0].state} at "
                           f"{points[0].load:g} fF has {charges.min():.5g} fC")
    grid = STUDY_GRID[branches]
    weighted = _study_columns(points, grid) / charges[:, None]
    ones = numpy.ones(len(charges))
    if branches == 1:
        trials = [(k,) for k in range(len(grid))]
    else:
        trials = [(i, j) for i in range(len(grid)) for j in range(i + 1, len(grid))]
    best = None
    for trial in trials:
        values, residual = nnls(weighted[:, [0] + [k + 1 for k in trial]], ones)
        if best is None or residual < best[0]:
            best = (residual, grid[list(trial)], values)
    _, taus, values = best

    def residuals(x):
        capacitors, logs = x[:branches + 1], x[branches + 1:]
        return _study_columns(points, 10.0 ** logs) @ capacitors / charges - 1

    def jacobian(x):
        capacitors, taus = x[:branches + 1], 10.0 ** x[branches + 1:]
        slopes = [numpy.concatenate(_unit_branch_slope(ramp, fraction, vdd, window, tau)) * tau * math.log(10.0)
                  for tau in taus]
        columns = _study_columns(points, taus)
        for number, slope in enumerate(slopes, 1):
            columns = numpy.column_stack([columns, capacitors[number] * slope])
        return columns / charges[:, None]

    start = numpy.concatenate([values, numpy.log10(taus)])
    lower = [0.0] * (branches + 1) + [STUDY_LOG_TAU[0]] * branches
    upper = [numpy.inf] * (branches + 1) + [STUDY_LOG_TAU[1]] * branches
    polished = least_squares(residuals, start, jac=jacobian, bounds=(lower, upper), xtol=1e-12, ftol=1e-12,
                             gtol=1e-12, max_nfev=POLISH_EVALUATIONS, method="trf", x_scale="jac")
    x = polished.x if numpy.sum(residuals(polished.x) ** 2) <= numpy.sum(residuals(start) ** 2) else start
    c0, capacitors, taus = float(x[0]), [float(c) for c in x[1:branches + 1]], 10.0 ** x[branches + 1:]
    order = sorted(range(branches), key=lambda i: taus[i])
    elements = {"c0": c0}
    for number, i in enumerate(order, 1):
        elements[f"r{number}"] = float(taus[i] / capacitors[i] / OHM_FF_PS) if capacitors[i] > 0 else None
        elements[f"cb{number}"] = capacitors[i]
        elements[f"tau{number}"] = float(taus[i])
    errors = numpy.abs(residuals(x)).reshape(3, len(points)).max(axis=1) * 100
    return elements, dict(zip(WINDOWS, (float(e) for e in errors)))


def pin_worst(rows):
    # The worst error of each window over the edges and loads of a pin, per branch count
    worst = {}
    for row in rows:
        key = (row["cell"], row["pin"], row["branches"])
        entry = worst.setdefault(key, {"cell": key[0], "pin": key[1], "branches": key[2],
                                       **{w: 0.0 for w in WINDOWS}, "worst": 0.0})
        for window in WINDOWS:
            entry[window] = max(entry[window], row["error_pct"][window])
        entry["worst"] = max(entry[w] for w in WINDOWS)
    return [worst[key] for key in sorted(worst)]


def linear_study(summaries, conditions, branch_counts=STUDY_BRANCHES):
    rows = []
    for cell in _cells(summaries):
        summary = Summary(summaries[cell], conditions)
        for pin in summary.pins:
            for edge in EDGES:
                kept = kept_fits(summary, pin, edge)
                loads = sorted({f.point.load for f in kept})
                for load in loads:
                    points = [f.point for f in kept if f.point.load == load]
                    if numpy.any(_study_charges(points) <= 0):
                        # no linear tree gives a window charge of zero or less, so the load is named and not fitted
                        rows.append({"cell": cell, "pin": pin, "edge": edge, "load": load, "branches": None,
                                     "skipped": f"a window charge of {_study_charges(points).min():.3g} fC"})
                        continue
                    for branches in branch_counts:
                        elements, errors = fit_linear_tree(points, branches)
                        rows.append({"cell": cell, "pin": pin, "edge": edge, "load": load, "branches": branches,
                                     "elements": elements, "error_pct": errors})
    return rows, pin_worst([row for row in rows if row["branches"] is not None])
