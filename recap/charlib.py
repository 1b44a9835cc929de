import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from recap import characterise, measure, spice
from recap.kit import Kit, KitError
from recap.liberty import LibertyError, Table, numbers, parse, unquote
from recap.netlist import write_cell
from recap.report import ReportError, write_rows

ROOT = Path(__file__).resolve().parent.parent
CHARLIB_VENV = ROOT / ".venv-charlib"
VERSIONS = {"charlib": "1.0.0", "PySpice": "1.5"}
PINS = ("CLK", "D")
EDGES = ("rise", "fall")
# CharLib 1.0.0 describes a sequential cell only as an edge-triggered flop, so the latch is given as one
CELLS = {"DFFHQNx2_ASAP7_75t_R": {"output": "QN", "function": "QN=~D", "clock": "posedge CLK"},
         "DHLx1_ASAP7_75t_R": {"output": "Q", "function": "Q=D", "clock": "posedge CLK"}}
# One slew, the delay template's middle, because CharLib drives the clock at its least slew whatever the
# data slew; three loads of the template. CharLib's slew is the full ramp from rail to rail, so it is given
# the ramp that crosses the header's slew thresholds one slew apart.
SLEW_INDEX = 3
LOAD_INDICES = (1, 3, 5)
# CharLib reads these ranges in the library's time unit and keeps its default of 0.1 to 1, meant for ns.
# In ps the clock pulse of its initialising sequence is 1 ps wide and DHLx1 never captures.
CONSTRAINT_RANGE_PS = [10, 100]
AC_RUNS = len(PINS)
RUNS_A_POINT = 2
HARNESSES = 2
ERROR_LINES = 8
LOG_FIELDS = {"runs": ("analysis", "title"), "capacitance": ("cell", "pin", "farad"),
              "points": ("harness", "slew", "load", "runs", "measures")}
POINT_MEASURES = ("prop_in_out", "trans_out", "t_setup")
CAPACITANCE_COLUMNS = ("cell", "pin", "edge", "charlib_written_ff", "charlib_fit_ff", "ours_ff", "least_ff",
                       "greatest_ff", "shipped_ff", "direct_ff", "state", "slew_ps", "load_ff")
DELAY_COLUMNS = ("cell", "output_edge", "slew_ps", "load_ff", "charlib_delay_ps", "ours_delay_ps",
                 "direct_delay_ps", "charlib_transition_ps", "ours_transition_ps", "direct_transition_ps", "state")
NGSPICE_FAILURE = re.compile(r"error|timestep too small|aborted|failed|out of interval|singular matrix", re.I)


class CharlibFailure(Exception):
    def __init__(self, step, command, lines):
        super().__init__(f"{step} failed")
        self.step, self.command, self.lines = step, command, lines


def short(cell):
    return cell.split("_ASAP7_")[0]


# CHARLIB'S OUTPUT

def read_output(path):
    # CharLib's Liberty file: per cell and pin its capacitances, per output edge its delay, transition and setup
    path = Path(path)
    try:
        library = parse(path.read_text(), str(path)).library
        cells = {}
        for cell_group in library.groups("cell"):
            pins, arcs = {}, {}
            for pin_group in cell_group.groups("pin"):
                pin = unquote(pin_group.args[0])
                if unquote(pin_group.attribute("direction") or "") == "input":
                    pins[pin] = {name: pin_group.number(name)
                                 for name in ("capacitance", "rise_capacitance", "fall_capacitance")}
                for timing in pin_group.groups("timing"):
                    kind = unquote(timing.attribute("timing_type") or "")
                    for table in timing.groups():
                        index_1 = numbers(table.complex("index_1")[0])
                        index_2 = numbers(table.complex("index_2")[0])
                        values = [value for text in table.complex("values") for value in numbers(text)]
                        if len(values) != len(index_1) * len(index_2):
                            raise ReportError(f"{path}: {pin} {kind} {table.name} holds {len(values)} values "
                                              f"for {len(index_1)} by {len(index_2)} indices")
                        points = {(x, y): values[i * len(index_2) + j]
                                  for i, x in enumerate(index_1) for j, y in enumerate(index_2)}
                        arcs[(pin, kind, table.name)] = points
            cells[unquote(cell_group.args[0]).upper()] = {"pins": pins, "arcs": arcs}
    except (OSError, LibertyError, TypeError, ValueError, IndexError) as error:
        raise ReportError(f"cannot read CharLib's output {path}: {error}") from None
    if not cells:
        raise ReportError(f"CharLib's output {path} holds no cell")
    return cells


