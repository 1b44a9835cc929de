import csv
import json
import os
import re
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from recap.liberty import LibertyError, numbers, read, unquote
from recap.measure import Conditions, MeasureError

BOUND_FRACTION = 0.05
BOUND_FLOOR_FF = 0.02
OFF_GRID_FRACTION = 0.37
RAIL_FRACTION = 0.1
# The default charge tolerance of 1e-14 C is ten times the charge of 1 fF at 0.7 V. With it ngspice stopped
# with "timestep too small" at the rx integrator while SETN released clear into 31.6 fF in an initialising
# sequence of DFFASRHQNx1, and 1e-17 C ran the same point in 711 steps. The rx bench keeps signoff's reltol.
CHGTOL = "1e-17"
MERGE_OHMS = 1e-3
MERGE_FRACTION = 0.001
MERGE_FLOOR_FF = 0.01
MERGE_FLOOR_PS = 0.05
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}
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


# MILLI-OHM MERGE
# The benches share no netlist preparation with the characteriser. They flatten each cell and join the two
# nodes of every resistor under 1 milli-ohm, and prove it by a second simulation on the netlist as given.

def spice_value(text, place):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if match is None:
        raise BenchError(f"{place}: {text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def _subckts(text):
    found, name = {}, None
    for line in re.sub(r"\r?\n\+", " ", text).splitlines():
        line = re.sub(r"\s\$.*", "", line).strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def _nodes(words, place):
    kind = words[0][0].lower()
    if kind in "rclvibfh":
        return [1, 2]
    if kind in "mneg":
        return [1, 2, 3, 4]
    if kind == "x":
        return [i for i in range(1, len(words) - 1) if "=" not in words[i]]
    raise BenchError(f"{place}: element {words[0]} is of a kind that the merge does not know")


def _flatten(subckts, name, nets, prefix, out, depth=0):
    # Node names are compared in lower case, as ngspice does; an inner node takes its instance's name
    if depth > 8:
        raise BenchError(f"subckt {name} nests too deep")
    ports, elements = subckts[name]
    local = dict(zip((port.lower() for port in ports), nets))
    for words in elements:
        positions = _nodes(words, name)
        mapped = {}
        for i in positions:
            node = words[i].lower()
            mapped[i] = local.get(node, f"{node}_{prefix}" if prefix else node)
        if words[0][0].lower() == "x":
            child = words[-1]
            if child not in subckts:
                raise BenchError(f"{name}: {words[0]} instantiates {child}, which the netlist does not define")
            inner = f"{words[0]}_{prefix}" if prefix else words[0]
            _flatten(subckts, child, [mapped[i] for i in positions], inner.lower(), out, depth + 1)
            continue
        if prefix and words[0][0].lower() in "bfh":
            raise BenchError(f"{name}: {words[0]} names other elements, so its subckt cannot be flattened")
        renamed = list(words)
        renamed[0] = f"{words[0]}_{prefix}" if prefix else words[0]
        for i, node in mapped.items():
            renamed[i] = node
        out.append(renamed)


def merged_cell(text, cell):
    # Returns the cell as one flat subckt with the small resistors gone, and how many went
    subckts = _subckts(text)
    if cell not in subckts:
        raise BenchError(f"the netlist has no .subckt {cell}")
    ports = subckts[cell][0]
    pins = [port.lower() for port in ports]
    elements = []
    _flatten(subckts, cell, pins, "", elements)
    names = [words[0].lower() for words in elements]
    if len(set(names)) != len(names):
        raise BenchError(f"flattening {cell} gives two elements of one name")

    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    kept, count = [], 0
    for words in elements:
        if words[0][0].lower() == "r" and spice_value(words[3], f"{cell} {words[0]}") < MERGE_OHMS:
            a, b = root(words[1]), root(words[2])
            if a in pins and b in pins and a != b:
                raise BenchError(f"{cell}: {words[0]} joins the pins {a} and {b}")
            if a in pins:
                a, b = b, a
            joined[a] = b
            count += 1
        else:
            kept.append(words)
    lines = [f".subckt {cell} {' '.join(pins)}"]
    for words in kept:
        positions = _nodes(words, cell)
        lines.append(" ".join(root(word) if i in positions else word for i, word in enumerate(words)))
    lines.append(".ends")
    return "\n".join(lines) + "\n", count


def merge_ratio(full, merged, floor):
    return abs(merged - full) / max(MERGE_FRACTION * abs(full), floor)


def measure_values(stdout, stderr, names, deck, start, line_pattern):
    # Each line that starts as a measure must parse, once, and every expected measure must be there
    for line in stderr.splitlines() + stdout.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice failed on {deck}: {line.strip()}")
    values = {}
    for line in stdout.splitlines():
        line = line.strip()
        if not start.match(line):
            continue
        match = line_pattern.match(line)
        if match is None:
            raise BenchError(f"{deck}: unparsed measure line: {line}")
        name, number = match.groups()
        if name in values:
            raise BenchError(f"{deck}: measure {name} printed twice")
        values[name] = float(number)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: measure {missing[0]} is missing ({len(missing)} of {len(names)} missing)")
    return values


# ENVIRONMENT

def osdi_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so bsimcmg.osdi cannot be found")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path


def run_batch(deck):
    # ngspice in batch mode in the deck's folder, its output kept beside the deck as NAME.log
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                env=ngspice_environment(), check=False)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    deck.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        failures = [line.strip() for line in (result.stderr + result.stdout).splitlines() if FAILURE.search(line)]
        raise BenchError(f"ngspice exited {result.returncode} on {deck}" + (f": {failures[0]}" if failures else ""))
    return result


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


# TREES LEFT OUT AFTER THE BENCHES

def left_out_names(path):
    # (cell, pin, edge) of each tree that the committed list leaves out; the fit writes each as a miss
    if path is None:
        return []
    try:
        data = json.loads(Path(path).read_text())
        return [(entry["cell"], entry["pin"], entry["edge"]) for entry in data["left_out"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the left-out trees {path}: {error!r}") from None
