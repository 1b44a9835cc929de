import copy
import re
from decimal import Decimal, InvalidOperation, localcontext

from recap.liberty.errors import LibertyError
from recap.liberty.tree import NUMBER, Attribute, Complex, Group, out_of_range, quote, unquote

CAPACITANCE_UNITS = {"ff": Decimal("1e-15"), "pf": Decimal("1e-12"), "nf": Decimal("1e-9")}
TIME_UNITS = {"fs": Decimal("1e-15"), "ps": Decimal("1e-12"), "ns": Decimal("1e-9"), "us": Decimal("1e-6")}

# Table variables and the unit each carries; voltages keep voltage_unit, which scale does not change
VARIABLES = {
    "input_net_transition": "time",
    "constrained_pin_transition": "time",
    "related_pin_transition": "time",
    "input_transition_time": "time",
    "total_output_net_capacitance": "capacitance",
    "related_out_total_output_net_capacitance": "capacitance",
    "equal_or_opposite_output_net_capacitance": "capacitance",
    "normalized_voltage": None,
    "input_voltage": None,
    "output_voltage": None,
}

# Tables by the unit of their values; Liberty derives energy from capacitance times voltage squared
TABLES = {
    "time": ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
             "fall_constraint", "rise_propagation", "fall_propagation", "retaining_rise", "retaining_fall",
             "retain_rise_slew", "retain_fall_slew", "normalized_driver_waveform"),
    "capacitance": ("receiver_capacitance1_rise", "receiver_capacitance1_fall", "receiver_capacitance2_rise",
                    "receiver_capacitance2_fall", "receiver_capacitance_rise", "receiver_capacitance_fall"),
    "energy": ("rise_power", "fall_power", "power"),
}
ATTRIBUTES = {
    "time": ("max_transition", "min_transition", "default_max_transition", "min_period",
             "min_pulse_width_high", "min_pulse_width_low"),
    "capacitance": ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance",
                    "default_max_capacitance", "default_input_pin_cap", "default_output_pin_cap",
                    "default_inout_pin_cap", "default_wire_load_capacitance", "rise_capacitance_range",
                    "fall_capacitance_range"),
}
INDICES = ("index_1", "index_2", "index_3")


# UNITS

def unit(text, known, kind):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)?\s*([a-zA-Z]+)\s*", unquote(text))
    if match is None or match.group(2).lower() not in known:
        raise LibertyError(f"{kind} unit {unquote(text).strip()!r} is not known; scale knows {', '.join(known)}")
    return Decimal(match.group(1) or "1"), match.group(2).lower()


def capacitance_unit(library):
    values = library.complex("capacitive_load_unit")
    if values is None or len(values) != 2:
        raise LibertyError(f"{library.label()} has no capacitive_load_unit (scale, unit)")
    return unit(f"{values[0]}{unquote(values[1])}", CAPACITANCE_UNITS, "capacitance")


def time_unit(library):
    value = library.attribute("time_unit")
    if value is None:
        raise LibertyError(f"{library.label()} has no time_unit")
    return unit(value, TIME_UNITS, "time")


def _size(value, known):
    multiplier, name = value
    return multiplier * known[name]


def _text(value):
    value = value.normalize()
    if value == 0:
        return "0"
    if -7 <= value.adjusted() < 16:
        return format(value, "f")
    return format(value, "e")


# VALUES

def _convert_number(text, factor, place):
    try:
        with localcontext() as context:
            context.prec = 40
            converted = _text(Decimal(text) * factor)
    except InvalidOperation:
        raise LibertyError(f"{text!r} is not a number") from None
    if out_of_range(converted):
        raise LibertyError(f"{place}: {text} becomes {converted}, out of the range of a double-precision number")
    return converted


def convert_text(text, factor, place):
    if factor == 1:
        return text
    quoted = text.startswith('"')
    inner = unquote(text)
    if not re.fullmatch(rf"[\s,]*(?:{NUMBER.pattern}[\s,]*)+", inner):
        raise LibertyError(f"{place}: {text} is not a list of numbers")
    converted = NUMBER.sub(lambda match: _convert_number(match.group(0), factor, place), inner)
    return quote(converted) if quoted else converted


