import gzip
import threading
from pathlib import Path

from lark import Lark, Transformer, v_args
from lark.exceptions import UnexpectedCharacters, UnexpectedInput, UnexpectedToken

from recap.liberty.errors import LibertyError
from recap.liberty.tree import Attribute, Comment, Complex, Document, Group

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


# The grammar ignores comments and a lexer callback collects them. When a group
# closes, the comments inside its braces not claimed by an inner group are
# merged with its items by source position.
@v_args(inline=True)
class _Builder(Transformer):
    def __init__(self):
        super().__init__()
        self.comments = []

    def collect(self, token):
        self.comments.append(token)

    def claim(self, start, end):
        later = []
        while self.comments and self.comments[-1].start_pos > end:
            later.append(self.comments.pop())
        inside = []
        while self.comments and self.comments[-1].start_pos > start:
            inside.append(self.comments.pop())
        self.comments.extend(reversed(later))
        inside.reverse()
        return inside

    def arguments(self, *values):
        return [str(value) for value in values]

    def simple(self, name, value, end):
        return name.start_pos, Attribute(str(name), str(value))

    def complex(self, name, arguments, end):
        return name.start_pos, Complex(str(name), arguments or [])

    def group(self, name, arguments, end, lbrace, *rest):
        if end is not None and ";" in end:
            raise LibertyError(f"';' before '{{' of group {name}", line=end.line)
        rbrace = rest[-1]
        comments = self.claim(name.start_pos, rbrace.start_pos)
        items = []
        position = 0
        for start, item in rest[:-1]:
            while position < len(comments) and comments[position].start_pos < start:
                items.append(Comment(str(comments[position])))
                position += 1
            items.append(item)
        items.extend(Comment(str(comment)) for comment in comments[position:])
        return name.start_pos, Group(str(name), arguments or [], items)

    def start(self, group):
        start, library = group
        leading = [Comment(str(c)) for c in self.comments if c.start_pos < start]
        trailing = [Comment(str(c)) for c in self.comments if c.start_pos > start]
        return Document(library, leading, trailing)


_builder = _Builder()
_parser = Lark(
    GRAMMAR.read_text(),
    parser="lalr",
    lexer="contextual",
    maybe_placeholders=True,
    transformer=_builder,
    lexer_callbacks={"COMMENT": _builder.collect},
)
_lock = threading.Lock()


def _explain(error, text):
    if isinstance(error, UnexpectedCharacters):
        if text.startswith("/*", error.pos_in_stream):
            return "unterminated comment"
        if text.startswith('"', error.pos_in_stream):
            return "unterminated string"
        return f"unexpected character {text[error.pos_in_stream]!r}"
    if isinstance(error, UnexpectedToken):
        expected = sorted(TOKEN_NAMES.get(name, name) for name in error.expected)
        if error.token.type == "$END":
            found = TOKEN_NAMES["$END"]
        else:
            found = repr(str(error.token).strip() or "newline")
        return f"unexpected {found}, expected {' or '.join(expected)}"
    return str(error)


def parse(text, source="<string>"):
    with _lock:
        _builder.comments = []
        try:
            return _parser.parse(text)
        except LibertyError as error:
            raise LibertyError(error.message, source, error.line) from None
        except UnexpectedInput as error:
            line = error.line if error.line != -1 else text.count("\n") + 1
            raise LibertyError(_explain(error, text), source, line) from None
        finally:
            _builder.comments = []


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
        if path.suffix == ".gz":
            data = gzip.decompress(data)
        text = data.decode("utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read: {error}", str(path)) from None
    return parse(text, str(path))
