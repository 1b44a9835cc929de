import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from functools import lru_cache
from importlib import resources
from pathlib import Path
from string import Template

from recap import measure
from recap.measure import PICO, MeasureError

POINT_LIMIT = 40000
INIT_SPACING_PS = 200.0
INIT_SPACING_PS_PER_FF = 8.0
INIT_EDGE_PS = 10.0
MAX_STEP_PS = 5.0
RAMP_STEPS = 20
RAMP_START = 0.001
GAP_GROWTHS = 3
RELTOL = "1e-4"
TAIL_VALUES = ("peak", "last", "quiet", "q3", "half")
TAIL_FIGURES = ("c3", "half", "quiet")

# ngspice's default charge tolerance of 1e-14 C is ten times the charge of a 1 fF node at 0.7 V, so the time
# step control slept through fast output edges and put a 9 ps output slew 1 ps high. 1e-17 C brings that
# error to about 0.1 ps for 1.4 times the time points.
CHGTOL = "1e-17"


class SpiceError(Exception):
    pass


@dataclass
class Session:
    cell: str
    netlist: Path
    ports: tuple
    models: Path
    osdi: Path
    pin: str
    inputs: tuple
    outputs: tuple
    sequence: list
    first_edge: str
    predicted: list
    points: list
    conditions: measure.Conditions
    state_key: str = ""
    point_limit: int = POINT_LIMIT
    max_step: float = MAX_STEP_PS


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    gaps: tuple


# TIMING OF ONE POINT

def init_spacing(load):
    # Outputs that switch during the initialising sequence drive the load too, so the sequence slows with it.
    return INIT_SPACING_PS + INIT_SPACING_PS_PER_FF * load


def measured_start(session, point):
    return init_spacing(point.load) * len(session.sequence)


def edge_times(session, point):
    conditions = session.conditions
    ramp = conditions.ramp(point.slew)
    first = measured_start(session, point)
    second = first + ramp + point.gaps[0]
    stop = second + ramp + point.gaps[1]
    return ramp, first, second, stop


# DECK TEXT

def _pwl(times_levels):
    return " ".join(f"{t} {v:g}" for t, v in times_levels)


def _side_waves(session, vdd):
    waves = {}
    for name in session.inputs:
        level = session.sequence[0][name]
        points = [("0", level * vdd)]
        for index, levels in enumerate(session.sequence[1:], start=1):
            if levels[name] != level:
                points.append((f"{{spacing*{index}}}", level * vdd))
                points.append((f"{{spacing*{index}+{INIT_EDGE_PS:g}p}}", levels[name] * vdd))
                level = levels[name]
        waves[name] = (points, level)
    return waves


def _pin_wave(session, waves, vdd):
    points, level = waves[session.pin]
    start = f"spacing*{len(session.sequence)}"
    low, high = (0.0, vdd) if session.first_edge == "rise" else (vdd, 0.0)
    if level * vdd != low:
        raise SpiceError(f"{session.state_key}: the sequence leaves {session.pin} at the wrong level")
    text = [f"{t} {v:g}" for t, v in points]
    for begin, level, target in ((start, low, high), ("tb", high, low)):
        text.append(f"{{{begin}}} {level:g}")
        for fraction in ramp_fractions():
            text.append(f"{{{begin}+ramp*{fraction:g}}} {level + (target - level) * min(fraction, 1.0):.6g}")
    return " ".join(text)


def ramp_fractions():
    # The pin current steps at the ramp's start and end, where a trapezoid over ngspice's first step loses or
    # gains half of that step's charge (0.5% of receiver_capacitance1 on an ideal capacitor at the start, and
    # at the end 10% of the tail of a 1 fF capacitor with a 10 kOhm, 0.5 fF branch at 40 ps). Collinear
    # breakpoints 0.1% of the ramp inside its start and past its end keep those steps short.
    return [RAMP_START] + [step / RAMP_STEPS for step in range(1, RAMP_STEPS + 1)] + [1.0 + RAMP_START]


