import csv
import json
import multiprocessing
import shutil
import statistics
import subprocess
import traceback
from multiprocessing import connection
from pathlib import Path

from recap import stage, tree_fit
from recap.bench.common import BenchError
from recap.bench import score
from recap.bench.kit_cap import kit_cap
from recap.bench.stage import SLEW_AGREEMENT_PS
from recap.kit import KitError
from recap.liberty import LibertyError, read
from recap.measure import Conditions, MeasureError
from recap.tree_fit import TreeFitError
from recap.trees import TreeError, read_trees

# The reference's figures at 65 nm (Modeling Input Slew and Output Load Dependent Input Pin Capacitance of a
# CMOS Gate using RC-Branch Trees, Abstract and Introduction)
REFERENCE_SLEW_PCT = 55.0
REFERENCE_LOAD_PCT = 25.0
BIN_PCT = 1.0
MILLER_COLUMNS = ("cell", "pin", "edge", "state", "slew_ps", "load_ff", "switching_ff", "held_ff", "miller_ff")
VARIATION_COLUMNS = ("cell", "pin", "axis", "variation_pct", "state", "edge", "at")


class ReportError(Exception):
    pass


# COUNTS

def stage_transients(cells):
    # An inverter into each cell's clock pin, and the clock gate into flop clock pins
    return stage.transient_count(range(cells + 1))


def stage_points(cells):
    return (cells + 1) * len(stage.EDGES) * len(stage.SLEWS_PS)


def score_points(plans, count):
    # At most four tables a pin and four a timing group, each drawn count times
    return count * sum(4 * (len(plan.inputs) + len(plan.groups)) for plan in plans)


# FIGURES

def variation(values):
    # (greatest - least) / least over one axis, in percent
    if len(values) < 2:
        raise ReportError(f"a variation needs two values or more, not {len(values)}")
    least = min(values)
    if least <= 0.0:
        raise ReportError(f"a capacitance of {least} fF leaves no base for a variation")
    return 100.0 * (max(values) - least) / least


