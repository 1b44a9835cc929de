import argparse
import os
import re
import shutil
import statistics
import sys
import tempfile
import time
import tomllib
from pathlib import Path

from recap import budget, characterise, charlib, libgen, measure, report, tree_fit
from recap.bench import command as bench_command
from recap.bench import score, tree_stage
from recap.bench.common import EDGES
from recap.characterise import CharacteriseError
from recap.kit import CELL_SUFFIX, CORNERS, FLAVOURS, Kit, KitError
from recap.liberty import Attribute, LibertyError, quote, read, unquote, write_file
from recap.liberty import command as liberty_command
from recap.libgen import LibgenError
from recap.logic import LogicError
from recap.measure import MeasureError
from recap.netlist import NetlistError, extract
from recap.report import ReportError
from recap.spice import SpiceError
from recap.tree_fit import TreeFitError
from recap.trees import TreeError

REPORT_SEED = 17
REPORT_POINTS = 1
LIBRARY_CELLS = ("ICGx2", "DFFHQNx2", "DFFLQNx1", "DHLx1", "SDFHx1", "DFFASRHQNx1")
# Stages whose planned counts are exact; the plans of the others are worst cases
EXACT_STAGES = ("nominal", "held", "one_d")
FAILURES = (CharacteriseError, KitError, LibertyError, LibgenError, LogicError, MeasureError,
            NetlistError, ReportError, SpiceError, TreeError, TreeFitError)
COMMITTED_TREES = Path("liberty")


def _kit(arguments):
    return Kit(name=arguments.kit, flavour=arguments.flavour, corner=arguments.corner)


def _cells(kit, arguments):
    # Cells go in library order, so that any order of the same names builds the same files
    order = {kit.cell(name): number for number, name in enumerate(LIBRARY_CELLS)}
    named = dict.fromkeys(kit.cell(name) for name in (arguments.cells or LIBRARY_CELLS))
    cells = sorted(named, key=lambda cell: order.get(cell, len(order)))
    kit.confirm_cells(cells)
    return cells


def _short(cell):
    return cell.split(CELL_SUFFIX)[0]


# FILES OF A BUILD

def _mark_partial(path, note):
    document = read(path)
    earlier = document.library.attribute("comment")
    document.library.remove("comment")
    text = f"{unquote(earlier).rstrip('. ')}. {note}" if earlier else note
    document.library.items.insert(0, Attribute("comment", quote(text)))
    write_file(document, path)


def _cell_files(folder, cell):
    # What recap lib writes for a cell, in this build or an earlier one
    pattern = re.compile(rf"{re.escape(cell)}(\.[0-9]+)?\.lib|{re.escape(cell)}\.json")
    return [path for path in folder.glob(f"{cell}.*") if pattern.fullmatch(path.name)]


def _replace_files(staging, output, cells):
    # The built cells' files of an earlier build go, and nothing else in the output does
    (output / "cells").mkdir(parents=True, exist_ok=True)
    for cell in cells:
        for path in _cell_files(output / "cells", cell):
            path.unlink()
    for path in sorted((staging / "cells").iterdir()):
        os.replace(path, output / "cells" / path.name)
    for path in sorted(staging.glob("*.lib")):
        os.replace(path, output / path.name)


# COMMANDS

