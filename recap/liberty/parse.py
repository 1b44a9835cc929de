import gzip
import re
import zlib
from bisect import bisect_right
from functools import partial
from pathlib import Path

from lark import Lark
from lark.exceptions import GrammarError, UnexpectedToken
from lark.parsers.lalr_parser_state import ParseConf, ParserState

from recap.liberty.errors import LibertyError
from recap.liberty.tree import (OUT_OF_RANGE, Attribute, Comment, Complex, Document, Group, Origin, out_of_range,
                                unquote)

GRAMMAR = Path(__file__).with_name("liberty.lark")

TOKEN_NAMES = {
    "END": "';' or end of line",
    "LBRACE": "'{'",
    "RBRACE": "'}'",
    "LPAR": "'('",
    "RPAR": "')'",
    "COLON": "':'",
    "COMMA": "','",
    "STRING": "string",
    "WORD": "word",
    "$END": "end of file",
}

# Groups whose members must have distinct names within one file
DISTINCT = {"library": ("cell",), "cell": ("pin", "pg_pin", "bus", "bundle"), "bus": ("pin",)}

# Bytes that are not UTF-8 are read as these surrogates and written back as the same bytes
FOREIGN = re.compile("[\udc80-\udcff]")

# A byte order mark is sought outside comments and strings only when the text holds one
MARKED = re.compile(r'/\*[\s\S]*?\*/|//[^\n]*|"[^"\\\r\n]*(?:(?:\\\r?\n|\\.)[^"\\\r\n]*)*"|\ufeff')

# A number out of range has an exponent of three digits or a run of 200 digits. With digits made
# zeros and signs dropped, a plain search finds both far faster than a pattern can.
ZEROED = bytes.maketrans(b"123456789E", b"000000000e")
LONG_EXPONENT = b"e000"
LONG_DIGITS = b"0" * 200
NUMBER_TOKEN = re.compile(r"(?<![\w.+-])[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?![\w.])")


class Lexeme(str):
    __slots__ = ("type", "start_pos")


def _line(text, position):
    return text.count("\n", 0, position) + 1


# SCANNERS

def _pattern(terminals):
    return re.compile("|".join(f"(?P<{terminal.name}>{terminal.pattern.to_regexp()})"
                               for terminal in terminals)).match


# Lark gives a literal that a pattern terminal also matches (a keyword) its own type after
# the match. These scanners do not, so such a grammar is refused instead of read differently.
def _refuse_keywords(terminals):
    for literal in terminals:
        if literal.pattern.type != "str":
            continue
        for terminal in terminals:
            if (terminal.pattern.type == "re" and terminal.priority == literal.priority
                    and re.fullmatch(terminal.pattern.to_regexp(), literal.pattern.value)):
                raise GrammarError(f"literal {literal.name} is also a {terminal.name}, "
                                   "which the Liberty scanner cannot tell apart")


# One compiled pattern for each set of terminals the parser accepts in some state, ordered
# as lark orders them, so that each token is the one lark's contextual lexer would give.
# The pattern of all terminals names the token that is out of place when the state's fails.
class Scanner:
    def __init__(self, parser, table):
        terminals = sorted(parser.terminals, key=lambda terminal: (
            -terminal.priority, -terminal.pattern.max_width, -len(terminal.pattern.value), terminal.name))
        _refuse_keywords(terminals)
        names = {terminal.name for terminal in terminals}
        self.ignored = frozenset(parser.ignore_tokens)
        self.everything = _pattern(terminals)
        self.patterns = {}
        self.expected = {}
        compiled = {}
        for state, actions in table.states.items():
            expected = frozenset(name for name in actions if name in names)
            accepted = expected | self.ignored
            if accepted not in compiled:
                compiled[accepted] = _pattern([terminal for terminal in terminals if terminal.name in accepted])
            self.patterns[state] = compiled[accepted]
            self.expected[state] = expected

    def misplaced(self, text, position, state, source):
        match = self.everything(text, position)
        line = _line(text, position)
        if match is None:
            return LibertyError(_unscannable(text, position), source, line)
        return LibertyError(_unexpected(match.lastgroup, match.group(), self.expected[state]), source, line)


