import re
from dataclasses import dataclass

from recap.liberty.compare import KEYS
from recap.liberty.errors import LibertyError
from recap.liberty.parse import parse
from recap.liberty.table import Table, check_fit, misfit
from recap.liberty.tree import (NUMBER, Attribute, Complex, Group, joined, out_of_range, quote, runs, statement,
                                unquote)
from recap.liberty.write import write_group

EXPRESSIONS = ("when", "function", "sdf_cond", "three_state", "state_function")
TABLE_INDICES = ("index_1", "index_2", "index_3")


@dataclass
class Segment:
    name: str
    args: list
    keys: dict
    text: str


@dataclass
class Target:
    path: str
    parent: Group
    item: object


# PATH TEXT

def _split(text, separator):
    parts, depth, quoted, start = [], 0, False, 0
    for position, character in enumerate(text):
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"path {text!r}: ')' without '('")
        elif character == separator and depth == 0:
            parts.append(text[start:position])
            start = position + 1
    if depth or quoted:
        raise LibertyError(f"path {text!r}: unbalanced parentheses or quotes")
    parts.append(text[start:])
    return parts


def split_assignment(text):
    # The '=' of PATH=VALUE is the first one outside the key filters' parentheses
    depth = 0
    for position, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "=" and depth == 0:
            return text[:position], text[position + 1:]
    raise LibertyError(f"{text!r} is not PATH=VALUE")


def parse_path(text):
    segments = []
    for part in _split(text.strip(), "/"):
        part = part.strip()
        match = re.fullmatch(r"([A-Za-z_][\w.]*)\s*(?:\((.*)\))?", part, re.S)
        if not match:
            raise LibertyError(f"path {text!r}: {part!r} is not NAME or NAME(ARGUMENTS)")
        name, inner = match.groups()
        args, keys = [], {}
        if inner is not None and inner.strip():
            for argument in _split(inner, ","):
                if "=" in argument and not argument.lstrip().startswith('"'):
                    key, value = argument.split("=", 1)
                    keys[key.strip()] = value.strip()
                else:
                    args.append(unquote(argument.strip()))
        segments.append(Segment(name, args, keys, part))
    return segments


# MATCHING

def expression(text):
    text = re.sub(r"\s+", "", unquote(text))
    while text.startswith("(") and _enclosed(text):
        text = text[1:-1]
    return text


def _enclosed(text):
    depth = 0
    for position, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0:
            return position == len(text) - 1
    return False


def _same(name, wanted, value):
    if value is None:
        return wanted == ""
    if name in EXPRESSIONS:
        return expression(wanted) == expression(value)
    return " ".join(unquote(wanted).split()) == " ".join(unquote(value).split())


def _matches(group, segment):
    if group.name != segment.name:
        return False
    if segment.args and [unquote(arg).strip() for arg in group.args] != segment.args:
        return False
    return all(_same(key, wanted, group.attribute(key)) for key, wanted in segment.keys.items())


def label(group):
    keys = [f"{key}={unquote(group.attribute(key))}" for key in KEYS.get(group.name, ())
            if group.attribute(key) is not None]
    args = [unquote(arg) for arg in group.args]
    return f"{group.name}({','.join(args + keys)})"


def _candidates(parent, name):
    groups = parent.groups(name) or parent.groups()
    return "; ".join(label(group) for group in groups) or "none"


def _step(parent, segment, place):
    found = [group for group in parent.groups() if _matches(group, segment)]
    if len(found) == 1:
        return found[0]
    if not found:
        raise LibertyError(f"{place}: no group {segment.text}; candidates: {_candidates(parent, segment.name)}")
    raise LibertyError(f"{place}: {len(found)} groups match {segment.text}: "
                       f"{'; '.join(label(group) for group in found)}")


def resolve(document, text):
    segments = parse_path(text)
    parent = document.library
    place = parent.label()
    for segment in segments[:-1]:
        parent = _step(parent, segment, place)
        place = f"{place}/{label(parent)}"
    last = segments[-1]
    if last.args or last.keys or "(" in last.text:
        return Target(text, parent, _step(parent, last, place))
    attributes = [item for item in parent.items
                  if isinstance(item, (Attribute, Complex)) and item.name == last.name]
    groups = parent.groups(last.name)
    found = attributes + groups
    if len(found) == 1:
        return Target(text, parent, found[0])
    if not found:
        return Target(text, parent, None)
    raise LibertyError(f"{place}: {len(found)} items named {last.name}; name the group by its arguments or keys: "
                       f"{'; '.join(label(group) for group in groups) or last.name}")


def _templates(document):
    return {unquote(group.args[0]): group for group in document.library.groups()
            if group.name.endswith("_template") and group.args}


def _template(document, group, templates=None):
    if not group.args:
        return None
    name = unquote(group.args[0])
    template = (templates if templates is not None else _templates(document)).get(name)
    if template is None and group.complex("index_1") is None and name != "scalar":
        raise LibertyError(f"{group.label()}: template {name} is not in the library")
    return template


def is_table(group):
    return group.complex("values") is not None