def command_plan(arguments):
    kit = _kit(arguments)
    cells = _cells(kit, arguments)
    shipped = read(kit.liberty)
    try:
        faults = tomllib.loads(Path(arguments.signoff).read_text()).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the faults of {arguments.signoff}: {error}") from None
    netlist = Path(kit.netlist).read_text()
    print(f"kit: {kit.name}, flavour {kit.flavour}, corner {kit.corner}, library {kit.library_name}")
    print(f"kit: models {kit.models}")
    print(f"kit: netlist {kit.netlist}")
    print(f"kit: shipped library {kit.liberty}")
    print(f"counts: {', '.join(EXACT_STAGES[:-1])} and {EXACT_STAGES[-1]} are exact; grid and refinement are worst "
          f"cases, with every allowed state on the whole grid and {characterise.MAX_INSERTED} points inserted on "
          f"each axis")
    totals = {stage: 0 for stage in characterise.LIMITS}
    seconds = 0.0
    plans = []
    work = []
    for cell in cells:
        plan = characterise.plan_cell(shipped.library, cell, extract(netlist, cell))
        plans.append(plan)
        counts = characterise.planned_counts(plan)
        print(f"{cell}: " + ", ".join(_planned(stage, count) for stage, count in counts.items()))
        print(f"{cell}: states " + ", ".join(
            f"{pin} {len(plan.enumerated(pin))}" + (f" ({len(plan.states[pin])} after pruning)"
                                                     if plan.twins[pin] else "") for pin in plan.inputs))
        for stage, count in counts.items():
            totals[stage] += count
        bench = characterise.rx_counts(plan)
        faults_run = characterise.fault_counts(plan, faults, Path(arguments.signoff).parent.parent)
        merged, full = characterise.rate(cell)
        cost = (sum(counts.values()) + bench["rx"] + sum(faults_run.values())) * merged + bench["rx_full"] * full
        seconds += cost
        print(f"{cell}: rx bench at most {bench['rx']} direct runs and {bench['rx_full']} on the full netlist; "
              f"faults {sum(faults_run.values())} transients"
              + (f" ({', '.join(f'{name} {count}' for name, count in faults_run.items())})" if faults_run else "")
              + f"; at {merged:g} s a transient ({full:g} s on the full netlist) at most "
              f"{cost / 60:.0f} core-minutes")
        built, recorded = budget.lib_counts(cell, counts, Path("build", "char"))
        # a fault that rebuilds the cell runs what the build ran and its rx bench again
        rebuilt = len(faults_run) * (sum(built.values()) + bench["rx"])
        # tree_pin runs nine off-grid points of a pin and edge with load-indexed tables, three of one without
        tree_points = sum(len(EDGES) * (9 if plan.two_dimensional(pin) else 3) for pin in plan.inputs)
        work.append(budget.CellWork(cell, built, recorded, bench["rx"], rebuilt,
                                    report.score_points([plan], REPORT_POINTS),
                                    budget.measured_rate(cell, Path("build", "char")), tree_points))
    limits = characterise.LIMITS
    print("library: " + ", ".join(_planned(stage, count) + (f" (limit {limits[stage]})" if stage in EXACT_STAGES
                                                            else "") for stage, count in totals.items()))
    print(f"library: the grid and refinement limits of {limits['grid']} and {limits['refinement']} hold the "
          f"transients run, and recap lib refuses a plan whose {', '.join(EXACT_STAGES[:-1])} or {EXACT_STAGES[-1]} "
          f"count passes its limit")
    charlib_runs = len(charlib.CELLS) * charlib.run_limit(charlib.LOAD_INDICES)
    stage_points = report.stage_points(len(cells))
    print(f"report: stage study at most {report.stage_transients(len(cells))} transients, random score at most "
          f"{report.score_points(plans, REPORT_POINTS)} points, CharLib at most {charlib_runs} ngspice runs")
    print(f"trees: tree_pin at most {sum(cell.tree_points for cell in work)} direct runs, tree_stage at most "
          f"{tree_stage.transient_count(stage_points)} transients")
    print(f"library: at most {seconds / 60:.0f} core-minutes of transients, {seconds / 120:.0f} minutes on 2 cores")
    print("\n".join(budget.lines(budget.estimates(work, stage_points, charlib_runs, stage_points))))
    beyond = [stage for stage in EXACT_STAGES if totals[stage] > limits[stage]]
    for stage in beyond:
        print(f"recap: error: the {stage} stage plans {totals[stage]} transients, over its limit {limits[stage]}, "
              f"so recap lib would stop before any run", file=sys.stderr)
    return 1 if beyond else 0


def _planned(stage, count):
    return f"{stage} {count}" if stage in EXACT_STAGES else f"{stage} at most {count}"


