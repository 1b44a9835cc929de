import json
import re
from pathlib import Path

from recap.measure import FEMTO

# JSON units of every tree
UNITS = {"capacitance": "fF", "resistance": "ohm", "time": "ps"}
ELEMENTS = ("c0a", "c0b", "r", "cb")
COPY_FF = 1.0


class TreeError(Exception):
    pass


# PLAYBACK SUBCIRCUIT

def subcircuit_name(cell, pin, edge):
    if edge not in ("rise", "fall"):
        raise TreeError(f"{cell} {pin}: edge {edge!r} is neither rise nor fall")
    name = f"recap_tree_{cell}_{pin}_{edge}"
    if not re.fullmatch(r"\w+", name):
        raise TreeError(f"{cell} {pin}: {name!r} is no SPICE name")
    return name.lower()


def subcircuit(cell, pin, edge, conditions):
    # A 1 fF copy follows the pin, and the pin draws the copy's current scaled by C0a before the delay threshold
    # and by C0b after it, the receiver model that the stage study proved for its two-piece load. The branch
    # resistor reads ohm and its capacitor farad.
    level = conditions.vdd * conditions.crossing_fraction(edge)
    if edge == "fall":
        level = conditions.vdd - level
    before = "<" if edge == "rise" else ">"
    scale = COPY_FF * FEMTO
    return "\n".join([
        f".subckt {subcircuit_name(cell, pin, edge)} pin c0a=1e-15 c0b=1e-15 r=1000 cb=1e-15",
        "ECOPY copy 0 pin 0 1",
        "VCOPY copy sense 0",
        f"CCOPY sense 0 {COPY_FF:g}f",
        f"BPIN pin 0 I=i(VCOPY)*(v(pin) {before} {level:.9g} ? {{c0a/{scale:g}}} : {{c0b/{scale:g}}})",
        "RBRANCH pin branch {r}",
        "CBRANCH branch 0 {cb}",
        ".ends",
    ]) + "\n"


def instance(name, node, cell, pin, edge, elements):
    # elements in fF and ohm, as the JSON holds them
    missing = [element for element in ELEMENTS if element not in elements]
    if missing:
        raise TreeError(f"{name}: the tree lacks {', '.join(missing)}")
    c0a, c0b, r, cb = (elements[element] for element in ELEMENTS)
    if min(c0a, c0b, cb) < 0 or r <= 0:
        raise TreeError(f"{name}: the tree has a negative element or no branch resistance "
                        f"(C0a {c0a:g}, C0b {c0b:g} fF, R {r:g} ohm, Cb {cb:g} fF)")
    return (f"{name} {node} {subcircuit_name(cell, pin, edge)} c0a={c0a * FEMTO:.9g} c0b={c0b * FEMTO:.9g} "
            f"r={r:.9g} cb={cb * FEMTO:.9g}")


# READING AND LOOKUP

def _number(value, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
        raise TreeError(f"{place} is {value!r}, not a number")
    return float(value)


def _interval(axis, value, place):
    if len(axis) == 1:
        return 0, 0, 0.0
    if not axis[0] <= value <= axis[-1]:
        raise TreeError(f"{place}: {value:g} lies outside the grid from {axis[0]:g} to {axis[-1]:g}")
    upper = next(index for index, point in enumerate(axis) if point >= value)
    lower = max(upper - 1, 0)
    upper = max(upper, 1)
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


class Trees:
    def __init__(self, data, path):
        self.path = path
        self.units = data["units"]
        self.grids = {}
        for number, tree in enumerate(data["trees"]):
            place = f"{path} tree {number}"
            key = (tree["cell"], tree["pin"], tree["edge"])
            point = (_number(tree["slew"], f"{place} slew"), _number(tree["load"], f"{place} load"))
            elements = {element: _number(tree[element], f"{place} {element}") for element in ELEMENTS}
            grid = self.grids.setdefault(key, {})
            if point in grid:
                raise TreeError(f"{place}: {' '.join(key)} holds two trees at {point[0]:g} ps and {point[1]:g} fF")
            grid[point] = {**elements, "state": tree["state"], "index": tree["index"]}
        self.misses = {(miss["cell"], miss["pin"], miss["edge"]): miss for miss in data.get("misses", [])}
        self.axes = {}
        for key, grid in self.grids.items():
            slews, loads = sorted({s for s, _ in grid}), sorted({l for _, l in grid})
            absent = [(s, l) for s in slews for l in loads if (s, l) not in grid]
            if absent:
                raise TreeError(f"{path}: {' '.join(key)} has no tree at {absent[0][0]:g} ps and "
                                f"{absent[0][1]:g} fF, so its grid is not whole")
            self.axes[key] = (slews, loads)

    def axes_of(self, cell, pin, edge):
        return self._grid(cell, pin, edge)[1]

    def _grid(self, cell, pin, edge):
        key = (cell, pin, edge)
        if key not in self.grids:
            if key in self.misses:
                raise TreeError(f"{cell} {pin} {edge}: left out of the written trees as a miss "
                                f"({self.misses[key].get('reason', 'no reason given')})")
            raise TreeError(f"{self.path} holds no {edge} tree of {cell} {pin}")
        return self.grids[key], self.axes[key]

    def lookup(self, cell, pin, edge, slew, load):
        # Each element linearly in slew and load, as a delay calculator reads a table; a tree set of one load is
        # indexed by slew alone, like the pin-level receiver tables
        grid, (slews, loads) = self._grid(cell, pin, edge)
        place = f"{cell} {pin} {edge}"
        i0, i1, x = _interval(slews, slew, f"{place} slew")
        j0, j1, y = _interval(loads, load, f"{place} load") if len(loads) > 1 else (0, 0, 0.0)
        corners = [grid[(slews[i], loads[j])] for i, j in ((i0, j0), (i0, j1), (i1, j0), (i1, j1))]
        weights = ((1 - x) * (1 - y), (1 - x) * y, x * (1 - y), x * y)
        return {element: sum(w * c[element] for w, c in zip(weights, corners)) for element in ELEMENTS}

    def state(self, cell, pin, edge, slew, load):
        # The state recorded at the grid point nearest in slew and then load
        grid, (slews, loads) = self._grid(cell, pin, edge)
        nearest = (min(slews, key=lambda s: (abs(s - slew), s)), min(loads, key=lambda l: (abs(l - load), l)))
        return grid[nearest]["state"], grid[nearest]["index"]


def read_trees(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise TreeError(f"cannot read the trees {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise TreeError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or data.get("units") != UNITS or not isinstance(data.get("trees"), list):
        raise TreeError(f"{path} holds no trees in {UNITS['capacitance']} and {UNITS['resistance']}")
    try:
        return Trees(data, path)
    except (KeyError, TypeError, AttributeError) as error:
        raise TreeError(f"{path}: malformed tree ({error!r})") from None
