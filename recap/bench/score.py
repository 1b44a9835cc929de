import argparse
import os
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

from recap.bench import paths, rx
from recap.bench.common import (EDGES, MERGE_OHMS, BenchError, find_group, load_library, osdi_path, ratio, worst,
                                write_csv)
from recap.kit import CORNERS, FLAVOURS, Kit, KitError
from recap.liberty import LibertyError, unquote
from recap.measure import MeasureError

# Drawn values are rounded to 0.1 fs and 0.1 aF, so that the printed point is the point that ran
DECIMALS = 4
DRAW_LIMIT = 100
COLUMNS = ("cell", "table", "state", "slew", "load", "written", "direct", "ratio")


@dataclass
class Target:
    cell: str
    label: str
    table: object
    data: dict
    load: float = None


@dataclass
class Draw:
    slews: tuple
    loads: tuple
    targets: list = field(default_factory=list)
    points: list = field(default_factory=list)


# TABLES OF THE LIBRARY

def pin_targets(written, cell_group, sidecar, sidecar_path):
    cell = sidecar["cell"]
    for pin_group in cell_group.groups("pin"):
        pin = unquote(pin_group.args[0])
        if not pin_group.groups("receiver_capacitance"):
            continue
        if pin not in sidecar["pins"]:
            raise BenchError(f"{written.path}: {cell} {pin} carries receiver tables that {sidecar_path} "
                             f"does not cover")
        for edge in EDGES:
            receiver = sidecar["pins"][pin]["receiver"][edge]
            states = [(receiver["state"], receiver["index"])]
            for name, (figure, table) in rx.receiver_tables(written, pin_group, edge).items():
                slews = tuple(x * written.second for x in table.index_1)
                target = Target(cell, f"{pin} {name}", table, {"figure": figure, "edge": edge, "states": states},
                                receiver["load"])
                yield (pin, slews, None, receiver["load"]), target


def timing_targets(written, sidecar, sidecar_path):
    cell = sidecar["cell"]
    rx.check_timing_cover(written, sidecar, sidecar_path)
    entries = {rx.entry_key(entry): entry for entry in sidecar["timing"]}
    model = rx.cell_model(written, cell)
    for key, timing in rx.timing_groups(written, cell):
        names = [group.name for group in timing.groups() if group.name.startswith("receiver_capacitance")]
        if not names:
            continue
        entry = entries[key]
        label = rx.timing_label(entry)
        for name in names:
            table = rx.load_table(written, timing, name, f"{cell} {label}")
            slews = tuple(x * written.second for x in table.index_1)
            loads = tuple(y * written.farad for y in table.index_2)
            data = entry["tables"][name]
            states = [(state, 0) for state in rx.table_histories(model, entry, name, data)]
            yield (label, slews, loads, None), Target(cell, f"{label}: {name}", table, {**data, "states": states})


def cell_draws(written, sidecar, sidecar_path):
    # Tables of one group on the same axes share their points, since one transient gives all of them
    cell_group = find_group(written.library, written.path, "cell", sidecar["cell"])
    draws = {}
    try:
        found = list(pin_targets(written, cell_group, sidecar, sidecar_path))
        found += list(timing_targets(written, sidecar, sidecar_path))
    except (KeyError, TypeError) as error:
        raise BenchError(f"{sidecar_path}: malformed sidecar ({error!r})") from None
    for key, target in found:
        draws.setdefault(key, Draw(key[1], key[2])).targets.append(target)
    return list(draws.values())


# DRAW

def draw_value(rng, axis, interval):
    low, high = axis[interval], axis[interval + 1]
    for _ in range(DRAW_LIMIT):
        value = round(low + rng.random() * (high - low), DECIMALS)
        if low < value < high:
            return value
    raise BenchError(f"no value of {DECIMALS} decimals was drawn inside ({low:g}, {high:g}) in {DRAW_LIMIT} draws")


def draw_points(rng, slews, loads, count):
    # The first point of every table lies in the last interval of each of its axes
    points = []
    for number in range(count):
        slew = draw_value(rng, slews, len(slews) - 2 if number == 0 else rng.randrange(len(slews) - 1))
        load = None
        if loads is not None:
            load = draw_value(rng, loads, len(loads) - 2 if number == 0 else rng.randrange(len(loads) - 1))
        points.append((slew, load))
    return points


