import re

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