# A value that fails is named at its line in the file read
def _converted(group, text, factor, place, position):
    try:
        return convert_text(text, factor, place)
    except LibertyError as error:
        raise LibertyError(error.message, group.source, group.line_at(position)) from None


def _convert_values(group, item, factor, place):
    item.values = [_converted(group, value, factor, place, item.value_position(index))
                   for index, value in enumerate(item.values)]


class Scaling:
    def __init__(self, library, capacitance, time):
        old_capacitance, old_time = capacitance_unit(library), time_unit(library)
        self.new_capacitance = unit(capacitance, CAPACITANCE_UNITS, "capacitance") if capacitance else old_capacitance
        self.new_time = unit(time, TIME_UNITS, "time") if time else old_time
        with localcontext() as context:
            context.prec = 40
            capacitance_factor = _size(old_capacitance, CAPACITANCE_UNITS) / _size(self.new_capacitance,
                                                                                   CAPACITANCE_UNITS)
            time_factor = _size(old_time, TIME_UNITS) / _size(self.new_time, TIME_UNITS)
        self.factors = {"capacitance": capacitance_factor, "time": time_factor, "energy": capacitance_factor,
                        None: Decimal(1)}
        self.templates = {}
        for group in library.groups():
            if group.name.endswith("_template") and group.args:
                self.templates[unquote(group.args[0])] = group

    def variables(self, template, place):
        units = {}
        for number, index in enumerate(INDICES, 1):
            variable = template.attribute(f"variable_{number}") if template is not None else None
            if variable is None:
                continue
            name = unquote(variable).strip()
            if name not in VARIABLES:
                raise LibertyError(f"{place}: scale does not know the unit of table variable {name}")
            units[index] = VARIABLES[name]
        return units

    def indices(self, group, units, place):
        for item in group.items:
            if isinstance(item, Complex) and item.name in INDICES:
                if item.name not in units:
                    raise LibertyError(f"{place}: {item.name} has no variable in its template")
                _convert_values(group, item, self.factors[units[item.name]], f"{place} {item.name}")

    def table(self, group, place):
        kind = next((kind for kind, names in TABLES.items() if group.name in names), "unknown")
        if kind == "unknown":
            raise LibertyError(f"{place}: scale does not know the unit of table {group.name}")
        template = self.templates.get(unquote(group.args[0])) if group.args else None
        if group.args and template is None and unquote(group.args[0]) != "scalar":
            raise LibertyError(f"{place}: template {unquote(group.args[0])} is not in the library")
        self.indices(group, self.variables(template, place), place)
        for item in group.items:
            if isinstance(item, Complex) and item.name == "values":
                _convert_values(group, item, self.factors[kind], f"{place} values")

    def attributes(self, group, place):
        for item in group.items:
            kind = next((kind for kind, names in ATTRIBUTES.items() if item_name(item) in names), None)
            if kind is None:
                continue
            factor = self.factors[kind]
            if isinstance(item, Attribute):
                item.value = _converted(group, item.value, factor, f"{place} {item.name}", item.position)
            else:
                _convert_values(group, item, factor, f"{place} {item.name}")

    def group(self, group, place):
        if group.name.endswith("_template"):
            self.indices(group, self.variables(group, place), place)
        elif group.complex("values") is not None:
            self.table(group, place)
        self.attributes(group, place)
        for child in group.groups():
            self.group(child, f"{place}/{child.label()}")


def item_name(item):
    return item.name if isinstance(item, (Attribute, Complex)) else None


def scale(document, capacitance=None, time=None):
    document = copy.deepcopy(document)
    library = document.library
    scaling = Scaling(library, capacitance, time)
    scaling.group(library, library.label())
    multiplier, name = scaling.new_capacitance
    for item in library.items:
        if isinstance(item, Complex) and item.name == "capacitive_load_unit":
            item.values = [_text(multiplier), name]
    multiplier, name = scaling.new_time
    library.set("time_unit", quote(f"{_text(multiplier)}{name}"))
    return document


def normalise(document, reference):
    capacitance = "".join(str(part) for part in capacitance_unit(reference.library))
    time = "".join(str(part) for part in time_unit(reference.library))
    return scale(document, capacitance, time)
