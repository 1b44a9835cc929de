import re

from recap.liberty.tree import NUMBER, Attribute, Complex, Document, Group, unquote

# Groups that repeat with empty or equal arguments, told apart by these attributes
KEYS = {
    "timing": ("related_pin", "timing_type", "timing_sense", "when"),
    "leakage_power": ("when", "related_pg_pin"),
    "internal_power": ("related_pin", "when", "related_pg_pin"),
    "normalized_driver_waveform": ("driver_waveform_name",),
}

SPACE = re.compile(r"\s+")
SEPARATOR = re.compile(r"[\s,]+")


# Runs of whitespace inside strings count as one space, as in expressions and tables
def _text(value):
    return SPACE.sub(" ", unquote(value)).strip()


def _canonical(value):
    text = _text(value)
    if NUMBER.fullmatch(text):
        return float(text)
    parts = [part for part in SEPARATOR.split(text) if part]
    if len(parts) > 1 and all(NUMBER.fullmatch(part) for part in parts):
        return [(float(part), part) for part in parts]
    return text


def _compare_value(name, first, second, path, found):
    a, b = _canonical(first), _canonical(second)
    if isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            found.append(f"{path}: {name} has {len(a)} numbers != {len(b)}")
            return
        for index, ((x, x_text), (y, y_text)) in enumerate(zip(a, b)):
            if x != y:
                found.append(f"{path}: {name}[{index}] {x_text} != {y_text}")
        return
    if a != b:
        found.append(f"{path}: {name} {_text(first)} != {_text(second)}")


def _compare_complex(name, first, second, path, found):
    if len(first) != len(second):
        found.append(f"{path}: {name} has {len(first)} values != {len(second)}")
        return
    for index, (a, b) in enumerate(zip(first, second)):
        _compare_value(f"{name}[{index}]", a, b, path, found)


def _group_key(group):
    arguments = tuple(_canonical_key(arg) for arg in group.args)
    fields = []
    for name in KEYS.get(group.name, ()):
        value = group.attribute(name)
        if value is not None:
            fields.append((name, _canonical_key(value)))
    return group.name, arguments, tuple(fields)


def _canonical_key(value):
    key = _canonical(value)
    return tuple(number for number, _ in key) if isinstance(key, list) else key


def _label(group):
    parts = [_text(arg) for arg in group.args]
    for name in KEYS.get(group.name, ()):
        value = group.attribute(name)
        if value is not None:
            parts.append(f"{name}={_text(value)}")
    return f"{group.name}({', '.join(parts)})"


def _bucket(items, key):
    buckets = {}
    for item in items:
        buckets.setdefault(key(item), []).append(item)
    return buckets


def _pairs(first, second, key):
    a, b = _bucket(first, key), _bucket(second, key)
    for name in list(a) + [name for name in b if name not in a]:
        left, right = a.get(name, []), b.get(name, [])
        for index in range(max(len(left), len(right))):
            yield (name, index,
                   left[index] if index < len(left) else None,
                   right[index] if index < len(right) else None)


def _attribute_key(repeated):
    # Repeated complex attributes such as voltage_map pair by their first value
    def key(item):
        if isinstance(item, Complex) and item.name in repeated and len(item.values) > 1:
            return item.name, _canonical_key(item.values[0])
        return item.name, None
    return key


def _compare_group(first, second, path, found):
    attributes = [item for item in first.items if isinstance(item, (Attribute, Complex))]
    others = [item for item in second.items if isinstance(item, (Attribute, Complex))]
    names = [item.name for item in attributes], [item.name for item in others]
    repeated = {name for listed in names for name in listed if listed.count(name) > 1}
    for _, _, a, b in _pairs(attributes, others, _attribute_key(repeated)):
        if b is None:
            found.append(f"{path}: {a.name} only in first")
        elif a is None:
            found.append(f"{path}: {b.name} only in second")
        elif type(a) is not type(b):
            found.append(f"{path}: {a.name} is {type(a).__name__.lower()} in first "
                         f"and {type(b).__name__.lower()} in second")
        elif isinstance(a, Attribute):
            _compare_value(a.name, a.value, b.value, path, found)
        else:
            _compare_complex(a.name, a.values, b.values, path, found)

    for _, index, a, b in _pairs(first.groups(), second.groups(), _group_key):
        label = _label(a if a is not None else b)
        if index:
            label += f"#{index + 1}"
        if b is None:
            found.append(f"{path}: {label} only in first")
        elif a is None:
            found.append(f"{path}: {label} only in second")
        else:
            _compare_group(a, b, f"{path}/{label}", found)


def differences(first, second):
    if isinstance(first, Document):
        first = first.library
    if isinstance(second, Document):
        second = second.library
    found = []
    if first.name != second.name:
        found.append(f"{first.name}: group name {first.name} != {second.name}")
    if _group_key(first)[1] != _group_key(second)[1]:
        found.append(f"{first.name}: arguments {_label(first)} != {_label(second)}")
    _compare_group(first, second, first.name, found)
    return found
