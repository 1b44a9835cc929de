import copy

from recap.liberty.compare import KEYS, differences
from recap.liberty.errors import LibertyError
from recap.liberty.path import expression, label
from recap.liberty.tree import Document, Group, joined, runs, statement, unquote


def _is_cell(item):
    return isinstance(item, Group) and item.name == "cell"


def header(library):
    return Group("library", list(library.args), [item for item in library.items if not _is_cell(item)])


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
        timing = [run for run in runs(pin.items)[1] if isinstance(statement(run), Group)
                  and statement(run).name == "timing"]
        if not timing:
            continue
        target = pins[(pin.name, tuple(pin.args))]
        carried = {_timing_key(group): group for group in target.groups("timing")}
        head, found, tail = runs(target.items)
        for run in timing:
            group = statement(run)
            if _timing_key(group) in carried:
                raise LibertyError(f"{cell.label()}/{pin.label()}/{label(group)} is carried by both "
                                   f"{cell_source} and {other_source}")
            found.append(copy.deepcopy(run))
        target.items[:] = joined(head, found, tail)


# The header and its comments come from the first file, and each cell brings the comments it owns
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
        for run in runs(document.library.items)[1]:
            cell = statement(run)
            if not _is_cell(cell):
                continue
            key = unquote(cell.args[0]) if cell.args else ""
            if key not in cells:
                cells[key] = copy.deepcopy(run)
                origin[key] = source
            else:
                _join(statement(cells[key]), origin[key], cell, source)

    head, found, tail = runs(documents[0].library.items)
    described = copy.deepcopy([run for run in found if not _is_cell(statement(run))])
    items = joined(copy.deepcopy(head), described + list(cells.values()), copy.deepcopy(tail))
    library = Group("library", list(first.args), items)
    return Document(library=library, leading=copy.deepcopy(documents[0].leading),
                    trailing=copy.deepcopy(documents[0].trailing))