def bin_counts(values, width=BIN_PCT):
    # Bins of equal width from zero, each closed below and open above
    if not values:
        raise ReportError("no value to count")
    if min(values) < 0.0:
        raise ReportError("an error below zero is not a magnitude")
    top = int(max(values) // width) + 1
    counts = [0] * top
    for value in values:
        counts[int(value // width)] += 1
    return [index * width for index in range(top + 1)], counts


def worst(found):
    if not found:
        raise ReportError("no figure to rank")
    return max(found, key=lambda item: (item["variation_pct"], item["state"], item["edge"], item["at"]))


# MEASURED POINTS OF A PIN

def _summary(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def pin_series(summary, pin):
    # Pin capacitance of each state and edge of the pin at every point on the pin's axes
    data = summary["pins"][pin]
    slews, loads = set(data["slews"]), set(data["loads"])
    held = {entry["state"] for roles in data["held"].values() for entry in roles.values()}
    states = set(data["full"]) | held
    series = {}
    for run in summary["runs"]:
        if run["state"] not in states or run["slew"] not in slews or run["load"] not in loads:
            continue
        for index, record in enumerate(run["edges"]):
            series.setdefault((run["state"], index, record["edge"]), {})[(run["slew"], run["load"])] = record["c"]
    if not series:
        raise ReportError(f"{summary['cell']} {pin}: no measured point on the pin's axes")
    return series


def pin_variation(summary, pin, axis):
    # Worst variation over one axis, taken at each value of the other axis where two points or more exist
    found = []
    for (state, _, edge), points in pin_series(summary, pin).items():
        others = sorted({point[1 if axis == "slew" else 0] for point in points})
        for other in others:
            values = [value for point, value in sorted(points.items())
                      if point[1 if axis == "slew" else 0] == other]
            if len(values) >= 2:
                found.append({"cell": summary["cell"], "pin": pin, "axis": axis, "variation_pct": variation(values),
                              "state": state, "edge": edge, "at": other})
    return worst(found)


def variations(summaries):
    rows = []
    for summary in summaries:
        for pin in summary["pins"]:
            for axis in ("slew", "load"):
                rows.append(pin_variation(summary, pin, axis))
    return rows


def median_pin(rows, axis):
    values = [row["variation_pct"] for row in rows if row["axis"] == axis]
    if not values:
        raise ReportError(f"no pin varies over {axis}")
    return statistics.median(values)


# MILLER PART

def read_miller(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not rows or tuple(rows[0]) != MILLER_COLUMNS:
        raise ReportError(f"{path} is not a Miller table with the columns {', '.join(MILLER_COLUMNS)}")
    try:
        return [{**row, **{name: float(row[name]) for name in MILLER_COLUMNS[4:]}} for row in rows]
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from None


def miller_over_load(rows):
    # For each pin, edge and state, the Miller part across the load axis at the middle of the measured slews
    grouped = {}
    for row in rows:
        grouped.setdefault((row["cell"], row["pin"], row["edge"], row["state"]), []).append(row)
    table = []
    for (cell, pin, edge, state), found in sorted(grouped.items()):
        slews = sorted({row["slew_ps"] for row in found})
        slew = slews[(len(slews) - 1) // 2]
        line = sorted((row["load_ff"], row["miller_ff"]) for row in found if row["slew_ps"] == slew)
        if len(line) < 2:
            raise ReportError(f"{cell} {pin} {edge} {state}: {len(line)} loads at {slew} ps, not an axis")
        table.append({"cell": cell, "pin": pin, "edge": edge, "state": state, "slew_ps": slew,
                      "loads": [load for load, _ in line], "miller": [value for _, value in line]})
    if not table:
        raise ReportError("the Miller table holds no switching state")
    return table


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def histogram_png(values, title, path):
    edges, counts = bin_counts(values)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.bar(edges[:-1], counts, width=BIN_PCT, align="edge", edgecolor="black")
    axes.set_xlabel("error against the shipped library (%)")
    axes.set_ylabel("capacitance figures")
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    if not Path(path).is_file():
        raise ReportError(f"{path} was not written")
    return edges, counts


def miller_png(table, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for line in table:
        axes.plot(line["loads"], line["miller"], marker=".",
                  label=f"{line['cell'].split('_ASAP7_')[0]} {line['pin']} {line['edge']}")
    axes.set_xscale("log")
    axes.set_xlabel("output load (fF)")
    axes.set_ylabel("Miller part (fF)")
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    if not Path(path).is_file():
        raise ReportError(f"{path} was not written")


def write_rows(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


# REPORT

def capacitance_section(library, shipped, folder):
    try:
        middle, rows = kit_cap(library, shipped, folder / "capacitance_errors.csv")
    except BenchError as error:
        raise ReportError(f"capacitance figures: {error}") from None
    lines = ["## Capacitance figures against the shipped library", "",
             "Every written capacitance, rise and fall capacitance and range end of every input pin, against the "
             "same figure of the shipped library.", "",
             "| cell | figures | median error | worst error | worst figure |", "|---|---|---|---|---|"]
    cells = sorted({row["cell"] for row in rows})
    for cell in cells + [None]:
        found = [row for row in rows if cell is None or row["cell"] == cell]
        top = max(found, key=lambda row: (row["err_pct"], row["pin"], row["figure"]))
        name = cell.split("_ASAP7_")[0] if cell else "library"
        histogram_png([row["err_pct"] for row in found], f"{name}: capacitance error",
                      folder / f"capacitance_{name}.png")
        lines.append(f"| {name} | {len(found)} | {statistics.median(row['err_pct'] for row in found):.2f}% | "
                     f"{top['err_pct']:.2f}% | {top['cell'].split('_ASAP7_')[0]} {top['pin']} {top['figure']} |")
    lines += ["", "![library](capacitance_library.png)", ""]
    return lines, {"median_pct": middle, "figures": len(rows)}


def variation_section(summaries, folder):
    rows = variations(summaries)
    write_rows(folder / "variation.csv", VARIATION_COLUMNS, rows)
    lines = ["## Variation of pin capacitance with slew and load", "",
             "For each input pin, edge and state whose table we measured, the variation over one axis is "
             "(greatest - least) / least of the pin capacitance along that axis, taken at each value of the "
             "other axis. The table gives the worst over the pin's states, edges and values of the other axis. "
             "Pins with no timing group were measured over load at the middle slew and two loads only (the "
             "held-state load check).", "",
             "| cell | pin | with slew | state, edge, at load (fF) | with load | state, edge, at slew (ps) |",
             "|---|---|---|---|---|---|"]
    for summary in summaries:
        for pin in summary["pins"]:
            slew, load = (next(row for row in rows if row["cell"] == summary["cell"] and row["pin"] == pin
                               and row["axis"] == axis) for axis in ("slew", "load"))
            lines.append(f"| {summary['cell'].split('_ASAP7_')[0]} | {pin} | {slew['variation_pct']:.1f}% | "
                         f"{slew['state']}, {slew['edge']}, {slew['at']:g} | {load['variation_pct']:.2f}% | "
                         f"{load['state']}, {load['edge']}, {load['at']:g} |")
    findings = {}
    for axis, reference in (("slew", REFERENCE_SLEW_PCT), ("load", REFERENCE_LOAD_PCT)):
        top = worst([row for row in rows if row["axis"] == axis])
        findings[axis] = {"worst": top, "median_pct": median_pin(rows, axis), "reference_pct": reference}
    lines += ["", "## The reference's figures on ASAP7", "",
              "The disclosure on RC-branch trees (Abstract and Introduction) found at 65 nm that pin capacitance "
              "varied by up to 55% with input slew and 25% with output load. These are findings of ours on the "
              "same definition as above, not pass marks.", "",
              "| axis | 65 nm | worst pin here | where | median pin here |", "|---|---|---|---|---|"]
    for axis, found in findings.items():
        top = found["worst"]
        lines.append(f"| {axis} | {found['reference_pct']:g}% | {top['variation_pct']:.1f}% | "
                     f"{top['cell'].split('_ASAP7_')[0]} {top['pin']}, {top['state']}, {top['edge']} | "
                     f"{found['median_pct']:.1f}% |")
    lines.append("")
    return lines, findings


def miller_section(miller_csv, folder):
    table = miller_over_load(read_miller(miller_csv))
    miller_png(table, folder / "miller.png")
    rows = [{"cell": line["cell"], "pin": line["pin"], "edge": line["edge"], "state": line["state"],
             "slew_ps": line["slew_ps"], "least_ff": min(line["miller"]), "greatest_ff": max(line["miller"]),
             "at_least_load_ff": line["miller"][0], "at_greatest_load_ff": line["miller"][-1]} for line in table]
    write_rows(folder / "miller_over_load.csv", tuple(rows[0]), rows)
    lines = ["## Miller part", "",
             "The Miller part is a switching state's pin capacitance minus that of the greatest held state of the "
             "same pin and edge at the same slew. The table gives it across the load axis at the middle of the "
             "pin's slews, for the state of each pin and edge whose Miller part is greatest.", "",
             "| cell | pin | edge | state | slew (ps) | least load | greatest load | range over load |",
             "|---|---|---|---|---|---|---|---|"]
    picked = {}
    for row in rows:
        key = (row["cell"], row["pin"], row["edge"])
        if key not in picked or (abs(row["greatest_ff"]), row["state"]) > (abs(picked[key]["greatest_ff"]),
                                                                        picked[key]["state"]):
            picked[key] = row
    for row in picked.values():
        lines.append(f"| {row['cell'].split('_ASAP7_')[0]} | {row['pin']} | {row['edge']} | {row['state']} | "
                     f"{row['slew_ps']:g} | {row['at_least_load_ff']:.3f} fF | {row['at_greatest_load_ff']:.3f} fF | "
                     f"{row['least_ff']:.3f} to {row['greatest_ff']:.3f} fF |")
    lines += ["", "![Miller part](miller.png)", ""]
    return lines, list(picked.values())


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise ReportError("git is not on PATH, so the report cannot name its commit") from None
    if result.returncode != 0:
        raise ReportError(f"git cannot name the commit: {result.stderr.strip()}")
    return result.stdout.strip()


def build_report(build, shipped, sections, command):
    # Every section must be written; the first that cannot be stops the report and names itself
    build = Path(build).resolve()
    folder = build / "report"
    staging = build / "report.partial"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    library = build / "lib" / "recap_asap7_seq_R_TT.lib"
    summaries = [_summary(path) for path in sorted((build / "char").glob("*_ASAP7_*.json"))]
    if not summaries:
        raise ReportError(f"{build / 'char'} holds no cell summary; run recap lib first")
    made = commit()
    lines = ["# Recap report", "", f"Made by `{command}` at commit {made} from the build in `{build}`.", ""]
    findings = {"commit": made, "command": command}
    steps = [("capacitance", lambda: capacitance_section(library, shipped, staging)),
             ("trees", lambda: trees_section(build, summaries, shipped, staging)),
             ("variation", lambda: variation_section(summaries, staging)),
             ("miller", lambda: miller_section(build / "char" / "miller.csv", staging))]
    try:
        with SectionProcesses(sections, build, staging) as studies:
            for name, step in steps:
                try:
                    section_lines, findings[name] = step()
                except (ReportError, BenchError, OSError, TreeFitError) as error:
                    raise ReportError(f"section {name}: {error}") from None
                lines += section_lines
            for name, (section_lines, found) in studies.outcomes():
                lines += section_lines
                findings[name] = found
    except ReportError:
        shutil.rmtree(staging)
        raise
    (staging / "report.md").write_text("\n".join(lines) + "\n")
    if folder.exists():
        shutil.rmtree(folder)
    staging.rename(folder)
    return folder / "report.md", findings


# SECTIONS AT ONCE

def _section_process(call, build, staging, sender):
    try:
        sender.send(("done", call(build, staging)))
    except (ReportError, BenchError, OSError) as error:
        sender.send(("failed", str(error)))
    except Exception:
        sender.send(("failed", f"crashed: {traceback.format_exc().strip().splitlines()[-1]}"))
    finally:
        sender.close()


class SectionProcesses:
    # Each study runs in a process of its own, forked before this process or any study starts a pool, so that
    # the serial runs and the CharLib check overlap the others' transients. The first study to fail ends the
    # others, and so does leaving the block early.
    def __init__(self, sections, build, staging):
        self.sections = list(sections)
        self.build, self.staging = build, staging
        self.started = {}
        self.finished = False

    def __enter__(self):
        context = multiprocessing.get_context("fork")
        for name, call in self.sections:
            receiver, sender = context.Pipe(duplex=False)
            process = context.Process(target=_section_process, args=(call, self.build, self.staging, sender))
            process.start()
            sender.close()
            self.started[receiver] = (name, process)
        return self

    def outcomes(self):
        found = {}
        waiting = list(self.started)
        while waiting:
            for receiver in connection.wait(waiting):
                waiting.remove(receiver)
                name, process = self.started[receiver]
                try:
                    state, value = receiver.recv()
                except EOFError:
                    process.join()
                    state, value = "failed", f"its process ended with exit code {process.exitcode} and no result"
                if state != "done":
                    raise ReportError(f"section {name}: {value}")
                found[name] = value
        self.finished = True
        return [(name, found[name]) for name, _ in self.sections]

    def __exit__(self, *failure):
        for receiver, (_, process) in self.started.items():
            if not self.finished:
                process.terminate()
            process.join()
            receiver.close()
        return False


def write_doc(findings, sections, path):
    # The short committed copy: the figures of this run, with the commit and command that made them
    capacitance = findings["capacitance"]
    lines = ["# Recap report", "",
             f"These figures come from `{findings['command']}` at commit {findings['commit']}, on the library "
             "that the same commit builds. The full report, with every table, figure and CSV, is "
             "`build/report/report.md`.", "",
             "## Capacitance against the shipped library", "",
             f"The median error of the {capacitance['figures']} written capacitance figures is "
             f"{capacitance['median_pct']:.2f}%.", "",
             "## The reference's figures on ASAP7", "",
             "| axis | 65 nm, from the reference | worst pin here | where | median pin here |",
             "|---|---|---|---|---|"]
    for axis, found in findings["variation"].items():
        top = found["worst"]
        lines.append(f"| {axis} | {found['reference_pct']:g}% | {top['variation_pct']:.1f}% | "
                     f"{top['cell'].split('_ASAP7_')[0]} {top['pin']}, {top['state']}, {top['edge']} | "
                     f"{found['median_pct']:.1f}% |")
    lines += ["", "## Miller part at the middle slew", "", "| cell | pin | edge | at the least load | at the greatest load |",
              "|---|---|---|---|---|"]
    for row in findings["miller"]:
        lines.append(f"| {row['cell'].split('_ASAP7_')[0]} | {row['pin']} | {row['edge']} | "
                     f"{row['at_least_load_ff']:.3f} fF | {row['at_greatest_load_ff']:.3f} fF |")
    lines.append("")
    for name, summarise in sections:
        lines += summarise(findings[name])
    path = Path(path)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    return path


# RC-BRANCH TREES

TREES_NAME = "recap_asap7_seq_R_TT_trees.json"


def trees_section(build, summaries, shipped, folder):
    try:
        conditions = Conditions.from_library(read(shipped).library)
    except (LibertyError, MeasureError) as error:
        raise ReportError(f"the shipped library's header: {error}") from None
    try:
        data = json.loads((build / "trees" / TREES_NAME).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read the trees of the build: {error}") from None
    rows, worst_pins = tree_fit.linear_study({summary["cell"]: summary for summary in summaries}, conditions)
    write_rows(folder / "linear_trees.csv", ("cell", "pin", "branches", "q1", "q2", "q3", "worst"), worst_pins)
    pins = sorted({(row["cell"], row["pin"]) for row in worst_pins})
    by_pin = {(row["cell"], row["pin"], row["branches"]): row for row in worst_pins}
    kept = {}
    for tree in data["trees"]:
        kept.setdefault((tree["cell"], tree["pin"]), set()).add(tree["edge"])
    lines = ["## RC-branch trees", "",
             f"The fit wrote {len(data['trees'])} trees and left {len(data['misses'])} pins and edges out as "
             "misses. Each written tree reproduces Q1, Q2 and Q3 of its grid point exactly, and tree_pin and "
             "tree_stage judge it at points that no fit used.", ""]
    if data["misses"]:
        lines += ["| cell | pin | edge | miss |", "|---|---|---|---|"]
        lines += [f"| {miss['cell'].split('_ASAP7_')[0]} | {miss['pin']} | {miss['edge']} | {miss['reason']} |"
                  for miss in data["misses"]]
        lines.append("")
    lines += ["The reference's slew-independent linear tree, a capacitor at the pin and one or two RC branches "
              "for each pin, edge and load, fitted by least squares to the same charges, misses them by the "
              "worst errors below over the pin's edges and loads, in % of each window's charge. The tail's charge "
              "Q3 is small, so its share of a small error is large. `linear_trees.csv` holds every pin.", "",
              "| cell | pin | one branch, Q1 and Q2 (%) | one branch, Q3 (%) | two branches, Q1 and Q2 (%) | "
              "two branches, Q3 (%) | edges with our tree |", "|---|---|---|---|---|---|---|"]
    skipped = sorted({(row["cell"], row["pin"], row["edge"]) for row in rows if row["branches"] is None})
    for cell, pin in pins:
        one, two = by_pin.get((cell, pin, 1)), by_pin.get((cell, pin, 2))
        lines.append(f"| {cell.split('_ASAP7_')[0]} | {pin} | {max(one['q1'], one['q2']):.1f} | {one['q3']:.1f} | "
                     f"{max(two['q1'], two['q2']):.1f} | {two['q3']:.1f} | "
                     f"{', '.join(sorted(kept.get((cell, pin), ()))) or 'none'} |")
    lines.append("")
    if skipped:
        lines += ["The linear tree is not fitted where a window charge of the kept states is zero or less, at some "
                  "load of " + ", ".join(f"{cell.split('_ASAP7_')[0]} {pin} {edge}" for cell, pin, edge in skipped)
                  + ".", ""]
    return lines, {"trees": len(data["trees"]), "misses": data["misses"], "linear": worst_pins,
                   "skipped": skipped}


def trees_summary(found):
    lines = ["## RC-branch trees", "",
             f"The fit wrote {found['trees']} trees and left {len(found['misses'])} pins and edges out as misses.", ""]
    if found["misses"]:
        lines += ["| cell | pin | edge | miss |", "|---|---|---|---|"]
        lines += [f"| {miss['cell'].split('_ASAP7_')[0]} | {miss['pin']} | {miss['edge']} | {miss['reason']} |"
                  for miss in found["misses"]]
        lines.append("")
    ramp, tail = {}, {}
    for row in found["linear"]:
        ramp[row["branches"]] = max(ramp.get(row["branches"], 0.0), row["q1"], row["q2"])
        tail[row["branches"]] = max(tail.get(row["branches"], 0.0), row["q3"])
    lines += [f"The reference's slew-independent linear tree misses Q1 and Q2 by up to {ramp.get(1, 0.0):.1f}% with "
              f"one branch and {ramp.get(2, 0.0):.1f}% with two over every pin, and the small tail charge Q3 by up "
              f"to {tail.get(1, 0.0):.1f}% and {tail.get(2, 0.0):.1f}%.", ""]
    return lines


# STAGE DELAY

CLOCK_GATE_CASE = "ICGx2 GCLK"


def _clock_gate_table(rows):
    lines = ["| edge | input slew (ps) | model | delay (ps) | slew (ps) |", "|---|---|---|---|---|"]
    for row in rows:
        delay, slew = f"{row['delay_ps']:.3f}", f"{row['slew_ps']:.3f}"
        if row["model"] != "pins":
            delay += f" ({row['delay_error_ps']:+.3f})"
            slew += f" ({row['slew_error_ps']:+.3f})"
        lines.append(f"| {row['edge']} | {row['input_slew_ps']:g} | {row['model']} | {delay} | {slew} |")
    return lines


def stage_section(build, folder, jobs):
    library = build / "lib" / "recap_asap7_seq_R_TT.lib"
    try:
        written_trees = read_trees(build / "trees" / tree_fit.FITTED_FOLDER / TREES_NAME)
    except TreeError as error:
        raise ReportError(str(error)) from None
    try:
        rows = stage.stage_study(library, build / "lib" / "cells", build / "stage", jobs, trees=written_trees)
        stage.write_stage_csv(rows, folder / "stage.csv")
        timed = stage.calculator_study(library, build / "stage" / "sta", stage=rows)
        stage.write_calculator_csv(timed, folder / "calculators.csv", folder / "calculator_verdicts.csv")
        verdicts = stage.tables_read(timed)
    except stage.StageError as error:
        raise ReportError(str(error)) from None
    gate = [row for row in rows if row["case"].startswith(CLOCK_GATE_CASE)]
    if not gate:
        raise ReportError(f"the stage study has no {CLOCK_GATE_CASE} case")
    lines = ["## Stage delay with each load model", "",
             "A kit driver drives the receiver through a short net in ngspice, loaded in turn by the real "
             "receiver pins, by a capacitor equal to the written capacitance, by each range end, and by a "
             "two-piece load that follows receiver_capacitance1 up to the delay threshold and "
             "receiver_capacitance2 after it, and by the RC-branch tree of the pin as fitted, before the benches' "
             "list left any out, where the fit made one. The "
             "two-piece load and the tree are looked up at the receiver slew of their own "
             "run, in rounds from the lumped capacitance's slew until that slew moves by under "
             f"{SLEW_AGREEMENT_PS:g} ps, as a delay calculator must do. The table gives the 50% delay and the 10 to "
             "90% slew at the receiver input for each model, with its error against the real pins in brackets, "
             "for the clock "
             f"gate's GCLK driving {gate[0]['receivers']} DFFHQNx2 CLK pins. `stage.csv` holds every case.", "",
             *_clock_gate_table(gate)]
    worst_rows = {}
    for row in rows:
        if row["model"] == "pins":
            continue
        if row["model"] not in worst_rows or abs(row["delay_error_ps"]) > abs(worst_rows[row["model"]]["delay_error_ps"]):
            worst_rows[row["model"]] = row
    worst_slews = {}
    for row in rows:
        if row["model"] != "pins" and (row["model"] not in worst_slews
                                       or abs(row["slew_error_ps"]) > abs(worst_slews[row["model"]]["slew_error_ps"])):
            worst_slews[row["model"]] = row
    lines += ["", "| model | cases | worst delay error (ps) | its case | worst slew error (ps) | its case |",
              "|---|---|---|---|---|---|"]
    for model, row in worst_rows.items():
        other = worst_slews[model]
        count = sum(1 for found in rows if found["model"] == model)
        lines.append(f"| {model} | {count} | {row['delay_error_ps']:+.3f} | {row['case']} {row['edge']} "
                     f"{row['input_slew_ps']:g} ps | {other['slew_error_ps']:+.3f} | {other['case']} "
                     f"{other['edge']} {other['input_slew_ps']:g} ps |")
    left = sorted({(row["case"], row["edge"]) for row in rows if row["model"] == "capacitance"}
                  - {(row["case"], row["edge"]) for row in rows if row["model"] == "tree"})
    if left:
        lines += ["", "The fit made no tree for these cases, so they have no tree row: "
                  + ", ".join(f"{case} {edge}" for case, edge in left) + "."]
    lines += ["", "### OpenSTA's delay calculators", "",
              "OpenSTA timed the clock-gate stage with each delay calculator on the written library, on the same "
              "library without the timing groups' receiver tables, without any receiver table, and with the "
              "receiver pin's capacitance doubled as a control. A calculator reads a set of tables when removing "
              "it moves a delay or slew at the receiver.", "",
              "| calculator | reads timing-group tables | reads pin-level tables | largest change (ps) | "
              "moves with the capacitance |", "|---|---|---|---|---|"]
    for verdict in verdicts:
        lines.append(f"| {verdict['calculator']} | {'yes' if verdict['reads_timing_tables'] else 'no'} | "
                     f"{'yes' if verdict['reads_pin_tables'] else 'no'} | {verdict['largest_table_change_ps']:.4f} | "
                     f"{'yes' if verdict['sees_capacitance'] else 'no'} |")
    lines.append("")
    return lines, {"clock_gate": gate, "worst": worst_rows, "worst_slew": worst_slews, "verdicts": verdicts}


def stage_summary(found):
    lines = ["## Stage delay, clock-gate case", "",
             "ICGx2 GCLK driving DFFHQNx2 CLK pins: delay and slew at the receiver for each load model, with the "
             "error against the real pins in brackets.", "", *_clock_gate_table(found["clock_gate"]), "",
             "Worst errors of each load model over every case of the study:", "",
             "| model | worst delay error (ps) | worst slew error (ps) |", "|---|---|---|"]
    for model, row in found["worst"].items():
        lines.append(f"| {model} | {row['delay_error_ps']:+.3f} | {found['worst_slew'][model]['slew_error_ps']:+.3f} |")
    readers = [v["calculator"] for v in found["verdicts"] if v["reads_timing_tables"] or v["reads_pin_tables"]]
    lines += ["", "Calculators of OpenSTA that read the receiver tables in this run: "
              + (", ".join(readers) if readers else "none") + ".", ""]
    return lines


# RANDOM OFF-GRID SCORE

def score_section(build, folder, seed, count, jobs):
    try:
        top, rows = score.score(build / "lib" / "recap_asap7_seq_R_TT.lib", build / "lib" / "cells", seed, count,
                                folder=build / "verify", jobs=jobs, cache=build / "rx_cache")
    except (BenchError, LibertyError, MeasureError, KitError) as error:
        raise ReportError(str(error)) from None
    above = [row for row in rows if row["ratio"] > 1.0]
    write_rows(folder / "score.csv", score.COLUMNS, rows)
    lines = ["## Random off-grid score", "",
             f"`recap verify --seed {seed} --points {count}` drew {count} random point(s) inside the intervals of "
             f"every receiver table of the library, {len(rows)} points in all, and ran each in the table's own "
             "state. The ratio is the rx bench's, the error over max(5% of the direct value, 0.02 fF). It is a "
             "score and gates nothing.", "",
             f"The worst ratio is {top['ratio']:.3f}, at {top['cell'].split('_ASAP7_')[0]} {top['table']}, "
             f"{top['slew']:.2f} ps and {top['load']:.3f} fF (written {top['written']:.4f} fF, direct "
             f"{top['direct']:.4f} fF). {len(above)} point(s) lie above the bound.", ""]
    for row in above:
        lines.append(f"- above the bound: {row['cell']} {row['table']} at {row['slew']:.2f} ps and "
                     f"{row['load']:.3f} fF, ratio {row['ratio']:.3f}")
    return lines, {"seed": seed, "count": count, "points": len(rows), "top": top, "above": above}


def score_summary(found):
    top = found["top"]
    return ["## Random off-grid score", "",
            f"With seed {found['seed']} and {found['count']} point(s) a table, {found['points']} points: worst "
            f"ratio {top['ratio']:.3f} at {top['cell'].split('_ASAP7_')[0]} {top['table']}, "
            f"{len(found['above'])} above the bound.", ""]