# The error names the file and line of a number at fault, else those of the table
def _table_error(group, place, error):
    source, line = (error.source, error.line) if error.source is not None else (group.source, group.line)
    return LibertyError(f"{place}/{error.message}" if place else error.message, source,
                        line if source is not None else None)


# TABLE SHAPES

def check_tables(document):
    templates = _templates(document)

    def walk(group, place):
        for child in group.groups():
            if is_table(child):
                try:
                    check_fit(child, _template(document, child, templates))
                except LibertyError as error:
                    raise _table_error(child, place, error) from None
            walk(child, f"{place}/{label(child)}" if place else label(child))

    walk(document.library, "")


# GET

def show(document, text):
    target = resolve(document, text)
    item = target.item
    if item is None:
        raise LibertyError(f"{target.parent.label()}: no {text}")
    if isinstance(item, Attribute):
        return f"{item.name} : {item.value}"
    if isinstance(item, Complex):
        return f"{item.name} ({', '.join(item.values)})"
    if not is_table(item):
        return write_group(item)
    try:
        table = Table.from_group(item, _template(document, item))
    except LibertyError as error:
        raise _table_error(item, "/".join(segment.text for segment in parse_path(text)[:-1]),
                           error) from None
    lines = [f"index_1: {' '.join(_number(x) for x in table.index_1)}"]
    if table.index_2 is not None:
        lines.append(f"index_2: {' '.join(_number(x) for x in table.index_2)}")
    lines.append("values:")
    lines.extend(" ".join(_number(value) for value in row) for row in table.values)
    return "\n".join(lines)


def _number(value):
    return f"{value:g}"


# EDIT

def _check_value(name, value):
    try:
        items = parse(f"library (check) {{\n  {name} : {value};\n}}\n", "the new value").library.items
    except LibertyError as error:
        raise LibertyError(f"{value!r} is not a Liberty value for {name}: {error.message}") from None
    if items != [Attribute(name, value)]:
        raise LibertyError(f"{value!r} is not a Liberty value for {name}: it reads as {len(items)} statements")


def _complex_values(text):
    text = text.strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    values = [part.strip() for part in _split(text, ",")]
    if any(not value for value in values):
        raise LibertyError(f"({text}) has an empty value")
    return values


def _rows(text):
    rows = []
    for row in text.split(";"):
        numbers = [part for part in re.split(r"[\s,]+", row.strip()) if part]
        if not numbers:
            raise LibertyError(f"table values {text!r} have an empty row")
        for number in numbers:
            if not NUMBER.fullmatch(number) or out_of_range(number):
                raise LibertyError(f"table value {number!r} is not a number in range")
        rows.append(numbers)
    return rows


def _set_table(document, group, text, place):
    if group.complex("index_3") is not None:
        raise LibertyError(f"{place}: three-dimensional tables are not edited")
    rows = _rows(text)
    table = Table.from_group(group, _template(document, group))
    problem = misfit(rows, table.index_1, table.index_2)
    if table.index_2 is None and len(rows) > 1:
        problem = f"{len(rows)} rows do not fit its one index"
    if problem is not None:
        raise LibertyError(f"{place}: {problem}")
    for item in group.items:
        if isinstance(item, Complex) and item.name == "values":
            item.values = [quote(", ".join(row)) for row in rows]
            item.positions = None


# A new attribute goes before the first group and the comments above it, or else after the last statement
def _insert_attribute(group, item):
    head, found, tail = runs(group.items)
    position = next((index for index, run in enumerate(found) if isinstance(statement(run), Group)), len(found))
    found.insert(position, [item])
    group.items[:] = joined(head, found, tail)


def _checked_values(name, text):
    values = _complex_values(text)
    for value in values:
        _check_value(name, value)
    return values


def set_value(document, text, value):
    value = value.strip()
    target = resolve(document, text)
    item, parent = target.item, target.parent
    last = parse_path(text)[-1]
    place = f"{parent.label()}/{last.text}"
    if last.name == "include_file":
        raise LibertyError(f"{place}: include_file is read, not set; the toolkit writes the included content in place")
    if isinstance(item, Group):
        if not is_table(item):
            raise LibertyError(f"{place} is a group with no values; set takes an attribute or a table")
        _set_table(document, item, value, place)
    elif isinstance(item, Complex):
        if item.name in TABLE_INDICES:
            raise LibertyError(f"{place}: an index is not edited alone, since the values would no longer fit it")
        item.values = _checked_values(item.name, value)
        item.positions = None
    elif isinstance(item, Attribute):
        if item.value.startswith('"') and not value.startswith('"'):
            value = quote(value)
        _check_value(item.name, value)
        item.value = value
    elif value.startswith("("):
        _insert_attribute(parent, Complex(last.name, _checked_values(last.name, value)))
    else:
        _check_value(last.name, value)
        _insert_attribute(parent, Attribute(last.name, value))


def remove(document, text):
    target = resolve(document, text)
    if target.item is None:
        raise LibertyError(f"{target.parent.label()}: no {parse_path(text)[-1].text} to remove")
    head, found, tail = runs(target.parent.items)
    target.parent.items[:] = joined(head, [run for run in found if statement(run) is not target.item], tail)