# NETLIST AND HEADER

def library_kit(written):
    name = unquote(written.library.args[0]) if written.library.args else ""
    for flavour in FLAVOURS:
        for corner in CORNERS:
            kit = Kit(flavour=flavour, corner=corner)
            if kit.library_name == name:
                return kit
    raise BenchError(f"{written.path}: library {name!r} is not one that Recap writes from the kit, "
                     f"so --netlist and --header must be given")


def given(value, option, variable):
    if value:
        return value, f"--{option}"
    if os.environ.get(variable):
        return os.environ[variable], f"${variable}"
    return None, None


def spice_files(written, cells, netlist, header, folder):
    netlist, netlist_source = given(netlist, "netlist", "SIGNOFF_NETLIST")
    header, header_source = given(header, "header", "SIGNOFF_HEADER")
    folder = Path(folder)
    if netlist is None or header is None:
        kit = library_kit(written)
        folder.mkdir(parents=True, exist_ok=True)
    # kit netlist of the library's cells
    if netlist is None:
        text, _ = paths.subcircuits(kit.netlist, cells)
        netlist = folder / "kit_cells.sp"
        netlist.write_text(f"* {len(cells)} cells of {kit.netlist.name}\n{text}")
        netlist_source = f"the kit's {kit.netlist.name}"
    # kit models at the library's temperature
    if header is None:
        if not kit.models.is_file():
            raise BenchError(f"{kit.models} does not exist")
        temperature = written.conditions.temperature
        header = folder / "kit_header.sp"
        header.write_text(f"* {kit.models.name} at {temperature:g} C\n.include \"{kit.models}\"\n"
                          f".temp {temperature:g}\n")
        header_source = f"the kit's {kit.models.name} at {temperature:g} C"
    # given files
    for path in (netlist, header):
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist")
    return (Path(netlist), netlist_source), (Path(header), header_source)


# DIRECT RUNS

def cell_results(written, sidecar, sidecar_path, draws, netlist, header, folder, jobs, cache):
    full = rx.cell_setup(written, sidecar["cell"], netlist, header, osdi_path())
    setup, count = rx.merged_setup(full, folder)
    # every state of every table at its points
    plan = rx.Plan()
    for draw in draws:
        for target in draw.targets:
            for slew, load in draw.points:
                for state, _ in target.data["states"]:
                    plan.add(state, slew, target.load if load is None else load)

    # The proof runs where the cell's rx bench runs it, so that one cached run serves every seed. The decks take
    # the rx bench's step ceiling, whose proof the rx bench runs, and the score runs none of its own.
    bench_plan = rx.rx_plan([written], sidecar, sidecar_path).states
    key, point = rx.proof_point(full, bench_plan)
    plan.add(bench_plan[key][0], *point)
    results, proofs = rx.run_sessions(setup, plan.states, folder, jobs, cache, full, (key, point))
    proof_ratio, proof_text = rx.merge_proof(results, proofs["merge"])
    print(f"merge {sidecar['cell']}: {count} resistors under {MERGE_OHMS:g} ohm merged; worst of the proof "
          f"{proof_text}, {proof_ratio:.3g} of its allowance", flush=True)
    rx.check_proof("merge", proof_ratio, proof_text)
    return results


def compare(written, draws, results):
    rows = []
    for draw in draws:
        for target in draw.targets:
            for slew, load in draw.points:
                at = target.load if load is None else load
                direct, state = greatest(results, target, slew, at)
                x = slew / written.second
                value = target.table.lookup(x) if load is None else target.table.lookup(x, load / written.farad)
                value *= written.farad
                rows.append({"cell": target.cell, "table": target.label, "state": state["key"], "slew": slew,
                             "load": at, "written": value, "direct": direct, "ratio": ratio(value, direct)})
    return rows


def greatest(results, target, slew, load):
    # A table holds the greatest charge of its states, which for a timing group are every history of its when
    place = f"{target.cell} {target.label}"
    edge, figure = target.data["edge"], target.data["figure"]
    found = [(rx.direct_record(results, state, slew, load, index, edge, place)[figure], state)
             for state, index in target.data["states"]]
    return max(found, key=lambda pair: (pair[0], pair[1]["key"]))


# SCORE

