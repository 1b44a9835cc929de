import copy

from recap.liberty.compare import KEYS, differences
from recap.liberty.errors import LibertyError
from recap.liberty.path import expression, label
from recap.liberty.tree import Document, Group, unquote


def header(library):
    return Group("library", list(library.args), [item for item in library.items
                                                 if not (isinstance(item, Group) and item.name == "cell")])


def without_timing(cell):
    stripped = copy.deepcopy(cell)
    for pin in stripped.groups():
        pin.items[:] = [item for item in pin.items if not (isinstance(item, Group) and item.name == "timing")]
    return stripped


def _timing_key(group):
    return tuple(None if group.attribute(name) is None else expression(group.attribute(name))
                 for name in KEYS["timing"])


def _join(cell, cell_source, other, other_source):
    found = differences(Group("library", ["cells"], [without_timing(cell)]),
                        Group("library", ["cells"], [without_timing(other)]))
    if found:
        raise LibertyError(f"{cell.label()} differs between {cell_source} and {other_source} "
                           f"apart from its timing groups: {found[0]}")
    pins = {(pin.name, tuple(pin.args)): pin for pin in cell.groups()}
    for pin in other.groups():
        timing = pin.groups("timing")
        if not timing:
            continue
        carried = {_timing_key(group): group for group in pins[(pin.name, tuple(pin.args))].groups("timing")}
        for group in timing:
            if _timing_key(group) in carried:
                raise LibertyError(f"{cell.label()}/{pin.label()}/{label(group)} is carried by both "
                                   f"{cell_source} and {other_source}")
            pins[(pin.name, tuple(pin.args))].items.append(copy.deepcopy(group))


def merge(documents, sources, name=None):
    if not documents:
        raise LibertyError("nothing to merge")

    first = header(documents[0].library)
    if name is not None:
        first.args = [name]
    for document, source in zip(documents[1:], sources[1:]):
        other = header(document.library)
        if name is not None:
            other.args = [name]
        found = differences(first, other)
        if found:
            raise LibertyError(f"the header of {source} differs from that of {sources[0]}: {found[0]}")

    cells, origin = {}, {}
    for document, source in zip(documents, sources):
        for cell in document.library.groups("cell"):
            key = unquote(cell.args[0]) if cell.args else ""
            if key not in cells:
                cells[key] = copy.deepcopy(cell)
                origin[key] = source
            else:
                _join(cells[key], origin[key], cell, source)
    library = copy.deepcopy(first)
    library.items.extend(cells.values())
    return Document(library=library, leading=copy.deepcopy(documents[0].leading),
                    trailing=copy.deepcopy(documents[0].trailing))
