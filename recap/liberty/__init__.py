from recap.liberty.errors import LibertyError
from recap.liberty.tree import Attribute, Comment, Complex, Document, Group, numbers, quote, unquote
from recap.liberty.parse import parse, read
from recap.liberty.write import write, write_file
from recap.liberty.compare import differences
from recap.liberty.table import Table
from recap.liberty.path import check_tables, remove, resolve, set_value, show
from recap.liberty.subset import subset
from recap.liberty.merge import merge
from recap.liberty.scale import scale

__all__ = [
    "Attribute", "Comment", "Complex", "Document", "Group", "LibertyError", "Table",
    "check_tables", "differences", "merge", "numbers", "parse", "quote", "read", "remove", "resolve", "scale",
    "set_value", "show", "subset", "unquote", "write", "write_file",
]