def _point_block(session, index, point):
    conditions = session.conditions
    ramp, first, second, stop = edge_times(session, point)
    lines = [
        f"alterparam ramp={ramp:.6g}p",
        f"alterparam tb={second:.6g}p",
        f"alterparam load={point.load:.6g}f",
        f"alterparam spacing={init_spacing(point.load):.6g}p",
        "reset",
        f"tran {min(ramp / RAMP_STEPS, 1.0):.6g}p {stop:.6g}p 0 {session.max_step:g}p uic",
    ]
    edges = measure.edge_pair(session.first_edge)
    for number, (edge, start, end) in enumerate(((edges[0], first, second), (edges[1], second, stop)), 1):
        prefix = f"p{index}e{number}"
        lines.extend(measure.charge_measures(prefix, edge, start, ramp, conditions))
        lines.extend(measure.tail_measures(prefix, start, ramp, end))
        for output in session.outputs:
            behaviour = session.predicted[number - 1][output]
            lines.extend(measure.output_measures(prefix, output, behaviour, start, ramp, end, conditions))
    lines.append(f"let p{index}_points = length(time)")
    lines.append(f"print p{index}_points")
    lines.append("destroy all")
    return "\n".join(lines)


def deck_text(session):
    vdd = session.conditions.vdd
    waves = _side_waves(session, vdd)
    inputs = []
    for name in session.inputs:
        if name == session.pin:
            continue
        points, _ = waves[name]
        inputs.append(f"V{name} {name} 0 PWL({_pwl(points)})")
    loads = [f"CLOAD_{name} {name} 0 {{load}}" for name in session.outputs]
    saves = ["i(VSENSE)"] + [f"v({name})" for name in session.outputs]
    blocks = [_point_block(session, index, point) for index, point in enumerate(session.points)]
    template = Template(resources.files("recap.decks").joinpath("session.sp").read_text())
    first = session.points[0]
    ramp, _, second, _ = edge_times(session, first)
    return template.substitute(
        cell=session.cell, pin=session.pin, state=session.state_key,
        models=session.models, netlist=session.netlist,
        temperature=f"{session.conditions.temperature:g}", vdd=f"{vdd:g}", ramp=f"{ramp:.6g}p",
        tb=f"{second:.6g}p", load=f"{first.load:.6g}f", spacing=f"{init_spacing(first.load):.6g}p",
        inputs="\n".join(inputs),
        pin_wave=_pin_wave(session, waves, vdd),
        ports=" ".join(session.ports), loads="\n".join(loads),
        reltol=RELTOL, chgtol=CHGTOL, saves=" ".join(saves), points="\n".join(blocks),
    )


# PARSED VALUES

def _behaviour(before, after, vdd):
    def rail(v):
        if v < 0.1 * vdd:
            return 0
        if v > 0.9 * vdd:
            return 1
        return None

    low, high = rail(before), rail(after)
    if low is None or high is None:
        return None
    if low == high:
        return "held"
    return "rise" if high > low else "fall"


