from bisect import bisect_right
from dataclasses import dataclass

from recap.liberty.errors import LibertyError
from recap.liberty.tree import numbers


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


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]

    @classmethod
    def from_group(cls, group, template=None):
        label = group.label()

        def axis(name):
            for source in (group, template):
                found = source.complex(name) if source is not None else None
                if found is not None:
                    if len(found) != 1:
                        raise LibertyError(f"{label}: {name} has {len(found)} values, expected 1")
                    return numbers(found[0])
            return None

        index_1 = axis("index_1") or []
        index_2 = axis("index_2")
        values = group.complex("values")
        if values is None:
            raise LibertyError(f"{label}: no values")
        rows = [numbers(row) for row in values]

        if index_2 is None:
            width = len(index_1) if index_1 else 1
            flat = [value for row in rows for value in row]
            if len(flat) != width:
                raise LibertyError(f"{label}: {len(flat)} values for {width} points")
            rows = [flat]
        else:
            if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                raise LibertyError(
                    f"{label}: values are not {len(index_1)} rows of {len(index_2)}")

        _increasing(index_1, "index_1", label)
        _increasing(index_2 or [], "index_2", label)
        return cls(index_1, index_2, rows)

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