def read_log(path):
    path = Path(path)
    try:
        log = json.loads(path.read_text())
        for part, fields in LOG_FIELDS.items():
            for entry in log[part]:
                missing = [name for name in fields if name not in entry]
                if missing:
                    raise KeyError(f"{part} entry without {', '.join(missing)}")
        for point in log["points"]:
            missing = [name for name in POINT_MEASURES if name not in point["measures"]]
            if missing:
                raise KeyError(f"point {point['harness']} without {', '.join(missing)}")
        for entry in log["capacitance"]:
            entry["farad"] = float(entry["farad"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read CharLib's run log {path}: {error}") from None
    return log


def clock_to_output(output, cell, edge):
    # CharLib's cell_rise runs from the data edge to the output, with the clock edge its setup constraint
    # later, so the clock-to-output delay is the difference of its own two tables
    arcs = output[cell.upper()]["arcs"]
    pin = CELLS[cell]["output"]
    delay = arcs.get((pin, "rising_edge", f"cell_{edge}"))
    setup = arcs.get(("D", "setup_rising", f"{edge}_constraint"))
    transition = arcs.get((pin, "rising_edge", f"{edge}_transition"))
    if delay is None or setup is None or transition is None:
        raise ReportError(f"CharLib's output has no rising_edge {edge} tables on {short(cell)}")
    if set(delay) != set(setup):
        raise ReportError(f"CharLib's {short(cell)} delay and setup tables differ in their points")
    return {point: (delay[point] - setup[point], transition[point]) for point in sorted(delay)}


# CONFIGURATION

def charlib_netlist(kit, cell, folder):
    # CharLib takes the first .subckt line that names the cell, and in the prepared netlist that is one of the
    # cell's PM_ parasitic subckts, so the cell's own subckt is moved to the top
    path, prepared = write_cell(kit, cell, folder / "netlist")
    text = path.read_text()
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start) + len(".ends")
    moved = folder / f"{cell}.sp"
    moved.write_text(text[start:end] + "\n" + text[:start] + text[end:])
    return moved, prepared


def grid(library, cell):
    slews, loads = characterise._axes(library.group("cell", cell), library)
    return slews[SLEW_INDEX], [loads[index] for index in LOAD_INDICES]


def run_limit(loads):
    return AC_RUNS + HARNESSES * len(loads) * RUNS_A_POINT


def write_config(conditions, cell, netlist, models, ramp, loads, folder):
    # JSON is YAML, so CharLib reads this file as its configuration
    thresholds = {"low": conditions.slew_lower_rise_pct / 100.0, "high": conditions.slew_upper_rise_pct / 100.0,
                  "low_to_high": conditions.input_rise_pct / 100.0,
                  "high_to_low": conditions.input_fall_pct / 100.0}
    config = {
        "settings": {"lib_name": f"charlib_{short(cell)}", "simulator": "ngspice-shared",
                     "results_dir": str(folder / "results"), "units": {"time": "ps", "capacitive_load": "fF"},
                     "named_nodes": {"vdd": {"name": "VDD", "voltage": conditions.vdd},
                                     "vss": {"name": "VSS", "voltage": 0.0}},
                     "logic_thresholds": thresholds, "temperature": conditions.temperature,
                     "cell_defaults": {"models": [str(models)], "slews": [ramp], "loads": loads, "plots": "none",
                                       "setup_time_range": CONSTRAINT_RANGE_PS,
                                       "hold_time_range": CONSTRAINT_RANGE_PS}},
        "cells": {cell.upper(): {"netlist": str(netlist), "inputs": ["D"], "outputs": [CELLS[cell]["output"]],
                                 "clock": CELLS[cell]["clock"], "functions": CELLS[cell]["function"]}}}
    config_folder = folder / "config"
    config_folder.mkdir(parents=True, exist_ok=True)
    (config_folder / "charlib.yml").write_text(json.dumps(config, indent=1) + "\n")
    return config_folder


# CHARLIB'S ENVIRONMENT

def exception_lines(text):
    # The exception that ended a Python process, which follows its traceback
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        return ["no output"]
    ends = [index for index, line in enumerate(lines) if not line.startswith((" ", "Traceback", "During"))]
    return lines[ends[-1]:] if ends else lines[-1:]


def first_lines(text, count=ERROR_LINES):
    lines = [line for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower() or "traceback" in line.lower()]
    start = lines.index(errors[0]) if errors else max(0, len(lines) - count)
    return lines[start:start + count]


def _versions(python):
    # The pinned packages' versions and the shim's import in that environment, or the query's error lines
    query = ("import importlib.metadata as m, json, recap.charlib_run; "
             f"print(json.dumps({{name: m.version(name) for name in {sorted(VERSIONS)!r}}}))")
    result = subprocess.run([str(python), "-c", query], capture_output=True, text=True, check=False)
    if result.returncode != 0:
        return None, first_lines(result.stderr)
    try:
        return json.loads(result.stdout), []
    except ValueError:
        return None, [f"the query printed {result.stdout.strip()[:200]!r}, not the versions"]


def install(venv=CHARLIB_VENV):
    # CharLib pins numpy below 2 and liberty-parser 0.0.16, which the project's own environment cannot take,
    # so the extra goes into a virtual environment of its own. make's set-up builds it, and the report
    # installs only what that environment lacks.
    venv = Path(venv).resolve()
    python = venv / "bin" / "python"
    if python.exists() and _versions(python)[0] == VERSIONS:
        return python, dict(VERSIONS)
    steps = []
    if not python.exists():
        steps.append([sys.executable, "-m", "venv", str(venv)])
    steps.append([str(python), "-m", "pip", "install", "--quiet", "-e", f"{ROOT}[charlib]"])
    for step in steps:
        result = subprocess.run(step, capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise CharlibFailure("install", " ".join(step), first_lines(result.stdout + result.stderr))
    versions, lines = _versions(python)
    if versions is None:
        raise CharlibFailure("version query", f"{python} -c ...", lines)
    if versions != VERSIONS:
        raise CharlibFailure("install", f"{python} -m pip install", [f"installed {versions}, pinned {VERSIONS}"])
    return python, versions


def run_charlib(python, kit, config_folder, log, limit):
    command = [str(python), "-m", "recap.charlib_run", "run", str(config_folder)]
    environment = {**os.environ, "RECAP_CHARLIB_RUNS": str(limit), "RECAP_CHARLIB_OSDI": str(kit.osdi),
                   "RECAP_CHARLIB_LOG": str(log), "OMP_NUM_THREADS": "1"}
    started = time.perf_counter()
    result = subprocess.run(command, cwd=config_folder.parent, capture_output=True, text=True, check=False,
                            env=environment)
    wall = time.perf_counter() - started
    (config_folder.parent / "charlib.out").write_text(result.stdout + result.stderr)
    return command, result, wall


# OUR SIDE

def _sidecar(build, cell):
    path = Path(build) / "lib" / "cells" / f"{cell}.json"
    try:
        return {(pin, figure["name"]): figure
                for pin, data in json.loads(path.read_text())["pins"].items() for figure in data["figures"]}
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def _build_runs(build, cell):
    path = Path(build) / "char" / f"{cell}.json"
    try:
        summary = json.loads(path.read_text())
        return summary, {(run["state"], run["slew"], run["load"]): run for run in summary["runs"]}
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def _timing(cell_group, output):
    found = [timing for timing in cell_group.group("pin", output).groups("timing")
             if unquote(timing.attribute("related_pin") or "") == "CLK"
             and unquote(timing.attribute("timing_type") or "") == "rising_edge"]
    if len(found) != 1:
        raise ReportError(f"{cell_group.label()} has {len(found)} CLK rising_edge groups on {output}, not one")
    return found[0]


def _lookup(library, timing, name, slew, load):
    table = timing.group(name)
    template = library.group("lu_table_template", unquote(table.args[0]))
    return Table.from_group(table, template).lookup(slew, load)


def direct_runs(kit, library, cell, work, folder):
    # One session a state, at the points where our figures were found, in a folder of its own so that no
    # cached deck answers
    if folder.exists():
        shutil.rmtree(folder)
    plan = characterise.plan_cell(library, cell)
    path, prepared = write_cell(kit, cell, folder / "netlist")
    conditions = measure.Conditions.from_library(library)
    results, transients = {}, 0
    started = time.perf_counter()
    for key, points in sorted(work.items()):
        pin = key.split(":")[0]
        state = next((state for state in plan.states[pin] if state.key == key), None)
        if state is None:
            raise ReportError(f"{short(cell)}: no state {key} in the plan")
        session = spice.Session(
            cell=cell, netlist=path, ports=prepared.ports, models=kit.models, osdi=kit.osdi, pin=pin,
            inputs=tuple(plan.inputs), outputs=tuple(plan.outputs), sequence=list(state.sequence),
            first_edge=state.first_edge, predicted=list(state.predicted), conditions=conditions,
            points=[spice.Point(slew, load, gaps) for slew, load, gaps in points], state_key=key)
        try:
            records = spice.run(session, folder / "runs")
        except spice.SpiceError as error:
            raise ReportError(f"direct run of {short(cell)} {key}: {error}") from None
        transients += len(points)
        for (slew, load, _), record in zip(points, records):
            results[(key, slew, load)] = record
    return results, transients, time.perf_counter() - started


def gaps_of(runs, key, slew, load):
    record = runs.get((key, slew, load))
    if record is None:
        raise ReportError(f"the build holds no run of {key} at {slew} ps and {load} fF to size its gaps")
    return characterise._gaps(characterise._settle(record), load, load)


# CHARLIB'S RUN OF ONE CELL

def charlib_cell(python, kit, conditions, cell, slew, loads, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, _ = charlib_netlist(kit, cell, folder)
    ramp = conditions.ramp(slew)
    config = write_config(conditions, cell, netlist, kit.models, ramp, loads, folder)
    log_path = folder / "runs.json"
    output = folder / "results" / f"charlib_{short(cell)}.lib"
    for stale in (log_path, output):
        stale.unlink(missing_ok=True)
    limit = run_limit(loads)
    command, result, wall = run_charlib(python, kit, config, log_path, limit)
    outcome = {"cell": cell, "command": " ".join(command).replace(f"{ROOT}/", ""), "wall_s": wall,
               "limit": limit, "ramp": ramp, "returncode": result.returncode, "error": [], "output": None,
               "log": {"runs": [], "capacitance": [], "points": []}}
    try:
        if log_path.exists():
            outcome["log"] = read_log(log_path)
        if result.returncode == 0 and output.exists():
            outcome["output"] = read_output(output)
            outcome["status"] = "complete"
    except ReportError as error:
        outcome.update(status="failed", error=[str(error)], ngspice_error=[])
        return outcome
    if outcome["output"] is None:
        outcome["error"] = exception_lines(result.stderr or result.stdout)
        failed = [run for run in outcome["log"]["runs"] if "error" in run]
        outcome["ngspice_error"] = ([failed[0]["title"]] + [line.strip() for line in failed[0]["error"][1:]
                                                            if NGSPICE_FAILURE.search(line)]) if failed else []
        outcome["status"] = "partial" if outcome["log"]["capacitance"] or outcome["log"]["points"] else "failed"
    return outcome


def charlib_delays(outcome):
    # Clock-to-output delay and transition by output edge and load, from the Liberty file when CharLib
    # finished and from its own completed points when it stopped part way
    cell = outcome["cell"]
    found = {}
    if outcome["output"] is not None:
        for edge in EDGES:
            for (_, load), values in clock_to_output(outcome["output"], cell, edge).items():
                found[(edge, load)] = values
        return found
    output_edge = {"01": "rise", "10": "fall"}
    for point in outcome["log"]["points"]:
        measures = point["measures"]
        edge = output_edge[point["harness"].split(f"{CELLS[cell]['output']}=")[1][:2]]
        found[(edge, point["load"])] = (1e12 * (measures["prop_in_out"] - measures["t_setup"]),
                                        1e12 * measures["trans_out"])
    return found


# SECTION

def _our_side(build, kit, ours, shipped, cell, slew, loads, folder):
    from recap.bench.common import find_group, has_figure, written_figure
    sidecar = _sidecar(build, cell)
    summary, runs = _build_runs(build, cell)
    cell_group = find_group(ours.library, ours.path, "cell", cell)
    shipped_cell = find_group(shipped.library, shipped.path, "cell", cell)
    pins = {}
    work = {}
    for pin in PINS:
        pin_group = find_group(cell_group, ours.path, "pin", pin)
        shipped_pin = find_group(shipped_cell, shipped.path, "pin", pin)
        figures = {name: written_figure(ours, pin_group, name) for name in
                   ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range.min",
                    "rise_capacitance_range.max", "fall_capacitance_range.min", "fall_capacitance_range.max")
                   if has_figure(pin_group, name)}
        kit_figures = {name: written_figure(shipped, shipped_pin, name)
                       for name in ("capacitance", "rise_capacitance", "fall_capacitance")}
        pins[pin] = {"ours": figures, "shipped": kit_figures, "points": {}}
        for edge in EDGES:
            figure = sidecar.get((pin, f"{edge}_capacitance"))
            if figure is None:
                raise ReportError(f"the sidecar of {short(cell)} names no point for {pin} {edge}_capacitance")
            key, point_slew, point_load = figure["state"]["key"], figure["slew"], figure["load"]
            pins[pin]["points"][edge] = (key, point_slew, point_load, figure["index"])
            work.setdefault(key, set()).add((point_slew, point_load,
                                             gaps_of(runs, key, point_slew, point_load)))
    timing = _timing(cell_group, CELLS[cell]["output"])
    arcs = {}
    delay_work = {}
    for entry in summary["slowest"]:
        if entry["pin"] != "CLK" or entry["timing_type"] != "rising_edge":
            continue
        key = entry["states"][0]["state"]
        edge = entry["output_edge"]
        for load in loads:
            arcs[(edge, load)] = {"state": key, "index": entry["states"][0]["index"],
                                  "delay": _lookup(ours.library, timing, f"cell_{edge}", slew, load),
                                  "transition": _lookup(ours.library, timing, f"{edge}_transition", slew, load)}
            delay_work.setdefault(key, set()).add((slew, load, gaps_of(runs, key, slew, load)))
    if sorted(edge for edge, _ in arcs) != sorted(EDGES * len(loads)):
        raise ReportError(f"{short(cell)}: the build names no slowest CLK state for each output edge")
    direct, capacitance_runs, _ = direct_runs(kit, shipped.library, cell, {k: sorted(v) for k, v in work.items()},
                                              folder / "direct_capacitance")
    timed, delay_runs, delay_wall = direct_runs(kit, shipped.library, cell,
                                                {k: sorted(v) for k, v in delay_work.items()},
                                                folder / "direct_delay")
    output = CELLS[cell]["output"]
    for pin in PINS:
        for edge, (key, point_slew, point_load, index) in pins[pin]["points"].items():
            record = direct[(key, point_slew, point_load)]["edges"][index]
            if record["edge"] != edge:
                raise ReportError(f"{short(cell)} {pin}: the direct run's edge {index} is {record['edge']}")
            pins[pin]["points"][edge] += (record["c"],)
    for (edge, load), arc in arcs.items():
        record = timed[(arc["state"], slew, load)]["edges"][arc["index"]]["outputs"][output]
        if record["behaviour"] != edge:
            raise ReportError(f"{short(cell)} {arc['state']}: the direct run's {output} did not {edge}")
        arc["direct_delay"], arc["direct_transition"] = record["delay"], record["transition"]
    return {"pins": pins, "arcs": arcs, "runs": delay_runs, "wall_s": delay_wall,
            "capacitance_runs": capacitance_runs}


def charlib_section(build, folder):
    from recap.bench.common import BenchError, load_library
    build, folder = Path(build), Path(folder)
    work = build / "charlib"
    try:
        kit = Kit()
        ours = load_library(build / "lib" / "recap_asap7_seq_R_TT.lib")
        shipped = load_library(kit.liberty)
        grids = {cell: grid(shipped.library, cell) for cell in CELLS}
    except (KitError, BenchError, LibertyError) as error:
        raise ReportError(f"CharLib comparison: {error}") from None
    conditions = ours.conditions
    findings = {"cells": {}, "ngspice": spice.ngspice_version()}
    for cell, (slew, loads) in grids.items():
        try:
            side = _our_side(build, kit, ours, shipped, cell, slew, loads, work / short(cell))
        except (LibertyError, BenchError, measure.MeasureError) as error:
            raise ReportError(f"CharLib comparison, our side of {short(cell)}: {error}") from None
        findings["cells"][cell] = {"slew": slew, "loads": loads, "ours": side}
    try:
        python, versions = install()
        findings["versions"] = versions
    except CharlibFailure as failure:
        findings["install"] = {"step": failure.step, "command": failure.command, "lines": failure.lines}
        findings["status"] = "failed"
        write_rows(folder / "charlib_capacitance.csv", CAPACITANCE_COLUMNS, capacitance_rows(findings))
        write_rows(folder / "charlib_delay.csv", DELAY_COLUMNS, delay_rows(findings))
        return section_lines(findings), findings
    for cell, (slew, loads) in grids.items():
        findings["cells"][cell]["charlib"] = charlib_cell(python, kit, conditions, cell, slew, loads,
                                                          work / short(cell) / "charlib")
    statuses = {entry["charlib"]["status"] for entry in findings["cells"].values()}
    findings["status"] = statuses.pop() if len(statuses) == 1 else "partial"
    write_rows(folder / "charlib_capacitance.csv", CAPACITANCE_COLUMNS, capacitance_rows(findings))
    write_rows(folder / "charlib_delay.csv", DELAY_COLUMNS, delay_rows(findings))
    return section_lines(findings), findings


def capacitance_rows(findings):
    rows = []
    for cell, entry in findings["cells"].items():
        for pin in PINS:
            written, fitted = charlib_capacitance(entry.get("charlib") or {}, pin)
            for edge in EDGES:
                ours = entry["ours"]["pins"][pin]
                key, slew, load, _, direct = ours["points"][edge]
                rows.append({"cell": cell, "pin": pin, "edge": edge, "charlib_written_ff": written,
                             "charlib_fit_ff": fitted, "ours_ff": ours["ours"][f"{edge}_capacitance"],
                             "least_ff": ours["ours"][f"{edge}_capacitance_range.min"],
                             "greatest_ff": ours["ours"][f"{edge}_capacitance_range.max"],
                             "shipped_ff": ours["shipped"][f"{edge}_capacitance"], "direct_ff": direct,
                             "state": key, "slew_ps": slew, "load_ff": load})
    return [_blank(row) for row in rows]


def delay_rows(findings):
    rows = []
    for cell, entry in findings["cells"].items():
        theirs = charlib_delays(entry["charlib"]) if entry.get("charlib") else {}
        for (edge, load), arc in sorted(entry["ours"]["arcs"].items()):
            delay, transition = theirs.get((edge, load), (None, None))
            rows.append({"cell": cell, "output_edge": edge, "slew_ps": entry["slew"], "load_ff": load,
                         "charlib_delay_ps": delay, "ours_delay_ps": arc["delay"],
                         "direct_delay_ps": arc["direct_delay"], "charlib_transition_ps": transition,
                         "ours_transition_ps": arc["transition"], "direct_transition_ps": arc["direct_transition"],
                         "state": arc["state"]})
    return [_blank(row) for row in rows]


def _blank(row):
    # A figure that CharLib did not give is an empty cell of the CSV
    return {name: "" if value is None else value for name, value in row.items()}


# LINES

def _ff(value):
    return "none" if value is None else f"{value:.3f} fF"


def _ps(value):
    return "none" if value is None else f"{value:.2f} ps"


def charlib_capacitance(outcome, pin):
    # Its figure as written and the value its own AC fit returned before it was written
    written = None
    if outcome.get("output") is not None:
        written = outcome["output"][outcome["cell"].upper()]["pins"].get(pin, {}).get("capacitance")
    fitted = [entry["farad"] * 1e15 for entry in outcome.get("log", {}).get("capacitance", [])
              if entry["pin"] == pin]
    return written, (fitted[0] if fitted else None)


def section_lines(findings):
    lines = ["## CharLib on DFFHQNx2 and DHLx1", ""]
    if "install" in findings:
        failure = findings["install"]
        lines += [f"CharLib could not be installed, so nothing of it was run. The step `{failure['step']}` ran "
                  f"`{failure['command']}` with ngspice {findings['ngspice']} and stopped with:", "", "```",
                  *failure["lines"], "```", "",
                  "What could still be made is our side alone: our figures, the shipped ones and direct runs "
                  "below, with no CharLib figure.", ""]
    else:
        versions = findings["versions"]
        first = next(iter(findings["cells"].values()))
        grids = "; ".join(f"{short(cell)} {', '.join(f'{load:g}' for load in entry['loads'])} fF"
                          for cell, entry in findings["cells"].items())
        lines += [f"CharLib {versions['charlib']} with PySpice {versions['PySpice']} from PyPI, in a virtual "
                  f"environment of its own, on ngspice {findings['ngspice']} through its shared library. The "
                  f"run was {findings['status']}.", "",
                  "What it needed to run here, all in the comparison's own files and applied to nothing else:", "",
                  "- a virtual environment of its own, because it pins numpy below 2 and liberty-parser 0.0.16;",
                  "- a shim that loads bsimcmg.osdi and sets one ngspice thread in each shared ngspice, takes "
                  "ngspice 45's notes on stderr for notes where PySpice 1.5 takes them for a failed command, "
                  "reads the `.meas` results from ngspice's output because PySpice 1.5 drops them, and stops "
                  "CharLib at a fixed count of ngspice runs;",
                  "- the prepared netlist of the cell (BSIM-CMG device names, resistors under 1 milli-ohm "
                  "merged), with the cell's own subckt moved to the top, because CharLib takes the first "
                  ".subckt line that names the cell and the kit puts the cell's PM_ subckts first;",
                  "- the cell name in capitals, because CharLib matches it against the netlist line in "
                  "capitals;",
                  f"- setup and hold ranges of {CONSTRAINT_RANGE_PS[0]} to {CONSTRAINT_RANGE_PS[1]} ps, because "
                  "its default of 0.1 to 1 is read in the library's time unit, and at 1 ps the clock pulse of "
                  "its initialising sequence is too short for DHLx1 to capture;",
                  f"- a slew of {first['charlib']['ramp']:g} ps, because its slew is the full rail-to-rail ramp "
                  f"and that ramp crosses the header's 10% and 90% one {first['slew']:g} ps slew apart.", "",
                  f"Its grid is one slew ({first['slew']:g} ps, the template's middle) and three loads of each "
                  f"cell's template ({grids}), held by a limit on ngspice runs, because CharLib drives the clock at its least slew whatever the data slew, and CI has a few "
                  "minutes for it. CharLib writes its setup constraint and a delay from the data edge; the "
                  "clock-to-output delay below is its cell delay less its setup constraint at the same point. "
                  "It describes DHLx1 as a rising-edge flop, as it has no latch. CharLib's results are not "
                  "edited.", ""]
        for cell, entry in findings["cells"].items():
            outcome = entry.get("charlib")
            if outcome and outcome["status"] != "complete":
                current = outcome["log"].get("current")
                place = (f", in the point of harness {current['harness']} at a {current['slew']:g} ps ramp and "
                         f"{current['load']:g} fF" if current else "")
                lines += [f"{short(cell)}: CharLib's run was {outcome['status']}. `{outcome['command']}` exited "
                          f"with {outcome['returncode']} after {len(outcome['log']['runs'])} ngspice runs{place}:",
                          "",
                          "```", *outcome["error"], "```", "",
                          "ngspice's own lines of the run that failed:", "", "```", *outcome["ngspice_error"], "```",
                          ""]
    lines += ["| cell | pin | edge | CharLib written | CharLib AC fit | ours | range | shipped | direct run | "
              "at state, slew, load |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, entry in findings["cells"].items():
        pins = entry["ours"]["pins"]
        outcome = entry.get("charlib") or {}
        for pin in PINS:
            written, fitted = charlib_capacitance(outcome, pin) if outcome else (None, None)
            for edge in EDGES:
                ours = pins[pin]["ours"]
                key, point_slew, point_load, _, direct = pins[pin]["points"][edge]
                span = (f"{ours[f'{edge}_capacitance_range.min']:.3f} to "
                        f"{ours[f'{edge}_capacitance_range.max']:.3f} fF")
                lines.append(f"| {short(cell)} | {pin} | {edge} | {_ff(written)} | {_ff(fitted)} | "
                             f"{_ff(ours[f'{edge}_capacitance'])} | {span} | "
                             f"{_ff(pins[pin]['shipped'][f'{edge}_capacitance'])} | {_ff(direct)} | "
                             f"{key}, {point_slew:g} ps, {point_load:g} fF |")
    lines += ["", "CharLib writes one capacitance a pin from a small-signal AC fit, the same for both edges, and "
              "no range. Its Liberty file gives 0.000000 for each, under capacitive_load_unit \"1\": PySpice 1.5 "
              "has no prefixed unit for fF (CharLib prints \"Prefixed unit not found for 1e-15 F\"), so the value "
              "stays in farads and is written with six decimals. The AC fit column is the value its method "
              "returned before writing, which the shim logs. Ours is the greatest of the edge over every state and grid point; the direct run "
              "repeats that point.", "",
              "Clock-to-output at the template's middle slew, against our written table and a direct run of the "
              "same state and point. Signoff's ngspice was not run for this section.", "",
              "| cell | output edge | load | CharLib delay | ours | direct | CharLib transition | ours | direct |",
              "|---|---|---|---|---|---|---|---|---|"]
    for cell, entry in findings["cells"].items():
        outcome = entry.get("charlib")
        theirs = charlib_delays(outcome) if outcome else {}
        for (edge, load), arc in sorted(entry["ours"]["arcs"].items()):
            delay, transition = theirs.get((edge, load), (None, None))
            lines.append(f"| {short(cell)} | {edge} | {load:g} fF | {_ps(delay)} | {_ps(arc['delay'])} | "
                         f"{_ps(arc['direct_delay'])} | {_ps(transition)} | {_ps(arc['transition'])} | "
                         f"{_ps(arc['direct_transition'])} |")
    lines += ["", "ngspice runs and wall time for the same clock-to-output tables, in this run:", "",
              "| cell | CharLib runs | CharLib wall | ours runs | ours wall |", "|---|---|---|---|---|"]
    for cell, entry in findings["cells"].items():
        outcome = entry.get("charlib")
        ours = entry["ours"]
        if outcome:
            table_runs = sum(point["runs"] for point in outcome["log"]["points"])
            charlib_runs = (f"{table_runs} transients and {len(outcome['log']['capacitance'])} AC "
                            f"(limit {outcome['limit']})")
            charlib_wall = f"{outcome['wall_s']:.1f} s"
        else:
            charlib_runs = charlib_wall = "not run"
        lines.append(f"| {short(cell)} | {charlib_runs} | {charlib_wall} | {ours['runs']} transients | "
                     f"{ours['wall_s']:.1f} s |")
    lines.append("")
    return lines


def charlib_summary(findings):
    lines = ["## CharLib", ""]
    if "install" in findings:
        return lines + [f"CharLib could not be installed: `{findings['install']['command']}` failed with "
                        f"`{findings['install']['lines'][0] if findings['install']['lines'] else 'no output'}`. "
                        "No CharLib figure is given.", ""]
    lines += [f"CharLib {findings['versions']['charlib']} with PySpice {findings['versions']['PySpice']} on "
              f"ngspice {findings['ngspice']}: the run was {findings['status']}.", "",
              "| cell | pin | CharLib AC fit | ours rise | ours fall | direct rise | direct fall |",
              "|---|---|---|---|---|---|---|"]
    for cell, entry in findings["cells"].items():
        outcome = entry["charlib"]
        for pin in PINS:
            written, fitted = charlib_capacitance(outcome, pin)
            points = entry["ours"]["pins"][pin]["points"]
            ours = entry["ours"]["pins"][pin]["ours"]
            lines.append(f"| {short(cell)} | {pin} | {_ff(fitted)} | {_ff(ours['rise_capacitance'])} | "
                         f"{_ff(ours['fall_capacitance'])} | {_ff(points['rise'][4])} | "
                         f"{_ff(points['fall'][4])} |")
    for cell, entry in findings["cells"].items():
        outcome = entry["charlib"]
        if outcome["status"] != "complete":
            lines += ["", f"{short(cell)}: CharLib's run was {outcome['status']}. It ended with "
                      f"`{outcome['error'][-1]}`, and ngspice printed `{' '.join(outcome['ngspice_error'][1:])}`."]
    gaps = []
    for entry in findings["cells"].values():
        arcs = entry["ours"]["arcs"]
        for key, (delay, transition) in charlib_delays(entry["charlib"]).items():
            if key in arcs:
                gaps.append((abs(delay - arcs[key]["delay"]), abs(transition - arcs[key]["transition"])))
    if gaps:
        lines += ["", f"At the {len(gaps)} clock-to-output points that CharLib finished, its delay is within "
                  f"{max(gap[0] for gap in gaps):.2f} ps of our table and its transition within "
                  f"{max(gap[1] for gap in gaps):.2f} ps."]
    else:
        lines += ["", "CharLib finished no clock-to-output point."]
    lines.append("")
    return lines
