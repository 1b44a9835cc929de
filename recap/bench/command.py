import argparse
import os
import sys
from pathlib import Path

from recap.bench import paths
from recap.bench.common import BenchError, environment, write_csv
from recap.bench.kit_cap import kit_cap
from recap.bench.rx import rx_bench
from recap.bench.stage import StageError
from recap.bench.tree_pin import tree_pin_bench, tree_pin_library
from recap.bench.tree_stage import FIGURES, tree_stage
from recap.liberty import LibertyError
from recap.measure import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="recap bench")
    benches = parser.add_subparsers(dest="bench", required=True)
    rx = benches.add_parser("rx", help="direct ngspice runs against the written receiver figures of one cell")
    rx.add_argument("cell", help="cell by full name")
    rx.add_argument("--lib", action="append", required=True, help="written library, once per copy")
    rx.add_argument("--sidecar", required=True, help="the cell's sidecar JSON written by recap lib")
    rx.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    rx.add_argument("--header", help="default $SIGNOFF_HEADER")
    rx.add_argument("--folder", help="default $SIGNOFF_DIR")
    rx.add_argument("--vdd", help="default $SIGNOFF_VDD")
    rx.add_argument("-j", "--jobs", type=int, default=min(4, os.cpu_count() or 1),
                    help="ngspice workers (default: %(default)s)")
    rx.add_argument("--cache", default="build/rx_cache",
                    help="folder of the direct runs cached by deck (default: %(default)s)")
    pin = benches.add_parser("tree_pin", help="the written trees of one cell against direct ngspice runs of its pins")
    pin.add_argument("cell", nargs="?", help="cell by full name; without one, every cell of the library on the kit's "
                                             "netlist, and --allow-miss takes CELL/PIN/EDGE")
    pin.add_argument("--lib", required=True, help="written library")
    pin.add_argument("--trees", required=True, help="the trees JSON written by recap lib, beside the cells' subcircuits")
    pin.add_argument("--allow-miss", action="append", default=[], metavar="PIN/EDGE",
                     help="a tree that the fit left out as a miss, excused by name, once per tree")
    pin.add_argument("--left-out", help="the committed list of trees left out after the benches, each excused")
    pin.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    pin.add_argument("--header", help="default $SIGNOFF_HEADER")
    pin.add_argument("--folder", help="default $SIGNOFF_DIR")
    pin.add_argument("-j", "--jobs", type=int, default=min(4, os.cpu_count() or 1),
                     help="ngspice workers (default: %(default)s)")
    pin.add_argument("--cache", default="build/tree_cache",
                     help="folder of the direct runs cached by deck (default: %(default)s)")
    timed = benches.add_parser("paths", help="a design mapped by Yosys and timed by OpenSTA against ngspice")
    timed.add_argument("--lib", action="append", required=True, help="library to map and time, once per copy")
    timed.add_argument("--read", action="append", default=[], help="more Liberty files that Yosys must read")
    timed.add_argument("--design", default=str(paths.DESIGN), help="Verilog of the design (default: %(default)s)")
    timed.add_argument("--header", help="default $SIGNOFF_HEADER")
    timed.add_argument("--folder", help="default $SIGNOFF_DIR")
    staged = benches.add_parser("tree_stage", help="kit drivers into the trees and into the real receiver pins")
    staged.add_argument("--lib", required=True, help="written library")
    staged.add_argument("--sidecars", required=True, help="folder of the cells' sidecar JSON written by recap lib")
    staged.add_argument("--trees", required=True, help="the trees JSON of the library")
    staged.add_argument("--allow-miss", action="append", default=[], metavar="CELL/PIN/EDGE",
                        help="a tree that the fit left out as a miss, excused by name, once per tree")
    staged.add_argument("--left-out", help="the committed list of trees left out after the benches, each excused")
    staged.add_argument("--header", help="default $SIGNOFF_HEADER")
    staged.add_argument("--folder", help="default $SIGNOFF_DIR")
    staged.add_argument("-j", "--jobs", type=int, default=2, help="ngspice workers (default: %(default)s)")
    kit = benches.add_parser("kit_cap", help="pin capacitances against the shipped library")
    kit.add_argument("--lib", required=True, help="written library")
    kit.add_argument("--shipped", required=True, help="the kit's library of the same cells")
    kit.add_argument("--csv", required=True, help="where every figure is written")
    arguments = parser.parse_args(argv)

    try:
        if arguments.bench == "rx":
            top, rows = rx_bench(
                arguments.cell, arguments.lib, arguments.sidecar,
                environment("SIGNOFF_NETLIST", arguments.netlist),
                environment("SIGNOFF_HEADER", arguments.header),
                environment("SIGNOFF_DIR", arguments.folder),
                arguments.jobs, vdd=environment("SIGNOFF_VDD", arguments.vdd), cache=arguments.cache)
            print(f"worst at {top['library']} {top['pin']} {top['figure']} {top['slew']:g} ps "
                  f"{top['load']:g} fF: written {top['written']:.5g} fF, direct {top['direct']:.5g} fF")
            print(f"worst_ratio = {top['ratio']:.6g}")
            print(f"points = {len(rows)}")
        elif arguments.bench == "tree_pin" and arguments.cell is None:
            top, rows, passed = tree_pin_library(
                arguments.lib, arguments.trees, environment("SIGNOFF_HEADER", arguments.header),
                environment("SIGNOFF_DIR", arguments.folder), arguments.jobs, cache=arguments.cache,
                allowed=arguments.allow_miss, left_out=arguments.left_out)
            for cell in passed:
                print(f"{cell}: every tree is excused as a listed miss, so none is judged")
            print(f"worst at {top['cell']} {top['pin']} {top['edge']} {top['figure']} {top['slew']:g} ps "
                  f"{top['load']:g} fF in {top['state']}: tree {top['tree']:.5g}, direct {top['direct']:.5g}")
            print(f"worst_ratio = {top['ratio']:.6g}")
            print(f"points = {len(rows) // 4}")
        elif arguments.bench == "tree_pin":
            top, rows = tree_pin_bench(
                arguments.cell, arguments.lib, arguments.trees,
                environment("SIGNOFF_NETLIST", arguments.netlist),
                environment("SIGNOFF_HEADER", arguments.header),
                environment("SIGNOFF_DIR", arguments.folder), arguments.jobs, cache=arguments.cache,
                allowed=arguments.allow_miss, left_out=arguments.left_out)
            print(f"worst at {top['pin']} {top['edge']} {top['figure']} {top['slew']:g} ps {top['load']:g} fF in "
                  f"{top['state']}: tree {top['tree']:.5g}, direct {top['direct']:.5g}")
            print(f"worst_ratio = {top['ratio']:.6g}")
            print(f"points = {len(rows) // 4}")
        elif arguments.bench == "paths":
            read = [str(path) for pattern in arguments.read for path in sorted(Path().glob(pattern))]
            if len(read) < len(arguments.read):
                raise BenchError(f"--read {arguments.read} names fewer files than patterns: {read}")
            folder = environment("SIGNOFF_DIR", arguments.folder)
            top, rows = paths.paths_bench(arguments.lib, arguments.lib + read,
                                          environment("SIGNOFF_HEADER", arguments.header), folder, arguments.design)
            write_csv(Path(folder) / "paths.csv", paths.COLUMNS, rows)
            print("every timed cell is ours; no kit cell is used")
            for row in rows:
                print(f"path {row['library']} {row['endpoint']} {row['edge']}: STA {row['sta_ps']:.2f} ps, "
                      f"ngspice {row['ngspice_ps']:.2f} ps, error {row['err_pct']:.2f}%")
            print(f"worst_err_pct = {top['err_pct']:.6g}")
            print(f"paths = {len(rows)}")
        elif arguments.bench == "tree_stage":
            print_tree_stage(tree_stage(
                arguments.lib, arguments.sidecars, arguments.trees, environment("SIGNOFF_HEADER", arguments.header),
                environment("SIGNOFF_DIR", arguments.folder), arguments.jobs, arguments.allow_miss,
                left_out=arguments.left_out))
        else:
            middle, rows = kit_cap(arguments.lib, arguments.shipped, arguments.csv)
            print(f"median_err_pct = {middle:.6g}")
            print(f"figures = {len(rows)}")
    except (BenchError, LibertyError, MeasureError, StageError) as error:
        print(f"recap bench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


def print_tree_stage(found):
    for (cell, pin, edge), reason in found["excused"]:
        print(f"excused miss: {cell} {pin} {edge}: {reason}")
    rows = found["rows"]
    for row in rows:
        if row["model"] == "pins":
            print(f"case {row['case']} {row['edge']} {row['input_slew_ps']:.4g} ps: pins {row['delay_ps']:.3f} ps, "
                  f"slew {row['slew_ps']:.3f} ps, state {row['state']}")
        else:
            print(f"case {row['case']} {row['edge']} {row['input_slew_ps']:.4g} ps: {row['model']} delay "
                  f"{row['delay_error_pct']:+.3f}%, slew {row['slew_error_pct']:+.3f}%")
    for figure, name in FIGURES.items():
        row = found["figures"][name]
        print(f"worst {figure} at {row['case']} {row['edge']} {row['input_slew_ps']:.4g} ps: tree "
              f"{row[f'{figure}_ps']:.4f} ps against pins {row[f'{figure}_ps'] - row[f'{figure}_error_ps']:.4f} ps")
        print(f"{name} = {abs(row[f'{figure}_error_pct']):.6g}")
    print(f"points = {found['points']}")
    print(f"transients = {found['transients']}")
    print(f"ngspice processor time {found['seconds']:.1f} s")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
