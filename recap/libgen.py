import copy
import csv
import json
import os
from pathlib import Path

from recap.kit import lef_area
from recap.liberty import (Attribute, Complex, Document, Group, differences, numbers, quote, read,
                           unquote, write, write_file)

FILE_LIMIT = 50 * 1024
RECEIVER_TEMPLATE = "recap_receiver_slew"
HEADER_DROPPED_ATTRIBUTES = ("comment", "date", "revision")
HEADER_DROPPED_GROUPS = ("normalized_driver_waveform", "power_lut_template")
HEADER_DROPPED_TEMPLATES = ("waveform_template_name",)
CELL_DROPPED_GROUPS = ("leakage_power",)
CELL_DROPPED_ATTRIBUTES = ("cell_leakage_power",)
PIN_DROPPED_GROUPS = ("timing", "internal_power")
PIN_DROPPED_ATTRIBUTES = ("driver_waveform_rise", "driver_waveform_fall", "driver_waveform")
CAPACITANCE_NAMES = ("capacitance", "rise_capacitance", "fall_capacitance",
                     "rise_capacitance_range", "fall_capacitance_range")


class LibgenError(Exception):
    pass


def number(value):
    return f"{value:.5g}"


def number_list(values):
    return quote(", ".join(number(v) for v in values))


# HEADER

def header(shipped, name, slews):
    library = Group("library", [name], [])
    for item in shipped.library.items:
        if isinstance(item, Group):
            if item.name == "cell" or item.name in HEADER_DROPPED_GROUPS:
                continue
            if item.name == "lu_table_template" and unquote(item.args[0]) in HEADER_DROPPED_TEMPLATES:
                continue
            library.items.append(copy.deepcopy(item))
        elif isinstance(item, (Attribute, Complex)):
            if item.name in HEADER_DROPPED_ATTRIBUTES:
                continue
            library.items.append(copy.deepcopy(item))
    template = Group("lu_table_template", [RECEIVER_TEMPLATE], [
        Attribute("variable_1", "input_net_transition"),
        Complex("index_1", [number_list(slews)]),
    ])
    position = max(i for i, item in enumerate(library.items)
                   if isinstance(item, Group) and item.name == "lu_table_template") + 1
    library.items.insert(position, template)
    return Document(library=library, leading=copy.deepcopy(shipped.leading))


def header_items(document):
    return [item for item in document.library.items if not (isinstance(item, Group) and item.name == "cell")]


# FIGURES

def _on_axes(run, pin_data):
    return run["slew"] in pin_data["slews"] and run["load"] in pin_data["loads"]


def edge_values(summary, pin, edge):
    pin_data = summary["pins"][pin]
    values = []
    for run in summary["runs"]:
        if not run["state"].startswith(f"{pin}:") or not _on_axes(run, pin_data):
            continue
        for index, record in enumerate(run["edges"]):
            if record["edge"] == edge:
                values.append({"value": record["c"], "state": run["state"], "index": index,
                               "slew": run["slew"], "load": run["load"]})
    if not values:
        raise LibgenError(f"{summary['cell']} {pin}: no measured {edge} edge")
    return values


def least(values):
    return min(values, key=lambda v: (v["value"], v["state"], v["slew"], v["load"], v["index"]))


def greatest(values):
    return max(values, key=lambda v: (v["value"], v["state"], v["slew"], v["load"], v["index"]))


def receiver_table(summary, pin, edge, figure):
    pin_data = summary["pins"][pin]
    held = pin_data["held"][edge]["greatest"]
    load = pin_data["nominal"][1]
    table = {(run["slew"], run["load"]): run for run in summary["runs"] if run["state"] == held["state"]}
    values = []
    for slew in pin_data["slews"]:
        run = table.get((slew, load))
        if run is None:
            raise LibgenError(f"{summary['cell']} {pin}: held state {held['state']} has no run at "
                              f"{slew} ps and {load} fF")
        values.append(run["edges"][held["index"]][figure])
    return values


