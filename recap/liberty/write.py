import gzip
import os
import tempfile
from pathlib import Path

from recap.liberty.tree import Attribute, Comment, Complex, Group

INDENT = "  "


# An inline comment goes at the end of the line before it, unless that line ends in a // comment
def _write_comment(comment, previous, pad, lines):
    if comment.inline and lines and not (isinstance(previous, Comment) and previous.text.startswith("//")):
        lines[-1] += f" {comment.text}"
    else:
        lines.append(f"{pad}{comment.text}")


def _write_comments(comments, previous, lines):
    for comment in comments:
        _write_comment(comment, previous, "", lines)
        previous = comment


def _write_group(group, depth, lines):
    pad = INDENT * depth
    lines.append(f"{pad}{group.name} ({', '.join(group.args)}) {{")
    inner = pad + INDENT
    previous = None
    for item in group.items:
        if isinstance(item, Comment):
            _write_comment(item, previous, inner, lines)
        elif isinstance(item, Group):
            _write_group(item, depth + 1, lines)
        elif isinstance(item, Attribute):
            lines.append(f"{inner}{item.name} : {item.value};")
        elif isinstance(item, Complex) and item.name == "values" and item.values:
            rows = [f"{inner}{INDENT}{value}" for value in item.values]
            lines.append(f"{inner}values ( \\")
            lines.append(", \\\n".join(rows) + " \\")
            lines.append(f"{inner});")
        elif isinstance(item, Complex):
            lines.append(f"{inner}{item.name} ({', '.join(item.values)});")
        else:
            raise TypeError(f"cannot write {type(item).__name__} in group {group.name}")
        previous = item
    lines.append(f"{pad}}}")


def write_group(group):
    lines = []
    _write_group(group, 0, lines)
    return "\n".join(lines) + "\n"


def write(document):
    lines = []
    _write_comments(document.leading, None, lines)
    if lines:
        lines.append("")
    _write_group(document.library, 0, lines)
    _write_comments(document.trailing, document.library, lines)
    return "\n".join(lines) + "\n"


def encode(text):
    return text.encode("utf-8", "surrogateescape")


def write_file(document, path):
    write_text(write(document), path)


def write_text(text, path):
    path = Path(path)
    data = encode(text)
    if path.suffix == ".gz":
        data = gzip.compress(data, mtime=0)
    mode = path.stat().st_mode & 0o777 if path.exists() else 0o644
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        os.fchmod(handle, mode)
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