# TREE

def _merge(rest, comments):
    merged = []
    position = 0
    for start, item in rest:
        while position < len(comments) and comments[position][0] < start:
            merged.append(comments[position][1])
            position += 1
        merged.append(item)
    merged.extend(comment for _, comment in comments[position:])
    return merged


# A comment is inline when text other than blanks stands before it on its line
def _inline(text, start):
    position = start
    while position and text[position - 1] in " \t":
        position -= 1
    return position > 0 and text[position - 1] not in "\r\n"


# The grammar ignores comments and the scan collects them. When a group closes, the
# comments inside its braces not claimed by an inner group are merged with its items
# by source position. Every reduction but the last gives (start, item).
# An include_file statement is replaced, when its group closes, by the statements of the
# file it names, read relative to the folder of the including file. Like OpenSTA, the
# builder of an included file refuses an include_file of its own.
class _Builder:
    def __init__(self, text, source, folder=None, included=False):
        self.text = text
        self.source = source
        self.origin = Origin(text)
        self.folder = folder
        self.included = included
        self.includes = []
        self.pending = {}
        self.comments = []
        self.counted = 0
        self.lines = 1

    # Closing braces are reduced in the order of the text, so lines are counted forward to
    # each one and back to the start of its group
    def line(self, start, close):
        self.lines += self.text.count("\n", self.counted, close)
        self.counted = close
        return self.lines - self.text.count("\n", start, close)

    def distinct(self, name, rest):
        kinds = DISTINCT.get(name)
        if kinds is None:
            return
        first = {}
        for _, item in rest:
            if not (isinstance(item, Group) and item.name in kinds):
                continue
            key = item.name, tuple(unquote(arg) for arg in item.args)
            if key in first:
                earlier = first[key]
                place = f"line {earlier.line}" if earlier.source == item.source else f"{earlier.source}:{earlier.line}"
                raise LibertyError(f"{item.label()} is defined again, first at {place}", item.source, item.line)
            first[key] = item

    def include(self, item):
        line = _line(self.text, item.position)
        if self.folder is None:
            raise LibertyError("include_file is read only from a file, relative to that file's folder",
                               self.source, line)
        if len(item.values) != 1:
            raise LibertyError(f"include_file names {len(item.values)} files, expected 1", self.source, line)
        path = self.folder / unquote(item.values[0]).strip()
        try:
            data = path.read_bytes()
        except OSError as error:
            raise LibertyError(f"include_file: cannot read {path}: {error.strerror}", self.source, line) from None
        if path.suffix == ".gz":
            data = decompress(data, path)
        self.includes.append(str(path))
        return _parse(data.decode("utf-8", "surrogateescape"), str(path), "items", included=True)

    def expand(self, rest):
        expanded = []
        for start, item in rest:
            if self.pending.pop(id(item), None) is None:
                expanded.append((start, item))
            else:
                expanded.extend((start, included) for included in self.include(item))
        return expanded

    def claim(self, start, end):
        later = []
        while self.comments and self.comments[-1][0] > end:
            later.append(self.comments.pop())
        inside = []
        while self.comments and self.comments[-1][0] > start:
            inside.append(self.comments.pop())
        self.comments.extend(reversed(later))
        inside.reverse()
        return inside

    def start(self, children):
        start, library = children[0]
        leading = [comment for position, comment in self.comments if position < start]
        trailing = [comment for position, comment in self.comments if position > start]
        return Document(library, leading, trailing, self.source, self.includes)

    def items(self, repeated, children):
        return _merge(children[repeated] if repeated is not None else [], self.comments)

    def group(self, arguments, end, items, children):
        name = children[0]
        if end is not None and ";" in children[end]:
            line = _line(self.text, children[end].start_pos)
            raise LibertyError(f"';' before '{{' of group {name}", self.source, line)
        rest = children[items] if items is not None else []
        if self.pending:
            rest = self.expand(rest)
        self.distinct(name, rest)
        close = children[-1].start_pos
        merged = _merge(rest, self.claim(name.start_pos, close))
        values = [str(value) for value in children[arguments]] if arguments is not None else []
        line = self.line(name.start_pos, close)
        return name.start_pos, Group(str(name), values, merged, line, self.source, self.origin)

    def simple(self, children):
        name = children[0]
        return name.start_pos, Attribute(str(name), str(children[2]), name.start_pos)

    def complex(self, arguments, children):
        name = children[0]
        tokens = children[arguments] if arguments is not None else []
        item = Complex(str(name), [str(token) for token in tokens], name.start_pos,
                       [token.start_pos for token in tokens])
        if item.name == "include_file":
            if self.included:
                raise LibertyError("include_file inside an included file is not supported, as in OpenSTA",
                                   self.source, _line(self.text, name.start_pos))
            self.pending[id(item)] = item
        return name.start_pos, item

    def arguments(self, children):
        tokens = [children[0]]
        if len(children) > 1:
            tokens.extend(children[1])
        return tokens

    def first(self, children):
        return [children[-1]]

    def append(self, children):
        children[0].append(children[-1])
        return children[0]