def collect(session, values, deck, unsettled=None):
    # With a list given, a point whose tail outlasts its gap is noted there as (index, edge number) and not raised
    conditions = session.conditions
    points = []
    edges = measure.edge_pair(session.first_edge)
    for index, point in enumerate(session.points):
        ramp, first, second, _ = edge_times(session, point)
        count = values.get(f"p{index}_points")
        if count is None:
            raise MeasureError(f"{deck}: point {index} printed no time-point count")
        if count > session.point_limit:
            raise MeasureError(f"{deck}: point {index} took {int(count)} time points, "
                               f"over the limit of {session.point_limit}")
        record = {"slew": point.slew, "load": point.load, "points": int(count), "edges": []}
        for number, (edge, start) in enumerate(((edges[0], first), (edges[1], second)), 1):
            prefix = f"p{index}e{number}"
            try:
                charges = {k: values[f"{prefix}_{k}"] for k in ("q", "qa", "qb")}
                tail = {k: values[f"{prefix}_{k}"] for k in ("peak", "last")}
            except KeyError as error:
                raise MeasureError(f"{deck}: measure {error.args[0]} is missing") from None
            tail.update({k: values.get(f"{prefix}_{k}") for k in ("quiet", "q3", "half")})
            try:
                tail = measure.tail(edge, tail, start + ramp, conditions, f"{deck}: point {index} edge {number}")
            except measure.TailError:
                if unsettled is None:
                    raise
                unsettled.append((index, number))
                tail = {}
            outputs = {}
            for output in session.outputs:
                name = output.lower()
                try:
                    before = values[f"{prefix}_{name}_before"]
                    after = values[f"{prefix}_{name}_after"]
                except KeyError as error:
                    raise MeasureError(f"{deck}: measure {error.args[0]} is missing") from None
                seen = _behaviour(before, after, conditions.vdd)
                expected = session.predicted[number - 1][output]
                if seen is None:
                    raise MeasureError(f"{deck}: point {index} edge {number}: {output} had not settled "
                                       f"({before:.3g} V before, {after:.3g} V after)")
                if seen != expected:
                    raise MeasureError(f"{deck}: point {index} edge {number}: {output} was {seen}, "
                                       f"the cell's function predicts {expected}")
                entry = {"behaviour": seen}
                if seen != "held":
                    try:
                        crossing, settled, slew_start, slew_end = (
                            values[f"{prefix}_{name}_{label}"] / PICO
                            for label in ("t50", "t90", "slew_start", "slew_end"))
                    except KeyError as error:
                        raise MeasureError(f"{deck}: measure {error.args[0]} is missing") from None
                    entry["delay"] = crossing - (start + ramp * conditions.crossing_fraction(edge))
                    entry["settle"] = settled - (start + ramp * conditions.crossing_fraction(edge))
                    entry["transition"] = measure.transition(slew_start, slew_end, conditions)
                outputs[output] = entry
            record["edges"].append({"edge": edge, **measure.capacitances(edge, charges, conditions), **tail,
                                    "outputs": outputs})
        points.append(record)
    return points


# RUNNING

@lru_cache(maxsize=1)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise SpiceError("ngspice -v printed no version")
    return match.group(1)


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cache_key(session, text):
    # Paths are left out of the key, so that a copy of the project in another folder finds the same results.
    text = text.replace(str(session.netlist), "NETLIST").replace(str(session.models), "MODELS")
    parts = [text, _digest(session.netlist), _digest(session.models), _digest(session.osdi),
             ngspice_version()]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