def pin_figures(summary, pin):
    figures = {}
    for edge in ("rise", "fall"):
        values = edge_values(summary, pin, edge)
        figures[f"{edge}_capacitance_range.min"] = {**least(values), "edge": edge}
        figures[f"{edge}_capacitance_range.max"] = {**greatest(values), "edge": edge}
        figures[f"{edge}_capacitance"] = figures[f"{edge}_capacitance_range.max"]
    rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
    figures["capacitance"] = rise if rise["value"] >= fall["value"] else fall
    return figures


# CELL GROUP

def _table(name, slews, values):
    return Group(name, [RECEIVER_TEMPLATE], [
        Complex("index_1", [number_list(slews)]),
        Complex("values", [number_list(values)]),
    ])


def receiver_group(summary, pin):
    slews = summary["pins"][pin]["slews"]
    items = []
    for edge in ("rise", "fall"):
        for window, figure in (("1", "c1"), ("2", "c2")):
            items.append(_table(f"receiver_capacitance{window}_{edge}", slews,
                                receiver_table(summary, pin, edge, figure)))
    return Group("receiver_capacitance", [], items)


def _input_pin(shipped_pin, summary, pin):
    figures = pin_figures(summary, pin)
    slews = summary["pins"][pin]["slews"]
    group = Group("pin", list(shipped_pin.args), [])
    placed = False
    for item in shipped_pin.items:
        if isinstance(item, Group) and item.name in PIN_DROPPED_GROUPS:
            continue
        if isinstance(item, (Attribute, Complex)) and item.name in PIN_DROPPED_ATTRIBUTES:
            continue
        if isinstance(item, (Attribute, Complex)) and item.name in CAPACITANCE_NAMES:
            if placed:
                continue
            placed = True
            group.items.append(Attribute("capacitance", number(figures["capacitance"]["value"])))
            for edge in ("rise", "fall"):
                group.items.append(Attribute(f"{edge}_capacitance", number(figures[f"{edge}_capacitance"]["value"])))
                group.items.append(Complex(f"{edge}_capacitance_range", [
                    number(figures[f"{edge}_capacitance_range.min"]["value"]),
                    number(figures[f"{edge}_capacitance_range.max"]["value"])]))
            continue
        if isinstance(item, Attribute) and item.name == "max_transition":
            group.items.append(Attribute("max_transition", number(slews[-1])))
            continue
        group.items.append(copy.deepcopy(item))
    if not placed:
        raise LibgenError(f"{summary['cell']} pin {pin}: the shipped pin has no capacitance to replace")
    group.items.append(receiver_group(summary, pin))
    return group, figures


def _output_pin(shipped_pin, max_load):
    group = Group("pin", list(shipped_pin.args), [])
    for item in shipped_pin.items:
        if isinstance(item, Group) and item.name in PIN_DROPPED_GROUPS:
            continue
        if isinstance(item, Attribute) and item.name == "max_capacitance":
            group.items.append(Attribute("max_capacitance", number(max_load)))
            continue
        group.items.append(copy.deepcopy(item))
    return group


def cell_group(shipped_cell, summary, area):
    group = Group("cell", list(shipped_cell.args), [])
    figures = {}
    max_load = max(max(p["loads"]) for p in summary["pins"].values())
    for item in shipped_cell.items:
        if isinstance(item, Group) and item.name in CELL_DROPPED_GROUPS:
            continue
        if isinstance(item, (Attribute, Complex)) and item.name in CELL_DROPPED_ATTRIBUTES:
            continue
        if isinstance(item, Attribute) and item.name == "area":
            group.items.append(Attribute("area", number(area)))
            continue
        if isinstance(item, Group) and item.name == "pin":
            name = unquote(item.args[0])
            direction = item.attribute("direction")
            if direction == "input":
                pin, figures[name] = _input_pin(item, summary, name)
                group.items.append(pin)
            elif direction == "output":
                group.items.append(_output_pin(item, max_load))
            else:
                group.items.append(copy.deepcopy(item))
            continue
        group.items.append(copy.deepcopy(item))
    missing = sorted(set(summary["pins"]) - set(figures))
    if missing:
        raise LibgenError(f"{summary['cell']}: measured pins {missing} are not inputs of the shipped cell")
    return group, figures


