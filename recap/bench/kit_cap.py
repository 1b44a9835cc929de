from pathlib import Path

from recap.bench.common import (FIGURES, BenchError, Written, capacitance_unit, find_group, has_figure,
                                load_library, median, time_unit, write_csv, written_figure)
from recap.liberty import LibertyError, read, unquote

KIT_COLUMNS = ("cell", "pin", "figure", "ours", "shipped", "err_pct")


def kit_cap(lib_path, shipped_path, csv_path):
    ours = load_library(lib_path)
    shipped = _shipped_library(shipped_path)
    rows = []
    for cell_group in ours.library.groups("cell"):
        cell = unquote(cell_group.args[0])
        shipped_cell = find_group(shipped.library, shipped.path, "cell", cell)
        for pin_group in cell_group.groups("pin"):
            pin = unquote(pin_group.args[0])
            present = [name for name in FIGURES if has_figure(pin_group, name)]
            if not present:
                continue
            shipped_pin = find_group(shipped_cell, shipped.path, "pin", pin)
            for name in present:
                value = written_figure(ours, pin_group, name)
                reference = written_figure(shipped, shipped_pin, name)
                if reference <= 0.0:
                    raise BenchError(f"{shipped.path}: {cell} {pin} {name} is {reference}, no base for a percentage")
                rows.append({"cell": cell, "pin": pin, "figure": name, "ours": value, "shipped": reference,
                             "err_pct": 100.0 * abs(value - reference) / reference})
    if not rows:
        raise BenchError(f"{ours.path} holds no pin capacitance to compare")
    write_csv(csv_path, KIT_COLUMNS, rows)
    return median([row["err_pct"] for row in rows]), rows


def _shipped_library(path):
    # The shipped header is read only for its units, so thresholds it may lack do not matter here
    path = Path(path)
    try:
        library = read(path).library
        return Written(path, library, None, capacitance_unit(library), time_unit(library))
    except LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
