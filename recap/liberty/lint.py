import re

from recap.liberty.path import label
from recap.liberty.tree import Attribute, Document, unquote

# The port names of OpenSTA's function expressions
PORT = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")
BIT = re.compile(r"(.+)\[(\d+)\]")
NAMING = ("function", "three_state")
PINS = ("pin", "pg_pin")
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank")


class Scope:
    def __init__(self, cell, types):
        self.names = set()
        self.buses = {}
        for group in cell.groups():
            args = [unquote(arg).strip() for arg in group.args]
            if group.name in PINS:
                self.names.update(args)
            elif group.name == "bus":
                self.names.update(args)
                self.names.update(unquote(arg).strip() for pin in group.groups("pin") for arg in pin.args)
                span = _span(group, types)
                self.buses.update((name, span) for name in args)
            elif group.name == "bundle":
                self.names.update(args)
                self.names.update(unquote(value).strip() for value in group.complex("members") or [])
                self.names.update(unquote(arg).strip() for pin in group.groups("pin") for arg in pin.args)
            elif group.name in SEQUENTIAL:
                self.names.update(args[:2])
                if group.name.endswith("_bank"):
                    self.buses.update((name, None) for name in args[:2])
            elif group.name == "statetable":
                self.names.update(word for arg in args for word in arg.split())

    # None when the name is declared, else what is wrong with it
    def fault(self, name):
        if name in self.names:
            return None
        bit = BIT.fullmatch(name)
        if bit is None or bit.group(1) not in self.buses:
            return "which the cell does not declare"
        span = self.buses[bit.group(1)]
        if span is None or min(span) <= int(bit.group(2)) <= max(span):
            return None
        return f"outside bus {bit.group(1)}[{span[0]}:{span[1]}]"


def _types(group):
    return {unquote(child.args[0]).strip(): child for child in group.groups("type") if child.args}


def _number(group, name):
    value = group.attribute(name)
    try:
        return int(unquote(value).strip()) if value is not None else None
    except ValueError:
        return None


# The bits a bus spans, from its bus_type; None when that type is not found
def _span(bus, types):
    kind = bus.attribute("bus_type")
    found = types.get(unquote(kind).strip()) if kind is not None else None
    if found is None:
        return None
    first, last = _number(found, "bit_from"), _number(found, "bit_to")
    if first is None or last is None:
        return None
    return first, last


# The file and line as an error gives them; a group made in memory has neither
def _place(group, position):
    line = group.line_at(position) if position is not None else group.line
    parts = [str(part) for part in (group.source, line) if part is not None]
    return ":".join(parts) + ": " if parts else ""


def _pins(group, place, scope, found):
    for child in group.groups():
        if child.name not in ("pin", "bus", "bundle"):
            continue
        where = f"{place}/{label(child)}"
        if child.name == "bundle" and child.complex("members") is None:
            found.append(f"{_place(child, None)}warning: {where} has no members")
        for item in child.items:
            if not (isinstance(item, Attribute) and item.name in NAMING):
                continue
            for name in PORT.findall(unquote(item.value)):
                fault = scope.fault(name)
                if fault is not None:
                    found.append(f"{_place(child, item.position)}warning: {where}: {item.name} names {name}, "
                                 f"{fault}")
        if child.name != "pin":
            _pins(child, where, scope, found)


# Cells that read without loss but that OpenSTA 3.1.0 crashes on, one warning each, at the line
def warnings(document):
    library = document.library if isinstance(document, Document) else document
    types = _types(library)
    found = []
    for cell in library.groups("cell"):
        known = {**types, **_types(cell)}
        for scope in (cell, *cell.groups("test_cell")):
            place = label(cell) if scope is cell else f"{label(cell)}/{label(scope)}"
            _pins(scope, place, Scope(scope, known), found)
    return found
