from bisect import bisect_right
from dataclasses import dataclass

from recap.liberty.errors import LibertyError
from recap.liberty.tree import Complex, numbers


def _interval(axis, x):
    # Clamped to the end intervals, so points off the axis extrapolate linearly
    if len(axis) < 2:
        return 0, 0.0
    index = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    return index, (x - low) / (high - low)


def _increasing(axis, name, label):
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise LibertyError(f"{label}: {name} is not strictly increasing")


def misfit(rows, index_1, index_2=None, index_3=None):
    # The values of a table as Liberty lays them out, one row for each point of all but the last axis
    if index_2 is None:
        width = len(index_1) or 1
        count = sum(len(row) for row in rows)
        return None if count == width else f"{count} values do not fit its indices, which need {width}"
    height = len(index_1) * (len(index_2) if index_3 is not None else 1)
    width = len(index_3 if index_3 is not None else index_2)
    if len(rows) == height and all(len(row) == width for row in rows):
        return None
    found = "/".join(str(len(row)) for row in rows)
    return (f"{len(rows)} {'row' if len(rows) == 1 else 'rows'} of {found} values do not fit its indices, "
            f"which need {height} rows of {width}")


def _item(group, name):
    return next((item for item in group.items if isinstance(item, Complex) and item.name == name), None)


# A number that fails is reported at its own line, which only a group read from a file knows
def _numbers(label, owner, item, index, place):
    try:
        return numbers(item.values[index])
    except LibertyError as error:
        raise LibertyError(f"{label}: {place}: {error.message}", owner.source,
                           owner.line_at(item.value_position(index))) from None


def axes(group, template=None):
    label = group.label()
    found = []
    for name in ("index_1", "index_2", "index_3"):
        item, owner = None, None
        for owner in (group, template):
            item = _item(owner, name) if owner is not None else None
            if item is not None:
                break
        if item is not None and len(item.values) != 1:
            raise LibertyError(f"{label}: {name} has {len(item.values)} values, expected 1")
        found.append(_numbers(label, owner, item, 0, name) if item is not None else None)
    return found


def rows(group):
    item = _item(group, "values")
    if item is None:
        raise LibertyError(f"{group.label()}: no values")
    label = group.label()
    return [_numbers(label, group, item, index, f"values row {index + 1}") for index in range(len(item.values))]


def check_fit(group, template=None):
    index_1, index_2, index_3 = axes(group, template)
    problem = misfit(rows(group), index_1 or [], index_2, index_3)
    if problem is not None:
        raise LibertyError(f"{group.label()}: {problem}")


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]

    @classmethod
    def from_group(cls, group, template=None):
        label = group.label()
        index_1, index_2, _ = axes(group, template)
        index_1 = index_1 or []
        values = rows(group)
        problem = misfit(values, index_1, index_2)
        if problem is not None:
            raise LibertyError(f"{label}: {problem}")
        if index_2 is None:
            values = [[value for row in values for value in row]]

        _increasing(index_1, "index_1", label)
        _increasing(index_2 or [], "index_2", label)
        return cls(index_1, index_2, values)

    def lookup(self, x, y=None):
        if self.index_2 is None:
            row = self.values[0]
            if len(row) == 1:
                return row[0]
            i, t = _interval(self.index_1, x)
            return row[i] + t * (row[i + 1] - row[i])

        if y is None:
            raise ValueError("a two-dimensional table needs both index values")
        i, t = _interval(self.index_1, x)
        j, u = _interval(self.index_2, y)
        i_next = i + 1 if len(self.index_1) > 1 else i
        j_next = j + 1 if len(self.index_2) > 1 else j
        v = self.values
        return ((1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i_next][j]
                + (1 - t) * u * v[i][j_next] + t * u * v[i_next][j_next])
