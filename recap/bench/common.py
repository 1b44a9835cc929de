import csv
import os
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from recap.liberty import LibertyError, numbers, read, unquote
from recap.measure import Conditions, MeasureError

BOUND_FRACTION = 0.05
BOUND_FLOOR_FF = 0.02
OFF_GRID_FRACTION = 0.37
RAIL_FRACTION = 0.1
FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance",
           "rise_capacitance_range.min", "rise_capacitance_range.max",
           "fall_capacitance_range.min", "fall_capacitance_range.max")
EDGES = ("rise", "fall")
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3, "nf": 1e6}
TIME_UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"error|timestep too small|aborted|failed|singular matrix", re.I)


class BenchError(Exception):
    pass


# LIBERTY SIDE

@dataclass
class Written:
    path: Path
    library: object
    conditions: Conditions
    farad: float
    second: float


def load_library(path):
    path = Path(path)
    try:
        library = read(path).library
        conditions = Conditions.from_library(library)
        farad = capacitance_unit(library)
        second = time_unit(library)
    except (LibertyError, MeasureError) as error:
        raise BenchError(f"{path}: {error}") from None
    return Written(path, library, conditions, farad, second)


def capacitance_unit(library):
    values = library.complex("capacitive_load_unit")
    if values is None or len(values) != 2:
        raise LibertyError("no capacitive_load_unit (scale, unit)")
    unit = unquote(values[1]).strip().lower()
    if unit not in CAPACITANCE_UNITS:
        raise LibertyError(f"capacitive_load_unit {unit} is not known")
    return numbers(values[0])[0] * CAPACITANCE_UNITS[unit]


def time_unit(library):
    value = library.attribute("time_unit")
    match = re.fullmatch(rf"\s*({NUMBER})\s*([a-z]+)\s*", unquote(value or "").lower())
    if match is None or match.group(2) not in TIME_UNITS:
        raise LibertyError(f"time_unit {value} is not known")
    return float(match.group(1)) * TIME_UNITS[match.group(2)]


def find_group(parent, path, name, *args):
    try:
        return parent.group(name, *args)
    except LibertyError as error:
        raise BenchError(f"{path}: {error}") from None


def has_figure(pin_group, name):
    base, _, end = name.partition(".")
    if end:
        return pin_group.complex(base) is not None
    return pin_group.attribute(base) is not None


def written_figure(written, pin_group, name):
    base, _, end = name.partition(".")
    try:
        if not end:
            return pin_group.number(base) * written.farad
        values = pin_group.complex(base)
        if values is None:
            raise LibertyError(f"no {base} in {pin_group.label()}")
        ends = [value for text in values for value in numbers(text)]
        if len(ends) != 2:
            raise LibertyError(f"{pin_group.label()}: {base} has {len(ends)} values, not 2")
    except LibertyError as error:
        raise BenchError(f"{written.path}: {error}") from None
    return ends[0 if end == "min" else 1] * written.farad


def written_range(written, pin_group, edge):
    return tuple(written_figure(written, pin_group, f"{edge}_capacitance_range.{end}") for end in ("min", "max"))


def off_grid(axis):
    if len(axis) < 2:
        raise BenchError(f"an axis of {len(axis)} points has no interval")
    last = len(axis) - 2
    intervals = sorted({0, len(axis) // 2 - 1, last})
    return [axis[i] + OFF_GRID_FRACTION * (axis[i + 1] - axis[i]) for i in intervals]


# FIGURES AND BOUND

def ratio(written, direct):
    return abs(written - direct) / max(BOUND_FRACTION * abs(direct), BOUND_FLOOR_FF)


def worst(rows):
    if not rows:
        raise BenchError("no comparison was made")
    return max(rows, key=lambda row: row["ratio"])


def median(values):
    if not values:
        raise BenchError("no figure was compared")
    return statistics.median(values)


def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in row.items()})
    temporary.replace(path)


# NGSPICE OUTPUT

def rail(volts, vdd):
    if volts < RAIL_FRACTION * vdd:
        return 0
    if volts > (1 - RAIL_FRACTION) * vdd:
        return 1
    return None


# ENVIRONMENT

def osdi_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so bsimcmg.osdi cannot be found")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path


def ngspice_environment():
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


def environment(name, value):
    if value is None:
        value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set and no option gives it")
    return value