def command_lib(arguments):
    kit = _kit(arguments)
    cells = _cells(kit, arguments)
    full = cells == [kit.cell(name) for name in LIBRARY_CELLS]
    shorts = "_".join(_short(cell) for cell in cells)
    name = kit.library_name if full else f"{kit.library_name}_{shorts}"
    build = Path(arguments.build)
    output = build / "lib"
    shipped = read(kit.liberty)
    started = time.monotonic()
    summaries = characterise.characterise(kit, shipped.library, cells, build, arguments.jobs)

    # files of this run staged beside the output, then moved into it
    build.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="lib.", suffix=".partial", dir=build))
    try:
        grids = libgen.library_grids(summaries.values())
        paths = [path for cell in cells for path in
                 libgen.write_cell(shipped, summaries[cell], kit, staging / "cells", kit.library_name, grids)]
        library = libgen.write_library(paths, staging / f"{name}.lib", kit.library_name)
        if not full:
            _mark_partial(library, f"A library of {', '.join(cells)} only, not the full library {kit.library_name}.")
        libgen.write_picofarad_copy(library, staging / f"{name}_pf.lib")
        miller = build / "char" / ("miller.csv" if full else f"miller_{shorts}.csv")
        rows = libgen.write_miller(list(summaries.values()), miller)
        _replace_files(staging, output, cells)
    finally:
        shutil.rmtree(staging)
    if full:
        print(f"recap: wrote {output / (name + '.lib')} ({len(cells)} cells, {len(rows)} Miller rows) "
              f"in {time.monotonic() - started:.0f} s")
        conditions = measure.Conditions.from_library(shipped.library)
        left_out = tree_fit.read_left_out(COMMITTED_TREES / f"{kit.library_name}_trees_left_out.json")
        found = tree_fit.write_trees(summaries, conditions, build / "trees", kit.library_name, left_out)
        print(f"recap: wrote {build / 'trees' / (kit.library_name + '_trees.json')} ({len(found['trees'])} trees, "
              f"{len(found['misses'])} pins and edges left out as misses)")
        for miss in found["misses"]:
            print(f"recap: tree miss {miss['cell']} {miss['pin']} {miss['edge']}: {miss['reason']}")
        others = sorted(path.name for path in (output / "cells").iterdir()
                        if not any(path in _cell_files(output / "cells", cell) for cell in cells))
        if others:
            print(f"recap: warning: {output / 'cells'} also holds {', '.join(others)}, which this build did not "
                  f"write", file=sys.stderr)
        return
    print(f"recap: wrote {output / (name + '.lib')}, a library of {', '.join(cells)} only ({len(cells)} "
          f"cell{'s' if len(cells) > 1 else ''}, {len(rows)} Miller rows in {miller}) "
          f"in {time.monotonic() - started:.0f} s")
    print(f"recap: the full library {output / (kit.library_name + '.lib')} is not written by a build of some cells, "
          f"so its copy of these cells may differ from {output / 'cells'} until the next full build")


def command_trees(arguments):
    # The committed trees against the fresh build's, or the committed copy written from it
    kit = _kit(arguments)
    name = f"{kit.library_name}_trees.json"
    fresh, committed = Path(arguments.build) / "trees" / name, COMMITTED_TREES / name
    if arguments.leave_out:
        spec = Path(arguments.build) / "signoff" / "recap" / "spec"
        pins = sorted(spec.glob("tree_pin_*/*/tree_pin_*.csv"))
        stage = sorted(spec.glob("tree_stage/*/tree_stage.csv"))
        if not pins and not stage:
            raise TreeFitError(f"{spec} holds no rows of tree_pin or tree_stage; run signoff first")
        path = COMMITTED_TREES / f"{kit.library_name}_trees_left_out.json"
        found, judged = tree_fit.bench_misses(pins, stage[0] if stage else None)
        entries = tree_fit.write_left_out(tree_fit.read_left_out(path), found, judged, path)
        print(f"recap: wrote {path}: {len(entries)} trees left out, {len(found)} of them beyond a bound in this run "
              f"of {len(judged)} judged")
        return 0
    if arguments.commit:
        tree_fit.write_committed(fresh, committed)
        print(f"recap: wrote {committed} from {fresh}")
        return 0
    tree_fit.check_committed(fresh, committed)
    print(f"recap: {committed} equals the fresh build {fresh} to five significant digits")
    return 0