def _index(rule, name):
    names = [symbol.name for symbol in rule.expansion]
    return names.index(name) if name in names else None


# Which builder method reduces each rule of the grammar, with the child positions it needs.
# Lark writes a repetition as a left-recursive rule whose name starts with two underscores,
# and its one kept child comes last.
def reductions(rules):
    plan = []
    for rule in rules:
        name = rule.origin.name
        if name.startswith("__"):
            kept = [index for index, symbol in enumerate(rule.expansion)
                    if symbol != rule.origin and not (symbol.is_term and symbol.filter_out)]
            if kept != [len(rule.expansion) - 1]:
                raise GrammarError(f"repetition {rule} keeps more than its last child")
            plan.append((rule, "append" if rule.expansion[0] == rule.origin else "first", ()))
        elif name == "group":
            repeated = next((index for index, symbol in enumerate(rule.expansion)
                             if symbol.name.startswith("__")), None)
            plan.append((rule, "group", (_index(rule, "arguments"), _index(rule, "END"), repeated)))
        elif name == "complex":
            plan.append((rule, "complex", (_index(rule, "arguments"),)))
        elif name == "items":
            plan.append((rule, "items", (0 if rule.expansion else None,)))
        elif name in ("start", "simple", "arguments"):
            plan.append((rule, name, ()))
        else:
            raise GrammarError(f"no builder for rule {name}")
    return plan


_parser = Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual", start=["start", "items"])
_table = _parser.parse_interactive(start="start").parser_state.parse_conf.parse_table
_scanner = Scanner(_parser, _table)
_reductions = reductions(_parser.rules)


def _callbacks(builder):
    return {rule: partial(getattr(builder, method), *extra) if extra else getattr(builder, method)
            for rule, method, extra in _reductions}


# PARSE

def _unscannable(text, position):
    if text.startswith("/*", position):
        return "unterminated comment"
    if text.startswith('"', position):
        return "unterminated string"
    return f"unexpected character {text[position]!r}"


def _unexpected(kind, value, expected, inside=""):
    found = TOKEN_NAMES["$END"] if kind == "$END" else repr(value.strip() or "newline")
    names = sorted(TOKEN_NAMES.get(name, name) for name in expected)
    return f"unexpected {found}{inside}, expected {' or '.join(names)}"


# The parser's stack holds each open group as its name, '(', the arguments if any, ')' and '{'
def _open_group(text, stack):
    braces = [index for index, value in enumerate(stack) if getattr(value, "type", None) == "LBRACE"]
    if not braces:
        return ""
    start = max(index for index, value in enumerate(stack[:braces[-1]])
                if getattr(value, "type", None) == "LPAR") - 1
    name, arguments = stack[start], stack[start + 2]
    values = ", ".join(map(str, arguments)) if isinstance(arguments, list) else ""
    return f" inside {name}({values}) from line {_line(text, name.start_pos)}"


