import math
import re
from bisect import bisect_left
from dataclasses import dataclass, field

from recap.liberty.errors import LibertyError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
CONTINUATION = re.compile(r"\\\r?\n")
NONZERO = re.compile(r"[1-9]")
OUT_OF_RANGE = "is out of the range of a double-precision number"


# The text of one file, kept so that the line of a statement is counted only when a message needs it
class Origin:
    def __init__(self, text):
        self.text = text
        self.newlines = None

    def line(self, position):
        if self.newlines is None:
            self.newlines = [match.start() for match in re.finditer("\n", self.text)]
        return bisect_left(self.newlines, position) + 1

    def __deepcopy__(self, memo):
        return self


# An inline comment follows other text on its line, and is written back at the end of that line
@dataclass
class Comment:
    text: str
    inline: bool = False


@dataclass
class Attribute:
    name: str
    value: str
    position: int | None = field(default=None, compare=False, repr=False)


# Positions of the statement and of each value in the text of the file read
@dataclass
class Complex:
    name: str
    values: list[str]
    position: int | None = field(default=None, compare=False, repr=False)
    positions: list[int] | None = field(default=None, compare=False, repr=False)

    def value_position(self, index):
        if self.positions is not None and index < len(self.positions):
            return self.positions[index]
        return self.position


@dataclass
class Group:
    name: str
    args: list[str] = field(default_factory=list)
    items: list = field(default_factory=list)
    line: int | None = field(default=None, compare=False, repr=False)
    source: str | None = field(default=None, compare=False, repr=False)
    origin: Origin | None = field(default=None, compare=False, repr=False)

    def label(self):
        return f"{self.name}({', '.join(unquote(arg) for arg in self.args)})"

    def line_at(self, position):
        if self.origin is None or position is None:
            return None
        return self.origin.line(position)

    def groups(self, name=None):
        return [item for item in self.items
                if isinstance(item, Group) and (name is None or item.name == name)]

    def group(self, name, *args):
        wanted = [unquote(arg) for arg in args]
        found = [child for child in self.groups(name)
                 if [unquote(arg) for arg in child.args[:len(wanted)]] == wanted]
        label = f"{name}({', '.join(wanted)})"
        if not found:
            raise LibertyError(f"no group {label} in {self.label()}")
        if len(found) > 1:
            raise LibertyError(f"{len(found)} groups {label} in {self.label()}")
        return found[0]

    def attribute(self, name):
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                return item.value
        return None

    def complex(self, name):
        for item in self.items:
            if isinstance(item, Complex) and item.name == name:
                return item.values
        return None

    def set(self, name, value):
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                item.value = value
                return
        self.items.append(Attribute(name, value))

    def remove(self, name):
        head, found, tail = runs(self.items)
        kept = [run for run in found
                if not (isinstance(statement(run), (Attribute, Complex)) and statement(run).name == name)]
        self.items[:] = joined(head, kept, tail)
        return len(found) - len(kept)

    def number(self, name):
        value = self.attribute(name)
        if value is None:
            raise LibertyError(f"no attribute {name} in {self.label()}")
        text = unquote(value).strip()
        if not NUMBER.fullmatch(text):
            raise LibertyError(f"{self.label()}: {name} is not a number: {value}")
        return float(text)


@dataclass
class Document:
    library: Group
    leading: list[Comment] = field(default_factory=list)
    trailing: list[Comment] = field(default_factory=list)
    source: str | None = field(default=None, compare=False, repr=False)
    includes: list[str] = field(default_factory=list, compare=False, repr=False)


# COMMENTS

# A statement owns the comments on the lines above it and those after it on its own line, so that
# they go wherever it goes. Inline comments after a group's opening brace are the group's head,
# and comments after its last statement its tail; neither belongs to a statement.
def runs(items):
    head, found, pending = [], [], []
    for item in items:
        if not isinstance(item, Comment):
            pending.append(item)
            found.append(pending)
            pending = []
        elif item.inline and not pending:
            (found[-1] if found else head).append(item)
        else:
            pending.append(item)
    return head, found, pending


def statement(run):
    return next(item for item in run if not isinstance(item, Comment))


def joined(head, found, tail):
    return [*head, *(item for run in found for item in run), *tail]


def unquote(text):
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return CONTINUATION.sub("", text[1:-1])
    return text


def quote(text):
    return f'"{text}"'


# A number is out of range when it overflows a double or when its nonzero digits underflow to zero
def out_of_range(text):
    value = float(text)
    return math.isinf(value) or (value == 0 and NONZERO.search(re.split("[eE]", text)[0]) is not None)


def numbers(text):
    parts = [part for part in re.split(r"[\s,]+", unquote(text)) if part]
    for part in parts:
        if not NUMBER.fullmatch(part):
            raise LibertyError(f"{part} is not a number")
    return [float(part) for part in parts]
