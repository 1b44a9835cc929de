from recap.liberty.errors import LibertyError
from recap.liberty.tree import Attribute, Comment, Complex, Document, Group, numbers, quote, unquote
from recap.liberty.parse import parse, read
from recap.liberty.write import write, write_file
from recap.liberty.compare import differences
from recap.liberty.table import Table

__all__ = [
    "Attribute", "Comment", "Complex", "Document", "Group", "LibertyError", "Table",
    "differences", "numbers", "parse", "quote", "read", "unquote", "write", "write_file",
]