def _in_comment(spans, starts, position):
    at = bisect_right(starts, position) - 1
    return at >= 0 and position < spans[at][1]


def _refuse_foreign(text, spans, end, source):
    starts = [start for start, _ in spans]
    for match in FOREIGN.finditer(text, 0, end):
        if not _in_comment(spans, starts, match.start()):
            byte = ord(match.group()) - 0xDC00
            raise LibertyError(f"byte 0x{byte:02x} is not UTF-8, which only a comment may hold",
                               source, _line(text, match.start()))


def _refuse_mark(text, source):
    for match in MARKED.finditer(text):
        if match.group() == "\ufeff":
            raise LibertyError("byte order mark U+FEFF, which OpenSTA refuses too; save the file without it",
                               source, _line(text, match.start()))


def _refuse_out_of_range(text, spans, source):
    zeroed = text.encode("utf-8", "surrogateescape").translate(ZEROED, b"+-")
    if LONG_EXPONENT not in zeroed and LONG_DIGITS not in zeroed:
        return
    starts = [start for start, _ in spans]
    for match in NUMBER_TOKEN.finditer(text):
        if out_of_range(match.group()) and not _in_comment(spans, starts, match.start()):
            raise LibertyError(f"{match.group()} {OUT_OF_RANGE}", source, _line(text, match.start()))


# The scan feeds lark's LALR parser state directly, picking the pattern by the parser's
# current state as lark's contextual lexer does. Lines are counted only for a message.
# A byte that is not UTF-8 outside a comment is named before any error that follows it.
def _parse(text, source, start, folder=None, included=False):
    if "\ufeff" in text:
        _refuse_mark(text, source)
    builder = _Builder(text, source, folder, included)
    state = ParserState(ParseConf(_table, _callbacks(builder), start), None)
    stack = state.state_stack
    feed = state.feed_token
    comments = builder.comments
    spans = []
    foreign = FOREIGN.search(text) is not None
    patterns = _scanner.patterns
    ignored = _scanner.ignored
    position = 0
    last = 0
    end = len(text)
    try:
        while position < end:
            match = patterns[stack[-1]](text, position)
            if match is None:
                raise _scanner.misplaced(text, position, stack[-1], source)
            kind = match.lastgroup
            start = position
            position = match.end()
            if kind in ignored:
                if kind == "COMMENT":
                    comments.append((start, Comment(match.group(), _inline(text, start))))
                    spans.append((start, position))
                continue
            token = Lexeme(match.group())
            token.type = kind
            token.start_pos = last = start
            feed(token)

        # end of input, at the last token as lark places it
        token = Lexeme("")
        token.type = "$END"
        token.start_pos = last
        document = feed(token, True)
    except UnexpectedToken as error:
        if foreign:
            _refuse_foreign(text, spans, position, source)
        inside = _open_group(text, state.value_stack) if error.token.type == "$END" else ""
        message = _unexpected(error.token.type, error.token, error.expected, inside)
        raise LibertyError(message, source, _line(text, error.token.start_pos)) from None
    except LibertyError:
        if foreign:
            _refuse_foreign(text, spans, position, source)
        raise
    if foreign:
        _refuse_foreign(text, spans, end, source)
    _refuse_out_of_range(text, spans, source)
    return document


def parse(text, source="<string>", folder=None):
    return _parse(text, source, "start", None if folder is None else Path(folder))


def decompress(data, path):
    if not data:
        raise LibertyError("cannot read: the file is empty, so it holds no gzip data", str(path))
    try:
        data = gzip.decompress(data)
    except (EOFError, zlib.error, gzip.BadGzipFile) as error:
        raise LibertyError(f"cannot read: the compressed data ends early or is damaged ({error})",
                           str(path)) from None
    if not data:
        raise LibertyError("cannot read: the gzip data holds an empty file", str(path))
    return data


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"cannot read: {error}", str(path)) from None
    if path.suffix == ".gz":
        data = decompress(data, path)
    elif not data:
        raise LibertyError("cannot read: the file is empty", str(path))
    return parse(data.decode("utf-8", "surrogateescape"), str(path), path.parent)
