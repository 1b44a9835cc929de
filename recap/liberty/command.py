import argparse
import os
import sys
import traceback

from recap.liberty.compare import differences
from recap.liberty.errors import LibertyError
from recap.liberty.lint import warnings
from recap.liberty.merge import merge
from recap.liberty.parse import parse, read
from recap.liberty.path import check_tables, is_table, remove, set_value, show, split_assignment
from recap.liberty.scale import normalise, scale
from recap.liberty.speed import measure
from recap.liberty.subset import subset
from recap.liberty.write import encode, write, write_text


class _Operation(argparse.Action):
    def __call__(self, parser, namespace, value, option=None):
        operations = getattr(namespace, "operations", None) or []
        operations.append((self.const, value))
        namespace.operations = operations


def counts(library):
    tally = {"cells": 0, "pins": 0, "timing groups": 0, "tables": 0}

    def walk(group):
        tally["cells"] += group.name == "cell"
        tally["pins"] += group.name in ("pin", "pg_pin", "bus", "bundle")
        tally["timing groups"] += group.name == "timing"
        tally["tables"] += is_table(group)
        for child in group.groups():
            walk(child)

    walk(library)
    return tally


def _read(path):
    document = read(path)
    check_tables(document)
    return document


def _write(document, path, text=None):
    try:
        write_text(write(document) if text is None else text, path)
    except OSError as error:
        raise LibertyError(f"cannot write: {error}", str(path)) from None


# VERBS

def verb_check(arguments):
    document = _read(arguments.file)
    again = parse(write(document), f"{arguments.file} as written")
    found = differences(document, again)
    tally = counts(document.library)
    print(", ".join(f"{count} {name}" for name, count in tally.items()))
    for line in found:
        print(line)
    for line in warnings(document):
        print(line, file=sys.stderr)
    if found:
        print(f"{arguments.file}: the round trip changed {len(found)} values", file=sys.stderr)
        return 1
    return 0


def verb_diff(arguments):
    first, second = read(arguments.first), read(arguments.second)
    if arguments.normalise:
        second = normalise(second, first)
    found = differences(first, second)
    for line in found:
        print(line)
    return 1 if found else 0


def verb_get(arguments):
    # a group's comments may hold bytes that are not UTF-8, which go out as they came in
    sys.stdout.flush()
    sys.stdout.buffer.write(encode(show(read(arguments.file), arguments.path) + "\n"))
    sys.stdout.flush()
    return 0


def verb_edit(arguments):
    operations = getattr(arguments, "operations", None)
    if not operations:
        raise LibertyError("edit needs at least one --set or --remove")
    document = _read(arguments.input)
    for operation, text in operations:
        if operation == "set":
            path, value = split_assignment(text)
            set_value(document, path, value)
        else:
            remove(document, text)
    check_tables(parse(write(document), f"{arguments.output} as edited"))
    _write(document, arguments.output)
    return 0


def verb_format(arguments):
    document = _read(arguments.input)
    text = write(document)
    found = differences(document, parse(text, f"{arguments.output} as written"))
    if found:
        raise LibertyError(f"the written file would differ from {arguments.input} in {len(found)} values, "
                           f"first {found[0]}")
    _write(document, arguments.output, text)
    return 0


def verb_subset(arguments):
    document = subset(_read(arguments.input), arguments.cell, arguments.pin)
    _write(document, arguments.output)
    return 0


def verb_merge(arguments):
    documents = [_read(path) for path in arguments.inputs]
    _write(merge(documents, arguments.inputs, arguments.name), arguments.output)
    return 0


def verb_scale(arguments):
    if not (arguments.capacitance or arguments.time):
        raise LibertyError("scale needs --capacitance, --time or both")
    _write(scale(_read(arguments.input), arguments.capacitance, arguments.time), arguments.output)
    return 0


def verb_bench(arguments):
    figures = measure(arguments.file, arguments.repeats)
    print(f"ours_s = {figures.ours:.4g}")
    print(f"liberty_parser_s = {figures.liberty_parser:.4g}")
    print(f"opensta_s = {figures.opensta:.4g}")
    print(f"liberty_parser_ratio = {figures.liberty_parser_ratio:.3g}")
    print(f"opensta_ratio = {figures.opensta_ratio:.3g}")
    print(f"opensta_warnings = {len(figures.opensta_warnings)}")
    for warning in figures.opensta_warnings:
        print(f"recap liberty bench: sta: {warning}", file=sys.stderr)
    return 0


# ENTRY

def parser():
    top = argparse.ArgumentParser(prog="recap liberty")
    verbs = top.add_subparsers(dest="verb", required=True)

    check = verbs.add_parser("check", help="parse, write and parse again; exit 1 on any difference")
    check.add_argument("file")
    check.set_defaults(run=verb_check)

    diff = verbs.add_parser("diff", help="semantic differences, one a line; exit 1 when there are any")
    diff.add_argument("first")
    diff.add_argument("second")
    diff.add_argument("--normalise", action="store_true",
                      help="convert the second file to the first's capacitance and time units before comparing")
    diff.set_defaults(run=verb_diff)

    get = verbs.add_parser("get", help="print the attribute or table at a path")
    get.add_argument("file")
    get.add_argument("path")
    get.set_defaults(run=verb_get)

    edit = verbs.add_parser("edit", help="set or remove attributes and tables at paths, in the order given")
    edit.add_argument("input")
    edit.add_argument("output")
    edit.add_argument("--set", action=_Operation, const="set", metavar="PATH=VALUE")
    edit.add_argument("--remove", action=_Operation, const="remove", metavar="PATH")
    edit.set_defaults(run=verb_edit)

    rewrite = verbs.add_parser("format", help="write a file unchanged in the toolkit's layout")
    rewrite.add_argument("input")
    rewrite.add_argument("output")
    rewrite.set_defaults(run=verb_format)

    keep = verbs.add_parser("subset", help="keep named cells, and within them named pins")
    keep.add_argument("input")
    keep.add_argument("output")
    keep.add_argument("--cell", action="append", required=True)
    keep.add_argument("--pin", action="append")
    keep.set_defaults(run=verb_subset)

    join = verbs.add_parser("merge", help="join per-cell files of one library")
    join.add_argument("output")
    join.add_argument("inputs", nargs="+")
    join.add_argument("--name", help="library name of the result; without it the inputs' names must agree")
    join.set_defaults(run=verb_merge)

    units = verbs.add_parser("scale", help="change capacitive_load_unit and time_unit and convert the values")
    units.add_argument("input")
    units.add_argument("output")
    units.add_argument("--capacitance", help="ff, pf or nf")
    units.add_argument("--time", help="fs, ps, ns or us")
    units.set_defaults(run=verb_scale)

    bench = verbs.add_parser("bench", help="time our reader against liberty-parser and OpenSTA")
    bench.add_argument("file")
    bench.add_argument("--repeats", type=int, default=3,
                       help="rounds, of which the best is kept (default: %(default)s)")
    bench.set_defaults(run=verb_bench)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except LibertyError as error:
        print(f"recap liberty {arguments.verb}: error: {error}", file=sys.stderr)
        return 2
    except BrokenPipeError:
        # a reader such as head went away; the rest of the output is not wanted
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1
    except Exception:
        # exit 1 means that diff or check found a difference, so a crash exits 2
        traceback.print_exc()
        print(f"recap liberty {arguments.verb}: error: the run failed unexpectedly", file=sys.stderr)
        return 2