def command_benchmark(arguments):
    kit = _kit(arguments)
    cells = _cells(kit, arguments)
    if arguments.record and not arguments.full:
        raise CharacteriseError("--record keeps the full-netlist runs of the merge proof, so it needs --full")
    rows = characterise.benchmark(kit, read(kit.liberty).library, cells, arguments.build, arguments.full,
                                  arguments.jobs, step=arguments.step)
    for row in rows:
        print(f"{row['cell']} {row['netlist']} {row['state']} step {row['max_step']:g} ps slew {row['slew']:g} ps "
              f"load {row['load']:g} fF: {row['seconds']:.2f} s, {row['points']} time points")
    runs = dict.fromkeys((row["netlist"], row["max_step"]) for row in rows)
    for cell in cells:
        for netlist, step in runs:
            times = sorted(row["seconds"] for row in rows
                           if row["cell"] == cell and (row["netlist"], row["max_step"]) == (netlist, step))
            if not times:
                continue
            print(f"{cell} {netlist} at the {step:g} ps step: median {statistics.median(times):.2f} s a transient "
                  f"over {len(times)} points")
    proofs = []
    if arguments.full:
        for cell in cells:
            reason = characterise.SHORTEST_CORNER_PROOF.get(cell.split("_ASAP7_")[0])
            if reason:
                print(f"{cell}: the full netlist runs at the least slew and load alone, since {reason}")
        proofs.append(("merge", characterise.merge_proof(rows)))
    if arguments.step:
        proofs.append(("step", characterise.step_proof(rows)))
    failed = False
    for name, compared in proofs:
        beyond = [text for ratio, text in compared if ratio > 1.0]
        for text in beyond:
            print(f"{name} moves {text}")
        print(f"{name} proof: worst {compared[0][1]}, {compared[0][0]:.3g} of the allowance of "
              f"{characterise.MERGE_FRACTION:.1%}, {characterise.MERGE_FLOOR_FF} fF or {characterise.MERGE_FLOOR_PS} ps")
        print(f"{name} proof: {len(beyond)} of {len(compared)} figures beyond the allowance")
        failed = failed or bool(beyond)
    if failed:
        return 1
    if arguments.record:
        count = characterise.write_records(rows, arguments.record)
        print(f"recap: {arguments.record} holds {count} runs of the proofs")
    return 0


def command_bench(arguments):
    return bench_command.main(arguments.rest)


def command_liberty(arguments):
    return liberty_command.main(arguments.rest)


def command_verify(arguments):
    return score.main(arguments.rest, _kit(arguments))


def command_report(arguments):
    kit = _kit(arguments)
    jobs = arguments.jobs
    sections = [("stage", lambda build, folder: report.stage_section(build, folder, jobs)),
                ("score", lambda build, folder: report.score_section(build, folder, arguments.seed, arguments.points,
                                                                     jobs)),
                ("charlib", charlib.charlib_section)]
    command = f"recap report --seed {arguments.seed} --points {arguments.points}"
    started = time.monotonic()
    path, findings = report.build_report(Path(arguments.build), kit.liberty, sections, command)
    summaries = [("trees", report.trees_summary), ("stage", report.stage_summary), ("score", report.score_summary),
                 ("charlib", charlib.charlib_summary)]
    doc = report.write_doc(findings, summaries, arguments.doc)
    for name, summarise in summaries:
        if name != "stage":
            print("\n".join(summarise(findings[name])))
    print(f"recap: wrote {path} and {doc} in {time.monotonic() - started:.0f} s")


# ENTRY