def score(lib_path, sidecars, seed, count, netlist=None, header=None, folder="build/verify", jobs=1, cache=None):
    if count < 1:
        raise BenchError(f"{count} points a table draws nothing")
    written = load_library(lib_path)
    cells = [unquote(group.args[0]) for group in written.library.groups("cell") if group.args]
    if not cells:
        raise BenchError(f"{written.path} holds no cell")
    # sidecars and tables by cell
    plans = []
    for cell in cells:
        path = Path(sidecars) / f"{cell}.json"
        sidecar = rx.read_sidecar(path, cell)
        plans.append((sidecar, path, cell_draws(written, sidecar, path)))

    # points in library order
    rng = random.Random(seed)
    for _, _, draws in plans:
        for draw in draws:
            draw.points = draw_points(rng, draw.slews, draw.loads, count)

    (netlist, netlist_source), (header, header_source) = spice_files(written, cells, netlist, header, folder)
    print(f"netlist: {netlist}, from {netlist_source}")
    print(f"header: {header}, from {header_source}", flush=True)
    # direct runs cell by cell
    rows = []
    for sidecar, path, draws in plans:
        if draws:
            results = cell_results(written, sidecar, path, draws, netlist, header, folder, jobs, cache)
            rows += compare(written, draws, results)
    write_csv(Path(folder) / "score.csv", COLUMNS, rows)
    return worst(rows), rows


def report(rows, top, seed, count):
    for row in rows:
        print(f"{row['cell']} | {row['table']} | {row['state']} | slew {row['slew']:.4f} ps | "
              f"load {row['load']:.4f} fF | written {row['written']:.5g} fF | direct {row['direct']:.5g} fF | "
              f"ratio {row['ratio']:.4g}")
    # points above the bound by table
    above = sorted((row for row in rows if row["ratio"] > 1.0), key=lambda row: (row["cell"], row["table"]))
    for row in above:
        print(f"above the bound: {row['cell']} {row['table']} at {row['slew']:.4f} ps, {row['load']:.4f} fF: "
              f"written {row['written']:.5g} fF, direct {row['direct']:.5g} fF, "
              f"error {abs(row['written'] - row['direct']):.4g} fF, ratio {row['ratio']:.4g}")
    print(f"above the bound: {len(above)} of {len(rows)}")
    print(f"seed = {seed}, {count} point{'s' if count > 1 else ''} a table")
    print(f"worst at {top['cell']} {top['table']} {top['slew']:.4f} ps {top['load']:.4f} fF: "
          f"written {top['written']:.5g} fF, direct {top['direct']:.5g} fF")
    print(f"worst_ratio = {top['ratio']:.6g}")
    print(f"points = {len(rows)}")


def main(argv=None, kit=None):
    kit = kit or Kit()
    parser = argparse.ArgumentParser(prog="recap verify",
                                     description="random off-grid points of every receiver table against direct "
                                                 "ngspice runs, as a score that gates nothing")
    parser.add_argument("--seed", type=int, required=True, help="seed of the draw")
    parser.add_argument("--points", type=int, required=True, help="points drawn in each receiver table")
    parser.add_argument("--lib", default=f"build/lib/{kit.library_name}.lib",
                        help="written library, of the flavour and corner selected before verify (default: "
                             "%(default)s)")
    parser.add_argument("--sidecars", default="build/lib/cells",
                        help="folder of the CELL.json sidecars (default: %(default)s)")
    parser.add_argument("--netlist", help="default $SIGNOFF_NETLIST, else the library's cells from the kit")
    parser.add_argument("--header", help="default $SIGNOFF_HEADER, else the kit's models at the library's "
                                         "temperature")
    parser.add_argument("--folder", default="build/verify", help="run folder (default: %(default)s)")
    parser.add_argument("-j", "--jobs", type=int, default=min(4, os.cpu_count() or 1),
                        help="ngspice workers (default: %(default)s)")
    parser.add_argument("--cache", default="build/rx_cache",
                        help="folder of the direct runs cached by deck, shared with the rx bench "
                             "(default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        top, rows = score(arguments.lib, arguments.sidecars, arguments.seed, arguments.points, arguments.netlist,
                          arguments.header, arguments.folder, arguments.jobs, arguments.cache)
    except (BenchError, LibertyError, MeasureError, KitError, OSError) as error:
        print(f"recap verify: {error}", file=sys.stderr)
        return 1
    report(rows, top, arguments.seed, arguments.points)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
