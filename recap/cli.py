import argparse
import shutil
import sys
import time
from pathlib import Path

from recap import characterise, libgen
from recap.bench import command as bench_command
from recap.characterise import CharacteriseError
from recap.kit import CORNERS, FLAVOURS, Kit, KitError
from recap.liberty import LibertyError, read
from recap.liberty import command as liberty_command
from recap.libgen import LibgenError
from recap.logic import LogicError
from recap.measure import MeasureError
from recap.netlist import NetlistError
from recap.spice import SpiceError

LIBRARY_CELLS = ("ICGx2", "DFFHQNx2")
FAILURES = (CharacteriseError, KitError, LibertyError, LibgenError, LogicError, MeasureError,
            NetlistError, SpiceError)


def _kit(arguments):
    return Kit(name=arguments.kit, flavour=arguments.flavour, corner=arguments.corner)


def _cells(kit, arguments):
    cells = list(dict.fromkeys(kit.cell(name) for name in (arguments.cells or LIBRARY_CELLS)))
    kit.confirm_cells(cells)
    return cells


# COMMANDS

def command_plan(arguments):
    kit = _kit(arguments)
    cells = _cells(kit, arguments)
    shipped = read(kit.liberty)
    totals = {stage: 0 for stage in characterise.LIMITS}
    for cell in cells:
        counts = characterise.planned_counts(characterise.plan_cell(shipped.library, cell))
        print(f"{cell}: " + ", ".join(f"{stage} {count}" for stage, count in counts.items()))
        for stage, count in counts.items():
            totals[stage] += count
    print("library: " + ", ".join(f"{stage} {count} (limit {characterise.LIMITS[stage]})"
                                  for stage, count in totals.items()))


def command_lib(arguments):
    kit = _kit(arguments)
    cells = _cells(kit, arguments)
    build = Path(arguments.build)
    output = build / "lib"
    if output.exists():
        shutil.rmtree(output)
    shipped = read(kit.liberty)
    started = time.monotonic()
    summaries = characterise.characterise(kit, shipped.library, cells, build, arguments.jobs)
    staging = build / "lib.partial"
    if staging.exists():
        shutil.rmtree(staging)
    paths = [path for cell in cells
             for path in libgen.write_cell(shipped, summaries[cell], kit, staging / "cells", kit.library_name)]
    library = libgen.write_library(paths, staging / f"{kit.library_name}.lib", kit.library_name)
    libgen.write_picofarad_copy(library, staging / f"{kit.library_name}_pf.lib")
    rows = libgen.write_miller(list(summaries.values()), build / "char" / "miller.csv")
    staging.rename(output)
    print(f"recap: wrote {output / (kit.library_name + '.lib')} ({len(cells)} cells, {len(rows)} Miller rows) "
          f"in {time.monotonic() - started:.0f} s")


def command_benchmark(arguments):
    kit = _kit(arguments)
    cells = _cells(kit, arguments)
    rows = characterise.benchmark(kit, read(kit.liberty).library, cells, arguments.build)
    for row in rows:
        print(f"{row['cell']} {row['state']} slew {row['slew']:g} ps load {row['load']:g} fF: "
              f"{row['seconds']:.2f} s, {row['points']} time points")
    for cell in cells:
        times = sorted(row["seconds"] for row in rows if row["cell"] == cell)
        middle = len(times) // 2
        median = (times[middle - 1] + times[middle]) / 2 if len(times) % 2 == 0 else times[middle]
        print(f"{cell}: median {median:.2f} s a transient at the four corners")


def command_bench(arguments):
    return bench_command.main(arguments.rest)


def command_liberty(arguments):
    return liberty_command.main(arguments.rest)


# ENTRY

def parser():
    cells = f"cells by short or full name (default: {' '.join(LIBRARY_CELLS)})"
    build = "build folder (default: %(default)s)"
    top = argparse.ArgumentParser(prog="recap")
    top.add_argument("--kit", default="asap7", help="kit of the cells (default: %(default)s)")
    top.add_argument("--flavour", default="R", help=f"threshold flavour, {', '.join(FLAVOURS)} (default: %(default)s)")
    top.add_argument("--corner", default="TT", help=f"process corner, {', '.join(CORNERS)} (default: %(default)s)")
    commands = top.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("plan", help="print the planned transient counts")
    plan.add_argument("cells", nargs="*", help=cells)
    plan.set_defaults(run=command_plan)

    lib = commands.add_parser("lib", help="characterise the cells and write the library")
    lib.add_argument("cells", nargs="*", help=cells)
    lib.add_argument("-j", "--jobs", type=int, default=characterise.default_jobs(),
                     help="ngspice workers (default: the cores available, %(default)s here)")
    lib.add_argument("--build", default="build", help=build)
    lib.set_defaults(run=command_lib)

    timing = commands.add_parser("benchmark", help="time one transient of each cell at the corner points")
    timing.add_argument("cells", nargs="*", help=cells)
    timing.add_argument("--build", default="build", help=build)
    timing.set_defaults(run=command_benchmark)

    # The bench and liberty commands parse their own arguments, --help included
    bench = commands.add_parser("bench", help="run a verification bench", add_help=False)
    bench.add_argument("rest", nargs=argparse.REMAINDER)
    bench.set_defaults(run=command_bench)

    toolkit = commands.add_parser("liberty", help="check, diff, get, edit, subset, merge, scale or time Liberty",
                                  add_help=False)
    toolkit.add_argument("rest", nargs=argparse.REMAINDER)
    toolkit.set_defaults(run=command_liberty)
    return top


def main(argv=None):
    top = parser()
    arguments, unknown = top.parse_known_args(argv)
    # argparse leaves an option that comes first after the command, such as --help, out of the remainder
    if arguments.command in ("bench", "liberty"):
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