def parser():
    cells = f"cells by short or full name (default: {' '.join(LIBRARY_CELLS)})"
    build = "build folder (default: %(default)s)"
    top = argparse.ArgumentParser(prog="recap")
    top.add_argument("--kit", default="asap7", help="kit of the cells (default: %(default)s)")
    top.add_argument("--flavour", default="R", help=f"threshold flavour, {', '.join(FLAVOURS)} (default: %(default)s)")
    top.add_argument("--corner", default="TT", help=f"process corner, {', '.join(CORNERS)} (default: %(default)s)")
    commands = top.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("plan", help="print the kit files and the planned transient counts, exact or worst "
                                             "case, against the library limits")
    plan.add_argument("cells", nargs="*", help=cells)
    plan.add_argument("--signoff", default="signoff/recap.toml",
                      help="sign-off configuration whose faults are counted (default: %(default)s)")
    plan.set_defaults(run=command_plan)

    lib = commands.add_parser("lib", help="characterise the cells and write the library, named for its cells "
                                          "when they are not the library's six")
    lib.add_argument("cells", nargs="*", help=cells)
    lib.add_argument("-j", "--jobs", type=int, default=characterise.default_jobs(),
                     help="ngspice workers (default: the cores available, %(default)s here)")
    lib.add_argument("--build", default="build", help=build)
    lib.set_defaults(run=command_lib)

    fitted = commands.add_parser("trees", help="compare the committed trees with the fresh build's, or write them")
    fitted.add_argument("--build", default="build", help=build)
    fitted.add_argument("--commit", action="store_true",
                        help="write the committed copy in liberty/ from the fresh build, to five significant digits")
    fitted.add_argument("--leave-out", action="store_true",
                        help="list in liberty/ every tree that the last signoff run's tree_pin or tree_stage found "
                             "beyond its bound, so that the next build leaves it out")
    fitted.set_defaults(run=command_trees)

    timing = commands.add_parser("benchmark", help="time one transient of each cell at the corner points")
    timing.add_argument("cells", nargs="*", help=cells)
    timing.add_argument("--build", default="build", help=build)
    timing.add_argument("--full", action="store_true",
                        help="also run the full netlist, with its milli-ohm resistors, and compare the figures")
    timing.add_argument("--step", type=float, metavar="PS",
                        help="also run the merged netlist at this time step ceiling, at the corners and the nominal "
                             "point, and compare the figures with those at the build's ceiling")
    timing.add_argument("--record", help="with --full, keep the full-netlist runs for the merge proof of every "
                                         "build in this file (tests/cases/proof/records.json)")
    timing.add_argument("-j", "--jobs", type=int, default=1,
                        help="transients run at once (default: %(default)s, so that each is timed alone)")
    timing.set_defaults(run=command_benchmark)

    # The bench, verify and liberty commands parse their own arguments, --help included
    bench = commands.add_parser("bench", help="run a verification bench", add_help=False)
    bench.add_argument("rest", nargs=argparse.REMAINDER)
    bench.set_defaults(run=command_bench)

    verify = commands.add_parser("verify", help="random off-grid points of every receiver table, as a score",
                                 add_help=False)
    verify.add_argument("rest", nargs=argparse.REMAINDER)
    verify.set_defaults(run=command_verify)

    written = commands.add_parser("report", help="write the report of the build, with its ngspice studies")
    written.add_argument("--build", default="build", help=build)
    written.add_argument("--doc", default="doc/report.md",
                         help="short copy of the findings to write (default: %(default)s)")
    written.add_argument("--seed", type=int, default=REPORT_SEED, help="seed of the random score (default: %(default)s)")
    written.add_argument("--points", type=int, default=REPORT_POINTS,
                         help="random points a receiver table (default: %(default)s)")
    written.add_argument("-j", "--jobs", type=int, default=characterise.default_jobs(),
                         help="ngspice workers (default: the core count, %(default)s)")
    written.set_defaults(run=command_report)

    toolkit = commands.add_parser("liberty", help="check, diff, get, edit, subset, merge, scale or time Liberty",
                                  add_help=False)
    toolkit.add_argument("rest", nargs=argparse.REMAINDER)
    toolkit.set_defaults(run=command_liberty)
    return top


def main(argv=None):
    top = parser()
    arguments, unknown = top.parse_known_args(argv)
    # argparse leaves an option that comes first after the command, such as --help, out of the remainder
    if arguments.command in ("bench", "verify", "liberty"):
        arguments.rest = unknown + arguments.rest
    elif unknown:
        top.error(f"unrecognized arguments: {' '.join(unknown)}")
    try:
        result = arguments.run(arguments)
    except FAILURES as error:
        print(f"recap: error: {error}", file=sys.stderr)
        return 1
    return result or 0


if __name__ == "__main__":
    sys.exit(main())
