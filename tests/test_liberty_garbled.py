import pytest

from recap.liberty import LibertyError, parse

GOOD = """library (x) {
  cell (a) {
    area : 1;
    values ( \\
      "1, 2", \\
      "3, 4" \\
    );
  }
}
"""

GARBLED = {
    "unbalanced brace": (GOOD.replace("    );\n  }\n", "    );\n"), 8, "end of file"),
    "extra brace": (GOOD + "}\n", 10, "'}'"),
    "missing colon": (GOOD.replace("area : 1", "area 1"), 3, "'1'"),
    "missing semicolon on one line": (GOOD.replace("area : 1;", "area : 1 size : 2;"), 3, "'size'"),
    "unterminated string": (GOOD.replace("area : 1;", 'area : "1;'), 3, "unterminated string"),
    # A backslash continues a string onto the next line, so the error shows there
    "unterminated string in a table": (GOOD.replace('"1, 2"', '"1, 2'), 6, "'3'"),
    "unterminated comment": (GOOD.replace("    area", "    /* area"), 3, "unterminated comment"),
    "truncated mid-table": (GOOD[:GOOD.index("3, 4")], 6, "unterminated string"),
    "truncated after a row": (GOOD[:GOOD.index('      "3, 4"')], 5, "end of file"),
    "semicolon before brace": (GOOD.replace("cell (a) {", "cell (a) ; {"), 2, "';' before '{'"),
    "empty file": ("", 1, "end of file"),
}

# The group still open where the file ends is named with its line
OPEN = {
    "library": (GOOD[:GOOD.rindex("}")], 8,
                "unexpected end of file inside library(x) from line 1, expected '}' or word"),
    "cell": (GOOD[:GOOD.index("  }\n}")], 7,
             "unexpected end of file inside cell(a) from line 2, expected '}' or word"),
    "table": (GOOD[:GOOD.index("    );")], 6,
              "unexpected end of file inside cell(a) from line 2, expected ')' or ','"),
}


def test_good_input_parses():
    assert parse(GOOD).library.group("cell", "a").number("area") == 1


def test_semicolon_may_end_a_line():
    library = parse(GOOD.replace("area : 1;", "area : 1\n    size : 2")).library
    assert library.group("cell", "a").number("size") == 2


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails_with_line(case):
    text, line, words = GARBLED[case]
    with pytest.raises(LibertyError) as caught:
        parse(text, "garbled.lib")
    assert caught.value.line == line
    assert words in str(caught.value)
    assert str(caught.value).startswith(f"garbled.lib:{line}: ")


@pytest.mark.parametrize("case", OPEN)
def test_end_of_file_names_the_open_group(case):
    text, line, words = OPEN[case]
    with pytest.raises(LibertyError) as caught:
        parse(text, "open.lib")
    assert str(caught.value).startswith(f"open.lib:{line}: {words}")