VALUE = re.compile(r"^(p\d+(?:e[12]_\w+|_points))\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)
FAILURE = re.compile(r"error|timestep too small|aborted|singular matrix|failed", re.I)


def parse_output(stdout, stderr, deck):
    failures = [line for line in stderr.splitlines() + stdout.splitlines() if FAILURE.search(line)]
    if failures:
        raise SpiceError(f"ngspice failed on {deck}: {failures[0].strip()}")
    values = {}
    for name, number in VALUE.findall(stdout):
        values[name] = float(number)
    return values


# CACHE

def _number(value, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{place} is {value!r}, not a number")
    return value


def _field(record, name, place):
    if not isinstance(record, dict) or name not in record:
        raise ValueError(f"{place} has no {name}")
    return record[name]


def check_cached(session, points):
    if not isinstance(points, list) or len(points) != len(session.points):
        raise ValueError(f"it does not hold the session's {len(session.points)} points")
    edges = measure.edge_pair(session.first_edge)
    for index, (point, record) in enumerate(zip(session.points, points)):
        place = f"point {index}"
        for name, wanted in (("slew", point.slew), ("load", point.load)):
            if _number(_field(record, name, place), f"{place} {name}") != wanted:
                raise ValueError(f"{place} is at {name} {record[name]!r}, the session's is {wanted!r}")
        count = _number(_field(record, "points", place), f"{place} time-point count")
        if count > session.point_limit:
            raise ValueError(f"{place} took {count} time points, over the limit")
        pair = _field(record, "edges", place)
        if not isinstance(pair, list) or len(pair) != 2:
            raise ValueError(f"{place} does not hold two edges")
        for number, (edge, entry) in enumerate(zip(edges, pair), 1):
            where = f"{place} edge {number}"
            if _field(entry, "edge", where) != edge:
                raise ValueError(f"{where} is a {entry['edge']!r} edge, the session's is {edge}")
            for figure in ("c", "c1", "c2") + TAIL_FIGURES:
                _number(_field(entry, figure, where), f"{where} {figure}")
            outputs = _field(entry, "outputs", where)
            if not isinstance(outputs, dict) or set(outputs) != set(session.outputs):
                raise ValueError(f"{where} does not name the outputs {', '.join(session.outputs)}")
            for output, seen in outputs.items():
                expected = session.predicted[number - 1][output]
                if _field(seen, "behaviour", f"{where} {output}") != expected:
                    raise ValueError(f"{where}: {output} was {seen['behaviour']!r}, the session predicts {expected}")
                if expected != "held":
                    for name in ("delay", "settle", "transition"):
                        _number(_field(seen, name, f"{where} {output}"), f"{where} {output} {name}")


def cached_points(session, cache):
    try:
        points = json.loads(cache.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"not JSON: {error}") from None
    check_cached(session, points)
    return points


def ngspice_environment():
    # signoff sets SPICE_USERINIT_DIR for its benches; its .spiceinit would load the OSDI a second time.
    return {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}


def run(session, build):
    return run_timed(session, build)[0]


def run_timed(session, build):
    # The points and the seconds that ngspice took, or None where the cache held them
    text = deck_text(session)
    key = cache_key(session, text)
    cache = Path(build) / "cache" / f"{key}.json"
    if cache.is_file():
        try:
            return cached_points(session, cache), None
        except ValueError as damage:
            print(f"recap: warning: cache entry {cache} is damaged ({damage}); it is ignored, and the run "
                  f"that follows replaces it", file=sys.stderr, flush=True)

    started = time.monotonic()
    unsettled = []
    points = _simulate(session, build, text, key, unsettled)

    # A tail that outlasts its gap reruns its point alone with that gap doubled, a bounded number of times
    factors = {}
    for _ in range(GAP_GROWTHS):
        if not unsettled:
            break
        for index, number in unsettled:
            factors[(index, number)] = 2 * factors.get((index, number), 1)
        indices = sorted({index for index, _ in unsettled})
        grown = [_grown(session.points[index], [factors.get((index, number), 1) for number in (1, 2)])
                 for index in indices]
        again = replace(session, points=grown)
        text = deck_text(again)
        unsettled = []
        for index, record in zip(indices, _simulate(again, build, text, cache_key(again, text), unsettled)):
            points[index] = record
            print(f"recap: {session.cell} {session.state_key}: the gaps of the point at {record['slew']:g} ps and "
                  f"{record['load']:g} fF grown {factors.get((index, 1), 1)} and {factors.get((index, 2), 1)} "
                  f"times for its tail", file=sys.stderr, flush=True)
        unsettled = [(indices[index], number) for index, number in unsettled]
    if unsettled:
        index, number = unsettled[0]
        raise measure.TailError(f"{session.cell} {session.state_key}: the tail of edge {number} at "
                                f"{session.points[index].slew:g} ps and {session.points[index].load:g} fF outlasts "
                                f"its gap grown {factors[(index, number)]} times")

    cache.parent.mkdir(parents=True, exist_ok=True)
    temporary = cache.with_suffix(".tmp")
    temporary.write_text(json.dumps(points))
    temporary.replace(cache)
    return points, time.monotonic() - started


def _grown(point, factors):
    return Point(point.slew, point.load, tuple(gap * factor for gap, factor in zip(point.gaps, factors)))


def _simulate(session, build, text, key, unsettled):
    folder = Path(build) / "runs" / f"w{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {session.osdi}\n")
    deck = folder / f"{session.cell}_{session.pin}_{key[:12]}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, check=False, env=ngspice_environment())
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}")
    values = parse_output(result.stdout, result.stderr, deck)
    points = collect(session, values, deck, unsettled)
    deck.unlink()
    return points