# SIDECAR AND MILLER PART

def sidecar(summary, figures):
    states = summary["states"]
    pins = {}
    for pin, pin_figures_ in figures.items():
        entries = []
        for name, figure in pin_figures_.items():
            entries.append({"name": name, "edge": figure["edge"], "value": float(number(figure["value"])),
                            "slew": figure["slew"], "load": figure["load"],
                            "state": states[figure["state"]], "index": figure["index"]})
        held = summary["pins"][pin]["held"]
        receiver = {edge: {"state": states[held[edge]["greatest"]["state"]], "index": held[edge]["greatest"]["index"],
                           "load": summary["pins"][pin]["nominal"][1]} for edge in ("rise", "fall")}
        pins[pin] = {"figures": entries, "receiver": receiver}
    return {"cell": summary["cell"], "pins": pins}


def miller_rows(summary):
    rows = []
    for pin, pin_data in summary["pins"].items():
        if not pin_data["full"]:
            continue
        held = {edge: dict(zip(pin_data["slews"], receiver_table(summary, pin, edge, "c"))) for edge in ("rise", "fall")}
        for run in summary["runs"]:
            if run["state"] not in pin_data["full"] or not _on_axes(run, pin_data):
                continue
            for record in run["edges"]:
                if all(o["behaviour"] == "held" for o in record["outputs"].values()):
                    continue
                reference = held[record["edge"]][run["slew"]]
                rows.append({"cell": summary["cell"], "pin": pin, "edge": record["edge"], "state": run["state"],
                             "slew_ps": run["slew"], "load_ff": run["load"], "switching_ff": number(record["c"]),
                             "held_ff": number(reference), "miller_ff": number(record["c"] - reference)})
    return rows


def write_miller(summaries, path):
    rows = [row for summary in summaries for row in miller_rows(summary)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["cell", "pin", "edge", "state", "slew_ps", "load_ff",
                                                    "switching_ff", "held_ff", "miller_ff"])
        writer.writeheader()
        writer.writerows(rows)
    temporary.replace(path)
    return rows


# FILES

def _atomic_text(path, text):
    temporary = Path(f"{path}.tmp")
    temporary.write_text(text)
    temporary.replace(path)


def write_cell(shipped, summary, kit, folder, name):
    document = header(shipped, name, kit_slews(shipped))
    shipped_cell = shipped.library.group("cell", summary["cell"])
    area = lef_area(Path(kit.lef).read_text(), summary["cell"])
    cell, figures = cell_group(shipped_cell, summary, area)
    document.library.items.append(cell)
    text = write(document)
    size = len(text.encode())
    if size > FILE_LIMIT:
        raise LibgenError(f"{summary['cell']}: its Liberty file would be {size} bytes, over {FILE_LIMIT}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{summary['cell']}.lib"
    _atomic_text(folder / f"{summary['cell']}.json", json.dumps(sidecar(summary, figures), indent=1))
    _atomic_text(path, text)
    return path


def kit_slews(shipped):
    template = shipped.library.group("lu_table_template", "delay_template_7x7")
    return numbers(template.complex("index_1")[0])


def merge(documents, name):
    if not documents:
        raise LibgenError("nothing to merge")
    first = documents[0]
    reference = Document(library=Group("library", [name], header_items(first)), leading=first.leading)
    for document in documents[1:]:
        other = Document(library=Group("library", [name], header_items(document)))
        found = differences(Group("library", [name], header_items(first)), other.library)
        if found:
            raise LibgenError(f"headers differ: {found[0]}")
    cells = [item for document in documents for item in document.library.groups("cell")]
    names = [unquote(cell.args[0]) for cell in cells]
    duplicated = sorted({n for n in names if names.count(n) > 1})
    if duplicated:
        raise LibgenError(f"cells appear in more than one file: {', '.join(duplicated)}")
    reference.library.items.extend(cells)
    return reference


def write_library(paths, output, name):
    documents = [read(path) for path in paths]
    merged = merge(documents, name)
    write_file(merged, output)
    return output
