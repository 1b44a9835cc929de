import copy
import difflib
import re

from recap.liberty.errors import LibertyError
from recap.liberty.path import label
from recap.liberty.tree import Attribute, Complex, Document, Group, joined, runs, statement, unquote

PIN_GROUPS = ("pin", "bus", "bundle")
NAMING = ("related_pin", "related_bus_pins", "related_output_pin", "when", "sdf_cond", "function",
          "three_state", "x_function", "state_function", "next_state", "clocked_on", "clocked_on_also",
          "clear", "preset", "enable", "enable_also", "data_in", "input_map", "pin_opposite", "pin_equal")
NAME = re.compile(r"[A-Za-z_][\w\[\]]*")


def _name(group):
    return unquote(group.args[0]) if group.args else ""


def _closest(name, names):
    near = difflib.get_close_matches(name, names, n=5, cutoff=0.6)
    return f"; nearest: {', '.join(near)}" if near else ""


def _references(group, place, dropped, found):
    texts = [item.value for item in group.items if isinstance(item, Attribute) and item.name in NAMING]
    texts += [value for item in group.items if isinstance(item, Complex) and item.name in NAMING
              for value in item.values]
    texts += list(group.args) if group.name == "statetable" else []
    for text in texts:
        for word in NAME.findall(unquote(text)):
            if word in dropped:
                found.append(f"{place} names {word}")
    for child in group.groups():
        _references(child, f"{place}/{label(child)}", dropped, found)


def _keep_pins(cell, pins):
    present = [_name(group) for group in cell.groups() if group.name in PIN_GROUPS]
    missing = [pin for pin in pins if pin not in present]
    if missing:
        raise LibertyError(f"{cell.label()} has no pin {', '.join(missing)}{_closest(missing[0], present)}")
    dropped = {pin for pin in present if pin not in pins}
    head, found, tail = runs(cell.items)
    remaining = [run for run in found if not (isinstance(statement(run), Group) and statement(run).name in PIN_GROUPS
                                              and _name(statement(run)) in dropped)]
    kept = Group(cell.name, list(cell.args), joined(head, remaining, tail), cell.line, cell.source, cell.origin)
    found = []
    _references(kept, cell.label(), dropped, found)
    if found:
        raise LibertyError(f"{cell.label()}: the kept groups name dropped pins, so the subset would not read "
                           f"as a cell; keep those pins too: {'; '.join(found[:10])}"
                           + (f"; and {len(found) - 10} more" if len(found) > 10 else ""))
    return kept


def subset(document, cells, pins=None):
    if not cells:
        raise LibertyError("subset needs at least one cell")
    library = document.library
    present = {_name(cell): cell for cell in library.groups("cell")}
    missing = [cell for cell in cells if cell not in present]
    if missing:
        raise LibertyError(f"{library.label()} has no cell {', '.join(missing)}"
                           f"{_closest(missing[0], list(present))}")
    head, found, tail = runs(library.items)
    chosen = []
    for run in found:
        item = statement(run)
        if isinstance(item, Group) and item.name == "cell":
            if _name(item) not in cells:
                continue
            if pins:
                run = [_keep_pins(item, pins) if part is item else part for part in run]
        chosen.append(run)
    kept = Group(library.name, list(library.args), copy.deepcopy(joined(head, chosen, tail)))
    return Document(library=kept, leading=copy.deepcopy(document.leading),
                    trailing=copy.deepcopy(document.trailing), source=document.source)
