import pytest
from lark import Lark
from lark.exceptions import GrammarError

from recap.liberty import Attribute, Comment, LibertyError, parse
from recap.liberty.parse import Scanner, reductions

TEXT = """library (x) {
  cell (a) /* before the brace */ {
    area : /* inside */ 1;
  }
  // between
  size : 2;
}
"""


def _scanner(grammar):
    parser = Lark(grammar, parser="lalr", lexer="contextual")
    return Scanner(parser, parser.parse_interactive().parser_state.parse_conf.parse_table)


def test_keyword_grammar_is_refused():
    with pytest.raises(GrammarError, match="literal CELL is also a WORD"):
        _scanner('start: "cell" WORD\nWORD: /[a-z]+/\n%ignore " "\n')


def test_literal_outside_every_pattern_is_kept():
    scanner = _scanner('start: "(" WORD\nWORD: /[a-z]+/\n%ignore " "\n')
    assert set().union(*scanner.expected.values()) == {"LPAR", "WORD"}


def test_rule_without_builder_is_refused():
    with pytest.raises(GrammarError, match="no builder for rule thing"):
        reductions(Lark('start: thing\nthing: "a"\n', parser="lalr").rules)


def test_comments_keep_their_places():
    document = parse(TEXT)
    cell = document.library.group("cell", "a")
    assert cell.items == [Comment("/* before the brace */", inline=True), Attribute("area", "1"),
                          Comment("/* inside */", inline=True)]
    assert document.library.items[1:] == [Comment("// between"), Attribute("size", "2")]


def test_token_out_of_place_names_what_the_state_takes():
    text = "library (x) {\n  cell (a) {\n  }\n  : 1;\n}\n"
    with pytest.raises(LibertyError) as caught:
        parse(text, "placed.lib")
    assert str(caught.value) == "placed.lib:4: unexpected ':', expected '}' or word"
